ldv_tapbuf testbench
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
* Two tap buffers, each on tap 1 of its own three-stage line, see the same edge. One
* aux drives only its wire, the other the clocks of the three samplers on tap 1, and
* out must not move between them. Each tap also drives the next stage, as in the line.
* Each out drives a real ldv_outbuf and the inputs of two interpolators, one selected
* and one not.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}
Iref vdd iref 10u

* bias and DAC at code 128, band 8
* Each source holds the complement of its bit.
Xbias vdd vss iref vbn vbp ldv_bias
Vcode_low code_low_b 0 {vdd}
Vcode_high code_high_b 0 0
Xcode_low vss vdd code_low_b code_low INVx1_ASAP7_75t_R
Xcode_high vss vdd code_high_b code_high INVx1_ASAP7_75t_R
Xdac vdd vss vbn vdd code_low code_low code_low code_low code_low code_low code_low code_high
+ vsn vsp ldv_dac

* tap clock at the corner's lock rate
.param tper={1e-6/lock_mhz}
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xclk vss vdd clksrc clk INVx2_ASAP7_75t_R

* light and heavy lines
Xl0 vdd vss clk tapl0 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xl1 vdd vss tapl0 tapl vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xl2 vdd vss tapl tapl2 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xh0 vdd vss clk taph0 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xh1 vdd vss taph0 taph vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xh2 vdd vss taph taph2 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xbufl0 vdd vss tapl0 outl0 auxl0 ldv_tapbuf
Xbufh0 vdd vss taph0 outh0 auxh0 ldv_tapbuf
Col0 outl0 vss 0.7f
Coh0 outh0 vss 0.7f
Cal0 auxl0 vss 1f
Cah0 auxh0 vss 1f

* buffers under test, light and heavy aux load
Xbufl vddl vss tapl outl auxl ldv_tapbuf
Xbufh vddh vss taph outh auxh ldv_tapbuf
Xs2 vdd vss auxh vss s2 ldv_sampler
Xs4 vdd vss auxh vss s4 ldv_sampler
Xs6 vdd vss auxh vss s6 ldv_sampler

* out loads
Ven en_b 0 0
Xen vss vdd en_b en INVx1_ASAP7_75t_R
Xobl vdd vss outl en phl ldv_outbuf
Xobh vdd vss outh en phh ldv_outbuf
Xpia vdd vss outl vss vss vss outh vss vss vss vss vss vss vss vss vss vdd vdd vbn vdd pia
+ ldv_pi
Xpib vdd vss vss outl vss vss vss outh vss vss vss vss vss vss vss vss vdd vdd vbn vdd pib
+ ldv_pi
Cphl phl vss 5f
Cphh phh vss 5f

* wire load on the nets that kit cells and the reference drive
Cw_iref iref vss {0.15e-15*wire_scale}
Cw_clk clk vss {0.15e-15*wire_scale}
Cw_code_low code_low vss {0.15e-15*wire_scale}
Cw_code_high code_high vss {0.15e-15*wire_scale}
Cw_en en vss {0.15e-15*wire_scale}
Cw_phl phl vss {0.15e-15*wire_scale}
Cw_phh phh vss {0.15e-15*wire_scale}
Cw_pia pia vss {0.15e-15*wire_scale}
Cw_pib pib vss {0.15e-15*wire_scale}

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.csparam tstop={4*tper}

.control
echo "running four tap periods"
* A 0.25 ps step moved no figure by more than 0.02 ps at tt.
tran 0.5p $&tstop 0 0.5p
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: transient stopped at $&tend s"
end
let vh = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* count tap and out edges, three rising ones each
let lastm = last - 1
let above = v(tapl) gt vh
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises_tapl = mean(later gt earlier)*last
let above = v(taph) gt vh
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises_taph = mean(later gt earlier)*last
let above = v(outh) gt vh
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises_outh = mean(later gt earlier)*last
if rises_tapl lt 3 or rises_taph lt 3 or rises_outh lt 3
  echo "FAIL: too few rising edges ($&rises_tapl light tap, $&rises_taph heavy tap, $&rises_outh heavy out)"
end

* tap period from the waveform
let tp1 = 0
let tp2 = 0
meas tran tp1 when v(tapl)=$&vh rise=2
meas tran tp2 when v(tapl)=$&vh rise=3
let tper = tp2 - tp1
if tp1 le 0 or tper le 0
  echo "FAIL: tap period not measured"
  quit 1
end
let freq_mhz = 1e-6/tper
echo "clock_mhz = $&freq_mhz"

* out timing, light against heavy aux
let dlr = 0
let dhr = 0
let dlf = 0
let dhf = 0
meas tran dlr trig v(tapl) val=$&vh rise=3 targ v(outl) val=$&vh rise=3
meas tran dhr trig v(taph) val=$&vh rise=3 targ v(outh) val=$&vh rise=3
meas tran dlf trig v(tapl) val=$&vh fall=3 targ v(outl) val=$&vh fall=3
meas tran dhf trig v(taph) val=$&vh fall=3 targ v(outh) val=$&vh fall=3
if dlr le 0 or dhr le 0 or dlf le 0 or dhf le 0
  echo "FAIL: out delay not measured"
else
  let rise_ps = dlr*1e12
  let fall_ps = dlf*1e12
  let shift_rise_ps = (dhr - dlr)*1e12
  let shift_fall_ps = (dhf - dlf)*1e12
  echo "out_delay_rise_ps = $&rise_ps"
  echo "out_delay_fall_ps = $&fall_ps"
  echo "aux_shift_rise_ps = $&shift_rise_ps"
  echo "aux_shift_fall_ps = $&shift_fall_ps"
  if abs(shift_rise_ps) gt 0.25 or abs(shift_fall_ps) gt 0.25
    echo "FAIL: aux load moves out by more than 0.25 ps"
  end
end

* aux timing with the heavy load
let dar = 0
meas tran dar trig v(taph) val=$&vh rise=3 targ v(auxh) val=$&vh rise=3
if dar le 0
  echo "FAIL: aux delay not measured"
else
  let aux_ps = dar*1e12
  echo "aux_delay_heavy_ps = $&aux_ps"
end

* edges at out, heavy case
let r20 = 0
let r80 = 0
let f80 = 0
let f20 = 0
let a20 = 0
let a80 = 0
let t20 = 0
let t80 = 0
meas tran r20 when v(outh)=$&v20 rise=3
meas tran r80 when v(outh)=$&v80 rise=3
meas tran f80 when v(outh)=$&v80 fall=3
meas tran f20 when v(outh)=$&v20 fall=3
meas tran a20 when v(auxh)=$&v20 rise=3
meas tran a80 when v(auxh)=$&v80 rise=3
meas tran t20 when v(taph)=$&v20 rise=3
meas tran t80 when v(taph)=$&v80 rise=3
if r20 le 0 or r80 le r20 or f80 le 0 or f20 le f80 or a20 le 0 or a80 le a20 or t20 le 0 or t80 le t20
  echo "FAIL: an edge rate not measured"
else
  let out_rise_ps = (r80 - r20)*1e12
  let out_fall_ps = (f20 - f80)*1e12
  echo "out_rise_20_80_ps = $&out_rise_ps"
  echo "out_fall_80_20_ps = $&out_fall_ps"
  let aux_rise_ps = (a80 - a20)*1e12
  echo "aux_rise_20_80_ps = $&aux_rise_ps"
  let tap_rise_ps = (t80 - t20)*1e12
  echo "tap_rise_20_80_ps = $&tap_rise_ps"
  if out_rise_ps gt 0.15*tper*1e12 or out_fall_ps gt 0.15*tper*1e12
    echo "FAIL: out edge slower than 0.15 T"
  end
end

* power of one buffer over one period, heavy and light aux
let qh = 0
let ql = 0
meas tran qh integ i(Vddh) from=$&tp1 to=$&tp2
meas tran ql integ i(Vddl) from=$&tp1 to=$&tp2
if qh ge 0 or ql ge 0
  echo "FAIL: supply charge not measured"
else
  let power_uw = -qh*v(vdd)[0]/tper*1e6
  echo "power_heavy_uw = $&power_uw"
  let power_uw = -ql*v(vdd)[0]/tper*1e6
  echo "power_light_uw = $&power_uw"
end
.endc
.end

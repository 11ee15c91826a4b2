ldv_tapbuf testbench
* kit cells: INVx2_ASAP7_75t_R
* Two tap buffers see the same tap edge. One aux drives only its wire, the other
* the clocks of the three samplers on tap 1, and out must not move between them.
* The tap stand-in is a kit inverter slowed by 10 fF to the edge rate of a starved stage.
* Each out drives a real ldv_outbuf plus 1.5 fF standing in for two interpolator inputs.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddl vddl 0 {vdd}
Vddh vddh 0 {vdd}

* tap clock at the corner's lock rate
.param tper={1e-6/lock_mhz}
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xtapl vss vdd clksrc tapl INVx2_ASAP7_75t_R
Xtaph vss vdd clksrc taph INVx2_ASAP7_75t_R
Ctapl tapl vss 10f
Ctaph taph vss 10f

* light and heavy aux load
Xbufl vddl vss tapl outl auxl ldv_tapbuf
Xbufh vddh vss taph outh auxh ldv_tapbuf
Xs2 vdd vss auxh vss s2 ldv_sampler
Xs4 vdd vss auxh vss s4 ldv_sampler
Xs6 vdd vss auxh vss s6 ldv_sampler

* out loads
Xobl vdd vss outl vdd phl ldv_outbuf
Xobh vdd vss outh vdd phh ldv_outbuf
Cpil outl vss 1.5f
Cpih outh vss 1.5f
Cphl phl vss 5f
Cphh phh vss 5f

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.tran 0.25p {6*tper} 0 0.25p

.control
echo "running six tap periods"
run
let vh = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* tap period from the waveform
meas tran tp1 when v(tapl)=$&vh rise=2
meas tran tp2 when v(tapl)=$&vh rise=3
let tper = tp2 - tp1
let freq_mhz = 1e-6/tper
echo "clock_mhz = $&freq_mhz"

* out timing, light against heavy aux
meas tran dlr trig v(tapl) val=$&vh rise=3 targ v(outl) val=$&vh rise=3
meas tran dhr trig v(taph) val=$&vh rise=3 targ v(outh) val=$&vh rise=3
meas tran dlf trig v(tapl) val=$&vh fall=3 targ v(outl) val=$&vh fall=3
meas tran dhf trig v(taph) val=$&vh fall=3 targ v(outh) val=$&vh fall=3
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

* aux timing with the heavy load
meas tran dar trig v(taph) val=$&vh rise=3 targ v(auxh) val=$&vh rise=3
let aux_ps = dar*1e12
echo "aux_delay_heavy_ps = $&aux_ps"

* edges at out, heavy case
meas tran r20 when v(outh)=$&v20 rise=3
meas tran r80 when v(outh)=$&v80 rise=3
meas tran f80 when v(outh)=$&v80 fall=3
meas tran f20 when v(outh)=$&v20 fall=3
let out_rise_ps = (r80 - r20)*1e12
let out_fall_ps = (f20 - f80)*1e12
echo "out_rise_20_80_ps = $&out_rise_ps"
echo "out_fall_80_20_ps = $&out_fall_ps"
meas tran a20 when v(auxh)=$&v20 rise=3
meas tran a80 when v(auxh)=$&v80 rise=3
let aux_rise_ps = (a80 - a20)*1e12
echo "aux_rise_20_80_ps = $&aux_rise_ps"
meas tran t20 when v(taph)=$&v20 rise=3
meas tran t80 when v(taph)=$&v80 rise=3
let tap_rise_ps = (t80 - t20)*1e12
echo "tap_rise_20_80_ps = $&tap_rise_ps"
if out_rise_ps gt 0.15*tper*1e12 or out_fall_ps gt 0.15*tper*1e12
  echo "FAIL: out edge slower than 0.15 T"
end

* power of one buffer over two periods, heavy aux
meas tran qh integ i(Vddh) from=$&tp1 to=$&tp2
let power_uw = -qh*v(vdd)[0]/tper*1e6
echo "power_heavy_uw = $&power_uw"
meas tran ql integ i(Vddl) from=$&tp1 to=$&tp2
let power_uw = -ql*v(vdd)[0]/tper*1e6
echo "power_light_uw = $&power_uw"
.endc
.end

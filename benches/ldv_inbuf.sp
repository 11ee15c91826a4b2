ldv_inbuf testbench
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R
* out drives stage 0 of the line, which drives stage 1 and tap buffer 0 as in the IP.
* clk_cmp drives the comparator and the deserializer clocks.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}

* input clock at the corner's lock rate through a kit inverter
.param tper={1e-6/lock_mhz}
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xdrv vss vdd clksrc clk_in INVx2_ASAP7_75t_R

Xbuf vddb vss clk_in out clk_cmp ldv_inbuf

* bias and DAC at code 128, band 8
* Each source holds the complement of its bit.
Iref vdd iref 10u
Xbias vdd vss iref vbn vbp ldv_bias
Vcode_low code_low_b 0 {vdd}
Vcode_high code_high_b 0 0
Xcode_low vss vdd code_low_b code_low INVx1_ASAP7_75t_R
Xcode_high vss vdd code_high_b code_high INVx1_ASAP7_75t_R
Xdac vdd vss vbn vdd code_low code_low code_low code_low code_low code_low code_low code_high
+ vsn vsp ldv_dac

* stage 0 into stage 1 and tap buffer 0
Xstage0 vdd vss out tap0 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xstage1 vdd vss tap0 tap1 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xtb0 vdd vss tap0 out0 aux0 ldv_tapbuf

* comparator and deserializer clocks
* The comparator inputs sit at the integrators' common mode, so the clock sees its working load.
Vin_p cmp_p 0 {vdd/2+5m}
Vin_n cmp_n 0 {vdd/2-5m}
Xcmp vdd vss cmp_p cmp_n cmp_n cmp_p clk_cmp dout doutb ldv_cmp
Vrst rst_b 0 0
Xrst vss vdd rst_b rstb INVx1_ASAP7_75t_R
Xdes vdd vss clk_cmp dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

* wire load on the nets that kit cells and the reference drive, and on open ends
Cw_clk_in clk_in vss {0.15e-15*wire_scale}
Cw_iref iref vss {0.15e-15*wire_scale}
Cw_code_low code_low vss {0.15e-15*wire_scale}
Cw_code_high code_high vss {0.15e-15*wire_scale}
Cw_rstb rstb vss {0.15e-15*wire_scale}
Cw_tap1 tap1 vss {0.15e-15*wire_scale}
Cw_out0 out0 vss {0.15e-15*wire_scale}
Cw_aux0 aux0 vss {0.15e-15*wire_scale}
Cw_doutb doutb vss {0.15e-15*wire_scale}

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.csparam tstop={6*tper}

.control
echo "running six input periods"
tran 0.25p $&tstop 0 0.25p

* check the run reached its end
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: transient stopped at $&tend s"
end
let vh = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* count rising edges, four of each are needed
let lastm = last - 1
let above = v(clk_in) gt vh
let rises_in = floor(mean(above[1,$&last] gt above[0,$&lastm])*last + 0.5)
let above = v(out) gt vh
let rises_out = floor(mean(above[1,$&last] gt above[0,$&lastm])*last + 0.5)
let above = v(clk_cmp) gt vh
let rises_cmp = floor(mean(above[1,$&last] gt above[0,$&lastm])*last + 0.5)
let above = v(tap0) gt vh
let rises_tap = floor(mean(above[1,$&last] gt above[0,$&lastm])*last + 0.5)
if rises_in lt 4 or rises_out lt 4 or rises_cmp lt 4 or rises_tap lt 4
  echo "FAIL: too few rising edges ($&rises_in clk_in, $&rises_out out, $&rises_cmp clk_cmp, $&rises_tap tap 0)"
end

* period of the input
let tp1 = 0
let tp2 = 0
meas tran tp1 when v(clk_in)=$&vh rise=3
meas tran tp2 when v(clk_in)=$&vh rise=4
if tp1 le 0 or tp2 le tp1
  echo "FAIL: input period not measured"
  quit 1
end
let tper = tp2 - tp1
let freq_mhz = 1e-6/tper
echo "clock_mhz = $&freq_mhz"

* delays
let dor = 0
let dof = 0
let dcr = 0
meas tran dor trig v(clk_in) val=$&vh rise=3 targ v(out) val=$&vh rise=3
meas tran dof trig v(clk_in) val=$&vh fall=3 targ v(out) val=$&vh fall=3
meas tran dcr trig v(clk_in) val=$&vh fall=3 targ v(clk_cmp) val=$&vh rise=3
if dor le 0 or dof le 0 or dcr le 0
  echo "FAIL: a buffer delay not measured"
else
  let x = dor*1e12
  echo "out_delay_rise_ps = $&x"
  let x = dof*1e12
  echo "out_delay_fall_ps = $&x"
  let x = dcr*1e12
  echo "clk_cmp_delay_ps = $&x"
end

* duty cycles
let out_r = 0
let out_f = 0
let in_r = 0
let in_f = 0
let cmp_r = 0
let cmp_f = 0
meas tran out_r when v(out)=$&vh rise=3
meas tran out_f when v(out)=$&vh fall=1 from=$&out_r
meas tran in_r when v(clk_in)=$&vh rise=3
meas tran in_f when v(clk_in)=$&vh fall=1 from=$&in_r
meas tran cmp_r when v(clk_cmp)=$&vh rise=3
meas tran cmp_f when v(clk_cmp)=$&vh fall=1 from=$&cmp_r
if out_r le 0 or out_f le out_r or in_r le 0 or in_f le in_r or cmp_r le 0 or cmp_f le cmp_r
  echo "FAIL: a duty cycle not measured"
else
  let duty_in = 100*(in_f - in_r)/tper
  let duty_out = 100*(out_f - out_r)/tper
  let duty_cmp = 100*(cmp_f - cmp_r)/tper
  echo "duty_clk_in_pct = $&duty_in"
  echo "duty_out_pct = $&duty_out"
  echo "duty_clk_cmp_pct = $&duty_cmp"
  if abs(duty_out - duty_in) gt 2 or abs(duty_cmp - (100 - duty_in)) gt 2
    echo "FAIL: duty cycle moved by more than 2 percent"
    end
end

* edges
let r20 = 0
let r80 = 0
let f80 = 0
let f20 = 0
let c20 = 0
let c80 = 0
let g80 = 0
let g20 = 0
meas tran r20 when v(out)=$&v20 rise=3
meas tran r80 when v(out)=$&v80 rise=3
meas tran f80 when v(out)=$&v80 fall=3
meas tran f20 when v(out)=$&v20 fall=3
meas tran c20 when v(clk_cmp)=$&v20 rise=3
meas tran c80 when v(clk_cmp)=$&v80 rise=3
meas tran g80 when v(clk_cmp)=$&v80 fall=3
meas tran g20 when v(clk_cmp)=$&v20 fall=3
if r20 le 0 or r80 le r20 or f80 le 0 or f20 le f80 or c20 le 0 or c80 le c20 or g80 le 0 or g20 le g80
  echo "FAIL: an edge rate not measured"
else
  let out_rise = (r80 - r20)*1e12
  let out_fall = (f20 - f80)*1e12
  let cmp_rise = (c80 - c20)*1e12
  let cmp_fall = (g20 - g80)*1e12
  echo "out_rise_20_80_ps = $&out_rise"
  echo "out_fall_80_20_ps = $&out_fall"
  echo "clk_cmp_rise_20_80_ps = $&cmp_rise"
  echo "clk_cmp_fall_80_20_ps = $&cmp_fall"
  let limit = 0.1*tper*1e12
  if out_rise gt limit or out_fall gt limit or cmp_rise gt limit or cmp_fall gt limit
    echo "FAIL: an edge slower than 0.1 T"
    end
end

* power over one period
let q = 0
meas tran q integ i(Vddb) from=$&tp1 to=$&tp2
if q ge 0
  echo "FAIL: buffer supply charge not measured"
else
  let power_uw = -q*v(vdd)[0]/tper*1e6
  echo "power_uw = $&power_uw"
end

.endc
.end

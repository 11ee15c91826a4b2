ldv_inbuf testbench
* kit cells: INVx2_ASAP7_75t_R
* out drives stage 0 of the line, biased by the DAC at mid code. clk_cmp drives the
* comparator and the deserializer clocks.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}

* input clock at the corner's lock rate through a kit inverter
.param tper={1e-6/lock_mhz}
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xdrv vss vdd clksrc clk_in INVx2_ASAP7_75t_R

Xbuf vddb vss clk_in out clk_cmp ldv_inbuf

* stage 0 with its bias
Iref vdd iref 10u
Xbias vdd vss iref vbn vbp ldv_bias
Vcode_high code_high 0 {vdd}
Xdac vdd vss vbn vss vss vss vss vss vss vss code_high vsn vsp ldv_dac
Xstage0 vdd vss out tap0 vsn vsp code_high vss vss vss ldv_stage
Ctap0 tap0 vss 1f

* comparator and deserializer clocks
Xcmp vdd vss vss vss vss vss clk_cmp dout doutb ldv_cmp
Xdes vdd vss clk_cmp dout vdd dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.tran 0.25p {6*tper} 0 0.25p

.control
echo "running six input periods"
run
let vh = v(vdd)[0]/2
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]

* period of the input
meas tran tp1 when v(clk_in)=$&vh rise=3
meas tran tp2 when v(clk_in)=$&vh rise=4
let tper = tp2 - tp1
let freq_mhz = 1e-6/tper
echo "clock_mhz = $&freq_mhz"

* delays
meas tran dor trig v(clk_in) val=$&vh rise=3 targ v(out) val=$&vh rise=3
meas tran dof trig v(clk_in) val=$&vh fall=3 targ v(out) val=$&vh fall=3
meas tran dcr trig v(clk_in) val=$&vh fall=3 targ v(clk_cmp) val=$&vh rise=3
let x = dor*1e12
echo "out_delay_rise_ps = $&x"
let x = dof*1e12
echo "out_delay_fall_ps = $&x"
let x = dcr*1e12
echo "clk_cmp_delay_ps = $&x"

* duty cycles
meas tran out_r when v(out)=$&vh rise=3
meas tran out_f when v(out)=$&vh fall=4
meas tran in_r when v(clk_in)=$&vh rise=3
meas tran in_f when v(clk_in)=$&vh fall=4
meas tran cmp_r when v(clk_cmp)=$&vh rise=3
meas tran cmp_f when v(clk_cmp)=$&vh fall=3
let duty_in = 100*(in_f - in_r)/tper
let duty_out = 100*(out_f - out_r)/tper
let duty_cmp = 100*(cmp_f - cmp_r)/tper
echo "duty_clk_in_pct = $&duty_in"
echo "duty_out_pct = $&duty_out"
echo "duty_clk_cmp_pct = $&duty_cmp"
if abs(duty_out - duty_in) gt 2 or abs(duty_cmp - (100 - duty_in)) gt 2
  echo "FAIL: duty cycle moved by more than 2 percent"
end

* edges
meas tran r20 when v(out)=$&v20 rise=3
meas tran r80 when v(out)=$&v80 rise=3
meas tran f80 when v(out)=$&v80 fall=3
meas tran f20 when v(out)=$&v20 fall=3
let out_rise = (r80 - r20)*1e12
let out_fall = (f20 - f80)*1e12
echo "out_rise_20_80_ps = $&out_rise"
echo "out_fall_80_20_ps = $&out_fall"
meas tran c20 when v(clk_cmp)=$&v20 rise=3
meas tran c80 when v(clk_cmp)=$&v80 rise=3
meas tran g80 when v(clk_cmp)=$&v80 fall=3
meas tran g20 when v(clk_cmp)=$&v20 fall=3
let cmp_rise = (c80 - c20)*1e12
let cmp_fall = (g20 - g80)*1e12
echo "clk_cmp_rise_20_80_ps = $&cmp_rise"
echo "clk_cmp_fall_80_20_ps = $&cmp_fall"
if out_rise gt 0.1*tper*1e12 or out_fall gt 0.1*tper*1e12 or cmp_rise gt 0.1*tper*1e12 or cmp_fall gt 0.1*tper*1e12
  echo "FAIL: an edge slower than 0.1 T"
end

* power over one period
meas tran q integ i(Vddb) from=$&tp1 to=$&tp2
let power_uw = -q*v(vdd)[0]/tper*1e6
echo "power_uw = $&power_uw"
.endc
.end

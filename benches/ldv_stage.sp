ldv_stage testbench
* kit cells: INVx2_ASAP7_75t_R
* Stage 1 is timed from a real stage edge. Stage 0 shapes the kit inverter edge, and
* stage 2 with a tap buffer on every tap is the real next load.
* The tap buffer outputs carry stand-in loads: 3 fF on out for the output buffer and
* two interpolator inputs, 1 fF on aux.

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

* bias and DAC at mid code
Xbias vdd vss iref vbn vbp ldv_bias
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 {vdd}
Xdac vdd vss vbn d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac

* band word
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0

* 2 GHz clock through a kit inverter
Vclk src 0 pulse(0 {vdd} 100p 15p 15p 235p 500p)
Xdrv vss vdd src clk INVx2_ASAP7_75t_R

* three stages with their tap loads
Xs0 vdd vss clk tap0 vsn vsp b0 b1 b2 b3 ldv_stage
Xs1 vdd vss tap0 tap1 vsn vsp b0 b1 b2 b3 ldv_stage
Xs2 vdd vss tap1 tap2 vsn vsp b0 b1 b2 b3 ldv_stage
Xt0 vdd vss tap0 o0 a0 ldv_tapbuf
Xt1 vdd vss tap1 o1 a1 ldv_tapbuf
Xt2 vdd vss tap2 o2 a2 ldv_tapbuf
Co0 o0 vss 3f
Co1 o1 vss 3f
Co2 o2 vss 3f
Ca0 a0 vss 1f
Ca1 a1 vss 1f
Ca2 a2 vss 1f

.option method=trap
.tran 0.5p 1.6n 0 1p

.control
set num_threads=1
* band 0
run
let vh = v(vdd)[0]/2
meas tran r0 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
meas tran f0 trig v(tap0) val=$&vh fall=2 targ v(tap1) val=$&vh fall=2
if r0 = 0 or f0 = 0
  echo "FAIL: band 0 edge missing"
end

* keep band 0 figures across the next run
setplot const
let vsn_v = tran1.v(vsn)[0]
let vsp_v = tran1.v(vsp)[0]
let band0_rise_ps = tran1.r0*1e12
let band0_fall_ps = tran1.f0*1e12
setplot tran1

* band 15
alter vb0 dc=0.7
alter vb1 dc=0.7
alter vb2 dc=0.7
alter vb3 dc=0.7
run
let vh = v(vdd)[0]/2
meas tran r15 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
meas tran f15 trig v(tap0) val=$&vh fall=2 targ v(tap1) val=$&vh fall=2
if r15 = 0 or f15 = 0
  echo "FAIL: band 15 edge missing"
end
let band15_rise_ps = r15*1e12
let band15_fall_ps = f15*1e12
let vsn_v = const.vsn_v
let vsp_v = const.vsp_v
let band0_rise_ps = const.band0_rise_ps
let band0_fall_ps = const.band0_fall_ps

* report
echo "vsn_v = $&vsn_v"
echo "vsp_v = $&vsp_v"
echo "band0_rise_ps = $&band0_rise_ps"
echo "band0_fall_ps = $&band0_fall_ps"
echo "band15_rise_ps = $&band15_rise_ps"
echo "band15_fall_ps = $&band15_fall_ps"

* checks
if band15_rise_ps < 1.8*band0_rise_ps
  echo "FAIL: the band bank does not stretch the delay"
end
if band0_rise_ps < 20 or band0_rise_ps > 60
  echo "FAIL: band 0 stage delay outside 20 to 60 ps"
end
let skew0 = abs(band0_rise_ps - band0_fall_ps)/band0_rise_ps
let skew15 = abs(band15_rise_ps - band15_fall_ps)/band15_rise_ps
if skew0 > 0.15 or skew15 > 0.15
  echo "FAIL: rising and falling delays differ by over 15%"
end
.endc
.end

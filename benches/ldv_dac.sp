ldv_dac testbench
* kit cells: INVx2_ASAP7_75t_R
* The DAC biases three stages, each with a tap buffer, and stage 1 is timed at
* codes 0, 128 and 255. The stages and their gates are the DAC load in the line.
* The tap buffer outputs carry stand-in loads: 3 fF on out, 1 fF on aux.

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

* bias, DAC and band 8
Xbias vdd vss iref vbn vbp ldv_bias
Vd0 d0 0 0
Vd1 d1 0 0
Vd2 d2 0 0
Vd3 d3 0 0
Vd4 d4 0 0
Vd5 d5 0 0
Vd6 d6 0 0
Vd7 d7 0 0
Xdac vdd vss vbn d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 {vdd}

* 2 GHz clock through a kit inverter
Vclk src 0 pulse(0 {vdd} 100p 15p 15p 235p 500p)
Xdrv vss vdd src clk INVx2_ASAP7_75t_R

* stages with their tap loads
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
.tran 0.5p 1.1n 0 1p

.control
set num_threads=1

* code 0
run
let vh = v(vdd)[0]/2
meas tran t0 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
setplot const
let vsn_c0_v = tran1.v(vsn)[0]
let vsp_c0_v = tran1.v(vsp)[0]
let delay_c0_ps = tran1.t0*1e12
setplot tran1

* code 128
alter vd7 dc=0.7
run
let vh = v(vdd)[0]/2
meas tran t128 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
setplot const
let vsn_c128_v = tran2.v(vsn)[0]
let vsp_c128_v = tran2.v(vsp)[0]
let delay_c128_ps = tran2.t128*1e12
setplot tran2

* code 255
alter vd0 dc=0.7
alter vd1 dc=0.7
alter vd2 dc=0.7
alter vd3 dc=0.7
alter vd4 dc=0.7
alter vd5 dc=0.7
alter vd6 dc=0.7
run
let vh = v(vdd)[0]/2
meas tran t255 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
let vsn_c255_v = v(vsn)[0]
let vsp_c255_v = v(vsp)[0]
let delay_c255_ps = t255*1e12

* report
let vsn_c0_v = const.vsn_c0_v
let vsp_c0_v = const.vsp_c0_v
let delay_c0_ps = const.delay_c0_ps
let vsn_c128_v = const.vsn_c128_v
let vsp_c128_v = const.vsp_c128_v
let delay_c128_ps = const.delay_c128_ps
echo "vsn_c0_v = $&vsn_c0_v"
echo "vsn_c128_v = $&vsn_c128_v"
echo "vsn_c255_v = $&vsn_c255_v"
echo "vsp_c0_v = $&vsp_c0_v"
echo "vsp_c128_v = $&vsp_c128_v"
echo "vsp_c255_v = $&vsp_c255_v"
echo "delay_c0_ps = $&delay_c0_ps"
echo "delay_c128_ps = $&delay_c128_ps"
echo "delay_c255_ps = $&delay_c255_ps"
let range_pct = 100*(delay_c0_ps - delay_c255_ps)/delay_c0_ps
echo "range_pct = $&range_pct"

* checks
if delay_c0_ps = 0 or delay_c128_ps = 0 or delay_c255_ps = 0
  echo "FAIL: a stage edge is missing"
end
if vsn_c128_v <= vsn_c0_v or vsn_c255_v <= vsn_c128_v
  echo "FAIL: vsn does not rise with the code"
end
if vsp_c128_v >= vsp_c0_v or vsp_c255_v >= vsp_c128_v
  echo "FAIL: vsp does not fall with the code"
end
if delay_c128_ps >= delay_c0_ps or delay_c255_ps >= delay_c128_ps
  echo "FAIL: the delay does not fall as the code rises"
end
if range_pct < 15 or range_pct > 40
  echo "FAIL: DAC range outside 15 to 40% of the stage delay"
end
.endc
.end

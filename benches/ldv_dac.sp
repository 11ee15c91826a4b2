ldv_dac testbench
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
* The DAC biases the whole line as in the IP (stages 0 to 8 and the dummy, a tap
* buffer on every tap), and stage 1 is timed at codes 0, 128 and 255. The bias leaf
* feeds vbn, and kit inverters drive the code and band bits at the corner's supply.
* The tap buffer outputs carry 0.7 fF on out, the charge that an output buffer clock
* and two interpolator inputs draw on an edge at tt, and 1 fF on aux.

.param tfirst=100p toff=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Vbias vdd_bias 0 {vdd}
Vdac vdd_dac 0 {vdd}
Iref vdd_bias iref 10u

* bias, code 0 first
* Each source holds the complement of its bit. The bias and the DAC have supplies of their
* own, so that the DAC's current and the line's can be read apart.
Xbias vdd_bias vss iref vbn vbp ldv_bias
Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)
Vd0 d0_b 0 {vdd}
Vd1 d1_b 0 {vdd}
Vd2 d2_b 0 {vdd}
Vd3 d3_b 0 {vdd}
Vd4 d4_b 0 {vdd}
Vd5 d5_b 0 {vdd}
Vd6 d6_b 0 {vdd}
Vd7 d7_b 0 {vdd}
Xd0 vss vdd d0_b d0 INVx1_ASAP7_75t_R
Xd1 vss vdd d1_b d1 INVx1_ASAP7_75t_R
Xd2 vss vdd d2_b d2 INVx1_ASAP7_75t_R
Xd3 vss vdd d3_b d3 INVx1_ASAP7_75t_R
Xd4 vss vdd d4_b d4 INVx1_ASAP7_75t_R
Xd5 vss vdd d5_b d5 INVx1_ASAP7_75t_R
Xd6 vss vdd d6_b d6 INVx1_ASAP7_75t_R
Xd7 vss vdd d7_b d7 INVx1_ASAP7_75t_R
Xdac vdd_dac vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac

* band 8
Vb0 b0_b 0 {vdd}
Vb1 b1_b 0 {vdd}
Vb2 b2_b 0 {vdd}
Vb3 b3_b 0 0
Xb0 vss vdd b0_b b0 INVx1_ASAP7_75t_R
Xb1 vss vdd b1_b b1 INVx1_ASAP7_75t_R
Xb2 vss vdd b2_b b2 INVx1_ASAP7_75t_R
Xb3 vss vdd b3_b b3 INVx1_ASAP7_75t_R

* 2 GHz clock through a kit inverter
Vclk src 0 pulse(0 {vdd} {tfirst} 15p 15p 235p 500p)
Xdrv vss vdd src clk INVx2_ASAP7_75t_R

* line stages and the dummy on tap 8
Xs0 vdd vss clk tap0 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs1 vdd vss tap0 tap1 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs2 vdd vss tap1 tap2 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs3 vdd vss tap2 tap3 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs4 vdd vss tap3 tap4 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs5 vdd vss tap4 tap5 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs6 vdd vss tap5 tap6 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs7 vdd vss tap6 tap7 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs8 vdd vss tap7 tap8 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xdummy vdd vss tap8 dummy_out vsn vsp tail_en b0 b1 b2 b3 ldv_stage

* tap buffers
Xt0 vdd vss tap0 o0 a0 ldv_tapbuf
Xt1 vdd vss tap1 o1 a1 ldv_tapbuf
Xt2 vdd vss tap2 o2 a2 ldv_tapbuf
Xt3 vdd vss tap3 o3 a3 ldv_tapbuf
Xt4 vdd vss tap4 o4 a4 ldv_tapbuf
Xt5 vdd vss tap5 o5 a5 ldv_tapbuf
Xt6 vdd vss tap6 o6 a6 ldv_tapbuf
Xt7 vdd vss tap7 o7 a7 ldv_tapbuf
Xt8 vdd vss tap8 o8 a8 ldv_tapbuf
Co0 o0 vss 0.7f
Co1 o1 vss 0.7f
Co2 o2 vss 0.7f
Co3 o3 vss 0.7f
Co4 o4 vss 0.7f
Co5 o5 vss 0.7f
Co6 o6 vss 0.7f
Co7 o7 vss 0.7f
Co8 o8 vss 0.7f
Ca0 a0 vss 1f
Ca1 a1 vss 1f
Ca2 a2 vss 1f
Ca3 a3 vss 1f
Ca4 a4 vss 1f
Ca5 a5 vss 1f
Ca6 a6 vss 1f
Ca7 a7 vss 1f
Ca8 a8 vss 1f

* wire load on the nets that kit cells and the reference drive
Cw_iref iref vss {0.15e-15*wire_scale}
Cw_clk clk vss {0.15e-15*wire_scale}
Cw_d0 d0 vss {0.15e-15*wire_scale}
Cw_d1 d1 vss {0.15e-15*wire_scale}
Cw_d2 d2 vss {0.15e-15*wire_scale}
Cw_d3 d3 vss {0.15e-15*wire_scale}
Cw_d4 d4 vss {0.15e-15*wire_scale}
Cw_d5 d5 vss {0.15e-15*wire_scale}
Cw_d6 d6 vss {0.15e-15*wire_scale}
Cw_d7 d7 vss {0.15e-15*wire_scale}
Cw_b0 b0 vss {0.15e-15*wire_scale}
Cw_b1 b1 vss {0.15e-15*wire_scale}
Cw_b2 b2 vss {0.15e-15*wire_scale}
Cw_b3 b3 vss {0.15e-15*wire_scale}

.option method=trap

.control
set num_threads=1
let tstop = 1.1e-9

* code 0
tran 0.5p 1.1n 0 1p
let vh = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: code 0 transient stopped at $&tend s"
end
let above = v(tap1) gt vh
let lastm = last - 1
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises = floor(mean(later gt earlier)*last + 0.5)
let falls = floor(mean(later lt earlier)*last + 0.5)
if rises lt 2 or falls lt 2
  echo "FAIL: code 0 gave $&rises rising and $&falls falling tap 1 edges"
end
let t0 = 0
meas tran t0 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
if t0 le 0
  echo "FAIL: code 0 stage delay not measured"
end
setplot const
let vsn_c0_v = tran1.v(vsn)[0]
let vsp_c0_v = tran1.v(vsp)[0]
let delay_c0_ps = tran1.t0*1e12
setplot tran1

* code 128
alter vd7 dc=0
tran 0.5p 1.1n 0 1p
let vh = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: code 128 transient stopped at $&tend s"
end
let above = v(tap1) gt vh
let lastm = last - 1
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises = floor(mean(later gt earlier)*last + 0.5)
let falls = floor(mean(later lt earlier)*last + 0.5)
if rises lt 2 or falls lt 2
  echo "FAIL: code 128 gave $&rises rising and $&falls falling tap 1 edges"
end
if v(d7)[0] lt 0.9*v(vdd)[0] or v(d0)[0] gt 0.1*v(vdd)[0]
  echo "FAIL: code 128 bits not at the rails"
end
let t128 = 0
meas tran t128 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
if t128 le 0
  echo "FAIL: code 128 stage delay not measured"
end
setplot const
let vsn_c128_v = tran2.v(vsn)[0]
let vsp_c128_v = tran2.v(vsp)[0]
let delay_c128_ps = tran2.t128*1e12
setplot tran2

* code 255
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
tran 0.5p 1.1n 0 1p
let vh = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: code 255 transient stopped at $&tend s"
end
let above = v(tap1) gt vh
let lastm = last - 1
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises = floor(mean(later gt earlier)*last + 0.5)
let falls = floor(mean(later lt earlier)*last + 0.5)
if rises lt 2 or falls lt 2
  echo "FAIL: code 255 gave $&rises rising and $&falls falling tap 1 edges"
end
if v(d0)[0] lt 0.9*v(vdd)[0] or v(d6)[0] lt 0.9*v(vdd)[0]
  echo "FAIL: code 255 bits not at the supply"
end
let t255 = 0
meas tran t255 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
if t255 le 0
  echo "FAIL: code 255 stage delay not measured"
end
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
if delay_c0_ps le 0 or delay_c128_ps le 0 or delay_c255_ps le 0
  echo "FAIL: a stage delay is missing, no figures reported"
else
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
end

* hold the line still at code 255, then switch the tails off as in standby
* The supply currents are read from a transient, because at -40 C the operating point
* needs ngspice's transient fallback, whose currents are off by nanoamps. The reset
* returns the code sources to code 0, so code 255 is set again.
* Standby is held for 20 ns, because nothing clamps vbl with tail_en low. It leaks down
* through its own diode, and until then the binary cells draw a falling current from vsp.
alterparam tfirst = 1
alterparam toff = 3n
reset
alter vd0 dc=0
alter vd1 dc=0
alter vd2 dc=0
alter vd3 dc=0
alter vd4 dc=0
alter vd5 dc=0
alter vd6 dc=0
alter vd7 dc=0
tran 1p 23n 0 10p
let last = time[length(time)-1]
if abs(last - 23e-9) > 1e-12
  echo "FAIL: standby transient stopped at $&last s"
end
let supply_ua = -i(vdac)*1e6
let line_ua = -i(vdd)*1e6
meas tran running_early avg supply_ua from=1n to=2n
meas tran quiescent_ua avg supply_ua from=2n to=3n
meas tran standby_early avg supply_ua from=21n to=22n
meas tran standby_ua avg supply_ua from=22n to=23n
meas tran line_standby_ua avg line_ua from=22n to=23n
meas tran vbn_on avg v(vbn) from=2n to=3n
meas tran vbn_off avg v(vbn) from=22n to=23n
meas tran vsn_standby_v avg v(vsn) from=22n to=23n
meas tran vsp_standby_v avg v(vsp) from=22n to=23n
meas tran supply_v avg v(vdd) from=22n to=23n
let vbn_shift_mv = (vbn_off - vbn_on)*1000
if quiescent_ua le 0
  echo "FAIL: no DAC supply current read with tail_en high"
else
  let standby_pct = 100*standby_ua/quiescent_ua
  echo "quiescent_ua = $&quiescent_ua"
  echo "standby_ua = $&standby_ua"
  echo "standby_pct = $&standby_pct"
  echo "vbn_shift_mv = $&vbn_shift_mv"
  echo "line_standby_ua = $&line_standby_ua"
  if abs(running_early - quiescent_ua) gt 0.01*quiescent_ua
    echo "FAIL: DAC current with tail_en high moved by over 1% between the last two nanoseconds"
  end
  if abs(standby_early - standby_ua) gt 0.002*quiescent_ua
    echo "FAIL: DAC current with tail_en low still settling over the last two nanoseconds"
  end
  if standby_ua lt -0.002*quiescent_ua
    echo "FAIL: DAC current with tail_en low reads negative"
  end
  if standby_pct ge 2
    echo "FAIL: DAC current with tail_en low is $&standby_pct% of its current with tail_en high"
  end
  if vsn_standby_v gt 0.05*supply_v or vsp_standby_v lt 0.95*supply_v
    echo "FAIL: the stage bias is not parked at the rails with tail_en low"
  end
end
.endc
.end

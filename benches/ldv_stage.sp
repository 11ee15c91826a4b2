ldv_stage testbench
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
* Stage 1 is timed between two real stages, with a tap buffer on every tap. The DAC
* at code 128 biases the stages from the real bias leaf, and kit inverters drive every
* code and band bit at the corner's supply, as the logic does.
* The tap buffer outputs carry 0.7 fF on out, the charge that an output buffer clock
* and two interpolator inputs draw on an edge at tt, and 1 fF on aux. Stage 1 sees
* them only through the tap buffer input.

.param hold_low=0 toff=1

Vdd vdd 0 {vdd}
Vss vss 0 0
Iref vdd iref 10u

* stage 1 has a supply of its own, so that its current can be read
Vstage vdd_stage 0 {vdd}
Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)

* bias and DAC at code 128
* Each source holds the complement of its bit.
Xbias vdd vss iref vbn vbp ldv_bias
Vd0 d0_b 0 {vdd}
Vd1 d1_b 0 {vdd}
Vd2 d2_b 0 {vdd}
Vd3 d3_b 0 {vdd}
Vd4 d4_b 0 {vdd}
Vd5 d5_b 0 {vdd}
Vd6 d6_b 0 {vdd}
Vd7 d7_b 0 0
Xd0 vss vdd d0_b d0 INVx1_ASAP7_75t_R
Xd1 vss vdd d1_b d1 INVx1_ASAP7_75t_R
Xd2 vss vdd d2_b d2 INVx1_ASAP7_75t_R
Xd3 vss vdd d3_b d3 INVx1_ASAP7_75t_R
Xd4 vss vdd d4_b d4 INVx1_ASAP7_75t_R
Xd5 vss vdd d5_b d5 INVx1_ASAP7_75t_R
Xd6 vss vdd d6_b d6 INVx1_ASAP7_75t_R
Xd7 vss vdd d7_b d7 INVx1_ASAP7_75t_R
Xdac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac

* band word, band 0 first
Vb0 b0_b 0 {vdd}
Vb1 b1_b 0 {vdd}
Vb2 b2_b 0 {vdd}
Vb3 b3_b 0 {vdd}
Xb0 vss vdd b0_b b0 INVx1_ASAP7_75t_R
Xb1 vss vdd b1_b b1 INVx1_ASAP7_75t_R
Xb2 vss vdd b2_b b2 INVx1_ASAP7_75t_R
Xb3 vss vdd b3_b b3 INVx1_ASAP7_75t_R

* 2 GHz clock through a kit inverter
Vclk src 0 pulse({hold_low*vdd} {vdd} 100p 15p 15p 235p 500p)
Xdrv vss vdd src clk INVx2_ASAP7_75t_R

* three stages with their tap loads
Xs0 vdd vss clk tap0 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs1 vdd_stage vss tap0 tap1 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xs2 vdd vss tap1 tap2 vsn vsp tail_en b0 b1 b2 b3 ldv_stage
Xt0 vdd vss tap0 o0 a0 ldv_tapbuf
Xt1 vdd vss tap1 o1 a1 ldv_tapbuf
Xt2 vdd vss tap2 o2 a2 ldv_tapbuf
Co0 o0 vss 0.7f
Co1 o1 vss 0.7f
Co2 o2 vss 0.7f
Ca0 a0 vss 1f
Ca1 a1 vss 1f
Ca2 a2 vss 1f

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
let tstop = 1.6e-9

* band 0
tran 0.5p 1.6n 0 1p
let vh = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: band 0 transient stopped at $&tend s"
end

* count tap 1 edges, three of each are needed
let above = v(tap1) gt vh
let lastm = last - 1
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises = floor(mean(later gt earlier)*last + 0.5)
let falls = floor(mean(later lt earlier)*last + 0.5)
if rises lt 3 or falls lt 3
  echo "FAIL: band 0 gave $&rises rising and $&falls falling tap 1 edges"
end

* time stage 1 on the second edges
let r0 = 0
let f0 = 0
meas tran r0 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
meas tran f0 trig v(tap0) val=$&vh fall=2 targ v(tap1) val=$&vh fall=2
if r0 le 0 or f0 le 0
  echo "FAIL: band 0 stage delay not measured"
end

* keep band 0 figures across the next run
setplot const
let vsn_v = tran1.v(vsn)[0]
let vsp_v = tran1.v(vsp)[0]
let band0_rise_ps = tran1.r0*1e12
let band0_fall_ps = tran1.f0*1e12
setplot tran1

* band 15
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
tran 0.5p 1.6n 0 1p
let vh = v(vdd)[0]/2
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: band 15 transient stopped at $&tend s"
end
let above = v(tap1) gt vh
let lastm = last - 1
let earlier = above[0,$&lastm]
let later = above[1,$&last]
let rises = floor(mean(later gt earlier)*last + 0.5)
let falls = floor(mean(later lt earlier)*last + 0.5)
if rises lt 3 or falls lt 3
  echo "FAIL: band 15 gave $&rises rising and $&falls falling tap 1 edges"
end
if v(b0)[0] lt 0.9*v(vdd)[0] or v(b3)[0] lt 0.9*v(vdd)[0]
  echo "FAIL: band bits not at the supply"
end
let r15 = 0
let f15 = 0
meas tran r15 trig v(tap0) val=$&vh rise=2 targ v(tap1) val=$&vh rise=2
meas tran f15 trig v(tap0) val=$&vh fall=2 targ v(tap1) val=$&vh fall=2
if r15 le 0 or f15 le 0
  echo "FAIL: band 15 stage delay not measured"
end
let band15_rise_ps = r15*1e12
let band15_fall_ps = f15*1e12

let vsn_v = const.vsn_v
let vsp_v = const.vsp_v
let band0_rise_ps = const.band0_rise_ps
let band0_fall_ps = const.band0_fall_ps

* report
if band0_rise_ps le 0 or band0_fall_ps le 0 or band15_rise_ps le 0 or band15_fall_ps le 0
  echo "FAIL: a stage delay is missing, no figures reported"
else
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
end

* average stage 1, hold the line low, then switch the tails off as in standby
* The standby current is read from a transient, because at -40 C the operating point
* needs ngspice's transient fallback, whose currents are off by nanoamps. The reset
* returns the band sources to band 0, so band 15 is set again.
* The line is held low, so the stages must pull their taps to vdd once tail_en falls.
* Standby is held for 20 ns, as in the DAC bench, because vsp settles slowly to vdd.
let supply_ua = -i(vstage)*1e6
meas tran running_early avg supply_ua from=0.6n to=1.1n
meas tran running_ua avg supply_ua from=1.1n to=1.6n
set running_early_text = "$&running_early"
set running_text = "$&running_ua"
alterparam hold_low = 1
alterparam toff = 3n
reset
alter vb0 dc=0
alter vb1 dc=0
alter vb2 dc=0
alter vb3 dc=0
tran 1p 23n 0 10p
let last = time[length(time)-1]
if abs(last - 23e-9) > 1e-12
  echo "FAIL: standby transient stopped at $&last s"
end
let running_early = $running_early_text
let running_ua = $running_text
let supply_ua = -i(vstage)*1e6
meas tran standby_early avg supply_ua from=21n to=22n
meas tran standby_ua avg supply_ua from=22n to=23n
meas tran tap_standby_v avg v(tap1) from=22n to=23n
meas tran supply_v avg v(vdd) from=22n to=23n
if running_ua le 0
  echo "FAIL: no stage supply current read while the clock runs"
else
  let standby_pct = 100*standby_ua/running_ua
  echo "running_ua = $&running_ua"
  echo "standby_ua = $&standby_ua"
  echo "standby_pct = $&standby_pct"
  if abs(running_early - running_ua) gt 0.01*running_ua
    echo "FAIL: stage current while running moved by over 1% between the last two clock periods"
  end
  if abs(standby_early - standby_ua) gt 0.002*running_ua
    echo "FAIL: stage current with tail_en low still settling over the last two nanoseconds"
  end
  if standby_ua lt -0.002*running_ua
    echo "FAIL: stage current with tail_en low reads negative"
  end
  if standby_pct ge 2
    echo "FAIL: stage current with tail_en low is $&standby_pct% of its current while running"
  end
  if tap_standby_v lt 0.95*supply_v
    echo "FAIL: the stage does not hold its tap at vdd with tail_en low"
  end
end
.endc
.end

* ldv_sampler bench, taps sampled at five phases
* kit cells: INVx4_ASAP7_75t_R INVx1_ASAP7_75t_R

.param tclk=416.667p
.param tstart=200p
.param skew=10p

* The loaded clock inverter lags the data inverters by about 1.7 ps
.param lag=1.7p

* Supplies, the drivers on their own rail
Vdut vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* Tap 1 stand-in, rising at tstart + k*tclk
Vclk clk_src 0 pulse({vdd} 0 {tstart-7.5p} 15p 15p {tclk/2-15p} {tclk})
Xclk vss vdrv clk_src clk INVx4_ASAP7_75t_R

* Data taps: high, low, rising and falling skew before clk, and mid-edge
Vd1 d1_src 0 pulse({vdd} 0 {tstart-tclk/4-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd2 d2_src 0 pulse(0 {vdd} {tstart-tclk/4-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd3 d3_src 0 pulse({vdd} 0 {tstart-skew+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd4 d4_src 0 pulse(0 {vdd} {tstart-skew+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd5 d5_src 0 pulse({vdd} 0 {tstart+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Xd1 vss vdrv d1_src d1 INVx1_ASAP7_75t_R
Xd2 vss vdrv d2_src d2 INVx1_ASAP7_75t_R
Xd3 vss vdrv d3_src d3 INVx1_ASAP7_75t_R
Xd4 vss vdrv d4_src d4 INVx1_ASAP7_75t_R
Xd5 vss vdrv d5_src d5 INVx1_ASAP7_75t_R

Xs1 vdd vss clk d1 q1 ldv_sampler
Xs2 vdd vss clk d2 q2 ldv_sampler
Xs3 vdd vss clk d3 q3 ldv_sampler
Xs4 vdd vss clk d4 q4 ldv_sampler
Xs5 vdd vss clk d5 q5 ldv_sampler

* Logic bridge stand-in, about 1 fF on each output
Cl_q1 q1 vss 1f
Cl_q2 q2 vss 1f
Cl_q3 q3 vss 1f
Cl_q4 q4 vss 1f
Cl_q5 q5 vss 1f

* Start every latch on the wrong value
.ic v(q1)=0 v(xs1.qb)={vdd} v(q2)={vdd} v(xs2.qb)=0 v(q3)=0 v(xs3.qb)={vdd}
.ic v(q4)={vdd} v(xs4.qb)=0 v(q5)=0 v(xs5.qb)={vdd}

.option method=trap
.control
let ok = 1
foreach mhz 2400 2000
  let tclk_s = 1e-6/$mhz
  alterparam tclk=$&tclk_s
  reset
  let ncycle = 10
  if $mhz = 2000
    let ncycle = 6
  end
  let tstop = 200e-12 + (ncycle + 0.6)*tclk_s
  echo "running ldv_sampler at $mhz MHz for $&ncycle cycles"
  tran 2p $&tstop 0 2p
  let vh = v(vdd)[0]/2

  * Measure the real skew of the near-edge cases at the pins
  meas tran tc when v(clk)=$&vh rise=3
  meas tran t3 when v(d3)=$&vh rise=3
  meas tran t4 when v(d4)=$&vh fall=3
  meas tran t5 when v(d5)=$&vh rise=3
  let skew_rise_ps = (tc - t3)*1e12
  let skew_fall_ps = (tc - t4)*1e12
  let skew_mid_ps = (tc - t5)*1e12
  echo "f{$mhz}_d_rise_before_clk_ps = $&skew_rise_ps"
  echo "f{$mhz}_d_fall_before_clk_ps = $&skew_fall_ps"
  echo "f{$mhz}_d_mid_before_clk_ps = $&skew_mid_ps"

  * Clock to q of the first decision
  meas tran tc1 when v(clk)=$&vh rise=1
  meas tran tq1 when v(q1)=$&vh rise=1
  meas tran tq3 when v(q3)=$&vh rise=1
  let clk_q_ps = (tq1 - tc1)*1e12
  let clk_q_edge_ps = (tq3 - tc1)*1e12
  echo "f{$mhz}_clk_to_q_ps = $&clk_q_ps"
  echo "f{$mhz}_clk_to_q_near_edge_ps = $&clk_q_edge_ps"

  * Check each q from the second clock edge to the end
  meas tran tc2 when v(clk)=$&vh rise=2
  meas tran q1min min v(q1) from=$&tc2 to=$&tstop
  meas tran q2max max v(q2) from=$&tc2 to=$&tstop
  meas tran q3min min v(q3) from=$&tc2 to=$&tstop
  meas tran q4max max v(q4) from=$&tc2 to=$&tstop
  if q1min < 1.8*vh
    echo "FAIL: d high read as low at $mhz MHz"
    let ok = 0
  end
  if q2max > 0.2*vh
    echo "FAIL: d low read as high at $mhz MHz"
    let ok = 0
  end
  if q3min < 1.8*vh
    echo "FAIL: d rising before clk read as low at $mhz MHz"
    let ok = 0
  end
  if q4max > 0.2*vh
    echo "FAIL: d falling before clk read as high at $mhz MHz"
    let ok = 0
  end

  * Mid-edge input must reach a rail half a cycle after each decision
  let worst = 0
  let edge = 2
  while edge <= ncycle
    meas tran te when v(clk)=$&vh rise=$&edge
    let tlook = te + tclk_s/2
    meas tran q5v find v(q5) at=$&tlook
    let dist = vh - abs(q5v - vh)
    if dist > worst
      let worst = dist
    end
    let edge = edge + 1
  end
  let mid_off_rail_mv = worst*1e3
  echo "f{$mhz}_mid_edge_off_rail_mv = $&mid_off_rail_mv"
  if worst > 0.1*vh
    echo "FAIL: mid-edge sample unresolved half a cycle later at $mhz MHz"
    let ok = 0
  end

  * Power of one sampler, averaged over the five
  meas tran tp0 when v(clk)=$&vh rise=2
  meas tran tp1 when v(clk)=$&vh rise=$&ncycle
  meas tran idut avg i(Vdut) from=$&tp0 to=$&tp1
  let power_uw = -idut*2*vh*1e6/5
  echo "f{$mhz}_power_each_uw = $&power_uw"
end
echo "checks_passed = $&ok"
.endc
.end

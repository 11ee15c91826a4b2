* ldv_sampler bench, taps sampled at five phases
* kit cells: INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R

.param tclk=416.667p
.param tstart=200p
.param skew=10p

* The clock aux, loaded by three sampler clocks, lags a data aux by about this much
.param lag=3.5p
* The sixth case falls late after clk, later by drift every cycle. A tap falling 6 to 25 ps
* after the clock once left the sense stage halfway for the whole evaluation.
.param late=4p
.param drift=2p

* Supplies, the drivers and loads on their own rail
Vdut vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* Tap 1 clocks, rising at tstart + k*tclk
* Each clock aux drives three sampler clocks as aux1 does in the IP. The sixth sampler
* sits on the drivers' rail, so the power is the five others'.
Vclk clk_src 0 pulse({vdd} 0 {tstart-7.5p} 15p 15p {tclk/2-15p} {tclk})
Xclka_drv vss vdrv clk_src clka_tap INVx1_ASAP7_75t_R
Xclkb_drv vss vdrv clk_src clkb_tap INVx1_ASAP7_75t_R
Xclka_buf vdrv vss clka_tap clka_out clka ldv_tapbuf
Xclkb_buf vdrv vss clkb_tap clkb_out clkb ldv_tapbuf

* Data taps: high, low, rising and falling skew before clk, mid-edge, and falling after clk
Vd1 d1_src 0 pulse({vdd} 0 {tstart-tclk/4-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd2 d2_src 0 pulse(0 {vdd} {tstart-tclk/4-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd3 d3_src 0 pulse({vdd} 0 {tstart-skew+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd4 d4_src 0 pulse(0 {vdd} {tstart-skew+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd5 d5_src 0 pulse({vdd} 0 {tstart+lag-7.5p} 15p 15p {tclk/2-15p} {tclk})
Vd6 d6_src 0 pulse(0 {vdd} {tstart+lag+late-7.5p} 15p 15p {tclk/2-15p} {tclk+drift})
Xd1_drv vss vdrv d1_src d1_tap INVx1_ASAP7_75t_R
Xd2_drv vss vdrv d2_src d2_tap INVx1_ASAP7_75t_R
Xd3_drv vss vdrv d3_src d3_tap INVx1_ASAP7_75t_R
Xd4_drv vss vdrv d4_src d4_tap INVx1_ASAP7_75t_R
Xd5_drv vss vdrv d5_src d5_tap INVx1_ASAP7_75t_R
Xd6_drv vss vdrv d6_src d6_tap INVx1_ASAP7_75t_R
Xd1_buf vdrv vss d1_tap d1_out d1 ldv_tapbuf
Xd2_buf vdrv vss d2_tap d2_out d2 ldv_tapbuf
Xd3_buf vdrv vss d3_tap d3_out d3 ldv_tapbuf
Xd4_buf vdrv vss d4_tap d4_out d4 ldv_tapbuf
Xd5_buf vdrv vss d5_tap d5_out d5 ldv_tapbuf
Xd6_buf vdrv vss d6_tap d6_out d6 ldv_tapbuf

Xs1 vdd vss clka d1 q1 ldv_sampler
Xs2 vdd vss clka d2 q2 ldv_sampler
Xs3 vdd vss clka d3 q3 ldv_sampler
Xs4 vdd vss clkb d4 q4 ldv_sampler
Xs5 vdd vss clkb d5 q5 ldv_sampler
Xs6 vdrv vss clkb d6 q6 ldv_sampler

* Logic synchronizer inputs, one kit flop on each q
Xf1 vss vdrv vss q1 f1 DFFHQNx1_ASAP7_75t_R
Xf2 vss vdrv vss q2 f2 DFFHQNx1_ASAP7_75t_R
Xf3 vss vdrv vss q3 f3 DFFHQNx1_ASAP7_75t_R
Xf4 vss vdrv vss q4 f4 DFFHQNx1_ASAP7_75t_R
Xf5 vss vdrv vss q5 f5 DFFHQNx1_ASAP7_75t_R
* q6 drives no flop: with a sixth flop the ff transient stalled at 27 ps, its step near
* 1e-16 s on the flops' inner nodes. The sixth case reads only the sense nodes.

* Wire load on the nets that kit cells drive
Cw_clka_tap clka_tap vss {0.15e-15*wire_scale}
Cw_clkb_tap clkb_tap vss {0.15e-15*wire_scale}
Cw_d1_tap d1_tap vss {0.15e-15*wire_scale}
Cw_d2_tap d2_tap vss {0.15e-15*wire_scale}
Cw_d3_tap d3_tap vss {0.15e-15*wire_scale}
Cw_d4_tap d4_tap vss {0.15e-15*wire_scale}
Cw_d5_tap d5_tap vss {0.15e-15*wire_scale}
Cw_d6_tap d6_tap vss {0.15e-15*wire_scale}
Cw_f1 f1 vss {0.15e-15*wire_scale}
Cw_f2 f2 vss {0.15e-15*wire_scale}
Cw_f3 f3 vss {0.15e-15*wire_scale}
Cw_f4 f4 vss {0.15e-15*wire_scale}
Cw_f5 f5 vss {0.15e-15*wire_scale}

* Start every latch on the wrong value
.ic v(q1)=0 v(xs1.qb)={vdd} v(q2)={vdd} v(xs2.qb)=0 v(q3)=0 v(xs3.qb)={vdd}
.ic v(q4)={vdd} v(xs4.qb)=0 v(q5)=0 v(xs5.qb)={vdd}

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10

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

  * Check the run reached its end
  let last = length(time) - 1
  let tend = time[$&last]
  if tend lt tstop - 1e-15
    echo "FAIL: transient stopped at $&tend s at $mhz MHz"
    let ok = 0
  end
  let vh = v(vdd)[0]/2

  * Count clock edges and check the period
  let lastm = last - 1
  let above = v(clkb) gt vh
  let earlier = above[0,$&lastm]
  let later = above[1,$&last]
  let clock_edges = floor(mean(later gt earlier)*last + 0.5)
  if clock_edges lt ncycle
    echo "FAIL: $&clock_edges clock edges at $mhz MHz, $&ncycle needed"
    let ok = 0
  end
  let te1 = 0
  let te2 = 0
  meas tran te1 when v(clkb)=$&vh rise=2
  meas tran te2 when v(clkb)=$&vh rise=3
  if abs(te2 - te1 - tclk_s) gt 0.01*tclk_s
    echo "FAIL: clock period is not $&tclk_s s at $mhz MHz"
    let ok = 0
  end

  * Measure the real skew of the near-edge cases at the pins
  let tca = 0
  let tc = 0
  let t3 = 0
  let t4 = 0
  let t5 = 0
  meas tran tca when v(clka)=$&vh rise=3
  meas tran tc when v(clkb)=$&vh rise=3
  meas tran t3 when v(d3)=$&vh rise=3
  meas tran t4 when v(d4)=$&vh fall=3
  meas tran t5 when v(d5)=$&vh rise=3
  if tca le 0 or tc le 0 or t3 le 0 or t4 le 0 or t5 le 0
    echo "FAIL: near-edge skew not measured at $mhz MHz"
    let ok = 0
  else
    let skew_rise_ps = (tca - t3)*1e12
    let skew_fall_ps = (tc - t4)*1e12
    let skew_mid_ps = (tc - t5)*1e12
    echo "f{$mhz}_d_rise_before_clk_ps = $&skew_rise_ps"
    echo "f{$mhz}_d_fall_before_clk_ps = $&skew_fall_ps"
    echo "f{$mhz}_d_mid_before_clk_ps = $&skew_mid_ps"
  end

  * Clock to q of the first decision
  let tc1 = 0
  let tq1 = 0
  let tq3 = 0
  meas tran tc1 when v(clka)=$&vh rise=1
  meas tran tq1 when v(q1)=$&vh rise=1
  meas tran tq3 when v(q3)=$&vh rise=1
  if tc1 le 0 or tq1 le tc1 or tq3 le tc1
    echo "FAIL: clock to q not measured at $mhz MHz"
    let ok = 0
  else
    let clk_q_ps = (tq1 - tc1)*1e12
    let clk_q_edge_ps = (tq3 - tc1)*1e12
    echo "f{$mhz}_clk_to_q_ps = $&clk_q_ps"
    echo "f{$mhz}_clk_to_q_near_edge_ps = $&clk_q_edge_ps"
  end

  * Check each q from the second clock edge to the end
  let tc2 = 0
  let q1min = 0
  let q2max = 2*vh
  let q3min = 0
  let q4max = 2*vh
  meas tran tc2 when v(clka)=$&vh rise=2
  meas tran q1min min v(q1) from=$&tc2 to=$&tstop
  meas tran q2max max v(q2) from=$&tc2 to=$&tstop
  meas tran q3min min v(q3) from=$&tc2 to=$&tstop
  meas tran q4max max v(q4) from=$&tc2 to=$&tstop
  if tc2 le 0
    echo "FAIL: second clock edge not found at $mhz MHz"
    let ok = 0
  end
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

  * Mid-edge input must reach a rail half a cycle after each decision, and the mid-edge
  * and late-falling samplers must have decided before their clock falls
  let worst = 0
  let samples = 0
  let least_split = 2*vh
  let edge = 2
  while edge <= ncycle
    let te = 0
    let q5v = -1
    let sd5 = -1
    let sr5 = -1
    let sd6 = -1
    let sr6 = -1
    meas tran te when v(clkb)=$&vh rise=$&edge
    let tlook = te + tclk_s/2
    let tdecide = te + tclk_s/2 - 20e-12
    meas tran q5v find v(q5) at=$&tlook
    meas tran sd5 find v(xs5.sd) at=$&tdecide
    meas tran sr5 find v(xs5.sr) at=$&tdecide
    meas tran sd6 find v(xs6.sd) at=$&tdecide
    meas tran sr6 find v(xs6.sr) at=$&tdecide
    if te gt 0 and q5v gt -0.5 and sd5 gt -0.5 and sr5 gt -0.5 and sd6 gt -0.5 and sr6 gt -0.5
      let samples = samples + 1
      let dist = vh - abs(q5v - vh)
      if dist > worst
        let worst = dist
      end
      let split = abs(sd5 - sr5)
      if split < least_split
        let least_split = split
      end
      let split = abs(sd6 - sr6)
      if split < least_split
        let least_split = split
      end
    end
    let edge = edge + 1
  end
  if samples lt ncycle - 1
    echo "FAIL: $&samples mid-edge samples read at $mhz MHz"
    let ok = 0
  else
    let mid_off_rail_mv = worst*1e3
    echo "f{$mhz}_mid_edge_off_rail_mv = $&mid_off_rail_mv"
  end
  if worst > 0.1*vh
    echo "FAIL: mid-edge sample unresolved half a cycle later at $mhz MHz"
    let ok = 0
  end
  let least_split_mv = least_split*1e3
  echo "f{$mhz}_near_edge_split_mv = $&least_split_mv"
  if least_split < 1.6*vh
    echo "FAIL: a near-edge sampler undecided when its clock fell at $mhz MHz"
    let ok = 0
  end

  * Power of one sampler, averaged over the five
  let tp0 = 0
  let tp1 = 0
  let idut = 0
  meas tran tp0 when v(clkb)=$&vh rise=2
  meas tran tp1 when v(clkb)=$&vh rise=$&ncycle
  meas tran idut avg i(Vdut) from=$&tp0 to=$&tp1
  if tp1 le tp0 or idut ge 0
    echo "FAIL: sampler supply current not measured at $mhz MHz"
    let ok = 0
  else
    let power_uw = -idut*2*vh*1e6/5
    echo "f{$mhz}_power_each_uw = $&power_uw"
  end
end
echo "checks_passed = $&ok"
.endc
.end

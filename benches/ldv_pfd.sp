PFD into the charge pump, pulse widths, arming and transfer near zero
* kit cells: INVx2_ASAP7_75t_R

.param per=500p tstop=9.1n
.option klu

* start the PFD cleared
* Without this hint the ff operating point can wander into the reset loop and fail.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.en)=0

* set the supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* bias the pump from the reference
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* put x8 10 ps after x0 in cycle 2, with it in cycle 3, and 10 ps before it in cycle 4
* Cycle 5 has an extra x0 edge 150 ps after the first, before arm, which must be ignored.
* Cycle 1 clears whatever state the operating point left in the flops.
* From 3.6 ns x8 follows x0 by 0, +0.5, -0.5, +1, -1, +2, -2, +3, -3, +10 and -10 ps, one
* point a cycle, with the signs alternating so the integrator stays near its reset level.
V0 s0 0 pwl(0 {vdd}
+ 600p {vdd} 615p 0 850p 0 865p {vdd}
+ 1100p {vdd} 1115p 0 1350p 0 1365p {vdd}
+ 1600p {vdd} 1615p 0 1850p 0 1865p {vdd}
+ 2100p {vdd} 2115p 0 2350p 0 2365p {vdd}
+ 2600p {vdd} 2615p 0 2700p 0 2715p {vdd} 2750p {vdd} 2765p 0 2850p 0 2865p {vdd}
+ 3600p {vdd} 3615p 0 3850p 0 3865p {vdd}
+ 4100p {vdd} 4115p 0 4350p 0 4365p {vdd}
+ 4600p {vdd} 4615p 0 4850p 0 4865p {vdd}
+ 5100p {vdd} 5115p 0 5350p 0 5365p {vdd}
+ 5600p {vdd} 5615p 0 5850p 0 5865p {vdd}
+ 6100p {vdd} 6115p 0 6350p 0 6365p {vdd}
+ 6600p {vdd} 6615p 0 6850p 0 6865p {vdd}
+ 7100p {vdd} 7115p 0 7350p 0 7365p {vdd}
+ 7600p {vdd} 7615p 0 7850p 0 7865p {vdd}
+ 8100p {vdd} 8115p 0 8350p 0 8365p {vdd}
+ 8600p {vdd} 8615p 0 8850p 0 8865p {vdd})
V8 s8 0 pwl(0 {vdd}
+ 600p {vdd} 615p 0 850p 0 865p {vdd}
+ 1110p {vdd} 1125p 0 1360p 0 1375p {vdd}
+ 1600p {vdd} 1615p 0 1850p 0 1865p {vdd}
+ 2090p {vdd} 2105p 0 2340p 0 2355p {vdd}
+ 2620p {vdd} 2635p 0 2870p 0 2885p {vdd}
+ 3600p {vdd} 3615p 0 3850p 0 3865p {vdd}
+ 4100.5p {vdd} 4115.5p 0 4350.5p 0 4365.5p {vdd}
+ 4599.5p {vdd} 4614.5p 0 4849.5p 0 4864.5p {vdd}
+ 5101p {vdd} 5116p 0 5351p 0 5366p {vdd}
+ 5599p {vdd} 5614p 0 5849p 0 5864p {vdd}
+ 6102p {vdd} 6117p 0 6352p 0 6367p {vdd}
+ 6598p {vdd} 6613p 0 6848p 0 6863p {vdd}
+ 7103p {vdd} 7118p 0 7353p 0 7368p {vdd}
+ 7597p {vdd} 7612p 0 7847p 0 7862p {vdd}
+ 8110p {vdd} 8125p 0 8360p 0 8375p {vdd}
+ 8590p {vdd} 8605p 0 8840p 0 8855p {vdd})
V4 s4 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 pwl(0 0 3000p 0 3015p {vdd})
X0 0 vdrv s0 x0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 x8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 arm INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the PFD with the pump
* The pump is held in reset until 3 ns and then integrates the sweep.
Xpfd vdd 0 x0 x8 arm up upb dn dnb ldv_pfd
Xcp vdd 0 up upb dn dnb vbn vbp vdd rst v1p v1n ldv_cp

* A 2 ps maximum step added 0.08 ps of interpolation error to the sweep's departure from a
* line at tt, so the step is 1 ps.
.tran 0.5p {tstop} 0 1p

.control
run
let ok = 1
let vh = v(vdd)[0]/2

* check that the run reached its end
let last = time[length(time)-1]
if abs(last - 9.1e-9) > 1e-12
  echo "FAIL: transient stopped at $&last s"
  let ok = 0
end

* measure pulse widths in cycles 2 to 4
* Each edge is looked for in its own cycle, and a value outside it means the measure failed.
let widths = vector(3)
let ends = vector(3)
let cycles = 0
let k = 0
while k < 3
  let t1 = 1050e-12 + k*500e-12
  let t2 = t1 + 400e-12
  let ur = 0
  let uf = 0
  let dr = 0
  let df = 0
  meas tran ur when v(up)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran uf when v(up)=$&vh fall=1 from=$&t1 to=$&t2
  meas tran dr when v(dn)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran df when v(dn)=$&vh fall=1 from=$&t1 to=$&t2
  if ur < t1 | uf < ur | dr < t1 | df < dr
    let cycle = k + 2
    echo "FAIL: no full up and down pulse in cycle $&cycle"
    let ok = 0
  else
    let widths[k] = (uf - ur - df + dr)*1e12
    let ends[k] = uf
    if k = 1
      let minpulse = (uf - ur)*1e12
    end
    let cycles = cycles + 1
  end
  let k = k + 1
end

* check the widths
if cycles = 3
  let diff1 = widths[0]
  let diff2 = widths[1]
  let diff3 = widths[2]
  let pulse_end = (ends[1] - 1600e-12)*1e12
  echo "width_diff_plus10_ps = $&diff1"
  echo "width_diff_zero_ps = $&diff2"
  echo "width_diff_minus10_ps = $&diff3"
  echo "min_pulse_ps = $&minpulse"
  echo "pulse_end_after_input_ps = $&pulse_end"
  if abs(diff1 - 10) > 1 | abs(diff3 + 10) > 1 | abs(diff2) > 1
    echo "FAIL: width difference does not follow the edge difference"
    let ok = 0
  end
  if minpulse < 15 | minpulse > 60
    echo "FAIL: shortest pulse outside 15 to 60 ps"
    let ok = 0
  end
end

* expect one up pulse only in cycle 5
* Look for a second pulse only once the first has fallen to a tenth of the supply, because
* at ss_cold with doubled wire loads the first is still high at 2.73 ns.
let vlow = v(vdd)[0]/10
let u4r = 0
let d4r = 0
let u4low = 0
let x0extra = 0
let upmax = v(vdd)[0]
meas tran u4r when v(up)=$&vh rise=1 from=2550p to=3050p
meas tran d4r when v(dn)=$&vh rise=1 from=2550p to=3050p
meas tran u4low when v(up)=$&vlow fall=1 from=2550p to=3050p
meas tran x0extra when v(x0)=$&vh rise=2 from=2550p to=3050p
if u4r < 2550e-12 | d4r < 2550e-12
  echo "FAIL: no up and down edge in cycle 5"
  let ok = 0
else
  let pair = (d4r - u4r)*1e12
  echo "extra_edge_pair_ps = $&pair"
  if abs(pair - 20) > 2
    echo "FAIL: cycle 5 pulses not paired with the first edges"
    let ok = 0
  end
end
if u4low < u4r | x0extra < 2550e-12 | u4low > x0extra
  echo "FAIL: the first up pulse of cycle 5 did not end before the extra x0 edge"
  let ok = 0
else
  meas tran upmax max v(up) from=$&u4low to=2950p
  if upmax > vh
    echo "FAIL: extra x0 edge before arm made an up pulse"
    let ok = 0
  end
end

* sweep small differences through zero
* Each point reads the pump's differential level 100 ps before its edges and 200 ps after
* them, and its edges and pulses only between the two.
let npoints = 11
let dts = vector(npoints)
let steps = vector(npoints)
let upw = vector(npoints)
let dnw = vector(npoints)
let swings = vector(npoints)
let reach = vector(4)
let vsup = v(vdd)[0]
let vdiff = v(v1p) - v(v1n)
let nread = 0
let k = 0
while k < npoints
  let t1 = 3500e-12 + k*500e-12
  let t2 = t1 + 300e-12
  let x0r = 0
  let x8r = 0
  let ur = 0
  let uf = 0
  let dr = 0
  let df = 0
  let upeak = 0
  let ubfloor = vsup
  let dpeak = 0
  let dbfloor = vsup
  let before = 1
  let after = 1
  meas tran x0r when v(x0)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran x8r when v(x8)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran ur when v(up)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran uf when v(up)=$&vh fall=1 from=$&t1 to=$&t2
  meas tran dr when v(dn)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran df when v(dn)=$&vh fall=1 from=$&t1 to=$&t2
  meas tran upeak max v(up) from=$&t1 to=$&t2
  meas tran ubfloor min v(upb) from=$&t1 to=$&t2
  meas tran dpeak max v(dn) from=$&t1 to=$&t2
  meas tran dbfloor min v(dnb) from=$&t1 to=$&t2
  meas tran before find vdiff at=$&t1
  meas tran after find vdiff at=$&t2
  if x0r < t1 | x8r < t1 | ur < t1 | uf < ur | dr < t1 | df < dr
    echo "FAIL: no input edge pair or no full up and down pulse at sweep point $&k"
    let ok = 0
  else
    if abs(before) > 0.5 | abs(after) > 0.5
      echo "FAIL: pump level not read at sweep point $&k"
      let ok = 0
    else
      let dtk = (x8r - x0r)*1e12
      let stepk = (after - before)*1e3
      let upk = (uf - ur)*1e12
      let dnk = (df - dr)*1e12
      let reach[0] = upeak
      let reach[1] = vsup - ubfloor
      let reach[2] = dpeak
      let reach[3] = vsup - dbfloor
      let swingk = 100*vecmin(reach)/vsup
      echo "sweep point $&k: dT $&dtk ps, step $&stepk mV, up $&upk ps, dn $&dnk ps, swing $&swingk %"
      let dts[k] = dtk
      let steps[k] = stepk
      let upw[k] = upk
      let dnw[k] = dnk
      let swings[k] = swingk
      let nread = nread + 1
    end
  end
  let k = k + 1
end
echo "sweep_points = $&nread"

* fit the transfer
* The slope near zero takes the five points within 1 ps, the line the nine within 3 ps and
* the gain the two 10 ps points. A dead zone lowers the slope near zero against the gain.
if nread < npoints
  echo "FAIL: read $&nread of $&npoints sweep points"
  let ok = 0
else
  let gain = (steps[9] - steps[10])/(dts[9] - dts[10])
  let xn = dts[0,4]
  let yn = steps[0,4]
  let xm = mean(xn)
  let near = mean((xn - xm)*(yn - mean(yn)))/mean((xn - xm)*(xn - xm))
  let ratio = near/gain
  let xs = dts[0,8]
  let ys = steps[0,8]
  let xm = mean(xs)
  let ym = mean(ys)
  let slope = mean((xs - xm)*(ys - ym))/mean((xs - xm)*(xs - xm))
  let intercept = ym - slope*xm
  let departure = vecmax(abs(ys - slope*xs - intercept))/abs(slope)
  let offset = -intercept/slope
  let upmin = vecmin(upw)
  let dnmin = vecmin(dnw)
  let swing = vecmin(swings)
  echo "transfer_gain_mv_per_ps = $&gain"
  echo "slope_near_zero_mv_per_ps = $&near"
  echo "slope_ratio_near_zero = $&ratio"
  echo "line_departure_ps = $&departure"
  echo "transfer_offset_ps = $&offset"
  echo "min_up_pulse_ps = $&upmin"
  echo "min_dn_pulse_ps = $&dnmin"
  echo "min_swing_pct = $&swing"

  * check the transfer
  if gain <= 0
    echo "FAIL: x8 later than x0 does not raise v1p - v1n"
    let ok = 0
  end
  if ratio < 0.8 | ratio > 1.25
    echo "FAIL: slope within 1 ps of zero is $&ratio of the 10 ps gain"
    let ok = 0
  end
  if departure > 0.25
    echo "FAIL: transfer within 3 ps departs from a line by $&departure ps"
    let ok = 0
  end
  if swing < 95
    echo "FAIL: a pump switch drive reaches only $&swing % of the supply"
    let ok = 0
  end
end
echo "checks_passed = $&ok"
.endc
.end

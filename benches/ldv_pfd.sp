PFD into the charge pump, pulse widths and arming
* kit cells: INVx2_ASAP7_75t_R

.param per=500p tstop=3.1n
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
V0 s0 0 pwl(0 {vdd}
+ 600p {vdd} 615p 0 850p 0 865p {vdd}
+ 1100p {vdd} 1115p 0 1350p 0 1365p {vdd}
+ 1600p {vdd} 1615p 0 1850p 0 1865p {vdd}
+ 2100p {vdd} 2115p 0 2350p 0 2365p {vdd}
+ 2600p {vdd} 2615p 0 2700p 0 2715p {vdd} 2750p {vdd} 2765p 0 2850p 0 2865p {vdd})
V8 s8 0 pwl(0 {vdd}
+ 600p {vdd} 615p 0 850p 0 865p {vdd}
+ 1110p {vdd} 1125p 0 1360p 0 1375p {vdd}
+ 1600p {vdd} 1615p 0 1850p 0 1865p {vdd}
+ 2090p {vdd} 2105p 0 2340p 0 2355p {vdd}
+ 2620p {vdd} 2635p 0 2870p 0 2885p {vdd})
V4 s4 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 dc 0
X0 0 vdrv s0 x0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 x8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 arm INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the PFD with the pump
Xpfd vdd 0 x0 x8 arm up upb dn dnb ldv_pfd
Xcp vdd 0 up upb dn dnb vbn vbp vdd rst v1p v1n ldv_cp

.tran 0.5p {tstop} 0 2p

.control
run
let ok = 1
let vh = v(vdd)[0]/2

* check that the run reached its end
let last = time[length(time)-1]
if abs(last - 3.1e-9) > 1e-12
  echo "FAIL: transient stopped at $&last s"
  let ok = 0
end

* measure pulse widths in cycles 2 to 4
* Each edge is looked for in its own cycle, and a value outside it means the measure failed.
let widths = vector(3)
let ends = vector(3)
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
    echo "FAIL: no full up and down pulse in cycle $&k"
    let ok = 0
  end
  let widths[k] = (uf - ur - df + dr)*1e12
  let ends[k] = uf
  if k = 1
    let minpulse = (uf - ur)*1e12
  end
  let k = k + 1
end
let diff1 = widths[0]
let diff2 = widths[1]
let diff3 = widths[2]
let pulse_end = (ends[1] - 1600e-12)*1e12
echo "width_diff_plus10_ps = $&diff1"
echo "width_diff_zero_ps = $&diff2"
echo "width_diff_minus10_ps = $&diff3"
echo "min_pulse_ps = $&minpulse"
echo "pulse_end_after_input_ps = $&pulse_end"

* expect one up pulse only in cycle 5
let upmax = 0
let u4r = 0
let d4r = 0
meas tran upmax max v(up) from=2730p to=2950p
meas tran u4r when v(up)=$&vh rise=1 from=2550p to=3050p
meas tran d4r when v(dn)=$&vh rise=1 from=2550p to=3050p
if u4r < 2550e-12 | d4r < 2550e-12
  echo "FAIL: no up and down edge in cycle 5"
  let ok = 0
end
let pair = (d4r - u4r)*1e12
echo "extra_edge_pair_ps = $&pair"

* check the results
if abs(diff1 - 10) > 1 | abs(diff3 + 10) > 1 | abs(diff2) > 1
  echo "FAIL: width difference does not follow the edge difference"
  let ok = 0
end
if minpulse < 15 | minpulse > 60
  echo "FAIL: shortest pulse outside 15 to 60 ps"
  let ok = 0
end
if upmax > vh
  echo "FAIL: extra x0 edge before arm made an up pulse"
  let ok = 0
end
if abs(pair - 20) > 2
  echo "FAIL: cycle 5 pulses not paired with the first edges"
  let ok = 0
end
echo "checks_passed = $&ok"
.endc
.end

PFD into the charge pump, pulse widths and arming
* kit cells: INVx2_ASAP7_75t_R

.param per=500p
.option klu

* start the PFD cleared
* Without this hint the ff operating point can wander into the reset loop and fail.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.en)=0

* set the supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* stand in for ldv_bias
Ibn vdrv vbn 2.5u
Nb1 vbn vbn bm1 0 nmos_rvt l=20n nfin=2
Nb2 bm1 vbn 0 0 nmos_rvt l=20n nfin=2
Cbn vbn 0 100f
Ibp vbp 0 2.5u
Nb3 vbp vbp bm2 vdrv pmos_rvt l=20n nfin=2
Nb4 bm2 vbp vdrv vdrv pmos_rvt l=20n nfin=2
Cbp vbp 0 100f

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
Xcp vdd 0 up upb dn dnb vbn vbp rst v1p v1n ldv_cp

.tran 0.5p 3.1n 0 2p

.control
run
let vh = v(vdd)[0]/2

* measure pulse widths in cycles 2 to 4
meas tran u1r when v(up)=$&vh rise=1 from=1050p
meas tran u1f when v(up)=$&vh fall=1 from=1050p
meas tran d1r when v(dn)=$&vh rise=1 from=1050p
meas tran d1f when v(dn)=$&vh fall=1 from=1050p
meas tran u2r when v(up)=$&vh rise=1 from=1550p
meas tran u2f when v(up)=$&vh fall=1 from=1550p
meas tran d2r when v(dn)=$&vh rise=1 from=1550p
meas tran d2f when v(dn)=$&vh fall=1 from=1550p
meas tran u3r when v(up)=$&vh rise=1 from=2050p
meas tran u3f when v(up)=$&vh fall=1 from=2050p
meas tran d3r when v(dn)=$&vh rise=1 from=2050p
meas tran d3f when v(dn)=$&vh fall=1 from=2050p
let diff1 = (u1f - u1r - d1f + d1r)*1e12
let diff2 = (u2f - u2r - d2f + d2r)*1e12
let diff3 = (u3f - u3r - d3f + d3r)*1e12
let minpulse = (u2f - u2r)*1e12
let pulse_end = (u2f - 1600e-12)*1e12
echo "width_diff_plus10_ps = $&diff1"
echo "width_diff_zero_ps = $&diff2"
echo "width_diff_minus10_ps = $&diff3"
echo "min_pulse_ps = $&minpulse"
echo "pulse_end_after_input_ps = $&pulse_end"

* expect one up pulse only in cycle 5
meas tran upmax max v(up) from=2730p to=2950p
meas tran u4r when v(up)=$&vh rise=1 from=2550p
meas tran d4r when v(dn)=$&vh rise=1 from=2550p
let pair = (d4r - u4r)*1e12
echo "extra_edge_pair_ps = $&pair"

* check the results
if abs(diff1 - 10) > 1 | abs(diff3 + 10) > 1 | abs(diff2) > 1
  echo "FAIL: width difference does not follow the edge difference"
end
if minpulse < 15 | minpulse > 60
  echo "FAIL: shortest pulse outside 15 to 60 ps"
end
if upmax > vh
  echo "FAIL: extra x0 edge before arm made an up pulse"
end
if abs(pair - 20) > 2
  echo "FAIL: cycle 4 pulses not paired with the first edges"
end
.endc
.end

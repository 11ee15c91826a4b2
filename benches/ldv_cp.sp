Charge pump into the integrators, gain and offset
* kit cells: INVx2_ASAP7_75t_R

.param per=500p wu=40p wd=30p
.option klu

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

* start both pump pulses on one edge, widths wu and wd
Vu su 0 pulse({vdd} 0 100p 15p 15p {wu-15p} {per})
Vub sub 0 pulse(0 {vdd} 100p 15p 15p {wu-15p} {per})
Vd sd 0 pulse({vdd} 0 100p 15p 15p {wd-15p} {per})
Vdb sdb 0 pulse(0 {vdd} 100p 15p 15p {wd-15p} {per})
Vc sc 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 pwl(0 0 0.5n 0 0.515n {vdd})
Xu 0 vdrv su up INVx2_ASAP7_75t_R
Xub 0 vdrv sub upb INVx2_ASAP7_75t_R
Xd 0 vdrv sd dn INVx2_ASAP7_75t_R
Xdb 0 vdrv sdb dnb INVx2_ASAP7_75t_R
Xc 0 vdrv sc clk_cmp INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the pump with both integrator inputs and the comparator
Xcp vdd 0 up upb dn dnb vbn vbp rst v1p v1n ldv_cp
Xint vdd 0 v1p v1n vbn vbp rst v2p v2n ldv_int2
Xcmp vdd 0 v1p v1n v2p v2n clk_cmp dout doutb ldv_cmp
Cdes dout 0 1f

.tran 0.5p 4.1n 0 2p

.control
* measure the v1 step per cycle for up 10 ps wider, equal, and down 10 ps wider
let steps = vector(3)
let cms = vector(3)
let widths = vector(3)
let widths[0] = 30e-12
let widths[1] = 40e-12
let widths[2] = 50e-12
let i = 0
while i < 3
  let wdv = widths[i]
  alterparam wd = $&wdv
  reset
  run
  meas tran dap find v(v1p) at=1.05n
  meas tran dan find v(v1n) at=1.05n
  let da = dap - dan
  meas tran dbp find v(v1p) at=4.05n
  meas tran dbn find v(v1n) at=4.05n
  let db = dbp - dbn
  meas tran ca find v(v1p) at=4.05n
  meas tran cb find v(v1n) at=4.05n
  let steps[i] = (db - da)/6*1000
  let cms[i] = (ca + cb)/2
  let i = i + 1
end
let up10 = steps[0]
let equal = steps[1]
let down10 = steps[2]
echo "step_up10_mv = $&up10"
echo "step_equal_mv = $&equal"
echo "step_down10_mv = $&down10"
let gain = (up10 - down10)/20
let offset = equal/gain
let cm = cms[1]
echo "gain_mv_per_ps = $&gain"
echo "offset_ps = $&offset"
echo "v1_common_mode = $&cm"

* check the results
if gain <= 0
  echo "FAIL: a wider up pulse does not raise v1p - v1n"
end
if abs(offset) > 1
  echo "FAIL: pump offset over 1 ps"
end
if cm < 0.25 | cm > 0.45
  echo "FAIL: common mode outside 0.25 to 0.45 V"
end
.endc
.end

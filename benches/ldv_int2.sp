Second integrator into the comparator, gain and sign
* kit cells: INVx2_ASAP7_75t_R

.param per=500p vd1=5m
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

* hold the first integrator at vdd/2 with a difference of vd1
* The first integrator holds its charge between pulses, so a steady input stands in for it.
Vp v1p 0 {vdd/2+vd1/2}
Vn v1n 0 {vdd/2-vd1/2}
Vc sc 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 pwl(0 0 1n 0 1.015n {vdd})
Xc 0 vdrv sc clk_cmp INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the integrator with the comparator
Xint vdd 0 v1p v1n vbn vbp rst v2p v2n ldv_int2
Xcmp vdd 0 v1p v1n v2p v2n clk_cmp dout doutb ldv_cmp
Cdes dout 0 1f

.tran 0.5p 3.1n 0 2p

.control
* measure the gain per 2 GHz cycle for both signs of v1
let gains = vector(2)
let resets = vector(2)
let i = 0
foreach v1 5m -5m
  alterparam vd1 = $v1
  reset
  run
  meas tran r0p find v(v2p) at=0.95n
  meas tran r0n find v(v2n) at=0.95n
  let r0 = r0p - r0n
  meas tran gap find v(v2p) at=1.5n
  meas tran gan find v(v2n) at=1.5n
  let ga = gap - gan
  meas tran gbp find v(v2p) at=3n
  meas tran gbn find v(v2n) at=3n
  let gb = gbp - gbn
  let gains[i] = (gb - ga)/3/(v(v1p)[0] - v(v1n)[0])
  let resets[i] = r0
  let i = i + 1
end
let gpos = gains[0]
let gneg = gains[1]
let rmax = vecmax(abs(resets))*1000
echo "gain_per_cycle_pos = $&gpos"
echo "gain_per_cycle_neg = $&gneg"
echo "reset_residue_mv = $&rmax"

* check the results
if gpos <= 0 | gneg <= 0
  echo "FAIL: a positive v1 does not raise v2p - v2n"
end
if abs(gpos - gneg) > 0.2*gpos
  echo "FAIL: gain differs by sign by over 20 percent"
end
* v1 stays 5 mV apart through the reset here, which the pump reset never allows, so a few
* millivolts remain across the switches.
if rmax > 5
  echo "FAIL: reset leaves over 5 mV"
end
.endc
.end

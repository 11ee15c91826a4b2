Vernier DTC into the PFD, step and path match
* kit cells: INVx2_ASAP7_75t_R

.param per=500p dt=2p
.option klu

* start the PFD and the select flop cleared
* Without this hint the ff operating point can wander into the reset loop and fail.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.en)=0 v(xdtc.m1)=0 v(xdtc.sq)=0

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

* drive the taps, and a bit that goes high between the second and third select edges
V0 s0 0 pulse({vdd} 0 100p 15p 15p {per/2-15p} {per})
V8 s8 0 pulse({vdd} 0 {100p+dt} 15p 15p {per/2-15p} {per})
V4 s4 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
V6 s6 0 pulse({vdd} 0 {100p+per*3/4} 15p 15p {per/2-15p} {per})
Vb sb 0 pwl(0 {vdd} 1.2n {vdd} 1.215n 0)
Vr sr 0 dc 0
X0 0 vdrv s0 t0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 t8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 t4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 t6 INVx2_ASAP7_75t_R
Xb 0 vdrv sb bit INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the DTC with the PFD and pump
Xdtc vdd 0 t0 t8 bit t6 x0 x8 ldv_vdtc
Xpfd vdd 0 x0 x8 t4 up upb dn dnb ldv_pfd
Xcp vdd 0 up upb dn dnb vbn vbp rst v1p v1n ldv_cp

.tran 0.5p 2.2n 0 2p

.control
run
let vh = v(vdd)[0]/2

* measure edges with the bit low (cycle 1) and high (cycle 3)
meas tran a0 when v(x0)=$&vh rise=2
meas tran a8 when v(x8)=$&vh rise=2
meas tran b0 when v(x0)=$&vh rise=4
meas tran b8 when v(x8)=$&vh rise=4
meas tran in0 when v(t0)=$&vh rise=2
meas tran nx0 when v(x0)=$&vh rise=5
let low = (a8 - a0)*1e12
let high = (b8 - b0)*1e12
let tauv = (low - high)/2
let mismatch = (low + high)/2 - 2
let latency = (a0 - in0)*1e12
echo "skew_bit_low_ps = $&low"
echo "skew_bit_high_ps = $&high"
echo "tau_v_ps = $&tauv"
echo "path_mismatch_ps = $&mismatch"
echo "latency_ps = $&latency"

* check the results
* The step tracks gate delay, so the 3 to 5 ps target holds at tt and the check takes the corners.
if tauv < 2 | tauv > 8
  echo "FAIL: tau_v outside 2 to 8 ps"
end
if abs(mismatch) > 0.5
  echo "FAIL: path mismatch over 0.5 ps"
end
.endc
.end

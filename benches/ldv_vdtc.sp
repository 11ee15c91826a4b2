Vernier DTC into the PFD, step and path match
* kit cells: INVx2_ASAP7_75t_R

.param per=500p dt=2p tstop=2.7n
.option klu
* Add a 100 pS shunt on every node, because with threshold mismatch the -40 C operating
* point with kit cells can fail without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10

* start the PFD and the select flop cleared, the pump's nodes near mid-supply
* Without the first hints the ff operating point can wander into the reset loop and fail.
* Without the pump's, its -40 C operating point fails at ff, where gmin and source stepping
* both fail from the rails.
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.en)=0 v(xdtc.m1)=0 v(xdtc.sq)=0
.nodeset v(xcp.vref)=0.35 v(v1p)=0.35 v(v1n)=0.35

* set the supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* bias the elements and the pump from the reference
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* drive the taps through their buffers, and a bit that goes high between the second and
* third select edges
* Kit inverters stand in for the line stages ahead of the tap buffers, and one INVx2 input
* on each buffer output for the output buffer and interpolator inputs.
Vtap vtap 0 {vdd}
V0 s0 0 pulse({vdd} 0 100p 15p 15p {per/2-15p} {per})
V8 s8 0 pulse({vdd} 0 {100p+dt} 15p 15p {per/2-15p} {per})
V4 s4 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
V6 s6 0 pulse({vdd} 0 {100p+per*3/4} 15p 15p {per/2-15p} {per})
Vb sb 0 pwl(0 {vdd} 1.2n {vdd} 1.215n 0)
Vr sr 0 dc 0
X0 0 vdrv s0 tap0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 tap8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 tap4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 tap6 INVx2_ASAP7_75t_R
Xtb0 vtap 0 tap0 out0 t0 ldv_tapbuf
Xtb8 vtap 0 tap8 out8 t8 ldv_tapbuf
Xtb4 vtap 0 tap4 out4 t4 ldv_tapbuf
Xtb6 vtap 0 tap6 out6 t6 ldv_tapbuf
Xo0 0 vdrv out0 o0 INVx2_ASAP7_75t_R
Xo8 0 vdrv out8 o8 INVx2_ASAP7_75t_R
Xo4 0 vdrv out4 o4 INVx2_ASAP7_75t_R
Xo6 0 vdrv out6 o6 INVx2_ASAP7_75t_R
Xb 0 vdrv sb bit INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* load the DTC with the PFD and pump
Xdtc vdd 0 t0 t8 bit t6 vbn vbp x0 x8 ldv_vdtc
Xpfd vdd 0 x0 x8 t4 up upb dn dnb ldv_pfd
Xcp vdd 0 up upb dn dnb vbn vbp vdd rst v1p v1n ldv_cp

.tran 0.5p {tstop} 0 2p

.control
run
let ok = 1
let vh = v(vdd)[0]/2

* check that the run reached its end
let last = time[length(time)-1]
if abs(last - 2.7e-9) > 1e-12
  echo "FAIL: transient stopped at $&last s"
  let ok = 0
end

* take the rising x0 and x8 edges of cycles 1 to 4
* The bit is low in cycles 1 and 2 and high in cycles 3 and 4. Each edge is looked for in its
* own cycle, and a value outside that cycle means the measure failed.
let edge0 = vector(4)
let edge8 = vector(4)
let k = 0
while k < 4
  let t1 = 550e-12 + k*500e-12
  let t2 = t1 + 500e-12
  let e0 = 0
  let e8 = 0
  meas tran e0 when v(x0)=$&vh rise=1 from=$&t1 to=$&t2
  meas tran e8 when v(x8)=$&vh rise=1 from=$&t1 to=$&t2
  if e0 < t1 | e8 < t1
    echo "FAIL: no x0 or x8 edge in cycle $&k"
    let ok = 0
  end
  let edge0[k] = e0
  let edge8[k] = e8
  let k = k + 1
end
let t0e = 0
meas tran t0e when v(t0)=$&vh rise=1 from=550p to=1050p
if t0e < 550e-12
  echo "FAIL: no t0 edge in cycle 0"
  let ok = 0
end

* measure the restored x0 edge, 10 to 90 percent
let vlo = v(vdd)[0]*0.1
let vhi = v(vdd)[0]*0.9
let r1 = 0
let r2 = 0
meas tran r1 when v(x0)=$&vlo rise=1 from=550p to=1050p
meas tran r2 when v(x0)=$&vhi rise=1 from=550p to=1050p
if r1 < 550e-12 | r2 < r1
  echo "FAIL: no full x0 edge in cycle 0"
  let ok = 0
end
let rise = (r2 - r1)*1e12

* form the step and the path mismatch
let skew = (edge8 - edge0)*1e12
let low = (skew[0] + skew[1])/2
let high = (skew[2] + skew[3])/2
let repeat = abs(skew[0] - skew[1]) + abs(skew[2] - skew[3])
let tauv = (low - high)/2
let mismatch = (low + high)/2 - 2
let latency = (edge0[0] - t0e)*1e12
echo "skew_bit_low_ps = $&low"
echo "skew_bit_high_ps = $&high"
echo "vernier_step_ps = $&tauv"
echo "path_mismatch_ps = $&mismatch"
echo "latency_ps = $&latency"
echo "x0_rise_ps = $&rise"

* check the results
if tauv < 3 | tauv > 5
  echo "FAIL: vernier step outside 3 to 5 ps"
  let ok = 0
end
if abs(mismatch) > 0.5
  echo "FAIL: path mismatch over 0.5 ps"
  let ok = 0
end
if rise > 20
  echo "FAIL: x0 rises slower than 20 ps"
  let ok = 0
end
if repeat > 0.1
  echo "FAIL: skew differs by over 0.1 ps between cycles with one select"
  let ok = 0
end
echo "checks_passed = $&ok"
.endc
.end

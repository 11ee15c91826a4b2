ldv_bias testbench
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
* An unloaded copy mirrors the swept reference into unit and 4-unit stacks at the lowest
* and highest drain voltage a consumer will see. A second copy starts from a supply ramp
* with every consumer of vbn and vbp running on it: the line with its DAC, the detector,
* and both interpolators with their output buffers.
.inc $ROOT/ip/hier/ldv_line.sp
.inc $ROOT/ip/hier/ldv_detector.sp

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}
Iref vddb iref 10u
Xbias vddb vss iref vbn vbp ldv_bias

* NMOS unit stack
Vn1lo dn1lo 0 0.15
N11 dn1lo vbn m11 vss nmos_rvt l=20n nfin=2 $ unit stack of the consumers
N12 m11 vbn vss vss nmos_rvt l=20n nfin=2
Vn1hi dn1hi 0 {vdd}
N13 dn1hi vbn m13 vss nmos_rvt l=20n nfin=2
N14 m13 vbn vss vss nmos_rvt l=20n nfin=2

* NMOS 4-unit stack
Vn4lo dn4lo 0 0.15
N21 dn4lo vbn m21 vss nmos_rvt l=20n nfin=8 $ four units, the pump sinks
N22 m21 vbn vss vss nmos_rvt l=20n nfin=8
Vn4hi dn4hi 0 {vdd}
N23 dn4hi vbn m23 vss nmos_rvt l=20n nfin=8
N24 m23 vbn vss vss nmos_rvt l=20n nfin=8

* PMOS unit stack
Vp1lo dp1lo 0 {vdd-0.15}
N31 m31 vbp vdd vdd pmos_rvt l=20n nfin=2 $ unit stack of the consumers
N32 dp1lo vbp m31 vdd pmos_rvt l=20n nfin=2
Vp1hi dp1hi 0 0
N33 m33 vbp vdd vdd pmos_rvt l=20n nfin=2
N34 dp1hi vbp m33 vdd pmos_rvt l=20n nfin=2

* PMOS 4-unit stack
Vp4lo dp4lo 0 {vdd-0.15}
N41 m41 vbp vdd vdd pmos_rvt l=20n nfin=8 $ four units
N42 dp4lo vbp m41 vdd pmos_rvt l=20n nfin=8
Vp4hi dp4hi 0 0
N43 m43 vbp vdd vdd pmos_rvt l=20n nfin=8
N44 dp4hi vbp m43 vdd pmos_rvt l=20n nfin=8

* loaded copy from a supply ramp
.param tper={1e-6/lock_mhz}
.csparam tper_cs={1e-6/lock_mhz}
.csparam tstop_cs=24n
Vdds vdds 0 pwl(0 0 1n {vdd})
Irefs vdds irefs 10u
Cpin irefs vss {50e-15*cap_scale}
Xbiass vdds vss irefs vbns vbps ldv_bias

* static code levels, as a register bit drives them
Vtie_lo tie_in_lo 0 0
Vtie_hi tie_in_hi 0 pwl(0 0 1n {vdd})
Xone vss vdds tie_in_lo one INVx1_ASAP7_75t_R
Xzero vss vdds tie_in_hi zero INVx1_ASAP7_75t_R

* eight tap phases at the lock rate
* Each source holds the complement of its phase.
Vph0 ph0_s 0 pulse({vdd} 0 {2n} 15p 15p {tper/2-15p} {tper})
Vph1 ph1_s 0 pulse({vdd} 0 {2n+tper/8} 15p 15p {tper/2-15p} {tper})
Vph2 ph2_s 0 pulse({vdd} 0 {2n+tper/4} 15p 15p {tper/2-15p} {tper})
Vph3 ph3_s 0 pulse({vdd} 0 {2n+3*tper/8} 15p 15p {tper/2-15p} {tper})
Vph4 ph4_s 0 pulse({vdd} 0 {2n+tper/2} 15p 15p {tper/2-15p} {tper})
Vph5 ph5_s 0 pulse({vdd} 0 {2n+5*tper/8} 15p 15p {tper/2-15p} {tper})
Vph6 ph6_s 0 pulse({vdd} 0 {2n+3*tper/4} 15p 15p {tper/2-15p} {tper})
Vph7 ph7_s 0 pulse({vdd} 0 {2n+7*tper/8} 15p 15p {tper/2-15p} {tper})
Xph0 vss vdds ph0_s ph0 INVx2_ASAP7_75t_R
Xph1 vss vdds ph1_s ph1 INVx2_ASAP7_75t_R
Xph2 vss vdds ph2_s ph2 INVx2_ASAP7_75t_R
Xph3 vss vdds ph3_s ph3 INVx2_ASAP7_75t_R
Xph4 vss vdds ph4_s ph4 INVx2_ASAP7_75t_R
Xph5 vss vdds ph5_s ph5 INVx2_ASAP7_75t_R
Xph6 vss vdds ph6_s ph6 INVx2_ASAP7_75t_R
Xph7 vss vdds ph7_s ph7 INVx2_ASAP7_75t_R

* line at band 8, code 128
Vlin lin_s 0 pulse({vdd} 0 {2n} 15p 15p {tper/2-15p} {tper})
Xlin vss vdds lin_s line_in INVx2_ASAP7_75t_R
Xline vdds vss line_in vbns one zero zero zero zero zero zero zero one zero zero zero one
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 ldv_line

* detector at dT = 0, comparator clocked half a period after tap 0
Vcmp cmp_s 0 pulse({vdd} 0 {2n+tper/2} 15p 15p {tper/2-15p} {tper})
Xcmp vss vdds cmp_s clk_cmp INVx2_ASAP7_75t_R
Vrst rst_s 0 pwl(0 0 1n {vdd} 3n {vdd} 3.015n 0)
Xrst vss vdds rst_s det_rst INVx1_ASAP7_75t_R
Xdet vdds vss ph0 ph0 ph4 ph6 clk_cmp vbns vbps one det_rst dout doutb ldv_detector

* interpolators at weight 3 of 4 and their output buffers
Xpia vdds vss ph0 ph2 ph4 ph6 ph1 ph3 ph5 ph7 zero zero zero zero one one one zero
+ vbns one pia_raw ldv_pi
Xpib vdds vss ph0 ph2 ph4 ph6 ph1 ph3 ph5 ph7 one zero one zero zero one one one
+ vbns one pib_raw ldv_pi
Xoba vdds vss pia_raw one pia ldv_outbuf
Xobb vdds vss pib_raw one pib ldv_outbuf

* wire load
Cw_irefs irefs vss {0.15e-15*wire_scale}
Cw_one one vss {0.15e-15*wire_scale}
Cw_zero zero vss {0.15e-15*wire_scale}
Cw_line_in line_in vss {0.15e-15*wire_scale}
Cw_clk_cmp clk_cmp vss {0.15e-15*wire_scale}
Cw_det_rst det_rst vss {0.15e-15*wire_scale}
Cw_ph0 ph0 vss {0.15e-15*wire_scale}
Cw_ph1 ph1 vss {0.15e-15*wire_scale}
Cw_ph2 ph2 vss {0.15e-15*wire_scale}
Cw_ph3 ph3 vss {0.15e-15*wire_scale}
Cw_ph4 ph4 vss {0.15e-15*wire_scale}
Cw_ph5 ph5 vss {0.15e-15*wire_scale}
Cw_ph6 ph6 vss {0.15e-15*wire_scale}
Cw_ph7 ph7 vss {0.15e-15*wire_scale}

.control
echo "sweeping iref 8 to 12 uA"
dc Iref 8u 12u 1u
if length(v(vbn)) ne 5
  echo "FAIL: the sweep has no five points"
  quit 1
end
let n1lo = -i(Vn1lo)*1e6
let n1hi = -i(Vn1hi)*1e6
let n4lo = -i(Vn4lo)*1e6
let n4hi = -i(Vn4hi)*1e6
let p1lo = i(Vp1lo)*1e6
let p1hi = i(Vp1hi)*1e6
let p4lo = i(Vp4lo)*1e6
let p4hi = i(Vp4hi)*1e6
print v(iref) v(vbn) v(vbp) n1lo n1hi n4lo n4hi p1lo p1hi p4lo p4hi

* figures at 8, 10 and 12 uA
foreach ua 8 10 12
  let k = ($ua - 8)
  echo "iref $ua uA"
  let x = n1lo[k]
  echo "n_unit_vds150m_ua_iref$ua = $&x"
  let x = n1hi[k]
  echo "n_unit_vddv_ua_iref$ua = $&x"
  let x = n4lo[k]
  echo "n_4unit_vds150m_ua_iref$ua = $&x"
  let x = n4hi[k]
  echo "n_4unit_vddv_ua_iref$ua = $&x"
  let x = p1lo[k]
  echo "p_unit_vds150m_ua_iref$ua = $&x"
  let x = p1hi[k]
  echo "p_unit_vddv_ua_iref$ua = $&x"
  let x = p4lo[k]
  echo "p_4unit_vds150m_ua_iref$ua = $&x"
  let x = p4hi[k]
  echo "p_4unit_vddv_ua_iref$ua = $&x"
end

* vbn, vbp and supply current at 10 uA
let x = v(vbn)[2]
echo "vbn_v = $&x"
let x = v(vbp)[2]
echo "vbp_v = $&x"
let x = -i(Vddb)[2]*v(vdd)[2]*1e6
echo "power_uw = $&x"

* check the unit stacks within 20% of 2.5 uA at 10 uA
foreach name n1lo n1hi p1lo p1hi
  let unit = $name
  let x = unit[2]
  if x < 2.0 or x > 3.0
    echo "FAIL: unit stack $name carries $&x uA at iref 10 uA"
  end
end
let vbn_dc = v(vbn)[2]
let vbp_dc = v(vbp)[2]

* start-up under the consumers
* The step is held to 6 ps, as in the line and loop benches. With the kit's BSIM-CMG as
* built, which has no Newton limiting, a step over 4 ps across a fast edge at ff threw an
* iterate into the runaway of the gate tunnelling current; the simulations load the model
* rebuilt with a step clamp, so the step no longer has to be held to 1 ps.
echo "running 24 ns start-up with the consumers"
let tstop = tstop_cs
let tper = tper_cs
tran 1p $&tstop 0 6p
let tstop = tstop_cs
let tper = tper_cs
let n = length(time)
let last = n - 1
let tend = time[last]
let twin = tend - 4*tper
let inwin = time ge twin
let nwin = floor(mean(inwin)*n + 0.5)
let i0 = n - nwin
echo "time points $&n, last at $&tend s, $&nwin in the last four periods"
if abs(tend - tstop) gt 1e-15
  echo "FAIL: the transient stopped at $&tend s"
  quit 1
end
if nwin lt 4*tper/6p
  echo "FAIL: only $&nwin time points in the last four periods"
  quit 1
end

* count the line and interpolator edges in the window
let vh = v(vdd)[0]/2
foreach node tap8 pia pib
  let above = v($node)[i0,last] gt vh
  let rising = above[1,nwin-1] gt above[0,nwin-2]
  let nrise = floor(mean(rising)*(nwin-1) + 0.5)
  echo "$node rises $&nrise times in the last four periods"
  if nrise lt 3 or nrise gt 5
    echo "FAIL: $node does not run at the lock rate"
  end
end

* mean, ripple and settling of vbn and vbp
let span = time[last] - time[i0]
let qn = integ(v(vbns))
let qp = integ(v(vbps))
let vbn_end = (qn[last] - qn[i0])/span
let vbp_end = (qp[last] - qp[i0])/span
let vbn_pp = vecmax(v(vbns)[i0,last]) - vecmin(v(vbns)[i0,last])
let vbp_pp = vecmax(v(vbps)[i0,last]) - vecmin(v(vbps)[i0,last])
let tsn = vecmax(time*(abs(v(vbns) - vbn_end) gt 0.01))
let tsp = vecmax(time*(abs(v(vbps) - vbp_end) gt 0.01))
let x = vbn_end
echo "vbn_loaded_v = $&x"
let x = vbp_end
echo "vbp_loaded_v = $&x"
let x = vbn_pp*1e3
echo "vbn_ripple_mv = $&x"
let x = vbp_pp*1e3
echo "vbp_ripple_mv = $&x"
let x = (vbn_end - dc1.vbn_dc)*1e3
echo "vbn_shift_mv = $&x"
let x = (vbp_end - dc1.vbp_dc)*1e3
echo "vbp_shift_mv = $&x"
let x = tsn*1e9
echo "vbn_settle_10mv_ns = $&x"
let x = tsp*1e9
echo "vbp_settle_10mv_ns = $&x"

* Judge the mean shift, because the consumers average the ripple
if abs(vbn_end - dc1.vbn_dc) gt 0.002 or abs(vbp_end - dc1.vbp_dc) gt 0.002
  echo "FAIL: the consumers move the bias by more than 2 mV"
end
if vbn_pp gt 0.01 or vbp_pp gt 0.01
  echo "FAIL: bias ripple above 10 mV"
end
if tsn gt 20n or tsp gt 20n
  echo "FAIL: bias settles later than 20 ns"
end
.endc
.end

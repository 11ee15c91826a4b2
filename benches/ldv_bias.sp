ldv_bias testbench
* kit cells: INVx4_ASAP7_75t_R
* Mirror the swept reference into unit and 4-unit stacks at the lowest and highest
* drain voltage a consumer will see. A second bias starts from a supply ramp while
* 40 NMOS and 40 PMOS units with 2 GHz square waves on their drains load it.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}
Iref vddb iref 10u
Xbias vddb vss iref vbn vbp ldv_bias

* NMOS unit stack
Vn1lo dn1lo 0 0.15
N11 dn1lo vbn m11 vss nmos_rvt l=20n nfin=2
N12 m11 vbn vss vss nmos_rvt l=20n nfin=2
Vn1hi dn1hi 0 {vdd}
N13 dn1hi vbn m13 vss nmos_rvt l=20n nfin=2
N14 m13 vbn vss vss nmos_rvt l=20n nfin=2

* NMOS 4-unit stack
Vn4lo dn4lo 0 0.15
N21 dn4lo vbn m21 vss nmos_rvt l=20n nfin=8
N22 m21 vbn vss vss nmos_rvt l=20n nfin=8
Vn4hi dn4hi 0 {vdd}
N23 dn4hi vbn m23 vss nmos_rvt l=20n nfin=8
N24 m23 vbn vss vss nmos_rvt l=20n nfin=8

* PMOS unit stack
Vp1lo dp1lo 0 {vdd-0.15}
N31 m31 vbp vdd vdd pmos_rvt l=20n nfin=2
N32 dp1lo vbp m31 vdd pmos_rvt l=20n nfin=2
Vp1hi dp1hi 0 0
N33 m33 vbp vdd vdd pmos_rvt l=20n nfin=2
N34 dp1hi vbp m33 vdd pmos_rvt l=20n nfin=2

* PMOS 4-unit stack
Vp4lo dp4lo 0 {vdd-0.15}
N41 m41 vbp vdd vdd pmos_rvt l=20n nfin=8
N42 dp4lo vbp m41 vdd pmos_rvt l=20n nfin=8
Vp4hi dp4hi 0 0
N43 m43 vbp vdd vdd pmos_rvt l=20n nfin=8
N44 dp4hi vbp m43 vdd pmos_rvt l=20n nfin=8

* start-up and kickback
.param tper=500p
Vdds vdds 0 pwl(0 0 1n {vdd})
Irefs vdds irefs 10u
Xbiass vdds vss irefs vbns vbps ldv_bias
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xdrvn vss vdd clksrc dkn INVx4_ASAP7_75t_R
Xdrvp vss vdd clksrc dkp INVx4_ASAP7_75t_R
N51 dkn vbns m51 vss nmos_rvt l=20n nfin=80
N52 m51 vbns vss vss nmos_rvt l=20n nfin=80
N53 m53 vbps vdd vdd pmos_rvt l=20n nfin=80
N54 dkp vbps m53 vdd pmos_rvt l=20n nfin=80

.control
echo "sweeping iref 8 to 12 uA"
dc Iref 8u 12u 1u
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

* unit stacks within 20% of 2.5 uA at 10 uA
foreach name n1lo n1hi p1lo p1hi
  let unit = $name
  let x = unit[2]
  if x < 2.0 or x > 3.0
    echo "FAIL: unit stack $name carries $&x uA at iref 10 uA"
  end
end
let vbn_dc = v(vbn)[2]
let vbp_dc = v(vbp)[2]

* start-up and ripple under 40 switched units
echo "running 40 ns start-up with switched loads"
tran 2p 40n 0 2p
meas tran vbn_end avg v(vbns) from=35n to=40n
meas tran vbp_end avg v(vbps) from=35n to=40n
meas tran vbn_pp pp v(vbns) from=35n to=40n
meas tran vbp_pp pp v(vbps) from=35n to=40n
let x = vbn_pp*1e3
echo "vbn_ripple_mv = $&x"
let x = vbp_pp*1e3
echo "vbp_ripple_mv = $&x"
let x = (vbn_end - dc1.vbn_dc)*1e3
echo "vbn_shift_mv = $&x"
let x = (vbp_end - dc1.vbp_dc)*1e3
echo "vbp_shift_mv = $&x"
let tsn = vecmax(time*(abs(v(vbns) - vbn_end) gt 0.01))
let tsp = vecmax(time*(abs(v(vbps) - vbp_end) gt 0.01))
let x = tsn*1e9
echo "vbn_settle_10mv_ns = $&x"
let x = tsp*1e9
echo "vbp_settle_10mv_ns = $&x"
* Judge the mean shift, because the consumers average the 2 GHz ripple
if abs(vbn_end - dc1.vbn_dc) gt 0.002 or abs(vbp_end - dc1.vbp_dc) gt 0.002
  echo "FAIL: switched loads move the bias by more than 2 mV"
end
if vbn_pp gt 0.01 or vbp_pp gt 0.01
  echo "FAIL: bias ripple above 10 mV"
end
if tsn gt 20n or tsp gt 20n
  echo "FAIL: bias settles later than 20 ns"
end
.endc
.end

Vernier delta-sigma detector, bit density against dT at 2 GHz
* kit cells: INVx2_ASAP7_75t_R
* The runner does not yet read leaves from a hierarchy file, so they are named here.
* leaves: ldv_vdtc ldv_pfd ldv_cp ldv_int2 ldv_cmp
.inc $ROOT/ip/hier/ldv_detector.sp

.param per=500p dt=0
.option klu

* start the PFD cleared
* Without this hint the ff operating point can wander into the reset loop and fail.
.nodeset v(xdet.xpfd.qu)=0 v(xdet.xpfd.qd)=0 v(xdet.xpfd.en)=0

* power the detector on its own rail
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

* drive the taps and the comparator clock, tap 8 late by dt
V0 s0 0 pulse({vdd} 0 100p 15p 15p {per/2-15p} {per})
V8 s8 0 pulse({vdd} 0 {100p+dt} 15p 15p {per/2-15p} {per})
V4 s4 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
V6 s6 0 pulse({vdd} 0 {100p+per*3/4} 15p 15p {per/2-15p} {per})
Vc sc 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 pwl(0 0 1n 0 1.015n {vdd})
X0 0 vdrv s0 t0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 t8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 t4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 t6 INVx2_ASAP7_75t_R
Xc 0 vdrv sc clk_cmp INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

Xdet vdd 0 t0 t8 t4 t6 clk_cmp vbn vbp rst dout doutb ldv_detector

* load dout like ldv_des4
Cdes dout 0 1f

.tran 0.5p 18.2n 0 3p

.control
set noaskquit
let vh = 0.35
let first = 4
let npoint = 5
let dts = vector(5)
let counts = vector(5)
let dens = vector(5)
let dts[0] = -8e-12
let dts[1] = -2e-12
let dts[2] = 0
let dts[3] = 2e-12
let dts[4] = 8e-12
let counts[0] = 8
let counts[1] = 32
let counts[2] = 32
let counts[3] = 32
let counts[4] = 8
let pw = 0

* run each dT from reset and count ones
* Saturated points need fewer cycles than those inside the range. The step is held to 3 ps
* because longer steps stop the ff transient with a timestep too small.
let i = 0
while i < npoint
  let dtv = dts[i]
  let ncount = counts[i]
  let tstop = 100e-12 + (first + ncount + 0.2)*500e-12
  alterparam dt = $&dtv
  reset
  tran 0.5p $&tstop 0 3p
  let vh = v(vdd)[0]/2
  let ones = 0
  let k = 0
  while k < ncount
    let ts = 550e-12 + (first + k)*500e-12
    meas tran bit find v(dout) at=$&ts
    if bit > vh
      let ones = ones + 1
    end
    let k = k + 1
  end
  let dens[i] = ones/ncount
  let dps = dtv*1e12
  let dv = dens[i]
  echo "density at $&dps ps = $&dv"
  if dtv = 0
    let tstart = 100e-12 + first*500e-12
    let tstop = tstart + ncount*500e-12
    meas tran idd avg i(vdd) from=$&tstart to=$&tstop
    let pw = -idd*vh*2*1000
  end
  let i = i + 1
end

* print the figures
let dm8 = dens[0]
let dm2 = dens[1]
let d0 = dens[2]
let dp2 = dens[3]
let dp8 = dens[4]
echo "density_m8 = $&dm8"
echo "density_m2 = $&dm2"
echo "density_0 = $&d0"
echo "density_p2 = $&dp2"
echo "density_p8 = $&dp8"
let slope = (dens[3] - dens[1])/4
let tauv = 0
let offset = 0
if slope > 0
  let tauv = 1/(2*slope)
  let mean = (dens[1] + dens[2] + dens[3])/3
  let offset = (0.5 - mean)/slope
end
echo "tau_v_ps = $&tauv"
echo "offset_ps = $&offset"
echo "power_mw = $&pw"

* check the results
if slope <= 0
  echo "FAIL: density does not rise with dT"
end
if dens[0] > dens[1] | dens[1] > dens[2] | dens[2] > dens[3] | dens[3] > dens[4]
  echo "FAIL: density not monotonic in dT"
end
if dens[4] < 0.95 | dens[0] > 0.05
  echo "FAIL: stream does not saturate at 8 ps"
end
if abs(dens[2] - 0.5) > 0.15
  echo "FAIL: density at dT = 0 far from one half"
end
if pw > 0.25 | pw <= 0
  echo "FAIL: detector power outside 0 to 0.25 mW"
end
.endc
.end

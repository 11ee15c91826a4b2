Vernier delta-sigma detector, bit density against dT
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R
* The runner does not yet read leaves from a hierarchy file, so they are named here.
* leaves: ldv_bias ldv_inbuf ldv_tapbuf ldv_vdtc ldv_pfd ldv_cp ldv_int2 ldv_cmp ldv_des4
.inc $ROOT/ip/hier/ldv_detector.sp

* pick the input rate from the corner supply
* The slow supply runs at 2.4 GHz, the fast one at 1.6 GHz and the typical one at 2 GHz.
.param per={vdd < 0.68 ? 416.667p : (vdd > 0.72 ? 625p : 500p)}
.param duty=0.5 dt=0
.param lat={per/8 + 12p}
.option klu

* start the PFD cleared
* Without this hint the ff operating point can wander into the reset loop and fail.
.nodeset v(xdet.xpfd.qu)=0 v(xdet.xpfd.qd)=0 v(xdet.xpfd.en)=0

* power each block on its own rail
Vdd vdd 0 {vdd}
Vin vin 0 {vdd}
Vdes vdes 0 {vdd}
Vbias vbias 0 {vdd}
Vtap vtap 0 {vdd}
Vdrv vdrv 0 {vdd}

* bias from the reference
Iref vbias iref 10u
Ciref iref 0 50f
Xbias vbias 0 iref vbn vbp ldv_bias

* clk_in from a kit inverter into the input buffer, which makes clk_cmp
* INVx1 stands in for the input of stage 0, a gate pair of similar size.
Vclk sclk 0 pulse({vdd} 0 100p 15p 15p {duty*per-15p} {per})
Xclk 0 vdrv sclk clk_in INVx2_ASAP7_75t_R
Xinbuf vin 0 clk_in line_in clk_cmp ldv_inbuf
Xline 0 vdrv line_in line_load INVx1_ASAP7_75t_R

* drive the tap buffers, tap 8 late by dt
* In lock stage 0 takes T/8 like every stage, so tap 0 rises lat after clk_in, with 12 ps
* for the input buffer. The taps keep the input duty.
V0 s0 0 pulse({vdd} 0 {100p+lat} 15p 15p {duty*per-15p} {per})
V8 s8 0 pulse({vdd} 0 {100p+lat+dt} 15p 15p {duty*per-15p} {per})
V4 s4 0 pulse({vdd} 0 {100p+lat+per/2} 15p 15p {duty*per-15p} {per})
V6 s6 0 pulse({vdd} 0 {100p+lat+per*3/4} 15p 15p {duty*per-15p} {per})
X0 0 vdrv s0 tap0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 tap8 INVx2_ASAP7_75t_R
X4 0 vdrv s4 tap4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 tap6 INVx2_ASAP7_75t_R
Xtb0 vtap 0 tap0 out0 t0 ldv_tapbuf
Xtb8 vtap 0 tap8 out8 t8 ldv_tapbuf
Xtb4 vtap 0 tap4 out4 t4 ldv_tapbuf
Xtb6 vtap 0 tap6 out6 t6 ldv_tapbuf

* load the tap buffer outputs
* One INVx2 input stands in for the output buffer and interpolator inputs on each, which
* move aux by far less than 1 ps.
Xo0 0 vdrv out0 o0 INVx2_ASAP7_75t_R
Xo8 0 vdrv out8 o8 INVx2_ASAP7_75t_R
Xo4 0 vdrv out4 o4 INVx2_ASAP7_75t_R
Xo6 0 vdrv out6 o6 INVx2_ASAP7_75t_R

* release the detector reset mid-cycle, the deserializer runs from the start
Vr sr 0 pwl(0 0 {100p+2.6*per} 0 {100p+2.6*per+15p} {vdd})
Vrb srb 0 dc 0
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R
Xrb 0 vdrv srb rstb INVx2_ASAP7_75t_R

Xdet vdd 0 t0 t8 t4 t6 clk_cmp vbn vbp rst dout doutb ldv_detector

* deserializer and the logic inputs on its outputs
* An INVx1 input is the same 3-fin gate pair as the D pin of the kit DFFHQNx1. The flop
* itself stopped the deserializer bench's operating point in reset.
Xdes vdes 0 clk_cmp dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4
Xf0 0 vdrv dsm0 fq0 INVx1_ASAP7_75t_R
Xf1 0 vdrv dsm1 fq1 INVx1_ASAP7_75t_R
Xf2 0 vdrv dsm2 fq2 INVx1_ASAP7_75t_R
Xf3 0 vdrv dsm3 fq3 INVx1_ASAP7_75t_R
Xf4 0 vdrv clk4 fq4 INVx1_ASAP7_75t_R

.tran 0.5p 10n 0 3p

.control
set noaskquit
let ok = 1
let first = 5
let npoint = 5
let dts = vector(5)
let counts = vector(5)
let dens = vector(10)
let read = vector(10)
let lead = vector(2)
let pw = vector(2)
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

* run each duty and dT from reset and count ones
* Saturated points need fewer cycles than those inside the range. The step is held to 3 ps
* because longer steps stop the ff transient with a time step too small.
let j = 0
foreach duty 0.45 0.55
  alterparam duty = $duty
  let i = 0
  while i < npoint
    let dtv = dts[i]
    let ncount = counts[i]
    alterparam dt = $&dtv
    reset
    let per = @vclk[pulse][6]
    let tstop = 100e-12 + (first + ncount + 0.5)*per
    tran 0.5p $&tstop 0 3p
    let vh = v(vdd)[0]/2

    * check that the run reached its end
    let last = time[length(time)-1]
    if abs(last - tstop) > 1e-12
      echo "FAIL: transient stopped at $&last s (duty $duty, dT $&dtv)"
      let ok = 0
    end

    * sample dout late in each cycle, after the decision on the clk_cmp edge
    * A clk_cmp edge outside its own cycle means the measure failed, and the bit is not read.
    let ones = 0
    let got = 0
    let k = 0
    while k < ncount
      let t1 = 100e-12 + (first + k)*per
      let t2 = t1 + per
      let tc = 0
      meas tran tc when v(clk_cmp)=$&vh rise=1 from=$&t1 to=$&t2
      if tc > t1
        let ts = tc + 0.7*per
        meas tran bit find v(dout) at=$&ts
        let got = got + 1
        if bit > vh
          let ones = ones + 1
        end
      end
      let k = k + 1
    end
    let n = j*npoint + i
    let read[n] = got
    let dens[n] = ones/ncount
    let dps = dtv*1e12
    let dv = dens[n]
    echo "density at duty $duty, $&dps ps = $&dv ($&ones of $&got bits)"
    if got < ncount
      echo "FAIL: read $&got of $&ncount bits at duty $duty, dT $&dps ps"
      let ok = 0
    end

    * time clk_cmp against the x0 edge and take the detector power at dT = 0
    if dtv = 0
      let t1 = 100e-12 + first*per
      let t2 = t1 + per
      let tx = 0
      let tc = 0
      meas tran tx when v(xdet.x0)=$&vh rise=1 from=$&t1 to=$&t2
      meas tran tc when v(clk_cmp)=$&vh rise=1 from=$&tx to=$&t2
      if tx < t1 | tc < tx
        echo "FAIL: no x0 edge followed by clk_cmp in cycle $&first"
        let ok = 0
      end
      let lead[j] = (tc - tx)*1e12
      let tstart = 100e-12 + first*per
      let tend = tstart + ncount*per
      meas tran idd avg i(vdd) from=$&tstart to=$&tend
      let pw[j] = -idd*vh*2*1000
    end
    let i = i + 1
  end
  let j = j + 1
end

* print the figures of each duty
let fghz = 1e-9/per
echo "input_ghz = $&fghz"
let j = 0
foreach tag 45 55
  let b = j*npoint
  let dm8 = dens[b]
  let dm2 = dens[b+1]
  let d0 = dens[b+2]
  let dp2 = dens[b+3]
  let dp8 = dens[b+4]
  echo "duty{$tag}_density_m8 = $&dm8"
  echo "duty{$tag}_density_m2 = $&dm2"
  echo "duty{$tag}_density_0 = $&d0"
  echo "duty{$tag}_density_p2 = $&dp2"
  echo "duty{$tag}_density_p8 = $&dp8"
  let slope = (dp2 - dm2)/4
  if slope > 0
    let tauv = 1/(2*slope)
    let mean = (dm2 + d0 + dp2)/3
    let offset = (0.5 - mean)/slope
    echo "duty{$tag}_tau_v_ps = $&tauv"
    echo "duty{$tag}_offset_ps = $&offset"
  else
    echo "FAIL: density does not rise with dT at duty $tag percent"
    let ok = 0
  end
  let cl = lead[j]
  let pj = pw[j]
  echo "duty{$tag}_clk_cmp_after_x0_ps = $&cl"
  echo "duty{$tag}_power_mw = $&pj"

  * check the results
  if dm8 > dm2 | dm2 > d0 | d0 > dp2 | dp2 > dp8
    echo "FAIL: density not monotonic in dT at duty $tag percent"
    let ok = 0
  end
  if dp8 < 0.95 | dm8 > 0.05
    echo "FAIL: stream does not saturate at 8 ps at duty $tag percent"
    let ok = 0
  end
  if abs(d0 - 0.5) > 0.15
    echo "FAIL: density at dT = 0 far from one half at duty $tag percent"
    let ok = 0
  end
  if pj > 0.25 | pj <= 0
    echo "FAIL: detector power outside 0 to 0.25 mW at duty $tag percent"
    let ok = 0
  end
  let j = j + 1
end
echo "checks_passed = $&ok"
.endc
.end

Vernier delta-sigma detector, bit density against dT
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R
.inc $ROOT/ip/hier/ldv_detector.sp

* run at the corner's lock frequency
.param per={1/(lock_mhz*1e6)}
.param duty=0.5 dt=0 fall8=0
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

* bias from the reference pin
Iref vbias iref 10u
Ciref iref 0 {50e-15*cap_scale}
Xbias vbias 0 iref vbn vbp ldv_bias

* clk_in from a kit inverter into the input buffer, which makes clk_cmp
* INVx1 stands in for the input of stage 0, a gate pair of similar size.
Vclk sclk 0 pulse({vdd} 0 100p 15p 15p {duty*per-15p} {per})
Xclk 0 vdrv sclk clk_in INVx2_ASAP7_75t_R
Xinbuf vin 0 clk_in line_in clk_cmp ldv_inbuf
Xline 0 vdrv line_in line_load INVx1_ASAP7_75t_R

* drive the tap buffers, tap 8 late by dt
* In lock stage 0 takes T/8 like every stage, so tap 0 rises lat after clk_in, with 12 ps
* for the input buffer. The taps keep the input duty, except that tap 8 falls fall8 away
* from it, as the line's last stage does at ss.
V0 s0 0 pulse({vdd} 0 {100p+lat} 15p 15p {duty*per-15p} {per})
V8 s8 0 pulse({vdd} 0 {100p+lat+dt} 15p 15p {duty*per-15p+fall8} {per})
V1 s1 0 pulse({vdd} 0 {100p+lat+per/8} 15p 15p {duty*per-15p} {per})
V4 s4 0 pulse({vdd} 0 {100p+lat+per/2} 15p 15p {duty*per-15p} {per})
V6 s6 0 pulse({vdd} 0 {100p+lat+per*3/4} 15p 15p {duty*per-15p} {per})
X0 0 vdrv s0 tap0 INVx2_ASAP7_75t_R
X8 0 vdrv s8 tap8 INVx2_ASAP7_75t_R
X1 0 vdrv s1 tap1 INVx2_ASAP7_75t_R
X4 0 vdrv s4 tap4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 tap6 INVx2_ASAP7_75t_R
Xtb0 vtap 0 tap0 out0 t0 ldv_tapbuf
Xtb8 vtap 0 tap8 out8 t8 ldv_tapbuf
Xtb1 vtap 0 tap1 out1 t1 ldv_tapbuf
Xtb4 vtap 0 tap4 out4 t4 ldv_tapbuf
Xtb6 vtap 0 tap6 out6 t6 ldv_tapbuf

* load the tap buffer outputs
* One INVx2 input stands in for the output buffer and interpolator inputs on each, which
* move aux by far less than 1 ps. Taps 4 and 6 also feed their false-lock samplers.
Xo0 0 vdrv out0 o0 INVx2_ASAP7_75t_R
Xo8 0 vdrv out8 o8 INVx2_ASAP7_75t_R
Xo1 0 vdrv out1 o1 INVx2_ASAP7_75t_R
Xo4 0 vdrv out4 o4 INVx2_ASAP7_75t_R
Xo6 0 vdrv out6 o6 INVx2_ASAP7_75t_R
Xs4 vtap 0 t1 t4 s4q ldv_sampler
Xs6 vtap 0 t1 t6 s6q ldv_sampler

* release the detector reset mid-cycle, the deserializer runs from the start
Vr sr 0 pwl(0 0 {100p+2.6*per} 0 {100p+2.6*per+15p} {vdd})
Vrb srb 0 dc 0
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R
Xrb 0 vdrv srb rstb INVx2_ASAP7_75t_R

Xdet vdd 0 t0 t8 t4 t6 clk_cmp vbn vbp vdd rst dout doutb ldv_detector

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
let measured = 1
let first = 5
let npoint = 7
let dts = vector(7)
let counts = vector(7)
let dens = vector(14)*0
let lead = vector(2)*0
let pw = vector(2)*0
let widest = vector(2)
let setup = vector(2)
let dts[0] = -8e-12
let dts[1] = -4e-12
let dts[2] = -2e-12
let dts[3] = 0
let dts[4] = 2e-12
let dts[5] = 4e-12
let dts[6] = 8e-12
let counts[0] = 8
let counts[1] = 16
let counts[2] = 32
let counts[3] = 32
let counts[4] = 32
let counts[5] = 16
let counts[6] = 8

* run each duty and dT from reset and count ones
* The points span about two Vernier steps either side of zero, and saturated points need
* fewer cycles than those inside the range. Tap 8 falls 33 ps late at 45% duty and 33 ps
* early at 55%. The step is held to 3 ps because longer steps stop the ff transient with a
* time step too small.
let j = 0
foreach duty 0.45 0.55
  alterparam duty = $duty
  if j = 0
    alterparam fall8 = 33e-12
  else
    alterparam fall8 = -33e-12
  end
  let widest[j] = 0
  let setup[j] = 1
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
      let measured = 0
    end

    * sample dout late in each cycle, after the decision on the clk_cmp edge
    * A measure outside its own cycle means it failed, and the bit is not read.
    let ones = 0
    let got = 0
    let previous = -1
    let k = 0
    while k < ncount
      let t1 = 100e-12 + (first + k)*per
      let t2 = t1 + per
      let tc = 0
      meas tran tc when v(clk_cmp)=$&vh rise=1 from=$&t1 to=$&t2
      let ts = tc + 0.7*per
      let bit = -1
      let now = -1
      if tc > t1
        meas tran bit find v(dout) at=$&ts
      end

      * A low dout can sit a little below 0 V, so only the -1 V preset marks a bit not read.
      if bit > -0.5
        let got = got + 1
        let now = 0
        if bit > vh
          let ones = ones + 1
          let now = 1
        end
      end

      * time a changed decision against the select clock on tap 6
      * Only a changed bit crosses, and a measure that finds no crossing fails the run.
      if now >= 0 & previous >= 0 & now <> previous
        let tw = tc + per
        let t6r = 0
        let tdec = 0
        meas tran t6r when v(t6)=$&vh rise=1 from=$&tc to=$&tw
        meas tran tdec when v(dout)=$&vh cross=1 from=$&tc to=$&ts
        if t6r > tc & tdec > tc
          let margin = t6r - tdec
          if margin < setup[j]
            let setup[j] = margin
          end
        else
          echo "FAIL: no decision or select edge in cycle $&k (duty $duty, dT $&dtv)"
          let ok = 0
        end
      end
      let previous = now

      * take the widest up and dn pulse of the cycle
      let wu = 0
      let wd = 0
      meas tran wu integ v(xdet.up) from=$&t1 to=$&t2
      meas tran wd integ v(xdet.dn) from=$&t1 to=$&t2
      let wide = wu/(2*vh)
      if wd > wu
        let wide = wd/(2*vh)
      end
      if wide > widest[j]
        let widest[j] = wide
      end
      let k = k + 1
    end
    let n = j*npoint + i
    let dps = dtv*1e12
    if got > 0
      let dens[n] = ones/got
    end
    let dv = dens[n]
    echo "density at duty $duty, $&dps ps = $&dv ($&ones of $&got bits)"
    if got < ncount
      echo "FAIL: read $&got of $&ncount bits at duty $duty, dT $&dps ps"
      let ok = 0
      let measured = 0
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
      let idd = 0
      meas tran idd avg i(vdd) from=$&tstart to=$&tend
      let pw[j] = -idd*vh*2*1000
    end
    let i = i + 1
  end
  let j = j + 1
end

* print the figures of each duty
* A point with a short run or missing bits has no density, so no figure is printed.
let fghz = 1e-9/per
echo "input_ghz = $&fghz"
if measured = 0
  echo "FAIL: densities not printed, a run stopped early or read too few bits"
  let ok = 0
else
  let j = 0
  foreach tag 45 55
    let b = j*npoint
    let dm8 = dens[b]
    let dm4 = dens[b+1]
    let dm2 = dens[b+2]
    let d0 = dens[b+3]
    let dp2 = dens[b+4]
    let dp4 = dens[b+5]
    let dp8 = dens[b+6]
    echo "duty{$tag}_density_m8 = $&dm8"
    echo "duty{$tag}_density_m4 = $&dm4"
    echo "duty{$tag}_density_m2 = $&dm2"
    echo "duty{$tag}_density_0 = $&d0"
    echo "duty{$tag}_density_p2 = $&dp2"
    echo "duty{$tag}_density_p4 = $&dp4"
    echo "duty{$tag}_density_p8 = $&dp8"

    * fit the linear points
    let slope = (dp2 - dm2)/4
    if slope > 0
      let tauv = 1/(2*slope)
      let mean = (dm2 + d0 + dp2)/3
      let offset = (0.5 - mean)/slope
      echo "duty{$tag}_slope_per_ps = $&slope"
      echo "duty{$tag}_tau_v_ps = $&tauv"
      echo "duty{$tag}_offset_ps = $&offset"
    else
      echo "FAIL: density does not rise with dT at duty $tag percent"
      let ok = 0
    end
    let cl = lead[j]
    let pj = pw[j]
    let wp = widest[j]*1e12
    let sm = setup[j]*1e12
    echo "duty{$tag}_clk_cmp_after_x0_ps = $&cl"
    echo "duty{$tag}_widest_pfd_pulse_ps = $&wp"
    echo "duty{$tag}_decision_before_select_ps = $&sm"
    echo "duty{$tag}_power_mw = $&pj"

    * check the results
    if dm8 > dm4 | dm4 > dm2 | dm2 > d0 | d0 > dp2 | dp2 > dp4 | dp4 > dp8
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

    * A runt on an armed PFD input gives a pulse of a large part of the period.
    if wp > 70
      echo "FAIL: PFD pulse over 70 ps at duty $tag percent"
      let ok = 0
    end
    if sm < 20
      echo "FAIL: decision under 20 ps before the select clock at duty $tag percent"
      let ok = 0
    end
    if sm > 1e6
      echo "FAIL: no changed decision was timed at duty $tag percent"
      let ok = 0
    end
    if pj > 0.25 | pj <= 0
      echo "FAIL: detector power outside 0 to 0.25 mW at duty $tag percent"
      let ok = 0
    end
    let j = j + 1
  end
end
echo "checks_passed = $&ok"
.endc
.end

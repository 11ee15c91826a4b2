* ldv_des4 bench, pattern capture at 2.4, 1.6 and 2 GHz
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R

.param tclk=416.667p
.param tstart=200p
.param trst={tstart+1.3*tclk}

* Supplies, the drivers on their own rail so that the power is the cell alone
Vdut vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* Clock (clk_cmp) through a kit inverter, rising at tstart + k*tclk
Vclk clk_src 0 pulse({vdd} 0 {tstart-7.5p} 15p 15p {tclk/2-15p} {tclk})
Xclk vss vdrv clk_src clk INVx2_ASAP7_75t_R

* Reset released mid-cycle, away from any clock edge
Vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+15p} 0)
Xrst vss vdrv rst_src rstb INVx1_ASAP7_75t_R

* Comparator stand-in, bit k appears 40 ps after clk rising edge k
Vdin din_src 0 pwl(
+ 0 {vdd} {tstart+0*tclk+40p} {vdd} {tstart+0*tclk+55p} 0
+ {tstart+2*tclk+40p} 0 {tstart+2*tclk+55p} {vdd}
+ {tstart+3*tclk+40p} {vdd} {tstart+3*tclk+55p} 0
+ {tstart+7*tclk+40p} 0 {tstart+7*tclk+55p} {vdd}
+ {tstart+8*tclk+40p} {vdd} {tstart+8*tclk+55p} 0
+ {tstart+10*tclk+40p} 0 {tstart+10*tclk+55p} {vdd}
+ {tstart+13*tclk+40p} {vdd} {tstart+13*tclk+55p} 0
+ {tstart+15*tclk+40p} 0 {tstart+15*tclk+55p} {vdd}
+ {tstart+16*tclk+40p} {vdd} {tstart+16*tclk+55p} 0
+ {tstart+17*tclk+40p} 0 {tstart+17*tclk+55p} {vdd}
+ {tstart+19*tclk+40p} {vdd} {tstart+19*tclk+55p} 0
+ {tstart+20*tclk+40p} 0 {tstart+20*tclk+55p} {vdd}
+ {tstart+21*tclk+40p} {vdd} {tstart+21*tclk+55p} 0
+ {tstart+24*tclk+40p} 0 {tstart+24*tclk+55p} {vdd}
+ {tstart+25*tclk+40p} {vdd} {tstart+25*tclk+55p} 0
+ {tstart+28*tclk+40p} 0 {tstart+28*tclk+55p} {vdd}
+ {tstart+30*tclk+40p} {vdd} {tstart+30*tclk+55p} 0
+ {tstart+32*tclk+40p} 0 {tstart+32*tclk+55p} {vdd}
+ {tstart+34*tclk+40p} {vdd} {tstart+34*tclk+55p} 0
+ {tstart+35*tclk+40p} 0 {tstart+35*tclk+55p} {vdd}
+ {tstart+36*tclk+40p} {vdd} {tstart+36*tclk+55p} 0
+ {tstart+37*tclk+40p} 0 {tstart+37*tclk+55p} {vdd}
+ {tstart+38*tclk+40p} {vdd} {tstart+38*tclk+55p} 0
+ {tstart+39*tclk+40p} 0 {tstart+39*tclk+55p} {vdd}
+ {tstart+40*tclk+40p} {vdd} {tstart+40*tclk+55p} 0)
Xdin vss vdrv din_src din INVx1_ASAP7_75t_R

Xdut vdd vss clk din rstb d0 d1 d2 d3 clk4 ldv_des4

* Logic inputs on the words and on clk4, on the driver rail
* An INVx1 input is the same 3-fin gate pair as the D pin of the kit DFFHQNx1. The flop
* itself stopped the operating point in reset.
Xf0 vss vdrv d0 fq0 INVx1_ASAP7_75t_R
Xf1 vss vdrv d1 fq1 INVx1_ASAP7_75t_R
Xf2 vss vdrv d2 fq2 INVx1_ASAP7_75t_R
Xf3 vss vdrv d3 fq3 INVx1_ASAP7_75t_R
Xf4 vss vdrv clk4 fq4 INVx1_ASAP7_75t_R

.option method=trap
.control
* Bits 0 to 43 as driven on din
compose pattern values 1 1 0 1 1 1 1 0 1 1 0 0 0 1 1 0 1 0 0 1 0 1 1 1 0 1 1 1 0 0 1 1 0 0 1 0 1 0 1 0 1 1 1 1
let ok = 1

foreach mhz 2400 1600 2000
  * Run one input frequency, the 2 GHz run for power only
  let tclk_s = 1e-6/$mhz
  alterparam tclk=$&tclk_s
  reset
  let ngroup = 4
  if $mhz = 2000
    let ngroup = 2
  end
  let ncycle = 4*ngroup + 8
  let tstop = 200e-12 + ncycle*tclk_s
  echo "running ldv_des4 at $mhz MHz for $&ncycle cycles"
  tran 3p $&tstop 0 3p
  let last = time[length(time)-1]
  if abs(last - tstop) > 1e-12
    echo "FAIL: transient stopped at $&last s at $mhz MHz"
    let ok = 0
  end

  let vh = v(vdd)[0]/2
  let t4 = 4*tclk_s
  let trst = 200e-12 + 1.3*tclk_s

  * Check that clk4 is held low in reset and starts on the next clk fall
  let c4_rise1 = 0
  meas tran c4_rst max v(clk4) from=50p to=$&trst
  meas tran c4_rise1 when v(clk4)=$&vh rise=1 from=$&trst
  if c4_rise1 < trst
    echo "FAIL: clk4 never rose after reset at $mhz MHz"
    let ok = 0
  end
  let first_ps = (c4_rise1 - trst)*1e12
  echo "f{$mhz}_clk4_first_ps = $&first_ps"
  if c4_rst > 0.4*vh
    echo "FAIL: clk4 not held low in reset at $mhz MHz"
    let ok = 0
  end
  if first_ps > 1e12*tclk_s
    echo "FAIL: clk4 started late after reset at $mhz MHz"
    let ok = 0
  end

  * Check the clk4 period and duty
  let last_edge = ngroup + 1
  let c4_first = 0
  let c4_last = 0
  let c4_fall = 0
  meas tran c4_first when v(clk4)=$&vh rise=2
  meas tran c4_last when v(clk4)=$&vh rise=$&last_edge
  meas tran c4_fall when v(clk4)=$&vh fall=2
  if c4_first <= c4_rise1 | c4_last <= c4_first | c4_fall <= c4_first
    echo "FAIL: fewer clk4 edges than $&last_edge at $mhz MHz"
    let ok = 0
  end
  let ratio = (c4_last - c4_first)/(ngroup - 1)/tclk_s
  let duty = (c4_fall - c4_first)/t4*100
  echo "f{$mhz}_clk4_ratio = $&ratio"
  echo "f{$mhz}_clk4_duty_pct = $&duty"
  if abs(ratio - 4) > 0.01
    echo "FAIL: clk4 is not clk/4 at $mhz MHz"
    let ok = 0
  end
  if abs(duty - 50) > 5
    echo "FAIL: clk4 duty off 50% at $mhz MHz"
    let ok = 0
  end

  * Measure the cell supply power after reset
  let tp0 = c4_first
  let tp1 = c4_last
  meas tran idut avg i(Vdut) from=$&tp0 to=$&tp1
  let power_uw = -idut*2*vh*1e6
  echo "f{$mhz}_power_uw = $&power_uw"

  if $mhz < 2000 or $mhz > 2000
    * Mark every crossing of the outputs, glitches included
    let n = length(time)
    let tt = time[1,n-1]
    let chg = 0*tt
    foreach out d0 d1 d2 d3
      let dig = pos(v($out) - vh)
      let chg = chg + abs(dig[1,n-1] - dig[0,n-2])
    end
    let chg = pos(chg - 0.5)

    * Read the word and its stable window at each clk4 rising edge
    let nbit = 4*ngroup
    let rec = vector(nbit)
    let before = 1
    let after = 1
    let group = 0
    while group < ngroup
      let edge = group + 2
      let tk = 0
      meas tran tk when v(clk4)=$&vh rise=$&edge
      if tk <= c4_rise1
        echo "FAIL: clk4 edge $&edge missing at $mhz MHz"
        let ok = 0
      end
      let lastb = vecmax(tt*chg*pos(tk - tt))
      let firsta = vecmin(tt + (1 - chg*pos(tt - tk)))
      if (tk - lastb)/t4 < before
        let before = (tk - lastb)/t4
      end
      if (firsta - tk)/t4 < after
        let after = (firsta - tk)/t4
      end
      let slot = 0
      foreach out d0 d1 d2 d3
        meas tran bit find v($out) at=$&tk
        let idx = 4*group + slot
        let rec[idx] = pos(bit - vh)
        let slot = slot + 1
      end
      let group = group + 1
    end
    echo "f{$mhz}_stable_before_t4 = $&before"
    echo "f{$mhz}_stable_after_t4 = $&after"
    if before < 0.3
      echo "FAIL: outputs move less than 0.3 T4 before clk4 rising at $mhz MHz"
      let ok = 0
    end
    if after < 0.3
      echo "FAIL: outputs move less than 0.3 T4 after clk4 rising at $mhz MHz"
      let ok = 0
    end

    * Find the pattern offset at which the words read in order
    let offset = -1
    let trial = 0
    while trial <= 44 - nbit
      let last = trial + nbit - 1
      let miss = vecmax(abs(rec - pattern[trial,last]))
      if miss = 0
        if offset < 0
          let offset = trial
        end
      end
      let trial = trial + 1
    end
    echo "f{$mhz}_pattern_offset = $&offset"
    if offset < 0
      echo "FAIL: words do not reproduce the din pattern at $mhz MHz"
      let ok = 0
    end
  end
end
if ok < 1
  echo "FAIL: see the lines above"
end
echo "checks_passed = $&ok"
.endc
.end

* ldv_des4 bench, pattern capture at 2.4, 1.6 and 2 GHz
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R DFFHQNx1_ASAP7_75t_R

.param tclk=416.667p
.param tstart=200p
.param trst={tstart+1.3*tclk}
.param vcm={vdd/2}
.param vbit=10m

* Supplies, the drivers and the other blocks on their own rail so that the power is the cell alone
Vdut vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vss vss 0 0

* Input clock through a kit inverter into the input buffer
* clk_cmp has the polarity of clk_src and rises about one buffer delay after tstart + k*tclk.
* The line output carries only its wire. ldv_inbuf takes clk_cmp two stages away from
* the node that drives stage 0, so the stage load barely moves clk_cmp, and leaving
* out stage 0 and its DAC cut the run time by about a third.
Vclk clk_src 0 pulse(0 {vdd} {tstart-7.5p} 15p 15p {tclk/2-15p} {tclk})
Xclk vss vdrv clk_src clk_in INVx2_ASAP7_75t_R
Xinbuf vdrv vss clk_in line_in clk ldv_inbuf

* Bias for the select flop
Iref vdrv iref 10u
Xbias vdrv vss iref vbn vbp ldv_bias

* Reset released mid-cycle, away from any clock edge
Vrst rst_src 0 pwl(0 {vdd} {trst} {vdd} {trst+15p} 0)
Xrst vss vdrv rst_src rstb INVx1_ASAP7_75t_R

* Comparator inputs carry bit k from 0.7 tclk after clock edge k - 1
* The integrator outputs move slowly against a clock period, so sources stand in for them.
Vv1p v1p 0 pwl(
+ 0 {vcm+vbit}
+ {tstart+1.7*tclk} {vcm+vbit} {tstart+1.7*tclk+15p} {vcm-vbit}
+ {tstart+2.7*tclk} {vcm-vbit} {tstart+2.7*tclk+15p} {vcm+vbit}
+ {tstart+6.7*tclk} {vcm+vbit} {tstart+6.7*tclk+15p} {vcm-vbit}
+ {tstart+7.7*tclk} {vcm-vbit} {tstart+7.7*tclk+15p} {vcm+vbit}
+ {tstart+9.7*tclk} {vcm+vbit} {tstart+9.7*tclk+15p} {vcm-vbit}
+ {tstart+12.7*tclk} {vcm-vbit} {tstart+12.7*tclk+15p} {vcm+vbit}
+ {tstart+14.7*tclk} {vcm+vbit} {tstart+14.7*tclk+15p} {vcm-vbit}
+ {tstart+15.7*tclk} {vcm-vbit} {tstart+15.7*tclk+15p} {vcm+vbit}
+ {tstart+16.7*tclk} {vcm+vbit} {tstart+16.7*tclk+15p} {vcm-vbit}
+ {tstart+18.7*tclk} {vcm-vbit} {tstart+18.7*tclk+15p} {vcm+vbit}
+ {tstart+19.7*tclk} {vcm+vbit} {tstart+19.7*tclk+15p} {vcm-vbit}
+ {tstart+20.7*tclk} {vcm-vbit} {tstart+20.7*tclk+15p} {vcm+vbit}
+ {tstart+23.7*tclk} {vcm+vbit} {tstart+23.7*tclk+15p} {vcm-vbit}
+ {tstart+24.7*tclk} {vcm-vbit} {tstart+24.7*tclk+15p} {vcm+vbit}
+ {tstart+27.7*tclk} {vcm+vbit} {tstart+27.7*tclk+15p} {vcm-vbit}
+ {tstart+29.7*tclk} {vcm-vbit} {tstart+29.7*tclk+15p} {vcm+vbit}
+ {tstart+31.7*tclk} {vcm+vbit} {tstart+31.7*tclk+15p} {vcm-vbit}
+ {tstart+33.7*tclk} {vcm-vbit} {tstart+33.7*tclk+15p} {vcm+vbit}
+ {tstart+34.7*tclk} {vcm+vbit} {tstart+34.7*tclk+15p} {vcm-vbit}
+ {tstart+35.7*tclk} {vcm-vbit} {tstart+35.7*tclk+15p} {vcm+vbit}
+ {tstart+36.7*tclk} {vcm+vbit} {tstart+36.7*tclk+15p} {vcm-vbit}
+ {tstart+37.7*tclk} {vcm-vbit} {tstart+37.7*tclk+15p} {vcm+vbit}
+ {tstart+38.7*tclk} {vcm+vbit} {tstart+38.7*tclk+15p} {vcm-vbit}
+ {tstart+39.7*tclk} {vcm-vbit} {tstart+39.7*tclk+15p} {vcm+vbit})
Vv1n v1n 0 pwl(
+ 0 {vcm-vbit}
+ {tstart+1.7*tclk} {vcm-vbit} {tstart+1.7*tclk+15p} {vcm+vbit}
+ {tstart+2.7*tclk} {vcm+vbit} {tstart+2.7*tclk+15p} {vcm-vbit}
+ {tstart+6.7*tclk} {vcm-vbit} {tstart+6.7*tclk+15p} {vcm+vbit}
+ {tstart+7.7*tclk} {vcm+vbit} {tstart+7.7*tclk+15p} {vcm-vbit}
+ {tstart+9.7*tclk} {vcm-vbit} {tstart+9.7*tclk+15p} {vcm+vbit}
+ {tstart+12.7*tclk} {vcm+vbit} {tstart+12.7*tclk+15p} {vcm-vbit}
+ {tstart+14.7*tclk} {vcm-vbit} {tstart+14.7*tclk+15p} {vcm+vbit}
+ {tstart+15.7*tclk} {vcm+vbit} {tstart+15.7*tclk+15p} {vcm-vbit}
+ {tstart+16.7*tclk} {vcm-vbit} {tstart+16.7*tclk+15p} {vcm+vbit}
+ {tstart+18.7*tclk} {vcm+vbit} {tstart+18.7*tclk+15p} {vcm-vbit}
+ {tstart+19.7*tclk} {vcm-vbit} {tstart+19.7*tclk+15p} {vcm+vbit}
+ {tstart+20.7*tclk} {vcm+vbit} {tstart+20.7*tclk+15p} {vcm-vbit}
+ {tstart+23.7*tclk} {vcm-vbit} {tstart+23.7*tclk+15p} {vcm+vbit}
+ {tstart+24.7*tclk} {vcm+vbit} {tstart+24.7*tclk+15p} {vcm-vbit}
+ {tstart+27.7*tclk} {vcm-vbit} {tstart+27.7*tclk+15p} {vcm+vbit}
+ {tstart+29.7*tclk} {vcm+vbit} {tstart+29.7*tclk+15p} {vcm-vbit}
+ {tstart+31.7*tclk} {vcm-vbit} {tstart+31.7*tclk+15p} {vcm+vbit}
+ {tstart+33.7*tclk} {vcm+vbit} {tstart+33.7*tclk+15p} {vcm-vbit}
+ {tstart+34.7*tclk} {vcm-vbit} {tstart+34.7*tclk+15p} {vcm+vbit}
+ {tstart+35.7*tclk} {vcm+vbit} {tstart+35.7*tclk+15p} {vcm-vbit}
+ {tstart+36.7*tclk} {vcm-vbit} {tstart+36.7*tclk+15p} {vcm+vbit}
+ {tstart+37.7*tclk} {vcm+vbit} {tstart+37.7*tclk+15p} {vcm-vbit}
+ {tstart+38.7*tclk} {vcm-vbit} {tstart+38.7*tclk+15p} {vcm+vbit}
+ {tstart+39.7*tclk} {vcm+vbit} {tstart+39.7*tclk+15p} {vcm-vbit})
Vv2p v2p 0 {vcm}
Vv2n v2n 0 {vcm}

* Comparator into the select flop and the cell, as in the detector
* The select flop is held transparent, the larger of its two loads on dout.
Xcmp vdrv vss v1p v1n v2p v2n clk dout doutb ldv_cmp
Xsel vdrv vss vss vss dout vss vbn vbp selx0 selx8 ldv_vdtc

Xdut vdd vss clk dout rstb d0 d1 d2 d3 clk4 ldv_des4

* Logic inputs, a kit flop on each word bit, clocked by clk4
Xf0 vss vdrv clk4 d0 fq0 DFFHQNx1_ASAP7_75t_R
Xf1 vss vdrv clk4 d1 fq1 DFFHQNx1_ASAP7_75t_R
Xf2 vss vdrv clk4 d2 fq2 DFFHQNx1_ASAP7_75t_R
Xf3 vss vdrv clk4 d3 fq3 DFFHQNx1_ASAP7_75t_R

* Wire load on the nets that kit cells and the reference drive
Cw_iref iref vss {0.15e-15*wire_scale}
Cw_clk_in clk_in vss {0.15e-15*wire_scale}
Cw_rstb rstb vss {0.15e-15*wire_scale}
Cw_line_in line_in vss {0.15e-15*wire_scale}
Cw_doutb doutb vss {0.15e-15*wire_scale}
Cw_fq0 fq0 vss {0.15e-15*wire_scale}
Cw_fq1 fq1 vss {0.15e-15*wire_scale}
Cw_fq2 fq2 vss {0.15e-15*wire_scale}
Cw_fq3 fq3 vss {0.15e-15*wire_scale}

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10

.control
* Bits 0 to 43 as set at the comparator inputs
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
  let c4_rst = 2*vh
  meas tran c4_rst max v(clk4) from=50p to=$&trst
  meas tran c4_rise1 when v(clk4)=$&vh rise=1 from=$&trst
  let first_ps = (c4_rise1 - trst)*1e12
  if c4_rise1 < trst
    echo "FAIL: clk4 never rose after reset at $mhz MHz"
    let ok = 0
  else
    echo "f{$mhz}_clk4_first_ps = $&first_ps"
  end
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
  let ratio = (c4_last - c4_first)/(ngroup - 1)/tclk_s
  let duty = (c4_fall - c4_first)/t4*100
  if c4_first <= c4_rise1 | c4_last <= c4_first | c4_fall <= c4_first
    echo "FAIL: fewer clk4 edges than $&last_edge at $mhz MHz"
    let ok = 0
  else
    echo "f{$mhz}_clk4_ratio = $&ratio"
    echo "f{$mhz}_clk4_duty_pct = $&duty"
  end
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
  let idut = 0
  meas tran idut avg i(Vdut) from=$&tp0 to=$&tp1
  if idut ge 0
    echo "FAIL: cell supply current not measured at $mhz MHz"
    let ok = 0
  else
    let power_uw = -idut*2*vh*1e6
    echo "f{$mhz}_power_uw = $&power_uw"
  end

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
    let bits_read = 0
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
        let bit = -1
        meas tran bit find v($out) at=$&tk
        if bit gt -0.5
          let bits_read = bits_read + 1
        end
        let idx = 4*group + slot
        let rec[idx] = pos(bit - vh)
        let slot = slot + 1
      end
      let group = group + 1
    end
    if bits_read ne nbit
      echo "FAIL: $&bits_read of $&nbit bits read at $mhz MHz"
      let ok = 0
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

Second integrator between the pump and the comparator, gain and sign
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R

.param per=500p wu=40p wd=40p tstop=3.4n
.param tfirst=100p trel=1n toff=1
.option klu

* set the supplies
* The integrator has a supply of its own, so that its current can be read.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vint vdd_int 0 {vdd}
Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)

* bias from the reference
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* drive the pump with pulses of widths wu and wd, so v1 steps once a cycle
Vu su 0 pulse({vdd} 0 {tfirst} 15p 15p {wu-15p} {per})
Vub sub 0 pulse(0 {vdd} {tfirst} 15p 15p {wu-15p} {per})
Vd sd 0 pulse({vdd} 0 {tfirst} 15p 15p {wd-15p} {per})
Vdb sdb 0 pulse(0 {vdd} {tfirst} 15p 15p {wd-15p} {per})
Vc sc 0 pulse({vdd} 0 {tfirst+per/2} 15p 15p {per/2-15p} {per})
Vr sr 0 pwl(0 0 {trel} 0 {trel+15p} {vdd})
Xu 0 vdrv su up INVx2_ASAP7_75t_R
Xub 0 vdrv sub upb INVx2_ASAP7_75t_R
Xd 0 vdrv sd dn INVx2_ASAP7_75t_R
Xdb 0 vdrv sdb dnb INVx2_ASAP7_75t_R
Xc 0 vdrv sc clk_cmp INVx2_ASAP7_75t_R
Xr 0 vdrv sr rst INVx2_ASAP7_75t_R

* integrator between the pump and the comparator
Xcp vdd 0 up upb dn dnb vbn vbp tail_en rst v1p v1n ldv_cp
Xint vdd_int 0 v1p v1n vbn vbp tail_en rst v2p v2n ldv_int2
Xcmp vdd 0 v1p v1n v2p v2n clk_cmp dout doutb ldv_cmp

* load dout with the DTC select flop and the deserializer
* The select flop is held transparent, the larger of its two loads on dout.
Xsel vdd 0 0 0 dout 0 vbn vbp selx0 selx8 ldv_vdtc
Vrb srb 0 dc 0
Xrb 0 vdrv srb rstb INVx2_ASAP7_75t_R
Xdes vdd 0 clk_cmp dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

* load the deserializer with the logic inputs
* An INVx1 input is the same 3-fin gate pair as the D pin of the kit DFFHQNx1. The flop
* itself stopped the deserializer bench's operating point in reset.
Xf0 0 vdrv dsm0 fq0 INVx1_ASAP7_75t_R
Xf1 0 vdrv dsm1 fq1 INVx1_ASAP7_75t_R
Xf2 0 vdrv dsm2 fq2 INVx1_ASAP7_75t_R
Xf3 0 vdrv dsm3 fq3 INVx1_ASAP7_75t_R
Xf4 0 vdrv clk4 fq4 INVx1_ASAP7_75t_R

.tran 0.5p {tstop} 0 2p

.control
let ok = 1
let gains = vector(2)
let resets = vector(2)
let steps = vector(2)
let i = 0

* run an up pulse 3 ps wider, then a down pulse 3 ps wider
foreach width 37p 43p
  alterparam wd = $width
  reset
  run
  let last = time[length(time)-1]
  if abs(last - 3.4e-9) > 1e-12
    echo "FAIL: transient stopped at $&last s"
    let ok = 0
  end

  * read both integrators at the middle of cycles 2 to 6
  * v1 holds its value from one pump pulse to the next, so the mean of two samples is the
  * mean of v1 over the cycle between them.
  let v1s = vector(5)
  let v2s = vector(5)
  let k = 0
  while k < 5
    let ts = 100e-12 + (k + 2)*500e-12 + 250e-12
    meas tran ap find v(v1p) at=$&ts
    meas tran an find v(v1n) at=$&ts
    meas tran bp find v(v2p) at=$&ts
    meas tran bn find v(v2n) at=$&ts
    let v1s[k] = ap - an
    let v2s[k] = bp - bn
    let k = k + 1
  end
  let area = (v1s[0] + v1s[4])/2 + v1s[1] + v1s[2] + v1s[3]
  let gains[i] = (v2s[4] - v2s[0])/area

  * take what the reset leaves on v2
  meas tran r0p find v(v2p) at=0.95n
  meas tran r0n find v(v2n) at=0.95n
  let resets[i] = r0p - r0n
  let steps[i] = (v1s[4] - v1s[0])/4*1000
  let i = i + 1
end

* print the figures
let gpos = gains[0]
let gneg = gains[1]
let rmax = vecmax(abs(resets))*1000
let v1up = steps[0]
let v1down = steps[1]
echo "v1_step_up3_mv = $&v1up"
echo "v1_step_down3_mv = $&v1down"
echo "gain_per_cycle_pos = $&gpos"
echo "gain_per_cycle_neg = $&gneg"
echo "reset_residue_mv = $&rmax"

* check the results
if v1up < 1 | v1down > -1
  echo "FAIL: the pump does not step v1 with the sign of the pulse difference"
  let ok = 0
end
if gpos <= 0 | gneg <= 0
  echo "FAIL: a positive v1 does not raise v2p - v2n"
  let ok = 0
end
if abs(gpos - gneg) > 0.2*gpos
  echo "FAIL: gain differs by sign by over 20 percent"
  let ok = 0
end
if rmax > 5
  echo "FAIL: reset leaves over 5 mV"
  let ok = 0
end
echo "checks_passed = $&ok"

* hold the integrators idle in reset, then switch the tails off as in standby
* The supply current is read from a transient, because at -40 C the operating point
* needs ngspice's transient fallback, whose currents are off by nanoamps.
alterparam tfirst = 1
alterparam trel = 1
alterparam toff = 3n
reset
tran 1p 8n 0 10p
let last = time[length(time)-1]
if abs(last - 8e-9) > 1e-12
  echo "FAIL: standby transient stopped at $&last s"
end
let supply_ua = -i(vint)*1e6
meas tran running_early avg supply_ua from=1n to=2n
meas tran quiescent_ua avg supply_ua from=2n to=3n
meas tran standby_early avg supply_ua from=6n to=7n
meas tran standby_ua avg supply_ua from=7n to=8n
meas tran vbn_on avg v(vbn) from=2n to=3n
meas tran vbn_off avg v(vbn) from=7n to=8n
let vbn_shift_mv = (vbn_off - vbn_on)*1000
if quiescent_ua le 0
  echo "FAIL: no integrator supply current read with tail_en high"
else
  let standby_pct = 100*standby_ua/quiescent_ua
  echo "quiescent_ua = $&quiescent_ua"
  echo "standby_ua = $&standby_ua"
  echo "standby_pct = $&standby_pct"
  echo "vbn_shift_mv = $&vbn_shift_mv"
  if abs(running_early - quiescent_ua) gt 0.01*quiescent_ua
    echo "FAIL: integrator current with tail_en high moved by over 1% between the last two nanoseconds"
  end
  if abs(standby_early - standby_ua) gt 0.002*quiescent_ua
    echo "FAIL: integrator current with tail_en low still settling over the last two nanoseconds"
  end
  if standby_ua lt -0.002*quiescent_ua
    echo "FAIL: integrator current with tail_en low reads negative"
  end
  if standby_pct ge 2
    echo "FAIL: integrator current with tail_en low is $&standby_pct% of its current with tail_en high"
  end
end
.endc
.end

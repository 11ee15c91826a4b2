Charge pump into the integrators, gain and offset
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R

.param per=500p wu=40p wd=30p tstop=4.1n
.param tfirst=100p trel=0.5n toff=1
.option klu

* set the supplies
* The pump has a supply of its own, so that its current can be read.
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}
Vcp vdd_cp 0 {vdd}
Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)

* bias from the reference
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* start both pump pulses on one edge, widths wu and wd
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

* load the pump with both integrator inputs and the comparator
Xcp vdd_cp 0 up upb dn dnb vbn vbp tail_en rst v1p v1n ldv_cp
Xint vdd 0 v1p v1n vbn vbp tail_en rst v2p v2n ldv_int2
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
* measure the v1 step per cycle for up 10 ps wider, equal, and down 10 ps wider
let steps = vector(3)
let cms = vector(3)
let widths = vector(3)
let widths[0] = 30e-12
let widths[1] = 40e-12
let widths[2] = 50e-12
let ok = 1
let i = 0
while i < 3
  let wdv = widths[i]
  alterparam wd = $&wdv
  reset
  run
  let last = time[length(time)-1]
  if abs(last - 4.1e-9) > 1e-12
    echo "FAIL: transient stopped at $&last s"
    let ok = 0
  end
  meas tran dap find v(v1p) at=1.05n
  meas tran dan find v(v1n) at=1.05n
  let da = dap - dan
  meas tran dbp find v(v1p) at=4.05n
  meas tran dbn find v(v1n) at=4.05n
  let db = dbp - dbn
  meas tran ca find v(v1p) at=4.05n
  meas tran cb find v(v1n) at=4.05n
  let steps[i] = (db - da)/6*1000
  let cms[i] = (ca + cb)/2
  let i = i + 1
end
let up10 = steps[0]
let equal = steps[1]
let down10 = steps[2]
echo "step_up10_mv = $&up10"
echo "step_equal_mv = $&equal"
echo "step_down10_mv = $&down10"
let gain = (up10 - down10)/20
let offset = equal/gain
let cm = cms[1]
echo "gain_mv_per_ps = $&gain"
echo "offset_ps = $&offset"
echo "v1_common_mode = $&cm"

* check the results
if gain <= 0
  echo "FAIL: a wider up pulse does not raise v1p - v1n"
  let ok = 0
end
if abs(offset) > 1
  echo "FAIL: pump offset over 1 ps"
  let ok = 0
end
if cm < 0.25 | cm > 0.45
  echo "FAIL: common mode outside 0.25 to 0.45 V"
  let ok = 0
end
echo "checks_passed = $&ok"

* hold the pump idle in reset, then switch the tails off as in standby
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
let supply_ua = -i(vcp)*1e6
meas tran running_early avg supply_ua from=1n to=2n
meas tran quiescent_ua avg supply_ua from=2n to=3n
meas tran standby_early avg supply_ua from=6n to=7n
meas tran standby_ua avg supply_ua from=7n to=8n
meas tran vbn_on avg v(vbn) from=2n to=3n
meas tran vbn_off avg v(vbn) from=7n to=8n
let vbn_shift_mv = (vbn_off - vbn_on)*1000
if quiescent_ua le 0
  echo "FAIL: no pump supply current read with tail_en high"
else
  let standby_pct = 100*standby_ua/quiescent_ua
  echo "quiescent_ua = $&quiescent_ua"
  echo "standby_ua = $&standby_ua"
  echo "standby_pct = $&standby_pct"
  echo "vbn_shift_mv = $&vbn_shift_mv"
  if abs(running_early - quiescent_ua) gt 0.01*quiescent_ua
    echo "FAIL: pump current with tail_en high moved by over 1% between the last two nanoseconds"
  end
  if abs(standby_early - standby_ua) gt 0.002*quiescent_ua
    echo "FAIL: pump current with tail_en low still settling over the last two nanoseconds"
  end
  if standby_ua lt -0.002*quiescent_ua
    echo "FAIL: pump current with tail_en low reads negative"
  end
  if standby_pct ge 2
    echo "FAIL: pump current with tail_en low is $&standby_pct% of its current with tail_en high"
  end
end
.endc
.end

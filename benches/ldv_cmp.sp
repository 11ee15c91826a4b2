Weighted comparator into the deserializer, weight ratio and delay
* kit cells: INVx2_ASAP7_75t_R INVx1_ASAP7_75t_R

.param per=500p tstop=16.6n
.option klu

* set the supplies
Vdd vdd 0 {vdd}
Vdrv vdrv 0 {vdd}

* set v1 4 mV up and ramp v2 from 0 to -16 mV over 32 cycles, both about vdd/2
Vp1 v1p 0 {vdd/2+2m}
Vn1 v1n 0 {vdd/2-2m}
Vp2 v2p 0 pwl(0 {vdd/2} 100p {vdd/2} 16.1n {vdd/2-8m})
Vn2 v2n 0 pwl(0 {vdd/2} 100p {vdd/2} 16.1n {vdd/2+8m})
Vc sc 0 pulse({vdd} 0 {100p+per/2} 15p 15p {per/2-15p} {per})
Xc 0 vdrv sc clk INVx2_ASAP7_75t_R

* bias the select flop's elements from the reference
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* comparator into the select flop and the deserializer, clocked alike
* The select flop is held transparent, the larger of its two loads on dout.
Xcmp vdd 0 v1p v1n v2p v2n clk dout doutb ldv_cmp
Xsel vdd 0 0 0 dout 0 vbn vbp selx0 selx8 ldv_vdtc
Vrb srb 0 dc 0
Xrb 0 vdrv srb rstb INVx2_ASAP7_75t_R
Xdes vdd 0 clk dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

* load the deserializer with the logic inputs
* An INVx1 input is the same 3-fin gate pair as the D pin of the kit DFFHQNx1. The flop
* itself stopped the deserializer bench's operating point in reset.
Xf0 0 vdrv dsm0 fq0 INVx1_ASAP7_75t_R
Xf1 0 vdrv dsm1 fq1 INVx1_ASAP7_75t_R
Xf2 0 vdrv dsm2 fq2 INVx1_ASAP7_75t_R
Xf3 0 vdrv dsm3 fq3 INVx1_ASAP7_75t_R
Xf4 0 vdrv clk4 fq4 INVx1_ASAP7_75t_R

.tran 0.5p {tstop} 0 4p

.control
run
let ok = 1
let vh = v(vdd)[0]/2

* check that the run reached its end
let last = time[length(time)-1]
if abs(last - 16.6e-9) > 1e-12
  echo "FAIL: transient stopped at $&last s"
  let ok = 0
end

* find the first cycle that decides zero
let flip = 32
let k = 0
while k < 32
  let ts = 100e-12 + k*500e-12 + 450e-12
  meas tran bit find v(dout) at=$&ts
  if bit < vh & flip > 31
    let flip = k
  end
  let k = k + 1
end

* take v2 at the first low decision and the weight ratio
if flip > 31
  echo "FAIL: output never went low in 32 cycles"
  let ok = 0
else
  let tdec = 100e-12 + flip*500e-12 + 250e-12
  let v2flip = -16e-3*(tdec - 100e-12)/16e-9
  let ratio = -v2flip/4e-3
  echo "flip_cycle = $&flip"
  echo "weight_ratio = $&ratio"

  * measure the clock to output delay of the decision that flips
  let tfrom = tdec - 50e-12
  let tto = tdec + 250e-12
  let tclk = 0
  let tout = 0
  meas tran tclk when v(clk)=$&vh rise=1 from=$&tfrom to=$&tto
  meas tran tout when v(dout)=$&vh fall=1 from=$&tfrom to=$&tto
  if tclk < tfrom | tout < tclk
    echo "FAIL: no clock edge and falling decision at the flip"
    let ok = 0
  end
  let delay = (tout - tclk)*1e12
  echo "clk_to_dout_ps = $&delay"

  * check the results
  if ratio < 1.5 | ratio > 2.5
    echo "FAIL: weight ratio outside 1.5 to 2.5"
    let ok = 0
  end
  if delay > 100 | delay <= 0
    echo "FAIL: decision slower than 100 ps"
    let ok = 0
  end
end
echo "checks_passed = $&ok"
.endc
.end

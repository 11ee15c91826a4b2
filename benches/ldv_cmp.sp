Weighted comparator into the deserializer, weight ratio and delay
* kit cells: INVx2_ASAP7_75t_R

.param per=500p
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

* comparator into the deserializer, clocked alike
Xcmp vdd 0 v1p v1n v2p v2n clk dout doutb ldv_cmp
Xdes vdd 0 clk dout vdd dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4

.tran 0.5p 16.6n 0 4p

.control
run
let vh = v(vdd)[0]/2

* find the first cycle that decides zero
let flip = -1
let k = 0
while k < 32
  let ts = 100e-12 + k*500e-12 + 450e-12
  meas tran bit find v(dout) at=$&ts
  if bit < vh & flip < 0
    let flip = k
  end
  let k = k + 1
end

* take v2 at that decision and the weight ratio
let tdec = 100e-12 + flip*500e-12 + 250e-12
let v2flip = -16e-3*(tdec - 100e-12)/16e-9
let ratio = -v2flip/4e-3
echo "flip_cycle = $&flip"
echo "weight_ratio = $&ratio"

* measure the clock to output delay of the decision that flips
let tfrom = tdec - 50e-12
meas tran tclk when v(clk)=$&vh rise=1 from=$&tfrom
meas tran tout when v(dout)=$&vh fall=1 from=$&tfrom
let delay = (tout - tclk)*1e12
echo "clk_to_dout_ps = $&delay"

* check the results
if flip < 0
  echo "FAIL: output never went low"
end
if ratio < 1.5 | ratio > 2.5
  echo "FAIL: weight ratio outside 1.5 to 2.5"
end
if delay > 100 | delay <= 0
  echo "FAIL: decision slower than 100 ps"
end
.endc
.end

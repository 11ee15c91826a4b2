Ledvern logic co-simulation smoke test

* Clocks and reset
vclk4 a_clk4 0 pulse(0 {vdd} 1n 15p 15p 985p 2n)
vpclk a_pclk 0 pulse(0 {vdd} 0 15p 15p 369.6p 769.23p)
vrst a_rst_n 0 pwl(0 0 20n 0 20.015n {vdd})
vhigh a_high 0 {vdd}
vlow a_low 0 0

* Detector word 0101 (density one half), then 1111 from 200 ns
vdsm3 a_dsm3 0 pwl(0 0 200n 0 200.015n {vdd})
vdsm1 a_dsm1 0 pwl(0 0 200n 0 200.015n {vdd})

* Register writes on pclk: band 5, DAC 200, lock count 4, control 0xc7
* (go, preset, start_tracking, band step 96), then status read from 250 ns
vwe a_we 0 pwl(0 0 25n 0 25.015n {vdd} 25.7n {vdd} 25.715n 0 26.5n 0 26.515n {vdd} 27.2n {vdd} 27.215n 0 28n 0 28.015n {vdd} 28.7n {vdd} 28.715n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vaddr2 a_addr2 0 pwl(0 0 28n 0 28.015n {vdd} 28.7n {vdd} 28.715n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0 250n 0 250.015n {vdd})
vaddr1 a_addr1 0 pwl(0 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0 250n 0 250.015n {vdd})
vaddr0 a_addr0 0 pwl(0 0 26.5n 0 26.515n {vdd} 27.2n {vdd} 27.215n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vdata7 a_data7 0 pwl(0 0 26.5n 0 26.515n {vdd} 27.2n {vdd} 27.215n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vdata6 a_data6 0 pwl(0 0 26.5n 0 26.515n {vdd} 27.2n {vdd} 27.215n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vdata3 a_data3 0 pwl(0 0 26.5n 0 26.515n {vdd} 27.2n {vdd} 27.215n 0)
vdata2 a_data2 0 pwl(0 0 25n 0 25.015n {vdd} 25.7n {vdd} 25.715n 0 28n 0 28.015n {vdd} 28.7n {vdd} 28.715n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vdata1 a_data1 0 pwl(0 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)
vdata0 a_data0 0 pwl(0 0 25n 0 25.015n {vdd} 25.7n {vdd} 25.715n 0 29.5n 0 29.515n {vdd} 30.2n {vdd} 30.215n 0)

* Bridges into the logic, samplers held at the lock pattern 0,0,1
ain [a_clk4 a_rst_n a_low a_dsm3 a_high a_dsm1 a_high a_low a_low a_high a_pclk a_we
+ a_addr2 a_addr1 a_addr0 a_data7 a_data6 a_low a_low a_data3 a_data2 a_data1 a_data0]
+ [clk4 rst_n stby dsm3 dsm2 dsm1 dsm0 s2 s4 s6 pclk we addr2 addr1 addr0
+ wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0] tobit
.model tobit adc_bridge in_low=0.35 in_high=0.35 rise_delay=20p fall_delay=20p

* Logic
alogic [clk4 rst_n stby dsm3 dsm2 dsm1 dsm0 s2 s4 s6 pclk we addr2 addr1 addr0
+ wd7 wd6 wd5 wd4 wd3 wd2 wd1 wd0]
+ [band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ pia_es1 pia_es0 pia_os1 pia_os0 pia_w3 pia_w2 pia_w1 pia_w0
+ pib_es1 pib_es0 pib_os1 pib_os0 pib_w3 pib_w2 pib_w1 pib_w0
+ tail_en ph_en pia_en pib_en det_rst lock calfail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0] logic
* d_cosim delays its outputs by 1 ns unless told; 20 ps stands for the logic's clock to output
.model logic d_cosim delay=20p simulation="ivlng" sim_args=["$ROOT/build/logic/ledvern_cosim_vcd.vvp"]

* Bridges out of the logic
aout [band3 band2 band1 band0 dac7 dac6 dac5 dac4 dac3 dac2 dac1 dac0
+ tail_en ph_en det_rst lock calfail rd7 rd6 rd5 rd4 rd3 rd2 rd1 rd0]
+ [v_band3 v_band2 v_band1 v_band0 v_dac7 v_dac6 v_dac5 v_dac4 v_dac3 v_dac2 v_dac1 v_dac0
+ v_tail_en v_ph_en v_det_rst v_lock v_calfail v_rd7 v_rd6 v_rd5 v_rd4 v_rd3 v_rd2 v_rd1 v_rd0] tovolt
.model tovolt dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=20p t_fall=20p

.tran 5p 320n 0 5p

.control
set num_threads=1
run

* Check the run reached its end
let last = length(time) - 1
let tend = time[$&last]
if tend lt 320e-9 - 1e-15
  echo "FAIL: transient stopped at $&tend s"
end

* Decode the words
let vh = v(a_high)[0]/2
let band_word = 8*(v(v_band3) gt vh) + 4*(v(v_band2) gt vh) + 2*(v(v_band1) gt vh) + (v(v_band0) gt vh)
let dac_word = 128*(v(v_dac7) gt vh) + 64*(v(v_dac6) gt vh) + 32*(v(v_dac5) gt vh) + 16*(v(v_dac4) gt vh) + 8*(v(v_dac3) gt vh) + 4*(v(v_dac2) gt vh) + 2*(v(v_dac1) gt vh) + (v(v_dac0) gt vh)
let read_word = 128*(v(v_rd7) gt vh) + 64*(v(v_rd6) gt vh) + 32*(v(v_rd5) gt vh) + 16*(v(v_rd4) gt vh) + 8*(v(v_rd3) gt vh) + 4*(v(v_rd2) gt vh) + 2*(v(v_rd1) gt vh) + (v(v_rd0) gt vh)
let lock_bit = v(v_lock) gt vh
let enable_bit = v(v_ph_en) gt vh
let tail_bit = v(v_tail_en) gt vh
let calfail_bit = v(v_calfail) gt vh

* Sample the preset codes, lock and enables before the detector word changes
* A failed find keeps the value it had, so each starts at -1 and is checked.
let band_preset = -1
let dac_preset = -1
let lock_preset = -1
let enable_preset = -1
let tail_preset = -1
let dac_ones = -1
let lock_ones = -1
let status_word = -1
let band_end = -1
let calfail_end = -1
meas tran band_preset find band_word at=180n
meas tran dac_preset find dac_word at=180n
meas tran lock_preset find lock_bit at=180n
meas tran enable_preset find enable_bit at=180n
meas tran tail_preset find tail_bit at=180n

* Sample after two saturated updates, back in acquisition, and after the DAC end
* The ones walk the DAC up by two codes a cycle to 255 near 281 ns, where the band
* steps down by one.
meas tran dac_ones find dac_word at=270n
meas tran lock_ones find lock_bit at=270n
meas tran status_word find read_word at=270n
meas tran band_end find band_word at=315n
meas tran calfail_end find calfail_bit at=315n
let found = (band_preset ge 0) + (dac_preset ge 0) + (lock_preset ge 0) + (enable_preset ge 0)
let found = found + (tail_preset ge 0) + (dac_ones ge 0) + (lock_ones ge 0) + (status_word ge 0)
let found = found + (band_end ge 0) + (calfail_end ge 0)
if found ne 10
  echo "FAIL: $&found of 10 samples read"
  quit 1
end

* Report
let dac_rise_codes = dac_ones - dac_preset
echo "band_preset_code = $&band_preset"
echo "dac_preset_code = $&dac_preset"
echo "lock_before_ones = $&lock_preset"
echo "enable_before_ones = $&enable_preset"
echo "tail_enable_before_ones = $&tail_preset"
echo "dac_after_ones_code = $&dac_ones"
echo "dac_rise_codes = $&dac_rise_codes"
echo "lock_after_ones = $&lock_ones"
echo "status_word = $&status_word"
echo "band_after_dac_end = $&band_end"
echo "calfail_end = $&calfail_end"

* Check
if band_preset ne 5
  echo "FAIL: band is not the written preset 5"
end
if dac_preset ne 200
  echo "FAIL: DAC is not the written preset 200"
end
if lock_preset ne 1
  echo "FAIL: no lock on a detector density of one half"
end
if enable_preset ne 1
  echo "FAIL: outputs gated in tracking"
end
if tail_preset ne 1
  echo "FAIL: tails switched off outside standby"
end
if dac_rise_codes le 0
  echo "FAIL: a detector stream of ones did not raise the DAC code"
end
if lock_ones ne 0
  echo "FAIL: lock held through saturated updates"
end
if status_word ne 64
  echo "FAIL: status is not acquisition without lock (0x40)"
end
if band_end ne 4
  echo "FAIL: the band did not step down by one at the DAC end"
end
if calfail_end ne 0
  echo "FAIL: calibration failure raised"
end
.endc

.end

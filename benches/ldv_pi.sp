ldv_pi testbench: 32 interpolated phases at 2 GHz
* kit cells: INVx1_ASAP7_75t_R

.option method=trap noinit

* Supplies
.param tfirst=0 toff=1
Vdd vdd 0 {vdd}
Vpi vdd_pi 0 {vdd}
Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)
Iref vdd iref 10u

* Bias from the real bias leaf
Xbias vdd 0 iref vbn vbp ldv_bias
Cw_iref iref 0 {0.15e-15*wire_scale}

* Start at the bias point
* The runs skip the operating point to save time. One operating point at the start
* gives the bias nodes, the summing nodes and the converter tail their start values.
.param vbn_start=0.365 vbp_start=0.33 iref_start=0.4 n1_start=0.1 n3_start=0.1
.param p5_start=0.6 p7_start=0.6 n9_start=0.1 sum_start=0.64 tail_start=0.2
.ic v(vdd)={vdd} v(vdd_pi)={vdd} v(vbn)={vbn_start} v(vbp)={vbp_start} v(iref)={iref_start}
.ic v(xbias.n1)={n1_start} v(xbias.n3)={n3_start} v(xbias.p5)={p5_start}
.ic v(xbias.p7)={p7_start} v(xbias.n9)={n9_start}
.ic v(xpi.sum_p)={sum_start} v(xpi.sum_n)={sum_start} v(xpi.conv_tail)={tail_start}
.ic v(xpi.vbn_gated)={vbn_start}

* Taps 62.5 ps apart through tap buffers
* Each tap buffer out also drives the second interpolator and an output buffer clock.
* They are 0.6 fF here, the charge that the two pins draw on an edge at tt, because
* eight more output buffers and a second interpolator would triple the run time.
Vtap0 tap0_s 0 pulse({vdd} 0 {tfirst} 15p 15p 235p 500p)
Vtap1 tap1_s 0 pulse({vdd} 0 {tfirst+62.5p} 15p 15p 235p 500p)
Vtap2 tap2_s 0 pulse({vdd} 0 {tfirst+125p} 15p 15p 235p 500p)
Vtap3 tap3_s 0 pulse({vdd} 0 {tfirst+187.5p} 15p 15p 235p 500p)
Vtap4 tap4_s 0 pulse({vdd} 0 {tfirst+250p} 15p 15p 235p 500p)
Vtap5 tap5_s 0 pulse({vdd} 0 {tfirst+312.5p} 15p 15p 235p 500p)
Vtap6 tap6_s 0 pulse({vdd} 0 {tfirst+375p} 15p 15p 235p 500p)
Vtap7 tap7_s 0 pulse({vdd} 0 {tfirst+437.5p} 15p 15p 235p 500p)
Xline0 0 vdd tap0_s line0 INVx1_ASAP7_75t_R
Xline1 0 vdd tap1_s line1 INVx1_ASAP7_75t_R
Xline2 0 vdd tap2_s line2 INVx1_ASAP7_75t_R
Xline3 0 vdd tap3_s line3 INVx1_ASAP7_75t_R
Xline4 0 vdd tap4_s line4 INVx1_ASAP7_75t_R
Xline5 0 vdd tap5_s line5 INVx1_ASAP7_75t_R
Xline6 0 vdd tap6_s line6 INVx1_ASAP7_75t_R
Xline7 0 vdd tap7_s line7 INVx1_ASAP7_75t_R
Xtb0 vdd 0 line0 tap0 aux0 ldv_tapbuf
Xtb1 vdd 0 line1 tap1 aux1 ldv_tapbuf
Xtb2 vdd 0 line2 tap2 aux2 ldv_tapbuf
Xtb3 vdd 0 line3 tap3 aux3 ldv_tapbuf
Xtb4 vdd 0 line4 tap4 aux4 ldv_tapbuf
Xtb5 vdd 0 line5 tap5 aux5 ldv_tapbuf
Xtb6 vdd 0 line6 tap6 aux6 ldv_tapbuf
Xtb7 vdd 0 line7 tap7 aux7 ldv_tapbuf
Ctap0 tap0 0 0.6f
Ctap1 tap1 0 0.6f
Ctap2 tap2 0 0.6f
Ctap3 tap3 0 0.6f
Ctap4 tap4 0 0.6f
Ctap5 tap5 0 0.6f
Ctap6 tap6 0 0.6f
Ctap7 tap7 0 0.6f
Cw_line0 line0 0 {0.15e-15*wire_scale}
Cw_line1 line1 0 {0.15e-15*wire_scale}
Cw_line2 line2 0 {0.15e-15*wire_scale}
Cw_line3 line3 0 {0.15e-15*wire_scale}
Cw_line4 line4 0 {0.15e-15*wire_scale}
Cw_line5 line5 0 {0.15e-15*wire_scale}
Cw_line6 line6 0 {0.15e-15*wire_scale}
Cw_line7 line7 0 {0.15e-15*wire_scale}

* Code inputs, each source holds the complement of its bit
* The codes are static within a run, so small transistor inverters drive them instead of kit cells to keep the deck light.
.subckt code_driver vdd vss in out
Nlow out in vss vss nmos_rvt l=20n nfin=1 $ one fin holds a static bit
Nhigh out in vdd vdd pmos_rvt l=20n nfin=1 $ one fin holds a static bit
.ends code_driver
Ves0 es0_b 0 {vdd}
Ves1 es1_b 0 {vdd}
Vos0 os0_b 0 {vdd}
Vos1 os1_b 0 {vdd}
Vw0 w0_b 0 {vdd}
Vw1 w1_b 0 {vdd}
Vw2 w2_b 0 {vdd}
Vw3 w3_b 0 {vdd}
Ven en_b 0 0
Xes0 vdd 0 es0_b es0 code_driver
Xes1 vdd 0 es1_b es1 code_driver
Xos0 vdd 0 os0_b os0 code_driver
Xos1 vdd 0 os1_b os1 code_driver
Xw0 vdd 0 w0_b w0 code_driver
Xw1 vdd 0 w1_b w1 code_driver
Xw2 vdd 0 w2_b w2 code_driver
Xw3 vdd 0 w3_b w3 code_driver
Xen vdd 0 en_b en code_driver

* Interpolator into its output buffer and 5 fF
Xpi vdd_pi 0 tap0 tap2 tap4 tap6 tap1 tap3 tap5 tap7 es0 es1 os0 os1 w0 w1 w2 w3 vbn tail_en pi_out ldv_pi
Xout vdd 0 pi_out en pia ldv_outbuf
Cpia pia 0 5f

.control
set num_threads=1

* Keep loop state in the constant plot so that every run sees it
let vsup = 0
let vh = 0
let vlo = 0
let vhi = 0
let phase_ps = 0
let code = 0
let k = 0
let w = 0
let ones = 0
let es = 0
let os = 0
let bit = 0
let tperiod = 500e-12
let phase = vector(32)
let phase_cell = vector(32)
let power = 0
let power_max = 0
let latency = 0
let edge_rise = 0
let measured = 0
let vbn_op = 0
let start = 0
let last = 0
let tstop = 0
let vbn_end = 0

* Take the supply from its source, so a failed operating point cannot zero the codes
let vsup = @vdd[dc]
let vh = vsup/2
let vlo = vsup*0.2
let vhi = vsup*0.8

* Find the bias point once and start every run from it
* Stop here if it fails, because every run starts from it.
op
let vbn_op = v(vbn)
if vbn_op lt 0.15*vsup or vbn_op gt 0.85*vsup
  echo "FAIL: bias operating point not found (vbn $&vbn_op V)"
  quit 1
end
let start = v(vbn)
alterparam vbn_start = $&start
let start = v(vbp)
alterparam vbp_start = $&start
let start = v(iref)
alterparam iref_start = $&start
let start = v(xbias.n1)
alterparam n1_start = $&start
let start = v(xbias.n3)
alterparam n3_start = $&start
let start = v(xbias.p5)
alterparam p5_start = $&start
let start = v(xbias.p7)
alterparam p7_start = $&start
let start = v(xbias.n9)
alterparam n9_start = $&start
let start = v(xpi.sum_p)
alterparam sum_start = $&start
let start = v(xpi.conv_tail)
alterparam tail_start = $&start
reset
echo "vbn_v = $&vbn_op"

* Sweep interval k and weight w
while k lt 8
  let w = 0
  while w lt 4
    * Pick the taps and the number of units on the odd side
    if k % 2 = 0
      let es = k/2
      let os = k/2
      let ones = w
    else
      let os = (k - 1)/2
      let es = ((k + 1) % 8)/2
      let ones = 4 - w
    end

    * Set the select and weight inputs
    let bit = es % 2
    alter ves0 = vsup*(1 - bit)
    let bit = floor(es/2)
    alter ves1 = vsup*(1 - bit)
    let bit = os % 2
    alter vos0 = vsup*(1 - bit)
    let bit = floor(os/2)
    alter vos1 = vsup*(1 - bit)
    let bit = ones gt 0
    alter vw0 = vsup*(1 - bit)
    let bit = ones gt 1
    alter vw1 = vsup*(1 - bit)
    let bit = ones gt 2
    alter vw2 = vsup*(1 - bit)
    let bit = ones gt 3
    alter vw3 = vsup*(1 - bit)

    tran 0.5p 1.8n 0 2p uic

    * Check the run reached its end and the bias held
    let last = length(time) - 1
    let tstop = time[$&last]
    if tstop lt 1.8e-9 - 1e-15
      echo "FAIL: code $&code transient stopped at $&tstop s"
    end
    let vbn_end = v(vbn)[$&last]
    if abs(vbn_end - vbn_op) gt 0.01
      echo "FAIL: code $&code vbn moved to $&vbn_end V"
    end

    * Time the output against tap 0
    * Output edges are taken from 250 ps after the reference, so even the wrapped codes come from settled tap edges.
    let tref = 0
    let tout = 0
    let tcell = 0
    let ipi = 0
    meas tran tref when v(tap0)=$&vh rise=3
    let tfrom = tref + 250e-12
    meas tran tout when v(pia)=$&vh rise=1 td=$&tfrom
    meas tran tcell when v(pi_out)=$&vh rise=1 td=$&tfrom
    let tend = tref + tperiod
    meas tran ipi avg i(vpi) from=$&tref to=$&tend
    if tref gt 0 and tout gt tfrom and tcell gt tfrom and ipi lt 0
      let measured = measured + 1
    else
      echo "FAIL: code $&code not measured"
    end
    let phase[code] = tout - tref
    let phase_cell[code] = tcell - tref
    let power = -ipi*vsup
    if power gt power_max
      let power_max = power
    end
    if code = 0
      let tap_lo = 0
      let tap_hi = 0
      meas tran tap_lo when v(tap0)=$&vlo rise=3
      meas tran tap_hi when v(tap0)=$&vhi rise=3
      let edge_rise = tap_hi - tap_lo
      if tap_lo le 0 or edge_rise le 0
        echo "FAIL: tap 0 edge not measured"
      end
    end
    let phase_ps = phase[code]*1e12
    echo "code $&code k $&k w $&w phase_ps $&phase_ps"

    let code = code + 1
    let w = w + 1
  end
  let k = k + 1
end

* Every code must have been read
if measured ne 32
  echo "FAIL: $&measured of 32 codes measured"
  quit 1
end

* Unwrap and step through the phases
let step = vector(32)
let step_cell = vector(32)
let err_max = 0
let err_cell = 0
let step_min = 1
let step_ps = 0
let index = 1
while index lt 32
  while phase[index] lt phase[index - 1] - tperiod/2
    let phase[index] = phase[index] + tperiod
  end
  while phase_cell[index] lt phase_cell[index - 1] - tperiod/2
    let phase_cell[index] = phase_cell[index] + tperiod
  end
  let index = index + 1
end
let index = 0
while index lt 32
  if index lt 31
    let step[index] = phase[index + 1] - phase[index]
    let step_cell[index] = phase_cell[index + 1] - phase_cell[index]
  else
    let step[index] = phase[0] + tperiod - phase[index]
    let step_cell[index] = phase_cell[0] + tperiod - phase_cell[index]
  end
  if abs(step[index] - tperiod/32) gt err_max
    let err_max = abs(step[index] - tperiod/32)
  end
  if abs(step_cell[index] - tperiod/32) gt err_cell
    let err_cell = abs(step_cell[index] - tperiod/32)
  end
  let step_ps = step[index]*1e12
  echo "step $&index $&step_ps ps"
  if step[index] lt step_min
    let step_min = step[index]
  end
  let index = index + 1
end

* Report
let spacing_err_ps = err_max*1e12
let spacing_err_cell_ps = err_cell*1e12
let step_min_ps = step_min*1e12
let step_max_ps = vecmax(step)*1e12
let latency = phase[0]
while latency gt tperiod
  let latency = latency - tperiod
end
let latency_ps = latency*1e12
let power_uw = power_max*1e6
let tap_edge_ps = edge_rise*1e12
echo "spacing_err_ps = $&spacing_err_ps"
echo "spacing_err_cell_ps = $&spacing_err_cell_ps"
echo "step_min_ps = $&step_min_ps"
echo "step_max_ps = $&step_max_ps"
echo "latency_ps = $&latency_ps"
echo "power_uw = $&power_uw"
if edge_rise gt 0
  echo "tap_edge_ps = $&tap_edge_ps"
end
if step_min le 0
  echo "FAIL: phases are not monotonic (smallest step $&step_min_ps ps)"
end

* Hold the taps still at the last code, then switch the tails off as in standby
* The supply current is read from a transient, because at -40 C the operating point
* needs ngspice's transient fallback, whose currents are off by nanoamps. The reset
* returns the code sources to code 0, so the last code (k 7, w 3) is set again.
* Standby is held for 20 ns, because the supply current falls slowly once the tails are off.
alterparam tfirst = 1
alterparam toff = 3n
reset
alter vos0 dc=0
alter vos1 dc=0
alter vw0 dc=0
tran 1p 23n 0 10p
let last = time[length(time)-1]
if abs(last - 23e-9) > 1e-12
  echo "FAIL: standby transient stopped at $&last s"
end
let supply_ua = -i(vpi)*1e6
meas tran running_early avg supply_ua from=1n to=2n
meas tran quiescent_ua avg supply_ua from=2n to=3n
meas tran standby_early avg supply_ua from=21n to=22n
meas tran standby_ua avg supply_ua from=22n to=23n
meas tran vbn_on avg v(vbn) from=2n to=3n
meas tran vbn_off avg v(vbn) from=22n to=23n
meas tran out_standby_v avg v(pi_out) from=22n to=23n
meas tran supply_v avg v(vdd) from=22n to=23n
let vbn_shift_mv = (vbn_off - vbn_on)*1000
if quiescent_ua le 0
  echo "FAIL: no interpolator supply current read with tail_en high"
else
  let standby_pct = 100*standby_ua/quiescent_ua
  echo "quiescent_ua = $&quiescent_ua"
  echo "standby_ua = $&standby_ua"
  echo "standby_pct = $&standby_pct"
  echo "vbn_shift_mv = $&vbn_shift_mv"
  if abs(running_early - quiescent_ua) gt 0.01*quiescent_ua
    echo "FAIL: interpolator current with tail_en high moved by over 1% between the last two nanoseconds"
  end
  if abs(standby_early - standby_ua) gt 0.002*quiescent_ua
    echo "FAIL: interpolator current with tail_en low still settling over the last two nanoseconds"
  end
  if standby_ua lt -0.002*quiescent_ua
    echo "FAIL: interpolator current with tail_en low reads negative"
  end
  if standby_pct ge 2
    echo "FAIL: interpolator current with tail_en low is $&standby_pct% of its current with tail_en high"
  end
  if out_standby_v lt 0.9*supply_v
    echo "FAIL: the interpolator output is not held high with tail_en low"
  end
end
.endc
.end

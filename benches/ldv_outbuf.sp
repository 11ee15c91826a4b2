ldv_outbuf testbench
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R
* The enable toggles at 0.1T to 0.95T into the period, in both clock phases, and
* every output pulse must be whole. Each enable level is taken on a falling clock
* edge and reaches out 1.5 periods later, so the schedule gives 9 pulses. Pulses
* before 2.6 T come from the power-up state of the latches and are not counted.
* The clock comes from a tap buffer, as in the IP, and out drives the 5 fF load.

Vdd vdd 0 {vdd}
Vss vss 0 0
Vddb vddb 0 {vdd}

* clock at 2.4 GHz through a kit inverter and a tap buffer
* The tap buffer also drives two interpolator inputs, 0.25 fF here.
.param tper={1/2.4e9}
Vclk clksrc 0 pulse(0 {vdd} 0 15p 15p {tper/2-15p} {tper})
Xtap vss vdd clksrc tap INVx2_ASAP7_75t_R
Xtapbuf vdd vss tap clk aux ldv_tapbuf
Cpi clk vss 0.25f

* enable schedule through a kit inverter
* tbuf moves the schedule by the tap buffer delay at tt, so the offsets above hold
* at the clock pin.
.param tbuf=25p
Ven ensrc 0 pwl(0 {vdd} {4.1*tper+tbuf} {vdd} {4.1*tper+tbuf+15p} 0
+ {7.35*tper+tbuf} 0 {7.35*tper+tbuf+15p} {vdd}
+ {9.6*tper+tbuf} {vdd} {9.6*tper+tbuf+15p} 0
+ {11.85*tper+tbuf} 0 {11.85*tper+tbuf+15p} {vdd}
+ {14.1*tper+tbuf} {vdd} {14.1*tper+tbuf+15p} 0
+ {16.45*tper+tbuf} 0 {16.45*tper+tbuf+15p} {vdd}
+ {18.7*tper+tbuf} {vdd} {18.7*tper+tbuf+15p} 0
+ {20.95*tper+tbuf} 0 {20.95*tper+tbuf+15p} {vdd})
Xen vss vdd ensrc en INVx1_ASAP7_75t_R

* buffer into the 5 fF output load
Xbuf vddb vss clk en out ldv_outbuf
Cload out vss 5f

* wire load on the nets that kit cells drive and on the output route
Cw_tap tap vss {0.15e-15*wire_scale}
Cw_en en vss {0.15e-15*wire_scale}
Cw_load out vss {0.15e-15*wire_scale}

.option method=trap
* Add a 100 pS shunt on every node, because the operating point with kit cells fails
* at ff (-40 C) without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.csparam tstop={22.5*tper}

.control
echo "running 22 clock periods at 2.4 GHz"
tran 0.5p $&tstop 0 0.5p
let last = length(time) - 1
let tend = time[$&last]
if tend lt tstop - 1e-15
  echo "FAIL: transient stopped at $&tend s"
end
let vh = v(vdd)[0]/2
let tper = 416.667e-12

* count rising crossings at 20, 50 and 80 percent of vdd
let keep = time gt 1083.3p
let n = length(time)
let nm = n - 1
let nm2 = n - 2
let lo = (v(out) gt 0.2*v(vdd)[0])*keep
let mid = (v(out) gt vh)*keep
let hi = (v(out) gt 0.8*v(vdd)[0])*keep
let dlo = lo[1,$&nm] - lo[0,$&nm2]
let dmid = mid[1,$&nm] - mid[0,$&nm2]
let dhi = hi[1,$&nm] - hi[0,$&nm2]
let count_lo = floor(mean(dlo gt 0.5)*length(dlo) + 0.5)
let count_mid = floor(mean(dmid gt 0.5)*length(dmid) + 0.5)
let count_hi = floor(mean(dhi gt 0.5)*length(dhi) + 0.5)
echo "pulses = $&count_mid"
if count_lo ne count_hi
  echo "FAIL: a partial pulse ($&count_lo at 20 percent, $&count_hi at 80 percent)"
end
if count_mid ne 9
  echo "FAIL: expected 9 pulses"
end

* clock pulses seen in the same span
let clk_mid = (v(clk) gt vh)*keep
let dclk = clk_mid[1,$&nm] - clk_mid[0,$&nm2]
let count_clk = floor(mean(dclk gt 0.5)*length(dclk) + 0.5)
if count_clk lt 19
  echo "FAIL: only $&count_clk clock pulses after 2.6 T"
end

* width of every pulse
let wmin = 1
let wmax = 0
let widths = 0
let k = 1
while k le count_mid
  let trise = 0
  let tfall = 0
  meas tran trise when v(out)=$&vh rise=$&k from=1083.3p
  meas tran tfall when v(out)=$&vh fall=$&k from=1083.3p
  if trise gt 0 and tfall gt trise
    let width = tfall - trise
    let widths = widths + 1
    if width lt wmin
      let wmin = width
    end
    if width gt wmax
      let wmax = width
    end
  end
  let k = k + 1
end
if widths ne count_mid or widths eq 0
  echo "FAIL: $&widths of $&count_mid pulse widths measured"
else
  let wmin_ps = wmin*1e12
  let wmax_ps = wmax*1e12
  let wmin_t = wmin/tper
  echo "min_width_ps = $&wmin_ps"
  echo "max_width_ps = $&wmax_ps"
  echo "min_width_per_t = $&wmin_t"
  if wmin_t lt 0.4
    echo "FAIL: pulse narrower than 0.4 T"
  end
end

* clock to output delay and edges
let tclk = 0
let tout = 0
let tr20 = 0
let tr80 = 0
let tf80 = 0
let tf20 = 0
let v20 = 0.2*v(vdd)[0]
let v80 = 0.8*v(vdd)[0]
meas tran tclk when v(clk)=$&vh rise=1 from=2625p
meas tran tout when v(out)=$&vh rise=1 from=2625p
meas tran tr20 when v(out)=$&v20 rise=1 from=2625p
meas tran tr80 when v(out)=$&v80 rise=1 from=2625p
meas tran tf80 when v(out)=$&v80 fall=1 from=2625p
meas tran tf20 when v(out)=$&v20 fall=1 from=2625p
if tclk le 0 or tout le tclk or tr20 le 0 or tr80 le tr20 or tf80 le tr80 or tf20 le tf80
  echo "FAIL: clock to output or edge times not measured"
else
  let delay_ps = (tout - tclk)*1e12
  echo "clk_to_out_ps = $&delay_ps"
  let rise_ps = (tr80 - tr20)*1e12
  let fall_ps = (tf20 - tf80)*1e12
  echo "rise_20_80_ps = $&rise_ps"
  echo "fall_80_20_ps = $&fall_ps"
end

* energy a cycle, scaled to 2 GHz
let qon = 0
let qoff = 0
meas tran qon integ i(Vddb) from=2604.2p to=3437.5p
meas tran qoff integ i(Vddb) from=3854.2p to=4687.5p
if qon ge 0 or qoff ge 0
  echo "FAIL: supply charge not measured"
else
  let power_on_uw = -qon/2*v(vdd)[0]*2e9*1e6
  let power_off_uw = -qoff/2*v(vdd)[0]*2e9*1e6
  echo "power_enabled_2ghz_uw = $&power_on_uw"
  echo "power_gated_2ghz_uw = $&power_off_uw"
end
.endc
.end

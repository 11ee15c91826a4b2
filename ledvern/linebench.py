"""Open-loop line decks and delay measurement"""
from . import measure, spice

TAPS = [f"tap{index}" for index in range(9)]
BANDS = range(16)
DAC_ENDS = (0, 255)
NOMINAL = (8, 128)
# The source falls at 100 ps, so tap 0 rises near 150 ps and tap 8 by 1.3 ns at
# band 15, DAC 0, ss with doubled wire loads; the next rising input comes at 1.7 ns
EDGE_AFTER = 0.1e-9
STOP = 1.6e-9
# Each run stops once tap 8 has risen to STOP_LEVEL of vdd, which halves the
# simulated time of a short band and keeps the whole tap 8 edge for its rate
STOP_AFTER = 0.2e-9
STOP_LEVEL = 0.95
# The step-clamped model build allows 6 ps. The devices' charges are far under chgtol, so an
# edge does not shorten the step, but D spans hundreds of ps: at 3 ps the ff code step moved
# by 2% and its kick by 6%
MAX_STEP = 6e-12


def deck_body(run, settings_list, loads=None):
    """Open line at each (band, code), one rising edge each, tap buffer outputs loaded by loads."""
    vdd = run.params["vdd"]
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "* input through a kit inverter from a source with 15 ps edges",
        "vsrc src 0 pulse({vdd} 0 100p 15p 15p 385p 1.6n)",
        "xdrive 0 vdd src clk_in INVx2_ASAP7_75t_R",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        "xline vdd 0 line_in vbn vdd " + " ".join(f"d{bit}" for bit in range(8)) + " "
        + " ".join(f"b{bit}" for bit in range(4)) + " " + " ".join(TAPS) + " ldv_line",
        f".include {run.hier / 'ldv_line.sp'}",
    ]
    for index in range(9):
        lines.append(f"xtb{index} vdd 0 tap{index} out{index} aux{index} ldv_tapbuf")
        if loads:
            lines.append(f"cout{index} out{index} 0 {loads[index]:.4e}")
    for bit in range(8):
        lines.append(f"vd{bit} d{bit} 0 dc 0")
    for bit in range(4):
        lines.append(f"vb{bit} b{bit} 0 dc 0")
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for band, code in settings_list:
        for bit in range(8):
            lines.append(f"alter vd{bit} = {vdd if code >> bit & 1 else 0}")
        for bit in range(4):
            lines.append(f"alter vb{bit} = {vdd if band >> bit & 1 else 0}")
        lines.append(f"stop when time > {STOP_AFTER:.3e} when v(tap8) > {STOP_LEVEL * vdd:.4f}")
        lines.append(f"tran 1p {STOP:.4e} 0 {MAX_STEP:.3e}")
        lines.append(f"wrdata band{band}_dac{code}.txt " + " ".join(f"v({tap})" for tap in TAPS))
        lines.append("delete all")
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def check_run_end(data, level):
    """A run ends past its tap 8 crossing or at STOP; any other end is an abort."""
    for name in ("time", "tap8"):
        if name not in data or len(data[name]) < 2:
            raise measure.MeasureError(f"no waveform of {name}")
    if data["tap8"][-1] > level and data["time"][-1] > STOP_AFTER:
        return
    measure.check_final_time(data["time"], STOP, rel=1e-3)


def line_delay(data, level, after=EDGE_AFTER):
    """Delay from the first tap 0 rising edge after `after` to tap 8, chained tap by tap."""
    for name in ["time"] + TAPS:
        if name not in data:
            raise measure.MeasureError(f"no waveform of {name}")
    edge = None
    start = None
    for tap in TAPS:
        edges = measure.crossings(data["time"], data[tap], level, rising=True)
        later = edges[edges > (after if edge is None else edge)]
        if later.size == 0:
            raise measure.MeasureError(f"{tap} has no rising edge after the previous tap")
        edge = later[0]
        if start is None:
            start = edge
    return edge - start


def out_loads(run):
    """Input capacitance on each tap buffer's out node: output buffer, and both interpolators for taps 0 to 7."""
    # Taps 0 to 7 each drive an output buffer and one input of both interpolators; tap 8 drives the dummy buffer.
    # Measured once at the corner as the charge a tap buffer puts into them over a rising edge.
    vdd = run.params["vdd"]
    lines = [
        "* supplies ramp from zero, because the operating point of the bias with the",
        "* interpolator tails fails at the reference node",
        "vdd vdd 0 pwl(0 0 1n {vdd})",
        "iref vdd iref 10u",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "vsrc src 0 pulse({vdd} 0 12.2n 15p 15p 485p 1n)",
        "xdrive 0 vdd src tap INVx2_ASAP7_75t_R",
        "xtb vdd 0 tap out aux ldv_tapbuf",
        "vsense out load 0",
        "xob vdd 0 load vdd ph ldv_outbuf",
        "cph ph 0 5f",
        "vsense8 out8 load8 0",
        "xtb8 vdd 0 tap out8 aux8 ldv_tapbuf",
        "xob8 vdd 0 load8 vdd ph8 ldv_outbuf",
        "cph8 ph8 0 5f",
    ]
    # interpolators select tap 0 (even input e0) with weight 4 on the even side
    for name in ("a", "b"):
        lines.append(f"xpi{name} vdd 0 load e2 e4 e6 o1 o3 o5 o7 0 0 0 0 0 0 0 0 vbn vdd pi{name} ldv_pi")
    for node in ("e2", "e4", "e6", "o1", "o3", "o5", "o7"):
        lines.append(f"v{node} {node} 0 0")
    lines += [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "tran 1p 13.6n 0 5p uic",
        "let charge0 = integ(i(vsense))",
        "let charge8 = integ(i(vsense8))",
        "meas tran q0 find charge0 at=12.65n",
        "meas tran p0 find charge0 at=12.15n",
        "meas tran q8 find charge8 at=12.65n",
        "meas tran p8 find charge8 at=12.15n",
        "let final_time = time[length(time)-1]",
        'echo "final_time = $&final_time"',
        "echo \"charge = $&q0 $&p0 $&q8 $&p8\"",
        "quit",
        ".endc",
        ".end",
    ]
    deck = run.deck("outload", "\n".join(lines) + "\n", "Tap buffer output load",
                    kit_cells=["INVx2_ASAP7_75t_R"])
    log = spice.run(deck)
    if spice.figures(log).get("final_time", 0.0) < 13.6e-9 * 0.999:
        raise measure.MeasureError("the output load run ended early")
    values = [line for line in log.splitlines() if line.startswith("charge = ")]
    if len(values) != 1:
        raise measure.MeasureError("the output load run printed no charge")
    q0, p0, q8, p8 = (float(field) for field in values[0].split()[2:])
    # charge of the rising edge of out near 12.2 ns
    load0 = abs(q0 - p0) / vdd
    load8 = abs(q8 - p8) / vdd
    if not (0.1e-15 < load8 < load0 < 50e-15):
        raise measure.MeasureError(f"implausible out loads {load0:.3e} F and {load8:.3e} F")
    print(f"  out loads: taps 0 to 7 {load0 * 1e15:.2f} fF, tap 8 {load8 * 1e15:.2f} fF", flush=True)
    return [load0] * 8 + [load8]

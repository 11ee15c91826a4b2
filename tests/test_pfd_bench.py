"""PFD bench measurements"""
import numpy as np
import pytest

from ledvern import spice

VDD = 0.7
POINTS = [0, 0.5, -0.5, 1, -1, 2, -2, 3, -3, 10, -10]
FIRST = 3600
PERIOD = 500
EDGE = 10
LATENCY = 20
FIGURES = ["transfer_gain_mv_per_ps", "slope_near_zero_mv_per_ps", "slope_ratio_near_zero",
           "line_departure_ps", "transfer_offset_ps", "min_up_pulse_ps", "min_dn_pulse_ps",
           "min_swing_pct"]


def deck_block(first, after):
    """The bench's control lines from the comment first up to the line after."""
    text = (spice.ROOT / "benches" / "ldv_pfd.sp").read_text()
    start = text.index(first)
    return text[start:text.index(after)]


def sweep_block():
    return deck_block("* sweep small differences through zero", ".endc")


def pwl(pulses, base):
    """PWL source text for (rise, fall, level) pulses in ps away from a base level."""
    corners = [(0, base)]
    for rise, fall, level in pulses:
        corners += [(rise - EDGE / 2, base), (rise + EDGE / 2, level),
                    (fall - EDGE / 2, level), (fall + EDGE / 2, base)]
    return "pwl(" + " ".join(f"{time:g}p {value:g}" for time, value in corners) + ")"


def dead_zone(dt, half_width):
    return np.sign(dt) * max(abs(dt) - half_width, 0.0)


def standin(gain=2.0, offset=0.0, flat=0.0, up_width=30.0, dn_width=30.0, bumps=None,
            short=None, drop=(), stuck=(), swap_inputs=False, stop=9.1, missing_node=None):
    """Stand-in PFD and pump whose transfer and pulses are known.

    The faults planted through the arguments are deliberate test faults: flat is the half
    width of a dead zone in ps, bumps moves single points by ps, short maps
    (signal, point) to the share of the supply that pulse reaches, drop removes the
    (signal, point) edges or pulses it lists, stuck holds up high past the window at the
    listed points and swap_inputs exchanges x0 and x8.
    """
    bumps = bumps or {}
    short = short or {}
    edges0, edges8, up, upb, dn, dnb = [], [], [], [], [], []
    level = 0.35
    pump = [(0, 0.35)]
    for k, dt in enumerate(POINTS):
        start = FIRST + k * PERIOD
        first, second = (start + dt, start) if swap_inputs else (start, start + dt)
        if ("x0", k) not in drop:
            edges0.append((first, first + 250, VDD))
        if ("x8", k) not in drop:
            edges8.append((second, second + 250, VDD))

        # end both pulses after the later edge, each at least its own width
        later = max(start, start + dt) + LATENCY
        up_fall = later + up_width
        dn_fall = later + dn_width
        up_fall = start + 300 if k in stuck else up_fall
        if ("up", k) not in drop:
            up.append((start + LATENCY, up_fall, VDD * short.get(("up", k), 1.0)))
            upb.append((start + LATENCY, up_fall, VDD * (1 - short.get(("upb", k), 1.0))))
        if ("dn", k) not in drop:
            dn.append((start + dt + LATENCY, dn_fall, VDD * short.get(("dn", k), 1.0)))
            dnb.append((start + dt + LATENCY, dn_fall, VDD * (1 - short.get(("dnb", k), 1.0))))

        # step the integrator after the pulses
        step = gain * (dead_zone(dt - offset, flat) + bumps.get(k, 0.0)) * 1e-3
        pump += [(start + 90, level), (start + 110, level + step)]
        level += step

    lines = [
        "Stand-in PFD and pump for the transfer sweep",
        f"Vdd vdd 0 {VDD}",
        f"Vx0 x0 0 {pwl(edges0, 0)}",
        f"Vx8 x8 0 {pwl(edges8, 0)}",
        f"Vup up 0 {pwl(up, 0)}",
        f"Vupb upb 0 {pwl(upb, VDD)}",
        f"Vdn dn 0 {pwl(dn, 0)}",
        f"Vdnb dnb 0 {pwl(dnb, VDD)}",
        "Vp v1p 0 pwl(" + " ".join(f"{time:g}p {value:.9g}" for time, value in pump) + ")",
        "Vn v1n 0 dc 0.35",
    ]
    if missing_node:
        lines = [line for line in lines if f" {missing_node} 0 " not in line]
    lines += [
        f".tran 1p {stop}n 0 5p",
        ".control",
        "run",
        "let ok = 1",
        "let vh = v(vdd)[0]/2",
        sweep_block(),
        ".endc",
        ".end",
        "",
    ]
    return "\n".join(lines)


def run(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return spice.run(deck, timeout=120)


def failed_run(tmp_path, text, match):
    """Figures and log of a run that must fail with the given message."""
    with pytest.raises(spice.SimError, match=match):
        run(tmp_path, text)
    log = (tmp_path / "deck.log").read_text()
    return spice.figures(log), log


def expected(steps, dts=POINTS):
    """Figures of a transfer, fitted here with numpy."""
    dts = np.array(dts, float)
    steps = np.array(steps, float)
    gain = (steps[9] - steps[10]) / (dts[9] - dts[10])
    near = np.polyfit(dts[:5], steps[:5], 1)[0]
    slope, intercept = np.polyfit(dts[:9], steps[:9], 1)
    departure = np.max(np.abs(steps[:9] - slope * dts[:9] - intercept)) / abs(slope)
    return {"transfer_gain_mv_per_ps": gain, "slope_near_zero_mv_per_ps": near,
            "slope_ratio_near_zero": near / gain, "line_departure_ps": departure,
            "transfer_offset_ps": -intercept / slope}


def planted_steps(gain=2.0, offset=0.0, flat=0.0, bumps=None):
    bumps = bumps or {}
    return [gain * (dead_zone(dt - offset, flat) + bumps.get(k, 0.0)) for k, dt in enumerate(POINTS)]


def test_known_transfer(tmp_path):
    print("straight transfer of 1.3 mV/ps through +0.3 ps")
    found = spice.figures(run(tmp_path, standin(gain=1.3, offset=0.3, up_width=31, dn_width=27)))
    assert found["sweep_points"] == 11
    assert found["transfer_gain_mv_per_ps"] == pytest.approx(1.3, abs=0.005)
    assert found["slope_near_zero_mv_per_ps"] == pytest.approx(1.3, abs=0.005)
    assert found["slope_ratio_near_zero"] == pytest.approx(1.0, abs=0.005)
    assert found["line_departure_ps"] == pytest.approx(0.0, abs=0.005)
    assert found["transfer_offset_ps"] == pytest.approx(0.3, abs=0.005)
    assert found["min_up_pulse_ps"] == pytest.approx(31.0, abs=0.05)
    assert found["min_dn_pulse_ps"] == pytest.approx(27.0, abs=0.05)
    assert found["min_swing_pct"] == pytest.approx(100.0, abs=0.05)
    assert found["checks_passed"] == 1


def test_pulse_widths_in_both_orders(tmp_path):
    print("shorter dn pulses, then shorter up pulses")
    found = spice.figures(run(tmp_path, standin(up_width=36, dn_width=30)))
    assert (found["min_up_pulse_ps"], found["min_dn_pulse_ps"]) == pytest.approx((36, 30), abs=0.05)
    found = spice.figures(run(tmp_path, standin(up_width=30, dn_width=36)))
    assert (found["min_up_pulse_ps"], found["min_dn_pulse_ps"]) == pytest.approx((30, 36), abs=0.05)


# slope near zero 0.4 and 0.7 of the planted gain, over a 10 ps gain of 0.95 and 0.975
@pytest.mark.parametrize("flat, ratio", [(0.5, 0.4 / 0.95), (0.25, 0.7 / 0.975)])
def test_flat_part_is_found(tmp_path, flat, ratio):
    print(f"dead zone of plus and minus {flat} ps")
    found, log = failed_run(tmp_path, standin(flat=flat), "slope within 1 ps of zero")
    want = expected(planted_steps(flat=flat))
    assert found["slope_ratio_near_zero"] == pytest.approx(ratio, abs=0.005)
    for name, value in want.items():
        assert found[name] == pytest.approx(value, abs=0.005), name
    assert "checks_passed = 0" in log


@pytest.mark.parametrize("bumps", [{3: 0.4, 6: -0.2}, {3: -0.2, 6: 0.4}], ids=["first", "second"])
def test_worst_departure_in_both_orders(tmp_path, bumps):
    print(f"points moved by {bumps} ps")
    found, _ = failed_run(tmp_path, standin(bumps=bumps), "departs from a line")
    want = expected(planted_steps(bumps=bumps))["line_departure_ps"]
    assert want > 0.25
    assert found["line_departure_ps"] == pytest.approx(want, abs=0.005)


@pytest.mark.parametrize("fault", ["pump", "inputs"])
def test_swapped_sign_fails(tmp_path, fault):
    print(f"transfer reversed at the {fault}")
    text = standin(gain=-2.0) if fault == "pump" else standin(swap_inputs=True)
    found, _ = failed_run(tmp_path, text, "does not raise")
    assert found["transfer_gain_mv_per_ps"] == pytest.approx(-2.0, abs=0.005)


@pytest.mark.parametrize("signal", ["up", "upb", "dn", "dnb"])
@pytest.mark.parametrize("order", [(2, 7), (7, 2)], ids=["early", "late"])
def test_short_swing_in_both_orders(tmp_path, signal, order):
    print(f"{signal} reaching 80% and 90% of the supply at points {order}")
    short = {(signal, order[0]): 0.8, (signal, order[1]): 0.9}
    found, _ = failed_run(tmp_path, standin(short=short), "reaches only")
    assert found["min_swing_pct"] == pytest.approx(80.0, abs=0.05)


@pytest.mark.parametrize("fault", ["x0", "x8", "up", "dn", "stuck"])
def test_missing_edge_or_pulse_fails(tmp_path, fault):
    print(f"point 4 with {'up held past the window' if fault == 'stuck' else 'no ' + fault}")
    text = standin(stuck=[4]) if fault == "stuck" else standin(drop=[(fault, 4)])
    found, log = failed_run(tmp_path, text, "no full up and down pulse at sweep point 4")
    assert "read 10 of 11 sweep points" in log
    assert found["sweep_points"] == 10
    assert not set(FIGURES) & set(found)


def test_run_cut_short_fails(tmp_path):
    print("transient stopped at 7 ns")
    found, log = failed_run(tmp_path, standin(stop=7.0), "read 7 of 11 sweep points")
    assert not set(FIGURES) & set(found)


@pytest.mark.parametrize("node", ["x8", "v1n", "dnb"])
def test_missing_node_fails(tmp_path, node):
    print(f"stand-in without {node}")
    with pytest.raises(spice.SimError):
        run(tmp_path, standin(missing_node=node))


def extra_edge_block():
    return deck_block("* expect one up pulse only in cycle 5", "* sweep small differences through zero")


def extra_edge_standin(up_end=2700, dn_start=2640, extra=False, drop_dn=False, missing_node=None):
    """Stand-in for cycle 5, where x0 rises at 2.6 and 2.75 ns and arm only at 2.85 ns.

    extra puts a deliberate test fault on up, a second pulse after the extra x0 edge.
    """
    up = [(2620, up_end, VDD)] + ([(2775, 2805, VDD)] if extra else [])
    dn = [] if drop_dn else [(dn_start, up_end, VDD)]
    lines = [
        "Stand-in PFD for the extra x0 edge",
        f"Vdd vdd 0 {VDD}",
        f"Vx0 x0 0 {pwl([(2607, 2707, VDD), (2757, 2857, VDD)], 0)}",
        f"Vup up 0 {pwl(up, 0)}",
        f"Vdn dn 0 {pwl(dn, 0)}",
    ]
    if missing_node:
        lines = [line for line in lines if f" {missing_node} 0 " not in line]
    lines += [".tran 1p 3.1n 0 5p", ".control", "run", "let ok = 1", "let vh = v(vdd)[0]/2",
              extra_edge_block(), 'echo "checks_passed = $&ok"', ".endc", ".end", ""]
    return "\n".join(lines)


@pytest.mark.parametrize("up_end", [2700, 2745], ids=["early", "late"])
def test_one_pulse_after_the_extra_edge(tmp_path, up_end):
    print(f"cycle 5 with its pulses ending at {up_end} ps")
    found = spice.figures(run(tmp_path, extra_edge_standin(up_end=up_end)))
    assert found["extra_edge_pair_ps"] == pytest.approx(20.0, abs=0.05)
    assert found["checks_passed"] == 1


def test_second_pulse_fails(tmp_path):
    print("second up pulse after the extra x0 edge")
    failed_run(tmp_path, extra_edge_standin(extra=True), "made an up pulse")


def test_pulse_over_the_extra_edge_fails(tmp_path):
    print("first up pulse still high at the extra x0 edge")
    failed_run(tmp_path, extra_edge_standin(up_end=2800), "did not end before the extra x0 edge")


def test_unpaired_pulses_fail(tmp_path):
    print("dn 25 ps after up")
    found, _ = failed_run(tmp_path, extra_edge_standin(dn_start=2645), "not paired")
    assert found["extra_edge_pair_ps"] == pytest.approx(25.0, abs=0.05)


def test_missing_dn_pulse_fails(tmp_path):
    print("no dn pulse in cycle 5")
    found, _ = failed_run(tmp_path, extra_edge_standin(drop_dn=True), "no up and down edge")
    assert "extra_edge_pair_ps" not in found


@pytest.mark.parametrize("node", ["x0", "up"])
def test_extra_edge_without_node_fails(tmp_path, node):
    print(f"cycle 5 stand-in without {node}")
    with pytest.raises(spice.SimError):
        run(tmp_path, extra_edge_standin(missing_node=node))


def width_block():
    return deck_block("* measure pulse widths in cycles 2 to 4", "* expect one up pulse only in cycle 5")


def width_standin(width=35.0, stretch=0.0, drop_dn=()):
    """Stand-in for cycles 2 to 4, x8 10 ps after x0, with it and 10 ps before it.

    stretch widens the dn pulse of cycle 2 and drop_dn removes the dn pulses of the listed
    cycles, both deliberate test faults.
    """
    up, dn = [], []
    for k, dt in enumerate([10, 0, -10]):
        start = 1100 + k * PERIOD
        fall = max(start, start + dt) + LATENCY + width
        up.append((start + LATENCY, fall, VDD))
        if k not in drop_dn:
            dn.append((start + dt + LATENCY, fall + (stretch if k == 0 else 0), VDD))
    lines = ["Stand-in PFD for the pulse widths", f"Vdd vdd 0 {VDD}",
             f"Vup up 0 {pwl(up, 0)}", f"Vdn dn 0 {pwl(dn, 0)}",
             ".tran 1p 2.6n 0 5p", ".control", "run", "let ok = 1", "let vh = v(vdd)[0]/2",
             width_block(), 'echo "checks_passed = $&ok"', ".endc", ".end", ""]
    return "\n".join(lines)


WIDTH_FIGURES = ["width_diff_plus10_ps", "width_diff_zero_ps", "width_diff_minus10_ps",
                 "min_pulse_ps", "pulse_end_after_input_ps"]


def test_known_widths(tmp_path):
    print("pulse widths of 35 ps plus the edge difference")
    found = spice.figures(run(tmp_path, width_standin()))
    got = [found[name] for name in WIDTH_FIGURES]
    assert got == pytest.approx([10.0, 0.0, -10.0, 35.0, 55.0], abs=0.05)
    assert found["checks_passed"] == 1


def test_width_difference_off_fails(tmp_path):
    print("dn pulse of cycle 2 2 ps too long")
    found, _ = failed_run(tmp_path, width_standin(stretch=2.0), "does not follow")
    assert found["width_diff_plus10_ps"] == pytest.approx(8.0, abs=0.05)


def test_long_shortest_pulse_fails(tmp_path):
    print("shortest pulse of 70 ps")
    found, _ = failed_run(tmp_path, width_standin(width=70.0), "outside 15 to 60 ps")
    assert found["min_pulse_ps"] == pytest.approx(70.0, abs=0.05)


@pytest.mark.parametrize("cycle", [0, 1, 2])
def test_missing_width_pulse_fails(tmp_path, cycle):
    print(f"no dn pulse in cycle {cycle + 2}")
    found, _ = failed_run(tmp_path, width_standin(drop_dn=[cycle]), rf"pulse in cycle {cycle + 2}\b")
    assert not set(WIDTH_FIGURES) & set(found)

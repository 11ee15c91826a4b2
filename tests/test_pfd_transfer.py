"""PFD transfer sweep of the ldv_pfd bench"""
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


def sweep_block():
    text = (spice.ROOT / "benches" / "ldv_pfd.sp").read_text()
    start = text.index("* sweep small differences through zero")
    return text[start:text.index(".endc")]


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

"""Block bench measurement tests"""
import math
from pathlib import Path

import numpy as np
import pytest

from ledvern import blocks, measure, spice
from ledvern.linebench import TAPS
from model.detector import Detector

PS = 1e-12


def ramp_taps(starts, delays, rise=20 * PS, stop=None, step=0.5 * PS):
    """Tap waveforms: each rising edge k of tap i at starts[k] + i delays[k] / 8, high 200 ps."""
    stop = stop or max(starts) + 2e-9
    time = np.arange(0.0, stop, step)
    data = {"time": time}
    for index, tap in enumerate(TAPS):
        value = np.zeros_like(time)
        for start, delay in zip(starts, delays):
            edge = start + index * delay / 8
            rising = np.clip((time - edge) / rise + 0.5, 0, 1)
            falling = np.clip((time - edge - 200 * PS) / rise + 0.5, 0, 1)
            value += 0.7 * (rising - falling)
        data[tap] = value
    return data


# Waveform sources

def test_steps_pwl():
    points = blocks.steps_pwl([(1e-9, 0.7), (1e-9 + 1e-12, 0.7), (2e-9, 0.0)], 0.0, edge=10 * PS)
    assert points == [(0.0, 0.0), (1e-9, 0.0), (1e-9 + 10 * PS, 0.7), (2e-9, 0.7), (2e-9 + 10 * PS, 0.0)]
    with pytest.raises(measure.MeasureError):
        blocks.steps_pwl([(1e-9, 0.7), (0.5e-9, 0.0)], 0.0)


def test_clock_pwl_inverted_for_a_kit_inverter():
    points = blocks.clock_pwl([1e-9], 0.25e-9, 0.7)
    times = [time for time, _ in points]
    assert times == sorted(times)
    # the source falls where the clock rises
    assert points[1] == (pytest.approx(1e-9 - 7.5 * PS, abs=1e-18), 0.7)
    assert points[2] == (pytest.approx(1e-9 + 7.5 * PS, abs=1e-18), 0.0)
    assert blocks.clock_pwl([1e-9], 0.25e-9, 0.7, inverted=False)[2][1] == 0.7
    with pytest.raises(measure.MeasureError):
        blocks.clock_pwl([1e-9, 1.005e-9], 0.25e-9, 0.7)


def test_clock_pwl_holds_each_edge_its_own_time():
    points = blocks.clock_pwl([1e-9, 3e-9], [0.4e-9, 0.2e-9], 0.7)
    # the clock falls (the source rises) high after each rise
    assert points[3][0] == pytest.approx(1.4e-9 - 7.5 * PS, abs=1e-18)
    assert points[7][0] == pytest.approx(3.2e-9 - 7.5 * PS, abs=1e-18)
    # a high time that runs into the next rise fails
    with pytest.raises(measure.MeasureError):
        blocks.clock_pwl([1e-9, 1.3e-9], [0.4e-9, 0.2e-9], 0.7)


def test_line_deck_holds_edges_alone_longer():
    edges = blocks.line_plan(1 / 2.4e9, part="ends")
    body, _ = blocks.line_deck_body(Path("hier"), 0.665, edges, edges[-1].time + blocks.SLOW_GAP, 0.5 / 2.4e9)
    source = next(line for line in body.splitlines() if line.startswith("vsrc"))
    values = [float(word) for word in source.split("pwl(")[1].rstrip(")").split()]
    points = list(zip(values[::2], values[1::2]))
    # warm-up edges at the loop's period, then every end point alone for ALONE_HIGH
    rises = [time for (time, level), (_, before) in zip(points[1:], points) if level == 0.0 and before == 0.665]
    falls = [time for (time, level), (_, before) in zip(points[1:], points) if level == 0.665 and before == 0.0]
    highs = [fall - rise for rise, fall in zip(rises, falls)]
    assert highs[0] == pytest.approx(0.5 / 2.4e9, abs=1 * PS)
    assert highs[-1] == pytest.approx(blocks.ALONE_HIGH, abs=1 * PS)
    # the last warm-up edge is followed by the first point, so it stands alone too
    assert sum(abs(high - blocks.ALONE_HIGH) < PS for high in highs) == 7


# Line plan and edges

def test_line_plan_covers_what_the_bank_rule_needs():
    runs = {part: blocks.line_plan(417 * PS, part=part) for part in blocks.LINE_RUNS}
    for part in runs.values():
        times = [edge.time for edge in part]
        assert times[0] == pytest.approx(0.3e-9, abs=1e-15)
        assert np.all(np.diff(times) >= 417 * PS - 1e-15)
    assert {edge.role for edge in runs["bank"]} == {"warm", "bank"}
    assert {edge.role for edge in runs["ends"]} == {"warm", "end"}
    assert {edge.role for edge in runs["step"]} == {"warm", "before", "step", "supply"}
    # each run opens with its warm-up at its first point's band and code, then a rest
    for part in runs.values():
        warm, first = part[:blocks.WARM_EDGES], part[blocks.WARM_EDGES]
        assert [edge.role for edge in warm] == ["warm"] * blocks.WARM_EDGES
        assert all((edge.band, edge.code) == (first.band, first.code) for edge in warm)
        assert first.time - warm[-1].time >= blocks.SLOW_GAP - 1e-15
    assert blocks.temperature_stop(runs["bank"]) == pytest.approx(runs["bank"][blocks.WARM_EDGES].time
                                                                  + blocks.SLOW_GAP, abs=1e-15)
    edges = runs["bank"] + runs["step"] + runs["ends"]
    read = {(edge.band, edge.code) for edge in edges if edge.role in ("bank", "end", "before")}
    assert {(band, 128) for band in (0, 1, 2, 4, 8, 15)} <= read
    assert {(band, code) for band in (0, 8, 15) for code in (0, 255)} <= read
    # a band change lands a slow gap after the last edge, and a DAC end waits to settle
    for before, edge in [pair for part in runs.values() for pair in zip(part, part[1:])]:
        if edge.band != before.band:
            assert edge.time - edge.lead - before.time >= blocks.SLOW_GAP - blocks.CHANGE_LEAD - 1e-15
        if edge.code != before.code and edge.role == "end":
            assert edge.lead == blocks.SETTLE
    assert [edge.supply for edge in edges if edge.role == "supply"] == [0.98] * blocks.SUPPLY_EDGES
    with pytest.raises(ValueError):
        blocks.line_plan(417 * PS, part="both")
    # the code step runs at the loop's period at band 8
    periodic = [edge for edge in edges if edge.role in ("before", "step", "supply")]
    assert {edge.band for edge in periodic} == {8}
    assert np.diff([edge.time for edge in periodic]) / PS == pytest.approx([417.0] * (len(periodic) - 1), abs=1e-6)
    assert [edge.code for edge in periodic].count(144) == blocks.STEP_EDGES + blocks.SUPPLY_EDGES


def test_edge_delays_known_answer():
    edges = [blocks.Edge(1e-9, 0, 128, 1.0, "bank"), blocks.Edge(2.05e-9, 15, 128, 1.0, "bank")]
    data = ramp_taps([1.1e-9, 2.15e-9], [400 * PS, 800 * PS])
    found = blocks.edge_delays(data, 0.35, edges)
    assert found[0][1] / PS == pytest.approx(400.0, abs=0.05)
    assert found[1][1] / PS == pytest.approx(800.0, abs=0.05)
    assert found[1][0] / PS == pytest.approx(2150.0, abs=0.05)
    # the 800 ps edge is still in the line at a change 900 ps after it
    late = [blocks.Edge(1e-9, 0, 128, 1.0, "bank"), blocks.Edge(1.98e-9, 15, 128, 1.0, "bank")]
    blocks.check_gaps(edges, found)
    with pytest.raises(measure.MeasureError, match="left tap 8"):
        blocks.check_gaps(late, [(1.1e-9, 900 * PS), (2.1e-9, 800 * PS)])


def test_edge_delays_missing_edge_fails():
    edges = [blocks.Edge(1e-9, 0, 128, 1.0, "bank"), blocks.Edge(2.05e-9, 15, 128, 1.0, "bank")]
    data = ramp_taps([1.1e-9], [400 * PS])
    with pytest.raises(measure.MeasureError):
        blocks.edge_delays(data, 0.35, edges)


# Code step

@pytest.mark.parametrize("kick", [0.0, 0.6, 1.2])
def test_fit_step_known_answer(kick):
    before, final, lag = 520 * PS, 510 * PS, 400 * PS
    times = np.array([0.3, 0.8, 1.3, 1.8, 2.3]) * 1e-9
    delays = final + (before - final) * (1 - kick) * np.exp(-times / lag)
    got_final, got_kick, got_lag = blocks.fit_step(times, delays, before)
    assert got_final / PS == pytest.approx(510.0, abs=0.01)
    assert got_kick == pytest.approx(kick, abs=0.02)
    if kick != 1.0:
        assert got_lag / PS == pytest.approx(400.0, abs=10.0)


def test_fit_step_immediate():
    times = np.array([0.3, 0.7, 1.1, 1.5, 1.9]) * 1e-9
    delays = np.array([519.8, 519.6, 519.7, 519.6, 519.7]) * PS
    final, kick, lag = blocks.fit_step(times, delays, 525 * PS)
    assert (kick, lag) == (1.0, 0.0)
    assert final / PS == pytest.approx(519.65, abs=0.01)


def test_fit_step_without_a_lag_fails():
    # D swings back and forth around its end value, which no lag gives
    times = np.array([0.3, 0.7, 1.1, 1.5, 1.9, 2.3]) * 1e-9
    delays = np.array([500, 530, 500, 530, 515, 515]) * PS
    with pytest.raises(measure.MeasureError, match="fits no lag|sits at the"):
        blocks.fit_step(times, delays, 520 * PS)


def test_fit_step_lag_under_the_first_sample():
    # an overshoot of 0.8 step that recovers with a 250 ps lag, under the first
    # sample's 300 ps, as the code step does at tt
    times = np.array([0.3, 0.8, 1.3, 1.8, 2.3]) * 1e-9
    delays = 510 * PS + 10 * PS * (1 - 1.8) * np.exp(-times / (250 * PS))
    final, kick, lag = blocks.fit_step(times, delays, 520 * PS)
    assert lag / PS == pytest.approx(250.0, abs=5.0)
    assert kick == pytest.approx(1.8, abs=0.02)
    assert final / PS == pytest.approx(510.0, abs=0.01)


@pytest.mark.parametrize("kick, fits", [(3.5, True), (6.0, False)])
def test_fit_step_overshoot_a_cycle_after_the_change(kick, fits):
    # the ff form: the first kept edge a cycle after the change and a 400 ps decay
    times = np.array([0.96, 1.59, 2.21, 2.84, 3.46, 4.09]) * 1e-9
    delays = 452 * PS + 11 * PS * (1 - kick) * np.exp(-times / (400 * PS))
    if not fits:
        with pytest.raises(measure.MeasureError, match="fits no lag"):
            blocks.fit_step(times, delays, 463 * PS)
        return
    final, got_kick, lag = blocks.fit_step(times, delays, 463 * PS)
    assert got_kick == pytest.approx(kick, abs=0.05)
    assert lag / PS == pytest.approx(400.0, abs=10.0)


@pytest.mark.parametrize("lag", [40 * PS, 8e-9])
def test_fit_step_lag_at_an_end_of_its_search_fails(lag):
    # samples from 0.3 to 2.3 ns pin neither a 40 ps lag nor an 8 ns one
    times = np.array([0.3, 0.8, 1.3, 1.8, 2.3]) * 1e-9
    delays = 510 * PS + 10 * PS * np.exp(-times / lag) * (1e4 if lag < 0.1e-9 else 1.0)
    end = "shortest" if lag < 0.3e-9 else "longest"
    with pytest.raises(measure.MeasureError, match=f"sits at the {end}"):
        blocks.fit_step(times, delays, 520 * PS)


def test_clean_edges():
    edges = [blocks.Edge(1e-9, 8, 128, 1.0, "before"), blocks.Edge(1.4e-9, 8, 128, 1.0, "before"),
             blocks.Edge(1.8e-9, 8, 144, 1.0, "step"), blocks.Edge(2.2e-9, 8, 144, 1.0, "step")]
    delays = [(edge.time + 80 * PS, 520 * PS) for edge in edges]
    # the change lands at 1.76 ns, while the second edge is in the line
    assert blocks.clean_edges(edges, delays) == [True, False, True, True]
    short = [(edge.time + 80 * PS, 250 * PS) for edge in edges]
    assert blocks.clean_edges(edges, short) == [True, True, True, True]


def test_fit_step_rejects_bad_input():
    with pytest.raises(measure.MeasureError):
        blocks.fit_step([1e-10, 2e-10, 3e-10], [1e-10] * 3, 2e-10)
    with pytest.raises(measure.MeasureError):
        blocks.fit_step([1e-10, 2e-10, 3e-10, float("nan")], [1e-10] * 4, 2e-10)
    with pytest.raises(measure.MeasureError, match="did not move"):
        blocks.fit_step([1e-10, 2e-10, 3e-10, 4e-10], [2e-10] * 4, 2e-10)


# Bank rule

def separable(band, code):
    """D = (300 + 20 cap) ps / (1 + code / 255), with binary bank capacitors."""
    return (300 + 20 * band) * PS / (1 + code / 255)


def measured_points(rule=separable):
    keys = [(band, code) for band in (0, 8, 15) for code in (0, 128, 255)]
    keys += [(1, 128), (2, 128), (4, 128)]
    return {key: rule(*key) for key in keys}


def test_bank_points_known_answer():
    rows = blocks.bank_points(measured_points())
    assert len(rows) == 48
    for band, code, value in rows:
        assert value / PS == pytest.approx(separable(band, code) / PS, abs=1e-6)
    assert abs(blocks.bank_superposition(measured_points())) / PS < 1e-9


def test_bank_points_uneven_bits_follow_their_shares():
    # bit 3 adds 9 units and the others 1, 2, 4: band 7 sits 7/16 of the way
    def rule(band, code):
        cap = (band & 7) + 9 * (band >> 3)
        return (300 + 20 * cap) * PS / (1 + code / 255)
    rows = {(band, code): value for band, code, value in blocks.bank_points(measured_points(rule))}
    assert rows[(7, 0)] / PS == pytest.approx(300 + 20 * 7, abs=1e-6)
    assert rows[(9, 255)] / PS == pytest.approx((300 + 20 * 10) / 2, abs=1e-6)
    assert rows[(3, 128)] / PS == pytest.approx(rule(3, 128) / PS, abs=1e-6)


def test_bank_points_bend_through_band_8():
    # D rises as the square of the bank capacitance: band 8 pins the bend
    def rule(band, code):
        return (300 + 0.5 * band ** 2) * PS
    points = measured_points(rule)
    rows = {(band, code): value for band, code, value in blocks.bank_points(points)}
    share = 3 / 7
    expected = 300 + (rule(8, 0) / PS - 300) / (8 / 15) * share  # the plain line misses the bend
    assert abs(rows[(3, 0)] / PS - expected) > 1.0
    assert rows[(8, 255)] == points[(8, 255)]
    assert blocks.bank_superposition(points) / PS == pytest.approx(112.5 - 0.5 * (1 + 4 + 16 + 64), abs=1e-6)


def test_bank_points_missing_or_backwards_fails():
    points = measured_points()
    del points[(4, 128)]
    with pytest.raises(measure.MeasureError, match="missing"):
        blocks.bank_points(points)
    points = measured_points()
    points[(2, 128)] = points[(0, 128)] - PS
    with pytest.raises(measure.MeasureError, match="every bit"):
        blocks.bank_points(points)
    points = measured_points()
    points[(8, 255)] = points[(15, 255)] + PS
    with pytest.raises(measure.MeasureError, match="does not rise"):
        blocks.bank_points(points)


def test_relative_change():
    assert blocks.relative_change(500 * PS, 505 * PS, 10.0) == pytest.approx(1e-3, abs=1e-12)
    assert blocks.relative_change(500 * PS, 510 * PS, -0.014) == pytest.approx(-2 / 1.4, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        blocks.relative_change(0.0, 510 * PS, 1.0)
    with pytest.raises(measure.MeasureError):
        blocks.relative_change(500 * PS, 510 * PS, 0.0)


# Detector

def ideal_integrators(differences, tau, offset, gain1=-2e10, gain2=0.3, noise=0.0, seed=0):
    """Integrator states at each comparator clock of an ideal detector with these figures."""
    model = Detector(tau, offset)
    rng = np.random.default_rng(seed)
    v1 = v2 = 0.0
    states1, states2, bits = [], [], []
    last = 0
    for difference in differences:
        pulse = difference + offset - tau * (2 * last - 1)
        v1 += gain1 * pulse + noise * rng.normal()
        v2 += gain2 * v1
        bit = model.step(difference)
        states1.append(v1)
        states2.append(v2)
        bits.append(bit)
        last = bit
    return np.array(states1), np.array(states2), np.array(bits)


def test_linear_plan_spans_both_signs_inside_the_step():
    plan = blocks.linear_plan(4 * PS)
    assert len(plan) == len(blocks.LINEAR_SHARES) * blocks.LINEAR_CYCLES
    values = sorted(set(np.round(np.array(plan) / PS, 9)))
    assert values == [-3.0, -2.0, -1.0, 0.0, 1.0, 2.0, 3.0]
    # each share is held for its cycles in a row
    assert plan[:blocks.LINEAR_CYCLES] == [0.0] * blocks.LINEAR_CYCLES


def test_saturation_plan_segments():
    tau = 5 * PS
    plan = blocks.saturation_plan(tau)
    segments = blocks.saturated_segments(plan, tau)
    saturated, recovery = blocks.SATURATED_CYCLES, blocks.RECOVERY_CYCLES
    assert saturated >= 64 and recovery >= 20
    assert segments == [(0, saturated, saturated + recovery, 1),
                        (saturated + recovery, 2 * saturated + recovery, 2 * (saturated + recovery), -1)]
    assert plan[0] == 2 * tau and plan[saturated] == -tau / 2
    assert plan[saturated + recovery] == -2 * tau and plan[-1] == tau / 2


def test_ramp_plan_falls_through_zero_to_the_recovery():
    tau = 5 * PS
    plan = blocks.ramp_plan(tau)
    held, ramp, recovery = blocks.RAMP_HELD_CYCLES, blocks.RAMP_CYCLES, blocks.RAMP_RECOVERY_CYCLES
    side = held + ramp + recovery
    assert held >= 12 and len(plan) == 2 * side
    assert blocks.saturated_segments(plan, tau) == [(0, held, side, 1), (side, side + held, 2 * side, -1)]
    for sign, first in ((1, 0), (-1, side)):
        values = np.array(plan[first:first + side]) * sign
        assert np.all(values[:held] == 2 * tau) and np.all(values[held + ramp:] == -tau / 2)
        # a straight fall, every ramp cycle strictly between its ends
        falling = values[held - 1:held + ramp + 1]
        assert np.allclose(np.diff(falling), -2.5 * tau / (ramp + 1), rtol=1e-9)
        assert np.sum(values[held:held + ramp] > 0) > ramp / 2


def test_saturated_segments_need_a_recovery_of_the_other_sign():
    tau = 4 * PS
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.saturated_segments([2 * tau] * 12, tau)
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.saturated_segments([2 * tau] * 12 + [tau / 2] * 8, tau)
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.saturated_segments([-2 * tau] * 12 + [2 * tau] * 8, tau)
    with pytest.raises(measure.MeasureError, match="beyond"):
        blocks.saturated_segments([tau / 2] * 12, tau)


def test_saturated_segments_across_a_ramp():
    tau = 4 * PS
    ramp = [1.5 * tau, tau, 0.0, -0.25 * tau]
    differences = [2 * tau] * 12 + ramp + [-tau / 2] * 8 + [0.0] * 3
    assert blocks.saturated_segments(differences, tau) == [(0, 12, 24, 1)]
    mirrored = [-value for value in differences]
    assert blocks.saturated_segments(mirrored, tau) == [(0, 12, 24, -1)]
    # a ramp that turns back, ends beyond the linear range, or stays on its own side
    for bad in ([1.5 * tau, 0.0, 0.5 * tau, -0.25 * tau], [1.5 * tau, 0.0, -1.5 * tau],
                [1.5 * tau, tau, 0.75 * tau]):
        end = -tau / 2 if bad[-1] != 0.75 * tau else tau / 2
        with pytest.raises(measure.MeasureError, match="recovery"):
            blocks.saturated_segments([2 * tau] * 12 + bad + [end] * 8, tau)
    # a ramp with no recovery after it
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.saturated_segments([2 * tau] * 12 + ramp, tau)


@pytest.mark.parametrize("offset", [0.0, 0.7 * PS, -1.3 * PS])
def test_fit_detector_known_answer(offset):
    tau = 4 * PS
    differences = blocks.linear_plan(3.5 * PS)
    v1, v2, bits = ideal_integrators(differences, tau, offset)
    fit = blocks.fit_detector(differences, v1, v2, bits, [True] * len(differences))
    assert fit.tau / PS == pytest.approx(4.0, abs=0.01)
    assert fit.offset / PS == pytest.approx(offset / PS, abs=0.01)
    assert fit.gain1 == pytest.approx(-2e10, rel=1e-6)
    assert fit.gain2 == pytest.approx(0.3, abs=1e-6)
    assert fit.tau_error / PS < 1e-6
    first, second = fit.referred(v1, v2)
    assert first[3] == pytest.approx(v1[3] / -2e10, rel=1e-9)
    assert second[3] == pytest.approx(v2[3] / (-2e10 * 0.3), rel=1e-9)


def test_fit_detector_leaves_out_the_cycle_after_a_step_of_dt():
    # the first cycle at each new dT carries as much again of the step, as at ff
    tau = 8 * PS
    differences = blocks.linear_plan(3.5 * PS)
    v1, v2, bits = ideal_integrators(differences, tau, 0.1 * PS)
    extra = np.diff(np.concatenate(([0.0], differences))) * -2e10
    v1 = v1 + np.cumsum(extra)
    fit = blocks.fit_detector(differences, v1, v2, bits, [True] * len(differences))
    assert fit.tau / PS == pytest.approx(8.0, abs=0.01)
    assert fit.offset / PS == pytest.approx(0.1, abs=0.01)


def test_fit_detector_standard_error_covers_the_scatter():
    tau = 4 * PS
    differences = blocks.linear_plan(3.5 * PS)
    found = []
    for seed in range(40):
        # 0.3 ps of pump noise a cycle
        v1, v2, bits = ideal_integrators(differences, tau, 0.2 * PS, noise=2e10 * 0.3 * PS, seed=seed)
        fit = blocks.fit_detector(differences, v1, v2, bits, [True] * len(differences))
        found.append((fit.tau, fit.tau_error))
    taus, errors = np.array(found).T
    # the stated error is the scatter of the step within a factor of 1.5
    assert 1 / 1.5 < np.std(taus) / np.mean(errors) < 1.5
    assert abs(np.mean(taus) - tau) < 3 * np.mean(errors) / np.sqrt(len(taus)) + 0.01 * PS


def test_fit_detector_weights_from_a_long_run():
    # the ideal detector weighs both integrators alike, which a long run pins down
    tau = 4 * PS
    differences = list(np.repeat(np.random.default_rng(5).uniform(-0.6, 0.6, 100) * tau, 3))
    v1, v2, bits = ideal_integrators(differences, tau, 0.3 * PS)
    fit = blocks.fit_detector(differences, v1, v2, bits, [True] * len(differences))
    fit.ratio, _, _ = blocks.comparator_ratio(-v1, -v2, bits)
    assert fit.weights[1] == pytest.approx(1.0, abs=0.1)


def test_fit_detector_wrong_bit_sense_fails():
    tau = 4 * PS
    differences = blocks.linear_plan(3.5 * PS)
    v1, v2, bits = ideal_integrators(differences, tau, 0.0)
    with pytest.raises(measure.MeasureError, match="wrong way"):
        blocks.fit_detector(differences, v1, v2, 1 - bits, [True] * len(differences))


def test_fit_detector_garbled_fails():
    differences = [0.0] * 10
    with pytest.raises(measure.MeasureError):
        blocks.fit_detector(differences, [0.0] * 9, [0.0] * 10, [0] * 10, [True] * 10)
    with pytest.raises(measure.MeasureError):
        blocks.fit_detector(differences, [0.0] * 10, [0.0] * 10, [2] * 10, [True] * 10)
    with pytest.raises(measure.MeasureError, match="linear cycles"):
        blocks.fit_detector(differences, [0.0] * 10, [0.0] * 10, [0] * 10, [False] * 10)


def test_opposite_cycles():
    segments = [(0, 3, 6, 1), (6, 9, 12, -1)]
    bits = [1, 1, 1, 1, 1, 0, 0, 0, 0, 0, 0, 0]
    assert blocks.opposite_cycles(bits, segments) == [3, None]
    bits = [1, 1, 1, 0, 1, 1, 0, 0, 0, 0, 1, 0]
    assert blocks.opposite_cycles(bits, segments) == [1, 2]


# A synthetic detector with a known leak and clip, run on the saturation and ramp decks' dT
SYNTHETIC = dict(tau=4 * PS, offset=0.3 * PS, weights=(1.0, 0.2), leak=0.03)


def synthetic_run(level, tau=SYNTHETIC["tau"], offset=SYNTHETIC["offset"], weights=SYNTHETIC["weights"],
                  leak=SYNTHETIC["leak"], pump_gains=(1.0, 1.0)):
    """Decks as fit_clips takes them and the reference, as the bench reads them."""
    decks, reference = [], None
    for name, plan in (("saturation", blocks.saturation_plan(tau)), ("ramp", blocks.ramp_plan(tau))):
        bits, _, second = blocks.model_states(Detector(tau, offset, (None, level), weights, leak, pump_gains), plan)
        decks.append((name, plan, bits))
        if reference is None:
            ends = [stop - 1 for _, stop, _, _ in blocks.saturated_segments(plan, tau)]
            reference = float(np.mean(np.abs(second[ends])))
    return decks, reference


def deck_cycles(decks, level, tau=SYNTHETIC["tau"], offset=SYNTHETIC["offset"], weights=SYNTHETIC["weights"],
                leak=SYNTHETIC["leak"]):
    """First opposite bits of a model apart from the fit, deck by deck, and of the decks' own bits."""
    found, wanted = [], []
    for _, plan, bits in decks:
        segments = blocks.saturated_segments(plan, tau)
        found += blocks.opposite_cycles(Detector(tau, offset, (None, level), weights, leak).run(plan), segments)
        wanted += blocks.opposite_cycles(bits, segments)
    return found, wanted


@pytest.mark.parametrize("level", [60 * PS, 160 * PS, 240 * PS])
def test_fit_clips_gives_back_a_known_clip(level):
    decks, reference = synthetic_run(level)
    assert reference == pytest.approx(level, rel=1e-9)
    found, cycles, unclipped = blocks.fit_clips(decks, reference=reference, **SYNTHETIC)
    assert found[0] is None and found[1] == pytest.approx(level, rel=1e-9)
    assert unclipped is None
    assert len(cycles) == 4 and all(wanted == model for _, wanted, model in cycles)
    assert [name for name, _, _ in cycles] == [
        "+2 tau_v segment of the saturation deck", "-2 tau_v segment of the saturation deck",
        "+2 tau_v segment of the ramp deck", "-2 tau_v segment of the ramp deck"]
    # a model run apart from the fit, with the level as returned, recovers in the same cycles
    model, wanted = deck_cycles(decks, found[1])
    assert model == wanted


@pytest.mark.parametrize("gains", [(1.1, 0.9), (0.9, 1.1)])
@pytest.mark.parametrize("level", [60 * PS, 160 * PS])
def test_fit_clips_with_pump_gains_gives_back_a_known_clip(level, gains):
    decks, reference = synthetic_run(level, pump_gains=gains)
    found, cycles, unclipped = blocks.fit_clips(decks, reference=reference, pump_gains=gains, **SYNTHETIC)
    assert found[1] == pytest.approx(level, rel=1e-9) and unclipped is None
    assert all(wanted == model for _, wanted, model in cycles)
    # a model with a symmetric pump recovers too late or too early on one side
    with pytest.raises(measure.MeasureError, match="within 1 cycle"):
        blocks.fit_clips(decks, reference=reference, **SYNTHETIC)
    # and so does one whose gains are the other way round
    with pytest.raises(measure.MeasureError, match="within 1 cycle"):
        blocks.fit_clips(decks, reference=reference, pump_gains=gains[::-1], **SYNTHETIC)


def test_fit_clips_from_an_off_reference_still_match_the_cycles():
    level = 160 * PS
    decks, _ = synthetic_run(level)
    found, cycles, _ = blocks.fit_clips(decks, reference=level * 1.33, **SYNTHETIC)
    model, wanted = deck_cycles(decks, found[1])
    assert model == [model for _, _, model in cycles]
    assert all(abs(a - b) <= blocks.CLIP_MISS for a, b in zip(model, wanted))
    # the same level without the leak, or with twice the leak, recovers in other cycles
    for leak in (0.0, 2 * SYNTHETIC["leak"]):
        assert deck_cycles(decks, found[1], leak=leak)[0] != wanted


def test_fit_clips_miss_a_detector_with_another_leak():
    # bits of a detector that leaks three times as fast: no level of the fit's leak gives them
    decks, reference = synthetic_run(160 * PS, leak=0.1)
    with pytest.raises(measure.MeasureError, match="within 1 cycle"):
        blocks.fit_clips(decks, reference=reference, **SYNTHETIC)
    # nor does a model whose integrator 1 neither leaks nor clips
    decks, reference = synthetic_run(160 * PS)
    with pytest.raises(measure.MeasureError, match="within 1 cycle"):
        blocks.fit_clips(decks, reference=reference, **dict(SYNTHETIC, leak=0.0))


def test_fit_clips_find_a_clip_reached_late_in_the_segment():
    # with a weak integrator 2 the clip comes 43 cycles into the segment
    settings = dict(SYNTHETIC, weights=(1.0, 0.02))
    level = 3000 * PS
    decks, reference = synthetic_run(level, weights=settings["weights"])
    found, cycles, unclipped = blocks.fit_clips(decks, reference=reference, **settings)
    assert found == (None, pytest.approx(level, rel=1e-9)) and unclipped is None
    assert all(wanted == model for _, wanted, model in cycles)

    # in a 24-cycle segment the same detector shows no clip, and the fit says so
    tau = settings["tau"]
    short = [2 * tau] * 24 + [-tau / 2] * 20 + [-2 * tau] * 24 + [tau / 2] * 20
    bits, _, second = blocks.model_states(Detector(tau, settings["offset"], (None, level), settings["weights"],
                                                   settings["leak"]), short)
    found, _, unclipped = blocks.fit_clips([("saturation", short, bits)],
                                           reference=float(np.mean(np.abs(second[[23, 67]]))), **settings)
    assert found == (None, None) and "shows no clip" in unclipped


@pytest.mark.parametrize("weight", [0.001, 0.01])
def test_fit_clips_without_a_clip_where_the_decks_show_none(weight):
    # integrator 2 never clips, so the states at the segments' ends are no limit
    settings = dict(SYNTHETIC, weights=(1.0, weight))
    decks, reference = synthetic_run(None, weights=settings["weights"])
    found, cycles, unclipped = blocks.fit_clips(decks, reference=reference, **settings)
    assert found == (None, None)
    assert all(wanted == model for _, wanted, model in cycles)
    assert "2 tau_v segment of the saturation deck, so the deck shows no clip" in unclipped
    assert "integrator 2 is taken without one" in unclipped

    # the swing stated is the largest state of integrator 2 over the decks
    swing = max(np.max(np.abs(blocks.model_states(Detector(settings["tau"], settings["offset"], (None, None),
                                                           settings["weights"], settings["leak"]), plan)[2]))
                for _, plan, _ in decks)
    assert f"up to {swing / PS:.1f} ps" in unclipped

    # a model run apart from the fit, unclipped, recovers in the same cycles
    model, wanted = deck_cycles(decks, None, weights=settings["weights"])
    assert model == wanted == [model for _, _, model in cycles]


@pytest.mark.parametrize("leak", [0.015, 0.06])
def test_fit_clips_without_a_clip_that_misses_the_cycle_fails(leak):
    # a circuit that never clips, fitted with half or twice its leak
    settings = dict(SYNTHETIC, weights=(1.0, 0.001))
    decks, reference = synthetic_run(None, weights=settings["weights"])
    wanted = blocks.opposite_cycles(decks[0][2], blocks.saturated_segments(decks[0][1], SYNTHETIC["tau"]))
    with pytest.raises(measure.MeasureError, match="within 1 cycle of cycle (" + "|".join(map(str, wanted)) + ") "):
        blocks.fit_clips(decks, reference=reference, **dict(settings, leak=leak))


def test_fit_clips_at_the_edge_of_the_search_fails():
    level = 160 * PS
    decks, _ = synthetic_run(level)
    # a reference eight times high leaves no equal fit inside the grid but at its lower edge
    assert blocks.CLIP_GRID ** blocks.CLIP_STEPS == pytest.approx(8.0, rel=1e-9)
    with pytest.raises(measure.MeasureError, match="edge of its search"):
        blocks.fit_clips(decks, reference=level * 8, **SYNTHETIC)
    # and an eighth as high, none but at its upper edge
    with pytest.raises(measure.MeasureError, match="edge of its search"):
        blocks.fit_clips(decks, reference=level / 8, **SYNTHETIC)
    # seven times high, the level is still found inside the grid
    found, cycles, _ = blocks.fit_clips(decks, reference=level * 7, **SYNTHETIC)
    assert 0.8 < found[1] / level < 1.25
    assert all(abs(wanted - model) <= blocks.CLIP_MISS for _, wanted, model in cycles)


def test_fit_clips_that_miss_the_cycle_fail():
    # a circuit that leaks twice as fast recovers sooner than any level on a narrow grid gives
    level = 160 * PS
    decks, reference = synthetic_run(level, leak=2 * SYNTHETIC["leak"])
    wanted = blocks.opposite_cycles(decks[0][2], blocks.saturated_segments(decks[0][1], SYNTHETIC["tau"]))[0]
    with pytest.raises(measure.MeasureError, match=f"no clip level .* within 1 cycle of cycle {wanted} "):
        blocks.fit_clips(decks, reference=reference, steps=4, **SYNTHETIC)


def test_fit_clips_garbled_or_short_input_fails():
    decks, reference = synthetic_run(160 * PS)
    (name, plan, bits), ramp = decks
    with pytest.raises(measure.MeasureError, match="no saturation deck"):
        blocks.fit_clips([], reference=reference, **SYNTHETIC)
    with pytest.raises(measure.MeasureError):
        blocks.fit_clips([(name, plan[:-1], bits), ramp], reference=reference, **SYNTHETIC)
    with pytest.raises(measure.MeasureError):
        blocks.fit_clips([(name, plan, np.where(bits == 1, 2, 0)), ramp], reference=reference, **SYNTHETIC)
    with pytest.raises(measure.MeasureError):
        blocks.fit_clips([(name, plan[:-1] + [float("nan")], bits), ramp], reference=reference, **SYNTHETIC)
    for bad in (0.0, -reference, float("nan")):
        with pytest.raises(measure.MeasureError, match="reference"):
            blocks.fit_clips(decks, reference=bad, **SYNTHETIC)
    # cut before the second recovery of either deck
    cut = 2 * blocks.SATURATED_CYCLES + blocks.RECOVERY_CYCLES
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.fit_clips([(name, plan[:cut], bits[:cut]), ramp], reference=reference, **SYNTHETIC)
    cut = len(ramp[1]) - blocks.RAMP_RECOVERY_CYCLES
    with pytest.raises(measure.MeasureError, match="recovery"):
        blocks.fit_clips([decks[0], ("ramp", ramp[1][:cut], ramp[2][:cut])], reference=reference, **SYNTHETIC)
    # a circuit that never gives an opposite bit after the first segment of the ramp deck
    stuck = ramp[2].copy()
    stuck[blocks.RAMP_HELD_CYCLES:len(stuck) // 2] = 1
    with pytest.raises(measure.MeasureError, match="no opposite bit .* ramp deck"):
        blocks.fit_clips([decks[0], ("ramp", ramp[1], stuck)], reference=reference, **SYNTHETIC)


@pytest.mark.parametrize("leak", [0.03, 0.06])
def test_fit_leak_gives_back_a_known_leak(leak):
    tau = SYNTHETIC["tau"]
    plan = blocks.saturation_plan(tau)
    segments = blocks.saturated_segments(plan, tau)
    bits, first, _ = blocks.model_states(Detector(tau, SYNTHETIC["offset"], (None, 160 * PS),
                                                  SYNTHETIC["weights"], leak), plan)
    # in volts of either sign, as the deck reads them
    for gain in (-2e10, 7e9):
        found, spread = blocks.fit_leak(gain * first, bits, segments)
        assert found == pytest.approx(leak, rel=1e-9)
        assert spread < 1e-9


def test_fit_leak_takes_each_segment_its_own_step():
    # unequal steps of +5 and -2 ps a cycle, the same leak of 0.04
    leak, states, bits = 0.04, [], []
    state = 0.0
    for step, bit in ((5 * PS, 1),) * 24 + ((-2 * PS, 0),) * 24:
        state = (1 - leak) * state + step
        states.append(state)
        bits.append(bit)
    segments = [(0, 24, 30, 1), (24, 48, 54, -1)]
    found, _ = blocks.fit_leak(np.array(states), np.array(bits), segments)
    assert found == pytest.approx(leak, rel=1e-9)
    # one step shared by both segments would read another slope
    rows = list(range(1, 24)) + list(range(25, 48))
    states = np.array(states)
    shared = np.column_stack((np.ones(len(rows)), states[[n - 1 for n in rows]]))
    slope = np.linalg.lstsq(shared, states[rows] - states[[n - 1 for n in rows]], rcond=None)[0][1]
    assert -slope != pytest.approx(leak, rel=0.1)


def test_fit_leak_leaves_out_cycles_after_an_opposite_bit():
    leak = 0.03
    states, bits, state = [], [], 0.0
    for n in range(24):
        # an opposite bit at cycle 10 makes the next cycle's step larger by 2 tau_v
        step = 4 * PS + (8 * PS if n == 11 else 0.0)
        state = (1 - leak) * state + step
        states.append(state)
        bits.append(0 if n == 10 else 1)
    found, _ = blocks.fit_leak(np.array(states), np.array(bits), [(0, 24, 30, 1)])
    assert found == pytest.approx(leak, rel=1e-9)


def test_fit_leak_growth_or_garbled_input_fails():
    segments = [(0, 24, 30, 1)]
    growing = [0.0]
    for _ in range(23):
        growing.append(1.02 * growing[-1] + 4 * PS)
    with pytest.raises(measure.MeasureError, match="no leak"):
        blocks.fit_leak(np.array(growing), np.ones(24, dtype=int), segments)
    steady = [4 * PS * (n + 1) for n in range(24)]
    with pytest.raises(measure.MeasureError, match="no leak"):
        blocks.fit_leak(np.array(steady), np.ones(24, dtype=int), segments)
    with pytest.raises(measure.MeasureError):
        blocks.fit_leak(np.array(growing[:-1]), np.ones(24, dtype=int), segments)
    with pytest.raises(measure.MeasureError):
        blocks.fit_leak(np.array(growing[:-1] + [float("nan")]), np.ones(24, dtype=int), segments)
    with pytest.raises(measure.MeasureError):
        blocks.fit_leak(np.array(growing), np.full(24, 2), segments)
    with pytest.raises(measure.MeasureError, match="inside the states"):
        blocks.fit_leak(np.array(growing), np.ones(24, dtype=int), [(0, 30, 36, 1)])
    with pytest.raises(measure.MeasureError, match="inside the states"):
        blocks.fit_leak(np.array(growing), np.ones(24, dtype=int), [])
    # bits that stay at the segment's sign for three cycles hold too few
    scattered = np.zeros(24, dtype=int)
    scattered[[3, 9, 15]] = 1
    with pytest.raises(measure.MeasureError, match="held cycles"):
        blocks.fit_leak(np.array(growing), scattered, segments)


def held_states(up, down, leak=0.04, cycles=24):
    """Integrator 1 states and bits of a held +2 tau_v and a held -2 tau_v segment,
    each with its own step a cycle, and the segments as saturated_segments gives them."""
    states, bits, state = [], [], 0.0
    for step, bit in ((up, 1),) * cycles + ((-down, 0),) * cycles:
        state = (1 - leak) * state + step
        states.append(state)
        bits.append(bit)
    return np.array(states), np.array(bits), [(0, cycles, cycles + 6, 1), (cycles, 2 * cycles, 2 * cycles + 6, -1)]


@pytest.mark.parametrize("up, down", [(5.2 * PS, 4.8 * PS), (4.8 * PS, 5.2 * PS)])
def test_fit_pump_gains_known_answer(up, down):
    states, bits, segments = held_states(up, down)
    # in volts of either sign, as the deck reads them
    for gain in (2e9, -7e9):
        gains, steps = blocks.fit_pump_gains(gain * states, bits, segments)
        assert gains[0] == pytest.approx(up / 5e-12, rel=1e-9)
        assert gains[1] == pytest.approx(down / 5e-12, rel=1e-9)
        assert steps[0] / abs(gain) / PS == pytest.approx(up / PS, rel=1e-9)
        assert steps[1] / abs(gain) / PS == pytest.approx(down / PS, rel=1e-9)


def test_fit_pump_gains_symmetric_pump_gives_one():
    states, bits, segments = held_states(5 * PS, 5 * PS)
    gains, _ = blocks.fit_pump_gains(states, bits, segments)
    assert gains == pytest.approx((1.0, 1.0), rel=1e-6)


def test_fit_pump_gains_bad_segments_fail():
    states, bits, segments = held_states(5 * PS, 5 * PS)
    with pytest.raises(measure.MeasureError, match="both signs"):
        blocks.fit_pump_gains(states, bits, segments[:1])
    # a step that runs against its segment's sign
    states, bits, segments = held_states(5 * PS, -5 * PS)
    with pytest.raises(measure.MeasureError, match="against its sign"):
        blocks.fit_pump_gains(states, bits, segments)
    # steps that differ by more than a factor of 2
    states, bits, segments = held_states(5 * PS, 2 * PS)
    with pytest.raises(measure.MeasureError, match="factor of 2"):
        blocks.fit_pump_gains(states, bits, segments)
    states, bits, segments = held_states(5 * PS, 5 * PS)
    with pytest.raises(measure.MeasureError):
        blocks.fit_pump_gains(states[:-1], bits, segments)
    with pytest.raises(measure.MeasureError):
        blocks.fit_pump_gains(np.where(np.arange(states.size) == 30, np.nan, states), bits, segments)


def test_segment_densities():
    assert blocks.segment_densities([0, 0, 1, 1, 1], [1, 0, 1, 1, 0]) == [(0, 0.5, 2), (1, 2 / 3, 3)]
    with pytest.raises(measure.MeasureError):
        blocks.segment_densities([0, 0], [1])


def test_detector_samples_reads_each_cycle():
    period = 500 * PS
    time = np.arange(0.0, 3e-9, 1 * PS)
    tap0 = [0.2e-9, 0.7e-9, 1.2e-9]
    clock = np.zeros_like(time)
    dout = np.zeros_like(time)
    for index, edge in enumerate(tap0):
        clock[(time > edge + 200 * PS) & (time < edge + 450 * PS)] = 0.7
        if index == 1:
            dout[(time > edge + 250 * PS) & (time < edge + 700 * PS)] = 0.7
    data = {"time": time, "clk_cmp": clock, "dout": dout, "xdet.v1p": time * 1e8,
            "xdet.v1n": np.zeros_like(time), "xdet.v2p": np.zeros_like(time), "xdet.v2n": time * 1e8}
    v1, v2, bits = blocks.detector_samples(data, 0.35, period, tap0)
    assert list(bits) == [0, 1, 0]
    assert v1 == pytest.approx(-v2, abs=1e-12)
    assert v1[1] - v1[0] == pytest.approx(0.05, abs=1e-3)
    with pytest.raises(measure.MeasureError):
        blocks.detector_samples(data, 0.35, period, tap0 + [2.9e-9])
    del data["dout"]
    with pytest.raises(measure.MeasureError, match="dout"):
        blocks.detector_samples(data, 0.35, period, tap0)


# Samplers

def test_threshold_lead_both_senses():
    leads = [-6 * PS, -3 * PS, 0.0, 3 * PS, 6 * PS]
    assert blocks.threshold_lead(leads, [0, 0, 0, 1, 1]) / PS == pytest.approx(1.5, abs=1e-9)
    # unsorted leads give the same answer
    assert blocks.threshold_lead(leads[::-1], [1, 1, 0, 0, 0]) / PS == pytest.approx(1.5, abs=1e-9)
    assert blocks.threshold_lead(leads, [1, 1, 0, 0, 0], high_when_leading=False) / PS == \
        pytest.approx(-1.5, abs=1e-9)


@pytest.mark.parametrize("levels", [[0, 1, 0, 1, 1], [1, 1, 1, 1, 1], [1, 1, 0, 0, 0], [0, 0, 2, 1, 1]])
def test_threshold_lead_bad_readings_fail(levels):
    with pytest.raises(measure.MeasureError):
        blocks.threshold_lead([-6 * PS, -3 * PS, 0.0, 3 * PS, 6 * PS], levels)


def square(time, rises, high, edge=10 * PS, vdd=0.7):
    """0 to vdd pulses, each rising at one of rises and high for high, with linear edges."""
    value = np.zeros_like(time)
    for rise in rises:
        value += vdd * (np.clip((time - rise) / edge + 0.5, 0, 1)
                        - np.clip((time - rise - high) / edge + 0.5, 0, 1))
    return value


def sampler_waves(period=400 * PS, latency=150 * PS, rise_leads=(5 * PS, -7 * PS), fall_leads=(-4 * PS, 9 * PS)):
    """Clock tap trailing its source clocks by latency; data taps rising and falling by the leads."""
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    sources = [0.3e-9, 0.3e-9 + period]
    edges = [source + latency for source in sources]
    data = {"time": time, "tap_c": square(time, edges, period / 2),
            "tap_r": square(time, [edge - lead for edge, lead in zip(edges, rise_leads)], period / 2),
            "tap_f": square(time, [edge - lead - period / 2 for edge, lead in zip(edges, fall_leads)], period / 2),
            "qr": np.where(time > edges[1] + 50 * PS, 0.7, 0.0)}
    return data, sources, edges, period


def test_clock_edges_trail_their_sources():
    data, sources, edges, period = sampler_waves()
    found = blocks.clock_edges(data, 0.35, "tap_c", sources, period)
    assert np.array(found) / PS == pytest.approx(np.array(edges) / PS, abs=0.05)


def test_clock_edges_missing_or_doubled_fail():
    data, sources, edges, period = sampler_waves()
    # a source clock with no tap edge in the period after it
    with pytest.raises(measure.MeasureError, match="0 clock tap edges"):
        blocks.clock_edges(data, 0.35, "tap_c", sources + [1.5e-9], period)
    # a runt pulse puts a second edge in the first period
    data["tap_c"] = data["tap_c"] + square(data["time"], [edges[0] + 220 * PS], 20 * PS)
    with pytest.raises(measure.MeasureError, match="2 clock tap edges"):
        blocks.clock_edges(data, 0.35, "tap_c", sources, period)
    del data["tap_c"]
    with pytest.raises(measure.MeasureError, match="tap_c"):
        blocks.clock_edges(data, 0.35, "tap_c", sources, period)


def test_tap_skews_sign_and_order():
    data, _, edges, _ = sampler_waves()
    # a data edge before the clock leads by a positive time, one after it by a negative time
    rise = blocks.tap_skews(data, 0.35, edges, "tap_r", True)
    assert np.array(rise) / PS == pytest.approx([5.0, -7.0], abs=0.05)
    fall = blocks.tap_skews(data, 0.35, edges, "tap_f", False)
    assert np.array(fall) / PS == pytest.approx([-4.0, 9.0], abs=0.05)
    # the same leads in the other order stay with their own cycles
    data, _, edges, _ = sampler_waves(rise_leads=(-7 * PS, 5 * PS), fall_leads=(9 * PS, -4 * PS))
    assert np.array(blocks.tap_skews(data, 0.35, edges, "tap_r", True)) / PS == pytest.approx([-7.0, 5.0], abs=0.05)
    assert np.array(blocks.tap_skews(data, 0.35, edges, "tap_f", False)) / PS == pytest.approx([9.0, -4.0], abs=0.05)


def test_tap_skews_missing_edge_fails():
    data, _, edges, _ = sampler_waves()
    with pytest.raises(measure.MeasureError, match="no single data tap edge"):
        blocks.tap_skews(data, 0.35, edges + [1.9e-9], "tap_r", True)
    del data["tap_f"]
    with pytest.raises(measure.MeasureError, match="tap_f"):
        blocks.tap_skews(data, 0.35, edges, "tap_f", False)


def test_sampled_levels_read_after_each_clock_edge():
    data, _, edges, period = sampler_waves()
    # qr rises 50 ps after the second edge, so only the second reads high
    assert blocks.sampled_levels(data, 0.35, period, edges, "qr") == [0, 1]
    data["qr"] = 0.7 - data["qr"]
    assert blocks.sampled_levels(data, 0.35, period, edges, "qr") == [1, 0]
    with pytest.raises(measure.MeasureError, match="ended before"):
        blocks.sampled_levels(data, 0.35, period, edges + [1.9e-9], "qr")
    del data["qr"]
    with pytest.raises(measure.MeasureError, match="qr"):
        blocks.sampled_levels(data, 0.35, period, edges, "qr")


def sense_waves(settles, period=400 * PS, stuck_at=None):
    """Sampler clock rising 10 ps after each clock tap edge; sd falling to 0 V over 20 ps
    from the clock's rise plus each settle time, or stopping at stuck_at volts."""
    time = np.arange(0.0, 2e-9, 0.5 * PS)
    edges = [0.3e-9, 0.3e-9 + period]
    sd = np.full_like(time, 0.7)
    for edge, settle in zip(edges, settles):
        start = edge + 10 * PS + settle
        low = 0.0 if stuck_at is None else stuck_at
        during = (time >= start) & (time < edge + 10 * PS + period / 2)
        sd[during] = np.maximum(low, 0.7 - 0.7 * (time[during] - start) / (20 * PS))
    data = {"time": time, "aux_c": square(time, [edge + 10 * PS for edge in edges], period / 2, edge=2 * PS),
            "xsr.sd": sd, "xsr.sr": np.full_like(time, 0.7)}
    return data, edges, period


def test_resolution_times_known_answer_both_orders():
    # sd reaches 0.14 V, 80% of 0.7 V below sr, 16 ps after it starts to fall
    data, edges, period = sense_waves([30 * PS, 90 * PS])
    times = blocks.resolution_times(data, 0.7, edges, period, "aux_c", ("xsr.sd", "xsr.sr"))
    assert np.array(times) / PS == pytest.approx([46.0, 106.0], abs=0.6)
    data, edges, period = sense_waves([90 * PS, 30 * PS])
    times = blocks.resolution_times(data, 0.7, edges, period, "aux_c", ("xsr.sd", "xsr.sr"))
    assert np.array(times) / PS == pytest.approx([106.0, 46.0], abs=0.6)


def test_resolution_times_unresolved_or_late_fails():
    # sense nodes that stop 0.4 V apart, as the sampler did with a tap falling after the clock
    data, edges, period = sense_waves([30 * PS, 30 * PS], stuck_at=0.3)
    with pytest.raises(measure.MeasureError, match="came only 400 mV apart"):
        blocks.resolution_times(data, 0.7, edges, period, "aux_c", ("xsr.sd", "xsr.sr"))
    # a decision that comes only after the clock has fallen
    data, edges, period = sense_waves([30 * PS, 195 * PS])
    with pytest.raises(measure.MeasureError, match="apart"):
        blocks.resolution_times(data, 0.7, edges, period, "aux_c", ("xsr.sd", "xsr.sr"))
    data, edges, period = sense_waves([30 * PS, 30 * PS])
    with pytest.raises(measure.MeasureError, match="no single sampler clock edge"):
        blocks.resolution_times(data, 0.7, edges + [1.8e-9], period, "aux_c", ("xsr.sd", "xsr.sr"))
    del data["xsr.sr"]
    with pytest.raises(measure.MeasureError, match="xsr.sr"):
        blocks.resolution_times(data, 0.7, edges, period, "aux_c", ("xsr.sd", "xsr.sr"))


def test_decks_name_every_saved_node(tmp_path):
    hier = Path("ip/hier")
    body, saved = blocks.line_deck_body(hier, 0.7, blocks.line_plan(500 * PS), 32e-9, 250 * PS, [35.0])
    assert "option temp=35.0" in body and "ldv_line" in body
    assert all(f"v({name})" in body for name in saved)
    loads = [(0.5 + 0.01 * tap) * 1e-15 for tap in range(9)]
    body, saved, stop, tap0 = blocks.detector_deck_body(hier, 0.7, 500 * PS, [0.0, 2 * PS], loads,
                                                        output="linear_run.txt")
    assert len(tap0) == 2 and stop > tap0[-1] + 500 * PS
    assert all(f"v({name})" in body for name in saved)
    assert "wrdata linear_run.txt" in body
    # each tap buffer carries its own tap's load
    for tap in (0, 4, 6, 8):
        assert f"cout{tap} out{tap} 0 {loads[tap]:.4e}" in body
    body, saved, stop, clocks = blocks.sampler_deck_body(0.7, 500 * PS, blocks.sampler_skews(), loads)
    assert len(clocks) == len(blocks.sampler_skews())
    assert all(f"v({name})" in body for name in saved)
    # each tap is driven by a line stage, loaded by the next and by its tap buffer's load
    for name, tap in (("c", 1), ("r", 2), ("f", 4), ("q", 6)):
        assert f"cout{name} out_{name} 0 {loads[tap]:.4e}" in body
        assert f"cpout{name} pout_{name} 0 {loads[tap - 1]:.4e}" in body
        assert f"xst{name} vdd 0 prev_{name} tap_{name} vsn vsp vdd 0 0 0 vdd ldv_stage" in body
        assert f"xsn{name} vdd 0 tap_{name} next_{name} vsn vsp vdd 0 0 0 vdd ldv_stage" in body
    assert "xdac vdd 0 vbn vdd 0 0 0 0 0 0 0 vdd vsn vsp ldv_dac" in body
    assert body.count("DFFHQNx1_ASAP7_75t_R") == 3
    # one period past the last source clock, so the last case is read after two stages
    assert math.isclose(stop, clocks[-1] + 1000 * PS, abs_tol=1e-15)


def test_comparator_ratio_known_answer():
    rng = np.random.default_rng(3)
    v1 = rng.normal(0, 5e-3, 60)
    v2 = rng.normal(0, 20e-3, 60)
    bits = (v1 + 0.4 * v2 > 0).astype(int)
    ratio, misses, _ = blocks.comparator_ratio(v1, v2, bits)
    assert misses == 0
    assert ratio == pytest.approx(0.4, abs=0.05)
    # a factor of 2 either way misreads bits
    assert np.sum((v1 + 0.8 * v2 > 0) != bits) > 0 and np.sum((v1 + 0.2 * v2 > 0) != bits) > 0


@pytest.mark.parametrize("offset", [3e-3, -3e-3])
def test_comparator_ratio_with_an_offset(offset):
    # the comparator's own offset of 3 mV either way leaves the weight where it was
    rng = np.random.default_rng(6)
    v1 = rng.normal(0, 5e-3, 400)
    v2 = rng.normal(0, 20e-3, 400)
    bits = (v1 + 0.4 * v2 + offset > 0).astype(int)
    ratio, misses, (low, high) = blocks.comparator_ratio(v1, v2, bits)
    assert low < 0.4 < high
    assert misses == 0
    assert ratio == pytest.approx(0.4, abs=0.05)
    with pytest.raises(measure.MeasureError, match="0 or 1"):
        blocks.comparator_ratio(v1, v2, bits * 2)


def test_comparator_ratio_fails_on_noise_or_no_limit():
    rng = np.random.default_rng(4)
    v1 = rng.normal(0, 5e-3, 60)
    v2 = rng.normal(0, 20e-3, 60)
    with pytest.raises(measure.MeasureError, match="misread"):
        blocks.comparator_ratio(v1, v2, rng.integers(0, 2, 60))
    # every bit follows v2 alone, so no upper limit
    with pytest.raises(measure.MeasureError, match="upper limit"):
        blocks.comparator_ratio([1e-3, -1e-3, 1e-3, -1e-3], [1.0, 1.0, -1.0, -1.0], [1, 1, 0, 0])
    # every bit follows v1 alone, so no lower limit
    with pytest.raises(measure.MeasureError, match="lower limit"):
        blocks.comparator_ratio([1.0, -1.0, 1.0, -1.0], [1e-3, 1e-3, -1e-3, -1e-3], [1, 0, 1, 0])
    with pytest.raises(measure.MeasureError):
        blocks.comparator_ratio([0.0] * 3, [0.0] * 3, [0] * 3)


def test_band_plan_runs_without_a_break_and_holds_each_code():
    edges = blocks.band_plan(500e-12, 9, [100, 118, 134], settle=2e-9, average=4)
    # 2 ns is four periods, then four averaged edges a code
    assert [edge.code for edge in edges] == [100] * 8 + [118] * 8 + [134] * 8
    gaps = np.diff([edge.time for edge in edges])
    assert np.allclose(gaps, 500e-12, rtol=0, atol=1e-15)
    # a settle that is not a whole number of periods rounds up
    assert len(blocks.band_plan(417e-12, 2, [50], settle=2e-9, average=4)) == 5 + 4
    with pytest.raises(measure.MeasureError):
        blocks.band_plan(500e-12, 9, [100, 100])
    with pytest.raises(measure.MeasureError):
        blocks.band_plan(500e-12, 9, [100], average=1)


def test_band_delays_take_the_last_edges_of_each_code():
    edges = blocks.band_plan(500e-12, 9, [100, 118], settle=1e-9, average=2)
    delays = [(0.0, d * 1e-12) for d in (530, 520, 512, 510, 505, 501, 499, 500)]
    rows = blocks.band_delays(edges, delays, average=2)
    assert rows[0][0] == 100 and rows[0][1] == pytest.approx(511.0e-12, abs=0.01e-12)
    assert rows[1][0] == 118 and rows[1][1] == pytest.approx(499.5e-12, abs=0.01e-12)
    with pytest.raises(measure.MeasureError):
        blocks.band_delays(edges, delays[:-1], average=2)


def test_band_levels_average_the_last_periods_of_each_code():
    edges = blocks.band_plan(500e-12, 9, [100, 118], settle=1e-9, average=2)
    time = np.arange(0.0, 4.5e-9, 10e-12)
    # the node steps from 0.30 to 0.40 V halfway through the second code's settle
    node = np.where(time < edges[4].time + 250e-12, 0.30, 0.40)
    node = node + np.where(time < edges[2].time - 20e-12, 0.05, 0.0)
    levels = blocks.band_levels({"time": time, "vsn": node}, edges, ["vsn"], 500e-12, average=2)
    assert levels[100]["vsn"] == pytest.approx(0.30, abs=1e-9)
    assert levels[118]["vsn"] == pytest.approx(0.40, abs=1e-9)
    # the mean is weighted by time: points crowded on a 0.50 V spike late in the first
    # code's window add only their span
    spike = edges[3].time + 300e-12
    crowded = np.sort(np.concatenate((time, spike + np.arange(1, 41) * 0.1e-12)))
    level = np.interp(crowded, time, node)
    level[(crowded > spike) & (crowded < spike + 4.05e-12)] = 0.50
    levels = blocks.band_levels({"time": crowded, "vsn": level}, edges, ["vsn"], 500e-12, average=2)
    assert levels[100]["vsn"] == pytest.approx(0.30, abs=0.002)
    with pytest.raises(measure.MeasureError):
        blocks.band_levels({"time": time[:150], "vsn": node[:150]}, edges, ["vsn"], 500e-12, average=2)


class SlopedLine:
    """D falling 1 ps a code from a start that grows 100 ps a band."""

    def delay(self, band, codes):
        return (400e-12 + 100e-12 * band) - 1e-12 * np.asarray(codes, dtype=float)


def test_lock_and_preset_on_a_known_line():
    # band 2: D = 600 ps - code ps, so D = 500 ps at 100 and 508 ps at 92
    lock_code, preset = blocks.lock_and_preset(SlopedLine(), 2, 500e-12, 8e-12)
    assert lock_code == pytest.approx(100.0, abs=0.01)
    assert preset == 92
    # a preset 8.5 ps late falls between codes and takes the later one's floor
    assert blocks.lock_and_preset(SlopedLine(), 2, 500e-12, 8.5e-12)[1] == 91


def test_lock_and_preset_points_at_the_next_band():
    # band 5 is 645 ps at its fastest code, band 0 at most 400 ps
    assert blocks.lock_and_preset(SlopedLine(), 5, 500e-12, 8e-12) == "lower"
    assert blocks.lock_and_preset(SlopedLine(), 0, 500e-12, 8e-12) == "higher"


def test_band_codes_bracket_preset_and_lock():
    assert blocks.band_codes((100.4, 92)) == [88, 100, 116]
    assert blocks.band_codes("lower") == [191, 223, 255]
    assert blocks.band_codes("higher") == [0, 32, 64]
    # near the DAC's end the codes still span three distinct values
    assert blocks.band_codes((250.0, 246)) == [242, 250, 255]
    assert len(set(blocks.band_codes((254.6, 253)))) == 3


def test_line_params_serve_the_line_without_the_detector():
    from model.line import Line
    rows = [(8, 0, 620 * PS), (8, 128, 560 * PS), (8, 255, 500 * PS)]
    line = blocks.LineParams("ss_cold", rows, 0.47 * PS, 700 * PS, 1.5, -0.8, 1e-4, 5.4 * PS, 4.9 * PS,
                             "detector: the bits set no upper limit on the weight of integrator 2")
    moved = line.replace(line_points=rows[:2])
    assert moved.line_points == rows[:2] and line.line_points == rows
    assert Line(line).delay(8, 128.0) == pytest.approx(560 * PS, abs=1e-15)
    assert Line(line).lag_weight(500 * PS) == pytest.approx(1 - math.exp(-500 / 700))
    error = blocks.DetectorModelError("no fit", fit="regression")
    assert isinstance(error, measure.MeasureError) and error.fit == "regression"


class FakeRegression:
    tau = 3.9 * PS
    tau_error = 0.02 * PS


def fake_blocks(monkeypatch, samplers_error=None, detector_error=None):
    """measure_params with every simulation replaced by a known answer or a failure."""
    rows = [(8, 0, 620 * PS), (8, 128, 560 * PS), (8, 255, 500 * PS)]
    monkeypatch.setattr(blocks, "measure_line_points", lambda run, period: dict(
        rows=rows, points={(8, 128): 560 * PS}, heat=30e-6))
    monkeypatch.setattr(blocks, "measure_line_step", lambda run, period: dict(
        change=-8 * PS, gain=0.5 * PS, kick=1.5, lag=600 * PS, supply=-0.3))
    monkeypatch.setattr(blocks, "measure_loads", lambda run: [0.67e-15] * 8 + [0.45e-15])
    monkeypatch.setattr(blocks, "measure_dtc", lambda run: 3.6 * PS)

    def samplers(run, period, loads):
        if samplers_error is not None:
            raise samplers_error
        return -4.6 * PS

    def detector(run, period, step, loads):
        if detector_error is not None:
            raise detector_error
        return FakeRegression()

    monkeypatch.setattr(blocks, "measure_samplers", samplers)
    monkeypatch.setattr(blocks, "measure_detector", detector)

    class Run:
        params = {"lock_mhz": 2400, "vdd": 0.665}
        settings = {"name": "ss", "temp": 125}
    return Run()


def test_model_inputs_that_fail_leave_the_line_for_the_loop(monkeypatch):
    print("samplers with no threshold and a detector the model does not fit")
    run = fake_blocks(monkeypatch, samplers_error=measure.MeasureError("the sampler deck reads 0 at every lead"),
                      detector_error=blocks.DetectorModelError("no clip to fit", FakeRegression()))
    line, dtc, loads = blocks.measure_params(run, unfitted_detector=True)
    assert isinstance(line, blocks.LineParams)
    assert line.tau_v == pytest.approx(3.9 * PS) and line.dac_lag == pytest.approx(600 * PS)
    assert "detector: no clip to fit" in line.model_failure and "samplers: the sampler deck" in line.model_failure
    # the samplers alone take the model away too, with the detector's own step
    run = fake_blocks(monkeypatch, samplers_error=measure.MeasureError("no threshold"))
    line, _, _ = blocks.measure_params(run, unfitted_detector=True)
    assert isinstance(line, blocks.LineParams) and line.model_failure == "samplers: no threshold"
    assert line.tau_v == pytest.approx(3.9 * PS)


def test_model_inputs_that_fail_stop_the_blocks_bench(monkeypatch):
    print("the blocks bench, and any simulation that fails, still stop")
    run = fake_blocks(monkeypatch, samplers_error=measure.MeasureError("no threshold"))
    with pytest.raises(measure.MeasureError, match="samplers"):
        blocks.measure_params(run)
    run = fake_blocks(monkeypatch, samplers_error=spice.SimError("the sampler deck stopped"))
    with pytest.raises(measure.MeasureError, match="sampler deck stopped"):
        blocks.measure_params(run, unfitted_detector=True)

class DeckRun:
    """Enough of a bench run for detector_run, with no simulator behind it."""

    def __init__(self, folder):
        self.folder = folder
        self.hier = folder
        self.params = {"vdd": 0.7}

    def deck(self, name, body, title, kit_cells=()):
        path = self.folder / f"{name}.sp"
        path.write_text(f"{title}\n{body}")
        return path


@pytest.mark.parametrize("log, written", [("", False), ("final_time = 1e-9\n", False), (None, False),
                                          (None, True)])
def test_detector_run_that_stops_or_cannot_be_read_is_a_simulation_failure(monkeypatch, tmp_path, log, written):
    period = 500 * PS
    plan = blocks.saturation_plan(4 * PS)
    _, saved, stop, _ = blocks.detector_deck_body(tmp_path, 0.7, period, plan, [0.6e-15] * 9,
                                                  output="detector_saturation_run.txt")
    if log is None:
        log = f"final_time = {stop:.6e}\n"
    if written:
        # the run's file holds its time points up to half its stop time only
        rows = [" ".join([f"{time:.6e}", "0"] * len(saved)) for time in np.linspace(0, stop / 2, 50)]
        (tmp_path / "detector_saturation_run.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(blocks.spice, "run", lambda deck, niceness=0: log)
    print(f"log {log.strip() or 'empty'}, output {'cut short' if written else 'missing'}")
    with pytest.raises(spice.SimError, match="detector saturation deck"):
        blocks.detector_run(DeckRun(tmp_path), period, plan, [0.6e-15] * 9, "detector_saturation", "Deck")

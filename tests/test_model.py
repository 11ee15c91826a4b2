"""Phase-domain model tests"""
import json
import math

import numpy as np
import pytest

from model import compare, deserializer, detector, gain, line, noise, params, samplers
from model.detector import Detector
from model.line import Line, LineState

try:
    from model import figures, loop
    from model.logic import Logic
    LOGIC = None
except ImportError as error:
    LOGIC = f"the logic model is not there yet ({error})"

needs_logic = pytest.mark.skipif(LOGIC is not None, reason=LOGIC or "")

PS = 1e-12
TAU_V = 4 * PS
# the DTC deck's step, unlike the detector's own
VERNIER_STEP = 3 * PS


def plausible_points(gain_scale=1.0, curve=2e-17):
    """Made-up line: D at mid code from 420 to 630 ps over the bands, 0.5 to 0.75 ps a code."""
    points = []
    for band in range(16):
        step = (0.5 + 0.25 * band / 15) * PS * gain_scale
        middle = (420 + 14 * band) * PS
        for code in (0, 64, 128, 192, 255):
            points.append((band, code, middle - step * (code - 128) + curve * (code - 128) ** 2))
    return points


def plausible(**changes):
    values = dict(corner="tt", vdd=0.7, temperature=25.0, line_points=plausible_points(),
                  dac_gain=0.6 * PS, dac_lag=1e-9, supply_sensitivity=-1.2,
                  temperature_sensitivity=1.0e-3, tau_v=TAU_V, vernier_step=VERNIER_STEP,
                  detector_offset=0.0, integrator_saturation=[4 * TAU_V, 16 * TAU_V], sampler_offset=0.0,
                  input_frequency=[1.6e9, 2.4e9])
    values.update(changes)
    return params.BlockParams(**values)


# Parameters

def test_params_round_trip(tmp_path):
    original = plausible()
    path = tmp_path / "tt.json"
    params.save(original, path)
    assert params.load(path) == original


def test_params_leak_and_unclipped_integrator_round_trip(tmp_path):
    original = plausible(integrator_saturation=[None, 16 * TAU_V], integrator_leak=0.03)
    path = tmp_path / "tt.json"
    params.save(original, path)
    again = params.load(path)
    assert again == original
    unit = Detector.from_params(again)
    assert unit.leak == 0.03 and unit.saturation == (np.inf, 16 * TAU_V)


def test_params_pump_gains_round_trip_and_default(tmp_path):
    original = plausible(integrator_saturation=[None, 16 * TAU_V], integrator_leak=0.03, pump_gains=[1.04, 0.96])
    path = tmp_path / "ff.json"
    params.save(original, path)
    again = params.load(path)
    assert again == original
    assert Detector.from_params(again).pump_gains == (1.04, 0.96)
    # a file written before the gains had a key reads a symmetric pump
    data = original.to_dict()
    del data["pump_gains"]
    path.write_text(json.dumps(data))
    assert Detector.from_params(params.load(path)).pump_gains == (1.0, 1.0)


def test_params_without_the_dtc_step_read_it_from_tau_v(tmp_path):
    # files written before the DTC step had its own key held it as tau_v
    data = plausible().to_dict()
    del data["vernier_step"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    loaded = params.load(path)
    assert loaded.vernier_step == loaded.tau_v == TAU_V
    # a file that lacks both still fails on tau_v
    del data["tau_v"]
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParamsError, match="tau_v"):
        params.load(path)


@pytest.mark.parametrize("change", ["drop", "add"])
def test_params_missing_or_unknown_key(tmp_path, change):
    data = plausible().to_dict()
    if change == "drop":
        del data["tau_v"]
    else:
        data["tau_w"] = 4e-12
    path = tmp_path / "bad.json"
    path.write_text(json.dumps(data))
    with pytest.raises(params.ParamsError, match="tau_v" if change == "drop" else "tau_w"):
        params.load(path)


def test_params_garbled_or_absent(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text('{"corner": "tt", ')
    with pytest.raises(params.ParamsError):
        params.load(path)
    with pytest.raises(params.ParamsError):
        params.load(tmp_path / "absent.json")


@pytest.mark.parametrize("change", [dict(tau_v=-4e-12), dict(dac_gain=float("nan")),
                                    dict(vernier_step=0.0), dict(vernier_step=float("inf")),
                                    dict(line_points=[(0, 0, 500e-12)]),
                                    dict(line_points=[(16, 0, 5e-10), (16, 255, 4e-10)]),
                                    dict(input_frequency=[2.4e9, 1.6e9]),
                                    dict(integrator_saturation=[1e-11]),
                                    dict(integrator_saturation=[1e-11, None, 1e-10]),
                                    dict(integrator_saturation=[1e-11, -1e-10]),
                                    dict(integrator_leak=-0.01), dict(integrator_leak=1.0),
                                    dict(integrator_leak=float("nan")),
                                    dict(pump_gains=[1.0]), dict(pump_gains=[1.0, 0.0]),
                                    dict(pump_gains=[1.0, float("nan")]), dict(pump_gains=[True, 1.0])])
def test_params_bad_value(change):
    with pytest.raises(params.ParamsError):
        plausible(**change)


# Line

def test_line_linear_band():
    points = [(3, 0, 600 * PS), (3, 255, 600 * PS - 255 * 0.5 * PS)]
    model = Line(plausible(line_points=points))
    assert model.delay(3, 100.0) / PS == pytest.approx(550.0, abs=1e-6)
    assert model.dac_gain(3, 10.0) / PS == pytest.approx(0.5, abs=1e-9)
    assert model.codes_for(3, 550 * PS) == pytest.approx(100.0, abs=1e-6)


def test_line_from_points_alone():
    points = [(3, 0, 600 * PS), (3, 255, 600 * PS - 255 * 0.5 * PS), (4, 0, 700 * PS), (4, 255, 500 * PS)]
    model = Line.from_points(points)
    assert model.delay(3, 100.0) / PS == pytest.approx(550.0, abs=1e-6)
    assert model.delay(4, 255.0) / PS == pytest.approx(500.0, abs=1e-6)
    with pytest.raises(line.LineError):
        Line.from_points([(3, 0, 600 * PS)])


def test_line_quadratic_band():
    model = Line(plausible())
    code = 40.0
    want = (420 + 14 * 5) - (0.5 + 0.25 * 5 / 15) * (code - 128) + 2e-5 * (code - 128) ** 2
    assert model.delay(5, code) / PS == pytest.approx(want, abs=1e-6)
    assert model.delay(5, np.array([code]))[0] / PS == pytest.approx(want, abs=1e-6)
    slope = (0.5 + 0.25 * 5 / 15) - 2 * 2e-5 * (code - 128)
    assert model.dac_gain(5, code) / PS == pytest.approx(slope, abs=1e-6)


def test_line_outside_measured():
    points = [(3, 0, 600 * PS), (3, 255, 480 * PS)]
    model = Line(plausible(line_points=points))
    with pytest.raises(line.LineError, match="band 4"):
        model.delay(4, 10.0)
    with pytest.raises(line.LineError):
        model.delay(3, 256.0)
    with pytest.raises(line.LineError):
        model.codes_for(3, 700 * PS)
    with pytest.raises(line.LineError, match="one measured code"):
        Line(plausible(line_points=[(3, 0, 600 * PS), (3, 0, 601 * PS)]))


def test_line_shifts_and_lag():
    model = Line(plausible())
    base = model.delay(8, 128.0)
    # a 2% supply drop at -1.2 / V lengthens D by 1.68%
    assert model.shifted(base, supply_change=-0.014) / base == pytest.approx(1.0168, abs=1e-9)
    assert model.shifted(base, temperature_change=10.0) / base == pytest.approx(1.01, abs=1e-9)
    assert model.lag_weight(1e-9) == pytest.approx(1 - math.exp(-1), abs=1e-12)

    state = LineState(model, 8, 128, 1e-9)
    state.step(8, 129)
    assert state.code == pytest.approx(128 + 1 - math.exp(-1), abs=1e-12)
    state.move(drift=20 * PS)
    assert (state.delay() - model.delay(8, state.code)) / PS == pytest.approx(20.0, abs=1e-6)


# Detector

@pytest.mark.parametrize("ratio", [-0.9, -0.75, -0.5, -0.25, 0.0, 0.25, 0.5, 0.75, 0.9])
def test_detector_density_linear(ratio):
    unit = Detector(TAU_V, 0.0, (4 * TAU_V, 16 * TAU_V))
    bits = unit.run(np.full(4096, ratio * TAU_V))
    # ones come more often when tap 8 is late
    assert detector.density(bits[64:]) == pytest.approx((1 + ratio) / 2, abs=0.005)


@pytest.mark.parametrize("ratio, want", [(1.25, 1), (-1.25, 0), (2.0, 1), (-3.0, 0)])
def test_detector_saturates(ratio, want):
    unit = Detector(TAU_V, 0.0, (4 * TAU_V, 16 * TAU_V))
    bits = unit.run(np.full(512, ratio * TAU_V))
    assert np.all(bits[64:] == want)
    assert abs(unit.first) == pytest.approx(4 * TAU_V)
    assert abs(unit.second) == pytest.approx(16 * TAU_V)


def test_detector_offset_and_reset():
    unit = Detector(TAU_V, 1 * PS, (4 * TAU_V, 16 * TAU_V))
    assert detector.density(unit.run(np.zeros(4096))[64:]) == pytest.approx(0.625, abs=0.005)
    unit.run(np.full(64, 2 * TAU_V))
    unit.step(0.0, reset=True)
    assert unit.first == 0.0 and unit.second == 0.0
    bits = unit.run(np.zeros(8), reset=np.ones(8, dtype=bool))
    assert bits.sum() == 4


def test_detector_shapes_in_second_order():
    # a sinc2 over 16 bits reads a small dT within a few counts of 256
    unit = Detector(TAU_V, 0.0, (4 * TAU_V, 16 * TAU_V))
    bits = unit.run(np.full(2048, 0.3 * TAU_V))[64:]
    weights = gain.sinc2_weights()
    words = [np.dot(weights, bits[i:i + 32][::-1]) for i in range(0, bits.size - 32, 16)]
    assert np.abs(np.array(words) - 256 * 0.65).max() < 6


def test_paired_difference():
    period = 500 * PS
    assert detector.paired_difference(510 * PS, period) / PS == pytest.approx(10.0, abs=1e-6)
    assert detector.paired_difference(450 * PS, period) / PS == pytest.approx(-50.0, abs=1e-6)
    assert detector.paired_difference(990 * PS, period) / PS == pytest.approx(490.0, abs=1e-6)
    # past 2T the pairing aliases, and 3T reads as lock
    assert detector.paired_difference(1010 * PS, period) / PS == pytest.approx(-490.0, abs=1e-6)
    assert detector.paired_difference(1503 * PS, period) / PS == pytest.approx(3.0, abs=1e-6)
    with pytest.raises(detector.DetectorError):
        detector.paired_difference(0.0, period)


def test_detector_leak_known_answer():
    # held saturated, integrator 1 keeps 0.9 of its state and adds the same pulse each
    # cycle, so it follows pulse (1 - 0.9^n) / 0.1 toward ten pulses
    unit = Detector(TAU_V, 0.0, (None, 16 * TAU_V), leak=0.1)
    pulse = 2 * TAU_V - TAU_V
    firsts = []
    for _ in range(40):
        assert unit.step(2 * TAU_V) == 1
        firsts.append(unit.first)
    # the first cycle's pulse follows the reset's bit of 0, which adds tau_v
    expected = [3 * TAU_V]
    for _ in range(39):
        expected.append(0.9 * expected[-1] + pulse)
    assert np.array(firsts) / PS == pytest.approx(np.array(expected) / PS, rel=1e-12)
    assert firsts[-1] / PS == pytest.approx(10 * pulse / PS, rel=0.02)
    assert unit.second == pytest.approx(16 * TAU_V)


def test_detector_leak_holds_a_level_either_way():
    # without a leak integrator 1 rises by a pulse each cycle and never turns; with a
    # leak of 0.05 it settles at a pulse of tau_v over the leak, on either side
    plain = Detector(TAU_V, 0.0, (None, None))
    leaky = Detector(TAU_V, 0.0, (None, None), leak=0.05)
    plain.run(np.full(100, 2 * TAU_V))
    # the first pulse follows the reset bit of 0 and adds 3 tau_v
    assert plain.first / PS == pytest.approx(102 * TAU_V / PS, rel=1e-9)
    leaky.run(np.full(400, 2 * TAU_V))
    assert leaky.first / PS == pytest.approx(20 * TAU_V / PS, rel=1e-3)
    leaky.run(np.full(400, -2 * TAU_V))
    assert leaky.first / PS == pytest.approx(-20 * TAU_V / PS, rel=1e-3)


@pytest.mark.parametrize("gains", [(1.2, 0.7), (0.7, 1.2)])
def test_detector_pump_gains_known_answer(gains):
    # the gains scale a pulse by its sign only in a cycle whose last two bits are equal
    unit = Detector(TAU_V, 0.0, (None, None), pump_gains=gains)
    up, down = gains
    steps = [(2 * TAU_V, 3 * TAU_V), (2 * TAU_V, TAU_V), (2 * TAU_V, up * TAU_V), (-2 * TAU_V, -down * 3 * TAU_V)]
    expected = 0.0
    for difference, pulse in steps:
        unit.step(difference)
        expected += pulse
        assert unit.first / PS == pytest.approx(expected / PS, rel=1e-12)


def test_detector_pump_gains_of_one_change_nothing():
    plan = np.concatenate((np.full(30, 2 * TAU_V), np.full(30, -0.5 * TAU_V), np.full(60, 0.3 * TAU_V)))
    plain = Detector(TAU_V, 0.1 * PS, (None, 16 * TAU_V), leak=0.03).run(plan)
    unit = Detector(TAU_V, 0.1 * PS, (None, 16 * TAU_V), leak=0.03, pump_gains=(1.0, 1.0)).run(plan)
    assert np.array_equal(plain, unit)
    # unequal gains recover from the same saturation in another cycle
    uneven = Detector(TAU_V, 0.1 * PS, (None, 16 * TAU_V), leak=0.03, pump_gains=(1.3, 0.7)).run(plan)
    assert np.nonzero(uneven[30:] == 0)[0][0] != np.nonzero(plain[30:] == 0)[0][0]


@pytest.mark.parametrize("gains", [(1.0, 0.0), (-1.0, 1.0), (1.0,), (1.0, float("nan")), (1.0, float("inf"))])
def test_detector_pump_gains_garbled(gains):
    with pytest.raises(detector.DetectorError):
        Detector(TAU_V, pump_gains=gains)


@pytest.mark.parametrize("leak", [-0.01, 1.0, 1.5])
def test_detector_leak_out_of_range(leak):
    with pytest.raises(detector.DetectorError):
        Detector(TAU_V, leak=leak)


def test_detector_garbled():
    unit = Detector(TAU_V)
    with pytest.raises(detector.DetectorError):
        unit.run([0.0, float("nan")])
    with pytest.raises(detector.DetectorError):
        detector.density([])
    with pytest.raises(detector.DetectorError):
        Detector(0.0)


# Deserializer

def test_deserializer_packing():
    assert deserializer.pack([1, 0, 0, 0]) == 1
    assert deserializer.pack([0, 0, 0, 1]) == 8
    assert deserializer.unpack(0b0110) == [0, 1, 1, 0]
    with pytest.raises(deserializer.DeserializerError):
        deserializer.pack([1, 0, 2, 0])
    with pytest.raises(deserializer.DeserializerError):
        deserializer.pack([1, 0, 0])
    with pytest.raises(deserializer.DeserializerError):
        deserializer.unpack(16)


@needs_logic
def test_deserializer_matches_logic():
    # the logic keeps its newest bit at history bit 0
    logic = Logic()
    logic.step(deserializer.pack([0, 0, 0, 1]), 0, 0, 1)
    assert logic.history & 0xF == 0b0001
    logic.step(deserializer.pack([1, 0, 0, 0]), 0, 0, 1)
    assert logic.history & 0xF == 0b1000


def word_of(bits):
    """History nibble of a word given oldest decision first, as the logic keeps it (newest at bit 0)."""
    return sum(bit << (3 - index) for index, bit in enumerate(bits))


@needs_logic
def test_handover_known_words():
    # the first word carries the two alternating decisions of the held detector
    unit = loop.Handover()
    assert unit.push([1, 1, 1, 1]) == deserializer.pack([1, 0, 1, 1])
    assert unit.push([0, 0, 0, 0]) == deserializer.pack([1, 1, 0, 0])
    assert unit.push([1, 0, 0, 1]) == deserializer.pack([0, 0, 1, 0])
    # a held word stands for one edge, and the step's own decisions still carry on
    unit.hold(0b0110)
    assert unit.push([1, 1, 0, 1]) == 0b0110
    assert unit.push([0, 0, 0, 0]) == deserializer.pack([0, 1, 0, 0])
    # one carried decision, and none
    assert loop.Handover(held=1).push([1, 1, 1, 1]) == deserializer.pack([0, 1, 1, 1])
    assert loop.Handover(held=0).push([1, 0, 0, 0]) == deserializer.pack([1, 0, 0, 0])


@needs_logic
def test_handover_loses_the_newest_decision_to_a_rising_reset():
    # Kept: a reset raised on an edge leaves the two decisions carried into the next word
    model = Detector(TAU_V)
    unit = loop.Handover(lose_at_reset=False)
    unit.edge(0, model)
    unit.push([0, 0, 0, 0])
    unit.edge(1, model)
    assert unit.push([1, 0, 1, 0]) == deserializer.pack([0, 0, 1, 0])

    # Lost: the newest becomes the reset decision after the one before it, and the
    # detector's feedback goes on from there
    model = Detector(TAU_V)
    unit = loop.Handover(lose_at_reset=True)
    unit.edge(0, model)
    bits = [model.step(-5 * TAU_V) for _ in range(4)]
    assert bits == [0, 0, 0, 0]
    unit.push(bits)
    unit.edge(1, model)
    assert (model.bit, model.previous) == (1, 0)
    assert unit.push([model.step(0.0, reset=True) for _ in range(4)]) == deserializer.pack([0, 1, 0, 1])

    # Only a rising det_rst loses a decision, and a held one is no rise
    unit.edge(1, model)
    assert unit.push([1, 1, 1, 1]) == deserializer.pack([0, 1, 1, 1])
    unit.edge(0, model)
    assert unit.push([0, 0, 0, 0]) == deserializer.pack([1, 1, 0, 0])


@needs_logic
def test_handover_edge_rejects_garbled_input():
    unit = loop.Handover(lose_at_reset=True)
    with pytest.raises(loop.LoopError):
        unit.edge(2, Detector(TAU_V))
    unit.edge(0, Detector(TAU_V))
    with pytest.raises(loop.LoopError):
        unit.edge(1, Detector(TAU_V))


@needs_logic
@pytest.mark.parametrize("held, bits, word", [(4, None, None), (-1, None, None), (2, [1, 0, 1], None),
                                              (2, [1, 0, 2, 0], None), (2, None, 16)])
def test_handover_garbled(held, bits, word):
    with pytest.raises((loop.LoopError, deserializer.DeserializerError)):
        unit = loop.Handover(held)
        if bits is not None:
            unit.push(bits)
        if word is not None:
            unit.hold(word)


class ScriptedDetector:
    """Stand-in detector that gives a fixed sequence of decisions and records its resets."""

    def __init__(self, bits):
        self.bits = list(bits)
        self.resets = []

    def step(self, difference, reset=False):
        self.resets.append(reset)
        return self.bits[len(self.resets) - 1]


@needs_logic
def test_loop_hands_the_logic_the_decisions_before_the_newest_two():
    model_params = plausible()
    period = Line(model_params).delay(6, 120.0)
    run = loop.Loop(model_params, period, loop.preset_registers(6, 120, True, 24))
    while run.logic.state != loop.TRACK:
        run.step()
    decisions = [int(value) for value in np.random.default_rng(3).integers(0, 2, 40)]
    run.detector = ScriptedDetector(decisions)
    for step in range(10):
        run.step()
        # the word on edge k holds the last two decisions of step k - 1 and the first two of step k
        if step:
            assert run.logic.history & 15 == word_of(decisions[4 * step - 2:4 * step + 2])
    assert run.detector.resets == [False] * 40


@needs_logic
@pytest.mark.parametrize("held", [0, 1, 2, 3])
def test_loop_holds_the_detector_over_the_first_cycles(held):
    model_params = plausible()
    period = Line(model_params).delay(6, 120.0)
    run = loop.Loop(model_params, period, loop.preset_registers(6, 120, True, 24))
    while run.logic.state != loop.TRACK:
        run.step()
    run.detector = ScriptedDetector([0] * 8)
    run.step(held=held)
    run.step()
    assert run.detector.resets == [True] * held + [False] * (8 - held)


# Samplers

def test_samplers_follow_the_rule():
    period = 500 * PS
    for ratio in np.arange(0.30, 2.60, 0.005):
        s2, s4, s6 = samplers.pattern(ratio * period, period)
        assert s2 == 0
        assert ((s2, s4, s6) == (0, 0, 0)) == (ratio < 0.8)
        assert (s4 == 1) == (ratio > 4 / 3)
        assert ((s2, s4, s6) == (0, 0, 1)) == (0.8 < ratio < 4 / 3)
    assert samplers.pattern(2 * period, period) == (0, 1, 0)
    assert samplers.pattern(4.2 * period, period)[0] == 1


def test_samplers_offset():
    period = 500 * PS
    assert samplers.pattern(395 * PS, period) == (0, 0, 0)
    # the falling edge of tap 6 must come 5 ps after the clock, so 0.8 T moves by 8 ps
    assert samplers.pattern(395 * PS, period, offset=5 * PS) == (0, 0, 1)
    assert samplers.pattern(389 * PS, period, offset=5 * PS) == (0, 0, 0)
    assert samplers.decision(0, 0, 1) == "detector"
    assert samplers.decision(0, 1, 0) == "long"
    assert samplers.decision(0, 0, 0) == "short"


def test_samplers_garbled():
    with pytest.raises(samplers.SamplerError):
        samplers.pattern(0.0, 500 * PS)
    with pytest.raises(samplers.SamplerError):
        samplers.pattern(float("nan"), 500 * PS)


# Gain and bandwidth

def test_loop_gain_known():
    # tracking: sinc2 sums to 256 at 1/32 code a count; acquisition: four bits, two codes a count
    assert gain.loop_gain(256, 1 / 32, 0.5 * PS, TAU_V) == pytest.approx(0.5, abs=1e-12)
    assert gain.loop_gain(4, 2, 0.7 * PS, TAU_V) == pytest.approx(0.7, abs=1e-12)
    with pytest.raises(gain.GainError):
        gain.loop_gain(16, 1, 0.5 * PS, 0.0)


@pytest.mark.parametrize("k", [0.05, 0.1, 0.3, 0.5, 0.8])
def test_bandwidth_first_order(k):
    step = gain.step_response(k, [1.0], 1, updates=1500)
    assert gain.bandwidth(gain.impulse_response(step)) == pytest.approx(
        gain.first_order_bandwidth(k), abs=1e-9)


def test_bandwidth_first_order_values():
    # e[n+1] = (1 - K) e[n]: cos w = (1 + (1 - K)^2 - 2 K^2) / (2 (1 - K))
    assert gain.first_order_bandwidth(0.3) == pytest.approx(0.05738, abs=1e-5)
    assert gain.first_order_bandwidth(0.5) == pytest.approx(0.11503, abs=1e-5)


def test_bandwidth_delay_and_lag_widen():
    plain = gain.first_order_bandwidth(0.3)
    delayed = gain.bandwidth(gain.impulse_response(gain.step_response(0.3, [1.0], 1, latency=1)))
    lagging = gain.bandwidth(gain.impulse_response(
        gain.step_response(0.3, [1.0], 1, lag_weight=0.5)))
    assert delayed > plain and lagging > plain

    # a slow tracking gear sits near its first-order value
    ratio, k = gain.gear_bandwidth("tracking", 0.1 * PS, TAU_V, 500 * PS, 0.0)
    assert k == pytest.approx(256 * 6 / 1024 * 0.1 / 8, abs=1e-12)
    assert ratio == pytest.approx(gain.first_order_bandwidth(k), rel=0.1)


def test_update_reads_decisions_two_input_cycles_old():
    # A unit step at cycle 0, K 0.2, an update every four cycles over four equal weights.
    # Two cycles old, the first update reads cycles -2 to 1, half of them after the step,
    # and moves 0.1; the second reads 2 to 5 at -1, -1, -0.9, -0.9 and moves 0.19 more.
    assert gain.LATENCY == 2
    step = gain.step_response(0.2, np.ones(4), 4, gain.LATENCY, updates=3)
    assert step == pytest.approx([0.0, 0.1, 0.29], abs=1e-12)

    # Four cycles old, as the bandwidth figure had it, the first update reads nothing of the step
    assert gain.step_response(0.2, np.ones(4), 4, 4, updates=3) == pytest.approx([0.0, 0.0, 0.2], abs=1e-12)

    # The tracking gear's figure takes the same latency
    ratio, k = gain.gear_bandwidth("tracking", 0.5 * PS, TAU_V, 500 * PS, 0.0)
    expected = gain.bandwidth(gain.impulse_response(gain.step_response(k, gain.sinc2_weights(), 16, 2,
                                                                       updates=500)))
    old = gain.bandwidth(gain.impulse_response(gain.step_response(k, gain.sinc2_weights(), 16, 4,
                                                                  updates=500)))
    print(f"tracking bandwidth {ratio:.5f} of the update rate, {old:.5f} four cycles old")
    assert ratio == pytest.approx(expected, abs=1e-12) and ratio != pytest.approx(old, abs=1e-6)


def test_bang_bang_gear_cannot_read_a_whole_word_late():
    with pytest.raises(gain.GainError):
        gain.bang_bang_response(0.1, 0.5 * PS, TAU_V, 500 * PS, 0.0, 0.25, TAU_V / 8, latency=4)


def test_gear_reads_the_register_as_the_logic_does():
    # tracking moves error * gain / 1024 codes, gain in bits [2:0]; acquisition a quarter code
    # on one or three ones whatever its step of 1 << bits [4:3] on no or four ones
    assert gain.gear("tracking")[2] == pytest.approx(6 / 1024, abs=1e-15)
    assert gain.gear("tracking", {5: 0x8B})[2] == pytest.approx(3 / 1024, abs=1e-15)
    assert gain.gear("acquisition")[2] == 0.25
    assert gain.gear("acquisition", {5: 0x98})[2] == 0.25
    assert gain.gear("acquisition", band=7)[2] == 0.25
    assert gain.gear("acquisition", {5: 0x98}, band=8)[2] == 0.25
    assert gain.gear("tracking")[1] == 16 and gain.gear("acquisition")[1] == 4

    # reset gain 6 at 1 ps a code and tau_v 3 ps corrects a quarter of the error
    weights, _, codes = gain.gear("tracking")
    assert gain.loop_gain(weights.sum(), codes, 1.0 * PS, 3 * PS) == pytest.approx(0.25, abs=1e-12)

    # doubling the gain field doubles K
    low = gain.gear_bandwidth("tracking", 0.5 * PS, TAU_V, 500 * PS, 0.0, {5: 0x8A})[1]
    high = gain.gear_bandwidth("tracking", 0.5 * PS, TAU_V, 500 * PS, 0.0, {5: 0x8C})[1]
    assert high / low == pytest.approx(2.0, abs=1e-12)
    with pytest.raises(gain.GainError):
        gain.gear("tracking", {5: 0x88})


def test_bandwidth_fails_when_it_cannot():
    with pytest.raises(gain.GainError, match="not settled"):
        gain.bandwidth(gain.impulse_response(gain.step_response(2.5, [1.0], 1, updates=200)))
    with pytest.raises(gain.GainError):
        gain.bandwidth([])
    with pytest.raises(gain.GainError, match="DC gain"):
        gain.bandwidth([0.5, 0.2, 0.0, 0.0, 0.0, 0.0])
    with pytest.raises(gain.GainError):
        gain.gear("cruise")


# Step comparison

def test_compare_known_answer():
    times = [0.0, 1.0, 2.0]
    assert compare.step_error_pct(times, [10, 5, 2.5], times, [10, 6, 2.5], 10) == pytest.approx(10.0)


def test_compare_both_orders():
    first = ([0, 1, 2, 3], [8, 4, 2, 1])
    second = ([0, 2, 4], [8, 3, 0])
    # second at 1, 2, 3 is 5.5, 3, 1.5, so the largest gap is 1.5 of 8
    assert compare.step_error_pct(*first, *second, 8) == pytest.approx(18.75)
    assert compare.step_error_pct(*second, *first, 8) == pytest.approx(18.75)
    assert compare.step_error_pct(*first, *second, -8) == pytest.approx(18.75)


@pytest.mark.parametrize("case", [
    ([0, 1, 2], [1, 2], [0, 1, 2], [1, 2, 3], 1),
    ([], [], [0, 1], [1, 2], 1),
    ([0, 1], [1, 2], [0, 1], [1, 2], 0),
    ([0, 1], [1, float("nan")], [0, 1], [1, 2], 1),
    ([0, 1], [1, 2], [5, 6], [1, 2], 1),
    ([1, 0], [1, 2], [0, 1], [1, 2], 1),
])
def test_compare_garbled(case):
    with pytest.raises(compare.CompareError):
        compare.step_error_pct(*case)


# Noise

def test_noise_needs_a_source():
    with pytest.raises(noise.NoiseError, match="no noise source"):
        noise.rms_jitter({})


def test_noise_white_known_answer():
    density = 1e-33
    flat = (lambda f: np.full_like(f, density), lambda f: np.ones_like(f))
    total, each = noise.rms_jitter({"line": flat})
    assert total == pytest.approx(math.sqrt(density * (1e9 - 1e4)), rel=1e-3)
    both, _ = noise.rms_jitter({"line": flat, "bias": flat})
    assert both == pytest.approx(math.sqrt(2) * total, rel=1e-9)
    with pytest.raises(noise.NoiseError):
        noise.rms_jitter({"line": (lambda f: -np.ones_like(f), lambda f: np.ones_like(f))})


# Closed loop

def exact_step(model, band, code, step):
    """Period that puts a preset code exactly step late."""
    return model.delay(band, float(code)) - step


@needs_logic
def test_cold_lock_at_2ghz():
    result = loop.cold_lock(plausible(), 500 * PS, band_step=24)
    assert result.time < 1.5e-6
    assert abs(result.error) < TAU_V / 2


@needs_logic
@pytest.mark.parametrize("period", [300 * PS, 800 * PS])
def test_cold_lock_out_of_range_fails(period):
    with pytest.raises(loop.LoopError, match="calibration failure"):
        loop.cold_lock(plausible(), period, band_step=24)


@needs_logic
@pytest.mark.parametrize("sign", [1, -1])
def test_phase_step_settles(sign):
    model_params = plausible()
    period = exact_step(Line(model_params), 6, 120, sign * 2 * TAU_V)
    response = loop.phase_step(model_params, period, 6, 120, updates=24, band_step=24)
    assert response.step / PS == pytest.approx(sign * 8.0, abs=0.05)
    assert np.all(np.abs(response.errors[-8:]) < 1.5 * PS)
    # the first move reduces the error
    moved = response.errors[np.abs(response.errors - response.step) > 0.1 * PS][0]
    assert abs(moved) < abs(response.step)


@needs_logic
def test_phase_step_gain_error_shows():
    # the same step of 2 tau_v with the DAC gain doubled and halved
    runs = {}
    for scale in (0.5, 1.0, 2.0):
        model_params = plausible(line_points=plausible_points(scale))
        period = exact_step(Line(model_params), 6, 120, 2 * TAU_V)
        runs[scale] = loop.phase_step(model_params, period, 6, 120, updates=24, band_step=24)
    nominal = runs[1.0]
    for scale in (0.5, 2.0):
        other = runs[scale]
        assert other.step == pytest.approx(nominal.step, abs=0.05 * PS)
        assert compare.step_error_pct(nominal.times, nominal.errors,
                                      other.times, other.errors, nominal.step) > 20


@needs_logic
def test_phase_noise_hook():
    model_params = plausible()
    period = exact_step(Line(model_params), 6, 120, 0.0)
    quiet = loop.phase_step(model_params, period, 6, 120, updates=40, band_step=24)
    offset = np.full(40 * 16 + 400, 2 * PS)
    noisy = loop.phase_step(model_params, period, 6, 120, updates=40, band_step=24,
                            phase_noise=offset)
    # the detector reads 2 ps late, so the loop settles 2 ps early
    shift = np.mean(noisy.errors[-16:]) - np.mean(quiet.errors[-16:])
    assert shift / PS == pytest.approx(-2.0, abs=1.0)
    with pytest.raises(loop.LoopError, match="ran out"):
        loop.phase_step(model_params, period, 6, 120, updates=40, band_step=24,
                        phase_noise=offset[:100])


@needs_logic
def test_relock_after_supply_step():
    model_params = plausible()
    model = Line(model_params)
    period = model.delay(6, 120.0)
    quick = loop.relock(model_params, period, 6, 120, band_step=24)
    slow = loop.relock(model_params, period, 6, 120, band_step=24, supply_change=-0.014)
    drift = loop.relock(model_params, period, 6, 120, band_step=24, drift=20 * PS)
    assert quick.time < slow.time < 100e-9
    assert slow.time < drift.time
    assert abs(drift.error) < 5 * PS


@needs_logic
def test_relock_near_dac_end_wakes_in_the_neighbouring_band():
    # DAC 8 and 250 lie within 16 codes of an end, so standby moves them one band
    # step of 24 codes inwards in the neighbouring band, and the wake needs no band step
    model_params = plausible()
    model = Line(model_params)
    for band, code, retained in ((6, 8, (7, 32)), (6, 250, (5, 226))):
        for change in (0.014, -0.014):
            result = loop.relock(model_params, model.delay(band, float(code)), band, code, band_step=24,
                                 supply_change=change)
            print(f"band {band}, DAC {code}, supply {change:+.3f} V: retained "
                  f"{result.retained_band}/{result.retained_dac}, {result.time / 1e-9:.1f} ns, "
                  f"ending at {result.band}/{result.dac}")
            assert (result.retained_band, result.retained_dac) == retained
            assert result.band == retained[0]
            assert result.time < 100e-9

    # DAC 17, and the end bands at their outer ends, keep their codes
    for band, code in ((6, 17), (15, 3), (0, 252)):
        result = loop.relock(model_params, model.delay(band, float(code)), band, code, band_step=24)
        assert (result.retained_band, result.retained_dac) == (band, code)


@needs_logic
def test_relock_holds_whether_the_decision_after_a_rising_reset_is_kept_or_lost(monkeypatch):
    # The two slowest relock cases at tt on the committed parameters, after a 2% supply
    # rise. While the slew read the words taken around each clear, band 9 at DAC 250
    # took 35.3 ns with that decision kept and 60.0 ns with it lost.
    from ledvern.spice import ROOT

    model_params = params.load(ROOT / "tests" / "cases" / "model_params_tt.json")
    model = Line(model_params)
    step = figures.band_step_codes(model)
    for band, code, retained in ((9, 250, (8, 214)), (9, 5, (10, 41))):
        times = []
        for lose in (False, True):
            monkeypatch.setattr(loop.Handover, "lose_at_reset", lose)
            result = loop.relock(model_params, model.delay(band, float(code)), band, code, band_step=step,
                                 supply_change=0.02 * model_params.vdd)
            times.append(result.time / 1e-9)
            assert (result.retained_band, result.retained_dac) == retained
        print(f"band {band}, DAC {code}: relock {times[0]:.2f} ns kept, {times[1]:.2f} ns lost")
        assert times[0] == pytest.approx(times[1], abs=1e-6) and times[0] < 50


@needs_logic
def test_stopped_line_settles_at_the_recentred_codes():
    model_params = plausible()
    period = Line(model_params).delay(6, 8.0)
    run = loop.Loop(model_params, period, loop.preset_registers(6, 8, True, 24))
    for _ in range(200):
        run.step()
    assert run.logic.lock and (run.logic.band, run.logic.dac) == (6, 8)
    for _ in range(8):
        run.step(stby=1)
    state = run.line_state
    assert (run.logic.band, run.logic.dac) == (7, 32)
    assert (state.band, state.lagged, state.code) == (7, 32.0, 32.0)


@needs_logic
def test_relock_ends_only_with_lock_held(monkeypatch):
    class LockLostOnWake(Logic):
        """Deliberate test bug: the lock flag never rises again once standby is entered."""

        slept = False

        def _outputs(self):
            super()._outputs()
            self.slept = self.slept or self.state == loop.STANDBY
            if self.slept:
                self.lock = 0

    model_params = plausible()
    period = Line(model_params).delay(6, 120.0)
    assert loop.relock(model_params, period, 6, 120, band_step=24).time < 100e-9

    # The error settles inside the tolerance, but without lock the run never ends
    monkeypatch.setattr(loop, "Logic", LockLostOnWake)
    with pytest.raises(loop.LoopError, match="lock high"):
        loop.relock(model_params, period, 6, 120, band_step=24, max_cycles=600)


@needs_logic
def test_preset_run_and_harmonic_rule():
    period = 1 / 2.4e9
    run = loop.preset_run(plausible(), period, 15, 0, band_step=24)
    assert run.lock and not run.harmonic
    assert loop.PresetRun(True, False, period / 3, 0, 0, period).harmonic
    assert loop.PresetRun(True, False, -period / 3, 0, 0, period).harmonic
    assert not loop.PresetRun(True, False, period / 5, 0, 0, period).harmonic
    assert not loop.PresetRun(False, False, period / 3, 0, 0, period).harmonic


@needs_logic
def test_preset_run_finds_harmonic_lock():
    # band 15 made to reach 3T at 2.4 GHz, where the samplers read 0,0,1 again
    period = 1 / 2.4e9
    points = [row for row in plausible_points() if row[0] != 15]
    points += [(15, code, 3 * period + 0.6 * PS * (128 - code)) for code in (0, 255)]
    run = loop.preset_run(plausible(line_points=points), period, 15, 140, band_step=24)
    assert run.lock and run.harmonic
    assert run.error / period == pytest.approx(2.0, abs=0.01)


@needs_logic
def test_control_word():
    assert loop.control_word(1, 1, 1, 96) == 0xC7
    assert loop.control_word(1, 0, 0, 96) == 0xC1
    with pytest.raises(loop.LoopError):
        loop.control_word(1, 0, 0, 26)


# Figures

@needs_logic
def test_worst_both_orders():
    assert figures.worst([1.0, 3.0], "case") == 3.0
    assert figures.worst([3.0, 1.0], "case") == 3.0
    with pytest.raises(figures.FigureError):
        figures.worst([], "case")
    with pytest.raises(figures.FigureError):
        figures.worst([1.0, float("nan")], "case")


@needs_logic
def test_figure_helpers():
    points = [(band, code, (420 + 14 * band) * PS - 0.5 * PS * (code - 128))
              for band in range(16) for code in (0, 255)]
    model_params = plausible(line_points=points, dac_gain=0.4 * PS)
    model = Line(model_params)
    assert figures.band_step_codes(model) == 28
    assert figures.largest_dac_gain(model_params, model) / PS == pytest.approx(0.5, abs=1e-9)
    higher = model_params.replace(dac_gain=0.9 * PS)
    assert figures.largest_dac_gain(higher, model) / PS == pytest.approx(0.9, abs=1e-9)
    assert figures.gear_settings({5: 0x8D}) == (pytest.approx(5 / 1024, abs=1e-15), 2)

    # Bands restrict the largest gain; the measured step counts in every group
    assert figures.largest_dac_gain(model_params, model, (3, 4)) / PS == pytest.approx(0.5, abs=1e-9)
    assert figures.largest_dac_gain(higher, model, (3, 4)) / PS == pytest.approx(0.9, abs=1e-9)
    assert figures.acquisition_groups(model) == [tuple(range(16))]
    assert figures.gear_settings({5: 0b001_00_110}) == (pytest.approx(6 / 1024, abs=1e-15), 1)
    with pytest.raises(figures.FigureError):
        figures.band_step_codes(Line(plausible(line_points=points[:2] + points[6:8])))


def gear_gain_line(lower, upper):
    """Line with the given gains in bands 0 to 7 and 8 to 15."""
    return [(band, code, (420 + 14 * band) * PS - (lower if band < 8 else upper) * PS * (code - 128))
            for band in range(16) for code in (0, 255)]


@needs_logic
def test_gear_gains_take_each_gear_at_its_largest_gain():
    # Input range 1.6 to 2.4 GHz covers every band of this line somewhere
    for lower, upper in ((0.9, 0.6), (0.6, 0.9)):
        model_params = plausible(line_points=gear_gain_line(lower, upper), dac_gain=0.3 * PS)
        gains = figures.gear_gains(model_params)
        [(bands, quarter, acquisition_gain, acquisition_k)] = gains["acquisition"]
        largest = max(lower, upper)
        assert (bands, quarter) == (tuple(range(16)), 0.25)
        assert acquisition_gain / PS == pytest.approx(largest, abs=1e-6)
        assert acquisition_k == pytest.approx(4 * 0.25 * largest / (2 * 4.0), abs=1e-6)

        # Tracking: 256 counts of 6 / 1024 codes at the largest gain, and a 2-code saturated step
        assert gains["tracking"][1] == pytest.approx(256 * 6 / 1024 * largest / 8.0, abs=1e-6)
        assert gains["saturated_step"] / PS == pytest.approx(2 * largest, abs=1e-6)
    lines = figures.gear_gain_lines(model_params)
    assert len(lines) == 3 and "K = 0.113 at 0.900 ps" in lines[0] and "1.80 ps" in lines[2]


@needs_logic
def test_figure_sweeps():
    model_params = plausible()
    model = Line(model_params)
    assert figures.nearest_band(model, 500 * PS, 128) == 6
    assert figures.nearest_band(model, 496 * PS, 128) == 5

    # 33 inputs over the range, then 504 to 532 ps in 1 ps steps (bands 6 to 8 at mid code)
    periods = figures.cold_lock_inputs(model_params, model)
    assert periods.size == 33 + 29
    assert periods[0] == pytest.approx(1 / 2.4e9, abs=1e-18)
    assert periods[32] == pytest.approx(1 / 1.6e9, abs=1e-18)
    assert np.diff(periods[33:]) / PS == pytest.approx(np.ones(28), abs=1e-6)
    assert periods[33] / PS == pytest.approx(504.0, abs=1e-6)

    # Every code within 16 of each DAC end and mid code, each at the three inputs
    cases = figures.relock_cases(model_params, model)
    assert figures.RELOCK_CODES == tuple(range(17)) + (128,) + tuple(range(239, 256))
    assert {code for _, _, code in cases} == set(figures.RELOCK_CODES)
    assert len(cases) == len(set(cases)) == 3 * 35
    shortest, middle, longest = figures.input_periods(model_params)
    for period, band, code in cases:
        assert model.delay(band, float(code)) == pytest.approx(period, abs=1e-18)
        assert shortest <= period <= longest
    assert (model.delay(6, 128.0), 6, 128) in cases

    # No band reaches 2.4 GHz at DAC 0 or 1.6 GHz at DAC 255, so the nearest that lies
    # inside the range stands in: band 0 at 484 ps and band 15 at 535 ps
    assert (model.delay(0, 0.0), 0, 0) in cases
    assert (model.delay(15, 255.0), 15, 255) in cases
    assert model.delay(0, 0.0) / PS == pytest.approx(484.3, abs=0.1)

    ratios = figures.bandwidth_ratios(model_params)
    assert len(ratios) == 6
    assert figures.bandwidth_ratio(model_params) == max(ratios.values())

    # an input range that no band reaches
    with pytest.raises(figures.FigureError):
        figures.relock_cases(plausible(input_frequency=[5e9, 6e9]), model)


@needs_logic
def test_standby_moves_known_answers():
    # Bands 14 ps apart at 0.5 ps a code: a step of 28 codes lands at equal delay,
    # and 32 codes lands 2 ps off, short after a move down a band and long after one up
    points = [(band, code, (420 + 14 * band - 0.5 * (code - 128)) * PS)
              for band in range(16) for code in (0, 255)]
    model = Line(plausible(line_points=points))
    cases = [(0.0, 7, 252), (0.0, 7, 3), (0.0, 7, 128), (0.0, 7, 238), (0.0, 0, 252), (0.0, 15, 3)]
    moves = figures.standby_moves(model, cases, 28)
    assert [move[:4] for move in moves] == [(7, 252, 6, 224), (7, 3, 8, 31)]
    assert [move[4] / PS for move in moves] == pytest.approx([0.0, 0.0], abs=1e-6)
    moves = figures.standby_moves(model, cases, 32)
    assert [move[:4] for move in moves] == [(7, 252, 6, 220), (7, 3, 8, 35)]
    assert [move[4] / PS for move in moves] == pytest.approx([2.0, -2.0], abs=1e-6)
    assert figures.standby_moves(model, cases[2:], 28) == []


@needs_logic
def test_relock_shifts_are_two_percent_and_ten_kelvin_either_way():
    shifts = dict(figures.relock_shifts(plausible(vdd=0.7)))
    assert list(shifts) == ["supply +2%", "supply -2%", "+10 C", "-10 C"]
    assert shifts["supply +2%"]["supply_change"] == pytest.approx(0.014, abs=1e-12)
    assert shifts["supply -2%"]["supply_change"] == pytest.approx(-0.014, abs=1e-12)
    assert shifts["+10 C"] == {"temperature_change": 10.0}
    assert shifts["-10 C"] == {"temperature_change": -10.0}


def fake_relock(slowest):
    """loop.relock stand-in: 20 ns, and 90 ns for the case slowest = (code, supply change sign)."""
    def relock(params, period, band, code, supply_change=0.0, temperature_change=0.0, **_):
        sign = (supply_change > 0) - (supply_change < 0)
        time = 90e-9 if (code, sign) == slowest else 20e-9 + code * 1e-12
        return loop.Relock(time, band + 1, 3, 0.0, band, code + 1)
    return relock


@needs_logic
@pytest.mark.parametrize("slowest", [(0, 1), (255, -1)])
def test_relock_worst_picks_the_slowest_case_in_either_order(monkeypatch, slowest):
    monkeypatch.setattr(loop, "relock", fake_relock(slowest))
    model_params = plausible()
    case = figures.relock_worst(model_params)
    assert case.time == pytest.approx(90e-9, abs=1e-18)
    assert figures.relock_ns(model_params) == pytest.approx(90.0, abs=1e-9)
    assert case.code == slowest[0]
    assert case.shift == ("supply +2%" if slowest[1] > 0 else "supply -2%")
    assert (case.retained_band, case.retained_dac) == (case.band, case.code + 1)
    assert case.final_band == case.band + 1
    assert case.period == pytest.approx(Line(model_params).delay(case.band, float(case.code)), abs=1e-18)
    assert case.text().startswith(f"90.00 ns from band {case.band}, DAC {case.code} (retained "
                                  f"{case.band}/{case.code + 1}) at ")


@needs_logic
def test_relock_worst_fails_on_a_non_finite_time(monkeypatch):
    def broken(params, period, band, code, **_):
        return loop.Relock(float("nan") if code == 128 else 20e-9, band, code, 0.0, band, code)
    monkeypatch.setattr(loop, "relock", broken)
    with pytest.raises(figures.FigureError, match="non-finite"):
        figures.relock_ns(plausible())


@needs_logic
def test_figures_end_to_end():
    values = figures.all_figures(plausible(), report=lambda name, value, seconds: print(
        f"{name} = {value} ({seconds:.1f} s)"))
    # the row reads the DTC deck's step, not tau_v
    assert values["vernier_step_ps"] == pytest.approx(3.0, abs=1e-9)
    assert values["cold_lock_ns"] < 1500
    assert values["relock_ns"] < 100
    assert values["harmonic_locks"] == 0
    assert 0 < values["bandwidth_ratio"] < 0.5


@needs_logic
def test_figures_report_what_failed(monkeypatch):
    def broken(params, registers=None, line=None):
        raise gain.GainError("the closed loop has not settled: it is unstable")

    monkeypatch.setattr(figures, "FIGURES", {"bandwidth_ratio": broken,
                                             "vernier_step_ps": figures.vernier_step_ps})
    reported = {}
    with pytest.raises(figures.FigureError, match="bandwidth_ratio"):
        figures.all_figures(plausible(), report=lambda name, value, seconds: reported.update(
            {name: value}))
    assert reported == {"bandwidth_ratio": None, "vernier_step_ps": pytest.approx(3.0, abs=1e-9)}


@needs_logic
@pytest.mark.parametrize("band_rise", [100.0, 0.5])
def test_band_step_outside_its_field_fails(band_rise):
    # at 0.5 ps a code, a band step of 200 codes or of one lies outside the field's 4 to 124
    points = [(band, code, (420 + band_rise * band - 0.5 * (code - 128)) * PS)
              for band in range(16) for code in (0, 128, 255)]
    with pytest.raises(figures.FigureError, match="outside the field"):
        figures.band_step_codes(Line(plausible(line_points=points)))
    assert 4 <= figures.band_step_codes(Line(plausible())) <= 124


def test_unstable_gear_raises():
    # tau_v of 0.1 ps makes the tracking gear's linearized loop unstable
    with pytest.raises(gain.GainError, match="not settled"):
        gain.gear_bandwidth("tracking", 0.75 * PS, 0.1 * PS, 500 * PS, 1e-9)


# DAC kick and the acquisition gear's linearization

def test_params_optional_kick_and_source(tmp_path):
    data = plausible().to_dict()
    del data["dac_kick"], data["source"]
    path = tmp_path / "old.json"
    path.write_text(json.dumps(data))
    assert params.load(path).dac_kick == 0.0
    kicked = plausible(dac_kick=1.2, source={"bench": "blocks", "corner": "tt"})
    params.save(kicked, tmp_path / "new.json")
    assert params.load(tmp_path / "new.json") == kicked
    with pytest.raises(params.ParamsError):
        plausible(dac_kick=-0.5)
    with pytest.raises(params.ParamsError):
        plausible(source="blocks")


@pytest.mark.parametrize("kick", [0.0, 0.5, 1.25])
def test_line_state_kick(kick):
    model = Line(plausible(dac_kick=kick, dac_lag=1e-9))
    state = LineState(model, 6, 100.0, 500 * PS)
    weight = 1 - math.exp(-0.5)
    state.step(6, 120.0)
    # the code seen takes the kick at once and the lagged share of the rest
    assert state.code == pytest.approx(100 + 20 * (kick + (1 - kick) * weight), abs=1e-9)
    for _ in range(60):
        state.step(6, 120.0)
    assert state.code == pytest.approx(120.0, abs=1e-6)


def test_line_state_kick_held_inside_the_dac():
    state = LineState(Line(plausible(dac_kick=2.0, dac_lag=1e-9)), 6, 250.0, 500 * PS)
    state.step(6, 255.0)
    assert state.code == 255.0


def test_step_response_kick_overshoots():
    plain = gain.step_response(0.3, [1.0], 1, lag_weight=0.3, updates=200)
    kicked = gain.step_response(0.3, [1.0], 1, lag_weight=0.3, updates=200, kick=1.3)
    assert plain[-1] == pytest.approx(1.0, abs=1e-6) and kicked[-1] == pytest.approx(1.0, abs=1e-6)
    assert kicked[1] > plain[1]


@pytest.mark.parametrize("share", [0.05, 0.2])
def test_dither_gain_matches_the_acquisition_linearization(share):
    # one count of a four-bit word is tau_v / 2, and one count moves one step
    assert gain.dither_gain(TAU_V, share * TAU_V) * TAU_V / 2 == pytest.approx(1.0, abs=0.02)


def test_dither_gain_compresses_and_rejects():
    assert gain.dither_gain(TAU_V, 0.45 * TAU_V) * TAU_V / 2 < 0.9
    with pytest.raises(gain.GainError):
        gain.dither_gain(TAU_V, 1.5 * TAU_V)


def test_bang_bang_bandwidth_agrees_with_a_stable_linearization():
    # one code at 0.7 ps and tau_v 4 ps: K = 0.35, well inside the stable range, with the
    # words read two input cycles old in both
    weights, _, _ = gain.gear("acquisition")
    steps = gain.step_response(gain.loop_gain(4, 1, 0.7 * PS, 4 * PS), weights, 4, gain.LATENCY, 1.0, 500)
    linear = gain.bandwidth(gain.impulse_response(steps))
    simulated, gains = gain.bang_bang_bandwidth(0.7 * PS, 4 * PS, 500 * PS, 0.0, 1)
    assert simulated == pytest.approx(linear, rel=0.25)
    assert gains[0] == pytest.approx(1.0, abs=0.05)


def test_bang_bang_bandwidth_follows_the_step():
    small = gain.bang_bang_bandwidth(0.7 * PS, 4 * PS, 500 * PS, 0.0, 0.5)[0]
    large = gain.bang_bang_bandwidth(0.7 * PS, 4 * PS, 500 * PS, 0.0, 2)[0]
    assert small < 0.1 < large
    # at the largest gains one code still has a bandwidth, the reset step of 2 codes
    # follows to near half the word rate, and 3 codes limit-cycle so hard that they have none
    assert 0.1 < gain.bang_bang_bandwidth(1.0 * PS, 3 * PS, 625 * PS, 0.0, 1)[0] < 0.4
    assert 0.4 < gain.bang_bang_bandwidth(1.0 * PS, 3 * PS, 625 * PS, 0.0, 2)[0] < 0.48
    with pytest.raises(gain.GainError, match="limit-cycles"):
        gain.bang_bang_bandwidth(1.0 * PS, 3 * PS, 625 * PS, 0.0, 3)


def test_bang_bang_response_garbled():
    with pytest.raises(gain.GainError):
        gain.bang_bang_response(0.6, 0.7 * PS, 4 * PS, 500 * PS, 0.0, 1, 0.5 * PS)
    with pytest.raises(gain.GainError):
        gain.bang_bang_response(0.1, 0.7 * PS, 4 * PS, 500 * PS, 0.0, 1, 0.5 * PS, words=10)


def test_acquisition_gear_bandwidth_takes_the_quarter_code():
    # 1.0 ps a code and tau_v 3.8 ps: 2 codes on every unbalanced word would be near 0.26
    ratio, k = gain.gear_bandwidth("acquisition", 1.0 * PS, 3.8 * PS, 625 * PS, 0.0)
    assert k == pytest.approx(4 * 0.25 * 1.0 / (2 * 3.8), abs=1e-12)
    expected = gain.bang_bang_bandwidth(1.0 * PS, 3.8 * PS, 625 * PS, 0.0, 0.25, saturated_codes=2)[0]
    assert ratio == pytest.approx(expected, abs=1e-12)
    assert ratio < 0.1


def test_acquisition_gear_bandwidth_is_a_quarter_code_in_every_band():
    # 1.25 ps a code and tau_v 3.55 ps: half a code would be over a tenth, a quarter is under it
    low, k_low = gain.gear_bandwidth("acquisition", 1.25 * PS, 3.55 * PS, 625 * PS, 0.0, band=7)
    high, k_high = gain.gear_bandwidth("acquisition", 1.25 * PS, 3.55 * PS, 625 * PS, 0.0, band=12)
    assert k_low == pytest.approx(k_high, abs=1e-12)
    assert k_high == pytest.approx(4 * 0.25 * 1.25 / (2 * 3.55), abs=1e-12)
    half = gain.bang_bang_bandwidth(1.25 * PS, 3.55 * PS, 625 * PS, 0.0, 0.5, saturated_codes=2)[0]
    assert high == pytest.approx(low, abs=1e-12) and high < 0.1 < half


def test_bang_bang_half_code_with_a_full_saturated_step():
    # half a code on one or three ones keeps the bandwidth low, whatever a saturated word moves
    both = gain.bang_bang_bandwidth(1.0 * PS, 3.8 * PS, 625 * PS, 0.0, 0.5, saturated_codes=2)[0]
    alone = gain.bang_bang_bandwidth(1.0 * PS, 3.8 * PS, 625 * PS, 0.0, 0.5)[0]
    assert both < 0.1 and both == pytest.approx(alone, abs=0.02)

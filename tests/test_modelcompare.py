"""Model comparison tests"""
import importlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from ledvern import modelcompare
from ledvern.measure import MeasureError
from model.logic import TRACK
from model.loop import Loop, preset_registers
from test_model import plausible, plausible_points
from vcd_writer import logic_vcd, write_vcd

PS = 1e-12
PERIOD = 500 * PS
BAND = 8


def preset_for(params, late):
    # code whose D is late past T
    codes = np.arange(256)
    delays = np.array([d for b, c, d in params.line_points if b == BAND])
    points = np.array([c for b, c, d in params.line_points if b == BAND])
    curve = np.interp(codes, points, delays)
    return int(codes[np.argmin(np.abs(curve - (PERIOD + late)))])


def run_of(params, preset, span=160 * PERIOD):
    times, errors, _ = modelcompare.model_errors(params, PERIOD, BAND, preset, span)
    return times, errors


def test_model_against_itself_is_zero():
    params = plausible()
    preset = preset_for(params, 10 * PS)
    times, errors = run_of(params, preset)
    assert errors[0] == pytest.approx(10 * PS, abs=0.5 * PS)
    figure, _ = modelcompare.model_error_pct(times, errors, times, errors, PERIOD)
    assert figure == pytest.approx(0.0, abs=1e-9)


def test_loop_gain_off_by_two_exceeds_twenty_percent():
    params = plausible()
    doubled = plausible(line_points=plausible_points(gain_scale=2.0), dac_gain=1.2 * PS)
    preset = preset_for(params, 10 * PS)
    run_times, run_errors = run_of(params, preset)
    # same step in the doubled line, so only the loop gain differs
    model_times, model_errors = run_of(doubled, preset_for(doubled, 10 * PS))
    figure, _ = modelcompare.model_error_pct(run_times, run_errors, model_times, model_errors, PERIOD)
    assert figure > 20.0
    figure, _ = modelcompare.model_error_pct(model_times, model_errors, run_times, run_errors, PERIOD)
    assert figure > 20.0


def test_known_offset_gives_its_share():
    times = (np.arange(64) + 1) * PERIOD
    run = np.full(64, 10 * PS)
    model = np.full(64, 8 * PS)
    figure, _ = modelcompare.model_error_pct(times, run, times, model, PERIOD)
    assert figure == pytest.approx(20.0, abs=0.01)


def test_short_or_garbled_run_fails():
    times = (np.arange(64) + 1) * PERIOD
    with pytest.raises(MeasureError):
        modelcompare.model_error_pct(times[:3], np.ones(3) * PS, times, np.ones(64) * PS, PERIOD)
    with pytest.raises(MeasureError):
        modelcompare.model_error_pct(times[::-1], np.ones(64) * PS, times, np.ones(64) * PS, PERIOD)


# Small step after the hold, word by word on the DAC codes

CASES = Path(__file__).resolve().parent / "cases"
LOCK_COUNT = 1
GEAR = 0x4E
HOLD_WORDS = 16
HOLD_CYCLES = 4 * HOLD_WORDS
WORDS = 48
# The run's logic waveform: clk4 edges from FIRST_EDGE, the detector's release before the first
# and the step a few tens of ps after the edge at the end of the hold, as in the settling run
FIRST_EDGE = 1e-9
RELEASE = 0.5e-9
STEP_DELAY = 30 * PS


def corner_setup(corner):
    """Committed parameters of a corner, its lock period, band, preset and the step in codes."""
    from model.line import Line
    from model.params import load
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    loop = importlib.import_module("loop")
    path = CASES / f"model_params_{corner}.json"
    params = load(path)
    period = 1e-6 / json.loads(json.loads(path.read_text())["source"]["params"])["lock_mhz"]
    line = Line(params)
    band, lock_code, preset = loop.choose_band(line, period, params.tau_v)
    gain = line.delay(band, lock_code - 0.5) - line.delay(band, lock_code + 0.5)
    step = loop.STEP_TAU * params.tau_v
    return params, period, band, preset, step, abs(step) / gain


def reference_run(params, period, band, preset, step, words=WORDS, max_words=600):
    """The model's logic after every clk4 edge from the preset through lock, the hold and the small step.

    Returns the states (the first before any edge) and the index of the one at the step.
    """
    loop = Loop(params, period, preset_registers(band, preset, False, registers={4: LOCK_COUNT, 5: GEAR}))
    states = [modelcompare.LogicState.of(loop.logic)]
    held = 0
    while held <= HOLD_WORDS:
        assert loop.cycle < max_words, "the reference did not hold lock"
        loop.step()
        states.append(modelcompare.LogicState.of(loop.logic))
        held = held + 1 if loop.logic.lock else 0
    at_step = len(states) - 1
    loop.line_state.move(drift=step)
    for _ in range(words):
        loop.step()
        states.append(modelcompare.LogicState.of(loop.logic))
    return states, at_step


def small_step_from_vcd(folder, params, period, states, at_step, step, step_codes):
    """The small step of params against a run, with the run's logic read from its VCD as the bench does."""
    word = 4 * period
    logic_vcd(folder / "settling.vcd", states, FIRST_EDGE, word)
    step_time = FIRST_EDGE + (at_step - 1) * word + STEP_DELAY
    _, read, index = modelcompare.step_states(folder / "settling.vcd", RELEASE, step_time)
    assert index == at_step and read == states[:len(read)]
    run_codes = [state.dac for state in states[at_step + 1:]][:24]
    return modelcompare.small_step_error_pct(params, period, read, index, states[at_step].dac, run_codes,
                                             step, step_codes, WORDS)


def large_step_pct(params, model_params, period, band, preset):
    """The large step of model_params against params standing as the run, up to the end of its hold."""
    times, errors, lock_cycle = modelcompare.model_errors(params, period, band, preset, 600 * period, False,
                                                          LOCK_COUNT, GEAR)
    assert lock_cycle is not None, "the reference did not lock"
    kept = times <= (lock_cycle + HOLD_CYCLES) * period
    return modelcompare.large_step_error_pct(model_params, period, band, preset, times[kept], errors[kept],
                                             False, LOCK_COUNT, GEAR)[0]


def reported_pct(folder, params, model_params, corner_values):
    """model_error_pct of model_params against params standing as the run: the larger of both steps."""
    period, band, preset, step, step_codes = corner_values
    states, at_step = reference_run(params, period, band, preset, step)
    small, run_words, model_words, _, _ = small_step_from_vcd(folder, model_params, period, states, at_step,
                                                               step, step_codes)
    large = large_step_pct(params, model_params, period, band, preset)
    return max(large, small), large, small, run_words, model_words


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_right_model_against_itself_is_zero(corner, tmp_path):
    params, period, band, preset, step, step_codes = corner_setup(corner)
    states, at_step = reference_run(params, period, band, preset, step)
    codes = [state.dac for state in states[at_step:]]
    print(f"{corner}: band {band}, preset {preset}, step {step * 1e12:+.2f} ps = {step_codes:.2f} codes, "
          f"from DAC {codes[0]}: {codes[1:25]}")
    figure, large, small, _, _ = reported_pct(tmp_path, params, params, (period, band, preset, step, step_codes))
    assert figure == large == small == 0.0
    # the step moves the DAC down, inside the tracking gear
    assert min(codes) < codes[0] and all(state.state == TRACK for state in states[at_step:at_step + 24])


def wrong_model(params, name):
    """Deliberate test models: the committed parameters with one of them wrong."""
    if name == "detector gain doubled":
        return params.replace(tau_v=params.tau_v / 2)
    if name == "1 ps detector offset":
        return params.replace(detector_offset=params.detector_offset + 1e-12)
    if name == "DAC lag tripled":
        return params.replace(dac_lag=3 * params.dac_lag)
    raise ValueError(name)


# Wrong models that model_error_pct does not catch, with their figures
MISSES = {
    ("ss", "DAC lag tripled"): "ss: model_error_pct 17.0% (large step 8.1%, small step 17.0%); the tripled lag "
                               "moves one code of the small step, which is 17% there",
    ("ss", "1 ps detector offset"): "ss: model_error_pct 17.0% (large step 14.3%, small step 17.0%); a code of "
                                    "the small step is 17% there",
}


def listed(corner, name):
    if (corner, name) in MISSES:
        return pytest.param(corner, name, marks=pytest.mark.xfail(strict=True, reason=MISSES[corner, name]))
    return pytest.param(corner, name)


@pytest.mark.parametrize("corner, name", [listed(corner, name) for name in ("detector gain doubled",
                                                                            "1 ps detector offset")
                                          for corner in ("tt", "ss", "ff")])
def test_reported_figure_fails_a_wrong_model(corner, name, tmp_path):
    # Deliberate test model: the right model stands as the run, and the wrong one gets its logic at the step
    params, period, band, preset, step, step_codes = corner_setup(corner)
    figure, large, small, run_words, model_words = reported_pct(
        tmp_path, params, wrong_model(params, name), (period, band, preset, step, step_codes))
    print(f"{corner}, {name}: model_error_pct {figure:.1f}% (large step {large:.1f}%, small step {small:.1f}%)"
          f"\n  run   {run_words}\n  model {model_words}")
    assert figure > 20.0


def dac_codes_from_preset(params, period, band, preset, words=WORDS):
    """DAC code after every clk4 word from the preset, in the settling run's gear."""
    loop = Loop(params, period, preset_registers(band, preset, False, registers={4: LOCK_COUNT, 5: GEAR}))
    codes = []
    for _ in range(words):
        loop.step()
        codes.append(loop.logic.dac)
    return codes


@pytest.mark.parametrize("corner, name", [listed(corner, "DAC lag tripled") for corner in ("tt", "ss", "ff")])
def test_dac_lag_tripled(corner, name, tmp_path):
    # Deliberate test model: the DAC lag tripled; where it moves any DAC code of either step,
    # model_error_pct must exceed 20%
    params, period, band, preset, step, step_codes = corner_setup(corner)
    wrong = wrong_model(params, name)
    figure, large, small, run_words, model_words = reported_pct(tmp_path, params, wrong,
                                                                (period, band, preset, step, step_codes))
    small_moves = run_words != model_words
    large_moves = dac_codes_from_preset(params, period, band, preset) != dac_codes_from_preset(wrong, period, band,
                                                                                               preset)
    print(f"{corner}: a tripled DAC lag moves {'a' if small_moves else 'no'} code of the small step and "
          f"{'a' if large_moves else 'no'} code of the large step; model_error_pct {figure:.1f}% (large step "
          f"{large:.1f}%, small step {small:.1f}%)")
    if small_moves or large_moves:
        assert figure > 20.0
    else:
        assert small == 0.0


def test_small_step_known_answer_and_both_orders():
    # updates fall on words 1, 5, 9 ... in both records
    run = [100, 99, 99, 99, 99, 98, 98, 98, 98, 97] + [97] * 10
    model = [100, 99, 99, 99, 99, 99, 99, 99, 99, 97] + [97] * 10
    figure, run_words, model_words = modelcompare.step_codes_error_pct(100, run, 1, model, 1, 2.0, compared=16)
    assert figure == pytest.approx(50.0)
    assert run_words[:5] == [99, 99, 99, 99, 98] and model_words[4] == 99
    swapped, _, _ = modelcompare.step_codes_error_pct(100, model, 1, run, 1, 2.0, compared=16)
    assert swapped == pytest.approx(50.0)
    # two codes apart is twice the figure
    further = [100, 99, 99, 99, 99, 98, 98, 98, 98, 95] + [95] * 10
    assert modelcompare.step_codes_error_pct(100, run, 1, further, 1, 2.0, compared=16)[0] == pytest.approx(100.0)


def test_small_step_aligns_each_record_at_its_own_update():
    # the same response one update later reads one code apart when both are aligned at word 2,
    # and agrees when the model is aligned at its own update on word 6
    run = [120] * 6 + [121] * 14
    model = [120] * 10 + [121] * 10
    assert modelcompare.step_codes_error_pct(120, run, 2, model, 2, 4.0, compared=12)[0] == pytest.approx(25.0)
    assert modelcompare.step_codes_error_pct(120, run, 2, model, 6, 4.0, compared=12)[0] == 0.0


@pytest.mark.parametrize("run, model, step_codes", [
    ([100] * 20, [99] * 20, 2.0),                      # the run never moves
    ([100, 99] + [99] * 4, [99] * 20, 2.0),            # too short after the first update
    ([100, 99.5] + [99] * 18, [99] * 20, 2.0),         # not a code
    ([100, 300] + [99] * 18, [99] * 20, 2.0),          # outside the DAC
    ([100, 99] + [99] * 18, [99] * 5, 2.0),            # model too short
    ([100, 99] + [99] * 18, [99] * 20, 0.0),           # no step
    ([100, 99] + [99] * 18, [99] * 20, float("nan")),
])
def test_small_step_garbled_or_short_input_fails(run, model, step_codes):
    with pytest.raises(MeasureError):
        modelcompare.step_codes_error_pct(100, run, 0, model, 0, step_codes)


# The run's logic state from its VCD

def test_vcd_known_values_at_known_times(tmp_path):
    path = tmp_path / "known.vcd"
    write_vcd(path, {"top.dut.clk4": (1, [(0.0, 0), (1e-9, 1), (2e-9, 0), (3e-9, 1), (4e-9, 0)]),
                     "top.dut.residue": (10, [(0.0, 512), (1e-9, 50), (3e-9, 750)]),
                     "top.dut.sub.q": (1, [(0.0, 0), (3e-9, 1)])}, end=5e-9)
    traces, end = modelcompare.vcd.read(path, ["top.dut.clk4", "top.dut.residue", "top.dut.sub.q"])
    assert end == pytest.approx(5e-9)
    assert list(traces["top.dut.clk4"].rising()) == pytest.approx([1e-9, 3e-9])
    residue = traces["top.dut.residue"]
    # a value is read strictly before a time, as the flops are just before the next edge
    assert [residue.before(t) for t in (1e-9, 1.5e-9, 3e-9, 3.01e-9)] == [512, 50, 50, 750]
    assert traces["top.dut.sub.q"].before(4e-9) == 1
    with pytest.raises(MeasureError, match="no value before"):
        residue.before(0.0)


def test_vcd_missing_signal_garbled_or_absent_fails(tmp_path):
    path = tmp_path / "known.vcd"
    write_vcd(path, {"top.dut.clk4": (1, [(0.0, 0), (1e-9, 1)])})
    with pytest.raises(MeasureError, match="no signal top.dut.residue"):
        modelcompare.vcd.read(path, ["top.dut.clk4", "top.dut.residue"])
    with pytest.raises(MeasureError, match="no VCD"):
        modelcompare.vcd.read(tmp_path / "none.vcd", ["top.dut.clk4"])
    text = path.read_text()
    (tmp_path / "cut.vcd").write_text(text.split("$enddefinitions")[0])
    with pytest.raises(MeasureError, match="enddefinitions"):
        modelcompare.vcd.read(tmp_path / "cut.vcd", ["top.dut.clk4"])
    (tmp_path / "garbled.vcd").write_text(text + "q!A0\n")
    with pytest.raises(MeasureError, match="garbled"):
        modelcompare.vcd.read(tmp_path / "garbled.vcd", ["top.dut.clk4"])
    (tmp_path / "x.vcd").write_text(text + "#2000\nx!A0\n")
    traces, _ = modelcompare.vcd.read(tmp_path / "x.vcd", ["top.dut.clk4"])
    with pytest.raises(MeasureError, match="x or z"):
        traces["top.dut.clk4"].before(3e-9)


def tt_reference():
    params, period, band, preset, step, step_codes = corner_setup("tt")
    states, at_step = reference_run(params, period, band, preset, step)
    return params, period, step, step_codes, states, at_step


def test_logic_state_read_back_from_the_vcd(tmp_path):
    _, period, _, _, states, at_step = tt_reference()
    logic_vcd(tmp_path / "settling.vcd", states, FIRST_EDGE, 4 * period)
    edges, read = modelcompare.run_logic_states(tmp_path / "settling.vcd", RELEASE)
    # the last clk4 edge of the dump only closes the last state
    assert read == states
    assert len(edges) == len(states) - 1 and edges[0] == pytest.approx(FIRST_EDGE)
    state = read[at_step]
    print(f"at the step: DAC {state.dac}, residue {state.flops['residue']}, tracking phase {state.track_phase}, "
          f"history {state.flops['history']:08x}, registers {state.registers}")
    assert state.registers == {4: LOCK_COUNT, 5: GEAR, 7: states[0].registers[7]}


@pytest.mark.parametrize("left_out", ["residue", "s2_synchronizer.q", "track_gain"])
def test_vcd_without_a_needed_signal_fails_the_comparison(left_out, tmp_path):
    _, period, _, _, states, at_step = tt_reference()
    logic_vcd(tmp_path / "settling.vcd", states, FIRST_EDGE, 4 * period, leave_out=[left_out])
    with pytest.raises(MeasureError, match=left_out.replace(".", r"\.")):
        modelcompare.step_states(tmp_path / "settling.vcd", RELEASE, FIRST_EDGE + (at_step - 1) * 4 * period)


def test_vcd_that_ends_before_the_step_fails_the_comparison(tmp_path):
    _, period, _, _, states, at_step = tt_reference()
    step_time = FIRST_EDGE + (at_step - 1) * 4 * period + STEP_DELAY
    # the dump stops on E1, so the word taken there is not known
    logic_vcd(tmp_path / "settling.vcd", states[:at_step + 1], FIRST_EDGE, 4 * period)
    with pytest.raises(MeasureError, match="ends at"):
        modelcompare.step_states(tmp_path / "settling.vcd", RELEASE, step_time)
    logic_vcd(tmp_path / "early.vcd", states[:at_step - 10], FIRST_EDGE, 4 * period)
    with pytest.raises(MeasureError, match="ends at"):
        modelcompare.step_states(tmp_path / "early.vcd", RELEASE, step_time)
    # with E1 known the states hold the step
    logic_vcd(tmp_path / "enough.vcd", states[:at_step + 2], FIRST_EDGE, 4 * period)
    _, read, index = modelcompare.step_states(tmp_path / "enough.vcd", RELEASE, step_time)
    assert index == at_step and len(read) == at_step + 2


def test_run_codes_that_disagree_with_the_logic_fail(tmp_path):
    params, period, step, step_codes, states, at_step = tt_reference()
    codes = [state.dac for state in states[at_step + 1:]][:24]
    codes[5] += 1
    with pytest.raises(MeasureError, match="word 6"):
        modelcompare.small_step_error_pct(params, period, states, at_step, states[at_step].dac, codes, step,
                                          step_codes, WORDS)


def test_the_handed_residue_decides_the_first_move():
    # the right model given the run's state reproduces it; given a residue half a code away it
    # moves on another update
    params, period, step, step_codes, states, at_step = tt_reference()
    run_codes = [state.dac for state in states[at_step + 1:]]
    codes, update = modelcompare.model_step_from_run(params, period, states[:at_step + 2], step, WORDS)
    assert codes == run_codes and update == modelcompare.first_update(states[at_step:])
    shifted = [modelcompare.LogicState(dict(state.flops), state.registers) for state in states[:at_step + 2]]
    shifted[-2].flops["residue"] = (shifted[-2].flops["residue"] + 512) % 1024
    moved, _ = modelcompare.model_step_from_run(params, period, shifted, step, WORDS)
    print(f"run    {run_codes[:20]}\nshifted {moved[:20]}")
    assert moved != run_codes


def test_taken_word_from_the_history():
    # the history holds each word newest decision first; dsm[0] is the oldest
    before = modelcompare.LogicState({"history": 0x1234567A}, {})
    after = modelcompare.LogicState({"history": 0x234567A1}, {})
    assert modelcompare.taken_word(before, after) == 0b1000
    with pytest.raises(MeasureError, match="does not follow"):
        modelcompare.taken_word(before, modelcompare.LogicState({"history": 0x334567A1}, {}))


def test_a_step_outside_the_tracking_gear_fails():
    params, period, step, _, states, at_step = tt_reference()
    with pytest.raises(MeasureError, match="not tracking"):
        modelcompare.model_step_from_run(params, period, states[:3], step, WORDS)

"""Model comparison tests"""
import importlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from ledvern import modelcompare
from ledvern.measure import MeasureError
from model.logic import ACQUIRE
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


def test_released_cycles_known_answers():
    # tap 8 edges a period apart from one period after the release, as in the tt settling run
    assert modelcompare.released_cycles((np.arange(40) + 1) * PERIOD, PERIOD) == 2
    # a pair that just follows the release adds a cycle to the first word
    assert modelcompare.released_cycles((np.arange(40) + 0.02) * PERIOD, PERIOD) == 3
    assert modelcompare.released_cycles((np.arange(40) + 1.6) * PERIOD, PERIOD) == 1


@pytest.mark.parametrize("times", [
    [],                                            # no edge
    [np.nan, PERIOD],                              # garbled
    [-0.1 * PERIOD, PERIOD],                       # before the release
    list((np.arange(40) + 3) * PERIOD),            # none before the first update
    list((np.arange(40) + 1) * 0.4 * PERIOD),      # more than a word before it
])
def test_released_cycles_garbled_or_impossible_fails(times):
    with pytest.raises(MeasureError):
        modelcompare.released_cycles(times, PERIOD)


# The first word holds the two decisions carried from the reset and the first two of its
# step, and a word of three ones moves the DAC a code, so the first move comes on the first
# edge where one or two of these follow the release, and a word later where none does
@pytest.mark.parametrize("released, first_move", [(4, 4), (3, 3), (2, 6), (1, 5)])
def test_first_move_follows_the_release(released, first_move):
    params = plausible()
    preset = preset_for(params, 10 * PS)
    _, errors, _ = modelcompare.model_errors(params, PERIOD, BAND, preset, 40 * PERIOD, released=released)
    print(f"released {released} cycles ahead of the first edge: " + " ".join(f"{e / PS:.2f}" for e in errors[:8]))
    assert np.all(np.abs(errors[:first_move] - errors[0]) < 0.05 * PS)
    assert errors[first_move] < errors[first_move - 1] - 0.2 * PS


def test_first_move_of_the_tt_run():
    # The tt settling run (loop bench, tt, commit f47e2d8) released its detector two cycles
    # ahead of a clk4 edge, and its D first moved on the seventh tap 8 edge of its record
    params = plausible()
    times = (np.arange(40) + 1) * PERIOD
    released = modelcompare.released_cycles(times, PERIOD)
    _, errors, _ = modelcompare.model_errors(params, PERIOD, BAND, preset_for(params, 10 * PS), 40 * PERIOD,
                                             released=released)
    moved = int(np.argmax(np.diff(errors) < -0.2 * PS)) + 1
    assert (released, moved) == (2, 6)


@pytest.mark.parametrize("released", [0, 5])
def test_release_outside_the_first_word_fails(released):
    params = plausible()
    with pytest.raises(MeasureError, match="release"):
        modelcompare.model_errors(params, PERIOD, BAND, preset_for(params, 10 * PS), 40 * PERIOD,
                                  released=released)


# Small step after the hold, on the tracking gear's filter state

CASES = Path(__file__).resolve().parent / "cases"
CORNERS = ("tt", "ss", "ff", "ss_cold")
LOCK_COUNT = 1
GEAR = 0x4E
HOLD_WORDS = 16
HOLD_CYCLES = 4 * HOLD_WORDS
WORDS = modelcompare.STATE_WORDS
# The run's logic waveform: clk4 edges from FIRST_EDGE, the detector's release before the first
# and the step a few tens of ps after the edge at the end of the hold, as in the settling run
FIRST_EDGE = 1e-9
RELEASE = 0.5e-9
STEP_DELAY = 30 * PS


def corner_setup(corner):
    """Committed parameters of a corner, its lock period, band, preset, the step and its signed size in codes."""
    from model.line import Line
    from model.params import load
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
    loop = importlib.import_module("loop")
    path = CASES / f"model_params_{corner}.json"
    params = load(path)
    period = 1e-6 / json.loads(json.loads(path.read_text())["source"]["params"])["lock_mhz"]
    line = Line(params)
    band, lock_code, preset = loop.choose_band(line, period, params.tau_v)
    # D falls as the code rises, so the codes follow a step of D with its own sign
    gain = line.delay(band, lock_code - 0.5) - line.delay(band, lock_code + 0.5)
    step = loop.STEP_TAU * params.tau_v
    return params, period, band, preset, step, step / gain


def reference_run(params, period, band, preset, step, words=WORDS + 2, max_words=600):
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
    run_codes = [state.dac for state in states[at_step:]]
    return modelcompare.small_step_error_pct(params, period, read, index, run_codes, step, step_codes)


def large_step_pct(params, model_params, period, band, preset):
    """The large step of model_params against params standing as the run, up to the end of its hold.

    The run is released as the settling run is, half a word ahead of its first clk4 edge.
    """
    times, errors, lock_cycle = modelcompare.model_errors(params, period, band, preset, 600 * period, False,
                                                          LOCK_COUNT, GEAR, modelcompare.RELEASE_LEAD_CYCLES)
    assert lock_cycle is not None, "the reference did not lock"
    kept = times <= (lock_cycle + HOLD_CYCLES) * period
    return modelcompare.large_step_error_pct(model_params, period, band, preset, times[kept], errors[kept],
                                             False, LOCK_COUNT, GEAR)[0]


def reported(folder, params, model_params, corner_values):
    """model_error_pct of model_params against params standing as the run, with its large and small steps."""
    period, band, preset, step, step_codes = corner_values
    states, at_step = reference_run(params, period, band, preset, step)
    small = small_step_from_vcd(folder, model_params, period, states, at_step, step, step_codes)
    large = large_step_pct(params, model_params, period, band, preset)
    return max(large, small.figure), large, small


def parts(figure, large, small):
    return (f"model_error_pct {figure:.1f}% (large step {large:.1f}%; small step state {small.state_pct:.1f}%, "
            f"settling time {small.settling_pct:.1f}%, overshoot {small.overshoot_pct:.1f} points)")


@pytest.mark.parametrize("corner", CORNERS)
def test_right_model_against_itself_is_zero(corner, tmp_path):
    params, period, band, preset, step, step_codes = corner_setup(corner)
    figure, large, small = reported(tmp_path, params, params, (period, band, preset, step, step_codes))
    moved = small.run[-1] - small.run[0]
    print(f"{corner}: band {band}, preset {preset}, step {step * 1e12:+.2f} ps = {step_codes:+.2f} codes; the state "
          f"moves {moved:+.2f} codes in {WORDS} words, settles after {small.run_response.settling_words:.1f} words "
          f"with {small.run_response.overshoot_pct:.1f}% overshoot; {parts(figure, large, small)}")
    assert figure == large == small.figure == 0.0
    # the state moves the step's way by a third of the step at least
    assert moved * np.sign(step_codes) > 0.3 * abs(step_codes)


def wrong_model(params, name):
    """Deliberate test models: the committed parameters with one of them wrong."""
    if name == "detector gain doubled":
        return params.replace(tau_v=params.tau_v / 2)
    if name == "1 ps detector offset":
        return params.replace(detector_offset=params.detector_offset + 1e-12)
    if name == "DAC lag tripled":
        return params.replace(dac_lag=3 * params.dac_lag)
    raise ValueError(name)


WRONG_MODELS = ("detector gain doubled", "1 ps detector offset", "DAC lag tripled")

# Wrong models that model_error_pct does not catch, with their figures
MISSES = {
    ("tt", "DAC lag tripled"): "tt: model_error_pct 10.0% (large step 10.0%; small step state 1.6%, settling time "
                               "1.4%, overshoot 0.0 points); with the detector's words handed over as ldv_des4 does, "
                               "a lag of 1.9 ns in place of 0.64 ns ends the acquisition gear one code away",
    ("ss", "DAC lag tripled"): "ss: model_error_pct 4.1% (large step 4.1%; small step state 1.1%, settling time "
                               "2.0%, overshoot 0.0 points); the tracking gear moves a code every few updates, so "
                               "a lag of 6.0 ns in place of 2.0 ns moves its state by under 2% of the step",
    ("ss_cold", "DAC lag tripled"): "ss_cold: model_error_pct 7.7% (large step 7.7%; small step state 0.6%, "
                                    "settling time 1.1%, overshoot 0.0 points); a lag of 2.2 ns in place of 0.7 ns "
                                    "moves the tracking gear's state by under 1% of the step",
}


def listed(corner, name):
    if (corner, name) in MISSES:
        return pytest.param(corner, name, marks=pytest.mark.xfail(strict=True, reason=MISSES[corner, name]))
    return pytest.param(corner, name)


@pytest.mark.parametrize("corner, name", [listed(corner, name) for name in WRONG_MODELS for corner in CORNERS])
def test_reported_figure_fails_a_wrong_model(corner, name, tmp_path):
    # Deliberate test model: the right model stands as the run, and the wrong one gets its logic at the step
    params, period, band, preset, step, step_codes = corner_setup(corner)
    figure, large, small = reported(tmp_path, params, wrong_model(params, name),
                                    (period, band, preset, step, step_codes))
    print(f"{corner}, {name}: {parts(figure, large, small)}")
    assert figure > 20.0


# A run and a model with updates on words 1, 5, 9 ... and the codes falling by a 4-code step
STEP_CODES = -4.0
UPDATES = list(range(1, WORDS + 1, 4))


def record(moves):
    """Filter state after each word from 100.0, moved to each given value on the given update word."""
    values = np.full(WORDS + 1, 100.0)
    for word, value in moves.items():
        values[word:] = value
    return values


RUN = record({1: 99.0, 5: 98.0, 9: 97.0, 13: 96.0})
# faster, with half a code of overshoot
MODEL = record({1: 99.0, 5: 97.0, 9: 95.5, 13: 96.0})


SAMPLES = [0] + UPDATES


def test_step_response_known_answer():
    # final 96; band 0.8 code; the run last stands 1 code off on word 9 and 0 on word 13
    response = modelcompare.step_response(RUN, SAMPLES, STEP_CODES)
    assert response.final == 96.0 and response.overshoot_pct == 0.0
    assert abs(response.settling_words - (9 + 4 * (1 - 0.8) / 1)) < 1e-9
    # the model leaves 1 code on word 5, stands 0.5 past the final state on word 9
    response = modelcompare.step_response(MODEL, SAMPLES, STEP_CODES)
    assert abs(response.settling_words - (5 + 4 * (1 - 0.8) / 0.5)) < 1e-9
    assert abs(response.overshoot_pct - 12.5) < 1e-9
    # with the step's sign swapped the start counts as overshoot
    assert modelcompare.step_response(RUN, SAMPLES, -STEP_CODES).overshoot_pct == 100.0


def test_small_step_known_answer_in_both_orders():
    small = modelcompare.compare_states(RUN, SAMPLES, MODEL, SAMPLES, STEP_CODES)
    assert abs(small.state_pct - 37.5) < 1e-9
    assert abs(small.settling_pct - 100 * (9.8 - 6.6) / 9.8) < 1e-9
    assert abs(small.overshoot_pct - 12.5) < 1e-9
    assert small.figure == small.state_pct
    # swapped, the settling time is taken relative to the other record
    swapped = modelcompare.compare_states(MODEL, SAMPLES, RUN, SAMPLES, STEP_CODES)
    assert abs(swapped.state_pct - 37.5) < 1e-9 and abs(swapped.overshoot_pct - 12.5) < 1e-9
    assert abs(swapped.settling_pct - 100 * (9.8 - 6.6) / 6.6) < 1e-9
    assert swapped.figure == swapped.settling_pct
    # a step twice the size halves the state's part
    assert abs(modelcompare.compare_states(RUN, SAMPLES, MODEL, SAMPLES, 2 * STEP_CODES).state_pct
               - 18.75) < 1e-9


def test_small_step_figure_is_the_largest_part():
    # two codes apart on word 9, with a code of overshoot: the state sets the figure
    deep = record({1: 99.0, 5: 98.0, 9: 95.0, 13: 96.0})
    small = modelcompare.compare_states(RUN, SAMPLES, deep, SAMPLES, STEP_CODES)
    assert abs(small.overshoot_pct - 25.0) < 1e-9 and abs(small.state_pct - 50.0) < 1e-9
    assert small.settling_pct == 0.0 and small.figure == small.state_pct
    # the largest state difference is found on whichever word it falls, in either order
    for first, second in ((RUN, deep), (deep, RUN)):
        assert abs(modelcompare.compare_states(first, SAMPLES, second, SAMPLES, STEP_CODES).state_pct - 50.0) < 1e-9
    # a model that lingers 0.9 code off on word 13: the settling time sets the figure
    slow = record({1: 99.0, 5: 98.0, 9: 97.0, 13: 96.9, 17: 96.5, 21: 96.0})
    small = modelcompare.compare_states(RUN, SAMPLES, slow, SAMPLES, STEP_CODES)
    assert abs(small.model_response.settling_words - (13 + 4 * 0.1 / 0.4)) < 1e-9
    assert abs(small.state_pct - 22.5) < 1e-9 and small.overshoot_pct == 0.0
    assert abs(small.settling_pct - 100 * (14.0 - 9.8) / 9.8) < 1e-9 and small.figure == small.settling_pct


def test_settling_is_interpolated_between_updates():
    # entering the band from 0.9 code rather than 1 code off settles 0.36 word earlier, not a whole update
    nearer = record({1: 99.0, 5: 98.0, 9: 96.9, 13: 96.0})
    response = modelcompare.step_response(nearer, SAMPLES, STEP_CODES)
    assert abs(response.settling_words - (9 + 4 * 0.1 / 0.9)) < 1e-9


def test_a_record_still_on_its_way_reads_no_overshoot():
    # a state falling 0.08 code an update is past the mean of its last two updates by 0.04 code
    ramp = record({word: 99.0 - 0.08 * index for index, word in enumerate(UPDATES)})
    response = modelcompare.step_response(ramp, SAMPLES, STEP_CODES)
    assert ramp[-1] < response.final and response.overshoot_pct == 0.0


@pytest.mark.parametrize("run, model, step_codes, message", [
    (RUN[:WORDS], MODEL, STEP_CODES, "fewer than"),                      # run too short
    (RUN, MODEL[:20], STEP_CODES, "fewer than"),                         # model too short
    (np.where(np.arange(WORDS + 1) == 7, np.nan, RUN), MODEL, STEP_CODES, "not a filter state"),
    (RUN + 200.0, MODEL, STEP_CODES, "not a filter state"),              # outside the DAC
    (RUN, MODEL, 0.0, "non-zero"),                                       # no step
    (RUN, MODEL, float("nan"), "non-zero"),
    (np.full(WORDS + 1, 100.0), MODEL, STEP_CODES, "too little"),        # the run never moves
    (record({1: 99.0, 45: 95.0}), MODEL, STEP_CODES, "run's filter state is not within"),  # still moving at the end
    (RUN, record({1: 99.0, 45: 95.0}), STEP_CODES, "model's filter state is not within"),
])
def test_small_step_garbled_short_or_unsettled_input_fails(run, model, step_codes, message):
    with pytest.raises(MeasureError, match=message):
        modelcompare.compare_states(run, SAMPLES, model, SAMPLES, step_codes)


def test_sample_words_that_do_not_start_at_the_step_fail():
    with pytest.raises(MeasureError, match="start at the step"):
        modelcompare.compare_states(RUN, UPDATES, MODEL, SAMPLES, STEP_CODES)
    with pytest.raises(MeasureError, match="start at the step"):
        modelcompare.compare_states(RUN, SAMPLES, MODEL, [0] + UPDATES[::-1], STEP_CODES)


def test_filter_state_is_code_and_residue():
    # the reset residue stands at the code, and a carry moves the state by a 1024th of a code
    assert modelcompare.filter_state(140, 512) == 140.0
    assert modelcompare.filter_state(140, 0) == 139.5
    assert modelcompare.filter_state(139, 1023) == 139.5 - 1 / 1024
    state = modelcompare.LogicState({"dac": 77, "residue": 768}, {})
    assert state.filter_state == 77.25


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


def test_run_codes_that_disagree_with_the_logic_fail():
    params, period, step, step_codes, states, at_step = tt_reference()
    codes = [state.dac for state in states[at_step:]]
    codes[6] += 1
    with pytest.raises(MeasureError, match="word 6"):
        modelcompare.small_step_error_pct(params, period, states, at_step, codes, step, step_codes)


def test_a_run_that_leaves_the_tracking_gear_fails():
    params, period, step, step_codes, states, at_step = tt_reference()
    states = [modelcompare.LogicState(dict(state.flops), state.registers) for state in states]
    states[at_step + 30].flops["state"] = ACQUIRE
    with pytest.raises(MeasureError, match="left the tracking gear .* word 30"):
        modelcompare.small_step_error_pct(params, period, states, at_step, [state.dac for state in states[at_step:]],
                                          step, step_codes)


def test_a_run_that_ends_before_the_last_compared_word_fails(tmp_path):
    params, period, step, step_codes, states, at_step = tt_reference()
    # the dump closes the state after word 40 only
    logic_vcd(tmp_path / "settling.vcd", states[:at_step + 41], FIRST_EDGE, 4 * period)
    _, read, index = modelcompare.step_states(tmp_path / "settling.vcd", RELEASE,
                                              FIRST_EDGE + (at_step - 1) * 4 * period + STEP_DELAY)
    with pytest.raises(MeasureError, match=f"40 words after the step, fewer than {WORDS}"):
        modelcompare.small_step_error_pct(params, period, read, index, [state.dac for state in read[index:]],
                                          step, step_codes)


def test_the_handed_residue_decides_the_response():
    # the right model given the run's state reproduces it; given a residue half a code away it does not
    params, period, step, step_codes, states, at_step = tt_reference()
    run_states = [state.filter_state for state in states[at_step + 1:at_step + 1 + WORDS]]
    model = modelcompare.model_step_from_run(params, period, states[:at_step + 2], step, WORDS)
    assert [state.filter_state for state in model] == run_states
    shifted = [modelcompare.LogicState(dict(state.flops), state.registers) for state in states[:at_step + 2]]
    shifted[-2].flops["residue"] = (shifted[-2].flops["residue"] + 512) % 1024
    moved = [state.filter_state for state in modelcompare.model_step_from_run(params, period, shifted, step, WORDS)]
    print(f"run     {[round(value, 3) for value in run_states[:20:4]]}\n"
          f"shifted {[round(value, 3) for value in moved[:20:4]]}")
    assert moved != run_states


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

"""Model comparison tests"""
import importlib
import json
import sys
from pathlib import Path

import numpy as np
import pytest

from ledvern import modelcompare
from ledvern.measure import MeasureError
from model.loop import Loop, preset_registers
from test_model import plausible, plausible_points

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
WORDS = 48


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


def small_step(params, period, band, preset, step):
    return modelcompare.model_step_codes(params, period, band, preset, step, WORDS, HOLD_WORDS, LOCK_COUNT, GEAR)


def small_step_pct(run, model, step_codes):
    """The small step figure with the first record standing as the run."""
    run_before, run_codes, _ = run
    _, model_codes, model_update = model
    return modelcompare.step_codes_error_pct(run_before, run_codes[:24], model_codes, model_update, step_codes)[0]


def large_step_codes(params, period, band, preset, words=WORDS):
    """DAC code after every clk4 word from the preset, in the settling run's gear."""
    loop = Loop(params, period, preset_registers(band, preset, False, registers={4: LOCK_COUNT, 5: GEAR}))
    codes = []
    for _ in range(words):
        loop.step()
        codes.append(loop.logic.dac)
    return codes


def large_step_pct(params, wrong, period, band, preset):
    times, errors, _ = modelcompare.model_errors(params, period, band, preset, 160 * period, False,
                                                 LOCK_COUNT, GEAR)
    model_times, model_errors, _ = modelcompare.model_errors(wrong, period, band, preset, 160 * period, False,
                                                             LOCK_COUNT, GEAR)
    return modelcompare.model_error_pct(times, errors, model_times, model_errors, period)[0]


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_small_step_model_against_itself_is_zero(corner):
    params, period, band, preset, step, step_codes = corner_setup(corner)
    record = small_step(params, period, band, preset, step)
    print(f"{corner}: band {band}, preset {preset}, step {step * 1e12:+.2f} ps = {step_codes:.2f} codes, "
          f"from DAC {record[0]}: {record[1][:24]}")
    assert small_step_pct(record, record, step_codes) == 0.0
    # the update that the model's logic reports is the one that its codes give
    assert record[2] == modelcompare.run_first_update(record[0], record[1])
    # the step moves the DAC down, inside the tracking gear
    assert min(record[1]) < record[0]


def wrong_model(params, name):
    """Deliberate test models: the committed parameters with one of them wrong."""
    if name == "detector gain doubled":
        return params.replace(tau_v=params.tau_v / 2)
    if name == "1 ps detector offset":
        return params.replace(detector_offset=params.detector_offset + 1e-12)
    if name == "DAC lag tripled":
        return params.replace(dac_lag=3 * params.dac_lag)
    raise ValueError(name)


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
@pytest.mark.parametrize("name", ["detector gain doubled", "1 ps detector offset"])
def test_small_step_fails_a_wrong_model(corner, name):
    # Deliberate test model: the right model stands as the run, and the wrong one is compared with it
    params, period, band, preset, step, step_codes = corner_setup(corner)
    run = small_step(params, period, band, preset, step)
    model = small_step(wrong_model(params, name), period, band, preset, step)
    figure = small_step_pct(run, model, step_codes)
    print(f"{corner}, {name}: small step {figure:.1f}%\n  run   {run[1][:20]}\n  model {model[1][:20]}")
    assert figure > 20.0


@pytest.mark.parametrize("corner", ["tt", "ss", "ff"])
def test_dac_lag_tripled(corner):
    # Deliberate test model: the DAC lag tripled; where it moves any DAC code of either step,
    # the larger of the two figures must exceed 20%
    params, period, band, preset, step, step_codes = corner_setup(corner)
    wrong = wrong_model(params, "DAC lag tripled")
    run, model = small_step(params, period, band, preset, step), small_step(wrong, period, band, preset, step)
    small_moves = run[1] != model[1]
    large_moves = large_step_codes(params, period, band, preset) != large_step_codes(wrong, period, band, preset)
    small = small_step_pct(run, model, step_codes)
    large = large_step_pct(params, wrong, period, band, preset)
    print(f"{corner}: a tripled DAC lag moves {'a' if small_moves else 'no'} code of the small step and "
          f"{'a' if large_moves else 'no'} code of the large step; small step {small:.1f}%, large step {large:.1f}%")
    if small_moves or large_moves:
        assert max(small, large) > 20.0
    else:
        assert small == 0.0


def test_small_step_known_answer_and_both_orders():
    # updates fall on words 1, 5, 9 ... in both records
    run = [100, 99, 99, 99, 99, 98, 98, 98, 98, 97] + [97] * 10
    model = [100, 99, 99, 99, 99, 99, 99, 99, 99, 97] + [97] * 10
    figure, run_words, model_words = modelcompare.step_codes_error_pct(100, run, model, 1, 2.0, compared=16)
    assert figure == pytest.approx(50.0)
    assert run_words[:5] == [99, 99, 99, 99, 98] and model_words[4] == 99
    swapped, _, _ = modelcompare.step_codes_error_pct(100, model, run, 1, 2.0, compared=16)
    assert swapped == pytest.approx(50.0)
    # two codes apart is twice the figure
    further = [100, 99, 99, 99, 99, 98, 98, 98, 98, 95] + [95] * 10
    assert modelcompare.step_codes_error_pct(100, run, further, 1, 2.0, compared=16)[0] == pytest.approx(100.0)


def test_small_step_alignment_follows_the_run_update_phase():
    # the run's first move on word 6 puts its updates on words 2, 6, 10 ...; a model with the
    # same response one update later reads one code apart
    run = [120] * 6 + [121] * 14
    model = [120] * 10 + [121] * 10
    assert modelcompare.run_first_update(120, run) == 2
    assert modelcompare.step_codes_error_pct(120, run, model, 2, 4.0, compared=12)[0] == pytest.approx(25.0)
    # aligned at the model's matching update, they agree
    assert modelcompare.step_codes_error_pct(120, run, run, 2, 4.0, compared=12)[0] == 0.0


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
        modelcompare.step_codes_error_pct(100, run, model, 0, step_codes)

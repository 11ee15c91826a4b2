"""Model comparison tests"""
import numpy as np
import pytest

from ledvern import modelcompare
from ledvern.measure import MeasureError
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

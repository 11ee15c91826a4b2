"""Static phase figures of the loop bench (ledvern/staticphase.py)"""
import math

import numpy as np
import pytest

from ledvern import measure, staticphase

PS = 1e-12
NS = 1e-9
TIGHT = 0.001


def ps(value):
    return value / PS


def code_record(changes, end=10 * NS, step=1e-12):
    """Time points every step and the DAC code held at each, changing at the given times."""
    time = np.arange(0.0, end + step / 2, step)
    codes = np.zeros(time.size, dtype=int)
    for moment, code in changes:
        codes[time >= moment] = code
    return time, codes


# Shares of the hold

def test_code_shares_known_answer():
    print("code 100 until 6 ns, then 101, over two windows")
    time, codes = code_record([(0.0, 100), (6 * NS, 101)])
    shares = staticphase.code_shares(time, codes, 2 * NS, 10 * NS)
    assert shares[100] == pytest.approx(0.5, abs=1e-3) and shares[101] == pytest.approx(0.5, abs=1e-3)
    shares = staticphase.code_shares(time, codes, 0.0, 8 * NS)
    assert shares[100] == pytest.approx(0.75, abs=1e-3) and shares[101] == pytest.approx(0.25, abs=1e-3)
    assert sum(shares.values()) == pytest.approx(1.0, abs=1e-9)


def test_code_shares_in_both_orders():
    print("the same hold with the codes the other way round")
    time, codes = code_record([(0.0, 101), (6 * NS, 100)])
    shares = staticphase.code_shares(time, codes, 0.0, 8 * NS)
    assert shares[101] == pytest.approx(0.75, abs=1e-3) and shares[100] == pytest.approx(0.25, abs=1e-3)


def test_code_shares_fail_on_a_garbled_record():
    print("feeding a window outside the record, unequal arrays and time running back")
    time, codes = code_record([(0.0, 100)])
    with pytest.raises(measure.MeasureError):
        staticphase.code_shares(time, codes, 5 * NS, 11 * NS)
    with pytest.raises(measure.MeasureError):
        staticphase.code_shares(time, codes[:-1], 0.0, 5 * NS)
    with pytest.raises(measure.MeasureError):
        staticphase.code_shares(time[::-1], codes, 0.0, 5 * NS)
    with pytest.raises(measure.MeasureError):
        staticphase.code_shares(time, codes, 5 * NS, 5 * NS)


def test_two_codes_picks_the_longest_held():
    print("three codes held, given in both orders")
    assert staticphase.two_codes({99: 0.1, 100: 0.7, 101: 0.2}) == (100, 101)
    assert staticphase.two_codes({101: 0.7, 100: 0.2, 99: 0.1}) == (101, 100)
    assert staticphase.two_codes({100: 0.5, 101: 0.5}) == (100, 101)
    assert staticphase.two_codes({101: 0.5, 100: 0.5}) == (100, 101)
    assert staticphase.two_codes({160: 1.0}) == (160, None)
    with pytest.raises(measure.MeasureError):
        staticphase.two_codes({})
    with pytest.raises(measure.MeasureError):
        staticphase.two_codes({100: math.nan, 101: 0.5})


# Weighted hold figure

def test_weighted_error_known_answer_both_orders():
    print("-2.4 ps at DAC 160 and -3.0 ps at 161, weighted 3 to 1 and 1 to 3")
    errors = {160: -2.4 * PS, 161: -3.0 * PS}
    figure, covered = staticphase.weighted_error(errors, {160: 0.75, 161: 0.25})
    assert ps(figure) == pytest.approx(-2.55, abs=TIGHT) and covered == pytest.approx(1.0)
    figure, _ = staticphase.weighted_error(errors, {160: 0.25, 161: 0.75})
    assert ps(figure) == pytest.approx(-2.85, abs=TIGHT)
    figure, _ = staticphase.weighted_error({161: -3.0 * PS, 160: -2.4 * PS}, {161: 0.25, 160: 0.75})
    assert ps(figure) == pytest.approx(-2.55, abs=TIGHT)


def test_weighted_error_takes_the_shares_over_its_codes():
    print("a third code held a tenth of the hold is left out of the weights")
    errors = {100: +1.0 * PS, 101: -1.0 * PS}
    figure, covered = staticphase.weighted_error(errors, {99: 0.1, 100: 0.6, 101: 0.3})
    assert ps(figure) == pytest.approx(1 / 3, abs=TIGHT) and covered == pytest.approx(0.9)
    # a code of the hold cases that the hold never visited weighs nothing
    figure, covered = staticphase.weighted_error(errors, {100: 1.0, 101: 0.0})
    assert ps(figure) == pytest.approx(1.0, abs=TIGHT) and covered == pytest.approx(1.0)


def test_weighted_error_fails_on_missing_or_garbled_input():
    print("feeding no errors, a code without a share, a negative share and a nan error")
    with pytest.raises(measure.MeasureError):
        staticphase.weighted_error({}, {100: 1.0})
    with pytest.raises(measure.MeasureError):
        staticphase.weighted_error({100: 1 * PS, 102: 0.0}, {100: 0.5, 101: 0.5})
    with pytest.raises(measure.MeasureError):
        staticphase.weighted_error({100: 1 * PS}, {100: -0.5})
    with pytest.raises(measure.MeasureError):
        staticphase.weighted_error({100: math.nan}, {100: 1.0})
    with pytest.raises(measure.MeasureError):
        staticphase.weighted_error({100: 1 * PS, 101: 2 * PS}, {100: 0.0, 101: 0.0})


# Zero of the transistor line

def test_zero_code_between_two_holds():
    print("+0.6 ps at DAC 100 and -0.2 ps at 101 put the zero three quarters of the way")
    assert staticphase.zero_code({100: +0.6 * PS, 101: -0.2 * PS}, 0.5 * PS) == pytest.approx(100.75)
    assert staticphase.zero_code({101: -0.2 * PS, 100: +0.6 * PS}, 0.5 * PS) == pytest.approx(100.75)
    assert staticphase.zero_code({100: +0.2 * PS, 101: -0.6 * PS}, 0.5 * PS) == pytest.approx(100.25)


def test_zero_code_beyond_two_holds_takes_the_gain():
    print("both holds late, then both early: the nearer one and the gain give the zero")
    assert staticphase.zero_code({100: +1.0 * PS, 101: +0.4 * PS}, 0.5 * PS) == pytest.approx(101.8)
    assert staticphase.zero_code({100: -0.3 * PS, 101: -0.9 * PS}, 0.6 * PS) == pytest.approx(99.5)
    # an error that rises with the code brackets nothing, so the nearer hold decides
    assert staticphase.zero_code({100: -0.1 * PS, 101: +0.3 * PS}, 0.5 * PS) == pytest.approx(99.8)


def test_zero_code_fails_on_missing_or_garbled_input():
    print("feeding no hold, a zero gain and a nan error")
    with pytest.raises(measure.MeasureError):
        staticphase.zero_code({}, 0.5 * PS)
    with pytest.raises(measure.MeasureError):
        staticphase.zero_code({100: 1 * PS}, 0.0)
    with pytest.raises(measure.MeasureError):
        staticphase.zero_code({100: math.nan, 101: 1 * PS}, 0.5 * PS)


# Half density at doubled wire loads

def test_half_density_error_between_two_holds():
    print("+1.0 ps at 0.70 ones and -0.6 ps at 0.30, then an uneven pair, in both orders")
    holds = [(100, +1.0 * PS, 0.70), (101, -0.6 * PS, 0.30)]
    error, pair = staticphase.half_density_error(holds)
    assert ps(error) == pytest.approx(+0.2, abs=TIGHT)
    assert staticphase.bracketed(holds)
    error, _ = staticphase.half_density_error(holds[::-1])
    assert ps(error) == pytest.approx(+0.2, abs=TIGHT)
    # three quarters of the way from 0.35 to 0.55 in density
    error, _ = staticphase.half_density_error([(100, +0.2 * PS, 0.55), (101, -0.6 * PS, 0.35)])
    assert ps(error) == pytest.approx(0.0, abs=TIGHT)
    error, _ = staticphase.half_density_error([(101, -0.6 * PS, 0.35), (100, +0.2 * PS, 0.55)])
    assert ps(error) == pytest.approx(0.0, abs=TIGHT)


def test_half_density_error_takes_the_nearest_bracketing_pair():
    print("three holds: the pair either side of a half nearest to it")
    holds = [(99, +2.0 * PS, 0.90), (100, +1.0 * PS, 0.60), (101, -0.6 * PS, 0.40)]
    error, pair = staticphase.half_density_error(holds)
    assert {pair[0][0], pair[1][0]} == {100, 101}
    assert ps(error) == pytest.approx(+0.2, abs=TIGHT)


def test_half_density_error_beyond_two_holds_and_at_a_half():
    print("both holds above a half, then both exactly at it")
    holds = [(100, +1.0 * PS, 0.70), (101, +0.5 * PS, 0.60)]
    error, _ = staticphase.half_density_error(holds)
    assert ps(error) == pytest.approx(0.0, abs=TIGHT)
    assert not staticphase.bracketed(holds)
    error, _ = staticphase.half_density_error([(100, +0.4 * PS, 0.5), (101, -0.2 * PS, 0.5)])
    assert ps(error) == pytest.approx(0.1, abs=TIGHT)


def test_half_density_error_fails_on_missing_or_garbled_input():
    print("feeding one hold, equal densities off a half, a density over one and a nan error")
    with pytest.raises(measure.MeasureError):
        staticphase.half_density_error([(100, 1 * PS, 0.6)])
    with pytest.raises(measure.MeasureError):
        staticphase.half_density_error([(100, 1 * PS, 0.6), (101, 0.0, 0.6)])
    with pytest.raises(measure.MeasureError):
        staticphase.half_density_error([(100, 1 * PS, 1.2), (101, 0.0, 0.4)])
    with pytest.raises(measure.MeasureError):
        staticphase.half_density_error([(100, math.nan, 0.6), (101, 0.0, 0.4)])


# Static phase with mismatch

def test_mismatch_sum_sign():
    print("a path slower on tap 8 settles tap 8 early, so it adds to an early loop")
    assert ps(staticphase.mismatch_sum(-1.96 * PS, +1.38 * PS)) == pytest.approx(-3.34, abs=TIGHT)
    assert ps(staticphase.mismatch_sum(-1.96 * PS, -1.38 * PS)) == pytest.approx(-0.58, abs=TIGHT)
    assert ps(staticphase.mismatch_sum(+1.00 * PS, -1.38 * PS)) == pytest.approx(+2.38, abs=TIGHT)


def test_mismatch_worst_in_both_orders():
    print("two loop figures and two seeds, given each way round")
    loop_errors = [-1.96 * PS, -0.5 * PS]
    offsets = {1: +1.38 * PS, 2: -1.10 * PS}
    worst, sums = staticphase.mismatch_worst(loop_errors, offsets)
    assert ps(worst) == pytest.approx(-3.34, abs=TIGHT)
    assert ps(sums[1]) == pytest.approx(-3.34, abs=TIGHT) and ps(sums[2]) == pytest.approx(-0.86, abs=TIGHT)
    worst, sums = staticphase.mismatch_worst(loop_errors[::-1], {2: -1.10 * PS, 1: +1.38 * PS})
    assert ps(worst) == pytest.approx(-3.34, abs=TIGHT) and ps(sums[2]) == pytest.approx(-0.86, abs=TIGHT)
    # a late loop is worst with the seed that settles tap 8 later
    worst, _ = staticphase.mismatch_worst([+1.0 * PS], {1: -2.0 * PS, 2: +0.5 * PS})
    assert ps(worst) == pytest.approx(+3.0, abs=TIGHT)
    worst, _ = staticphase.mismatch_worst([+1.0 * PS], {2: +0.5 * PS, 1: -2.0 * PS})
    assert ps(worst) == pytest.approx(+3.0, abs=TIGHT)


def test_mismatch_worst_takes_the_worse_loop_figure_for_each_seed():
    print("loop figures of either sign: each seed takes the one it adds to")
    worst, sums = staticphase.mismatch_worst([+0.3 * PS, -0.5 * PS], {1: +0.8 * PS, 2: -0.8 * PS})
    assert ps(sums[1]) == pytest.approx(-1.3, abs=TIGHT) and ps(sums[2]) == pytest.approx(+1.1, abs=TIGHT)
    assert ps(worst) == pytest.approx(-1.3, abs=TIGHT)


def test_mismatch_worst_fails_on_missing_or_garbled_input():
    print("feeding no loop figure, no seed and a nan offset")
    with pytest.raises(measure.MeasureError):
        staticphase.mismatch_worst([], {1: 1 * PS})
    with pytest.raises(measure.MeasureError):
        staticphase.mismatch_worst([1 * PS], {})
    with pytest.raises(measure.MeasureError):
        staticphase.mismatch_worst([1 * PS], {1: math.nan})

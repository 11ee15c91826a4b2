"""Behavioural line tests"""
import re

import pytest

from ledvern import behavioural, measure

PS = 1e-12
FIT = {"band": 8, "d_coefficients": [600 * PS, -0.5 * PS, 4e-16], "lag_s": 300 * PS,
       "d_start_s": 540 * PS, "rise0_s": 20 * PS, "rise8_s": 24 * PS, "fall0_s": 18 * PS,
       "fall8_s": 22 * PS}


def target_ns(text, code):
    """Value of the line's D target in ns at a code, read back from the B-source."""
    expression = re.search(r"^btarget target 0 v = (.*)$", text, re.M).group(1)
    return eval(expression.replace("v(code)", str(code)))


def test_code_expression():
    expression = behavioural.code_expression(["d0", "d1", "d2"], 0.7)
    values = {"d0": 0.7, "d1": 0.0, "d2": 0.7}
    total = eval(re.sub(r"v\((d\d)\) > ([0-9.]+) \? 1 : 0", lambda m: str(int(values[m.group(1)] > float(m.group(2)))),
                        expression))
    assert total == 5


def test_target_follows_the_polynomial():
    print("D target of the behavioural line at codes 0, 100 and 255")
    text = behavioural.line_subckt(FIT, 0.7)
    for code in (0, 100, 255):
        expected = (600 - 0.5 * code + 0.0004 * code ** 2) * 1e-3
        assert target_ns(text, code) == pytest.approx(expected, abs=1e-9)


@pytest.mark.parametrize("kick, target, lagged", [(None, 0.0, 1.0), (1.25, 1.25, -0.25), (0.5, 0.5, 0.5)])
def test_kick_splits_the_step(kick, target, lagged):
    fit = dict(FIT) if kick is None else dict(FIT, kick=kick)
    text = behavioural.line_subckt(fit, 0.7)
    match = re.search(r"^bdelay delay 0 v = ([-0-9.]+)\*v\(target\) \+ ([-0-9.]+)\*v\(lagged\)$", text, re.M)
    assert float(match.group(1)) == pytest.approx(target, abs=1e-9)
    assert float(match.group(2)) == pytest.approx(lagged, abs=1e-9)
    assert re.search(r"^clag lagged 0 3\.000000e-13 ic=0\.540000$", text, re.M)


def test_taps_and_stages():
    text = behavioural.line_subckt(FIT, 0.7, taps=[0, 4, 8])
    assert text.splitlines()[0].endswith("tap0 tap4 tap8")
    # every stage stays, the unlisted taps as inside nodes
    assert text.count("bramp") == 9
    assert "hidden3" in text and "tap3" not in text


@pytest.mark.parametrize("change", [dict(d_coefficients=[]), dict(lag_s=0.0), dict(kick=-0.1),
                                    dict(kick=5.5)])
def test_bad_fit_fails(change):
    with pytest.raises(measure.MeasureError):
        behavioural.line_subckt(dict(FIT, **change), 0.7)
    with pytest.raises(measure.MeasureError):
        behavioural.line_subckt(FIT, 0.7, taps=[0, 4])


def test_lag_is_a_plain_rc():
    text = behavioural.line_subckt(FIT, 0.7)
    assert "rlag target lagged 1k" in text and "release" not in text

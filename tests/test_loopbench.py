"""Loop bench measurement tests"""
import importlib
import sys

import numpy as np
import pytest

from ledvern import behavioural, measure, spice

sys.path.insert(0, str(spice.ROOT / "benches"))
loop = importlib.import_module("loop")

PS = 1e-12
PERIOD = 500 * PS
VDD = 0.7
FIT = {"gain_s": 1 * PS, "line_coefficients": [600 * PS, -1 * PS], "fit_residual_s": 0.0}


@pytest.mark.parametrize("zero, late, early", [(+1 * PS, 99, 103), (-1 * PS, 97, 101), (0.0, 98, 102)])
def test_case_codes_from_the_zero(zero, late, early):
    print(f"zero {zero / PS:+.1f} ps at DAC 100: late case at DAC {late}, early at DAC {early}")
    codes, notes = loop.case_codes(FIT, 100, zero, 4 * PS)
    assert codes == {+1: late, -1: early}
    assert len(notes) == 2 and "expected +2.00 ps" in notes[0] and "expected -2.00 ps" in notes[1]


def test_case_codes_state_the_rounding():
    # 1.6 codes round to 2, 0.4 ps off on a straight line
    _, notes = loop.case_codes(FIT, 100, 0.4 * PS, 4 * PS)
    assert "rounding 0.40 ps" in notes[0] and "bend 0.00 ps" in notes[0]


def test_case_codes_fail_at_no_offset():
    with pytest.raises(measure.MeasureError, match="rounds to no offset"):
        loop.case_codes(FIT, 100, 2.2 * PS, 4 * PS)
    with pytest.raises(measure.MeasureError, match="outside the DAC"):
        loop.case_codes(FIT, 254, 0.0, 4 * PS)


def settling_record(step_at, moves, step=-2 * PS, words=40, lock_at=10e-9):
    """A settling run's saved nodes: clk4 every four periods, the DAC moving at given clk4 edges."""
    time = np.arange(0.0, lock_at + (words + 24) * 4 * PERIOD, 5 * PS)
    clk4 = np.where((time % (4 * PERIOD)) < 2 * PERIOD, VDD, 0.0)
    code = np.full(time.size, 100)
    for edge, value in moves:
        code[time >= edge + 20 * PS] = value
    data = {"time": time, "clk4": clk4,
            "shift": np.where(time >= step_at, step * 1e9, 0.0)}
    for bit in range(8):
        data[f"d{bit}"] = np.where(code >> bit & 1, VDD, 0.0)
    return data


class FakeRun:
    params = {"vdd": VDD}

    def __init__(self, folder):
        self.folder = folder


def test_step_words_known_answer(tmp_path):
    lock = 10e-9 + 30 * PS
    step_at = lock + loop.HOLD_CYCLES * PERIOD
    # clk4 edges fall on multiples of 2 ns; the DAC moves on the third and seventh after the step
    first = np.ceil(step_at / (4 * PERIOD)) * 4 * PERIOD
    data = settling_record(step_at, [(first + 2 * 4 * PERIOD, 99), (first + 6 * 4 * PERIOD, 98)])
    settled = {"t_lock": lock, "release": 1e-9}
    words = loop.step_words(data, FakeRun(tmp_path), PERIOD, settled, -2 * PS)
    print(f"code {words['before']} at the step, then {words['codes']}")
    assert words["before"] == 100
    assert words["codes"][:8] == [100, 100, 99, 99, 99, 99, 98, 98]
    assert len(words["codes"]) == loop.STEP_WORDS
    assert (tmp_path / "dac_words.csv").read_text().startswith("clk4_edge_ns,dac_code,after_step")


def test_step_words_fail_off_the_hold_or_short(tmp_path):
    lock = 10e-9 + 30 * PS
    step_at = lock + loop.HOLD_CYCLES * PERIOD
    settled = {"t_lock": lock, "release": 1e-9}
    late = settling_record(step_at + 2 * PERIOD, [])
    with pytest.raises(measure.MeasureError, match="end of the hold"):
        loop.step_words(late, FakeRun(tmp_path), PERIOD, settled, -2 * PS)
    # a step of the other sign is not the one asked for
    with pytest.raises(measure.MeasureError):
        loop.step_words(settling_record(step_at, [], step=2 * PS), FakeRun(tmp_path), PERIOD, settled, -2 * PS)
    short = settling_record(step_at, [], words=loop.STEP_WORDS - 24)
    with pytest.raises(measure.MeasureError, match="words after the small step"):
        loop.step_words(short, FakeRun(tmp_path), PERIOD, settled, -2 * PS)


def test_settling_line_holds_the_dac_and_the_step():
    fit = {"band": 8, "d_coefficients": [600 * PS, -0.5 * PS], "lag_s": 300 * PS, "d_start_s": 540 * PS,
           "rise0_s": 20 * PS, "rise8_s": 24 * PS, "fall0_s": 18 * PS, "fall8_s": 22 * PS}
    text = behavioural.line_subckt(fit, VDD, taps=loop.FEEDBACK_TAPS, dac=True, shift=True)
    assert text.splitlines()[0].endswith("tap8 vbn tail_en shift")
    assert "xdac vdd 0 vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac" in text
    assert "+ v(shift)" in text
    plain = behavioural.line_subckt(fit, VDD)
    assert "ldv_dac" not in plain and "shift" not in plain


def test_step_timer_counts_the_hold():
    lines = loop.step_lines(VDD, 32e-9, -2 * PS)
    assert "(v(timer) > 32.0000)" in lines[0] and "v(lock) > 0.3500" in lines[0]
    assert lines[2].startswith("bshift shift 0 v = -0.002000*")


def test_line_fit_fails_at_the_lag_search_bound():
    from ledvern import blocks

    class Params:
        dac_lag = blocks.LONGEST_LAG

    with pytest.raises(measure.MeasureError, match="top of the code step fit's search"):
        loop.line_fit(FakeRun("unused"), Params(), None, 8, 128.0, PERIOD, {}, "band8")

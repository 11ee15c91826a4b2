"""Loop bench measurement tests"""
import importlib
import sys

import numpy as np
import pytest

from ledvern import behavioural, measure, spice
from vcd_writer import write_vcd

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


def test_case_codes_take_one_code_near_the_zero():
    # the late case wants -0.2 codes from a zero of +2.2 ps, so it takes one code to +3.2 ps
    codes, notes = loop.case_codes(FIT, 100, 2.2 * PS, 4 * PS)
    assert codes == {+1: 99, -1: 104}
    assert "expected +3.20 ps" in notes[0] and "rounding 1.20 ps" in notes[0]
    assert "expected -1.80 ps" in notes[1]


def test_case_codes_fail_outside_the_linear_range():
    with pytest.raises(measure.MeasureError, match="outside the detector's step"):
        loop.case_codes(FIT, 100, 3.5 * PS, 4 * PS)
    with pytest.raises(measure.MeasureError, match="outside the detector's step"):
        loop.case_codes(FIT, 100, -3.5 * PS, 4 * PS)
    with pytest.raises(measure.MeasureError, match="outside the DAC"):
        loop.case_codes(FIT, 254, 0.0, 4 * PS)


def settling_record(step_at, moves, step=-2 * PS, words=loop.STEP_WORDS, lock_at=10e-9):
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
    assert words["before"] == 100 and first - 4 * PERIOD <= words["edge"] <= step_at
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


# A transistor case's update

RELEASE = 5e-9


def case_record(folder, decisions, moves, start_code=154, garble=False):
    """A transistor case's saved nodes and logic VCD around the detector's release, timed as the tt cases.

    decisions maps a comparator clock index (0 is the first after the release) to its bit, and
    moves maps a clk4 edge index (0 is the first after the release) to the code after it.
    """
    time = np.arange(0.0, RELEASE + 17.5 * PERIOD, 1 * PS)
    clocks = RELEASE + 178 * PS + np.arange(-8, 20) * PERIOD
    clk4_edges = RELEASE + 967 * PS + np.arange(-2, 4) * 4 * PERIOD
    clk_cmp = np.where(((time - clocks[0]) % PERIOD) < PERIOD / 2, VDD, 0.0)
    clk4 = np.where(((time - clk4_edges[0]) % (4 * PERIOD)) < 2 * PERIOD, VDD, 0.0)
    bits = {index - 8: decisions.get(index - 8, 0) for index in range(len(clocks))}
    dout = np.zeros(time.size)
    for index, clock in enumerate(clocks):
        dout[time >= clock + 100 * PS] = VDD * bits[index - 8]
    code = np.full(time.size, start_code)
    for edge_index, value in moves.items():
        code[time >= clk4_edges[edge_index + 2] + 30 * PS] = value
    data = {"time": time, "clk4": clk4, "xtop.clk_cmp": clk_cmp, "xtop.dout": dout}
    for bit in range(8):
        data[f"d{bit}"] = np.where(code >> bit & 1, VDD, 0.0)

    # the logic takes the decisions up to the clock before the last one ahead of its edge
    history, points = 0, [(0.0, 0)]
    for edge in clk4_edges:
        ahead = [index - 8 for index, clock in enumerate(clocks) if clock < edge]
        taken = [bits[index] for index in ahead[-5:-1]]
        if garble and edge > RELEASE + 2e-9:
            taken[0] ^= 1
        history = (history << 4 | sum(bit << (3 - place) for place, bit in enumerate(taken))) & 0xFFFFFFFF
        points.append((edge, history))
    clk4_points = [(0.0, 0)] + [point for edge in clk4_edges for point in ((edge, 1), (edge + 2 * PERIOD, 0))]
    write_vcd(folder / "case.vcd", {"ledvern_cosim.dut.clk4": (1, clk4_points),
                                    "ledvern_cosim.dut.history": (32, points)}, end=time[-1])
    return data


def test_case_update_leaves_out_the_word_across_the_release(tmp_path):
    # the first word after the release holds three reset decisions and moves the DAC up a
    # code; the next, all after the release, moves it down two
    data = case_record(tmp_path, {-3: 1, -2: 0, -1: 1, 0: 1}, {0: 155, 1: 153})
    moved, word = loop.case_update(data, VDD, PERIOD, RELEASE, 154, tmp_path / "case.vcd")
    print(f"update {moved:+d} at {word['edge'] * 1e9:.3f} ns, left out {word['skipped']}")
    assert moved == -2
    assert word["edge"] == pytest.approx(RELEASE + 967 * PS + 4 * PERIOD, abs=2 * PS)
    assert word["skipped"][1] == +1


def test_case_with_only_the_word_across_the_release_has_no_update(tmp_path):
    data = case_record(tmp_path, {-3: 1, -2: 0, -1: 1, 0: 1}, {0: 155})
    moved, word = loop.case_update(data, VDD, PERIOD, RELEASE, 154, tmp_path / "case.vcd")
    assert moved == 0 and word["edge"] is None and word["skipped"][1] == +1


def test_case_update_on_a_clean_word_counts_from_the_code_before_it(tmp_path):
    # no move across the release; the first clean word moves up one and the next one more
    data = case_record(tmp_path, {}, {1: 155, 2: 156})
    moved, word = loop.case_update(data, VDD, PERIOD, RELEASE, 154, tmp_path / "case.vcd")
    assert moved == +1 and word["skipped"] is None


def test_case_update_fails_where_the_logic_took_other_decisions(tmp_path):
    data = case_record(tmp_path, {0: 1, 2: 1, 5: 1}, {1: 153}, garble=True)
    with pytest.raises(measure.MeasureError, match="detector decided"):
        loop.case_update(data, VDD, PERIOD, RELEASE, 154, tmp_path / "case.vcd")
    with pytest.raises(measure.MeasureError, match="no VCD"):
        loop.case_update(data, VDD, PERIOD, RELEASE, 154, tmp_path / "none.vcd")

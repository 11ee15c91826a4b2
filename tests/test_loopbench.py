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


@pytest.mark.parametrize("zero, late, early", [(101.0, 99, 103), (99.0, 97, 101), (100.0, 98, 102)])
def test_case_codes_from_the_zero(zero, late, early):
    print(f"zero at DAC {zero}: late case at DAC {late}, early at DAC {early}")
    codes, notes = loop.case_codes(FIT, zero, 4 * PS)
    assert codes == {+1: late, -1: early}
    assert len(notes) == 2 and "expected +2.00 ps" in notes[0] and "expected -2.00 ps" in notes[1]


def test_case_codes_state_the_rounding():
    # 98.4 rounds to 98, 0.4 ps off on a straight line
    _, notes = loop.case_codes(FIT, 100.4, 4 * PS)
    assert "rounding 0.40 ps" in notes[0] and "bend 0.00 ps" in notes[0]
    assert "expected +2.40 ps" in notes[0] and "expected -1.60 ps" in notes[1]


def test_case_codes_keep_each_case_on_its_own_side():
    # at 5 ps a code tau_v/2 is 0.4 codes, so both cases would round onto the zero
    fit = dict(FIT, gain_s=5 * PS, line_coefficients=[600 * PS, -5 * PS])
    codes, notes = loop.case_codes(fit, 100.2, 12 * PS)
    assert codes == {+1: 99, -1: 101}
    assert "expected +6.00 ps" in notes[0] and "expected -4.00 ps" in notes[1]


def test_case_codes_fail_outside_the_linear_range():
    fit = dict(FIT, gain_s=5 * PS, line_coefficients=[600 * PS, -5 * PS])
    with pytest.raises(measure.MeasureError, match="outside the detector's step"):
        loop.case_codes(fit, 100.0, 4 * PS)
    with pytest.raises(measure.MeasureError, match="outside the DAC"):
        loop.case_codes(FIT, 254.0, 4 * PS)
    with pytest.raises(measure.MeasureError, match="outside the DAC"):
        loop.case_codes(FIT, 1.0, 4 * PS)


# Hold cases beside the settling run

def code_bits(time, codes):
    return {f"d{bit}": np.where(np.asarray(codes) >> bit & 1, VDD, 0.0) for bit in range(8)}


def test_hold_shares_from_the_first_lock():
    # lock rises at 10 ns and the hold spans 64 cycles (32 ns): DAC 160 until 34 ns, then 161
    time = np.arange(0.0, 60e-9, 2 * PS)
    codes = np.where(time < 34e-9, 160, 161)
    codes[time < 5e-9] = 150
    data = {"time": time, "lock": np.where(time >= 10e-9, VDD, 0.0), **code_bits(time, codes)}
    shares = loop.hold_shares(data, VDD, PERIOD)
    print(f"shares {shares}")
    assert shares[160] == pytest.approx(0.75, abs=1e-3) and shares[161] == pytest.approx(0.25, abs=1e-3)
    assert 150 not in shares
    with pytest.raises(measure.MeasureError, match="no lock"):
        loop.hold_shares(dict(data, lock=np.zeros(time.size)), VDD, PERIOD)


def test_settling_deck_writes_its_codes_at_each_checkpoint():
    lines = loop.control_lines(100e-9, 2e-12, ["lock", "d0"], (0.35, 40e-9), "settling.txt",
                               checkpoints=[16e-9, 32e-9], names=["d0", "d1", "lock"])
    text = "\n".join(lines)
    print(text)
    assert "let check_end = stopped + 1.600000e-08" in text and "let check_end = stopped + 3.200000e-08" in text
    assert "wrdata settling_hold0.txt v(d0) v(d1) v(lock)" in text
    assert 'echo "hold_written = 1" > settling_hold1_done.txt' in text
    # the hold's own stop still counts from the lock, after the checkpoints
    assert "let hold_end = stopped + 4.000000e-08" in text
    assert text.index("hold_written") < text.index("hold_end")
    # every if has its end
    opened = sum(line.strip().startswith("if ") for line in lines)
    assert opened == sum(line.strip() == "end" for line in lines)
    plain = "\n".join(loop.control_lines(100e-9, 2e-12, ["lock"], (0.35, 40e-9), "settling.txt"))
    assert "check_end" not in plain and "hold_end" in plain


class Recorder:
    """Stands in for the whole-deck runs: each hold returns an error from a straight line."""

    def __init__(self, zero=160.4, gain=0.6 * PS):
        self.zero, self.gain = zero, gain
        self.holds, self.cases = [], []

    def hold_case(self, run, period, fit, code, max_step, cycles=None):
        self.holds.append(code)
        return {"code": code, "error": (self.zero - code) * self.gain, "minutes": 0.0}, f"hold {code}"

    def transistor_cycles(self, run, period, fit, codes, max_step):
        self.cases.append(dict(codes))
        return [{"passed": True}, {"passed": True}], ["cases"]


def beside_run(tmp_path, monkeypatch, lock_code=161.3):
    recorder = Recorder()
    monkeypatch.setattr(loop, "hold_case", recorder.hold_case)
    monkeypatch.setattr(loop, "transistor_cycles", recorder.transistor_cycles)
    fit = dict(FIT, gain_s=0.6 * PS, line_coefficients=[700 * PS, -0.6 * PS])
    run = FakeRun(tmp_path)
    return recorder, loop.BesideSettling(run, PERIOD, fit, 4 * PS, 2 * PS, lock_code)


def hold_record(folder, index, codes_by_time, lock_at=10e-9, span=32e-9):
    """A settling run's record written at a checkpoint: lock at lock_at, codes changing at given times."""
    time = np.arange(0.0, lock_at + span + 4 * PS, 2 * PS)
    codes = np.zeros(time.size, dtype=int)
    for moment, code in codes_by_time:
        codes[time >= moment] = code
    bits = code_bits(time, codes)
    bits["lock"] = np.where(time >= lock_at, VDD, 0.0)
    columns = []
    for name in loop.CODE_NODES[:8] + ["lock"]:
        columns += [time, bits[name]]
    np.savetxt(folder / f"settling_hold{index}.txt", np.array(columns).T)
    (folder / f"settling_hold{index}_done.txt").write_text("hold_written = 1\n")


def settle_beside(beside):
    for _ in range(100):
        beside.poll()
        if beside.cases is not None:
            break
    return beside.finish()


def test_beside_settling_starts_at_the_lock_code(tmp_path, monkeypatch):
    recorder, beside = beside_run(tmp_path, monkeypatch)
    beside.poll()
    assert beside.holds == {}
    (tmp_path / "settling_lock.txt").write_text("lock_code = 160\n")
    beside.poll()
    assert sorted(beside.holds) == [160]
    # halfway through the hold the run has visited 161 too, which starts then
    hold_record(tmp_path, 0, [(0.0, 160), (20e-9, 161)], span=16e-9)
    beside.poll()
    assert sorted(beside.holds) == [160, 161] and beside.cases is None
    hold_record(tmp_path, 1, [(0.0, 160), (20e-9, 161)])
    holds, cases = settle_beside(beside)
    print("\n".join(beside.notes))
    assert beside.chosen == (160, 161) and sorted(holds) == [160, 161] and recorder.holds.count(160) == 1
    # the zero lies at 160.4 between the holds, so the cases sit 3.33 codes either side
    assert recorder.cases == [{+1: 157, -1: 164}]


def test_beside_settling_runs_a_code_the_hold_visited(tmp_path, monkeypatch):
    recorder, beside = beside_run(tmp_path, monkeypatch, lock_code=160.2)
    (tmp_path / "settling_lock.txt").write_text("lock_code = 161\n")
    beside.poll()
    # the hold visits 161 and then 162 only after its middle, so 162 starts when it ends
    hold_record(tmp_path, 0, [(0.0, 161)], span=16e-9)
    beside.poll()
    assert sorted(beside.holds) == [161]
    hold_record(tmp_path, 1, [(0.0, 161), (20e-9, 162)])
    holds, _ = settle_beside(beside)
    print("\n".join(beside.notes))
    assert beside.chosen == (161, 162) and sorted(holds) == [161, 162]
    assert any("DAC 162 started when the hold ended" in note for note in beside.notes)


def test_beside_settling_takes_one_code_with_the_gain(tmp_path, monkeypatch):
    recorder, beside = beside_run(tmp_path, monkeypatch, lock_code=159.6)
    (tmp_path / "settling_lock.txt").write_text("lock_code = 160\n")
    beside.poll()
    beside.choose({160: 1.0}, "over the settling run's hold")
    holds, _ = beside.finish()
    print("\n".join(beside.notes))
    assert beside.chosen == (160,) and sorted(holds) == [160]
    # +0.24 ps at DAC 160 and 0.6 ps a code put the zero at 160.4
    assert recorder.cases == [{+1: 157, -1: 164}]
    assert any("from the hold case and the line's gain" in note for note in beside.notes)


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


def test_decisions_read_before_the_next_clock():
    # comparator clocks every period from 1 ns; dout settles 100 ps after each, 1 0 1 1 0 ...
    time = np.arange(0.0, 6e-9, 1 * PS)
    clocks = 1e-9 + np.arange(9) * PERIOD
    wanted = [1, 0, 1, 1, 0, 0, 1, 0, 1]
    running = (time >= clocks[0]) & (time < clocks[-1] + PERIOD / 2)
    clk_cmp = np.where(((time - clocks[0]) % PERIOD < PERIOD / 2) & running, VDD, 0.0)
    dout = np.zeros(time.size)
    for clock, bit in zip(clocks, wanted):
        dout[time >= clock + 100 * PS] = VDD * bit
    data = {"time": time, "xtop.clk_cmp": clk_cmp, "xtop.dout": dout}
    found, bits = loop.decisions(data, VDD, 1.2e-9)
    print(f"clocks {found * 1e9} ns, bits {list(bits)}")
    # the clock at 1 ns lies before the start, and the last clock has none after it
    assert list(bits) == wanted[1:-1]
    assert found[0] == pytest.approx(clocks[1], abs=2 * PS) and found.size == len(wanted) - 2
    found, bits = loop.decisions(data, VDD, 0.0)
    assert list(bits) == wanted[:-1]


# Doubled-wire form

class SlopedLine:
    """D = 600 ps less 0.5 ps a code, in every band."""

    @classmethod
    def from_points(cls, rows):
        return cls()

    def delay(self, band, code):
        return 600 * PS - 0.5 * PS * code


class WireRun:
    params = {"vdd": VDD, "wire_scale": 2.0}

    def __init__(self, folder):
        self.folder = folder

    def closing_line(self):
        return "loop bench took 0.0 minutes, 0.0 core-minutes"


def doubled_wire_run(tmp_path, monkeypatch, zero, offset=0.0, tau=4 * PS, lock_code=149.4):
    """The doubled-wire form on a transistor line whose tap 8 error passes zero at `zero` and
    a detector whose ones density is one half at `offset` of tap 8 error."""
    held = []

    def hold_case(run, period, fit, code, max_step, cycles=None):
        held.append(code)
        error = (zero - code) * 0.5 * PS
        density = min(1.0, max(0.0, 0.5 + (error - offset) / (2 * tau)))
        time = np.linspace(0.0, 10e-9, 11)
        data = {"time": time, "ivdd": np.full(time.size, -0.7e-3)}
        return {"code": code, "error": error, "density": density, "minutes": 0.0, "data": data,
                "release": 1e-9}, f"hold {code}"

    monkeypatch.setattr(loop.blocks, "measure_line_points", lambda run, period, temperature=True: {"rows": []})
    monkeypatch.setattr(loop, "choose_band", lambda line, period, tau_v: (6, lock_code, int(lock_code)))
    monkeypatch.setattr(loop, "local_line", lambda run, rows, tau_v, period, band, lock, preset:
                        ([], band, lock_code, preset, {149: {}}, "band6"))
    monkeypatch.setattr(loop, "Line", SlopedLine)
    monkeypatch.setattr(loop, "hold_case", hold_case)
    monkeypatch.setattr(loop, "logic_power", lambda vcd, folder, start: 0.15)
    code = loop.doubled_wire(WireRun(tmp_path), PERIOD, 2 * PS)
    return code, held


def figure(text, name):
    return float(text.split(f"{name} = ")[1].split()[0])


def test_doubled_wire_holds_either_side_of_the_zero(tmp_path, monkeypatch, capsys):
    # the zero at DAC 147.3 lies two codes below the measured lock code, so after DAC 149
    # the form holds 147 and 148, which bracket a half
    code, held = doubled_wire_run(tmp_path, monkeypatch, zero=147.3)
    text = capsys.readouterr().out
    print(text)
    assert code == 0 and held == [149, 147, 148]
    # with no detector offset the half-density error is zero on a straight line
    assert figure(text, "static_phase_error_ps") == pytest.approx(0.0, abs=0.001)
    assert figure(text, "power_analog_mw") == pytest.approx(0.49, abs=1e-4)
    assert figure(text, "power_mw") == pytest.approx(0.64, abs=1e-4)


def test_doubled_wire_reads_the_detector_offset(tmp_path, monkeypatch, capsys):
    # a detector that reads half at +0.4 ps of tap 8 error, with the zero just above DAC 149
    code, held = doubled_wire_run(tmp_path, monkeypatch, zero=149.9, offset=0.4 * PS)
    text = capsys.readouterr().out
    assert code == 0 and held[:2] == [149, 150]
    assert figure(text, "static_phase_error_ps") == pytest.approx(0.4, abs=0.001)
    code, held = doubled_wire_run(tmp_path, monkeypatch, zero=149.9, offset=-0.4 * PS)
    text = capsys.readouterr().out
    assert figure(text, "static_phase_error_ps") == pytest.approx(0.4, abs=0.001)
    assert "-0.400 ps at a ones density of one half" in text


def test_doubled_wire_fails_without_a_second_hold(tmp_path, monkeypatch):
    # at DAC 255 the zero lies beyond the DAC, so one hold is all there is
    with pytest.raises(measure.MeasureError):
        doubled_wire_run(tmp_path, monkeypatch, zero=258.0, lock_code=255.2)

"""Logic testbenches in Icarus"""
import re

import pytest

from ledvern import logicsim
from ledvern.spice import ROOT

TESTS = ROOT / "tests" / "logic"


def test_reset_leaves_no_unknown_output(tmp_path):
    text = logicsim.run_testbench(TESTS / "ledvern_logic_reset_tb.sv", tmp_path)
    print(text)
    assert logicsim.figure(text, "reset_unknown_outputs") == 0


def test_loop_check_around_line_model(tmp_path):
    text = logicsim.run_testbench(TESTS / "ledvern_logic_loop_tb.sv", tmp_path)
    print(text)
    failures = re.findall(r"^(\d+) failures$", text, re.M)
    assert failures == ["0"], text


def test_figure_must_appear_once():
    with pytest.raises(logicsim.LogicError):
        logicsim.figure("a = 1\na = 2\n", "a")
    with pytest.raises(logicsim.LogicError):
        logicsim.figure("b = 1\n", "a")
    assert logicsim.figure("x\na = 3\n", "a") == 3


def bench_modules():
    import sys
    sys.path.insert(0, str(ROOT / "benches" / "logic"))
    import logic_bench
    import logic_cases
    return logic_bench, logic_cases


def test_bench_line_and_control_words():
    _, cases = bench_modules()
    params = cases.bench_params()
    line = cases.Line(params)
    assert line.delay(0, 255.0) / cases.PS == pytest.approx(350.0, abs=0.01)
    assert line.delay(15, 0.0) / cases.PS == pytest.approx(957.5, abs=0.01)
    assert line.dac_gain(4, 100.0) / cases.PS == pytest.approx(0.5, abs=0.001)
    assert cases.band_step_codes(0.5 * cases.PS) == 64
    assert cases.band_step_codes(1.0 * cases.PS) == 32
    assert cases.control(preset=1) == 0x83
    assert cases.control(go=0, start_tracking=1) == 0x84


def test_fault_patch_applies_to_the_rtl(tmp_path):
    bench, _ = bench_modules()
    sources = bench.rtl_sources(tmp_path, "lock_window_open")
    patched = (tmp_path / "rtl_fault" / "ledvern_logic.sv").read_text()
    assert "assign in_window      = 1'b1;" in patched
    assert len(sources) == len(bench.RTL)
    with pytest.raises(SystemExit):
        bench.rtl_sources(tmp_path, "no_such_fault")

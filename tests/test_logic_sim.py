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

"""Tests of the crossing runs' script"""
import importlib.util
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("crossings", ROOT / "scripts" / "crossings.py")
crossings = importlib.util.module_from_spec(spec)
spec.loader.exec_module(crossings)


def test_outcome_reads_pass_and_each_kind_of_fail():
    assert crossings.outcome(0, "vsn_v = 0.38\nchecks_passed = 1\n") == "pass"
    assert crossings.outcome(1, "x = 1\nFAIL: vbn moved\nFAIL: later\n") == "FAIL: vbn moved"
    assert crossings.outcome(0, "x = 1\n  FAIL: code 3 not measured\n") == "FAIL: code 3 not measured"
    assert crossings.outcome(2, "x = 1\n") == "FAIL: exit 2"
    assert crossings.outcome(0, "running benches/ldv_cp.sp\n") == "FAIL: no figure printed"


def test_each_crossing_sets_its_supply_temperature_and_capacitors():
    names = {crossing[0]: crossing for crossing in crossings.CROSSINGS}
    assert len(names) == 5
    line = crossings.command("ldv_cp", names["ss_cold"], Path("/tmp/x"))
    assert line[line.index("--corner") + 1] == "ss"
    assert "vdd=0.665" in line and "cap_scale=1.1" in line
    assert line[line.index("--temp") + 1] == "-40"
    line = crossings.command("ldv_cp", names["ff_hot_low"], Path("/tmp/x"))
    assert line[line.index("--corner") + 1] == "ff" and "vdd=0.665" in line
    assert line[line.index("--temp") + 1] == "125"


def test_unknown_leaf_fails():
    assert crossings.main(["--leaves", "ldv_nothing"]) == 1

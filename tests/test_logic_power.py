"""Tests of the logic power estimate"""
import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "logic"

spec = importlib.util.spec_from_file_location("logic_power", ROOT / "scripts" / "logic_power.py")
logic_power = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic_power)


# Toggle counter

def test_toggles_of_the_hand_written_vcd():
    activity = logic_power.count_toggles(CASES / "toggles.vcd")

    # a toggles 4 times, b 3 bit toggles, c once (x to 1 is no toggle); the
    # alias a_in and the clocks do not count, clk4 rises 4 times
    assert activity.toggles == 8
    assert activity.bits == 4
    assert activity.cycles == 4
    assert activity.alpha == pytest.approx(0.5)
    assert activity.clock_hz["clk4"] == pytest.approx(3 / 600e-12)
    assert activity.clock_hz["pclk"] == pytest.approx(1 / 300e-12)


def test_toggles_from_a_start_time():
    activity = logic_power.count_toggles(CASES / "toggles.vcd", start=250e-12)

    # from 250 ps: a toggles 3 times, b 3 bit toggles, c once; clk4 rises at 300, 500, 700
    assert activity.toggles == 7
    assert activity.cycles == 3
    assert activity.alpha == pytest.approx(7 / 12)
    assert activity.clock_hz["clk4"] == pytest.approx(2 / 400e-12)
    assert activity.clock_hz["pclk"] == 0.0


def test_missing_vcd_raises(tmp_path):
    with pytest.raises(logic_power.PowerError):
        logic_power.count_toggles(tmp_path / "none.vcd")


@pytest.mark.parametrize("old, new", [
    ("$enddefinitions $end", ""),           # header never closed
    ("b11 #", "b1z2 #"),                     # bad vector value
    ("1%\n#150", "1&\n#150"),                # undeclared signal
    ("#500", "#5x0"),                        # bad time
    ("$var wire 1 ! clk4 $end", ""),         # no clock
    ("1ps", "3 furlongs"),                   # bad timescale
])
def test_garbled_vcd_raises(tmp_path, old, new):
    text = (CASES / "toggles.vcd").read_text()
    assert old in text
    broken = tmp_path / "broken.vcd"
    broken.write_text(text.replace(old, new, 1))
    with pytest.raises(logic_power.PowerError):
        logic_power.count_toggles(broken)


def test_truncated_vcd_raises(tmp_path):
    text = (CASES / "toggles.vcd").read_text()
    broken = tmp_path / "short.vcd"
    broken.write_text(text[:text.index("#300")])
    with pytest.raises(logic_power.PowerError):
        logic_power.count_toggles(broken)


# Liberty and the estimate

def test_liberty_cells():
    cells, units = logic_power.read_liberty([CASES / "tiny.lib"], {"INV", "DFF"})
    assert units.leakage == 1e-9
    assert units.nominal_voltage == 0.5
    assert cells["INV"].leakage == pytest.approx(2e-9)
    assert cells["DFF"].leakage == pytest.approx(5e-9)
    assert cells["DFF"].sequential and not cells["INV"].sequential

    # The ground-side group is left out, the table is read bilinearly
    output = cells["INV"].pins["Y"]
    assert len(output.rise) == 1
    assert output.rise[0].at(20, 2) == pytest.approx(3.0)
    assert output.rise[0].at(30, 1) == pytest.approx(3.0)
    assert output.rise[0].at(10, 3) == pytest.approx(3.0)
    assert output.rise[0].at(5, 0) == pytest.approx(1.0)


def test_missing_cell_raises():
    with pytest.raises(logic_power.PowerError):
        logic_power.read_liberty([CASES / "tiny.lib"], {"INV", "NAND2"})


def test_garbled_liberty_raises(tmp_path):
    text = (CASES / "tiny.lib").read_text()
    broken = tmp_path / "broken.lib"
    broken.write_text(text.replace("pin (Q) {", "pin (Q {", 1))
    with pytest.raises(logic_power.PowerError):
        logic_power.read_liberty([broken], {"DFF"})


def test_estimate_of_a_tiny_netlist():
    cells, units = logic_power.read_liberty([CASES / "tiny.lib"], {"INV", "DFF"})
    module = {
        "ports": {
            "clk4": {"direction": "input", "bits": [2]},
            "d_in": {"direction": "input", "bits": [3]},
            "q_out": {"direction": "output", "bits": [5]},
        },
        "cells": {
            "first": {"type": "INV", "connections": {"A": [3], "Y": [4]}},
            "flop": {"type": "DFF", "connections": {"CLK": [2], "D": [4], "Q": [5]}},
            "second": {"type": "INV", "connections": {"A": [4], "Y": [6]}},
        },
    }
    activity = logic_power.Activity(toggles=0, bits=1, cycles=1, alpha=0.5,
                                    clock_hz={"clk4": 1e9, "pclk": 0.0})
    result = logic_power.estimate(module, cells, units, activity)

    # Leakage 2 + 2 + 5 nW
    assert result.leakage == pytest.approx(9e-9)

    # Clock pin 1 + 2 fJ a cycle plus 2 fF at 0.5 V, at 1 GHz
    assert result.clock["clk4"] == pytest.approx(3.5e-6)
    assert result.clock["pclk"] == 0.0

    # Nets d_in 0.125 fJ, first output 3 + 0.25 fJ, second output 2 fJ
    # (unloaded, clamped to the table), q_out 0, at alpha 0.5 and 1 GHz
    assert result.data == pytest.approx(0.5 * 1e9 * 5.375e-15)
    assert result.total == pytest.approx(9e-9 + 3.5e-6 + 2.6875e-6)
    assert result.flops == 1

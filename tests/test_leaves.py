"""Leaf netlist rules"""
import re

import pytest

from ledvern import spice

LEAF_FILES = [spice.ROOT / "ip" / f"{cell}.sp" for cell in spice.LEAVES]


def elements(path):
    """Element lines of a netlist with continuations joined and comments dropped."""
    lines = []
    for raw in path.read_text().splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


@pytest.mark.parametrize("path", LEAF_FILES, ids=lambda path: path.stem)
def test_leaf_is_one_subcircuit_of_its_name(path):
    lines = elements(path)
    assert lines[0].split()[:2] == [".subckt", path.stem]
    assert lines[-1].split()[0] == ".ends"
    assert sum(line.startswith(".subckt") for line in lines) == 1


@pytest.mark.parametrize("path", LEAF_FILES, ids=lambda path: path.stem)
def test_leaf_holds_only_kit_devices_and_scaled_capacitors(path):
    for line in elements(path)[1:-1]:
        name = line.split()[0]
        kind = name[0].upper()
        assert kind in "NC", f"{path.stem}: {name} is neither a kit device nor a capacitor"
        if kind == "N":
            assert re.search(r"\b[np]mos_(rvt|lvt|slvt)\b", line), line
            assert re.search(r"\bl=20n\b", line), line
            assert not re.search(r"\b[mw]=", line, re.I), line
        else:
            assert re.search(r"\*\s*(cap_scale|wire_scale)\}", line), line


@pytest.mark.parametrize("path", LEAF_FILES, ids=lambda path: path.stem)
def test_every_internal_net_carries_wire_load(path):
    lines = elements(path)
    ports = set(lines[0].split()[2:])
    nets = set()
    for line in lines[1:-1]:
        fields = line.split()
        if fields[0][0].upper() == "N":
            nets.update(fields[1:5])
    loaded = {line.split()[1] for line in lines[1:-1] if line.split()[0].startswith("Cw_")}
    missing = sorted(nets - ports - loaded)
    assert not missing, f"{path.stem}: no wire load on {missing}"


@pytest.mark.parametrize("path", LEAF_FILES, ids=lambda path: path.stem)
def test_every_device_gives_its_sizing_reason(path):
    unexplained = []
    for raw in path.read_text().splitlines():
        if raw[:1].upper() == "N" and not raw.partition("$")[2].strip():
            unexplained.append(raw.split()[0])
    assert not unexplained, f"{path.stem}: no sizing reason beside {unexplained}"

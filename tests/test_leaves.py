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


def subcircuit_ports(paths):
    ports = {}
    for path in paths:
        for line in elements(path):
            fields = line.split()
            if fields[0].lower() == ".subckt":
                ports[fields[1]] = fields[2:]
    return ports


CELL_PORTS = subcircuit_ports(LEAF_FILES + sorted((spice.ROOT / "ip" / "hier").glob("*.sp")))
DECKS = sorted((spice.ROOT / "ip" / "hier").glob("*.sp")) + sorted((spice.ROOT / "benches").glob("*.sp"))


@pytest.mark.parametrize("path", sorted((spice.ROOT / "benches" / "standins").glob("*.sp")),
                         ids=lambda path: path.stem)
def test_standin_keeps_the_leaf_ports(path):
    standin = subcircuit_ports([path])
    assert standin == {path.stem: CELL_PORTS[path.stem]}


@pytest.mark.parametrize("path", DECKS, ids=lambda path: path.stem)
def test_every_instance_gives_each_port(path):
    for line in elements(path):
        fields = line.split()
        if fields[0][0].upper() == "X" and fields[-1] in CELL_PORTS:
            assert len(fields) - 2 == len(CELL_PORTS[fields[-1]]), line


class DeckCaught(Exception):
    pass


class DeckRun:
    """A bench run that keeps the deck it is handed instead of simulating it."""

    def __init__(self):
        self.params = {"vdd": 0.7}
        self.hier = spice.ROOT / "ip" / "hier"
        self.body = None

    def deck(self, name, body, title, kit_cells=()):
        self.body = body
        raise DeckCaught(name)


def instance_lines(text):
    lines = []
    for raw in text.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.split("$")[0])
    return [line for line in lines if line.split()[0][0].upper() == "X" and line.split()[-1] in CELL_PORTS]


def generated_decks():
    import importlib
    import sys
    from ledvern import blocks, linebench

    run = DeckRun()
    yield "line deck", linebench.deck_body(run, [(8, 128)])
    with pytest.raises(DeckCaught):
        linebench.out_loads(run)
    yield "output load deck", run.body
    yield "blocks line deck", blocks.line_deck_body(run.hier, 0.7, blocks.line_plan(500e-12), 32e-9, 250e-12)[0]
    yield "detector deck", blocks.detector_deck_body(run.hier, 0.7, 500e-12, [0.0, 2e-12], [0.6e-15] * 9)[0]
    yield "sampler deck", blocks.sampler_deck_body(0.7, 500e-12, blocks.sampler_skews(), [0.6e-15] * 9)[0]
    sys.path.insert(0, str(spice.ROOT / "benches"))
    loop = importlib.import_module("loop")
    yield "settling run", "\n".join(loop.feedback_lines(run))
    from ledvern import behavioural
    yield "settling line's DAC", "\n".join(behavioural.dac_lines())
    yield "transistor deck", "xtop vdd 0 clk_in iref " + " ".join(loop.OUTPUTS + loop.TOP_LOGIC) + " ledvern_top"


def test_generated_decks_give_each_port():
    checked = 0
    for name, text in generated_decks():
        instances = instance_lines(text)
        assert instances, f"{name}: no instance of the project's cells"
        for line in instances:
            fields = line.split()
            assert len(fields) - 2 == len(CELL_PORTS[fields[-1]]), f"{name}: {line}"
            checked += 1
    print(f"checked {checked} generated instances")

"""Tests of the block measurements shared between benches"""
import threading
from types import SimpleNamespace

import pytest

from ledvern import shared

NETLIST = """* two cells
.subckt ldv_a a b
r1 a b 1k
.ends ldv_a
.subckt ldv_b a b
r1 a b 2k
.ends ldv_b
"""


def make_run(folder, netlist=NETLIST, header="* tt\n.temp 25\n"):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.sp").write_text(header)
    (folder / "cells.sp").write_text(netlist)
    (folder / ".spiceinit").write_text("osdi /model.osdi\n")
    hier = folder / "hier"
    hier.mkdir(exist_ok=True)
    (hier / "top.sp").write_text(".subckt top a\n.ends top\n")
    return SimpleNamespace(folder=folder, header=folder / "header.sp", netlist=folder / "cells.sp",
                           hier=hier)


@pytest.fixture(autouse=True)
def store(tmp_path, monkeypatch):
    monkeypatch.setattr(shared, "SHARED", tmp_path / "shared")


def test_subckt_texts_in_order_and_missing_fails():
    first, second = shared.subckt_texts(NETLIST, ["ldv_b", "ldv_a"])
    assert "2k" in first and "1k" in second
    with pytest.raises(KeyError):
        shared.subckt_texts(NETLIST, ["ldv_a", "ldv_c"])


def test_key_follows_used_cells_and_header_only(tmp_path):
    base = shared.run_key(make_run(tmp_path / "one"), ["ldv_a"])
    extra = NETLIST + ".subckt ldv_c a\n.ends ldv_c\n"
    # a cell the measurements do not use leaves the key
    assert shared.run_key(make_run(tmp_path / "two", extra), ["ldv_a"]) == base
    # a change in a used cell or in the corner's header changes it
    assert shared.run_key(make_run(tmp_path / "three", NETLIST.replace("1k", "3k")), ["ldv_a"]) != base
    assert shared.run_key(make_run(tmp_path / "four", header="* ss\n.temp 25\n"), ["ldv_a"]) != base


def test_second_run_takes_result_and_files(tmp_path, capsys):
    first, second = make_run(tmp_path / "blocks"), make_run(tmp_path / "loop")
    calls = []

    def compute():
        calls.append(1)
        (first.folder / "wave.txt").write_text("1 2\n")
        return {"gain": 0.7e-12}

    assert shared.measured(first, "k", "line step", compute, ["wave.txt"]) == {"gain": 0.7e-12}
    taken = shared.measured(second, "k", "line step", lambda: pytest.fail("made twice"), ["wave.txt"],
                            lambda found: f"{found['gain'] * 1e12:.1f} ps")
    assert taken == {"gain": 0.7e-12} and calls == [1]
    assert (second.folder / "wave.txt").read_text() == "1 2\n"
    assert "taken from the same measurement in" in capsys.readouterr().out


def test_other_key_makes_its_own(tmp_path):
    run = make_run(tmp_path / "run")
    assert shared.measured(run, "k1", "dtc", lambda: 3.9) == 3.9
    assert shared.measured(run, "k2", "dtc", lambda: 4.3) == 4.3


def test_failed_measurement_stores_nothing(tmp_path):
    run = make_run(tmp_path / "run")

    def broken():
        raise RuntimeError("deck stopped")

    with pytest.raises(RuntimeError):
        shared.measured(run, "k", "detector", broken)
    assert shared.measured(run, "k", "detector", lambda: 6.4) == 6.4


def test_missing_output_file_fails(tmp_path):
    run = make_run(tmp_path / "run")
    with pytest.raises(FileNotFoundError):
        shared.measured(run, "k", "samplers", lambda: 1.0, ["never_written.txt"])


def test_waiting_run_takes_the_result_of_the_one_making_it(tmp_path):
    first, second = make_run(tmp_path / "a"), make_run(tmp_path / "b")
    started, release, results = threading.Event(), threading.Event(), []

    def slow():
        started.set()
        release.wait(5)
        return 42

    maker = threading.Thread(target=lambda: results.append(shared.measured(first, "k", "line points", slow)))
    maker.start()
    started.wait(5)
    taker = threading.Thread(target=lambda: results.append(
        shared.measured(second, "k", "line points", lambda: pytest.fail("made twice"))))
    taker.start()
    release.set()
    maker.join(5)
    taker.join(5)
    assert results == [42, 42]

"""Blocks bench exit rule"""
import importlib
import importlib.util
import sys

import pytest

from ledvern import blocks, spice
from model.params import load

sys.path.insert(0, str(spice.ROOT / "benches"))
blocks_bench = importlib.import_module("blocks")

PS = 1e-12
DTC = 3.914 * PS
LOADS = [0.6e-15] * 8 + [0.39e-15]
FAILURE = "detector: integrator 2 shows no clip at the end of the -2 tau_v segment of the saturation deck"


class FakeRun:
    """A run's corner and folder, with no simulation behind it."""

    def __init__(self, folder):
        self.folder = folder
        self.settings = {"name": "ss", "temp": 125, "params": {"vdd": 0.665, "lock_mhz": 2000.0}}

    @property
    def params(self):
        return self.settings["params"]

    def minutes(self):
        return 0.0

    def closing_line(self):
        return "blocks bench took 0.0 minutes, 0.0 core-minutes"


def line_params():
    rows = [(8, 0, 620 * PS), (8, 128, 560 * PS), (8, 255, 500 * PS)]
    return blocks.LineParams("ss", rows, 0.47 * PS, 700 * PS, 1.5, -0.8, 1e-4, 3.927 * PS, DTC, FAILURE)


@pytest.fixture
def bench(monkeypatch, tmp_path):
    """The bench's main on a fake run; set measured to what measure_params gives or raises."""
    state = {}

    def measure_params(run, source=None, line_ready=None, unfitted_detector=False):
        assert unfitted_detector, "the bench must ask for the line where the detector does not fit"
        if isinstance(state["measured"], Exception):
            raise state["measured"]
        return state["measured"], DTC, LOADS

    monkeypatch.setattr(blocks_bench.blocks, "measure_params", measure_params)
    monkeypatch.setattr(blocks_bench.bench, "Run", lambda *args, **kwargs: FakeRun(tmp_path))
    monkeypatch.setattr(blocks_bench, "commit", lambda: "0000000")
    monkeypatch.setattr(sys, "argv", ["blocks.py", "--corner", "ss"])
    return state


def fast_model(monkeypatch, broken=()):
    """Model figures that return at once, each named in broken raising."""
    def give(name, value):
        def figure(params):
            if name in broken:
                raise RuntimeError(f"{name} stopped")
            return value
        return figure

    class Case:
        time = 40e-9

        def text(self):
            return "from DAC 8"

    monkeypatch.setitem(blocks_bench.figures.FIGURES, "cold_lock_ns", give("cold_lock_ns", 480.0))
    monkeypatch.setitem(blocks_bench.figures.FIGURES, "harmonic_locks", give("harmonic_locks", 0))
    monkeypatch.setattr(blocks_bench.figures, "relock_worst", lambda params: give("relock_ns", Case())(params))
    monkeypatch.setattr(blocks_bench.figures, "bandwidth_ratios",
                        lambda params: give("bandwidth_ratio", {("tracking", 2e-9): 0.05})(params))
    monkeypatch.setattr(blocks_bench.figures, "gear_gain_lines", lambda params: [])


def test_unfitted_detector_prints_the_dtc_step_and_exits_0(bench, capsys):
    print("a detector that does not fit: vernier_step_ps printed, every model figure named")
    bench["measured"] = line_params()
    assert blocks_bench.entry() == 0
    out = capsys.readouterr().out
    assert "vernier_step_ps = 3.914\n" in out
    for name in blocks_bench.MODEL_FIGURES:
        assert f"{name} = " not in out
        assert f"FAIL: {name}: no model, because the {FAILURE}" in out
    assert f"FAIL: {FAILURE}" in out
    assert out.rstrip().endswith("core-minutes")


def test_loop_bench_call_keeps_its_meaning(bench, tmp_path, capsys):
    print("the loop bench's call: the line and the model's failure alone, nothing printed as a figure")
    bench["measured"] = line_params()
    params, dtc, loads, failures = blocks_bench.measure_and_model(FakeRun(tmp_path), skip_model=True,
                                                                  unfitted_detector=True)
    assert isinstance(params, blocks.LineParams) and dtc == DTC and loads == LOADS
    assert failures == [FAILURE]
    assert "vernier_step_ps" not in capsys.readouterr().out
    assert not (tmp_path / "model_params.json").exists()

    # a detector that fits gives the parameters and no failure
    bench["measured"] = load(spice.ROOT / "tests" / "cases" / "model_params_ss.json")
    params, _, _, failures = blocks_bench.measure_and_model(FakeRun(tmp_path), skip_model=True,
                                                            unfitted_detector=True)
    assert params is bench["measured"] and failures == []


@pytest.mark.parametrize("broken", [(), ("cold_lock_ns",), ("relock_ns", "bandwidth_ratio")])
def test_model_figure_that_raises_is_left_out(bench, monkeypatch, capsys, broken):
    print(f"model figures raising: {broken or 'none'}")
    bench["measured"] = load(spice.ROOT / "tests" / "cases" / "model_params_ss.json")
    fast_model(monkeypatch, broken)
    assert blocks_bench.entry() == 0
    out = capsys.readouterr().out
    expected = {"cold_lock_ns": "480.0", "relock_ns": "40.00", "harmonic_locks": "0", "bandwidth_ratio": "0.0500"}
    for name, text in expected.items():
        if name in broken:
            assert f"{name} = " not in out and f"FAIL: {name}: RuntimeError: {name} stopped" in out
        else:
            assert f"{name} = {text}\n" in out and f"FAIL: {name}" not in out
    assert "vernier_step_ps = " in out


@pytest.mark.parametrize("error", [spice.SimError("detector saturation deck: the run ended early"),
                                   blocks.measure.MeasureError("DTC run: the DTC run printed no vernier_step_ps")])
def test_failed_simulation_or_transistor_figure_exits_1(bench, capsys, error):
    print(f"measurements raising {type(error).__name__}: exit 1")
    bench["measured"] = error
    assert blocks_bench.entry() == 1
    out = capsys.readouterr().out
    assert f"FAIL: {error}" in out and "vernier_step_ps = " not in out


def test_detector_only_names_a_fit_that_fails(bench, monkeypatch, capsys):
    print("detector decks alone: a fit that fails is printed with FAIL and exits 0, a deck that fails exits 1")
    monkeypatch.setattr(sys, "argv", ["blocks.py", "--corner", "ss", "--detector-only"])
    monkeypatch.setattr(blocks_bench.blocks, "measure_loads", lambda run: LOADS)
    monkeypatch.setattr(blocks_bench.blocks, "measure_dtc", lambda run: DTC)
    regression = blocks.DetectorFit(3.927 * PS, -0.013 * PS, 1.7e9, 0.269)

    def unfitted(run, period, step, loads):
        raise blocks.DetectorModelError("no clip level gives the first opposite bit", regression)

    monkeypatch.setattr(blocks_bench.blocks, "measure_detector", unfitted)
    assert blocks_bench.entry() == 0
    out = capsys.readouterr().out
    assert "tau_v from the detector deck 3.927 ps" in out
    assert "FAIL: detector: no clip level gives the first opposite bit" in out

    def stopped(run, period, step, loads):
        raise spice.SimError("detector linear deck: ngspice failed")

    monkeypatch.setattr(blocks_bench.blocks, "measure_detector", stopped)
    assert blocks_bench.entry() == 1


@pytest.mark.parametrize("code, writes, kept", [(0, True, False), (0, False, True), (1, True, True)])
def test_model_params_script_keeps_the_case_unless_parameters_were_written(monkeypatch, tmp_path, capsys,
                                                                           code, writes, kept):
    print(f"bench exits {code}, {'writes' if writes else 'writes no'} parameters: case "
          f"{'kept' if kept else 'replaced'}")
    spec = importlib.util.spec_from_file_location("model_params_script", spice.ROOT / "scripts" / "model_params.py")
    script = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(script)
    cases = tmp_path / "tests" / "cases"
    cases.mkdir(parents=True)
    monkeypatch.setattr(script, "ROOT", tmp_path)
    monkeypatch.setattr(script, "CASES", cases)
    case = cases / "model_params_ss.json"
    case.write_text("old\n")

    class Result:
        returncode = code

    def bench_run(command, cwd=None):
        if writes:
            with open(command[command.index("--params-out") + 1], "w") as file:
                file.write("new\n")
        return Result()

    monkeypatch.setattr(script.subprocess, "run", bench_run)
    assert script.main(["ss"]) == (1 if kept else 0)
    assert case.read_text() == ("old\n" if kept else "new\n")
    assert sorted(path.name for path in cases.iterdir()) == ["model_params_ss.json"]
    if kept:
        assert "FAIL: the blocks bench" in capsys.readouterr().out

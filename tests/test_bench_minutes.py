"""Tests of the bench minutes report"""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_minutes", ROOT / "scripts" / "bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def make_run(folder, bench, point, start, stop, output="x = 1\nx bench took 1.0 minutes\n"):
    run = folder / bench / point
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 benches/x.py\n")
    (run / "command.log").write_text(output)
    os.utime(run / "command.log.cmd", (start, start))
    os.utime(run / "command.log", (stop, stop))


def test_minutes_of_each_run(tmp_path):
    make_run(tmp_path, "loop", "tt", 1000.0, 1000.0 + 12 * 60)
    make_run(tmp_path, "line", "ss", 2000.0, 2000.0 + 3 * 60)
    runs = bench_minutes.run_minutes(tmp_path)
    assert runs == [("line", "ss", pytest.approx(3.0), True, None), ("loop", "tt", pytest.approx(12.0), True, None)]


def test_core_minutes_from_the_closing_line(tmp_path, capsys):
    make_run(tmp_path, "loop", "tt", 1000.0, 1000.0 + 12 * 60, "loop bench took 12.0 minutes, 31.5 core-minutes\n")
    make_run(tmp_path, "line", "ss", 2000.0, 2000.0 + 3 * 60, "line bench took 3.0 minutes, 2.5 core-minutes\n")
    runs = bench_minutes.run_minutes(tmp_path)
    assert [(run[0], run[4]) for run in runs] == [("line", 2.5), ("loop", 31.5)]
    assert bench_minutes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert "34.0" in out.splitlines()[-1] and "at least" not in out
    # a closing line without core-minutes, or a garbled one, gives none
    assert bench_minutes.core_minutes("loop bench took 12.0 minutes\n") is None
    assert bench_minutes.core_minutes("loop bench took 12.0 minutes, x core-minutes\n") is None


def test_run_stopped_at_its_limit_is_marked(tmp_path, capsys):
    make_run(tmp_path, "loop", "tt", 1000.0, 1000.0 + 18 * 60, "settling run locked at DAC 155\n")
    make_run(tmp_path, "loop", "ss", 1000.0, 1000.0 + 2 * 60, "x = 1\nFAIL: not run here\n")
    make_run(tmp_path, "loop", "ff", 1000.0, 1000.0 + 19 * 60, "loop bench took 19.0 minutes\n")
    ended = {point: done for _, point, _, done, _ in bench_minutes.run_minutes(tmp_path)}
    assert ended == {"tt": False, "ss": True, "ff": True}
    assert bench_minutes.main([str(tmp_path)]) == 0
    out = capsys.readouterr().out
    assert out.count("did not end") == 1 and "tt" in out.split("did not end")[0].splitlines()[-1]
    assert "at least" in out


def test_missing_output_fails(tmp_path):
    make_run(tmp_path, "loop", "tt", 1000.0, 1600.0)
    (tmp_path / "loop" / "tt" / "command.log").unlink()
    with pytest.raises(FileNotFoundError):
        bench_minutes.run_minutes(tmp_path)


def test_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        bench_minutes.run_minutes(tmp_path)
    with pytest.raises(FileNotFoundError):
        bench_minutes.run_minutes(tmp_path / "none")
    assert bench_minutes.main([str(tmp_path / "none")]) == 1

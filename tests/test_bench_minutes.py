"""Tests of the bench minutes report"""
import importlib.util
import os
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("bench_minutes", ROOT / "scripts" / "bench_minutes.py")
bench_minutes = importlib.util.module_from_spec(spec)
spec.loader.exec_module(bench_minutes)


def make_run(folder, bench, point, start, stop):
    run = folder / bench / point
    run.mkdir(parents=True)
    (run / "command.log.cmd").write_text("python3 benches/x.py\n")
    (run / "command.log").write_text("x = 1\n")
    os.utime(run / "command.log.cmd", (start, start))
    os.utime(run / "command.log", (stop, stop))


def test_minutes_of_each_run(tmp_path):
    make_run(tmp_path, "loop", "tt", 1000.0, 1000.0 + 12 * 60)
    make_run(tmp_path, "line", "ss", 2000.0, 2000.0 + 3 * 60)
    runs = bench_minutes.run_minutes(tmp_path)
    assert runs == [("line", "ss", pytest.approx(3.0)), ("loop", "tt", pytest.approx(12.0))]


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

"""Logic testbenches in Icarus"""
import cmath
import math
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


def params_files(folder, corners=("tt", "ss", "ff"), tau_v=(4.0, 5.0, 3.0), dac_gain=(0.5, 0.6, 0.7)):
    """Parameter files of a line with one DAC step a corner."""
    from model.params import BlockParams, save
    for corner, tau, step in zip(corners, tau_v, dac_gain):
        points = [(band, code, (350.0 + 30.0 * band + (255 - code) * step) * 1e-12)
                  for band in range(16) for code in (0, 128, 255)]
        save(BlockParams(corner=corner, vdd=0.7, temperature=25.0, line_points=points,
                         dac_gain=step * 1e-12, dac_lag=0.2e-9, supply_sensitivity=-1.2,
                         temperature_sensitivity=1e-3, tau_v=tau * 1e-12, vernier_step=0.8 * tau * 1e-12,
                         detector_offset=0.0,
                         integrator_saturation=[4 * tau * 1e-12, 16 * tau * 1e-12],
                         sampler_offset=0.0, input_frequency=[1.6e9, 2.4e9]),
             folder / f"model_params_{corner}.json")


def test_bench_reads_every_corner_and_fails_on_a_missing_one(tmp_path):
    _, cases = bench_modules()
    from model.params import ParamsError
    params_files(tmp_path)
    corners = cases.corner_params(tmp_path)
    assert sorted(corners) == ["ff", "ss", "tt"]
    assert corners["ss"].tau_v * 1e12 == pytest.approx(5.0, abs=1e-9)
    (tmp_path / "model_params_ss.json").unlink()
    with pytest.raises(ParamsError, match="model_params_ss.json is missing"):
        cases.corner_params(tmp_path)
    (tmp_path / "model_params_ss.json").write_text("{\"corner\": ")
    with pytest.raises(ParamsError):
        cases.corner_params(tmp_path)


def test_bench_stops_before_building_without_parameters(tmp_path):
    import subprocess
    import sys
    params_files(tmp_path, corners=("tt", "ff"), tau_v=(4.0, 3.0), dac_gain=(0.5, 0.7))
    run = subprocess.run([sys.executable, str(ROOT / "benches" / "logic" / "logic_bench.py"),
                          "--params", str(tmp_path), "--out", str(tmp_path / "out")],
                         capture_output=True, text=True, timeout=60)
    print(run.stdout, run.stderr)
    assert run.returncode != 0
    assert "model_params_ss.json is missing" in run.stderr
    assert not (tmp_path / "out" / "sim").exists()


def test_worst_gains_take_the_largest_step_and_smallest_tau_v(tmp_path):
    _, cases = bench_modules()

    # Largest DAC step at ff and smallest tau_v at tt, then the other way round
    params_files(tmp_path, tau_v=(3.0, 5.0, 4.0), dac_gain=(0.5, 0.6, 0.7))
    worst, step, tau_v, _ = cases.worst_gain_params(cases.corner_params(tmp_path))
    assert step * 1e12 == pytest.approx(0.7, abs=1e-6)
    assert tau_v * 1e12 == pytest.approx(3.0, abs=1e-9)
    assert worst.tau_v == tau_v and worst.dac_gain * 1e12 == pytest.approx(0.7, abs=1e-9)
    params_files(tmp_path, tau_v=(4.0, 5.0, 3.0), dac_gain=(0.7, 0.6, 0.5))
    worst, step, tau_v, _ = cases.worst_gain_params(cases.corner_params(tmp_path))
    assert step * 1e12 == pytest.approx(0.7, abs=1e-6)
    assert tau_v * 1e12 == pytest.approx(3.0, abs=1e-9)


def test_lock_in_reads_amplitude_and_phase():
    _, cases = bench_modules()
    phases = [2 * math.pi * n / 40 for n in range(400)]
    values = [0.3 + 2.0 * math.cos(phase - 0.5) for phase in phases]
    amplitude = cases.lock_in(values, phases)
    assert abs(amplitude) == pytest.approx(2.0, abs=1e-9)
    assert cmath.phase(amplitude) == pytest.approx(-0.5, abs=1e-9)
    opposite = cases.lock_in([-value for value in values], phases)
    assert cmath.phase(opposite) == pytest.approx(math.pi - 0.5, abs=1e-9)


def test_sampler_pattern_with_duty():
    _, cases = bench_modules()
    from model.samplers import pattern
    period = 500e-12
    for delay in (300e-12, 480e-12, 700e-12, 1000e-12):
        assert cases.sampler_pattern(delay, period, 0.0, 0.5) == pattern(delay, period)

    # D = 1.5 T: at tap 1's edge tap 4 has been high for 0.4375 T, so a 40% duty reads it low
    delay = 750e-12
    assert cases.sampler_pattern(delay, period, 0.0, 0.5) == (0, 1, 1)
    assert cases.sampler_pattern(delay, period, 0.0, 0.4) == (0, 0, 1)
    assert cases.sampler_pattern(delay, period, 0.0, 0.6) == (0, 1, 1)

    # D = 1.12 T: tap 4 rose 0.58 T before, so only a 60% duty reads it high
    delay = 560e-12
    assert cases.sampler_pattern(delay, period, 0.0, 0.5) == (0, 0, 1)
    assert cases.sampler_pattern(delay, period, 0.0, 0.4) == (0, 0, 1)
    assert cases.sampler_pattern(delay, period, 0.0, 0.6) == (0, 1, 1)


def test_gear_word_fields():
    _, cases = bench_modules()
    assert cases.gear_word() == 0x8E
    assert cases.gear_word(reversals=0) == 0x0E
    assert cases.gear_word(step_log2=0, reversals=7, gain=3) == 0xE3


def test_crossing_history_lookup():
    _, cases = bench_modules()
    history = [(100, 5), (250, 9)]
    assert cases.Monitors.value_at(history, 99) is None
    assert cases.Monitors.value_at(history, 100) == 5
    assert cases.Monitors.value_at(history, 249) == 5
    assert cases.Monitors.value_at(history, 1000) == 9


def test_fault_patch_applies_to_the_rtl(tmp_path):
    bench, _ = bench_modules()
    sources = bench.rtl_sources(tmp_path, "lock_window_open")
    patched = (tmp_path / "rtl_fault" / "ledvern_logic.sv").read_text()
    assert "assign in_window      = 1'b1;" in patched
    assert len(sources) == len(bench.RTL)
    with pytest.raises(SystemExit):
        bench.rtl_sources(tmp_path, "no_such_fault")


def test_acquisition_model_response_takes_the_quarter_code(tmp_path):
    _, cases = bench_modules()
    params_files(tmp_path)
    params = cases.corner_params(tmp_path)["tt"]
    registers = {5: cases.gear_word(reversals=0)}
    tau_v = 4e-12

    # A quarter code in band 7 at 1.0 ps a code is well under -3 dB at a tenth of the word rate
    fast = cases.acquisition_model_response(registers, 1.0e-12, tau_v, 500e-12, params, 0.1, tau_v / 4, 7)
    slow = cases.acquisition_model_response(registers, 1.0e-12, tau_v, 500e-12, params, 0.01, tau_v / 4, 7)
    print(f"band 7: |H| {fast:.3f} at 0.1, {slow:.3f} at 0.01")
    assert fast < cases.HALF_POWER < slow

    # Bands 7 and 12 move the same quarter code, so they follow alike at the same gain
    upper = cases.acquisition_model_response(registers, 1.0e-12, tau_v, 500e-12, params, 0.04, tau_v / 4, 12)
    lower = cases.acquisition_model_response(registers, 1.0e-12, tau_v, 500e-12, params, 0.04, tau_v / 4, 7)
    print(f"|H| at 0.04: {upper:.3f} in band 12, {lower:.3f} in band 7")
    assert upper == pytest.approx(lower, abs=1e-9)

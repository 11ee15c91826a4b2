"""Line delay measurement tests"""
import numpy as np
import pytest

from ledvern import linebench, measure


def taps(stage_delay, start=0.55e-9, stop=1.75e-9, step=0.5e-12):
    time = np.arange(0.0, stop, step)
    data = {"time": time}
    for index, name in enumerate(linebench.TAPS):
        edge = start + index * stage_delay
        data[name] = 0.7 * np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
    return data


def test_line_delay_of_known_taps():
    assert linebench.line_delay(taps(50e-12), 0.35) == pytest.approx(400e-12, abs=0.05e-12)
    assert linebench.line_delay(taps(100e-12), 0.35) == pytest.approx(800e-12, abs=0.05e-12)


def test_line_delay_fails_on_a_missing_edge():
    data = taps(50e-12)
    data["tap5"] = np.zeros_like(data["time"])
    with pytest.raises(measure.MeasureError):
        linebench.line_delay(data, 0.35)


def test_line_delay_ignores_edges_before_the_window():
    data = taps(50e-12)
    early = (data["time"] > 0.1e-9) & (data["time"] < 0.15e-9)
    data["tap8"] = np.where(early, 0.7, data["tap8"])
    assert linebench.line_delay(data, 0.35) == pytest.approx(400e-12, abs=0.05e-12)


def test_line_delay_sums_unequal_stages():
    data = taps(50e-12)
    time = data["time"]
    edges = 0.55e-9 + np.cumsum([0, 40, 45, 50, 55, 60, 65, 70, 75]) * 1e-12
    for name, edge in zip(linebench.TAPS, edges):
        data[name] = 0.7 * np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
    assert linebench.line_delay(data, 0.35) == pytest.approx(460e-12, abs=0.05e-12)


def test_line_delay_starts_at_the_first_tap0_edge_in_the_window():
    # tap 0 pulses at 0.45 ns and again at 0.55 ns, tap 8 follows the first pulse
    data = taps(50e-12)
    time = data["time"]
    data["tap0"] = np.where(time < 0.5e-9, 0.7 * np.clip((time - 0.45e-9) / 20e-12 + 0.5, 0, 1),
                            data["tap0"])
    for index, name in enumerate(linebench.TAPS[1:], 1):
        edge = 0.45e-9 + index * 50e-12
        data[name] = 0.7 * np.clip((time - edge) / 20e-12 + 0.5, 0.0, 1.0)
    assert linebench.line_delay(data, 0.35) == pytest.approx(400e-12, abs=0.05e-12)


def test_line_delay_fails_on_a_reversed_line():
    data = taps(50e-12)
    data["tap0"], data["tap8"] = data["tap8"], data["tap0"]
    with pytest.raises(measure.MeasureError):
        linebench.line_delay(data, 0.35)


def test_line_delay_fails_on_a_missing_waveform():
    data = taps(50e-12)
    del data["tap3"]
    with pytest.raises(measure.MeasureError):
        linebench.line_delay(data, 0.35)
    data = taps(50e-12)
    del data["time"]
    with pytest.raises(measure.MeasureError):
        linebench.line_delay(data, 0.35)


def test_run_end_past_the_tap8_edge_passes():
    # tap 8 crosses near 0.83 ns and the record stops at 0.9 ns, before STOP
    data = taps(35e-12, start=0.55e-9, stop=0.9e-9)
    linebench.check_run_end(data, 0.35)
    assert linebench.line_delay(data, 0.35) == pytest.approx(8 * 35e-12, abs=0.05e-12)


def test_run_end_before_the_tap8_edge_fails():
    # an abort at 0.7 ns, before tap 8 rises and before STOP
    data = taps(35e-12, start=0.55e-9, stop=0.7e-9)
    with pytest.raises(measure.MeasureError):
        linebench.check_run_end(data, 0.35)


def test_run_end_without_tap8_fails():
    data = taps(35e-12)
    del data["tap8"]
    with pytest.raises(measure.MeasureError):
        linebench.check_run_end(data, 0.35)

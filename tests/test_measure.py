"""Measurement tests"""
import math

import numpy as np
import pytest

from ledvern import measure


def clock(period, delay, rise, stop, high=0.7, step=0.1e-12):
    """Trapezoid clock, 50% duty, linear edges of the given 0-100% time."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    half = period / 2
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < half, 1.0,
                              np.where(phase < half + rise, 1.0 - (phase - half) / rise, 0.0)))
    return time, high * value


def test_crossings_rising_and_falling():
    time, value = clock(500e-12, 100e-12, 20e-12, 2e-9)
    rising = measure.crossings(time, value, 0.35, rising=True)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert rising[0] == pytest.approx(110e-12, abs=0.05e-12)
    assert falling[0] == pytest.approx(360e-12, abs=0.05e-12)
    assert np.diff(rising) == pytest.approx([500e-12] * (len(rising) - 1), abs=0.05e-12)


def test_edge_rate_is_60_percent_of_ramp():
    time, value = clock(500e-12, 0.0, 30e-12, 2e-9)
    assert measure.edge_rate(time, value, 0.0, 0.7, rising=True) == pytest.approx(18e-12, rel=0.01)
    assert measure.edge_rate(time, value, 0.0, 0.7, rising=False) == pytest.approx(18e-12, rel=0.01)


def test_edge_rate_tells_slow_from_fast_edge():
    time, slow = clock(500e-12, 0.0, 40e-12, 2e-9)
    _, fast = clock(500e-12, 0.0, 20e-12, 2e-9)
    assert measure.edge_rate(time, slow, 0, 0.7) == pytest.approx(
        2 * measure.edge_rate(time, fast, 0, 0.7), rel=0.02)


def test_static_phase_error_sign_and_size():
    time, tap0 = clock(500e-12, 100e-12, 20e-12, 5e-9)
    _, tap8 = clock(500e-12, 103e-12, 20e-12, 5e-9)
    edges0 = measure.crossings(time, tap0, 0.35)
    edges8 = measure.crossings(time, tap8, 0.35)
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(3e-12, abs=0.05e-12)
    assert measure.static_phase_error(edges0, edges8, 500e-12) == pytest.approx(-3e-12, abs=0.05e-12)


def test_static_phase_error_is_time_average():
    edges0 = np.arange(10) * 500e-12
    edges8 = edges0 + np.where(np.arange(10) % 2 == 0, 4e-12, -2e-12)
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(1e-12)


def test_static_phase_error_pairs_nearest_not_next():
    edges0 = np.arange(1, 10) * 500e-12
    edges8 = edges0[:-1] + 2e-12
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(2e-12)


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([], [1e-9], 500e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([1e-9], [1.4e-9], 500e-12)


def test_average_power_of_known_current():
    time = np.linspace(0, 1e-9, 1001)
    current = np.where(time < 0.5e-9, 2e-3, 0.0)
    assert measure.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.7e-3, rel=1e-3)
    assert measure.average_power(time, current, 0.7, 0, 0.5e-9) == pytest.approx(1.4e-3, rel=1e-3)


def test_average_power_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(11), 0.7, 0, 2e-9)


def test_garbled_waveform_fails():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 1], [0, 1, 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1, 2], [0, float("nan"), 0], 0.5)
    with pytest.raises(measure.MeasureError):
        measure.crossings([0, 1], [0, 1, 2], 0.5)


def test_band_overlaps_both_orders_of_width():
    shares = measure.band_overlaps([(400, 500), (450, 650)])
    assert shares == [pytest.approx(50.0)]
    shares = measure.band_overlaps([(400, 600), (550, 650)])
    assert shares == [pytest.approx(50.0)]


def test_band_overlap_gap_is_negative_and_worst_is_found():
    shares = measure.band_overlaps([(400, 500), (520, 620), (600, 700)])
    assert shares[0] == pytest.approx(-20.0)
    assert shares[1] == pytest.approx(20.0)
    assert min(shares) == pytest.approx(-20.0)
    shares = measure.band_overlaps([(400, 500), (480, 580), (600, 700)])
    assert min(shares) == pytest.approx(-20.0)


def test_band_overlap_rejects_reversed_band():
    with pytest.raises(measure.MeasureError):
        measure.band_overlaps([(500, 400), (450, 650)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlaps([(400, 500)])


def test_covered_range_in_frequency():
    bands = [(400e-12, 500e-12), (480e-12, 650e-12)]
    low, high = measure.covered_range(bands, 2.0e9)
    assert low == pytest.approx(1 / 650e-12)
    assert high == pytest.approx(1 / 400e-12)


def test_covered_range_stops_at_gap():
    bands = [(400e-12, 450e-12), (500e-12, 650e-12)]
    low, high = measure.covered_range(bands, 1.8e9)
    assert low == pytest.approx(1 / 650e-12)
    assert high == pytest.approx(1 / 500e-12)
    low, high = measure.covered_range(bands, 2.1e9)
    assert math.isnan(low) and math.isnan(high)


def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 0.5\n 1e-12 0.2 1e-12 0.6\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["b"].tolist() == [0.5, 0.6]


def test_read_wrdata_missing_or_garbled(tmp_path):
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(tmp_path / "absent.txt", ["a"])
    path = tmp_path / "bad.txt"
    path.write_text("0.0 0.1\nnot a number\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0.0 0.1 0.0\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_register_writes_set_bits_before_the_clock():
    from ledvern import stimulus
    events, end = stimulus.register_writes([(7, 0x05), (1, 0x80)], 10e-9, 1e-9)
    assert end == pytest.approx(14e-9)
    assert [time for time, _ in events["reg_we"]] == pytest.approx([10e-9, 11e-9, 12e-9, 13e-9])
    assert [level for _, level in events["reg_we"]] == [1, 0, 1, 0]
    assert [level for _, level in events["reg_addr0"]] == [1, 1]
    assert [level for _, level in events["reg_addr2"]] == [1, 0]
    assert [level for _, level in events["reg_wdata0"]] == [1, 0]
    assert [level for _, level in events["reg_wdata7"]] == [0, 1]


def test_register_write_out_of_range_fails():
    from ledvern import stimulus
    with pytest.raises(ValueError):
        stimulus.register_writes([(8, 0)], 0, 1e-9)
    with pytest.raises(ValueError):
        stimulus.register_writes([(0, 256)], 0, 1e-9)


def test_pwl_ramps_between_levels():
    from ledvern import stimulus
    text = stimulus.pwl([(1e-9, 1), (2e-9, 0)], 0.7)
    values = [float(item) for item in text.split()]
    assert values[0::2] == pytest.approx([0, 1e-9, 1.015e-9, 2e-9, 2.015e-9])
    assert values[1::2] == pytest.approx([0, 0, 0.7, 0.7, 0])


def test_read_wrdata_drops_repeated_time_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    data = measure.read_wrdata(path, ["a"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["a"].tolist() == [0.1, 0.3, 0.4]


def test_settle_time_of_a_decaying_error():
    times = np.arange(100) * 1e-9
    errors = 10e-12 * np.exp(-np.arange(100) / 10.0)
    # within 1 ps once 10 exp(-k/10) < 1, from k = 24
    assert measure.settle_time(times, errors, 0.0, 1e-12) == pytest.approx(24e-9)
    assert measure.settle_time(times, errors, 4e-9, 1e-12) == pytest.approx(20e-9)
    assert measure.settle_time(times, -errors, 0.0, 1e-12) == pytest.approx(24e-9)


def test_settle_time_unsettled_or_short_fails():
    times = np.arange(40) * 1e-9
    errors = np.zeros(40)
    errors[-1] = 5e-12
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, errors, 0.0, 1e-12, tail=4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[:3], errors[:3], 0.0, 1e-12)

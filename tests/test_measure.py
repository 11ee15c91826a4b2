"""Measurement tests"""
import numpy as np
import pytest

from ledvern import measure

PS = 1e-12
TIGHT = 0.05e-12


def clock(period, delay, rise, stop, high=0.7, step=0.1e-12):
    """Trapezoid clock, 50% duty, linear edges of the given 0-100% time."""
    time = np.arange(0.0, stop, step)
    phase = np.mod(time - delay, period)
    half = period / 2
    value = np.where(phase < rise, phase / rise,
                     np.where(phase < half, 1.0,
                              np.where(phase < half + rise, 1.0 - (phase - half) / rise, 0.0)))
    return time, high * value


def pulses(rises, width, edge, stop, high=0.7, step=0.5e-12):
    """Pulses starting at each rise time, with linear 0-100% edges of the given time."""
    corners = [(0.0, 0.0)]
    for start in rises:
        corners += [(start, 0.0), (start + edge, high), (start + width, high),
                    (start + width + edge, 0.0)]
    time = np.arange(0.0, stop, step)
    points, levels = zip(*corners)
    return time, np.interp(time, points, levels)


def tap_waves(period, aux_errors, tap_errors, stop=None):
    """Loop bench waveforms with tap 8 one period plus a given error behind tap 0."""
    count = len(aux_errors)
    stop = stop or (count + 2) * period
    rises0 = 100 * PS + period * np.arange(count + 1)
    data = {}
    for prefix, errors in (("aux", aux_errors), ("tap", tap_errors)):
        time, data[f"xtop.{prefix}0"] = pulses(rises0, period / 2, 20 * PS, stop)
        rises8 = rises0[:-1] + period + np.asarray(errors)
        _, data[f"xtop.{prefix}8"] = pulses(rises8, period / 2, 20 * PS, stop)
    data["time"] = time
    return data


# crossings and edge rates

def test_crossings_rising_and_falling():
    time, value = clock(500e-12, 100e-12, 20e-12, 2e-9)
    rising = measure.crossings(time, value, 0.35, rising=True)
    falling = measure.crossings(time, value, 0.35, rising=False)
    assert rising[0] == pytest.approx(110e-12, abs=TIGHT)
    assert falling[0] == pytest.approx(360e-12, abs=TIGHT)
    assert np.diff(rising) == pytest.approx([500e-12] * (len(rising) - 1), abs=TIGHT)


def test_edge_rate_is_60_percent_of_ramp():
    time, value = clock(500e-12, 0.0, 30e-12, 2e-9)
    assert measure.edge_rate(time, value, 0.0, 0.7, rising=True) == pytest.approx(18e-12, abs=TIGHT)
    assert measure.edge_rate(time, value, 0.0, 0.7, rising=False) == pytest.approx(18e-12, abs=TIGHT)


def test_edge_rate_tells_slow_from_fast_edge():
    time, slow = clock(500e-12, 0.0, 40e-12, 2e-9)
    _, fast = clock(500e-12, 0.0, 20e-12, 2e-9)
    assert measure.edge_rate(time, slow, 0, 0.7) == pytest.approx(24e-12, abs=TIGHT)
    assert measure.edge_rate(time, fast, 0, 0.7) == pytest.approx(12e-12, abs=TIGHT)


def test_edge_rate_tells_rising_from_falling():
    # rise over 20 ps and fall over 40 ps
    time = np.arange(0.0, 1e-9, 0.1e-12)
    points = [0, 100e-12, 120e-12, 400e-12, 440e-12, 1e-9]
    value = np.interp(time, points, [0, 0, 0.7, 0.7, 0, 0])
    assert measure.edge_rate(time, value, 0, 0.7, rising=True) == pytest.approx(12e-12, abs=TIGHT)
    assert measure.edge_rate(time, value, 0, 0.7, rising=False) == pytest.approx(24e-12, abs=TIGHT)


def test_edge_rate_is_mean_not_median():
    # 20-80 times of 6, 6 and 24 ps: mean 12 ps, median 6 ps
    rises = [100e-12, 600e-12, 1100e-12]
    time = np.arange(0.0, 1.6e-9, 0.1e-12)
    points, levels = [0.0], [0.0]
    for start, ramp in zip(rises, [10e-12, 10e-12, 40e-12]):
        points += [start, start + ramp, start + 250e-12, start + 260e-12]
        levels += [0.0, 0.7, 0.7, 0.0]
    value = np.interp(time, points, levels)
    assert measure.edge_rate(time, value, 0, 0.7) == pytest.approx(12e-12, abs=TIGHT)


def test_edge_rate_skips_a_runt():
    # a runt to half the rail, then one full 30 ps edge
    time = np.arange(0.0, 1e-9, 0.1e-12)
    points = [0, 100e-12, 110e-12, 120e-12, 300e-12, 330e-12, 1e-9]
    value = np.interp(time, points, [0, 0, 0.35, 0, 0, 0.7, 0.7])
    assert measure.edge_rate(time, value, 0, 0.7) == pytest.approx(18e-12, abs=TIGHT)


def test_edge_rate_without_an_edge_fails():
    time = np.arange(0.0, 1e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.edge_rate(time, np.zeros_like(time), 0, 0.7)
    with pytest.raises(measure.MeasureError):
        measure.edge_rate(time, np.zeros_like(time), 0.7, 0)


# static phase error

def test_static_phase_error_sign_and_size():
    time, tap0 = clock(500e-12, 100e-12, 20e-12, 5e-9)
    _, tap8 = clock(500e-12, 103e-12, 20e-12, 5e-9)
    edges0 = measure.crossings(time, tap0, 0.35)
    edges8 = measure.crossings(time, tap8, 0.35)
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(3e-12, abs=TIGHT)
    assert measure.static_phase_error(edges0, edges8, 500e-12) == pytest.approx(-3e-12, abs=TIGHT)


def test_static_phase_error_is_time_average():
    # errors 9, 1, 1, 1, 3 ps: mean 3 ps, median 1 ps, 1.5 ps without the first pair
    edges0 = np.arange(5) * 500e-12
    edges8 = edges0 + np.array([9, 1, 1, 1, 3]) * PS
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(3e-12, abs=TIGHT)
    assert measure.static_phase_error(edges0, edges8, 500e-12) == pytest.approx(-3e-12, abs=TIGHT)


def test_static_phase_error_pairs_nearest_not_next():
    edges0 = np.arange(1, 10) * 500e-12
    edges8 = edges0[:-1] + 2e-12
    assert measure.static_phase_error(edges8, edges0, 500e-12) == pytest.approx(2e-12, abs=TIGHT)


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([], [1e-9], 500e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([1e-9], [1.4e-9], 500e-12)
    with pytest.raises(measure.MeasureError):
        measure.static_phase_error([1e-9], [1e-9], 0.0)


def test_tap_phase_error_reads_the_buffer_outputs():
    period = 500e-12
    data = tap_waves(period, [3 * PS] * 8, [-2 * PS] * 8)
    assert measure.tap_phase_error(data, 0.35, period, 0, 6e-9) == pytest.approx(3e-12, abs=TIGHT)
    nodes = measure.tap_phase_error(data, 0.35, period, 0, 6e-9, nodes=measure.NODE_TAPS)
    assert nodes == pytest.approx(-2e-12, abs=TIGHT)


def test_tap_phase_error_swapped_nodes_give_the_opposite_sign():
    period = 500e-12
    data = tap_waves(period, [3 * PS] * 8, [3 * PS] * 8)
    swapped = dict(data)
    swapped["xtop.aux0"], swapped["xtop.aux8"] = data["xtop.aux8"], data["xtop.aux0"]
    assert measure.tap_phase_error(data, 0.35, period, 0, 6e-9) == pytest.approx(3e-12, abs=TIGHT)
    assert measure.tap_phase_error(swapped, 0.35, period, 0, 6e-9) == pytest.approx(-3e-12, abs=TIGHT)


def test_tap_phase_error_is_mean_over_the_window_with_first_pair():
    # the window holds the tap 8 crossings from 1619 ps to 3613 ps, errors 9, 1, 1, 1, 3 ps
    period = 500e-12
    errors = np.array([20, 20, 9, 1, 1, 1, 3, 20]) * PS
    data = tap_waves(period, errors, errors)
    start, stop = 1.5e-9, 3.65e-9
    times, found = measure.phase_errors(data, 0.35, period, start, stop)
    assert found / PS == pytest.approx([9, 1, 1, 1, 3], abs=0.05)
    assert times[0] == pytest.approx(1.619e-9, abs=TIGHT)
    assert measure.tap_phase_error(data, 0.35, period, start, stop) == pytest.approx(3e-12, abs=TIGHT)


def test_tap_phase_error_missing_or_short_fails():
    period = 500e-12
    data = tap_waves(period, [3 * PS] * 8, [3 * PS] * 8)
    with pytest.raises(measure.MeasureError):
        measure.tap_phase_error(data, 0.35, period, 0, 6e-9, least=9)
    assert measure.tap_phase_error(data, 0.35, period, 0, 6e-9, least=8) == pytest.approx(
        3e-12, abs=TIGHT)
    del data["xtop.aux8"]
    with pytest.raises(measure.MeasureError):
        measure.tap_phase_error(data, 0.35, period, 0, 6e-9)
    data = tap_waves(period, [3 * PS] * 8, [3 * PS] * 8)
    with pytest.raises(measure.MeasureError):
        measure.tap_phase_error(data, 0.35, period, 6e-9, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.tap_phase_error(data, 0.35, period, 5.5e-9, 6e-9)


# supply power

def supply_wave():
    """2 mA up to 0.25 ns, then 1 mA up to 1 ns, delivered by the supply."""
    time = np.array([0, 0.25e-9, 0.25e-9 + 1e-15, 1e-9])
    return time, np.array([2e-3, 2e-3, 1e-3, 1e-3])


def test_average_power_of_known_current():
    time, current = supply_wave()
    assert measure.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(0.875e-3, rel=1e-4)
    assert measure.average_power(time, current, 0.7, 0, 0.25e-9) == pytest.approx(1.4e-3, rel=1e-4)
    assert measure.average_power(time, current, 0.7, 0.5e-9, 1e-9) == pytest.approx(0.7e-3, rel=1e-4)
    assert measure.average_power(time, current, 0.7, 0.125e-9, 0.625e-9) == pytest.approx(
        0.875e-3, rel=1e-4)


def test_average_power_catches_a_narrow_spike():
    # 1 mA base with a 10 mA spike one sample wide every 10 ps; the spikes add 1 uA
    time = np.arange(0.0, 1e-9 + 1e-15, 1e-15)
    current = np.full_like(time, 1e-3)
    current[::10000] = 11e-3
    expected = 0.7 * np.trapezoid(current, time) / 1e-9
    assert measure.average_power(time, current, 0.7, 0, 1e-9) == pytest.approx(expected, rel=1e-6)


def test_average_power_window_outside_fails():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(11), 0.7, 0, 2e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, np.ones(11), 0.7, 0.6e-9, 0.4e-9)


def test_power_at_or_below_zero_fails():
    time, current = supply_wave()
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, -current, 0.7, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, 0 * current, 0.7, 0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.average_power(time, current, 0.0, 0, 1e-9)


def test_supply_power_takes_ngspice_sign():
    time, current = supply_wave()
    ngspice = -current
    assert measure.supply_power(time, ngspice, 0.7, 0, 1e-9) == pytest.approx(0.875e-3, rel=1e-4)
    with pytest.raises(measure.MeasureError):
        measure.supply_power(time, current, 0.7, 0, 1e-9)


# bands

def test_band_overlaps_both_orders_of_width():
    shares = measure.band_overlaps([(400, 500), (450, 650)])
    assert shares == [pytest.approx(50.0, abs=1e-9)]
    shares = measure.band_overlaps([(400, 600), (550, 650)])
    assert shares == [pytest.approx(50.0, abs=1e-9)]


def test_band_overlap_gap_is_negative_and_worst_is_found():
    shares = measure.band_overlaps([(400, 500), (520, 620), (600, 700)])
    assert shares == pytest.approx([-20.0, 20.0], abs=1e-9)
    assert measure.least_overlap([(400, 500), (520, 620), (600, 700)]) == pytest.approx(-20.0, abs=1e-9)
    assert measure.least_overlap([(400, 500), (480, 580), (600, 700)]) == pytest.approx(-20.0, abs=1e-9)


def test_least_overlap_both_orders():
    assert measure.least_overlap([(400, 500), (450, 550), (530, 630)]) == pytest.approx(20.0, abs=1e-9)
    assert measure.least_overlap([(400, 500), (480, 580), (530, 630)]) == pytest.approx(20.0, abs=1e-9)


def test_band_overlap_rejects_reversed_band():
    with pytest.raises(measure.MeasureError):
        measure.band_overlaps([(500, 400), (450, 650)])
    with pytest.raises(measure.MeasureError):
        measure.band_overlaps([(400, 500)])
    with pytest.raises(measure.MeasureError):
        measure.least_overlap([(400, 500), (450, float("nan"))])
    with pytest.raises(measure.MeasureError):
        measure.least_overlap([(400, 500), (450,)])


def test_delay_extremes_both_orders():
    bands = [(420e-12, 520e-12), (400e-12, 600e-12), (500e-12, 580e-12)]
    shortest, longest = measure.delay_extremes(bands)
    assert shortest == pytest.approx(400e-12, abs=TIGHT)
    assert longest == pytest.approx(600e-12, abs=TIGHT)
    shortest, longest = measure.delay_extremes(bands[::-1])
    assert shortest == pytest.approx(400e-12, abs=TIGHT)
    assert longest == pytest.approx(600e-12, abs=TIGHT)


def test_delay_extremes_bad_bands_fail():
    with pytest.raises(measure.MeasureError):
        measure.delay_extremes([])
    with pytest.raises(measure.MeasureError):
        measure.delay_extremes([(520e-12, 420e-12)])
    with pytest.raises(measure.MeasureError):
        measure.delay_extremes([(0.0, 420e-12)])


def test_covered_range_in_frequency():
    bands = [(400e-12, 500e-12), (480e-12, 650e-12)]
    low, high = measure.covered_range(bands, 2.0e9)
    assert 1 / low == pytest.approx(650e-12, abs=TIGHT)
    assert 1 / high == pytest.approx(400e-12, abs=TIGHT)
    low, high = measure.covered_range(bands[::-1], 2.0e9)
    assert 1 / low == pytest.approx(650e-12, abs=TIGHT)
    assert 1 / high == pytest.approx(400e-12, abs=TIGHT)


def test_covered_range_stops_at_gap():
    bands = [(400e-12, 450e-12), (500e-12, 650e-12)]
    low, high = measure.covered_range(bands, 1.8e9)
    assert 1 / low == pytest.approx(650e-12, abs=TIGHT)
    assert 1 / high == pytest.approx(500e-12, abs=TIGHT)
    low, high = measure.covered_range(bands, 2.3e9)
    assert 1 / low == pytest.approx(450e-12, abs=TIGHT)
    assert 1 / high == pytest.approx(400e-12, abs=TIGHT)


def test_covered_range_uncovered_centre_fails():
    bands = [(400e-12, 450e-12), (500e-12, 650e-12)]
    with pytest.raises(measure.MeasureError):
        measure.covered_range(bands, 2.1e9)
    with pytest.raises(measure.MeasureError):
        measure.covered_range(bands, 3.0e9)
    with pytest.raises(measure.MeasureError):
        measure.covered_range([], 2.0e9)
    with pytest.raises(measure.MeasureError):
        measure.covered_range([(450e-12, 400e-12)], 2.3e9)


# run checks

def test_check_final_time():
    time = np.array([0.0, 1e-9, 1.750000e-09])
    assert measure.check_final_time(time, 1.75e-9) == pytest.approx(1.75e-9, abs=TIGHT)
    with pytest.raises(measure.MeasureError):
        measure.check_final_time(time[:2], 1.75e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_final_time(time, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_final_time([], 1.75e-9)
    with pytest.raises(measure.MeasureError):
        measure.check_final_time(time, 0.0)


def test_check_count():
    assert measure.check_count(32, 32, "bits") == 32
    assert measure.check_count(np.arange(5), 4, "edges") == 5
    with pytest.raises(measure.MeasureError):
        measure.check_count(18, 32, "bits")
    with pytest.raises(measure.MeasureError):
        measure.check_count([], 1, "edges")


# wrdata files

def test_read_wrdata(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text(" 0.0 0.1 0.0 0.5\n 1e-12 0.2 1e-12 0.6\n")
    data = measure.read_wrdata(path, ["a", "b"])
    assert data["time"].tolist() == [0.0, 1e-12]
    assert data["a"].tolist() == [0.1, 0.2]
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


def test_read_wrdata_short_row_or_single_point_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1 0.0 0.5\n1e-12 0.2\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "b"])
    path.write_text("0.0 0.1\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])
    path.write_text("0.0 0.1\n1e-12 nan\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_time_backwards_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1\n2e-12 0.2\n1e-12 0.3\n3e-12 0.4\n")
    with pytest.raises(measure.MeasureError, match="backwards"):
        measure.read_wrdata(path, ["a"])


def test_read_wrdata_time_columns_disagree_fails(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1 0.0 0.5\n1e-12 0.2 2e-12 0.6\n")
    with pytest.raises(measure.MeasureError, match="disagree"):
        measure.read_wrdata(path, ["a", "b"])


def test_read_wrdata_bad_names_fail(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1 0.0 0.5\n1e-12 0.2 1e-12 0.6\n")
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, ["a", "a"])
    with pytest.raises(measure.MeasureError):
        measure.read_wrdata(path, [])


def test_read_wrdata_drops_repeated_time_point(tmp_path):
    path = tmp_path / "wave.txt"
    path.write_text("0.0 0.1\n1e-12 0.2\n1e-12 0.3\n2e-12 0.4\n")
    data = measure.read_wrdata(path, ["a"])
    assert data["time"].tolist() == [0.0, 1e-12, 2e-12]
    assert data["a"].tolist() == [0.1, 0.3, 0.4]


# settling

def test_settle_time_of_a_decaying_error():
    times = np.arange(100) * 1e-9
    errors = 10e-12 * np.exp(-np.arange(100) / 10.0)
    # within 1 ps once 10 exp(-k/10) < 1, from k = 24
    assert measure.settle_time(times, errors, 0.0, 1e-12) == pytest.approx(24e-9, abs=TIGHT)
    assert measure.settle_time(times, errors, 4e-9, 1e-12) == pytest.approx(20e-9, abs=TIGHT)
    assert measure.settle_time(times, -errors, 0.0, 1e-12) == pytest.approx(24e-9, abs=TIGHT)


def test_settle_time_settled_from_the_first_error():
    times = 5e-9 + np.arange(40) * 1e-9
    errors = np.full(40, 2e-12)
    assert measure.settle_time(times, errors, 1e-9, 1e-12) == pytest.approx(4e-9, abs=TIGHT)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, errors, 6e-9, 1e-12)


def test_settle_time_unsettled_or_short_fails():
    times = np.arange(40) * 1e-9
    errors = np.zeros(40)
    errors[-1] = 5e-12
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, errors, 0.0, 1e-12, tail=4)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[:3], errors[:3], 0.0, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times[::-1], np.zeros(40), 0.0, 1e-12)
    with pytest.raises(measure.MeasureError):
        measure.settle_time(times, np.zeros(39), 0.0, 1e-12)


# register stimulus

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


def test_window_means_average_each_window():
    # a dither of +-1 ps about a ramp: each 4-sample window averages the dither away
    times = np.arange(16) * 1e-9
    values = np.array([10, 8, 10, 8, 6, 4, 6, 4, 2, 0, 2, 0, 3, 1, 3, 1]) * PS
    centres, means = measure.window_means(times, values, 0.0, 4e-9)
    assert centres == pytest.approx([2e-9, 6e-9, 10e-9, 14e-9], abs=1e-15)
    assert means / PS == pytest.approx([9, 5, 1, 2], abs=0.01)


def test_window_means_stop_at_a_short_window():
    times = np.arange(9) * 1e-9
    values = np.arange(9) * PS
    centres, means = measure.window_means(times, values, 0.0, 4e-9)
    assert len(means) == 2
    assert means / PS == pytest.approx([1.5, 5.5], abs=0.01)


def test_window_means_fail_on_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.window_means([0, 2e-9, 1e-9], [1, 2, 3], 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_means([0, 1e-9, 2e-9], [1, np.nan, 3], 0.0, 1e-9)
    with pytest.raises(measure.MeasureError):
        measure.window_means([0, 1e-9], [1, 2], 0.0, 4e-9)


def test_first_fall_reads_the_first_falling_edge():
    time = np.linspace(0.0, 5e-9, 5001)
    # high from 0.5 ns, falls through half at 2.0 ns, rises at 3.0 ns and falls at 4.0 ns
    value = np.interp(time, [0, 0.49e-9, 0.51e-9, 1.99e-9, 2.01e-9, 2.99e-9, 3.01e-9, 3.99e-9, 4.01e-9, 5e-9],
                      [0, 0, 0.7, 0.7, 0, 0, 0.7, 0.7, 0, 0])
    assert measure.first_fall(time, value, 0.35, 4.5e-9) == pytest.approx(2.0e-9, abs=0.05e-12)
    with pytest.raises(measure.MeasureError):
        measure.first_fall(time, value, 0.35, 1.5e-9)
    with pytest.raises(measure.MeasureError):
        measure.first_fall(time, np.full_like(time, 0.7), 0.35, 4.5e-9)


def test_time_average_weights_by_time():
    # dense samples at 1.0 V over the first 0.1 ns, sparse at 0.0 V over the last 0.9 ns
    time = np.concatenate((np.linspace(0.0, 0.1e-9, 50), [0.1001e-9, 1.0e-9]))
    value = np.concatenate((np.ones(50), [0.0, 0.0]))
    assert measure.time_average(time, value, 0.0, 1.0e-9) == pytest.approx(0.10005, abs=1e-4)
    assert measure.time_average(time, value, 0.5e-9, 1.0e-9) == pytest.approx(0.0, abs=1e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time, value, 0.0, 1.1e-9)
    with pytest.raises(measure.MeasureError):
        measure.time_average(time[::-1], value, 0.0, 1.0e-9)

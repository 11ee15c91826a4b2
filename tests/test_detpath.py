"""Detector path offset and Vernier step readers (ledvern/detpath.py)"""
import importlib.util

import numpy as np
import pytest

from ledvern import detpath, measure, spice

PS = 1e-12
TIGHT = 0.005


def path_cycles(offset, states=(True, True, False, False, True, False), skew=3 * PS,
                long_delay=30 * PS, short_delay=31 * PS):
    """Tap and element-input edges of a path whose tap 8 side is offset slower than tap 0's.

    The two select states route through different gates, so each state has its own delays.
    """
    select = np.array(states)
    count = select.size
    tap0 = 100 * PS + 400 * PS * np.arange(count)
    tap8 = tap0 + skew
    delay0 = np.where(select, long_delay, short_delay)
    delay8 = np.where(select, short_delay, long_delay) + offset
    long_input = np.where(select, tap0 + delay0, tap8 + delay8)
    short_input = np.where(select, tap8 + delay8, tap0 + delay0)
    return tap0, tap8, long_input, short_input, select


def test_path_offset_reads_a_known_offset_with_its_sign():
    print("reading +1 ps and -1 ps of path offset")
    for offset in (1 * PS, -1 * PS):
        found = detpath.path_offset(*path_cycles(offset))
        assert found / PS == pytest.approx(offset / PS, abs=TIGHT)


def test_path_offset_averages_the_select_states():
    print("reading a path whose gates differ between the select states")
    tap0, tap8, long_input, short_input, select = path_cycles(0.0)
    # tap 8 slower by 2 ps with the select high only: 1 ps over both states
    long_input = long_input.copy()
    short_input = short_input.copy()
    short_input[select] += 2 * PS
    assert detpath.path_offset(tap0, tap8, long_input, short_input, select) / PS == \
        pytest.approx(1.0, abs=TIGHT)


def test_path_offset_catches_swapped_taps_and_inputs():
    print("swapping tap 0 with tap 8, then the element inputs")
    tap0, tap8, long_input, short_input, select = path_cycles(1 * PS, skew=0.0)
    swapped = detpath.path_offset(tap8, tap0, short_input, long_input, select)
    assert swapped / PS == pytest.approx(-1.0, abs=TIGHT)
    crossed = detpath.path_offset(tap0, tap8, short_input, long_input, select)
    assert crossed / PS == pytest.approx(-1.0, abs=TIGHT)


def test_path_offset_fails_on_missing_or_garbled_edges():
    print("feeding short, non-finite, early and one-state inputs")
    tap0, tap8, long_input, short_input, select = path_cycles(1 * PS)
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8[:-1], long_input, short_input, select)
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8, np.where(select, np.nan, long_input), short_input, select)
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8, long_input - 50 * PS, short_input, select)
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8, long_input + 400 * PS, short_input, select)
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8, long_input, short_input, np.ones_like(select))
    with pytest.raises(measure.MeasureError):
        detpath.path_offset(tap0, tap8, long_input, short_input, select.astype(int))
    with pytest.raises(measure.MeasureError):
        detpath.path_offset([], [], [], [], np.array([], dtype=bool))


def step_cycles(step, skew=2 * PS, states=(False, False, True, True)):
    """x0 and x8 edges of a DTC with the given step: x8 - x0 is skew - step with the select high."""
    select = np.array(states)
    x0 = 600 * PS + 500 * PS * np.arange(select.size) + 40 * PS
    x8 = x0 + skew + np.where(select, -step, step)
    return x0, x8, select


def test_vernier_step_reads_a_known_step():
    print("reading a 4 ps and a 2 ps Vernier step")
    for step in (4 * PS, 2 * PS):
        assert detpath.vernier_step(*step_cycles(step)) / PS == pytest.approx(step / PS, abs=TIGHT)


def test_vernier_step_catches_swapped_outputs():
    print("swapping x0 with x8")
    x0, x8, select = step_cycles(4 * PS)
    with pytest.raises(measure.MeasureError):
        detpath.vernier_step(x8, x0, select)


def test_vernier_step_fails_on_missing_or_garbled_edges():
    print("feeding short, non-finite and one-state inputs")
    x0, x8, select = step_cycles(4 * PS)
    with pytest.raises(measure.MeasureError):
        detpath.vernier_step(x0, x8[:-1], select)
    with pytest.raises(measure.MeasureError):
        detpath.vernier_step(x0, np.where(select, np.inf, x8), select)
    with pytest.raises(measure.MeasureError):
        detpath.vernier_step(x0, x8, np.zeros_like(select))


def test_worst_keeps_the_sign_in_either_order():
    print("picking the worst of unequal values both ways round")
    assert detpath.worst([1.0, -2.0]) == -2.0
    assert detpath.worst([-2.0, 1.0]) == -2.0
    assert detpath.worst([2.0, -1.0]) == 2.0
    assert detpath.worst([-1.0, 2.0]) == 2.0
    with pytest.raises(measure.MeasureError):
        detpath.worst([])
    with pytest.raises(measure.MeasureError):
        detpath.worst([1.0, float("nan")])


def test_rms_and_spread():
    print("rms about zero and spread about the mean")
    assert detpath.rms([3.0, -4.0]) == pytest.approx(np.sqrt(12.5), abs=1e-12)
    assert detpath.spread([3.0, 5.0]) == pytest.approx(1.0, abs=1e-12)
    assert detpath.spread([5.0, 3.0, 4.0]) == pytest.approx(np.sqrt(2 / 3), abs=1e-12)
    with pytest.raises(measure.MeasureError):
        detpath.spread([4.0])
    with pytest.raises(measure.MeasureError):
        detpath.rms([])


def ramp_clock(starts, rise, stop, step=0.2 * PS, high=0.7, falling=False):
    """Pulses of 150 ps with linear edges of the given time, starting at each time."""
    time = np.arange(0.0, stop, step)
    value = np.zeros_like(time)
    for start in starts:
        up = np.clip((time - start) / rise, 0.0, 1.0)
        down = np.clip((time - start - 150 * PS) / rise, 0.0, 1.0)
        value += high * (up - down)
    return time, (high - value) if falling else value


def test_cycle_edges_finds_one_edge_a_cycle():
    print("reading rising and falling crossings one a cycle")
    starts = [0.0, 400 * PS, 800 * PS]
    time, rising = ramp_clock([100 * PS, 500 * PS, 900 * PS], 20 * PS, 1200 * PS)
    _, falling = ramp_clock([110 * PS, 510 * PS, 910 * PS], 20 * PS, 1200 * PS, falling=True)
    edges = detpath.cycle_edges(time, {"a": rising, "b": falling}, 0.35, 400 * PS, starts,
                                falling=("b",))
    assert edges["a"] / PS == pytest.approx([110, 510, 910], abs=TIGHT)
    assert edges["b"] / PS == pytest.approx([120, 520, 920], abs=TIGHT)


def test_cycle_edges_fails_on_a_missing_edge():
    print("dropping the edge of the second cycle")
    time, rising = ramp_clock([100 * PS, 900 * PS], 20 * PS, 1200 * PS)
    with pytest.raises(measure.MeasureError):
        detpath.cycle_edges(time, {"a": rising}, 0.35, 400 * PS, [0.0, 400 * PS, 800 * PS])


def test_level_at_reads_the_select_inside_the_run():
    print("reading the select at chosen moments")
    time = np.array([0.0, 1.0, 2.0])
    value = np.array([0.0, 0.7, 0.7])
    assert list(detpath.level_at(time, value, [0.2, 1.5], 0.35)) == [False, True]
    with pytest.raises(measure.MeasureError):
        detpath.level_at(time, value, [3.0], 0.35)


def load_bench():
    path = spice.ROOT / "benches" / "detector_mismatch.py"
    spec = importlib.util.spec_from_file_location("detector_mismatch", path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def test_bench_names_ten_fixed_seeds_and_both_paths():
    print("checking the bench's seeds and its decks")
    bench = load_bench()
    assert bench.SEEDS == list(range(1, 11))
    assert set(detpath.MISMATCHED) == {"ldv_tapbuf", "ldv_vdtc"}
    deck = detpath.path_deck(1 / 2.4e9)
    assert "Xtb0 vdd 0 tap0 out0 t0 ldv_tapbuf" in deck
    assert "Xtb8 vdd 0 tap8 out8 t8 ldv_tapbuf" in deck
    assert "wrdata path_edges.txt" in deck
    assert bench.dtc_deck().count("wrdata dtc_edges.txt") == 1
    # the select is read in both states over the cycles read
    read = detpath.BITS[detpath.FIRST_READ - 1:-1]
    assert read.count(0) >= 3 and read.count(1) >= 3


def test_path_deck_takes_the_band_and_code():
    print("building the path deck at band 8, DAC 128 and at band 7, DAC 157")
    plain = detpath.path_deck(500 * PS)
    assert "Xdac vdd 0 vbn vdd " + "code_low " * 7 + "code_high\n+ vsn vsp ldv_dac" in plain
    assert plain.count("vsn vsp vdd code_low code_low code_low code_high ldv_stage") == 4
    # 157 is 1001 1101 and band 7 is 0111, both LSB first on the ports
    other = detpath.path_deck(500 * PS, band=7, code=157)
    dac = ["code_high", "code_low", "code_high", "code_high", "code_high", "code_low", "code_low", "code_high"]
    assert "Xdac vdd 0 vbn vdd " + " ".join(dac) + "\n" in other
    assert other.count("vsn vsp vdd code_high code_high code_high code_low ldv_stage") == 4
    for band, code in ((16, 128), (8, 256), (-1, 0)):
        with pytest.raises(measure.MeasureError):
            detpath.path_deck(500 * PS, band, code)

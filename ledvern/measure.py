"""Measurements on simulated waveforms"""
import math
from pathlib import Path

import numpy as np

# late tap then early tap, as saved by the loop bench
BUFFER_TAPS = ("xtop.aux8", "xtop.aux0")
NODE_TAPS = ("xtop.tap8", "xtop.tap0")


class MeasureError(ValueError):
    pass


def _arrays(time, value):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise MeasureError("waveform holds a non-finite value")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must increase")
    return time, value


def check_count(found, least, what):
    """Count of found (a number or a sized collection), which must be least or more."""
    count = len(found) if hasattr(found, "__len__") else int(found)
    if count < least:
        raise MeasureError(f"{what}: {count} found, {least} or more needed")
    return int(count)


def check_final_time(time, stop, rel=1e-6):
    """Final time point of a run, which must match the requested stop time within rel of it."""
    time = np.asarray(time, dtype=float)
    if time.ndim != 1 or time.size == 0:
        raise MeasureError("the run holds no time point")
    if not stop > 0:
        raise MeasureError("the stop time must be positive")
    final = float(time[-1])
    if not math.isfinite(final) or abs(final - stop) > rel * stop:
        raise MeasureError(f"the run ended at {final:.6e} s, not at its stop time {stop:.6e} s")
    return final


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time then one column a vector, pairs as written."""
    path = Path(path)
    names = list(names)
    if not names or len(set(names)) != len(names) or "time" in names:
        raise MeasureError("vector names must be distinct, and none may be 'time'")
    if not path.is_file():
        raise MeasureError(f"{path} is missing")
    width = 2 * len(names)

    # parse every non-blank line
    rows, numbers = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        try:
            row = [float(field) for field in fields]
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: unparsed line") from exc
        if len(row) != width:
            raise MeasureError(f"{path}:{number}: {len(row)} columns, expected {width}")
        rows.append(row)
        numbers.append(number)
    if len(rows) < 2:
        raise MeasureError(f"{path} holds {len(rows)} time points, two or more needed")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path} holds a non-finite value")

    # check the time columns
    times = data[:, 0::2]
    differ = np.nonzero(np.any(times != times[:, :1], axis=1))[0]
    if differ.size:
        raise MeasureError(f"{path}:{numbers[differ[0]]}: the time columns disagree")
    step = np.diff(data[:, 0])
    backwards = np.nonzero(step < 0)[0]
    if backwards.size:
        raise MeasureError(f"{path}:{numbers[backwards[0] + 1]}: time runs backwards")

    # ngspice writes a breakpoint's time twice, so keep the later row of each repeat
    data = data[np.append(step > 0, True)]
    out = {"time": data[:, 0]}
    for index, name in enumerate(names):
        out[name] = data[:, 2 * index + 1]
    return out


def crossings(time, value, level, rising=True):
    """Times where value crosses level in one direction, linearly interpolated."""
    time, value = _arrays(time, value)
    above = value >= level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def first_fall(time, value, level, by):
    """Time of the first falling crossing of level, which must come by the time `by`."""
    falls = crossings(time, value, level, rising=False)
    if not falls.size:
        raise MeasureError("the signal never falls")
    if falls[0] > by:
        raise MeasureError(f"the signal first falls at {falls[0]:.4e} s, after {by:.4e} s")
    return float(falls[0])


def edge_rate(time, value, low, high, rising=True):
    """Mean 20-80 transition time of the edges in one direction, from the rail levels."""
    span = high - low
    if span <= 0:
        raise MeasureError("high rail must exceed the low rail")
    near_low = crossings(time, value, low + 0.2 * span, rising)
    near_high = crossings(time, value, low + 0.8 * span, rising)
    first, second = (near_low, near_high) if rising else (near_high, near_low)
    times = []
    for index, start in enumerate(first):
        later = second[second > start]
        if not later.size:
            continue
        # skip a runt, whose far crossing would belong to the next edge
        if index + 1 < first.size and later[0] > first[index + 1]:
            continue
        times.append(later[0] - start)
    if not times:
        raise MeasureError("no complete edge in the waveform")
    return float(np.mean(times))


def _pairs(late_edges, early_edges, period):
    late = np.asarray(late_edges, dtype=float)
    early = np.asarray(early_edges, dtype=float)
    if late.size == 0 or early.size == 0:
        raise MeasureError("no edges to pair")
    if period <= 0:
        raise MeasureError("period must be positive")
    times, errors = [], []
    for edge in late:
        nearest = early[np.argmin(np.abs(early - edge))]
        if abs(edge - nearest) < period / 2:
            times.append(edge)
            errors.append(edge - nearest)
    if not errors:
        raise MeasureError("no edge pair within half a period")
    return np.array(times), np.array(errors)


def pair_errors(late_edges, early_edges, period):
    """Each late edge minus the nearest early edge, for pairs within half a period."""
    return _pairs(late_edges, early_edges, period)[1]


def static_phase_error(tap8_edges, tap0_edges, period):
    """Time-averaged error of tap 8 against its tap 0 edge, signed (tap 8 late is positive)."""
    return float(np.mean(pair_errors(tap8_edges, tap0_edges, period)))


def phase_errors(data, level, period, start, stop, nodes=BUFFER_TAPS):
    """Rising edges of tap 8 in [start, stop] and each one's error against the next tap 0 edge.

    Tap 8 is one period behind tap 0 when locked, so its edge pairs with the tap 0 edge
    of the following cycle, the one nearest to it. nodes names the late tap then the
    early tap, by default the tap buffers' aux outputs. Tap 8 late is positive.
    Returns (edge times, errors) in seconds.
    """
    for node in ("time",) + tuple(nodes):
        if node not in data:
            raise MeasureError(f"no waveform of {node}")
    if not stop > start:
        raise MeasureError("the window must end after it starts")
    late_node, early_node = nodes
    late = crossings(data["time"], data[late_node], level)
    early = crossings(data["time"], data[early_node], level)
    late = late[(late >= start) & (late <= stop)]
    return _pairs(late, early, period)


def tap_phase_error(data, level, period, start, stop, nodes=BUFFER_TAPS, least=1):
    """Static phase error of tap 8 against tap 0 over [start, stop], time-averaged and signed.

    The default nodes are the tap buffers' aux outputs (xtop.aux8, xtop.aux0), and tap 8
    late is positive. At least `least` edge pairs must fall in the window.
    """
    _, errors = phase_errors(data, level, period, start, stop, nodes)
    check_count(errors, least, "tap 8 edges paired in the window")
    return float(np.mean(errors))


def time_average(time, value, start, stop):
    """Time-weighted mean of a waveform over [start, stop], which must lie inside it."""
    time, value = _arrays(time, value)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("averaging window lies outside the waveform")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    return float(np.trapezoid(np.interp(grid, time, value), grid) / (stop - start))


def average_power(time, current, volts, start, stop):
    """Mean power that a supply delivers over [start, stop].

    current is positive when it leaves the supply's positive terminal into the circuit.
    A mean at or below zero means a wrong sign or a dead circuit, and raises.
    """
    time, current = _arrays(time, current)
    if not volts > 0:
        raise MeasureError("supply voltage must be positive")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the waveform")
    power = volts * time_average(time, current, start, stop)
    if power <= 0:
        raise MeasureError(f"supply power {power:.4e} W is at or below zero")
    return power


def supply_power(time, source_current, volts, start, stop):
    """Mean power delivered by a voltage source, from ngspice's current through it.

    ngspice's i(vdd) flows into the source's positive terminal, so it is negative while
    the source delivers power. Pass i(vdd) as written; the sign is turned here.
    """
    return average_power(time, -np.asarray(source_current, dtype=float), volts, start, stop)


def _bands(bands):
    try:
        checked = [(float(short), float(long)) for short, long in bands]
    except (TypeError, ValueError) as exc:
        raise MeasureError("bands must be (shortest, longest) pairs of numbers") from exc
    for index, (short, long) in enumerate(checked):
        if not (math.isfinite(short) and math.isfinite(long) and short > 0):
            raise MeasureError(f"band {index}: delays must be finite and positive")
        if long <= short:
            raise MeasureError(f"band {index}: the longest delay must exceed the shortest")
    return checked


def band_overlaps(bands):
    """Overlap of each adjacent band pair as a share of the narrower band, in percent.

    bands: (shortest delay, longest delay) of band 0, 1, ... with delay rising by band.
    """
    bands = _bands(bands)
    if len(bands) < 2:
        raise MeasureError("need two bands or more")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        width = min(high_a - low_a, high_b - low_b)
        shares.append(100.0 * (min(high_a, high_b) - max(low_a, low_b)) / width)
    return shares


def least_overlap(bands):
    """Least overlap of adjacent bands in percent of the narrower band (a gap is negative)."""
    return float(min(band_overlaps(bands)))


def delay_extremes(bands):
    """Shortest delay of any band and longest delay of any band, as (d_min, d_max)."""
    bands = _bands(bands)
    if not bands:
        raise MeasureError("no band")
    return min(short for short, _ in bands), max(long for _, long in bands)


def covered_range(bands, centre):
    """Frequency span covered without a gap around centre, from bands of delay in seconds.

    Returns (lowest, highest) frequency in Hz, and raises when centre is not covered.
    """
    bands = _bands(bands)
    if not bands:
        raise MeasureError("no band")
    if not centre > 0:
        raise MeasureError("the centre frequency must be positive")
    intervals = sorted((1.0 / high, 1.0 / low) for low, high in bands)
    merged = []
    for low, high in intervals:
        if merged and low <= merged[-1][1]:
            merged[-1][1] = max(merged[-1][1], high)
        else:
            merged.append([low, high])
    for low, high in merged:
        if low <= centre <= high:
            return low, high
    raise MeasureError(f"no band covers {centre / 1e6:.1f} MHz")


def settle_time(times, errors, start, tolerance, tail=16):
    """Time after start from which every error stays within tolerance of the final mean.

    The final mean is taken over the last `tail` errors. When every error is already
    inside, the result is the first error's time, the earliest that the data can show.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape or times.size < tail:
        raise MeasureError(f"need {tail} or more paired errors")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise MeasureError("paired errors hold a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("error times must rise")
    final = np.mean(errors[-tail:])
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        settled = times[0]
    elif outside[-1] + 1 >= times.size:
        raise MeasureError("the error has not settled by the end of the run")
    else:
        settled = times[outside[-1] + 1]
    if settled < start:
        raise MeasureError("the error settled before the start time, so its settling is not seen")
    return float(settled - start)


def window_means(times, values, start, window, least=2):
    """Mean of values in consecutive windows of length window from start on.

    Returns (window centres, means) for every window that holds at least least
    values; a window that holds fewer ends the record.
    """
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    if times.ndim != 1 or times.shape != values.shape:
        raise MeasureError("times and values must be equal 1-D sequences")
    if not (window > 0 and np.all(np.isfinite(values)) and np.all(np.isfinite(times))):
        raise MeasureError("window must be positive and every value finite")
    if np.any(np.diff(times) <= 0):
        raise MeasureError("times must increase")
    centres, means = [], []
    edge = start
    while True:
        inside = (times >= edge) & (times < edge + window)
        if np.count_nonzero(inside) < least:
            break
        centres.append(edge + window / 2)
        means.append(float(values[inside].mean()))
        edge += window
    check_count(means, 2, "windows")
    return np.array(centres), np.array(means)

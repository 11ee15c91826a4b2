"""Measurements on simulated waveforms"""
import math
from pathlib import Path

import numpy as np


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


def read_wrdata(path, names):
    """Columns of an ngspice wrdata file: time then one column a vector, pairs as written."""
    path = Path(path)
    if not path.exists():
        raise MeasureError(f"{path} is missing")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        try:
            rows.append([float(field) for field in line.split()])
        except ValueError as exc:
            raise MeasureError(f"{path}:{number}: unparsed line") from exc
    if not rows:
        raise MeasureError(f"{path} holds no data")
    width = len(rows[0])
    if width != 2 * len(names) or any(len(row) != width for row in rows):
        raise MeasureError(f"{path}: expected {2 * len(names)} columns in every row")
    data = np.array(rows)
    # drop repeated time points that ngspice writes at breakpoints
    keep = np.append(data[1:, 0] > data[:-1, 0], True)
    data = data[keep]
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


def edge_rate(time, value, low, high, rising=True):
    """Mean 20-80 transition time of the edges in one direction, from the rail levels."""
    span = high - low
    if span <= 0:
        raise MeasureError("high rail must exceed the low rail")
    near_low = crossings(time, value, low + 0.2 * span, rising)
    near_high = crossings(time, value, low + 0.8 * span, rising)
    first, second = (near_low, near_high) if rising else (near_high, near_low)
    times = []
    for start in first:
        later = second[second > start]
        if later.size:
            times.append(later[0] - start)
    if not times:
        raise MeasureError("no complete edge in the waveform")
    return float(np.mean(times))


def pair_errors(late_edges, early_edges, period):
    """Each late edge minus the nearest early edge, for pairs within half a period."""
    late = np.asarray(late_edges, dtype=float)
    early = np.asarray(early_edges, dtype=float)
    if late.size == 0 or early.size == 0:
        raise MeasureError("no edges to pair")
    if period <= 0:
        raise MeasureError("period must be positive")
    errors = []
    for edge in late:
        nearest = early[np.argmin(np.abs(early - edge))]
        if abs(edge - nearest) < period / 2:
            errors.append(edge - nearest)
    if not errors:
        raise MeasureError("no edge pair within half a period")
    return np.array(errors)


def static_phase_error(tap8_edges, tap0_edges, period):
    """Time-averaged error of tap 8 against its tap 0 edge, signed (tap 8 late is positive)."""
    return float(np.mean(pair_errors(tap8_edges, tap0_edges, period)))


def average_power(time, current, volts, start, stop):
    """Mean power drawn from a supply over [start, stop]; current flows out of the supply."""
    time, current = _arrays(time, current)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("power window lies outside the waveform")
    grid = np.linspace(start, stop, 20001)
    sampled = np.interp(grid, time, current)
    return float(volts * np.trapezoid(sampled, grid) / (stop - start))


def band_overlaps(bands):
    """Overlap of each adjacent band pair as a share of the narrower band, in percent.

    bands: (shortest delay, longest delay) of band 0, 1, ... with delay rising by band.
    """
    if len(bands) < 2:
        raise MeasureError("need two bands or more")
    shares = []
    for (low_a, high_a), (low_b, high_b) in zip(bands[:-1], bands[1:]):
        if high_a <= low_a or high_b <= low_b:
            raise MeasureError("a band's longest delay must exceed its shortest")
        width = min(high_a - low_a, high_b - low_b)
        shares.append(100.0 * (min(high_a, high_b) - max(low_a, low_b)) / width)
    return shares


def covered_range(bands, centre):
    """Frequency span covered without a gap around centre, from bands of delay in seconds.

    Returns (lowest, highest) frequency in Hz, or (nan, nan) when centre is not covered.
    """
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
    return math.nan, math.nan


def settle_time(times, errors, start, tolerance, tail=16):
    """Time after start from which every error stays within tolerance of the final mean.

    The final mean is taken over the last `tail` errors.
    """
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.size != errors.size or times.size < tail:
        raise MeasureError(f"need {tail} or more paired errors")
    final = np.mean(errors[-tail:])
    outside = np.nonzero(np.abs(errors - final) > tolerance)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] + 1 >= times.size:
        raise MeasureError("the error has not settled by the end of the run")
    return float(times[outside[-1] + 1] - start)

"""Detector path offset and Vernier step under threshold mismatch"""
import math

import numpy as np

from .measure import MeasureError, crossings

PS = 1e-12


def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{what}: no edge times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: a non-finite edge time")
    return values


def _states(select, count):
    select = np.asarray(select)
    if select.shape != (count,) or select.dtype != bool:
        raise MeasureError(f"the select must be one boolean a cycle ({count} cycles)")
    return select


def _state_means(values, select, least, what):
    """Mean of values with the select high and with it low, each from least cycles or more."""
    means = []
    for state in (True, False):
        chosen = values[select == state]
        if chosen.size < least:
            raise MeasureError(f"{what}: {chosen.size} cycles with the select "
                               f"{'high' if state else 'low'}, {least} or more needed")
        means.append(float(np.mean(chosen)))
    return means


def path_offset(tap0, tap8, long_input, short_input, select, least=2, longest=100 * PS):
    """Offset of the tap 8 path against the tap 0 path, from the tap nodes to the DTC's
    element inputs, in seconds.

    Each argument holds one value a cycle: the tap crossings, the crossings at the inputs of
    the long and the short element, and the select (True where tap 0 steers into the long
    element). The offset is the tap 8 path's delay less the tap 0 path's, averaged over both
    select states, since the elements swap with the select. It is positive when tap 8's path
    is slower, and the loop then settles with tap 8 early by that much.
    """
    tap0 = _times(tap0, "tap 0")
    count = tap0.size
    arrays = [tap0]
    for values, what in ((tap8, "tap 8"), (long_input, "long element input"),
                         (short_input, "short element input")):
        values = _times(values, what)
        if values.size != count:
            raise MeasureError(f"{what}: {values.size} edges against {count} on tap 0")
        arrays.append(values)
    tap0, tap8, long_input, short_input = arrays
    select = _states(select, count)

    # Route each element input to its tap
    delay0 = np.where(select, long_input, short_input) - tap0
    delay8 = np.where(select, short_input, long_input) - tap8
    if np.any(delay0 <= 0) or np.any(delay8 <= 0):
        raise MeasureError("an element input switches before its tap")
    if np.any(delay0 > longest) or np.any(delay8 > longest):
        raise MeasureError(f"a path takes over {longest / PS:.0f} ps, so an edge of another cycle was read")

    # Average the two select states
    return float(np.mean(_state_means(delay8 - delay0, select, least, "path offset")))


def vernier_step(x0, x8, select, least=2):
    """DTC step tau_a - tau_b from the rising edges at x0 and x8, one a cycle, in seconds.

    With the select high tap 0 takes the long element, so x8 - x0 is dT - tau_v, and with it
    low dT + tau_v. A step that is not positive means swapped outputs or a broken element.
    """
    x0 = _times(x0, "x0")
    x8 = _times(x8, "x8")
    if x8.size != x0.size:
        raise MeasureError(f"x8: {x8.size} edges against {x0.size} on x0")
    select = _states(select, x0.size)
    high, low = _state_means(x8 - x0, select, least, "Vernier step")
    step = (low - high) / 2
    if step <= 0:
        raise MeasureError(f"the Vernier step reads {step / PS:.3f} ps; x0 and x8 are swapped "
                           "or an element is broken")
    return float(step)


def cycle_edges(time, waves, level, period, starts, falling=()):
    """Crossings of level in each cycle, one a cycle for each named wave.

    starts holds the time at which each cycle's window opens, and the window lasts one
    period. Waves named in falling are read on their falling edge, the rest on the rising
    one. Every window must hold exactly one crossing of every wave.
    """
    edges = {}
    for name, value in waves.items():
        found = crossings(time, value, level, rising=name not in falling)
        row = []
        for start in starts:
            inside = found[(found >= start) & (found < start + period)]
            if inside.size != 1:
                raise MeasureError(f"{name}: {inside.size} crossings in the cycle from "
                                   f"{start / PS:.1f} ps, one expected")
            row.append(float(inside[0]))
        edges[name] = np.array(row)
    return edges


def level_at(time, value, moments, level):
    """Whether value is above level at each moment, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a moment lies outside the run")
    return np.interp(moments, time, np.asarray(value, dtype=float)) > level


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _times(values, "worst")
    return float(values[int(np.argmax(np.abs(values)))])


def rms(values):
    """Root mean square about zero."""
    values = _times(values, "rms")
    return float(math.sqrt(np.mean(values ** 2)))


def spread(values):
    """Root mean square about the mean, of two values or more."""
    values = _times(values, "spread")
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(math.sqrt(np.mean((values - values.mean()) ** 2)))

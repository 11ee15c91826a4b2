"""Step-response comparison"""
import numpy as np


class CompareError(ValueError):
    pass


def _trajectory(times, errors, name):
    times = np.asarray(times, dtype=float)
    errors = np.asarray(errors, dtype=float)
    if times.ndim != 1 or times.shape != errors.shape:
        raise CompareError(f"{name}: times and errors must be equal 1-D sequences")
    if times.size < 2:
        raise CompareError(f"{name}: two or more points are needed")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(errors))):
        raise CompareError(f"{name}: holds a non-finite value")
    if np.any(np.diff(times) <= 0):
        raise CompareError(f"{name}: times must increase")
    return times, errors


def step_error_pct(times_a, errors_a, times_b, errors_b, step):
    """100 max |e_a - e_b| / |e0| over the update times of both runs.

    Times are counted from the same step e0. Each run is interpolated linearly
    onto the update times of both, up to the end of the shorter one.
    """
    times_a, errors_a = _trajectory(times_a, errors_a, "first run")
    times_b, errors_b = _trajectory(times_b, errors_b, "second run")
    if not (np.isfinite(step) and step != 0):
        raise CompareError("the step must be a non-zero number")

    start = max(times_a[0], times_b[0])
    stop = min(times_a[-1], times_b[-1])
    grid = np.union1d(times_a, times_b)
    grid = grid[(grid >= start) & (grid <= stop)]
    if grid.size < 2:
        raise CompareError("the runs share fewer than two update times")
    difference = np.interp(grid, times_a, errors_a) - np.interp(grid, times_b, errors_b)
    return float(100.0 * np.abs(difference).max() / abs(step))

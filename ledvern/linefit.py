"""Line delay per cycle, and the fit of D against the DAC code"""
import numpy as np

from . import measure


def cycle_delays(time, taps, level, after):
    """D of every input cycle: each tap 0 rising edge after `after`, chained tap by tap to tap 8.

    taps: the nine tap waveforms, tap 0 first. Returns (tap 0 edge times, D) as arrays;
    a cycle whose chain does not reach tap 8 before the end of the run is left out.
    """
    if len(taps) != 9:
        raise measure.MeasureError("need the nine tap waveforms")
    edges = [measure.crossings(time, tap, level, rising=True) for tap in taps]
    starts, delays = [], []
    for start in edges[0][edges[0] > after]:
        edge = start
        for later in edges[1:]:
            following = later[later > edge]
            if following.size == 0:
                edge = None
                break
            edge = following[0]
        if edge is None:
            break
        starts.append(start)
        delays.append(edge - start)
    if not starts:
        raise measure.MeasureError("no tap 0 edge reaches tap 8")
    return np.array(starts), np.array(delays)


def segment_delays(starts, delays, segments, settle):
    """Mean D over each code segment, leaving out the first `settle` cycles after its step.

    segments: (start time, code) of each segment, in time order; a segment ends where
    the next begins, the last one at the end of the run.
    """
    means = []
    for index, (begin, code) in enumerate(segments):
        end = segments[index + 1][0] if index + 1 < len(segments) else np.inf
        inside = delays[(starts >= begin) & (starts < end)]
        if inside.size < settle + 2:
            raise measure.MeasureError(
                f"code {code}: {inside.size} cycles, need {settle + 2} or more")
        means.append((code, float(np.mean(inside[settle:]))))
    return means


def fit_polynomial(points, degree=2):
    """Coefficients of D against code, lowest power first, by least squares."""
    codes = np.array([code for code, _ in points], dtype=float)
    values = np.array([value for _, value in points], dtype=float)
    if len(set(codes)) <= degree:
        raise measure.MeasureError(f"need {degree + 1} distinct codes for degree {degree}")
    return list(np.polynomial.polynomial.polyfit(codes, values, degree))


def evaluate(coefficients, code):
    return float(np.polynomial.polynomial.polyval(code, coefficients))


def code_for_delay(coefficients, delay, low, high):
    """Real-valued code strictly inside (low, high) where the polynomial gives `delay`.

    A delay at either end of the range fails, as one beyond it does.
    """
    grid = np.linspace(low, high, 4 * int(high - low) + 1)
    values = np.polynomial.polynomial.polyval(grid, coefficients)
    if np.any(np.diff(values) >= 0):
        raise measure.MeasureError("D does not fall with the code over the fitted range")
    if not values[-1] < delay < values[0]:
        raise measure.MeasureError(
            f"{delay * 1e12:.1f} ps lies outside {values[-1] * 1e12:.1f} to {values[0] * 1e12:.1f} ps")
    return float(np.interp(delay, values[::-1], grid[::-1]))


def fit_lag(times, values, step_time, before, after):
    """Time constant of a first-order approach from `before` to `after` after a step.

    Each sample's share of the step still to go gives one estimate, -t / ln(share).
    Samples whose share is under 5% or over 95% carry too little of the step and are
    left out; the result is the median of the rest.
    """
    span = before - after
    if span == 0:
        raise measure.MeasureError("the step has no size")
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)
    elapsed = times - step_time
    share = (values - after) / span
    inside = (elapsed > 0) & (share > 0.05) & (share < 0.95)
    if np.count_nonzero(inside) < 3:
        raise measure.MeasureError("fewer than three samples inside 5 to 95% of the step")
    return float(np.median(-elapsed[inside] / np.log(share[inside])))

"""Static phase figures of the loop bench"""
import math

import numpy as np

from .measure import MeasureError

PS = 1e-12


def _finite(value, what):
    try:
        value = float(value)
    except (TypeError, ValueError) as error:
        raise MeasureError(f"{what} is not a number") from error
    if not math.isfinite(value):
        raise MeasureError(f"{what} is not finite")
    return value


def code_shares(time, codes, start, stop):
    """Share of [start, stop] that each DAC code held, {code: share}.

    codes holds the code at each time point, taken as held until the next point.
    """
    time = np.asarray(time, dtype=float)
    codes = np.asarray(codes)
    if time.ndim != 1 or time.shape != codes.shape or time.size < 2:
        raise MeasureError("time and codes must be equal 1-D arrays of two or more points")
    if not np.all(np.isfinite(time)) or np.any(np.diff(time) <= 0):
        raise MeasureError("time must be finite and increase")
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError("the hold lies outside the record")

    # Clip each interval to the window and add up its code's time
    starts = np.clip(time[:-1], start, stop)
    ends = np.clip(time[1:], start, stop)
    held = {}
    for code, span in zip(codes[:-1], ends - starts):
        if span > 0:
            held[int(code)] = held.get(int(code), 0.0) + float(span)
    return {code: span / (stop - start) for code, span in sorted(held.items())}


def two_codes(shares):
    """The two codes held longest, longest first (the lower code on a tie).

    A hold at one code gives that code and None.
    """
    if not shares:
        raise MeasureError("the hold holds no code")
    ranked = sorted(shares, key=lambda code: (-_finite(shares[code], f"share of DAC {code}"), code))
    return ranked[0], (ranked[1] if len(ranked) > 1 else None)


def weighted_error(errors, shares):
    """Hold errors {code: error} weighted by their codes' shares, over the codes given.

    The shares are taken over those codes alone, so a code held for a small share
    outside them is left out of the weights. Returns the figure and the share of the
    hold that its codes cover.
    """
    if not errors:
        raise MeasureError("no hold case to weigh")
    weights = {}
    for code, error in errors.items():
        _finite(error, f"error at DAC {code}")
        if code not in shares:
            raise MeasureError(f"DAC {code} has no share of the hold")
        weights[code] = _finite(shares[code], f"share of DAC {code}")
        if weights[code] < 0:
            raise MeasureError(f"DAC {code} has a negative share of the hold")
    covered = sum(weights.values())
    if covered <= 0:
        raise MeasureError("the hold cases' codes cover none of the hold")
    figure = sum(weights[code] * float(errors[code]) for code in errors) / covered
    return figure, covered


def zero_code(errors, gain):
    """Fractional DAC code where the tap 8 error passes zero, from hold errors {code: error}.

    The error falls as the code rises (a higher code shortens D). Where two holds
    lie on either side of zero with the error falling between them, the zero is
    interpolated between them. Otherwise it is taken from the hold nearest zero and
    the line's gain (seconds a code).
    """
    gain = _finite(gain, "the line's gain")
    if gain <= 0:
        raise MeasureError("the line's gain must be positive")
    if not errors:
        raise MeasureError("no hold case to find the zero from")
    points = sorted((int(code), _finite(error, f"error at DAC {code}")) for code, error in errors.items())

    # Interpolate between neighbouring holds that bracket zero
    for (low, low_error), (high, high_error) in zip(points, points[1:]):
        if low_error >= 0 >= high_error and low_error > high_error:
            return low + low_error / (low_error - high_error) * (high - low)

    # Otherwise step from the hold nearest zero along the line's gain
    code, error = min(points, key=lambda point: abs(point[1]))
    return code + error / gain


def half_density_error(holds):
    """Tap 8 error where the detector's ones density is one half, from held codes.

    holds is a list of (code, error, density). The error and the density are taken
    as straight lines of each other through the two holds whose densities lie
    nearest one half on either side, or through the two nearest one half where
    none bracket it. The densities must differ.
    """
    if len(holds) < 2:
        raise MeasureError("the half-density error needs two held codes or more")
    points = []
    for code, error, density in holds:
        density = _finite(density, f"ones density at DAC {code}")
        if not 0 <= density <= 1:
            raise MeasureError(f"ones density {density} at DAC {code} lies outside 0 to 1")
        points.append((int(code), _finite(error, f"error at DAC {code}"), density))
    below = [point for point in points if point[2] <= 0.5]
    above = [point for point in points if point[2] > 0.5]
    if below and above:
        pair = (max(below, key=lambda point: point[2]), min(above, key=lambda point: point[2]))
    else:
        pair = tuple(sorted(points, key=lambda point: abs(point[2] - 0.5))[:2])
    (_, error_a, density_a), (_, error_b, density_b) = pair
    if density_a == density_b == 0.5:
        # both holds read one half, so the half-density point lies between them
        return (error_a + error_b) / 2, pair
    if density_a == density_b:
        raise MeasureError(f"the held codes {pair[0][0]} and {pair[1][0]} give the same ones density "
                           f"{density_a:.3f}, so no half-density point can be found")
    return error_a + (0.5 - density_a) / (density_b - density_a) * (error_b - error_a), pair


def bracketed(holds):
    """Whether the held codes' ones densities lie on either side of one half."""
    densities = [density for _, _, density in holds]
    return min(densities) <= 0.5 <= max(densities)


def mismatch_sum(loop_error, path_offset):
    """Static phase error of tap 8 with one seed's path offset, signed (tap 8 late positive).

    The path offset is positive when tap 8's path to the DTC is slower than tap 0's
    (detpath.path_offset). The loop then settles with tap 8 early by that much, so the
    offset is taken off the loop's own error.
    """
    return _finite(loop_error, "the loop's error") - _finite(path_offset, "the path offset")


def mismatch_worst(loop_errors, offsets):
    """Worst static phase error over the seeds, signed, and each seed's sum.

    loop_errors holds the loop's own signed figures (both are tried with every seed),
    offsets maps each seed to its signed path offset. Each seed's sum is the one of
    largest magnitude over the loop's figures, and the worst is the largest over the
    seeds. Returns (worst, {seed: sum}).
    """
    loop_errors = [_finite(error, "the loop's error") for error in loop_errors]
    if not loop_errors:
        raise MeasureError("no loop error to add the offsets to")
    if not offsets:
        raise MeasureError("no seed's path offset")
    sums = {}
    for seed, offset in offsets.items():
        candidates = [mismatch_sum(error, offset) for error in loop_errors]
        sums[seed] = max(candidates, key=abs)
    worst = max(sums.values(), key=abs)
    return worst, sums

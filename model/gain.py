"""Loop gain and bandwidth"""
import math

import numpy as np
from scipy.optimize import brentq

from .logic import acquisition_step, tracking_codes_per_count

HALF_POWER = 1.0 / math.sqrt(2.0)


class GainError(ValueError):
    pass


def loop_gain(bits, codes_per_count, dac_gain, tau_v):
    """Share K of a constant error that one update corrects.

    One count of decimated error is 2 tau_v / bits, so K = N g k_dac / (2 tau_v)
    for N bits a word (the filter's sum of weights), g DAC codes a count and
    k_dac seconds a code.
    """
    if not (bits > 0 and codes_per_count > 0 and dac_gain > 0 and tau_v > 0):
        raise GainError("bits, codes per count, DAC gain and tau_v must be positive")
    return bits * codes_per_count * dac_gain / (2.0 * tau_v)


def sinc2_weights():
    """Weights of the tracking filter, newest bit first (1, 2 .. 16 .. 1, 0)."""
    return np.array([i + 1 if i < 16 else 31 - i for i in range(32)], dtype=float)


def gear(name, registers=None):
    """Weights (newest first), input cycles an update and DAC codes a count of a gear.

    The codes a count are the logic's own reading of the gear register: the
    tracking gear moves error * gain / 1024 codes (the remainder is carried),
    and the acquisition gear moves its step.
    """
    if name == "acquisition":
        # Bang-bang on a word, linearized about a balanced word: one count
        # away from two ones moves the DAC by one step.
        return np.ones(4), 4, float(acquisition_step(registers))
    if name == "tracking":
        codes = tracking_codes_per_count(registers)
        if codes <= 0:
            raise GainError("the tracking gain field is zero, so the tracking gear never moves")
        return sinc2_weights(), 16, codes
    raise GainError(f"no gear named {name!r}")


def step_response(gain, weights, cycles_per_update, latency=0, lag_weight=1.0, updates=2000):
    """D at each update instant after a unit step of the wanted delay (linearized loop).

    The loop is run once an input cycle. The detector is taken as its mean
    density, linear in the error with no delay. Each update moves the DAC
    target against the weighted mean error of the bits it reads, by gain times
    that error. Those bits end latency input cycles before the update, and D
    covers lag_weight of the remaining DAC step each cycle.
    """
    weights = np.asarray(weights, dtype=float)
    if weights.ndim != 1 or weights.size == 0 or weights.sum() <= 0:
        raise GainError("weights must be a non-empty sequence with a positive sum")
    if cycles_per_update < 1 or latency < 0 or not 0 < lag_weight <= 1 or not gain > 0:
        raise GainError("bad loop settings")
    weights = weights / weights.sum()
    span = weights.size + latency
    cycles = updates * cycles_per_update
    errors = np.zeros(cycles + span)
    delay = 0.0
    target = 0.0
    samples = np.empty(updates)
    for n in range(cycles):
        delay += lag_weight * (target - delay)
        if abs(delay) > 1e6:
            raise GainError("the closed loop has not settled: it is unstable")
        errors[span + n] = delay - 1.0
        if n % cycles_per_update == cycles_per_update - 1:
            newest = span + n - latency
            seen = errors[newest - weights.size + 1:newest + 1][::-1]
            target -= gain * float(np.dot(weights, seen))
            samples[n // cycles_per_update] = delay
    return samples


def impulse_response(step):
    step = np.asarray(step, dtype=float)
    return np.diff(np.concatenate(([0.0], step)))


def frequency_response(impulse, ratio):
    """Closed-loop transfer at frequencies given as a share of the update rate."""
    ratio = np.asarray(ratio, dtype=float)
    k = np.arange(len(impulse))
    return np.exp(-2j * np.pi * np.outer(ratio, k)) @ impulse


def bandwidth(impulse, points=2000):
    """-3 dB frequency of a closed-loop impulse response, as a share of the update rate."""
    impulse = np.asarray(impulse, dtype=float)
    if impulse.ndim != 1 or impulse.size < 4 or not np.all(np.isfinite(impulse)):
        raise GainError("the impulse response must be finite and four or more samples long")
    tail = np.abs(impulse[-max(4, impulse.size // 10):]).max()
    if tail > 1e-9 * np.abs(impulse).max():
        raise GainError("the closed loop has not settled: it is unstable or too slow for the run")
    if abs(impulse.sum() - 1.0) > 1e-6:
        raise GainError(f"the closed loop has a DC gain of {impulse.sum():.6f}, not 1")

    # Drop the settled tail to keep the transform small
    significant = np.nonzero(np.abs(impulse) > 1e-15 * np.abs(impulse).max())[0]
    impulse = impulse[:significant[-1] + 1]

    grid = np.linspace(0.0, 0.5, points + 1)
    magnitude = np.abs(frequency_response(impulse, grid))
    below = np.nonzero(magnitude < HALF_POWER)[0]
    if below.size == 0:
        raise GainError("the closed loop stays above -3 dB up to half the update rate")
    high = grid[below[0]]
    low = grid[below[0] - 1]

    def excess(ratio):
        return abs(frequency_response(impulse, [ratio])[0]) - HALF_POWER

    return brentq(excess, low, high, xtol=1e-12)


def first_order_bandwidth(gain):
    """Closed form of the -3 dB frequency of e[n+1] = (1 - K) e[n], as a share of the update rate."""
    if not 0 < gain < 1:
        raise GainError("the closed form holds for 0 < K < 1")
    keep = 1.0 - gain
    cosine = (1.0 + keep ** 2 - 2.0 * gain ** 2) / (2.0 * keep)
    if cosine < -1:
        raise GainError("the loop stays above -3 dB up to half the update rate")
    return math.acos(min(cosine, 1.0)) / (2.0 * math.pi)


def gear_bandwidth(name, dac_gain, tau_v, period, dac_lag, registers=None, latency_words=1):
    """Bandwidth of a gear over its update rate, and its K, from the linearized loop."""
    weights, cycles_per_update, codes_per_count = gear(name, registers)
    gain = loop_gain(weights.sum(), codes_per_count, dac_gain, tau_v)
    lag_weight = 1.0 if dac_lag == 0 else 1.0 - math.exp(-period / dac_lag)

    # Lengthen the run for a slow loop
    for updates in (500, 2000, 8000):
        step = step_response(gain, weights, cycles_per_update, 4 * latency_words, lag_weight, updates)
        try:
            return bandwidth(impulse_response(step)), gain
        except GainError as error:
            if "not settled" not in str(error) or updates == 8000:
                raise

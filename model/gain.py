"""Loop gain and bandwidth

The tracking gear is proportional, so its bandwidth is that of the linearized
loop. The acquisition gear steps on the sign of a word, so its small-signal gain
is a describing-function gain: the detector's own dither linearizes the sign
(dither_gain), and once the linearized loop is unstable the gear limit-cycles
until that gain has fallen to the stability edge. Its bandwidth is therefore
measured on the nonlinear gear itself (bang_bang_bandwidth): the model's
detector, word, sign decision, step, lag and kick in closed loop, with a small
input phase modulation whose closed-loop gain is read at each frequency.
"""
import math

import numpy as np
from scipy.optimize import brentq

from .logic import ACQUISITION_QUARTERS, acquisition_fraction, acquisition_step, tracking_codes_per_count
from .loop import HELD_DECISIONS, Handover, LoopError

HALF_POWER = 1.0 / math.sqrt(2.0)

# Input cycles from the newest decision that an update reads to the update, as
# ldv_des4 hands the words over (model.loop.Handover)
LATENCY = HELD_DECISIONS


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


def gear(name, registers=None, band=None):
    """Weights (newest first), input cycles an update and DAC codes a count of a gear.

    The codes a count are the logic's own reading of the gear register: the
    tracking gear moves error * gain / 1024 codes (the remainder is carried),
    and the acquisition gear moves a quarter code on a word of one or three
    ones. Its step on a word of no or four ones is acquisition_step.
    """
    if name == "acquisition":
        # Bang-bang on a word, linearized with its describing-function gain at the
        # detector's own dither (see dither_gain): one count away from two ones
        # moves the DAC by the band's fraction of a code on average.
        fraction = ACQUISITION_QUARTERS / 4 if band is None else acquisition_fraction(band)
        return np.ones(4), 4, fraction
    if name == "tracking":
        codes = tracking_codes_per_count(registers)
        if codes <= 0:
            raise GainError("the tracking gain field is zero, so the tracking gear never moves")
        return sinc2_weights(), 16, codes
    raise GainError(f"no gear named {name!r}")


def dither_gain(tau_v, error, bits=4, words=4000):
    """Mean sign of a bang-bang word (ones less half the word) per second of constant error.

    The detector's second-order shaping leaves each word within one count of its
    mean, so this dither linearizes the gear's sign decision: a small error e
    gives an unbalanced word in a share N e / (2 tau_v) of the words, and the gear
    moves as a proportional one of one step a count (N / (2 tau_v) a second).
    Beyond about 0.3 tau_v the words saturate and the gain falls.
    """
    from .detector import Detector

    if not (tau_v > 0 and 0 < error < tau_v and bits > 0 and words > 10):
        raise GainError("the error must lie inside the linear range and the run must be long")
    moves = []
    for sign in (1, -1):
        detector = Detector(tau_v)
        ones = detector.run(np.full(bits * words, sign * error)).reshape(words, bits).sum(axis=1)[10:]
        moves.append(float(np.mean(np.sign(2 * ones - bits))))
    return (moves[0] - moves[1]) / (2 * error)


def step_response(gain, weights, cycles_per_update, latency=0, lag_weight=1.0, updates=2000, kick=0.0):
    """D at each update instant after a unit step of the wanted delay (linearized loop).

    The loop is run once an input cycle. The detector is taken as its mean
    density, linear in the error with no delay. Each update moves the DAC
    target against the weighted mean error of the bits it reads, by gain times
    that error. Those bits end latency input cycles before the update. D takes
    kick of a DAC step at once and the rest at lag_weight of what remains each
    cycle.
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
    lagged = 0.0
    target = 0.0
    samples = np.empty(updates)
    for n in range(cycles):
        lagged += lag_weight * (target - lagged)
        delay = kick * target + (1.0 - kick) * lagged
        if abs(delay) > 1e6:
            raise GainError("the closed loop has not settled: it is unstable")
        errors[span + n] = delay - 1.0
        if n % cycles_per_update == cycles_per_update - 1:
            newest = span + n - latency
            seen = errors[newest - weights.size + 1:newest + 1][::-1]
            target -= gain * float(np.dot(weights, seen))
            samples[n // cycles_per_update] = delay
    return samples


MODULATION_RATIOS = (0.01, 0.02, 0.04, 0.06, 0.08, 0.10, 0.12, 0.15, 0.18, 0.22, 0.27, 0.33, 0.40, 0.48)


def bang_bang_response(ratio, dac_gain, tau_v, period, dac_lag, step_codes, amplitude,
                       words=3000, seed=0, kick=0.0, weights=(1.0, 1.0), latency=LATENCY,
                       saturated_codes=None):
    """Closed-loop gain of the acquisition gear to an input phase modulation.

    A word of all ones or all zeros moves saturated_codes where given, and every
    other unbalanced word step_codes (a fraction stands for a carried remainder).
    The word read at the end of each four input cycles holds the four decisions
    that end latency cycles before it (Handover). The wanted delay moves as
    amplitude sin(2 pi ratio n / 4) over input cycles n, so ratio is the
    modulation frequency as a share of the word rate. The run starts at a random
    error inside the linear range, and the first fifth of it is left out. Returns
    the complex gain from the wanted delay to D.
    """
    from .detector import Detector

    if not (0 < ratio < 0.5 and dac_gain > 0 and tau_v > 0 and period > 0 and step_codes > 0
            and amplitude > 0 and words >= 100):
        raise GainError("bad settings for the bang-bang run")
    try:
        handover = Handover(latency)
    except LoopError as error:
        raise GainError(str(error)) from error
    generator = np.random.default_rng(seed)
    detector = Detector(tau_v, weights=weights)
    lag_weight = 1.0 if dac_lag == 0 else 1.0 - math.exp(-period / dac_lag)
    phase = generator.uniform(0.0, 2.0 * math.pi)
    start = generator.uniform(-0.5, 0.5) * tau_v
    target = lagged = 0.0
    cycles = 4 * words
    index = np.arange(cycles)
    wanted = amplitude * np.sin(2.0 * math.pi * ratio * index / 4 + phase)
    delays = np.empty(cycles)
    for word in range(words):
        bits = []
        for bit in range(4):
            n = 4 * word + bit
            lagged += lag_weight * (target - lagged)
            delays[n] = start - dac_gain * (kick * target + (1.0 - kick) * lagged)
            bits.append(detector.step(delays[n] - wanted[n]))
        seen = bin(handover.push(bits)).count("1")
        size = saturated_codes if saturated_codes and seen in (0, 4) else step_codes
        # Late by more than half a word's ones asks for more current
        if seen > 2:
            target += size
        elif seen < 2:
            target -= size
    keep = slice(cycles // 5, cycles)
    carrier = np.exp(-2j * math.pi * ratio * index[keep] / 4)
    output = np.mean((delays[keep] - delays[keep].mean()) * carrier)
    source = np.mean(wanted[keep] * carrier)
    return output / source


def bang_bang_bandwidth(dac_gain, tau_v, period, dac_lag, step_codes, kick=0.0, weights=(1.0, 1.0),
                        amplitude=None, seeds=2, words=3000, saturated_codes=None, latency=LATENCY):
    """-3 dB frequency of the acquisition gear over its word rate, from bang_bang_response.

    The gain is averaged over seeds at each of MODULATION_RATIOS, and the
    bandwidth is where it last falls through 1/sqrt(2), interpolated linearly.
    The modulation is tau_v / 8 unless given, small beside the detector's dither.
    """
    amplitude = tau_v / 8 if amplitude is None else amplitude
    gains = []
    for ratio in MODULATION_RATIOS:
        values = [abs(bang_bang_response(ratio, dac_gain, tau_v, period, dac_lag, step_codes,
                                         amplitude, words, seed, kick, weights, latency,
                                         saturated_codes)) for seed in range(seeds)]
        gains.append(float(np.mean(values)))
    above = [index for index, value in enumerate(gains) if value >= HALF_POWER]
    if not above:
        raise GainError("the acquisition gear does not follow even the slowest modulation")
    last = above[-1]
    if last == len(gains) - 1:
        raise GainError("the acquisition gear stays above -3 dB up to half its word rate "
                        "(it limit-cycles, so it has no small-signal bandwidth)")
    low, high = MODULATION_RATIOS[last], MODULATION_RATIOS[last + 1]
    share = (gains[last] - HALF_POWER) / (gains[last] - gains[last + 1])
    return low + share * (high - low), gains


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


def gear_bandwidth(name, dac_gain, tau_v, period, dac_lag, registers=None, latency=LATENCY, kick=0.0,
                   detector_weights=(1.0, 1.0), band=None):
    """Bandwidth of a gear over its update rate, and its linearized K.

    The acquisition gear is run as the nonlinear gear (bang_bang_bandwidth) with
    the fraction of a code of the band, the tracking gear as its linearized loop.
    Each update reads decisions that end latency input cycles before it.
    """
    weights, cycles_per_update, codes_per_count = gear(name, registers, band)
    gain = loop_gain(weights.sum(), codes_per_count, dac_gain, tau_v)
    if name == "acquisition":
        ratio, _ = bang_bang_bandwidth(dac_gain, tau_v, period, dac_lag, codes_per_count, kick,
                                       detector_weights, latency=latency,
                                       saturated_codes=acquisition_step(registers))
        return ratio, gain
    lag_weight = 1.0 if dac_lag == 0 else 1.0 - math.exp(-period / dac_lag)

    # Lengthen the run for a slow loop
    for updates in (500, 2000, 8000):
        step = step_response(gain, weights, cycles_per_update, latency, lag_weight, updates, kick)
        try:
            return bandwidth(impulse_response(step)), gain
        except GainError as error:
            if "not settled" not in str(error) or updates == 8000:
                raise

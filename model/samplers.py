"""False-lock samplers"""
import numpy as np

SAMPLED_TAPS = (2, 4, 6)
CLOCK_TAP = 1
STAGES = 8


class SamplerError(ValueError):
    pass


def tap_level(tap, time, delay, period):
    """Level of a tap at a time after a rising edge of tap 0: high for the first half period."""
    phase = np.mod(time - tap * delay / STAGES, period)
    return (phase < period / 2).astype(int)


def pattern(delay, period, offset=0.0):
    """(s2, s4, s6) sampled on the rising edge of tap 1 for a line delay D and period T.

    A tap reads high when it rose at least offset before the clock edge and
    fell less than offset before it.
    """
    delay = np.asarray(delay, dtype=float)
    if not period > 0 or np.any(~np.isfinite(delay)) or np.any(delay <= 0):
        raise SamplerError("delay and period must be positive")
    clock = CLOCK_TAP * delay / STAGES - offset
    levels = tuple(tap_level(tap, clock, delay, period) for tap in SAMPLED_TAPS)
    if delay.ndim == 0:
        return tuple(int(level) for level in levels)
    return levels


def decision(s2, s4, s6):
    """What the logic makes of a pattern: 'short', 'long' or 'detector'."""
    if s2 or s4:
        return "long"
    if not s6:
        return "short"
    return "detector"

"""Device-noise estimates"""
import math

import numpy as np
from scipy.integrate import trapezoid

LOW = 10e3
HIGH = 1e9


class NoiseError(ValueError):
    pass


def rms_jitter(sources, low=LOW, high=HIGH, points=4000):
    """Estimated rms jitter at tap 8 in seconds, per source and in total.

    sources maps a name to (density, shaping): density(f) is the one-sided
    density of that source's time error in s^2/Hz and shaping(f) the squared
    magnitude of the loop's transfer from it to tap 8. Both are integrated on
    a log grid from low to high. Sources are taken as uncorrelated.
    """
    if not sources:
        raise NoiseError("no noise source given")
    if not 0 < low < high:
        raise NoiseError("the band must run from a positive low edge to a higher one")
    frequency = np.geomspace(low, high, points)
    each = {}
    for name, (density, shaping) in sources.items():
        spectrum = np.asarray(density(frequency), dtype=float) * np.asarray(shaping(frequency), dtype=float)
        if spectrum.shape != frequency.shape or not np.all(np.isfinite(spectrum)) or np.any(spectrum < 0):
            raise NoiseError(f"{name}: the shaped density must be finite and not negative")
        each[name] = math.sqrt(trapezoid(spectrum, frequency))
    total = math.sqrt(sum(value ** 2 for value in each.values()))
    if total <= 0:
        raise NoiseError("the sources integrate to zero")
    return total, each

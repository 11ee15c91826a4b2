"""Delay line"""
import math
from types import SimpleNamespace

import numpy as np

CODES = 256


class LineError(ValueError):
    pass


class Line:
    """D(band, code) fitted band by band to the measured points.

    Each band is fitted on its own points by least squares, quadratic in the
    code where it has three or more distinct codes and linear where it has
    two. A band with fewer points, or none, raises. Codes are taken as real
    numbers so that a lagging DAC can be followed between codes.
    """

    def __init__(self, params):
        self.params = params
        self.fits = {}
        points = np.asarray(params.line_points, dtype=float)
        for band in np.unique(points[:, 0]).astype(int):
            rows = points[points[:, 0] == band]
            codes = np.unique(rows[:, 1])
            if codes.size < 2:
                raise LineError(f"band {band} has one measured code, two or more are needed")
            degree = 2 if codes.size >= 3 else 1
            fit = np.polynomial.Polynomial.fit(rows[:, 1], rows[:, 2], degree)
            self.fits[int(band)] = fit.convert()
        self.coefficients = {band: tuple(float(c) for c in fit.coef) for band, fit in self.fits.items()}
        self.bands = tuple(sorted(self.fits))

    @classmethod
    def from_points(cls, points):
        """D lookups on measured (band, code, D) rows alone, with no lag or sensitivities."""
        return cls(SimpleNamespace(line_points=list(points)))

    def _fit(self, band):
        try:
            return self.fits[int(band)]
        except KeyError:
            raise LineError(f"band {band} was not measured (measured: {self.bands})") from None

    @staticmethod
    def _check_code(code):
        code = np.asarray(code, dtype=float)
        if np.any(~np.isfinite(code)) or np.any(code < 0) or np.any(code > CODES - 1):
            raise LineError(f"code {code} is outside 0 to {CODES - 1}")
        return code

    def delay(self, band, code):
        """D in seconds at a band and a (possibly fractional) DAC code."""
        if isinstance(code, float) and 0.0 <= code <= CODES - 1 and band in self.coefficients:
            # Evaluate scalars directly, which the loop calls every input cycle
            total = 0.0
            for coefficient in reversed(self.coefficients[band]):
                total = total * code + coefficient
            return total
        value = self._fit(band)(self._check_code(code))
        return float(value) if np.ndim(value) == 0 else value

    def dac_gain(self, band, code):
        """Local DAC gain -dD/dcode in seconds a code."""
        value = -self._fit(band).deriv()(self._check_code(code))
        return float(value) if np.ndim(value) == 0 else value

    def shifted(self, delay, supply_change=0.0, temperature_change=0.0):
        """D after a supply change (V) and a temperature change (K)."""
        scale = (1.0 + self.params.supply_sensitivity * supply_change
                 + self.params.temperature_sensitivity * temperature_change)
        return delay * scale

    def lag_weight(self, interval):
        """Share of a DAC step that D covers in one interval (first order)."""
        if not interval > 0:
            raise LineError("the interval must be positive")
        if self.params.dac_lag == 0:
            return 1.0
        return 1.0 - math.exp(-interval / self.params.dac_lag)

    def codes_for(self, band, delay):
        """Fractional code that gives a delay in a band, or a LineError if none does."""
        fit = self._fit(band)
        roots = (fit - delay).roots()
        real = [r.real for r in roots if abs(r.imag) < 1e-9 and -1e-9 <= r.real <= CODES - 1 + 1e-9]
        if not real:
            raise LineError(f"band {band} cannot reach {delay * 1e12:.1f} ps")
        return min(max(real[0], 0.0), CODES - 1.0)


class LineState:
    """A line in a running loop: the DAC code seen by D follows the logic's code.

    D takes dac_kick of a code step at once and the rest through the first-order
    lag, so the code seen is kick * code + (1 - kick) * lagged, held inside the DAC.
    """

    def __init__(self, line, band, code, period):
        self.line = line
        self.band = int(band)
        self.lagged = float(code)
        self.code = float(code)
        self.kick = float(getattr(line.params, "dac_kick", 0.0))
        self.weight = line.lag_weight(period)
        self.drift = 0.0
        self.supply_change = 0.0
        self.temperature_change = 0.0

    def step(self, band, code):
        """Advance one input cycle towards the logic's band and code, and return D."""
        self.band = int(band)
        self.lagged += self.weight * (code - self.lagged)
        seen = self.kick * code + (1.0 - self.kick) * self.lagged
        self.code = min(max(seen, 0.0), CODES - 1.0)
        return self.delay()

    def settle(self, band, code):
        """Take a band and code with the DAC settled, as a stopped line does in standby."""
        self.band = int(band)
        self.lagged = float(code)
        self.code = min(max(float(code), 0.0), CODES - 1.0)

    def move(self, drift=0.0, supply_change=0.0, temperature_change=0.0):
        """Shift D by a drift (s), a supply change (V) and a temperature change (K), as in standby."""
        self.drift += drift
        self.supply_change += supply_change
        self.temperature_change += temperature_change

    def delay(self):
        static = self.line.delay(self.band, self.code)
        return self.line.shifted(static, self.supply_change, self.temperature_change) + self.drift

"""Vernier delta-sigma time detector"""
import math

import numpy as np


class DetectorError(ValueError):
    pass


# Feed-forward weights of the comparator's two input pairs. Equal weights with
# the one-cycle feedback of the DTC give the noise transfer (1 - z^-1)^2.
WEIGHTS = (1.0, 1.0)


def paired_difference(delay, period):
    """dT that the PFD sees for a line delay D.

    The PFD is armed on the rising edge of tap 4 (D/2 after tap 0) and pairs
    the first tap 0 and tap 8 edges after that, which gives D - T for
    0 < D < 2T and aliases beyond (zero again at D = 3T).
    """
    if not (delay > 0 and period > 0):
        raise DetectorError("delay and period must be positive")
    arm = delay / 2
    tap0 = math.ceil(arm / period) * period
    tap8 = delay + math.ceil((arm - delay) / period) * period
    return tap8 - tap0


class Detector:
    """Difference equation of the detector, one step an input cycle.

    A bit of 1 makes the DTC subtract tau_v from the next time difference and
    a 0 adds it, so the density of ones is (1 + dT / tau_v) / 2 in the linear
    range: 1 comes more often when tap 8 is late. Integrator states are in
    seconds of integrated time difference. Integrator 1 loses the share leak of
    its state each cycle, and a saturation level of None (or infinity) leaves
    that integrator unclipped. In a cycle whose last two bits are equal, the
    DTC does not swap and the pump's pulse takes the large-signal gain of its
    own sign, pump_gains[0] for a positive pulse and pump_gains[1] for a
    negative one.
    """

    def __init__(self, tau_v, offset=0.0, saturation=(np.inf, np.inf), weights=WEIGHTS, leak=0.0,
                 pump_gains=(1.0, 1.0)):
        if not tau_v > 0:
            raise DetectorError("tau_v must be positive")
        saturation = [np.inf if level is None else level for level in saturation]
        if len(saturation) != 2 or not all(level > 0 for level in saturation):
            raise DetectorError("saturation must be two positive levels")
        if not 0 <= leak < 1:
            raise DetectorError("the leak must lie from 0 up to 1")
        self.tau_v = float(tau_v)
        self.offset = float(offset)
        self.saturation = tuple(float(level) for level in saturation)
        self.leak = float(leak)
        if len(weights) != 2 or not all(w > 0 for w in weights):
            raise DetectorError("weights must be two positive numbers")
        self.weights = tuple(float(w) for w in weights)
        if len(pump_gains) != 2 or not all(np.isfinite(g) and g > 0 for g in pump_gains):
            raise DetectorError("pump_gains must be two positive gains")
        self.pump_gains = tuple(float(g) for g in pump_gains)
        self.reset()

    @classmethod
    def from_params(cls, params):
        return cls(params.tau_v, params.detector_offset, params.integrator_saturation,
                   getattr(params, "detector_weights", WEIGHTS), getattr(params, "integrator_leak", 0.0),
                   getattr(params, "pump_gains", (1.0, 1.0)))

    def reset(self):
        self.first = 0.0
        self.second = 0.0
        self.bit = 0
        self.previous = None

    def step(self, time_difference, reset=False):
        """Bit decided in one input cycle for dT in seconds (tap 8 after the next tap 0)."""
        if reset:
            # Alternate the bits while held, since a comparator on a zero sum favours neither side
            self.first = 0.0
            self.second = 0.0
            self.previous = self.bit
            self.bit ^= 1
            return self.bit

        # Swap the DTC paths on the last bit
        pulse = time_difference + self.offset - self.tau_v * (2 * self.bit - 1)

        # Take the large-signal gain while the bits hold
        if self.bit == self.previous:
            pulse *= self.pump_gains[0] if pulse > 0 else self.pump_gains[1]

        # Integrate and clip
        limit1, limit2 = self.saturation
        self.first = min(max((1 - self.leak) * self.first + pulse, -limit1), limit1)
        self.second = min(max(self.second + self.first, -limit2), limit2)

        # Compare the weighted sum
        total = self.weights[0] * self.first + self.weights[1] * self.second
        self.previous = self.bit
        self.bit = 1 if total > 0 else 0
        return self.bit

    def run(self, time_differences, reset=None):
        """Bits for a sequence of time differences, with an optional det_rst sequence."""
        values = np.asarray(time_differences, dtype=float)
        if values.ndim != 1 or not np.all(np.isfinite(values)):
            raise DetectorError("time differences must be a finite 1-D sequence")
        if reset is None:
            reset = np.zeros(values.size, dtype=bool)
        reset = np.asarray(reset, dtype=bool)
        if reset.shape != values.shape:
            raise DetectorError("reset must match the time differences")
        return np.array([self.step(v, r) for v, r in zip(values, reset)], dtype=np.int8)


def density(bits):
    """Share of ones in a bit stream."""
    bits = np.asarray(bits)
    if bits.size == 0:
        raise DetectorError("no bits")
    if not np.all((bits == 0) | (bits == 1)):
        raise DetectorError("bits must be 0 or 1")
    return float(bits.mean())

"""Closed loop, one clk4 cycle a step"""
from dataclasses import dataclass

import numpy as np

from .deserializer import BITS, pack, unpack
from .detector import Detector, paired_difference
from .line import Line, LineState
from .logic import STANDBY, TRACK, Logic
from .samplers import pattern

SETTLE_TOLERANCE = 5e-12
RESET_BAND_STEP = 96

# ldv_des4 hands the logic, at each clk4 edge, the four decisions before the newest
# comparator clock, and the code set on that edge first reaches the tap 8 edge after
# next. A step here ends with the last tap 8 edge launched before the code moves, so
# the word taken at its edge holds the last two decisions of the step before and the
# first two of its own.
HELD_DECISIONS = 2


class LoopError(RuntimeError):
    pass


class Handover:
    """The word that the logic reads on each clk4 edge, from the decisions of each step.

    The newest `held` decisions of a step go into the next word. The ones carried into
    the first word alternate, as the decisions of a held detector do. hold(word) puts a
    dsm word in place of the one that the logic reads on the next edge.

    edge(det_rst, detector) follows each clk4 edge with the det_rst that the logic set
    on it. With lose_at_reset, the newest decision of the step that the edge ended is
    taken as lost to a reset that the edge raised. That decision comes from the tap 8
    edge just after the clk4 edge (14 to 19 ps after it in the tt transistor cases),
    while det_rst follows the edge by about 20 ps, so the circuit can go either way.
    The decision is then a reset decision, in the word and in the detector's feedback.
    """

    lose_at_reset = False

    def __init__(self, held=HELD_DECISIONS, lose_at_reset=None):
        if not 0 <= held < BITS:
            raise LoopError(f"a word can carry 0 to {BITS - 1} decisions of the step before, not {held}")
        self.carried = [(held - 1 - index) % 2 for index in range(held)]
        self.next_word = None
        self.previous_bits = None
        self.det_rst = 1
        if lose_at_reset is not None:
            self.lose_at_reset = bool(lose_at_reset)

    def push(self, bits):
        """Take the four decisions of one step and return the word that the logic reads on its edge."""
        bits = list(bits)
        if len(bits) != BITS or any(bit not in (0, 1) for bit in bits):
            raise LoopError(f"a step makes {BITS} decisions of 0 or 1, not {bits!r}")
        decisions = self.carried + bits
        word = pack(decisions[:BITS])
        self.carried = decisions[BITS:]
        self.previous_bits = bits
        if self.next_word is not None:
            word, self.next_word = self.next_word, None
        return word

    def hold(self, word):
        unpack(word)
        self.next_word = word

    def edge(self, det_rst, detector):
        """Follow one clk4 edge, after push, with the det_rst level that the logic set on it."""
        if det_rst not in (0, 1, False, True):
            raise LoopError(f"det_rst is 0 or 1, not {det_rst!r}")
        rising = bool(det_rst) and not self.det_rst
        self.det_rst = int(det_rst)
        if not (rising and self.lose_at_reset):
            return
        if self.previous_bits is None or not self.carried:
            raise LoopError("no decision of the step before is left to lose to the reset")

        # Hold the detector from the lost decision on, as its reset steps would
        detector.bit = self.previous_bits[-2]
        lost = detector.step(0.0, reset=True)
        self.carried[-1] = lost
        self.previous_bits[-1] = lost


def control_word(go=1, preset=0, start_tracking=0, band_step=RESET_BAND_STEP):
    """Control register: go, preset, start_tracking and the band step in DAC codes."""
    if band_step % 4 or not 0 <= band_step <= 124:
        raise LoopError(f"band step {band_step} is not a multiple of 4 from 0 to 124")
    return (band_step // 4) << 3 | int(start_tracking) << 2 | int(preset) << 1 | int(go)


def preset_registers(band, code, start_tracking, band_step=RESET_BAND_STEP, registers=None):
    words = dict(registers or {})
    words.update({0: int(band), 1: int(code), 7: control_word(1, 1, start_tracking, band_step)})
    return words


class Loop:
    """Line, detector, deserializer, samplers and logic, stepped once a clk4 cycle.

    Each step runs four input cycles at the logic's band and DAC, with D
    lagging the DAC, then gives the logic its word (Handover) and the
    sampler pattern. phase_noise, if given, holds one added time error in
    seconds for each input cycle, added to dT at the detector. logic, if
    given, is a Logic to start from in place of one built from registers,
    and the line starts settled at its band and DAC.
    """

    def __init__(self, params, period, registers=None, phase_noise=None, line=None, logic=None):
        if not period > 0:
            raise LoopError("the input period must be positive")
        self.params = params
        self.period = float(period)
        self.line = line or Line(params)
        self.logic = Logic(registers) if logic is None else logic
        self.detector = Detector.from_params(params)
        self.deserializer = Handover()
        self.line_state = LineState(self.line, self.logic.band, self.logic.dac, self.period)
        self.phase_noise = None if phase_noise is None else np.asarray(phase_noise, dtype=float)
        self.cycle = 0
        self.input_cycle = 0
        self.delay = self.line_state.delay()
        self.errors = [self.delay - self.period] * BITS
        self.samples = pattern(self.delay, self.period, params.sampler_offset)

    @property
    def time(self):
        """Seconds since the first clk4 edge."""
        return self.cycle * BITS * self.period

    @property
    def error(self):
        """D - T in the last input cycle."""
        return self.errors[-1]

    @property
    def stopped(self):
        return self.logic.state == STANDBY or not self.logic.tail_en

    def _noise(self):
        if self.phase_noise is None:
            return 0.0
        if self.input_cycle >= self.phase_noise.size:
            raise LoopError(f"the phase noise sequence ran out after {self.phase_noise.size} cycles")
        return float(self.phase_noise[self.input_cycle])

    def step(self, stby=0, held=0):
        """One clk4 cycle; held keeps the detector in reset over that many of its first input cycles."""
        logic = self.logic
        stopped = self.stopped
        hold = bool(logic.det_rst) or stopped

        # Let a stopped line's DAC settle at the codes, which standby can move
        if stopped:
            self.line_state.settle(logic.band, logic.dac)

        # Run four input cycles
        bits = []
        errors = []
        for index in range(BITS):
            if not stopped:
                self.delay = self.line_state.step(logic.band, logic.dac)
            errors.append(self.delay - self.period)
            difference = paired_difference(self.delay, self.period) + self._noise()
            bits.append(self.detector.step(difference, reset=hold or index < held))
            self.input_cycle += 1
        self.errors = errors

        # Sample the taps, which hold their last decision while the line is stopped
        if not stopped:
            self.samples = pattern(self.delay, self.period, self.params.sampler_offset)

        # Clock the logic
        logic.step(self.deserializer.push(bits), *self.samples, stby=stby)
        self.deserializer.edge(logic.det_rst, self.detector)
        self.cycle += 1


@dataclass
class StepResponse:
    times: np.ndarray
    errors: np.ndarray
    step: float


def phase_step(params, period, band, code, updates=48, start_tracking=True,
               band_step=RESET_BAND_STEP, registers=None, phase_noise=None, max_cycles=400):
    """Phase error at every tracking update after a start from preset codes.

    Times run from the first clk4 cycle in the tracking gear, and the step e0
    is the error there (the preset codes' error when the run starts in
    tracking). Updates fall on every fourth clk4 cycle from there. The errors
    are D - T and leave out any added phase noise.
    """
    loop = Loop(params, period, preset_registers(band, code, start_tracking, band_step, registers),
                phase_noise)
    while loop.logic.state != TRACK:
        if loop.cycle >= max_cycles:
            raise LoopError(f"no tracking gear within {max_cycles} clk4 cycles")
        if loop.logic.calfail:
            raise LoopError("calibration failure before tracking")
        loop.step()

    start = loop.cycle
    times = [0.0]
    errors = [loop.error]
    for count in range(4 * updates):
        loop.step()
        if count % 4 == 3:
            times.append((loop.cycle - start) * BITS * period)
            errors.append(loop.error)
    return StepResponse(np.array(times), np.array(errors), errors[0])


@dataclass
class ColdLock:
    time: float
    band: int
    dac: int
    error: float


def cold_lock(params, period, band_step=RESET_BAND_STEP, registers=None, max_cycles=1500):
    """Time from the first clk4 edge after reset to the lock flag, band search included."""
    words = dict(registers or {})
    words[7] = control_word(1, 0, 0, band_step)
    loop = Loop(params, period, words)
    while loop.cycle < max_cycles:
        loop.step()
        if loop.logic.calfail:
            raise LoopError(f"calibration failure at {period * 1e12:.1f} ps after {loop.cycle} cycles")
        if loop.logic.lock:
            return ColdLock(loop.time, loop.logic.band, loop.logic.dac, loop.error)
    raise LoopError(f"no lock at {period * 1e12:.1f} ps within {max_cycles} clk4 cycles")


def _run_to_lock(loop, max_cycles):
    while not loop.logic.lock:
        if loop.cycle >= max_cycles:
            raise LoopError(f"no lock within {max_cycles} clk4 cycles")
        if loop.logic.calfail:
            raise LoopError("calibration failure")
        loop.step()


@dataclass
class Relock:
    time: float
    band: int
    dac: int
    error: float
    retained_band: int = None
    retained_dac: int = None


def relock(params, period, band, code, drift=0.0, supply_change=0.0, temperature_change=0.0,
           band_step=RESET_BAND_STEP, registers=None, standby_cycles=8, hold_cycles=64,
           max_cycles=2000, tolerance=SETTLE_TOLERANCE):
    """Time from leaving standby until |D - T| stays within the tolerance.

    The loop locks from preset codes, enters standby, and D is moved by the
    drift and by the supply (V) and temperature (K) changes while the line is
    stopped. A cycle counts as settled only with the outputs enabled and the
    error inside the tolerance. The run ends once the last hold_cycles clk4
    cycles have all settled with the lock flag high, because a loop that sits
    inside the tolerance without lock can still step the band later. The
    result keeps the band and DAC code that standby retained.
    """
    loop = Loop(params, period, preset_registers(band, code, True, band_step, registers))
    _run_to_lock(loop, max_cycles)

    # Enter standby and move D
    for _ in range(standby_cycles):
        loop.step(stby=1)
    if loop.logic.state != STANDBY:
        raise LoopError(f"the logic did not reach standby in {standby_cycles} clk4 cycles")
    retained = (loop.logic.band, loop.logic.dac)
    loop.line_state.move(drift, supply_change, temperature_change)

    # Wake and time the settling
    last_out = -1
    settled_cycles = 0
    count = 0
    while settled_cycles < hold_cycles:
        if count >= max_cycles:
            raise LoopError(f"the error did not stay within {tolerance * 1e12:.1f} ps with lock high "
                            f"within {max_cycles} clk4 cycles of leaving standby")
        loop.step(stby=0)
        enabled = loop.logic.ph_en and not loop.stopped
        outside = [i for i, e in enumerate(loop.errors) if not enabled or abs(e) > tolerance]
        if outside:
            last_out = count * BITS + outside[-1]
            settled_cycles = 0
        elif loop.logic.lock:
            settled_cycles += 1
        else:
            settled_cycles = 0
        count += 1
    return Relock((last_out + 1) * period, loop.logic.band, loop.logic.dac, loop.error, *retained)


@dataclass
class PresetRun:
    lock: bool
    calfail: bool
    error: float
    band: int
    dac: int
    period: float

    @property
    def harmonic(self):
        """Locked with |D - T| over a quarter period."""
        return self.lock and abs(self.error) > self.period / 4


def preset_run(params, period, band, code, start_tracking=False, band_step=RESET_BAND_STEP,
               registers=None, max_cycles=1200, hold_cycles=64):
    """Run from preset codes until calfail, a lock held hold_cycles clk4 cycles, or max_cycles."""
    loop = Loop(params, period, preset_registers(band, code, start_tracking, band_step, registers))
    held = 0
    while loop.cycle < max_cycles and held < hold_cycles and not loop.logic.calfail:
        loop.step()
        held = held + 1 if loop.logic.lock else 0
    logic = loop.logic
    return PresetRun(bool(logic.lock), bool(logic.calfail), loop.error, logic.band, logic.dac,
                     loop.period)

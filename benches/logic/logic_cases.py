"""Logic cases closed around the phase-domain model"""
import cmath
import json
import math
import os
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import cocotb
from cocotb.triggers import RisingEdge, Timer

from model import gain as loop_gain
from model import logic as logic_model
from model.detector import Detector, paired_difference
from model.figures import band_step_codes, largest_dac_gain, relock_shifts
from model.line import Line, LineState
from model.loop import Handover
from model.params import load
from model.samplers import pattern

PS = 1e-12
SEED = 20261220
# Every corner unless a development run names fewer
CORNERS = tuple(os.environ.get("LOGIC_BENCH_CORNERS", "tt,ss,ff").split(","))
PCLK_PS = 7349
HOLD_CYCLES = 64
# A wake at a DAC end with the error at the lock window's edge steps the band by then, if at all
EDGE_STEP_CYCLES = 40
HALF_POWER = 1 / math.sqrt(2)

IDLE, SETTLE, SEARCH, CHANGE, ACQUIRE, TRACK, STANDBY, FAIL = range(8)
LOCKED = 8
OUTPUTS = ("band", "dac", "pia_es", "pia_os", "pia_w", "pib_es", "pib_os", "pib_w", "ph_en",
           "pia_en", "pib_en", "det_rst", "lock", "calfail", "tail_en", "reg_rdata")
MIRRORED = ("band", "dac", "lock", "calfail", "state", "det_rst", "ph_en", "tail_en")


def params_folder():
    return Path(os.environ.get("LOGIC_BENCH_PARAMS",
                               Path(__file__).resolve().parent.parent.parent / "tests" / "cases"))


def corner_params(folder):
    """Model parameters of every corner, from model_params_<corner>.json."""
    return {corner: load(Path(folder) / f"model_params_{corner}.json") for corner in CORNERS}


def gear_word(step_log2=1, reversals=4, gain=6):
    return reversals << 5 | step_log2 << 3 | gain


def sampler_pattern(delay, period, offset, duty):
    """(s2, s4, s6) on the rising edge of tap 1, with taps high for duty of a period."""
    if duty == 0.5:
        return pattern(delay, period, offset)
    clock = delay / 8 - offset
    return tuple(int((clock - tap * delay / 8) % period < duty * period) for tap in (2, 4, 6))


def lock_in(values, phases):
    """Complex amplitude of the fundamental in samples taken at the given phases."""
    mean = sum(values) / len(values)
    total = sum((value - mean) * cmath.exp(-1j * phase) for value, phase in zip(values, phases))
    return 2 * total / len(values)


def model_response(name, registers, dac_gain, tau_v, period, params, ratio):
    """Closed-loop transfer of the linearized gear at a share of its update rate."""
    weights, cycles_per_update, codes = loop_gain.gear(name, registers)
    k = loop_gain.loop_gain(weights.sum(), codes, dac_gain, tau_v)
    lag_weight = 1.0 - math.exp(-period / params.dac_lag) if params.dac_lag > 0 else 1.0
    kick = getattr(params, "dac_kick", 0.0)
    step = loop_gain.step_response(k, weights, cycles_per_update, loop_gain.LATENCY, lag_weight, 4000,
                                   **({"kick": kick} if kick else {}))
    response = loop_gain.frequency_response(loop_gain.impulse_response(step), [ratio])[0]
    return abs(response), k


def acquisition_model_response(registers, dac_gain, tau_v, period, params, ratio, amplitude, band, seeds=2):
    """Closed-loop gain of the acquisition gear in a band, as the model runs it for its bandwidth figure."""
    _, _, codes = loop_gain.gear("acquisition", registers, band)
    values = [abs(loop_gain.bang_bang_response(
        ratio, dac_gain, tau_v, period, params.dac_lag, codes, amplitude, seed=seed,
        kick=getattr(params, "dac_kick", 0.0), weights=params.detector_weights,
        saturated_codes=logic_model.acquisition_step(registers))) for seed in range(seeds)]
    return sum(values) / len(values)


class PresetError(RuntimeError):
    pass


class Bench:
    """The RTL with the model's line, detector, deserializer and samplers around it."""

    def __init__(self, dut, corners):
        self.dut = dut
        self.corners = corners
        self.random = random.Random(SEED)
        self.running = False
        self.stby = 0
        self.sync_stby = True
        self.mirror = None
        self.mismatches = []
        self.drift = 0.0
        self.modulation = None
        self.frequency_ramp = 0.0
        self.input_cycle = 0
        self.samples_taken = []
        self.recording = False
        self.lines = {}
        self.configure(2.0e9, "tt")

    def configure(self, frequency, corner, params=None, duty=0.5):
        self.corner = corner
        self.period = 1.0 / frequency
        self.params = params or self.corners[corner]
        key = id(self.params)
        if key not in self.lines:
            self.lines[key] = Line(self.params)
        self.line = self.lines[key]
        self.band_step = band_step_codes(self.line)
        self.duty = duty
        try:
            band, dac = self.band, self.dac
        except ValueError:
            band, dac = 8, 128
        self.line_state = LineState(self.line, band, dac, self.period)
        self.detector = Detector.from_params(self.params)
        self.deserializer = Handover()
        self.delay = self.line_state.delay()
        self.samples = self.sample()
        self.error = self.delay - self.period

    def sample(self):
        return sampler_pattern(self.delay, self.period, self.params.sampler_offset, self.duty)

    def control(self, go=1, preset=0, start_tracking=0):
        return (self.band_step // 4) << 3 | start_tracking << 2 | preset << 1 | go

    def read(self, name):
        return int(getattr(self.dut, name).value)

    @property
    def band(self):
        return self.read("band")

    @property
    def dac(self):
        return self.read("dac")

    @property
    def state(self):
        return self.read("state")

    @property
    def lock(self):
        return self.read("lock")

    @property
    def calfail(self):
        return self.read("calfail")

    @property
    def tau_v(self):
        return self.params.tau_v

    @property
    def extremes(self):
        """Shortest and longest D of the line."""
        delays = [self.line.delay(band, float(code)) for band in self.line.bands for code in (0, 255)]
        return min(delays), max(delays)

    async def clock(self):
        """Run clk4 and the loop model, one clk4 cycle a turn."""
        dut = self.dut
        while True:
            half = max(1, round(2 * self.period / PS))
            if not self.running:
                await Timer(half, "ps")
                continue

            # Run four input cycles at the RTL's codes
            stopped = not self.read("tail_en")
            hold = bool(self.read("det_rst")) or stopped
            band, dac = self.band, self.dac
            bits = []
            for _ in range(4):
                self.period += self.frequency_ramp
                self.input_cycle += 1
                added = self.modulation(self.input_cycle) if self.modulation else 0.0
                self.line_state.drift = self.drift + added
                if not stopped:
                    self.delay = self.line_state.step(band, dac)
                self.error = self.delay - self.period
                bits.append(self.detector.step(paired_difference(self.delay, self.period), reset=hold))
            if self.recording:
                self.samples_taken.append((self.input_cycle, self.delay - self.line_state.drift))
            if not stopped:
                self.samples = self.sample()
            word = self.deserializer.push(bits)
            s2, s4, s6 = self.samples
            dut.dsm.value = word
            dut.s2.value = s2
            dut.s4.value = s4
            dut.s6.value = s6
            if self.sync_stby:
                dut.stby.value = self.stby

            # Clock the RTL, and the Python logic alongside it when mirrored
            await Timer(half, "ps")
            mirror = self.mirror
            dut.clk4.value = 1
            await Timer(1, "ps")
            self.deserializer.edge(self.read("det_rst"), self.detector)
            if mirror is not None and mirror is self.mirror:
                mirror.step(word, s2, s4, s6, self.stby)
                self.check_mirror()
            await Timer(half - 1, "ps")
            dut.clk4.value = 0

    def check_mirror(self):
        model = self.mirror
        pairs = [(name, getattr(model, name), self.read(name)) for name in MIRRORED]
        for prefix, codes in (("pia", model.pia), ("pib", model.pib)):
            rtl = tuple(self.read(f"{prefix}_{field}") for field in ("es", "os", "w"))
            pairs.append((prefix, codes, rtl))
        for name, expected, rtl in pairs:
            if expected != rtl and len(self.mismatches) < 20:
                self.mismatches.append(f"cycle {model.cycle} {name} model {expected} RTL {rtl}")

    async def cycles(self, count):
        for _ in range(count):
            await RisingEdge(self.dut.clk4)
            await Timer(2, "ps")

    async def until(self, condition, limit):
        """Cycles until condition() holds, or None after limit cycles."""
        for count in range(limit):
            if condition():
                return count
            await self.cycles(1)
        return None if not condition() else limit

    async def reset(self, frequency, corner="tt", params=None, duty=0.5):
        dut = self.dut
        self.running = False
        self.stby = 0
        self.drift = 0.0
        self.modulation = None
        self.frequency_ramp = 0.0
        dut.stby.value = 0
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        await Timer(5000, "ps")
        dut.rst_n.value = 1
        self.configure(frequency, corner, params, duty)
        self.running = True

        # Write the band step of this line once the register port is out of reset
        for _ in range(3):
            await RisingEdge(dut.pclk)
        await self.write(7, self.control())
        await self.cycles(20)

    async def write(self, address, data, per_bit_delay=True):
        """A write on pclk, each bit moving at its own random time in the low phase."""
        dut = self.dut
        await RisingEdge(dut.pclk)
        await Timer(PCLK_PS // 2 + 10, "ps")
        values = [("reg_we", 0, 1)] + [("reg_addr", bit, address >> bit & 1) for bit in range(3)]
        values += [("reg_wdata", bit, data >> bit & 1) for bit in range(8)]
        await self.drive_bits(values, per_bit_delay)
        await RisingEdge(dut.pclk)
        await Timer(PCLK_PS // 2 + 10, "ps")
        await self.drive_bits([("reg_we", 0, 0)], per_bit_delay)

    async def drive_bits(self, values, per_bit_delay):
        """Move each bit at its own time. Bits that move together are written as one word,
        because a second write to a bus in the same time step would undo the first."""
        dut = self.dut
        order = sorted(values, key=lambda _: self.random.random())
        window = PCLK_PS // 2 - 200
        times = sorted(self.random.randrange(window) for _ in order) if per_bit_delay else [0] * len(order)
        words = {}
        for name in {name for name, _, _ in order}:
            value = getattr(dut, name).value
            words[name] = int(value) if value.is_resolvable else 0
        elapsed = 0
        for (name, bit, level), time in zip(order, times):
            if time > elapsed:
                await Timer(time - elapsed, "ps")
                elapsed = time
            words[name] = (words[name] & ~(1 << bit)) | level << bit
            getattr(dut, name).value = words[name]

    async def control_loaded(self, word, limit):
        """Cycles until the clk4 side loads this control word, or None after limit cycles."""
        for count in range(limit):
            await self.cycles(1)
            if self.read("restart") and int(self.dut.registers.config_word[7].value) == word:
                return count
        return None

    async def preset(self, band, code, start_tracking=0):
        """Write a preset and return on the first cycle of the band change it starts."""
        await self.write(0, band)
        await self.write(1, code)

        # Wait for the control word's own load, because the loop enters the band
        # change by itself whenever acquisition runs the DAC off an end
        control = self.control(preset=1, start_tracking=start_tracking)
        loaded = cocotb.start_soon(self.control_loaded(control, 100))
        await self.write(7, control)
        if await loaded is None:
            raise PresetError(f"preset {band}/{code}: control word not loaded on clk4 in 100 cycles")
        if await self.until(lambda: self.state == CHANGE, 100) is None:
            raise PresetError(f"preset {band}/{code}: no band change within 100 cycles of its load "
                              f"(state {self.state})")

    async def standby_pulse(self):
        """A stby pulse between two clk4 edges, over before the logic can stop the line."""
        await RisingEdge(self.dut.clk4)
        self.sync_stby = False
        await Timer(round(self.period / PS), "ps")
        self.dut.stby.value = 1
        await Timer(100, "ps")
        self.dut.stby.value = 0
        self.sync_stby = True

    async def lock_at(self, limit):
        """Cycles to lock, or None on calfail or after limit cycles."""
        count = await self.until(lambda: self.lock or self.calfail, limit)
        if count is None or self.calfail:
            return None
        return count

    def zero_error_codes(self):
        """Band and code nearest D = T, the code as close to mid range as the bands allow."""
        best = None
        for band in self.line.bands:
            try:
                code = self.line.codes_for(band, self.period)
            except ValueError:
                continue
            if 8 <= code <= 247 and (best is None or abs(code - 128) < abs(best[1] - 128)):
                best = (band, code)
        if best is None:
            raise RuntimeError(f"no band reaches {self.period / PS:.1f} ps at {self.corner}")
        return best[0], round(best[1])

    def unknown_outputs(self):
        total = 0
        for name in OUTPUTS:
            text = str(getattr(self.dut, name).value).lower()
            total += sum(text.count(letter) for letter in "xzuw-")
        return total


class Results:
    def __init__(self):
        self.failures = []
        self.cases = 0
        self.calfail_cases = 0
        self.harmonic_locks = 0
        self.reset_unknown_outputs = 0
        self.groups = []

    def check(self, name, passed, detail=""):
        self.cases += 1
        line = f"{name}: {'pass' if passed else 'FAIL'} {detail}".rstrip()
        cocotb.log.info(line)
        if not passed:
            self.failures.append(f"{name} {detail}".rstrip())


# Monitors that run through every case

class Monitors:
    """Unknown outputs at any time after the first reset, and code changes with the outputs on."""

    def __init__(self, bench):
        self.bench = bench
        self.armed = False
        self.unknown = []
        self.unknown_bits = 0
        self.ungated = []
        self.torn = []
        self.loads = 0
        self.crossing_history = {"xfer_addr": [], "xfer_data": []}

    def start(self):
        dut = self.bench.dut
        for name in OUTPUTS:
            cocotb.start_soon(self.watch_unknown(getattr(dut, name), name))
        cocotb.start_soon(self.watch_codes())
        for name in self.crossing_history:
            cocotb.start_soon(self.watch_crossing(name))
        cocotb.start_soon(self.watch_loads())

    async def watch_unknown(self, signal, name):
        while True:
            await signal.value_change
            if self.armed and not signal.value.is_resolvable:
                text = str(signal.value).lower()
                self.unknown_bits += sum(text.count(letter) for letter in "xzuw-")
                if len(self.unknown) < 10:
                    self.unknown.append(f"{name}={signal.value} at {cocotb.utils.get_sim_time('ns'):.2f} ns")

    async def watch_codes(self):
        """Band steady and the DAC within one acquisition step a cycle while ph_en stays high."""
        dut = self.bench.dut
        before = None
        while True:
            await RisingEdge(dut.clk4)
            await Timer(1, "ps")
            if not (dut.band.value.is_resolvable and dut.dac.value.is_resolvable
                    and dut.ph_en.value.is_resolvable and dut.rst_n.value.is_resolvable):
                before = None
                continue
            now = (int(dut.band.value), int(dut.dac.value), int(dut.ph_en.value))
            step = 1 << int(dut.acq_step_log2.value)
            if before and before[2] and now[2] and int(dut.rst_n.value):
                if now[0] != before[0] or abs(now[1] - before[1]) > step:
                    if len(self.ungated) < 10:
                        self.ungated.append(f"band {before[0]}->{now[0]} DAC {before[1]}->{now[1]} "
                                            f"at {cocotb.utils.get_sim_time('ns'):.2f} ns")
            before = now

    async def watch_crossing(self, name):
        signal = getattr(self.bench.dut.registers, name)
        history = self.crossing_history[name]
        while True:
            await signal.value_change
            if signal.value.is_resolvable:
                history.append((cocotb.utils.get_sim_time("ps"), int(signal.value)))
                del history[:-64]

    @staticmethod
    def value_at(history, time):
        value = None
        for changed, level in history:
            if changed <= time:
                value = level
        return value

    async def watch_loads(self):
        """Redo each clk4 load with a random delay on every bit of the crossing word.

        The word crosses without a synchronizer, so each bit is read as it was
        a random time up to one clk4 period before the loading edge. A load
        that differs from the word at the edge would be torn on silicon.
        """
        dut = self.bench.dut
        registers = dut.registers
        chooser = random.Random(SEED + 9)
        acknowledged = None
        while True:
            await RisingEdge(dut.clk4)
            edge = cocotb.utils.get_sim_time("ps")
            await Timer(1, "ps")
            if not registers.ack.value.is_resolvable:
                acknowledged = None
                continue
            ack = int(registers.ack.value)
            if acknowledged is not None and ack != acknowledged:
                self.loads += 1
                period = round(4 * self.bench.period / PS)
                for name, width in (("xfer_addr", 3), ("xfer_data", 8)):
                    history = self.crossing_history[name]
                    settled = self.value_at(history, edge - 1)
                    seen = 0
                    for bit in range(width):
                        level = self.value_at(history, edge - 1 - chooser.randrange(period))
                        if level is None:
                            level = 0
                        seen |= (level >> bit & 1) << bit
                    if settled is not None and seen != settled and len(self.torn) < 10:
                        self.torn.append(f"{name} {settled} read as {seen} at {edge / 1000:.2f} ns")
            acknowledged = ack


# Cases

async def reset_case(bench, results, monitors):
    """Unknown outputs right after rst_n falls, on every cycle after it, and at every read address.

    From here on the monitors count an unknown output bit at any time, and
    their count is added to this figure when the bench ends.
    """
    dut = bench.dut
    bench.running = False
    dut.rst_n.value = 0
    await Timer(10, "ps")
    monitors.armed = True
    unknown = bench.unknown_outputs()
    await Timer(5000, "ps")
    dut.rst_n.value = 1
    bench.running = True
    for _ in range(40):
        await bench.cycles(1)
        unknown += bench.unknown_outputs()
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(10, "ps")
        unknown += bench.unknown_outputs()
    results.reset_unknown_outputs += unknown
    results.check("reset_unknown_outputs", unknown == 0, f"{unknown} unknown bits")


async def mirror_case(bench, results, monitors):
    """The RTL and model/logic.py on the same bit stream, code for code."""
    dut = bench.dut
    for corner in [name for name in ("tt", "ff") if name in CORNERS]:
        bench.running = False
        bench.stby = 0
        bench.drift = 0.0
        dut.rst_n.value = 0
        await Timer(5000, "ps")
        dut.rst_n.value = 1
        bench.configure(2.0e9, corner)
        bench.running = True
        await RisingEdge(dut.registers.rst4_n)
        bench.mirror = logic_model.Logic({7: bench.control()})
        dut.registers.config_word[7].value = bench.control()
        bench.mismatches = []
        states = set()

        async def follow(count):
            for _ in range(count):
                await bench.cycles(1)
                states.add(bench.state)

        await follow(400)
        await follow(100)
        bench.stby = 1
        await follow(30)
        bench.drift = 1.5 * bench.tau_v
        bench.stby = 0
        await follow(300)
        bench.drift += 20 * PS
        await follow(400)
        cycles = bench.mirror.cycle
        bench.mirror = None
        wanted = {SEARCH, CHANGE, ACQUIRE, TRACK, STANDBY}
        passed = not bench.mismatches and cycles > 1000 and wanted <= states
        results.check(f"rtl_against_model_{corner}", passed,
                      f"{cycles} cycles, states {sorted(states)}; " + "; ".join(bench.mismatches[:5]))


async def cold_lock_cases(bench, results, monitors):
    for corner in CORNERS:
        low, high = bench.corners[corner].input_frequency
        for frequency in (low, (low + high) / 2, high):
            await bench.reset(frequency, corner)
            cycles = await bench.lock_at(1500)
            passed = cycles is not None and abs(bench.error) < bench.tau_v / 2
            results.check(f"cold_{corner}_{frequency / 1e9:.1f}GHz", passed,
                          f"lock after {cycles} cycles, error {bench.error / PS:.2f} ps")


async def out_of_range_cases(bench, results, monitors):
    """Inputs the line cannot reach must raise calfail and never lock."""
    for corner in CORNERS:
        bench.configure(2.0e9, corner)
        shortest, longest = bench.extremes
        for name, period in (("below_range_1.15", 1.15 * longest), ("below_range_1.6", 1.6 * longest),
                             ("above_range_0.85", 0.85 * shortest)):
            await bench.reset(1 / period, corner)
            locked = 0

            def done():
                nonlocal locked
                locked += bench.lock
                return bench.calfail

            count = await bench.until(done, 1500)
            raised = bool(bench.calfail) and locked == 0
            if name.startswith("below"):
                results.calfail_cases += int(raised)
            results.check(f"{name}_{corner}", raised,
                          f"{1e-9 / period:.3f} GHz, calfail {bench.calfail} after {count} cycles, "
                          f"lock seen {locked} cycles")


async def zero_error_cases(bench, results, monitors):
    """A preset at zero error must leave acquisition and lock."""
    for corner in CORNERS:
        await bench.reset(2.0e9, corner)
        band, code = bench.zero_error_codes()
        await bench.preset(band, code)
        left = await bench.until(lambda: bench.state != CHANGE, 20)
        start = bench.error
        cycles = await bench.lock_at(600)
        results.check(f"preset_zero_error_{corner}", left is not None and cycles is not None,
                      f"band {band} DAC {code}, band change left after {left} cycles, "
                      f"start error {start / PS:.2f} ps, lock after {cycles} cycles")


async def relock_cases(bench, results, monitors):
    for name, drift in (("wake_no_drift", 0.0), ("wake_20ps_drift", 20 * PS)):
        await bench.reset(2.0e9)
        await bench.lock_at(1500)
        await bench.cycles(50)
        bench.stby = 1
        await bench.cycles(20)
        bench.drift += drift
        bench.stby = 0
        cycles = await bench.lock_at(600)
        passed = cycles is not None and abs(bench.error) < bench.tau_v / 2
        results.check(name, passed, f"lock after {cycles} cycles, error {bench.error / PS:.2f} ps")

    # Step the input 20 ps while locked
    await bench.reset(2.0e9)
    await bench.lock_at(1500)
    bench.drift = 20 * PS
    lost = await bench.until(lambda: not bench.lock, 100)
    cycles = await bench.lock_at(600)
    passed = lost is not None and cycles is not None and abs(bench.error) < bench.tau_v / 2
    results.check("step_20ps_locked", passed, f"lock dropped after {lost}, back after {cycles} cycles")


def end_band(bench, code):
    """Band whose D at a DAC code lies inside the input range, nearest its middle."""
    low, high = bench.params.input_frequency
    reach = [band for band in bench.line.bands
             if 1 / high <= bench.line.delay(band, float(code)) <= 1 / low]
    if not reach:
        raise RuntimeError(f"no band reaches the input range at DAC {code} at {bench.corner}")
    return min(reach, key=lambda band: abs(bench.line.delay(band, float(code)) - 2 / (low + high)))


async def dac_end_relock_cases(bench, results, monitors):
    """Wakes at each DAC end with the lock point a tenth of tau_v past it.

    Standby is a stby pulse, which never stops the line, so the codes stay at
    the end rather than move to the neighbouring band.

    A drift of 0.34 tau_v further past the end leaves 0.44 tau_v of error, inside
    the lock window, where the integrators' start-up after the wake still gives
    words of no or four ones. The loop must lock there again with the band
    held. A drift of 0.38 tau_v leaves 0.48 tau_v, at the window's edge, where
    lock can come and go: the loop must either lock there with the band held, or
    step the band once towards the lock point within EDGE_STEP_CYCLES of the wake
    and lock in the new band, because a later step misses the relock time. A
    drift of three tau_v, beyond the linear range, must step the band once
    towards the lock point and lock in the new band.
    """
    for corner in CORNERS:
        for code, outward in ((0, -1), (255, 1)):
            for size, drift in (("small", 0.34), ("edge", 0.38), ("beyond", 3.0)):
                case = f"wake_dac{code}_{size}_drift_{corner}"
                bench.configure(2.0e9, corner)
                band = end_band(bench, code)
                period = bench.line.delay(band, float(code)) - outward * 0.1 * bench.tau_v
                await bench.reset(1 / period, corner)
                await bench.preset(band, code, start_tracking=1)
                locked = await bench.lock_at(600)
                if locked is None or (bench.band, bench.dac) != (band, code):
                    results.check(case, False, f"no lock at band {band}, DAC {code} before standby "
                                               f"(band {bench.band}, DAC {bench.dac}, lock after {locked})")
                    continue
                await bench.standby_pulse()
                bench.drift += outward * drift * bench.tau_v

                # Watch the band from the wake to a lock held for HOLD_CYCLES
                bands = set()
                held = 0
                cycles = 0
                stepped = None
                while cycles < 800 and held < HOLD_CYCLES and not bench.calfail:
                    await bench.cycles(1)
                    cycles += 1
                    bands.add(bench.band)
                    if stepped is None and bench.band != band:
                        stepped = cycles
                    held = held + 1 if bench.lock else 0
                wanted = band if size == "small" else band - outward
                relocked = held >= HOLD_CYCLES and abs(bench.error) < bench.tau_v / 2
                passed = relocked and bands == ({band} if size == "small" else {band, wanted})
                if size == "small":
                    passed = passed and bench.dac == code
                if size == "edge":
                    early = stepped is not None and stepped <= EDGE_STEP_CYCLES
                    passed = relocked and (bands == {band} or (bands == {band, wanted} and early))
                results.check(case, passed,
                              f"band {band} DAC {code}, drift {outward * drift:+.2f} tau_v; bands seen "
                              f"{sorted(bands)}, band stepped after {stepped} cycles, lock held {held} "
                              f"cycles after {cycles}, band {bench.band} DAC {bench.dac}, error "
                              f"{bench.error / PS:.2f} ps")


async def recentred_relock_cases(bench, results, monitors):
    """Standby at DAC 3 and 252, a supply or temperature change each way, and the wake.

    The loop locks at the code in the band nearest the middle input. Once the
    line has stopped, the logic must move to the neighbouring band at the code
    one band step (the register's) inwards, with tail_en and ph_en low, and then
    the line's D moves by a 2% supply or 10 C change. After the wake the loop
    must lock in that band without a band step and hold lock for HOLD_CYCLES.
    The detail gives the difference in D that the move made, and the time from
    stby falling to the last input cycle with the outputs gated or the error
    over 5 ps.
    """
    for corner in CORNERS:
        for code in (3, 252):
            for name, shift in relock_shifts(bench.corners[corner]):
                case = f"recentred_dac{code}_{name.replace(' ', '_')}_{corner}"
                bench.configure(2.0e9, corner)
                band = end_band(bench, code)
                await bench.reset(1 / bench.line.delay(band, float(code)), corner)
                await bench.preset(band, code, start_tracking=1)
                locked = await bench.lock_at(600)
                if locked is None:
                    results.check(case, False, f"no lock at band {band}, DAC {code} before standby")
                    continue

                # Watch the codes from stby to the wake count
                bench.stby = 1
                before = (bench.band, bench.dac)
                entry = None
                moves = []
                for _ in range(20):
                    stopped = not bench.read("tail_en") and not bench.read("ph_en")
                    await bench.cycles(1)
                    now = (bench.band, bench.dac)
                    if now != before and entry is not None:
                        moves.append((before, now, stopped))
                    if entry is None and bench.state == STANDBY:
                        entry = now
                    before = now
                bench.line_state.move(**shift)
                bench.stby = 0

                # Watch the band from the wake to a lock held for HOLD_CYCLES
                start = bench.input_cycle
                bands = set()
                held = cycles = 0
                last_outside = start
                while cycles < 800 and held < HOLD_CYCLES and not bench.calfail:
                    await bench.cycles(1)
                    cycles += 1
                    bands.add(bench.band)
                    if not bench.read("ph_en") or abs(bench.error) > 5 * PS:
                        last_outside = bench.input_cycle
                    held = held + 1 if bench.lock else 0

                # One move while stopped to the register's code of equal delay, then no band step
                problems = []
                if entry is None:
                    problems.append("no standby")
                    entry = (band, code)
                wanted = logic_model.recentred_codes(*entry, bench.band_step)
                if wanted == entry:
                    problems.append(f"standby entered at {entry}, which has no move")
                if [move[1] for move in moves] != [wanted]:
                    problems.append(f"moves {[move[1] for move in moves]} in standby from {entry}, "
                                    f"not one to {wanted}")
                if not all(move[2] for move in moves):
                    problems.append("codes moved before the line had stopped")
                if bands != {wanted[0]}:
                    problems.append(f"bands {sorted(bands)} after the wake")
                if held < HOLD_CYCLES or abs(bench.error) >= bench.tau_v / 2 or bench.calfail:
                    problems.append("no relock")
                shift_ps = (bench.line.delay(wanted[0], float(wanted[1]))
                            - bench.line.delay(entry[0], float(entry[1]))) / PS
                moved = f"{entry[0]}/{entry[1]} to {wanted[0]}/{wanted[1]} ({shift_ps:+.1f} ps of D)"
                relock_ns = (last_outside - start) * bench.period / 1e-9
                results.check(case, not problems,
                              f"{moved}; lock held {held} cycles after {cycles}, within 5 ps "
                              f"{relock_ns:.1f} ns after stby fell, band {bench.band} DAC {bench.dac}, "
                              f"error {bench.error / PS:.2f} ps; " + "; ".join(problems))


def worst_gain_params(corners):
    """The corner with the largest DAC step, given the smallest tau_v of any corner."""
    steps = {name: largest_dac_gain(params, Line(params)) for name, params in corners.items()}
    largest = max(steps, key=steps.get)
    smallest = min(corners, key=lambda name: corners[name].tau_v)
    tau_v = corners[smallest].tau_v
    detector = corners[smallest]
    worst = corners[largest].replace(tau_v=tau_v, detector_offset=detector.detector_offset,
                                     integrator_saturation=detector.integrator_saturation,
                                     integrator_leak=detector.integrator_leak,
                                     detector_weights=detector.detector_weights, pump_gains=detector.pump_gains)
    return worst, steps[largest], tau_v, f"DAC step of {largest}, tau_v of {smallest}"


async def gain_cases(bench, results, monitors):
    """The ff gains of the tracking rules: saturated step, K, and a loop run at the worst gains."""
    worst, k_dac, tau_v, source = worst_gain_params(bench.corners)
    step = logic_model.acquisition_step()
    results.check("saturated_step_below_tau_v", step * k_dac < tau_v,
                  f"{step} codes at {k_dac / PS:.3f} ps a code = {step * k_dac / PS:.2f} ps, "
                  f"tau_v {tau_v / PS:.2f} ps ({source})")
    weights, _, codes = loop_gain.gear("tracking")
    k = loop_gain.loop_gain(weights.sum(), codes, k_dac, tau_v)
    results.check("tracking_K_at_most_0.3", k <= 0.3,
                  f"K = {k:.3f} at {k_dac / PS:.3f} ps a code and tau_v {tau_v / PS:.2f} ps")

    # Lock, hold, then an error just past the linear range, at 1.6 GHz
    low = worst.input_frequency[0]
    await bench.reset(low, "ff", worst)
    cycles = await bench.lock_at(1500)
    dropped = 0
    largest = 0.0
    if cycles is not None:
        for _ in range(400):
            await bench.cycles(1)
            dropped += int(not bench.lock)
            largest = max(largest, abs(bench.error))
    held = cycles is not None and dropped == 0 and largest < tau_v / 2
    results.check("worst_gains_hold", held,
                  f"lock after {cycles} cycles, lock low {dropped} of 400, worst error {largest / PS:.2f} ps")

    # The saturated step must land inside the linear range, not across it
    bench.drift += 1.3 * tau_v
    await bench.cycles(2)
    first = abs(bench.error)
    relocked = await bench.until(lambda: bench.lock and abs(bench.error) < tau_v / 2, 600)
    errors = []
    dropped = 0
    for _ in range(200):
        await bench.cycles(1)
        errors.append(abs(bench.error))
        dropped += int(not bench.lock)
    settled = relocked is not None and max(errors) < tau_v / 2 and dropped == 0
    results.check("worst_gains_step_past_linear_range", settled,
                  f"error {first / PS:.2f} ps after the step, lock with the error inside tau_v / 2 "
                  f"after {relocked} cycles, then worst error {max(errors) / PS:.2f} ps and lock low "
                  f"{dropped} of 200")

    # The smallest gains still lock and hold
    smallest = min(CORNERS, key=lambda name: largest_dac_gain(bench.corners[name],
                                                             Line(bench.corners[name])))
    high = bench.corners[smallest].input_frequency[1]
    await bench.reset(high, smallest)
    cycles = await bench.lock_at(1500)
    dropped = 0
    if cycles is not None:
        for _ in range(400):
            await bench.cycles(1)
            dropped += int(not bench.lock)
    results.check(f"small_gains_hold_{smallest}", cycles is not None and dropped == 0,
                  f"lock after {cycles} cycles, lock low {dropped} of 400")


async def gear_response(bench, gear, registers, ratio, periods):
    """Measured and linearized closed-loop transfer of one gear at a share of its update rate."""
    update_inputs = 16 if gear == "tracking" else 4
    modulation_inputs = update_inputs / ratio
    amplitude = bench.tau_v / 4
    bench.modulation = lambda n: amplitude * math.sin(2 * math.pi * n / modulation_inputs)
    await bench.cycles(math.ceil(modulation_inputs / 4))
    bench.samples_taken = []
    bench.recording = True
    await bench.cycles(math.ceil(periods * modulation_inputs / 4))
    bench.recording = False
    bench.modulation = None
    samples = bench.samples_taken
    phases = [2 * math.pi * n / modulation_inputs for n, _ in samples]
    measured = lock_in([delay for _, delay in samples], phases)
    drive = lock_in([amplitude * math.sin(phase) for phase in phases], phases)
    band, code = bench.band, bench.dac
    k_dac = bench.line.dac_gain(band, float(code))
    expected, k = model_response(gear, registers, k_dac, bench.tau_v, bench.period, bench.params, ratio)
    if gear == "acquisition":
        expected = acquisition_model_response(registers, k_dac, bench.tau_v, bench.period, bench.params,
                                              ratio, amplitude, band)
    return abs(measured / drive), expected, k


async def response_cases(bench, results, monitors):
    """Closed-loop transfer of each gear against the model, and the tenth rule.

    The input delay is modulated by tau_v / 4 at a share of the gear's
    update rate and the DAC's part of D is read by a lock-in. A gain under
    1/sqrt(2) at a tenth of the update rate puts the bandwidth below it.
    The tracking gear is compared with its linearized loop. The acquisition
    gear is compared with the bang-bang run behind the model's bandwidth
    figure, which carries a quarter code on every word of one or three
    ones.
    The logic clears that remainder on a balanced word, so near zero error it
    moves less than the model, and only a gain above the model's fails.
    """
    for gear, registers, ratios, tolerance in (
            ("tracking", None, (0.1, 0.02), 0.15),
            ("acquisition", {5: gear_word(reversals=0)}, (0.1, 0.05), 0.3)):
        await bench.reset(2.0e9, "tt")
        if registers:
            await bench.write(5, registers[5])
        band, code = bench.zero_error_codes()
        await bench.preset(band, code, start_tracking=int(gear == "tracking"))
        await bench.cycles(200)
        wanted = TRACK if gear == "tracking" else ACQUIRE
        for ratio in ratios:
            measured, expected, k = await gear_response(bench, gear, registers, ratio, 12)
            problems = []
            if bench.state != wanted:
                problems.append(f"left the gear (state {bench.state})")
            if gear == "tracking" and abs(measured - expected) > tolerance:
                problems.append(f"more than {tolerance} from the linearized loop")
            if gear == "acquisition" and measured > expected + tolerance:
                problems.append(f"more than {tolerance} above the model's bang-bang gear")
            if ratio == 0.1 and measured >= HALF_POWER:
                problems.append("bandwidth above a tenth of the update rate")
            reference = "linearized" if gear == "tracking" else "bang-bang model"
            results.check(f"{gear}_response_{ratio}", not problems,
                          f"|H| {measured:.3f} measured, {expected:.3f} {reference} (K {k:.3f}) "
                          + "; ".join(problems))

    # Time the half-way point of a 2 ps step in the tracking gear
    await bench.reset(2.0e9)
    cycles = await bench.lock_at(1500)
    if cycles is None:
        results.check("tracking_step_response", False, "no lock")
    else:
        bench.drift = 2.0 * PS
        start_error = None
        updates = None
        for count in range(400):
            await bench.cycles(1)
            if start_error is None:
                start_error = bench.error
            if abs(bench.error) < abs(start_error) / 2:
                updates = count / 4
                break
        k_dac = bench.line.dac_gain(bench.band, float(bench.dac))
        weights, _, codes = loop_gain.gear("tracking")
        expected = loop_gain.loop_gain(weights.sum(), codes, k_dac, bench.tau_v)
        if updates:
            k = 1 - 0.5 ** (1 / max(updates, 1e-9))
            passed = 0.5 * expected < k < 2 * expected and k <= 0.3
        else:
            k, passed = float("nan"), False
        results.check("tracking_step_response", passed,
                      f"K {k:.3f} an update from the half-way time, {expected:.3f} expected")

    # A 40 ps step lands in acquisition, whose saturated words move the DAC by its full step
    bench.drift = 42.0 * PS
    await bench.until(lambda: bench.state == ACQUIRE, 100)
    first = bench.dac
    await bench.cycles(10)
    slew = (bench.dac - first) / 10
    step = logic_model.acquisition_step()
    results.check("acquisition_slew", bench.state == ACQUIRE and abs(abs(slew) - step) < 0.5,
                  f"{slew:.1f} codes a cycle, {step} expected")


async def window_case(bench, results, monitors):
    """A frequency ramp that holds the tracking error between tau_v / 2 and tau_v must not lock.

    The ramp runs from the cold start, because lock, once set, is kept for
    errors inside the linear range.
    """
    await bench.reset(2.0e9)
    band, code = bench.zero_error_codes()
    weights, _, codes = loop_gain.gear("tracking")
    k = loop_gain.loop_gain(weights.sum(), codes, bench.line.dac_gain(band, float(code)), bench.tau_v)
    lag = 0.75 * bench.tau_v
    bench.frequency_ramp = -lag * k / 16
    locked = 0
    errors = []
    for count in range(800):
        await bench.cycles(1)
        locked += bench.lock
        if count >= 400:
            errors.append(abs(bench.error))
    bench.frequency_ramp = 0.0
    mean = sum(errors) / len(errors)
    inside = bench.tau_v / 2 < mean < bench.tau_v
    results.check("ramp_outside_window", inside and locked == 0,
                  f"mean error {mean / PS:.2f} ps, lock high {locked} of 800 cycles")


async def write_word_case(bench, results, monitors):
    """DAC 63/64 and band 7/8 writes from an unrelated pclk, watching the clk4 copy and the outputs."""
    await bench.reset(2.0e9)
    torn = []
    seen = set()
    watching = True

    async def watch():
        allowed = {0: {7, 8}, 1: {63, 64}}
        while watching:
            await RisingEdge(bench.dut.clk4)
            await Timer(2, "ps")
            for address, values in allowed.items():
                word = int(bench.dut.registers.config_word[address].value)
                seen.add((address, word))
                if word not in values and len(torn) < 10:
                    torn.append(f"address {address} word {word} at {cocotb.utils.get_sim_time('ns'):.1f} ns")

    await bench.write(0, 7)
    await bench.write(1, 63)
    await bench.cycles(20)
    task = cocotb.start_soon(watch())
    loads = monitors.loads
    for count in range(40):
        await bench.write(0, 8 if count % 2 == 0 else 7)
        await bench.write(1, 64 if count % 2 == 0 else 63)
        await Timer(bench.random.randrange(1, 4000), "ps")
    await bench.cycles(20)
    watching = False
    await bench.cycles(2)
    task.cancel()

    # Presets across the same boundaries must reach the outputs whole
    for count in range(8):
        band, code = (8, 64) if count % 2 == 0 else (7, 63)
        await bench.preset(band, code)
        if await bench.until(lambda: bench.state != CHANGE, 20) is None:
            torn.append(f"preset {band}/{code} still in the band change after 20 cycles")
        elif (bench.band, bench.dac) != (band, code) and len(torn) < 10:
            torn.append(f"preset {band}/{code} reached the outputs as {bench.band}/{bench.dac}")
    if len(seen) < 4:
        torn.append(f"only {sorted(seen)} seen on the clk4 side")
    results.check("writes_per_bit_delay", not torn,
                  f"{monitors.loads - loads} words handed over; " + "; ".join(torn))


async def reach(bench, state):
    """Reset and drive the loop into a state; False if it never gets there."""
    frequency = 2.0e9
    if state == FAIL:
        bench.configure(2.0e9, "tt")
        frequency = 1 / (1.3 * bench.extremes[1])
    if state == SETTLE:
        frequency = 1.6e9
    await bench.reset(frequency)
    if state == SETTLE:
        # Reset again and let the register port leave reset, three pclk cycles
        bench.dut.rst_n.value = 0
        await Timer(3000, "ps")
        bench.dut.rst_n.value = 1
        for _ in range(3):
            await RisingEdge(bench.dut.pclk)
        return bench.state == SETTLE
    if state == IDLE:
        await bench.write(7, bench.control(go=0))
    elif state == CHANGE:
        await bench.write(0, 4)
        await bench.write(1, 100)
        await bench.write(7, bench.control(preset=1))
    elif state == SEARCH:
        await bench.write(7, bench.control())
    elif state == STANDBY:
        await bench.lock_at(1500)
        bench.stby = 1
        found = await bench.until(lambda: bench.state == STANDBY, 20)
        bench.stby = 0
        return found is not None
    if state == LOCKED:
        return await bench.lock_at(1500) is not None
    return await bench.until(lambda: bench.state == state, 1500) is not None


STATES = {"settle": SETTLE, "search": SEARCH, "change": CHANGE, "acquire": ACQUIRE,
          "track": TRACK, "locked": LOCKED, "standby": STANDBY, "idle": IDLE, "fail": FAIL}


async def read_register(bench, address):
    bench.dut.reg_addr.value = address
    await Timer(10, "ps")
    return int(bench.dut.reg_rdata.value)


async def writes_in_every_state(bench, results, monitors):
    for name, state in STATES.items():
        if not await reach(bench, state):
            results.check(f"write_in_{name}", False, "state not reached")
            continue
        await bench.write(2, 11)
        await bench.write(7, bench.control())
        if state == FAIL:
            bench.configure(2.0e9, "tt")
        restarted = await bench.until(lambda: bench.state == SEARCH, 100)
        cycles = await bench.lock_at(1500) if restarted is not None else None
        readback = await read_register(bench, 2)
        passed = cycles is not None and readback == 11 and abs(bench.error) < bench.tau_v / 2
        results.check(f"write_in_{name}", passed,
                      f"lock after {cycles} cycles, readback {readback}, state {bench.state} "
                      f"calfail {bench.calfail} error {bench.error / PS:.1f} ps")


async def standby_in_every_state(bench, results, monitors):
    for clock_name in ("running", "stopped"):
        for name, state in STATES.items():
            case = f"standby_in_{name}_clk_{clock_name}"
            if not await reach(bench, state):
                results.check(case, False, "state not reached")
                continue
            problems = []

            # Raise stby at a random point of the cycle
            bench.sync_stby = False
            await Timer(bench.random.randrange(1, round(4 * bench.period / PS)), "ps")
            bench.dut.stby.value = 1
            await Timer(1, "ps")
            if bench.read("ph_en") or bench.read("lock"):
                problems.append("outputs or lock not gated at once")
            if clock_name == "stopped":
                await bench.cycles(1)
                bench.running = False
                await Timer(20000, "ps")
                if bench.read("ph_en") or bench.read("lock"):
                    problems.append("outputs or lock on with clk4 stopped")
                await Timer(20000, "ps")
                bench.dut.stby.value = 0
                await Timer(20000, "ps")
                bench.running = True
            else:
                await bench.cycles(4)
                if bench.read("tail_en"):
                    problems.append("tails on 4 cycles after stby")
                kept = (bench.band, bench.dac)
                await bench.cycles(30)
                if (bench.band, bench.dac) != kept:
                    problems.append("codes moved in standby")
                if bench.read("ph_en") or bench.read("lock"):
                    problems.append("outputs or lock on in standby")
                bench.dut.stby.value = 0
            bench.sync_stby = True

            # Leave standby: the loop relocks, or stays failed or idle
            if state == FAIL:
                await bench.cycles(100)
                if not bench.calfail:
                    problems.append("calfail lost in standby")
            elif state == IDLE:
                await bench.cycles(100)
                if bench.state != IDLE or not bench.read("ph_en"):
                    problems.append(f"state {bench.state} after wake from idle")
            else:
                cycles = await bench.lock_at(1500)
                if cycles is None or abs(bench.error) >= bench.tau_v / 2:
                    problems.append(f"no relock ({cycles} cycles)")
            results.check(case, not problems, "; ".join(problems))


async def harmonic_cases(bench, results, monitors):
    """Presets at every band and the DAC's ends and middle, at each corner and input, in both gears,
    and bands 0 and 1 at the DAC's top with 40% and 60% duty."""
    for corner in CORNERS:
        failed = []
        runs = 0
        low, high = bench.corners[corner].input_frequency
        for frequency in (low, (low + high) / 2, high):
            presets = [(band, code, tracking, 0.5) for band in range(16) for code in (0, 128, 255)
                       for tracking in (0, 1)]
            presets += [(band, 255, tracking, duty) for band in (0, 1) for duty in (0.4, 0.6)
                        for tracking in (0, 1)]
            duty_now = None
            for band, code, tracking, duty in presets:
                if duty != duty_now:
                    await bench.reset(frequency, corner, duty=duty)
                    duty_now = duty
                runs += 1
                await bench.preset(band, code, tracking)
                held = 0
                for _ in range(1500):
                    await bench.cycles(1)
                    held = held + 1 if bench.lock else 0
                    if held >= HOLD_CYCLES or bench.calfail:
                        break
                harmonic = held >= HOLD_CYCLES and abs(bench.error) > bench.period / 4
                results.harmonic_locks += int(harmonic)
                if harmonic or held < HOLD_CYCLES:
                    failed.append(f"{frequency / 1e9:.1f}GHz band {band} DAC {code} tracking {tracking} "
                                  f"duty {duty} held {held} calfail {bench.calfail} "
                                  f"error {bench.error / PS:.1f} ps")
        results.check(f"harmonic_presets_{corner}", not failed,
                      f"{runs} presets; " + "; ".join(failed[:5]))


async def monitor_cases(bench, results, monitors):
    """The figures of the monitors that ran through every case before this one."""
    results.reset_unknown_outputs += monitors.unknown_bits
    results.check("unknown_outputs_after_reset", monitors.unknown_bits == 0,
                  f"{monitors.unknown_bits} unknown bits; " + "; ".join(monitors.unknown))
    results.check("codes_move_only_gated", not monitors.ungated, "; ".join(monitors.ungated))
    results.check("crossing_with_per_bit_delay", not monitors.torn and monitors.loads >= 20,
                  f"{monitors.loads} words loaded; " + "; ".join(monitors.torn))


CASES = [reset_case, mirror_case, cold_lock_cases, out_of_range_cases, zero_error_cases,
         relock_cases, dac_end_relock_cases, recentred_relock_cases, gain_cases, response_cases,
         window_case, write_word_case, writes_in_every_state, standby_in_every_state, harmonic_cases,
         monitor_cases]


@cocotb.test()
async def logic_bench(dut):
    corners = corner_params(params_folder())
    bench = Bench(dut, corners)
    results = Results()
    dut.clk4.value = 0
    dut.reg_we.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.dsm.value = 0
    dut.s2.value = 0
    dut.s4.value = 0
    dut.s6.value = 0
    dut.stby.value = 0
    dut.rst_n.value = 1
    monitors = Monitors(bench)
    monitors.start()
    cocotb.start_soon(pclk(dut))
    cocotb.start_soon(bench.clock())

    selected = os.environ.get("LOGIC_BENCH_CASES")
    for case in CASES:
        if selected and case.__name__ not in selected.split(",") and case is not monitor_cases:
            continue
        cocotb.log.info(f"case group {case.__name__}")
        try:
            await case(bench, results, monitors)
        except Exception as error:
            results.check(case.__name__, False, f"raised {type(error).__name__}: {error}")
        results.groups.append(case.__name__)

    summary = dict(cases=results.cases, failures=results.failures, groups=results.groups,
                   calfail_cases=results.calfail_cases, harmonic_locks=results.harmonic_locks,
                   reset_unknown_outputs=results.reset_unknown_outputs)
    with open(os.environ["LOGIC_BENCH_RESULTS"], "w") as handle:
        json.dump(summary, handle, indent=1)


async def pclk(dut):
    while True:
        dut.pclk.value = 1
        await Timer(PCLK_PS // 2, "ps")
        dut.pclk.value = 0
        await Timer(PCLK_PS - PCLK_PS // 2, "ps")

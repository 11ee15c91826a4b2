"""Logic cases closed around the phase-domain model"""
import itertools
import json
import math
import os
import random
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent.parent))

import cocotb
from cocotb.triggers import RisingEdge, Timer

from model import logic as logic_model
from model.deserializer import Deserializer
from model.detector import Detector
from model.line import Line, LineState
from model.params import BlockParams
from model.samplers import pattern

PS = 1e-12
SEED = 20261220

# Bench line: D = D_BASE + band * BAND_PS + (255 - code) * dac_gain, from 350 to
# 957.5 ps at 0.5 ps a code, so the top bands pass 2T at 2.4 GHz
D_BASE = 350 * PS
BAND_PS = 32 * PS
NOMINAL_DAC_GAIN = 0.5 * PS
NOMINAL_TAU_V = 4 * PS
DAC_LAG = 0.2e-9
PCLK_PS = 7349

IDLE, SETTLE, SEARCH, CHANGE, ACQUIRE, TRACK, STANDBY, FAIL = range(8)
OUTPUTS = ("band", "dac", "pia_es", "pia_os", "pia_w", "pib_es", "pib_os", "pib_w", "ph_en",
           "pia_en", "pib_en", "det_rst", "lock", "calfail", "tail_en", "reg_rdata")


def bench_params(dac_gain=NOMINAL_DAC_GAIN, tau_v=NOMINAL_TAU_V):
    points = [(band, code, D_BASE + band * BAND_PS + (255 - code) * dac_gain)
              for band in range(16) for code in (0, 128, 255)]
    return BlockParams(
        corner="bench", vdd=0.7, temperature=25.0, line_points=points, dac_gain=dac_gain,
        dac_lag=DAC_LAG, supply_sensitivity=-1.2, temperature_sensitivity=1.0e-3,
        tau_v=tau_v, detector_offset=0.0, integrator_saturation=[4 * tau_v, 16 * tau_v],
        sampler_offset=0.0, input_frequency=[1.6e9, 2.4e9])


def band_step_codes(dac_gain):
    """Band step register value (codes, a multiple of 4) that matches the bench line."""
    return 4 * round(BAND_PS / dac_gain / 4)


def control(go=1, preset=0, start_tracking=0, dac_gain=NOMINAL_DAC_GAIN):
    return (band_step_codes(dac_gain) // 4) << 3 | start_tracking << 2 | preset << 1 | go


class Bench:
    """The RTL with the model's line, detector, deserializer and samplers around it."""

    def __init__(self, dut):
        self.dut = dut
        self.random = random.Random(SEED)
        self.running = False
        self.stby = 0
        self.sync_stby = True
        self.mirror = None
        self.mismatches = []
        self.drift = 0.0
        self.frequency_ramp = 0.0
        self.configure(2.0e9)

    def configure(self, frequency, dac_gain=NOMINAL_DAC_GAIN, tau_v=NOMINAL_TAU_V):
        self.period = 1.0 / frequency
        self.params = bench_params(dac_gain, tau_v)
        self.line = Line(self.params)
        try:
            band, dac = self.band, self.dac
        except ValueError:
            band, dac = 8, 128
        self.line_state = LineState(self.line, band, dac, self.period)
        self.detector = Detector.from_params(self.params)
        self.deserializer = Deserializer()
        self.delay = self.line_state.delay()
        self.samples = pattern(self.delay, self.period)
        self.error = self.delay - self.period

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
                self.line_state.drift = self.drift
                if not stopped:
                    self.delay = self.line_state.step(band, dac)
                self.error = self.delay - self.period
                bits.append(self.detector.step(self.paired_error(), reset=hold))
            if not stopped:
                self.samples = pattern(self.delay, self.period)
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
            if mirror is not None and mirror is self.mirror:
                mirror.step(word, s2, s4, s6, self.stby)
                self.check_mirror()
            await Timer(half - 1, "ps")
            dut.clk4.value = 0

    def check_mirror(self):
        model = self.mirror
        for name in ("band", "dac", "lock", "calfail", "state"):
            rtl = self.read(name)
            if getattr(model, name) != rtl and len(self.mismatches) < 20:
                self.mismatches.append(f"cycle {model.cycle} {name} model {getattr(model, name)} RTL {rtl}")

    def paired_error(self):
        """Time of tap 8 after the tap 0 edge that the PFD pairs it with.

        The PFD is armed on tap 4, at D / 2, and pairs tap 8 with the next
        tap 0 edge, so a line longer than 2T is compared with a later edge.
        """
        return self.delay - math.ceil(self.delay / (2 * self.period)) * self.period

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

    async def reset(self, frequency=2.0e9, dac_gain=NOMINAL_DAC_GAIN, tau_v=NOMINAL_TAU_V):
        dut = self.dut
        self.running = False
        self.stby = 0
        self.drift = 0.0
        self.frequency_ramp = 0.0
        dut.stby.value = 0
        dut.rst_n.value = 0
        dut.reg_we.value = 0
        await Timer(5000, "ps")
        dut.rst_n.value = 1
        self.configure(frequency, dac_gain, tau_v)
        self.running = True

        # Write the band step of this line and wait for it to land
        await self.write(7, control(dac_gain=dac_gain))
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
        dut = self.dut
        order = sorted(values, key=lambda _: self.random.random())
        window = PCLK_PS // 2 - 200
        times = sorted(self.random.randrange(window) for _ in order) if per_bit_delay else [0] * len(order)
        elapsed = 0
        for (name, bit, level), time in zip(order, times):
            if time > elapsed:
                await Timer(time - elapsed, "ps")
                elapsed = time
            signal = getattr(dut, name)
            if name == "reg_we":
                signal.value = level
            else:
                word = int(signal.value) if signal.value.is_resolvable else 0
                signal.value = (word & ~(1 << bit)) | level << bit

    async def lock_at(self, limit):
        """Cycles to lock, or None on calfail or after limit cycles."""
        count = await self.until(lambda: self.lock or self.calfail, limit)
        if count is None or self.calfail:
            return None
        return count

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

    def check(self, name, passed, detail=""):
        self.cases += 1
        line = f"{name}: {'pass' if passed else 'FAIL'} {detail}".rstrip()
        cocotb.log.info(line)
        if not passed:
            self.failures.append(f"{name} {detail}".rstrip())


# Cases

async def reset_case(bench, results):
    dut = bench.dut
    bench.running = False
    dut.rst_n.value = 0
    await Timer(10, "ps")
    unknown = bench.unknown_outputs()
    await Timer(5000, "ps")
    dut.rst_n.value = 1
    bench.running = True

    # Look at every output on every cycle after reset, then at every read address
    for _ in range(40):
        await bench.cycles(1)
        unknown += bench.unknown_outputs()
    for address in range(8):
        dut.reg_addr.value = address
        await Timer(10, "ps")
        unknown += bench.unknown_outputs()
    results.reset_unknown_outputs += unknown
    results.check("reset_unknown_outputs", unknown == 0, f"{unknown} unknown bits")


async def cold_lock_cases(bench, results):
    for frequency in (1.6e9, 2.0e9, 2.4e9):
        await bench.reset(frequency)
        cycles = await bench.lock_at(1500)
        error = bench.error / PS
        passed = cycles is not None and abs(bench.error) < bench.tau_v / 2
        results.check(f"cold_{frequency / 1e9:.1f}GHz", passed,
                      f"lock after {cycles} cycles, error {error:.2f} ps")


async def out_of_range_cases(bench, results):
    for name, frequency in (("below_range_1.0GHz", 1.0e9), ("below_range_0.5GHz", 0.5e9),
                            ("above_range_3.0GHz", 3.0e9)):
        await bench.reset(frequency)
        count = await bench.until(lambda: bench.calfail or bench.lock, 1500)
        raised = bool(bench.calfail) and not bench.lock
        if name.startswith("below"):
            results.calfail_cases += int(raised)
        results.check(name, raised, f"calfail {bench.calfail} lock {bench.lock} after {count} cycles")


async def harmonic_cases(bench, results):
    failed = []
    runs = 0
    for frequency in (1.6e9, 2.0e9, 2.4e9):
        await bench.reset(frequency)
        for band, code, tracking in itertools.product(range(16), (0, 128, 255), (0, 1)):
            runs += 1
            await bench.write(0, band)
            await bench.write(1, code)
            await bench.write(7, control(preset=1, start_tracking=tracking))
            await bench.until(lambda: bench.state == CHANGE, 100)
            held = 0
            for _ in range(1500):
                await bench.cycles(1)
                held = held + 1 if bench.lock else 0
                if held >= 64 or bench.calfail:
                    break
            harmonic = held >= 64 and abs(bench.error) > bench.period / 4
            results.harmonic_locks += int(harmonic)
            if harmonic or held < 64:
                failed.append(f"{frequency / 1e9:.1f}GHz band {band} DAC {code} tracking {tracking} "
                              f"held {held} calfail {bench.calfail} error {bench.error / PS:.1f} ps")
    results.check("harmonic_presets", not failed, f"{runs} presets; " + "; ".join(failed[:5]))


async def write_word_case(bench, results):
    """DAC 63/64 and band 7/8 writes, watching the clk4 copy for torn words."""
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
                    torn.append(f"address {address} word {word}")

    await bench.write(0, 7)
    await bench.write(1, 63)
    await bench.cycles(20)
    task = cocotb.start_soon(watch())
    for count in range(40):
        await bench.write(0, 8 if count % 2 == 0 else 7)
        await bench.write(1, 64 if count % 2 == 0 else 63)
        await Timer(bench.random.randrange(1, 4000), "ps")
    await bench.cycles(20)
    watching = False
    await bench.cycles(2)
    task.cancel()
    if len(seen) < 4:
        torn.append(f"only {sorted(seen)} seen on the clk4 side")
    results.check("writes_per_bit_delay", not torn, "; ".join(torn))


async def reach(bench, state, frequency=2.0e9):
    """Reset and drive the loop into a state; False if it never gets there."""
    if state == FAIL:
        frequency = 1.0e9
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
        await bench.write(7, control(go=0))
    elif state == CHANGE:
        await bench.write(0, 4)
        await bench.write(1, 100)
        await bench.write(7, control(preset=1))
    elif state == SEARCH:
        await bench.write(7, control())
    return await bench.until(lambda: bench.state == state, 1500) is not None


STATES = {"settle": SETTLE, "search": SEARCH, "change": CHANGE, "acquire": ACQUIRE,
          "track": TRACK, "idle": IDLE, "fail": FAIL}


async def writes_in_every_state(bench, results):
    for name, state in STATES.items():
        if not await reach(bench, state):
            results.check(f"write_in_{name}", False, "state not reached")
            continue
        await bench.write(2, 11)
        await bench.write(7, control())
        if state == FAIL:
            bench.configure(2.0e9)
        restarted = await bench.until(lambda: bench.state == SEARCH, 100)
        cycles = await bench.lock_at(1500) if restarted is not None else None
        readback = await read_register(bench, 2)
        passed = cycles is not None and readback == 11 and abs(bench.error) < bench.tau_v / 2
        results.check(f"write_in_{name}", passed, f"lock after {cycles} cycles, readback {readback}, "
                                                  f"state {bench.state} calfail {bench.calfail} "
                                                  f"band {bench.band} dac {bench.dac} error {bench.error / PS:.1f} ps")


async def read_register(bench, address):
    bench.dut.reg_addr.value = address
    await Timer(10, "ps")
    return int(bench.dut.reg_rdata.value)


async def standby_in_every_state(bench, results):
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


async def gain_cases(bench, results):
    """Cold lock and a held lock at the largest and smallest tracking gains."""
    for name, frequency, dac_gain, tau_v in (("ff_gains", 1.6e9, 1.0 * PS, 3 * PS),
                                             ("ss_gains", 2.4e9, 0.46 * PS, 5 * PS)):
        await bench.reset(frequency, dac_gain, tau_v)
        cycles = await bench.lock_at(1500)
        dropped = 0
        worst = 0.0
        if cycles is not None:
            for _ in range(400):
                await bench.cycles(1)
                dropped += int(not bench.lock)
                worst = max(worst, abs(bench.error))
        passed = cycles is not None and dropped == 0 and worst < tau_v / 2
        results.check(name, passed, f"lock after {cycles} cycles, lock low {dropped} of 400, "
                                    f"worst error {worst / PS:.2f} ps")


async def response_cases(bench, results):
    """Correction a tracking update and the acquisition slew."""
    await bench.reset(2.0e9)
    cycles = await bench.lock_at(1500)
    if cycles is None:
        results.check("tracking_response", False, "no lock")
        return

    # Step D by 2 ps inside the linear range and time the half-way point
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
    expected = logic_model.tracking_codes_per_count() * 128 * NOMINAL_DAC_GAIN / NOMINAL_TAU_V
    if updates:
        gain = 1 - 0.5 ** (1 / max(updates, 1e-9))
        passed = 0.5 * expected < gain < 2 * expected and gain <= 0.3
    else:
        gain, passed = float("nan"), False
    results.check("tracking_response", passed,
                  f"K {gain:.3f} a update from the half-way time, {expected:.3f} expected")

    # A 40 ps step lands in acquisition, which moves the DAC by its step every cycle
    bench.drift = 42.0 * PS
    await bench.until(lambda: bench.state == ACQUIRE, 100)
    first = bench.dac
    await bench.cycles(10)
    slew = (bench.dac - first) / 10
    step = logic_model.acquisition_step()
    results.check("acquisition_response", bench.state == ACQUIRE and abs(abs(slew) - step) < 0.5,
                  f"{slew:.1f} codes a cycle, {step} expected")


async def window_case(bench, results):
    """A frequency ramp that holds the tracking error between tau_v / 2 and tau_v must not lock.

    The ramp runs from the cold start, because lock, once set, is kept for
    errors inside the linear range.
    """
    await bench.reset(2.0e9)
    codes_per_count = logic_model.tracking_codes_per_count()
    gain = codes_per_count * 128 * NOMINAL_DAC_GAIN / NOMINAL_TAU_V
    lag = 0.75 * NOMINAL_TAU_V
    bench.frequency_ramp = -lag * gain / 16
    locked = 0
    errors = []
    for count in range(800):
        await bench.cycles(1)
        locked += bench.lock
        if count >= 400:
            errors.append(abs(bench.error))
    bench.frequency_ramp = 0.0
    mean = sum(errors) / len(errors)
    inside = NOMINAL_TAU_V / 2 < mean < NOMINAL_TAU_V
    results.check("ramp_outside_window", inside and locked == 0,
                  f"mean error {mean / PS:.2f} ps, lock high {locked} of 800 cycles")


async def relock_cases(bench, results):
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
    cycles = await bench.lock_at(10)
    lost = await bench.until(lambda: not bench.lock, 100)
    cycles = await bench.lock_at(600)
    passed = lost is not None and cycles is not None and abs(bench.error) < bench.tau_v / 2
    results.check("step_20ps_locked", passed, f"lock dropped after {lost}, back after {cycles} cycles")


async def zero_error_case(bench, results):
    await bench.reset(2.0e9)
    band = 4
    code = round(255 - (bench.period - D_BASE - band * BAND_PS) / NOMINAL_DAC_GAIN)
    await bench.write(0, band)
    await bench.write(1, code)
    await bench.write(7, control(preset=1))
    await bench.until(lambda: bench.state == CHANGE, 100)
    cycles = await bench.lock_at(600)
    results.check("preset_zero_error", cycles is not None,
                  f"band {band} DAC {code}, lock after {cycles} cycles")


async def mirror_case(bench, results):
    """The RTL and model/logic.py on the same inputs, code for code."""
    dut = bench.dut
    bench.running = False
    bench.stby = 0
    dut.rst_n.value = 0
    await Timer(5000, "ps")
    dut.rst_n.value = 1
    bench.configure(2.0e9)
    bench.running = True
    await RisingEdge(dut.registers.rst4_n)
    bench.mirror = logic_model.Logic()
    bench.mismatches = []
    await bench.lock_at(1500)
    await bench.cycles(100)
    bench.stby = 1
    await bench.cycles(30)
    bench.drift = 6 * PS
    bench.stby = 0
    await bench.lock_at(600)
    await bench.cycles(100)
    cycles = bench.mirror.cycle
    bench.mirror = None
    results.check("rtl_against_model", not bench.mismatches and cycles > 300,
                  f"{cycles} cycles; " + "; ".join(bench.mismatches[:5]))


CASES = [reset_case, mirror_case, cold_lock_cases, out_of_range_cases, zero_error_case,
         relock_cases, gain_cases, response_cases, window_case, write_word_case,
         writes_in_every_state, standby_in_every_state, harmonic_cases]


@cocotb.test()
async def logic_bench(dut):
    bench = Bench(dut)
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
    cocotb.start_soon(pclk(dut))
    cocotb.start_soon(bench.clock())

    selected = os.environ.get("LOGIC_BENCH_CASES")
    for case in CASES:
        if selected and case.__name__ not in selected.split(","):
            continue
        cocotb.log.info(f"case group {case.__name__}")
        try:
            await case(bench, results)
        except Exception as error:
            results.check(case.__name__, False, f"raised {type(error).__name__}: {error}")

    summary = dict(cases=results.cases, failures=results.failures,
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

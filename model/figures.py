"""Model figures at one corner"""
import argparse
import sys
import time

import numpy as np

from . import gain, loop
from .line import CODES, Line, LineError
from .logic import acquisition_step, tracking_codes_per_count
from .params import load

PS = 1e-12
MID_CODE = 128
END_CODES = (8, CODES - 1 - 8)
PRESET_CODES = (0, MID_CODE, CODES - 1)
COARSE_INPUTS = 33
SUPPLY_STEP = 0.02
TEMPERATURE_STEP = 10.0


class FigureError(RuntimeError):
    pass


def worst(values, what):
    """Largest of a set of figures, which must be finite and not empty."""
    values = [float(value) for value in values]
    if not values:
        raise FigureError(f"{what}: no case was run")
    if not all(np.isfinite(values)):
        raise FigureError(f"{what}: a case gave a non-finite figure")
    return max(values)


def band_step_codes(line):
    """DAC codes of one band step at mid code, rounded to the control field's units of 4."""
    steps = []
    for band in line.bands:
        if band + 1 in line.fits:
            rise = line.delay(band + 1, float(MID_CODE)) - line.delay(band, float(MID_CODE))
            steps.append(rise / line.dac_gain(band, float(MID_CODE)))
    if not steps:
        raise FigureError("two adjacent measured bands are needed for the band step")
    return int(np.clip(4 * round(float(np.median(steps)) / 4), 4, 124))


def input_periods(params):
    low, high = params.input_frequency
    return 1.0 / high, 2.0 / (low + high), 1.0 / low


def nearest_band(line, period, code):
    """Measured band whose D at a code is nearest a period."""
    return min(line.bands, key=lambda band: abs(line.delay(band, float(code)) - period))


def cold_lock_inputs(params, line, coarse_count=COARSE_INPUTS):
    """Periods of the cold-lock sweep.

    coarse_count periods spread evenly over the input range, and periods 1 ps
    apart across two band steps at mid code, from the band nearest the
    middle input.
    """
    shortest, middle, longest = input_periods(params)
    coarse = np.linspace(shortest, longest, coarse_count)
    band = nearest_band(line, middle, MID_CODE)
    other = band + 2 if band + 2 in line.fits else band - 2
    if other not in line.fits:
        raise FigureError("the fine sweep needs bands two apart")
    ends = sorted((line.delay(band, float(MID_CODE)), line.delay(other, float(MID_CODE))))
    fine = np.arange(ends[0], ends[1] + 0.5 * PS, PS)
    fine = fine[(fine >= shortest) & (fine <= longest)]
    return np.concatenate((coarse, fine))


def cold_lock_ns(params, registers=None, coarse_count=COARSE_INPUTS, line=None):
    """Worst time from reset to the lock flag over the input sweep, in ns."""
    line = line or Line(params)
    step = band_step_codes(line)
    times = [loop.cold_lock(params, period, step, registers, max_cycles=2000).time
             for period in cold_lock_inputs(params, line, coarse_count)]
    return worst(times, "cold lock") / 1e-9


def relock_cases(params, line):
    """(period, band, code) locked near each DAC end for the lowest, middle and highest input."""
    shortest, longest = input_periods(params)[0], input_periods(params)[2]
    cases = []
    for target in input_periods(params):
        for code in END_CODES:
            band = nearest_band(line, target, code)
            period = line.delay(band, float(code))
            if shortest <= period <= longest:
                cases.append((period, band, code))
    if not cases:
        raise FigureError("no band reaches the input range near a DAC end")
    return cases


def relock_ns(params, registers=None, line=None):
    """Worst relock time after a 2% supply or 10 C step, in ns, from codes near both DAC ends."""
    line = line or Line(params)
    step = band_step_codes(line)
    shifts = [dict(supply_change=sign * SUPPLY_STEP * params.vdd) for sign in (1, -1)]
    shifts += [dict(temperature_change=sign * TEMPERATURE_STEP) for sign in (1, -1)]
    times = []
    for period, band, code in relock_cases(params, line):
        for shift in shifts:
            times.append(loop.relock(params, period, band, code, band_step=step,
                                     registers=registers, **shift).time)
    return worst(times, "relock") / 1e-9


def harmonic_locks(params, registers=None, line=None):
    """Presets that end locked more than T/4 away: every band at the DAC's ends and middle,
    at the lowest, middle and highest input."""
    line = line or Line(params)
    step = band_step_codes(line)
    count = 0
    for period in input_periods(params):
        for band in line.bands:
            for code in PRESET_CODES:
                run = loop.preset_run(params, period, band, code, band_step=step, registers=registers)
                count += run.harmonic
    return count


def gear_settings(registers=None):
    """DAC codes a count of the tracking gear, and the acquisition step, as the logic reads them."""
    return tracking_codes_per_count(registers), acquisition_step(registers)


def largest_dac_gain(params, line):
    """Largest DAC gain of the measured step and of every band that reaches the input range."""
    shortest, _, longest = input_periods(params)
    codes = np.arange(CODES, dtype=float)
    gains = [params.dac_gain]
    for band in line.bands:
        delays = line.delay(band, codes)
        reach = (delays >= shortest) & (delays <= longest)
        if reach.any():
            gains.append(float(line.dac_gain(band, codes[reach]).max()))
    return worst(gains, "DAC gain")


def bandwidth_ratios(params, registers=None, line=None):
    """Bandwidth over update rate of each gear at the lowest, middle and highest input.

    Every case takes the largest DAC gain, and the lag in input cycles
    changes with the period.
    """
    line = line or Line(params)
    dac_gain = largest_dac_gain(params, line)
    ratios = {}
    for name in ("acquisition", "tracking"):
        for period in input_periods(params):
            ratios[name, period] = gain.gear_bandwidth(name, dac_gain, params.tau_v, period,
                                                       params.dac_lag, registers,
                                                       kick=params.dac_kick,
                                                       detector_weights=params.detector_weights)[0]
    return ratios


def bandwidth_ratio(params, registers=None, line=None):
    """Largest closed-loop bandwidth of either gear over its update rate."""
    return worst(bandwidth_ratios(params, registers, line).values(), "bandwidth ratio")


def vernier_step_ps(params, registers=None, line=None):
    """The DTC step tau_v in ps, as measured."""
    return params.tau_v / PS


FIGURES = {
    "vernier_step_ps": vernier_step_ps,
    "bandwidth_ratio": bandwidth_ratio,
    "relock_ns": relock_ns,
    "cold_lock_ns": cold_lock_ns,
    "harmonic_locks": harmonic_locks,
}


def all_figures(params, registers=None, report=None):
    """Every model figure at the corner.

    report(name, value, seconds) is called as each figure is done, with value
    None where it could not be computed. Every figure is tried, and a
    FigureError naming the failures is raised at the end if any failed.
    """
    line = Line(params)
    values = {}
    failures = {}
    for name, function in FIGURES.items():
        start = time.perf_counter()
        try:
            values[name] = function(params, registers=registers, line=line)
        except (ValueError, RuntimeError) as error:
            failures[name] = f"{type(error).__name__}: {error}"
        if report:
            report(name, values.get(name), time.perf_counter() - start)
    if failures:
        raise FigureError("; ".join(f"{name}: {why}" for name, why in failures.items()))
    return values


def main(argv=None):
    parser = argparse.ArgumentParser(description="model figures from a parameter file")
    parser.add_argument("params", help="JSON parameter file")
    args = parser.parse_args(argv)
    params = load(args.params)
    print(f"model figures at {params.corner}", file=sys.stderr, flush=True)

    def report(name, value, seconds):
        if value is None:
            print(f"  {name} could not be computed ({seconds:.1f} s)", file=sys.stderr, flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
            print(f"  {name} took {seconds:.1f} s", file=sys.stderr, flush=True)

    try:
        all_figures(params, report=report)
    except FigureError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Model figures at one corner"""
import argparse
import sys
import time
from dataclasses import dataclass

import numpy as np

from . import gain, loop
from .line import CODES, Line, LineError
from .logic import acquisition_fraction, acquisition_step, recentred_codes, tracking_codes_per_count
from .params import load

PS = 1e-12
MID_CODE = 128
END_SPAN = 16
RELOCK_CODES = tuple(range(END_SPAN + 1)) + (MID_CODE,) + tuple(range(CODES - 1 - END_SPAN, CODES))
PRESET_CODES = (0, MID_CODE, CODES - 1)
COARSE_INPUTS = 33
SUPPLY_STEP = 0.02
TEMPERATURE_STEP = 10.0
BAND_STEP_FIELD = (4, 124)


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
    """DAC codes of one band step at mid code, rounded to the control field's units of 4.

    A step outside the field's range of 4 to 124 codes fails.
    """
    steps = []
    for band in line.bands:
        if band + 1 in line.fits:
            rise = line.delay(band + 1, float(MID_CODE)) - line.delay(band, float(MID_CODE))
            steps.append(rise / line.dac_gain(band, float(MID_CODE)))
    if not steps:
        raise FigureError("two adjacent measured bands are needed for the band step")
    step = 4 * round(float(np.median(steps)) / 4)
    if not BAND_STEP_FIELD[0] <= step <= BAND_STEP_FIELD[1]:
        raise FigureError(f"a band step of {float(np.median(steps)):.1f} codes lies outside the field's "
                          f"{BAND_STEP_FIELD[0]} to {BAND_STEP_FIELD[1]}")
    return int(step)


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
    """(period, band, code) locked at each of RELOCK_CODES for the lowest, middle and highest input.

    For each input and code the period is D at that code in the band nearest
    the input among those whose D there lies inside the input range. A band
    and code that two inputs share is run once.
    """
    shortest, _, longest = input_periods(params)
    cases = []
    for target in input_periods(params):
        for code in RELOCK_CODES:
            reach = [band for band in line.bands if shortest <= line.delay(band, float(code)) <= longest]
            if not reach:
                continue
            band = min(reach, key=lambda band: abs(line.delay(band, float(code)) - target))
            case = (line.delay(band, float(code)), band, code)
            if case not in cases:
                cases.append(case)
    if not cases:
        raise FigureError("no band reaches the input range at a relock code")
    return cases


def standby_moves(line, cases, band_step):
    """(band, code, moved band, moved code, change of D in s) of each case that standby moves.

    cases are (period, band, code) as relock_cases gives them. The move takes a
    code within 16 of a DAC end to the neighbouring band at the code one band
    step inwards, which lies at equal delay only where the bands are spaced by
    exactly that step.
    """
    moves = []
    for _, band, code in cases:
        moved_band, moved_code = recentred_codes(band, code, band_step)
        if (moved_band, moved_code) != (band, code):
            change = line.delay(moved_band, float(moved_code)) - line.delay(band, float(code))
            moves.append((band, code, moved_band, moved_code, change))
    return moves


def relock_shifts(params):
    """(name, loop.relock arguments) of the 2% supply and 10 C steps, each either way."""
    shifts = [(f"supply {sign * 100 * SUPPLY_STEP:+.0f}%",
               dict(supply_change=sign * SUPPLY_STEP * params.vdd)) for sign in (1, -1)]
    shifts += [(f"{sign * TEMPERATURE_STEP:+.0f} C", dict(temperature_change=sign * TEMPERATURE_STEP))
               for sign in (1, -1)]
    return shifts


@dataclass
class RelockCase:
    time: float
    period: float
    band: int
    code: int
    shift: str
    retained_band: int
    retained_dac: int
    final_band: int
    final_dac: int

    def text(self):
        return (f"{self.time / 1e-9:.2f} ns from band {self.band}, DAC {self.code} (retained "
                f"{self.retained_band}/{self.retained_dac}) at {1e-6 / self.period:.1f} MHz after a "
                f"{self.shift} step, ending at band {self.final_band}, DAC {self.final_dac}")


def relock_worst(params, registers=None, line=None):
    """The longest relock over relock_cases and relock_shifts."""
    line = line or Line(params)
    step = band_step_codes(line)
    runs = []
    for period, band, code in relock_cases(params, line):
        for name, shift in relock_shifts(params):
            result = loop.relock(params, period, band, code, band_step=step, registers=registers, **shift)
            runs.append(RelockCase(result.time, period, band, code, name, result.retained_band,
                                   result.retained_dac, result.band, result.dac))
    longest = worst([run.time for run in runs], "relock")
    return next(run for run in runs if run.time == longest)


def relock_ns(params, registers=None, line=None):
    """Worst relock time of relock_worst in ns."""
    return relock_worst(params, registers, line).time / 1e-9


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


def largest_dac_gain(params, line, bands=None):
    """Largest DAC gain of the measured step and of every band that reaches the input range,
    or of those among the given bands."""
    shortest, _, longest = input_periods(params)
    codes = np.arange(CODES, dtype=float)
    gains = [params.dac_gain]
    for band in line.bands:
        if bands is not None and band not in bands:
            continue
        delays = line.delay(band, codes)
        reach = (delays >= shortest) & (delays <= longest)
        if reach.any():
            gains.append(float(line.dac_gain(band, codes[reach]).max()))
    return worst(gains, "DAC gain")


def acquisition_groups(line):
    """Measured bands grouped by the fraction of a code of an acquisition word, smallest first."""
    groups = {}
    for band in line.bands:
        groups.setdefault(acquisition_fraction(band), []).append(band)
    return [tuple(groups[fraction]) for fraction in sorted(groups)]


def bandwidth_ratios(params, registers=None, line=None):
    """Bandwidth over update rate of each gear at the lowest, middle and highest input.

    The tracking gear takes the largest DAC gain. The acquisition gear takes
    the worst of its band groups, each at the largest DAC gain of its own
    bands. The measured DAC step counts in every group, and the lag in input
    cycles changes with the period.
    """
    line = line or Line(params)
    settings = dict(kick=params.dac_kick, detector_weights=params.detector_weights)
    tracking_gain = largest_dac_gain(params, line)
    ratios = {}
    for period in input_periods(params):
        values = [gain.gear_bandwidth("acquisition", largest_dac_gain(params, line, bands), params.tau_v,
                                      period, params.dac_lag, registers, band=bands[0], **settings)[0]
                  for bands in acquisition_groups(line)]
        ratios["acquisition", period] = worst(values, "acquisition bandwidth")
    for period in input_periods(params):
        ratios["tracking", period] = gain.gear_bandwidth("tracking", tracking_gain, params.tau_v, period,
                                                         params.dac_lag, registers, **settings)[0]
    return ratios


def gear_gains(params, registers=None, line=None):
    """Linearized K of each gear where it is largest, and the saturated tracking step.

    K = N g k_dac / (2 tau_v) at the largest DAC gain of the bands that share a
    gear setting. Returns a dict: acquisition holds (bands, codes a count, DAC
    gain, K) for each band group, tracking holds (DAC gain, K), and
    saturated_step is the acquisition step in seconds at the largest DAC gain.
    """
    line = line or Line(params)
    acquisition = []
    for bands in acquisition_groups(line):
        weights, _, codes = gain.gear("acquisition", registers, bands[0])
        dac_gain = largest_dac_gain(params, line, bands)
        acquisition.append((bands, codes, dac_gain,
                            gain.loop_gain(weights.sum(), codes, dac_gain, params.tau_v)))
    weights, _, codes = gain.gear("tracking", registers)
    dac_gain = largest_dac_gain(params, line)
    return dict(acquisition=acquisition,
                tracking=(dac_gain, gain.loop_gain(weights.sum(), codes, dac_gain, params.tau_v)),
                saturated_step=acquisition_step(registers) * dac_gain)


def gear_gain_lines(params, registers=None, line=None):
    """gear_gains as lines of text."""
    gains = gear_gains(params, registers, line)
    lines = [f"acquisition gear, bands {bands[0]} to {bands[-1]} ({codes:g} code a word of one or "
             f"three ones): linearized K = {k:.3f} at {dac_gain / PS:.3f} ps a code"
             for bands, codes, dac_gain, k in gains["acquisition"]]
    dac_gain, k = gains["tracking"]
    lines.append(f"tracking gear: linearized K = {k:.3f} at the largest DAC gain, {dac_gain / PS:.3f} ps "
                 f"a code (at most 0.3)")
    lines.append(f"saturated tracking step: {acquisition_step(registers)} codes, "
                 f"{gains['saturated_step'] / PS:.2f} ps at the largest DAC gain, against tau_v "
                 f"{params.tau_v / PS:.2f} ps")
    return lines


def bandwidth_ratio(params, registers=None, line=None):
    """Largest closed-loop bandwidth of either gear over its update rate."""
    return worst(bandwidth_ratios(params, registers, line).values(), "bandwidth ratio")


def vernier_step_ps(params, registers=None, line=None):
    """The DTC deck's step tau_a - tau_b in ps, as measured."""
    return params.vernier_step / PS


FIGURES = {
    "vernier_step_ps": vernier_step_ps,
    "bandwidth_ratio": bandwidth_ratio,
    "relock_ns": relock_ns,
    "cold_lock_ns": cold_lock_ns,
    "harmonic_locks": harmonic_locks,
}


def all_figures(params, registers=None, report=None, note=None):
    """Every model figure at the corner.

    report(name, value, seconds) is called as each figure is done, with value
    None where it could not be computed. note(name, text), if given, takes the
    relock figure's worst case. Every figure is tried, and a FigureError naming
    the failures is raised at the end if any failed.
    """
    line = Line(params)
    values = {}
    failures = {}
    for name, function in FIGURES.items():
        start = time.perf_counter()
        try:
            if function is relock_ns and note:
                case = relock_worst(params, registers, line)
                values[name] = case.time / 1e-9
                note(name, case.text())
            else:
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
    parser.add_argument("--lose-reset-decision", action="store_true",
                        help="take the decision just after each clk4 edge that raises det_rst as lost "
                             "to the reset (loop.Handover)")
    args = parser.parse_args(argv)
    params = load(args.params)
    loop.Handover.lose_at_reset = args.lose_reset_decision
    kept = "lost to" if args.lose_reset_decision else "kept through"
    print(f"model figures at {params.corner}, the decision after a det_rst edge {kept} the reset",
          file=sys.stderr, flush=True)
    for text in gear_gain_lines(params):
        print(f"  {text}", file=sys.stderr, flush=True)

    # Show how far off equal delay the standby move lands
    try:
        line = Line(params)
        step = band_step_codes(line)
        changes = [move[4] for move in standby_moves(line, relock_cases(params, line), step)]
        if changes:
            print(f"  standby move over {len(changes)} relock cases (band step {step} codes): D changes by "
                  f"{min(changes) / PS:+.1f} to {max(changes) / PS:+.1f} ps", file=sys.stderr, flush=True)
    except (ValueError, RuntimeError) as error:
        print(f"  standby move not shown: {error}", file=sys.stderr, flush=True)

    def report(name, value, seconds):
        if value is None:
            print(f"  {name} could not be computed ({seconds:.1f} s)", file=sys.stderr, flush=True)
        else:
            print(f"{name} = {value:.6g}", flush=True)
            print(f"  {name} took {seconds:.1f} s", file=sys.stderr, flush=True)

    def note(name, text):
        print(f"  {name} worst case: {text}", file=sys.stderr, flush=True)

    try:
        all_figures(params, report=report, note=note)
    except FigureError as error:
        print(f"FAIL: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

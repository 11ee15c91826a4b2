"""Model against a closed-loop run"""
import numpy as np

from model.compare import step_error_pct
from model.logic import ACQUIRE, TRACK
from model.loop import Loop, preset_registers

from .measure import MeasureError, window_means

# One tracking update: averages the acquisition gear's one-code dither out of both records
WINDOW_CYCLES = 16


def model_errors(params, period, band, preset, span, tracking=False, lock_count=4, gear=None):
    """The model's D - T every input cycle from its first clk4 cycle at the preset codes.

    gear is a gear register word, or None for its reset value. Returns (times from that
    cycle, errors, input cycles to lock or None).
    """
    written = {4: lock_count}
    if gear is not None:
        written[5] = gear
    registers = preset_registers(band, preset, tracking, registers=written)
    loop = Loop(params, period, registers)
    wanted = TRACK if tracking else ACQUIRE
    while loop.logic.state != wanted:
        if loop.cycle > 200:
            raise MeasureError("the model did not reach its start gear in 200 clk4 cycles")
        loop.step()
    errors, lock_cycle = [], None
    while len(errors) * period < span:
        loop.step()
        errors += loop.errors
        if lock_cycle is None and loop.logic.lock:
            lock_cycle = len(errors)
    times = (np.arange(len(errors)) + 1) * period
    return times, np.array(errors), lock_cycle


def model_error_pct(run_times, run_errors, model_times, model_errors_, period):
    """100 max |e_model - e_run| / |e_0| over 16-cycle window means.

    Both records run from the first cycle at the preset codes. e_0 is the run's
    mean error over its first four cycles.
    """
    run_errors = np.asarray(run_errors, dtype=float)
    if run_errors.size < 4:
        raise MeasureError("the run holds fewer than four cycles")
    window = WINDOW_CYCLES * period
    run_centres, run_means = window_means(run_times, run_errors, 0.0, window)
    model_centres, model_means = window_means(model_times, model_errors_, 0.0, window)
    step = float(np.mean(run_errors[:4]))
    return step_error_pct(run_centres, run_means, model_centres, model_means, step), \
        (run_centres, run_means, model_centres, model_means, step)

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


# Words compared from the first tracking update after the small step (four updates)
COMPARED_WORDS = 16
# clk4 words from one tracking update to the next
UPDATE_WORDS = 4


def model_step_codes(params, period, band, preset, step, words, hold_words, lock_count=4, gear=None,
                     max_words=600):
    """DAC codes of the model around a D step taken once lock has been held.

    The model starts in the acquisition gear from the preset codes, locks, and holds lock
    for hold_words clk4 words; D then moves by step (LineState.move) and the model runs
    on for `words` words. Returns the code at the step, the code after each word from
    there, and the index of the first word that ended in a tracking update.
    """
    written = {4: lock_count}
    if gear is not None:
        written[5] = gear
    loop = Loop(params, period, preset_registers(band, preset, False, registers=written))
    held = 0
    while held <= hold_words:
        if loop.cycle >= max_words:
            raise MeasureError(f"the model did not hold lock for {hold_words} words "
                               f"within {max_words} clk4 words")
        loop.step()
        held = held + 1 if loop.logic.lock else 0
    before = loop.logic.dac
    loop.line_state.move(drift=step)
    codes, update = [], None
    for index in range(words):
        # an update is made on the word that the tracking phase leaves at 3
        updating = loop.logic.state == TRACK and loop.logic.track_phase == UPDATE_WORDS - 1
        loop.step()
        codes.append(loop.logic.dac)
        if update is None and updating:
            update = index
    if update is None:
        raise MeasureError(f"the model made no tracking update in {words} words after the step")
    return before, codes, update


def first_change(before, codes):
    """Index of the first word whose code differs from the code at the step."""
    for index, code in enumerate(codes):
        if code != before:
            return index
    raise MeasureError(f"the DAC did not move from {before} in {len(codes)} words after the step")


def run_first_update(before, codes):
    """First word after the step that ends in a tracking update, from the run's codes alone.

    The tracking gear moves the DAC only on its updates, every UPDATE_WORDS words, so the
    first word whose code changed fixes their phase.
    """
    return first_change(before, codes) % UPDATE_WORDS


def step_codes_error_pct(run_before, run_codes, model_codes, model_update, step_codes,
                         compared=COMPARED_WORDS):
    """100 max |c_model - c_run| / step_codes over `compared` words from the first update.

    Each record is the DAC code after every clk4 word from the step on. They are aligned
    at their first tracking update after the step (the run's from the phase of its code
    changes, run_first_update), and the codes are compared as they stand, so a held code
    that differs counts as well as a late or early move. step_codes is the size of the
    step of D in DAC codes at the lock code. Returns the figure and both aligned sequences.
    """
    for name, codes in (("run", run_codes), ("model", model_codes)):
        if any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255
               for code in codes):
            raise MeasureError(f"the {name} record holds a value that is not a DAC code")
    if not (np.isfinite(step_codes) and step_codes > 0):
        raise MeasureError("the step's size in codes must be a positive number")
    run_update = run_first_update(run_before, run_codes)
    run_words = list(run_codes[run_update:run_update + compared])
    model_words = list(model_codes[model_update:model_update + compared])
    for name, words in (("run", run_words), ("model", model_words)):
        if len(words) < compared:
            raise MeasureError(f"the {name} record holds {len(words)} words from its first update "
                               f"after the step, fewer than {compared}")
    difference = np.abs(np.array(run_words) - np.array(model_words))
    return float(100.0 * difference.max() / step_codes), run_words, model_words

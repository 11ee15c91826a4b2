"""Model against a closed-loop run"""
from dataclasses import dataclass

import numpy as np

from model.compare import step_error_pct
from model.logic import ACQUIRE, TRACK, Logic
from model.loop import Loop, preset_registers

from . import vcd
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


def large_step_error_pct(params, period, band, preset, run_times, run_errors, tracking=False, lock_count=4,
                         gear=None):
    """The large step: the model from the run's preset codes against the run's errors.

    run_times run from the run's first cycle at the preset codes. Returns the figure, the
    window means of model_error_pct and the model's input cycles to lock (or None).
    """
    times, errors, lock_cycle = model_errors(params, period, band, preset, run_times[-1], tracking,
                                             lock_count, gear)
    figure, means = model_error_pct(run_times, run_errors, times, errors, period)
    return figure, means, lock_cycle


# Words compared from the first tracking update after the small step (four updates)
COMPARED_WORDS = 16
# clk4 words from one tracking update to the next
UPDATE_WORDS = 4

# The logic's flops that the model's Logic carries from word to word, by their names in
# ledvern_logic, and its register fields
LOGIC_SCOPE = "ledvern_cosim.dut."
FLOPS = {"state": "state", "band": "band_q", "dac": "dac_q", "det_rst": "det_rst_q", "tail_en_q": "tail_en_q",
         "residue": "residue", "track_phase": "track_phase", "history": "history", "fill": "fill",
         "lock_progress": "lock_progress", "saturated_before": "saturated_before", "lock_q": "lock_q"}
SYNCHRONIZERS = {"s2": "s2_synchronizer", "s4": "s4_synchronizer", "s6": "s6_synchronizer"}
FIELDS = ("lock_count", "track_gain", "acq_step_log2", "reversals", "go", "preset", "start_tracking", "band_step")
HISTORY_MASK = 0xFFFFFFFF


@dataclass
class LogicState:
    """The logic after one clk4 edge, as far as it decides the loop's next words in the tracking gear.

    flops holds the sequencer's state, band, DAC, detector reset and tail enable, the
    tracking gear's residue, phase, lock count and saturation flag, the detector history
    and its fill count, the lock flag, and the (meta, q) pair of each sampler
    synchronizer; registers holds the lock count, gear and control words. The rest of
    the logic does not act in the tracking gear: the acquisition counters and the band
    search and code change fields are set on every entry to their own states, the
    presets are read only on a restart, stby is held low so its synchronizers stay at
    zero, and the interpolators drive only the output phases.
    """
    flops: dict
    registers: dict

    @classmethod
    def of(cls, logic):
        """The state of a model Logic."""
        flops = {name: int(getattr(logic, name)) for name in FLOPS}
        flops.update({name: (getattr(logic, name).meta, getattr(logic, name).q) for name in SYNCHRONIZERS})
        return cls(flops, {address: logic.config[address] for address in (4, 5, 7)})

    @classmethod
    def from_fields(cls, values):
        """The state from the logic's signal values, by their names in ledvern_logic."""
        flops = {name: values[signal] for name, signal in FLOPS.items()}
        flops.update({name: (values[f"{signal}.meta"], values[f"{signal}.q"])
                      for name, signal in SYNCHRONIZERS.items()})
        gear = values["reversals"] << 5 | values["acq_step_log2"] << 3 | values["track_gain"]
        control = (values["band_step"] >> 2) << 3 | values["start_tracking"] << 2 | values["preset"] << 1 \
            | values["go"]
        return cls(flops, {4: values["lock_count"], 5: gear, 7: control})

    def put(self, logic):
        logic.load(self.flops, self.registers)

    @property
    def state(self):
        return self.flops["state"]

    @property
    def track_phase(self):
        return self.flops["track_phase"]

    @property
    def dac(self):
        return self.flops["dac"]


def logic_signals():
    """Names in the co-simulation's VCD of every signal that LogicState reads, and of clk4."""
    names = list(FLOPS.values()) + [f"{signal}.{bit}" for signal in SYNCHRONIZERS.values()
                                    for bit in ("meta", "q")]
    return [LOGIC_SCOPE + name for name in names + list(FIELDS) + ["clk4"]]


def run_logic_states(path, release):
    """The run's logic from its VCD: clk4 edges after the release, and the states.

    states[0] is the logic in force when the detector leaves reset and states[i] the logic
    after edges[i - 1], each read just before the following edge. The logic after the
    last edge of the dump is not read, because no later edge shows that its changes were
    all written.
    """
    traces, _ = vcd.read(path, logic_signals())
    edges = traces[LOGIC_SCOPE + "clk4"].rising()
    edges = edges[edges > release]
    if edges.size < 2:
        raise MeasureError(f"{path}: fewer than two clk4 edges after the detector's release "
                           f"at {release * 1e9:.3f} ns")
    states = []
    for edge in edges:
        values = {name[len(LOGIC_SCOPE):]: traces[name].before(edge) for name in logic_signals()[:-1]}
        states.append(LogicState.from_fields(values))
    return edges[:-1], states


def step_states(path, release, step_time):
    """The run's logic states from its VCD and the index of the state after the last edge by step_time.

    The VCD must reach past the first edge after the step, so the word taken there is known.
    """
    edges, states = run_logic_states(path, release)
    at_step = int(np.searchsorted(edges, step_time, side="right"))
    if at_step == 0:
        raise MeasureError(f"{path}: no clk4 edge between the detector's release and the step "
                           f"at {step_time * 1e9:.3f} ns")
    if at_step + 1 >= len(states):
        raise MeasureError(f"{path}: the logic's record ends at {edges[-1] * 1e9:.3f} ns, before the "
                           f"first clk4 word after the step at {step_time * 1e9:.3f} ns is known")
    return edges, states, at_step


def taken_word(before, after):
    """dsm word that the logic took on the edge between two states, from its history."""
    history = after.flops["history"]
    newest = history & 15
    if ((before.flops["history"] << 4) | newest) & HISTORY_MASK != history:
        raise MeasureError("the logic's history after an edge does not follow from the one before it")
    # the history holds a word newest bit first, dsm[0] is the oldest
    return sum((newest >> (3 - bit) & 1) << bit for bit in range(4))


def updates_next(logic):
    """Whether the next clk4 edge is a tracking update (a Logic or a LogicState)."""
    return logic.state == TRACK and logic.track_phase == UPDATE_WORDS - 1


def first_update(states):
    """Index of the first word after states[0] that ends in a tracking update."""
    for index, state in enumerate(states):
        if updates_next(state):
            return index
    raise MeasureError(f"the run made no tracking update in {len(states)} words after the step")


def model_step_from_run(params, period, states, step, words):
    """DAC codes of the model after a D step, started from the run's own logic.

    states holds the run's logic in force at its detector's release and after each clk4
    edge from there to E1, the first edge after the step (the last two are after E0,
    the edge before the step, and E1). The model's line and detector run from the
    release with the run's state put into the model's logic before every edge, so that
    they see the run's codes and detector resets. After E0 the model's logic holds the
    run's state, its deserializer holds the word that the run's logic took at E1 (its
    bits were decided before the step), D moves by step (LineState.move), and the model
    runs on by itself. Returns the code after each of `words` words and the index of the
    first word that ended in a tracking update.
    """
    if len(states) < 3:
        raise MeasureError("the run's logic is needed at its release, at the step and one edge later")
    at_step, following = states[-2], states[-1]
    if at_step.state != TRACK:
        raise MeasureError(f"the run's logic was in state {at_step.state} at the step, not tracking")
    word = taken_word(at_step, following)

    # Run the line and detector from the release at the run's codes
    logic = Logic()
    states[0].put(logic)
    loop = Loop(params, period, logic=logic)
    for state in states[:-2]:
        state.put(loop.logic)
        loop.step()

    # Take the step from the run's state
    at_step.put(loop.logic)
    loop.deserializer.hold(word)
    loop.line_state.move(drift=step)
    codes, update = [], None
    for index in range(words):
        updating = updates_next(loop.logic)
        loop.step()
        codes.append(loop.logic.dac)
        if update is None and updating:
            update = index
    if update is None:
        raise MeasureError(f"the model made no tracking update in {words} words after the step")
    return codes, update


def first_change(before, codes):
    """Index of the first word whose code differs from the code at the step."""
    for index, code in enumerate(codes):
        if code != before:
            return index
    raise MeasureError(f"the DAC did not move from {before} in {len(codes)} words after the step")


def step_codes_error_pct(run_before, run_codes, run_update, model_codes, model_update, step_codes,
                         compared=COMPARED_WORDS):
    """100 max |c_model - c_run| / step_codes over `compared` words from the first update.

    Each record is the DAC code after every clk4 word from the step on, and each is aligned
    at its own first tracking update after the step. The codes are compared as they stand,
    so a held code that differs counts as well as a late or early move. The run's DAC must
    move from run_before within the compared words. step_codes is the size of the step of
    D in DAC codes at the lock code. Returns the figure and both aligned sequences.
    """
    for name, codes in (("run", run_codes), ("model", model_codes)):
        if any(isinstance(code, bool) or not isinstance(code, (int, np.integer)) or not 0 <= code <= 255
               for code in codes):
            raise MeasureError(f"the {name} record holds a value that is not a DAC code")
    if not (np.isfinite(step_codes) and step_codes > 0):
        raise MeasureError("the step's size in codes must be a positive number")
    run_words = list(run_codes[run_update:run_update + compared])
    model_words = list(model_codes[model_update:model_update + compared])
    for name, words in (("run", run_words), ("model", model_words)):
        if len(words) < compared:
            raise MeasureError(f"the {name} record holds {len(words)} words from its first update "
                               f"after the step, fewer than {compared}")
    first_change(run_before, run_codes[:run_update + compared])
    difference = np.abs(np.array(run_words) - np.array(model_words))
    return float(100.0 * difference.max() / step_codes), run_words, model_words


def small_step_error_pct(params, period, states, at_step, run_before, run_codes, step, step_codes, words):
    """The small step of the model against a run, from the run's logic at the step.

    states are the run's logic states (run_logic_states) and states[at_step] the one after
    E0, the last edge before the step. run_before is the run's code on the word from E0
    and run_codes its code after each word from the step on; they must agree with the
    states' codes. Returns the figure, both aligned sequences and both first updates.
    """
    after = states[at_step:]
    for index, code in enumerate([run_before] + list(run_codes[:len(after) - 1])):
        if after[index].dac != code:
            raise MeasureError(f"the run's DAC code {code} on word {index} from the edge before the step "
                               f"is not its logic's {after[index].dac}")
    codes, model_update = model_step_from_run(params, period, states[:at_step + 2], step, words)
    run_update = first_update(after)
    figure, run_words, model_words = step_codes_error_pct(run_before, run_codes, run_update, codes,
                                                          model_update, step_codes)
    return figure, run_words, model_words, run_update, model_update

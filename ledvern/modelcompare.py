"""Model against a closed-loop run"""
from dataclasses import dataclass

import numpy as np

from model.compare import step_error_pct
from model.deserializer import BITS
from model.logic import ACQUIRE, GAIN_SCALE, RESIDUE_HALF, TRACK, Logic
from model.loop import Loop, preset_registers

from . import vcd
from .measure import MeasureError, window_means

# One tracking update: averages the acquisition gear's one-code dither out of both records
WINDOW_CYCLES = 16

# The co-simulation wrapper hands the logic to clk4 on a falling edge, so the settling run's
# detector leaves reset half a word, two input periods, ahead of the logic's first rising edge
RELEASE_LEAD_CYCLES = 2


def model_errors(params, period, band, preset, span, tracking=False, lock_count=4, gear=None,
                 released=BITS):
    """The model's D - T every input cycle from the detector's release at the preset codes.

    gear is a gear register word, or None for its reset value. released is the number of
    input cycles of the model's first clk4 word that follow the release; the detector is held
    in reset over the ones before. Returns (times from the release, errors, input cycles to
    lock or None).
    """
    if not 1 <= released <= BITS:
        raise MeasureError(f"the release must leave 1 to {BITS} cycles of the first word, not {released}")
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

    # Release the detector inside the first word
    loop.step(held=BITS - released)
    errors = loop.errors[BITS - released:]
    lock_cycle = len(errors) if loop.logic.lock else None
    while len(errors) * period < span:
        loop.step()
        errors += loop.errors
        if lock_cycle is None and loop.logic.lock:
            lock_cycle = len(errors)
    times = (np.arange(len(errors)) + 1) * period
    return times, np.array(errors), lock_cycle


def released_cycles(run_times, period):
    """Input cycles of the run's first clk4 word that follow its detector's release.

    The word takes every tap 8 edge up to half a period past the logic's first rising edge,
    because an edge arriving that soon was launched before the code moved.
    """
    run_times = np.asarray(run_times, dtype=float)
    if run_times.ndim != 1 or not run_times.size or not np.all(np.isfinite(run_times)) or run_times[0] < 0:
        raise MeasureError("the run's tap 8 edges must be finite times from its release")
    count = int(np.count_nonzero(run_times < (RELEASE_LEAD_CYCLES + 0.5) * period))
    if not 1 <= count <= BITS:
        raise MeasureError(f"the run holds {count} tap 8 edges before its first update, not 1 to {BITS}")
    return count


def model_error_pct(run_times, run_errors, model_times, model_errors_, period):
    """100 max |e_model - e_run| / |e_0| over 16-cycle window means.

    Both records run from the detector's release at the preset codes. e_0 is the run's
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

    run_times run from the run's detector release at the preset codes, and the model is
    released as many cycles ahead of its first clk4 edge (released_cycles). Returns the
    figure, the window means of model_error_pct and the model's input cycles to lock (or
    None).
    """
    released = released_cycles(run_times, period)
    times, errors, lock_cycle = model_errors(params, period, band, preset, run_times[-1], tracking,
                                             lock_count, gear, released)
    figure, means = model_error_pct(run_times, run_errors, times, errors, period)
    return figure, means, lock_cycle


# Small step: words compared from the last clk4 edge before it, the words that give each
# record's final state (two tracking updates), and the settling band as a share of the step
STATE_WORDS = 48
FINAL_WORDS = 8
SETTLING_BAND = 0.2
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

    @property
    def filter_state(self):
        return filter_state(self.dac, self.flops["residue"])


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


def model_step_from_run(params, period, states, step, words):
    """The model's logic after a D step, started from the run's own logic.

    states holds the run's logic in force at its detector's release and after each clk4
    edge from there to E1, the first edge after the step (the last two are after E0,
    the edge before the step, and E1). The model's line and detector run from the
    release with the run's state put into the model's logic before every edge, so that
    they see the run's codes and detector resets. After E0 the model's logic holds the
    run's state, its deserializer holds the word that the run's logic took at E1 (its
    bits were decided before the step), D moves by step (LineState.move), and the model
    runs on by itself. Returns the model's logic after each of `words` words.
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
    after = []
    for _ in range(words):
        loop.step()
        after.append(LogicState.of(loop.logic))
    return after


def filter_state(dac, residue):
    """The tracking gear's whole state in codes, which the DAC code rounds.

    The residue carries the part of a code that the updates have not yet moved, and it
    starts each tracking run at RESIDUE_HALF, so the state is the code there.
    """
    return dac + (residue - RESIDUE_HALF) / GAIN_SCALE


def sample_words(states):
    """Words of a record where its filter state may move: the step's word, every word after
    a tracking update and every word where the state changed."""
    samples = [0]
    for index in range(1, len(states)):
        if updates_next(states[index - 1]) or states[index].filter_state != states[index - 1].filter_state:
            samples.append(index)
    return samples


@dataclass
class Response:
    """One record's response to the small step, with its settling time in words from the last
    clk4 edge before the step, or None where its state ends outside the band."""
    final: float
    settling_words: float
    overshoot_pct: float


def step_response(values, samples, step_codes):
    """Final state, settling time and overshoot of one filter state record (see SmallStep).

    values is the state in codes after each word from the last edge before the step (word 0),
    samples the words where it may move (sample_words) and step_codes the step's signed size.
    """
    values = np.asarray(values, dtype=float)
    if values.size < FINAL_WORDS + 1:
        raise MeasureError(f"a record of {values.size} words is too short for a final state over {FINAL_WORDS}")
    final = float(values[-FINAL_WORDS:].mean())
    samples = np.asarray(samples)
    band = SETTLING_BAND * abs(step_codes)
    distance = np.abs(values[samples] - final)
    outside = np.flatnonzero(distance > band)

    # Interpolate the last entry into the band between the samples around it
    if not outside.size:
        settling = 0.0
    elif outside[-1] == samples.size - 1:
        settling = None
    else:
        last = outside[-1]
        near, far = distance[last + 1], distance[last]
        settling = float(samples[last] + (samples[last + 1] - samples[last]) * (far - band) / (far - near))
    # Take the overshoot ahead of the final words, or a record still on its way reads half its last update
    overshoot = max(0.0, float(np.max((values[:-FINAL_WORDS] - final) * np.sign(step_codes))))
    return Response(final, settling, 100.0 * overshoot / abs(step_codes))


@dataclass
class SmallStep:
    """The small step of a model against a run on the tracking gear's filter state.

    Both records hold the state in codes after each word from the last clk4 edge before
    the step. state_pct is 100 max |s_model - s_run| / |step_codes| over them. Each
    record's final state is its mean over the last FINAL_WORDS words, its settling time
    the word from which its state stays within SETTLING_BAND of the step from that final
    state (interpolated between the words where the state moves), and its overshoot the
    furthest its state goes past the final state in the step's direction ahead of those
    last words, in percent of the step. settling_pct is their settling times' difference
    in percent of the run's, and overshoot_pct their overshoots' difference in percent of
    the step, since an overshoot near zero gives no ratio. figure is the largest of the
    three.
    """
    run: list
    model: list
    step_codes: float
    state_pct: float
    run_response: Response
    model_response: Response
    settling_pct: float
    overshoot_pct: float

    @property
    def figure(self):
        return max(self.state_pct, self.settling_pct, self.overshoot_pct)


def compare_states(run, run_samples, model, model_samples, step_codes, words=STATE_WORDS):
    """SmallStep of two filter state records over `words` words from the last edge before the step.

    run and model are the states in codes after each word from word 0, and *_samples the
    words of each where the state may move. step_codes is the step's size in codes, signed
    as the codes must move. Both states must end within the band, and the run's must
    have left it, so that each settling time is a measurement.
    """
    if not (np.isfinite(step_codes) and step_codes != 0):
        raise MeasureError("the step's size in codes must be a non-zero number")
    records = []
    for name, values, samples in (("run", run, run_samples), ("model", model, model_samples)):
        values = np.asarray(values, dtype=float)
        if values.ndim != 1 or values.size < words + 1:
            raise MeasureError(f"the {name} record holds {values.size} words from the step, "
                               f"fewer than {words + 1}")
        if not np.all(np.isfinite(values)) or np.any(values < -0.5) or np.any(values > 255.5):
            raise MeasureError(f"the {name} record holds a value that is not a filter state in codes")
        samples = [index for index in samples if index <= words]
        if not samples or samples[0] != 0 or list(samples) != sorted(set(samples)):
            raise MeasureError(f"the {name} record's sample words must start at the step and increase")
        records.append((values[:words + 1], samples))
    (run, run_samples), (model, model_samples) = records

    run_response = step_response(run, run_samples, step_codes)
    model_response = step_response(model, model_samples, step_codes)
    for name, response in (("run", run_response), ("model", model_response)):
        if response.settling_words is None:
            raise MeasureError(f"the {name}'s filter state is not within {SETTLING_BAND:.0%} of the step from its "
                               f"final state at the end of {words} words, so it gives no settling time")
    if run_response.settling_words <= 0:
        raise MeasureError(f"the run's filter state stayed within {SETTLING_BAND:.0%} of the step from its final "
                           "state, so the step moved it too little to give a settling time")
    state_pct = float(100.0 * np.max(np.abs(model - run)) / abs(step_codes))
    settling_pct = 100.0 * abs(model_response.settling_words - run_response.settling_words) \
        / run_response.settling_words
    overshoot_pct = abs(model_response.overshoot_pct - run_response.overshoot_pct)
    return SmallStep(list(run), list(model), float(step_codes), state_pct, run_response, model_response,
                     settling_pct, overshoot_pct)


def small_step_error_pct(params, period, states, at_step, run_codes, step, step_codes, words=STATE_WORDS):
    """The small step of the model against a run, from the run's logic at the step.

    states are the run's logic states (run_logic_states) and states[at_step] the one after
    E0, the last edge before the step. run_codes is the run's DAC code after E0 and after
    each word from the step on, read from the analog deck; they must agree with the states.
    The run must stay in the tracking gear over the compared words. step is the step of D
    and step_codes its size in codes, signed as the codes must move. Returns a SmallStep.
    """
    after = states[at_step:at_step + words + 1]
    if len(after) < words + 1:
        raise MeasureError(f"the run's logic holds {len(after) - 1} words after the step, fewer than {words}")
    if len(run_codes) < len(after):
        raise MeasureError(f"the run's deck gives {len(run_codes)} codes from the edge before the step, "
                           f"fewer than {len(after)}")
    for index, (state, code) in enumerate(zip(after, run_codes)):
        if state.dac != code:
            raise MeasureError(f"the run's DAC code {code} on word {index} from the edge before the step "
                               f"is not its logic's {state.dac}")
        if state.state != TRACK:
            raise MeasureError(f"the run's logic left the tracking gear (state {state.state}) on word {index} "
                               "from the edge before the step")
    model = [states[at_step]] + model_step_from_run(params, period, states[:at_step + 2], step, words)
    return compare_states([state.filter_state for state in after], sample_words(after),
                          [state.filter_state for state in model], sample_words(model), step_codes, words)

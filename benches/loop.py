#!/usr/bin/env python3
"""Closed loop in two runs, with the logic through d_cosim

The bench first makes every measurement of the blocks bench at the corner itself,
with the same code; the model's own figures (cold lock, relock, harmonic locks, gear
bandwidths) are the blocks bench's, and this bench leaves them out.

The settling run keeps the feedback path on transistors (input buffer, bias, tap
buffers 0, 1, 2, 4, 6 and 8, samplers, detector and deserializer) with the logic
through d_cosim. The line is behavioural, fitted to the transistor line measured
above: D at the band's measured codes, the lag and kick of D behind the code step,
and the tap 0 and tap 8 edges at the lock band's code nearest lock, from that band's
own run at the loop's period. Taps 3, 5 and 7 and the output buffers and
interpolators only load the line and the tap buffers, so the fitted line holds their
load and the tap buffer outputs carry its measured charge. The behavioural line
draws nothing from vbn, so the transistor DAC sits beside it with the logic's code
bits, its replicas loaded by the gates of the line's ten stages, and vbn carries its
load and its kick on every code change as in the whole deck. The run starts in the
acquisition gear from a preset code PRESET_TAU tau_v late, with a lock count of one
written to the lock register (its reset value is 16) and two sign reversals before
tracking written to the gear register (its reset value holds four). Before it, the
behavioural line alone is run at the measured codes, and its polynomial is corrected
so that the line realizes the measured D. Once lock has been held for 64 cycles, a
timer in the deck moves D by STEP_TAU tau_v (the small step, inside the detector's
linear range), and the run goes on for STEP_WORDS clk4 words.

Beside the settling run the whole transistor deck runs hold cases and then two short
cases. A hold case starts in the tracking gear at a held code, and its mean tap 8
error at the tap buffers over HOLD_CASE_CYCLES, once the line has run HOLD_SETTLE
after the detector's release, is the transistor line's error at that code. The first
hold starts at the code where the settling run locks. At each of CHECKPOINTS the
settling run writes its codes so far, and a hold starts at either of the two codes
held longest by then that has not run; the log names each hold and why it ran. The
hold figure is the errors at the two codes that the hold visited most, weighted by
the hold's share of time at each (one code where it visited one), and the static
phase error is the larger in magnitude of that figure and the settling run's mean
over its hold. The transistor line's zero is interpolated between those two holds,
or found from the one nearer zero and the line's gain where they lie on one side.
The late and early cases then start in the acquisition gear at +tau_v/2 and -tau_v/2
of line delay from that zero, in DAC codes from the line's gain at the lock code,
rounded; the log states each case's expected error and its bound (the rounding and
the fit's own error). Each case must
show a count of ones on the right side of half and a DAC update of the right sign.
At tau_v/2 the detector gives words of one or three ones, on which the acquisition
gear moves a quarter code, and each acquisition run starts its counts at three
quarters of a code, so the first fresh word of one or three ones moves the DAC. The
deserializer's first word still holds the bits of the detector reset, so the cases
count 16 decisions from the detector's release rather than ten. For the same reason
a case's update is taken only from a word whose four decisions all follow the
release: the first DAC move on such a word, from the code before that word. The
logic's word at a clk4 edge holds the decisions up to the comparator clock before the
last one ahead of that edge (DESERIALIZER_LAG), and the words in the case's logic
waveform must match the decisions read at the detector's output. In every case the
detector leaves reset only once the whole line has run CASE_SETTLE at the case's
code, because from its held start it takes about 3 ns to come within 0.1 ps of its
steady delay, and each case ends CASE_SPAN cycles after its last counted cycle. The
late and early cases print their mean tap 8 error over their first four cycles.
locked is 1 only when the settling run held lock, its hold cases ran to their end and
both cases passed.

At ss (MISMATCH_CORNERS) the bench also runs the detector path deck of tap buffers 0
and 8 with the DTC's unswapped stages (ledvern.detpath) at the lock band and code,
once for each of MISMATCH_SEEDS with threshold mismatch on those cells, one seed at a
time beside the settling run. A path offset is positive where tap 8's path is the
slower, which settles the loop with tap 8 early by that much, so each seed's static
phase error is the loop's signed error less its offset. static_phase_mismatch_ps is
the largest of these in magnitude over the seeds and over both of the loop's figures.

A figure of the model that cannot be made (a detector that the model does not fit, a
comparison that cannot be run) is named in the log with FAIL and left out, so only
model_error_pct goes missing and the bench still exits 0; it exits non-zero when a
simulation fails or a transistor figure cannot be read.

At doubled wire loads no row reads lock or the model, so the bench runs another form
(doubled_wire): the line's points pick the lock band, which is measured at the loop's
period, the whole deck is held in the tracking gear at the code below D = T there and
then at the codes either side of the transistor line's zero that its tap 8 error
gives, and static_phase_error_ps is the tap 8 error interpolated to where the
detector's ones density is one half. power_mw then comes from those hold cases, with
the logic's estimate from their own waveforms.

In every run the logic's reset, register handover and code change run on a fast
clock of the bench's own (see the co-simulation wrapper) while the analog deck sees
the start codes and the detector held in reset. The input clock runs from the start,
and the bias and the DAC's nodes are held at the levels that the band's run at the
loop's period measured at that code until HOLD_END, so the line is near its switching
steady state when the detector leaves reset on a clk4 edge. Every record is read
from that release.

loop.model_error_pct is the largest of four comparisons of the phase-domain model
with the settling run: the large step, and the filter state, settling time and
overshoot of the small step. All use the parameters measured above (line points, DAC
gain, lag and kick, detector, samplers), the same band and preset code and the same
gear and lock registers. Each part is printed, so you can see which one sets the
figure.

The large step is the recovery from the preset. The tap 8 error of each, one value
an input cycle from the cycle where its detector leaves reset (the codes hold their
preset until then), is averaged over windows of 16 cycles (one tracking update),
which removes the acquisition gear's dither. Its figure is
100 * max |e_model - e_run| / |e_0| over the windows both records hold up to the
small step, where e_0 is the settling run's mean error over its first four cycles
from that point.

The small step moves D by STEP_TAU tau_v. Half of tau_v stays inside the detector's
linear range with the loop up to a code from lock when it lands (a code is about 0.3
tau_v at ff), where a whole tau_v would reach a saturated word and a saturated DAC
step. The step compares the tracking gear's whole state in codes,
s = code + (residue - 512) / 1024, which the DAC code rounds, because a step of a few
codes made one whole code worth 17 to 57% of it. The model starts from the settling
run's own logic state at the step, since where the residue stands decides on which
update the first code moves. The state is read from the run's logic waveform
(settling.vcd) just before each clk4 edge (modelcompare.LogicState lists what is
taken and why the rest does not act in the tracking gear). The model's line and
detector run from the detector's release with the run's logic state put into the
model's logic before every edge, so they see the run's codes and detector resets.
After E0, the last clk4 edge before the step, the model's logic holds the run's
state, its deserializer holds the word that the run's logic took on the next edge, D
moves by the step (LineState.move), and the model runs on by itself. Both records
hold s after E0 and after each of modelcompare.STATE_WORDS (48) words from it. Over
these the run must stay in the tracking gear, and its codes must agree with the
deck's DAC bits.

The step's size d in codes is the step of D over the line's gain at the lock code,
signed as the codes must move. The parts of the small step are defined as follows.

- State: 100 * max |s_model - s_run| / |d| over the words.
- Settling time: the time, in words from E0, from which s stays within 0.2 |d| of its
  final state, the mean of s over the record's last 8 words (two tracking updates).
  It is interpolated linearly between the words where s moves, so it is not a whole
  number of updates. The part is 100 * |t_model - t_run| / t_run.
- Overshoot: the furthest s goes past its final state in the direction of d before
  its last 8 words, in percent of |d|. The part is |o_model - o_run| in points of
  the step, because the overshoot of a damped loop is near zero and its ratio means
  nothing.

Each record's final state is its own, because the hold after lock is 16 words and the
large step's tail still moves s when the small step lands, so d alone does not say
where s ends. At the slow corners the tracking gear needs more than 48 words to
settle (on the ss parameters kept for the tests, the model covers about 0.7 of the
step in them), so there the settling time is the time to the state reached within
the span. The comparison fails when the run's state never leaves the band or ends
outside it, when the model's ends outside it, and when the waveform lacks a signal
that the state needs or ends before the last compared word. Both records are printed
side by side.
"""
import re
import subprocess
from concurrent.futures import ThreadPoolExecutor
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np

import blocks as blocks_bench
from ledvern import (behavioural, bench, blocks, detpath, linefit, measure, modelcompare, spice, staticphase,
                     stimulus)
from ledvern import vcd as vcd_reader
from ledvern.linebench import TAPS
from model.line import Line
from model.logic import ACQUIRE as STATE_ACQUIRE, GAIN_SCALE, TRACK as STATE_TRACK

LOGIC_INPUTS = (["clk4", "rst_n", "stby"] + [f"dsm{bit}" for bit in (3, 2, 1, 0)]
                + ["s2", "s4", "s6", "pclk", "reg_we"] + [f"reg_addr{bit}" for bit in (2, 1, 0)]
                + [f"reg_wdata{bit}" for bit in range(7, -1, -1)])
LOGIC_OUTPUTS = ([f"b{bit}" for bit in range(3, -1, -1)] + [f"d{bit}" for bit in range(7, -1, -1)]
                 + ["pia_es1", "pia_es0", "pia_os1", "pia_os0"]
                 + [f"pia_w{bit}" for bit in range(3, -1, -1)]
                 + ["pib_es1", "pib_es0", "pib_os1", "pib_os0"]
                 + [f"pib_w{bit}" for bit in range(3, -1, -1)]
                 + ["tail_en", "ph_en", "pia_en", "pib_en", "det_rst", "lock", "calfail"]
                 + [f"reg_rdata{bit}" for bit in range(7, -1, -1)])
TOP_LOGIC = ([f"b{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(8)]
             + [f"pia_es{bit}" for bit in range(2)] + [f"pia_os{bit}" for bit in range(2)]
             + [f"pia_w{bit}" for bit in range(4)]
             + [f"pib_es{bit}" for bit in range(2)] + [f"pib_os{bit}" for bit in range(2)]
             + [f"pib_w{bit}" for bit in range(4)]
             + ["ph_en", "pia_en", "pib_en", "det_rst", "tail_en", "rst_n"]
             + [f"dsm{bit}" for bit in range(4)] + ["clk4", "s2", "s4", "s6"])
OUTPUTS = [f"ph{index}" for index in range(8)] + ["pia", "pib", "dummy_out"]
CODE_NODES = blocks.CODE_NODES
SAVED = (["aux0", "aux8", "tap0", "tap8", "lock", "clk4", "det_rst", "dsm0", "dsm1", "dsm2",
          "dsm3", "s2", "s4", "s6", "shift"] + CODE_NODES)

PS = 1e-12
RESET_END = 0.2e-9
WRITES_START = 0.4e-9
PCLK_PERIOD = 50e-12
# pclk cycles after the last write, for its handover to the clk4 side
PCLK_HANDOVER = 20
# Bias and DAC levels are held by switches until HOLD_END (see start_voltages); the DAC's
# binary cell nodes are left out, because their levels follow the code's bits
HOLD_END = 0.25e-9
HELD_DAC_NODES = tuple(node for node in blocks.DAC_NODES
                       if not re.fullmatch(r"xline\.xdac\.[cx]\d", node))
# The transistor cases wait for the whole line to settle from its held start before the
# detector leaves reset, and end CASE_SPAN cycles after it leaves
CASE_SETTLE = 2e-9
CASE_SPAN = 1.5
# The cases run beside the settling run's hold at a slightly lower priority, so that on a
# full machine the settling run, whose hold the bench waits for, keeps its core
CASE_NICENESS = 2
# The input clock runs from the start, so the line and its DAC replica are switching when
# the detector leaves reset on the first clk4 edge after the logic's start-up on its fast
# clock (over by about 1.5 ns), which comes by RELEASE_BY
CLOCK_START = 0.3e-9
RELEASE_BY = 4.5e-9
# The detector's edges come from OSDI devices whose charges are far under chgtol, so the
# step never shrinks at an edge and the maximum step sets their timing. At 6 ps the DTC
# deck read a 3 ps difference of its tap buffers' inputs as 1.8 ps at ff, and at 3 ps
# within 0.25 ps at ff and 0.06 ps at tt. The detector deck's step (ledvern.blocks) needs
# 2 ps or less, so the settling run takes 2 ps too
MAX_STEP = 2e-12
# The behavioural line alone: cycles a code, the first ones left out while the lag settles
CALIBRATION_START = 0.2e-9
CALIBRATION_CYCLES = 10
CALIBRATION_SKIP = 3
# The ramp stages' sense switches within about a picosecond, so a coarse step scatters
# their D by several ps; alone, the line is cheap to run at a fine step
CALIBRATION_STEP = 0.5e-12
STEPS_PER_CYCLE = 80
MAX_CYCLES = 520
HOLD_CYCLES = 64
TRANSISTOR_CYCLES = 16
# Comparator clocks just ahead of a clk4 edge whose decisions the word taken on that edge
# does not hold yet (ldv_des4); each case checks its logic's words against the decisions
DESERIALIZER_LAG = 1
# Hold cases are the whole deck in the tracking gear at a held code. From its held start
# the line is still 0.2 ps from its steady D when the detector leaves reset (tt), and
# within 0.02 ps 2.5 ns later, so each hold's mean is taken after HOLD_SETTLE; from there
# its cycles differ by under 0.01 ps. The tracking gear's first update comes 32 cycles
# after the release.
HOLD_SETTLE = 2.5e-9
HOLD_CASE_CYCLES = 6
# At doubled wire loads the hold cases also give the detector's ones density, so they
# count more decisions
WIRE_HOLD_CYCLES = 12
WIRE_MOST_HOLDS = 4
# Shares of the settling run's hold at which it writes its codes so far, so that the hold
# cases can start beside it
CHECKPOINTS = (0.5, 1.0)
# Corners whose loop bench adds the path offsets of MISMATCH_SEEDS to its static phase error
MISMATCH_CORNERS = ("ss",)
MISMATCH_SEEDS = tuple(range(1, 11))
# Small step of D after the hold, in tau_v (line early), and the words the run goes on
# for after it, which the model comparison reads whole
STEP_TAU = -0.5
STEP_WORDS = modelcompare.STATE_WORDS
# The step of D rises over about 40 ps (tanh width in ns)
STEP_WIDTH_NS = 0.02
LOCK_COUNT = 1
# Gear word of the settling run: two sign reversals before tracking instead of the
# reset value's four, with the reset's acquisition step and tracking gain
SETTLING_GEAR = 0x4E
CONTROL = {STATE_TRACK: 0xC7, STATE_ACQUIRE: 0xC3}
PRESET_TAU = 2.0


def build_logic(folder, name, start_state, band, code, start_wait=1):
    """The logic and its co-simulation wrapper, built to start in start_state at band and code.

    clk4 takes over from the fast start-up clock on its start_wait-th falling edge.
    """
    sources = [spice.ROOT / "benches" / "cosim" / "ledvern_cosim.sv"] + sorted((spice.ROOT / "rtl").glob("*.sv"))
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-DDUMP_VCD", f"-DSTART_STATE={start_state}",
               f"-DSTART_BAND={band}", f"-DSTART_DAC={code}", f"-DSTART_WAIT={start_wait}",
               f'-DVCD_FILE="{name}.vcd"',
               "-o", str(vvp)] + [str(path) for path in sources]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise spice.SimError(f"iverilog failed: {result.stderr[-400:]}")
    return vvp


def logic_lines(vdd, vvp):
    """d_cosim logic with its bridges."""
    return [
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        # d_cosim's own output delay of 1 ns put half a clk4 cycle into the loop; 20 ps stands
        # for the logic's clock to output
        f'.model logic d_cosim delay=20p simulation="ivlng" sim_args=["{vvp}"]',
        "abridge_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] to_logic",
        "alogic [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] ["
        + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "abridge_out [" + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] ["
        + " ".join(LOGIC_OUTPUTS) + "] from_logic",
    ]


def stimulus_lines(vdd, period, band, code, start_state, stop_time, gear=None):
    """Supplies, reference, input clock from CLOCK_START, reset and register writes."""
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "iref vbench iref 10u",
        "* pin capacitance of the reference input",
        "ciref iref 0 50f",
        "* input through a kit inverter from a source with 15 ps edges",
        f"vsrc src 0 pulse(0 {{vdd}} {CLOCK_START:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "xdrive 0 vbench src clk_in INVx2_ASAP7_75t_R",
    ]
    writes = [(0, band), (1, code), (4, LOCK_COUNT)] + ([(5, gear)] if gear is not None else []) \
        + [(7, CONTROL[start_state])]
    events, writes_end = stimulus.register_writes(writes, WRITES_START, PCLK_PERIOD)
    # pclk stops once the writes have been handed over, because the transistor deck stopped
    # on a time step too small just after a pclk edge late in the start-up
    events["pclk"] = stimulus.clock_events(RESET_END + PCLK_PERIOD / 2,
                                           writes_end + PCLK_HANDOVER * PCLK_PERIOD, PCLK_PERIOD)
    events["rst_n"] = [(RESET_END, 1)]
    events["stby"] = []
    for name, steps in events.items():
        lines.append(f"v_{name} {name} 0 pwl({stimulus.pwl(steps, vdd)})")
    return lines


def control_lines(stop_time, max_step, saved, hold, output, after_release=None, checkpoints=(), names=()):
    """Transient, save and write lines. hold = (level, span) runs on for span once lock
    rises; after_release = (level, span) ends the run span after det_rst falls. At each
    of the checkpoints, a span after lock rises, the run writes the named nodes so far
    to STEM_holdN.txt and then STEM_holdN_done.txt, and goes on."""
    lines = [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
    ]
    if hold is not None:
        lines.append(f"stop when v(lock) > {hold[0]:.4f}")
    if after_release is not None:
        lines.append(f"stop when v(det_rst) > {after_release[0]:.4f}")
    lines.append(f"tran 1p {stop_time:.6e} 0 {max_step:.3e} uic")
    if after_release is not None:
        # det_rst rises as the logic leaves reset; the run ends span after it falls
        running = f"if time[length(time)-1] < {stop_time * 0.999:.6e}"
        lines += [
            running,
            "  delete all",
            f"  stop when v(det_rst) < {after_release[0]:.4f}",
            "  resume",
            "  " + running,
            f"    let case_end = time[length(time)-1] + {after_release[1]:.6e}",
            "    delete all",
            "    stop when time > $&case_end",
            "    resume",
            "  end",
            "end",
        ]
    if hold is not None:
        stem = output.rsplit(".", 1)[0]
        code = " + ".join(f"{1 << bit}*(v(d{bit})[last] gt {hold[0]:.4f})" for bit in range(8))
        lines += [
            "let stopped = time[length(time)-1]",
            f"if stopped < {stop_time * 0.999:.6e}",
            "  let last = length(time) - 1",
            f"  let code_now = {code}",
            f'  echo "lock_code = $&code_now" > {stem}_lock.txt',
        ]
        # each checkpoint and the hold's end resume only while the run has time left
        indent = "  "
        for index, span in enumerate(checkpoints):
            lines += [
                f"{indent}let check_end = stopped + {span:.6e}",
                f"{indent}delete all",
                f"{indent}stop when time > $&check_end",
                f"{indent}resume",
                f"{indent}if time[length(time)-1] < {stop_time * 0.999:.6e}",
                f"{indent}  wrdata {stem}_hold{index}.txt " + " ".join(f"v({name})" for name in names),
                f'{indent}  echo "hold_written = 1" > {stem}_hold{index}_done.txt',
            ]
            indent += "  "
        lines += [
            f"{indent}let hold_end = stopped + {hold[1]:.6e}",
            f"{indent}delete all",
            f"{indent}stop when time > $&hold_end",
            f"{indent}resume",
        ]
        for _ in checkpoints:
            indent = indent[:-2]
            lines.append(f"{indent}end")
        lines.append("end")
    lines += [
        f"wrdata {output} " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
        "let final_time = time[length(time)-1]",
        'echo "final_time = $&final_time"',
        "quit",
        ".endc",
        ".end",
    ]
    return lines


# Taps 3, 5 and 7 feed only the output buffers, which the fitted line delay already holds
FEEDBACK_TAPS = (0, 1, 2, 4, 6, 8)


def tap_buffer_lines(loads, taps=range(9)):
    """Tap buffers with their output loads, and the samplers, as in the top level."""
    lines = []
    for index in taps:
        lines.append(f"xtb{index} vdd 0 tap{index} out{index} aux{index} ldv_tapbuf")
        lines.append(f"cout{index} out{index} 0 {loads[index]:.4e}")
    lines += [
        "xs2 vdd 0 aux1 aux2 s2 ldv_sampler",
        "xs4 vdd 0 aux1 aux4 s4 ldv_sampler",
        "xs6 vdd 0 aux1 aux6 s6 ldv_sampler",
    ]
    return lines


def feedback_lines(run):
    return [
        f".include {run.hier / 'ldv_detector.sp'}",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        "xdet vdd 0 aux0 aux8 aux4 aux6 clk_cmp vbn vbp vdd det_rst dout doutb ldv_detector",
        "xdes vdd 0 clk_cmp dout rst_n dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4",
    ]


def choose_band(line, period, tau_v, bands=None):
    """Band whose DAC holds D = T nearest mid code with room for the preset, its lock code and preset."""
    best = None
    for band in bands or line.bands:
        longest, shortest = line.delay(band, 0.0), line.delay(band, 255.0)
        if not shortest < period + PRESET_TAU * tau_v < longest or not shortest < period:
            continue
        codes = np.arange(256, dtype=float)
        delays = line.delay(band, codes)
        lock = float(np.interp(-period, -delays, codes))
        preset = int(np.floor(np.interp(-(period + PRESET_TAU * tau_v), -delays, codes)))
        if best is None or abs(lock - 128) < abs(best[1] - 128):
            best = (band, lock, preset)
    if best is None:
        raise measure.MeasureError(f"no band holds D = T = {period * 1e12:.1f} ps with room for the preset")
    return best


def local_line(run, points, tau_v, period, band, lock_code, preset, passes=3):
    """Measure the band near lock at the loop's period until the codes bracket lock and preset.

    D at the loop's period differs from the single edges of the blocks measurements by a
    few percent, so each measured band's rows are replaced by the local ones. The first
    pass measures the chosen band alone, and later passes move the codes or the band
    until they bracket lock and preset. Returns the measured bands' rows, the band, lock
    code, preset, the band's bias and DAC replica levels at each code and the name of
    the band's run.
    """
    measured, levels, names = {}, {}, {}
    names[band] = f"band{band}"
    measured[band], levels[band] = blocks.measure_band(run, period, band, blocks.band_codes((lock_code, preset)),
                                                       names[band])
    for attempt in range(passes + 1):
        rows = [row for row in points if row[0] not in measured]
        rows += [row for local in measured.values() for row in local]
        line = Line.from_points(rows)
        # the measured band whose lock lies nearest mid code, as in the band choice
        found = {candidate: blocks.lock_and_preset(line, candidate, period, PRESET_TAU * tau_v)
                 for candidate in measured}
        holding = sorted((abs(value[0] - 128), candidate) for candidate, value in found.items()
                         if isinstance(value, tuple))
        if holding:
            band = holding[0][1]
            lock_code, preset = found[band]
            codes = [code for _, code, _ in measured[band]]
            if codes[0] <= preset + 4 and codes[0] <= lock_code <= codes[-1]:
                print(f"  band {band}: the measured codes bracket lock ({lock_code:.1f}) and preset "
                      f"({preset})", flush=True)
                return [row for local in measured.values() for row in local], band, lock_code, preset, \
                    levels[band], names[band]
        elif found[band] in ("lower", "higher"):
            # move to the band that the measured one points at
            band += -1 if found[band] == "lower" else 1
        if attempt == passes or not 0 <= band <= 15:
            break
        # measure that band again, at the codes its local line gives
        target = blocks.lock_and_preset(line, band, period, PRESET_TAU * tau_v)
        names[band] = f"band{band}_{attempt}"
        measured[band], levels[band] = blocks.measure_band(run, period, band, blocks.band_codes(target),
                                                           names[band])
    raise measure.MeasureError(f"the band measurement did not bracket lock in {passes + 1} passes")


def line_fit(run, params, line, band, lock_code, period, levels, band_run):
    """The behavioural line's fit: the model's D at the band, DAC lag and kick, edges and bias.

    Everything comes from the measurements of this run: D from the line points, the lag
    and kick from the code step, and from the lock band's own run at the loop's period
    (band_run), the tap edges at its code nearest lock and the bias and DAC replica levels
    at each code (levels).
    """
    vdd = run.params["vdd"]
    codes = sorted(code for row_band, code, _ in params.line_points if row_band == band)
    nearest = min(codes, key=lambda code: abs(code - lock_code))
    edges = [edge for edge in blocks.band_plan(period, band, codes) if edge.code == nearest]
    edges = edges[-blocks.BAND_AVERAGE:]
    measure.check_count(edges, blocks.BAND_AVERAGE, f"band {band} edges at DAC {nearest}")
    data = measure.read_wrdata(run.folder / f"{band_run}_run.txt", blocks.LINE_SAVED)
    window = (data["time"] >= edges[0].time) & (data["time"] < edges[-1].time + period)
    time = data["time"][window]
    rates = {}
    for tap in ("tap0", "tap8"):
        for rising, name in ((True, "rise"), (False, "fall")):
            rates[f"{name}{tap[3:]}_s"] = measure.edge_rate(time, data[tap][window], 0.0, vdd, rising)
    print(f"  band {band} DAC {nearest}: tap 0 rise {rates['rise0_s'] * 1e12:.2f} ps, fall "
          f"{rates['fall0_s'] * 1e12:.2f} ps; tap 8 rise {rates['rise8_s'] * 1e12:.2f} ps, fall "
          f"{rates['fall8_s'] * 1e12:.2f} ps (20 to 80%)", flush=True)
    coefficients = list(line.coefficients[band])
    gain = line.delay(band, lock_code - 0.5) - line.delay(band, lock_code + 0.5)
    residual = max(abs(line.delay(band, float(code)) - delay)
                   for row_band, code, delay in params.line_points if row_band == band)
    return {"band": band, "vdd": vdd, "d_coefficients": coefficients, "line_coefficients": list(coefficients),
            "lag_s": params.dac_lag, "kick": params.dac_kick, "lock_code": lock_code, "gain_s": gain,
            "tau_v": params.tau_v,
            "fit_residual_s": residual,
            "bias": {int(code): dict(found) for code, found in levels.items()}, **rates}


def fit_delay(fit, code):
    """D of the fit's polynomial at a code."""
    return sum(c * code ** k for k, c in enumerate(fit["d_coefficients"]))


def behavioural_delays(run, fit, period, codes, name):
    """D of the behavioural line alone, run at the loop's period at each code, one run a code."""
    vdd = run.params["vdd"]
    stop = CALIBRATION_START + CALIBRATION_CYCLES * period

    def one(code):
        model = dict(fit, d_start_s=fit_delay(fit, code))
        lines = [
            "vdd vdd 0 {vdd}",
            f"vin in 0 pulse(0 {{vdd}} {CALIBRATION_START:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        ]
        lines += [f"vd{bit} d{bit} 0 {vdd if code >> bit & 1 else 0}" for bit in range(8)]
        lines += [f"vb{bit} b{bit} 0 {vdd if fit['band'] >> bit & 1 else 0}" for bit in range(4)]
        lines.append(behavioural.line_subckt(model, vdd).rstrip())
        lines.append("xline vdd in " + " ".join(CODE_NODES) + " " + " ".join(TAPS) + " ldv_line_model")
        lines += [
            ".options method=trap",
            ".control",
            "set num_threads=1",
            f"tran 1p {stop:.6e} 0 {CALIBRATION_STEP:.3e} uic",
            f"wrdata {name}_{code}.txt " + " ".join(f"v({tap})" for tap in TAPS),
            "let final_time = time[length(time)-1]",
            'echo "final_time = $&final_time"',
            "quit",
            ".endc",
            ".end",
        ]
        final, _ = run_spice(run.deck(f"{name}_{code}", "\n".join(lines) + "\n", "Behavioural line alone"))
        data = measure.read_wrdata(run.folder / f"{name}_{code}.txt", TAPS)
        measure.check_final_time(data["time"], stop, rel=1e-4)
        _, delays = linefit.cycle_delays(data["time"], [data[tap] for tap in TAPS], vdd / 2,
                                         CALIBRATION_START + CALIBRATION_SKIP * period)
        measure.check_count(delays, CALIBRATION_CYCLES - CALIBRATION_SKIP - 2, "behavioural line cycles")
        return float(np.mean(delays))

    with ThreadPoolExecutor(max_workers=len(codes)) as pool:
        return list(pool.map(one, codes))


def calibrate_fit(run, fit, period, codes, rounds=1):
    """The fit with its polynomial corrected so that the behavioural line realizes it.

    The ramp stages realize D about 1.6 ps longer than the polynomial (tt, band 8), which
    put the settling run's lock 3 codes from the measured line's. The residual at each
    measured code against the measured polynomial, taken as a straight line in the code,
    is taken off the behavioural line's polynomial, and the line is run again. Returns the
    corrected fit and the last residuals.
    """
    codes = [int(code) for code in codes]
    wanted = fit
    for attempt in range(rounds + 1):
        realized = behavioural_delays(run, fit, period, codes, f"calibration{attempt}")
        residuals = [delay - fit_delay(wanted, code) for delay, code in zip(realized, codes)]
        print(f"  behavioural line, pass {attempt}: D less the fit "
              + ", ".join(f"{residual * 1e12:+.2f} ps at DAC {code}" for code, residual in zip(codes, residuals)),
              flush=True)
        if attempt == rounds:
            return fit, residuals
        slope, offset = np.polyfit(codes, residuals, 1)
        coefficients = list(fit["d_coefficients"]) + [0.0] * max(0, 2 - len(fit["d_coefficients"]))
        coefficients[0] -= offset
        coefficients[1] -= slope
        fit = dict(fit, d_coefficients=coefficients)


def start_voltages(fit, code, prefix="", line=False):
    """Start of the bias and, for a transistor line, the DAC's nodes at a code.

    The levels are those that the band's run at the loop's period measured, interpolated
    over its codes (line asks for the DAC's nodes without a prefix, as in the settling
    run). Each node is tied to its level through a switch until HOLD_END, and
    also given it in .ic, so that a run that starts with uic needs no bias settle and no
    operating point. An .ic alone left the devices' own charge at zero, and the DAC's
    replica then pulled D over 100 ps long for the first cycles.
    """
    codes = sorted(int(key) for key in fit["bias"])
    values = {node: float(np.interp(code, codes, [fit["bias"][key][node] for key in codes]))
              for node in blocks.LEVEL_NODES}
    held = ["vbn", "vbp"] + (["xline.vsn", "xline.vsp"] + list(HELD_DAC_NODES) if prefix or line else [])
    # Each leaf with a tail_en takes vbn through a pass gate, so its gated node starts at vbn too
    gated = ["xdet.xcp", "xdet.xint"] + (["xpia", "xpib"] if prefix else [])
    levels = {f"{prefix}{node}": values[node] for node in held}
    levels.update({f"{prefix}{cell}.vbn_gated": values["vbn"] for cell in gated})
    levels["iref"] = values["iref"]
    # The supplies start at their level too, or the bias decoupling to vdd kicks vbp and vsp
    lines = [f".ic v(vdd)={fit['vdd']:.4f} v(vbench)={fit['vdd']:.4f} "
             + " ".join(f"v({node})={value:.5f}" for node, value in levels.items()),
             f"vhold hold 0 pwl(0 1 {HOLD_END - 10e-12:.4e} 1 {HOLD_END:.4e} 0)",
             ".model holdswitch sw(vt=0.5 vh=0.1 ron=10 roff=1e12)"]
    for index, (node, value) in enumerate(levels.items()):
        lines += [f"vlevel{index} level{index} 0 {value:.5f}",
                  f"shold{index} {node} level{index} hold 0 holdswitch"]
    return "\n".join(lines)


def step_lines(vdd, hold, step):
    """Timer that moves the behavioural line's D by step once lock has been held for hold.

    The timer counts 1 V a ns while lock is high and clears while it is low, and latches
    once it passes the hold, so that the step stays if lock falls after it.
    """
    hold_ns, step_ns = hold * 1e9, step * 1e9
    return [
        f"btimer 0 timer i = ((v(lock) > {vdd / 2:.4f}) || (v(timer) > {hold_ns:.4f})) ? 1e-3 : -1e-2*v(timer)",
        "ctimer timer 0 1p ic=0",
        f"bshift shift 0 v = {step_ns:.6f}*(1 + tanh((v(timer) - {hold_ns:.4f})/{STEP_WIDTH_NS}))/2",
    ]


def settling_deck(run, name, period, fit, loads, preset, stop, max_step, hold):
    """The settling run: it goes on STEP_WORDS clk4 words past its hold (level, span), over
    which the behavioural line's D steps by STEP_TAU tau_v at the end of the hold."""
    vdd = run.params["vdd"]
    model = dict(fit, d_start_s=fit_delay(fit, preset))
    lines = stimulus_lines(vdd, period, fit["band"], preset, STATE_ACQUIRE, stop, SETTLING_GEAR)
    lines += feedback_lines(run)
    lines.append(behavioural.line_subckt(model, vdd, taps=FEEDBACK_TAPS, dac=True, shift=True).rstrip())
    # the DAC's gates follow the detector's, on from the start
    lines.append("xline vdd line_in " + " ".join(CODE_NODES) + " "
                 + " ".join(f"tap{index}" for index in FEEDBACK_TAPS) + " vbn vdd shift ldv_line_model")
    lines += step_lines(vdd, hold[1], STEP_TAU * fit["tau_v"])
    lines.append(start_voltages(fit, preset, line=True))
    lines += tap_buffer_lines(loads, FEEDBACK_TAPS)
    lines += logic_lines(vdd, build_logic(run.folder, name, STATE_ACQUIRE, fit["band"], preset))
    # one word more, because each word's code is read half a word after its clk4 edge
    lines += control_lines(stop, max_step, SAVED, (hold[0], hold[1] + 4 * (STEP_WORDS + 1) * period),
                           f"{name}.txt", checkpoints=[span * hold[1] for span in CHECKPOINTS],
                           names=CODE_NODES[:8] + ["lock"])
    return "\n".join(lines) + "\n"


def transistor_deck(run, name, period, fit, code, stop, max_step, saved, state=STATE_ACQUIRE, hold=None,
                    start_wait=1, after_release=None):
    band = fit["band"]
    vdd = run.params["vdd"]
    lines = stimulus_lines(vdd, period, band, code, state, stop)
    lines += [
        f".include {run.hier / 'ldv_line.sp'}",
        f".include {run.hier / 'ldv_detector.sp'}",
        f".include {run.hier / 'ledvern_top.sp'}",
        "xtop vdd 0 clk_in iref " + " ".join(OUTPUTS) + " " + " ".join(TOP_LOGIC) + " ledvern_top",
        start_voltages(fit, code, "xtop."),
    ]
    for output in OUTPUTS:
        lines.append(f"cload_{output} {output} 0 5f")
    lines += logic_lines(vdd, build_logic(run.folder, name, state, band, code, start_wait))
    lines += control_lines(stop, max_step, saved, hold, f"{name}.txt", after_release)
    return "\n".join(lines) + "\n"


def run_spice(deck, niceness=0):
    """Run a written deck; returns its final time and minutes."""
    started = clock.time()
    log = spice.run(deck, niceness=niceness)
    minutes = (clock.time() - started) / 60
    final = spice.figures(log).get("final_time")
    if final is None:
        raise measure.MeasureError(f"{deck.name}: the run printed no final time")
    return final, minutes


def run_deck(run, name, body, title):
    return run_spice(run.deck(name, body, title, kit_cells=["INVx2_ASAP7_75t_R"]))


def code_of(data, index, vdd):
    return sum(int(data[f"d{bit}"][index] > vdd / 2) << bit for bit in range(8))


def band_of(data, index, vdd):
    return sum(int(data[f"b{bit}"][index] > vdd / 2) << bit for bit in range(4))


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--max-step-scale", type=float, default=1.0)
    parser.add_argument("--max-cycles", type=int, default=MAX_CYCLES)
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor deck from the preset instead of the two runs")
    parser.add_argument("--stop-after", choices=["blocks", "settling"], default=None)
    parser.add_argument("--mismatch", action="store_true",
                        help="add the path offsets of the mismatch seeds at any corner")
    args = parser.parse_args()
    run = bench.Run(args, "loop")
    vdd = run.params["vdd"]
    period = 1e-6 / run.params["lock_mhz"]
    max_step = min(period / STEPS_PER_CYCLE, MAX_STEP) * args.max_step_scale
    print(f"loop bench at {run.settings['name']}, {run.params['lock_mhz']:.0f} MHz, "
          f"maximum step {max_step * 1e12:.2f} ps", flush=True)

    if run.params.get("wire_scale", 1.0) != 1.0 and not args.full and args.stop_after != "blocks":
        return doubled_wire(run, period, max_step)

    # Measure the blocks as the blocks bench. Once the line and the DTC step are in, the
    # band and preset are picked on the measured line and that band is measured near lock,
    # beside the detector deck.
    local = {}

    def measure_lock_band(points, tau_v):
        started = clock.time()
        band, lock_code, preset = choose_band(Line.from_points(points), period, tau_v)
        local["found"] = local_line(run, points, tau_v, period, band, lock_code, preset)
        print(f"  lock band runs took {(clock.time() - started) / 60:.1f} min", flush=True)

    ready = None if args.stop_after == "blocks" else measure_lock_band
    params, dtc, loads, failures = blocks_bench.measure_and_model(run, skip_model=True, line_ready=ready,
                                                                  unfitted_detector=True)
    # A model figure that cannot be made fails only its own row: failures lists those and
    # leaves the exit code alone, which broken sets
    broken = []
    model_ready = not isinstance(params, blocks.LineParams)
    if args.stop_after == "blocks":
        return 1 if failures else 0
    rows, band, lock_code, preset, levels, band_run = local["found"]
    measured = {row[0] for row in rows}
    params = params.replace(line_points=[row for row in params.line_points if row[0] not in measured] + rows)
    line = Line(params)
    fit = line_fit(run, params, line, band, lock_code, period, levels, band_run)
    fit["d_start_s"] = line.delay(band, float(preset))
    started = clock.time()
    fit, _ = calibrate_fit(run, fit, period, sorted(code for row_band, code, _ in params.line_points
                                                    if row_band == band))
    print(f"  behavioural line runs took {(clock.time() - started) / 60:.1f} min", flush=True)
    print(f"band {band}: D = T at DAC {lock_code:.1f}, {fit['gain_s'] * 1e12:.3f} ps a code there; "
          f"preset DAC {preset}, {(fit['d_start_s'] - period) * 1e12:.1f} ps late "
          f"({PRESET_TAU} tau_v asked); DAC lag {params.dac_lag * 1e9:.2f} ns, kick {params.dac_kick:.2f}",
          flush=True)
    if args.full:
        return full_loop(run, period, fit, params if model_ready else None, preset, max_step, args.max_cycles)

    # Run the settling run, and beside it the mismatch decks, one at a time, and the hold
    # cases from the moment it locks
    stop = CLOCK_START + args.max_cycles * period
    body = settling_deck(run, "settling", period, fit, loads, preset, stop, max_step,
                         (vdd / 2, HOLD_CYCLES * period))
    leftovers = ["settling_lock.txt"] + [f"settling_hold{index}_done.txt" for index, _ in enumerate(CHECKPOINTS)]
    for leftover in leftovers:
        (run.folder / leftover).unlink(missing_ok=True)
    background = ThreadPoolExecutor(max_workers=2)
    settling_job = background.submit(run_deck, run, "settling", body, "Settling run")
    mismatch = (run.settings["name"] in MISMATCH_CORNERS or args.mismatch) and args.stop_after != "settling"
    mismatch_job = (background.submit(mismatch_offsets, run, period, band, int(round(lock_code)))
                    if mismatch else None)
    beside = None if args.stop_after == "settling" else BesideSettling(run, period, fit, params.tau_v,
                                                                       max_step, lock_code)
    while True:
        finished = settling_job.done()
        if beside is not None:
            beside.poll()
        if finished:
            break
        clock.sleep(5)
    final, minutes = settling_job.result()
    cycles = (final - CLOCK_START) / period
    print(f"settling run took {minutes:.1f} min for {cycles:.0f} input cycles, "
          f"{minutes * 60 / cycles:.2f} s a cycle", flush=True)
    print(f"settling_seconds_per_cycle = {minutes * 60 / cycles:.3f}")
    data = measure.read_wrdata(run.folder / "settling.txt", SAVED + ["ivdd"])
    settled = report_settling(data, run, period, fit, preset, final)
    if not model_ready:
        print(f"FAIL: no model comparison, because the model's {params.model_failure}", flush=True)
    elif settled["locked"]:
        try:
            error_pct = model_comparison(params, period, band, preset, settled,
                                         end=settled["t_lock"] + HOLD_CYCLES * period)
            words = step_words(data, run, period, settled, STEP_TAU * params.tau_v)
            small = small_step_comparison(params, period, fit, words, run.folder / "settling.vcd",
                                          settled["release"])
            print(f"model: large step {error_pct:.2f}%; small step state {small.state_pct:.2f}%, settling time "
                  f"{small.settling_pct:.2f}%, overshoot {small.overshoot_pct:.2f} points")
            print(f"model_error_pct = {max(error_pct, small.figure):.2f}")
            print("model_error_pct is the largest of the large step from the presets and the small step's "
                  "filter state, settling time and overshoot after the hold")
        except measure.MeasureError as error:
            print(f"FAIL: no model comparison: {error}", flush=True)
            failures.append("model comparison")
    else:
        print("FAIL: no model comparison, because the settling run did not hold lock")
        failures.append("settling run")
    if args.stop_after == "settling":
        background.shutdown()
        if settled["locked"]:
            print(f"settling run: static phase error {abs(settled['error']) * 1e12:.3f} ps over its hold; "
                  "static_phase_error_ps also needs the hold cases, which were not run")
        return 1 if broken or not settled["locked"] else 0

    # Hold cases at the two codes the hold visited most, then the cases from their zero
    if settled["locked"]:
        beside.choose(settled["shares"], "over the settling run's hold")
    else:
        beside.choose_unlocked()
    holds, cases = beside.finish()
    for note in beside.notes:
        print(note, flush=True)
    offsets = mismatch_job.result() if mismatch_job is not None else None
    background.shutdown()
    if settled["locked"]:
        errors = report_static_phase(settled, holds, beside.chosen)
        if offsets is not None:
            report_mismatch(errors, offsets)
    else:
        print("FAIL: no static phase error, because the settling run did not hold lock")
        broken.append("static phase error")
        if offsets is not None:
            print("FAIL: no static phase error with mismatch, because the settling run did not hold lock")
    report_power(run, period, cases, settled)
    locked = int(settled["locked"] and all(case["passed"] for case in cases))
    print(f"locked = {locked}")
    print("locked is 1 only when the settling run held lock, its hold cases ran to their end and both "
          "transistor cases passed")
    print(f"minutes: settling run {minutes:.1f}, hold cases "
          + ", ".join(f"{holds[code]['minutes']:.1f} (DAC {code})" for code in sorted(holds))
          + f", late case {cases[0]['minutes']:.1f}, early case {cases[1]['minutes']:.1f}")
    for failure in failures:
        print(f"model figure left out: {failure}")
    print(run.closing_line())
    return 1 if broken else 0


class BesideSettling:
    """Hold cases, and the late and early cases from their zero, on the whole deck beside
    the settling run.

    A hold starts at the code where the settling run locks. At each of its CHECKPOINTS
    the run writes its codes so far, and a hold starts at either of the two codes held
    longest by then that has not run. Once the hold has ended, the late and early cases
    start when the holds at its two codes (or its one) are in.
    """

    def __init__(self, run, period, fit, tau_v, max_step, lock_code):
        self.run, self.period, self.fit, self.tau_v, self.max_step = run, period, fit, tau_v, max_step
        self.lock_code = lock_code
        self.pool = ThreadPoolExecutor(max_workers=3)
        self.holds, self.notes, self.read = {}, [], set()
        self.chosen, self.cases, self.case_codes = None, None, None

    def hold(self, code, why):
        if code not in self.holds:
            self.holds[code] = self.pool.submit(hold_case, self.run, self.period, self.fit, code, self.max_step)
            self.notes.append(f"hold case at DAC {code} started {why}")

    def poll(self):
        """Start the holds and cases whose inputs have come in."""
        folder = self.run.folder
        if not self.holds and (folder / "settling_lock.txt").is_file():
            found = spice.figures((folder / "settling_lock.txt").read_text())
            if "lock_code" in found:
                code = int(round(found["lock_code"]))
                print(f"settling run locked at DAC {code}; a hold case starts there beside its hold", flush=True)
                self.hold(code, "when the settling run locked there")
        for index, share in enumerate(CHECKPOINTS):
            if index in self.read or not (folder / f"settling_hold{index}_done.txt").is_file():
                continue
            self.read.add(index)
            data = measure.read_wrdata(folder / f"settling_hold{index}.txt", CODE_NODES[:8] + ["lock"])
            shares = hold_shares(data, self.run.params["vdd"], self.period, share)
            when = "when the hold ended" if share == 1.0 else f"{share:.0%} into the hold"
            if share == 1.0:
                self.choose(shares, when)
            else:
                for code in staticphase.two_codes(shares):
                    if code is not None:
                        self.hold(code, f"{when}, which had visited it")
        self.start_cases()

    def choose(self, shares, when):
        """Take the two codes held longest (or the one), and start a hold at any that has not run."""
        chosen = tuple(sorted(code for code in staticphase.two_codes(shares) if code is not None))
        if chosen != self.chosen:
            text = ", ".join(f"DAC {code} {share:.3f}" for code, share in sorted(shares.items()))
            self.notes.append(f"hold {when}: shares {text}; the static phase takes the hold cases at DAC "
                              + " and ".join(str(code) for code in chosen))
            self.chosen = chosen
        for code in chosen:
            self.hold(code, f"{when}, which had visited it")
        self.start_cases()

    def choose_unlocked(self):
        """Two codes either side of the measured line's lock code, for a run that held no lock."""
        low = int(np.floor(self.lock_code))
        self.notes.append(f"hold cases at DAC {low} and {low + 1}, around the measured line's lock code "
                          f"{self.lock_code:.1f}, because the settling run held no lock")
        self.chosen = (low, low + 1)
        for code in self.chosen:
            self.hold(code, "around the measured line's lock code")
        self.start_cases()

    def start_cases(self):
        if self.chosen is None or self.cases is not None:
            return
        jobs = [self.holds[code] for code in self.chosen]
        if not all(job.done() for job in jobs) or any(job.exception() is not None for job in jobs):
            return
        errors = {code: self.holds[code].result()[0]["error"] for code in self.chosen}
        zero = staticphase.zero_code(errors, self.fit["gain_s"])
        self.case_codes, notes = case_codes(self.fit, zero, self.tau_v)
        how = "between the hold cases" if len(errors) > 1 else "from the hold case and the line's gain"
        self.notes.append(f"transistor line's zero at DAC {zero:.2f}, {how} at DAC "
                          + " and ".join(f"{code} ({error * 1e12:+.3f} ps)" for code, error in errors.items()))
        self.notes += notes
        self.cases = self.pool.submit(transistor_cycles, self.run, self.period, self.fit, self.case_codes,
                                      self.max_step)

    def finish(self):
        """Wait for every run; returns the holds {code: case} and the late and early cases."""
        holds = {}
        for code, job in sorted(self.holds.items()):
            holds[code], note = job.result()
            self.notes.append(note)
        self.start_cases()
        cases, notes = self.cases.result()
        self.notes += notes
        self.pool.shutdown()
        return holds, cases


def hold_shares(data, vdd, period, share=1.0):
    """Share of time at each DAC code over the settling run's hold, from its first lock for
    that share of HOLD_CYCLES."""
    time = data["time"]
    rises = measure.crossings(time, data["lock"], vdd / 2, rising=True)
    if not rises.size:
        raise measure.MeasureError("the settling run's record holds no lock")
    codes = np.zeros(time.size, dtype=int)
    for bit in range(8):
        codes += (data[f"d{bit}"] > vdd / 2).astype(int) << bit
    # a record written at a checkpoint ends within a time step of it
    stop = rises[0] + share * HOLD_CYCLES * period
    if stop > time[-1] and share < 1.0:
        stop = time[-1]
    return staticphase.code_shares(time, codes, rises[0], stop)


def report_static_phase(settled, holds, chosen):
    """Print the static phase figures; returns the loop's two signed figures."""
    shares = settled["shares"]
    errors = {code: holds[code]["error"] for code in chosen}
    weighted, covered = staticphase.weighted_error(errors, shares)
    for code in chosen:
        print(f"hold case at DAC {code}: tap 8 error {errors[code] * 1e12:+.3f} ps, share of the hold "
              f"{shares.get(code, 0.0):.3f}")
    print(f"hold cases weighted by their share of the hold: {weighted * 1e12:+.3f} ps "
          f"(their codes cover {covered:.3f} of the hold)")
    worse = max((settled["error"], weighted), key=abs)
    print(f"static phase error: settling run {settled['error'] * 1e12:+.3f} ps over its hold, hold cases "
          f"{weighted * 1e12:+.3f} ps weighted")
    print(f"static_phase_error_ps = {abs(worse) * 1e12:.3f}")
    print("static_phase_error_ps is the larger of the settling run's mean over its hold and the hold "
          "cases' errors weighted by the hold's share of time at each")
    return settled["error"], weighted


def mismatch_offsets(run, period, band, code):
    """Path offset of every mismatch seed on the path deck at the lock band and code, one
    seed at a time; returns {seed: offset}."""
    text = run.netlist.read_text()
    offsets = {}
    for seed in MISMATCH_SEEDS:
        offset, skew = detpath.seed_path(run, text, seed, period, run.folder / f"mismatch_seed{seed}", band,
                                         code, CASE_NICENESS)
        if abs(skew - detpath.SKEW) > 0.5 * PS:
            raise measure.MeasureError(f"mismatch seed {seed}: the taps are {skew / PS:.3f} ps apart, "
                                       f"not {detpath.SKEW / PS:g} ps")
        offsets[seed] = offset
    return offsets


def report_mismatch(errors, offsets):
    """Print each seed's static phase error with its path offset, and the worst."""
    worst, sums = staticphase.mismatch_worst(errors, offsets)
    for seed, offset in offsets.items():
        print(f"mismatch seed {seed:2d}: path offset {offset / PS:+.3f} ps, static phase error "
              f"{sums[seed] / PS:+.3f} ps")
    print(f"static_phase_mismatch_ps = {abs(worst) / PS:.3f}")
    print("static_phase_mismatch_ps is the worst over the seeds of the loop's static phase error, "
          "either figure, less the seed's path offset, which is positive where tap 8's path is the slower "
          "and so settles tap 8 early")


def doubled_wire(run, period, max_step):
    """Static phase error, and power, at doubled wire loads from hold cases either side of D = T.

    No row at doubled wire loads reads lock or the model, so this form leaves out the
    detector decks, the model and the settling run. The line's own points pick the lock
    band, which is then measured at the loop's period; the whole deck is held at the two
    codes either side of the transistor line's zero, and the tap 8 error is interpolated
    to where the detector's ones density is one half. The first hold is at the code
    below the measured band's lock code, and its error gives the zero; at most
    WIRE_MOST_HOLDS codes are held.
    """
    vdd = run.params["vdd"]
    print(f"doubled-wire form at wire_scale {run.params['wire_scale']:g}: line points, the lock band at the "
          "loop's period and whole-deck hold cases either side of D = T; the detector decks, the model and "
          "the settling run are not run", flush=True)
    started = clock.time()
    points = blocks.measure_line_points(run, period, temperature=False)
    band, lock_code, preset = choose_band(Line.from_points(points["rows"]), period, 0.0)
    rows, band, lock_code, _, levels, _ = local_line(run, points["rows"], 0.0, period, band, lock_code, preset)
    line = Line.from_points([row for row in points["rows"] if row[0] != band] + rows)
    fit = {"band": band, "vdd": vdd, "bias": {int(code): dict(found) for code, found in levels.items()}}
    first = int(np.floor(lock_code))
    print(f"  line runs took {(clock.time() - started) / 60:.1f} min", flush=True)
    print(f"band {band}: D = T at DAC {lock_code:.2f} at the loop's period; the first hold case at DAC {first}",
          flush=True)

    # Hold the code below the measured lock code first. Its tap 8 error places the
    # transistor line's zero far more finely than a ones density does, and that zero sat
    # one to four codes from the measured band's, so the codes either side of it are held
    # next, until two densities lie either side of a half (ones above half mean tap 8
    # late, which a higher code corrects)
    holds = {}
    codes = [first]
    while codes:
        with ThreadPoolExecutor(max_workers=2) as pool:
            jobs = {code: pool.submit(hold_case, run, period, fit, code, max_step, WIRE_HOLD_CYCLES)
                    for code in codes}
            for code, job in jobs.items():
                holds[code], note = job.result()
                print(note, flush=True)
        found = [(code, hold["error"], hold["density"]) for code, hold in sorted(holds.items())]
        if len(holds) >= 2 and staticphase.bracketed(found):
            break
        errors = {code: hold["error"] for code, hold in holds.items()}
        nearest = min(holds, key=lambda code: abs(errors[code]))
        gain = line.delay(band, nearest - 0.5) - line.delay(band, nearest + 0.5)
        zero = staticphase.zero_code(errors, gain)
        codes = [code for code in (int(np.floor(zero)), int(np.floor(zero)) + 1) if code not in holds]
        if not codes:
            codes = [max(holds) + 1 if min(density for _, _, density in found) > 0.5 else min(holds) - 1]
        codes = [code for code in codes if 0 <= code <= 255][:WIRE_MOST_HOLDS - len(holds)]
        if codes:
            print(f"the tap 8 error passes zero at DAC {zero:.2f} and the ones densities "
                  f"{', '.join(f'{density:.3f}' for _, _, density in found)} do not yet lie either side of a "
                  f"half, so DAC {' and '.join(str(code) for code in codes)} "
                  f"{'is' if len(codes) == 1 else 'are'} held next", flush=True)
    found = [(code, hold["error"], hold["density"]) for code, hold in sorted(holds.items())]
    error, pair = staticphase.half_density_error(found)
    how = "between" if staticphase.bracketed([pair[0], pair[1]]) else "beyond"
    print(f"static phase error at doubled wire loads: {error * 1e12:+.3f} ps at a ones density of one half, "
          f"{how} DAC {pair[0][0]} ({pair[0][1] * 1e12:+.3f} ps, {pair[0][2]:.3f}) and DAC {pair[1][0]} "
          f"({pair[1][1] * 1e12:+.3f} ps, {pair[1][2]:.3f})")
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print("static_phase_error_ps here is the tap 8 error at the tap buffers of the whole deck held at two "
          "codes, interpolated to where the detector's ones density is one half (doubled-wire form)")

    # Power over the hold cases, with the logic's estimate from their own waveforms
    analog, logic = [], []
    for code, hold in sorted(holds.items()):
        time = hold["data"]["time"]
        analog.append(measure.supply_power(time, hold["data"]["ivdd"], vdd, hold["release"] + 2 * period,
                                           time[-1]))
        logic.append(logic_power(run.folder / f"hold_{code}.vcd", run.folder / f"logic_power_{code}",
                                 hold["release"]))
    print(f"power_analog_mw = {np.mean(analog) * 1e3:.4f}")
    print("power_analog_mw is the whole transistor deck's mean supply power over the hold cases")
    print(f"power_logic_mw = {np.mean(logic):.4f}")
    print("power_logic_mw is a Liberty estimate of the synthesised logic at the hold cases' activity")
    print(f"power_mw = {np.mean(analog) * 1e3 + np.mean(logic):.4f}")
    print(f"minutes: hold cases " + ", ".join(f"{hold['minutes']:.1f} (DAC {code})"
                                             for code, hold in sorted(holds.items())))
    print(run.closing_line())
    return 0


def full_loop(run, period, fit, params, preset, max_step, max_cycles):
    """Whole transistor deck from the preset codes until lock has been held, and the model's comparison."""
    vdd = run.params["vdd"]
    stop = CLOCK_START + max_cycles * period
    saved = ["xtop.aux0", "xtop.aux8", "xtop.tap0", "xtop.tap8", "lock", "det_rst"] + CODE_NODES
    body = transistor_deck(run, "full", period, fit, preset, stop, max_step, saved, STATE_ACQUIRE,
                           (vdd / 2, HOLD_CYCLES * period))
    final, minutes = run_deck(run, "full", body, "Whole transistor loop")
    print(f"whole transistor loop took {minutes:.1f} min", flush=True)
    data = measure.read_wrdata(run.folder / "full.txt", saved + ["ivdd"])
    settled = report_settling(data, run, period, fit, preset, final, prefix="xtop.", figure=True)
    complete = True
    if params is None:
        print("FAIL: no model comparison, because the model's detector does not fit the detector decks")
        complete = False
    elif settled["locked"]:
        error_pct = model_comparison(params, period, fit["band"], preset, settled,
                                     label="whole transistor loop", gear=None)
        print(f"model_error_pct = {error_pct:.2f}")
        print("model_error_pct here compares the model with the whole transistor loop")
    print(f"locked = {int(settled['locked'])}")
    print("locked is the whole transistor loop's, from the preset codes")
    return 0 if complete else 1


def detector_release(time, det_rst, vdd, by=RELEASE_BY):
    """Time at which the detector leaves reset: the first fall of det_rst, by `by`."""
    try:
        return measure.first_fall(time, det_rst, vdd / 2, by)
    except measure.MeasureError as error:
        raise measure.MeasureError(f"the detector did not leave reset by {by * 1e9:.1f} ns: "
                                   f"{error}") from error


def report_settling(data, run, period, fit, preset, final, prefix="", figure=False):
    """Lock, static phase error and settling of a run from preset codes (prefix names the tap nodes' instance).

    figure prints the mean error over the hold as static_phase_error_ps.
    """
    vdd = run.params["vdd"]
    time = data["time"]
    # ngspice echoes the final time to five digits
    measure.check_final_time(time, final, rel=1e-4)
    release = detector_release(time, data["det_rst"], vdd)
    bands = {band_of(data, index, vdd) for index in np.nonzero(time > CLOCK_START)[0]}
    if bands != {fit["band"]}:
        raise measure.MeasureError(f"the settling run left the fitted band: {sorted(bands)}")
    lock_edges = measure.crossings(time, data["lock"], vdd / 2, rising=True)
    locked = False
    if lock_edges.size:
        t_lock = lock_edges[0]
        hold_end = t_lock + HOLD_CYCLES * period
        window = (time >= t_lock + period) & (time <= hold_end)
        locked = bool(time[-1] >= hold_end * 0.999 and np.all(data["lock"][window] > vdd / 2))
    print(f"settling run: lock {'reached and held' if locked else 'not held'} "
          f"for {HOLD_CYCLES} cycles", flush=True)
    times, errors = measure.phase_errors(data, vdd / 2, period, release, time[-1],
                                         nodes=(prefix + "aux8", prefix + "aux0"))
    codes = [code_of(data, min(np.searchsorted(time, edge), len(time) - 1), vdd) for edge in times]
    with open(run.folder / "lock_transient.csv", "w") as table:
        table.write("time_ns,phase_error_ps,dac_code,lock\n")
        for edge, error, code in zip(times, errors, codes):
            index = min(np.searchsorted(time, edge), len(time) - 1)
            table.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{code},{int(data['lock'][index] > vdd / 2)}\n")
    result = {"locked": locked, "times": times, "errors": errors, "codes": codes,
              "release": release}
    if not locked:
        print("FAIL: the settling run did not reach and hold lock, so it gives no static phase error")
        return result
    start, stop = t_lock, t_lock + HOLD_CYCLES * period
    error = measure.tap_phase_error(data, vdd / 2, period, start, stop,
                                    nodes=(prefix + "aux8", prefix + "aux0"), least=HOLD_CYCLES - 2)
    raw = measure.tap_phase_error(data, vdd / 2, period, start, stop,
                                  nodes=(prefix + "tap8", prefix + "tap0"), least=HOLD_CYCLES - 2)
    hold_codes = [code for edge, code in zip(times, codes) if start <= edge <= stop]
    settled_code = int(round(float(np.mean(hold_codes))))
    try:
        # the settling ends where the small step begins
        before = np.asarray(times) <= stop
        settle = measure.settle_time(np.asarray(times)[before], np.asarray(errors)[before], release, 1e-12)
    except measure.MeasureError as failure:
        settle = None
        print(f"settling run: no settling time within 1 ps ({failure}), so settle_ns is not printed")
    if figure:
        print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"settling run: static phase error {error * 1e12:+.3f} ps at the tap buffers, "
          f"{raw * 1e12:+.3f} ps at the tap nodes (tap 8 late is positive), "
          f"mean over the {HOLD_CYCLES}-cycle hold")
    if settle is not None:
        print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"settling run: lock {(t_lock - release) * 1e9:.1f} ns after the detector left reset "
          f"({(release - CLOCK_START) * 1e9:.2f} ns after the input clock started), from DAC "
          f"{preset}; DAC {settled_code} over the hold "
          f"({min(hold_codes)} to {max(hold_codes)})", flush=True)
    result.update(error=error, t_lock=t_lock, code=settled_code, mean_code=float(np.mean(hold_codes)),
                  hold=(start, stop), shares=hold_shares(data, vdd, period))
    return result


def case_start(period):
    """clk4 words before the logic hands over, and the time by which the detector leaves reset."""
    # clk4 cycles that cover CASE_SETTLE, kept clear of rounding at an exact multiple
    start_wait = int(np.ceil(CASE_SETTLE / (4 * period) - 1e-6)) + 1
    return start_wait, RELEASE_BY + (start_wait - 1) * 4 * period


def hold_case(run, period, fit, code, max_step, cycles=HOLD_CASE_CYCLES):
    """Whole transistor deck in the tracking gear, held at a DAC code.

    The mean tap 8 error at the tap buffers over `cycles` cycles from HOLD_SETTLE after
    the detector's release is the transistor line's error at that code, and the
    detector's decisions over the same cycles give its ones density. Returns the case
    and its report line.
    """
    vdd = run.params["vdd"]
    start_wait, release_by = case_start(period)
    span = HOLD_SETTLE + (cycles + CASE_SPAN) * period
    if HOLD_SETTLE + (cycles + CASE_SPAN) * period >= 32 * period:
        raise measure.MeasureError(f"a hold of {cycles} cycles runs into the tracking gear's first update")
    saved = (["xtop.aux0", "xtop.aux8", "xtop.tap0", "xtop.tap8", "xtop.dout", "xtop.clk_cmp", "lock",
              "det_rst"] + CODE_NODES)
    name = f"hold_{code}"
    body = transistor_deck(run, name, period, fit, code, release_by + span, max_step, saved, STATE_TRACK,
                           start_wait=start_wait, after_release=(vdd / 2, span))
    final, minutes = run_spice(run.deck(name, body, "Hold case", kit_cells=["INVx2_ASAP7_75t_R"]),
                               CASE_NICENESS)
    data = measure.read_wrdata(run.folder / f"{name}.txt", saved + ["ivdd"])
    time = data["time"]
    measure.check_final_time(time, final, rel=1e-4)
    release = detector_release(time, data["det_rst"], vdd, release_by)
    measure.check_final_time(time, release + span, rel=2e-3)
    window = np.nonzero(time > release)[0]
    codes = {code_of(data, index, vdd) for index in window}
    bands = {band_of(data, index, vdd) for index in window}
    if codes != {code} or bands != {fit["band"]}:
        raise measure.MeasureError(f"the hold case left DAC {code} of band {fit['band']}: DAC "
                                   f"{sorted(codes)}, band {sorted(bands)}")

    # Average the tap 8 error and count the decisions once the line has settled
    start = release + HOLD_SETTLE
    stop = start + cycles * period
    error = measure.tap_phase_error(data, vdd / 2, period, start, stop, nodes=("xtop.aux8", "xtop.aux0"),
                                    least=cycles - 1)
    raw = measure.tap_phase_error(data, vdd / 2, period, start, stop, nodes=("xtop.tap8", "xtop.tap0"),
                                  least=cycles - 1)
    clocks, bits = decisions(data, vdd, start)
    bits = bits[clocks < stop]
    measure.check_count(bits, cycles - 1, "comparator decisions over the hold")
    density = float(np.mean(bits))
    note = (f"hold case (whole transistor deck, tracking gear, DAC {code}): tap 8 error {error * 1e12:+.3f} ps "
            f"at the tap buffers, {raw * 1e12:+.3f} ps at the tap nodes, mean over {cycles} cycles from "
            f"{HOLD_SETTLE * 1e9:.1f} ns after the detector's release; ones density {density:.3f} over "
            f"{bits.size} decisions ({minutes:.1f} min)")
    return {"code": code, "error": error, "raw": raw, "density": density, "decisions": int(bits.size),
            "minutes": minutes, "data": data, "release": release}, note


def decisions(data, vdd, after):
    """Comparator clocks after `after` and the detector's decision at each, read just before
    the next clock (the last clock, with none after it, is left out)."""
    time = data["time"]
    clocks = measure.crossings(time, data["xtop.clk_cmp"], vdd / 2, rising=True)
    clocks = clocks[clocks > after]
    bits = np.array([int(np.interp(moment - 10e-12, time, data["xtop.dout"]) > vdd / 2)
                     for moment in clocks[1:]], dtype=int)
    return clocks[:-1], bits


def case_codes(fit, zero, tau_v):
    """DAC codes of the late and early cases, tau_v/2 either side of the transistor line's
    zero, a fractional code.

    The offsets come from the line's gain at the lock code, and each case is rounded to
    a whole code on its own side of the zero. Returns {sign: code} and the report lines
    with each case's expected error and its bound: the rounding, and the fit's own error
    (its residual at the measured codes and the bend of its polynomial away from the gain
    over the offset).
    """
    gain = fit["gain_s"]
    polynomial = np.polynomial.Polynomial(fit["line_coefficients"])
    codes, notes = {}, []
    for sign in (+1, -1):
        # tap 8 late (D above T) wants more DAC current, so ones above half and the DAC up
        wanted = zero - sign * tau_v / 2 / gain
        code = int(np.floor(wanted + 0.5))
        # A zero within half a code of tau_v/2 from the case can round the case onto the far
        # side; it then takes the nearest code on its own side
        if sign * (zero - code) <= 0:
            code = int(np.ceil(zero)) - 1 if sign > 0 else int(np.floor(zero)) + 1
        if not 0 <= code <= 255:
            raise measure.MeasureError(f"DAC {code} of the transistor case lies outside the DAC")
        codes[sign] = code
        expected = float(polynomial(code) - polynomial(zero))
        if abs(expected) >= tau_v:
            raise measure.MeasureError(f"the {'late' if sign > 0 else 'early'} case at DAC {code} expects "
                                       f"{expected * 1e12:+.2f} ps, outside the detector's step of "
                                       f"{tau_v * 1e12:.2f} ps")
        rounding = abs(code - wanted) * gain
        bend = abs(expected - (zero - code) * gain)
        bound = rounding + bend + 2 * fit["fit_residual_s"]
        notes.append(f"{'late' if sign > 0 else 'early'} case at DAC {code}: {code - zero:+.2f} codes of "
                     f"{gain * 1e12:.3f} ps from the zero at DAC {zero:.2f}, for {sign * tau_v / 2 * 1e12:+.2f} "
                     f"ps, expected {expected * 1e12:+.2f} ps, within {bound * 1e12:.2f} ps on the line "
                     f"(rounding {rounding * 1e12:.2f} ps, the fit's bend {bend * 1e12:.2f} ps and twice its "
                     f"residual {fit['fit_residual_s'] * 1e12:.2f} ps)")
    return codes, notes


def transistor_cycles(run, period, fit, codes, max_step):
    """Whole transistor deck at the late (+1) and early (-1) case codes of {sign: code}.

    Returns the cases and the lines of their report, which the caller prints, because the
    cases may run beside the settling run.
    """
    notes = []
    vdd = run.params["vdd"]
    start_wait, release_by = case_start(period)
    span = (TRANSISTOR_CYCLES + CASE_SPAN) * period
    stop = release_by + span
    saved = (["xtop.aux0", "xtop.aux8", "xtop.dout", "clk4", "lock", "det_rst"] + CODE_NODES
             + ["xtop.clk_cmp"])
    # build both cases, then run them side by side, one thread each
    decks = []
    for sign in (+1, -1):
        code = codes[sign]
        name = f"cycles_{'late' if sign > 0 else 'early'}_{code}"
        body = transistor_deck(run, name, period, fit, code, stop, max_step, saved, start_wait=start_wait,
                               after_release=(vdd / 2, span))
        decks.append((sign, code, name, run.deck(name, body, "Transistor cycles",
                                                 kit_cells=["INVx2_ASAP7_75t_R"])))
    def attempt(case):
        # A bridge output can stop the start-up on a time step too small; the case is then
        # run once more at 80% of the step, and the log says so
        try:
            return run_spice(case[3], CASE_NICENESS)
        except spice.SimError as error:
            notes.append(f"transistor cycles, {case[2]}: {str(error)[-160:]}; run again at "
                         f"{0.8 * max_step * 1e12:.2f} ps")
            body = transistor_deck(run, case[2], period, fit, case[1], stop, 0.8 * max_step, saved,
                                   start_wait=start_wait, after_release=(vdd / 2, span))
            return run_spice(run.deck(case[2], body, "Transistor cycles, second try",
                                      kit_cells=["INVx2_ASAP7_75t_R"]), CASE_NICENESS)

    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(attempt, decks))
    cases = []
    for (sign, code, name, _), (final, minutes) in zip(decks, results):
        case, case_notes = case_result(run, period, fit, sign, code, name, saved, release_by, span, minutes)
        cases.append(case)
        notes += case_notes
    return cases, notes


def case_result(run, period, fit, sign, code, name, saved, release_by, span, minutes):
    """A transistor case from its saved nodes and logic waveform, and the lines of its report."""
    notes = []
    vdd = run.params["vdd"]
    data = measure.read_wrdata(run.folder / f"{name}.txt", saved + ["ivdd"])
    time = data["time"]
    release = detector_release(time, data["det_rst"], vdd, release_by)
    # the run ends span after the release, to within a time step
    measure.check_final_time(time, release + span, rel=2e-3)
    _, errors = measure.phase_errors(data, vdd / 2, period, release, release + 4.5 * period,
                                     nodes=("xtop.aux8", "xtop.aux0"))
    measure.check_count(errors, 4, "tap 8 edges in the case's first four cycles")
    _, bits = decisions(data, vdd, release)
    bits = [int(bit) for bit in bits[:TRANSISTOR_CYCLES]]
    measure.check_count(bits, TRANSISTOR_CYCLES, "comparator decisions after the detector's release")
    ones = sum(bits)

    # the first DAC update on a word of decisions after the release, in the band the case began in
    final_code = code_of(data, len(time) - 1, vdd)
    bands = {band_of(data, index, vdd) for index in np.nonzero(time > release)[0]}
    moved, word = case_update(data, vdd, period, release, code, run.folder / f"{name}.vcd")
    if bands != {fit["band"]}:
        moved = 0
        notes.append(f"transistor cycles, {name}: the band left {fit['band']} ({sorted(bands)}), "
                     "so the case has no DAC update")
    elif word["skipped"]:
        notes.append(f"transistor cycles, {name}: the word at {(word['skipped'][0] - release) * 1e9:.2f} ns after "
                     f"the release moved the DAC by {word['skipped'][1]:+d} with decisions from before the "
                     "release, so it is left out")
    right_count = ones > TRANSISTOR_CYCLES / 2 if sign > 0 else ones < TRANSISTOR_CYCLES / 2
    right_move = moved * sign > 0
    passed = right_count and right_move
    label = "late by tau_v/2" if sign > 0 else "early by tau_v/2"
    update = (f"update {moved:+d} on the word {(word['edge'] - release) * 1e9:.2f} ns after the release"
              if moved else "no update")
    notes.append(f"transistor cycles, {label} (DAC {code}): tap 8 error {np.mean(errors[:4]) * 1e12:+.2f} ps "
                 f"over the first four cycles, {ones} ones in {TRANSISTOR_CYCLES} "
                 f"decisions, {update}, DAC {code} to {final_code}; {'pass' if passed else 'FAIL'} "
                 f"({minutes:.1f} min)")
    case = {"sign": sign, "code": code, "ones": ones, "moved": moved, "passed": passed,
            "data": data, "minutes": minutes, "release": release}
    return case, notes


def case_update(data, vdd, period, release, code, vcd):
    """A transistor case's first DAC update on a word whose decisions all follow the release.

    Returns the update in codes (0 without one) and a record of the word that made it,
    with any earlier move on a word that held decisions from before the release.
    """
    time = data["time"]
    clocks = measure.crossings(time, data["xtop.clk_cmp"], vdd / 2, rising=True)
    edges = measure.crossings(time, data["clk4"], vdd / 2, rising=True)
    # a word's code is read half a word after its clk4 edge, once the logic's outputs have settled
    edges = edges[(edges > release) & (edges + 2 * period <= time[-1])]
    traces, end = vcd_reader.read(vcd, ["ledvern_cosim.dut.clk4", "ledvern_cosim.dut.history"])
    logic_edges = traces["ledvern_cosim.dut.clk4"].rising()
    logic_edges = logic_edges[logic_edges + period <= end]
    history = traces["ledvern_cosim.dut.history"]
    before, skipped = code, None
    for edge in edges:
        after = code_of(data, int(np.searchsorted(time, edge + 2 * period)), vdd)
        ahead = clocks[clocks < edge]
        decided = ahead[len(ahead) - 4 - DESERIALIZER_LAG:len(ahead) - DESERIALIZER_LAG]
        clean = len(ahead) >= 4 + DESERIALIZER_LAG and decided[0] > release
        if clean:
            check_word(time, data["xtop.dout"], vdd, clocks, decided, logic_edges, history, edge, period)
        if after != before:
            if clean:
                return after - before, {"edge": edge, "skipped": skipped}
            skipped = skipped or (edge, after - before)
        before = after
    return 0, {"edge": None, "skipped": skipped}


def check_word(time, dout, vdd, clocks, decided, logic_edges, history, edge, period):
    """The word that the logic took at a clk4 edge must hold the decisions at the given comparator clocks."""
    # each decision is read just before the next comparator clock
    bits = []
    for clock in decided:
        following = clocks[clocks > clock]
        if not following.size:
            raise measure.MeasureError(f"no comparator clock after the decision at {clock * 1e9:.3f} ns")
        bits.append(int(np.interp(following[0] - 10e-12, time, dout) > vdd / 2))
    nearest = logic_edges[np.argmin(np.abs(logic_edges - edge))] if logic_edges.size else None
    if nearest is None or abs(nearest - edge) > period / 4:
        raise measure.MeasureError(f"the case's logic waveform has no clk4 edge at {edge * 1e9:.3f} ns")
    previous, taken = history.before(nearest), history.before(nearest + period)
    if (previous << 4 | taken & 15) & 0xFFFFFFFF != taken:
        raise measure.MeasureError(f"the logic's history at {edge * 1e9:.3f} ns does not follow from the one before")
    # the history holds a word newest decision first
    word = [taken >> (3 - index) & 1 for index in range(4)]
    if word != bits:
        raise measure.MeasureError(f"the logic took {word} at {edge * 1e9:.3f} ns, but the detector decided {bits} "
                                   f"at the comparator clocks the deserializer hands it from")


def step_words(data, run, period, settled, step):
    """DAC codes of the settling run at every clk4 word, and around the small step.

    The code of a word is read half a word after its clk4 edge, once the logic's outputs
    have settled, as the model's code after its step. Writes dac_words.csv and returns
    the time of the step, the last clk4 edge before it and the code of its word, and the
    codes of the STEP_WORDS words whose edges follow it.
    """
    vdd = run.params["vdd"]
    time = data["time"]
    step_time = settled["t_lock"] + HOLD_CYCLES * period
    # the timer's step of D must land where the hold ends
    shifts = measure.crossings(time, data["shift"], 0.5 * step * 1e9, rising=step > 0)
    if not shifts.size or abs(shifts[0] - step_time) > period / 4:
        raise measure.MeasureError(f"the step of D came at {shifts[:1] * 1e9} ns, not at the end of the "
                                   f"hold ({step_time * 1e9:.3f} ns)")
    edges = measure.crossings(time, data["clk4"], vdd / 2, rising=True)
    edges = edges[(edges > settled["release"]) & (edges + 2 * period <= time[-1])]
    codes = [code_of(data, int(np.searchsorted(time, edge + 2 * period)), vdd) for edge in edges]
    with open(run.folder / "dac_words.csv", "w") as table:
        table.write("clk4_edge_ns,dac_code,after_step\n")
        for edge, code in zip(edges, codes):
            table.write(f"{edge * 1e9:.4f},{code},{int(edge > step_time)}\n")
    after = [code for edge, code in zip(edges, codes) if edge > step_time][:STEP_WORDS]
    measure.check_count(after, STEP_WORDS, "clk4 words after the small step")
    # the step lands a few tens of ps after a clk4 edge, before the code of that edge has settled
    held = [(edge, code) for edge, code in zip(edges, codes) if edge <= step_time]
    if not held:
        raise measure.MeasureError("no clk4 word between the detector's release and the small step")
    return {"before": held[-1][1], "edge": held[-1][0], "codes": after, "time": step_time}


def small_step_comparison(params, period, fit, words, vcd, release):
    """The model against the settling run on the small step's filter state (see the docstring).

    Returns the modelcompare.SmallStep.
    """
    step = STEP_TAU * params.tau_v
    step_codes = step / fit["gain_s"]
    edges, states, at_step = modelcompare.step_states(vcd, release, words["time"])
    if abs(edges[at_step - 1] - words["edge"]) > period / 4:
        raise measure.MeasureError(f"the logic's last clk4 edge before the step is at "
                                   f"{edges[at_step - 1] * 1e9:.3f} ns, the deck's at {words['edge'] * 1e9:.3f} ns")
    state = states[at_step]
    print(f"small step: D {step * 1e12:+.2f} ps ({step_codes:+.2f} codes at {fit['gain_s'] * 1e12:.3f} ps a code) "
          f"at {words['time'] * 1e9:.2f} ns; the model starts from the settling run's logic after its clk4 edge "
          f"at {words['edge'] * 1e9:.3f} ns (DAC {state.dac}, residue {state.flops['residue']} of "
          f"{GAIN_SCALE}, tracking phase {state.track_phase})", flush=True)
    small = modelcompare.small_step_error_pct(params, period, states, at_step, [words["before"]] + words["codes"],
                                              step, step_codes)

    # Print both records and each part
    print("  word  run state  model state  (codes)")
    for index, (ours, theirs) in enumerate(zip(small.run, small.model)):
        print(f"  {index:4d}  {ours:9.3f}  {theirs:11.3f}")
    band = modelcompare.SETTLING_BAND * abs(step_codes)
    for name, response in (("run", small.run_response), ("model", small.model_response)):
        print(f"  {name}: final state {response.final:.3f}, within {band:.3f} codes of it from word "
              f"{response.settling_words:.2f} ({response.settling_words * 4 * period * 1e9:.1f} ns), overshoot "
              f"{response.overshoot_pct:.1f}% of the step")
    print(f"small step: state {small.state_pct:.2f}%, settling time {small.settling_pct:.2f}%, overshoot "
          f"{small.overshoot_pct:.2f} points of the step", flush=True)
    return small


def model_comparison(params, period, band, preset, settled, tracking=False,
                     lock_count=LOCK_COUNT, label="settling run", gear=SETTLING_GEAR, end=None):
    """The large step's figure of the model against a run from the same preset (see the docstring).

    end, when given, is where the run's record of the large step ends (the small step's start).
    """
    # both records start where the detector leaves reset, as the run's errors already do;
    # the codes do not move before it
    kept = np.ones(len(settled["times"]), dtype=bool) if end is None else np.asarray(settled["times"]) <= end
    run_times = np.asarray(settled["times"])[kept] - settled["release"]
    run_errors = np.asarray(settled["errors"])[kept]
    error_pct, (run_centres, run_means, model_centres, model_means, step), lock_cycle = \
        modelcompare.large_step_error_pct(params, period, band, preset, run_times, run_errors, tracking,
                                          lock_count, gear)
    print(f"model: aligned with the {label} where its detector left reset", flush=True)
    print(f"model: step {step * 1e12:+.2f} ps from DAC {preset}; lock after "
          + (f"{lock_cycle * period * 1e9:.1f} ns" if lock_cycle else "no lock in the span")
          + f", {label} after {(settled['t_lock'] - settled['release']) * 1e9:.1f} ns", flush=True)
    for centre, mean in zip(model_centres, model_means):
        index = int(np.argmin(np.abs(run_centres - centre)))
        if abs(run_centres[index] - centre) < period:
            print(f"  {centre * 1e9:6.1f} ns: {label} {run_means[index] * 1e12:+7.2f} ps, "
                  f"model {mean * 1e12:+7.2f} ps")
    return error_pct


def report_power(run, period, cases, settled):
    """Transistor power over the transistor cycles plus the logic's Liberty estimate."""
    vdd = run.params["vdd"]
    powers = []
    for case in cases:
        time = case["data"]["time"]
        start = case["release"] + 2 * period
        powers.append(measure.supply_power(time, case["data"]["ivdd"], vdd, start, time[-1]))
    analog = float(np.mean(powers))
    print(f"power_analog_mw = {analog * 1e3:.4f}")
    print("power_analog_mw is the whole transistor deck's mean supply power over the transistor cycles")
    if not settled["locked"]:
        print("FAIL: no logic power estimate, because the settling run did not hold lock")
        return None
    start, _ = settled["hold"]
    logic = logic_power(run.folder / "settling.vcd", run.folder / "logic_power", start)
    print(f"power_logic_mw = {logic:.4f}")
    print("power_logic_mw is a Liberty estimate of the synthesised logic at the settling run's activity over the hold")
    print(f"power_mw = {analog * 1e3 + logic:.4f}")
    return analog * 1e3 + logic


def logic_power(vcd, folder, start):
    """Liberty estimate of the logic at the activity of the run's VCD from start on, in mW."""
    result = subprocess.run([sys.executable, str(spice.ROOT / "scripts" / "logic_power.py"),
                             str(vcd), "--build", str(folder), "--start", f"{start:.6e}"],
                            capture_output=True, text=True)
    for line in result.stdout.splitlines():
        print(f"  logic power: {line}")
    if result.returncode != 0:
        raise measure.MeasureError(f"logic power estimate failed: {result.stdout[-300:]}")
    found = spice.figures(result.stdout)
    if "logic_power_mw" not in found:
        raise measure.MeasureError("logic power estimate printed no logic_power_mw")
    return found["logic_power_mw"]


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}")
        sys.exit(1)

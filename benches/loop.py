#!/usr/bin/env python3
"""Closed loop in two runs, with the logic through d_cosim

The settling run keeps the feedback path on transistors (input buffer, bias, tap
buffers, samplers, detector and deserializer) with the logic through d_cosim. The
line is behavioural, fitted to the transistor line that this bench measures first
at the corner: D at the codes the run visits, its DAC gain, the lag of the DAC bias
behind a code step, and the tap 0 and tap 8 edges. The output buffers and the
interpolators only load the tap buffers, so they are capacitors of their measured
input charge. The run starts from preset codes about 2.5 tau_v late and runs until
lock has been held for 64 cycles; the static phase error is the mean over that hold.

The transistor cycles are the whole transistor deck alone, started in the
acquisition gear at the settled code offset by +tau_v/2 and by -tau_v/2 of line
delay, for ten input cycles. Each case must show a count of ones on the right side
of half and a DAC update of the right sign.

In both runs the logic's reset, register handover, bias settle and code change run
on a fast clock of the bench's own while the analog deck is static (see the
co-simulation wrapper), so the input clock starts only once the codes are in.

loop.model_error_pct compares the phase-domain model with the settling run on the
same phase step. The model starts from the same band and preset code in the same
gear, with the line measured here (points, DAC gain and lag) and the blocks measured
here. The tap 8 error of each, one value an input cycle from the first cycle at the
preset codes, is averaged over windows of 16 cycles (one tracking update), which
removes the acquisition gear's one-code dither. The figure is
100 * max |e_model - e_run| / |e_0| over the windows both records hold, where e_0 is
the settling run's mean error over its first four cycles.
"""
import math
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from ledvern import behavioural, bench, linefit, measure, modelcompare, spice, stimulus
from ledvern.linebench import deck_body as line_deck, line_delay, out_loads, TAPS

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
             + ["ph_en", "pia_en", "pib_en", "det_rst", "rst_n"]
             + [f"dsm{bit}" for bit in range(4)] + ["clk4", "s2", "s4", "s6"])
OUTPUTS = [f"ph{index}" for index in range(8)] + ["pia", "pib", "dummy_out"]
CODE_NODES = [f"d{bit}" for bit in range(8)] + [f"b{bit}" for bit in range(4)]
SAVED = (["aux0", "aux8", "tap0", "tap8", "lock", "clk4", "det_rst", "dsm0", "dsm1", "dsm2",
          "dsm3", "s2", "s4", "s6"] + CODE_NODES)

RESET_END = 0.2e-9
WRITES_START = 0.4e-9
PCLK_PERIOD = 50e-12
# The logic's start-up on its fast clock is over by about 1.5 ns
CLOCK_START = 2.5e-9
# Steps of 4 ps and more stop the detector with a time step too small
MAX_STEP = 3e-12
HOLD_CYCLES = 64
SLICE_CYCLES = 24
TRANSISTOR_CYCLES = 10
LOCK_COUNT = 4
STATE_ACQUIRE, STATE_TRACK = 4, 5
CONTROL = {STATE_TRACK: 0xC7, STATE_ACQUIRE: 0xC3}
PRESET_TAU = 2.5
FIT_OFFSETS = (-40, -20, 0, 16)
FIT_START = 0.1e-9
FIT_CYCLES = 4
FIT_STEP = 2
FIT_LAG_CYCLES = 8


def search_band(run, period, tau_v):
    """Band whose DAC range holds D = T with room for the preset, by open-loop runs."""
    folder = run.folder / "presets"
    folder.mkdir(exist_ok=True)
    spice.spiceinit(folder)
    (run.folder / "kit_cells.sp").write_text(spice.kit_cell("INVx2_ASAP7_75t_R"))
    cache = {}

    def delay(band, code):
        if (band, code) not in cache:
            deck = folder / f"b{band}_d{code}.sp"
            includes = (f".include {run.header}\n.include {run.netlist}\n"
                        f".include {run.folder / 'kit_cells.sp'}\n")
            deck.write_text("Preset search\n" + includes + line_deck(run, [(band, code)]))
            spice.run(deck)
            data = measure.read_wrdata(folder / f"band{band}_dac{code}.txt", TAPS)
            cache[(band, code)] = line_delay(data, run.params["vdd"] / 2)
            print(f"  band {band:2d} dac {code:3d}: D = {cache[(band, code)] * 1e12:.1f} ps",
                  flush=True)
        return cache[(band, code)]

    low, high = 0, 15
    while low < high:
        band = (low + high + 1) // 2
        if delay(band, 128) <= period:
            low = band
        else:
            high = band - 1
    band = low
    if delay(band, 0) < period + 2 * PRESET_TAU * tau_v and band < 15:
        band += 1
    points = [(code, delay(band, code)) for code in (0, 128, 255)]
    guess = linefit.code_for_delay(linefit.fit_polynomial(points), period, 0, 255)
    return band, int(round(guess))


def build_logic(folder, name, start_state, band, code):
    """The logic and its co-simulation wrapper, built to start in start_state at band and code."""
    sources = [spice.ROOT / "benches" / "cosim" / "ledvern_cosim.sv"] + sorted((spice.ROOT / "rtl").glob("*.sv"))
    vvp = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-DDUMP_VCD", f"-DSTART_STATE={start_state}",
               f"-DSTART_BAND={band}", f"-DSTART_DAC={code}", f'-DVCD_FILE="{name}.vcd"',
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
        f'.model logic d_cosim simulation="ivlng" sim_args=["{vvp}"]',
        "abridge_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] to_logic",
        "alogic [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] ["
        + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "abridge_out [" + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] ["
        + " ".join(LOGIC_OUTPUTS) + "] from_logic",
    ]


def stimulus_lines(vdd, period, band, code, start_state, stop_time):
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
    writes = [(0, band), (1, code), (4, LOCK_COUNT), (7, CONTROL[start_state])]
    events, writes_end = stimulus.register_writes(writes, WRITES_START, PCLK_PERIOD)
    events["pclk"] = stimulus.clock_events(RESET_END + PCLK_PERIOD / 2, CLOCK_START, PCLK_PERIOD)
    events["rst_n"] = [(RESET_END, 1)]
    events["stby"] = []
    for name, steps in events.items():
        lines.append(f"v_{name} {name} 0 pwl({stimulus.pwl(steps, vdd)})")
    return lines


def control_lines(stop_time, max_step, saved, hold=None):
    lines = [
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
    ]
    if hold is not None:
        lines.append(f"stop when v(lock) > {hold[0]:.4f}")
    lines.append(f"tran 1p {stop_time:.6e} 0 {max_step:.3e} uic")
    if hold is not None:
        lines += [
            "let stopped = time[length(time)-1]",
            f"if stopped < {stop_time * 0.999:.6e}",
            f"  let hold_end = stopped + {hold[1]:.6e}",
            "  delete all",
            "  stop when time > $&hold_end",
            "  resume",
            "end",
        ]
    lines += [
        "wrdata run.txt " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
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
        "xdet vdd 0 aux0 aux8 aux4 aux6 clk_cmp vbn vbp det_rst dout doutb ldv_detector",
        "xdes vdd 0 clk_cmp dout rst_n dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4",
    ]


def fit_line(run, period, band, guess, loads):
    """Transistor line at the corner and input frequency; returns the fit of D and its lag.

    Each code starts from its operating point and runs FIT_CYCLES input cycles, D being
    the mean over the last two. A code step from the lowest to the lock code FIT_STEP
    cycles in gives the lag of the DAC's replica biases behind a code change.
    """
    vdd = run.params["vdd"]
    codes = sorted({min(255, max(0, guess + offset)) for offset in FIT_OFFSETS})
    stop = FIT_START + FIT_CYCLES * period
    step_stop = FIT_START + (FIT_STEP + FIT_LAG_CYCLES) * period
    step_time = FIT_START + (FIT_STEP - 0.5) * period
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "ciref iref 0 50f",
        f"vsrc src 0 pulse({{vdd}} 0 {FIT_START:.6e} 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "xdrive 0 vdd src clk_in INVx2_ASAP7_75t_R",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        f".include {run.hier / 'ldv_line.sp'}",
        "xline vdd 0 line_in vbn " + " ".join(CODE_NODES) + " " + " ".join(TAPS) + " ldv_line",
    ] + tap_buffer_lines(loads)
    lines += [
        "* code bits from a kit inverter each, so they switch with a real edge at vdd",
    ]
    for bit in range(8):
        lines.append(f"vd{bit} nd{bit} 0 pwl(0 0 1 0)")
        lines.append(f"xd{bit} 0 vdd nd{bit} d{bit} INVx2_ASAP7_75t_R")
    for bit in range(4):
        lines.append(f"xb{bit} 0 vdd nb{bit} b{bit} INVx2_ASAP7_75t_R")
        lines.append(f"vb{bit} nb{bit} 0 dc {0 if band >> bit & 1 else vdd}")
    saved = TAPS + ["xline.vsn", "xline.vsp", "vbn", "vbp", "iref"]
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for code in codes:
        for bit in range(8):
            level = 0 if code >> bit & 1 else vdd
            lines.append(f"alter @vd{bit}[pwl] = [ 0 {level} 1 {level} ]")
        lines += [
            f"tran 1p {stop:.6e} 0 {MAX_STEP:.3e}",
            f"wrdata linefit_{code}.txt " + " ".join(f"v({name})" for name in saved),
            "let final_time = time[length(time)-1]",
            'echo "final_time = $&final_time"',
            "destroy all",
        ]
    # step from the lowest code to the lock code, every bit at once
    low, high = codes[0], int(round(guess))
    for bit in range(8):
        before = 0 if low >> bit & 1 else vdd
        after = 0 if high >> bit & 1 else vdd
        lines.append(f"alter @vd{bit}[pwl] = [ 0 {before} {step_time - 10e-12:.6e} {before} "
                     f"{step_time + 10e-12:.6e} {after} ]")
    lines += [
        f"tran 1p {step_stop:.6e} 0 {MAX_STEP:.3e}",
        "wrdata linefit_step.txt " + " ".join(f"v({name})" for name in saved),
        "let final_time = time[length(time)-1]",
        'echo "final_time = $&final_time"',
        "quit",
        ".endc",
        ".end",
    ]
    body = "\n".join(lines) + "\n"
    deck = run.deck("linefit", body, "Line fit at the corner", kit_cells=["INVx2_ASAP7_75t_R"])
    started = clock.time()
    log = spice.run(deck)
    finals = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("final_time")]
    measure.check_count(finals, len(codes) + 1, "line fit runs")
    for final, wanted in zip(finals, [stop] * len(codes) + [step_stop]):
        if final < wanted * 0.999:
            raise measure.MeasureError(f"a line fit run ended at {final:.3e} s of {wanted:.3e} s")

    points = []
    bias = {}
    for code in codes:
        data = measure.read_wrdata(run.folder / f"linefit_{code}.txt", saved)
        bias[code] = {node: float(data[node][0]) for node in ("vbn", "vbp", "iref", "xline.vsn", "xline.vsp")}
        starts, delays = linefit.cycle_delays(data["time"], [data[tap] for tap in TAPS], vdd / 2,
                                              FIT_START)
        measure.check_count(delays, 3, f"cycles at DAC {code}")
        points.append((code, float(np.mean(delays[1:3]))))
    coefficients = linefit.fit_polynomial(points)
    for code, value in points:
        print(f"  line fit: band {band} dac {code:3d}: D = {value * 1e12:.2f} ps "
              f"(polynomial {linefit.evaluate(coefficients, code) * 1e12:.2f} ps)", flush=True)

    # lag of both replica biases behind the code step
    data = measure.read_wrdata(run.folder / "linefit_step.txt", saved)
    time = data["time"]
    lags = []
    for node in ("xline.vsn", "xline.vsp"):
        value = data[node]
        before = float(np.interp(step_time - 0.5 * period, time, value))
        after = float(np.interp(step_stop, time, value))
        lags.append(linefit.fit_lag(time, value, step_time, before, after))
    lag = max(lags)
    print(f"  line fit: lag of vsn {lags[0] * 1e12:.1f} ps, vsp {lags[1] * 1e12:.1f} ps", flush=True)

    data = measure.read_wrdata(run.folder / f"linefit_{codes[-1]}.txt", saved)
    window = data["time"] > FIT_START + period
    rates = {}
    for tap in ("tap0", "tap8"):
        for rising, name in ((True, "rise"), (False, "fall")):
            rates[f"{name}{tap[3:]}_s"] = measure.edge_rate(data["time"][window], data[tap][window],
                                                            0.0, vdd, rising)
    lock_code = linefit.code_for_delay(coefficients, period, codes[0], codes[-1])
    gain = -(linefit.evaluate(coefficients, lock_code + 0.5) - linefit.evaluate(coefficients, lock_code - 0.5))
    print(f"line fit took {(clock.time() - started) / 60:.1f} min", flush=True)
    return {"band": band, "vdd": vdd, "codes": codes, "points": points, "d_coefficients": coefficients,
            "lag_s": lag, "lock_code": lock_code, "gain_s": gain, "bias": bias, **rates}


def start_voltages(fit, code, prefix=""):
    """.ic line with the bias and, for a transistor line, the DAC's replica nodes at a code.

    The values are the line fit's operating points, interpolated over its codes, so that a run
    that starts with uic needs no bias settle and no operating point.
    """
    codes = sorted(int(key) for key in fit["bias"])
    values = {node: float(np.interp(code, codes, [fit["bias"][key][node] for key in sorted(fit["bias"], key=int)]))
              for node in ("vbn", "vbp", "iref", "xline.vsn", "xline.vsp")}
    nodes = ["vbn", "vbp"] + (["xline.vsn", "xline.vsp"] if prefix else [])
    # The supplies start at their level too, or the bias decoupling to vdd kicks vbp and vsp
    return (f".ic v(vdd)={fit['vdd']:.4f} v(vbench)={fit['vdd']:.4f} "
            + " ".join(f"v({prefix}{node})={values[node]:.5f}" for node in nodes)
            + f" v(iref)={values['iref']:.5f}")


def settling_deck(run, name, period, fit, loads, preset, stop, max_step, hold):
    vdd = run.params["vdd"]
    start_ns = linefit.evaluate(fit["d_coefficients"], preset)
    model = dict(fit, d_start_s=start_ns)
    lines = stimulus_lines(vdd, period, fit["band"], preset, STATE_ACQUIRE, stop)
    lines += feedback_lines(run)
    lines.append(behavioural.line_subckt(model, vdd, taps=FEEDBACK_TAPS).rstrip())
    lines.append("xline vdd line_in " + " ".join(CODE_NODES) + " "
                 + " ".join(f"tap{index}" for index in FEEDBACK_TAPS) + " ldv_line_model")
    lines.append(start_voltages(fit, preset))
    lines += tap_buffer_lines(loads, FEEDBACK_TAPS)
    lines += logic_lines(vdd, build_logic(run.folder, name, STATE_ACQUIRE, fit["band"], preset))
    lines += control_lines(stop, max_step, SAVED, hold)
    return "\n".join(lines) + "\n"


def transistor_deck(run, name, period, fit, code, stop, max_step, saved, state=STATE_ACQUIRE, hold=None):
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
    lines += logic_lines(vdd, build_logic(run.folder, name, state, band, code))
    lines += control_lines(stop, max_step, saved, hold)
    return "\n".join(lines) + "\n"


def run_deck(run, name, body, title, stop):
    deck = run.deck(name, body, title, kit_cells=["INVx2_ASAP7_75t_R"])
    started = clock.time()
    log = spice.run(deck)
    minutes = (clock.time() - started) / 60
    final = spice.figures(log).get("final_time")
    if final is None:
        raise measure.MeasureError(f"{name}: the run printed no final time")
    (run.folder / f"{name}.txt").unlink(missing_ok=True)
    (run.folder / "run.txt").rename(run.folder / f"{name}.txt")
    return final, minutes


def code_of(data, index, vdd):
    return sum(int(data[f"d{bit}"][index] > vdd / 2) << bit for bit in range(8))


def band_of(data, index, vdd):
    return sum(int(data[f"b{bit}"][index] > vdd / 2) << bit for bit in range(4))


def update_errors(data, period, vdd, start):
    """Tap 8 error at the tap buffers for every input cycle after start, with its time."""
    time = data["time"]
    edges0 = measure.crossings(time, data["aux0"], vdd / 2)
    edges8 = measure.crossings(time, data["aux8"], vdd / 2)
    edges8 = edges8[edges8 > start]
    errors = measure.pair_errors(edges8, edges0, period)
    times = np.array([edge for edge in edges8
                      if np.min(np.abs(edges0 - edge)) < period / 2])
    return times, errors


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--max-step-scale", type=float, default=1.0)
    parser.add_argument("--max-cycles", type=int, default=600)
    parser.add_argument("--tau-v", type=float, default=4e-12, help="Vernier step in s")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor deck from the preset instead of the two runs")
    parser.add_argument("--stop-after", choices=["fit", "slice", "settling"], default=None)
    args = parser.parse_args()
    run = bench.Run(args, "loop")
    vdd = run.params["vdd"]
    period = 1e-6 / run.params["lock_mhz"]
    max_step = min(period / 170, MAX_STEP) * args.max_step_scale
    tau_v = args.tau_v
    print(f"loop bench at {run.settings['name']}, {run.params['lock_mhz']:.0f} MHz", flush=True)

    # find the band and fit the transistor line around D = T
    band, guess = search_band(run, period, tau_v)
    print(f"band {band}, D = T near DAC {guess}", flush=True)
    loads = out_loads(run)
    fit = fit_line(run, period, band, guess, loads)
    preset_delay = period + PRESET_TAU * tau_v
    preset = int(math.floor(linefit.code_for_delay(fit["d_coefficients"], preset_delay, 0, 255)))
    print(f"line fit: D = T at DAC {fit['lock_code']:.2f}, {fit['gain_s'] * 1e12:.3f} ps a code, "
          f"lag {fit['lag_s'] * 1e12:.1f} ps; preset DAC {preset}, "
          f"{(linefit.evaluate(fit['d_coefficients'], preset) - period) * 1e12:.1f} ps late", flush=True)
    if args.stop_after == "fit":
        return 0
    if args.full:
        return full_loop(run, period, fit, preset, max_step, args.max_cycles)

    # time a slice of the settling run
    slice_stop = CLOCK_START + SLICE_CYCLES * period
    body = settling_deck(run, "slice", period, fit, loads, preset, slice_stop, max_step, None)
    final, minutes = run_deck(run, "slice", body, "Settling run slice", slice_stop)
    per_cycle = minutes * 60 / SLICE_CYCLES
    print(f"settling run cost: {per_cycle:.2f} s a cycle over a {SLICE_CYCLES}-cycle slice "
          f"(with {CLOCK_START * 1e9:.0f} ns of start-up)", flush=True)
    print(f"settling_seconds_per_cycle = {per_cycle:.3f}")
    projected = per_cycle * args.max_cycles / 60
    print(f"settling run projected at {projected:.1f} min for {args.max_cycles} cycles", flush=True)
    if args.stop_after == "slice":
        return 0

    # settle until lock has been held
    stop = CLOCK_START + args.max_cycles * period
    body = settling_deck(run, "settling", period, fit, loads, preset, stop, max_step,
                         (vdd / 2, HOLD_CYCLES * period))
    final, minutes = run_deck(run, "settling", body, "Settling run", stop)
    print(f"settling run took {minutes:.1f} min", flush=True)
    data = measure.read_wrdata(run.folder / "settling.txt", SAVED + ["ivdd"])
    settled = report_settling(data, run, period, fit, preset, final)
    if args.stop_after == "settling":
        return 0

    # transistor cycles at the settled code plus and minus tau_v/2
    cases = transistor_cycles(run, period, fit, settled, tau_v, max_step)
    power = report_power(run, period, cases, settled)
    locked = int(settled["locked"] and all(case["passed"] for case in cases))
    print(f"locked = {locked}")
    print("locked is 1 only when the settling run held lock and both transistor cases passed")
    print(f"loop bench took {run.minutes():.1f} minutes")
    return 0


def full_loop(run, period, fit, preset, max_step, max_cycles):
    """Whole transistor deck from the preset codes until lock has been held."""
    vdd = run.params["vdd"]
    stop = CLOCK_START + max_cycles * period
    saved = ["xtop.aux0", "xtop.aux8", "xtop.tap0", "xtop.tap8", "lock"] + CODE_NODES
    body = transistor_deck(run, "full", period, fit, preset, stop, max_step, saved, STATE_TRACK,
                           (vdd / 2, HOLD_CYCLES * period))
    final, minutes = run_deck(run, "full", body, "Whole transistor loop", stop)
    print(f"whole transistor loop took {minutes:.1f} min", flush=True)
    data = measure.read_wrdata(run.folder / "full.txt", saved + ["ivdd"])
    settled = report_settling(data, run, period, fit, preset, final, prefix="xtop.")
    print(f"locked = {int(settled['locked'])}")
    print("locked is the whole transistor loop's, from the preset codes")
    return 0


def report_settling(data, run, period, fit, preset, final, prefix=""):
    """Lock, static phase error and settling of a run from preset codes (prefix names the tap nodes' instance)."""
    vdd = run.params["vdd"]
    time = data["time"]
    measure.check_final_time(time, final, rel=1e-6)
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
    times, errors = measure.phase_errors(data, vdd / 2, period, CLOCK_START, time[-1],
                                         nodes=(prefix + "aux8", prefix + "aux0"))
    codes = [code_of(data, min(np.searchsorted(time, edge), len(time) - 1), vdd) for edge in times]
    with open(run.folder / "lock_transient.csv", "w") as table:
        table.write("time_ns,phase_error_ps,dac_code,lock\n")
        for edge, error, code in zip(times, errors, codes):
            index = min(np.searchsorted(time, edge), len(time) - 1)
            table.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{code},{int(data['lock'][index] > vdd / 2)}\n")
    result = {"locked": locked, "times": times, "errors": errors, "codes": codes}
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
    settle = measure.settle_time(times, errors, CLOCK_START, 1e-12)
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"settling run: static phase error {error * 1e12:+.3f} ps at the tap buffers, "
          f"{raw * 1e12:+.3f} ps at the tap nodes (tap 8 late is positive), "
          f"mean over the {HOLD_CYCLES}-cycle hold")
    print(f"settle_ns = {settle * 1e9:.2f}")
    print(f"settling run: lock {(t_lock - CLOCK_START) * 1e9:.1f} ns after the input clock "
          f"started, from DAC {preset}; DAC {settled_code} over the hold "
          f"({min(hold_codes)} to {max(hold_codes)})", flush=True)
    result.update(error=error, t_lock=t_lock, code=settled_code, hold=(start, stop))
    return result


def transistor_cycles(run, period, fit, settled, tau_v, max_step):
    """Whole transistor deck for ten cycles at the settled code offset by plus and minus tau_v/2."""
    vdd = run.params["vdd"]
    offset = max(1, int(round(tau_v / 2 / fit["gain_s"])))
    stop = CLOCK_START + (TRANSISTOR_CYCLES + 1) * period
    saved = ["xtop.aux0", "xtop.aux8", "xtop.dout", "clk4", "lock"] + CODE_NODES + ["xtop.clk_cmp"]
    cases = []
    for sign in (+1, -1):
        # tap 8 late (D above T) wants more DAC current, so ones above half and the DAC up
        code = settled["code"] - sign * offset
        if not 0 <= code <= 255:
            raise measure.MeasureError(f"DAC {code} of the transistor case lies outside the DAC")
        name = f"cycles_{'late' if sign > 0 else 'early'}"
        body = transistor_deck(run, name, period, fit, code, stop, max_step, saved)
        final, minutes = run_deck(run, name, body, "Transistor cycles", stop)
        data = measure.read_wrdata(run.folder / f"{name}.txt", saved + ["ivdd"])
        measure.check_final_time(data["time"], stop, rel=1e-3)
        time = data["time"]
        clock_edges = measure.crossings(time, data["xtop.clk_cmp"], vdd / 2, rising=True)
        clock_edges = clock_edges[clock_edges > CLOCK_START]
        # the decision of each cycle is read just before the next comparator clock
        samples = clock_edges[1:] - 10e-12
        bits = [int(np.interp(moment, time, data["xtop.dout"]) > vdd / 2) for moment in samples]
        bits = bits[:TRANSISTOR_CYCLES]
        measure.check_count(bits, TRANSISTOR_CYCLES, "comparator decisions")
        ones = sum(bits)
        final_code = code_of(data, len(time) - 1, vdd)
        moved = final_code - code
        right_count = ones > TRANSISTOR_CYCLES / 2 if sign > 0 else ones < TRANSISTOR_CYCLES / 2
        right_move = moved * sign > 0
        passed = right_count and right_move
        label = "late by tau_v/2" if sign > 0 else "early by tau_v/2"
        print(f"transistor cycles, {label} (DAC {code}): {ones} ones in {TRANSISTOR_CYCLES} "
              f"decisions, DAC {code} to {final_code}; {'pass' if passed else 'FAIL'} "
              f"({minutes:.1f} min)", flush=True)
        cases.append({"sign": sign, "code": code, "ones": ones, "moved": moved, "passed": passed,
                      "data": data, "minutes": minutes})
    return cases


def model_comparison(params, period, band, preset, settled, tracking=False,
                     lock_count=LOCK_COUNT, label="settling run"):
    """loop.model_error_pct of the model against a run from the same preset (see the docstring)."""
    run_times = settled["times"] - CLOCK_START
    times, errors, lock_cycle = modelcompare.model_errors(params, period, band, preset, run_times[-1],
                                                          tracking, lock_count)
    error_pct, (run_centres, run_means, model_centres, model_means, step) = \
        modelcompare.model_error_pct(run_times, settled["errors"], times, errors, period)
    print(f"model: step {step * 1e12:+.2f} ps from DAC {preset}; lock after "
          + (f"{lock_cycle * period * 1e9:.1f} ns" if lock_cycle else "no lock in the span")
          + f", {label} after {(settled['t_lock'] - CLOCK_START) * 1e9:.1f} ns", flush=True)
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
        start = CLOCK_START + 2 * period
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
    sys.exit(main())

#!/usr/bin/env python3
"""Closed loop on transistors with the logic through d_cosim"""
import math
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from ledvern import bench, measure, spice, stimulus
from ledvern.linebench import deck_body as line_deck, line_delay, TAPS

VVP = spice.ROOT / "build" / "logic" / "ledvern_cosim_vcd.vvp"
LOGIC_INPUTS = (["clk4", "rst_n", "stby"] + [f"dsm{bit}" for bit in (3, 2, 1, 0)]
                + ["s2", "s4", "s6", "pclk", "reg_we"] + [f"reg_addr{bit}" for bit in (2, 1, 0)]
                + [f"reg_wdata{bit}" for bit in range(7, -1, -1)])
LOGIC_OUTPUTS = ([f"b{bit}" for bit in range(3, -1, -1)] + [f"d{bit}" for bit in range(7, -1, -1)]
                 + ["pia_es1", "pia_es0", "pia_os1", "pia_os0"]
                 + [f"pia_w{bit}" for bit in range(3, -1, -1)]
                 + ["pib_es1", "pib_es0", "pib_os1", "pib_os0"]
                 + [f"pib_w{bit}" for bit in range(3, -1, -1)]
                 + ["ph_en", "pia_en", "pib_en", "det_rst", "lock", "calfail"]
                 + [f"reg_rdata{bit}" for bit in range(7, -1, -1)])
TOP_LOGIC = ([f"b{bit}" for bit in range(4)] + [f"d{bit}" for bit in range(8)]
             + [f"pia_es{bit}" for bit in range(2)] + [f"pia_os{bit}" for bit in range(2)]
             + [f"pia_w{bit}" for bit in range(4)]
             + [f"pib_es{bit}" for bit in range(2)] + [f"pib_os{bit}" for bit in range(2)]
             + [f"pib_w{bit}" for bit in range(4)]
             + ["ph_en", "pia_en", "pib_en", "det_rst", "rst_n"]
             + [f"dsm{bit}" for bit in range(4)] + ["clk4", "s2", "s4", "s6"])
OUTPUTS = [f"ph{index}" for index in range(8)] + ["pia", "pib", "dummy_out"]
SAVED = (["xtop.aux0", "xtop.aux8", "xtop.tap0", "xtop.tap8", "ph0", "dummy_out", "lock",
          "clk4", "det_rst", "ph_en"] + [f"d{bit}" for bit in range(8)] + [f"b{bit}" for bit in range(4)]
         + [f"dsm{bit}" for bit in range(4)] + ["s2", "s4", "s6"])

RAMP = 1e-9
# Steps of 4 ps and more stop the detector with a time step too small
MAX_STEP = 3e-12
RESET_END = 3e-9
PCLK_PERIOD = 1e-9
PCLK_STOP = 100e-9
WRITES_START = 8e-9
HOLD_CYCLES = 64
SLICE_CYCLES = 20
LOCK_COUNT = 8
CONTROL_GO_PRESET_TRACK = 0xC7
WRITES = ["band", "dac", "lock count", "control"]
PHASE_ERROR = 10e-12


def search_presets(run, period):
    """Band and DAC code that make the line one period long, by open-loop runs."""
    folder = run.folder / "presets"
    folder.mkdir(exist_ok=True)
    spice.spiceinit(folder)
    cache = {}

    def delay(band, code):
        if (band, code) not in cache:
            body = line_deck(run, [(band, code)])
            deck = folder / f"b{band}_d{code}.sp"
            includes = f".include {run.header}\n.include {run.netlist}\n.include {run.folder / 'kit_cells.sp'}\n"
            deck.write_text("Preset search\n" + includes + body)
            spice.run(deck)
            data = measure.read_wrdata(folder / f"band{band}_dac{code}.txt", TAPS)
            cache[(band, code)] = line_delay(data, run.params["vdd"] / 2)
            print(f"  band {band:2d} dac {code:3d}: D = {cache[(band, code)] * 1e12:.1f} ps",
                  flush=True)
        return cache[(band, code)]

    (run.folder / "kit_cells.sp").write_text(spice.kit_cell("INVx2_ASAP7_75t_R"))
    low, high = 0, 15
    while low < high:
        band = (low + high + 1) // 2
        if delay(band, 128) <= period:
            low = band
        else:
            high = band - 1
    band = low
    if delay(band, 0) < period + PHASE_ERROR and band < 15:
        band += 1
    low, high = 0, 255
    while high - low > 1:
        middle = (low + high) // 2
        if delay(band, middle) > period:
            low = middle
        else:
            high = middle
    code = low if abs(delay(band, low) - period) < abs(delay(band, high) - period) else high
    step = (delay(band, 0) - delay(band, 255)) / 255
    if step <= 0:
        raise measure.MeasureError("the DAC does not tune the line")
    offset = round(PHASE_ERROR / step)
    preset = max(0, code - offset)
    return band, code, preset, step


def loop_body(run, period, band, preset, stop_time, max_step, saved=SAVED):
    vdd = run.params["vdd"]
    lines = [
        "* supplies ramp up from zero, so the run starts at power-up and needs no operating point",
        f"vdd vdd 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        f"vbench vbench 0 pwl(0 0 {RAMP:.3e} {{vdd}})",
        "iref vbench iref 10u",
        "* pin capacitance of the reference input",
        "ciref iref 0 50f",
        "* input through a kit inverter from a source with 15 ps edges",
        f"vsrc src 0 pulse(0 {{vdd}} 0 15p 15p {period / 2 - 15e-12:.6e} {period:.6e})",
        "xdrive 0 vbench src clk_in INVx2_ASAP7_75t_R",
        f".include {run.hier / 'ldv_line.sp'}",
        f".include {run.hier / 'ldv_detector.sp'}",
        f".include {run.hier / 'ledvern_top.sp'}",
        "xtop vdd 0 clk_in iref " + " ".join(OUTPUTS) + " " + " ".join(TOP_LOGIC) + " ledvern_top",
    ]
    for name in OUTPUTS:
        lines.append(f"cload_{name} {name} 0 5f")

    # register port and reset
    writes = [(0, band), (1, preset), (4, LOCK_COUNT), (7, CONTROL_GO_PRESET_TRACK)]
    events, writes_end = stimulus.register_writes(writes, WRITES_START, PCLK_PERIOD)
    assert len(writes) == len(WRITES)
    events["pclk"] = stimulus.clock_events(1e-9 + PCLK_PERIOD / 2, min(stop_time, PCLK_STOP),
                                           PCLK_PERIOD)
    events["rst_n"] = [(RESET_END, 1)]
    events["stby"] = []
    for name, steps in events.items():
        lines.append(f"v_{name} {name} 0 pwl({stimulus.pwl(steps, vdd)})")

    # logic through d_cosim
    lines += [
        f".model to_logic adc_bridge(in_low={vdd / 2:.4f} in_high={vdd / 2:.4f} rise_delay=1p fall_delay=1p)",
        f".model from_logic dac_bridge(out_low=0 out_high={vdd} t_rise=20p t_fall=20p)",
        f'.model logic d_cosim simulation="ivlng" sim_args=["{VVP}"]',
        "abridge_in [" + " ".join(LOGIC_INPUTS) + "] [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] to_logic",
        "alogic [" + " ".join(f"l_{name}" for name in LOGIC_INPUTS) + "] ["
        + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] logic",
        "abridge_out [" + " ".join(f"l_{name}" for name in LOGIC_OUTPUTS) + "] ["
        + " ".join(LOGIC_OUTPUTS) + "] from_logic",
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "save " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
        f"stop when v(lock) > {vdd / 2:.4f}",
        f"tran 1p {stop_time:.6e} 0 {max_step:.3e} uic",
        "let stopped = time[length(time)-1]",
        f"if stopped < {stop_time * 0.999:.6e}",
        f"  let hold_end = stopped + {HOLD_CYCLES * period:.6e}",
        "  delete all",
        "  stop when time > $&hold_end",
        "  resume",
        "end",
        "wrdata loop.txt " + " ".join(f"v({name})" for name in saved) + " i(vdd)",
        "let final_time = time[length(time)-1]",
        'echo "final_time = $&final_time"',
        "quit",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n", writes_end


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--max-step-scale", type=float, default=1.0)
    parser.add_argument("--max-cycles", type=int, default=520)
    parser.add_argument("--budget", type=float, default=30.0,
                        help="minutes a corner other than the nominal typical one may take")
    parser.add_argument("--full", action="store_true",
                        help="run the whole transistor loop at any corner, whatever its projection")
    parser.add_argument("--save", default="", help="comma-separated extra nodes to write")
    parser.add_argument("--report-only", action="store_true",
                        help="measure the waveforms of an earlier run in the run folder")
    args = parser.parse_args()
    run = bench.Run(args, "loop")
    saved = SAVED + [node for node in args.save.split(",") if node]
    vdd = run.params["vdd"]
    period = 1e-6 / run.params["lock_mhz"]
    max_step = min(period / 170, MAX_STEP) * args.max_step_scale
    if not VVP.exists():
        raise SystemExit(f"{VVP} is missing: run make logic first")
    print(f"loop bench at {run.settings['name']}, {run.params['lock_mhz']:.0f} MHz", flush=True)
    if args.report_only:
        writes_end = WRITES_START + 2 * PCLK_PERIOD * len(WRITES)
        data = measure.read_wrdata(run.folder / "loop.txt", saved + ["ivdd"])
        report(data, run, period, writes_end)
        return 0

    # find preset codes open-loop
    band, code, preset, step = search_presets(run, period)
    print(f"preset: band {band}, DAC {code} gives D = T; preset DAC {preset} "
          f"({step * 1e12:.3f} ps a code, about {PHASE_ERROR * 1e12:.0f} ps late)", flush=True)

    # time a short slice first
    full_stop = args.max_cycles * period
    slice_stop = SLICE_CYCLES * period
    body, writes_end = loop_body(run, period, band, preset, slice_stop, max_step)
    deck = run.deck("slice", body.replace("stop when v(lock)", "* stop when v(lock)"),
                    "Closed loop slice", kit_cells=["INVx2_ASAP7_75t_R"])
    started = clock.time()
    spice.run(deck)
    per_cycle = (clock.time() - started) / SLICE_CYCLES
    projected = per_cycle * args.max_cycles / 60
    print(f"slice: {SLICE_CYCLES} cycles from power-up in {per_cycle * SLICE_CYCLES / 60:.2f} min; "
          f"projected {projected:.1f} min for {args.max_cycles} cycles", flush=True)
    print(f"projected_minutes = {projected:.2f}")

    # The typical corner always runs whole, because its lock row needs the
    # transistor loop. Elsewhere a run over budget stops here and fails.
    nominal = run.settings["name"] == "tt" and run.params.get("wire_scale", 1.0) == 1.0
    if not (nominal or args.full) and projected > args.budget:
        print(f"FAIL: not run: projected {projected:.0f} min is over the {args.budget:.0f}-minute "
              "budget at this corner, and the two-run form is not built")
        return 1

    # run until lock is held
    body, writes_end = loop_body(run, period, band, preset, full_stop, max_step, saved)
    deck = run.deck("loop", body, "Closed loop", kit_cells=["INVx2_ASAP7_75t_R"])
    started = clock.time()
    spice.run(deck)
    print(f"loop run took {(clock.time() - started) / 60:.1f} min", flush=True)

    data = measure.read_wrdata(run.folder / "loop.txt", saved + ["ivdd"])
    report(data, run, period, writes_end)
    print(f"loop bench took {run.minutes():.1f} minutes")
    return 0


def logic_power(vcd, folder):
    """Liberty estimate of the logic at the activity of the run's VCD, in mW."""
    result = subprocess.run([sys.executable, str(spice.ROOT / "scripts" / "logic_power.py"),
                             str(vcd), "--build", str(folder)],
                            capture_output=True, text=True, timeout=600)
    for line in result.stdout.splitlines():
        print(f"  logic power: {line}")
    if result.returncode != 0:
        raise measure.MeasureError(f"logic power estimate failed: {result.stdout[-300:]}")
    found = spice.figures(result.stdout)
    if "logic_power_mw" not in found:
        raise measure.MeasureError("logic power estimate printed no logic_power_mw")
    return found["logic_power_mw"]


def report(data, run, period, writes_end):
    vdd = run.params["vdd"]
    time = data["time"]
    lock_edges = measure.crossings(time, data["lock"], vdd / 2, rising=True)
    locked = 0
    t_lock = math.nan
    if lock_edges.size:
        t_lock = lock_edges[0]
        hold_end = t_lock + HOLD_CYCLES * period
        window = (time >= t_lock + period) & (time <= hold_end)
        if time[-1] >= hold_end * 0.999 and np.all(data["lock"][window] > vdd / 2):
            locked = 1
    print(f"locked = {locked}")

    if locked:
        start, stop = t_lock, t_lock + HOLD_CYCLES * period
    else:
        start, stop = max(writes_end, time[-1] - HOLD_CYCLES * period), time[-1]
        print(f"lock not held: figures below are from the last {HOLD_CYCLES} cycles")
    edges0 = measure.crossings(time, data["xtop.aux0"], vdd / 2)
    edges8 = measure.crossings(time, data["xtop.aux8"], vdd / 2)
    inside = (edges8 >= start) & (edges8 <= stop)
    error = measure.static_phase_error(edges8[inside], edges0, period)
    raw0 = measure.crossings(time, data["xtop.tap0"], vdd / 2)
    raw8 = measure.crossings(time, data["xtop.tap8"], vdd / 2)
    raw_inside = (raw8 >= start) & (raw8 <= stop)
    raw = measure.static_phase_error(raw8[raw_inside], raw0, period)
    print(f"static_phase_error_ps = {abs(error) * 1e12:.3f}")
    print(f"static phase error at the tap buffers {error * 1e12:+.3f} ps, "
          f"at the tap nodes {raw * 1e12:+.3f} ps (tap 8 late is positive)")

    power = measure.average_power(time, -data["ivdd"], vdd, start, stop)
    print(f"power_analog_mw = {power * 1e3:.4f}")
    print("power_analog_mw is the transistors' mean supply power over the window above")
    logic = logic_power(run.folder / "ledvern_logic.vcd", run.folder / "logic_power")
    print(f"power_logic_mw = {logic:.4f}")
    print("power_logic_mw is a Liberty estimate of the synthesised logic at this run's activity")
    print(f"power_mw = {power * 1e3 + logic:.4f}")

    # per-cycle error for the settling time and the lock transient plot
    times, errors = [], []
    for edge in edges8[edges8 > writes_end]:
        nearest = edges0[np.argmin(np.abs(edges0 - edge))]
        if abs(edge - nearest) < period / 2:
            times.append(edge)
            errors.append(edge - nearest)
    times, errors = np.array(times), np.array(errors)
    try:
        settle = measure.settle_time(times, errors, writes_end, 1e-12)
        print(f"settle_ns = {settle * 1e9:.2f}")
    except measure.MeasureError as error:
        print(f"settling not measured: {error}")
    code = sum((data[f"d{bit}"] > vdd / 2) * (1 << bit) for bit in range(8))
    with open(run.folder / "lock_transient.csv", "w") as table:
        table.write("time_ns,phase_error_ps,dac_code,lock\n")
        for edge, error in zip(times, errors):
            index = min(np.searchsorted(time, edge), len(time) - 1)
            table.write(f"{edge * 1e9:.4f},{error * 1e12:.3f},{code[index]},"
                        f"{int(data['lock'][index] > vdd / 2)}\n")
    if locked:
        print(f"lock_ns = {(t_lock - writes_end) * 1e9:.2f}")
    return locked, error, power


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Block bench: line, DTC, detector and samplers at the corner, then the model"""
import json
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import numpy as np

from ledvern import bench, blocks, measure, spice
from ledvern.linebench import TAPS
from model import figures, gain
from model.detector import Detector
from model.line import Line
from model.params import BlockParams, save

CELLS = ["ldv_bias", "ldv_inbuf", "ldv_stage", "ldv_dac", "ldv_tapbuf", "ldv_vdtc", "ldv_pfd",
         "ldv_cp", "ldv_int2", "ldv_cmp", "ldv_des4", "ldv_sampler"]
INPUT_FREQUENCY = (1.6e9, 2.4e9)
PS = 1e-12


def finals(log, count, stops, what):
    """Final time of each transient in a log, each checked against its stop time."""
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("final_time")]
    measure.check_count(values, count, f"{what} transients")
    for value, stop in zip(values, stops):
        if value < stop * (1 - 1e-4):
            raise measure.MeasureError(f"{what}: a transient ended at {value:.4e} s of {stop:.4e} s")


def measure_line(run, period):
    """D at the planned band and code points, the code step, and both sensitivities."""
    vdd = run.params["vdd"]
    edges = blocks.line_plan(period)
    stop = edges[-1].time + blocks.SLOW_GAP
    temperature = run.settings["temp"] + blocks.TEMPERATURE_STEP
    body, saved = blocks.line_deck_body(run.hier, vdd, edges, stop, period / 2, [temperature])
    deck = run.deck("line", body, "Line points, code step and supply step",
                    kit_cells=["INVx2_ASAP7_75t_R"])
    started = clock.time()
    log = spice.run(deck)
    finals(log, 2, [stop, edges[0].time + 1.2e-9], "line")
    data = measure.read_wrdata(run.folder / "line_run.txt", saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    delays = blocks.edge_delays(data, vdd / 2, edges)
    blocks.check_gaps(edges, delays)
    for edge, (start, delay), good in zip(edges, delays, blocks.clean_edges(edges, delays)):
        print(f"  line edge at {edge.time * 1e9:6.2f} ns: band {edge.band:2d} dac {edge.code:3d} "
              f"supply {edge.supply:.2f}: D = {delay * 1e12:7.2f} ps ({edge.role}"
              f"{'' if good else ', crossed a change'})", flush=True)

    clean = blocks.clean_edges(edges, delays)

    def role(name):
        return [(edge, start, delay) for edge, (start, delay), good in zip(edges, delays, clean)
                if edge.role == name and good]

    # Bank points at mid code and both DAC ends, each an edge alone in the line
    points = {(edge.band, edge.code): delay for edge, _, delay in role("bank") + role("end")}
    alone, *periodic = role("before")
    points[(8, blocks.MID_CODE)] = alone[2]
    measure.check_count(periodic, 2, "edges at the loop's period before the code step")
    before = float(np.mean([delay for _, _, delay in periodic]))
    rows = blocks.bank_points(points)
    print(f"  bank: band 15 less the sum of its bits' rises {blocks.bank_superposition(points) * 1e12:+.2f} ps "
          f"at dac {blocks.MID_CODE}", flush=True)

    # Code step at band 8, leaving out the first edge, which crosses the line while the
    # DAC's fast part still moves
    stepped = role("step")
    measure.check_count(stepped, 5, "step edges clear of the supply step")
    step_time = next(edge.time - edge.lead for edge in edges if edge.role == "step")
    final, kick, lag = blocks.fit_step([start + delay / 2 - step_time for _, start, delay in stepped[1:]],
                                       [delay for _, _, delay in stepped[1:]], before)
    gain = (before - final) / blocks.STEP_CODES
    if gain <= 0:
        raise measure.MeasureError(f"D rose with the code ({gain * 1e12:.3f} ps a code)")
    rows.append((8, blocks.MID_CODE + blocks.STEP_CODES, final - before + alone[2]))
    print(f"  code step {blocks.MID_CODE} to {blocks.MID_CODE + blocks.STEP_CODES} at band 8: "
          f"{gain * 1e12:.3f} ps a code, kick {kick:.3f}, lag {lag * 1e12:.1f} ps", flush=True)

    # Supply step after the code step
    settled = float(np.mean([delay for _, _, delay in stepped[-2:]]))
    lowered = role("supply")
    measure.check_count(lowered, 2, "edges after the supply step")
    lowered = float(np.mean([delay for _, _, delay in lowered[-2:]]))
    supply = blocks.relative_change(settled, lowered, -blocks.SUPPLY_STEP * vdd)

    # Temperature step on the first edge, from its own operating point
    hot = measure.read_wrdata(run.folder / "line_temp0.txt", TAPS)
    hot_delay = blocks.edge_delays(hot, vdd / 2, edges[:1])[0][1]
    heat = blocks.relative_change(delays[0][1], hot_delay, blocks.TEMPERATURE_STEP)
    print(f"  D changes by {supply * 100:+.1f}% a volt of supply ({(lowered - settled) * 1e12:+.2f} ps at "
          f"band 8) and {heat * 1e6:+.0f} ppm a kelvin ({(hot_delay - delays[0][1]) * 1e12:+.2f} ps "
          f"over {blocks.TEMPERATURE_STEP:.0f} K at band 0)", flush=True)
    print(f"  line run took {(clock.time() - started) / 60:.1f} min", flush=True)
    return dict(rows=rows, gain=gain, kick=kick, lag=lag, supply=supply, heat=heat)


def measure_dtc(run):
    """The DTC step from the DTC leaf deck, through the bench's header and leaf netlist."""
    started = clock.time()
    text = (spice.ROOT / "benches" / "ldv_vdtc.sp").read_text()
    deck = spice.prepare(text, run.folder / "dtc", header_path=run.header, netlist_path=run.netlist)
    log = spice.run(deck)
    broken = [line for line in log.splitlines()
              if line.startswith("FAIL") and ("stopped" in line or "no " in line)]
    if broken:
        raise measure.MeasureError(f"DTC run: {broken[0]}")
    found = spice.figures(log)
    if "vernier_step_ps" not in found:
        raise measure.MeasureError("the DTC run printed no vernier_step_ps")
    step = found["vernier_step_ps"] * PS
    if not 0 < step < 50 * PS:
        raise measure.MeasureError(f"implausible DTC step {step / PS:.2f} ps")
    print(f"  DTC step {step / PS:.3f} ps, path mismatch {found.get('path_mismatch_ps', float('nan')):+.3f} ps "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)
    return step


def measure_detector(run, period, tau):
    """Step, offset and clip levels of the detector from its integrators, and its bit density."""
    vdd = run.params["vdd"]
    started = clock.time()
    differences = blocks.detector_plan(tau)
    body, saved, stop, tap0 = blocks.detector_deck_body(run.hier, vdd, period, differences)
    deck = run.deck("detector", body, "Detector against dT", kit_cells=["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    log = spice.run(deck)
    finals(log, 1, [stop], "detector")
    data = measure.read_wrdata(run.folder / "detector_run.txt", saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    v1, v2, bits = blocks.detector_samples(data, vdd / 2, period, tap0)
    linear = np.abs(np.asarray(differences)) < tau
    fit = blocks.fit_detector(differences, v1, v2, bits, linear)

    # Bit density against dT, beside the model's at the fitted figures
    model = Detector(fit.tau, fit.offset, fit.saturation, fit.weights)
    predicted = model.run(differences)
    measured = blocks.segment_densities(differences, bits)
    expected = blocks.segment_densities(differences, predicted)
    for (difference, density, count), (_, wanted, _) in zip(measured, expected):
        print(f"  detector at dT {difference / PS:+6.2f} ps: {density:.3f} ones over {count} bits "
              f"(model {wanted:.3f})", flush=True)
    # The last two bits of each saturated run must agree with the sign of dT
    for index, difference in enumerate(differences):
        following = differences[index + 1] if index + 1 < len(differences) else None
        if abs(difference) > fit.tau and following != difference:
            if list(bits[index - 1:index + 1]) != [int(difference > 0)] * 2:
                raise measure.MeasureError(f"the detector is not saturated at dT {difference / PS:+.2f} ps")
    print(f"  detector: step {fit.tau / PS:.3f} ps, offset {fit.offset / PS:+.3f} ps, "
          f"clip levels at least {fit.saturation[0] / PS:.1f} and {fit.saturation[1] / PS:.1f} ps, "
          f"comparator weights 1 and {fit.weights[1]:.3f} "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)
    return fit


def measure_samplers(run, period):
    """Lead that a rising or falling tap needs on tap 1 to be read as its new level."""
    vdd = run.params["vdd"]
    started = clock.time()
    skews = blocks.sampler_skews()
    body, saved, stop, clocks = blocks.sampler_deck_body(vdd, period, skews)
    deck = run.deck("samplers", body, "Samplers against the tap 1 clock",
                    kit_cells=["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    log = spice.run(deck)
    finals(log, 1, [stop], "sampler")
    data = measure.read_wrdata(run.folder / "sampler_run.txt", saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    rising = blocks.sampled_levels(data, vdd / 2, period, clocks, "qr")
    falling = blocks.sampled_levels(data, vdd / 2, period, clocks, "qf")
    rise_leads = blocks.tap_skews(data, vdd / 2, clocks, "tap_c", "tap_r", True)
    fall_leads = blocks.tap_skews(data, vdd / 2, clocks, "tap_c", "tap_f", False)
    rise = blocks.threshold_lead(rise_leads, rising, high_when_leading=True)
    fall = blocks.threshold_lead(fall_leads, falling, high_when_leading=False)
    print(f"  samplers: a rising tap reads high from {rise / PS:+.2f} ps before tap 1, a falling "
          f"tap reads low from {fall / PS:+.2f} ps ({(clock.time() - started) / 60:.1f} min)", flush=True)
    return 0.5 * (rise + fall)


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--params-out", help="also write the model parameters here")
    parser.add_argument("--skip-model", action="store_true", help="stop after the block measurements")
    args = parser.parse_args()
    run = bench.Run(args, "blocks", CELLS)
    vdd = run.params["vdd"]
    period = 1e-6 / run.params["lock_mhz"]
    print(f"blocks bench at {run.settings['name']} ({vdd} V, {run.settings['temp']} C, "
          f"wire_scale {run.params.get('wire_scale', 1.0)})", flush=True)

    # Measure the blocks
    line = measure_line(run, period)
    dtc = measure_dtc(run)
    detector = measure_detector(run, period, dtc)
    sampler = measure_samplers(run, period)
    measured = run.minutes()

    params = BlockParams(
        corner=run.settings["name"], vdd=vdd, temperature=float(run.settings["temp"]),
        line_points=line["rows"], dac_gain=line["gain"], dac_lag=line["lag"], dac_kick=line["kick"],
        supply_sensitivity=line["supply"], temperature_sensitivity=line["heat"], tau_v=detector.tau,
        detector_offset=detector.offset, integrator_saturation=list(detector.saturation),
        detector_weights=list(detector.weights),
        sampler_offset=sampler, input_frequency=list(INPUT_FREQUENCY),
        source={"bench": "blocks", "corner": run.settings["name"],
                "params": json.dumps(run.params, sort_keys=True), "commit": commit(),
                "command": f"python3 scripts/model_params.py {run.settings['name']}"})
    save(params, run.folder / "model_params.json")
    if args.params_out:
        save(params, args.params_out)
    print(f"block measurements took {measured:.1f} minutes", flush=True)
    if args.skip_model:
        return 0

    # Run the model at the corner
    values, failures = {}, []
    for name in ("cold_lock_ns", "relock_ns", "harmonic_locks", "bandwidth_ratio"):
        started = clock.time()
        try:
            if name == "bandwidth_ratio":
                ratios = figures.bandwidth_ratios(params)
                for (gear, gear_period), ratio in sorted(ratios.items()):
                    print(f"  {gear} gear at {1e-6 / gear_period:.0f} MHz: bandwidth {ratio:.3f} "
                          f"of its update rate", flush=True)
                values[name] = figures.worst(ratios.values(), "bandwidth ratio")
            else:
                values[name] = figures.FIGURES[name](params)
        except (ValueError, RuntimeError) as error:
            failures.append(f"{name}: {error}")
        print(f"  model {name} took {(clock.time() - started) / 60:.1f} min", flush=True)
    largest = figures.largest_dac_gain(params, Line(params))
    for name in ("acquisition", "tracking"):
        weights, _, codes = gain.gear(name)
        print(f"  {name} gear: linearized K = {gain.loop_gain(weights.sum(), codes, largest, params.tau_v):.3f} "
              f"at the largest DAC gain, {largest / PS:.3f} ps a code", flush=True)

    formats = {"cold_lock_ns": "{:.1f}", "relock_ns": "{:.2f}", "harmonic_locks": "{:d}",
               "bandwidth_ratio": "{:.4f}"}
    for name, value in values.items():
        print(f"{name} = " + formats[name].format(value))
    print(f"vernier_step_ps = {dtc / PS:.3f}")
    print("every figure comes from the model fitted at this corner, except vernier_step_ps, "
          "the DTC step measured on transistors")
    for failure in failures:
        print(f"FAIL: {failure}")
    print(f"blocks bench took {run.minutes():.1f} minutes")
    return 1 if failures else 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}")
        sys.exit(1)

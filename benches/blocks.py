#!/usr/bin/env python3
"""Block bench: line, DTC, detector and samplers at the corner, then the model"""
import json
import subprocess
import sys
import time as clock
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))


from ledvern import bench, blocks, measure, spice
from model import figures
from model.params import save

CELLS = blocks.CELLS
PS = 1e-12


def commit():
    result = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=spice.ROOT,
                            capture_output=True, text=True)
    return result.stdout.strip() if result.returncode == 0 else "unknown"


MODEL_FIGURES = ("cold_lock_ns", "relock_ns", "harmonic_locks", "bandwidth_ratio")


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--params-out", help="also write the model parameters here")
    parser.add_argument("--skip-model", action="store_true", help="stop after the block measurements")
    parser.add_argument("--detector-only", action="store_true",
                        help="measure the tap loads, the DTC and the detector decks and fit only")
    args = parser.parse_args()
    # The loop bench's chain of runs is the longest of the sign-off, so this bench yields
    run = bench.Run(args, "blocks", CELLS, yields=True)
    # A model figure that cannot be made is left out and named with FAIL, so that sign-off
    # fails its rows alone; only a failed simulation or transistor figure raises
    if args.detector_only:
        measure_detector_only(run)
    else:
        measure_and_model(run, args.params_out, args.skip_model)
    print(run.closing_line())
    return 0


def measure_detector_only(run):
    """The detector decks and their fit at the run's corner, on the tap loads and DTC step
    measured here; a fit that fails is printed with FAIL."""
    vdd = run.params["vdd"]
    print(f"detector decks at {run.settings['name']} ({vdd} V, {run.settings['temp']} C, "
          f"wire_scale {run.params.get('wire_scale', 1.0)})", flush=True)
    period = 1e-6 / run.params["lock_mhz"]
    loads = blocks.measure_loads(run)
    dtc = blocks.measure_dtc(run)
    try:
        fit = blocks.measure_detector(run, period, dtc, loads)
    except blocks.DetectorModelError as error:
        print(f"  tau_v from the detector deck {error.fit.tau / PS:.3f} ps", flush=True)
        print(f"FAIL: detector: {error}")
        return None
    print(f"  tau_v from the detector deck {fit.tau / PS:.3f} ps", flush=True)
    return fit


def measure_and_model(run, params_out=None, skip_model=False, line_ready=None, unfitted_detector=False):
    """The block measurements at the run's corner and the model's figures; returns
    (parameters, DTC step, tap loads, failures), the loads in farads on the out nodes
    of tap buffers 0 to 8, and failures naming each model figure that could not be made.

    Where the detector does not fit the model, the parameters are blocks.LineParams. The
    loop bench calls this with line_ready, to start its band runs beside the detector
    decks, and with unfitted_detector and skip_model, for which the failures are the
    model's failure alone. Otherwise every model figure is named as a failure and
    vernier_step_ps is still printed. A failed simulation or a block measurement that
    cannot be read raises.
    """
    vdd = run.params["vdd"]
    print(f"blocks bench at {run.settings['name']} ({vdd} V, {run.settings['temp']} C, "
          f"wire_scale {run.params.get('wire_scale', 1.0)})", flush=True)

    # Measure the blocks
    source = {"bench": "blocks", "corner": run.settings["name"],
              "params": json.dumps(run.params, sort_keys=True), "commit": commit(),
              "command": f"python3 scripts/model_params.py {run.settings['name']}"}
    params, dtc, loads = blocks.measure_params(run, source, line_ready, unfitted_detector=True)
    print(f"block measurements took {run.minutes():.1f} minutes", flush=True)
    if isinstance(params, blocks.LineParams):
        # the loop bench's runs need only the line and tau_v; no parameter file is written
        if unfitted_detector:
            return params, dtc, loads, [params.model_failure]
        failures = [] if skip_model else [f"{name}: no model, because the {params.model_failure}"
                                          for name in MODEL_FIGURES]
        print(f"vernier_step_ps = {dtc / PS:.3f}")
        print("vernier_step_ps is the DTC step measured on transistors; the model's figures are "
              "left out, because its detector does not fit")
        print(f"FAIL: {params.model_failure}")
        for failure in failures:
            print(f"FAIL: {failure}")
        return params, dtc, loads, [params.model_failure] + failures
    save(params, run.folder / "model_params.json")
    if params_out:
        save(params, params_out)
    if skip_model:
        return params, dtc, loads, []

    # Run the model at the corner
    values, failures = {}, []
    for name in MODEL_FIGURES:
        started = clock.time()
        try:
            if name == "bandwidth_ratio":
                ratios = figures.bandwidth_ratios(params)
                for (gear, gear_period), ratio in sorted(ratios.items()):
                    print(f"  {gear} gear at {1e-6 / gear_period:.0f} MHz: bandwidth {ratio:.3f} "
                          f"of its update rate", flush=True)
                values[name] = figures.worst(ratios.values(), "bandwidth ratio")
            elif name == "relock_ns":
                case = figures.relock_worst(params)
                print(f"  relock worst case: {case.text()}", flush=True)
                values[name] = case.time / 1e-9
            else:
                values[name] = figures.FIGURES[name](params)
        except Exception as error:  # any fault of the model fails that figure's rows alone
            failures.append(f"{name}: {type(error).__name__}: {error}")
        print(f"  model {name} took {(clock.time() - started) / 60:.1f} min", flush=True)
    try:
        for text in figures.gear_gain_lines(params):
            print(f"  {text}", flush=True)
    except (ValueError, RuntimeError) as error:
        print(f"  no gear gains: {error}", flush=True)

    formats = {"cold_lock_ns": "{:.1f}", "relock_ns": "{:.2f}", "harmonic_locks": "{:d}",
               "bandwidth_ratio": "{:.4f}"}
    for name, value in values.items():
        print(f"{name} = " + formats[name].format(value))
    print(f"vernier_step_ps = {figures.vernier_step_ps(params):.3f}")
    print("every figure comes from the model fitted at this corner, except vernier_step_ps, "
          "the DTC step measured on transistors")
    for failure in failures:
        print(f"FAIL: {failure}")
    return params, dtc, loads, failures


def entry():
    """main's exit code, 1 where a simulation failed or a transistor figure was not read."""
    try:
        return main()
    except (measure.MeasureError, spice.SimError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}")
        return 1


if __name__ == "__main__":
    sys.exit(entry())

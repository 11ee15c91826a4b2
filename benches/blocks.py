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


def main():
    parser = bench.arguments(__doc__)
    parser.add_argument("--params-out", help="also write the model parameters here")
    parser.add_argument("--skip-model", action="store_true", help="stop after the block measurements")
    args = parser.parse_args()
    # The loop bench's chain of runs is the longest of the sign-off, so this bench yields
    run = bench.Run(args, "blocks", CELLS, yields=True)
    _, _, _, failures = measure_and_model(run, args.params_out, args.skip_model)
    print(run.closing_line())
    return 1 if failures else 0


def measure_and_model(run, params_out=None, skip_model=False, line_ready=None, unfitted_detector=False):
    """The block measurements at the run's corner and the model's figures; returns
    (parameters, DTC step, tap loads, failures), the loads in farads on the out nodes
    of tap buffers 0 to 8. The loop bench calls this first, with line_ready to start
    its band runs beside the detector decks, and with unfitted_detector, which returns
    blocks.LineParams and the model's failure where the detector does not fit the model."""
    vdd = run.params["vdd"]
    print(f"blocks bench at {run.settings['name']} ({vdd} V, {run.settings['temp']} C, "
          f"wire_scale {run.params.get('wire_scale', 1.0)})", flush=True)

    # Measure the blocks
    source = {"bench": "blocks", "corner": run.settings["name"],
              "params": json.dumps(run.params, sort_keys=True), "commit": commit(),
              "command": f"python3 scripts/model_params.py {run.settings['name']}"}
    params, dtc, loads = blocks.measure_params(run, source, line_ready, unfitted_detector)
    print(f"block measurements took {run.minutes():.1f} minutes", flush=True)
    if isinstance(params, blocks.LineParams):
        # the loop bench's runs need only the line and tau_v; no parameter file is written
        return params, dtc, loads, [params.model_failure]
    save(params, run.folder / "model_params.json")
    if params_out:
        save(params, params_out)
    if skip_model:
        return params, dtc, loads, []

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
            elif name == "relock_ns":
                case = figures.relock_worst(params)
                print(f"  relock worst case: {case.text()}", flush=True)
                values[name] = case.time / 1e-9
            else:
                values[name] = figures.FIGURES[name](params)
        except (ValueError, RuntimeError) as error:
            failures.append(f"{name}: {error}")
        print(f"  model {name} took {(clock.time() - started) / 60:.1f} min", flush=True)
    for text in figures.gear_gain_lines(params):
        print(f"  {text}", flush=True)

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


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (measure.MeasureError, spice.SimError, ValueError, RuntimeError) as error:
        print(f"FAIL: {error}")
        sys.exit(1)

#!/usr/bin/env python3
"""Logic bench: the RTL in Icarus under cocotb, closed around the phase-domain model"""
import argparse
import json
import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
HERE = Path(__file__).resolve().parent
RTL = ["ledvern_sync.sv", "ledvern_reset_sync.sv", "ledvern_regs.sv", "ledvern_interp.sv",
       "ledvern_logic.sv"]


def rtl_sources(folder, fault):
    """The RTL files, or a patched copy of them for a planted fault."""
    if fault is None:
        return [ROOT / "rtl" / name for name in RTL]
    patch = HERE / f"{fault}.patch"
    if not patch.is_file():
        sys.exit(f"FAIL: no fault patch {patch}")
    copy = folder / "rtl_fault"
    shutil.rmtree(copy, ignore_errors=True)
    copy.mkdir(parents=True)
    for name in RTL:
        shutil.copy(ROOT / "rtl" / name, copy / name)
    applied = subprocess.run(["patch", "-p1", "-d", str(copy), "-i", str(patch)],
                             capture_output=True, text=True)
    if applied.returncode != 0:
        sys.exit(f"FAIL: {patch.name} does not apply: {applied.stdout}{applied.stderr}")
    return [copy / name for name in RTL]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", type=Path,
                        default=Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic_bench")))
    parser.add_argument("--fault", help="patch in benches/logic to apply to a copy of the RTL")
    parser.add_argument("--cases", help="comma-separated case groups to run (default all)")
    parser.add_argument("--params", type=Path, default=ROOT / "tests" / "cases",
                        help="folder of model_params_<corner>.json from the blocks bench")
    parser.add_argument("--corners", default="tt,ss,ff",
                        help="comma-separated corners to read (development runs only, sign-off needs all)")
    args = parser.parse_args()
    start = time.monotonic()

    # Read the model parameters of every corner before building
    sys.path.insert(0, str(ROOT))
    sys.path.insert(0, str(HERE))
    os.environ["LOGIC_BENCH_CORNERS"] = args.corners
    from logic_cases import CASES, corner_params
    from ledvern.bench import core_minutes
    from model.params import ParamsError
    try:
        corners = corner_params(args.params)
    except ParamsError as error:
        sys.exit(f"FAIL: model parameters: {error}. The blocks bench writes "
                 f"model_params_<corner>.json for tt, ss and ff into {args.params}.")
    for name, params in corners.items():
        print(f"{name}: tau_v {params.tau_v * 1e12:.2f} ps, DAC step {params.dac_gain * 1e12:.3f} ps, "
              f"{len(params.line_points)} line points", flush=True)
        source = getattr(params, "source", None)
        if source:
            print(f"{name}: from {source}", flush=True)

    from cocotb_tools.runner import get_runner

    folder = args.out.resolve()
    folder.mkdir(parents=True, exist_ok=True)
    results = folder / "results.json"
    results.unlink(missing_ok=True)

    # Build and run
    print(f"building the RTL{' with ' + args.fault if args.fault else ''} in {folder}", flush=True)
    runner = get_runner("icarus")
    runner.build(sources=rtl_sources(folder, args.fault), hdl_toplevel="ledvern_logic",
                 build_dir=folder / "sim", always=True, timescale=("1ps", "1ps"),
                 log_file=folder / "build.log")
    environment = {"LOGIC_BENCH_RESULTS": str(results), "LOGIC_BENCH_PARAMS": str(args.params.resolve()),
                   "LOGIC_BENCH_CORNERS": args.corners}
    if args.cases:
        environment["LOGIC_BENCH_CASES"] = args.cases
    print("running the cases", flush=True)
    runner.test(test_module="logic_cases", hdl_toplevel="ledvern_logic", test_dir=HERE,
                build_dir=folder / "sim", extra_env=environment, seed=1,
                results_xml=str(folder / "results.xml"), log_file=folder / "test.log")

    # Report
    if not results.is_file():
        sys.exit(f"FAIL: the cases wrote no results (see {folder / 'test.log'})")
    summary = json.loads(results.read_text())
    wanted = [case.__name__ for case in CASES]
    if args.cases:
        wanted = [name for name in wanted if name in args.cases.split(",") or name == "monitor_cases"]
    missing = [name for name in wanted if name not in summary["groups"]]
    for failure in summary["failures"]:
        print(f"failed: {failure}")
    print(f"minutes = {(time.monotonic() - start) / 60:.2f}")
    print(f"cases = {summary['cases']}")
    print(f"failures = {len(summary['failures'])}")
    print(f"calfail_cases = {summary['calfail_cases']}")
    print(f"harmonic_locks = {summary['harmonic_locks']}")
    print(f"reset_unknown_outputs = {summary['reset_unknown_outputs']}")
    if summary["cases"] == 0:
        sys.exit("FAIL: no case ran")
    if missing:
        sys.exit(f"FAIL: case groups that never reported: {', '.join(missing)}")
    if args.corners != "tt,ss,ff":
        sys.exit(f"FAIL: corners {args.corners} only, so the figures stand for no sign-off")
    print(f"logic bench took {(time.monotonic() - start) / 60:.1f} minutes, "
          f"{core_minutes():.1f} core-minutes")


if __name__ == "__main__":
    main()

#!/usr/bin/env python3
"""Every leaf bench at the crossings of the specification's ranges, outside CI

Each block's shortest bench is its leaf bench (benches/ldv_*.sp). The crossings pair
one process's models with the other end of the supply, temperature or capacitor
range than its own corner. Each run goes through ledvern.spice with one ngspice
thread, and the runs share the cores given by --jobs. The table gives each bench's
result at each crossing: pass, or the first FAIL line that the bench or the runner
printed. The exit status is 1 when any run failed, 0 when all passed.
"""
import argparse
import csv
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from ledvern.spice import LEAVES  # noqa: E402  (each leaf has its bench, benches/<leaf>.sp)
# (name, process corner, vdd, temperature, capacitor scale)
CROSSINGS = [
    ("ss_cold", "ss", 0.665, -40.0, 1.1),
    ("ff_hot_low", "ff", 0.665, 125.0, 0.9),
    ("ff_hot", "ff", 0.735, 125.0, 0.9),
    ("ss_hot_cap_low", "ss", 0.665, 125.0, 0.9),
    ("ff_cold_cap_high", "ff", 0.735, -40.0, 1.1),
]


def command(leaf, crossing, out):
    name, process, vdd, temp, cap = crossing
    return [sys.executable, "-m", "ledvern.spice", f"benches/{leaf}.sp", "--corner", process,
            "--param", f"vdd={vdd}", "--param", f"cap_scale={cap}", "--temp", f"{temp:g}",
            "--out", str(out / name / leaf)]


def outcome(returncode, text):
    """'pass' or the first FAIL line; a run with no figure or a non-zero exit is a fail."""
    failed = [line.strip() for line in text.splitlines() if line.strip().startswith("FAIL")]
    if failed:
        return failed[0]
    if returncode != 0:
        return f"FAIL: exit {returncode}"
    if " = " not in text:
        return "FAIL: no figure printed"
    return "pass"


def run_one(leaf, crossing, out):
    started = time.time()
    result = subprocess.run(command(leaf, crossing, out), cwd=ROOT, capture_output=True, text=True)
    text = result.stdout + result.stderr
    folder = out / crossing[0] / leaf
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "bench.log").write_text(text)
    return leaf, crossing[0], outcome(result.returncode, text), (time.time() - started) / 60, text


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=8)
    parser.add_argument("--out", default=str(ROOT / "build" / "crossings"))
    parser.add_argument("--leaves", default=",".join(LEAVES))
    args = parser.parse_args(argv)
    out = Path(args.out).resolve()
    leaves = [leaf for leaf in args.leaves.split(",") if leaf]
    unknown = [leaf for leaf in leaves if leaf not in LEAVES]
    if unknown:
        print(f"FAIL: unknown leaf bench {', '.join(unknown)}")
        return 1
    jobs = [(leaf, crossing) for crossing in CROSSINGS for leaf in leaves]
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run_one(job[0], job[1], out), jobs))

    with open(out / "figures.csv", "w", newline="") as table:
        writer = csv.writer(table)
        writer.writerow(["crossing", "leaf", "figure", "value"])
        for leaf, name, _, _, text in results:
            for line in text.splitlines():
                key, sep, value = line.partition(" = ")
                if sep and key.strip().isidentifier():
                    writer.writerow([name, leaf, key.strip(), value.strip()])
    print("crossings: " + "; ".join(f"{c[0]} = {c[1]} models, {c[2]} V, {c[3]:g} C, capacitors x{c[4]}"
                                    for c in CROSSINGS))
    for leaf, name, result, minutes, _ in results:
        print(f"{name:18s} {leaf:12s} {minutes:5.1f} min  {result}")
    failed = [row for row in results if row[2] != "pass"]
    print(f"{len(results) - len(failed)} of {len(results)} runs passed; figures in {out / 'figures.csv'}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

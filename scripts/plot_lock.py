#!/usr/bin/env python3
"""Draw the lock transient of a loop bench run"""
import json
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ledvern import plotting  # noqa: E402


def run_title(folder):
    """Bench, corner and commit of the run, from the parameters that its block measurements wrote."""
    path = Path(folder) / "model_params.json"
    try:
        source = json.loads(path.read_text())["source"]
        corner, commit = source["corner"], source["commit"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise SystemExit(f"{path} names no corner and commit: {error}")
    return f"Lock transient, loop bench, {corner}, commit {commit}"


def main():
    rows, output, _ = plotting.run_table("lock_transient.csv", "plot_lock.py")
    title = run_title(sys.argv[1])
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [int(row["dac_code"]) for row in rows]
    lock = [int(row["lock"]) for row in rows]

    # phase error above, DAC code and lock flag below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(time, error, linewidth=0.8)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("tap 8 error (ps)")
    top.set_title(f"{title}\n(settling run: transistor feedback path, fitted line)", fontsize=8)
    top.grid(alpha=0.3)
    bottom.step(time, code, where="post", label="DAC code")
    right = bottom.twinx()
    right.step(time, lock, where="post", color="tab:red", label="lock")
    right.set_ylim(-0.1, 1.5)
    right.set_ylabel("lock")
    bottom.set_ylabel("DAC code")
    bottom.set_xlabel("time (ns)")
    bottom.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()

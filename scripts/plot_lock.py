#!/usr/bin/env python3
"""Draw the lock transient of a loop bench run"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ledvern import plotting  # noqa: E402


def main():
    rows, output, label = plotting.run_table("lock_transient.csv", "plot_lock.py")
    time = [float(row["time_ns"]) for row in rows]
    error = [float(row["phase_error_ps"]) for row in rows]
    code = [int(row["dac_code"]) for row in rows]
    lock = [int(row["lock"]) for row in rows]

    # phase error above, DAC code and lock flag below
    figure, (top, bottom) = plt.subplots(2, 1, sharex=True, figsize=(5, 4), dpi=100)
    top.plot(time, error, linewidth=0.8)
    top.axhline(0, color="black", linewidth=0.5)
    top.set_ylabel("tap 8 error (ps)")
    top.set_title(f"Closed-loop lock transient, {label} (schematic)", fontsize=9)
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

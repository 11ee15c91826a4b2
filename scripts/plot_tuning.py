#!/usr/bin/env python3
"""Draw the band tuning ranges of a line bench run"""
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from ledvern import plotting  # noqa: E402


def main():
    rows, output, label = plotting.run_table("line_delays.csv", "plot_tuning.py")
    delays = {(int(row["band"]), int(row["dac"])): float(row["delay_ps"]) for row in rows}
    bands = sorted({band for band, _ in delays})

    # draw each band as the frequency span between its DAC ends
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for band in bands:
        low = 1e6 / delays[(band, 0)]
        high = 1e6 / delays[(band, 255)]
        axes.plot([band, band], [low, high], color="tab:blue", linewidth=4)
    axes.axhspan(1600, 2400, color="tab:green", alpha=0.15, label="1.6 to 2.4 GHz")
    axes.set_xlabel("band")
    axes.set_ylabel("locked input frequency (MHz)")
    axes.set_title(f"Line tuning ranges, {label} (schematic)", fontsize=9)
    axes.legend(fontsize=8, loc="upper right")
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(output)
    print(f"wrote {output}")


if __name__ == "__main__":
    main()

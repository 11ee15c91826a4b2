#!/usr/bin/env python3
"""DAC bench: monotonicity and gain of the fine DAC over seeds of threshold mismatch"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ledvern import bench, dacsweep
from ledvern.measure import MeasureError
from ledvern.spice import SimError

CELLS = ["ldv_bias", "ldv_dac"]


def main():
    args = bench.arguments(__doc__).parse_args()
    run = bench.Run(args, "dac", CELLS)
    print(f"dac bench at {run.settings['name']}: {dacsweep.CODES} codes, nominal and "
          f"seeds {dacsweep.SEEDS[0]} to {dacsweep.SEEDS[-1]}", flush=True)

    # sweep nominal and seeded
    try:
        nominal, seeds = dacsweep.sweep_all(run.folder, run.header, run.netlist,
                                            run.params["vdd"],
                                            report=lambda text: print(text, flush=True))
        figures = dacsweep.summary(nominal, seeds)
    except (MeasureError, SimError) as exc:
        print(f"FAIL: {exc}")
        return 1

    # write the curves
    with open(run.folder / "dac_curves.csv", "w") as table:
        table.write("code,nominal_a," + ",".join(f"seed{seed}_a" for seed in seeds) + "\n")
        for code in range(dacsweep.CODES):
            table.write(f"{code},{nominal[code]:.6e},"
                        + ",".join(f"{curve[code]:.6e}" for curve in seeds.values()) + "\n")

    print(f"worst DNL in seed {figures['worst_seed']} from code {figures['worst_code']} "
          f"to {figures['worst_code'] + 1}")
    print(f"nominal: mean step {figures['nominal_step'] * 1e9:.2f} nA, worst DNL "
          f"{figures['nominal_worst_dnl_lsb']:+.3f} LSB")
    print(f"backward_steps = {figures['backward_steps']}")
    print(f"worst_dnl_lsb = {figures['worst_dnl_lsb']:.3f}")
    print(f"gain_spread_pct = {figures['gain_spread_pct']:.2f}")
    print(f"largest_gain_ratio = {figures['largest_gain_ratio']:.3f}")
    print(run.closing_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())

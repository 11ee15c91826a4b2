#!/usr/bin/env python3
"""Line bench: band tuning curves at the DAC's ends"""
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ledvern import bench, measure, spice
from ledvern.linebench import (BANDS, DAC_ENDS, EDGE_AFTER, NOMINAL, TAPS, check_run_end, deck_body,
                               line_delay, out_loads)

CELLS = ["ldv_bias", "ldv_inbuf", "ldv_stage", "ldv_dac", "ldv_tapbuf", "ldv_outbuf", "ldv_pi"]


def main():
    args = bench.arguments(__doc__).parse_args()
    run = bench.Run(args, "line", CELLS, yields=True)
    vdd = run.params["vdd"]
    points = [(band, code) for band in BANDS for code in DAC_ENDS] + [NOMINAL]
    print(f"line bench at {run.settings['name']}: {len(points)} operating points", flush=True)
    loads = out_loads(run)
    deck = run.deck("line", deck_body(run, points, loads), "Line tuning curves",
                    kit_cells=["INVx2_ASAP7_75t_R"])
    spice.run(deck)

    delays = {}
    for band, code in points:
        data = measure.read_wrdata(run.folder / f"band{band}_dac{code}.txt", TAPS)
        check_run_end(data, vdd / 2)
        delays[(band, code)] = line_delay(data, vdd / 2)
        print(f"band {band:2d} dac {code:3d}: D = {delays[(band, code)] * 1e12:7.1f} ps", flush=True)

    with open(run.folder / "line_delays.csv", "w") as table:
        table.write("band,dac,delay_ps\n")
        for (band, code), delay in sorted(delays.items()):
            table.write(f"{band},{code},{delay * 1e12:.3f}\n")

    bands = [(delays[(band, 255)], delays[(band, 0)]) for band in BANDS]
    for band, (short, long) in enumerate(bands):
        if not short < long:
            raise measure.MeasureError(f"band {band}: the DAC does not tune the delay")
    low, high = measure.covered_range(bands, 2.0e9)
    overlap = measure.least_overlap(bands)
    d_min, d_max = measure.delay_extremes(bands)

    data = measure.read_wrdata(run.folder / f"band{NOMINAL[0]}_dac{NOMINAL[1]}.txt", TAPS)
    window = data["time"] > EDGE_AFTER
    time = data["time"][window]
    rate0 = measure.edge_rate(time, data["tap0"][window], 0.0, vdd)
    rate8 = measure.edge_rate(time, data["tap8"][window], 0.0, vdd)

    step = (delays[(8, 0)] - delays[(8, 255)]) / 255
    print(f"DAC step at band 8: {step * 1e12:.3f} ps a code (mean over the range)")
    print(f"f_low_mhz = {low / 1e6:.1f}")
    print(f"f_high_mhz = {high / 1e6:.1f}")
    print(f"overlap_min_pct = {overlap:.2f}")
    print(f"d_min_ps = {d_min * 1e12:.2f}")
    print(f"d_max_ps = {d_max * 1e12:.2f}")
    print(f"tap0_rise_ps = {rate0 * 1e12:.2f}")
    print(f"tap8_rise_ps = {rate8 * 1e12:.2f}")
    print(f"dac_step_ps = {step * 1e12:.3f}")
    print(run.closing_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Detector path and DTC step over seeds of threshold mismatch"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ledvern import bench, detpath, measure, spice
from ledvern.mismatch import Mismatch, MismatchError

CELLS = ["ldv_bias", "ldv_dac", "ldv_stage", "ldv_tapbuf", "ldv_vdtc", "ldv_pfd", "ldv_cp"]
SEEDS = list(range(1, 11))
PS = 1e-12

# Step of the DTC deck's measures, against which its own edges are checked
DTC_PERIOD = 500 * PS
DTC_STARTS = [550 * PS + cycle * DTC_PERIOD for cycle in range(4)]
DTC_STOP = 2.7e-9
DTC_AGREEMENT = 0.02 * PS

# Limits of the figures printed by this bench
TAU_LOW = 3 * PS
TAU_HIGH = 5 * PS

DTC_WAVES = ["v(t0)", "v(x0)", "v(x8)", "v(xdtc.q)"]


def dtc_deck():
    """The DTC leaf deck with its edges written out for this bench's own reading."""
    text = (spice.ROOT / "benches" / "ldv_vdtc.sp").read_text()
    if text.count("\n.endc") != 1:
        raise SystemExit("the DTC deck must hold one .endc")
    return text.replace("\n.endc", f"\nwrdata dtc_edges.txt {' '.join(DTC_WAVES)}\n.endc")


def read_dtc(data, vdd, log):
    """DTC step of one run from its own edges, checked against the deck's figure."""
    level = vdd / 2
    edges = detpath.cycle_edges(data["time"], {"t0": data["v(t0)"], "x0": data["v(x0)"],
                                               "x8": data["v(x8)"]}, level, DTC_PERIOD, DTC_STARTS)
    select = detpath.level_at(data["time"], data["v(xdtc.q)"], edges["t0"], level)
    step = detpath.vernier_step(edges["x0"], edges["x8"], select)
    printed = spice.figures(log).get("vernier_step_ps")
    if printed is None:
        raise measure.MeasureError("the DTC deck printed no vernier_step_ps")
    if abs(printed * PS - step) > DTC_AGREEMENT:
        raise measure.MeasureError(f"the DTC deck printed {printed:.3f} ps against {step / PS:.3f} ps "
                                   "read from its edges")
    return step


def one_seed(run, text, seed, period):
    """Path offset and DTC step with the mismatch of one seed."""
    folder = run.folder / f"seed{seed}"
    offset, skew = detpath.seed_path(run, text, seed, period, folder)
    made = Mismatch(text, detpath.MISMATCHED, seed)
    deck_text = made.deck(dtc_deck())
    copies = folder / "dtc_mismatch.sp"
    copies.write_text(made.netlist())
    deck = spice.prepare(deck_text, folder / "dtc", header_path=run.header,
                         netlist_path=run.netlist, extra_includes=[copies])
    log, data = detpath.simulate(deck, "dtc_edges.txt", DTC_WAVES, DTC_STOP)
    step = read_dtc(data, run.params["vdd"], log)
    return offset, skew, step


def main():
    args = bench.arguments(__doc__).parse_args()
    run = bench.Run(args, "detector_mismatch", CELLS)
    period = 1e-6 / run.params["lock_mhz"]
    text = run.netlist.read_text()
    print(f"detector mismatch bench at {run.settings['name']}, seeds {SEEDS[0]} to {SEEDS[-1]}, "
          f"tap period {period / PS:.1f} ps", flush=True)

    # Run two seeds at a time
    def attempt(seed):
        try:
            return seed, one_seed(run, text, seed, period), None
        except (spice.SimError, measure.MeasureError, MismatchError) as error:
            return seed, None, str(error)

    with ThreadPoolExecutor(2) as pool:
        outcomes = list(pool.map(attempt, SEEDS))

    # Report every seed
    failures = 0
    offsets, steps = [], []
    for seed, found, error in outcomes:
        if error:
            print(f"FAIL: seed {seed}: {error}", flush=True)
            failures += 1
            continue
        offset, skew, step = found
        print(f"  seed {seed:2d}: path offset {offset / PS:+.3f} ps (tap skew {skew / PS:.3f} ps), "
              f"DTC step {step / PS:.3f} ps", flush=True)
        if abs(skew - detpath.SKEW) > 0.5 * PS:
            print(f"FAIL: seed {seed}: the taps are {skew / PS:.3f} ps apart, not {detpath.SKEW / PS:g} ps")
            failures += 1
        offsets.append(offset)
        steps.append(step)
    if failures:
        print(f"FAIL: {failures} of {len(SEEDS)} seeds failed, so no figure is printed")
        print(run.closing_line())
        return 1

    # Summarize the seeds
    print(f"tapbuf_offset_worst_ps = {detpath.worst(offsets) / PS:.4f}")
    print(f"tapbuf_offset_rms_ps = {detpath.rms(offsets) / PS:.4f}")
    print(f"dtc_tau_v_min_ps = {min(steps) / PS:.4f}")
    print(f"dtc_tau_v_max_ps = {max(steps) / PS:.4f}")
    print(f"dtc_tau_v_spread_ps = {detpath.spread(steps) / PS:.4f}")
    outside = [value for value in steps if not TAU_LOW <= value <= TAU_HIGH]
    if outside:
        print(f"note: {len(outside)} seeds put the DTC step outside 3 to 5 ps")
    print(run.closing_line())
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""Detector path and DTC step over seeds of threshold mismatch"""
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from ledvern import bench, detpath, measure, spice
from ledvern.mismatch import Mismatch, MismatchError

CELLS = ["ldv_bias", "ldv_dac", "ldv_stage", "ldv_tapbuf", "ldv_vdtc", "ldv_pfd", "ldv_cp"]
MISMATCHED = ["ldv_tapbuf", "ldv_vdtc"]
SEEDS = list(range(1, 11))
PS = 1e-12

# Tap 8's edge leaves its source this long after tap 0's
SKEW = 3 * PS
# Select each cycle from the bit latched in the cycle before; cycles 2 to 9 are read
BITS = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
FIRST_READ = 2
START = 100 * PS

# Step of the DTC deck's measures, against which its own edges are checked
DTC_PERIOD = 500 * PS
DTC_STARTS = [550 * PS + cycle * DTC_PERIOD for cycle in range(4)]
DTC_STOP = 2.7e-9
DTC_AGREEMENT = 0.02 * PS

# Limits of the figures printed by this bench
TAU_LOW = 3 * PS
TAU_HIGH = 5 * PS


def path_stop(period):
    """Stop time of the path deck, as the deck writes it."""
    return float(f"{START + len(BITS) * period:.6e}")


def path_deck(period):
    """Deck text of the tap 0 and tap 8 paths into the DTC, driven through line stages."""
    stop = path_stop(period)
    edge = 15 * PS
    width = period / 2 - edge
    bit_points = []
    level = None
    for cycle, bit in enumerate(BITS):
        when = START + cycle * period + period / 4
        value = "{vdd}" if bit == 0 else "0"
        if value != level:
            if level is not None:
                bit_points.append(f"{when:.4e} {level}")
            bit_points.append(f"{when + edge:.4e} {value}")
            level = value
    bit_pwl = " ".join([f"0 {bit_points[0].split()[1]}"] + bit_points)
    return f"""Detector path from the taps to the DTC elements
* kit cells: INVx1_ASAP7_75t_R INVx2_ASAP7_75t_R

.option klu
* Add a 100 pS shunt on every node, because the -40 C operating point with kit cells and
* mismatch fails without it. On 1 fF that is a 10 us time constant.
.option rshunt=1e10
.nodeset v(xpfd.qu)=0 v(xpfd.qd)=0 v(xpfd.en)=0 v(xdtc.m1)=0 v(xdtc.sq)=0

* set the supplies and the bias
Vdd vdd 0 {{vdd}}
Vdrv vdrv 0 {{vdd}}
Iref vdd iref 10u
Ciref iref 0 50f
Xbias vdd 0 iref vbn vbp ldv_bias

* hold the DAC at code 128 and the band at 8
Vcode_low code_low_b 0 {{vdd}}
Vcode_high code_high_b 0 0
Xcode_low 0 vdrv code_low_b code_low INVx1_ASAP7_75t_R
Xcode_high 0 vdrv code_high_b code_high INVx1_ASAP7_75t_R
Xdac vdd 0 vbn vdd code_low code_low code_low code_low code_low code_low code_low code_high
+ vsn vsp ldv_dac

* drive taps 0 and 8 through line stages from one edge pair, tap 8 {SKEW / PS:g} ps late
* Each tap also drives the next stage, as in the line.
V0 s0 0 pulse({{vdd}} 0 {START:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
V8 s8 0 pulse({{vdd}} 0 {START + SKEW:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
Xd0 0 vdrv s0 c0 INVx2_ASAP7_75t_R
Xd8 0 vdrv s8 c8 INVx2_ASAP7_75t_R
Xs0 vdd 0 c0 tap0 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xs8 vdd 0 c8 tap8 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xn0 vdd 0 tap0 next0 vsn vsp vdd code_low code_low code_low code_high ldv_stage
Xn8 vdd 0 tap8 next8 vsn vsp vdd code_low code_low code_low code_high ldv_stage

* buffer the taps, one INVx2 input standing in for each out load
Xtb0 vdd 0 tap0 out0 t0 ldv_tapbuf
Xtb8 vdd 0 tap8 out8 t8 ldv_tapbuf
Xo0 0 vdrv out0 o0 INVx2_ASAP7_75t_R
Xo8 0 vdrv out8 o8 INVx2_ASAP7_75t_R

* arm the PFD on tap 4 and latch the select on tap 6
V4 s4 0 pulse({{vdd}} 0 {START + period / 2:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
V6 s6 0 pulse({{vdd}} 0 {START + 3 * period / 4:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
X4 0 vdrv s4 tap4 INVx2_ASAP7_75t_R
X6 0 vdrv s6 tap6 INVx2_ASAP7_75t_R
Xtb4 vdd 0 tap4 out4 t4 ldv_tapbuf
Xtb6 vdd 0 tap6 out6 t6 ldv_tapbuf
Xo4 0 vdrv out4 o4 INVx2_ASAP7_75t_R
Xo6 0 vdrv out6 o6 INVx2_ASAP7_75t_R

* step the bit between the select edges
Vb sb 0 pwl({bit_pwl})
Xb 0 vdrv sb bit INVx2_ASAP7_75t_R

* load the DTC with the PFD
Xdtc vdd 0 t0 t8 bit t6 vbn vbp x0 x8 ldv_vdtc
Xpfd vdd 0 x0 x8 t4 up upb dn dnb ldv_pfd

.tran 0.5p {stop:.6e} 0 1p

.control
run
wrdata path_edges.txt v(tap0) v(tap8) v(xdtc.ma) v(xdtc.mb) v(xdtc.q)
.endc
.end
"""


PATH_WAVES = ["v(tap0)", "v(tap8)", "v(xdtc.ma)", "v(xdtc.mb)", "v(xdtc.q)"]
DTC_WAVES = ["v(t0)", "v(x0)", "v(x8)", "v(xdtc.q)"]


def dtc_deck():
    """The DTC leaf deck with its edges written out for this bench's own reading."""
    text = (spice.ROOT / "benches" / "ldv_vdtc.sp").read_text()
    if text.count("\n.endc") != 1:
        raise SystemExit("the DTC deck must hold one .endc")
    return text.replace("\n.endc", f"\nwrdata dtc_edges.txt {' '.join(DTC_WAVES)}\n.endc")


def simulate(deck, output, waves, stop):
    """Run a deck and read its waveforms, checking that the run reached its stop time."""
    log = spice.run(deck, judge=False)
    broken = [line for line in log.splitlines()
              if line.startswith("FAIL") and ("stopped" in line or "no " in line)]
    if broken:
        raise measure.MeasureError(f"{deck.parent.name}: {broken[0]}")
    data = measure.read_wrdata(deck.parent / output, waves)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    return log, data


def read_path(data, vdd, period):
    """Path offset of one run, and the tap skew that it saw."""
    level = vdd / 2
    starts = [START + cycle * period for cycle in range(FIRST_READ, len(BITS))]
    taps = detpath.cycle_edges(data["time"], {"tap0": data["v(tap0)"], "tap8": data["v(tap8)"]},
                               level, period, starts)
    inputs = detpath.cycle_edges(data["time"], {"ma": data["v(xdtc.ma)"], "mb": data["v(xdtc.mb)"]},
                                 level, period, starts, falling=("ma", "mb"))
    select = detpath.level_at(data["time"], data["v(xdtc.q)"], taps["tap0"], level)
    offset = detpath.path_offset(taps["tap0"], taps["tap8"], inputs["ma"], inputs["mb"], select,
                                 least=3)
    skew = float(np.mean(taps["tap8"] - taps["tap0"]))
    return offset, skew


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
    folder.mkdir(parents=True, exist_ok=True)
    results = {}
    for name, deck_text, output, waves, stop in (
            ("path", path_deck(period), "path_edges.txt", PATH_WAVES, path_stop(period)),
            ("dtc", dtc_deck(), "dtc_edges.txt", DTC_WAVES, DTC_STOP)):
        made = Mismatch(text, MISMATCHED, seed)
        deck_text = made.deck(deck_text)
        copies = folder / f"{name}_mismatch.sp"
        copies.write_text(made.netlist())
        deck = spice.prepare(deck_text, folder / name, header_path=run.header,
                             netlist_path=run.netlist, extra_includes=[copies])
        results[name] = simulate(deck, output, waves, stop)
    vdd = run.params["vdd"]
    offset, skew = read_path(results["path"][1], vdd, period)
    step = read_dtc(results["dtc"][1], vdd, results["dtc"][0])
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
        if abs(skew - SKEW) > 0.5 * PS:
            print(f"FAIL: seed {seed}: the taps are {skew / PS:.3f} ps apart, not {SKEW / PS:g} ps")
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

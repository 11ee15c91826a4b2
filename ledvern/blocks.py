"""Block measurements for the phase-domain model"""
import time as clock
from concurrent.futures import ThreadPoolExecutor
import dataclasses
from dataclasses import dataclass

import numpy as np

from model.detector import Detector
from model.params import LARGEST_KICK, BlockParams

from . import linefit, measure, spice
from .linebench import MAX_STEP, TAPS, out_loads

EDGE = 15e-12
PS = 1e-12
INPUT_FREQUENCY = (1.6e9, 2.4e9)
# Leaf cells of the block measurements
CELLS = ["ldv_bias", "ldv_inbuf", "ldv_stage", "ldv_dac", "ldv_tapbuf", "ldv_outbuf", "ldv_vdtc",
         "ldv_pfd", "ldv_cp", "ldv_int2", "ldv_cmp", "ldv_des4", "ldv_sampler", "ldv_pi"]
# Input capacitance of the output buffer and both interpolator inputs on each tap
# buffer's out node (taps 0 to 7) and of the dummy buffer on tap 8, as the charge
# measurement gives them at tt. Only the line decks still take these; the detector and
# sampler decks take the loads measured at the run's corner and wire load.
OUT_LOADS = [0.67e-15] * 8 + [0.45e-15]
# Over the longest D with the input held high for ALONE_HIGH, so a band changes only once
# both edges have left tap 8 (band 15 at DAC 0 is about 1.0 ns at ss_cold)
SLOW_GAP = 1.6e-9
# An edge alone in the line is held high this long. At ss_cold, band 15 and DAC 0, each stage
# shortens a high pulse by about 30 ps, and half a 2.4 GHz period died before tap 8.
ALONE_HIGH = 0.4e-9
# Tap 0 follows its input edge through ldv_inbuf and stage 0 within this time
TAP0_WINDOW = 0.3e-9
CHANGE_LEAD = 40e-12
# Edges at the loop's period before and after the code step and the supply step,
# and the wait before a DAC end is read
BEFORE_EDGES = 4
# Edges at the loop's period that open each line run
WARM_EDGES = 6
# After 8 edges (2.9 ns) the code step at ss still rose, and its lag sat at the longest
# those edges could show
STEP_EDGES = 20
SUPPLY_EDGES = 4
SETTLE = 2e-9
# A band at the loop's period: time for the DAC replica to settle under switching after
# a code change, then edges averaged
BAND_SETTLE = 5e-9
BAND_AVERAGE = 4
BIAS_NODES = ("vbn", "vbp", "iref", "xline.vsn", "xline.vsp")


def internal_nodes(cell):
    """Nodes inside a leaf of ip/ that are not its ports or rails."""
    ports, nodes = None, set()
    for line in (spice.ROOT / "ip" / f"{cell}.sp").read_text().splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports = set(words[2:])
        elif words[0][0] in "Nn":
            nodes.update(words[1:5])
        elif words[0][0] in "Cc":
            nodes.update(words[1:3])
    if ports is None:
        raise measure.MeasureError(f"{cell} holds no subcircuit")
    return sorted(node for node in nodes if node not in ports and node not in ("0", "vss", "vdd"))


# The DAC's own nodes, recorded so that a transistor deck started with uic can be held at
# their levels; from zero, the DAC held D over 100 ps long for several cycles
DAC_NODES = tuple(f"xline.xdac.{node}" for node in internal_nodes("ldv_dac"))
LEVEL_NODES = BIAS_NODES + DAC_NODES
LINE_SAVED = TAPS + list(LEVEL_NODES)
BANK_BANDS = (0, 1, 2, 4, 15)
LINE_RUNS = ("bank", "step", "ends")
MID_CODE = 128
STEP_CODES = 16
END_CODES = (0, 255)
SUPPLY_STEP = 0.02
TEMPERATURE_STEP = 10.0
# At 3 ps the ff detector deck read a step of 6.8 ps where 2, 1.5 and 1 ps read 3.70,
# 3.73 and 3.75 ps, with the same DTC; the PFD pulses need the short step
DETECTOR_STEP = 1.5e-12
# The detector and sampler decks feed only the model, so in the loop bench they are off
# the chain that leads to the settling run; they run at this much lower priority, so that
# on a full machine the line, DTC and band runs keep their cores
OFF_CHAIN_NICENESS = 5
CODE_NODES = [f"d{bit}" for bit in range(8)] + [f"b{bit}" for bit in range(4)]
# Linear deck: shares of the DTC step, each held for some cycles. The detector's own
# step reads 1.0 to 1.8 times the DTC step, so every share lies inside its linear range.
LINEAR_SHARES = (0.0, 0.25, -0.25, 0.5, -0.5, 0.75, -0.75)
LINEAR_CYCLES = 6
# Saturation deck at the linear deck's step. Integrator 1 leaks rather than clips:
# 40 cycles in, it still rose by a third of its first step each cycle at tt and ff, so
# the model gives it a leak and no clip level. In 24-cycle segments the model's
# integrator 2 at ss (gain 0.269 a cycle) had not reached the clip that fitted the bits,
# so the segments are long enough for it to clip at every corner. The first opposite
# bit came 17 to 21 cycles into the recovery at every corner and at ss_cold with
# doubled wire loads, and the integrators settled about ten cycles after it, before
# the next segment.
SATURATED_CYCLES = 64
RECOVERY_CYCLES = 32
# The leak and the pump gains are regressed on the first cycles of each segment only.
# Later in a 64-cycle segment integrator 1 nears its rail, and a leak regressed over all
# of it (0.0346 a cycle at ss_cold against 0.0298) left no clip level that met the
# saturation and ramp decks within a cycle.
LEAK_CYCLES = 24
# Ramp deck: in the loop dT falls through tau_v to zero while the DAC slews and the
# bits stay saturated, so each side is held at 2 tau_v and then falls to tau_v / 2 of
# the other sign over RAMP_CYCLES
RAMP_HELD_CYCLES = 12
RAMP_CYCLES = 20
RAMP_RECOVERY_CYCLES = 12
# Clip levels are searched over 2^(1/8) steps, up to a factor of 8 either way, and the
# model's first opposite bit may miss the circuit's by this many cycles a segment. The
# comparator's second input pair compresses, so the fitted clip lies well under the
# state integrator 2 reaches in a 64-cycle segment, 4.4 times under it at ss_cold.
CLIP_GRID = 2 ** (1 / 8)
CLIP_STEPS = 24
CLIP_MISS = 1
# Comparator weight ratios searched, 1% apart
RATIO_GRID = np.geomspace(1e-3, 1e3, 1390)


class DetectorModelError(measure.MeasureError):
    """The detector's regression stands, but its comparator weights or clip levels do not
    fit the model; fit holds the regression."""

    def __init__(self, message, fit):
        super().__init__(message)
        self.fit = fit


@dataclass
class LineParams:
    """The measured figures that the line and the transistor runs need, kept where the
    detector's regression stands but the model's detector does not fit."""
    corner: str
    line_points: list
    dac_gain: float
    dac_lag: float
    dac_kick: float
    supply_sensitivity: float
    temperature_sensitivity: float
    tau_v: float
    vernier_step: float
    model_failure: str

    def replace(self, **changes):
        return dataclasses.replace(self, **changes)


@dataclass
class Edge:
    """One rising input edge of the line run and the settings it travels under.

    A change of settings for this edge lands lead before it.
    """
    time: float
    band: int
    code: int
    supply: float
    role: str
    lead: float = CHANGE_LEAD


def pwl_text(points):
    return " ".join(f"{time:.7e} {value:.6g}" for time, value in points)


def steps_pwl(changes, initial, edge=EDGE):
    """PWL points of a level that ramps to each (time, value) in one edge time."""
    points = [(0.0, initial)]
    level = initial
    for time, value in changes:
        if value == level:
            continue
        if time <= points[-1][0]:
            raise measure.MeasureError("level changes overlap")
        points += [(time, level), (time + edge, value)]
        level = value
    return points


def clock_pwl(rises, high, vdd, edge=EDGE, inverted=True):
    """PWL of a clock source with rising edges at `rises`, each held high for `high`
    (one time for every edge, or one for each).

    The source feeds a kit inverter, so by default it falls where the clock should rise.
    """
    top, bottom = (0.0, vdd) if inverted else (vdd, 0.0)
    highs = np.broadcast_to(np.asarray(high, dtype=float), (len(rises),))
    points = [(0.0, bottom)]
    for rise, high in zip(rises, highs):
        if rise - edge / 2 <= points[-1][0]:
            raise measure.MeasureError("clock edges overlap")
        points += [(rise - edge / 2, bottom), (rise + edge / 2, top),
                   (rise + high - edge / 2, top), (rise + high + edge / 2, bottom)]
    return points


# Line

def line_plan(period, start=0.3e-9, part="bank"):
    """Input edges of one line run, with the band, code and supply each travels under.

    The line is read in three runs side by side. In the bank run each point is one edge
    alone in the line, read at mid code. In the step run the input runs at the loop's
    period at band 8, so the DAC bias sees the edges it sees in the loop, for a code
    step of STEP_CODES, which gives the DAC gain and its lag, and a supply step of
    SUPPLY_STEP. The ends run reads both DAC ends at bands 0, 8 and 15, each end set
    SETTLE before it is read. Each run opens with WARM_EDGES edges at its first point's
    band and code and a rest, because a first edge read straight off the operating
    point came out 31 ps long at band 8 (tt).
    """
    if part not in LINE_RUNS:
        raise ValueError(f"unknown line run {part}")
    step = MID_CODE + STEP_CODES
    low, high = END_CODES

    def point(band, code, role, lead=CHANGE_LEAD):
        return [(band, code, 1.0, role, SLOW_GAP + lead - CHANGE_LEAD, lead)]

    # Each run first switches at its first point's band and code, then rests, so that no
    # point is read straight off the operating point
    def warm(band, code):
        return [(band, code, 1.0, "warm", period, CHANGE_LEAD)] * WARM_EDGES

    if part == "bank":
        groups = [warm(BANK_BANDS[0], MID_CODE)] + [point(band, MID_CODE, "bank") for band in BANK_BANDS + (8,)]
    elif part == "step":
        groups = [
            warm(8, MID_CODE),
            [(8, MID_CODE, 1.0, "before", SLOW_GAP if index == 0 else period, CHANGE_LEAD)
             for index in range(BEFORE_EDGES)],
            [(8, step, 1.0, "step", period, CHANGE_LEAD)] * STEP_EDGES,
            [(8, step, 1.0 - SUPPLY_STEP, "supply", period, CHANGE_LEAD)] * SUPPLY_EDGES,
        ]
    else:
        groups = [
            warm(0, low),
            point(0, low, "end"), point(8, low, "end"), point(15, low, "end"),
            point(15, high, "end", SETTLE), point(8, high, "end"), point(0, high, "end"),
        ]
    edges = []
    time = start
    for group in groups:
        for band, code, supply, role, gap, lead in group:
            if edges:
                time += gap
            edges.append(Edge(time, band, code, supply, role, lead))
    return edges


def clean_edges(edges, delays):
    """Whether each edge crossed the line with no change of band, code or supply under way."""
    changes = [edge.time - edge.lead for before, edge in zip(edges, edges[1:])
               if (edge.band, edge.code, edge.supply) != (before.band, before.code, before.supply)]
    return [not any(edge.time < change < start + delay for change in changes)
            for edge, (start, delay) in zip(edges, delays)]


def first_point(edges):
    """Index of a run's first edge past its warm-up."""
    return next(index for index, edge in enumerate(edges) if edge.role != "warm")


def temperature_stop(edges):
    """End of a temperature run: the first edge past the warm-up has crossed the line."""
    return edges[first_point(edges)].time + SLOW_GAP


def line_deck_body(hier, vdd, edges, stop, high, temperatures=(), max_step=MAX_STEP,
                   output="line_run.txt"):
    """Open line from ldv_inbuf with its tap buffers, codes and supply following the plan.

    The input is high for `high` after each rising edge (half the loop's period), or
    ALONE_HIGH where the next edge comes twice that or more later.
    Each change of band, code or supply lands its edge's lead before the first edge
    that travels under it. Every listed temperature repeats the run from its own operating
    point up to the first edge past the warm-up, for the temperature sensitivity.
    """
    rises = [edge.time for edge in edges]
    highs = [high if later - rise < 2 * ALONE_HIGH else ALONE_HIGH
             for rise, later in zip(rises, rises[1:] + [np.inf])]
    supply = steps_pwl([(e.time - e.lead - 50e-12, vdd * e.supply) for e in edges], vdd, 50e-12)
    lines = [
        f"vdd vdd 0 pwl({pwl_text(supply)})",
        "vbench vbench 0 {vdd}",
        "iref vbench iref 10u",
        "* pin capacitance of the reference input",
        "ciref iref 0 50f",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "* input through a kit inverter from a source with 15 ps edges",
        f"vsrc src 0 pwl({pwl_text(clock_pwl(rises, highs, vdd))})",
        "xdrive 0 vbench src clk_in INVx2_ASAP7_75t_R",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        f".include {hier / 'ldv_line.sp'}",
        "xline vdd 0 line_in vbn vdd " + " ".join(CODE_NODES) + " " + " ".join(TAPS) + " ldv_line",
    ]
    for index in range(9):
        lines.append(f"xtb{index} vdd 0 tap{index} out{index} aux{index} ldv_tapbuf")
        lines.append(f"cout{index} out{index} 0 {OUT_LOADS[index]:.4e}")

    # Drive each code bit from a kit inverter, so it switches with a real edge at vdd
    for name in CODE_NODES:
        bit = int(name[1:])
        field = (lambda e: e.code) if name[0] == "d" else (lambda e: e.band)
        levels = [(e.time - e.lead, 0.0 if field(e) >> bit & 1 else vdd) for e in edges]
        lines.append(f"v{name} n{name} 0 pwl({pwl_text(steps_pwl(levels[1:], levels[0][1]))})")
        lines.append(f"x{name} 0 vbench n{name} {name} INVx2_ASAP7_75t_R")

    saved = LINE_SAVED
    lines += [".options method=trap", ".control", "set num_threads=1",
              f"tran 1p {stop:.6e} 0 {max_step:.3e}",
              f"wrdata {output} " + " ".join(f"v({name})" for name in saved),
              "let final_time = time[length(time)-1]",
              'echo "final_time = $&final_time"']
    first_stop = temperature_stop(edges)
    for index, temperature in enumerate(temperatures):
        lines += ["destroy all", f"option temp={temperature}",
                  f"tran 1p {first_stop:.6e} 0 {max_step:.3e}",
                  f"wrdata line_temp{index}.txt " + " ".join(f"v({name})" for name in TAPS),
                  "let final_time = time[length(time)-1]",
                  'echo "final_time = $&final_time"']
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved


def edge_delays(data, level, edges):
    """D of every planned edge, each chained from its own tap 0 edge to tap 8."""
    taps = [data[tap] for tap in TAPS]
    starts, delays = linefit.cycle_delays(data["time"], taps, level, edges[0].time - TAP0_WINDOW)
    measure.check_count(delays, len(edges), "line edges")
    found = []
    for edge in edges:
        # tap 0 trails the input edge by the input buffer and stage 0
        after = starts[(starts > edge.time) & (starts < edge.time + TAP0_WINDOW)]
        if after.size != 1:
            raise measure.MeasureError(f"no single tap 0 edge after the input edge at {edge.time:.3e} s")
        index = int(np.nonzero(starts == after[0])[0][0])
        found.append((float(starts[index]), float(delays[index])))
    return found


def check_gaps(edges, delays):
    """Raise when an edge was still in the line at a change of band."""
    for index in range(1, len(edges)):
        if edges[index].band != edges[index - 1].band:
            start, delay = delays[index - 1]
            if start + delay > edges[index].time - edges[index].lead:
                raise measure.MeasureError(f"the band {edges[index - 1].band} edge left tap 8 after "
                                           f"the change to band {edges[index].band}")


def fit_step(times, delays, before, floor=0.3e-12):
    """(final D, kick, lag) of D after a code step at time zero.

    The response is taken as D(t) = final + (before - final) (1 - kick) exp(-t / lag),
    so kick is the share of the step taken at once (over 1 when it overshoots) and lag
    the time constant of the rest. times are the middle of each edge's travel. Where
    no sample after the first strays from the last two by more than floor, or 5% of
    the step, D has followed at once: kick 1 and lag 0. The lag is searched from a
    quarter of the first sample's time to the last sample's, and a lag at either end
    of that fails.
    """
    times = np.asarray(times, dtype=float)
    delays = np.asarray(delays, dtype=float)
    if times.ndim != 1 or times.shape != delays.shape or times.size < 4:
        raise measure.MeasureError("the step needs four or more edges after it")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(delays))) or np.any(times <= 0):
        raise measure.MeasureError("step samples must be finite and after the step")
    settled = float(np.mean(delays[-2:]))
    size = before - settled
    if abs(size) < floor:
        raise measure.MeasureError("the code step did not move D")
    if np.abs(delays - settled).max() <= max(floor, 0.05 * abs(size)):
        return settled, 1.0, 0.0

    # Search the lag, with the final value and the tail linear at each. A lag under a
    # quarter of the first sample's time leaves 2% of its tail there, which no edge can
    # show, and the edges cannot show one longer than their own span. The kick limit
    # below stops a short lag that extrapolates a kick of several steps back to the
    # code change.
    lags = np.geomspace(times.min() / 4, times.max(), 400)
    fits = []
    for lag in lags:
        basis = np.column_stack((np.ones_like(times), np.exp(-times / lag)))
        solution, *_ = np.linalg.lstsq(basis, delays, rcond=None)
        fits.append((float(np.sum((basis @ solution - delays) ** 2)), solution))
    best = int(np.argmin([residual for residual, _ in fits]))
    lag = float(lags[best])
    final, tail = fits[best][1]

    # A lag at either end of the search was not found, only cut off there
    if best in (0, lags.size - 1):
        end = "shortest" if best == 0 else "longest"
        raise measure.MeasureError(f"the code step's lag sits at the {end} of its search ({lag * 1e12:.0f} ps, "
                                   f"searched {lags[0] * 1e12:.0f} to {lags[-1] * 1e12:.0f} ps)")
    kick = 1.0 - tail / (before - final)
    if -0.05 < kick < 0.0:
        kick = 0.0
    if not 0.0 <= kick <= LARGEST_KICK:
        raise measure.MeasureError(f"the code step fits no lag (kick {kick:.2f})")
    return float(final), float(kick), float(lag)


def bank_shares(points):
    """Share of the band 0 to 15 rise that each band adds at MID_CODE, from its bits."""
    needed = [(band, MID_CODE) for band in (0, 1, 2, 4, 8)]
    missing = [key for key in needed if key not in points]
    if missing:
        raise measure.MeasureError(f"bank points missing: {missing}")
    bits = [points[(1 << bit, MID_CODE)] - points[(0, MID_CODE)] for bit in range(4)]
    if any(value <= 0 for value in bits):
        raise measure.MeasureError("the bank does not add delay with every bit")
    return [sum(bits[bit] for bit in range(4) if band >> bit & 1) / sum(bits) for band in range(16)]


def bank_points(points):
    """D at codes 0, MID_CODE and 255 of every band, from the measured points.

    points maps (band, code) to D and holds bands 0, 8 and 15 at those three codes
    and bands 1, 2 and 4 at MID_CODE. Each band's share of the bank comes from its
    bits at MID_CODE, and at every code D is the quadratic in that share through
    bands 0, 8 and 15. Measured points are kept as they are.
    """
    codes = (END_CODES[0], MID_CODE, END_CODES[1])
    needed = [(band, code) for band in (0, 8, 15) for code in codes]
    missing = [key for key in needed if key not in points]
    if missing:
        raise measure.MeasureError(f"bank points missing: {missing}")
    shares = bank_shares(points)
    rows = []
    for code in codes:
        known = [points[(band, code)] for band in (0, 8, 15)]
        if not known[0] < known[1] < known[2]:
            raise measure.MeasureError(f"D does not rise over bands 0, 8 and 15 at DAC {code}")
        curve = np.polynomial.Polynomial.fit([0.0, shares[8], 1.0], known, 2).convert()
        for band in range(16):
            value = points.get((band, code), curve(shares[band]))
            rows.append((band, code, float(value)))
    return sorted(rows)


def bank_superposition(points):
    """Measured D of band 15 at MID_CODE less band 0 plus each bit's own rise."""
    rises = [points[(1 << bit, MID_CODE)] - points[(0, MID_CODE)] for bit in range(4)]
    return points[(15, MID_CODE)] - points[(0, MID_CODE)] - sum(rises)


def relative_change(before, after, change):
    """Relative change of D per unit of change."""
    if not (before > 0 and after > 0) or change == 0:
        raise measure.MeasureError("sensitivity needs two positive delays and a non-zero change")
    return (after / before - 1.0) / change


# Detector

def linear_plan(step):
    """dT of every cycle of the linear deck: each of LINEAR_SHARES of the DTC step in turn."""
    return [share * step for share in LINEAR_SHARES for _ in range(LINEAR_CYCLES)]


def saturation_plan(tau):
    """dT of every cycle of the saturation deck, at the detector's own step tau.

    Each saturated segment at 2 tau is followed by tau / 2 of the other sign, long
    enough for the first opposite bit and some recovery after it.
    """
    return ([2 * tau] * SATURATED_CYCLES + [-tau / 2] * RECOVERY_CYCLES
            + [-2 * tau] * SATURATED_CYCLES + [tau / 2] * RECOVERY_CYCLES)


def ramp_plan(tau):
    """dT of every cycle of the ramp deck: 2 tau, then a straight fall to tau / 2 of the
    other sign and a hold there, first late and then early."""
    plan = []
    for sign in (1, -1):
        fall = np.linspace(2 * tau, -tau / 2, RAMP_CYCLES + 2)[1:-1]
        plan += ([sign * 2 * tau] * RAMP_HELD_CYCLES + [float(sign * value) for value in fall]
                 + [-sign * tau / 2] * RAMP_RECOVERY_CYCLES)
    return plan


def saturated_segments(differences, tau):
    """(start, stop, recovery stop, sign) of every run of equal dT beyond tau.

    Each such run must be followed by a run of two or more cycles of equal dT of the
    other sign inside the linear range, its recovery. Single cycles between the two
    that move dT steadily from the run's value toward the recovery's form a ramp,
    which belongs to the recovery.
    """
    runs = []
    start = 0
    for index in range(1, len(differences) + 1):
        if index == len(differences) or differences[index] != differences[start]:
            runs.append((start, index, differences[start]))
            start = index
    segments = []
    position = 0
    while position < len(runs):
        start, stop, difference = runs[position]
        if abs(difference) <= tau:
            position += 1
            continue
        sign = 1 if difference > 0 else -1

        # Walk down the ramp, if any, to the recovery
        following, last = position + 1, difference
        while (following < len(runs) and runs[following][1] - runs[following][0] == 1
               and sign * (last - runs[following][2]) > 0):
            last = runs[following][2]
            following += 1
        recovery = runs[following] if following < len(runs) else None
        if (recovery is None or recovery[1] - recovery[0] < 2 or not 0 < -sign * recovery[2] < tau
                or sign * (last - recovery[2]) <= 0):
            raise measure.MeasureError(f"the segment at dT {difference / PS:+.2f} ps has no recovery "
                                       f"of the other sign inside the linear range after it")
        segments.append((start, stop, recovery[1], sign))
        position = following + 1
    if not segments:
        raise measure.MeasureError("no dT beyond the detector's step")
    return segments


def detector_deck_body(hier, vdd, period, differences, loads, reset_cycles=3, first=100e-12,
                       output="detector_run.txt"):
    """Detector from its tap buffers, clk_cmp from ldv_inbuf, tap 8 late by dT each cycle."""
    cycles = reset_cycles + len(differences)
    latency = period / 8 + 12e-12
    tap0 = [first + latency + k * period for k in range(cycles + 1)]
    shifts = [0.0] * reset_cycles + list(differences) + [0.0]
    tap8 = [edge + shift for edge, shift in zip(tap0, shifts)]
    high = period / 2
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "iref vbench iref 10u",
        "ciref iref 0 50f",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "* clk_in from a kit inverter into the input buffer, which makes clk_cmp",
        f"vclk sclk 0 pwl({pwl_text(clock_pwl([first + k * period for k in range(cycles + 1)], high, vdd))})",
        "xclk 0 vbench sclk clk_in INVx2_ASAP7_75t_R",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        "* a kit inverter input stands in for stage 0",
        "xline 0 vbench line_in line_load INVx1_ASAP7_75t_R",
        "* taps from kit inverters, tap 8 late by dT in each cycle",
        f"v0 s0 0 pwl({pwl_text(clock_pwl(tap0, high, vdd))})",
        f"v8 s8 0 pwl({pwl_text(clock_pwl(tap8, high, vdd))})",
        f"v4 s4 0 pwl({pwl_text(clock_pwl([t + period / 2 for t in tap0], high, vdd))})",
        f"v6 s6 0 pwl({pwl_text(clock_pwl([t + 3 * period / 4 for t in tap0], high, vdd))})",
    ]
    for tap in (0, 8, 4, 6):
        lines += [f"x{tap} 0 vbench s{tap} tap{tap} INVx2_ASAP7_75t_R",
                  f"xtb{tap} vdd 0 tap{tap} out{tap} t{tap} ldv_tapbuf",
                  f"cout{tap} out{tap} 0 {loads[tap]:.4e}"]
    release = first + (reset_cycles - 0.4) * period
    lines += [
        "* release the detector reset mid-cycle",
        f"vr sr 0 pwl({pwl_text(steps_pwl([(release, vdd)], 0.0))})",
        "xr 0 vbench sr rst INVx2_ASAP7_75t_R",
        "vrb srb 0 0",
        "xrb 0 vbench srb rstb INVx2_ASAP7_75t_R",
        f".include {hier / 'ldv_detector.sp'}",
        "xdet vdd 0 t0 t8 t4 t6 clk_cmp vbn vbp vdd rst dout doutb ldv_detector",
        "* deserializer with kit inverter inputs standing in for the logic's flops",
        "xdes vdd 0 clk_cmp dout rstb dsm0 dsm1 dsm2 dsm3 clk4 ldv_des4",
    ]
    for index, name in enumerate(["dsm0", "dsm1", "dsm2", "dsm3", "clk4"]):
        lines.append(f"xf{index} 0 vbench {name} fq{index} INVx1_ASAP7_75t_R")
    stop = first + (cycles + 0.9) * period
    saved = ["clk_cmp", "dout", "xdet.v1p", "xdet.v1n", "xdet.v2p", "xdet.v2n"]
    lines += [
        "* start the PFD cleared",
        ".nodeset v(xdet.xpfd.qu)=0 v(xdet.xpfd.qd)=0 v(xdet.xpfd.en)=0",
        ".options method=trap",
        ".option klu",
        ".control", "set num_threads=1",
        # The PFD pulses of a few ps need the short step, whatever the model build allows
        f"tran 0.5p {stop:.6e} 0 {DETECTOR_STEP:.3e}",
        f"wrdata {output} " + " ".join(f"v({name})" for name in saved),
        "let final_time = time[length(time)-1]",
        'echo "final_time = $&final_time"',
        "quit", ".endc", ".end",
    ]
    return "\n".join(lines) + "\n", saved, stop, tap0[reset_cycles:reset_cycles + len(differences)]


def detector_samples(data, level, period, tap0_edges):
    """Integrator states and the bit at the comparator clock of each cycle.

    Returns arrays (v1, v2, bits) with one entry a cycle, v1 and v2 differential.
    The comparator clock of a cycle is its first rising clk_cmp edge after tap 0.
    """
    for name in ("time", "clk_cmp", "dout", "xdet.v1p", "xdet.v1n", "xdet.v2p", "xdet.v2n"):
        if name not in data:
            raise measure.MeasureError(f"no waveform of {name}")
    time = data["time"]
    clocks = measure.crossings(time, data["clk_cmp"], level, rising=True)
    v1, v2, bits = [], [], []
    for edge in tap0_edges:
        inside = clocks[(clocks > edge) & (clocks < edge + period)]
        if inside.size != 1:
            raise measure.MeasureError(f"{inside.size} comparator clocks in the cycle at {edge:.3e} s")
        clock = inside[0]
        v1.append(float(np.interp(clock, time, data["xdet.v1p"] - data["xdet.v1n"])))
        v2.append(float(np.interp(clock, time, data["xdet.v2p"] - data["xdet.v2n"])))
        late = clock + 0.7 * period
        if late > time[-1]:
            raise measure.MeasureError("the run ended before the last decision was read")
        bits.append(int(np.interp(late, time, data["dout"]) > level))
    return np.array(v1), np.array(v2), np.array(bits, dtype=int)


@dataclass
class DetectorFit:
    """The linear deck's regression: step, offset and integrator gains, with the step's
    standard error, and the comparator's weight ratio, integrator 1's leak (with its
    standard error), the pump's large-signal gains and the clip levels once fitted."""
    tau: float
    offset: float
    gain1: float
    gain2: float
    tau_error: float = 0.0
    leak: float = 0.0
    leak_error: float = 0.0
    ratio: float = 1.0
    pump_gains: tuple = (1.0, 1.0)
    saturation: tuple = None

    @property
    def weights(self):
        """Comparator weights of the two integrators in the model's units."""
        return (1.0, self.ratio * self.gain2)

    def referred(self, v1, v2):
        """Integrator states in the model's units, seconds of integrated time difference."""
        return np.asarray(v1) / self.gain1, np.asarray(v2) / (self.gain1 * self.gain2)

    def model(self):
        return Detector(self.tau, self.offset, self.saturation, self.weights, self.leak, self.pump_gains)


def comparator_ratio(v1, v2, bits, misses=0.1, grid=RATIO_GRID):
    """Weight r of integrator 2 against integrator 1 that the comparator's bits follow.

    Each bit is taken as the sign of v1 + r v2 + c, where c is the comparator's own
    offset. At each r of the grid the c that misreads fewest bits is found, and the
    answer is the geometric middle of the r that misread fewest; more than a share
    `misses` of misread bits fails, and so does a span of r that reaches either end of
    the grid. Returns r, the count of misread bits and the span of r that misread as
    few.
    """
    v1, v2, bits = (np.asarray(a, dtype=float) for a in (v1, v2, bits))
    if not (v1.size == v2.size == bits.size) or v1.size < 4:
        raise measure.MeasureError("one bit and two integrator states are needed each cycle")
    if not np.all((bits == 0) | (bits == 1)):
        raise measure.MeasureError("bits must be 0 or 1")

    # Fewest misread bits at each r, over every threshold between the sorted sums
    wrong = []
    for ratio in grid:
        ordered = bits[np.argsort(v1 + ratio * v2, kind="stable")]
        ones_below = np.concatenate(([0.0], np.cumsum(ordered)))
        zeros_above = np.sum(1 - ordered) - np.concatenate(([0.0], np.cumsum(1 - ordered)))
        wrong.append(int((ones_below + zeros_above).min()))
    wrong = np.array(wrong)
    fewest = int(wrong.min())
    if fewest > misses * bits.size:
        raise measure.MeasureError(f"no weight reads the comparator's bits: {fewest} of {bits.size} misread")
    good = np.nonzero(wrong == fewest)[0]
    if good[0] == 0:
        raise measure.MeasureError("the bits set no lower limit on the weight of integrator 2")
    if good[-1] == grid.size - 1:
        raise measure.MeasureError("the bits set no upper limit on the weight of integrator 2")
    return float(np.sqrt(grid[good[0]] * grid[good[-1]])), fewest, (float(grid[good[0]]), float(grid[good[-1]]))


def fit_detector(differences, v1, v2, bits, linear):
    """Step, offset and integrator gains from the integrator states of a linear run.

    In cycle n the pump adds gain1 (dT[n] + offset - tau (2 bit[n-1] - 1)) to
    integrator 1, and integrator 2 adds gain2 times integrator 1. Only the cycles
    flagged in linear (inside the linear range, integrators off their rails) whose
    dT equals the cycle before's enter the fits. The step's standard error comes
    from the residuals of its regression.
    """
    differences = np.asarray(differences, dtype=float)
    v1, v2, bits = (np.asarray(a, dtype=float) for a in (v1, v2, bits))
    linear = np.asarray(linear, dtype=bool)
    size = differences.size
    if not (v1.size == v2.size == bits.size == linear.size == size) or size < 4:
        raise measure.MeasureError("one dT, two integrator states and a bit are needed each cycle")
    if not (np.all(np.isfinite(v1)) and np.all(np.isfinite(v2))):
        raise measure.MeasureError("integrator states must be finite")
    if not np.all((bits == 0) | (bits == 1)):
        raise measure.MeasureError("bits must be 0 or 1")

    # Pump step against dT and the last bit. The cycle after a step of dT moved integrator
    # 1 by up to twice the steady share of that step at ff, while in the loop dT moves by
    # at most a DAC step an update, so that cycle is left out.
    rows = [n for n in range(1, size) if linear[n] and linear[n - 1] and differences[n] == differences[n - 1]]
    if len(rows) < 6:
        raise measure.MeasureError(f"{len(rows)} linear cycles, six or more are needed")
    signs = 2 * bits - 1
    basis = np.column_stack((differences[rows], signs[[n - 1 for n in rows]], np.ones(len(rows))))
    if np.linalg.matrix_rank(basis) < 3:
        raise measure.MeasureError("dT and the bits do not vary enough to separate step and offset")
    increments = v1[rows] - v1[[n - 1 for n in rows]]
    (gain1, swing, shift), *_ = np.linalg.lstsq(basis, increments, rcond=None)
    if gain1 == 0:
        raise measure.MeasureError("integrator 1 does not follow dT")
    tau = -swing / gain1
    if tau <= 0:
        raise measure.MeasureError(f"the fed-back bit moves integrator 1 the wrong way (step {tau * 1e12:.2f} ps)")

    # Standard error of the step from the regression's covariance
    spread = 0.0
    if len(rows) > 3:
        residual = increments - basis @ np.array([gain1, swing, shift])
        covariance = float(residual @ residual) / (len(rows) - 3) * np.linalg.inv(basis.T @ basis)
        variance = (tau ** 2 * covariance[0, 0] + covariance[1, 1] + 2 * tau * covariance[0, 1]) / gain1 ** 2
        spread = float(np.sqrt(max(variance, 0.0)))

    # Second integrator against the first
    basis2 = np.column_stack((v1[rows], np.ones(len(rows))))
    (gain2, _), *_ = np.linalg.lstsq(basis2, v2[rows] - v2[[n - 1 for n in rows]], rcond=None)
    if gain2 == 0:
        raise measure.MeasureError("integrator 2 does not follow integrator 1")
    return DetectorFit(float(tau), float(shift / gain1), float(gain1), float(gain2), spread)


def held_regression(v1, bits, segments):
    """Regression of integrator 1's increments in the held cycles of saturated segments.

    In a segment held at one dT whose bits stay at its sign, the pump adds the same
    step each cycle, so the increments fall on a line against the last state whose
    slope is minus the leak. The segments share the slope and each has its own step.
    The first cycle of a segment and every cycle after an opposite bit are left out.
    Returns the step of each segment and the slope, in the units of v1, and the
    slope's standard error.
    """
    v1, bits = np.asarray(v1, dtype=float), np.asarray(bits)
    if v1.ndim != 1 or bits.shape != v1.shape or not np.all(np.isfinite(v1)):
        raise measure.MeasureError("one finite integrator 1 state is needed for each bit")
    if not np.all((bits == 0) | (bits == 1)):
        raise measure.MeasureError("bits must be 0 or 1")
    if not segments or any(stop > v1.size for _, stop, _, _ in segments):
        raise measure.MeasureError("the segments do not lie inside the states")

    # One step column a segment, then the last state
    rows, columns = [], []
    for index, (start, stop, _, sign) in enumerate(segments):
        held = [n for n in range(start + 1, stop) if bits[n - 1] == int(sign > 0)]
        if len(held) < 4:
            raise measure.MeasureError(f"{len(held)} held cycles in the {'+' if sign > 0 else '-'}2 tau_v "
                                       f"segment, four or more are needed")
        rows += held
        columns += [index] * len(held)
    steps = np.zeros((len(rows), len(segments)))
    steps[np.arange(len(rows)), columns] = 1.0
    before = [n - 1 for n in rows]
    basis = np.column_stack((steps, v1[before]))
    if np.linalg.matrix_rank(basis) < basis.shape[1]:
        raise measure.MeasureError("integrator 1 does not move enough in the held cycles to give its leak")
    increments = v1[rows] - v1[before]
    coefficients, *_ = np.linalg.lstsq(basis, increments, rcond=None)
    spread = 0.0
    if len(rows) > basis.shape[1]:
        residual = increments - basis @ coefficients
        covariance = float(residual @ residual) / (len(rows) - basis.shape[1]) * np.linalg.inv(basis.T @ basis)
        spread = float(np.sqrt(max(covariance[-1, -1], 0.0)))
    return coefficients[:-1], float(coefficients[-1]), spread


def fit_leak(v1, bits, segments):
    """Share of its state that integrator 1 loses each cycle, and its standard error,
    from the held cycles of saturated segments (held_regression)."""
    _, slope, spread = held_regression(v1, bits, segments)
    leak = -slope
    if not 0 < leak < 1:
        raise measure.MeasureError(f"integrator 1 keeps {1 - leak:.4f} of its state a cycle, which is no leak")
    return leak, spread


def fit_pump_gains(v1, bits, segments):
    """Large-signal gains of a positive and a negative pump pulse, from the held steps of
    the saturated segments of each sign (held_regression).

    The held steps reach up to 3 times the linear deck's pulse for the same dT (at ff),
    and the clip level of integrator 2 takes up that excess for both signs. Only the
    ratio of the two signs' steps is kept, so the gains have a mean of 1. Returns the
    (positive, negative) gains and the held step of each sign in the units of v1.
    """
    steps, _, _ = held_regression(v1, bits, segments)
    signs = np.array([sign for _, _, _, sign in segments])
    if not (np.any(signs > 0) and np.any(signs < 0)):
        raise measure.MeasureError("the pump's gains need held segments of both signs")
    polarity = np.sign(np.mean(steps * signs))
    if polarity == 0 or np.any(polarity * steps * signs <= 0):
        raise measure.MeasureError("a held segment's step runs against its sign")
    positive = float(np.mean(np.abs(steps[signs > 0])))
    negative = float(np.mean(np.abs(steps[signs < 0])))
    if not 0.5 < positive / negative < 2:
        raise measure.MeasureError(f"held steps of {positive:.3g} and {negative:.3g} a cycle differ by more "
                                   f"than a factor of 2 with sign")
    mean = (positive + negative) / 2
    return (positive / mean, negative / mean), (positive, negative)


def opposite_cycles(bits, segments):
    """Cycles into each segment's recovery up to its first bit against the segment's sign
    (1 for the first cycle), or None where the recovery holds none."""
    found = []
    for _, stop, recovery, sign in segments:
        held = 1 if sign > 0 else 0
        later = [n for n in range(stop, recovery) if bits[n] != held]
        found.append(later[0] - stop + 1 if later else None)
    return found


def model_states(detector, differences):
    """Bits and both integrator states of a model detector, one each a cycle."""
    detector.reset()
    bits, first, second = [], [], []
    for difference in differences:
        bits.append(detector.step(difference))
        first.append(detector.first)
        second.append(detector.second)
    return np.array(bits), np.array(first), np.array(second)


def fit_clips(decks, tau, offset, weights, leak, reference, steps=CLIP_STEPS, pump_gains=(1.0, 1.0)):
    """Clip level of the model's integrator 2, fitted to the cycles to the first opposite
    bit after every saturated segment of every deck. Integrator 1 leaks and is not clipped.

    decks holds the (name, dT, bits) of each deck. The model, with the fitted step, offset,
    leak, weights and pump gains, is run on each deck's dT for each level on a grid of CLIP_GRID a
    step either way of the reference (the measured state of integrator 2 at the ends of
    saturated segments, in the model's units), and scores the sum over the segments of
    its distance in cycles from the measured first opposite bit. A recovery with no
    opposite bit counts as one cycle past its end. Among equal scores the level nearest
    the reference on the grid is taken, and of two the lower.

    Where integrator 2 of the model at the best level takes its largest state of a held
    segment at the segment's last cycle, the deck shows no clip, and integrator 2 is
    taken without one; that model must then give every first opposite bit within
    CLIP_MISS cycles. Otherwise a best level on the grid's edge fails, and so does one
    that misses a segment's cycle by more than CLIP_MISS.

    Returns the levels of both integrators (None for an integrator without a clip), per
    segment its name and the measured and model cycles, and None, or where integrator 2
    is taken without a clip, the sentence that says why and over what swing.
    """
    if not decks:
        raise measure.MeasureError("no saturation deck")
    if not (np.isfinite(reference) and reference > 0):
        raise measure.MeasureError("the reference must be a positive level")
    checked, wanted, names = [], [], []
    for name, differences, bits in decks:
        differences = np.asarray(differences, dtype=float)
        bits = np.asarray(bits)
        if differences.ndim != 1 or bits.shape != differences.shape:
            raise measure.MeasureError("one bit is needed for each dT")
        if not np.all(np.isfinite(differences)) or not np.all((bits == 0) | (bits == 1)):
            raise measure.MeasureError("dT must be finite and bits 0 or 1")
        segments = saturated_segments(list(differences), tau)
        measured = opposite_cycles(bits, segments)
        for (start, stop, recovery, sign), cycles in zip(segments, measured):
            if cycles is None:
                raise measure.MeasureError(f"no opposite bit in the {recovery - stop} cycles after the "
                                           f"{segment_name(name, sign)}")
        checked.append((name, differences, segments))
        wanted += measured
        names += [segment_name(name, sign) for _, _, _, sign in segments]
    every = [segment for _, _, segments in checked for segment in segments]

    def recoveries(levels):
        found = []
        for _, differences, segments in checked:
            found += opposite_cycles(Detector(tau, offset, levels, weights, leak, pump_gains).run(differences),
                                     segments)
        return found

    # Score every level on the grid
    scored = []
    for shift in range(-steps, steps + 1):
        levels = (None, reference * CLIP_GRID ** shift)
        found = recoveries(levels)
        score = sum(abs((cycles if cycles is not None else recovery - stop + 1) - measured)
                    for cycles, measured, (_, stop, recovery, _) in zip(found, wanted, every))
        scored.append((score, abs(shift), shift, levels, found))
    score, _, shift, levels, found = min(scored, key=lambda item: item[:3])

    # Take integrator 2 without a clip where the best level never clips a held segment
    unclipped = held_without_clip(checked, tau, offset, levels, weights, leak, pump_gains)
    note = None
    if unclipped is not None:
        best = levels[1]
        levels = (None, None)
        found = recoveries(levels)
        for cycles, measured, name in zip(found, wanted, names):
            if cycles is None or abs(cycles - measured) > CLIP_MISS:
                raise measure.MeasureError(
                    f"integrator 2 shows no clip at the end of the {unclipped}, and without a clip it gives "
                    f"no first opposite bit after the {name} within {CLIP_MISS} cycle of cycle {measured} "
                    f"(model {cycles if cycles is not None else 'none'})")
        swing = max(float(np.max(np.abs(model_states(Detector(tau, offset, levels, weights, leak, pump_gains),
                                                     differences)[2])))
                    for _, differences, _ in checked)
        note = (f"integrator 2 of the model at its best clip level ({best / PS:.1f} ps) takes its largest "
                f"state at the end of the {unclipped}, so the deck shows no clip, and integrator 2 is "
                f"taken without one; the decks cover it up to {swing / PS:.1f} ps")
        return levels, list(zip(names, wanted, found)), note

    if abs(shift) == steps:
        raise measure.MeasureError(f"the clip level of integrator 2 sits at the edge of its search "
                                   f"({levels[1] / PS:.1f} ps)")
    for cycles, measured, name in zip(found, wanted, names):
        if cycles is None or abs(cycles - measured) > CLIP_MISS:
            raise measure.MeasureError(f"no clip level gives the first opposite bit after the "
                                       f"{name} within {CLIP_MISS} cycle "
                                       f"of cycle {measured} (model {cycles if cycles is not None else 'none'})")
    return levels, list(zip(names, wanted, found)), note


def held_without_clip(checked, tau, offset, levels, weights, leak, pump_gains):
    """Name of the first held segment (one whose recovery holds a single dT) in which
    integrator 2 of the model takes its largest state at the segment's last cycle, so it
    had not clipped there, or None."""
    for name, differences, segments in checked:
        _, _, second = model_states(Detector(tau, offset, levels, weights, leak, pump_gains), differences)
        for start, stop, recovery, sign in segments:
            if differences[stop] != differences[recovery - 1]:
                continue
            if start + int(np.argmax(sign * second[start:stop])) == stop - 1:
                return segment_name(name, sign)
    return None


def segment_name(deck, sign):
    return f"{'+' if sign > 0 else '-'}2 tau_v segment of the {deck} deck"


def segment_densities(differences, bits):
    """Share of ones for each run of equal dT, in order: [(dT, density, count)]."""
    differences = list(differences)
    bits = list(bits)
    if len(differences) != len(bits) or not bits:
        raise measure.MeasureError("one bit is needed for each dT")
    segments = []
    start = 0
    for index in range(1, len(bits) + 1):
        if index == len(bits) or differences[index] != differences[start]:
            chunk = bits[start:index]
            segments.append((differences[start], sum(chunk) / len(chunk), len(chunk)))
            start = index
    return segments


# Samplers

# The stages that drive the sampler deck's taps sit at band 8 and mid code, as in the step
# run, so the tap edges lie between those of the fastest and the slowest band
SAMPLER_BAND = 8
# A sampler has decided once its two sense nodes stand this share of vdd apart
RESOLVED_SPLIT = 0.8
SENSE_NODES = ("sd", "sr")


def sampler_skews():
    """Times by which the data tap leads the clock tap in each cycle, in seconds.

    The thresholds lay between -7.6 and +1.3 ps at every corner and wire load, so the
    cases reach 10 ps past them either way.
    """
    return [s * 1e-12 for s in range(-18, 13, 3)]


def sampler_deck_body(vdd, period, skews, loads):
    """Three samplers on one tap 1 buffer; data rising and falling by skew before the clock.

    Each tap is driven by a line stage whose input is another stage's tap, and drives a
    next stage, as in the line, all on ldv_bias and ldv_dac at SAMPLER_BAND and MID_CODE.
    The third sampler reads a steady low tap and only loads the clock, as in the IP. The
    clock buffer stands for tap 1 and the data buffers for taps 2, 4 and 6, each with
    that tap's load on its out node, and each sampler drives the D input of a kit flop,
    as it drives the logic's synchronizer. Every tap edge trails its source's by two
    stages, so the returned clocks are the source's.
    """
    if not set(SENSE_NODES) <= set(internal_nodes("ldv_sampler")):
        raise measure.MeasureError(f"ldv_sampler has no sense nodes {SENSE_NODES}")
    first = period + 100e-12
    clocks = [first + k * period for k in range(len(skews) + 1)]
    rises = [clock - skew for clock, skew in zip(clocks, skews)] + [clocks[-1] + period / 4]
    falls = [clock - skew - period / 2 for clock, skew in zip(clocks, skews)] + [clocks[-1] - period / 4]
    high = period / 2
    code = " ".join("vdd" if MID_CODE >> bit & 1 else "0" for bit in range(8))
    band = " ".join("vdd" if SAMPLER_BAND >> bit & 1 else "0" for bit in range(4))
    lines = [
        "vdd vdd 0 {vdd}",
        "vbench vbench 0 {vdd}",
        "iref vbench iref 10u",
        "* pin capacitance of the reference input",
        "ciref iref 0 50f",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        f"xdac vdd 0 vbn vdd {code} vsn vsp ldv_dac",
        f"vc sc 0 pwl({pwl_text(clock_pwl(clocks, high, vdd))})",
        f"vr sr 0 pwl({pwl_text(clock_pwl(rises, high, vdd))})",
        f"vf sf 0 pwl({pwl_text(clock_pwl(falls, high, vdd))})",
        "vq sq 0 {vdd}",
    ]

    # Give each tap a stage before it, with its own tap buffer, and a stage after it
    for name, tap in (("c", 1), ("r", 2), ("f", 4), ("q", 6)):
        lines += [f"x{name} 0 vbench s{name} in_{name} INVx2_ASAP7_75t_R",
                  f"xsp{name} vdd 0 in_{name} prev_{name} vsn vsp vdd {band} ldv_stage",
                  f"xtbp{name} vdd 0 prev_{name} pout_{name} paux_{name} ldv_tapbuf",
                  f"cpout{name} pout_{name} 0 {loads[tap - 1]:.4e}",
                  f"xst{name} vdd 0 prev_{name} tap_{name} vsn vsp vdd {band} ldv_stage",
                  f"xtb{name} vdd 0 tap_{name} out_{name} aux_{name} ldv_tapbuf",
                  f"cout{name} out_{name} 0 {loads[tap]:.4e}",
                  f"xsn{name} vdd 0 tap_{name} next_{name} vsn vsp vdd {band} ldv_stage"]
    lines += [
        "xsr vdd 0 aux_c aux_r qr ldv_sampler",
        "xsf vdd 0 aux_c aux_f qf ldv_sampler",
        "xsq vdd 0 aux_c aux_q qq ldv_sampler",
        "* kit flops stand in for the logic's synchronizers",
        "xlr 0 vbench 0 qr lr DFFHQNx1_ASAP7_75t_R",
        "xlf 0 vbench 0 qf lf DFFHQNx1_ASAP7_75t_R",
        "xlq 0 vbench 0 qq lq DFFHQNx1_ASAP7_75t_R",
        "* start each latch on the wrong value",
        ".ic v(qr)={vdd} v(qf)=0",
    ]
    stop = clocks[-1] + period
    saved = ["tap_c", "tap_r", "tap_f", "aux_c", "qr", "qf"] + [
        f"{sampler}.{node}" for sampler in ("xsr", "xsf") for node in SENSE_NODES]
    lines += [".options method=trap", ".option rshunt=1e10", ".control", "set num_threads=1",
              f"tran 1p {stop:.6e} 0 2p",
              "wrdata sampler_run.txt " + " ".join(f"v({name})" for name in saved),
              "let final_time = time[length(time)-1]",
              'echo "final_time = $&final_time"',
              "quit", ".endc", ".end"]
    return "\n".join(lines) + "\n", saved, stop, clocks[:len(skews)]


def check_waveforms(data, names):
    """Raise where the run's data lacks a waveform."""
    for name in ("time", *names):
        if name not in data:
            raise measure.MeasureError(f"no waveform of {name}")


def clock_edges(data, level, name, clocks, period):
    """Rising edge of the clock tap in the period after each source clock, one each."""
    check_waveforms(data, [name])
    rises = measure.crossings(data["time"], data[name], level, rising=True)
    edges = []
    for clock in clocks:
        found = rises[(rises > clock) & (rises < clock + period)]
        if found.size != 1:
            raise measure.MeasureError(f"{found.size} clock tap edges in the period after {clock:.4e} s, "
                                       "one needed")
        edges.append(float(found[0]))
    return edges


def sampled_levels(data, level, period, edges, name):
    """Level of a sampler output 0.8 of a period after each clock tap edge, before the
    next decision."""
    check_waveforms(data, [name])
    time = data["time"]
    values = []
    for edge in edges:
        moment = edge + 0.8 * period
        if moment > time[-1]:
            raise measure.MeasureError("the run ended before the last sample was read")
        values.append(int(np.interp(moment, time, data[name]) > level))
    return values


def tap_skews(data, level, edges, data_name, rising):
    """Lead of the data tap's edge on each clock tap edge, at the tap nodes."""
    check_waveforms(data, [data_name])
    data_edges = measure.crossings(data["time"], data[data_name], level, rising=rising)
    leads = []
    for edge in edges:
        near = data_edges[(data_edges < edge + 60e-12) & (data_edges > edge - 200e-12)]
        if near.size != 1:
            raise measure.MeasureError(f"no single data tap edge near the clock tap edge at {edge:.4e} s")
        leads.append(float(edge - near[0]))
    return leads


def resolution_times(data, vdd, edges, period, clock_name, sense):
    """Time from the sampler clock's rise after each clock tap edge until the two sense
    nodes stand RESOLVED_SPLIT of vdd apart, which must come before that clock falls."""
    check_waveforms(data, [clock_name, *sense])
    time = data["time"]
    split = np.abs(np.asarray(data[sense[0]]) - np.asarray(data[sense[1]]))
    rises = measure.crossings(time, data[clock_name], vdd / 2, rising=True)
    falls = measure.crossings(time, data[clock_name], vdd / 2, rising=False)
    times = []
    for edge in edges:
        start = rises[np.abs(rises - edge) < period / 4]
        if start.size != 1:
            raise measure.MeasureError(f"no single sampler clock edge near the clock tap edge at {edge:.4e} s")
        end = falls[falls > start[0]]
        if end.size == 0:
            raise measure.MeasureError(f"the sampler clock did not fall after {start[0]:.4e} s")
        inside = (time >= start[0]) & (time <= end[0])
        if not inside.any():
            raise measure.MeasureError(f"no sample while the sampler clock was high after {start[0]:.4e} s")
        decided = np.nonzero(inside & (split >= RESOLVED_SPLIT * vdd))[0]
        if decided.size == 0:
            raise measure.MeasureError(
                f"{sense[0]} and {sense[1]} came only {split[inside].max() * 1e3:.0f} mV apart while the "
                f"sampler clock was high from {start[0]:.4e} s")
        times.append(float(time[decided[0]] - start[0]))
    return times


def threshold_lead(leads, levels, high_when_leading=True):
    """Lead at which a sampler's reading changes, midway between the cases either side.

    levels are the readings at each lead. With high_when_leading, a lead above the
    threshold reads 1 and a lead below it reads 0; otherwise the reverse. Exactly one
    change is allowed.
    """
    pairs = sorted(zip(leads, levels))
    if len(pairs) < 2:
        raise measure.MeasureError("two or more cases are needed")
    values = [value for _, value in pairs]
    if any(value not in (0, 1) for value in values):
        raise measure.MeasureError("readings must be 0 or 1")
    wanted = [0, 1] if high_when_leading else [1, 0]
    changes = [index for index in range(1, len(values)) if values[index] != values[index - 1]]
    if len(changes) != 1 or [values[0], values[-1]] != wanted:
        raise measure.MeasureError(f"readings {values} against leads do not change once from {wanted[0]} to {wanted[1]}")
    index = changes[0]
    return 0.5 * (pairs[index - 1][0] + pairs[index][0])


# Bench runs

def finals(log, count, stops, what):
    """Final time of each transient in a log, each checked against its stop time."""
    values = [float(line.split("=")[1]) for line in log.splitlines() if line.startswith("final_time")]
    measure.check_count(values, count, f"{what} transients")
    for value, stop in zip(values, stops):
        if value < stop * (1 - 1e-4):
            raise measure.MeasureError(f"{what}: a transient ended at {value:.4e} s of {stop:.4e} s")


def band_plan(period, band, codes, settle=BAND_SETTLE, average=BAND_AVERAGE, start=0.3e-9):
    """Input edges at the loop's period without a break, through one band at each code in turn.

    Each code holds for the edges that cover settle and then average more. The line never
    rests, so its DAC replica stays at its level under switching, which differs from the
    level at rest by tens of mV at ss and takes several DAC lags to reach.
    """
    if average < 2 or len(set(codes)) != len(codes) or not codes:
        raise measure.MeasureError("a band plan needs distinct codes and two or more averaged edges")
    per_code = int(np.ceil(settle / period)) + average
    edges = []
    for index, code in enumerate(codes):
        for count in range(per_code):
            time = start + (index * per_code + count) * period
            edges.append(Edge(time, band, int(code), 1.0, f"code{code}", CHANGE_LEAD))
    return edges


def band_delays(edges, delays, average=BAND_AVERAGE):
    """(code, D) of each code of a band plan, D the mean over its last `average` edges."""
    measure.check_count(delays, len(edges), "band edges")
    rows = []
    for role in dict.fromkeys(edge.role for edge in edges):
        picked = [delay for edge, (_, delay) in zip(edges, delays) if edge.role == role]
        measure.check_count(picked, average, f"edges at {role}")
        rows.append((int(role[4:]), float(np.mean(picked[-average:]))))
    return rows


def band_levels(data, edges, nodes, period, average=BAND_AVERAGE):
    """{code: {node: time-weighted mean}} of each node over the last `average` periods of each code."""
    time = data["time"]
    levels = {}
    for role in dict.fromkeys(edge.role for edge in edges):
        times = [edge.time for edge in edges if edge.role == role]
        start, stop = times[-average], times[-1] + period
        window = (time >= start) & (time < stop)
        measure.check_count(int(np.sum(window)), 2 * average, f"points over {role}")
        levels[int(role[4:])] = {node: measure.time_average(time, data[node], start, stop) for node in nodes}
    return levels


def lock_and_preset(line, band, period, margin):
    """(lock code, preset) on a band, the preset the last code at least margin late.

    Returns "lower" when every code of the band is slower than the period and "higher"
    when no code is margin late. D is taken as falling with the code.
    """
    span = np.arange(256, dtype=float)
    delays = np.minimum.accumulate(line.delay(band, span))
    if delays.min() > period:
        return "lower"
    if delays.max() < period + margin:
        return "higher"
    lock_code = float(np.interp(-period, -delays, span))
    preset = int(np.floor(np.interp(-(period + margin), -delays, span)))
    return lock_code, preset


def band_codes(found):
    """Codes to measure on a band: below the preset, at lock and above it, or the DAC's slow end."""
    if found == "lower":
        return [191, 223, 255]
    if found == "higher":
        return [0, 32, 64]
    lock_code, preset = found
    codes = sorted({max(0, preset - 4), min(255, int(round(lock_code))), min(255, int(round(lock_code)) + 16)})
    if len(codes) < 3:
        codes = [0, 32, 64] if lock_code < 128 else [191, 223, 255]
    return codes


def measure_band(run, period, band, codes, name="band"):
    """D at the loop's period at a few codes of one band, as (band, code, D) rows, and the
    bias and DAC replica levels at each code ({code: {node: volts}})."""
    vdd = run.params["vdd"]
    edges = band_plan(period, band, codes)
    stop = edges[-1].time + SLOW_GAP
    body, saved = line_deck_body(run.hier, vdd, edges, stop, period / 2, output=f"{name}_run.txt")
    deck = run.deck(name, body, "Line at the lock band", kit_cells=["INVx2_ASAP7_75t_R"])
    log = spice.run(deck)
    finals(log, 1, [stop], name)
    data = measure.read_wrdata(run.folder / f"{name}_run.txt", saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    rows = band_delays(edges, edge_delays(data, vdd / 2, edges))
    levels = band_levels(data, edges, LEVEL_NODES, period)
    for code, delay in rows:
        print(f"  band {band} dac {code:3d} at the loop's period: D = {delay * 1e12:7.2f} ps", flush=True)
    return [(band, code, delay) for code, delay in rows], levels


def line_output(part):
    """File that a line run writes its saved nodes to."""
    return f"line_{part}_run.txt"


def line_run(run, period, part, temperatures=()):
    """One line run of the plan: its edges, their (start, D) and whether each is clean."""
    vdd = run.params["vdd"]
    started = clock.time()
    edges = line_plan(period, part=part)
    stop = edges[-1].time + SLOW_GAP
    body, saved = line_deck_body(run.hier, vdd, edges, stop, period / 2, temperatures,
                                 output=line_output(part))
    deck = run.deck(f"line_{part}", body, f"Line points, {part} run", kit_cells=["INVx2_ASAP7_75t_R"])
    log = spice.run(deck)
    finals(log, 1 + len(temperatures), [stop] + [temperature_stop(edges)] * len(temperatures), f"line {part}")
    data = measure.read_wrdata(run.folder / line_output(part), saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    delays = edge_delays(data, vdd / 2, edges)
    check_gaps(edges, delays)
    clean = clean_edges(edges, delays)
    for edge, (_, delay), good in zip(edges, delays, clean):
        print(f"  line edge at {edge.time * 1e9:6.2f} ns of the {part} run: band {edge.band:2d} "
              f"dac {edge.code:3d} supply {edge.supply:.2f}: D = {delay * 1e12:7.2f} ps ({edge.role}"
              f"{'' if good else ', crossed a change'})", flush=True)
    print(f"  line {part} run took {(clock.time() - started) / 60:.1f} min", flush=True)
    return [(edge, start, delay) for edge, (start, delay), good in zip(edges, delays, clean) if good], delays


def measure_line_points(run, period, temperature=True):
    """D of every band at codes 0, MID_CODE and 255, and the temperature sensitivity unless
    temperature is False.

    The bank run and the ends run go side by side, one ngspice thread each.
    """
    vdd = run.params["vdd"]
    hotter = [run.settings["temp"] + TEMPERATURE_STEP] if temperature else []
    with ThreadPoolExecutor(max_workers=2) as pool:
        bank_job = pool.submit(line_run, run, period, "bank", hotter)
        ends_job = pool.submit(line_run, run, period, "ends")
        (bank, bank_delays), (ends, _) = bank_job.result(), ends_job.result()

    # Bank points at mid code and both DAC ends, each an edge alone in the line
    points = {(edge.band, edge.code): delay for edge, _, delay in bank + ends}
    rows = bank_points(points)
    print(f"  bank: band 15 less the sum of its bits' rises {bank_superposition(points) * 1e12:+.2f} ps "
          f"at dac {MID_CODE}", flush=True)
    if not temperature:
        return dict(rows=rows, points=points)

    # Temperature step on the first bank point, the warm-up run again at the higher temperature
    plan = line_plan(period, part="bank")
    first = first_point(plan)
    hot = measure.read_wrdata(run.folder / "line_temp0.txt", TAPS)
    hot_delay = edge_delays(hot, vdd / 2, plan[:first + 1])[-1][1]
    cold_delay = bank_delays[first][1]
    heat = relative_change(cold_delay, hot_delay, TEMPERATURE_STEP)
    print(f"  D changes by {heat * 1e6:+.0f} ppm a kelvin ({(hot_delay - cold_delay) * 1e12:+.2f} ps "
          f"over {TEMPERATURE_STEP:.0f} K at band {plan[first].band})", flush=True)
    return dict(rows=rows, points=points, heat=heat)


def measure_line_step(run, period):
    """The DAC gain, kick and lag from a code step at the loop's period, and the supply sensitivity."""
    vdd = run.params["vdd"]
    kept, _ = line_run(run, period, "step")
    edges = line_plan(period, part="step")

    def role(name):
        return [(edge, start, delay) for edge, start, delay in kept if edge.role == name]

    alone, *periodic = role("before")
    measure.check_count(periodic, 2, "edges at the loop's period before the code step")
    before = float(np.mean([delay for _, _, delay in periodic]))

    # Code step at band 8, leaving out the first edge, which crosses the line while the
    # DAC's fast part still moves
    stepped = role("step")
    measure.check_count(stepped, 5, "step edges clear of the supply step")
    step_time = next(edge.time - edge.lead for edge in edges if edge.role == "step")
    final, kick, lag = fit_step([start + delay / 2 - step_time for _, start, delay in stepped[1:]],
                                [delay for _, _, delay in stepped[1:]], before)
    gain = (before - final) / STEP_CODES
    if gain <= 0:
        raise measure.MeasureError(f"D rose with the code ({gain * 1e12:.3f} ps a code)")
    print(f"  code step {MID_CODE} to {MID_CODE + STEP_CODES} at band 8: "
          f"{gain * 1e12:.3f} ps a code, kick {kick:.3f}, lag {lag * 1e12:.1f} ps", flush=True)

    # Supply step after the code step
    settled = float(np.mean([delay for _, _, delay in stepped[-2:]]))
    lowered = role("supply")
    measure.check_count(lowered, 2, "edges after the supply step")
    lowered = float(np.mean([delay for _, _, delay in lowered[-2:]]))
    supply = relative_change(settled, lowered, -SUPPLY_STEP * vdd)
    print(f"  D changes by {supply * 100:+.1f}% a volt of supply ({(lowered - settled) * 1e12:+.2f} ps at "
          f"band 8)", flush=True)
    return dict(change=final - before, gain=gain, kick=kick, lag=lag, supply=supply)


def measure_dtc(run):
    """The DTC step from the DTC leaf deck, through the bench's header and leaf netlist."""
    started = clock.time()
    text = (spice.ROOT / "benches" / "ldv_vdtc.sp").read_text()
    deck = spice.prepare(text, run.folder / "dtc", header_path=run.header, netlist_path=run.netlist)
    log = spice.run(deck)
    broken = [line for line in log.splitlines()
              if line.startswith("FAIL") and ("stopped" in line or "no " in line)]
    if broken:
        raise measure.MeasureError(f"DTC run: {broken[0]}")
    found = spice.figures(log)
    if "vernier_step_ps" not in found:
        raise measure.MeasureError("the DTC run printed no vernier_step_ps")
    step = found["vernier_step_ps"] * PS
    if not 0 < step < 50 * PS:
        raise measure.MeasureError(f"implausible DTC step {step / PS:.2f} ps")
    print(f"  DTC step {step / PS:.3f} ps, path mismatch {found.get('path_mismatch_ps', float('nan')):+.3f} ps "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)
    return step


def detector_run(run, period, differences, loads, name, title):
    """Integrator states and bits of one detector deck, one each a cycle.

    A deck that stops early or cannot be read raises spice.SimError, so that it never
    passes for a detector that the model does not fit.
    """
    vdd = run.params["vdd"]
    started = clock.time()
    output = f"{name}_run.txt"
    body, saved, stop, tap0 = detector_deck_body(run.hier, vdd, period, differences, loads, output=output)
    deck = run.deck(name, body, title, kit_cells=["INVx2_ASAP7_75t_R", "INVx1_ASAP7_75t_R"])
    log = spice.run(deck, niceness=OFF_CHAIN_NICENESS)
    try:
        finals(log, 1, [stop], name.replace("_", " "))
        data = measure.read_wrdata(run.folder / output, saved)
        measure.check_final_time(data["time"], stop, rel=1e-6)
        samples = detector_samples(data, vdd / 2, period, tap0)
    except measure.MeasureError as error:
        raise spice.SimError(f"{name.replace('_', ' ')} deck: {error}") from error
    print(f"  {name.replace('_', ' ')} deck: {len(differences)} cycles in "
          f"{(clock.time() - started) / 60:.1f} min", flush=True)
    return samples


def measure_detector(run, period, step, loads):
    """Step, offset, leak, comparator weights and clip level of the detector in three decks.

    The linear deck steps dT through shares of the DTC step and gives the detector's
    own step tau_v, its offset and the comparator's weights. The saturation deck then
    runs at 2 tau_v and back at tau_v / 2 of the other sign, and gives integrator 1's
    leak (fit_leak), and the ramp deck beside it falls from 2 tau_v to there. The clip
    level of integrator 2 is fitted to the cycles to the first opposite bit of both, or
    integrator 2 is left without a clip where the decks show none (fit_clips).
    """
    started = clock.time()

    # Regress step and offset on the linear deck
    linear = linear_plan(step)
    v1, v2, bits = detector_run(run, period, linear, loads, "detector_linear", "Detector inside its linear range")
    fit = fit_detector(linear, v1, v2, bits, [True] * len(linear))
    widest = max(abs(value) for value in linear)
    if widest >= fit.tau:
        raise measure.MeasureError(f"the linear deck reaches {widest / PS:.2f} ps, outside the "
                                   f"detector's step of {fit.tau / PS:.2f} ps")
    print(f"  detector linear deck: step {fit.tau / PS:.3f} ps (standard error {fit.tau_error / PS:.3f} ps), "
          f"offset {fit.offset / PS:+.3f} ps, integrator 2 gain {fit.gain2:.3f} a cycle "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)

    try:
        return fit_detector_model(run, period, loads, fit, v1, v2, bits, linear, started)
    except DetectorModelError:
        raise
    except measure.MeasureError as error:
        raise DetectorModelError(str(error), fit) from error


def fit_detector_model(run, period, loads, fit, v1, v2, bits, linear, started):
    """Comparator weights on the linear deck's decisions, then the saturation and ramp
    decks and the clip level fitted to both; returns the completed fit."""
    # Weigh the integrators on the linear deck's decisions. The comparator's second input
    # pair compresses at the saturation deck's states (0.4 V on integrator 2 at tt), so
    # there the fitted clip of integrator 2 takes up the compression.
    polarity = 1.0 if fit.gain1 > 0 else -1.0
    fit.ratio, _, span = comparator_ratio(polarity * v1, polarity * v2, bits)
    print(f"  comparator weights 1 and {fit.weights[1]:.3f} (the bits allow {span[0] * fit.gain2:.3f} to "
          f"{span[1] * fit.gain2:.3f})", flush=True)

    # Saturate both ways at the fitted step, held and ramped, one deck each side by side
    plans = {"saturation": saturation_plan(fit.tau), "ramp": ramp_plan(fit.tau)}
    titles = {"saturation": "Detector saturated and back", "ramp": "Detector saturated and ramped back"}
    with ThreadPoolExecutor(max_workers=len(plans)) as pool:
        jobs = {name: pool.submit(detector_run, run, period, plan, loads, f"detector_{name}", titles[name])
                for name, plan in plans.items()}
        results = {name: job.result() for name, job in jobs.items()}
    print(f"  detector saturation and ramp decks done at {(clock.time() - started) / 60:.1f} min", flush=True)
    for name, plan in plans.items():
        for start, stop, _, sign in saturated_segments(plan, fit.tau):
            if list(results[name][2][stop - 2:stop]) != [int(sign > 0)] * 2:
                raise measure.MeasureError(f"the detector is not saturated at the end of the "
                                           f"{segment_name(name, sign)}")

    # Regress the leak and the pump gains on the first held cycles, and fit the clip about the state
    # integrator 2 reached at the saturation deck's segment ends
    segments = saturated_segments(plans["saturation"], fit.tau)
    early = [(start, min(stop, start + LEAK_CYCLES), recovery, sign) for start, stop, recovery, sign in segments]
    fit.leak, fit.leak_error = fit_leak(results["saturation"][0], results["saturation"][2], early)
    print(f"  integrator 1 leak {fit.leak:.4f} a cycle (standard error {fit.leak_error:.4f}) over the first "
          f"{LEAK_CYCLES} cycles of each segment", flush=True)
    fit.pump_gains, held = fit_pump_gains(results["saturation"][0], results["saturation"][2], early)
    print(f"  held steps +{held[0] / abs(fit.gain1) / PS:.2f} and -{held[1] / abs(fit.gain1) / PS:.2f} ps a cycle, "
          f"pump gains {fit.pump_gains[0]:.4f} and {fit.pump_gains[1]:.4f} while the bits hold", flush=True)
    first, second = fit.referred(*results["saturation"][:2])
    ends = [stop - 1 for _, stop, _, _ in segments]
    reference = float(np.mean(np.abs(second[ends])))
    for start, stop, _, sign in segments:
        last, before = sign * first[stop - 1], sign * first[stop - 2]
        print(f"  {'+' if sign > 0 else '-'}2 tau_v segment of {stop - start} cycles: integrator 1 at "
              f"{last / PS:.1f} ps (rising {(last - before) / PS:+.2f} ps in the last cycle), integrator 2 at "
              f"{sign * second[stop - 1] / PS:.1f} ps", flush=True)
    decks = [(name, plan, results[name][2]) for name, plan in plans.items()]
    fit.saturation, cycles, unclipped = fit_clips(decks, fit.tau, fit.offset, fit.weights, fit.leak, reference,
                                                  pump_gains=fit.pump_gains)
    if unclipped:
        print(f"  {unclipped}", flush=True)
    for name, wanted, found in cycles:
        print(f"  first opposite bit after the {name}: cycle {wanted} "
              f"(model {found if found is not None else 'none'})", flush=True)

    # Bit density against dT in the linear deck, beside the model's at the fitted figures
    for (difference, density, count), (_, expected, _) in zip(segment_densities(linear, bits),
                                                              segment_densities(linear, fit.model().run(linear))):
        print(f"  detector at dT {difference / PS:+6.2f} ps: {density:.3f} ones over {count} bits "
              f"(model {expected:.3f})", flush=True)
    clip = (f"clip level {fit.saturation[1] / PS:.1f} ps" if fit.saturation[1] is not None
            else "without a clip")
    print(f"  detector: step {fit.tau / PS:.3f} ps, offset {fit.offset / PS:+.3f} ps, integrator 1 leak "
          f"{fit.leak:.4f} a cycle, pump gains {fit.pump_gains[0]:.4f} and {fit.pump_gains[1]:.4f}, integrator 2 "
          f"{clip}, comparator weights 1 and {fit.weights[1]:.3f} "
          f"({(clock.time() - started) / 60:.1f} min)", flush=True)
    return fit


def measure_samplers(run, period, loads):
    """Lead that a rising or falling tap needs on tap 1 to be read as its new level."""
    vdd = run.params["vdd"]
    started = clock.time()
    skews = sampler_skews()
    body, saved, stop, clocks = sampler_deck_body(vdd, period, skews, loads)
    deck = run.deck("samplers", body, "Samplers against the tap 1 clock",
                    kit_cells=["INVx2_ASAP7_75t_R", "DFFHQNx1_ASAP7_75t_R"])
    log = spice.run(deck, niceness=OFF_CHAIN_NICENESS)
    finals(log, 1, [stop], "sampler")
    data = measure.read_wrdata(run.folder / "sampler_run.txt", saved)
    measure.check_final_time(data["time"], stop, rel=1e-6)

    # Read each case at the tap nodes
    level = vdd / 2
    edges = clock_edges(data, level, "tap_c", clocks, period)
    rise_leads = tap_skews(data, level, edges, "tap_r", True)
    fall_leads = tap_skews(data, level, edges, "tap_f", False)
    rising = sampled_levels(data, level, period, edges, "qr")
    falling = sampled_levels(data, level, period, edges, "qf")

    # Check that every decision resolved while the clock was high
    slowest = max(max(resolution_times(data, vdd, edges, period, "aux_c",
                                       [f"{sampler}.{node}" for node in SENSE_NODES]))
                  for sampler in ("xsr", "xsf"))

    rise = threshold_lead(rise_leads, rising, high_when_leading=True)
    fall = threshold_lead(fall_leads, falling, high_when_leading=False)
    print(f"  samplers: a rising tap reads high from {rise / PS:+.2f} ps before tap 1, a falling "
          f"tap reads low from {fall / PS:+.2f} ps, every decision within {slowest / PS:.1f} ps of "
          f"{period / 2 / PS:.1f} ps ({(clock.time() - started) / 60:.1f} min)", flush=True)
    return 0.5 * (rise + fall)


def finished(jobs):
    """{name: result} of every job once all are done. Each failure is printed, and then
    all of them are raised together."""
    results, errors = {}, []
    for name, job in jobs.items():
        try:
            results[name] = job.result()
        except (measure.MeasureError, spice.SimError) as error:
            print(f"  {name} failed: {error}", flush=True)
            errors.append(f"{name}: {error}")
    if errors:
        raise measure.MeasureError("; ".join(errors))
    return results


def measure_loads(run):
    """Load on each tap buffer's out node at the run's corner and wire load, taps 0 to 8."""
    started = clock.time()
    loads = out_loads(run)
    measure.check_count(loads, 9, "tap loads")
    print(f"  tap loads measured in {(clock.time() - started) / 60:.1f} min", flush=True)
    return loads


def measure_params(run, source=None, line_ready=None, unfitted_detector=False):
    """Every block measurement at the run's corner, as model parameters, the DTC step,
    and the loads on the tap buffers' out nodes (farads, taps 0 to 8).

    With unfitted_detector, a detector whose regression stands but whose comparator
    weights or clip levels do not fit the model, or samplers that give no threshold,
    give LineParams in place of the model parameters, for the runs that need only the
    line and tau_v.

    line_ready(rows, step), when given, is called with the line's (band, code, D) rows
    at codes 0, MID_CODE and 255 and the DTC step once they are in, while the code step,
    the detector and the samplers still run, so that a caller can start work that needs
    only those. The detector's own step tau_v comes later, from the detector decks.
    """
    period = 1e-6 / run.params["lock_mhz"]

    # Run the line's runs, the loads, the DTC and then the detector (whose decks step in
    # the DTC step and then in its own), and the samplers side by side, one ngspice
    # thread each; after its linear deck the detector runs its saturation and ramp decks
    # side by side
    with ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {"line points": pool.submit(measure_line_points, run, period),
                "code step": pool.submit(measure_line_step, run, period)}
        loads = measure_loads(run)
        jobs["samplers"] = pool.submit(measure_samplers, run, period, loads)
        dtc = measure_dtc(run)
        jobs["detector"] = pool.submit(measure_detector, run, period, dtc, loads)
        if line_ready is not None and jobs["line points"].exception() is None:
            line_ready(jobs["line points"].result()["rows"], dtc)
        unfitted, model_failures = None, []
        if unfitted_detector and isinstance(jobs["detector"].exception(), DetectorModelError):
            unfitted = jobs.pop("detector").exception()
            print(f"  detector failed: {unfitted}", flush=True)
            model_failures.append(f"detector: {unfitted}")
        # the samplers feed the model alone, so a threshold they cannot give fails only the model
        failed = jobs["samplers"].exception()
        if unfitted_detector and isinstance(failed, measure.MeasureError):
            jobs.pop("samplers")
            print(f"  samplers failed: {failed}", flush=True)
            model_failures.append(f"samplers: {failed}")
        results = finished(jobs)
    points, step = results["line points"], results["code step"]
    # the settled D of the code step, from the bank run's edge alone at band 8 mid code
    rows = points["rows"] + [(8, MID_CODE + STEP_CODES, points["points"][(8, MID_CODE)] + step["change"])]
    regression = unfitted.fit if unfitted is not None else results["detector"]
    print(f"  tau_v from the detector deck {regression.tau / PS:.3f} ps (standard error "
          f"{regression.tau_error / PS:.3f} ps)" + ("; the model's detector does not fit" if unfitted else ""),
          flush=True)
    print(f"  vernier step from the DTC deck {dtc / PS:.3f} ps", flush=True)
    if model_failures:
        line = LineParams(
            corner=run.settings["name"], line_points=rows, dac_gain=step["gain"], dac_lag=step["lag"],
            dac_kick=step["kick"], supply_sensitivity=step["supply"], temperature_sensitivity=points["heat"],
            tau_v=regression.tau, vernier_step=dtc, model_failure="; ".join(model_failures))
        return line, dtc, loads
    sampler, detector = results["samplers"], results["detector"]
    params = BlockParams(
        corner=run.settings["name"], vdd=run.params["vdd"], temperature=float(run.settings["temp"]),
        line_points=rows, dac_gain=step["gain"], dac_lag=step["lag"], dac_kick=step["kick"],
        supply_sensitivity=step["supply"], temperature_sensitivity=points["heat"], tau_v=detector.tau,
        vernier_step=dtc, detector_offset=detector.offset, integrator_saturation=list(detector.saturation),
        integrator_leak=detector.leak, detector_weights=list(detector.weights),
        pump_gains=list(detector.pump_gains), sampler_offset=sampler,
        input_frequency=list(INPUT_FREQUENCY), source=source)
    return params, dtc, loads

"""DC code sweep of the fine DAC"""
import math
import re

import numpy as np

from .measure import MeasureError
from .mismatch import Mismatch

CODES = 256
BITS = 8
# Seeds of threshold mismatch on every device of ldv_bias and ldv_dac
SEEDS = tuple(range(1, 11))
MISMATCH_CELLS = ("ldv_bias", "ldv_dac")
# The tracking gear's saturated update moves the code by 8, so no update sees the DAC's
# slope over a longer span than this. The loop-gain rule takes the steepest such window.
GAIN_WINDOW = 8

POINT = re.compile(r"^dac_point\s+(\S+)\s+(\S+)\s*$", re.M)


def replica_device(cell_text):
    """Name of the PMOS replica diode's device that has its drain and gate on vsp."""
    for line in cell_text.splitlines():
        words = line.split()
        if len(words) >= 6 and words[0][:1].lower() == "n" and "pmos" in words[5].lower():
            if words[1].lower() == "vsp" and words[2].lower() == "vsp":
                return words[0].lower()
    raise MeasureError("ldv_dac has no PMOS device with its drain and gate on vsp")


def bit_levels(code, vdd):
    """Voltage of each of the eight bit sources at a code."""
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    return [vdd if (code >> bit) & 1 else 0.0 for bit in range(BITS)]


def deck_body(vdd, device, codes=range(CODES)):
    """Bias and DAC at DC, and a control block that prints the replica current a code."""
    lines = [
        "Vdd vdd 0 {vdd}",
        "Vss vss 0 0",
        "Iref vdd iref 10u",
        "Xbias vdd vss iref vbn vbp ldv_bias",
        "Vtail tail_en 0 {vdd}",
    ]
    lines += [f"Vd{bit} d{bit} 0 0" for bit in range(BITS)]
    lines += [
        "Xdac vdd vss vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac",
        "",
        "* bias nodes near mid-supply, for the operating point at -40 C",
        ".nodeset v(vbn)=0.35 v(vbp)=0.35 v(xdac.vbl)=0.25 v(vsp)=0.3 v(vsn)=0.35",
        "* Add a 100 pS shunt on every node. At -40 C the nodes between an off switch and its",
        "* cell sit on femtoamps, and without it most codes fell back to a transient operating",
        "* point whose currents were off by tens of nA. The shunts draw at most 70 pA a node.",
        "* An LSB is 0.15% of the replica current, so reltol is tightened from 1e-3, at which",
        "* the solver's own error stepped a seed back by 0.7 LSB. At 2e-6 no DNL moved by 0.002.",
        ".option rshunt=1e10 reltol=1e-5",
        "",
        ".control",
        "set num_threads=1",
    ]
    previous = None
    for code in codes:
        levels = bit_levels(code, vdd)
        for bit, level in enumerate(levels):
            if previous is None or previous[bit] != level:
                lines.append(f"alter vd{bit} dc={level:.4f}")
        previous = levels
        lines += ["op",
                  f"let current = abs(@n.xdac.{device}[ids])",
                  f'echo "dac_point {code} $&current"']
    lines += ["echo dac_sweep_done", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def seed_deck(netlist_text, body, seed):
    """Deck body with every device of the bias and the DAC mismatched, and its extra cells."""
    mismatch = Mismatch(netlist_text, MISMATCH_CELLS, seed)
    text = mismatch.deck(body)
    return text, mismatch.netlist()


def read_points(text, codes=CODES):
    """Replica current at each code from a sweep's log, in code order."""
    if "dac_sweep_done" not in text:
        raise MeasureError("the sweep did not reach its end")
    found = {}
    for code_text, value_text in POINT.findall(text):
        try:
            code = int(code_text)
            value = float(value_text)
        except ValueError as exc:
            raise MeasureError(f"garbled sweep point: {code_text} {value_text}") from exc
        if not 0 <= code < codes:
            raise MeasureError(f"sweep point for code {code}, outside 0 to {codes - 1}")
        if code in found:
            raise MeasureError(f"code {code} was read twice")
        if not math.isfinite(value) or value <= 0:
            raise MeasureError(f"code {code}: replica current {value_text}")
        found[code] = value
    if len(found) < codes:
        missing = sorted(set(range(codes)) - set(found))
        raise MeasureError(f"read {len(found)} of {codes} codes; first missing {missing[:5]}")
    return np.array([found[code] for code in range(codes)])


def mean_step(curve):
    curve = _checked(curve)
    step = (curve[-1] - curve[0]) / (len(curve) - 1)
    if step <= 0:
        raise MeasureError("the current does not rise from the first code to the last")
    return step


def backward_steps(curve):
    """Codes whose current falls below the code before."""
    return int(np.sum(np.diff(_checked(curve)) < 0))


def dnl(curve):
    """Each step in LSB of the curve's own mean step, less one; entry i is code i to i + 1."""
    return np.diff(_checked(curve)) / mean_step(curve) - 1.0


def window_slopes(curve, window=GAIN_WINDOW):
    curve = _checked(curve)
    if len(curve) <= window:
        raise MeasureError(f"{len(curve)} codes are too few for a window of {window}")
    return (curve[window:] - curve[:-window]) / window


def summary(nominal, seeds):
    """Figures of a nominal curve and one curve a seed."""
    if not seeds:
        raise MeasureError("no seed was swept")
    reference = mean_step(nominal)
    gains = {seed: mean_step(curve) for seed, curve in seeds.items()}
    worst = {seed: float(np.min(dnl(curve))) for seed, curve in seeds.items()}
    worst_seed = min(worst, key=worst.get)
    worst_code = int(np.argmin(dnl(seeds[worst_seed])))
    ratios = {seed: float(np.max(window_slopes(curve))) / reference for seed, curve in seeds.items()}
    return {
        "backward_steps": sum(backward_steps(curve) for curve in seeds.values()),
        "worst_dnl_lsb": worst[worst_seed],
        "worst_seed": worst_seed,
        "worst_code": worst_code,
        "gain_spread_pct": 100.0 * (max(gains.values()) / min(gains.values()) - 1.0),
        "largest_gain_ratio": max(ratios.values()),
        "nominal_backward_steps": backward_steps(nominal),
        "nominal_worst_dnl_lsb": float(np.min(dnl(nominal))),
        "nominal_step": reference,
        "gains": gains,
        "seed_backward_steps": {seed: backward_steps(curve) for seed, curve in seeds.items()},
        "seed_worst_dnl_lsb": worst,
    }


def _checked(curve):
    curve = np.asarray(curve, dtype=float)
    if curve.ndim != 1 or len(curve) < 2:
        raise MeasureError("a DAC curve needs at least two codes")
    if not np.all(np.isfinite(curve)):
        raise MeasureError("a DAC curve holds a value that is not finite")
    return curve


def sweep(folder, name, header, netlist, body, extra=None):
    """Run one sweep deck in folder and read its 256 points."""
    from . import spice
    includes = [f".include {header}", f".include {netlist}"]
    if extra is not None:
        includes.append(f".include {extra}")
    deck = folder / f"{name}.sp"
    deck.write_text(f"DAC code sweep, {name}\n" + "\n".join(includes) + "\n" + body)
    return read_points(spice.run(deck))


def sweep_all(folder, header, netlist, vdd, report=print):
    """Nominal sweep and one sweep a seed; the nominal curve and a dict of seed curves."""
    netlist_text = netlist.read_text()
    dac_text = Mismatch(netlist_text, ["ldv_dac"], 0).bodies["ldv_dac"]
    body = deck_body(vdd, replica_device(dac_text))
    nominal = sweep(folder, "dac_nominal", header, netlist, body)
    report(f"nominal: {backward_steps(nominal)} backward steps, "
           f"mean step {mean_step(nominal) * 1e9:.2f} nA")
    seeds = {}
    for seed in SEEDS:
        text, copies = seed_deck(netlist_text, body, seed)
        extra = folder / f"dac_seed{seed}_cells.sp"
        extra.write_text(copies)
        curve = sweep(folder, f"dac_seed{seed}", header, netlist, text, extra)
        seeds[seed] = curve
        report(f"seed {seed:2d}: {backward_steps(curve)} backward steps, worst DNL "
               f"{np.min(dnl(curve)):+.2f} LSB, mean step {mean_step(curve) * 1e9:.2f} nA")
    return nominal, seeds

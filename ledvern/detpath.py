"""Detector path offset and Vernier step under threshold mismatch"""
import math

import numpy as np

from . import measure, spice
from .measure import MeasureError, crossings
from .mismatch import Mismatch

PS = 1e-12
# Cells whose devices take threshold mismatch in the path deck
MISMATCHED = ["ldv_tapbuf", "ldv_vdtc"]
# Tap 8's edge leaves its source this long after tap 0's
SKEW = 3 * PS
# Select each cycle from the bit latched in the cycle before; cycles 2 to 9 are read
BITS = [0, 0, 1, 1, 0, 0, 1, 1, 0, 0]
FIRST_READ = 2
START = 100 * PS
PATH_WAVES = ["v(tap0)", "v(tap8)", "v(xdtc.ma)", "v(xdtc.mb)", "v(xdtc.q)"]


def _times(values, what):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0:
        raise MeasureError(f"{what}: no edge times")
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{what}: a non-finite edge time")
    return values


def _states(select, count):
    select = np.asarray(select)
    if select.shape != (count,) or select.dtype != bool:
        raise MeasureError(f"the select must be one boolean a cycle ({count} cycles)")
    return select


def _state_means(values, select, least, what):
    """Mean of values with the select high and with it low, each from least cycles or more."""
    means = []
    for state in (True, False):
        chosen = values[select == state]
        if chosen.size < least:
            raise MeasureError(f"{what}: {chosen.size} cycles with the select "
                               f"{'high' if state else 'low'}, {least} or more needed")
        means.append(float(np.mean(chosen)))
    return means


def path_offset(tap0, tap8, long_input, short_input, select, least=2, longest=100 * PS):
    """Offset of the tap 8 path against the tap 0 path, from the tap nodes to the DTC's
    element inputs, in seconds.

    Each argument holds one value a cycle: the tap crossings, the crossings at the inputs of
    the long and the short element, and the select (True where tap 0 steers into the long
    element). The offset is the tap 8 path's delay less the tap 0 path's, averaged over both
    select states, since the elements swap with the select. It is positive when tap 8's path
    is slower, and the loop then settles with tap 8 early by that much.
    """
    tap0 = _times(tap0, "tap 0")
    count = tap0.size
    arrays = [tap0]
    for values, what in ((tap8, "tap 8"), (long_input, "long element input"),
                         (short_input, "short element input")):
        values = _times(values, what)
        if values.size != count:
            raise MeasureError(f"{what}: {values.size} edges against {count} on tap 0")
        arrays.append(values)
    tap0, tap8, long_input, short_input = arrays
    select = _states(select, count)

    # Route each element input to its tap
    delay0 = np.where(select, long_input, short_input) - tap0
    delay8 = np.where(select, short_input, long_input) - tap8
    if np.any(delay0 <= 0) or np.any(delay8 <= 0):
        raise MeasureError("an element input switches before its tap")
    if np.any(delay0 > longest) or np.any(delay8 > longest):
        raise MeasureError(f"a path takes over {longest / PS:.0f} ps, so an edge of another cycle was read")

    # Average the two select states
    return float(np.mean(_state_means(delay8 - delay0, select, least, "path offset")))


def vernier_step(x0, x8, select, least=2):
    """DTC step tau_a - tau_b from the rising edges at x0 and x8, one a cycle, in seconds.

    With the select high tap 0 takes the long element, so x8 - x0 is dT - tau_v, and with it
    low dT + tau_v. A step that is not positive means swapped outputs or a broken element.
    """
    x0 = _times(x0, "x0")
    x8 = _times(x8, "x8")
    if x8.size != x0.size:
        raise MeasureError(f"x8: {x8.size} edges against {x0.size} on x0")
    select = _states(select, x0.size)
    high, low = _state_means(x8 - x0, select, least, "Vernier step")
    step = (low - high) / 2
    if step <= 0:
        raise MeasureError(f"the Vernier step reads {step / PS:.3f} ps; x0 and x8 are swapped "
                           "or an element is broken")
    return float(step)


def cycle_edges(time, waves, level, period, starts, falling=()):
    """Crossings of level in each cycle, one a cycle for each named wave.

    starts holds the time at which each cycle's window opens, and the window lasts one
    period. Waves named in falling are read on their falling edge, the rest on the rising
    one. Every window must hold exactly one crossing of every wave.
    """
    edges = {}
    for name, value in waves.items():
        found = crossings(time, value, level, rising=name not in falling)
        row = []
        for start in starts:
            inside = found[(found >= start) & (found < start + period)]
            if inside.size != 1:
                raise MeasureError(f"{name}: {inside.size} crossings in the cycle from "
                                   f"{start / PS:.1f} ps, one expected")
            row.append(float(inside[0]))
        edges[name] = np.array(row)
    return edges


def level_at(time, value, moments, level):
    """Whether value is above level at each moment, which must lie inside the run."""
    time = np.asarray(time, dtype=float)
    moments = np.asarray(moments, dtype=float)
    if moments.size and (moments.min() < time[0] or moments.max() > time[-1]):
        raise MeasureError("a moment lies outside the run")
    return np.interp(moments, time, np.asarray(value, dtype=float)) > level


def worst(values):
    """The value of largest magnitude, with its sign."""
    values = _times(values, "worst")
    return float(values[int(np.argmax(np.abs(values)))])


def rms(values):
    """Root mean square about zero."""
    values = _times(values, "rms")
    return float(math.sqrt(np.mean(values ** 2)))


def spread(values):
    """Root mean square about the mean, of two values or more."""
    values = _times(values, "spread")
    if values.size < 2:
        raise MeasureError("a spread needs two values or more")
    return float(math.sqrt(np.mean((values - values.mean()) ** 2)))


# Path deck

def path_stop(period):
    """Stop time of the path deck, as the deck writes it."""
    return float(f"{START + len(BITS) * period:.6e}")


def path_deck(period, band=8, code=128):
    """Deck text of the tap 0 and tap 8 paths into the DTC, driven through line stages
    at a band and DAC code."""
    if not 0 <= band <= 15 or not 0 <= code <= 255:
        raise MeasureError(f"band {band} or DAC {code} lies outside its range")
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
    dac = " ".join("code_high" if code >> bit & 1 else "code_low" for bit in range(8))
    bank = " ".join("code_high" if band >> bit & 1 else "code_low" for bit in range(4))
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

* hold the DAC at code {code} and the band at {band}
Vcode_low code_low_b 0 {{vdd}}
Vcode_high code_high_b 0 0
Xcode_low 0 vdrv code_low_b code_low INVx1_ASAP7_75t_R
Xcode_high 0 vdrv code_high_b code_high INVx1_ASAP7_75t_R
Xdac vdd 0 vbn vdd {dac}
+ vsn vsp ldv_dac

* drive taps 0 and 8 through line stages from one edge pair, tap 8 {SKEW / PS:g} ps late
* Each tap also drives the next stage, as in the line.
V0 s0 0 pulse({{vdd}} 0 {START:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
V8 s8 0 pulse({{vdd}} 0 {START + SKEW:.4e} {edge:.4e} {edge:.4e} {width:.4e} {period:.6e})
Xd0 0 vdrv s0 c0 INVx2_ASAP7_75t_R
Xd8 0 vdrv s8 c8 INVx2_ASAP7_75t_R
Xs0 vdd 0 c0 tap0 vsn vsp vdd {bank} ldv_stage
Xs8 vdd 0 c8 tap8 vsn vsp vdd {bank} ldv_stage
Xn0 vdd 0 tap0 next0 vsn vsp vdd {bank} ldv_stage
Xn8 vdd 0 tap8 next8 vsn vsp vdd {bank} ldv_stage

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


def simulate(deck, output, waves, stop, niceness=0):
    """Run a deck and read its waveforms, checking that the run reached its stop time."""
    log = spice.run(deck, judge=False, niceness=niceness)
    broken = [line for line in log.splitlines()
              if line.startswith("FAIL") and ("stopped" in line or "no " in line)]
    if broken:
        raise MeasureError(f"{deck.parent.name}: {broken[0]}")
    data = measure.read_wrdata(deck.parent / output, waves)
    measure.check_final_time(data["time"], stop, rel=1e-6)
    return log, data


def read_path(data, vdd, period):
    """Path offset of one run, and the tap skew that it saw."""
    level = vdd / 2
    starts = [START + cycle * period for cycle in range(FIRST_READ, len(BITS))]
    taps = cycle_edges(data["time"], {"tap0": data["v(tap0)"], "tap8": data["v(tap8)"]},
                       level, period, starts)
    inputs = cycle_edges(data["time"], {"ma": data["v(xdtc.ma)"], "mb": data["v(xdtc.mb)"]},
                         level, period, starts, falling=("ma", "mb"))
    select = level_at(data["time"], data["v(xdtc.q)"], taps["tap0"], level)
    offset = path_offset(taps["tap0"], taps["tap8"], inputs["ma"], inputs["mb"], select, least=3)
    skew = float(np.mean(taps["tap8"] - taps["tap0"]))
    return offset, skew


def seed_path(run, text, seed, period, folder, band=8, code=128, niceness=0):
    """Path offset and tap skew of the path deck with one seed's mismatch, run in folder.

    text is the leaf netlist whose mismatched cells get their own copies.
    """
    made = Mismatch(text, MISMATCHED, seed)
    deck_text = made.deck(path_deck(period, band, code))
    folder.mkdir(parents=True, exist_ok=True)
    copies = folder / "path_mismatch.sp"
    copies.write_text(made.netlist())
    deck = spice.prepare(deck_text, folder / "path", header_path=run.header, netlist_path=run.netlist,
                         extra_includes=[copies])
    _, data = simulate(deck, "path_edges.txt", PATH_WAVES, path_stop(period), niceness)
    return read_path(data, run.params["vdd"], period)

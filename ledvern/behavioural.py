"""Behavioural line and loads of the settling run"""
import math

from model.params import LARGEST_KICK

from .measure import MeasureError

# Ramp of each behavioural stage, normalized to 0..1 V on 1 pF
RAMP_CAP = 1e-12
RAMP_SWING = 0.5
# Width of the input threshold and of the rail clamp, in volts. At 50 mV each a 4 ns cut
# of the settling run took 9% fewer time points, but the settling runs at ss and ff then
# held codes 1 to 3 away from where the measured line gives D = T (doc/failures.rst)
THRESHOLD_WIDTH = 0.02
CLAMP_WIDTH = 0.01
# tanh(x) goes from -0.6 to 0.6 over 2 atanh(0.6) = 1.386 of x
TANH_20_80 = 2 * math.atanh(0.6)


def code_expression(bits, vdd):
    """B-source expression for the unsigned value of logic bits, LSB first."""
    return " + ".join(f"{1 << index}*(v({bit}) > {vdd / 2:.4f} ? 1 : 0)"
                      for index, bit in enumerate(bits))


def dac_lines():
    """The transistor DAC on vbn, its replicas loaded by the gates of the line's ten stages."""
    return [
        "* transistor DAC, so that vbn carries its load and its kick on a code change",
        "xdac vdd 0 vbn tail_en d0 d1 d2 d3 d4 d5 d6 d7 vsn vsp ldv_dac",
        "* starving stack gates of stages 0 to 8 and the dummy, with drain and source at the rail",
        "Nvsp1 vdd vsp vdd vdd pmos_rvt l=20n nfin=640 $ ten stages' N1 and N2, 32 fins each",
        "Nvsp2 vdd vsp vdd vdd pmos_rvt l=20n nfin=1280 $ ten stages' N7 and N8, 64 fins each",
        "Nvsn1 0 vsn 0 0 nmos_rvt l=20n nfin=640 $ ten stages' N5 and N6, 32 fins each",
        "Nvsn2 0 vsn 0 0 nmos_rvt l=20n nfin=1280 $ ten stages' N11 and N12, 64 fins each",
    ]


def line_subckt(fit, vdd, name="ldv_line_model", taps=range(9), dac=False, shift=False):
    """Subcircuit of a line whose delay D (tap 0 to tap 8) follows the fit.

    fit holds the band, D in seconds as a polynomial in the DAC code (lowest power
    first), the first-order lag of D behind a code step, and the 20 to 80% rise and
    fall times of tap 0 and tap 8. An optional kick is the share of a code step that
    D takes at once, the rest following through the lag (0 when absent). Each stage
    is a ramp of RAMP_SWING volts at a current that takes D/8, so the stage delay is
    D/8 from input crossing to output crossing. Edge times are interpolated from tap
    0 to tap 8. Only the listed taps are ports and the others stay inside,
    because one ramp that stood for two stages would not finish within half a
    period at the top of the range.

    With dac, the subcircuit also takes vbn and tail_en and holds the transistor DAC
    (dac_lines), which D does not follow. With shift, a port of that name adds its
    voltage, in ns, to D at once.
    """
    taps = sorted(set(taps))
    if not taps or taps[0] != 0 or taps[-1] != 8:
        raise MeasureError(f"taps {taps} must run from 0 to 8")
    coefficients = fit["d_coefficients"]
    if not coefficients or fit["lag_s"] <= 0:
        raise MeasureError("the line fit holds no delay polynomial or no positive lag")
    ports = (["vdd", "in"] + [f"d{bit}" for bit in range(8)] + [f"b{bit}" for bit in range(4)]
             + [f"tap{index}" for index in taps] + (["vbn", "tail_en"] if dac else [])
             + (["shift"] if shift else []))
    # Horner form, because 0^0 gives nan in a B-source
    target_ns = f"({coefficients[-1] * 1e9:.9e})"
    for value in reversed(coefficients[:-1]):
        target_ns = f"(({value * 1e9:.9e}) + v(code)*{target_ns})"
    start_ns = fit["d_start_s"] * 1e9
    kick = float(fit.get("kick", 0.0))
    if not 0.0 <= kick <= LARGEST_KICK:
        raise MeasureError(f"kick {kick} lies outside 0 to {LARGEST_KICK:g}")
    lines = [
        f".subckt {name} " + " ".join(ports),
        "* DAC code and D target, in ns as volts",
        f"bcode code 0 v = {code_expression([f'd{bit}' for bit in range(8)], vdd)}",
        f"btarget target 0 v = {target_ns}",
        "* lag of D behind a code step",
        f"clag lagged 0 {fit['lag_s'] / 1e3:.6e} ic={start_ns:.6f}",
        f"bdelay delay 0 v = {kick:.6f}*v(target) + {1.0 - kick:.6f}*v(lagged)"
        + (" + v(shift)" if shift else ""),
        "rlag target lagged 1k",
    ]
    if dac:
        lines += dac_lines()
    # The floor keeps the expressions finite while the operating point is searched
    delay = "max(v(delay), 0.05)"
    current = f"{RAMP_CAP * RAMP_SWING * 8:.6e}/({delay}*1e-9)"

    def node(index):
        return f"tap{index}" if index in taps else f"hidden{index}"

    for index in range(9):
        source = "in" if index == 0 else node(index - 1)
        share = index / 8
        rise = fit["rise0_s"] + share * (fit["rise8_s"] - fit["rise0_s"])
        fall = fit["fall0_s"] + share * (fit["fall8_s"] - fit["fall0_s"])
        sense = f"tanh((v({source}) - v(vdd)/2)/{THRESHOLD_WIDTH})"
        # width of the output tanh that gives the fitted edge at this ramp rate
        width = (f"((1+{sense})*{rise:.6e} + (1-{sense})*{fall:.6e})/2"
                 f"*{RAMP_SWING * 8:.6e}/({TANH_20_80:.6f}*{delay}*1e-9)")
        lines += [
            f"* stage {index}",
            f"bramp{index} 0 ramp{index} i = {current}*((1+{sense})/2*tanh((1-v(ramp{index}))/{CLAMP_WIDTH})"
            f" - (1-{sense})/2*tanh(v(ramp{index})/{CLAMP_WIDTH}))",
            f"cramp{index} ramp{index} 0 {RAMP_CAP:.1e} ic=0",
            f"b{node(index)} {node(index)} 0 v = v(vdd)/2*(1 + tanh((v(ramp{index}) - 0.5)/({width})))",
        ]
    lines.append(f".ends {name}")
    return "\n".join(lines) + "\n"

"""Open-loop line decks and delay measurement"""
from . import measure

TAPS = [f"tap{index}" for index in range(9)]
BANDS = range(16)
DAC_ENDS = (0, 255)
NOMINAL = (8, 128)


def deck_body(run, settings_list):
    vdd = run.params["vdd"]
    lines = [
        "vdd vdd 0 {vdd}",
        "iref vdd iref 10u",
        "xbias vdd 0 iref vbn vbp ldv_bias",
        "* input through a kit inverter from a source with 15 ps edges",
        "vsrc src 0 pulse(0 {vdd} 100p 15p 15p 385p 1.6n)",
        "xdrive 0 vdd src clk_in INVx2_ASAP7_75t_R",
        "xinbuf vdd 0 clk_in line_in clk_cmp ldv_inbuf",
        "xline vdd 0 line_in vbn " + " ".join(f"d{bit}" for bit in range(8)) + " "
        + " ".join(f"b{bit}" for bit in range(4)) + " " + " ".join(TAPS) + " ldv_line",
        f".include {run.hier / 'ldv_line.sp'}",
    ]
    for index in range(9):
        lines.append(f"xtb{index} vdd 0 tap{index} out{index} aux{index} ldv_tapbuf")
    for bit in range(8):
        lines.append(f"vd{bit} d{bit} 0 dc 0")
    for bit in range(4):
        lines.append(f"vb{bit} b{bit} 0 dc 0")
    lines += [".options method=trap", ".control", "set num_threads=1"]
    for band, code in settings_list:
        for bit in range(8):
            lines.append(f"alter vd{bit} = {vdd if code >> bit & 1 else 0}")
        for bit in range(4):
            lines.append(f"alter vb{bit} = {vdd if band >> bit & 1 else 0}")
        lines.append("tran 1p 1.75n 0 2p")
        lines.append(f"wrdata band{band}_dac{code}.txt " + " ".join(f"v({tap})" for tap in TAPS))
        lines.append("destroy all")
    lines += ["quit", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def line_delay(data, level):
    """Delay from the tap 0 rising edge near 0.55 ns to tap 8, chained tap by tap."""
    edge = None
    start = None
    for tap in TAPS:
        edges = measure.crossings(data["time"], data[tap], level, rising=True)
        later = edges[edges > (0.3e-9 if edge is None else edge)]
        if later.size == 0:
            raise measure.MeasureError(f"{tap} has no rising edge after the previous tap")
        edge = later[0]
        if start is None:
            start = edge
    return edge - start

"""Standby current read of the leaf benches"""
import re

import pytest

from ledvern import spice

# bench, the source that supplies its block alone, and the nodes its read takes
BENCHES = {
    "ldv_cp": ("vcp", ["vbn"]),
    "ldv_int2": ("vint", ["vbn"]),
    "ldv_dac": ("vdac", ["vbn", "vsn", "vsp"]),
    "ldv_stage": ("vstage", ["tap1"]),
    "ldv_pi": ("vpi", ["vbn", "pi_out"]),
}
RUNNING = 3.5e-6
STANDBY = 20e-9
LINE = 1.2e-6

# stand-ins for the nodes, as the block leaves them with tail_en low and as a fault would
HELD = {
    "vbn": "Bvbn vbn 0 v=0.4 - 0.003*(1 - v(tail_en)/0.7)",
    "vsn": "Bvsn vsn 0 v=0.3*v(tail_en)/0.7",
    "vsp": "Bvsp vsp 0 v=0.7 - 0.3*v(tail_en)/0.7",
    "tap1": "Btap tap1 0 v=0.7 - 0.4*v(tail_en)/0.7",
    "pi_out": "Bout pi_out 0 v=0.7 - 0.2*v(tail_en)/0.7",
}
LOOSE = {
    "vsn": "Bvsn vsn 0 v=0.3",
    "vsp": "Bvsp vsp 0 v=0.4",
    "tap1": "Btap tap1 0 v=0.3",
    "pi_out": "Bout pi_out 0 v=0.5",
}
LOOSE_MESSAGE = {
    "vsn": "not parked at the rails",
    "vsp": "not parked at the rails",
    "tap1": "does not hold its tap",
    "pi_out": "not held high",
}


def standby_block(bench):
    text = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
    start = text.index("then switch the tails off as in standby")
    start = text.rindex("\n", 0, start) + 1
    return text[start:text.index(".endc")]


def standby_end(block):
    """Stop time of the standby transient in ns."""
    return float(re.search(r"^tran 1p ([\d.]+)n ", block, re.M).group(1))


def running_figure(bench):
    return "running_ua" if bench == "ldv_stage" else "quiescent_ua"


def standin(bench, running=RUNNING, standby=STANDBY, drift=0.0, running_drift=0.0,
            supply=None, drop=(), loose=()):
    """A deck whose load draws running with tail_en high and standby plus a decaying drift with it low."""
    block = standby_block(bench)
    supply = supply or BENCHES[bench][0]
    # the drift has the same size in the last two windows whatever the bench's hold
    shift = standby_end(block) - 8
    lines = [
        "Stand-in load for the standby read",
        ".param vdd=0.7 tfirst=100p trel=0.5n toff=1 hold_low=0",
        "Vdd vdd 0 {vdd}",
        f"Bline vdd 0 i={LINE}",
        f"{supply} vdd_block 0 {{vdd}}",
        "Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)",
        f"Bload vdd_block 0 i=v(tail_en)/0.7*{running}*(1 + {running_drift}*exp(-time/1n))"
        f" + (1 - v(tail_en)/0.7)*({standby} + {drift}*exp(-(time - {shift}n)/4n))",
    ]

    # sources that the block sets again after its reset
    for name in re.findall(r"^alter (\w+) dc=", block, re.M):
        lines.append(f"{name} {name}_node 0 {{vdd}}")

    for node in BENCHES[bench][1]:
        if node not in drop:
            lines.append(LOOSE[node] if node in loose else HELD[node])

    # the stage's running current comes from the band 15 run before the block
    lines.append(".control")
    if bench == "ldv_stage":
        lines.append("tran 1p 1.6n 0 10p")
    lines += [block, ".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return spice.run(deck, timeout=120)


@pytest.mark.parametrize("bench", BENCHES)
def test_known_currents(tmp_path, bench):
    print(f"known currents through the {bench} standby read")
    found = spice.figures(run(tmp_path, standin(bench)))
    assert found[running_figure(bench)] == pytest.approx(3.5, rel=1e-3)
    assert found["standby_ua"] == pytest.approx(0.02, rel=1e-2)
    assert found["standby_pct"] == pytest.approx(100 * STANDBY / RUNNING, rel=1e-2)
    if "vbn" in BENCHES[bench][1]:
        assert found["vbn_shift_mv"] == pytest.approx(-3.0, rel=1e-2)
    if bench == "ldv_dac":
        assert found["line_standby_ua"] == pytest.approx(1.2, rel=1e-3)


@pytest.mark.parametrize("bench", BENCHES)
def test_standby_over_two_percent_fails(tmp_path, bench):
    with pytest.raises(spice.SimError, match=r"FAIL: .* tail_en low is 2\.5"):
        run(tmp_path, standin(bench, standby=0.025 * RUNNING))


@pytest.mark.parametrize("bench", BENCHES)
def test_swapped_states_fail(tmp_path, bench):
    with pytest.raises(spice.SimError, match=r"FAIL: .* tail_en low is 17500"):
        run(tmp_path, standin(bench, running=STANDBY, standby=RUNNING))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("standby, drift", [(STANDBY, 200e-9), (80e-9, -200e-9)],
                         ids=["falling", "rising"])
def test_unsettled_standby_fails(tmp_path, bench, standby, drift):
    # under 2% at the end, but moving by more than a tenth of the limit in a nanosecond
    with pytest.raises(spice.SimError, match="still settling"):
        run(tmp_path, standin(bench, standby=standby, drift=drift))


@pytest.mark.parametrize("bench", BENCHES)
@pytest.mark.parametrize("running_drift", [0.2, -0.2], ids=["falling", "rising"])
def test_unsettled_running_fails(tmp_path, bench, running_drift):
    # about 3% apart between the two windows with tail_en high
    with pytest.raises(spice.SimError, match="moved by over 1%"):
        run(tmp_path, standin(bench, running_drift=running_drift))


@pytest.mark.parametrize("bench", BENCHES)
def test_negative_standby_fails(tmp_path, bench):
    with pytest.raises(spice.SimError, match="reads negative"):
        run(tmp_path, standin(bench, standby=-STANDBY))


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_supply_fails(tmp_path, bench):
    with pytest.raises(spice.SimError):
        run(tmp_path, standin(bench, supply="Vother"))


@pytest.mark.parametrize("bench, node", [(bench, node) for bench, (_, nodes) in BENCHES.items()
                                         for node in nodes])
def test_missing_node_fails(tmp_path, bench, node):
    with pytest.raises(spice.SimError):
        run(tmp_path, standin(bench, drop=[node]))


@pytest.mark.parametrize("bench, node", [(bench, node) for bench, (_, nodes) in BENCHES.items()
                                         for node in nodes if node in LOOSE])
def test_node_not_held_fails(tmp_path, bench, node):
    with pytest.raises(spice.SimError, match=LOOSE_MESSAGE[node]):
        run(tmp_path, standin(bench, loose=[node]))


@pytest.mark.parametrize("bench, names", [
    ("ldv_dac", {f"vd{bit}" for bit in range(8)}),
    ("ldv_stage", {f"vb{bit}" for bit in range(4)}),
    ("ldv_pi", {"vos0", "vos1", "vw0"}),
])
def test_code_set_again_after_reset(bench, names):
    # code 255 for the DAC, band 15 for the stage and odd select 3 with one weight unit
    # for the interpolator, each set bit's source at 0 V
    block = standby_block(bench)
    after = block[block.index("\nreset"):block.index("\ntran ")]
    assert set(re.findall(r"^alter (\w+) dc=0$", after, re.M)) == names

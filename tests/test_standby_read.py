"""Standby current read of the pump and integrator benches"""
import pytest

from ledvern import spice

# bench and the source that supplies its block alone
BENCHES = {"ldv_cp": "vcp", "ldv_int2": "vint"}
RUNNING = 3.5e-6
STANDBY = 20e-9


def standby_block(bench):
    text = (spice.ROOT / "benches" / f"{bench}.sp").read_text()
    start = text.index("then switch the tails off as in standby")
    start = text.rindex("\n", 0, start) + 1
    return text[start:text.index(".endc")]


def standin(bench, running=RUNNING, standby=STANDBY, drift=0.0, supply=None, vbn=True):
    """A deck whose load draws running with tail_en high and standby plus a decaying drift with it low."""
    supply = supply or BENCHES[bench]
    lines = [
        "Stand-in load for the standby read",
        ".param vdd=0.7 tfirst=100p trel=0.5n toff=1",
        f"{supply} vdd_block 0 {{vdd}}",
        "Vtail tail_en 0 pwl(0 {vdd} {toff} {vdd} {toff+15p} 0)",
        f"Bload vdd_block 0 i=v(tail_en)/0.7*{running} + (1 - v(tail_en)/0.7)*({standby} + {drift}*exp(-time/4n))",
    ]
    if vbn:
        lines.append("Bvbn vbn 0 v=0.4 - 0.003*(1 - v(tail_en)/0.7)")
    lines += [".control", standby_block(bench), ".endc", ".end", ""]
    return "\n".join(lines)


def run(tmp_path, text):
    deck = tmp_path / "deck.sp"
    deck.write_text(text)
    return spice.run(deck, timeout=120)


@pytest.mark.parametrize("bench", BENCHES)
def test_known_currents(tmp_path, bench):
    print(f"known currents through the {bench} standby read")
    found = spice.figures(run(tmp_path, standin(bench)))
    assert found["quiescent_ua"] == pytest.approx(3.5, rel=1e-3)
    assert found["standby_ua"] == pytest.approx(0.02, rel=1e-2)
    assert found["standby_pct"] == pytest.approx(100 * STANDBY / RUNNING, rel=1e-2)
    assert found["vbn_shift_mv"] == pytest.approx(-3.0, rel=1e-2)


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
def test_negative_standby_fails(tmp_path, bench):
    with pytest.raises(spice.SimError, match="reads negative"):
        run(tmp_path, standin(bench, standby=-STANDBY))


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_supply_fails(tmp_path, bench):
    with pytest.raises(spice.SimError):
        run(tmp_path, standin(bench, supply="Vother"))


@pytest.mark.parametrize("bench", BENCHES)
def test_missing_bias_node_fails(tmp_path, bench):
    with pytest.raises(spice.SimError):
        run(tmp_path, standin(bench, vbn=False))

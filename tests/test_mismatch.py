"""Seeded threshold mismatch (ledvern/mismatch.py)"""
import math
import subprocess

import numpy as np
import pytest

from ledvern import mismatch, spice

NETLIST = """.subckt inv vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=4 $ pull-down
N2 y a vdd vdd pmos_rvt l=20n nfin=1 $ pull-up
.ends inv
.subckt pair vdd vss a y
X1 vdd vss a m inv
X2 vdd vss m y inv
.ends pair
.subckt other vdd vss a y
N1 y a vss vss nmos_rvt l=20n nfin=2
.ends other
"""
DECK = """title
Xa vdd vss in out pair
Xb vdd vss in out2 inv
Xc vdd vss in out3 other
"""


def build(seed=7):
    made = mismatch.Mismatch(NETLIST, ["inv"], seed)
    return made, made.deck(DECK), made.netlist()


def test_every_instance_path_gets_its_own_draws():
    made, deck, netlist = build()
    assert set(made.draws) == {"xa.x1.n1", "xa.x1.n2", "xa.x2.n1", "xa.x2.n2", "xb.n1", "xb.n2"}
    assert len(set(made.draws.values())) == 6
    assert "pair__xa" in deck and "inv__xb" in deck
    # a cell without mismatch is left alone
    assert "Xc vdd vss in out3 other" in deck and "other__" not in netlist
    assert "inv__xa_x1" in netlist and "inv__xa_x2" in netlist
    assert netlist.count("delvtrand=") == 6


def test_draws_repeat_for_a_seed_and_change_with_it():
    first, _, text = build(7)
    again, _, text_again = build(7)
    other, _, _ = build(8)
    assert text == text_again
    assert first.draws == again.draws
    assert all(first.draws[key] != other.draws[key] for key in first.draws)


def test_sigma_falls_with_the_root_of_the_fin_count():
    one = np.array([mismatch.draw(3, f"x{i}", "n1", 1) for i in range(4000)])
    four = np.array([mismatch.draw(3, f"x{i}", "n1", 4) for i in range(4000)])
    assert one.std() == pytest.approx(0.025, rel=0.05)
    assert four.std() == pytest.approx(0.0125, rel=0.05)
    assert abs(one.mean()) < 0.002


def test_a_draw_does_not_depend_on_other_devices():
    made, _, _ = build(5)
    assert made.draws["xb.n1"] == mismatch.draw(5, "xb", "N1", 4)


def test_missing_cell_device_without_fins_and_unused_cell_fail():
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(NETLIST, ["nocell"], 1)
    bad = NETLIST.replace("nmos_rvt l=20n nfin=4", "nmos_rvt l=20n")
    with pytest.raises(mismatch.MismatchError):
        made = mismatch.Mismatch(bad, ["inv"], 1)
        made.deck(DECK)
    with pytest.raises(mismatch.MismatchError):
        mismatch.Mismatch(NETLIST, ["inv"], 1).deck("title\nXc vdd vss in out other\n")


def test_the_simulator_takes_the_draw(tmp_path):
    """A 30 mV delvtrand moves an NMOS's drain current by about gm times 30 mV."""
    settings = spice.corner("tt")
    body = """mismatch check
Vd d 0 0.35
Vg g 0 0.35
N1 d g 0 0 nmos_rvt l=20n nfin=2
N2 e g 0 0 nmos_rvt l=20n nfin=2 delvtrand=0.03
Ve e 0 0.35
Vg2 g2 0 0.36
N3 f g2 0 0 nmos_rvt l=20n nfin=2
Vf f 0 0.35
.control
op
print -i(Vd)
print -i(Ve)
print -i(Vf)
.endc
.end
"""
    deck = spice.prepare(body, tmp_path, settings)
    text = spice.run(deck)
    values = {}
    for line in text.splitlines():
        if "=" in line and line.strip().startswith("-i("):
            name, _, value = line.partition("=")
            values[name.strip()] = float(value)
    base, shifted, step = values["-i(vd)"], values["-i(ve)"], values["-i(vf)"]
    gm = (step - base) / 0.01
    # the shift is a threshold change of 30 mV, to within a fifth
    assert abs(shifted - base) == pytest.approx(gm * 0.03, rel=0.2)

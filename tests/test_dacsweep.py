"""DAC sweep measurement"""
import numpy as np
import pytest

from ledvern import dacsweep
from ledvern.measure import MeasureError

STEP = 100e-9
BASE = 45e-6


def ramp(step=STEP, base=BASE):
    return base + step * np.arange(dacsweep.CODES)


def log_of(curve, done=True):
    lines = [f"dac_point {code} {value:.6e}" for code, value in enumerate(curve)]
    if done:
        lines.append("dac_sweep_done")
    return "\n".join(lines) + "\n"


def planted(code, lsb):
    """A ramp whose step from code to code + 1 is lsb LSB, with the next step making up the
    difference, so the mean step stays one LSB."""
    curve = ramp()
    curve[code + 1:] += (lsb - 1) * STEP
    curve[code + 2:] -= (lsb - 1) * STEP
    return curve


def test_monotonic_ramp_has_no_backward_step_and_zero_dnl():
    print("a straight ramp")
    curve = ramp()
    assert dacsweep.backward_steps(curve) == 0
    assert np.max(np.abs(dacsweep.dnl(curve))) < 1e-9
    assert dacsweep.mean_step(curve) == pytest.approx(STEP, rel=1e-12)


def test_planted_backward_step_is_found_with_its_sign():
    print("a step of -2 LSB from code 100 to 101")
    curve = planted(100, -2.0)
    assert dacsweep.backward_steps(curve) == 1
    values = dacsweep.dnl(curve)
    assert int(np.argmin(values)) == 100
    assert values[100] == pytest.approx(-3.0, abs=1e-6)
    assert values[101] == pytest.approx(3.0, abs=1e-6)


def test_summary_finds_the_worst_seed_in_either_order():
    print("worst DNL and backward steps over two seeds, both orders")
    for order in ((1, 2), (2, 1)):
        curves = {1: planted(63, -2.0), 2: planted(127, 0.5)}
        seeds = {seed: curves[seed] for seed in order}
        figures = dacsweep.summary(ramp(), seeds)
        assert figures["backward_steps"] == 1
        assert figures["worst_dnl_lsb"] == pytest.approx(-3.0, abs=1e-6)
        assert figures["worst_seed"] == 1
        assert figures["worst_code"] == 63


def test_doubled_gain_shows_in_spread_and_ratio():
    print("one seed at twice the gain")
    for order in ((1, 2), (2, 1)):
        curves = {1: ramp(), 2: ramp(step=2 * STEP)}
        figures = dacsweep.summary(ramp(), {seed: curves[seed] for seed in order})
        assert figures["gain_spread_pct"] == pytest.approx(100.0, abs=1e-6)
        assert figures["largest_gain_ratio"] == pytest.approx(2.0, abs=1e-6)
        assert figures["backward_steps"] == 0


def test_largest_gain_ratio_is_a_window_of_eight_codes():
    print("a local jump of 8 LSB seen over eight codes")
    curve = planted(40, 9.0)
    ratio = np.max(dacsweep.window_slopes(curve)) / dacsweep.mean_step(ramp())
    assert ratio == pytest.approx((7 + 9) / 8, abs=1e-6)


def test_read_points_round_trip():
    print("a whole log reads back")
    curve = ramp()
    assert np.allclose(dacsweep.read_points(log_of(curve)), curve, rtol=1e-6)


@pytest.mark.parametrize("damage", ["truncated", "no_end", "garbled", "duplicate", "negative"])
def test_damaged_log_fails(damage):
    print(f"a {damage} log")
    text = log_of(ramp())
    lines = text.splitlines()
    if damage == "truncated":
        text = "\n".join(lines[:200] + ["dac_sweep_done"])
    elif damage == "no_end":
        text = "\n".join(lines[:-1])
    elif damage == "garbled":
        lines[17] = "dac_point 17 4.5e-0x5"
        text = "\n".join(lines)
    elif damage == "duplicate":
        lines[18] = "dac_point 17 4.6e-05"
        text = "\n".join(lines)
    else:
        lines[30] = "dac_point 30 -1"
        text = "\n".join(lines)
    with pytest.raises(MeasureError):
        dacsweep.read_points(text)


def test_curves_that_cannot_be_measured_fail():
    print("flat, short and non-finite curves")
    with pytest.raises(MeasureError):
        dacsweep.mean_step(np.full(dacsweep.CODES, BASE))
    with pytest.raises(MeasureError):
        dacsweep.dnl([BASE])
    curve = ramp()
    curve[5] = np.nan
    with pytest.raises(MeasureError):
        dacsweep.backward_steps(curve)
    with pytest.raises(MeasureError):
        dacsweep.summary(ramp(), {})


def test_bits_follow_the_code():
    print("bit levels of code 0b10100101")
    assert dacsweep.bit_levels(0b10100101, 0.7) == [0.7, 0, 0.7, 0, 0, 0.7, 0, 0.7]
    with pytest.raises(MeasureError):
        dacsweep.bit_levels(256, 0.7)


def test_deck_reads_the_replica_diode(tmp_path):
    print("the deck names the vsp diode of the DAC")
    from ledvern import spice
    text = (spice.ROOT / "ip" / "ldv_dac.sp").read_text()
    device = dacsweep.replica_device(text)
    line = next(line for line in text.splitlines() if line.lower().startswith(device + " "))
    assert line.split()[1:3] == ["vsp", "vsp"]
    body = dacsweep.deck_body(0.7, device)
    assert body.count("\nop\n") == dacsweep.CODES
    assert f"@n.xdac.{device}[ids]" in body
    with pytest.raises(MeasureError):
        dacsweep.replica_device(".subckt ldv_dac vsp\nN1 vsp vsp x vdd nmos_rvt nfin=1\n.ends\n")

"""Line fit tests"""
import numpy as np
import pytest

from ledvern import linefit, measure

PS = 1e-12


def taps_for(starts, delays, stop, step=0.5 * PS, rise=20 * PS):
    """Nine tap waveforms whose rising edges run evenly from each start over its delay."""
    time = np.arange(0.0, stop, step)
    taps = []
    for index in range(9):
        value = np.zeros_like(time)
        for start, delay in zip(starts, delays):
            edge = start + index * delay / 8
            value += np.clip((time - edge) / rise + 0.5, 0, 1) - np.clip((time - edge - 150 * PS) / rise + 0.5, 0, 1)
        taps.append(0.7 * value)
    return time, taps


def test_cycle_delays_known_answer():
    print("cycle delays of three edges, the last cut off by the end of the run")
    time, taps = taps_for([0.2e-9, 0.7e-9, 1.2e-9], [480 * PS, 500 * PS, 520 * PS], 1.6e-9)
    starts, delays = linefit.cycle_delays(time, taps, 0.35, 0.1e-9)
    assert starts / PS == pytest.approx([200.0, 700.0], abs=0.05)
    assert delays / PS == pytest.approx([480.0, 500.0], abs=0.05)
    # starting after the first edge drops it
    starts, _ = linefit.cycle_delays(time, taps, 0.35, 0.3e-9)
    assert starts / PS == pytest.approx([700.0], abs=0.05)


def test_cycle_delays_garbled():
    time, taps = taps_for([0.2e-9], [480 * PS], 1.0e-9)
    with pytest.raises(measure.MeasureError, match="nine"):
        linefit.cycle_delays(time, taps[:8], 0.35, 0.1e-9)
    with pytest.raises(measure.MeasureError, match="reaches tap 8"):
        linefit.cycle_delays(time, taps, 0.35, 0.5e-9)


def test_segment_delays():
    starts = np.arange(10) * 500 * PS
    delays = np.array([500, 505, 501, 501, 501, 480, 470, 471, 471, 471]) * PS
    means = linefit.segment_delays(starts, delays, [(0.0, 100), (2.5e-9, 110)], settle=2)
    assert means[0][0] == 100 and means[1][0] == 110
    assert means[0][1] / PS == pytest.approx(501.0, abs=1e-9)
    assert means[1][1] / PS == pytest.approx(471.0, abs=1e-9)
    with pytest.raises(measure.MeasureError, match="cycles"):
        linefit.segment_delays(starts, delays, [(0.0, 100), (4.0e-9, 110)], settle=2)


def test_fit_polynomial_and_code_for_delay():
    points = [(code, (600 - 0.5 * code + 0.0004 * code ** 2) * PS) for code in (0, 100, 200, 255)]
    coefficients = linefit.fit_polynomial(points)
    assert coefficients[1] / PS == pytest.approx(-0.5, abs=1e-9)
    assert linefit.evaluate(coefficients, 50) / PS == pytest.approx(576.0, abs=1e-6)
    code = linefit.code_for_delay(coefficients, 576 * PS, 0, 255)
    assert code == pytest.approx(50.0, abs=0.01)
    with pytest.raises(measure.MeasureError, match="outside"):
        linefit.code_for_delay(coefficients, 700 * PS, 0, 255)
    # D exactly at either end of the searched codes is at a bound
    for end in (0, 255):
        with pytest.raises(measure.MeasureError, match="outside"):
            linefit.code_for_delay(coefficients, linefit.evaluate(coefficients, end), 0, 255)
    with pytest.raises(measure.MeasureError, match="distinct"):
        linefit.fit_polynomial(points[:2])
    rising = [(code, value * -1 + 1e-9) for code, value in points]
    with pytest.raises(measure.MeasureError, match="does not fall"):
        linefit.code_for_delay(linefit.fit_polynomial(rising), 600 * PS, 0, 255)


@pytest.mark.parametrize("lag", [100 * PS, 400 * PS])
def test_fit_lag_known_answer(lag):
    times = np.arange(0.0, 3e-9, 10 * PS)
    step_time = 0.5e-9
    values = np.where(times < step_time, 0.40, 0.30 + 0.10 * np.exp(-(times - step_time) / lag))
    got = linefit.fit_lag(times, values, step_time, 0.40, 0.30)
    assert got / PS == pytest.approx(lag / PS, abs=1.0)


def test_fit_lag_garbled():
    times = np.arange(0.0, 1e-9, 10 * PS)
    with pytest.raises(measure.MeasureError, match="no size"):
        linefit.fit_lag(times, times, 0.0, 0.3, 0.3)
    with pytest.raises(measure.MeasureError, match="three samples"):
        linefit.fit_lag(times, np.full_like(times, 0.3), 0.2e-9, 0.4, 0.3)

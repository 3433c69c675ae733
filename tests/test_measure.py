"""Measurement of crossings, delays, transitions and side states"""

import numpy as np
import pytest

from warmvt.spice import measure

TIME = np.linspace(0.0, 10e-9, 1001)


def ramp(start, stop, low=0.0, high=1.0):
    return np.clip((TIME - start) / (stop - start), 0, 1) * (high - low) + low


def test_crossing_interpolates_between_samples():
    wave = ramp(1e-9, 3e-9)
    assert measure.crossing(TIME, wave, 0.5, "rise") == pytest.approx(2e-9, rel=1e-9, abs=0)
    assert measure.crossing(TIME, 1 - wave, 0.5, "fall") == pytest.approx(2e-9, rel=1e-9, abs=0)


def test_crossing_inside_window_passes_and_just_past_fails():
    # the wave reaches 0.5 V at 9.99 ns, inside the 10 ns window
    inside = ramp(9.98e-9, 10.0e-9)
    assert measure.crossing(TIME, inside, 0.5, "rise") == pytest.approx(9.99e-9, rel=1e-6, abs=0)
    # stretched so that 0.5 V falls at 10.01 ns, just past the window's end
    past = ramp(10.0e-9, 10.02e-9)
    with pytest.raises(measure.MeasureError, match="window's end"):
        measure.crossing(TIME, past, 0.5, "rise")


def test_transition_fails_when_output_never_reaches_upper_threshold():
    stuck = ramp(1e-9, 3e-9, high=0.79)
    with pytest.raises(measure.MeasureError):
        measure.transition(TIME, stuck, "rise", 0.2, 0.8)
    full = ramp(1e-9, 3e-9)
    assert measure.transition(TIME, full, "rise", 0.2, 0.8) == pytest.approx(1.2e-9, rel=1e-6, abs=0)
    assert measure.transition(TIME, 1 - full, "fall", 0.2, 0.8) == pytest.approx(1.2e-9, rel=1e-6, abs=0)


def test_delay_sign_and_edges():
    vin = ramp(1e-9, 2e-9)
    late = 1 - ramp(2e-9, 3e-9)
    early = 1 - ramp(0.5e-9, 1.5e-9)
    assert measure.delay(TIME, vin, late, "rise", "fall", 0.5, 0.5) == pytest.approx(1e-9, rel=1e-6, abs=0)
    # an output that leads the input gives a negative delay, kept as measured
    assert measure.delay(TIME, vin, early, "rise", "fall", 0.5, 0.5) == pytest.approx(-0.5e-9, rel=1e-6, abs=0)
    # a swapped edge finds no crossing
    with pytest.raises(measure.MeasureError):
        measure.delay(TIME, vin, late, "rise", "rise", 0.5, 0.5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_side_state_in_both_orders(order):
    fast = [[1.0, 2.0], [3.0, 4.0]]
    slow = [[1.5, 2.5], [2.0, 5.0]]
    states = [fast, slow]
    picked = measure.slowest([states[order[0]], states[order[1]]])
    assert picked.tolist() == [[1.5, 2.5], [3.0, 5.0]]


def test_garbled_or_missing_inputs_fail():
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, np.full_like(TIME, np.nan), 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME[:10], TIME[:9], 0.5, "rise")
    with pytest.raises(measure.MeasureError):
        measure.crossing(TIME, ramp(1e-9, 2e-9), 0.5, "up")
    with pytest.raises(measure.MeasureError):
        measure.slowest([])
    with pytest.raises(measure.MeasureError):
        measure.slowest([[[1.0, 2.0]], [[1.0]]])


def test_integral_of_a_constant_and_outside_window():
    wave = np.full_like(TIME, 2.0)
    assert measure.integral(TIME, wave, 1e-9, 3.5e-9) == pytest.approx(5e-9, rel=1e-9, abs=0)
    with pytest.raises(measure.MeasureError):
        measure.integral(TIME, wave, 1e-9, 11e-9)

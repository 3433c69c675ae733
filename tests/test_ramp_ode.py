"""Ramp integration against the closed forms"""

import math

import pytest

from warmvt.delay import closed_form, ramp_ode

SET = {"T": 0.5e-9, "vth0": 0.2, "beta": 1e-3, "cl": 50e-15, "gamma": 0.3, "vib": 0.2}
AGREE = 1e-4

# Forms 15 and 22 are not saturated at the paper's set (overdrive 0.255 V at 0.5 V), so
# they are compared at CL 40 fF, and form 22 at 0.45 V to stay clear of limit 26.
POINTS = [(10, 0.5, SET), (15, 0.5, dict(SET, cl=40e-15)), (22, 0.45, dict(SET, cl=40e-15))]


@pytest.mark.parametrize("form, vdd, values", POINTS)
def test_integration_equals_closed_form(form, vdd, values):
    estimate = closed_form.tphl(form, vdd, **values)
    crossing = ramp_ode.tphl(form, vdd, **values)
    flipped = ramp_ode.tphl(form, vdd, **dict(values, gamma=-values["gamma"]))
    doubled = ramp_ode.tphl(form, vdd, **dict(values, beta=2 * values["beta"]))
    print(f"({form}) at {vdd} V: closed form {estimate.value * 1e9:.6f} ns, integration {crossing.tphl * 1e9:.6f} ns, "
          f"gamma flipped {flipped.tphl * 1e9:.6f} ns, beta doubled {doubled.tphl * 1e9:.6f} ns")
    assert estimate.valid
    assert abs(crossing.tphl / estimate.value - 1) < AGREE
    assert not crossing.ramp_ended and not crossing.left_saturation
    assert abs(doubled.tphl / estimate.value - 1) > 100 * AGREE
    if form != 10:
        assert abs(flipped.tphl / estimate.value - 1) > 100 * AGREE


def test_body_names_match_form_numbers():
    for form, body in ramp_ode.BODIES.items():
        assert ramp_ode.tphl(form, 0.5, **SET) == ramp_ode.tphl(body, 0.5, **SET)
    with pytest.raises(ValueError, match="sideways"):
        ramp_ode.tphl("sideways", 0.5, **SET)


def test_fast_input_finishes_after_the_ramp():
    crossing = ramp_ode.tphl("plain", 0.5, **dict(SET, T=1e-13))
    print(f"T 0.1 ps: t50 {crossing.t50 * 1e12:.3f} ps, tphl {crossing.tphl * 1e12:.3f} ps, "
          f"ramp ended {crossing.ramp_ended}, left saturation {crossing.left_saturation}")
    assert math.isfinite(crossing.tphl) and crossing.tphl > 0
    assert crossing.ramp_ended and crossing.t50 > 1e-13


@pytest.mark.parametrize("alpha", [0.8, 1.3, 2.0])
def test_other_alpha_against_a_step(alpha):
    # a near step into 0.35 V keeps the overdrive (0.15 V) below vdd/2, so the fall is
    # the saturation current alone: t50 = CL (VDD/2)/((beta/2) 0.15**alpha)
    values = dict(SET, T=1e-16)
    crossing = ramp_ode.tphl("plain", 0.35, alpha=alpha, **values)
    expected = values["cl"] * 0.175 / (values["beta"] / 2 * 0.15**alpha)
    print(f"alpha {alpha}: t50 {crossing.t50 * 1e9:.6f} ns against {expected * 1e9:.6f} ns")
    assert abs(crossing.t50 / expected - 1) < 1e-5
    assert crossing.ramp_ended and not crossing.left_saturation


def test_slow_ramp_runs_for_other_alpha():
    for alpha in (0.7, 1.5):
        crossing = ramp_ode.tphl("body-driven", 0.5, alpha=alpha, **SET)
        print(f"alpha {alpha}: tphl {crossing.tphl * 1e9:.5f} ns")
        assert math.isfinite(crossing.tphl)


def test_no_current_is_an_error():
    with pytest.raises(ramp_ode.RampError) as error:
        ramp_ode.tphl("plain", 0.15, **SET)
    print(error.value)


def test_level_shift_derived_again_matches_integration():
    # equation 22 as printed leaves out the overdrive Vib - Vth0 held at tb
    for vib in (0.22, 0.25, 0.3):
        values = dict(SET, cl=40e-15, vib=vib)
        printed = closed_form.printed_22(0.5, **values)
        estimate = closed_form.tphl(22, 0.5, **values)
        crossing = ramp_ode.tphl(22, 0.5, **values)
        print(f"Vib {vib} V: printed {printed * 1e9:.5f} ns, derived again {estimate.value * 1e9:.5f} ns, "
              f"integration {crossing.tphl * 1e9:.5f} ns")
        assert estimate.valid
        assert abs(crossing.tphl / estimate.value - 1) < AGREE
        assert not crossing.left_saturation and not crossing.ramp_ended
        assert abs(printed / estimate.value - 1) > 10 * AGREE


def test_level_shift_below_threshold_and_bad_input():
    # with Vib under Vth0 the body leads, so the device turns on at (Vth0 + gamma Vib)/(1 + gamma)
    # tphl = (0.2 + 0.3*0.1 + 0.5*sqrt(1.3*0.16))*0.5 ns/(1.3*0.5) - 0.25 ns = 0.10234 ns
    expected = (0.2 + 0.03 + 0.5 * math.sqrt(1.3 * 0.16)) * 0.5e-9 / 0.65 - 0.25e-9
    crossing = ramp_ode.tphl("level-shifted", 0.5, **dict(SET, cl=40e-15, vib=0.1))
    print(f"Vib 0.1 V: tphl {crossing.tphl * 1e9:.5f} ns against {expected * 1e9:.5f} ns")
    assert abs(crossing.tphl / expected - 1) < AGREE and not crossing.left_saturation
    for change in ({"vdd": 0.0}, {"beta": -1e-3}, {"vth0": math.nan}, {"gamma": -1.0}, {"vib": None}):
        with pytest.raises(ValueError) as error:
            ramp_ode.tphl("level-shifted", **dict(SET, vdd=0.5) | change)
        print(f"{change}: {error.value}")

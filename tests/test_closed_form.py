"""Closed-form delay: hand values, limits and bad input"""

import math

import pytest
from scipy.optimize import brentq

from warmvt.delay import closed_form

SET = {"T": 0.5e-9, "vth0": 0.2, "beta": 1e-3, "cl": 50e-15, "gamma": 0.3, "vib": 0.2}
TIGHT = 1e-6
STEP = 1e-3


def near(value, expected):
    return abs(value - expected) <= TIGHT * abs(expected)


def test_plain_form_by_hand():
    # s2 = 2*50e-15/(1e-3*0.5e-9) = 0.2
    # (10) = (2*0.2 - 0.5)*0.5 ns/(2*0.5) + 0.5 ns*sqrt(0.2) = -0.05 ns + 0.2236068 ns = 0.1736068 ns
    expected = -0.05e-9 + 0.5e-9 * math.sqrt(0.2)
    estimate = closed_form.tphl(10, 0.5, **SET)
    print(f"(10) at 0.5 V: {estimate.raw * 1e9:.7f} ns against {expected * 1e9:.7f} ns, flags {set(estimate.flags)}")
    assert near(estimate.raw, expected) and abs(expected - 0.1736068e-9) < 1e-16
    assert estimate.valid and estimate.value == estimate.raw


def test_body_driven_form_by_hand():
    # g = 1.3, first term = (0.4 - 0.65)*0.5 ns/(2*1.3*0.5) = -0.125/1.3 ns = -0.0961538 ns
    # root = 0.5 ns*sqrt(0.2/1.3) = 0.1961161 ns, so (15) = 0.0999623 ns
    expected = -0.125e-9 / 1.3 + 0.5e-9 * math.sqrt(0.2 / 1.3)
    estimate = closed_form.tphl(15, 0.5, **SET)
    flipped = closed_form.tphl(15, 0.5, **dict(SET, gamma=-0.3))
    print(f"(15) at 0.5 V: {estimate.raw * 1e9:.7f} ns against {expected * 1e9:.7f} ns, "
          f"flags {set(estimate.flags)}, gamma -0.3 gives {flipped.raw * 1e9:.7f} ns")
    assert near(estimate.raw, expected) and abs(expected - 0.0999623e-9) < 1e-16
    assert not near(flipped.raw, expected)

    # the overdrive at the crossing is 0.5*sqrt(0.26) = 0.255 V, above vdd/2
    assert estimate.flags == {"not saturated"} and estimate.value is None and not estimate.valid


def test_level_shifted_form_by_hand():
    # Vib = Vth0: first term = (2*(0.2 + 0.3*0.2) - 0.65)*0.5 ns/1.3 = -0.05 ns, root as in (15)
    expected = -0.05e-9 + 0.5e-9 * math.sqrt(0.2 / 1.3)
    estimate = closed_form.tphl(22, 0.5, **SET)
    flipped = closed_form.tphl(22, 0.5, **dict(SET, gamma=-0.3))

    # Vib 0.25 V, derived again: root = 1.3*(0.2*0.25 - 0.05**2) + 0.05**2 = 0.06425
    # t0 + tn = 0.5 ns/(1.3*0.5)*(0.2 + 0.3*0.25 + sqrt(0.06425)) = 0.4065199 ns, less T/2
    shifted_expected = 0.5e-9 / 0.65 * (0.275 + math.sqrt(0.06425)) - 0.25e-9
    shifted = closed_form.tphl(22, 0.5, **dict(SET, vib=0.25))
    shifted_flipped = closed_form.tphl(22, 0.5, **dict(SET, vib=0.25, gamma=-0.3))
    print(f"(22) at 0.5 V: {estimate.raw * 1e9:.7f} ns against {expected * 1e9:.7f} ns, flags {set(estimate.flags)}; "
          f"Vib 0.25 V: {shifted.raw * 1e9:.7f} ns against {shifted_expected * 1e9:.7f} ns")
    assert near(estimate.raw, expected) and abs(expected - 0.1461161e-9) < 1e-16
    assert near(shifted.raw, shifted_expected) and abs(shifted_expected - 0.1565199e-9) < 1e-16
    assert not near(flipped.raw, expected) and not near(shifted_flipped.raw, shifted_expected)
    assert estimate.flags == {"not saturated"}


def test_limit_24():
    # (24): Vib <= 0.5*sqrt(0.2) + 0.2 = 0.4236 V, where the 50 % point falls exactly at tb
    bound = 0.5 * math.sqrt(0.2) + 0.2
    for scale, flagged in ((1 - STEP, False), (1 + STEP, True)):
        values = dict(SET, vib=0.2 + (bound - 0.2) * scale)
        estimate = closed_form.tphl(22, 0.5, **values)
        end = closed_form.crossing(22, 0.5, **values)
        tb = values["T"] * values["vib"] / 0.5
        print(f"Vib {values['vib']:.5f} V against {bound:.5f} V: t0 + tn {end and end * 1e9} ns, "
              f"tb {tb * 1e9:.5f} ns, flags {set(estimate.flags)}")
        assert ("limit 24" in estimate.flags) == flagged
        if flagged:
            assert end is None and estimate.raw is None and estimate.value is None
        else:
            assert end >= tb and estimate.raw is not None
    at_bound = dict(SET, vib=bound - 1e-12)
    assert closed_form.crossing(22, 0.5, **at_bound) == pytest.approx(SET["T"] * bound / 0.5, rel=1e-6, abs=0)


def test_printed_22_differs_where_vib_leads():
    # equal at Vib = Vth0, apart by more than 1 % at Vib 0.3 V
    same = closed_form.printed_22(0.5, **SET)
    apart = closed_form.printed_22(0.5, **dict(SET, vib=0.3))
    derived = closed_form.tphl(22, 0.5, **dict(SET, vib=0.3)).raw
    print(f"printed (22): {same * 1e9:.6f} ns at Vib 0.2 V; {apart * 1e9:.6f} ns against {derived * 1e9:.6f} ns at 0.3 V")
    assert near(same, closed_form.tphl(22, 0.5, **SET).raw)
    assert abs(apart / derived - 1) > 0.01


@pytest.mark.parametrize("form", closed_form.FORMS)
def test_limit_25(form):
    # CL 40 fF keeps forms 15 and 22 saturated, and Vib follows Vth0 so that form 22 keeps its root
    def at(vth0):
        return closed_form.tphl(form, 0.5, **dict(SET, cl=40e-15, vth0=vth0, vib=vth0))

    root = brentq(lambda vth0: at(vth0).raw, 0.0, 0.2, xtol=1e-14)
    late, early = at(root * (1 + STEP)), at(root * (1 - STEP))
    print(f"({form}) zero delay at Vth0 {root:.5f} V: {late.raw:.3e} s {set(late.flags)}, "
          f"{early.raw:.3e} s {set(early.flags)}")

    # Vib = Vth0 keeps form 22 above the bound of limit 26 here
    others = set()
    assert late.raw > 0 and late.flags == others and late.value == late.raw
    assert early.raw < 0 and early.flags == {"limit 25"} | others and early.value == early.raw
    assert not early.valid


def test_limit_26():
    # derived again at CL 40 fF: Vth0 >= 0.5*(0.5 - sqrt(0.16)) = 0.05 V, with Vib just under
    # the bound of (24) so that the 50 % point sits just after tb = T Vib/VDD
    bound = 0.5 * (0.5 - 0.4)
    assert closed_form.bound_26(0.5, 0.5e-9, 1e-3, 40e-15, 0.3) == pytest.approx(bound, rel=1e-12, abs=0)
    def at(vth0):
        return closed_form.tphl(22, 0.5, **dict(SET, cl=40e-15, vth0=vth0, vib=vth0 + 0.2 * (1 - 1e-4)))
    above, below = at(bound * (1 + STEP)), at(bound * (1 - STEP))
    print(f"Vth0 bound {bound:.5f} V: above {set(above.flags)} at {above.value:.4e} s, "
          f"below {set(below.flags)} at {below.value:.4e} s")
    assert above.valid and above.value > 0
    assert below.flags == {"limit 25", "limit 26"} and below.value == below.raw < 0 and not below.valid


@pytest.mark.parametrize("form", closed_form.FORMS)
def test_slow_input_edge(form):
    values = dict(SET, cl=40e-15)
    edge = brentq(lambda vdd: closed_form.crossing(form, vdd, **values) - values["T"], 0.21, 2.0, xtol=1e-14)
    fast = closed_form.tphl(form, edge * (1 - STEP), **values)
    slow = closed_form.tphl(form, edge * (1 + STEP), **values)
    print(f"({form}) t0 + tn = T at VDD {edge:.5f} V: below {set(fast.flags)}, above {set(slow.flags)}")
    assert "not slow" in fast.flags and fast.value is None and fast.raw is not None
    assert slow.valid


def test_saturation_design_review_case():
    # (10) overdrive at the crossing is VDD sqrt(s2): 0.5*sqrt(0.28) = 0.2646 V at 70 fF, 0.5*sqrt(0.2) = 0.2236 V at 50 fF
    heavy = closed_form.tphl(10, 0.5, **dict(SET, cl=70e-15))
    light = closed_form.tphl(10, 0.5, **SET)
    print(f"70 fF: {set(heavy.flags)}, 50 fF: {set(light.flags)}")
    assert heavy.flags == {"not saturated"} and heavy.value is None
    assert light.valid


@pytest.mark.parametrize("form", closed_form.FORMS)
def test_saturation_edge(form):
    edge = brentq(lambda cl: closed_form.overdrive(form, 0.5, **dict(SET, cl=cl)) - 0.25, 10e-15, 100e-15, xtol=1e-24)
    inside = closed_form.tphl(form, 0.5, **dict(SET, cl=edge * (1 - STEP)))
    outside = closed_form.tphl(form, 0.5, **dict(SET, cl=edge * (1 + STEP)))
    print(f"({form}) saturation edge at CL {edge * 1e15:.4f} fF: below {set(inside.flags)}, above {set(outside.flags)}")
    assert "not saturated" not in inside.flags and inside.value is not None
    assert "not saturated" in outside.flags and outside.value is None


@pytest.mark.parametrize("change, words", [
    ({"form": 11}, "form 11"),
    ({"vdd": 0.0}, "vdd"),
    ({"beta": -1e-3}, "beta"),
    ({"cl": math.nan}, "cl"),
    ({"T": math.inf}, "T"),
    ({"vib": None}, "vib"),
    ({"vib": 0.1}, "vib"),
    ({"gamma": -1.0}, "gamma"),
])
def test_bad_input(change, words):
    arguments = dict(SET, form=22, vdd=0.5) | change
    with pytest.raises(ValueError, match=words) as error:
        closed_form.tphl(**arguments)
    print(f"{change}: {error.value}")

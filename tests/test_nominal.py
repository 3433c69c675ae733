"""Nominal characterisation: time step, grid moves, capacitance and refinement"""

import math

import numpy as np
import pytest

from warmvt import corners, runner
from warmvt.cells import nominal
from warmvt.spice import deck, measure
from warmvt.spice.ngspice import instance

TT = "tt_025C_1v80"


def _session_deck(cell, corner):
    spice = instance()
    spice.load(nominal._deck(cell, corner, "A", (), runner.folder()))
    return spice


def _run(spice, corner, lv, slew, load, edge="rise"):
    out_edge = nominal.output_edge("clkinv_8", "A", edge, ())
    scale = 100e-12
    return nominal.transient(spice, corner, lv, ("a", "y"), edge, out_edge, slew, load, scale,
                             20e-9, (0.0, 0.0))


def test_grid_move_and_back_gives_identical_delay(extracted):
    corner = corners.by_name(TT)
    lv = nominal.levels(corner)
    spice = _session_deck("clkinv_8", corner)
    try:
        first = _run(spice, corner, lv, 100e-12, 20e-15)
        moved = _run(spice, corner, lv, 400e-12, 80e-15)
        back = _run(spice, corner, lv, 100e-12, 20e-15)
    finally:
        spice.command("remcirc")
    print(f"delay {first.delay:.6e} s, moved {moved.delay:.6e} s, back {back.delay:.6e} s")
    assert moved.delay != first.delay
    assert back.delay == first.delay
    assert back.transition == first.transition


def test_pin_capacitance_against_current_charging(extracted):
    """Charge over swing from the ramp run against a constant current charging the pin."""
    corner = corners.by_name(TT)
    lv = nominal.levels(corner)
    slew, load = 100e-12, 20e-15
    spice = _session_deck("clkinv_8", corner)
    try:
        point = _run(spice, corner, lv, slew, load)
    finally:
        spice.command("remcirc")
    from_ramp = abs(point.charge) / corner.vdd

    # second simulation: a constant current charges the pin from 1 % to 99 % of vdd
    current = 200e-6
    text = "\n".join([
        "* pin capacitance by constant current",
        deck.header(runner.folder(), corner),
        f".include {deck.netlist('clkinv_8')}",
        deck.supplies(corner),
        f"iin 0 a pwl(0 0 1p {current})",
        "rkeep a 0 1e12",
        deck.instance("clkinv_8"),
        f"cload y 0 {load}",
    ])
    spice.load(text)
    try:
        spice.command("tran 0.5p 1.00025n 0 0.5p")
        time_axis, vin = spice.vector("time"), spice.vector("a")
        spice.command("destroy all")
    finally:
        spice.command("remcirc")
    start = measure.crossing(time_axis, vin, 0.01 * corner.vdd, "rise")
    end = measure.crossing(time_axis, vin, 0.99 * corner.vdd, "rise")
    from_current = current * (end - start) / (0.98 * corner.vdd)
    print(f"capacitance from the ramp {from_ramp * 1e15:.3f} fF, "
          f"from constant current {from_current * 1e15:.3f} fF")
    assert from_current == pytest.approx(from_ramp, rel=0.15)


@pytest.mark.parametrize("delay, transition, ramp, expected", [
    (3e-9, 1e-9, 10e-9, 1e-9),        # the transition is the smallest
    (0.5e-9, 1e-9, 10e-9, 0.5e-9),    # the delay is the smallest
    (1e-15, 1e-9, 10e-9, 0.25e-9),    # a delay near zero counts as a quarter transition
    (-2e-9, 3e-9, 1e-9, 1e-9),        # the ramp is the smallest, a negative delay by its size
])
def test_step_scale(delay, transition, ramp, expected):
    assert nominal.step_scale(delay, transition, ramp) == pytest.approx(expected)


def test_tstop_is_never_a_whole_number_of_steps():
    for window, tmax in ((50e-9, 10e-12), (79e-9, 10e-12), (80e-9, 10e-12), (1.234e-6, 7e-9)):
        tstop, count = deck.stop_time(window, tmax)
        assert tstop >= window
        assert tstop / tmax == pytest.approx(count + 0.5)


def test_interpolation_error_at_the_refinement_limit():
    # 1 % of a 1 ns delay is 10 ps, above the 0.5 ps floor
    assert nominal.interpolation_error(1e-9, 1.0099e-9) <= nominal.REFINE_LIMIT
    assert nominal.interpolation_error(1e-9, 1.0101e-9) > nominal.REFINE_LIMIT
    # under 50 ps the floor of 0.5 ps takes over
    assert nominal.interpolation_error(10e-12, 10.49e-12) <= nominal.REFINE_LIMIT
    assert nominal.interpolation_error(10e-12, 10.51e-12) > nominal.REFINE_LIMIT


def test_check_points_lie_strictly_inside_intervals():
    slews = [1.0, 2.0, 4.0, 8.0]
    loads = [1.0, 10.0, 100.0]
    points = nominal.check_points(slews, loads)
    assert len(points) == 3 * 3 + 2 * 3
    for slew, load in points:
        off_slew = slew not in slews
        off_load = load not in loads
        assert off_slew != off_load
        assert slews[0] < slew < slews[-1] or not off_slew
        assert loads[0] < load < loads[-1] or not off_load


def _fake_session(sides=((),)):
    return nominal.Session("clkinv_8", TT, "A", "rise", sides, 1e-9)


def test_refine_adds_the_failing_interval_only():
    slews = [1e-10, 2e-10, 4e-10]
    loads = [1e-15, 2e-15, 4e-15]
    side = ()
    results = {}
    for slew in slews:
        for load in loads:
            results[(side, slew, load)] = {"delay": slew + 1e3 * load, "transition": slew}
    # a bend in the second slew interval, linear elsewhere
    bent, straight = math.sqrt(2e-10 * 4e-10), math.sqrt(1e-10 * 2e-10)
    for load in loads:
        results[(side, bent, load)] = {"delay": 1.05 * (bent + 1e3 * load), "transition": bent}
        results[(side, straight, load)] = {"delay": straight + 1e3 * load, "transition": straight}
    checks = [(bent, load) for load in loads] + [(straight, load) for load in loads]
    add_slews, add_loads = nominal.refine(slews, loads, [(_fake_session(), results)], checks)
    assert add_slews == [bent]
    assert add_loads == []


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_refine_judges_the_slower_side_state(order):
    slews = [1e-10, 3e-10]
    loads = [1e-15, 3e-15]
    sides = [(("B", 0),), (("B", 1),)]
    mid = math.sqrt(3e-20)
    results = {}
    for index, side in enumerate(sides):
        factor = 1.0 if index == 0 else 2.0
        for slew in slews + [mid]:
            for load in loads:
                results[(side, slew, load)] = {"delay": factor * slew, "transition": slew}
    # only the slower state bends at the midpoint
    results[(sides[1], mid, loads[0])]["delay"] *= 1.5
    ordered = tuple(sides[index] for index in order)
    add_slews, _ = nominal.refine(slews, loads, [(_fake_session(ordered), results)],
                                  [(mid, loads[0])])
    assert add_slews == [mid]

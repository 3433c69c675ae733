"""Nominal characterisation: time step, grid moves, capacitance and refinement"""

import dataclasses
import math

import numpy as np
import pytest

from warmvt import corners, runner
from warmvt.cells import arc, grid, nominal, probe
from warmvt.spice import deck, measure
from warmvt.spice.ngspice import SpiceError, instance

TT = "tt_025C_1v80"


def _session_deck(cell, corner):
    return arc._job(arc.deck_text(cell, corner, "A", (), runner.folder()))


def _run(spice, corner, lv, slew, load, edge="rise"):
    out_edge = arc.output_edge("clkinv_8", "A", edge, ())
    scale = 100e-12
    return arc.transient(spice, corner, lv, ("a", "y"), edge, out_edge, slew, load, scale,
                         20e-9, (0.0, 0.0))


def test_grid_move_and_back_gives_identical_delay(extracted):
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    spice = _session_deck("clkinv_8", corner)
    try:
        first = _run(spice, corner, lv, 100e-12, 20e-15)
        moved = _run(spice, corner, lv, 400e-12, 80e-15)
        back = _run(spice, corner, lv, 100e-12, 20e-15)
    finally:
        spice.close()
    print(f"delay {first.delay:.6e} s, moved {moved.delay:.6e} s, back {back.delay:.6e} s")
    assert moved.delay != first.delay
    assert back.delay == first.delay
    assert back.transition == first.transition


def test_pin_capacitance_against_current_charging(extracted):
    """Charge over swing from the ramp run against a constant current charging the pin."""
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    slew, load = 100e-12, 20e-15
    spice = _session_deck("clkinv_8", corner)
    try:
        point = _run(spice, corner, lv, slew, load)
    finally:
        spice.close()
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
    spice = instance()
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
    assert from_current == pytest.approx(from_ramp, rel=0.15, abs=0)


@pytest.mark.parametrize("delay, transition, expected", [
    (3e-9, 1e-9, 1e-9),        # the transition is the smallest
    (0.5e-9, 1e-9, 0.5e-9),    # the delay is the smallest
    (1e-15, 1e-9, 0.25e-9),    # a delay near zero counts as a quarter transition
    (-2e-9, 3e-9, 2e-9),       # a negative delay counts by its size
])
def test_step_scale(delay, transition, expected):
    assert arc.step_scale(delay, transition) == pytest.approx(expected)


def test_ramp_points_are_a_straight_line_in_equal_pieces():
    text = arc.ramp_points(1e-12, 10e-12, 0.5, 0.0, 5)
    values = [float(word) for word in text.split()]
    times, volts = values[0::2], values[1::2]
    assert times == pytest.approx([0, 1e-12, 3e-12, 5e-12, 7e-12, 9e-12, 11e-12])
    assert volts == pytest.approx([0.5, 0.5, 0.4, 0.3, 0.2, 0.1, 0.0])


def test_pieced_ramp_against_a_step_of_a_fiftieth_of_the_ramp(extracted):
    """The fastest slew into the largest load, where tmax no longer follows the ramp.

    A second run keeps the one-piece ramp and a tmax of a fiftieth of it, which takes
    some forty thousand steps, and the two must agree on delay and transition.
    """
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    slew, load = 4e-12, 2.9e-12
    spice = _session_deck("clkinv_8", corner)
    try:
        point = arc.transient(spice, corner, lv, ("a", "y"), "fall", "rise", slew, load, 50e-12,
                              40e-9, (0.0, 0.0))
    finally:
        spice.close()

    ramp = lv.ramp(slew)
    start = ramp / 10
    spice = instance()
    spice.load(arc.deck_text("clkinv_8", corner, "A", (), runner.folder()))
    try:
        spice.command(f"alter @vin[pwl] = [ 0 {corner.vdd} {start} {corner.vdd} {start + ramp} 0 ]")
        spice.command(f"alter cload = {load}")
        spice.command(f"stop when v(y) > {0.98 * corner.vdd}")
        tmax = ramp / 50
        tstop, _ = deck.stop_time(40e-9, tmax)
        spice.command(f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}")
        time_axis, vin, vout = spice.vector("time"), spice.vector("a"), spice.vector("y")
        delay = measure.delay(time_axis, vin, vout, "fall", "rise", lv.input_fall, lv.output_rise)
        transition = measure.transition(time_axis, vout, "rise", lv.slew_lower_rise, lv.slew_upper_rise)

        # run on for the energy, as the characterisation does
        spice.command("delete all")
        spice.command(f"stop when time > {time_axis[-1] + arc.ENERGY_TAIL * transition}")
        spice.command("resume")
        time_axis, vout = spice.vector("time"), spice.vector("y")
        power = sum(-volts * spice.vector(f"v{name}#branch")
                    for name, volts in arc.supply_volts(corner).items())
        steps = len(time_axis)
        spice.command("destroy all")
    finally:
        spice.command("remcirc")
    energy = measure.integral(time_axis, power, 0.0, time_axis[-1])
    energy -= arc.load_energy(corner.vdd, load, vout[0], vout[-1], "rise")
    print(f"pieced ramp: delay {point.delay:.6e} s, transition {point.transition:.6e} s, energy "
          f"{point.energy:.6e} J; tmax of a fiftieth of the ramp ({steps} points): {delay:.6e} s, "
          f"{transition:.6e} s, {energy:.6e} J")
    assert point.delay == pytest.approx(delay, rel=5e-4, abs=0)
    assert point.transition == pytest.approx(transition, rel=5e-4, abs=0)
    assert point.energy == pytest.approx(energy, rel=1e-2, abs=0)


def test_a_command_past_ngspice_line_limit_fails():
    spice = instance()
    spice.command("echo " + "x" * (1023 - 5))
    with pytest.raises(SpiceError, match="1023"):
        spice.command("echo " + "x" * (1024 - 5))


def test_tstop_is_never_a_whole_number_of_steps():
    for window, tmax in ((50e-9, 10e-12), (79e-9, 10e-12), (80e-9, 10e-12), (1.234e-6, 7e-9)):
        tstop, count = deck.stop_time(window, tmax)
        assert tstop >= window
        assert tstop / tmax == pytest.approx(count + 0.5)


def test_interpolation_error_at_the_refinement_limit():
    # 1 % of a 1 ns delay is 10 ps, above the 0.5 ps floor
    assert grid.interpolation_error(1e-9, 1.0099e-9) <= grid.REFINE_LIMIT
    assert grid.interpolation_error(1e-9, 1.0101e-9) > grid.REFINE_LIMIT
    # under 50 ps the floor of 0.5 ps takes over
    assert grid.interpolation_error(10e-12, 10.49e-12) <= grid.REFINE_LIMIT
    assert grid.interpolation_error(10e-12, 10.51e-12) > grid.REFINE_LIMIT


def test_check_points_lie_strictly_inside_intervals():
    slews = [1.0, 2.0, 4.0, 8.0]
    loads = [1.0, 10.0, 100.0]
    points = grid.check_points(slews, loads)
    assert len(points) == 3 * 3 + 2 * 3
    for slew, load in points:
        off_slew = slew not in slews
        off_load = load not in loads
        assert off_slew != off_load
        assert slews[0] < slew < slews[-1] or not off_slew
        assert loads[0] < load < loads[-1] or not off_load


def _fake_session(sides=((),)):
    return arc.Session("clkinv_8", TT, "A", "rise", sides, 1e-9)


def test_refine_adds_the_failing_interval_only():
    slews = [1e-10, 2e-10, 4e-10]
    loads = [1e-15, 2e-15, 4e-15]
    side = ()
    results = {}
    for slew in slews:
        for load in loads:
            results[(side, slew, load)] = {"delay": slew + 1e3 * load, "transition": slew, "out_edge": "fall"}
    # a bend in the second slew interval, linear elsewhere
    bent, straight = math.sqrt(2e-10 * 4e-10), math.sqrt(1e-10 * 2e-10)
    for load in loads:
        results[(side, bent, load)] = {"delay": 1.05 * (bent + 1e3 * load), "transition": bent}
        results[(side, straight, load)] = {"delay": straight + 1e3 * load, "transition": straight}
    checks = [(bent, load) for load in loads] + [(straight, load) for load in loads]
    add_slews, add_loads = grid.refine(slews, loads, [(_fake_session(), results)], checks)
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
                results[(side, slew, load)] = {"delay": factor * slew, "transition": slew, "out_edge": "fall"}
    # only the slower state bends at the midpoint
    results[(sides[1], mid, loads[0])]["delay"] *= 1.5
    ordered = tuple(sides[index] for index in order)
    add_slews, _ = grid.refine(slews, loads, [(_fake_session(ordered), results)],
                               [(mid, loads[0])])
    assert add_slews == [mid]


# internal energy and index limits

def test_load_energy_by_hand():
    # 10 fF charged from 0.01 V to 0.49 V at vdd 0.5 V takes 0.5 * 10f * 0.48 = 2.4 fJ from VPWR
    assert arc.load_energy(0.5, 10e-15, 0.01, 0.49, "rise") == pytest.approx(2.4e-15, rel=1e-12, abs=0)
    assert arc.load_energy(0.5, 10e-15, 0.49, 0.01, "fall") == 0.0
    with pytest.raises(arc.CharacterisationError):
        arc.load_energy(0.5, 10e-15, 0.0, 0.5, "up")


def test_load_energy_is_the_charge_gained_not_the_whole_swing():
    # the run stops at 98 % of the swing, so the whole C vdd^2 would be 2 % too much
    vdd, load = 1.8, 2e-12
    taken = arc.load_energy(vdd, load, 0.0, arc.SETTLE * vdd, "rise")
    assert load * vdd ** 2 - taken == pytest.approx(0.02 * load * vdd ** 2, rel=1e-9, abs=0)


LOADS = [1e-15, 2e-15, 4e-15, 8e-15]


@pytest.mark.parametrize("rows, expected", [
    # the crossing in the last interval of the second row
    ([[1.0, 2.0, 3.0, 4.0], [1.5, 2.5, 3.5, 4.6]], 4e-15 + (4.2 - 3.5) / 1.1 * 4e-15),
    # the same rows in the other order
    ([[1.5, 2.5, 3.5, 4.6], [1.0, 2.0, 3.0, 4.0]], 4e-15 + (4.2 - 3.5) / 1.1 * 4e-15),
    # a crossing in the first interval of the first row wins over a later one
    ([[2.0, 5.0, 6.0, 7.0], [1.0, 2.0, 3.0, 4.3]], 1e-15 + (4.2 - 2.0) / 3.0 * 1e-15),
])
def test_max_capacitance_is_where_the_transition_reaches_its_limit(rows, expected):
    found = nominal.max_capacitance(LOADS, [rows], 4.2)
    print(f"max_capacitance {found:.6e} F, by hand {expected:.6e} F")
    assert found == pytest.approx(expected * (1 - 1e-6), rel=1e-12, abs=0)
    assert found < expected


def test_max_capacitance_over_two_tables_takes_the_least():
    rise = [[1.0, 2.0, 3.0, 5.0]]
    fall = [[1.0, 3.0, 5.0, 6.0]]
    both = nominal.max_capacitance(LOADS, [rise, fall], 4.0)
    assert both == nominal.max_capacitance(LOADS, [fall, rise], 4.0)
    assert both == pytest.approx((2e-15 + 0.5 * 2e-15) * (1 - 1e-6))


def test_max_capacitance_never_reached_is_the_last_load():
    assert nominal.max_capacitance(LOADS, [[[1.0, 2.0, 3.0, 3.9]]], 4.0) == pytest.approx(8e-15 * (1 - 1e-6))


def test_max_capacitance_past_the_limit_at_the_first_load_fails():
    with pytest.raises(arc.CharacterisationError, match="first load"):
        nominal.max_capacitance(LOADS, [[[4.1, 5.0, 6.0, 7.0]]], 4.0)


def test_first_slew_just_past_half_the_smallest_transition():
    assert probe.first_slew_ok(4.999e-12, 10e-12)
    assert probe.first_slew_ok(5.0e-12, 10e-12)
    assert not probe.first_slew_ok(5.001e-12, 10e-12)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_first_load_under_the_smallest_pin_of_any_cell(order):
    probes = [{"probe_capacitance_f": {"A": 15.9e-15}}, {"probe_capacitance_f": {"A": 1.71e-15}}]
    chosen = probe.first_load([probes[index] for index in order])
    assert chosen == pytest.approx(0.5 * 1.71e-15)
    with pytest.raises(arc.CharacterisationError):
        probe.first_load([{"probe_capacitance_f": {}}])


def test_a_cell_that_settles_before_its_input_crosses_still_measures(extracted):
    """clkinv_8 at coldstart's bias and supply but 233.15 C, where it is so fast and leaky
    that its output reaches 98 % of the swing while the input is still above 50 %.
    The run must go on to the end of the input ramp and give the negative delay."""
    hot = dataclasses.replace(corners.by_name("coldstart"), temp=233.15)
    lv = arc.levels(hot)
    slew, load = 40.7e-9, 3.41e-15
    spice = arc._job(arc.deck_text("clkinv_8", hot, "A", (), runner.folder()))
    try:
        point = arc.transient(spice, hot, lv, ("a", "y"), "fall", "rise", slew, load, 1e-9,
                              1e-6, (0.0, 0.0))
    finally:
        spice.close()
    print(f"delay {point.delay:.4e} s, transition {point.transition:.4e} s, ramp {lv.ramp(slew):.4e} s")
    assert point.delay < 0
    assert point.transition < lv.ramp(slew)


def test_energy_tail_reaches_a_long_run(extracted):
    """buf_1 at tt_025C_1v80 with the fastest input into 1 fF, where its first stage is still
    charging when the output reaches 98 %. The energy at the tail must match a run five times
    as long within 0.1 %, while the energy at the timing stop misses it by more than 1 %."""
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    slew, load = 5e-12, 1e-15
    spice = arc._job(arc.deck_text("buf_1", corner, "A", (), runner.folder()))
    try:
        point = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, load, 10e-12,
                              5e-9, (0.0, 0.0))
        tail, output_tail = arc.ENERGY_TAIL, arc.OUTPUT_TAIL
        arc.ENERGY_TAIL = 5 * tail
        try:
            long = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, load,
                                 10e-12, 5e-9, (0.0, 0.0))
            arc.ENERGY_TAIL = arc.OUTPUT_TAIL = 0
            short = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, load,
                                  10e-12, 5e-9, (0.0, 0.0))
        finally:
            arc.ENERGY_TAIL, arc.OUTPUT_TAIL = tail, output_tail
    finally:
        spice.close()
    print(f"energy at the timing stop {short.energy:.5e} J, at the tail {point.energy:.5e} J, "
          f"five times longer {long.energy:.5e} J")
    assert point.energy == pytest.approx(long.energy, rel=1e-3, abs=0)
    assert abs(short.energy - long.energy) > 0.01 * abs(long.energy)


def test_energy_tail_cut_to_the_least_load_settles():
    """buf_1 at tt_025C_1v80, fastest input into 200 fF: a tail of six transitions of the
    1 fF point's output must give the energy of a run on to six of its own transitions
    within 0.1 %, with leakage taken out as the characteriser takes it."""
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    slew = 5e-12
    spice = arc._job(arc.deck_text("buf_1", corner, "A", (), runner.folder()))
    try:
        leak = (arc._static_power(spice, corner, corner.vdd), arc._static_power(spice, corner, 0.0))
        small = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, 1e-15, 10e-12,
                              50e-9, leak)
        full = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, 200e-15, 10e-12,
                             50e-9, leak)
        cut = arc.transient(spice, corner, lv, ("a", "x"), "fall", "fall", slew, 200e-15, 10e-12,
                            50e-9, leak, settle=small.transition)
    finally:
        spice.close()
    print(f"transitions {small.transition:.4e} s at 1 fF, {full.transition:.4e} s at 200 fF; leakage "
          f"{leak[0]:.3e} and {leak[1]:.3e} W; energy with its own tail {full.energy:.5e} J, with the "
          f"cut tail {cut.energy:.5e} J")
    assert full.transition > 10 * small.transition
    assert cut.energy == pytest.approx(full.energy, rel=1e-3, abs=0)


# the longest sessions start first

@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0)])
def test_round_starts_the_longest_session_first(monkeypatch, order):
    points = [(1e-10 * (index + 1), 1e-15) for index in range(4)]
    three_sides = ((("B", 0),), (("B", 1),), (("C", 1),))
    made = [arc.Session("clkinv_8", TT, "A", "rise", ((),), 1e-9, points[:1]),
            arc.Session("clkinv_8", TT, "A", "fall", three_sides, 1e-9, points[:2], quick=frozenset(points[:2])),
            arc.Session("clkinv_8", TT, "A", "rise", ((),), 1e-9, points, quick=frozenset(points[2:]))]
    costs = [nominal.session_cost(session) for session in made]
    print(f"costs {costs}")
    assert costs == [3, 12, 10]

    def fake_sessions(cell, corner, probe, points_now, quick=frozenset()):
        return [made[index] for index in order]

    seen = []

    def fake_run(function, tasks, name):
        seen.extend(tasks)
        return [{"deck_loads": 1} for _ in tasks], []

    monkeypatch.setattr(nominal, "sessions", fake_sessions)
    monkeypatch.setattr(nominal.runner, "run", fake_run)
    monkeypatch.setattr(nominal, "SESSION_PARTS", 1)
    key = ("clkinv_8", TT)
    failures = nominal._run_round({key: points}, {key: {}}, {key: ([1e-10], [1e-15])}, {}, {}, set(), 1)
    assert failures == [] and seen == [made[1], made[2], made[0]]


# a round of few sessions is cut by slew rows

def test_split_sessions_keeps_rows_whole_and_every_point_once():
    slews, loads = [1e-10, 2e-10, 4e-10, 8e-10, 1.6e-9], [1e-15, 2e-15, 4e-15]
    points = [(slew, load) for slew in slews for load in loads]
    step = (4e-10, 2e-15)
    made = [arc.Session("clkinv_8", TT, "A", "rise", ((),), 1e-9, points, step_check=step,
                        quick=frozenset(points[-3:])),
            arc.Session("clkinv_8", TT, "A", "fall", ((),), 1e-9, points[:3])]
    parts = nominal.split_sessions(made, 4)
    print([(part.edge, sorted({slew for slew, _ in part.points}), part.step_check) for part in parts])
    assert len(parts) == 4
    for edge, session in (("rise", made[0]), ("fall", made[1])):
        mine = [part for part in parts if part.edge == edge]
        assert sorted(point for part in mine for point in part.points) == sorted(session.points)
        for part in mine:
            for slew in {slew for slew, _ in part.points}:
                assert [point for point in part.points if point[0] == slew] == \
                    [point for point in session.points if point[0] == slew]
    assert [part.step_check for part in parts if part.step_check] == [step]
    assert all(part.step_check in part.points for part in parts if part.step_check)
    assert all(part.quick == made[0].quick for part in parts if part.edge == "rise")


def test_split_sessions_stops_when_every_session_is_one_row():
    made = [arc.Session("clkinv_8", TT, "A", edge, ((),), 1e-9, [(1e-10, 1e-15), (1e-10, 2e-15)])
            for edge in ("rise", "fall")]
    assert nominal.split_sessions(made, 8) == made

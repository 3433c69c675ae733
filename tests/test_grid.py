"""Index refinement: the bound, checks near a zero crossing and the misses left"""

import json
import math

import numpy as np
import pytest

from warmvt.cells import arc, grid, nominal
from warmvt.liberty import table as table_lookup

HOT = "hotidle"


# the bound

@pytest.mark.parametrize("measured, predicted, missed", [
    (1e-9, 1.0499e-9, False),      # just under 5 %
    (1e-9, 1.0501e-9, True),       # just past 5 %
    (-1e-9, -0.9501e-9, False),    # a negative delay by its size
    (-1e-9, -0.9499e-9, True),
    (10e-12, 11.9e-12, False),     # 1.9 ps, under the 2 ps floor
    (10e-12, 12.1e-12, True),      # 2.1 ps, past it
    (0.0, -1.99e-12, False),       # a delay of zero has the floor alone
    (0.0, 2.01e-12, True),
])
def test_bound_just_inside_and_just_past(measured, predicted, missed):
    assert grid.misses_bound(measured, predicted) is missed


def test_a_miss_of_the_bound_is_a_miss_of_the_aim_as_well():
    # 3 % and 1 ps miss the aim alone, so the rounds past the aim's leave them
    assert grid.misses_aim(1e-9, 1.03e-9) and not grid.misses_bound(1e-9, 1.03e-9)
    assert grid.misses_aim(0.0, 1e-12) and not grid.misses_bound(0.0, 1e-12)
    for measured, predicted in ((1e-9, 1.06e-9), (0.0, 3e-12), (-2e-9, -2.2e-9)):
        assert grid.misses_bound(measured, predicted) and grid.misses_aim(measured, predicted)


@pytest.mark.parametrize("first, second, near", [
    (3.0, 5.0, False), (5.0, 3.0, False),
    (-1.0, 2.0, True), (2.0, -1.0, True),
    (-3.0, -5.0, True), (-5.0, -3.0, True),
    (0.0, 4.0, True), (4.0, 0.0, True),
    (1e-15, 4.0, False),
])
def test_near_zero_in_both_orders(first, second, near):
    assert grid.near_zero(first, second) is near


# checks near zero

SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 40.0]
# every value differs; the delay crosses zero between the last two slews at the first
# two loads, and between the last two loads at the last slew
CROSSING = [[5.0, 7.0, 11.0],
            [3.0, 6.0, 13.0],
            [-2.0, -1.0, 2.5]]


def test_near_zero_points_lie_on_every_cut_of_a_crossing():
    points = grid.near_zero_points(SLEWS, LOADS, [CROSSING])
    mid_slew, mid_load = math.sqrt(2.0 * 4.0), math.sqrt(20.0 * 40.0)
    print(points)
    assert points == sorted([(mid_slew, 10.0), (mid_slew, 20.0),
                             (4.0, math.sqrt(10.0 * 20.0)), (4.0, mid_load)])


def test_no_near_zero_points_on_a_positive_table():
    assert grid.near_zero_points(SLEWS, LOADS, [[[1.0, 2.0, 3.0], [4.0, 5.0, 6.0], [7.0, 8.0, 9.0]]]) == []


def _results(slews, loads, delay, out_edge="fall", sides=((),), skip=()):
    return {(side, slew, load): {"delay": delay(slew, load), "transition": 1e-9 + slew, "energy": 1e-15,
                                 "charge": 0.0, "out_edge": out_edge}
            for side in sides for slew in slews for load in loads if (slew, load) not in skip}


def _session(sides=((),), timing_type="combinational"):
    return arc.Session("clkinv_8", HOT, "A", "rise", sides, 1e-6, timing_type=timing_type)


def test_estimated_delays_take_the_measured_cut_and_interpolate_the_rest():
    slews, loads = [1e-6, 3e-6], [1e-15, 2e-15, 4e-15]

    def delay(slew, load):
        return 1e-7 - 1e-2 * slew ** 2 * 1e6 + 1e7 * load

    new = math.sqrt(1e-6 * 3e-6)
    results = _results(slews + [new], loads, delay, skip={(new, 1e-15), (new, 4e-15)})
    table = grid.estimated_delays(slews, loads, [1e-6, new, 3e-6], loads, [(_session(), results)])[0]
    straight = [[delay(slew, load) for load in loads] for slew in slews]
    assert table[1][1] == delay(new, 2e-15)
    for column in (0, 2):
        assert table[1][column] == pytest.approx(
            table_lookup.lookup(slews, loads, straight, new, loads[column]), rel=1e-12)
        assert table[1][column] != pytest.approx(delay(new, loads[column]), rel=1e-6)


# misses

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_between_misses_are_worst_first_whatever_the_order(order):
    slews, loads = [1e-6, 4e-6], [1e-15, 4e-15]
    mid_slew, mid_load = 2e-6, 2e-15

    def delay(slew, load):
        value = 1e-6 + 1e-1 * slew + 1e8 * load
        if (slew, load) == (mid_slew, 1e-15):
            value *= 1.10          # twice the bound
        if (slew, load) == (1e-6, mid_load):
            value *= 0.93          # 1.4 times the bound
        return value

    checks = [(mid_slew, 1e-15), (1e-6, mid_load), (mid_slew, 4e-15)]
    results = _results(slews + [mid_slew], loads + [mid_load], delay)
    rows = grid.between_misses(slews, loads, [(_session(), results)], [checks[index] for index in order]
                               + [checks[2]])
    print([(row["slew_s"], row["load_f"], row["miss_s"] / row["bound_s"]) for row in rows])
    assert [(row["slew_s"], row["load_f"]) for row in rows] == [(mid_slew, 1e-15), (1e-6, mid_load)]
    assert rows[0]["table"] == "cell_fall" and rows[0]["related_pin"] == "A"
    assert rows[0]["miss_s"] / rows[0]["bound_s"] == pytest.approx(0.10 / 0.05 / 1.10, rel=1e-9)


def test_each_output_edge_of_a_session_is_judged_on_its_own():
    # an enable arc whose two side states drive the output to either rail: the slower
    # rise must not hide a bend of the fall
    rise_side, fall_side = (("A", 1),), (("A", 0),)
    slews, loads = [1e-6, 4e-6], [1e-15, 4e-15]
    mid = 2e-6
    results = _results(slews + [mid], loads, lambda slew, load: 5e-6 + slew, "rise", (rise_side,))
    bent = _results(slews + [mid], loads, lambda slew, load: 1e-6 + slew * (1.2 if slew == mid else 1.0),
                    "fall", (fall_side,))
    results.update(bent)
    session = _session((rise_side, fall_side), "three_state_enable")
    rows = grid.between_misses(slews, loads, [(session, results)], [(mid, 1e-15)])
    assert [row["table"] for row in rows] == ["cell_fall"]


# whole rounds on a made-up cell

def _surface(curvature):
    """A delay that falls with the square of the slew and crosses zero, in seconds."""
    def delay(slew, load):
        return 600e-9 + 60e-9 * load / 1e-15 - curvature * (slew / 1e-6) ** 2
    return delay


def _fake_rounds(monkeypatch, delay, rounds):
    def run_round(work, probes, grids, checks, store, broken, round_number):
        rounds.append(round_number)
        for key, points in work.items():
            for session in nominal.sessions(*key, probes[key], points, quick=checks.get(key, ())):
                out_edge = arc.output_edge(key[0], session.pin, session.edge, session.sides[0])
                found = {}
                for slew, load in points:
                    energy = None if (slew, load) in session.quick else 1e-15
                    found[(session.sides[0], slew, load)] = {
                        "delay": delay(slew, load), "transition": 1e-9 + 0.5 * slew, "energy": energy,
                        "charge": 0.0, "out_edge": out_edge}
                nominal._merge(store, session, found)
        return []
    monkeypatch.setattr(nominal, "_run_round", run_round)


@pytest.mark.parametrize("curvature", [2.1e-9, 0.0])
def test_rounds_stop_at_their_limit_and_leave_only_reported_misses(monkeypatch, curvature):
    delay = _surface(curvature)
    rounds = []
    _fake_rounds(monkeypatch, delay, rounds)
    key = ("clkinv_8", HOT)
    slews = list(np.geomspace(0.1e-6, 27e-6, grid.GRID_POINTS))
    loads = list(np.geomspace(0.5e-15, 30e-15, grid.GRID_POINTS))
    grids = {key: (slews, loads)}
    store, broken = {}, set()
    failures, misses = nominal.refine_rounds(grids, {key: {"slowest_s": 1e-5}}, store, broken)
    final_slews, final_loads = grids[key]
    print(f"curvature {curvature:g}: rounds {rounds}, grid {len(final_slews)} by {len(final_loads)}, "
          f"{len(misses.get(key, []))} misses left")
    assert failures == []
    assert len(rounds) <= grid.REFINE_ROUNDS + grid.BOUND_ROUNDS + 1
    if curvature == 0.0:
        # bilinear interpolation is exact on this plane, so the base grid stands
        assert rounds == [0] and misses == {}
        return

    # every reported miss is one, with its figures as measured
    assert len(final_slews) > grid.GRID_POINTS
    for row in misses.get(key, []):
        assert row["miss_s"] > row["bound_s"]
        assert row["spice_s"] == delay(row["slew_s"], row["load_f"])

    # off the grid in the last slew interval, on every load, the tables meet the bound
    # wherever the delay is more than 5 ns from zero
    done = nominal._done(key, {"slowest_s": 1e-5}, store)
    results = dict(done[0][1])
    table = [[results[((), slew, load)]["delay"] for load in final_loads] for slew in final_slews]
    for load in final_loads:
        for share in (0.3, 0.5, 0.7):
            slew = final_slews[-2] + share * (final_slews[-1] - final_slews[-2])
            measured = delay(slew, load)
            if abs(measured) > 5e-9:
                assert not grid.misses_bound(measured, table_lookup.lookup(final_slews, final_loads, table,
                                                                           slew, load))


# the build's handling of the misses left

def _miss(table, ratio, slew=2e-5):
    return {"related_pin": "A", "timing_type": "combinational", "table": table, "slew_s": slew, "load_f": 1e-14,
            "table_s": 1e-9, "spice_s": 1e-9 + ratio * 5e-11, "miss_s": ratio * 5e-11, "bound_s": 5e-11}


@pytest.mark.parametrize("rows, status", [
    ([], 1),
    (["own:index:sky130_fd_sc_hd__clkinv_8/A/cell_rise/hotidle  listed for this test"], 0),
    (["own:index:sky130_fd_sc_hd__clkinv_8/A/cell_fall/hotidle  the other table"], 1),
    (["warmvt:liberty:sky130_fd_sc_hd__clkinv_8/hotidle/present  left out for this test"], 0),
])
def test_a_miss_left_by_the_rounds_needs_its_row(tmp_path, monkeypatch, capsys, rows, status):
    from warmvt import __main__ as command
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text("\n".join(rows) + "\n")
    monkeypatch.chdir(tmp_path)
    record = tmp_path / "clkinv_8.json"
    record.write_text(json.dumps({"index_misses": [_miss("cell_rise", 3.0), _miss("cell_rise", 1.5, 1e-5)]}))
    found = command.index_misses({("clkinv_8", HOT): record}, tmp_path / "build" / "lib" / "ci")
    printed = capsys.readouterr().err
    print(printed)
    assert found == status
    assert printed.count("between-point miss") == 1 and "3.00 times the bound at 2e-05 s" in printed


def test_a_garbled_record_fails_in_one_line(tmp_path):
    from warmvt import __main__ as command
    record = tmp_path / "clkinv_8.json"
    record.write_text('{"index_misses": [')
    with pytest.raises(command.UsageError, match="clkinv_8.json"):
        command.index_misses({("clkinv_8", HOT): record}, tmp_path)


def test_a_crossing_is_checked_at_every_cut_even_where_no_point_is_added(monkeypatch):
    # a plane, which bilinear interpolation meets exactly, falling through zero with the slew
    def delay(slew, load):
        return 300e-9 + 20e-9 * load / 1e-15 - 30e-9 * slew / 1e-6

    rounds = []
    _fake_rounds(monkeypatch, delay, rounds)
    key = ("clkinv_8", HOT)
    slews = list(np.geomspace(0.1e-6, 27e-6, grid.GRID_POINTS))
    loads = list(np.geomspace(0.5e-15, 30e-15, grid.GRID_POINTS))
    grids = {key: (list(slews), list(loads))}
    store = {}
    failures, misses = nominal.refine_rounds(grids, {key: {"slowest_s": 1e-5}}, store, set())
    results = nominal._done(key, {"slowest_s": 1e-5}, store)[0][1]
    run = {item[1:] for item in results if isinstance(item, tuple)}
    thirds = {loads[0], loads[len(loads) // 2], loads[-1]}
    off_thirds = {(slew, load) for slew, load in run if slew not in slews and load not in thirds}
    print(f"rounds {rounds}, {len(off_thirds)} checks off the three cuts")
    assert failures == [] and misses == {}
    assert grids[key] == (slews, loads)
    assert rounds == [0, 1] and off_thirds

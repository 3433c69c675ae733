"""Grid index and refinement"""

import math
import sys

import numpy as np

from warmvt import runner
from warmvt.cells.probe import (FIRST_LOAD_SHARE, SLEW_SPAN, first_load, first_slew_ok,
                                transition_probe)
from warmvt.liberty import table as table_lookup
from warmvt.spice import measure

GRID_POINTS = 8
REFINE_ROUNDS = 2              # rounds that add a point where a check misses REFINE_LIMIT
BOUND_ROUNDS = 4               # further rounds that add one only where a check misses the bound
REFINE_LIMIT = 0.01            # between-point error that adds a point
ARC_ERROR_PCT = 5.0            # the specification's bound off the grid
ARC_ERROR_S = 2e-12            # or this, whichever is larger
LOAD_SPAN = 1000.0             # largest over smallest load, at most
FIRST_SLEW_AIM = 0.45          # aim a little lower, since a faster input also speeds the output
FIRST_SLEW_TRIES = 4


# index

def kept_figures(records):
    """Least input capacitance and least output transition of records a library keeps."""
    capacitances, transitions = [], []
    for record in records:
        for pin in record["pins"].values():
            if pin.get("direction") == "input":
                capacitances += [pin["rise_capacitance_f"], pin["fall_capacitance_f"]]
        for arc in record["arcs"]:
            for key in ("rise_transition_s", "fall_transition_s"):
                if arc.get(key):
                    transitions.append(float(np.min(arc[key])))
    return (min(capacitances, default=math.inf), min(transitions, default=math.inf))


def library_index(probes, fo4, kept=None):
    """Slew and load index of every cell, set corner by corner; returns (grids, failures).

    Every cell of a corner shares the first and last slew. The first load lies under
    the smallest input capacitance and the first slew under half the smallest output
    transition of the library's cells, so a chain of the library's own cells is never
    timed below its tables. kept maps a corner to the records of cells that its
    library keeps from an earlier run, which count as well.
    """
    kept = {name: kept_figures(records) for name, records in (kept or {}).items()}
    by_corner = {}
    for (cell, corner_name), probe in probes.items():
        by_corner.setdefault(corner_name, []).append((cell, probe))

    # loads
    loads = {}
    for corner_name, members in by_corner.items():
        bottom = first_load([probe for _, probe in members])
        bottom = min(bottom, FIRST_LOAD_SHARE * kept.get(corner_name, (math.inf,))[0])
        for cell, probe in members:
            top = probe["load_top_f"]
            loads[(cell, corner_name)] = list(np.geomspace(min(top / LOAD_SPAN, bottom), top, GRID_POINTS))

    # first slew, lowered until it sits under half the smallest transition
    first = {name: SLEW_SPAN[0] * fo4[name]["fo4_transition_s"] for name in by_corner}
    smallest = {}
    failures = []
    waiting = list(by_corner)
    for attempt in range(FIRST_SLEW_TRIES):
        tasks = [(cell, name, first[name], loads[(cell, name)][0], probe["slowest_s"])
                 for name in waiting for cell, probe in by_corner[name]]
        results, failed = runner.run(transition_probe, tasks, f"slew{attempt}")
        for task, message in failed:
            failures.append(("index", f"{task[0]}/{task[1]}", message))
        broken = {task[1] for task, _ in failed}
        lowered = []
        for name in waiting:
            if name in broken:
                continue
            least = min([result for task, result in zip(tasks, results) if task[1] == name]
                        + [kept.get(name, (math.inf, math.inf))[1]])
            smallest[name] = least
            if not first_slew_ok(first[name], least):
                # a faster input also speeds the output, so measure again at the new slew
                first[name] = FIRST_SLEW_AIM * least
                lowered.append(name)
        waiting = lowered
        if not waiting:
            break
    for name in waiting:
        failures.append(("index", name, f"first slew {first[name]:.4g} s not yet measured under half "
                         f"the smallest transition after {FIRST_SLEW_TRIES} tries"))
    grids = {}
    for name, members in by_corner.items():
        if name in waiting or any(part.endswith(f"/{name}") for _, part, _ in failures):
            continue
        print(f"  index at {name}: first slew {first[name]:.4g} s, smallest transition "
              f"{smallest[name]:.4g} s", file=sys.stderr)
        for cell, probe in members:
            slews = list(np.geomspace(first[name], probe["slew_max_s"], GRID_POINTS))
            grids[(cell, name)] = (slews, loads[(cell, name)])
    return grids, failures


# between-point checks

def _midpoints(values):
    return [math.sqrt(low * high) for low, high in zip(values[:-1], values[1:])]


def _thirds(values):
    return sorted({values[0], values[len(values) // 2], values[-1]})


def check_points(slews, loads, new_slews=None, new_loads=None):
    """Between-point probes: interval midpoints along each axis at three cuts of the other."""
    points = []
    for slew in _midpoints(slews):
        if new_slews is None or any(slew > a and slew < b for a, b in new_slews):
            points += [(slew, load) for load in _thirds(loads)]
    for load in _midpoints(loads):
        if new_loads is None or any(load > a and load < b for a, b in new_loads):
            points += [(slew, load) for slew in _thirds(slews)]
    return points


def intervals_around(values, added):
    """The two intervals either side of each added value."""
    intervals = []
    for value in added:
        index = values.index(value)
        if index > 0:
            intervals.append((values[index - 1], value))
        if index < len(values) - 1:
            intervals.append((value, values[index + 1]))
    return intervals


def interpolation_error(measured, predicted, floor=0.5e-12):
    return abs(predicted - measured) / max(abs(measured), floor / REFINE_LIMIT)


def misses_aim(measured, predicted):
    """A miss of REFINE_LIMIT, which adds a point in the first rounds."""
    return interpolation_error(measured, predicted) > REFINE_LIMIT


def bound(measured):
    """The specification's bound at a measured figure."""
    return max(ARC_ERROR_PCT / 100 * abs(measured), ARC_ERROR_S)


def misses_bound(measured, predicted):
    """A miss of the specification's bound, which adds a point in every round."""
    return abs(predicted - measured) > bound(measured)


def _slowest_tables(results, sides, slews, loads):
    """The delay and transition tables of the slowest side state at each point."""
    tables = {name: [[[results[(side, slew, load)][name] for load in loads] for slew in slews]
                     for side in sides] for name in ("delay", "transition")}
    return dict(zip(("delay", "transition"), measure.slowest_pair(tables["delay"], tables["transition"])))


def _worst_side(results, sides, slew, load, key):
    """The figure of the side state with the greatest delay at one point."""
    slowest = max(sides, key=lambda side: results[(side, slew, load)]["delay"])
    return results[(slowest, slew, load)][key]


def _by_out_edge(session, results, slews, loads):
    """Side states of a session grouped by the output edge they give, as the tables take them."""
    groups = {}
    for side in session.sides:
        groups.setdefault(results[(side, slews[0], loads[0])]["out_edge"], []).append(side)
    return groups


def compared(slews, loads, session_results, checks):
    """(session, table name, slew, load, measured, interpolated) of every check in every session."""
    for session, results in session_results:
        keys = ("delay",) if session.timing_type == "three_state_disable" else ("delay", "transition")
        for out_edge, sides in _by_out_edge(session, results, slews, loads).items():
            tables = _slowest_tables(results, sides, slews, loads)
            for key in keys:
                name = f"cell_{out_edge}" if key == "delay" else f"{out_edge}_transition"
                table = tables[key]
                for slew, load in checks:
                    measured = _worst_side(results, sides, slew, load, key)
                    predicted = table_lookup.lookup(slews, loads, table, slew, load)
                    yield session, name, slew, load, measured, predicted


def refine(slews, loads, session_results, checks, misses=misses_aim):
    """Grid values whose interval failed the between-point test, per axis."""
    add_slews, add_loads = set(), set()
    for _, _, slew, load, measured, predicted in compared(slews, loads, session_results, checks):
        if misses(measured, predicted):
            if slew not in slews:
                add_slews.add(slew)
            if load not in loads:
                add_loads.add(load)
    return sorted(add_slews), sorted(add_loads)


def near_zero(first, second):
    """An interval whose delay is negative at either end, or crosses zero in it."""
    return min(first, second) <= 0


def estimated_delays(slews, loads, new_slews, new_loads, session_results):
    """Delay tables on a grid not run yet, measured where every side state ran, else interpolated."""
    tables = []
    for session, results in session_results:
        for sides in _by_out_edge(session, results, slews, loads).values():
            table = _slowest_tables(results, sides, slews, loads)["delay"]
            tables.append([[_worst_side(results, sides, slew, load, "delay")
                            if all((side, slew, load) in results for side in sides)
                            else table_lookup.lookup(slews, loads, table, slew, load)
                            for load in new_loads] for slew in new_slews])
    return tables


def near_zero_points(slews, loads, tables):
    """Midpoints of every near-zero interval of the delay tables, at each cut of the other axis.

    Away from zero three cuts of the other axis find a bend, but near a zero crossing
    the bound shrinks with the delay, so each cut there is checked.
    """
    points = set()
    slew_mids, load_mids = _midpoints(slews), _midpoints(loads)
    for table in tables:
        for i, slew in enumerate(slew_mids):
            points |= {(slew, load) for j, load in enumerate(loads) if near_zero(table[i][j], table[i + 1][j])}
        for j, load in enumerate(load_mids):
            points |= {(slew, load) for i, slew in enumerate(slews) if near_zero(table[i][j], table[i][j + 1])}
    return sorted(points)


def between_misses(slews, loads, session_results, checks):
    """Checks that miss the specification's bound, worst first, as rows for the record."""
    rows = []
    for session, name, slew, load, measured, predicted in compared(slews, loads, session_results, checks):
        if not misses_bound(measured, predicted):
            continue
        rows.append({"related_pin": session.pin, "timing_type": session.timing_type, "table": name,
                     "slew_s": float(slew), "load_f": float(load), "table_s": float(predicted),
                     "spice_s": float(measured), "miss_s": float(abs(predicted - measured)),
                     "bound_s": float(bound(measured))})
    return sorted(rows, key=lambda row: row["miss_s"] / row["bound_s"], reverse=True)

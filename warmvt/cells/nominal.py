"""Nominal characterisation"""

import dataclasses
import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import body, function
from warmvt.cells.arc import CharacterisationError, Session, run_session
from warmvt.cells.grid import (BOUND_ROUNDS, REFINE_ROUNDS, between_misses, check_points, estimated_delays,
                               intervals_around, library_index, misses_aim, misses_bound, near_zero_points,
                               refine)
from warmvt.cells.probe import cell_probe, corner_probe
from warmvt.spice import measure

CHAR = Path("build/char")
SESSION_PARTS = 8              # a round with fewer sessions is cut into this many, by slew rows
DECK_LOADS = []                # (round, sessions, deck loads) of the last characterise call


# sessions

def sessions(cell, corner_name, probe, points, quick=frozenset(), body=""):
    """Sessions of every arc and input edge; the points in quick run without energy."""
    quick = frozenset(quick)
    result = []
    for arc in function.arcs(cell):
        if arc.timing_type != "combinational":
            result.append(Session(cell, corner_name, arc.related_pin, function.input_edge(arc),
                                  arc.side_states, probe["slowest_s"], list(points),
                                  timing_type=arc.timing_type, pulls=tuple(probe.get("pulls_ohm", ())),
                                  quick=quick, body=body))
            continue
        for edge in ("rise", "fall"):
            result.append(Session(cell, corner_name, arc.related_pin, edge, arc.side_states,
                                  probe["slowest_s"], list(points), quick=quick, body=body))
    return result


def session_cost(session):
    """Relative time of a session: a point with its energy tail costs about 1.5 times one without."""
    weight = sum(2 if point in session.quick else 3 for point in session.points)
    return weight * len(session.sides)


def split_sessions(sessions_now, parts=None):
    """Sessions cut in two by their slew rows, the costliest first, until there are parts of them.

    The late rounds run a few cells alone, which would leave most cores idle. The count
    is fixed rather than taken from the cores, so that a library does not depend on the
    machine. A row stays whole, since the energy tail takes the row's least load.
    """
    parts = parts or SESSION_PARTS
    result = list(sessions_now)
    while len(result) < parts:
        result.sort(key=session_cost, reverse=True)
        largest = next((session for session in result if len({slew for slew, _ in session.points}) > 1), None)
        if largest is None:
            break
        slews = sorted({slew for slew, _ in largest.points})
        first = set(slews[:len(slews) // 2])
        halves = [[point for point in largest.points if (point[0] in first) == keep] for keep in (True, False)]
        result.remove(largest)
        for points in halves:
            step = largest.step_check if largest.step_check in points else ()
            result.append(dataclasses.replace(largest, points=points, step_check=step))
    return result


def _middle(values):
    return values[len(values) // 2]


def _run_round(work, probes, grids, checks, store, broken, round_number):
    """Run the points of one round in sessions; returns the failures."""
    sessions_now = []
    for key, points in work.items():
        cell, corner_name = key
        for session in sessions(cell, corner_name, probes[key], points, quick=checks.get(key, ())):
            first_pin = function.spec(cell)["inputs"][0]
            if round_number == 0 and session.edge == "rise" and session.pin == first_pin:
                slews, loads = grids[key]
                session.step_check = (_middle(slews), _middle(loads))
            sessions_now.append(session)
    if not sessions_now:
        return []

    # start the longest sessions first, so that no core waits on one at the end of the round
    sessions_now = split_sessions(sessions_now)
    sessions_now.sort(key=session_cost, reverse=True)
    results, failed = runner.run(run_session, sessions_now, f"grid{round_number}")
    failures = []
    for session, message in failed:
        broken.add((session.cell, session.corner))
        failures.append(("grid", f"{session.cell}/{session.corner}/{session.pin}/{session.edge}", message))
    loads = 0
    for session, result in zip(sessions_now, results):
        if result is not None:
            loads += result.pop("deck_loads")
            _merge(store, session, result)
    points = sum(len(session.points) for session in sessions_now)
    print(f"  grid{round_number}: {len(sessions_now)} sessions, {points} points, {loads} deck loads",
          file=sys.stderr)
    DECK_LOADS.append((round_number, len(sessions_now), loads))
    return failures


def _merge(store, session, results):
    key = (session.cell, session.corner, session.pin, session.edge)
    store.setdefault(key, {}).update(results)


def _done(key, probe, store):
    """Every session of a cell and corner with the results it has so far."""
    cell, corner_name = key
    return [(session, store[(cell, corner_name, session.pin, session.edge)])
            for session in sessions(cell, corner_name, probe, [])]


def _refine_grid(key, probe, grids, checks, store, misses):
    """Add grid values where the checks missed; returns the points still to run.

    The new grid gets checks in the intervals either side of each added value, and at
    every cut of the other axis where its delay, as far as it is known, lies near zero
    and has not been checked yet, whether or not a value was added.
    """
    cell, corner_name = key
    slews, loads = grids[key]
    done = _done(key, probe, store)
    add_slews, add_loads = refine(slews, loads, done, checks[key], misses)
    # a between-point check ran without energy, so one that lands on the grid runs again
    first = done[0][1]
    run = {item[1:] for item in first if isinstance(item, tuple)}
    measured = {point for point in run if first[(done[0][0].sides[0], *point)]["energy"] is not None}
    new_slews = sorted(set(slews) | set(add_slews))
    new_loads = sorted(set(loads) | set(add_loads))
    points = [(slew, load) for slew in new_slews for load in new_loads if (slew, load) not in measured]
    around = (intervals_around(new_slews, add_slews), intervals_around(new_loads, add_loads))
    wanted = set(check_points(new_slews, new_loads, *around)) if add_slews or add_loads else set()
    wanted |= set(near_zero_points(new_slews, new_loads,
                                   estimated_delays(slews, loads, new_slews, new_loads, done)))
    checks[key] = sorted(wanted - run)
    grids[key] = (new_slews, new_loads)
    if not points and not checks[key]:
        return []
    print(f"  refine {cell} at {corner_name}: +{len(add_slews)} slews, +{len(add_loads)} loads, "
          f"{len(checks[key])} checks", file=sys.stderr)
    return points + checks[key]


def refine_rounds(grids, probes, store, broken, aim_only=frozenset()):
    """Run the base grids and refine them; returns (failures, checks that still miss the bound).

    The first REFINE_ROUNDS add a point where a check misses REFINE_LIMIT, the next
    BOUND_ROUNDS only where one misses the specification's bound, and the points that
    the last of them adds are run with their checks, which are judged once more. A cell
    and corner in aim_only, which no library takes, stops after the first rounds.
    grids changes in place, and store takes every result.
    """
    checks = {key: check_points(*grid) for key, grid in grids.items()}
    work = {key: [(slew, load) for slew in grid[0] for load in grid[1]] + checks[key]
            for key, grid in grids.items()}
    failures = []
    last = REFINE_ROUNDS + BOUND_ROUNDS
    for round_number in range(last + 1):
        failures += _run_round(work, probes, grids, checks, store, broken, round_number)
        if round_number == last:
            break
        misses = misses_aim if round_number < REFINE_ROUNDS else misses_bound
        work = {}
        for key in grids:
            if key in broken or (key in aim_only and misses is misses_bound):
                continue
            added = _refine_grid(key, probes[key], grids, checks, store, misses)
            if added:
                work[key] = added
        if not work:
            break

    # checks that still miss the bound once the rounds are spent
    index_misses = {}
    for key in grids:
        if key not in broken and checks.get(key):
            index_misses[key] = between_misses(*grids[key], _done(key, probes[key], store), checks[key])
        for row in index_misses.get(key, []):
            print(f"  between-point miss of {key[0]} at {key[1]}: {row['related_pin']} {row['table']} at "
                  f"{row['slew_s']:.4g} s, {row['load_f']:.4g} F, table {row['table_s']:.4g} s against "
                  f"{row['spice_s']:.4g} s, {row['miss_s'] / row['bound_s']:.2f} times the bound",
                  file=sys.stderr)
    return failures, index_misses


# assembly

def assemble(cell, corner_name, probe, slews, loads, store, fo4):
    """The characterisation record of one cell at one corner, in SI units."""
    corner = corner_table.by_name(corner_name)
    info = function.spec(cell)
    arcs = []
    capacitances = {}
    step_checks = []
    for arc in function.arcs(cell):
        three_state = arc.timing_type != "combinational"
        edges = (function.input_edge(arc),) if three_state else ("rise", "fall")
        by_edge = {"rise": [], "fall": []}
        for edge in edges:
            results = store[(cell, corner_name, arc.related_pin, edge)]
            if "step_check" in results:
                step_checks.append({"pin": arc.related_pin, "edge": edge, **results["step_check"]})
            for side in arc.side_states:
                out_edge = results[(side, slews[0], loads[0])]["out_edge"]
                by_edge[out_edge].append(
                    [[results[(side, slew, load)] for load in loads] for slew in slews])
            charges = [abs(results[(side, _middle(slews), _middle(loads))]["charge"])
                       for side in arc.side_states]
            capacitances.setdefault(arc.related_pin, {})[edge] = float(np.mean(charges)) / corner.vdd
        record = {"related_pin": arc.related_pin, "pin": arc.pin, "timing_sense": arc.timing_sense,
                  "timing_type": arc.timing_type, "when": None}
        for out_edge, grids in by_edge.items():
            if not grids:
                continue
            delays, transitions = measure.slowest_pair(
                [[[point["delay"] for point in row] for row in grid] for grid in grids],
                [[[point["transition"] for point in row] for row in grid] for grid in grids])
            record[f"cell_{out_edge}_s"] = delays.tolist()

            # a disable arc has a delay alone; its transition is the pull's, not the cell's
            if arc.timing_type == "three_state_disable":
                continue
            record[f"{out_edge}_transition_s"] = transitions.tolist()
            record[f"{out_edge}_energy_j"] = np.mean(
                [[[point["energy"] for point in row] for row in grid] for grid in grids], axis=0).tolist()
        arcs.append(record)
    pins = {pin: {"direction": "input", "rise_capacitance_f": capacitances[pin]["rise"],
                  "fall_capacitance_f": capacitances[pin]["fall"]} for pin in info["inputs"]}

    # A three-state output's capacitance stays in the record and out of the library:
    # OpenSTA adds a driver pin's capacitance to its own net, while the tables, as signoff
    # reads them, already hold it inside the cell, so it would count twice.
    off = {"pin": info["output"], **probe["output_capacitance_f"]} if "output_capacitance_f" in probe else None
    return {
        "generator": "warmvt characterise (warmvt/cells/nominal.py)",
        "cell": kit.full_name(cell),
        "corner": {"name": corner.name, "process": corner.process, "vdd": corner.vdd,
                   "temp": corner.temp, "fbbp": corner.fbbp, "fbbn": corner.fbbn, "vpb": corner.vpb,
                   "vnb": corner.vnb, "vdd_nominal": corner.vdd_nominal,
                   "extrapolated": corner.extrapolated, "unlike_kit": corner.unlike_kit},
        "area_um2": kit.area(cell),
        "function": {"output": info["output"], "function": info["function"],
                     "three_state": info.get("three_state")},
        "index": {"slew_s": [float(value) for value in slews], "load_f": [float(value) for value in loads]},
        "max_transition_s": float(slews[-1]),
        "max_capacitance_f": float(max_capacitance(
            loads, [arc[key] for arc in arcs for key in ("rise_transition_s", "fall_transition_s")
                    if key in arc], slews[-1])),
        "pins": pins,
        "arcs": arcs,
        "leakage": probe["leakage"],
        "fo4": fo4,
        "slowest_s": probe["slowest_s"],
        "step_checks": step_checks,
        **({"driver_off_capacitance_f": off} if off else {}),
    }


def max_capacitance(loads, tables, max_transition):
    """Least load at which any row of any transition table reaches max_transition.

    The look-up is linear in load between index points, so the crossing found on each
    slew row is where OpenSTA sees it. It is lowered by one part in a million so that
    the printed figures stay on the safe side.
    """
    least = loads[-1]
    for table in tables:
        for row in table:
            for index, value in enumerate(row):
                if value < max_transition:
                    continue
                if index == 0:
                    raise CharacterisationError(
                        f"transition {value:.4g} s at the first load already exceeds {max_transition:.4g} s")
                low, high = row[index - 1], value
                share = (max_transition - low) / (high - low)
                least = min(least, loads[index - 1] + share * (loads[index] - loads[index - 1]))
                break
    return least * (1 - 1e-6)


# characterise

def characterise(cells, corner_names, out=CHAR / "ci", kept=None, left_out=frozenset()):
    """Probe, run and refine every cell at every corner; returns (records, failures).

    Records go to out/CORNER/CELL.json. kept maps a corner to the records of the
    library's other cells, which set its index together with the cells made here.
    left_out holds the (cell, corner) pairs that no library takes, which are refined
    to REFINE_LIMIT alone.
    """
    started = time.time()
    failures = []
    DECK_LOADS.clear()
    print(f"characterise: {len(cells)} cells at {len(corner_names)} corners", file=sys.stderr)

    # corner FO4
    fo4_list, failed = runner.run(corner_probe, corner_names, "fo4")
    failures += [("fo4", corner, message) for corner, message in failed]
    fo4 = {corner: value for corner, value in zip(corner_names, fo4_list) if value}

    # cell probes
    tasks = [(cell, corner, fo4[corner]) for corner in corner_names if corner in fo4 for cell in cells]
    probe_list, failed = runner.run(cell_probe, tasks, "probe")
    failures += [("probe", f"{task[0]}/{task[1]}", message) for task, message in failed]
    probes = {(task[0], task[1]): probe for task, probe in zip(tasks, probe_list) if probe}

    # library index per corner
    grids, failed = library_index(probes, fo4, kept)
    failures += failed

    # static body currents at zero bias, judged at forward bias before any grid is run
    zero_states, failed = zero_bias_states(grids, probes)
    failures += failed
    grids = {key: grid for key, grid in grids.items() if key in zero_states or not body.biased(
        corner_table.by_name(key[1]))}

    # base grid with its between-point checks, then refinement rounds
    store, broken = {}, set()
    failed, index_misses = refine_rounds(grids, probes, store, broken, left_out)
    failures += failed

    # body currents, and the forward-bias gate
    bodies, failed = body_currents({key: grids[key] for key in grids if key not in broken}, probes, zero_states)
    failures += failed
    broken |= {key for key in grids if key not in bodies}

    # records
    records = {}
    for key, (slews, loads) in grids.items():
        if key in broken:
            continue
        cell, corner_name = key
        record = assemble(cell, corner_name, probes[key], slews, loads, store, fo4[corner_name])
        record["body_current"] = bodies[key]
        record["index_misses"] = index_misses.get(key, [])
        path = Path(out) / corner_name / f"{kit.full_name(cell)}.json"
        write_record(path, record)
        records[key] = path
    print(f"characterise: {len(records)} records, {len(failures)} failures, "
          f"{time.time() - started:.0f} s", file=sys.stderr)
    return records, failures


# body currents

def _judged(key, figures_and_refusals, failures):
    """The figures of one cell and corner, or None once its error or refusals join failures."""
    cell, corner_name = key
    try:
        figures, refusals = figures_and_refusals()
    except body.BodyError as error:
        failures.append(("body", f"{cell}/{corner_name}", str(error)))
        return None
    failures += [("forward bias", f"{cell}/{corner_name}", message) for message in refusals]
    return None if refusals else figures


def zero_bias_states(grids, probes):
    """Op points at zero bias of each cell at a biased corner; those the static limit refuses fail."""
    keys = [key for key in grids if body.biased(corner_table.by_name(key[1]))]
    found, failed = runner.run(body.static_task, keys, "body-static")
    failures = [("body", f"{key[0]}/{key[1]}", message) for key, message in failed]
    states = {}
    for key, zero in zip(keys, found):
        if zero is None:
            continue
        corner = corner_table.by_name(key[1])
        judged = _judged(key, lambda: (zero, body.judge_static(kit.full_name(key[0]), corner,
                                                               probes[key]["leakage"], zero)), failures)
        if judged is not None:
            states[key] = judged
    return states, failures


def body_currents(grids, probes, zero_states):
    """Body currents of each cell at the middle of its final grid, judged at forward bias.

    Returns ({(cell, corner): body_current part of the record}, failures). A biased corner
    is run again at zero bias, its op points given in zero_states, and a cell that the
    gate refuses fails at its corner.
    """
    work = []
    for (cell, corner_name), (slews, loads) in grids.items():
        point = body.middle_point(slews, loads)
        kinds = ("bias", "zero") if body.biased(corner_table.by_name(corner_name)) else ("bias",)
        for kind in kinds:
            work += [((cell, corner_name), kind, session)
                     for session in sessions(cell, corner_name, probes[(cell, corner_name)], [point], body=kind)]
    results, failed = runner.run(run_session, [session for _, _, session in work], "body")
    failures = [("body", f"{session.cell}/{session.corner}", message) for session, message in failed]
    broken = {(session.cell, session.corner) for session, _ in failed}

    bodies = {}
    for key in grids:
        if key in broken:
            continue
        corner = corner_table.by_name(key[1])
        runs = {kind: [(session, result) for (owner, kind_now, session), result in zip(work, results)
                       if owner == key and kind_now == kind] for kind in ("bias", "zero")}

        def assembled():
            figures = body.assemble(corner, probes[key]["leakage"], runs["bias"],
                                    zero_states.get(key), runs["zero"] if key in zero_states else None)
            return figures, body.judge(kit.full_name(key[0]), corner, figures)

        judged = _judged(key, assembled, failures)
        if judged is not None:
            bodies[key] = judged
    return bodies, failures


# records

def write_record(path, record):
    """Write a record through a temporary file, so that no reader sees half of it."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps(record, indent=1))
    os.replace(temporary, path)


def record_folder(library):
    """Records of one library: build/lib/ci/nearvt.lib and nearvt.moments.lib are written from build/char/ci/nearvt."""
    library = Path(library)
    corner = library.name[:-len(".moments.lib")] if library.name.endswith(".moments.lib") else library.stem
    return record_root(library.parent) / corner


def record_root(folder):
    """Records of a library folder, one record folder for each library folder.

    A folder directly under build/lib keeps its name (build/lib/ci is written from
    build/char/ci). Any other is named by its whole path, relative to build/lib inside
    the project and absolute outside it, percent-encoded into one folder name, so two
    library folders never share their records (build/other/ci is written from
    build/char/%2E%2E%2Fother%2Fci). Leading dots are encoded too, so that no record
    folder is hidden or names build/char itself.
    """
    from urllib.parse import quote

    folder = Path(folder).resolve()
    project = Path.cwd().resolve()
    if folder.is_relative_to(project):
        key = os.path.relpath(folder, Path("build/lib").resolve())
    else:
        key = str(folder)
    name = quote(key, safe="")
    dots = len(name) - len(name.lstrip("."))
    return CHAR / ("%2E" * dots + name[dots:])

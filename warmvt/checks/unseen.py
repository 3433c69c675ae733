"""Unseen-point gate"""

import json
import sys
import zlib
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, options, pending, runner
from warmvt.cells import function, grid, nominal
from warmvt.cells.arc import DISABLE_SHARE, Session, run_session
from warmvt.cells.probe import PULL_SHARE, pin_drive
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read
from warmvt.report import histograms, provenance

POINTS = 8
SEED = 20261220
LIMIT_PCT = grid.ARC_ERROR_PCT  # the specification's arc_error_pct
LIMIT_S = grid.ARC_ERROR_S      # and arc_error_ps, whichever is larger
REPORT = Path("reports/unseen.md")
PICTURES = Path("build/report/unseen")
RESULT = Path("build/checks/unseen.json")
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")
DISABLE = "three_state_disable"


class UnseenError(RuntimeError):
    pass


def draw(slews, loads, name, count=POINTS, seed=SEED):
    """Fixed-seed points strictly inside grid cells, the last interval of each axis included."""
    if len(slews) < 2 or len(loads) < 2:
        raise UnseenError(f"{name}: a grid needs two points on each axis")
    rng = np.random.default_rng([seed, zlib.crc32(name.encode())])
    last_i, last_j = len(slews) - 2, len(loads) - 2
    cells = [(last_i, int(rng.integers(0, last_j + 1))), (int(rng.integers(0, last_i + 1)), last_j)]
    while len(cells) < count:
        cells.append((int(rng.integers(0, last_i + 1)), int(rng.integers(0, last_j + 1))))
    points = []
    for i, j in cells:
        x, y = rng.uniform(0.1, 0.9, size=2)
        slew = slews[i] + x * (slews[i + 1] - slews[i])
        load = loads[j] + y * (loads[j + 1] - loads[j])
        points.append((float(slew), float(load)))
    return points


def error(table_value, spice_value, limit_pct=LIMIT_PCT, limit_s=LIMIT_S):
    """(relative error, passes) against the larger of the two bounds."""
    if not np.isfinite(table_value) or not np.isfinite(spice_value):
        raise UnseenError(f"non-finite value: table {table_value}, ngspice {spice_value}")
    miss = abs(table_value - spice_value)
    bound = max(limit_pct / 100 * abs(spice_value), limit_s)
    relative = miss / abs(spice_value) if spice_value else float("inf")
    return float(relative), bool(miss <= bound)


def worst(rows):
    """The row with the largest miss measured against its own bound."""
    if not rows:
        raise UnseenError("no point was compared")
    return max(rows, key=lambda row: row["miss_s"] / row["bound_s"])


def _library_points(library, header):
    """Per cell and timing group: the grid of its tables, in seconds and farads."""
    time_scale, cap_scale = header.time, header.capacitance
    result = []
    for name, cell in library.cells.items():
        for pin in cell.pins.values():
            for timing in pin.timing:
                if timing.timing_type not in TIMING_TYPES:
                    raise UnseenError(f"{name}: timing type {timing.timing_type} is not handled yet")
                table = timing.tables.get("cell_rise") or timing.tables.get("cell_fall")
                if table is None:
                    raise UnseenError(f"{name} {timing.related_pin}: no delay table")
                slews = [value * time_scale for value in table.index_1]
                loads = [value * cap_scale for value in table.index_2]
                result.append((name, pin.name, timing, slews, loads))
    return result


def simulate(task):
    """Direct ngspice at the drawn points of one cell, corner, arc and input edge."""
    cell, corner_name, pin, edge, points, slowest, timing_type, pulls = task
    arc = next(arc for arc in function.arcs(cell) if arc.related_pin == pin
               and arc.timing_type == timing_type)
    session = Session(cell, corner_name, pin, edge, arc.side_states, slowest, list(points),
                      timing_type=timing_type, pulls=tuple(pulls))
    results = run_session(session)
    out = {}
    for slew, load in points:
        edges = {}
        for side in arc.side_states:
            point = results[(side, slew, load)]
            edges.setdefault(point["out_edge"], []).append(point)
        # the transition is that of the state whose delay is the slowest, as the tables pair them
        out[(slew, load)] = {edge_name: {key: slowest_run(group)[key] for key in ("delay", "transition")}
                             for edge_name, group in edges.items()}
    return out


def slowest_run(measured):
    """Figures of the run (side state or input edge) whose delay is the slowest, as the tables pair them."""
    if not measured:
        raise UnseenError("no simulated edge to pick from")
    return max(measured, key=lambda figures: figures["delay"])


def input_edges(cell, pin, timing_type):
    """Input edges of an arc: both for a combinational one, else the one that switches it."""
    if timing_type == "combinational":
        return ("rise", "fall")
    arc = next(arc for arc in function.arcs(cell) if arc.related_pin == pin and arc.timing_type == timing_type)
    return (function.input_edge(arc),)


def pulls(cell, corner_name):
    """(pull-up, pull-down) resistance of a disable run, found as the characteriser's probe finds it.

    The pull draws PULL_SHARE of the on-current of the last combinational arc's
    driver, measured in that arc's first side state. The records do not keep the
    resistances, so they are measured again with the characteriser's own probe.
    """
    corner = corner_table.by_name(corner_name)
    arcs = [arc for arc in function.arcs(cell) if arc.timing_type == "combinational"]
    if not arcs:
        raise UnseenError(f"{cell}: no combinational arc to set the disable pull")
    _, drives = pin_drive(cell, corner, arcs[-1].related_pin, arcs[-1].side_states[0], runner.folder())
    return (corner.vdd / (PULL_SHARE * drives["fall"]),
            corner.vdd / (PULL_SHARE * drives["rise"]))


def _pulls_task(task):
    return pulls(*task)


def _slowest(cell, library):
    record = nominal.record_folder(library) / f"{kit.full_name(cell)}.json"
    if not record.is_file():
        raise UnseenError(f"{record}: no characterisation record for the window scale")
    try:
        slowest = float(json.loads(record.read_text())["slowest_s"])
    except (json.JSONDecodeError, KeyError, TypeError, ValueError) as error:
        raise UnseenError(f"{record}: no slowest_s for the window scale ({error!r})") from None
    if not slowest > 0:
        raise UnseenError(f"{record}: slowest_s {slowest!r} is not a positive time")
    return slowest


def survey(path):
    """A library's corner, header and tables, with each cell's window scale from its record."""
    path = Path(path)
    library = read.read(path)
    header = liberty_header.from_group(library.group, path.name)
    corner_name = library.attributes.get("default_operating_conditions", "").strip('"')
    corner_table.by_name(corner_name)
    found = _library_points(library, header)
    slowest = {kit.short_name(name): _slowest(kit.short_name(name), path) for name, *_ in found}
    return corner_name, header, found, slowest


def check_library(path, notes=None, surveyed=None):
    """Every timing table of one library at its drawn points; returns result rows.

    A disable arc's transitions are the writer's scalar 0 and no measurement, so they
    are not compared; where notes is a list, each is named in it. surveyed is the
    library's survey where it was read already.
    """
    corner_name, header, found, slowest = surveyed or survey(path)

    # find the disable pulls of three-state cells
    disabled = sorted({kit.short_name(name) for name, _, timing, _, _ in found
                       if timing.timing_type == DISABLE})
    resistances, failures = runner.run(_pulls_task, [(cell, corner_name) for cell in disabled],
                                       f"unseen-pulls-{corner_name}") if disabled else ([], [])
    if failures:
        raise UnseenError(f"{corner_name}: the disable pull of {failures[0][0][0]} was not found: "
                          + failures[0][1].splitlines()[0])
    resistances = dict(zip(disabled, resistances))

    # simulate each arc at its drawn points
    tasks, tables = [], []
    for name, pin, timing, slews, loads in found:
        cell = kit.short_name(name)
        label = f"{name}/{timing.related_pin}/{pin}/{corner_name}"
        if timing.timing_type != "combinational":
            label += f"/{timing.timing_type}"
        points = draw(slews, loads, label)
        edges = input_edges(cell, timing.related_pin, timing.timing_type)
        for edge in edges:
            tasks.append((cell, corner_name, timing.related_pin, edge, points, slowest[cell],
                          timing.timing_type, resistances.get(cell, ()) if timing.timing_type == DISABLE else ()))
        tables.append((name, pin, timing, points, edges))
    results, failures = runner.run(simulate, tasks, f"unseen-{corner_name}")
    if failures:
        raise UnseenError(f"{corner_name}: {len(failures)} ngspice sessions failed: "
                          + failures[0][1].splitlines()[0])
    by_task = {(task[0], task[2], task[6], task[3]): result for task, result in zip(tasks, results)}

    # compare every table at its points
    rows = []
    time_scale = header.time
    for name, pin, timing, points, edges in tables:
        cell = kit.short_name(name)
        for table_name, (kind, out_edge) in TABLES.items():
            table = timing.tables.get(table_name)
            if table is None:
                continue
            if timing.timing_type == DISABLE and kind == "transition":
                if notes is not None:
                    notes.append(f"{corner_name} {kit.short_name(name)} {timing.related_pin} {DISABLE} "
                                 f"{table_name}")
                continue
            for slew, load in points:
                runs = [by_task[(cell, timing.related_pin, timing.timing_type, edge)] for edge in edges]
                measured = [run[(slew, load)].get(out_edge) for run in runs]
                if not any(measured):
                    raise UnseenError(f"{name} {table_name}: no simulated {out_edge} edge")
                spice_value = slowest_run([value for value in measured if value])[kind]
                table_value = table.lookup(slew / time_scale,
                                           load / header.capacitance) * time_scale
                rows.append(compared_row(corner_name, name, timing, table_name, slew, load, table_value,
                                         spice_value))
    return rows


def compared_row(corner_name, cell, timing, table_name, slew, load, table_value, spice_value):
    """A report row of one table at one point, against the bound."""
    relative, passed = error(table_value, spice_value)
    return {"corner": corner_name, "cell": cell, "related_pin": timing.related_pin,
            "timing_type": timing.timing_type, "table": table_name, "slew_s": slew, "load_f": load,
            "table_s": table_value, "spice_s": spice_value, "miss_s": abs(table_value - spice_value),
            "bound_s": grid.bound(spice_value), "error_pct": float(100 * relative), "pass": bool(passed)}


def summary(rows):
    lines = ["| corner | cell | table | worst error (%) | table | ngspice | at slew, load | result |",
             "|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        label = kit.short_name(row["cell"])
        if row.get("timing_type", "combinational") != "combinational":
            label += f" {row['related_pin']} {row['timing_type'].split('_')[-1]}"
        groups.setdefault((row["corner"], label, row["table"]), []).append(row)
    for (corner, label, table), group in groups.items():
        row = worst(group)
        lines.append(
            f"| {corner_table.label(corner)} | {label} | {table} | {row['error_pct']:.2f} | "
            f"{row['table_s'] * 1e9:.6g} ns | {row['spice_s'] * 1e9:.6g} ns | "
            f"{row['slew_s'] * 1e9:.4g} ns, {row['load_f'] * 1e15:.4g} fF | "
            f"{'pass' if all(item['pass'] for item in group) else 'FAIL'} |")
    return lines


def main(argv=None):
    parser = options.Parser(prog="warmvt unseen")
    parser.add_argument("libraries", nargs="*")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.libraries] or pending.libraries()
    if not paths:
        print("unseen: no library to check", file=sys.stderr)
        return 1

    # read every library and its records before the first run
    surveys = [survey(path) for path in paths]
    rows, notes = [], []
    for path, surveyed in zip(paths, surveys):
        print(f"unseen: {path}", file=sys.stderr, flush=True)
        rows += check_library(path, notes, surveyed)
    for note in notes:
        print(f"unseen: not compared, the writer's constant 0: {note}", file=sys.stderr)
    lines = summary(rows)
    print("\n".join(lines))
    misses = [row for row in rows if not row["pass"]]
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(rows, indent=1))
    spread = histograms.draw(rows, PICTURES)
    corner_lines = ["| corner | median error (%) | worst error (%) | histogram |", "|---|---|---|---|"]
    corner_lines += [f"| {corner_table.label(corner)} | {median:.2f} | {largest:.2f} | {path} |"
                     for corner, (median, largest, path) in spread.items()]
    target = provenance.destination(args.report, not misses)
    provenance.write(
        target, "python -m warmvt unseen",
        "\n# Unseen points\n\n"
        "The libraries under build/lib/ci are read back. Each table is compared with direct "
        f"ngspice at {POINTS} fixed-seed points strictly inside its grid cells, the last interval "
        f"of each axis included. The bound is {LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps, whichever "
        "is larger. The histograms are written under build/report and are not committed. A corner "
        f"beyond the models' temperature range of {corner_table.MODEL_TEMP_RANGE[0]:g} C to "
        f"{corner_table.MODEL_TEMP_RANGE[1]:g} C is marked as extrapolation.\n\n"
        "The three-state arcs of ebufn_4 are run as the characteriser runs them, the enable arc from "
        "an output held at the other rail and the disable arc against the same pull. A disable arc's "
        f"delay runs until the output has moved {100 * DISABLE_SHARE:g} % of vdd, and its "
        "transitions are the writer's scalar 0, which is no measurement and is not compared "
        f"({len(notes)} tables).\n\n"
        + "\n".join(corner_lines) + "\n\n"
        + "\n".join(lines) + f"\n\n{len(rows)} comparisons, {len(misses)} misses.\n")
    for row in misses:
        print(f"unseen: MISS {row['corner']} {row['cell']} {row['table']} {row['error_pct']:.2f} %",
              file=sys.stderr)
    if Path(target) != Path(args.report):
        print(f"unseen: wrote {target}, since the check failed; {args.report} is kept as it was", file=sys.stderr)
    return 1 if misses else 0

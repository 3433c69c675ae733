"""Unseen-point gate"""

import argparse
import json
import sys
import zlib
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, pending, runner
from warmvt.cells import function, nominal
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read
from warmvt.report import histograms, provenance

POINTS = 8
SEED = 20261220
LIMIT_PCT = 5.0                # the specification's arc_error_pct
LIMIT_S = 2e-12                # and arc_error_ps, whichever is larger
REPORT = Path("reports/unseen.md")
PICTURES = Path("build/report/unseen")
RESULT = Path("build/checks/unseen.json")
TABLES = {"cell_rise": ("delay", "rise"), "cell_fall": ("delay", "fall"),
          "rise_transition": ("transition", "rise"), "fall_transition": ("transition", "fall")}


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
    """Per cell and related pin: the grid of its tables, in seconds and farads."""
    time_scale, cap_scale = header.time, header.capacitance
    result = []
    for name, cell in library.cells.items():
        for pin in cell.pins.values():
            for timing in pin.timing:
                if timing.timing_type != "combinational":
                    raise UnseenError(f"{name}: timing type {timing.timing_type} is not handled yet")
                table = timing.tables.get("cell_rise") or timing.tables.get("cell_fall")
                if table is None:
                    raise UnseenError(f"{name} {timing.related_pin}: no delay table")
                slews = [value * time_scale for value in table.index_1]
                loads = [value * cap_scale for value in table.index_2]
                result.append((name, pin.name, timing, slews, loads))
    return result


def simulate(task):
    """Direct ngspice at the drawn points of one cell, corner, related pin and input edge."""
    cell, corner_name, pin, edge, points, slowest = task
    arc = next(arc for arc in function.arcs(cell) if arc.related_pin == pin
               and arc.timing_type == "combinational")
    session = nominal.Session(cell, corner_name, pin, edge, arc.side_states, slowest, list(points))
    results = nominal.run_session(session)
    out = {}
    for slew, load in points:
        edges = {}
        for side in arc.side_states:
            point = results[(side, slew, load)]
            edges.setdefault(point["out_edge"], []).append(point)
        out[(slew, load)] = {edge_name: {"delay": max(p["delay"] for p in group),
                                         "transition": max(p["transition"] for p in group)}
                             for edge_name, group in edges.items()}
    return out


def _slowest(cell, library):
    record = nominal.record_folder(library) / f"{kit.full_name(cell)}.json"
    if not record.is_file():
        raise UnseenError(f"{record}: no characterisation record for the window scale")
    return json.loads(record.read_text())["slowest_s"]


def check_library(path):
    """Every timing table of one library at its drawn points; returns result rows."""
    path = Path(path)
    library = read.read(path)
    header = liberty_header.from_group(library.group, path.name)
    corner_name = library.attributes.get("default_operating_conditions", "").strip('"')
    corner_table.by_name(corner_name)
    tasks, tables = [], []
    for name, pin, timing, slews, loads in _library_points(library, header):
        cell = kit.short_name(name)
        points = draw(slews, loads, f"{name}/{timing.related_pin}/{pin}/{corner_name}")
        for edge in ("rise", "fall"):
            tasks.append((cell, corner_name, timing.related_pin, edge, points, _slowest(cell, path)))
        tables.append((name, pin, timing, points))
    results, failures = runner.run(simulate, tasks, f"unseen-{corner_name}")
    if failures:
        raise UnseenError(f"{corner_name}: {len(failures)} ngspice sessions failed: "
                          + failures[0][1].splitlines()[0])
    by_task = {(task[0], task[2], task[3]): result for task, result in zip(tasks, results)}
    rows = []
    time_scale = header.time
    for name, pin, timing, points in tables:
        cell = kit.short_name(name)
        for table_name, (kind, out_edge) in TABLES.items():
            table = timing.tables.get(table_name)
            if table is None:
                continue
            for slew, load in points:
                measured = [by_task[(cell, timing.related_pin, edge)][(slew, load)].get(out_edge)
                            for edge in ("rise", "fall")]
                measured = [value[kind] for value in measured if value]
                if not measured:
                    raise UnseenError(f"{name} {table_name}: no simulated {out_edge} edge")
                spice_value = max(measured)
                table_value = table.lookup(slew / time_scale,
                                           load / header.capacitance) * time_scale
                relative, passed = error(table_value, spice_value)
                rows.append({"corner": corner_name, "cell": name, "related_pin": timing.related_pin,
                             "table": table_name, "slew_s": slew, "load_f": load,
                             "table_s": table_value, "spice_s": spice_value,
                             "miss_s": abs(table_value - spice_value),
                             "bound_s": max(LIMIT_PCT / 100 * abs(spice_value), LIMIT_S),
                             "error_pct": float(100 * relative), "pass": bool(passed)})
    return rows


def summary(rows):
    lines = ["| corner | cell | table | worst error (%) | table | ngspice | at slew, load | result |",
             "|---|---|---|---|---|---|---|---|"]
    groups = {}
    for row in rows:
        groups.setdefault((row["corner"], row["cell"], row["table"]), []).append(row)
    for (corner, cell, table), group in groups.items():
        row = worst(group)
        lines.append(
            f"| {corner} | {kit.short_name(cell)} | {table} | {row['error_pct']:.2f} | "
            f"{row['table_s'] * 1e9:.6g} ns | {row['spice_s'] * 1e9:.6g} ns | "
            f"{row['slew_s'] * 1e9:.4g} ns, {row['load_f'] * 1e15:.4g} fF | "
            f"{'pass' if all(item['pass'] for item in group) else 'FAIL'} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="warmvt unseen")
    parser.add_argument("libraries", nargs="*")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.libraries] or pending.libraries()
    if not paths:
        print("unseen: no library to check", file=sys.stderr)
        return 1
    rows = []
    for path in paths:
        print(f"unseen: {path}", file=sys.stderr, flush=True)
        rows += check_library(path)
    lines = summary(rows)
    print("\n".join(lines))
    misses = [row for row in rows if not row["pass"]]
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(rows, indent=1))
    spread = histograms.draw(rows, PICTURES)
    corner_lines = ["| corner | median error (%) | worst error (%) | histogram |", "|---|---|---|---|"]
    corner_lines += [f"| {corner} | {median:.2f} | {largest:.2f} | {path} |"
                     for corner, (median, largest, path) in spread.items()]
    provenance.write(
        args.report, "python -m warmvt unseen",
        "\n# Unseen points\n\n"
        "The libraries under build/lib/ci are read back. Each table is compared with direct "
        f"ngspice at {POINTS} fixed-seed points strictly inside its grid cells, the last interval "
        f"of each axis included. The bound is {LIMIT_PCT:g} % or {LIMIT_S * 1e12:g} ps, whichever "
        "is larger. The histograms are written under build/report and are not committed.\n\n"
        + "\n".join(corner_lines) + "\n\n"
        + "\n".join(lines) + f"\n\n{len(rows)} comparisons, {len(misses)} misses.\n")
    for row in misses:
        print(f"unseen: MISS {row['corner']} {row['cell']} {row['table']} {row['error_pct']:.2f} %",
              file=sys.stderr)
    return 1 if misses else 0

"""Reported points between grid values"""

import json
import sys
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import kit, options, pending, runner
from warmvt.checks import unseen
from warmvt.report import provenance

REPORT = Path("reports/between.md")
RESULT = Path("build/checks/between.json")

# Points where a delay table was seen to miss between grid values: corner, cell,
# related pin, table, slew and load. Each is judged in every run against direct ngspice.
REPORTED = (
    ("hotidle", "clkinv_8", "A", "cell_rise", 23.95e-6, 14.07e-15),
    ("hotidle", "clkinv_8", "A", "cell_rise", 18.19e-6, 7.66e-15),
    ("hotidle", "clkinv_8", "A", "cell_rise", 11.93e-6, 1.47e-15),
)


class BetweenError(RuntimeError):
    pass


def key(row):
    """The row of signoff/pending that lists a miss at a reported point."""
    return f"own:between:{row['cell']}/{row['related_pin']}/{row['table']}/{row['corner']}"


def tasks(surveys, listed):
    """One ngspice task a point and input edge; fails where a point cannot be judged.

    Each point has a session of its own, so that its figure does not hang on the
    time step of the points run before it in the same session.
    """
    found = {}
    for corner_name, header, groups, slowest in surveys:
        for name, pin, timing, slews, loads in groups:
            if timing.timing_type == "combinational":
                arc = (corner_name, kit.short_name(name), timing.related_pin)
                found[arc] = (name, timing, slews, loads, slowest)
    work, points = [], []
    for corner_name, cell, related_pin, table, slew, load in listed:
        if corner_name not in {survey[0] for survey in surveys}:
            raise BetweenError(f"no library of {corner_name} is checked, so its reported point of {cell} "
                               f"{related_pin} at {slew:.4g} s, {load:.4g} F cannot be judged")
        if (corner_name, cell, related_pin) not in found:
            raise BetweenError(f"{corner_name}: the library has no {cell} {related_pin} arc for the reported "
                               f"point at {slew:.4g} s, {load:.4g} F")
        name, timing, slews, loads, slowest = found[(corner_name, cell, related_pin)]
        if table not in unseen.TABLES or timing.tables.get(table) is None:
            raise BetweenError(f"{corner_name}: {cell} {related_pin} has no {table} table")
        if not (slews[0] < slew < slews[-1] and loads[0] < load < loads[-1]):
            raise BetweenError(f"{corner_name}: the reported point of {cell} {related_pin} at {slew:.4g} s, "
                               f"{load:.4g} F lies outside the grid")
        for edge in unseen.input_edges(cell, related_pin, "combinational"):
            work.append((cell, corner_name, related_pin, edge, [(slew, load)], slowest[cell], "combinational", ()))
        points.append((corner_name, name, timing, table, slew, load))
    return work, points


def judge(surveys, results_by_task, points):
    """A row for each reported point: the table against ngspice, with the bound."""
    headers = {survey[0]: survey[1] for survey in surveys}
    rows = []
    for corner_name, name, timing, table, slew, load in points:
        kind, out_edge = unseen.TABLES[table]
        cell = kit.short_name(name)
        runs = [results_by_task[(cell, corner_name, timing.related_pin, edge, (slew, load))]
                for edge in unseen.input_edges(cell, timing.related_pin, "combinational")]
        measured = [run[(slew, load)].get(out_edge) for run in runs]
        if not any(measured):
            raise BetweenError(f"{corner_name} {name} {table}: no simulated {out_edge} edge")
        spice_value = unseen.slowest_run([value for value in measured if value])[kind]
        header = headers[corner_name]
        table_value = timing.tables[table].lookup(slew / header.time, load / header.capacitance) * header.time
        rows.append(unseen.compared_row(corner_name, name, timing, table, slew, load, table_value, spice_value))
    return rows


def check(paths, listed=None):
    """Rows of every reported point, or of those listed, in the given libraries, read before the first run."""
    listed = REPORTED if listed is None else listed
    surveys = [unseen.survey(path) for path in paths]
    work, points = tasks(surveys, listed)
    results, failures = runner.run(unseen.simulate, work, "between")
    if failures:
        raise BetweenError(f"{len(failures)} ngspice sessions failed: {failures[0][1].splitlines()[0]}")
    by_task = {(*task[:4], task[4][0]): result for task, result in zip(work, results)}
    return judge(surveys, by_task, points)


def lines(rows):
    table = ["| corner | cell | table | slew, load | table | ngspice | error (%) | bound (ns) | result |",
             "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        result = "pass" if row["pass"] else ("listed miss" if row.get("listed") else "FAIL")
        table.append(f"| {corner_table.label(row['corner'])} | {kit.short_name(row['cell'])} "
                     f"{row['related_pin']} | {row['table']} | {row['slew_s'] * 1e9:.4g} ns, "
                     f"{row['load_f'] * 1e15:.4g} fF | {row['table_s'] * 1e9:.6g} ns | "
                     f"{row['spice_s'] * 1e9:.6g} ns | {row['error_pct']:.2f} | {row['bound_s'] * 1e9:.4g} | "
                     f"{result} |")
    return table


def main(argv=None):
    parser = options.Parser(prog="warmvt between")
    parser.add_argument("libraries", nargs="*")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    paths = [Path(path) for path in args.libraries] or pending.libraries()
    rows = check(paths)

    # a miss stands only where its row lists it
    unlisted = []
    for row in rows:
        if not row["pass"]:
            row["listed"] = pending.covers(key(row)) is not None
            if not row["listed"]:
                unlisted.append(row)
    table = lines(rows)
    print("\n".join(table))
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps(rows, indent=1))
    target = provenance.destination(args.report, not unlisted)
    provenance.write(
        target, "python -m warmvt between",
        "\n# Reported points between grid values\n\n"
        "Each point is one where a delay table was seen to miss between grid values. The table is "
        "read from the library of build/lib/ci at its corner and compared with direct ngspice, run "
        "as the unseen-point gate runs it. The bound is "
        f"{unseen.LIMIT_PCT:g} % or {unseen.LIMIT_S * 1e12:g} ps, whichever is larger. A miss that "
        "signoff/pending lists under own:between is shown as a listed miss.\n\n" + "\n".join(table) + "\n")
    for row in rows:
        if not row["pass"]:
            print(f"between: MISS {key(row)} {row['error_pct']:.2f} %"
                  + (", listed" if row["listed"] else ", with no row in signoff/pending"), file=sys.stderr)
    if Path(target) != Path(args.report):
        print(f"between: wrote {target}, since the check failed; {args.report} is kept as it was", file=sys.stderr)
    return 1 if unlisted else 0

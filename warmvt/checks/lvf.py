"""LVF read-back check"""

import json
import math
import shutil
import sys
import tempfile
import time
from dataclasses import dataclass, field
from pathlib import Path

from scipy import stats

from warmvt import corners as corner_table
from warmvt import kit, options, runner
from warmvt.cells import arc, extract, function, montecarlo, nominal
from warmvt.checks import readback
from warmvt.device import mismatch
from warmvt.liberty import write
from warmvt.report import provenance
from warmvt.spice import deck

COMMAND = "python -m warmvt lvf"
REPORT = Path("reports/lvf.md")
FOLDER = Path("build/lib/ci")
BOUND = 0.01                   # share of the rerun's value
QUANTILE = 3.0                 # OpenSTA's sta_pocv_quantile, which the libraries are made for
SMALL_RATIO = 1.05             # below it the report states how far a swap of early and late moves a sigma
ON_GRID = 1e-6                 # the library prints its index to seven digits
EDGES = ("rise", "fall")
KINDS = ("delay", "transition")
FIGURES = ("late", "early", "mean_shift", "std_dev", "skewness")
SIGMA_FIGURES = ("late", "early")
FIGURE_NAMES = {"late": "late sigma", "early": "early sigma", "mean_shift": "mean shift", "std_dev": "std dev",
                "skewness": "skewness"}
CODE = (Path(__file__), *montecarlo.CODE)


class LvfError(ValueError):
    pass


@dataclass
class Plan:
    """The chosen point of one corner, its record entries and the libraries' values there."""
    corner: str
    cell: str                  # full name
    pin: str
    timing_type: str
    i: int
    j: int
    ratio: float
    out_edge: str              # the edge whose ratio is the largest
    record: dict
    record_path: Path
    entries: dict              # out edge -> record entry
    library: dict = field(default_factory=dict)    # (kind, edge, figure) -> value, s or plain for skewness
    nominals: dict = field(default_factory=dict)   # (form, kind, edge) -> NLDM value, s
    left_out: list = field(default_factory=list)   # arcs whose Monte Carlo failed
    cases: list = field(default_factory=list)      # (case, step scale, windows) of each out edge


# statistics

@dataclass(frozen=True)
class Fit:
    """A lognormal of ln(figure + shift)."""
    mu: float
    log_sigma: float
    shift: float


def fit(values, shift=0.0):
    """Mean and sample sigma (n - 1) of ln(value + shift); a missing, early or flat set raises."""
    logs = []
    for number, value in enumerate(values):
        if value is None or not math.isfinite(value):
            raise LvfError(f"sample {number}: no figure")
        moved = value + shift
        if not moved > 0:
            raise LvfError(f"sample {number}: {value:.6g} s lies at or before {-shift:.6g} s")
        logs.append(math.log(moved))
    if len(logs) < 3:
        raise LvfError(f"{len(logs)} samples give no spread")
    mu = math.fsum(logs) / len(logs)
    spread = math.sqrt(math.fsum((value - mu) ** 2 for value in logs) / (len(logs) - 1))
    if not spread > 0:
        raise LvfError(f"the {len(logs)} samples do not spread")
    return Fit(mu, spread, shift)


def figures(fitted, table_value):
    """Early and late sigma from the NLDM table's value, and the fitted mean shift, std dev and skewness."""
    spread = stats.lognorm(fitted.log_sigma, loc=-fitted.shift, scale=math.exp(fitted.mu))
    late = float(spread.ppf(stats.norm.cdf(QUANTILE)))
    early = float(spread.ppf(stats.norm.cdf(-QUANTILE)))
    mean, variance, skewness = (float(value) for value in spread.stats(moments="mvs"))
    return {"late": (late - table_value) / QUANTILE, "early": (table_value - early) / QUANTILE,
            "mean_shift": mean - table_value, "std_dev": math.sqrt(variance), "skewness": skewness}


def error(library, rerun):
    """The library's value against the rerun's, as a share of the rerun's."""
    if rerun == 0:
        return 0.0 if library == 0 else math.inf
    return (library - rerun) / abs(rerun)


def within(library, rerun):
    return abs(error(library, rerun)) <= BOUND


def swap_move(ratio):
    """How far swapped early and late tables move a sigma, as a share of its own value."""
    return max(abs(ratio - 1), abs(1 / ratio - 1))


# point choice

def _number(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise LvfError(f"{what}: {value!r} is not a finite number")
    return float(value)


def entry_key(entry, where):
    """(pin, timing_type, out_edge, i, j) of a record entry, each of its own type."""
    if not isinstance(entry, dict):
        raise LvfError(f"{where}: a point is not an object")
    key = tuple(entry.get(name) for name in ("pin", "timing_type", "out_edge", "i", "j"))
    pin, timing_type, out_edge, i, j = key
    if not (isinstance(pin, str) and isinstance(timing_type, str) and out_edge in EDGES
            and isinstance(i, int) and isinstance(j, int)):
        raise LvfError(f"{where}: point {key!r} is garbled")
    return key


def delay_ratio(entry, where):
    """Late over early delay sigma of a record entry, both measured from its nominal."""
    delay = entry.get("delay")
    if not isinstance(delay, dict):
        raise LvfError(f"{where}: no delay statistics")
    nominal, early, late = (_number(delay.get(name), f"{where} delay {name}") for name in
                            ("nominal", "early", "late"))
    if not early < nominal < late:
        raise LvfError(f"{where}: nominal delay {nominal:.6g} s lies outside its quantiles {early:.6g} and "
                       f"{late:.6g} s")
    return (late - nominal) / (nominal - early)


def candidates(record, where):
    """((cell, pin, timing_type, i, j, out_edge), ratio) of every point, and the arcs left out.

    An arc with a failed point leaves both libraries, so none of its points is a candidate.
    """
    keys = [entry_key(entry, where) for entry in record["points"]]
    failed = sorted({key[:2] for key, entry in zip(keys, record["points"]) if "failed" in entry})
    found = []
    for key, entry in zip(keys, record["points"]):
        if key[:2] in failed:
            continue
        pin, timing_type, out_edge, i, j = key
        label = f"{where} {pin} {timing_type} {out_edge} {i}-{j}"
        found.append(((record["cell"], pin, timing_type, i, j, out_edge), delay_ratio(entry, label)))
    return found, failed


def choose(found):
    """The candidate with the largest ratio; of equal ratios, the first by cell, arc, point and edge."""
    if not found:
        raise LvfError("no ocv point to choose from")
    return max(sorted(found, key=lambda candidate: candidate[0]), key=lambda candidate: candidate[1])


# inputs

def load_record(path, corner):
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except OSError as failure:
        raise LvfError(f"{path}: {failure.strerror or failure}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as failure:
        raise LvfError(f"{path}: not JSON: {failure}") from None
    if not isinstance(data, dict) or data.get("format") != montecarlo.FORMAT:
        raise LvfError(f"{path}: not a Monte Carlo record of format {montecarlo.FORMAT!r}")
    if data.get("corner") != corner:
        raise LvfError(f"{path}: corner {data.get('corner')!r} is not {corner}")
    if data.get("cell") != path.name.removesuffix(".mc.json"):
        raise LvfError(f"{path}: cell {data.get('cell')!r} does not match the file name")
    samples, seeds = data.get("samples"), data.get("seeds")
    if not isinstance(samples, int) or samples < 3:
        raise LvfError(f"{path}: samples {samples!r}")
    if (not isinstance(seeds, list) or len(seeds) != 2 or not all(isinstance(seed, int) for seed in seeds)
            or seeds[1] - seeds[0] + 1 != samples):
        raise LvfError(f"{path}: seeds {seeds!r} do not span {samples} samples")
    mismatch.check_seed(seeds[0])
    mismatch.check_seed(seeds[1])
    if not isinstance(data.get("points"), list) or not data["points"]:
        raise LvfError(f"{path}: no points")
    return data


def load_library(path, loaded):
    """A parsed library and its units, read once a run; loaded holds those read so far."""
    path = Path(path)
    if path not in loaded:
        try:
            loaded[path] = readback.load_library(path)
        except readback.ReadbackError as failure:
            raise LvfError(str(failure).splitlines()[0]) from None
    return loaded[path]


def nldm_name(kind, edge):
    return f"cell_{edge}" if kind == "delay" else f"{edge}_transition"


def table_key(kind, edge, figure):
    """The ocv table of a figure, as the reader keys it."""
    if figure in SIGMA_FIGURES:
        return f"ocv_sigma_{nldm_name(kind, edge)}", figure
    return f"ocv_{figure}_{nldm_name(kind, edge)}", None


def timing_group(library, cell, pin, timing_type, where):
    found = library.cells.get(cell)
    if found is None:
        raise LvfError(f"{where}: no cell {cell}")
    output = function.spec(cell)["output"]
    if output not in found.pins:
        raise LvfError(f"{where}: {cell} has no pin {output}")
    groups = [group for group in found.pins[output].timing
              if group.related_pin == pin and group.timing_type == timing_type and not group.when]
    if len(groups) != 1:
        raise LvfError(f"{where}: {len(groups)} {timing_type} timing groups of {cell} from {pin} without when")
    return groups[0]


def position(axis, value, what):
    found = [index for index, item in enumerate(axis) if math.isclose(item, value, rel_tol=ON_GRID)]
    if len(found) != 1:
        raise LvfError(f"{what}: {value:.7g} is not a point of {[float(item) for item in axis]}")
    return found[0]


def value_at(table, slew, load, units, scale, what):
    """A table's value at a point of its own index, in seconds, or plain where scale is 1."""
    if table.index_1 is None or table.index_2 is None or table.values.shape != (len(table.index_1),
                                                                                 len(table.index_2)):
        raise LvfError(f"{what}: not a table of slew and load")
    row = position(table.index_1, slew / units.time, f"{what} index_1")
    column = position(table.index_2, load / units.capacitance, f"{what} index_2")
    return float(table.values[row, column]) * scale


def library_paths(folder, corner):
    """The sigma library and the moments library of a corner, by form."""
    path = Path(folder) / f"{corner}.lib"
    return {"sigma": path, "moments": write.moments_library(path)}


def form_of(figure):
    return "sigma" if figure in SIGMA_FIGURES else "moments"


def library_values(plan, paths, slew, load, loaded):
    """Fill the plan with the 20 ocv values and the NLDM nominals of both libraries at the point."""
    for form, path in paths.items():
        wanted = [figure for figure in FIGURES if form_of(figure) == form]
        library, units = load_library(path, loaded)
        where = f"{path}: {plan.cell} {plan.pin} {plan.timing_type}"
        group = timing_group(library, plan.cell, plan.pin, plan.timing_type, where)
        for kind in KINDS:
            for edge in EDGES:
                name = nldm_name(kind, edge)
                if name not in group.tables:
                    raise LvfError(f"{where}: no {name}")
                plan.nominals[(form, kind, edge)] = value_at(group.tables[name], slew, load, units, units.time,
                                                             f"{where} {name}")
                for figure in wanted:
                    key = table_key(kind, edge, figure)
                    table = group.ocv.get(key)
                    label = " ".join(part for part in key if part)
                    if table is None:
                        raise LvfError(f"{where}: no {label}")
                    scale = 1.0 if figure == "skewness" else units.time
                    plan.library[(kind, edge, figure)] = value_at(table, slew, load, units, scale,
                                                                  f"{where} {label}")


def plan_corner(corner, paths, folder, loaded):
    """Choose the point of one corner from its Monte Carlo records and read the libraries there."""
    found, left_out = [], []
    for path in paths:
        record = load_record(path, corner)
        points, failed = candidates(record, path.name)
        found += points
        left_out += [(record["cell"], *key) for key in failed]
    key, ratio = choose(found)
    return plan_at(corner, paths, folder, loaded, key, ratio, left_out)


def plan_at(corner, paths, folder, loaded, key, ratio, left_out=()):
    """The plan of one point, (cell, pin, timing_type, i, j, out_edge), with the libraries' values there."""
    cell, pin, timing_type, i, j, out_edge = key
    records = {}
    for path in paths:
        record = load_record(path, corner)
        records[record["cell"]] = (record, path)
    if cell not in records:
        raise LvfError(f"{corner}: no Monte Carlo record of {cell}")
    record, record_path = records[cell]
    entries = {}
    for entry in record["points"]:
        key = entry_key(entry, record_path.name)
        if key[:2] == (pin, timing_type) and key[3:] == (i, j):
            if key[2] in entries:
                raise LvfError(f"{record_path}: {pin} {timing_type} {key[2]} {i}-{j} given twice")
            entries[key[2]] = entry
    missing = [edge for edge in EDGES if edge not in entries]
    if missing:
        raise LvfError(f"{record_path}: {pin} {timing_type} {i}-{j} has no {' or '.join(missing)} point")
    plan = Plan(corner, cell, pin, timing_type, i, j, ratio, out_edge, record, record_path, entries,
                left_out=list(left_out))
    slews = {_number(entry.get("slew"), f"{record_path} slew") for entry in entries.values()}
    loads = {_number(entry.get("load"), f"{record_path} load") for entry in entries.values()}
    if len(slews) != 1 or len(loads) != 1:
        raise LvfError(f"{record_path}: the rise and fall points of {pin} {i}-{j} differ in slew or load")
    library_values(plan, library_paths(folder, corner), slews.pop(), loads.pop(), loaded)
    plan.cases = rerun_cases(plan)
    return plan


# rerun

def side_state(cell, pin, timing_type, text, where):
    """The side state of an arc whose state string is text, as the arc lists it."""
    for entry in function.arcs(cell):
        if entry.related_pin == pin and entry.timing_type == timing_type:
            for side in entry.side_states:
                if function.state_string(dict(side)) == text:
                    return tuple(side)
    raise LvfError(f"{where}: {cell} has no {timing_type} arc from {pin} in side state {text!r}")


def rerun_cases(plan):
    """(case, step scale, windows) of each out edge, as the record's samples ran them."""
    cell = kit.short_name(plan.cell)
    found = []
    for edge in EDGES:
        entry = plan.entries[edge]
        where = f"{plan.record_path} {plan.pin} {edge} {plan.i}-{plan.j}"
        if entry.get("edge") not in EDGES:
            raise LvfError(f"{where}: input edge {entry.get('edge')!r}")
        side = side_state(cell, plan.pin, plan.timing_type, entry.get("side"), where)
        spans = entry.get("windows_s")
        if not isinstance(spans, list) or not spans:
            raise LvfError(f"{where}: no windows")
        spans = [_number(span, f"{where} window") for span in spans]
        nominals = [_number((entry.get(kind) or {}).get("nominal"), f"{where} {kind} nominal") for kind in KINDS]
        recorded = entry.get("samples") or {}
        for kind in KINDS:
            if not isinstance(recorded.get(f"{kind}_s"), list) or len(recorded[f"{kind}_s"]) != plan.record["samples"]:
                raise LvfError(f"{where}: no {kind} of every sample")
        case = montecarlo.Case(plan.pin, plan.timing_type, entry["edge"], side, edge, plan.i, plan.j,
                               _number(entry["slew"], where), _number(entry["load"], where))
        found.append((case, arc.step_scale(*nominals), spans))
    return found


def rerun_sample(task):
    """One seed in a session of its own: delay and transition of each case."""
    cell, corner_name, seed, cases, folder = task
    corner = corner_table.by_name(corner_name)
    lv = arc.levels(corner)
    text = montecarlo.deck_text(cell, corner, runner.folder(), f"seed {seed}", True)
    job = mismatch.SeededJob(text, seed, code=CODE, folder=folder)
    found = []
    try:
        for case, scale, spans in cases:
            point, errors = montecarlo.run_tries(
                lambda span: montecarlo.run_case(job, corner, lv, cell, case, scale, span), spans)
            if point is None:
                raise LvfError(f"seed {seed}: {case.pin} {case.out_edge} at {case.i}-{case.j}: "
                               f"{errors[-1] if errors else 'no run'}")
            found.append((point.delay, point.transition))
    finally:
        job.close()
    return {"seed": seed, "figures": found, "loads": job.loads}


def rerun(plan):
    """Delays and transitions of every seed at the point, by out edge; a failed sample raises."""
    first, last = plan.record["seeds"]
    cell = kit.short_name(plan.cell)
    runner.RUNS.mkdir(parents=True, exist_ok=True)
    # An empty cache of its own makes every sample load its deck afresh.
    folder = Path(tempfile.mkdtemp(prefix=f"lvf-{plan.corner}-cache-", dir=runner.RUNS))
    try:
        tasks = [(cell, plan.corner, seed, plan.cases, str(folder)) for seed in range(first, last + 1)]
        results, failed = runner.run(rerun_sample, tasks, f"lvf-{plan.corner}")
    finally:
        shutil.rmtree(folder, ignore_errors=True)
    if failed:
        raise LvfError(f"{len(failed)} of {len(tasks)} rerun samples failed, first seed {failed[0][0][2]}: "
                       f"{failed[0][1].splitlines()[0]}")
    reloaded = [result for result in results if result["loads"] != 1]
    if reloaded:
        raise LvfError(f"seed {reloaded[0]['seed']} loaded its deck {reloaded[0]['loads']} times, not once")
    samples = {}
    for index, (case, _, _) in enumerate(plan.cases):
        samples[case.out_edge] = {"delay": [result["figures"][index][0] for result in results],
                                  "transition": [result["figures"][index][1] for result in results]}
    return samples


def record_difference(plan, samples):
    """Largest share by which a rerun sample differs from the record's sample of the same seed."""
    largest = 0.0
    for edge, found in samples.items():
        for kind in KINDS:
            for new, before in zip(found[kind], plan.entries[edge]["samples"][f"{kind}_s"]):
                largest = max(largest, abs(error(new, _number(before, f"{plan.record_path} sample"))))
    return largest


# comparison

def compare(plan, samples):
    """One row a library value, with the rerun's value and the error."""
    lv = arc.levels(corner_table.by_name(plan.corner))
    rows = []
    for kind in KINDS:
        for edge in EDGES:
            case = next(case for case, _, _ in plan.cases if case.out_edge == edge)
            shift = lv.ramp(case.slew) / 2 if kind == "delay" else 0.0
            fitted = fit(samples[edge][kind], shift)
            for figure in FIGURES:
                rerun_value = figures(fitted, plan.nominals[(form_of(figure), kind, edge)])[figure]
                library_value = plan.library[(kind, edge, figure)]
                rows.append({"kind": kind, "edge": edge, "figure": figure, "library": library_value,
                             "rerun": rerun_value, "error": error(library_value, rerun_value),
                             "pass": within(library_value, rerun_value)})
    return rows


# report

def coverage(folder, loaded):
    """Each corner of the limits with its library's cells, or None, and its Monte Carlo records."""
    root = nominal.record_root(folder)
    rows = []
    for corner in corner_table.load():
        library = library_paths(folder, corner.name)["sigma"]
        cells = list(load_library(library, loaded)[0].cells) if library.is_file() else None
        rows.append({"corner": corner.name, "library": library, "cells": cells,
                     "records": sorted((root / corner.name).glob("*.mc.json"))})
    return rows


def _time(value):
    return f"{value * 1e9:.7g}"


def _shown(row):
    return (f"{row['library']:.7g}", f"{row['rerun']:.7g}") if row["figure"] == "skewness" else \
        (_time(row["library"]), _time(row["rerun"]))


def coverage_lines(folder, listing):
    lines = [f"## Monte Carlo in {folder}", "",
             "| corner | library | cells with Monte Carlo | cells without |", "|---|---|---|---|"]
    for row in listing:
        sampled = [path.name.removesuffix(".mc.json") for path in row["records"]]
        if row["cells"] is None:
            lines.append(f"| {row['corner']} | no library | {', '.join(map(kit.short_name, sampled)) or '-'} | - |")
            continue
        without = [cell for cell in row["cells"] if cell not in sampled]
        lines.append(f"| {row['corner']} | {row['library'].name} | "
                     f"{', '.join(map(kit.short_name, sampled)) or '-'} | "
                     f"{', '.join(map(kit.short_name, without)) or '-'} |")
    having = [row["corner"] for row in listing if row["records"]]
    lacking = [row["corner"] for row in listing if not row["records"]]
    lines += ["", f"Monte Carlo is in the records of {', '.join(having) or 'no corner'}"
              + (f", and not in those of {', '.join(lacking)}." if lacking else ".")]
    return lines


def corner_lines(plan, outcome):
    cell = kit.short_name(plan.cell)
    entry = plan.entries[plan.out_edge]
    first, last = plan.record["seeds"]
    lines = [f"## {plan.corner}", "",
             f"The point is {cell}, the {plan.timing_type} arc from {plan.pin}, at slew {_time(entry['slew'])} ns "
             f"and load {entry['load'] * 1e15:.7g} fF (point {plan.i}-{plan.j} of the index). Its late over early "
             f"delay sigma is {plan.ratio:.4f} on the {plan.out_edge} edge, the largest of the corner. The record "
             f"holds {plan.record['samples']} samples, seeds {first} to {last}."]
    for record_cell, pin, timing_type in plan.left_out:
        lines.append(f"The {timing_type} arc of {kit.short_name(record_cell)} from {pin} is in neither library, "
                     "since its Monte Carlo failed, so none of its points is chosen.")
    if plan.ratio < SMALL_RATIO:
        move = swap_move(plan.ratio)
        caught = "still catches" if move > BOUND else "does not catch"
        lines.append(f"The largest late over early ratio here, {plan.ratio:.4f}, is below {SMALL_RATIO:g}. A swap "
                     f"of the early and late tables then moves a sigma by only {100 * move:.2f} %, which the "
                     f"{100 * BOUND:g} % bound {caught}.")
    if "failure" in outcome:
        return lines + ["", f"Not checked: {outcome['failure']}"]
    lines.append(f"The rerun's samples differ from the record's by at most {100 * outcome['difference']:.3g} %.")
    lines += ["", "| kind | edge | figure | library | rerun | error (%) | result |",
              "|---|---|---|---|---|---|---|"]
    for row in outcome["rows"]:
        unit = "" if row["figure"] == "skewness" else " (ns)"
        library, rerun_value = _shown(row)
        lines.append(f"| {row['kind']} | {row['edge']} | {FIGURE_NAMES[row['figure']]}{unit} | {library} | "
                     f"{rerun_value} | {100 * row['error']:.3g} | {'pass' if row['pass'] else 'FAIL'} |")
    return lines


def write_report(path, folder, listing, results):
    root = nominal.record_root(folder)
    text = ["", "# LVF read-back", "",
            f"Each corner whose records under {root} hold a Monte Carlo record is checked at one ocv point, the "
            "one with the largest late over early delay sigma over every sampled cell, arc, output edge and point "
            f"of that corner. Both output edges of that arc are read there from CORNER.lib (early and late "
            "ocv_sigma) and CORNER.moments.lib (ocv_mean_shift, ocv_std_dev and ocv_skewness), for delay and "
            "transition, 20 values in all. The record's own seeds are run again at that point, each in a fresh "
            "ngspice session, and a lognormal is fitted to ln(delay + T/2) and ln(transition) by code apart from "
            "the builder's. Sigma is measured from the library's NLDM value, the mean shift too. Every value must "
            f"lie within {100 * BOUND:g} % of the rerun's.", ""]
    text += coverage_lines(folder, listing)
    for plan, outcome in results:
        text += [""] + corner_lines(plan, outcome)
    provenance.write(path, COMMAND, "\n".join(text))


# command

def check_corner(plan):
    """Rerun and compare one corner's point; a failed rerun is an outcome, not an exception."""
    try:
        samples = rerun(plan)
        return {"rows": compare(plan, samples), "difference": record_difference(plan, samples)}
    except LvfError as failure:
        return {"failure": str(failure).splitlines()[0]}


def main(argv=None):
    parser = options.Parser(prog="warmvt lvf", description="Read the ocv tables back against a rerun of "
                                                           "their own seeds.")
    parser.add_argument("--folder", default=str(FOLDER), help="library folder (default %(default)s)")
    parser.add_argument("--report", default=str(REPORT), help="report (default %(default)s)")
    args = parser.parse_args(argv)
    started = time.time()
    folder = Path(args.folder)

    # read every input before the first run
    loaded = {}
    try:
        if not folder.is_dir():
            raise LvfError(f"{folder}: no such library folder")
        listing = coverage(folder, loaded)
        sampled = [row for row in listing if row["records"]]
        if not sampled:
            raise LvfError(f"{nominal.record_root(folder)}: no Monte Carlo record at any corner")
        plans = [plan_corner(row["corner"], row["records"], folder, loaded) for row in sampled]
        for cell in sorted({plan.cell for plan in plans}):
            extract.check_netlist(deck.netlist(cell), cell)
    except (LvfError, corner_table.CornerError, mismatch.MismatchError, function.FunctionError,
            extract.ExtractError, deck.DeckError) as failure:
        print(f"lvf: FAIL {str(failure).splitlines()[0]}; nothing is simulated", file=sys.stderr)
        return 1

    # rerun and compare each corner
    results = []
    for plan in plans:
        print(f"lvf: {plan.corner}: {kit.short_name(plan.cell)} {plan.pin} {plan.timing_type} at {plan.i}-{plan.j}, "
              f"late over early {plan.ratio:.4f} ({plan.out_edge}), {plan.record['samples']} seeds",
              file=sys.stderr, flush=True)
        outcome = check_corner(plan)
        results.append((plan, outcome))
        if "failure" in outcome:
            print(f"lvf: FAIL {plan.corner}: {outcome['failure']}")
            continue
        for row in outcome["rows"]:
            library, rerun_value = _shown(row)
            unit = "" if row["figure"] == "skewness" else " ns"
            print(f"lvf: {plan.corner} {kit.short_name(plan.cell)} {plan.pin} {nldm_name(row['kind'], row['edge'])} "
                  f"{FIGURE_NAMES[row['figure']]}: library {library}{unit}, rerun {rerun_value}{unit}, "
                  f"error {100 * row['error']:.3g} % {'ok' if row['pass'] else 'FAIL'}")

    # report
    misses = sum(not row["pass"] for _, outcome in results for row in outcome.get("rows", []))
    failed = misses > 0 or any("failure" in outcome for _, outcome in results)
    target = provenance.destination(args.report, not failed)
    write_report(target, folder, listing, results)
    if Path(target) != Path(args.report):
        print(f"lvf: wrote {target}, since the check failed; {args.report} is kept as it was", file=sys.stderr)
    values = sum(len(outcome.get("rows", [])) for _, outcome in results)
    print(f"lvf: {len(results)} corners, {values} values, {misses} outside {100 * BOUND:g} %, "
          f"{time.time() - started:.0f} s, {'FAIL' if failed else 'pass'}", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

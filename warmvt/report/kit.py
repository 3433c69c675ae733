"""Errors against the kit's tables"""

import csv
import io
import math
import sys
from pathlib import Path

import numpy as np

from warmvt import files, kit, options, pending
from warmvt.report import histograms, provenance

REPORT = Path("reports/kit.md")
PICTURES = Path("build/report/kit")
SIGNOFF = Path("build/signoff")
COMMAND = "python -m warmvt kit"
COLUMNS = ("cell", "arc", "timing_type", "table", "index", "own_ps", "kit_ps")
DELAYS = ("cell_rise", "cell_fall")
SLEWS = ("rise_transition", "fall_transition")
LIMIT_PCT = 10.0               # the specification's kit median, extracted netlists
AGREEMENT_PCT = 0.01           # the csv rounds its values to six digits

# corner, signoff configuration, and the commands that write its library and its csv
CORNERS = (
    ("tt_025C_1v80", "warmvt", "python -m warmvt build", "signoff run signoff/warmvt.toml"),
    ("ss_n40C_1v28", "kit", "python -m warmvt characterise --corners ss_n40C_1v28 --out build/lib/kit",
     "signoff run signoff/kit.toml --only reference"),
)


class KitReportError(ValueError):
    pass


def csv_path(corner, name, root=SIGNOFF):
    return Path(root) / name / "models" / f"reference.{corner}.csv"


def read(path):
    """Rows of signoff's reference csv; a missing column, a garbled line or a zero kit value raises."""
    path = Path(path)
    if not path.is_file():
        raise KitReportError(f"{path}: no such file")
    text = files.read_text(path, KitReportError)
    if not text.strip():
        raise KitReportError(f"{path}: empty file")
    reader = csv.reader(io.StringIO(text))
    header = [name.strip() for name in next(reader)]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise KitReportError(f"{path}: no column {', '.join(missing)} in the header ({', '.join(header)})")
    position = {name: header.index(name) for name in COLUMNS}

    rows = []
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if not fields:
            continue
        if len(fields) != len(header):
            raise KitReportError(f"{where}: {len(fields)} fields where the header has {len(header)}")
        row = {name: fields[position[name]].strip() for name in COLUMNS}
        for name in ("cell", "table"):
            if not row[name]:
                raise KitReportError(f"{where}: no {name}")
        for name in ("own_ps", "kit_ps"):
            try:
                row[name] = float(row[name])
            except ValueError:
                raise KitReportError(f"{where}: {name} {row[name]!r} is not a number") from None
            if not math.isfinite(row[name]):
                raise KitReportError(f"{where}: {name} is {row[name]}")
        if row["kit_ps"] == 0:
            raise KitReportError(f"{where}: kit_ps is 0, so the entry has no relative error")
        rows.append(row)
    if not rows:
        raise KitReportError(f"{path}: a header and no entries")
    return rows


def error_pct(row):
    """Signed error of our own value, in percent of the kit's table value."""
    return 100 * (row["own_ps"] - row["kit_ps"]) / abs(row["kit_ps"])


def statistics(errors):
    """Median and 90th percentile of |error|, and the signed error of largest magnitude.

    On a tie in magnitude the positive error is the worst, so that the result never
    depends on the order of the rows.
    """
    errors = np.asarray(errors, dtype=float)
    if errors.size == 0:
        raise KitReportError("no entries to summarise")
    magnitude = np.abs(errors)
    worst = max(errors.tolist(), key=lambda value: (abs(value), value))
    return {"entries": int(errors.size), "median": float(np.median(magnitude)),
            "p90": float(np.percentile(magnitude, 90)), "worst": float(worst)}


def summarise(rows):
    """Statistics per cell and table, and of the delays and slews per cell and of the whole corner.

    Constraint tables, which the csv may hold as well, are summarised per table and
    kept out of the rest, as they are out of signoff's kit median.
    """
    tables, cells = {}, {}
    for row in rows:
        value = error_pct(row)
        tables.setdefault((row["cell"], row["table"]), []).append(value)
        if row["table"] in DELAYS + SLEWS:
            cells.setdefault(row["cell"], []).append(value)
    if not cells:
        raise KitReportError("no delay or slew entry among the rows")
    return {"tables": {key: statistics(values) for key, values in sorted(tables.items())},
            "cells": {cell: statistics(values) for cell, values in sorted(cells.items())},
            "corner": statistics([value for values in cells.values() for value in values])}


def draw(rows, corner, folder=PICTURES):
    """One histogram a cell of its delay and slew errors; returns {cell: (path, median |error|)}."""
    folder = Path(folder) / corner
    folder.mkdir(parents=True, exist_ok=True)
    groups = {}
    for row in rows:
        if row["table"] in DELAYS + SLEWS:
            kind = "delay" if row["table"] in DELAYS else "slew"
            groups.setdefault(row["cell"], {"delay": [], "slew": []})[kind].append(error_pct(row))
    pictures = {}
    for cell, kinds in sorted(groups.items()):
        name = kit.short_name(cell)
        kinds = {kind: values for kind, values in kinds.items() if values}
        median = float(np.median(np.abs(np.concatenate([np.asarray(values) for values in kinds.values()]))))
        path = histograms.histogram(list(kinds.values()), folder / f"{name}.png", "own - kit (% of kit)", "entries",
                                    f"{name} at {corner}, median |error| {median:.2f} %", bins=40,
                                    labels=list(kinds))
        pictures[cell] = (path, median)
    return pictures


def signoff_median(corner, name, root=SIGNOFF):
    """signoff's kit median of the corner, from the report.json beside the csv."""
    path = Path(root) / name / "report.json"
    data = files.read_json(path, KitReportError)
    key = f"kit_median_error_{corner}_extracted_pct"
    value = (data.get("figures") or {}).get(key) if isinstance(data, dict) else None
    if not isinstance(value, (int, float)) or not math.isfinite(value):
        raise KitReportError(f"{path}: no figure {key}")
    return float(value)


def section(corner, name, commands, root, summary, median, pictures):
    build, judge = commands
    overall = summary["corner"]
    lines = [f"## {corner}", ""]
    if pending.left_out([corner], folder="build/lib/ci"):
        lines += [f"signoff/pending leaves this corner out of the libraries of build/lib/ci and build/lib/cells, "
                  f"because its kit median misses the specification's {LIMIT_PCT:g} %. For this report alone, "
                  f"the four CI cells are characterised at the corner into build/lib/kit, which only "
                  f"signoff/{name}.toml reads (`{build}`), and the csv is written by `{judge}`. The kit median "
                  f"measured there is {overall['median']:.2f} %, against the specification's {LIMIT_PCT:g} %.", ""]
    else:
        lines += [f"The library is the CI sample's (`{build}`), and the csv is written by `{judge}`.", ""]
    lines += [f"The entries are read from {csv_path(corner, name, root)}. Their median error is "
              f"{overall['median']:.3f} % over {overall['entries']} entries, and signoff's report.json gives "
              f"{median:.3f} %.", "",
              "| cell | table | entries | median (%) | 90th percentile (%) | worst (%) |",
              "|---|---|---|---|---|---|"]
    for cell, stats in summary["cells"].items():
        for (owner, table), figures in summary["tables"].items():
            if owner == cell:
                lines.append(f"| {kit.short_name(cell)} | {table} | {figures['entries']} | "
                             f"{figures['median']:.2f} | {figures['p90']:.2f} | {figures['worst']:+.2f} |")
        lines.append(f"| {kit.short_name(cell)} | delays and slews | {stats['entries']} | {stats['median']:.2f} | "
                     f"{stats['p90']:.2f} | {stats['worst']:+.2f} |")
    lines += ["", "| cell | histogram |", "|---|---|"]
    lines += [f"| {kit.short_name(cell)} | {path} |" for cell, (path, _) in pictures.items()]
    return lines


def main(argv=None):
    parser = options.Parser(prog="warmvt kit", description="histograms of the errors against the kit's tables")
    parser.add_argument("--signoff", default=str(SIGNOFF), help="signoff's output folder (default %(default)s)")
    parser.add_argument("--report", default=str(REPORT), help="report (default %(default)s)")
    parser.add_argument("--pictures", default=str(PICTURES), help="histogram folder (default %(default)s)")
    args = parser.parse_args(argv)

    # read every corner before anything is drawn
    corners = []
    for corner, name, build, judge in CORNERS:
        path = csv_path(corner, name, args.signoff)
        print(f"kit: {corner} from {path}", file=sys.stderr, flush=True)
        rows = read(path)
        corners.append((corner, name, (build, judge), rows, summarise(rows),
                        signoff_median(corner, name, args.signoff)))

    # draw and compare with signoff's own median
    body = ["", "# Errors against the kit's tables", "",
            "signoff's reference check reads every delay and slew entry of a library whose index lies "
            "within the kit's table of the same arc. It writes the library's value (own_ps) and the kit's "
            "table read at the same slew and load (kit_ps) to models/reference.CORNER.csv under "
            "build/signoff. The error of an entry is (own - kit) / kit, in percent of the kit's value, which "
            "is the definition behind signoff's kit median of the delays and slews. The tables give, per cell "
            "and table, the median and the 90th percentile of the error's magnitude (by linear interpolation "
            "between ranks) and the worst error with its sign. One histogram a cell and corner, of its delay "
            "and slew errors, is written under "
            f"{args.pictures} and is not committed.", ""]
    disagree = []
    for corner, name, commands, rows, summary, median in corners:
        pictures = draw(rows, corner, args.pictures)
        ours = summary["corner"]["median"]
        print(f"kit: {corner}: median {ours:.3f} %, signoff {median:.3f} %, {len(pictures)} histograms",
              file=sys.stderr)
        if abs(ours - median) > AGREEMENT_PCT:
            disagree.append(f"{corner} median {ours:.4f} % against signoff's {median:.4f} %")
        body += section(corner, name, commands, args.signoff, summary, median, pictures) + [""]

    # write over the committed report only when the medians agree
    target = provenance.destination(args.report, not disagree)
    provenance.write(target, COMMAND, "\n".join(body))
    print(f"kit: wrote {target}", file=sys.stderr)
    for line in disagree:
        print(f"kit: {line}, more than {AGREEMENT_PCT:g} apart; {args.report} is kept as it was", file=sys.stderr)
    return 1 if disagree else 0

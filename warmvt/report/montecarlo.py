"""Monte Carlo report"""

import json
import math
from pathlib import Path

from warmvt import kit
from warmvt.cells.montecarlo import WINDOW_TRIES
from warmvt.report import provenance

REPORT = Path("reports/montecarlo.md")
COMMAND = "python -m warmvt montecarlo"


def sigma_lines(rows):
    """Measured vth sigma of each device size, a column a corner."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    devices = list(dict.fromkeys((row["model"], row["w"], row["l"]) for row in rows))
    found = {(row["model"], row["w"], row["l"], row["corner"]): row for row in rows}
    lines = ["| device | W (um) | L (um) | " + " | ".join(f"{name} (mV)" for name in corners) + " | seed |",
             "|---|---|---|" + "---|" * len(corners) + "---|"]
    for model, w, l in devices:
        cells = [f"{1000 * found[(model, w, l, name)]['sigma']:.2f}" for name in corners]
        seed = found[(model, w, l, corners[0])]["seed"]
        lines.append(f"| {model} | {w:g} | {l:g} | " + " | ".join(cells) + f" | {seed} |")
    return lines


def crosses_zero(point):
    delays = [value for value in point["samples"]["delay_s"] if value is not None]
    return bool(delays) and min(delays) < 0 < max(delays)


def point_lines(points):
    lines = ["| pin | output | side | slew (ns) | load (fF) | nominal delay (ns) | s | s of the stop | "
             "Monte Carlo log-sigma | mean over nominal | most tries | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for point in points:
        statistics = point.get("delay")
        sigma = f"{statistics['log_sigma']:.4f}" if statistics else "-"
        ratio = f"{statistics['sample_mean'] / statistics['nominal']:.4f}" if statistics else "-"
        nominal = f"{statistics['nominal'] * 1e9:.5g}" if statistics else "-"
        result = "ok" if statistics else f"failed (seeds {', '.join(map(str, point['failed']['seeds']))})"
        lines.append(f"| {point['pin']} | {point['out_edge']} | {point['side'] or '-'} | "
                     f"{point['slew'] * 1e9:.5g} | {point['load'] * 1e15:.4g} | {nominal} | "
                     f"{point['estimate']:.4f} | {point['stop_estimate']:.4f} | {sigma} | {ratio} | "
                     f"{max(point['tries'])} | {result} |")
    return lines


def summary_lines(record):
    points = record["points"]
    fitted = [point for point in points if "delay" in point]
    sigmas = [point["delay"]["log_sigma"] for point in fitted]
    ratios = [point["delay"]["sample_mean"] / point["delay"]["nominal"] for point in fitted]
    worst = max(ratios, key=lambda ratio: abs(ratio - 1), default=math.nan)
    crossing = sum(crosses_zero(point) for point in points)
    extra = sum(tries > WINDOW_TRIES for point in points for tries in point["tries"])
    return [f"- samples: {record['samples']}, seeds {record['seeds'][0]} to {record['seeds'][1]}",
            f"- ocv points: {len(points)}, of which {len(points) - len(fitted)} failed",
            f"- log-sigma of delay + T/2: {min(sigmas, default=math.nan):.4f} to {max(sigmas, default=math.nan):.4f}",
            f"- mean over nominal, farthest from 1: {worst:.4f}",
            f"- sample runs that needed a try past the first {WINDOW_TRIES}: {extra} of "
            f"{sum(len(point['tries']) for point in points)}",
            f"- points whose delays cross zero: {crossing} of {len(points)} ({100 * crossing / len(points):.0f} %)"]


def handcheck_lines(results):
    lines = ["| corner | point | slew (ns) | load (fF) | samples | Monte Carlo sigma | estimate | "
             "linearisation error | band | ratio | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for result in results:
        if "error" in result:
            lines.append(f"| {result['corner']} | - | - | - | - | - | - | - | - | - | failed: {result['error']} |")
            continue
        found = result["band"]
        lines.append(f"| {result['corner']} | {result['pin']} {result['edge']}, {result['i']}-{result['j']} | "
                     f"{result['slew'] * 1e9:.5g} | {result['load'] * 1e15:.4g} | {result['samples']} | "
                     f"{result['sigma']:.4f} | {result['estimate']:.4f} | {100 * found['linearity']:.1f} % | "
                     f"{found['low']:.3f} to {found['high']:.3f} | {result['ratio']:.3f} | "
                     f"{'pass' if result['passed'] else 'FAIL'} |")
    return lines


def rerun_lines(results):
    lines = ["| corner | cell | seeds | rerun seeds | points | geometric mean of the sigma ratio | "
             "99 % interval | result |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        if "error" in result:
            lines.append(f"| {result['corner']} | {kit.short_name(result['cell'])} | - | - | - | - | - | "
                         f"failed: {result['error']} |")
            continue
        low, high = result["interval"]
        lines.append(f"| {result['corner']} | {kit.short_name(result['cell'])} | "
                     f"{result['seeds'][0]} to {result['seeds'][1]} | "
                     f"{result['rerun_seeds'][0]} to {result['rerun_seeds'][1]} | {len(result['points'])} | "
                     f"{result['ratio']:.4f} | {low:.4f} to {high:.4f} | "
                     f"{'pass' if result['passed'] else 'FAIL'} |")
    return lines


def read_folder(folder):
    """The Monte Carlo records of a library folder, and its hand-check and seed-rerun results."""
    from warmvt.cells import nominal
    from warmvt.checks import handcheck, seedrerun

    root = nominal.record_root(folder)
    records = [json.loads(path.read_text()) for path in sorted(root.glob("*/*.mc.json"))]
    found = {}
    for name, path in (("handcheck", handcheck.results_path(folder)), ("seedrerun", seedrerun.results_path(folder))):
        found[name] = json.loads(path.read_text())["results"] if path.is_file() else None
    return records, found["handcheck"], found["seedrerun"]


def write_folder(folder, passed, command, path=REPORT):
    """The report of everything the folder's Monte Carlo holds; a failing run's goes under build/."""
    from warmvt.device import mismatch

    records, handcheck, rerun = read_folder(folder)
    return write(records, mismatch.load(), passed, path, handcheck, rerun, command)


def write(records, sigma_rows, passed, path=REPORT, handcheck=None, rerun=None, command=COMMAND):
    """The report of the Monte Carlo records; a failing run's goes under build/."""
    text = [
        "",
        "# Monte Carlo with mismatch",
        "",
        "Each sample is one load of the cell's extracted netlist with the kit's mismatch switched on, "
        "after `setseed` with the run's base seed plus the sample's number. On that load it runs every "
        "arc at each ocv point, the first, middle and last slew and load of the library's index, in the "
        "side state whose delay the NLDM table holds there. Slew, load, side state and the ramped pin move "
        "with `alter`, and the first point is run again at the end of each sample, where it must give the "
        "same delay to the last bit. A run stops once the output passes its last slew threshold.",
        "",
        "Before any sample runs, each point's nominal run must give the table's delay and transition within "
        "0.5 %. Each device's delvto is then moved by its own vth sigma, and by half of it. The root sum of "
        "squares of the changes in ln(delay + T/2), widened by how far the half moves stray from a straight "
        "line, is s. The same from the time to the output's last slew threshold sizes the windows: the last "
        "of three tries covers that nominal time times exp(5 s). Two more tries follow, each running twice "
        "as long past the ramp's end as the try before it. A point with a sample that fails its last try "
        "gets no statistic and stands in signoff/pending.",
        "",
        "## Device sigmas",
        "",
        "The vth sigma of each device size of the six cells, measured on 100 seeded instances in one load a "
        "size and process (`python -m warmvt sigmas`, vds 0.05 V, vbs 0):",
        "",
        *sigma_lines(sigma_rows),
    ]
    for record in records:
        text += ["", f"## {kit.short_name(record['cell'])} at {record['corner']}", "",
                 *summary_lines(record), "", *point_lines(record["points"])]
    text += ["", "## Sigma hand check", "",
             "At one point a corner, the rising A input of nand3_2 at the middle slew and load of the index, each "
             "device's delvto is moved by its own vth sigma and by half of it. The root sum of squares of the "
             "changes in ln(delay + T/2) is the estimate, and 50 samples of that point alone give the Monte Carlo "
             "sigma (`python -m warmvt handcheck`). The band is the 99 % spread of a sample sigma at that count, "
             "from the chi-square distribution, widened both ways by the linearisation error, how far the root sum "
             "of squares of the straight-line parts of the moves, 4 half - full each, lies from the estimate. "
             "A band that would hold a factor of 2 either way fails the check.", ""]
    text += handcheck_lines(handcheck) if handcheck else ["Not run on this folder."]
    text += ["", "## Seed rerun", "",
             "The Monte Carlo of each cell and corner runs again with its base seed plus 10^6 "
             "(`python -m warmvt seedrerun`). The statistic is the geometric mean over the ocv points of the "
             "rerun's sigma of ln(delay + T/2) over the first run's. Its two-sided 99 % interval comes from 2000 "
             "bootstrap resamples with seed 1, each drawing whole samples of both runs, since a sample carries "
             "all its points. The check passes when the interval holds 1. The ratios of single points are listed "
             "and not judged.", ""]
    text += rerun_lines(rerun) if rerun else ["Not run on this folder."]
    for result in rerun or []:
        if "error" not in result:
            text += ["", f"Sigma ratio of each point of {kit.short_name(result['cell'])} at {result['corner']}:", "",
                     "| pin | output | point | first run | rerun | ratio |", "|---|---|---|---|---|---|"]
            text += [f"| {point['pin']} | {point['out_edge']} | {point['i']}-{point['j']} | {point['sigma']:.4f} | "
                     f"{point['rerun_sigma']:.4f} | {point['rerun_sigma'] / point['sigma']:.4f} |"
                     for point in result["points"]]
    target = provenance.destination(path, passed)
    provenance.write(target, command, "\n".join(text))
    return target

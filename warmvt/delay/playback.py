"""Fit and table playback"""

import hashlib
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from warmvt import corners, runner
from warmvt.delay import inverter
from warmvt.device import fit as fitting
from warmvt.device import lut
from warmvt.report import provenance
from warmvt.spice import deck
from warmvt.spice.ngspice import SpiceError, instance

REPORT = Path("reports/playback.md")
COMMAND = "python -m warmvt playback"
TABLES = Path("build/lut")
TABLE_MODEL = Path("/usr/local/lib/ngspice/table.cm")
DEVICES = ("nfet_01v8", "pfet_01v8")
SUPPLIES = ("tt_025C_1v80", "nearvt", "subvt")
RAMP = 4
ORDER = 2

# a floor under the overdrive keeps the triode ratio finite at turn-on
FLOOR = 1e-9

KINDS = ("transistor", "fit, alpha free", "fit, alpha 1", "table")


class PlaybackError(ValueError):
    pass


# behavioural source

def voltage(plus, minus):
    if plus == minus:
        return "0"
    if minus == "0":
        return f"v({plus})"
    if plus == "0":
        return f"(-v({minus}))"
    return f"v({plus},{minus})"


def behavioural(fit, drain="out", gate="in", source="0", body="0", name="bnfet"):
    """A B source with the fit's law, its triode branch below Vdsat = Vgs - Vth and no current below Vth.

    pow() of a negative base gives NaN in ngspice, so the overdrive is clamped at zero
    before the power and the ternary only picks the branch.
    """
    vgs, vds, vbs = voltage(gate, source), voltage(drain, source), voltage(body, source)
    overdrive = f"({vgs}-({fit.vth0:.12g})+({fit.gamma:.12g})*{vbs})"
    ratio = f"min(max({vds},0)/max({overdrive},{FLOOR:g}),1)"
    current = f"{fit.beta / 2:.12g}*pow(max({overdrive},0),{fit.alpha:.12g})*(2-{ratio})*{ratio}"
    return f"{name} {drain} {source} i = {overdrive} > 0 ? {current} : 0"


# table model

def table_text(table, vbs=0.0):
    """table2D data of id over vgs (columns) and vds (rows) on one body plane, with a row of zeros at vds 0."""
    found = np.nonzero(np.isclose(table.vbs, vbs, rtol=0, atol=1e-9))[0]
    if not found.size:
        raise PlaybackError(f"{table.device} at {table.temp:g} C: no vbs {vbs:g} V plane in the table")
    current = table.values["id"][:, found[0], :]
    drains, rows = list(table.vds), [list(row) for row in current]
    if table.vds[0] > 0:
        drains, rows = [0.0] + drains, [[0.0] * len(table.vgs)] + rows
    lines = [f"* {table.device} at {table.temp:g} C, id (A) over vgs and vds at vbs {vbs:g} V",
             f"{len(table.vgs)}", f"{len(drains)}",
             " ".join(f"{value:.9g}" for value in table.vgs),
             " ".join(f"{value:.9g}" for value in drains)]
    lines += [" ".join(f"{value:.9e}" for value in row) for row in rows]
    return "\n".join(lines) + "\n", (float(table.vgs[0]), float(table.vgs[-1])), (float(drains[0]), float(drains[-1]))


def write_table(table, folder, vbs=0.0):
    """Write the data file under a name of its own content, so a cached run keys on it."""
    text, gates, drains = table_text(table, vbs)
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{table.device}_{table.temp:g}C_{hashlib.sha256(text.encode()).hexdigest()[:16]}.table"
    if not path.is_file() or path.read_text() != text:
        path.write_text(text)
    return path.resolve(), gates, drains


def check_table(path):
    """Read a table2D data file back, because the code model stops ngspice on a short row."""
    path = Path(path)
    if not path.is_file():
        raise PlaybackError(f"{path}: no table data file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip() and not line.startswith("*")]
    try:
        columns, rows = int(lines[0][0]), int(lines[1][0])
        numbers = [[float(word) for word in line] for line in lines[2:]]
    except (IndexError, ValueError) as error:
        raise PlaybackError(f"{path}: not a table2D data file ({error})") from None
    shape = [len(line) for line in numbers]
    if shape != [columns, rows] + [columns] * rows:
        raise PlaybackError(f"{path}: rows of {shape} numbers do not fill a {columns} x {rows} table")


def table_element(path, gates, drains, drain="out", gate="in", source="0", name="tnfet"):
    """table2D between drain and source, its inputs clamped to the grid.

    Outside its grid the code model returns without setting its output, so each
    input is driven by a B source held inside the axis range.
    """
    check_table(path)
    vgs, vds = voltage(gate, source), voltage(drain, source)
    return "\n".join([
        f"b{name}g {name}g 0 v = min(max({vgs},{gates[0]:.9g}),{gates[1]:.9g})",
        f"b{name}d {name}d 0 v = min(max({vds},{drains[0]:.9g}),{drains[1]:.9g})",
        f"a{name} {name}g {name}d %id({drain} {source}) {name}",
        f'.model {name} table2d (file="{path}" order={ORDER})',
    ])


def load_table_model(spice=None):
    """Load the XSPICE table library unless spinit already has."""
    spice = spice or instance()
    try:
        known = any("table2d" in line.lower() for line in spice.command("devhelp table2d"))
    except SpiceError:
        known = False
    if not known:
        if not TABLE_MODEL.is_file():
            raise PlaybackError(f"{TABLE_MODEL}: no XSPICE table library")
        spice.command(f"codemodel {TABLE_MODEL}")


def bias_current(pulldown, vgs, vds, vbs, temp=25.0, title="bias point"):
    """Drain current of a pull-down element alone at one DC point (op)."""
    text = deck.render("inverter_bias", title=title, options=deck.OPTIONS, temp=f"{temp:.9g}",
                       vgs=f"{vgs:.12g}", vds=f"{vds:.12g}", vbs=f"{vbs:.12g}", pulldown=pulldown)
    spice = instance()
    load_table_model(spice)
    start = len(spice.transcript())
    try:
        spice.load(text)
        spice.command("op")
        current = -float(spice.vector("i(vd)")[0])
        spice.command("destroy all")
        spice.command("remcirc")
    except SpiceError as error:
        raise PlaybackError(f"{title}: {error}{inverter.complaints(spice, start)}") from None
    found = inverter.complaints(spice, start)
    if found:
        raise PlaybackError(f"{title}{found}")
    return current


# runs

@dataclass(frozen=True)
class Case:
    kind: str
    point: inverter.Point


def simulate(case):
    load_table_model()
    return inverter.simulate(case.point)


def read_table(folder, device, temp):
    path = Path(folder) / lut.file_name(device, temp)
    try:
        return lut.read(path)
    except lut.LutError as error:
        raise PlaybackError(f"{error} (run `python -m warmvt devices`)") from None


def plan(fits, tables=TABLES, folder=None, fits_path=fitting.FITS):
    """Four cases at each supply: the transistor, the alpha-free and alpha 1 fits, and the table."""
    folder = Path(folder or runner.RUNS / "playback" / "tables")
    nfet, pfet = DEVICES
    cases, used = [], []
    for name in SUPPLIES:
        corner = corners.by_name(name)
        try:
            free = inverter.pick(fits, nfet, corner.temp, name, True, fits_path)
            one = inverter.pick(fits, nfet, corner.temp, name, False, fits_path)
            ramp = inverter.three_figures(RAMP * inverter.scale(free, corner.vdd))
            step, window = inverter.timing(free, corner.vdd, ramp)
        except inverter.InverterError as error:
            raise PlaybackError(str(error)) from None
        table = read_table(tables, nfet, corner.temp)
        path, gates, drains = write_table(table, folder)
        point = inverter.Point(name, nfet, pfet, "rails", corner.vdd, corner.temp, ramp, step, window, (name,))
        pulldowns = ("", behavioural(free), behavioural(one), table_element(path, gates, drains))
        cases += [Case(kind, replace(point, pulldown=pulldown)) for kind, pulldown in zip(KINDS, pulldowns)]
        used.append((name, free, one))
    return cases, used


# report

def body(cases, outcomes, used, fits_path=fitting.FITS, tables=TABLES):
    measured = {(case.point.supply, case.kind): outcome and outcome["tphl"] for case, outcome in zip(cases, outcomes)}
    rows = []
    for name, free, one in used:
        point = next(case.point for case in cases if case.point.supply == name)
        reference = measured[name, "transistor"]
        cells = [name, f"{point.vdd:g}", f"{point.temp:g}", inverter.seconds(point.ramp), inverter.seconds(reference)]
        for kind in KINDS[1:]:
            value = measured[name, kind]
            error = None if value is None or reference is None else value / reference - 1
            cells += [inverter.seconds(value), inverter.percent(error)]
        rows.append(cells)
    delays = inverter.table(("supply", "VDD (V)", "temp (C)", "T", "transistor", "fit, alpha free", "error",
                             "fit, alpha 1", "error", "table", "error"), rows)
    parameters = inverter.table(
        ("region", "temp (C)", "alpha mode", "Vth0 (V)", "gamma", "beta (A/V^alpha)", "alpha", "vgs (V)"),
        [(fit.region, f"{fit.temp:g}", "free" if fit.alpha_free else "1", f"{fit.vth0:.4g}", f"{fit.gamma:.4g}",
          f"{fit.beta:.4g}", f"{fit.alpha:.4g}", f"{fit.vgs_low:g} to {fit.vgs_high:g}")
         for _, free, one in used for fit in (free, one)])
    text = [
        "", "# Playback of the fits and the look-up table", "",
        "The test inverter of reports/inverter.md is run in ngspice with its nfet replaced by a model of the "
        "nfet, and its delay is compared with that of the transistor inverter at the same point. The pfet "
        "pfet_01v8 (W 1 um, L 0.15 um) stays a transistor, both bodies are at the rails, the load is "
        f"{inverter.CL * 1e15:g} fF and T is {RAMP} times tau = CL VDD / Id(VDD) of the alpha-free fit. The error "
        "is the model's delay over the transistor's, less 1. The errors gate nothing.",
        "",
        "The fits are played back as a B source between drain and source with current "
        "(beta/2)(Vgs - Vth)^alpha above Vth = Vth0 - gamma Vbs in saturation, times (2 - Vds/Vdsat)(Vds/Vdsat) "
        "below Vdsat = Vgs - Vth, and none below threshold. The body term is in the source but stays at zero "
        "here, because the bodies are at the rails. The fits are those of the supply's region at its "
        f"temperature for nfet_01v8 in {fits_path}.",
        "",
        *parameters,
        "",
        "The look-up table is played back with the XSPICE table2D code model (bilinear in the value) on the "
        f"drain current of nfet_01v8 over vgs and vds at vbs 0 from {tables}, at the point's temperature. A row "
        "of zero current at vds 0 is added, because the table starts at vds 0.05 V and the device carries no "
        "current without a drain voltage. The code model leaves its output unset outside its grid, so its "
        "inputs are clamped to the grid by B sources. ngspice sets trtol to 1 for every deck with an XSPICE "
        "device.",
        "",
        "Neither model has any capacitance, so the transistor's gate-drain and drain junction charge is "
        "missing from every playback.",
        "",
        "## Delays", "",
        *delays,
    ]
    return "\n".join(text) + "\n"


def main(fits_path=fitting.FITS, tables=TABLES, report=REPORT, count=None):
    """Run every case and write the report; 1 where a run failed or its output never fell."""
    started = time.time()
    try:
        fits = inverter.read_fits(fits_path)
    except inverter.InverterError as error:
        raise PlaybackError(str(error)) from None
    cases, used = plan(fits, tables, fits_path=fits_path)
    print(f"warmvt playback: {len(cases)} runs at {', '.join(SUPPLIES)}", file=sys.stderr, flush=True)
    outcomes, failures = runner.run(simulate, cases, "playback", count=count)
    for case, error in failures:
        print(f"warmvt playback: {case.kind} at {case.point.supply}: {error.splitlines()[0]}", file=sys.stderr)
    provenance.write(report, COMMAND, body(cases, outcomes, used, fits_path, tables))
    print(f"warmvt playback: wrote {report}", file=sys.stderr)

    # print each error
    missing = 0
    reference = {case.point.supply: outcome["tphl"] for case, outcome in zip(cases, outcomes)
                 if case.kind == "transistor" and outcome}
    for case, outcome in zip(cases, outcomes):
        if outcome is None or outcome["tphl"] is None:
            missing += 1
            print(f"warmvt playback: {case.kind} at {case.point.supply}: no delay", file=sys.stderr)
            continue
        base = reference.get(case.point.supply)
        error = "" if base is None or case.kind == "transistor" else f", {inverter.percent(outcome['tphl'] / base - 1)}"
        print(f"warmvt playback: {case.point.supply}, {case.kind}: tphl {inverter.seconds(outcome['tphl'])}{error}",
              file=sys.stderr)
    print(f"warmvt playback: {len(cases) - missing} of {len(cases)} runs measured, {time.time() - started:.0f} s",
          file=sys.stderr)
    return 1 if missing else 0

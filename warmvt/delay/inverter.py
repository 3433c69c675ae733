"""Test inverter"""

import re
import statistics
import sys
import time
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np

from warmvt import corners, runner
from warmvt.delay import closed_form, ramp_ode
from warmvt.device import fit as fitting
from warmvt.device import sweep
from warmvt.report import provenance
from warmvt.spice import cache, deck, measure, models
from warmvt.spice.ngspice import SpiceError, instance

REPORT = Path("reports/inverter.md")
COMMAND = "python -m warmvt inverter"
PROCESS = "tt"
CL = 50e-15

# ramp times in units of the fit's discharge time, and the transient's limits
RAMPS = (2, 8, 32)
STEPS = 50
SETTLE = 4
GROWTH = 4
TRIES = 4

PAIRS = {"01v8": ("nfet_01v8", "pfet_01v8"), "01v8_lvt": ("nfet_01v8_lvt", "pfet_01v8_lvt")}
FORMS = {"rails": 10, "gate": 15}
LVT_SUPPLIES = ("tt_025C_1v80", "nearvt", "subvt")
ABOVE = (("1v20", 1.2, 25.0),)
CLASSICAL = "classical"

# tying a body to the gate forward-biases its junctions by up to vdd
BODY_DRIVEN_LIMIT = 0.5

# XSPICE code models report a bad table this way and leave their output unset
COMPLAINTS = re.compile(r"cannot open file|not enough (data|numbers)|too many numbers|exceeds table limits",
                        re.IGNORECASE)


class InverterError(ValueError):
    pass


@dataclass(frozen=True)
class Point:
    supply: str
    nfet: str
    pfet: str
    body: str
    vdd: float
    temp: float
    ramp: float
    step: float
    window: float
    regions: tuple = ()
    pullup: bool = True
    pulldown: str = ""
    tries: int = TRIES
    cl: float = CL

    @property
    def devices(self):
        return next((name for name, pair in PAIRS.items() if pair == (self.nfet, self.pfet)),
                    f"{self.nfet}, {self.pfet}")

    @property
    def transistors(self):
        return self.pullup and not self.pulldown

    def title(self):
        pullup = self.pfet if self.pullup else "no pull-up"
        pulldown = self.nfet if not self.pulldown else "own pull-down"
        return (f"{self.supply}, {pulldown} and {pullup}, bodies to the {self.body}, "
                f"vdd {self.vdd:g} V, T {self.ramp:.4g} s")


def three_figures(value):
    return float(f"{value:.3g}")


# fits

def read_fits(path=fitting.FITS):
    try:
        return fitting.load(path)
    except fitting.FitError as error:
        raise InverterError(str(error)) from None


def pick(fits, device, temp, region, alpha_free, path=fitting.FITS):
    try:
        return fitting.fit_at(fits, device, temp, region, alpha_free)
    except fitting.FitError as error:
        mode = "alpha free" if alpha_free else "alpha 1"
        raise InverterError(f"{path}: no fit of {device} at {temp:g} C, region {region}, {mode}: {error}") from None


def scale(fit, vdd, body="rails", cl=CL):
    """CL vdd / Id at vgs = vdd, the discharge time at the fit's full current."""
    current = fit.current(vdd, vdd if body == "gate" else 0.0)
    if not current > 0:
        raise InverterError(f"{fit.device} at {fit.temp:g} C, region {fit.region}: the fit gives no current "
                            f"at vgs {vdd:g} V, so no ramp time can be chosen from it")
    return cl * vdd / current


def timing(fit, vdd, ramp, body="rails", cl=CL):
    """tmax and the first window from the fit's own discharge, integrated without the pfet.

    The expected delay is the time from the nfet's turn-on to the output's 50 % point,
    because tphl itself can be near zero while the output still takes that long to fall.
    """
    try:
        expected = ramp_ode.tphl("plain" if body == "rails" else "body-driven", vdd, ramp, fit.vth0, fit.beta, cl,
                                 fit.gamma, alpha=fit.alpha)
    except ramp_ode.RampError as error:
        raise InverterError(f"{fit.device} at {fit.temp:g} C, region {fit.region}: {error}") from None
    turn_on = fit.vth0 if body == "rails" else fit.vth0 / (1 + fit.gamma)
    duration = expected.t50 - ramp * min(1.0, max(0.0, turn_on / vdd))
    return min(duration, ramp) / STEPS, max(ramp, expected.t50) + SETTLE * duration


def points_at(fits, supply, vdd, temp, devices, body, regions, path=fitting.FITS):
    nfet, pfet = PAIRS[devices]
    free = pick(fits, nfet, temp, regions[0], True, path)
    fixed = [pick(fits, nfet, temp, region, False, path) for region in regions]
    tau = scale(fixed[0], vdd, body)
    points = []
    for multiple in RAMPS:
        ramp = three_figures(multiple * tau)
        step, window = timing(free, vdd, ramp, body)
        points.append(Point(supply, nfet, pfet, body, vdd, temp, ramp, step, window, tuple(regions)))
    return points


def plan(fits, path=fitting.FITS):
    """Every use-case supply at its own temperature, a second above-threshold supply, lvt pairs and DTMOS."""
    points = []
    for corner in corners.load():
        regions = (corner.name, CLASSICAL) if corner.name == "tt_025C_1v80" else (corner.name,)
        points += points_at(fits, corner.name, corner.vdd, corner.temp, "01v8", "rails", regions, path)
        if corner.vdd <= BODY_DRIVEN_LIMIT:
            points += points_at(fits, corner.name, corner.vdd, corner.temp, "01v8", "gate", regions, path)
        if corner.name in LVT_SUPPLIES:
            points += points_at(fits, corner.name, corner.vdd, corner.temp, "01v8_lvt", "rails", regions, path)
    for supply, vdd, temp in ABOVE:
        points += points_at(fits, supply, vdd, temp, "01v8", "rails", (CLASSICAL,), path)
    return points


# simulation

def deck_text(point, folder):
    include = models.write_include(folder, PROCESS)
    nfet, pfet = sweep.DEVICES[point.nfet], sweep.DEVICES[point.pfet]
    nbody, pbody = ("0", "vdd") if point.body == "rails" else ("in", "in")
    pullup = (f"xmp out in vdd {pbody} sky130_fd_pr__{pfet.name} w={pfet.w:g} l={pfet.l:g}"
              if point.pullup else "* no pull-up")
    pulldown = point.pulldown or f"xmn out in 0 {nbody} sky130_fd_pr__{nfet.name} w={nfet.w:g} l={nfet.l:g}"
    initial = "" if point.pullup else f".ic v(out)={point.vdd:.9g}"
    saved = ["v(in)", "v(out)"]
    if point.transistors:
        saved += [f"@m.xmn.msky130_fd_pr__{nfet.name}[id]", f"@m.xmp.msky130_fd_pr__{pfet.name}[id]"]
    return deck.render("inverter", title=point.title(), include=include.resolve(), options=deck.OPTIONS,
                       temp=f"{point.temp:.9g}", vdd=f"{point.vdd:.9g}", ramp=f"{point.ramp:.9g}",
                       pullup=pullup, pulldown=pulldown, cl=f"{point.cl:.9g}", initial=initial,
                       save=".save " + " ".join(saved))


def complaints(spice, start):
    """Code-model messages since a transcript line, as a suffix for an error."""
    found = [line.strip() for line in spice.transcript()[start:] if COMPLAINTS.search(line)]
    return "" if not found else ": " + " | ".join(found[:3])


def _fall(job, point):
    """The output's first fall through vdd/2, and the pfet to nfet current ratio there."""
    spice = instance()
    start = len(spice.transcript())
    try:
        times = job.vector("time")
        out = job.vector("v(out)")
    except SpiceError as error:
        raise InverterError(f"{point.title()}: {error}{complaints(spice, start)}") from None
    found = complaints(spice, start)
    if found:
        raise InverterError(f"{point.title()}{found}")
    if abs(out[0] - point.vdd) > 0.02 * point.vdd:
        raise InverterError(f"{point.title()}: the output starts at {out[0]:.4g} V, not at vdd")
    try:
        t50 = measure.crossing(times, out, point.vdd / 2, "fall")
    except measure.MeasureError:
        return {"crossed": 0.0, "t50": -1.0, "ratio": -1.0}

    # take both channel currents at the crossing
    ratio = -1.0
    if point.transistors:
        nfet = job.vector(f"@m.xmn.msky130_fd_pr__{point.nfet}[id]")
        pfet = job.vector(f"@m.xmp.msky130_fd_pr__{point.pfet}[id]")
        ratio = abs(np.interp(t50, times, pfet)) / abs(np.interp(t50, times, nfet))
    return {"crossed": 1.0, "t50": t50, "ratio": ratio}


def simulate(point, folder=None):
    """tphl of one point; a point whose output has not fallen by the last window has none."""
    job = cache.Job(deck_text(point, folder or runner.folder()), code=(Path(__file__),))
    window = point.window
    params = {"vdd": point.vdd, "nfet": point.nfet, "pfet": point.pfet, "transistors": point.transistors}
    try:
        for attempt in range(1, point.tries + 1):
            stop, _ = deck.stop_time(window, point.step)
            job.command(f"tran {point.step:.6g} {stop:.9g} 0 {point.step:.6g}")
            figures = job.measure("fall", params, lambda: _fall(job, point))
            job.command("destroy all")
            if figures["crossed"]:
                ratio = figures["ratio"] if figures["ratio"] >= 0 else None
                return {"tphl": figures["t50"] - point.ramp / 2, "ratio": ratio, "window": stop, "tries": attempt}
            window *= GROWTH
    finally:
        job.close()
    return {"tphl": None, "ratio": None, "window": stop, "tries": point.tries}


# comparison

@dataclass(frozen=True)
class Row:
    point: Point
    region: str
    estimate: closed_form.Estimate
    tphl: float | None
    bare: float | None
    ratio: float | None

    def _against(self, measured):
        if measured is None or self.estimate.value is None:
            return None
        return self.estimate.value / measured - 1

    @property
    def error(self):
        return self._against(self.tphl)

    @property
    def valid(self):
        return self.error is not None and self.estimate.valid

    @property
    def bare_error(self):
        return self._against(self.bare)

    @property
    def pmos(self):
        """Share of the inverter's delay that the pull-up adds; the delay without it can be negative."""
        if self.tphl is None or self.bare is None or self.tphl == 0:
            return None
        return (self.tphl - self.bare) / abs(self.tphl)


def estimate(point, fit):
    """The closed form of the point's bodies with the nfet's alpha = 1 fit."""
    if fit.alpha != 1:
        raise InverterError(f"{fit.device}, region {fit.region}: the closed forms need the alpha = 1 fit, "
                            f"not alpha {fit.alpha:g}")
    return closed_form.tphl(FORMS[point.body], point.vdd, point.ramp, fit.vth0, fit.beta, point.cl, fit.gamma)


def summary(rows):
    """Per supply: points, flagged, failed, and the median and worst error over valid points."""
    groups = {}
    for row in rows:
        groups.setdefault(row.point.supply, []).append(row)
    lines = []
    for supply, members in groups.items():
        errors = [row.error for row in members if row.valid]
        lines.append({
            "supply": supply, "vdd": members[0].point.vdd, "temp": members[0].point.temp,
            "points": len(members),
            "flagged": sum(1 for row in members if row.estimate.flags),
            "failed": sum(1 for row in members if row.tphl is None),
            "valid": len(errors),
            "median": statistics.median(abs(error) for error in errors) if errors else None,
            "worst": max(errors, key=abs) if errors else None,
        })
    return lines


# report

def seconds(value):
    if value is None:
        return "no value"
    for unit, size in (("ps", 1e-12), ("ns", 1e-9), ("us", 1e-6), ("ms", 1e-3)):
        if abs(value) < 1000 * size:
            return f"{value / size:.4g} {unit}"
    return f"{value:.4g} s"


def percent(value, digits=3):
    return "no value" if value is None else f"{100 * value:+.{digits}g} %"


def table(head, rows):
    lines = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    return lines + ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]


def flags(row):
    if row.tphl is None:
        return "failed"
    return ", ".join(sorted(row.estimate.flags)) or "none"


def body(rows, fits_path=fitting.FITS):
    points = table(
        ("supply", "devices", "bodies", "VDD (V)", "temp (C)", "T", "ngspice", "no pfet", "fit region",
         "closed form", "error", "error, no pfet", "flags"),
        [(row.point.supply, row.point.devices, row.point.body, f"{row.point.vdd:g}", f"{row.point.temp:g}",
          seconds(row.point.ramp), seconds(row.tphl), seconds(row.bare), row.region,
          seconds(row.estimate.value), percent(row.error), percent(row.bare_error), flags(row)) for row in rows])
    supplies = table(
        ("supply", "VDD (V)", "temp (C)", "points", "flagged", "failed", "median error", "worst error"),
        [(line["supply"], f"{line['vdd']:g}", f"{line['temp']:g}", line["points"], line["flagged"], line["failed"],
          "no valid point" if line["median"] is None else f"{100 * line['median']:.3g} %",
          percent(line["worst"])) for line in summary(rows)])

    # keep one row per simulated point for the pull-up's share
    seen = {}
    for row in rows:
        seen.setdefault(row.point, row)
    large = [row for row in seen.values() if row.pmos is not None and abs(row.pmos) > 0.1]
    pmos = table(("supply", "devices", "bodies", "T", "ngspice", "no pfet", "change", "pfet/nfet current"),
                 [(row.point.supply, row.point.devices, row.point.body, seconds(row.point.ramp), seconds(row.tphl),
                   seconds(row.bare), percent(row.pmos), "no value" if row.ratio is None else f"{row.ratio:.3g}")
                  for row in large])
    text = [
        "", "# Test inverter against the closed forms", "",
        "The test inverter is an nfet and a pfet of the kit's tt models driven straight from a ramp source, "
        "0 V at t = 0 rising linearly to VDD at t = T, with no coupling capacitor. The output is loaded by "
        f"CL {CL * 1e15:g} fF and starts at VDD from the DC operating point. tphl is the time at which the "
        "output falls through VDD/2 less T/2, the time at which the input crosses VDD/2. The devices 01v8 are "
        "nfet_01v8 (W 0.65 um, L 0.15 um) with pfet_01v8 (W 1 um, L 0.15 um), and 01v8_lvt are nfet_01v8_lvt "
        "(W 0.65 um, L 0.15 um) with pfet_01v8_lvt (W 1 um, L 0.35 um). With bodies to the rails the nfet body "
        "is at 0 and the pfet body at VDD. With bodies to the gate both bodies are tied to the input, which is "
        f"run at {BODY_DRIVEN_LIMIT:g} V and below only, because a higher supply would forward-bias the junctions "
        "too far.",
        "",
        'Each point is compared with equation 10 (bodies to the rails) or 15 (bodies to the gate) of "The '
        'Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input", sections 3 and 4, evaluated '
        f"with the nfet's alpha = 1 fit from {fits_path} of the supply's region at the point's temperature. "
        "The points at 1.8 V are compared with the classical fit as well, and those at 1.2 V (supply 1v20), "
        "where no region has its supply, with the classical fit only. The error is the closed form's delay "
        "over the ngspice delay, less 1, and the error without the pfet is taken the same way against the "
        "inverter without its pfet (see below). The flags are those of the closed forms, and a flagged point "
        "gives no value or keeps one outside its regime, so the median and worst errors are taken over "
        "unflagged points only. The errors gate nothing.",
        "",
        f"The ramp times are {', '.join(str(multiple) for multiple in RAMPS)} times tau = CL VDD / Id(VDD), "
        "with Id from the same alpha = 1 fit (at Vbs = VDD for bodies to the gate), so that each supply holds "
        "points on both sides of the closed forms' regime. The transient's tmax is 1/"
        f"{STEPS} of the smaller of T and the expected delay, which is the time that the nfet's alpha-free fit "
        "of the region takes from turn-on to the output's 50 % point in the ramp integration without the pfet. "
        f"The first window ends {SETTLE} expected delays after the later of the ramp's end and that 50 % point. "
        f"A point whose output has not crossed VDD/2 is run again with a window {GROWTH} times longer, {TRIES} "
        "tries at most, and a point that never crosses is failed and has no value. Every point uses "
        "the tt models, which are those of the device sweeps behind the fits, so the ss_n40C_1v28 supply runs "
        "at its own supply and temperature with tt devices. The bodies never take a corner's bias.",
        "", "## Points", "", *points, "",
        "## Error per supply", "",
        "A point compared with two fits counts twice. The median is of the magnitude of the error, and the worst "
        "error keeps its sign.", "", *supplies, "",
        "## PMOS current", "",
        'Near and below threshold the PMOS still conducts while the NMOS discharges the output ("Characteristics '
        'of Depletion-Type CMOS Gates", Asano, Nose and Sakurai, section 3), so the discharge current is the '
        "difference of the two. The closed forms leave the PMOS current out. The no pfet column is the same "
        "point with the pfet removed and the output set to VDD by an initial condition. The change is the "
        "difference of the two delays over the magnitude of the ngspice delay, and the current ratio is that of "
        "the pfet's channel current to the nfet's at the output's 50 % point.",
        "",
    ]
    if large:
        text += ["The pfet changes the delay by more than 10 % at these points.", "", *pmos]
    else:
        text += ["The pfet changes the delay by 10 % or less at every point."]
    return "\n".join(text) + "\n"


def comparisons(fits, points, results, path=fitting.FITS):
    """Rows of (point, fit region) from the results of each point with and without its pfet."""
    rows = []
    for point in points:
        full = results[point] or {"tphl": None, "ratio": None}
        bare = results[replace(point, pullup=False)] or {"tphl": None}
        for region in point.regions:
            fit = pick(fits, point.nfet, point.temp, region, False, path)
            rows.append(Row(point, region, estimate(point, fit), full["tphl"], bare["tphl"], full["ratio"]))
    return rows


def main(fits_path=fitting.FITS, report=REPORT, count=None):
    """Run every point, write the report and print the error per supply; 1 where a point failed."""
    started = time.time()
    fits = read_fits(fits_path)
    points = plan(fits, fits_path)
    tasks = points + [replace(point, pullup=False) for point in points]
    print(f"warmvt inverter: {len(points)} points, each with and without its pfet", file=sys.stderr, flush=True)
    outcomes, failures = runner.run(simulate, tasks, "inverter", count=count)
    for task, error in failures:
        print(f"warmvt inverter: {task.title()}: {error.splitlines()[0]}", file=sys.stderr)
    results = dict(zip(tasks, outcomes))

    rows = comparisons(fits, points, results, fits_path)
    provenance.write(report, COMMAND, body(rows, fits_path))
    print(f"warmvt inverter: wrote {report}", file=sys.stderr)

    # print the error per supply
    for line in summary(rows):
        median = "none" if line["median"] is None else f"{100 * line['median']:.3g} %"
        print(f"warmvt inverter: {line['supply']} ({line['vdd']:g} V, {line['temp']:g} C): {line['points']} points, "
              f"{line['flagged']} flagged, {line['failed']} failed, error over {line['valid']} valid points "
              f"median {median}, worst {percent(line['worst'])}", file=sys.stderr)
    missing = [task for task, outcome in results.items() if outcome is None or outcome["tphl"] is None]
    for task in missing:
        if results[task] is not None:
            print(f"warmvt inverter: {task.title()}: no fall through vdd/2 within {seconds(results[task]['window'])}",
                  file=sys.stderr)
    print(f"warmvt inverter: {len(tasks) - len(missing)} of {len(tasks)} runs measured, "
          f"{time.time() - started:.0f} s", file=sys.stderr)
    return 1 if missing else 0

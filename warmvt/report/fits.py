"""Alpha-power fit report"""

from pathlib import Path

import numpy as np

from warmvt.device import fit as fitting
from warmvt.device import sweep
from warmvt.report import histograms, provenance

REPORT = Path("reports/fits.md")
COMMAND = fitting.COMMAND


def _devices(residuals):
    names = {key[0] for key in residuals}
    return [name for name in sweep.DEVICES if name in names] + sorted(names - set(sweep.DEVICES))


def _regions(fits, device):
    """Corners in the lock's order, then the classical region."""
    names = []
    for fit in fits:
        if fit.device == device and fit.region not in names:
            names.append(fit.region)
    return [name for name in names if name != fitting.CLASSICAL] + [fitting.CLASSICAL]


def _cell(values):
    median, worst = fitting.statistics(values)
    return f"{100 * median:.1f} / {100 * worst:.1f}"


def _pooled(residuals, device, alpha_free):
    return np.concatenate([values for key, values in sorted(residuals.items())
                           if key[0] == device and key[3] == alpha_free])


def body(fits, residuals):
    """fits as made by fit.fit_table; residuals as made by fit.held_residuals."""
    devices = _devices(residuals)
    temps = sorted({key[1] for key in residuals})
    first = {device: next(fit for fit in fits if fit.device == device) for device in devices}
    held = ", ".join(f"{temp:g} C" for temp in fitting.HELD_TEMPS)
    fitted = sorted({fit.temp for fit in fits if not fit.interpolated})
    neighbours = " and ".join(f"{temp:g} C" for temp in _neighbours(fitted, fitting.HELD_TEMPS[0]))
    lines = [
        "# Alpha-power fits",
        "",
        "The drain current of each device is fitted with the alpha-power law of equation (1) of "
        "\"The Approximate Delay Equations of DTMOS Circuits, in the Case of Slow Input\", "
        "Id = (beta/2)(Vgs - Vth)^alpha with Vth = Vth0 - gamma Vbs, and no current below Vth. "
        "beta is in A/V^alpha. The fits use lmfit on the relative error of the current, "
        "(model - table)/table, at one drain voltage each.",
        "",
        "Most devices' constant-current thresholds (reports/devices.md) lie above the low supplies "
        "of the lock, so a single fit above threshold would never see where the cells operate. "
        "Each device and temperature is therefore fitted once per corner of the lock. The corner's supply "
        "is the drain voltage, and the gate runs from half the supply to the supply plus the "
        "device's forward body bias at that corner, if any. The classical region has a drain "
        f"voltage of {fitting.CLASSICAL_VDS:g} V and a gate from "
        f"{1000 * fitting.CLASSICAL_MARGIN:g} mV above the constant-current threshold at that drain "
        f"voltage and vbs 0, up to {fitting.CLASSICAL_VDS:g} V. Every body plane of the tables is "
        "used. Each region is fitted with alpha free in "
        f"[{fitting.ALPHA_RANGE[0]:g}, {fitting.ALPHA_RANGE[1]:g}] and again with alpha = 1, and "
        "its parameters are effective values for that region alone.",
        "",
        "Every third gate voltage (grid index k of the 25 mV axis with k mod 3 = 2), the whole "
        f"vbs = {fitting.HELD_PLANE:g} V plane and the whole {held} table are left out of every fit. "
        f"At {held} the parameters are interpolated linearly in temperature between the {neighbours} "
        "fits of the same device, region and alpha. The residuals below are taken at those left-out "
        f"points of each fit's domain alone, and at {held} at every point of the gate range that "
        f"both neighbouring fits share. A fit needs {fitting.POINTS_PER_PARAMETER} fit points per "
        "free parameter on two body planes at least. A point whose drain current is not positive "
        "carries no relative error and is left out of both the fit and the residuals.",
        "",
        "| device | W (um) | L (um) |",
        "|---|---:|---:|",
    ]
    lines += [f"| {device} | {first[device].w:g} | {first[device].l:g} |" for device in devices]

    # residual tables, alpha free
    lines += ["", "## Residuals with alpha free", "",
              "Median / worst absolute relative error (%) of the drain current at the left-out points."]
    head = "| region | " + " | ".join(f"{temp:g} C" for temp in temps) + " |"
    rule = "|---|" + "---:|" * len(temps)
    for device in devices:
        lines += ["", f"### {device}", "", head, rule]
        for region in _regions(fits, device):
            lines.append(f"| {region} | " + " | ".join(_cell(residuals[device, temp, region, True])
                                                       for temp in temps) + " |")

    # alpha = 1 summary
    lines += ["", "## Residuals over every region and temperature", "",
              "Median and worst absolute relative error (%) at every left-out point of a device.", "",
              "| device | median | worst | alpha free, median | alpha free, worst |",
              "|---|---:|---:|---:|---:|"]
    for device in devices:
        fixed = fitting.statistics(_pooled(residuals, device, False))
        free = fitting.statistics(_pooled(residuals, device, True))
        lines.append(f"| {device} | {100 * fixed[0]:.1f} | {100 * fixed[1]:.1f} | "
                     f"{100 * free[0]:.1f} | {100 * free[1]:.1f} |")

    # parameters at 25 C
    lines += ["", "## Parameters at 25 C", "",
              "Alpha-free fits. vgs is the fitted gate range and points the number of fit points.", "",
              "| device | region | vth0 (V) | gamma | beta (A/V^alpha) | alpha | vds (V) | vgs (V) | points |",
              "|---|---|---:|---:|---:|---:|---:|---|---:|"]
    for device in devices:
        for region in _regions(fits, device):
            fit = fitting.fit_at(fits, device, 25.0, region, True)
            lines.append(f"| {device} | {region} | {fit.vth0:.3f} | {fit.gamma:.3f} | {fit.beta:.3e} | "
                         f"{fit.alpha:.2f} | {fit.vds:g} | {fit.vgs_low:.3f} to {fit.vgs_high:.3f} | "
                         f"{fit.points} |")
    planes = sorted({value for fit in fits for value in fit.vbs})
    lines += ["", f"The fits use the body planes {', '.join(f'{value:g}' for value in planes)} V. "
              "You can load every fit from build/fit/fits.json with warmvt.device.fit.load, and the "
              "histograms of the left-out residuals are drawn under build/fit, one per device."]
    lines += ["", "## Bounds and unusable points", "", _limits(fits)]
    return "\n".join(lines)


def _neighbours(temps, temp):
    below = [value for value in temps if value < temp]
    above = [value for value in temps if value > temp]
    return ([below[-1]] if below else []) + ([above[0]] if above else [])


def _name(fit, extra=""):
    mode = "alpha free" if fit.alpha_free else "alpha = 1"
    return f"{fit.device} at {fit.temp:g} C in {fit.region} ({mode}{extra})"


def _limits(fits):
    """Counted facts on fits that end at a bound or lost points."""
    fitted = [fit for fit in fits if not fit.interpolated]
    free = [fit for fit in fitted if fit.alpha_free]
    lines = []
    for bound, value in (("upper", fitting.ALPHA_RANGE[1]), ("lower", fitting.ALPHA_RANGE[0])):
        ended = [fit for fit in free if abs(fit.alpha - value) < 1e-3]
        counts = {}
        for fit in ended:
            counts[fit.region] = counts.get(fit.region, 0) + 1
        where = ", ".join(f"{region} {count}" for region, count in counts.items())
        lines.append(f"Alpha ends at its {bound} bound of {value:g} in {len(ended)} of the {len(free)} "
                     f"alpha-free fits" + (f" (by region: {where})." if ended else "."))
    negative = [_name(fit) for fit in fitted if fit.gamma < 0]
    lines.append("Gamma is negative for " + (", ".join(negative) if negative else "no fit") + ".")
    dropped = [_name(fit, f", {fit.dropped} points") for fit in fitted if fit.dropped]
    lines.append("Points without a positive current were left out of "
                 + (", ".join(dropped) if dropped else "no fit") + ".")
    return " ".join(lines)


def write(fits, residuals, report=REPORT):
    return provenance.write(report, COMMAND, body(fits, residuals))


def draw(residuals, folder):
    """One histogram per device of the alpha-free residuals over every region and temperature."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    paths = []
    for device in _devices(residuals):
        values = 100 * _pooled(residuals, device, True)

        paths.append(histograms.histogram(values, folder / f"{device}.png", "(model - table)/table (%)",
                                          "points", f"{device}: left-out points, alpha free", bins=50))
    return paths

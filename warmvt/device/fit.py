"""Alpha-power fits"""

import json
import math
import os
import sys
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import lmfit
import numpy as np

from warmvt import corners, runner
from warmvt.device import lut, sweep

FITS = Path("build/fit/fits.json")
FOLDER = Path("build/fit")
COMMAND = "python -m warmvt fit"
LUT_COMMAND = "python -m warmvt devices"

VGS_STEP = 0.025
HELD_PLANE = -0.3
HELD_TEMPS = (50.0,)
CLASSICAL = "classical"
CLASSICAL_VDS = 1.8
CLASSICAL_MARGIN = 0.05
POINTS_PER_PARAMETER = 3
ALPHA_RANGE = (0.5, 4.0)
GAMMA_RANGE = (-1.0, 2.0)
GAMMA_START = 0.2
ALPHA_START = 1.5


class FitError(ValueError):
    pass


def threshold(vth0, gamma, vbs):
    """Vth = Vth0 - gamma Vbs; forward body bias is a positive vbs for both types."""
    return vth0 - gamma * vbs


def law(vgs, vbs, vth0, gamma, beta, alpha):
    """Saturation current (beta/2)(vgs - Vth)^alpha, zero below threshold; beta in A/V^alpha."""
    overdrive = np.asarray(vgs, dtype=float) - threshold(vth0, gamma, np.asarray(vbs, dtype=float))
    return np.where(overdrive > 0, beta / 2 * np.clip(overdrive, 0, None) ** alpha, 0.0)


@dataclass(frozen=True)
class Fit:
    device: str
    temp: float
    region: str
    alpha_free: bool
    vth0: float
    gamma: float
    beta: float
    alpha: float
    w: float
    l: float
    vds: float
    vgs_low: float
    vgs_high: float
    vbs: tuple
    points: int
    interpolated: bool = False
    dropped: int = 0

    def threshold(self, vbs=0.0):
        return threshold(self.vth0, self.gamma, vbs)

    def current(self, vgs, vbs=0.0):
        """Saturation current (beta/2)(vgs - Vth)^alpha, zero below threshold; beta in A/V^alpha."""
        value = law(vgs, vbs, self.vth0, self.gamma, self.beta, self.alpha)
        return float(value) if value.ndim == 0 else value


def save(fits, path=FITS):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    temporary = path.with_name(path.name + ".part")
    temporary.write_text(json.dumps([asdict(fit) for fit in fits], indent=1))
    os.replace(temporary, path)


def load(path=FITS):
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: no fits (run `python -m warmvt fit`)")
    try:
        rows = json.loads(path.read_text())
    except ValueError as error:
        raise FitError(f"{path}: {error}") from None
    if not isinstance(rows, list) or not rows:
        raise FitError(f"{path}: not a list of fits")
    try:
        fits = [Fit(**dict(row, vbs=tuple(row["vbs"]))) for row in rows]
    except KeyError as error:
        raise FitError(f"{path}: a fit has no field {error}") from None
    except (ValueError, TypeError) as error:
        raise FitError(f"{path}: {error}") from None
    for fit in fits:
        values = (fit.vth0, fit.gamma, fit.beta, fit.alpha)
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
            raise FitError(f"{path}: {fit.device} at {fit.temp:g} C, {fit.region}: a parameter is not finite")
    return fits


@dataclass(frozen=True)
class Region:
    name: str
    vds: float
    vgs_low: float
    vgs_high: float


@dataclass(frozen=True)
class Domain:
    device: str
    temp: float
    region: str
    w: float
    l: float
    vds: float
    vgs: np.ndarray
    vbs: np.ndarray
    current: np.ndarray
    usable: np.ndarray
    start: float | None = None

    def name(self):
        return f"{self.device} at {self.temp:g} C, region {self.region}"


def classical(table):
    """Above threshold at full drain voltage, from 50 mV past the constant-current threshold."""
    try:
        low = lut.threshold(table, vds=CLASSICAL_VDS, vbs=0.0)
    except lut.LutError as error:
        raise FitError(f"{table.device} at {table.temp:g} C, region {CLASSICAL}: {error}") from None
    return Region(CLASSICAL, CLASSICAL_VDS, low + CLASSICAL_MARGIN, CLASSICAL_VDS)


def regions(table, corner_list):
    """One region per corner of the lock, then the classical one."""
    device = sweep.DEVICES.get(table.device)
    if device is None:
        raise FitError(f"no device {table.device!r}: warmvt fits {', '.join(sweep.DEVICES)}")
    found = []
    for corner in corner_list:
        forward = corner.fbbn if device.polarity == "n" else corner.fbbp
        found.append(Region(corner.name, corner.vdd, corner.vdd / 2, corner.vdd + max(0.0, forward)))
    found.append(classical(table))
    return found


def domain(table, region):
    """The table's points of one region: one drain plane, every body plane, the gate voltages inside.

    A point whose current is not positive carries no relative error, so it is marked unusable
    and left out of the fit and of the residuals; a fit records how many there were.
    """
    where = f"{table.device} at {table.temp:g} C, region {region.name}"
    rows = np.nonzero(np.isclose(table.vds, region.vds, rtol=0, atol=1e-9))[0]
    if not rows.size:
        raise FitError(f"{where}: vds {region.vds:g} V is not on the table's drain axis")
    inside = (table.vgs >= region.vgs_low - 1e-9) & (table.vgs <= region.vgs_high + 1e-9)
    current = table.values["id"][rows[0]][:, inside]
    if not np.all(np.isfinite(current)):
        raise FitError(f"{where}: a drain current is not finite")

    # start the threshold from the constant-current one at this drain voltage
    try:
        start = lut.threshold(table, vds=region.vds, vbs=0.0)
    except lut.LutError:
        start = None
    return Domain(table.device, float(table.temp), region.name, table.w, table.l, float(region.vds),
                  table.vgs[inside].copy(), table.vbs.copy(), current, current > 0, start)


def split(vgs, vbs):
    """Masks (fit, held) over the (vbs, vgs) plane of a domain.

    A point is held back when its gate voltage has grid index k with k % 3 == 2 on the
    25 mV axis from 0 V, or when it lies on the vbs = -0.3 V plane.
    """
    vgs = np.asarray(vgs, dtype=float)
    vbs = np.asarray(vbs, dtype=float)
    index = np.rint(vgs / VGS_STEP).astype(int)
    if not np.allclose(index * VGS_STEP, vgs, rtol=0, atol=1e-9):
        raise FitError(f"gate voltages {vgs.tolist()} are not all on the {1000 * VGS_STEP:g} mV grid")
    held = np.zeros((len(vbs), len(vgs)), dtype=bool)
    held[:, index % 3 == 2] = True
    held[np.isclose(vbs, HELD_PLANE, rtol=0, atol=1e-9), :] = True
    return ~held, held


def points(domain, mask):
    """Gate voltage, body voltage and current at the masked points that are usable, flat."""
    gate, body = np.meshgrid(domain.vgs, domain.vbs)
    mask = mask & domain.usable
    return gate[mask], body[mask], domain.current[mask]


def relative(model, data):
    return (model - data) / data


def statistics(residuals):
    """Median and worst of the absolute relative residuals."""
    values = np.abs(np.asarray(residuals, dtype=float)).ravel()
    if not values.size or not np.all(np.isfinite(values)):
        raise FitError("no finite residuals to summarise")
    return float(np.median(values)), float(np.max(values))


def _starts(domain, fit_vbs):
    """Initial thresholds, each below the domain's lowest gate voltage on every plane."""
    ceiling = domain.vgs[0] - GAMMA_START * max(0.0, -float(np.min(fit_vbs)))
    starts = [ceiling - 0.05, ceiling - 0.25, ceiling - 0.45]
    if domain.start is not None:
        starts.insert(0, min(domain.start, domain.vgs[0]) - 0.1)
    return starts


def fit_domain(domain, alpha_free):
    """Fit the law to the domain's fit points; the best of a few fixed starts is kept."""
    fit_mask, _ = split(domain.vgs, domain.vbs)
    gate, body, data = points(domain, fit_mask)
    varied = 4 if alpha_free else 3
    planes = np.unique(body)
    if len(data) < POINTS_PER_PARAMETER * varied or len(planes) < 2:
        raise FitError(f"{domain.name()}: {len(data)} fit points on body planes "
                       f"{', '.join(f'{value:g}' for value in planes)} V; "
                       f"an {'alpha-free' if alpha_free else 'alpha = 1'} fit needs "
                       f"{POINTS_PER_PARAMETER * varied} points on two planes at least")

    def residual(parameters):
        values = parameters.valuesdict()
        return relative(law(gate, body, values["vth0"], values["gamma"], values["beta"], values["alpha"]), data)

    best = None
    failures = []
    for start in _starts(domain, planes):
        alpha = ALPHA_START if alpha_free else 1.0

        # take beta from the start's shape, where it enters linearly
        shape = law(gate, body, start, GAMMA_START, 1.0, alpha) / data
        if not np.any(shape > 0):
            continue
        beta = float(np.sum(shape) / np.sum(shape * shape))

        parameters = lmfit.Parameters()
        parameters.add("vth0", value=start)
        parameters.add("gamma", value=GAMMA_START, min=GAMMA_RANGE[0], max=GAMMA_RANGE[1])
        parameters.add("beta", value=beta, min=0.0)
        parameters.add("alpha", value=alpha, min=ALPHA_RANGE[0], max=ALPHA_RANGE[1], vary=alpha_free)

        # lmfit's correlation step divides by zero uncertainties on an exact fit, so its warning is muted
        with np.errstate(invalid="ignore", divide="ignore"):
            result = lmfit.minimize(residual, parameters, method="least_squares", x_scale="jac")
        values = result.params.valuesdict()
        if not result.success or not all(math.isfinite(value) for value in values.values()):
            failures.append(f"start {start:.3f} V: {result.message}")
            continue
        if best is None or result.chisqr < best.chisqr:
            best = result
    if best is None:
        raise FitError(f"{domain.name()}, {'alpha free' if alpha_free else 'alpha = 1'}: no start "
                       f"converged ({'; '.join(failures) or 'no start left any point above threshold'})")

    values = best.params.valuesdict()
    if not values["beta"] > 0:
        raise FitError(f"{domain.name()}: beta came out {values['beta']:g}, not positive")
    return Fit(domain.device, domain.temp, domain.region, alpha_free, float(values["vth0"]),
               float(values["gamma"]), float(values["beta"]), float(values["alpha"]), domain.w,
               domain.l, domain.vds, float(domain.vgs[0]), float(domain.vgs[-1]),
               tuple(float(value) for value in planes), int(len(data)), dropped=int((~domain.usable).sum()))


def fit_table(table, corner_list):
    """Every region of one table, each with alpha free and with alpha = 1."""
    if float(table.temp) in HELD_TEMPS:
        raise FitError(f"{table.device} at {table.temp:g} C: that temperature is held back from the fits")
    fits = []
    for region in regions(table, corner_list):
        each = domain(table, region)
        fits += [fit_domain(each, True), fit_domain(each, False)]
    return fits


def training(tables):
    """The tables a fit may see: every temperature but the held-back ones."""
    return {key: table for key, table in tables.items() if float(key[1]) not in HELD_TEMPS}


def fit_at(fits, device, temp, region, alpha_free):
    """The fit at a fitted temperature, or one interpolated linearly between its neighbours."""
    same = sorted((fit for fit in fits if (fit.device, fit.region, fit.alpha_free) == (device, region, alpha_free)
                   and not fit.interpolated), key=lambda fit: fit.temp)
    mode = "alpha free" if alpha_free else "alpha = 1"
    if not same:
        raise FitError(f"{device}, region {region}, {mode}: no fit to take or interpolate from")
    for fit in same:
        if math.isclose(fit.temp, temp, abs_tol=1e-9):
            return fit
    below = [fit for fit in same if fit.temp < temp]
    above = [fit for fit in same if fit.temp > temp]
    if not below or not above:
        raise FitError(f"{device}, region {region}, {mode}: {temp:g} C lies outside the fitted "
                       f"{same[0].temp:g} to {same[-1].temp:g} C")
    lower, upper = below[-1], above[0]
    fraction = (temp - lower.temp) / (upper.temp - lower.temp)
    between = {name: getattr(lower, name) + fraction * (getattr(upper, name) - getattr(lower, name))
               for name in ("vth0", "gamma", "beta", "alpha")}
    planes = tuple(value for value in lower.vbs if value in upper.vbs)
    return replace(lower, temp=float(temp), vgs_low=max(lower.vgs_low, upper.vgs_low),
                   vgs_high=min(lower.vgs_high, upper.vgs_high), vbs=planes, points=0, dropped=0,
                   interpolated=True, **between)


def held_residuals(fits, tables):
    """Relative residuals at every held-back point, keyed (device, temp, region, alpha_free).

    At a fitted temperature these are the held points of the fit's own domain. At a
    held-back temperature they are every point of the gate range that both neighbouring
    fits share, against the interpolated parameters.
    """
    found = {}
    for (device, temp), table in sorted(tables.items()):
        temp = float(temp)
        if temp in HELD_TEMPS:
            for region, alpha_free in dict.fromkeys((fit.region, fit.alpha_free) for fit in fits
                                                    if fit.device == device and not fit.interpolated):
                model = fit_at(fits, device, temp, region, alpha_free)
                each = domain(table, Region(region, model.vds, model.vgs_low, model.vgs_high))
                gate, body, data = points(each, np.ones(each.current.shape, dtype=bool))
                found[device, temp, region, alpha_free] = relative(model.current(gate, body), data)
            continue
        for fit in fits:
            if fit.device != device or fit.interpolated or not math.isclose(fit.temp, temp, abs_tol=1e-9):
                continue
            each = domain(table, Region(fit.region, fit.vds, fit.vgs_low, fit.vgs_high))
            _, held = split(each.vgs, each.vbs)
            gate, body, data = points(each, held)
            found[device, fit.temp, fit.region, fit.alpha_free] = relative(fit.current(gate, body), data)
    return found


def read_tables(folder, devices=tuple(sweep.DEVICES), temps=sweep.TEMPS):
    """Every table, each file checked before any is read."""
    paths = {(device, float(temp)): Path(folder) / lut.file_name(device, temp)
             for device in devices for temp in temps}
    for path in paths.values():
        if not path.is_file():
            raise FitError(f"{path}: no look-up table (run `{LUT_COMMAND}`)")
    tables = {}
    for key, path in paths.items():
        try:
            tables[key] = lut.read(path)
        except lut.LutError as error:
            raise FitError(f"{error} (run `{LUT_COMMAND}`)") from None
        if tables[key].device != key[0] or float(tables[key].temp) != key[1]:
            raise FitError(f"{path}: holds {tables[key].device} at {tables[key].temp:g} C")
    return tables


def _fit_task(task):
    table, corner_list = task
    return fit_table(table, corner_list)


def make(lut_folder=sweep.OUT, folder=FOLDER):
    """Fit every table and save the fits; returns the fits and their held-back residuals."""
    tables = read_tables(lut_folder)
    corner_list = corners.load()

    # fit every table but the held-back temperatures
    chosen = training(tables)
    print(f"warmvt fit: {len(chosen)} tables of {len(tables)}, {len(corner_list) + 1} regions each, "
          f"alpha free and alpha = 1", file=sys.stderr, flush=True)
    keys = sorted(chosen)
    results, failures = runner.run(_fit_task, [(chosen[key], corner_list) for key in keys], "fit")
    if failures:
        for (table, _), error in failures:
            print(f"warmvt fit: {table.device} at {table.temp:g} C failed: {error.splitlines()[0]}",
                  file=sys.stderr)
        raise FitError(f"{len(failures)} tables failed to fit; no fits were written")
    fits = [fit for result in results for fit in result]
    save(fits, Path(folder) / FITS.name)

    # score the held-back points
    residuals = held_residuals(fits, tables)
    for device in sweep.DEVICES:
        for alpha_free in (True, False):
            median, worst = statistics(np.concatenate(
                [values for key, values in sorted(residuals.items()) if key[0] == device and key[3] == alpha_free]))
            print(f"warmvt fit: {device}, {'alpha free' if alpha_free else 'alpha = 1'}: held-back "
                  f"residual median {100 * median:.1f} %, worst {100 * worst:.1f} %", file=sys.stderr)
    return fits, residuals

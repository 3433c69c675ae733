"""Device vth sigmas"""

import json
import math
import os
import re
import sys
import tempfile
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from warmvt import corners, files, runner
from warmvt.cells import extract, function
from warmvt.spice import cache, deck, models

OUT = Path("build/mismatch/sigmas.json")
FORMAT = "warmvt device sigmas 1"
COMMAND = "python -m warmvt sigmas"
CELLS = tuple(function.CELLS)
INSTANCES = 100
BASE_SEED = 1
VDS = 0.05
VBS = 0.0
UNITS = {"w": "um", "l": "um", "temp": "C", "vds": "V", "vbs": "V", "vth_mean": "V", "sigma": "V"}
METHOD = ("op-point vth of the BSIM4 device inside each of the kit's subcircuit instances; one deck "
          "a device and process holds every instance, loaded once after setseed with the row's seed, "
          "so each instance draws its own mismatch; temperatures change with option temp in that "
          "load; vds and vbs are source-referenced magnitudes, a pfet's applied voltages negated; "
          "ngspice gives a pfet's vth as a magnitude")

# extracted instance parameters that leave the mismatch term alone
GEOMETRY = {"ad", "as", "pd", "ps"}
PRINTED = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
DIGITS = 15


class MismatchError(ValueError):
    pass


@dataclass(frozen=True, order=True)
class Device:
    model: str
    w: float
    l: float

    @property
    def sign(self):
        """Turns a pfet's terminal voltages into source-referenced magnitudes."""
        return 1.0 if self.model.startswith("nfet") else -1.0

    @property
    def label(self):
        return f"{self.model} W {self.w:g} um L {self.l:g} um"


@dataclass(frozen=True)
class Task:
    device: Device
    process: str
    temps: tuple
    seed: int
    count: int = INSTANCES


def inner(name, model):
    """The BSIM4 device inside one of the kit's subcircuit instances."""
    return f"@m.{name}.msky130_fd_pr__{model}"


# read netlists
def netlist_devices(path, cell):
    """The distinct model, W and L of a cell netlist's transistors."""
    return {device for _, device in netlist_instances(path, cell)}


def netlist_instances(path, cell):
    """Name and device of each transistor of a cell netlist, in netlist order."""
    found = []
    for name, nets, params, line in extract.subcircuit_calls(path, cell):
        extra = sorted(set(params) - GEOMETRY - {"w", "l"})
        if extra:
            raise MismatchError(f"{path}: {name} carries {', '.join(extra)}, which this table "
                                f"does not model: {line}")
        try:
            size = float(params["w"]), float(params["l"])
        except (KeyError, ValueError):
            raise MismatchError(f"{path}: {name} has no readable w and l: {line}") from None
        if not all(math.isfinite(value) and value > 0 for value in size):
            raise MismatchError(f"{path}: {name} has a size that is not positive: {line}")
        found.append((name.lower(), Device(nets[-1].removeprefix("sky130_fd_pr__"), *size)))
    return found


def cell_devices(cells=CELLS, folder=None):
    """Every distinct device of the cells' extracted netlists, sorted."""
    found = set()
    for cell in cells:
        found |= netlist_devices(deck.netlist(cell, folder), cell)
    return sorted(found)


# run the decks
class SeededJob(cache.Job):
    """A job whose deck is loaded after setseed.

    ngspice draws the mismatch while it loads, so the seed is sent before the load
    rather than among the commands after it. The deck's title names the seed, which
    puts it into the key.
    """

    def __init__(self, text, seed, code=(), folder=None):
        title = text.splitlines()[0] if text.strip() else ""
        if not re.search(rf"\bseed {seed}$", title):
            raise MismatchError(f"deck title {title!r} does not end in seed {seed}")
        super().__init__(text, code, folder)
        self.seed = seed

    def _go_live(self):
        self.spice.command(f"setseed {self.seed}")
        super()._go_live()


def check_seed(seed):
    if isinstance(seed, bool) or not isinstance(seed, int) or not 1 <= seed < 2 ** 31:
        raise MismatchError(f"seed {seed!r} is not a whole number from 1 to 2^31 - 1")
    return seed


def deck_text(task, folder):
    device = task.device
    check_seed(task.seed)
    if task.count < 2:
        raise MismatchError(f"{device.label}: {task.count} instances give no spread")
    include = models.write_include(folder, task.process, mismatch=True)
    names = [f"xm{index}" for index in range(task.count)]
    return deck.render(
        "mismatch", model=device.model, w=f"{device.w:g}", l=f"{device.l:g}", count=task.count,
        process=task.process, seed=task.seed, include=include.resolve(), options=deck.OPTIONS,
        vds=f"{device.sign * VDS:.9g}", vbs=f"{device.sign * VBS + 0.0:.9g}",
        instances="\n".join(f"{name} d g 0 b sky130_fd_pr__{device.model} w={device.w:g} l={device.l:g}"
                            for name in names),
        saves="\n".join(f".save {inner(name, device.model)}[vth]" for name in names))


def _read_vth(job, device, count):
    return np.array([job.vector(f"{inner(f'xm{index}', device.model)}[vth]")[0] for index in range(count)])


def measure_device(task):
    """Op-point vth of every instance at each temperature, all from one load."""
    device = task.device
    job = SeededJob(deck_text(task, runner.folder()), task.seed, code=(Path(__file__),))
    vth = {}
    try:
        for temp in task.temps:
            job.command(f"option temp={temp:.9g}")
            job.command("op")
            figures = job.measure("vth", {"model": device.model, "count": task.count},
                                  lambda: {"vth": _read_vth(job, device, task.count)})
            vth[temp] = np.asarray(figures["vth"], dtype=float)
            job.command("destroy all")
    finally:
        job.close()
    return {"vth": vth, "loads": job.loads, "hits": job.hits, "ngspice": job.spice.version}


def summarise(values, label=""):
    """Mean and sample sigma of a set of thresholds; a short or broken set raises."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MismatchError(f"{label}: {values.size} thresholds give no spread")
    if not np.all(np.isfinite(values)) or np.any(values <= 0):
        raise MismatchError(f"{label}: a threshold is not a positive number ({values.min():.6g} V)")
    return float(values.mean()), float(values.std(ddof=1))


def agree(sigma, other, tolerance):
    """Whether two spreads lie within a relative tolerance of each other, either way round."""
    if not (sigma > 0 and other > 0):
        return False
    return abs(math.log(sigma / other)) <= math.log1p(tolerance)


def tasks_for(devices, corner_list, base_seed=BASE_SEED, count=INSTANCES):
    """One task a device and process, carrying every temperature of that process.

    A device keeps its seed at every process, so its instances draw the same numbers
    at tt and ss.
    """
    check_seed(base_seed)
    temps = {}
    for corner in corner_list:
        chosen = temps.setdefault(corner.process, [])
        if corner.temp not in chosen:
            chosen.append(corner.temp)
    return [Task(device, process, tuple(found), check_seed(base_seed + index), count)
            for index, device in enumerate(devices) for process, found in temps.items()]


def run(cells=CELLS, corner_path=corners.LIMITS, out=OUT, folder=None, base_seed=BASE_SEED,
        count=INSTANCES, workers=None):
    """Measure every device of the cells at every corner and write the table."""
    started = time.time()
    devices = cell_devices(cells, folder)
    corner_list = corners.load(corner_path)
    tasks = tasks_for(devices, corner_list, base_seed, count)

    # check the table's folder before the first load
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    with tempfile.TemporaryFile(dir=out.parent):
        pass

    print(f"warmvt sigmas: {len(devices)} devices of {len(cells)} cells, {len(corner_list)} corners, "
          f"{len(tasks)} decks of {count} instances", file=sys.stderr, flush=True)
    results, failures = runner.run(measure_device, tasks, "mismatch", count=workers)
    if failures:
        for task, error in failures:
            print(f"warmvt sigmas: {task.device.label} at {task.process} failed: {error.splitlines()[0]}",
                  file=sys.stderr)
        raise MismatchError(f"{len(failures)} device runs failed; no table was written")

    # gather rows
    found = {(task.device, task.process): result for task, result in zip(tasks, results)}
    seeds = {task.device: task.seed for task in tasks}
    rows = []
    for device in devices:
        for corner in corner_list:
            values = found[device, corner.process]["vth"][corner.temp]
            mean, sigma = summarise(values, f"{device.label} at {corner.name}")
            rows.append({"model": device.model, "w": device.w, "l": device.l, "corner": corner.name,
                         "process": corner.process, "temp": corner.temp, "vds": VDS, "vbs": VBS,
                         "instances": int(values.size), "base_seed": base_seed,
                         "seed": seeds[device], "vth_mean": mean, "sigma": sigma})
    table = {"format": FORMAT, "command": COMMAND, "ngspice": results[0]["ngspice"],
             "cells": list(cells), "instances": count, "base_seed": base_seed,
             "seed_range": [min(seeds.values()), max(seeds.values())], "method": METHOD,
             "units": UNITS, "rows": rows}
    write(table, out)

    loads = sum(result["loads"] for result in results)
    hits = sum(result["hits"] for result in results)
    print(f"warmvt sigmas: {len(rows)} rows, {loads} deck loads, {hits} readings from the cache, "
          f"{time.time() - started:.1f} s", file=sys.stderr, flush=True)
    return table


# write and read the table
def write(table, out=OUT):
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=out.parent, prefix=f".{out.name}.", suffix=".part")
    try:
        with os.fdopen(handle, "w") as stream:
            json.dump(table, stream, indent=1)
            stream.write("\n")
        os.replace(temporary, out)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise
    return out


ROW_KEYS = {"model": str, "w": float, "l": float, "corner": str, "process": str, "temp": float,
            "vds": float, "vbs": float, "instances": int, "base_seed": int, "seed": int,
            "vth_mean": float, "sigma": float}


def load(path=OUT):
    """The table's rows, each checked; a missing or garbled table raises."""
    path = Path(path)
    if not path.is_file():
        raise MismatchError(f"{path}: no sigma table (run `{COMMAND}`)")
    try:
        table = json.loads(files.read_text(path, MismatchError))
    except json.JSONDecodeError as error:
        raise MismatchError(f"{path}: not JSON: {error}") from None
    if not isinstance(table, dict) or table.get("format") != FORMAT:
        raise MismatchError(f"{path}: not a table of format {FORMAT!r}")
    rows = table.get("rows")
    if not isinstance(rows, list) or not rows:
        raise MismatchError(f"{path}: no rows")
    for number, row in enumerate(rows, 1):
        if not isinstance(row, dict):
            raise MismatchError(f"{path}: row {number} is not a record")
        for key, kind in ROW_KEYS.items():
            value = row.get(key)
            good = (isinstance(value, str) if kind is str
                    else isinstance(value, int) and not isinstance(value, bool) if kind is int
                    else isinstance(value, (int, float)) and not isinstance(value, bool)
                    and math.isfinite(value))
            if not good:
                raise MismatchError(f"{path}: row {number}: {key} is {value!r}")
        if row["sigma"] <= 0 or row["instances"] < 2:
            raise MismatchError(f"{path}: row {number}: sigma {row['sigma']!r} from {row['instances']} "
                                "instances")
    keys = [(row["model"], row["w"], row["l"], row["corner"]) for row in rows]
    if len(set(keys)) != len(keys):
        raise MismatchError(f"{path}: a device appears twice at one corner")
    return rows


def lookup(rows, model, w, l, corner):
    """The row of one device at one corner."""
    model = model.removeprefix("sky130_fd_pr__")
    for row in rows:
        if (row["model"], row["corner"]) == (model, corner) and math.isclose(row["w"], w) \
                and math.isclose(row["l"], l):
            return row
    raise MismatchError(f"no sigma of {model} W {w:g} um L {l:g} um at {corner}")


def show(rows, stream=sys.stdout):
    print(f"{'model':15s} {'W um':>5s} {'L um':>5s}  {'corner':13s} {'process':7s} {'temp C':>6s} "
          f"{'vth mean mV':>11s} {'sigma mV':>8s} {'instances':>9s} {'seed':>5s}", file=stream)
    for row in rows:
        print(f"{row['model']:15s} {row['w']:5g} {row['l']:5g}  {row['corner']:13s} {row['process']:7s} "
              f"{row['temp']:6g} {1000 * row['vth_mean']:11.1f} {1000 * row['sigma']:8.2f} "
              f"{row['instances']:9d} {row['seed']:5d}", file=stream)


# move delvto
def parameter(spice, path, name):
    """An instance parameter as ngspice prints it, to 16 digits."""
    spice.command(f"set numdgt={DIGITS}")
    wanted = f"{path}[{name}]".lower()
    out = spice.command(f"print {wanted}")
    for line in out:
        found = PRINTED.match(line)
        if found and found.group(1).lower() == wanted:
            try:
                value = float(found.group(2))
            except ValueError:
                break
            if math.isfinite(value):
                return value
    raise MismatchError(f"ngspice printed no number for {wanted}: {' | '.join(out[-3:])}")


def move_delvto(spice, path, move):
    """Add move to the delvto an instance already carries; delvto before and after, as printed."""
    before = parameter(spice, path, "delvto")
    spice.command(f"alter {path}[delvto] = {before + move:.17g}")
    after = parameter(spice, path, "delvto")
    if not math.isclose(after, before + move, rel_tol=1e-12, abs_tol=1e-15):
        raise MismatchError(f"{path}: delvto reads {after:.9g} V after a move of {move:.9g} V "
                            f"from {before:.9g} V")
    return before, after


def main(argv=None):
    table = run()
    show(table["rows"])
    print(f"warmvt sigmas: wrote {OUT}", file=sys.stderr)
    return 0

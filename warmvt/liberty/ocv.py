"""LVF tables from Monte Carlo records"""

import math
from dataclasses import dataclass
from pathlib import Path

from warmvt import files, kit

FORMAT = "warmvt monte carlo 1"
QUANTILE = 3.0

# the two library forms and the OpenSTA mode each is made for
SIGMA = "sigma"
MOMENTS = "moments"
FORMS = (SIGMA, MOMENTS)
MODES = {SIGMA: "normal", MOMENTS: "skew_normal"}
SUFFIXES = {SIGMA: ".lib", MOMENTS: ".moments.lib"}

NLDM_KINDS = (("cell_rise", "delay", "rise"), ("cell_fall", "delay", "fall"),
              ("rise_transition", "transition", "rise"), ("fall_transition", "transition", "fall"))
FITTED_FIELDS = ("nominal", "early", "late", "mean", "std", "skewness", "count")


class OcvError(ValueError):
    pass


class StaleError(OcvError):
    """A Monte Carlo record sampled from another characterisation than the nominal record beside it."""


@dataclass(frozen=True)
class OcvTable:
    """One 3 by 3 ocv table of a timing group, in seconds except skewness."""
    kind: str                  # e.g. ocv_sigma_cell_rise
    sigma_type: str            # early, late, or None
    slews: tuple
    loads: tuple
    values: tuple              # rows of slew, columns of load
    unitless: bool = False


@dataclass
class Sampled:
    """The Monte Carlo of one cell at one corner, as the writer uses it."""
    source: Path
    samples: int
    seeds: tuple
    points: dict               # (pin, timing_type, out_edge) -> {(i, j): point}
    failed: dict               # (pin, timing_type) -> failure keys


def library_path(folder, corner, form):
    return Path(folder) / f"{corner}{SUFFIXES[form]}"


def ocv_indices(count):
    """First, middle and last point of an index."""
    if count < 1:
        raise OcvError("an empty index has no ocv point")
    return sorted({0, count // 2, count - 1})


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise OcvError(f"{what}: {value!r} is not a finite number")
    return float(value)


def _fitted(entry, figure, where):
    found = entry.get(figure)
    if not isinstance(found, dict):
        raise OcvError(f"{where}: no {figure} statistics")
    values = {key: _finite(found.get(key), f"{where} {figure} {key}") for key in FITTED_FIELDS}
    if not values["early"] <= values["nominal"] <= values["late"]:
        raise OcvError(f"{where}: {figure} nominal {values['nominal']:.6g} lies outside its quantiles "
                       f"{values['early']:.6g} and {values['late']:.6g}")
    if values["std"] < 0:
        raise OcvError(f"{where}: {figure} std {values['std']!r} is negative")
    return values


def load(path, record):
    """The Monte Carlo record of a cell, checked against the nominal record it was sampled from.

    Every ocv point must carry the nominal figures that the record's tables hold there,
    so a record sampled from an older characterisation raises OcvError.
    """
    path = Path(path)
    data = files.read_json(path, OcvError)
    if not isinstance(data, dict) or data.get("format") != FORMAT:
        raise OcvError(f"{path}: not a Monte Carlo record of format {FORMAT!r}")
    where = path.name

    # check cell, corner and sampling
    if data.get("cell") != kit.full_name(record["cell"]):
        raise OcvError(f"{where}: cell {data.get('cell')!r} is not {kit.full_name(record['cell'])}")
    if data.get("corner") != record["corner"]["name"]:
        raise OcvError(f"{where}: corner {data.get('corner')!r} is not {record['corner']['name']}")
    if _finite(data.get("quantile"), f"{where} quantile") != QUANTILE:
        raise OcvError(f"{where}: quantile {data['quantile']} is not {QUANTILE:g}")
    samples = data.get("samples")
    seeds = data.get("seeds")
    if not isinstance(samples, int) or samples < 3:
        raise OcvError(f"{where}: samples {samples!r}")
    if (not isinstance(seeds, list) or len(seeds) != 2 or not all(isinstance(seed, int) for seed in seeds)
            or seeds[1] - seeds[0] + 1 != samples):
        raise OcvError(f"{where}: seeds {seeds!r} do not span {samples} samples")
    points = data.get("points")
    if not isinstance(points, list) or not points:
        raise OcvError(f"{where}: no points")

    # gather the points of each arc and edge
    slews = record["index"]["slew_s"]
    loads = record["index"]["load_f"]
    rows, columns = ocv_indices(len(slews)), ocv_indices(len(loads))
    arcs = {(arc["related_pin"], arc["timing_type"]): arc for arc in record["arcs"] if not arc.get("when")}
    found, failed = {}, {}
    for entry in points:
        if not isinstance(entry, dict):
            raise OcvError(f"{where}: a point is not an object")
        key = (entry.get("pin"), entry.get("timing_type"))
        edge = entry.get("out_edge")
        i, j = entry.get("i"), entry.get("j")
        label = f"{where} {key[0]} {key[1]} {edge} {i}-{j}"
        if key not in arcs or edge not in ("rise", "fall"):
            raise OcvError(f"{label}: no such arc and edge in the nominal record")
        if i not in rows or j not in columns:
            raise OcvError(f"{label}: not an ocv point of a {len(slews)} by {len(loads)} grid")
        if entry.get("slew") != slews[i] or entry.get("load") != loads[j]:
            raise OcvError(f"{label}: slew and load differ from the nominal record's index")
        cell_points = found.setdefault((*key, edge), {})
        if (i, j) in cell_points:
            raise OcvError(f"{label}: given twice")
        if "failed" in entry:
            failed.setdefault(key, []).append(
                f"own:montecarlo:{data['cell']}/{data['corner']}/{key[0]}/{key[1]}/{edge}/{i}-{j}")
            cell_points[(i, j)] = None
            continue
        delay = _fitted(entry, "delay", label)
        transition = _fitted(entry, "transition", label)
        for figure, values, table in (("delay", delay, f"cell_{edge}_s"),
                                      ("transition", transition, f"{edge}_transition_s")):
            nominal = arcs[key].get(table)
            if nominal is None or nominal[i][j] != values["nominal"]:
                raise StaleError(f"{label}: {figure} nominal {values['nominal']!r} is not the nominal record's "
                               f"{None if nominal is None else nominal[i][j]!r}, so it was sampled from "
                               "another characterisation")
            if values["count"] != samples:
                raise OcvError(f"{label}: {figure} fitted to {values['count']:g} of {samples} samples")
        cell_points[(i, j)] = {"delay": delay, "transition": transition}

    # every sampled arc needs both edges at all nine points
    for (pin, timing_type, edge), cell_points in found.items():
        missing = [f"{i}-{j}" for i in rows for j in columns if (i, j) not in cell_points]
        if missing:
            raise OcvError(f"{where} {pin} {timing_type} {edge}: no point {', '.join(missing)}")
    for pin, timing_type in {(pin, timing_type) for pin, timing_type, _ in found}:
        arc = arcs[(pin, timing_type)]
        for edge in ("rise", "fall"):
            if arc.get(f"cell_{edge}_s") is not None and (pin, timing_type, edge) not in found:
                raise OcvError(f"{where} {pin} {timing_type}: no {edge} points")
    return Sampled(path, samples, tuple(seeds), found, failed)


def tables(sampled, record, pin, timing_type, form):
    """The ocv tables of one timing group in one library form, empty where it was not sampled."""
    slews = record["index"]["slew_s"]
    loads = record["index"]["load_f"]
    rows, columns = ocv_indices(len(slews)), ocv_indices(len(loads))
    axes = (tuple(slews[i] for i in rows), tuple(loads[j] for j in columns))
    result = []
    for nldm, figure, edge in NLDM_KINDS:
        points = sampled.points.get((pin, timing_type, edge))
        if points is None:
            continue
        grid = [[points[(i, j)][figure] for j in columns] for i in rows]
        if form == SIGMA:
            # measured from the nominal, which is where OpenSTA's normal mode starts
            late = [[(value["late"] - value["nominal"]) / QUANTILE for value in row] for row in grid]
            early = [[(value["nominal"] - value["early"]) / QUANTILE for value in row] for row in grid]
            result += [OcvTable(f"ocv_sigma_{nldm}", "late", *axes, _rows(late)),
                       OcvTable(f"ocv_sigma_{nldm}", "early", *axes, _rows(early))]
        elif form == MOMENTS:
            shift = [[value["mean"] - value["nominal"] for value in row] for row in grid]
            result += [OcvTable(f"ocv_mean_shift_{nldm}", None, *axes, _rows(shift)),
                       OcvTable(f"ocv_std_dev_{nldm}", None, *axes, _rows([[value["std"] for value in row]
                                                                            for row in grid])),
                       OcvTable(f"ocv_skewness_{nldm}", None, *axes,
                                _rows([[value["skewness"] for value in row] for row in grid]), unitless=True)]
        else:
            raise OcvError(f"no library form {form!r}")
    return result


def _rows(grid):
    return tuple(tuple(row) for row in grid)

"""Monte Carlo with mismatch"""

import json
import math
import sys
import time
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, runner
from warmvt.cells import arc, distribution, function
from warmvt.device import mismatch
from warmvt.liberty.ocv import FORMAT, ocv_indices
from warmvt.spice import cache, deck, measure

SAMPLES = 50
BASE_SEED = 1
WINDOW_TRIES = 3
TAIL = 5.0                     # the last spread try covers the nominal stop time times exp(TAIL s)
EXTRA_TRIES = 2                # tries after the spread tries, each twice as long past the ramp as the last
NOMINAL_AGREEMENT = 0.005      # a nominal run at an ocv point against its NLDM table
CODE = (Path(__file__), *arc.JOB_CODE)


class MonteCarloError(RuntimeError):
    pass


@dataclass(frozen=True)
class Case:
    """One input edge of an arc in one side state at one ocv point."""
    pin: str
    timing_type: str
    edge: str
    side: tuple
    out_edge: str
    i: int
    j: int
    slew: float
    load: float


@dataclass(frozen=True)
class Target:
    """The case whose delay the NLDM table holds at an ocv point, with its nominal figures and spread."""
    case: Case
    table_delay: float
    table_transition: float
    stop: float                # nominal time from the ramp's start to the run's stop
    scale: float
    estimate: float            # expected log-sigma of delay + T/2
    stop_estimate: float       # expected log-sigma of the time to the stop, which sizes the windows
    moves: tuple               # (instance, full, half) moves of ln(delay + T/2), then of ln(stop time)


# plan

def stop_share(lv):
    """The upper slew threshold as a share of the swing, where a sample's run ends."""
    rise = lv.slew_upper_rise / lv.vdd
    fall = 1 - lv.slew_lower_fall / lv.vdd
    if not math.isclose(rise, fall, rel_tol=1e-12):
        raise MonteCarloError(f"slew thresholds of rise ({rise:.4g}) and fall ({fall:.4g}) differ")
    return rise


def _record_arc(record, pin, timing_type):
    found = [entry for entry in record["arcs"]
             if entry["related_pin"] == pin and entry["timing_type"] == timing_type and not entry.get("when")]
    if len(found) != 1:
        raise MonteCarloError(f"{record['cell']}: {len(found)} {timing_type} arcs from {pin} in the record")
    return found[0]


def cases(record):
    """Every case of the cell's arcs at every ocv point of the record's index."""
    cell = kit.short_name(record["cell"])
    slews, loads = record["index"]["slew_s"], record["index"]["load_f"]
    found = []
    for entry in function.arcs(cell):
        if entry.timing_type == "three_state_disable":
            continue
        _record_arc(record, entry.related_pin, entry.timing_type)
        three_state = entry.timing_type == "three_state_enable"
        edges = (function.input_edge(entry),) if three_state else ("rise", "fall")
        for edge in edges:
            for side in entry.side_states:
                out_edge = (arc.three_state_edge(cell, entry.timing_type, side) if three_state
                            else arc.output_edge(cell, entry.related_pin, edge, side))
                for i in ocv_indices(len(slews)):
                    for j in ocv_indices(len(loads)):
                        found.append(Case(entry.related_pin, entry.timing_type, edge, tuple(side), out_edge,
                                          i, j, float(slews[i]), float(loads[j])))
    return found


def table_figures(record, case):
    entry = _record_arc(record, case.pin, case.timing_type)
    return (float(entry[f"cell_{case.out_edge}_s"][case.i][case.j]),
            float(entry[f"{case.out_edge}_transition_s"][case.i][case.j]))


def windows(stop, estimate, ramp, tries=WINDOW_TRIES, extra=EXTRA_TRIES):
    """Time after the ramp's end that each try runs.

    The spread tries end at stop times exp(TAIL s count / tries), so the last of them
    covers exp(TAIL s). Each extra try then runs twice as long past the ramp's end as
    the try before it, because far out a sample's edge can move more than the one-sigma
    moves predict. stop is the nominal time from the ramp's start to the run's stop
    level. A window never ends before the ramp does, since the run cannot stop before then.
    """
    if not (stop > 0 and estimate >= 0 and ramp > 0 and tries >= 1 and extra >= 0):
        raise MonteCarloError(f"no window from a stop of {stop!r} s, spread {estimate!r} and ramp {ramp!r} s")
    spans = [max(stop * math.exp(TAIL * estimate * count / tries) - ramp, 0.01 * ramp)
             for count in range(1, tries + 1)]
    for _ in range(extra):
        spans.append(2 * spans[-1])
    return spans


def run_tries(attempt, spans):
    """The figures of the first try whose window holds the run's stop, and the errors before it.

    attempt(span) runs one try. A try that ends short of the stop raises, and the next,
    longer one runs. After the last, the figures are None.
    """
    errors = []
    for span in spans:
        try:
            return attempt(span), errors
        except (measure.MeasureError, arc.CharacterisationError) as error:
            errors.append(str(error).splitlines()[0])
    return None, errors


# decks

def deck_text(cell, corner, folder, draw, mismatch_on):
    info = function.spec(cell)
    inputs = "\n".join(f"v{pin.lower()} {pin.lower()} 0 pwl(0 0 1 0)" for pin in info["inputs"])
    return deck.render("sample", cell=kit.full_name(cell), corner=corner.name, draw=draw,
                       header=deck.header(folder, corner, mismatch=mismatch_on), netlist=deck.netlist(cell),
                       supplies=deck.supplies(corner), inputs=inputs, instance=deck.instance(cell),
                       out_net=info["output"].lower())


class LiveJob(cache.Job):
    """A job loaded at once, so that instance parameters can be read back between runs."""

    def __init__(self, text, code=()):
        super().__init__(text, code)
        self._go_live()


def run_case(spice, corner, lv, cell, case, scale, span):
    """One run of a case, stopped at the upper slew threshold."""
    for pin, level in case.side:
        volts = corner.vdd if level else 0.0
        spice.command(f"alter @v{pin.lower()}[pwl] = [ 0 {volts:.9g} 1 {volts:.9g} ]")
    arc._hold(spice, corner)
    hold = None
    if case.timing_type == "three_state_enable":
        hold = 0.0 if case.out_edge == "rise" else corner.vdd
    nets = (case.pin.lower(), function.spec(cell)["output"].lower())
    try:
        return arc.transient(spice, corner, lv, nets, case.edge, case.out_edge, case.slew, case.load, scale, span,
                             (0.0, 0.0), energy=False, hold=hold, source=f"v{case.pin.lower()}",
                             stop=stop_share(lv))
    except BaseException:
        spice.command("destroy all")
        raise


def shifted_log(delay, ramp):
    """ln of the time from the start of the input ramp to the output's 50 % point."""
    moved = delay + ramp / 2
    if not moved > 0:
        raise MonteCarloError(f"delay {delay:.6g} s lies before the start of its ramp of {ramp:.6g} s")
    return math.log(moved)


# nominal runs and sensitivities

def nominal_session(task):
    """The slowest case of each ocv point of one arc, nominal, with its one-sigma device moves."""
    cell, corner_name, record, chosen_cases, sigmas = task
    corner = corner_table.by_name(corner_name)
    lv = arc.levels(corner)
    window = arc.WINDOW_FACTOR * record["slowest_s"]
    job = LiveJob(deck_text(cell, corner, runner.folder(), "nominal", False), code=CODE)
    targets = []
    try:
        # run every case and keep the slowest at each point, as the NLDM table does
        runs = {}
        for case in chosen_cases:
            delay, transition = table_figures(record, case)
            runs[case] = run_case(job, corner, lv, cell, case, arc.step_scale(delay, transition), window)
        groups = {}
        for case, point in runs.items():
            groups.setdefault((case.out_edge, case.i, case.j), []).append((case, point))
        for key, members in sorted(groups.items()):
            case, point = max(members, key=lambda member: member[1].delay)
            table_delay, table_transition = table_figures(record, case)
            ramp = lv.ramp(case.slew)
            check_nominal(point, table_delay, table_transition, ramp, f"{cell} {case.pin} {case.out_edge} at "
                          f"{corner_name}, slew {case.slew:.4g} s, load {case.load:.4g} F")
            scale = arc.step_scale(table_delay, table_transition)

            # move each device by its own sigma, then by half of it
            devices = [(name, device, mismatch.lookup(sigmas, device.model, device.w, device.l,
                                                      corner_name)["sigma"])
                       for name, device in mismatch.netlist_instances(deck.netlist(cell), cell)]
            moves = device_moves(job, corner, lv, cell, case, scale, window, point, devices)

            # The stop time can spread more than delay + T/2: at a slow ramp half the ramp
            # dilutes the delay's spread, while the output's own edge keeps its spread.
            estimate = distribution.estimate([move[1] for move in moves], [move[2] for move in moves])
            stop_estimate = distribution.estimate([move[3] for move in moves], [move[4] for move in moves])
            targets.append(Target(case, table_delay, table_transition, point.passed - ramp / 10, scale, estimate,
                                  stop_estimate, tuple(moves)))
    finally:
        job.close()
    return targets


def device_moves(job, corner, lv, cell, case, scale, window, point, devices):
    """Changes of ln(delay + T/2) and ln(time to the stop) as each device's delvto moves.

    devices holds (instance, device, sigma). Each delvto moves by sigma, then by half
    of it, on top of the delvto the kit gives the instance, and goes back after each run.
    """
    ramp = lv.ramp(case.slew)
    start = ramp / 10
    base = shifted_log(point.delay, ramp), math.log(point.passed - start)
    moves = []
    for name, device, sigma in devices:
        path = mismatch.inner(f"xdut.{name}", device.model)
        delays, stops = [], []
        for share in (1.0, 0.5):
            mismatch.move_delvto(job, path, share * sigma)
            moved = run_case(job, corner, lv, cell, case, scale, window)
            mismatch.move_delvto(job, path, -share * sigma)
            delays.append(shifted_log(moved.delay, ramp) - base[0])
            stops.append(math.log(moved.passed - start) - base[1])
        moves.append((name, *delays, *stops))
    return moves


def check_nominal(point, table_delay, table_transition, ramp, where):
    """The nominal run of the deck that samples use must give the NLDM table's figures."""
    shifted = table_delay + ramp / 2
    if abs(point.delay - table_delay) > NOMINAL_AGREEMENT * abs(shifted):
        raise MonteCarloError(f"{where}: nominal delay {point.delay:.6g} s against the table's {table_delay:.6g} s")
    if abs(point.transition - table_transition) > NOMINAL_AGREEMENT * table_transition:
        raise MonteCarloError(f"{where}: nominal transition {point.transition:.6g} s against the table's "
                              f"{table_transition:.6g} s")


# samples

def sample_session(task):
    """One sample: every target on one load of a deck with mismatch, the first repeated at the end."""
    cell, corner_name, seed, targets = task
    corner = corner_table.by_name(corner_name)
    lv = arc.levels(corner)
    text = deck_text(cell, corner, runner.folder(), f"seed {seed}", True)
    job = mismatch.SeededJob(text, seed, code=CODE)
    results = []
    try:
        for target in list(targets) + [targets[0]]:
            ramp = lv.ramp(target.case.slew)
            spans = windows(target.stop, target.stop_estimate, ramp)
            point, errors = run_tries(
                lambda span: run_case(job, corner, lv, cell, target.case, target.scale, span), spans)
            results.append({"delay": None if point is None else point.delay,
                            "transition": None if point is None else point.transition,
                            "tries": len(errors) + (point is not None), "errors": errors})
    finally:
        job.close()

    # the first point again: the same draw must give the same delay to the last bit
    first, again = results[0], results.pop()
    if first["delay"] is not None and (first["delay"], first["transition"]) != (again["delay"], again["transition"]):
        raise MonteCarloError(f"sample {seed}: the first point gave {first['delay']!r} s, and "
                              f"{again['delay']!r} s when repeated at the end")
    return {"seed": seed, "results": results, "loads": job.loads}


def point_entry(target, ramp, runs):
    """The record of one target from its samples' runs, (seed, run) each.

    A point with a missing sample gets no statistic, only the seeds that failed and
    the spread of the samples that ran.
    """
    case = target.case
    delays = [run["delay"] for _, run in runs]
    transitions = [run["transition"] for _, run in runs]
    entry = {**{key: value for key, value in asdict(case).items() if key != "side"},
             "side": function.state_string(dict(case.side)), "ramp_s": ramp, "stop_s": target.stop,
             "estimate": target.estimate, "stop_estimate": target.stop_estimate,
             "moves": [{"instance": name, "full": full, "half": half, "stop_full": stop_full, "stop_half": stop_half}
                       for name, full, half, stop_full, stop_half in target.moves],
             "windows_s": windows(target.stop, target.stop_estimate, ramp),
             "tries": [run["tries"] for _, run in runs],
             "samples": {"delay_s": delays, "transition_s": transitions}}
    missing = [(seed, run) for seed, run in runs if run["delay"] is None]
    if missing:
        entry["failed"] = {"seeds": [seed for seed, _ in missing], "log_sigma": spread(delays, ramp / 2),
                           "error": (missing[0][1]["errors"] or ["no run"])[-1]}
        return entry
    found = statistics(target, ramp, delays, transitions)

    # early and late sigma are measured from the nominal, which must lie between the quantiles
    outside = [figure for figure in ("delay", "transition")
               if not found[figure]["early"] <= found[figure]["nominal"] <= found[figure]["late"]]
    if outside:
        figure = found[outside[0]]
        entry["failed"] = {"seeds": [], "log_sigma": found["delay"]["log_sigma"],
                           "error": f"nominal {outside[0]} {figure['nominal']:.6g} s lies outside its fitted "
                                    f"quantiles {figure['early']:.6g} and {figure['late']:.6g} s"}
    return entry | found


def statistics(target, ramp, delays, transitions):
    """Nominal, sample mean and fitted distribution of delay and transition at one target."""
    return {"delay": distribution.point(target.table_delay, delays, shift=ramp / 2),
            "transition": distribution.point(target.table_transition, transitions)}


def spread(values, shift):
    """Log-sigma of the samples that ran, for a point that failed."""
    found = [math.log(value + shift) for value in values if value is not None and value + shift > 0]
    return float(np.std(found, ddof=1)) if len(found) > 1 else None


# the whole run

def recorded_targets(sampled, record):
    """The targets of an earlier run, rebuilt from its Monte Carlo record, so a rerun needs no nominal runs."""
    found = {(case.pin, case.timing_type, case.edge, case.out_edge, case.i, case.j,
              function.state_string(dict(case.side))): case for case in cases(record)}
    targets = []
    for entry in sampled["points"]:
        key = tuple(entry.get(name) for name in ("pin", "timing_type", "edge", "out_edge", "i", "j", "side"))
        case = found.get(key)
        if case is None:
            raise MonteCarloError(f"{sampled.get('cell')}: recorded point {key} is no case of the nominal record")
        table_delay, table_transition = table_figures(record, case)
        moves = tuple((move["instance"], move["full"], move["half"], move["stop_full"], move["stop_half"])
                      for move in entry["moves"])
        targets.append(Target(case, table_delay, table_transition, entry["stop_s"],
                              arc.step_scale(table_delay, table_transition), entry["estimate"],
                              entry["stop_estimate"], moves))
    return targets


def run(cell, corner_name, record_path, samples=SAMPLES, base_seed=BASE_SEED, sigma_path=mismatch.OUT,
        targets=None):
    """Nominal runs, sensitivities and samples of one cell at one corner; returns the Monte Carlo record.

    targets, where given, are those of an earlier run, whose windows the samples then use.
    """
    started = time.time()
    record = json.loads(Path(record_path).read_text())
    corner = corner_table.by_name(corner_name)
    lv = arc.levels(corner)
    sigmas = mismatch.load(sigma_path)
    mismatch.check_seed(base_seed)
    mismatch.check_seed(base_seed + samples - 1)
    found = cases(record)
    by_edge = {}
    for case in found:
        by_edge.setdefault((case.pin, case.timing_type, case.out_edge), []).append(case)
    print(f"montecarlo: {cell} at {corner_name}, {len(found)} cases, {samples} samples from seed {base_seed}",
          file=sys.stderr, flush=True)

    # nominal runs and device moves
    if targets is None:
        tasks = [(cell, corner_name, record, members, sigmas) for members in by_edge.values()]
        results, failed = runner.run(nominal_session, tasks, "sensitivity")
        if failed:
            raise MonteCarloError(f"{cell} at {corner_name}: {failed[0][1].splitlines()[0]}")
        targets = [target for found_targets in results for target in found_targets]

    # samples
    tasks = [(cell, corner_name, base_seed + index, targets) for index in range(samples)]
    results, failed = runner.run(sample_session, tasks, "samples")
    if failed:
        raise MonteCarloError(f"{cell} at {corner_name}: sample {failed[0][0][2]}: {failed[0][1].splitlines()[0]}")

    # statistics, point by point; a point with a missing sample has none
    points, failures = [], []
    for index, target in enumerate(targets):
        entry = point_entry(target, lv.ramp(target.case.slew),
                            [(result["seed"], result["results"][index]) for result in results])
        points.append(entry)
        if "failed" in entry:
            failures.append(entry)
    loads = sum(result["loads"] for result in results)
    print(f"montecarlo: {cell} at {corner_name}: {len(points)} points, {len(failures)} failed, {loads} deck loads, "
          f"{time.time() - started:.0f} s", file=sys.stderr, flush=True)
    return {"format": FORMAT, "generator": "warmvt montecarlo (warmvt/cells/montecarlo.py)",
            "cell": kit.full_name(cell), "corner": corner_name, "samples": samples, "base_seed": base_seed,
            "seeds": [base_seed, base_seed + samples - 1], "quantile": distribution.QUANTILE,
            "nominal_record": str(record_path), "sigma_table": str(sigma_path), "points": points,
            "failed": [failure_key(entry, kit.full_name(cell), corner_name) for entry in failures]}


def failure_key(entry, cell, corner_name):
    """The pending row that lists a point whose Monte Carlo failed."""
    return (f"own:montecarlo:{cell}/{corner_name}/{entry['pin']}/{entry['timing_type']}/{entry['out_edge']}/"
            f"{entry['i']}-{entry['j']}")


def record_path(nominal_path):
    """The Monte Carlo record beside a cell's nominal record."""
    nominal_path = Path(nominal_path)
    return nominal_path.with_name(nominal_path.stem + ".mc.json")

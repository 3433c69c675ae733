"""Input pin capacitance check"""

import json
import os
import sys
import time
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, options, pending, runner
from warmvt.cells import function
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read
from warmvt.report import provenance
from warmvt.spice import deck, measure
from warmvt.spice.ngspice import instance

REPORT = Path("reports/capacitance.md")
RESULT = Path("build/checks/capacitance.json")
EDGES = ("rise", "fall")
KINDS = {"rise": "rise_capacitance", "fall": "fall_capacitance"}

STEPS_PER_SCALE = 200          # tmax resolves the input ramp and the output transition this many times
TAIL_SCALES = 10               # the first window runs this many output transitions past the delay
WINDOW_TRIES = 4
HOLD_GAIN = 1e-3               # S; holds an enabled output at the other rail until the input ramp starts
HOLD_FADE = 1e-4               # share of the ramp over which the hold lets go
PULL_OFF = 1e15                # ohm
PROBE_RESISTANCE = 1e-3        # ohm; holds the output at half vdd while its drive is measured

# The charge of some edges creeps on long after the output has settled. A stack node
# left floating behind an off transistor charges through a device in subthreshold
# (nand3_2 C fall at tt_025C_1v80 gains 0.1 % a doubling of the run), and a disabled
# output keeps moving under its pull. The library's figures stop where the
# characteriser's runs stop, so each run here is cut by the same rule. Its numbers are
# restated here rather than imported, so that a change to the characteriser's rule
# shows up as a miss.
SETTLE = 0.98                  # a driven output's stop level, as a share of its swing
TAIL_SETTLE = 6                # the tail past it, in transitions at the row's least load
TAIL_OWN = 2                   # or in the point's own transitions, whichever is longer
PULL_SHARE = 0.1               # a disabled output's pull, as a share of the driver's on-current
DISABLE_MOVES = (0.1, 0.2, 0.3)    # its moves over vdd: the two that time its transition, and the stop

# The bound is 0.6 % of the second simulation, twice the worst disagreement of a correct
# build rounded up. `python -m warmvt capacitance` was run on the libraries of a CI build
# of commit a317e86 (four cells at five corners, 66 pin edges). They sat within 0.01 % of
# it at the median and 0.29 % at worst (ebufn_4 TE_B rise at subvt, where the disabled
# output is still moving under its pull as the run ends), and within 0.17 % on every
# other pin. Swapped rise and fall capacitances move nand3_2's C by 1.9 % at
# tt_025C_1v80 and 3.0 % at nearvt, and a factor of 1.3 moves every pin by 30 %.
BOUND_SHARE = 0.006


class CapacitanceError(RuntimeError):
    pass


# edge charge

def edge_charge(time_axis, into_pin, split, end, leak_before, leak_after):
    """Charge into the pin from the run's start to end, less its static current.

    into_pin is the current into the pin. The static current of the state before the
    edge holds up to split, and that of the state after from there on.
    """
    start = time_axis[0]
    if not start < split < end:
        raise CapacitanceError(f"split at {split:.4g} s lies outside the run from {start:.4g} to {end:.4g} s")
    total = measure.integral(time_axis, into_pin, start, end)
    return float(total - leak_before * (split - start) - leak_after * (end - split))


def passed(time_axis, wave, level, direction, not_before):
    """First time at or after not_before that the wave lies beyond level in direction."""
    if not_before > time_axis[-1]:
        raise CapacitanceError(f"the run ends at {time_axis[-1]:.4g} s, before {not_before:.4g} s")
    at = float(np.interp(not_before, time_axis, wave))
    if (at >= level) if direction == "rise" else (at <= level):
        return float(not_before)
    return float(measure.crossing(time_axis, wave, level, direction, start=not_before))


def driven_end(time_axis, out, vdd, out_edge, ramp_end, transition, settle):
    """End of a driven edge's run: past the stop level by the tail, as the characteriser ends it."""
    level = SETTLE * vdd if out_edge == "rise" else (1 - SETTLE) * vdd
    stop = passed(time_axis, out, level, out_edge, ramp_end)
    return stop + max(TAIL_SETTLE * min(transition, settle or transition), TAIL_OWN * transition)


def disable_moves(time_axis, out, vdd, out_edge, ramp_end):
    """Times of a disabled output's first two moves, and of its stop, away from its level."""
    sign = 1.0 if out_edge == "rise" else -1.0
    before = float(out[0])
    first = measure.crossing(time_axis, out, before + sign * DISABLE_MOVES[0] * vdd, out_edge)
    second = measure.crossing(time_axis, out, before + sign * DISABLE_MOVES[1] * vdd, out_edge, start=first)
    stop = passed(time_axis, out, before + sign * DISABLE_MOVES[2] * vdd, out_edge, max(ramp_end, second))
    return first, second, stop


def disable_end(moves, ramp_end, settle):
    first, second, stop = moves
    transition = second - first
    return max(stop, ramp_end) + TAIL_SETTLE * min(transition, settle or transition)


# second simulation

def _source(pin):
    return f"vpin_{pin.lower()}"


def _deck_text(cell, corner, load, folder):
    info = function.spec(cell)
    inputs = "\n".join(f"{_source(pin)} {pin.lower()} 0 pwl(0 0 1 0)" for pin in info["inputs"])
    return deck.render(
        "capacitance", cell=kit.full_name(cell), corner=corner.name, header=deck.header(folder, corner),
        netlist=deck.netlist(cell), supplies=deck.supplies(corner), inputs=inputs,
        instance=deck.instance(cell), out_net=info["output"].lower(), load=f"{load:.9g}")


def _levels(spice, corner, pins):
    """Hold each input at a level of a dict of 0/1 levels."""
    for pin, level in pins.items():
        volts = corner.vdd if level else 0.0
        spice.command(f"alter @{_source(pin)}[pwl] = [ 0 {volts:.9g} 1 {volts:.9g} ]")


def _hold(spice, corner, level, until=None, fade=None):
    """Hold the output at level (0 or 1) until the input ramp starts, or leave it free with None."""
    if level is None:
        spice.command("alter @vholdgain[pwl] = [ 0 0 1 0 ]")
        spice.command("alter vholdlevel dc = 0")
        return
    spice.command(f"alter @vholdgain[pwl] = [ 0 {HOLD_GAIN:.9g} {until:.12g} {HOLD_GAIN:.9g} "
                  f"{until + fade:.12g} 0 ]")
    spice.command(f"alter vholdlevel dc = {corner.vdd if level else 0.0:.9g}")


def _pull(spice, volts=0.0, resistance=PULL_OFF):
    spice.command(f"alter vpull dc = {volts:.9g}")
    spice.command(f"alter rpull = {resistance:.9g}")


def drive(spice, corner, pins):
    """Current the driver gives with its output held at half vdd, in a state of 0/1 levels."""
    _levels(spice, corner, pins)
    _hold(spice, corner, None)
    _pull(spice, corner.vdd / 2, PROBE_RESISTANCE)
    spice.command("op")
    current = abs(float(spice.vector("vpull#branch")[0]))
    spice.command("destroy all")
    _pull(spice)
    if not current > 0:
        raise CapacitanceError(f"no drive current with {pins}")
    return current


def _static(spice, corner, pins, source):
    """Current into the driven pin at an operating point."""
    _levels(spice, corner, pins)
    _hold(spice, corner, None)
    spice.command("op")
    found = -float(spice.vector(f"{source}#branch")[0])
    spice.command("destroy all")
    return found


def _transient(spice, corner, run, source, out_net, v0, v1, window, tmax):
    start, ramp = run["ramp"] / 10, run["ramp"]
    tstop, steps = deck.stop_time(window, tmax)
    _levels(spice, corner, dict(run["side"]))
    spice.command(f"alter @{source}[pwl] = [ 0 {v0:.9g} {start:.12g} {v0:.9g} {start + ramp:.12g} {v1:.9g} ]")
    _hold(spice, corner, run["hold"], until=start, fade=HOLD_FADE * ramp)
    spice.command(f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}")
    found = {"time": spice.vector("time"), "into": -spice.vector(f"{source}#branch"),
             "out": spice.vector(out_net), "steps": steps}
    spice.command("destroy all")
    if found["time"][-1] < tstop - tmax:
        raise CapacitanceError(f"transient stopped at {found['time'][-1]:.4g} s of {tstop:.4g} s")
    return found


def edge(spice, corner, out_net, run, load, least_load, pull=None):
    """Charge into one pin over one input edge, from a state held still, with leakage removed.

    A disable run takes the pull, towards the rail that its output leaves for.
    """
    pin, in_edge, side = run["pin"], run["edge"], dict(run["side"])
    source = _source(pin)
    v0, v1 = (0.0, corner.vdd) if in_edge == "rise" else (corner.vdd, 0.0)
    ramp = run["ramp"]
    start, ramp_end = ramp / 10, ramp / 10 + ramp
    scale = run["transition"] or abs(run["delay"])
    tmax = min(ramp, scale) / STEPS_PER_SCALE
    window = ramp_end + abs(run["delay"]) + TAIL_SCALES * scale

    # pull a disabled output, and time its transition at the row's least load for the tail
    settle = run["settle"]
    if run["disable"]:
        _pull(spice, corner.vdd if run["out_edge"] == "rise" else 0.0, pull)
        if least_load < load:
            spice.command(f"alter cload = {least_load:.9g}")
            probe = _transient(spice, corner, run, source, out_net, v0, v1, window, tmax)
            spice.command(f"alter cload = {load:.9g}")
            first, second, _ = disable_moves(probe["time"], probe["out"], corner.vdd, run["out_edge"], ramp_end)
            settle = second - first

    # measure the leakage of the state after the edge
    leak_after = _static(spice, corner, {**side, pin: int(v1 > 0)}, source)

    for _ in range(WINDOW_TRIES):
        found = _transient(spice, corner, run, source, out_net, v0, v1, window, tmax)
        time_axis, out = found["time"], found["out"]
        try:
            if run["disable"]:
                moves = disable_moves(time_axis, out, corner.vdd, run["out_edge"], ramp_end)
                end = disable_end(moves, ramp_end, settle)
            else:
                end = driven_end(time_axis, out, corner.vdd, run["out_edge"], ramp_end, run["transition"],
                                 settle)
        except (measure.MeasureError, CapacitanceError):
            end = None
        if end is not None and end <= time_axis[-1]:
            break
        window = 2 * window if end is None else 1.25 * end
    else:
        raise CapacitanceError(f"{pin} {in_edge} with {run['side']}: the run's end lies past the last "
                               f"window of {time_axis[-1]:.4g} s")
    _pull(spice)

    # take the leakage before the edge from the transient's operating point
    leak_before = float(found["into"][0])
    charge = edge_charge(time_axis, found["into"], start + ramp / 2, end, leak_before, leak_after)
    return {"charge_c": charge, "leak_before_a": leak_before, "leak_after_a": leak_after,
            "end_s": float(end), "tmax_s": float(tmax), "steps": int(found["steps"])}


def simulate(task):
    """Rise and fall capacitance of every input pin of one cell at one corner, on one deck load."""
    corner = corner_table.by_name(task["corner"])
    out_net = function.spec(task["cell"])["output"].lower()
    spice = instance()
    spice.load(_deck_text(task["cell"], corner, task["load"], runner.folder()))
    charges = {}
    try:
        pulls = {out_edge: corner.vdd / (PULL_SHARE * drive(spice, corner, state))
                 for out_edge, state in (task["drive"] or {}).items()}
        for run in task["runs"]:
            found = edge(spice, corner, out_net, run, task["load"], task["least_load"],
                         pulls.get(run["out_edge"]))
            charges.setdefault((run["pin"], run["edge"]), []).append(found | {"side": run["side"]})
    finally:
        spice.command("remcirc")

    # average over side states, as the characteriser does
    result = {}
    for (pin, in_edge), runs in charges.items():
        value = float(np.mean([abs(run["charge_c"]) for run in runs])) / corner.vdd
        result.setdefault(pin, {})[in_edge] = {"capacitance_f": value, "runs": runs}
    return result


# library side

def _one_grid(where, tables):
    """The slew and load index that every two-axis table of a cell shares.

    A disable arc's transition is a scalar, which has no index to share.
    """
    tables = [table for table in tables if table.index_1 is not None]
    if not tables:
        raise CapacitanceError(f"{where}: no timing table")
    first = tables[0]
    if first.index_2 is None:
        raise CapacitanceError(f"{where}: {first.name} has no load index")
    for table in tables[1:]:
        if (table.index_2 is None or not np.array_equal(table.index_1, first.index_1)
                or not np.array_equal(table.index_2, first.index_2)):
            raise CapacitanceError(f"{where}: {table.name} is not on the grid of {first.name}")
    return first.index_1, first.index_2


def _timing(where, output, pin, timing_type):
    found = [group for group in output.timing
             if group.related_pin == pin and group.timing_type == timing_type and not group.when]
    if len(found) != 1:
        raise CapacitanceError(f"{where}: {len(found)} {timing_type} timing groups from {pin}")
    return found[0]


def _figure(where, group, name, i, j):
    if name not in group.tables:
        raise CapacitanceError(f"{where}: no {name} in the {group.timing_type} group of "
                               f"{group.related_pin}")
    return float(group.tables[name].values[i, j])


def _runs(where, short, output, pin, point, header):
    """One run a side state and input edge of each arc from pin, with its window figures."""
    i, j = point
    runs = []
    for arc in function.arcs(short):
        if arc.related_pin != pin:
            continue
        group = _timing(where, output, pin, arc.timing_type)
        edges = EDGES if arc.timing_type == "combinational" else (function.input_edge(arc),)
        for in_edge in edges:
            for side in arc.side_states:
                before = function.output_level(short, {**dict(side), pin: int(in_edge == "fall")})
                after = function.output_level(short, {**dict(side), pin: int(in_edge == "rise")})
                if before == after:
                    raise CapacitanceError(f"{where}: {pin} {in_edge} with {side} does not switch "
                                           f"{output.name}")
                # name the output edge as Liberty does, 0 to Z a rise and 1 to Z a fall
                if after is None:
                    out_edge = "fall" if before else "rise"
                elif before is None:
                    out_edge = "rise" if after else "fall"
                else:
                    out_edge = "rise" if after > before else "fall"
                delay = _figure(where, group, f"cell_{out_edge}", i, j) * header.time

                # leave a disable run to time its own transition, since its arc has no table of it
                disable = arc.timing_type == "three_state_disable"
                transition = settle = None
                if not disable:
                    transition = _figure(where, group, f"{out_edge}_transition", i, j) * header.time
                    if not transition > 0:
                        raise CapacitanceError(f"{where}: {out_edge}_transition of {pin} at the point is "
                                               f"{transition:.4g} s")
                    if j > 0:
                        settle = _figure(where, group, f"{out_edge}_transition", i, 0) * header.time

                # start an enabled output from the other rail, where a bus's other driver left it
                hold = None if before is not None else 1 - after
                runs.append({"pin": pin, "edge": in_edge, "side": [list(item) for item in side],
                             "timing_type": arc.timing_type, "out_edge": out_edge, "delay": delay,
                             "transition": transition, "settle": settle, "hold": hold, "disable": disable})
    return runs


def read_library(path):
    """Corner and one entry per cell: the middle grid point, the pins' capacitances and the runs."""
    path = Path(path)
    library = read.read(path)
    try:
        header, corner = liberty_header.written(library, path)
    except liberty_header.HeaderError as error:
        raise CapacitanceError(str(error)) from error
    if not library.cells:
        raise CapacitanceError(f"{path}: no cell")
    entries = []
    for name, cell in library.cells.items():
        entries.append(_entry(path, header, name, cell))
    return corner, header, entries


def _entry(path, header, name, cell):
    where = f"{path}: {name}"
    try:
        info = function.spec(name)
    except function.FunctionError as error:
        raise CapacitanceError(f"{path}: {error}") from error
    short = kit.short_name(name)
    output = cell.pins.get(info["output"])
    if output is None:
        raise CapacitanceError(f"{where}: no pin {info['output']}")
    index_1, index_2 = _one_grid(where, [table for group in output.timing for table in group.tables.values()])

    # take the middle grid point, where the characteriser takes its pin charges
    point = (len(index_1) // 2, len(index_2) // 2)
    slew, load = float(index_1[point[0]]) * header.time, float(index_2[point[1]]) * header.capacitance
    pins = {}
    for pin in info["inputs"]:
        found = cell.pins.get(pin)
        if found is None:
            raise CapacitanceError(f"{where}: no pin {pin}")
        if found.direction != "input":
            raise CapacitanceError(f"{where} pin {pin}: direction {found.direction}, not input")
        values = {}
        for in_edge, kind in KINDS.items():
            if kind not in found.attributes:
                raise CapacitanceError(f"{where} pin {pin}: no {kind}")
            values[in_edge] = read.number(found.attributes[kind], f"{where} pin {pin} {kind}") * header.capacitance
            if not values[in_edge] > 0:
                raise CapacitanceError(f"{where} pin {pin}: {kind} {values[in_edge]:.4g} F is not positive")
        runs = _runs(where, short, output, pin, point, header)
        if not {run["edge"] for run in runs} == set(EDGES):
            raise CapacitanceError(f"{where} pin {pin}: no arc switches it on both edges")
        pins[pin] = {"library_f": values, "runs": runs}
    return {"cell": name, "slew_s": slew, "load_f": load, "least_load_f": float(index_2[0]) * header.capacitance,
            "point": point, "pins": pins}


def drive_states(short):
    """States whose driver sets a disable run's pull: one driving the output low, one high.

    The pull towards vdd draws on the driver that holds the output low, and so the
    state for a rising move drives it low.
    """
    arcs = [arc for arc in function.arcs(short) if arc.timing_type == "combinational"]
    if not arcs:
        raise CapacitanceError(f"{short}: no combinational arc to set the disable pull")
    pin, side = arcs[-1].related_pin, dict(arcs[-1].side_states[0])
    states = {}
    for level in (0, 1):
        driven = function.output_level(short, {**side, pin: level})
        states["rise" if driven == 0 else "fall"] = {**side, pin: level}
    if set(states) != set(EDGES):
        raise CapacitanceError(f"{short}: {pin} does not drive the output both ways")
    return states


def make_task(corner, header, entry):
    short = kit.short_name(entry["cell"])
    ramps = {in_edge: liberty_header.ramp_time(header, entry["slew_s"], in_edge) for in_edge in EDGES}
    runs = [run | {"ramp": ramps[run["edge"]]} for pin in entry["pins"].values() for run in pin["runs"]]
    states = drive_states(short) if any(run["disable"] for run in runs) else None
    return {"cell": short, "corner": corner.name, "load": entry["load_f"], "least_load": entry["least_load_f"],
            "drive": states, "runs": runs}


# bound

def bound(simulated):
    """Allowed |library - second simulation| at one pin and edge."""
    return BOUND_SHARE * abs(simulated)


def judge(library, simulated, other):
    """Error share against the bound; the swap margin says how far swapped edges would move it."""
    limit = bound(simulated)
    error = library - simulated
    return {"error_f": float(error), "error_share": float(error / simulated), "bound_f": float(limit),
            "swap_margin": float(abs(other - simulated) / limit) if limit > 0 else 0.0,
            "result": "pass" if abs(error) <= limit else "miss"}


# check and report

def check_libraries(paths):
    """Rows of every cell, input pin and edge of the libraries, and one line a library that failed."""
    rows, failures, tasks = [], [], []
    for path in paths:
        path = Path(path)
        print(f"capacitance: {path}", file=sys.stderr, flush=True)
        try:
            corner, header, entries = read_library(path)
        except (CapacitanceError, read.LibertyError, corner_table.CornerError,
                function.FunctionError, liberty_header.HeaderError) as error:
            failures.append(str(error).splitlines()[0])
            continue
        for entry in entries:
            cell_rows = []
            for pin, found in entry["pins"].items():
                for in_edge in EDGES:
                    cell_rows.append({
                        "library": str(path), "corner": corner.name, "cell": entry["cell"], "pin": pin,
                        "edge": in_edge, "slew_s": entry["slew_s"], "load_f": entry["load_f"],
                        "library_f": found["library_f"][in_edge],
                        "other_f": found["library_f"]["fall" if in_edge == "rise" else "rise"]})
            rows += cell_rows
            tasks.append((cell_rows, make_task(corner, header, entry)))
    # every library is read before the first run, and none runs while one is broken
    if failures or not tasks:
        return [], failures
    print(f"capacitance: {len(tasks)} cells to simulate", file=sys.stderr, flush=True)
    results, failed = runner.run(simulate, [task for _, task in tasks], "capacitance")
    messages = {id(task): message for task, message in failed}
    for (cell_rows, task), result in zip(tasks, results):
        for row in cell_rows:
            if result is None:
                row |= {"result": "failed", "message": messages[id(task)].splitlines()[0]}
                continue
            found = result.get(row["pin"], {}).get(row["edge"])
            if found is None:
                row |= {"result": "failed", "message": f"no {row['edge']} run of {row['pin']}"}
                continue
            row |= {"simulated_f": found["capacitance_f"], "runs": found["runs"]}
            row |= judge(row["library_f"], found["capacitance_f"], row["other_f"])
    return rows, failures


def _femto(value):
    return f"{value * 1e15:.4g}"


def table_lines(rows):
    lines = ["| corner | cell | pin | edge | slew (ns) | load (fF) | library (fF) | second simulation (fF) | "
             "error (%) | swap over bound | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        simulated = _femto(row["simulated_f"]) if "simulated_f" in row else "-"
        error = f"{100 * row['error_share']:+.3f}" if "error_share" in row else "-"
        swap = f"{row['swap_margin']:.3g}" if "swap_margin" in row else "-"
        lines.append(f"| {row['corner']} | {kit.short_name(row['cell'])} | {row['pin']} | {row['edge']} | "
                     f"{row['slew_s'] * 1e9:.4g} | {row['load_f'] * 1e15:.4g} | {_femto(row['library_f'])} | "
                     f"{simulated} | {error} | {swap} | {row['result']} |")
    return lines


def worst_lines(rows):
    """Worst |error| share of each corner."""
    lines = ["| corner | worst error (%) | at |", "|---|---|---|"]
    corners = []
    for row in rows:
        if row["corner"] not in corners:
            corners.append(row["corner"])
    for name in corners:
        compared = [row for row in rows if row["corner"] == name and "error_share" in row]
        if not compared:
            lines.append(f"| {name} | - | nothing compared |")
            continue
        worst = max(compared, key=lambda row: abs(row["error_share"]))
        lines.append(f"| {name} | {100 * abs(worst['error_share']):.3f} | "
                     f"{kit.short_name(worst['cell'])} {worst['pin']} {worst['edge']} |")
    return lines


def write_report(rows, failures, path):
    text = (
        "\n# Input pin capacitance\n\n"
        "Each input pin's rise_capacitance and fall_capacitance in the libraries under build/lib/ci is "
        "compared at one grid point with a second simulation in a deck of its own "
        "(warmvt/spice/decks/capacitance.sp), one deck load for each cell and corner. Each input of that "
        "deck has its own source. The pin under test is driven alone with a straight ramp, and its side "
        "inputs are held at each state of the arcs that the characteriser runs. The ramp and the output "
        "load are those of the cell's middle grid point, where the characteriser takes its pin charges. "
        "The rising and the falling edge run apart, each from the operating point of the state before "
        "it.\n\n"
        "The capacitance of an edge is the charge into the pin over its run, less the static current of "
        "the state before the edge up to the ramp's midpoint and of the state after from there on, "
        "divided by vdd and averaged over side states as the characteriser does. The charge of some "
        "edges creeps on long after the output has settled, because a floating stack node charges "
        "through a device in subthreshold, so each run ends where the characteriser's does: six "
        "transitions at the row's least load, and at least two of the point's own, past the output's "
        "98 % point. An enabled three-state output is held at the other rail until the input ramp starts. "
        "A disabled one is pulled "
        "towards the other rail with a tenth of the driver's on-current, and its run ends six times its "
        "10 to 20 % move, timed at the least load, past its 30 % move.\n\n"
        f"A row passes when the library's value lies within {100 * BOUND_SHARE:g} % of the second "
        "simulation. The swap column is how far the pin's other edge lies from the second simulation, "
        "over the bound, so a value above 1 means that swapped rise and fall capacitances would fail. "
        "Below 1, rise and fall differ by less than the bound, and a swap moves the library by less than "
        "the check can resolve.\n\n"
        + "\n".join(worst_lines(rows)) + "\n\n" + "\n".join(table_lines(rows)) + "\n")
    if failures:
        text += "\n" + "\n".join(f"Not checked: {message}" for message in failures) + "\n"
    provenance.write(path, "python -m warmvt capacitance", text)


def _write_result(rows, failures):
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    temporary = RESULT.with_name(RESULT.name + ".part")
    temporary.write_text(json.dumps({"rows": rows, "failures": failures}, indent=1, default=float))
    os.replace(temporary, RESULT)


def main(argv=None):
    parser = options.Parser(prog="warmvt capacitance")
    parser.add_argument("libraries", nargs="*")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    started = time.time()
    try:
        paths = [Path(path) for path in args.libraries] or pending.libraries()
    except pending.PendingError as error:
        print(f"capacitance: {error}", file=sys.stderr)
        return 1
    if not paths:
        print("capacitance: no library to check", file=sys.stderr)
        return 1
    rows, failures = check_libraries(paths)
    if failures and not rows:
        print(f"capacitance: FAIL {failures[0]}; nothing is simulated", file=sys.stderr)
        return 1
    for row in rows:
        if row["result"] != "pass":
            print(f"capacitance: {row['result'].upper()} {row['corner']} {kit.short_name(row['cell'])} "
                  f"{row['pin']} {row['edge']}: {row.get('message', '')}".rstrip(": "), file=sys.stderr)
    print("\n".join(worst_lines(rows) + [""] + table_lines(rows)))
    _write_result(rows, failures)
    status = 1 if failures or not rows or any(row["result"] != "pass" for row in rows) else 0

    # a failing run's report goes under build/, never over the committed one
    report = provenance.destination(args.report, status == 0)
    write_report(rows, failures, report)
    print(f"capacitance: {'passed' if status == 0 else 'FAILED'}, report {report}, "
          f"{time.time() - started:.0f} s", file=sys.stderr)
    return status


if __name__ == "__main__":
    sys.exit(main())

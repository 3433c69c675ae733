"""Internal energy check"""

import json
import sys
from pathlib import Path

import numpy as np

from warmvt import corners as corner_table
from warmvt import kit, options, pending, runner
from warmvt.cells import function
from warmvt.cells.arc import deck_text, output_edge, set_sides
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read
from warmvt.report import provenance
from warmvt.spice import deck, measure
from warmvt.spice.ngspice import instance

REPORT = Path("reports/energy.md")
RESULT = Path("build/checks/energy.json")
SUPPLIES = ("vpwr", "vgnd", "vpb", "vnb")
EDGES = ("rise", "fall")
POWER_KINDS = ("rise_power", "fall_power")
ACCEPTED = ("pass", "listed")

STEPS_PER_SCALE = 200          # tmax resolves the output transition, or a ramp down to a tenth of it
TAIL_TRANSITIONS = 10          # the first window runs this many output transitions past the 50 % point
WINDOW_TRIES = 4
WINDOW_GROWTH = 2.0
SETTLED = 1e-3                 # end of run within this share of vdd of the quiet run's output

# The bound is 4.5 % of |rise| + |fall| at the point, twice the worst disagreement of a correct
# build rounded up. simulate() was run at a 4 by 4 subset of every table of a CI build of commit
# 75085c7 (clkinv_8 and buf_1, five corners, both edges, 320 points). The libraries sat within
# 0.0125 % of it at the median and 2.21 % at worst (clkinv_8 fall at hotidle, first slew, largest
# load, where the edge's energy is a small difference of large junction leakage terms).
BOUND_SHARE = 0.045


class EnergyError(RuntimeError):
    pass


def load_energy(vdd, load, v_start, v_end, out_edge):
    """Energy the load took from VPWR: vdd times the charge it gained, on a rising output only."""
    if out_edge == "rise":
        return vdd * load * (v_end - v_start)
    if out_edge == "fall":
        return 0.0
    raise EnergyError(f"output edge {out_edge!r} is neither rise nor fall")


def supply_energy(time_axis, currents, volts, start, stop):
    """Energy delivered by each supply over [start, stop], from its branch current."""
    return {name: -volts[name] * measure.integral(time_axis, currents[name], start, stop)
            for name in volts}


def internal_energy(edge_run, before, after, split, vdd, load, out_edge):
    """Supplies' energy of the edge run less leakage and less the load's share.

    Each run is a dict with time, out and one branch current per supply. The quiet run
    before covers the time up to split, the quiet run after the rest.
    """
    volts = edge_run["volts"]
    end = edge_run["time"][-1]
    for quiet in (before, after):
        if quiet["time"][-1] < end:
            raise EnergyError(f"quiet run ends at {quiet['time'][-1]:.4g} s, before the edge run's "
                              f"{end:.4g} s")
    if not 0 < split < end:
        raise EnergyError(f"split at {split:.4g} s lies outside the run of {end:.4g} s")
    drawn = supply_energy(edge_run["time"], edge_run, volts, 0.0, end)
    leak_before = supply_energy(before["time"], before, volts, 0.0, split)
    leak_after = supply_energy(after["time"], after, volts, split, end)
    leakage = {name: leak_before[name] + leak_after[name] for name in volts}
    out = edge_run["out"]
    to_load = load_energy(vdd, load, out[0], out[-1], out_edge)
    total = sum(drawn.values()) - sum(leakage.values()) - to_load
    return {"energy_j": float(total), "drawn_j": drawn, "leakage_j": leakage, "load_j": float(to_load)}


# second simulation

# The check keeps its own supply volts and load share, apart from the builder's, so that a
# doubled or missing C vdd^2 there cannot hide in both.
def _volts(corner):
    return {"vpwr": corner.vdd, "vgnd": 0.0, "vpb": corner.vpb, "vnb": corner.vnb}


def _transient(spice, corner, out_net, pwl, load, tmax, tstop):
    spice.command(f"alter @vin[pwl] = [ {' '.join(f'{value:.9g}' for value in pwl)} ]")
    spice.command(f"alter cload = {load:.9g}")
    spice.command("delete all")
    spice.command(f"tran {tmax:.6g} {tstop:.9g} 0 {tmax:.6g}")
    run = {"time": spice.vector("time"), "out": spice.vector(out_net),
           "input_current": spice.vector("vin#branch"), "volts": _volts(corner)}
    for name in SUPPLIES:
        run[name] = spice.vector(f"v{name}#branch")
    spice.command("destroy all")
    if run["time"][-1] < tstop - tmax:
        raise EnergyError(f"transient stopped at {run['time'][-1]:.4g} s of {tstop:.4g} s")
    return run


def edge(spice, corner, levels, nets, in_edge, out_edge, ramp, load, delay, transition):
    """One input edge run to full settling, with quiet runs in the states before and after."""
    in_net, out_net = nets
    start = ramp / 10
    v0, v1 = (0.0, corner.vdd) if in_edge == "rise" else (corner.vdd, 0.0)
    scale = min(transition, max(ramp, transition / 10))
    tmax = scale / STEPS_PER_SCALE
    window = start + max(ramp, ramp / 2 + delay) + TAIL_TRANSITIONS * transition
    for _ in range(WINDOW_TRIES):
        tstop, steps = deck.stop_time(window, tmax)
        run = _transient(spice, corner, out_net, [0, v0, start, v0, start + ramp, v1], load, tmax, tstop)
        before = _transient(spice, corner, out_net, [0, v0, 1, v0], load, tmax, tstop)
        after = _transient(spice, corner, out_net, [0, v1, 1, v1], load, tmax, tstop)
        away = abs(run["out"][-1] - after["out"][-1])
        if away <= SETTLED * corner.vdd:
            break
        window *= WINDOW_GROWTH
    else:
        raise EnergyError(f"output still {away:.4g} V from its settled level after {WINDOW_TRIES} "
                          f"windows, the last {window / WINDOW_GROWTH:.4g} s")

    # leakage states change at the output's 50 % point
    split = measure.crossing(run["time"], run["out"], levels[f"output_threshold_{out_edge}"], out_edge)
    result = internal_energy(run, before, after, split, corner.vdd, load, out_edge)
    charge = measure.integral(run["time"], -run["input_current"], 0.0, run["time"][-1])
    return result | {"split_s": float(split), "end_s": float(run["time"][-1]), "tmax_s": float(tmax),
                     "steps": int(steps), "input_charge_c": float(charge),
                     "settled_v": float(away)}


def simulate(task):
    """Internal energy of one cell, related pin and output edge at one point, over its side states."""
    cell, corner_name, pin, out_edge, ramp, load, delay, transition, thresholds = task
    corner = corner_table.by_name(corner_name)
    arc = _arc(cell, pin)
    nets = (pin.lower(), function.spec(cell)["output"].lower())
    spice = instance()
    runs = []
    spice.load(deck_text(cell, corner, pin, arc.side_states[0], runner.folder()))
    try:
        for side in arc.side_states:
            set_sides(spice, corner, side)
            for in_edge in EDGES:
                if output_edge(cell, pin, in_edge, side) != out_edge:
                    continue
                runs.append(edge(spice, corner, thresholds, nets, in_edge, out_edge, ramp, load,
                                 delay, transition) | {"side": list(side), "in_edge": in_edge})
    finally:
        spice.command("remcirc")
    if not runs:
        raise EnergyError(f"{cell} {pin}: no input edge gives a {out_edge} output")
    return {"energy_j": float(np.mean([run["energy_j"] for run in runs])), "runs": runs}


def _arc(cell, pin):
    for arc in function.arcs(cell):
        if arc.related_pin == pin and arc.timing_type == "combinational":
            return arc
    raise EnergyError(f"{cell}: no combinational arc from {pin}")


# library side

def read_library(path):
    """Corner, header and one entry per cell, related pin and output edge with its tables in SI units."""
    path = Path(path)
    library = read.read(path)
    try:
        header, corner = liberty_header.written(library, path)
    except liberty_header.HeaderError as error:
        raise EnergyError(str(error)) from error
    entries = []
    for name, cell in library.cells.items():
        for pin in cell.pins.values():
            for power in pin.internal_power:
                entries += _entries(path, header, name, pin, power)
    if not entries:
        raise EnergyError(f"{path}: no internal_power table")
    return corner, header, entries


def uncovered_key(cell, pin, timing_type):
    """The signoff/pending key of a pin's energies that the check does not compare."""
    return f"own:energy:{kit.short_name(cell)}/{pin}/{timing_type}"


def _entries(path, header, name, pin, power):
    where = f"{path}: {name} pin {pin.name} related_pin {power.related_pin}"
    if power.when:
        raise EnergyError(f"{where}: internal_power with when is not handled yet")
    related = [group for group in pin.timing if group.related_pin == power.related_pin and not group.when]
    timing = [group for group in related if group.timing_type == "combinational"]

    # The second simulation drives a combinational arc only. An enable pin's energies come
    # from its three_state_enable arc, whose run starts from a disabled output, so they are
    # named as not covered rather than compared.
    enable = [group for group in related if group.timing_type == "three_state_enable"]
    if not timing and len(enable) == 1:
        missing = [kind for kind in POWER_KINDS if kind not in power.tables]
        if missing:
            raise EnergyError(f"{where}: no {', '.join(missing)}")
        return [{"cell": name, "pin": power.related_pin, "output": pin.name, "edge": out_edge,
                 "uncovered": "three_state_enable"} for out_edge in EDGES]
    if len(timing) != 1:
        raise EnergyError(f"{where}: {len(timing)} combinational timing groups")
    tables = {**power.tables, **timing[0].tables}
    needed = [kind for out_edge in EDGES
              for kind in (f"{out_edge}_power", f"cell_{out_edge}", f"{out_edge}_transition")]
    missing = [kind for kind in needed if kind not in tables]
    if missing:
        raise EnergyError(f"{where}: no {', '.join(missing)}")
    grid = tables["rise_power"]
    for kind in needed:
        table = tables[kind]
        if (table.values.shape != grid.values.shape or not np.array_equal(table.index_1, grid.index_1)
                or not np.array_equal(table.index_2, grid.index_2)):
            raise EnergyError(f"{where}: {kind} is not on the grid of rise_power")
    entries = []
    for out_edge in EDGES:
        other = "fall" if out_edge == "rise" else "rise"
        entries.append({
            "cell": name, "pin": power.related_pin, "output": pin.name, "edge": out_edge,
            "slews": grid.index_1 * header.time, "loads": grid.index_2 * header.capacitance,
            "energy": tables[f"{out_edge}_power"].values * header.energy,
            "other": tables[f"{other}_power"].values * header.energy,
            "delay": tables[f"cell_{out_edge}"].values * header.time,
            "transition": tables[f"{out_edge}_transition"].values * header.time})
    return entries


# point and bound

def bound(energy, other):
    """Allowed disagreement at a point: a share of the pin's rise and fall energy together."""
    return BOUND_SHARE * (abs(energy) + abs(other))


def discriminations(energy, other, load, vdd):
    """How far each fault moves the library's value: a factor of 2, C vdd^2, swapped edges."""
    return {"factor": abs(energy), "load": load * vdd ** 2, "swap": abs(energy - other)}


def margins(energy, other, load, vdd):
    limit = bound(energy, other)
    moves = discriminations(energy, other, load, vdd)
    return {name: float(move / limit) if limit > 0 else 0.0 for name, move in moves.items()}


def choose_point(energy, other, loads, vdd):
    """(i, j) of the grid point whose smallest margin is greatest, and that margin."""
    energy, other = np.asarray(energy), np.asarray(other)
    if energy.shape != other.shape or energy.ndim != 2 or energy.shape[1] != len(loads):
        raise EnergyError(f"tables of shapes {energy.shape} and {other.shape} do not fit {len(loads)} loads")
    best, best_score = None, -np.inf
    for i in range(energy.shape[0]):
        for j in range(energy.shape[1]):
            score = min(margins(energy[i, j], other[i, j], loads[j], vdd).values())
            if score > best_score:
                best, best_score = (i, j), score
    if best is None:
        raise EnergyError("an empty table has no grid point")
    return best, float(best_score)


def faults(energy, other, load, vdd):
    """The library's (value, other edge's value) at the point under each fault the check must catch."""
    swing = load * vdd ** 2
    return {"factor": (2 * energy, other), "missing_cv2": (energy + swing, other),
            "doubled_cv2": (energy - swing, other), "swapped": (other, energy)}


def judge(energy, other, load, vdd, simulated):
    """Error against the bound, and whether each fault would land outside its own bound."""
    limit = bound(energy, other)
    error = energy - simulated
    caught = {name: bool(abs(value - simulated) > bound(value, value_other))
              for name, (value, value_other) in faults(energy, other, load, vdd).items()}
    if not abs(error) <= limit:
        result = "miss"
    elif not all(caught.values()):
        result = "undecided"
    else:
        result = "pass"
    return {"error_j": float(error), "bound_j": float(limit), "caught": caught, "result": result}


# check and report

def make_task(corner, header, entry, i, j):
    slew, load = float(entry["slews"][i]), float(entry["loads"][j])
    return (kit.short_name(entry["cell"]), corner.name, entry["pin"], entry["edge"],
            liberty_header.ramp_time(header, slew, entry["edge"]), load,
            float(entry["delay"][i, j]), float(entry["transition"][i, j]),
            liberty_header.threshold_voltages(header, corner.vdd))


def check_library(path, only=None, library=None):
    """One row per cell, related pin and output edge of a library; only limits (cell, edge) pairs.

    library is what read_library gave for the path, where it was read already.
    """
    path = Path(path)
    corner, header, entries = library or read_library(path)
    if only is not None:
        entries = [entry for entry in entries if (kit.short_name(entry["cell"]), entry["edge"]) in only]
        if not entries:
            raise EnergyError(f"{path}: nothing of {sorted(only)} is in the library")
    rows, tasks = [], []
    for entry in entries:
        row = {"library": str(path), "corner": corner.name, "cell": entry["cell"], "pin": entry["pin"],
               "output": entry["output"], "edge": entry["edge"]}
        rows.append(row)
        if entry.get("uncovered"):
            row |= uncovered_row(entry)
            continue
        try:
            (i, j), score = choose_point(entry["energy"], entry["other"], entry["loads"], corner.vdd)
        except EnergyError as error:
            row |= {"result": "undecided", "message": str(error)}
            continue
        energy, other, load = entry["energy"][i, j], entry["other"][i, j], entry["loads"][j]
        row |= {"slew_s": float(entry["slews"][i]), "load_f": float(load), "library_j": float(energy),
                "other_j": float(other), "bound_j": float(bound(energy, other)),
                "margins": margins(energy, other, load, corner.vdd)}
        if score > 1:
            tasks.append((row, make_task(corner, header, entry, i, j)))
        else:
            row |= {"result": "undecided", "message": f"no grid point where every fault exceeds the bound "
                                                      f"(best smallest margin {score:.3g})"}
    print(f"energy: {path}: {len(tasks)} second simulations", file=sys.stderr, flush=True)
    results, failed = runner.run(simulate, [task for _, task in tasks], f"energy-{corner.name}")
    messages = {id(task): message for task, message in failed}
    for (row, task), result in zip(tasks, results):
        if result is None:
            row |= {"result": "failed", "message": messages[id(task)].splitlines()[0]}
            continue
        row |= {"simulated_j": result["energy_j"], "runs": result["runs"]}
        row |= judge(row["library_j"], row["other_j"], row["load_f"], corner.vdd, result["energy_j"])
    return rows


def uncovered_row(entry):
    """Result and message of energies the check does not compare, listed or not."""
    key = uncovered_key(entry["cell"], entry["pin"], entry["uncovered"])
    statement = (f"{entry['edge']}_power of {entry['pin']} holds the {entry['uncovered']} arc's energy, "
                 "which this check does not simulate")
    listed = pending.covers(key)
    if listed:
        return {"result": "listed", "key": key, "message": f"{statement}; listed as {listed[0]}"}
    return {"result": "not covered", "key": key,
            "message": f"{statement}, and signoff/pending has no row {key}"}


def _femto(value):
    return f"{value * 1e15:.4g}"


def table_lines(rows):
    lines = ["| corner | cell | edge | slew (ns) | load (fF) | library (fJ) | second simulation (fJ) | "
             "error (fJ) | bound (fJ) | factor 2 | C vdd^2 | swap | result |",
             "|---|---|---|---|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        if "margins" not in row:
            lines.append(f"| {row['corner']} | {kit.short_name(row['cell'])} {row['pin']} | {row['edge']} | "
                         f"- | - | - | - | - | - | - | - | - | {row['result']} |")
            continue
        simulated = _femto(row["simulated_j"]) if "simulated_j" in row else "-"
        error = _femto(row["error_j"]) if "error_j" in row else "-"
        margin = row["margins"]
        lines.append(
            f"| {row['corner']} | {kit.short_name(row['cell'])} {row['pin']} | {row['edge']} | "
            f"{row['slew_s'] * 1e9:.4g} | {row['load_f'] * 1e15:.4g} | {_femto(row['library_j'])} | "
            f"{simulated} | {error} | {_femto(row['bound_j'])} | {margin['factor']:.3g} | "
            f"{margin['load']:.3g} | {margin['swap']:.3g} | {row['result']} |")
    return lines


def write_report(rows, failures, path):
    lines = table_lines(rows)
    text = (
        "\n# Internal energy\n\n"
        "Each rise_power and fall_power table of a combinational arc in the libraries under "
        "build/lib/ci is compared at one grid point with a second simulation. That run drives the same "
        "edge into the same load to full "
        "settling, in a session of its own, and takes leakage from quiet runs of the same length with the "
        "input held still. The quiet run in the state before the edge covers the time up to the output's "
        "50 % point, and the one in the state after covers the rest. The internal energy is the energy of "
        "the four supplies less that leakage and, on a rising output, less vdd times the charge that the "
        "load gained.\n\n"
        f"The bound is {100 * BOUND_SHARE:g} % of the sum of the library's rise and fall energy magnitudes "
        "at the point. The margins are how far a factor of 2, one C vdd^2 and swapped edges would move the "
        "library's value, over the bound. The grid point whose smallest margin is greatest is taken, and "
        "that margin must exceed 1. A row passes when its error is inside the bound and each of those "
        "faults would land outside it.\n\n"
        "The energies of an enable pin (TE_B of ebufn_4) come from its three_state_enable arc, whose run "
        "starts from a disabled output, and the second simulation drives combinational arcs only. Those "
        "tables are not compared. Each is a row marked not covered, which fails the check, or listed "
        "where signoff/pending holds its key (own:energy:CELL/PIN/three_state_enable).\n\n"
        + "\n".join(lines) + "\n")
    if failures:
        text += "\n" + "\n".join(f"Not checked: {message}" for message in failures) + "\n"
    provenance.write(path, "python -m warmvt energy", text)


def main(argv=None):
    parser = options.Parser(prog="warmvt energy")
    parser.add_argument("libraries", nargs="*")
    parser.add_argument("--report", default=str(REPORT))
    args = parser.parse_args(argv)
    try:
        paths = [Path(path) for path in args.libraries] or pending.libraries()
    except pending.PendingError as error:
        print(f"energy: {error}", file=sys.stderr)
        return 1
    if not paths:
        print("energy: no library to check", file=sys.stderr)
        return 1

    # read every library before the first run
    libraries = []
    for path in paths:
        try:
            libraries.append(read_library(path))
        except (EnergyError, read.LibertyError, corner_table.CornerError) as error:
            print(f"energy: FAIL {str(error).splitlines()[0]}; nothing is simulated", file=sys.stderr)
            return 1
    rows, failures = [], []
    for path, library in zip(paths, libraries):
        print(f"energy: {path}", file=sys.stderr, flush=True)
        try:
            rows += check_library(path, library=library)
        except (EnergyError, read.LibertyError, corner_table.CornerError) as error:
            failures.append(str(error).splitlines()[0])
            print(f"energy: FAIL {failures[-1]}", file=sys.stderr)
    for row in rows:
        if row["result"] != "pass":
            print(f"energy: {row['result'].upper()} {row['corner']} {kit.short_name(row['cell'])} "
                  f"{row['pin']} {row['edge']}: {row.get('message', '')}".rstrip(": "), file=sys.stderr)
    print("\n".join(table_lines(rows)))
    RESULT.parent.mkdir(parents=True, exist_ok=True)
    RESULT.write_text(json.dumps({"rows": rows, "failures": failures}, indent=1, default=float))
    failed = failures or any(row["result"] not in ACCEPTED for row in rows)
    target = provenance.destination(args.report, not failed)
    write_report(rows, failures, target)
    if Path(target) != Path(args.report):
        print(f"energy: wrote {target}, since the check failed; {args.report} is kept as it was", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

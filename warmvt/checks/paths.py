"""Timed paths, OpenSTA against ngspice"""

import math
import os
import re
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

from warmvt import pending
from warmvt import corners as corner_table
from warmvt import kit, options, runner
from warmvt.cells import function
from warmvt.cells.arc import RAMP_PIECES, ramp_points
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read, write
from warmvt.report import provenance
from warmvt.spice import deck, measure
from warmvt.spice.ngspice import instance

CHAIN = ("clkinv_8", "buf_1", "nand3_2", "ebufn_4", "clkinv_8")
LIBRARIES = Path("build/lib/ci")
REPORT = Path("reports/paths.md")
SCRIPT = Path(__file__).resolve().parents[2] / "tcl" / "path.tcl"
TOP = "chain"
EDGES = ("rise", "fall")

BOUND = 0.10                   # largest |sta - spice| / spice per path and edge
STEPS_PER_SCALE = 50           # tmax is this fraction of the smaller of stage delay and ramp
LEAD_STEPS = 10                # steps of flat input before the ramp starts
FIRST_WINDOW = 2.0             # first window after the ramp, in estimated chain delays
WINDOW_GROWTH = 4.0
WINDOW_TRIES = 4
SETTLE = 0.98                  # both outputs past this share of the swing end the run
TABLE_AGREEMENT = 1e-3         # OpenSTA's arrival against the same look-ups done here

ARRIVAL = re.compile(r"warmvt arrival (rise|fall) ([-+0-9.eE]+)")


class PathError(RuntimeError):
    pass


@dataclass(frozen=True)
class Stage:
    cell: str
    pin: str
    output: str
    sides: tuple               # (pin, level) pairs holding the stage sensitised

    @property
    def name(self):
        return kit.full_name(self.cell)


@dataclass(frozen=True)
class Row:
    corner: str
    edge: str
    sta: float                 # ns
    spice: float               # ns
    error: float               # |sta - spice| / spice

    @property
    def passed(self):
        return self.error <= BOUND


# chain description

def stages(chain):
    """Each cell entered at its first data pin, side pins at their first sensitising state."""
    result = []
    for cell in chain:
        spec = function.spec(cell)
        arcs = [arc for arc in function.arcs(cell) if arc.timing_type == "combinational"]
        if not arcs:
            raise PathError(f"{cell}: no combinational arc to chain through")
        arc = arcs[0]
        result.append(Stage(kit.short_name(cell), arc.related_pin, spec["output"], arc.side_states[0]))
    return result


def output_level(stage, level):
    return function.output_level(stage.cell, {**dict(stage.sides), stage.pin: level})


def positive(chain_stages):
    """True when the chain's output follows its input."""
    low, high = 0, 1
    for stage in chain_stages:
        low, high = output_level(stage, low), output_level(stage, high)
        if low is None or high is None or low == high:
            raise PathError(f"chain does not pass a change through {stage.cell}")
    return high == 1


def output_edge(chain_stages, input_edge):
    if positive(chain_stages):
        return input_edge
    return "fall" if input_edge == "rise" else "rise"


def ties(chain_stages):
    """(instance pin, level) of every side pin, named as in the netlist."""
    return [(f"stage{index + 1}/{pin}", level)
            for index, stage in enumerate(chain_stages) for pin, level in stage.sides]


def verilog(chain_stages, top=TOP):
    nets = [f"n{index}" for index in range(1, len(chain_stages))]
    lines = [f"// chain of {len(chain_stages)} cells for the timed-path check",
             f"module {top} (in, out);", "  input in;", "  output out;"]
    if nets:
        lines.append(f"  wire {', '.join(nets)};")
    points = ["in"] + nets + ["out"]
    for index, stage in enumerate(chain_stages):
        pins = [f".{stage.pin}({points[index]})"]
        pins += [f".{pin}(1'b{level})" for pin, level in stage.sides]
        pins.append(f".{stage.output}({points[index + 1]})")
        lines.append(f"  {stage.name} stage{index + 1} ({', '.join(pins)});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n"


# library look-up

def timing(library, stage):
    """The stage's timing group, the one without `when` where there are several."""
    cell = library.cells.get(stage.name)
    if cell is None:
        raise PathError(f"{library.source}: no cell {stage.name}")
    pin = cell.pins.get(stage.output)
    if pin is None:
        raise PathError(f"{library.source}: {stage.name} has no pin {stage.output}")
    groups = [group for group in pin.timing
              if group.related_pin == stage.pin and group.timing_type in (None, "combinational")]
    plain = [group for group in groups if not group.when]
    chosen = plain if plain else groups
    if len(chosen) != 1:
        raise PathError(f"{library.source}: {stage.name} has {len(chosen)} timing groups "
                        f"{stage.pin} to {stage.output}")
    missing = [name for name in read.TIMING_TABLES if name not in chosen[0].tables]
    if missing:
        raise PathError(f"{library.source}: {stage.name} {stage.pin} to {stage.output} lacks {missing}")
    return chosen[0]


def edge_capacitance(library, cell, pin, edge):
    """A pin's capacitance for one edge, as OpenSTA picks it."""
    for attribute in (f"{edge}_capacitance", "capacitance"):
        if attribute in pin.attributes:
            return read.number(pin.attributes[attribute], f"{cell} {pin.name} {attribute}")
    raise PathError(f"{library.source}: {cell} {pin.name} has no capacitance")


def pin_capacitance(library, stage, edge):
    """Input capacitance seen by a driver making this edge, as OpenSTA picks it."""
    pin = library.cells[stage.name].pins.get(stage.pin)
    if pin is None:
        raise PathError(f"{library.source}: {stage.name} has no pin {stage.pin}")
    return edge_capacitance(library, stage.name, pin, edge)


def driver_capacitance(library, stage, edge):
    """The stage's own output capacitance that OpenSTA adds to the load it drives.

    OpenSTA counts a three-state output pin as a load of its net, the driving pin
    included, so the capacitance of an enabled ebufn_4's Z joins the load of its own
    tables. Any other output adds nothing, and so does a three-state output that
    gives no capacitance, which Liberty takes as zero.
    """
    pin = library.cells[stage.name].pins.get(stage.output)
    if pin is None:
        raise PathError(f"{library.source}: {stage.name} has no pin {stage.output}")
    if "three_state" not in pin.attributes or not {"capacitance", f"{edge}_capacitance"} & set(pin.attributes):
        return 0.0
    return edge_capacitance(library, stage.name, pin, edge)


def middle(values):
    return float(values[len(values) // 2])


def boundary(library, chain_stages):
    """Input transition and output load: the first stage's first slew, the last stage's middle load.

    The first stage is driven as fast as its table allows and loaded by the next
    cell's pin alone, so it hands on the fastest transition the library can make.
    """
    first = timing(library, chain_stages[0]).tables["cell_rise"]
    last = timing(library, chain_stages[-1]).tables["cell_rise"]
    if first.index_1 is None or last.index_2 is None:
        raise PathError(f"{library.source}: cell_rise has no slew or load index")
    return float(first.index_1[0]), middle(last.index_2)


def inside(table, slew, load, where):
    """Refuse a stage whose slew or load lies off its table, where OpenSTA would extrapolate."""
    for name, value, axis in (("slew", slew, table.index_1), ("load", load, table.index_2)):
        if not axis[0] <= value <= axis[-1]:
            raise PathError(f"{where}: {name} {value:.6g} lies outside the table's "
                            f"{axis[0]:.6g} to {axis[-1]:.6g}")


@dataclass(frozen=True)
class StagePoint:
    stage: int                 # 1 for the first stage
    cell: str
    edge: str                  # output edge
    slew: float                # input transition, library units
    load: float                # library units
    delay: float
    transition: float


def stage_points(library, chain_stages, transition, load):
    """Each stage's look-up per chain input edge, from the tables alone.

    Each stage sees the previous stage's output transition and drives the next
    stage's pin capacitance for its own output edge, in library units, with its own
    three-state output capacitance added as OpenSTA adds it. A slew or load off a
    stage's tables fails.
    """
    result = {}
    for input_edge in EDGES:
        edge, slew, points = input_edge, transition, []
        for index, stage in enumerate(chain_stages):
            edge = edge if output_level(stage, 1) == 1 else ("fall" if edge == "rise" else "rise")
            tables = timing(library, stage).tables
            if index + 1 < len(chain_stages):
                stage_load = pin_capacitance(library, chain_stages[index + 1], edge)
            else:
                stage_load = load
            stage_load += driver_capacitance(library, stage, edge)
            where = f"{library.source}: stage {index + 1} ({stage.cell}), output {edge}"
            for kind in (f"cell_{edge}", f"{edge}_transition"):
                inside(tables[kind], slew, stage_load, f"{where} {kind}")
            delay = tables[f"cell_{edge}"].lookup(slew, stage_load)
            output = tables[f"{edge}_transition"].lookup(slew, stage_load)
            points.append(StagePoint(index + 1, stage.cell, edge, slew, stage_load, delay, output))
            slew = output
        result[input_edge] = points
    return result


def table_arrivals(library, chain_stages, transition, load):
    """Arrival at the output per output edge and the stage delays, from the tables alone."""
    result = {}
    for points in stage_points(library, chain_stages, transition, load).values():
        delays = [point.delay for point in points]
        result[points[-1].edge] = (sum(delays), delays)
    return result


# OpenSTA

def parse_sta(text):
    """Arrivals in seconds per output edge from path.tcl's output; any other line fails."""
    arrivals = {}
    done = False
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if done:
            raise PathError(f"OpenSTA printed after its last line: {line!r}")
        if line == "warmvt done":
            done = True
            continue
        found = ARRIVAL.fullmatch(line)
        if not found:
            raise PathError(f"OpenSTA printed an unexpected line: {line!r}")
        edge = found.group(1)
        if edge in arrivals:
            raise PathError(f"OpenSTA gave two arrivals for {edge}")
        try:
            value = float(found.group(2))
        except ValueError:
            raise PathError(f"OpenSTA arrival {found.group(2)!r} is not a number") from None
        if not math.isfinite(value):
            raise PathError(f"OpenSTA arrival {found.group(2)!r} is not finite")
        arrivals[edge] = value
    missing = [edge for edge in EDGES if edge not in arrivals]
    if missing:
        raise PathError(f"OpenSTA gave no arrival for {', '.join(missing)}")
    if not done:
        raise PathError("OpenSTA stopped before its last line")
    return arrivals


def last_line(text):
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    return lines[-1] if lines else "nothing"


def run_sta(script, liberty, chain_stages, transition_ns, load_pf, folder, settings=None, log="sta.log"):
    """What an OpenSTA script printed on the chain's netlist, with its settings in the environment.

    A failed run or any text on stderr raises, with the last line printed and the
    log's path.
    """
    liberty = Path(liberty)
    if not liberty.is_file():
        raise PathError(f"{liberty}: no such Liberty file")
    if not Path(script).is_file():
        raise PathError(f"{script}: no such script")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / "chain.v"
    netlist.write_text(verilog(chain_stages))

    environment = dict(os.environ,
                       WARMVT_LIBERTY=str(liberty.resolve()),
                       WARMVT_NETLIST=str(netlist.resolve()),
                       WARMVT_TOP=TOP, WARMVT_INPUT="in", WARMVT_OUTPUT="out",
                       WARMVT_TRANSITION=repr(float(transition_ns)),
                       WARMVT_LOAD=repr(float(load_pf)),
                       WARMVT_TIES=" ".join(f"{pin} {level}" for pin, level in ties(chain_stages)),
                       **(settings or {}))
    try:
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                              cwd=folder, env=environment, capture_output=True, text=True,
                              stdin=subprocess.DEVNULL)
    except FileNotFoundError:
        raise PathError("sta is not on PATH") from None
    (folder / log).write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise PathError(f"sta exited with {done.returncode}: {last_line(done.stdout + done.stderr)} "
                        f"(log {folder / log})")
    if done.stderr.strip():
        raise PathError(f"sta wrote to stderr: {last_line(done.stderr)} (log {folder / log})")
    return done.stdout


def sta_arrivals(liberty, chain_stages, transition_ns, load_pf, folder):
    """OpenSTA's arrival in seconds per output edge at the chain's output."""
    return parse_sta(run_sta(SCRIPT, liberty, chain_stages, transition_ns, load_pf, folder))


# ngspice

def spice_deck(corner, chain_stages, folder, ramp, start, load_farad, netlists=deck.EXTRACTED):
    """Two copies of the chain, one with a rising and one with a falling input."""
    includes = [f".include {deck.netlist(name, netlists)}"
                for name in sorted({stage.cell for stage in chain_stages})]
    rails = {0: "vgnd", 1: "vpwr"}
    chains = []
    for input_edge in EDGES:
        prefix = input_edge[0]
        low, high = (0.0, corner.vdd) if input_edge == "rise" else (corner.vdd, 0.0)
        chains.append(f"v{prefix}in {prefix}0 0 pwl({ramp_points(start, ramp, low, high, RAMP_PIECES)})")
        for index, stage in enumerate(chain_stages):
            nets = {stage.pin: f"{prefix}{index}", stage.output: f"{prefix}{index + 1}"}
            nets.update({pin: rails[level] for pin, level in stage.sides})
            chains.append(deck.instance(stage.cell, f"x{prefix}{index + 1}", nets))
        chains.append(f"c{prefix}load {prefix}{len(chain_stages)} 0 {load_farad:.9e}")
    return deck.render("path", corner=corner.name, header=deck.header(folder, corner),
                       includes="\n".join(includes), supplies=deck.supplies(corner),
                       chains="\n".join(chains))


def spice_delays(corner, chain_stages, levels, ramp, load_farad, tmax, estimate, folder,
                 netlists=deck.EXTRACTED):
    """Delay in seconds from the input's threshold to the output's, per output edge."""
    start = LEAD_STEPS * tmax
    text = spice_deck(corner, chain_stages, folder, ramp, start, load_farad, netlists)
    (Path(folder) / "path.sp").write_text(text)
    spice = instance()
    spice.load(text)
    last = len(chain_stages)

    # end the run once both outputs have settled, as the cell sessions do, so that it
    # seldom reaches tstop, where ngspice can abort on a last step of 1e-25 s
    clauses = []
    for input_edge in EDGES:
        edge = output_edge(chain_stages, input_edge)
        level = (SETTLE if edge == "rise" else 1 - SETTLE) * corner.vdd
        clauses.append(f"when v({input_edge[0]}{last}) {'>' if edge == 'rise' else '<'} {level:.9g}")
    window = FIRST_WINDOW * estimate
    for attempt in range(WINDOW_TRIES):
        tstop, _ = deck.stop_time(start + ramp + window, tmax)
        print(f"paths: {corner.name} try {attempt + 1}, window {tstop:.4g} s in steps of {tmax:.4g} s",
              flush=True)
        spice.command("delete all")
        spice.command("stop " + " ".join(clauses) + f" when time > {start + ramp:.12g}")
        spice.command(f"tran {tmax:.9e} {tstop:.9e} 0 {tmax:.9e}")
        times = spice.vector("time")
        waves = {}
        for input_edge in EDGES:
            prefix = input_edge[0]
            waves[input_edge] = (spice.vector(f"{prefix}0"), spice.vector(f"{prefix}{last}"))
        spice.command("destroy all")

        # measure both chains in this window
        delays = {}
        for input_edge, (wave_in, wave_out) in waves.items():
            edge = output_edge(chain_stages, input_edge)
            level_in = levels[f"input_threshold_{input_edge}"]
            level_out = levels[f"output_threshold_{edge}"]
            if (wave_out[0] - level_out) * (1 if edge == "rise" else -1) >= 0:
                raise PathError(f"{corner.name}: output starts at {wave_out[0]:.4g} V, "
                                f"past its {edge} threshold {level_out:.4g} V")
            t_in = measure.crossing(times, wave_in, level_in, input_edge)
            try:
                t_out = measure.crossing(times, wave_out, level_out, edge)
            except measure.MeasureError:
                break
            delays[edge] = float(t_out - t_in)
        else:
            return delays
        window *= WINDOW_GROWTH
    raise PathError(f"{corner.name}: an output crossing lies beyond the window after "
                    f"{WINDOW_TRIES} tries (last tstop {tstop:.4g} s)")


# judgement

def relative_error(sta, spice):
    if not spice > 0:
        raise PathError(f"ngspice delay {spice!r} is not positive, so no relative error exists")
    return abs(sta - spice) / spice


def worst(rows):
    """The row of greatest error."""
    if not rows:
        raise PathError("no path was measured")
    chosen = rows[0]
    for row in rows[1:]:
        if row.error > chosen.error:
            chosen = row
    return chosen


# one corner

@dataclass(frozen=True)
class Plan:
    """The chain at one corner as its library alone gives it, in library units but for the times."""
    corner: corner_table.Corner
    liberty: Path
    header: object
    levels: dict
    stages: list
    transition: float
    load: float
    points: dict
    estimates: dict
    ramp: float                # s
    tmax: float                # s
    estimate: float            # s


def plan(corner_name, liberty, chain):
    """The chain's boundary, look-ups and time step at one corner, from its library alone."""
    corner = corner_table.by_name(corner_name)
    liberty = Path(liberty)
    if not liberty.is_file():
        raise PathError(f"{liberty}: no such Liberty file")
    library = read.read(liberty)
    expected = write.library_name(liberty, corner.name)
    if library.name != expected:
        raise PathError(f"{liberty}: library {library.name!r} is not {expected!r}")
    header = liberty_header.read_header(liberty)
    levels = liberty_header.threshold_voltages(header, corner.vdd)

    # pick the boundary and estimate from the tables
    chain_stages = stages(chain)
    transition, load = boundary(library, chain_stages)
    points = stage_points(library, chain_stages, transition, load)
    estimates = table_arrivals(library, chain_stages, transition, load)
    ramps = {edge: liberty_header.ramp_time(header, transition, edge) * header.time for edge in EDGES}
    if not math.isclose(ramps["rise"], ramps["fall"], rel_tol=1e-12):
        raise PathError(f"{liberty}: rise and fall slew thresholds differ, so one ramp cannot serve both")
    ramp = ramps["rise"]
    positive_delays = [delay for _, delays in estimates.values() for delay in delays if delay > 0]
    if not positive_delays:
        raise PathError(f"{liberty}: no stage has a positive delay in the tables")
    # the ramp is cut into pieces that end on breakpoints, as in the cell sessions
    tmax = min(positive_delays) * header.time / STEPS_PER_SCALE
    estimate = max(arrival for arrival, _ in estimates.values()) * header.time
    if not estimate > 0:
        raise PathError(f"{liberty}: the tables give a chain delay of {estimate!r} s")
    return Plan(corner, liberty, header, levels, chain_stages, transition, load, points, estimates, ramp, tmax,
                estimate)


def check_corner(task):
    """STA and ngspice arrivals through the chain at one corner."""
    started = time.time()
    planned = plan(*task)
    corner, liberty, header, chain_stages = planned.corner, planned.liberty, planned.header, planned.stages
    transition, load, estimates, tmax = planned.transition, planned.load, planned.estimates, planned.tmax
    folder = runner.folder() / f"paths_{corner.name}"
    folder.mkdir(parents=True, exist_ok=True)

    # time the chain both ways
    sta_started = time.time()
    sta = sta_arrivals(liberty, chain_stages, transition * header.time / 1e-9,
                       load * header.capacitance / 1e-12, folder)
    sta_seconds = time.time() - sta_started
    for edge in EDGES:
        tables = estimates[edge][0] * header.time
        if abs(sta[edge] - tables) > TABLE_AGREEMENT * abs(tables):
            raise PathError(f"{liberty}: OpenSTA's {edge} arrival {sta[edge]:.6g} s is not the tables' "
                            f"{tables:.6g} s, so the stage slews and loads checked here are not OpenSTA's")
    spice = spice_delays(corner, chain_stages, planned.levels, planned.ramp, load * header.capacitance,
                         tmax, planned.estimate, folder)

    rows = [Row(corner.name, edge, sta[edge] * 1e9, spice[edge] * 1e9,
                relative_error(sta[edge], spice[edge])) for edge in EDGES]
    return {"corner": corner.name, "rows": rows, "points": planned.points,
            "transition_ns": transition * header.time / 1e-9,
            "load_pf": load * header.capacitance / 1e-12,
            "tmax_s": tmax, "sta_s": sta_seconds, "seconds": time.time() - started}


# report

def table(results):
    lines = ["| corner | transition (ns) | load (pF) | edge | STA (ns) | SPICE (ns) | error (%) | result |",
             "|---|---|---|---|---|---|---|---|"]
    for result in results:
        for row in result["rows"]:
            lines.append(f"| {corner_table.label(row.corner)} | {result['transition_ns']:.4g} | "
                         f"{result['load_pf']:.4g} | "
                         f"{row.edge} | {row.sta:.5g} | {row.spice:.5g} | {100 * row.error:.2f} | "
                         f"{'pass' if row.passed else 'FAIL'} |")
    return "\n".join(lines)


def report(command, chain, results, failures, worst_row):
    lines = ["", "# Timed paths", "",
             f"The chain {', '.join(chain)} is timed by OpenSTA (tcl/path.tcl) from each corner's "
             "library and simulated by ngspice on the extracted netlists with the same input "
             "transition and output load. Each path and output edge must agree within "
             f"{100 * BOUND:.0f} % of the ngspice delay.", "",
             "Each cell is entered at its first data pin. Its other inputs are held at their first "
             "sensitising levels, tied to 1'b0 or 1'b1 in the OpenSTA netlist and to the VGND or VPWR "
             "rail in the ngspice deck, and path.tcl confirms that OpenSTA sees each of them as a "
             "constant. The first stage is driven at the first slew of its table and every stage "
             "drives the next cell's input pin, so the check fails when any stage's input slew or "
             "load lies outside its tables. Where a library gives a three-state output a capacitance, "
             "OpenSTA adds it to the load that output drives, and the table look-ups here do the same. "
             "These libraries give ebufn_4's Z none, because its tables hold that charge already. A "
             "corner beyond the models' temperature range of "
             f"{corner_table.MODEL_TEMP_RANGE[0]:g} C to {corner_table.MODEL_TEMP_RANGE[1]:g} C is marked "
             "as extrapolation.", "",
             table(results), ""]
    if worst_row is not None:
        lines += [f"The worst error is {100 * worst_row.error:.2f} % ({corner_table.label(worst_row.corner)}, "
                  f"output {worst_row.edge}).", ""]
    if failures:
        lines += ["## Failures", ""]
        lines += [f"- {name}: {message.splitlines()[0]}" for name, message in failures]
        lines.append("")
    return "\n".join(lines)


def main(argv=None):
    parser = options.Parser(prog="warmvt paths",
                            description="Time a chain of cells in OpenSTA and ngspice.")
    parser.add_argument("--libraries", type=Path, default=LIBRARIES,
                        help="folder of CORNER.lib files (default %(default)s)")
    parser.add_argument("--corners", nargs="+", help="corner names (default every corner)")
    parser.add_argument("--chain", default=",".join(CHAIN), help="cells of the chain, comma separated")
    parser.add_argument("--report", type=Path, default=REPORT, help="report file (default %(default)s)")
    arguments = parser.parse_args(argv)
    command = " ".join(["python -m warmvt paths"] + list(argv if argv is not None else sys.argv[1:]))

    # list the corners and their libraries
    names = [corner.name for corner in corner_table.load()]
    skipped = pending.left_out(names, folder=arguments.libraries)
    chosen = arguments.corners or [name for name in names if name not in skipped]
    unknown = [name for name in chosen if name not in names]
    if unknown:
        raise PathError(f"no corner {unknown[0]!r}: {corner_table.LIMITS} holds {', '.join(names)}")
    chain = tuple(cell.strip() for cell in arguments.chain.split(",") if cell.strip())
    if not chain:
        raise PathError(f"--chain {arguments.chain!r} names no cell")
    failures = []
    tasks = []
    untimed = []
    for name in chosen:

        # a corner whose library leaves out a cell of the chain, as the list says, cannot be timed
        listed = [(cell, pending.leaves_out(pending.cell_key(kit.full_name(cell), name, arguments.libraries)))
                  for cell in dict.fromkeys(chain)]
        listed = [(cell, row) for cell, row in listed if row]
        if listed:
            untimed += [(name, cell, row[0]) for cell, row in listed]
            continue
        tasks.append((name, str(arguments.libraries / f"{name}.lib"), chain))

    # read every library before the first run
    for task in tasks:
        plan(*task)
    for name in dict.fromkeys(name for name, _, _ in untimed):
        rows = [(cell, key) for corner, cell, key in untimed if corner == name]
        print(f"paths: {name} is not timed: {', '.join(cell for cell, _ in rows)} left out of its "
              f"library ({', '.join(key for _, key in rows)})", flush=True)

    # run the corners
    print(f"paths: {len(tasks)} corners, chain {', '.join(chain)}", flush=True)
    results, crashed = runner.run(check_corner, tasks, "paths") if tasks else ([], [])
    failures += [(task[0], message) for task, message in crashed]
    results = [result for result in results if result is not None]

    # judge and report
    rows = [row for result in results for row in result["rows"]]
    worst_row = worst(rows) if rows else None
    print(table(results))
    for result in results:
        for input_edge, points in result["points"].items():
            shown = ", ".join(f"{point.cell} {point.edge} {point.slew:.4g}/{point.load:.4g}" for point in points)
            print(f"paths: {result['corner']} input {input_edge}, stage slew/load: {shown}")
        print(f"paths: {result['corner']} took {result['seconds']:.1f} s "
              f"(OpenSTA {result['sta_s']:.1f} s)")
    for name, message in failures:
        print(f"paths: {name} FAILED: {message.strip()}", file=sys.stderr)
    if worst_row is not None:
        print(f"paths: worst error {100 * worst_row.error:.2f} % at {worst_row.corner} {worst_row.edge}")
    text = report(command, chain, results, failures, worst_row)
    if untimed:
        text += "\n" + "\n".join(f"The chain is not timed at {corner_table.label(name)}, because {cell} is left "
                                   "out of that library "
                                   f"and listed in signoff/pending as {key}." for name, cell, key in untimed) + "\n"
    missed = [row for row in rows if not row.passed]
    passed = not (failures or missed or not rows)
    target = provenance.destination(arguments.report, passed)
    provenance.write(target, command, text)
    print(f"paths: wrote {target}" + ("" if target == arguments.report else
                                      f", since the check failed; {arguments.report} is kept as it was"))

    if not passed:
        print(f"paths: FAILED, {len(missed)} edges past {100 * BOUND:.0f} %, {len(failures)} runs failed")
        return 1
    print("paths: passed")
    return 0

"""DC level screen"""

import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

from warmvt import corners as corner_table
from warmvt import kit, options, runner
from warmvt.cells import extract, function
from warmvt.cells.extract import CELLS
from warmvt.report import provenance
from warmvt.spice import cache, deck

LIMIT = 0.02
REPORT = Path("reports/screen.md")
COMMAND = "python -m warmvt screen"
COLUMNS = ("corner", "vdd (V)", "temp (C)", "VPB (V)", "VNB (V)", "worst cell", "worst state",
           "worst error (%)", "result")


class ScreenError(RuntimeError):
    pass


@dataclass(frozen=True)
class Reading:
    corner: str
    cell: str
    state: str
    level: object          # 0, 1, or None for a disabled three-state output
    voltage: float
    error: object          # |V - rail| / vdd, None when not judged


@dataclass
class Row:
    corner: corner_table.Corner
    worst: object = None
    misses: list = field(default_factory=list)
    failed: list = field(default_factory=list)
    states: int = 0

    @property
    def passed(self):
        return self.worst is not None and not self.misses and not self.failed


def rail_error(voltage, level, vdd):
    """Distance from the rail as a fraction of vdd, or None when not judged."""
    if level is None:
        return None
    if level not in (0, 1):
        raise ScreenError(f"output level {level!r} is not 0, 1 or None")
    if not math.isfinite(voltage):
        raise ScreenError(f"output voltage {voltage!r} is not finite")
    if not vdd > 0:
        raise ScreenError(f"vdd {vdd!r} is not positive")
    rail = vdd if level else 0.0
    return abs(voltage - rail) / vdd


def within(error):
    return error <= LIMIT


def worst(readings):
    """The judged reading furthest from its rail; the first one wins a tie."""
    judged = [reading for reading in readings if reading.error is not None]
    if not judged:
        raise ScreenError("no judged output among the readings")
    return max(judged, key=lambda reading: reading.error)


def source(pin):
    return f"vin_{pin.lower()}"


def render(corner, cell, netlist, folder):
    pins = function.spec(cell)["inputs"]
    inputs = "\n".join(f"{source(pin)} {pin.lower()} 0 0" for pin in pins)
    return deck.render("screen", cell=kit.full_name(cell), corner=corner.name,
                       header=deck.header(folder, corner), netlist=netlist,
                       supplies=deck.supplies(corner), inputs=inputs,
                       instance=deck.instance(cell))


def _value(spice, name):
    values = spice.vector(name)
    if len(values) != 1 or not math.isfinite(values[0]):
        raise ScreenError(f"vector {name}: {values!r} is not one finite value")
    return float(values[0])


def session(task):
    """Every input state of one cell at one corner, in one ngspice session."""
    corner, cell, folder = task
    netlist = deck.netlist(cell, folder)
    output = function.spec(cell)["output"].lower()
    spice = cache.Job(render(corner, cell, netlist, runner.folder()), code=(Path(__file__),))
    nodes = [pin.lower() for pin in function.spec(cell)["inputs"]] + [output]

    readings = []
    for levels in function.input_states(cell):
        # Move the inputs and solve
        for pin, level in levels.items():
            spice.command(f"alter {source(pin)} dc = {corner.vdd * level:.9g}")
        spice.command("op")
        volts = spice.measure("node voltages", nodes,
                              lambda: {node: _value(spice, node) for node in nodes})

        # Confirm the inputs took their levels
        for pin, level in levels.items():
            applied = volts[pin.lower()]
            if abs(applied - corner.vdd * level) > 1e-9:
                raise ScreenError(f"{cell} at {corner.name}: {pin} sits at {applied!r} V, "
                                  f"not {corner.vdd * level!r} V")

        # Read the output
        voltage = volts[output]
        spice.command("destroy all")
        level = function.output_level(cell, levels)
        readings.append(Reading(corner.name, kit.short_name(cell), function.state_string(levels),
                                level, voltage, rail_error(voltage, level, corner.vdd)))

    spice.close()
    return readings


def summarise(corners, readings, failures):
    """One row per corner from the readings and the failed sessions."""
    rows = {corner.name: Row(corner) for corner in corners}
    for reading in readings:
        row = rows[reading.corner]
        row.states += 1
        if reading.error is not None and not within(reading.error):
            row.misses.append(reading)
    for name, row in rows.items():
        judged = [reading for reading in readings if reading.corner == name]
        if judged:
            row.worst = worst(judged)
    for (corner, cell, _folder), message in failures:
        rows[corner.name].failed.append((kit.short_name(cell), message))
    return list(rows.values())


def collect(corners=None, cells=CELLS, folder=deck.EXTRACTED, count=None):
    """Run every (corner, cell) session and return one row per corner."""
    corners = corner_table.load() if corners is None else list(corners)
    if not corners:
        raise ScreenError("no corners to screen")

    # Parse every netlist before the first deck
    for cell in cells:
        extract.check_netlist(deck.netlist(cell, folder), cell)

    tasks = [(corner, cell, str(folder)) for corner in corners for cell in cells]
    results, failures = runner.run(session, tasks, "screen", count)
    readings = [reading for result in results if result for reading in result]
    return summarise(corners, readings, failures), readings


def screen(corners=None, cells=CELLS, folder=deck.EXTRACTED, count=None):
    """Worst case per corner as (cell, state, error %); raise on any miss or failed run."""
    rows, _readings = collect(corners, cells, folder, count)
    bad = [row for row in rows if not row.passed]
    if bad:
        raise ScreenError("screen failed at " + ", ".join(_why(row) for row in bad))
    return {row.corner.name: (row.worst.cell, row.worst.state, 100 * row.worst.error)
            for row in rows}


def _why(row):
    if row.failed:
        return f"{row.corner.name} ({len(row.failed)} runs failed)"
    if row.worst is None:
        return f"{row.corner.name} (no readings)"
    return f"{row.corner.name} ({len(row.misses)} states past {100 * LIMIT:g} %)"


def table(rows):
    lines = [COLUMNS]
    for row in rows:
        corner = row.corner
        if row.worst is None:
            cell, state, error = "-", "-", "-"
        else:
            cell, state, error = row.worst.cell, row.worst.state, f"{100 * row.worst.error:.2f}"
        result = "pass" if row.passed else "FAIL"
        if row.failed:
            result += f" ({len(row.failed)} runs failed)"
        lines.append((corner.name, f"{corner.vdd:g}", f"{corner.temp:g}", f"{corner.vpb:g}",
                      f"{corner.vnb:g}", cell, state, error, result))
    widths = [max(len(line[index]) for line in lines) for index in range(len(COLUMNS))]
    text = [" | ".join(value.ljust(width) for value, width in zip(line, widths)) for line in lines]
    text.insert(1, "-|-".join("-" * width for width in widths))
    return ["| " + line + " |" for line in text]


def state_lines(readings):
    lines = []
    for reading in readings:
        expected = "z" if reading.level is None else str(reading.level)
        error = "-" if reading.error is None else f"{100 * reading.error:.3f} %"
        lines.append(f"  {reading.corner:13s} {reading.cell:9s} {reading.state:22s} "
                     f"expect {expected}  {reading.voltage:.6f} V  {error}")
    return lines


def write_report(path, rows, readings):
    judged = sum(reading.error is not None for reading in readings)
    lines = [
        "",
        "# DC level screen",
        "",
        f"Each of the {len(CELLS)} cells was set in every input state at every corner of "
        "signoff/warmvt.limits.toml, and a DC operating point was solved on its "
        f"Magic-extracted netlist. An output passes within {100 * LIMIT:g} % of vdd from "
        "its rail. A disabled three-state output is not judged.",
        "",
        *table(rows),
        "",
        f"The run judged {judged} outputs of {len(readings)} states.",
    ]
    return provenance.write(path, COMMAND, "\n".join(lines))


def main(argv):
    parser = options.Parser(prog="warmvt screen",
                            description="DC level screen of every corner.")
    parser.add_argument("--kit", default=kit.KIT)
    parser.add_argument("--folder", default=str(deck.EXTRACTED), help="extracted netlists")
    parser.add_argument("--report", default=str(REPORT))
    parser.add_argument("--states", action="store_true", help="print every state")
    args = parser.parse_args(argv)

    started = time.time()
    try:
        kit.check_kit(args.kit)
        corners = corner_table.load()
        print(f"screening {len(corners)} corners x {len(CELLS)} cells", flush=True)
        rows, readings = collect(corners, CELLS, args.folder)
    except (ScreenError, kit.KitError, deck.DeckError, corner_table.CornerError,
            extract.ExtractError) as error:
        print(f"screen failed: {error}", file=sys.stderr)
        return 1
    seconds = time.time() - started

    # Print and record the table
    if args.states:
        print("\n".join(state_lines(readings)))
    print("\n".join(table(rows)))
    for row in rows:
        for reading in row.misses:
            print(f"  past {100 * LIMIT:g} %: {reading.corner} {reading.cell} {reading.state} "
                  f"{reading.voltage:.6f} V ({100 * reading.error:.2f} %)", file=sys.stderr)
        for cell, message in row.failed:
            print(f"  run failed: {row.corner.name} {cell}: {message.splitlines()[0]}",
                  file=sys.stderr)
    failed = [cell for row in rows for cell, _ in row.failed]
    if failed:
        print(f"screen failed: {len(failed)} runs could not run, so {args.report} is not written",
              file=sys.stderr)
        return 1
    changed = write_report(args.report, rows, readings)
    print(f"{'wrote' if changed else 'kept'} {args.report} ({seconds:.0f} s)", flush=True)

    if all(row.passed for row in rows):
        print("screen passed", flush=True)
        return 0
    print("screen failed: " + ", ".join(_why(row) for row in rows if not row.passed),
          file=sys.stderr)
    return 1

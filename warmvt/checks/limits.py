"""Index range and drive limits"""

import re
from dataclasses import dataclass
from pathlib import Path

from warmvt import options, pending
from warmvt.liberty import read
from warmvt.liberty import table as lookup_table

SLEW_VARIABLES = ("input_net_transition", "input_transition_time")
LOAD_VARIABLE = "total_output_net_capacitance"
TRANSITIONS = ("rise_transition", "fall_transition")
CAPACITANCES = ("capacitance", "rise_capacitance", "fall_capacitance")
INPUTS = ("input", "inout")
DISABLE = "three_state_disable"
OUTPUTS = ("output", "inout")


class LimitsError(ValueError):
    def __init__(self, path, reason):
        super().__init__(f"{path}: {reason}")
        self.path = path
        self.reason = reason


@dataclass
class Extreme:
    value: float
    where: str


@dataclass
class Figures:
    first_slew: Extreme
    smallest_transition: Extreme
    first_load: Extreme
    smallest_capacitance: Extreme


def reason_of(error, path):
    """The reader's message without the path in front, a line number spelled out."""
    text = str(error)
    prefix = f"{path}:"
    if not text.startswith(prefix):
        return text
    rest = text[len(prefix):].lstrip()
    found = re.match(r"(\d+): ", rest)
    return f"line {found[1]}: {rest[found.end():]}" if found else rest


def open_library(path):
    try:
        return read.read(path)
    except read.LibertyError as error:
        raise LimitsError(path, reason_of(error, path)) from None


def value(attributes, name, where, path):
    try:
        return read.number(attributes[name], f"{where} {name}")
    except read.LibertyError as error:
        raise LimitsError(path, str(error)) from None


def constant_transition(timing, kind):
    """True for a disable arc's transition, which the writer prints as the scalar 0."""
    return timing is not None and timing.timing_type == DISABLE and kind in TRANSITIONS


def tables(library, path):
    """(cell, pin, group, kind, table) of every timing and internal_power table.

    A disable arc's transitions are left out: they must be the scalar 0, which has
    neither a slew nor a load and is no transition the cell makes.
    """
    result = []
    for cell in library.cells.values():
        for pin in cell.pins.values():
            groups = [(f"timing from {timing.related_pin} line {timing.line}", timing.tables, timing)
                      for timing in pin.timing]
            groups += [(f"internal_power from {power.related_pin}"
                        + (f" when {power.when}" if power.when else ""), power.tables, None)
                       for power in pin.internal_power]
            for group, found, timing in groups:
                for kind, table in found.items():
                    where = f"{cell.name} pin {pin.name} {group} {kind}"
                    if constant_transition(timing, kind):
                        if table.index_1 is not None or table.values.shape != () or float(table.values) != 0:
                            raise LimitsError(path, f"{where}: a {DISABLE} transition must be the scalar 0")
                        continue

                    # refuse an axis order other than slew then load
                    template = library.templates.get(table.template)
                    variables = (template.attributes.get("variable_1"),
                                 template.attributes.get("variable_2")) if template else (None, None)
                    if variables[0] not in SLEW_VARIABLES or variables[1] != LOAD_VARIABLE:
                        raise LimitsError(path, f"{where}: template {table.template} has variables "
                                                f"{variables}, not a slew and a load")
                    try:
                        lookup_table.check(table.index_1, table.index_2, table.values)
                    except lookup_table.TableError as error:
                        raise LimitsError(path, f"{where}: {error}") from None
                    result.append((cell, pin, group, kind, table))
    return result


def survey(path):
    """Figures and failure messages of one library."""
    path = Path(path)
    library = open_library(path)
    if not library.cells:
        raise LimitsError(path, "no cell")
    found = tables(library, path)
    if not found:
        raise LimitsError(path, "no timing or internal_power table")

    # find the smallest output transition
    smallest_transition = None
    for cell, pin, group, kind, table in found:
        if kind in TRANSITIONS:
            least = float(table.values.min())
            if smallest_transition is None or least < smallest_transition.value:
                smallest_transition = Extreme(least, f"{cell.name}, {kind}")
    if smallest_transition is None:
        raise LimitsError(path, "no rise_transition or fall_transition table")

    # find the smallest input capacitance
    messages = []
    smallest_capacitance = None
    for cell in library.cells.values():
        for pin in cell.pins.values():
            if pin.direction not in INPUTS + OUTPUTS:
                raise LimitsError(path, f"{cell.name} pin {pin.name}: direction {pin.direction!r}")
            if pin.direction not in INPUTS:
                continue
            if not any(name in pin.attributes for name in CAPACITANCES):
                messages.append(f"{path}: {cell.name} pin {pin.name}: no capacitance")
            for name in CAPACITANCES:
                if name not in pin.attributes:
                    continue
                least = value(pin.attributes, name, f"{cell.name} pin {pin.name}", path)
                if smallest_capacitance is None or least < smallest_capacitance.value:
                    smallest_capacitance = Extreme(least, f"{cell.name}, {pin.name} {name}")
    if smallest_capacitance is None:
        raise LimitsError(path, "no input pin capacitance")

    # compare every table's first slew and first load
    half = smallest_transition.value / 2
    first_slew = first_load = None
    for cell, pin, group, kind, table in found:
        where = f"{path}: {cell.name} pin {pin.name} {group} {kind}"
        slew, load = float(table.index_1[0]), float(table.index_2[0])
        if first_slew is None or slew > first_slew.value:
            first_slew = Extreme(slew, f"{cell.name}, {kind}")
        if first_load is None or load > first_load.value:
            first_load = Extreme(load, f"{cell.name}, {kind}")
        if slew > half:
            messages.append(f"{where}: first slew {slew:.7g} is above {half:.7g}, half the smallest "
                            f"transition {smallest_transition.value:.7g} ({smallest_transition.where})")
        if load >= smallest_capacitance.value:
            messages.append(f"{where}: first load {load:.7g} is not below the smallest input "
                            f"capacitance {smallest_capacitance.value:.7g} ({smallest_capacitance.where})")

    # hold each output pin at its own limits
    for cell in library.cells.values():
        for pin in cell.pins.values():
            if pin.direction not in OUTPUTS:
                continue
            where = f"{path}: {cell.name} pin {pin.name}"
            missing = [name for name in ("max_transition", "max_capacitance") if name not in pin.attributes]
            if missing:
                messages.append(f"{where}: no {' or '.join(missing)}")
                continue
            max_transition = value(pin.attributes, "max_transition", f"{cell.name} pin {pin.name}", path)
            max_capacitance = value(pin.attributes, "max_capacitance", f"{cell.name} pin {pin.name}", path)

            checked = 0
            for timing in pin.timing:
                group = f"timing from {timing.related_pin} line {timing.line}"
                for edge in ("rise", "fall"):
                    kind = f"{edge}_transition"
                    if constant_transition(timing, kind):
                        continue
                    table = timing.tables.get(kind)
                    if table is None:
                        if f"cell_{edge}" in timing.tables:
                            messages.append(f"{where} {group}: cell_{edge} without {kind}, "
                                            f"so its transition at max_capacitance is unknown")
                        continue
                    checked += 1

                    # The look-up is linear in slew between index points at a fixed load, so the
                    # index points bound the transition at every slew inside the table.
                    rows = [(table.lookup(slew, max_capacitance), float(slew)) for slew in table.index_1]
                    worst, worst_slew = max(rows)
                    over = sum(transition > max_transition for transition, _ in rows)
                    if over:
                        messages.append(f"{where} {group} {kind}: {worst:.7g} at slew {worst_slew:.7g} and "
                                        f"max_capacitance {max_capacitance:.7g} exceeds max_transition "
                                        f"{max_transition:.7g} ({over} of {len(rows)} slews)")
            if not checked:
                messages.append(f"{where}: no transition table to hold against max_transition")

    return Figures(first_slew, smallest_transition, first_load, smallest_capacitance), messages


def problems(library):
    """Failure messages of one library file; a missing or garbled file raises LimitsError."""
    return survey(library)[1]


def main(argv=None):
    parser = options.Parser(prog="warmvt limits")
    parser.add_argument("libraries", nargs="*")
    args = parser.parse_args(argv)
    try:
        paths = [Path(path) for path in args.libraries] or pending.libraries()
    except pending.PendingError as error:
        print(f"limits: FAIL, {error}")
        return 1
    if not paths:
        print("limits: FAIL, no library to check")
        return 1

    failed = 0
    for path in paths:
        try:
            figures, messages = survey(path)
        except LimitsError as error:
            print(f"limits: {path}: FAIL, {error.reason}")
            failed += 1
            continue
        print(f"limits: {path}: first slew {figures.first_slew.value:.7g} against smallest transition "
              f"{figures.smallest_transition.value:.7g} ({figures.smallest_transition.where}), "
              f"first load {figures.first_load.value:.7g} against smallest input capacitance "
              f"{figures.smallest_capacitance.value:.7g} ({figures.smallest_capacitance.where}), "
              f"{'FAIL' if messages else 'ok'}")
        for message in messages:
            print(f"  {message}")
        failed += bool(messages)
    return 1 if failed else 0

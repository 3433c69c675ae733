"""Liberty reader"""

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from warmvt import files
from warmvt.liberty import table as lookup_table

TOKEN = re.compile(r"""
    (?P<space>(?:[ \t\r\f\n]|\\\r?\n)+)
  | (?P<comment>/\*.*?\*/)
  | (?P<string>"[^"\n]*")
  | (?P<punct>[(){}:;,])
  | (?P<word>(?:[^\s(){}:;,"\\/]|/(?!\*))+)
""", re.S | re.X)

TIMING_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")
OCV_KINDS = tuple(f"ocv_{measure}_{table}" for measure in ("sigma", "mean_shift", "std_dev", "skewness")
                  for table in TIMING_TABLES)
SIGMA_TYPES = ("early", "late", "early_and_late")
POWER_TABLES = ("rise_power", "fall_power")


class LibertyError(ValueError):
    pass


@dataclass
class Group:
    kind: str
    names: list
    line: int
    attributes: dict = field(default_factory=dict)
    complex: dict = field(default_factory=dict)
    groups: list = field(default_factory=list)

    @property
    def name(self):
        return self.names[0] if self.names else ""

    def children(self, kind):
        return [group for group in self.groups if group.kind == kind]


@dataclass
class Table:
    name: str
    template: str
    index_1: np.ndarray
    index_2: np.ndarray
    values: np.ndarray

    def lookup(self, slew, load):
        return lookup_table.lookup(self.index_1, self.index_2, self.values, slew, load)


@dataclass
class Timing:
    related_pin: str
    timing_sense: str
    timing_type: str
    when: str
    tables: dict
    line: int
    ocv: dict = field(default_factory=dict)     # (kind, sigma_type) -> Table; sigma_type None for moments


@dataclass
class InternalPower:
    related_pin: str
    when: str
    tables: dict


@dataclass
class Pin:
    name: str
    direction: str
    attributes: dict
    timing: list
    internal_power: list


@dataclass
class Cell:
    name: str
    attributes: dict
    pg_pins: dict
    pins: dict
    leakage: list

    @property
    def area(self):
        if "area" not in self.attributes:
            raise LibertyError(f"cell {self.name}: no area")
        return number(self.attributes["area"], f"{self.name} area")


@dataclass
class Library:
    name: str
    group: Group
    attributes: dict
    complex: dict
    templates: dict
    cells: dict
    source: str


@dataclass(frozen=True)
class WrittenArc:
    related_pin: str
    pin: str
    timing_sense: str
    timing_type: str
    when: str


def number(text, what):
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise LibertyError(f"{what}: {text!r} is not a number") from None
    if not np.isfinite(value):
        raise LibertyError(f"{what}: {text!r} is not finite")
    return value


def tokens(text, source="<text>"):
    result = []
    position = 0
    line = 1
    while position < len(text):
        found = TOKEN.match(text, position)
        if not found:
            excerpt = text[position:position + 30].split("\n")[0]
            raise LibertyError(f"{source}:{line}: cannot parse {excerpt!r}")
        kind = found.lastgroup
        value = found.group()
        if kind == "string":
            result.append(("string", value[1:-1], line))
        elif kind in ("punct", "word"):
            result.append((kind, value, line))
        line += value.count("\n")
        position = found.end()
    result.append(("end", "", line))
    return result


def parse_text(text, source="<text>", open_ended=False):
    """Parse Liberty text into its top-level groups.

    With open_ended, groups still open at the end of the text are closed there,
    which lets a library header cut before its first cell be read on its own.
    """
    stream = tokens(text, source)
    root = Group("", [], 0)
    stack = [root]
    position = 0

    def expect(kinds, what, values=None):
        nonlocal position
        kind, value, line = stream[position]
        if kind not in kinds or (values is not None and value not in values):
            shown = value if kind != "end" else "end of file"
            raise LibertyError(f"{source}:{line}: expected {what}, found {shown!r}")
        position += 1
        return kind, value, line

    while True:
        kind, value, line = stream[position]

        # close a group or finish
        if kind == "end":
            if len(stack) > 1 and not open_ended:
                opened = stack[-1]
                raise LibertyError(f"{source}: group {opened.kind} from line {opened.line} is never closed")
            return root.groups
        if value == "}" and kind == "punct":
            if len(stack) == 1:
                raise LibertyError(f"{source}:{line}: unbalanced '}}'")
            stack.pop()
            position += 1
            if stream[position][1] == ";" and stream[position][0] == "punct":
                position += 1
            continue

        _, name, line = expect(("word",), "an attribute or group name")
        _, separator, _ = expect(("punct",), "':' or '('")

        # store a simple attribute
        if separator == ":":
            _, attribute, _ = expect(("word", "string"), f"a value for {name}")
            if stream[position][1] == ";" and stream[position][0] == "punct":
                position += 1
            if name in stack[-1].attributes:
                raise LibertyError(f"{source}:{line}: {name} given twice in {stack[-1].kind}")
            stack[-1].attributes[name] = attribute
            continue
        if separator != "(":
            raise LibertyError(f"{source}:{line}: expected ':' or '(' after {name}, found {separator!r}")

        # collect the argument list
        arguments = []
        while True:
            kind, argument, _ = stream[position]
            if kind == "punct" and argument == ")" and not arguments:
                position += 1
                break
            expect(("word", "string"), f"an argument of {name}")
            arguments.append(argument)
            _, closing, _ = expect(("punct",), f"',' or ')' in {name}", (",", ")"))
            if closing == ")":
                break

        # open a group or store a complex attribute
        if stream[position][0] == "punct" and stream[position][1] == "{":
            position += 1
            group = Group(name, arguments, line)
            stack[-1].groups.append(group)
            stack.append(group)
        else:
            if stream[position][1] == ";" and stream[position][0] == "punct":
                position += 1
            stack[-1].complex.setdefault(name, []).append(arguments)


def numbers(argument, what):
    items = [item.strip() for item in argument.split(",")]
    if items and items[-1] == "":
        items.pop()
    return [number(item, what) for item in items]


def read_table(group, templates, where):
    what = f"{where} {group.kind}"
    template_name = group.name or "scalar"
    template = templates.get(template_name)
    if template is None and template_name != "scalar":
        raise LibertyError(f"{what}: template {template_name!r} not defined")

    # take each index from the table, else from its template
    axes = []
    for axis in ("index_1", "index_2"):
        given = group.complex.get(axis) or (template.complex.get(axis) if template else None)
        if given is None:
            axes.append(None)
            continue
        if len(given) != 1 or len(given[0]) != 1:
            raise LibertyError(f"{what}: {axis} must be one quoted list")
        axes.append(np.array(numbers(given[0][0], f"{what} {axis}")))
    index_1, index_2 = axes
    if index_1 is None and index_2 is not None:
        raise LibertyError(f"{what}: index_2 without index_1")

    rows = group.complex.get("values")
    if not rows or len(rows) != 1:
        raise LibertyError(f"{what}: needs exactly one values attribute")
    rows = rows[0]
    flat = [value for row in rows for value in numbers(row, f"{what} values")]

    # shape the values to the axes
    if index_1 is None:
        if len(flat) != 1:
            raise LibertyError(f"{what}: a scalar table holds {len(flat)} values")
        values = np.array(flat[0])
    elif index_2 is None:
        if len(flat) != len(index_1):
            raise LibertyError(f"{what}: {len(flat)} values for {len(index_1)} index_1 points")
        values = np.array(flat)
    else:
        if len(rows) not in (1, len(index_1)) or len(flat) != len(index_1) * len(index_2):
            raise LibertyError(f"{what}: values do not fill a {len(index_1)} by {len(index_2)} table")
        if len(rows) == len(index_1) and any(len(numbers(row, what)) != len(index_2) for row in rows):
            raise LibertyError(f"{what}: a row does not hold {len(index_2)} values")
        values = np.array(flat).reshape(len(index_1), len(index_2))
    return Table(group.kind, template_name, index_1, index_2, values)


def read_tables(group, names, templates, where):
    tables = {}
    for child in group.groups:
        if child.kind in names:
            if child.kind in tables:
                raise LibertyError(f"{where}: {child.kind} given twice")
            tables[child.kind] = read_table(child, templates, where)
    return tables


def read_ocv(group, templates, where):
    """The ocv tables of a timing group by kind and sigma_type."""
    tables = {}
    for child in group.groups:
        if child.kind not in OCV_KINDS:
            continue
        sigma_type = child.attributes.get("sigma_type")
        if child.kind.startswith("ocv_sigma_"):
            sigma_type = sigma_type or "early_and_late"
            if sigma_type not in SIGMA_TYPES:
                raise LibertyError(f"{where}: {child.kind} has sigma_type {sigma_type!r}")
        elif sigma_type is not None:
            raise LibertyError(f"{where}: {child.kind} has a sigma_type, which only ocv_sigma tables take")
        key = (child.kind, sigma_type)
        if key in tables:
            raise LibertyError(f"{where}: {child.kind}{' ' + sigma_type if sigma_type else ''} given twice")
        tables[key] = read_table(child, templates, where)
    return tables


def read_cell(group, templates):
    where = f"cell {group.name}"
    pins = {}
    for pin_group in group.children("pin"):
        if len(pin_group.names) != 1:
            raise LibertyError(f"{where}: pin group at line {pin_group.line} names {len(pin_group.names)} pins")
        pin_where = f"{where} pin {pin_group.name}"
        timing = []
        for child in pin_group.children("timing"):
            timing.append(Timing(
                related_pin=child.attributes.get("related_pin"),
                timing_sense=child.attributes.get("timing_sense"),
                timing_type=child.attributes.get("timing_type"),
                when=child.attributes.get("when"),
                tables=read_tables(child, TIMING_TABLES, templates, f"{pin_where} timing line {child.line}"),
                line=child.line,
                ocv=read_ocv(child, templates, f"{pin_where} timing line {child.line}")))
        power = []
        for child in pin_group.children("internal_power"):
            power.append(InternalPower(
                related_pin=child.attributes.get("related_pin"),
                when=child.attributes.get("when"),
                tables=read_tables(child, POWER_TABLES, templates, f"{pin_where} internal_power line {child.line}")))
        if pin_group.name in pins:
            raise LibertyError(f"{where}: pin {pin_group.name} given twice")
        pins[pin_group.name] = Pin(pin_group.name, pin_group.attributes.get("direction"),
                                   pin_group.attributes, timing, power)

    leakage = []
    for child in group.children("leakage_power"):
        if "value" not in child.attributes:
            raise LibertyError(f"{where}: leakage_power at line {child.line} has no value")
        leakage.append((child.attributes.get("when"),
                        number(child.attributes["value"], f"{where} leakage_power")))
    pg_pins = {child.name: child.attributes for child in group.children("pg_pin")}
    return Cell(group.name, group.attributes, pg_pins, pins, leakage)


def read_text(text, source="<text>"):
    groups = parse_text(text, source)
    libraries = [group for group in groups if group.kind == "library"]
    if len(groups) != 1 or len(libraries) != 1:
        raise LibertyError(f"{source}: expected exactly one library group, found {[g.kind for g in groups]}")
    root = libraries[0]

    templates = {}
    for kind in ("lu_table_template", "power_lut_template"):
        for child in root.children(kind):
            templates[child.name] = child

    cells = {}
    for child in root.children("cell"):
        if child.name in cells:
            raise LibertyError(f"{source}: cell {child.name} given twice")
        cells[child.name] = read_cell(child, templates)
    return Library(root.name, root, root.attributes, root.complex, templates, cells, source)


def read(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyError(f"{path}: no such file")
    return read_text(files.read_text(path, LibertyError), str(path))


def written_arcs(lib_path):
    """Timing arcs of every cell in a library, as {cell: [WrittenArc]}."""
    library = read(lib_path)
    result = {}
    for cell in library.cells.values():
        arcs = []
        for pin in cell.pins.values():
            for timing in pin.timing:
                arcs.append(WrittenArc(timing.related_pin, pin.name, timing.timing_sense,
                                       timing.timing_type, timing.when))
        result[cell.name] = arcs
    return result


def arc_differences(written, expected):
    """Missing and extra arcs of one cell, as a list of messages.

    written holds WrittenArc records and expected the Arc records of the cell's
    function. Groups with and without `when` may both stand for one arc, but a
    group repeated with the same `when` counts as extra.
    """
    expected_keys = {(arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type) for arc in expected}
    messages = []
    seen = set()
    present = set()
    for arc in written:
        key = (arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type)
        if None in key:
            messages.append(f"incomplete timing group {key} when {arc.when!r}")
            continue
        if key not in expected_keys:
            messages.append(f"extra arc {key} when {arc.when!r}")
        elif (key, arc.when) in seen:
            messages.append(f"repeated arc {key} when {arc.when!r}")
        seen.add((key, arc.when))
        present.add(key)
    for key in sorted(expected_keys - present):
        messages.append(f"missing arc {key}")
    return messages

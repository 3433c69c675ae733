"""Kit Liberty header"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from warmvt import kit
from warmvt.liberty import read

REFERENCE_CORNER = "tt_025C_1v80"

PREFIXES = {"": 1.0, "M": 1e6, "k": 1e3, "K": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

# base unit of each quantity, matched in any case
UNITS = {
    "time_unit": "s",
    "voltage_unit": "v",
    "current_unit": "a",
    "leakage_power_unit": "w",
    "pulling_resistance_unit": "ohm",
    "capacitive_load_unit": "f",
}

THRESHOLDS = (
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
)

FIRST_CELL = re.compile(r"^\s*cell\s*\(", re.MULTILINE)


class HeaderError(ValueError):
    pass


@dataclass(frozen=True)
class Unit:
    attribute: str
    number: float
    name: str
    scale: float

    def liberty(self):
        """The unit as a Liberty attribute line."""
        if self.attribute == "capacitive_load_unit":
            return f"{self.attribute} ({self.number:g}, {self.name});"
        return f'{self.attribute} : "{self.number:g}{self.name}";'


@dataclass(frozen=True)
class Header:
    source: str
    units: dict
    thresholds: dict
    slew_derate: float

    @property
    def time(self):
        return self.units["time_unit"].scale

    @property
    def voltage(self):
        return self.units["voltage_unit"].scale

    @property
    def current(self):
        return self.units["current_unit"].scale

    @property
    def capacitance(self):
        return self.units["capacitive_load_unit"].scale

    @property
    def leakage_power(self):
        return self.units["leakage_power_unit"].scale

    @property
    def resistance(self):
        return self.units["pulling_resistance_unit"].scale

    @property
    def energy(self):
        return self.capacitance * self.voltage ** 2


def parse_unit(attribute, number_text, name, source):
    base = UNITS[attribute]
    try:
        number = float(number_text)
    except ValueError:
        raise HeaderError(f"{source}: {attribute} has a garbled number {number_text!r}") from None
    if not math.isfinite(number) or number <= 0:
        raise HeaderError(f"{source}: {attribute} has a garbled number {number_text!r}")
    name = name.strip()
    prefix = name[:-len(base)] if name.lower().endswith(base) else None
    if prefix not in PREFIXES:
        raise HeaderError(f"{source}: {attribute} has an unknown unit {name!r}")
    return Unit(attribute, number, name, number * PREFIXES[prefix])


def from_group(library, source):
    """Units, thresholds and slew derate from a parsed library group."""
    attributes = library.attributes
    units = {}
    for attribute in UNITS:
        if attribute == "capacitive_load_unit":
            given = library.complex.get(attribute)
            if not given:
                raise HeaderError(f"{source}: no {attribute}")
            if len(given) != 1 or len(given[0]) != 2:
                raise HeaderError(f"{source}: {attribute} must be given once as (number, unit)")
            units[attribute] = parse_unit(attribute, given[0][0], given[0][1], source)
            continue
        if attribute not in attributes:
            raise HeaderError(f"{source}: no {attribute}")
        found = re.fullmatch(r"\s*([0-9.eE+-]+)\s*([A-Za-z]+)\s*", attributes[attribute])
        if not found:
            raise HeaderError(f"{source}: {attribute} is garbled: {attributes[attribute]!r}")
        units[attribute] = parse_unit(attribute, found.group(1), found.group(2), source)

    thresholds = {}
    for attribute in THRESHOLDS + ("slew_derate_from_library",):
        if attribute not in attributes:
            raise HeaderError(f"{source}: no {attribute}")
        try:
            value = float(attributes[attribute])
        except ValueError:
            raise HeaderError(f"{source}: {attribute} has a garbled number {attributes[attribute]!r}") from None
        if not math.isfinite(value):
            raise HeaderError(f"{source}: {attribute} is not finite")
        thresholds[attribute] = value
    derate = thresholds.pop("slew_derate_from_library")

    # check the values are usable
    for attribute, value in thresholds.items():
        if not 0 <= value <= 100:
            raise HeaderError(f"{source}: {attribute} = {value} is not a percentage")
    for edge in ("rise", "fall"):
        lower = f"slew_lower_threshold_pct_{edge}"
        upper = f"slew_upper_threshold_pct_{edge}"
        if thresholds[upper] <= thresholds[lower]:
            raise HeaderError(f"{source}: {lower} ({thresholds[lower]:g}) is not below "
                              f"{upper} ({thresholds[upper]:g})")
    if not 0 < derate <= 1:
        raise HeaderError(f"{source}: slew_derate_from_library = {derate} is outside (0, 1]")

    return Header(source, units, thresholds, derate)


def read_header(path=None):
    """Header of a Liberty file, by default the kit's tt_025C_1v80 library."""
    path = Path(path) if path is not None else kit.liberty(REFERENCE_CORNER)
    if not path.is_file():
        raise HeaderError(f"{path}: no such file")
    text = path.read_text()

    # cut before the first cell, since only the header is read
    first = FIRST_CELL.search(text)
    if first:
        text = text[:first.start()]
    try:
        groups = read.parse_text(text, path.name, open_ended=True)
    except read.LibertyError as error:
        raise HeaderError(str(error)) from error
    libraries = [group for group in groups if group.kind == "library"]
    if len(libraries) != 1:
        raise HeaderError(f"{path}: no library group in the header")
    return from_group(libraries[0], path.name)


def written(library, path):
    """Header of a library written here, and the corner of the lock it was made at.

    The corner is the default operating condition, and nom_voltage must be its vdd.
    """
    from warmvt import corners as corner_table

    header = from_group(library.group, str(path))
    corner_name = library.attributes.get("default_operating_conditions", "").strip('"')
    if not corner_name:
        raise HeaderError(f"{path}: no default_operating_conditions")
    try:
        corner = corner_table.by_name(corner_name)
    except corner_table.CornerError as error:
        raise HeaderError(f"{path}: {error}") from error
    nominal_voltage = read.number(library.attributes.get("nom_voltage"), f"{path} nom_voltage")
    if abs(nominal_voltage - corner.vdd) > 1e-9:
        raise HeaderError(f"{path}: nom_voltage {nominal_voltage} is not {corner_name}'s vdd {corner.vdd}")
    return header, corner


def threshold_voltages(header, vdd):
    """Absolute threshold voltages at a supply, keyed like the attributes without _pct."""
    vdd = float(vdd)
    if not math.isfinite(vdd) or vdd <= 0:
        raise HeaderError(f"supply {vdd!r} V is not positive")
    return {attribute.replace("_pct", ""): vdd * value / 100
            for attribute, value in header.thresholds.items()}


def ramp_time(header, transition, edge="rise"):
    """0 to 100 % time of a straight ramp whose Liberty transition is given."""
    if edge not in ("rise", "fall"):
        raise HeaderError(f"edge {edge!r} is neither rise nor fall")
    lower = header.thresholds[f"slew_lower_threshold_pct_{edge}"]
    upper = header.thresholds[f"slew_upper_threshold_pct_{edge}"]
    return transition * header.slew_derate / ((upper - lower) / 100)

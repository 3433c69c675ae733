"""Liberty read back against its records"""

from pathlib import Path

import numpy as np

from warmvt import corners, kit, options, pending
from warmvt.cells import nominal
from warmvt.liberty import header as kit_header
from warmvt.liberty import ocv, read, write

NUMERIC_PIN_ATTRIBUTES = ("capacitance", "rise_capacitance", "fall_capacitance", "max_transition", "max_capacitance")
TEXT_PIN_ATTRIBUTES = ("direction", "function", "three_state")
SUPPLIES = ("VPWR", "VGND", "VPB", "VNB")


class ReadbackError(ValueError):
    pass


def named(path, error):
    """Error text that starts with the full path of its file."""
    text = str(error)
    if text.startswith(str(path)):
        return text
    if text.startswith(path.name):
        return str(path) + text[len(path.name):]
    return f"{path}: {text}"


def load_library(path):
    path = Path(path)
    try:
        library = read.read(path)
        units = kit_header.from_group(library.group, str(path))
    except (read.LibertyError, kit_header.HeaderError) as error:
        raise ReadbackError(named(path, error)) from None
    except (OSError, UnicodeDecodeError) as error:
        raise ReadbackError(f"{path}: {error}") from None
    return library, units


def load_samples(records):
    """The Monte Carlo record beside each nominal record that has one, by full cell name."""
    found = {}
    for name, data in records.items():
        path = Path(data["_source"]).with_name(f"{name}.mc.json")
        if path.is_file():
            try:
                found[name] = ocv.load(path, data)
            except ocv.OcvError as error:
                raise ReadbackError(named(path, error)) from None
            except (OSError, UnicodeDecodeError) as error:
                raise ReadbackError(f"{path}: {error}") from None
    return found


def library_form(path):
    """The form a library file is written in, by its name."""
    return ocv.MOMENTS if Path(path).name.endswith(ocv.SUFFIXES[ocv.MOMENTS]) else ocv.SIGMA


def load_records(folder):
    """Records of a folder by full cell name, as the writer accepts them."""
    folder = Path(folder)
    if not folder.is_dir():
        raise ReadbackError(f"{folder}: no such folder of records")
    # a Monte Carlo record stands beside its cell's nominal record
    paths = sorted(path for path in folder.glob("*.json") if not path.name.endswith(".mc.json"))
    if not paths:
        raise ReadbackError(f"{folder}: no records")
    records = {}
    for path in paths:
        try:
            data = write.load_cell(path)
        except write.WriteError as error:
            raise ReadbackError(named(path, error)) from None
        except (OSError, UnicodeDecodeError) as error:
            raise ReadbackError(f"{path}: {error}") from None
        name = kit.full_name(data["cell"])
        if name in records:
            raise ReadbackError(f"{path}: cell {name} is also recorded in {records[name]['_source']}")
        records[name] = data
    return records


# expected values as printed

def printed(value):
    return float(write.number(value))


def printed_table(kind, slews, loads, rows, scale, units):
    return read.Table(kind, "",
                      np.array([printed(slew / units.time) for slew in slews]),
                      np.array([printed(load / units.capacitance) for load in loads]),
                      np.array([[printed(value / scale) for value in row] for row in rows]))


def constant_table(kind, value):
    return read.Table(kind, "scalar", None, None, np.array(printed(value)))


def when_label(when):
    return f' when "{when}"' if when else ""


def add(groups, label, items, duplicates):
    if label in groups:
        duplicates.append(label)
        return
    groups[label] = items


def expected_library(corner, library):
    items = {
        "name": write.library_name(library, corner["name"]),
        "nom_voltage": printed(corner["vdd"]),
        "nom_temperature": printed(corner["temp"]),
        "default_operating_conditions": corner["name"],
    }
    for supply, value in zip(SUPPLIES, (corner["vdd"], 0.0, corner["vpb"], corner["vnb"])):
        items[f"voltage_map {supply}"] = printed(value)
    conditions = {"voltage": printed(corner["vdd"]), "temperature": printed(corner["temp"])}
    return {"": items, f"operating_conditions {corner['name']}": conditions}


def expected_ocv(data, sampled, pin, timing_type, form, units):
    """The ocv tables of one timing group, from the fitted figures of its Monte Carlo record."""
    slews, loads = data["index"]["slew_s"], data["index"]["load_f"]
    rows, columns = ocv.ocv_indices(len(slews)), ocv.ocv_indices(len(loads))
    tables = {}
    for nldm, figure, edge in ocv.NLDM_KINDS:
        points = sampled.points.get((pin, timing_type, edge))
        if points is None:
            continue
        grid = [[points[(i, j)][figure] for j in columns] for i in rows]
        if form == ocv.SIGMA:
            values = {f"ocv_sigma_{nldm} late": [[(point["late"] - point["nominal"]) / 3 for point in row]
                                                 for row in grid],
                      f"ocv_sigma_{nldm} early": [[(point["nominal"] - point["early"]) / 3 for point in row]
                                                  for row in grid]}
        else:
            values = {f"ocv_mean_shift_{nldm}": [[point["mean"] - point["nominal"] for point in row] for row in grid],
                      f"ocv_std_dev_{nldm}": [[point["std"] for point in row] for row in grid],
                      f"ocv_skewness_{nldm}": [[point["skewness"] for point in row] for row in grid]}
        for label, grid_values in values.items():
            scale = 1.0 if label.startswith("ocv_skewness") else units.time
            tables[label] = printed_table(label.split()[0], [slews[i] for i in rows], [loads[j] for j in columns],
                                          grid_values, scale, units)
    return tables


def expected_cell(data, units, notes=None, sampled=None, form=ocv.SIGMA):
    """Groups of one cell as {label: {item: value}}, and labels given twice.

    A disable arc has no transition of its own, so the writer prints a scalar
    transition of 0 beside each of its delays; that constant is expected here.
    Where notes is a list, each such constant is named in it.
    """
    groups = {}
    duplicates = []
    slews = data["index"]["slew_s"]
    loads = data["index"]["load_f"]
    function = data["function"]
    output = function["output"]

    # add area and leakage
    leakage = data["leakage"]
    mean_leakage = sum(state["power_w"] for state in leakage) / len(leakage)
    groups[""] = {"area": printed(data["area_um2"]),
                  "cell_leakage_power": printed(mean_leakage / units.leakage_power)}
    for state in leakage:
        add(groups, f"leakage_power{when_label(state['when'])}",
            {"value": printed(state["power_w"] / units.leakage_power)}, duplicates)

    # add pins
    for pin in data["_inputs"]:
        record = data["pins"][pin]
        rise = record["rise_capacitance_f"]
        fall = record["fall_capacitance_f"]
        groups[f"pin {pin}"] = {"direction": "input",
                                "capacitance": printed((rise + fall) / 2 / units.capacitance),
                                "rise_capacitance": printed(rise / units.capacitance),
                                "fall_capacitance": printed(fall / units.capacitance)}
    output_record = data["pins"].get(output, {})
    items = {"direction": output_record.get("direction", "output"), "function": function["function"]}
    if function.get("three_state"):
        items["three_state"] = function["three_state"]
    if "rise_capacitance_f" in output_record:
        rise = output_record["rise_capacitance_f"]
        fall = output_record["fall_capacitance_f"]
        items.update({"capacitance": printed((rise + fall) / 2 / units.capacitance),
                      "rise_capacitance": printed(rise / units.capacitance),
                      "fall_capacitance": printed(fall / units.capacitance)})
    items["max_transition"] = printed(data["max_transition_s"] / units.time)
    items["max_capacitance"] = printed(data["max_capacitance_f"] / units.capacitance)
    groups[f"pin {output}"] = items

    # add timing and internal power; the timing of an arc whose Monte Carlo failed is left out
    for arc in data["arcs"]:
        when = when_label(arc.get("when"))
        power = {kind: printed_table(kind, slews, loads, arc[key], units.energy, units)
                 for kind, key in write.POWER_TABLES if arc.get(key) is not None}
        if power:
            add(groups, f"pin {arc['pin']}: internal_power {arc['related_pin']}{when}", power, duplicates)
        if sampled is not None and (arc["related_pin"], arc["timing_type"]) in sampled.failed:
            continue
        timing = {"timing_sense": arc["timing_sense"]}
        for kind, key in write.TIMING_TABLES:
            if arc.get(key) is not None:
                timing[kind] = printed_table(kind, slews, loads, arc[key], units.time, units)
        if sampled is not None and not arc.get("when"):
            timing.update(expected_ocv(data, sampled, arc["related_pin"], arc["timing_type"], form, units))
        if arc["timing_type"] == "three_state_disable":
            for edge in ("rise", "fall"):
                if arc.get(f"cell_{edge}_s") is not None:
                    timing[f"{edge}_transition"] = constant_table(f"{edge}_transition", 0.0)
                    if notes is not None:
                        notes.append(f"{kit.full_name(data['cell'])} pin {arc['pin']} timing "
                                     f"{arc['related_pin']} three_state_disable {edge}_transition")
        add(groups, f"pin {arc['pin']}: timing {arc['related_pin']} {arc['timing_type']}{when}", timing, duplicates)
    return groups, duplicates


# values read from the library

def found_number(text):
    """The attribute as a number, else its text, which then differs from any record value."""
    try:
        return float(text)
    except (TypeError, ValueError):
        return text


def found_library(library):
    groups = {}
    duplicates = []
    attributes = library.attributes
    items = {"name": library.name}
    for key in ("nom_voltage", "nom_temperature"):
        if key in attributes:
            items[key] = found_number(attributes[key])
    if "default_operating_conditions" in attributes:
        items["default_operating_conditions"] = attributes["default_operating_conditions"]
    for arguments in library.complex.get("voltage_map", []):
        label = f"voltage_map {arguments[0] if arguments else ''}"
        if len(arguments) != 2:
            items[label] = f"({', '.join(arguments)})"
        elif label in items:
            duplicates.append(label)
        else:
            items[label] = found_number(arguments[1])
    groups[""] = items
    for child in library.group.children("operating_conditions"):
        add(groups, f"operating_conditions {child.name}",
            {key: found_number(child.attributes[key]) for key in ("voltage", "temperature")
             if key in child.attributes}, duplicates)
    return groups, duplicates


def found_cell(cell):
    groups = {}
    duplicates = []
    groups[""] = {key: found_number(cell.attributes[key]) for key in ("area", "cell_leakage_power")
                  if key in cell.attributes}
    for when, value in cell.leakage:
        add(groups, f"leakage_power{when_label(when)}", {"value": value}, duplicates)
    for pin in cell.pins.values():
        items = {key: pin.attributes[key] for key in TEXT_PIN_ATTRIBUTES if key in pin.attributes}
        items.update({key: found_number(pin.attributes[key]) for key in NUMERIC_PIN_ATTRIBUTES
                      if key in pin.attributes})
        groups[f"pin {pin.name}"] = items
        for timing in pin.timing:
            items = dict(timing.tables)
            items.update({f"{kind} {sigma_type}" if sigma_type else kind: table
                          for (kind, sigma_type), table in timing.ocv.items()})
            if timing.timing_sense is not None:
                items["timing_sense"] = timing.timing_sense
            add(groups, f"pin {pin.name}: timing {timing.related_pin} {timing.timing_type}{when_label(timing.when)}",
                items, duplicates)
        for power in pin.internal_power:
            add(groups, f"pin {pin.name}: internal_power {power.related_pin}{when_label(power.when)}",
                dict(power.tables), duplicates)
    return groups, duplicates


# comparison

def shown(value):
    if isinstance(value, str):
        return repr(value)
    return repr(float(value))


def axis_differences(where, name, found, expected):
    if found is None and expected is None:
        return []
    if expected is None:
        return [f"{where} {name}: in the library, not in the record"]
    if found is None:
        return [f"{where} {name}: in the record, not in the library"]
    if len(found) != len(expected):
        return [f"{where} {name}: library {len(found)} points, record {len(expected)}"]
    return [f"{where} {name}[{i}]: library {shown(a)}, record {shown(b)}"
            for i, (a, b) in enumerate(zip(found, expected)) if a != b]


def table_differences(where, found, expected):
    messages = axis_differences(where, "index_1", found.index_1, expected.index_1)
    messages += axis_differences(where, "index_2", found.index_2, expected.index_2)
    if found.values.shape != expected.values.shape:
        messages.append(f"{where} values: library shape {found.values.shape}, record {expected.values.shape}")
        return messages
    for position, value in np.ndenumerate(found.values):
        if value != expected.values[position]:
            cells = "".join(f"[{index}]" for index in position)
            messages.append(f"{where} values{cells}: library {shown(value)}, "
                            f"record {shown(expected.values[position])}")
    return messages


def value_differences(where, found, expected):
    if isinstance(expected, read.Table):
        if not isinstance(found, read.Table):
            return [f"{where}: library {shown(found)}, record a table"]
        return table_differences(where, found, expected)
    if isinstance(found, read.Table):
        return [f"{where}: library a table, record {shown(expected)}"]
    if type(found) is not type(expected) or found != expected:
        return [f"{where}: library {shown(found)}, record {shown(expected)}"]
    return []


def ordered(first, second):
    return list(first) + [key for key in second if key not in first]


def group_differences(prefix, found, expected):
    messages = []
    for label in ordered(expected, found):
        where = f"{prefix}: {label}" if label else prefix
        if label not in found:
            messages.append(f"{where}: in the record, not in the library")
            continue
        if label not in expected:
            messages.append(f"{where}: in the library, not in the record")
            continue
        for item in ordered(expected[label], found[label]):
            if item not in found[label]:
                messages.append(f"{where}: {item}: in the record, not in the library")
            elif item not in expected[label]:
                messages.append(f"{where}: {item}: in the library, not in the record")
            else:
                messages += value_differences(f"{where}: {item}", found[label][item], expected[label][item])
    return messages


def check(library, records=None, notes=None):
    """Cell count and messages of one library, the count being None when it cannot be read.

    Where notes is a list, the tables expected as the writer's constants are named in it.
    """
    library = Path(library)
    folder = Path(records) if records is not None else nominal.record_folder(library)
    messages = []
    parsed = cells = None
    try:
        parsed, units = load_library(library)
    except ReadbackError as error:
        messages.append(str(error))
    sampled = {}
    try:
        cells = load_records(folder)
        sampled = load_samples(cells)
    except ReadbackError as error:
        messages.append(str(error))
    if parsed is None or cells is None:
        return None, messages
    form = library_form(library)
    if form == ocv.MOMENTS and not sampled:
        messages.append(f"{library}: a moments library, but no cell in {folder} has a Monte Carlo record")

    # compare the library with the corner
    first = next(iter(cells.values()))
    for data in cells.values():
        if data["corner"] != first["corner"]:
            messages.append(f"{data['_source']}: corner record differs from {first['_source']}")
    found, found_twice = found_library(parsed)
    expected = expected_library(first["corner"], library)
    messages += [f"{library}: {label}: given twice in the library" for label in found_twice]
    messages += group_differences(str(library), found, expected)

    # compare each cell with its record
    for name in ordered(parsed.cells, cells):
        prefix = f"{library}: {name}"
        if name not in cells:
            messages.append(f"{prefix}: no record in {folder}")
            continue
        if name not in parsed.cells:
            if not pending.covers(pending.cell_key(name, first["corner"]["name"], library.parent)):
                messages.append(f"{prefix}: recorded in {cells[name]['_source']}, not in the library")
            continue
        found, found_twice = found_cell(parsed.cells[name])
        expected, expected_twice = expected_cell(cells[name], units, notes, sampled.get(name), form)
        messages += [f"{prefix}: {label}: given twice in the library" for label in found_twice]
        messages += [f"{prefix}: {label}: given twice in the record" for label in expected_twice]
        messages += group_differences(prefix, found, expected)
    return len(parsed.cells), messages


def differences(library, records=None):
    """Messages for every way a library differs from the records it was written from.

    Every number is compared with the writer's own printing of the record value.
    cell_leakage_power must be the arithmetic mean of the cell's leakage_power
    states, every input state being taken as equally likely, as the writer does.
    """
    return check(library, records)[1]


def with_moments(libraries):
    """Each library, then its moments library where one is written or its records hold Monte Carlo."""
    result = []
    for library in libraries:
        result.append(library)
        moments = write.moments_library(library)
        sampled = list(nominal.record_folder(library).glob("*.mc.json"))
        if moments.exists() or sampled:
            result.append(moments)
    return result


def main(argv=None):
    parser = options.Parser(prog="warmvt readback",
                            description="Compare written libraries with their records.")
    parser.add_argument("libraries", nargs="*", help="Liberty files (default every pending library, and the "
                                                      "moments library of each corner with Monte Carlo)")
    arguments = parser.parse_args(argv)
    try:
        paths = [Path(path) for path in arguments.libraries] or with_moments(pending.libraries())
    except (pending.PendingError, corners.CornerError) as error:
        print(f"readback: {error}")
        return 1
    if not paths:
        print("readback: no library to check")
        return 1

    failed = False
    for path in paths:
        notes = []
        cells, messages = check(path, notes=notes)
        count = "" if cells is None else f" {cells} cells,"
        print(f"readback: {path}:{count} {'FAIL' if messages or cells is None else 'ok'}")
        for message in messages:
            print(f"  {message}")
        for note in notes:
            print(f"  compared with the writer's constant 0: {note}")
        failed = failed or bool(messages)
    return 1 if failed else 0

"""Liberty writer"""

import math
import os
import re
from pathlib import Path

from warmvt import __version__, corners, files, kit
from warmvt.liberty import header as kit_header
from warmvt.liberty import ocv

TIMING_TABLES = (
    ("cell_rise", "cell_rise_s"),
    ("cell_fall", "cell_fall_s"),
    ("rise_transition", "rise_transition_s"),
    ("fall_transition", "fall_transition_s"),
)
POWER_TABLES = (("rise_power", "rise_energy_j"), ("fall_power", "fall_energy_j"))

TIMING_SENSES = ("positive_unate", "negative_unate", "non_unate")
TIMING_TYPES = ("combinational", "three_state_enable", "three_state_disable")

CORNER_FIELDS = ("name", "process", "vdd", "temp", "vpb", "vnb", "extrapolated")


class WriteError(ValueError):
    pass


def number(value, what="value"):
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise WriteError(f"{what}: {value!r} is not a number")
    if not math.isfinite(value):
        raise WriteError(f"{what}: {value!r} is not finite")
    return format(float(value), ".7g")


def quoted_list(values, scale, what):
    return '"' + ", ".join(number(value / scale, what) for value in values) + '"'


def require(record, key, where):
    if not isinstance(record, dict):
        raise WriteError(f"{where}: {record!r} is not an object")
    if key not in record:
        raise WriteError(f"{where}: no {key}")
    return record[key]


def shown_path(path):
    """Path for the library's comment, never naming a folder outside the working one."""
    path = Path(path)
    if not path.is_absolute():
        return path.as_posix()
    try:
        return path.resolve().relative_to(Path.cwd().resolve()).as_posix()
    except ValueError:
        return f"{path.parent.name}/{path.name}"


def comment(text):
    if "*/" in text or "/*" in text:
        raise WriteError(f"comment text {text!r} would break the Liberty comment")
    return f"/* {text} */"


def check_index(values, what):
    if not isinstance(values, list) or not values:
        raise WriteError(f"{what}: must be a non-empty list")
    for value in values:
        number(value, what)
    if any(later <= earlier for earlier, later in zip(values, values[1:])):
        raise WriteError(f"{what}: not strictly increasing")
    if values[0] <= 0:
        raise WriteError(f"{what}: starts at {values[0]}, not above zero")
    return values


def check_expression(expression, inputs, where):
    if not isinstance(expression, str) or not expression.strip():
        raise WriteError(f"{where}: {expression!r} is not a logic expression")
    names = set(re.findall(r"[A-Za-z_][A-Za-z0-9_]*", expression))
    unknown = names - set(inputs)
    if unknown or re.search(r"[^A-Za-z0-9_!&|^() ]", expression):
        raise WriteError(f"{where}: {expression!r} uses something other than the inputs {inputs}")
    return expression


def load_cell(path):
    path = Path(path)
    data = files.read_json(path, WriteError)
    if not isinstance(data, dict):
        raise WriteError(f"{path}: not a JSON object")
    where = path.name

    # check cell, corner and grid
    name = require(data, "cell", where)
    if not isinstance(name, str) or not re.fullmatch(r"\w+", name):
        raise WriteError(f"{where}: cell name {name!r} is not a plain name")
    corner = require(data, "corner", where)
    for key in CORNER_FIELDS:
        require(corner, key, f"{where} corner")
    for key in ("vdd", "temp", "vpb", "vnb"):
        number(corner[key], f"{where} corner {key}")
    if "fbbp" in corner and abs(corner["vdd"] - corner["fbbp"] - corner["vpb"]) > 1e-9:
        raise WriteError(f"{where}: vpb {corner['vpb']} is not vdd - fbbp")
    if "fbbn" in corner and abs(corner["fbbn"] - corner["vnb"]) > 1e-9:
        raise WriteError(f"{where}: vnb {corner['vnb']} is not fbbn")
    if not isinstance(corner["extrapolated"], bool):
        raise WriteError(f"{where}: extrapolated {corner['extrapolated']!r} is not true or false")
    low, high = corners.MODEL_TEMP_RANGE
    if corner["extrapolated"] != (not low <= corner["temp"] <= high):
        raise WriteError(f"{where}: extrapolated is {corner['extrapolated']} at {corner['temp']} C")
    number(require(data, "area_um2", where), f"{where} area_um2")
    index = require(data, "index", where)
    slews = check_index(require(index, "slew_s", f"{where} index"), f"{where} slew_s")
    loads = check_index(require(index, "load_f", f"{where} index"), f"{where} load_f")
    number(require(data, "max_transition_s", where), f"{where} max_transition_s")
    number(require(data, "max_capacitance_f", where), f"{where} max_capacitance_f")

    # check function and pins
    function = require(data, "function", where)
    output = require(function, "output", f"{where} function")
    if not isinstance(output, str) or not re.fullmatch(r"\w+", output):
        raise WriteError(f"{where}: output pin {output!r} is not a plain name")
    require(function, "function", f"{where} function")
    pins = require(data, "pins", where)
    if not isinstance(pins, dict):
        raise WriteError(f"{where}: pins must be an object")
    inputs = []
    for pin, record in pins.items():
        if not re.fullmatch(r"\w+", pin):
            raise WriteError(f"{where}: pin name {pin!r} is not a plain name")
        direction = require(record, "direction", f"{where} pin {pin}")
        if direction == "input":
            inputs.append(pin)
        elif direction != "output" or pin != output:
            raise WriteError(f"{where}: pin {pin} is a {direction}, not an input or the output {output}")
    if not inputs:
        raise WriteError(f"{where}: no input pins")
    for pin in pins:
        keys = [key for key in ("rise_capacitance_f", "fall_capacitance_f") if key in pins[pin] or pin in inputs]
        if len(keys) == 1:
            raise WriteError(f"{where}: pin {pin} has {keys[0]} only")
        for key in keys:
            number(require(pins[pin], key, f"{where} pin {pin}"), f"{where} pin {pin} {key}")
    check_expression(function["function"], inputs, f"{where} function")
    enable = function.get("three_state")
    if enable is not None and enable not in inputs:
        raise WriteError(f"{where}: three_state pin {enable!r} is not an input")

    # check arcs
    arcs = require(data, "arcs", where)
    if not isinstance(arcs, list) or not arcs:
        raise WriteError(f"{where}: no arcs")
    for position, arc in enumerate(arcs):
        arc_where = f"{where} arc {position}"
        related = require(arc, "related_pin", arc_where)
        if related not in inputs:
            raise WriteError(f"{arc_where}: related_pin {related!r} is not an input")
        if require(arc, "pin", arc_where) != output:
            raise WriteError(f"{arc_where}: pin {arc['pin']!r} is not the output {output}")
        if require(arc, "timing_sense", arc_where) not in TIMING_SENSES:
            raise WriteError(f"{arc_where}: timing_sense {arc['timing_sense']!r}")
        if require(arc, "timing_type", arc_where) not in TIMING_TYPES:
            raise WriteError(f"{arc_where}: timing_type {arc['timing_type']!r}")
        if arc.get("when") is not None:
            check_expression(arc["when"], inputs, f"{arc_where} when")
        keys = [key for _, key in TIMING_TABLES + POWER_TABLES if arc.get(key) is not None]
        if not any(key.endswith("_s") for key in keys):
            raise WriteError(f"{arc_where}: no delay or transition table")

        # refuse a delay without its transition, since OpenSTA warns about either alone
        disable = arc["timing_type"] == "three_state_disable"
        if disable and any(key.endswith("_transition_s") for key in keys):
            raise WriteError(f"{arc_where}: a disable arc has no transition of its own")
        for edge in () if disable else ("rise", "fall"):
            delay = f"cell_{edge}_s" in keys
            transition = f"{edge}_transition_s" in keys
            if delay != transition:
                given, missing = (f"cell_{edge}_s", f"{edge}_transition_s") if delay \
                    else (f"{edge}_transition_s", f"cell_{edge}_s")
                raise WriteError(f"{arc_where}: {given} is given without {missing}")
        for key in keys:
            rows = arc[key]
            if (not isinstance(rows, list) or len(rows) != len(slews)
                    or any(not isinstance(row, list) or len(row) != len(loads) for row in rows)):
                raise WriteError(f"{arc_where}: {key} is not {len(slews)} rows of {len(loads)}")
            for row in rows:
                for value in row:
                    number(value, f"{arc_where} {key}")

    # refuse two arcs sharing one internal_power group, which has no timing_type
    owners = {}
    for position, arc in enumerate(arcs):
        if any(arc.get(key) is not None for _, key in POWER_TABLES):
            key = (arc["related_pin"], arc.get("when"))
            if key in owners:
                raise WriteError(f"{where} arcs {owners[key]} and {position}: both give energies "
                                 f"for related_pin {key[0]} when {key[1]!r}")
            owners[key] = position

    # check leakage states
    leakage = require(data, "leakage", where)
    if not isinstance(leakage, list) or not leakage:
        raise WriteError(f"{where}: no leakage states")
    for state in leakage:
        check_expression(require(state, "when", f"{where} leakage"), inputs, f"{where} leakage when")
        number(require(state, "power_w", f"{where} leakage"), f"{where} leakage {state['when']}")

    data["_inputs"] = inputs
    data["_source"] = path
    return data


def template_name(kind, rows, columns):
    return f"{kind}_{rows}x{columns}"


def table_lines(kind, template, rows, slews, loads, scale, units, indent):
    pad = " " * indent
    time_scale, capacitance_scale = units
    body = [f'{pad}{kind} ("{template}") {{',
            f"{pad}  index_1 ({quoted_list(slews, time_scale, kind)});",
            f"{pad}  index_2 ({quoted_list(loads, capacitance_scale, kind)});"]
    texts = [quoted_list(row, scale, kind) for row in rows]
    joiner = f", \\\n{pad}          "
    body.append(f"{pad}  values ({joiner.join(texts)});")
    body.append(f"{pad}}}")
    return body


def ocv_lines(table, header, indent):
    pad = " " * indent
    template = template_name("delay", len(table.slews), len(table.loads))
    lines = [f'{pad}{table.kind} ("{template}") {{']
    if table.sigma_type:
        lines.append(f"{pad}  sigma_type : {table.sigma_type};")
    axes = (header.time, header.capacitance)
    rows = table_lines(table.kind, template, table.values, table.slews, table.loads,
                       1.0 if table.unitless else header.time, axes, indent)
    return lines + rows[1:]


def cell_lines(data, header, form=None, sampled=None):
    name = kit.full_name(data["cell"])
    function = data["function"]
    output = function["output"]
    slews = data["index"]["slew_s"]
    loads = data["index"]["load_f"]
    shape = (len(slews), len(loads))
    axes = (header.time, header.capacitance)
    leakage = data["leakage"]
    mean_leakage = sum(state["power_w"] for state in leakage) / len(leakage)

    lines = [f'  cell ("{name}") {{',
             f"    area : {number(data['area_um2'])};",
             f"    cell_leakage_power : {number(mean_leakage / header.leakage_power)};"]

    # write leakage states
    for state in leakage:
        lines += ["    leakage_power () {",
                  f'      when : "{state["when"]}";',
                  f"      value : {number(state['power_w'] / header.leakage_power)};",
                  "    }"]

    # write supply and body pins
    for pg_name, pg_type, bias in (("VPWR", "primary_power", "VPB"), ("VGND", "primary_ground", "VNB"),
                                   ("VPB", "nwell", None), ("VNB", "pwell", None)):
        lines += [f'    pg_pin ("{pg_name}") {{',
                  f"      pg_type : {pg_type};",
                  f'      voltage_name : "{pg_name}";']
        if bias:
            lines.append(f'      related_bias_pin : "{bias}";')
        lines.append("    }")

    # write input pins
    for pin in data["_inputs"]:
        record = data["pins"][pin]
        rise = record["rise_capacitance_f"]
        fall = record["fall_capacitance_f"]
        lines += [f'    pin ("{pin}") {{',
                  "      direction : input;",
                  '      related_power_pin : "VPWR";',
                  '      related_ground_pin : "VGND";',
                  f"      capacitance : {number((rise + fall) / 2 / header.capacitance)};",
                  f"      rise_capacitance : {number(rise / header.capacitance)};",
                  f"      fall_capacitance : {number(fall / header.capacitance)};",
                  "    }"]

    # write the output pin
    output_record = data["pins"].get(output, {})
    lines += [f'    pin ("{output}") {{',
              f"      direction : {output_record.get('direction', 'output')};",
              '      related_power_pin : "VPWR";',
              '      related_ground_pin : "VGND";',
              f'      function : "{function["function"]}";']
    if function.get("three_state"):
        lines.append(f'      three_state : "{function["three_state"]}";')
    if "rise_capacitance_f" in output_record:
        rise = output_record["rise_capacitance_f"]
        fall = output_record["fall_capacitance_f"]
        lines += [f"      capacitance : {number((rise + fall) / 2 / header.capacitance)};",
                  f"      rise_capacitance : {number(rise / header.capacitance)};",
                  f"      fall_capacitance : {number(fall / header.capacitance)};"]
    lines += [f"      max_transition : {number(data['max_transition_s'] / header.time)};",
              f"      max_capacitance : {number(data['max_capacitance_f'] / header.capacitance)};"]

    # write timing groups, leaving out an arc whose Monte Carlo failed
    for arc in data["arcs"]:
        arc_key = (arc["related_pin"], arc["timing_type"])
        if sampled is not None and arc_key in sampled.failed:
            continue
        lines += ["      timing () {",
                  f'        related_pin : "{arc["related_pin"]}";',
                  f"        timing_sense : {arc['timing_sense']};",
                  f"        timing_type : {arc['timing_type']};"]
        if arc.get("when"):
            lines.append(f'        when : "{arc["when"]}";')
        for kind, key in TIMING_TABLES:
            if arc.get(key) is not None:
                lines += table_lines(kind, template_name("delay", *shape), arc[key], slews, loads,
                                     header.time, axes, 8)
        if sampled is not None and form is not None and not arc.get("when"):
            for table in ocv.tables(sampled, data, *arc_key, form):
                lines += ocv_lines(table, header, 8)

        # a disabled output goes to Z and has no transition, but OpenSTA wants one beside each delay
        if arc["timing_type"] == "three_state_disable":
            for edge in ("rise", "fall"):
                if arc.get(f"cell_{edge}_s") is not None:
                    lines += [f'        {edge}_transition ("scalar") {{', '          values ("0");',
                              "        }"]
        lines.append("      }")

    # write internal power
    for arc in data["arcs"]:
        present = [(kind, key) for kind, key in POWER_TABLES if arc.get(key) is not None]
        if not present:
            continue
        lines += ["      internal_power () {",
                  f'        related_pin : "{arc["related_pin"]}";']
        if arc.get("when"):
            lines.append(f'        when : "{arc["when"]}";')
        for kind, key in present:
            lines += table_lines(kind, template_name("energy", *shape), arc[key], slews, loads,
                                 header.energy, axes, 8)
        lines.append("      }")

    lines += ["    }", "  }"]
    return lines


def lvf_comments(form, cells, sampled):
    """What the library's ocv tables are made for, and which cells and arcs lack them."""
    names = [kit.full_name(data["cell"]) for data in cells]
    having = [name for name in names if name in sampled]
    if not having:
        return [comment("No cell of this library has Monte Carlo, so it holds no ocv tables, and OpenSTA's "
                        "statistical modes time every arc with zero sigma")]
    if form == ocv.SIGMA:
        lines = [comment("Made for OpenSTA's sta_pocv_mode normal with sta_pocv_quantile 3: early and late "
                         "ocv_sigma are a third of the distance from the nominal to the fitted 0.135 % and "
                         "99.865 % quantiles. For sta_pocv_mode skew_normal load the .moments.lib of the same "
                         "corner")]
    else:
        lines = [comment("Made for OpenSTA's sta_pocv_mode skew_normal with sta_pocv_quantile 3: "
                         "ocv_mean_shift, ocv_std_dev and ocv_skewness are the moments of the lognormal fitted "
                         "to the samples, the mean shift taken from the nominal. For sta_pocv_mode normal load "
                         "the .lib of the same corner")]
    for name in having:
        found = sampled[name]
        lines.append(comment(f"{name}: Monte Carlo of {found.samples} samples, seeds {found.seeds[0]} to "
                             f"{found.seeds[1]}, from {shown_path(found.source)}"))
        for pin, timing_type in sorted(found.failed):
            lines.append(comment(f"{name}: the {timing_type} arc from {pin} is left out, since its Monte Carlo "
                                 f"failed at {', '.join(found.failed[(pin, timing_type)])}"))
    missing = [name for name in names if name not in sampled]
    if missing:
        lines.append(comment(f"No Monte Carlo, so no ocv tables and zero sigma in OpenSTA: {', '.join(missing)}"))
    disables = [name for data, name in zip(cells, names) if name in sampled
                and any(arc["timing_type"] == "three_state_disable" for arc in data["arcs"])]
    if disables:
        lines.append(comment(f"three_state_disable arcs are not sampled and carry no ocv tables: "
                             f"{', '.join(disables)}"))
    return lines


def library_name(out_path, corner_name):
    """Liberty's name of a corner's library, which carries the name of its folder as well.

    A design may read the libraries of two folders at one corner together, and OpenSTA
    warns of a second library of a name it holds already.
    """
    folder = re.sub(r"[^A-Za-z0-9]+", "_", Path(out_path).resolve().parent.name).strip("_")
    if not folder:
        raise WriteError(f"{out_path}: its folder's name gives no library name")
    return f"warmvt_{folder}_{kit.LIBRARY}__{corner_name}"


def library_text(corner_name, cells, header, header_path, form, sampled, name):
    """One corner's library in one form, named name; sampled maps full cell names to their Monte Carlo."""
    sampled = sampled or {}
    corner = cells[0]["corner"]
    for data in cells:
        if data["corner"].get("name") != corner_name:
            raise WriteError(f"{data['_source']}: corner {data['corner'].get('name')!r} is not {corner_name}")
        if data["corner"] != corner:
            raise WriteError(f"{data['_source']}: corner record differs from {cells[0]['_source'].name}")
    names = [kit.full_name(data["cell"]) for data in cells]
    if len(set(names)) != len(names):
        raise WriteError(f"{corner_name}: a cell is given twice in {names}")

    # state provenance and caveats
    sources = ", ".join(shown_path(data["_source"]) for data in cells)
    lines = [comment(f"Generated by warmvt {__version__} (warmvt.liberty.write) from {sources}"),
             comment(f"Units, thresholds and slew derate from the header of {Path(header_path).name}")]
    for data in cells:
        if data.get("generator"):
            lines.append(comment(f"{kit.full_name(data['cell'])}: {data['generator']}"))
    if corner["extrapolated"]:
        low, high = corners.MODEL_TEMP_RANGE
        lines.append(comment(f"Extrapolated: {number(corner['temp'])} C lies beyond the models' "
                             f"temperature range of {number(low)} C to {number(high)} C"))
    if corner.get("unlike_kit"):
        lines.append(comment(f"Unlike the kit's libraries: {corner['unlike_kit']}"))
    lines += lvf_comments(form, cells, sampled)

    # write library attributes
    lines += [f'library ("{name}") {{',
              "  delay_model : table_lookup;"]
    lines += [f"  {unit.liberty()}" for unit in header.units.values()]
    lines += [f"  {attribute} : {number(value)};" for attribute, value in header.thresholds.items()]
    lines += [f"  slew_derate_from_library : {number(header.slew_derate)};",
              "  nom_process : 1;",
              f"  nom_temperature : {number(corner['temp'])};",
              f"  nom_voltage : {number(corner['vdd'])};",
              f'  operating_conditions ("{corner_name}") {{',
              "    process : 1;",
              f"    voltage : {number(corner['vdd'])};",
              f"    temperature : {number(corner['temp'])};",
              "  }",
              f'  default_operating_conditions : "{corner_name}";']
    for supply, value in (("VPWR", corner["vdd"]), ("VGND", 0.0), ("VPB", corner["vpb"]), ("VNB", corner["vnb"])):
        lines.append(f"  voltage_map ({supply}, {number(value)});")

    # write one template per grid shape
    shapes = sorted({(len(data["index"]["slew_s"]), len(data["index"]["load_f"])) for data in cells})
    ocv_shapes = sorted({(len(ocv.ocv_indices(len(data["index"]["slew_s"]))),
                          len(ocv.ocv_indices(len(data["index"]["load_f"]))))
                         for data in cells if kit.full_name(data["cell"]) in sampled})
    for kind, group, variable_1, kind_shapes in (
            ("delay", "lu_table_template", "input_net_transition", sorted(set(shapes) | set(ocv_shapes))),
            ("energy", "power_lut_template", "input_transition_time", shapes)):
        for rows, columns in kind_shapes:
            lines += [f'  {group} ("{template_name(kind, rows, columns)}") {{',
                      f"    variable_1 : {variable_1};",
                      "    variable_2 : total_output_net_capacitance;",
                      f'    index_1 ("{", ".join(str(i + 1) for i in range(rows))}");',
                      f'    index_2 ("{", ".join(str(i + 1) for i in range(columns))}");',
                      "  }"]

    for data in cells:
        lines += cell_lines(data, header, form, sampled.get(kit.full_name(data["cell"])))
    lines.append("}")
    return "\n".join(lines) + "\n"


def write(corner_name, json_paths, out_path, header_path=None, sources=None, montecarlo=None):
    """Write one corner's library holding every given cell, and its moments library where sampled.

    sources, where given, are the record paths that the library names in place of
    json_paths, for records read from a staging folder before they are moved there.
    montecarlo maps a json path to its cell's Monte Carlo record. With any, out_path
    gets early and late ocv_sigma and the .moments.lib beside it the moments, both
    from the same samples; without, a moments library left from an earlier run goes.
    """
    json_paths = [Path(path) for path in json_paths]
    if not json_paths:
        raise WriteError(f"{corner_name}: no characterisation files")
    header_path = Path(header_path) if header_path is not None else kit.liberty(kit_header.REFERENCE_CORNER)
    header = kit_header.read_header(header_path)
    cells = [load_cell(path) for path in json_paths]

    # read each cell's samples against its own nominal record
    sampled = {}
    for path, data in zip(json_paths, cells):
        found = (montecarlo or {}).get(path)
        if found is not None:
            # OpenSTA times a when group of a tied side state with zero sigma and no warning
            conditional = sorted({arc["related_pin"] for arc in data["arcs"] if arc.get("when")})
            if conditional:
                raise WriteError(f"{path.name}: the when groups from {', '.join(conditional)} would carry no "
                                 "ocv tables, and OpenSTA takes such a group with zero sigma")
            try:
                sampled[kit.full_name(data["cell"])] = ocv.load(found, data)
            except ocv.OcvError as error:
                raise WriteError(str(error)) from None
    if sources is not None:
        if len(sources) != len(cells):
            raise WriteError(f"{corner_name}: {len(sources)} source names for {len(cells)} records")
        for data, source in zip(cells, sources):
            data["_source"] = Path(source)

    # make every text before any file is touched
    out_path = Path(out_path)
    moments_path = moments_library(out_path)
    name = library_name(out_path, corner_name)
    texts = [(out_path, library_text(corner_name, cells, header, header_path, ocv.SIGMA, sampled, name))]
    if sampled:
        texts.append((moments_path, library_text(corner_name, cells, header, header_path, ocv.MOMENTS,
                                                 sampled, name)))
    out_path.parent.mkdir(parents=True, exist_ok=True)

    # rename over the old libraries only once every text is on disk
    temporaries = []
    for path, text in texts:
        temporary = path.with_name(path.name + ".part")
        temporary.write_text(text)
        temporaries.append((temporary, path))
    for temporary, path in temporaries:
        os.replace(temporary, path)
    if not sampled:
        moments_path.unlink(missing_ok=True)
    return out_path


def moments_library(path):
    """The moments library beside a corner's library."""
    path = Path(path)
    if not path.name.endswith(".lib") or path.name.endswith(ocv.SUFFIXES[ocv.MOMENTS]):
        raise WriteError(f"{path}: a corner's library must end in .lib, and not in {ocv.SUFFIXES[ocv.MOMENTS]}")
    return path.with_name(path.name[:-len(".lib")] + ocv.SUFFIXES[ocv.MOMENTS])

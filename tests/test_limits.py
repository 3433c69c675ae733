"""Index range and drive limit tests"""

import copy
import itertools

import pytest

from warmvt.checks import limits

SLEWS = [0.0100, 0.1000, 1.0000]
LOADS = [0.0010, 0.0100, 0.1000]
KINDS = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_power", "fall_power")

# start, row step and column steps of each kind's tables
SHAPES = {
    "cell_rise": (0.0610, 0.0530, (0.0, 0.0710, 0.8030)),
    "cell_fall": (0.0730, 0.0570, (0.0, 0.0670, 0.7090)),
    "rise_transition": (0.0410, 0.0610, (0.0, 0.0810, 0.9010)),
    "fall_transition": (0.0470, 0.0670, (0.0, 0.0770, 0.8510)),
    "rise_power": (0.0031, 0.0004, (0.0, 0.0011, 0.0190)),
    "fall_power": (0.0027, 0.0003, (0.0, 0.0017, 0.0170)),
}

# max_capacitance lies halfway between the last two loads, so the check reads the mean of the
# last two columns, 0.7350 in the worst row and less in the others
WORST_FIRST = [[0.0520, 0.1630, 1.3070], [0.0680, 0.1790, 1.2130], [0.2010, 0.2970, 1.0750]]
WORST_LAST = [[0.0520, 0.1630, 1.0750], [0.0680, 0.1790, 1.2130], [0.2010, 0.2970, 1.1730]]
WORST = 0.7350


def grid(kind, serial):
    """A kind's table, each value raised by its own multiple of 1e-7 to keep every value apart."""
    start, row_step, column_steps = SHAPES[kind]
    return [[round(start + row_step * i + step + 1e-7 * next(serial), 7) for step in column_steps]
            for i in range(3)]


def cells():
    """Two cells whose table values all differ, inside every limit."""
    result = []
    serial = itertools.count()
    for name, output, function, capacitances, smallest in (
            ("test_buf", "X", "A", (0.0021, 0.0022, 0.0020), 0.0350),
            ("test_inv", "Y", "!A", (0.0041, 0.0043, 0.0042), 0.0370)):
        tables = {kind: grid(kind, serial) for kind in KINDS}
        tables["fall_transition"][0][0] = smallest
        result.append({"name": name, "output": output, "function": function,
                       "capacitances": capacitances, "max_transition": 0.9000, "max_capacitance": 0.0550,
                       "slews": list(SLEWS), "loads": list(LOADS), "tables": tables})
    return result


def quoted(values):
    return '"' + ", ".join(str(value) for value in values) + '"'


def table_text(kind, template, cell):
    rows = ", \\\n          ".join(quoted(row) for row in cell["tables"][kind])
    return (f"        {kind} ({template}) {{\n"
            f"          index_1 ({quoted(cell['slews'])});\n"
            f"          index_2 ({quoted(cell['loads'])});\n"
            f"          values ({rows});\n"
            f"        }}\n")


def library_text(cells):
    text = ('library (limits_case) {\n  time_unit : "1ns";\n  capacitive_load_unit (1, pf);\n'
            "  lu_table_template (delay_3x3) {\n    variable_1 : input_net_transition;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            '    index_1 ("1, 2, 3");\n    index_2 ("1, 2, 3");\n  }\n'
            "  power_lut_template (energy_3x3) {\n    variable_1 : input_transition_time;\n"
            "    variable_2 : total_output_net_capacitance;\n"
            '    index_1 ("1, 2, 3");\n    index_2 ("1, 2, 3");\n  }\n')
    for cell in cells:
        text += f"  cell ({cell['name']}) {{\n    area : 3.75;\n    pin (A) {{\n      direction : input;\n"
        if cell["capacitances"] is not None:
            total, rise, fall = cell["capacitances"]
            text += (f"      capacitance : {total};\n      rise_capacitance : {rise};\n"
                     f"      fall_capacitance : {fall};\n")
        text += (f"    }}\n    pin ({cell['output']}) {{\n      direction : output;\n"
                 f'      function : "{cell["function"]}";\n')
        for name in ("max_transition", "max_capacitance"):
            if cell.get(name) is not None:
                text += f"      {name} : {cell[name]};\n"
        text += ('      timing () {\n        related_pin : "A";\n'
                 "        timing_sense : positive_unate;\n        timing_type : combinational;\n")
        text += "".join(table_text(kind, "delay_3x3", cell) for kind in KINDS[:4] if kind in cell["tables"])
        text += '      }\n      internal_power () {\n        related_pin : "A";\n'
        text += "".join(table_text(kind, "energy_3x3", cell) for kind in KINDS[4:])
        text += "      }\n    }\n  }\n"
    return text + "}\n"


def write(tmp_path, cells, name="case.lib"):
    values = [value for cell in cells for table in cell["tables"].values() for row in table for value in row]
    assert len(set(values)) == len(values), "table values repeat"
    path = tmp_path / name
    path.write_text(library_text(cells))
    return path


def run(path):
    messages = limits.problems(path)
    print(f"{path.name}: {len(messages)} problems")
    for message in messages:
        print(f"  {message}")
    return messages


# whole libraries

def test_pass(tmp_path, capsys):
    path = write(tmp_path, cells())
    assert run(path) == []
    assert limits.main([str(path)]) == 0
    line = capsys.readouterr().out.strip().splitlines()[-1]
    print(line)
    assert line.startswith(f"limits: {path}: first slew 0.01 against smallest transition 0.035 "
                           "(test_buf, fall_transition), first load 0.001 against smallest input "
                           "capacitance 0.002 (test_buf, A fall_capacitance)")
    assert line.endswith(", ok")


def test_failure_line(tmp_path, capsys):
    library = cells()
    library[1]["max_transition"] = 0.5
    path = write(tmp_path, library)
    assert limits.main([str(path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert output.splitlines()[0].endswith(", FAIL")
    assert "test_inv pin Y" in output.splitlines()[1]


# first slew against half the smallest transition

@pytest.mark.parametrize("smallest_in", [0, 1])
@pytest.mark.parametrize("first_slew, fails", [(0.0151, True), (0.0149, False)])
def test_first_slew(tmp_path, smallest_in, first_slew, fails):
    library = cells()
    library[smallest_in]["tables"]["fall_transition"][0][0] = 0.0300
    other = library[1 - smallest_in]
    other["slews"][0] = first_slew
    print(f"smallest transition 0.03 in {library[smallest_in]['name']}, first slew {first_slew} "
          f"in {other['name']}")
    messages = run(write(tmp_path, library))
    assert bool(messages) is fails
    if fails:
        assert len(messages) == len(KINDS)
        for message in messages:
            assert f"{other['name']} pin {other['output']}" in message
            assert "first slew 0.0151 is above 0.015, half the smallest transition 0.03" in message
            assert f"({library[smallest_in]['name']}, fall_transition)" in message


# first load against the smallest input capacitance

@pytest.mark.parametrize("smallest_in, capacitances, name", [
    (0, (0.0016, 0.0017, 0.0015), "fall_capacitance"),
    (1, (0.0016, 0.0015, 0.0017), "rise_capacitance")])
@pytest.mark.parametrize("first_load, fails", [(0.0015, True), (0.00149, False)])
def test_first_load(tmp_path, smallest_in, capacitances, name, first_load, fails):
    library = cells()
    library[smallest_in]["capacitances"] = capacitances
    other = library[1 - smallest_in]
    other["loads"][0] = first_load
    print(f"smallest capacitance 0.0015 in {library[smallest_in]['name']}, first load {first_load} "
          f"in {other['name']}")
    messages = run(write(tmp_path, library))
    assert bool(messages) is fails
    if fails:
        assert len(messages) == len(KINDS)
        for message in messages:
            assert f"{other['name']} pin {other['output']}" in message
            assert "first load 0.0015 is not below the smallest input capacitance 0.0015" in message
            assert f"({library[smallest_in]['name']}, A {name})" in message


# transition at max_capacitance against max_transition

@pytest.mark.parametrize("index", [0, 1])
@pytest.mark.parametrize("kind", ["rise_transition", "fall_transition"])
@pytest.mark.parametrize("rows, slew", [(WORST_FIRST, 0.01), (WORST_LAST, 1.0)])
@pytest.mark.parametrize("max_transition, fails", [(0.7349, True), (0.7351, False)])
def test_drive_limit(tmp_path, index, kind, rows, slew, max_transition, fails):
    library = cells()
    cell = library[index]
    cell["tables"][kind] = copy.deepcopy(rows)
    cell["max_transition"] = max_transition
    print(f"{cell['name']} {kind}: worst {WORST} at slew {slew}, max_transition {max_transition}")
    messages = run(write(tmp_path, library))
    assert bool(messages) is fails
    if fails:
        assert len(messages) == 1
        assert f"test_{'buf' if index == 0 else 'inv'} pin {cell['output']} timing from A" in messages[0]
        assert (f"{kind}: {WORST:.7g} at slew {slew:.7g} and max_capacitance 0.055 exceeds "
                f"max_transition {max_transition:.7g} (1 of 3 slews)") in messages[0]


@pytest.mark.parametrize("name", ["max_capacitance", "max_transition"])
def test_missing_limit(tmp_path, name):
    library = cells()
    library[1][name] = None
    messages = run(write(tmp_path, library))
    assert messages == [f"{tmp_path / 'case.lib'}: test_inv pin Y: no {name}"]


# inputs the check cannot read

def test_missing_library(tmp_path, capsys):
    path = tmp_path / "nokit.lib"
    with pytest.raises(limits.LimitsError, match="nokit.lib: no such file"):
        limits.problems(path)
    assert limits.main([str(path)]) == 1
    output = capsys.readouterr().out
    print(output)
    assert output == f"limits: {path}: FAIL, no such file\n"


@pytest.mark.parametrize("old, new, reason", [
    ("  cell (test_inv) {", "  cell (test_inv) {{", "expected an attribute or group name"),
    ("max_transition : 0.9;", "max_transition : fast;", "max_transition: 'fast' is not a number"),
    ('index_1 ("0.01, 0.1, 1.0");', 'index_1 ("0.01, 1.0, 0.1");', "index_1: not strictly increasing"),
    ("variable_2 : total_output_net_capacitance;", "variable_2 : input_net_transition;",
     "not a slew and a load"),
])
def test_garbled_library(tmp_path, capsys, old, new, reason):
    path = write(tmp_path, cells())
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    print(f"{old.strip()} -> {new.strip()}")
    with pytest.raises(limits.LimitsError, match=str(path)) as error:
        limits.problems(path)
    assert reason in str(error.value)
    assert limits.main([str(path)]) == 1
    lines = [line for line in capsys.readouterr().out.splitlines() if line.startswith("limits:")]
    print(lines)
    assert len(lines) == 1
    assert lines[0].startswith(f"limits: {path}: FAIL, ") and reason in lines[0]


def test_pin_without_capacitance(tmp_path):
    library = cells()
    library[0]["capacitances"] = None
    messages = run(write(tmp_path, library))
    assert messages == [f"{tmp_path / 'case.lib'}: test_buf pin A: no capacitance"]


def test_library_without_input_capacitance(tmp_path):
    path = write(tmp_path, cells())
    path.write_text(path.read_text().replace("direction : input;", "direction : output;"))
    print("every pin an output")
    with pytest.raises(limits.LimitsError, match=f"{path}: no input pin capacitance"):
        limits.problems(path)


def test_library_without_transition(tmp_path):
    library = cells()
    for cell in library:
        del cell["tables"]["rise_transition"], cell["tables"]["fall_transition"]
    path = write(tmp_path, library)
    print("no transition tables")
    with pytest.raises(limits.LimitsError, match=f"{path}: no rise_transition or fall_transition table"):
        limits.problems(path)


def test_delay_without_transition(tmp_path):
    library = cells()
    del library[0]["tables"]["fall_transition"]
    messages = run(write(tmp_path, library))
    assert len(messages) == 1
    assert "test_buf pin X timing from A line" in messages[0]
    assert messages[0].endswith("cell_fall without fall_transition, so its transition at max_capacitance "
                                "is unknown")


# three-state arcs

def three_state(tmp_path, library, enable=None, disable_transition='values ("0");', disable_slews=None):
    """The library with a TE_B pin and its enable and disable arcs added to test_buf.

    The enable arc's tables are test_buf's own, each value raised by 0.0003, unless
    enable replaces some of them. The disable arc has delays alone, with the given
    text as the body of its scalar transitions.
    """
    buffer = library[0]
    tables = {kind: [[round(value + 0.0003, 7) for value in row] for row in buffer["tables"][kind]]
              for kind in KINDS[:4]}
    tables.update(enable or {})
    disable = {"slews": disable_slews or buffer["slews"], "loads": buffer["loads"],
               "tables": {kind: [[round(value + 0.0006, 7) for value in row] for row in buffer["tables"][kind]]
                          for kind in KINDS[:2]}}
    groups = ('      timing () {\n        related_pin : "TE_B";\n        timing_sense : negative_unate;\n'
              "        timing_type : three_state_enable;\n"
              + "".join(table_text(kind, "delay_3x3", {**buffer, "tables": tables}) for kind in KINDS[:4])
              + '      }\n      timing () {\n        related_pin : "TE_B";\n'
              "        timing_sense : positive_unate;\n        timing_type : three_state_disable;\n"
              + "".join(table_text(kind, "delay_3x3", disable) for kind in KINDS[:2])
              + "".join(f"        {kind} (scalar) {{\n          {disable_transition}\n        }}\n"
                        for kind in KINDS[2:4])
              + "      }\n")
    path = write(tmp_path, library)
    text = path.read_text()
    head = text.index("  cell (test_buf) {")
    output = text.index("    pin (X) {", head)
    timing = text.index("      timing () {", output)
    text = (text[:output] + "    pin (TE_B) {\n      direction : input;\n      capacitance : 0.0061;\n    }\n"
            + text[output:timing].replace('function : "A";', 'function : "A";\n      three_state : "TE_B";')
            + groups + text[timing:])
    path.write_text(text)
    return path


def test_three_state_library_passes(tmp_path):
    path = three_state(tmp_path, cells())
    figures, messages = limits.survey(path)
    print(f"smallest transition {figures.smallest_transition}, {len(messages)} problems")
    assert messages == []
    assert figures.smallest_transition == limits.Extreme(0.035, "test_buf, fall_transition")


@pytest.mark.parametrize("enable_least, first_slew, fails", [
    (0.0300, 0.0151, True), (0.0300, 0.0149, False), (0.0400, 0.0151, False)])
def test_enable_transition_sets_first_slew(tmp_path, enable_least, first_slew, fails):
    library = cells()
    library[1]["slews"][0] = first_slew
    enable = {"fall_transition": [[enable_least, 0.1107, 0.9007], [0.1007, 0.1777, 0.9677], [0.1677, 0.2447, 1.0347]]}
    path = three_state(tmp_path, library, enable=enable)
    figures, messages = limits.survey(path)
    print(f"enable arc's least {enable_least}, first slew {first_slew}: smallest transition "
          f"{figures.smallest_transition}, {len(messages)} problems")
    assert figures.smallest_transition.value == min(enable_least, 0.035)
    assert bool(messages) is fails
    if fails:
        assert len(messages) == len(KINDS)
        assert all("test_inv pin Y" in message and "half the smallest transition 0.03" in message
                   for message in messages)


def test_disable_delay_index_is_held_to_the_rules(tmp_path):
    library = cells()
    path = three_state(tmp_path, library, disable_slews=[0.0176, 0.1, 1.0])
    messages = run(path)
    assert len(messages) == 2
    for message, kind in zip(messages, KINDS[:2]):
        assert f"test_buf pin X timing from TE_B line" in message and kind in message
        assert "first slew 0.0176 is above 0.0175, half the smallest transition 0.035" in message


@pytest.mark.parametrize("max_transition, fails", [(0.9009, True), (0.9011, False)])
def test_enable_transition_at_max_capacitance(tmp_path, max_transition, fails):
    library = cells()
    library[0]["max_transition"] = max_transition
    rows = copy.deepcopy(WORST_FIRST)
    rows[0][1], rows[0][2] = 0.2010, 1.6010
    path = three_state(tmp_path, library, enable={"rise_transition": rows})
    messages = run(path)
    print(f"enable rise_transition 0.901 at max_capacitance, max_transition {max_transition}")
    assert bool(messages) is fails
    if fails:
        assert len(messages) == 1
        assert "test_buf pin X timing from TE_B line" in messages[0]
        assert "rise_transition: 0.901 at slew 0.01 and max_capacitance 0.055" in messages[0]


@pytest.mark.parametrize("body", ['values ("0.001");', 'index_1 ("0.01");\n          values ("0");'])
def test_disable_transition_other_than_zero_fails(tmp_path, body):
    path = three_state(tmp_path, cells(), disable_transition=body)
    with pytest.raises(limits.LimitsError) as error:
        limits.problems(path)
    print(error.value)
    assert "test_buf pin X timing from TE_B line" in str(error.value)
    assert str(error.value).endswith("rise_transition: a three_state_disable transition must be the scalar 0")
    assert limits.main([str(path)]) == 1

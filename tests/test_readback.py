"""Liberty read-back tests"""

import json
import re
import shutil
from decimal import Decimal
from pathlib import Path

import pytest

from warmvt import kit, pending
from warmvt.cells import nominal
from warmvt.checks import readback
from warmvt.liberty import header, write

CASES = Path(__file__).parent / "cases"
RECORDS = CASES / "records"
NEARVT = CASES / "liberty" / "nearvt"

SOURCES = {corner: RECORDS / corner for corner in ("coldstart", "hotidle", "tt_025C_1v80")}
TARGETS = {"leakage": ("tt_025C_1v80", "clkinv_8"), "rise power": ("tt_025C_1v80", "buf_1"),
           "power swap": ("hotidle", "clkinv_8"), "index value": ("coldstart", "buf_1")}


def build(folder, corner, cells=None, source=None):
    """Copy a corner's records into folder and write its library from them."""
    source = source or SOURCES[corner]
    records = folder / "records" / corner
    records.mkdir(parents=True)
    for path in sorted(source.glob("*.json")):
        shutil.copy(path, records / path.name)
    chosen = [path for path in sorted(records.glob("*.json"))
              if cells is None or path.stem in map(kit.full_name, cells)]
    library = write.write(corner, chosen, folder / "lib" / f"{corner}.lib")
    print(f"wrote {library.name} from {len(chosen)} records of {source.name}")
    return library, records


def record(records, cell):
    return json.loads((records / f"{kit.full_name(cell)}.json").read_text())


def text(value):
    return format(value, ".7g")


def group_span(block, pattern):
    """Start and end of the first group whose head matches pattern."""
    start = re.search(pattern, block).start()
    depth = 0
    for position in range(block.index("{", start), len(block)):
        depth += {"{": 1, "}": -1}.get(block[position], 0)
        if depth == 0:
            return start, position + 1
    raise AssertionError(f"group {pattern} is never closed")


def edit_group(block, pattern, change):
    start, end = group_span(block, pattern)
    return block[:start] + change(block[start:end]) + block[end:]


def edit_cell(library, cell, change):
    content = library.read_text()
    start, end = group_span(content, rf'cell \("{kit.full_name(cell)}"\)')
    library.write_text(content[:start] + change(content[start:end]) + content[end:])


def scale_values(group, factor):
    head, values = group.split("values (", 1)
    scaled = re.sub(r'"([^"]*)"', lambda found: '"' + ", ".join(
        text(float(item) * factor) for item in found.group(1).split(",")) + '"', values)
    return head + "values (" + scaled


def scale_leakage(block, factor):
    return re.sub(r'(leakage_power \(\) \{\s*when : "[^"]*";\s*value : )([^;]+);',
                  lambda found: found.group(1) + text(float(found.group(2)) * factor) + ";", block)


def swap_power(block):
    return block.replace("rise_power (", "\0").replace("fall_power (", "rise_power (").replace("\0", "fall_power (")


def raise_third_load(group):
    def change(found):
        items = [item.strip() for item in found.group(1).split(",")]
        items[2] = text(float(items[2]) * 1.2)
        return f'index_2 ("{", ".join(items)}")'
    return re.sub(r'index_2 \("([^"]*)"\)', change, group, count=1)


def set_attribute(block, name, value):
    return re.sub(rf"(\b{name} : )[^;]+;", lambda found: f"{found.group(1)}{value};", block, count=1)


def attribute(block, name):
    return re.search(rf"\b{name} : ([^;]+);", block).group(1)


def nudged(value, step):
    """The number one unit of the seventh significant digit away."""
    value = Decimal(value)
    return str(value + step * Decimal(1).scaleb(value.adjusted() - 6))


def check(library, records):
    messages = readback.differences(library, records)
    print(f"{library.name}: {len(messages)} differences")
    for message in messages[:5]:
        print(f"  {message}")
    return messages


# libraries as written

@pytest.mark.parametrize("corner", sorted(SOURCES))
def test_written_library_matches_records(tmp_path, corner):
    library, records = build(tmp_path, corner)
    assert check(library, records) == []


def test_default_records_are_the_record_folder(tmp_path, monkeypatch):
    corner = TARGETS["leakage"][0]
    library, records = build(tmp_path / "build", corner)
    monkeypatch.setattr(nominal, "CHAR", tmp_path / "char")
    folder = nominal.record_folder(library)
    shutil.copytree(records, folder)
    print(f"records in {folder.relative_to(tmp_path)}")
    assert readback.differences(library) == []

    # a Monte Carlo record beside a cell's record is read as its samples, not as a nominal record
    (folder / f"{kit.full_name(TARGETS['leakage'][1])}.mc.json").write_text('{"format": "warmvt monte carlo 1"}')
    messages = readback.differences(library)
    print(f"with a garbled Monte Carlo record: {messages}")
    assert len(messages) == 1 and ".mc.json" in messages[0] and "is not" in messages[0]
    (folder / f"{kit.full_name(TARGETS['leakage'][1])}.mc.json").unlink()
    (folder / f"{kit.full_name(TARGETS['leakage'][1])}.json").unlink()
    assert any("no record" in message for message in readback.differences(library))


# other edits of the library

def test_changed_max_capacitance_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: set_attribute(block, "max_capacitance",
                                                         text(float(attribute(block, "max_capacitance")) * 1.1)))
    messages = check(library, records)
    assert len(messages) == 1
    assert ": pin Y: max_capacitance: library " in messages[0]


@pytest.mark.parametrize("step", (1, -1))
def test_last_printed_digit_fails(tmp_path, step):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: set_attribute(block, "max_transition",
                                                         nudged(attribute(block, "max_transition"), step)))
    messages = check(library, records)
    assert len(messages) == 1
    assert ": pin Y: max_transition: library " in messages[0]


def test_same_number_written_otherwise_passes(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: set_attribute(block, "max_transition",
                                                         f"{Decimal(attribute(block, 'max_transition')):E}"))
    print(attribute(library.read_text(), "max_transition"))
    assert check(library, records) == []


@pytest.mark.parametrize("share, passes", ((0.4, True), (-0.4, True), (0.6, False), (-0.6, False)))
def test_record_within_printed_precision(tmp_path, share, passes):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    path = records / f"{kit.full_name(cell)}.json"
    data = json.loads(path.read_text())
    capacitance = header.read_header().capacitance
    shown = write.number(data["max_capacitance_f"] / capacitance)
    unit = Decimal(1).scaleb(Decimal(shown).adjusted() - 6)
    data["max_capacitance_f"] = (float(shown) + share * float(unit)) * capacitance
    path.write_text(json.dumps(data))
    print(f"printed {shown}, record moved by {share} of a unit in the last digit")
    assert (check(library, records) == []) == passes


def test_dropped_timing_group_fails(tmp_path):
    corner, cell = TARGETS["index value"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: edit_group(block, r"timing \(\)", lambda group: ""))
    messages = check(library, records)
    arc = record(records, cell)["arcs"][0]
    assert len(messages) == 1
    assert messages[0].endswith(f"timing {arc['related_pin']} {arc['timing_type']}: in the record, not in the library")


def test_changed_timing_sense_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: set_attribute(block, "timing_sense", "positive_unate"))
    messages = check(library, records)
    assert messages == [f"{library}: {kit.full_name(cell)}: pin Y: timing A combinational: timing_sense: "
                        "library 'positive_unate', record 'negative_unate'"]


def test_leakage_states_in_either_order_pass(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)

    def reverse(block):
        states = re.findall(r"    leakage_power \(\) \{.*?\n    \}\n", block, re.S)
        joined = "".join(states)
        assert len(states) > 1 and joined in block
        return block.replace(joined, "".join(reversed(states)))

    edit_cell(library, cell, reverse)
    assert check(library, records) == []


@pytest.mark.parametrize("pick", (max, min))
def test_leakage_not_the_mean_fails(tmp_path, pick):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)

    def replace(block):
        states = [float(value) for value in re.findall(r"leakage_power \(\) \{[^}]*value : ([^;]+);", block)]
        assert len(set(states)) > 1
        return set_attribute(block, "cell_leakage_power", text(pick(states)))

    edit_cell(library, cell, replace)
    messages = check(library, records)
    assert len(messages) == 1
    assert f"{kit.full_name(cell)}: cell_leakage_power: library " in messages[0]


def test_dropped_leakage_state_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: edit_group(block, r"leakage_power \(\)", lambda group: ""))
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].endswith("in the record, not in the library")


@pytest.mark.parametrize("name, value", (("nom_voltage", "9"), ("nom_temperature", "-41")))
def test_changed_corner_fails(tmp_path, name, value):
    library, records = build(tmp_path, TARGETS["leakage"][0])
    library.write_text(set_attribute(library.read_text(), name, value))
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].startswith(f"{library}: {name}: library {float(value)!r}, record ")


def test_changed_voltage_map_fails(tmp_path):
    library, records = build(tmp_path, TARGETS["leakage"][0])
    library.write_text(re.sub(r"voltage_map \(VNB, [^)]*\)", "voltage_map (VNB, 0.05)", library.read_text()))
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].startswith(f"{library}: voltage_map VNB: library 0.05, record ")


def test_dropped_three_state_fails(tmp_path):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    edit_cell(library, "ebufn_4", lambda block: block.replace('      three_state : "TE_B";\n', "", 1))
    messages = check(library, records)
    assert messages == [f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: three_state: in the record, not in the library"]


def test_changed_when_fails(tmp_path):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    edit_cell(library, "nand3_2", lambda block: block.replace('when : "B&C";', 'when : "B&!C";', 1))
    messages = check(library, records)
    where = f"{library}: sky130_fd_sc_hd__nand3_2: pin Y: timing A combinational when"
    assert messages == [f'{where} "B&C": in the record, not in the library',
                        f'{where} "B&!C": in the library, not in the record']


# three-state arcs

def three_state_group(timing_type):
    return rf'related_pin : "TE_B";\s*timing_sense : \w+;\s*timing_type : {timing_type};'


def timing_group(block, timing_type):
    """The ebufn_4 timing group of one three-state type, as a pattern for edit_group."""
    head = re.search(three_state_group(timing_type), block).start()
    return re.escape(block[block.rindex("timing () {", 0, head):head])


def change_table(timing_type, kind, change):
    """Apply change to one table of one three-state timing group of ebufn_4."""
    def edit(block):
        start, end = group_span(block, timing_group(block, timing_type) + three_state_group(timing_type))
        group = block[start:end]
        table_start, table_end = group_span(group, rf"{kind} \(")
        edited = change(group[table_start:table_end])
        assert edited != group[table_start:table_end]
        return block[:start] + group[:table_start] + edited + group[table_end:] + block[end:]
    return edit


def test_three_state_library_matches_records(tmp_path, capsys):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    assert check(library, records) == []
    capsys.readouterr()
    notes = []
    readback.check(library, records, notes)
    print(notes)
    assert notes == [f"sky130_fd_sc_hd__ebufn_4 pin Z timing TE_B three_state_disable {edge}_transition"
                     for edge in ("rise", "fall")]


@pytest.mark.parametrize("timing_type, kind", [
    ("three_state_enable", "cell_rise"), ("three_state_enable", "fall_transition"),
    ("three_state_disable", "cell_fall"),
])
def test_changed_three_state_entry_fails(tmp_path, timing_type, kind):
    library, records = build(tmp_path, "nearvt", source=NEARVT)

    def nudge_second(table):
        items = re.search(r'values \("([^"]*)"', table).group(1).split(", ")
        items[1] = nudged(items[1], 1)
        return re.sub(r'values \("[^"]*"', 'values ("' + ", ".join(items) + '"', table, count=1)

    edit_cell(library, "ebufn_4", change_table(timing_type, kind, nudge_second))
    messages = check(library, records)
    where = f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: timing TE_B {timing_type}: {kind} values[0][1]"
    assert len(messages) == 1
    assert messages[0].startswith(f"{where}: library ")


@pytest.mark.parametrize("edge", ("rise", "fall"))
def test_changed_disable_transition_fails(tmp_path, edge):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    edit_cell(library, "ebufn_4", change_table("three_state_disable", f"{edge}_transition",
                                               lambda table: table.replace('values ("0")', 'values ("0.001")')))
    messages = check(library, records)
    assert messages == [f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: timing TE_B three_state_disable: "
                        f"{edge}_transition values: library 0.001, record 0.0"]


def test_dropped_disable_transition_fails(tmp_path):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    edit_cell(library, "ebufn_4", change_table("three_state_disable", "fall_transition", lambda table: " "))
    messages = check(library, records)
    assert messages == [f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: timing TE_B three_state_disable: "
                        "fall_transition: in the record, not in the library"]


def test_disable_transition_with_an_index_fails(tmp_path):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    edit_cell(library, "ebufn_4", change_table(
        "three_state_disable", "rise_transition",
        lambda table: table.replace('("scalar") {', '("scalar") {\n          index_1 ("1");', 1)))
    messages = check(library, records)
    where = f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: timing TE_B three_state_disable: rise_transition"
    assert messages == [f"{where} index_1: in the library, not in the record",
                        f"{where} values: library shape (1,), record ()"]


# edits of the records

def test_output_capacitance_missing_from_record_fails(tmp_path):
    library, records = build(tmp_path, "nearvt", source=NEARVT)
    path = records / "sky130_fd_sc_hd__ebufn_4.json"
    data = json.loads(path.read_text())
    del data["pins"]["Z"]
    path.write_text(json.dumps(data))
    messages = check(library, records)
    assert messages == [f"{library}: sky130_fd_sc_hd__ebufn_4: pin Z: {name}: in the library, not in the record"
                        for name in ("capacitance", "rise_capacitance", "fall_capacitance")]


def test_table_missing_from_record_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    path = records / f"{kit.full_name(cell)}.json"
    data = json.loads(path.read_text())
    del data["arcs"][0]["rise_energy_j"]
    path.write_text(json.dumps(data))
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].endswith(": pin Y: internal_power A: rise_power: in the library, not in the record")


def test_missing_record_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    (records / f"{kit.full_name(cell)}.json").unlink()
    messages = check(library, records)
    assert messages == [f"{library}: {kit.full_name(cell)}: no record in {records}"]


def test_record_without_cell_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner, cells=[cell])
    extra = [path for path in sorted(records.glob("*.json")) if path.stem != kit.full_name(cell)]
    messages = check(library, records)
    assert extra
    assert messages == [f"{library}: {path.stem}: recorded in {path}, not in the library" for path in extra]


def test_garbled_record_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    path = records / f"{kit.full_name(cell)}.json"
    path.write_text(path.read_text()[:200])
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].startswith(f"{path}: ")


def test_record_missing_a_field_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    path = records / f"{kit.full_name(cell)}.json"
    data = json.loads(path.read_text())
    del data["leakage"]
    path.write_text(json.dumps(data))
    assert check(library, records) == [f"{path}: no leakage"]


def test_missing_record_folder_fails(tmp_path):
    library, records = build(tmp_path, TARGETS["leakage"][0])
    shutil.rmtree(records)
    assert check(library, records) == [f"{records}: no such folder of records"]


# broken libraries

def test_garbled_library_fails(tmp_path):
    library, records = build(tmp_path, TARGETS["leakage"][0])
    content = library.read_text()
    library.write_text(content[:len(content) // 2])
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].startswith(f"{library}:")


def test_garbled_library_number_fails(tmp_path):
    corner, cell = TARGETS["leakage"]
    library, records = build(tmp_path, corner)
    edit_cell(library, cell, lambda block: edit_group(block, r"cell_rise \(", lambda group: re.sub(
        r'values \("[^,"]+', 'values ("1.2.3', group)))
    messages = check(library, records)
    assert len(messages) == 1
    assert messages[0].startswith(f"{library}: ") and "'1.2.3' is not a number" in messages[0]


def test_missing_library_fails(tmp_path):
    library, records = build(tmp_path, TARGETS["leakage"][0])
    library.unlink()
    assert check(library, records) == [f"{library}: no such file"]


# command line

def test_main_reports_each_library(tmp_path, monkeypatch, capsys):
    corner, cell = TARGETS["leakage"]
    good, records = build(tmp_path / "good", corner)
    bad, _ = build(tmp_path / "bad", corner)
    edit_cell(bad, cell, lambda block: scale_leakage(block, 1.3))
    monkeypatch.setattr(nominal, "CHAR", tmp_path / "char")
    shutil.copytree(records, nominal.record_folder(good))
    shutil.copytree(records, nominal.record_folder(bad))
    missing = tmp_path / "lib" / "nokit.lib"
    capsys.readouterr()
    assert readback.main([str(good)]) == 0
    assert readback.main([str(good), str(bad), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines[:6]))
    cells = len(list(records.glob("*.json")))
    assert lines[0] == f"readback: {good}: {cells} cells, ok"
    assert lines[1] == lines[0]
    assert f"readback: {bad}: {cells} cells, FAIL" in lines
    assert f"readback: {missing}: FAIL" in lines
    assert f"  {missing}: no such file" in lines


def test_main_takes_pending_libraries(tmp_path, monkeypatch, capsys):
    corner = TARGETS["leakage"][0]
    library, records = build(tmp_path, corner)
    monkeypatch.setattr(nominal, "CHAR", tmp_path / "char")
    shutil.copytree(records, nominal.record_folder(library))
    monkeypatch.setattr(pending, "libraries", lambda: [library])
    capsys.readouterr()
    assert readback.main([]) == 0

    def refuse():
        raise pending.PendingError("build/lib/ci/nokit.lib: missing, and it is not on the list")

    monkeypatch.setattr(pending, "libraries", refuse)
    assert readback.main([]) == 1
    lines = capsys.readouterr().out.splitlines()
    print("\n".join(lines))
    assert lines == [f"readback: {library}: {len(list(records.glob('*.json')))} cells, ok",
                     "readback: build/lib/ci/nokit.lib: missing, and it is not on the list"]

"""Liberty reader tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from warmvt import kit
from warmvt.cells import function
from warmvt.liberty import read, write

CASES = Path(__file__).parent / "cases" / "liberty" / "nearvt"

SIMPLE = r"""
/* a hand-written library in the kit's layout */
library (simple) {
  time_unit : "1ns";
  capacitive_load_unit (1, ff);
  lu_table_template (delay_2x3) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("1, 2, 3");
  }
  power_lut_template (power_inputs) {
    variable_1 : input_transition_time;
    index_1 ("0.1, 0.5, 1.5");
  }
  cell (inv) {
    area : 2.5;
    leakage_power () { when : "A"; value : 0.5; }
    pin (A) {
      direction : input;
      capacitance : 0.002;
      internal_power () {
        rise_power (power_inputs) { values ("1, 2, 3"); }
      }
    }
    pin (Y) {
      direction : output;
      function : "!A";
      timing () {
        related_pin : "A";
        timing_sense : negative_unate;
        timing_type : combinational;
        cell_rise (delay_2x3) {
          values ("1.0, 2.0, 3.0", \
                  "4.0, 5.0, 6.5");
        }
        cell_fall (delay_2x3) {
          index_1 ("0.3, 0.6");
          values ("1.5, 2.5, 3.5", "4.5, 5.5, 6.5");
        }
        rise_transition (scalar) { values ("0.25"); }
      }
    }
  }
}
"""


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = write.write("nearvt", sorted(CASES.glob("*.json")), tmp_path_factory.mktemp("lib") / "nearvt.lib")
    print(f"wrote {path.name}")
    return path


# general Liberty

def test_simple_library():
    library = read.read_text(SIMPLE)
    assert library.name == "simple"
    assert library.attributes["time_unit"] == "1ns"
    assert library.complex["capacitive_load_unit"] == [["1", "ff"]]
    cell = library.cells["inv"]
    assert cell.area == 2.5
    assert cell.leakage == [("A", 0.5)]

    # take the index from the template, from the table, or from neither
    timing = cell.pins["Y"].timing[0]
    rise = timing.tables["cell_rise"]
    assert rise.index_1.tolist() == [0.1, 0.2]
    assert rise.index_2.tolist() == [1, 2, 3]
    assert rise.values.tolist() == [[1, 2, 3], [4, 5, 6.5]]
    fall = timing.tables["cell_fall"]
    assert fall.index_1.tolist() == [0.3, 0.6]
    assert fall.values.tolist() == [[1.5, 2.5, 3.5], [4.5, 5.5, 6.5]]
    assert timing.tables["rise_transition"].values.shape == ()
    assert float(timing.tables["rise_transition"].values) == 0.25

    # read a one-dimensional power table
    power = cell.pins["A"].internal_power[0].tables["rise_power"]
    assert power.index_2 is None
    assert power.values.tolist() == [1, 2, 3]
    assert rise.lookup(0.15, 2.5) == pytest.approx(0.25 * (2 + 3 + 5 + 6.5))


@pytest.mark.parametrize("old, new, message", [
    ("      function : \"!A\";\n", "      function : \"!A\";\n  }\n", "unbalanced|expected"),
    ("    }\n  }\n}\n", "    }\n  }\n", "never closed"),
    ("}\n", "}\n}\n", "unbalanced"),
    ("area : 2.5;", "area 2.5;", "expected ':' or '\\('"),
    ("area : 2.5;", "area : ;", "expected a value"),
    ("\"4.0, 5.0, 6.5\"", "\"4.0, 5.0, 6.5", "cannot parse"),
    ("in the kit's layout */", "in the kit's layout", "cannot parse"),
    ("\"4.0, 5.0, 6.5\"", "\"4.0, 5.0\"", "do not fill"),
    ("\"4.0, 5.0, 6.5\"", "\"4.0, 5.0, 6.5, 7\"", "do not fill"),
    ("\"4.0, 5.0, 6.5\"", "\"4.0, 5.O, 6.5\"", "not a number"),
    ("\"4.0, 5.0, 6.5\"", "\"4.0, nan, 6.5\"", "not finite"),
    ("cell_rise (delay_2x3)", "cell_rise (delay_3x3)", "template 'delay_3x3' not defined"),
    ("values (\"1, 2, 3\")", "values (\"1, 2\")", "2 values for 3"),
    ("(inv) {", "(inv) { @ : 1 ; %", "expected"),
    ("area : 2.5;", "area : 2.5; area : 2.5;", "given twice"),
    ("time_unit : \"1ns\";", "time_unit : \"1ns\" \\ x;", "cannot parse"),
])
def test_broken_text_fails(old, new, message):
    assert old in SIMPLE
    with pytest.raises(read.LibertyError, match=message):
        read.read_text(SIMPLE.replace(old, new, 1))


def test_missing_file_fails(tmp_path):
    with pytest.raises(read.LibertyError, match="no such file"):
        read.read(tmp_path / "absent.lib")


def test_empty_text_fails():
    with pytest.raises(read.LibertyError, match="exactly one library"):
        read.read_text("/* nothing */\n")


# written libraries

def test_written_tables_have_indexes(written):
    library = read.read(written)
    constants = []
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timing:
                for kind, table in timing.tables.items():
                    # a disable arc's transitions are the writer's scalar 0
                    if timing.timing_type == "three_state_disable" and kind.endswith("_transition"):
                        assert table.index_1 is None and table.index_2 is None
                        assert table.values.shape == () and float(table.values) == 0.0
                        constants.append(f"{cell.name} {timing.related_pin} {kind}")
                        continue
                    assert table.values.shape == (len(table.index_1), len(table.index_2))
                    assert np.all(np.diff(table.index_1) > 0) and np.all(np.diff(table.index_2) > 0)
    print(f"scalar 0 read back for {constants}")
    assert constants == ["sky130_fd_sc_hd__ebufn_4 TE_B rise_transition",
                         "sky130_fd_sc_hd__ebufn_4 TE_B fall_transition"]


def test_written_arcs_match_function(written):
    arcs = read.written_arcs(written)
    assert set(arcs) == {kit.full_name(path.stem) for path in CASES.glob("*.json")}
    for cell, found in arcs.items():
        expected = function.arcs(cell)
        print(f"{cell}: {len(found)} timing groups for {len(expected)} arcs")
        assert read.arc_differences(found, expected) == []


def test_when_group_keeps_its_condition(written):
    arcs = read.written_arcs(written)["sky130_fd_sc_hd__nand3_2"]
    assert [arc.when for arc in arcs if arc.related_pin == "A"] == [None, "B&C"]


def group_span(text, cell, related_pin, timing_type):
    """Start and end of one timing group in the written text."""
    start = text.index(f'cell ("{cell}")')
    pattern = re.compile(r"      timing \(\) \{\n.*?\n      \}\n", re.S)
    for found in pattern.finditer(text, start):
        body = found.group()
        if f'related_pin : "{related_pin}";' in body and f"timing_type : {timing_type};" in body:
            return found.start(), found.end()
    raise AssertionError(f"no {related_pin} {timing_type} group in {cell}")


def test_missing_arc_is_found(written, tmp_path):
    text = written.read_text()
    start, end = group_span(text, "sky130_fd_sc_hd__ebufn_4", "TE_B", "three_state_disable")
    broken = tmp_path / "missing.lib"
    broken.write_text(text[:start] + text[end:])
    differences = read.arc_differences(read.written_arcs(broken)["sky130_fd_sc_hd__ebufn_4"],
                                       function.arcs("ebufn_4"))
    assert differences == ["missing arc ('TE_B', 'Z', 'positive_unate', 'three_state_disable')"]


def test_extra_arc_is_found(written, tmp_path):
    text = written.read_text()
    start, end = group_span(text, "sky130_fd_sc_hd__nand3_2", "C", "combinational")
    group = text[start:end]
    broken = tmp_path / "extra.lib"

    # add a repeated group and one of the wrong sense
    broken.write_text(text[:end] + group + group.replace("negative_unate", "positive_unate") + text[end:])
    differences = read.arc_differences(read.written_arcs(broken)["sky130_fd_sc_hd__nand3_2"],
                                       function.arcs("nand3_2"))
    assert differences == ["repeated arc ('C', 'Y', 'negative_unate', 'combinational') when None",
                           "extra arc ('C', 'Y', 'positive_unate', 'combinational') when None"]


def test_incomplete_group_is_found(written, tmp_path):
    text = written.read_text()
    start, end = group_span(text, "sky130_fd_sc_hd__clkinv_8", "A", "combinational")
    group = text[start:end]
    broken = tmp_path / "incomplete.lib"
    broken.write_text(text[:start] + group.replace("        timing_sense : negative_unate;\n", "") + text[end:])
    differences = read.arc_differences(read.written_arcs(broken)["sky130_fd_sc_hd__clkinv_8"],
                                       function.arcs("clkinv_8"))
    assert differences == ["incomplete timing group ('A', 'Y', None, 'combinational') when None",
                           "missing arc ('A', 'Y', 'negative_unate', 'combinational')"]

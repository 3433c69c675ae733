"""NLDM table look-up tests"""

import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from warmvt.liberty import read, write
from warmvt.liberty.table import TableError, lookup

CASES = Path(__file__).parent / "cases" / "liberty" / "nearvt"

# corners 3, 11, 7 and 29 all differ
SLEWS = [1.0, 2.0, 4.0]
LOADS = [10.0, 20.0, 50.0]
VALUES = [[3.0, 5.0, 11.0],
          [4.0, 7.5, 16.0],
          [7.0, 12.0, 29.0]]


# inside the grid

def test_grid_points_return_values():
    for row, slew in enumerate(SLEWS):
        for column, load in enumerate(LOADS):
            assert lookup(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(VALUES[row][column])


@pytest.mark.parametrize("slew, load, expected", [
    # first slew interval, last load interval: fractions 0.5 and 0.5 of 5, 11, 7.5, 16
    (1.5, 35.0, 0.25 * (5 + 11 + 7.5 + 16)),
    # last slew interval, first load interval: fractions 0.5 and 0.2 of 4, 7.5, 7, 12
    (3.0, 12.0, 0.5 * 0.8 * 4 + 0.5 * 0.2 * 7.5 + 0.5 * 0.8 * 7 + 0.5 * 0.2 * 12),
    # last interval of both axes: fractions 0.25 and 0.2 of 7.5, 16, 12, 29
    (2.5, 26.0, 0.75 * 0.8 * 7.5 + 0.75 * 0.2 * 16 + 0.25 * 0.8 * 12 + 0.25 * 0.2 * 29),
])
def test_off_grid_matches_hand_calculation(slew, load, expected):
    value = lookup(SLEWS, LOADS, VALUES, slew, load)
    print(f"slew {slew}, load {load}: {value} against {expected}")
    assert value == pytest.approx(expected, rel=1e-12, abs=0)


def test_hand_values():
    assert lookup(SLEWS, LOADS, VALUES, 1.5, 35.0) == pytest.approx(9.875)
    assert lookup(SLEWS, LOADS, VALUES, 3.0, 12.0) == pytest.approx(6.35)
    assert lookup(SLEWS, LOADS, VALUES, 2.5, 26.0) == pytest.approx(10.75)


# outside the grid

@pytest.mark.parametrize("slew, load, expected", [
    # slew beyond the grid: 11.75 at slew 2 and 20.5 at slew 4, carried on to 6
    (6.0, 35.0, 20.5 + (20.5 - 11.75) / 2 * 2),
    # load beyond the grid: 9.75 at load 20 and 22.5 at load 50, carried on to 80
    (3.0, 80.0, 22.5 + (22.5 - 9.75) / 30 * 30),
    # below both axes: edge intervals of the first row and column
    (0.5, 5.0, 2.25 * 3 - 0.75 * 5 - 0.75 * 4 + 0.25 * 7.5),
])
def test_outside_grid_extrapolates_linearly(slew, load, expected):
    assert lookup(SLEWS, LOADS, VALUES, slew, load) == pytest.approx(expected, rel=1e-12, abs=0)


def test_extrapolation_is_straight():
    points = [lookup(SLEWS, LOADS, VALUES, slew, 35.0) for slew in (4.0, 5.0, 6.0, 7.0)]
    steps = np.diff(points)
    assert steps == pytest.approx([steps[0]] * 3)


def test_single_point_axis():
    assert lookup([1.0], LOADS, [VALUES[0]], 3.0, 15.0) == pytest.approx(4.0)
    assert lookup(SLEWS, [10.0], [[3.0], [4.0], [7.0]], 3.0, 99.0) == pytest.approx(5.5)


# malformed tables

@pytest.mark.parametrize("slews, loads, values, message", [
    ([1.0, 2.0, 2.0], LOADS, VALUES, "index_1: not strictly increasing"),
    (SLEWS, [10.0, 50.0, 20.0], VALUES, "index_2: not strictly increasing"),
    ([], LOADS, VALUES, "index_1: must be a non-empty"),
    (SLEWS, LOADS, [row[:2] for row in VALUES], "shape"),
    (SLEWS, LOADS, VALUES[:2], "shape"),
    (SLEWS, [10.0, 20.0], np.array(VALUES)[:, :2].T.tolist(), r"shape \(2, 3\) does not match the index \(3, 2\)"),
    (SLEWS, LOADS, [[3.0, 5.0, 11.0], [4.0, float("nan"), 16.0], [7.0, 12.0, 29.0]], "not finite"),
    ([1.0, float("nan"), 4.0], LOADS, VALUES, "index_1: holds a value that is not finite"),
    (SLEWS, LOADS, [[3.0, 5.0], [4.0, 7.5, 16.0], [7.0, 12.0, 29.0]], "values"),
])
def test_malformed_table_fails(slews, loads, values, message):
    with pytest.raises(TableError, match=message):
        lookup(slews, loads, values, 2.5, 26.0)


@pytest.mark.parametrize("slew, load", [(float("nan"), 20.0), (2.0, float("inf")), ("fast", 20.0)])
def test_bad_point_fails(slew, load):
    with pytest.raises(TableError):
        lookup(SLEWS, LOADS, VALUES, slew, load)


# agreement with OpenSTA

def test_lookup_agrees_with_opensta(tmp_path):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    library = write.write("nearvt", sorted(CASES.glob("*.json")), tmp_path / "nearvt.lib")
    (tmp_path / "top.v").write_text(
        "module top (in, out);\n  input in;\n  output out;\n"
        "  sky130_fd_sc_hd__clkinv_8 inverter (.A(in), .Y(out));\nendmodule\n")
    timing = read.read(library).cells["sky130_fd_sc_hd__clkinv_8"].pins["Y"].timing[0].tables

    # time one point inside the last intervals and one beyond both axes
    for slew, load in ((120.0, 0.11), (400.0, 0.3)):
        (tmp_path / "dcalc.tcl").write_text(
            f"read_liberty {library.name}\nread_verilog top.v\nlink_design top\n"
            f"set_input_transition {slew} [get_ports in]\nset_load {load} [get_ports out]\n"
            "report_dcalc -from inverter/A -to inverter/Y -digits 6\nexit\n")
        result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", "dcalc.tcl"], cwd=tmp_path,
                                capture_output=True, text=True, timeout=60)
        assert result.returncode == 0, result.stderr
        assert not re.search(r"warning|error", result.stdout + result.stderr, re.IGNORECASE), result.stdout
        found = [float(value) for value in re.findall(r"Table value = (\S+)", result.stdout)]

        # OpenSTA reports the rise input edge first: fall delay, fall slew, rise delay, rise slew
        assert len(found) == 4, result.stdout
        ours = [timing[name].lookup(slew, load)
                for name in ("cell_fall", "fall_transition", "cell_rise", "rise_transition")]
        print(f"slew {slew} ns, load {load} pF: OpenSTA {found}, warmvt {ours}")
        assert ours == pytest.approx(found, rel=1e-5, abs=0)

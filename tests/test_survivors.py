"""Survivors of the review's mutation draw, each caught on a copy of a library"""

import re

import numpy as np
import pytest

from test_readback import (build, check, edit_cell, edit_group, raise_third_load, record,
                           scale_leakage, scale_values, swap_power)
from warmvt import corners, kit
from warmvt.checks import energy

FEMTO = 1e-15


def double_rise_power(block):
    return edit_group(block, r"rise_power \(", lambda group: scale_values(group, 2))


# read back against the records

def test_leakage_times_1_3_with_cell_leakage_kept(tmp_path):
    library, records = build(tmp_path, "tt_025C_1v80")
    edit_cell(library, "clkinv_8", lambda block: scale_leakage(block, 1.3))
    messages = check(library, records)
    states = record(records, "clkinv_8")["leakage"]
    assert len(messages) == len(states)
    for state in states:
        assert any(f'sky130_fd_sc_hd__clkinv_8: leakage_power when "{state["when"]}": value: library' in message
                   for message in messages)


def test_rise_power_times_2(tmp_path):
    library, records = build(tmp_path, "tt_025C_1v80")
    edit_cell(library, "buf_1", double_rise_power)
    messages = check(library, records)
    where = "sky130_fd_sc_hd__buf_1: pin X: internal_power A: rise_power values"
    assert messages and all(where in message for message in messages)


def test_rise_and_fall_power_swapped(tmp_path):
    library, records = build(tmp_path, "hotidle")
    edit_cell(library, "clkinv_8", swap_power)
    messages = check(library, records)
    for table in ("rise_power", "fall_power"):
        assert any(re.search(rf"clkinv_8: pin Y: internal_power A: {table} values\[\d+\]\[\d+\]: library", message)
                   for message in messages)


def test_third_load_of_fall_transition_raised_20_percent(tmp_path):
    library, records = build(tmp_path, "coldstart")
    edit_cell(library, "buf_1", lambda block: edit_group(block, r"fall_transition \(", raise_third_load))
    messages = check(library, records)
    assert len(messages) == 1
    assert "sky130_fd_sc_hd__buf_1: pin X: timing A combinational: fall_transition index_2[2]: " in messages[0]


# the energy check on its own, one ngspice point each

@pytest.mark.parametrize("corner, cell, edge, change", [
    ("tt_025C_1v80", "buf_1", "rise", double_rise_power),
    ("hotidle", "clkinv_8", "rise", swap_power),
])
def test_energy_check_catches_it_alone(extracted, tmp_path, corner, cell, edge, change):
    library, _ = build(tmp_path, corner, cells=[cell])
    edit_cell(library, cell, change)
    rows = energy.check_library(library, only={(cell, edge)})
    row = rows[0]
    print(f"{cell} {edge} at {corner}: library {row['library_j'] / FEMTO:.4f} fJ, second simulation "
          f"{row['simulated_j'] / FEMTO:.4f} fJ, bound {row['bound_j'] / FEMTO:.4f} fJ, {row['result']}")
    assert [row["result"] for row in rows] == ["miss"]

    # the same point of the unchanged library passes
    clean, _ = build(tmp_path / "clean", corner, cells=[cell])
    _, _, entries = energy.read_library(clean)
    entry = next(item for item in entries if item["edge"] == edge and kit.short_name(item["cell"]) == cell)
    i = int(np.argmin(abs(entry["slews"] - row["slew_s"])))
    j = int(np.argmin(abs(entry["loads"] - row["load_f"])))
    judged = energy.judge(entry["energy"][i, j], entry["other"][i, j], entry["loads"][j],
                          corners.by_name(corner).vdd, row["simulated_j"])
    print(f"unchanged library there: {entry['energy'][i, j] / FEMTO:.4f} fJ, {judged['result']}")
    assert judged["result"] == "pass"

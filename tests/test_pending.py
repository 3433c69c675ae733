"""The pending list"""

import pytest

from warmvt import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


def test_rows_and_wildcards(tmp_path):
    path = write(tmp_path, "# comment\n\nwarmvt:liberty:*/nearvt/present  not built\n"
                           "own:mapping:ci-libraries  two classes\n")
    assert pending.covers("warmvt:liberty:sky130_fd_sc_hd__buf_1/nearvt/present", path)
    assert not pending.covers("warmvt:liberty:sky130_fd_sc_hd__buf_1/subvt/present", path)
    assert pending.covers("own:mapping:ci-libraries", path)[1] == "two classes"


def test_row_without_reason_fails(tmp_path):
    with pytest.raises(pending.PendingError, match="no reason"):
        pending.rows(write(tmp_path, "warmvt:liberty:subvt/present\n"))


def test_missing_list_fails(tmp_path):
    with pytest.raises(pending.PendingError):
        pending.rows(tmp_path / "none")


@pytest.mark.parametrize("key, gate", [
    ("warmvt:reference:ss_n40C_1v28/extracted", True),
    ("warmvt:arcs:sky130_fd_sc_hd__buf_1/subvt/slew/A-X/fall", True),
    ("own:unseen:subvt", True),
    ("own:timed:nearvt", True),
    ("warmvt:liberty:ss_n40C_1v28/present", False),
    ("unbuilt:report:unseen-histograms", False),
])
def test_gate_rows(tmp_path, key, gate):
    path = write(tmp_path, f"{key}  reason\n")
    assert bool(pending.gate_rows(path)) is gate


def test_missing_library_without_row_fails(tmp_path):
    path = write(tmp_path, "warmvt:liberty:ss_n40C_1v28/present  left out\n")
    with pytest.raises(pending.PendingError, match="missing"):
        pending.libraries(tmp_path, path)
    for name in ("tt_025C_1v80", "nearvt", "subvt", "coldstart", "hotidle"):
        (tmp_path / f"{name}.lib").write_text("")
    found = pending.libraries(tmp_path, path)
    assert [library.stem for library in found] == ["tt_025C_1v80", "nearvt", "subvt", "coldstart",
                                                   "hotidle"]


# a left-out cell is named by the configuration that judges its folder

def test_cell_key_by_folder():
    cell = "sky130_fd_sc_hd__mux2i_1"
    assert pending.cell_key(cell, "hotidle") == f"warmvt:liberty:{cell}/hotidle/present"
    assert pending.cell_key(cell, "hotidle", "build/lib/ci") == f"warmvt:liberty:{cell}/hotidle/present"
    assert pending.cell_key(cell, "hotidle", "build/lib/cells") == f"cells:liberty:{cell}/hotidle/present"
    assert pending.cell_key(cell, "hotidle", "build/lib/mine") == f"warmvt:liberty:{cell}/hotidle/present"


def test_cells_corner_row_leaves_the_corner_out_of_its_own_folder_only(tmp_path):
    path = write(tmp_path, "cells:liberty:hotidle/present  left out for this test\n")
    assert pending.corner_key("hotidle", "build/lib/cells") == "cells:liberty:hotidle/present"
    assert pending.left_out(["nearvt", "hotidle"], path, "build/lib/cells") == ["hotidle"]
    assert pending.left_out(["nearvt", "hotidle"], path, "build/lib/ci") == []
    assert pending.left_out(["nearvt", "hotidle"], path) == []


def test_cells_row_leaves_the_cell_out_of_its_own_folder_only(tmp_path, monkeypatch):
    from pathlib import Path

    from warmvt.__main__ import write_library
    from warmvt.liberty import read

    records = Path(__file__).parent / "cases" / "records"
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff" / "pending").write_text(
        "cells:liberty:sky130_fd_sc_hd__buf_1/tt_025C_1v80/present  left out for this test\n")
    monkeypatch.chdir(tmp_path)
    found = {}
    for folder in ("cells", "ci"):
        assert write_library("tt_025C_1v80", ["clkinv_8", "buf_1"], records, tmp_path / "lib" / folder) == 0
        found[folder] = sorted(read.read(tmp_path / "lib" / folder / "tt_025C_1v80.lib").cells)
    print(found)
    assert found == {"cells": ["sky130_fd_sc_hd__clkinv_8"],
                     "ci": ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkinv_8"]}

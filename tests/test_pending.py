"""The pending list"""

import shutil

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


# every row's key has signoff's form, and only an exact item leaves a library out

@pytest.mark.parametrize("key", [
    "warmvt:liberty:nearvt/present", "cells:liberty:hotidle/present", "warmvt:arcs",
    "*:liberty:ss_n40C_1v28/present", "w*:liberty:nearvt/present", "unbuilt:mc:lvf", "own:mapping:ci-libraries",
])
def test_key_of_signoff_form_passes(tmp_path, key):
    print(f"{key}: accepted")
    assert pending.rows(write(tmp_path, f"{key}  a reason for it\n")) == [(key, "a reason for it")]


@pytest.mark.parametrize("line, message", [
    ("* reminder: rerun nearvt", "'\\*' is not a key"),
    ("reminder: rerun nearvt", "'reminder:' is not a key"),
    ("warmvt  no check named", "'warmvt' is not a key"),
    ("warmvt:*:nearvt/present  every check", "is not a key"),
    ("warmvt::nearvt/present  no check", "is not a key"),
    ("warmtv:liberty:nearvt/present  misspelt name", "names 'warmtv', which is no signoff configuration"),
])
def test_key_of_another_form_fails_naming_its_line(tmp_path, line, message):
    path = write(tmp_path, "# a comment\nwarmvt:liberty:subvt/present  left out\n" + line + "\n")
    with pytest.raises(pending.PendingError, match=message) as error:
        pending.rows(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}:3: ")


def test_list_that_is_not_utf8_fails_naming_its_line(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"warmvt:liberty:subvt/present  left out\nown:note:x  r\xe9sum\xe9 of it\n")
    with pytest.raises(pending.PendingError, match="not UTF-8") as error:
        pending.rows(path)
    print(error.value)
    assert str(error.value).startswith(f"{path}:2: ")


def test_only_a_row_naming_the_corner_exactly_leaves_it_out(tmp_path):
    path = write(tmp_path, "*:liberty:*  every liberty miss is listed\n"
                           "warmvt:liberty:*/nearvt/present  every cell at nearvt\n"
                           "*:liberty:ss_n40C_1v28/present  kit median past the limit\n")
    names = ["tt_025C_1v80", "ss_n40C_1v28", "nearvt"]
    print(f"left out: {pending.left_out(names, path)}")
    assert pending.left_out(names, path) == ["ss_n40C_1v28"]
    assert pending.left_out(names, path, "build/lib/cells") == ["ss_n40C_1v28"]

    # a wildcard row still lists a miss, but drops no cell
    cell = pending.cell_key("sky130_fd_sc_hd__buf_1", "nearvt")
    assert pending.covers(cell, path)[0] == "*:liberty:*"
    assert pending.leaves_out(cell, path) is None


def test_a_comment_or_wildcard_row_deletes_no_library(tmp_path, monkeypatch):
    from pathlib import Path

    from warmvt import __main__ as cli
    from warmvt.cells import nominal

    source = Path(__file__).parent / "cases" / "liberty" / "nearvt" / "sky130_fd_sc_hd__clkinv_8.json"
    shutil.copytree(Path(__file__).resolve().parents[1] / "signoff", tmp_path / "signoff")
    rows = tmp_path / "signoff" / "pending"
    original = rows.read_text()
    monkeypatch.chdir(tmp_path)
    library = tmp_path / "build" / "lib" / "mine" / "nearvt.lib"
    library.parent.mkdir(parents=True)
    monkeypatch.setattr(cli, "check_netlists", lambda cells: None)
    runs = []

    def characterise(cells, corner_names, out, kept=None, left_out=frozenset()):
        runs.append(list(corner_names))
        for corner in corner_names:
            (out / corner).mkdir(parents=True, exist_ok=True)
            shutil.copy(source, out / corner)
        return {}, []

    monkeypatch.setattr(nominal, "characterise", characterise)

    # a note starting with * is refused before anything is touched
    library.write_text("/* the previous library */\n")
    rows.write_text(original + "* reminder: rerun nearvt\n")
    with pytest.raises(pending.PendingError, match="is not a key") as error:
        cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine")
    print(error.value)
    assert library.read_text() == "/* the previous library */\n" and runs == []

    # a wildcard item lists misses and leaves the corner in
    rows.write_text(original + "*:liberty:*  every liberty miss is listed\n")
    assert cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine") == 0
    print(f"corners run: {runs}")
    assert runs == [["nearvt"]] and "sky130_fd_sc_hd__clkinv_8" in library.read_text()

    # a row naming the corner exactly leaves it out and drops its library
    rows.write_text(original + "*:liberty:nearvt/present  left out for this test\n")
    assert cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine") == 0
    assert runs == [["nearvt"], []] and not library.exists()


def test_the_kit_folder_holds_the_corner_that_the_libraries_leave_out():
    from pathlib import Path

    rows = Path(__file__).resolve().parents[1] / "signoff" / "pending"
    names = ["tt_025C_1v80", "ss_n40C_1v28"]
    found = {folder: pending.left_out(names, rows, f"build/lib/{folder}") for folder in ("ci", "cells", "kit")}
    print(f"left out: {found}")
    assert found == {"ci": ["ss_n40C_1v28"], "cells": ["ss_n40C_1v28"], "kit": []}
    assert pending.covers("moments:liberty:ss_n40C_1v28/present", rows)
    assert pending.corner_key("ss_n40C_1v28", "build/lib/kit") == "kit:liberty:ss_n40C_1v28/present"

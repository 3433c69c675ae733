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

"""Library names: the two folders of a corner read together in OpenSTA"""

import subprocess
from pathlib import Path

import pytest

from warmvt.liberty import read, write

CASES = Path(__file__).parent / "cases" / "liberty" / "nearvt"
CI_RECORDS = [CASES / "sky130_fd_sc_hd__clkinv_8.json", CASES / "sky130_fd_sc_hd__nand3_2.json"]
CELLS_RECORDS = [CASES / "sky130_fd_sc_hd__ebufn_4.json"]


@pytest.mark.parametrize("path, name", [
    ("build/lib/ci/coldstart.lib", "warmvt_ci_sky130_fd_sc_hd__coldstart"),
    ("build/lib/cells/coldstart.lib", "warmvt_cells_sky130_fd_sc_hd__coldstart"),
    ("build/lib/kit/ss_n40C_1v28.lib", "warmvt_kit_sky130_fd_sc_hd__ss_n40C_1v28"),
    ("scratch/my libs-2/hotidle.lib", "warmvt_my_libs_2_sky130_fd_sc_hd__hotidle"),
])
def test_library_name_carries_the_folder(path, name):
    assert write.library_name(path, Path(path).stem) == name


def test_a_folder_without_a_usable_name_fails(tmp_path):
    folder = tmp_path / "--"
    with pytest.raises(write.WriteError, match="no library name"):
        write.library_name(folder / "nearvt.lib", "nearvt")


def sta_warnings(libraries, folder):
    """Every line of OpenSTA's output, and those that warn, for one run that reads the libraries."""
    script = folder / "read.tcl"
    script.write_text("".join(f"read_liberty {path}\n" for path in libraries)
                      + "foreach library [get_libs *] { puts \"library [get_name $library]\" }\nexit\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)],
                          capture_output=True, text=True, timeout=120, stdin=subprocess.DEVNULL)
    lines = (done.stdout + done.stderr).splitlines()
    if done.returncode != 0:
        raise AssertionError(f"sta exited with {done.returncode}: {lines[-5:]}")
    return lines, [line for line in lines if "warning" in line.lower() or "error" in line.lower()]


def test_the_two_folders_of_a_corner_read_together_without_a_warning(tmp_path):
    ci = write.write("nearvt", CI_RECORDS, tmp_path / "lib" / "ci" / "nearvt.lib")
    cells = write.write("nearvt", CELLS_RECORDS, tmp_path / "lib" / "cells" / "nearvt.lib")
    lines, warnings = sta_warnings([ci, cells], tmp_path)
    print("\n".join(lines))
    assert warnings == []
    assert sorted(line for line in lines if line.startswith("library ")) == [
        "library warmvt_cells_sky130_fd_sc_hd__nearvt", "library warmvt_ci_sky130_fd_sc_hd__nearvt"]


def test_two_libraries_of_one_name_do_warn(tmp_path):
    # the same records under one folder name twice, so that the test above can fail
    first = write.write("nearvt", CI_RECORDS, tmp_path / "one" / "ci" / "nearvt.lib")
    second = write.write("nearvt", CELLS_RECORDS, tmp_path / "two" / "ci" / "nearvt.lib")
    _, warnings = sta_warnings([first, second], tmp_path)
    print("\n".join(warnings))
    assert any("already exists" in line for line in warnings)


def test_the_written_name_is_read_back(tmp_path):
    path = write.write("nearvt", CI_RECORDS, tmp_path / "lib" / "cells" / "nearvt.lib")
    assert read.read(path).name == "warmvt_cells_sky130_fd_sc_hd__nearvt"

"""Build safety: names, netlists, the lock and the libraries a failure leaves"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from warmvt import lock

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
RECORDS = CASES / "liberty" / "nearvt"


@pytest.fixture()
def tree(tmp_path):
    """A working folder with the project's signoff files and two good libraries."""
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    libraries = tmp_path / "build" / "lib" / "ci"
    libraries.mkdir(parents=True)
    for corner in ("nearvt", "subvt"):
        (libraries / f"{corner}.lib").write_text(f"/* a good {corner} library */\n")
    return tmp_path


def warmvt(tree, *words):
    done = subprocess.run([sys.executable, "-m", "warmvt", *words], cwd=tree, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL)
    print(f"warmvt {' '.join(words)}: exit {done.returncode}\n{done.stderr.strip()}")
    return done


def snapshot(folder):
    return {path.relative_to(folder): path.read_bytes() for path in sorted(folder.rglob("*")) if path.is_file()}


def one_line(done):
    lines = done.stderr.strip().splitlines()
    assert done.returncode != 0
    assert "Traceback" not in done.stderr
    assert len(lines) == 1, lines
    return lines[0]


@pytest.mark.parametrize("words", [
    ("build", "--cells", "nokit"),
    ("characterise", "--cells", "buf_1,nokit"),
    ("characterise", "--cells", "buf_1", "--corners", "nokit"),
    ("liberty", "--cells", "nokit"),
])
def test_a_wrong_name_leaves_every_library_as_it_was(tree, words):
    before = snapshot(tree / "build")
    line = one_line(warmvt(tree, *words))
    assert "nokit" in line
    assert snapshot(tree / "build") == before


def test_a_cell_outside_the_ci_sample_needs_its_own_folder(tree):
    before = snapshot(tree / "build")
    line = one_line(warmvt(tree, "characterise", "--cells", "a22oi_1"))
    assert "--out" in line
    assert snapshot(tree / "build") == before


def test_a_truncated_netlist_fails_before_any_run_and_names_its_file(tree):
    extracted = tree / "build" / "extracted"
    extracted.mkdir()
    good = (CASES / "extract_buf_1_good.spice").read_text().splitlines()
    netlist = extracted / "sky130_fd_sc_hd__buf_1.spice"
    netlist.write_text("\n".join(good[:len(good) // 2]) + "\n")
    before = snapshot(tree / "build")
    line = one_line(warmvt(tree, "characterise", "--cells", "buf_1", "--out", "build/lib/mine"))
    assert "sky130_fd_sc_hd__buf_1.spice" in line
    after = snapshot(tree / "build")
    after.pop(Path("warmvt.lock"))
    assert after == before
    assert not (tree / "build" / "runs").exists() and not (tree / "build" / "cache").exists()


def test_a_second_build_is_refused_while_the_lock_is_held(tree):
    before = snapshot(tree / "build")
    with lock.held(tree / "build" / "warmvt.lock"):
        line = one_line(warmvt(tree, "build"))
    assert "held by" in line
    assert {path for path in snapshot(tree / "build")} - {Path("warmvt.lock")} == set(before)
    with lock.held(tree / "build" / "warmvt.lock"):
        pass


def test_a_missing_record_keeps_the_previous_library(tree):
    records = tree / "build" / "char" / "mine" / "nearvt"
    records.mkdir(parents=True)
    shutil.copy(RECORDS / "sky130_fd_sc_hd__clkinv_8.json", records)
    target = tree / "build" / "lib" / "mine" / "nearvt.lib"
    target.parent.mkdir(parents=True)
    target.write_text("/* the previous library */\n")
    done = warmvt(tree, "liberty", "--cells", "clkinv_8,nand3_2", "--corners", "nearvt",
                  "--out", "build/lib/mine")
    assert done.returncode != 0
    assert "sky130_fd_sc_hd__nand3_2.json is missing" in done.stderr
    assert target.read_text() == "/* the previous library */\n"

    # with every record in place the library is replaced whole
    shutil.copy(RECORDS / "sky130_fd_sc_hd__nand3_2.json", records)
    assert warmvt(tree, "liberty", "--cells", "clkinv_8,nand3_2", "--corners", "nearvt",
                  "--out", "build/lib/mine").returncode == 0
    text = target.read_text()
    assert "sky130_fd_sc_hd__nand3_2" in text and "sky130_fd_sc_hd__clkinv_8" in text
    assert not list(target.parent.glob("*.part"))


def test_an_unwritable_library_folder_ends_in_one_line(tree):
    # root writes into read-only folders, so a file standing where the folder should be
    # makes the same failure for every user
    records = tree / "build" / "char" / "mine" / "nearvt"
    records.mkdir(parents=True)
    shutil.copy(RECORDS / "sky130_fd_sc_hd__clkinv_8.json", records)
    (tree / "build" / "lib" / "mine").write_text("not a folder\n")
    line = one_line(warmvt(tree, "liberty", "--cells", "clkinv_8", "--corners", "nearvt",
                           "--out", "build/lib/mine"))
    assert "build/lib/mine" in line

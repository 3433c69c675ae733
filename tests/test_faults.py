"""Planted faults: listed, marked and still applicable"""

import shlex
import shutil
import subprocess
import tomllib
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
FAULTS = sorted((ROOT / "tests" / "faults").glob("*.patch"))
CONFIG = tomllib.loads((ROOT / "signoff" / "warmvt.toml").read_text())


def listed():
    return {entry["patch"]: entry for entry in CONFIG.get("fault", [])}


def test_every_patch_is_listed_and_every_entry_has_its_patch():
    names = {f"tests/faults/{path.name}" for path in FAULTS}
    print(f"patches: {sorted(names)}")
    assert names == set(listed())
    assert {"tests/faults/bias_pin_swap.patch", "tests/faults/nominal_thresholds.patch",
            "tests/faults/kelvin.patch", "tests/faults/gamma_sign.patch",
            "tests/faults/mismatch_dropped.patch", "tests/faults/zero_bias_at_bias.patch"} <= names


def test_gamma_fault_runs_the_hand_check_on_remade_fits():
    entry = listed()["tests/faults/gamma_sign.patch"]
    assert entry["build"] == "python3 -m warmvt fit"
    assert entry["command"] == "python3 -m warmvt gamma"
    assert "fails" not in entry


def test_mismatch_fault_runs_the_hand_check_at_one_corner():
    entry = listed()["tests/faults/mismatch_dropped.patch"]
    assert entry["command"] == "python3 -m warmvt handcheck --corners tt_025C_1v80"
    assert entry["says"] == "hand check failed" and "fails" not in entry and "build" not in entry


@pytest.mark.parametrize("path", FAULTS, ids=lambda path: path.stem)
def test_patch_says_it_is_a_deliberate_bug_and_applies(path, tmp_path):
    assert path.read_text().splitlines()[0].startswith("Deliberate test bug")
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "warmvt", copy / "warmvt", ignore=shutil.ignore_patterns("__pycache__"))
    done = subprocess.run(["patch", "-p1", "--forward", "-i", str(path)], cwd=copy,
                          capture_output=True, text=True)
    print(done.stdout + done.stderr)
    assert done.returncode == 0
    assert "offset" not in done.stdout and "fuzz" not in done.stdout


@pytest.mark.parametrize("patch", sorted(name for name, entry in listed().items() if "fails" in entry))
def test_each_fault_remakes_one_cell_at_one_corner(patch):
    words = shlex.split(listed()[patch]["build"])
    assert words[:4] == ["python3", "-m", "warmvt", "characterise"]
    cells = words[words.index("--cells") + 1].split(",")
    corner_list = words[words.index("--corners") + 1].split(",")
    assert len(cells) == 1 and len(corner_list) == 1
    fails = listed()[patch]["fails"]
    assert fails.startswith("arcs:") and f"__{cells[0]}/{corner_list[0]}/" in fails


@pytest.mark.parametrize("patch", ["tests/faults/bias_pin_swap.patch", "tests/faults/kelvin.patch",
                                   "tests/faults/zero_bias_at_bias.patch"])
def test_each_fault_the_build_refuses_remakes_one_cell_at_one_corner(patch):
    entry = listed()[patch]
    assert "fails" not in entry and "build" not in entry and entry["says"]
    words = shlex.split(entry["command"])
    assert words[:4] == ["python3", "-m", "warmvt", "characterise"]
    assert words[words.index("--cells") + 1] == "clkinv_8" and words[words.index("--corners") + 1] == "coldstart"

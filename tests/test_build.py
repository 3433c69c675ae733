"""Build safety: names, netlists, the lock and the libraries a failure leaves"""

import json
import os
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from warmvt import __main__ as cli
from warmvt import lock
from warmvt.cells import nominal
from warmvt.checks import readback
from warmvt.liberty import write
from warmvt.spice import deck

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


def warmvt(tree, *words, environment=None):
    done = subprocess.run([sys.executable, "-m", "warmvt", *words], cwd=tree, capture_output=True,
                          text=True, stdin=subprocess.DEVNULL,
                          env={**os.environ, "PYTHONPATH": str(ROOT), "WARMVT_WORKERS": "2",
                               **(environment or {})})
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


# typing errors in options

@pytest.fixture()
def command(tree, monkeypatch, capsys):
    """warmvt's command line run in this process in the tree; returns its one line of failure."""
    monkeypatch.chdir(tree)

    # the tree's own netlists, whatever folder an earlier test's fixture left in place
    monkeypatch.setattr(deck, "EXTRACTED", Path("build/extracted"))
    monkeypatch.setenv("WARMVT_WORKERS", "2")
    handler = signal.getsignal(signal.SIGTERM)

    def run(*words):
        capsys.readouterr()
        status = cli.entry(list(words))
        lines = capsys.readouterr().err.strip().splitlines()
        print(f"warmvt {' '.join(words)}: exit {status}\n" + "\n".join(lines))
        assert status != 0
        assert len(lines) == 1, lines
        return lines[0]

    yield run
    signal.signal(signal.SIGTERM, handler)


@pytest.mark.parametrize("words, named", [
    (("characterise", "--cels", "buf_1", "--corners", "nearvt"), "unrecognized arguments: --cels buf_1"),
    (("characterise", "--corners", "nearvt", "buf_1"), "unrecognized arguments: buf_1"),
    (("build", "--cells"), "--cells: expected one argument"),
    (("liberty", "--out", "build/lib/mine", "extra"), "unrecognized arguments: extra"),
    (("unseen", "--bogus"), "unrecognized arguments: --bogus"),
    (("paths", "--corners"), "--corners: expected at least one argument"),
    (("fit", "extra"), "unrecognized arguments: extra"),
    (("nokit",), "invalid choice: 'nokit'"),
])
def test_a_mistyped_option_or_stray_argument_fails_in_one_line(tree, command, words, named):
    before = snapshot(tree / "build")
    assert named in command(*words)
    after = snapshot(tree / "build")
    after.pop(Path("warmvt.lock"), None)
    assert after == before


def test_a_mistyped_option_fails_in_one_line_from_the_shell(tree):
    line = one_line(warmvt(tree, "characterise", "--cels", "buf_1", "--corners", "nearvt"))
    assert line == ("warmvt: characterise: unrecognized arguments: --cels buf_1 "
                    "(see `python -m warmvt characterise --help`)")


def test_cells_and_corners_have_help_with_their_defaults(tree, command, capsys):
    with pytest.raises(SystemExit) as done:
        cli.entry(["characterise", "--help"])
    text = " ".join(capsys.readouterr().out.split())
    print(text)
    assert done.value.code == 0
    assert "--cells CELLS cells, comma separated (default clkinv_8,buf_1,nand3_2,ebufn_4)" in text
    assert ("--corners CORNERS corners, comma separated "
            "(default every corner of signoff/warmvt.limits.toml)") in text


# one line for every expected failure

def test_an_unknown_corner_lists_the_corners(command):
    line = command("characterise", "--cells", "buf_1", "--corners", "nearvt,nokit")
    assert "no corner 'nokit'" in line
    assert "tt_025C_1v80, ss_n40C_1v28, nearvt, subvt, coldstart, hotidle" in line


def good_netlist(tree):
    extracted = tree / "build" / "extracted"
    extracted.mkdir(exist_ok=True)
    netlist = extracted / "sky130_fd_sc_hd__buf_1.spice"
    shutil.copy(CASES / "extract_buf_1_good.spice", netlist)
    return netlist


def test_a_netlist_that_is_not_utf8_fails_in_one_line_naming_it(tree, command):
    netlist = good_netlist(tree)
    netlist.write_bytes(netlist.read_bytes().replace(b"* ", b"* caf\xe9 ", 1))
    line = command("characterise", "--cells", "buf_1", "--corners", "nearvt", "--out", "build/lib/mine")
    assert line.startswith("warmvt: ")
    assert line.endswith("build/extracted/sky130_fd_sc_hd__buf_1.spice:1: byte 0xe9 is not UTF-8 text")
    assert not (tree / "build" / "runs").exists()


@pytest.mark.parametrize("words", [("characterise", "--cells", "buf_1", "--corners", "nearvt"),
                                   ("checks",), ("pending",)])
def test_a_pending_list_that_is_not_utf8_fails_in_one_line_naming_it(tree, command, words):
    good_netlist(tree)
    rows = tree / "signoff" / "pending"
    rows.write_bytes(rows.read_bytes() + "own:note:x  r\u00e9sum\u00e9 of it\n".encode("latin-1"))
    line = command(*words)
    count = len(rows.read_bytes().splitlines())
    assert line == f"warmvt: signoff/pending:{count}: byte 0xe9 is not UTF-8 text"
    assert (tree / "build" / "lib" / "ci" / "nearvt.lib").exists()


@pytest.mark.parametrize("workers", ["two", "0"])
def test_a_worker_count_that_is_no_number_fails_in_one_line(tree, command, monkeypatch, workers):
    good_netlist(tree)
    monkeypatch.setenv("WARMVT_WORKERS", workers)
    line = command("characterise", "--cells", "buf_1", "--corners", "nearvt", "--out", "build/lib/mine")
    assert line == f"warmvt: WARMVT_WORKERS={workers!r} is not a whole number of workers, 1 or more"
    assert not (tree / "build" / "runs").exists()


# a comment line in signoff/pending

def test_a_comment_line_in_the_list_deletes_no_library(tree):
    good_netlist(tree)
    rows = tree / "signoff" / "pending"
    rows.write_text(rows.read_text() + "* reminder: rerun nearvt\n")
    before = snapshot(tree / "build")
    line = one_line(warmvt(tree, "characterise", "--cells", "buf_1", "--corners", "nearvt"))
    assert "signoff/pending:" in line and "'*' is not a key" in line
    assert snapshot(tree / "build") == before


# output folders and records

def test_an_unwritable_library_folder_stops_the_build_before_the_first_deck(tree):
    # root writes into read-only folders, so a file stands where the folder should be
    good_netlist(tree)
    (tree / "build" / "lib" / "mine").write_text("not a folder\n")
    line = one_line(warmvt(tree, "characterise", "--cells", "buf_1", "--corners", "nearvt",
                           "--out", "build/lib/mine"))
    assert line == "warmvt: build/lib/mine is not a folder, so nothing can be written there"
    assert not (tree / "build" / "runs").exists() and not (tree / "build" / "cache").exists()


@pytest.mark.parametrize("blocked, named", [
    ("build/char/mine/nearvt", "build/char/mine/nearvt is not a folder, so nothing can be written there"),
    ("build/char/mine/.staging", "build/char/mine/.staging is not a folder, so nothing can be written there"),
    ("build/char/mine", "build/char/mine is not a folder, so nothing can be written there"),
    ("build/char", "build/char is not a folder, so build/char/mine cannot be made"),
    ("build/runs", "build/runs is not a folder, so nothing can be written there"),
])
def test_an_unwritable_record_or_run_folder_stops_the_build_before_the_first_deck(tree, command, blocked, named):
    good_netlist(tree)
    (tree / blocked).parent.mkdir(parents=True, exist_ok=True)
    (tree / blocked).write_text("not a folder\n")
    before = snapshot(tree / "build")
    assert command("characterise", "--cells", "buf_1", "--corners", "nearvt", "--out", "build/lib/mine") == \
        f"warmvt: {named}"
    after = snapshot(tree / "build")
    after.pop(Path("warmvt.lock"))
    assert after == before


def fake_characterise(runs, change=None):
    """nominal.characterise that writes each cell's case record at nearvt, passed through change."""
    def characterise(cells, corner_names, out, kept=None, left_out=frozenset()):
        runs.append((list(cells), list(corner_names), Path(out)))
        failures = []
        for corner in corner_names:
            for cell in cells:
                record = json.loads((RECORDS / f"sky130_fd_sc_hd__{cell}.json").read_text())
                failure = change(record) if change else None
                if failure:
                    failures.append(("grid", f"{cell}/{corner}/A/rise", failure))
                path = Path(out) / corner / f"sky130_fd_sc_hd__{cell}.json"
                path.parent.mkdir(parents=True, exist_ok=True)
                path.write_text(json.dumps(record))
        return {}, failures
    return characterise


@pytest.fixture()
def inside(tree, monkeypatch):
    """The tree as the working folder, with characterisation faked from the case records."""
    monkeypatch.chdir(tree)
    monkeypatch.setattr(cli, "check_netlists", lambda cells: None)
    return tree


def test_a_record_is_replaced_only_with_its_library(inside, monkeypatch):
    records = inside / "build" / "char" / "mine" / "nearvt"
    records.mkdir(parents=True)
    record = records / "sky130_fd_sc_hd__clkinv_8.json"
    shutil.copy(RECORDS / record.name, record)
    original = record.read_text()
    library = inside / "build" / "lib" / "mine" / "nearvt.lib"
    library.parent.mkdir(parents=True)
    library.write_text("/* the previous library */\n")
    runs = []

    def area(value, failure=None):
        def change(data):
            data["area_um2"] = value
            return failure
        return change

    # a failed run keeps the library, and so its record
    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs, area(99.0, "SpiceError: aborted")))
    assert cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine") == 1
    print(f"failed run: library {'kept' if library.read_text().startswith('/*') else 'replaced'}, "
          f"record {'kept' if record.read_text() == original else 'replaced'}")
    assert library.read_text() == "/* the previous library */\n" and record.read_text() == original

    # so does a record that the writer refuses
    def other_corner(data):
        data["corner"]["name"] = "subvt"

    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs, other_corner))
    with pytest.raises(write.WriteError, match="is not nearvt"):
        cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine")
    assert library.read_text() == "/* the previous library */\n" and record.read_text() == original

    # a passing run replaces both, and leaves no staged record behind
    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs, area(99.0)))
    assert cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/mine") == 0
    assert json.loads(record.read_text())["area_um2"] == 99.0
    text = library.read_text()
    print(f"passing run: {text.splitlines()[0]}")
    assert "area : 99;" in text
    assert "from build/char/mine/nearvt/sky130_fd_sc_hd__clkinv_8.json" in text.splitlines()[0]
    left = sorted(path.name for path in (inside / "build" / "char" / "mine").iterdir())
    assert left == ["failures.json", "nearvt"]


def test_records_are_kept_apart_for_every_library_folder(inside, tmp_path):
    folders = ["build/lib/ci", "build/lib/mine", "build/other/ci", "build/lib/a/b", "build/lib/a%2Fb",
               "build/lib/.mine", "build/lib", "build", str(tmp_path / "scratch" / "ci")]
    roots = {folder: nominal.record_root(folder) for folder in folders}
    for folder, root in roots.items():
        print(f"{folder}: {root}")
    assert roots["build/lib/ci"] == Path("build/char/ci")
    assert roots["build/lib/mine"] == Path("build/char/mine")
    assert len(set(roots.values())) == len(folders)
    assert all(root.parent == nominal.CHAR and not root.name.startswith(".") for root in roots.values())
    assert nominal.record_folder("build/other/ci/nearvt.lib") != nominal.record_folder("build/lib/ci/nearvt.lib")


@pytest.mark.parametrize("out", ["build/other/ci", "scratch/ci"])
def test_another_folder_named_ci_leaves_the_ci_records_alone(inside, monkeypatch, tmp_path, out):
    out = out if out.startswith("build/") else str(tmp_path / out)
    ci = inside / "build" / "char" / "ci" / "nearvt"
    ci.mkdir(parents=True)
    shutil.copy(RECORDS / "sky130_fd_sc_hd__clkinv_8.json", ci)
    before = snapshot(inside / "build" / "char" / "ci")
    runs = []
    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs))
    assert cli.characterise(["clkinv_8"], ["nearvt"], out) == 0
    print(f"--out {out}: records staged in {runs[0][2]}")
    assert snapshot(inside / "build" / "char" / "ci") == before

    # the checks find the records where the build left them
    library = Path(out) / "nearvt.lib"
    assert readback.differences(library) == []
    assert cli.liberty(["clkinv_8"], ["nearvt"], out) == 0


def test_samples_follow_their_nominal_record(inside, monkeypatch):
    import synthetic
    records = inside / "build" / "char" / "mine" / "nearvt"
    records.mkdir(parents=True)
    record = records / "sky130_fd_sc_hd__nand3_2.json"

    # Monte Carlo samples no when group, so the cell has none
    def plain(data):
        data["arcs"] = [arc for arc in data["arcs"] if not arc.get("when")]

    data = json.loads((RECORDS / record.name).read_text())
    plain(data)
    record.write_text(json.dumps(data))
    samples = records / "sky130_fd_sc_hd__nand3_2.mc.json"
    samples.write_text(json.dumps(synthetic.montecarlo(data)))
    library = inside / "build" / "lib" / "mine" / "nearvt.lib"
    moments = library.with_name("nearvt.moments.lib")
    runs = []

    # the same figures keep the samples, and both libraries are written
    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs, plain))
    assert cli.characterise(["nand3_2"], ["nearvt"], "build/lib/mine") == 0
    print(f"same figures: samples {'kept' if samples.exists() else 'removed'}, moments library "
          f"{'written' if moments.exists() else 'missing'}")
    assert samples.exists() and "ocv_sigma_cell_rise" in library.read_text()
    assert "ocv_std_dev_cell_rise" in moments.read_text()

    # new figures drop the samples and the moments library
    def slower(data):
        plain(data)
        data["arcs"][0]["cell_rise_s"][0][0] *= 1.01

    monkeypatch.setattr(nominal, "characterise", fake_characterise(runs, slower))
    assert cli.characterise(["nand3_2"], ["nearvt"], "build/lib/mine") == 0
    print(f"new figures: samples {'kept' if samples.exists() else 'removed'}, moments library "
          f"{'kept' if moments.exists() else 'removed'}")
    assert not samples.exists() and not moments.exists() and "ocv_" not in library.read_text()


@pytest.mark.parametrize("listed", [True, False])
def test_a_cell_its_row_leaves_out_is_refined_to_the_aim_alone(inside, monkeypatch, listed):
    pending = inside / "signoff" / "pending"
    if listed:
        pending.write_text(pending.read_text()
                           + "warmvt:liberty:sky130_fd_sc_hd__clkinv_8/nearvt/present  left out for this test\n")
    seen = []

    def characterise(cells, corner_names, out, kept=None, left_out=frozenset()):
        seen.append(set(left_out))
        return {}, []

    monkeypatch.setattr(nominal, "characterise", characterise)
    cli.characterise(["clkinv_8", "buf_1"], ["nearvt"], "build/lib/mine")
    print(f"listed {listed}: left out {seen}")
    assert seen == [{("clkinv_8", "nearvt")} if listed else set()]


def test_a_folder_that_names_no_library_fails_before_any_run(inside, monkeypatch):
    def characterise(*args, **kwargs):
        raise AssertionError("characterised before the folder's name was checked")

    monkeypatch.setattr(nominal, "characterise", characterise)
    with pytest.raises(write.WriteError, match="no library name") as error:
        cli.characterise(["clkinv_8"], ["nearvt"], "build/lib/--")
    print(error.value)

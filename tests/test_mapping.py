"""Yosys mapping check tests"""

import json
import re
import shutil
from pathlib import Path

import pytest

from warmvt.checks import mapping
from warmvt.liberty import read

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "paths_small.lib"
CHAIN = CASES / "paths_chain.lib"


def without(cells, folder):
    """The small test library with some cells removed."""
    text = SMALL.read_text()
    for cell in cells:
        start = text.index(f'    cell ("sky130_fd_sc_hd__{cell}")')
        end = text.find("    cell (", start + 1)
        end = text.rindex("}") if end < 0 else end
        text = text[:start] + text[end:]
    path = Path(folder) / f"without_{'_'.join(cells)}.lib"
    path.write_text(text)
    return path


@pytest.mark.xfail(strict=True, reason="listed miss own:mapping:abc-warnings: ABC warns that a "
                   "library without a two-input gate leaves its supergate mapper incomplete, and its "
                   "default script notes a combinational network")
def test_small_library_maps(tmp_path):
    counts = mapping.check_library(SMALL, tmp_path)
    print(f"{SMALL.name}: {counts}")
    assert counts == {"sky130_fd_sc_hd__clkinv_8": 4}


@pytest.mark.xfail(strict=True, reason="listed miss own:mapping:abc-warnings: with nand3_2 and ebufn_4 "
                   "beside the inverter and buffer, ABC still finds no two-input gate and warns")
def test_four_cell_library_maps(tmp_path):
    counts = mapping.check_library(CHAIN, tmp_path)
    print(f"{CHAIN.name}: {counts}")
    assert counts == {"sky130_fd_sc_hd__clkinv_8": 4}


@pytest.mark.parametrize("removed", [
    ("clkinv_8", "nand3_2"),
    ("clkinv_8", "nand3_2", "buf_1"),
])
def test_library_without_needed_cells_fails(tmp_path, removed):
    path = without(removed, tmp_path)
    assert set(read.read(path).cells).isdisjoint({f"sky130_fd_sc_hd__{cell}" for cell in removed})
    with pytest.raises(mapping.MappingError) as failure:
        mapping.check_library(path, tmp_path / "run")
    print(f"without {removed}: {failure.value}")


def test_two_cell_classes_refused_by_abc(tmp_path):
    path = without(("nand3_2",), tmp_path)
    with pytest.raises(mapping.MappingError, match="only 2 cell classes"):
        mapping.check_library(path, tmp_path / "run")


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(read.LibertyError, match="no such file"):
        mapping.check_library(tmp_path / "none.lib", tmp_path)


def test_garbled_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(SMALL.read_text().replace('function : "!A";', 'function : "!A" ; ) ('))
    with pytest.raises((read.LibertyError, mapping.MappingError)):
        mapping.check_library(path, tmp_path / "run")


def test_missing_design_fails(tmp_path):
    with pytest.raises(mapping.MappingError, match="no such design"):
        mapping.check_library(SMALL, tmp_path, design=tmp_path / "none.v")


def test_yosys_warning_fails(tmp_path):
    design = tmp_path / "warns.v"
    design.write_text(mapping.DESIGN.read_text().replace("  assign yc = ~c;\n", ""))
    with pytest.raises(mapping.MappingError, match="warn|exited"):
        mapping.check_library(SMALL, tmp_path / "run", design=design)


# log and netlist judgement

def test_clean_log_passes():
    log = "\n".join(["ABC: + scorr ", "ABC: + map", "End of script."])
    assert mapping.warnings(log) == []


@pytest.mark.parametrize("line", [
    "Warning: Found unsupported expression 'A+' in pin attribute of cell 'x'.",
    "ABC: Warning: The network is combinational.",
    "ABC: Warnings: genlib library reader cannot detect the AND2 gate.",
    "warning: lower case",
])
def test_other_warnings_fail(line):
    log = "\n".join(["ABC: + map", line, "End of script."])
    assert mapping.warnings(log) == [line]


def netlist(types, top=mapping.TOP):
    cells = {f"_{index}_": {"type": kind} for index, kind in enumerate(types)}
    return json.dumps({"modules": {top: {"cells": cells}}})


LIBRARY_CELLS = {"sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__buf_1"}


def test_library_cells_counted():
    types = mapping.used_cells(netlist(["sky130_fd_sc_hd__clkinv_8", "sky130_fd_sc_hd__buf_1"]),
                               mapping.TOP, LIBRARY_CELLS)
    assert sorted(types) == ["sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__clkinv_8"]


@pytest.mark.parametrize("text, message", [
    (netlist([]), "no cell"),
    (netlist(["$_NOT_", "sky130_fd_sc_hd__clkinv_8"]), "outside the library"),
    (netlist(["sky130_fd_sc_hd__clkinv_8"], top="other"), "garbled"),
    ('{"modules": {', "garbled"),
])
def test_bad_netlist_fails(text, message):
    with pytest.raises(mapping.MappingError, match=re.escape(message)):
        mapping.used_cells(text, mapping.TOP, LIBRARY_CELLS)


def test_main_fails_without_libraries(tmp_path, monkeypatch):
    monkeypatch.setattr(mapping, "LIBRARIES", tmp_path)
    with pytest.raises(Exception, match="missing"):
        mapping.main([])


def test_main_fails_when_one_library_fails(tmp_path):
    assert mapping.main([str(SMALL), str(tmp_path / "none.lib")]) != 0


def test_temporary_folder_just_past_limit_fails(monkeypatch):
    folder = mapping.short_folder()
    folder.rmdir()
    length = len(str(folder))
    monkeypatch.setattr(mapping, "LONGEST_TMPDIR", length - 1)
    with pytest.raises(mapping.MappingError, match="longer than"):
        mapping.short_folder()
    monkeypatch.setattr(mapping, "LONGEST_TMPDIR", length)
    kept = mapping.short_folder()
    print(f"temporary folder {kept} ({length} characters)")
    kept.rmdir()


# abc variants and the report

def test_variants_on_the_four_cell_library(tmp_path):
    outcomes = mapping.try_variants(CHAIN, tmp_path)
    for abc, outcome in zip(mapping.VARIANTS, outcomes):
        print(f"{mapping.variant_name(abc)}: {outcome}")
    assert len(outcomes) == len(mapping.VARIANTS)
    assert mapping.VARIANTS[0] == mapping.ABC
    assert all(str(CHAIN.resolve()) not in outcome and "|" not in outcome for outcome in outcomes)
    assert outcomes[0].startswith("yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2")
    assert outcomes[0].endswith("; the netlist maps to 4 sky130_fd_sc_hd__clkinv_8")


def fake_outcomes(table):
    """try_variants giving, per library stem, the outcome of each variant in turn."""
    def outcomes(liberty, folder):
        return table[Path(liberty).stem]
    return outcomes


@pytest.mark.parametrize("order", [("first", "second"), ("second", "first")])
def test_report_gives_a_shared_outcome_once(order):
    count = len(mapping.VARIANTS)
    clean = "maps with no warning to 4 sky130_fd_sc_hd__clkinv_8"
    table = {"first": ["warns"] * (count - 1) + [clean], "second": ["warns"] * (count - 2) + ["other", clean]}
    variants = {Path(f"{name}.lib"): table[name] for name in order}
    text = mapping.report(list(variants), ["a", "b"], variants)
    print(text)
    rows = [line for line in text.splitlines() if line.startswith("| `")]
    assert len(rows) == count
    assert rows[0] == f"| `{mapping.variant_name(mapping.VARIANTS[0])}` | warns |"
    assert rows[-2].endswith("| first: warns; second: other |") or rows[-2].endswith("| second: other; first: warns |")
    assert rows[-1] == f"| `{mapping.variant_name(mapping.VARIANTS[-1])}` | {clean} |"
    assert text.rstrip().endswith(f"with no warning: `{mapping.variant_name(mapping.VARIANTS[-1])}`.")


def test_report_says_when_no_variant_is_clean():
    variants = {Path("one.lib"): ["warns"] * len(mapping.VARIANTS)}
    text = mapping.report(list(variants), ["FAIL: warns"], variants)
    assert text.rstrip().endswith("No variant maps every library with no warning.")


def test_main_writes_the_report_for_its_own_libraries(tmp_path, monkeypatch, capsys):
    library = tmp_path / "nearvt.lib"
    library.write_text(CHAIN.read_text())
    report = tmp_path / "mapping.md"
    monkeypatch.setattr(mapping, "REPORT", report)
    monkeypatch.setattr(mapping.pending, "libraries", lambda folder: [library])
    monkeypatch.setattr(mapping.runner, "RUNS", tmp_path / "runs")
    assert mapping.main([]) == 1
    assert f"mapping: wrote {report}" in capsys.readouterr().out
    text = report.read_text()
    print(text)
    assert text.startswith("Made by `python -m warmvt mapping` at ")
    assert "| nearvt.lib | FAIL: yosys warned: ABC: Warnings: genlib library reader" in text
    assert text.count("| `") == len(mapping.VARIANTS)

    # a library named on the command line maps without the variants or a report
    report.unlink()
    assert mapping.main([str(library)]) == 1
    assert "wrote" not in capsys.readouterr().out and not report.exists()


# libraries read before the first run, and a failing report kept out of reports/

def test_every_library_is_read_before_the_first_run(tmp_path, monkeypatch, capsys):
    garbled = tmp_path / "garbled.lib"
    text = CHAIN.read_text()
    garbled.write_text(text[:len(text) // 2])

    def no_runs(liberty, folder, *args, **keywords):
        raise AssertionError(f"{liberty}: Yosys started before every library was read")

    monkeypatch.setattr(mapping, "check_library", no_runs)
    report = tmp_path / "mapping.md"
    assert mapping.main([str(CHAIN), str(garbled), "--report", str(report)]) == 1
    failed = [line for line in capsys.readouterr().err.splitlines() if "FAILED" in line]
    print(failed)
    assert len(failed) == 1 and "garbled.lib" in failed[0]
    assert not report.exists()


@pytest.mark.parametrize("listed, kept", [(True, False), (False, True)])
def test_a_failing_report_replaces_the_committed_one_only_as_a_listed_miss(tmp_path, monkeypatch, listed, kept):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    rows = tmp_path / "signoff" / "pending"
    if not listed:
        rows.write_text("".join(line for line in rows.read_text().splitlines(keepends=True)
                                if not line.startswith(mapping.LISTED)))
    library = tmp_path / "build" / "lib" / "ci" / "nearvt.lib"
    library.parent.mkdir(parents=True)
    library.write_text(CHAIN.read_text())
    committed = tmp_path / "reports" / "mapping.md"
    committed.parent.mkdir()
    committed.write_text("Made by `python -m warmvt mapping` at commit 53b289847d39.\n\nthe committed figures\n")
    before = committed.read_text()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(mapping.pending, "libraries", lambda folder: [mapping.LIBRARIES / "nearvt.lib"])

    def warns(liberty, folder, *args, **keywords):
        raise mapping.MappingError("yosys warned: ABC: Warnings: genlib library reader cannot detect the AND2")

    monkeypatch.setattr(mapping, "check_library", warns)
    monkeypatch.setattr(mapping, "try_variants", lambda liberty, folder: ["warns"] * len(mapping.VARIANTS))
    assert mapping.main([]) == 1
    failed = tmp_path / "build" / "report" / "mapping.md"
    print(f"{'listed' if listed else 'not listed'}: committed report "
          f"{'kept' if committed.read_text() == before else 'replaced'}")
    assert (committed.read_text() == before) is kept
    assert failed.exists() is kept

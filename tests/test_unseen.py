"""Unseen-point gate: drawing, judging and picking the worst"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from warmvt.cells import extract
from warmvt.checks import unseen
from warmvt.liberty import read, write
from warmvt.spice import deck

ROOT = Path(__file__).resolve().parents[1]
SLEWS = [1e-10, 2e-10, 5e-10, 1e-9]
LOADS = [1e-15, 4e-15, 1.6e-14]


def test_draw_is_fixed_and_strictly_inside():
    first = unseen.draw(SLEWS, LOADS, "cell/A/Y/tt")
    again = unseen.draw(SLEWS, LOADS, "cell/A/Y/tt")
    other = unseen.draw(SLEWS, LOADS, "cell/A/Y/subvt")
    assert first == again
    assert first != other
    assert len(first) == unseen.POINTS
    for slew, load in first:
        assert slew not in SLEWS and load not in LOADS
        assert SLEWS[0] < slew < SLEWS[-1] and LOADS[0] < load < LOADS[-1]
    assert any(slew > SLEWS[-2] for slew, _ in first)
    assert any(load > LOADS[-2] for _, load in first)


def test_draw_needs_two_points_an_axis():
    with pytest.raises(unseen.UnseenError):
        unseen.draw([1e-10], LOADS, "cell")


@pytest.mark.parametrize("table, spice, passed", [
    (1.0499e-9, 1e-9, True),     # just under 5 %
    (1.0501e-9, 1e-9, False),    # just past 5 %
    (11.9e-12, 10e-12, True),    # 1.9 ps, under the 2 ps floor
    (12.1e-12, 10e-12, False),   # 2.1 ps, past it
    (-0.96e-9, -1e-9, True),     # a negative delay by its size
])
def test_error_bound(table, spice, passed):
    assert unseen.error(table, spice)[1] is passed


def test_error_fails_on_non_finite_value():
    with pytest.raises(unseen.UnseenError):
        unseen.error(float("nan"), 1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_in_both_orders(order):
    rows = [{"miss_s": 1e-12, "bound_s": 2e-12, "name": "small"},
            {"miss_s": 3e-11, "bound_s": 5e-11, "name": "large"}]
    assert unseen.worst([rows[order[0]], rows[order[1]]])["name"] == "large"


def test_worst_of_nothing_fails():
    with pytest.raises(unseen.UnseenError):
        unseen.worst([])


def test_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(read.LibertyError):
        unseen.check_library(tmp_path / "none.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { area : 1.0; ')
    with pytest.raises(read.LibertyError):
        unseen.check_library(garbled)


# three-state arcs

THREE_STATE = Path(__file__).parent / "cases" / "liberty" / "nearvt" / "sky130_fd_sc_hd__ebufn_4.json"


def test_input_edges_of_each_arc():
    assert unseen.input_edges("ebufn_4", "A", "combinational") == ("rise", "fall")
    assert unseen.input_edges("ebufn_4", "TE_B", "three_state_enable") == ("fall",)
    assert unseen.input_edges("ebufn_4", "TE_B", "three_state_disable") == ("rise",)


def fake_runs(tasks_seen, delay_of):
    """runner.run that gives each simulated point the library's own value, less a share."""
    def run(function, tasks, name):
        tasks_seen.extend(tasks)
        if function is unseen._pulls_task:
            return [(2.0e5, 1.0e5) for _ in tasks], []
        results = []
        for cell, corner, pin, edge, points, slowest, timing_type, pulls in tasks:
            results.append({point: {out_edge: {"delay": delay_of(pin, timing_type, "cell", out_edge, point),
                                               "transition": delay_of(pin, timing_type, "transition", out_edge, point)}
                                    for out_edge in ("rise", "fall")} for point in points})
        return results, []
    return run


@pytest.mark.parametrize("share, passes", [(1.0, True), (1.0 / 1.051, False)])
def test_three_state_tables_are_compared(tmp_path, monkeypatch, share, passes):
    library_path = write.write("nearvt", [THREE_STATE], tmp_path / "lib" / "three" / "nearvt.lib")
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    records = unseen.nominal.record_folder(library_path)
    records.mkdir(parents=True)
    record = json.loads(THREE_STATE.read_text()) | {"slowest_s": 1e-6}
    (records / THREE_STATE.name).write_text(json.dumps(record))

    # the disable arc's fall delay is off by the share, everything else is the table's own
    tasks = []
    monkeypatch.setattr(unseen.runner, "run", table_runs(library_path, share, tasks))
    notes = []
    rows = unseen.check_library(library_path, notes)
    kinds = sorted({(row["related_pin"], row["timing_type"], row["table"]) for row in rows})
    print(f"{len(rows)} rows over {kinds}; not compared: {notes}")

    # every table but the disable transitions, the disable runs with the pulls
    assert notes == [f"nearvt ebufn_4 TE_B three_state_disable {edge}_transition" for edge in ("rise", "fall")]
    assert len(kinds) == 10 and ("TE_B", "three_state_disable", "rise_transition") not in kinds
    simulated = [(task[2], task[3], task[6], task[7]) for task in tasks if len(task) == 8]
    assert sorted(simulated) == [("A", "fall", "combinational", ()), ("A", "rise", "combinational", ()),
                                 ("TE_B", "fall", "three_state_enable", ()),
                                 ("TE_B", "rise", "three_state_disable", (2.0e5, 1.0e5))]
    missed = {(row["timing_type"], row["table"]) for row in rows if not row["pass"]}
    assert missed == (set() if passes else {("three_state_disable", "cell_fall")})


@pytest.mark.parametrize("field", [None, "fast", -1e-9])
def test_record_without_a_window_scale_fails(tmp_path, monkeypatch, field):
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    library = tmp_path / "lib" / "three" / "nearvt.lib"
    records = unseen.nominal.record_folder(library)
    records.mkdir(parents=True)
    record = json.loads(THREE_STATE.read_text())
    if field is not None:
        record["slowest_s"] = field
    (records / THREE_STATE.name).write_text(json.dumps(record))
    with pytest.raises(unseen.UnseenError, match="slowest_s") as error:
        unseen._slowest("ebufn_4", library)
    print(error.value)


# the disable pull against the characteriser's own run

RECORD = Path(__file__).parent / "cases" / "three_state" / "tt_025C_1v80" / "sky130_fd_sc_hd__ebufn_4.json"


@pytest.fixture(scope="module")
def ebufn_netlist(tmp_path_factory):
    folder = tmp_path_factory.mktemp("ebufn")
    extract.extract(["ebufn_4"], folder, tmp_path_factory.mktemp("scratch"))
    original = deck.EXTRACTED
    deck.EXTRACTED = folder
    yield folder
    deck.EXTRACTED = original


def test_disable_delay_repeats_the_record_at_a_grid_point(ebufn_netlist):
    record = json.loads(RECORD.read_text())
    arc = next(arc for arc in record["arcs"] if arc["timing_type"] == "three_state_disable")
    i, j = 7, 7
    point = (record["index"]["slew_s"][i], record["index"]["load_f"][j])
    pulls = unseen.pulls("ebufn_4", "tt_025C_1v80")

    def delays(resistances):
        task = ("ebufn_4", "tt_025C_1v80", "TE_B", "rise", [point], record["slowest_s"],
                "three_state_disable", resistances)
        found = unseen.simulate(task)[point]
        return {edge: found[edge]["delay"] for edge in ("rise", "fall")}

    found, swapped = delays(pulls), delays(tuple(reversed(pulls)))
    for edge in ("rise", "fall"):
        recorded = arc[f"cell_{edge}_s"][i][j]
        print(f"0 to Z is a rise, 1 to Z a fall. {edge}: record {recorded * 1e12:.3f} ps, again "
              f"{found[edge] * 1e12:.3f} ps, with the pulls swapped {swapped[edge] * 1e12:.3f} ps "
              f"(pulls {pulls[0]:.4g} and {pulls[1]:.4g} ohm)")
        assert found[edge] == pytest.approx(recorded, rel=5e-3, abs=0)
        assert abs(swapped[edge] / recorded - 1) > 0.05


# delay and transition stay a pair

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_slowest_run_keeps_its_own_transition(order):
    runs = [{"delay": 2e-9, "transition": 1e-9}, {"delay": 1e-9, "transition": 5e-9}]
    picked = unseen.slowest_run([runs[index] for index in order])
    assert picked == {"delay": 2e-9, "transition": 1e-9}


def test_slowest_run_of_nothing_fails():
    with pytest.raises(unseen.UnseenError, match="no simulated edge"):
        unseen.slowest_run([])


# libraries read before the first run, and a failing report kept out of reports/

def three_state_library(tmp_path, corner="nearvt"):
    """ebufn_4's library at one corner, with its record where the check looks for it."""
    record = json.loads(THREE_STATE.read_text()) | {"slowest_s": 1e-6}
    record["corner"]["name"] = corner
    source = tmp_path / "records" / corner / THREE_STATE.name
    source.parent.mkdir(parents=True)
    source.write_text(json.dumps(record))
    library = write.write(corner, [source], tmp_path / "lib" / "three" / f"{corner}.lib")
    records = unseen.nominal.record_folder(library)
    records.mkdir(parents=True)
    (records / THREE_STATE.name).write_text(json.dumps(record))
    return library


def table_runs(library_path, share, tasks=None):
    """fake_runs giving each point the library's own value, the disable fall delay times share."""
    library = read.read(library_path)
    header = unseen.liberty_header.from_group(library.group, library_path.name)
    timings = {(timing.related_pin, timing.timing_type): timing
               for timing in library.cells["sky130_fd_sc_hd__ebufn_4"].pins["Z"].timing}

    def delay_of(pin, timing_type, kind, out_edge, point):
        name = f"cell_{out_edge}" if kind == "cell" else f"{out_edge}_transition"
        table = timings[(pin, timing_type)].tables.get(name)
        if table is None or table.index_1 is None:
            return 1e-9
        value = table.lookup(point[0] / header.time, point[1] / header.capacitance) * header.time
        return value * share if (timing_type, kind, out_edge) == ("three_state_disable", "cell", "fall") else value

    return fake_runs([] if tasks is None else tasks, delay_of)


@pytest.mark.parametrize("fault", ["cut in half", "no record"])
def test_every_library_is_read_before_the_first_run(tmp_path, monkeypatch, fault):
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    good = three_state_library(tmp_path / "good", "nearvt")
    broken = three_state_library(tmp_path / "broken", "hotidle")
    if fault == "cut in half":
        text = broken.read_text()
        broken.write_text(text[:len(text) // 2])
    else:
        (unseen.nominal.record_folder(broken) / THREE_STATE.name).unlink()

    def no_runs(function, tasks, name):
        raise AssertionError(f"{name}: {len(tasks)} runs started before every library was read")

    monkeypatch.setattr(unseen.runner, "run", no_runs)
    report = tmp_path / "unseen.md"
    with pytest.raises((unseen.UnseenError, read.LibertyError), match="hotidle") as error:
        unseen.main([str(good), str(broken), "--report", str(report)])
    print(f"{fault}: {error.value}")
    assert not report.exists()


@pytest.mark.parametrize("share, kept", [(1.0 / 1.051, True), (1.0, False)])
def test_a_failing_report_never_replaces_the_committed_one(tmp_path, monkeypatch, share, kept):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    library = three_state_library(tmp_path, "nearvt")
    committed = tmp_path / "reports" / "unseen.md"
    committed.parent.mkdir()
    committed.write_text("Made by `python -m warmvt unseen` at commit 53b289847d39.\n\nthe committed figures\n")
    before = committed.read_text()
    monkeypatch.setattr(unseen.runner, "run", table_runs(library, share))
    status = unseen.main([str(library)])
    failed = tmp_path / "build" / "report" / "unseen.md"
    outcome = "kept" if committed.read_text() == before else "replaced"
    print(f"share {share:.4f}: exit {status}, committed report {outcome}")
    assert status == (1 if kept else 0)
    assert (committed.read_text() == before) is kept
    assert failed.exists() is kept


def test_rows_of_a_corner_beyond_the_models_range_are_marked():
    rows = [{"corner": corner, "cell": "sky130_fd_sc_hd__buf_1", "related_pin": "A", "timing_type": "combinational",
             "table": "cell_rise", "table_s": 1e-6, "spice_s": 1e-6, "slew_s": 1e-6, "load_f": 1e-15,
             "error_pct": 0.1, "miss_s": 1e-9, "bound_s": 5e-8, "pass": True} for corner in ("coldstart", "hotidle")]
    lines = unseen.summary(rows)
    print("\n".join(lines))
    assert lines[2].startswith("| coldstart | buf_1 |")
    assert lines[3].startswith("| hotidle (extrapolation) | buf_1 |")

"""Reported points between grid values: judging, listing and bad input"""

import json
import shutil
from pathlib import Path

import pytest

from warmvt.checks import between, unseen
from warmvt.liberty import read, write

ROOT = Path(__file__).resolve().parents[1]
# clkinv_8 at hotidle on the grid of two refinement rounds alone, 25 slews by 24 loads
OLD_GRID = Path(__file__).parent / "cases" / "records" / "hotidle" / "sky130_fd_sc_hd__clkinv_8.json"
POINT = ("hotidle", "clkinv_8", "A", "cell_rise", 23.95e-6, 14.07e-15)


def hotidle_library(tmp_path, record=OLD_GRID):
    """clkinv_8's hotidle library, with its record where the check looks for it."""
    library = write.write("hotidle", [record], tmp_path / "lib" / "ci" / "hotidle.lib")
    records = unseen.nominal.record_folder(library)
    records.mkdir(parents=True, exist_ok=True)
    shutil.copy(record, records / record.name)
    return library


@pytest.fixture
def library(tmp_path, monkeypatch):
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    return hotidle_library(tmp_path)


def table_value(library, point=POINT):
    parsed = read.read(library)
    header = unseen.liberty_header.from_group(parsed.group, library.name)
    timing = parsed.cells["sky130_fd_sc_hd__clkinv_8"].pins["Y"].timing[0]
    return timing.tables[point[3]].lookup(point[4] / header.time, point[5] / header.capacitance) * header.time


def fake_runs(delay_of, seen=None):
    """runner.run giving the rising output the delay that delay_of picks, the falling one 1 us."""
    def run(function, tasks, name):
        if seen is not None:
            seen.extend(tasks)
        results = []
        for cell, corner, pin, edge, points, slowest, timing_type, pulls in tasks:
            results.append({point: {"rise" if edge == "fall" else "fall": {
                "delay": delay_of(point) if edge == "fall" else 1e-6, "transition": 1e-6}} for point in points})
        return results, []
    return run


@pytest.mark.parametrize("share, passed", [(0.0499, True), (0.0501, False), (-0.0499, True), (-0.0501, False)])
def test_a_point_just_inside_and_just_past_the_bound(library, monkeypatch, share, passed):
    table = table_value(library)
    assert abs(table) > 1e-10           # 5 % of it is past the 2 ps floor
    measured = table / (1 + share)      # so that the table is off by share of the measured delay
    monkeypatch.setattr(between.runner, "run", fake_runs(lambda point: measured))
    rows = between.check([library], [POINT])
    print(f"share {share}: table {table:.6g} s, ngspice {measured:.6g} s, {rows[0]['error_pct']:.3f} %")
    assert len(rows) == 1 and rows[0]["pass"] is passed
    assert rows[0]["table"] == "cell_rise" and rows[0]["spice_s"] == measured


def test_each_point_runs_in_a_session_of_its_own(library, monkeypatch):
    seen = []
    points = [POINT, ("hotidle", "clkinv_8", "A", "rise_transition", 18.19e-6, 7.66e-15)]
    monkeypatch.setattr(between.runner, "run", fake_runs(lambda point: 1e-6, seen))
    rows = between.check([library], points)
    assert [len(task[4]) for task in seen] == [1] * 4
    assert sorted((task[3], task[4][0]) for task in seen) == sorted(
        (edge, point[4:]) for point in points for edge in ("rise", "fall"))
    assert [row["table"] for row in rows] == ["cell_rise", "rise_transition"]


@pytest.mark.parametrize("point, message", [
    (("hotidle", "clkinv_8", "A", "cell_rise", 30e-6, 14.07e-15), "outside the grid"),
    (("hotidle", "clkinv_8", "A", "cell_rise", 23.95e-6, 1e-16), "outside the grid"),
    (("hotidle", "clkinv_8", "B", "cell_rise", 23.95e-6, 14.07e-15), "no clkinv_8 B arc"),
    (("hotidle", "buf_1", "A", "cell_rise", 23.95e-6, 14.07e-15), "no buf_1 A arc"),
    (("nearvt", "clkinv_8", "A", "cell_rise", 23.95e-6, 14.07e-15), "no library of nearvt"),
    (("hotidle", "clkinv_8", "A", "cell_middle", 23.95e-6, 14.07e-15), "no cell_middle table"),
])
def test_a_point_that_cannot_be_judged_fails_before_any_run(library, monkeypatch, point, message):
    def no_runs(function, tasks, name):
        raise AssertionError("a run started")

    monkeypatch.setattr(between.runner, "run", no_runs)
    with pytest.raises(between.BetweenError, match=message) as error:
        between.check([library], [point])
    print(error.value)


def test_a_missing_or_garbled_library_fails(tmp_path):
    with pytest.raises(read.LibertyError):
        between.check([tmp_path / "none.lib"])
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { area : 1.0; ')
    with pytest.raises(read.LibertyError):
        between.check([garbled])


@pytest.mark.parametrize("listed", [True, False])
def test_a_miss_stands_only_where_its_row_lists_it(tmp_path, monkeypatch, listed):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    monkeypatch.setattr(between, "REPORTED", (POINT,))
    library = hotidle_library(tmp_path)
    pending = tmp_path / "signoff" / "pending"
    rows = [line for line in pending.read_text().splitlines() if not line.startswith("own:between:")]
    if listed:
        rows.append("own:between:sky130_fd_sc_hd__clkinv_8/A/cell_rise/hotidle  a listed miss for this test")
    pending.write_text("\n".join(rows) + "\n")
    monkeypatch.setattr(between.runner, "run", fake_runs(lambda point: 2 * table_value(library)))
    report = tmp_path / "reports" / "between.md"
    status = between.main([str(library)])
    text = (report if listed else tmp_path / "build" / "report" / "between.md").read_text()
    print(text)
    assert status == (0 if listed else 1)
    assert report.exists() is listed
    assert ("listed miss" if listed else "FAIL") in text


def test_the_tables_of_two_refinement_rounds_miss_at_the_reported_points(tmp_path, monkeypatch, extracted):
    # the grid that two rounds left at hotidle, against direct ngspice at the three points
    monkeypatch.setattr(unseen.nominal, "CHAR", tmp_path / "char")
    library = hotidle_library(tmp_path)
    rows = between.check([library])
    for row in rows:
        print(f"{row['slew_s'] * 1e6:.4g} us, {row['load_f'] * 1e15:.4g} fF: table {row['table_s'] * 1e9:.4f} ns, "
              f"ngspice {row['spice_s'] * 1e9:.4f} ns, miss {row['miss_s'] * 1e9:.3f} ns against "
              f"{row['bound_s'] * 1e9:.3f} ns")
    assert len(rows) == len(between.REPORTED) == 3
    assert not any(row["pass"] for row in rows)
    assert rows[0]["table_s"] < 0 < rows[0]["spice_s"]

"""Pin capacitance check: charge, run ends, bound, library faults and planted mutants"""

import json
import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from warmvt.cells import extract
from warmvt.checks import capacitance
from warmvt.liberty import read, write
from warmvt.spice import deck

# nand3_2 at tt_025C_1v80 as the CI build of commit a317e86 recorded it
ROOT = Path(__file__).resolve().parents[1]
RECORD = Path(__file__).parent / "cases" / "capacitance" / "tt_025C_1v80" / "sky130_fd_sc_hd__nand3_2.json"
TT = "tt_025C_1v80"
FEMTO = 1e-15


# charge and run ends

def test_charge_of_a_known_current():
    time_axis = np.linspace(0.0, 10e-9, 1001)

    # a triangle of 20 uA over 2 to 4 ns carries 20 fC, on a static current that steps at 3 ns
    pulse = np.interp(time_axis, [0, 2e-9, 3e-9, 4e-9, 10e-9], [0, 0, 20e-6, 0, 0])
    leak_before, leak_after = 3e-9, -1e-9
    into_pin = pulse + np.where(time_axis < 3e-9, leak_before, leak_after)

    # the trapezoidal rule sees the sampled step as a ramp from 2.99 to 3 ns, so split at its middle
    charge = capacitance.edge_charge(time_axis, into_pin, 2.995e-9, 8e-9, leak_before, leak_after)
    print(f"charge {charge / FEMTO:.6f} fC, expected 20 fC")
    assert charge == pytest.approx(20e-15, rel=1e-9, abs=0)


@pytest.mark.parametrize("split", [0.0, 8e-9, 9e-9])
def test_split_outside_the_run_fails(split):
    time_axis = np.linspace(0.0, 10e-9, 101)
    with pytest.raises(capacitance.CapacitanceError, match="split"):
        capacitance.edge_charge(time_axis, 0 * time_axis, split, 8e-9, 0.0, 0.0)


def _settling(vdd, t0, tau, rising=True):
    time_axis = np.linspace(0.0, t0 + 20 * tau, 200001)
    moved = np.where(time_axis > t0, 1 - np.exp(-(time_axis - t0) / tau), 0.0)
    return time_axis, vdd * (moved if rising else 1 - moved)


# the tail is 6 times the lesser of the two transitions, or 2 of the point's own, whichever is longer
@pytest.mark.parametrize("transition, settle, tail", [
    (1e-9, 0.2e-9, 2e-9), (0.2e-9, 1e-9, 1.2e-9), (1e-9, 0.5e-9, 3e-9), (0.5e-9, 1e-9, 3e-9), (1e-9, None, 6e-9)])
@pytest.mark.parametrize("rising", [True, False])
def test_driven_run_ends_past_its_stop_by_the_tail(transition, settle, tail, rising):
    vdd, t0, tau = 0.9, 1e-9, 0.5e-9
    time_axis, out = _settling(vdd, t0, tau, rising)
    end = capacitance.driven_end(time_axis, out, vdd, "rise" if rising else "fall", 0.5e-9, transition, settle)
    stop = t0 + tau * math.log(1 / (1 - capacitance.SETTLE))
    print(f"transition {transition}, settle {settle}: end {end:.6g} s, expected {stop + tail:.6g} s")
    assert end == pytest.approx(stop + tail, rel=1e-6)


def test_output_past_its_stop_before_the_ramp_ends():
    # a fast cell settles before its input ramp has ended, and the stop waits for the ramp
    time_axis, out = _settling(1.8, 1e-9, 0.1e-9)
    end = capacitance.driven_end(time_axis, out, 1.8, "rise", 3e-9, 0.2e-9, None)
    print(f"end {end:.6g} s")
    assert end == pytest.approx(3e-9 + 6 * 0.2e-9, rel=1e-12)


@pytest.mark.parametrize("settle, tail_share", [(1e-10, None), (1e-7, 1.0), (None, 1.0)])
def test_disable_run_ends_by_the_lesser_transition(settle, tail_share):
    # a disabled output at vdd pulled towards 0 from 1 ns with a time constant of 2 ns
    vdd, t0, tau = 1.2, 1e-9, 2e-9
    time_axis, out = _settling(vdd, t0, tau, rising=False)
    moves = capacitance.disable_moves(time_axis, out, vdd, "fall", 0.5e-9)
    expected = [t0 + tau * math.log(1 / (1 - share)) for share in capacitance.DISABLE_MOVES]
    transition = expected[1] - expected[0]
    end = capacitance.disable_end(moves, 0.5e-9, settle)
    tail = capacitance.TAIL_SETTLE * (settle if tail_share is None else transition)
    print(f"moves {moves}, expected {expected}; settle {settle}: end {end:.6g} s")
    assert moves == pytest.approx(expected, rel=1e-6)
    assert end == pytest.approx(expected[2] + tail, rel=1e-6)


# bound

@pytest.mark.parametrize("share, result", [(1 - 1e-6, "pass"), (1 + 1e-6, "miss")])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_inside_and_past_the_bound(share, result, sign):
    simulated = 4.7 * FEMTO
    library = simulated * (1 + sign * share * capacitance.BOUND_SHARE)
    judged = capacitance.judge(library, simulated, simulated)
    print(f"library {library / FEMTO:.9f} fF against {simulated / FEMTO:.4f} fF: "
          f"{100 * judged['error_share']:+.6f} %, {judged['result']}")
    assert judged["result"] == result


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_row_of_each_corner_in_both_orders(order):
    rows = [{"corner": TT, "cell": "nand3_2", "pin": "B", "edge": "rise", "error_share": -0.004},
            {"corner": TT, "cell": "nand3_2", "pin": "C", "edge": "fall", "error_share": 0.001}]
    lines = capacitance.worst_lines([rows[k] for k in order])
    print("\n".join(lines))
    assert lines[2] == f"| {TT} | 0.400 | nand3_2 B rise |"


def test_pull_states_of_ebufn_4():
    states = capacitance.drive_states("ebufn_4")
    print(states)
    assert states == {"rise": {"TE_B": 0, "A": 0}, "fall": {"TE_B": 0, "A": 1}}


# libraries written from the record

def _library(tmp_path, change=None, name=TT):
    data = json.loads(RECORD.read_text())
    if change:
        change(data)
    folder = tmp_path / name
    folder.mkdir()
    path = folder / RECORD.name
    path.write_text(json.dumps(data))
    return write.write(TT, [path], tmp_path / f"{name}.lib")


def _swap(data):
    for pin in data["pins"].values():
        pin["rise_capacitance_f"], pin["fall_capacitance_f"] = pin["fall_capacitance_f"], pin["rise_capacitance_f"]


def _scale(data):
    for pin in data["pins"].values():
        pin["rise_capacitance_f"] *= 1.3
        pin["fall_capacitance_f"] *= 1.3


def _runner(result):
    def run(function, tasks, name):
        print(f"  {name}: {len(tasks)} tasks, each given the one stored second simulation")
        return [result] * len(tasks), []
    return run


def _as_simulated(library):
    """A second simulation that returns the library's own values."""
    _, _, entries = capacitance.read_library(library)
    return {pin: {edge: {"capacitance_f": value, "runs": []} for edge, value in found["library_f"].items()}
            for pin, found in entries[0]["pins"].items()}


def _no_runs(function, tasks, name):
    raise AssertionError(f"{name}: {len(tasks)} runs started while a library was broken")


def test_missing_and_garbled_library_fail_before_any_run(tmp_path, monkeypatch, capsys):
    good = _library(tmp_path)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(capacitance, "RESULT", tmp_path / "build" / "capacitance.json")
    monkeypatch.setattr(capacitance.runner, "run", _no_runs)
    committed = tmp_path / "reports" / "capacitance.md"
    committed.parent.mkdir()
    committed.write_text("Made by `python -m warmvt capacitance` at commit a317e860a4d5.\n\nthe committed figures\n")
    before = committed.read_text()
    missing = tmp_path / "none.lib"
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { area : 1.0; ')
    for path in (missing, garbled):
        assert capacitance.main([str(good), str(path)]) == 1
        failed = [line for line in capsys.readouterr().err.splitlines() if "FAIL " in line]
        print(failed)
        assert len(failed) == 1 and path.name in failed[0]
    assert committed.read_text() == before
    assert not (tmp_path / "build" / "report" / "capacitance.md").exists()


@pytest.mark.parametrize("old, new, message", [
    ('pin ("C") {', 'pin ("D") {', "no pin C"),
    ("fall_capacitance : 0.004673856;", "", "pin C: no fall_capacitance"),
    ("rise_capacitance : 0.004763067;", "rise_capacitance : 0.00476x;", "is not a number"),
    ("rise_capacitance : 0.004763067;", "rise_capacitance : -0.004763067;", "is not positive"),
])
def test_pin_faults_fail(tmp_path, old, new, message):
    library = _library(tmp_path)
    text = library.read_text()
    assert text.count(old) == 1
    library.write_text(text.replace(old, new))
    with pytest.raises((capacitance.CapacitanceError, read.LibertyError), match=message) as error:
        capacitance.read_library(library)
    print(error.value)


def test_tables_off_one_grid_fail(tmp_path):
    # move the first slew of one table, keeping its length
    library = _library(tmp_path)
    text = library.read_text()
    start = text.index('index_1 ("', text.index("rise_transition (")) + len('index_1 ("')
    library.write_text(text[:start] + "0.0039" + text[text.index(",", start):])
    with pytest.raises(capacitance.CapacitanceError, match="not on the grid") as error:
        capacitance.read_library(library)
    print(error.value)


def test_failed_second_simulation_is_not_a_pass(tmp_path, monkeypatch, capsys):
    library = _library(tmp_path)
    result = tmp_path / "build" / "capacitance.json"
    monkeypatch.setattr(capacitance, "RESULT", result)

    def run(function, tasks, name):
        return [None] * len(tasks), [(task, "SpiceError: timestep too small\ntraceback") for task in tasks]

    monkeypatch.setattr(capacitance.runner, "run", run)
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    monkeypatch.chdir(tmp_path)
    assert capacitance.main([str(library)]) == 1
    rows = json.loads(result.read_text())["rows"]
    print(f"results: {[row['result'] for row in rows]}")
    assert [row["result"] for row in rows] == ["failed"] * 6

    # the failing run's report goes under build/, never over the committed one
    assert not (tmp_path / "reports" / "capacitance.md").exists()
    failed = tmp_path / "build" / "report" / "capacitance.md"
    assert failed.read_text().startswith("Made by `python -m warmvt capacitance`")


def test_passing_run_writes_its_report(tmp_path, monkeypatch):
    library = _library(tmp_path)
    monkeypatch.setattr(capacitance, "RESULT", tmp_path / "build" / "capacitance.json")
    monkeypatch.setattr(capacitance.runner, "run", _runner(_as_simulated(library)))
    report = tmp_path / "reports" / "capacitance.md"
    assert capacitance.main([str(library), "--report", str(report)]) == 0
    text = report.read_text()
    print(text.splitlines()[0])
    assert text.startswith("Made by `python -m warmvt capacitance`")
    assert f"| {TT} | nand3_2 | C | fall |" in text
    assert not (tmp_path / "build" / "capacitance.md").exists()


# real ngspice: nand3_2 at tt_025C_1v80, one deck load

@pytest.fixture(scope="module")
def simulated(tmp_path_factory):
    """The second simulation of nand3_2 at tt_025C_1v80 at the record's middle grid point."""
    folder = tmp_path_factory.mktemp("extracted")
    extract.extract(["nand3_2"], folder=folder, scratch=tmp_path_factory.mktemp("magic"))
    original = deck.EXTRACTED
    deck.EXTRACTED = folder
    try:
        library = _library(tmp_path_factory.mktemp("correct"))
        corner, header, entries = capacitance.read_library(library)
        task = capacitance.make_task(corner, header, entries[0])
        result = capacitance.simulate(task)
    finally:
        deck.EXTRACTED = original
    for pin, edges in result.items():
        print(f"  {pin}: rise {edges['rise']['capacitance_f'] / FEMTO:.4f} fF, "
              f"fall {edges['fall']['capacitance_f'] / FEMTO:.4f} fF")
    return task, result


def _check(tmp_path, monkeypatch, simulated, change=None):
    task, result = simulated
    library = _library(tmp_path, change)
    corner, header, entries = capacitance.read_library(library)
    assert capacitance.make_task(corner, header, entries[0]) == task
    monkeypatch.setattr(capacitance.runner, "run", _runner(result))
    rows, failures = capacitance.check_libraries([library])
    for row in rows:
        print(f"  {row['pin']} {row['edge']}: library {row['library_f'] / FEMTO:.4f} fF, second simulation "
              f"{row['simulated_f'] / FEMTO:.4f} fF, {100 * row['error_share']:+.3f} %, {row['result']}")
    assert not failures
    return {(row["pin"], row["edge"]): row["result"] for row in rows}


def test_correct_library_passes(tmp_path, monkeypatch, simulated):
    results = _check(tmp_path, monkeypatch, simulated)
    assert set(results.values()) == {"pass"}


def test_swapped_rise_and_fall_fail_at_C(tmp_path, monkeypatch, simulated):
    results = _check(tmp_path, monkeypatch, simulated, _swap)
    assert results[("C", "rise")] == "miss" and results[("C", "fall")] == "miss"
    assert results[("B", "rise")] == "miss" and results[("B", "fall")] == "miss"


def test_capacitance_scaled_by_1_3_fails(tmp_path, monkeypatch, simulated):
    results = _check(tmp_path, monkeypatch, simulated, _scale)
    assert set(results.values()) == {"miss"}

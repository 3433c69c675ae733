"""Internal energy check: arithmetic, bound, point choice, faults and mutants"""

import json
import shutil
from pathlib import Path

import numpy as np
import pytest

from warmvt.cells import arc
from warmvt.checks import energy
from warmvt.liberty import read, write

ROOT = Path(__file__).resolve().parents[1]
RECORDS = Path(__file__).parent / "cases" / "records"
TT = "tt_025C_1v80"
FEMTO = 1e-15


# synthetic waveforms

def _wave(time, points):
    """Piecewise-linear wave through (time, value) corners, sampled on the time axis."""
    corner_times, values = zip(*points)
    return np.interp(time, corner_times, values)


def _runs(out_edge):
    """An edge run and two quiet runs whose currents are known in closed form."""
    time = np.linspace(0.0, 10e-9, 1001)
    volts = {"vpwr": 1.0, "vgnd": 0.0, "vpb": 1.2, "vnb": 0.1}
    leak_before, leak_after, body = 2e-9, 5e-9, 1e-9

    # a triangle of 100 uA over 2 to 4 ns carries 100 fC, and VNB takes back 3 fC
    pulse = _wave(time, [(0, 0), (2e-9, 0), (3e-9, 100e-6), (4e-9, 0), (10e-9, 0)])
    returned = _wave(time, [(0, 0), (2e-9, 0), (3e-9, 3e-6), (4e-9, 0), (10e-9, 0)])
    step = np.where(time < 3e-9, leak_before, leak_after)
    rising = _wave(time, [(0, 0), (2e-9, 0), (4e-9, 1.0), (10e-9, 1.0)])
    out = rising if out_edge == "rise" else 1.0 - rising
    edge_run = {"time": time, "volts": volts, "out": out, "vpwr": -(step + pulse),
                "vgnd": 0 * time, "vpb": -body + 0 * time, "vnb": returned}
    before = {"time": time, "volts": volts, "out": out[:1] + 0 * time,
              "vpwr": -leak_before + 0 * time, "vgnd": 0 * time, "vpb": -body + 0 * time, "vnb": 0 * time}
    after = {"time": time, "volts": volts, "out": out[-1:] + 0 * time,
             "vpwr": -leak_after + 0 * time, "vgnd": 0 * time, "vpb": -body + 0 * time, "vnb": 0 * time}
    return edge_run, before, after


@pytest.mark.parametrize("out_edge, load, expected", [
    ("rise", 40e-15, 100e-15 - 0.1 * 3e-15 - 40e-15),
    ("fall", 40e-15, 100e-15 - 0.1 * 3e-15),
])
def test_arithmetic_on_known_currents(out_edge, load, expected):
    edge_run, before, after = _runs(out_edge)

    # The trapezoid rule sees the sampled leakage step as a ramp from 2.99 to 3 ns, so the
    # quiet runs split at its middle for the closed form to hold exactly.
    split = 2.995e-9
    result = energy.internal_energy(edge_run, before, after, split, 1.0, load, out_edge)
    print(f"{out_edge}: internal {result['energy_j'] / FEMTO:.6f} fJ, expected {expected / FEMTO:.6f} fJ, "
          f"leakage {sum(result['leakage_j'].values()) / FEMTO:.6f} fJ")
    assert result["energy_j"] == pytest.approx(expected, rel=1e-9, abs=0)
    assert result["drawn_j"]["vnb"] == pytest.approx(-0.1 * 3e-15, rel=1e-9, abs=0)
    assert sum(result["leakage_j"].values()) == pytest.approx(
        2e-9 * split + 5e-9 * (10e-9 - split) + 1.2e-9 * 10e-9, rel=1e-9, abs=0)


def test_leakage_split_outside_the_run_fails():
    edge_run, before, after = _runs("rise")
    with pytest.raises(energy.EnergyError):
        energy.internal_energy(edge_run, before, after, 11e-9, 1.0, 40e-15, "rise")


def test_short_quiet_run_fails():
    edge_run, before, after = _runs("rise")
    short = {name: value[:500] if isinstance(value, np.ndarray) else value for name, value in after.items()}
    with pytest.raises(energy.EnergyError):
        energy.internal_energy(edge_run, before, short, 3e-9, 1.0, 40e-15, "rise")


def test_load_energy_needs_a_known_edge():
    assert energy.load_energy(0.5, 10e-15, 0.0, 0.5, "rise") == pytest.approx(2.5e-15)
    assert energy.load_energy(0.5, 10e-15, 0.5, 0.0, "fall") == 0.0
    with pytest.raises(energy.EnergyError):
        energy.load_energy(0.5, 10e-15, 0.0, 0.5, "up")


# bound and faults

RISE, FALL, LOAD, VDD = 3.7 * FEMTO, -0.4 * FEMTO, 20e-15, 0.5


@pytest.mark.parametrize("share, result", [(1 - 1e-6, "pass"), (1 + 1e-6, "miss")])
@pytest.mark.parametrize("sign", [1, -1])
def test_error_just_inside_and_past_the_bound(share, result, sign):
    limit = energy.bound(RISE, FALL)
    simulated = RISE - sign * share * limit
    judged = energy.judge(RISE, FALL, LOAD, VDD, simulated)
    print(f"error {judged['error_j'] / FEMTO:+.6f} fJ against {judged['bound_j'] / FEMTO:.6f} fJ: "
          f"{judged['result']}")
    assert judged["result"] == result


@pytest.mark.parametrize("fault", ["factor", "missing_cv2", "doubled_cv2", "swapped"])
def test_each_fault_is_caught(fault):
    value, other = energy.faults(RISE, FALL, LOAD, VDD)[fault]
    judged = energy.judge(value, other, LOAD, VDD, RISE)
    print(f"{fault}: library {value / FEMTO:.4f} fJ against {RISE / FEMTO:.4f} fJ: {judged['result']}")
    assert judged["result"] == "miss"


def test_fault_inside_the_bound_leaves_the_row_undecided():
    # a load so small that one C vdd^2 lies inside the bound
    load = 0.5 * energy.bound(RISE, FALL) / VDD ** 2
    judged = energy.judge(RISE, FALL, load, VDD, RISE)
    print(f"caught: {judged['caught']}")
    assert judged["caught"]["missing_cv2"] is False
    assert judged["result"] == "undecided"


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_point_with_the_greatest_smallest_margin_in_both_orders(order):
    # the first load lets one C vdd^2 sit near the bound, the second clears every margin
    loads = [0.5e-15, 50e-15]
    rise = np.array([[RISE, RISE]])
    fall = np.array([[FALL, FALL]])
    columns = list(order)
    point, score = energy.choose_point(rise[:, columns], fall[:, columns], [loads[k] for k in columns], VDD)
    print(f"order {order}: point {point}, smallest margin {score:.3f}")
    assert columns[point[1]] == 1
    assert score == pytest.approx(min(energy.margins(RISE, FALL, loads[1], VDD).values()))


@pytest.mark.parametrize("binding", ["factor", "load", "swap"])
def test_smallest_margin_is_the_one_that_binds(binding):
    cases = {"factor": (0.05 * FEMTO, 4 * FEMTO, 1e-12), "load": (4 * FEMTO, -0.5 * FEMTO, 1e-18),
             "swap": (4 * FEMTO, 3.9 * FEMTO, 1e-12)}
    rise, fall, load = cases[binding]
    found = energy.margins(rise, fall, load, VDD)
    print(f"{binding}: {found}")
    assert min(found, key=found.get) == binding


def test_mismatched_tables_fail():
    with pytest.raises(energy.EnergyError):
        energy.choose_point(np.ones((2, 3)), np.ones((3, 2)), [1e-15, 2e-15, 3e-15], VDD)


# libraries written from the records

def _library(tmp_path, corner, change=None, cells=None):
    """A library written from copies of the records, each passed through change first."""
    folder = tmp_path / "records" / corner
    folder.mkdir(parents=True)
    sources = sorted((RECORDS / corner).glob("*.json"))
    if not sources:
        raise FileNotFoundError(f"{RECORDS / corner}: no records")
    paths = []
    for source in sources:
        data = json.loads(source.read_text())
        if cells and not any(source.name.endswith(f"__{cell}.json") for cell in cells):
            continue
        if change:
            change(data)
        path = folder / source.name
        path.write_text(json.dumps(data))
        paths.append(path)
    return write.write(corner, paths, tmp_path / f"{corner}.lib")


def _uniform(rise, fall):
    def change(data):
        for arc in data["arcs"]:
            arc["rise_energy_j"] = np.full(np.shape(arc["rise_energy_j"]), rise).tolist()
            arc["fall_energy_j"] = np.full(np.shape(arc["fall_energy_j"]), fall).tolist()
    return change


def _fake_runner(simulated):
    def run(function, tasks, name):
        print(f"  {name}: {len(tasks)} faked second simulations")
        return [{"energy_j": simulated(task), "runs": []} for task in tasks], []
    return run


@pytest.mark.parametrize("excess, decided", [(1 + 1e-3, True), (1 - 1e-3, False)])
def test_margin_just_past_one_on_each_side(tmp_path, monkeypatch, excess, decided):
    # equal loads aside, swapped edges bind: |rise - fall| = excess times the bound
    share = energy.BOUND_SHARE * excess
    rise = 1e-13
    fall = rise * (1 - share) / (1 + share)
    library = _library(tmp_path, TT, _uniform(rise, fall), cells=["clkinv_8"])
    monkeypatch.setattr(energy.runner, "run", _fake_runner(lambda task: rise if task[3] == "rise" else fall))
    rows = energy.check_library(library)
    for row in rows:
        print(f"{row['edge']}: margins {row['margins']}, {row['result']}")
    assert all((row["result"] == "pass") is decided for row in rows)
    assert all((row["result"] == "undecided") is (not decided) for row in rows)


def test_failed_second_simulation_is_not_a_pass(tmp_path, monkeypatch, capsys):
    library = _library(tmp_path, TT, cells=["buf_1"])

    def run(function, tasks, name):
        return [None] * len(tasks), [(task, "SpiceError: timestep too small\ntraceback") for task in tasks]

    monkeypatch.setattr(energy.runner, "run", run)
    monkeypatch.setattr(energy, "RESULT", tmp_path / "energy.json")
    assert energy.main([str(library), "--report", str(tmp_path / "energy.md")]) == 1
    rows = json.loads((tmp_path / "energy.json").read_text())["rows"]
    print(f"results: {[row['result'] for row in rows]}")
    assert [row["result"] for row in rows] == ["failed", "failed"]


def test_missing_and_garbled_library_fail(tmp_path, capsys):
    missing = tmp_path / "none.lib"
    with pytest.raises(read.LibertyError, match="none.lib"):
        energy.check_library(missing)
    garbled = tmp_path / "garbled.lib"
    garbled.write_text('library ("x") { cell ("y") { area : 1.0; ')
    with pytest.raises(read.LibertyError, match="garbled.lib"):
        energy.check_library(garbled)
    for path in (missing, garbled):
        assert energy.main([str(path), "--report", str(tmp_path / "energy.md")]) == 1
        failed = [line for line in capsys.readouterr().err.splitlines() if "FAIL" in line]
        print(failed)
        assert len(failed) == 1 and path.name in failed[0]


def test_library_without_a_power_table_fails(tmp_path):
    library = _library(tmp_path, TT, cells=["buf_1"])
    library.write_text(library.read_text().replace("fall_power (", "fall_energy ("))
    with pytest.raises(energy.EnergyError, match="no fall_power"):
        energy.check_library(library)


# the enable arc of ebufn_4

THREE_STATE = Path(__file__).parent / "cases" / "liberty" / "nearvt" / "sky130_fd_sc_hd__ebufn_4.json"


def _three_state_library(tmp_path):
    return write.write("nearvt", [THREE_STATE], tmp_path / "nearvt.lib")


def test_enable_energy_is_named_not_covered(tmp_path, monkeypatch, capsys):
    library = _three_state_library(tmp_path)
    monkeypatch.setattr(energy.runner, "run", _fake_runner(lambda task: 0.0))
    monkeypatch.setattr(energy.pending, "covers", lambda key: None)
    monkeypatch.setattr(energy, "RESULT", tmp_path / "energy.json")
    rows = energy.check_library(library)
    enable = [row for row in rows if row["pin"] == "TE_B"]
    print(f"TE_B rows: {[(row['edge'], row['result']) for row in enable]}")
    assert [(row["edge"], row["result"]) for row in enable] == [("rise", "not covered"), ("fall", "not covered")]
    assert all(row["key"] == "own:energy:ebufn_4/TE_B/three_state_enable" for row in enable)
    assert all("simulated_j" not in row for row in enable)
    assert {row["pin"] for row in rows} == {"A", "TE_B"}

    # the statement is printed and written, and the check fails
    report = tmp_path / "energy.md"
    assert energy.main([str(library), "--report", str(report)]) == 1
    printed = [line for line in capsys.readouterr().err.splitlines() if "NOT COVERED" in line]
    print("\n".join(printed))
    assert len(printed) == 2
    assert all("three_state_enable arc's energy, which this check does not simulate" in line for line in printed)
    assert "| nearvt | ebufn_4 TE_B | rise |" in report.read_text()


def test_listed_enable_energy_does_not_fail(tmp_path, monkeypatch):
    library = _three_state_library(tmp_path)
    keys = []

    def covers(key):
        keys.append(key)
        return ("own:energy:ebufn_4/TE_B/*", "a reason")

    monkeypatch.setattr(energy.pending, "covers", covers)
    monkeypatch.setattr(energy, "RESULT", tmp_path / "energy.json")
    monkeypatch.setattr(energy.runner, "run", _fake_runner(lambda task: 0.0))
    rows = energy.check_library(library)
    print(f"results: {[(row['pin'], row['edge'], row['result']) for row in rows]}, keys asked {keys}")
    assert [row["result"] for row in rows if row["pin"] == "TE_B"] == ["listed", "listed"]
    assert keys == ["own:energy:ebufn_4/TE_B/three_state_enable"] * 2

    # with the A rows passing, the listed rows leave the check passing
    monkeypatch.setattr(energy.runner, "run", _fake_runner(
        lambda task: next(row["library_j"] for row in rows if row["pin"] == task[2] and row["edge"] == task[3])))
    assert energy.main([str(library), "--report", str(tmp_path / "energy.md")]) == 0


def test_enable_pin_without_a_power_table_fails(tmp_path):
    library = _three_state_library(tmp_path)
    text = library.read_text()
    start = text.index('related_pin : "TE_B";', text.index("internal_power ()"))
    library.write_text(text[:start] + text[start:].replace("rise_power (", "rise_energy (", 1))
    with pytest.raises(energy.EnergyError, match="related_pin TE_B: no rise_power"):
        energy.check_library(library)


# real ngspice, one point each

def _case_one(library):
    """clkinv_8 rise_power at tt_025C_1v80 at its largest load, where the old code wrote -0.0845 pJ."""
    corner, header, entries = energy.read_library(library)
    entry = next(entry for entry in entries if entry["cell"].endswith("clkinv_8") and entry["edge"] == "rise")
    i = int(np.argmin(abs(entry["slews"] - 0.4756e-9)))
    j = len(entry["loads"]) - 1
    return corner, header, entry, i, j


def test_case_one_passes_and_its_old_cv2_fault_is_caught(extracted, tmp_path):
    corner, header, entry, i, j = _case_one(_library(tmp_path, TT))
    value, other, load = entry["energy"][i, j], entry["other"][i, j], entry["loads"][j]
    simulated = energy.simulate(energy.make_task(corner, header, entry, i, j))["energy_j"]
    judged = energy.judge(value, other, load, corner.vdd, simulated)

    # the old code took the whole C vdd^2, though the run stops at SETTLE of the swing
    old = value - (1 - arc.SETTLE) * load * corner.vdd ** 2
    old_judged = energy.judge(old, other, load, corner.vdd, simulated)
    print(f"slew {entry['slews'][i] * 1e9:.4g} ns, load {load * 1e12:.4g} pF: library {value / FEMTO:.4f} fJ, "
          f"second simulation {simulated / FEMTO:.4f} fJ, bound {judged['bound_j'] / FEMTO:.4f} fJ, "
          f"{judged['result']}; old code {old / FEMTO:.4f} fJ, {old_judged['result']}")
    assert judged["result"] == "pass"
    assert old_judged["result"] == "miss"


# libraries read before the first run, and a failing report kept out of reports/

def test_every_library_is_read_before_the_first_run(tmp_path, monkeypatch, capsys):
    good = _library(tmp_path / "good", TT, cells=["buf_1"])
    garbled = tmp_path / "garbled.lib"
    text = good.read_text()
    garbled.write_text(text[:len(text) // 2])

    def no_runs(function, tasks, name):
        raise AssertionError(f"{name}: {len(tasks)} runs started before every library was read")

    monkeypatch.setattr(energy.runner, "run", no_runs)
    report = tmp_path / "energy.md"
    assert energy.main([str(good), str(garbled), "--report", str(report)]) == 1
    failed = [line for line in capsys.readouterr().err.splitlines() if "FAIL" in line]
    print(failed)
    assert len(failed) == 1 and "garbled.lib" in failed[0]
    assert not report.exists()


@pytest.mark.parametrize("share, kept", [(1 + 2 * energy.BOUND_SHARE, True), (1.0, False)])
def test_a_failing_report_never_replaces_the_committed_one(tmp_path, monkeypatch, share, kept):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    library = _library(tmp_path, TT, cells=["buf_1"])
    monkeypatch.chdir(tmp_path)
    committed = tmp_path / "reports" / "energy.md"
    committed.parent.mkdir()
    committed.write_text("Made by `python -m warmvt energy` at commit 53b289847d39.\n\nthe committed figures\n")
    before = committed.read_text()

    # the second simulation gives the library's own energy, times share
    monkeypatch.setattr(energy.runner, "run", _fake_runner(lambda task: 0.0))
    rows = energy.check_library(library)
    own = {(row["pin"], row["edge"]): row["library_j"] for row in rows}
    monkeypatch.setattr(energy.runner, "run", _fake_runner(lambda task: share * own[(task[2], task[3])]))
    status = energy.main([str(library)])
    failed = tmp_path / "build" / "report" / "energy.md"
    outcome = "kept" if committed.read_text() == before else "replaced"
    print(f"share {share:g}: exit {status}, committed report {outcome}")
    assert status == (1 if kept else 0)
    assert (committed.read_text() == before) is kept
    assert failed.exists() is kept

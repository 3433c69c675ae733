"""LVF read-back: statistics, point choice, and planted library faults"""

import math
import re
import shutil
from pathlib import Path

import pytest

from warmvt.cells import extract, montecarlo, nominal
from warmvt.checks import lvf
from warmvt.device import mismatch
from warmvt.liberty import write
from warmvt.spice import deck

ROOT = Path(__file__).resolve().parents[1]
RECORDS = Path(__file__).parent / "cases" / "records"
TT = "tt_025C_1v80"
NAND3 = "sky130_fd_sc_hd__nand3_2"
SAMPLES = 5


# statistics against a hand calculation

def test_fit_and_figures_match_the_closed_form():
    # delays whose ln(delay + T/2) are 0, 1 and 2 give mu 1 and log-sigma 1 by hand
    shift = 0.5
    delays = [math.exp(power) - shift for power in (0, 1, 2)]
    fitted = lvf.fit(delays, shift)
    nominal_delay = math.e - shift
    found = lvf.figures(fitted, nominal_delay)
    hand = {"late": (math.exp(4) - math.e) / 3, "early": (math.e - math.exp(-2)) / 3,
            "mean_shift": math.exp(1.5) - math.e, "std_dev": math.sqrt((math.e - 1) * math.exp(3)),
            "skewness": (math.e + 2) * math.sqrt(math.e - 1)}
    print(f"mu {fitted.mu!r}, log-sigma {fitted.log_sigma!r}")
    assert fitted.mu == pytest.approx(1.0, rel=1e-15) and fitted.log_sigma == pytest.approx(1.0, rel=1e-15)
    for figure, value in hand.items():
        print(f"{figure}: fitted {found[figure]:.9g}, by hand {value:.9g}")
        assert found[figure] == pytest.approx(value, rel=1e-9)
        assert lvf.within(found[figure], value)
        assert not lvf.within(2 * found[figure], value)
        assert not lvf.within(found[figure] / 2, value)

    # swapped early and late, and the mean shift given as the std dev, land outside the bound
    print(f"early over late {found['early'] / found['late']:.4f}, mean shift over std dev "
          f"{found['mean_shift'] / found['std_dev']:.4f}")
    assert not lvf.within(found["early"], hand["late"]) and not lvf.within(found["late"], hand["early"])
    assert not lvf.within(found["std_dev"], hand["mean_shift"])


def test_transition_is_fitted_without_a_shift():
    transitions = [math.exp(power) for power in (-1, 0, 1, 2, 3)]
    fitted = lvf.fit(transitions)
    print(f"logs -1 to 3: mu {fitted.mu!r}, log-sigma {fitted.log_sigma!r}, by hand 1 and {math.sqrt(2.5)!r}")
    assert fitted.mu == pytest.approx(1.0, rel=1e-15)
    assert fitted.log_sigma == pytest.approx(math.sqrt(2.5), rel=1e-15)


@pytest.mark.parametrize("share, passes", [(1.0099, True), (1.0101, False), (0.9901, True), (0.9899, False)])
def test_bound_is_one_percent_of_the_rerun(share, passes):
    print(f"library at {share} of the rerun: {'within' if passes else 'outside'}")
    assert lvf.within(share * -2.5e-9, -2.5e-9) is passes
    assert lvf.within(share * 3.0, 3.0) is passes


@pytest.mark.parametrize("values, says", [
    ([1e-9, None, 2e-9], "sample 1: no figure"), ([1e-9, float("nan"), 2e-9], "sample 1: no figure"),
    ([1e-9, -0.6e-9, 2e-9], "sample 1"), ([1e-9, 2e-9], "2 samples"), ([1e-9] * 4, "do not spread")])
def test_fit_refuses_a_broken_set(values, says):
    with pytest.raises(lvf.LvfError, match=says) as raised:
        lvf.fit(values, shift=0.5e-9)
    print(raised.value)


# point choice

def _entry(pin, edge, i, j, nominal_delay, early, late, failed=False):
    entry = {"pin": pin, "timing_type": "combinational", "out_edge": edge, "i": i, "j": j}
    if failed:
        return entry | {"failed": {"seeds": [3]}}
    return entry | {"delay": {"nominal": nominal_delay, "early": early, "late": late}}


def test_ratio_is_late_over_early_sigma_from_the_nominal():
    entry = _entry("A", "rise", 0, 0, 10.0, 7.0, 16.0)
    ratio = lvf.delay_ratio(entry, "test")
    print(f"quantiles 7 and 16 around a nominal of 10: ratio {ratio}")
    assert ratio == 2.0
    with pytest.raises(lvf.LvfError, match="outside its quantiles"):
        lvf.delay_ratio(_entry("A", "rise", 0, 0, 10.0, 10.5, 16.0), "test")


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_the_larger_ratio_is_chosen_in_either_order(order):
    record = {"cell": NAND3, "points": [_entry("A", "rise", 0, 0, 10.0, 9.0, 11.2),
                                        _entry("B", "fall", 2, 1, 10.0, 9.0, 11.5),
                                        _entry("C", "rise", 1, 1, 10.0, 9.0, 10.9)]}
    if order == "reversed":
        record["points"].reverse()
    found, left_out = lvf.candidates(record, "test")
    chosen = lvf.choose(found)
    print(f"{order}: ratios {[round(ratio, 3) for _, ratio in found]}, chosen {chosen[0]} at {chosen[1]:.3f}")
    assert chosen[0] == (NAND3, "B", "combinational", 2, 1, "fall") and not left_out


@pytest.mark.parametrize("order", ["given", "reversed"])
def test_a_tie_goes_to_the_first_point_in_either_order(order):
    found = [((NAND3, "C", "combinational", 0, 0, "rise"), 1.5), ((NAND3, "B", "combinational", 2, 2, "fall"), 1.5),
             ((NAND3, "B", "combinational", 2, 2, "rise"), 1.2)]
    if order == "reversed":
        found.reverse()
    chosen = lvf.choose(found)
    print(f"{order}: chosen {chosen}")
    assert chosen == ((NAND3, "B", "combinational", 2, 2, "fall"), 1.5)


def test_an_arc_with_a_failed_point_is_never_chosen():
    record = {"cell": NAND3, "points": [_entry("A", "rise", 0, 0, 10.0, 9.0, 15.0),
                                        _entry("A", "rise", 2, 2, 0, 0, 0, failed=True),
                                        _entry("B", "rise", 0, 0, 10.0, 9.0, 11.5)]}
    found, left_out = lvf.candidates(record, "test")
    print(f"candidates {[key for key, _ in found]}, left out {left_out}")
    assert left_out == [("A", "combinational")]
    assert lvf.choose(found)[0][1] == "B"


def test_no_candidate_fails():
    with pytest.raises(lvf.LvfError, match="no ocv point"):
        lvf.choose([])


# a written library at tt_025C_1v80 from a short Monte Carlo

@pytest.fixture(scope="module")
def tree(tmp_path_factory):
    """A project tree holding nand3_2's tt_025C_1v80 library written from a 5-sample Monte Carlo."""
    root = tmp_path_factory.mktemp("lvf")
    extracted = root / "extracted"
    extract.extract(["nand3_2"], folder=extracted, scratch=tmp_path_factory.mktemp("magic"))
    original = deck.EXTRACTED
    deck.EXTRACTED = extracted
    try:
        sigmas = root / "sigmas.json"
        mismatch.run(cells=("nand3_2",), out=sigmas, count=20)
        records = root / "build" / "char" / "ci" / TT
        records.mkdir(parents=True)
        record = records / f"{NAND3}.json"
        shutil.copy(RECORDS / TT / f"{NAND3}.json", record)
        data = montecarlo.run("nand3_2", TT, record, samples=SAMPLES, sigma_path=sigmas)
        print(f"Monte Carlo of nand3_2 at {TT}: {len(data['points'])} points, failed {data['failed']}")
        assert not data["failed"]
        sampled = montecarlo.record_path(record)
        nominal.write_record(sampled, data)
        write.write(TT, [record], root / "build" / "lib" / "ci" / f"{TT}.lib", montecarlo={record: sampled})
        shutil.copytree(ROOT / "signoff", root / "signoff")
        yield root
    finally:
        deck.EXTRACTED = original


def _planted(root, name, sigma=None, moments=None):
    """A copy of the CI library folder and its records under build/lib/NAME, with its texts edited."""
    folder = root / "build" / "lib" / name
    shutil.rmtree(folder, ignore_errors=True)
    shutil.copytree(root / "build" / "lib" / "ci", folder)
    records = root / "build" / "char" / name
    shutil.rmtree(records, ignore_errors=True)
    shutil.copytree(root / "build" / "char" / "ci", records)
    for path, change in ((folder / f"{TT}.lib", sigma), (folder / f"{TT}.moments.lib", moments)):
        if change is not None:
            before = path.read_text()
            after = change(before)
            assert after != before
            path.write_text(after)
    return Path("build") / "lib" / name


def _run(root, monkeypatch, capsys, folder="build/lib/ci"):
    monkeypatch.chdir(root)
    status = lvf.main(["--folder", str(folder)])
    captured = capsys.readouterr()
    print(captured.out + captured.err)
    return status, captured.out + captured.err


def _report(root, status):
    return (root / ("reports" if status == 0 else "build/report") / "lvf.md").read_text()


def _swap_early_and_late(text):
    swapped = text.replace("sigma_type : late;", "sigma_type : LATE;").replace("sigma_type : early;",
                                                                               "sigma_type : late;")
    return swapped.replace("sigma_type : LATE;", "sigma_type : early;")


def _shift_as_std_dev(text):
    """Every ocv_mean_shift table written with the values of the ocv_std_dev table after it."""
    pattern = re.compile(r"(ocv_mean_shift_(\w+) \(.*?values \()(.*?)(\);.*?ocv_std_dev_\2 \(.*?values \()(.*?)(\);)",
                         re.S)
    return pattern.sub(lambda found: found.group(1) + found.group(5) + found.group(4) + found.group(5)
                       + found.group(6), text)


def _drop_first_value(text):
    start = text.index("values (", text.index("ocv_sigma_cell_fall")) + len("values (\"")
    end = text.index(",", start)
    return text[:start] + text[end + 2:]


def _drop_tables(text, kind, inside=""):
    return re.sub(rf"\n *{kind} \(\"delay_3x3\"\) {{{inside}.*?\n *}}", "", text, flags=re.S)


def test_the_unaltered_library_passes(tree, monkeypatch, capsys):
    status, output = _run(tree, monkeypatch, capsys)
    assert status == 0
    report = _report(tree, status)
    ratio = float(re.search(r"late over early delay sigma is ([0-9.]+)", report).group(1))
    values = [line for line in output.splitlines() if line.startswith(f"lvf: {TT} ")]
    print(f"largest late over early ratio at {TT}: {ratio}; {len(values)} values")
    assert len(values) == 20 and all(line.endswith(" ok") for line in values)
    assert "Made by `python -m warmvt lvf`" in report
    assert f"| {TT} | {TT}.lib | nand3_2 | - |" in report


def test_swapped_early_and_late_fail_at_tt(tree, monkeypatch, capsys):
    folder = _planted(tree, "swapped", sigma=_swap_early_and_late)
    status, output = _run(tree, monkeypatch, capsys, folder)
    misses = [line for line in output.splitlines() if line.startswith(f"lvf: {TT} ") and line.endswith(" FAIL")]
    print(f"swapped early and late: {len(misses)} sigma values outside the bound")
    assert status == 1 and misses
    assert all("late sigma" in line or "early sigma" in line for line in misses)


def test_a_swap_where_the_ratio_is_below_1_05_is_still_caught(tree, monkeypatch):
    # The largest ratio at tt is not below 1.05, so the check is run at the point whose late and
    # early sigma differ most while neither exceeds the other by 5 %, with the tables swapped
    monkeypatch.chdir(tree)
    folder = _planted(tree, "below", sigma=_swap_early_and_late)
    records = sorted((tree / "build" / "char" / "below" / TT).glob("*.mc.json"))
    found = [candidate for path in records
             for candidate in lvf.candidates(lvf.load_record(path, TT), path.name)[0]
             if 1 / lvf.SMALL_RATIO < candidate[1] < lvf.SMALL_RATIO]
    print(f"ratios within 5 % of 1 at {TT}: {sorted(round(ratio, 4) for _, ratio in found)}")
    key, ratio = max(found, key=lambda candidate: abs(math.log(candidate[1])))
    print(f"chosen: {ratio:.4f} at {key}")
    assert abs(math.log(ratio)) > math.log(1 + lvf.BOUND)
    plan = lvf.plan_at(TT, records, folder, {}, key, ratio)
    outcome = lvf.check_corner(plan)
    misses = [row for row in outcome["rows"] if not row["pass"]]
    for row in misses:
        print(f"  {row['kind']} {row['edge']} {row['figure']}: library {row['library']:.6g}, rerun "
              f"{row['rerun']:.6g}, error {100 * row['error']:.2f} %")
    assert misses and all(row["figure"] in ("early", "late") for row in misses)
    assert any(row["kind"] == "delay" and row["edge"] == key[5] for row in misses)


@pytest.mark.xfail(strict=True, reason="listed miss own:lvf:small-ratio: the 5-sample Monte Carlo of nand3_2 at "
                   "tt_025C_1v80 gives a largest late over early ratio of 1.34, since the nominal lies off the "
                   "fitted median by as much as 3 log-sigma")
def test_the_largest_ratio_at_tt_is_below_1_05(tree, monkeypatch, capsys):
    folder = _planted(tree, "small", sigma=_swap_early_and_late)
    status, _ = _run(tree, monkeypatch, capsys, folder)
    report = _report(tree, status)
    ratio = float(re.search(r"late over early delay sigma is ([0-9.]+)", report).group(1))
    print(f"swapped early and late: exit {status}, largest ratio {ratio}")
    assert status == 1
    assert ratio < lvf.SMALL_RATIO and f"is below {lvf.SMALL_RATIO:g}" in report


@pytest.mark.parametrize("ratio, says", [(1.2, None), (1.03, "still catches"), (1.004, "does not catch"),
                                         (0.97, "still catches")])
def test_the_report_states_a_small_ratio_and_what_a_swap_moves(ratio, says):
    entry = {"slew": 1e-9, "load": 1e-14}
    plan = lvf.Plan(TT, NAND3, "B", "combinational", 0, 2, ratio, "rise", {"samples": 5, "seeds": [1, 5]},
                    Path("record.mc.json"), {"rise": entry, "fall": entry})
    text = "\n".join(lvf.corner_lines(plan, {"rows": [], "difference": 0.0}))
    stated = re.search(r"A swap of the early and late tables then moves a sigma by only ([0-9.]+) %", text)
    print(f"ratio {ratio}: {stated.group(0) if stated else 'no statement'}")
    if says is None:
        assert stated is None
        return
    assert f"is below {lvf.SMALL_RATIO:g}" in text and f"bound {says}" in text
    assert float(stated.group(1)) == pytest.approx(100 * max(abs(ratio - 1), abs(1 / ratio - 1)), abs=0.005)


def test_mean_shift_written_with_the_std_dev_values_fails(tree, monkeypatch, capsys):
    folder = _planted(tree, "shift", moments=_shift_as_std_dev)
    status, output = _run(tree, monkeypatch, capsys, folder)
    misses = [line for line in output.splitlines() if line.startswith(f"lvf: {TT} ") and line.endswith(" FAIL")]
    print(f"mean shift as std dev: {len(misses)} misses")
    assert status == 1 and len(misses) == 4 and all("mean shift" in line for line in misses)


@pytest.mark.parametrize("plant, says", [
    ("value", "values do not fill"), ("sigma table", "no ocv_sigma_rise_transition late"),
    ("moments table", "no ocv_skewness_cell_fall"), ("moments library", "no such file")])
def test_a_missing_value_table_or_library_fails_before_any_run(tree, monkeypatch, capsys, plant, says):
    def no_runs(function, tasks, name):
        raise AssertionError(f"{name}: {len(tasks)} runs started before the libraries were read")

    monkeypatch.setattr(lvf.runner, "run", no_runs)
    if plant == "value":
        folder = _planted(tree, "value", sigma=_drop_first_value)
    elif plant == "sigma table":
        folder = _planted(tree, "table", sigma=lambda text: _drop_tables(text, "ocv_sigma_rise_transition",
                                                                          "\\n *sigma_type : late;"))
    elif plant == "moments table":
        folder = _planted(tree, "moments", moments=lambda text: _drop_tables(text, "ocv_skewness_cell_fall"))
    else:
        folder = _planted(tree, "nomoments")
        (tree / folder / f"{TT}.moments.lib").unlink()
    status, output = _run(tree, monkeypatch, capsys, folder)
    failed = [line for line in output.splitlines() if "FAIL" in line]
    print(f"{plant}: {failed}")
    assert status == 1 and len(failed) == 1 and says in failed[0] and "nothing is simulated" in failed[0]


@pytest.mark.parametrize("plant", ["garbled record", "no record"])
def test_a_garbled_or_missing_monte_carlo_record_fails(tree, monkeypatch, capsys, plant):
    folder = _planted(tree, plant.replace(" ", "-"))
    record = tree / "build" / "char" / plant.replace(" ", "-") / TT / f"{NAND3}.mc.json"
    if plant == "garbled record":
        record.write_text(record.read_text()[:1000])
    else:
        record.unlink()
    status, output = _run(tree, monkeypatch, capsys, folder)
    print(f"{plant}: exit {status}")
    assert status == 1
    assert ("not JSON" if plant == "garbled record" else "no Monte Carlo record at any corner") in output


def test_a_failed_rerun_sample_fails_the_check(tree, monkeypatch, capsys):
    def one_fails(function, tasks, name):
        results = [{"seed": task[2], "figures": [(1e-9, 1e-9), (1e-9, 1e-9)], "loads": 1} for task in tasks]
        results[2] = None
        return results, [(tasks[2], f"LvfError: seed {tasks[2][2]}: no run\ntraceback")]

    monkeypatch.setattr(lvf.runner, "run", one_fails)
    status, output = _run(tree, monkeypatch, capsys)
    print(f"exit {status}")
    assert status == 1 and "1 of 5 rerun samples failed, first seed 3" in output
    assert "Not checked: 1 of 5 rerun samples failed" in _report(tree, status)



def test_a_missing_library_folder_fails_in_one_line(tmp_path, capsys):
    status = lvf.main(["--folder", str(tmp_path / "nothere")])
    captured = capsys.readouterr()
    print(captured.err.strip())
    assert status == 1 and "no such library folder" in captured.err and len(captured.err.strip().splitlines()) == 1

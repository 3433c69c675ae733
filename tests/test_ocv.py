"""LVF library tests"""

import json
import math
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest
from scipy import stats

import synthetic
from warmvt.cells import montecarlo
from warmvt.checks import readback
from warmvt.liberty import header, ocv, read, write

CASES = Path(__file__).parent / "cases" / "liberty"
NEARVT = sorted((CASES / "nearvt").glob("*.json"))
NAND3 = "sky130_fd_sc_hd__nand3_2"
EARLY, LATE = stats.norm.cdf(-3), stats.norm.cdf(3)


def _records(folder, failed=()):
    """The nearvt test records in a folder, with a synthetic Monte Carlo of nand3_2 beside its record."""
    paths = []
    for path in NEARVT:
        copied = folder / path.name
        shutil.copy(path, copied)
        paths.append(copied)
    # Monte Carlo samples no when group, so the sampled cell has none
    record = json.loads((folder / f"{NAND3}.json").read_text())
    record["arcs"] = [arc for arc in record["arcs"] if not arc.get("when")]
    (folder / f"{NAND3}.json").write_text(json.dumps(record))
    sampled = folder / f"{NAND3}.mc.json"
    sampled.write_text(json.dumps(synthetic.montecarlo(record, failed=failed)))
    return paths, {folder / f"{NAND3}.json": sampled}, record


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lvf")
    paths, sampled, record = _records(folder)
    target = write.write("nearvt", paths, folder / "nearvt.lib", montecarlo=sampled)
    print(f"wrote {target.name} and {write.moments_library(target).name}")
    return target, write.moments_library(target), record, json.loads(sampled[paths[-1]].read_text())


def test_the_moments_library_keeps_the_name_of_its_twin(written):
    library, moments, _, _ = written
    name = read.read(library).name
    print(f"{library.name} and {moments.name}: {name}")
    assert read.read(moments).name == name == f"warmvt_{library.parent.name}_sky130_fd_sc_hd__nearvt"


def _table(library, kind, sigma_type=None, pin="A", edge_cell=NAND3):
    cell = read.read(library).cells[edge_cell]
    timing = [group for group in cell.pins["Y"].timing if group.related_pin == pin and not group.when]
    assert len(timing) == 1
    return timing[0].ocv[(kind, sigma_type)]


def _lognormal(point):
    """scipy's lognormal of a fitted point, shifted back by its own shift."""
    return stats.lognorm(point["log_sigma"], loc=-point["shift"], scale=math.exp(point["mu"]))


def _points(sampled, edge, figure):
    return {(entry["i"], entry["j"]): entry[figure] for entry in sampled["points"]
            if entry["pin"] == "A" and entry["out_edge"] == edge}


@pytest.mark.parametrize("edge, figure, nldm", [("rise", "delay", "cell_rise"), ("fall", "delay", "cell_fall"),
                                                 ("rise", "transition", "rise_transition"),
                                                 ("fall", "transition", "fall_transition")])
def test_early_and_late_sigma_reach_the_quantiles_from_the_nominal(written, edge, figure, nldm):
    library, _, record, sampled = written
    units = header.read_header().time
    late = _table(library, f"ocv_sigma_{nldm}", "late")
    early = _table(library, f"ocv_sigma_{nldm}", "early")
    rows, columns = ocv.ocv_indices(len(record["index"]["slew_s"])), ocv.ocv_indices(len(record["index"]["load_f"]))
    for (i, j), point in _points(sampled, edge, figure).items():
        spread = _lognormal(point)
        nominal = point["nominal"]
        expected_late = (spread.ppf(LATE) - nominal) / 3 / units
        expected_early = (nominal - spread.ppf(EARLY)) / 3 / units
        found_late = late.values[rows.index(i), columns.index(j)]
        found_early = early.values[rows.index(i), columns.index(j)]
        from_mean = (spread.ppf(LATE) - spread.mean()) / 3 / units
        print(f"{nldm} {i}-{j}: late {found_late:.6g} ({expected_late:.6g}), early {found_early:.6g} "
              f"({expected_early:.6g}), late from the mean {from_mean:.6g}")
        assert found_late == pytest.approx(expected_late, rel=2e-6)
        assert found_early == pytest.approx(expected_early, rel=2e-6)

        # the bound catches sigma taken from the mean, and early and late swapped
        assert abs(from_mean / expected_late - 1) > 0.01
        assert abs(found_early / expected_late - 1) > 0.01


@pytest.mark.parametrize("edge, figure, nldm", [("rise", "delay", "cell_rise"), ("fall", "transition",
                                                                                 "fall_transition")])
def test_moments_are_those_of_the_shifted_lognormal(written, edge, figure, nldm):
    _, library, record, sampled = written
    units = header.read_header().time
    rows, columns = ocv.ocv_indices(len(record["index"]["slew_s"])), ocv.ocv_indices(len(record["index"]["load_f"]))
    shift = _table(library, f"ocv_mean_shift_{nldm}")
    deviation = _table(library, f"ocv_std_dev_{nldm}")
    skewness = _table(library, f"ocv_skewness_{nldm}")
    for (i, j), point in _points(sampled, edge, figure).items():
        mean, variance, skew = _lognormal(point).stats(moments="mvs")
        cell = rows.index(i), columns.index(j)
        print(f"{nldm} {i}-{j}: shift {shift.values[cell]:.6g}, std {deviation.values[cell]:.6g}, "
              f"skewness {skewness.values[cell]:.6g}")
        assert shift.values[cell] == pytest.approx((mean - point["nominal"]) / units, rel=2e-6)
        assert deviation.values[cell] == pytest.approx(math.sqrt(variance) / units, rel=2e-6)
        assert skewness.values[cell] == pytest.approx(float(skew), rel=2e-6)

        # a mean shift written as the standard deviation would show
        assert abs(shift.values[cell] / deviation.values[cell] - 1) > 0.01


def test_each_library_holds_only_its_own_form(written):
    library, moments, _, _ = written
    for path, wanted, unwanted in ((library, "ocv_sigma_", ("ocv_mean_shift", "ocv_std_dev", "ocv_skewness")),
                                   (moments, "ocv_std_dev_", ("ocv_sigma_",))):
        text = path.read_text()
        print(f"{path.name}: {text.count('ocv_')} mentions of ocv")
        assert wanted in text and not any(kind + "_" in text or kind in text for kind in unwanted)
    text = library.read_text()
    assert "sta_pocv_mode normal" in text and "sta_pocv_quantile 3" in text and "seeds 1 to 50" in text
    assert "sta_pocv_mode skew_normal" in moments.read_text()


def test_every_ocv_table_has_its_own_index_and_an_lu_table_template(written):
    library, moments, record, _ = written
    slews, loads = record["index"]["slew_s"], record["index"]["load_f"]
    units = header.read_header()
    for path in (library, moments):
        parsed = read.read(path)
        tables = [table for cell in parsed.cells.values() for pin in cell.pins.values()
                  for timing in pin.timing for table in timing.ocv.values()]
        print(f"{path.name}: {len(tables)} ocv tables")
        assert len(tables) == (3 if path == moments else 2) * 4 * 3
        for table in tables:
            assert parsed.templates[table.template].kind == "lu_table_template"
            assert table.values.shape == (3, 3)
            np.testing.assert_allclose(table.index_1, [slews[i] / units.time for i in ocv.ocv_indices(len(slews))],
                                       rtol=1e-6)
            np.testing.assert_allclose(table.index_2, [loads[j] / units.capacitance
                                                       for j in ocv.ocv_indices(len(loads))], rtol=1e-6)
        text = path.read_text()
        for line in text.splitlines():
            if line.strip().startswith("ocv_"):
                position = text.index(line)
                body = text[position:text.index("}", position)]
                assert "index_1" in body and "index_2" in body


def test_opensta_reads_both_libraries_without_a_warning(written, tmp_path):
    for path in written[:2]:
        script = tmp_path / "read.tcl"
        script.write_text(f"read_liberty {path}\n")
        done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True,
                              text=True, stdin=subprocess.DEVNULL)
        print(f"{path.name}: {done.returncode} {done.stdout.strip()!r} {done.stderr.strip()!r}")
        assert done.returncode == 0 and not done.stdout.strip() and not done.stderr.strip()


def test_an_arc_whose_monte_carlo_failed_leaves_both_libraries(tmp_path):
    record = json.loads((CASES / "nearvt" / f"{NAND3}.json").read_text())
    last = (ocv.ocv_indices(len(record["index"]["slew_s"]))[-1], ocv.ocv_indices(len(record["index"]["load_f"]))[-1])
    paths, sampled, _ = _records(tmp_path, failed=(("B", "rise", *last),))
    target = write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    for path in (target, write.moments_library(target)):
        cell = read.read(path).cells[NAND3]
        plain = [group for group in cell.pins["Y"].timing if not group.when]
        pins = sorted(group.related_pin for group in plain)
        print(f"{path.name}: nand3_2 arcs from {pins}")
        assert pins == ["A", "C"]
        assert all(group.ocv for group in plain)
        assert not any(group.related_pin == "B" for group in cell.pins["Y"].timing)
        assert f"own:montecarlo:{NAND3}/nearvt/B/combinational/rise/{last[0]}-{last[1]}" in path.read_text()


def test_a_library_without_samples_drops_an_old_moments_library(tmp_path):
    paths, sampled, _ = _records(tmp_path)
    target = write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    assert write.moments_library(target).is_file()
    write.write("nearvt", paths, target)
    print(f"after a write without samples: {sorted(path.name for path in tmp_path.glob('*.lib'))}")
    assert not write.moments_library(target).exists()
    assert "ocv_" not in target.read_text() and "holds no ocv tables" in target.read_text()


def _garble(data, change):
    points = [entry for entry in data["points"] if entry["pin"] == "A" and entry["out_edge"] == "rise"]
    if change == "stale":
        points[0]["delay"]["nominal"] *= 1.001
    elif change == "missing point":
        data["points"].remove(points[4])
    elif change == "twice":
        data["points"].append(points[4])
    elif change == "count":
        points[1]["transition"]["count"] = data["samples"] - 1
    elif change == "outside":
        points[2]["delay"]["early"] = points[2]["delay"]["nominal"] * 1.01
    elif change == "corner":
        data["corner"] = "subvt"
    elif change == "seeds":
        data["seeds"] = [1, 49]
    elif change == "not a number":
        points[3]["transition"]["late"] = "NaN"
    elif change == "off the grid":
        points[5]["slew"] *= 1.5
    return data


@pytest.mark.parametrize("change, says", [
    ("stale", "sampled from another characterisation"), ("missing point", "no point"), ("twice", "given twice"),
    ("count", "fitted to 49 of 50"), ("outside", "outside its quantiles"), ("corner", "is not nearvt"),
    ("seeds", "do not span"), ("not a number", "not a finite number"), ("off the grid", "differ from")])
def test_a_garbled_monte_carlo_record_writes_nothing(tmp_path, change, says):
    paths, sampled, _ = _records(tmp_path)
    target = write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    before = target.read_text(), write.moments_library(target).read_text()
    source = next(iter(sampled.values()))
    source.write_text(json.dumps(_garble(json.loads(source.read_text()), change)))
    with pytest.raises(write.WriteError) as error:
        write.write("nearvt", paths, target, montecarlo=sampled)
    print(f"{change}: {error.value}")
    assert says in str(error.value)
    assert (target.read_text(), write.moments_library(target).read_text()) == before
    assert not list(tmp_path.glob("*.part"))


def test_a_missing_or_unreadable_record_fails(tmp_path):
    paths, sampled, _ = _records(tmp_path)
    source = next(iter(sampled.values()))
    source.write_text("{ not json")
    with pytest.raises(write.WriteError, match="mc.json"):
        write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    source.unlink()
    with pytest.raises(write.WriteError, match="no such file"):
        write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    assert not (tmp_path / "nearvt.lib").exists()


# read back against the records

def test_both_libraries_read_back_as_their_records(tmp_path):
    paths, sampled, _ = _records(tmp_path, failed=(("C", "fall", 0, 0),))
    target = write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    for path in (target, write.moments_library(target)):
        messages = readback.differences(path, tmp_path)
        print(f"{path.name}: {len(messages)} differences")
        assert messages == []


def test_read_back_finds_swapped_sigma_and_a_moments_library_without_samples(tmp_path):
    paths, sampled, _ = _records(tmp_path)
    target = write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    text = target.read_text()
    swapped = text.replace("sigma_type : late", "sigma_type : swap").replace(
        "sigma_type : early", "sigma_type : late").replace("sigma_type : swap", "sigma_type : early")
    target.write_text(swapped)
    messages = readback.differences(target, tmp_path)
    print(f"swapped: {len(messages)} differences, first {messages[0]}")
    assert any("ocv_sigma_cell_rise late values" in message for message in messages)

    next(iter(sampled.values())).unlink()
    messages = readback.differences(write.moments_library(target), tmp_path)
    print(f"moments without samples: {messages[:2]}")
    assert any("no cell" in message and "Monte Carlo record" in message for message in messages)


def test_a_nominal_outside_its_quantiles_fails_the_point():
    case = montecarlo.Case("A", "combinational", "rise", (), "fall", 0, 0, 1e-9, 1e-15)
    target = montecarlo.Target(case, 1e-9, 2e-9, 3e-9, 1e-9, 0.1, 0.12, (("x0", 0.05, 0.025, 0.06, 0.03),))
    runs = [(seed, {"delay": 1e-9 * (1.001 + 0.0001 * seed), "transition": 2e-9 * (1 + 0.01 * (seed - 3)),
                    "tries": 1, "errors": []}) for seed in range(1, 6)]
    entry = montecarlo.point_entry(target, 1e-9, runs)
    print(f"delays just above the nominal: {entry['failed']['error']}")
    assert "nominal delay" in entry["failed"]["error"] and "outside" in entry["failed"]["error"]

    runs = [(seed, {**run, "delay": 1e-9 * (1 + 0.01 * (seed - 3))}) for seed, run in runs]
    entry = montecarlo.point_entry(target, 1e-9, runs)
    print(f"delays around the nominal: early {entry['delay']['early']:.4g}, late {entry['delay']['late']:.4g}")
    assert "failed" not in entry


def test_a_sampled_cell_with_a_when_group_is_refused(tmp_path):
    paths, sampled, _ = _records(tmp_path)
    shutil.copy(CASES / "nearvt" / f"{NAND3}.json", tmp_path / f"{NAND3}.json")
    with pytest.raises(write.WriteError, match="when groups from A") as error:
        write.write("nearvt", paths, tmp_path / "nearvt.lib", montecarlo=sampled)
    print(f"refused: {error.value}")
    assert not list(tmp_path.glob("*.lib"))

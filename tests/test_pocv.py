"""Statistical path timing tests"""

import json
import math
import re
import shutil
from pathlib import Path

import pytest
from scipy import stats

import synthetic
from warmvt.checks import paths, pocv
from warmvt.liberty import ocv, read, write
from warmvt.liberty import table as lookup_table

CASES = Path(__file__).parent / "cases" / "liberty" / "nearvt"
QUANTILE = 3.0
EARLY, LATE = stats.norm.cdf(-QUANTILE), stats.norm.cdf(QUANTILE)
BOUND = 1e-4                   # OpenSTA against the expected arrival, relative
NANOSECOND, PICOFARAD = 1e-9, 1e-12
INVERTER = ["clkinv_8"]

GOOD = """\
warmvt pocv normal 3.0
warmvt arrival max rise 4.585037630e-07
warmvt spread max rise 1 1.225762558e-07
warmvt arrival max fall 3.916219384e-07
warmvt spread max fall 1 1.099573135e-07
warmvt arrival min rise -2.248182085e-08
warmvt spread min rise 1 3.775227356e-08
warmvt arrival min fall -2.515260178e-08
warmvt spread min fall 1 2.896753311e-08
warmvt done
"""


def _library(folder, cell):
    """A one-cell nearvt library pair from the hand-made record and a synthetic Monte Carlo."""
    source = CASES / f"sky130_fd_sc_hd__{cell}.json"
    copied = folder / source.name
    shutil.copy(source, copied)
    record = json.loads(copied.read_text())
    sampled = synthetic.montecarlo(record)
    montecarlo = folder / f"{source.stem}.mc.json"
    montecarlo.write_text(json.dumps(sampled))
    target = write.write("nearvt", [copied], folder / "nearvt.lib", montecarlo={copied: montecarlo})
    print(f"wrote {target.name} and {write.moments_library(target).name} for {cell}")
    return {"normal": target, "skew_normal": write.moments_library(target), "record": record, "sampled": sampled}


@pytest.fixture(scope="module")
def inverter(tmp_path_factory):
    return _library(tmp_path_factory.mktemp("clkinv_8"), "clkinv_8")


def _time(library, mode, slew, load, folder, quantile=QUANTILE, cells=INVERTER):
    """OpenSTA's timing of a chain at a slew and load in seconds and farads."""
    return pocv.sta_timing(library, paths.stages(cells), mode, slew / NANOSECOND, load / PICOFARAD, folder,
                           quantile)


def _grid_point(inverter):
    """The middle ocv point: its indices, slew and load."""
    record = inverter["record"]
    i = ocv.ocv_indices(len(record["index"]["slew_s"]))[1]
    j = ocv.ocv_indices(len(record["index"]["load_f"]))[1]
    return i, j, record["index"]["slew_s"][i], record["index"]["load_f"][j]


def _delay(sampled, edge, i, j):
    """The Monte Carlo record's fitted delay at one point, for an output edge of pin A."""
    found = [entry["delay"] for entry in sampled["points"]
             if entry["pin"] == "A" and entry["out_edge"] == edge and (entry["i"], entry["j"]) == (i, j)]
    assert len(found) == 1
    return found[0]


def _lognormal(point):
    """The shifted lognormal of a fitted point, built again with scipy."""
    return stats.lognorm(point["log_sigma"], loc=-point["shift"], scale=math.exp(point["mu"]))


def _judge(found, expected, wrong, what):
    """Require found within BOUND of expected, and every wrong reading well outside it."""
    error = found / expected - 1
    margins = {name: abs(value / expected - 1) for name, value in wrong.items()}
    shown = ", ".join(f"{name} {100 * margin:.2f} %" for name, margin in margins.items())
    print(f"{what}: OpenSTA {found / NANOSECOND:.6f} ns, expected {expected / NANOSECOND:.6f} ns, "
          f"error {100 * error:+.5f} %; off by {shown}")
    assert abs(error) < BOUND
    assert all(margin > 10 * BOUND for margin in margins.values())


# arrival at a grid point

def test_normal_mode_adds_early_and_late_sigma_to_the_nominal(inverter, tmp_path):
    i, j, slew, load = _grid_point(inverter)
    timed = _time(inverter["normal"], "normal", slew, load, tmp_path)
    for edge in paths.EDGES:
        point = _delay(inverter["sampled"], edge, i, j)
        spread = _lognormal(point)
        nominal, mean = point["nominal"], spread.mean()
        late = (spread.ppf(LATE) - nominal) / QUANTILE
        early = (nominal - spread.ppf(EARLY)) / QUANTILE
        from_mean = {"max": (spread.ppf(LATE) - mean) / QUANTILE, "min": (mean - spread.ppf(EARLY)) / QUANTILE}

        _judge(timed.arrivals["max", edge], nominal + QUANTILE * late,
               {"sigma from the mean": nominal + QUANTILE * from_mean["max"],
                "early and late swapped": nominal + QUANTILE * early},
               f"normal max {edge} at {slew / NANOSECOND:g} ns, {load / PICOFARAD:g} pF")
        _judge(timed.arrivals["min", edge], nominal - QUANTILE * early,
               {"sigma from the mean": nominal - QUANTILE * from_mean["min"],
                "early and late swapped": nominal - QUANTILE * late},
               f"normal min {edge} at {slew / NANOSECOND:g} ns, {load / PICOFARAD:g} pF")


def test_the_quantile_reaches_opensta(inverter, tmp_path):
    i, j, slew, load = _grid_point(inverter)
    timed = _time(inverter["normal"], "normal", slew, load, tmp_path, quantile=2.0)
    for edge in paths.EDGES:
        point = _delay(inverter["sampled"], edge, i, j)
        spread = _lognormal(point)
        nominal = point["nominal"]
        late = (spread.ppf(LATE) - nominal) / QUANTILE
        early = (nominal - spread.ppf(EARLY)) / QUANTILE
        _judge(timed.arrivals["max", edge], nominal + 2 * late, {"quantile 3": nominal + 3 * late},
               f"normal max {edge} at quantile 2")
        _judge(timed.arrivals["min", edge], nominal - 2 * early, {"quantile 3": nominal - 3 * early},
               f"normal min {edge} at quantile 2")


def test_skew_normal_mode_takes_the_cornish_fisher_point_of_the_moments(inverter, tmp_path):
    i, j, slew, load = _grid_point(inverter)
    timed = _time(inverter["skew_normal"], "skew_normal", slew, load, tmp_path)
    for edge in paths.EDGES:
        point = _delay(inverter["sampled"], edge, i, j)
        spread = _lognormal(point)
        mean, variance, skewness = (float(value) for value in spread.stats(moments="mvs"))
        deviation = math.sqrt(variance)
        term = QUANTILE + (QUANTILE ** 2 - 1) * skewness / 6
        mirrored = QUANTILE - (QUANTILE ** 2 - 1) * skewness / 6

        _judge(timed.arrivals["max", edge], mean + deviation * term,
               {"normal mode": spread.ppf(LATE), "no skew term": mean + deviation * QUANTILE},
               f"skew_normal max {edge}")
        _judge(timed.arrivals["min", edge], mean - deviation * term,
               {"skew term mirrored": mean - deviation * mirrored, "fitted 0.135 %": spread.ppf(EARLY)},
               f"skew_normal min {edge}")


# arrival between grid points

def _surrounding(found, slew, load):
    """The four values around a point, which must all differ for a bilinear test."""
    row, _ = lookup_table.interval(found.index_1, slew)
    column, _ = lookup_table.interval(found.index_2, load)
    return [float(found.values[row + a, column + b]) for a in (0, 1) for b in (0, 1)]


def _template_lookup(library, found, slew, load):
    """A look-up on the template's index in place of the table's own."""
    template = library.templates[found.template]
    axes = [read.numbers(template.complex[axis][0][0], axis) for axis in ("index_1", "index_2")]
    return lookup_table.lookup(*axes, found.values, slew, load)


def _nldm_lookup(nldm, found, slew, load):
    """A look-up on the first points of the NLDM index in place of the table's own."""
    rows, columns = found.values.shape
    return lookup_table.lookup(nldm.index_1[:rows], nldm.index_2[:columns], found.values, slew, load)


def _arrivals(mode, nominal, looked_up):
    """Max and min arrival of one stage from its nominal and its looked-up ocv figures."""
    if mode == "normal":
        return {"max": nominal + QUANTILE * looked_up["late"], "min": nominal - QUANTILE * looked_up["early"]}
    term = QUANTILE + (QUANTILE ** 2 - 1) * looked_up["skewness"] / 6
    mean = nominal + looked_up["shift"]
    return {"max": mean + looked_up["deviation"] * term, "min": mean - looked_up["deviation"] * term}


# the last interval of both axes, and an ocv load interval that holds an NLDM load
@pytest.mark.parametrize("mode", pocv.MODES)
@pytest.mark.parametrize("slew_ns, load_pf", [(170.0, 0.12), (170.0, 0.03)])
def test_opensta_interpolates_each_table_on_its_own_index(inverter, tmp_path, mode, slew_ns, load_pf):
    library = read.read(inverter[mode])
    group = paths.timing(library, paths.stages(INVERTER)[0])
    nldm = group.tables["cell_rise"]
    sigma = group.ocv["ocv_sigma_cell_rise", "late"] if mode == "normal" else group.ocv["ocv_std_dev_cell_rise", None]
    print(f"slews: NLDM {nldm.index_1.tolist()}, ocv {sigma.index_1.tolist()}; "
          f"loads: NLDM {nldm.index_2.tolist()}, ocv {sigma.index_2.tolist()}")

    # place the point off both grids, in the last slew interval
    assert sigma.index_1[-2] < slew_ns < sigma.index_1[-1] and slew_ns not in nldm.index_1
    assert sigma.index_2[0] < load_pf < sigma.index_2[-1] and load_pf not in nldm.index_2
    assert load_pf > sigma.index_2[-2] or any(sigma.index_2[0] < load < load_pf for load in nldm.index_2)

    timed = _time(inverter[mode], mode, slew_ns * NANOSECOND, load_pf * PICOFARAD, tmp_path)
    for edge in paths.EDGES:
        tables = {"nominal": group.tables[f"cell_{edge}"]}
        if mode == "normal":
            tables.update(late=group.ocv[f"ocv_sigma_cell_{edge}", "late"],
                          early=group.ocv[f"ocv_sigma_cell_{edge}", "early"])
        else:
            tables.update(shift=group.ocv[f"ocv_mean_shift_cell_{edge}", None],
                          deviation=group.ocv[f"ocv_std_dev_cell_{edge}", None],
                          skewness=group.ocv[f"ocv_skewness_cell_{edge}", None])
        for name, found in tables.items():
            corners = _surrounding(found, slew_ns, load_pf)
            assert len(set(corners)) == 4, f"{name} {edge}: {corners}"
        value = {name: found.lookup(slew_ns, load_pf) for name, found in tables.items()}
        readings = {"template index": {name: _template_lookup(library, found, slew_ns, load_pf)
                                       for name, found in tables.items() if name != "nominal"},
                    "NLDM index": {name: _nldm_lookup(tables["nominal"], found, slew_ns, load_pf)
                                   for name, found in tables.items() if name != "nominal"}}

        # work out the arrivals by hand
        expected = _arrivals(mode, value["nominal"], value)
        wrong = {name: _arrivals(mode, value["nominal"], looked_up) for name, looked_up in readings.items()}
        for path_delay in pocv.PATH_DELAYS:
            _judge(timed.arrivals[path_delay, edge], expected[path_delay] * NANOSECOND,
                   {name: found[path_delay] * NANOSECOND for name, found in wrong.items()},
                   f"{mode} {path_delay} {edge} at {slew_ns:g} ns, {load_pf:g} pF")


# a chain

def test_a_chain_adds_stage_sigmas_in_quadrature_at_nominal_slews(inverter, tmp_path):
    library = read.read(inverter["normal"])
    chain = paths.stages(INVERTER * 2)
    slew_ns, load_pf = 170.0, 0.12
    timed = _time(inverter["normal"], "normal", slew_ns * NANOSECOND, load_pf * PICOFARAD, tmp_path,
                  cells=INVERTER * 2)
    for input_edge, points in paths.stage_points(library, chain, slew_ns, load_pf).items():
        edge = points[-1].edge
        nominal = sum(point.delay for point in points)
        for path_delay, sigma_type, sign in (("max", "late", 1), ("min", "early", -1)):
            sigmas = [paths.timing(library, stage).ocv[f"ocv_sigma_cell_{point.edge}", sigma_type]
                      .lookup(point.slew, point.load) for stage, point in zip(chain, points)]
            expected = nominal + sign * QUANTILE * math.sqrt(sum(sigma ** 2 for sigma in sigmas))
            stacked = nominal + sign * QUANTILE * sum(sigmas)
            print(f"{path_delay} {edge}: stage sigmas {[round(sigma, 4) for sigma in sigmas]} ns, "
                  f"OpenSTA's {[round(spread / NANOSECOND, 4) for spread in timed.spreads[path_delay, edge]]} ns")
            assert [spread / NANOSECOND for spread in timed.spreads[path_delay, edge]] == \
                pytest.approx(sigmas, rel=BOUND)
            _judge(timed.arrivals[path_delay, edge], expected * NANOSECOND, {"sigmas summed": stacked * NANOSECOND},
                   f"two stages, normal {path_delay} {edge}")


# refusals

@pytest.mark.parametrize("change, says", [
    (lambda text: text.replace("4.585037630e-07", "4.585037630e-07x"), "'4.585037630e-07x' is not a number"),
    (lambda text: text.replace("arrival max rise", "arival max rise"), "unexpected line"),
    (lambda text: text.replace("warmvt arrival min fall -2.515260178e-08\n", ""), "no arrival for min fall"),
    (lambda text: text.replace("warmvt done\n", ""), "stopped before its last line"),
    (lambda text: text + "Warning: late\n", "after its last line"),
    (lambda text: "Error: pocv.tcl, 12 no paths\n" + text, "printed before its settings"),
    (lambda text: text.replace("warmvt done", "Error: pocv.tcl, 90 late\nwarmvt done"), "unexpected line"),
    (lambda text: text.replace("pocv normal 3.0", "pocv scalar 3.0"), "ran in scalar mode"),
    (lambda text: text.replace("pocv normal 3.0", "pocv normal 2.0"), "at quantile 2"),
    (lambda text: text.replace("warmvt done", "warmvt pocv normal 3.0\nwarmvt done"), "out of place"),
    (lambda text: text.replace("-2.248182085e-08", "nan"), "not finite"),
    (lambda text: text.replace("max fall 3.916219384e-07", "max rise 3.916219384e-07"), "two max rise arrivals"),
    (lambda text: text.replace("warmvt spread min rise 1 3.775227356e-08\n", ""), "min rise spreads for stages []"),
    (lambda text: text.replace("spread max fall 1", "spread max fall 2"), "max fall spreads for stages [2]"),
    (lambda text: text.replace("1 2.896753311e-08", "1 0.000000000e+00"), "stage 1 (clkinv_8) has sigma 0"),
    (lambda text: "", "stopped before its last line"),
])
def test_garbled_output_fails(change, says):
    chain = paths.stages(INVERTER)
    assert pocv.parse(GOOD, chain, "normal", 3).arrivals["max", "rise"] == pytest.approx(4.585037630e-07)
    with pytest.raises(pocv.PocvError, match=re.escape(says)) as error:
        pocv.parse(change(GOOD), chain, "normal", 3)
    print(error.value)


@pytest.mark.parametrize("mode, quantile, says", [
    ("scalar", 3.0, "mode 'scalar' is not one of normal, skew_normal"), ("normal", 0.0, "quantile 0.0"),
    ("normal", float("nan"), "quantile nan"), ("skew_normal", -1, "quantile -1"), ("normal", "3", "quantile '3'"),
])
def test_bad_settings_fail(inverter, tmp_path, mode, quantile, says):
    with pytest.raises(pocv.PocvError, match=says) as error:
        _time(inverter["normal"], mode, 5e-8, 5e-14, tmp_path, quantile=quantile)
    print(error.value)


def test_each_mode_refuses_the_other_library(inverter, tmp_path):
    for mode, library, says in (("normal", "skew_normal", "holds ocv_std_dev"),
                                ("skew_normal", "normal", "has no ocv_mean_shift_cell_rise")):
        with pytest.raises(pocv.PocvError, match=says) as error:
            _time(inverter[library], mode, 5e-8, 5e-14, tmp_path)
        print(f"{mode} on {inverter[library].name}: {error.value}")


def test_missing_library_fails(tmp_path):
    with pytest.raises(pocv.PocvError, match="none.lib: no such Liberty file"):
        _time(tmp_path / "none.lib", "normal", 5e-8, 5e-14, tmp_path)


def test_an_sta_error_fails_in_one_line(inverter, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "ties", lambda chain: [("stage1/A", 1)])
    with pytest.raises(paths.PathError, match="sta exited with 1: .*stage1/A is X, not tied to 1") as error:
        _time(inverter["normal"], "normal", 5e-8, 5e-14, tmp_path)
    print(error.value)
    assert "\n" not in str(error.value)


def test_sta_missing_from_path_fails(inverter, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(paths.PathError, match="sta is not on PATH"):
        _time(inverter["normal"], "normal", 5e-8, 5e-14, tmp_path)


def test_a_stage_timed_without_its_ocv_tables_fails(tmp_path):
    # The writer refuses a sampled cell with a when group. Planted here: nand3_2's A group
    # again under `when "B&C"` without ocv tables, which OpenSTA takes with B and C tied high.
    source = CASES / "sky130_fd_sc_hd__nand3_2.json"
    record = json.loads(source.read_text())
    record["arcs"] = [arc for arc in record["arcs"] if not arc.get("when")]
    copied = tmp_path / source.name
    copied.write_text(json.dumps(record))
    montecarlo = tmp_path / f"{source.stem}.mc.json"
    montecarlo.write_text(json.dumps(synthetic.montecarlo(record)))
    target = write.write("nearvt", [copied], tmp_path / "nearvt.lib", montecarlo={copied: montecarlo})
    for mode, path, says in (("normal", target, "sigma"), ("skew_normal", write.moments_library(target), "std_dev")):
        text = path.read_text()
        start = text.index('        related_pin : "A";') - len("      timing () {\n")
        end = text.index("\n      }\n", start) + len("\n      }\n")
        plain, inside = [], False
        for line in text[start:end].splitlines(keepends=True):
            inside = inside or line.strip().startswith("ocv_")
            if not inside:
                plain.append(line)
            elif line.strip() == "}":
                inside = False
        copy = "".join(plain).replace("timing_type : combinational;", 'timing_type : combinational;\n        when : "B&C";')
        planted = tmp_path / f"planted_{mode}.lib"
        planted.write_text(text[:end] + copy + text[end:])
        with pytest.raises(pocv.PocvError, match=f"stage 1 \\(nand3_2\\) has {says} 0 s on the max rise") as error:
            pocv.sta_timing(planted, paths.stages(["nand3_2"]), mode, 150.0, 0.03, tmp_path)
        print(f"{mode}: {error.value}")

"""Alpha-power fits: recovery, hold-out, interpolation and bad input"""

from dataclasses import replace
from pathlib import Path

import lmfit
import numpy as np
import pytest

from warmvt import corners
from warmvt.device import fit, lut, sweep
from warmvt.report import fits as fit_report

SAMPLE = Path(__file__).resolve().parents[1] / "reports" / "lut_sample.csv"
LIMITS = Path(__file__).resolve().parents[1] / "signoff" / "warmvt.limits.toml"

VGS = np.array(sweep.VGS)
VBS = np.array(sweep.VBS)
KNOWN = {"vth0": 0.45, "gamma": 0.25, "beta": 6e-4, "alpha": 1.7}
WIDE = fit.Region("synthetic", 1.8, 0.9, 1.8)


def known_current(vgs, vbs, vth0, gamma, beta, alpha):
    """The law written out here on its own, so a sign slip in fit.py cannot cancel."""
    overdrive = vgs - (vth0 - gamma * vbs)
    return beta / 2 * np.maximum(overdrive, 0.01) ** alpha


def synthetic(parameters, vbs=VBS, temp=25.0, device="nfet_01v8"):
    vds = np.array([0.05, 1.8])
    grid = np.meshgrid(vds, vbs, VGS, indexing="ij")
    current = known_current(grid[2], grid[1], **parameters)
    values = {"id": current, "gm": np.zeros(current.shape), "gds": np.zeros(current.shape)}
    return lut.Table(device, 0.65, 0.15, temp, "tt", VGS.copy(), vds, np.array(vbs, dtype=float), values)


# law and record

def test_current_at_one_point():
    record = fit.Fit("nfet_01v8", 25.0, "classical", True, 0.4, 0.2, 2e-4, 1.3, 0.65, 0.15, 1.8,
                     0.7, 1.8, (0.0,), 10)
    expected = 1e-4 * (1.0 - 0.34) ** 1.3
    print(f"threshold at vbs 0.3: {record.threshold(0.3):.4f} V; current {record.current(1.0, 0.3):.6e} A, "
          f"by hand {expected:.6e} A")
    assert record.threshold(0.3) == pytest.approx(0.34, abs=1e-12)
    assert record.threshold(-0.3) == pytest.approx(0.46, abs=1e-12)
    assert record.current(1.0, 0.3) == pytest.approx(expected, rel=1e-12, abs=0)
    assert record.current(0.3, 0.3) == 0.0


# recovery of known parameters

@pytest.mark.parametrize("alpha_free", [True, False])
def test_recovers_known_parameters(alpha_free):
    truth = dict(KNOWN, alpha=KNOWN["alpha"] if alpha_free else 1.0)
    domain = fit.domain(synthetic(truth), WIDE)
    result = fit.fit_domain(domain, alpha_free)
    print(f"alpha {'free' if alpha_free else '1'}: vth0 {result.vth0:.6f}, gamma {result.gamma:.6f}, "
          f"beta {result.beta:.6e}, alpha {result.alpha:.6f}, {result.points} points, planes {result.vbs}")
    assert min(result.vbs) < -0.3
    assert result.gamma == pytest.approx(truth["gamma"], rel=1e-3, abs=0)
    assert result.vth0 == pytest.approx(truth["vth0"], abs=1e-4)
    assert result.beta == pytest.approx(truth["beta"], rel=1e-3, abs=0)
    assert result.alpha == pytest.approx(truth["alpha"], rel=1e-3, abs=0)

    # the opposite sign of gamma must fit far worse
    fit_mask, _ = fit.split(domain.vgs, domain.vbs)
    gate, body, data = fit.points(domain, fit_mask)
    right = np.abs(fit.relative(result.current(gate, body), data)).max()
    flipped = np.abs(fit.relative(replace(result, gamma=-result.gamma).current(gate, body), data)).max()
    print(f"worst relative error {right:.2e} with gamma, {flipped:.2e} with -gamma")
    assert right < 1e-4
    assert flipped > 0.3


def test_recovers_a_pfet_region():
    truth = {"vth0": 0.2, "gamma": 0.3, "beta": 2e-4, "alpha": 2.5}
    table = synthetic(truth, device="pfet_01v8")
    result = fit.fit_domain(fit.domain(table, fit.Region("low", 0.05, 0.4, 0.9)), True)
    print(f"pfet: vth0 {result.vth0:.6f}, gamma {result.gamma:.6f}, alpha {result.alpha:.6f}")
    assert result.gamma == pytest.approx(0.3, rel=1e-3, abs=0)
    assert result.alpha == pytest.approx(2.5, rel=1e-3, abs=0)


# hold-out

def test_split_on_the_full_grid():
    fit_mask, held = fit.split(VGS, VBS)
    index = np.arange(len(VGS))
    print(f"{fit_mask.sum()} fit points, {held.sum()} held of {fit_mask.size}")
    assert not np.any(fit_mask & held)
    assert np.all(fit_mask | held)
    assert fit_mask.sum() == 10 * 49 and held.sum() == 24 * 11 + 49
    plane = list(np.round(VBS, 6)).index(-0.3)
    assert np.all(held[plane])
    assert np.all(held[:, index % 3 == 2])
    rows, columns = np.nonzero(fit_mask)
    assert not np.any(columns % 3 == 2)
    assert not np.any(np.isclose(VBS[rows], -0.3))


def test_split_uses_the_global_gate_index():
    inside = (VGS >= 0.175 - 1e-9) & (VGS <= 0.35 + 1e-9)
    whole = fit.split(VGS, VBS)[0]
    part, held = fit.split(VGS[inside], VBS)
    print(f"gate voltages {VGS[inside].tolist()}, held columns {np.nonzero(held[0])[0].tolist()}")
    assert np.array_equal(part, whole[:, inside])
    assert held[0, 1]  # 0.2 V is grid index 8


def test_split_rejects_gates_off_the_grid():
    with pytest.raises(fit.FitError, match="25 mV grid") as error:
        fit.split([0.9, 0.91], [0.0, 0.1])
    print(error.value)


def test_held_points_never_reach_the_fit():
    table = synthetic(KNOWN)
    first = fit.domain(table, WIDE)
    inside = (VGS >= WIDE.vgs_low - 1e-9) & (VGS <= WIDE.vgs_high + 1e-9)
    _, held = fit.split(first.vgs, first.vbs)

    # spoil every held point tenfold
    spoiled = table.values["id"].copy()
    plane = spoiled[1][:, inside]
    plane[held] *= 10
    spoiled[1][:, inside] = plane
    table = replace(table, values=dict(table.values, id=spoiled))

    result = fit.fit_domain(fit.domain(table, WIDE), True)
    residuals = fit.held_residuals([result], {("nfet_01v8", 25.0): table})
    values = residuals["nfet_01v8", 25.0, "synthetic", True]
    print(f"gamma {result.gamma:.6f}, {result.points} fit points, {values.size} held, "
          f"residual {values.min():.6f} to {values.max():.6f}")
    assert result.gamma == pytest.approx(KNOWN["gamma"], rel=1e-3, abs=0)
    assert result.points == int((~held).sum())
    assert values.size == int(held.sum())
    assert np.allclose(values, 0.1 - 1, atol=1e-4)


def test_held_temperature_never_reaches_a_fit():
    tables = {("nfet_01v8", float(temp)): None for temp in sweep.TEMPS}
    chosen = fit.training(tables)
    print(f"fitted temperatures {sorted(temp for _, temp in chosen)}")
    assert sorted(temp for _, temp in chosen) == [-40, -20, 0, 25, 85, 100, 125]
    with pytest.raises(fit.FitError, match="50 C"):
        fit.fit_table(synthetic(KNOWN, temp=50.0), [])


def test_held_temperature_is_scored_on_every_point():
    parameters = {25.0: dict(KNOWN, vth0=0.47), 50.0: dict(KNOWN, vth0=0.46), 85.0: dict(KNOWN, vth0=0.44)}
    tables = {("nfet_01v8", temp): synthetic(values, temp=temp) for temp, values in parameters.items()}
    region = fit.Region("synthetic", 1.8, 0.9, 1.8)
    fits = [fit.fit_domain(fit.domain(tables["nfet_01v8", temp], region), alpha_free)
            for temp in (25.0, 85.0) for alpha_free in (True, False)]

    # score the 50 C table against the interpolated fit by hand
    middle = fit.domain(tables["nfet_01v8", 50.0], region)
    model = fit.fit_at(fits, "nfet_01v8", 50.0, "synthetic", True)
    vth0 = fits[0].vth0 + (50 - 25) / (85 - 25) * (fits[2].vth0 - fits[0].vth0)
    gate, body = middle.vgs[0], middle.vbs[0]
    by_hand = (model.beta / 2 * (gate - (vth0 - model.gamma * body)) ** model.alpha
               - middle.current[0, 0]) / middle.current[0, 0]
    scored = {}
    for (device, temp, name, alpha_free), values in fit.held_residuals(fits, {
            ("nfet_01v8", 50.0): tables["nfet_01v8", 50.0]}).items():
        scored[name, alpha_free] = values
    print(f"50 C: interpolated vth0 {model.vth0:.6f} V, {scored['synthetic', True].size} points, "
          f"first residual {scored['synthetic', True][0]:.6f}, by hand {by_hand:.6f}")
    assert model.interpolated
    assert scored["synthetic", True].size == middle.current.size
    assert scored["synthetic", True][0] == pytest.approx(by_hand, rel=1e-9, abs=1e-12)
    assert model.vth0 == pytest.approx(0.47 + 25 / 60 * (0.44 - 0.47), abs=1e-4)


# interpolation

def record(temp, vth0, gamma, beta, alpha):
    return fit.Fit("nfet_01v8", temp, "nearvt", True, vth0, gamma, beta, alpha, 0.65, 0.15, 0.5,
                   0.25, 0.5, (-0.6, 0.0, 0.4), 70)


@pytest.mark.parametrize("order", [1, -1])
def test_interpolation_at_50C(order):
    fits = [record(25.0, 0.70, 0.15, 5e-4, 1.3), record(85.0, 0.64, 0.12, 4e-4, 1.6),
            record(-40.0, 0.9, 0.5, 9e-4, 3.0), record(125.0, 0.1, 0.01, 1e-5, 0.6)][::order]
    middle = fit.fit_at(fits, "nfet_01v8", 50.0, "nearvt", True)
    print(f"50 C: vth0 {middle.vth0:.6f}, gamma {middle.gamma:.6f}, beta {middle.beta:.6e}, alpha {middle.alpha:.6f}")
    assert middle.vth0 == pytest.approx(0.70 + 25 / 60 * (0.64 - 0.70), abs=1e-12)
    assert middle.vth0 == pytest.approx(0.675, abs=1e-12)
    assert middle.gamma == pytest.approx(0.1375, abs=1e-12)
    assert middle.beta == pytest.approx(5e-4 - 25 / 60 * 1e-4, rel=1e-12, abs=0)
    assert middle.alpha == pytest.approx(1.425, abs=1e-12)
    assert middle.interpolated and middle.temp == 50.0 and middle.points == 0
    assert fit.fit_at(fits, "nfet_01v8", 25.0, "nearvt", True) == record(25.0, 0.70, 0.15, 5e-4, 1.3)


@pytest.mark.parametrize("temp", [-40.5, 125.5])
def test_interpolation_outside_the_range_fails(temp):
    fits = [record(-40.0, 0.75, 0.15, 5e-4, 1.3), record(125.0, 0.62, 0.12, 4e-4, 1.6)]
    with pytest.raises(fit.FitError, match="outside") as error:
        fit.fit_at(fits, "nfet_01v8", temp, "nearvt", True)
    print(error.value)


def test_interpolation_of_an_unknown_region_fails():
    with pytest.raises(fit.FitError, match="no fit to take") as error:
        fit.fit_at([record(25.0, 0.7, 0.15, 5e-4, 1.3)], "nfet_01v8", 50.0, "subvt", True)
    print(error.value)


# residual statistics

@pytest.mark.parametrize("values", [[0.02, -0.3, 0.1], [0.1, -0.3, 0.02], [-0.02, 0.3, -0.1], [-0.1, 0.02, 0.3]])
def test_statistics_pick_the_largest_magnitude(values):
    median, worst = fit.statistics(values)
    print(f"{values}: median {median}, worst {worst}")
    assert median == pytest.approx(0.1)
    assert worst == pytest.approx(0.3)


def test_statistics_of_nothing_fail():
    with pytest.raises(fit.FitError) as error:
        fit.statistics([])
    print(error.value)


# bad domains and failed fits

def test_too_few_points_fail():
    table = synthetic(dict(KNOWN, alpha=1.0), vbs=(-0.3, 0.0, 0.2, 0.4))
    tiny = fit.domain(table, fit.Region("tiny", 1.8, 1.675, 1.75))

    # three fit gates on three planes: enough for three parameters, one short of four
    result = fit.fit_domain(tiny, False)
    print(f"alpha = 1 on {result.points} points: gamma {result.gamma:.6f}")
    assert result.points == 9
    assert result.gamma == pytest.approx(KNOWN["gamma"], rel=1e-3, abs=0)
    with pytest.raises(fit.FitError, match="nfet_01v8 at 25 C, region tiny: 9 fit points") as error:
        fit.fit_domain(tiny, True)
    print(error.value)


def test_one_body_plane_fails():
    table = synthetic(KNOWN, vbs=(-0.3, 0.0))
    with pytest.raises(fit.FitError, match="body planes 0 V") as error:
        fit.fit_domain(fit.domain(table, WIDE), True)
    print(error.value)


def test_unconverged_fit_fails(monkeypatch):
    real = lmfit.minimize

    def unconverged(*args, **kwargs):
        result = real(*args, **kwargs)
        result.success = False
        return result

    monkeypatch.setattr(fit.lmfit, "minimize", unconverged)
    with pytest.raises(fit.FitError, match="no start converged") as error:
        fit.fit_domain(fit.domain(synthetic(KNOWN), WIDE), True)
    print(error.value)


def test_points_without_positive_current_are_left_out():
    table = synthetic(KNOWN)
    spoiled = table.values["id"].copy()
    plane = list(np.round(VBS, 6)).index(0.2)
    gate = list(np.round(VGS, 6)).index(1.0)
    spoiled[1, plane, gate] = -1e-12
    spoiled[1, plane, gate + 1] = 0.0
    table = replace(table, values=dict(table.values, id=spoiled))
    result = fit.fit_domain(fit.domain(table, WIDE), True)
    values = fit.held_residuals([result], {("nfet_01v8", 25.0): table})["nfet_01v8", 25.0, "synthetic", True]
    print(f"{result.dropped} points left out, {result.points} fit points, {values.size} held; gamma {result.gamma:.6f}")
    assert result.dropped == 2
    assert result.points == 10 * 25 - 1 and values.size == 11 * 12 + 25 - 1
    assert result.gamma == pytest.approx(KNOWN["gamma"], rel=1e-3, abs=0)

    # a domain with no positive current at all cannot be fitted
    table = replace(table, values=dict(table.values, id=-np.abs(spoiled)))
    with pytest.raises(fit.FitError, match="region synthetic: 0 fit points"):
        fit.fit_domain(fit.domain(table, WIDE), True)


def test_drain_voltage_off_the_table_fails():
    with pytest.raises(fit.FitError, match="vds 0.7 V") as error:
        fit.domain(synthetic(KNOWN), fit.Region("odd", 0.7, 0.35, 0.7))
    print(error.value)


# regions

def test_regions_of_the_lock():
    table = lut.read(SAMPLE)
    corner_list = corners.load(LIMITS)
    found = {region.name: region for region in fit.regions(table, corner_list)}
    print({name: (region.vds, round(region.vgs_low, 4), region.vgs_high) for name, region in found.items()})
    assert list(found) == [corner.name for corner in corner_list] + ["classical"]
    assert (found["coldstart"].vds, found["coldstart"].vgs_low, found["coldstart"].vgs_high) == pytest.approx((0.55, 0.275, 0.65))
    assert (found["hotidle"].vgs_low, found["hotidle"].vgs_high) == pytest.approx((0.2, 0.4))
    assert (found["subvt"].vgs_low, found["subvt"].vgs_high) == pytest.approx((0.175, 0.35))
    assert found["classical"].vgs_low == pytest.approx(lut.threshold(table, vds=1.8) + 0.05, abs=1e-12)

    # a pfet takes its own forward bias
    forward = [replace(corner, fbbp=0.2) if corner.name == "coldstart" else corner for corner in corner_list]
    pfet = {region.name: region for region in fit.regions(replace(table, device="pfet_01v8"), forward)}
    nfet = {region.name: region for region in fit.regions(table, forward)}
    assert pfet["coldstart"].vgs_high == pytest.approx(0.75) and nfet["coldstart"].vgs_high == pytest.approx(0.65)
    with pytest.raises(fit.FitError, match="nokit"):
        fit.regions(replace(table, device="nokit"), corner_list)


# the committed sample

@pytest.mark.parametrize("alpha_free, median_limit, worst_limit", [(True, 0.05, 0.15), (False, 0.20, 0.60)])
def test_sample_classical_fit(alpha_free, median_limit, worst_limit):
    table = lut.read(SAMPLE)
    domain = fit.domain(table, fit.classical(table))
    result = fit.fit_domain(domain, alpha_free)
    fit_mask, _ = fit.split(domain.vgs, domain.vbs)
    gate, body, data = fit.points(domain, fit_mask)
    median, worst = fit.statistics(fit.relative(result.current(gate, body), data))
    print(f"sample, alpha {'free' if alpha_free else '1'}: vth0 {result.vth0:.4f} V, gamma {result.gamma:.4f}, "
          f"beta {result.beta:.4e}, alpha {result.alpha:.3f}, vgs {result.vgs_low:g} to {result.vgs_high:g} V, "
          f"planes {result.vbs}, {result.points} points; fit-point error median {100 * median:.1f} %, "
          f"worst {100 * worst:.1f} %")
    assert result.vbs == (0.0, 0.3) and result.points == 16
    assert result.gamma > 0
    assert median < median_limit and worst < worst_limit


# files

def test_missing_table_fails(tmp_path):
    with pytest.raises(fit.FitError, match="python -m warmvt devices") as error:
        fit.make(lut_folder=tmp_path, folder=tmp_path / "fit")
    print(error.value)
    assert str(tmp_path / lut.file_name("nfet_01v8", -40)) in str(error.value)


def test_garbled_table_fails(tmp_path):
    for device in sweep.DEVICES:
        for temp in sweep.TEMPS:
            (tmp_path / lut.file_name(device, temp)).write_text("# nothing\n")
    with pytest.raises(fit.FitError, match="no '# device' line") as error:
        fit.read_tables(tmp_path)
    print(error.value)


def test_save_and_load_round_trip(tmp_path):
    fits = [record(25.0, 0.70, 0.15, 5e-4, 1.3), replace(record(50.0, 0.68, 0.14, 4.5e-4, 1.4), interpolated=True)]
    path = tmp_path / "fits.json"
    fit.save(fits, path)
    back = fit.load(path)
    print(f"{len(back)} fits back from {path.name}, interpolated {[each.interpolated for each in back]}")
    assert back == fits


@pytest.mark.parametrize("text", ["[{\"device\": ", "[{\"device\": \"nfet_01v8\"}]", "{}", "[\"nfet_01v8\"]"])
def test_garbled_fits_fail(tmp_path, text):
    path = tmp_path / "fits.json"
    path.write_text(text)
    with pytest.raises(fit.FitError) as error:
        fit.load(path)
    print(error.value)
    assert str(path) in str(error.value)


def test_missing_fits_fail(tmp_path):
    with pytest.raises(fit.FitError, match="no fits") as error:
        fit.load(tmp_path / "fits.json")
    print(error.value)


# report

def test_report_cells_by_hand(tmp_path):
    fits = [replace(record(25.0, 0.70, 0.15, 5e-4, 1.3), region="classical"),
            replace(record(25.0, 0.79, 0.12, 5.6e-4, 1.0), region="classical", alpha_free=False)]
    residuals = {("nfet_01v8", 25.0, "classical", True): np.array([0.01, -0.05, 0.02]),
                 ("nfet_01v8", 25.0, "classical", False): np.array([-0.3, 0.1, 0.2, -0.04])}
    text = fit_report.body(fits, residuals)
    print(text)
    assert "| classical | 2.0 / 5.0 |" in text
    assert "| nfet_01v8 | 15.0 | 30.0 | 2.0 | 5.0 |" in text
    assert "| nfet_01v8 | classical | 0.700 | 0.150 | 5.000e-04 | 1.30 |" in text
    assert "Gamma is negative for no fit." in text
    assert "Alpha ends at its upper bound of 4 in 0 of the 1 alpha-free fits." in text

    # count the fits that end at a bound or lost points
    extra = [replace(fits[0], temp=85.0, alpha=4.0, gamma=-0.02, dropped=3)]
    limits = fit_report._limits(fits + extra)
    print(limits)
    assert "upper bound of 4 in 1 of the 2 alpha-free fits (by region: classical 1)." in limits
    assert "Gamma is negative for nfet_01v8 at 85 C in classical (alpha free)." in limits
    assert "left out of nfet_01v8 at 85 C in classical (alpha free, 3 points)." in limits

    path = tmp_path / "fits.md"
    assert fit_report.write(fits, residuals, path)
    assert not fit_report.write(fits, residuals, path)
    assert path.read_text().startswith("Made by `python -m warmvt fit` at ")

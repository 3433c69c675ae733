"""Playback: behavioural source, table model and bad input"""

from dataclasses import replace

import numpy as np
import pytest

from warmvt.delay import inverter, playback, ramp_ode
from warmvt.device import lut
from warmvt.device.fit import Fit

FIT = Fit("nfet_01v8", 25.0, "nearvt", True, 0.3, 0.2, 3e-4, 1.4, 0.65, 0.15, 0.5, 0.25, 0.5, (0.0,), 10)


def source(fit=FIT):
    return playback.behavioural(fit, drain="d", gate="g", source="0", body="b")


@pytest.mark.parametrize("vgs, vds, vbs", [(0.6, 0.5, -0.3), (0.45, 0.5, 0.2), (0.7, 1.2, 0.0)])
def test_behavioural_source_in_saturation(vgs, vds, vbs):
    current = playback.bias_current(source(), vgs, vds, vbs)
    expected = FIT.current(vgs, vbs)
    print(f"vgs {vgs}, vds {vds}, vbs {vbs}: {current:.9g} A against the fit's {expected:.9g} A")
    assert expected > 0 and current == pytest.approx(expected, rel=1e-6, abs=0)


def test_behavioural_source_in_triode_and_below_threshold():
    # vth = 0.3 + 0.2 * 0.3 = 0.36 V at vbs -0.3, so vdsat = 0.24 V at vgs 0.6
    ratio = 0.1 / 0.24
    current = playback.bias_current(source(), 0.6, 0.1, -0.3)
    expected = FIT.current(0.6, -0.3) * (2 - ratio) * ratio
    below = playback.bias_current(source(), 0.35, 0.5, -0.3)
    print(f"triode {current:.9g} A against {expected:.9g} A; 10 mV below threshold {below:.3g} A")
    assert current == pytest.approx(expected, rel=1e-6, abs=0)
    assert below == 0.0 and FIT.current(0.35, -0.3) == 0.0


def test_behavioural_inverter_against_the_integration(tmp_path):
    # the B source alone on CL is the integration's own circuit
    fit = replace(FIT, vth0=0.25, beta=4e-5, alpha=1.3, gamma=0.0)
    ramp = 4 * inverter.scale(fit, 0.5)
    step, window = inverter.timing(fit, 0.5, ramp)
    case = inverter.Point("nearvt", "nfet_01v8", "pfet_01v8", "rails", 0.5, 25.0, ramp, step, window, ("nearvt",),
                          pullup=False, pulldown=playback.behavioural(fit))
    measured = inverter.simulate(case, folder=tmp_path)["tphl"]
    integrated = ramp_ode.tphl("plain", 0.5, case.ramp, fit.vth0, fit.beta, case.cl, 0.0, alpha=fit.alpha).tphl
    print(f"B source on 50 fF: {measured * 1e9:.5f} ns, integration {integrated * 1e9:.5f} ns")
    assert measured == pytest.approx(integrated, rel=2e-3, abs=0)


def synthetic_table(vbs=(-0.1, 0.0, 0.1)):
    vgs, vds = np.array([0.0, 0.5, 1.0]), np.array([0.1, 0.6, 1.2])

    # every grid value differs, rising in vgs and vds
    drain, body, gate = np.meshgrid(np.arange(len(vds)), np.arange(len(vbs)), np.arange(len(vgs)), indexing="ij")
    grid = 1e-6 * (1 + drain) * (1 + 3 * gate) + 1e-8 * (3 * drain + gate) + 1e-7 * body
    values = {"id": grid, "gm": grid, "gds": grid}
    return lut.Table("nfet_01v8", 0.65, 0.15, 25.0, "tt", vgs, vds, np.array(vbs), values)


def table_source(tmp_path, table):
    path, gates, drains = playback.write_table(table, tmp_path)
    return playback.table_element(path, gates, drains, drain="d", gate="g", source="0")


def test_table_model_on_and_off_the_grid(tmp_path):
    table = synthetic_table()
    element = table_source(tmp_path, table)

    on_grid = playback.bias_current(element, 0.5, 0.6, 0.0)
    print(f"grid point vgs 0.5, vds 0.6: {on_grid:.9g} A, table {table.at(0.5, 0.6, 0.0):.9g} A")
    assert on_grid == pytest.approx(table.at(0.5, 0.6, 0.0), rel=1e-8, abs=0)

    # the last interval of both axes, off the grid in each
    off_grid = playback.bias_current(element, 0.8, 1.0, 0.0)
    corners = [table.at(vgs, vds, 0.0) for vgs in (0.5, 1.0) for vds in (0.6, 1.2)]
    print(f"vgs 0.8, vds 1.0: {off_grid:.9g} A, bilinear {table.at(0.8, 1.0, 0.0):.9g} A, corners {corners}")
    assert len(set(corners)) == 4
    assert min(corners) < off_grid < max(corners)
    assert off_grid == pytest.approx(table.at(0.8, 1.0, 0.0), rel=1e-8, abs=0)

    # the added row: no current at vds 0, and half the first row's at vds 0.05
    assert playback.bias_current(element, 1.0, 0.0, 0.0) == 0.0
    half = playback.bias_current(element, 1.0, 0.05, 0.0)
    assert half == pytest.approx(table.at(1.0, 0.1, 0.0) / 2, rel=1e-8, abs=0)


def test_table_inputs_held_inside_the_grid(tmp_path):
    table = synthetic_table()
    element = table_source(tmp_path, table)
    above = playback.bias_current(element, 1.0, 1.5, 0.0)
    print(f"vds 1.5 V past the 1.2 V edge: {above:.9g} A, edge {table.at(1.0, 1.2, 0.0):.9g} A")
    assert above == pytest.approx(table.at(1.0, 1.2, 0.0), rel=1e-8, abs=0)


def test_table_without_a_zero_body_plane_fails():
    with pytest.raises(playback.PlaybackError, match="no vbs 0 V plane"):
        playback.table_text(synthetic_table(vbs=(-0.2, 0.2)))


def test_garbled_table_data_fails(tmp_path):
    path, gates, drains = playback.write_table(synthetic_table(), tmp_path)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:-1] + [" ".join(lines[-1].split()[:-1])]) + "\n")
    with pytest.raises(playback.PlaybackError) as caught:
        playback.table_element(path, gates, drains, drain="d", gate="g", source="0")
    print(caught.value)
    assert str(path) in str(caught.value)

    # ngspice itself stops on the short row, and the error keeps the code model's message
    element = "\n".join(["atab g d %id(d 0) tab", f'.model tab table2d (file="{path}" order=2)'])
    with pytest.raises(playback.PlaybackError) as caught:
        playback.bias_current(element, 0.5, 0.6, 0.0)
    print(caught.value)
    assert "not enough numbers" in str(caught.value).lower()
    assert playback.bias_current(source(), 0.6, 0.5, -0.3) == pytest.approx(FIT.current(0.6, -0.3), rel=1e-6, abs=0)


def test_missing_table_or_fits_fail_naming_the_file(tmp_path):
    with pytest.raises(playback.PlaybackError) as caught:
        playback.read_table(tmp_path, "nfet_01v8", 25)
    print(caught.value)
    assert str(tmp_path / "nfet_01v8_025C.csv") in str(caught.value)

    with pytest.raises(playback.PlaybackError) as caught:
        playback.table_element(tmp_path / "gone.table", (0.0, 1.8), (0.0, 1.8))
    print(caught.value)
    assert str(tmp_path / "gone.table") in str(caught.value)

    with pytest.raises(playback.PlaybackError) as caught:
        playback.main(fits_path=tmp_path / "fits.json", tables=tmp_path, report=tmp_path / "playback.md")
    print(caught.value)
    assert str(tmp_path / "fits.json") in str(caught.value) and "\n" not in str(caught.value)
    assert not (tmp_path / "playback.md").exists()

"""Device look-up tables: reader, interpolation and bad files"""

from pathlib import Path

import numpy as np
import pytest

from warmvt.device import lut

SAMPLE = Path(__file__).resolve().parents[1] / "reports" / "lut_sample.csv"

VGS = np.array([0.0, 0.25, 0.5, 1.0])
VDS = np.array([0.05, 0.4, 1.8])
VBS = np.array([-0.3, 0.0, 0.2])


def law(vgs, vds, vbs):
    """Linear in each axis within a cell, with every cross term, so that no two corners agree."""
    return (1 + 2 * vgs + 3 * vds + 5 * vbs + 7 * vgs * vds + 11 * vds * vbs + 13 * vgs * vbs
            + 17 * vgs * vds * vbs)


def table():
    grid = np.meshgrid(VDS, VBS, VGS, indexing="ij")
    values = {"id": law(grid[2], grid[0], grid[1]), "gm": 2 * law(grid[2], grid[0], grid[1]),
              "gds": np.full(grid[0].shape, 3e-6)}
    return lut.Table("nfet_01v8", 0.65, 0.15, 25.0, "tt", VGS, VDS, VBS, values)


@pytest.fixture()
def written(tmp_path):
    path = tmp_path / lut.file_name("nfet_01v8", 25)
    lut.write(path, table(), command="test")
    return path


def test_corners_all_differ():
    values = table().values["id"]
    assert len(np.unique(values)) == values.size


def test_round_trip_keeps_every_point(written):
    back = lut.read(written)
    print(f"{written.name}: {back.values['id'].size} points")
    assert (back.device, back.w, back.l, back.temp) == ("nfet_01v8", 0.65, 0.15, 25.0)
    for name in lut.FIGURES:
        assert np.allclose(back.values[name], table().values[name], rtol=1e-6)


@pytest.mark.parametrize("point", [
    (0.37, 0.9, -0.1),     # off the grid in every axis
    (0.8, 1.5, 0.13),      # last interval of every axis
    (0.25, 1.1, -0.25),    # on a gate point, off the others
    (1.0, 1.8, 0.2),       # the far corner itself
])
def test_interpolation_off_the_grid(written, point):
    back = lut.read(written)
    got = back.at(*point)
    print(f"id at {point}: {got:.6g}, law {law(*point):.6g}")
    assert got == pytest.approx(law(*point), rel=1e-6, abs=0)
    assert back.at(*point, figure="gm") == pytest.approx(2 * law(*point), rel=1e-6, abs=0)


def test_interpolation_by_hand_in_the_last_interval(written):
    # vgs 0.75 is halfway between 0.5 and 1.0; vds 1.8 and vbs 0.2 are grid points
    corner_low = law(0.5, 1.8, 0.2)
    corner_high = law(1.0, 1.8, 0.2)
    assert lut.read(written).at(0.75, 1.8, 0.2) == pytest.approx((corner_low + corner_high) / 2, rel=1e-9, abs=0)


@pytest.mark.parametrize("point", [(1.01, 0.4, 0.0), (0.5, 0.04, 0.0), (0.5, 0.4, 0.21), (float("nan"), 0.4, 0.0)])
def test_outside_the_grid_fails(written, point):
    with pytest.raises(lut.LutError, match="outside"):
        lut.read(written).at(*point)


def test_unknown_figure_fails(written):
    with pytest.raises(lut.LutError, match="gmb"):
        lut.read(written).at(0.5, 0.4, 0.0, figure="gmb")


@pytest.mark.parametrize("damage, message", [
    (lambda lines: lines[:8] + ["0.25,0.05,oops,1,2,3"] + lines[9:], "line 9"),
    (lambda lines: lines[:8] + ["0.25,0.05,-0.3,1,2"] + lines[9:], "line 9"),
    (lambda lines: lines[:8] + ["0.25,0.05,-0.3,1,2,nan"] + lines[9:], "line 9"),
    (lambda lines: lines[:-1], "grid"),
    (lambda lines: lines[:-1] + [lines[-2]], "repeated or missing"),
    (lambda lines: [line.replace("# units V,V,V,A,S,S", "# units V,V,V,mA,S,S") for line in lines], "units"),
    (lambda lines: [line.replace("vgs,vds", "vds,vgs") for line in lines], "columns"),
    (lambda lines: [line for line in lines if not line.startswith("# device")], "device"),
    (lambda lines: lines[:5], "no rows"),
])
def test_garbled_table_fails_naming_the_file(written, damage, message):
    lines = written.read_text().splitlines()
    written.write_text("\n".join(damage(lines)) + "\n")
    with pytest.raises(lut.LutError, match=message) as error:
        lut.read(written)
    print(error.value)
    assert written.name in str(error.value)


def test_missing_table_fails(tmp_path):
    with pytest.raises(lut.LutError, match="no such"):
        lut.read(tmp_path / "pfet_01v8_025C.csv")


def test_file_names_follow_the_kit():
    names = [lut.file_name("nfet_01v8", temp) for temp in (-40, 0, 25, 125)]
    assert names == ["nfet_01v8_n40C.csv", "nfet_01v8_000C.csv", "nfet_01v8_025C.csv", "nfet_01v8_125C.csv"]


def test_committed_sample_reads():
    sample = lut.read(SAMPLE)
    print(f"sample: {sample.device} at {sample.temp:g} C, {sample.values['id'].size} points")
    assert (sample.device, sample.temp) == ("nfet_01v8", 25.0)
    assert sample.at(1.8, 1.8, 0.0) > 100e-6


def test_threshold_interpolates_on_a_log_scale():
    # a current that grows tenfold every 100 mV crosses 100 nA x W/L where the log says
    vgs = np.round(np.arange(0, 1.01, 0.1), 3)
    current = 1e-12 * 10 ** (vgs / 0.1)
    values = {name: np.broadcast_to(current, (2, 2, vgs.size)).copy() for name in lut.FIGURES}
    flat = lut.Table("nfet_01v8", 0.65, 0.15, 25.0, "tt", vgs, np.array([0.05, 1.8]),
                     np.array([-0.1, 0.1]), values)
    target = 1e-7 * 0.65 / 0.15
    expected = 0.1 * np.log10(target / 1e-12)
    print(f"threshold {lut.threshold(flat):.6f} V, expected {expected:.6f} V")
    assert lut.threshold(flat) == pytest.approx(expected, abs=1e-9)
    with pytest.raises(lut.LutError, match="never crosses"):
        lut.threshold(flat, per_square=1.0)

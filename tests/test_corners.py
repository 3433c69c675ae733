"""Corners of the locked specification"""

import pytest

from warmvt import corners, kit


def test_locked_corners_and_bias():
    table = {corner.name: corner for corner in corners.load()}
    assert list(table) == ["tt_025C_1v80", "ss_n40C_1v28", "nearvt", "subvt", "coldstart", "hotidle"]
    assert table["coldstart"].vpb == pytest.approx(0.45)
    assert table["coldstart"].vnb == pytest.approx(0.1)
    assert table["hotidle"].vpb == pytest.approx(0.7)
    assert table["hotidle"].vnb == pytest.approx(-0.3)
    assert table["hotidle"].extrapolated and not table["coldstart"].extrapolated


def test_wrong_kit_fails(tmp_path):
    text = corners.LIMITS.read_text().replace('kit = "sky130hd"', 'kit = "nokit"')
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(corners.CornerError, match="nokit"):
        corners.load(path)
    with pytest.raises(kit.KitError, match="nokit"):
        kit.check_kit("nokit")


def test_missing_or_garbled_limits_fail(tmp_path):
    with pytest.raises(corners.CornerError):
        corners.load(tmp_path / "none.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(corners.LIMITS.read_text().replace("vdd = 0.35", "vdd = "))
    with pytest.raises(corners.CornerError):
        corners.load(garbled)
    missing = tmp_path / "missing.toml"
    missing.write_text(corners.LIMITS.read_text().replace("fbbn = 0.1, ", ""))
    with pytest.raises(corners.CornerError):
        corners.load(missing)


def test_a_corner_above_100_c_is_marked_as_extrapolation_and_one_at_100_c_is_not(tmp_path):
    path = tmp_path / "limits.toml"
    for temp, marked in ((100, False), (100.5, True), (125, True), (-40, False), (-40.5, True)):
        path.write_text(corners.LIMITS.read_text().replace("temp = 125", f"temp = {temp}"))
        hot = corners.by_name("hotidle", path)
        print(f"{temp} C: {corners.label('hotidle', path)}")
        assert hot.extrapolated == marked
        assert corners.label("hotidle", path) == ("hotidle (extrapolation)" if marked else "hotidle")
    assert corners.label("hotidle") == "hotidle (extrapolation)"
    assert corners.label("coldstart") == "coldstart"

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

"""Extraction tests"""

import os
from pathlib import Path

import pytest

from warmvt import kit
from warmvt.cells import extract

CASES = Path(__file__).parent / "cases"


def case(name):
    return CASES / f"extract_{name}.spice"


def test_magic_gives_kit_port_order(tmp_path):
    netlists = extract.extract(["buf_1"], tmp_path / "extracted", tmp_path / "scratch")
    path = tmp_path / "extracted" / "sky130_fd_sc_hd__buf_1.spice"
    first = path.read_text().splitlines()
    print(f"buf_1: {netlists['buf_1']}")
    assert netlists["buf_1"].ports == tuple(kit.ports("buf_1"))
    assert [line.split()[2:] for line in first if line.startswith(".subckt")] == [kit.ports("buf_1")]
    assert netlists["buf_1"].transistors == {"sky130_fd_pr__nfet_01v8": 2,
                                             "sky130_fd_pr__pfet_01v8_hvt": 2}
    assert not (tmp_path / "extracted" / "sky130_fd_sc_hd__buf_1.ext").exists()
    assert (tmp_path / "scratch" / "buf_1" / "sky130_fd_sc_hd__buf_1.ext").is_file()


def test_good_case_passes():
    netlist = extract.check_netlist(case("buf_1_good"), "buf_1")
    print(f"good case: {netlist}")
    assert netlist.ports == ("A", "VGND", "VNB", "VPB", "VPWR", "X")
    assert netlist.transistors == {"sky130_fd_pr__pfet_01v8_hvt": 2, "sky130_fd_pr__nfet_01v8": 2}
    assert netlist.capacitors == 3
    assert netlist.capacitance == pytest.approx(0.28)


@pytest.mark.parametrize("name, message", [
    ("buf_1_wrong_ports", "differ from the kit"),
    ("buf_1_no_transistor", "no transistors"),
    ("buf_1_no_capacitor", "no capacitors"),
    ("buf_1_resistor", "not a sky130_fd_pr FET"),
    ("buf_1_resistance", "unexpected line"),
    ("buf_1_negative_capacitor", "unreadable capacitor"),
    ("buf_1_garbled", "unreadable capacitor"),
])
def test_bad_netlist_fails(name, message):
    print(f"checking {name}")
    with pytest.raises(extract.ExtractError, match=message):
        extract.check_netlist(case(name), "buf_1")


def test_netlist_of_another_cell_fails():
    with pytest.raises(extract.ExtractError, match="is not sky130_fd_sc_hd__clkinv_8"):
        extract.check_netlist(case("buf_1_good"), "clkinv_8")


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such netlist"):
        extract.check_netlist(tmp_path / "sky130_fd_sc_hd__buf_1.spice", "buf_1")


def test_cell_outside_kit_fails(tmp_path):
    with pytest.raises(kit.KitError):
        extract.extract(["nosuchcell"], tmp_path / "extracted", tmp_path / "scratch")


def test_script_fails_without_layout(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such layout"):
        extract.run_magic("nosuchcell", tmp_path / "extracted", tmp_path / "scratch")
    assert not list((tmp_path / "extracted").iterdir())


def test_script_fails_on_port_order(tmp_path, monkeypatch):
    # Point PDK_ROOT at a copy of the kit whose SPICE swaps buf_1's ports.
    real = kit.pdk_root()
    root = tmp_path / "pdk" / "sky130A"
    library = root / "libs.ref" / "sky130_fd_sc_hd"
    (library / "mag").mkdir(parents=True)
    (library / "spice").mkdir()
    os.symlink(real / "libs.tech", root / "libs.tech")
    os.symlink(kit.mag("buf_1"), library / "mag" / "sky130_fd_sc_hd__buf_1.mag")
    (library / "spice" / "sky130_fd_sc_hd.spice").write_text(case("kit_swapped").read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))

    with pytest.raises(extract.ExtractError, match="differ from the kit's"):
        extract.run_magic("buf_1", tmp_path / "extracted", tmp_path / "scratch")


def test_unknown_kit_fails(tmp_path, capsys):
    folder = tmp_path / "extracted"
    assert extract.main(["--kit", "nokit", "--folder", str(folder), "buf_1"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not folder.exists()

"""Extraction tests"""

import hashlib
import os
from pathlib import Path

import pytest

from warmvt import kit
from warmvt.cells import extract

CASES = Path(__file__).parent / "cases"
VERSION = "8.3 revision 629"


def case(name):
    return CASES / f"extract_{name}.spice"


def fake_kit(tmp_path, monkeypatch, spice=None):
    """Point PDK_ROOT at a copy of the kit with buf_1's layout and the given SPICE."""
    real = kit.pdk_root()
    root = tmp_path / "pdk" / "sky130A"
    library = root / "libs.ref" / "sky130_fd_sc_hd"
    (library / "mag").mkdir(parents=True)
    (library / "spice").mkdir()
    os.symlink(real / "libs.tech", root / "libs.tech")
    os.symlink(kit.mag("buf_1"), library / "mag" / "sky130_fd_sc_hd__buf_1.mag")
    if spice is not None:
        (library / "spice" / "sky130_fd_sc_hd.spice").write_text(spice.read_text())
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))


def log(ports=True, banner=True, extra=""):
    lines = []
    if banner:
        lines.append(f"Magic {VERSION} - Compiled on Thu Jan  1 00:00:01 UTC 1970.")
    lines.append("Extracting sky130_fd_sc_hd__buf_1 into sky130_fd_sc_hd__buf_1.ext:")
    lines += [extra] if extra else []
    if ports:
        lines.append("extract.tcl: sky130_fd_sc_hd__buf_1: ports A VGND VNB VPB VPWR X")
    return "\n".join(lines) + "\n"


def test_magic_gives_kit_port_order(tmp_path):
    netlists = extract.extract(["buf_1"], tmp_path / "extracted", tmp_path / "scratch")
    path = tmp_path / "extracted" / "sky130_fd_sc_hd__buf_1.spice"
    first = path.read_text().splitlines()
    print(f"buf_1: {netlists['buf_1']}")
    assert netlists["buf_1"].ports == tuple(kit.ports("buf_1"))
    assert [line.split()[2:] for line in first if line.startswith(".subckt")] == [kit.ports("buf_1")]
    assert netlists["buf_1"].transistors == {"sky130_fd_pr__nfet_01v8": 2,
                                             "sky130_fd_pr__pfet_01v8_hvt": 2}
    assert first[0].startswith("* sky130_fd_sc_hd__buf_1 from the kit's layout, extracted by Magic 8.3")
    assert sorted(item.name for item in (tmp_path / "extracted").iterdir()) == [path.name]
    assert (tmp_path / "scratch" / "buf_1" / "sky130_fd_sc_hd__buf_1.ext").is_file()
    assert (tmp_path / "scratch" / "buf_1" / "sky130_fd_sc_hd__buf_1.spice").is_file()


def test_three_extractions_give_identical_bytes(tmp_path):
    sums = set()
    raws = set()
    for run in range(3):
        path = extract.run_magic("nand3_2", tmp_path / f"extracted{run}", tmp_path / f"scratch{run}")
        raw = tmp_path / f"scratch{run}" / "nand3_2" / path.name
        sums.add(hashlib.sha256(path.read_bytes()).hexdigest())
        raws.add(hashlib.sha256(raw.read_bytes()).hexdigest())
        print(f"nand3_2 run {run}: sorted {sorted(sums)[-1][:16]}, Magic's own {sorted(raws)[-1][:16]}")
    print(f"{len(raws)} distinct files from Magic, {len(sums)} after sorting")
    assert len(sums) == 1


def test_sorted_netlist_keeps_every_device():
    text = extract.normalise(case("buf_1_good"), "buf_1", VERSION)
    print(text)
    lines = text.splitlines()
    assert lines[0] == ("* sky130_fd_sc_hd__buf_1 from the kit's layout, extracted by Magic "
                        "8.3 revision 629 (tcl/extract.tcl) and sorted by warmvt extract")
    assert lines[1] == ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X"
    assert lines[2:6] == [
        "X0 VGND A n1 VNB sky130_fd_pr__nfet_01v8 ad=0.07 pd=0.81 as=0.13 ps=1.56 w=0.52 l=0.15",
        "X1 VPWR A n1 VPB sky130_fd_pr__pfet_01v8_hvt ad=0.11 pd=1.08 as=0.2 ps=2.1 w=0.79 l=0.15",
        "X2 X n1 VGND VNB sky130_fd_pr__nfet_01v8 ad=0.13 pd=1.56 as=0.07 ps=0.81 w=0.52 l=0.15",
        "X3 X n1 VPWR VPB sky130_fd_pr__pfet_01v8_hvt ad=0.2 pd=2.1 as=0.11 ps=1.08 w=0.79 l=0.15",
    ]
    assert lines[6:] == ["C0 A n1 0.18f", "C1 VGND VPWR 0", "C2 X n1 0.1f", ".ends"]


def test_write_order_does_not_change_the_bytes():
    good = extract.normalise(case("buf_1_good"), "buf_1", VERSION)
    shuffled = extract.normalise(case("buf_1_shuffled"), "buf_1", VERSION)
    print(f"good {hashlib.sha256(good.encode()).hexdigest()[:16]}, "
          f"shuffled {hashlib.sha256(shuffled.encode()).hexdigest()[:16]}")
    assert good == shuffled


def test_parallel_capacitors_sort_on_value(tmp_path):
    head = ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\n" \
           "X0 X A VGND VNB sky130_fd_pr__nfet_01v8 w=0.52 l=0.15\n"
    results = []
    for order in (("C0 A X 0.2f", "C1 X A 0.1f"), ("C0 A X 0.1f", "C1 X A 0.2f")):
        path = tmp_path / "sky130_fd_sc_hd__buf_1.spice"
        path.write_text(head + "\n".join(order) + "\n.ends\n")
        results.append(extract.normalise(path, "buf_1", VERSION).splitlines()[3:5])
        print(f"{order} -> {results[-1]}")
    assert results[0] == results[1] == ["C0 A X 0.1f", "C1 A X 0.2f"]


@pytest.mark.parametrize("name", ["buf_1_garbled", "buf_1_resistance", "buf_1_wrong_ports"])
def test_sorting_a_bad_netlist_fails_naming_it(name):
    print(f"sorting {name}")
    with pytest.raises(extract.ExtractError, match=f"extract_{name}.spice"):
        extract.normalise(case(name), "buf_1", VERSION)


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
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract(["nokit"], tmp_path / "extracted", tmp_path / "scratch")


def test_names_are_checked_before_the_first_run(tmp_path):
    with pytest.raises(kit.KitError, match="nokit"):
        extract.extract(["buf_1", "nokit"], tmp_path / "extracted", tmp_path / "scratch")
    assert not (tmp_path / "extracted").exists()
    assert not (tmp_path / "scratch").exists()


def test_script_fails_without_layout(tmp_path):
    with pytest.raises(extract.ExtractError, match="no such layout"):
        extract.run_magic("nokit", tmp_path / "extracted", tmp_path / "scratch")
    assert not (tmp_path / "extracted").exists()


def test_script_fails_on_port_order(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, case("kit_swapped"))
    with pytest.raises(extract.ExtractError, match="differ from the kit's"):
        extract.run_magic("buf_1", tmp_path / "extracted", tmp_path / "scratch")


def test_failed_extraction_keeps_the_previous_netlist(tmp_path, monkeypatch):
    folder = tmp_path / "extracted"
    folder.mkdir()
    previous = folder / "sky130_fd_sc_hd__buf_1.spice"
    previous.write_text(case("buf_1_good").read_text())
    fake_kit(tmp_path, monkeypatch, case("kit_swapped"))

    # Magic writes a netlist with the wrong ports into scratch before it fails
    with pytest.raises(extract.ExtractError, match="differ from the kit's"):
        extract.run_magic("buf_1", folder, tmp_path / "scratch")
    print(f"after the failed run: {sorted(item.name for item in folder.iterdir())}")
    assert previous.read_text() == case("buf_1_good").read_text()
    assert sorted(item.name for item in folder.iterdir()) == [previous.name]


def test_uncaught_script_error_fails(tmp_path, monkeypatch):
    # Without the kit's SPICE the script's port check dies on an uncaught Tcl
    # error, after which Magic exits with 0.
    fake_kit(tmp_path, monkeypatch)
    with pytest.raises(extract.ExtractError, match="extract.tcl stopped early: Error") as error:
        extract.run_magic("buf_1", tmp_path / "extracted", tmp_path / "scratch")
    print(error.value)
    assert "magic.log" in str(error.value)
    assert not (tmp_path / "extracted").exists()


def test_missing_magic_netlist_fails(tmp_path, monkeypatch):
    script = f"echo 'Magic {VERSION}'; echo '{log(banner=False).splitlines()[-1]}'"
    monkeypatch.setattr(extract, "magic_command", lambda: ["sh", "-c", script])
    with pytest.raises(extract.ExtractError, match="magic wrote no .*sky130_fd_sc_hd__buf_1.spice"):
        extract.run_magic("buf_1", tmp_path / "extracted", tmp_path / "scratch")
    assert not (tmp_path / "extracted").exists()


def test_log_of_a_full_run_passes():
    extract.check_log(log(), "buf_1", 0, Path("magic.log"))


@pytest.mark.parametrize("text, returncode, message", [
    (log(), 1, "magic exited with 1"),
    (log(), -9, "magic exited with -9"),
    (log(ports=False), 0, "stopped early"),
    (log(ports=False, extra='Error parsing "extract.tcl": boom'), 0, 'stopped early: Error parsing "extract.tcl": boom'),
    (log(extra="Creating new cell"), 0, "did not read the layout"),
    (log(banner=False), 0, "magic.log: no Magic version line"),
    ("", 0, "stopped early"),
])
def test_bad_log_fails(text, returncode, message):
    print(f"log with return code {returncode}, expecting {message!r}")
    with pytest.raises(extract.ExtractError, match=message):
        extract.check_log(text, "buf_1", returncode, Path("magic.log"))


@pytest.mark.parametrize("failure", [extract.ExtractError("check failed"), KeyboardInterrupt()])
@pytest.mark.parametrize("existing", [False, True])
def test_failed_install_leaves_the_folder_as_it_was(tmp_path, failure, existing):
    output = tmp_path / "sky130_fd_sc_hd__buf_1.spice"
    if existing:
        output.write_text("previous\n")

    def check(path):
        assert path.read_text() == "new\n"
        raise failure

    with pytest.raises(type(failure)):
        extract.install("new\n", output, check)
    left = sorted(item.name for item in tmp_path.iterdir())
    print(f"{type(failure).__name__} with existing={existing}: {left}")
    assert left == ([output.name] if existing else [])
    if existing:
        assert output.read_text() == "previous\n"


def test_install_keeps_an_identical_netlist(tmp_path):
    output = tmp_path / "sky130_fd_sc_hd__buf_1.spice"
    extract.install("same\n", output, lambda path: None)
    os.utime(output, ns=(10**9, 10**9))
    extract.install("same\n", output, lambda path: None)
    assert output.stat().st_mtime_ns == 10**9
    extract.install("other\n", output, lambda path: None)
    print(f"mtime after a change: {output.stat().st_mtime_ns}")
    assert output.read_text() == "other\n"
    assert output.stat().st_mtime_ns != 10**9
    assert sorted(item.name for item in tmp_path.iterdir()) == [output.name]


def test_changed_summary_fails(tmp_path):
    changed = tmp_path / "sky130_fd_sc_hd__buf_1.spice"
    changed.write_text(case("buf_1_good").read_text().replace("0.18f", "0.19f"))
    with pytest.raises(extract.ExtractError, match="sorting changed the netlist"):
        extract._same(case("buf_1_good"), changed, "buf_1")
    extract._same(case("buf_1_good"), case("buf_1_shuffled"), "buf_1")


def test_unknown_kit_fails(tmp_path, capsys):
    folder = tmp_path / "extracted"
    assert extract.main(["--kit", "nokit", "--folder", str(folder), "buf_1"]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not folder.exists()

"""Liberty writer tests"""

import copy
import json
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from warmvt import corners
from warmvt.liberty import header, read, write

CASES = Path(__file__).parent / "cases" / "liberty"
NEARVT = sorted((CASES / "nearvt").glob("*.json"))
TIMING = (("cell_rise", "cell_rise_s"), ("cell_fall", "cell_fall_s"),
          ("rise_transition", "rise_transition_s"), ("fall_transition", "fall_transition_s"))
POWER = (("rise_power", "rise_energy_j"), ("fall_power", "fall_energy_j"))


@pytest.fixture(scope="module")
def written(tmp_path_factory):
    path = write.write("nearvt", NEARVT, tmp_path_factory.mktemp("lib") / "nearvt.lib")
    print(f"wrote {path.name} from {len(NEARVT)} cells")
    return path


@pytest.fixture(scope="module")
def library(written):
    return read.read(written)


@pytest.fixture(scope="module")
def units():
    return header.read_header()


def cases():
    return {json.loads(path.read_text())["cell"]: json.loads(path.read_text()) for path in NEARVT}


def timing_group(cell, arc):
    matches = [timing for timing in cell.pins[arc["pin"]].timing
               if (timing.related_pin, timing.timing_type, timing.when)
               == (arc["related_pin"], arc["timing_type"], arc["when"])]
    assert len(matches) == 1
    return matches[0]


def power_groups(cell, arc):
    return [power for power in cell.pins[arc["pin"]].internal_power
            if (power.related_pin, power.when) == (arc["related_pin"], arc["when"])]


# numbers read back

def test_read_back_tables(library, units):
    for name, data in cases().items():
        cell = library.cells[name]
        print(f"checking {name}")
        for arc in data["arcs"]:
            timing = timing_group(cell, arc)
            assert timing.timing_sense == arc["timing_sense"]
            for table, key in TIMING:
                if key not in arc and table.endswith("transition") and arc["timing_type"] == "three_state_disable":
                    # a disabled output is written with a scalar zero transition
                    assert timing.tables[table].template == "scalar" and float(timing.tables[table].values) == 0
                    continue
                if key not in arc:
                    assert table not in timing.tables
                    continue
                read_table = timing.tables[table]
                assert read_table.index_1 * units.time == pytest.approx(data["index"]["slew_s"], rel=1e-6, abs=0)
                assert read_table.index_2 * units.capacitance == pytest.approx(data["index"]["load_f"], rel=1e-6, abs=0)
                assert read_table.values.shape == (len(data["index"]["slew_s"]), len(data["index"]["load_f"]))
                for row, expected in zip(read_table.values, arc[key]):
                    assert list(row * units.time) == pytest.approx(expected, rel=1e-6, abs=0)

            # compare energies, written in pF times V squared
            present = [(table, key) for table, key in POWER if key in arc]
            if not present:
                continue
            powers = power_groups(cell, arc)
            assert len(powers) == 1
            for table, key in present:
                read_table = powers[0].tables[table]
                assert read_table.index_1 * units.time == pytest.approx(data["index"]["slew_s"], rel=1e-6, abs=0)
                for row, expected in zip(read_table.values, arc[key]):
                    assert list(row * units.energy) == pytest.approx(expected, rel=1e-6, abs=0)


def test_negative_delay_written_as_measured(library, units):
    data = cases()["sky130_fd_sc_hd__clkinv_8"]
    measured = data["arcs"][0]["cell_fall_s"][2][0]
    assert measured < 0
    value = library.cells["sky130_fd_sc_hd__clkinv_8"].pins["Y"].timing[0].tables["cell_fall"].values[2, 0]
    assert value * units.time == pytest.approx(measured, rel=1e-6, abs=0)


def test_read_back_pins_and_leakage(library, units):
    for name, data in cases().items():
        cell = library.cells[name]
        assert cell.area == pytest.approx(data["area_um2"], rel=1e-6, abs=0)

        # compare capacitances, the mean being of rise and fall
        for pin, record in data["pins"].items():
            attributes = cell.pins[pin].attributes
            assert cell.pins[pin].direction == record["direction"]
            rise, fall = record["rise_capacitance_f"], record["fall_capacitance_f"]
            assert float(attributes["rise_capacitance"]) * units.capacitance == pytest.approx(rise, rel=1e-6, abs=0)
            assert float(attributes["fall_capacitance"]) * units.capacitance == pytest.approx(fall, rel=1e-6, abs=0)
            assert float(attributes["capacitance"]) * units.capacitance == pytest.approx((rise + fall) / 2, rel=1e-6, abs=0)
            assert attributes["related_power_pin"] == "VPWR"
            assert attributes["related_ground_pin"] == "VGND"

        # compare the output pin
        output = cell.pins[data["function"]["output"]]
        assert output.direction == "output"
        assert output.attributes["function"] == data["function"]["function"]
        assert output.attributes.get("three_state") == data["function"]["three_state"]
        assert float(output.attributes["max_transition"]) * units.time == pytest.approx(data["max_transition_s"])
        assert float(output.attributes["max_capacitance"]) * units.capacitance == \
            pytest.approx(data["max_capacitance_f"])

        # compare leakage states and their mean
        states = [(state["when"], state["power_w"]) for state in data["leakage"]]
        assert [when for when, _ in cell.leakage] == [when for when, _ in states]
        assert [value * units.leakage_power for _, value in cell.leakage] == \
            pytest.approx([power for _, power in states], rel=1e-6, abs=0)
        mean = sum(power for _, power in states) / len(states)
        assert float(cell.attributes["cell_leakage_power"]) * units.leakage_power == pytest.approx(mean, rel=1e-6, abs=0)


def test_internal_power_groups(library):
    for name, data in cases().items():
        expected = sorted((arc["related_pin"], str(arc["when"])) for arc in data["arcs"]
                          if any(key in arc for _, key in POWER))
        written = sorted((power.related_pin, str(power.when))
                         for power in library.cells[name].pins[data["function"]["output"]].internal_power)
        assert written == expected


def test_pg_pins(library):
    expected = {"VPWR": ("primary_power", "VPB"), "VGND": ("primary_ground", "VNB"),
                "VPB": ("nwell", None), "VNB": ("pwell", None)}
    for cell in library.cells.values():
        assert set(cell.pg_pins) == set(expected)
        for name, (pg_type, bias) in expected.items():
            assert cell.pg_pins[name]["pg_type"] == pg_type
            assert cell.pg_pins[name].get("related_bias_pin") == bias
            assert cell.pg_pins[name]["voltage_name"] == name


def test_every_timing_group_is_complete(library):
    count = 0
    for cell in library.cells.values():
        for pin in cell.pins.values():
            for timing in pin.timing:
                assert timing.related_pin and timing.timing_sense and timing.timing_type, (cell.name, timing.line)
                count += 1
    assert count == sum(len(data["arcs"]) for data in cases().values())


# library header

def test_library_header(written, library, units):
    assert library.name == f"warmvt_{written.parent.name}_sky130_fd_sc_hd__nearvt"
    assert header.from_group(library.group, written.name) == \
        header.Header(written.name, units.units, units.thresholds, units.slew_derate)
    assert library.attributes["delay_model"] == "table_lookup"

    # compare corner values
    corner = corners.by_name("nearvt")
    assert float(library.attributes["nom_process"]) == 1.0
    assert float(library.attributes["nom_voltage"]) == corner.vdd
    assert float(library.attributes["nom_temperature"]) == corner.temp
    conditions = library.group.children("operating_conditions")
    assert [group.name for group in conditions] == ["nearvt"]
    assert float(conditions[0].attributes["voltage"]) == corner.vdd
    assert float(conditions[0].attributes["temperature"]) == corner.temp
    assert float(conditions[0].attributes["process"]) == 1.0
    assert library.attributes["default_operating_conditions"] == "nearvt"
    supplies = {name: float(value) for name, value in library.complex["voltage_map"]}
    assert supplies == {"VPWR": corner.vdd, "VGND": 0.0, "VPB": corner.vpb, "VNB": corner.vnb}

    # check templates
    for template in library.templates.values():
        assert template.attributes["variable_2"] == "total_output_net_capacitance"
        assert template.attributes["variable_1"] == ("input_net_transition" if template.kind == "lu_table_template"
                                                     else "input_transition_time")


def test_comments(written):
    lines = written.read_text().splitlines()
    assert lines[0].startswith("/* Generated by warmvt")
    for path in NEARVT:
        assert path.name in lines[0]
    assert not re.search(r"/(opt|work|root|tmp)/", written.read_text())
    assert "/* Unlike the kit's libraries: the kit ships no library at this supply */" in lines
    assert not any("Extrapolated" in line for line in lines)


def test_extrapolated_corner_comment(tmp_path):
    hot = corners.by_name("hotidle")
    data = json.loads(NEARVT[0].read_text())
    data["corner"] = {"name": hot.name, "process": hot.process, "vdd": hot.vdd, "temp": hot.temp,
                      "fbbp": hot.fbbp, "fbbn": hot.fbbn, "vpb": hot.vpb, "vnb": hot.vnb,
                      "vdd_nominal": hot.vdd_nominal, "extrapolated": True, "unlike_kit": hot.unlike_kit}
    source = tmp_path / "cell.json"
    source.write_text(json.dumps(data))
    text = write.write("hotidle", [source], tmp_path / "hotidle.lib").read_text()
    assert "Extrapolated: 125 C lies beyond the models' temperature range of -40 C to 100 C" in text
    assert "voltage_map (VPB, 0.7);" in text
    assert "voltage_map (VNB, -0.3);" in text


@pytest.mark.parametrize("temp, marked", [(100.0, False), (100.01, True), (125.0, True)])
def test_a_library_above_100_c_carries_the_mark_and_one_at_100_c_does_not(tmp_path, temp, marked):
    hot = corners.by_name("hotidle")
    data = json.loads(NEARVT[0].read_text())
    data["corner"] = {"name": hot.name, "process": hot.process, "vdd": hot.vdd, "temp": temp,
                      "fbbp": hot.fbbp, "fbbn": hot.fbbn, "vpb": hot.vpb, "vnb": hot.vnb,
                      "vdd_nominal": hot.vdd_nominal, "extrapolated": marked, "unlike_kit": hot.unlike_kit}
    source = tmp_path / "cell.json"
    source.write_text(json.dumps(data))
    text = write.write("hotidle", [source], tmp_path / "hotidle.lib").read_text()
    assert ("/* Extrapolated:" in text) == marked

    # a record whose mark disagrees with its temperature is refused
    data["corner"]["extrapolated"] = not marked
    source.write_text(json.dumps(data))
    with pytest.raises(write.WriteError, match="extrapolated"):
        write.write("hotidle", [source], tmp_path / "other.lib")


# other tools read the library

def test_opensta_reads_without_warning(written):
    sta = shutil.which("sta")
    assert sta, "OpenSTA (sta) is not on PATH"
    script = written.parent / "read.tcl"
    script.write_text(f"read_liberty {written.name}\nputs \"cells [llength [get_lib_cells */*]]\"\nexit\n")
    result = subprocess.run([sta, "-no_init", "-no_splash", "-exit", script.name], cwd=written.parent,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    print(output)
    assert result.returncode == 0
    assert not re.search(r"warning|error", output, re.IGNORECASE)
    assert f"cells {len(NEARVT)}" in output


def test_yosys_reads_without_warning(written):
    yosys = shutil.which("yosys")
    assert yosys, "Yosys is not on PATH"
    result = subprocess.run([yosys, "-p", f"read_liberty -lib {written.name}"], cwd=written.parent,
                            capture_output=True, text=True, timeout=60)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert not re.search(r"warning|error", output, re.IGNORECASE), output
    assert "End of script" in output


# broken inputs

def broken_case(tmp_path, change, source=0):
    data = json.loads(NEARVT[source].read_text())
    change(data)
    path = tmp_path / NEARVT[source].name
    path.write_text(json.dumps(data))
    return path


def delete(*keys):
    def change(data):
        record = data
        for key in keys[:-1]:
            record = record[key]
        del record[keys[-1]]
    return change


def assign(value, *keys):
    def change(data):
        record = data
        for key in keys[:-1]:
            record = record[key]
        record[keys[-1]] = value
    return change


@pytest.mark.parametrize("change, message", [
    (delete("index"), "no index"),
    (delete("leakage"), "no leakage"),
    (delete("corner", "vdd"), "no vdd"),
    (delete("arcs", 0, "timing_sense"), "no timing_sense"),
    (delete("arcs", 0, "rise_transition_s"), "cell_rise_s is given without rise_transition_s"),
    (delete("arcs", 0, "cell_fall_s"), "fall_transition_s is given without cell_fall_s"),
    (assign("slow", "arcs", 0, "cell_rise_s", 1, 1), "not a number"),
    (assign(float("nan"), "arcs", 0, "cell_rise_s", 1, 1), "not finite"),
    (assign([1.0, 2.0], "arcs", 0, "fall_energy_j", 0), "rows of"),
    (assign([[1.0] * 4] * 2, "arcs", 0, "rise_transition_s"), "rows of"),
    (assign([1e-8, 1e-8, 2.5e-7], "index", "slew_s"), "not strictly increasing"),
    (assign([5e-14, 1e-14, 5e-15, 2e-13], "index", "load_f"), "not strictly increasing"),
    (assign("B", "arcs", 0, "related_pin"), "not an input"),
    (assign("X", "arcs", 0, "pin"), "not the output"),
    (assign("unate", "arcs", 0, "timing_sense"), "timing_sense"),
    (assign("setup_rising", "arcs", 0, "timing_type"), "timing_type"),
    (assign("!B", "arcs", 0, "when"), "other than the inputs"),
    (assign("A;", "leakage", 0, "when"), "other than the inputs"),
    (assign(0.45, "corner", "vpb"), "vpb"),
    (assign(True, "corner", "extrapolated"), "extrapolated"),
    (assign("1e-15", "pins", "A", "rise_capacitance_f"), "not a number"),
    (assign({"direction": "inout"}, "pins", "Q"), "not an input or the output"),
    (assign("A */ B", "generator"), "break the Liberty comment"),
    (assign("false", "corner", "extrapolated"), "not true or false"),
    (assign(3, "pins", "A"), "is not an object"),
    (assign([0.0, 5e-8, 2.5e-7], "index", "slew_s"), "not above zero"),
    (assign(None, "function", "function"), "not a logic expression"),
    (assign("clkinv 8", "cell"), "not a plain name"),
])
def test_broken_input_fails(tmp_path, change, message):
    path = broken_case(tmp_path, change)
    with pytest.raises(write.WriteError, match=message):
        write.write("nearvt", [path], tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_shared_internal_power_fails(tmp_path):
    def energies_on_disable(data):
        data["arcs"][2]["rise_energy_j"] = data["arcs"][1]["rise_energy_j"]
    path = broken_case(tmp_path, energies_on_disable, source=1)
    assert json.loads(path.read_text())["arcs"][2]["timing_type"] == "three_state_disable"
    with pytest.raises(write.WriteError, match="both give energies for related_pin TE_B"):
        write.write("nearvt", [path], tmp_path / "out.lib")


@pytest.mark.parametrize("offset, good", [(0.5e-9, True), (2e-9, False), (-2e-9, False)])
def test_body_bias_tolerance(tmp_path, offset, good):
    path = broken_case(tmp_path, assign(0.5 + offset, "corner", "vpb"))
    if good:
        assert write.write("nearvt", [path], tmp_path / "out.lib").is_file()
    else:
        with pytest.raises(write.WriteError, match="vpb"):
            write.write("nearvt", [path], tmp_path / "out.lib")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "garbled.json"
    path.write_text(NEARVT[0].read_text()[:200])
    with pytest.raises(write.WriteError, match="garbled.json"):
        write.write("nearvt", [path], tmp_path / "out.lib")


def test_missing_json_fails(tmp_path):
    with pytest.raises(write.WriteError, match="no such file"):
        write.write("nearvt", [tmp_path / "absent.json"], tmp_path / "out.lib")
    with pytest.raises(write.WriteError, match="no characterisation files"):
        write.write("nearvt", [], tmp_path / "out.lib")


def test_wrong_corner_fails(tmp_path):
    with pytest.raises(write.WriteError, match="is not subvt"):
        write.write("subvt", NEARVT, tmp_path / "out.lib")


def test_differing_corner_records_fail(tmp_path):
    other = broken_case(tmp_path, assign(0.6, "corner", "vdd_nominal"), source=1)
    with pytest.raises(write.WriteError, match="corner record differs"):
        write.write("nearvt", [NEARVT[0], other], tmp_path / "out.lib")


def test_repeated_cell_fails(tmp_path):
    copy_path = tmp_path / "again.json"
    copy_path.write_text(NEARVT[0].read_text())
    with pytest.raises(write.WriteError, match="given twice"):
        write.write("nearvt", [NEARVT[0], copy_path], tmp_path / "out.lib")


def test_missing_header_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="no such file"):
        write.write("nearvt", NEARVT, tmp_path / "out.lib", header_path=tmp_path / "absent.lib")


def test_one_edge_only_is_written(tmp_path):
    def rise_only(data):
        for arc in data["arcs"]:
            for key in ("cell_fall_s", "fall_transition_s", "fall_energy_j"):
                del arc[key]
    path = broken_case(tmp_path, rise_only)
    lib = read.read(write.write("nearvt", [path], tmp_path / "out.lib"))
    timing = next(iter(lib.cells.values())).pins["Y"].timing[0]
    assert set(timing.tables) == {"cell_rise", "rise_transition"}


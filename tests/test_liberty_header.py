"""Kit Liberty header tests"""

import dataclasses
import re

import pytest

from warmvt import kit
from warmvt.liberty import header

REQUIRED = (
    "time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
    "pulling_resistance_unit", "capacitive_load_unit",
    "input_threshold_pct_rise", "input_threshold_pct_fall",
    "output_threshold_pct_rise", "output_threshold_pct_fall",
    "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
    "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
    "slew_derate_from_library",
)


@pytest.fixture(scope="module")
def kit_text():
    path = kit.liberty("tt_025C_1v80")
    assert path.is_file(), f"{path.name} is missing from the kit"
    return path.read_text()


@pytest.fixture(scope="module")
def header_text(kit_text):
    return kit_text[:kit_text.index("\n    cell (")]


def simple(text, name):
    found = re.findall(rf"^\s*{name}\s*:\s*\"?([^\";]+?)\"?\s*;", text, re.MULTILINE)
    assert len(found) == 1, name
    return found[0]


def write_header(tmp_path, text):
    path = tmp_path / "header.lib"
    path.write_text(text)
    return path


# reading the kit's own header

def test_kit_header_matches_file(kit_text, header_text):
    read = header.read_header()
    print("kit header:", read.units["time_unit"].liberty(), read.units["capacitive_load_unit"].liberty())

    # compare each unit with the file's own text
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit", "pulling_resistance_unit"):
        assert f"{read.units[name].number:g}{read.units[name].name}" == simple(header_text, name)
    number, unit = re.search(r"capacitive_load_unit\s*\(\s*([0-9.]+)\s*,\s*\"?(\w+)\"?\s*\)", header_text).groups()
    assert read.units["capacitive_load_unit"].number == float(number)
    assert read.units["capacitive_load_unit"].name == unit

    # compare thresholds and derate
    for name in REQUIRED[6:14]:
        assert read.thresholds[name] == float(simple(header_text, name))
    assert read.slew_derate == float(simple(header_text, "slew_derate_from_library"))


def test_kit_header_scales():
    read = header.read_header()
    assert read.time == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert read.capacitance == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert read.leakage_power == pytest.approx(1e-9, rel=1e-12, abs=0)
    assert read.voltage == 1.0
    assert read.current == pytest.approx(1e-3, rel=1e-12, abs=0)
    assert read.resistance == pytest.approx(1e3, rel=1e-12, abs=0)
    assert read.energy == pytest.approx(1e-12, rel=1e-12, abs=0)
    assert read.thresholds["input_threshold_pct_rise"] == 50
    assert read.thresholds["slew_lower_threshold_pct_fall"] == 20
    assert read.thresholds["slew_upper_threshold_pct_rise"] == 80
    assert read.slew_derate == 1.0


def test_header_copy_reads_alike(tmp_path, header_text):
    assert header.read_header(write_header(tmp_path, header_text)) == \
        dataclasses.replace(header.read_header(), source="header.lib")


# broken headers

def test_missing_file_fails(tmp_path):
    with pytest.raises(header.HeaderError, match="no such file"):
        header.read_header(tmp_path / "absent.lib")


@pytest.mark.parametrize("name", REQUIRED)
def test_removed_attribute_fails(tmp_path, header_text, name):
    pattern = rf"^\s*{name}\s*[:(].*$\n"
    broken, count = re.subn(pattern, "", header_text, flags=re.MULTILINE)
    assert count == 1
    with pytest.raises(header.HeaderError, match=f"no {name}"):
        header.read_header(write_header(tmp_path, broken))


@pytest.mark.parametrize("name, old, new", [
    ("time_unit", '"1ns"', '"1.0.0ns"'),
    ("time_unit", '"1ns"', '"1nsec"'),
    ("leakage_power_unit", '"1nW"', '"1nJ"'),
    ("voltage_unit", '"1V"', '"V"'),
    ("capacitive_load_unit", "1.0000000000", "1.0x"),
    ("capacitive_load_unit", '"pf"', '"pq"'),
    ("input_threshold_pct_rise", "50.000000000", "5O.000000000"),
    ("slew_upper_threshold_pct_fall", "80.00000000", "eighty"),
    ("slew_derate_from_library", "1.0000000000", "1.0O"),
])
def test_garbled_value_fails(tmp_path, header_text, name, old, new):
    line = re.search(rf"^\s*{name}\s*[:(].*$", header_text, re.MULTILINE).group()
    assert old in line
    broken = header_text.replace(line, line.replace(old, new))
    with pytest.raises(header.HeaderError, match=name):
        header.read_header(write_header(tmp_path, broken))


def test_unparsed_line_fails(tmp_path, header_text):
    broken = header_text.replace('time_unit : "1ns";', 'time_unit "1ns";')
    with pytest.raises(header.HeaderError, match="expected"):
        header.read_header(write_header(tmp_path, broken))


# limits of the values

def replace_value(text, name, value):
    line = re.search(rf"^\s*{name}\s*:.*$", text, re.MULTILINE).group()
    return text.replace(line, f"    {name} : {value};")


@pytest.mark.parametrize("name, value, good", [
    ("input_threshold_pct_rise", "100", True),
    ("input_threshold_pct_rise", "100.001", False),
    ("output_threshold_pct_fall", "0", True),
    ("output_threshold_pct_fall", "-0.001", False),
    ("slew_lower_threshold_pct_rise", "79.999", True),
    ("slew_lower_threshold_pct_rise", "80", False),
    ("slew_upper_threshold_pct_fall", "20.001", True),
    ("slew_upper_threshold_pct_fall", "20", False),
    ("slew_derate_from_library", "1", True),
    ("slew_derate_from_library", "1.001", False),
    ("slew_derate_from_library", "0.001", True),
    ("slew_derate_from_library", "0", False),
])
def test_value_limits(tmp_path, header_text, name, value, good):
    path = write_header(tmp_path, replace_value(header_text, name, value))
    if good:
        assert header.read_header(path)
    else:
        with pytest.raises(header.HeaderError, match=name):
            header.read_header(path)


# thresholds and ramps

def test_threshold_voltages_at_corner_supply():
    volts = header.threshold_voltages(header.read_header(), 0.35)
    assert volts["input_threshold_rise"] == pytest.approx(0.175)
    assert volts["output_threshold_fall"] == pytest.approx(0.175)
    assert volts["slew_lower_threshold_rise"] == pytest.approx(0.07)
    assert volts["slew_upper_threshold_fall"] == pytest.approx(0.28)
    assert len(volts) == 8


@pytest.mark.parametrize("vdd", [0.0, -0.5, float("nan")])
def test_threshold_voltages_refuse_bad_supply(vdd):
    with pytest.raises(header.HeaderError):
        header.threshold_voltages(header.read_header(), vdd)


def test_ramp_time_kit():
    read = header.read_header()
    assert header.ramp_time(read, 0.6) == pytest.approx(1.0)
    assert header.ramp_time(read, 3e-9, "fall") == pytest.approx(5e-9)


def test_ramp_time_other_thresholds():
    read = header.read_header()
    thresholds = dict(read.thresholds, slew_lower_threshold_pct_rise=10.0, slew_upper_threshold_pct_rise=90.0,
                      slew_lower_threshold_pct_fall=30.0, slew_upper_threshold_pct_fall=70.0)
    other = dataclasses.replace(read, thresholds=thresholds, slew_derate=0.5)
    assert header.ramp_time(other, 2.0, "rise") == pytest.approx(2.0 * 0.5 / 0.8)
    assert header.ramp_time(other, 2.0, "fall") == pytest.approx(2.0 * 0.5 / 0.4)
    with pytest.raises(header.HeaderError):
        header.ramp_time(other, 2.0, "up")

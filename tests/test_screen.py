"""DC level screen tests"""

import math

import pytest

from warmvt import corners
from warmvt.cells import extract, screen
from warmvt.spice import deck


def reading(error, cell="a22oi_1", state="A1&A2&B1&B2", level=0, corner="subvt"):
    return screen.Reading(corner, cell, state, level, 0.0, error)


@pytest.mark.parametrize("level", [0, 1])
def test_just_past_two_percent_fails(level):
    vdd = 0.35
    for fraction, expected in ((0.0199, True), (0.0201, False)):
        voltage = vdd * (1 - fraction) if level else vdd * fraction
        error = screen.rail_error(voltage, level, vdd)
        print(f"level {level}: {voltage:.6f} V -> {100 * error:.3f} %")
        assert screen.within(error) is expected


def test_overshoot_counts():
    assert not screen.within(screen.rail_error(0.35 * 1.0201, 1, 0.35))
    assert not screen.within(screen.rail_error(-0.35 * 0.0201, 0, 0.35))


def test_disabled_output_not_judged():
    assert screen.rail_error(0.17, None, 0.35) is None


@pytest.mark.parametrize("voltage, level, vdd", [
    (math.nan, 1, 0.35), (math.inf, 0, 0.35), (0.1, 2, 0.35), (0.1, 1, 0.0),
])
def test_garbled_reading_fails(voltage, level, vdd):
    with pytest.raises(screen.ScreenError):
        screen.rail_error(voltage, level, vdd)


def test_worst_picked_in_both_orders():
    small = reading(0.010, state="A1&!A2&B1&B2")
    large = reading(0.015, state="!A1&A2&!B1&B2")
    disabled = screen.Reading("subvt", "ebufn_4", "A&TE_B", None, 0.1, None)
    assert screen.worst([small, large]) is large
    assert screen.worst([large, small]) is large
    assert screen.worst([disabled, small, large]) is large


def test_all_disabled_fails():
    with pytest.raises(screen.ScreenError):
        screen.worst([screen.Reading("subvt", "ebufn_4", "A&TE_B", None, 0.1, None)])


def test_summary_across_cells_in_both_orders():
    corner = corners.by_name("subvt")
    low = reading(0.004, cell="nand3_2", state="A&B&C")
    high = reading(0.016, cell="a22oi_1")
    for readings in ([low, high], [high, low]):
        [row] = screen.summarise([corner], readings, [])
        assert row.worst is high and row.passed


def test_summary_fails_on_miss_and_on_failed_run():
    corner = corners.by_name("subvt")
    [row] = screen.summarise([corner], [reading(0.0201)], [])
    assert not row.passed and row.misses

    [row] = screen.summarise([corner], [reading(0.001)],
                             [((corner, "mux2i_1", "build/extracted"), "SpiceError: op failed")])
    assert not row.passed and row.failed == [("mux2i_1", "SpiceError: op failed")]

    [row] = screen.summarise([corner], [], [])
    assert not row.passed


def test_missing_netlist_fails(tmp_path, capsys):
    with pytest.raises(deck.DeckError):
        screen.collect([corners.by_name("subvt")], ["clkinv_8"], tmp_path)
    report = tmp_path / "screen.md"
    assert screen.main(["--folder", str(tmp_path), "--report", str(report)]) != 0
    assert "no extracted netlist" in capsys.readouterr().err
    assert not report.exists()


def test_unknown_kit_fails(tmp_path, capsys):
    report = tmp_path / "screen.md"
    assert screen.main(["--kit", "nokit", "--report", str(report)]) != 0
    assert "nokit" in capsys.readouterr().err
    assert not report.exists()


def test_table_and_states():
    corner = corners.by_name("coldstart")
    rows = screen.summarise([corner], [reading(0.005, corner="coldstart")], [])
    lines = screen.table(rows)
    assert lines[2].split("|")[1:-1] == [" coldstart ", " 0.55    ", " -40      ", " 0.45    ",
                                         " 0.1     ", " a22oi_1    ", " A1&A2&B1&B2 ",
                                         " 0.50            ", " pass   "]
    disabled = screen.Reading("coldstart", "ebufn_4", "A&TE_B", None, 0.1, None)
    assert "expect z" in screen.state_lines([disabled])[0]


def test_report_names_command_and_changes_with_its_figures_only(tmp_path):
    corner = corners.by_name("hotidle")
    rows = screen.summarise([corner], [reading(0.001, corner="hotidle")], [])
    path = tmp_path / "screen.md"
    assert screen.write_report(path, rows, [reading(0.001, corner="hotidle")])
    first = path.read_text()
    assert first.splitlines()[0].startswith("Made by `python -m warmvt screen` at ")
    assert " s." not in first and " s)" not in first
    print(first.splitlines()[0])

    # the same figures leave the file alone, a new one rewrites it
    path.write_text("Made by `python -m warmvt screen` at an older commit.\n" + first.split("\n", 1)[1])
    assert not screen.write_report(path, rows, [reading(0.001, corner="hotidle")])
    assert "an older commit" in path.read_text()
    moved = screen.summarise([corner], [reading(0.002, corner="hotidle")], [])
    assert screen.write_report(path, moved, [reading(0.002, corner="hotidle")])
    assert "an older commit" not in path.read_text()


def test_clkinv_8_operating_points(tmp_path):
    extract.extract(["clkinv_8"], tmp_path / "extracted", tmp_path / "scratch")
    corner = corners.by_name("subvt")
    readings = screen.session((corner, "clkinv_8", str(tmp_path / "extracted")))
    for item in readings:
        print(f"clkinv_8 at subvt, {item.state}: {item.voltage:.6f} V, {100 * item.error:.3f} %")
    assert [(item.state, item.level) for item in readings] == [("!A", 1), ("A", 0)]
    assert readings[0].voltage > 0.9 * corner.vdd
    assert readings[1].voltage < 0.1 * corner.vdd
    assert all(screen.within(item.error) for item in readings)

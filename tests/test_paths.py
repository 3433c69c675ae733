"""Timed-path check tests"""

import shutil
from pathlib import Path

import pytest

from warmvt import corners, kit
from warmvt.cells import extract, function
from warmvt.checks import paths
from warmvt.liberty import header as liberty_header
from warmvt.liberty import read, table, write
from warmvt.spice.ngspice import SpiceError

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"
SMALL = CASES / "paths_small.lib"
CHAIN_LIBRARY = CASES / "paths_chain.lib"

GOOD = """\
warmvt arrival rise 5.167283268e-10
warmvt arrival fall 5.177925866e-10
warmvt done
"""


def row(error, edge="rise", corner="nearvt"):
    return paths.Row(corner, edge, 1.0 + error, 1.0, error)


# error judgement

@pytest.mark.parametrize("sta, passed", [
    (1.0999, True), (1.1001, False), (0.9001, True), (0.8999, False),
])
def test_bound_at_ten_percent(sta, passed):
    error = paths.relative_error(sta, 1.0)
    print(f"sta {sta} against spice 1.0: {100 * error:.3f} %")
    assert paths.Row("nearvt", "rise", sta, 1.0, error).passed is passed


@pytest.mark.parametrize("spice", [0.0, -1e-9, float("nan")])
def test_spice_delay_not_positive_fails(spice):
    with pytest.raises(paths.PathError):
        paths.relative_error(1e-9, spice)


def test_worst_edge_in_both_orders():
    rise = row(0.02, "rise")
    fall = row(0.07, "fall")
    assert paths.worst([rise, fall]) is fall
    assert paths.worst([fall, rise]) is fall
    assert paths.worst([row(0.09, "rise"), row(0.03, "fall")]).edge == "rise"
    assert paths.worst([row(0.03, "fall"), row(0.09, "rise")]).edge == "rise"


def test_no_rows_fails():
    with pytest.raises(paths.PathError):
        paths.worst([])


# OpenSTA output

def test_sta_output_parses():
    arrivals = paths.parse_sta(GOOD)
    assert arrivals == {"rise": pytest.approx(5.167283268e-10), "fall": pytest.approx(5.177925866e-10)}


@pytest.mark.parametrize("text", [
    "warmvt arrival rise 5.1e-10\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival fall\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival fall 5.1.7e-10\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival fall nan\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival fall 1e999\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival rise 5.2e-10\nwarmvt arrival fall 5.1e-10\nwarmvt done\n",
    "warmvt arrival rise 5.1e-10\nwarmvt arrival fall 5.1e-10\n",
    "Warning: chain.v line 3, module x not found.\n" + GOOD,
    GOOD + "Error: path.tcl, 40 late\n",
    "",
])
def test_garbled_sta_output_fails(text):
    with pytest.raises(paths.PathError):
        paths.parse_sta(text)


# chain description

def test_ci_chain_output_edge():
    chain = paths.stages(paths.CHAIN)
    print(f"{', '.join(paths.CHAIN)}: output {paths.output_edge(chain, 'rise')} on a rising input")
    assert not paths.positive(chain)
    assert paths.output_edge(chain, "rise") == "fall"
    assert paths.positive(paths.stages(paths.CHAIN[:4]))
    two = paths.stages(["buf_1", "clkinv_8"])
    assert not paths.positive(two)
    assert paths.output_edge(two, "rise") == "fall"


def test_side_pins_tied_in_verilog():
    text = paths.verilog(paths.stages(["nand3_2", "clkinv_8"]))
    print(text)
    assert ".A(in), .B(1'b1), .C(1'b1), .Y(n1)" in text
    assert "sky130_fd_sc_hd__clkinv_8 stage2 (.A(n1), .Y(out));" in text


def test_ci_chain_holds_its_side_inputs():
    chain = paths.stages(paths.CHAIN)
    assert [stage.cell for stage in chain] == ["clkinv_8", "buf_1", "nand3_2", "ebufn_4", "clkinv_8"]
    assert [stage.pin for stage in chain] == ["A"] * 5
    assert paths.ties(chain) == [("stage3/B", 1), ("stage3/C", 1), ("stage4/TE_B", 0)]
    text = paths.verilog(chain)
    print(text)
    assert "sky130_fd_sc_hd__nand3_2 stage3 (.A(n2), .B(1'b1), .C(1'b1), .Y(n3));" in text
    assert "sky130_fd_sc_hd__ebufn_4 stage4 (.A(n3), .TE_B(1'b0), .Z(n4));" in text


def test_ci_chain_deck_ties_the_same_side_inputs(tmp_path):
    chain = paths.stages(paths.CHAIN)
    for cell in {stage.cell for stage in chain}:
        (tmp_path / f"sky130_fd_sc_hd__{cell}.spice").write_text("* stand-in\n")
    text = paths.spice_deck(corners.by_name("nearvt"), chain, tmp_path, 1e-10, 1e-10, 1e-15, tmp_path)
    rails = {0: "vgnd", 1: "vpwr"}
    for prefix in ("r", "f"):
        for index, stage in enumerate(chain, 1):
            line = next(line for line in text.splitlines() if line.startswith(f"x{prefix}{index} "))
            nets = dict(zip(kit.ports(stage.cell), line.split()[1:-1]))
            print(line)
            assert nets[stage.pin] == f"{prefix}{index - 1}"
            assert nets[stage.output] == f"{prefix}{index}"
            for pin, level in stage.sides:
                assert nets[pin] == rails[level]
            free = set(function.spec(stage.cell)["inputs"]) - {stage.pin} - dict(stage.sides).keys()
            assert not free


def test_boundary_starts_at_the_first_slew():
    library = read.read(CHAIN_LIBRARY)
    assert paths.stages(paths.CHAIN)[0].cell == "clkinv_8"
    assert paths.boundary(library, paths.stages(paths.CHAIN)) == (0.01, 0.02)


def test_ci_chain_stays_inside_every_table():
    library = read.read(CHAIN_LIBRARY)
    chain = paths.stages(paths.CHAIN)
    transition, load = paths.boundary(library, chain)
    for input_edge, points in paths.stage_points(library, chain, transition, load).items():
        for point, stage in zip(points, chain):
            tables = paths.timing(library, stage).tables
            print(f"input {input_edge}: stage {point.stage} {point.cell} {point.edge}, "
                  f"slew {point.slew:.4g}, load {point.load:.4g}")
            for kind in (f"cell_{point.edge}", f"{point.edge}_transition"):
                assert tables[kind].index_1[0] <= point.slew <= tables[kind].index_1[-1]
                assert tables[kind].index_2[0] <= point.load <= tables[kind].index_2[-1]
        assert points[0].slew == transition
        assert points[-1].load == load


def test_second_stage_below_its_first_slew_fails():
    # clkinv_8 into buf_1 falls in 0.0284 ns, under the small library's first slew of 0.05 ns
    library = read.read(SMALL)
    with pytest.raises(paths.PathError, match=r"stage 2 \(buf_1\), output fall cell_fall: slew 0.0284"):
        paths.stage_points(library, paths.stages(["clkinv_8", "buf_1"]), 0.05, 0.02)


@pytest.mark.parametrize("slew, load, passes", [
    (0.05, 0.001, True), (3.2, 0.08, True),
    (0.0499, 0.02, False), (3.2001, 0.02, False), (0.4, 0.000999, False), (0.4, 0.0801, False),
])
def test_stage_off_its_table_fails(slew, load, passes):
    found = read.read(SMALL).cells["sky130_fd_sc_hd__buf_1"].pins["X"].timing[0].tables["cell_rise"]
    if passes:
        paths.inside(found, slew, load, "buf_1")
    else:
        with pytest.raises(paths.PathError, match="outside the table"):
            paths.inside(found, slew, load, "buf_1")


def test_chain_below_the_first_slew_fails():
    library = read.read(SMALL)
    with pytest.raises(paths.PathError, match="stage 1 .*slew 0.04"):
        paths.table_arrivals(library, paths.stages(paths.CHAIN), 0.04, 0.02)


def test_cell_missing_from_library_fails():
    library = read.read(SMALL)
    with pytest.raises(paths.PathError, match="no cell"):
        paths.table_arrivals(library, paths.stages(["a22oi_1"]), 0.4, 0.02)


# OpenSTA against the tables

def by_hand(library, transition, load):
    """buf_1 into clkinv_8, one output edge at a time, straight from the tables."""
    buffer = library.cells["sky130_fd_sc_hd__buf_1"]
    inverter = library.cells["sky130_fd_sc_hd__clkinv_8"]
    buffer_tables = buffer.pins["X"].timing[0].tables
    inverter_tables = inverter.pins["Y"].timing[0].tables
    result = {}
    for out_edge, mid_edge in (("rise", "fall"), ("fall", "rise")):
        pin_load = float(inverter.pins["A"].attributes[f"{mid_edge}_capacitance"])

        def look(tables, name, slew, cap):
            found = tables[name]
            return table.lookup(found.index_1, found.index_2, found.values, slew, cap)

        first = look(buffer_tables, f"cell_{mid_edge}", transition, pin_load)
        slew = look(buffer_tables, f"{mid_edge}_transition", transition, pin_load)
        second = look(inverter_tables, f"cell_{out_edge}", slew, load)
        result[out_edge] = first + second
    return result


def test_sta_equals_tables_through_two_stages(tmp_path):
    library = read.read(SMALL)
    transition, load = 1.0, 0.05
    expected = by_hand(library, transition, load)
    chain = paths.stages(["buf_1", "clkinv_8"])
    arrivals = paths.sta_arrivals(SMALL, chain, transition, load, tmp_path)
    print(f"by hand {expected}, OpenSTA {arrivals}")

    # a swap of edges would move the result by far more than the bound
    assert abs(expected["rise"] / expected["fall"] - 1) > 0.05
    for edge in paths.EDGES:
        assert arrivals[edge] * 1e9 == pytest.approx(expected[edge], rel=1e-3, abs=0)
        assert paths.table_arrivals(library, chain, transition, load)[edge][0] == \
            pytest.approx(expected[edge], rel=1e-9, abs=0)


def test_sta_holds_side_pins_constant(tmp_path):
    library = read.read(SMALL)
    chain = paths.stages(["nand3_2", "buf_1", "clkinv_8"])
    arrivals = paths.sta_arrivals(SMALL, chain, 1.0, 0.01, tmp_path)
    expected = paths.table_arrivals(library, chain, 1.0, 0.01)
    print(f"tables {expected}, OpenSTA {arrivals}")
    for edge in paths.EDGES:
        assert arrivals[edge] * 1e9 == pytest.approx(expected[edge][0], rel=1e-3, abs=0)


def test_three_state_output_adds_its_own_capacitance():
    library = read.read(CHAIN_LIBRARY)
    chain = paths.stages(paths.CHAIN)
    found = {stage.cell: (paths.driver_capacitance(library, stage, "rise"),
                          paths.driver_capacitance(library, stage, "fall")) for stage in chain}
    print(found)
    assert found == {"clkinv_8": (0.0, 0.0), "buf_1": (0.0, 0.0), "nand3_2": (0.0, 0.0),
                     "ebufn_4": (0.005, 0.0056)}


def test_sta_times_the_ci_chain_as_the_tables(tmp_path):
    library = read.read(CHAIN_LIBRARY)
    chain = paths.stages(paths.CHAIN)
    transition, load = paths.boundary(library, chain)
    arrivals = paths.sta_arrivals(CHAIN_LIBRARY, chain, transition, load, tmp_path)
    expected = paths.table_arrivals(library, chain, transition, load)

    # by hand, ebufn_4 driving clkinv_8's pin alone, as a tool that left Z out would
    ebufn = paths.timing(library, chain[3]).tables
    points = paths.stage_points(library, chain, transition, load)
    for input_edge, edge in (("rise", "fall"), ("fall", "rise")):
        point = points[input_edge][3]
        z = 0.005 if point.edge == "rise" else 0.0056
        pin_only = ebufn[f"cell_{point.edge}"].lookup(point.slew, point.load - z)
        print(f"output {edge}: OpenSTA {arrivals[edge] * 1e9:.6f} ns, tables {expected[edge][0]:.6f} ns, "
              f"ebufn_4 {point.delay:.6f} ns with Z, {pin_only:.6f} ns without")
        assert arrivals[edge] * 1e9 == pytest.approx(expected[edge][0], rel=1e-3, abs=0)
        assert point.delay - pin_only > 10 * 1e-3 * expected[edge][0]


@pytest.mark.parametrize("ties, message", [
    ([("stage3/B", 1), ("stage3/C", 1), ("stage4/TE_B", 1)], "stage4/TE_B is 0, not tied to 1"),
    ([("stage3/B", 1), ("stage3/C", 0)], "stage3/C is 1, not tied to 0"),
    ([("stage2/A", 1)], "stage2/A is X, not tied to 1"),
])
def test_sta_refuses_a_side_input_not_tied(tmp_path, monkeypatch, ties, message):
    monkeypatch.setattr(paths, "ties", lambda chain: ties)
    with pytest.raises(paths.PathError, match=message) as error:
        paths.sta_arrivals(CHAIN_LIBRARY, paths.stages(paths.CHAIN), 0.01, 0.02, tmp_path)
    print(error.value)


def test_missing_liberty_fails(tmp_path):
    with pytest.raises(paths.PathError, match="no such Liberty"):
        paths.sta_arrivals(tmp_path / "none.lib", paths.stages(paths.CHAIN), 0.3, 0.01, tmp_path)


def test_garbled_liberty_fails_in_sta(tmp_path):
    broken = tmp_path / "broken.lib"
    broken.write_text(SMALL.read_text().replace('function : "!A";', 'function : "!A"; bogus ('))
    with pytest.raises(paths.PathError):
        paths.sta_arrivals(broken, paths.stages(paths.CHAIN), 0.3, 0.01, tmp_path)


def test_library_without_a_cell_fails_in_sta(tmp_path):
    reduced = tmp_path / "reduced.lib"
    reduced.write_text(SMALL.read_text().replace("sky130_fd_sc_hd__buf_1", "sky130_fd_sc_hd__buf_9"))
    with pytest.raises(paths.PathError, match="sta exited|sta wrote|unexpected"):
        paths.sta_arrivals(reduced, paths.stages(paths.CHAIN), 0.3, 0.01, tmp_path)


def test_main_fails_without_libraries(tmp_path):
    report = tmp_path / "paths.md"
    with pytest.raises(paths.PathError, match="nearvt.lib: no such Liberty file") as error:
        paths.main(["--libraries", str(tmp_path), "--corners", "nearvt", "--report", str(report)])
    print(error.value)
    assert not report.exists()


def test_main_fails_on_unknown_corner(tmp_path):
    with pytest.raises(paths.PathError, match="no corner 'nosuchcorner': .* holds tt_025C_1v80, ") as error:
        paths.main(["--libraries", str(tmp_path), "--corners", "nosuchcorner",
                    "--report", str(tmp_path / "paths.md")])
    print(error.value)


# ngspice window

@pytest.fixture(scope="module")
def netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("extracted")
    extract.extract(["clkinv_8"], folder, tmp_path_factory.mktemp("scratch"))
    return folder


def one_inverter(tmp_path, netlists, estimate, tries=None, monkeypatch=None):
    corner = corners.by_name("tt_025C_1v80")
    header = liberty_header.read_header(SMALL)
    levels = liberty_header.threshold_voltages(header, corner.vdd)
    if tries is not None:
        monkeypatch.setattr(paths, "WINDOW_TRIES", tries)
    ramp = 100e-12 / 0.6
    return paths.spice_delays(corner, paths.stages(["clkinv_8"]), levels, ramp, 1e-12,
                              ramp / paths.STEPS_PER_SCALE, estimate, tmp_path, netlists)


def test_window_grows_until_the_output_crosses(tmp_path, netlists, capsys):
    delays = one_inverter(tmp_path, netlists, 1e-10)
    tries = capsys.readouterr().out.count(" try ")
    print(f"clkinv_8 at tt_025C_1v80, 100 ps in, 1 pF out: {delays} after {tries} tries")
    assert tries == 2
    assert set(delays) == {"rise", "fall"}
    for edge, delay in delays.items():
        assert 0.3e-9 < delay < 3e-9, edge


def test_crossing_beyond_last_window_fails(tmp_path, netlists, monkeypatch):
    with pytest.raises(paths.PathError, match="beyond the window"):
        one_inverter(tmp_path, netlists, 1e-10, tries=1, monkeypatch=monkeypatch)


# side inputs in ngspice

@pytest.fixture(scope="module")
def gate_netlists(tmp_path_factory):
    folder = tmp_path_factory.mktemp("gates")
    extract.extract(["nand3_2", "ebufn_4"], folder, tmp_path_factory.mktemp("scratch"))
    return folder


def two_gates(tmp_path, netlists):
    """nand3_2 into ebufn_4 at tt_025C_1v80, 100 ps in, 10 fF out."""
    corner = corners.by_name("tt_025C_1v80")
    header = liberty_header.read_header(SMALL)
    levels = liberty_header.threshold_voltages(header, corner.vdd)
    ramp = 100e-12 / 0.6
    return paths.spice_delays(corner, paths.stages(["nand3_2", "ebufn_4"]), levels, ramp, 10e-15,
                              ramp / paths.STEPS_PER_SCALE, 2e-10, tmp_path, netlists)


def test_tied_gates_pass_both_edges(tmp_path, gate_netlists):
    delays = two_gates(tmp_path, gate_netlists)
    print(f"nand3_2 (B, C high) into ebufn_4 (TE_B low): {delays}")
    assert set(delays) == {"rise", "fall"}
    for edge, delay in delays.items():
        assert 20e-12 < delay < 1e-9, edge


@pytest.mark.parametrize("index, cell, pin, rail", [(2, "ebufn_4", "TE_B", "vpwr"), (1, "nand3_2", "C", "vgnd")])
def test_side_input_on_the_other_rail_stops_the_chain(tmp_path, gate_netlists, monkeypatch, index, cell, pin, rail):
    render = paths.spice_deck

    def moved(*args, **kwargs):
        lines = render(*args, **kwargs).splitlines()
        position = kit.ports(cell).index(pin) + 1
        for number, line in enumerate(lines):
            if line.split()[:1] in ([f"xr{index}"], [f"xf{index}"]):
                words = line.split()
                words[position] = rail
                lines[number] = " ".join(words)
        return "\n".join(lines) + "\n"

    monkeypatch.setattr(paths, "spice_deck", moved)
    monkeypatch.setattr(paths, "WINDOW_TRIES", 1)
    # a stuck chain can also end ngspice's run early, which fails the check as well
    with pytest.raises((paths.PathError, SpiceError)) as error:
        two_gates(tmp_path, gate_netlists)
    print(f"{cell} {pin} on {rail}: {error.value}")
    assert any(text in str(error.value) for text in ("beyond the window", "past its", "aborted"))


def test_corner_whose_library_leaves_out_a_chain_cell_is_not_timed(tmp_path, monkeypatch, capsys):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    with open(tmp_path / "signoff" / "pending", "a") as rows:
        rows.write("warmvt:liberty:sky130_fd_sc_hd__ebufn_4/hotidle/present  left out for this test\n")
    monkeypatch.chdir(tmp_path)
    report = tmp_path / "paths.md"
    status = paths.main(["--libraries", str(tmp_path / "lib"), "--corners", "hotidle", "--report", str(report)])
    out = capsys.readouterr().out
    print(out)
    assert "hotidle is not timed: ebufn_4 left out" in out
    assert "not timed at hotidle (extrapolation), because ebufn_4 is left out" in report.read_text()

    # nothing was timed, so the gate cannot pass
    assert status == 1


# libraries read before the first run, and a failing report kept out of reports/

def chain_libraries(folder, corners=("tt_025C_1v80", "nearvt")):
    """The four-cell test library under the name that the writer gives each corner in the folder."""
    folder.mkdir(parents=True, exist_ok=True)
    for corner in corners:
        path = folder / f"{corner}.lib"
        path.write_text(CHAIN_LIBRARY.read_text().replace("warmvt_sky130_fd_sc_hd__paths_chain",
                                                          write.library_name(path, corner)))
    return folder


def test_a_library_whose_name_is_not_its_folders_fails(tmp_path):
    folder = chain_libraries(tmp_path / "lib", ("nearvt",))
    moved = tmp_path / "other" / "nearvt.lib"
    moved.parent.mkdir()
    (folder / "nearvt.lib").rename(moved)
    with pytest.raises(paths.PathError, match="warmvt_other_sky130_fd_sc_hd__nearvt") as error:
        paths.plan("nearvt", moved, paths.CHAIN)
    print(error.value)


def no_runs(function, tasks, name):
    raise AssertionError(f"{name}: {len(tasks)} runs started before every library was read")


@pytest.mark.parametrize("fault", ["missing", "cut in half"])
def test_every_library_is_read_before_the_first_run(tmp_path, monkeypatch, fault):
    folder = chain_libraries(tmp_path / "lib")
    broken = folder / "nearvt.lib"
    if fault == "missing":
        broken.unlink()
    else:
        text = broken.read_text()
        broken.write_text(text[:len(text) // 2])
    monkeypatch.setattr(paths.runner, "run", no_runs)
    report = tmp_path / "paths.md"
    with pytest.raises((paths.PathError, read.LibertyError), match="nearvt.lib") as error:
        paths.main(["--libraries", str(folder), "--corners", "tt_025C_1v80", "nearvt", "--report", str(report)])
    print(f"{fault}: {error.value}")
    assert not report.exists()


def fake_corner(error):
    """runner.run that times every corner with the given error on both edges."""
    def run(function, tasks, name):
        print(f"  {name}: {len(tasks)} corners faked at {100 * error:g} %")
        return [{"corner": task[0], "rows": [paths.Row(task[0], edge, 1.0 + error, 1.0, error)
                                             for edge in paths.EDGES],
                 "points": {}, "transition_ns": 0.01, "load_pf": 0.02, "tmax_s": 1e-12, "sta_s": 0.1,
                 "seconds": 1.0} for task in tasks], []
    return run


@pytest.mark.parametrize("error, kept", [(paths.BOUND + 1e-4, True), (paths.BOUND - 1e-4, False)])
def test_a_failing_report_never_replaces_the_committed_one(tmp_path, monkeypatch, capsys, error, kept):
    shutil.copytree(ROOT / "signoff", tmp_path / "signoff")
    chain_libraries(tmp_path / "build" / "lib" / "ci", ("tt_025C_1v80",))
    committed = tmp_path / "reports" / "paths.md"
    committed.parent.mkdir()
    committed.write_text("Made by `python -m warmvt paths` at commit c262270c109a.\n\nthe committed figures\n")
    before = committed.read_text()
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(paths.runner, "run", fake_corner(error))
    status = paths.main(["--corners", "tt_025C_1v80"])
    print(capsys.readouterr().out)
    failed = tmp_path / "build" / "report" / "paths.md"
    assert status == (1 if kept else 0)
    assert (committed.read_text() == before) is kept
    assert failed.exists() is kept
    if kept:
        assert "| tt_025C_1v80 | 0.01 | 0.02 | rise |" in failed.read_text()


def test_rows_of_a_corner_beyond_the_models_range_are_marked():
    results = [{"transition_ns": 1.0, "load_pf": 0.01,
                "rows": [paths.Row(corner, "rise", 1e-6, 1.02e-6, 0.02) for corner in ("coldstart", "hotidle")]}]
    lines = paths.table(results).splitlines()
    print("\n".join(lines))
    assert lines[2].startswith("| coldstart | 1 |") and lines[3].startswith("| hotidle (extrapolation) | 1 |")

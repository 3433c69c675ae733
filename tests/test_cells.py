"""Added cell tests"""

import json
import math
from pathlib import Path

import numpy as np
import pytest
from scipy.integrate import simpson

from warmvt import corners, kit, runner
from warmvt.cells import arc, extract, function, nominal, probe
from warmvt.checks import arcs as arc_check
from warmvt.liberty import write
from warmvt.spice import cache, deck, measure

TT = "tt_025C_1v80"
NEARVT = "nearvt"
SIMULATED = ("nand3_2", "ebufn_4")
LIBERTY_CASES = Path(__file__).parent / "cases" / "liberty" / "nearvt"

SLEWS = [1e-10, 3e-10, 9e-10]
LOADS = [2e-15, 8e-15, 32e-15]


@pytest.fixture(scope="session")
def cells(extracted, tmp_path_factory):
    """nand3_2 and ebufn_4 extracted into the shared folder, beside clkinv_8 and buf_1.

    One folder keeps deck.EXTRACTED right for every other test of the session.
    """
    extract.extract(list(SIMULATED), folder=extracted, scratch=tmp_path_factory.mktemp("magic_cells"))
    original = deck.EXTRACTED
    deck.EXTRACTED = extracted
    yield extracted
    deck.EXTRACTED = original


class Recorded(cache.Job):
    """A job that always simulates and keeps each measurement with the output's first sample."""

    def __init__(self, text, code=()):
        super().__init__(text, code)
        self.taken = []

    def measure(self, label, params, compute):
        figures = compute()
        first = None
        if label in ("timing", "disable"):
            first = float(self.vector(params["nets"][1])[0])
        self.taken.append({"label": label, "figures": figures, "first": first})
        return figures


def recorded_jobs(monkeypatch):
    """Make the arc sessions build Recorded jobs; returns the list they are appended to."""
    jobs = []

    def build(text):
        jobs.append(Recorded(text, code=arc.JOB_CODE))
        return jobs[-1]

    monkeypatch.setattr(arc, "_job", build)
    return jobs


def final_runs(job, label):
    """The run of each point that its energy run continues, not the coarser tries before it."""
    runs = []
    for before, after in zip(job.taken, job.taken[1:]):
        if before["label"] == label and after["label"] == "energy":
            runs.append(before)
    return runs


# synthetic stores for assemble

def base_delay(slew, load):
    return 2e-11 + 0.2 * slew + 2e3 * load


def base_transition(slew, load):
    return 1e-11 + 0.1 * slew + 1e3 * load


def synthetic_store(cell, delay_factor=None, transition_factor=None):
    """Results of every session of a cell at nearvt, each figure its base times a factor.

    A factor function takes (pin, edge, side, slew index, load index); by default 1.
    """
    store = {}
    for cell_arc in function.arcs(cell):
        for edge in ("rise", "fall"):
            results = store.setdefault((cell, NEARVT, cell_arc.related_pin, edge), {})
            for side in cell_arc.side_states:
                out_edge = arc.output_edge(cell, cell_arc.related_pin, edge, side)
                for i, slew in enumerate(SLEWS):
                    for j, load in enumerate(LOADS):
                        where = (cell_arc.related_pin, edge, side, i, j)
                        delay = (delay_factor(*where) if delay_factor else 1.0) * base_delay(slew, load)
                        transition = ((transition_factor(*where) if transition_factor else 1.0)
                                      * base_transition(slew, load))
                        results[(side, slew, load)] = {"delay": delay, "transition": transition,
                                                       "energy": 1e-16, "charge": 1e-15,
                                                       "out_edge": out_edge}
    return store


def synthetic_probe(cell):
    leakage = [{"when": function.state_string(levels), "power_w": 1e-12}
               for levels in function.input_states(cell)]
    return {"leakage": leakage, "slowest_s": 1e-8}


def assembled(cell, store):
    fo4 = {"fo4_delay_s": 1e-9, "fo4_transition_s": 1e-9}
    return nominal.assemble(cell, NEARVT, synthetic_probe(cell), SLEWS, LOADS, store, fo4)


def record_arc(record, pin):
    found = [arc for arc in record["arcs"] if arc["related_pin"] == pin]
    assert len(found) == 1
    return found[0]


def side_table(store, cell, pin, edge, side, key):
    results = store[(cell, NEARVT, pin, edge)]
    return np.array([[results[(side, slew, load)][key] for load in LOADS] for slew in SLEWS])


# side-state pick on a22oi_1

A1_SIDES = next(arc for arc in function.arcs("a22oi_1") if arc.related_pin == "A1").side_states


@pytest.mark.parametrize("slowest", [0, 1, 2])
def test_a22oi_slowest_side_in_each_position(slowest):
    # delay and transition are slowest on different sides, the other two unequal
    def factors(slow):
        order = [slow, (slow + 1) % 3, (slow + 2) % 3]
        return {A1_SIDES[order[0]]: 1.5, A1_SIDES[order[1]]: 1.0, A1_SIDES[order[2]]: 1.25}

    delays = factors(slowest)
    transitions = factors((slowest + 1) % 3)
    store = synthetic_store(
        "a22oi_1",
        lambda pin, edge, side, i, j: delays[side] if pin == "A1" else 1.0,
        lambda pin, edge, side, i, j: transitions[side] if pin == "A1" else 1.0)
    arc = record_arc(assembled("a22oi_1", store), "A1")
    slow_side = A1_SIDES[slowest]
    slow_transition_side = A1_SIDES[(slowest + 1) % 3]
    base = np.array([[base_delay(slew, load) for load in LOADS] for slew in SLEWS])
    print(f"slowest delay at {function.state_string(dict(slow_side))}, slowest transition at "
          f"{function.state_string(dict(slow_transition_side))}: cell_fall over base "
          f"{np.unique(np.round(np.array(arc['cell_fall_s']) / base, 9)).tolist()}")

    # A1 rising makes Y fall, A1 falling makes it rise; the transition is the slowest
    # delay's own, never the greatest transition of another state
    for edge, out_edge in (("rise", "fall"), ("fall", "rise")):
        assert np.array_equal(arc[f"cell_{out_edge}_s"],
                              side_table(store, "a22oi_1", "A1", edge, slow_side, "delay"))
        assert np.array_equal(arc[f"{out_edge}_transition_s"],
                              side_table(store, "a22oi_1", "A1", edge, slow_side, "transition"))
        assert not np.array_equal(arc[f"{out_edge}_transition_s"],
                                  side_table(store, "a22oi_1", "A1", edge, slow_transition_side, "transition"))


def test_a22oi_slowest_side_point_by_point():
    def slow_at(side, i, j):
        return A1_SIDES.index(side) == (i + 2 * j) % 3

    store = synthetic_store(
        "a22oi_1",
        lambda pin, edge, side, i, j: (1.5 if slow_at(side, i, j) else 1.0 + 0.1 * A1_SIDES.index(side))
        if pin == "A1" else 1.0)
    arc = record_arc(assembled("a22oi_1", store), "A1")
    tables = {side: side_table(store, "a22oi_1", "A1", "rise", side, "delay") for side in A1_SIDES}
    picked = np.array(arc["cell_fall_s"])
    winners = set()
    for i in range(len(SLEWS)):
        for j in range(len(LOADS)):
            side = next(side for side in A1_SIDES if slow_at(side, i, j))
            winners.add(side)
            assert picked[i, j] == tables[side][i, j]
            assert picked[i, j] == max(table[i, j] for table in tables.values())
    print(f"cell_fall picked point by point: {picked.tolist()}")
    assert winners == set(A1_SIDES)


# non-unate pick on mux2i_1 S

S_FOR_RISE = (("A0", 0), ("A1", 1))     # S rising makes Y fall here
S_FOR_FALL = (("A0", 1), ("A1", 0))     # and rise here


def test_mux2i_select_edges_by_hand():
    expected = {("rise", S_FOR_RISE): "fall", ("rise", S_FOR_FALL): "rise",
                ("fall", S_FOR_RISE): "rise", ("fall", S_FOR_FALL): "fall"}
    for (edge, side), out_edge in expected.items():
        found = arc.output_edge("mux2i_1", "S", edge, side)
        print(f"S {edge} with {function.state_string(dict(side))}: Y {found}")
        assert found == out_edge


@pytest.mark.parametrize("case", ["rising S slower", "falling S slower", "point by point"])
def test_mux2i_select_takes_the_slower_edge(case):
    # output rises on S rise with A0=1, A1=0 and on S fall with A0=0, A1=1
    rising = ("rise", S_FOR_FALL)
    falling = ("fall", S_FOR_RISE)

    def rise_factors(i, j):
        if case == "rising S slower":
            return {rising: 1.6, falling: 1.2}
        if case == "falling S slower":
            return {rising: 1.2, falling: 1.6}
        return {rising: 1.6, falling: 1.2} if (i + j) % 2 else {rising: 1.2, falling: 1.6}

    def factor(pin, edge, side, i, j):
        if pin != "S":
            return 1.0
        # output falls are slower than any rise, so a mixed-up edge shows
        return rise_factors(i, j).get((edge, side), 3.0)

    store = synthetic_store("mux2i_1", factor)
    arc = record_arc(assembled("mux2i_1", store), "S")
    assert arc["timing_sense"] == "non_unate"
    picked = np.array(arc["cell_rise_s"])
    base = np.array([[base_delay(slew, load) for load in LOADS] for slew in SLEWS])
    expected = np.array([[max(rise_factors(i, j).values()) for j in range(len(LOADS))]
                         for i in range(len(SLEWS))]) * base
    print(f"{case}: cell_rise over base {np.round(picked / base, 6).tolist()}")
    assert np.allclose(picked, expected, rtol=1e-12, atol=0)
    assert np.allclose(np.array(arc["cell_fall_s"]), 3.0 * base, rtol=1e-12, atol=0)


# arcs against the architecture

def sides(*states):
    return {frozenset(state.items()) for state in states}


EXPECTED_ARCS = {
    "clkinv_8": [("A", "Y", "negative_unate", "combinational", sides({}))],
    "buf_1": [("A", "X", "positive_unate", "combinational", sides({}))],
    "nand3_2": [
        ("A", "Y", "negative_unate", "combinational", sides({"B": 1, "C": 1})),
        ("B", "Y", "negative_unate", "combinational", sides({"A": 1, "C": 1})),
        ("C", "Y", "negative_unate", "combinational", sides({"A": 1, "B": 1})),
    ],
    "a22oi_1": [
        ("A1", "Y", "negative_unate", "combinational",
         sides({"A2": 1, "B1": 0, "B2": 0}, {"A2": 1, "B1": 0, "B2": 1}, {"A2": 1, "B1": 1, "B2": 0})),
        ("A2", "Y", "negative_unate", "combinational",
         sides({"A1": 1, "B1": 0, "B2": 0}, {"A1": 1, "B1": 0, "B2": 1}, {"A1": 1, "B1": 1, "B2": 0})),
        ("B1", "Y", "negative_unate", "combinational",
         sides({"B2": 1, "A1": 0, "A2": 0}, {"B2": 1, "A1": 0, "A2": 1}, {"B2": 1, "A1": 1, "A2": 0})),
        ("B2", "Y", "negative_unate", "combinational",
         sides({"B1": 1, "A1": 0, "A2": 0}, {"B1": 1, "A1": 0, "A2": 1}, {"B1": 1, "A1": 1, "A2": 0})),
    ],
    "mux2i_1": [
        ("A0", "Y", "negative_unate", "combinational", sides({"S": 0, "A1": 0}, {"S": 0, "A1": 1})),
        ("A1", "Y", "negative_unate", "combinational", sides({"S": 1, "A0": 0}, {"S": 1, "A0": 1})),
        ("S", "Y", "non_unate", "combinational", sides({"A0": 0, "A1": 1}, {"A0": 1, "A1": 0})),
    ],
    "ebufn_4": [
        ("A", "Z", "positive_unate", "combinational", sides({"TE_B": 0})),
        ("TE_B", "Z", "negative_unate", "three_state_enable", sides({"A": 0}, {"A": 1})),
        ("TE_B", "Z", "positive_unate", "three_state_disable", sides({"A": 0}, {"A": 1})),
    ],
}


@pytest.mark.parametrize("cell", sorted(EXPECTED_ARCS))
def test_arcs_by_hand(cell):
    derived = [(arc.related_pin, arc.pin, arc.timing_sense, arc.timing_type,
                {frozenset(side) for side in arc.side_states}) for arc in function.arcs(cell)]
    for arc in derived:
        print(f"{cell}: {arc[0]} to {arc[1]} {arc[2]} {arc[3]}, {len(arc[4])} side states")
    assert sorted(derived, key=str) == sorted(EXPECTED_ARCS[cell], key=str)
    for arc in function.arcs(cell):
        assert len(set(arc.side_states)) == len(arc.side_states)


def test_three_state_input_edges():
    found = {arc.timing_type: arc for arc in function.arcs("ebufn_4")}
    edges = {kind: function.input_edge(found[kind]) for kind in ("three_state_enable", "three_state_disable")}
    print(f"TE_B edges: {edges}")
    assert edges == {"three_state_enable": "fall", "three_state_disable": "rise"}
    with pytest.raises(function.FunctionError, match="both edges"):
        function.input_edge(found["combinational"])


def three_state_record():
    """The committed ebufn_4 record with the arcs of the architecture.

    The record predates the three-state arcs, so its timing senses are set by hand
    and the disable arc keeps its delays alone.
    """
    data = json.loads((LIBERTY_CASES / "sky130_fd_sc_hd__ebufn_4.json").read_text())
    senses = {kind: sense for _, _, sense, kind, _ in EXPECTED_ARCS["ebufn_4"]}
    for arc in data["arcs"]:
        arc["timing_sense"] = senses[arc["timing_type"]]
        if arc["timing_type"] == "three_state_disable":
            for key in ("rise_transition_s", "fall_transition_s", "rise_energy_j", "fall_energy_j"):
                arc.pop(key, None)
    return data


def write_library(tmp_path, data, name):
    source = tmp_path / name / "sky130_fd_sc_hd__ebufn_4.json"
    source.parent.mkdir()
    source.write_text(json.dumps(data))
    cells = [source, LIBERTY_CASES / "sky130_fd_sc_hd__nand3_2.json"]
    return write.write("nearvt", cells, tmp_path / name / "nearvt.lib")


def test_arc_check_passes_the_architecture(tmp_path):
    path = write_library(tmp_path, three_state_record(), "good")
    messages = arc_check.differences(path)
    print(f"{path.name}: {messages or 'no differences'}")
    assert messages == []


@pytest.mark.parametrize("removed", range(3))
def test_arc_check_fails_a_removed_arc(tmp_path, removed):
    data = three_state_record()
    arc = data["arcs"].pop(removed)
    path = write_library(tmp_path, data, "removed")
    messages = arc_check.differences(path)
    print("\n".join(messages))
    key = (arc["related_pin"], arc["pin"], arc["timing_sense"], arc["timing_type"])
    assert messages == [f"{path}: sky130_fd_sc_hd__ebufn_4: missing arc {key}"]


def test_arc_check_fails_swapped_enable_and_disable(tmp_path):
    path = write_library(tmp_path, three_state_record(), "swapped")
    text = path.read_text()
    assert text.count("timing_type : three_state_enable;") == 1
    assert text.count("timing_type : three_state_disable;") == 1
    text = (text.replace("timing_type : three_state_enable;", "timing_type : SWAP;")
            .replace("timing_type : three_state_disable;", "timing_type : three_state_enable;")
            .replace("timing_type : SWAP;", "timing_type : three_state_disable;"))
    path.write_text(text)
    messages = arc_check.differences(path)
    print("\n".join(messages))
    assert len(messages) == 4
    for kind, sense in (("three_state_enable", "positive_unate"), ("three_state_disable", "negative_unate")):
        assert any(f"extra arc ('TE_B', 'Z', '{sense}', '{kind}')" in message for message in messages)
    for kind, sense in (("three_state_enable", "negative_unate"), ("three_state_disable", "positive_unate")):
        assert any(f"missing arc ('TE_B', 'Z', '{sense}', '{kind}')" in message for message in messages)


@pytest.mark.parametrize("rows, message", [(2, "rows of"), (None, "not a number")])
def test_garbled_disable_table_fails(tmp_path, rows, message):
    data = three_state_record()
    arc = next(arc for arc in data["arcs"] if arc["timing_type"] == "three_state_disable")
    if rows is None:
        arc["cell_rise_s"][1][1] = "slow"
    else:
        arc["cell_rise_s"] = arc["cell_rise_s"][:rows]
    with pytest.raises(write.WriteError, match=message):
        write_library(tmp_path, data, "garbled")


# capacitances against ac runs

Z_LEVELS = 17
Z_TOLERANCE = 0.1
QUASI_STATIC = 1e3             # Hz
PIN_POINTS = {TT: (100e-12, 10e-15, 50e-12), NEARVT: (20e-9, 5e-15, 200e-9)}   # slew, load, scale
PIN_TOLERANCE = 0.3            # room for the Miller charge of the transient


def agrees(figure, reference, tolerance):
    """True when a capacitance lies within a share tolerance of its reference."""
    return abs(figure - reference) <= tolerance * reference


def ac_capacitance(spice, source, level, frequency):
    """Capacitance that an ac source sees at one dc level: C = -Im(I) / (2 pi f) for 1 V."""
    spice.command(f"alter @{source}[pwl] = [ 0 {level:.9g} 1 {level:.9g} ]")
    spice.command(f"ac lin 1 {frequency:.6g} {frequency:.6g}")
    figures = spice.measure("ac current", {"source": source}, lambda: {
        "current": complex(spice.vector(f"{source}#branch")[0])})
    spice.command("destroy all")
    return -figures["current"].imag / (2 * math.pi * frequency)


def z_capacitance_ac(corner, frequency):
    """Z with the driver off, averaged over the swing from ac runs at Z_LEVELS dc levels."""
    nets = {port: port.lower() for port in kit.ports("ebufn_4")}
    text = deck.render("output", cell=kit.full_name("ebufn_4"), corner=corner.name,
                       header=deck.header(runner.folder(), corner), netlist=deck.netlist("ebufn_4"),
                       supplies=deck.supplies(corner),
                       sides=arc.side_sources(corner, probe.off_state("ebufn_4")),
                       vdd=f"{corner.vdd:.9g}", instance=deck.instance("ebufn_4", nets=nets), out_net="z")
    spice = cache.Job(text, code=(Path(__file__),))
    try:
        values = [ac_capacitance(spice, "vout", corner.vdd * index / (Z_LEVELS - 1), frequency)
                  for index in range(Z_LEVELS)]
    finally:
        spice.close()
    return float(simpson(values, dx=1.0 / (Z_LEVELS - 1)))


@pytest.fixture(scope="module")
def z_ramps(cells):
    """0 to 100 % time of the ramp that cell_probe drives Z with, per corner."""
    ramps = {}
    for name in (TT, NEARVT):
        fo4 = probe.corner_probe(name)
        ramps[name] = fo4["fo4_transition_s"] / arc.levels(corners.by_name(name)).slew_span
        print(f"{name}: Z ramp {ramps[name]:.4g} s")
    return ramps


@pytest.fixture(scope="module")
def z_references(z_ramps):
    """ac figures of Z with the driver off: at the ramp's rate, quasi-static and at 1 MHz."""
    references = {}
    for name, ramp in z_ramps.items():
        corner = corners.by_name(name)
        references[name] = {"rise": z_capacitance_ac(corner, 1 / (2 * math.pi * ramp)),
                            "fall": z_capacitance_ac(corner, QUASI_STATIC),
                            "1 MHz": z_capacitance_ac(corner, 1e6)}
    return references


def z_report(name, found, references):
    return (f"{name}: charge over swing rise {found['rise_capacitance_f'] * 1e15:.3f} fF, fall "
            f"{found['fall_capacitance_f'] * 1e15:.3f} fF; ac over the swing at the ramp's rate "
            f"{references['rise'] * 1e15:.3f} fF, at {QUASI_STATIC:.0f} Hz "
            f"{references['fall'] * 1e15:.3f} fF, at 1 MHz {references['1 MHz'] * 1e15:.3f} fF")


@pytest.mark.parametrize("name", [TT, NEARVT])
def test_z_capacitance_against_ac(z_ramps, z_references, name):
    """Charge over swing with the driver off against ac runs averaged over the swing.

    Z reaches a node between the two output nmos in series through the upper one,
    whose gate stays high. A rising Z charges that node with the device in
    subthreshold, so the node lags the ramp and the rise is compared with ac runs at
    the ramp's own rate, 1 / (2 pi ramp). A falling Z discharges it with a growing
    gate drive, so the node follows and the fall is compared with quasi-static runs.
    """
    corner = corners.by_name(name)
    found = probe.output_capacitance("ebufn_4", corner, z_ramps[name], runner.folder())
    references = z_references[name]
    print(z_report(name, found, references))
    for edge in ("rise", "fall"):
        figure, reference = found[f"{edge}_capacitance_f"], references[edge]
        assert agrees(figure, reference, Z_TOLERANCE)
        assert not agrees(2 * figure, reference, Z_TOLERANCE)
        assert not agrees(figure / 2, reference, Z_TOLERANCE)


@pytest.mark.parametrize("name", [TT, NEARVT])
def test_z_capacitance_with_the_driver_on_is_rejected(z_ramps, z_references, monkeypatch, name):
    corner = corners.by_name(name)
    monkeypatch.setattr(probe, "off_state", lambda cell: (("A", 0), ("TE_B", 0)))
    found = probe.output_capacitance("ebufn_4", corner, z_ramps[name], runner.folder())
    references = z_references[name]
    print("driver on, " + z_report(name, found, references))
    for edge in ("rise", "fall"):
        assert not agrees(found[f"{edge}_capacitance_f"], references[edge], Z_TOLERANCE)


@pytest.mark.parametrize("name", [TT, NEARVT])
def test_nand3_pin_capacitance_against_ac(cells, name):
    corner = corners.by_name(name)
    lv = arc.levels(corner)
    side = (("B", 1), ("C", 1))
    slew, load, scale = PIN_POINTS[name]

    # charge over swing from one transient point per edge
    spice = arc._job(arc.deck_text("nand3_2", corner, "A", side, runner.folder()))
    found = {}
    try:
        arc.set_sides(spice, corner, side)
        for edge in ("rise", "fall"):
            out_edge = arc.output_edge("nand3_2", "A", edge, side)
            point = arc.transient(spice, corner, lv, ("a", "y"), edge, out_edge, slew, load, scale,
                                  60 * scale, (0.0, 0.0))
            found[edge] = abs(point.charge) / corner.vdd
    finally:
        spice.close()

    # ac runs at both rails on a fresh load, as the probe takes them
    spice = arc._job(arc.deck_text("nand3_2", corner, "A", side, runner.folder()))
    try:
        rails = [ac_capacitance(spice, "vin", level, 1e6) for level in (0.0, corner.vdd)]
    finally:
        spice.close()
    probed = probe.pin_drive("nand3_2", corner, "A", side, runner.folder())[0]
    reference = float(np.mean(rails))
    print(f"{name}: nand3_2 A charge over swing rise {found['rise'] * 1e15:.3f} fF, fall "
          f"{found['fall'] * 1e15:.3f} fF; ac at 0 and vdd {rails[0] * 1e15:.3f} and "
          f"{rails[1] * 1e15:.3f} fF, mean {reference * 1e15:.3f} fF (probe {probed * 1e15:.3f} fF); "
          f"transient over ac {found['rise'] / reference:.3f}")
    assert probed == pytest.approx(reference, rel=1e-9, abs=0)
    for edge in ("rise", "fall"):
        assert agrees(found[edge], reference, PIN_TOLERANCE)
        assert not agrees(2 * found[edge], reference, PIN_TOLERANCE)
        assert not agrees(found[edge] / 2, reference, PIN_TOLERANCE)


# three-state delays of ebufn_4

DISABLE_SLEW = 20e-12
DISABLE_LOAD = 2e-12
DISABLE_TOLERANCE = 0.1


@pytest.fixture(scope="module")
def tt_probe(cells):
    fo4 = probe.corner_probe(TT)
    return probe.cell_probe(("ebufn_4", TT, fo4))


def on_currents(corner):
    """Driver on-currents at Z = vdd / 2: pull-up with A high, pull-down with A low."""
    _, current = probe.pin_drive("ebufn_4", corner, "A", (("TE_B", 0),), runner.folder())
    return {"up": current["rise"], "down": current["fall"]}


def disable_by_hand(corner, resistance, capacitance, start, pull_rail):
    """Time for an RC relaxation from start towards pull_rail to cover DISABLE_SHARE of vdd."""
    gap = abs(pull_rail - start)
    return resistance * capacitance * math.log(gap / (gap - arc.DISABLE_SHARE * corner.vdd))


def test_disable_delay_by_hand(cells, tt_probe, monkeypatch):
    """Once its driver is off, Z relaxes through the pull towards the other rail.

    The driver's turn-off is taken as zero, since the 2 pF load makes tau hundreds of
    times the cell's own delays. The level before the edge is the run's own first sample.
    """
    corner = corners.by_name(TT)
    current = on_currents(corner)
    output = float(np.mean(list(tt_probe["output_capacitance_f"].values())))

    # pull against the on-current towards the driven level
    hand = {(("A", 0),): (corner.vdd / (probe.PULL_SHARE * current["down"]), corner.vdd),
            (("A", 1),): (corner.vdd / (probe.PULL_SHARE * current["up"]), 0.0)}

    # run both sides on one deck load, as the characteriser does
    jobs = recorded_jobs(monkeypatch)
    slowest = max(resistance for resistance, _ in hand.values()) * (DISABLE_LOAD + output)
    session = arc.Session("ebufn_4", TT, "TE_B", "rise", tuple(hand), slowest,
                          [(DISABLE_SLEW, DISABLE_LOAD)], timing_type="three_state_disable",
                          pulls=tuple(tt_probe["pulls_ohm"]))
    results = arc.run_session(session)
    runs = final_runs(jobs[0], "disable")
    assert len(runs) == len(hand)

    # compare with the hand value
    for (side, (resistance, pull_rail)), run in zip(hand.items(), runs):
        start = run["figures"]["v_start"]
        expected = disable_by_hand(corner, resistance, DISABLE_LOAD + output, start, pull_rail)
        measured = results[(side, DISABLE_SLEW, DISABLE_LOAD)]["delay"]
        print(f"{function.state_string(dict(side))}: R {resistance:.5g} ohm, CL {DISABLE_LOAD:.3g} F, "
              f"C_Z {output:.4g} F, Z at {start:.4f} V before the edge; disable delay {measured:.5g} s, "
              f"by hand {expected:.5g} s, ratio {measured / expected:.4f}")
        assert measured == pytest.approx(expected, rel=DISABLE_TOLERANCE, abs=0)


@pytest.mark.parametrize("side, out_edge", [((("A", 0),), "rise"), ((("A", 1),), "fall")])
def test_disable_pull_to_the_driven_rail_never_gives_a_delay(cells, tt_probe, side, out_edge):
    corner = corners.by_name(TT)
    lv = arc.levels(corner)
    pull = tt_probe["pulls_ohm"][0 if out_edge == "rise" else 1]
    wrong = "fall" if out_edge == "rise" else "rise"
    tau = pull * DISABLE_LOAD
    spice = arc._job(arc.deck_text("ebufn_4", corner, "TE_B", side, runner.folder(), template="tristate"))
    try:
        arc.set_sides(spice, corner, side)
        arc._hold(spice, corner)

        # pull to the other rail: a delay well inside a window of three tau
        arc._pull(spice, corner, out_edge, pull)
        point = arc.disable_transient(spice, corner, lv, ("te_b", "z"), "rise", out_edge, DISABLE_SLEW,
                                      DISABLE_LOAD, tau / 10, 3 * tau, (0.0, 0.0))

        # pull to the driven rail in the same window
        arc._pull(spice, corner, wrong, pull)
        with pytest.raises((arc.CharacterisationError, measure.MeasureError),
                           match=f"no {out_edge} through") as raised:
            arc.disable_transient(spice, corner, lv, ("te_b", "z"), "rise", out_edge, DISABLE_SLEW,
                                  DISABLE_LOAD, tau / 10, 3 * tau, (0.0, 0.0))
    finally:
        spice.close()
    print(f"{function.state_string(dict(side))}: pulled to the other rail, delay {point.delay:.5g} s; "
          f"pulled to its own rail: {raised.value}")


def test_enabled_output_starts_at_the_other_rail(cells, monkeypatch):
    corner = corners.by_name(TT)
    jobs = recorded_jobs(monkeypatch)

    # run both sides with Z's first sample kept
    sides = ((("A", 0),), (("A", 1),))
    session = arc.Session("ebufn_4", TT, "TE_B", "fall", sides, 500e-12, [(50e-12, 50e-15)],
                          timing_type="three_state_enable")
    results = arc.run_session(session)
    runs = final_runs(jobs[0], "timing")
    assert len(runs) == len(sides)
    for side, run in zip(sides, runs):
        out_edge = results[(side, 50e-12, 50e-15)]["out_edge"]
        other = 0.0 if out_edge == "rise" else corner.vdd
        print(f"{function.state_string(dict(side))}: Z {out_edge}s, first sample {run['first']:.6f} V")
        assert out_edge == ("rise" if dict(side)["A"] else "fall")
        assert abs(run["first"] - other) < 0.01 * corner.vdd


# the enable arc's hold

HOTIDLE = "hotidle"
ENABLE_SLEW = 27.2e-6          # where a hold let go at the transient's start moved cell_rise by 13 %
ENABLE_LOAD = 5e-15
ENABLE_SIDE = (("A", 1),)      # Z rises from VGND once TE_B falls
IDEAL_AGREEMENT = 0.005


@pytest.mark.parametrize("share, fails", [(0.0199, False), (0.0201, True)])
@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_hold_drift_just_inside_and_past_the_limit(share, fails, sign):
    vdd, level = 0.4, 0.4 if sign < 0 else 0.0
    found = level + sign * share * vdd
    print(f"held at {level} V, found {found:.6f} V ({100 * share:.2f} % of vdd): "
          f"{'fails' if fails else 'passes'}")
    if fails:
        with pytest.raises(arc.CharacterisationError, match="held output"):
            arc.check_hold(found, level, vdd, "test")
    else:
        arc.check_hold(found, level, vdd, "test")


def enable_point(spice, corner, hold=None):
    lv = arc.levels(corner)
    window = 10 * lv.ramp(ENABLE_SLEW)
    return arc.transient(spice, corner, lv, ("te_b", "z"), "fall", "rise", ENABLE_SLEW, ENABLE_LOAD,
                         1e-6, window, (0.0, 0.0), energy=False, hold=hold)


def enable_session(corner, extra=""):
    text = arc.deck_text("ebufn_4", corner, "TE_B", ENABLE_SIDE, runner.folder(), template="tristate")
    if extra:
        text = text.replace("\n.end", f"\n{extra}\n.end")
    spice = arc._job(text)
    arc.set_sides(spice, corner, ENABLE_SIDE)
    arc._hold(spice, corner)
    arc._pull(spice, corner)
    return spice


def test_hold_that_ends_before_the_ramp_fails(cells, monkeypatch):
    corner = corners.by_name(HOTIDLE)
    held = arc._hold

    # let the hold go 1 fs into the transient, as the enable arc once did
    def early(spice, corner, level=None, until=None, fade=None):
        return held(spice, corner, level, until=None if level is None else 1e-15,
                    fade=None if level is None else 1e-15)

    monkeypatch.setattr(arc, "_hold", early)
    spice = enable_session(corner)
    try:
        with pytest.raises(arc.CharacterisationError, match="held output") as raised:
            enable_point(spice, corner, hold=0.0)
    finally:
        spice.close()
    print(f"hold let go at 1 fs: {raised.value}")


def test_enable_delay_against_an_ideal_source_until_the_ramp(cells):
    corner = corners.by_name(HOTIDLE)
    lv = arc.levels(corner)
    start = lv.ramp(ENABLE_SLEW) / 10

    # the characteriser's hold
    spice = enable_session(corner)
    try:
        held = enable_point(spice, corner, hold=0.0)
    finally:
        spice.close()

    # Z tied to VGND through a closed switch that opens as the ramp starts
    ideal = "\n".join([
        "vforce force 0 dc 0",
        f"vopen open 0 pwl(0 1 {start:.12g} 1 {start * 1.0001:.12g} 0)",
        "sforce z force open 0 tie",
        ".model tie sw vt=0.5 vh=0.1 ron=1e-3 roff=1e18"])
    spice = enable_session(corner, ideal)
    try:
        tied = enable_point(spice, corner)
    finally:
        spice.close()

    # the float the arc once had, for scale
    spice = enable_session(corner)
    try:
        spice.command("alter @vholdgain[pwl] = [ 0 1e-3 1e-15 0 ]")
        floated = enable_point(spice, corner)
    finally:
        spice.close()
    error = abs(held.delay - tied.delay) / abs(tied.delay)
    print(f"hotidle, slew {ENABLE_SLEW:.3g} s, load {ENABLE_LOAD:.3g} F: delay held {held.delay:.6g} s, "
          f"tied to an ideal source {tied.delay:.6g} s ({100 * error:.3f} %), floating from the start "
          f"{floated.delay:.6g} s ({100 * abs(floated.delay - tied.delay) / abs(tied.delay):.2f} %)")
    assert error < IDEAL_AGREEMENT
    assert abs(floated.delay - tied.delay) > IDEAL_AGREEMENT * abs(tied.delay)

"""Body current, the forward-bias gate and its report"""

import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from warmvt import corners
from warmvt.cells import body
from warmvt.checks import bodycurrent

ROOT = Path(__file__).resolve().parents[1]
COLD = corners.by_name("coldstart")
HOT = corners.by_name("hotidle")
TT = corners.by_name("tt_025C_1v80")


def figures(static=(2e-15, 3e-15), zero_static=(4e-15, 4e-15), peak=(4e-10, 2e-10), zero_peak=(4e-10, 2e-10),
            supply=1e-9):
    """A cell's body currents with one state pair and one arc; (VPB, VNB) in each tuple."""
    def pins(values):
        return dict(zip(body.PINS, values))
    return {
        "bias_v": {"VPB": 0.45, "VNB": 0.1}, "zero_bias_v": {"VPB": 0.55, "VNB": 0.0},
        "static": [{"when": "!A", "bias_a": pins(static), "zero_a": pins(zero_static)},
                   {"when": "A", "bias_a": pins([value / 3 for value in static]),
                    "zero_a": pins([value / 5 for value in zero_static])}],
        "switching": [{"related_pin": "A", "input_edge": "rise", "timing_type": "combinational", "side": "",
                       "slew_s": 1e-6, "load_f": 1e-13, "out_edge": "fall",
                       "bias_a": {**pins(peak), "supply_a": supply},
                       "zero_a": {**pins(zero_peak), "supply_a": supply}}],
    }


# the gate

@pytest.mark.parametrize("pin", [0, 1])
def test_static_current_just_below_and_just_past_ten_times_zero_bias(pin):
    below, past = [1e-15, 1e-15], [1e-15, 1e-15]
    below[pin], past[pin] = 39.9e-15, 40.01e-15
    print(f"pin {body.PINS[pin]}: 39.9 and 40.01 fA against 4 fA at zero bias")
    assert body.judge("clkinv_8", COLD, figures(static=below, supply=1e-6)) == []
    refused = body.judge("clkinv_8", COLD, figures(static=past, supply=1e-6))
    assert len(refused) == 1 and f"static {body.PINS[pin]}" in refused[0] and "10 times" in refused[0]


@pytest.mark.parametrize("pin", [0, 1])
def test_switching_peak_just_below_and_just_past_ten_times_zero_bias(pin):
    below, past = [4e-10, 2e-10], [4e-10, 2e-10]
    zero = [4e-10, 2e-10]
    below[pin], past[pin] = 9.99 * zero[pin], 10.01 * zero[pin]
    assert body.judge("clkinv_8", COLD, figures(peak=below, zero_peak=zero)) == []
    refused = body.judge("clkinv_8", COLD, figures(peak=past, zero_peak=zero))
    print(refused)
    assert len(refused) == 1 and f"{body.PINS[pin]} peak" in refused[0]


def test_static_current_just_below_and_just_past_one_percent_of_the_supply():
    static = [3e-15, 3e-15]
    zero = [1e-15, 1e-15]       # so that the ratio to zero bias stays under ten
    assert body.judge("clkinv_8", COLD, figures(static=static, zero_static=zero, supply=3.01e-13)) == []
    refused = body.judge("clkinv_8", COLD, figures(static=static, zero_static=zero, supply=2.999e-13))
    print(refused)
    assert len(refused) == 2 and all("1 % of the" in message for message in refused)


def test_the_least_static_margin_is_found_whatever_the_order_of_the_states():
    data = figures(static=[39.9e-15, 1e-15], supply=1e-6)
    data["static"].reverse()
    assert body.judge("clkinv_8", COLD, data) == []
    data = figures(static=[40.01e-15, 1e-15], supply=1e-6)
    data["static"].reverse()
    assert len(body.judge("clkinv_8", COLD, data)) == 1


def test_reverse_bias_far_past_every_limit_is_reported_and_not_refused():
    data = figures(static=(1e-9, 1e-9), zero_static=(1e-15, 1e-15), peak=(1e-6, 1e-6), zero_peak=(1e-12, 1e-12),
                   supply=1e-9)
    assert HOT.fbbp < 0 and HOT.fbbn < 0
    assert body.judge("clkinv_8", HOT, data) == []
    assert body.judge("clkinv_8", COLD, data)


def test_a_forward_corner_without_its_zero_bias_reference_fails():
    data = figures()
    data["zero_bias_v"] = None
    with pytest.raises(body.BodyError, match="no zero-bias reference"):
        body.judge("clkinv_8", COLD, data)


def test_an_arc_without_supply_current_fails():
    with pytest.raises(body.BodyError, match="no supply current"):
        body.judge("clkinv_8", COLD, figures(supply=0.0))


# runs and records

def test_middle_point_is_the_lower_of_two_middles_and_fails_on_an_empty_index():
    assert body.middle_point([1, 2, 3], [10, 20, 30, 40]) == (2, 20)
    assert body.middle_point([1, 2, 3, 4, 5], [10]) == (3, 10)
    with pytest.raises(body.BodyError):
        body.middle_point([], [1])


def test_zero_bias_keeps_supply_and_temperature():
    zero = body.zero_bias(COLD)
    assert (zero.vdd, zero.temp, zero.vpb, zero.vnb) == (COLD.vdd, COLD.temp, COLD.vdd, 0.0)
    assert body.rails(COLD) == {"VPB": 0.45, "VNB": 0.1}
    assert body.rails(COLD, zero=True) == {"VPB": 0.55, "VNB": 0.0}


def test_a_run_off_its_bias_fails_and_one_on_it_passes():
    body.check_bias({"VPB": 0.55, "VNB": 0.0}, body.rails(COLD, zero=True), "here")
    body.check_bias({"VPB": 0.55 + 0.9e-6, "VNB": 0.0}, body.rails(COLD, zero=True), "here")
    with pytest.raises(body.BodyError, match="ran at VPB 0.45 V and VNB 0.1 V, not VPB 0.55 V and VNB 0 V"):
        body.check_bias({"VPB": 0.45, "VNB": 0.1}, body.rails(COLD, zero=True), "here")
    with pytest.raises(body.BodyError, match="no VNB voltage"):
        body.check_bias({"VPB": 0.55}, body.rails(COLD, zero=True), "here")


class FakeSession:
    def __init__(self, pin, edge):
        self.pin, self.edge, self.timing_type = pin, edge, "combinational"


def _run(corner, zero, peak=1e-10):
    volts = body.rails(corner, zero)
    point = {"out_edge": "fall", "body": {"vpb_peak_a": peak, "vnb_peak_a": -peak / 2, "supply_a": 1e-9,
                                          "vpb_peak_s": 1e-6, "vnb_peak_s": 1e-6,
                                          "vpb_v": volts["VPB"], "vnb_v": volts["VNB"]}}
    return [(FakeSession("A", "rise"), {((), 1e-6, 1e-13): point, "deck_loads": 1})]


def _states(corner, zero):
    volts = body.rails(corner, zero)
    return [{"when": when, "power_w": 0.0, "currents_a": {"VPWR": 0, "VGND": 0, "VPB": 1e-15, "VNB": 2e-15},
             "bias_v": dict(volts)} for when in ("!A", "A")]


def test_assemble_keeps_both_biases_and_fails_when_the_reference_ran_at_the_bias():
    data = body.assemble(COLD, _states(COLD, False), _run(COLD, False), _states(COLD, True), _run(COLD, True))
    assert data["zero_bias_v"] == {"VPB": 0.55, "VNB": 0.0}
    assert data["switching"][0]["bias_a"]["VNB"] == -0.5e-10
    assert body.judge("clkinv_8", COLD, data) == []
    with pytest.raises(body.BodyError, match="zero-bias reference, A rise combinational: ran at VPB 0.45 V"):
        body.assemble(COLD, _states(COLD, False), _run(COLD, False), _states(COLD, True), _run(COLD, False))
    with pytest.raises(body.BodyError, match="zero-bias reference, state !A: ran at VPB 0.45 V"):
        body.assemble(COLD, _states(COLD, False), _run(COLD, False), _states(COLD, False), _run(COLD, True))
    with pytest.raises(body.BodyError, match="needs its zero-bias runs"):
        body.assemble(COLD, _states(COLD, False), _run(COLD, False))


def test_an_unbiased_corner_has_no_zero_bias_runs():
    data = body.assemble(TT, _states(TT, False), _run(TT, False))
    assert data["zero_bias_v"] is None and data["static"][0]["zero_a"] is None
    assert body.judge("clkinv_8", TT, data) == []


def test_a_run_without_body_figures_fails():
    runs = _run(COLD, False)
    del runs[0][1][((), 1e-6, 1e-13)]["body"]
    with pytest.raises(body.BodyError, match="no body figures"):
        body.assemble(COLD, _states(COLD, False), runs, _states(COLD, True), _run(COLD, True))


# the report

def test_report_rows_take_the_largest_magnitude_in_either_order():
    small, large = figures(static=(1e-15, 1e-15)), figures(static=(-7e-15, 2e-15), zero_static=(-9e-15, 4e-15))
    for cells in ([("sky130_fd_sc_hd__buf_1", small), ("sky130_fd_sc_hd__clkinv_8", large)],
                  [("sky130_fd_sc_hd__clkinv_8", large), ("sky130_fd_sc_hd__buf_1", small)]):
        rows = bodycurrent.corner_rows(COLD, cells)
        print(rows[0])
        assert rows[0].startswith("| coldstart | VPB | -7e-15 | -9e-15 | clkinv_8, !A |")


def test_margin_names_the_closest_figure_to_its_limit():
    factor, where = bodycurrent.margin([("sky130_fd_sc_hd__clkinv_8", figures(static=(20e-15, 1e-15),
                                                                               supply=1e-6))])
    assert factor == pytest.approx(2.0) and where == "clkinv_8 VPB static against zero bias"


def test_a_record_without_body_currents_or_garbled_fails(tmp_path):
    record = json.loads((ROOT / "tests/cases/records/coldstart/sky130_fd_sc_hd__buf_1.json").read_text())
    path = tmp_path / "buf_1.json"
    path.write_text(json.dumps(record))
    with pytest.raises(bodycurrent.BodyCurrentError, match="no body currents"):
        bodycurrent.read_record(path)
    path.write_text(json.dumps(record | {"body_current": figures()}))
    assert bodycurrent.read_record(path)[0] == "sky130_fd_sc_hd__buf_1"
    path.write_text(json.dumps(record | {"body_current": figures()})[:-40])
    with pytest.raises(bodycurrent.BodyCurrentError):
        bodycurrent.read_record(path)


# the planted fault

def test_the_reference_taken_at_the_bias_fails_the_zero_bias_run(tmp_path, extracted):
    """A copy with the fault runs one zero-bias session and must stop on its bias check."""
    patch = ROOT / "tests" / "faults" / "zero_bias_at_bias.patch"
    script = ("import sys; from warmvt.cells import arc, body, nominal\n"
              "from warmvt import corners\n"
              "session = nominal.sessions('clkinv_8', 'coldstart', {'slowest_s': 2e-3}, [(1e-6, 5e-14)], "
              "body='zero')[0]\n"
              "points = arc.run_session(session)\n"
              "corner = corners.by_name('coldstart')\n"
              "body.peaks([(session, points)], corner, True, 'coldstart, zero-bias reference')\n")
    for patched in (False, True):
        copy_root = tmp_path / ("patched" if patched else "clean")
        shutil.copytree(ROOT / "warmvt", copy_root / "warmvt", ignore=shutil.ignore_patterns("__pycache__"))
        shutil.copytree(ROOT / "signoff", copy_root / "signoff")
        shutil.copytree(extracted, copy_root / "build" / "extracted")
        if patched:
            subprocess.run(["patch", "-p1", "--forward", "-i", str(patch)], cwd=copy_root, check=True,
                           capture_output=True)
        done = subprocess.run([sys.executable, "-c", script], cwd=copy_root, capture_output=True, text=True,
                              env=dict(os.environ, PYTHONPATH=str(copy_root),
                                       WARMVT_CACHE=str(tmp_path / "cache")))
        print(f"{'patched' if patched else 'clean'}: exit {done.returncode}\n{done.stderr[-600:]}")
        if patched:
            assert done.returncode != 0 and "ran at VPB 0.45 V and VNB 0.1 V, not VPB 0.55 V and VNB 0 V" in done.stderr
        else:
            assert done.returncode == 0


# the switching figures against a second simulation and a hand calculation

def test_switching_peaks_and_supply_current_against_a_deck_of_their_own(tmp_path, extracted):
    """clkinv_8 at coldstart: peaks against ngspice's own .meas, and the supply charge against C vdd."""
    from warmvt.cells import arc, nominal
    from warmvt.spice import deck
    from warmvt.spice.ngspice import instance

    slew, load = 1e-6, 5e-14
    found = {}
    for session in nominal.sessions("clkinv_8", "coldstart", {"slowest_s": 2.5e-3}, [(slew, load)], body="bias"):
        point = arc.run_session(session)[((), slew, load)]
        found[session.edge] = point["body"] | {"out_edge": point["out_edge"]}
    print(found)

    # a second run of the falling input, measured by ngspice itself
    lv = arc.levels(COLD)
    ramp = lv.ramp(slew)
    start = ramp / 10
    text = arc.deck_text("clkinv_8", COLD, "A", (), tmp_path).replace(
        "vin a 0 pwl(0 0 1n 0 2n 0.55) ac 1", f"vin a 0 pwl(0 0.55 {start:.9g} 0.55 {start + ramp:.9g} 0) ac 1")
    text = text.replace("cload y 0 1f", f"cload y 0 {load:.9g}")
    assert f"pwl(0 0.55 {start:.9g}" in text and f"cload y 0 {load:.9g}" in text
    stop = start + found["fall"]["window_s"]
    spice = instance()
    spice.load(text)
    spice.command(f"tran {ramp / 2000:.6g} {stop:.9g} 0 {ramp / 2000:.6g}")
    time_axis = spice.vector("time")
    for pin in ("vpb", "vnb"):
        current = spice.vector(f"v{pin}#branch")
        peak = current[abs(current).argmax()]
        print(f"{pin}: session {found['fall'][f'{pin}_peak_a']:.4g} A, own deck {peak:.4g} A")
        assert found["fall"][f"{pin}_peak_a"] == pytest.approx(peak, rel=0.05)
    assert abs(found["fall"]["vpb_peak_a"]) > 1.5 * abs(found["fall"]["vnb_peak_a"])
    spice.command("remcirc")

    # a rising output takes at least the load's charge from VPWR, and not much more
    rising = found["fall"]
    assert rising["out_edge"] == "rise"
    charge = rising["supply_a"] * rising["window_s"]
    ratio = charge / (load * arc.SETTLE * COLD.vdd)
    print(f"supply charge {charge:.4g} C against the load's {load * arc.SETTLE * COLD.vdd:.4g} C: {ratio:.3f}")
    assert 1.0 < ratio < 1.5
    assert time_axis[-1] >= stop * (1 - 1e-9)


def test_peak_share_leaves_out_disable_arcs():
    data = figures(peak=(4e-10, 2e-10), supply=1e-9)
    disable = dict(data["switching"][0], timing_type="three_state_disable",
                   bias_a={"VPB": 1e-9, "VNB": 1e-9, "supply_a": 1e-12})
    data["switching"].append(disable)
    assert bodycurrent.peak_share([("sky130_fd_sc_hd__ebufn_4", data)], "bias_a") == pytest.approx(0.4)

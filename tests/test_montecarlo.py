"""Monte Carlo: windows and tries, missing samples, the repeated first point, and seeded samples"""

import json
import math
from pathlib import Path

import numpy as np
import pytest

from warmvt import corners, runner
from warmvt.cells import arc, montecarlo
from warmvt.device import mismatch
from warmvt.spice import cache, measure

RECORDS = Path(__file__).parent / "cases" / "records"
TT = "tt_025C_1v80"
NEARVT = "nearvt"


# a stand-in for ngspice: a falling input ramp and a rising output through given 50 % and 80 % times

class Edge:
    """A transient whose output rises through 20, 50, 80 and 100 % at given times.

    The run ends where ngspice's stop would end it, once the output passes the stop
    level after the ramp, or at tstop.
    """

    def __init__(self, vdd, start, ramp, t50, t80):
        self.vdd, self.start, self.ramp = vdd, start, ramp
        step = t80 - t50
        self.corners = [(0.0, 0.0), (t50 - step, 0.2 * vdd), (t50, 0.5 * vdd), (t80, 0.8 * vdd),
                        (t80 + 2 * step / 3, vdd), (1.0, vdd)]
        self.stop_level = None
        self.tstop = None
        self.runs = 0

    def command(self, text):
        words = text.split()
        if words[:2] == ["stop", "when"]:
            self.stop_level = float(words[4])
        elif words[:1] == ["tran"]:
            self.tstop = float(words[2])
            self.runs += 1
        return []

    def measure(self, label, params, compute):
        return compute()

    def vector(self, name):
        times, volts = zip(*self.corners)
        axis = np.linspace(0.0, self.tstop, 40001)
        out = np.interp(axis, times, volts)
        after = np.flatnonzero((out > self.stop_level) & (axis > self.start + self.ramp))
        end = after[0] + 1 if after.size else axis.size
        axis, out = axis[:end], out[:end]
        if name == "time":
            return axis
        if name == "z":
            return out
        return np.interp(axis, [0.0, self.start, self.start + self.ramp, 1.0], [self.vdd, self.vdd, 0.0, 0.0])


SLEW = 1e-6
NOMINAL_STOP = 3e-6            # nominal time from the ramp's start to the 80 % point
ESTIMATE = 0.2


def attempt_on(edge, corner, lv):
    def attempt(span):
        return arc.transient(edge, corner, lv, ("a", "z"), "fall", "rise", SLEW, 1e-15, 1e-7, span, (0.0, 0.0),
                             energy=False, source="va", stop=montecarlo.stop_share(lv))
    return attempt


def sample(corner, lv, t50_share, t80_share, last=None):
    """A sample's edge with its 50 % and 80 % times at shares of a try's end after the ramp's start.

    last defaults to the end of the last spread try.
    """
    ramp = lv.ramp(SLEW)
    start = ramp / 10
    last = last or NOMINAL_STOP * math.exp(montecarlo.TAIL * ESTIMATE)
    return Edge(corner.vdd, start, ramp, start + t50_share * last, start + t80_share * last)


@pytest.mark.parametrize("share, tries", [(0.99, montecarlo.WINDOW_TRIES), (1.01, montecarlo.WINDOW_TRIES + 1)])
def test_window_covers_the_estimated_spread_and_no_more(share, tries):
    corner = corners.by_name(NEARVT)
    lv = arc.levels(corner)
    ramp = lv.ramp(SLEW)

    # the sample's 80 % point lies at exp(5 s share) times the nominal one
    t80_share = math.exp(montecarlo.TAIL * ESTIMATE * (share - 1))
    edge = sample(corner, lv, 0.5 * t80_share, t80_share)
    spans = montecarlo.windows(NOMINAL_STOP, ESTIMATE, ramp)
    point, errors = montecarlo.run_tries(attempt_on(edge, corner, lv), spans)
    print(f"80 % point at {share} of the covered spread: {len(errors)} tries failed, "
          f"{'found' if point else 'no figure'}; last: {errors[-1] if errors else '-'}")
    assert point is not None
    assert len(errors) == tries - 1


@pytest.mark.parametrize("share, found", [(0.99, True), (1.01, False)])
def test_a_sample_past_the_last_extra_try_fails(share, found):
    corner = corners.by_name(NEARVT)
    lv = arc.levels(corner)
    ramp = lv.ramp(SLEW)
    spans = montecarlo.windows(NOMINAL_STOP, ESTIMATE, ramp)
    edge = sample(corner, lv, 0.5 * share, share, last=ramp + spans[-1])
    point, errors = montecarlo.run_tries(attempt_on(edge, corner, lv), spans)
    print(f"80 % point at {share} of the last try's end: {len(errors)} tries failed, "
          f"{'found' if point else 'no figure'}; last: {errors[-1] if errors else '-'}")
    assert (point is not None) is found
    assert len(errors) == len(spans) - found


def test_window_is_sized_on_the_stop_not_the_50_percent_point():
    corner = corners.by_name(NEARVT)
    lv = arc.levels(corner)
    ramp = lv.ramp(SLEW)
    spans = montecarlo.windows(NOMINAL_STOP, ESTIMATE, ramp)
    edge = sample(corner, lv, 0.9, 1.05, last=ramp + spans[-1])
    point, errors = montecarlo.run_tries(attempt_on(edge, corner, lv), spans)
    print(f"50 % inside the last window, 80 % past it: {errors[-1]}")
    assert point is None and len(errors) == montecarlo.WINDOW_TRIES + montecarlo.EXTRA_TRIES


def test_windows_grow_to_the_tail_then_double():
    spans = montecarlo.windows(2e-6, 0.3, 1e-6, tries=3, extra=2)
    ends = [span + 1e-6 for span in spans]
    print(f"ends of the tries: {ends}")
    spread = [2e-6 * math.exp(5 * 0.3 * count / 3) for count in (1, 2, 3)]
    last = spread[-1] - 1e-6
    assert ends == pytest.approx(spread + [1e-6 + 2 * last, 1e-6 + 4 * last], rel=1e-12)

    # stop at the ramp's end: the first two spread tries sit on the floor of ramp / 100
    spans = montecarlo.windows(1e-6, 0.002, 1e-6)
    print(f"spans on the floor: {spans}")
    assert len(spans) == montecarlo.WINDOW_TRIES + montecarlo.EXTRA_TRIES == 5
    third = 1e-6 * (math.exp(0.01) - 1)
    assert spans == pytest.approx([1e-8, 1e-8, third, 2 * third, 4 * third], rel=1e-12)
    assert montecarlo.windows(1e-6, 0.0, 1e-6) == pytest.approx([1e-8, 1e-8, 1e-8, 2e-8, 4e-8], rel=1e-12)

    for bad in ((0.0, 0.3, 1e-6), (2e-6, -0.1, 1e-6), (2e-6, 0.3, 0.0), (2e-6, 0.3, 1e-6, 3, -1)):
        with pytest.raises(montecarlo.MonteCarloError):
            montecarlo.windows(*bad)


def test_a_try_that_fails_before_the_last_is_no_failure():
    calls = []

    def attempt(span):
        calls.append(span)
        if len(calls) < 3:
            raise measure.MeasureError(f"no rise through 0.4 V before {span}")
        return "figures"

    found, errors = montecarlo.run_tries(attempt, [1.0, 2.0, 3.0])
    print(f"found {found!r} after {errors}")
    assert found == "figures" and len(errors) == 2


@pytest.mark.parametrize("needed, tries", [(1.29, 1), (1.31, 4), (1.61, 5), (2.19, 5), (2.21, None)])
def test_run_tries_past_the_spread_tries(needed, tries):
    spans = montecarlo.windows(1.3, 0.0, 1.0)
    print(f"spans {spans}, a run needs {needed}")
    assert spans == pytest.approx([0.3, 0.3, 0.3, 0.6, 1.2])

    def attempt(span):
        if 1.0 + span < needed:
            raise arc.CharacterisationError(f"output stayed short of 0.4 V in a window of {1.0 + span:.4g} s")
        return "figures"

    found, errors = montecarlo.run_tries(attempt, spans)
    print(f"found {found!r} after {len(errors)} failed tries")
    if tries is None:
        assert found is None and len(errors) == len(spans)
    else:
        assert found == "figures" and len(errors) == tries - 1


def _target(case=None):
    case = case or montecarlo.Case("A", "combinational", "rise", (), "fall", 0, 0, 1e-9, 1e-15)
    return montecarlo.Target(case, 1e-9, 2e-9, 3e-9, 1e-9, 0.1, 0.12, (("x0", 0.05, 0.025, 0.06, 0.03),))


def _run(delay, tries=1):
    return {"delay": delay, "transition": None if delay is None else 2 * delay, "tries": tries,
            "errors": ["window too short"] * (tries - (delay is not None))}


def test_a_missing_sample_fails_the_point_and_a_late_one_does_not():
    target = _target()
    runs = [(seed, _run(1e-9 * (1 + 0.1 * seed), tries=1 + (seed == 2))) for seed in range(1, 6)]
    entry = montecarlo.point_entry(target, 1.0e-9, runs)
    print(f"tries {entry['tries']}: log-sigma {entry['delay']['log_sigma']:.4f}")
    assert "failed" not in entry and entry["delay"]["count"] == 5

    runs[3] = (4, _run(None, tries=montecarlo.WINDOW_TRIES + montecarlo.EXTRA_TRIES))
    entry = montecarlo.point_entry(target, 1.0e-9, runs)
    print(f"with sample 4 missing: {entry['failed']}")
    assert entry["failed"]["seeds"] == [4]
    assert len(entry["windows_s"]) == montecarlo.WINDOW_TRIES + montecarlo.EXTRA_TRIES
    assert "delay" not in entry and "transition" not in entry
    assert montecarlo.failure_key(entry, "sky130_fd_sc_hd__clkinv_8", TT) == \
        "own:montecarlo:sky130_fd_sc_hd__clkinv_8/tt_025C_1v80/A/combinational/fall/0-0"


@pytest.mark.parametrize("repeat, passes", [(1.5e-9, True), (1.5e-9 * (1 + 1e-15), False)])
def test_the_first_point_repeated_must_give_the_same_delay(monkeypatch, repeat, passes):
    figures = iter([1.5e-9, 2.5e-9, repeat])

    class Job:
        loads = 1

        def __init__(self, text, seed, code=()):
            pass

        def close(self):
            pass

    monkeypatch.setattr(montecarlo, "deck_text", lambda *args: "")
    monkeypatch.setattr(montecarlo.mismatch, "SeededJob", Job)
    monkeypatch.setattr(montecarlo, "run_case", lambda *args: arc.Point(next(figures), 1e-9, None, None, 1e-12, 1))
    targets = [_target(), _target(montecarlo.Case("A", "combinational", "fall", (), "rise", 0, 0, 1e-9, 1e-15))]
    task = ("clkinv_8", TT, 7, targets)
    if passes:
        found = montecarlo.sample_session(task)
        print(f"sample 7: {[result['delay'] for result in found['results']]}")
        assert len(found["results"]) == 2
    else:
        with pytest.raises(montecarlo.MonteCarloError, match="repeated at the end") as raised:
            montecarlo.sample_session(task)
        print(raised.value)


@pytest.mark.parametrize("count, expected", [(1, [0]), (2, [0, 1]), (3, [0, 1, 2]), (23, [0, 11, 22])])
def test_ocv_indices(count, expected):
    assert montecarlo.ocv_indices(count) == expected


# seeded samples in ngspice

@pytest.fixture(scope="module")
def sigma_table(extracted, tmp_path_factory):
    path = tmp_path_factory.mktemp("sigmas") / "sigmas.json"
    mismatch.run(cells=("clkinv_8",), out=path, count=20)
    return mismatch.load(path)


def test_samples_repeat_with_their_seed_and_differ_with_another(extracted, sigma_table, tmp_path, monkeypatch):
    record = json.loads((RECORDS / TT / "sky130_fd_sc_hd__clkinv_8.json").read_text())
    # the middle point and the first, so that each sample moves slew and load before it repeats
    middle = (len(record["index"]["slew_s"]) // 2, len(record["index"]["load_f"]) // 2)
    chosen = [case for case in montecarlo.cases(record) if case.edge == "rise" and (case.i, case.j) in
              (middle, (0, 0))]
    assert len(chosen) == 2
    targets = sorted(montecarlo.nominal_session(("clkinv_8", TT, record, chosen, sigma_table)),
                     key=lambda target: (target.case.i, target.case.j), reverse=True)
    target = targets[0]
    print(f"clkinv_8 A rise at the middle point: stop {target.stop:.4g} s, estimate {target.estimate:.4f}, "
          f"{len(target.moves)} device moves")
    assert len(target.moves) == 20 and target.estimate > 0

    # each sample in a cache of its own, so that every one loads its deck afresh
    found = []
    for number, seed in enumerate((11, 11, 12)):
        monkeypatch.setattr(cache, "CACHE", tmp_path / f"cache{number}")
        result = montecarlo.sample_session(("clkinv_8", TT, seed, targets))
        assert result["loads"] == 1
        found.append(result["results"][0])
    first, again, other = found
    print(f"seed 11: {first['delay']!r} s twice as {again['delay']!r} s; seed 12: {other['delay']!r} s; "
          f"nominal {target.table_delay!r} s")
    assert first["delay"] == again["delay"] and first["transition"] == again["transition"]
    assert other["delay"] != first["delay"]
    assert first["delay"] != target.table_delay


# one device's move against its transconductance

HAND_SLEW = 50e-9
HAND_LOAD = 1e-12              # F; the load dominates the charge the nfets remove
HAND_MOVE = 0.01               # V on one nfet's delvto
HAND_LEVELS = 11               # output levels from vdd/2 to vdd
HAND_BAND = (0.8, 1.25)        # measured over hand; a factor of 2 lies outside


def test_one_device_move_against_its_transconductance(extracted):
    """clkinv_8 falling at coldstart, fast input into a large load, one nfet moved.

    Eight nfets in parallel discharge the load, all with the gate at vdd. Moving one
    device's threshold by d scales its current by about 1 - d gm / id, so the time to
    discharge the load from vdd to vdd/2 moves in ln by d gm_i / sum(id), averaged over
    the output's swing with the weight of the time spent at each level, 1 / sum(id).
    gm and id are read at op points that hold the output at levels across that swing.
    """
    corner = corners.by_name("coldstart")
    lv = arc.levels(corner)
    case = montecarlo.Case("A", "combinational", "rise", (), "fall", 0, 0, HAND_SLEW, HAND_LOAD)
    instances = mismatch.netlist_instances(montecarlo.deck.netlist("clkinv_8"), "clkinv_8")
    nfets = [(name, device) for name, device in instances if device.model.startswith("nfet")]
    moved_name, moved_device = nfets[0]
    job = montecarlo.LiveJob(montecarlo.deck_text("clkinv_8", corner, runner.folder(), "nominal", False),
                             code=montecarlo.CODE)
    try:
        # op points: input at vdd, output held across its swing
        job.command(f"alter @va[pwl] = [ 0 {corner.vdd:.9g} 1 {corner.vdd:.9g} ]")
        job.command("alter @vholdgain[pwl] = [ 0 1 1 1 ]")
        levels = np.linspace(0.5, 1.0, HAND_LEVELS) * corner.vdd
        shares, weights = [], []
        for level in levels:
            job.command(f"alter vholdlevel dc = {level:.9g}")
            job.command("op")
            read = {name: {key: mismatch.parameter(job, mismatch.inner(f"xdut.{name}", device.model), key)
                           for key in ("gm", "id")} for name, device in nfets}
            job.command("destroy all")
            total = sum(abs(values["id"]) for values in read.values())
            shares.append(read[moved_name]["gm"] / total)
            weights.append(1 / total)
        hand = HAND_MOVE * float(np.trapezoid(np.array(shares) * weights, levels) / np.trapezoid(weights, levels))
        job.command("alter @vholdgain[pwl] = [ 0 0 1 0 ]")

        # the same move in the transient
        point = montecarlo.run_case(job, corner, lv, "clkinv_8", case, 1e-7, 1e-3)
        moves = montecarlo.device_moves(job, corner, lv, "clkinv_8", case, 1e-7, 1e-3, point,
                                        [(moved_name, moved_device, HAND_MOVE)])
    finally:
        job.close()
    ramp = lv.ramp(HAND_SLEW)
    measured = moves[0][1] * (point.delay + ramp / 2) / point.delay
    ratio = measured / hand
    print(f"{len(nfets)} nfets, {moved_name} moved by {HAND_MOVE * 1e3:g} mV: gm over sum id "
          f"{min(shares):.4g} to {max(shares):.4g} /V over the swing; ln delay moves {measured:.5f}, by hand "
          f"{hand:.5f}, ratio {ratio:.3f}")
    assert HAND_BAND[0] <= ratio <= HAND_BAND[1]
    assert not HAND_BAND[0] <= 2 * ratio <= HAND_BAND[1]
    assert not HAND_BAND[0] <= ratio / 2 <= HAND_BAND[1]

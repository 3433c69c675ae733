"""Sigma hand check tests"""

import json
import math
import shutil
from pathlib import Path

import pytest

from warmvt import corners as corner_table
from warmvt.cells import arc, extract, montecarlo
from warmvt.checks import handcheck
from warmvt.device import mismatch
from warmvt.spice import deck

RECORDS = Path(__file__).parent / "cases" / "records"
TT = "tt_025C_1v80"
NAND3 = "sky130_fd_sc_hd__nand3_2"


def test_band_against_the_chi_square_tables():
    # chi-square quantiles of 49 degrees of freedom at 0.5 % and 99.5 %: 27.249 and 78.231
    found = handcheck.band(50, 0.0)
    print(f"50 samples: {found.low:.4f} to {found.high:.4f}")
    assert found.sampling_low == pytest.approx(math.sqrt(27.249 / 49), rel=1e-4)
    assert found.sampling_high == pytest.approx(math.sqrt(78.231 / 49), rel=1e-4)
    widened = handcheck.band(50, 0.1)
    assert widened.low == pytest.approx(found.low / 1.1) and widened.high == pytest.approx(found.high * 1.1)


@pytest.mark.parametrize("side, share, passes", [("low", 1.0001, True), ("low", 0.9999, False),
                                                 ("high", 0.9999, True), ("high", 1.0001, False)])
def test_a_sigma_just_inside_and_just_outside_the_band(side, share, passes):
    found = handcheck.band(50, 0.05)
    estimate = 0.3
    sigma = (found.low if side == "low" else found.high) * share * estimate
    ratio, passed = handcheck.judge(sigma, estimate, found)
    print(f"{side} edge times {share}: ratio {ratio:.5f} in {found.low:.5f} to {found.high:.5f}: {passed}")
    assert passed == passes


@pytest.mark.parametrize("count, linearity", [(8, 0.0), (50, 0.6), (50, 1.2)])
def test_a_band_that_holds_a_factor_of_2_fails(count, linearity):
    with pytest.raises(handcheck.HandCheckError, match="does not exclude a factor of 2") as error:
        handcheck.band(count, linearity)
    print(f"{count} samples, linearisation error {linearity}: {error.value}")


def test_zero_sigma_fails_and_a_factor_of_2_fails():
    found = handcheck.band(50, 0.05)
    for sigma in (0.0, 0.6, 0.15):
        ratio, passed = handcheck.judge(sigma, 0.3, found)
        print(f"sigma {sigma} against 0.3: ratio {ratio:.3f}, {'pass' if passed else 'fail'}")
        assert not passed


@pytest.mark.parametrize("moves, says", [
    ([], "no device moves"),
    ([{"full": 0.1, "half": math.nan}], "gave no delay"),
    ([{"full": 0.0, "half": 0.0}], "do not move the delay")])
def test_moves_that_give_no_estimate_fail(moves, says):
    with pytest.raises(handcheck.HandCheckError, match=says):
        handcheck.estimate(moves)


def test_estimate_and_linearisation_error_by_hand():
    moves = [{"full": 0.3, "half": 0.16}, {"full": 0.4, "half": 0.19}]
    linear, linearity = handcheck.estimate(moves)
    # sqrt(0.09 + 0.16) = 0.5; straight-line parts 4 x 0.16 - 0.3 = 0.34 and 4 x 0.19 - 0.4 = 0.36,
    # sqrt(0.1156 + 0.1296) = 0.495177
    print(f"estimate {linear:.5f}, linearisation error {linearity:.5f}")
    assert linear == pytest.approx(0.5) and linearity == pytest.approx((0.5 - 0.495177) / 0.5, rel=1e-4)

    # a quadratic response: f(x) = x - x^2 at sigma 0.2 gives 0.16 and 0.09, a straight-line part of 0.2
    linear, linearity = handcheck.estimate([{"full": 0.16, "half": 0.09}])
    print(f"quadratic: estimate {linear:.5f}, linearisation error {linearity:.5f}")
    assert linear == pytest.approx(0.16) and linearity == pytest.approx(0.04 / 0.16)


@pytest.mark.parametrize("delays, says", [([1e-9, None, 2e-9], "no delay"), ([1e-9, -3e-9, 2e-9], "before"),
                                          ([1e-9, 2e-9], "give no sigma")])
def test_a_missing_or_early_sample_fails(delays, says):
    with pytest.raises(handcheck.HandCheckError, match=says):
        handcheck.log_sigma(delays, 2e-9)


def test_sensitivity_against_a_central_difference(tmp_path_factory, monkeypatch):
    extracted = tmp_path_factory.mktemp("extracted")
    extract.extract(["nand3_2"], folder=extracted, scratch=tmp_path_factory.mktemp("magic"))
    monkeypatch.setattr(deck, "EXTRACTED", extracted)
    sigmas = tmp_path_factory.mktemp("sigmas") / "sigmas.json"
    mismatch.run(cells=("nand3_2",), out=sigmas, count=20)
    record = json.loads((RECORDS / TT / f"{NAND3}.json").read_text())
    chosen = handcheck.point_cases(record)
    table = mismatch.load(sigmas)
    target = montecarlo.nominal_session(("nand3_2", TT, record, chosen, table))[0]

    # move the device with the largest one-sigma change both ways on a deck of its own
    name, full = max(((move[0], move[1]) for move in target.moves), key=lambda move: abs(move[1]))
    device = dict(mismatch.netlist_instances(deck.netlist("nand3_2"), "nand3_2"))[name]
    sigma = mismatch.lookup(table, device.model, device.w, device.l, TT)["sigma"]
    corner = corner_table.by_name(TT)
    lv = arc.levels(corner)
    ramp = lv.ramp(target.case.slew)
    job = montecarlo.LiveJob(montecarlo.deck_text("nand3_2", corner, tmp_path_factory.mktemp("run"), "nominal",
                                                  False), code=montecarlo.CODE)
    try:
        path = mismatch.inner(f"xdut.{name}", device.model)
        logs = []
        for move in (sigma, -sigma):
            mismatch.move_delvto(job, path, move)
            point = montecarlo.run_case(job, corner, lv, "nand3_2", target.case, target.scale,
                                        arc.WINDOW_FACTOR * record["slowest_s"])
            mismatch.move_delvto(job, path, -move)
            logs.append(math.log(point.delay + ramp / 2))
    finally:
        job.close()
    central = (logs[0] - logs[1]) / 2
    print(f"{name} ({device.model}, sigma {1000 * sigma:.2f} mV): one-sided {full:.5f}, central {central:.5f}")
    assert full == pytest.approx(central, rel=0.2)


class _Spice:
    """Records commands; its first measure finds a run ended at its first point."""

    def __init__(self, empty_runs):
        self.commands = []
        self.empty_runs = empty_runs

    def command(self, text):
        self.commands.append(text)

    def measure(self, label, params, compute):
        if self.empty_runs:
            self.empty_runs -= 1
            raise arc.EmptyRunError("the transient ended at its first point, 0 s")
        return {"delay": 1e-9, "transition": 1e-9}


@pytest.mark.parametrize("empty_runs, passes", [(0, True), (1, True), (2, False)])
def test_a_transient_ended_at_its_first_point_is_sent_once_more(empty_runs, passes):
    spice = _Spice(empty_runs)
    run = lambda: arc._stopped_run(spice, "y", "fall", 0.07, 1e-6, 2e-6, 1e-12, 1, "timing", {}, None, "the delay")
    if passes:
        figures = run()[0]
        print(f"{empty_runs} empty runs: {[command for command in spice.commands if command.startswith('tran')]}")
        assert figures["delay"] == 1e-9
        assert sum(command.startswith("tran") for command in spice.commands) == 1 + empty_runs
    else:
        with pytest.raises(arc.EmptyRunError):
            run()


@pytest.mark.parametrize("words, says", [(["--corners", "nokit"], "no library of that corner"),
                                         (["--samples", "2"], "at least 3 samples"),
                                         (["--samples", "8"], "does not exclude a factor of 2"),
                                         (["--corners", "subvt"], "is missing; characterise nand3_2")])
def test_bad_input_fails_before_any_run(tmp_path, monkeypatch, capsys, words, says):
    shutil.copytree(Path(__file__).resolve().parents[1] / "signoff", tmp_path / "signoff")
    libraries = tmp_path / "build" / "lib" / "ci"
    libraries.mkdir(parents=True)
    for corner in corner_table.load():
        (libraries / f"{corner.name}.lib").write_text("/* a library */\n")
    shutil.copytree(Path(__file__).resolve().parents[1] / "tests" / "cases" / "records" / TT,
                    tmp_path / "build" / "char" / "ci" / TT)
    monkeypatch.chdir(tmp_path)
    monkeypatch.setattr(mismatch, "load", lambda path=None: [])
    status = handcheck.main(words)
    captured = capsys.readouterr()
    print(captured.err.strip(), "|", captured.out.strip())
    assert status == 1 and says in captured.err and "nothing was simulated" in captured.out

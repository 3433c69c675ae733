"""Seed rerun tests"""

import math

import numpy as np
import pytest

from warmvt.checks import seedrerun

POINTS = 9
SAMPLES = 50


def _runs(sigma_ratio, seed=3, shared=0.0):
    """Two runs of log figures, samples by points, whose sigmas differ by sigma_ratio.

    shared is the part of each sample's spread that all its points share.
    """
    generator = np.random.default_rng(seed)
    spreads = np.linspace(0.1, 0.5, POINTS)

    def run():
        common = generator.standard_normal((SAMPLES, 1))
        own = generator.standard_normal((SAMPLES, POINTS))
        return spreads * (math.sqrt(shared) * common + math.sqrt(1 - shared) * own)
    return run(), sigma_ratio * run()


def test_ratio_is_the_geometric_mean_of_the_point_ratios():
    first = np.array([[0.0, 0.0], [1.0, 2.0], [2.0, 4.0]])
    second = np.array([[0.0, 0.0], [2.0, 2.0], [4.0, 4.0]])
    # sigmas 1 and 2 against 2 and 2: point ratios 2 and 1, geometric mean sqrt(2)
    found = seedrerun.ratio(first, second)
    print(f"ratio {found:.6f} against {math.sqrt(2):.6f}")
    assert found == pytest.approx(math.sqrt(2), rel=1e-12)
    assert seedrerun.ratio(second, first) == pytest.approx(1 / math.sqrt(2), rel=1e-12)


def test_a_known_ratio_lies_in_its_interval():
    first, second = _runs(1.3)
    found = seedrerun.ratio(first, second)
    low, high = seedrerun.interval(first, second)
    print(f"sigma ratio 1.3: statistic {found:.4f}, interval {low:.4f} to {high:.4f}")
    assert low < 1.3 < high and not low <= 1 <= high


@pytest.mark.parametrize("edge, share, holds", [("low", 0.999, True), ("low", 1.001, False),
                                                ("high", 1.001, True), ("high", 0.999, False)])
def test_one_just_inside_and_just_outside_the_interval(edge, share, holds):
    first, second = _runs(1.0)
    low, high = seedrerun.interval(first, second)

    # scaling the rerun scales every resample's ratio, so the bound lands where it is put
    bound = low if edge == "low" else high
    scaled = second * (share / bound)
    moved = seedrerun.interval(first, scaled)
    print(f"{edge} bound moved to {share}: interval {moved[0]:.5f} to {moved[1]:.5f}")
    assert (moved[0] <= 1 <= moved[1]) == holds


def test_resampling_draws_whole_samples():
    # every point of a sample shares most of its spread, so drawing points alone would
    # narrow the interval several times over
    first, second = _runs(1.0, shared=0.95)
    low, high = seedrerun.interval(first, second)
    generator = np.random.default_rng(seedrerun.BOOTSTRAP_SEED)
    alone = []
    for _ in range(seedrerun.RESAMPLES):
        columns_first = np.column_stack([column[generator.integers(0, SAMPLES, SAMPLES)] for column in first.T])
        columns_second = np.column_stack([column[generator.integers(0, SAMPLES, SAMPLES)] for column in second.T])
        alone.append(seedrerun.ratio(columns_first, columns_second))
    narrow = np.percentile(alone, [0.5, 99.5])
    print(f"whole samples: {low:.4f} to {high:.4f}; points alone: {narrow[0]:.4f} to {narrow[1]:.4f}")
    assert math.log(high / low) > 2 * math.log(narrow[1] / narrow[0])


def test_the_interval_is_repeatable():
    first, second = _runs(1.1)
    assert seedrerun.interval(first, second) == seedrerun.interval(first, second)


@pytest.mark.parametrize("first, second, says", [
    (np.ones((2, 3)), np.ones((2, 3)), "fewer than 3"),
    (np.zeros((5, 3)), np.zeros((5, 2)), "do not share"),
    (np.vstack([np.zeros(3)] * 5), np.arange(15.0).reshape(5, 3), "does not spread"),
    (np.arange(15.0), np.arange(15.0), "do not share")])
def test_a_broken_pair_of_runs_fails(first, second, says):
    with pytest.raises(seedrerun.SeedRerunError, match=says) as error:
        seedrerun.ratio(first, second)
    print(f"{says}: {error.value}")


def _record(seeds, delays_by_point, failed=()):
    points = []
    for index, delays in enumerate(delays_by_point):
        entry = {"pin": "A", "timing_type": "combinational", "out_edge": "rise", "i": index, "j": 0,
                 "ramp_s": 1e-9, "samples": {"delay_s": delays}}
        if index in failed:
            entry["failed"] = {"seeds": [seeds[0]]}
        else:
            entry["delay"] = {"log_sigma": 0.1}
        points.append(entry)
    return {"cell": "sky130_fd_sc_hd__nand3_2", "corner": "coldstart", "seeds": seeds, "points": points}


def test_compare_leaves_out_a_failed_point_and_a_missing_sample_fails():
    generator = np.random.default_rng(5)
    first = _record([1, 20], [list(1e-9 * np.exp(0.2 * generator.standard_normal(20))) for _ in range(3)],
                    failed=(1,))
    second = _record([1000001, 1000020], [list(1e-9 * np.exp(0.2 * generator.standard_normal(20)))
                                          for _ in range(3)])
    result = seedrerun.compare(first, second)
    print(f"ratio {result['ratio']:.4f}, interval {result['interval']}, {len(result['points'])} points, "
          f"{result['left_out']} left out")
    assert len(result["points"]) == 2 and result["left_out"] == 1

    second["points"][0]["samples"]["delay_s"][3] = None
    with pytest.raises(seedrerun.SeedRerunError, match="no delay"):
        seedrerun.compare(first, second)


def test_a_folder_without_monte_carlo_fails_before_any_run(tmp_path, monkeypatch, capsys):
    monkeypatch.chdir(tmp_path)
    status = seedrerun.main(["--out", "build/lib/ci"])
    captured = capsys.readouterr()
    print(captured.err.strip(), "|", captured.out.strip())
    assert status == 1 and "no Monte Carlo record" in captured.err and "nothing was simulated" in captured.out

"""Fitted delay distribution: quantiles, moments, shift, missing samples and the spread estimate"""

import math

import numpy as np
import pytest
from scipy.stats import lognorm

from warmvt.cells import distribution

SEED = 20261221


@pytest.mark.parametrize("mu, log_sigma", [(0.0, 0.5), (math.log(3e-7), 1.5), (math.log(2e-11), 0.02)])
def test_closed_forms_against_scipy(mu, log_sigma):
    found = distribution.from_parameters(mu, log_sigma)
    reference = lognorm(log_sigma, scale=math.exp(mu))
    mean, variance, skewness = (float(value) for value in reference.stats(moments="mvs"))
    print(f"mu {mu:.4g}, log-sigma {log_sigma}: early {found.early:.6g} ({reference.ppf(distribution.EARLY):.6g}), "
          f"late {found.late:.6g} ({reference.ppf(distribution.LATE):.6g}), std {found.std:.6g} "
          f"({math.sqrt(variance):.6g}), skewness {found.skewness:.6g} ({skewness:.6g})")
    assert found.early == pytest.approx(reference.ppf(distribution.EARLY), rel=1e-9)
    assert found.late == pytest.approx(reference.ppf(distribution.LATE), rel=1e-9)
    assert found.median == pytest.approx(reference.median(), rel=1e-12)
    assert found.mean == pytest.approx(mean, rel=1e-12)
    assert found.std == pytest.approx(math.sqrt(variance), rel=1e-9)
    assert found.skewness == pytest.approx(skewness, rel=1e-9)


def test_swapped_quantiles_or_variance_for_sigma_would_show():
    found = distribution.from_parameters(0.0, 0.5)
    reference = lognorm(0.5)
    print(f"early {found.early:.4f}, late {found.late:.4f}, std {found.std:.4f}, variance "
          f"{found.std ** 2:.4f}")
    assert found.early < found.median < found.late
    assert found.late != pytest.approx(reference.ppf(distribution.EARLY), rel=0.01)
    assert found.std ** 2 != pytest.approx(math.sqrt(reference.var()), rel=0.01)

    # by hand: sqrt((e^0.25 - 1) e^0.25) = sqrt(0.284025 x 1.284025) = 0.603901
    assert found.std == pytest.approx(0.603901, rel=1e-5)


def test_fit_of_a_synthetic_lognormal():
    mu, log_sigma = math.log(5e-7), 0.4
    draws = np.exp(np.random.default_rng(SEED).normal(mu, log_sigma, 200_000))
    found = distribution.fit(draws)
    known = distribution.from_parameters(mu, log_sigma)
    print(f"fitted mu {found.mu:.6g} against {mu:.6g}, log-sigma {found.log_sigma:.6g} against {log_sigma}, "
          f"late {found.late:.6g} against {known.late:.6g}")
    assert found.count == 200_000
    assert found.mu == pytest.approx(mu, abs=0.005)
    assert found.log_sigma == pytest.approx(log_sigma, rel=0.01)
    for name in ("early", "late", "median", "mean", "std", "skewness"):
        assert getattr(found, name) == pytest.approx(getattr(known, name), rel=0.05)


def test_delays_that_cross_zero_give_finite_statistics():
    # a 2 ns ramp: the time from its start to the output's 50 % point is lognormal, and the
    # delay, taken from the ramp's middle, is that time less 1 ns
    ramp, mu, log_sigma = 2e-9, math.log(1.1e-9), 0.6
    times = np.exp(np.random.default_rng(SEED).normal(mu, log_sigma, 100_000))
    delays = times - ramp / 2
    negative = float(np.mean(delays < 0))
    found = distribution.fit(delays, shift=ramp / 2)
    known = distribution.from_parameters(mu, log_sigma, shift=ramp / 2)
    print(f"{100 * negative:.1f} % of delays negative; early {found.early:.5g} against {known.early:.5g}, "
          f"late {found.late:.5g} against {known.late:.5g}, mean {found.mean:.5g} against {known.mean:.5g}")
    assert 0.2 < negative < 0.6
    assert all(math.isfinite(value) for value in found.as_dict().values())
    assert found.early < 0 < found.late
    assert found.early == pytest.approx(known.early, rel=0.02)
    assert found.late == pytest.approx(known.late, rel=0.02)
    assert found.mean == pytest.approx(known.mean, rel=0.02)
    assert found.std == pytest.approx(known.std, rel=0.02)
    with pytest.raises(distribution.DistributionError, match="not after the shift's origin"):
        distribution.fit(delays)


@pytest.mark.parametrize("samples, message", [
    ([1e-9, float("nan"), 2e-9, 3e-9], "sample 1 of 4 is missing"),
    ([1e-9, 2e-9, float("inf")], "sample 2 of 3 is missing"),
    ([1e-9, 2e-9], "fewer than 3"),
    ([[1e-9, 2e-9], [3e-9, 4e-9]], "one row"),
    ([1e-9, -2e-9, 3e-9], "sample 1 lies at"),
])
def test_missing_short_or_garbled_samples_fail(samples, message):
    with pytest.raises(distribution.DistributionError, match=message) as raised:
        distribution.fit(samples)
    print(raised.value)


def test_point_keeps_nominal_and_sample_mean():
    samples = [1e-9, 2e-9, 4e-9]
    found = distribution.point(1.5e-9, samples)
    print(found)
    assert found["nominal"] == 1.5e-9
    assert found["sample_mean"] == pytest.approx(7e-9 / 3, rel=1e-12)
    assert found["median"] == pytest.approx(2e-9, rel=1e-12)
    with pytest.raises(distribution.DistributionError, match="nominal"):
        distribution.point(float("nan"), samples)


@pytest.mark.parametrize("moves, half_moves, expected", [
    ([0.3, 0.4], [0.15, 0.2], 0.5),
    ([0.3, 0.4], [0.1, 0.15], 0.5 + (0.5 - 2 * math.sqrt(0.0325))),
    ([0.3, 0.4], [0.2, 0.25], 0.5 + (2 * math.sqrt(0.1025) - 0.5)),
    ([-0.3, 0.4], [-0.15, 0.2], 0.5),
])
def test_spread_estimate_by_hand(moves, half_moves, expected):
    found = distribution.estimate(moves, half_moves)
    print(f"moves {moves}, half moves {half_moves}: {found:.6f}, by hand {expected:.6f}")
    assert found == pytest.approx(expected, rel=1e-12)


@pytest.mark.parametrize("moves, half_moves", [([0.3], [0.1, 0.2]), ([], []), ([0.3, float("nan")], [0.1, 0.2])])
def test_spread_estimate_of_broken_moves_fails(moves, half_moves):
    with pytest.raises(distribution.DistributionError):
        distribution.estimate(moves, half_moves)

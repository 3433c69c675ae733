"""Fitted delay distribution"""

import math
from dataclasses import asdict, dataclass

import numpy as np
from scipy.stats import norm

# OpenSTA's default sta_pocv_quantile; its points are the 0.135 % and 99.865 % quantiles
QUANTILE = 3.0
EARLY = float(norm.cdf(-QUANTILE))
LATE = float(norm.cdf(QUANTILE))
LEAST_SAMPLES = 3


class DistributionError(ValueError):
    pass


@dataclass(frozen=True)
class Fitted:
    """A lognormal fitted to a figure plus a shift, with its quantiles and moments mapped back.

    mu and log_sigma describe ln(figure + shift). Every other field is in the figure's
    own unit, with the shift taken off again.
    """
    shift: float
    mu: float
    log_sigma: float
    early: float               # the 0.135 % quantile
    late: float                # the 99.865 % quantile
    median: float
    mean: float
    std: float
    skewness: float
    count: int

    def as_dict(self):
        return asdict(self)


def shifted(figures, shift):
    """ln(figure + shift) of every sample; a missing sample or one at or below -shift raises."""
    values = np.asarray(figures, dtype=float)
    if values.ndim != 1:
        raise DistributionError(f"samples must be one row, not of shape {values.shape}")
    if values.size < LEAST_SAMPLES:
        raise DistributionError(f"{values.size} samples, fewer than {LEAST_SAMPLES}")
    if not math.isfinite(shift) or shift < 0:
        raise DistributionError(f"shift {shift!r} is not a finite, non-negative time")
    missing = np.flatnonzero(~np.isfinite(values))
    if missing.size:
        raise DistributionError(f"sample {int(missing[0])} of {values.size} is missing, so no statistic is "
                                "taken from the set")
    moved = values + shift
    if np.any(moved <= 0):
        index = int(np.argmin(moved))
        raise DistributionError(f"sample {index} lies at {values[index]:.6g}, not after the shift's "
                                f"origin {-shift:.6g}")
    return np.log(moved)


def fit(figures, shift=0.0):
    """The lognormal of ln(figure + shift), its 0.135 % and 99.865 % points, mean, sigma and skewness.

    A delay is fitted with shift T/2, half the input ramp's 0 to 100 % time, so the
    fitted time runs from the start of the ramp to the output's 50 % point and stays
    positive where the delay itself crosses zero. A transition is fitted with no shift.
    """
    logs = shifted(figures, shift)
    mu = float(np.mean(logs))
    log_sigma = float(np.std(logs, ddof=1))
    return from_parameters(mu, log_sigma, shift, logs.size)


def from_parameters(mu, log_sigma, shift=0.0, count=0):
    """Quantiles and moments of exp(N(mu, log_sigma)) - shift, in closed form."""
    if not (math.isfinite(mu) and math.isfinite(log_sigma) and log_sigma >= 0):
        raise DistributionError(f"mu {mu!r} and log-sigma {log_sigma!r} give no distribution")
    spread = math.exp(log_sigma ** 2)
    return Fitted(
        shift=float(shift), mu=float(mu), log_sigma=float(log_sigma),
        early=math.exp(mu - QUANTILE * log_sigma) - shift,
        late=math.exp(mu + QUANTILE * log_sigma) - shift,
        median=math.exp(mu) - shift,
        mean=math.exp(mu + log_sigma ** 2 / 2) - shift,
        std=math.sqrt((spread - 1) * math.exp(2 * mu + log_sigma ** 2)),
        skewness=(spread + 2) * math.sqrt(spread - 1),
        count=int(count))


def point(nominal, figures, shift=0.0):
    """Nominal, sample mean and fitted distribution of one figure at one ocv point."""
    if not math.isfinite(nominal):
        raise DistributionError(f"nominal {nominal!r} is not a number")
    fitted = fit(figures, shift)
    return {"nominal": float(nominal), "sample_mean": float(np.mean(np.asarray(figures, dtype=float))),
            **fitted.as_dict()}


def estimate(moves, half_moves):
    """Log-sigma of a point from one-sigma device moves, widened by the linearisation error.

    moves holds, per device, the change of ln(delay + T/2) when that device's delvto
    moves by its own vth sigma, and half_moves the change for half that move. The root
    sum of squares of the full moves is widened by how far twice the half moves' root
    sum of squares lies from it.
    """
    full = np.asarray(moves, dtype=float)
    half = np.asarray(half_moves, dtype=float)
    if full.ndim != 1 or full.shape != half.shape or full.size == 0:
        raise DistributionError("moves and half moves must be equal rows, one a device")
    if not (np.all(np.isfinite(full)) and np.all(np.isfinite(half))):
        raise DistributionError("a device's move gave no delay")
    linear = float(np.sqrt(np.sum(full ** 2)))
    doubled = float(2 * np.sqrt(np.sum(half ** 2)))
    return linear + abs(linear - doubled)

"""Model playback comparison"""

import math
from dataclasses import dataclass

import numpy as np
from scipy.stats import norm

from .. import stats
from ..errors import StudyError

STATISTICS = ("mean", "std", "q025", "q975")
QUANTILES = {"q025": 0.025, "q975": 0.975}
ITEM_KEYS = ("name", "value", "target", "error", "bound", "status")


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float, np.floating, np.integer)):
        raise StudyError(f"{what} is not a number: {value!r}")
    if not math.isfinite(value):
        raise StudyError(f"{what} is not finite: {value!r}")
    return float(value)


def _correlation(value, what):
    value = _finite(value, what)
    if not -1.0 <= value <= 1.0:
        raise StudyError(f"{what} = {value!r} is outside [-1, 1]")
    return value


# bounds

@dataclass(frozen=True)
class Bounds:
    mean_sigma: float
    std_share: float
    quantile_sigma: float
    spearman: float


def bounds(record):
    """Bounds from the [playback] table of study.toml."""
    if not isinstance(record, dict):
        raise StudyError(f"playback bounds must be a table, not {type(record).__name__}")
    found = {}
    for key in Bounds.__dataclass_fields__:
        if key not in record:
            raise StudyError(f"playback bound {key} is missing")
        value = _finite(record[key], f"playback bound {key}")
        if value <= 0.0:
            raise StudyError(f"playback bound {key} must be above zero: {value!r}")
        found[key] = value
    return Bounds(**found)


# targets

@dataclass(frozen=True)
class GaussianTarget:
    mean: float
    sigma: float

    def __post_init__(self):
        _finite(self.mean, "Gaussian target mean")
        if _finite(self.sigma, "Gaussian target sigma") <= 0.0:
            raise StudyError(f"Gaussian target sigma must be above zero: {self.sigma!r}")

    def quantile(self, p):
        """Quantile of the target at probability p."""
        p = stats._probability(p)
        return float(self.mean + self.sigma * norm.ppf(p))


class SampleTarget:
    """A target given by a large sample of the model: its mean, plain sigma and quantiles."""

    def __init__(self, values):
        self.values = stats.finite_array(values, "target sample")
        if self.values.size < 1000:
            raise StudyError(f"a sampled target needs at least 1000 values, not {self.values.size}")
        self.mean = float(np.mean(self.values))
        self.sigma = float(np.std(self.values, ddof=1))
        if not self.sigma > 0.0:
            raise StudyError("a sampled target has no spread")

    def quantile(self, p):
        """Quantile of the target sample at probability p."""
        return float(np.quantile(self.values, stats._probability(p)))


def gaussian_spearman(rho):
    """Spearman's rho of a bivariate normal whose Pearson correlation is rho."""
    rho = _correlation(rho, "Pearson rho")
    return 6.0 / math.pi * math.asin(rho / 2.0)


# comparison

def _limits(limits):
    if not isinstance(limits, Bounds):
        raise StudyError(f"playback bounds must be Bounds, not {type(limits).__name__}")
    return limits


def _item(name, value, target, error, bound):
    return {"name": name, "value": float(value), "target": float(target), "error": float(error),
            "bound": float(bound), "status": "pass" if abs(error) <= bound else "fail"}


def _target(target, name):
    try:
        mean, sigma = target.mean, target.sigma
    except AttributeError as error:
        raise StudyError(f"{name}: target lacks a mean or sigma: {error}") from None
    mean = _finite(mean, f"{name}: target mean")
    sigma = _finite(sigma, f"{name}: target sigma")
    if sigma <= 0.0:
        raise StudyError(f"{name}: target sigma must be above zero: {sigma!r}")
    return mean, sigma


def compare(sample, target, limits, name):
    """One item for each of STATISTICS, the played-back sample against the target."""
    limits = _limits(limits)
    sample = stats._sample(sample, name)
    mean, sigma = _target(target, name)
    items = []

    # compare mean and spread
    value = float(np.mean(sample))
    items.append(_item(f"{name}/mean", value, mean, (value - mean) / sigma, limits.mean_sigma))
    value = stats.plain_sigma(sample)
    items.append(_item(f"{name}/std", value, sigma, value / sigma - 1.0, limits.std_share))

    # compare the tails by Harrell-Davis quantiles
    for statistic, p in QUANTILES.items():
        value = stats.harrell_davis(sample, p)
        expected = _finite(target.quantile(p), f"{name}: target quantile at {p}")
        items.append(_item(f"{name}/{statistic}", value, expected, (value - expected) / sigma,
                           limits.quantile_sigma))
    return items


def compare_held(sample, value, tolerance, name):
    """One item: every played-back value of a parameter the model holds equals the held value within tolerance."""
    sample = stats._sample(sample, name)
    value = _finite(value, f"{name}: held value")
    tolerance = _finite(tolerance, f"{name}: tolerance")
    if tolerance <= 0.0:
        raise StudyError(f"{name}: tolerance must be above zero: {tolerance!r}")
    worst = int(np.argmax(np.abs(sample - value)))
    return _item(f"{name}/held", float(sample[worst]), value, abs(float(sample[worst]) - value), tolerance)


def compare_spearman(x, y, target_rho_s, limits, name):
    """One item, the played-back Spearman correlation of x and y against the target."""
    limits = _limits(limits)
    target_rho_s = _correlation(target_rho_s, f"{name}: target Spearman rho")
    value = stats.spearman(x, y)
    return _item(f"{name}/spearman", value, target_rho_s, value - target_rho_s, limits.spearman)


# verdict

def verdict(items):
    """Gather the items into the model_playback check."""
    items = list(items)
    for item in items:
        if not isinstance(item, dict):
            raise StudyError(f"playback item is not a dict: {item!r}")
        missing = [key for key in ITEM_KEYS if key not in item]
        if missing:
            raise StudyError(f"playback item {item.get('name', '?')} lacks {', '.join(missing)}")
    if not items:
        return {"name": "model_playback", "status": "fail", "items": items,
                "summary": "nothing was played back"}
    passed = [item for item in items if item["status"] == "pass"]
    worst = max(items, key=lambda item: abs(item["error"]) / item["bound"])
    return {"name": "model_playback", "status": "pass" if len(passed) == len(items) else "fail",
            "items": items,
            "summary": f"{len(passed)} of {len(items)} statistics within bounds; worst {worst['name']} "
                       f"error {worst['error']:+.4g} against bound {worst['bound']:g}"}

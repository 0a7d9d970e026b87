"""Sample statistics for sigma"""

import math
from functools import lru_cache
from numbers import Integral, Real

import numpy as np
from scipy.special import betainc
from scipy.stats import norm, rankdata

from .errors import StudyError

MINIMUM_SAMPLES = 3
BOOTSTRAP_SEED = 130
# values of one block of resamples
BLOCK_VALUES = 2_000_000
PROBABILITY_MINUS_ONE = float(norm.cdf(-1.0))
PROBABILITY_MINUS_THREE = float(norm.cdf(-3.0))
PROBABILITY_PLUS_THREE = float(norm.cdf(3.0))


def finite_array(values, name, shape=(None,)):
    """values as a float array of the given shape (None for any length), not empty, every value finite."""
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not an array of numbers: {error}") from None
    if array.ndim != len(shape) or any(size is not None and size != actual for size, actual in zip(shape, array.shape)):
        if shape == (None,):
            raise StudyError(f"{name} must be 1-D, not of shape {array.shape}")
        wanted = "(" + ", ".join("N" if size is None else str(size) for size in shape) + ")"
        raise StudyError(f"{name} has shape {array.shape}, not {wanted}")
    if array.size == 0:
        raise StudyError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise StudyError(f"{name} holds a NaN or infinite value")
    return array


def _sample(values, name="sample"):
    array = finite_array(values, name)
    if array.size < MINIMUM_SAMPLES:
        raise StudyError(f"{name} has {array.size} values, fewer than {MINIMUM_SAMPLES}")
    return array


def _count(value, name, least):
    if isinstance(value, bool) or not isinstance(value, Integral) or value < least:
        raise StudyError(f"{name} = {value!r} must be an integer of at least {least}")
    return int(value)


def _probability(p, name="p"):
    if isinstance(p, bool) or not isinstance(p, Real):
        raise StudyError(f"{name} = {p!r} is not a number")
    if not 0.0 < p < 1.0:
        raise StudyError(f"{name} = {p!r} is outside (0, 1)")
    return float(p)


@lru_cache(maxsize=256)
def _lower_weights(n, p):
    a = (n + 1) * p
    b = (n + 1) * (1.0 - p)
    weights = np.diff(betainc(a, b, np.arange(n + 1) / n))
    if p == 0.5:
        weights = (weights + weights[::-1]) / 2.0
    weights.flags.writeable = False
    return weights


def _weights(n, p):
    # mirror the upper half so that Q(-x, p) is exactly -Q(x, 1 - p)
    if p > 0.5:
        return _lower_weights(n, 1.0 - p)[::-1]
    return _lower_weights(n, p)


def _weighted_sum(weights, ordered):
    # fsum is exact before its one rounding, so the order of terms cannot matter
    return math.fsum(weights * ordered)


def harrell_davis(values, p):
    """Harrell-Davis estimate of the quantile of values at probability p."""
    sample = _sample(values)
    p = _probability(p)
    return _weighted_sum(_weights(sample.size, p), np.sort(sample))


def early_late(values):
    """Return (sigma_early, sigma_late) from Harrell-Davis quantiles at one sigma."""
    sample = _sample(values)
    ordered = np.sort(sample)
    lower = _lower_weights(sample.size, PROBABILITY_MINUS_ONE)
    low = _weighted_sum(lower, ordered)
    median = _weighted_sum(_lower_weights(sample.size, 0.5), ordered)
    high = _weighted_sum(lower[::-1], ordered)
    return median - low, high - median


def plain_sigma(values):
    """Sample standard deviation with ddof=1."""
    return float(np.std(_sample(values), ddof=1))


def summary(values, nominal):
    """Early, late and plain sigma, mean shift and the three-sigma quantiles."""
    sample = _sample(values)
    if isinstance(nominal, bool) or not isinstance(nominal, Real) or not math.isfinite(nominal):
        raise StudyError(f"nominal = {nominal!r} is not a finite number")
    early, late = early_late(sample)
    return {
        "early": early,
        "late": late,
        "plain": plain_sigma(sample),
        "mean_shift": float(np.mean(sample)) - float(nominal),
        "q_low": harrell_davis(sample, PROBABILITY_MINUS_THREE),
        "q_high": harrell_davis(sample, PROBABILITY_PLUS_THREE),
    }


def _resamples(resamples):
    if isinstance(resamples, bool) or not isinstance(resamples, Integral) or resamples < 2:
        raise StudyError(f"resamples = {resamples!r} must be an integer of at least 2")
    return int(resamples)


def _draw_rows(size, resamples, seed):
    # one draw of every row gives the same indices as one draw a resample, in the same order
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.integers(0, size, size=(resamples, size))


def _percentile_interval(estimates, level):
    tail = (1.0 - level) / 2.0
    low, high = np.quantile(estimates, [tail, 1.0 - tail])
    return float(low), float(high)


def bootstrap_interval(values, statistic, resamples=2000, seed=BOOTSTRAP_SEED, level=0.95):
    """Percentile bootstrap interval (low, high) of statistic over values."""
    sample = _sample(values)
    resamples = _resamples(resamples)
    level = _probability(level, "level")
    rows = _draw_rows(sample.size, resamples, seed)

    # apply the statistic to one resample at a time
    estimates = np.empty(resamples)
    for k in range(resamples):
        try:
            estimates[k] = statistic(sample[rows[k]])
        except (TypeError, ValueError) as error:
            raise StudyError(f"bootstrap statistic is not one number: {error}") from None
    if not np.all(np.isfinite(estimates)):
        raise StudyError("bootstrap statistic gave a NaN or infinite value")
    return _percentile_interval(estimates, level)


def _weighted_rows(weights, ordered):
    # sum row by row as early_late does, so that every estimate equals its own for the same resample
    return np.array([_weighted_sum(weights, row) for row in ordered])


def late_minus_early_interval(values, resamples=2000, seed=BOOTSTRAP_SEED):
    """Bootstrap interval (low, high) of sigma_late - sigma_early."""
    sample = _sample(values)
    resamples = _resamples(resamples)
    rows = _draw_rows(sample.size, resamples, seed)

    # sort every resample at once, then take the quantiles of early_late
    ordered = np.sort(sample[rows], axis=1)
    lower = _lower_weights(sample.size, PROBABILITY_MINUS_ONE)
    low = _weighted_rows(lower, ordered)
    median = _weighted_rows(_lower_weights(sample.size, 0.5), ordered)
    high = _weighted_rows(lower[::-1], ordered)
    estimates = (high - median) - (median - low)
    return _percentile_interval(estimates, 0.95)


def _pair(x, y, name="pair"):
    first = _sample(x, f"{name} x")
    second = _sample(y, f"{name} y")
    if first.shape != second.shape:
        raise StudyError(f"{name} x and y differ in length: {first.size} and {second.size}")
    return first, second


def _spearman(x, y, name):
    # refuse a constant input because its ranks carry no order
    for axis, values in (("x", x), ("y", y)):
        if np.ptp(values) == 0.0:
            raise StudyError(f"{name} {axis} is constant, so its Spearman correlation is undefined")

    # correlate the centred average ranks
    x_ranks = rankdata(x)
    y_ranks = rankdata(y)
    x_ranks -= x_ranks.mean()
    y_ranks -= y_ranks.mean()
    return float(np.dot(x_ranks, y_ranks) / math.sqrt(np.dot(x_ranks, x_ranks) * np.dot(y_ranks, y_ranks)))


def _drawn_counts(rows, size):
    """How often each sample row is drawn in each resample, as an (R, N) array."""
    offsets = np.arange(rows.shape[0])[:, np.newaxis] * size
    return np.bincount((rows + offsets).ravel(), minlength=rows.size).reshape(rows.shape)


def _resample_ranks(values, counts):
    """Centred average rank of every sample value within each resample of counts (R, N), and whether each
    resample is constant. A value's rank counts the drawn values below it, so no resample needs sorting."""
    order = np.argsort(values, kind="stable")
    ordered = values[order]
    new_group = np.concatenate(([True], ordered[1:] != ordered[:-1]))
    group = np.empty(values.size, dtype=int)
    group[order] = np.cumsum(new_group) - 1

    # drawn values in each group of equal values, and the average rank of the group
    in_group = counts[:, order]
    if not new_group.all():
        in_group = np.add.reduceat(in_group, np.flatnonzero(new_group), axis=1)
    ranks = np.cumsum(in_group, axis=1) - (in_group - 1) / 2.0
    return ranks[:, group] - (values.size + 1) / 2.0, in_group.max(axis=1) == values.size


def _spearman_counts(x_ranks, y_ranks, counts):
    """Spearman correlation of each resample from the centred ranks of _resample_ranks. The ranks are multiples of
    one half, so every sum is exact and each value equals _spearman's of the same resample."""
    cross = (counts * x_ranks * y_ranks).sum(axis=1)
    return cross / np.sqrt((counts * x_ranks * x_ranks).sum(axis=1) * (counts * y_ranks * y_ranks).sum(axis=1))


def spearman(x, y):
    """Spearman rank correlation of the paired samples x and y."""
    x, y = _pair(x, y)
    return _spearman(x, y, "pair")


def spearman_difference_interval(reference, method, resamples=2000, seed=BOOTSTRAP_SEED, level=0.95):
    """Return (difference, low, high) of rho_s(method) - rho_s(reference), resampling rows jointly."""
    try:
        x_reference, y_reference = reference
        x_method, y_method = method
    except (TypeError, ValueError):
        raise StudyError("reference and method must each be a pair (x, y)") from None
    x_reference, y_reference = _pair(x_reference, y_reference, "reference")
    x_method, y_method = _pair(x_method, y_method, "method")
    if x_reference.size != x_method.size:
        raise StudyError(f"reference and method differ in length: {x_reference.size} and {x_method.size}")
    resamples = _resamples(resamples)
    level = _probability(level, "level")
    difference = _spearman(x_method, y_method, "method") - _spearman(x_reference, y_reference, "reference")
    size = x_reference.size
    rows = _draw_rows(size, resamples, seed)

    # draw the same rows for all four arrays, a block of resamples at a time
    block = max(1, BLOCK_VALUES // size)
    estimates = np.empty(resamples)
    arrays = (("method", "x", x_method), ("method", "y", y_method), ("reference", "x", x_reference),
              ("reference", "y", y_reference))
    for start in range(0, resamples, block):
        counts = _drawn_counts(rows[start:start + block], size)
        ranked = [_resample_ranks(values, counts) for _, _, values in arrays]

        # Refuse the first resample in which an array is constant, in the order _spearman checks them.
        flat = np.array([constant for _, constant in ranked])
        if flat.any():
            k = int(np.argmax(flat.any(axis=0)))
            source, axis, _ = arrays[int(np.argmax(flat[:, k]))]
            raise StudyError(f"{source} resample {start + k} {axis} is constant, so its Spearman correlation "
                             "is undefined")
        ranks = [centred for centred, _ in ranked]
        estimates[start:start + block] = (_spearman_counts(ranks[0], ranks[1], counts)
                                          - _spearman_counts(ranks[2], ranks[3], counts))
    return (difference, *_percentile_interval(estimates, level))

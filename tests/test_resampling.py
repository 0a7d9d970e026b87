"""Bootstrap resampling against one resample at a time"""

import math

import numpy as np
import pytest
from scipy.stats import rankdata

from anvil_spread import stats
from anvil_spread.errors import StudyError


# the loops the vectorised bootstraps replaced, one resample at a time

def loop_late_minus_early(values, resamples, seed=stats.BOOTSTRAP_SEED):
    sample = np.asarray(values, dtype=float)
    generator = np.random.Generator(np.random.PCG64(seed))
    estimates = np.empty(resamples)
    for k in range(resamples):
        indices = generator.integers(0, sample.size, size=sample.size)
        early, late = stats.early_late(sample[indices])
        estimates[k] = late - early
    tail = (1.0 - 0.95) / 2.0
    low, high = np.quantile(estimates, [tail, 1.0 - tail])
    return float(low), float(high)


def loop_spearman(x, y, name):
    for axis, values in (("x", x), ("y", y)):
        if np.ptp(values) == 0.0:
            raise StudyError(f"{name} {axis} is constant, so its Spearman correlation is undefined")
    x_ranks = rankdata(x)
    y_ranks = rankdata(y)
    x_ranks -= x_ranks.mean()
    y_ranks -= y_ranks.mean()
    return float(np.dot(x_ranks, y_ranks) / math.sqrt(np.dot(x_ranks, x_ranks) * np.dot(y_ranks, y_ranks)))


def loop_spearman_difference(reference, method, resamples, seed=stats.BOOTSTRAP_SEED, level=0.95):
    x_reference, y_reference = (np.asarray(values, dtype=float) for values in reference)
    x_method, y_method = (np.asarray(values, dtype=float) for values in method)
    difference = loop_spearman(x_method, y_method, "method") - loop_spearman(x_reference, y_reference, "reference")
    generator = np.random.Generator(np.random.PCG64(seed))
    size = x_reference.size
    estimates = np.empty(resamples)
    for k in range(resamples):
        rows = generator.integers(0, size, size=size)
        estimates[k] = (loop_spearman(x_method[rows], y_method[rows], f"method resample {k}")
                        - loop_spearman(x_reference[rows], y_reference[rows], f"reference resample {k}"))
    tail = (1.0 - level) / 2.0
    low, high = np.quantile(estimates, [tail, 1.0 - tail])
    return difference, float(low), float(high)


def skewed(count, seed):
    generator = np.random.Generator(np.random.PCG64(seed))
    return 0.4 + 0.01 * generator.lognormal(0.0, 0.5, count)


def pairs(count, seed, digits=None):
    """Kit and method pairs of figures; rounded to digits, they hold ties."""
    generator = np.random.Generator(np.random.PCG64(seed))
    x, y, u, v = generator.standard_normal((4, count))
    found = ((x, 0.6 * x + 0.8 * y), (u, 0.3 * u + 0.95 * v))
    if digits is not None:
        found = tuple((np.round(first, digits), np.round(second, digits)) for first, second in found)
    return found


# late minus early

@pytest.mark.parametrize("count, resamples, seed", [(3, 50, 130), (31, 300, 130), (200, 400, 7)])
def test_late_minus_early_equals_loop(count, resamples, seed):
    sample = skewed(count, seed)
    expected = loop_late_minus_early(sample, resamples, seed)
    found = stats.late_minus_early_interval(sample, resamples=resamples, seed=seed)
    gap = max(abs(a - b) for a, b in zip(found, expected))
    assert gap <= 1e-12
    print(f"{count} samples, {resamples} resamples: ({found[0]:+.6e}, {found[1]:+.6e}), largest gap {gap:.1e}")


def test_late_minus_early_with_ties_equals_loop():
    sample = np.round(skewed(40, 3), 3)
    assert np.unique(sample).size < sample.size
    expected = loop_late_minus_early(sample, 300)
    found = stats.late_minus_early_interval(sample, resamples=300)
    assert max(abs(a - b) for a, b in zip(found, expected)) <= 1e-12
    print(f"{np.unique(sample).size} distinct values of 40: {found}")


# Spearman difference

@pytest.mark.parametrize("count, resamples, digits", [(3, 40, 0), (25, 300, None), (60, 300, 1), (200, 500, 2)])
def test_spearman_difference_equals_loop(count, resamples, digits):
    reference, method = pairs(count, count, digits)
    try:
        expected = loop_spearman_difference(reference, method, resamples)
    except StudyError as error:
        with pytest.raises(StudyError, match=str(error)):
            stats.spearman_difference_interval(reference, method, resamples=resamples)
        print(f"{count} samples: both refuse, {error}")
        return
    found = stats.spearman_difference_interval(reference, method, resamples=resamples)
    gap = max(abs(a - b) for a, b in zip(found, expected))
    assert gap <= 1e-12
    print(f"{count} samples, {resamples} resamples: {found}, largest gap {gap:.1e}")


def test_spearman_difference_in_blocks_equals_loop(monkeypatch):
    reference, method = pairs(50, 11, 1)
    expected = loop_spearman_difference(reference, method, 230, level=0.9)

    # 50 samples a resample, 7 resamples a block: the last block holds 6
    monkeypatch.setattr(stats, "BLOCK_VALUES", 350)
    found = stats.spearman_difference_interval(reference, method, resamples=230, level=0.9)
    assert max(abs(a - b) for a, b in zip(found, expected)) <= 1e-12
    print(f"230 resamples in blocks of 7: {found}")


@pytest.mark.parametrize("reference, method", [
    (([0.0, 0.0, 1.0], [1.0, 2.0, 3.0]), ([0.0, 1.0, 2.0], [3.0, 1.0, 2.0])),
    (([0.0, 1.0, 2.0], [3.0, 1.0, 2.0]), ([0.0, 0.0, 1.0], [1.0, 2.0, 3.0])),
    (([0.0, 1.0, 2.0], [3.0, 1.0, 2.0]), ([0.0, 1.0, 2.0], [1.0, 1.0, 3.0])),
    (([0.0, 1.0, 2.0], [1.0, 1.0, 3.0]), ([0.0, 1.0, 2.0], [3.0, 1.0, 2.0])),
])
def test_constant_resample_named_as_the_loop_names_it(monkeypatch, reference, method):
    with pytest.raises(StudyError) as expected:
        loop_spearman_difference(reference, method, 200)
    for block_values in (stats.BLOCK_VALUES, 3):
        monkeypatch.setattr(stats, "BLOCK_VALUES", block_values)
        with pytest.raises(StudyError) as found:
            stats.spearman_difference_interval(reference, method, resamples=200)
        assert str(found.value) == str(expected.value)
    print(str(expected.value))


# generic statistic

def test_bootstrap_interval_draws_the_loop_rows():
    sample = skewed(20, 5)
    generator = np.random.Generator(np.random.PCG64(stats.BOOTSTRAP_SEED))
    estimates = [float(np.median(sample[generator.integers(0, 20, size=20)])) for _ in range(300)]
    tail = (1.0 - 0.95) / 2.0
    expected = tuple(float(value) for value in np.quantile(estimates, [tail, 1.0 - tail]))
    assert stats.bootstrap_interval(sample, np.median, resamples=300) == expected
    print(f"median interval {expected}")

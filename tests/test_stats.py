"""Sample statistics tests"""

import math

import numpy as np
import pytest
from scipy.stats import norm

from anvil_spread import stats
from anvil_spread.errors import StudyError


def incomplete_beta(x, a, b):
    # closed form for integer a and b
    m = a + b - 1
    return sum(math.comb(m, j) * x**j * (1 - x) ** (m - j) for j in range(a, m + 1))


def normal_sample(size=20000, sigma=2.0):
    return np.random.default_rng(7).normal(5.0, sigma, size)


def lognormal_sample(size=4000):
    return np.random.default_rng(11).lognormal(0.0, 0.5, size)


# Harrell-Davis

def test_harrell_davis_matches_hand_weights():
    # n = 4 and p = 0.4 give a = 2 and b = 3
    values = [7.0, 1.0, 4.0, 2.5]
    cuts = [incomplete_beta(i / 4, 2, 3) for i in range(5)]
    weights = [cuts[i + 1] - cuts[i] for i in range(4)]
    expected = sum(w * x for w, x in zip(weights, sorted(values)))
    assert stats.harrell_davis(values, 0.4) == pytest.approx(expected, rel=1e-14)


def test_harrell_davis_ignores_order():
    ascending = [1.0, 2.0, 3.5, 8.0, 9.0]
    descending = ascending[::-1]
    for p in (0.1, 0.5, 0.9):
        assert stats.harrell_davis(ascending, p) == stats.harrell_davis(descending, p)
    assert stats.harrell_davis(ascending, 0.1) < stats.harrell_davis(ascending, 0.9)


def test_harrell_davis_probability_limits():
    values = [1.0, 2.0, 3.0]
    for p in (0.0, 1.0, -0.1, 1.1, math.nan):
        with pytest.raises(StudyError, match="p = "):
            stats.harrell_davis(values, p)
    low = stats.harrell_davis(values, 1e-9)
    high = stats.harrell_davis(values, 1 - 1e-9)
    assert low == pytest.approx(1.0) and high == pytest.approx(3.0)


# refused samples

@pytest.mark.parametrize(
    "values, message",
    [
        ([], "empty"),
        ([1.0, 2.0], "fewer than 3"),
        ([1.0, math.nan, 2.0], "NaN"),
        ([1.0, math.inf, 2.0], "NaN or infinite"),
        ([[1.0, 2.0], [3.0, 4.0]], "1-D"),
        (["a", "b", "c"], "not an array"),
    ],
)
def test_bad_samples_fail(values, message):
    for function in (
        lambda v: stats.harrell_davis(v, 0.5),
        stats.early_late,
        stats.plain_sigma,
        lambda v: stats.summary(v, 0.0),
        lambda v: stats.bootstrap_interval(v, np.mean, resamples=10),
        lambda v: stats.late_minus_early_interval(v, resamples=10),
    ):
        with pytest.raises(StudyError, match=message):
            function(values)


def test_three_values_pass():
    assert stats.plain_sigma([1.0, 2.0, 3.0]) == pytest.approx(1.0)
    early, late = stats.early_late([1.0, 2.0, 3.0])
    assert early == pytest.approx(late) and early > 0.0


# early and late sigma

def test_early_late_on_normal_sample():
    early, late = stats.early_late(normal_sample())
    assert early == pytest.approx(2.0, rel=0.03)
    assert late == pytest.approx(2.0, rel=0.03)


def test_early_late_on_skewed_sample():
    early, late = stats.early_late(lognormal_sample())
    assert late > 1.2 * early


def test_mirroring_swaps_early_and_late_exactly():
    sample = lognormal_sample()
    early, late = stats.early_late(sample)
    assert stats.early_late(-sample) == (late, early)
    assert stats.early_late(-sample[::-1]) == (late, early)


def test_plain_sigma_and_summary():
    sample = normal_sample()
    assert stats.plain_sigma(sample) == pytest.approx(np.std(sample, ddof=1), rel=1e-12)
    result = stats.summary(sample, 4.0)
    assert set(result) == {"early", "late", "plain", "mean_shift", "q_low", "q_high"}
    assert result["mean_shift"] == pytest.approx(np.mean(sample) - 4.0)
    assert result["q_low"] == pytest.approx(5.0 - 6.0, abs=0.3)
    assert result["q_high"] == pytest.approx(5.0 + 6.0, abs=0.3)
    assert result["q_high"] == stats.harrell_davis(sample, norm.cdf(3.0))
    for nominal in (math.nan, math.inf, "1.0", None):
        with pytest.raises(StudyError, match="nominal"):
            stats.summary(sample, nominal)


# bootstrap intervals

def test_bootstrap_repeats_with_fixed_seed():
    sample = normal_sample(size=300)
    first = stats.bootstrap_interval(sample, np.median, resamples=500)
    second = stats.bootstrap_interval(sample, np.median, resamples=500)
    other = stats.bootstrap_interval(sample, np.median, resamples=500, seed=99)
    assert first == second and first != other
    assert first[0] < np.median(sample) < first[1]


def test_bootstrap_refuses_bad_settings():
    sample = [1.0, 2.0, 3.0]
    for level in (0.0, 1.0):
        with pytest.raises(StudyError, match="level"):
            stats.bootstrap_interval(sample, np.mean, resamples=10, level=level)
    for resamples in (1, 2.5):
        with pytest.raises(StudyError, match="resamples"):
            stats.bootstrap_interval(sample, np.mean, resamples=resamples)
    with pytest.raises(StudyError, match="NaN"):
        stats.bootstrap_interval(sample, lambda v: math.nan, resamples=10)
    with pytest.raises(StudyError, match="not one number"):
        stats.bootstrap_interval(sample, lambda v: v[:2], resamples=10)


def test_late_minus_early_interval_sign():
    sample = lognormal_sample(size=1000)
    low, high = stats.late_minus_early_interval(sample, resamples=400)
    assert 0.0 < low < high
    low, high = stats.late_minus_early_interval(-sample, resamples=400)
    assert low < high < 0.0

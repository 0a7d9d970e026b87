"""Spearman statistics tests"""

import math

import numpy as np
import pytest
from scipy.stats import spearmanr

from anvil_spread import stats
from anvil_spread.errors import StudyError


def gaussian_pairs(size, rho_reference, rho_method, seed=21):
    # draw one pair of normals per row and correlate it at both rhos
    generator = np.random.Generator(np.random.PCG64(seed))
    first = generator.standard_normal(size)
    second = generator.standard_normal(size)
    reference = (first, rho_reference * first + math.sqrt(1.0 - rho_reference**2) * second)
    method = (first, rho_method * first + math.sqrt(1.0 - rho_method**2) * second)
    return reference, method


# rank correlation

def test_monotone_pair_is_one():
    x = np.linspace(-2.0, 3.0, 17)
    rho = stats.spearman(x, np.exp(x))
    print(f"monotone pair: rho_s {rho}")
    assert rho == pytest.approx(1.0, abs=1e-12)


def test_reversed_pair_is_minus_one():
    x = np.linspace(-2.0, 3.0, 17)
    rho = stats.spearman(x, -(x**3))
    print(f"reversed pair: rho_s {rho}")
    assert rho == pytest.approx(-1.0, abs=1e-12)


def test_spearman_matches_hand_value():
    # rank differences -1, 1, -1, 1, 0 give 1 - 6 * 4 / (5 * 24) = 0.8
    rho = stats.spearman([1.0, 2.0, 3.0, 4.0, 5.0], [2.0, 1.0, 4.0, 3.0, 5.0])
    print(f"hand case: rho_s {rho}, expected 0.8")
    assert rho == pytest.approx(0.8, abs=1e-12)


def test_spearman_averages_tied_ranks():
    # ranks (1, 2.5, 2.5, 4) and (1, 3, 2, 4) give 4.5 / sqrt(4.5 * 5)
    rho = stats.spearman([1.0, 2.0, 2.0, 3.0], [1.0, 3.0, 2.0, 4.0])
    print(f"tied case: rho_s {rho}")
    assert rho == pytest.approx(4.5 / math.sqrt(22.5), abs=1e-12)


@pytest.mark.parametrize("x, y, message", [
    ([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], "differ in length"),
    ([1.0, 2.0], [2.0, 1.0], "fewer than 3"),
    ([], [], "empty"),
    ([1.0, math.nan, 3.0], [1.0, 2.0, 3.0], "NaN"),
    ([1.0, 2.0, 3.0], [1.0, math.inf, 3.0], "NaN or infinite"),
    ([2.0, 2.0, 2.0], [1.0, 2.0, 3.0], "x is constant"),
    ([1.0, 2.0, 3.0], [5.0, 5.0, 5.0], "y is constant"),
    ([[1.0, 2.0, 3.0]], [[1.0, 2.0, 3.0]], "1-D"),
    (["a", "b", "c"], [1.0, 2.0, 3.0], "not an array"),
])
def test_spearman_refusals(x, y, message):
    with pytest.raises(StudyError, match=message):
        stats.spearman(x, y)
    print(f"refused: {message}")


# paired difference interval

def test_interval_contains_true_difference():
    # Gaussian Spearman rho is (6 / pi) asin(rho / 2)
    truth = 6.0 / math.pi * (math.asin(0.4) - math.asin(0.25))
    reference, method = gaussian_pairs(1000, 0.5, 0.8)
    difference, low, high = stats.spearman_difference_interval(reference, method, resamples=1000)
    print(f"difference {difference:.4f} in [{low:.4f}, {high:.4f}], true {truth:.4f}")
    assert low < truth < high
    assert low < difference < high
    assert difference == pytest.approx(truth, abs=0.05)
    assert 0.0 < high - low < 0.1


def test_interval_sense_follows_method_minus_reference():
    reference, method = gaussian_pairs(300, 0.5, 0.8)
    forward = stats.spearman_difference_interval(reference, method, resamples=200)
    backward = stats.spearman_difference_interval(method, reference, resamples=200)
    print(f"forward {forward}, backward {backward}")
    assert forward[0] > 0.0
    assert backward[0] == pytest.approx(-forward[0], abs=1e-12)
    assert backward[1] == pytest.approx(-forward[2], abs=1e-12)
    assert backward[2] == pytest.approx(-forward[1], abs=1e-12)


def test_equal_method_and_reference_give_zero():
    reference, _ = gaussian_pairs(200, 0.5, 0.5)
    copy = (reference[0].copy(), reference[1].copy())
    difference, low, high = stats.spearman_difference_interval(reference, copy, resamples=300)
    print(f"equal pairs: {difference}, [{low}, {high}]")
    assert (difference, low, high) == (0.0, 0.0, 0.0)


def test_interval_repeats_with_fixed_seed():
    reference, method = gaussian_pairs(100, 0.3, 0.6)
    first = stats.spearman_difference_interval(reference, method, resamples=200, seed=5)
    second = stats.spearman_difference_interval(reference, method, resamples=200, seed=5)
    other = stats.spearman_difference_interval(reference, method, resamples=200, seed=6)
    print(f"seed 5 twice: {first}, seed 6: {other}")
    assert first == second
    assert first[1:] != other[1:]
    assert first[0] == other[0]


def test_interval_refusals():
    reference, method = gaussian_pairs(20, 0.5, 0.8)
    short = (method[0][:19], method[1][:19])
    cases = [
        ((reference, short), {}, "reference and method differ in length"),
        (((reference[0], reference[1][:19]), method), {}, "reference x and y differ in length"),
        ((reference[0], method), {}, "pair"),
        ((reference, (method[0], np.where(method[1] > 0, math.nan, method[1]))), {}, "NaN"),
        ((reference, method), {"resamples": 1}, "resamples"),
        ((reference, method), {"resamples": True}, "resamples"),
        ((reference, method), {"level": 1.0}, "level"),
        ((reference, (method[0], np.ones(20))), {}, "method y is constant"),
    ]
    for arguments, options, message in cases:
        with pytest.raises(StudyError, match=message):
            stats.spearman_difference_interval(*arguments, **options)
        print(f"refused: {message}")


def test_constant_resample_is_refused():
    # three rows of which two tie in x, so some resample draws only the tied rows
    reference = ([0.0, 0.0, 1.0], [1.0, 2.0, 3.0])
    method = ([0.0, 1.0, 2.0], [3.0, 1.0, 2.0])
    with pytest.raises(StudyError, match="resample .* constant"):
        stats.spearman_difference_interval(reference, method, resamples=200)
    print("constant resample refused")


def test_spearman_agrees_with_scipy():
    # round to a coarse grid so that the sample holds ties
    generator = np.random.Generator(np.random.PCG64(3))
    x = np.round(generator.standard_normal(500), 1)
    y = np.round(x + generator.standard_normal(500), 1)
    rho = stats.spearman(x, y)
    expected = spearmanr(x, y)[0]
    print(f"rho_s {rho}, scipy {expected}")
    assert rho == pytest.approx(expected, abs=1e-12)

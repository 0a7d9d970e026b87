"""Method accuracy tests"""

import math

import numpy as np
import pytest

from anvil_spread import accuracy, stats
from anvil_spread.errors import StudyError

SIGMA = 0.02

# bounds of the tests: 10% of the kit's sigma or 1 ps, 95% bands
SHARE = 0.10
FLOOR = 0.001
LEVEL = 0.95


def kit_samples(count=300, points=4, seed=3):
    # clock to Q near 300 ps with 20 ps of spread, in ns
    return 0.3 + SIGMA * np.random.default_rng(seed).normal(size=(count, points))


def scaled(samples, factors):
    # stretch each point about its median, so that every sigma scales by its factor in every resample
    median = np.median(samples, axis=0)
    return median + np.asarray(factors) * (samples - median)


def compare(kit, method, labels, resamples, seed=stats.BOOTSTRAP_SEED, share=SHARE, floor=FLOOR, level=LEVEL):
    return accuracy.compare(kit, method, labels, resamples, seed, share=share, floor=floor, level=level)


def names(count):
    return [f"point{p}" for p in range(count)]


def picked(result, kind):
    return [point for point in result["points"] if point["kind"] == kind]


# verdicts

def test_verdict_at_the_bound():
    limit = 0.002
    for sign in (1.0, -1.0):
        def interval(low, high):
            return accuracy.verdict(*sorted((sign * low, sign * high)), limit)

        assert interval(0.0, limit) == "met"
        assert interval(-limit, limit) == "met"
        assert interval(0.0, limit + 1e-9) == "undecided"
        assert interval(limit, 0.003) == "undecided"
        assert interval(limit + 1e-9, 0.003) == "missed"
        assert interval(-0.003, 0.003) == "undecided"
    print("touching the bound is met, 1e-9 past it is undecided")


def test_bound_switches_to_the_floor():
    assert accuracy.bound(0.02, SHARE, FLOOR) == pytest.approx(0.002)
    assert accuracy.bound(-0.02, SHARE, FLOOR) == pytest.approx(0.002)
    assert accuracy.bound(0.01, SHARE, FLOOR) == 0.001
    assert accuracy.bound(0.0101, SHARE, FLOOR) == pytest.approx(0.00101)
    assert accuracy.bound(0.0099, SHARE, FLOOR) == 0.001
    assert accuracy.bound(0.0, share=0.0, floor=0.0) == 0.0
    for kit_sigma in (math.nan, "0.02", None):
        with pytest.raises(StudyError, match="kit sigma"):
            accuracy.bound(kit_sigma, SHARE, FLOOR)


@pytest.mark.parametrize("sign", [1.0, -1.0], ids=["method above", "method below"])
def test_verdicts_inside_outside_and_straddling(sign):
    kit = kit_samples(count=400, points=3)

    # A scaled method has a multiplier that does not depend on the factor, so one probe gives every reach.
    probe = compare(kit, scaled(kit, 2.0), names(3), resamples=500)
    multiplier = probe["multiplier"]
    probe = picked(probe, "plain")
    far = np.array([point["kit"] + multiplier * point["standard_error"] for point in probe])
    near = np.array([point["kit"] - multiplier * point["standard_error"] for point in probe])
    sigma = np.array([point["kit"] for point in probe])
    assert np.all(near > 0.0)

    # place point 0 just inside, point 1 just outside, point 2 on the bound
    stretch = np.array([0.099 * sigma[0] / far[0], 0.101 * sigma[1] / near[1], 0.1])
    result = compare(kit, scaled(kit, 1.0 + sign * stretch), names(3), resamples=500)
    plain = picked(result, "plain")
    for point in plain:
        print(f"{point['name']}: error {point['error'] * 1000:.3f} ps, "
              f"[{point['low'] * 1000:.3f}, {point['high'] * 1000:.3f}] ps, bound {point['bound'] * 1000:.3f} ps")
    assert result["multiplier"] == pytest.approx(multiplier, rel=1e-9)
    assert [point["verdict"] for point in plain] == ["met", "missed", "undecided"]
    assert all(np.sign(point["error"]) == sign for point in plain)


# band on scaled methods

def test_error_at_the_bound_is_undecided_everywhere():
    kit = kit_samples()
    result = compare(kit, scaled(kit, 1.10), names(4), resamples=500)
    assert len(result["points"]) == 12
    for point in result["points"]:
        assert point["error"] == pytest.approx(point["bound"], rel=1e-9)
        assert point["verdict"] == "undecided" and point["decide"] is None
    print(f"12 statistics undecided, multiplier {result['multiplier']:.2f}")


def test_large_error_missed_and_small_shift_met():
    kit = kit_samples(count=500)
    missed = compare(kit, scaled(kit, 1.5), names(4), resamples=500)
    assert {point["verdict"] for point in missed["points"]} == {"missed"}
    met = compare(kit, kit + 1e-6, names(4), resamples=500)
    assert {point["verdict"] for point in met["points"]} == {"met"}
    assert max(abs(point["error"]) for point in met["points"]) < 1e-12


def test_exact_linear_model_is_met_with_zero_width():
    normals = np.random.default_rng(5).normal(size=(200, 4))
    sensitivity = np.random.default_rng(6).normal(0.0, 0.01, size=(4, 6))

    # the same function, summed in a different order
    kit = 0.25 + normals @ sensitivity
    method = 0.25 + sum(normals[:, [g]] * sensitivity[g] for g in range(4))
    result = compare(kit, method, names(6), resamples=300)
    assert result["multiplier"] == 0.0
    for point in result["points"]:
        assert point["error"] == pytest.approx(0.0, abs=1e-15)
        assert point["low"] == point["high"] == point["error"]
        assert point["verdict"] == "met"

    # identical samples give an error of exactly 0
    same = compare(kit, kit.copy(), names(6), resamples=300)
    assert all(point["error"] == 0.0 and point["standard_error"] == 0.0 for point in same["points"])


# simultaneous multiplier

def test_multiplier_exceeds_pointwise_and_grows_with_points():
    multipliers = {}
    for points in (1, 50):
        kit = kit_samples(count=200, points=points)
        method = kit + 0.005 * np.random.default_rng(9).normal(size=kit.shape)
        result = compare(kit, method, names(points), resamples=1000)
        multipliers[points] = result["multiplier"]

        # each statistic's own 95% multiplier from the same resamples
        rows = accuracy.draw_rows(200, 1000)
        errors = accuracy.resampled_sigmas(method, rows) - accuracy.resampled_sigmas(kit, rows)
        full = np.array([[point["error"] for point in picked(result, kind)] for kind in accuracy.KINDS])
        spread = np.array([[point["standard_error"] for point in picked(result, kind)] for kind in accuracy.KINDS])
        pointwise = np.quantile(np.abs(errors - full) / spread, 0.95, axis=0)
        print(f"{points} points: multiplier {result['multiplier']:.2f}, pointwise up to {pointwise.max():.2f}")
        assert result["multiplier"] >= pointwise.max()
        assert 1.6 < np.median(pointwise) < 2.4
    assert multipliers[50] > multipliers[1] + 0.5


# count that would decide

def test_samples_to_decide_formula():
    # gap 0.25 and half-width 0.5 need four times the samples
    for error in (0.375, -0.375, 0.875, -0.875):
        assert accuracy.samples_to_decide(error, 0.5, 0.625, 200) == 800
    assert accuracy.samples_to_decide(0.375, 0.5 + 1e-6, 0.625, 200) == 801
    for error in (0.625, -0.625):
        assert accuracy.samples_to_decide(error, 0.5, 0.625, 200) is None


def test_samples_to_decide_in_the_band():
    kit = kit_samples(count=100, points=6)
    result = compare(kit, scaled(kit, np.linspace(0.85, 1.15, 6)), names(6), resamples=500)
    undecided = [point for point in result["points"] if point["verdict"] == "undecided"]
    assert undecided
    for point in undecided:
        half_width = result["multiplier"] * point["standard_error"]
        gap = abs(point["bound"] - abs(point["error"]))
        if point["decide"] is not None:
            assert point["decide"] == math.ceil(100 * (half_width / gap) ** 2)
            assert point["decide"] >= 100
    assert all(point["decide"] is None for point in result["points"] if point["verdict"] != "undecided")
    print(f"{len(undecided)} undecided, counts " + ", ".join(str(point["decide"]) for point in undecided))


# list row

def test_summary_picks_largest_missed_error_in_both_orders():
    points = [
        {"name": "a", "kind": "early", "error": 0.004, "verdict": "missed"},
        {"name": "b", "kind": "late", "error": -0.007, "verdict": "missed"},
        {"name": "c", "kind": "plain", "error": 0.050, "verdict": "undecided"},
        {"name": "d", "kind": "plain", "error": 0.0001, "verdict": "met"},
    ]
    for order in (points, points[::-1]):
        result = accuracy.summary(order)
        assert (result["met"], result["missed"], result["undecided"]) == (1, 2, 1)
        assert result["worst"]["name"] == "b"
    flipped = [dict(point, error=-point["error"]) for point in points]
    for order in (flipped, flipped[::-1]):
        assert accuracy.summary(order)["worst"]["error"] == 0.007
    assert accuracy.summary(points[2:])["worst"] is None


# refused input

@pytest.mark.parametrize(
    "kit, method, labels, message",
    [
        (np.ones((5, 3)), np.ones((5, 2)), names(3), "cannot be paired"),
        (np.ones((5, 3)), np.ones((4, 3)), names(3), "cannot be paired"),
        (np.ones((2, 3)), np.ones((2, 3)), names(3), "fewer than 3"),
        (np.ones(5), np.ones(5), names(1), "shape"),
        (np.full((5, 3), np.nan), np.ones((5, 3)), names(3), "NaN"),
        (np.ones((5, 3)), np.full((5, 3), np.inf), names(3), "NaN or infinite"),
        (np.ones((5, 3)), np.ones((5, 3)), names(2), "2 entries for 3 points"),
        (np.ones((5, 3)), np.ones((5, 3)), ["a", "b", "a"], "names repeat: a"),
        (np.ones((5, 3)), np.ones((5, 3)), "abc", "one string"),
    ],
)
def test_garbled_input_fails(kit, method, labels, message):
    with pytest.raises(StudyError, match=message):
        compare(kit, method, labels, resamples=10)


def test_bad_settings_and_records_fail():
    kit = kit_samples(count=20, points=2)
    for resamples in (1, 2.5, True):
        with pytest.raises(StudyError, match="resamples"):
            compare(kit, kit, names(2), resamples=resamples)
    with pytest.raises(StudyError, match="seed"):
        compare(kit, kit, names(2), 10, seed=None)
    with pytest.raises(StudyError, match="share"):
        compare(kit, kit, names(2), 10, share=-0.1)
    with pytest.raises(StudyError, match="kind"):
        accuracy.median_error(kit, kit, "typical", 10, level=LEVEL)
    with pytest.raises(StudyError, match="empty"):
        accuracy.summary([])
    with pytest.raises(StudyError, match="verdict 'passed'"):
        accuracy.summary([{"error": 0.0, "verdict": "passed"}])
    with pytest.raises(StudyError, match="not a record"):
        accuracy.summary([{"verdict": "met"}])
    with pytest.raises(StudyError, match="low above high"):
        accuracy.verdict(0.002, 0.001, 0.001)


def test_zero_kit_sigma_fails_relative_error():
    kit = kit_samples(count=20, points=2)
    kit[:, 1] = 0.3
    with pytest.raises(StudyError, match="sigma is 0 at point 1 of the full sample"):
        accuracy.median_error(kit, kit + 0.001, "plain", 10, level=LEVEL)

    # three samples repeat one row in some resample
    small = kit_samples(count=3, points=2)
    with pytest.raises(StudyError, match="sigma is 0 at point 0 in resample"):
        accuracy.median_error(small, small, "early", 200, level=LEVEL)


# vectorised Harrell-Davis

def test_vectorised_sigma_equals_stats():
    kit = kit_samples(count=57, points=3)
    rows = accuracy.draw_rows(57, 4)
    resampled = accuracy.resampled_sigmas(kit, rows)
    full = accuracy.sigmas(kit)
    for p in range(3):
        early, late = stats.early_late(kit[rows[2], p])
        assert resampled[2, 0, p] == pytest.approx(early, rel=1e-12)
        assert resampled[2, 1, p] == pytest.approx(late, rel=1e-12)
        assert resampled[2, 2, p] == pytest.approx(stats.plain_sigma(kit[rows[2], p]), rel=1e-12)
        assert (full["early"][p], full["late"][p]) == pytest.approx(stats.early_late(kit[:, p]), rel=1e-12)


# percentile intervals

def test_sigma_intervals_match_stats_bootstrap():
    kit = kit_samples(count=80, points=2)
    records = accuracy.sigma_intervals(kit, names(2), 300, level=LEVEL)
    assert [(record["kind"], record["name"]) for record in records][:3] == [
        ("early", "point0"), ("early", "point1"), ("late", "point0")]
    for record in records:
        assert record["low"] < record["sigma"] < record["high"]
    plain = records[4]
    expected = stats.bootstrap_interval(kit[:, 0], stats.plain_sigma, resamples=300)
    assert (plain["low"], plain["high"]) == pytest.approx(expected, rel=1e-12)


def test_median_error_of_scaled_method():
    kit = kit_samples()
    median, low, high = accuracy.median_error(kit, scaled(kit, [1.1, 1.2, 1.3, 1.4]), "late", 300, level=LEVEL)
    assert median == pytest.approx(25.0, abs=1e-9)
    assert 20.0 - 1e-9 <= low <= median <= high <= 30.0 + 1e-9
    print(f"median late error {median:.1f}% in [{low:.1f}, {high:.1f}]%")


# fixed seed

def test_same_inputs_give_the_same_band():
    kit = kit_samples()
    method = kit + 0.004 * np.random.default_rng(8).normal(size=kit.shape)
    first = compare(kit, method, names(4), resamples=300)
    second = compare(kit, method, names(4), resamples=300)
    other = compare(kit, method, names(4), resamples=300, seed=99)
    assert first == second
    assert first["multiplier"] != other["multiplier"]

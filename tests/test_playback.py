"""Model playback comparison tests"""

import math

import numpy as np
import pytest

from anvil_spread import stats
from anvil_spread.checks import playback
from anvil_spread.errors import StudyError

RECORD = {"mean_sigma": 0.2, "std_share": 0.1, "quantile_sigma": 0.3, "spearman": 0.05}
LIMITS = playback.Bounds(**RECORD)
BOUND_OF = {"mean": 0.2, "std": 0.1, "q025": 0.3, "q975": 0.3}
PROBABILITY_OF = {"q025": 0.025, "q975": 0.975}


class ListedTarget:
    """A target that is not Gaussian, given by its mean, sigma and two quantiles."""

    def __init__(self, mean, sigma, quantiles):
        self.mean = mean
        self.sigma = sigma
        self.quantiles = quantiles

    def quantile(self, p):
        return self.quantiles[p]


def normal_sample(size=400, sigma=1.0, seed=17):
    return np.random.Generator(np.random.PCG64(seed)).normal(0.0, sigma, size)


def fitting_target(sample):
    # a target that the sample meets at every statistic
    return ListedTarget(float(np.mean(sample)), stats.plain_sigma(sample),
                        {p: stats.harrell_davis(sample, p) for p in (0.025, 0.975)})


def by_name(items):
    return {item["name"].split("/")[-1]: item for item in items}


# bounds

def test_bounds_read_every_key():
    limits = playback.bounds(dict(RECORD, samples=200))
    print(f"bounds: {limits}")
    assert limits == LIMITS


@pytest.mark.parametrize("key", list(RECORD))
@pytest.mark.parametrize("value, message", [
    (None, "missing"), (True, "not a number"), (-0.1, "above zero"), (0.0, "above zero"),
    (math.nan, "not finite"), (math.inf, "not finite"), ("0.1", "not a number"),
])
def test_bounds_refusals(key, value, message):
    record = dict(RECORD)
    if value is None:
        del record[key]
    else:
        record[key] = value
    with pytest.raises(StudyError, match=f"{key} .*{message}|{key} {message}"):
        playback.bounds(record)
    print(f"{key} = {value!r} refused")


def test_bounds_refuse_other_than_a_table():
    with pytest.raises(StudyError, match="table"):
        playback.bounds([0.2, 0.1, 0.3, 0.05])
    print("list refused")


# Gaussian target

def test_gaussian_quantiles_by_hand():
    target = playback.GaussianTarget(1.0, 2.0)
    high = target.quantile(0.975)
    low = target.quantile(0.025)
    print(f"Q(0.025) {low}, Q(0.975) {high}")
    assert high == pytest.approx(1.0 + 2.0 * 1.959964, abs=1e-6)
    assert low == pytest.approx(1.0 - 2.0 * 1.959964, abs=1e-6)
    assert target.quantile(0.5) == pytest.approx(1.0, abs=1e-12)


@pytest.mark.parametrize("mean, sigma, message", [
    (0.0, 0.0, "above zero"), (0.0, -1.0, "above zero"), (math.nan, 1.0, "mean"), (0.0, True, "sigma"),
])
def test_gaussian_target_refusals(mean, sigma, message):
    with pytest.raises(StudyError, match=message):
        playback.GaussianTarget(mean, sigma)
    print(f"GaussianTarget({mean!r}, {sigma!r}) refused")


def test_gaussian_quantile_refuses_bad_probability():
    for p in (0.0, 1.0, math.nan):
        with pytest.raises(StudyError, match="p = "):
            playback.GaussianTarget(0.0, 1.0).quantile(p)
    print("probabilities outside (0, 1) refused")


def test_gaussian_spearman_by_hand():
    # asin(0.25) = 0.252680255142
    half = playback.gaussian_spearman(0.5)
    print(f"rho 0.5 gives rho_s {half}")
    assert playback.gaussian_spearman(0.0) == 0.0
    assert playback.gaussian_spearman(1.0) == pytest.approx(1.0, abs=1e-15)
    assert playback.gaussian_spearman(-1.0) == pytest.approx(-1.0, abs=1e-15)
    assert half == pytest.approx(6.0 / math.pi * 0.252680255142, abs=1e-9)
    assert playback.gaussian_spearman(-0.5) == -half


def test_gaussian_spearman_meets_a_sample():
    generator = np.random.Generator(np.random.PCG64(29))
    first = generator.standard_normal(20000)
    second = 0.5 * first + math.sqrt(0.75) * generator.standard_normal(20000)
    measured = stats.spearman(first, second)
    print(f"sample rho_s {measured:.4f}, Gaussian {playback.gaussian_spearman(0.5):.4f}")
    assert measured == pytest.approx(playback.gaussian_spearman(0.5), abs=0.02)


def test_gaussian_spearman_refusals():
    for rho in (1.2, -1.01, math.nan, True, "0.5"):
        with pytest.raises(StudyError, match="Pearson rho"):
            playback.gaussian_spearman(rho)
    print("bad Pearson rho refused")


# comparison of the four statistics

def test_compare_by_hand():
    # mean 2.5, std sqrt(5 / 3); the target sigma 2 halves both errors
    sample = [1.0, 2.0, 3.0, 4.0]
    items = playback.compare(sample, playback.GaussianTarget(2.0, 2.0), LIMITS, "dev/delvto")
    found = by_name(items)
    for item in items:
        print(f"{item['name']}: value {item['value']:.5f}, target {item['target']:.5f}, "
              f"error {item['error']:+.5f}, {item['status']}")
    assert [item["name"] for item in items] == [f"dev/delvto/{name}" for name in playback.STATISTICS]
    assert found["mean"]["error"] == pytest.approx(0.25, abs=1e-12)
    assert found["mean"]["status"] == "fail"
    assert found["std"]["value"] == pytest.approx(1.2909944487, abs=1e-9)
    assert found["std"]["error"] == pytest.approx(1.2909944487 / 2.0 - 1.0, abs=1e-9)
    assert found["std"]["target"] == 2.0
    high = stats.harrell_davis(sample, 0.975)
    assert found["q975"]["target"] == pytest.approx(2.0 + 2.0 * 1.959964, abs=1e-6)
    assert found["q975"]["error"] == pytest.approx((high - 2.0 - 2.0 * 1.959964) / 2.0, abs=1e-6)
    assert found["q975"]["error"] < 0.0
    assert found["q025"]["error"] > 0.0
    assert found["q975"]["bound"] == 0.3


@pytest.mark.parametrize("statistic", playback.STATISTICS)
@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, status", [(1.0 - 1e-6, "pass"), (1.0 + 1e-6, "fail")])
def test_each_statistic_at_its_bound(statistic, sign, share, status):
    sample = normal_sample()
    fitted = fitting_target(sample)
    error = sign * share * BOUND_OF[statistic]

    # move the one target statistic so that its error is the wanted share of its bound
    if statistic == "mean":
        fitted.mean -= error * fitted.sigma
    elif statistic == "std":
        fitted.sigma /= 1.0 + error
    else:
        p = PROBABILITY_OF[statistic]
        fitted.quantiles[p] -= error * fitted.sigma
    item = by_name(playback.compare(sample, fitted, LIMITS, "dev"))[statistic]
    print(f"{statistic} at {sign * share:+.6f} of its bound: error {item['error']:+.8f}, {item['status']}")
    assert item["error"] == pytest.approx(error, abs=1e-9)
    assert item["status"] == status


def test_twice_the_sigma_fails_std():
    sample = normal_sample(size=2000, sigma=2.0)
    found = by_name(playback.compare(sample, playback.GaussianTarget(0.0, 1.0), LIMITS, "dev"))
    print(f"std error {found['std']['error']:+.4f}, {found['std']['status']}")
    assert found["std"]["error"] == pytest.approx(1.0, abs=0.1)
    assert found["std"]["status"] == "fail"


def test_compare_refusals():
    sample = normal_sample(size=20)
    target = playback.GaussianTarget(0.0, 1.0)
    cases = [
        ((np.where(sample > 1.0, math.nan, sample), target, LIMITS), "dev holds a NaN"),
        (([0.1, 0.2], target, LIMITS), "fewer than 3"),
        (([], target, LIMITS), "dev is empty"),
        ((sample, ListedTarget(0.0, 0.0, {}), LIMITS), "sigma must be above zero"),
        ((sample, ListedTarget(0.0, -1.0, {}), LIMITS), "sigma must be above zero"),
        ((sample, ListedTarget(0.0, math.nan, {}), LIMITS), "sigma is not finite"),
        ((sample, ListedTarget(0.0, 1.0, {0.025: -2.0, 0.975: math.nan}), LIMITS), "quantile at 0.975"),
        ((sample, object(), LIMITS), "lacks a mean or sigma"),
        ((sample, target, RECORD), "must be Bounds"),
    ]
    for arguments, message in cases:
        with pytest.raises(StudyError, match=message):
            playback.compare(*arguments, "dev")
        print(f"refused: {message}")


# comparison of Spearman's rho

def test_compare_spearman_by_hand():
    # rho_s 0.8 against 0.84 and 0.86 with a bound of 0.05
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    y = [2.0, 1.0, 4.0, 3.0, 5.0]
    inside = playback.compare_spearman(x, y, 0.84, LIMITS, "m1:m2/delvto")
    past = playback.compare_spearman(x, y, 0.86, LIMITS, "m1:m2/delvto")
    above = playback.compare_spearman(x, y, 0.74, LIMITS, "m1:m2/delvto")
    print(f"inside {inside}, past {past}, above {above}")
    assert inside["name"] == "m1:m2/delvto/spearman"
    assert (inside["value"], inside["target"], inside["bound"]) == (pytest.approx(0.8), 0.84, 0.05)
    assert inside["error"] == pytest.approx(-0.04, abs=1e-12)
    assert inside["status"] == "pass"
    assert past["error"] == pytest.approx(-0.06, abs=1e-12)
    assert past["status"] == "fail"
    assert above["error"] == pytest.approx(0.06, abs=1e-12)
    assert above["status"] == "fail"


@pytest.mark.parametrize("sign", [1.0, -1.0])
@pytest.mark.parametrize("share, status", [(1.0 - 1e-6, "pass"), (1.0 + 1e-6, "fail")])
def test_spearman_at_its_bound(sign, share, status):
    x = [1.0, 2.0, 3.0, 4.0, 5.0]
    y = [2.0, 1.0, 4.0, 3.0, 5.0]
    target_rho_s = 0.8 - sign * share * 0.05
    item = playback.compare_spearman(x, y, target_rho_s, LIMITS, "pair")
    print(f"spearman at {sign * share:+.6f} of its bound: error {item['error']:+.8f}, {item['status']}")
    assert item["status"] == status


def test_compare_spearman_refusals():
    cases = [
        (([1.0, 2.0, 3.0], [4.0, 4.0, 4.0], 0.5), "y is constant"),
        (([1.0, 2.0, 3.0, 4.0], [1.0, 2.0, 3.0], 0.5), "differ in length"),
        (([1.0, math.nan, 3.0], [1.0, 2.0, 3.0], 0.5), "NaN"),
        (([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], 1.5), "outside"),
        (([1.0, 2.0, 3.0], [1.0, 2.0, 3.0], math.nan), "not finite"),
    ]
    for (x, y, target_rho_s), message in cases:
        with pytest.raises(StudyError, match=message):
            playback.compare_spearman(x, y, target_rho_s, LIMITS, "pair")
        print(f"refused: {message}")


# verdict

def item(name, error, bound):
    return {"name": name, "value": error, "target": 0.0, "error": error, "bound": bound,
            "status": "pass" if abs(error) <= bound else "fail"}


def test_verdict_passes_when_every_item_passes():
    found = playback.verdict([item("a/mean", 0.05, 0.2), item("a/std", -0.02, 0.1)])
    print(found["summary"])
    assert found["name"] == "model_playback"
    assert found["status"] == "pass"
    assert found["summary"] == "2 of 2 statistics within bounds; worst a/mean error +0.05 against bound 0.2"


def test_verdict_fails_on_one_failed_item():
    found = playback.verdict([item("a/mean", 0.05, 0.2), item("a/std", 0.15, 0.1)])
    print(found["summary"])
    assert found["status"] == "fail"
    assert found["summary"] == "1 of 2 statistics within bounds; worst a/std error +0.15 against bound 0.1"


@pytest.mark.parametrize("reverse", [False, True])
def test_verdict_worst_is_the_largest_share_of_its_bound(reverse):
    # the larger error is the smaller share of its bound
    first = [item("a/mean", 0.09, 0.2), item("a/q975", -0.25, 1.0)]
    second = [item("a/mean", 0.03, 0.2), item("a/q975", -0.25, 1.0)]
    if reverse:
        first.reverse()
        second.reverse()
    found_first = playback.verdict(first)["summary"]
    found_second = playback.verdict(second)["summary"]
    print(f"{found_first}\n{found_second}")
    assert "worst a/mean error +0.09 against bound 0.2" in found_first
    assert "worst a/q975 error -0.25 against bound 1" in found_second


def test_verdict_without_items_fails():
    found = playback.verdict([])
    print(found["summary"])
    assert found == {"name": "model_playback", "status": "fail", "items": [],
                     "summary": "nothing was played back"}


def test_verdict_refuses_garbled_items():
    garbled = item("a/mean", 0.05, 0.2)
    del garbled["bound"]
    with pytest.raises(StudyError, match="a/mean lacks bound"):
        playback.verdict([garbled])
    with pytest.raises(StudyError, match="not a dict"):
        playback.verdict([("a/mean", 0.05)])
    print("garbled items refused")


def test_played_back_gaussian_passes_end_to_end():
    generator = np.random.Generator(np.random.PCG64(41))
    delvto = generator.normal(0.004, 0.01, 4000)
    mulu0 = 0.6 * (delvto - 0.004) / 0.01 + math.sqrt(0.64) * generator.standard_normal(4000)
    items = playback.compare(delvto, playback.GaussianTarget(0.004, 0.01), LIMITS, "m1/delvto")
    items += playback.compare(mulu0, playback.GaussianTarget(0.0, 1.0), LIMITS, "m1/mulu0")
    items.append(playback.compare_spearman(delvto, mulu0, playback.gaussian_spearman(0.6), LIMITS, "m1"))
    found = playback.verdict(items)
    print(found["summary"])
    assert found["status"] == "pass"
    assert found["summary"].startswith("9 of 9 statistics within bounds")


# a parameter the model holds

@pytest.mark.parametrize("offset, status", [(0.0, "pass"), (1e-9, "pass"), (1.01e-9, "fail"), (-1.01e-9, "fail")])
def test_held_parameter_just_inside_and_past_the_tolerance(offset, status):
    sample = np.zeros(200)
    sample[17] = offset
    item = playback.compare_held(sample, 0.0, 1e-9, "corr_gauss/nfet_01v8/0.42x0.15/mulu0")
    assert item["status"] == status and item["name"].endswith("mulu0/held")
    assert item["value"] == offset and item["error"] == abs(offset)
    print(f"held mulu0 off by {offset:g}: {status}")


@pytest.mark.parametrize("sample, value, message", [
    ([0.0, float("nan"), 0.0], 0.0, "NaN or infinite"),
    ([0.0, 0.0], 0.0, "fewer than 3"),
    ([0.0, 0.0, 0.0], float("inf"), "held value is not finite"),
])
def test_held_parameter_refuses_garbled_input(sample, value, message):
    with pytest.raises(StudyError, match=message):
        playback.compare_held(sample, value, 1e-9, "gld/pfet_01v8_hvt/1x0.15/mulu0")
    print(f"refused: {message}")


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("first, second", [(0.4e-9, -0.7e-9), (0.7e-9, -0.4e-9), (-0.3e-9, 0.6e-9)])
def test_held_parameter_worst_device_in_both_orders(reverse, first, second):
    held = 0.03
    sample = np.full(200, held)
    sample[11] = held + first
    sample[143] = held + second
    if reverse:
        sample = sample[::-1].copy()
    worst = max((first, second), key=abs)
    item = playback.compare_held(sample, held, 1e-9, "gauss_vt/nfet_01v8/0.42x0.15/mulu0")
    assert item["value"] == held + worst
    assert item["error"] == pytest.approx(abs(worst), rel=1e-6)
    assert item["status"] == "pass"
    print(f"devices off by {first:+.1e} and {second:+.1e}: worst {item['value'] - held:+.1e}")

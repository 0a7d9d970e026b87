"""Stolk fit tests"""

import json
import math

import numpy as np
import pytest

from anvil_spread import stolk
from anvil_spread.errors import StudyError

GEOMETRIES = [(1.0, 0.15), (5.0, 0.5), (0.42, 0.15), (2.0, 1.0)]
C2 = 5.0  # mV um


def spread_rows(low_mV, high_mV, samples=3, centre=0.45):
    # steps of one about the centre have a sum of squares n (n**2 - 1) / 12, hence
    # a sample sigma of sqrt(n (n + 1) / 12), which is 1 for three rows and sqrt(6) for eight
    offsets = (np.arange(samples) - (samples - 1) / 2.0) / math.sqrt(samples * (samples + 1) / 12.0)
    return np.column_stack([centre + offsets * low_mV / 1000.0, centre + offsets * high_mV / 1000.0])


def synthetic(samples=400, seed=17, c2=C2):
    generator = np.random.Generator(np.random.PCG64(seed))
    x = np.array([1.0 / (math.sqrt(2.0) * math.sqrt(w * l)) for w, l in GEOMETRIES])
    return 0.45 + generator.standard_normal((samples, len(GEOMETRIES))) * c2 * x / 1000.0


# hand calculation

def test_two_geometries_match_hand_calculation():
    geometries = [(1.0, 0.15), (5.0, 0.5)]
    vt_lin = spread_rows(12.0, 1.5, samples=8)
    result = stolk.fit(geometries, vt_lin, resamples=50)

    # x = 1 / (sqrt(2) sqrt(W L)), weights 2 (N - 1) / sigma**2 with N = 8
    x1 = 1.0 / (math.sqrt(2.0) * math.sqrt(0.15))
    x2 = 1.0 / (math.sqrt(2.0) * math.sqrt(2.5))
    w1 = 14.0 / 12.0**2
    w2 = 14.0 / 1.5**2
    expected = (w1 * x1 * 12.0 + w2 * x2 * 1.5) / (w1 * x1**2 + w2 * x2**2)
    assert result["c2_mV_um"] == pytest.approx(expected, rel=1e-9)
    assert result["c2_mV_um"] == pytest.approx(4.0190955, rel=1e-7)
    print(f"c2 = {result['c2_mV_um']:.7f} mV um from the closed form and by fit")

    # each wrong variant moves c2 by far more than the tolerance
    wrong = {
        "weights 1 / sigma": (x1 * 12.0 / 12.0 + x2 * 1.5 / 1.5) / (x1**2 / 12.0 + x2**2 / 1.5),
        "x without sqrt(2)": expected / math.sqrt(2.0),
        "sigma with ddof=0": expected * math.sqrt(2.0 / 3.0),
        "unweighted": (x1 * 12.0 + x2 * 1.5) / (x1**2 + x2**2),
    }
    for name, value in wrong.items():
        assert abs(value / result["c2_mV_um"] - 1.0) > 0.05, name
        print(f"{name} would give {value:.4f} mV um and be caught")

    first, second = result["geometries"]
    assert (first["w"], first["l"]) == (1.0, 0.15) and (second["w"], second["l"]) == (5.0, 0.5)
    assert first["x_per_um"] == pytest.approx(x1, rel=1e-12)
    assert first["sigma_mV"] == pytest.approx(12.0, rel=1e-9)
    assert second["sigma_mV"] == pytest.approx(1.5, rel=1e-9)
    assert first["fitted_mV"] == pytest.approx(expected * x1, rel=1e-9)
    assert first["residual_mV"] == pytest.approx(12.0 - expected * x1, rel=1e-9)
    assert second["ratio"] == pytest.approx(1.5 / (expected * x2), rel=1e-9)


def test_one_geometry_is_sigma_over_x():
    vt_lin = spread_rows(8.0, 8.0)[:, :1]
    result = stolk.fit([(0.5, 0.5)], vt_lin, resamples=2, seed=3)
    # x = 1 / (sqrt(2) * 0.5) = sqrt(2), so c2 = 8 / sqrt(2)
    assert result["c2_mV_um"] == pytest.approx(8.0 / math.sqrt(2.0), rel=1e-9)
    assert result["geometries"][0]["ratio"] == pytest.approx(1.0, rel=1e-12)


# synthetic data

def test_known_c2_lies_in_bootstrap_interval():
    result = stolk.fit(GEOMETRIES, synthetic())
    low, high = result["interval_mV_um"]
    print(f"c2 = {result['c2_mV_um']:.3f} mV um, interval [{low:.3f}, {high:.3f}], true {C2}")
    assert low < C2 < high
    assert low < result["c2_mV_um"] < high
    assert high - low < 0.2 * C2
    assert result["samples"] == 400 and result["resamples"] == 2000


def test_result_is_plain_json():
    result = stolk.fit(GEOMETRIES, synthetic(samples=50), resamples=20)
    assert json.loads(json.dumps(result)) == result
    assert type(result["c2_mV_um"]) is float
    assert all(type(value) is float for value in result["interval_mV_um"])
    assert all(type(value) is float for entry in result["geometries"] for value in entry.values())


def test_bootstrap_repeats_with_fixed_seed():
    vt_lin = synthetic(samples=60)
    first = stolk.fit(GEOMETRIES, vt_lin, resamples=200)
    second = stolk.fit(GEOMETRIES, vt_lin, resamples=200)
    other = stolk.fit(GEOMETRIES, vt_lin, resamples=200, seed=99)
    assert first == second
    assert first["interval_mV_um"] != other["interval_mV_um"]
    assert first["c2_mV_um"] == other["c2_mV_um"]


def test_bootstrap_keeps_rows_paired():
    # with the second column twice the first and x twice as large, every resample
    # that keeps rows paired gives c2 = sigma_1 / x_1, as a fit of the first alone
    column = synthetic(samples=40)[:, :1]
    paired = stolk.fit([(1.0, 1.0), (0.5, 0.5)], np.hstack([column, 0.9 + 2.0 * (column - 0.45)]), resamples=300)
    alone = stolk.fit([(1.0, 1.0)], column, resamples=300)
    assert paired["c2_mV_um"] == pytest.approx(alone["c2_mV_um"], rel=1e-12)
    assert paired["interval_mV_um"] == pytest.approx(alone["interval_mV_um"], rel=1e-12)
    print(f"paired interval {paired['interval_mV_um']} equals the single-geometry interval")


# largest departure

def entries(*ratios):
    return {"geometries": [{"w": 1.0 + k, "l": 0.15, "ratio": ratio} for k, ratio in enumerate(ratios)]}


@pytest.mark.parametrize(
    "ratios, worst",
    [
        ((2.0, 0.45), 0.45),
        ((0.45, 2.0), 0.45),
        ((0.5, 2.2), 2.2),
        ((2.2, 0.5), 2.2),
        ((1.1, 0.95, 1.3), 1.3),
        ((1.3, 0.7, 1.1), 0.7),
    ],
)
def test_largest_departure_on_log_scale(ratios, worst):
    assert stolk.largest_departure(entries(*ratios))["ratio"] == worst
    print(f"{ratios}: {worst} departs most")


def test_largest_departure_of_fit():
    result = stolk.fit(GEOMETRIES, synthetic(samples=80), resamples=20)
    chosen = stolk.largest_departure(result)
    distances = [abs(math.log(entry["ratio"])) for entry in result["geometries"]]
    assert chosen is result["geometries"][int(np.argmax(distances))]


@pytest.mark.parametrize(
    "result, message",
    [
        ({}, "no geometries"),
        (None, "no geometries"),
        ({"geometries": []}, "empty"),
        ({"geometries": [{"w": 1.0}]}, "geometry 0 has no ratio"),
        (entries(1.0, math.nan), "geometry 1 has ratio = nan"),
        (entries(0.0), "ratio = 0.0"),
        (entries(-2.0), "ratio = -2.0"),
        (entries("2"), "ratio = '2'"),
    ],
)
def test_largest_departure_refuses_garbled_result(result, message):
    with pytest.raises(StudyError, match=message):
        stolk.largest_departure(result)


# refusals

def test_three_samples_and_two_resamples_pass():
    result = stolk.fit([(1.0, 0.15), (5.0, 0.5)], spread_rows(12.0, 1.5), resamples=2, seed=1)
    assert result["resamples"] == 2 and result["samples"] == 3


@pytest.mark.parametrize(
    "geometries, vt_lin, message",
    [
        ([(1.0, 0.15)], spread_rows(5.0, 5.0), r"shape \(3, 2\), not \(N, 1\)"),
        ([(1.0, 0.15), (5.0, 0.5)], [0.4, 0.41, 0.42], r"shape \(3,\)"),
        ([(1.0, 0.15), (5.0, 0.5)], spread_rows(5.0, 5.0)[:2], "2 samples, fewer than 3"),
        ([], np.zeros((3, 0)), "geometries is empty"),
        ([(1.0, 0.15), (5.0, 0.5)], np.where([[True, False]] * 3, spread_rows(5.0, 5.0), math.nan), "NaN"),
        ([(1.0, 0.15), (5.0, 0.5)], spread_rows(5.0, 5.0) + [[0.0, 0.0], [math.inf, 0.0], [0.0, 0.0]], "infinite"),
        ([(1.0, 0.15), (5.0, 0.5)], [["a", "b"]] * 3, "not an array"),
        ([(0.0, 0.15), (5.0, 0.5)], spread_rows(5.0, 5.0), "w = 0.0 um, not above 0"),
        ([(1.0, 0.15), (5.0, -0.5)], spread_rows(5.0, 5.0), "geometry 1 has l = -0.5 um"),
        ([(1.0, math.nan), (5.0, 0.5)], spread_rows(5.0, 5.0), "l = nan, not a finite number"),
        ([(1.0, "0.15"), (5.0, 0.5)], spread_rows(5.0, 5.0), "not a finite number"),
        ([(1.0,), (5.0, 0.5)], spread_rows(5.0, 5.0), r"geometry 0 = \(1.0,\) is not a pair"),
        (5.0, spread_rows(5.0, 5.0), "not a sequence"),
        ([(1.0, 0.15), (5.0, 0.5)], spread_rows(5.0, 0.0), "no spread at w = 5 um, l = 0.5 um"),
        ([(1.0, 0.15), (5.0, 0.5)], spread_rows(0.0, 5.0), "no spread at w = 1 um, l = 0.15 um"),
    ],
)
def test_bad_inputs_fail(geometries, vt_lin, message):
    with pytest.raises(StudyError, match=message):
        stolk.fit(geometries, vt_lin, resamples=10)
    print("refused:", message.replace("\\", ""))


@pytest.mark.parametrize("resamples", [1, 0, 2.5, True, "2000"])
def test_bad_resamples_fail(resamples):
    with pytest.raises(StudyError, match="resamples"):
        stolk.fit([(1.0, 0.15)], spread_rows(5.0, 5.0)[:, :1], resamples=resamples)


def test_resample_without_spread_fails():
    # three samples draw one row three times in one resample of nine
    with pytest.raises(StudyError, match=r"resample \d+ has no VT_lin spread at w = 1 um, l = 0.15 um"):
        stolk.fit([(1.0, 0.15)], spread_rows(5.0, 5.0)[:, :1], resamples=2000)

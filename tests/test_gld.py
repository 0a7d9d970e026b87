"""Generalized lambda method tests"""

import math

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.stats import norm

from anvil_spread import methods, stats
from anvil_spread.errors import StudyError
from anvil_spread.methods import gld

LABEL = "shift pairs: nfet_01v8 0.42x0.15"
SKEWED = [(0.0, 1.0, 0.02, 0.4), (0.0, 1.0, 0.4, 0.02)]  # long lower tail, then long upper tail


def uniforms(size, seed):
    return np.random.Generator(np.random.PCG64(seed)).uniform(size=size)


def normals(size, seed):
    return np.random.Generator(np.random.PCG64(seed)).standard_normal(size)


def fmkl_sample(lambdas, size, seed):
    return gld.quantile(uniforms(size, seed), lambdas)


def quadrature_moments(lambdas):
    # split at the median so that each half holds one logarithmic end
    def integral(function):
        return sum(quad(function, low, high, epsabs=0.0, epsrel=1e-10, limit=200)[0]
                   for low, high in ((0.0, 0.5), (0.5, 1.0)))

    mean = integral(lambda u: gld.quantile(u, lambdas))
    second, third, fourth = (integral(lambda u, k=k: (gld.quantile(u, lambdas) - mean) ** k) for k in (2, 3, 4))
    return mean, second, third / second**1.5, fourth / second**2


def entry(delvto, mulu0, rho):
    copula = 2.0 * math.sin(math.pi * rho / 6.0)
    return {"delvto": list(delvto), "mulu0": list(mulu0), "spearman": rho, "copula": copula}


@pytest.fixture(scope="module")
def near_normal():
    sample = 0.002 + 0.012 * normals(100000, 3)
    return sample, gld.fit_one(sample, LABEL + " delvto")


# moments

def test_uniform_moments_by_hand():
    # lambda3 = lambda4 = 1 is uniform on [lambda1 - 1/lambda2, lambda1 + 1/lambda2]
    lambdas = [0.3, 2.5, 1.0, 1.0]
    mean, variance, skewness, kurtosis = gld.moments(lambdas)
    assert mean == pytest.approx(0.3, rel=1e-14)
    assert variance == pytest.approx(1.0 / (3.0 * 2.5**2), rel=1e-12)
    assert skewness == pytest.approx(0.0, abs=1e-12)
    assert kurtosis == pytest.approx(1.8, rel=1e-12)
    assert gld.quantile(0.25, lambdas) == pytest.approx(0.3 - 0.5 / 2.5, rel=1e-14)
    print(f"uniform: mean {mean}, variance {variance:.6f}, kurtosis {kurtosis:.12f}")


def test_logistic_moments_at_zero_by_hand():
    # lambda3 = lambda4 = 0 is the logistic of scale 1/lambda2
    mean, variance, skewness, kurtosis = gld.moments([-0.1, 2.0, 0.0, 0.0])
    assert mean == pytest.approx(-0.1, rel=1e-14)
    assert variance == pytest.approx(math.pi**2 / 12.0, rel=1e-13)
    assert skewness == pytest.approx(0.0, abs=1e-13)
    assert kurtosis == pytest.approx(4.2, rel=1e-13)
    print(f"logistic: variance {variance:.12f} against pi^2/12, kurtosis {kurtosis:.12f}")


@pytest.mark.parametrize(
    "lambda3, lambda4",
    [
        (0.35, 0.05),        # both terms by beta functions
        (0.0, 0.3),          # lambda3 at 0, by its series
        (1e-9, 0.3),         # lambda3 near 0, where the beta terms cancel to nothing
        (0.3, -1e-9),
        (-0.04, 0.02),       # both near 0
        (0.0999999, 0.3),    # either side of the switch to the series
        (0.1000001, 0.3),
        (1.5, 0.6),
    ],
)
def test_moments_match_quadrature(lambda3, lambda4):
    lambdas = [0.7, 1.3, lambda3, lambda4]
    found = gld.moments(lambdas)
    expected = quadrature_moments(lambdas)
    assert found[0] == pytest.approx(expected[0], rel=1e-12)
    assert found[1] == pytest.approx(expected[1], rel=1e-9)
    assert found[2] == pytest.approx(expected[2], abs=1e-9)
    assert found[3] == pytest.approx(expected[3], rel=1e-9)
    worst = max(abs(a - b) / max(abs(b), 1.0) for a, b in zip(found, expected))
    print(f"lambda3 {lambda3:g}, lambda4 {lambda4:g}: moments within {worst:.1e} of quadrature")


@pytest.mark.parametrize("order", [0, 1])
def test_moments_region_limits(order):
    def shapes(low):
        return (low, 0.3) if order == 0 else (0.3, low)

    # just inside, where the kurtosis is finite but huge
    _, _, _, kurtosis = gld.moments([0.0, 1.0, *shapes(-0.25 + 1e-6)])
    assert math.isfinite(kurtosis) and kurtosis > 1e3
    for low in (-0.25, -0.25 - 1e-12, -0.4):
        with pytest.raises(StudyError, match=r"min\(lambda3, lambda4\) above -0.25"):
            gld.moments([0.0, 1.0, *shapes(low)])
    print(f"shapes {shapes('x')}: -1/4 + 1e-6 gives kurtosis {kurtosis:.3g}, -1/4 fails")


def test_mean_sigma_follows_moments():
    lambdas = [0.01, 40.0, 0.05, 0.3]
    mean, variance, _, _ = gld.moments(lambdas)
    assert gld.mean_sigma(lambdas) == (mean, math.sqrt(variance))
    print(f"mean {mean:.6f}, sigma {math.sqrt(variance):.6f}")


# fit

@pytest.mark.parametrize("known", SKEWED)
def test_fit_recovers_both_tails_of_skewed_sample(known):
    sample = fmkl_sample(known, 200000, 11)
    fitted = gld.fit_one(sample, LABEL + " delvto")
    sigma = gld.mean_sigma(known)[1]

    # at 200,000 values the fitted tail scatters by about 0.012 sigma from seed to seed, so allow four times that
    bound = 0.05
    misses = [abs(gld.quantile(p, fitted) - gld.quantile(p, known)) / sigma for p in (0.01, 0.99)]
    assert max(misses) < bound

    # a Gaussian of the same mean and sigma misses both tails by more than ten times the bound
    mean = gld.mean_sigma(known)[0]
    gaussian = [abs(mean + sigma * norm.ppf(p) - gld.quantile(p, known)) / sigma for p in (0.01, 0.99)]
    assert min(gaussian) > 10.0 * bound
    assert (fitted[2] < fitted[3]) == (known[2] < known[3])
    print(f"lambda3 {known[2]}, lambda4 {known[3]}: fitted {fitted[2]:.4f}, {fitted[3]:.4f}, 1% and 99% "
          f"quantiles {misses[0]:.4f} and {misses[1]:.4f} sigma off, a Gaussian's {min(gaussian):.2f} or more")


def test_near_normal_fit(near_normal):
    sample, fitted = near_normal

    # at 100,000 values the shape scatters by about 0.003 around the normal's 0.1349
    assert fitted[2] == pytest.approx(gld.NORMAL_SHAPE, abs=0.015)
    assert fitted[3] == pytest.approx(gld.NORMAL_SHAPE, abs=0.015)

    # the FMKL itself is 0.009 sigma off the normal at 2.5%, and sampling adds about 0.005 sigma
    for p in (0.025, 0.975):
        expected = 0.002 + 0.012 * norm.ppf(p)
        assert abs(gld.quantile(p, fitted) - expected) < 0.04 * 0.012
    print(f"normal sample fits lambda3 {fitted[2]:.4f}, lambda4 {fitted[3]:.4f}")


def test_fit_keeps_mean_and_sigma(near_normal):
    sample, fitted = near_normal
    mean, sigma = gld.mean_sigma(fitted)
    assert mean == pytest.approx(float(np.mean(sample)), rel=1e-9)
    assert sigma == pytest.approx(stats.plain_sigma(sample), rel=1e-9)
    print(f"fitted mean {mean:.6f} and sigma {sigma:.6f} are the sample's")


@pytest.mark.parametrize("column, name", [(0, "delvto"), (1, "mulu0")])
def test_heavy_tailed_sample_fails(column, name):
    # lambda3 = -0.4 has no third or fourth moment, and the nearest FMKL inside the region presses on -1/4
    pairs = 0.01 * normals((20000, 2), 5)
    pairs[:, column] = fmkl_sample((0.0, 1.0, -0.4, 0.3), 20000, 6)
    pattern = (rf"shift pairs: pfet_01v8_hvt 1x0.15 {name}: no FMKL with min\(lambda3, lambda4\) above -0.25 has "
               r"skewness -6.357 and kurtosis 89.25; the nearest, lambda3 = -0.2")
    with pytest.raises(StudyError, match=pattern) as raised:
        gld.fit({"pfet_01v8_hvt": {"1x0.15": pairs}})
    print(f"refused: {raised.value}")


@pytest.mark.parametrize("column, name", [(0, "delvto"), (1, "mulu0")])
def test_sample_of_symmetric_heavy_tails_fails(column, name):
    # lambda3 = lambda4 = -0.45 gives a sample kurtosis past every FMKL up to lambda = 1000
    pairs = 0.01 * normals((20000, 2), 5)
    pairs[:, column] = fmkl_sample((0.0, 1.0, -0.45, -0.45), 20000, 6)
    pattern = (rf"shift pairs: pfet_01v8_hvt 1x0.15 {name}: no FMKL with min\(lambda3, lambda4\) above -0.25 has "
               r"skewness 26.47 and kurtosis 1536")
    with pytest.raises(StudyError, match=pattern) as raised:
        gld.fit({"pfet_01v8_hvt": {"1x0.15": pairs}})
    print(f"refused: {raised.value}")


@pytest.mark.parametrize("column, name", [(0, "delvto"), (1, "mulu0")])
def test_kurtosis_no_fmkl_reaches_fails(column, name):
    # two narrow humps have a kurtosis near 1, below the FMKL's least of about 1.75
    pairs = 0.01 * normals((1000, 2), 7)
    pairs[:, column] = np.where(uniforms(1000, 8) < 0.5, -1.0, 1.0) + 0.05 * normals(1000, 9)
    pattern = (rf"shift pairs: nfet_01v8 0.65x0.15 {name}: no FMKL .* kurtosis 1.016; "
               r"the nearest, .* has 0.03614 and 1.755")
    with pytest.raises(StudyError, match=pattern) as raised:
        gld.fit({"nfet_01v8": {"0.65x0.15": pairs}})
    print(f"refused: {raised.value}")


def test_three_values_pass_the_count_but_no_fmkl():
    # three values have a kurtosis of at most 1.5
    with pytest.raises(StudyError, match=r"delvto: no FMKL .* kurtosis 1.5;"):
        gld.fit({"nfet_01v8": {"0.42x0.15": [[0.01, 0.0], [0.02, 0.01], [0.04, 0.03]]}})
    print("three pairs pass the count and fail the kurtosis")


@pytest.mark.parametrize(
    "pairs, message",
    [
        ([[0.01, 0.0], [0.02, 0.01]], "delvto has 2 values, fewer than 3"),
        ([[0.01, 0.0], [0.02, math.nan], [0.0, 0.0], [0.03, 0.01]], "mulu0 holds a NaN or infinite value"),
        ([[0.01, 0.0], [0.02, 0.0], [0.0, math.inf], [0.03, 0.01]], "mulu0 holds a NaN or infinite value"),
        ([[0.01, 0.0], [0.01, 0.02], [0.01, 0.03], [0.01, 0.01]], "delvto has no spread, every value is 0.01"),
        ([[0.01, 0.0], [0.01, 0.0], [0.01, 0.0], [0.01, 0.0]], "delvto has no spread, every value is 0.01"),
        ([0.01, 0.02, 0.03], r"must be an \(N, 2\) array"),
        ([["a", "b"], ["c", "d"], ["e", "f"]], "not an array of numbers"),
    ],
)
def test_fit_refusals(pairs, message):
    with pytest.raises(StudyError, match=rf"{LABEL}.*{message}"):
        gld.fit({"nfet_01v8": {"0.42x0.15": pairs}})
    print(f"refused: {message}")


def test_one_value_apart_is_spread():
    # four values, one of them apart, pass the spread check and meet no FMKL
    with pytest.raises(StudyError, match=r"delvto: no FMKL .* skewness 1.155 and kurtosis 2.333"):
        gld.fit({"nfet_01v8": {"0.42x0.15": [[0.01, 0.0], [0.01, 0.01], [0.01, 0.03], [0.011, 0.02]]}})
    print("one value apart passes the spread check")


def test_fit_refuses_empty_mappings():
    for pairs, message in (({}, "no device types"), ({"nfet_01v8": {}}, "nfet_01v8 has no geometries")):
        with pytest.raises(StudyError, match=message):
            gld.fit(pairs)
    print("empty mappings fail")


# copula and draws

@pytest.mark.parametrize("r", [0.6, -0.6])
def test_draws_keep_spearman(r):
    # source pairs with skewed marginals tied by a Gaussian copula
    z = normals((3000, 2), 12)
    tied = r * z[:, 0] + math.sqrt(1 - r**2) * z[:, 1]
    pairs = np.column_stack([gld.quantile(norm.cdf(z[:, 0]), (0.0, 80.0, 0.05, 0.3)),
                             gld.quantile(norm.cdf(tied), (0.0, 30.0, 0.3, 0.1))])
    fitted = gld.fit({"nfet_01v8": {"0.42x0.15": pairs}})["nfet_01v8"]["0.42x0.15"]
    assert fitted["spearman"] == stats.spearman(pairs[:, 0], pairs[:, 1])
    assert fitted["copula"] == 2.0 * math.sin(math.pi * fitted["spearman"] / 6.0)

    # a Spearman correlation of N draws has a standard error below 1/sqrt(N), so allow three of them
    count = 4000
    drawn = np.array([gld.draw(fitted, z_vt, z_mu) for z_vt, z_mu in normals((count, 2), 13)])
    found = stats.spearman(drawn[:, 0], drawn[:, 1])
    assert abs(found - fitted["spearman"]) < 3.0 / math.sqrt(count)
    print(f"{count} draws: Spearman {found:+.4f} against fitted {fitted['spearman']:+.4f}")


def test_copula_by_hand():
    fitted = entry((0.0, 100.0, 0.13, 0.13), (0.0, 20.0, 0.2, 0.1), 0.5)
    r = 2.0 * math.sin(math.pi / 12.0)
    _, mulu0 = gld.draw(fitted, 1.2, -0.7)
    expected = gld.quantile(norm.cdf(r * 1.2 + math.sqrt(1.0 - r**2) * -0.7), fitted["mulu0"])
    assert mulu0 == pytest.approx(expected, rel=1e-14)
    print(f"spearman 0.5 gives copula {r:.6f}")


def test_delvto_monotone_in_z_vt():
    fitted = entry((0.001, 90.0, 0.05, 0.35), (0.0, 20.0, 0.2, 0.1), -0.4)
    z = np.linspace(-5.0, 5.0, 101)
    delvto = np.array([gld.draw(fitted, z_vt, 0.3)[0] for z_vt in z])
    assert np.all(np.diff(delvto) > 0.0)
    assert {gld.draw(fitted, 1.1, z_mu)[0] for z_mu in (-3.0, 0.0, 2.5)} == {gld.draw(fitted, 1.1, 0.0)[0]}
    print(f"delvto rises from {delvto[0]:.5f} to {delvto[-1]:.5f} over z_vt -5 to 5")


def test_zero_normals_give_medians():
    fitted = entry((0.001, 90.0, 0.05, 0.35), (-0.002, 20.0, 0.3, 0.1), 0.7)
    delvto, mulu0 = gld.draw(fitted, 0.0, 0.0)
    assert delvto == gld.quantile(0.5, fitted["delvto"])
    assert mulu0 == gld.quantile(0.5, fitted["mulu0"])
    assert type(delvto) is float and type(mulu0) is float
    print(f"medians {delvto:.6f}, {mulu0:.6f}")


def test_flipped_lambda3_changes_spread(near_normal):
    _, fitted = near_normal
    right = entry(fitted, fitted, 0.0)
    flipped = entry([fitted[0], fitted[1], -fitted[2], fitted[3]], fitted, 0.0)

    # draw both with the same threshold normals
    z = normals(5000, 14)
    kept = np.array([gld.draw(right, z_vt, 0.0)[0] for z_vt in z])
    changed = np.array([gld.draw(flipped, z_vt, 0.0)[0] for z_vt in z])
    sigma = float(np.std(kept, ddof=1))
    ratio = float(np.std(changed, ddof=1)) / sigma
    shift = float(np.quantile(changed, 0.025) - np.quantile(kept, 0.025)) / sigma
    assert ratio > 1.2
    assert abs(shift) > 0.6
    print(f"flipped lambda3: sigma {ratio:.3f} times, 2.5% quantile moved {shift:+.3f} sigma")


@pytest.mark.xfail(strict=True, reason="the kurtosis of 400 normal values scatters enough to fit lambda3 near "
                                       "0.07, where flipping it moves sigma by 14%; 4 of seeds 0 to 29 fall below 20%")
def test_flipped_lambda3_on_400_values_changes_spread():
    fitted = gld.fit_one(0.002 + 0.012 * normals(400, 11), LABEL + " delvto")
    flipped = [fitted[0], fitted[1], -fitted[2], fitted[3]]
    ratio = gld.mean_sigma(flipped)[1] / gld.mean_sigma(fitted)[1]
    print(f"400 values fit lambda3 {fitted[2]:.3f}, and the flip moves sigma {ratio:.3f} times")
    assert ratio > 1.2


# refused entries and normals

GOOD = entry((0.001, 90.0, 0.13, 0.14), (0.0, 20.0, 0.12, 0.15), 0.3)


@pytest.mark.parametrize(
    "change, message",
    [
        ({"copula": None}, "entry lacks copula"),
        ({"spearman": None}, "entry lacks spearman"),
        ({"delvto": [0.001, 90.0, 0.13]}, r"delvto has shape \(3,\), not \(4,\)"),
        ({"mulu0": [0.0, 20.0, 0.12, 0.15, 0.0]}, r"mulu0 has shape \(5,\)"),
        ({"delvto": [0.001, math.nan, 0.13, 0.14]}, "delvto = .* holds a NaN"),
        ({"mulu0": [0.0, 20.0, math.inf, 0.15]}, "mulu0 = .* holds a NaN or infinite"),
        ({"delvto": [0.001, 0.0, 0.13, 0.14]}, "delvto: lambda2 = 0.0 is not above 0"),
        ({"mulu0": [0.0, -20.0, 0.12, 0.15]}, "mulu0: lambda2 = -20.0 is not above 0"),
        ({"delvto": [0.001, 90.0, -0.25, 0.14]}, r"delvto: .* min\(lambda3, lambda4\) above -0.25"),
        ({"mulu0": [0.0, 20.0, 0.12, -0.3]}, r"mulu0: .* min\(lambda3, lambda4\) above -0.25"),
        ({"delvto": "0.1"}, r"delvto has shape \(\)"),
        ({"spearman": 1.0 + 1e-9, "copula": 1.0}, "spearman = .* is beyond 1"),
        ({"copula": 1.0 + 1e-9}, "copula = .* is beyond 1"),
        ({"copula": 0.3}, "copula = 0.3 does not follow from spearman = 0.3"),
        ({"spearman": math.nan}, "spearman = nan is not finite"),
        ({"copula": True}, "copula = True is not a number"),
    ],
)
def test_draw_refusals(change, message):
    garbled = {**GOOD, **change}
    for key, value in change.items():
        if value is None:
            del garbled[key]
    with pytest.raises(StudyError, match=message):
        gld.draw(garbled, 0.5, 0.5)
    print(f"refused: {message}")


def test_full_correlation_passes():
    for rho in (1.0, -1.0):
        full = {**GOOD, "spearman": rho, "copula": rho}
        _, mulu0 = gld.draw(full, 1.5, 2.0)
        assert mulu0 == gld.quantile(norm.cdf(math.copysign(1.5, rho)), GOOD["mulu0"])
    print("spearman of +1 and -1 follow z_vt alone")


@pytest.mark.parametrize(
    "z_vt, z_mu, message",
    [
        (math.nan, 0.0, "z_vt = nan is not finite"),
        (0.0, math.inf, "z_mu = inf is not finite"),
        (9.0, 0.0, "z_vt = 9.0 is too far out"),
        (-40.0, 0.0, "z_vt = -40.0 is too far out"),
        (0.0, "1", "z_mu = '1' is not a number"),
    ],
)
def test_draw_refuses_normals(z_vt, z_mu, message):
    with pytest.raises(StudyError, match=message):
        gld.draw(GOOD, z_vt, z_mu)
    print(f"refused: {message}")


def test_far_normals_inside_pass():
    # Phi(8) is still below 1 and Phi(-37) above 0
    high, _ = gld.draw(GOOD, 8.0, 0.0)
    low, _ = gld.draw(GOOD, -37.0, 0.0)
    assert low < gld.quantile(0.5, GOOD["delvto"]) < high
    print(f"z_vt 8 and -37 draw {high:.4f} and {low:.4f}")


@pytest.mark.parametrize(
    "u, lambdas, message",
    [
        (0.0, GOOD["delvto"], "outside"),
        (1.0, GOOD["delvto"], "outside"),
        ([0.5, math.nan], GOOD["delvto"], "outside"),
        (0.5, [0.0, 1.0, 0.1], r"shape \(3,\)"),
        (0.5, [0.0, 0.0, 0.1, 0.1], "lambda2 = 0.0 is not above 0"),
    ],
)
def test_quantile_refusals(u, lambdas, message):
    with pytest.raises(StudyError, match=message):
        gld.quantile(u, lambdas)
    print(f"refused: {message}")


# model files

def test_model_round_trip(tmp_path, near_normal):
    sample, _ = near_normal
    pairs = np.column_stack([sample[:2000], 0.5 * sample[:2000] + 0.01 * normals(2000, 15)])
    devices = gld.fit({"nfet_01v8": {"0.42x0.15": pairs}})
    path = tmp_path / "gld.json"
    methods.write_model(path, "gld", "tt_025C_1v80", devices)
    read = methods.read_model(path, "gld")
    assert read == devices
    assert sorted(read["nfet_01v8"]["0.42x0.15"]) == sorted(gld.KEYS)

    # draw through the shared dispatch
    shifts = methods.shifts("gld", read, [("nfet_01v8", 0.42, 0.15)], [0.8], [-0.3])
    assert shifts == [gld.draw(devices["nfet_01v8"]["0.42x0.15"], 0.8, -0.3)]
    print(f"gld model survives writing and reading, and draws {shifts[0][0]:.6f}, {shifts[0][1]:.6f}")


# a mulu0 the re-extraction holds

def held_pairs(value):
    pairs = 0.01 * normals((2000, 2), 21)
    pairs[:, 1] = value
    return pairs


@pytest.mark.parametrize("value", [0.0, 0.02])
def test_flat_mulu0_is_held_at_its_value(value):
    entry = gld.fit({"pfet_01v8_hvt": {"0.42x0.15": held_pairs(value)}})["pfet_01v8_hvt"]["0.42x0.15"]
    assert entry["mulu0"] == [value] and entry["spearman"] == 0.0 and entry["copula"] == 0.0
    assert gld.held(entry) == value
    for z_vt, z_mu in ((-2.0, 1.5), (0.3, -0.7)):
        delvto, mulu0 = gld.draw(entry, z_vt, z_mu)
        assert mulu0 == value
        assert delvto == pytest.approx(gld.quantile(float(norm.cdf(z_vt)), entry["delvto"]), rel=1e-12)
    print(f"a flat mulu0 of {value} is held and delvto still follows its FMKL")


def test_held_mulu0_refuses_a_rank_correlation():
    entry = gld.fit({"pfet_01v8_hvt": {"0.42x0.15": held_pairs(0.0)}})["pfet_01v8_hvt"]["0.42x0.15"]
    with pytest.raises(StudyError, match="held mulu0 has no rank correlation"):
        gld.draw({**entry, "spearman": 0.5, "copula": gld._copula(0.5)}, 0.0, 0.0)
    with pytest.raises(StudyError, match="held mulu0 = 'x' is not a number"):
        gld.draw({**entry, "mulu0": ["x"]}, 0.0, 0.0)
    print("a held mulu0 with a rank correlation, or garbled, is refused")


def test_draws_over_arrays_equal_each_draw():
    entry = gld.fit({"special_nfet_01v8": {"0.36x0.15": 0.01 * normals((2000, 2), 27) @ [[1.0, 0.4], [0.0, 1.0]]}})[
        "special_nfet_01v8"]["0.36x0.15"]
    held_entry = gld.fit({"pfet_01v8_hvt": {"0.42x0.15": held_pairs(0.0)}})["pfet_01v8_hvt"]["0.42x0.15"]
    z_vt, z_mu = normals(7, 28), normals(7, 29)
    for chosen in (entry, held_entry):
        delvto, mulu0 = gld.draws(chosen, z_vt, z_mu)
        one_by_one = np.array([gld.draw(chosen, a, b) for a, b in zip(z_vt, z_mu)])
        assert np.array_equal(delvto, one_by_one[:, 0]) and np.array_equal(mulu0, one_by_one[:, 1])
    with pytest.raises(StudyError, match="z_vt = 40.0 is too far out"):
        gld.draws(entry, [0.0, 40.0], [0.0, 0.0])
    with pytest.raises(StudyError, match=r"z_mu has shape \(1,\)"):
        gld.draws(entry, [0.0, 1.0], [0.0])
    print("array draws equal the draws one by one, held mulu0 included")

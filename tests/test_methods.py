"""Method pairing and model tests"""

import json
import math
import zlib

import numpy as np
import pytest

from anvil_spread import methods
from anvil_spread.errors import StudyError
from anvil_spread.methods import PairingError, corr_gauss, gauss_vt

CELL = "sky130_fd_sc_hd__dfrtp_1"

# kit sigma of each device type and geometry, V
KIT_SIGMA = {
    ("nfet_01v8", "0.42x0.15"): 0.0123,
    ("nfet_01v8", "0.65x0.15"): 0.0091,
    ("pfet_01v8_hvt", "1x0.15"): 0.0157,
    ("special_nfet_01v8", "0.42x0.15"): 0.0110,
}
TRANSISTORS = [
    ("nfet_01v8", 0.42, 0.15),
    ("nfet_01v8", 0.65, 0.15),
    ("pfet_01v8_hvt", 1.0, 0.15),
    ("nfet_01v8", 0.42, 0.15),
    ("special_nfet_01v8", 0.42, 0.15),
    ("pfet_01v8_hvt", 1.0, 0.15),
]
NOMINAL = np.array([0.0, 0.0, 0.0, 0.0, 0.4734, 0.0])  # special_nfet_01v8 is varied by vth0


def kit_samples(samples=40, seed=3):
    devices = [device for device, _, _ in TRANSISTORS]
    sigma = np.array([KIT_SIGMA[(device, methods.geometry_key(w, l))] for device, w, l in TRANSISTORS])
    generator = np.random.Generator(np.random.PCG64(seed))
    drawn = NOMINAL + sigma * generator.standard_normal((samples, len(TRANSISTORS)))
    return drawn, sigma, devices


def gauss_model(sigmas):
    model = {}
    for (device, key), sigma in sigmas.items():
        model.setdefault(device, {})[key] = {"sigma_delvto": sigma}
    return model


def corr_entry(m_d, m_u, s_d, s_u, rho):
    c_du = rho * s_d * s_u
    return {"mean": [m_d, m_u], "covariance": [[s_d**2, c_du], [c_du, s_u**2]]}


# pairing with the kit

def test_pairing_reproduces_kit():
    drawn, sigma, devices = kit_samples()
    z = methods.normals(drawn, NOMINAL, sigma, devices)
    model = gauss_model(KIT_SIGMA)
    worst = 0.0
    for k in range(drawn.shape[0]):
        z_mu = methods.mobility_normals(7, "gauss_vt", CELL, k + 1, len(TRANSISTORS))
        pairs = methods.shifts("gauss_vt", model, TRANSISTORS, z[k], z_mu)
        delvto = np.array([pair[0] for pair in pairs])
        expected = drawn[k] - NOMINAL

        # allow the last bit or two that dividing by sigma and multiplying back may lose
        np.testing.assert_allclose(delvto, expected, rtol=1e-15, atol=0.0)
        assert all(pair[1] == 0.0 for pair in pairs)
        worst = max(worst, float(np.max(np.abs(delvto - expected))))
    print(f"gauss_vt at kit sigma gives drawn - nominal on {drawn.size} shifts, worst {worst:.1e} V apart")


def test_pairing_at_another_sigma_differs():
    drawn, sigma, devices = kit_samples()
    z = methods.normals(drawn, NOMINAL, sigma, devices)
    model = gauss_model({**KIT_SIGMA, ("nfet_01v8", "0.65x0.15"): KIT_SIGMA[("nfet_01v8", "0.42x0.15")]})
    pairs = methods.shifts("gauss_vt", model, TRANSISTORS, z[0], np.zeros(len(TRANSISTORS)))
    assert pairs[1][0] != pytest.approx(drawn[0, 1] - NOMINAL[1], rel=1e-3)
    assert pairs[0][0] == pytest.approx(drawn[0, 0] - NOMINAL[0], rel=1e-15)
    print("the sigma of another geometry does not reproduce the kit")


def test_normals_hand_case():
    devices = ["nfet_01v8", "nfet_01v8"]
    drawn = np.array([[0.07, 0.01], [0.01, 0.07]])
    nominal = np.array([0.01, 0.07])
    sigma = np.array([0.03, 0.03])
    z = methods.normals(drawn, nominal, sigma, devices)
    assert z.shape == (2, 2)
    assert z[0, 0] == pytest.approx(2.0, rel=1e-12)
    assert z[0, 1] == pytest.approx(-2.0, rel=1e-12)
    assert z[1, 0] == 0.0 and z[1, 1] == 0.0
    print("(0.07 - 0.01) / 0.03 = 2 and its swap = -2")


def test_flat_device_type_raises():
    drawn, sigma, devices = kit_samples(samples=5)
    drawn[:, [2, 5]] = NOMINAL[[2, 5]] + 0.004
    with pytest.raises(PairingError, match=r"pfet_01v8_hvt: the normals of delvto have no spread") as raised:
        methods.normals(drawn, NOMINAL, sigma, devices)
    assert "nfet_01v8:" not in str(raised.value)
    print(f"flat pfet_01v8_hvt raises: {raised.value}")


def test_special_nfet_read_from_delvto_raises():
    drawn, sigma, devices = kit_samples(samples=5)
    drawn[:, 4] = NOMINAL[4]
    with pytest.raises(PairingError, match=r"special_nfet_01v8: the normals of vth0 have no spread, all are 0"):
        methods.normals(drawn, NOMINAL, sigma, devices)
    print("special_nfet_01v8 with every normal 0 raises")


@pytest.mark.parametrize("position", [0, -1])
def test_one_differing_value_is_spread(position):
    drawn = np.full((4, 2), 0.02)
    drawn[position, position] = 0.021
    z = methods.normals(drawn, np.zeros(2), np.full(2, 0.01), ["nfet_01v8", "nfet_01v8"])
    assert np.ptp(z) == pytest.approx(0.1, rel=1e-9)
    print(f"one value apart at sample {position} passes")


def test_missing_normal_raises():
    drawn, sigma, devices = kit_samples(samples=5)
    drawn[3, 1] = math.nan
    with pytest.raises(PairingError, match=r"nfet_01v8: 1 normals of delvto are missing"):
        methods.normals(drawn, NOMINAL, sigma, devices)
    drawn[3, 1] = math.inf
    with pytest.raises(PairingError, match=r"nfet_01v8: 1 normals of delvto are missing"):
        methods.normals(drawn, NOMINAL, sigma, devices)
    print("NaN and infinite nfet_01v8 normals raise")


@pytest.mark.parametrize(
    "change, message",
    [
        ({"nominal": np.zeros(5)}, "nominal has shape"),
        ({"sigma": np.full(7, 0.01)}, "sigma has shape"),
        ({"devices": ["nfet_01v8"] * 5}, "devices names 5 transistors"),
        ({"drawn": np.zeros(6)}, "drawn must be a non-empty"),
        ({"drawn": np.zeros((0, 6))}, "drawn must be a non-empty"),
        ({"drawn": [["a"] * 6]}, "drawn is not an array of numbers"),
        ({"devices": ["nfet_01v8_lvt"] + ["nfet_01v8"] * 5}, "'nfet_01v8_lvt' is not one the kit varies"),
        ({"sigma": np.array([0.0] + [0.01] * 5)}, "sigma of delvto = 0.0 is not"),
        ({"sigma": np.array([-0.01] + [0.01] * 5)}, "sigma of delvto = -0.01 is not"),
        ({"sigma": np.array([math.nan] + [0.01] * 5)}, "sigma of delvto = nan is not"),
        ({"nominal": np.array([math.nan] + [0.0] * 5)}, "nominal delvto = nan is not finite"),
    ],
)
def test_normals_refusals(change, message):
    drawn, sigma, devices = kit_samples(samples=5)
    arguments = {"drawn": drawn, "nominal": NOMINAL, "sigma": sigma, "devices": devices, **change}
    with pytest.raises(StudyError, match=message):
        methods.normals(**arguments)
    print(f"refused: {message}")


def test_smallest_sigma_above_zero_passes():
    drawn, sigma, devices = kit_samples(samples=5)
    sigma[0] = 5e-324
    with np.errstate(over="ignore"):
        with pytest.raises(PairingError, match="nfet_01v8: .* missing"):
            methods.normals(drawn, NOMINAL, sigma, devices)
    sigma[0] = 1e-12
    assert np.all(np.isfinite(methods.normals(drawn, NOMINAL, sigma, devices)))
    print("sigma of 1e-12 V passes")


# generators

def test_generator_repeats():
    first = methods.generator(7, "corr_gauss", CELL, 3).standard_normal(8)
    second = methods.generator(7, "corr_gauss", CELL, 3).standard_normal(8)
    np.testing.assert_array_equal(first, second)
    entropy = [7, 2, zlib.crc32(CELL.encode()), 3]
    expected = np.random.Generator(np.random.PCG64(np.random.SeedSequence(entropy))).standard_normal(8)
    np.testing.assert_array_equal(first, expected)
    print("the same seed, method, cell and sample give the same stream")


@pytest.mark.parametrize(
    "arguments",
    [(8, "corr_gauss", CELL, 3), (7, "gauss_vt", CELL, 3), (7, "corr_gauss", "sky130_fd_sc_hd__dlxtn_1", 3),
     (7, "corr_gauss", CELL, 4)],
)
def test_generator_changes(arguments):
    base = methods.generator(7, "corr_gauss", CELL, 3).standard_normal(8)
    other = methods.generator(*arguments).standard_normal(8)
    assert not np.any(base == other)
    print(f"{arguments} gives another stream")


@pytest.mark.parametrize(
    "arguments, message",
    [((7, "gauss", CELL, 3), "unknown method 'gauss'"), ((-1, "gauss_vt", CELL, 3), "seed = -1"),
     ((7.0, "gauss_vt", CELL, 3), "seed = 7.0"), ((7, "gauss_vt", CELL, -1), "sample = -1"),
     ((7, "gauss_vt", "", 3), "cell = ''"), ((7, "gauss_vt", None, 3), "cell = None")],
)
def test_generator_refusals(arguments, message):
    with pytest.raises(StudyError, match=message):
        methods.generator(*arguments)
    print(f"refused: {message}")


def test_mobility_normals():
    z_mu = methods.mobility_normals(7, "corr_gauss", CELL, 3, 5)
    assert z_mu.shape == (5,)
    np.testing.assert_array_equal(z_mu, methods.generator(7, "corr_gauss", CELL, 3).standard_normal(5))
    assert methods.mobility_normals(7, "corr_gauss", CELL, 3, 1).shape == (1,)
    with pytest.raises(StudyError, match="count = 0"):
        methods.mobility_normals(7, "corr_gauss", CELL, 3, 0)
    print("mobility normals come from the method's own generator")


# geometry keys

def test_geometry_key():
    assert methods.geometry_key(0.42, 0.15) == "0.42x0.15"
    assert methods.geometry_key(1.0, 0.15) == "1x0.15"
    assert methods.geometry_key(0.42000000000000004, 0.15) == "0.42x0.15"
    assert methods.geometry_key(0.15, 0.42) == "0.15x0.42"
    for w, l in ((0.0, 0.15), (0.42, -0.15), (math.nan, 0.15), (True, 0.15), ("0.42", 0.15)):
        with pytest.raises(StudyError, match="W = |L = |geometry W"):
            methods.geometry_key(w, l)
    print("geometry keys read W x L in um")


# Gaussian threshold

def test_gauss_vt_hand_case():
    model = gauss_vt.fit({"nfet_01v8": {"0.42x0.15": np.array([0.40, 0.42, 0.44])}})
    sigma = model["nfet_01v8"]["0.42x0.15"]["sigma_delvto"]
    assert type(sigma) is float
    assert sigma == pytest.approx(0.02, rel=1e-12)
    delvto, mulu0 = gauss_vt.draw({"sigma_delvto": sigma}, -1.5, 0.7)
    assert delvto == pytest.approx(-0.03, rel=1e-12) and mulu0 == 0.0
    print("VT_lin 0.40, 0.42, 0.44 V gives sigma_delvto 20 mV, and z = -1.5 gives -30 mV")


@pytest.mark.parametrize(
    "vt_lin, message",
    [
        ({}, "no device types"),
        ({"nfet_01v8": {}}, "nfet_01v8 has no geometries"),
        ({"nfet_01v8": {"0.42x0.15": [0.4, 0.41]}}, "nfet_01v8 0.42x0.15: .* fewer than 3"),
        ({"nfet_01v8": {"0.42x0.15": [0.4, math.nan, 0.41]}}, "nfet_01v8 0.42x0.15: .* NaN"),
        ({"nfet_01v8": {"0.42x0.15": [0.4, 0.4, 0.4]}}, "nfet_01v8 0.42x0.15 has no spread"),
    ],
)
def test_gauss_vt_fit_refusals(vt_lin, message):
    with pytest.raises(StudyError, match=message):
        gauss_vt.fit(vt_lin)
    print(f"refused: {message}")


def test_gauss_vt_draw_refusals():
    with pytest.raises(StudyError, match="sigma_delvto = -0.01 is below 0"):
        gauss_vt.draw({"sigma_delvto": -0.01}, 1.0, 0.0)
    with pytest.raises(StudyError, match="z_vt = nan"):
        gauss_vt.draw({"sigma_delvto": 0.01}, math.nan, 0.0)
    with pytest.raises(StudyError, match="entry lacks sigma_delvto"):
        gauss_vt.draw({"sigma": 0.01}, 1.0, 0.0)
    assert gauss_vt.draw({"sigma_delvto": 0.0}, 1.0, 0.0) == (0.0, 0.0)
    print("negative sigma_delvto and a NaN normal raise")


# correlated Gaussian

def test_corr_gauss_hand_case():
    pairs = np.array([[0.01, 0.02], [0.03, 0.00], [0.05, 0.04]])
    entry = corr_gauss.fit({"nfet_01v8": {"0.42x0.15": pairs}})["nfet_01v8"]["0.42x0.15"]
    assert entry["mean"] == pytest.approx([0.03, 0.02], rel=1e-12)
    assert np.array(entry["covariance"]) == pytest.approx(np.array([[4e-4, 2e-4], [2e-4, 4e-4]]), rel=1e-12)
    assert all(type(value) is float for value in entry["mean"] + entry["covariance"][0] + entry["covariance"][1])

    # rho = 0.5, s_d = s_u = 0.02
    delvto, mulu0 = corr_gauss.draw(entry, 1.0, 2.0)
    assert delvto == pytest.approx(0.05, rel=1e-12)
    assert mulu0 == pytest.approx(0.02 + 0.02 * (0.5 + math.sqrt(0.75) * 2.0), rel=1e-12)
    assert type(delvto) is float and type(mulu0) is float
    print(f"hand pairs give rho 0.5 and draw ({delvto:.4f}, {mulu0:.6f})")


def test_corr_gauss_draws_match_fit():
    generator = np.random.Generator(np.random.PCG64(21))
    source = generator.multivariate_normal([0.002, -0.01], [[1.44e-4, -2.4e-4], [-2.4e-4, 1.0e-3]], size=200)
    entry = corr_gauss.fit({"pfet_01v8_hvt": {"1x0.15": source}})["pfet_01v8_hvt"]["1x0.15"]
    mean = np.array(entry["mean"])
    covariance = np.array(entry["covariance"])

    # draw with standard normals of a fixed seed
    count = 20000
    z = np.random.Generator(np.random.PCG64(22)).standard_normal((count, 2))
    drawn = np.array([corr_gauss.draw(entry, z_vt, z_mu) for z_vt, z_mu in z])
    sample_mean = drawn.mean(axis=0)
    sample_covariance = np.cov(drawn, rowvar=False, ddof=1)

    # compare within four standard errors
    sigmas = np.sqrt(np.diag(covariance))
    assert np.all(np.abs(sample_mean - mean) < 4.0 * sigmas / math.sqrt(count))
    for i in range(2):
        for j in range(2):
            error = math.sqrt((covariance[i, i] * covariance[j, j] + covariance[i, j] ** 2) / count)
            assert abs(sample_covariance[i, j] - covariance[i, j]) < 4.0 * error
    rho = covariance[0, 1] / (sigmas[0] * sigmas[1])
    sample_rho = sample_covariance[0, 1] / math.sqrt(sample_covariance[0, 0] * sample_covariance[1, 1])
    print(f"{count} draws: rho {sample_rho:.4f} against fitted {rho:.4f}")


def test_corr_gauss_z_vt_sets_delvto():
    entry = corr_entry(0.001, 0.02, 0.012, 0.03, 0.6)
    delvtos = {corr_gauss.draw(entry, 1.25, z_mu)[0] for z_mu in (-3.0, 0.0, 2.5)}
    assert delvtos == {0.001 + 0.012 * 1.25}
    assert corr_gauss.draw(entry, -1.25, 0.0)[0] == pytest.approx(0.001 - 0.015, rel=1e-12)
    print("delvto = m_d + s_d z_vt whatever the mobility normal")


def test_corr_gauss_uncorrelated():
    entry = corr_entry(0.0, 0.01, 0.012, 0.03, 0.0)
    first = corr_gauss.draw(entry, -2.0, 0.5)[1]
    second = corr_gauss.draw(entry, 2.0, 0.5)[1]
    assert first == second == pytest.approx(0.01 + 0.03 * 0.5, rel=1e-12)

    # take rho 0 when mulu0 has no spread
    entry = {"mean": [0.0, 0.01], "covariance": [[1.44e-4, 0.0], [0.0, 0.0]]}
    assert corr_gauss.draw(entry, 2.0, 1.5) == (pytest.approx(0.024, rel=1e-12), 0.01)
    print("rho 0 leaves mulu0 to the mobility normal")


@pytest.mark.parametrize("rho", [1.0, -1.0, 0.999999, -0.999999])
def test_corr_gauss_near_full_correlation(rho):
    entry = corr_entry(0.0, 0.0, 0.012, 0.03, rho)
    _, mulu0 = corr_gauss.draw(entry, 1.5, 2.0)
    expected = 0.03 * (rho * 1.5 + math.sqrt(1.0 - rho**2) * 2.0)
    assert mulu0 == pytest.approx(expected, rel=1e-9)
    assert abs(mulu0 - math.copysign(0.045, rho)) < 2e-4
    print(f"rho {rho:+}: mulu0 {mulu0:.6f} follows z_vt")


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_corr_gauss_fits_collinear_shifts(sense):
    delvto = np.array([0.0, 0.01, 0.007, 0.007, 0.016])
    pairs = np.column_stack([delvto, sense * 0.3 * delvto + 0.01])

    # these shifts round to a correlation just past 1
    raw = np.cov(pairs, rowvar=False, ddof=1)
    assert abs(raw[0, 1]) > math.sqrt(raw[0, 0]) * math.sqrt(raw[1, 1])

    entry = corr_gauss.fit({"nfet_01v8": {"0.42x0.15": pairs}})["nfet_01v8"]["0.42x0.15"]
    _, mulu0 = corr_gauss.draw(entry, 1.0, 5.0)
    s_d = math.sqrt(entry["covariance"][0][0])
    assert mulu0 == pytest.approx(entry["mean"][1] + sense * 0.3 * s_d, rel=1e-6)
    print(f"collinear shifts of sense {sense:+} fit and draw")


@pytest.mark.parametrize(
    "pairs, message",
    [
        (np.array([[0.01, 0.0], [0.02, 0.01]]), "2 pairs, fewer than 3"),
        (np.array([[0.01, 0.0], [0.02, math.nan], [0.0, 0.0]]), "NaN or infinite"),
        (np.array([[0.01, 0.0], [0.01, 0.02], [0.01, 0.03]]), "nfet_01v8 0.42x0.15: delvto has no spread"),
        (np.array([0.01, 0.02, 0.03]), "must be an \\(N, 2\\) array"),
    ],
)
def test_corr_gauss_fit_refusals(pairs, message):
    with pytest.raises(StudyError, match=message):
        corr_gauss.fit({"nfet_01v8": {"0.42x0.15": pairs}})
    print(f"refused: {message}")


def test_corr_gauss_three_pairs_pass():
    entry = corr_gauss.fit({"nfet_01v8": {"0.42x0.15": [[0.01, 0.0], [0.02, 0.01], [0.0, 0.03]]}})
    assert set(entry["nfet_01v8"]["0.42x0.15"]) == {"mean", "covariance"}
    print("three pairs fit")


@pytest.mark.parametrize(
    "entry, message",
    [
        (corr_entry(0.0, 0.0, 0.012, 0.03, 1.0 + 1e-9), "correlation .* is beyond 1"),
        (corr_entry(0.0, 0.0, 0.012, 0.03, -1.0 - 1e-9), "correlation .* is beyond 1"),
        ({"mean": [0.0, 0.0], "covariance": [[-1e-4, 0.0], [0.0, 1e-4]]}, "not positive semi-definite"),
        ({"mean": [0.0, 0.0], "covariance": [[1e-4, 0.0], [0.0, -1e-4]]}, "not positive semi-definite"),
        ({"mean": [0.0, 0.0], "covariance": [[1e-4, 1e-6], [1e-6, 0.0]]}, "not positive semi-definite"),
        ({"mean": [0.0, 0.0], "covariance": [[0.0, 0.0], [0.0, 1e-4]]}, "no delvto variance"),
        ({"mean": [0.0, 0.0], "covariance": [[1e-4, 1e-5], [2e-5, 1e-4]]}, "not symmetric: 1e-05 against 2e-05"),
        ({"mean": [0.0, 0.0]}, "entry lacks covariance"),
        ({"mean": [0.0], "covariance": [[1e-4, 0.0], [0.0, 1e-4]]}, "mean has shape"),
        ({"mean": [0.0, 0.0], "covariance": [1e-4, 0.0, 0.0, 1e-4]}, "covariance has shape"),
    ],
)
def test_corr_gauss_draw_refusals(entry, message):
    with pytest.raises(StudyError, match=message):
        corr_gauss.draw(entry, 0.5, 0.5)
    print(f"refused: {message}")


# shifts

def test_shifts_dispatch_to_corr_gauss():
    entry = corr_entry(0.001, 0.02, 0.012, 0.03, 0.5)
    model = {"nfet_01v8": {"0.42x0.15": entry}}
    pairs = methods.shifts("corr_gauss", model, [("nfet_01v8", 0.42, 0.15)], np.array([1.0]), np.array([-1.0]))
    assert pairs == [corr_gauss.draw(entry, 1.0, -1.0)]
    print("shifts dispatch to corr_gauss.draw")


@pytest.mark.parametrize(
    "transistor, message",
    [
        (("pfet_01v8_hvt", 0.42, 0.15), "no entry for device pfet_01v8_hvt at geometry 0.42x0.15"),
        (("nfet_01v8", 0.65, 0.15), "no entry for device nfet_01v8 at geometry 0.65x0.15"),
    ],
)
def test_shifts_missing_entry_raises(transistor, message):
    model = gauss_model({("nfet_01v8", "0.42x0.15"): 0.01})
    with pytest.raises(StudyError, match=message):
        methods.shifts("gauss_vt", model, [transistor], [0.0], [0.0])
    print(f"refused: {message}")


@pytest.mark.parametrize(
    "method, z_vt, message",
    [
        ("kit_mc", [0.0], "kit_mc is the kit's own Monte Carlo"),
        ("gauss", [0.0], "unknown method 'gauss'"),
        ("gauss_vt", [0.0, 1.0], "z_vt has shape \\(2,\\)"),
        ("gauss_vt", [math.nan], "z_vt = nan"),
    ],
)
def test_shifts_refusals(method, z_vt, message):
    model = gauss_model({("nfet_01v8", "0.42x0.15"): 0.01})
    with pytest.raises(StudyError, match=message):
        methods.shifts(method, model, [("nfet_01v8", 0.42, 0.15)], z_vt, [0.0])
    print(f"refused: {message}")


# model files

def test_model_round_trip(tmp_path):
    devices = {"nfet_01v8": {"0.42x0.15": {"mean": np.array([0.001, 0.02]),
                                           "covariance": np.array([[1.44e-4, 2e-5], [2e-5, 9e-4]])}}}
    path = tmp_path / "models" / "corr_gauss.json"
    methods.write_model(path, "corr_gauss", "tt_025C_1v80", devices)
    text = path.read_text()
    written = json.loads(text)
    assert written["method"] == "corr_gauss" and written["corner"] == "tt_025C_1v80"
    assert text == json.dumps(written, indent=2, sort_keys=True) + "\n"
    read = methods.read_model(path, "corr_gauss")
    assert read == {"nfet_01v8": {"0.42x0.15": {"mean": [0.001, 0.02],
                                                "covariance": [[1.44e-4, 2e-5], [2e-5, 9e-4]]}}}
    assert type(read["nfet_01v8"]["0.42x0.15"]["mean"][0]) is float

    # take an integer in the file as a float
    path.write_text(text.replace("0.02\n", "0\n"))
    assert type(methods.read_model(path, "corr_gauss")["nfet_01v8"]["0.42x0.15"]["mean"][1]) is float
    print("corr_gauss model survives writing and reading")


def test_gauss_vt_round_trip(tmp_path):
    devices = gauss_vt.fit({"nfet_01v8": {"0.42x0.15": [0.40, 0.42, 0.44]},
                            "pfet_01v8_hvt": {"1x0.15": np.array([-0.61, -0.64, -0.6, -0.66])}})
    path = tmp_path / "gauss_vt.json"
    methods.write_model(path, "gauss_vt", "ss_100C_1v60", devices)
    assert methods.read_model(path, "gauss_vt") == devices
    print("gauss_vt model survives writing and reading")


def write_text(path, model):
    path.write_text(json.dumps(model) if not isinstance(model, str) else model)
    return path


GOOD = {"method": "gauss_vt", "corner": "tt_025C_1v80", "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": 0.01}}}}


@pytest.mark.parametrize(
    "model, message",
    [
        ('{"method": "gauss_vt", ', "is not JSON"),
        ([1, 2], "does not hold a mapping"),
        ({**GOOD, "method": "corr_gauss"}, "is of method 'corr_gauss', not gauss_vt"),
        ({key: GOOD[key] for key in ("method", "corner")}, "lacks devices"),
        ({**GOOD, "corner": 25}, "names corner 25, not a corner name"),
        ({**GOOD, "devices": {}}, "devices has no device types"),
        ({**GOOD, "devices": {"nfet_01v8": {}}}, "device nfet_01v8 has no geometries"),
        ({**GOOD, "devices": {"nfet_01v8": {"0.42x0.15": {"sigma": 0.01}}}}, "nfet_01v8 0.42x0.15 lacks sigma_delvto"),
        ({**GOOD, "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": "0.01"}}}}, "'0.01' is not a number"),
        ({**GOOD, "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": True}}}}, "True is not a number"),
        ({**GOOD, "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": -0.01}}}}, "is below 0"),
        ('{"method": "gauss_vt", "corner": "tt", "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": NaN}}}}',
         "sigma_delvto = nan is not finite"),
        ('{"method": "gauss_vt", "corner": "tt", "devices": {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": Infinity}}}}',
         "sigma_delvto = inf is not finite"),
    ],
)
def test_read_model_refusals(tmp_path, model, message):
    path = write_text(tmp_path / "gauss_vt.json", model)
    with pytest.raises(StudyError, match=message):
        methods.read_model(path, "gauss_vt")
    print(f"refused: {message}")


@pytest.mark.parametrize(
    "entry, message",
    [
        ({"mean": [0.0, 0.0]}, "lacks covariance"),
        ({"mean": [0.0, math.nan], "covariance": [[1e-4, 0.0], [0.0, 1e-4]]}, r"mean\[1\] = nan is not finite"),
        (corr_entry(0.0, 0.0, 0.012, 0.03, 1.0 + 1e-9), "correlation .* is beyond 1"),
    ],
)
def test_read_corr_gauss_refusals(tmp_path, entry, message):
    model = {"method": "corr_gauss", "corner": "tt", "devices": {"nfet_01v8": {"0.42x0.15": entry}}}
    path = write_text(tmp_path / "corr_gauss.json", json.dumps(model))
    with pytest.raises(StudyError, match=message):
        methods.read_model(path, "corr_gauss")
    print(f"refused: {message}")


def test_read_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match="gauss_vt.json cannot be read"):
        methods.read_model(tmp_path / "gauss_vt.json", "gauss_vt")
    print("a missing model file raises")


@pytest.mark.parametrize(
    "method, corner, devices, message",
    [
        ("gauss_vt", "tt", {"nfet_01v8": {"0.42x0.15": {"sigma_delvto": math.nan}}}, "sigma_delvto = nan"),
        ("gauss_vt", "tt", {"nfet_01v8": {"0.42x0.15": {}}}, "lacks sigma_delvto"),
        ("gauss_vt", "", GOOD["devices"], "corner = ''"),
        ("kit_mc", "tt", GOOD["devices"], "kit_mc is the kit's own Monte Carlo"),
        ("corr_gauss", "tt", GOOD["devices"], "lacks mean, covariance"),
    ],
)
def test_write_model_refusals(tmp_path, method, corner, devices, message):
    path = tmp_path / "model.json"
    with pytest.raises(StudyError, match=message):
        methods.write_model(path, method, corner, devices)
    assert not path.exists()
    print(f"refused: {message}")

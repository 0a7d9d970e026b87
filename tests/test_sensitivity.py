"""First-order sensitivity tests"""

import math

import numpy as np
import pytest

from anvil_spread import methods
from anvil_spread.errors import StudyError
from anvil_spread.methods import sensitivity

# sigmas are powers of two and delays are in ps, so that the decks of the linear model are exact
ENTRIES = [
    {"sigma_delvto": 2.0**-7, "sigma_mulu0": 2.0**-5, "correlation": 0.4},
    {"sigma_delvto": 2.0**-6, "sigma_mulu0": 2.0**-4, "correlation": -0.7},
    {"sigma_delvto": 2.0**-8, "sigma_mulu0": 2.0**-4, "correlation": 0.0},
]
NOMINAL = np.array([120.5, 87.25])

# ps per V of delvto and ps per unit of mulu0, one row a transistor, one column a point
SLOPE_VT = np.array([[1536.0, 640.0], [-256.0, 384.0], [2048.0, 1024.0]])
SLOPE_MU = np.array([[-96.0, -64.0], [-32.0, -160.0], [-48.0, -16.0]])


def linear(shifts, slope_vt=SLOPE_VT, slope_mu=SLOPE_MU):
    shifts = np.asarray(shifts)
    return NOMINAL + shifts[:, 0] @ slope_vt + shifts[:, 1] @ slope_mu


def deck_values(model, entries=ENTRIES):
    return np.array([model(perturbation.shifts) for perturbation in sensitivity.perturbations(entries)])


def sigmas(entries=ENTRIES):
    return np.array([[entry["sigma_delvto"], entry["sigma_mulu0"]] for entry in entries])


def correlations(entries=ENTRIES):
    return np.array([entry["correlation"] for entry in entries])


def hand_sigma(h, rho):
    h_d, h_u = h[:, 0, :], h[:, 1, :]
    return np.sqrt(np.sum(h_d**2 + h_u**2 + 2.0 * rho[:, None] * h_d * h_u, axis=0))


# linear model

def test_linear_model_recovered():
    values = deck_values(linear)
    assert values.shape == (12, 2)
    h = sensitivity.half_differences(linear(np.zeros((3, 2))), values, 3)

    # check h is the slope times sigma
    np.testing.assert_array_equal(h[:, 0, :], SLOPE_VT * sigmas()[:, :1])
    np.testing.assert_array_equal(h[:, 1, :], SLOPE_MU * sigmas()[:, 1:])

    # evaluate the model at the shifts draw gives the same normals
    generator = np.random.Generator(np.random.PCG64(5))
    z_vt = generator.standard_normal((50, 3))
    z_mu = generator.standard_normal((50, 3))
    found = sensitivity.linearised(NOMINAL, h, correlations(), z_vt, z_mu)
    drawn = np.array([linear([sensitivity.draw(entry, z_vt[k, t], z_mu[k, t]) for t, entry in enumerate(ENTRIES)])
                      for k in range(50)])
    np.testing.assert_allclose(found, drawn, rtol=0.0, atol=1e-12)

    # compare sigma with the formula on h
    result = sensitivity.sigma(h, correlations())
    np.testing.assert_allclose(result, hand_sigma(h, correlations()), rtol=1e-12)
    print(f"linear decks give h = slope x sigma exactly, and sigma {result[0]:.4f}, {result[1]:.4f} ps")


def test_sigma_hand_case():
    h = np.array([[[3.0], [4.0]], [[0.0], [0.0]]])
    assert sensitivity.sigma(h, [0.0, 0.3]) == pytest.approx([5.0], rel=1e-15)

    # full correlation adds h_d and h_u, full anticorrelation cancels them
    h = np.array([[[0.0], [0.0]], [[1.0], [1.0]]])
    assert sensitivity.sigma(h, [0.0, 1.0]) == pytest.approx([2.0], rel=1e-15)
    assert sensitivity.sigma(h, [0.0, -1.0]) == [0.0]

    # sum the two transistors
    h = np.array([[[3.0], [4.0]], [[1.0], [1.0]]])
    assert sensitivity.sigma(h, [0.0, 1.0]) == pytest.approx([math.sqrt(29.0)], rel=1e-15)
    print("h (3, 4) at rho 0 gives 5, h (1, 1) at rho 1 gives 2 and at rho -1 gives 0, together sqrt 29")


def test_linearised_variance_approaches_sigma():
    h = sensitivity.half_differences(NOMINAL, deck_values(linear), 3)
    expected = sensitivity.sigma(h, correlations())

    count = 20000
    generator = np.random.Generator(np.random.PCG64(9))
    z_vt = generator.standard_normal((count, 3))
    z_mu = generator.standard_normal((count, 3))
    variance = sensitivity.linearised(NOMINAL, h, correlations(), z_vt, z_mu).var(axis=0, ddof=1)

    # allow four standard errors of a Gaussian sample variance
    bound = 4.0 * math.sqrt(2.0 / (count - 1))
    error = np.abs(variance / expected**2 - 1.0)
    assert np.all(error < bound)
    print(f"{count} linearised samples: variance within {np.max(error):.2%} of sigma^2, bound {bound:.2%}")


# perturbation decks

def test_perturbation_order_and_labels():
    found = sensitivity.perturbations(ENTRIES[:2])
    assert [perturbation.label for perturbation in found] == [
        "t0_delvto_plus", "t0_delvto_minus", "t0_mulu0_plus", "t0_mulu0_minus",
        "t1_delvto_plus", "t1_delvto_minus", "t1_mulu0_plus", "t1_mulu0_minus",
    ]
    for row, perturbation in enumerate(found):
        t, parameter, sign = row // 4, row // 2 % 2, 1.0 if row % 2 == 0 else -1.0
        expected = np.zeros((2, 2))
        expected[t, parameter] = sign * sigmas(ENTRIES[:2])[t, parameter]
        np.testing.assert_array_equal(perturbation.shifts, expected)
        assert np.count_nonzero(perturbation.shifts) == 1
    print("8 decks for 2 transistors, each one entry at plus or minus one sigma")


def test_zero_mulu0_sigma_decks():
    entry = {"sigma_delvto": 0.01, "sigma_mulu0": 0.0, "correlation": 0.0}
    found = sensitivity.perturbations([entry])
    assert not np.any(found[2].shifts) and not np.any(found[3].shifts)
    assert not np.any(np.signbit(found[3].shifts))
    print("a mulu0 of no spread gives decks at the nominal, with no -0 shift")


def test_curvature_cancels():
    curvature_vt = np.array([[4096.0, -8192.0], [512.0, 2048.0], [-1024.0, 16384.0]])
    curvature_mu = np.array([[64.0, 32.0], [-128.0, 256.0], [16.0, -8.0]])

    def quadratic(shifts):
        return linear(shifts) + shifts[:, 0] ** 2 @ curvature_vt + shifts[:, 1] ** 2 @ curvature_mu

    values = deck_values(quadratic)
    h = sensitivity.half_differences(NOMINAL, values, 3)
    np.testing.assert_array_equal(h[:, 0, :], SLOPE_VT * sigmas()[:, :1])
    np.testing.assert_array_equal(h[:, 1, :], SLOPE_MU * sigmas()[:, 1:])

    # show the decks did carry the curvature
    lift = (values[0::2] + values[1::2]) / 2.0 - NOMINAL
    assert np.all(lift != 0.0)
    print(f"quadratic terms of up to {np.max(np.abs(lift)):.3f} ps cancel in h")


def test_both_orders():
    slope_vt = np.array([[1536.0, 640.0], [-256.0, 384.0]])
    slope_mu = np.array([[-96.0, -64.0], [-32.0, -160.0]])
    entries = ENTRIES[:2]

    # swap the transistors in the entries and in the model
    forward = deck_values(lambda shifts: linear(shifts, slope_vt, slope_mu), entries)
    backward = deck_values(lambda shifts: linear(shifts, slope_vt[::-1], slope_mu[::-1]), entries[::-1])
    h_forward = sensitivity.half_differences(NOMINAL, forward, 2)
    h_backward = sensitivity.half_differences(NOMINAL, backward, 2)
    np.testing.assert_array_equal(h_forward, h_backward[::-1])

    first = sensitivity.sigma(h_forward, correlations(entries))
    second = sensitivity.sigma(h_backward, correlations(entries)[::-1])
    np.testing.assert_array_equal(first, second)
    assert first[0] != first[1]
    print(f"either order gives sigma {first[0]:.4f}, {first[1]:.4f} ps")


def test_derivatives():
    h = sensitivity.half_differences(NOMINAL, deck_values(linear), 3)
    np.testing.assert_array_equal(sensitivity.derivatives(h, ENTRIES)[:, 0, :], SLOPE_VT)
    np.testing.assert_array_equal(sensitivity.derivatives(h, ENTRIES)[:, 1, :], SLOPE_MU)
    flat = [*ENTRIES[:2], {**ENTRIES[2], "sigma_mulu0": 0.0}]
    with pytest.raises(StudyError, match="transistor 2: sigma_mulu0 is 0"):
        sensitivity.derivatives(h, flat)
    print("h over sigma gives the slopes, and a mulu0 of no spread has none")


# fit

def test_fit_hand_case():
    pairs = np.array([[0.01, 0.02], [0.03, 0.00], [0.05, 0.04]])
    entry = sensitivity.fit({"nfet_01v8": {"0.42x0.15": pairs}})["nfet_01v8"]["0.42x0.15"]
    assert entry["sigma_delvto"] == pytest.approx(0.02, rel=1e-12)
    assert entry["sigma_mulu0"] == pytest.approx(0.02, rel=1e-12)
    assert entry["correlation"] == pytest.approx(0.5, rel=1e-12)
    assert all(type(entry[key]) is float for key in sensitivity.KEYS)
    print("hand pairs give sigmas of 20 mV and 0.02 and rho 0.5")


@pytest.mark.parametrize("sense", [1.0, -1.0])
def test_fit_collinear_and_flat_mulu0(sense):
    delvto = np.array([0.0, 0.01, 0.007, 0.007, 0.016])
    pairs = {"nfet_01v8": {"0.42x0.15": np.column_stack([delvto, sense * 0.3 * delvto + 0.01]),
                           "0.65x0.15": np.column_stack([delvto, np.full(5, 0.02)])}}
    model = sensitivity.fit(pairs)["nfet_01v8"]
    assert model["0.42x0.15"]["correlation"] == sense
    assert model["0.65x0.15"]["correlation"] == 0.0 and model["0.65x0.15"]["sigma_mulu0"] == 0.0
    _, mulu0 = sensitivity.draw(model["0.42x0.15"], 1.0, 5.0)
    assert mulu0 == pytest.approx(sense * 0.3 * model["0.42x0.15"]["sigma_delvto"], rel=1e-6)
    print(f"collinear shifts of sense {sense:+} fit to rho {sense:+}, flat mulu0 to rho 0")


def test_fit_refuses_through_corr_gauss():
    pairs = np.array([[0.01, 0.0], [0.01, 0.02], [0.01, 0.03]])
    with pytest.raises(StudyError, match="shift pairs: nfet_01v8 0.42x0.15: delvto has no spread"):
        sensitivity.fit({"nfet_01v8": {"0.42x0.15": pairs}})
    with pytest.raises(StudyError, match="shift pairs has no device types"):
        sensitivity.fit({})
    print("flat delvto and no devices raise")


def test_model_round_trip(tmp_path):
    devices = {"nfet_01v8": {"0.42x0.15": ENTRIES[0]}, "pfet_01v8_hvt": {"1x0.15": ENTRIES[1]}}
    path = tmp_path / "sensitivity.json"
    methods.write_model(path, "sensitivity", "tt_025C_1v80", devices)
    assert methods.read_model(path, "sensitivity") == devices
    pairs = methods.shifts("sensitivity", devices, [("pfet_01v8_hvt", 1.0, 0.15)], [1.0], [-1.0])
    assert pairs == [sensitivity.draw(ENTRIES[1], 1.0, -1.0)]
    print("sensitivity model survives writing and reading and dispatches to draw")


# refusals

@pytest.mark.parametrize(
    "change, message",
    [
        ({"sigma_delvto": 0.0}, "sigma_delvto = 0.0 is not above 0"),
        ({"sigma_delvto": -0.01}, "sigma_delvto = -0.01 is not above 0"),
        ({"sigma_mulu0": -0.02}, "sigma_mulu0 = -0.02 is below 0"),
        ({"correlation": 1.0 + 1e-9}, "correlation = 1.000000001 is beyond 1"),
        ({"correlation": -1.0 - 1e-9}, "correlation = -1.000000001 is beyond 1"),
        ({"correlation": math.nan}, "correlation = nan is not finite"),
        ({"sigma_mulu0": "0.02"}, "sigma_mulu0 = '0.02' is not a number"),
        ({"sigma_mulu0": None}, "sigma_mulu0 = None is not a number"),
    ],
)
def test_entry_refusals(change, message):
    entry = {**ENTRIES[0], **change}
    with pytest.raises(StudyError, match=message):
        sensitivity.draw(entry, 0.5, 0.5)
    with pytest.raises(StudyError, match=f"transistor 1: {message}"):
        sensitivity.perturbations([ENTRIES[0], entry])
    print(f"refused: {message}")


def test_entry_lacking_a_key_raises():
    entry = {key: ENTRIES[0][key] for key in ("sigma_delvto", "sigma_mulu0")}
    with pytest.raises(StudyError, match="entry lacks correlation"):
        sensitivity.draw(entry, 0.5, 0.5)
    with pytest.raises(StudyError, match="z_mu = nan"):
        sensitivity.draw(ENTRIES[0], 0.5, math.nan)
    with pytest.raises(StudyError, match="no transistors"):
        sensitivity.perturbations([])
    print("a missing key, a NaN normal and no transistors raise")


@pytest.mark.parametrize("rho", [1.0, -1.0, 1.0 - 1e-12, -1.0 + 1e-12])
def test_correlation_at_and_inside_one_passes(rho):
    entry = {**ENTRIES[0], "correlation": rho}
    _, mulu0 = sensitivity.draw(entry, 1.5, 2.0)
    assert mulu0 == pytest.approx(ENTRIES[0]["sigma_mulu0"] * (rho * 1.5 + math.sqrt(1.0 - rho**2) * 2.0), rel=1e-12)
    h = np.array([[[1.0], [1.0]]])
    assert sensitivity.sigma(h, [rho]) == pytest.approx([math.sqrt(2.0 + 2.0 * rho)], rel=1e-6, abs=1e-6)
    print(f"rho {rho!r} passes")


def good_decks():
    return {"nominal": NOMINAL, "values": deck_values(linear), "count": 3}


@pytest.mark.parametrize(
    "change, message",
    [
        ({"values": deck_values(linear)[:-1]}, r"values has shape \(11, 2\), but 3 transistors at 2 points need"),
        ({"count": 2}, r"values has shape \(12, 2\), but 2 transistors at 2 points need \(8, 2\)"),
        ({"nominal": NOMINAL[:1]}, r"values has shape \(12, 2\), but 3 transistors at 1 points need \(12, 1\)"),
        ({"values": deck_values(linear).ravel()}, r"values has shape \(24,\)"),
        ({"nominal": [120.5, math.nan]}, "nominal holds a NaN"),
        ({"count": 0}, "count = 0"),
        ({"count": 3.0}, "count = 3.0"),
        ({"values": [["late"] * 2] * 12}, "values is not an array of numbers"),
    ],
)
def test_half_differences_refusals(change, message):
    with pytest.raises(StudyError, match=message):
        sensitivity.half_differences(**{**good_decks(), **change})
    print(f"refused: {message}")


@pytest.mark.parametrize("row, label", [(0, "t0_delvto_plus"), (7, "t1_mulu0_minus"), (11, "t2_mulu0_minus")])
def test_failed_deck_is_named(row, label):
    values = deck_values(linear)
    values[row, 1] = math.nan
    values[11, 1] = math.inf
    count = 1 if row == 11 else 2
    with pytest.raises(StudyError, match=f"{label} measured .* at point 1, one of {count} values"):
        sensitivity.half_differences(NOMINAL, values, 3)
    print(f"a NaN in deck {label} raises by name")


@pytest.mark.parametrize(
    "h, rho, message",
    [
        (np.ones((2, 3, 1)), [0.0, 0.0], r"h has shape \(2, 3, 1\), not \(N, 2, N\)"),
        (np.ones((2, 2)), [0.0, 0.0], r"h has shape \(2, 2\)"),
        (np.ones((2, 2, 1)), [0.0], r"correlations has shape \(1,\), not \(2\)"),
        (np.ones((2, 2, 1)), [0.0, 1.0 + 1e-9], "transistor 1: correlation = 1.000000001 is beyond 1"),
        (np.ones((2, 2, 1)), [math.nan, 0.0], "correlations holds a NaN"),
        (np.full((2, 2, 1), math.nan), [0.0, 0.0], "h holds a NaN"),
    ],
)
def test_sigma_refusals(h, rho, message):
    with pytest.raises(StudyError, match=message):
        sensitivity.sigma(h, rho)
    print(f"refused: {message}")


@pytest.mark.parametrize(
    "change, message",
    [
        ({"z_vt": np.zeros((4, 2))}, r"z_vt has shape \(4, 2\), not \(N, 3\)"),
        ({"z_mu": np.zeros((5, 3))}, r"z_mu has shape \(5, 3\), not \(4, 3\)"),
        ({"z_mu": np.full((4, 3), math.nan)}, "z_mu holds a NaN"),
        ({"nominal": NOMINAL[:1]}, r"nominal has shape \(1,\), not \(2\)"),
    ],
)
def test_linearised_refusals(change, message):
    h = sensitivity.half_differences(NOMINAL, deck_values(linear), 3)
    arguments = {"nominal": NOMINAL, "h": h, "correlations": correlations(), "z_vt": np.zeros((4, 3)),
                 "z_mu": np.zeros((4, 3)), **change}
    with pytest.raises(StudyError, match=message):
        sensitivity.linearised(**arguments)
    print(f"refused: {message}")


def test_held_mulu0_gives_a_finite_sigma_from_delvto_alone():
    # nfet_01v8 and pfet_01v8_hvt re-extract delvto alone, so their mulu0 sigma is 0
    entries = [dict(entry, sigma_mulu0=0.0, correlation=0.0) for entry in ENTRIES]
    values = deck_values(linear, entries)
    h = sensitivity.half_differences(NOMINAL, values, len(entries))
    assert np.all(h[:, 1, :] == 0.0)
    found = sensitivity.sigma(h, correlations(entries))
    expected = np.sqrt(np.sum((sigmas(entries)[:, 0, None] * SLOPE_VT) ** 2, axis=0))
    assert np.all(np.isfinite(found)) and np.allclose(found, expected, rtol=1e-12)
    z = np.random.Generator(np.random.PCG64(3)).standard_normal((50, len(entries)))
    linear_delays = sensitivity.linearised(NOMINAL, h, correlations(entries), z, -z)
    assert np.allclose(linear_delays, NOMINAL + (z * sigmas(entries)[:, 0]) @ SLOPE_VT, rtol=1e-12)
    print(f"held mulu0: sigma {found.round(3).tolist()} ps from delvto alone, finite at every point")

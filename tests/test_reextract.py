"""delvto and mulu0 re-extraction tests"""

import math

import numpy as np
import pytest

from anvil_spread import reextract
from anvil_spread.errors import StudyError

# nfet_01v8-like sensitivities, one row per figure, columns delvto (per V) and mulu0
JACOBIAN = np.array([
    [1.0, -0.03],
    [0.98, -0.025],
    [-4.5e-4, 3.0e-4],
    [-11.0, 0.43],
    [-20.0, 2.0],
])
NOMINAL = np.array([0.45, 0.40, 5.0e-4, -11.5, 90.0])
SPREAD = np.array([0.006, 0.0065, 4.0e-6, 0.08, 3.0])
STEPS = np.array([0.01, 0.05])


def random_pairs(count=500, seed=23):
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.standard_normal((count, 2)) * [0.01, 0.03]


# Jacobian

def quadratic(p):
    # figures with curvature and a cross term, so a one-sided difference is wrong
    delvto, mulu0 = p
    curvature = np.array([3.0, -2.0, 1.0e-3, 40.0, 150.0])
    cross = np.array([0.5, 0.4, -2.0e-4, 7.0, -30.0])
    bend = np.array([-0.2, 0.1, 5.0e-5, -1.5, 8.0])
    return NOMINAL + JACOBIAN @ p + curvature * delvto**2 + cross * delvto * mulu0 + bend * mulu0**2


def runs(figures, steps):
    plus = np.array([figures(np.eye(2)[j] * steps[j]) for j in range(2)])
    minus = np.array([figures(-np.eye(2)[j] * steps[j]) for j in range(2)])
    return plus, minus


def test_central_difference_is_exact_on_quadratic():
    plus, minus = runs(quadratic, STEPS)
    jac = reextract.jacobian(plus, minus, STEPS)
    assert jac.shape == (5, 2)
    np.testing.assert_allclose(jac, JACOBIAN, rtol=1e-9, atol=0.0)
    print("central difference recovers the linear part of a quadratic")

    # a forward difference is off by curvature times step
    forward = ((plus - NOMINAL) / STEPS[:, None]).T
    assert abs(forward[3, 0] - JACOBIAN[3, 0]) == pytest.approx(40.0 * 0.01, rel=1e-6)


def test_jacobian_by_hand():
    plus = np.array([[0.46, 0.41, 4.95e-4, -11.6, 89.8], [0.449, 0.399, 5.15e-4, -11.48, 90.1]])
    minus = np.array([[0.44, 0.39, 5.05e-4, -11.4, 90.2], [0.451, 0.401, 4.85e-4, -11.52, 89.9]])
    jac = reextract.jacobian(plus, minus, [0.01, 0.05])

    # (plus - minus) / (2 step), delvto in the first column
    expected = np.array([
        [0.02 / 0.02, -0.002 / 0.1],
        [0.02 / 0.02, -0.002 / 0.1],
        [-1.0e-5 / 0.02, 3.0e-5 / 0.1],
        [-0.2 / 0.02, 0.04 / 0.1],
        [-0.4 / 0.02, 0.2 / 0.1],
    ])
    np.testing.assert_allclose(jac, expected, rtol=1e-9)
    assert jac[0, 0] == pytest.approx(1.0, rel=1e-12) and jac[0, 1] == pytest.approx(-0.02, rel=1e-9)


def test_swapped_columns_or_doubled_step_are_caught():
    plus, minus = runs(quadratic, STEPS)
    jac = reextract.jacobian(plus, minus, STEPS)

    # steps paired with the wrong runs, or one step doubled
    crossed = reextract.jacobian(plus, minus, STEPS[::-1])
    doubled = reextract.jacobian(plus, minus, STEPS * [2.0, 1.0])
    assert not np.allclose(crossed, JACOBIAN, rtol=1e-3, atol=0.0)
    assert not np.allclose(doubled, JACOBIAN, rtol=1e-3, atol=0.0)
    np.testing.assert_allclose(doubled[:, 0], jac[:, 0] / 2.0, rtol=1e-12)
    np.testing.assert_allclose(doubled[:, 1], jac[:, 1], rtol=1e-12)

    # a swapped Jacobian no longer recovers the pairs
    pairs = random_pairs(count=20)
    figures = NOMINAL + pairs @ JACOBIAN.T
    swapped = reextract.solve(figures, NOMINAL, jac[:, ::-1], SPREAD)
    assert np.max(np.abs(swapped - pairs)) > 1e-3
    print("crossed steps, a doubled step and swapped columns are all caught")


@pytest.mark.parametrize(
    "change, message",
    [
        ({"steps": [0.0, 0.05]}, "step of delvto = 0.0, not above 0"),
        ({"steps": [0.01, -0.05]}, "step of mulu0 = -0.05, not above 0"),
        ({"steps": [0.01, math.nan]}, "steps holds a NaN"),
        ({"steps": [0.01, 0.05, 0.02]}, r"steps has shape \(3,\), not \(2\)"),
        ({"plus": np.zeros((5, 2))}, r"plus has shape \(5, 2\), not \(2, 5\)"),
        ({"minus": np.full((2, 5), math.inf)}, "minus holds a NaN or infinite"),
        ({"plus": [["a"] * 5] * 2}, "plus is not an array"),
    ],
)
def test_jacobian_refuses_bad_input(change, message):
    plus, minus = runs(quadratic, STEPS)
    arguments = {"plus": plus, "minus": minus, "steps": STEPS} | change
    with pytest.raises(StudyError, match=message):
        reextract.jacobian(**arguments)


# spreads

def test_spreads_use_sample_deviation():
    figures = np.column_stack([np.arange(1.0, 5.0) * scale for scale in (1.0, 2.0, 1e-5, -3.0, 10.0)])
    # 1, 2, 3, 4 have squared deviations summing to 5, so sigma = sqrt(5 / 3)
    expected = math.sqrt(5.0 / 3.0) * np.array([1.0, 2.0, 1e-5, 3.0, 10.0])
    np.testing.assert_allclose(reextract.spreads(figures), expected, rtol=1e-12)


def test_spreads_pass_three_samples():
    figures = np.column_stack([[1.0, 2.0, 3.0]] * 5)
    np.testing.assert_allclose(reextract.spreads(figures), np.ones(5), rtol=1e-12)


@pytest.mark.parametrize(
    "figures, message",
    [
        (np.column_stack([[1.0, 2.0, 3.0]] * 4 + [[7.0, 7.0, 7.0]]), "figure dibl has no spread"),
        (np.column_stack([[7.0, 7.0, 7.0]] + [[1.0, 2.0, 3.0]] * 4), "figure vt_lin has no spread"),
        (np.column_stack([[1.0, 2.0, 3.0]] * 2 + [[2.0, 2.0, 2.0]] + [[1.0, 2.0, 3.0]] * 2), "figure ion has no"),
        (np.column_stack([[1.0, 2.0]] * 5), "2 samples, fewer than 3"),
        (np.zeros((0, 5)), "figures is empty"),
        (np.column_stack([[1.0, 2.0, 3.0]] * 4), r"shape \(3, 4\), not \(N, 5\)"),
        (np.arange(5.0), r"shape \(5,\)"),
        (np.column_stack([[1.0, math.nan, 3.0]] + [[1.0, 2.0, 3.0]] * 4), "NaN"),
    ],
)
def test_spreads_refuse_bad_input(figures, message):
    with pytest.raises(StudyError, match=message):
        reextract.spreads(figures)
    print("refused:", message.replace("\\", ""))


# solve

def test_linear_data_recovers_every_pair():
    pairs = random_pairs()
    figures = NOMINAL + pairs @ JACOBIAN.T
    solved = reextract.solve(figures, NOMINAL, JACOBIAN, SPREAD)
    assert isinstance(solved, np.ndarray) and solved.shape == (500, 2)
    np.testing.assert_allclose(solved, pairs, rtol=0.0, atol=1e-12)
    print(f"largest error over 500 pairs: {np.max(np.abs(solved - pairs)):.2e}")


def test_linear_data_through_simulated_jacobian():
    plus, minus = runs(quadratic, STEPS)
    jac = reextract.jacobian(plus, minus, STEPS)
    pairs = random_pairs(count=50, seed=5)
    figures = NOMINAL + pairs @ JACOBIAN.T
    solved = reextract.solve(figures, NOMINAL, jac, reextract.spreads(figures))
    np.testing.assert_allclose(solved, pairs, rtol=0.0, atol=1e-11)


@pytest.mark.parametrize(
    "spread_lin, spread_sat, expected",
    [
        (0.001, 0.003, 0.011),
        (0.003, 0.001, 0.019),
    ],
)
def test_disagreeing_figures_lean_to_smaller_spread(spread_lin, spread_sat, expected):
    # only the two thresholds see delvto, and they disagree (10 mV against 20 mV)
    jac = np.array([[1.0, 0.0], [1.0, 0.0], [0.0, 2.0e-4], [0.0, 0.0], [0.0, 0.0]])
    spread = np.array([spread_lin, spread_sat, 4.0e-6, 0.1, 3.0])
    figures = NOMINAL + np.array([[0.010, 0.020, 2.0e-6, 0.7, -5.0]])
    delvto, mulu0 = reextract.solve(figures, NOMINAL, jac, spread)[0]

    # inverse-variance mean; a spread ratio of 3 gives weights 9 to 1
    weights = np.array([1.0 / spread_lin**2, 1.0 / spread_sat**2])
    by_hand = (weights[0] * 0.010 + weights[1] * 0.020) / weights.sum()
    assert by_hand == pytest.approx(expected, rel=1e-12)
    assert delvto == pytest.approx(expected, rel=1e-9)
    assert mulu0 == pytest.approx(0.01, rel=1e-9)
    closer = 0.010 if spread_lin < spread_sat else 0.020
    assert abs(delvto - closer) < abs(delvto - 0.015)
    print(f"spreads {spread_lin} and {spread_sat} V give delvto {delvto * 1000:.1f} mV")


def test_closed_form_weighted_solution():
    # noisy figures so the fit is not exact
    generator = np.random.Generator(np.random.PCG64(31))
    figures = NOMINAL + random_pairs(count=4, seed=8) @ JACOBIAN.T + generator.standard_normal((4, 5)) * SPREAD
    solved = reextract.solve(figures, NOMINAL, JACOBIAN, SPREAD)

    # solve the 2 x 2 normal equations by Cramer's rule
    weights = 1.0 / SPREAD**2
    a = np.sum(weights * JACOBIAN[:, 0] ** 2)
    b = np.sum(weights * JACOBIAN[:, 0] * JACOBIAN[:, 1])
    c = np.sum(weights * JACOBIAN[:, 1] ** 2)
    for row, (delvto, mulu0) in zip(figures - NOMINAL, solved):
        r0 = np.sum(weights * JACOBIAN[:, 0] * row)
        r1 = np.sum(weights * JACOBIAN[:, 1] * row)
        determinant = a * c - b * b
        assert delvto == pytest.approx((c * r0 - b * r1) / determinant, rel=1e-9)
        assert mulu0 == pytest.approx((a * r1 - b * r0) / determinant, rel=1e-9)

    # an unweighted fit lands elsewhere
    unweighted = np.linalg.lstsq(JACOBIAN, (figures - NOMINAL).T, rcond=None)[0].T
    assert np.max(np.abs(unweighted - solved)) > 1e-3


def test_condition_limit():
    # weighted columns of norm 1 and c give a condition number of 1 / c
    nominal = np.zeros(5)
    figures = np.array([[0.01, 1e-10, 0.0, 0.0, 0.0]])
    spread = np.ones(5)
    passing = np.array([[1.0, 0.0], [0.0, 1.0 / 0.99e8], [0.0, 0.0], [0.0, 0.0], [0.0, 0.0]])
    solved = reextract.solve(figures, nominal, passing, spread)
    np.testing.assert_allclose(solved, [[0.01, 0.99e-2]], rtol=1e-9)
    failing = passing.copy()
    failing[1, 1] = 1.0 / 1.01e8
    with pytest.raises(StudyError, match="condition number 1.01e\\+08, above 1e\\+08"):
        reextract.solve(figures, nominal, failing, spread)
    print("condition number 0.99e8 passes and 1.01e8 fails")


@pytest.mark.parametrize(
    "change, message",
    [
        ({"jac": np.column_stack([JACOBIAN[:, 0], 3.0 * JACOBIAN[:, 0]])}, "condition number"),
        ({"jac": np.column_stack([JACOBIAN[:, 0], np.zeros(5)])}, "condition number"),
        ({"spread": np.where(np.arange(5) == 2, 0.0, SPREAD)}, "spread of ion = 0.0, not above 0"),
        ({"spread": np.where(np.arange(5) == 4, -3.0, SPREAD)}, "spread of dibl = -3.0, not above 0"),
        ({"spread": SPREAD[:4]}, r"spread has shape \(4,\), not \(5\)"),
        ({"spread": np.where(np.arange(5) == 0, math.nan, SPREAD)}, "spread holds a NaN"),
        ({"nominal": NOMINAL[:4]}, r"nominal has shape \(4,\), not \(5\)"),
        ({"nominal": np.where(np.arange(5) == 3, math.inf, NOMINAL)}, "nominal holds a NaN or infinite"),
        ({"jac": JACOBIAN.T}, r"jac has shape \(2, 5\), not \(5, 2\)"),
        ({"jac": np.where(JACOBIAN == 1.0, math.nan, JACOBIAN)}, "jac holds a NaN"),
        ({"figures": NOMINAL}, r"figures has shape \(5,\), not \(N, 5\)"),
        ({"figures": np.zeros((3, 4))}, r"figures has shape \(3, 4\)"),
        ({"figures": np.zeros((0, 5))}, "figures is empty"),
        ({"figures": np.array([NOMINAL, NOMINAL + [math.nan, 0, 0, 0, 0]])}, "figures holds a NaN"),
        ({"figures": [["x"] * 5]}, "figures is not an array"),
    ],
)
def test_solve_refuses_bad_input(change, message):
    arguments = {"figures": NOMINAL + random_pairs(count=3) @ JACOBIAN.T, "nominal": NOMINAL,
                 "jac": JACOBIAN, "spread": SPREAD} | change
    with pytest.raises(StudyError, match=message):
        reextract.solve(**arguments)
    print("refused:", message.replace("\\", ""))


# parameters the kit varies

def test_varied_parameters_follow_the_kit_mismatch():
    assert reextract.varied("nfet_01v8") == ("delvto",)
    assert reextract.varied("pfet_01v8_hvt") == ("delvto",)
    assert reextract.varied("special_nfet_01v8") == ("delvto", "mulu0")
    with pytest.raises(StudyError, match="'nokit_fet' is not one the kit varies"):
        reextract.varied("nokit_fet")
    print("nfet_01v8 and pfet_01v8_hvt re-extract delvto alone, special_nfet_01v8 both")


def test_delvto_alone_holds_mulu0_at_zero_where_the_figures_bend():
    # the kit moves delvto alone, and the figures bend over the drawn range
    generator = np.random.Generator(np.random.PCG64(31))
    delvto = generator.standard_normal(400) * 0.05
    figures = np.array([quadratic(np.array([shift, 0.0])) for shift in delvto])
    spread = reextract.spreads(figures)
    both = reextract.solve(figures, NOMINAL, JACOBIAN, spread)
    alone = reextract.solve(figures, NOMINAL, JACOBIAN, spread, ("delvto",))
    assert np.all(alone[:, 1] == 0.0)
    assert np.std(both[:, 1]) > 1e-3
    print(f"mulu0 spread {np.std(both[:, 1]):.4f} from both parameters, 0 from delvto alone; delvto error "
          f"{np.std(both[:, 0] - delvto) * 1000:.2f} against {np.std(alone[:, 0] - delvto) * 1000:.2f} mV")


def test_delvto_alone_recovers_linear_shifts_exactly():
    delvto = np.linspace(-0.04, 0.05, 7)
    figures = NOMINAL + np.outer(delvto, JACOBIAN[:, 0])
    found = reextract.solve(figures, NOMINAL, JACOBIAN, SPREAD, ("delvto",))
    assert np.allclose(found[:, 0], delvto, atol=1e-12) and np.all(found[:, 1] == 0.0)
    print("delvto alone recovers linear shifts to 1e-12")


@pytest.mark.parametrize("parameters", [(), ("vth0",), ("delvto", "delvto"), ("mulu0", "nokit")])
def test_solve_refuses_garbled_parameters(parameters):
    with pytest.raises(StudyError, match="are not distinct names of delvto, mulu0"):
        reextract.solve(NOMINAL[None, :], NOMINAL, JACOBIAN, SPREAD, parameters)
    print(f"parameters {parameters} refused")

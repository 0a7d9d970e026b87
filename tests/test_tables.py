"""Table interpolation tests"""

import math

import numpy as np
import pytest

from anvil_spread import stats, tables
from anvil_spread.errors import StudyError

SLEW = np.geomspace(0.01, 1.5, 7)
LOAD = np.geomspace(0.0005, 0.12, 7)


def plane(x, y, a=0.05, b=0.8, c=3.0, d=-6.0):
    return a + b * x + c * y + d * x * y


def plane_table(index_1=SLEW, index_2=LOAD, **coefficients):
    return plane(index_1[:, None], index_2[None, :], **coefficients)


# bilinear

def test_bilinear_returns_grid_values_exactly():
    values = plane_table()
    for i, x in enumerate(SLEW):
        for j, y in enumerate(LOAD):
            assert tables.bilinear(SLEW, LOAD, values, x, y) == values[i, j]


def test_bilinear_is_exact_for_plane_off_grid():
    values = plane_table()
    points = [
        (0.07, 0.004),                          # inner intervals
        (1.2, 0.09),                            # last interval of both axes
        (SLEW[-1], 0.09),                       # last point of index_1
        (1.2, LOAD[-1]),                        # last point of index_2
        (SLEW[0] * 1.01, LOAD[0] * 1.01),       # first interval of both axes
    ]
    for x, y in points:
        result = tables.bilinear(SLEW, LOAD, values, x, y)
        assert result == pytest.approx(plane(x, y), rel=1e-13, abs=1e-15)


def test_bilinear_matches_hand_weights_on_curved_table():
    index_1 = [1.0, 3.0, 4.0]
    index_2 = [10.0, 20.0, 40.0]
    values = [[1.0, 5.0, 2.0], [7.0, -3.0, 11.0], [0.5, 9.0, 4.0]]

    # x = 3.75 is 3/4 along [3, 4] and y = 35 is 3/4 along [20, 40]
    expected = (
        0.25 * 0.25 * -3.0
        + 0.25 * 0.75 * 11.0
        + 0.75 * 0.25 * 9.0
        + 0.75 * 0.75 * 4.0
    )
    result = tables.bilinear(index_1, index_2, values, 3.75, 35.0)
    assert result == pytest.approx(expected, rel=1e-14)


def test_bilinear_refuses_points_just_outside():
    values = plane_table()
    nudge = 1e-12
    for x, y in [
        (SLEW[-1] * (1 + nudge), 0.01),
        (SLEW[0] * (1 - nudge), 0.01),
        (0.1, LOAD[-1] * (1 + nudge)),
        (0.1, LOAD[0] * (1 - nudge)),
    ]:
        with pytest.raises(StudyError, match="outside the fit range"):
            tables.bilinear(SLEW, LOAD, values, x, y)


@pytest.mark.parametrize(
    "index_1, index_2, values, x, message",
    [
        ([1.0, 1.0, 2.0], [1.0, 2.0], np.ones((3, 2)), 1.5, "not increasing"),
        ([3.0, 2.0, 1.0], [1.0, 2.0], np.ones((3, 2)), 1.5, "not increasing"),
        ([1.0, 2.0, 3.0], [1.0, 2.0], np.ones((2, 3)), 1.5, "does not end in"),
        ([1.0, 2.0, 3.0], [1.0, 2.0], np.ones(6), 1.5, "must have 2 axes"),
        ([1.0, 2.0, 3.0], [1.0, 2.0], [[1, 2], [math.nan, 1], [1, 1]], 1.5, "NaN"),
        ([1.0, 2.0, 3.0], [1.0, 2.0], np.ones((3, 2)), math.nan, "x holds a NaN"),
        ([], [1.0, 2.0], np.ones((0, 2)), 1.5, "empty"),
        ([1.0], [1.0, 2.0], np.ones((1, 2)), 1.0, "at least two points"),
    ],
)
def test_bilinear_refuses_garbled_tables(index_1, index_2, values, x, message):
    with pytest.raises(StudyError, match=message):
        tables.bilinear(index_1, index_2, values, x, 1.5)


# resample

def test_resample_keeps_leading_axes_and_is_exact_for_planes():
    coefficients = [(0.1, 2.0, -1.0, 5.0), (-0.3, 0.4, 7.0, -2.0), (1.0, -1.0, 1.0, 1.0)]
    values = np.array([plane_table(a=a, b=b, c=c, d=d) for a, b, c, d in coefficients])
    grid_1 = np.array([0.01, 0.04, 0.5, 1.3, 1.5])
    grid_2 = np.array([0.0007, 0.02, 0.1, 0.12])
    result = tables.resample(SLEW, LOAD, values, grid_1, grid_2)
    assert result.shape == (3, 5, 4)
    for k, (a, b, c, d) in enumerate(coefficients):
        expected = plane(grid_1[:, None], grid_2[None, :], a=a, b=b, c=c, d=d)
        np.testing.assert_allclose(result[k], expected, rtol=1e-13, atol=1e-15)


def test_resample_onto_fit_points_is_exact():
    values = np.random.default_rng(3).normal(size=(4, 7, 7))
    assert np.array_equal(tables.resample(SLEW, LOAD, values, SLEW, LOAD), values)


def test_resample_refuses_bad_grids():
    values = np.zeros((2, 7, 7))
    with pytest.raises(StudyError, match="outside the fit range"):
        tables.resample(SLEW, LOAD, values, [0.1, SLEW[-1] * (1 + 1e-12)], LOAD)
    with pytest.raises(StudyError, match="grid_2 is not increasing"):
        tables.resample(SLEW, LOAD, values, SLEW, LOAD[::-1])
    with pytest.raises(StudyError, match="does not end in"):
        tables.resample(SLEW, LOAD, np.zeros((2, 7, 6)), SLEW, LOAD)


# sigma tables

def spread_deviations():
    # every sample is a skewed amount times a positive bilinear shape
    amounts = np.random.default_rng(5).lognormal(0.0, 0.4, 400) - 1.0
    shape = plane_table(a=0.02, b=0.5, c=2.0, d=4.0)
    return amounts, amounts[:, None, None] * shape[None, :, :]


def test_sigma_tables_scale_with_the_shape():
    amounts, deviations = spread_deviations()
    grid_1 = np.array([0.02, 0.3, 1.5])
    grid_2 = np.array([0.001, 0.05, 0.11])
    result = tables.sigma_tables(SLEW, LOAD, deviations, grid_1, grid_2)
    scale = plane(grid_1[:, None], grid_2[None, :], a=0.02, b=0.5, c=2.0, d=4.0)
    early, late = stats.early_late(amounts)
    np.testing.assert_allclose(result["early"], early * scale, rtol=1e-10)
    np.testing.assert_allclose(result["late"], late * scale, rtol=1e-10)
    np.testing.assert_allclose(result["plain"], stats.plain_sigma(amounts) * scale, rtol=1e-10)
    assert np.all(result["late"] > result["early"])


def test_sigma_at_one_point_and_mirrored():
    amounts, deviations = spread_deviations()
    result = tables.sigma_at(SLEW, LOAD, deviations, 0.9, 0.08)
    scale = plane(0.9, 0.08, a=0.02, b=0.5, c=2.0, d=4.0)
    assert result["early"] == pytest.approx(stats.early_late(amounts)[0] * scale, rel=1e-10)
    mirrored = tables.sigma_at(SLEW, LOAD, -deviations, 0.9, 0.08)
    assert (mirrored["early"], mirrored["late"]) == (result["late"], result["early"])


def test_sigma_tables_refuse_bad_deviations():
    with pytest.raises(StudyError, match="must have 3 axes"):
        tables.sigma_tables(SLEW, LOAD, np.zeros((7, 7)), SLEW, LOAD)
    with pytest.raises(StudyError, match="fewer than 3"):
        tables.sigma_tables(SLEW, LOAD, np.zeros((2, 7, 7)), SLEW, LOAD)
    with pytest.raises(StudyError, match="outside the fit range"):
        tables.sigma_at(SLEW, LOAD, np.zeros((5, 7, 7)), 2.0, 0.01)


# held-out points

def test_check_disjoint():
    fit = [(0.01, 0.0005), (0.1, 0.01), (1.5, 0.12)]
    tables.check_disjoint(fit, [(0.05, 0.01), (0.1, 0.0105)])
    for held_out in ([(0.05, 0.01), (0.1 * (1 + 1e-12), 0.01)], [(0.1, 0.01), (0.05, 0.01)]):
        with pytest.raises(StudyError, match=r"held-out point \(0\.1"):
            tables.check_disjoint(fit, held_out)
    with pytest.raises(StudyError, match="fit points is empty"):
        tables.check_disjoint([], [(0.05, 0.01)])
    with pytest.raises(StudyError, match="held-out points is empty"):
        tables.check_disjoint(fit, [])
    with pytest.raises(StudyError, match="not a list"):
        tables.check_disjoint(fit, [(0.05,)])


# eight-point quadratic surface of a constraint table

SLEWS_1 = (0.01, 0.5, 1.5)
SLEWS_2 = (0.02, 0.3, 1.1)
EDGE = ((0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1))


def edge_values(function):
    return [function(SLEWS_1[i], SLEWS_2[j]) for i, j in EDGE]


@pytest.mark.parametrize("name, function", [
    ("x2y", lambda x, y: x * x * y), ("xy2", lambda x, y: x * y * y), ("xy", lambda x, y: x * y),
    ("quadratic", lambda x, y: 4.0 - 3.0 * x + 2.0 * y + x * x - 5.0 * y * y),
])
def test_surface_reproduces_its_span_at_the_centre(name, function):
    value = tables.surface(SLEWS_1, SLEWS_2, EDGE, edge_values(function), SLEWS_1[1], SLEWS_2[1])
    assert value == pytest.approx(function(SLEWS_1[1], SLEWS_2[1]), abs=1e-12)
    print(f"{name}: exact at the centre on unequal slews")


def test_surface_misses_x2y2_by_its_known_amount():
    function = lambda x, y: x * x * y * y
    x, y = SLEWS_1[1], SLEWS_2[1]
    value = tables.surface(SLEWS_1, SLEWS_2, EDGE, edge_values(function), x, y)

    # The miss lies in the span with x²y² and vanishes on the edge: the product of the edge distances.
    miss = (x - SLEWS_1[0]) * (x - SLEWS_1[2]) * (y - SLEWS_2[0]) * (y - SLEWS_2[2])
    assert function(x, y) - value == pytest.approx(miss, rel=1e-9)
    print(f"x²y² at the centre: missed by {miss:.6f}, as the edge product says")


def test_surface_off_grid_and_in_last_interval_on_table_whose_corners_differ():
    function = lambda x, y: 1.0 + 0.3 * x - 0.7 * y + 0.2 * x * x + 0.9 * x * y - 0.4 * y * y + 0.5 * x * x * y
    values = edge_values(function)
    corners = [values[EDGE.index(corner)] for corner in ((0, 0), (0, 2), (2, 0), (2, 2))]
    assert len(set(corners)) == 4
    for x, y in [(0.2, 0.15), (1.2, 0.9), (1.49, 1.09), (0.3, 0.8), (1.0, 0.05)]:
        value = tables.surface(SLEWS_1, SLEWS_2, EDGE, values, x, y)
        assert value == pytest.approx(function(x, y), abs=1e-12)
    print("off the grid in both axes and in the last interval: exact for a function in the span")


def test_surface_weights_sum_to_one_and_pass_through_the_edge():
    for position, (i, j) in enumerate(EDGE):
        weights = tables.surface_weights(SLEWS_1, SLEWS_2, EDGE, SLEWS_1[i], SLEWS_2[j])
        assert weights == pytest.approx(np.eye(8)[position], abs=1e-12)
    weights = tables.surface_weights(SLEWS_1, SLEWS_2, EDGE, SLEWS_1[1], SLEWS_2[1])
    assert weights.sum() == pytest.approx(1.0)
    print(f"centre weights {np.round(weights, 4).tolist()}")


def test_surface_samples_keep_measured_edge_and_model_centre():
    rng = np.random.default_rng(7)
    deviations = rng.normal(size=(50, 8))
    on_grid = tables.surface_samples(SLEWS_1, SLEWS_2, EDGE, deviations)
    for position, (i, j) in enumerate(EDGE):
        assert np.array_equal(on_grid[:, i, j], deviations[:, position])
    weights = tables.surface_weights(SLEWS_1, SLEWS_2, EDGE, SLEWS_1[1], SLEWS_2[1])
    assert np.allclose(on_grid[:, 1, 1], deviations @ weights)
    sigma = tables.surface_sigma_tables(SLEWS_1, SLEWS_2, EDGE, deviations)
    assert sigma["plain"][0, 0] == pytest.approx(stats.plain_sigma(deviations[:, 0]))
    print("edge entries are the measured samples, the centre the surface through them")


@pytest.mark.parametrize("fit, x, y, message", [
    (EDGE[:-1], 0.5, 0.3, "eight edge points"),
    (EDGE[:-1] + ((1, 1),), 0.5, 0.3, "eight edge points"),
    (EDGE, 1.5001, 0.3, "outside"),
    (EDGE, 0.5, 0.0199, "outside"),
    (EDGE, float("nan"), 0.3, "not finite"),
])
def test_surface_refuses_wrong_points(fit, x, y, message):
    with pytest.raises(StudyError, match=message):
        tables.surface_weights(SLEWS_1, SLEWS_2, fit, x, y)
    print(f"{message}: refused")


def test_surface_refuses_garbled_values():
    with pytest.raises(StudyError, match=r"surface values of shape \(7,\) do not match 8 fit points"):
        tables.surface(SLEWS_1, SLEWS_2, EDGE, [1.0] * 7, 0.5, 0.3)
    with pytest.raises(StudyError, match="surface values holds a NaN or infinite value"):
        tables.surface(SLEWS_1, SLEWS_2, EDGE, [1.0] * 7 + [float("inf")], 0.5, 0.3)
    with pytest.raises(StudyError, match=r"surface deviations of shape \(10, 7\) are not finite \(samples, 8\)"):
        tables.surface_samples(SLEWS_1, SLEWS_2, EDGE, np.ones((10, 7)))

    # an infinite deviation in a sample of the right shape
    garbled = np.ones((10, 8))
    garbled[4, 6] = float("inf")
    with pytest.raises(StudyError, match=r"surface deviations of shape \(10, 8\) are not finite \(samples, 8\)"):
        tables.surface_samples(SLEWS_1, SLEWS_2, EDGE, garbled)
    with pytest.raises(StudyError, match="a surface fit needs a 3 by 3 table, not 4 by 3"):
        tables.surface_weights((0.01, 0.5, 1.0, 1.5), SLEWS_2, EDGE, 0.5, 0.3)
    print("wrong count, an infinite value, an infinite deviation and a 4 by 3 table: refused")

"""Interpolation on curved tables"""

import re
import types
from pathlib import Path

import numpy as np
import pytest

from anvil_spread import library, stats, tables
from anvil_spread.arcs import Point
from anvil_spread.checks import constraints
from anvil_spread.errors import StudyError

PACKAGE = Path(__file__).resolve().parent.parent / "anvil_spread"
KEY = "dfrtp_1:Q:CLK:rising_edge"
TABLE = "cell_rise"
SAMPLES = 300

# made-up axes, unrelated to the kit's grids
SLEW = (0.02, 0.1, 0.4, 0.9, 1.5)
LOAD = (0.001, 0.005, 0.02, 0.06, 0.13)
SHORT_LOAD = LOAD[:4]

# Each stop is (lower grid index, fraction along the interval), written out so that the four grid values the
# expected figure blends are named here and not found by the code under test.
SLEW_STOPS = ((0, 0.5), (1, 0.25), (3, 0.75), (3, 1.0))     # first, inner, last interval, last point
LOAD_STOPS = ((0, 0.25), (2, 0.7), (3, 0.4), (3, 1.0))
SHORT_LOAD_STOPS = ((0, 0.25), (1, 0.6), (2, 0.4), (2, 1.0))

# Single points: the fractions differ in the two axes at every point, so a transposed table moves the figure.
POINT_CASES = [
    ("inner intervals", (1, 0.25), (2, 0.7)),
    ("last interval of both axes", (3, 0.75), (3, 0.4)),
    ("first interval of both axes", (0, 0.5), (0, 0.25)),
    ("last slew interval, first load interval", (3, 0.1), (0, 0.8)),
    ("first slew interval, last load interval", (0, 0.9), (3, 0.6)),
    ("last slew point, load off the grid", (3, 1.0), (2, 0.3)),
    ("slew off the grid, last load point", (2, 0.6), (3, 1.0)),
]


def curve(x, y):
    """Curved along both axes: x²y bends along slew, xy² along load."""
    return 0.05 + 0.3 * x + 2.0 * y + 5.0 * x * x * y + 40.0 * x * y * y


def grid_table(function, index_1=SLEW, index_2=LOAD):
    return np.array([[function(x, y) for y in index_2] for x in index_1])


def at(axis, stop):
    lower, fraction = stop
    if fraction == 1.0:
        return axis[lower + 1]
    return axis[lower] + fraction * (axis[lower + 1] - axis[lower])


def blend(table, stop_1, stop_2):
    """Closed-form bilinear value from the four grid values around the point; table may have leading axes."""
    (i, t), (j, u) = stop_1, stop_2
    table = np.asarray(table)
    return ((1 - t) * (1 - u) * table[..., i, j] + t * (1 - u) * table[..., i + 1, j]
            + (1 - t) * u * table[..., i, j + 1] + t * u * table[..., i + 1, j + 1])


def assert_corners_differ(table):
    table = np.asarray(table)
    corners = [table[..., 0, 0], table[..., 0, -1], table[..., -1, 0], table[..., -1, -1]]
    for k in np.ndindex(table.shape[:-2]):
        assert len({float(corner[k]) for corner in corners}) == 4
        assert len(np.unique(table[k])) == table[k].size


# figures from the code and from the closed form

def bilinear_pairs(module):
    table = grid_table(curve)
    found = []
    for name, stop_1, stop_2 in POINT_CASES:
        x, y = at(SLEW, stop_1), at(LOAD, stop_2)
        found.append((f"{name} ({x:g}, {y:g})", module.bilinear(SLEW, LOAD, table, x, y),
                      blend(table, stop_1, stop_2)))
    return found


def leading_tables(index_2):
    # three curves with unequal coefficients, so that a mixed-up leading axis moves the figure too
    coefficients = ((1.0, 1.0), (-2.0, 0.5), (0.3, -3.0))
    return np.array([grid_table(lambda x, y, a=a, b=b: a * curve(x, y) + b * x * x * y * y, SLEW, index_2)
                     for a, b in coefficients])


def resample_pairs(module, index_2=LOAD, load_stops=LOAD_STOPS):
    values = leading_tables(index_2)
    grid_1 = [at(SLEW, stop) for stop in SLEW_STOPS]
    grid_2 = [at(index_2, stop) for stop in load_stops]
    result = module.resample(SLEW, index_2, values, grid_1, grid_2)
    assert result.shape == (3, len(grid_1), len(grid_2))
    found = []
    for a, stop_1 in enumerate(SLEW_STOPS):
        for b, stop_2 in enumerate(load_stops):
            for k in range(len(values)):
                found.append((f"table {k} at ({grid_1[a]:g}, {grid_2[b]:g})", result[k, a, b],
                              blend(values[k], stop_1, stop_2)))
    return found


def deviations(index_2=LOAD):
    """Samples whose deviation surfaces are curved along both axes: a skewed amount of one curved shape, and
    smaller normal amounts of two others."""
    generator = np.random.default_rng(17)
    skewed = generator.lognormal(0.0, 0.5, SAMPLES) - 1.0
    bend_1, bend_2 = 0.1 * generator.standard_normal((2, SAMPLES))
    x = np.asarray(SLEW)[:, None]
    y = np.asarray(index_2)[None, :]
    shape = 0.002 + 0.004 * x + 0.05 * y + 0.02 * x * x * y + 0.3 * x * y * y
    return (skewed[:, None, None] * shape + bend_1[:, None, None] * 0.02 * x * x * y
            + bend_2[:, None, None] * 0.3 * x * y * y)


def expected_sigma(values, stop_1, stop_2):
    column = blend(values, stop_1, stop_2)
    early, late = stats.early_late(column)
    return {"early": early, "late": late, "plain": stats.plain_sigma(column)}


def sigma_table_pairs(module):
    values = deviations()
    grid_1 = [at(SLEW, stop) for stop in SLEW_STOPS]
    grid_2 = [at(LOAD, stop) for stop in LOAD_STOPS]
    result = module.sigma_tables(SLEW, LOAD, values, grid_1, grid_2)
    found = []
    for a, stop_1 in enumerate(SLEW_STOPS):
        for b, stop_2 in enumerate(LOAD_STOPS):
            expected = expected_sigma(values, stop_1, stop_2)
            for kind in ("early", "late", "plain"):
                found.append((f"{kind} at ({grid_1[a]:g}, {grid_2[b]:g})", result[kind][a, b], expected[kind]))
    return found


def sigma_at_pairs(module):
    values = deviations()
    found = []
    for name, stop_1, stop_2 in POINT_CASES:
        x, y = at(SLEW, stop_1), at(LOAD, stop_2)
        result = module.sigma_at(SLEW, LOAD, values, x, y)
        expected = expected_sigma(values, stop_1, stop_2)
        for kind in ("early", "late", "plain"):
            found.append((f"{kind}, {name} ({x:g}, {y:g})", result[kind], expected[kind]))
    return found


# sensitivity results: three transistors, half differences curved along both axes

CORRELATIONS = np.array([0.3, -0.6, 0.0])


def half_difference(t, p, x, y):
    return (0.001 * (1 + t + 2 * p) + 0.004 * (t + 1) * x + 0.03 * (2 - p) * y
            + 0.002 * (t - p + 2) * x * x * y + (0.5 + t - p) * x * y * y)


def sensitivity_results(index_2):
    """Fit points in a scrambled order with two held-out points among them, as a sample deck lists them."""
    fit = [(x, y) for x in SLEW for y in index_2]
    order = np.random.default_rng(23).permutation(len(fit))
    points = [Point(f"f{k}", *fit[k]) for k in order]
    points[3:3] = [Point("h0", at(SLEW, (1, 0.5)), at(index_2, (1, 0.5)))]
    points.append(Point("h1", at(SLEW, (3, 0.5)), at(index_2, (2, 0.5))))
    x = np.array([point.x for point in points])
    y = np.array([point.y for point in points])
    half = np.array([[half_difference(t, p, x, y) for p in range(2)] for t in range(len(CORRELATIONS))])
    return types.SimpleNamespace(
        plan=types.SimpleNamespace(fit={KEY: (SLEW, index_2, ((1, 1), (3, 2)))}, surface={}),
        points={KEY: points},
        sensitivity={KEY: {TABLE: {"half": half, "correlations": CORRELATIONS}}})


def sensitivity_pairs(module, index_2=SHORT_LOAD, load_stops=SHORT_LOAD_STOPS):
    results = sensitivity_results(index_2)
    grid_1 = [at(SLEW, stop) for stop in SLEW_STOPS]
    grid_2 = [at(index_2, stop) for stop in load_stops]
    result = module.sensitivity_tables(results, KEY, TABLE, grid_1, grid_2)
    found = []
    for a, stop_1 in enumerate(SLEW_STOPS):
        for b, stop_2 in enumerate(load_stops):
            # blend each half difference on the grid, then sum the variance terms of every transistor
            variance = 0.0
            for t, rho in enumerate(CORRELATIONS):
                h_d, h_u = (blend(grid_table(lambda x, y: half_difference(t, p, x, y), SLEW, index_2),
                                  stop_1, stop_2) for p in range(2))
                variance += h_d * h_d + h_u * h_u + 2.0 * rho * h_d * h_u
            found.append((f"sigma at ({grid_1[a]:g}, {grid_2[b]:g})", result[a, b], np.sqrt(variance)))
    return found


def mismatches(pairs, rel):
    return [(label, got, expected) for label, got, expected in pairs if got != pytest.approx(expected, rel=rel)]


def report(name, pairs):
    worst = max(abs(got - expected) / abs(expected) for _, got, expected in pairs)
    print(f"{name}: {len(pairs)} figures match the closed form, worst relative difference {worst:.1e}")


# the code against the closed form

def test_curved_tables_have_unequal_corners_and_bend_between_grid_values():
    assert_corners_differ(grid_table(curve))
    assert_corners_differ(leading_tables(LOAD))
    assert_corners_differ(leading_tables(SHORT_LOAD))
    assert_corners_differ(deviations()[:5])
    for p in range(2):
        for t in range(len(CORRELATIONS)):
            assert_corners_differ(grid_table(lambda x, y: half_difference(t, p, x, y), SLEW, SHORT_LOAD))

    # the bilinear figure is not the curve itself, so only the right four grid values give it
    table = grid_table(curve)
    for name, stop_1, stop_2 in POINT_CASES:
        x, y = at(SLEW, stop_1), at(LOAD, stop_2)
        assert abs(blend(table, stop_1, stop_2) - curve(x, y)) > 1e-5 * curve(x, y), name
    print("every table has four unequal corners and bends off its grid in both axes")


def test_cases_tell_a_wrong_interval_and_a_transposed_table_apart():
    table = grid_table(curve)
    for name, stop_1, stop_2 in POINT_CASES:
        x, y = at(SLEW, stop_1), at(LOAD, stop_2)
        expected = blend(table, stop_1, stop_2)
        wrong = {"transposed table": blend(table.T, stop_1, stop_2),
                 "fractions swapped": blend(table, (stop_1[0], stop_2[1]), (stop_2[0], stop_1[1]))}

        # extrapolate from each neighbouring interval of either axis
        for shift in (-1, 1):
            i = stop_1[0] + shift
            if 0 <= i < len(SLEW) - 1:
                wrong[f"slew interval {i}"] = blend(table, (i, (x - SLEW[i]) / (SLEW[i + 1] - SLEW[i])), stop_2)
            j = stop_2[0] + shift
            if 0 <= j < len(LOAD) - 1:
                wrong[f"load interval {j}"] = blend(table, stop_1, (j, (y - LOAD[j]) / (LOAD[j + 1] - LOAD[j])))
        for fault, value in wrong.items():
            assert abs(value - expected) > 1e-4 * abs(expected), f"{name}: {fault} gives the same figure"
    print(f"{len(POINT_CASES)} points: each neighbouring interval and a transposed table give other figures")


def test_bilinear_on_curved_table():
    pairs = bilinear_pairs(tables)
    assert mismatches(pairs, 1e-12) == []
    report("bilinear", pairs)


@pytest.mark.parametrize("index_2, load_stops", [(LOAD, LOAD_STOPS), (SHORT_LOAD, SHORT_LOAD_STOPS)],
                         ids=["5_by_5", "5_by_4"])
def test_resample_on_curved_tables(index_2, load_stops):
    pairs = resample_pairs(tables, index_2, load_stops)
    assert mismatches(pairs, 1e-12) == []
    report(f"resample {len(SLEW)} by {len(index_2)}", pairs)


def test_sigma_tables_on_curved_samples():
    pairs = sigma_table_pairs(tables)
    assert mismatches(pairs, 1e-9) == []

    # a skewed spread, so that a swap of early and late shows as well
    early = [got for label, got, _ in pairs if label.startswith("early")]
    late = [got for label, got, _ in pairs if label.startswith("late")]
    assert all(abs(a - b) > 0.02 * b for a, b in zip(early, late))
    report("sigma_tables", pairs)


def test_sigma_at_on_curved_samples():
    pairs = sigma_at_pairs(tables)
    assert mismatches(pairs, 1e-9) == []
    report("sigma_at", pairs)


@pytest.mark.parametrize("index_2, load_stops", [(LOAD, LOAD_STOPS), (SHORT_LOAD, SHORT_LOAD_STOPS)],
                         ids=["5_by_5", "5_by_4"])
def test_sensitivity_tables_on_curved_half_differences(index_2, load_stops):
    pairs = sensitivity_pairs(library, index_2, load_stops)
    assert mismatches(pairs, 1e-12) == []
    report(f"sensitivity_tables {len(SLEW)} by {len(index_2)}", pairs)


# planted faults, each a patch on a copy of the product module

TABLE_FAULTS = {
    "last interval folded into the one before": (
        'side="right") - 1, 0, fit.size - 2)', 'side="right") - 1, 0, fit.size - 3)'),
    "fraction taken from the upper grid value": (
        "fraction = (grid - fit[lower]) /", "fraction = (fit[lower + 1] - grid) /"),
    "table transposed": (
        "return weights_1 @ values @ weights_2.T", "return weights_1 @ np.swapaxes(values, -1, -2) @ weights_2.T"),
}

LIBRARY_FAULTS = {
    "fit points ordered load first": (
        "key=lambda position: (fit_1.index(points[position].x), fit_2.index(points[position].y))",
        "key=lambda position: (fit_2.index(points[position].y), fit_1.index(points[position].x))"),
}


def planted_copy(name, old=None, new=None):
    """A copy of a product module with one text replaced, imported beside the package."""
    text = (PACKAGE / f"{name}.py").read_text()
    if old is not None:
        assert text.count(old) == 1, f"{name}.py no longer holds {old!r}"
        text = text.replace(old, new)
    module = types.ModuleType(f"anvil_spread.planted_{name}")
    module.__package__ = "anvil_spread"
    exec(compile(text, f"planted {name}.py", "exec"), module.__dict__)
    return module


CHECKS = {
    "bilinear": (bilinear_pairs, 1e-12),
    "resample": (resample_pairs, 1e-12),
    "sigma_tables": (sigma_table_pairs, 1e-9),
    "sigma_at": (sigma_at_pairs, 1e-9),
}


def caught(check, module, rel):
    try:
        pairs = check(module)
    except (StudyError, ValueError) as error:
        return f"refused: {error}"
    missed = mismatches(pairs, rel)
    return f"{len(missed)} of {len(pairs)} figures differ" if missed else ""


@pytest.mark.parametrize("fault", list(TABLE_FAULTS))
def test_planted_table_fault_is_caught_by_every_check(fault):
    planted = planted_copy("tables", *TABLE_FAULTS[fault])
    for name, (check, rel) in CHECKS.items():
        verdict = caught(check, planted, rel)
        assert verdict, f"{name} passes with {fault}"
        print(f"{fault}: {name} {verdict}")

    # the sensitivity tables reach the interpolation through a copy of library.py that holds the planted copy
    copy = planted_copy("library")
    copy.tables = planted
    verdict = caught(sensitivity_pairs, copy, 1e-12)
    assert verdict, f"sensitivity_tables passes with {fault}"
    print(f"{fault}: sensitivity_tables {verdict}")


@pytest.mark.parametrize("fault", list(LIBRARY_FAULTS))
def test_planted_library_fault_is_caught(fault):
    planted = planted_copy("library", *LIBRARY_FAULTS[fault])
    verdict = caught(sensitivity_pairs, planted, 1e-12)
    assert verdict, f"sensitivity_tables passes with {fault}"
    print(f"{fault}: sensitivity_tables {verdict}")


# one-dimensional tables, and written tables read between their grid points

LINE_STOPS = ((0, 0.5), (1, 0.25), (2, 0.6), (3, 0.75))     # off the grid, the last in the last interval


def line(x):
    """Curved along the axis, so a figure from a wrong interval or the curve itself differs."""
    return 0.05 + 0.3 * x + 2.0 * x * x - 0.7 * x ** 3


def line_values():
    return [line(x) for x in SLEW]


def line_blend(values, stop):
    i, t = stop
    return (1 - t) * values[i] + t * values[i + 1]


def linear_pairs(module):
    values = line_values()
    return [(f"({at(SLEW, stop):g})", module.linear(SLEW, values, at(SLEW, stop)), line_blend(values, stop))
            for stop in LINE_STOPS]


def test_linear_on_a_curved_line():
    values = line_values()
    assert len(set(values)) == len(values)
    for stop in LINE_STOPS:
        x = at(SLEW, stop)
        assert abs(line_blend(values, stop) - line(x)) > 1e-4 * abs(line(x))
    pairs = linear_pairs(tables)
    assert mismatches(pairs, 1e-12) == []
    assert tables.linear(SLEW, values, SLEW[0]) == values[0]
    assert tables.linear(SLEW, values, SLEW[-1]) == values[-1]
    report("linear", pairs)


@pytest.mark.parametrize("x", [float(np.nextafter(SLEW[0], -np.inf)), float(np.nextafter(SLEW[-1], np.inf))],
                         ids=["below", "above"])
def test_linear_just_outside_either_end_fails(x):
    with pytest.raises(StudyError, match=rf"index_1 point \S*{re.escape(repr(x))}\S* is outside the fit range"):
        tables.linear(SLEW, line_values(), x)
    print(f"linear at {x!r}: refused")


@pytest.mark.parametrize("index, values, message", [
    ((0.02, 0.1, 0.1, 0.9, 1.5), None, "index_1 is not increasing"),
    ((0.02, 0.4, 0.1, 0.9, 1.5), None, "index_1 is not increasing"),
    (SLEW, [1.0, 2.0, float("nan"), 4.0, 5.0], "values holds a NaN or infinite value"),
    (SLEW, [1.0, 2.0, 3.0, 4.0], r"values of shape \(1, 4\) does not end in \(1, 5\)"),
    (SLEW, [1.0, 2.0, 3.0, 4.0, 5.0, 6.0], r"values of shape \(1, 6\) does not end in \(1, 5\)"),
], ids=["repeated_index", "falling_index", "nan_value", "short_values", "long_values"])
def test_linear_refuses_a_garbled_table(index, values, message):
    with pytest.raises(StudyError, match=message):
        tables.linear(index, values or line_values(), 0.5)
    print(f"{message}: refused")


def test_table_at_on_a_curved_table():
    table = grid_table(curve)
    pairs = [(name, constraints.table_at(SLEW, LOAD, table.tolist(), at(SLEW, stop_1), at(LOAD, stop_2)),
              blend(table, stop_1, stop_2)) for name, stop_1, stop_2 in POINT_CASES]
    assert mismatches(pairs, 1e-12) == []
    report("table_at 2-D", pairs)


def test_table_at_on_a_curved_line():
    values = line_values()
    rows = [[value] for value in values]

    # a 1-D table has no index_2, and the y of its points is not read
    pairs = [(f"({at(SLEW, stop):g}, {y})", constraints.table_at(SLEW, [], rows, at(SLEW, stop), y),
              line_blend(values, stop)) for stop in LINE_STOPS for y in (0.0, 0.4)]
    assert mismatches(pairs, 1e-12) == []
    report("table_at 1-D", pairs)


@pytest.mark.parametrize("fault", list(TABLE_FAULTS)[:2])
def test_planted_weight_fault_is_caught_by_linear(fault):
    verdict = caught(linear_pairs, planted_copy("tables", *TABLE_FAULTS[fault]), 1e-12)
    assert verdict, f"linear passes with {fault}"
    print(f"{fault}: linear {verdict}")

"""Table interpolation and sigma tables"""

import math

import numpy as np

from . import stats
from .errors import StudyError

MATCH_TOLERANCE = 1e-9


def _axis(index, name):
    axis = stats.finite_array(index, name)
    if np.any(np.diff(axis) <= 0.0):
        raise StudyError(f"{name} is not increasing: {axis.tolist()}")
    return axis


def _values(values, name, shape, leading):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not an array of numbers: {error}") from None
    if leading is not None and array.ndim != leading + 2:
        raise StudyError(f"{name} must have {leading + 2} axes, not shape {array.shape}")
    if array.ndim < 2 or array.shape[-2:] != shape:
        raise StudyError(f"{name} of shape {array.shape} does not end in {shape}")
    if not np.all(np.isfinite(array)):
        raise StudyError(f"{name} holds a NaN or infinite value")
    return array


def _weight_matrix(fit, grid, name):
    """Rows of linear interpolation weights from the fit axis to the grid."""
    if fit.size < 2:
        raise StudyError(f"{name} fit axis needs at least two points, has {fit.size}")
    outside = (grid < fit[0]) | (grid > fit[-1])
    if np.any(outside):
        raise StudyError(
            f"{name} point {grid[outside][0]!r} is outside the fit range "
            f"[{fit[0]!r}, {fit[-1]!r}]"
        )

    # find the interval, folding the last point into the last interval
    lower = np.clip(np.searchsorted(fit, grid, side="right") - 1, 0, fit.size - 2)
    fraction = (grid - fit[lower]) / (fit[lower + 1] - fit[lower])

    # place the two weights of each row
    weights = np.zeros((grid.size, fit.size))
    rows = np.arange(grid.size)
    weights[rows, lower] = 1.0 - fraction
    weights[rows, lower + 1] = fraction
    return weights


def _interpolate(fit_1, fit_2, values, grid_1, grid_2, leading, names):
    fit_1 = _axis(fit_1, "index_1")
    fit_2 = _axis(fit_2, "index_2")
    grid_1 = _axis(grid_1, names[1])
    grid_2 = _axis(grid_2, names[2])
    values = _values(values, names[0], (fit_1.size, fit_2.size), leading)
    weights_1 = _weight_matrix(fit_1, grid_1, "index_1")
    weights_2 = _weight_matrix(fit_2, grid_2, "index_2")
    return weights_1 @ values @ weights_2.T


def bilinear(index_1, index_2, values, x, y):
    """Interpolate values[i][j] at (x, y) in linear axes, without extrapolation."""
    names = ("values", "x", "y")
    return float(_interpolate(index_1, index_2, values, [x], [y], 0, names)[0, 0])


def linear(index, values, x):
    """Interpolate a 1-D table at x in a linear axis, without extrapolation."""
    axis = _axis(index, "index_1")
    values = _values([values], "values", (1, axis.size), 0)[0]
    return float(_weight_matrix(axis, _axis([x], "x"), "index_1")[0] @ values)


def resample(fit_1, fit_2, values, grid_1, grid_2):
    """Interpolate tables of shape (..., len(fit_1), len(fit_2)) onto the grid."""
    names = ("values", "grid_1", "grid_2")
    return _interpolate(fit_1, fit_2, values, grid_1, grid_2, None, names)


def sigma_tables(fit_1, fit_2, deviations, grid_1, grid_2):
    """Early, late and plain sigma at every grid point across the samples."""
    names = ("deviations", "grid_1", "grid_2")
    on_grid = _interpolate(fit_1, fit_2, deviations, grid_1, grid_2, 1, names)
    shape = on_grid.shape[1:]
    tables = {kind: np.empty(shape) for kind in ("early", "late", "plain")}
    for i in range(shape[0]):
        for j in range(shape[1]):
            column = on_grid[:, i, j]
            tables["early"][i, j], tables["late"][i, j] = stats.early_late(column)
            tables["plain"][i, j] = stats.plain_sigma(column)
    return tables


def sigma_at(fit_1, fit_2, deviations, x, y):
    """Early, late and plain sigma at one point (x, y) across the samples."""
    tables = sigma_tables(fit_1, fit_2, deviations, [x], [y])
    return {kind: float(table[0, 0]) for kind, table in tables.items()}


def _points(points, name):
    try:
        pairs = [(float(x), float(y)) for x, y in points]
    except (TypeError, ValueError) as error:
        raise StudyError(f"{name} is not a list of (x, y) pairs: {error}") from None
    if not pairs:
        raise StudyError(f"{name} is empty")
    for pair in pairs:
        if not all(math.isfinite(value) for value in pair):
            raise StudyError(f"{name} holds a point that is not finite: {pair}")
    return pairs


def check_disjoint(fit_points, held_out_points):
    """Refuse a held-out point that is also a fit point."""
    fit = _points(fit_points, "fit points")
    held_out = _points(held_out_points, "held-out points")
    for point in held_out:
        for fit_point in fit:
            if all(
                math.isclose(a, b, rel_tol=MATCH_TOLERANCE, abs_tol=0.0)
                for a, b in zip(point, fit_point)
            ):
                raise StudyError(f"held-out point {point} is also a fit point {fit_point}")


# eight-point quadratic surface of a 3 by 3 table

SURFACE_SIZE = 3


def _surface_terms(u, v):
    """1, x, y, x², xy, y², x²y and xy² of points in axes scaled to 0 and 1 at the table's ends."""
    u = np.asarray(u, dtype=float)
    v = np.asarray(v, dtype=float)
    return np.stack([np.ones_like(u), u, v, u * u, u * v, v * v, u * u * v, u * v * v], axis=-1)


def _edge_points(fit_indices):
    try:
        points = [(int(i), int(j)) for i, j in fit_indices]
    except (TypeError, ValueError) as error:
        raise StudyError(f"surface fit points are not pairs of grid indices: {error}") from None
    edge = [(i, j) for i in range(SURFACE_SIZE) for j in range(SURFACE_SIZE) if (i, j) != (1, 1)]
    if sorted(points) != edge:
        raise StudyError(f"surface fit points {points} are not the eight edge points of a 3 by 3 table")
    return points


def surface_weights(index_1, index_2, fit_indices, x, y):
    """Weights of the values at the eight edge points, in the order given, that give the quadratic surface
    through them at (x, y), in linear axes and without extrapolation."""
    axis_1 = _axis(index_1, "index_1")
    axis_2 = _axis(index_2, "index_2")
    if axis_1.size != SURFACE_SIZE or axis_2.size != SURFACE_SIZE:
        raise StudyError(f"a surface fit needs a 3 by 3 table, not {axis_1.size} by {axis_2.size}")
    points = _edge_points(fit_indices)
    x, y = float(x), float(y)
    if not (math.isfinite(x) and math.isfinite(y)):
        raise StudyError(f"surface point ({x}, {y}) is not finite")
    if not (axis_1[0] <= x <= axis_1[-1] and axis_2[0] <= y <= axis_2[-1]):
        raise StudyError(f"surface point ({x}, {y}) is outside the table "
                         f"[{axis_1[0]}, {axis_1[-1]}] by [{axis_2[0]}, {axis_2[-1]}]")

    # Scale both axes to 0 and 1, which leaves the span of the eight terms unchanged.
    scale_1 = (axis_1 - axis_1[0]) / (axis_1[-1] - axis_1[0])
    scale_2 = (axis_2 - axis_2[0]) / (axis_2[-1] - axis_2[0])
    system = _surface_terms([scale_1[i] for i, _ in points], [scale_2[j] for _, j in points])
    at = _surface_terms((x - axis_1[0]) / (axis_1[-1] - axis_1[0]), (y - axis_2[0]) / (axis_2[-1] - axis_2[0]))
    return np.linalg.solve(system.T, at)


def surface(index_1, index_2, fit_indices, values, x, y):
    """The quadratic surface through the values at the eight edge points, evaluated at (x, y)."""
    values = stats.finite_array(values, "surface values")
    if values.shape != (len(fit_indices),):
        raise StudyError(f"surface values of shape {values.shape} do not match {len(fit_indices)} fit points")
    return float(surface_weights(index_1, index_2, fit_indices, x, y) @ values)


def surface_samples(index_1, index_2, fit_indices, deviations):
    """Each sample's 3 by 3 table: its values at the eight edge points as measured, the centre from the
    surface through them. deviations has shape (samples, 8), in the order of fit_indices."""
    points = _edge_points(fit_indices)
    deviations = np.asarray(deviations, dtype=float)
    if deviations.ndim != 2 or deviations.shape[1] != len(points) or not np.all(np.isfinite(deviations)):
        raise StudyError(f"surface deviations of shape {deviations.shape} are not finite (samples, 8)")
    weights = surface_weights(index_1, index_2, points, index_1[1], index_2[1])
    tables = np.empty((deviations.shape[0], SURFACE_SIZE, SURFACE_SIZE))
    for position, (i, j) in enumerate(points):
        tables[:, i, j] = deviations[:, position]
    tables[:, 1, 1] = deviations @ weights
    return tables


def surface_sigma_tables(index_1, index_2, fit_indices, deviations):
    """Early, late and plain sigma of a 3 by 3 table across the samples, fitted by the surface."""
    on_grid = surface_samples(index_1, index_2, fit_indices, deviations)
    tables = {kind: np.empty((SURFACE_SIZE, SURFACE_SIZE)) for kind in ("early", "late", "plain")}
    for i in range(SURFACE_SIZE):
        for j in range(SURFACE_SIZE):
            column = on_grid[:, i, j]
            tables["early"][i, j], tables["late"][i, j] = stats.early_late(column)
            tables["plain"][i, j] = stats.plain_sigma(column)
    return tables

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

"""Generalized lambda method"""

import math
from functools import lru_cache

import numpy as np
from scipy.optimize import least_squares
from scipy.special import beta, digamma, ndtr, zeta

from ..errors import StudyError
from ..stats import MINIMUM_SAMPLES, finite_array, spearman
from . import _array, _keys, _number, per_geometry

KEYS = ("delvto", "mulu0", "copula", "spearman")
PARAMETERS = ("delvto", "mulu0")
LOWEST_SHAPE = -0.25
NORMAL_SHAPE = 0.1349  # lambda3 = lambda4 of the FMKL closest to a normal
SERIES_BOUND = 0.1  # below it the beta sums lose digits as 1 / lambda^4, and the Taylor series takes over
SERIES_TERMS = 36
LARGEST_SHAPE = 50.0  # far past any shape a device spread takes
GRID_POINTS = 40
ROOT_TOLERANCE = 1e-9


# quantile function

def _lambdas(lambdas, name="lambdas"):
    array = _array(lambdas, name)
    if array.shape != (4,):
        raise StudyError(f"{name} has shape {array.shape}, not (4,) of lambda1 to lambda4")
    values = array.tolist()
    if not all(math.isfinite(value) for value in values):
        raise StudyError(f"{name} = {values!r} holds a NaN or infinite value")
    if values[1] <= 0.0:
        raise StudyError(f"{name}: lambda2 = {values[1]!r} is not above 0")
    return values


def _tail(x, shape):
    # take (x^shape - 1) / shape through expm1, so that a shape near 0 tends to log(x) without cancellation
    logarithm = np.log(x)
    if shape == 0.0:
        return logarithm
    return np.expm1(shape * logarithm) / shape


def quantile(u, lambdas):
    """FMKL quantile Q(u) = lambda1 + ((u^lambda3 - 1)/lambda3 - ((1-u)^lambda4 - 1)/lambda4) / lambda2."""
    lambda1, lambda2, lambda3, lambda4 = _lambdas(lambdas)
    scalar = np.ndim(u) == 0
    u = _array(u, "u")
    inside = (u > 0.0) & (u < 1.0)
    if not inside.all():
        raise StudyError(f"u holds a value outside (0, 1): {float(u[~inside].flat[0])!r}")
    value = lambda1 + (_tail(u, lambda3) - _tail(1.0 - u, lambda4)) / lambda2
    return float(value) if scalar else value


# moments in beta functions

@lru_cache(maxsize=None)
def _stirling_weights(i):
    # i! S(n + i, i) for n from 0, the Taylor coefficients of ((e^z - 1) / z)^i times (n + i)!
    rows = [[1]]
    for n in range(1, SERIES_TERMS + i + 1):
        previous = rows[-1] + [0]
        rows.append([0] + [k * previous[k] + previous[k - 1] for k in range(1, n + 1)])
    return np.array([float(math.factorial(i) * rows[n + i][i]) for n in range(SERIES_TERMS)])


def _exp_series(logarithm):
    # Taylor coefficients of exp(f) from those of f, with f(0) = 0
    weighted = [k * float(value) for k, value in enumerate(logarithm)]
    result = [1.0]
    for n in range(1, len(weighted)):
        result.append(sum(weighted[k] * result[n - k] for k in range(1, n + 1)) / n)
    return np.array(result)


def _log_gamma_series(shift, size):
    # Taylor coefficients of log Gamma(shift + x) - log Gamma(shift)
    n = np.arange(2, size)
    coefficients = np.zeros(size)
    coefficients[1] = digamma(shift)
    coefficients[2:] = (-1.0) ** n * zeta(n, shift) / n
    return coefficients


@lru_cache(maxsize=4096)
def _beta_series_x(y):
    # Taylor coefficients in x of B(1 + x, 1 + y), the k-th being E[log(u)^k (1-u)^y] / k!
    size = SERIES_TERMS + 4
    logarithm = _log_gamma_series(1.0, size) - _log_gamma_series(2.0 + y, size)
    return _exp_series(logarithm) / (1.0 + y)


@lru_cache(maxsize=None)
def _beta_series_xy():
    # Taylor coefficients in x and y of B(1 + x, 1 + y) = Gamma(1 + x) Gamma(1 + y) / Gamma(2 + x + y)
    size = SERIES_TERMS + 4
    gamma = _exp_series(_log_gamma_series(1.0, size))
    reciprocal = _exp_series(-_log_gamma_series(2.0, 2 * size))

    # spread 1 / Gamma(2 + x + y) over x and y, then multiply by both gamma series
    r = np.arange(size)
    binomials = np.array([[math.comb(i + j, i) for j in range(size)] for i in range(size)], dtype=float)
    joint = reciprocal[r[:, None] + r[None, :]] * binomials
    toeplitz = np.zeros((size, size))
    for k in range(size):
        toeplitz[k, : k + 1] = gamma[k::-1]
    return toeplitz @ joint @ toeplitz.T


def _difference(values, step, order):
    # forward difference over the points 0, step, 2 step and on, divided by step^order
    total = sum(math.comb(order, t) * (-1.0) ** (order - t) * values[t] for t in range(order + 1))
    return total / step**order


def _pure(i, shape):
    # E[((u^shape - 1) / shape)^i] = (-1)^i i! / prod(1 + m shape), which has no cancellation
    return (-1.0) ** i * math.factorial(i) / math.prod(1.0 + m * shape for m in range(1, i + 1))


def _cross(i, j, a, b):
    """E[A^i B^j] of A = (u^a - 1)/a and B = ((1-u)^b - 1)/b.

    A and B stay finite as a or b goes to 0, unlike u^a/a and (1-u)^b/b, so their moments carry no 1/lambda
    offset. Near 0 the binomial sum of beta functions still cancels, and a Taylor series of the same beta
    function in a (and in b when b is small too) replaces it."""
    if i == 0:
        return _pure(j, b)
    if j == 0:
        return _pure(i, a)

    # binomial sum of beta functions
    if abs(a) >= SERIES_BOUND and abs(b) >= SERIES_BOUND:
        total = 0.0
        for m in range(i + 1):
            for n in range(j + 1):
                sign = (-1.0) ** (i - m + j - n)
                total += sign * math.comb(i, m) * math.comb(j, n) * beta(1.0 + m * a, 1.0 + n * b)
        return total / (a**i * b**j)
    if abs(b) < SERIES_BOUND <= abs(a):
        return _cross(j, i, b, a)

    # expand A^i in powers of a over log(u)^k
    powers_a = _stirling_weights(i) * a ** np.arange(SERIES_TERMS)

    # difference in b directly while b is large enough
    if abs(b) >= SERIES_BOUND:
        columns = [_beta_series_x(t * b)[i : i + SERIES_TERMS] for t in range(j + 1)]
        return float(np.dot(powers_a, _difference(columns, b, j)))

    # expand B^j too
    powers_b = _stirling_weights(j) * b ** np.arange(SERIES_TERMS)
    block = _beta_series_xy()[i : i + SERIES_TERMS, j : j + SERIES_TERMS]
    return float(powers_a @ block @ powers_b)


def _shape_moments(lambda3, lambda4):
    # mean and central moments 2 to 4 of S = A - B, so that Q = lambda1 + S / lambda2
    raw = [1.0]
    for k in range(1, 5):
        raw.append(sum(math.comb(k, j) * (-1.0) ** j * _cross(k - j, j, lambda3, lambda4) for j in range(k + 1)))
    mean = raw[1]
    second = raw[2] - mean**2
    third = raw[3] - 3.0 * mean * raw[2] + 2.0 * mean**3
    fourth = raw[4] - 4.0 * mean * raw[3] + 6.0 * mean**2 * raw[2] - 3.0 * mean**4
    return mean, second, third, fourth


def _region(lambda3, lambda4, name="lambdas"):
    if min(lambda3, lambda4) <= LOWEST_SHAPE:
        raise StudyError(f"{name}: lambda3 = {lambda3!r}, lambda4 = {lambda4!r}, but the four moments need "
                         f"min(lambda3, lambda4) above {LOWEST_SHAPE}")


def moments(lambdas):
    """(mean, variance, skewness, kurtosis) of an FMKL."""
    lambda1, lambda2, lambda3, lambda4 = _lambdas(lambdas)
    _region(lambda3, lambda4)
    mean, second, third, fourth = _shape_moments(lambda3, lambda4)
    return (lambda1 + mean / lambda2, second / lambda2**2, third / second**1.5, fourth / second**2)


def mean_sigma(lambdas):
    """(mean, standard deviation) of an FMKL."""
    mean, variance, _, _ = moments(lambdas)
    return mean, math.sqrt(variance)


# fit by moments

def _shape(lambda3, lambda4):
    _, second, third, fourth = _shape_moments(lambda3, lambda4)
    return third / second**1.5, fourth / second**2


@lru_cache(maxsize=1)
def _shape_grid():
    # shapes on a grid over log(lambda + 1/4), which crowds the points toward the -1/4 edge
    grid = np.linspace(math.log(1e-3), math.log(LARGEST_SHAPE - LOWEST_SHAPE), GRID_POINTS)
    shapes = np.empty((grid.size, grid.size, 2))
    for p in range(grid.size):
        for q in range(p, grid.size):
            skewness, kurtosis = _shape(LOWEST_SHAPE + math.exp(grid[p]), LOWEST_SHAPE + math.exp(grid[q]))

            # swap lambda3 and lambda4 to mirror the skewness
            shapes[p, q] = skewness, kurtosis
            shapes[q, p] = -skewness, kurtosis
    return grid, shapes


def _solve(skewness, kurtosis, label):
    grid, shapes = _shape_grid()

    # start from every local minimum of the misfit on the grid
    misfit = (shapes[:, :, 0] - skewness) ** 2 + np.log(shapes[:, :, 1] / kurtosis) ** 2
    starts = [(grid[p], grid[q]) for p in range(grid.size) for q in range(grid.size)
              if misfit[p, q] <= misfit[max(p - 1, 0) : p + 2, max(q - 1, 0) : q + 2].min()]

    def residual(x):
        found = _shape(LOWEST_SHAPE + math.exp(x[0]), LOWEST_SHAPE + math.exp(x[1]))
        return [found[0] - skewness, math.log(found[1] / kurtosis)]

    # solve from each start in log(lambda + 1/4), keeping the roots and the closest miss
    roots = []
    closest = None
    bounds = (math.log(1e-10), math.log(LARGEST_SHAPE - LOWEST_SHAPE))
    for start in starts:
        result = least_squares(residual, start, bounds=bounds, xtol=1e-15, ftol=1e-15, gtol=1e-15)
        shape = (LOWEST_SHAPE + math.exp(result.x[0]), LOWEST_SHAPE + math.exp(result.x[1]))
        if np.max(np.abs(result.fun)) <= ROOT_TOLERANCE:
            roots.append(shape)
        elif closest is None or result.cost < closest[0]:
            closest = (result.cost, shape)

    # take the root nearest the normal's shape, then the smaller lambda3, because a near-normal sample
    # also has a root near lambda3 = lambda4 = 5 with bounded tails and a sharp peak
    if roots:
        return min(roots, key=lambda root: (math.hypot(root[0] - NORMAL_SHAPE, root[1] - NORMAL_SHAPE), root))

    # name the closest miss, whose lambda near -1/4 marks tails too heavy for the region
    nearest = _shape(*closest[1])
    raise StudyError(f"{label}: no FMKL with min(lambda3, lambda4) above {LOWEST_SHAPE} has skewness "
                     f"{skewness:.4g} and kurtosis {kurtosis:.4g}; the nearest, lambda3 = {closest[1][0]:.4g} and "
                     f"lambda4 = {closest[1][1]:.4g}, has {nearest[0]:.4g} and {nearest[1]:.4g}")


def _sample(values, label):
    sample = finite_array(values, label)
    if sample.size < MINIMUM_SAMPLES:
        raise StudyError(f"{label} has {sample.size} values, fewer than {MINIMUM_SAMPLES}")
    if np.ptp(sample) == 0.0:
        raise StudyError(f"{label} has no spread, every value is {float(sample[0])!r}")
    return sample


def fit_one(values, label):
    """[lambda1, lambda2, lambda3, lambda4] of the FMKL that has the mean, variance, skewness and kurtosis of a
    1-D sample."""
    sample = _sample(values, label)

    # take the variance with ddof=1 as the other methods do, and the shape from plain central moments
    mean = float(np.mean(sample))
    centred = sample - mean
    second = float(np.mean(centred**2))
    skewness = float(np.mean(centred**3)) / second**1.5
    kurtosis = float(np.mean(centred**4)) / second**2
    variance = float(np.var(sample, ddof=1))
    lambda3, lambda4 = _solve(skewness, kurtosis, label)

    # scale and place the fitted shape
    shape_mean, shape_second, _, _ = _shape_moments(lambda3, lambda4)
    lambda2 = math.sqrt(shape_second / variance)
    return [mean - shape_mean / lambda2, lambda2, lambda3, lambda4]


def _fit_pairs(pairs, label):
    pairs = _array(pairs, label)
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise StudyError(f"{label} must be an (N, 2) array of (delvto, mulu0) shifts, not of shape {pairs.shape}")

    # Hold a mulu0 that the re-extraction left at one value, as it does where the kit varies delvto alone.
    mulu0 = finite_array(pairs[:, 1], f"{label} mulu0")
    if mulu0.size >= MINIMUM_SAMPLES and np.ptp(mulu0) == 0.0:
        _sample(pairs[:, 0], f"{label} delvto")
        return {"delvto": fit_one(pairs[:, 0], f"{label} delvto"), "mulu0": [float(mulu0[0])], "spearman": 0.0,
                "copula": 0.0}

    # check both columns before the slower solves
    for column, name in enumerate(PARAMETERS):
        _sample(pairs[:, column], f"{label} {name}")

    # fit each parameter, then their rank correlation
    entry = {name: fit_one(pairs[:, column], f"{label} {name}") for column, name in enumerate(PARAMETERS)}
    rho = spearman(pairs[:, 0], pairs[:, 1])
    entry["spearman"] = rho
    entry["copula"] = _copula(rho)
    return entry


def held(entry):
    """The value a model holds mulu0 at, or None where it draws mulu0 from its FMKL."""
    value = entry.get("mulu0") if isinstance(entry, dict) else None
    if isinstance(value, (list, tuple)) and len(value) == 1:
        return _number(value[0], "held mulu0")
    return None


def fit(pairs):
    """FMKL of the re-extracted delvto and mulu0 shifts of each device and geometry, and their rank correlation."""
    return per_geometry(pairs, "shift pairs", _fit_pairs)


# draws paired with the kit

def _copula(rho):
    # correlation of the Gaussian copula whose Spearman correlation is rho
    if abs(rho) == 1.0:
        # keep a full correlation exact, because sin(pi / 6) rounds below 1/2
        return rho
    return 2.0 * math.sin(math.pi * rho / 6.0)


def _entry(entry):
    _keys(entry, KEYS)

    # check both distributions, or delvto's and the held mulu0
    lambdas = {}
    for name in PARAMETERS:
        if name == "mulu0" and held(entry) is not None:
            lambdas[name] = None
            continue
        lambdas[name] = _lambdas(entry[name], name)
        _region(lambdas[name][2], lambdas[name][3], name)

    # check the copula against the rank correlation it came from
    rho = _number(entry["spearman"], "spearman")
    r = _number(entry["copula"], "copula")
    if lambdas["mulu0"] is None and (rho != 0.0 or r != 0.0):
        raise StudyError(f"a held mulu0 has no rank correlation with delvto, but spearman = {rho!r} and "
                         f"copula = {r!r}")
    if abs(rho) > 1.0:
        raise StudyError(f"spearman = {rho!r} is beyond 1")
    if abs(r) > 1.0:
        raise StudyError(f"copula = {r!r} is beyond 1")
    if abs(r - _copula(rho)) > 1e-12:
        raise StudyError(f"copula = {r!r} does not follow from spearman = {rho!r}, which gives {_copula(rho)!r}")
    return lambdas["delvto"], lambdas["mulu0"], r


def _probability(z, name):
    u = ndtr(z)
    outside = ~((u > 0.0) & (u < 1.0))
    if np.any(outside):
        first = np.flatnonzero(np.ravel(outside))[0]
        raise StudyError(f"{name} = {float(np.ravel(z)[first])!r} is too far out, its normal probability rounds to "
                         f"{float(np.ravel(u)[first])!r}")
    return float(u) if np.ndim(u) == 0 else u


def _paired(entry, z_vt, z_mu):
    delvto, mulu0, r = _entry(entry)

    # draw delvto from the kit's threshold normal
    delvto_shift = quantile(_probability(z_vt, "z_vt"), delvto)
    if mulu0 is None:
        value = held(entry)
        return delvto_shift, value if np.ndim(delvto_shift) == 0 else np.full(np.shape(delvto_shift), value)

    # tie the mobility normal to the threshold normal
    z_copula = r * z_vt + math.sqrt(1.0 - r**2) * z_mu
    return delvto_shift, quantile(_probability(z_copula, "copula normal"), mulu0)


def draw(entry, z_vt, z_mu):
    """(delvto shift, mulu0 shift) through each parameter's FMKL, delvto set by the threshold normal alone."""
    return _paired(entry, _number(z_vt, "z_vt"), _number(z_mu, "z_mu"))


def draws(entry, z_vt, z_mu):
    """draw over arrays of normals of one shape, giving arrays of delvto and mulu0 shifts."""
    z_vt = finite_array(z_vt, "z_vt")
    z_mu = finite_array(z_mu, "z_mu", z_vt.shape)
    return _paired(entry, z_vt, z_mu)

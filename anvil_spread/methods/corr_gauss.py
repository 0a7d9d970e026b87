"""Correlated Gaussian method"""

import math

import numpy as np

from ..errors import StudyError
from ..stats import MINIMUM_SAMPLES
from . import _array, _keys, _number, per_geometry

KEYS = ("mean", "covariance")


def _fit_one(pairs, label):
    pairs = _array(pairs, label)
    if pairs.ndim != 2 or pairs.shape[1] != 2:
        raise StudyError(f"{label} must be an (N, 2) array of (delvto, mulu0) shifts, not of shape {pairs.shape}")
    if pairs.shape[0] < MINIMUM_SAMPLES:
        raise StudyError(f"{label} has {pairs.shape[0]} pairs, fewer than {MINIMUM_SAMPLES}")
    if not np.all(np.isfinite(pairs)):
        raise StudyError(f"{label} holds a NaN or infinite value")

    mean = pairs.mean(axis=0)
    covariance = np.cov(pairs, rowvar=False, ddof=1)
    c_dd = float(covariance[0, 0])
    c_uu = float(covariance[1, 1])
    c_du = float(covariance[0, 1])

    # refuse flat delvto by its range, because the mean of equal values may round
    if np.ptp(pairs[:, 0]) == 0.0:
        raise StudyError(f"{label}: delvto has no spread, so the threshold normal cannot carry the pairing")

    # clamp a correlation that rounding pushed past 1, as exactly collinear shifts do
    bound = math.sqrt(c_dd) * math.sqrt(c_uu)
    if abs(c_du) > bound:
        c_du = math.copysign(bound, c_du)
    return {"mean": [float(mean[0]), float(mean[1])], "covariance": [[c_dd, c_du], [c_du, c_uu]]}


def fit(pairs):
    """Mean and covariance of the re-extracted (delvto, mulu0) shifts of each device and geometry."""
    return per_geometry(pairs, "shift pairs", _fit_one)


def _entry(entry):
    _keys(entry, KEYS)
    mean = _array(entry["mean"], "mean")
    covariance = _array(entry["covariance"], "covariance")
    if mean.shape != (2,):
        raise StudyError(f"mean has shape {mean.shape}, not (2,)")
    if covariance.shape != (2, 2):
        raise StudyError(f"covariance has shape {covariance.shape}, not (2, 2)")
    if not (np.all(np.isfinite(mean)) and np.all(np.isfinite(covariance))):
        raise StudyError("mean or covariance holds a NaN or infinite value")
    if covariance[0, 1] != covariance[1, 0]:
        raise StudyError(f"covariance is not symmetric: {float(covariance[0, 1])!r} against {float(covariance[1, 0])!r}")
    return mean, covariance


def draw(entry, z_vt, z_mu):
    """(delvto shift, mulu0 shift) with delvto set by the threshold normal alone."""
    mean, covariance = _entry(entry)
    z_vt = _number(z_vt, "z_vt")
    z_mu = _number(z_mu, "z_mu")
    c_dd, c_du, c_uu = (float(covariance[0, 0]), float(covariance[0, 1]), float(covariance[1, 1]))

    # check positive semi-definite through the diagonal and the correlation
    if c_dd < 0.0 or c_uu < 0.0:
        raise StudyError(f"covariance is not positive semi-definite: diagonal {c_dd!r}, {c_uu!r}")
    if c_dd == 0.0:
        raise StudyError("covariance has no delvto variance, so the threshold normal cannot carry the pairing")
    s_d = math.sqrt(c_dd)
    s_u = math.sqrt(c_uu)
    if s_u == 0.0:
        if c_du != 0.0:
            raise StudyError(f"covariance is not positive semi-definite: c_du = {c_du!r} with no mulu0 variance")
        rho = 0.0
    else:
        rho = c_du / (s_d * s_u)
    if abs(rho) > 1.0:
        raise StudyError(f"covariance is not positive semi-definite: correlation {rho!r} is beyond 1")

    delvto = float(mean[0]) + s_d * z_vt
    mulu0 = float(mean[1]) + s_u * (rho * z_vt + math.sqrt(1.0 - rho**2) * z_mu)
    return delvto, mulu0

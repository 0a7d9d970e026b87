"""Gaussian threshold method"""

import numpy as np

from ..errors import StudyError
from ..stats import plain_sigma
from . import _keys, _number, per_geometry

KEYS = ("sigma_delvto",)


def fit(vt_lin):
    """sigma_delvto of each device and geometry: the spread of VT_lin over the kit samples."""

    def sigma(values, label):
        try:
            found = plain_sigma(values)
        except StudyError as error:
            raise StudyError(f"{label}: {error}") from None

        # refuse a flat VT_lin by its range, because the mean of equal values may round
        if np.ptp(np.asarray(values, dtype=float)) == 0.0:
            raise StudyError(f"{label} has no spread over the kit samples")
        return {"sigma_delvto": found}

    return per_geometry(vt_lin, "VT_lin", sigma)


def draw(entry, z_vt, z_mu):
    """(delvto shift, mulu0 shift): the threshold normal scaled by sigma_delvto, mobility unchanged."""
    _keys(entry, KEYS)
    sigma = _number(entry["sigma_delvto"], "sigma_delvto")
    if sigma < 0.0:
        raise StudyError(f"sigma_delvto = {sigma!r} is below 0")
    z_vt = _number(z_vt, "z_vt")
    _number(z_mu, "z_mu")
    return sigma * z_vt, 0.0

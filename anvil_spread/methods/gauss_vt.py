"""Gaussian threshold method"""

import numpy as np

from ..errors import StudyError
from ..stats import plain_sigma
from . import _keys, _number

KEYS = ("sigma_delvto",)


def fit(vt_lin):
    """sigma_delvto of each device and geometry: the spread of VT_lin over the kit samples."""
    if not isinstance(vt_lin, dict) or not vt_lin:
        raise StudyError("VT_lin has no device types")
    model = {}
    for device, geometries in vt_lin.items():
        if not isinstance(geometries, dict) or not geometries:
            raise StudyError(f"VT_lin of {device} has no geometries")
        model[device] = {}
        for key, values in geometries.items():
            try:
                sigma = plain_sigma(values)
            except StudyError as error:
                raise StudyError(f"VT_lin of {device} {key}: {error}") from None

            # refuse a flat VT_lin by its range, because the mean of equal values may round
            if np.ptp(np.asarray(values, dtype=float)) == 0.0:
                raise StudyError(f"VT_lin of {device} {key} has no spread over the kit samples")
            model[device][key] = {"sigma_delvto": sigma}
    return model


def draw(entry, z_vt, z_mu):
    """(delvto shift, mulu0 shift): the threshold normal scaled by sigma_delvto, mobility unchanged."""
    _keys(entry, KEYS)
    sigma = _number(entry["sigma_delvto"], "sigma_delvto")
    if sigma < 0.0:
        raise StudyError(f"sigma_delvto = {sigma!r} is below 0")
    z_vt = _number(z_vt, "z_vt")
    _number(z_mu, "z_mu")
    return sigma * z_vt, 0.0

"""First-order sensitivity method"""

import math
from typing import NamedTuple

import numpy as np

from ..errors import StudyError
from ..stats import _count, finite_array
from . import _array, _keys, _number, corr_gauss, per_geometry

KEYS = ("sigma_delvto", "sigma_mulu0", "correlation")
PARAMETERS = ("delvto", "mulu0")
SIGNS = ("plus", "minus")


class Perturbation(NamedTuple):
    """One deck's shifts: a (T, 2) array of (delvto, mulu0), zero but for one entry of plus or minus one sigma."""

    label: str
    shifts: np.ndarray


def _label(row):
    # four rows a transistor: delvto plus, delvto minus, mulu0 plus, mulu0 minus
    return f"t{row // 4}_{PARAMETERS[row // 2 % 2]}_{SIGNS[row % 2]}"


# model entries

def _fit_one(pairs, label):
    covariance = corr_gauss._fit_one(pairs, label)["covariance"]
    s_d = math.sqrt(covariance[0][0])
    s_u = math.sqrt(covariance[1][1])

    # take rho 0 when mulu0 has no spread, because no mulu0 deck can then change the delay
    correlation = covariance[0][1] / (s_d * s_u) if s_u > 0.0 else 0.0
    return {"sigma_delvto": s_d, "sigma_mulu0": s_u, "correlation": correlation}


def fit(pairs):
    """sigma_delvto, sigma_mulu0 and their correlation from the re-extracted shifts of each device and geometry."""
    return per_geometry(pairs, "shift pairs", _fit_one)


def _entry(entry):
    _keys(entry, KEYS)
    s_d = _number(entry["sigma_delvto"], "sigma_delvto")
    s_u = _number(entry["sigma_mulu0"], "sigma_mulu0")
    rho = _number(entry["correlation"], "correlation")
    if s_d <= 0.0:
        raise StudyError(f"sigma_delvto = {s_d!r} is not above 0, so the threshold normal cannot carry the pairing")
    if s_u < 0.0:
        raise StudyError(f"sigma_mulu0 = {s_u!r} is below 0")
    if abs(rho) > 1.0:
        raise StudyError(f"correlation = {rho!r} is beyond 1")
    return s_d, s_u, rho


def draw(entry, z_vt, z_mu):
    """(delvto shift, mulu0 shift) that the linear model gives the threshold and mobility normals."""
    s_d, s_u, rho = _entry(entry)
    z_vt = _number(z_vt, "z_vt")
    z_mu = _number(z_mu, "z_mu")
    return s_d * z_vt, s_u * (rho * z_vt + math.sqrt(1.0 - rho**2) * z_mu)


def _entries(entries):
    entries = list(entries)
    if not entries:
        raise StudyError("no transistors")
    found = []
    for t, entry in enumerate(entries):
        try:
            found.append(_entry(entry))
        except StudyError as error:
            raise StudyError(f"transistor {t}: {error}") from None
    return found


# perturbation decks

def perturbations(entries):
    """The 4T perturbations of the cell's transistors in netlist order, each t{t}_{parameter}_{plus or minus}."""
    found = _entries(entries)
    result = []
    for row in range(4 * len(found)):
        t = row // 4
        parameter = row // 2 % 2
        step = found[t][parameter] if row % 2 == 0 else -found[t][parameter]
        shifts = np.zeros((len(found), 2))

        # add 0.0 so that minus a zero sigma is written as 0, not -0
        shifts[t, parameter] = step + 0.0
        result.append(Perturbation(_label(row), shifts))
    return result


def half_differences(nominal, values, count):
    """h (T, 2, P), half the difference of each plus and minus deck, from the values (4T, P) of the decks."""
    count = _count(count, "count", 1)
    nominal = finite_array(nominal, "nominal")
    values = _array(values, "values")

    # check the shape against the perturbation order
    if values.shape != (4 * count, nominal.size):
        raise StudyError(f"values has shape {values.shape}, but {count} transistors at {nominal.size} points "
                         f"need ({4 * count}, {nominal.size})")

    # name the first deck that failed to measure
    failed = np.argwhere(~np.isfinite(values))
    if failed.size:
        row, point = (int(index) for index in failed[0])
        raise StudyError(f"{_label(row)} measured {float(values[row, point])!r} at point {point}, "
                         f"one of {len(failed)} values that are not finite")

    pairs = values.reshape(count, 2, 2, nominal.size)
    return (pairs[:, :, 0, :] - pairs[:, :, 1, :]) / 2.0


def _h(h, correlations):
    h = finite_array(h, "h", (None, 2, None))
    rho = finite_array(correlations, "correlations", (h.shape[0],))
    beyond = np.flatnonzero(np.abs(rho) > 1.0)
    if beyond.size:
        t = int(beyond[0])
        raise StudyError(f"transistor {t}: correlation = {float(rho[t])!r} is beyond 1")
    return h, rho


def _split(h, rho):
    # write the linear model on independent normals, so that each term of the variance is a square
    along_vt = h[:, 0, :] + rho[:, None] * h[:, 1, :]
    along_mu = np.sqrt(1.0 - rho**2)[:, None] * h[:, 1, :]
    return along_vt, along_mu


def sigma(h, correlations):
    """sigma (P,) of sum over t of h_d^2 + h_u^2 + 2 rho h_d h_u."""
    along_vt, along_mu = _split(*_h(h, correlations))
    return np.sqrt(np.sum(along_vt**2 + along_mu**2, axis=0))


def linearised(nominal, h, correlations, z_vt, z_mu):
    """Linearised values (N, P) at the threshold normals z_vt and mobility normals z_mu, each (N, T)."""
    h, rho = _h(h, correlations)
    nominal = finite_array(nominal, "nominal", (h.shape[2],))
    z_vt = finite_array(z_vt, "z_vt", (None, h.shape[0]))
    z_mu = finite_array(z_mu, "z_mu", z_vt.shape)
    along_vt, along_mu = _split(h, rho)
    return nominal + z_vt @ along_vt + z_mu @ along_mu


def derivatives(h, entries):
    """dD/d delvto and dD/d mulu0 (T, 2, P): h divided by the sigma of its parameter."""
    found = _entries(entries)
    h = finite_array(h, "h", (len(found), 2, None))
    sigmas = np.array([[s_d, s_u] for s_d, s_u, _ in found])

    # refuse a mulu0 of no spread, because its decks equal the nominal and measure no slope
    flat = np.argwhere(sigmas == 0.0)
    if flat.size:
        t = int(flat[0][0])
        raise StudyError(f"transistor {t}: sigma_mulu0 is 0, so its mulu0 derivative is not measured")
    return h / sigmas[:, :, None]

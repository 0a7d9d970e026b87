"""Stolk's relation for VT mismatch"""

import math
from numbers import Integral, Real

import numpy as np

from .errors import StudyError
from .stats import MINIMUM_SAMPLES, finite_array

STOLK_SEED = 4242
LEVEL = 0.95
MILLIVOLTS_PER_VOLT = 1000.0


def _geometries(geometries):
    try:
        pairs = list(geometries)
    except TypeError:
        raise StudyError(f"geometries = {geometries!r} is not a sequence of (w, l)") from None
    if not pairs:
        raise StudyError("geometries is empty")
    checked = []
    for index, pair in enumerate(pairs):
        try:
            w, l = pair
        except (TypeError, ValueError):
            raise StudyError(f"geometry {index} = {pair!r} is not a pair (w, l)") from None
        for name, value in (("w", w), ("l", l)):
            if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
                raise StudyError(f"geometry {index} has {name} = {value!r}, not a finite number")
            if value <= 0.0:
                raise StudyError(f"geometry {index} has {name} = {value!r} um, not above 0")
        checked.append((float(w), float(l)))
    return checked


def _vt_lin(vt_lin, count):
    array = finite_array(vt_lin, "vt_lin", (None, count))
    if array.shape[0] < MINIMUM_SAMPLES:
        raise StudyError(f"vt_lin has {array.shape[0]} samples, fewer than {MINIMUM_SAMPLES}")
    return array


def _c2(x, sigma):
    # Leave out the factor 2 (N - 1) of the weights 1 / var(sigma), because it cancels.
    weights = 1.0 / sigma**2
    return float(np.sum(weights * x * sigma) / np.sum(weights * x**2))


def _flat_geometry(array, geometries):
    flat = np.ptp(array, axis=0) == 0.0
    if np.any(flat):
        w, l = geometries[int(np.argmax(flat))]
        return f"w = {w:g} um, l = {l:g} um"
    return None


def fit(geometries, vt_lin, resamples=2000, seed=STOLK_SEED):
    """Fit sigma(VT_lin) = c2 / (sqrt(2) sqrt(W L)) with a bootstrap interval on c2."""
    geometries = _geometries(geometries)
    array = _vt_lin(vt_lin, len(geometries))
    if isinstance(resamples, bool) or not isinstance(resamples, Integral) or resamples < 2:
        raise StudyError(f"resamples = {resamples!r} must be an integer of at least 2")
    resamples = int(resamples)
    flat = _flat_geometry(array, geometries)
    if flat:
        raise StudyError(f"VT_lin has no spread at {flat}")
    samples = array.shape[0]

    # fit through the origin
    x = np.array([1.0 / (math.sqrt(2.0) * math.sqrt(w * l)) for w, l in geometries])
    sigma = np.std(array, axis=0, ddof=1) * MILLIVOLTS_PER_VOLT
    c2 = _c2(x, sigma)

    # resample whole rows so that geometries stay paired
    generator = np.random.Generator(np.random.PCG64(seed))
    estimates = np.empty(resamples)
    for k in range(resamples):
        rows = array[generator.integers(0, samples, size=samples)]
        flat = _flat_geometry(rows, geometries)
        if flat:
            raise StudyError(
                f"bootstrap resample {k} has no VT_lin spread at {flat}, "
                f"so {samples} samples are too few for the bootstrap"
            )
        estimates[k] = _c2(x, np.std(rows, axis=0, ddof=1) * MILLIVOLTS_PER_VOLT)

    # cut the percentile interval
    tail = (1.0 - LEVEL) / 2.0
    low, high = np.quantile(estimates, [tail, 1.0 - tail])

    entries = []
    for (w, l), x_i, sigma_i in zip(geometries, x, sigma):
        fitted = c2 * float(x_i)
        entries.append({
            "w": w,
            "l": l,
            "x_per_um": float(x_i),
            "sigma_mV": float(sigma_i),
            "fitted_mV": fitted,
            "residual_mV": float(sigma_i) - fitted,
            "ratio": float(sigma_i) / fitted,
        })
    return {
        "c2_mV_um": c2,
        "interval_mV_um": [float(low), float(high)],
        "samples": samples,
        "resamples": resamples,
        "geometries": entries,
    }


def largest_departure(result):
    """The geometry entry whose ratio lies farthest from 1 on a log scale."""
    if not isinstance(result, dict) or "geometries" not in result:
        raise StudyError("Stolk result has no geometries")
    entries = result["geometries"]
    if not isinstance(entries, list) or not entries:
        raise StudyError("Stolk result has an empty geometry list")

    # log distance makes 2x above and 2x below equal
    worst = None
    for index, entry in enumerate(entries):
        if not isinstance(entry, dict) or "ratio" not in entry:
            raise StudyError(f"Stolk geometry {index} has no ratio")
        ratio = entry["ratio"]
        if isinstance(ratio, bool) or not isinstance(ratio, Real) or not math.isfinite(ratio) or ratio <= 0.0:
            raise StudyError(f"Stolk geometry {index} has ratio = {ratio!r}, not a positive number")
        distance = abs(math.log(ratio))
        if worst is None or distance > worst[0]:
            worst = (distance, entry)
    return worst[1]

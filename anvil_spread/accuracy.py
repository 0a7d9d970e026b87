"""Method accuracy against kit_mc"""

import math
from collections.abc import Mapping
from numbers import Real

import numpy as np

from .errors import StudyError
from .stats import (BOOTSTRAP_SEED, MINIMUM_SAMPLES, PROBABILITY_MINUS_ONE, _count, _lower_weights,
                    _probability, finite_array)

KINDS = ("early", "late", "plain")
VERDICTS = ("met", "missed", "undecided")

# share of a delay taken as rounding
ROUNDING = 1e-9
BLOCK_VALUES = 2_000_000


# input checks

def _samples(values, name):
    array = finite_array(values, name, (None, None))
    if array.shape[0] < MINIMUM_SAMPLES:
        raise StudyError(f"{name} has {array.shape[0]} samples, fewer than {MINIMUM_SAMPLES}")
    return array


def _paired(kit, method):
    kit = _samples(kit, "kit")
    method = _samples(method, "method")
    if kit.shape != method.shape:
        raise StudyError(f"kit has shape {kit.shape} and method {method.shape}, so they cannot be paired")
    return kit, method


def _names(names, count):
    if isinstance(names, str):
        raise StudyError(f"names = {names!r} is one string, not a list of point names")
    try:
        names = list(names)
    except TypeError:
        raise StudyError(f"names = {names!r} is not a list of point names") from None
    if len(names) != count:
        raise StudyError(f"names has {len(names)} entries for {count} points")
    for index, name in enumerate(names):
        if not isinstance(name, str) or not name:
            raise StudyError(f"name {index} = {name!r} is not a non-empty string")
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError("names repeat: " + ", ".join(repeated))
    return names


def _amount(value, name):
    if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value) or value < 0.0:
        raise StudyError(f"{name} = {value!r} is not a finite number of at least 0")
    return float(value)


def _kind(kind):
    if kind not in KINDS:
        raise StudyError(f"kind = {kind!r} is not one of " + ", ".join(KINDS))
    return KINDS.index(kind)


# resampled sigma

def draw_rows(samples, resamples, seed=BOOTSTRAP_SEED):
    """Row indices (resamples, samples) of the bootstrap, the same for every array of that many samples."""
    samples = _count(samples, "samples", 1)
    resamples = _count(resamples, "resamples", 2)
    seed = _count(seed, "seed", 0)
    generator = np.random.Generator(np.random.PCG64(seed))
    return generator.integers(0, samples, size=(resamples, samples))


def resampled_sigmas(samples, rows):
    """Early, late and plain sigma of samples[rows[b]] for every resample b, as an (R, 3, P) array."""
    samples = _samples(samples, "samples")
    count, points = samples.shape
    rows = np.asarray(rows)
    if rows.ndim != 2 or rows.shape[1] != count or rows.shape[0] < 1 or not np.issubdtype(rows.dtype, np.integer):
        raise StudyError(f"rows must be integers of shape (R, {count}), not {rows.dtype} of shape {rows.shape}")
    if rows.min() < 0 or rows.max() >= count:
        raise StudyError(f"rows hold an index outside 0 to {count - 1}")

    # share the Harrell-Davis weights of stats.early_late
    lower = _lower_weights(count, PROBABILITY_MINUS_ONE)
    middle = _lower_weights(count, 0.5)
    upper = lower[::-1]

    # sort each point of a block of resamples along its samples
    columns = np.ascontiguousarray(samples.T)
    block = max(1, BLOCK_VALUES // (count * points))
    result = np.empty((rows.shape[0], len(KINDS), points))
    for start in range(0, rows.shape[0], block):
        ordered = np.sort(columns[:, rows[start:start + block]], axis=-1)

        # weighted sums and spread
        median = (ordered * middle).sum(axis=-1)
        result[start:start + block, 0] = (median - (ordered * lower).sum(axis=-1)).T
        result[start:start + block, 1] = ((ordered * upper).sum(axis=-1) - median).T
        result[start:start + block, 2] = ordered.std(axis=-1, ddof=1).T
    return result


def _magnitude(samples):
    return np.abs(samples).max(axis=0)


def _full(samples):
    return resampled_sigmas(samples, np.arange(samples.shape[0])[np.newaxis])[0]


def sigmas(samples):
    """Early, late and plain sigma at every point of an (N, P) array, as a dict of kind to (P,) array."""
    full = _full(_samples(samples, "samples"))
    return {kind: full[index] for index, kind in enumerate(KINDS)}


# verdict on one statistic

def bound(kit_sigma, share, floor):
    """Allowed error: share of the kit's sigma or the floor, whichever is larger."""
    if isinstance(kit_sigma, bool) or not isinstance(kit_sigma, Real) or not math.isfinite(kit_sigma):
        raise StudyError(f"kit sigma = {kit_sigma!r} is not a finite number")
    return max(_amount(share, "share") * abs(float(kit_sigma)), _amount(floor, "floor"))


def verdict(low, high, limit):
    """met, missed or undecided for the interval [low, high] against [-limit, +limit]."""
    for name, value in (("low", low), ("high", high), ("limit", limit)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise StudyError(f"{name} = {value!r} is not a finite number")
    if low > high:
        raise StudyError(f"interval [{low}, {high}] has low above high")
    if limit < 0.0:
        raise StudyError(f"limit = {limit!r} is below 0")
    if -limit <= low and high <= limit:
        return "met"
    if low > limit or high < -limit:
        return "missed"
    return "undecided"


def samples_to_decide(error, half_width, limit, samples):
    """Kit samples that would shrink the interval enough to decide it, or None if no count does."""
    for name, value in (("error", error), ("half_width", half_width), ("limit", limit)):
        if isinstance(value, bool) or not isinstance(value, Real) or not math.isfinite(value):
            raise StudyError(f"{name} = {value!r} is not a finite number")
    if half_width < 0.0 or limit < 0.0:
        raise StudyError(f"half_width = {half_width!r} and limit = {limit!r} must not be below 0")
    samples = _count(samples, "samples", 1)
    gap = abs(limit - abs(error))

    # An error within rounding of the limit is on it, so no count decides it.
    if gap <= ROUNDING * limit:
        return None

    # leave a count too large for a float without one
    ratio = samples * (half_width / gap) ** 2
    if not math.isfinite(ratio):
        return None
    return math.ceil(ratio)


# simultaneous band

def compare(kit, method, names, resamples, seed=BOOTSTRAP_SEED, *, share, floor, level):
    """Error of the method's sigma against kit_mc at every point and kind, with a simultaneous bootstrap band."""
    kit, method = _paired(kit, method)
    count, points = kit.shape
    names = _names(names, points)
    share = _amount(share, "share")
    floor = _amount(floor, "floor")
    level = _probability(level, "level")
    rows = draw_rows(count, resamples, seed)

    # errors on the full sample and on the paired resamples
    kit_full = _full(kit)
    method_full = _full(method)
    errors = method_full - kit_full
    resampled = resampled_sigmas(method, rows) - resampled_sigmas(kit, rows)

    # Zero the errors where the method's samples equal the kit's, so that no rounding can count as an error.
    same = np.all(kit == method, axis=0)
    errors[:, same] = 0.0
    resampled[:, :, same] = 0.0

    # A standard error within rounding of the delays counts as 0, because its ratios are noise.
    spread = resampled.std(axis=0, ddof=1)
    varies = spread > ROUNDING * np.maximum(_magnitude(kit), _magnitude(method))
    spread[~varies] = 0.0

    # take the multiplier from the largest standardised deviation of each resample
    if np.any(varies):
        deviations = np.abs(resampled[:, varies] - errors[varies]) / spread[varies]
        multiplier = float(np.quantile(deviations.max(axis=1), level))
    else:
        multiplier = 0.0

    # judge every statistic against its bound
    records = []
    for k, kind in enumerate(KINDS):
        for p, name in enumerate(names):
            error = float(errors[k, p])
            half_width = multiplier * float(spread[k, p])
            low, high = error - half_width, error + half_width
            limit = bound(kit_full[k, p], share, floor)
            outcome = verdict(low, high, limit)
            records.append({
                "name": name,
                "kind": kind,
                "kit": float(kit_full[k, p]),
                "method": float(method_full[k, p]),
                "error": error,
                "standard_error": float(spread[k, p]),
                "low": low,
                "high": high,
                "bound": limit,
                "verdict": outcome,
                "decide": samples_to_decide(error, half_width, limit, count) if outcome == "undecided" else None,
            })
    return {"multiplier": multiplier, "samples": count, "resamples": rows.shape[0], "level": level,
            "points": records}


# percentile intervals

def sigma_intervals(samples, names, resamples, seed=BOOTSTRAP_SEED, *, level):
    """Percentile bootstrap interval of every sigma at every point of one sample set."""
    samples = _samples(samples, "samples")
    count, points = samples.shape
    names = _names(names, points)
    level = _probability(level, "level")
    rows = draw_rows(count, resamples, seed)
    full = _full(samples)
    tail = (1.0 - level) / 2.0
    low, high = np.quantile(resampled_sigmas(samples, rows), [tail, 1.0 - tail], axis=0)
    return [{"name": name, "kind": kind, "sigma": float(full[k, p]), "low": float(low[k, p]),
             "high": float(high[k, p])}
            for k, kind in enumerate(KINDS) for p, name in enumerate(names)]


def median_errors(kit, method, resamples, seed=BOOTSTRAP_SEED, *, level):
    """Median over points of the method's sigma error in percent of the kit's, with its percentile interval, of
    every kind, {kind: (median, low, high)}, from one set of paired resamples."""
    kit, method = _paired(kit, method)
    level = _probability(level, "level")
    count = kit.shape[0]
    rows = draw_rows(count, resamples, seed)
    kit_full, method_full = _full(kit), _full(method)
    kit_resampled, method_resampled = resampled_sigmas(kit, rows), resampled_sigmas(method, rows)
    flat = ROUNDING * _magnitude(kit)
    tail = (1.0 - level) / 2.0
    found = {}
    for k, kind in enumerate(KINDS):

        # Refuse a kit sigma within rounding of the delays, because it leaves the relative error undefined.
        zero = np.argwhere(kit_full[k] <= flat)
        if zero.size:
            raise StudyError(f"kit {kind} sigma is 0 at point {zero[0][0]} of the full sample, to within rounding, "
                             "so the relative error is undefined")
        zero = np.argwhere(kit_resampled[:, k] <= flat)
        if zero.size:
            b, p = zero[0]
            raise StudyError(f"kit {kind} sigma is 0 at point {p} in resample {b}, to within rounding, "
                             "so the relative error is undefined")

        # median over points, then its percentile interval
        median = float(np.median((method_full[k] - kit_full[k]) / kit_full[k]) * 100.0)
        estimates = np.median((method_resampled[:, k] - kit_resampled[:, k]) / kit_resampled[:, k], axis=1) * 100.0
        low, high = np.quantile(estimates, [tail, 1.0 - tail])
        found[kind] = (median, float(low), float(high))
    return found


def median_error(kit, method, kind, resamples, seed=BOOTSTRAP_SEED, *, level):
    """Median over points of the method's sigma error in percent of the kit's, with its percentile interval."""
    _kind(kind)
    return median_errors(kit, method, resamples, seed, level=level)[kind]


# list row

def summary(points):
    """Counts of met, missed and undecided statistics and the missed one of largest error magnitude."""
    if isinstance(points, Mapping) or isinstance(points, str):
        raise StudyError("points must be a list of point records")
    try:
        points = list(points)
    except TypeError:
        raise StudyError(f"points = {points!r} is not a list of point records") from None
    if not points:
        raise StudyError("points is empty")
    counts = dict.fromkeys(VERDICTS, 0)
    worst = None
    for index, point in enumerate(points):
        if not isinstance(point, Mapping) or "verdict" not in point or "error" not in point:
            raise StudyError(f"point {index} is not a record with a verdict and an error")
        outcome, error = point["verdict"], point["error"]
        if outcome not in VERDICTS:
            raise StudyError(f"point {index} has verdict {outcome!r}, not one of " + ", ".join(VERDICTS))
        if isinstance(error, bool) or not isinstance(error, Real) or not math.isfinite(error):
            raise StudyError(f"point {index} has error {error!r}, not a finite number")
        counts[outcome] += 1

        # keep the first of equal magnitudes
        if outcome == "missed" and (worst is None or abs(error) > abs(worst["error"])):
            worst = point
    return {**counts, "worst": worst}

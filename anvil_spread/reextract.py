"""Re-extraction of delvto and mulu0"""

import numpy as np

from .errors import StudyError
from .stats import MINIMUM_SAMPLES, finite_array

PARAMETERS = ("delvto", "mulu0")
FIGURES = ("vt_lin", "vt_sat", "ion", "log_ioff", "dibl")
CONDITION_LIMIT = 1e8


def _array(values, name, shape):
    return finite_array(values, name, shape)


def jacobian(plus, minus, steps):
    """Central-difference Jacobian (figures, parameters) from runs at nominal plus and minus a step."""
    count = len(PARAMETERS)
    plus = _array(plus, "plus", (count, len(FIGURES)))
    minus = _array(minus, "minus", (count, len(FIGURES)))
    steps = _array(steps, "steps", (count,))
    for name, step in zip(PARAMETERS, steps):
        if step <= 0.0:
            raise StudyError(f"step of {name} = {float(step)!r}, not above 0")
    return ((plus - minus) / (2.0 * steps[:, None])).T


def spreads(figures):
    """Standard deviation (ddof=1) of each figure of merit over the samples."""
    figures = _array(figures, "figures", (None, len(FIGURES)))
    if figures.shape[0] < MINIMUM_SAMPLES:
        raise StudyError(f"figures has {figures.shape[0]} samples, fewer than {MINIMUM_SAMPLES}")
    flat = [name for name, span in zip(FIGURES, np.ptp(figures, axis=0)) if span == 0.0]
    if flat:
        raise StudyError(f"figure {flat[0]} has no spread over the samples")
    return np.std(figures, axis=0, ddof=1)


def solve(figures, nominal, jac, spread):
    """Weighted least-squares (delvto, mulu0) of every sample, one row each."""
    figures = _array(figures, "figures", (None, len(FIGURES)))
    nominal = _array(nominal, "nominal", (len(FIGURES),))
    jac = _array(jac, "jac", (len(FIGURES), len(PARAMETERS)))
    spread = _array(spread, "spread", (len(FIGURES),))
    for name, value in zip(FIGURES, spread):
        if value <= 0.0:
            raise StudyError(f"spread of {name} = {float(value)!r}, not above 0")

    # weight each figure by its own spread
    weighted = jac / spread[:, None]
    condition = np.linalg.cond(weighted)
    if not condition <= CONDITION_LIMIT:
        raise StudyError(
            f"weighted Jacobian has condition number {condition:.3g}, above {CONDITION_LIMIT:.0e}, "
            f"so {PARAMETERS[0]} and {PARAMETERS[1]} cannot be told apart"
        )

    # solve every sample at once
    shifts = (figures - nominal) / spread
    solution, _, _, _ = np.linalg.lstsq(weighted, shifts.T, rcond=None)
    return solution.T

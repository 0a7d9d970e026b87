"""Re-extraction of delvto and mulu0"""

import numpy as np

from .errors import StudyError
from .kit import MISMATCH_PARAMETER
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


def varied(device):
    """The parameters re-extracted on a device type: those its kit mismatch moves.

    The kit varies nfet_01v8 and pfet_01v8_hvt in delvto alone, so a mulu0 solved there would hold only the bend
    of the figures over the drawn range; it is held at 0. special_nfet_01v8 moves in vth0, toxe and voff, which
    the pair (delvto, mulu0) stands for."""
    if device not in MISMATCH_PARAMETER:
        raise StudyError(f"device type {device!r} is not one the kit varies ({', '.join(MISMATCH_PARAMETER)})")
    return ("delvto",) if MISMATCH_PARAMETER[device] == "delvto" else PARAMETERS


def solve(figures, nominal, jac, spread, parameters=PARAMETERS):
    """Weighted least-squares shifts of every sample, one row of (delvto, mulu0) each; a parameter not named
    is held at 0."""
    figures = _array(figures, "figures", (None, len(FIGURES)))
    nominal = _array(nominal, "nominal", (len(FIGURES),))
    jac = _array(jac, "jac", (len(FIGURES), len(PARAMETERS)))
    spread = _array(spread, "spread", (len(FIGURES),))
    for name, value in zip(FIGURES, spread):
        if value <= 0.0:
            raise StudyError(f"spread of {name} = {float(value)!r}, not above 0")
    unknown = [name for name in parameters if name not in PARAMETERS]
    if unknown or not parameters or len(set(parameters)) != len(parameters):
        raise StudyError(f"parameters {tuple(parameters)!r} are not distinct names of {', '.join(PARAMETERS)}")
    columns = [PARAMETERS.index(name) for name in parameters]

    # weight each figure by its own spread
    weighted = jac[:, columns] / spread[:, None]
    condition = np.linalg.cond(weighted)
    if not condition <= CONDITION_LIMIT:
        raise StudyError(
            f"weighted Jacobian has condition number {condition:.3g}, above {CONDITION_LIMIT:.0e}, "
            f"so {' and '.join(parameters)} cannot be told apart"
        )

    # solve every sample at once
    shifts = (figures - nominal) / spread
    solution, _, _, _ = np.linalg.lstsq(weighted, shifts.T, rcond=None)
    found = np.zeros((figures.shape[0], len(PARAMETERS)))
    found[:, columns] = solution.T
    return found

"""Generated threshold and mobility shifts of one sample"""

import math
from numbers import Real

import numpy as np

from ..decks import render
from ..errors import RunError, StudyError
from . import Block, number
from .threshold import instances

PARAMETERS = ("delvto", "mulu0")


def block(netlist, method, shifts):
    """Alter every varied transistor by its (delvto, mulu0) shift and print what it now holds."""
    chosen = instances(netlist)
    if len(shifts) != len(chosen):
        raise StudyError(f"{method}: {len(shifts)} shifts for {len(chosen)} transistors")
    entries = [{"name": instance.name, "inner": instance.inner, "delvto": f"{delvto:.9e}", "mulu0": f"{mulu0:.9e}"}
               for instance, (delvto, mulu0) in zip(chosen, shifts)]
    text = render("shift.sp.j2", method=method, entries=entries)
    return Block(text, [name(entry["name"], parameter) for entry in entries for parameter in PARAMETERS])


def name(instance, parameter):
    """ngspice prints a vector's name in lower case."""
    return f"shift_{instance.lower()}_{parameter}"


def collect(netlist, measurements):
    """(delvto, mulu0) shift each transistor holds from its own nominal, an array (transistors, 2)."""
    return np.array([[number(measurements, name(instance.name, parameter)) for parameter in PARAMETERS]
                     for instance in instances(netlist)])


def check(names, held, shifts, label, tolerance):
    """Refuse a deck whose transistors (or devices), named in order, do not hold the shifts the method drew to
    within tolerance (playback.readback of study.toml), in V of delvto or as a share of mulu0."""
    # Refuse a garbled tolerance, because a NaN would let every shift pass.
    if isinstance(tolerance, bool) or not isinstance(tolerance, Real) or not math.isfinite(tolerance) \
            or tolerance <= 0:
        raise StudyError(f"{label}: read-back tolerance {tolerance!r} is not a finite number above 0")

    expected = np.asarray(shifts, dtype=float)
    if held.shape != expected.shape:
        raise RunError(f"{label}: {held.shape[0]} read-back shifts for {expected.shape[0]} transistors")
    wrong = np.argwhere(np.abs(held - expected) > tolerance)
    if wrong.size:
        row, column = wrong[0]
        raise RunError(f"{label}: {names[row]} holds a {PARAMETERS[column]} shift of {held[row, column]:.9g}, "
                       f"not {expected[row, column]:.9g}")

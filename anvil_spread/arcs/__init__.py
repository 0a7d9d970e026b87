"""Arc kinds: one deck template and one parser each"""

import math
from dataclasses import dataclass
from importlib import import_module

from ..errors import RunError, StudyError

NS = 1e-9
PF = 1e-12
STEPS = 500  # time steps of a transient; the largest step is ten of them
SUPPLIES = ("VGND", "VNB", "VPB", "VPWR")
# The set-up pulse that stores the output's starting level runs from 0.1 ns to SET_UP_END, and the pins move to
# their levels for the measurement at SETTLED. A 0.3 ns pulse left 40 of the first 130 kit samples of edfxtp_1
# holding the 1 of the operating point at the lightest load.
SET_UP_START = 0.1  # ns
SET_UP_END = 0.9    # ns
SETTLED = 1.0       # ns


@dataclass(frozen=True)
class Point:
    """A table point: index_1 value x and index_2 value y (ns, pF or ns)."""

    name: str
    x: float
    y: float = 0.0


@dataclass(frozen=True)
class Context:
    conditions: object
    fast_slew: float   # ns, the smallest slew of the grid, for set-up edges
    search: dict
    criteria: dict
    constraint_load: float  # pF

    @property
    def vdd(self):
        return self.conditions.vdd

    @property
    def th(self):
        return self.conditions.thresholds

    def ramp(self, slew):
        return self.conditions.ramp(slew)


@dataclass
class Block:
    text: str
    names: list


def transient(stop_ns):
    """tran arguments for a stop time: a fixed count of steps."""
    return {"step": f"{stop_ns / STEPS * NS:.6e}", "stop": f"{stop_ns * NS:.6e}",
            "max_step": f"{stop_ns / STEPS * 10 * NS:.6e}"}


def settle(load):
    """Time for an x1 output to finish a transition into load pF, in ns."""
    return 0.6 + 30.0 * load


def number(measurements, name):
    try:
        value = measurements[name]
    except KeyError:
        raise RunError(f"measurement {name} missing") from None
    if not isinstance(value, float) or not math.isfinite(value):
        raise RunError(f"measurement {name} is not a number: {value!r}")
    return value


KINDS = ("edge", "combinational", "clear", "constraint", "pulse", "capacitance", "leakage", "threshold", "shift")


def kind(name):
    if name not in KINDS:
        raise StudyError(f"unknown arc kind {name}")
    return import_module(f"{__name__}.{name}")

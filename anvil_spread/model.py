"""Library data model"""

import math
from dataclasses import dataclass, field

from .errors import StudyError


@dataclass(frozen=True)
class Table:
    """One Liberty lookup table: values[i][j] at index_1[i], index_2[j] (ns, pF)."""

    index_1: tuple
    index_2: tuple = ()
    values: tuple = ()

    def __post_init__(self):
        rows = len(self.index_1)
        columns = len(self.index_2) or 1
        if rows == 0:
            raise StudyError("table with an empty index_1")
        if len(self.values) != rows or any(len(row) != columns for row in self.values):
            raise StudyError(f"table values are not {rows} by {columns}")
        for axis in (self.index_1, self.index_2):
            if any(later <= earlier for earlier, later in zip(axis, axis[1:])):
                raise StudyError(f"table index is not increasing: {axis}")
        for row in self.values:
            for value in row:
                if not isinstance(value, (int, float)) or not math.isfinite(value):
                    raise StudyError(f"table value {value!r} is not a finite number")


@dataclass
class Timing:
    """One timing group of an output or constrained pin."""

    related_pin: str
    timing_type: str
    timing_sense: str = ""
    tables: dict = field(default_factory=dict)  # cell_rise, rise_constraint, ... -> Table
    sigma: dict = field(default_factory=dict)   # ocv_sigma_cell_rise, ... -> {"early": Table, "late": Table}


@dataclass
class Pin:
    name: str
    direction: str
    capacitance: float = 0.0
    rise_capacitance: float = 0.0
    fall_capacitance: float = 0.0
    clock: bool = False
    function: str = ""
    max_transition: float = 0.0
    max_capacitance: float = 0.0
    timings: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)  # clock_gate_enable_pin, state_function, internal_node ...


@dataclass
class PgPin:
    name: str
    pg_type: str
    voltage_name: str
    related_bias_pin: str = ""
    physical_connection: str = ""


@dataclass
class Sequential:
    """An ff or latch group."""

    kind: str               # "ff" or "latch"
    names: tuple            # ("IQ", "IQ_N")
    attributes: dict = field(default_factory=dict)  # clocked_on, next_state, clear, enable, data_in ...


@dataclass
class Statetable:
    """A statetable group: input and internal pin names and the table rows."""

    inputs: tuple           # ("CLK", "GATE")
    internal: tuple         # ("M0",)
    table: str              # "L L : - : L, L H : - : H, H - : - : N"


@dataclass
class TestPin:
    """A pin of a test_cell group."""

    # Keep pytest from collecting the class where a test imports it.
    __test__ = False

    name: str
    direction: str
    function: str = ""
    signal_type: str = ""   # test_scan_in, test_scan_enable, test_scan_out ...


@dataclass
class TestCell:
    """A test_cell group: the cell's behaviour in test mode, with its scan pins marked."""

    __test__ = False

    ff: Sequential = None
    pins: list = field(default_factory=list)  # TestPin


@dataclass
class Cell:
    name: str
    area: float
    pg_pins: list
    pins: list
    sequential: Sequential = None
    footprint: str = ""
    attributes: dict = field(default_factory=dict)  # extra cell attributes, written as given
    leakage_power: list = field(default_factory=list)  # (when, value in the library's leakage unit)
    statetable: Statetable = None
    test_cell: TestCell = None

    @property
    def cell_leakage_power(self):
        """The mean over the leakage states, or None without any."""
        if not self.leakage_power:
            return None
        return sum(value for _, value in self.leakage_power) / len(self.leakage_power)


@dataclass
class Library:
    name: str
    method: str
    corner: object
    cells: list
    generator: str = ""

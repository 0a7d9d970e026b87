"""Study and cell configuration"""

import math
import tomllib
from dataclasses import dataclass, field, replace
from fractions import Fraction
from pathlib import Path

from .errors import StudyError
from .kit import corner_from_record
from .liberty import SIGNAL_TYPES

ROOT = Path.cwd()
CONSTRAINT_TABLES = ("rise_constraint", "fall_constraint")
CRITERIA = ("pushout", "still")
# the edge a pushout delay is timed from: a pulse's opening or closing edge, or a constraint arc's
# clock or its constrained data edge (a latch whose data arrives while it is transparent)
TIMED_FROM = {"pulse": ("opening", "closing"), "constraint": ("clock", "data")}
# constraint arcs whose sigma the study computes: the data pins' setup and hold
SIGMA_CHECKS = ("setup", "hold")
# delay arcs that carry sigma of every method, and those that carry kit_mc sigma
METHOD_DELAYS = ("edge", "combinational")
KIT_DELAYS = METHOD_DELAYS + ("clear",)
METHOD_NAMES = ("kit_mc", "gauss_vt", "corr_gauss", "gld", "sensitivity")
# methods that draw devices from the device study's fits, and every method fitted from that study
DRAWN = ("gauss_vt", "corr_gauss", "gld")
GENERATED = DRAWN + ("sensitivity",)
# The histories a constraint search may start from: the set-up pulse storing 0 or 1 (the last closed phase before
# the measurement), or the DC steady state of the measurement's levels with no set-up pulse. A side state names
# its history under HISTORY.
HISTORIES = ("stored_0", "stored_1", "dc")
HISTORY = "history"
# entries of a cell's test_cell table and attributes of one of its pins
TEST_CELL_ENTRIES = ("ff", "pins")
TEST_PIN_ATTRIBUTES = ("direction", "function", "signal_type")


@dataclass(frozen=True)
class ArcTable:
    """One constraint table of an arc: its pass criterion and the output level it ends at."""

    name: str
    criterion: str
    q: int              # None where the arc's side states set the output's level
    timed_from: str = "opening"
    differs: str = ""   # of a select pin's table: the selectable data pin whose level differs from the output's

    @property
    def q_start(self):
        """The output level before the measured event: pushout moves it, still keeps it."""
        if self.q is None:
            raise StudyError(f"{self.name} has no output level until a side state of the output sets it")
        return 1 - self.q if self.criterion == "pushout" else self.q

    def at_level(self, state, output):
        """The table with the output level that a side state of the output sets."""
        if self.q is not None:
            raise StudyError(f"{self.name} ends at q = {self.q}, so a side state of the output cannot set its level")
        levels = dict(state)
        if set(levels) != {output} or levels[output] not in (0, 1):
            raise StudyError(f"{self.name}: side state {state} must set only the output {output}, to 0 or 1")
        return replace(self, q=int(levels[output]))


@dataclass(frozen=True)
class Arc:
    cell: str
    kind: str
    pin: str
    related_pin: str
    timing_type: str
    timing_sense: str = ""
    data: str = ""
    clock: str = ""
    output: str = ""
    side: tuple = ()          # ((pin, level), ...)
    side_states: tuple = ()   # (((pin, level), ...), ...)
    tables: tuple = ()        # (ArcTable, ...) of a constraint or pulse arc
    gated: bool = False       # the output is a gated clock, which falls again with the clock
    # A select pin (scan enable, data enable) chooses which data pin the flop stores: selects names those
    # data pins, store the select pin's level while the set-up pulse stores the output's starting level.
    selects: tuple = ()
    store: int = None
    # the histories each constraint table is searched from, the largest value written; none: the one that the
    # table's output level sets (a set-up pulse storing q_start, or dc for an asynchronous pin)
    histories: tuple = ()

    @property
    def key(self):
        return f"{self.cell}:{self.pin}:{self.related_pin}:{self.timing_type}"

    @property
    def check(self):
        """setup, hold, recovery or removal for a constraint arc."""
        return self.timing_type.rsplit("_", 1)[0]

    @property
    def data_constraint(self):
        """A setup or hold arc of a data pin, the constraint arcs whose sigma the study computes."""
        return self.kind == "constraint" and self.check in SIGMA_CHECKS and self.pin == self.data

    def at_state(self, table, state):
        """A table at the output level that a side state of the output sets, and the pin levels that a side state
        of other pins sets."""
        levels = {pin: level for pin, level in state if pin != HISTORY}
        if self.output in levels:
            return table.at_level(tuple(levels.items()), self.output), {}
        return table, levels

    def table(self, name):
        for table in self.tables:
            if table.name == name:
                return table
        raise StudyError(f"{self.key} has no {name}")


@dataclass
class CellConfig:
    short: str
    name: str
    footprint: str
    pins: dict
    sequential: dict
    reset: dict
    capacitance_state: dict = field(default_factory=dict)
    leakage_states: list = field(default_factory=list)
    arcs: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)   # cell attributes written as given
    statetable: dict = field(default_factory=dict)   # inputs, internal, table
    test_cell: dict = field(default_factory=dict)    # the scan view: ff and pins with their signal_type
    # the pins that store a level where the sequential group does not name them as pins, and the levels of the
    # other inputs while they store it
    storing: dict = field(default_factory=dict)      # clock, data, side

    @property
    def storage(self):
        """The pin that stores a level and the pin whose level it stores: clock and data of a flop,
        enable and data of a latch, clock and enable of a clock gate."""
        if self.storing:
            return self.storing["clock"], self.storing["data"]
        kind = self.sequential.get("kind")
        if kind == "ff":
            return self.sequential["clocked_on"], self.sequential["next_state"]
        if kind == "latch":
            return self.sequential["enable"].lstrip("!"), self.sequential["data_in"]
        gate = [pin for role in ("clock_gate_clock_pin", "clock_gate_enable_pin")
                for pin, record in self.pins.items() if record.get(role)]
        if len(gate) == 2:
            return tuple(gate)
        raise StudyError(f"{self.name} has no ff, latch or clock gate pins to store a level with")

    @property
    def storage_side(self):
        """Levels of the inputs other than the storing pins while they store a level."""
        return dict(self.storing.get("side", {}))

    @property
    def inputs(self):
        return [pin for pin, record in self.pins.items() if record["direction"] == "input"]

    @property
    def outputs(self):
        return [pin for pin, record in self.pins.items() if record["direction"] == "output"]


@dataclass
class Profile:
    name: str
    corners: list
    cells: list
    methods: list
    samples: int
    fit: tuple
    fit_midpoints_1: tuple
    fit_midpoints_2: tuple
    held_out: tuple
    sigma_arcs: tuple
    midpoints: bool
    # constraint grid indices of the fit points in search order, and of the held-out points
    constraint_fit: tuple = ((0, 0), (1, 0), (2, 0), (2, 1), (2, 2), (1, 2), (0, 2), (0, 1))
    constraint_held_out: tuple = ((1, 1),)
    device_samples: int = 0       # kit samples of the device study
    method_samples: int = 0       # samples of each generated method's cell decks
    method_arcs: tuple = ()       # delay arcs the generated methods run on
    method_points: tuple = ()     # grid indices of the points they run at
    # slews in ns added to index_1 (the related pin's) and index_2 (the constrained pin's) of every searched
    # table, and the points between grid points checked
    constraint_slews_1: tuple = ()
    constraint_slews_2: tuple = ()
    constraint_between: str = "diagonals"

    def sigma_tables(self, arc):
        """The constraint tables of an arc that carry sigma in this profile."""
        if not arc.data_constraint:
            return ()
        names = [table.name for table in arc.tables]
        if "*" in self.sigma_arcs or arc.key in self.sigma_arcs:
            return tuple(names)
        return tuple(name for name in names if f"{arc.key}/{name}" in self.sigma_arcs)

    def carries_sigma(self, arc):
        if arc.kind == "constraint":
            return bool(self.sigma_tables(arc))
        return "*" in self.sigma_arcs or arc.key in self.sigma_arcs


def check_search_order(profile, fit, held_out):
    """Constraint fit points: pairs of grid indices, each a grid neighbour of the one before, none repeated and
    none held out."""
    if any(len(point) != 2 for point in fit + held_out):
        raise StudyError(f"study.toml: profile {profile} constraint points must be pairs of grid indices")
    if len(set(fit)) != len(fit):
        raise StudyError(f"study.toml: profile {profile} repeats a constraint fit point")
    for before, point in zip(fit, fit[1:]):
        if abs(point[0] - before[0]) + abs(point[1] - before[1]) != 1:
            raise StudyError(f"study.toml: profile {profile} constraint fit point {point} is not a grid neighbour "
                             f"of {before}, the one searched before it")
    for point in held_out:
        if point in fit:
            raise StudyError(f"study.toml: profile {profile} has held-out point {point} among the constraint fit "
                             f"points")


BETWEEN_PATTERNS = ("diagonals", "cells")


def slew_list(profile, name, value):
    """A list of slews in ns as TOML gives it: numbers only, never a string or a boolean."""
    if not isinstance(value, list) or any(isinstance(slew, bool) or not isinstance(slew, (int, float))
                                          for slew in value):
        raise StudyError(f"study.toml: profile {profile} {name} must be a list of slews in ns, not {value!r}")
    return tuple(float(slew) for slew in value)


def check_constraint_grid(profile, slews_1, slews_2, between):
    """Added constraint slews: finite, positive and increasing; the between pattern one of its names."""
    for name, slews in (("constraint_slews_1", slews_1), ("constraint_slews_2", slews_2)):
        if any(not math.isfinite(slew) or slew <= 0 for slew in slews) or list(slews) != sorted(set(slews)):
            raise StudyError(f"study.toml: profile {profile} {name} must be positive slews in ns, increasing and "
                             f"none repeated, not {list(slews)}")
    if between not in BETWEEN_PATTERNS:
        raise StudyError(f"study.toml: profile {profile} constraint_between must be one of "
                         f"{', '.join(BETWEEN_PATTERNS)}, not {between!r}")


def history_check(record):
    """The [history_check] tables, as (arc key, table), and points (index_1, index_2) in ns: each entry named
    once, every point a pair of positive finite numbers."""
    entries = record.get("history_check")
    if not isinstance(entries, dict):
        raise StudyError("study.toml lacks the table [history_check]")
    unknown = sorted(set(entries) - {"tables", "points"})
    if unknown:
        raise StudyError(f"study.toml: [history_check] has unknown key {', '.join(unknown)}")
    tables = entries.get("tables")
    if not isinstance(tables, list) or not tables or any(not isinstance(entry, str) for entry in tables):
        raise StudyError(f"study.toml: history_check.tables = {tables!r} is not a list of CELL:PIN:RELATED_PIN:"
                         f"TIMING_TYPE/TABLE")
    parsed = []
    for entry in tables:
        key, slash, table = entry.partition("/")
        if not slash or key.count(":") != 3 or table not in CONSTRAINT_TABLES:
            raise StudyError(f"study.toml: history_check table {entry!r} is not CELL:PIN:RELATED_PIN:TIMING_TYPE/"
                             f"{' or '.join(CONSTRAINT_TABLES)}")
        parsed.append((key, table))
    if len(set(parsed)) != len(parsed):
        raise StudyError("study.toml: history_check names a table twice")
    points = entries.get("points")
    if not isinstance(points, list) or not points:
        raise StudyError(f"study.toml: history_check.points = {points!r} is not a list of [index_1, index_2]")
    for point in points:
        if not isinstance(point, list) or len(point) != 2 or any(
                isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value)
                or value <= 0 for value in point):
            raise StudyError(f"study.toml: history_check point {point!r} is not two positive slews in ns")
    return {"tables": tuple(parsed), "points": tuple((float(x), float(y)) for x, y in points)}


@dataclass
class Study:
    root: Path
    kit: str
    seed: int
    corners: dict
    profile: Profile
    cells: dict
    search: dict
    criteria: dict
    gates: dict
    devices: dict = field(default_factory=dict)
    playback: dict = field(default_factory=dict)
    method_accuracy: dict = field(default_factory=dict)   # share, floor, resamples, level
    history_check: dict = field(default_factory=dict)     # tables and points of the constraint_history check

    @property
    def devices_named(self):
        return [name for name, entry in self.devices.items() if isinstance(entry, dict)]

    @property
    def generated(self):
        """The profile's methods fitted from the device study, each run on the cells beside kit_mc."""
        return [method for method in self.profile.methods if method in GENERATED]

    @property
    def drawn(self):
        """The profile's methods that draw devices, each played back in ngspice."""
        return [method for method in self.profile.methods if method in DRAWN]

    @property
    def build(self):
        return self.root / "build"

    def area(self, name):
        """The folder of one step's results: build/NAME for the CI profile, build/NAME/PROFILE otherwise,
        so that another profile's run never mixes with what CI signs off and counts."""
        folder = self.build / name
        return folder if self.profile.name == "ci" else folder / self.profile.name

    def narrow(self, sigma_arcs):
        """Keep only some of the profile's sigma arcs, for a run split by arc."""
        named = sigma_names(self.cells.values())
        unknown = [entry for entry in sigma_arcs if entry not in named]
        if unknown:
            raise StudyError(f"no cell of the run has sigma arc {', '.join(unknown)}")
        if "*" not in self.profile.sigma_arcs:
            outside = [entry for entry in sigma_arcs if entry not in self.profile.sigma_arcs
                       and entry.split("/")[0] not in self.profile.sigma_arcs]
            if outside:
                raise StudyError(f"profile {self.profile.name} carries no sigma on {', '.join(outside)}")
        self.profile.sigma_arcs = tuple(sigma_arcs)
        return self


def _table(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise StudyError(f"configuration missing: {path}") from None
    except tomllib.TOMLDecodeError as error:
        raise StudyError(f"{path}: {error}") from None


def _pairs(mapping):
    return tuple(sorted((str(pin), int(level)) for pin, level in mapping.items()))


def _arc_tables(entry, where):
    """The constraint tables an arc entry names, each with its criterion and end level."""
    # A check that protects either stored level takes the output's level from each side state.
    selects = entry.get("selects", [])
    output = entry.get("output")
    levels = [dict(state) for state in entry.get("side_states", [])]
    by_level = bool(levels) and all(set(state) == {output} for state in levels)
    if selects and not by_level:
        raise StudyError(f"{where}: a select pin's arc searches side states {{ {output} = 0 }} and "
                         f"{{ {output} = 1 }}, the output level each table ends at or keeps")
    if by_level and sorted(state[output] for state in levels) != [0, 1]:
        raise StudyError(f"{where}: side states of {output} must be {{ {output} = 0 }} and {{ {output} = 1 }}")

    tables = []
    for name in CONSTRAINT_TABLES:
        if name not in entry:
            continue
        record = entry[name]
        criterion = record.get("criterion")
        if criterion not in CRITERIA:
            raise StudyError(f"{where}: {name} has criterion {criterion!r}, not one of {', '.join(CRITERIA)}")
        q = record.get("q")
        if by_level and q is not None:
            raise StudyError(f"{where}: {name} takes the output level from each side state, not from q")
        if not by_level and q not in (0, 1):
            raise StudyError(f"{where}: {name} needs q, the output level it ends at (0 or 1)")
        allowed = TIMED_FROM.get(entry["kind"], ("opening",))
        timed_from = record.get("timed_from", allowed[0])
        if timed_from not in allowed:
            raise StudyError(f"{where}: {name} has timed_from {timed_from!r}, not one of {', '.join(allowed)}")
        differs = record.get("differs", "")
        if selects and differs not in selects:
            raise StudyError(f"{where}: {name} of a select pin needs differs, the one of {', '.join(selects)} whose "
                             f"level differs from the output's; with every one equal to it the check protects "
                             f"nothing")
        if differs and not selects:
            raise StudyError(f"{where}: {name} names differs {differs}, but the arc selects no data pins")
        tables.append(ArcTable(name, criterion, None if q is None else int(q), timed_from, differs))
    if entry["kind"] in ("constraint", "pulse") and not tables:
        raise StudyError(f"{where}: a {entry['kind']} arc names no rise_constraint or fall_constraint")
    return tuple(tables)


def check_test_cell(path, cell):
    """Refuse a test_cell that the Liberty writer would refuse, or that names what it does not know."""
    test_cell = cell.test_cell
    where = f"{path}: test_cell"
    unknown = sorted(set(test_cell) - set(TEST_CELL_ENTRIES))
    if unknown:
        raise StudyError(f"{where} has unknown entry {', '.join(unknown)}")

    # the flop in test mode
    ff = test_cell.get("ff")
    if ff is None:
        raise StudyError(f"{where} lacks ff, the flop group of the cell in test mode")
    if not isinstance(ff, dict):
        raise StudyError(f"{where} ff is not a table")
    names = ff.get("names")
    if not isinstance(names, list) or len(names) != 2 or not all(isinstance(name, str) and name for name in names):
        raise StudyError(f"{where} ff needs names, its two state names")

    # scan pins, each a pin of the cell in its own direction
    pins = test_cell.get("pins")
    if not isinstance(pins, dict) or not pins:
        raise StudyError(f"{where} names no pins")
    for name, record in pins.items():
        if not isinstance(record, dict):
            raise StudyError(f"{where} pin {name} is not a table of {', '.join(TEST_PIN_ATTRIBUTES)}")
        unknown = sorted(set(record) - set(TEST_PIN_ATTRIBUTES))
        if unknown:
            raise StudyError(f"{where} pin {name} has unknown attribute {', '.join(unknown)}")
        for attribute, value in record.items():
            if not isinstance(value, str):
                raise StudyError(f"{where} pin {name} has {attribute} {value!r}, not a string")
        if "direction" not in record:
            raise StudyError(f"{where} pin {name} lacks a direction")
        if name not in cell.pins:
            raise StudyError(f"{where} pin {name} is not a pin of the cell")
        direction = record["direction"]
        if direction != cell.pins[name]["direction"]:
            raise StudyError(f"{where} pin {name} is {direction!r}, but the cell's pin is "
                             f"{cell.pins[name]['direction']!r}")
        if direction == "output" and not record.get("function"):
            raise StudyError(f"{where} output {name} lacks a function")

        # scan role
        signal_type = record.get("signal_type", "")
        if signal_type and signal_type not in SIGNAL_TYPES:
            raise StudyError(f"{where} pin {name} has signal_type {signal_type!r}, not one of "
                             f"{', '.join(SIGNAL_TYPES)}")
        if signal_type and SIGNAL_TYPES[signal_type] != direction:
            raise StudyError(f"{where} signal_type {signal_type} of pin {name} marks an "
                             f"{SIGNAL_TYPES[signal_type]}, but {name} is an {direction}")


def load_cell(root, short):
    path = Path(root) / "cells" / f"{short}.toml"
    record = _table(path)
    if not isinstance(record.get("test_cell", {}), dict):
        raise StudyError(f"{path}: test_cell is not a table of {' and '.join(TEST_CELL_ENTRIES)}")
    try:
        cell = CellConfig(short=short, name=record["name"], footprint=record.get("footprint", ""),
                          pins=record["pins"], sequential=record.get("sequential", {}),
                          reset=record.get("reset", {}),
                          capacitance_state=record.get("capacitance_state", {}),
                          leakage_states=list(record.get("leakage", {}).get("states", [])),
                          attributes=dict(record.get("attributes", {})),
                          statetable=dict(record.get("statetable", {})),
                          test_cell=dict(record.get("test_cell", {})),
                          storing=dict(record.get("storing", {})))
        for entry in record.get("arc", []):
            cell.arcs.append(Arc(
                cell=short, kind=entry["kind"], pin=entry["pin"], related_pin=entry["related_pin"],
                timing_type=entry["timing_type"], timing_sense=entry.get("timing_sense", ""),
                data=entry.get("data", ""), clock=entry.get("clock", ""),
                output=entry.get("output", ""), side=_pairs(entry.get("side", {})),
                side_states=tuple(_pairs(state) for state in entry.get("side_states", [])),
                tables=_arc_tables(entry, f"{path}: arc {entry['pin']} from {entry['related_pin']} "
                                          f"({entry['timing_type']})"),
                gated=bool(record["pins"].get(entry.get("output", ""), {}).get("clock_gate_out_pin", False)),
                selects=tuple(entry.get("selects", ())), store=entry.get("store"),
                histories=tuple(entry.get("histories", ()))))
    except KeyError as missing:
        raise StudyError(f"{path}: missing {missing}") from None
    for pin, entry in cell.pins.items():
        if entry.get("direction") not in ("input", "output", "internal"):
            raise StudyError(f"{path}: pin {pin} has direction {entry.get('direction')!r}")
    for pin in cell.inputs:
        if pin not in cell.capacitance_state:
            raise StudyError(f"{path}: capacitance_state lacks input {pin}")
    for arc in cell.arcs:
        for pin in (arc.pin, arc.related_pin, arc.data, arc.clock, arc.output) + arc.selects:
            if pin and pin not in cell.pins:
                raise StudyError(f"{path}: arc {arc.key} names unknown pin {pin}")
        if arc.store not in (None, 0, 1) or (arc.store is not None and not arc.selects):
            raise StudyError(f"{path}: arc {arc.key} has store {arc.store!r}: the level 0 or 1 of a select pin")
        check_histories(path, cell, arc)
    if cell.storing:
        for pin in [cell.storing.get("clock"), cell.storing.get("data")] + list(cell.storage_side):
            if pin not in cell.inputs:
                raise StudyError(f"{path}: storing names {pin!r}, which is no input of the cell")
    if "test_cell" in record:
        check_test_cell(path, cell)
    return cell


def check_histories(path, cell, arc):
    """An arc's histories: known, each once, and only where the stored level can differ from the output's
    level before the measurement. A flop's set-up pulse stores the level its output leaves, and a select pin
    already searches both output levels, so the histories belong to a latch's or clock gate's data pin and to
    an asynchronous pin."""
    if not arc.histories:
        return
    unknown = [history for history in arc.histories if history not in HISTORIES]
    if unknown or len(set(arc.histories)) != len(arc.histories):
        raise StudyError(f"{path}: arc {arc.key} has histories {list(arc.histories)}: each of "
                         f"{', '.join(HISTORIES)} at most once")
    if arc.kind != "constraint" or arc.selects:
        raise StudyError(f"{path}: arc {arc.key} names histories, which only a constraint arc without a select "
                         f"pin has")
    if arc.pin == arc.data and cell.sequential.get("kind") == "ff":
        raise StudyError(f"{path}: arc {arc.key} names histories, but a flop's set-up pulse must store the level "
                         f"its output leaves")
    if not arc.data and any(history != "dc" for history in arc.histories):
        raise StudyError(f"{path}: arc {arc.key} stores a level in a history, which needs its data pin")


def _number(record, table, key):
    """One bound of study.toml: a finite number, never a bool or a string."""
    entries = record.get(table)
    if not isinstance(entries, dict):
        raise StudyError(f"study.toml lacks the table [{table}]")
    if key not in entries:
        raise StudyError(f"study.toml: {table}.{key} is missing")
    value = entries[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"study.toml: {table}.{key} = {value!r} is not a finite number")
    return value


def method_accuracy_bounds(record):
    """Share, floor, resample count and level of the method accuracy, each within its limits."""
    share = _number(record, "method_accuracy", "share")
    unknown = sorted(set(record["method_accuracy"]) - {"share", "floor", "resamples", "level"})
    if unknown:
        raise StudyError(f"study.toml: [method_accuracy] has unknown key {', '.join(unknown)}")
    if not 0 <= share < 1:
        raise StudyError(f"study.toml: method_accuracy.share = {share!r} must be a share of the kit's sigma, at "
                         f"least 0 and below 1")
    floor = _number(record, "method_accuracy", "floor")
    if floor < 0:
        raise StudyError(f"study.toml: method_accuracy.floor = {floor!r} must be at least 0 ns")
    level = _number(record, "method_accuracy", "level")
    if not 0 < level < 1:
        raise StudyError(f"study.toml: method_accuracy.level = {level!r} must lie between 0 and 1")
    resamples = _number(record, "method_accuracy", "resamples")
    if not isinstance(resamples, int):
        raise StudyError(f"study.toml: method_accuracy.resamples = {resamples!r} is not a whole count")

    # Refuse a count that leaves no resample in a tail outside the level, because the interval's ends would
    # then be interpolated between the outermost resamples. The level is taken in decimal, as written.
    tail = (1 - Fraction(repr(float(level)))) / 2
    if resamples * tail < 1:
        raise StudyError(f"study.toml: method_accuracy.resamples = {resamples} leaves no resample in a tail of "
                         f"level {level}; it needs at least {math.ceil(1 / tail)}")
    return {"share": float(share), "floor": float(floor), "resamples": resamples, "level": float(level)}


def readback_tolerance(record):
    """The tolerance of a read-back shift and of a held parameter, above 0."""
    tolerance = _number(record, "playback", "readback")
    if tolerance <= 0:
        raise StudyError(f"study.toml: playback.readback = {tolerance!r} must be above 0")
    return float(tolerance)


def sigma_names(cells):
    """Every entry a sigma_arcs list may hold for these cells."""
    named = set()
    for cell in cells:
        for arc in cell.arcs:
            if arc.kind in KIT_DELAYS:
                named.add(arc.key)
            elif arc.kind == "constraint" and arc.data_constraint:
                named |= {arc.key} | {f"{arc.key}/{table.name}" for table in arc.tables}
    return named


def load(root=None, profile="ci", cells=None, sigma_arcs=None, methods=None):
    """The study with one profile; cells, sigma_arcs and methods narrow it for a run split by cell, arc or
    method (kit_mc stays, because every other method pairs with it)."""
    root = Path(root or ROOT)
    record = _table(root / "study.toml")
    try:
        chosen = record["profile"][profile]
    except KeyError:
        raise StudyError(f"study.toml has no profile {profile!r}") from None
    corners = {name: corner_from_record(name, entry) for name, entry in record.get("corner", {}).items()}
    try:
        profile_record = Profile(
            name=profile, corners=list(chosen["corners"]), cells=list(chosen["cells"]),
            methods=list(chosen["methods"]), samples=int(chosen["samples"]),
            fit=tuple(int(index) for index in chosen["fit"]),
            fit_midpoints_1=tuple(tuple(int(index) for index in pair) for pair in chosen["fit_midpoints_1"]),
            fit_midpoints_2=tuple(tuple(int(index) for index in pair) for pair in chosen["fit_midpoints_2"]),
            held_out=tuple(tuple(int(index) for index in point) for point in chosen["held_out"]),
            sigma_arcs=tuple(chosen["sigma_arcs"]), midpoints=bool(chosen["midpoints"]),
            constraint_fit=tuple(tuple(int(index) for index in point) for point in chosen["constraint_fit"]),
            constraint_held_out=tuple(tuple(int(index) for index in point)
                                      for point in chosen["constraint_held_out"]),
            device_samples=int(chosen["device_samples"]), method_samples=int(chosen["method_samples"]),
            method_arcs=tuple(chosen["method_arcs"]),
            method_points=tuple(tuple(int(index) for index in point) for point in chosen["method_points"]),
            constraint_slews_1=slew_list(profile, "constraint_slews_1", chosen["constraint_slews_1"]),
            constraint_slews_2=slew_list(profile, "constraint_slews_2", chosen["constraint_slews_2"]),
            constraint_between=chosen["constraint_between"])
        study = Study(root=root, kit=record["kit"], seed=int(record["seed"]), corners=corners,
                      profile=profile_record, cells={}, search=record["search"],
                      criteria=record["criteria"], gates=record["gates"], devices=record["devices"],
                      playback=record["playback"])
    except KeyError as missing:
        raise StudyError(f"study.toml: profile {profile} lacks {missing}") from None
    study.playback = dict(study.playback, readback=readback_tolerance(record))
    study.method_accuracy = method_accuracy_bounds(record)
    study.history_check = history_check(record)
    for key, _ in study.history_check["tables"]:
        if key.split(":")[0] not in profile_record.cells:
            raise StudyError(f"study.toml: history_check names {key}, whose cell profile {profile} does not "
                             f"characterise")
    unknown = [method for method in profile_record.methods if method not in METHOD_NAMES]
    if unknown:
        raise StudyError(f"study.toml: profile {profile} names unknown methods {', '.join(unknown)}")
    if profile_record.device_samples < 3 or profile_record.method_samples > profile_record.samples:
        raise StudyError(f"study.toml: profile {profile} needs at least 3 device samples and no more method "
                         f"samples than kit samples")
    for corner in profile_record.corners:
        if corner not in corners:
            raise StudyError(f"study.toml: profile {profile} names unknown corner {corner}")
    for pair in profile_record.fit_midpoints_1 + profile_record.fit_midpoints_2:
        if len(pair) != 2 or pair[0] not in profile_record.fit or pair[1] not in profile_record.fit:
            raise StudyError(f"study.toml: profile {profile} has a fit midpoint {pair} not between two fit indices")
    for point in profile_record.held_out:
        if point[0] in profile_record.fit and point[1] in profile_record.fit:
            raise StudyError(f"study.toml: profile {profile} has held-out point {point} on the fit grid")
    check_search_order(profile, profile_record.constraint_fit, profile_record.constraint_held_out)
    check_constraint_grid(profile, profile_record.constraint_slews_1, profile_record.constraint_slews_2,
                          profile_record.constraint_between)
    for name in ("pushout", "still"):
        bound = study.criteria.get(name)
        if not isinstance(bound, (int, float)) or not 0 < bound < 1:
            raise StudyError(f"study.toml: criteria.{name} must be a share between 0 and 1, not {bound!r}")
    if methods:
        unknown = [method for method in methods if method not in profile_record.methods]
        if unknown:
            raise StudyError(f"profile {profile} has no method {', '.join(unknown)}")
        profile_record.methods = [method for method in profile_record.methods
                                  if method == "kit_mc" or method in methods]
    if cells:
        unknown = [short for short in cells if short not in profile_record.cells]
        if unknown:
            raise StudyError(f"profile {profile} has no cell {', '.join(unknown)}")
        profile_record.cells = [short for short in profile_record.cells if short in cells]
    for short in profile_record.cells:
        study.cells[short] = load_cell(root, short)

    # refuse a history check of a table that no arc could search from another history
    for key, table in study.history_check["tables"]:
        cell = study.cells.get(key.split(":")[0])
        if cell is None:
            continue
        arc = next((arc for arc in cell.arcs if arc.key == key and arc.kind == "constraint"), None)
        if arc is None or table not in [entry.name for entry in arc.tables]:
            raise StudyError(f"study.toml: history_check names {key}/{table}, which is no constraint table")
        check_histories("study.toml: history_check", cell, replace(arc, histories=("stored_0", "stored_1")))

    # refuse a sigma arc that names nothing, so that a misspelt entry is never a silent skip
    named = sigma_names(study.cells.values())
    for entry in profile_record.sigma_arcs:
        if entry != "*" and entry not in named:
            raise StudyError(f"study.toml: profile {profile} names sigma arc {entry!r}, which no cell of it has")
    delays = {arc.key for cell in study.cells.values() for arc in cell.arcs if arc.kind in METHOD_DELAYS}
    for entry in profile_record.method_arcs:
        if entry != "*" and entry not in delays:
            raise StudyError(f"study.toml: profile {profile} names method arc {entry!r}, which is no clock to "
                             f"output or combinational arc of its cells")
    if sigma_arcs:
        study.narrow(sigma_arcs)
    return study

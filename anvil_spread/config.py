"""Study and cell configuration"""

import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from .errors import StudyError
from .kit import corner_from_record

ROOT = Path.cwd()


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

    @property
    def key(self):
        return f"{self.cell}:{self.pin}:{self.related_pin}:{self.timing_type}"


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

    def carries_sigma(self, arc):
        return "*" in self.sigma_arcs or arc.key in self.sigma_arcs


@dataclass
class Study:
    root: Path
    kit: str
    seed: int
    corners: dict
    profile: Profile
    cells: dict
    bisection: dict
    gates: dict

    @property
    def build(self):
        return self.root / "build"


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


def load_cell(root, short):
    path = Path(root) / "cells" / f"{short}.toml"
    record = _table(path)
    try:
        cell = CellConfig(short=short, name=record["name"], footprint=record.get("footprint", ""),
                          pins=record["pins"], sequential=record.get("sequential", {}),
                          reset=record.get("reset", {}),
                          capacitance_state=record.get("capacitance_state", {}),
                          leakage_states=list(record.get("leakage", {}).get("states", [])))
        for entry in record.get("arc", []):
            cell.arcs.append(Arc(
                cell=short, kind=entry["kind"], pin=entry["pin"], related_pin=entry["related_pin"],
                timing_type=entry["timing_type"], timing_sense=entry.get("timing_sense", ""),
                data=entry.get("data", ""), clock=entry.get("clock", ""),
                output=entry.get("output", ""), side=_pairs(entry.get("side", {})),
                side_states=tuple(_pairs(state) for state in entry.get("side_states", []))))
    except KeyError as missing:
        raise StudyError(f"{path}: missing {missing}") from None
    for pin in cell.inputs:
        if pin not in cell.capacitance_state:
            raise StudyError(f"{path}: capacitance_state lacks input {pin}")
    for arc in cell.arcs:
        for pin in (arc.pin, arc.related_pin, arc.data, arc.clock, arc.output):
            if pin and pin not in cell.pins:
                raise StudyError(f"{path}: arc {arc.key} names unknown pin {pin}")
    return cell


def load(root=None, profile="ci"):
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
            sigma_arcs=tuple(chosen["sigma_arcs"]), midpoints=bool(chosen["midpoints"]))
        study = Study(root=root, kit=record["kit"], seed=int(record["seed"]), corners=corners,
                      profile=profile_record, cells={}, bisection=record["bisection"],
                      gates=record["gates"])
    except KeyError as missing:
        raise StudyError(f"study.toml: profile {profile} lacks {missing}") from None
    for corner in profile_record.corners:
        if corner not in corners:
            raise StudyError(f"study.toml: profile {profile} names unknown corner {corner}")
    for pair in profile_record.fit_midpoints_1 + profile_record.fit_midpoints_2:
        if len(pair) != 2 or pair[0] not in profile_record.fit or pair[1] not in profile_record.fit:
            raise StudyError(f"study.toml: profile {profile} has a fit midpoint {pair} not between two fit indices")
    for point in profile_record.held_out:
        if point[0] in profile_record.fit and point[1] in profile_record.fit:
            raise StudyError(f"study.toml: profile {profile} has held-out point {point} on the fit grid")
    for short in profile_record.cells:
        study.cells[short] = load_cell(root, short)
    return study

"""Kit files and corner records"""

import hashlib
import os
import re
from dataclasses import dataclass
from functools import lru_cache
from pathlib import Path

from .errors import KitError

LIBRARY = "sky130_fd_sc_hd"


@dataclass(frozen=True)
class Corner:
    name: str
    section: str
    vdd: float
    temp: float
    shipped: str
    suffix: str

    @property
    def shipped_lib(self):
        return f"{LIBRARY}__{self.shipped}.lib"

    def library_name(self, method):
        return f"anvil_spread_{method}__{self.suffix}"

    def library_file(self, method):
        return f"{self.library_name(method)}.lib"


def corner_from_record(name, record):
    try:
        return Corner(
            name=name,
            section=str(record["section"]),
            vdd=float(record["vdd"]),
            temp=float(record["temp"]),
            shipped=str(record["shipped"]),
            suffix=str(record["suffix"]),
        )
    except KeyError as missing:
        raise KitError(f"corner {name}: record lacks {missing}") from None


class Kit:
    """One process kit under PDK_ROOT, with its combined models and shipped views."""

    def __init__(self, name="sky130A", root=None):
        self.name = name
        self.root = Path(root or os.environ.get("PDK_ROOT", "/opt/pdk"))
        self.path = self.root / name
        if not self.path.is_dir():
            raise KitError(f"kit {name} not found under {self.root}")

    @property
    def combined(self):
        return self.path / "libs.tech" / "combined" / "sky130.lib.spice"

    @property
    def shipped_dir(self):
        return self.path / "libs.ref" / LIBRARY / "lib"

    @property
    def lef(self):
        return self.path / "libs.ref" / LIBRARY / "lef" / f"{LIBRARY}.lef"

    def require(self, path):
        path = Path(path)
        if not path.is_file():
            raise KitError(f"kit file missing: {path}")
        return path

    def section(self, corner):
        """The .param and .include lines of a corner's model section, includes made absolute."""
        return _section(str(self.require(self.combined)), corner.section)

    def model_files(self, corner):
        """Every file the section includes, nested includes too, in reading order."""
        files = []
        pending = []
        for line in self.section(corner):
            match = re.match(r'\.include\s+"([^"]+)"', line)
            if match:
                pending.append(Path(match.group(1)))
        while pending:
            path = self.require(pending.pop(0))
            if path in files:
                continue
            files.append(path)
            pending[:0] = _nested_includes(str(path))
        return files

    def model_hash(self, corner):
        """SHA-256 over the files the section includes, so a changed kit changes every deck."""
        return _hash_files(tuple(str(path) for path in self.model_files(corner)))

    def shipped_liberty(self, corner):
        return self.require(self.shipped_dir / corner.shipped_lib)

    def cell_size(self, cell):
        """Width and height in um from the kit's LEF."""
        text = self.require(self.lef).read_text()
        match = re.search(
            rf"^MACRO {re.escape(cell)}\s*$(.*?)^END {re.escape(cell)}\s*$",
            text, re.MULTILINE | re.DOTALL)
        if not match:
            raise KitError(f"cell {cell} not in {self.lef}")
        size = re.search(r"^\s*SIZE\s+([0-9.]+)\s+BY\s+([0-9.]+)\s*;", match.group(1), re.MULTILINE)
        if not size:
            raise KitError(f"cell {cell} has no SIZE in {self.lef}")
        return float(size.group(1)), float(size.group(2))


@lru_cache(maxsize=None)
def _section(combined, section):
    lines = Path(combined).read_text().splitlines()
    begin = f".lib {section}"
    try:
        start = [line.strip() for line in lines].index(begin)
    except ValueError:
        raise KitError(f"section {section} not found in {combined}") from None
    base = Path(combined).parent
    out = []
    for line in lines[start + 1:]:
        stripped = line.strip()
        if stripped.lower().startswith(".endl"):
            return tuple(out)
        if not stripped or stripped.startswith("*"):
            continue
        match = re.match(r'\.include\s+"?([^"\s]+)"?', stripped, re.IGNORECASE)
        if match:
            out.append(f'.include "{(base / match.group(1)).resolve()}"')
        elif stripped.lower().startswith(".param"):
            out.append(stripped)
        else:
            raise KitError(f"section {section} of {combined}: unexpected line {stripped!r}")
    raise KitError(f"section {section} of {combined} has no .endl")


@lru_cache(maxsize=None)
def _nested_includes(path):
    found = []
    with open(path, errors="replace") as handle:
        for line in handle:
            match = re.match(r'\s*\.include\s+"?([^"\s]+)"?', line, re.IGNORECASE)
            if match:
                found.append((Path(path).parent / match.group(1)).resolve())
    return found


@lru_cache(maxsize=None)
def _hash_files(paths):
    digest = hashlib.sha256()
    for path in paths:
        digest.update(path.encode())
        digest.update(Path(path).read_bytes())
    return digest.hexdigest()

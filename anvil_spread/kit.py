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
        seen = set()
        pending = []
        for line in self.section(corner):
            match = re.match(r'\.include\s+"([^"]+)"', line)
            if match:
                pending.append(Path(match.group(1)))
        while pending:
            path = self.require(pending.pop(0))
            if path in seen:
                continue
            seen.add(path)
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


# the parameter through which the kit draws each device type's threshold mismatch
MISMATCH_PARAMETER = {"nfet_01v8": "delvto", "pfet_01v8_hvt": "delvto", "special_nfet_01v8": "vth0"}
_AGAUSS = re.compile(r"\bAGAUSS\s*\([^()]*\)", re.IGNORECASE)
_ASSIGNMENT = re.compile(r"(\w+)\s*=\s*(\{[^{}]*\}|[^\s{}]+)")


@dataclass(frozen=True)
class Bin:
    """One model card of a binned device, with its length and width range in m."""

    name: str
    lmin: float
    lmax: float
    wmin: float
    wmax: float
    expression: str   # the mismatch parameter's expression on this card

    def holds(self, w, l):
        """Whether a device of w by l um falls in this bin, as ngspice picks it."""
        return self.lmin <= l * 1e-6 < self.lmax + 1e-15 and self.wmin <= w * 1e-6 < self.wmax + 1e-15


@dataclass(frozen=True)
class Mismatch:
    """How the kit draws one device type's threshold mismatch: the parameter, its expression in the
    subcircuit's own parameters (l, w, mult, nf) and AGAUSS, and the model bins for a card parameter."""

    device: str
    parameter: str
    expression: str = ""
    bins: tuple = ()

    def card(self, w, l):
        chosen = [entry for entry in self.bins if entry.holds(w, l)]
        if len(chosen) != 1:
            raise KitError(f"{self.device}: {len(chosen)} model bins hold W {w:g} by L {l:g} um, not one")
        return chosen[0]

    def text(self, w, l, draw):
        """The parameter's value at w by l um with the kit's normal draw set to draw, as a SPICE expression."""
        expression = self.card(w, l).expression if self.bins else self.expression
        expression = _AGAUSS.sub(f"({draw:g})", expression)
        for name, value in (("l", l), ("w", w), ("mult", 1), ("nf", 1)):
            expression = re.sub(rf"\b{name}\b", f"({value:g})", expression)
        return expression


def _logical(lines):
    current = None
    for raw in lines:
        line = raw.strip()
        if line.startswith("+"):
            if current is not None:
                current += " " + line[1:].strip()
            continue
        if not line or line.startswith("*"):
            continue
        if current is not None:
            yield current
        current = line
    if current is not None:
        yield current


@lru_cache(maxsize=None)
def _subcircuit(paths, device):
    """Logical lines of the kit's subcircuit sky130_fd_pr__DEVICE from the first file that defines it."""
    name = f"sky130_fd_pr__{device}"
    opening = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\s", re.IGNORECASE)
    for path in paths:
        lines = Path(path).read_text(errors="replace").splitlines()
        for index, line in enumerate(lines):
            if opening.match(line):
                body = []
                for rest in lines[index:]:
                    if re.match(r"^\s*\.ends\b", rest, re.IGNORECASE):
                        return tuple(_logical(body))
                    body.append(rest)
                raise KitError(f"{path}: subcircuit {name} has no .ends")
    raise KitError(f"no model file of the section defines subcircuit {name}")


def _braced(value):
    return value[1:-1] if value.startswith("{") else value


def mismatch(kit, corner, device):
    """The kit's threshold mismatch of one device type, read from its model files."""
    if device not in MISMATCH_PARAMETER:
        raise KitError(f"the study varies no device type {device}")
    parameter = MISMATCH_PARAMETER[device]
    lines = _subcircuit(tuple(str(path) for path in kit.model_files(corner)), device)

    # A card parameter (vth0) sits on every model bin.
    if parameter != "delvto":
        bins = []
        for line in lines:
            words = line.split()
            if words[0].lower() != ".model":
                continue
            values = {key.lower(): value for key, value in _ASSIGNMENT.findall(line)}
            try:
                limits = [float(values[key]) for key in ("lmin", "lmax", "wmin", "wmax")]
                expression = _braced(values[parameter])
            except (KeyError, ValueError):
                raise KitError(f"{device}: model {words[1]} lacks a readable range or {parameter}") from None
            bins.append(Bin(words[1], *limits, expression))
        if not bins:
            raise KitError(f"{device}: no model bin carries {parameter}")
        return Mismatch(device, parameter, bins=tuple(bins))

    # An instance parameter (delvto) may use the subcircuit's own .param values.
    local = {}
    found = None
    for line in lines:
        words = line.split()
        if words[0].lower() in (".param", ".subckt"):
            local.update({key.lower(): _braced(value) for key, value in _ASSIGNMENT.findall(line)})
        elif words[0].lower().startswith("m"):
            values = {key.lower(): value for key, value in _ASSIGNMENT.findall(line)}
            if parameter in values:
                found = _braced(values[parameter])
    if found is None:
        raise KitError(f"{device}: no transistor line of its subcircuit sets {parameter}")
    for _ in range(10):
        names = [name for name in local if name not in ("l", "w", "mult", "nf") and re.search(rf"\b{name}\b", found)]
        if not names:
            break
        for name in names:
            found = re.sub(rf"\b{name}\b", f"({local[name]})", found)
    if not _AGAUSS.search(found):
        raise KitError(f"{device}: the kit's {parameter} holds no AGAUSS draw")
    return Mismatch(device, parameter, expression=found)

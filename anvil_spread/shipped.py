"""Shipped Liberty header and index grids"""

import re
from dataclasses import dataclass, field
from functools import lru_cache

from liberty.parser import parse_liberty

from .errors import KitError


@dataclass
class Header:
    """Library-level groups and attributes of a shipped Liberty file, as Liberty text."""

    name: str
    attributes: dict = field(default_factory=dict)
    defines: list = field(default_factory=list)
    groups: list = field(default_factory=list)
    text: str = ""

    def attribute(self, name):
        try:
            return self.attributes[name]
        except KeyError:
            raise KitError(f"shipped header {self.name} lacks {name}") from None


@dataclass(frozen=True)
class Grid:
    """The index grid of one shipped table group; its values are never read."""

    template: str
    index_1: tuple
    index_2: tuple = ()


def _cut_groups(text, keyword):
    """Yield (name, start, end) of every top-level `keyword ("name") { ... }` in text."""
    for match in re.finditer(rf'\b{keyword}\s*\(\s*"?([^")]+)"?\s*\)\s*\{{', text):
        depth = 1
        position = match.end()
        while depth:
            brace = re.compile(r"[{}]").search(text, position)
            if brace is None:
                raise KitError(f"unbalanced braces after {keyword} {match.group(1)}")
            depth += 1 if brace.group() == "{" else -1
            position = brace.end()
        yield match.group(1), match.start(), position


@lru_cache(maxsize=None)
def _read(path):
    return open(path).read()


def _header_text(text, path):
    first = re.search(r'^\s*cell\s*\(', text, re.MULTILINE)
    if not first:
        raise KitError(f"{path} holds no cell group")
    return text[:first.start()] + "\n}\n"


@lru_cache(maxsize=None)
def read_header(path):
    """Parse the library header (everything before the first cell group)."""
    text = _read(str(path))
    header_text = _header_text(text, path)
    try:
        library = parse_liberty(header_text)
    except Exception as error:
        raise KitError(f"{path}: header is not Liberty ({error})") from None
    header = Header(name=str(library.args[0]).strip('"'), text=header_text)
    for attribute in library.attributes:
        header.attributes[attribute.name] = attribute.value
    header.defines = [line.strip() for line in header_text.splitlines()
                      if line.strip().startswith("define(")]
    header.groups = list(library.groups)
    return header


_VALUES = re.compile(r'\bvalues\s*\((?:[^()]|\([^()]*\))*\)\s*;', re.DOTALL)


@lru_cache(maxsize=None)
def cell_text(path, cell):
    """The text of one cell group with every values(...) statement removed."""
    text = _read(str(path))
    for name, start, end in _cut_groups(text, "cell"):
        if name == cell:
            return _VALUES.sub("", text[start:end])
    raise KitError(f"cell {cell} not in {path}")


def _floats(value):
    text = str(value).strip().strip('"')
    return tuple(float(item) for item in text.split(","))


@lru_cache(maxsize=None)
def cell_grids(path, cell):
    """Index grids keyed by (pin, related_pin, timing_type, table)."""
    try:
        library = parse_liberty("library (x) {\n" + cell_text(path, cell) + "\n}\n")
    except Exception as error:
        raise KitError(f"{path}: cell {cell} is not Liberty ({error})") from None
    grids = {}
    cell_group = library.get_group("cell", cell)
    for pin in cell_group.get_groups("pin"):
        pin_name = str(pin.args[0]).strip('"')
        for timing in pin.get_groups("timing"):
            related = str(timing["related_pin"]).strip('"')
            timing_type = str(timing["timing_type"]).strip('"') if timing["timing_type"] else "combinational"
            for table in timing.groups:
                index_1 = table["index_1"]
                if index_1 is None:
                    continue
                index_2 = table["index_2"]
                grids[(pin_name, related, timing_type, table.group_name)] = Grid(
                    template=str(table.args[0]).strip('"'),
                    index_1=_floats(index_1[0] if isinstance(index_1, list) else index_1),
                    index_2=_floats(index_2[0] if isinstance(index_2, list) else index_2) if index_2 else (),
                )
    if not grids:
        raise KitError(f"cell {cell} in {path} has no timing table")
    return grids


def grid(path, cell, pin, related_pin, timing_type, table):
    try:
        return cell_grids(str(path), cell)[(pin, related_pin, timing_type, table)]
    except KeyError:
        raise KitError(f"{path}: {cell} has no {table} on {pin} from {related_pin} ({timing_type})") from None

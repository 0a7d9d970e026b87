"""Reading back a written library"""

from pathlib import Path

from liberty.parser import parse_liberty

from ..errors import StudyError


def text(value):
    return str(value).strip().strip('"')


def floats(value, what):
    if value is None:
        raise StudyError(f"{what} is missing")
    if isinstance(value, list):
        value = ",".join(text(item) for item in value)
    try:
        return [float(item) for item in text(value).split(",") if item.strip()]
    except ValueError:
        raise StudyError(f"{what} holds a value that is not a number: {text(value)!r}") from None


def read(path):
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"library missing: {path}")
    try:
        return parse_liberty(path.read_text())
    except Exception as error:
        raise StudyError(f"{path} is not Liberty: {error}") from None


def timing(library, path, cell, pin, related_pin, timing_type):
    """The one timing group of a cell pin with this related_pin and timing_type."""
    cells = [group for group in library.get_groups("cell") if text(group.args[0]) == cell]
    if not cells:
        raise StudyError(f"{path}: no cell {cell}")
    if len(cells) > 1:
        raise StudyError(f"{path}: {len(cells)} cell groups named {cell}")
    matches = []
    for pin_group in cells[0].get_groups("pin"):
        if text(pin_group.args[0]) != pin:
            continue
        for group in pin_group.get_groups("timing"):
            if text(group["related_pin"]) == related_pin and text(group["timing_type"]) == timing_type:
                matches.append(group)
    if len(matches) != 1:
        raise StudyError(f"{path}: {cell} has {len(matches)} timing groups {related_pin} to {pin} ({timing_type})")
    return matches[0]


def table(group, what):
    """index_1, index_2 and rows of a table group; every row must span index_2."""
    index_1 = floats(group["index_1"], f"{what} index_1")
    index_2 = floats(group["index_2"], f"{what} index_2") if group["index_2"] is not None else []
    values = group["values"]
    if values is None:
        raise StudyError(f"{what} has no values")
    rows = [floats(row, f"{what} values") for row in (values if isinstance(values, list) else [values])]

    # A 1-D table holds its values in one row, one a point of index_1.
    if not index_2 and len(rows) == 1 and len(rows[0]) == len(index_1):
        rows = [[value] for value in rows[0]]
    if len(rows) != len(index_1) or any(len(row) != max(len(index_2), 1) for row in rows):
        raise StudyError(f"{what}: values are not {len(index_1)} by {max(len(index_2), 1)}")
    return index_1, index_2, rows

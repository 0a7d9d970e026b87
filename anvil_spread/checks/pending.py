"""Open items list"""

import fnmatch
import re
from pathlib import Path

from ..errors import StudyError

# accuracy gates that may never stand on the list, by the keys a row could use for them
GATES = (
    "anvil_spread:reference",
    "anvil_spread:reference:tt/extracted",
    "study:check:held_out_sigma",
    "study:check:constraint_values",
    "study:check:constraint_between",
    "study:check:constraint_history",
    "study:check:timed_path",
)
GATE_WORDS = ("reference", "held_out", "heldout", "held-out", "constraint_values", "constraint_between",
              "constraint_history", "timed_path", "kit_median")

_ROW = re.compile(r"^(\S+)\s+(\S.*)$")


def read(path):
    """Rows of the list as (key, reason); a row without a reason is an error."""
    path = Path(path)
    if not path.is_file():
        raise StudyError(f"open items list missing: {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        stripped = line.strip()
        if not stripped or stripped.startswith("#"):
            continue
        match = _ROW.match(stripped)
        if not match:
            raise StudyError(f"{path} line {number}: a row needs a key and a reason: {stripped!r}")
        rows.append(match.groups())
    return rows


def gate_rows(rows):
    """Rows that would hold an accuracy gate open."""
    found = []
    for key, reason in rows:
        lowered = key.lower()
        if any(fnmatch.fnmatchcase(gate, lowered) for gate in GATES) or \
                any(word in lowered for word in GATE_WORDS):
            found.append((key, reason))
    return found


def check(path):
    rows = read(path)
    held = gate_rows(rows)
    items = [{"name": key, "status": "fail", "reason": reason} for key, reason in held]
    return {"name": "pending_gates", "status": "fail" if held else "pass", "items": items,
            "summary": (f"{len(held)} accuracy gates stand on {path}: " + ", ".join(key for key, _ in held))
            if held else f"no accuracy gate stands on {path} ({len(rows)} rows read)"}


SIGMA_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition", "rise_constraint", "fall_constraint")


def left_out(rows, cells):
    """The (arc key, table) pairs whose sigma stays out of the written library: every row
    study:miss:CELL:PIN:RELATED_PIN:TIMING_TYPE:TABLE of a cell of the study. A row of that form with an
    unknown table or too few fields is refused."""
    found = set()
    for key, _ in rows:
        fields = key.split(":")
        if fields[:2] != ["study", "miss"] or len(fields) < 3 or fields[2] not in cells:
            continue
        if len(fields) != 7 or fields[6] not in SIGMA_TABLES:
            raise StudyError(f"pending row {key}: a miss of a sigma table is "
                             f"study:miss:CELL:PIN:RELATED_PIN:TIMING_TYPE:TABLE")
        found.add((":".join(fields[2:6]), fields[6]))
    return found

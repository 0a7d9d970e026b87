"""Flop mapping check"""

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..errors import RunError, StudyError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "synth" / "map.tcl"
RUNS = ROOT / "build" / "checks" / "runs"

CELL = "sky130_fd_sc_hd__dfrtp_1"
TOP = "counter"
BITS = 4
REPORT = "stat.json"
NETLIST = "mapped.v"

# Yosys storage cells, coarse ($adff) and fine ($_DFF_PN0_)
GENERIC_STORAGE = re.compile(
    r"^\$_?(ff|dff|dffe|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce|dffsr|dffsre|"
    r"dlatch|adlatch|dlatchsr|sr)(_|$)", re.IGNORECASE)


@dataclass(frozen=True)
class MappingResult:
    cells: dict        # cell type -> count in the mapped counter
    flops: int         # instances of CELL
    bits: int
    generic: dict      # Yosys storage cells left unmapped
    other: dict        # library cells other than CELL

    @property
    def passed(self):
        return self.flops == self.bits and not self.generic and not self.other

    def lines(self):
        found = [f"mapping: {self.flops} {CELL} for {self.bits} counter bits"]
        for name, cells in (("generic storage", self.generic), ("other library cells", self.other)):
            if cells:
                found.append(f"mapping: {name} left: " +
                             ", ".join(f"{kind} x{count}" for kind, count in sorted(cells.items())))
        found.append(f"mapping: {'pass' if self.passed else 'FAIL'}")
        return found


# report

def parse_stat(text, top=TOP):
    """Cell counts by type of the top module from `stat -json`."""
    try:
        report = json.loads(text)
    except ValueError as error:
        raise RunError(f"yosys stat report is not JSON ({error})") from None
    try:
        cells = report["modules"][f"\\{top}"]["num_cells_by_type"]
    except (KeyError, TypeError):
        raise RunError(f"yosys stat report has no cell counts for module {top}") from None
    if not isinstance(cells, dict):
        raise RunError(f"yosys stat report has unreadable cell counts for module {top}")
    counts = {}
    for kind, count in cells.items():
        if isinstance(count, bool) or not isinstance(count, int) or count < 0:
            raise RunError(f"yosys stat report counts {kind} as {count!r}")
        counts[str(kind)] = count
    return counts


def tally(cells, bits=BITS, cell=CELL):
    """Judge the cell counts: every flop must be `cell`, one a counter bit."""
    if isinstance(bits, bool) or not isinstance(bits, int) or bits < 1:
        raise StudyError(f"counter bits must be a positive integer: {bits!r}")

    # Every non-Yosys type is a library cell, and the library holds only sequential cells.
    generic = {kind: count for kind, count in cells.items() if GENERIC_STORAGE.match(kind) and count}
    other = {kind: count for kind, count in cells.items()
             if not kind.startswith("$") and kind != cell and count}
    return MappingResult(dict(cells), cells.get(cell, 0), bits, generic, other)


# Yosys run

def run_yosys(liberty, folder, script=SCRIPT):
    """Map the counter with the library's flops; return the text of the stat report."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StudyError(f"Liberty file missing: {liberty}")
    if not Path(script).is_file():
        raise StudyError(f"mapping script missing: {script}")
    executable = shutil.which("yosys")
    if executable is None:
        raise RunError("yosys not found on PATH")

    # Clear earlier results, so that a failed run never leaves a report behind.
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in (REPORT, NETLIST, "yosys.log"):
        (folder / name).unlink(missing_ok=True)

    # Keep TMPDIR short, because yosys-abc hangs under a long one when TERM is unset or dumb.
    environment = {**os.environ, "MAP_LIBERTY": str(liberty.resolve()), "TMPDIR": "/tmp"}
    result = subprocess.run([executable, "-q", "-l", "yosys.log", "-c", str(Path(script).resolve())],
                            cwd=folder, capture_output=True, text=True, env=environment,
                            stdin=subprocess.DEVNULL)
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        errors = [line for line in output if "ERROR" in line] or output[-5:]
        raise RunError(f"yosys exited with {result.returncode}:\n  " + "\n  ".join(errors))
    report = folder / REPORT
    if not report.is_file():
        raise RunError(f"yosys wrote no {REPORT} in {folder}")
    return report.read_text()


def check(liberty, bits=BITS, folder=None, stream=sys.stdout):
    """Map the counter onto the library and judge its flops."""
    folder = Path(folder) if folder else RUNS / "mapping"
    print(f"mapping: yosys on {liberty} in {folder}", file=stream, flush=True)
    result = tally(parse_stat(run_yosys(liberty, folder)), bits)
    for line in result.lines():
        print(line, file=stream, flush=True)
    return result

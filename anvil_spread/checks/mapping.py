"""Sequential mapping check"""

import json
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

from ..errors import RunError, StudyError

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "synth" / "map.tcl"
RUNS = ROOT / "build" / "checks" / "runs"

DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DLXTN = "sky130_fd_sc_hd__dlxtn_1"
EDFXTP = "sky130_fd_sc_hd__edfxtp_1"
DLCLKP = "sky130_fd_sc_hd__dlclkp_4"
SDFXTP = "sky130_fd_sc_hd__sdfxtp_2"
SDLCLKP = "sky130_fd_sc_hd__sdlclkp_2"
TOP = "counter"

# cells of the design
COUNTER_BITS = 4
SAMPLE_BITS = 4
HELD_BITS = 4
CLOCK_GATES = 1
SCAN_FLOPS = 1
SCAN_CLOCK_GATES = 1
EXPECTED = {DFRTP: COUNTER_BITS, DLXTN: SAMPLE_BITS, EDFXTP: HELD_BITS,
            DLCLKP: CLOCK_GATES, SDFXTP: SCAN_FLOPS, SDLCLKP: SCAN_CLOCK_GATES}

# Registers that dfflibmap must map, by library cell. Every other expected cell is instantiated.
REGISTERS = {DFRTP: "counter", DLXTN: "sample latch", EDFXTP: "enable register"}

# Each pin must sit on its net with no inverter between. Yosys maps onto a cell whose Liberty
# enable or clear has the wrong polarity by adding an inverter, and the counts alone miss that.
# Yosys also builds an enable from a mux in front of another flop when it cannot map one, and
# then DE and RESET_B show it.
WIRING = {
    DFRTP: {"CLK": "gated_clk", "RESET_B": "rst_n"},
    DLXTN: {"GATE_N": "sample_n"},
    EDFXTP: {"CLK": "clk", "DE": "load"},
    DLCLKP: {"CLK": "clk", "GATE": "enable", "GCLK": "gated_clk"},
    SDFXTP: {"CLK": "scan_clk", "D": "status", "SCD": "scan_in", "SCE": "scan_enable", "Q": "scan_out"},
    SDLCLKP: {"CLK": "clk", "GATE": "capture", "SCE": "scan_enable", "GCLK": "scan_clk"},
}

REPORT = "stat.json"
NETLIST = "mapped.v"
NETLIST_JSON = "netlist.json"

# Yosys storage cells, coarse ($adff, $dlatch, $mem_v2) and fine ($_DFF_PN0_, $_DLATCH_N_)
GENERIC_STORAGE = re.compile(
    r"^\$_?(ff|dff|dffe|adff|adffe|aldff|aldffe|sdff|sdffe|sdffce|dffsr|dffsre|"
    r"dlatch|adlatch|dlatchsr|sr|mem|mem_v2|anyinit)(_|$)", re.IGNORECASE)


@dataclass(frozen=True)
class MappingResult:
    cells: dict        # cell type -> count in the mapped top
    expected: dict     # library cell -> count the design needs
    generic: dict      # Yosys storage cells left unmapped
    other: dict        # library cells outside EXPECTED
    miswired: dict = field(default_factory=dict)  # "cell pin not on net" -> instances
    unboxed: dict = field(default_factory=dict)   # instantiated modules that hold logic -> instances
    misplaced: dict = field(default_factory=dict)  # "cell instantiated" or "cell mapped" against its origin
    registers: dict = field(default_factory=dict)  # library cell -> register that dfflibmap must map onto it

    def count(self, cell):
        return self.cells.get(cell, 0)

    @property
    def passed(self):
        counts_match = all(self.count(cell) == wanted for cell, wanted in self.expected.items())
        return counts_match and not (self.generic or self.other or self.miswired or self.unboxed
                                     or self.misplaced)

    def summary(self):
        return ", ".join(f"{self.count(cell)} of {wanted} {cell} "
                         f"{'mapped' if cell in self.registers else 'instantiated'}"
                         for cell, wanted in self.expected.items())

    def unmapped(self):
        """Registers short of their library cell, by "register on cell" -> bits missing."""
        return {f"{register} on {cell}": self.expected[cell] - self.count(cell)
                for cell, register in self.registers.items() if self.count(cell) < self.expected[cell]}

    def faults(self):
        found = []
        for name, cells in (("not mapped by dfflibmap", self.unmapped()), ("generic storage left", self.generic),
                            ("other library cells", self.other), ("pins off their net", self.miswired),
                            ("modules with logic", self.unboxed), ("mapped or instantiated wrongly", self.misplaced)):
            if cells:
                found.append(f"{name}: " + ", ".join(f"{kind} x{count}" for kind, count in sorted(cells.items())))
        return found

    def lines(self):
        found = [f"mapping: {self.summary()}"]
        found += [f"mapping: {fault}" for fault in self.faults()]
        found.append(f"mapping: {'pass' if self.passed else 'FAIL'}")
        return found


# reports

def _json(text, what):
    try:
        return json.loads(text)
    except ValueError as error:
        raise RunError(f"yosys {what} is not JSON ({error})") from None


def parse_stat(text, top=TOP):
    """Cell counts by type of the top module from `stat -json`."""
    report = _json(text, "stat report")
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


def _blackbox(module):
    value = module.get("attributes", {}).get("blackbox", 0) if isinstance(module, dict) else 0
    try:
        return int(str(value), 2) == 1
    except ValueError:
        return False


def parse_netlist(text, top=TOP, wiring=WIRING, registers=REGISTERS):
    """Faults of the top in the JSON netlist: pins in `wiring` off their net, by "cell pin not on net",
    instances of modules that hold logic instead of a library blackbox, by module, and library cells
    whose origin is wrong, by "cell instantiated" for a register cell placed by name in the design and
    "cell mapped" for any other cell that synthesis placed."""
    netlist = _json(text, "netlist")
    try:
        modules = netlist["modules"]
        module = modules[top]
        nets = {name: net["bits"] for name, net in module["netnames"].items()}
        cells = list(module["cells"].items())
    except (KeyError, TypeError, AttributeError):
        raise RunError(f"yosys netlist has no nets and cells for module {top}") from None

    # nets the pins must sit on
    for pins in wiring.values():
        for net in pins.values():
            if net not in nets:
                raise RunError(f"yosys netlist has no net {net} in module {top}")

    miswired, unboxed, misplaced = {}, {}, {}
    for name, cell in cells:
        try:
            kind, connections = cell["type"], cell["connections"]
        except (KeyError, TypeError):
            raise RunError(f"yosys netlist has an unreadable cell {name}") from None

        # A library cell must stay the blackbox read from the Liberty, never a module with logic.
        if not kind.startswith("$") and not _blackbox(modules.get(kind)):
            unboxed[kind] = unboxed.get(kind, 0) + 1

        # Tell mapped cells from instantiated ones by name, because synthesis names its own cells with a "$".
        if not kind.startswith("$") and kind in wiring:
            synthesised = str(name).startswith("$")
            if synthesised != (kind in registers):
                key = f"{kind} {'mapped' if synthesised else 'instantiated'}"
                misplaced[key] = misplaced.get(key, 0) + 1

        # compare every pin named in wiring
        for pin, net in wiring.get(kind, {}).items():
            if not isinstance(connections, dict) or connections.get(pin) != nets[net]:
                key = f"{kind} {pin} not on {net}"
                miswired[key] = miswired.get(key, 0) + 1
    return miswired, unboxed, misplaced


def tally(cells, expected=EXPECTED, miswired=None, unboxed=None, misplaced=None, registers=REGISTERS):
    """Judge the cell counts: exactly the expected library cells, and no generic storage."""
    if not isinstance(expected, dict) or not expected:
        raise StudyError(f"expected cell counts must be a table of cells: {expected!r}")
    for cell, wanted in expected.items():
        if isinstance(wanted, bool) or not isinstance(wanted, int) or wanted < 1:
            raise StudyError(f"expected count of {cell} must be a positive integer: {wanted!r}")
    if not isinstance(registers, dict) or not set(registers) <= set(expected):
        raise StudyError(f"mapped registers must be a table of expected cells: {registers!r}")

    # Every non-Yosys type is a library cell or an unflattened module, and neither may stay.
    generic = {kind: count for kind, count in cells.items() if GENERIC_STORAGE.match(kind) and count}
    other = {kind: count for kind, count in cells.items()
             if not kind.startswith("$") and kind not in expected and count}
    return MappingResult(dict(cells), dict(expected), generic, other, dict(miswired or {}), dict(unboxed or {}),
                         dict(misplaced or {}), dict(registers))


# Yosys run

def run_yosys(liberty, folder, script=SCRIPT):
    """Map the design onto the library; return the texts of the stat report and the JSON netlist."""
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
    for name in (REPORT, NETLIST, NETLIST_JSON, "yosys.log"):
        (folder / name).unlink(missing_ok=True)

    # Keep TMPDIR short, because yosys-abc hangs under a long one when TERM is unset or dumb.
    environment = {**os.environ, "MAP_LIBERTY": str(liberty.resolve()), "TMPDIR": "/tmp"}
    try:
        result = subprocess.run([executable, "-q", "-l", "yosys.log", "-c", str(Path(script).resolve())],
                                cwd=folder, capture_output=True, text=True, env=environment,
                                stdin=subprocess.DEVNULL)
    except OSError as error:
        raise RunError(f"yosys could not start: {error}") from None
    if result.returncode != 0:
        output = (result.stdout + result.stderr).strip().splitlines()
        errors = [line for line in output if "ERROR" in line] or output[-5:]
        raise RunError(f"yosys exited with {result.returncode}:\n  " + "\n  ".join(errors))
    texts = []
    for name in (REPORT, NETLIST_JSON):
        path = folder / name
        if not path.is_file():
            raise RunError(f"yosys wrote no {name} in {folder}")
        texts.append(path.read_text())
    return tuple(texts)


def check(liberty, expected=EXPECTED, folder=None, stream=sys.stdout, script=SCRIPT):
    """Map the design onto the library and judge its flops, latches and clock gates."""
    folder = Path(folder) if folder else RUNS / "mapping"
    print(f"mapping: yosys on {liberty} in {folder}", file=stream, flush=True)
    report, netlist = run_yosys(liberty, folder, script)
    result = tally(parse_stat(report), expected, *parse_netlist(netlist))
    for line in result.lines():
        print(line, file=stream, flush=True)
    return result

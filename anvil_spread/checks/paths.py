"""Flop to flop path check"""

import dataclasses
import math
import os
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from ..arcs import settle
from ..characterise import TRAN, section_lines
from ..conditions import from_header
from ..decks import render
from ..errors import RunError, StudyError
from ..kit import Kit
from ..netlist import parse as parse_netlist
from ..runner import Deck, ngspice, parse
from ..shipped import read_header
from ..stimulus import Waveform

ROOT = Path(__file__).resolve().parents[2]
SCRIPT = ROOT / "sta" / "path.tcl"
NETLIST = ROOT / "sta" / "path_dfrtp.v"
RUNS = ROOT / "build" / "checks" / "runs"

CELL = "sky130_fd_sc_hd__dfrtp_1"
EDGES = ("rise", "fall")
ARRIVALS = tuple(f"arrival_{edge}" for edge in EDGES)
STA_NAMES = ARRIVALS + ("setup_slack",)
NS = 1e-9
PF = 1e-12

# chain nets by flop port
LAUNCH = {"CLK": "clk", "D": "d", "RESET_B": "rst_n", "Q": "launch_q"}
CAPTURE = {"CLK": "clk", "D": "launch_q", "RESET_B": "rst_n", "Q": "q"}
SUPPLIES = {"VGND": "vgnd", "VNB": "vnb", "VPB": "vpb", "VPWR": "vpwr"}

# chain stimulus, ns
EDGE_RAMP = 0.02
RESET_RELEASE = 0.2
DATA_RISE = 0.5
FIRST_CLOCK = 1.5
D_PIN_ALLOWANCE = 0.005  # pF added to the wire when sizing the settling time
STEP = 0.001
MAX_STEP = 0.005


@dataclass(frozen=True)
class EdgeResult:
    """One data edge at capture/D: STA and ngspice arrivals in ns."""

    edge: str
    sta: float
    spice: float
    error_percent: float
    passed: bool


@dataclass(frozen=True)
class PathResult:
    edges: tuple
    limit_percent: float
    setup_slack: float = math.nan
    transients: int = 0

    @property
    def worst(self):
        return max(self.edges, key=lambda result: abs(result.error_percent))

    @property
    def passed(self):
        return all(result.passed for result in self.edges)

    def lines(self):
        found = [f"arrival_{result.edge}: STA {result.sta:.4f} ns, ngspice {result.spice:.4f} ns, "
                 f"error {result.error_percent:+.2f}% ({'pass' if result.passed else 'FAIL'})"
                 for result in self.edges]
        verdict = "pass" if self.passed else "FAIL"
        found.append(f"path: worst arrival_{self.worst.edge} {self.worst.error_percent:+.2f}% "
                     f"against {self.limit_percent:g}%, {verdict}")
        return found


def _finite(value, what):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise StudyError(f"{what} is not a finite number: {value!r}")
    return float(value)


def _positive(value, what, zero=False):
    value = _finite(value, what)
    if value < 0 or (value == 0 and not zero):
        raise StudyError(f"{what} must be {'at least' if zero else 'above'} zero: {value!r}")
    return value


# comparison

def compare(sta, spice, limit_percent, setup_slack=math.nan):
    """Hold each STA arrival to within limit_percent of the ngspice arrival (both in ns)."""
    limit_percent = _positive(limit_percent, "path limit in percent")
    edges = []
    for edge, name in zip(EDGES, ARRIVALS):
        if name not in sta:
            raise StudyError(f"STA gave no {name}")
        if name not in spice:
            raise StudyError(f"ngspice gave no {name}")
        timed = _finite(sta[name], f"STA {name}")
        simulated = _positive(spice[name], f"ngspice {name}")
        error = (timed - simulated) / simulated * 100.0
        edges.append(EdgeResult(edge, timed, simulated, error, abs(error) <= limit_percent))
    return PathResult(tuple(edges), limit_percent, setup_slack)


# static timing

def parse_sta(output):
    """The arrivals and setup slack printed by the path script, in ns."""
    return parse(output, STA_NAMES, "sta path")


def run_sta(liberty, slew=0.1, wire=0.01, period=10.0, netlist=NETLIST, script=SCRIPT):
    """Time the flop pair with OpenSTA; return arrival_rise, arrival_fall and setup_slack in ns."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StudyError(f"Liberty file missing: {liberty}")
    for path in (netlist, script):
        if not Path(path).is_file():
            raise StudyError(f"path check file missing: {path}")
    executable = shutil.which("sta")
    if executable is None:
        raise RunError("sta not found on PATH")
    environment = {
        **os.environ,
        "STA_LIBERTY": str(liberty.resolve()),
        "STA_NETLIST": str(Path(netlist).resolve()),
        "STA_CLOCK_SLEW": repr(_positive(slew, "clock slew")),
        "STA_WIRE_LOAD": repr(_positive(wire, "wire capacitance", zero=True)),
        "STA_CLOCK_PERIOD": repr(_positive(period, "clock period")),
    }
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n  ".join(output.strip().splitlines()[-5:])
        raise RunError(f"sta exited with {result.returncode}:\n  {tail}")
    return parse_sta(output)


# ngspice chain

def _nodes(ports, nets):
    return " ".join(nets[port] for port in ports)


def schedule(conditions, slew, wire):
    """Reset both flops, then launch a 1 and a 0 on two clock edges; times in ns."""
    vdd = conditions.vdd
    ramp = conditions.ramp(slew)
    half = ramp + settle(wire + D_PIN_ALLOWANCE) + 0.5

    # Start with reset asserted, so that the operating point clears both flops,
    # and release it well before the first clock edge.
    reset = Waveform(0, vdd).ramp(RESET_RELEASE * NS, EDGE_RAMP * NS, 1)

    # launch a 1
    data = Waveform(0, vdd).ramp(DATA_RISE * NS, EDGE_RAMP * NS, 1)
    clock = Waveform(0, vdd).ramp(FIRST_CLOCK * NS, ramp * NS, 1)

    # launch a 0 on the next edge
    low = FIRST_CLOCK + half
    clock.ramp(low * NS, ramp * NS, 0)
    data.ramp(low * NS, EDGE_RAMP * NS, 0)
    second = low + half
    clock.ramp(second * NS, ramp * NS, 1)

    stop = second + half
    return dict(ramp=f"{ramp:.6g}", clock=clock.pwl(), data=data.pwl(), reset=reset.pwl(),
                first=f"{FIRST_CLOCK * NS:.6e}", second=f"{second * NS:.6e}",
                step=f"{STEP * NS:.6e}", stop=f"{stop * NS:.6e}", max_step=f"{MAX_STEP * NS:.6e}")


def chain_deck(kit, corner, extraction, slew=0.1, wire=0.01):
    """The launch and capture pair around the extraction, pasted verbatim."""
    slew = _positive(slew, "clock slew")
    wire = _positive(wire, "wire capacitance", zero=True)
    extraction = Path(extraction)
    if not extraction.is_file():
        raise StudyError(f"extraction missing: {extraction}")
    text = extraction.read_text()

    # ports of the pasted subcircuit
    netlist = parse_netlist(text, str(extraction))
    if netlist.name != CELL:
        raise StudyError(f"{extraction} holds {netlist.name}, not {CELL}")
    expected = set(LAUNCH) | set(SUPPLIES)
    missing = sorted(expected - set(netlist.ports))
    if missing:
        raise StudyError(f"{extraction} lacks port {', '.join(missing)}")
    extra = sorted(set(netlist.ports) - expected)
    if extra:
        raise StudyError(f"{extraction} has unexpected port {', '.join(extra)}")

    conditions = from_header(read_header(str(kit.shipped_liberty(corner))), corner)
    label = f"checks/path/{corner.name}"
    deck = render(
        "chain.sp.j2", title=f"{CELL} launch to capture path", cell=CELL, corner=corner,
        slew=f"{slew:g}", wire=f"{wire:g}", wire_farads=f"{wire * PF:.6e}",
        model_hash=kit.model_hash(corner), section=section_lines(kit, corner, 0),
        netlist=text.rstrip("\n"),
        launch_nodes=_nodes(netlist.ports, {**LAUNCH, **SUPPLIES}),
        capture_nodes=_nodes(netlist.ports, {**CAPTURE, **SUPPLIES}),
        th=conditions.thresholds, **schedule(conditions, slew, wire))
    return Deck(label, deck, list(ARRIVALS))


def run_chain(deck, folder):
    """Run the chain deck on one ngspice thread; return the arrivals in ns."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, _ = ngspice(folder, deck)
    return {name: value / NS for name, value in parse(output, deck.names, deck.label).items()}


# whole check

def check(liberty, extraction, corner, limit_percent, slew=0.1, wire=0.01, period=10.0,
          kit=None, folder=None, stream=sys.stdout):
    """Time the pair with STA and ngspice and compare the arrivals at capture/D."""
    kit = kit or Kit()
    folder = Path(folder) if folder else RUNS / f"path-{corner.name}"

    # static timing
    print(f"path: sta on {liberty}, clock slew {slew:g} ns, wire {wire:g} pF", file=stream, flush=True)
    timed = run_sta(liberty, slew, wire, period)

    # transistor level
    print(f"path: ngspice chain in {folder}", file=stream, flush=True)
    deck = chain_deck(kit, corner, extraction, slew, wire)
    simulated = run_chain(deck, folder)

    # The chain's control section has no loop, so its tran lines are its transients.
    result = dataclasses.replace(compare(timed, simulated, limit_percent, timed["setup_slack"]),
                                 transients=len(TRAN.findall(deck.text)))
    for line in result.lines():
        print(line, file=stream, flush=True)
    return result

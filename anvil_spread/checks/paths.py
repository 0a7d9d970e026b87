"""Timed path checks"""

import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from .. import runner, stats
from ..arcs import settle
from ..frame import counted, section_lines
from ..conditions import from_header
from ..decks import render
from ..errors import RunError, StudyError
from ..kit import Kit
from ..netlist import parse as parse_netlist
from ..runner import Deck, ngspice, parse
from ..shipped import read_header
from ..stimulus import Waveform

ROOT = Path(__file__).resolve().parents[2]
STA_FOLDER = ROOT / "sta"
RUNS = ROOT / "build" / "checks" / "runs"

FLOP = "sky130_fd_sc_hd__dfrtp_1"
LATCH = "sky130_fd_sc_hd__dlxtn_1"
CLOCK_GATE = "sky130_fd_sc_hd__dlclkp_4"
SCAN_CLOCK_GATE = "sky130_fd_sc_hd__sdlclkp_2"
SCAN_FLOP = "sky130_fd_sc_hd__sdfxtp_2"
ENABLE_FLOP = "sky130_fd_sc_hd__edfxtp_1"
SUPPLIES = (("VGND", "vgnd"), ("VNB", "vnb"), ("VPB", "vpb"), ("VPWR", "vpwr"))
EDGES = ("rise", "fall")
ARRIVALS = tuple(f"arrival_{edge}" for edge in EDGES)
POCV_MODES = ("scalar", "normal")
NS = 1e-9
PF = 1e-12

# chain stimulus, ns
EDGE_RAMP = 0.02
RESET_RELEASE = 0.2
DATA_RISE = 0.5
FIRST_CLOCK = 1.5
D_PIN_ALLOWANCE = 0.005  # pF added to the wire when sizing the settling time of a stage
STEP = 0.001
MAX_STEP = 0.005


@dataclass(frozen=True)
class Stage:
    """One cell of a chain: its instance name, cell and the net on each of its ports."""

    instance: str
    cell: str
    nets: tuple  # ((port, net), ...)


@dataclass(frozen=True)
class Chain:
    """A timed path: the STA netlist and script, and the ngspice deck template of the same cells."""

    name: str
    summary: str
    template: str
    stages: tuple
    depth: int  # cells the timed edge passes through
    preset: bool = False  # clock a 0 into the flops first, because they have no reset

    @property
    def script(self):
        return STA_FOLDER / f"path_{self.name}.tcl"

    @property
    def netlist(self):
        return STA_FOLDER / f"path_{self.name}.v"

    @property
    def cells(self):
        return tuple(dict.fromkeys(stage.cell for stage in self.stages))


CHAINS = {
    "latch": Chain(
        name="latch", template="chain_latch.sp.j2",
        summary="dfrtp_1 CLK to Q, dlxtn_1 D to Q with GATE_N low, into dfrtp_1 D",
        stages=(
            Stage("launch", FLOP, (("CLK", "clk"), ("D", "d"), ("RESET_B", "rst_n"), ("Q", "launch_q"))),
            Stage("latch", LATCH, (("D", "launch_q"), ("GATE_N", "gate_n"), ("Q", "latch_q"))),
            Stage("capture", FLOP, (("CLK", "clk"), ("D", "latch_q"), ("RESET_B", "rst_n"), ("Q", "q"))),
        ),
        depth=2),
    "clock_gate": Chain(
        name="clock_gate", template="chain_clock_gate.sp.j2",
        summary="dlclkp_4 CLK to GCLK with GATE high, into dfrtp_1 CLK to Q",
        stages=(
            Stage("clock_gate", CLOCK_GATE, (("CLK", "clk"), ("GATE", "gate"), ("GCLK", "gclk"))),
            Stage("flop", FLOP, (("CLK", "gclk"), ("D", "d"), ("RESET_B", "rst_n"), ("Q", "q"))),
        ),
        depth=2),
    "scan": Chain(
        name="scan", template="chain_scan.sp.j2",
        summary="sdlclkp_2 CLK to GCLK with GATE high and SCE low, into sdfxtp_2 CLK to Q with SCE low, "
                "into edfxtp_1 D with DE high",
        stages=(
            Stage("clock_gate", SCAN_CLOCK_GATE, (("CLK", "clk"), ("GATE", "gate"), ("SCE", "sce"),
                                                  ("GCLK", "gclk"))),
            Stage("launch", SCAN_FLOP, (("CLK", "gclk"), ("D", "d"), ("SCD", "scd"), ("SCE", "sce"),
                                        ("Q", "launch_q"))),
            Stage("capture", ENABLE_FLOP, (("CLK", "clk"), ("D", "launch_q"), ("DE", "de"), ("Q", "q"))),
        ),
        depth=2, preset=True),
}


def chain(name):
    if name not in CHAINS:
        raise StudyError(f"unknown timed path {name!r}, not one of {', '.join(CHAINS)}")
    return CHAINS[name]


# results

@dataclass(frozen=True)
class EdgeResult:
    """One edge at the path's end: STA and ngspice arrivals in ns."""

    edge: str
    sta: float
    spice: float
    error_percent: float
    passed: bool


@dataclass(frozen=True)
class PathResult:
    name: str
    edges: tuple
    limit_percent: float
    transients: int = 0
    error: str = ""

    @property
    def worst(self):
        if not self.edges:
            return None
        return max(self.edges, key=lambda result: abs(result.error_percent))

    @property
    def passed(self):
        return not self.error and len(self.edges) == len(EDGES) and all(result.passed for result in self.edges)

    def lines(self):
        if self.error:
            return [f"path {self.name}: could not run: {self.error} (FAIL)"]
        found = [f"path {self.name}: arrival_{result.edge}: STA {result.sta:.4f} ns, ngspice {result.spice:.4f} ns, "
                 f"error {result.error_percent:+.2f}% ({'pass' if result.passed else 'FAIL'})"
                 for result in self.edges]
        found.append(f"path {self.name}: worst arrival_{self.worst.edge} {self.worst.error_percent:+.2f}% "
                      f"against {self.limit_percent:g}%, {'pass' if self.passed else 'FAIL'}")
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

def compare(sta, spice, limit_percent, name="latch"):
    """Hold each STA arrival to within limit_percent of the ngspice arrival (both in ns)."""
    limit_percent = _positive(limit_percent, "path limit in percent")
    edges = []
    for edge, arrival in zip(EDGES, ARRIVALS):
        if arrival not in sta:
            raise StudyError(f"path {name}: STA gave no {arrival}")
        if arrival not in spice:
            raise StudyError(f"path {name}: ngspice gave no {arrival}")
        timed = _positive(sta[arrival], f"path {name}: STA {arrival}")
        simulated = _positive(spice[arrival], f"path {name}: ngspice {arrival}")
        error = (timed - simulated) / simulated * 100.0
        edges.append(EdgeResult(edge, timed, simulated, error, abs(error) <= limit_percent))
    return PathResult(name, tuple(edges), limit_percent)


# static timing

_VARIANCE = re.compile(r"^\(clk \^\) r (\S+):(\S+) f (\S+):(\S+)$")
_MEAN_SIGMA = re.compile(r"^([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\[([-+]?[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)\]$")
_PRINTED = re.compile(r"^(\S+) = ")
_NOTICE = re.compile(r"^\s*(warning|error)\b", re.IGNORECASE)


def expect_lines(output, label, mode):
    """Fail on any line a path script does not print on purpose: the arrivals, and in normal mode
    the variance line."""
    wanted = set(ARRIVALS) | ({"arrival_variance"} if mode == "normal" else set())

    # OpenSTA 3 numbers its messages (`Warning 1130: ...`, `Error: 164 ...`), so match the word alone.
    for line in output.splitlines():
        notice = _NOTICE.match(line)
        if notice:
            kind = "an error" if notice.group(1).lower() == "error" else "a warning"
            raise RunError(f"{label}: sta printed {kind}: {line!r}")
        printed = _PRINTED.match(line)
        if not printed or printed.group(1) not in wanted:
            raise RunError(f"{label}: sta printed a line not understood in {mode} mode: {line!r}")


def parse_sta(output, label="sta path", mode="scalar"):
    """The arrivals printed by a path script, in ns; any other line fails."""
    expect_lines(output, label, mode)
    return parse(output, ARRIVALS, label)


def parse_variance(output, label="sta path"):
    """Mean and sigma of the late arrival of each edge, from the one report_arrival line, in ns;
    any line a normal-mode path script does not print fails."""
    expect_lines(output, label, "normal")
    lines = [line.strip()[len("arrival_variance = "):] for line in output.splitlines()
             if line.strip().startswith("arrival_variance = ")]
    if len(lines) != 1:
        raise RunError(f"{label}: {len(lines)} arrival_variance lines, not one")
    match = _VARIANCE.match(lines[0])
    if not match:
        raise RunError(f"{label}: arrival_variance line not understood: {lines[0]!r}")
    found = {}
    for edge, late in zip(EDGES, (match.group(2), match.group(4))):
        figures = _MEAN_SIGMA.match(late)
        if not figures:
            raise RunError(f"{label}: late {edge} arrival is not mean[sigma]: {late!r}")
        mean, sigma = float(figures.group(1)), float(figures.group(2))
        if not (math.isfinite(mean) and mean > 0 and math.isfinite(sigma) and sigma >= 0):
            raise RunError(f"{label}: late {edge} arrival {late!r} has no positive mean and sigma")
        found[edge] = (mean, sigma)
    return found


def sta_output(liberty, name, slew, wire, period=10.0, mode="scalar"):
    """Run one path script in OpenSTA and return everything it printed."""
    path = chain(name)
    if mode not in POCV_MODES:
        raise StudyError(f"pocv mode {mode!r} is not one of {', '.join(POCV_MODES)}")
    liberty = Path(liberty)
    if not liberty.is_file():
        raise StudyError(f"Liberty file missing: {liberty}")
    for file in (path.netlist, path.script):
        if not file.is_file():
            raise StudyError(f"path check file missing: {file}")
    executable = shutil.which("sta")
    if executable is None:
        raise RunError("sta not found on PATH")
    environment = {
        **os.environ,
        "STA_LIBERTY": str(liberty.resolve()),
        "STA_NETLIST": str(path.netlist),
        "STA_CLOCK_SLEW": repr(_positive(slew, "clock slew")),
        "STA_WIRE_LOAD": repr(_positive(wire, "wire capacitance", zero=True)),
        "STA_CLOCK_PERIOD": repr(_positive(period, "clock period")),
        "STA_POCV_MODE": mode,
    }
    result = subprocess.run([executable, "-no_init", "-no_splash", "-exit", str(path.script)],
                            capture_output=True, text=True, env=environment, stdin=subprocess.DEVNULL)
    output = result.stdout + result.stderr
    if result.returncode != 0:
        tail = "\n  ".join(output.strip().splitlines()[-5:])
        raise RunError(f"sta on path {name} exited with {result.returncode}:\n  {tail}")
    return output


def run_sta(liberty, name, slew, wire, period=10.0, mode="scalar"):
    """Time one path with OpenSTA; return arrival_rise and arrival_fall in ns, and in normal mode
    the late mean and sigma of each edge under variance."""
    output = sta_output(liberty, name, slew, wire, period, mode)
    label = f"sta path {name}"
    timed = parse_sta(output, label, mode)
    if mode == "normal":
        variance = parse_variance(output, label)

        # The report rounds to 1e-6 ns, so its mean must match the path's own arrival.
        for edge, arrival in zip(EDGES, ARRIVALS):
            if abs(variance[edge][0] - timed[arrival]) > 2e-6:
                raise RunError(f"{label}: report_arrival mean {variance[edge][0]} of the {edge} edge "
                               f"differs from the path arrival {timed[arrival]}")
        timed["variance"] = variance
    return timed


# ngspice chain

def schedule(conditions, slew, wire, depth, preset=False):
    """Reset the flops, then launch a 1 and a 0 on two clock edges; times in ns. With preset, a clock
    edge ahead of them stores a 0 in flops without a reset."""
    vdd = conditions.vdd
    ramp = conditions.ramp(slew)
    half = ramp + depth * settle(wire + D_PIN_ALLOWANCE) + 0.5

    # Start with reset asserted, so that the operating point clears every flop,
    # and release it well before the first clock edge.
    reset = Waveform(0, vdd).ramp(RESET_RELEASE * NS, EDGE_RAMP * NS, 1)
    clock = Waveform(0, vdd)
    data_rise = DATA_RISE
    first = FIRST_CLOCK

    # Clock in the starting 0 first when there is no reset, because the operating point can leave a
    # flop holding either level. D rises with the falling clock, half a period from either rising edge.
    if preset:
        clock.ramp(FIRST_CLOCK * NS, ramp * NS, 1)
        data_rise = FIRST_CLOCK + half
        clock.ramp(data_rise * NS, ramp * NS, 0)
        first = data_rise + half

    # launch a 1
    data = Waveform(0, vdd).ramp(data_rise * NS, EDGE_RAMP * NS, 1)
    clock.ramp(first * NS, ramp * NS, 1)

    # launch a 0 on the next edge
    low = first + half
    clock.ramp(low * NS, ramp * NS, 0)
    data.ramp(low * NS, EDGE_RAMP * NS, 0)
    second = low + half
    clock.ramp(second * NS, ramp * NS, 1)

    stop = second + half
    return dict(ramp=f"{ramp:.6g}", clock=clock.pwl(), data=data.pwl(), reset=reset.pwl(),
                first=f"{first * NS:.6e}", second=f"{second * NS:.6e}",
                step=f"{STEP * NS:.6e}", stop=f"{stop * NS:.6e}", max_step=f"{MAX_STEP * NS:.6e}")


def extraction_text(extracted, cell, ports):
    """The extraction of cell, checked to hold exactly the ports named, and its port order."""
    extraction = Path(extracted) / f"{cell}.spice"
    if not extraction.is_file():
        raise StudyError(f"extraction missing: {extraction}")
    text = extraction.read_text()
    netlist = parse_netlist(text, str(extraction))
    if netlist.name != cell:
        raise StudyError(f"{extraction} holds {netlist.name}, not {cell}")
    missing = sorted(set(ports) - set(netlist.ports))
    if missing:
        raise StudyError(f"{extraction} lacks port {', '.join(missing)}")
    extra = sorted(set(netlist.ports) - set(ports))
    if extra:
        raise StudyError(f"{extraction} has unexpected port {', '.join(extra)}")
    return text.rstrip("\n"), netlist.ports


def chain_deck(kit, corner, name, extracted, slew, wire, mc=0, seed=1, label=None):
    """The path's chain around the extractions, each pasted verbatim once; mc switches the kit's mismatch."""
    path = chain(name)
    slew = _positive(slew, "clock slew")
    wire = _positive(wire, "wire capacitance", zero=True)

    # extractions and the nodes of every instance
    texts = {}
    nodes = {}
    for stage in path.stages:
        nets = dict(stage.nets + SUPPLIES)
        if stage.cell not in texts:
            texts[stage.cell] = extraction_text(extracted, stage.cell, nets)
        nodes[stage.instance] = " ".join(nets[port] for port in texts[stage.cell][1])

    conditions = from_header(read_header(str(kit.shipped_liberty(corner))), corner)
    label = label or f"checks/path/{name}/{corner.name}"
    text = render(
        path.template, title=f"{name} timed path", corner=corner,
        cells={stage.instance: stage.cell for stage in path.stages},
        slew=f"{slew:g}", wire=f"{wire:g}", wire_farads=f"{wire * PF:.6e}",
        model_hash=kit.model_hash(corner), section=section_lines(kit, corner, mc), seed=seed,
        netlists=[texts[cell][0] for cell in path.cells], nodes=nodes,
        th=conditions.thresholds, **schedule(conditions, slew, wire, path.depth, path.preset))

    # Count the transients of the control section alone, so that the pasted extractions stay verbatim.
    parts = text.split("\n.control\n")
    if len(parts) != 2:
        raise StudyError(f"{label}: the deck holds {len(parts) - 1} control sections, not one")
    return Deck(label, f"{parts[0]}\n.control\n{counted(parts[1])}", list(ARRIVALS) + ["transients"])


def run_chain(deck, folder):
    """Run one chain deck on one ngspice thread; return the arrivals in ns and its transients."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    output, _ = ngspice(folder, deck)
    measured = parse(output, deck.names, deck.label)
    found = {name: measured[name] / NS for name in ARRIVALS}
    found["transients"] = runner.transients(measured, deck.label)
    return found


# whole check

def check_path(name, liberty, extracted, corner, limit_percent, slew, wire, period=10.0, kit=None,
               folder=None, stream=sys.stdout):
    """Time one path with STA and ngspice and compare the arrivals at its end."""
    kit = kit or Kit()
    folder = Path(folder) if folder else RUNS / f"path-{name}-{corner.name}"

    # static timing
    print(f"path {name}: sta on {liberty}, clock slew {slew:g} ns, wire {wire:g} pF", file=stream, flush=True)
    timed = run_sta(liberty, name, slew, wire, period)

    # transistor level
    print(f"path {name}: ngspice chain in {folder}", file=stream, flush=True)
    deck = chain_deck(kit, corner, name, extracted, slew, wire)
    simulated = run_chain(deck, folder)

    result = compare(timed, simulated, limit_percent, name)
    result = PathResult(name, result.edges, result.limit_percent, simulated["transients"])
    for line in result.lines():
        print(line, file=stream, flush=True)
    return result


def check(liberty, extracted, corner, limit_percent, slew, wire, period=10.0, kit=None, folder=None,
          stream=sys.stdout):
    """Check every path; a path that cannot run fails with its reason, and the others still run."""
    folder = Path(folder) if folder else RUNS
    results = []
    for name in CHAINS:
        try:
            results.append(check_path(name, liberty, extracted, corner, limit_percent, slew, wire, period, kit,
                                      folder / f"path-{name}-{corner.name}", stream))
        except (StudyError, OSError) as error:
            result = PathResult(name, (), float(limit_percent), error=str(error))
            print(result.lines()[0], file=stream, flush=True)
            results.append(result)
    return tuple(results)


# statistical path

@dataclass(frozen=True)
class StatisticalEdge:
    """One edge at capture/D: STA mean and late sigma, and the Monte Carlo figures, in ns."""

    edge: str
    sta_mean: float
    sta_sigma: float
    mc_mean: float
    mc_std: float
    mc_early: float
    mc_late: float


@dataclass(frozen=True)
class StatisticalPath:
    edges: tuple
    samples: int
    transients: int

    def lines(self):
        return [f"path latch statistics, arrival_{edge.edge}: STA mean {edge.sta_mean:.4f} ns sigma "
                f"{edge.sta_sigma * 1000:.2f} ps; kit Monte Carlo of {self.samples} mean {edge.mc_mean:.4f} ns, "
                f"std {edge.mc_std * 1000:.2f} ps, early {edge.mc_early * 1000:.2f} ps, "
                f"late {edge.mc_late * 1000:.2f} ps"
                for edge in self.edges]


def monte_carlo_decks(kit, corner, extracted, slew, wire, samples):
    """One chain deck of path latch a sample, the kit's mismatch on and seeded by the sample number."""
    if isinstance(samples, bool) or not isinstance(samples, int) or samples < stats.MINIMUM_SAMPLES:
        raise StudyError(f"samples = {samples!r} must be a whole number of at least {stats.MINIMUM_SAMPLES}")
    return [chain_deck(kit, corner, "latch", extracted, slew, wire, mc=1, seed=seed,
                       label=f"checks/path/latch/{corner.name}/kit_mc/{seed:03d}")
            for seed in range(1, samples + 1)]


def sample_arrivals(decks, measured):
    """Every sample's arrivals in ns by edge and the samples' transients; a sample missing,
    not a number or not positive fails."""
    values = {edge: [] for edge in EDGES}
    transients = 0
    for deck in decks:
        found = measured.get(deck.label) if isinstance(measured, dict) else None
        if not isinstance(found, dict):
            raise RunError(f"{deck.label}: no measurements")
        for name in deck.names:
            if name not in found:
                raise RunError(f"{deck.label}: measurement missing: {name}")
        for edge, arrival in zip(EDGES, ARRIVALS):
            try:
                value = _positive(found[arrival], f"{deck.label}: {arrival}")
            except StudyError as error:
                raise RunError(str(error)) from None
            values[edge].append(value / NS)
        count = found["transients"]
        if isinstance(count, bool) or not isinstance(count, (int, float)) or not math.isfinite(count):
            raise RunError(f"{deck.label}: transients = {count!r} is not a number")
        transients += runner.transients(found, deck.label)
    return values, transients


def statistical_latch_path(liberty, extracted, corner, slew, wire, build, samples=200, period=10.0, kit=None,
                           jobs=2, run=runner.run, tally=None, stream=sys.stdout):
    """OpenSTA's statistical arrival at capture/D against a kit Monte Carlo of the latch chain."""
    kit = kit or Kit()

    # statistical timing
    print(f"path latch statistics: sta in normal pocv mode on {liberty}", file=stream, flush=True)
    timed = run_sta(liberty, "latch", slew, wire, period, mode="normal")

    # kit Monte Carlo, one deck a seed
    decks = monte_carlo_decks(kit, corner, extracted, slew, wire, samples)
    measured = run(decks, build, jobs=jobs, tally=tally, part="path monte carlo", stream=stream)
    values, transients = sample_arrivals(decks, measured)

    # figures by edge
    edges = []
    for edge in EDGES:
        sample = np.asarray(values[edge])
        early, late = stats.early_late(sample)
        mean, sigma = timed["variance"][edge]
        edges.append(StatisticalEdge(edge, mean, sigma, float(np.mean(sample)), stats.plain_sigma(sample),
                                     float(early), float(late)))
    result = StatisticalPath(tuple(edges), len(decks), transients)
    for line in result.lines():
        print(line, file=stream, flush=True)
    return result

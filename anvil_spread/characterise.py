"""Characterisation decks and their results"""

import re
from dataclasses import dataclass, field

import numpy as np

from . import arcs, netlist as netlists, shipped
from .arcs import SUPPLIES, Context, Point
from .conditions import from_header
from .decks import render
from .errors import StudyError
from .kit import Kit
from .model import Table
from .runner import Cache, Deck, run

GRID_TABLE = {"edge": "cell_rise", "clear": "cell_fall", "constraint": "rise_constraint"}


def extraction_path(study, cell):
    return study.build / "extracted" / f"{cell.name}.spice"


def section_lines(kit, corner, mc):
    """The corner's model section with the kit's mismatch switch set."""
    lines = []
    found = 0
    for line in kit.section(corner):
        if line.lower().startswith(".param"):
            line, count = re.subn(r"\bMC_MM_SWITCH\s*=\s*[^\s]+", f"MC_MM_SWITCH={mc}", line,
                                  flags=re.IGNORECASE)
            found += count
        lines.append(line)
    if found != 1:
        raise StudyError(f"section {corner.section} sets MC_MM_SWITCH {found} times, not once")
    return lines


def frame(kit, corner, cell, netlist_text, label, seed, mc, blocks, title=None, options=""):
    """One whole deck around the cell: models, supplies, sources, loads and control blocks."""
    ports = netlists.parse(netlist_text, label).ports
    for pin in list(cell.pins) + list(SUPPLIES):
        if pin not in ports:
            raise StudyError(f"{label}: extraction of {cell.name} lacks port {pin}")
    return render(
        "deck.sp.j2", title=title or f"{cell.name} {label}", cell=cell.name, label=label,
        corner=corner, model_hash=kit.model_hash(corner), section=section_lines(kit, corner, mc),
        seed=seed, netlist=netlist_text.rstrip("\n"), dut_nodes=" ".join(port.lower() for port in ports),
        inputs=[pin.lower() for pin in cell.inputs], outputs=[pin.lower() for pin in cell.outputs],
        blocks=[block.text for block in blocks], options=options)


def with_midpoints(axis):
    points = list(axis)
    points += [(low + high) / 2 for low, high in zip(axis, axis[1:])]
    return tuple(sorted(points))


def arc_tag(arc):
    return f"{arc.pin}-{arc.related_pin}-{arc.timing_type}"


@dataclass
class CellPlan:
    """Every deck of one cell at one corner, and how to read their results back."""

    cell: object
    corner: object
    netlist: object
    context: Context
    grids: dict                                   # arc key -> shipped Grid
    axes: dict                                    # arc key -> (index_1, index_2) of the nominal table
    nominal: dict = field(default_factory=dict)   # arc key -> [(deck, points)]
    capacitance: Deck = None
    leakage: Deck = None
    samples: dict = field(default_factory=dict)   # method -> [(deck, {arc key: points})]
    fit: dict = field(default_factory=dict)       # arc key -> (fit index_1, fit index_2, held-out points)

    @property
    def nominal_decks(self):
        return [deck for entries in self.nominal.values() for deck, _ in entries] + [self.capacitance, self.leakage]

    @property
    def sample_decks(self):
        return [deck for entries in self.samples.values() for deck, _ in entries]

    @property
    def decks(self):
        return self.nominal_decks + self.sample_decks


def context_for(study, kit, corner, grids):
    header = shipped.read_header(str(kit.shipped_liberty(corner)))
    conditions = from_header(header, corner)
    delay = [grid for grid in grids.values() if grid.index_2 and grid.template.startswith("del")]
    if not delay:
        raise StudyError("no delay grid to take the fast slew and constraint load from")
    return Context(conditions=conditions, fast_slew=min(delay[0].index_1),
                   bisection=study.bisection, constraint_load=min(delay[0].index_2))


def plan_cell(study, kit, corner, cell):
    netlist = netlists.read(extraction_path(study, cell))
    if netlist.name != cell.name:
        raise StudyError(f"extraction names {netlist.name}, not {cell.name}")
    netlist_text = netlist.text()
    library = str(kit.shipped_liberty(corner))
    grids = {arc.key: shipped.grid(library, cell.name, arc.pin, arc.related_pin, arc.timing_type,
                                   GRID_TABLE[arc.kind]) for arc in cell.arcs}
    context = context_for(study, kit, corner, grids)
    result = CellPlan(cell, corner, netlist, context, grids, {})
    prefix = f"{cell.short}/{corner.name}"

    # nominal tables, one deck a row of the grid
    for arc in cell.arcs:
        grid = grids[arc.key]
        index_1, index_2 = grid.index_1, grid.index_2
        if arc.kind in ("edge", "clear") and study.profile.midpoints:
            index_1, index_2 = with_midpoints(index_1), with_midpoints(index_2)
        result.axes[arc.key] = (index_1, index_2)
        module = arcs.kind(arc.kind)
        entries = []
        for i, x in enumerate(index_1):
            points = [Point(f"r{i}c{j}", x, y) for j, y in enumerate(index_2)]
            groups = [[point] for point in points] if arc.kind == "constraint" else [points]
            for group in groups:
                block = module.block(arc, group, context)
                suffix = group[0].name if arc.kind == "constraint" else f"r{i}"
                label = f"{prefix}/nominal/{arc_tag(arc)}/{suffix}"
                text = frame(kit, corner, cell, netlist_text, label, 1, 0, [block])
                entries.append((Deck(label, text, block.names), group))
        result.nominal[arc.key] = entries

    # pin capacitance
    block = arcs.kind("capacitance").block(cell, context)
    label = f"{prefix}/nominal/capacitance"
    result.capacitance = Deck(label, frame(kit, corner, cell, netlist_text, label, 1, 0, [block]), block.names)

    # Measure leakage with gmin at 1e-15 S, because the default gmin adds tens of pW through every node.
    block = arcs.kind("leakage").block(cell, context)
    label = f"{prefix}/nominal/leakage"
    result.leakage = Deck(label, frame(kit, corner, cell, netlist_text, label, 1, 0, [block], options="gmin=1e-15"),
                          block.names)

    # kit Monte Carlo, one deck a sample with fit and held-out points
    sigma_arcs = [arc for arc in cell.arcs if study.profile.carries_sigma(arc) and arc.kind == "edge"]
    if "kit_mc" in study.profile.methods and sigma_arcs:
        entries = []
        for sample in range(study.profile.samples + 1):
            blocks = []
            points_by_arc = {}
            if sample:
                blocks.append(arcs.kind("delvto").block(netlist))
            for arc in sigma_arcs:
                points = sample_points(study, grids[arc.key])
                points_by_arc[arc.key] = points
                blocks.append(arcs.kind(arc.kind).block(arc, points, context))
            label = f"{prefix}/kit_mc/{sample:03d}"
            text = frame(kit, corner, cell, netlist_text, label, max(sample, 1), 1 if sample else 0, blocks)
            entries.append((Deck(label, text, [name for block in blocks for name in block.names]),
                            points_by_arc))
        result.samples["kit_mc"] = entries
        for arc in sigma_arcs:
            fit_1, fit_2 = fit_axes(study.profile, grids[arc.key])
            result.fit[arc.key] = (fit_1, fit_2, tuple(study.profile.held_out))
    return result


def fit_axes(profile, grid):
    """Fit slews and loads: the profile's grid indices and the midpoints it adds between them."""
    axes = []
    for index, midpoints in ((grid.index_1, profile.fit_midpoints_1), (grid.index_2, profile.fit_midpoints_2)):
        values = [index[i] for i in profile.fit] + [(index[low] + index[high]) / 2 for low, high in midpoints]
        axes.append(tuple(sorted(values)))
    return axes[0], axes[1]


def sample_points(study, grid):
    """Fit points named by their place on the fit axes, held-out points by their grid indices."""
    fit_1, fit_2 = fit_axes(study.profile, grid)
    fit = [Point(f"f{a}_{b}", x, y) for a, x in enumerate(fit_1) for b, y in enumerate(fit_2)]
    held = [Point(f"g{i}_{j}", grid.index_1[i], grid.index_2[j]) for i, j in study.profile.held_out]
    return fit + held


def plan(study, kit=None):
    kit = kit or Kit(study.kit)
    plans = []
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        for short, cell in study.cells.items():
            plans.append(plan_cell(study, kit, corner, cell))
    return plans


def cached(study, decks):
    """Measurements of every deck from the cache; a deck not yet run is an error."""
    cache = Cache(study.build / "cache")
    found = {}
    missing = []
    for deck in decks:
        entry = cache.get(deck)
        if entry is None:
            missing.append(deck.label)
        else:
            found[deck.label] = entry["measurements"]
    if missing:
        raise StudyError(f"{len(missing)} decks are not characterised yet (first: {missing[0]}); "
                         f"run `anvil-spread characterise`")
    return found


@dataclass
class CellResults:
    plan: CellPlan
    nominal: dict        # arc key -> {table: Table}
    capacitance: dict    # pin -> {rise_capacitance, fall_capacitance} in pF
    leakage: dict        # when -> leakage power in nW
    samples: dict        # method -> arc key -> table -> array (samples + 1, points); row 0 is nominal
    points: dict         # arc key -> [Point] of the sample decks
    delvto: dict         # method -> array (samples, instances) in V


def gather(cell_plan, measurements):
    results = CellResults(cell_plan, {}, {}, {}, {}, {}, {})
    for arc in cell_plan.cell.arcs:
        module = arcs.kind(arc.kind)
        index_1, index_2 = cell_plan.axes[arc.key]
        values = {}
        for deck, points in cell_plan.nominal[arc.key]:
            for table, by_point in module.collect(arc, points, measurements[deck.label]).items():
                values.setdefault(table, {}).update(by_point)
        results.nominal[arc.key] = {
            table: Table(index_1, index_2, tuple(tuple(by_point[f"r{i}c{j}"] for j in range(len(index_2)))
                                                 for i in range(len(index_1))))
            for table, by_point in values.items()}
    results.capacitance = arcs.kind("capacitance").collect(
        cell_plan.cell, measurements[cell_plan.capacitance.label])
    results.leakage = arcs.kind("leakage").collect(cell_plan.cell, measurements[cell_plan.leakage.label])
    for method, entries in cell_plan.samples.items():
        by_arc = {}
        shifts = []
        for sample, (deck, points_by_arc) in enumerate(entries):
            for key, points in points_by_arc.items():
                arc = next(arc for arc in cell_plan.cell.arcs if arc.key == key)
                results.points[key] = points
                for table, by_point in arcs.kind(arc.kind).collect(arc, points, measurements[deck.label]).items():
                    by_arc.setdefault(key, {}).setdefault(table, []).append(
                        [by_point[point.name] for point in points])
            if sample:
                shifts.append(list(arcs.kind("delvto").collect(cell_plan.netlist,
                                                               measurements[deck.label]).values()))
        results.samples[method] = {key: {table: np.array(rows) for table, rows in tables.items()}
                                   for key, tables in by_arc.items()}
        results.delvto[method] = np.array(shifts)
    return results


def characterise(study, jobs=None, tally=None):
    kit = Kit(study.kit)
    plans = plan(study, kit)
    run([deck for cell_plan in plans for deck in cell_plan.nominal_decks], study.build, jobs=jobs, tally=tally,
        part="nominal tables")
    run([deck for cell_plan in plans for deck in cell_plan.sample_decks], study.build, jobs=jobs, tally=tally,
        part="kit_mc samples")
    return plans

"""Characterisation decks and their results"""

import math
from dataclasses import dataclass, field

import numpy as np

from . import arcs, devices, methods, netlist as netlists, shipped
from .arcs import Context, Point, search
from .arcs.edge import TABLES as DELAY_TABLES
from .arcs.search import Start
from .conditions import from_header
from .config import KIT_DELAYS, METHOD_DELAYS
from .errors import StudyError
from .frame import make_deck
from .kit import MISMATCH_PARAMETER, Kit, mismatch
from .methods import sensitivity
from .model import Table
from .runner import Deck, cached, run

GRID_TABLE = {"edge": "cell_rise", "combinational": "cell_rise", "clear": "cell_fall"}
SEARCHES = ("constraint", "pulse")   # kinds searched inside the deck, one deck a table


def grid_table(arc):
    """The shipped table whose index grid the arc takes."""
    return arc.tables[0].name if arc.kind in SEARCHES else GRID_TABLE[arc.kind]


def extraction_path(study, cell):
    return study.build / "extracted" / f"{cell.name}.spice"


def with_midpoints(axis):
    points = list(axis)
    points += [(low + high) / 2 for low, high in zip(axis, axis[1:])]
    return tuple(sorted(points))


def with_slews(axis, slews):
    """A search table's axis with the profile's slews added, each inside the axis and not already on it."""
    points = list(axis)
    for slew in slews:
        if not axis[0] < slew < axis[-1]:
            raise StudyError(f"constraint slew {slew} ns is not inside the grid {list(axis)}")
        if not any(math.isclose(slew, point, rel_tol=1e-9, abs_tol=0.0) for point in points):
            points.append(slew)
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
    surface: dict = field(default_factory=dict)   # constraint arc key -> grid indices of its eight edge fit points
    sample_tables: dict = field(default_factory=dict)  # arc key -> constraint tables the samples search
    sample_prefix: dict = field(default_factory=dict)  # arc key -> prefix of its point names in a sample deck
    shifts: dict = field(default_factory=dict)    # generated method -> array (samples, transistors, 2)
    kit_sigma: Deck = None                        # the kit's threshold sigma at the cell's geometries
    pairing: dict = field(default_factory=dict)   # sensitivity -> (z_vt, z_mu (samples, transistors), correlations)

    @property
    def nominal_decks(self):
        return [deck for entries in self.nominal.values() for deck, *_ in entries] + [self.capacitance, self.leakage]

    @property
    def sample_decks(self):
        return [deck for entries in self.samples.values() for deck, _ in entries] + \
            ([self.kit_sigma] if self.kit_sigma else [])

    @property
    def kit_decks(self):
        return [deck for deck, _ in self.samples.get("kit_mc", [])]

    def method_decks(self, method):
        return [deck for deck, _ in self.samples.get(method, [])]

    @property
    def decks(self):
        return self.nominal_decks + self.sample_decks

    def arc(self, key):
        return next(arc for arc in self.cell.arcs if arc.key == key)


def context_for(study, kit, corner, grids):
    header = shipped.read_header(str(kit.shipped_liberty(corner)))
    conditions = from_header(header, corner)
    delay = [grid for grid in grids.values() if grid.index_2 and grid.template.startswith("del")]
    if not delay:
        raise StudyError("no delay grid to take the fast slew and constraint load from")
    return Context(conditions=conditions, fast_slew=min(delay[0].index_1), search=study.search,
                   criteria=study.criteria, constraint_load=min(delay[0].index_2))


def plan_cell(study, kit, corner, cell):
    """The nominal decks of one cell; the sample decks follow from their results."""
    netlist = netlists.read(extraction_path(study, cell))
    if netlist.name != cell.name:
        raise StudyError(f"extraction names {netlist.name}, not {cell.name}")
    netlist_text = netlist.text()
    library = str(kit.shipped_liberty(corner))
    grids = {arc.key: shipped.grid(library, cell.name, arc.pin, arc.related_pin, arc.timing_type, grid_table(arc))
             for arc in cell.arcs}
    context = context_for(study, kit, corner, grids)
    result = CellPlan(cell, corner, netlist, context, grids, {})
    prefix = f"{cell.short}/{corner.name}"

    # nominal tables
    for arc in cell.arcs:
        grid = grids[arc.key]
        index_1, index_2 = grid.index_1, grid.index_2
        if arc.kind in GRID_TABLE and study.profile.midpoints:
            index_1, index_2 = with_midpoints(index_1), with_midpoints(index_2)
        if arc.kind in SEARCHES:
            profile = study.profile
            index_1 = with_slews(index_1, profile.constraint_slews_1)
            index_2 = with_slews(index_2, profile.constraint_slews_2) if index_2 else index_2
        result.axes[arc.key] = (index_1, index_2)
        module = arcs.kind(arc.kind)
        entries = []
        if arc.kind in SEARCHES:
            points = [Point(f"r{i}c{j}", index_1[i], index_2[j] if index_2 else 0.0)
                      for i, j in search_order(study.profile, len(index_1), len(index_2))]
            for table in arc.tables:
                block = module.block(arc, points, context, tables=(table.name,))
                label = f"{prefix}/nominal/{arc_tag(arc)}/{table.name}"
                entries.append((make_deck(kit, corner, cell, netlist_text, label, 1, 0, [block]), points,
                                (table.name,)))
        else:
            for i, x in enumerate(index_1):
                points = [Point(f"r{i}c{j}", x, y) for j, y in enumerate(index_2 or (0.0,))]
                block = module.block(arc, points, context)
                label = f"{prefix}/nominal/{arc_tag(arc)}/r{i}"
                entries.append((make_deck(kit, corner, cell, netlist_text, label, 1, 0, [block]), points, None))
        result.nominal[arc.key] = entries

    # pin capacitance
    block = arcs.kind("capacitance").block(cell, context)
    result.capacitance = make_deck(kit, corner, cell, netlist_text, f"{prefix}/nominal/capacitance", 1, 0, [block])

    # Measure leakage with gmin at 1e-15 S, because the default gmin adds tens of pW through every node.
    block = arcs.kind("leakage").block(cell, context)
    result.leakage = make_deck(kit, corner, cell, netlist_text, f"{prefix}/nominal/leakage", 1, 0, [block],
                               options="gmin=1e-15")
    return result


def search_order(profile, count_1, count_2):
    """Grid indices of a search table in the order its searches run, each a grid neighbour of the one before:
    a 1-D table along its axis, a 3 by 3 table the profile's fit points around the edge and then the centre,
    any other grid row by row, turning at each end."""
    if not count_2:
        return [(i, 0) for i in range(count_1)]
    order = list(profile.constraint_fit) + list(profile.constraint_held_out)
    if sorted(order) == [(i, j) for i in range(count_1) for j in range(count_2)]:
        return order
    return [(i, j if i % 2 == 0 else count_2 - 1 - j) for i in range(count_1) for j in range(count_2)]


def constraint_points(profile, grid):
    """Fit points in the profile's search order, then the held-out points, named by their grid indices."""
    fit = [Point(f"f{i}_{j}", grid.index_1[i], grid.index_2[j]) for i, j in profile.constraint_fit]
    held = [Point(f"g{i}_{j}", grid.index_1[i], grid.index_2[j]) for i, j in profile.constraint_held_out]
    return fit + held


def nominal_starts(cell_plan, arc, points, tables, nominal):
    """Each sample search starts from the nominal table's value and slope at its grid point."""
    grid = cell_plan.grids[arc.key]
    by_position = {}
    for deck, group, deck_tables in cell_plan.nominal[arc.key]:
        if deck.label not in nominal:
            raise StudyError(f"{deck.label} is not characterised yet; the sample searches start from it")
        chosen = [table for table in tables if table in deck_tables]
        found = arcs.kind(arc.kind).details(arc, group, nominal[deck.label], chosen)
        for point in group:
            by_position.setdefault((point.x, point.y), {}).update(
                {(table, state): found[search.search_name(point, arc.table(table), state)]
                 for table in chosen for state in search.states(arc)})
    starts = {}
    for point in points:
        entry = by_position.get((point.x, point.y))
        if entry is None:
            raise StudyError(f"{arc.key}: sample point {point} is not on the grid {grid.index_1} by {grid.index_2}")
        for table in tables:
            for state in search.states(arc):
                if (table, state) not in entry:
                    raise StudyError(f"{arc.key}: no nominal {table} at {point}")
                start = entry[(table, state)]
                starts[search.search_name(point, arc.table(table), state)] = Start(start["value"], start["slope"])
    return starts


def sample_prefixes(delay_arcs, constraint_arcs, sample_tables):
    """Point name prefixes for the arcs of one sample deck whose tables share their names with
    another arc's (two delay arcs, or setup and hold), so that every measurement name is unique."""
    table_names = {arc.key: set(DELAY_TABLES) for arc in delay_arcs}
    table_names.update({arc.key: set(sample_tables[arc.key]) for arc in constraint_arcs})
    prefixes = {}
    for arc in delay_arcs + constraint_arcs:
        if any(table_names[arc.key] & names for key, names in table_names.items() if key != arc.key):
            prefixes[arc.key] = f"{arc.pin}_{arc.related_pin}_" + (f"{arc.check}_" if arc.kind == "constraint" else "")
    return prefixes


def add_samples(study, kit, cell_plan, nominal):
    """Kit Monte Carlo decks, one a sample with every fit and held-out point of every sigma arc."""
    cell, corner, context = cell_plan.cell, cell_plan.corner, cell_plan.context
    profile = study.profile
    if "kit_mc" not in profile.methods:
        return cell_plan
    delay_arcs = [arc for arc in cell.arcs if arc.kind in KIT_DELAYS and profile.carries_sigma(arc)]
    constraint_arcs = [arc for arc in cell.arcs if arc.kind == "constraint" and profile.sigma_tables(arc)]
    if not delay_arcs and not constraint_arcs:
        return cell_plan

    netlist_text = cell_plan.netlist.text()
    points_by_arc = {arc.key: sample_points(study, cell_plan.grids[arc.key]) for arc in delay_arcs}
    for arc in delay_arcs:
        fit_1, fit_2 = fit_axes(profile, cell_plan.grids[arc.key])
        cell_plan.fit[arc.key] = (fit_1, fit_2, tuple(profile.held_out))
    for arc in constraint_arcs:
        grid = cell_plan.grids[arc.key]
        points_by_arc[arc.key] = constraint_points(profile, grid)
        cell_plan.sample_tables[arc.key] = profile.sigma_tables(arc)
        cell_plan.fit[arc.key] = (tuple(grid.index_1), tuple(grid.index_2), tuple(profile.constraint_held_out))
        cell_plan.surface[arc.key] = tuple(profile.constraint_fit)

    # name every measurement of the deck once
    cell_plan.sample_prefix = sample_prefixes(delay_arcs, constraint_arcs, cell_plan.sample_tables)
    for key, prefix in cell_plan.sample_prefix.items():
        points_by_arc[key] = [Point(prefix + point.name, point.x, point.y) for point in points_by_arc[key]]

    # Start each sample search from the nominal value and slope at its grid point.
    starts = {arc.key: nominal_starts(cell_plan, arc, points_by_arc[arc.key], cell_plan.sample_tables[arc.key],
                                      nominal)
              for arc in constraint_arcs}

    # Print every transistor's threshold draw, sample 0 (mismatch off) giving the nominal values.
    mismatches = {device: mismatch(kit, corner, device) for device in MISMATCH_PARAMETER}
    threshold = arcs.kind("threshold")
    draws = threshold.block(cell_plan.netlist, threshold.cards(cell_plan.netlist, mismatches))

    entries = []
    prefix = f"{cell.short}/{corner.name}"
    for sample in range(profile.samples + 1):
        blocks = [draws]
        for arc in delay_arcs:
            blocks.append(arcs.kind(arc.kind).block(arc, points_by_arc[arc.key], context))
        for arc in constraint_arcs:
            blocks.append(arcs.kind(arc.kind).block(arc, points_by_arc[arc.key], context, starts=starts[arc.key],
                                                    tables=cell_plan.sample_tables[arc.key]))
        label = f"{prefix}/kit_mc/{sample:03d}"
        deck = make_deck(kit, corner, cell, netlist_text, label, max(sample, 1), 1 if sample else 0, blocks)
        entries.append((deck, {arc.key: points_by_arc[arc.key] for arc in delay_arcs + constraint_arcs}))
    cell_plan.samples["kit_mc"] = entries
    return cell_plan


def method_arcs(study, cell):
    """The delay arcs of a cell that the generated methods run on."""
    wanted = study.profile.method_arcs
    chosen = [arc for arc in cell.arcs if arc.kind in METHOD_DELAYS and ("*" in wanted or arc.key in wanted)]
    return [arc for arc in chosen if study.profile.carries_sigma(arc)]


def method_points(study, grid, points):
    """The kit sample points the generated methods share, by the profile's grid indices (all when none)."""
    if not study.profile.method_points:
        return list(points)
    chosen = []
    for i, j in study.profile.method_points:
        x, y = grid.index_1[i], grid.index_2[j]
        found = [point for point in points if math.isclose(point.x, x) and math.isclose(point.y, y)]
        if len(found) != 1:
            raise StudyError(f"method point ({i}, {j}) is not one of the kit's sample points")
        chosen.append(found[0])
    return chosen


def geometries(netlist):
    """Every (device, W, L) of the transistors whose threshold the kit varies, once each."""
    return sorted({(instance.device, instance.parameter("w"), instance.parameter("l"))
                   for instance in arcs.kind("threshold").instances(netlist)})


def kit_normals(cell_plan, thresholds, sigma_measurements, count):
    """Each transistor's standard normal in kit samples 1 to count: its threshold draw less the nominal
    (sample 0), over the kit's own sigma at its geometry."""

    chosen = arcs.kind("threshold").instances(cell_plan.netlist)
    sigmas = devices.kit_sigmas(geometries(cell_plan.netlist), sigma_measurements)
    keys = [(instance.device, instance.parameter("w"), instance.parameter("l")) for instance in chosen]
    devices.check_nominal([f"{cell_plan.cell.name} {instance.name}" for instance in chosen],
                          [sigmas[key][0] for key in keys], thresholds[0], "sample 0")
    sigma = [sigmas[key][1] for key in keys]
    if thresholds.shape[0] <= count:
        raise StudyError(f"{cell_plan.cell.name}: {thresholds.shape[0] - 1} kit samples, the methods need {count}")
    return methods.normals(thresholds[1:count + 1], thresholds[0], np.array(sigma),
                           [instance.device for instance in chosen])


def add_kit_sigma(kit, cell_plan):
    """The deck that evaluates the kit's threshold sigma at every geometry of the cell."""

    mismatches = {device: mismatch(kit, cell_plan.corner, device) for device in MISMATCH_PARAMETER}
    cell_plan.kit_sigma = devices.kit_sigma_deck(kit, cell_plan.corner, mismatches, geometries(cell_plan.netlist),
                                                 f"{cell_plan.cell.short}/{cell_plan.corner.name}/kit_sigma")
    return cell_plan


def add_method_samples(study, kit, cell_plan, measurements):
    """Decks of each generated method, sample k paired with kit sample k through its threshold normals."""

    cell, corner, context = cell_plan.cell, cell_plan.corner, cell_plan.context
    chosen_arcs = method_arcs(study, cell)
    if not study.generated or not chosen_arcs:
        return cell_plan
    devices.check_geometries(devices.setup(study.devices), [cell_plan.netlist])
    kit_entries = cell_plan.samples.get("kit_mc")
    if not kit_entries:
        raise StudyError(f"{cell.name}: the generated methods pair with kit_mc samples, which this run has none of")
    thresholds = np.array([list(arcs.kind("threshold").collect(cell_plan.netlist, measurements[deck.label]).values())
                           for deck, _ in kit_entries])
    count = study.profile.method_samples
    normals = kit_normals(cell_plan, thresholds, measurements[cell_plan.kit_sigma.label], count)
    chosen = arcs.kind("threshold").instances(cell_plan.netlist)
    transistors = [(instance.device, instance.parameter("w"), instance.parameter("l")) for instance in chosen]

    # the kit sample points each method shares, under the names of the kit's deck
    points_by_arc = {}
    for arc in chosen_arcs:
        prefix = cell_plan.sample_prefix.get(arc.key, "")
        kit_points = list(kit_entries[0][1][arc.key])
        plain = [Point(point.name[len(prefix):], point.x, point.y) for point in kit_points]
        picked = {point.name for point in method_points(study, cell_plan.grids[arc.key], plain)}
        points_by_arc[arc.key] = [point for point, bare in zip(kit_points, plain) if bare.name in picked]

    netlist_text = cell_plan.netlist.text()
    prefix = f"{cell.short}/{corner.name}"
    for method in study.generated:
        model = methods.read_model(study.area("models") / corner.name / f"{method}.json", method)
        if method == "sensitivity":
            add_perturbations(study, kit, cell_plan, model, transistors, normals, chosen_arcs, points_by_arc,
                              netlist_text)
            continue
        entries = []
        drawn = []
        for sample in range(1, count + 1):
            mobility = methods.mobility_normals(study.seed, method, cell.short, sample, len(chosen))
            shifts = methods.shifts(method, model, transistors, normals[sample - 1], mobility)
            drawn.append(shifts)
            blocks = [arcs.kind("shift").block(cell_plan.netlist, method, shifts)]
            blocks += [arcs.kind(arc.kind).block(arc, points_by_arc[arc.key], context) for arc in chosen_arcs]
            deck = make_deck(kit, corner, cell, netlist_text, f"{prefix}/{method}/{sample:03d}", 1, 0, blocks)
            entries.append((deck, {arc.key: points_by_arc[arc.key] for arc in chosen_arcs}))
        cell_plan.samples[method] = entries
        cell_plan.shifts[method] = np.array(drawn)
    return cell_plan


def add_perturbations(study, kit, cell_plan, model, transistors, normals, chosen_arcs, points_by_arc, netlist_text):
    """Sensitivity decks: the nominal, then each transistor's delvto and mulu0 moved by plus and minus one sigma,
    every deck at all the method's points; and the normals that pair its linear model with the kit samples."""

    cell, corner, context = cell_plan.cell, cell_plan.corner, cell_plan.context
    entries = [model[device][methods.geometry_key(w, l)] for device, w, l in transistors]
    count = len(transistors)
    moves = [("nominal", np.zeros((count, 2)))] + sensitivity.perturbations(entries)
    decks = []
    for label, shifts in moves:
        blocks = [arcs.kind("shift").block(cell_plan.netlist, "sensitivity", shifts)]
        blocks += [arcs.kind(arc.kind).block(arc, points_by_arc[arc.key], context) for arc in chosen_arcs]
        deck = make_deck(kit, corner, cell, netlist_text, f"{cell.short}/{corner.name}/sensitivity/{label}", 1, 0,
                         blocks)
        decks.append((deck, {arc.key: points_by_arc[arc.key] for arc in chosen_arcs}))
    cell_plan.samples["sensitivity"] = decks
    cell_plan.shifts["sensitivity"] = np.array([shifts for _, shifts in moves])

    # pair sample k with kit sample k, the mobility normal from the method's own seed
    mobility = np.array([methods.mobility_normals(study.seed, "sensitivity", cell.short, sample, count)
                         for sample in range(1, normals.shape[0] + 1)])
    cell_plan.pairing["sensitivity"] = (np.asarray(normals), mobility,
                                        np.array([entry["correlation"] for entry in entries]))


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
    """Nominal decks of every cell and corner of the profile."""
    kit = kit or Kit(study.kit)
    plans = []
    for corner_name in study.profile.corners:
        corner = study.corners[corner_name]
        for short, cell in study.cells.items():
            plans.append(plan_cell(study, kit, corner, cell))
    return plans


@dataclass
class CellResults:
    plan: CellPlan
    nominal: dict        # arc key -> {table: Table}
    capacitance: dict    # pin -> {rise_capacitance, fall_capacitance} in pF
    leakage: dict        # when -> leakage power in nW
    samples: dict        # method -> arc key -> table -> array (samples + 1, points); row 0 is nominal
    points: dict         # arc key -> [Point] of the sample decks
    thresholds: dict     # method -> array (samples + 1, instances) of printed delvto or vth0 in V; row 0 is nominal
    # (arc key, table, run) -> searches, transients with the reference runs, and most trials of one search
    searches: dict = field(default_factory=dict)
    method_points: dict = field(default_factory=dict)  # generated method -> arc key -> [Point]
    # arc key -> table -> half differences (transistors, 2, points), correlations and nominal of the sensitivity decks
    sensitivity: dict = field(default_factory=dict)


def collect(arc, points, measurements, tables=None):
    """An arc's values by table and point name, a search kind's restricted to the tables named."""
    module = arcs.kind(arc.kind)
    if arc.kind in SEARCHES:
        return module.collect(arc, points, measurements, tables)
    return module.collect(arc, points, measurements)


def count_searches(results, arc, points, measurements, tables, run):
    """Add one deck's searches of each table to the counts: trials as ngspice printed them, and the reference
    runs the deck's chains share."""
    module = arcs.kind(arc.kind)
    for table in tables:
        trials = [entry["trials"] for entry in module.details(arc, points, measurements, (table,)).values()]
        entry = results.searches.setdefault((arc.key, table, run), {"searches": 0, "transients": 0, "most": 0})
        entry["searches"] += len(trials)
        entry["transients"] += sum(trials) + search.reference_count(module, arc, points, (table,))
        entry["most"] = max(entry["most"], max(trials))


def gather(cell_plan, measurements, tolerance):
    """Every result of one cell's decks; tolerance is the read-back tolerance of the generated methods' shifts."""
    results = CellResults(cell_plan, {}, {}, {}, {}, {}, {})
    for arc in cell_plan.cell.arcs:
        index_1, index_2 = cell_plan.axes[arc.key]
        values = {}
        for deck, points, tables in cell_plan.nominal[arc.key]:
            for table, by_point in collect(arc, points, measurements[deck.label], tables).items():
                values.setdefault(table, {}).update(by_point)
            if arc.kind in SEARCHES:
                count_searches(results, arc, points, measurements[deck.label], tables, "nominal")
        columns = range(len(index_2) or 1)
        results.nominal[arc.key] = {
            table: Table(index_1, index_2, tuple(tuple(by_point[f"r{i}c{j}"] for j in columns)
                                                 for i in range(len(index_1))))
            for table, by_point in values.items()}
    results.capacitance = arcs.kind("capacitance").collect(
        cell_plan.cell, measurements[cell_plan.capacitance.label])
    results.leakage = arcs.kind("leakage").collect(cell_plan.cell, measurements[cell_plan.leakage.label])
    for method, entries in cell_plan.samples.items():
        if method != "kit_mc":
            continue
        by_arc = {}
        draws = []
        for sample, (deck, points_by_arc) in enumerate(entries):
            for key, points in points_by_arc.items():
                arc = cell_plan.arc(key)
                tables = cell_plan.sample_tables.get(key)
                prefix = cell_plan.sample_prefix.get(key, "")
                results.points[key] = [Point(point.name[len(prefix):], point.x, point.y) for point in points]
                for table, by_point in collect(arc, points, measurements[deck.label], tables).items():
                    by_arc.setdefault(key, {}).setdefault(table, []).append(
                        [by_point[point.name] for point in points])
                if arc.kind in SEARCHES and sample:
                    count_searches(results, arc, points, measurements[deck.label], tables, method)
            draws.append(list(arcs.kind("threshold").collect(cell_plan.netlist, measurements[deck.label]).values()))
        results.samples[method] = {key: {table: np.array(rows) for table, rows in tables.items()}
                                   for key, tables in by_arc.items()}
        results.thresholds[method] = np.array(draws)
    for method in cell_plan.samples:
        if method != "kit_mc":
            gather_method(cell_plan, method, measurements, results, tolerance)
    return results


def gather_method(cell_plan, method, measurements, results, tolerance):
    """A generated method's delays, row 0 taken from the kit's nominal sample at the same points, after a
    check that every transistor held the shift the method drew."""
    shift = arcs.kind("shift")
    by_arc = {}
    for sample, (deck, points_by_arc) in enumerate(cell_plan.samples[method]):
        held = shift.collect(cell_plan.netlist, measurements[deck.label])
        shift.check([instance.name for instance in shift.instances(cell_plan.netlist)], held,
                    cell_plan.shifts[method][sample], deck.label, tolerance)
        for key, points in points_by_arc.items():
            arc = cell_plan.arc(key)
            for table, by_point in collect(arc, points, measurements[deck.label]).items():
                by_arc.setdefault(key, {}).setdefault(table, []).append([by_point[point.name] for point in points])
    results.samples[method] = {}
    results.method_points[method] = {}
    for key, tables in by_arc.items():
        prefix = cell_plan.sample_prefix.get(key, "")
        points = [Point(point.name[len(prefix):], point.x, point.y) for point in cell_plan.samples[method][0][1][key]]
        names = [point.name for point in results.points[key]]
        positions = [names.index(point.name) for point in points]
        if method == "sensitivity":
            tables = {table: linearise(cell_plan, key, table, np.array(rows), results) for table, rows in tables.items()}
        results.samples[method][key] = {
            table: np.vstack([results.samples["kit_mc"][key][table][0, positions], np.array(rows)])
            for table, rows in tables.items()}
        results.method_points[method][key] = list(points)


def linearise(cell_plan, key, table, rows, results):
    """The sensitivity model of one table from its nominal and perturbation decks, and the linearised delay it gives
    each kit sample through that sample's threshold normals."""

    z_vt, z_mu, correlations = cell_plan.pairing["sensitivity"]
    nominal = rows[0]
    half = sensitivity.half_differences(nominal, rows[1:], len(correlations))
    results.sensitivity.setdefault(key, {})[table] = {"half": half, "correlations": correlations, "nominal": nominal}
    return sensitivity.linearised(nominal, half, correlations, z_vt, z_mu)


def characterise(study, jobs=None, tally=None):
    kit = Kit(study.kit)
    plans = plan(study, kit)
    nominal = run([deck for cell_plan in plans for deck in cell_plan.nominal_decks], study.build, jobs=jobs,
                  tally=tally, part="nominal tables")
    for cell_plan in plans:
        add_samples(study, kit, cell_plan, nominal)
        add_kit_sigma(kit, cell_plan)
    kit_runs = run([deck for cell_plan in plans for deck in cell_plan.kit_decks + [cell_plan.kit_sigma]],
                   study.build, jobs=jobs, tally=tally, part="kit_mc samples")
    for cell_plan in plans:
        add_method_samples(study, kit, cell_plan, kit_runs)
    for method in study.generated:
        run([deck for cell_plan in plans for deck in cell_plan.method_decks(method)], study.build, jobs=jobs,
            tally=tally, part=f"{method} samples")
    return plans


def planned(study, kit=None):
    """Every deck of the profile, the sample searches started from the cached nominal results."""
    kit = kit or Kit(study.kit)
    plans = plan(study, kit)
    for cell_plan in plans:
        add_samples(study, kit, cell_plan, cached(study, cell_plan.nominal_decks))
        add_kit_sigma(kit, cell_plan)
        if study.generated and method_arcs(study, cell_plan.cell):
            add_method_samples(study, kit, cell_plan,
                               cached(study, cell_plan.kit_decks + [cell_plan.kit_sigma]))
    return plans

"""Constraint value check"""

import math
from dataclasses import replace

from .. import arcs
from ..arcs import Point
from ..characterise import SEARCHES, arc_tag, extraction_path
from ..config import BETWEEN_PATTERNS
from ..frame import make_deck
from ..errors import StudyError
from ..kit import Kit
from ..runner import run
from ..tables import bilinear, linear
from . import written


def table_rows(path, cell, pin, related_pin, timing_type, table, library=None):
    """The axes and rows of one written constraint table, from the library parsed already when given."""
    library = library or written.read(path)
    group = written.timing(library, path, cell, pin, related_pin, timing_type)
    tables = group.get_groups(table)
    if len(tables) != 1:
        raise StudyError(f"{path}: {cell} has {len(tables)} {table} on {pin} from {related_pin} ({timing_type})")
    return written.table(tables[0], f"{path}: {cell} {pin} {timing_type} {table}")


def read_constraint(path, cell, pin, related_pin, timing_type, table, i, j, library=None):
    """One constraint entry of the written library and its indices; a 1-D table has j = 0 and no index_2."""
    index_1, index_2, rows = table_rows(path, cell, pin, related_pin, timing_type, table, library)
    # refuse a negative index too, which Python would read from the end of the row
    if not 0 <= i < len(index_1) or not 0 <= j < max(len(index_2), 1):
        raise StudyError(f"{path}: {cell} {pin} {timing_type} {table} has no entry ({i}, {j})")
    return index_1[i], index_2[j] if index_2 else 0.0, rows[i][j]


def written_entry(path, cell, arc, table, point, centre, library=None):
    """The written entry of a table at a centre, refused when its indices are not the searched point."""
    x, y, table_value = read_constraint(path, cell, arc.pin, arc.related_pin, arc.timing_type, table, *centre,
                                        library=library)
    if abs(x - point.x) > 1e-9 or abs(y - point.y) > 1e-9:
        raise StudyError(f"{arc.key}: written {table} centre is at ({x}, {y}), not ({point.x}, {point.y})")
    return table_value


def read_table(path, cell, arc, table, library=None):
    """The axes and rows of one written constraint table of an arc."""
    return table_rows(path, cell, arc.pin, arc.related_pin, arc.timing_type, table, library)


def midpoints(axis):
    return [(low + high) / 2 for low, high in zip(axis, axis[1:])]


def between_points(index_1, index_2, pattern):
    """Points between the grid points of a written table, as ((k, l), x, y) with k and l the intervals of
    index_1 and index_2, each point a neighbour of the one before where it can be: the midpoint of every
    interval of a 1-D table; the centre of every cell of a 2-D table ("cells"), or of the cells on both of its
    diagonals ("diagonals")."""
    if pattern not in BETWEEN_PATTERNS:
        raise StudyError(f"between-point pattern {pattern!r} is not one of {', '.join(BETWEEN_PATTERNS)}")
    middle_1 = midpoints(index_1)
    if not middle_1:
        raise StudyError(f"a table with index_1 {list(index_1)} has no interval")
    if not index_2:
        return [((k, 0), x, 0.0) for k, x in enumerate(middle_1)]
    middle_2 = midpoints(index_2)
    if not middle_2:
        raise StudyError(f"a table with index_2 {list(index_2)} has no interval")
    count_1, count_2 = len(middle_1), len(middle_2)
    if pattern == "cells":
        cells = [(k, l if k % 2 == 0 else count_2 - 1 - l) for k in range(count_1) for l in range(count_2)]
    else:
        # Step along the axis with more intervals and round the other's position, so that each diagonal
        # passes every interval of both axes.
        steps = max(count_1, count_2)
        main = [(nearest(step, count_1, steps), nearest(step, count_2, steps)) for step in range(steps)]
        cells = list(dict.fromkeys(main + [(k, count_2 - 1 - l) for k, l in reversed(main)]))
    return [((k, l), middle_1[k], middle_2[l]) for k, l in cells]


def nearest(step, count, steps):
    """The interval of an axis with count intervals at step of steps along a diagonal, rounded half up."""
    return 0 if steps == 1 else math.floor(step * (count - 1) / (steps - 1) + 0.5)


def table_at(index_1, index_2, rows, x, y):
    """A written table read at (x, y) as a timing tool reads it: linear in both axes, 1-D when it has no
    index_2."""
    if not index_2:
        return linear(index_1, [row[0] for row in rows], x)
    return bilinear(index_1, index_2, rows, x, y)


def written_position(written_table, point):
    """The indices (i, j) of a point on a written table's axes, j = 0 for a 1-D table; a point off them fails."""
    index_1, index_2, _ = written_table
    found = []
    for axis, value in ((index_1, point.x), (index_2, point.y)):
        if not axis:
            found.append(0)
            continue
        matches = [i for i, entry in enumerate(axis) if abs(entry - value) <= 1e-9]
        if len(matches) != 1:
            raise StudyError(f"the written axis {axis} holds {value} {len(matches)} times, not once")
        found.append(matches[0])
    return tuple(found)


def within(table_ns, direct_ns, percent, picoseconds):
    """The bound is the larger of a share of the direct value and an absolute time, inclusive."""
    allowed = max(abs(direct_ns) * percent / 100.0, picoseconds / 1000.0)
    return abs(table_ns - direct_ns) <= allowed, allowed


def compared(name, criterion, point, table_value, direct_value, percent, picoseconds):
    """One item of a check between grid points: a written value read at a point against a direct search there."""
    passed, allowed = within(table_value, direct_value, percent, picoseconds)
    return {"name": name, "criterion": criterion, "x_ns": point.x, "y_ns": point.y, "table_ps": table_value * 1000,
            "direct_ps": direct_value * 1000, "error_ps": (table_value - direct_value) * 1000,
            "allowed_ps": allowed * 1000, "status": "pass" if passed else "fail"}


def centre_of(grid):
    """The middle grid point of a 1-D or 2-D table, as indices (i, j) with j = 0 for 1-D."""
    return len(grid.index_1) // 2, len(grid.index_2) // 2 if grid.index_2 else 0


def direct_decks(study, cell_plan, kit):
    """Search decks on the extraction pasted verbatim, one for each constraint and pulse arc."""
    pasted = extraction_path(study, cell_plan.cell).read_text()
    decks = []
    for arc in cell_plan.cell.arcs:
        if arc.kind not in SEARCHES:
            continue
        grid = cell_plan.grids[arc.key]
        i, j = centre_of(grid)
        point = Point(f"centre{i}{j}", grid.index_1[i], grid.index_2[j] if grid.index_2 else 0.0)
        block = arcs.kind(arc.kind).block(arc, [point], cell_plan.context)
        label = f"{cell_plan.cell.short}/{cell_plan.corner.name}/check/{arc_tag(arc)}"
        deck = make_deck(kit, cell_plan.corner, cell_plan.cell, pasted, label, 1, 0, [block])
        decks.append((arc, point, (i, j), deck))
    return decks


def check(study, plans, library_path, jobs=None, tally=None):
    kit = Kit(study.kit)
    percent = float(study.gates["constraint_percent"])
    picoseconds = float(study.gates["constraint_ps"])
    entries = [entry for cell_plan in plans for entry in direct_decks(study, cell_plan, kit)]
    if not entries:
        raise StudyError("constraint values: no constraint arc to check")
    measured = run([deck for *_, deck in entries], study.build, jobs=jobs, tally=tally, part="constraint checks")
    library = written.read(library_path)
    items = []
    for arc, point, _, deck in entries:
        direct = arcs.kind(arc.kind).collect(arc, [point], measured[deck.label])
        for table in direct:
            name = study.cells[arc.cell].name
            centre = written_position(read_table(library_path, name, arc, table, library), point)
            table_value = written_entry(library_path, name, arc, table, point, centre, library)
            direct_value = direct[table][point.name]
            passed, allowed = within(table_value, direct_value, percent, picoseconds)
            items.append({"name": f"{arc.key}/{table}/centre", "criterion": arc.table(table).criterion,
                          "table_ps": table_value * 1000,
                          "direct_ps": direct_value * 1000, "error_ps": (table_value - direct_value) * 1000,
                          "allowed_ps": allowed * 1000, "status": "pass" if passed else "fail"})
    failed = [item for item in items if item["status"] == "fail"]
    return {"name": "constraint_values", "status": "fail" if failed else "pass", "items": items,
            "summary": f"{len(items) - len(failed)} of {len(items)} centre values within "
                       f"{percent:g}% or {picoseconds:g} ps of a direct search on the pasted extraction, "
                       f"each by its own criterion"}


def between_decks(study, cell_plan, kit, library_path, pattern):
    """Search decks on the extraction pasted verbatim at the points between the written grid points, one for
    each constraint and pulse arc, with the written tables they are compared with."""
    pasted = extraction_path(study, cell_plan.cell).read_text()
    name = study.cells[cell_plan.cell.short].name
    library = written.read(library_path)
    decks = []
    for arc in cell_plan.cell.arcs:
        if arc.kind not in SEARCHES:
            continue
        written_tables = {table.name: read_table(library_path, name, arc, table.name, library)
                          for table in arc.tables}
        axes = {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in written_tables.values()}
        if len(axes) != 1:
            raise StudyError(f"{arc.key}: the written tables do not share their axes")
        index_1, index_2 = axes.pop()
        points = [Point(f"b{k}_{l}", x, y) for (k, l), x, y in between_points(index_1, index_2, pattern)]
        block = arcs.kind(arc.kind).block(arc, points, cell_plan.context)
        label = f"{cell_plan.cell.short}/{cell_plan.corner.name}/between/{arc_tag(arc)}"
        deck = make_deck(kit, cell_plan.corner, cell_plan.cell, pasted, label, 1, 0, [block])
        decks.append((arc, points, written_tables, deck))
    return decks


def check_between(study, plans, library_path, jobs=None, tally=None):
    """Every constraint and pulse-width table between its grid points, against direct searches there."""
    kit = Kit(study.kit)
    percent = float(study.gates["constraint_percent"])
    picoseconds = float(study.gates["constraint_ps"])
    pattern = study.profile.constraint_between
    entries = [entry for cell_plan in plans
               for entry in between_decks(study, cell_plan, kit, library_path, pattern)]
    if not entries:
        raise StudyError("constraint between points: no constraint arc to check")
    measured = run([deck for *_, deck in entries], study.build, jobs=jobs, tally=tally,
                   part="constraint between checks")
    items = []
    for arc, points, written_tables, deck in entries:
        direct = arcs.kind(arc.kind).collect(arc, points, measured[deck.label])
        if set(direct) != set(written_tables):
            raise StudyError(f"{arc.key}: searched {sorted(direct)}, written {sorted(written_tables)}")
        for table, (index_1, index_2, rows) in written_tables.items():
            for point in points:
                items.append(compared(f"{arc.key}/{table}/{point.name}", arc.table(table).criterion, point,
                                      table_at(index_1, index_2, rows, point.x, point.y), direct[table][point.name],
                                      percent, picoseconds))
    failed = [item for item in items if item["status"] == "fail"]
    worst = max(items, key=lambda item: abs(item["error_ps"]) / item["allowed_ps"])
    return {"name": "constraint_between", "status": "fail" if failed else "pass", "items": items,
            "summary": f"{len(items) - len(failed)} of {len(items)} values between the grid points ({pattern}) "
                       f"within {percent:g}% or {picoseconds:g} ps of a direct search on the pasted extraction, "
                       f"each by its own criterion; worst {worst['name']} at "
                       f"{abs(worst['error_ps']) / worst['allowed_ps']:.2f} times its bound"}


def other_history(table):
    """The history whose set-up pulse stores the level other than the output's starting level."""
    return f"stored_{1 - table.q_start}"


def history_decks(study, plans, kit, library_path):
    """Search decks on the extraction pasted verbatim after a set-up pulse that stored the other level, one for
    each table [history_check] names, with the written table it is compared with."""
    library = written.read(library_path)
    by_cell = {cell_plan.cell.short: cell_plan for cell_plan in plans}
    points = [Point(f"h{k}", x, y) for k, (x, y) in enumerate(study.history_check["points"])]
    decks = []
    for key, table_name in study.history_check["tables"]:
        short = key.split(":")[0]
        cell_plan = by_cell.get(short)
        if cell_plan is None:
            if short not in study.cells:
                continue   # a run narrowed to other cells; check_history names the table as not checked
            raise StudyError(f"history check: no cell plan of {short}")
        arc = next((arc for arc in cell_plan.cell.arcs if arc.key == key and arc.kind == "constraint"), None)
        if arc is None:
            raise StudyError(f"history check: {short} has no constraint arc {key}")
        table = arc.table(table_name)
        history = other_history(table)
        probe = replace(arc, histories=(history,))
        written_table = read_table(library_path, study.cells[short].name, arc, table_name, library)
        block = arcs.kind(arc.kind).block(probe, points, cell_plan.context, tables=(table_name,))
        label = f"{short}/{cell_plan.corner.name}/history/{arc_tag(arc)}/{table_name}"
        pasted = extraction_path(study, cell_plan.cell).read_text()
        deck = make_deck(kit, cell_plan.corner, cell_plan.cell, pasted, label, 1, 0, [block])
        decks.append((probe, table_name, history, points, written_table, deck))
    return decks


def check_history(study, plans, library_path, jobs=None, tally=None):
    """Written tables against direct searches after a set-up pulse that stored the other level."""
    kit = Kit(study.kit)
    percent = float(study.gates["constraint_percent"])
    picoseconds = float(study.gates["constraint_ps"])
    entries = history_decks(study, plans, kit, library_path)
    if not entries:
        raise StudyError("history check: no table it names is characterised in this run")
    left = sorted(f"{key}/{table}" for key, table in study.history_check["tables"]
                  if key.split(":")[0] not in study.cells)
    measured = run([entry[-1] for entry in entries], study.build, jobs=jobs, tally=tally,
                   part="constraint history checks")
    items = []
    for probe, table_name, history, points, (index_1, index_2, rows), deck in entries:
        direct = arcs.kind(probe.kind).collect(probe, points, measured[deck.label], (table_name,))[table_name]
        for point in points:
            items.append(compared(f"{probe.key}/{table_name}/{history}/{point.name}",
                                  probe.table(table_name).criterion, point,
                                  table_at(index_1, index_2, rows, point.x, point.y), direct[point.name], percent,
                                  picoseconds))
    failed = [item for item in items if item["status"] == "fail"]
    worst = max(items, key=lambda item: abs(item["error_ps"]) / item["allowed_ps"])
    return {"name": "constraint_history", "status": "fail" if failed else "pass", "items": items,
            "summary": f"{len(items) - len(failed)} of {len(items)} values of {len(entries)} tables within "
                       f"{percent:g}% or {picoseconds:g} ps of a direct search on the pasted extraction after a "
                       f"set-up pulse that stored the level other than the output's starting level; worst "
                       f"{worst['name']} at ({worst['x_ns']:g}, {worst['y_ns']:g}) ns, "
                       f"{abs(worst['error_ps']) / worst['allowed_ps']:.2f} times its bound"
                       + (f"; not checked, their cells are not in this run: {', '.join(left)}" if left else "")}

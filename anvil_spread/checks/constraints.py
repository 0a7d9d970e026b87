"""Constraint value check"""

from .. import arcs
from ..arcs import Point
from ..characterise import SEARCHES, arc_tag, extraction_path
from ..frame import make_deck
from ..errors import StudyError
from ..kit import Kit
from ..runner import run
from . import written


def read_constraint(path, cell, pin, related_pin, timing_type, table, i, j):
    """One constraint entry of the written library and its indices; a 1-D table has j = 0 and no index_2."""
    library = written.read(path)
    group = written.timing(library, path, cell, pin, related_pin, timing_type)
    tables = group.get_groups(table)
    if len(tables) != 1:
        raise StudyError(f"{path}: {cell} has {len(tables)} {table} on {pin} from {related_pin} ({timing_type})")
    index_1, index_2, rows = written.table(tables[0], f"{path}: {cell} {pin} {timing_type} {table}")
    # refuse a negative index too, which Python would read from the end of the row
    if not 0 <= i < len(index_1) or not 0 <= j < max(len(index_2), 1):
        raise StudyError(f"{path}: {cell} {pin} {timing_type} {table} has no entry ({i}, {j})")
    return index_1[i], index_2[j] if index_2 else 0.0, rows[i][j]


def written_entry(path, cell, arc, table, point, centre):
    """The written entry of a table at a centre, refused when its indices are not the searched point."""
    x, y, table_value = read_constraint(path, cell, arc.pin, arc.related_pin, arc.timing_type, table, *centre)
    if abs(x - point.x) > 1e-9 or abs(y - point.y) > 1e-9:
        raise StudyError(f"{arc.key}: written {table} centre is at ({x}, {y}), not ({point.x}, {point.y})")
    return table_value


def within(table_ns, direct_ns, percent, picoseconds):
    """The bound is the larger of a share of the direct value and an absolute time, inclusive."""
    allowed = max(abs(direct_ns) * percent / 100.0, picoseconds / 1000.0)
    return abs(table_ns - direct_ns) <= allowed, allowed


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
    items = []
    for arc, point, centre, deck in entries:
        direct = arcs.kind(arc.kind).collect(arc, [point], measured[deck.label])
        for table in direct:
            table_value = written_entry(library_path, study.cells[arc.cell].name, arc, table, point, centre)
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

"""Check limit tests"""

import dataclasses
import re
import shutil
from pathlib import Path
from types import SimpleNamespace

import pytest

from anvil_spread import characterise, config
from anvil_spread.arcs import Point
from anvil_spread.checks import constraints, heldout, pending
from anvil_spread.errors import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
CONSTRAINTS = CASES / "constraint_values.lib"
PENDING = ROOT / "signoff" / "pending"
CELL = "sky130_fd_sc_hd__dfrtp_1"
KEY = "dfrtp_1:Q:CLK:rising_edge"
PERCENT = 5.0
FLOOR_PS = 2.0
BOUND_NS = 0.001

# made-up sigma surfaces in ns on a made-up grid
INDEX_1 = [0.02, 0.3, 1.2]
INDEX_2 = [0.002, 0.03, 0.15]
EARLY = [[0.0041, 0.0052, 0.0093], [0.0047, 0.0061, 0.0102], [0.0069, 0.0084, 0.0131]]
LATE = [[0.0045, 0.0057, 0.0101], [0.0051, 0.0066, 0.0111], [0.0074, 0.0091, 0.0142]]


# constraint values

@pytest.mark.parametrize("direct, table, passed", [
    (0.2, 0.2099, True),
    (0.2, 0.2101, False),
    (0.2, 0.1901, True),
    (0.2, 0.1899, False),
    (-0.2, -0.2099, True),
    (-0.2, -0.2101, False),
    (-0.2, -0.1901, True),
    (-0.2, -0.1899, False),
])
def test_constraint_percent_boundary(direct, table, passed):
    result, allowed = constraints.within(table, direct, PERCENT, FLOOR_PS)
    assert allowed == pytest.approx(0.01, rel=1e-12)
    assert result is passed
    print(f"direct {direct} ns, table {table} ns: {'pass' if result else 'fail'}")


@pytest.mark.parametrize("offset_ps, passed", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_constraint_picosecond_floor(offset_ps, passed):
    direct = 0.012
    result, allowed = constraints.within(direct + offset_ps / 1000.0, direct, PERCENT, FLOOR_PS)
    assert allowed == pytest.approx(0.002, rel=1e-12)
    assert result is passed
    print(f"{offset_ps:+.1f} ps off a 12 ps constraint: {'pass' if result else 'fail'}")


# constraint values read back from a written library

def read_setup(path, table="rise_constraint", i=1, j=1):
    return constraints.read_constraint(path, CELL, "D", "CLK", "setup_rising", table, i, j)


def read_pulse(path, i, j=0):
    return constraints.read_constraint(path, CELL, "CLK", "CLK", "min_pulse_width", "rise_constraint", i, j)


@pytest.mark.parametrize("i, j, entry", [
    (1, 1, (0.5, 0.4, 0.122)), (0, 0, (0.01, 0.02, 0.111)), (0, 2, (0.01, 1.1, 0.113)),
    (2, 0, (1.5, 0.02, 0.131)), (2, 2, (1.5, 1.1, 0.133)),
])
def test_read_constraint_case(i, j, entry):
    assert read_setup(CONSTRAINTS, i=i, j=j) == entry
    print(f"setup_rising rise_constraint ({i}, {j}): {entry}")


@pytest.mark.parametrize("table, timing_type, message", [
    ("fall_constraint", "setup_rising", CELL + " has 0 fall_constraint on D from CLK (setup_rising)"),
    ("rise_constraint", "hold_rising", CELL + " has 0 timing groups CLK to D (hold_rising)"),
])
def test_read_constraint_without_the_table_raises(table, timing_type, message):
    with pytest.raises(StudyError, match=re.escape(f"{CONSTRAINTS}: {message}") + "$"):
        constraints.read_constraint(CONSTRAINTS, CELL, "D", "CLK", timing_type, table, 1, 1)
    print(f"{table} of {timing_type} missing: refused")


def test_read_constraint_second_table_raises(tmp_path):
    text = CONSTRAINTS.read_text()
    start = text.index("                rise_constraint (\"constraint_3_3\")")
    end = text.index("}", start) + 2
    path = tmp_path / "twice.lib"
    path.write_text(text[:end] + text[start:])
    with pytest.raises(StudyError, match=re.escape(f"{path}: {CELL} has 2 rise_constraint on D from CLK "
                                                   f"(setup_rising)") + "$"):
        read_setup(path)
    print("two rise_constraint groups in one timing group: refused")


def test_read_constraint_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match=re.escape(f"library missing: {tmp_path / 'absent.lib'}") + "$"):
        read_setup(tmp_path / "absent.lib")
    print("missing library refused")


@pytest.mark.parametrize("i, j", [(3, 1), (1, 3), (3, 3), (-1, 1), (1, -1)])
def test_read_constraint_centre_outside_the_table_raises(i, j):
    with pytest.raises(StudyError, match=re.escape(f"{CONSTRAINTS}: {CELL} D setup_rising rise_constraint has no "
                                                   f"entry ({i}, {j})") + "$"):
        read_setup(CONSTRAINTS, i=i, j=j)
    print(f"entry ({i}, {j}) of a 3 by 3 table refused")


@pytest.mark.parametrize("old, new, message", [
    pytest.param('"0.121, 0.122, 0.123"', '"0.121, abc, 0.123"',
                 " values holds a value that is not a number: '0.121, abc, 0.123'", id="word_in_values"),
    pytest.param('"0.131, 0.132, 0.133"', '"0.131, 0.132"', ": values are not 3 by 3", id="short_row"),
    pytest.param('index_1 ("0.01, 0.5, 1.5");', "", " index_1 is missing", id="index_1_missing"),
    pytest.param('index_2 ("0.02, 0.4, 1.1");', "", ": values are not 3 by 1", id="index_2_missing"),
    pytest.param('values ("0.111, 0.112, 0.113", \\', 'other ("0.111, 0.112, 0.113", \\', " has no values",
                 id="values_missing"),
])
def test_read_constraint_garbled_raises(tmp_path, old, new, message):
    text = CONSTRAINTS.read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=re.escape(f"{path}: {CELL} D setup_rising rise_constraint{message}") + "$"):
        read_setup(path)
    print(f"{old!r} as {new!r} refused")


def test_read_constraint_truncated_raises(tmp_path):
    text = CONSTRAINTS.read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(StudyError, match=re.escape(f"{path} is not Liberty: ")):
        read_setup(path)
    print("truncated library refused")


@pytest.mark.parametrize("i, entry", [(0, (0.01, 0.0, 0.211)), (1, (0.5, 0.0, 0.222)), (2, (1.5, 0.0, 0.233))])
def test_read_constraint_one_dimensional_pulse(i, entry):
    assert read_pulse(CONSTRAINTS, i) == entry
    print(f"min_pulse_width rise_constraint ({i}, 0): {entry}")


@pytest.mark.parametrize("i, j", [(0, 1), (1, 1), (3, 0)])
def test_read_constraint_one_dimensional_pulse_refuses_outside(i, j):
    with pytest.raises(StudyError, match=re.escape(f"{CONSTRAINTS}: {CELL} CLK min_pulse_width rise_constraint has "
                                                   f"no entry ({i}, {j})") + "$"):
        read_pulse(CONSTRAINTS, i, j)
    print(f"entry ({i}, {j}) of a 1-D table refused")


def dfrtp_arc(timing_type, pin="D", related_pin="CLK"):
    cell = config.load_cell(ROOT, "dfrtp_1")
    return next(arc for arc in cell.arcs
                if (arc.pin, arc.related_pin, arc.timing_type) == (pin, related_pin, timing_type))


@pytest.mark.parametrize("x, y, passed", [
    (0.5, 0.4, True), (0.5 + 0.9e-9, 0.4 - 0.9e-9, True),
    (0.5 + 1.1e-9, 0.4, False), (0.5 - 1.1e-9, 0.4, False), (0.5, 0.4 + 1.1e-9, False), (0.5, 0.4 - 1.1e-9, False),
])
def test_written_centre_just_inside_and_past_the_point(x, y, passed):
    arc = dfrtp_arc("setup_rising")
    point = Point("centre11", x, y)
    if passed:
        assert constraints.written_entry(CONSTRAINTS, CELL, arc, "rise_constraint", point, (1, 1)) == 0.122
    else:
        with pytest.raises(StudyError, match=re.escape(f"{arc.key}: written rise_constraint centre is at (0.5, 0.4), "
                                                       f"not ({x}, {y})") + "$"):
            constraints.written_entry(CONSTRAINTS, CELL, arc, "rise_constraint", point, (1, 1))
    print(f"centre searched at ({x}, {y}): {'read' if passed else 'refused'}")


@pytest.mark.parametrize("centre, written", [((0, 0), (0.01, 0.02)), ((2, 1), (1.5, 0.4)), ((1, 2), (0.5, 1.1))])
def test_written_centre_at_another_grid_point_raises(centre, written):
    arc = dfrtp_arc("setup_rising")
    with pytest.raises(StudyError, match=re.escape(f"{arc.key}: written rise_constraint centre is at {written}, "
                                                   f"not (0.5, 0.4)") + "$"):
        constraints.written_entry(CONSTRAINTS, CELL, arc, "rise_constraint", Point("centre11", 0.5, 0.4), centre)
    print(f"written entry {centre} at {written}, searched at (0.5, 0.4): refused")


@pytest.mark.parametrize("y, passed", [(0.0, True), (0.4, False)])
def test_written_centre_of_a_pulse_table(y, passed):
    arc = dfrtp_arc("min_pulse_width", "CLK", "CLK")
    point = Point("centre10", 0.5, y)
    if passed:
        assert constraints.written_entry(CONSTRAINTS, CELL, arc, "rise_constraint", point, (1, 0)) == 0.222
    else:
        with pytest.raises(StudyError, match=re.escape("written rise_constraint centre is at (0.5, 0.0), not "
                                                       "(0.5, 0.4)")):
            constraints.written_entry(CONSTRAINTS, CELL, arc, "rise_constraint", point, (1, 0))
    print(f"pulse centre searched at (0.5, {y}): {'read' if passed else 'refused'}")


def stubbed_check(monkeypatch, study, point, centre, direct_ns, library=CONSTRAINTS):
    """The constraint check with its search decks and ngspice run stubbed, the direct value given."""
    arc = dfrtp_arc("setup_rising")
    deck = SimpleNamespace(label="dfrtp_1/tt/check/D-CLK-setup_rising")
    monkeypatch.setattr(constraints, "Kit", lambda name: None)
    monkeypatch.setattr(constraints, "direct_decks", lambda study, cell_plan, kit: [(arc, point, centre, deck)])
    monkeypatch.setattr(constraints, "run", lambda decks, build, **options: {deck.label: {}})
    measured = SimpleNamespace(collect=lambda arc, points, found: {"rise_constraint": {point.name: direct_ns}})
    monkeypatch.setattr(constraints, "arcs", SimpleNamespace(kind=lambda kind: measured))
    return constraints.check(study, [None], library)


@pytest.mark.parametrize("direct_ns, status", [(0.122 / 1.05 + 1e-6, "pass"), (0.122 / 1.05 - 1e-6, "fail"),
                                               (0.122 / 0.95 - 1e-6, "pass"), (0.122 / 0.95 + 1e-6, "fail")])
def test_constraint_check_with_a_stubbed_search(monkeypatch, direct_ns, status):
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    result = stubbed_check(monkeypatch, study, Point("centre11", 0.5, 0.4), (1, 1), direct_ns)
    assert result["status"] == status
    [item] = result["items"]
    assert item["name"] == "dfrtp_1:D:CLK:setup_rising/rise_constraint/centre"
    assert item["table_ps"] == pytest.approx(122.0) and item["direct_ps"] == pytest.approx(direct_ns * 1000)
    print(f"written 122 ps, searched {direct_ns * 1000:.4f} ps: {status}")


@pytest.mark.parametrize("library, centre, table_ps", [(CONSTRAINTS, (1, 1), 122.0), (CONSTRAINTS, (2, 2), 122.0),
                                                     (CASES / "constraint_between.lib", (1, 1), 135.8)],
                         ids=["shipped_grid", "centre_indices_not_read", "slew_added_before_the_centre"])
def test_constraint_check_finds_the_centre_by_value(monkeypatch, library, centre, table_ps):
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    result = stubbed_check(monkeypatch, study, Point("centre11", 0.5, 0.4), centre, 0.1, library)
    [item] = result["items"]
    assert item["table_ps"] == pytest.approx(table_ps, rel=1e-12)
    print(f"{library.name}, searched centre {centre}: written {item['table_ps']:.1f} ps read at (0.5, 0.4)")


@pytest.mark.parametrize("point, message", [
    (Point("centre11", 0.45, 0.4), "the written axis [0.01, 0.5, 1.5] holds 0.45 0 times, not once"),
    (Point("centre11", 0.5, 0.3), "the written axis [0.02, 0.4, 1.1] holds 0.3 0 times, not once"),
], ids=["index_1", "index_2"])
def test_constraint_check_refuses_a_centre_off_the_written_axes(monkeypatch, point, message):
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    with pytest.raises(StudyError, match=re.escape(message) + "$"):
        stubbed_check(monkeypatch, study, point, (1, 1), 0.122)
    print(f"centre searched at ({point.x}, {point.y}): refused")


# constraint tables between their grid points

BETWEEN = CASES / "constraint_between.lib"
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
SETUP_KEY = "dfrtp_1:D:CLK:setup_rising"
PULSE_KEY = "dfrtp_1:CLK:CLK:min_pulse_width"
BETWEEN_1 = [0.01, 0.2, 0.5, 1.5]
BETWEEN_2 = [0.02, 0.2, 0.4, 1.1]
BETWEEN_ROWS = {
    ("setup_rising", "rise_constraint"): [[0.1012, 0.1102, 0.1202, 0.1553], [0.1056, 0.115, 0.1254, 0.1618],
                                          [0.1149, 0.1247, 0.1358, 0.1743], [0.1651, 0.1768, 0.1898, 0.2353]],
    ("setup_rising", "fall_constraint"): [[-0.0193, -0.0139, -0.0079, 0.0132], [-0.0175, -0.012, -0.0058, 0.0159],
                                          [-0.0153, -0.0095, -0.003, 0.0198], [-0.0133, -0.0065, 0.001, 0.0273]],
    ("min_pulse_width", "rise_constraint"): [[0.211], [0.2308], [0.265], [0.405]],
    ("min_pulse_width", "fall_constraint"): [[0.1808], [0.1972], [0.2275], [0.3675]],
}


def between_arcs():
    return [dfrtp_arc("setup_rising"), dfrtp_arc("min_pulse_width", "CLK", "CLK")]


@pytest.mark.parametrize("timing_type, table", list(BETWEEN_ROWS))
def test_read_table_case(timing_type, table):
    arc = dfrtp_arc(timing_type, *(("CLK", "CLK") if timing_type == "min_pulse_width" else ()))
    index_2 = [] if timing_type == "min_pulse_width" else BETWEEN_2
    assert constraints.read_table(BETWEEN, CELL, arc, table) == (BETWEEN_1, index_2, BETWEEN_ROWS[(timing_type, table)])
    print(f"{timing_type} {table} read")


def centres(cells, index_1=BETWEEN_1, index_2=BETWEEN_2):
    return [((k, l), (index_1[k] + index_1[k + 1]) / 2, (index_2[l] + index_2[l + 1]) / 2) for k, l in cells]


@pytest.mark.parametrize("pattern", ["diagonals", "cells"])
def test_between_points_of_a_line_are_its_midpoints(pattern):
    found = constraints.between_points(BETWEEN_1, [], pattern)
    assert found == [((0, 0), pytest.approx(0.105), 0.0), ((1, 0), pytest.approx(0.35), 0.0),
                     ((2, 0), pytest.approx(1.0), 0.0)]
    print(f"{pattern}: a 1-D table of 3 intervals gives their 3 midpoints")


def test_between_points_cells_turn_at_each_end():
    index_1 = [0.01, 0.2, 0.5, 1.5]
    index_2 = [0.02, 0.4, 1.1]
    found = constraints.between_points(index_1, index_2, "cells")
    cells = [cell for cell, _, _ in found]
    assert cells == [(0, 0), (0, 1), (1, 1), (1, 0), (2, 0), (2, 1)]
    assert sorted(cells) == [(k, l) for k in range(3) for l in range(2)]
    assert all(abs(k - m) + abs(l - n) == 1 for (k, l), (m, n) in zip(cells, cells[1:]))
    assert found == centres(cells, index_1, index_2)
    print(f"cells of a 3 by 2 table: {cells}")


@pytest.mark.parametrize("count, cells", [
    (3, [(0, 0), (1, 1), (2, 2), (2, 0), (0, 2)]),
    (2, [(0, 0), (1, 1), (1, 0), (0, 1)]),
    (4, [(0, 0), (1, 1), (2, 2), (3, 3), (3, 0), (2, 1), (1, 2), (0, 3)]),
], ids=["odd", "even", "even_4"])
def test_between_points_diagonals(count, cells):
    index_1 = [0.01 * (k + 1) ** 2 for k in range(count + 1)]
    index_2 = [0.02 + 0.3 * k for k in range(count + 1)]
    found = constraints.between_points(index_1, index_2, "diagonals")
    assert found == centres(cells, index_1, index_2)
    assert len(set(cell for cell, _, _ in found)) == len(found)
    print(f"diagonals of {count} by {count} intervals: {cells}")


@pytest.mark.parametrize("count_1, count_2, cells", [
    (3, 2, [(0, 0), (1, 1), (2, 1), (2, 0), (1, 0), (0, 1)]),
    (2, 3, [(0, 0), (1, 1), (1, 2), (1, 0), (0, 2)]),
    (8, 7, [(0, 0), (1, 1), (2, 2), (3, 3), (4, 3), (5, 4), (6, 5), (7, 6), (7, 0), (6, 1), (5, 2), (2, 4), (1, 5),
            (0, 6)]),
    (1, 4, [(0, 0), (0, 1), (0, 2), (0, 3)]),
], ids=["3_by_2", "2_by_3", "8_by_7", "1_by_4"])
def test_between_points_diagonals_of_unequal_axes(count_1, count_2, cells):
    index_1 = [0.01 * (k + 1) ** 2 for k in range(count_1 + 1)]
    index_2 = [0.02 + 0.3 * k for k in range(count_2 + 1)]
    found = constraints.between_points(index_1, index_2, "diagonals")
    assert found == centres(cells, index_1, index_2)

    # each diagonal steps to a neighbouring cell and passes every interval of both axes
    main = cells[:max(count_1, count_2)]
    assert all(abs(k - m) <= 1 and abs(l - n) <= 1 for (k, l), (m, n) in zip(main, main[1:]))
    assert {k for k, _ in main} == set(range(count_1)) and {l for _, l in main} == set(range(count_2))
    print(f"diagonals of {count_1} by {count_2} intervals: {cells}")


@pytest.mark.parametrize("index_1, index_2, pattern, message", [
    (BETWEEN_1, BETWEEN_2, "rows", "between-point pattern 'rows' is not one of diagonals, cells"),
    (BETWEEN_1, [], "rows", "between-point pattern 'rows' is not one of diagonals, cells"),
    ([0.5], BETWEEN_2, "cells", "a table with index_1 [0.5] has no interval"),
    ([0.5], [], "diagonals", "a table with index_1 [0.5] has no interval"),
    (BETWEEN_1, [0.4], "cells", "a table with index_2 [0.4] has no interval"),
], ids=["unknown_pattern", "unknown_pattern_1d", "one_point_index_1", "one_point_line",
        "one_point_index_2"])
def test_between_points_refused(index_1, index_2, pattern, message):
    with pytest.raises(StudyError, match=re.escape(message) + "$"):
        constraints.between_points(index_1, index_2, pattern)
    print(f"{message}: refused")


def written_setup():
    return constraints.read_table(BETWEEN, CELL, dfrtp_arc("setup_rising"), "rise_constraint")


@pytest.mark.parametrize("x, y, position", [
    (0.5, 0.02, (2, 0)), (0.01, 1.1, (0, 3)), (0.2, 0.4, (1, 2)), (0.5 + 0.9e-9, 0.4 - 0.9e-9, (2, 2)),
    (0.5 - 0.9e-9, 0.4 + 0.9e-9, (2, 2)),
])
def test_written_position_on_both_axes(x, y, position):
    assert constraints.written_position(written_setup(), Point("p", x, y)) == position
    print(f"({x}, {y}) at {position}")


def test_written_position_on_a_line():
    table = constraints.read_table(BETWEEN, CELL, dfrtp_arc("min_pulse_width", "CLK", "CLK"), "rise_constraint")
    assert constraints.written_position(table, Point("p", 0.5, 0.0)) == (2, 0)
    assert constraints.written_position(table, Point("p", 1.5, 0.0)) == (3, 0)
    with pytest.raises(StudyError, match=re.escape("the written axis [0.01, 0.2, 0.5, 1.5] holds 0.3 0 times, not once")
                       + "$"):
        constraints.written_position(table, Point("p", 0.3, 0.0))
    print("1-D: 0.5 at (2, 0), 1.5 at (3, 0), 0.3 refused")


@pytest.mark.parametrize("x, y, axis, value", [
    (0.3, 0.4, BETWEEN_1, 0.3), (0.5, 0.3, BETWEEN_2, 0.3),
    (0.5 + 1.1e-9, 0.4, BETWEEN_1, 0.5 + 1.1e-9), (0.5 - 1.1e-9, 0.4, BETWEEN_1, 0.5 - 1.1e-9),
    (0.5, 0.4 + 1.1e-9, BETWEEN_2, 0.4 + 1.1e-9), (0.5, 0.4 - 1.1e-9, BETWEEN_2, 0.4 - 1.1e-9),
], ids=["off_index_1", "off_index_2", "past_above_1", "past_below_1", "past_above_2", "past_below_2"])
def test_written_position_off_the_axis_fails(x, y, axis, value):
    with pytest.raises(StudyError, match=re.escape(f"the written axis {axis} holds {value} 0 times, not once") + "$"):
        constraints.written_position(written_setup(), Point("p", x, y))
    print(f"({x}, {y}): refused")


def cell_holding(axis, value):
    """The interval of an axis whose midpoint the value is."""
    [k] = [k for k in range(len(axis) - 1) if value == pytest.approx((axis[k] + axis[k + 1]) / 2, abs=1e-12)]
    return k


def closed_form(timing_type, table, x, y):
    """The written table at the centre of a cell, the mean of its corners, and the cell."""
    rows = BETWEEN_ROWS[(timing_type, table)]
    k = cell_holding(BETWEEN_1, x)
    if timing_type == "min_pulse_width":
        return (rows[k][0] + rows[k + 1][0]) / 2, (k, 0)
    l = cell_holding(BETWEEN_2, y)
    return (rows[k][l] + rows[k + 1][l] + rows[k][l + 1] + rows[k + 1][l + 1]) / 4, (k, l)


def between_check(monkeypatch, study, library=BETWEEN, moves=None, arcs=None):
    """check_between on the setup and clock pulse arcs of dfrtp_1 with the decks and ngspice stubbed: the direct
    value at each point is the written table's closed form there, moved by moves[(timing_type, table, cell)]."""
    moves = moves or {}
    searched = {}
    monkeypatch.setattr(constraints, "Kit", lambda name: None)
    monkeypatch.setattr(constraints, "extraction_path", lambda study, cell: FIXTURE)
    monkeypatch.setattr(constraints, "make_deck",
                        lambda kit, corner, cell, pasted, label, *rest: SimpleNamespace(label=label))
    monkeypatch.setattr(constraints, "run", lambda decks, build, **options: {deck.label: {} for deck in decks})

    def collect(arc, points, found):
        direct = {}
        for table in arc.tables:
            for point in points:
                value, cell = closed_form(arc.timing_type, table.name, point.x, point.y)
                move = moves.get((arc.timing_type, table.name, cell), lambda written_ns: written_ns)
                direct.setdefault(table.name, {})[point.name] = move(value)
        return direct

    kind = SimpleNamespace(block=lambda arc, points, context: searched.setdefault(arc.key, points), collect=collect)
    monkeypatch.setattr(constraints, "arcs", SimpleNamespace(kind=lambda name: kind))
    cell = SimpleNamespace(short="dfrtp_1", name=CELL, arcs=between_arcs() if arcs is None else arcs)
    plan = SimpleNamespace(cell=cell, corner=SimpleNamespace(name="tt"), context=None)
    return constraints.check_between(study, [plan], library), searched


@pytest.mark.parametrize("pattern, cells", [
    ("diagonals", [(0, 0), (1, 1), (2, 2), (2, 0), (0, 2)]),
    ("cells", [(0, 0), (0, 1), (0, 2), (1, 2), (1, 1), (1, 0), (2, 0), (2, 1), (2, 2)]),
])
def test_check_between_searches_and_reads_between_the_grid_points(monkeypatch, ci_study, pattern, cells):
    result, searched = between_check(monkeypatch, with_profile(ci_study, constraint_between=pattern))
    assert [(point.x, point.y) for point in searched[SETUP_KEY]] == [(x, y) for _, x, y in centres(cells)]
    assert [(point.x, point.y) for point in searched[PULSE_KEY]] == [(x, 0.0) for _, x, _ in centres([(0, 0), (1, 0),
                                                                                                     (2, 0)])]
    assert result["status"] == "pass" and len(result["items"]) == 2 * len(cells) + 2 * 3
    for item in result["items"]:
        timing_type = "min_pulse_width" if item["name"].startswith(PULSE_KEY) else "setup_rising"
        table = item["name"].split("/")[1]
        assert item["table_ps"] == pytest.approx(closed_form(timing_type, table, item["x_ns"], item["y_ns"])[0]
                                                 * 1000, rel=1e-12)
        assert item["error_ps"] == pytest.approx(0.0, abs=1e-9)
    print(result["summary"])


PERCENT_MOVES = [(lambda w: w / 1.05 + 1e-6, "pass"), (lambda w: w / 1.05 - 1e-6, "fail"),
                 (lambda w: w / 0.95 - 1e-6, "pass"), (lambda w: w / 0.95 + 1e-6, "fail")]
FLOOR_MOVES = [(lambda w: w - 0.001999, "pass"), (lambda w: w - 0.002001, "fail"),
               (lambda w: w + 0.001999, "pass"), (lambda w: w + 0.002001, "fail")]


@pytest.mark.parametrize("target, move, status", [
    *[(("setup_rising", "rise_constraint", (1, 1)), move, status) for move, status in PERCENT_MOVES],
    *[(("min_pulse_width", "fall_constraint", (2, 0)), move, status) for move, status in PERCENT_MOVES],
    *[(("setup_rising", "fall_constraint", (0, 2)), move, status) for move, status in FLOOR_MOVES],
], ids=[f"{name}_{side}_{status}" for name in ("setup_percent", "pulse_percent", "setup_floor")
        for side, status in (("low", "inside"), ("low", "past"), ("high", "inside"), ("high", "past"))])
def test_check_between_bound(monkeypatch, ci_study, target, move, status):
    result, _ = between_check(monkeypatch, ci_study, moves={target: move})
    timing_type, table, (k, l) = target
    name = f"{PULSE_KEY if timing_type == 'min_pulse_width' else SETUP_KEY}/{table}/b{k}_{l}"
    [item] = [item for item in result["items"] if item["name"] == name]
    written_ns = closed_form(timing_type, table, item["x_ns"], item["y_ns"])[0]
    assert item["direct_ps"] == pytest.approx(move(written_ns) * 1000, rel=1e-12)
    floor = table == "fall_constraint" and timing_type == "setup_rising"
    assert item["allowed_ps"] == pytest.approx(2.0 if floor else abs(move(written_ns)) * 50, rel=1e-12)
    assert item["status"] == status and result["status"] == status
    assert [entry["name"] for entry in result["items"] if entry["status"] == "fail"] == ([] if status == "pass"
                                                                                         else [name])
    print(f"{name}: written {written_ns * 1000:.4f} ps, searched {item['direct_ps']:.4f} ps, bound "
          f"{item['allowed_ps']:.4f} ps: {status}")


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_check_between_names_the_worst_miss_in_both_orders(monkeypatch, ci_study, first, second):
    # each direct value is moved so that the written value misses it by that many times its 5% bound
    moves = {("setup_rising", "rise_constraint", (0, 0)): lambda w: w / (1 + 0.05 * first),
             ("min_pulse_width", "rise_constraint", (1, 0)): lambda w: w / (1 + 0.05 * second)}
    result, _ = between_check(monkeypatch, ci_study, moves=moves)
    worst = f"{SETUP_KEY}/rise_constraint/b0_0" if first > second else f"{PULSE_KEY}/rise_constraint/b1_0"
    assert result["status"] == "fail"
    assert result["summary"] == ("14 of 16 values between the grid points (diagonals) within 5% or 2 ps of a direct "
                                 "search on the pasted extraction, each by its own criterion; worst "
                                 f"{worst} at 2.50 times its bound")
    print(result["summary"])


def remove_group(text, pin, table):
    """The case library without one table group of a pin."""
    start = text.index(f'{table} ("constraint_4', text.index(f'pin ("{pin}")'))
    end = text.index("}", start) + 1
    return text[:start] + text[end:]


@pytest.mark.parametrize("change, message", [
    (lambda text: remove_group(text, "D", "fall_constraint"),
     "{path}: " + CELL + " has 0 fall_constraint on D from CLK (setup_rising)"),
    (lambda text: remove_group(text, "CLK", "rise_constraint"),
     "{path}: " + CELL + " has 0 rise_constraint on CLK from CLK (min_pulse_width)"),
    (lambda text: text.replace('"0.1149, 0.1247, 0.1358, 0.1743"', '"0.1149, abc, 0.1358, 0.1743"'),
     "{path}: " + CELL + " D setup_rising rise_constraint values holds a value that is not a number: "
     "'0.1149, abc, 0.1358, 0.1743'"),
    (lambda text: text.replace('"0.1056, 0.115, 0.1254, 0.1618"', '"0.1056, 0.115, 0.1254"'),
     "{path}: " + CELL + " D setup_rising rise_constraint: values are not 4 by 4"),
    (lambda text: text.replace('"0.211, 0.2308, 0.265, 0.405"', '"0.211, 0.2308, 0.265"'),
     "{path}: " + CELL + " CLK min_pulse_width rise_constraint: values are not 4 by 1"),
    (lambda text: text.replace('index_2 ("0.02, 0.2, 0.4, 1.1");', 'index_2 ("0.02, 0.2, 0.5, 1.1");', 1),
     SETUP_KEY + ": the written tables do not share their axes"),
    (lambda text: text[:len(text) // 2], "{path} is not Liberty: "),
], ids=["setup_table_missing", "pulse_table_missing", "word_in_values", "short_row", "short_line", "unshared_axes",
        "truncated"])
def test_check_between_refuses_a_written_library(monkeypatch, ci_study, tmp_path, change, message):
    path = tmp_path / "between.lib"
    path.write_text(change(BETWEEN.read_text()))
    expected = re.escape(message.format(path=path))
    with pytest.raises(StudyError, match=expected + ("" if message.endswith(": ") else "$")):
        between_check(monkeypatch, ci_study, library=path)
    print(f"{message.format(path=path.name)}: refused")


def test_check_between_refuses_a_missing_library_and_nothing_to_check(monkeypatch, ci_study, tmp_path):
    with pytest.raises(StudyError, match=re.escape(f"library missing: {tmp_path / 'absent.lib'}") + "$"):
        between_check(monkeypatch, ci_study, library=tmp_path / "absent.lib")
    delay = next(arc for arc in config.load_cell(ROOT, "dfrtp_1").arcs if arc.key == KEY)
    with pytest.raises(StudyError, match=re.escape("constraint between points: no constraint arc to check") + "$"):
        between_check(monkeypatch, ci_study, arcs=[delay])
    print("a missing library and a cell without searched arcs: refused")


# held-out sigma

def written_sigma(drop=None):
    tables = {"early": (INDEX_1, INDEX_2, EARLY), "late": (INDEX_1, INDEX_2, LATE)}
    if drop:
        del tables[drop]
    return {"ocv_sigma_cell_rise": tables}


def direct_at(i, j, early, late, name="g1_1"):
    return {"cell_rise": {name: {"early": early, "late": late, "x": INDEX_1[i], "y": INDEX_2[j]}}}


@pytest.mark.parametrize("sigma_type", ["early", "late"])
@pytest.mark.parametrize("offset_ps, status", [(0.99, "pass"), (-0.99, "pass"), (1.01, "fail"), (-1.01, "fail")])
def test_heldout_bound(sigma_type, offset_ps, status):
    i, j = 1, 2
    early, late = EARLY[i][j], LATE[i][j]

    # move the direct value so the table sits offset_ps away from it
    if sigma_type == "early":
        early -= offset_ps / 1000.0
    else:
        late -= offset_ps / 1000.0
    items = heldout.compare(written_sigma(), direct_at(i, j, early, late), BOUND_NS, KEY)
    by_type = {item["name"].split("/")[2]: item for item in items}
    assert set(by_type) == {"early", "late"}
    assert by_type[sigma_type]["status"] == status
    assert by_type[sigma_type]["error_ps"] == pytest.approx(offset_ps, abs=1e-9)
    other = "late" if sigma_type == "early" else "early"
    assert by_type[other]["status"] == "pass"
    print(f"{sigma_type} {offset_ps:+.2f} ps: {status}")


def test_heldout_missing_late_fails():
    items = heldout.compare(written_sigma(drop="late"), direct_at(1, 1, EARLY[1][1], LATE[1][1]), BOUND_NS, KEY)
    by_type = {item["name"].split("/")[2]: item for item in items}
    assert by_type["early"]["status"] == "pass"
    assert by_type["late"]["status"] == "fail"
    assert "ocv_sigma_cell_rise with sigma_type late" in by_type["late"]["reason"]
    print("missing late table fails at its point, early is still compared")


def test_heldout_missing_table_fails():
    direct = {"cell_fall": direct_at(1, 1, 0.005, 0.006)["cell_rise"]}
    items = heldout.compare(written_sigma(), direct, BOUND_NS, KEY)
    assert [item["status"] for item in items] == ["fail", "fail"]
    assert all("no ocv_sigma_cell_fall" in item["reason"] for item in items)
    print("missing ocv_sigma_cell_fall fails early and late")


@pytest.mark.parametrize("x, y, axis", [(0.07, INDEX_2[1], "index_1"), (INDEX_1[1], 0.011, "index_2")])
def test_heldout_point_off_index_raises(x, y, axis):
    direct = {"cell_rise": {"g9_9": {"early": 0.005, "late": 0.006, "x": x, "y": y}}}
    with pytest.raises(StudyError, match=f"is not on the {axis}"):
        heldout.compare(written_sigma(), direct, BOUND_NS, KEY)
    print(f"point ({x}, {y}) off the {axis} raises")


# held-out sigma check over the arcs of a profile

ARCS = CASES / "heldout_arcs.lib"
SETUP = "dfrtp_1:D:CLK:setup_rising"
SETUP_INDEX_1 = [0.01, 0.5, 1.5]
SETUP_INDEX_2 = [0.02, 0.4, 1.1]


@pytest.fixture(scope="module")
def ci_study():
    return config.load(ROOT, "ci", cells=["dfrtp_1"])


def with_profile(study, **changes):
    return dataclasses.replace(study, profile=dataclasses.replace(study.profile, **changes))


def sampled(study, method, tables, sensitivity=None):
    """Results of dfrtp_1 whose samples name these arcs and tables; their values come from a stubbed direct sigma."""
    samples = {method: {key: {table: None for table in names} for key, names in tables.items()}} if tables else {}
    return SimpleNamespace(plan=SimpleNamespace(cell=study.cells["dfrtp_1"]), samples=samples,
                           sensitivity=sensitivity or {})


def stub_direct(monkeypatch, found):
    """Direct sigma by (arc key, table), standing in for the samples."""
    monkeypatch.setattr(heldout, "direct_sigma", lambda results, method, key, table: found[(key, table)])


def setup_at(i, j, early_offset_ps=0.0):
    early = [[0.0031, 0.0032, 0.0033], [0.0034, 0.0035, 0.0036], [0.0037, 0.0038, 0.0039]]
    late = [[0.0041, 0.0042, 0.0043], [0.0044, 0.0045, 0.0046], [0.0047, 0.0048, 0.0049]]
    return {f"g{i}_{j}": {"early": early[i][j] - early_offset_ps / 1000.0, "late": late[i][j],
                          "x": SETUP_INDEX_1[i], "y": SETUP_INDEX_2[j]}}


def both_arcs(monkeypatch):
    stub_direct(monkeypatch, {(KEY, "cell_rise"): direct_at(1, 1, EARLY[1][1], LATE[1][1])["cell_rise"],
                              (SETUP, "rise_constraint"): setup_at(1, 1),
                              (SETUP, "fall_constraint"): setup_at(1, 1)})


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("first_ps, second_ps", [(0.4, -0.7), (0.7, -0.4), (-0.3, 0.6)])
def test_heldout_check_worst_in_both_orders(monkeypatch, ci_study, reverse, first_ps, second_ps):
    study = with_profile(ci_study, sigma_arcs=(KEY,))
    points = {}
    for (i, j), offset_ps in (((1, 1), first_ps), ((2, 2), second_ps)):
        points.update(direct_at(i, j, EARLY[i][j] - offset_ps / 1000.0, LATE[i][j], f"g{i}_{j}")["cell_rise"])
    if reverse:
        points = dict(reversed(list(points.items())))
    stub_direct(monkeypatch, {(KEY, "cell_rise"): points})
    result = heldout.check(study, [sampled(study, "kit_mc", {KEY: ["cell_rise"]})], CASES / "heldout_sigma.lib")
    worst_name, worst_ps = max((("g1_1", first_ps), ("g2_2", second_ps)), key=lambda entry: abs(entry[1]))
    assert result["status"] == "pass"
    assert result["summary"] == (f"4 of 4 entries within 1 ps; worst {KEY}/ocv_sigma_cell_rise/early/{worst_name} "
                                 f"at {worst_ps:+.3f} ps")
    print(result["summary"])


def test_heldout_check_nothing_carries_sigma(ci_study):
    study = with_profile(ci_study, sigma_arcs=())
    with pytest.raises(StudyError, match=re.escape("held-out sigma: no arc carries sigma, so nothing was compared")
                       + "$"):
        heldout.check(study, [sampled(study, "kit_mc", {})], ARCS)
    print("a profile without sigma arcs: refused")


def test_heldout_check_library_holds_none_of_the_tables(monkeypatch, ci_study):
    study = with_profile(ci_study, sigma_arcs=(KEY,))
    stub_direct(monkeypatch, {(KEY, "cell_fall"): direct_at(1, 1, 0.005, 0.006)["cell_rise"]})
    with pytest.raises(StudyError, match=re.escape("held-out sigma: the library holds none of the sigma tables the "
                                                   "samples give, so nothing was compared") + "$"):
        heldout.check(study, [sampled(study, "kit_mc", {KEY: ["cell_fall"]})], ARCS)
    print("samples of cell_fall against a library of ocv_sigma_cell_rise only: refused")


def test_heldout_check_named_arc_without_samples_fails(monkeypatch, ci_study):
    both_arcs(monkeypatch)
    result = heldout.check(ci_study, [sampled(ci_study, "kit_mc", {KEY: ["cell_rise"]})], ARCS)
    assert result["status"] == "fail"
    failed = [item for item in result["items"] if item["status"] == "fail"]
    assert failed == [{"name": SETUP, "status": "fail",
                       "reason": f"the profile names {SETUP} for kit_mc sigma, but no kit_mc samples of it were "
                                 f"gathered"}]
    assert result["summary"].endswith(f"; no kit_mc samples of {SETUP}")
    print(result["summary"])


def test_heldout_check_named_arc_without_samples_alone_raises(ci_study):
    study = with_profile(ci_study, sigma_arcs=(f"{SETUP}/rise_constraint",))
    with pytest.raises(StudyError, match=re.escape(f"held-out sigma: no kit_mc samples of {SETUP}, so nothing was "
                                                   f"compared") + "$"):
        heldout.check(study, [sampled(study, "kit_mc", {})], ARCS)
    print("the only named arc without samples: refused, naming it")


def test_heldout_check_arc_not_named_is_not_required(monkeypatch, ci_study):
    study = with_profile(ci_study, sigma_arcs=(KEY,))
    both_arcs(monkeypatch)
    result = heldout.check(study, [sampled(study, "kit_mc", {KEY: ["cell_rise"]})], ARCS)
    assert result["status"] == "pass"
    assert all("error_ps" in item for item in result["items"]) and len(result["items"]) == 2
    print(result["summary"])


@pytest.mark.parametrize("named, status", [((KEY, SETUP), "fail"), ((KEY, f"{SETUP}/rise_constraint"), "pass")],
                         ids=["both_tables_named", "rise_constraint_named"])
def test_heldout_check_named_table_without_samples(monkeypatch, ci_study, named, status):
    study = with_profile(ci_study, sigma_arcs=named)
    both_arcs(monkeypatch)
    result = heldout.check(study, [sampled(study, "kit_mc", {KEY: ["cell_rise"], SETUP: ["rise_constraint"]})], ARCS)
    assert result["status"] == status
    failed = [item["name"] for item in result["items"] if item["status"] == "fail"]
    assert failed == ([f"{SETUP}/fall_constraint"] if status == "fail" else [])
    assert len([item for item in result["items"] if "error_ps" in item]) == 4
    print(f"{', '.join(named)}: {result['summary']}")


def test_heldout_check_setup_sigma_past_the_bound_fails(monkeypatch, ci_study):
    stub_direct(monkeypatch, {(KEY, "cell_rise"): direct_at(1, 1, EARLY[1][1], LATE[1][1])["cell_rise"],
                              (SETUP, "rise_constraint"): setup_at(1, 1, early_offset_ps=-1.01)})
    result = heldout.check(ci_study, [sampled(ci_study, "kit_mc", {KEY: ["cell_rise"], SETUP: ["rise_constraint"]})],
                           ARCS)
    assert result["status"] == "fail"
    assert [item["name"] for item in result["items"] if item["status"] == "fail"] == [
        f"{SETUP}/ocv_sigma_rise_constraint/early/g1_1"]
    assert f"worst {SETUP}/ocv_sigma_rise_constraint/early/g1_1 at -1.010 ps" in result["summary"]
    print(result["summary"])


def test_heldout_check_generated_method_needs_only_its_own_arcs(monkeypatch, ci_study):
    both_arcs(monkeypatch)
    result = heldout.check(ci_study, [sampled(ci_study, "gauss_vt", {KEY: ["cell_rise"]})], ARCS, "gauss_vt")
    assert result["status"] == "pass" and len(result["items"]) == 2
    with pytest.raises(StudyError, match=re.escape(f"held-out sigma: no gauss_vt samples of {KEY}, so nothing was "
                                                   f"compared") + "$"):
        heldout.check(ci_study, [sampled(ci_study, "gauss_vt", {})], ARCS, "gauss_vt")
    print("gauss_vt needs CLK to Q only, and fails without it")


@pytest.mark.parametrize("model, status", [(True, "pass"), (False, "fail")], ids=["half_differences", "none"])
def test_heldout_check_sensitivity_needs_its_half_differences(monkeypatch, ci_study, model, status):
    both_arcs(monkeypatch)
    models = {KEY: {"cell_rise": "half differences"}} if model else {}
    results = sampled(ci_study, "sensitivity", {KEY: ["cell_rise"]}, sensitivity=models)
    if status == "pass":
        assert heldout.check(ci_study, [results], ARCS, "sensitivity")["status"] == "pass"
    else:
        with pytest.raises(StudyError, match=re.escape(f"held-out sigma: no sensitivity samples of {KEY}/cell_rise, "
                                                       f"so nothing was compared") + "$"):
            heldout.check(ci_study, [results], ARCS, "sensitivity")
    print(f"sensitivity samples with{'' if model else 'out'} half differences: {status}")


def test_heldout_check_refuses_a_method_the_profile_does_not_run(ci_study):
    study = with_profile(ci_study, methods=["kit_mc"])
    with pytest.raises(StudyError, match=re.escape("held-out sigma: profile ci runs no method gld") + "$"):
        heldout.check(study, [sampled(study, "gld", {})], ARCS, "gld")
    print("gld outside the profile: refused")


FULL_KIT = {KEY: (), "dfrtp_1:Q:RESET_B:clear": (), SETUP: ("rise_constraint", "fall_constraint"),
            "dfrtp_1:D:CLK:hold_rising": ("rise_constraint", "fall_constraint")}


@pytest.mark.parametrize("profile, method, changes, required", [
    ("ci", "kit_mc", {}, {KEY: (), SETUP: ("rise_constraint",)}),
    ("ci", "gauss_vt", {}, {KEY: ()}),
    ("ci", "sensitivity", {}, {KEY: ()}),
    ("ci", "gld", {"sigma_arcs": (f"{SETUP}/rise_constraint",)}, {}),
    ("full", "kit_mc", {}, FULL_KIT),
    ("full", "corr_gauss", {}, {KEY: ()}),
    ("full", "sensitivity", {}, {KEY: ()}),
], ids=["ci_kit_mc", "ci_gauss_vt", "ci_sensitivity", "ci_gld_setup_only", "full_kit_mc", "full_corr_gauss",
        "full_sensitivity"])
def test_heldout_required_arcs(profile, method, changes, required):
    study = config.load(ROOT, profile, cells=["dfrtp_1"])
    study = with_profile(study, **changes)
    assert heldout.required_arcs(study, study.cells["dfrtp_1"], method) == required
    print(f"{profile} {method}: {', '.join(required) or 'none'}")


@pytest.mark.parametrize("profile", ["ci", "full"])
def test_heldout_required_arcs_are_the_arcs_characterised(profile):
    study = config.load(ROOT, profile)
    for cell in study.cells.values():
        # the arcs whose kit_mc samples characterise plans, and those the generated methods run
        kit = {arc.key: study.profile.sigma_tables(arc) if arc.kind == "constraint" else ()
               for arc in cell.arcs if (arc.kind in characterise.KIT_DELAYS and study.profile.carries_sigma(arc))
               or (arc.kind == "constraint" and study.profile.sigma_tables(arc))}
        generated = {arc.key: () for arc in characterise.method_arcs(study, cell)}
        assert heldout.required_arcs(study, cell, "kit_mc") == kit
        for method in study.generated:
            assert heldout.required_arcs(study, cell, method) == generated
        print(f"{profile} {cell.short}: kit_mc {len(kit)} arcs, each generated method {len(generated)}")


def read_case(path):
    return heldout.read_sigma(path, CELL, "Q", "CLK", "rising_edge")


def test_read_sigma_case():
    found = read_case(CASES / "heldout_sigma.lib")
    assert found == {"ocv_sigma_cell_rise": written_sigma()["ocv_sigma_cell_rise"]}
    print("case library read")


def test_read_sigma_truncated_raises(tmp_path):
    text = (CASES / "heldout_sigma.lib").read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(StudyError, match="is not Liberty"):
        read_case(path)
    print("truncated Liberty raises")


@pytest.mark.parametrize("old, new, message", [
    pytest.param('"0.0047, 0.0061, 0.0102"', '"0.0047, abc, 0.0102"',
                 "{path}: " + CELL + " ocv_sigma_cell_rise (early) values holds a value that is not a number: "
                 "'0.0047, abc, 0.0102'", id="word_in_values"),
    pytest.param('index_1 ("0.02, 0.3, 1.2");', "",
                 "{path}: " + CELL + " ocv_sigma_cell_rise (early) index_1 is missing", id="index_1_missing"),
    pytest.param('"0.0069, 0.0084, 0.0131"', '"0.0069, 0.0084"',
                 "{path}: " + CELL + " ocv_sigma_cell_rise (early): values are not 3 by 3", id="short_row"),
    pytest.param('sigma_type : "late";', 'sigma_type : "median";',
                 "{path}: ocv_sigma_cell_rise has sigma_type 'median'", id="unknown_sigma_type"),
    pytest.param('sigma_type : "late";', 'sigma_type : "early";',
                 "{path}: two ocv_sigma_cell_rise groups with sigma_type early", id="two_early"),
])
def test_read_sigma_garbled_raises(tmp_path, old, new, message):
    text = (CASES / "heldout_sigma.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=re.escape(message.format(path=path)) + "$"):
        read_case(path)
    print(f"{old!r} as {new!r} raises")


def test_read_sigma_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match="library missing"):
        read_case(tmp_path / "absent.lib")
    print("missing Liberty raises")


def test_read_sigma_unknown_cell_raises():
    with pytest.raises(StudyError, match="no cell sky130_fd_sc_hd__dfxtp_1"):
        heldout.read_sigma(CASES / "heldout_sigma.lib", "sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "rising_edge")
    print("unknown cell raises")


# open items list

def test_pending_list_of_project_passes():
    result = pending.check(PENDING)
    assert result["status"] == "pass", result["summary"]
    print(result["summary"])


def with_row(tmp_path, row):
    path = tmp_path / "pending"
    shutil.copy(PENDING, path)
    with open(path, "a") as handle:
        handle.write(row + "\n")
    return path


@pytest.mark.parametrize("row, key", [
    ("study:check:held_out_sigma  1 ps missed", "study:check:held_out_sigma"),
    ("anvil_spread:reference  the reference misses", "anvil_spread:reference"),
    ("anvil_spread:reference:tt/extracted  the extracted reference misses", "anvil_spread:reference:tt/extracted"),
    ("study:check:constraint_values  one centre value is off", "study:check:constraint_values"),
    ("study:check:timed_path  the path is off", "study:check:timed_path"),
    ("study:*  x", "study:*"),
    ("anvil_spread:*  x", "anvil_spread:*"),
    ("STUDY:CHECK:HELD_OUT_SIGMA  upper case", "STUDY:CHECK:HELD_OUT_SIGMA"),
])
def test_pending_gate_row_fails(tmp_path, row, key):
    result = pending.check(with_row(tmp_path, row))
    assert result["status"] == "fail"
    assert [item["name"] for item in result["items"]] == [key]
    print(f"{key}: fail")


def test_pending_row_without_reason_raises(tmp_path):
    path = with_row(tmp_path, "study:check:mapping")
    number = len(path.read_text().splitlines())
    with pytest.raises(StudyError, match=f"line {number}: a row needs a key and a reason"):
        pending.check(path)
    print(f"row without reason on line {number} raises")


def test_pending_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match="open items list missing"):
        pending.check(tmp_path / "pending")
    print("missing open items list raises")


# sigma tables left out of the library by the list of misses

def test_left_out_reads_sigma_table_misses():
    from anvil_spread.checks import pending

    rows = [("study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constraint", "misses by 1.2 ps"),
            ("study:miss:dfrtp_1:Q:RESET_B:clear:cell_fall", "misses"),
            ("study:miss:*", "a method, arc, cell or test case that misses"),
            ("study:miss:sdfxtp_2:Q:CLK:rising_edge:cell_rise", "a cell not in this run"),
            ("study:undecided:gld", "undecided")]
    assert pending.left_out(rows, {"dfrtp_1", "dlclkp_4"}) == {
        ("dlclkp_4:GATE:CLK:hold_rising", "fall_constraint"), ("dfrtp_1:Q:RESET_B:clear", "cell_fall")}
    print("two sigma tables left out; wildcard, other cells and other rows ignored")


@pytest.mark.parametrize("key", ["study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constrain",
                                 "study:miss:dlclkp_4:GATE:CLK:hold_rising",
                                 "study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constraint:late"],
                         ids=["misspelt_table", "no_table", "extra_field"])
def test_left_out_refuses_garbled_miss_rows(key):
    from anvil_spread.checks import pending

    with pytest.raises(StudyError, match="study:miss:CELL"):
        pending.left_out([(key, "misses")], {"dlclkp_4"})
    print(f"{key}: refused")


# constraint tables against a search from the other history

HISTORY_LIB = CASES / "constraint_history.lib"
HISTORY_AXIS = [0.01, 0.5, 1.5]
HISTORY_ROWS = {
    ("dlxtn_1", "rise_constraint"): [[-0.0123, -0.0051, 0.0102], [-0.0087, 0.0016, 0.0189], [0.0034, 0.0121, 0.0274]],
    ("dlxtn_1", "fall_constraint"): [[0.0211, 0.0347, 0.0622], [0.0298, 0.0433, 0.0719], [0.0455, 0.0601, 0.0903]],
    ("dlclkp_4", "rise_constraint"): [[0.1432, 0.1687, 0.2311], [0.1565, 0.1802, 0.2468], [0.1893, 0.2150, 0.2874]],
}
LATCH_HOLD = "dlxtn_1:D:GATE_N:hold_rising"
GATE_HOLD = "dlclkp_4:GATE:CLK:hold_rising"
HISTORY_SUMMARY = ("of 2 tables within 5% or 2 ps of a direct search on the pasted extraction after a set-up pulse "
                   "that stored the level other than the output's starting level; worst ")


def read_linearly(rows, x, y):
    """A 3 by 3 case table on HISTORY_AXIS, read linearly in both slews inside its grid."""
    k = 0 if x <= HISTORY_AXIS[1] else 1
    l = 0 if y <= HISTORY_AXIS[1] else 1
    t = (x - HISTORY_AXIS[k]) / (HISTORY_AXIS[k + 1] - HISTORY_AXIS[k])
    u = (y - HISTORY_AXIS[l]) / (HISTORY_AXIS[l + 1] - HISTORY_AXIS[l])
    return ((1 - t) * (1 - u) * rows[k][l] + (1 - t) * u * rows[k][l + 1] + t * (1 - u) * rows[k + 1][l]
            + t * u * rows[k + 1][l + 1])


def history_context(study):
    from anvil_spread.arcs import Context
    from anvil_spread.conditions import Conditions, Thresholds

    thresholds = Thresholds(0.9, 0.9, 0.9, 0.9, 0.36, 1.44, 0.36, 1.44)
    return Context(conditions=Conditions(1.8, 25.0, thresholds, 1.0 / 0.6), fast_slew=0.01, search=study.search,
                   criteria=study.criteria, constraint_load=0.0005)


def history_check(monkeypatch, study, cells=("dlxtn_1", "dlclkp_4"), library=HISTORY_LIB, moves=None):
    """check_history with the real search blocks and a stubbed ngspice run: each direct search finds the case
    table read linearly at its point by read_linearly, moved by moves[(cell, table, point name)]. Returns the result and the
    decks, each with the search names of its block."""
    moves = moves or {}
    points = study.history_check["points"]
    decks = []
    monkeypatch.setattr(constraints, "Kit", lambda name: None)
    monkeypatch.setattr(constraints, "extraction_path", lambda study, cell: FIXTURE)

    def make_deck(kit, corner, cell, pasted, label, seed, mc, blocks):
        assert pasted == FIXTURE.read_text() and (seed, mc) == (1, 0)
        [block] = blocks
        deck = SimpleNamespace(label=label, short=cell.short, names=block.names)
        decks.append(deck)
        return deck

    def run(chosen, build, **options):
        measured = {}
        for deck in chosen:
            table = deck.label.rsplit("/", 1)[1]
            found = {}
            for name in deck.names:
                point_name, last = name.split(".")[0], name.split(".")[-1]
                if last != table:
                    found[name] = 1.0
                    continue
                x, y = points[int(point_name[1:])]
                written_ns = read_linearly(HISTORY_ROWS[(deck.short, table)], x, y)
                found[name] = moves.get((deck.short, table, point_name), lambda w: w)(written_ns) * 1e-9
            measured[deck.label] = found
        return measured

    monkeypatch.setattr(constraints, "make_deck", make_deck)
    monkeypatch.setattr(constraints, "run", run)
    context = history_context(study)
    plans = [SimpleNamespace(cell=study.cells[short], corner=SimpleNamespace(name="tt"), context=context)
             for short in cells]
    return constraints.check_history(study, plans, library), decks


@pytest.fixture(scope="module")
def history_study():
    return config.load(ROOT, "ci")


def values_of(decks):
    return [name for deck in decks for name in deck.names if name.split(".")[-1].endswith("_constraint")]


def test_check_history_searches_each_table_from_the_other_history(monkeypatch, history_study):
    result, decks = history_check(monkeypatch, history_study)
    cells = history_study.cells
    arcs_by_key = {arc.key: arc for short in ("dlxtn_1", "dlclkp_4") for arc in cells[short].arcs}
    assert [deck.label for deck in decks] == [
        f"dlxtn_1/tt/history/{characterise.arc_tag(arcs_by_key[LATCH_HOLD])}/rise_constraint",
        f"dlclkp_4/tt/history/{characterise.arc_tag(arcs_by_key[GATE_HOLD])}/rise_constraint"]

    # one chain from stored_1 over the three points, because both tables keep Q at 0
    assert values_of(decks) == [f"h{k}.stored_1.rise_constraint" for k in range(3)] * 2
    assert result["status"] == "pass" and len(result["items"]) == 6
    for item in result["items"]:
        key, table, history, point = item["name"].split("/")
        short = key.split(":")[0]
        assert (table, history) == ("rise_constraint", "stored_1")
        assert (item["x_ns"], item["y_ns"]) == history_study.history_check["points"][int(point[1:])]
        assert item["table_ps"] == pytest.approx(read_linearly(HISTORY_ROWS[(short, table)], item["x_ns"], item["y_ns"])
                                                 * 1000, rel=1e-9, abs=1e-9)
        assert item["error_ps"] == pytest.approx(0.0, abs=1e-9) and item["criterion"] == "still"
    assert result["summary"].startswith("6 of 6 values " + HISTORY_SUMMARY)
    print(result["summary"])


@pytest.mark.parametrize("target, move, status", [
    *[(("dlclkp_4", "rise_constraint", "h0"), move, status) for move, status in PERCENT_MOVES],
    *[(("dlclkp_4", "rise_constraint", "h2"), move, status) for move, status in PERCENT_MOVES],
    *[(("dlxtn_1", "rise_constraint", "h2"), move, status) for move, status in FLOOR_MOVES],
    *[(("dlxtn_1", "rise_constraint", "h0"), move, status) for move, status in FLOOR_MOVES],
], ids=[f"{name}_{side}_{status}" for name in ("gate_percent_grid", "gate_percent_between", "latch_floor_between",
                                              "latch_floor_grid")
        for side, status in (("low", "inside"), ("low", "past"), ("high", "inside"), ("high", "past"))])
def test_check_history_bound(monkeypatch, history_study, target, move, status):
    result, _ = history_check(monkeypatch, history_study, moves={target: move})
    short, table, point = target
    name = f"{LATCH_HOLD if short == 'dlxtn_1' else GATE_HOLD}/{table}/stored_1/{point}"
    [item] = [item for item in result["items"] if item["name"] == name]
    written_ns = read_linearly(HISTORY_ROWS[(short, table)], item["x_ns"], item["y_ns"])
    assert item["direct_ps"] == pytest.approx(move(written_ns) * 1000, rel=1e-12)
    assert item["allowed_ps"] == pytest.approx(2.0 if short == "dlxtn_1" else abs(move(written_ns)) * 50, rel=1e-12)
    assert item["status"] == status and result["status"] == status
    assert [entry["name"] for entry in result["items"] if entry["status"] == "fail"] == ([] if status == "pass"
                                                                                         else [name])
    print(f"{name}: written {written_ns * 1000:.4f} ps, searched {item['direct_ps']:.4f} ps, bound "
          f"{item['allowed_ps']:.4f} ps: {status}")


@pytest.mark.parametrize("first, second", [(1.5, 2.5), (2.5, 1.5)])
def test_check_history_names_the_worst_miss_in_both_orders(monkeypatch, history_study, first, second):
    # the clock gate's value misses by `first` times its 5% bound, the latch's by `second` times its 2 ps floor
    moves = {("dlclkp_4", "rise_constraint", "h1"): lambda w: w / (1 + 0.05 * first),
             ("dlxtn_1", "rise_constraint", "h0"): lambda w: w + 0.002 * second}
    result, _ = history_check(monkeypatch, history_study, moves=moves)
    worst = (f"{GATE_HOLD}/rise_constraint/stored_1/h1 at (1.5, 1.5)" if first > second
             else f"{LATCH_HOLD}/rise_constraint/stored_1/h0 at (0.5, 0.5)")
    assert result["status"] == "fail"
    assert result["summary"] == f"4 of 6 values {HISTORY_SUMMARY}{worst} ns, 2.50 times its bound"
    print(result["summary"])


@pytest.mark.parametrize("cells, checked, left", [
    (["dfrtp_1", "dlxtn_1"], LATCH_HOLD, f"{GATE_HOLD}/rise_constraint"),
    (["dfrtp_1", "dlclkp_4"], GATE_HOLD, f"{LATCH_HOLD}/rise_constraint"),
], ids=["without_dlclkp_4", "without_dlxtn_1"])
def test_check_history_names_the_tables_a_narrowed_run_left_out(monkeypatch, cells, checked, left):
    study = config.load(ROOT, "ci", cells=cells)
    result, decks = history_check(monkeypatch, study, cells=[cell for cell in cells if cell != "dfrtp_1"])
    assert len(decks) == 1 and result["status"] == "pass"
    assert [item["name"] for item in result["items"]] == [f"{checked}/rise_constraint/stored_1/h{k}"
                                                          for k in range(3)]
    assert result["summary"].startswith("3 of 3 values of 1 tables within ")
    assert result["summary"].endswith(f"; not checked, their cells are not in this run: {left}")
    print(result["summary"])


def test_check_history_with_no_table_in_the_run_raises(monkeypatch):
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    with pytest.raises(StudyError, match=re.escape("history check: no table it names is characterised in this run")
                       + "$"):
        history_check(monkeypatch, study, cells=["dfrtp_1"])
    print("a run of dfrtp_1 alone: refused")


def test_check_history_of_a_fall_constraint_searches_stored_0(monkeypatch, history_study):
    study = dataclasses.replace(history_study, history_check={
        "tables": ((LATCH_HOLD, "fall_constraint"),), "points": history_study.history_check["points"]})
    result, decks = history_check(monkeypatch, study, cells=["dlxtn_1"])
    assert values_of(decks) == [f"h{k}.stored_0.fall_constraint" for k in range(3)]
    assert [item["name"] for item in result["items"]] == [f"{LATCH_HOLD}/fall_constraint/stored_0/h{k}"
                                                          for k in range(3)]
    assert result["status"] == "pass"
    print("Q held at 1: the other history stores 0")


@pytest.mark.parametrize("criterion, q, history", [("still", 0, "stored_1"), ("still", 1, "stored_0"),
                                                   ("pushout", 1, "stored_1"), ("pushout", 0, "stored_0")])
def test_other_history_stores_the_level_the_output_does_not_start_at(criterion, q, history):
    table = config.ArcTable("rise_constraint", criterion, q)
    assert constraints.other_history(table) == history
    print(f"{criterion} to {q}, starting at {table.q_start}: {history}")


@pytest.mark.parametrize("tables, cells, message", [
    (((GATE_HOLD, "rise_constraint"),), ["dlxtn_1"], "history check: no cell plan of dlclkp_4"),
    ((("dlxtn_1:D:GATE_N:hold_falling", "rise_constraint"),), ["dlxtn_1"],
     "history check: dlxtn_1 has no constraint arc dlxtn_1:D:GATE_N:hold_falling"),
], ids=["no_plan", "no_arc"])
def test_check_history_refuses_a_table_it_cannot_search(monkeypatch, history_study, tables, cells, message):
    study = dataclasses.replace(history_study, history_check={"tables": tables,
                                                              "points": history_study.history_check["points"]})
    with pytest.raises(StudyError, match=re.escape(message) + "$"):
        history_check(monkeypatch, study, cells=cells)
    print(f"{message}: refused")


def drop_group(text, cell, table):
    """The case library without one table group of a cell."""
    start = text.index(f'{table} ("constraint_3_3")', text.index(f'cell ("sky130_fd_sc_hd__{cell}")'))
    return text[:start] + text[text.index("}", start) + 1:]


@pytest.mark.parametrize("change, message", [
    (lambda text: drop_group(text, "dlclkp_4", "rise_constraint"),
     "{path}: sky130_fd_sc_hd__dlclkp_4 has 0 rise_constraint on GATE from CLK (hold_rising)"),
    (lambda text: drop_group(text, "dlxtn_1", "rise_constraint"),
     "{path}: sky130_fd_sc_hd__dlxtn_1 has 0 rise_constraint on D from GATE_N (hold_rising)"),
    (lambda text: text.replace('timing_type : "hold_rising";', 'timing_type : "setup_rising";', 1),
     "{path}: sky130_fd_sc_hd__dlxtn_1 has 0 timing groups GATE_N to D (hold_rising)"),
    (lambda text: text.replace('cell ("sky130_fd_sc_hd__dlclkp_4")', 'cell ("sky130_fd_sc_hd__dlclkp_1")'),
     "{path}: no cell sky130_fd_sc_hd__dlclkp_4"),
    (lambda text: text.replace('"0.1565, 0.1802, 0.2468"', '"0.1565, 0.1802"'),
     "{path}: sky130_fd_sc_hd__dlclkp_4 GATE hold_rising rise_constraint: values are not 3 by 3"),
], ids=["gate_table_missing", "latch_table_missing", "latch_timing_missing", "gate_cell_missing", "short_row"])
def test_check_history_refuses_a_written_library_without_the_table(monkeypatch, history_study, tmp_path, change,
                                                                   message):
    path = tmp_path / "history.lib"
    path.write_text(change(HISTORY_LIB.read_text()))
    with pytest.raises(StudyError, match=re.escape(message.format(path=path)) + "$"):
        history_check(monkeypatch, history_study, library=path)
    print(f"{message.format(path=path.name)}: refused")


def test_check_history_refuses_a_missing_library(monkeypatch, history_study, tmp_path):
    with pytest.raises(StudyError, match=re.escape(f"library missing: {tmp_path / 'absent.lib'}") + "$"):
        history_check(monkeypatch, history_study, library=tmp_path / "absent.lib")
    print("a missing library: refused")


# the between-point check after the history change

def test_check_between_still_runs(monkeypatch, ci_study):
    result, _ = between_check(monkeypatch, ci_study)
    assert result["status"] == "pass"
    print(result["summary"])


# the constraint checks on the open items list

@pytest.mark.parametrize("row, key", [
    ("study:check:constraint_history  the latch hold misses from stored_1", "study:check:constraint_history"),
    ("study:check:constraint_between  a cell centre misses", "study:check:constraint_between"),
    ("STUDY:CHECK:CONSTRAINT_HISTORY  upper case", "STUDY:CHECK:CONSTRAINT_HISTORY"),
    ("study:check:constraint_*  every constraint check", "study:check:constraint_*"),
    ("study:miss:constraint_between:dlxtn_1  misses by 3 ps", "study:miss:constraint_between:dlxtn_1"),
    ("study:miss:dlclkp_4:constraint_history  misses by 4 ps", "study:miss:dlclkp_4:constraint_history"),
], ids=["history_gate", "between_gate", "upper_case", "wildcard", "between_word", "history_word"])
def test_pending_constraint_check_rows_fail(tmp_path, row, key):
    result = pending.check(with_row(tmp_path, row))
    assert result["status"] == "fail"
    assert [item["name"] for item in result["items"]] == [key]
    print(f"{key}: fail")

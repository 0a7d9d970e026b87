"""Constraint arcs in the cell and study configuration"""

import dataclasses
import shutil
import tomllib
from pathlib import Path

import pytest

from anvil_spread import characterise, config, frame, tables
from anvil_spread.arcs import Point
from anvil_spread.arcs.search import Start
from anvil_spread.config import ArcTable
from anvil_spread.errors import StudyError
from anvil_spread.shipped import Grid

ROOT = Path(__file__).resolve().parent.parent


def project(tmp_path, cell_text=None, study_text=None):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "study.toml").write_text(study_text or (ROOT / "study.toml").read_text())
    if cell_text is not None:
        (tmp_path / "cells" / "dfrtp_1.toml").write_text(cell_text)
    return tmp_path


def cell_arcs():
    return {arc.key: arc for arc in config.load_cell(ROOT, "dfrtp_1").arcs}


# criteria by data edge and check

def test_hold_expects_opposite_output_of_setup():
    found = cell_arcs()
    setup, hold = found["dfrtp_1:D:CLK:setup_rising"], found["dfrtp_1:D:CLK:hold_rising"]
    for name in ("rise_constraint", "fall_constraint"):
        assert setup.table(name).criterion == hold.table(name).criterion == "pushout"
        assert setup.table(name).q == 1 - hold.table(name).q
        assert setup.table(name).q_start == hold.table(name).q
    print("hold ends at the opposite output of setup for both data edges")


def test_reset_arcs_and_pulses_name_their_criteria():
    found = cell_arcs()
    assert found["dfrtp_1:RESET_B:CLK:recovery_rising"].table("rise_constraint") == ArcTable(
        "rise_constraint", "pushout", 1, "clock")
    assert found["dfrtp_1:RESET_B:CLK:removal_rising"].table("rise_constraint") == ArcTable(
        "rise_constraint", "still", 0, "clock")
    clock_pulse = found["dfrtp_1:CLK:CLK:min_pulse_width"]
    assert clock_pulse.table("rise_constraint").timed_from == "opening"
    assert clock_pulse.table("fall_constraint").timed_from == "closing"
    reset_pulse = found["dfrtp_1:RESET_B:RESET_B:min_pulse_width"]
    assert [table.name for table in reset_pulse.tables] == ["fall_constraint"]
    assert len(reset_pulse.side_states) == 4
    print("recovery pushout, removal still, pulses timed from the edge that moves Q")


@pytest.mark.parametrize("still_q, expected", [(0, 0), (1, 1)])
def test_still_keeps_its_starting_level(still_q, expected):
    assert ArcTable("rise_constraint", "still", still_q).q_start == expected
    assert ArcTable("rise_constraint", "pushout", still_q).q_start == 1 - expected
    print(f"still at {still_q} starts at {expected}, pushout to {still_q} starts at the other level")


SETUP = 'rise_constraint = { criterion = "pushout", q = 1 }'


@pytest.mark.parametrize("replacement, message", [
    ('rise_constraint = { criterion = "pushed", q = 1 }', "criterion 'pushed'"),
    ('rise_constraint = { criterion = "pushout" }', "needs q"),
    ('rise_constraint = { criterion = "pushout", q = 2 }', "needs q"),
    ('rise_constraint = { criterion = "pushout", q = 1, timed_from = "middle" }', "timed_from 'middle'"),
], ids=["criterion", "no_q", "bad_q", "timed_from"])
def test_garbled_criterion_is_refused(tmp_path, replacement, message):
    text = (ROOT / "cells" / "dfrtp_1.toml").read_text()
    assert SETUP in text
    root = project(tmp_path, cell_text=text.replace(SETUP, replacement, 1))
    with pytest.raises(StudyError, match=message):
        config.load_cell(root, "dfrtp_1")
    print(f"{replacement} refused")


def test_constraint_arc_without_tables_is_refused(tmp_path):
    text = (ROOT / "cells" / "dfrtp_1.toml").read_text()
    removal = 'rise_constraint = { criterion = "still", q = 0 }'
    assert removal in text
    root = project(tmp_path, cell_text=text.replace(removal, ""))
    with pytest.raises(StudyError, match="names no rise_constraint or fall_constraint"):
        config.load_cell(root, "dfrtp_1")
    print("a constraint arc with no table is refused")


@pytest.mark.parametrize("name, value", [("pushout", 0.0), ("still", 1.0), ("still", "ten")])
def test_criteria_bounds_outside_zero_to_one_are_refused(tmp_path, name, value):
    text = (ROOT / "study.toml").read_text()
    line = f"{name} = 0.10"
    assert line in text
    root = project(tmp_path, study_text=text.replace(line, f"{name} = {value!r}".replace("'", '"'), 1))
    with pytest.raises(StudyError, match=f"criteria.{name}"):
        config.load(root, "ci")
    print(f"criteria.{name} = {value!r} refused")


# sigma tables by profile

def test_ci_profile_carries_setup_rise_sigma_only():
    study = config.load(ROOT, "ci")
    found = {arc.key: study.profile.sigma_tables(arc) for arc in study.cells["dfrtp_1"].arcs}
    assert found["dfrtp_1:D:CLK:setup_rising"] == ("rise_constraint",)
    assert all(not tables for key, tables in found.items() if key != "dfrtp_1:D:CLK:setup_rising")
    print("CI: sigma on D setup rise_constraint only")


def test_full_profile_carries_data_pin_constraints_only():
    # The full profile's other cells are not configured yet, so its sigma_arcs go on the CI profile.
    study = config.load(ROOT, "ci")
    with open(ROOT / "study.toml", "rb") as handle:
        full = tomllib.load(handle)["profile"]["full"]
    profile = dataclasses.replace(study.profile, sigma_arcs=tuple(full["sigma_arcs"]))
    found = {arc.key: profile.sigma_tables(arc) for arc in study.cells["dfrtp_1"].arcs}
    assert found["dfrtp_1:D:CLK:setup_rising"] == ("rise_constraint", "fall_constraint")
    assert found["dfrtp_1:D:CLK:hold_rising"] == ("rise_constraint", "fall_constraint")
    for key in ("dfrtp_1:RESET_B:CLK:recovery_rising", "dfrtp_1:RESET_B:CLK:removal_rising",
                "dfrtp_1:CLK:CLK:min_pulse_width", "dfrtp_1:RESET_B:RESET_B:min_pulse_width"):
        assert found[key] == ()
    print("full: setup and hold of D carry sigma, recovery, removal and pulse widths do not")


# constraint fit and held-out points

GRID = Grid("vio_3_3_1", (0.01, 0.5, 1.5), (0.02, 0.6, 1.4))


def test_constraint_points_are_the_edge_in_search_order_and_centre():
    study = config.load(ROOT, "ci")
    points = characterise.constraint_points(study.profile, GRID)
    assert [(point.name, point.x, point.y) for point in points] == [
        ("f0_0", 0.01, 0.02), ("f1_0", 0.5, 0.02), ("f2_0", 1.5, 0.02), ("f2_1", 1.5, 0.6), ("f2_2", 1.5, 1.4),
        ("f1_2", 0.5, 1.4), ("f0_2", 0.01, 1.4), ("f0_1", 0.01, 0.6), ("g1_1", 0.5, 0.6)]
    for before, point in zip(points, points[1:8]):
        assert sum(abs(int(a) - int(b)) for a, b in zip(before.name[1:].split("_"), point.name[1:].split("_"))) == 1
    fit = [(point.x, point.y) for point in points if point.name.startswith("f")]
    held = [(point.x, point.y) for point in points if point.name.startswith("g")]
    tables.check_disjoint(fit, held)
    print("eight edge points fit, each a grid neighbour of the one before, the centre held out")


def test_nominal_search_order_covers_the_grid():
    profile = config.load(ROOT, "ci").profile
    order = characterise.search_order(profile, 3, 3)
    assert order == list(profile.constraint_fit) + [(1, 1)]
    assert characterise.search_order(profile, 3, 0) == [(0, 0), (1, 0), (2, 0)]
    snake = characterise.search_order(profile, 2, 4)
    assert snake == [(0, 0), (0, 1), (0, 2), (0, 3), (1, 3), (1, 2), (1, 1), (1, 0)]
    print(f"3 by 3 in the profile's order, 1-D along its axis, another grid row by row turning at each end")


@pytest.mark.parametrize("fit, message", [
    ("[[0, 0], [1, 0], [1, 1], [2, 1], [2, 2], [1, 2], [0, 2], [0, 1]]", "held-out point"),
    ("[[0, 0], [1, 0], [2, 0], [2, 1], [2, 2], [1, 2], [0, 2], [0, 0]]", "repeats"),
    ("[[0, 0], [2, 0], [1, 0], [2, 1], [2, 2], [1, 2], [0, 2], [0, 1]]", "not a grid neighbour"),
    ("[[0, 0], [1, 1], [2, 0], [2, 1], [2, 2], [1, 2], [0, 2], [0, 1]]", "not a grid neighbour"),
    ("[[0, 0, 1], [1, 0], [2, 0], [2, 1], [2, 2], [1, 2], [0, 2], [0, 1]]", "pairs of grid indices"),
], ids=["held_out", "repeated", "jump", "diagonal", "triple"])
def test_constraint_search_order_is_checked(tmp_path, fit, message):
    text = (ROOT / "study.toml").read_text()
    line = "constraint_fit = [[0, 0], [1, 0], [2, 0], [2, 1], [2, 2], [1, 2], [0, 2], [0, 1]]"
    assert line in text
    root = project(tmp_path, study_text=text.replace(line, f"constraint_fit = {fit}"))
    with pytest.raises(StudyError, match=message):
        config.load(root, "ci")
    print(f"{fit}: refused ({message})")


class FakeDeck:
    def __init__(self, label):
        self.label = label


def nominal_plan(arc, values):
    """A plan whose nominal decks hold one search at each grid point, valued by its indices."""
    plan = characterise.CellPlan(None, None, None, None, {arc.key: GRID}, {})
    plan.nominal[arc.key] = []
    measurements = {}
    for i, x in enumerate(GRID.index_1):
        for j, y in enumerate(GRID.index_2):
            label = f"nominal/r{i}c{j}"
            plan.nominal[arc.key].append((FakeDeck(label), [Point(f"r{i}c{j}", x, y)],
                                          tuple(table.name for table in arc.tables)))
            measurements[label] = {}
            for table in arc.tables:
                name = f"r{i}c{j}.{table.name}"
                measurements[label].update({name: values(i, j) * 1e-9, f"{name}.slope": -8e10 - i,
                                            f"{name}.trials": 9.0, f"{name}.reference": 4e-10,
                                            f"{name}.start": values(i, j) * 1e-9})
    return plan, measurements


def test_sample_searches_start_at_nominal_of_their_grid_point():
    arc = cell_arcs()["dfrtp_1:D:CLK:setup_rising"]
    plan, measurements = nominal_plan(arc, lambda i, j: 0.1 * i + 0.01 * j)
    points = characterise.constraint_points(config.load(ROOT, "ci").profile, GRID)
    starts = characterise.nominal_starts(plan, arc, points, ("rise_constraint",), measurements)
    assert starts["f2_0.rise_constraint"] == Start(pytest.approx(0.2), -8e10 - 2)
    assert starts["f0_2.rise_constraint"] == Start(pytest.approx(0.02), -8e10)
    assert starts["g1_1.rise_constraint"] == Start(pytest.approx(0.11), -8e10 - 1)
    print("each sample search starts at its own grid point's nominal value and slope")


def test_sample_searches_need_nominal_results():
    arc = cell_arcs()["dfrtp_1:D:CLK:setup_rising"]
    plan, measurements = nominal_plan(arc, lambda i, j: 0.1)
    del measurements["nominal/r1c1"]
    points = characterise.constraint_points(config.load(ROOT, "ci").profile, GRID)
    with pytest.raises(StudyError, match="nominal/r1c1 is not characterised yet"):
        characterise.nominal_starts(plan, arc, points, ("rise_constraint",), measurements)
    print("a sample deck is not planned before its nominal search has run")


def test_sample_search_off_the_grid_is_refused():
    arc = cell_arcs()["dfrtp_1:D:CLK:setup_rising"]
    plan, measurements = nominal_plan(arc, lambda i, j: 0.1)
    with pytest.raises(StudyError, match="not on the grid"):
        characterise.nominal_starts(plan, arc, [Point("g9_9", 0.7, 0.6)], ("rise_constraint",), measurements)
    print("a sample point off the nominal grid is refused")


# transient count

def test_every_tran_is_counted():
    text = "tran 1p 2n\n  tran $&t_step $&t_stop 0 $&t_max\n* tran in a comment\nlet transient = 1\n"
    counted = frame.counted(text)
    lines = counted.splitlines()
    assert lines[1] == "let transient_count = $transients + 1"
    assert lines[2] == 'set transients = "$&transient_count"'
    assert lines[4] == "  let transient_count = $transients + 1"
    assert counted.count("transient_count = $transients + 1") == 2
    print("two tran lines, two counts; a comment and a let are left alone")


@pytest.mark.parametrize("entry", ["dfrtp_1:D:CLK:setup_rising/rise_constrain", "dfrtp_1:RESET_B:CLK:removal_rising",
                                   "dfrtp_1:Q:CLK:falling_edge", "dfrtp_1:CLK:CLK:min_pulse_width"],
                         ids=["misspelt_table", "no_sigma_arc", "no_arc", "pulse_arc"])
def test_sigma_arc_naming_nothing_is_refused(tmp_path, entry):
    text = (ROOT / "study.toml").read_text()
    line = 'sigma_arcs = ["dfrtp_1:Q:CLK:rising_edge", "dfrtp_1:D:CLK:setup_rising/rise_constraint"]'
    assert line in text
    root = project(tmp_path, study_text=text.replace(line, f'sigma_arcs = ["{entry}"]'))
    with pytest.raises(StudyError, match="which no cell of it has"):
        config.load(root, "ci")
    print(f"{entry} refused")


@pytest.mark.parametrize("entry, refused", [
    ("dfrtp_1:Q:CLK:rising_edge", False), ("dfrtp_1:Q:RESET_B:clear", True),
    ("dfrtp_1:D:CLK:setup_rising", True), ("dfrtp_1:Q:CLK:falling_edge", True)],
    ids=["clock_to_output", "clear", "constraint", "no_arc"])
def test_method_arc_must_be_a_delay_arc_of_every_method(tmp_path, entry, refused):
    text = (ROOT / "study.toml").read_text()
    line = 'method_arcs = ["dfrtp_1:Q:CLK:rising_edge"]'
    assert line in text
    root = project(tmp_path, study_text=text.replace(line, f'method_arcs = ["{entry}"]'))
    if refused:
        with pytest.raises(StudyError, match=f"names method arc '{entry}', which is no clock to output or "
                                             f"combinational arc of its cells"):
            config.load(root, "ci")
    else:
        assert config.load(root, "ci").profile.method_arcs == (entry,)
    print(f"method arc {entry} {'refused' if refused else 'kept'}")


# measurement names of a sample deck

def test_sample_prefixes_only_where_names_would_clash():
    study = config.load(ROOT, "ci")
    arcs = {arc.key: arc for cell in study.cells.values() for arc in cell.arcs}
    flop_edge = arcs["dfrtp_1:Q:CLK:rising_edge"]
    setup, hold = arcs["dfrtp_1:D:CLK:setup_rising"], arcs["dfrtp_1:D:CLK:hold_rising"]
    both = ("rise_constraint", "fall_constraint")

    # the CI deck: one delay arc and setup rise, whose names differ
    assert characterise.sample_prefixes([flop_edge], [setup], {setup.key: ("rise_constraint",)}) == {}

    # setup and hold share their table names, and each gets its own prefix
    found = characterise.sample_prefixes([flop_edge], [setup, hold], {setup.key: both, hold.key: both})
    assert found == {setup.key: "D_CLK_setup_", hold.key: "D_CLK_hold_"}

    # two delay arcs of the latch
    latch = [arcs["dlxtn_1:Q:GATE_N:falling_edge"], arcs["dlxtn_1:Q:D:combinational"]]
    assert characterise.sample_prefixes(latch, [], {}) == {latch[0].key: "Q_GATE_N_", latch[1].key: "Q_D_"}
    print("prefixes only where two arcs of a deck share table names")


def test_clock_pulse_widths_serve_either_stored_level():
    """Every pulse of a flop's clock or a latch's enable is searched with the output ending at 0 and at 1."""
    study = config.load(ROOT, "ci")
    found = []
    for cell in study.cells.values():
        if cell.sequential.get("kind") not in ("ff", "latch"):
            continue
        clock = cell.storage[0]
        for arc in cell.arcs:
            if arc.kind == "pulse" and arc.pin == clock:
                assert sorted(arc.side_states) == [((arc.output, 0),), ((arc.output, 1),)], arc.key
                assert all(table.q is None for table in arc.tables), arc.key
                found.append(arc.key)
    assert len(found) == 4
    print(f"both output levels searched on {', '.join(found)}")

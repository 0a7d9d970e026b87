"""Constraint arcs in the cell and study configuration"""

import dataclasses
import re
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


# search histories in the cell files

HISTORY_KEYS = {
    "dfrtp_1:RESET_B:CLK:recovery_rising": ("stored_0", "dc", "stored_1"),
    "dfrtp_1:RESET_B:CLK:removal_rising": ("stored_1", "dc", "stored_0"),
    "dlxtn_1:D:GATE_N:setup_rising": ("stored_1", "stored_0"),
    "dlxtn_1:D:GATE_N:hold_rising": ("stored_1", "stored_0"),
    "dlclkp_4:GATE:CLK:setup_rising": ("stored_1", "stored_0"),
    "dlclkp_4:GATE:CLK:hold_rising": ("stored_1", "stored_0"),
    "sdlclkp_2:GATE:CLK:setup_rising": ("stored_1", "stored_0"),
    "sdlclkp_2:GATE:CLK:hold_rising": ("stored_1", "stored_0"),
    "sdlclkp_2:SCE:CLK:setup_rising": ("stored_1", "stored_0"),
    "sdlclkp_2:SCE:CLK:hold_rising": ("stored_1", "stored_0"),
}


def test_committed_cells_name_their_histories():
    study = config.load(ROOT, "ci")
    found = {arc.key: arc.histories for cell in study.cells.values() for arc in cell.arcs if arc.histories}
    assert found == HISTORY_KEYS
    assert config.HISTORIES == ("stored_0", "stored_1", "dc") and config.HISTORY == "history"
    print(f"{len(found)} arcs name histories, every other arc of the six cells none")


def edited_cell(tmp_path, short, old, new):
    """A project copy whose cell file has its first `old` replaced by `new`."""
    root = project(tmp_path)
    path = root / "cells" / f"{short}.toml"
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))
    return root


LATCH_SETUP = 'timing_type = "setup_rising"\ndata = "D"\nclock = "GATE_N"\noutput = "Q"\nhistories = ["stored_1", "stored_0"]'


@pytest.mark.parametrize("histories", ['["stored_1", "stored_2"]', '["stored_1", "stored_1"]', '["dc", "dc"]',
                                       '["Stored_0"]', '[0]', '["stored_0", "stored_1", "dc", "stored_0"]'],
                         ids=["unknown", "repeated", "repeated_dc", "upper_case", "number", "fourth_repeats"])
def test_unknown_or_repeated_history_is_refused(tmp_path, histories):
    root = edited_cell(tmp_path, "dlxtn_1", LATCH_SETUP, LATCH_SETUP.replace('["stored_1", "stored_0"]', histories))
    with pytest.raises(StudyError, match=re.escape("arc dlxtn_1:D:GATE_N:setup_rising has histories ")
                       + r".*" + re.escape(": each of stored_0, stored_1, dc at most once") + "$"):
        config.load_cell(root, "dlxtn_1")
    print(f"histories = {histories}: refused")


@pytest.mark.parametrize("histories", ['["dc"]', '["stored_0"]', '["stored_0", "stored_1", "dc"]', '[]'],
                         ids=["dc_alone", "stored_0_alone", "all_three", "none"])
def test_known_histories_each_once_are_kept(tmp_path, histories):
    root = edited_cell(tmp_path, "dlxtn_1", LATCH_SETUP, LATCH_SETUP.replace('["stored_1", "stored_0"]', histories))
    arc = next(arc for arc in config.load_cell(root, "dlxtn_1").arcs if arc.key == "dlxtn_1:D:GATE_N:setup_rising")
    assert arc.histories == tuple(tomllib.loads(f"h = {histories}")["h"])
    print(f"histories = {histories}: kept as {arc.histories}")


@pytest.mark.parametrize("short, anchor, key, message", [
    ("dlxtn_1", 'side_states = [{ Q = 0 }, { Q = 1 }]', "dlxtn_1:GATE_N:GATE_N:min_pulse_width",
     "names histories, which only a constraint arc without a select pin has"),
    ("dlxtn_1", 'timing_type = "falling_edge"', "dlxtn_1:Q:GATE_N:falling_edge",
     "names histories, which only a constraint arc without a select pin has"),
    ("edfxtp_1", 'selects = ["D"]', "edfxtp_1:DE:CLK:setup_rising",
     "names histories, which only a constraint arc without a select pin has"),
    ("dfrtp_1", 'timing_type = "setup_rising"', "dfrtp_1:D:CLK:setup_rising",
     "names histories, but a flop's set-up pulse must store the level its output leaves"),
    ("sdfxtp_2", 'timing_type = "hold_rising"', "sdfxtp_2:D:CLK:hold_rising",
     "names histories, but a flop's set-up pulse must store the level its output leaves"),
], ids=["latch_pulse", "latch_edge", "select_pin", "flop_data_pin", "scan_flop_data_pin"])
def test_histories_where_they_do_not_belong_are_refused(tmp_path, short, anchor, key, message):
    root = edited_cell(tmp_path, short, anchor, anchor + '\nhistories = ["stored_1", "stored_0"]')
    with pytest.raises(StudyError, match=re.escape(f"arc {key} {message}") + "$"):
        config.load_cell(root, short)
    print(f"{key} with histories: refused")


def test_select_pin_with_another_data_pin_is_refused(tmp_path):
    # With data set to D the flop data-pin rule does not apply, so only the select rule can refuse the arc.
    root = edited_cell(tmp_path, "edfxtp_1", 'data = "DE"\nclock = "CLK"\noutput = "Q"\nselects = ["D"]',
                       'data = "D"\nclock = "CLK"\noutput = "Q"\nselects = ["D"]\nhistories = ["dc"]')
    with pytest.raises(StudyError, match=re.escape("arc edfxtp_1:DE:CLK:setup_rising names histories, which only "
                                                   "a constraint arc without a select pin has") + "$"):
        config.load_cell(root, "edfxtp_1")
    print("a select pin's arc with histories is refused on its own rule")


@pytest.mark.parametrize("timing_type", ["recovery_rising", "removal_rising"])
def test_flop_asynchronous_pin_may_name_histories(tmp_path, timing_type):
    anchor = f'timing_type = "{timing_type}"'
    text = (ROOT / "cells" / "dfrtp_1.toml").read_text()
    start = text.index(anchor)
    arc_text = text[start:text.index("\n\n", start)]
    edited = "\n".join(line for line in arc_text.splitlines() if not line.startswith("histories")) + \
        '\nhistories = ["stored_0", "dc"]'
    root = project(tmp_path, cell_text=text.replace(arc_text, edited, 1))
    arc = next(arc for arc in config.load_cell(root, "dfrtp_1").arcs if arc.timing_type == timing_type)
    assert arc.pin == "RESET_B" and arc.data == "D" and arc.histories == ("stored_0", "dc")
    print(f"dfrtp_1 RESET_B {timing_type}: histories kept on a flop's asynchronous pin")


# tables and points of the constraint_history check

HISTORY_TABLES = ('tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_constraint", '
                  '"dlclkp_4:GATE:CLK:hold_rising/rise_constraint"]')
HISTORY_POINTS = "points = [[0.5, 0.5], [1.5, 1.5], [0.375, 0.04]]"


def study_with(tmp_path, old, new):
    text = (ROOT / "study.toml").read_text()
    assert old in text
    return project(tmp_path, study_text=text.replace(old, new, 1))


def test_committed_history_check():
    study = config.load(ROOT, "ci")
    assert study.history_check == {
        "tables": (("dlxtn_1:D:GATE_N:hold_rising", "rise_constraint"), ("dlclkp_4:GATE:CLK:hold_rising",
                                                                          "rise_constraint")),
        "points": ((0.5, 0.5), (1.5, 1.5), (0.375, 0.04))}
    print("two hold tables at three points")


@pytest.mark.parametrize("old, new, message", [
    ("[history_check]\n" + HISTORY_TABLES + "\n" + HISTORY_POINTS + "\n", "",
     "study.toml lacks the table [history_check]"),
    (HISTORY_POINTS, HISTORY_POINTS + "\npattern = \"cells\"",
     "study.toml: [history_check] has unknown key pattern"),
    (HISTORY_TABLES + "\n", "", "study.toml: history_check.tables = None is not a list of CELL:PIN:RELATED_PIN:"
                                "TIMING_TYPE/TABLE"),
    (HISTORY_TABLES, "tables = []", "study.toml: history_check.tables = [] is not a list of CELL:PIN:RELATED_PIN:"
                                    "TIMING_TYPE/TABLE"),
    (HISTORY_TABLES, 'tables = "dlxtn_1:D:GATE_N:hold_rising/rise_constraint"',
     "study.toml: history_check.tables = 'dlxtn_1:D:GATE_N:hold_rising/rise_constraint' is not a list of "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_constraint", 1]',
     "study.toml: history_check.tables = ['dlxtn_1:D:GATE_N:hold_rising/rise_constraint', 1] is not a list of "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising"]',
     "study.toml: history_check table 'dlxtn_1:D:GATE_N:hold_rising' is not CELL:PIN:RELATED_PIN:TIMING_TYPE/"
     "rise_constraint or fall_constraint"),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_transition"]',
     "study.toml: history_check table 'dlxtn_1:D:GATE_N:hold_rising/rise_transition' is not "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_constrain"]',
     "study.toml: history_check table 'dlxtn_1:D:GATE_N:hold_rising/rise_constrain' is not "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/"]',
     "study.toml: history_check table 'dlxtn_1:D:GATE_N:hold_rising/' is not "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:hold_rising/rise_constraint"]',
     "study.toml: history_check table 'dlxtn_1:D:hold_rising/rise_constraint' is not "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising:x/rise_constraint"]',
     "study.toml: history_check table 'dlxtn_1:D:GATE_N:hold_rising:x/rise_constraint' is not "),
    (HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_constraint", '
                     '"dlxtn_1:D:GATE_N:hold_rising/rise_constraint"]',
     "study.toml: history_check names a table twice"),
    (HISTORY_POINTS + "\n", "", "study.toml: history_check.points = None is not a list of [index_1, index_2]"),
    (HISTORY_POINTS, "points = []", "study.toml: history_check.points = [] is not a list of [index_1, index_2]"),
    (HISTORY_POINTS, "points = [0.5, 0.5]", "study.toml: history_check point 0.5 is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.5, 0.5], [0.5]]",
     "study.toml: history_check point [0.5] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.5, 0.5, 0.5]]",
     "study.toml: history_check point [0.5, 0.5, 0.5] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[true, 0.5]]",
     "study.toml: history_check point [True, 0.5] is not two positive slews in ns"),
    (HISTORY_POINTS, 'points = [[0.5, "0.5"]]',
     "study.toml: history_check point [0.5, '0.5'] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.0, 0.5]]",
     "study.toml: history_check point [0.0, 0.5] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.5, 0]]",
     "study.toml: history_check point [0.5, 0] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.5, -0.04]]",
     "study.toml: history_check point [0.5, -0.04] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[inf, 0.5]]",
     "study.toml: history_check point [inf, 0.5] is not two positive slews in ns"),
    (HISTORY_POINTS, "points = [[0.5, nan]]",
     "study.toml: history_check point [0.5, nan] is not two positive slews in ns"),
], ids=["missing", "unknown_key", "no_tables", "empty_tables", "tables_a_string",
        "table_a_number", "no_slash", "unknown_table", "misspelt_table", "empty_table", "three_fields", "five_fields",
        "repeated_table", "no_points", "empty_points", "flat_point", "one_number", "three_numbers", "bool", "string",
        "zero", "whole_zero", "negative", "infinite", "nan"])
def test_history_check_refused(tmp_path, old, new, message):
    root = study_with(tmp_path, old, new)
    with pytest.raises(StudyError, match=re.escape(message)):
        config.load(root, "ci")
    print(f"{new.strip() or 'removed'}: refused ({message})")


def test_history_check_that_is_no_table_is_refused(tmp_path):
    text = (ROOT / "study.toml").read_text()
    block = "[history_check]\n" + HISTORY_TABLES + "\n" + HISTORY_POINTS + "\n"
    assert block in text and text.startswith("# anvil-spread study profiles\n")

    # a key before the first table header belongs to the top level
    text = text.replace(block, "").replace("# anvil-spread study profiles\n",
                                           "# anvil-spread study profiles\nhistory_check = 1\n", 1)
    assert tomllib.loads(text)["history_check"] == 1
    root = project(tmp_path, study_text=text)
    with pytest.raises(StudyError, match=re.escape("study.toml lacks the table [history_check]") + "$"):
        config.load(root, "ci")
    print("history_check = 1 at the top level: refused")


@pytest.mark.parametrize("points, expected", [
    ("points = [[1e-6, 2]]", ((1e-6, 2.0),)),
    ("points = [[0.375, 0.04], [1.5, 1.5]]", ((0.375, 0.04), (1.5, 1.5))),
], ids=["smallest_positive_and_whole", "two_points"])
def test_history_check_points_just_inside_are_kept(tmp_path, points, expected):
    study = config.load(study_with(tmp_path, HISTORY_POINTS, points), "ci")
    assert study.history_check["points"] == expected
    assert all(isinstance(value, float) for point in study.history_check["points"] for value in point)
    print(f"{points}: kept as {expected}")


def test_history_check_fall_constraint_is_kept(tmp_path):
    root = study_with(tmp_path, HISTORY_TABLES, 'tables = ["dlxtn_1:D:GATE_N:hold_rising/rise_constraint", '
                                                '"dlxtn_1:D:GATE_N:hold_rising/fall_constraint"]')
    assert config.load(root, "ci").history_check["tables"] == (
        ("dlxtn_1:D:GATE_N:hold_rising", "rise_constraint"), ("dlxtn_1:D:GATE_N:hold_rising", "fall_constraint"))
    print("both tables of one arc, each once: kept")


CI_CELLS = 'cells = ["dfrtp_1", "sdfxtp_2", "edfxtp_1", "dlxtn_1", "dlclkp_4", "sdlclkp_2"]'


def test_history_check_cell_outside_the_profile_is_refused(tmp_path):
    root = study_with(tmp_path, CI_CELLS, 'cells = ["dfrtp_1", "sdfxtp_2", "edfxtp_1", "dlxtn_1", "sdlclkp_2"]')
    with pytest.raises(StudyError, match=re.escape("study.toml: history_check names dlclkp_4:GATE:CLK:hold_rising, "
                                                   "whose cell profile ci does not characterise") + "$"):
        config.load(root, "ci")

    # the full profile still holds dlclkp_4
    assert config.load(root, "full", cells=["dlclkp_4"]).history_check["tables"][1][0].startswith("dlclkp_4:")
    print("a table of a cell the ci profile leaves out: refused; full, which holds it, loads")


def test_history_check_narrowed_run_keeps_every_table():
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    assert list(study.cells) == ["dfrtp_1"] and len(study.history_check["tables"]) == 2
    print("a run narrowed to dfrtp_1 loads, and keeps both tables for the check to name")


@pytest.mark.parametrize("tables, message", [
    ('tables = ["dlxtn_1:D:GATE_N:setup_falling/rise_constraint"]',
     "history_check names dlxtn_1:D:GATE_N:setup_falling/rise_constraint, which is no constraint table"),
    ('tables = ["dlxtn_1:Q:GATE_N:falling_edge/rise_constraint"]',
     "history_check names dlxtn_1:Q:GATE_N:falling_edge/rise_constraint, which is no constraint table"),
    ('tables = ["dfrtp_1:D:CLK:hold_rising/rise_constraint"]',
     "arc dfrtp_1:D:CLK:hold_rising names histories, but a flop's set-up pulse must store the level its output "
     "leaves"),
    ('tables = ["edfxtp_1:DE:CLK:hold_rising/rise_constraint"]',
     "arc edfxtp_1:DE:CLK:hold_rising names histories, which only a constraint arc without a select pin has"),
], ids=["no_arc", "delay_arc", "flop_data_pin", "select_pin"])
def test_history_check_of_a_table_no_history_can_change_is_refused(tmp_path, tables, message):
    root = study_with(tmp_path, HISTORY_TABLES, tables)
    with pytest.raises(StudyError, match=re.escape(message)):
        config.load(root, "ci")
    print(f"{tables}: refused")


def test_stored_history_without_a_data_pin_is_refused(tmp_path):
    text = (ROOT / "cells" / "dfrtp_1.toml").read_text()
    start = text.index('timing_type = "removal_rising"')
    arc_text = text[start:text.index("\n\n", start)]
    root = project(tmp_path, cell_text=text.replace(arc_text, arc_text.replace('data = "D"\n', ""), 1))
    with pytest.raises(StudyError, match=re.escape("arc dfrtp_1:RESET_B:CLK:removal_rising stores a level in a "
                                                   "history, which needs its data pin")):
        config.load_cell(root, "dfrtp_1")

    # dc alone stores nothing
    edited = "\n".join(line for line in arc_text.splitlines() if not line.startswith(("data", "histories")))
    root = project(tmp_path / "dc", cell_text=text.replace(arc_text, edited + '\nhistories = ["dc"]', 1))
    arc = next(arc for arc in config.load_cell(root, "dfrtp_1").arcs if arc.timing_type == "removal_rising")
    assert arc.histories == ("dc",) and not arc.data
    print("a stored history without a data pin: refused; dc alone: kept")

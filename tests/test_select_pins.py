"""Scan enable and data enable constraints, run in ngspice"""

import dataclasses
import re
from pathlib import Path

import jinja2
import pytest

from anvil_spread import characterise, config
from anvil_spread.arcs import NS, Block, Point, constraint, search
from anvil_spread.arcs import pulse as constraint_pulse
from anvil_spread.decks import ENVIRONMENT
from anvil_spread.errors import StudyError
from anvil_spread.frame import make_deck
from anvil_spread.kit import Kit
from anvil_spread.runner import ngspice, parse

ROOT = Path(__file__).resolve().parent.parent
FIXTURES = ROOT / "tests" / "fixtures"
MARGIN_PS = 1.5   # three search resolutions either side of the value found
LEVEL = (("Q", 1),)

# every table of a select pin: SCE and DE, rising and falling, setup and hold
SELECT_TABLES = [
    ("sdfxtp_2", "SCE", "setup_rising", "rise_constraint"),
    ("sdfxtp_2", "SCE", "setup_rising", "fall_constraint"),
    ("sdfxtp_2", "SCE", "hold_rising", "rise_constraint"),
    ("sdfxtp_2", "SCE", "hold_rising", "fall_constraint"),
    ("edfxtp_1", "DE", "setup_rising", "rise_constraint"),
    ("edfxtp_1", "DE", "setup_rising", "fall_constraint"),
    ("edfxtp_1", "DE", "hold_rising", "rise_constraint"),
    ("edfxtp_1", "DE", "hold_rising", "fall_constraint"),
]

# One trial at a fixed offset after the reference run, in place of the search: the real judge decides.
FIXED = """{% import "real_search.sp.j2" as real %}
{% macro judge(s, reference) -%}{{ real.judge(s, reference) }}{%- endmacro %}
{% macro search(s) -%}
set reference_value = "none"
let s_x = {{ s.reference }}
{{ caller(True) }}
echo "{{ s.name }}.reference_passed = $passed"
let s_x = {{ s.fixed }}
{{ caller(False) }}
echo "{{ s.name }}.passed = $passed"
{%- endmacro %}
"""


@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci")


@pytest.fixture(scope="module")
def kit(study):
    return Kit(study.kit)


@pytest.fixture(scope="module")
def plans(study, kit, tmp_path_factory):
    """Cell plans of the two flops, their decks built on the committed extractions."""
    root = tmp_path_factory.mktemp("select_root")
    (root / "build" / "extracted").mkdir(parents=True)
    moved = dataclasses.replace(study, root=root)
    found = {}
    for short in ("sdfxtp_2", "edfxtp_1"):
        cell = study.cells[short]
        path = FIXTURES / f"{cell.name}.spice"
        assert path.is_file(), f"fixture {path} missing"
        (root / "build" / "extracted" / path.name).write_text(path.read_text())
        found[short] = characterise.plan_cell(moved, kit, study.corners["tt"], cell)
    return found


def arc_of(cell, pin, timing_type):
    return next(arc for arc in cell.arcs if arc.pin == pin and arc.timing_type == timing_type)


def level_at(pwl, time):
    """The level of a PWL text at a time, in volts, between its breakpoints."""
    values = [float(item) for item in pwl.replace("$&edge", "nan").split() if item]
    points = list(zip(values[::2], values[1::2]))
    level = points[0][1]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= time <= t1 and t1 > t0:
            return v0 + (v1 - v0) * (time - t0) / (t1 - t0)
        if time > t1:
            level = v1
    return level


# stimulus

@pytest.mark.parametrize("short, pin, timing_type, table", SELECT_TABLES,
                         ids=[f"{c}-{p}-{t.split('_')[0]}-{n.split('_')[0]}" for c, p, t, n in SELECT_TABLES])
def test_select_stimulus_stores_then_protects_one_pin(study, plans, short, pin, timing_type, table):
    """The set-up pulse stores Q's starting level from every selectable pin; afterwards only the protected pin
    differs from it, and the select pin sits at its old level."""
    plan = plans[short]
    arc = arc_of(study.cells[short], pin, timing_type)
    grid = plan.grids[arc.key]
    point = Point("p", grid.index_1[0], grid.index_2[0])
    vdd = plan.context.vdd
    pulse, settled = 0.3e-9, 1.2e-9
    assert sorted(arc.side_states) == [(("Q", 0),), (("Q", 1),)]
    for state in arc.side_states:
        chosen = arc.table(table).at_level(state, "Q")
        fields = constraint.schedule(arc, point, arc.table(table), plan.context, state=state)
        levels = dict(fields["others"])
        for data in arc.selects:
            assert level_at(levels[data], pulse) == chosen.q_start * vdd
            wanted = 1 - chosen.q_start if data == chosen.differs else chosen.q_start
            assert level_at(levels[data], settled) == wanted * vdd
        store = arc.store if arc.store is not None else (0 if table == "rise_constraint" else 1)
        assert level_at(fields["head"], pulse) == store * vdd
        assert level_at(fields["head"], settled) == (0 if table == "rise_constraint" else 1) * vdd
        assert fields["q"] == dict(state)["Q"]
        print(f"{arc.key} {table} Q={chosen.q}: stores {chosen.q_start} with {pin}={store}, then "
              f"{chosen.differs} differs")


def test_select_table_without_differing_pin_is_refused_by_the_schedule(study, plans):
    plan = plans["sdfxtp_2"]
    arc = arc_of(study.cells["sdfxtp_2"], "SCE", "setup_rising")
    equal = dataclasses.replace(arc.table("rise_constraint"), differs="")
    grid = plan.grids[arc.key]
    with pytest.raises(StudyError, match="protects nothing"):
        constraint.schedule(arc, Point("p", grid.index_1[0], grid.index_2[0]), equal, plan.context,
                            state=(("Q", 1),))
    print("a scan enable search with D and SCD equal is refused")


@pytest.mark.parametrize("state, message", [
    ((), "rise_constraint has no output level until a side state of the output sets it"),
    ((("Q", 2),), r"rise_constraint: side state \(\('Q', 2\),\) must set only the output Q, to 0 or 1"),
    ((("D", 1),), "sdfxtp_2:SCE:CLK:setup_rising: a constraint arc holds its side pins by `side`, not by side states"),
    ((("Q", 1), ("D", 0)),
     r"rise_constraint: side state \(\('Q', 1\), \('D', 0\)\) must set only the output Q, to 0 or 1"),
], ids=["none", "level_2", "data_only", "output_and_data"])
def test_select_search_needs_one_output_level(study, plans, state, message):
    plan = plans["sdfxtp_2"]
    arc = arc_of(study.cells["sdfxtp_2"], "SCE", "setup_rising")
    grid = plan.grids[arc.key]
    with pytest.raises(StudyError, match=message):
        constraint.schedule(arc, Point("p", grid.index_1[0], grid.index_2[0]), arc.table("rise_constraint"),
                            plan.context, state=state)
    print(f"select search with side state {state} refused")


@pytest.mark.parametrize("pin, timing_type", [("D", "setup_rising"), ("SCD", "hold_rising")])
def test_output_level_state_is_refused_on_a_table_with_its_own_level(study, plans, pin, timing_type):
    plan = plans["sdfxtp_2"]
    arc = arc_of(study.cells["sdfxtp_2"], pin, timing_type)
    grid = plan.grids[arc.key]
    with pytest.raises(StudyError, match="cannot set its level"):
        constraint.schedule(arc, Point("p", grid.index_1[0], grid.index_2[0]), arc.table("rise_constraint"),
                            plan.context, state=(("Q", 0),))
    print(f"{arc.key}: a table that names q takes no output level from a side state")


# larger output level

@pytest.mark.parametrize("short, pin", [("sdfxtp_2", "SCE"), ("edfxtp_1", "DE")])
@pytest.mark.parametrize("order", ["q0_larger", "q1_larger"])
def test_select_table_writes_the_larger_output_level_in_both_orders(study, short, pin, order):
    arc = arc_of(study.cells[short], pin, "setup_rising")
    point = Point("r1c1", 0.5, 0.5)
    smaller, larger = 183.8e-12, 309.8e-12
    values = dict(zip(search.states(arc), (larger, smaller) if order == "q0_larger" else (smaller, larger)))
    assert len(values) == 2
    measurements = {}
    for state, value in values.items():
        for table in arc.tables:
            name = search.search_name(point, table, state)
            measurements.update({name: value, f"{name}.slope": -1e11, f"{name}.trials": 5.0,
                                 f"{name}.reference": 4e-10, f"{name}.start": value})
    collected = constraint.collect(arc, [point], measurements)
    assert collected == {table.name: {"r1c1": pytest.approx(0.3098, rel=1e-12)} for table in arc.tables}
    print(f"{short} {pin} {order}: the larger level, {collected[arc.tables[0].name]['r1c1'] * 1000:.1f} ps, "
          f"is written")


@pytest.mark.parametrize("entry, message", [
    ('{ criterion = "pushout" }', "protects nothing"),
    ('{ criterion = "pushout", differs = "CLK" }', "protects nothing"),
    ('{ criterion = "pushout", differs = "Q" }', "protects nothing"),
    ('{ criterion = "pushout", q = 1, differs = "SCD" }', "not from q"),
])
def test_select_table_without_differing_pin_is_refused_by_the_cell_file(tmp_path, entry, message):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "sdfxtp_2.toml").read_text()
    text, count = re.subn(r'rise_constraint = \{ criterion = "pushout", differs = "SCD" \}',
                          f"rise_constraint = {entry}", text, count=1)
    assert count == 1
    (tmp_path / "cells" / "sdfxtp_2.toml").write_text(text)
    with pytest.raises(StudyError, match=message):
        config.load_cell(tmp_path, "sdfxtp_2")
    print(f"refused: {entry}")


@pytest.mark.parametrize("states", ["[{ Q = 1 }]", "[{ Q = 0 }, { D = 1 }]", "[]"])
def test_select_arc_must_search_both_output_levels(tmp_path, states):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "sdfxtp_2.toml").read_text()
    text = text.replace("side_states = [{ Q = 0 }, { Q = 1 }]", f"side_states = {states}", 1)
    (tmp_path / "cells" / "sdfxtp_2.toml").write_text(text)
    with pytest.raises(StudyError, match="side states"):
        config.load_cell(tmp_path, "sdfxtp_2")
    print(f"select arc with side_states {states} refused")


def test_differs_without_select_pins_is_refused(tmp_path):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "edfxtp_1.toml").read_text()
    text = text.replace('selects = ["D"]\n', "", 1)
    (tmp_path / "cells" / "edfxtp_1.toml").write_text(text)
    with pytest.raises(StudyError, match=r"arc DE from CLK \(setup_rising\): rise_constraint names differs D, "
                                         "but the arc selects no data pins"):
        config.load_cell(tmp_path, "edfxtp_1")
    print("differs on an arc that selects no data pin is refused")


# the bound in ngspice, just inside and just past the value searched

def _run(deck, folder, names):
    folder.mkdir(parents=True, exist_ok=True)
    output, _ = ngspice(folder, deck)
    return parse(output, names, deck.label)


def _fixed_environment():
    real = Path(ENVIRONMENT.loader.searchpath[0]) / "search.sp.j2"
    loader = jinja2.ChoiceLoader([jinja2.DictLoader({"search.sp.j2": FIXED, "real_search.sp.j2": real.read_text()}),
                                  ENVIRONMENT.loader])
    return jinja2.Environment(loader=loader, undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@pytest.mark.parametrize("short, pin, timing_type, table", SELECT_TABLES,
                         ids=[f"{c}-{p}-{t.split('_')[0]}-{n.split('_')[0]}" for c, p, t, n in SELECT_TABLES])
def test_select_constraint_passes_just_inside_and_fails_just_past(study, kit, plans, tmp_path, short, pin,
                                                                   timing_type, table):
    """Search the table at its fastest slews with Q ending at (or keeping) 1, then judge fixed offsets 1.5 ps
    either side of the value found."""
    plan = plans[short]
    cell = study.cells[short]
    corner = study.corners["tt"]
    arc = dataclasses.replace(arc_of(cell, pin, timing_type), side_states=(LEVEL,))
    grid = plan.grids[arc.key]
    point = Point("p", grid.index_1[0], grid.index_2[0])
    netlist_text = plan.netlist.text()

    # search the value
    block = constraint.block(arc, [point], plan.context, tables=(table,))
    deck = make_deck(kit, corner, cell, netlist_text, f"select/{short}/{pin}/{timing_type}/{table}", 1, 0, [block])
    found = _run(deck, tmp_path / "search", deck.names)
    name = search.search_name(point, arc.table(table), LEVEL)
    value_ns = found[name] / NS
    print(f"{arc.key} {table}: {value_ns * 1000:.1f} ps in {found[f'{name}.trials']:.0f} trials")

    # judge one offset on each side with the real criterion
    environment = _fixed_environment()
    verdicts = {}
    for side, shift in (("inside", MARGIN_PS), ("past", -MARGIN_PS)):
        entries = search.chain(arc, [point], arc.table(table), LEVEL, plan.context, constraint.schedule,
                               constraint.reference_offset, constraint.reference_key, None, 0)
        for entry in entries:
            entry["fixed"] = search.seconds(value_ns + shift / 1000)
        text = environment.get_template("constraint.sp.j2").render(arc=arc, searches=entries, steps=search.STEPS)
        names = [f"{name}.reference_passed", f"{name}.passed"]
        fixed = make_deck(kit, corner, cell, netlist_text, f"select/{short}/{pin}/{side}", 1, 0,
                          [Block(text, names)])
        result = _run(fixed, tmp_path / side, fixed.names)
        assert result[f"{name}.reference_passed"] == 1, "the reference run fails its own criterion"
        verdicts[side] = result[f"{name}.passed"] == 1
        print(f"  {side} ({value_ns * 1000 + shift:.1f} ps): {'pass' if verdicts[side] else 'fail'}")
    assert verdicts == {"inside": True, "past": False}


# pulse widths that serve either stored level

@pytest.mark.parametrize("short", ["sdfxtp_2", "edfxtp_1"])
def test_pulse_width_is_searched_for_both_output_levels(study, plans, short):
    plan = plans[short]
    arc = arc_of(study.cells[short], "CLK", "min_pulse_width")
    grid = plan.grids[arc.key]
    vdd = plan.context.vdd
    assert sorted(arc.side_states) == [(("Q", 0),), (("Q", 1),)]
    for table in arc.tables:
        for state in arc.side_states:
            fields = constraint_pulse.schedule(arc, Point("p", grid.index_1[0]), table, plan.context, state=state)
            level = dict(state)["Q"]
            data = dict(fields["others"])["D"]
            assert fields["q"] == level
            assert level_at(data, 0.3e-9) == (1 - level) * vdd and level_at(data, 1.2e-9) == level * vdd
            print(f"{arc.key} {table.name}: Q ends at {level}, D stores {1 - level} then moves to {level}")


@pytest.mark.parametrize("old, new, message", [
    ('rise_constraint = { criterion = "pushout", timed_from = "opening" }',
     'rise_constraint = { criterion = "pushout", q = 1, timed_from = "opening" }', "not from q"),
    ("side_states = [{ Q = 0 }, { Q = 1 }]", "side_states = [{ Q = 1 }, { Q = 1 }]", "Q = 0"),
], ids=["q_beside_levels", "one_level_twice"])
def test_pulse_output_levels_are_checked(tmp_path, old, new, message):
    (tmp_path / "cells").mkdir()
    text = (ROOT / "cells" / "edfxtp_1.toml").read_text()

    # change the pulse arc, the last arc of the file
    head, found, tail = text.rpartition(old)
    assert found and "min_pulse_width" in head[head.rindex("[[arc]]"):]
    (tmp_path / "cells" / "edfxtp_1.toml").write_text(head + new + tail)
    with pytest.raises(StudyError, match=message):
        config.load_cell(tmp_path, "edfxtp_1")
    print(f"refused: {new}")


# sample searches of a select pin

def test_full_profile_sample_searches_start_from_each_output_level(kit, tmp_path):
    """A sample deck of a select pin starts each level's search from that level's own nominal value."""
    study = config.load(ROOT, "full", cells=["sdfxtp_2"], sigma_arcs=["sdfxtp_2:SCE:CLK:setup_rising"])
    study.profile.samples = 2
    root = tmp_path / "root"
    (root / "build" / "extracted").mkdir(parents=True)
    path = FIXTURES / "sky130_fd_sc_hd__sdfxtp_2.spice"
    (root / "build" / "extracted" / path.name).write_text(path.read_text())
    moved = dataclasses.replace(study, root=root)
    plan = characterise.plan_cell(moved, kit, study.corners["tt"], study.cells["sdfxtp_2"])
    arc = arc_of(study.cells["sdfxtp_2"], "SCE", "setup_rising")

    # nominal values that differ by level: 100 ps for Q ending at 0, 200 ps at 1
    nominal = {}
    for key, entries in plan.nominal.items():
        for deck, _, _ in entries:
            nominal[deck.label] = {name: (2e-10 if ".Q1." in name else 1e-10) if not name.endswith(
                (".slope", ".trials", ".reference", "transients")) else 1.0 for name in deck.names}
    starts = characterise.nominal_starts(plan, arc, [Point("f0_0", *plan.grids[arc.key].index_1[:1],
                                                           plan.grids[arc.key].index_2[0])],
                                         ("rise_constraint",), nominal)
    assert {name: round(start.value * 1000, 3) for name, start in starts.items()} == {
        "f0_0.Q0.rise_constraint": 100.0, "f0_0.Q1.rise_constraint": 200.0}

    # the whole sample plan builds
    characterise.add_samples(moved, kit, plan, nominal)
    assert "sdfxtp_2:SCE:CLK:setup_rising" in plan.sample_tables
    text = plan.kit_decks[1].text
    assert "f0_0.Q0.rise_constraint" in text and "f0_0.Q1.rise_constraint" in text
    print(f"{len(plan.kit_decks)} sample decks planned with both levels of SCE setup")


# the scan enable setup against a sweep deck of this test's own

SWEEP = """* sdfxtp_2 SCE rise setup, Q rising, by a sweep of fixed offsets
alter cload_q = {load}
alter @vd[pwl] = [ 0 0 1 0 ]
alter @vscd[pwl] = [ 0 0 1.2e-9 0 {scd_end:.6e} {vdd} 1 {vdd} ]
foreach offset {offsets}
  let t_sce = {clock:.6e} - $offset - {half_ramp:.6e}
  let t_sce_end = t_sce + {ramp:.6e}
  alter @vsce[pwl] = [ 0 0 $&t_sce 0 $&t_sce_end {vdd} 1 {vdd} ]
  alter @vclk[pwl] = [ 0 0 0.2e-9 0 {pulse_up:.6e} {vdd} 1.0e-9 {vdd} {pulse_down:.6e} 0 {clock_start:.6e} 0 {clock_end:.6e} {vdd} 1 {vdd} ]
  tran 1e-12 {stop:.6e} 0 1e-11
  let delay = 0
  let final = v(q)[length(v(q)) - 1]
  if final > {half}
    meas tran delay trig v(clk) val={half} td=2e-9 rise=1 targ v(q) val={half} td=2e-9 rise=LAST
  end
  echo "sweep.$offset = $&delay"
  destroy all
end
"""


def test_scan_enable_setup_against_a_sweep_of_fixed_edges(study, kit, plans, tmp_path):
    """The searched SCE rise setup at the fastest slews against a sweep of fixed SCE edges in a deck written
    here: the first offset whose CLK to Q delay is within 10% of the 2.5 ns one lies within 1.5 ps."""
    plan = plans["sdfxtp_2"]
    cell = study.cells["sdfxtp_2"]
    corner = study.corners["tt"]
    vdd = plan.context.vdd
    arc = dataclasses.replace(arc_of(cell, "SCE", "setup_rising"), side_states=(LEVEL,))
    grid = plan.grids[arc.key]
    point = Point("p", grid.index_1[0], grid.index_2[0])

    # the search
    block = constraint.block(arc, [point], plan.context, tables=("rise_constraint",))
    deck = make_deck(kit, corner, cell, plan.netlist.text(), "sweep/search", 1, 0, [block])
    name = search.search_name(point, arc.table("rise_constraint"), LEVEL)
    found = _run(deck, tmp_path / "search", deck.names)
    searched_ps = found[name] / NS * 1000

    # The sweep: each edge is a straight ramp whose 20 to 80% time is the slew, and the offset runs from the
    # SCE edge's midpoint to the clock's.
    ramp = point.x / 0.6 * NS
    clock = 4.0e-9
    shifts = range(-6, 7)
    offsets = [2500.0] + [round(searched_ps) + shift for shift in shifts]
    text = SWEEP.format(load=f"{plan.context.constraint_load * 1e-12:.6e}", vdd=f"{vdd:g}", half=f"{vdd / 2:g}",
                       scd_end=1.2e-9 + ramp, ramp=ramp, half_ramp=ramp / 2, clock=clock, pulse_up=0.2e-9 + ramp,
                       pulse_down=1.0e-9 + ramp, clock_start=clock - ramp / 2, clock_end=clock + ramp / 2,
                       stop=clock + 2e-9, offsets=" ".join(f"{offset * 1e-12:.6e}" for offset in offsets))
    names = [f"sweep.{offset * 1e-12:.6e}" for offset in offsets]
    sweep = make_deck(kit, corner, cell, plan.netlist.text(), "sweep/sweep", 1, 0, [Block(text, names)])
    (tmp_path / "sweep").mkdir()
    output, _ = ngspice(tmp_path / "sweep", sweep)
    delays = {}
    for offset in offsets:
        line = next(line for line in output.splitlines() if line.startswith(f"sweep.{offset * 1e-12:.6e}"))
        value = line.split("=", 1)[1].strip()
        delays[offset] = float(value) if value else 0.0
    reference = delays[offsets[0]]
    assert reference > 0, "the 2.5 ns reference did not move Q"
    passing = [offset for offset in offsets[1:] if 0 < delays[offset] <= 1.1 * reference]
    assert passing and max(offsets[1:]) in passing and min(offsets[1:]) not in passing
    first = min(passing)
    print(f"searched {searched_ps:.1f} ps, first passing offset of the sweep {first:.0f} ps "
          f"(reference delay {reference / NS * 1000:.1f} ps)")
    assert abs(first - searched_ps) <= 1.5

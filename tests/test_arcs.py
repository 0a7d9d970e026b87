"""Arc kind tests"""

import dataclasses
import math
import re
from pathlib import Path

import numpy as np
import pytest

from anvil_spread import arcs, config, netlist
from anvil_spread.arcs import NS, PF, Context, Point, capacitance, clear, combinational, constraint, edge
from anvil_spread.conditions import Conditions, Thresholds
from anvil_spread.errors import RunError, StudyError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
VDD = 1.8
STATES = ("CLK0_D0", "CLK0_D1", "CLK1_D0", "CLK1_D1")

# made-up points, unrelated to the kit's grids
POINTS = [Point("r0c0", 0.04, 0.003), Point("r0c1", 0.04, 0.03)]


@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci")


@pytest.fixture(scope="module")
def cell(study):
    return study.cells["dfrtp_1"]


@pytest.fixture(scope="module")
def arc_of(cell):
    """Arcs by kind, constraint arcs by timing_type and pulse arcs by pulsed pin."""
    found = {}
    for arc in cell.arcs:
        key = {"constraint": arc.timing_type, "pulse": f"pulse_{arc.pin}"}.get(arc.kind, arc.kind)
        found[key] = arc
    return found


@pytest.fixture(scope="module")
def other_arcs(study):
    """The latch's and the clock gate's arcs, by cell and kind, constraint arcs by timing_type."""
    found = {}
    for short in ("dlxtn_1", "dlclkp_4"):
        for arc in study.cells[short].arcs:
            key = {"constraint": arc.timing_type, "pulse": "pulse"}.get(arc.kind, arc.kind)
            found[f"{short}:{key}"] = arc
    return found


@pytest.fixture(scope="module")
def context(study):
    # thresholds at half the supply, slews between 20 and 80 percent
    thresholds = Thresholds(0.9, 0.9, 0.9, 0.9, 0.36, 1.44, 0.36, 1.44)
    conditions = Conditions(VDD, 25.0, thresholds, 1.0 / 0.6)
    return Context(conditions=conditions, fast_slew=0.01, search=study.search, criteria=study.criteria,
                   constraint_load=0.0005)


@pytest.fixture(scope="module")
def parsed():
    return netlist.read(FIXTURE)


# slowest side state

def clear_values(arc, point, table, slow_state):
    """Every side state at 100 ps except one at 130 ps and one at 115 ps."""
    names = [clear.state_name(state) for state in arc.side_states]
    second = names[(names.index(slow_state) + 1) % len(names)]
    measurements = {f"{point.name}.{name}.{table}": 100e-12 for name in names}
    measurements[f"{point.name}.{slow_state}.{table}"] = 130e-12
    measurements[f"{point.name}.{second}.{table}"] = 115e-12
    return measurements


@pytest.mark.parametrize("slow_state", STATES)
def test_slowest_picks_largest_value(arc_of, slow_state):
    arc = arc_of["clear"]
    point = POINTS[0]
    state, value = clear.slowest(arc, point, "cell_fall", clear_values(arc, point, "cell_fall", slow_state))
    assert state == slow_state
    assert value == pytest.approx(0.130, rel=1e-12)
    print(f"{slow_state} slowest at {value * 1000:.1f} ps")


@pytest.mark.parametrize("order", ["first_slower", "second_slower"])
def test_slowest_of_two_states_in_both_orders(arc_of, order):
    arc = dataclasses.replace(arc_of["clear"], side_states=((("CLK", 0), ("D", 0)), (("CLK", 1), ("D", 1))))
    point = POINTS[1]
    early, late = (71e-12, 64e-12) if order == "first_slower" else (64e-12, 71e-12)
    measurements = {f"{point.name}.CLK0_D0.fall_transition": early,
                    f"{point.name}.CLK1_D1.fall_transition": late}
    state, value = clear.slowest(arc, point, "fall_transition", measurements)
    assert state == ("CLK0_D0" if order == "first_slower" else "CLK1_D1")
    assert value == pytest.approx(0.071, rel=1e-12)
    print(f"{order}: {state} at {value * 1000:.1f} ps")


def test_clear_collect_takes_slowest_state_by_point(arc_of):
    arc = arc_of["clear"]
    measurements = {}
    for point, slow_state in zip(POINTS, ("CLK1_D0", "CLK0_D1")):
        for table in clear.TABLES:
            measurements.update(clear_values(arc, point, table, slow_state))
    collected = clear.collect(arc, POINTS, measurements)
    for table in clear.TABLES:
        assert collected[table] == {point.name: pytest.approx(0.130, rel=1e-12) for point in POINTS}
    print("clear values come from the slowest state of each point")


@pytest.mark.parametrize("state", [
    (("CLK", 0),),
    (("D", 1),),
    (("CLK", 0), ("D", 1), ("RESET_B", 1)),
    (("CLK", 0), ("RESET_B", 1)),
], ids=["clock_only", "data_only", "extra_pin", "reset_for_data"])
def test_side_state_must_set_clock_and_data(arc_of, context, state):
    arc = dataclasses.replace(arc_of["clear"], side_states=((("CLK", 0), ("D", 0)), state))
    with pytest.raises(StudyError, match="must set CLK and D"):
        clear.block(arc, POINTS[:1], context)
    print(f"side state {state} raises")


# measurement collection

OTHER_ARCS = ("dlxtn_1:edge", "dlxtn_1:combinational", "dlxtn_1:setup_rising", "dlxtn_1:hold_rising",
              "dlxtn_1:pulse", "dlclkp_4:combinational", "dlclkp_4:setup_rising", "dlclkp_4:hold_rising",
              "dlclkp_4:pulse")


def blocks(arc_of, cell, context, parsed, other_arcs=None):
    """(kind, block, collect) for every arc kind, with the block's measurement names."""
    found = []
    chosen = {key: arc_of[key] for key in ("edge", "clear", "setup_rising", "hold_rising", "recovery_rising",
                                           "removal_rising", "pulse_CLK", "pulse_RESET_B")}
    chosen.update({key: other_arcs[key] for key in OTHER_ARCS} if other_arcs else {})
    for key, arc in chosen.items():
        module = arcs.kind(arc.kind)
        block = module.block(arc, POINTS, context)
        found.append((key, block, lambda values, module=module, arc=arc: module.collect(arc, POINTS, values)))
    block = arcs.kind("capacitance").block(cell, context)
    found.append(("capacitance", block, lambda values: arcs.kind("capacitance").collect(cell, values)))
    threshold = arcs.kind("threshold")
    cards = {instance.name: f"xdut.{instance.name.lower()}:card" for instance in threshold.instances(parsed)
             if instance.device == "special_nfet_01v8"}
    block = threshold.block(parsed, cards)
    found.append(("threshold", block, lambda values: threshold.collect(parsed, values)))
    shift = arcs.kind("shift")
    shifts = [(0.001 * index, 0.0) for index in range(len(shift.instances(parsed)))]
    block = shift.block(parsed, "gauss_vt", shifts)
    found.append(("shift", block, lambda values: shift.collect(parsed, values)))
    return found


def filled(names):
    return {name: (index + 1) * 1e-12 for index, name in enumerate(names)}


# What each kind collects from filled(): the measurement at list position k reads (k + 1) ps, and a state
# search or a pulse of several side states writes its largest value, which is the last state's.
DELAY_PS = {"cell_rise": {"r0c0": 1, "r0c1": 5}, "rise_transition": {"r0c0": 2, "r0c1": 6},
            "cell_fall": {"r0c0": 3, "r0c1": 7}, "fall_transition": {"r0c0": 4, "r0c1": 8}}
BOTH_CONSTRAINTS_PS = {"rise_constraint": {"r0c0": 1, "r0c1": 6}, "fall_constraint": {"r0c0": 11, "r0c1": 16}}
RISE_CONSTRAINT_PS = {"rise_constraint": {"r0c0": 1, "r0c1": 6}}
# searched from two histories (the latch and the clock gate) or three (removal)
TWO_HISTORIES_PS = {"rise_constraint": {"r0c0": 11, "r0c1": 16}, "fall_constraint": {"r0c0": 31, "r0c1": 36}}
THREE_HISTORIES_PS = {"rise_constraint": {"r0c0": 21, "r0c1": 26}}
COLLECTED_PS = {
    "edge": DELAY_PS,
    "clear": {"cell_fall": {"r0c0": 7, "r0c1": 15}, "fall_transition": {"r0c0": 8, "r0c1": 16}},
    "setup_rising": BOTH_CONSTRAINTS_PS,
    "hold_rising": BOTH_CONSTRAINTS_PS,
    "recovery_rising": THREE_HISTORIES_PS,
    "removal_rising": THREE_HISTORIES_PS,
    "pulse_CLK": {"rise_constraint": {"r0c0": 11, "r0c1": 16}, "fall_constraint": {"r0c0": 31, "r0c1": 36}},
    "pulse_RESET_B": {"fall_constraint": {"r0c0": 31, "r0c1": 36}},
    "dlxtn_1:edge": DELAY_PS,
    "dlxtn_1:combinational": DELAY_PS,
    "dlxtn_1:setup_rising": TWO_HISTORIES_PS,
    "dlxtn_1:hold_rising": TWO_HISTORIES_PS,
    "dlxtn_1:pulse": {"fall_constraint": {"r0c0": 11, "r0c1": 16}},
    "dlclkp_4:combinational": DELAY_PS,
    "dlclkp_4:setup_rising": TWO_HISTORIES_PS,
    "dlclkp_4:hold_rising": TWO_HISTORIES_PS,
    "dlclkp_4:pulse": {"fall_constraint": {"r0c0": 1, "r0c1": 6}},
}

# capacitance in pF by input pin, threshold draws in volts by instance, and shifts as (delvto, mulu0) rows
COLLECTED_CAPACITANCE = {"CLK": {"rise_capacitance": 1.0, "fall_capacitance": 2.0},
                         "D": {"rise_capacitance": 3.0, "fall_capacitance": 4.0},
                         "RESET_B": {"rise_capacitance": 5.0, "fall_capacitance": 6.0}}
DFRTP_TRANSISTORS = 28


def test_collect_reads_every_kind(arc_of, cell, context, parsed, other_arcs):
    found = blocks(arc_of, cell, context, parsed, other_arcs)
    assert [kind for kind, _, _ in found] == list(COLLECTED_PS) + ["capacitance", "threshold", "shift"]
    for kind, block, collect in found:
        assert block.names and len(set(block.names)) == len(block.names)
        collected = collect(filled(block.names))
        if kind in COLLECTED_PS:
            expected = COLLECTED_PS[kind]
            assert list(collected) == list(expected), kind
            for table, by_point in expected.items():
                assert collected[table] == {point: pytest.approx(value * 1e-3, rel=1e-12)
                                            for point, value in by_point.items()}, f"{kind} {table}"
        elif kind == "capacitance":
            assert collected == {pin: {table: pytest.approx(value, rel=1e-12) for table, value in by_table.items()}
                                 for pin, by_table in COLLECTED_CAPACITANCE.items()}
        elif kind == "threshold":
            assert collected == {f"X{k}": pytest.approx((k + 1) * 1e-12, rel=1e-12)
                                 for k in range(DFRTP_TRANSISTORS)}
        else:
            expected = (1 + np.arange(2 * DFRTP_TRANSISTORS)).reshape(DFRTP_TRANSISTORS, 2) * 1e-12
            np.testing.assert_allclose(collected, expected, rtol=1e-12, atol=0.0)
        print(f"{kind}: {len(block.names)} measurements read, as expected")

    # a threshold draw stays in volts, by instance name
    _, block, collect = blocks(arc_of, cell, context, parsed)[-2]
    assert collect(filled(block.names))["X0"] == 1e-12


KINDS = ["edge", "clear", "setup_rising", "hold_rising", "recovery_rising", "removal_rising", "pulse_CLK",
         "pulse_RESET_B", "capacitance", "threshold", "shift"] + list(OTHER_ARCS)


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("position", [0, -1])
def test_collect_missing_measurement_raises(arc_of, cell, context, parsed, other_arcs, kind, position):
    _, block, collect = next(entry for entry in blocks(arc_of, cell, context, parsed, other_arcs)
                             if entry[0] == kind)
    values = filled(block.names)
    name = block.names[position]
    del values[name]
    with pytest.raises(RunError, match=f"measurement {name} missing"):
        collect(values)
    print(f"{kind}: missing {name} raises")


@pytest.mark.parametrize("kind", KINDS)
@pytest.mark.parametrize("bad", [math.nan, math.inf, "outside-bracket"], ids=["nan", "inf", "text"])
def test_collect_non_number_raises(arc_of, cell, context, parsed, other_arcs, kind, bad):
    _, block, collect = next(entry for entry in blocks(arc_of, cell, context, parsed, other_arcs)
                             if entry[0] == kind)
    values = filled(block.names)
    name = block.names[len(block.names) // 2]
    values[name] = bad
    with pytest.raises(RunError, match=f"measurement {name} is not a number"):
        collect(values)
    print(f"{kind}: {bad!r} in {name} raises")


def test_collect_units(arc_of, cell, context):
    arc = arc_of["edge"]
    values = {f"{point.name}.{table}": 250e-12 for point in POINTS for table in arcs.edge.TABLES}
    assert arcs.edge.collect(arc, POINTS, values)["cell_rise"]["r0c1"] == pytest.approx(0.25, rel=1e-12)
    values = {f"{pin}.{table}": 1.7e-15 for pin in cell.inputs for table in arcs.capacitance.TABLES}
    assert arcs.capacitance.collect(cell, values)["D"]["rise_capacitance"] == pytest.approx(0.0017, rel=1e-12)
    assert NS == 1e-9 and PF == 1e-12
    print("edge in ns and capacitance in pF")


# widest pulse over side states

@pytest.mark.parametrize("order", ["first_wider", "second_wider"])
def test_pulse_collect_takes_widest_state_in_both_orders(arc_of, order):
    arc = dataclasses.replace(arc_of["pulse_RESET_B"], side_states=((("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 1))))
    point = Point("r0c0", 0.01)
    narrow, wide = 181e-12, 301e-12
    first, second = (wide, narrow) if order == "first_wider" else (narrow, wide)
    measurements = {}
    for state, value in (("CLK0_D1", first), ("CLK1_D1", second)):
        name = f"r0c0.{state}.fall_constraint"
        measurements.update({name: value, f"{name}.slope": -1e11, f"{name}.trials": 9.0, f"{name}.reference": 4e-10,
                             f"{name}.start": value})
    collected = arcs.kind("pulse").collect(arc, [point], measurements)
    assert collected == {"fall_constraint": {"r0c0": pytest.approx(0.301, rel=1e-12)}}
    print(f"{order}: the widest pulse, {collected['fall_constraint']['r0c0'] * 1000:.0f} ps, is written")


# latch and clock gate stimulus

def pwl_points(text):
    values = [float(item) for item in text.split()]
    return list(zip(values[0::2], values[1::2]))


def crossing_times(text, level):
    """Times at which a PWL source passes a level, in ns."""
    points = pwl_points(text)
    found = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if (v0 - level) * (v1 - level) < 0:
            found.append((t0 + (level - v0) / (v1 - v0) * (t1 - t0)) / NS)
    return found


def test_latch_data_moves_only_once_enable_has_closed(other_arcs, context):
    arc = other_arcs["dlxtn_1:edge"]
    fields = arcs.edge.schedule(arc, Point("slow", 1.5, 0.003), context)
    assert fields["clock_edge"] == "fall"

    # GATE_N opens, closes, opens for the rise, closes, and opens for the fall
    enable = crossing_times(fields["clock"], VDD / 2)
    assert len(enable) == 5
    enable_points = pwl_points(fields["clock"])
    closed = [time / NS for (time, volts), (_, before) in zip(enable_points[1:], enable_points)
              if volts == VDD and before == 0]
    data = crossing_times(fields["data"], VDD / 2)
    assert len(data) == 2
    assert data[1] > closed[-1], "D falls while GATE_N is still closing"
    assert enable[2] < data[1] < enable[4]
    print(f"D falls at {data[1]:.3f} ns, after GATE_N has closed at {closed[-1]:.3f} ns")


def test_flop_edge_keeps_rising_clock(arc_of, context):
    fields = arcs.edge.schedule(arc_of["edge"], POINTS[0], context)
    assert fields["clock_edge"] == "rise" and fields["clock_threshold"] == context.th.input_rise
    print("a rising_edge arc triggers on the clock's rise")


def test_combinational_holds_side_pins(other_arcs, context):
    arc = other_arcs["dlxtn_1:combinational"]
    fields = arcs.combinational.schedule(arc, POINTS[0], context)
    assert fields["side"] == [("GATE_N", "0.000000e+00 0 1.000000e+00 0")]
    assert len(crossing_times(fields["related"], VDD / 2)) == 2
    print("D rises and falls with GATE_N held low")


def test_combinational_refuses_negative_unate(other_arcs, context):
    arc = dataclasses.replace(other_arcs["dlxtn_1:combinational"], timing_sense="negative_unate")
    with pytest.raises(StudyError, match="positive_unate"):
        arcs.combinational.schedule(arc, POINTS[0], context)
    print("a negative_unate arc is refused")


def test_latch_setup_is_timed_from_data(other_arcs, context):
    arc = other_arcs["dlxtn_1:setup_rising"]
    for table in arc.tables:
        fields = arcs.constraint.schedule(arc, Point("p", 0.1, 0.1), table, context)
        assert fields["trig"] == "d" and fields["td"].startswith("edge - ")
        assert fields["trig_edge"] == ("rise" if table.name == "rise_constraint" else "fall")
        assert fields["until"] is None
    print("latch setup is timed from D, to its own edge")


def test_gated_clock_falls_and_pulse_is_judged_until_then(other_arcs, context):
    for key in ("dlclkp_4:setup_rising", "dlclkp_4:hold_rising"):
        arc = other_arcs[key]
        assert arc.gated
        for table in arc.tables:
            fields = arcs.constraint.schedule(arc, Point("p", 0.1, 0.1), table, context)
            falls = crossing_times(fields["clock"], VDD / 2)
            assert len(falls) == 4, "set-up pulse, then the measured rise and the fall"
            if table.criterion == "pushout":
                assert fields["trig"] == "clk"
                assert float(fields["until"]) == pytest.approx(
                    min(time for time, volts in pwl_points(fields["clock"])[-3:] if volts == VDD), rel=1e-9)
                assert float(fields["full"]) == pytest.approx(VDD * 0.9)
            else:
                assert fields["until"] is None
            assert float(fields["stop"]) > falls[-1] * NS
    print("the clock gate's clock falls, and its pushout pulse is judged until the fall")


def test_flop_constraint_has_no_until(arc_of, context):
    arc = arc_of["setup_rising"]
    assert not arc.gated
    fields = arcs.constraint.schedule(arc, POINTS[0], arc.tables[0], context)
    assert fields["until"] is None and fields["trig"] == "clk"
    print("a flop's setup is timed from CLK and judged at the end")


# search histories: states, names and chains

TWO_SIDES = ((("CLK", 0), ("D", 1)), (("CLK", 1), ("D", 1)))
THREE = ("stored_1", "dc", "stored_0")


def test_states_combine_every_side_state_with_every_history(arc_of):
    arc = dataclasses.replace(arc_of["pulse_RESET_B"], side_states=TWO_SIDES, histories=THREE)
    found = arcs.search.states(arc)
    assert found == (
        (("CLK", 0), ("D", 1), ("history", "stored_1")), (("CLK", 0), ("D", 1), ("history", "dc")),
        (("CLK", 0), ("D", 1), ("history", "stored_0")), (("CLK", 1), ("D", 1), ("history", "stored_1")),
        (("CLK", 1), ("D", 1), ("history", "dc")), (("CLK", 1), ("D", 1), ("history", "stored_0")))
    assert [arcs.search.state_name(state) for state in found] == [
        "CLK0_D1_stored_1", "CLK0_D1_dc", "CLK0_D1_stored_0", "CLK1_D1_stored_1", "CLK1_D1_dc", "CLK1_D1_stored_0"]
    print(f"two side states by three histories: {len(found)} states, side state first")


def test_states_of_histories_alone_and_of_none(arc_of, other_arcs):
    assert arcs.search.states(arc_of["removal_rising"]) == ((("history", "stored_1"),), (("history", "dc"),),
                                                            (("history", "stored_0"),))
    assert arcs.search.states(other_arcs["dlxtn_1:hold_rising"]) == ((("history", "stored_1"),),
                                                                     (("history", "stored_0"),))
    assert arcs.search.states(arc_of["setup_rising"]) == ((),)
    assert arcs.search.states(arc_of["pulse_CLK"]) == arc_of["pulse_CLK"].side_states
    print("histories alone give one state each; an arc without them keeps its side states, or one empty state")


def test_search_names_write_a_history_by_its_bare_name(arc_of):
    table = arc_of["removal_rising"].table("rise_constraint")
    assert arcs.search.state_name((("history", "stored_1"),)) == "stored_1"
    assert arcs.search.state_name((("Q", 0), ("history", "dc"))) == "Q0_dc"
    assert arcs.search.search_name(Point("r0c0", 0.01, 0.02), table, (("history", "stored_1"),)) == \
        "r0c0.stored_1.rise_constraint"
    assert arcs.search.search_name(Point("r0c0", 0.01, 0.02), table) == "r0c0.rise_constraint"
    print("r0c0.stored_1.rise_constraint, Q0_dc")


def test_block_names_of_a_latch_hold_by_history(other_arcs, context):
    block = constraint.block(other_arcs["dlxtn_1:hold_rising"], POINTS, context)
    searches = [name for name in block.names if name.split(".")[-1] not in ("slope", "trials", "reference", "start")]
    # A still table runs the stored level other than its starting level first: 1 for rise, 0 for fall.
    assert searches == ["r0c0.stored_1.rise_constraint", "r0c1.stored_1.rise_constraint",
                        "r0c0.stored_0.rise_constraint", "r0c1.stored_0.rise_constraint",
                        "r0c0.stored_0.fall_constraint", "r0c1.stored_0.fall_constraint",
                        "r0c0.stored_1.fall_constraint", "r0c1.stored_1.fall_constraint"]
    print(f"{len(searches)} searches, a chain over the points for each table and history")


def test_at_state_ignores_the_history(arc_of):
    removal = arc_of["removal_rising"]
    table = removal.table("rise_constraint")
    assert removal.at_state(table, (("history", "stored_1"),)) == (table, {})
    assert removal.at_state(table, (("history", "dc"),)) == (table, {})

    # an output side state still sets the table's level, and other pins stay levels
    pulse = arc_of["pulse_CLK"]
    found, levels = pulse.at_state(pulse.tables[0], (("Q", 1), ("history", "stored_0")))
    assert found.q == 1 and levels == {}
    reset = arc_of["pulse_RESET_B"]
    assert reset.at_state(reset.tables[0], (("CLK", 0), ("D", 1), ("history", "dc"))) == (reset.tables[0],
                                                                                           {"CLK": 0, "D": 1})
    print("a history pair is neither a pin level nor an output level")


def captured_block(monkeypatch, study, arc, points, starts=None, tables=None):
    """The searches search.block would render, each scheduled by a stub that keeps only the bracket."""
    captured = {}
    monkeypatch.setattr(arcs.search, "render", lambda template, **values: captured.update(values) or "")
    search_context = type("Context", (), dict(search=study.search))

    def schedule(arc, point, table, context, start, state, reference=None):
        fields, _ = arcs.search.bracket(context, pulse=False, start=start)
        fields.update(criterion="stub", reference="0", state=state)
        return fields

    arcs.search.block("stub.sp.j2", schedule, lambda *_: 0.0, lambda arc, point, table: point.x, arc, points,
                      search_context, starts, tables)
    return captured["searches"]


CHAIN_POINTS = [Point("p0", 0.01, 0.02), Point("p1", 0.5, 0.02), Point("p2", 0.5, 0.4)]
BOTH_TABLES = (config.ArcTable("rise_constraint", "still", 0), config.ArcTable("fall_constraint", "still", 1))


def test_nominal_chains_start_later_histories_from_earlier_ones(monkeypatch, study, arc_of):
    arc = dataclasses.replace(arc_of["removal_rising"], side_states=TWO_SIDES, histories=THREE, tables=BOTH_TABLES)
    searches = captured_block(monkeypatch, study, arc, CHAIN_POINTS)
    assert len(searches) == 2 * 2 * 3 * len(CHAIN_POINTS)
    chains = list(dict.fromkeys(entry["chain"] for entry in searches))
    assert chains == [f"c{k}" for k in range(12)]
    for entry in searches:
        k = int(entry["chain"][1:])
        history_index = k % 3
        first = k - history_index
        index = entry["index"]
        assert entry["name"] == (f"{CHAIN_POINTS[index].name}.{arcs.search.state_name(entry['state'])}."
                                 f"{BOTH_TABLES[k // 6].name}")
        # the still rise table (q = 0) runs stored_1 first, the still fall table (q = 1) stored_0
        order = THREE if k < 6 else ("stored_0", "stored_1", "dc")
        assert entry["state"] == TWO_SIDES[(k // 3) % 2] + (("history", order[history_index]),)
        assert entry["above"] == [f"0 + c{earlier}_d{index}" for earlier in range(first, k)]
    print("c0 and every side state's first history search with no start above; the later ones name the earlier "
          "chains at the same point, for both tables")


def test_sample_chains_name_the_earlier_starts(monkeypatch, study, other_arcs):
    arc = other_arcs["dlxtn_1:hold_rising"]
    starts = {}
    for k, point in enumerate(CHAIN_POINTS):
        for h, history in enumerate(arc.histories):
            for t, table in enumerate(arc.tables):
                starts[f"{point.name}.{history}.{table.name}"] = arcs.search.Start(0.1 + 0.01 * h + 0.001 * k
                                                                                   - 0.2 * t, -7e10)
    searches = captured_block(monkeypatch, study, arc, CHAIN_POINTS, starts, tables=("rise_constraint",))
    assert [entry["name"] for entry in searches] == [f"{point.name}.{history}.rise_constraint"
                                                     for history in arc.histories for point in CHAIN_POINTS]
    for entry in searches[:3]:
        assert entry["above"] == []
    for index, entry in enumerate(searches[3:]):
        earlier = f"{CHAIN_POINTS[index].name}.stored_1.rise_constraint"
        assert entry["above"] == [f"{arcs.search.seconds(starts[earlier].value)} + c0_d{index}"]
        assert entry["nominal"] == arcs.search.seconds(starts[entry["name"]].value)
        print(f"{entry['name']}: above {entry['above'][0]}")


def test_sample_chain_without_history_start_is_refused(monkeypatch, study, other_arcs):
    arc = other_arcs["dlxtn_1:hold_rising"]
    starts = {f"{point.name}.stored_1.rise_constraint": arcs.search.Start(0.1, -7e10) for point in CHAIN_POINTS}
    with pytest.raises(StudyError, match=r"sample search p0\.stored_0\.rise_constraint has no nominal start$"):
        captured_block(monkeypatch, study, arc, CHAIN_POINTS, starts, tables=("rise_constraint",))
    print("a sample of the second history without its own nominal start: refused")


def history_measurements(arc, values_ps, tables=("rise_constraint",)):
    """Measurements of one point r0c0 from each history of an arc, valued in order."""
    measurements = {}
    for table in tables:
        for history, value in zip(arc.histories, values_ps):
            name = f"r0c0.{history}.{table}"
            measurements.update({name: value * 1e-12, f"{name}.slope": -8e10, f"{name}.trials": 5.0,
                                 f"{name}.reference": 4e-10, f"{name}.start": value * 1e-12})
    return measurements


@pytest.mark.parametrize("values_ps, largest", [((-12.0, -31.0), -12.0), ((-31.0, -12.0), -12.0),
                                                ((141.0, 96.5), 141.0), ((96.5, 141.0), 141.0)],
                         ids=["negative_first", "negative_last", "first", "last"])
def test_collect_takes_the_largest_history_in_both_orders(other_arcs, values_ps, largest):
    arc = other_arcs["dlxtn_1:hold_rising"]
    collected = constraint.collect(arc, [Point("r0c0", 0.5, 0.5)], history_measurements(arc, values_ps),
                                   ("rise_constraint",))
    assert collected == {"rise_constraint": {"r0c0": pytest.approx(largest * 1e-3, rel=1e-12)}}
    print(f"{dict(zip(arc.histories, values_ps))}: {largest} ps written")


@pytest.mark.parametrize("position", [0, 1, 2])
def test_collect_takes_the_largest_of_three_histories(arc_of, position):
    arc = arc_of["removal_rising"]
    values_ps = [50.0, 50.5, 49.0]
    values_ps[position] = 61.25
    collected = constraint.collect(arc, [Point("r0c0", 0.5, 0.5)], history_measurements(arc, values_ps))
    assert collected["rise_constraint"]["r0c0"] == pytest.approx(0.06125, rel=1e-12)
    print(f"the largest from {arc.histories[position]}: 61.25 ps written")


# search histories: the stimulus of a schedule

HISTORY_POINT = Point("p", 0.5, 0.5)
FAST = 0.01 / 0.6 * NS


def pwl_ns(text):
    return [(time / NS, volts) for time, volts in pwl_points(text)]


def scheduled(arc, table, context, history):
    state = () if history is None else (("history", history),)
    return constraint.schedule(arc, HISTORY_POINT, arc.table(table), context, state=state)


def set_up_pulse():
    return [(0.0, 0.0), (0.1, 0.0), (0.1 + FAST / NS, VDD), (0.9, VDD), (0.9 + FAST / NS, 0.0)]


def assert_points(found, expected):
    assert len(found) == len(expected), found
    for (time, volts), (want_time, want_volts) in zip(found, expected):
        assert time == pytest.approx(want_time, rel=1e-6, abs=1e-9) and volts == pytest.approx(want_volts), found


def clock_without_pulse(fields):
    """The clock of a schedule, checked to hold no set-up pulse: low until its measured rise."""
    clock = pwl_ns(fields["clock"])
    assert len(clock) == 4 and clock[0] == (0.0, 0.0) and clock[1][1] == 0.0 and clock[2][1] == VDD
    assert clock[1][0] > 1.4
    return clock


@pytest.mark.parametrize("table, old", [("rise_constraint", 0), ("fall_constraint", 1)])
def test_latch_data_pin_histories(other_arcs, context, table, old):
    arc = other_arcs["dlxtn_1:hold_rising"]
    found = {history: scheduled(arc, table, context, history) for history in ("stored_0", "stored_1", "dc", None)}

    # dc: no set-up pulse, D at its old level from the start
    clock = clock_without_pulse(found["dc"])
    assert pwl_ns(found["dc"]["head"]) == [(0.0, old * VDD)]

    # stored_h: the pulse stores h, then D moves to its old level at 1 ns
    for level in (0, 1):
        fields = found[f"stored_{level}"]
        assert_points(pwl_ns(fields["clock"]), set_up_pulse() + clock[1:])
        expected = [(0.0, level * VDD)] if level == old else [(0.0, level * VDD), (1.0, level * VDD),
                                                              (1.0 + FAST / NS, old * VDD)]
        assert_points(pwl_ns(fields["head"]), expected)
        assert fields["others"] == []

    # no history: the pulse stores the output's starting level, which a still table keeps
    assert arc.table(table).q_start == old
    assert found[None] == found[f"stored_{old}"]
    print(f"{table}: dc holds D at {old} without a pulse; stored_{1 - old} holds D at {1 - old} through the "
          f"pulse and moves it at 1 ns; no history is stored_{old}")


def test_latch_stored_1_holds_data_through_the_pulse(other_arcs, context):
    fields = scheduled(other_arcs["dlxtn_1:hold_rising"], "rise_constraint", context, "stored_1")
    head = pwl_ns(fields["head"])
    clock = pwl_ns(fields["clock"])
    assert head[1] == (1.0, VDD) and clock[4][0] < head[1][0]
    print(f"GATE_N closes at {clock[4][0]:.3f} ns, D leaves 1 at {head[1][0]:.3f} ns")


def removal_d(fields):
    [(pin, pwl)] = fields["others"]
    assert pin == "D"
    return pwl_ns(pwl)


def test_removal_dc_starts_asserted_with_d_steady(arc_of, context):
    arc = arc_of["removal_rising"]
    dc = scheduled(arc, "rise_constraint", context, "dc")
    clock_without_pulse(dc)
    assert pwl_ns(dc["head"]) == [(0.0, 0.0)]
    assert_points(removal_d(dc), [(0.0, VDD), (1e9, VDD)])
    assert scheduled(arc, "rise_constraint", context, None) == dc
    print("dc and no history: RESET_B asserted from the start, D steady at 1, no set-up pulse")


@pytest.mark.parametrize("level", [1, 0])
def test_removal_stored_history_releases_reset_during_the_pulse(arc_of, context, level):
    arc = arc_of["removal_rising"]
    fields = scheduled(arc, "rise_constraint", context, f"stored_{level}")
    dc_clock = clock_without_pulse(scheduled(arc, "rise_constraint", context, "dc"))
    assert_points(pwl_ns(fields["clock"]), set_up_pulse() + dc_clock[1:])

    # RESET_B released through the pulse, asserted at 1 ns
    assert_points(pwl_ns(fields["head"]), [(0.0, VDD), (1.0, VDD), (1.0 + FAST / NS, 0.0)])

    # D at the stored level through the pulse, then at 1 - q_start
    expected = [(0.0, VDD), (1e9, VDD)] if level else [(0.0, 0.0), (1.0, 0.0), (1.0 + FAST / NS, VDD), (1e9, VDD)]
    assert_points(removal_d(fields), expected)
    print(f"stored_{level}: RESET_B high through the pulse and low from 1 ns, D at {level} through the pulse")


@pytest.mark.parametrize("history", ["dc", "stored_2", "Stored_1", "", None])
def test_stored_level_refuses_anything_but_a_stored_history(history):
    with pytest.raises(StudyError, match=re.escape(f"history {history!r} stores no level; it is one of stored_0, "
                                                   f"stored_1") + "$"):
        constraint.stored_level(history)
    print(f"{history!r}: refused")


def test_stored_level_of_each_stored_history():
    assert constraint.stored_level("stored_0") == 0 and constraint.stored_level("stored_1") == 1
    print("stored_0 stores 0, stored_1 stores 1")


def test_unknown_history_of_a_schedule_is_refused(other_arcs, arc_of, context):
    with pytest.raises(StudyError, match=re.escape("history 'warm' stores no level")):
        scheduled(other_arcs["dlxtn_1:hold_rising"], "rise_constraint", context, "warm")
    with pytest.raises(StudyError, match=re.escape("history 'warm' stores no level")):
        scheduled(arc_of["removal_rising"], "rise_constraint", context, "warm")
    without_data = dataclasses.replace(arc_of["removal_rising"], data="")
    with pytest.raises(StudyError, match=re.escape("dfrtp_1:RESET_B:CLK:removal_rising: history stored_1 needs the "
                                                   "data pin that stores a level") + "$"):
        scheduled(without_data, "rise_constraint", context, "stored_1")
    print("an unknown history and a stored history without a data pin: refused")

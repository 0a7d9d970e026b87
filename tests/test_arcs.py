"""Arc kind tests"""

import dataclasses
import math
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
COLLECTED_PS = {
    "edge": DELAY_PS,
    "clear": {"cell_fall": {"r0c0": 7, "r0c1": 15}, "fall_transition": {"r0c0": 8, "r0c1": 16}},
    "setup_rising": BOTH_CONSTRAINTS_PS,
    "hold_rising": BOTH_CONSTRAINTS_PS,
    "recovery_rising": RISE_CONSTRAINT_PS,
    "removal_rising": RISE_CONSTRAINT_PS,
    "pulse_CLK": {"rise_constraint": {"r0c0": 11, "r0c1": 16}, "fall_constraint": {"r0c0": 31, "r0c1": 36}},
    "pulse_RESET_B": {"fall_constraint": {"r0c0": 31, "r0c1": 36}},
    "dlxtn_1:edge": DELAY_PS,
    "dlxtn_1:combinational": DELAY_PS,
    "dlxtn_1:setup_rising": BOTH_CONSTRAINTS_PS,
    "dlxtn_1:hold_rising": BOTH_CONSTRAINTS_PS,
    "dlxtn_1:pulse": {"fall_constraint": {"r0c0": 11, "r0c1": 16}},
    "dlclkp_4:combinational": DELAY_PS,
    "dlclkp_4:setup_rising": BOTH_CONSTRAINTS_PS,
    "dlclkp_4:hold_rising": BOTH_CONSTRAINTS_PS,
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

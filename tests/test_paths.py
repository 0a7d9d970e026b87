"""Timed path tests"""

import functools
import math
import re
import shutil
import tomllib
from types import SimpleNamespace

import numpy as np
import pytest

from anvil_spread import cli, stats
from anvil_spread.checks import paths
from anvil_spread.conditions import from_header
from anvil_spread.decks import ENVIRONMENT
from anvil_spread.frame import counted, section_lines
from anvil_spread.errors import RunError, StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import write
from anvil_spread.library import PG_PINS
from anvil_spread.model import Cell, Library, Pin, Sequential, Statetable, Table, Timing
from anvil_spread.runner import Deck, Tally
from anvil_spread.shipped import read_header

CORNER = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
FIXTURES = paths.ROOT / "tests" / "fixtures"
NAMES = tuple(paths.CHAINS)

# The gates come from study.toml; the defaults serve only when a key is absent.
GATES = tomllib.loads((paths.ROOT / "study.toml").read_text()).get("gates", {})
LIMIT = float(GATES.get("path_percent", 10.0))
SLEW = float(GATES.get("path_slew", 0.08))
WIRE = float(GATES.get("path_wire", 0.012))

# made-up grids and planes (offset, slew slope, load slope), unrelated to the kit's tables
SLEWS = (0.01, 0.05, 0.2, 0.8, 1.5)
LOADS = (0.0005, 0.005, 0.02, 0.08, 0.2)
CONSTRAINT_SLEWS = (0.02, 0.5, 1.4)
FLOP_PLANES = {"cell_rise": (0.28, 0.9, 4.0), "cell_fall": (0.36, 0.7, 3.1),
               "rise_transition": (0.04, 0.06, 5.5), "fall_transition": (0.03, 0.05, 3.8)}
LATCH_PLANES = {"cell_rise": (0.21, 0.5, 4.4), "cell_fall": (0.16, 0.35, 2.7),
                "rise_transition": (0.05, 0.07, 6.0), "fall_transition": (0.035, 0.04, 3.5)}
GATE_PLANES = {"cell_rise": (0.15, 0.3, 1.2), "cell_fall": (0.19, 0.25, 0.9),
               "rise_transition": (0.03, 0.05, 1.6), "fall_transition": (0.025, 0.04, 1.2)}
SCAN_GATE_PLANES = {"cell_rise": (0.17, 0.35, 1.9), "cell_fall": (0.13, 0.2, 1.4),
                    "rise_transition": (0.045, 0.08, 2.6), "fall_transition": (0.035, 0.05, 1.9)}
SCAN_FLOP_PLANES = {"cell_rise": (0.31, 0.55, 3.3), "cell_fall": (0.39, 0.45, 2.4),
                    "rise_transition": (0.035, 0.05, 3.9), "fall_transition": (0.03, 0.04, 2.8)}
# LVF sigma planes; late differs from early, so that a swap of the two shows
FLOP_SIGMA = {"ocv_sigma_cell_rise": {"early": (0.010, 0.01, 0.1), "late": (0.012, 0.02, 0.15)},
              "ocv_sigma_cell_fall": {"early": (0.007, 0.01, 0.1), "late": (0.009, 0.02, 0.11)}}
LATCH_SIGMA = {"ocv_sigma_cell_rise": {"early": (0.006, 0.01, 0.1), "late": (0.008, 0.02, 0.12)},
               "ocv_sigma_cell_fall": {"early": (0.004, 0.01, 0.1), "late": (0.005, 0.015, 0.09)}}
# pin capacitance (capacitance, rise_capacitance, fall_capacitance)
FLOP_CLK = (0.0017, 0.0017, 0.0016)
FLOP_D = (0.0021, 0.0022, 0.0020)
LATCH_D = (0.0018, 0.0019, 0.0017)
GATE_CLK = (0.0019, 0.0020, 0.0018)
SCAN_FLOP_CLK = (0.0018, 0.0019, 0.0017)
ENABLE_D = (0.0024, 0.0026, 0.0022)


def plane(index_1, index_2, offset, slope_1, slope_2):
    return Table(tuple(index_1), tuple(index_2),
                 tuple(tuple(offset + slope_1 * x + slope_2 * y for y in index_2) for x in index_1))


def value(planes, table, slew, load):
    offset, slope_1, slope_2 = planes[table]
    return offset + slope_1 * slew + slope_2 * load


def delay(related_pin, timing_type, timing_sense, planes, sigma=None):
    timing = Timing(related_pin=related_pin, timing_type=timing_type, timing_sense=timing_sense,
                    tables={name: plane(SLEWS, LOADS, *figures) for name, figures in planes.items()})
    for name, pair in (sigma or {}).items():
        timing.sigma[name] = {sigma_type: plane(SLEWS, LOADS, *figures) for sigma_type, figures in pair.items()}
    return timing


def constraints(related_pin, offset):
    return [Timing(related_pin=related_pin, timing_type=timing_type, tables={
        "rise_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, offset + shift, 0.04, 0.25),
        "fall_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, offset + shift + 0.05, 0.03, 0.3)})
        for timing_type, shift in (("setup_rising", 0.0), ("hold_rising", -0.2))]


def flop_cell():
    return Cell(
        name=paths.FLOP, area=25.0, footprint="dfrtp", pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
        pins=[
            Pin("CLK", "input", *FLOP_CLK, clock=True),
            Pin("D", "input", *FLOP_D, timings=constraints("CLK", 0.12)),
            Pin("RESET_B", "input", 0.0033, 0.0032, 0.0034),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3,
                timings=[delay("CLK", "rising_edge", "non_unate", FLOP_PLANES, FLOP_SIGMA)]),
        ])


def latch_cell():
    return Cell(
        name=paths.LATCH, area=15.0, footprint="dlxtn", pg_pins=list(PG_PINS),
        sequential=Sequential("latch", ("IQ", "IQ_N"), {"enable": "!GATE_N", "data_in": "D"}),
        pins=[
            Pin("D", "input", *LATCH_D, timings=constraints("GATE_N", 0.1)),
            Pin("GATE_N", "input", 0.0017, 0.0018, 0.0016, clock=True),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3, timings=[
                delay("D", "combinational", "positive_unate", LATCH_PLANES, LATCH_SIGMA),
                delay("GATE_N", "falling_edge", "non_unate", FLOP_PLANES)]),
        ])


def clock_gate_cell():
    return Cell(
        name=paths.CLOCK_GATE, area=20.0, footprint="dlclkp", pg_pins=list(PG_PINS),
        attributes={"clock_gating_integrated_cell": "latch_posedge"},
        statetable=Statetable(("CLK", "GATE"), ("M0",), "L L : - : L, L H : - : H, H - : - : N"),
        pins=[
            Pin("CLK", "input", *GATE_CLK, clock=True, attributes={"clock_gate_clock_pin": True}),
            Pin("GATE", "input", 0.0017, 0.0018, 0.0016, attributes={"clock_gate_enable_pin": True},
                timings=constraints("CLK", 0.1)),
            Pin("GCLK", "output", max_transition=1.5, max_capacitance=0.3,
                attributes={"clock_gate_out_pin": True, "state_function": "(CLK*M0)"},
                timings=[delay("CLK", "combinational", "positive_unate", GATE_PLANES)]),
            Pin("M0", "internal", attributes={"internal_node": "M0"}),
        ])


def scan_clock_gate_cell():
    return Cell(
        name=paths.SCAN_CLOCK_GATE, area=22.5, footprint="sdlclkp", pg_pins=list(PG_PINS),
        attributes={"clock_gating_integrated_cell": "latch_posedge_precontrol"},
        statetable=Statetable(("CLK", "GATE", "SCE"), ("M0",),
                              "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N"),
        pins=[
            Pin("CLK", "input", 0.0021, 0.0022, 0.0020, clock=True, attributes={"clock_gate_clock_pin": True}),
            Pin("GATE", "input", 0.0017, 0.0018, 0.0016, attributes={"clock_gate_enable_pin": True},
                timings=constraints("CLK", 0.1)),
            Pin("SCE", "input", 0.0016, 0.0017, 0.0015, attributes={"clock_gate_test_pin": True},
                timings=constraints("CLK", 0.11)),
            Pin("GCLK", "output", max_transition=1.5, max_capacitance=0.3,
                attributes={"clock_gate_out_pin": True, "state_function": "(CLK*M0)"},
                timings=[delay("CLK", "combinational", "positive_unate", SCAN_GATE_PLANES)]),
            Pin("M0", "internal", attributes={"internal_node": "M0"}),
        ])


def scan_flop_cell():
    return Cell(
        name=paths.SCAN_FLOP, area=31.3, footprint="sdfxtp", pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}),
        pins=[
            Pin("CLK", "input", *SCAN_FLOP_CLK, clock=True),
            Pin("D", "input", 0.0017, 0.0018, 0.0016, timings=constraints("CLK", 0.14)),
            Pin("SCD", "input", 0.0017, 0.0018, 0.0016, timings=constraints("CLK", 0.15)),
            Pin("SCE", "input", 0.0034, 0.0035, 0.0033, timings=constraints("CLK", 0.2)),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3,
                timings=[delay("CLK", "rising_edge", "non_unate", SCAN_FLOP_PLANES)]),
        ])


def enable_flop_cell():
    return Cell(
        name=paths.ENABLE_FLOP, area=30.0, footprint="edfxtp", pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "(D&DE) | (IQ&!DE)"}),
        pins=[
            Pin("CLK", "input", 0.0018, 0.0018, 0.0017, clock=True),
            Pin("D", "input", *ENABLE_D, timings=constraints("CLK", 0.13)),
            Pin("DE", "input", 0.0035, 0.0036, 0.0034, timings=constraints("CLK", 0.18)),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3,
                timings=[delay("CLK", "rising_edge", "non_unate", FLOP_PLANES)]),
        ])


def make_library(cells=None):
    cells = cells if cells is not None else [flop_cell(), latch_cell(), clock_gate_cell(), scan_clock_gate_cell(),
                                             scan_flop_cell(), enable_flop_cell()]
    return Library(name=CORNER.library_name("kit_mc"), method="kit_mc", corner=CORNER, cells=cells,
                   generator="test_paths synthetic library")


def write_library(path, cells=None):
    return write(path, make_library(cells), read_header(str(Kit().shipped_liberty(CORNER))))


def expected_arrivals(name, slew, wire):
    """The planes at each stage's slew and load, as STA reads them: a rising clock launches both edges."""
    if name == "latch":
        # launch/Q into the wire and latch/D, then latch/Q into the wire and capture/D
        launch_rise = wire + LATCH_D[1]
        launch_fall = wire + LATCH_D[2]
        rise = (value(FLOP_PLANES, "cell_rise", slew, launch_rise)
                + value(LATCH_PLANES, "cell_rise", value(FLOP_PLANES, "rise_transition", slew, launch_rise),
                        wire + FLOP_D[1]))
        fall = (value(FLOP_PLANES, "cell_fall", slew, launch_fall)
                + value(LATCH_PLANES, "cell_fall", value(FLOP_PLANES, "fall_transition", slew, launch_fall),
                        wire + FLOP_D[2]))
        return {"arrival_rise": rise, "arrival_fall": fall}

    if name == "scan":
        # GCLK rises into the wire and launch/CLK, then launch/Q drives the wire and capture/D
        gclk_load = wire + SCAN_FLOP_CLK[1]
        gclk = value(SCAN_GATE_PLANES, "cell_rise", slew, gclk_load)
        gclk_slew = value(SCAN_GATE_PLANES, "rise_transition", slew, gclk_load)
        return {"arrival_rise": gclk + value(SCAN_FLOP_PLANES, "cell_rise", gclk_slew, wire + ENABLE_D[1]),
                "arrival_fall": gclk + value(SCAN_FLOP_PLANES, "cell_fall", gclk_slew, wire + ENABLE_D[2])}

    # GCLK rises into the wire and flop/CLK, then flop/Q drives the wire alone
    gclk_load = wire + FLOP_CLK[1]
    gclk = value(GATE_PLANES, "cell_rise", slew, gclk_load)
    gclk_slew = value(GATE_PLANES, "rise_transition", slew, gclk_load)
    return {"arrival_rise": gclk + value(FLOP_PLANES, "cell_rise", gclk_slew, wire),
            "arrival_fall": gclk + value(FLOP_PLANES, "cell_fall", gclk_slew, wire)}


def expected_statistics(slew, wire):
    """Mean and late sigma at capture/D of path latch: means add, late variances add."""
    means = expected_arrivals("latch", slew, wire)
    found = {}
    for edge, capacitance_index in (("rise", 1), ("fall", 2)):
        launch_load = wire + LATCH_D[capacitance_index]
        latch_slew = value(FLOP_PLANES, f"{edge}_transition", slew, launch_load)
        name = f"ocv_sigma_cell_{edge}"
        flop = value(FLOP_SIGMA[name], "late", slew, launch_load)
        latch = value(LATCH_SIGMA[name], "late", latch_slew, wire + FLOP_D[capacitance_index])
        found[edge] = (means[f"arrival_{edge}"], math.hypot(flop, latch))
    return found


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    path = tmp_path_factory.mktemp("paths") / CORNER.library_file("kit_mc")
    write_library(path)
    print(f"wrote synthetic library {path}")
    return path


def arrivals(rise, fall):
    return {"arrival_rise": rise, "arrival_fall": fall}


SPICE = arrivals(0.40, 0.50)


# limits

@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("edge", paths.EDGES)
@pytest.mark.parametrize("percent, passed", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_limit(name, edge, percent, passed):
    sta = dict(SPICE)
    sta[f"arrival_{edge}"] *= 1.0 + percent / 100.0
    result = paths.compare(sta, SPICE, LIMIT, name)
    print(f"path {name} arrival_{edge} {percent:+.1f}%: {'pass' if result.passed else 'fail'}")
    assert result.passed is passed
    assert result.name == name
    assert result.worst.edge == edge
    assert result.worst.error_percent == pytest.approx(percent)


def test_limit_from_argument():
    sta = arrivals(0.40 * 1.06, 0.50)
    assert paths.compare(sta, SPICE, 10.0).passed
    assert not paths.compare(sta, SPICE, 5.0).passed
    print("the limit is taken from the argument")


# worst edge

@pytest.mark.parametrize("rise, fall, worst, passed", [
    (4.0, -2.0, "rise", True),
    (2.0, -4.0, "fall", True),
    (12.0, 3.0, "rise", False),
    (3.0, -12.0, "fall", False),
    (-11.0, 10.5, "rise", False),
    (10.5, -11.0, "fall", False),
])
def test_worst_edge(rise, fall, worst, passed):
    sta = arrivals(0.40 * (1 + rise / 100), 0.50 * (1 + fall / 100))
    result = paths.compare(sta, SPICE, LIMIT)
    print(f"rise {rise:+}%, fall {fall:+}%: worst {result.worst.edge}")
    assert result.worst.edge == worst
    assert result.passed is passed
    by_edge = {edge.edge: edge for edge in result.edges}
    assert by_edge["rise"].error_percent == pytest.approx(rise)
    assert by_edge["fall"].error_percent == pytest.approx(fall)
    assert by_edge["rise"].sta == pytest.approx(sta["arrival_rise"])
    assert by_edge["fall"].spice == pytest.approx(0.50)


def test_failed_path_never_passes():
    result = paths.PathResult("latch", (), LIMIT, error="sta exited with 1")
    assert not result.passed
    assert result.worst is None
    assert "could not run" in result.lines()[0]
    one_edge = paths.compare(SPICE, SPICE, LIMIT)
    assert not paths.PathResult("latch", one_edge.edges[:1], LIMIT).passed
    print("a path without both edges fails")


# missing and garbled inputs

@pytest.mark.parametrize("side", ["sta", "spice"])
@pytest.mark.parametrize("name", paths.ARRIVALS)
def test_missing_arrival_raises(side, name):
    figures = {"sta": dict(SPICE), "spice": dict(SPICE)}
    del figures[side][name]
    with pytest.raises(StudyError, match=name):
        paths.compare(figures["sta"], figures["spice"], LIMIT)
    print(f"{side} without {name} raises")


@pytest.mark.parametrize("side", ["sta", "spice"])
@pytest.mark.parametrize("value", [math.nan, math.inf, "0.4", None, True])
def test_non_number_raises(side, value):
    figures = {"sta": dict(SPICE), "spice": dict(SPICE)}
    figures[side]["arrival_fall"] = value
    with pytest.raises(StudyError, match="not a finite number"):
        paths.compare(figures["sta"], figures["spice"], LIMIT)
    print(f"{side} arrival {value!r} raises")


@pytest.mark.parametrize("side, label", [("sta", "STA"), ("spice", "ngspice")])
@pytest.mark.parametrize("value", [0.0, -0.3])
def test_non_positive_arrival_raises(side, label, value):
    figures = {"sta": dict(SPICE), "spice": dict(SPICE)}
    figures[side]["arrival_rise"] = value
    with pytest.raises(StudyError, match=f"{label} arrival_rise must be above zero"):
        paths.compare(figures["sta"], figures["spice"], LIMIT)
    print(f"{label} arrival {value} raises")


STA_OUTPUT = "arrival_rise = 0.385700\narrival_fall = 0.398320\n"
VARIANCE = "arrival_variance = (clk ^) r ---:0.740705[0.016372] f ---:0.636391[0.012186]\n"


def test_sta_output_parses():
    assert paths.parse_sta(STA_OUTPUT) == {"arrival_rise": 0.3857, "arrival_fall": 0.39832}
    assert paths.parse_sta(STA_OUTPUT + VARIANCE, mode="normal") == {"arrival_rise": 0.3857,
                                                                      "arrival_fall": 0.39832}
    print("sta output of the arrival lines alone parses, and with the variance line in normal mode")


# Lines no path script prints on purpose: warnings and errors in both forms OpenSTA prints (numbered, as
# from reading a Liberty file, and plain), and other text.
UNPARSED = [
    ("Warning 1130: /tmp/paths/lib.lib line 88, when references unknown port NOKIT.", "a warning"),
    ("Warning: a note from sta", "a warning"),
    ("Error: 164 /tmp/paths/lib.lib line 3, syntax error", "an error"),
    ("Error: a note from sta", "an error"),
    ("arrival_skew = 0.1", "a line not understood in {mode} mode"),
    ("OpenSTA 3.1.0", "a line not understood in {mode} mode"),
    ("", "a line not understood in {mode} mode"),
    ("  arrival_rise = 0.385700", "a line not understood in {mode} mode"),
    ("arrival_rise: 0.385700", "a line not understood in {mode} mode"),
    ("Startpoint: launch (rising edge-triggered flip-flop clocked by clk)", "a line not understood in {mode} mode"),
]
UNPARSED_IDS = ["numbered_warning", "plain_warning", "numbered_error", "plain_error", "other_name", "banner",
                "blank", "indented", "colon", "report"]


def placed(line, place, output):
    """The output with line put first, between the arrivals or last."""
    lines = output.splitlines()
    index = {"first": 0, "between": 1, "last": len(lines)}[place]
    return "\n".join(lines[:index] + [line] + lines[index:]) + "\n"


@pytest.mark.parametrize("place", ["first", "between", "last"])
@pytest.mark.parametrize("line, kind", UNPARSED, ids=UNPARSED_IDS)
@pytest.mark.parametrize("mode", paths.POCV_MODES)
def test_unparsed_sta_line_fails(line, kind, place, mode):
    output = placed(line, place, STA_OUTPUT + (VARIANCE if mode == "normal" else ""))
    message = f"sta printed {kind.format(mode=mode)}: " + re.escape(repr(line))
    with pytest.raises(RunError, match=message):
        paths.parse_sta(output, mode=mode)
    if mode == "normal":
        with pytest.raises(RunError, match=message):
            paths.parse_variance(output)
    print(f"{mode} sta output with {line!r} {place} fails, quoting it")


def test_variance_line_fails_in_scalar_mode():
    line = VARIANCE.rstrip("\n")
    with pytest.raises(RunError, match="not understood in scalar mode: " + re.escape(repr(line))):
        paths.parse_sta(STA_OUTPUT + VARIANCE)
    print("a variance line in scalar sta output fails, because the path scripts print it in normal mode alone")


@pytest.mark.parametrize("output, message", [
    (STA_OUTPUT.replace("arrival_fall = 0.398320\n", ""), "missing: arrival_fall"),
    (STA_OUTPUT.replace("arrival_rise = 0.385700\n", ""), "missing: arrival_rise"),
    (STA_OUTPUT.replace("0.385700", "0.38x5700"), "not a number"),
    (STA_OUTPUT.replace("0.398320", "INF"), "not a number"),
    (STA_OUTPUT.replace("0.398320", "nan"), "not a number"),
    (STA_OUTPUT + "arrival_rise = 0.4\n", "printed twice"),
    ("", "missing"),
], ids=["no_fall", "no_rise", "garbled", "infinite", "nan", "twice", "empty"])
def test_garbled_sta_output_raises(output, message):
    with pytest.raises(RunError, match=message):
        paths.parse_sta(output)
    print(f"garbled sta output raises: {message}")


def test_variance_parses():
    assert paths.parse_variance(STA_OUTPUT + VARIANCE) == {"rise": (0.740705, 0.016372),
                                                           "fall": (0.636391, 0.012186)}
    both = "arrival_variance = (clk ^) r 0.5[0.011]:0.568768[0.0132] f 0.5[0.008]:0.576784[0.0102]\n"
    assert paths.parse_variance(both) == {"rise": (0.568768, 0.0132), "fall": (0.576784, 0.0102)}
    print("report_arrival variance parses, late side taken")


@pytest.mark.parametrize("output, message", [
    ("", "0 arrival_variance lines"),
    (VARIANCE + VARIANCE, "2 arrival_variance lines"),
    (VARIANCE.replace("(clk ^) ", "(clk v) "), "arrival_variance line not understood"),
    (VARIANCE.replace(" f ---:0.636391[0.012186]", ""), "arrival_variance line not understood"),
    (VARIANCE.replace("0.740705[0.016372]", "0.740705"), "not mean\\[sigma\\]"),
    (VARIANCE.replace("0.740705[0.016372]", "---"), "not mean\\[sigma\\]"),
    (VARIANCE.replace("0.016372", "nan"), "not mean\\[sigma\\]"),
    (VARIANCE.replace("0.016372", "-0.016372"), "no positive mean and sigma"),
    (VARIANCE.replace("0.636391", "-0.636391"), "no positive mean and sigma"),
    (VARIANCE.replace("0.636391", "0.000000"), "no positive mean and sigma"),
], ids=["none", "twice", "falling_clock", "no_fall", "no_sigma", "no_late", "nan", "negative_sigma",
        "negative_mean", "zero_mean"])
def test_garbled_variance_raises(output, message):
    with pytest.raises(RunError, match=message):
        paths.parse_variance(output)
    print(f"garbled variance raises: {message}")


def test_unknown_path_and_mode_raise(synthetic):
    with pytest.raises(StudyError, match="unknown timed path"):
        paths.run_sta(synthetic, "nopath", SLEW, WIRE)
    with pytest.raises(StudyError, match="pocv mode"):
        paths.run_sta(synthetic, "latch", SLEW, WIRE, mode="skew_normal")
    print("an unknown path or pocv mode raises")


@pytest.mark.parametrize("name", NAMES)
def test_missing_liberty_raises(name, tmp_path):
    with pytest.raises(StudyError, match="Liberty file missing"):
        paths.check_path(name, tmp_path / "absent.lib", FIXTURES, CORNER, LIMIT, SLEW, WIRE,
                         folder=tmp_path / "run")
    print(f"path {name}: missing Liberty raises")


def test_check_fails_every_path_that_cannot_run(tmp_path):
    results = paths.check(tmp_path / "absent.lib", FIXTURES, CORNER, LIMIT, SLEW, WIRE, folder=tmp_path)
    assert [result.name for result in results] == list(NAMES)
    for result in results:
        print(f"path {result.name}: {result.error}")
        assert not result.passed
        assert "Liberty file missing" in result.error


@pytest.mark.parametrize("name", NAMES)
def test_unreadable_liberty_fails_sta(name, tmp_path):
    liberty = tmp_path / "broken.lib"
    liberty.write_text('library ("broken") {\n    cell ("x") {\n')
    with pytest.raises(RunError, match="sta on path .* exited"):
        paths.run_sta(liberty, name, SLEW, WIRE)
    print(f"path {name}: sta on a broken Liberty raises")


@pytest.mark.parametrize("name, dropped", [("latch", paths.LATCH), ("clock_gate", paths.CLOCK_GATE),
                                           ("latch", paths.FLOP), ("clock_gate", paths.FLOP),
                                           ("scan", paths.SCAN_CLOCK_GATE), ("scan", paths.SCAN_FLOP),
                                           ("scan", paths.ENABLE_FLOP)])
def test_liberty_without_a_cell_fails_sta(name, dropped, tmp_path):
    cells = [cell for cell in make_library().cells if cell.name != dropped]
    liberty = write_library(tmp_path / "partial.lib", cells)
    with pytest.raises(RunError, match=f"holds no single cell {dropped}"):
        paths.run_sta(liberty, name, SLEW, WIRE)
    print(f"path {name}: a Liberty without {dropped} raises")


def test_missing_sta_raises(synthetic, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="sta not found"):
        paths.run_sta(synthetic, "latch", SLEW, WIRE)
    print("missing sta raises")


@pytest.mark.parametrize("name", NAMES)
@pytest.mark.parametrize("suffix", ["v", "tcl"])
def test_missing_sta_file_raises(name, suffix, synthetic, tmp_path, monkeypatch):
    shutil.copytree(paths.STA_FOLDER, tmp_path / "sta")
    (tmp_path / "sta" / f"path_{name}.{suffix}").unlink()
    monkeypatch.setattr(paths, "STA_FOLDER", tmp_path / "sta")
    with pytest.raises(StudyError, match="path check file missing"):
        paths.run_sta(synthetic, name, SLEW, WIRE)
    print(f"path {name}: missing path_{name}.{suffix} raises")


@pytest.mark.parametrize("name, script, line, message", [
    ("latch", "path_latch.tcl", "hold_constant gate_n 0", "no rise path to capture/D"),
    ("latch", "path_latch.tcl", "wire_load latch_q", None),
    ("clock_gate", "path_clock_gate.tcl", "set_output_delay 0 -clock clk [get_ports q]",
     "no rise path through flop/Q"),
    ("clock_gate", "paths.tcl", "    set_propagated_clock [get_clocks clk]", None),
    ("scan", "path_scan.tcl", "wire_load gclk", None),
    ("scan", "path_scan.tcl", "wire_load launch_q", None),
])
def test_sta_script_needs_its_constraints(name, script, line, message, synthetic, tmp_path, monkeypatch):
    shutil.copytree(paths.STA_FOLDER, tmp_path / "sta")
    script = tmp_path / "sta" / script
    text = script.read_text()
    assert text.count(line + "\n") == 1
    script.write_text(text.replace(line + "\n", ""))
    monkeypatch.setattr(paths, "STA_FOLDER", tmp_path / "sta")
    if message:
        with pytest.raises(RunError, match=message):
            paths.run_sta(synthetic, name, SLEW, WIRE)
        print(f"path {name} without `{line.strip()}` raises")
        return
    timed = paths.run_sta(synthetic, name, SLEW, WIRE)
    print(f"path {name} without `{line.strip()}`: {timed}")
    expected = expected_arrivals(name, SLEW, WIRE)
    if name == "latch":
        # Without the wire on latch_q the arrival moves by the latch's load slope times the wire.
        assert timed["arrival_rise"] == pytest.approx(
            expected["arrival_rise"] - LATCH_PLANES["cell_rise"][2] * WIRE, abs=2e-6)
        return
    if line == "wire_load launch_q":
        # Without the wire on launch_q the arrival moves by the scan flop's load slope times the wire.
        for edge in paths.EDGES:
            assert timed[f"arrival_{edge}"] == pytest.approx(
                expected[f"arrival_{edge}"] - SCAN_FLOP_PLANES[f"cell_{edge}"][2] * WIRE, abs=2e-6)
        return
    if line == "wire_load gclk":
        # Without the wire on gclk the clock gate sees launch/CLK alone, which also sharpens GCLK.
        gclk_slew = value(SCAN_GATE_PLANES, "rise_transition", SLEW, SCAN_FLOP_CLK[1])
        for edge, index in (("rise", 1), ("fall", 2)):
            assert timed[f"arrival_{edge}"] == pytest.approx(
                value(SCAN_GATE_PLANES, "cell_rise", SLEW, SCAN_FLOP_CLK[1])
                + value(SCAN_FLOP_PLANES, f"cell_{edge}", gclk_slew, WIRE + ENABLE_D[index]), abs=2e-6)
            assert timed[f"arrival_{edge}"] < expected[f"arrival_{edge}"]
        return

    # An ideal clock reaches flop/CLK at zero with no slew, so CLK to GCLK drops out of the arrival.
    assert timed["arrival_rise"] == pytest.approx(value(FLOP_PLANES, "cell_rise", 0.0, WIRE), abs=2e-6)
    assert timed["arrival_rise"] < expected["arrival_rise"] - GATE_PLANES["cell_rise"][0]


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    deck = paths.chain_deck(Kit(), CORNER, "latch", FIXTURES, SLEW, WIRE)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice not found"):
        paths.run_chain(deck, tmp_path / "run")
    print("missing ngspice raises")


def test_failed_ngspice_run_raises(tmp_path):
    deck = paths.chain_deck(Kit(), CORNER, "latch", FIXTURES, SLEW, WIRE)
    broken = Deck(deck.label, deck.text.replace(f".ends {paths.LATCH}\n", ""), deck.names)
    assert broken.text != deck.text
    with pytest.raises(RunError, match="ngspice exited"):
        paths.run_chain(broken, tmp_path / "run")
    print("ngspice run without .ends raises")


# Hold reset asserted, or in path scan the clock gate shut, so that no flop output moves.
HELD = {"latch": (r"^vrst_n rst_n 0 .*$", "vrst_n rst_n 0 0", "reset held"),
        "clock_gate": (r"^vrst_n rst_n 0 .*$", "vrst_n rst_n 0 0", "reset held"),
        "scan": (r"^vgate gate 0 .*$", "vgate gate 0 0", "GATE held low")}


@pytest.mark.parametrize("name", NAMES)
def test_missing_spice_arrival_raises(name, tmp_path):
    deck = paths.chain_deck(Kit(), CORNER, name, FIXTURES, SLEW, WIRE)
    pattern, line, how = HELD[name]
    held = re.sub(pattern, line, deck.text, flags=re.MULTILINE)
    assert held != deck.text
    with pytest.raises(RunError, match="measurement missing: arrival_rise, arrival_fall"):
        paths.run_chain(Deck(deck.label, held, deck.names), tmp_path / "run")
    print(f"path {name}: ngspice run with {how} raises")


# a path that holds each cell
HOLDER = {paths.FLOP: "latch", paths.LATCH: "latch", paths.CLOCK_GATE: "clock_gate",
          paths.SCAN_CLOCK_GATE: "scan", paths.SCAN_FLOP: "scan", paths.ENABLE_FLOP: "scan"}


@pytest.mark.parametrize("cell", HOLDER)
def test_wrong_extraction_raises(cell, tmp_path):
    name = HOLDER[cell]
    shutil.copytree(FIXTURES, tmp_path / "extracted")
    extraction = tmp_path / "extracted" / f"{cell}.spice"
    extraction.write_text(extraction.read_text().replace(cell, cell + "x"))
    with pytest.raises(StudyError, match=f"holds {cell}x, not {cell}"):
        paths.chain_deck(Kit(), CORNER, name, tmp_path / "extracted", SLEW, WIRE)
    print(f"an extraction of another cell than {cell} raises")


@pytest.mark.parametrize("cell", HOLDER)
def test_missing_extraction_raises(cell, tmp_path):
    name = HOLDER[cell]
    shutil.copytree(FIXTURES, tmp_path / "extracted")
    (tmp_path / "extracted" / f"{cell}.spice").unlink()
    with pytest.raises(StudyError, match="extraction missing"):
        paths.chain_deck(Kit(), CORNER, name, tmp_path / "extracted", SLEW, WIRE)
    print(f"path {name} without the {cell} extraction raises")


@pytest.mark.parametrize("old, new, message", [
    (" GATE VGND ", " VGND ", "lacks port GATE"),
    (" GCLK\n", " GCLK SCE\n", "unexpected port SCE"),
])
def test_extraction_ports_checked(old, new, message, tmp_path):
    shutil.copytree(FIXTURES, tmp_path / "extracted")
    extraction = tmp_path / "extracted" / f"{paths.CLOCK_GATE}.spice"
    text = extraction.read_text()
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    extraction.write_text(text.replace(header, (header + "\n").replace(old, new).rstrip("\n")))
    with pytest.raises(StudyError, match=message):
        paths.chain_deck(Kit(), CORNER, "clock_gate", tmp_path / "extracted", SLEW, WIRE)
    print(f"clock gate extraction: {message} raises")


def test_extraction_with_a_control_section_raises(tmp_path):
    shutil.copytree(FIXTURES, tmp_path / "extracted")
    extraction = tmp_path / "extracted" / f"{paths.LATCH}.spice"
    extraction.write_text(extraction.read_text() + ".control\ntran 1p 1n\n.endc\n")
    with pytest.raises(StudyError, match="text after .ends"):
        paths.chain_deck(Kit(), CORNER, "latch", tmp_path / "extracted", SLEW, WIRE)
    print("an extraction that holds a control section raises")


# decks

def clock_ramp(text):
    clock = next(line for line in text.splitlines() if line.startswith("vclk "))
    values = [float(word) for word in clock[clock.index("(") + 1:clock.rindex(")")].split()]
    times, volts = values[0::2], values[1::2]
    first = volts.index(1.8)
    return times[first] - times[first - 1]


def test_latch_deck_pastes_extractions():
    deck = paths.chain_deck(Kit(), CORNER, "latch", FIXTURES, 0.3, 0.02)
    for cell in (paths.FLOP, paths.LATCH):
        text = (FIXTURES / f"{cell}.spice").read_text().rstrip("\n")
        assert deck.text.count(text) == 1
    assert paths.CLOCK_GATE not in deck.text
    assert str(FIXTURES) not in deck.text
    assert f"xlaunch clk d rst_n vgnd vnb vpb vpwr launch_q {paths.FLOP}" in deck.text
    assert f"xlatch launch_q gate_n vgnd vnb vpb vpwr latch_q {paths.LATCH}" in deck.text
    assert f"xcapture clk latch_q rst_n vgnd vnb vpb vpwr q {paths.FLOP}" in deck.text
    assert "vgate_n gate_n 0 0\n" in deck.text
    assert "cwire_launch_q launch_q 0 2.000000e-14" in deck.text
    assert "cwire_latch_q latch_q 0 2.000000e-14" in deck.text
    assert ".param MC_MM_SWITCH=0" in deck.text
    assert ".option seed=1\n" in deck.text
    assert "targ v(latch_q)" in deck.text
    assert deck.names == ["arrival_rise", "arrival_fall", "transients"]
    assert 'echo "transients = $transients"' in deck.text
    assert clock_ramp(deck.text) == pytest.approx(0.3e-9 / 0.6, rel=1e-5)
    print("latch deck holds each extraction once, both wires, GATE_N low and a 0.5 ns clock ramp")


def test_clock_gate_deck_pastes_extractions():
    deck = paths.chain_deck(Kit(), CORNER, "clock_gate", FIXTURES, 0.3, 0.02)
    for cell in (paths.FLOP, paths.CLOCK_GATE):
        text = (FIXTURES / f"{cell}.spice").read_text().rstrip("\n")
        assert deck.text.count(text) == 1
    assert paths.LATCH not in deck.text
    assert f"xclock_gate clk gate vgnd vnb vpb vpwr gclk {paths.CLOCK_GATE}" in deck.text
    assert f"xflop gclk d rst_n vgnd vnb vpb vpwr q {paths.FLOP}" in deck.text
    assert "vgate gate 0 1.8\n" in deck.text
    assert "cwire_gclk gclk 0 2.000000e-14" in deck.text
    assert "cwire_q q 0 2.000000e-14" in deck.text
    assert "trig v(clk)" in deck.text and "targ v(q)" in deck.text
    assert clock_ramp(deck.text) == pytest.approx(0.3e-9 / 0.6, rel=1e-5)
    print("clock gate deck holds each extraction once, both wires, GATE high and a 0.5 ns clock ramp")


def edges_of(pwl):
    """The edges of a PWL list: (start, end, level after) in seconds and volts."""
    values = [float(word) for word in pwl.split()]
    points = list(zip(values[0::2], values[1::2]))
    return [(start, end, after) for (start, before), (end, after) in zip(points, points[1:]) if before != after]


def ramps(text, source):
    """The edges of one PWL source of a deck."""
    line = next(line for line in text.splitlines() if line.startswith(f"v{source} "))
    return edges_of(line[line.index("(") + 1:line.rindex(")")])


def test_scan_deck_pastes_extractions():
    deck = paths.chain_deck(Kit(), CORNER, "scan", FIXTURES, 0.3, 0.02)
    for cell in (paths.SCAN_CLOCK_GATE, paths.SCAN_FLOP, paths.ENABLE_FLOP):
        text = (FIXTURES / f"{cell}.spice").read_text().rstrip("\n")
        assert deck.text.count(text) == 1
    for cell in (paths.FLOP, paths.LATCH, paths.CLOCK_GATE):
        assert cell not in deck.text
    assert f"xclock_gate clk gate sce vgnd vnb vpb vpwr gclk {paths.SCAN_CLOCK_GATE}" in deck.text
    assert f"xlaunch gclk d scd sce vgnd vnb vpb vpwr launch_q {paths.SCAN_FLOP}" in deck.text
    assert f"xcapture clk launch_q de vgnd vnb vpb vpwr q {paths.ENABLE_FLOP}" in deck.text
    for source in ("vgate gate 0 1.8", "vsce sce 0 0", "vscd scd 0 0", "vde de 0 1.8"):
        assert f"\n{source}\n" in deck.text
    assert "rst_n" not in deck.text
    assert "cwire_gclk gclk 0 2.000000e-14" in deck.text
    assert "cwire_launch_q launch_q 0 2.000000e-14" in deck.text
    assert "trig v(clk)" in deck.text and "targ v(launch_q)" in deck.text
    assert deck.names == ["arrival_rise", "arrival_fall", "transients"]
    assert clock_ramp(deck.text) == pytest.approx(0.3e-9 / 0.6, rel=1e-5)

    # A preset edge stores the starting 0; D rises as the clock falls after it, and falls as it falls again.
    clock, data = ramps(deck.text, "clk"), ramps(deck.text, "d")
    assert [level for _, _, level in clock] == [1.8, 0, 1.8, 0, 1.8]
    assert [level for _, _, level in data] == [1.8, 0]
    assert data[0][0] == clock[1][0] and data[1][0] == clock[3][0]
    tds = re.findall(r"^meas tran arrival_(\w+) trig v\(clk\) .* td=(\S+) rise=1 targ .* td=(\S+) (?:rise|fall)=1$",
                     deck.text, flags=re.MULTILINE)
    assert [(edge, float(trig)) for edge, trig, _ in tds] == [("rise", pytest.approx(clock[2][0], rel=1e-6)),
                                                            ("fall", pytest.approx(clock[4][0], rel=1e-6))]
    print("scan deck holds each extraction once, both wires, GATE and DE high, SCE and SCD low, a preset edge "
          "and a 0.5 ns clock ramp")


def test_preset_only_moves_the_timed_edges():
    conditions = from_header(read_header(str(Kit().shipped_liberty(CORNER))), CORNER)
    plain = paths.schedule(conditions, SLEW, WIRE, 2)
    preset = paths.schedule(conditions, SLEW, WIRE, 2, preset=True)
    assert float(plain["first"]) == pytest.approx(paths.FIRST_CLOCK * paths.NS)
    period = float(plain["second"]) - float(plain["first"])
    assert period > 0
    for name in ("first", "second", "stop"):
        assert float(preset[name]) - float(plain[name]) == pytest.approx(period, rel=1e-5)
    assert [level for _, _, level in edges_of(plain["clock"])] == [1.8, 0, 1.8]
    assert [level for _, _, level in edges_of(preset["clock"])] == [1.8, 0, 1.8, 0, 1.8]
    moved = [(start + period, end + period, level) for start, end, level in edges_of(plain["clock"])]
    assert np.allclose(edges_of(preset["clock"])[2:], moved, rtol=1e-6, atol=0)
    assert preset["reset"] == plain["reset"] and preset["ramp"] == plain["ramp"]
    print(f"a preset edge moves the timed edges by one clock period, {period * 1e9:.4f} ns")


def test_monte_carlo_decks():
    decks = paths.monte_carlo_decks(Kit(), CORNER, FIXTURES, SLEW, WIRE, 4)
    assert [deck.label for deck in decks] == [f"checks/path/latch/tt/kit_mc/{seed:03d}" for seed in range(1, 5)]
    for seed, deck in enumerate(decks, start=1):
        assert ".param MC_MM_SWITCH=1" in deck.text
        assert "MC_MM_SWITCH=0" not in deck.text
        assert re.findall(r"^\.option seed=(\d+)$", deck.text, flags=re.MULTILINE) == [str(seed)]
        assert "transients" in deck.names
    assert len({deck.key for deck in decks}) == 4
    nominal = paths.chain_deck(Kit(), CORNER, "latch", FIXTURES, SLEW, WIRE)
    assert decks[0].text.replace("MC_MM_SWITCH=1", "MC_MM_SWITCH=0") == nominal.text
    for samples in (2, 0, 3.0, True):
        with pytest.raises(StudyError, match="samples"):
            paths.monte_carlo_decks(Kit(), CORNER, FIXTURES, SLEW, WIRE, samples)
    print("Monte Carlo decks differ from the nominal deck only in the mismatch switch and the seed")


# static timing of the synthetic library

@pytest.mark.parametrize("name", NAMES)
def test_sta_reads_the_planes(name, synthetic):
    for slew, wire in ((SLEW, WIRE), (0.4, 0.03)):
        timed = paths.run_sta(synthetic, name, slew, wire)
        expected = expected_arrivals(name, slew, wire)
        print(f"path {name} at {slew} ns, {wire} pF: sta {timed}, hand {expected}")
        for arrival in paths.ARRIVALS:
            assert timed[arrival] == pytest.approx(expected[arrival], abs=2e-6)

    # The edges must differ by far more than the tolerance, so that a swap shows.
    assert abs(expected["arrival_rise"] - expected["arrival_fall"]) > 0.005


def test_sta_reads_the_sigma_tables(synthetic):
    timed = paths.run_sta(synthetic, "latch", SLEW, WIRE, mode="normal")
    expected = expected_statistics(SLEW, WIRE)
    print(f"statistical sta {timed['variance']}, hand {expected}")
    for edge in paths.EDGES:
        assert timed["variance"][edge][0] == pytest.approx(expected[edge][0], abs=2e-6)
        assert timed["variance"][edge][1] == pytest.approx(expected[edge][1], abs=2e-6)
        assert timed[f"arrival_{edge}"] == pytest.approx(expected[edge][0], abs=2e-6)
    assert abs(expected["rise"][1] - expected["fall"][1]) > 0.001

    # Scalar mode ignores the sigma tables.
    assert "variance" not in paths.run_sta(synthetic, "latch", SLEW, WIRE)


# the committed sample of the kit_mc library
SAMPLE_LIBRARY = paths.ROOT / "doc" / "liberty" / CORNER.library_file("kit_mc")


@pytest.mark.parametrize("mode", paths.POCV_MODES)
def test_sta_prints_only_what_the_script_prints(mode):
    assert shutil.which("sta"), "sta is not on PATH"
    assert SAMPLE_LIBRARY.is_file(), f"the sample library {SAMPLE_LIBRARY} is missing"
    output = paths.sta_output(SAMPLE_LIBRARY, "latch", SLEW, WIRE, mode=mode)
    print(f"sta path latch, {mode} mode, on {SAMPLE_LIBRARY.name}:\n{output}")

    # Check every line sta printed: the two arrivals, then in normal mode the variance line.
    names = [line.split(" = ")[0] for line in output.splitlines()]
    assert names == list(paths.ARRIVALS) + (["arrival_variance"] if mode == "normal" else [])
    timed = paths.parse_sta(output, "sta path latch", mode)
    assert all(0.2 < timed[arrival] < 2.0 for arrival in paths.ARRIVALS)
    if mode == "normal":
        variance = paths.parse_variance(output, "sta path latch")
        for edge, arrival in zip(paths.EDGES, paths.ARRIVALS):
            assert variance[edge][0] == pytest.approx(timed[arrival], abs=2e-6)
            assert variance[edge][1] > 0


@pytest.mark.parametrize("mode", paths.POCV_MODES)
def test_sta_warning_fails_the_path(mode, synthetic, tmp_path):
    # Give dfrtp_1 a leakage_power group whose when names no port, which OpenSTA reads with a warning.
    head = f'cell ("{paths.FLOP}") {{'
    text = synthetic.read_text()
    assert text.count(head) == 1
    liberty = tmp_path / synthetic.name
    liberty.write_text(text.replace(head, head + '\n        leakage_power () {\n            value : 0.01;\n'
                                                 '            when : "!NOKIT";\n        }', 1))
    output = paths.sta_output(liberty, "latch", SLEW, WIRE, mode=mode)
    warnings = [line for line in output.splitlines() if line.startswith("Warning") and "NOKIT" in line]
    assert len(warnings) == 1, output
    with pytest.raises(RunError, match="sta path latch: sta printed a warning: " + re.escape(repr(warnings[0]))):
        paths.run_sta(liberty, "latch", SLEW, WIRE, mode=mode)
    print(f"{mode} sta on a library it warns about fails: {warnings[0]}")


# statistical path with a stub runner

def stub_runner(values, seen=None):
    """A runner that hands back the given arrivals in ns, one pair a deck, without ngspice."""

    def run(decks, build, jobs=None, tally=None, part="runs", stream=None):
        if seen is not None:
            seen.extend(decks)
        found = {}
        for deck, (rise, fall) in zip(decks, values):
            found[deck.label] = {"arrival_rise": rise * paths.NS if isinstance(rise, float) else rise,
                                 "arrival_fall": fall * paths.NS if isinstance(fall, float) else fall,
                                 "transients": 1.0}
        return found

    return run


SAMPLES = [(0.74, 0.64), (0.78, 0.61), (0.75, 0.66)]


def test_statistical_path_figures(synthetic, tmp_path):
    seen = []
    result = paths.statistical_latch_path(synthetic, FIXTURES, CORNER, SLEW, WIRE, tmp_path, samples=3,
                                          run=stub_runner(SAMPLES, seen))
    assert len(seen) == 3 and result.samples == 3 and result.transients == 3
    expected = expected_statistics(SLEW, WIRE)
    by_edge = {edge.edge: edge for edge in result.edges}
    for index, edge in enumerate(paths.EDGES):
        sample = np.array([pair[index] for pair in SAMPLES])
        early, late = stats.early_late(sample)
        figures = by_edge[edge]
        print(f"{edge}: {figures}")
        assert figures.sta_mean == pytest.approx(expected[edge][0], abs=2e-6)
        assert figures.sta_sigma == pytest.approx(expected[edge][1], abs=2e-6)
        assert figures.mc_mean == pytest.approx(sample.mean(), rel=1e-12)
        assert figures.mc_std == pytest.approx(np.std(sample, ddof=1), rel=1e-12)
        assert (figures.mc_early, figures.mc_late) == (pytest.approx(early), pytest.approx(late))
    for line in result.lines():
        print(line)


@pytest.mark.parametrize("sample, message", [
    ((math.nan, 0.64), "arrival_rise is not a finite number"),
    ((0.74, math.inf), "arrival_fall is not a finite number"),
    ((0.74, "0.64"), "arrival_fall is not a finite number"),
    ((0.74, None), "arrival_fall is not a finite number"),
    ((-0.74, 0.64), "arrival_rise must be above zero"),
    ((0.74, 0.0), "arrival_fall must be above zero"),
], ids=["nan", "infinite", "text", "none", "negative", "zero"])
def test_statistical_path_garbled_sample_fails(sample, message, synthetic, tmp_path):
    values = [SAMPLES[0], sample, SAMPLES[2]]
    with pytest.raises(RunError, match=f"kit_mc/002: {message}"):
        paths.statistical_latch_path(synthetic, FIXTURES, CORNER, SLEW, WIRE, tmp_path, samples=3,
                                     run=stub_runner(values))
    print(f"garbled sample {sample} fails: {message}")


@pytest.mark.parametrize("damage, message", [
    (lambda found: found.pop("checks/path/latch/tt/kit_mc/003"), "kit_mc/003: no measurements"),
    (lambda found: found["checks/path/latch/tt/kit_mc/001"].pop("arrival_fall"), "missing: arrival_fall"),
    (lambda found: found["checks/path/latch/tt/kit_mc/001"].pop("transients"), "missing: transients"),
    (lambda found: found["checks/path/latch/tt/kit_mc/002"].update(transients=math.nan), "transients = nan"),
    (lambda found: found["checks/path/latch/tt/kit_mc/002"].update(transients=1.5), "not a whole number"),
], ids=["no_sample", "no_fall", "no_transients", "nan_transients", "half_transient"])
def test_statistical_path_missing_sample_fails(damage, message, synthetic, tmp_path):
    def run(decks, build, **options):
        found = stub_runner(SAMPLES)(decks, build)
        damage(found)
        return found

    with pytest.raises(RunError, match=message):
        paths.statistical_latch_path(synthetic, FIXTURES, CORNER, SLEW, WIRE, tmp_path, samples=3, run=run)
    print(f"damaged samples fail: {message}")


def test_statistical_path_needs_liberty(tmp_path):
    with pytest.raises(StudyError, match="Liberty file missing"):
        paths.statistical_latch_path(tmp_path / "absent.lib", FIXTURES, CORNER, SLEW, WIRE, tmp_path, samples=3,
                                     run=stub_runner(SAMPLES))
    print("statistical path without a Liberty raises")


# verdict

def canned(name, rise, fall, error=""):
    if error:
        return paths.PathResult(name, (), LIMIT, error=error)
    result = paths.compare(arrivals(0.40 * (1 + rise / 100), 0.50 * (1 + fall / 100)), SPICE, LIMIT, name)
    return paths.PathResult(name, result.edges, LIMIT, transients=1)


@pytest.mark.parametrize("results, status", [
    ((canned("latch", 3.0, -2.0), canned("clock_gate", -4.0, 9.9)), "pass"),
    ((canned("latch", 3.0, -2.0), canned("clock_gate", -4.0, 10.1)), "fail"),
    ((canned("latch", -10.1, 2.0), canned("clock_gate", -4.0, 5.0)), "fail"),
    ((canned("latch", 3.0, -2.0), canned("clock_gate", 0, 0, error="sta not found on PATH")), "fail"),
    ((canned("latch", 0, 0, error="extraction missing"), canned("clock_gate", 1.0, 1.0)), "fail"),
    ((canned("latch", 3.0, -2.0), canned("clock_gate", -4.0, 5.0), canned("scan", 1.0, -9.9)), "pass"),
    ((canned("latch", 3.0, -2.0), canned("clock_gate", -4.0, 5.0), canned("scan", 1.0, -10.1)), "fail"),
    ((canned("latch", 3.0, -2.0), canned("clock_gate", -4.0, 5.0),
      canned("scan", 0, 0, error=f"holds no single cell {paths.ENABLE_FLOP}")), "fail"),
], ids=["both_pass", "clock_gate_fall_past", "latch_rise_past", "clock_gate_cannot_run", "latch_cannot_run",
        "three_pass", "scan_fall_past", "scan_cannot_run"])
def test_path_verdict(results, status, tmp_path, monkeypatch):
    calls = []

    def check(liberty, extracted, corner, limit, slew, wire, kit, folder):
        calls.append((liberty, extracted, limit, slew, wire, folder))
        return results

    monkeypatch.setattr(paths, "check", check)
    study = SimpleNamespace(gates={"path_percent": LIMIT, "path_slew": SLEW, "path_wire": WIRE},
                            build=tmp_path, area=lambda name: tmp_path / "profile" / name, kit="sky130A")
    tally = Tally()
    verdict = cli.path_verdict(study, [], tmp_path / "lib.lib", CORNER, tally)
    print(f"{verdict['status']}: {verdict['summary']}")
    assert verdict["status"] == status
    assert calls == [(tmp_path / "lib.lib", tmp_path / "extracted", LIMIT, SLEW, WIRE,
                      tmp_path / "profile" / "checks" / "runs")]
    names = [item["name"] for item in verdict["items"]]
    expected = []
    for result in results:
        expected += [result.name] if result.error else [f"{result.name}/arrival_{edge}" for edge in paths.EDGES]
    assert names == expected
    for item, result in zip(verdict["items"], [edge for result in results for edge in (result.edges or [result])]):
        assert item["status"] == ("pass" if getattr(result, "passed", False) else "fail")
    assert tally.transients["timed path"] == sum(result.transients for result in results)


def test_path_verdict_wrong_kit_raises(tmp_path):
    study = SimpleNamespace(gates={"path_percent": LIMIT, "path_slew": SLEW, "path_wire": WIRE},
                            build=tmp_path, area=lambda name: tmp_path / "profile" / name, kit="nokit")
    with pytest.raises(StudyError, match="kit nokit not found"):
        cli.path_verdict(study, [], tmp_path / "lib.lib", CORNER, Tally())
    print("a study of kit nokit raises, which the check step records as a failed check")


@pytest.mark.parametrize("key", ["path_percent", "path_slew", "path_wire"])
@pytest.mark.parametrize("garble, message", [(None, "lacks"), ("0.08", "is not a number"),
                                             (True, "is not a number")])
def test_path_verdict_needs_every_gate(key, garble, message, tmp_path, monkeypatch):
    monkeypatch.setattr(paths, "check", lambda *arguments, **options: pytest.fail("check ran"))
    gates = {"path_percent": LIMIT, "path_slew": SLEW, "path_wire": WIRE}
    if garble is None:
        del gates[key]
    else:
        gates[key] = garble
    study = SimpleNamespace(gates=gates, build=tmp_path, area=lambda name: tmp_path / "profile" / name,
                            kit="sky130A")
    with pytest.raises(StudyError, match=message):
        cli.path_verdict(study, [], tmp_path / "lib.lib", CORNER, Tally())
    print(f"a study with gate {key} {'absent' if garble is None else repr(garble)} raises")


# end to end

def test_end_to_end(synthetic, tmp_path):
    results = paths.check(synthetic, FIXTURES, CORNER, LIMIT, SLEW, WIRE, folder=tmp_path)
    assert [result.name for result in results] == list(NAMES)
    for result in results:
        assert not result.error
        assert result.transients == 1
        expected = expected_arrivals(result.name, SLEW, WIRE)
        by_edge = {edge.edge: edge for edge in result.edges}
        assert sorted(by_edge) == ["fall", "rise"]
        for edge, figures in by_edge.items():
            print(f"path {result.name} arrival_{edge}: STA {figures.sta:.4f} ns, ngspice {figures.spice:.4f} ns, "
                  f"{figures.error_percent:+.2f}%")
            assert figures.sta == pytest.approx(expected[f"arrival_{edge}"], abs=2e-6)
            assert 0.2 < figures.spice < 2.0
            assert figures.error_percent == pytest.approx((figures.sta - figures.spice) / figures.spice * 100)
            assert figures.passed is (abs(figures.error_percent) <= LIMIT)
        assert result.passed is all(figures.passed for figures in result.edges)
        assert (tmp_path / f"path-{result.name}-{CORNER.name}" / "run.log").is_file()


def test_one_path_that_cannot_run_leaves_the_other(tmp_path):
    cells = [cell for cell in make_library().cells if cell.name != paths.LATCH]
    liberty = write_library(tmp_path / "partial.lib", cells)
    results = paths.check(liberty, FIXTURES, CORNER, LIMIT, SLEW, WIRE, folder=tmp_path)
    latch, *others = results
    print(f"path latch: {latch.error}")
    assert not latch.passed and f"holds no single cell {paths.LATCH}" in latch.error and latch.edges == ()
    assert [result.name for result in others] == ["clock_gate", "scan"]
    for result in others:
        assert not result.error and len(result.edges) == 2 and result.transients == 1
        for line in result.lines():
            print(line)


def test_monte_carlo_samples_vary(tmp_path):
    decks = paths.monte_carlo_decks(Kit(), CORNER, FIXTURES, SLEW, WIRE, 3)
    measured = paths.runner.run(decks, tmp_path / "build", jobs=2)
    values, transients = paths.sample_arrivals(decks, measured)
    print(f"three kit Monte Carlo samples: {values}")
    assert transients == 3
    for edge in paths.EDGES:
        assert len(set(values[edge])) == 3
        assert all(0.2 < value < 2.0 for value in values[edge])


# path scan in ngspice

BUILT_LIBRARY = paths.ROOT / "build" / "lib" / CORNER.name / CORNER.library_file("kit_mc")


def needs_built_library(test):
    """A test that reads the built kit_mc library fails without it, because `make check` builds it first."""
    def run(*args, **kwargs):
        assert BUILT_LIBRARY.is_file(), f"the built kit_mc library {BUILT_LIBRARY} is missing; run make study first"
        return test(*args, **kwargs)
    return functools.wraps(test)(run)


# Measures added to the chain deck: the GCLK slew at each timed edge, between the slew thresholds.
GCLK_SLEWS = ("gclk_slew_rise", "gclk_slew_fall")
GCLK_MEASURES = """meas tran gclk_slew_rise trig v(gclk) val={lower} td={first} rise=1 targ v(gclk) val={upper} td={first} rise=1
meas tran gclk_slew_fall trig v(gclk) val={lower} td={second} rise=1 targ v(gclk) val={upper} td={second} rise=1
echo "gclk_slew_rise = $&gclk_slew_rise"
echo "gclk_slew_fall = $&gclk_slew_fall"
"""

# One stage of path scan alone: the clock gate driven by the chain's clock and loaded by the wire and the
# scan flop, or the scan flop driven by a GCLK ramp and loaded by the wire and the enable flop. Each
# stage_rise and stage_fall is the stage's delay on the way to arrival_rise and arrival_fall, so GCLK
# rises in both.
STAGE_DECK = """{{ title }}
* models sha256 {{ model_hash }}
{% for line in section %}{{ line }}
{% endfor %}.option seed=1
.temp {{ corner.temp }}
{% for netlist in netlists %}{{ netlist }}
{% endfor %}{% if stage == "clock_gate" %}xclock_gate {{ nodes.clock_gate }} {{ cells.clock_gate }}
{% endif %}xlaunch {{ nodes.launch }} {{ cells.launch }}
{% if stage == "launch" %}xcapture {{ nodes.capture }} {{ cells.capture }}
{% endif %}vvgnd vgnd 0 0
vvnb vnb 0 0
vvpb vpb 0 {{ corner.vdd }}
vvpwr vpwr 0 {{ corner.vdd }}
vclk clk 0 pwl({{ clock }})
vd d 0 pwl({{ data }})
vsce sce 0 0
vscd scd 0 0
{% if stage == "clock_gate" %}vgate gate 0 {{ corner.vdd }}
cwire_gclk gclk 0 {{ wire_farads }}
{% else %}vgclk gclk 0 pwl({{ gclk }})
vde de 0 {{ corner.vdd }}
{% endif %}cwire_launch_q launch_q 0 {{ wire_farads }}
.option noinit klu method=gear reltol=1e-3 chgtol=1e-16 trtol=0.15 abstol=1.8e-09
.control
set transients = 0
tran {{ step }} {{ stop }} 0 {{ max_step }}
{% if stage == "clock_gate" %}meas tran stage_rise trig v(clk) val={{ th.input_rise }} td={{ first }} rise=1 targ v(gclk) val={{ th.output_rise }} td={{ first }} rise=1
meas tran stage_fall trig v(clk) val={{ th.input_rise }} td={{ second }} rise=1 targ v(gclk) val={{ th.output_rise }} td={{ second }} rise=1
{% else %}meas tran stage_rise trig v(gclk) val={{ th.input_rise }} td={{ first }} rise=1 targ v(launch_q) val={{ th.output_rise }} td={{ first }} rise=1
meas tran stage_fall trig v(gclk) val={{ th.input_rise }} td={{ second }} rise=1 targ v(launch_q) val={{ th.output_fall }} td={{ second }} fall=1
{% endif %}echo "stage_rise = $&stage_rise"
echo "stage_fall = $&stage_fall"
echo "transients = $transients"
.endc
.end
"""
STAGE_NAMES = ["stage_rise", "stage_fall", "transients"]

# The stage sum falls 1.15 to 1.27% short of the chain, because a linear ramp with the 20 to 80% slew
# of GCLK has shorter tails than GCLK itself (its 10 to 90% time is 0.124 ns, GCLK's 0.141 ns), so the
# scan flop alone is 7 ps faster. Halving CLK to GCLK, the shorter stage, moves the sum by 17%.
STAGE_SUM_PERCENT = 2.0
# Rise and fall differ by only 2.2 ps at the chain's end, so a rise and fall swap shows in the split
# (fall less rise) alone: the sum's split is 0.6 ps off the chain's, a swapped one about 5 ps.
STAGE_SPLIT = 0.0015


def scan_conditions():
    return from_header(read_header(str(Kit().shipped_liberty(CORNER))), CORNER)


def run_deck(deck, folder):
    """Run one deck and return its measures, times in ns."""
    folder.mkdir(parents=True, exist_ok=True)
    output, _ = paths.ngspice(folder, deck)
    measured = paths.parse(output, deck.names, deck.label)
    return {name: measured[name] if name == "transients" else measured[name] / paths.NS for name in deck.names}


@pytest.fixture(scope="module")
def scan_chain(tmp_path_factory):
    """Path scan's chain deck, run once with the GCLK slew measures added after its own."""
    deck = paths.chain_deck(Kit(), CORNER, "scan", FIXTURES, SLEW, WIRE)
    conditions = scan_conditions()
    th = conditions.thresholds
    schedule = paths.schedule(conditions, SLEW, WIRE, 2, preset=True)
    measures = GCLK_MEASURES.format(lower=th.slew_lower_rise, upper=th.slew_upper_rise, first=schedule["first"],
                                    second=schedule["second"])
    anchor = 'echo "transients = $transients"\n'
    assert deck.text.count(anchor) == 1
    text = deck.text.replace(anchor, measures + anchor)
    found = run_deck(Deck(deck.label, text, deck.names + list(GCLK_SLEWS)), tmp_path_factory.mktemp("scan_chain"))
    print(f"path scan chain at {SLEW} ns, {WIRE} pF: {found}")
    return found


def test_scan_chain_runs(scan_chain, tmp_path):
    deck = paths.chain_deck(Kit(), CORNER, "scan", FIXTURES, SLEW, WIRE)
    found = paths.run_chain(deck, tmp_path / "run")
    print(f"path scan chain deck alone: {found}")
    assert found["transients"] == 1
    for arrival in paths.ARRIVALS:
        assert 0.2 < found[arrival] < 2.0
        assert found[arrival] == scan_chain[arrival]
    for slew in GCLK_SLEWS:
        assert 0.01 < scan_chain[slew] < 1.0


@needs_built_library
def test_scan_path_on_the_built_library(scan_chain):
    output = paths.sta_output(BUILT_LIBRARY, "scan", SLEW, WIRE)
    warnings = [line for line in output.splitlines() if "warning" in line.lower()]
    assert not warnings, "\n".join(warnings)
    result = paths.compare(paths.parse_sta(output), scan_chain, LIMIT, "scan")
    for line in result.lines():
        print(line)
    assert len(result.edges) == 2
    assert result.passed


def cut_cell(text, cell):
    """Liberty text without the cell group of cell."""
    start = text.index(f'cell ("{cell}") {{')
    depth = 0
    for index in range(text.index("{", start), len(text)):
        depth += {"{": 1, "}": -1}.get(text[index], 0)
        if depth == 0:
            return text[:start] + text[index + 1:]
    raise AssertionError(f"cell {cell} is not closed")


@needs_built_library
@pytest.mark.parametrize("cell", [paths.SCAN_CLOCK_GATE, paths.SCAN_FLOP, paths.ENABLE_FLOP])
def test_scan_path_without_a_built_cell_fails(cell, tmp_path):
    text = BUILT_LIBRARY.read_text()
    liberty = tmp_path / "partial.lib"
    liberty.write_text(cut_cell(text, cell))
    assert f'cell ("{cell}")' in text and f'cell ("{cell}")' not in liberty.read_text()
    with pytest.raises(RunError, match=f"holds no single cell {cell}"):
        paths.check_path("scan", liberty, FIXTURES, CORNER, LIMIT, SLEW, WIRE, folder=tmp_path / "run")
    print(f"path scan on the built library without {cell} raises")


def reramped(pwl, ramps):
    """The PWL list with each edge stretched or shrunk to its ramp in seconds, from the same start."""
    points = []
    edges = iter(ramps)
    values = [float(word) for word in pwl.split()]
    pairs = list(zip(values[0::2], values[1::2]))
    for (start, before), (end, after) in zip(pairs, pairs[1:]):
        if before != after:
            end = start + next(edges)
        points.append((end, after))
    assert next(edges, None) is None
    return " ".join(f"{time:.6e} {volts:g}" for time, volts in [pairs[0]] + points)


def stage_deck(stage, gclk=""):
    """The single-stage deck of path scan's clock gate or scan flop, on the chain's schedule."""
    kit = Kit()
    path = paths.chain("scan")
    conditions = scan_conditions()
    cells = {item.instance: item.cell for item in path.stages}
    nodes = {}
    netlists = {}
    for item in path.stages:
        nets = dict(item.nets + paths.SUPPLIES)
        text, ports = paths.extraction_text(FIXTURES, item.cell, nets)
        netlists[item.cell] = text
        nodes[item.instance] = " ".join(nets[port] for port in ports)
    used = ("clock_gate", "launch") if stage == "clock_gate" else ("launch", "capture")
    text = ENVIRONMENT.from_string(STAGE_DECK).render(
        title=f"scan path stage {stage} alone", stage=stage, corner=CORNER, model_hash=kit.model_hash(CORNER),
        section=section_lines(kit, CORNER, 0), netlists=[netlists[cells[name]] for name in used], nodes=nodes,
        cells=cells, wire_farads=f"{WIRE * paths.PF:.6e}", gclk=gclk, th=conditions.thresholds,
        **paths.schedule(conditions, SLEW, WIRE, path.depth, path.preset))
    control = text.split("\n.control\n")
    assert len(control) == 2
    return Deck(f"checks/path/scan/stage/{stage}", f"{control[0]}\n.control\n{counted(control[1])}", STAGE_NAMES)


def test_scan_stage_sum(scan_chain, tmp_path):
    conditions = scan_conditions()

    # clock gate alone, driven by the chain's clock
    gate = run_deck(stage_deck("clock_gate"), tmp_path / "clock_gate")
    print(f"sdlclkp_2 CLK to GCLK alone: {gate}")

    # Drive the scan flop alone with ramps of the GCLK slew the chain shows at each timed edge. The
    # preset edge and the falling edges take the first one's, because only rising GCLK edges clock it.
    schedule = paths.schedule(conditions, SLEW, WIRE, 2, preset=True)
    to_rise, to_fall = (conditions.ramp(scan_chain[name]) * paths.NS for name in GCLK_SLEWS)
    gclk = reramped(schedule["clock"], [to_rise, to_rise, to_rise, to_rise, to_fall])
    flop = run_deck(stage_deck("launch", gclk), tmp_path / "launch")
    print(f"sdfxtp_2 CLK to Q alone, GCLK ramps {to_rise / paths.NS:.4f} and {to_fall / paths.NS:.4f} ns: {flop}")
    assert gate["transients"] == flop["transients"] == 1

    # each edge's sum against the chain
    def error(total, arrival):
        return (total - scan_chain[arrival]) / scan_chain[arrival] * 100

    sums = {}
    for edge, arrival in zip(paths.EDGES, paths.ARRIVALS):
        first, second = gate[f"stage_{edge}"], flop[f"stage_{edge}"]
        sums[edge] = first + second
        print(f"{arrival}: CLK to GCLK {first:.4f} + CLK to Q {second:.4f} = {sums[edge]:.4f} ns, "
              f"chain {scan_chain[arrival]:.4f} ns, {error(sums[edge], arrival):+.3f}%")
        assert abs(error(sums[edge], arrival)) <= STAGE_SUM_PERCENT

        # Check that either stage doubled or halved lands outside the tolerance.
        for factor in (2.0, 0.5):
            for doctored in (factor * first + second, first + factor * second):
                assert abs(error(doctored, arrival)) > 2 * STAGE_SUM_PERCENT

    # split of the edges against the chain's, and with the scan flop's edges swapped
    split = sums["fall"] - sums["rise"]
    chain_split = scan_chain["arrival_fall"] - scan_chain["arrival_rise"]
    swapped = split - 2 * (flop["stage_fall"] - flop["stage_rise"])
    print(f"fall less rise: stages {split * 1000:+.2f} ps, chain {chain_split * 1000:+.2f} ps, "
          f"with CLK to Q swapped {swapped * 1000:+.2f} ps, tolerance {STAGE_SPLIT * 1000:g} ps")
    assert abs(split - chain_split) <= STAGE_SPLIT
    assert abs(swapped - chain_split) > 2 * STAGE_SPLIT

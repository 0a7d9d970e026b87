"""Path check tests"""

import math
import re

import pytest

from anvil_spread.checks import paths
from anvil_spread.errors import RunError, StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import write
from anvil_spread.library import PG_PINS
from anvil_spread.model import Cell, Library, Pin, Sequential, Table, Timing
from anvil_spread.runner import Deck
from anvil_spread.shipped import read_header

CORNER = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
CELL = "sky130_fd_sc_hd__dfrtp_1"
EXTRACTION = paths.ROOT / "build" / "extracted" / f"{CELL}.spice"
LIMIT = 10.0

# made-up grids and planes, unrelated to the kit's tables
SLEWS = (0.01, 0.05, 0.2, 0.8, 1.5)
LOADS = (0.0005, 0.005, 0.02, 0.08, 0.2)
CONSTRAINT_SLEWS = (0.02, 0.5, 1.4)
CELL_RISE = (0.28, 0.9, 4.0)
CELL_FALL = (0.31, 0.7, 3.1)
D_CAPACITANCE = (0.0021, 0.0022, 0.0020)


def plane(index_1, index_2, offset, slope_1, slope_2):
    return Table(tuple(index_1), tuple(index_2),
                 tuple(tuple(offset + slope_1 * x + slope_2 * y for y in index_2) for x in index_1))


def make_library():
    clock_to_q = Timing(
        related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate",
        tables={
            "cell_rise": plane(SLEWS, LOADS, *CELL_RISE),
            "rise_transition": plane(SLEWS, LOADS, 0.04, 0.06, 5.5),
            "cell_fall": plane(SLEWS, LOADS, *CELL_FALL),
            "fall_transition": plane(SLEWS, LOADS, 0.03, 0.05, 3.8),
        })
    setup = Timing(
        related_pin="CLK", timing_type="setup_rising",
        tables={
            "rise_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.12, 0.04, 0.25),
            "fall_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.19, 0.03, 0.3),
        })
    hold = Timing(
        related_pin="CLK", timing_type="hold_rising",
        tables={
            "rise_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, -0.04, 0.08, -0.1),
            "fall_constraint": plane(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, -0.07, 0.09, -0.15),
        })
    cell = Cell(
        name=CELL, area=25.0, footprint="dfrtp",
        pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"),
                              {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
        pins=[
            Pin("CLK", "input", 0.0017, 0.0017, 0.0016, clock=True),
            Pin("D", "input", *D_CAPACITANCE, timings=[setup, hold]),
            Pin("RESET_B", "input", 0.0033, 0.0032, 0.0034),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3,
                timings=[clock_to_q]),
        ])
    return Library(name=CORNER.library_name("kit_mc"), method="kit_mc", corner=CORNER,
                   cells=[cell], generator="test_paths synthetic library")


def expected_arrivals(slew, wire):
    """The planes at the clock slew and the Q load (wire and D pin), as STA reads them."""
    rise_load = wire + D_CAPACITANCE[1]
    fall_load = wire + D_CAPACITANCE[2]
    return {"arrival_rise": CELL_RISE[0] + CELL_RISE[1] * slew + CELL_RISE[2] * rise_load,
            "arrival_fall": CELL_FALL[0] + CELL_FALL[1] * slew + CELL_FALL[2] * fall_load}


@pytest.fixture(scope="module")
def synthetic(tmp_path_factory):
    path = tmp_path_factory.mktemp("paths") / CORNER.library_file("kit_mc")
    write(path, make_library(), read_header(str(Kit().shipped_liberty(CORNER))))
    print(f"wrote synthetic library {path}")
    return path


def arrivals(rise, fall):
    return {"arrival_rise": rise, "arrival_fall": fall}


SPICE = arrivals(0.40, 0.50)


# limits

@pytest.mark.parametrize("edge", paths.EDGES)
@pytest.mark.parametrize("percent, passed", [(9.9, True), (10.1, False), (-9.9, True), (-10.1, False)])
def test_limit(edge, percent, passed):
    sta = dict(SPICE)
    sta[f"arrival_{edge}"] *= 1.0 + percent / 100.0
    result = paths.compare(sta, SPICE, LIMIT)
    print(f"arrival_{edge} {percent:+.1f}%: {'pass' if result.passed else 'fail'}")
    assert result.passed is passed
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


# missing and garbled inputs

@pytest.mark.parametrize("side", ["sta", "spice"])
@pytest.mark.parametrize("name", paths.ARRIVALS)
def test_missing_arrival_raises(side, name):
    figures = {"sta": dict(SPICE), "spice": dict(SPICE)}
    del figures[side][name]
    with pytest.raises(StudyError, match=name):
        paths.compare(figures["sta"], figures["spice"], LIMIT)
    print(f"{side} without {name} raises")


@pytest.mark.parametrize("value", [math.nan, math.inf, "0.4", None])
def test_non_number_raises(value):
    with pytest.raises(StudyError, match="not a finite number"):
        paths.compare(arrivals(value, 0.5), SPICE, LIMIT)
    print(f"STA arrival {value!r} raises")


@pytest.mark.parametrize("value", [0.0, -0.3])
def test_non_positive_spice_raises(value):
    with pytest.raises(StudyError, match="ngspice arrival_rise"):
        paths.compare(SPICE, arrivals(value, 0.5), LIMIT)
    print(f"ngspice arrival {value} raises")


STA_OUTPUT = "Warning: a note from sta\narrival_rise = 0.385700\narrival_fall = 0.398320\nsetup_slack = 9.401366\n"


def test_sta_output_parses():
    assert paths.parse_sta(STA_OUTPUT) == {"arrival_rise": 0.3857, "arrival_fall": 0.39832,
                                           "setup_slack": 9.401366}
    print("sta output parses")


@pytest.mark.parametrize("output, message", [
    (STA_OUTPUT.replace("arrival_fall = 0.398320\n", ""), "missing: arrival_fall"),
    (STA_OUTPUT.replace("arrival_rise = 0.385700\n", ""), "missing: arrival_rise"),
    (STA_OUTPUT.replace("0.385700", "0.38x5700"), "not a number"),
    (STA_OUTPUT.replace("0.398320", "INF"), "not a number"),
    (STA_OUTPUT.replace("9.401366", ""), "missing: setup_slack"),
    (STA_OUTPUT + "arrival_rise = 0.4\n", "printed twice"),
    ("", "missing"),
], ids=["no_fall", "no_rise", "garbled", "infinite", "empty_slack", "twice", "empty"])
def test_garbled_sta_output_raises(output, message):
    with pytest.raises(RunError, match=message):
        paths.parse_sta(output)
    print(f"garbled sta output raises: {message}")


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(StudyError, match="Liberty file missing"):
        paths.check(tmp_path / "absent.lib", EXTRACTION, CORNER, LIMIT, folder=tmp_path / "run")
    print("missing Liberty raises")


def test_unreadable_liberty_fails_sta(tmp_path):
    liberty = tmp_path / "broken.lib"
    liberty.write_text('library ("broken") {\n    cell ("x") {\n')
    with pytest.raises(RunError, match="sta exited"):
        paths.run_sta(liberty)
    print("sta on a broken Liberty raises")


def test_missing_sta_raises(synthetic, tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="sta not found"):
        paths.run_sta(synthetic)
    print("missing sta raises")


def test_missing_ngspice_raises(tmp_path, monkeypatch):
    deck = paths.chain_deck(Kit(), CORNER, EXTRACTION)
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="ngspice not found"):
        paths.run_chain(deck, tmp_path / "run")
    print("missing ngspice raises")


def test_failed_ngspice_run_raises(tmp_path):
    deck = paths.chain_deck(Kit(), CORNER, EXTRACTION)
    broken = Deck(deck.label, deck.text.replace(f".ends {CELL}\n", ""), deck.names)
    assert broken.text != deck.text
    with pytest.raises(RunError, match="ngspice exited"):
        paths.run_chain(broken, tmp_path / "run")
    print("ngspice run without .ends raises")


def test_missing_spice_arrival_raises(tmp_path):
    deck = paths.chain_deck(Kit(), CORNER, EXTRACTION)

    # Hold reset asserted, so that launch_q never rises and no arrival is measured.
    held = re.sub(r"^vrst_n rst_n 0 .*$", "vrst_n rst_n 0 0", deck.text, flags=re.MULTILINE)
    assert held != deck.text
    with pytest.raises(RunError, match="measurement missing: arrival_rise, arrival_fall"):
        paths.run_chain(Deck(deck.label, held, deck.names), tmp_path / "run")
    print("ngspice run with reset held raises")


def test_wrong_extraction_raises(tmp_path):
    extraction = tmp_path / "other.spice"
    extraction.write_text(EXTRACTION.read_text().replace(CELL, "sky130_fd_sc_hd__dfrtp_2"))
    with pytest.raises(StudyError, match="not sky130_fd_sc_hd__dfrtp_1"):
        paths.chain_deck(Kit(), CORNER, extraction)
    print("an extraction of another cell raises")


# decks

def test_chain_deck_pastes_extraction():
    deck = paths.chain_deck(Kit(), CORNER, EXTRACTION, slew=0.3, wire=0.02)
    text = EXTRACTION.read_text().rstrip("\n")
    assert deck.text.count(text) == 1
    assert str(EXTRACTION) not in deck.text
    assert "xlaunch clk d rst_n vgnd vnb vpb vpwr launch_q " + CELL in deck.text
    assert "xcapture clk launch_q rst_n vgnd vnb vpb vpwr q " + CELL in deck.text
    assert "cwire launch_q 0 2.000000e-14" in deck.text
    assert ".param MC_MM_SWITCH=0" in deck.text
    assert deck.names == ["arrival_rise", "arrival_fall"]

    # Check the clock ramp lasts slew / 0.6.
    clock = next(line for line in deck.text.splitlines() if line.startswith("vclk "))
    values = [float(word) for word in clock[clock.index("(") + 1:clock.rindex(")")].split()]
    times, volts = values[0::2], values[1::2]
    first = volts.index(1.8)
    assert times[first] - times[first - 1] == pytest.approx(0.3e-9 / 0.6, rel=1e-5)
    print("chain deck holds the extraction once, the wire and a 0.5 ns clock ramp")


def test_sta_follows_slew_and_wire(synthetic):
    for slew, wire in ((0.1, 0.01), (0.4, 0.03)):
        timed = paths.run_sta(synthetic, slew, wire)
        expected = expected_arrivals(slew, wire)
        print(f"sta at {slew} ns, {wire} pF: {timed}")
        for name in paths.ARRIVALS:
            assert timed[name] == pytest.approx(expected[name], abs=2e-6)
        assert 0 < timed["setup_slack"] < 10.0


# end to end

def test_end_to_end(synthetic):
    result = paths.check(synthetic, EXTRACTION, CORNER, LIMIT)
    by_edge = {edge.edge: edge for edge in result.edges}
    assert sorted(by_edge) == ["fall", "rise"]
    expected = expected_arrivals(0.1, 0.01)
    for edge, figures in by_edge.items():
        print(f"arrival_{edge}: STA {figures.sta:.4f} ns, ngspice {figures.spice:.4f} ns, "
              f"{figures.error_percent:+.2f}%")
        assert figures.sta == pytest.approx(expected[f"arrival_{edge}"], abs=2e-6)
        assert 0.05 < figures.spice < 2.0
        assert figures.error_percent == pytest.approx((figures.sta - figures.spice) / figures.spice * 100)
        assert figures.passed is (abs(figures.error_percent) <= LIMIT)
    assert result.passed is all(figures.passed for figures in result.edges)
    assert math.isfinite(result.setup_slack)
    assert (paths.RUNS / f"path-{CORNER.name}" / "run.log").is_file()

"""Liberty writer tests"""

import dataclasses
import shutil
import subprocess

import numpy as np
import pytest
from liberty.parser import parse_liberty

from anvil_spread.errors import StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import SIGNAL_TYPES, write, write_library
from anvil_spread.library import PG_PINS
from anvil_spread.model import Cell, Library, Pin, Sequential, Statetable, Table, TestCell, TestPin, Timing
from anvil_spread.shipped import read_header

CORNER = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
CELL = "sky130_fd_sc_hd__dfrtp_1"

# made-up grids and surfaces, unrelated to the kit's tables
SLEWS_7 = (0.02, 0.05, 0.11, 0.24, 0.52, 1.1, 1.6)
LOADS_7 = (0.001, 0.003, 0.008, 0.02, 0.05, 0.12, 0.25)
SLEWS_13 = tuple(round(0.015 * 1.45 ** k, 6) for k in range(13))
LOADS_13 = tuple(round(0.0008 * 1.6 ** k, 7) for k in range(13))
CONSTRAINT_SLEWS = (0.03, 0.4, 1.3)


def surface(index_1, index_2, offset, slope_1, slope_2):
    return Table(tuple(index_1), tuple(index_2),
                 tuple(tuple(offset + slope_1 * x + slope_2 * y for y in index_2) for x in index_1))


def line(index_1, offset, slope):
    return Table(tuple(index_1), (), tuple((offset + slope * x,) for x in index_1))


def sigma_pair(index_1, index_2, scale):
    return {"early": surface(index_1, index_2, 0.004 * scale, 0.03 * scale, 0.08 * scale),
            "late": surface(index_1, index_2, 0.006 * scale, 0.045 * scale, 0.11 * scale)}


def make_library(corner=CORNER):
    clock_to_q = Timing(
        related_pin="CLK", timing_type="rising_edge", timing_sense="non_unate",
        tables={
            "cell_rise": surface(SLEWS_7, LOADS_7, 0.2, 1.5, 3.0),
            "cell_fall": surface(SLEWS_7, LOADS_7, 0.25, 1.2, 2.4),
            "rise_transition": surface(SLEWS_7, LOADS_7, 0.03, 0.05, 6.1),
            "fall_transition": surface(SLEWS_7, LOADS_7, 0.025, 0.04, 4.3),
        },
        sigma={
            "ocv_sigma_cell_rise": sigma_pair(SLEWS_7, LOADS_7, 1.0),
            "ocv_sigma_cell_fall": sigma_pair(SLEWS_7, LOADS_7, 0.9),
            "ocv_sigma_rise_transition": sigma_pair(SLEWS_7, LOADS_7, 0.5),
            "ocv_sigma_fall_transition": sigma_pair(SLEWS_7, LOADS_7, 0.4),
        })
    reset_to_q = Timing(
        related_pin="RESET_B", timing_type="clear", timing_sense="positive_unate",
        tables={
            "cell_fall": surface(SLEWS_13, LOADS_13, 0.31, 0.7, 2.9),
            "fall_transition": surface(SLEWS_13, LOADS_13, 0.02, 0.03, 4.0),
        })
    setup = Timing(
        related_pin="CLK", timing_type="setup_rising",
        tables={
            "rise_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.11, 0.05, 0.21),
            "fall_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.17, 0.04, 0.33),
        },
        sigma={
            "ocv_sigma_rise_constraint": sigma_pair(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.3),
            "ocv_sigma_fall_constraint": sigma_pair(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.35),
        })
    hold = Timing(
        related_pin="CLK", timing_type="hold_rising",
        tables={
            "rise_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, -0.05, 0.09, -0.12),
            "fall_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, -0.08, 0.1, -0.19),
        })
    pulse = Timing(
        related_pin="CLK", timing_type="min_pulse_width",
        tables={
            "rise_constraint": line(CONSTRAINT_SLEWS, 0.21, 0.13),
            "fall_constraint": line(CONSTRAINT_SLEWS, 0.27, 0.11),
        })
    cell = Cell(
        name=CELL, area=25.0, footprint="dfrtp",
        pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"),
                              {"clocked_on": "CLK", "next_state": "D", "clear": "!RESET_B"}),
        pins=[
            Pin("CLK", "input", 0.0018, 0.0018, 0.0017, clock=True, timings=[pulse]),
            Pin("D", "input", 0.0019, 0.0019, 0.0018, timings=[setup, hold]),
            Pin("RESET_B", "input", 0.0035, 0.0034, 0.0036),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3,
                timings=[clock_to_q, reset_to_q]),
        ])
    return Library(name=corner.library_name("kit_mc"), method="kit_mc", corner=corner,
                   cells=[cell], generator="anvil-spread liberty --method kit_mc --corner tt")


@pytest.fixture(scope="module")
def header():
    return read_header(Kit().shipped_liberty(CORNER))


@pytest.fixture(scope="module")
def written(header, tmp_path_factory):
    path = tmp_path_factory.mktemp("liberty") / CORNER.library_file("kit_mc")
    write(path, make_library(), header)
    print(f"wrote {path} ({path.stat().st_size} bytes)")
    return path


@pytest.fixture(scope="module")
def parsed(written):
    return parse_liberty(written.read_text())


def text_of(value):
    return str(getattr(value, "value", value))


def plane_at(table, slew, load):
    """Extrapolate a planar test surface, as OpenSTA does off the grid."""
    grid = [(1.0, x, y) for x in table.index_1 for y in table.index_2]
    values = [value for row in table.values for value in row]
    coefficients = np.linalg.lstsq(np.array(grid), np.array(values), rcond=None)[0]
    return float(coefficients @ np.array([1.0, slew, load]))


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def timing_group(parsed, pin, related_pin, timing_type):
    cell = parsed.get_group("cell", CELL)
    for group in cell.get_group("pin", pin).get_groups("timing"):
        if text_of(group["related_pin"]) == related_pin and text_of(group["timing_type"]) == timing_type:
            return group
    raise AssertionError(f"no {timing_type} timing on {pin} from {related_pin}")


def axis(group, name):
    return np.array([float(item) for item in text_of(group[name][0]).split(",")])


# readers

def test_opensta_reads_silently(written, tmp_path):
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {written}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"sta: {output.strip()}")
    assert result.returncode == 0, output
    noisy = [text for text in output.splitlines() if "Warning" in text or "Error" in text]
    assert not noisy, "\n".join(noisy)
    assert "cells 1" in output


def test_yosys_reads(written):
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {written}"],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    print(f"yosys: exit {result.returncode}")
    assert result.returncode == 0, output
    assert "ERROR" not in output and "Warning" not in output, output
    assert "Imported 1 cell types" in output, output


def test_opensta_binds_early_and_late(written, tmp_path):
    netlist = tmp_path / "pair.v"
    netlist.write_text(
        "module pair(input clk, input d, input rst, output q);\n"
        "  wire q1;\n"
        f"  {CELL} first(.CLK(clk), .D(d), .RESET_B(rst), .Q(q1));\n"
        f"  {CELL} second(.CLK(clk), .D(q1), .RESET_B(rst), .Q(q));\n"
        "endmodule\n")
    script = tmp_path / "pocv.tcl"
    script.write_text(
        f"read_liberty {written}\nread_verilog {netlist}\nlink_design pair\n"
        "create_clock -period 5 clk\n"
        "set sta_pocv_mode normal\n"
        "report_checks -from first/CLK -to second/D -path_delay max -fields variation -digits 6\n"
        "report_checks -from first/CLK -to second/D -path_delay min -fields variation -digits 6\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    sigmas = [float(text.split()[0]) for text in output.splitlines()
              if text.strip().endswith("sigma")]
    assert len(sigmas) == 2, output
    print(f"sta sigma: max path {sigmas[0]}, min path {sigmas[1]}")

    # expected sigma at an ideal clock edge into the second flop's D load
    library = make_library()
    d_pin = library.cells[0].pins[1]
    sigma = clock_to_q(library).sigma
    late = [plane_at(sigma["ocv_sigma_cell_rise"]["late"], 0.0, d_pin.rise_capacitance),
            plane_at(sigma["ocv_sigma_cell_fall"]["late"], 0.0, d_pin.fall_capacitance)]
    early = [plane_at(sigma["ocv_sigma_cell_rise"]["early"], 0.0, d_pin.rise_capacitance),
             plane_at(sigma["ocv_sigma_cell_fall"]["early"], 0.0, d_pin.fall_capacitance)]
    assert min(abs(sigmas[0] - value) for value in late) < 2e-6, (sigmas, late)
    assert min(abs(sigmas[1] - value) for value in early) < 2e-6, (sigmas, early)


# round trip

def test_tables_round_trip(parsed):
    library = make_library()
    pins = {pin.name: pin for pin in library.cells[0].pins}
    checked = 0
    for pin in pins.values():
        for timing in pin.timings:
            group = timing_group(parsed, pin.name, timing.related_pin, timing.timing_type)

            # nominal tables
            for name, table in timing.tables.items():
                written = group.get_group(name)
                assert np.allclose(axis(written, "index_1"), table.index_1, rtol=0, atol=1e-9)
                if table.index_2:
                    assert np.allclose(axis(written, "index_2"), table.index_2, rtol=0, atol=1e-9)
                values = written.get_array("values").reshape(len(table.values), -1)
                assert np.allclose(values, np.array(table.values).reshape(values.shape),
                                   rtol=0, atol=1e-6)
                checked += 1

            # sigma tables
            for name, pair in timing.sigma.items():
                groups = {text_of(sigma["sigma_type"]): sigma for sigma in group.get_groups(name)}
                assert sorted(groups) == ["early", "late"]
                for sigma_type, table in pair.items():
                    values = groups[sigma_type].get_array("values")
                    assert np.allclose(values, np.array(table.values), rtol=0, atol=1e-6)
                    checked += 1
    print(f"{checked} tables round-trip")
    assert checked == 24


def test_cell_and_pins(parsed):
    cell = parsed.get_group("cell", CELL)
    assert cell["area"] == pytest.approx(25.0)
    assert text_of(cell["cell_footprint"]) == "dfrtp"
    ff = cell.get_group("ff")
    assert [text_of(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert text_of(ff["clear"]) == "!RESET_B"
    assert text_of(ff["clocked_on"]) == "CLK"
    assert text_of(ff["next_state"]) == "D"
    assert [text_of(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert text_of(cell.get_group("pg_pin", "VNB")["physical_connection"]) == "device_layer"
    assert [text_of(group.args[0]) for group in cell.get_groups("pin")] == ["CLK", "D", "RESET_B", "Q"]
    q = cell.get_group("pin", "Q")
    assert text_of(q["function"]) == "IQ"
    assert text_of(q["power_down_function"]) == "(!VPWR + VGND)"
    assert text_of(q["related_power_pin"]) == "VPWR"
    assert text_of(q["related_ground_pin"]) == "VGND"
    assert text_of(cell.get_group("pin", "CLK")["clock"]) == "true"
    assert cell.get_group("pin", "D")["fall_capacitance"] == pytest.approx(0.0018)


def test_early_and_late_differ(parsed):
    group = timing_group(parsed, "Q", "CLK", "rising_edge")
    for name in ("ocv_sigma_cell_rise", "ocv_sigma_cell_fall",
                 "ocv_sigma_rise_transition", "ocv_sigma_fall_transition"):
        groups = {text_of(sigma["sigma_type"]): sigma.get_array("values") for sigma in group.get_groups(name)}
        assert set(groups) == {"early", "late"}, name
        assert not np.allclose(groups["early"], groups["late"]), name
    print("early and late sigma present and distinct")


# header

def test_header_matches_shipped(parsed, header):
    shipped = parse_liberty(header.text)
    for name in ("time_unit", "voltage_unit", "current_unit", "leakage_power_unit",
                 "pulling_resistance_unit", "delay_model", "nom_process", "nom_voltage",
                 "nom_temperature", "slew_derate_from_library", "default_operating_conditions",
                 "input_threshold_pct_rise", "input_threshold_pct_fall",
                 "output_threshold_pct_rise", "output_threshold_pct_fall",
                 "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                 "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall", "driver_model"):
        assert text_of(parsed[name]) == text_of(shipped[name]), name
    assert [text_of(item) for item in parsed["capacitive_load_unit"]] == \
        [text_of(item) for item in shipped["capacitive_load_unit"]]

    # voltage maps
    def maps(library):
        return [(text_of(name), float(value)) for name, value in library.get_attributes("voltage_map")]
    assert maps(parsed) == maps(shipped)
    assert len(maps(parsed)) > 1

    # operating conditions
    written_conditions = parsed.get_group("operating_conditions")
    shipped_conditions = shipped.get_group("operating_conditions")
    assert text_of(written_conditions.args[0]) == text_of(shipped_conditions.args[0])
    for attribute in shipped_conditions.attributes:
        assert text_of(written_conditions[attribute.name]) == text_of(attribute.value), attribute.name

    # normalized driver waveform
    written_waveform = parsed.get_group("normalized_driver_waveform")
    shipped_waveform = shipped.get_group("normalized_driver_waveform")
    for name in ("index_1", "index_2"):
        assert np.array_equal(axis(written_waveform, name), axis(shipped_waveform, name))
    assert np.array_equal(written_waveform.get_array("values"), shipped_waveform.get_array("values"))
    assert text_of(written_waveform["driver_waveform_name"]) == text_of(shipped_waveform["driver_waveform_name"])

    # no wire loads or power templates
    assert not parsed.get_groups("wire_load")
    assert not parsed.get_groups("power_lut_template")
    print("header equals the shipped header")


def test_banner(written):
    text = written.read_text()
    assert text.startswith("/*")
    banner = text[:text.index("*/")]
    assert "anvil-spread liberty --method kit_mc --corner tt" in banner
    assert "ngspice" in banner
    assert f'library ("{CORNER.library_name("kit_mc")}") {{' in text


# templates

def test_added_template(parsed):
    template = parsed.get_group("lu_table_template", "del_1_13_13")
    assert text_of(template["variable_1"]) == "input_net_transition"
    assert text_of(template["variable_2"]) == "total_output_net_capacitance"
    assert len(axis(template, "index_1")) == 13
    assert len(axis(template, "index_2")) == 13
    group = timing_group(parsed, "Q", "RESET_B", "clear")
    assert text_of(group.get_group("cell_fall").args[0]) == "del_1_13_13"
    assert text_of(timing_group(parsed, "Q", "CLK", "rising_edge").get_group("cell_rise").args[0]) == "del_1_7_7"
    assert text_of(timing_group(parsed, "D", "CLK", "setup_rising").get_group("rise_constraint").args[0]) == "vio_3_3_1"
    assert text_of(timing_group(parsed, "CLK", "CLK", "min_pulse_width").get_group("rise_constraint").args[0]) \
        == "constraint_3_0_1"
    print("del_1_13_13 added with the delay variables")


# refusals

def clock_to_q(library):
    return library.cells[0].pins[3].timings[0]


def test_sigma_without_late_raises(header):
    library = make_library()
    timing = clock_to_q(library)
    timing.sigma["ocv_sigma_cell_rise"] = {"early": timing.sigma["ocv_sigma_cell_rise"]["early"]}
    with pytest.raises(StudyError, match="lacks late"):
        write_library(library, header)


def test_corner_mismatch_raises(header):
    library = make_library(dataclasses.replace(CORNER, vdd=1.6))
    with pytest.raises(StudyError, match="nom_voltage"):
        write_library(library, header)


def test_unknown_timing_type_raises(header):
    library = make_library()
    clock_to_q(library).timing_type = "rising_edgy"
    with pytest.raises(StudyError, match="unknown timing_type"):
        write_library(library, header)


def test_missing_timing_sense_raises(header):
    library = make_library()
    clock_to_q(library).timing_sense = ""
    with pytest.raises(StudyError, match="timing_sense"):
        write_library(library, header)


def test_bad_direction_raises(header):
    library = make_library()
    library.cells[0].pins[1].direction = "inout"
    with pytest.raises(StudyError, match="direction"):
        write_library(library, header)


# scan flop and precontrol clock gate

SCAN = "sky130_fd_sc_hd__sdfxtp_2"
GATE = "sky130_fd_sc_hd__sdlclkp_2"
SMALL_SLEWS = (0.04, 0.4, 1.4)
SMALL_LOADS = (0.002, 0.02, 0.2)


def small_delay(related_pin, timing_type, timing_sense):
    return Timing(related_pin=related_pin, timing_type=timing_type, timing_sense=timing_sense, tables={
        "cell_rise": surface(SMALL_SLEWS, SMALL_LOADS, 0.3, 0.2, 3.1),
        "cell_fall": surface(SMALL_SLEWS, SMALL_LOADS, 0.33, 0.18, 2.6),
        "rise_transition": surface(SMALL_SLEWS, SMALL_LOADS, 0.04, 0.05, 5.2),
        "fall_transition": surface(SMALL_SLEWS, SMALL_LOADS, 0.03, 0.04, 3.9)})


def small_check(timing_type):
    return Timing(related_pin="CLK", timing_type=timing_type, tables={
        "rise_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.12, 0.06, 0.1),
        "fall_constraint": surface(CONSTRAINT_SLEWS, CONSTRAINT_SLEWS, 0.16, 0.05, 0.14)})


def scan_cell(name=SCAN):
    test_cell = TestCell(
        ff=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "D"}),
        pins=[TestPin("CLK", "input"), TestPin("D", "input"),
              TestPin("SCD", "input", signal_type="test_scan_in"),
              TestPin("SCE", "input", signal_type="test_scan_enable"),
              TestPin("Q", "output", function="IQ", signal_type="test_scan_out")])
    return Cell(
        name=name, area=26.3, footprint="sky130_fd_sc_hd__sdfxtp", pg_pins=list(PG_PINS),
        sequential=Sequential("ff", ("IQ", "IQ_N"), {"clocked_on": "CLK", "next_state": "(D&!SCE) | (SCD&SCE)"}),
        pins=[Pin("CLK", "input", 0.0018, 0.0018, 0.0017, clock=True),
              Pin("D", "input", 0.0017, 0.0017, 0.0016,
                  timings=[small_check("setup_rising"), small_check("hold_rising")]),
              Pin("SCD", "input", 0.0017, 0.0016, 0.0017, timings=[small_check("setup_rising")]),
              Pin("SCE", "input", 0.0033, 0.0033, 0.0031, timings=[small_check("setup_rising")]),
              Pin("Q", "output", function="IQ", max_capacitance=0.2,
                  timings=[small_delay("CLK", "rising_edge", "non_unate")])],
        test_cell=test_cell)


def gate_cell():
    return Cell(
        name=GATE, area=18.8, footprint="sky130_fd_sc_hd__sdlclkp", pg_pins=list(PG_PINS),
        attributes={"clock_gating_integrated_cell": "latch_posedge_precontrol"},
        statetable=Statetable(("CLK", "GATE", "SCE"), ("M0",),
                              "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N"),
        pins=[Pin("CLK", "input", 0.0021, 0.0021, 0.002, clock=True, attributes={"clock_gate_clock_pin": True}),
              Pin("GATE", "input", 0.0017, 0.0017, 0.0016, attributes={"clock_gate_enable_pin": True},
                  timings=[small_check("setup_rising"), small_check("hold_rising")]),
              Pin("SCE", "input", 0.0018, 0.0017, 0.0018, attributes={"clock_gate_test_pin": True},
                  timings=[small_check("setup_rising"), small_check("hold_rising")]),
              Pin("GCLK", "output", max_capacitance=0.2,
                  attributes={"clock_gate_out_pin": True, "state_function": "(CLK*M0)"},
                  timings=[small_delay("CLK", "combinational", "positive_unate")]),
              Pin("M0", "internal", attributes={"internal_node": "M0"})])


def scan_library(cells=None):
    return Library(name=CORNER.library_name("kit_mc"), method="kit_mc", corner=CORNER,
                   cells=cells or [scan_cell(), gate_cell()], generator="anvil-spread liberty --profile ci")


def quiet_reads(path, tmp_path, cells):
    """Read a library with OpenSTA and Yosys and return the lines either prints as a warning or error."""
    script = tmp_path / f"read_{path.stem}.tcl"
    script.write_text(f"read_liberty {path}\nputs \"cells [llength [get_lib_cells */*]]\"\n")
    result = subprocess.run([tool("sta"), "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert f"cells {cells}" in output, output
    noisy = [text for text in output.splitlines() if text.startswith(("Warning", "Error"))]

    # Yosys
    result = subprocess.run([tool("yosys"), "-p", f"read_liberty -lib {path}"], capture_output=True, text=True)
    output = result.stdout + result.stderr
    assert result.returncode == 0, output
    assert f"Imported {cells} cell types" in output, output
    noisy += [text for text in output.splitlines() if "Warning:" in text or "ERROR" in text]
    return noisy


@pytest.fixture(scope="module")
def scan_written(header, tmp_path_factory):
    path = tmp_path_factory.mktemp("scan") / CORNER.library_file("kit_mc")
    write(path, scan_library(), header)
    print(f"wrote {path} with {SCAN} and {GATE}")
    return path


@pytest.fixture(scope="module")
def scan_parsed(scan_written):
    return parse_liberty(scan_written.read_text())


def test_scan_and_gate_read_silently(scan_written, tmp_path):
    noisy = quiet_reads(scan_written, tmp_path, 2)
    print(f"OpenSTA and Yosys read {SCAN} and {GATE}: {len(noisy)} warnings")
    assert not noisy, "\n".join(noisy)


def test_every_signal_type_reads_silently(header, tmp_path):
    cells = []
    for signal_type, direction in SIGNAL_TYPES.items():
        cell = scan_cell(f"{SCAN}_{signal_type}")
        marked = "Q" if direction == "output" else "SCE"
        next(pin for pin in cell.test_cell.pins if pin.name == marked).signal_type = signal_type
        cells.append(cell)
    path = write(tmp_path / "signal_types.lib", scan_library(cells), header)
    noisy = quiet_reads(path, tmp_path, len(cells))
    print(f"{len(cells)} signal_type values read: {len(noisy)} warnings")
    assert not noisy, "\n".join(noisy)


def test_quiet_reads_catches_a_warning(scan_written, tmp_path):
    # Put test_clock in past the writer's refusal, because OpenSTA 3.1.0 warns about it.
    text = scan_written.read_text()
    assert text.count('signal_type : "test_scan_enable";') == 1
    path = tmp_path / "test_clock.lib"
    path.write_text(text.replace('signal_type : "test_scan_enable";', 'signal_type : "test_clock";'))
    noisy = quiet_reads(path, tmp_path, 2)
    print(f"test_clock: {noisy}")
    assert len(noisy) == 1 and "unknown signal_type test_clock" in noisy[0]


def test_test_cell_reads_back(scan_parsed):
    cell = scan_parsed.get_group("cell", SCAN)
    assert text_of(cell.get_group("ff")["next_state"]) == "(D&!SCE) | (SCD&SCE)"
    test_cell = cell.get_group("test_cell")
    ff = test_cell.get_group("ff")
    assert [text_of(name) for name in ff.args] == ["IQ", "IQ_N"]
    assert text_of(ff["clocked_on"]) == "CLK"
    assert text_of(ff["next_state"]) == "D"
    pins = {text_of(pin.args[0]): pin for pin in test_cell.get_groups("pin")}
    assert list(pins) == ["CLK", "D", "SCD", "SCE", "Q"]
    signal_types = {name: text_of(pin["signal_type"]) for name, pin in pins.items() if pin["signal_type"]}
    assert signal_types == {"SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"}
    assert {name: text_of(pin["direction"]) for name, pin in pins.items()} == \
        {"CLK": "input", "D": "input", "SCD": "input", "SCE": "input", "Q": "output"}
    assert text_of(pins["Q"]["function"]) == "IQ"
    assert [text_of(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    print(f"test_cell of {SCAN}: {signal_types}")


def test_precontrol_gate_reads_back(scan_parsed):
    cell = scan_parsed.get_group("cell", GATE)
    assert text_of(cell["clock_gating_integrated_cell"]) == "latch_posedge_precontrol"
    assert not cell.get_groups("ff") and not cell.get_groups("latch") and not cell.get_groups("test_cell")
    roles = {role: [text_of(pin.args[0]) for pin in cell.get_groups("pin") if text_of(pin[role]) == "true"]
             for role in ("clock_gate_clock_pin", "clock_gate_enable_pin", "clock_gate_test_pin",
                          "clock_gate_out_pin")}
    assert roles == {"clock_gate_clock_pin": ["CLK"], "clock_gate_enable_pin": ["GATE"],
                     "clock_gate_test_pin": ["SCE"], "clock_gate_out_pin": ["GCLK"]}
    assert text_of(cell.get_group("pin", "GCLK")["state_function"]) == "(CLK*M0)"
    assert cell.get_group("pin", "GCLK")["function"] is None
    internal = cell.get_group("pin", "M0")
    assert text_of(internal["direction"]) == "internal"
    assert text_of(internal["internal_node"]) == "M0"
    statetable = cell.get_group("statetable")
    assert [text_of(name) for name in statetable.args] == ["CLK GATE SCE", "M0"]
    assert text_of(statetable["table"]) == "L L L : - : L, L H - : - : H, L - H : - : H, H - - : - : N"
    assert [text_of(group.args[0]) for group in cell.get_groups("pg_pin")] == ["VGND", "VNB", "VPB", "VPWR"]
    assert text_of(cell.get_group("pg_pin", "VPWR")["related_bias_pin"]) == "VPB"
    print(f"{GATE}: {roles}")


# test_cell refusals

def scan_pin(cell, name):
    return next(pin for pin in cell.test_cell.pins if pin.name == name)


@pytest.mark.parametrize("change, message", [
    (lambda cell: cell.test_cell.pins.append(TestPin("SCAN_IN", "input", signal_type="test_scan_in")),
     "SCAN_IN is not a pin of the cell"),
    (lambda cell: setattr(scan_pin(cell, "SCE"), "signal_type", "scan_enable"),
     "signal_type 'scan_enable'"),
    (lambda cell: setattr(scan_pin(cell, "SCE"), "signal_type", "test_clock"),
     "signal_type 'test_clock'"),
    (lambda cell: setattr(scan_pin(cell, "SCD"), "signal_type", "test_scan_out"),
     "test_scan_out marks an output"),
    (lambda cell: setattr(scan_pin(cell, "Q"), "signal_type", "test_scan_in"),
     "test_scan_in marks an input"),
    (lambda cell: setattr(scan_pin(cell, "D"), "direction", "output"),
     "cell's pin is 'input'"),
    (lambda cell: setattr(cell.test_cell, "ff", None), "has no ff group"),
    (lambda cell: setattr(cell.test_cell, "ff", Sequential("latch", ("IQ", "IQ_N"), {"enable": "CLK",
                                                                                    "data_in": "D"})),
     "has no ff group"),
    (lambda cell: setattr(cell.test_cell.ff, "names", ("IQ",)), "two state names"),
    (lambda cell: setattr(scan_pin(cell, "Q"), "function", ""), "output Q lacks a function"),
    (lambda cell: setattr(cell.test_cell, "pins", []), "has no pins"),
], ids=["unknown pin", "unknown signal_type", "test_clock", "scan out on an input", "scan in on an output",
        "direction", "no ff", "latch for ff", "one state name", "output without function", "no pins"])
def test_test_cell_refusals(header, change, message):
    cell = scan_cell()
    change(cell)
    with pytest.raises(StudyError, match=message) as refusal:
        write_library(scan_library([cell, gate_cell()]), header)
    print(f"refused: {refusal.value}")


def test_clock_gate_unknown_pin_attribute_raises(header):
    cell = gate_cell()
    cell.pins[2].attributes = {"clock_gate_scan_pin": True}
    with pytest.raises(StudyError, match="unknown attribute clock_gate_scan_pin"):
        write_library(scan_library([scan_cell(), cell]), header)

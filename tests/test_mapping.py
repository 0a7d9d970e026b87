"""Sequential mapping check tests"""

import json
import os
import shutil
import stat as modes
from types import SimpleNamespace

import pytest

from anvil_spread.checks import mapping
from anvil_spread.cli import mapping_verdict
from anvil_spread.errors import RunError, StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import write
from anvil_spread.library import PG_PINS
from anvil_spread.model import Cell, Library, Pin, Sequential, Statetable
from anvil_spread.shipped import read_header

CORNER = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
DFRTP = mapping.DFRTP
DLXTN = mapping.DLXTN
DLCLKP = mapping.DLCLKP
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"

# four counter flops, four sample latches and one clock gate
EXPECTED = {DFRTP: 4, DLXTN: 4, DLCLKP: 1}

# Behavioural model of the clock gate, which replaces the library blackbox.
CLOCK_GATE_MODEL = """\
module sky130_fd_sc_hd__dlclkp_4 (input CLK, input GATE, output GCLK);
    reg open;
    always_latch if (!CLK) open <= GATE;
    assign GCLK = CLK & open;
endmodule
"""


# synthetic cells, made-up capacitances and no timing

def flop(name=DFRTP, clear="!RESET_B"):
    attributes = {"clocked_on": "CLK", "next_state": "D"}
    pins = [Pin("CLK", "input", 0.0017, 0.0017, 0.0016, clock=True),
            Pin("D", "input", 0.0021, 0.0022, 0.0020)]
    if clear:
        attributes["clear"] = clear
        pins.append(Pin("RESET_B", "input", 0.0033, 0.0032, 0.0034))
    pins.append(Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3))
    return Cell(name=name, area=25.0, pg_pins=list(PG_PINS), pins=pins,
                sequential=Sequential("ff", ("IQ", "IQ_N"), attributes))


def latch(name=DLXTN, gate="GATE_N", enable="!GATE_N"):
    pins = [Pin("D", "input", 0.0017, 0.0018, 0.0016),
            Pin(gate, "input", 0.0018, 0.0018, 0.0017, clock=True),
            Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3)]
    return Cell(name=name, area=15.0, pg_pins=list(PG_PINS), pins=pins,
                sequential=Sequential("latch", ("IQ", "IQ_N"), {"enable": enable, "data_in": "D"}))


def clock_gate(name=DLCLKP, enable_pin="GATE"):
    pins = [Pin("CLK", "input", 0.0019, 0.0019, 0.0018, clock=True, attributes={"clock_gate_clock_pin": True}),
            Pin(enable_pin, "input", 0.0017, 0.0017, 0.0016, attributes={"clock_gate_enable_pin": True}),
            Pin("GCLK", "output", max_transition=1.5, max_capacitance=0.5,
                attributes={"clock_gate_out_pin": True, "state_function": "(CLK*M0)"}),
            Pin("M0", "internal", attributes={"internal_node": "M0"})]
    return Cell(name=name, area=22.5, pg_pins=list(PG_PINS), pins=pins,
                attributes={"clock_gating_integrated_cell": "latch_posedge"},
                statetable=Statetable(("CLK", enable_pin), ("M0",),
                                      "L L : - : L, L H : - : H, H - : - : N"))


def full_set():
    return [flop(), latch(), clock_gate()]


@pytest.fixture(scope="module")
def header():
    return read_header(str(Kit().shipped_liberty(CORNER)))


def written(header, folder, cells):
    library = Library(name=CORNER.library_name("kit_mc"), method="kit_mc", corner=CORNER,
                      cells=cells, generator="test_mapping synthetic library")
    path = write(folder / CORNER.library_file("kit_mc"), library, header)
    print(f"wrote {path} with {', '.join(cell.name for cell in cells)}")
    return path


# counts

MAPPED = {"$_AND_": 1, "$_NAND_": 1, "$_NOT_": 1, "$_XNOR_": 1, "$_XOR_": 2, DFRTP: 4, DLXTN: 4, DLCLKP: 1}


def test_expected_counts_follow_the_design():
    assert mapping.EXPECTED == EXPECTED
    assert mapping.TOP == "counter"
    print("expected: " + ", ".join(f"{count} {cell}" for cell, count in EXPECTED.items()))


def test_counts_pass():
    result = mapping.tally(MAPPED)
    print("\n".join(result.lines()))
    assert result.passed
    assert [result.count(cell) for cell in EXPECTED] == [4, 4, 1]
    assert not result.generic and not result.other and not result.miswired and not result.unboxed


@pytest.mark.parametrize("cell", list(EXPECTED))
@pytest.mark.parametrize("step", [-1, 1])
def test_one_cell_off_fails(cell, step):
    cells = {**MAPPED, cell: MAPPED[cell] + step}
    result = mapping.tally(cells)
    print(f"{cells[cell]} {cell} for {EXPECTED[cell]}: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.count(cell) == EXPECTED[cell] + step


@pytest.mark.parametrize("cell", list(EXPECTED))
def test_missing_cell_fails(cell):
    cells = {kind: count for kind, count in MAPPED.items() if kind != cell}
    result = mapping.tally(cells)
    print(f"no {cell}: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.count(cell) == 0


@pytest.mark.parametrize("generic", ["$_DFF_PN0_", "$_DFFE_PN0P_", "$adff", "$dff", "$_SDFF_PP0_", "$_ALDFF_PP_",
                                     "$_DFFSR_PNN_", "$_SR_NN_", "$_DLATCH_N_", "$_DLATCH_P_", "$dlatch",
                                     "$adlatch", "$_DLATCH_NN0_", "$_DLATCHSR_PPP_", "$mem_v2"])
def test_generic_storage_fails(generic):
    result = mapping.tally({**MAPPED, generic: 1})
    print(f"{generic} left beside full counts: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.generic == {generic: 1}


def test_generic_latch_in_place_of_one_fails():
    result = mapping.tally({**MAPPED, DLXTN: 3, "$_DLATCH_N_": 1})
    assert not result.passed
    assert result.generic == {"$_DLATCH_N_": 1}
    print("one latch left generic fails")


def test_other_library_flop_fails():
    result = mapping.tally({**MAPPED, DFRTP: 3, DFXTP: 1})
    assert not result.passed
    assert result.other == {DFXTP: 1}
    print("a flop other than dfrtp_1 fails")


def test_other_library_latch_fails():
    result = mapping.tally({**MAPPED, DLXTN: 0, DLXTP: 4, "$_NOT_": 5})
    assert not result.passed
    assert result.other == {DLXTP: 4}
    print("latches on dlxtp_1 fail")


def test_flattened_clock_gate_fails():
    # Flattening turns the clock gate into one more latch and an AND gate.
    cells = {**MAPPED, DLXTN: 5, "$_AND_": 2}
    del cells[DLCLKP]
    result = mapping.tally(cells)
    assert not result.passed
    print("a flattened clock gate fails")


def test_miswired_pin_fails():
    result = mapping.tally(MAPPED, miswired={f"{DLXTN} GATE_N not on sample_n": 4})
    print("\n".join(result.lines()))
    assert not result.passed


def test_clock_gate_with_logic_fails():
    result = mapping.tally(MAPPED, unboxed={DLCLKP: 1})
    print("\n".join(result.lines()))
    assert not result.passed


def test_gates_are_not_storage():
    for kind in ("$_AND_", "$_MUX_", "$_XNOR_", "$_NOR_", "$_ORNOT_", "$_NOT_", "$memrd"):
        assert not mapping.GENERIC_STORAGE.match(kind), kind
    print("generic gates are not taken for storage")


@pytest.mark.parametrize("expected", [{}, {DFRTP: 0, DLXTN: 4, DLCLKP: 1}, {DFRTP: 4, DLXTN: -1, DLCLKP: 1},
                                      {DFRTP: 4, DLXTN: 4, DLCLKP: True}, {DFRTP: 4.0}, [DFRTP, 4]],
                         ids=["empty", "zero", "negative", "bool", "float", "list"])
def test_bad_expected_counts_raise(expected):
    with pytest.raises(StudyError, match="expected"):
        mapping.tally(MAPPED, expected)
    print(f"expected counts {expected!r} raise")


def test_summary_names_each_cell():
    summary = mapping.tally(MAPPED).summary()
    print(summary)
    assert summary == f"4 of 4 {DFRTP}, 4 of 4 {DLXTN}, 1 of 1 {DLCLKP}"


# stat report

def stat(cells, top="counter"):
    return json.dumps({"modules": {f"\\{top}": {"num_cells_by_type": cells}}})


def test_report_parses():
    assert mapping.parse_stat(stat(MAPPED)) == MAPPED
    print("stat report parses")


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"modules": {', "not JSON"),
    ("=== counter ===\n   Number of cells: 15\n", "not JSON"),
    (stat(MAPPED, top="other"), "no cell counts"),
    (json.dumps({"modules": {"\\counter": {"num_cells": 15}}}), "no cell counts"),
    (json.dumps([1, 2]), "no cell counts"),
    (stat({DFRTP: "four"}), "counts"),
    (stat({DLXTN: -1}), "counts"),
    (stat({DLCLKP: True}), "counts"),
], ids=["empty", "cut", "text", "other_module", "no_types", "list", "word", "negative", "bool"])
def test_garbled_report_raises(text, message):
    with pytest.raises(RunError, match=message):
        mapping.parse_stat(text)
    print(f"garbled report raises: {message}")


# netlist

BLACKBOX = {"attributes": {"blackbox": "00000000000000000000000000000001"}}


def netlist(latch_gate=5, clock_gate_module=BLACKBOX, drop_net=None):
    nets = {"clk": 2, "rst_n": 3, "enable": 4, "sample_n": 5, "gated_clk": 20}
    cells = {"clock_gate": {"type": DLCLKP, "connections": {"CLK": [2], "GATE": [4], "GCLK": [20]}}}
    for bit in range(4):
        cells[f"flop{bit}"] = {"type": DFRTP, "connections": {"CLK": [20], "D": [30 + bit], "Q": [6 + bit],
                                                              "RESET_B": [3]}}
        cells[f"latch{bit}"] = {"type": DLXTN, "connections": {"D": [6 + bit], "GATE_N": [latch_gate],
                                                              "Q": [10 + bit]}}
    cells["inverter"] = {"type": "$_NOT_", "connections": {"A": [5], "Y": [40]}}
    netnames = {name: {"bits": [bit]} for name, bit in nets.items() if name != drop_net}
    modules = {"counter": {"netnames": netnames, "cells": cells},
               DFRTP: BLACKBOX, DLXTN: BLACKBOX, DLCLKP: clock_gate_module}
    return json.dumps({"modules": modules})


def test_netlist_wiring_passes():
    assert mapping.parse_netlist(netlist()) == ({}, {})
    print("every pin on its net")


def test_latch_behind_inverter_is_miswired():
    miswired, unboxed = mapping.parse_netlist(netlist(latch_gate=40))
    print(miswired)
    assert miswired == {f"{DLXTN} GATE_N not on sample_n": 4}
    assert not unboxed


def test_clock_gate_module_with_logic_is_unboxed():
    model = {"attributes": {}, "cells": {"latch": {"type": "$_DLATCH_N_", "connections": {}}}}
    miswired, unboxed = mapping.parse_netlist(netlist(clock_gate_module=model))
    print(unboxed)
    assert unboxed == {DLCLKP: 1}
    assert not miswired


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"modules": {"counter": ', "not JSON"),
    (json.dumps({"modules": {"other": {}}}), "no nets and cells"),
    (json.dumps({"modules": {"counter": {"netnames": {}}}}), "no nets and cells"),
    (netlist(drop_net="sample_n"), "no net sample_n"),
    (json.dumps({"modules": {"counter": {"netnames": {name: {"bits": [1]} for name in
                                                      ("clk", "rst_n", "enable", "sample_n", "gated_clk")},
                                         "cells": {"broken": {"connections": {}}}}}}), "unreadable cell"),
], ids=["empty", "cut", "other_module", "no_cells", "no_net", "cell_without_type"])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(RunError, match=message):
        mapping.parse_netlist(text)
    print(f"garbled netlist raises: {message}")


# Yosys runs

def test_maps_design(header, tmp_path):
    liberty = written(header, tmp_path, full_set())
    folder = tmp_path / "run"
    result = mapping.check(liberty, folder=folder)
    assert result.passed
    assert [result.count(cell) for cell in EXPECTED] == [4, 4, 1]
    netlist_text = (folder / mapping.NETLIST).read_text().replace(" ", "")
    assert netlist_text.count("RESET_B(rst_n)") == 4
    assert netlist_text.count("GATE_N(sample_n)") == 4
    assert netlist_text.count(".CLK(gated_clk)") == 4
    assert "GCLK(gated_clk)" in netlist_text and "GATE(enable)" in netlist_text
    print("flops on dfrtp_1, latches on dlxtn_1, clock gate kept")


def test_richer_library_still_maps_to_the_named_cells(header, tmp_path):
    cells = full_set() + [flop(DFXTP, clear=""), latch(DLXTP, gate="GATE", enable="GATE")]
    liberty = written(header, tmp_path, cells)
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert result.passed
    print("dfxtp_1 and dlxtp_1 beside them are left unused")


def test_without_async_reset_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(DFXTP, clear=""), latch(), clock_gate()])
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(liberty, folder=tmp_path / "run")
    assert not (tmp_path / "run" / mapping.REPORT).exists()
    print("a library without an async reset flop fails")


def test_without_latch_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), clock_gate()])
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("a library without a latch fails")


def test_enable_high_latch_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), latch(DLXTP, gate="GATE", enable="GATE"), clock_gate()])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.other == {DLXTP: 4}
    assert result.count(DLXTN) == 0
    print("latches mapped to dlxtp_1 fail")


def test_inverted_latch_enable_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), latch(enable="GATE_N"), clock_gate()])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.count(DLXTN) == 4
    assert result.miswired == {f"{DLXTN} GATE_N not on sample_n": 4}
    print("a dlxtn_1 whose enable is GATE_N maps behind an inverter and fails")


def test_inverted_clear_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(clear="RESET_B"), latch(), clock_gate()])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.miswired == {f"{DFRTP} RESET_B not on rst_n": 4}
    print("a dfrtp_1 whose clear is RESET_B maps behind an inverter and fails")


def test_without_clock_gate_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), latch()])
    with pytest.raises(RunError, match="not part of the design"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("a library without dlclkp_4 fails")


def test_clock_gate_with_other_pins_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), latch(), clock_gate(enable_pin="EN")])
    with pytest.raises(RunError, match="port named 'GATE'"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("a dlclkp_4 without a GATE pin fails")


def script_with_model(folder, flatten):
    """A copy of the mapping script that reads a model of the clock gate over the blackbox."""
    folder.mkdir()
    shutil.copy(mapping.SCRIPT.parent / "counter.v", folder / "counter.v")
    (folder / "clock_gate.v").write_text(CLOCK_GATE_MODEL)
    text = mapping.SCRIPT.read_text()
    read = "yosys read_liberty -lib $liberty\n"
    synth = "yosys synth -top counter\n"
    assert read in text and synth in text
    text = text.replace(read, read + "yosys read_verilog -sv [file join $here clock_gate.v]\n")
    if flatten:
        text = text.replace(synth, "yosys synth -top counter -flatten\n")
    script = folder / "map.tcl"
    script.write_text(text)
    return script


def test_clock_gate_model_kept_as_module_fails(header, tmp_path):
    liberty = written(header, tmp_path, full_set())
    script = script_with_model(tmp_path / "synth", flatten=False)
    result = mapping.check(liberty, folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.unboxed == {DLCLKP: 1}
    print("a dlclkp_4 that is a module with logic fails")


def test_clock_gate_model_flattened_fails(header, tmp_path):
    liberty = written(header, tmp_path, full_set())
    script = script_with_model(tmp_path / "synth", flatten=True)
    result = mapping.check(liberty, folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.count(DLCLKP) == 0
    print("a flattened dlclkp_4 fails")


def test_missing_liberty_raises(tmp_path):
    with pytest.raises(StudyError, match="Liberty file missing"):
        mapping.check(tmp_path / "absent.lib", folder=tmp_path / "run")
    print("missing Liberty raises")


def test_unreadable_liberty_fails(tmp_path):
    liberty = tmp_path / "broken.lib"
    liberty.write_text('library ("broken") {\n    cell ("x") {\n')
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("yosys on a broken Liberty raises")


def test_missing_script_raises(header, tmp_path):
    liberty = written(header, tmp_path, full_set())
    with pytest.raises(StudyError, match="mapping script missing"):
        mapping.check(liberty, folder=tmp_path / "run", script=tmp_path / "absent.tcl")
    print("missing mapping script raises")


def test_missing_yosys_raises(header, tmp_path, monkeypatch):
    liberty = written(header, tmp_path, full_set())
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="yosys not found"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("missing yosys raises")


def fake_yosys(folder, body):
    """A yosys on PATH that exits 0 after running body in the run folder."""
    folder.mkdir()
    path = folder / "yosys"
    path.write_text("#!/bin/sh\n" + body + "\nexit 0\n")
    path.chmod(path.stat().st_mode | modes.S_IXUSR)
    return folder


@pytest.mark.parametrize("body, message", [
    (":", "wrote no stat.json"),
    (f"echo '{stat(MAPPED)}' > stat.json", "wrote no netlist.json"),
    (f"echo 'Number of cells: 15' > stat.json\necho '{netlist()}' > netlist.json", "not JSON"),
], ids=["no_report", "no_netlist", "garbled_report"])
def test_yosys_output_missing_or_garbled_fails(header, tmp_path, monkeypatch, body, message):
    liberty = written(header, tmp_path, full_set())
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(RunError, match=message):
        mapping.check(liberty, folder=tmp_path / "run")
    print(f"a yosys run whose output is {message!r}: fails")


# verdict

def test_verdict_names_each_cell(header, tmp_path):
    liberty = written(header, tmp_path, full_set())
    verdict = mapping_verdict(SimpleNamespace(build=tmp_path / "build"), liberty)
    print(verdict["summary"])
    assert verdict["status"] == "pass"
    assert verdict["summary"] == f"4 of 4 {DFRTP}, 4 of 4 {DLXTN}, 1 of 1 {DLCLKP}"
    assert [(item["name"], item["count"], item["expected"]) for item in verdict["items"]] == [
        (DFRTP, 4, 4), (DLXTN, 4, 4), (DLCLKP, 1, 1)]


def test_verdict_fails_on_other_latch(header, tmp_path):
    liberty = written(header, tmp_path, [flop(), latch(DLXTP, gate="GATE", enable="GATE"), clock_gate()])
    verdict = mapping_verdict(SimpleNamespace(build=tmp_path / "build"), liberty)
    print(verdict["summary"])
    assert verdict["status"] == "fail"
    assert f"0 of 4 {DLXTN}" in verdict["summary"] and f"{DLXTP} x4" in verdict["summary"]
    failed = {item["name"] for item in verdict["items"] if item["status"] == "fail"}
    assert failed == {DLXTN, DLXTP}


def test_verdict_without_library_raises(tmp_path):
    with pytest.raises(StudyError, match="Liberty file missing"):
        mapping_verdict(SimpleNamespace(build=tmp_path / "build"), tmp_path / "absent.lib")
    print("a verdict without a library raises, and step_check turns that into a fail")

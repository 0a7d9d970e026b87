"""Sequential mapping check tests"""

import json
import os
import stat as modes
from pathlib import Path
from types import SimpleNamespace

import pytest

from anvil_spread.checks import mapping
from anvil_spread.cli import mapping_verdict
from anvil_spread.errors import RunError, StudyError

DFRTP = mapping.DFRTP
DLXTN = mapping.DLXTN
EDFXTP = mapping.EDFXTP
DLCLKP = mapping.DLCLKP
SDFXTP = mapping.SDFXTP
SDLCLKP = mapping.SDLCLKP
DFXTP = "sky130_fd_sc_hd__dfxtp_1"
DLXTP = "sky130_fd_sc_hd__dlxtp_1"

# Pins and sequential groups of the six cells, without timing.
CELLS = Path(__file__).parent / "cases" / "mapping_cells.lib"

# The kit_mc library of the CI profile, which CI builds before the tests.
BUILT = mapping.ROOT / "build" / "lib" / "tt" / "anvil_spread_kit_mc__tt_025C_1v80.lib"

# four counter flops, four sample latches, four enable flops, one clock gate, one scan flop, one scan clock gate
EXPECTED = {DFRTP: 4, DLXTN: 4, EDFXTP: 4, DLCLKP: 1, SDFXTP: 1, SDLCLKP: 1}
INSTANTIATED = (DLCLKP, SDFXTP, SDLCLKP)

# Behavioural model of the clock gate, which replaces the library blackbox.
CLOCK_GATE_MODEL = """\
module sky130_fd_sc_hd__dlclkp_4 (input CLK, input GATE, output GCLK);
    reg open;
    always_latch if (!CLK) open <= GATE;
    assign GCLK = CLK & open;
endmodule
"""

EDFXTP_FF = """\
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "(D&DE) | (IQ&!DE)";
        }
"""

# plain flop and enable-high latch beside the six
EXTRA_CELLS = """\
    cell ("sky130_fd_sc_hd__dfxtp_1") {
        ff ("IQ","IQ_N") {
            clocked_on : "CLK";
            next_state : "D";
        }
        pin ("CLK") {
            direction : "input";
            clock : true;
        }
        pin ("D") {
            direction : "input";
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }

    cell ("sky130_fd_sc_hd__dlxtp_1") {
        latch ("IQ","IQ_N") {
            enable : "GATE";
            data_in : "D";
        }
        pin ("D") {
            direction : "input";
        }
        pin ("GATE") {
            direction : "input";
            clock : true;
        }
        pin ("Q") {
            direction : "output";
            function : "IQ";
        }
    }
"""


# test libraries

def cell_group(text, name):
    """The whole group of one cell in a Liberty text, with its leading blank line."""
    start = text.index(f'    cell ("{name}") {{')
    depth = 0
    for position in range(start, len(text)):
        depth += {"{": 1, "}": -1}.get(text[position], 0)
        if text[position] == "}" and depth == 0:
            return text[start - 1:position + 2]
    raise AssertionError(f"cell {name} has no closing brace")


def library(folder, drop=(), edits=(), add=""):
    """The test Liberty with cells dropped, (cell, old, new) edits made throughout a cell, and cells added."""
    text = CELLS.read_text()
    for name in drop:
        text = text.replace(cell_group(text, name), "")
    for name, old, new in edits:
        group = cell_group(text, name)
        assert old in group, (name, old)
        text = text.replace(group, group.replace(old, new))
    if add:
        end = text.rindex("}")
        text = text[:end] + "\n" + add + text[end:]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "cells.lib"
    path.write_text(text)
    changes = [f"without {name}" for name in drop] + [f"{name} {old.strip()!r} -> {new.strip()!r}"
                                                      for name, old, new in edits]
    print(f"wrote {path}" + (f" ({'; '.join(changes)})" if changes else "") + (" with extra cells" if add else ""))
    return path


def test_case_library_is_marked_and_holds_the_six_cells():
    text = CELLS.read_text()
    assert "Test input made for the mapping tests" in text.splitlines()[1]
    assert "timing ()" not in text
    for cell in EXPECTED:
        cell_group(text, cell)
    print(f"{CELLS.name} holds {', '.join(EXPECTED)}")


# counts

COUNTS = {"$_AND_": 1, "$_NAND_": 1, "$_NOT_": 1, "$_XNOR_": 1, "$_XOR_": 2,
          DFRTP: 4, DLXTN: 4, EDFXTP: 4, DLCLKP: 1, SDFXTP: 1, SDLCLKP: 1}

# Yosys's counts for a library whose edfxtp_1 has no ff group: the enable register on dfrtp_1 behind muxes
UNMAPPED_ENABLE = {**COUNTS, "$_MUX_": 4, DFRTP: 8, EDFXTP: 0}


def test_expected_counts_follow_the_design():
    assert mapping.EXPECTED == EXPECTED
    assert set(mapping.REGISTERS) == {DFRTP, DLXTN, EDFXTP}
    assert set(mapping.WIRING) == set(EXPECTED)
    assert mapping.TOP == "counter"
    print("expected: " + ", ".join(f"{count} {cell}" for cell, count in EXPECTED.items()))


def test_counts_pass():
    result = mapping.tally(COUNTS)
    print("\n".join(result.lines()))
    assert result.passed
    assert [result.count(cell) for cell in EXPECTED] == [4, 4, 4, 1, 1, 1]
    assert not (result.generic or result.other or result.miswired or result.unboxed or result.misplaced)
    assert not result.unmapped()


@pytest.mark.parametrize("cell", list(EXPECTED))
@pytest.mark.parametrize("step", [-1, 1])
def test_count_off_by_one_fails(cell, step):
    result = mapping.tally({**COUNTS, cell: COUNTS[cell] + step})
    print(f"{cell} {step:+d}: {'pass' if result.passed else 'fail'}")
    assert not result.passed


@pytest.mark.parametrize("cell", list(EXPECTED))
def test_missing_cell_fails(cell):
    cells = {kind: count for kind, count in COUNTS.items() if kind != cell}
    result = mapping.tally(cells)
    print(f"no {cell}: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.count(cell) == 0


@pytest.mark.parametrize("generic", ["$_DFF_PN0_", "$_DFFE_PN0P_", "$_DFFE_PP_", "$adff", "$dff", "$dffe",
                                     "$_SDFF_PP0_", "$_ALDFF_PP_", "$_DFFSR_PNN_", "$_SR_NN_", "$_DLATCH_N_",
                                     "$_DLATCH_P_", "$dlatch", "$adlatch", "$_DLATCH_NN0_", "$_DLATCHSR_PPP_",
                                     "$mem_v2"])
def test_generic_storage_fails(generic):
    result = mapping.tally({**COUNTS, generic: 1})
    print(f"{generic} left beside full counts: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.generic == {generic: 1}


def test_generic_latch_in_place_of_one_fails():
    result = mapping.tally({**COUNTS, DLXTN: 3, "$_DLATCH_N_": 1})
    assert not result.passed
    assert result.generic == {"$_DLATCH_N_": 1}
    print("one latch left generic fails")


def test_generic_enable_flop_in_place_of_one_fails():
    result = mapping.tally({**COUNTS, EDFXTP: 3, "$_DFFE_PP_": 1})
    print("\n".join(result.lines()))
    assert not result.passed
    assert result.generic == {"$_DFFE_PP_": 1}
    assert result.unmapped() == {f"enable register on {EDFXTP}": 1}


def test_other_library_flop_fails():
    result = mapping.tally({**COUNTS, DFRTP: 3, DFXTP: 1})
    assert not result.passed
    assert result.other == {DFXTP: 1}
    print("a flop other than dfrtp_1 fails")


def test_other_library_latch_fails():
    result = mapping.tally({**COUNTS, DLXTN: 0, DLXTP: 4, "$_NOT_": 5})
    assert not result.passed
    assert result.other == {DLXTP: 4}
    print("latches on dlxtp_1 fail")


def test_enable_register_behind_muxes_says_unmapped():
    result = mapping.tally(UNMAPPED_ENABLE)
    lines = result.lines()
    print("\n".join(lines))
    assert not result.passed
    assert result.unmapped() == {f"enable register on {EDFXTP}": 4}
    assert f"mapping: not mapped by dfflibmap: enable register on {EDFXTP} x4" in lines
    assert f"8 of 4 {DFRTP} mapped" in result.summary() and f"0 of 4 {EDFXTP} mapped" in result.summary()


def test_extra_register_bits_are_not_called_unmapped():
    result = mapping.tally({**COUNTS, EDFXTP: 5})
    assert not result.passed
    assert not result.unmapped()
    print("a fifth edfxtp_1 fails without an unmapped register")


def test_flattened_clock_gate_fails():
    # Flattening turns the clock gate into one more latch and an AND gate.
    cells = {**COUNTS, DLXTN: 5, "$_AND_": 2}
    del cells[DLCLKP]
    result = mapping.tally(cells)
    assert not result.passed
    print("a flattened clock gate fails")


@pytest.mark.parametrize("fault", [f"{DLXTN} GATE_N not on sample_n", f"{EDFXTP} DE not on load",
                                   f"{SDFXTP} SCE not on scan_enable", f"{SDLCLKP} SCE not on scan_enable"])
def test_miswired_pin_fails(fault):
    result = mapping.tally(COUNTS, miswired={fault: 1})
    print("\n".join(result.lines()))
    assert not result.passed


def test_clock_gate_with_logic_fails():
    result = mapping.tally(COUNTS, unboxed={DLCLKP: 1})
    print("\n".join(result.lines()))
    assert not result.passed


def test_misplaced_cell_fails():
    result = mapping.tally(COUNTS, misplaced={f"{EDFXTP} instantiated": 4})
    print("\n".join(result.lines()))
    assert not result.passed
    assert f"mapping: mapped or instantiated wrongly: {EDFXTP} instantiated x4" in result.lines()


def test_gates_are_not_storage():
    for kind in ("$_AND_", "$_MUX_", "$_XNOR_", "$_NOR_", "$_ORNOT_", "$_NOT_", "$memrd"):
        assert not mapping.GENERIC_STORAGE.match(kind), kind
    print("generic gates are not taken for storage")


@pytest.mark.parametrize("expected", [{}, {**EXPECTED, DFRTP: 0}, {**EXPECTED, DLXTN: -1},
                                      {**EXPECTED, DLCLKP: True}, {**EXPECTED, EDFXTP: 4.0}, [DFRTP, 4],
                                      {DLCLKP: 1, SDFXTP: 1, SDLCLKP: 1}],
                         ids=["empty", "zero", "negative", "bool", "float", "list", "no_registers"])
def test_bad_expected_counts_raise(expected):
    with pytest.raises(StudyError, match="expected"):
        mapping.tally(COUNTS, expected)
    print(f"expected counts {expected!r} raise")


def test_summary_says_mapped_or_instantiated():
    summary = mapping.tally(COUNTS).summary()
    print(summary)
    assert summary == (f"4 of 4 {DFRTP} mapped, 4 of 4 {DLXTN} mapped, 4 of 4 {EDFXTP} mapped, "
                       f"1 of 1 {DLCLKP} instantiated, 1 of 1 {SDFXTP} instantiated, 1 of 1 {SDLCLKP} instantiated")


# stat report

def stat(cells, top="counter"):
    return json.dumps({"modules": {f"\\{top}": {"num_cells_by_type": cells}}})


def test_report_parses():
    assert mapping.parse_stat(stat(COUNTS)) == COUNTS
    print("stat report parses")


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"modules": {', "not JSON"),
    ("=== counter ===\n   Number of cells: 15\n", "not JSON"),
    (stat(COUNTS, top="other"), "no cell counts"),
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
NETS = {"clk": 2, "rst_n": 3, "enable": 4, "sample_n": 5, "load": 6, "capture": 7, "status": 8,
        "scan_enable": 9, "scan_in": 10, "scan_out": 11, "gated_clk": 20, "scan_clk": 21}


def netlist(latch_gate=5, flop_enable=6, flag_scan_enable=9, clock_gate_module=BLACKBOX, drop_net=None,
            enable_flop_names="$auto$ff.cc:337:slice${}", flag_name="status_flag"):
    cells = {"clock_gate": {"type": DLCLKP, "connections": {"CLK": [2], "GATE": [4], "GCLK": [20]}},
             "scan_clock_gate": {"type": SDLCLKP, "connections": {"CLK": [2], "GATE": [7], "SCE": [9],
                                                                  "GCLK": [21]}},
             flag_name: {"type": SDFXTP, "connections": {"CLK": [21], "D": [8], "SCD": [10],
                                                         "SCE": [flag_scan_enable], "Q": [11]}}}
    for bit in range(4):
        cells[f"$auto$ff.cc:337:slice${100 + bit}"] = {
            "type": DFRTP, "connections": {"CLK": [20], "D": [30 + bit], "Q": [50 + bit], "RESET_B": [3]}}
        cells[f"$auto$ff.cc:337:slice${110 + bit}"] = {
            "type": DLXTN, "connections": {"D": [50 + bit], "GATE_N": [latch_gate], "Q": [60 + bit]}}
        cells[enable_flop_names.format(120 + bit)] = {
            "type": EDFXTP, "connections": {"CLK": [2], "D": [70 + bit], "DE": [flop_enable], "Q": [80 + bit]}}
    cells["$abc$1$auto$2"] = {"type": "$_NOT_", "connections": {"A": [5], "Y": [40]}}
    netnames = {name: {"bits": [bit]} for name, bit in NETS.items() if name != drop_net}
    modules = {"counter": {"netnames": netnames, "cells": cells}, DFRTP: BLACKBOX, DLXTN: BLACKBOX,
               EDFXTP: BLACKBOX, DLCLKP: clock_gate_module, SDFXTP: BLACKBOX, SDLCLKP: BLACKBOX}
    return json.dumps({"modules": modules})


def test_netlist_wiring_passes():
    assert mapping.parse_netlist(netlist()) == ({}, {}, {})
    print("every pin on its net and every cell of its origin")


def test_latch_behind_inverter_is_miswired():
    miswired, unboxed, misplaced = mapping.parse_netlist(netlist(latch_gate=40))
    print(miswired)
    assert miswired == {f"{DLXTN} GATE_N not on sample_n": 4}
    assert not unboxed and not misplaced


def test_enable_flop_off_load_is_miswired():
    miswired, unboxed, misplaced = mapping.parse_netlist(netlist(flop_enable=40))
    print(miswired)
    assert miswired == {f"{EDFXTP} DE not on load": 4}
    assert not unboxed and not misplaced


def test_scan_flop_off_scan_enable_is_miswired():
    miswired, _, _ = mapping.parse_netlist(netlist(flag_scan_enable=7))
    print(miswired)
    assert miswired == {f"{SDFXTP} SCE not on scan_enable": 1}


def test_clock_gate_module_with_logic_is_unboxed():
    model = {"attributes": {}, "cells": {"latch": {"type": "$_DLATCH_N_", "connections": {}}}}
    miswired, unboxed, misplaced = mapping.parse_netlist(netlist(clock_gate_module=model))
    print(unboxed)
    assert unboxed == {DLCLKP: 1}
    assert not miswired and not misplaced


def test_instantiated_enable_flops_are_misplaced():
    _, _, misplaced = mapping.parse_netlist(netlist(enable_flop_names="held_flop{}"))
    print(misplaced)
    assert misplaced == {f"{EDFXTP} instantiated": 4}


def test_mapped_scan_flop_is_misplaced():
    _, _, misplaced = mapping.parse_netlist(netlist(flag_name="$auto$ff.cc:337:slice$130"))
    print(misplaced)
    assert misplaced == {f"{SDFXTP} mapped": 1}


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"modules": {"counter": ', "not JSON"),
    (json.dumps({"modules": {"other": {}}}), "no nets and cells"),
    (json.dumps({"modules": {"counter": {"netnames": {}}}}), "no nets and cells"),
    (netlist(drop_net="sample_n"), "no net sample_n"),
    (netlist(drop_net="load"), "no net load"),
    (netlist(drop_net="scan_clk"), "no net scan_clk"),
    (json.dumps({"modules": {"counter": {"netnames": {name: {"bits": [1]} for name in NETS},
                                         "cells": {"broken": {"connections": {}}}}}}), "unreadable cell"),
], ids=["empty", "cut", "other_module", "no_cells", "no_sample_n", "no_load", "no_scan_clk", "cell_without_type"])
def test_garbled_netlist_raises(text, message):
    with pytest.raises(RunError, match=message):
        mapping.parse_netlist(text)
    print(f"garbled netlist raises: {message}")


# Yosys runs

def test_maps_design(tmp_path):
    folder = tmp_path / "run"
    result = mapping.check(library(tmp_path), folder=folder)
    assert result.passed
    assert [result.count(cell) for cell in EXPECTED] == [4, 4, 4, 1, 1, 1]
    assert "$_MUX_" not in result.cells
    netlist_text = (folder / mapping.NETLIST).read_text().replace(" ", "")
    assert netlist_text.count("RESET_B(rst_n)") == 4
    assert netlist_text.count("GATE_N(sample_n)") == 4
    assert netlist_text.count(".CLK(gated_clk)") == 4
    assert netlist_text.count(".DE(load)") == 4
    assert all(f".D(data[{bit}])" in netlist_text for bit in range(4))
    assert "GCLK(gated_clk)" in netlist_text and "GATE(enable)" in netlist_text
    assert netlist_text.count(".SCE(scan_enable)") == 2
    assert "GCLK(scan_clk)" in netlist_text and ".CLK(scan_clk)" in netlist_text
    log = (folder / "yosys.log").read_text()
    assert f"mapped 4 $_DFFE_PP_ cells to \\{EDFXTP} cells." in log
    print("flops on dfrtp_1, latches on dlxtn_1, enable register on edfxtp_1, instances kept")


def test_maps_design_on_built_library(tmp_path):
    # This test reads the built kit_mc library, not a test input, and fails without it.
    assert BUILT.is_file(), f"the built kit_mc library {BUILT} is missing; run `make study` first"
    result = mapping.check(BUILT, folder=tmp_path / "run")
    assert result.passed
    assert [result.count(cell) for cell in EXPECTED] == [4, 4, 4, 1, 1, 1]
    print(f"the design maps on {BUILT.name}")


def test_richer_library_still_maps_to_the_named_cells(tmp_path):
    result = mapping.check(library(tmp_path, add=EXTRA_CELLS), folder=tmp_path / "run")
    assert result.passed
    print("dfxtp_1 and dlxtp_1 beside them are left unused")


def test_enable_flop_without_ff_group_leaves_register_unmapped(tmp_path):
    liberty = library(tmp_path, edits=[(EDFXTP, EDFXTP_FF, "")])
    output = tmp_path / "output.txt"
    with output.open("w") as stream:
        result = mapping.check(liberty, folder=tmp_path / "run", stream=stream)
    lines = output.read_text().splitlines()
    print("\n".join(lines))
    assert not result.passed
    assert result.count(EDFXTP) == 0
    assert result.unmapped() == {f"enable register on {EDFXTP}": 4}
    assert f"mapping: not mapped by dfflibmap: enable register on {EDFXTP} x4" in lines
    assert f"0 of 4 {EDFXTP} mapped" in result.summary()

    # Yosys builds the enable from muxes in front of dfrtp_1 on clk with RESET_B tied off.
    assert result.count(DFRTP) == 8
    assert result.count("$_MUX_") == 4
    assert result.miswired == {f"{DFRTP} CLK not on gated_clk": 4, f"{DFRTP} RESET_B not on rst_n": 4}


def test_enable_flop_with_low_enable_is_miswired(tmp_path):
    liberty = library(tmp_path, edits=[(EDFXTP, "(D&DE) | (IQ&!DE)", "(D&!DE) | (IQ&DE)")])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.count(EDFXTP) == 4
    assert result.miswired == {f"{EDFXTP} DE not on load": 4}
    print("an edfxtp_1 whose DE is active low maps behind an inverter and fails")


def test_without_async_reset_fails(tmp_path):
    liberty = library(tmp_path, drop=[DFRTP], add=EXTRA_CELLS)
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(liberty, folder=tmp_path / "run")
    assert not (tmp_path / "run" / mapping.REPORT).exists()
    print("a library without an async reset flop fails")


def test_without_latch_fails(tmp_path):
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(library(tmp_path, drop=[DLXTN]), folder=tmp_path / "run")
    print("a library without a latch fails")


def test_enable_high_latch_fails(tmp_path):
    liberty = library(tmp_path, drop=[DLXTN], add=EXTRA_CELLS)
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.other == {DLXTP: 4}
    assert result.count(DLXTN) == 0
    assert result.unmapped() == {f"sample latch on {DLXTN}": 4}
    print("latches mapped to dlxtp_1 fail")


def test_inverted_latch_enable_fails(tmp_path):
    liberty = library(tmp_path, edits=[(DLXTN, '"!GATE_N"', '"GATE_N"')])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.count(DLXTN) == 4
    assert result.miswired == {f"{DLXTN} GATE_N not on sample_n": 4}
    print("a dlxtn_1 whose enable is GATE_N maps behind an inverter and fails")


def test_inverted_clear_fails(tmp_path):
    liberty = library(tmp_path, edits=[(DFRTP, '"!RESET_B"', '"RESET_B"')])
    result = mapping.check(liberty, folder=tmp_path / "run")
    assert not result.passed
    assert result.miswired == {f"{DFRTP} RESET_B not on rst_n": 4}
    print("a dfrtp_1 whose clear is RESET_B maps behind an inverter and fails")


@pytest.mark.parametrize("cell", INSTANTIATED)
def test_library_without_instantiated_cell_fails(tmp_path, cell):
    with pytest.raises(RunError, match="not part of the design"):
        mapping.check(library(tmp_path, drop=[cell]), folder=tmp_path / "run")
    print(f"a library without {cell} fails")


@pytest.mark.parametrize("cell, pin", [(DLCLKP, "GATE"), (SDLCLKP, "SCE"), (SDFXTP, "SCD")])
def test_instantiated_cell_with_other_pins_fails(tmp_path, cell, pin):
    liberty = library(tmp_path, edits=[(cell, f'pin ("{pin}")', 'pin ("EN")')])
    with pytest.raises(RunError, match=f"port named '{pin}'"):
        mapping.check(liberty, folder=tmp_path / "run")
    print(f"a {cell} without a {pin} pin fails")


# design variants

def script_with_design(folder, edits=(), model=False, flatten=False):
    """A copy of the mapping script on a copy of the design with (old, new) edits, and optionally a
    model of the clock gate read over the blackbox."""
    folder.mkdir()
    design = (mapping.SCRIPT.parent / "counter.v").read_text()
    for old, new in edits:
        assert design.count(old) == 1, old
        design = design.replace(old, new)
    (folder / "counter.v").write_text(design)
    text = mapping.SCRIPT.read_text()
    read = "yosys read_liberty -lib $liberty\n"
    synth = "yosys synth -top counter\n"
    assert read in text and synth in text
    if model:
        (folder / "clock_gate.v").write_text(CLOCK_GATE_MODEL)
        text = text.replace(read, read + "yosys read_verilog -sv [file join $here clock_gate.v]\n")
    if flatten:
        text = text.replace(synth, "yosys synth -top counter -flatten\n")
    script = folder / "map.tcl"
    script.write_text(text)
    return script


SCAN_FLOP = """\
    sky130_fd_sc_hd__sdfxtp_2 status_flag (
        .CLK (scan_clk),
        .D   (status),
        .SCD (scan_in),
        .SCE (scan_enable),
        .Q   (scan_out)
    );
"""

ENABLE_REGISTER = """\
    always @(posedge clk) begin
        if (load)
            held <= data;
    end
"""

INSTANTIATED_ENABLE_REGISTER = """\
    sky130_fd_sc_hd__edfxtp_1 held_flop [3:0] (
        .CLK (clk),
        .D   (data),
        .DE  (load),
        .Q   (held)
    );
"""


def test_design_without_scan_flop_fails(tmp_path):
    # Yosys drops scan_clk once nothing reads it, and a pin's missing net fails the check.
    script = script_with_design(tmp_path / "synth", [(SCAN_FLOP, "    assign scan_out = scan_in;\n")])
    with pytest.raises(RunError, match="no net scan_clk"):
        mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    print("a design without the scan flop fails")


def test_design_with_inferred_scan_flop_fails(tmp_path):
    inferred = ("    reg flag;\n    always @(posedge scan_clk)\n        flag <= scan_enable ? scan_in : status;\n"
                "    assign scan_out = flag;\n")
    script = script_with_design(tmp_path / "synth", [(SCAN_FLOP, inferred)])
    result = mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.count(SDFXTP) == 0
    assert f"0 of 1 {SDFXTP} instantiated" in result.summary()
    print("a design whose scan flop is written as a register fails")


@pytest.mark.parametrize("old, new, fault", [
    (".SCE (scan_enable),\n        .Q", ".SCE (capture),\n        .Q", f"{SDFXTP} SCE not on scan_enable"),
    (".SCE  (scan_enable),", ".SCE  (load),", f"{SDLCLKP} SCE not on scan_enable"),
    ("if (load)", "if (!load)", f"{EDFXTP} DE not on load"),
], ids=["scan_flop_sce", "scan_clock_gate_sce", "inverted_de"])
def test_design_with_miswired_pin_fails(tmp_path, old, new, fault):
    script = script_with_design(tmp_path / "synth", [(old, new)])
    result = mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    assert not result.passed
    assert list(result.miswired) == [fault]
    print(f"{old.split(',')[0]!r} made {new.split(',')[0]!r} fails: {fault}")


def test_design_with_instantiated_enable_register_fails(tmp_path):
    script = script_with_design(tmp_path / "synth", [(ENABLE_REGISTER, INSTANTIATED_ENABLE_REGISTER),
                                                     ("output reg  [3:0] held", "output wire [3:0] held")])
    result = mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.count(EDFXTP) == 4
    assert result.misplaced == {f"{EDFXTP} instantiated": 4}
    print("an enable register instantiated where dfflibmap must map it fails")


def test_clock_gate_model_kept_as_module_fails(tmp_path):
    script = script_with_design(tmp_path / "synth", model=True)
    result = mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.unboxed == {DLCLKP: 1}
    print("a dlclkp_4 that is a module with logic fails")


def test_clock_gate_model_flattened_fails(tmp_path):
    script = script_with_design(tmp_path / "synth", model=True, flatten=True)
    result = mapping.check(library(tmp_path), folder=tmp_path / "run", script=script)
    assert not result.passed
    assert result.count(DLCLKP) == 0
    print("a flattened dlclkp_4 fails")


# missing or garbled inputs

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


def test_missing_script_raises(tmp_path):
    with pytest.raises(StudyError, match="mapping script missing"):
        mapping.check(library(tmp_path), folder=tmp_path / "run", script=tmp_path / "absent.tcl")
    print("missing mapping script raises")


def test_missing_yosys_raises(tmp_path, monkeypatch):
    liberty = library(tmp_path)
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
    (f"echo '{stat(COUNTS)}' > stat.json", "wrote no netlist.json"),
    (f"echo 'Number of cells: 15' > stat.json\necho '{netlist()}' > netlist.json", "not JSON"),
], ids=["no_report", "no_netlist", "garbled_report"])
def test_yosys_output_missing_or_garbled_fails(tmp_path, monkeypatch, body, message):
    liberty = library(tmp_path)
    monkeypatch.setenv("PATH", str(fake_yosys(tmp_path / "bin", body)) + os.pathsep + os.environ["PATH"])
    with pytest.raises(RunError, match=message):
        mapping.check(liberty, folder=tmp_path / "run")
    print(f"a yosys run whose output is {message!r}: fails")


# verdict

def test_verdict_names_each_cell(tmp_path):
    verdict = mapping_verdict(SimpleNamespace(build=tmp_path / "build"), library(tmp_path))
    print(verdict["summary"])
    assert verdict["status"] == "pass"
    assert verdict["summary"] == mapping.tally(COUNTS).summary()
    assert [(item["name"], item["count"], item["expected"]) for item in verdict["items"]] == [
        (cell, count, count) for cell, count in EXPECTED.items()]


def test_verdict_says_enable_register_unmapped(tmp_path):
    liberty = library(tmp_path, edits=[(EDFXTP, EDFXTP_FF, "")])
    verdict = mapping_verdict(SimpleNamespace(build=tmp_path / "build"), liberty)
    print(verdict["summary"])
    assert verdict["status"] == "fail"
    assert f"0 of 4 {EDFXTP} mapped" in verdict["summary"]
    assert f"not mapped by dfflibmap: enable register on {EDFXTP} x4" in verdict["summary"]
    failed = {item["name"] for item in verdict["items"] if item["status"] == "fail"}
    assert {EDFXTP, DFRTP} <= failed


def test_verdict_fails_on_other_latch(tmp_path):
    liberty = library(tmp_path, drop=[DLXTN], add=EXTRA_CELLS)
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

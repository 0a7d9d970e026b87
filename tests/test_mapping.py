"""Flop mapping check tests"""

import json

import pytest

from anvil_spread.checks import mapping
from anvil_spread.errors import RunError, StudyError
from anvil_spread.kit import Corner, Kit
from anvil_spread.liberty import write
from anvil_spread.library import PG_PINS
from anvil_spread.model import Cell, Library, Pin, Sequential
from anvil_spread.shipped import read_header

CORNER = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
DFRTP = "sky130_fd_sc_hd__dfrtp_1"
DFXTP = "sky130_fd_sc_hd__dfxtp_1"


def flop(name, clear):
    """A flop with made-up pin capacitances and no timing, enough for Yosys."""
    attributes = {"clocked_on": "CLK", "next_state": "D"}
    pins = [Pin("CLK", "input", 0.0017, 0.0017, 0.0016, clock=True),
            Pin("D", "input", 0.0021, 0.0022, 0.0020)]
    if clear:
        attributes["clear"] = "!RESET_B"
        pins.append(Pin("RESET_B", "input", 0.0033, 0.0032, 0.0034))
    pins.append(Pin("Q", "output", function="IQ", max_transition=1.5, max_capacitance=0.3))
    return Cell(name=name, area=20.0, pg_pins=list(PG_PINS), pins=pins,
                sequential=Sequential("ff", ("IQ", "IQ_N"), attributes))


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

MAPPED = {"$_AND_": 2, "$_NAND_": 1, "$_XNOR_": 1, "$_XOR_": 3, DFRTP: 4}


def test_counts_pass():
    result = mapping.tally(MAPPED, 4)
    print("\n".join(result.lines()))
    assert result.passed
    assert result.flops == 4
    assert not result.generic and not result.other


@pytest.mark.parametrize("flops", [3, 5, 0])
def test_flop_count_off_by_any_fails(flops):
    cells = {**MAPPED, DFRTP: flops}
    if not flops:
        del cells[DFRTP]
    result = mapping.tally(cells, 4)
    print(f"{flops} flops for 4 bits: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.flops == flops


@pytest.mark.parametrize("generic", ["$_DFF_PN0_", "$_DFFE_PN0P_", "$adff", "$dff", "$_DLATCH_P_",
                                     "$_SDFF_PP0_", "$_ALDFF_PP_", "$_DFFSR_PNN_", "$_SR_NN_"])
def test_generic_storage_fails(generic):
    result = mapping.tally({**MAPPED, DFRTP: 3, generic: 1}, 4)
    print(f"{generic} left: {'pass' if result.passed else 'fail'}")
    assert not result.passed
    assert result.generic == {generic: 1}


def test_generic_storage_fails_with_full_count():
    result = mapping.tally({**MAPPED, "$_DFF_P_": 1}, 4)
    assert not result.passed
    print("a generic flop beside a full count fails")


def test_other_library_flop_fails():
    result = mapping.tally({**MAPPED, DFRTP: 3, DFXTP: 1}, 4)
    assert not result.passed
    assert result.other == {DFXTP: 1}
    print("a flop other than dfrtp_1 fails")


def test_gates_are_not_storage():
    for kind in ("$_AND_", "$_MUX_", "$_XNOR_", "$_NOR_", "$_ORNOT_"):
        assert not mapping.GENERIC_STORAGE.match(kind), kind
    print("generic gates are not taken for storage")


# report

def stat(cells, top="counter"):
    return json.dumps({"modules": {f"\\{top}": {"num_cells_by_type": cells}}})


def test_report_parses():
    assert mapping.parse_stat(stat(MAPPED)) == MAPPED
    print("stat report parses")


@pytest.mark.parametrize("text, message", [
    ("", "not JSON"),
    ('{"modules": {', "not JSON"),
    ("=== counter ===\n   Number of cells: 11\n", "not JSON"),
    (stat(MAPPED, top="other"), "no cell counts"),
    (json.dumps({"modules": {"\\counter": {"num_cells": 11}}}), "no cell counts"),
    (json.dumps([1, 2]), "no cell counts"),
    (stat({DFRTP: "four"}), "counts"),
    (stat({DFRTP: -1}), "counts"),
], ids=["empty", "cut", "text", "other_module", "no_types", "list", "word", "negative"])
def test_garbled_report_raises(text, message):
    with pytest.raises(RunError, match=message):
        mapping.parse_stat(text)
    print(f"garbled report raises: {message}")


def test_bad_bit_count_raises():
    with pytest.raises(StudyError, match="positive integer"):
        mapping.tally(MAPPED, 0)
    print("zero counter bits raise")


# Yosys runs

def test_maps_to_dfrtp(header, tmp_path):
    liberty = written(header, tmp_path, [flop(DFRTP, clear=True)])
    result = mapping.check(liberty)
    assert result.passed
    assert result.flops == mapping.BITS == 4
    assert not result.generic and not result.other
    netlist = (mapping.RUNS / "mapping" / mapping.NETLIST).read_text()
    assert netlist.count(DFRTP) == 4
    assert "RESET_B(rst_n)" in netlist.replace(" ", "")


def test_without_async_reset_fails(header, tmp_path):
    liberty = written(header, tmp_path, [flop(DFXTP, clear=False)])
    with pytest.raises(RunError, match="yosys exited"):
        mapping.check(liberty, folder=tmp_path / "run")
    assert not (tmp_path / "run" / mapping.REPORT).exists()
    print("a library without an async reset flop fails")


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


def test_missing_yosys_raises(header, tmp_path, monkeypatch):
    liberty = written(header, tmp_path, [flop(DFRTP, clear=True)])
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(RunError, match="yosys not found"):
        mapping.check(liberty, folder=tmp_path / "run")
    print("missing yosys raises")

"""Kit and corner tests"""

import re
from pathlib import Path

import pytest

from anvil_spread import config
from anvil_spread.frame import frame, section_lines
from anvil_spread.errors import KitError
from anvil_spread.kit import Corner, Kit, corner_from_record

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
CELL = "sky130_fd_sc_hd__dfrtp_1"
TT = Corner("tt", "tt_mm", 1.8, 25.0, "tt_025C_1v80", "tt_025C_1v80")
RECORD = {"section": "tt_mm", "vdd": 1.8, "temp": 25.0, "shipped": "tt_025C_1v80", "suffix": "tt_025C_1v80"}


@pytest.fixture(scope="module")
def kit():
    return Kit("sky130A")


# kit and section

def test_unknown_kit_raises():
    with pytest.raises(KitError, match="kit nokit not found"):
        Kit("nokit")
    print("kit nokit raises")


def test_unknown_section_raises(kit):
    corner = corner_from_record("tt", {**RECORD, "section": "nokit_mm"})
    with pytest.raises(KitError, match="section nokit_mm not found"):
        kit.section(corner)
    print("section nokit_mm raises")


def test_record_without_vdd_raises():
    record = {key: value for key, value in RECORD.items() if key != "vdd"}
    with pytest.raises(KitError, match="corner tt: record lacks 'vdd'"):
        corner_from_record("tt", record)
    print("corner record without vdd raises")


def test_tt_record_matches_corner():
    assert corner_from_record("tt", RECORD) == TT
    assert config.load(ROOT, "ci").corners["tt"] == TT
    print("tt record of study.toml read")


def test_tt_section_includes_exist(kit):
    lines = kit.section(TT)
    includes = [re.match(r'\.include "([^"]+)"$', line) for line in lines if line.startswith(".include")]
    assert includes and all(includes)
    for match in includes:
        path = Path(match.group(1))
        assert path.is_absolute() and path.is_file(), path
    assert all(path.is_file() for path in kit.model_files(TT))
    assert re.fullmatch(r"[0-9a-f]{64}", kit.model_hash(TT))
    print(f"{len(includes)} includes of tt_mm exist")


def test_cell_size(kit):
    assert kit.cell_size(CELL) == (9.2, 2.72)
    print("dfrtp_1 is 9.2 by 2.72 um")


def test_missing_combined_library_raises(tmp_path):
    # lay out a kit with everything but the combined model library
    (tmp_path / "sky130A" / "libs.tech" / "combined").mkdir(parents=True)
    (tmp_path / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "lib").mkdir(parents=True)
    partial = Kit("sky130A", root=tmp_path)
    missing = tmp_path / "sky130A" / "libs.tech" / "combined" / "sky130.lib.spice"
    with pytest.raises(KitError, match=f"kit file missing: {re.escape(str(missing))}"):
        partial.section(TT)
    with pytest.raises(KitError, match="sky130.lib.spice"):
        partial.model_hash(TT)
    print("kit without combined/sky130.lib.spice raises naming it")


# deck frame

def test_frame_carries_the_corner(kit):
    cell = config.load_cell(ROOT, "dfrtp_1")
    deck = frame(kit, TT, cell, FIXTURE.read_text(), "tests/frame", 1, 0, [])
    lines = deck.splitlines()
    assert ".temp 25.0" in lines
    assert "vvpwr vpwr 0 1.8" in lines
    assert "vvpb vpb 0 1.8" in lines
    assert f"* {CELL} tests/frame, corner tt: section tt_mm, 1.8 V, 25.0 C" in lines
    print("frame holds .temp, the supply and the corner comment")


@pytest.mark.parametrize("mc", [0, 1])
def test_section_lines_set_mismatch_switch(kit, mc):
    lines = section_lines(kit, TT, mc)
    switches = [line for line in lines if re.match(r"\.param\s+MC_MM_SWITCH", line, re.IGNORECASE)]
    assert switches == [f".param MC_MM_SWITCH={mc}"]
    assert len(lines) == len(kit.section(TT))
    print(f"MC_MM_SWITCH={mc}")


def test_section_lines_keep_shared_param_line(tmp_path):
    # lay out a kit whose section sets both switches on one line
    combined = tmp_path / "sky130A" / "libs.tech" / "combined"
    combined.mkdir(parents=True)
    (combined / "models.spice").write_text("* empty\n")
    (combined / "sky130.lib.spice").write_text(
        '.lib tt_mm\n.param MC_MM_SWITCH=0 MC_PR_SWITCH=0\n.include "models.spice"\n.endl tt_mm\n')
    lines = section_lines(Kit("sky130A", root=tmp_path), TT, 1)
    assert any("MC_MM_SWITCH=1" in line for line in lines)
    assert any("MC_PR_SWITCH=0" in line for line in lines), lines
    print("shared .param line keeps MC_PR_SWITCH")

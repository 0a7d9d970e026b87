"""Cell files read at configuration load"""

import re
import shutil
from pathlib import Path

import pytest

from anvil_spread import config
from anvil_spread.errors import StudyError

ROOT = Path(__file__).resolve().parent.parent
SCAN = "sdfxtp_2"
FF = 'ff = { names = ["IQ", "IQ_N"], clocked_on = "CLK", next_state = "D" }\n'
SCD = 'pins.SCD = { direction = "input", signal_type = "test_scan_in" }'
SCE = 'pins.SCE = { direction = "input", signal_type = "test_scan_enable" }'
Q = 'pins.Q = { direction = "output", function = "IQ", signal_type = "test_scan_out" }'
PINS = ('pins.CLK = { direction = "input" }\npins.D = { direction = "input" }\n' + SCD + "\n" + SCE + "\n" + Q
        + "\n")
SECTION = "[test_cell]\n" + FF + PINS


def project(tmp_path, text):
    """A copy of the cells and study.toml, with the scan flop's cell file replaced."""
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    shutil.copy(ROOT / "study.toml", tmp_path / "study.toml")
    (tmp_path / "cells" / f"{SCAN}.toml").write_text(text)
    return tmp_path


def scan_text():
    text = (ROOT / "cells" / f"{SCAN}.toml").read_text()
    assert SECTION in text
    return text


def garbled(old, new):
    text = scan_text()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def not_a_table():
    text = scan_text().replace(SECTION, "")
    return text.replace('footprint = "sky130_fd_sc_hd__sdfxtp"\n',
                        'footprint = "sky130_fd_sc_hd__sdfxtp"\ntest_cell = "scan"\n')


# garbled test_cell tables

CASES = [
    ("unknown_entry", garbled("[test_cell]\n", '[test_cell]\nlatch = { names = ["IQ", "IQ_N"] }\n'),
     "test_cell has unknown entry latch"),
    ("unknown_pin_attribute", garbled(SCD, SCD[:-2] + ', polarity = "high" }'),
     "test_cell pin SCD has unknown attribute polarity"),
    ("pin_without_direction", garbled(SCE, 'pins.SCE = { signal_type = "test_scan_enable" }'),
     "test_cell pin SCE lacks a direction"),
    ("unknown_signal_type", garbled(SCE, SCE.replace("test_scan_enable", "scan_enable")),
     "test_cell pin SCE has signal_type 'scan_enable', not one of test_scan_in"),
    ("test_clock", garbled(SCE, SCE.replace("test_scan_enable", "test_clock")),
     "test_cell pin SCE has signal_type 'test_clock', not one of"),
    ("pin_not_on_the_cell", garbled(SCD, SCD.replace("pins.SCD", "pins.SI")),
     "test_cell pin SI is not a pin of the cell"),
    ("without_ff", garbled(FF, ""), "test_cell lacks ff"),
    ("ff_with_one_state", garbled('names = ["IQ", "IQ_N"], clocked_on', 'names = ["IQ"], clocked_on'),
     "test_cell ff needs names, its two state names"),
    ("ff_not_a_table", garbled(FF, 'ff = "IQ"\n'), "test_cell ff is not a table"),
    ("without_pins", garbled(PINS, ""), "test_cell names no pins"),
    ("pin_not_a_table", garbled(SCD, 'pins.SCD = "input"'), "test_cell pin SCD is not a table"),
    ("direction_other_than_the_cell", garbled(Q, Q.replace('"output"', '"input"')),
     "test_cell pin Q is 'input', but the cell's pin is 'output'"),
    ("output_without_function", garbled(Q, Q.replace('function = "IQ", ', "")),
     "test_cell output Q lacks a function"),
    ("scan_out_on_an_input", garbled(SCD, SCD.replace("test_scan_in", "test_scan_out")),
     "test_cell signal_type test_scan_out of pin SCD marks an output, but SCD is an input"),
    ("scan_in_on_an_output", garbled(Q, Q.replace("test_scan_out", "test_scan_in")),
     "test_cell signal_type test_scan_in of pin Q marks an input, but Q is an output"),
    ("signal_type_not_a_string", garbled(SCD, SCD.replace('"test_scan_in"', "1")),
     "test_cell pin SCD has signal_type 1, not a string"),
    ("test_cell_not_a_table", not_a_table(), "test_cell is not a table of ff and pins"),
]


def test_every_case_has_its_own_message():
    messages = [message for _, _, message in CASES]
    assert len(set(messages)) == len(messages)
    for name, _, message in CASES:
        others = [other for other_name, _, other in CASES if other_name != name]
        assert not any(re.search(re.escape(message), other) for other in others), name
    print(f"{len(CASES)} garbled test_cell tables, each with its own message")


@pytest.mark.parametrize("text, message", [case[1:] for case in CASES], ids=[case[0] for case in CASES])
def test_garbled_test_cell_fails_at_config_load(tmp_path, text, message):
    root = project(tmp_path, text)
    path = root / "cells" / f"{SCAN}.toml"
    with pytest.raises(StudyError, match=re.escape(f"{path}: {message}")):
        config.load(root, "ci")
    print(f"refused at load: {message}")


# the real cells

def test_every_cell_file_loads():
    shorts = sorted(path.stem for path in (ROOT / "cells").glob("*.toml"))
    assert len(shorts) == 6
    for short in shorts:
        cell = config.load_cell(ROOT, short)
        print(f"{short}: {len(cell.pins)} pins, {len(cell.arcs)} arcs, test_cell {sorted(cell.test_cell)}")
    for profile in ("ci", "full"):
        study = config.load(ROOT, profile)
        assert sorted(study.cells) == shorts
    scan = config.load_cell(ROOT, SCAN).test_cell
    assert {name: record.get("signal_type", "") for name, record in scan["pins"].items()} == {
        "CLK": "", "D": "", "SCD": "test_scan_in", "SCE": "test_scan_enable", "Q": "test_scan_out"}


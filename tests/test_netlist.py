"""Extraction parser tests"""

import re
from pathlib import Path

import pytest

from anvil_spread import netlist
from anvil_spread.errors import NetlistError

FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
CELL = "sky130_fd_sc_hd__dfrtp_1"
PARAMETERS = ("w", "l", "ad", "as", "pd", "ps")


def device_lines(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def line_number(text, start):
    """1-based number of the first line that begins with start."""
    for number, line in enumerate(text.splitlines(), start=1):
        if line.startswith(start):
            return number
    raise AssertionError(f"no line begins with {start!r}")


@pytest.fixture(scope="module")
def text():
    return FIXTURE.read_text()


@pytest.fixture(scope="module")
def parsed():
    return netlist.read(FIXTURE)


# fixture

def test_fixture_has_every_transistor_in_line_order(text, parsed):
    lines = device_lines(text)
    assert parsed.name == CELL
    assert parsed.ports == ("CLK", "D", "RESET_B", "VGND", "VNB", "VPB", "VPWR", "Q")
    assert len(parsed.instances) == 28
    assert [instance.name for instance in parsed.instances] == [line.split()[0] for line in lines]
    print(f"{len(parsed.instances)} transistors in line order")


def test_every_transistor_has_its_geometry(parsed):
    for instance in parsed.instances:
        keys = [key for key, _ in instance.parameters]
        assert sorted(keys) == sorted(PARAMETERS), instance.name
        for key in PARAMETERS:
            assert instance.parameter(key) > 0.0, (instance.name, key)
    print("w, l, ad, as, pd and ps on every transistor")


def test_capacitors_are_kept(text, parsed):
    expected = [line for line in text.splitlines() if line.startswith("C")]
    assert [capacitor.line() for capacitor in parsed.capacitors] == expected
    print(f"{len(expected)} capacitors kept")


# written text

def test_text_keeps_order_and_parameter_text(text, parsed):
    written = parsed.text()
    body = [line for line in text.splitlines() if line.startswith(("X", "C"))]
    written_body = [line for line in written.splitlines() if line.startswith(("X", "C"))]

    # compare whole lines, so parameter order and number text are both held
    assert written_body == body
    assert f".subckt {CELL} CLK D RESET_B VGND VNB VPB VPWR Q" in written.splitlines()
    assert written.splitlines()[-1] == f".ends {CELL}"
    print(f"{len(body)} element lines written back unchanged")


def test_text_parses_back_to_the_same_netlist(parsed):
    again = netlist.parse(parsed.text(), "written")
    assert again.name == parsed.name
    assert again.ports == parsed.ports
    assert again.elements == parsed.elements
    print("written text parses back to the same elements")


# garbled inputs

def garble_missing_ad(text):
    line = device_lines(text)[4]
    return text.replace(line, re.sub(r" ad=\S+", "", line), 1), line.split()[0]


def garble_unreadable_width(text):
    line = device_lines(text)[7]
    return text.replace(line, re.sub(r"w=\S+", "w=abc", line), 1), line.split()[0]


def garble_line_before_subckt(text):
    line = device_lines(text)[0]
    return line + "\n" + text, line.split()[0]


def garble_unknown_model(text):
    line = device_lines(text)[2]
    changed = line.replace("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_g5v0d10v5")
    assert changed != line
    return text.replace(line, changed, 1), line.split()[0]


@pytest.mark.parametrize("garble, message", [
    (garble_missing_ad, "lacks ad"),
    (garble_unreadable_width, "unreadable parameter 'w=abc'"),
    (garble_line_before_subckt, "before .subckt"),
    (garble_unknown_model, "unknown device model sky130_fd_pr__nfet_g5v0d10v5"),
], ids=["missing_ad", "unreadable_w", "before_subckt", "unknown_model"])
def test_garbled_line_is_named(text, garble, message):
    garbled, start = garble(text)
    number = line_number(garbled, start)
    with pytest.raises(NetlistError, match=rf"garbled line {number}: .*{re.escape(message)}"):
        netlist.parse(garbled, "garbled")
    print(f"{garble.__name__}: line {number} named")


def test_missing_ends_raises(text):
    garbled = "\n".join(line for line in text.splitlines() if not line.startswith(".ends"))
    with pytest.raises(NetlistError, match=r"garbled: no \.ends"):
        netlist.parse(garbled, "garbled")
    print("missing .ends raises")


def test_truncated_file_names_the_cut_line(text):
    cut = text[:len(text) // 2]
    number = len(cut.splitlines())
    last = cut.splitlines()[-1]
    assert last != text.splitlines()[number - 1], "the cut must fall inside a line"
    with pytest.raises(NetlistError, match=rf"truncated line {number}: "):
        netlist.parse(cut, "truncated")
    print(f"file cut in line {number} ({last.split()[0]}) raises naming it")


def test_truncated_file_between_lines_raises(text):
    lines = text.splitlines()
    cut = "\n".join(lines[:len(lines) // 2]) + "\n"
    with pytest.raises(NetlistError, match=r"truncated: no \.ends"):
        netlist.parse(cut, "truncated")
    print("file cut between lines raises")


def test_empty_file_raises(tmp_path):
    path = tmp_path / "empty.spice"
    path.write_text("")
    with pytest.raises(NetlistError, match=rf"{re.escape(str(path))}: no \.subckt"):
        netlist.read(path)
    print("empty file raises")


def test_missing_file_raises(tmp_path):
    path = tmp_path / "absent.spice"
    with pytest.raises(NetlistError, match=rf"extraction missing: {re.escape(str(path))}"):
        netlist.read(path)
    print("missing file raises")

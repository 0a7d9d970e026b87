"""Check limit tests"""

import re
import shutil
from pathlib import Path

import pytest

from anvil_spread.checks import constraints, heldout, pending
from anvil_spread.errors import StudyError

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
PENDING = ROOT / "signoff" / "pending"
CELL = "sky130_fd_sc_hd__dfrtp_1"
KEY = "dfrtp_1:Q:CLK:rising_edge"
PERCENT = 5.0
FLOOR_PS = 2.0
BOUND_NS = 0.001

# made-up sigma surfaces in ns on a made-up grid
INDEX_1 = [0.02, 0.3, 1.2]
INDEX_2 = [0.002, 0.03, 0.15]
EARLY = [[0.0041, 0.0052, 0.0093], [0.0047, 0.0061, 0.0102], [0.0069, 0.0084, 0.0131]]
LATE = [[0.0045, 0.0057, 0.0101], [0.0051, 0.0066, 0.0111], [0.0074, 0.0091, 0.0142]]


# constraint values

@pytest.mark.parametrize("direct, table, passed", [
    (0.2, 0.2099, True),
    (0.2, 0.2101, False),
    (0.2, 0.1901, True),
    (0.2, 0.1899, False),
    (-0.2, -0.2099, True),
    (-0.2, -0.2101, False),
    (-0.2, -0.1901, True),
    (-0.2, -0.1899, False),
])
def test_constraint_percent_boundary(direct, table, passed):
    result, allowed = constraints.within(table, direct, PERCENT, FLOOR_PS)
    assert allowed == pytest.approx(0.01, rel=1e-12)
    assert result is passed
    print(f"direct {direct} ns, table {table} ns: {'pass' if result else 'fail'}")


@pytest.mark.parametrize("offset_ps, passed", [(1.9, True), (-1.9, True), (2.1, False), (-2.1, False)])
def test_constraint_picosecond_floor(offset_ps, passed):
    direct = 0.012
    result, allowed = constraints.within(direct + offset_ps / 1000.0, direct, PERCENT, FLOOR_PS)
    assert allowed == pytest.approx(0.002, rel=1e-12)
    assert result is passed
    print(f"{offset_ps:+.1f} ps off a 12 ps constraint: {'pass' if result else 'fail'}")


# held-out sigma

def written_sigma(drop=None):
    tables = {"early": (INDEX_1, INDEX_2, EARLY), "late": (INDEX_1, INDEX_2, LATE)}
    if drop:
        del tables[drop]
    return {"ocv_sigma_cell_rise": tables}


def direct_at(i, j, early, late, name="g1_1"):
    return {"cell_rise": {name: {"early": early, "late": late, "x": INDEX_1[i], "y": INDEX_2[j]}}}


@pytest.mark.parametrize("sigma_type", ["early", "late"])
@pytest.mark.parametrize("offset_ps, status", [(0.99, "pass"), (-0.99, "pass"), (1.01, "fail"), (-1.01, "fail")])
def test_heldout_bound(sigma_type, offset_ps, status):
    i, j = 1, 2
    early, late = EARLY[i][j], LATE[i][j]

    # move the direct value so the table sits offset_ps away from it
    if sigma_type == "early":
        early -= offset_ps / 1000.0
    else:
        late -= offset_ps / 1000.0
    items = heldout.compare(written_sigma(), direct_at(i, j, early, late), BOUND_NS, KEY)
    by_type = {item["name"].split("/")[2]: item for item in items}
    assert set(by_type) == {"early", "late"}
    assert by_type[sigma_type]["status"] == status
    assert by_type[sigma_type]["error_ps"] == pytest.approx(offset_ps, abs=1e-9)
    other = "late" if sigma_type == "early" else "early"
    assert by_type[other]["status"] == "pass"
    print(f"{sigma_type} {offset_ps:+.2f} ps: {status}")


def test_heldout_missing_late_fails():
    items = heldout.compare(written_sigma(drop="late"), direct_at(1, 1, EARLY[1][1], LATE[1][1]), BOUND_NS, KEY)
    by_type = {item["name"].split("/")[2]: item for item in items}
    assert by_type["early"]["status"] == "pass"
    assert by_type["late"]["status"] == "fail"
    assert "ocv_sigma_cell_rise with sigma_type late" in by_type["late"]["reason"]
    print("missing late table fails at its point, early is still compared")


def test_heldout_missing_table_fails():
    direct = {"cell_fall": direct_at(1, 1, 0.005, 0.006)["cell_rise"]}
    items = heldout.compare(written_sigma(), direct, BOUND_NS, KEY)
    assert [item["status"] for item in items] == ["fail", "fail"]
    assert all("no ocv_sigma_cell_fall" in item["reason"] for item in items)
    print("missing ocv_sigma_cell_fall fails early and late")


@pytest.mark.parametrize("x, y, axis", [(0.07, INDEX_2[1], "index_1"), (INDEX_1[1], 0.011, "index_2")])
def test_heldout_point_off_index_raises(x, y, axis):
    direct = {"cell_rise": {"g9_9": {"early": 0.005, "late": 0.006, "x": x, "y": y}}}
    with pytest.raises(StudyError, match=f"is not on the {axis}"):
        heldout.compare(written_sigma(), direct, BOUND_NS, KEY)
    print(f"point ({x}, {y}) off the {axis} raises")


def read_case(path):
    return heldout.read_sigma(path, CELL, "Q", "CLK", "rising_edge")


def test_read_sigma_case():
    found = read_case(CASES / "heldout_sigma.lib")
    assert found == {"ocv_sigma_cell_rise": written_sigma()["ocv_sigma_cell_rise"]}
    print("case library read")


def test_read_sigma_truncated_raises(tmp_path):
    text = (CASES / "heldout_sigma.lib").read_text()
    path = tmp_path / "truncated.lib"
    path.write_text(text[:len(text) // 2])
    with pytest.raises(StudyError, match="is not Liberty"):
        read_case(path)
    print("truncated Liberty raises")


@pytest.mark.parametrize("old, new", [
    pytest.param('"0.0047, 0.0061, 0.0102"', '"0.0047, abc, 0.0102"', id="word_in_values"),
    pytest.param('index_1 ("0.02, 0.3, 1.2");', "", id="index_1_missing"),
    pytest.param('"0.0069, 0.0084, 0.0131"', '"0.0069, 0.0084"', id="short_row"),
    pytest.param('sigma_type : "late";', 'sigma_type : "median";', id="unknown_sigma_type"),
    pytest.param('sigma_type : "late";', 'sigma_type : "early";', id="two_early"),
])
def test_read_sigma_garbled_raises(tmp_path, old, new):
    text = (CASES / "heldout_sigma.lib").read_text()
    assert old in text
    path = tmp_path / "garbled.lib"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(StudyError, match=re.escape(str(path))):
        read_case(path)
    print(f"{old!r} as {new!r} raises")


def test_read_sigma_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match="library missing"):
        read_case(tmp_path / "absent.lib")
    print("missing Liberty raises")


def test_read_sigma_unknown_cell_raises():
    with pytest.raises(StudyError, match="no cell sky130_fd_sc_hd__dfxtp_1"):
        heldout.read_sigma(CASES / "heldout_sigma.lib", "sky130_fd_sc_hd__dfxtp_1", "Q", "CLK", "rising_edge")
    print("unknown cell raises")


# open items list

def test_pending_list_of_project_passes():
    result = pending.check(PENDING)
    assert result["status"] == "pass", result["summary"]
    print(result["summary"])


def with_row(tmp_path, row):
    path = tmp_path / "pending"
    shutil.copy(PENDING, path)
    with open(path, "a") as handle:
        handle.write(row + "\n")
    return path


@pytest.mark.parametrize("row, key", [
    ("study:check:held_out_sigma  1 ps missed", "study:check:held_out_sigma"),
    ("anvil_spread:reference  the reference misses", "anvil_spread:reference"),
    ("anvil_spread:reference:tt/extracted  the extracted reference misses", "anvil_spread:reference:tt/extracted"),
    ("study:check:constraint_values  one centre value is off", "study:check:constraint_values"),
    ("study:check:timed_path  the path is off", "study:check:timed_path"),
    ("study:*  x", "study:*"),
    ("anvil_spread:*  x", "anvil_spread:*"),
    ("STUDY:CHECK:HELD_OUT_SIGMA  upper case", "STUDY:CHECK:HELD_OUT_SIGMA"),
])
def test_pending_gate_row_fails(tmp_path, row, key):
    result = pending.check(with_row(tmp_path, row))
    assert result["status"] == "fail"
    assert [item["name"] for item in result["items"]] == [key]
    print(f"{key}: fail")


def test_pending_row_without_reason_raises(tmp_path):
    path = with_row(tmp_path, "study:check:mapping")
    number = len(path.read_text().splitlines())
    with pytest.raises(StudyError, match=f"line {number}: a row needs a key and a reason"):
        pending.check(path)
    print(f"row without reason on line {number} raises")


def test_pending_missing_file_raises(tmp_path):
    with pytest.raises(StudyError, match="open items list missing"):
        pending.check(tmp_path / "pending")
    print("missing open items list raises")


# sigma tables left out of the library by the list of misses

def test_left_out_reads_sigma_table_misses():
    from anvil_spread.checks import pending

    rows = [("study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constraint", "misses by 1.2 ps"),
            ("study:miss:dfrtp_1:Q:RESET_B:clear:cell_fall", "misses"),
            ("study:miss:*", "a method, arc, cell or test case that misses"),
            ("study:miss:sdfxtp_2:Q:CLK:rising_edge:cell_rise", "a cell not in this run"),
            ("study:undecided:gld", "undecided")]
    assert pending.left_out(rows, {"dfrtp_1", "dlclkp_4"}) == {
        ("dlclkp_4:GATE:CLK:hold_rising", "fall_constraint"), ("dfrtp_1:Q:RESET_B:clear", "cell_fall")}
    print("two sigma tables left out; wildcard, other cells and other rows ignored")


@pytest.mark.parametrize("key", ["study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constrain",
                                 "study:miss:dlclkp_4:GATE:CLK:hold_rising",
                                 "study:miss:dlclkp_4:GATE:CLK:hold_rising:fall_constraint:late"],
                         ids=["misspelt_table", "no_table", "extra_field"])
def test_left_out_refuses_garbled_miss_rows(key):
    from anvil_spread.checks import pending

    with pytest.raises(StudyError, match="study:miss:CELL"):
        pending.left_out([(key, "misses")], {"dlclkp_4"})
    print(f"{key}: refused")

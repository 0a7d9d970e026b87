"""CI budget script tests"""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
STUDY = ROOT / "study.toml"

# load the script, which is not part of the package
spec = importlib.util.spec_from_file_location("budget", ROOT / ".ci" / "budget.py")
budget = importlib.util.module_from_spec(spec)
spec.loader.exec_module(budget)

TIMED = ["signoff extract", "pytest", "signoff run"]


def report_folder(tmp_path, transients, seconds=None, times=("extract", "tests", "signoff")):
    """A report folder holding the given counts and a time file of each timed command named."""
    folder = tmp_path / "report"
    folder.mkdir(parents=True)
    if transients is not None:
        (folder / "transients.json").write_text(json.dumps(transients, indent=1))
    if seconds is not None:
        (folder / "core_seconds.json").write_text(json.dumps(seconds, indent=1))
    for name in times:
        (folder / f"{name}.time").write_text("Command exited with non-zero status 1\n12.50 1.50\n")
    return folder


def run_budget(folder, capsys):
    status = budget.main([str(folder), "--study", str(STUDY)])
    return status, capsys.readouterr().out


# limit

def test_limit_read_from_study():
    assert budget.read_limit(STUDY) == 24000
    print("limit of 24,000 transients read from study.toml")


def test_missing_limit_fails(tmp_path, capsys):
    study = tmp_path / "study.toml"
    study.write_text('kit = "sky130A"\n')
    folder = report_folder(tmp_path, {"kit_mc samples": 10})
    status = budget.main([str(folder), "--study", str(study)])
    assert status == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("ci: no transient budget in ")
    print("study.toml without [budget] fails")


@pytest.mark.parametrize("total, expected", [(23999, 0), (24000, 0), (24001, 1)])
def test_total_against_limit(tmp_path, capsys, total, expected):
    folder = report_folder(tmp_path, {"nominal tables": 1000, "kit_mc samples": total - 1000},
                           {"nominal tables": 80.0, "kit_mc samples": 2900.0})
    status, output = run_budget(folder, capsys)
    assert status == expected
    last = output.splitlines()[-1]
    assert last.startswith("ci: ")
    if expected:
        assert f"{total:,} transients, more than the budget of 24,000" in last
    print(f"{total:,} transients: exit {status}, {last}")


def test_core_seconds_never_fail(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, {"kit_mc samples": 1e6})
    status, output = run_budget(folder, capsys)
    assert status == 0
    print("a million core-seconds pass")


# unreadable counts

def test_missing_transients_fails(tmp_path, capsys):
    folder = report_folder(tmp_path, None, {"kit_mc samples": 2900.0})
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert "kit_mc samples" in output
    assert output.splitlines()[-1].startswith("ci: ") and "transients.json is missing" in output
    print(output.splitlines()[-1])


def test_garbled_transients_fails(tmp_path, capsys):
    folder = report_folder(tmp_path, {"nominal tables": 1000, "kit_mc samples": 20000})
    text = (folder / "transients.json").read_text()
    (folder / "transients.json").write_text(text[:len(text) // 2])
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert output.splitlines()[-1].startswith("ci: ") and "unreadable" in output
    print(output.splitlines()[-1])


@pytest.mark.parametrize("counts", [[1000], {}, {"kit_mc samples": 10.5}, {"kit_mc samples": -1},
                                    {"kit_mc samples": "many"}])
def test_transients_not_whole_numbers_fail(tmp_path, capsys, counts):
    folder = report_folder(tmp_path, counts)
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert output.splitlines()[-1].startswith("ci: ")
    print(f"{counts!r}: {output.splitlines()[-1]}")


# table

def test_table_names_every_part(tmp_path, capsys):
    folder = report_folder(tmp_path, {"nominal tables": 1200, "kit_mc samples": 20100},
                           {"nominal tables": 80.0, "kit_mc samples": 2900.0, "liberty": 4.0})
    status, output = run_budget(folder, capsys)
    assert status == 0
    lines = {line.split("  ")[0].strip(): line for line in output.splitlines()}
    for part in ["nominal tables", "kit_mc samples", "liberty"] + TIMED:
        assert part in lines, part
    for part in TIMED:
        assert "not counted" in lines[part] and lines[part].rstrip().endswith("14")
    assert "not counted" in lines["liberty"]
    assert "21,300" in lines["total"] and lines["total"].rstrip().endswith(f"{80 + 2900 + 4 + 3 * 14}")
    print("\n".join(output.splitlines()[:-1]))


def test_missing_time_file_shows_not_run(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, times=("extract", "tests"))
    status, output = run_budget(folder, capsys)
    assert status == 0
    line = next(line for line in output.splitlines() if line.startswith("signoff run"))
    assert "not counted" in line and line.rstrip().endswith("not run")
    print(line)


def test_order_of_parts_gives_same_total(tmp_path, capsys):
    forward = report_folder(tmp_path / "forward", {"nominal tables": 4000, "kit_mc samples": 20001})
    backward = report_folder(tmp_path / "backward", {"kit_mc samples": 20001, "nominal tables": 4000})
    assert list(json.loads((backward / "transients.json").read_text())) == ["kit_mc samples", "nominal tables"]
    totals = []
    for folder in (forward, backward):
        table = budget.rows(folder, budget.read_transients(folder))
        totals.append(budget.total_transients(table))
        assert run_budget(folder, capsys)[0] == 1
    assert totals == [24001, 24001]
    print(f"both orders total {totals[0]:,} and fail")


def test_part_without_core_seconds_is_not_recorded(tmp_path):
    report = tmp_path / "report"
    report.mkdir()
    (report / "transients.json").write_text(json.dumps({"timed path": 1, "nominal tables": 10}))
    (report / "core_seconds.json").write_text(json.dumps({"nominal tables": 5.0}))
    lines = budget.render(budget.rows(report, budget.read_transients(report)))
    line = next(line for line in lines if line.startswith("timed path"))
    assert line.rstrip().endswith("not recorded")
    print(line)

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
STEPS = {"devices": {"wall": 40.0, "core": 300.0}, "models": {"wall": 5.0, "core": 5.0},
         "characterise": {"wall": 1200.0, "core": 9000.0}, "liberty": {"wall": 9.0, "core": 9.0},
         "check": {"wall": 300.0, "core": 1500.0}, "report": {"wall": 30.0, "core": 60.0}}


def report_folder(tmp_path, transients, seconds=None, times=("setup", "extract", "tests", "signoff"), steps=STEPS):
    """A report folder holding the given counts, the study steps' seconds and a time file of each timed command
    named."""
    folder = tmp_path / "report"
    folder.mkdir(parents=True)
    if transients is not None:
        (folder / "transients.json").write_text(json.dumps(transients, indent=1))
    if seconds is not None:
        (folder / "core_seconds.json").write_text(json.dumps(seconds, indent=1))
    if steps is not None:
        (folder / "step_seconds.json").write_text(json.dumps(steps, indent=1))
    for name in times:
        (folder / f"{name}.time").write_text("Command exited with non-zero status 1\n12.50 1.50 20.00\n")
    return folder


def first_table(output):
    """Lines of the parts table, which ends at the first blank line."""
    return output.split("\n\n")[0].splitlines()


def second_table(output):
    """Lines of the phase table, between the first blank line and the verdict."""
    return [line for line in output.split("\n\n")[1].splitlines() if not line.startswith("ci: ")]


def run_budget(folder, capsys):
    status = budget.main([str(folder), "--study", str(STUDY)])
    return status, capsys.readouterr().out


# limit

def test_limit_read_from_study():
    assert budget.read_limit(STUDY) == 56500
    print("limit of 56,500 transients read from study.toml")


def test_missing_limit_fails(tmp_path, capsys):
    study = tmp_path / "study.toml"
    study.write_text('kit = "sky130A"\n')
    folder = report_folder(tmp_path, {"kit_mc samples": 10})
    status = budget.main([str(folder), "--study", str(study)])
    assert status == 1
    assert capsys.readouterr().out.splitlines()[-1].startswith("ci: no transient budget in ")
    print("study.toml without [budget] fails")


@pytest.mark.parametrize("total, expected", [(56499, 0), (56500, 0), (56501, 1)])
def test_total_against_limit(tmp_path, capsys, total, expected):
    folder = report_folder(tmp_path, {"nominal tables": 1000, "kit_mc samples": total - 1000},
                           {"nominal tables": 80.0, "kit_mc samples": 2900.0})
    status, output = run_budget(folder, capsys)
    assert status == expected
    last = output.splitlines()[-1]
    assert last.startswith("ci: ")
    if expected:
        assert f"{total:,} transients, more than the budget of 56,500" in last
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
    lines = {line.split("  ")[0].strip(): line for line in first_table(output)}
    for part in ["nominal tables", "kit_mc samples", "liberty"] + TIMED:
        assert part in lines, part
    for part in TIMED:
        assert "not counted" in lines[part] and lines[part].rstrip().endswith("14")
    assert "not counted" in lines["liberty"]
    assert "21,300" in lines["total"] and lines["total"].rstrip().endswith(f"{80 + 2900 + 4 + 3 * 14}")
    print("\n".join(first_table(output)))


def test_missing_time_file_shows_not_run(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, times=("setup", "extract", "tests"))
    status, output = run_budget(folder, capsys)
    assert status == 0
    line = next(line for line in first_table(output) if line.startswith("signoff run"))
    assert "not counted" in line and line.rstrip().endswith("not run")
    print(line)


def test_order_of_parts_gives_same_total(tmp_path, capsys):
    forward = report_folder(tmp_path / "forward", {"nominal tables": 4000, "kit_mc samples": 52501})
    backward = report_folder(tmp_path / "backward", {"kit_mc samples": 52501, "nominal tables": 4000})
    assert list(json.loads((backward / "transients.json").read_text())) == ["kit_mc samples", "nominal tables"]
    totals = []
    for folder in (forward, backward):
        table = budget.rows(folder, budget.read_transients(folder))
        totals.append(budget.total_transients(table))
        assert run_budget(folder, capsys)[0] == 1
    assert totals == [56501, 56501]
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


# wall seconds of the phases

def phase_lines(output):
    return {line.split("  ")[0].strip(): line.split() for line in second_table(output)}


def test_phase_table_shows_wall_and_core_seconds(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100})
    status, output = run_budget(folder, capsys)
    assert status == 0
    lines = phase_lines(output)
    phases = ["set-up", "extract", "devices", "models", "characterise", "liberty", "check", "report", "tests",
              "signoff"]
    assert [line.split("  ")[0].strip() for line in second_table(output)] == ["phase"] + phases + ["total"]

    # time files: 12.50 + 1.50 core-seconds in 20 s of wall
    for phase in ("set-up", "extract", "tests", "signoff"):
        assert lines[phase][1:] == ["20", "14", "0.7"], lines[phase]

    # steps as recorded, cores = core / wall
    assert lines["characterise"][1:] == ["1200", "9000", "7.5"]
    assert lines["report"][1:] == ["30", "60", "2.0"]
    wall = 4 * 20 + sum(entry["wall"] for entry in STEPS.values())
    core = 4 * 14 + sum(entry["core"] for entry in STEPS.values())
    assert lines["total"][1:] == [f"{wall:.0f}", f"{core:.0f}", f"{core / wall:.1f}"]
    print("\n".join(second_table(output)))


def test_phase_not_run_is_named(tmp_path, capsys):
    steps = {name: entry for name, entry in STEPS.items() if name != "report"}
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, times=("setup", "extract"), steps=steps)
    status, output = run_budget(folder, capsys)
    assert status == 0
    lines = phase_lines(output)
    for phase in ("report", "tests", "signoff"):
        assert lines[phase][1:] == ["not", "run", "not", "run"], lines[phase]
    wall = 2 * 20 + sum(entry["wall"] for entry in steps.values())
    assert lines["total"][1] == f"{wall:.0f}"
    print("report, tests and signoff: not run")


def test_missing_step_seconds_fails(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, steps=None)
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert output.splitlines()[-1].startswith("ci: ") and "step_seconds.json is missing" in output
    assert phase_lines(output)["characterise"][1:] == ["not", "run", "not", "run"]
    assert phase_lines(output)["extract"][1:] == ["20", "14", "0.7"]
    print(output.splitlines()[-1])


def test_garbled_step_seconds_fails(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100})
    text = (folder / "step_seconds.json").read_text()
    (folder / "step_seconds.json").write_text(text[:len(text) // 2])
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert output.splitlines()[-1].startswith("ci: ") and "step_seconds.json is unreadable" in output
    print(output.splitlines()[-1])


@pytest.mark.parametrize("steps", [[1], {}, {"report": 30.0}, {"report": {"wall": 30.0}},
                                   {"report": {"wall": 30.0, "core": 60.0, "cores": 2}},
                                   {"report": {"wall": "long", "core": 60.0}},
                                   {"report": {"wall": 30.0, "core": -0.001}},
                                   {"report": {"wall": -0.001, "core": 60.0}},
                                   {"report": {"wall": True, "core": 60.0}}])
def test_step_seconds_not_seconds_fail(tmp_path, capsys, steps):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, steps=steps)
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert output.splitlines()[-1].startswith("ci: ") and "step_seconds.json" in output.splitlines()[-1]
    print(f"{steps!r}: {output.splitlines()[-1]}")


def test_zero_seconds_are_read(tmp_path):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, steps={"models": {"wall": 0.0, "core": 0}})
    assert budget.read_steps(folder) == {"models": (0.0, 0.0)}
    (folder / "setup.time").write_text("0.00 0.00 0.00\n")
    assert budget.read_times(folder / "setup.time") == (0.0, 0.0)
    line = next(line for line in budget.render_phases(budget.phase_rows(folder, budget.read_steps(folder)))
                if line.startswith("models"))
    assert line.split()[1:] == ["0", "0"]
    print(line)


@pytest.mark.parametrize("text", ["12.50 1.50\n", "12.50 1.50 20.00 4\n", "12.50 1.50 soon\n",
                                  "12.50 -1.50 20.00\n", "12.50 1.50 nan\n", "", "Command terminated by signal 9\n"])
def test_garbled_time_file_fails(tmp_path, capsys, text):
    folder = report_folder(tmp_path, {"kit_mc samples": 100})
    (folder / "tests.time").write_text(text)
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert "tests.time" in output.splitlines()[-1]
    assert phase_lines(output)["tests"][1:] == ["unreadable", "unreadable"]
    assert next(line for line in first_table(output) if line.startswith("pytest")).rstrip().endswith("unreadable")
    print(f"{text!r}: {output.splitlines()[-1]}")


def test_recorded_steps_are_read_back(tmp_path):
    from types import SimpleNamespace

    from anvil_spread import cli

    # a rerun of a step replaces its entry and keeps the others
    study = SimpleNamespace(area=lambda name: tmp_path / name)
    cli.record_step(study, "characterise", 1200.25, 9000.5)
    cli.record_step(study, "report", 31.0, 58.0)
    cli.record_step(study, "report", 30.0, 60.0)
    assert budget.read_steps(tmp_path / "report") == {"characterise": (9000.5, 1200.25), "report": (60.0, 30.0)}
    print("step_seconds.json written by anvil-spread and read by the budget")


# unreadable core-seconds

@pytest.mark.parametrize("text", ['{"kit_mc samples": 29', "[2900.0]", '{"kit_mc samples": "long"}',
                                  '{"kit_mc samples": -0.001}'])
def test_garbled_core_seconds_fail(tmp_path, capsys, text):
    folder = report_folder(tmp_path, {"kit_mc samples": 100})
    (folder / "core_seconds.json").write_text(text)
    status, output = run_budget(folder, capsys)
    assert status == 1
    assert "core_seconds.json" in output.splitlines()[-1]
    line = next(line for line in first_table(output) if line.startswith("kit_mc samples"))
    assert line.rstrip().endswith("not recorded")
    print(f"{text!r}: {output.splitlines()[-1]}")


def test_zero_core_seconds_pass(tmp_path, capsys):
    folder = report_folder(tmp_path, {"kit_mc samples": 100}, {"kit_mc samples": 0})
    status, output = run_budget(folder, capsys)
    assert status == 0
    print(next(line for line in first_table(output) if line.startswith("kit_mc samples")))


def test_garbled_time_file_raises_without_a_list_of_problems(tmp_path):
    folder = report_folder(tmp_path, {"kit_mc samples": 100})
    (folder / "signoff.time").write_text("12.50 1.50\n")
    with pytest.raises(budget.BudgetError, match="signoff.time"):
        budget.rows(folder, budget.read_transients(folder))
    with pytest.raises(budget.BudgetError, match="signoff.time"):
        budget.phase_rows(folder, budget.read_steps(folder))
    print("rows and phase_rows raise on a garbled time file")

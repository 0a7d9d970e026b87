"""Method accuracy check and report tests"""

import json
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from anvil_spread import accuracy_report, config
from anvil_spread.arcs import Point
from anvil_spread.checks import method_accuracy
from anvil_spread.errors import StudyError

ROOT = Path(__file__).resolve().parents[1]
KEY = "dfrtp_1:Q:CLK:rising_edge"
TABLES = ("cell_rise", "cell_fall")
SAMPLES = 60


@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci", cells=["dfrtp_1"])


def make_results(study, scales):
    """Kit samples at four points, and each method's samples scaled about the kit's median by its factor."""
    generator = np.random.Generator(np.random.PCG64(11))
    points = [Point(f"g{i}_{i}", 0.1 * (i + 1), 0.01 * (i + 1)) for i in range(4)]
    kit = {}
    for table in TABLES:
        nominal = np.array([0.3, 0.35, 0.4, 0.5])
        draws = nominal + np.array([0.01, 0.015, 0.02, 0.03]) * generator.standard_normal((SAMPLES, 4))
        kit[table] = np.vstack([nominal, draws])
    samples = {"kit_mc": {KEY: kit}}
    for method, scale in scales.items():
        samples[method] = {KEY: {table: np.vstack([values[0], np.median(values[1:], axis=0)
                                                   + scale * (values[1:] - np.median(values[1:], axis=0))])
                                 for table, values in kit.items()}}
    cell = study.cells["dfrtp_1"]
    return SimpleNamespace(plan=SimpleNamespace(cell=cell, corner=study.corners["tt"]), samples=samples,
                           points={KEY: points}, method_points={method: {KEY: points} for method in scales})


ALL = {"gauss_vt": 1.0, "corr_gauss": 1.02, "gld": 2.0, "sensitivity": 1.1}


def test_every_method_gets_three_verdicts(study):
    verdict = method_accuracy.check(study, [make_results(study, ALL)])
    assert verdict["status"] == "reported"
    by_method = {}
    for item in verdict["items"]:
        by_method.setdefault(item["method_name"], set()).add(item["verdict"])
    assert by_method["gauss_vt"] == {"met"}
    assert by_method["gld"] == {"missed"}
    assert "met" not in by_method["sensitivity"] and "missed" not in by_method["sensitivity"]
    assert any(line.startswith("    missed gld") for line in verdict["lines"])
    assert any(line.startswith("    undecided sensitivity") for line in verdict["lines"])
    print(verdict["summary"])


def test_missing_method_result_fails_the_check(study):
    scales = dict(ALL)
    del scales["gld"]
    with pytest.raises(StudyError, match="no gld result on dfrtp_1:Q:CLK:rising_edge"):
        method_accuracy.check(study, [make_results(study, scales)])
    print("a run without the gld samples is refused")


def report_study(study, tmp_path):
    return SimpleNamespace(profile=study.profile, generated=study.generated, method_accuracy=study.method_accuracy,
                           area=lambda name: tmp_path / name)


def test_report_refuses_a_missing_check_and_a_missing_method(study, tmp_path):
    results = make_results(study, ALL)
    shown = report_study(study, tmp_path)
    with pytest.raises(StudyError, match="method_accuracy.tt.json is missing"):
        accuracy_report.lines(shown, [results], tmp_path)

    # a verdict whose families lack one method
    verdict = method_accuracy.check(study, [results])
    verdict["families"] = [family for family in verdict["families"] if family["method"] != "sensitivity"]
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "method_accuracy.tt.json").write_text(json.dumps(verdict))
    with pytest.raises(StudyError, match="lacks sensitivity on dfrtp_1:Q:CLK:rising_edge"):
        accuracy_report.lines(shown, [results], tmp_path)

    # a garbled file
    (tmp_path / "checks" / "method_accuracy.tt.json").write_text("{")
    with pytest.raises(StudyError, match="not readable JSON"):
        accuracy_report.lines(shown, [results], tmp_path)
    print("the report refuses a missing, garbled or incomplete method accuracy")


def test_report_draws_every_figure(study, tmp_path):
    results = make_results(study, ALL)
    shown = report_study(study, tmp_path)
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "method_accuracy.tt.json").write_text(
        json.dumps(method_accuracy.check(study, [results])))
    lines = accuracy_report.lines(shown, [results], tmp_path)
    for name in ("errors.tt.png", f"qq.{KEY.replace(':', '_')}.tt.png",
                 f"median_error.{KEY.replace(':', '_')}.tt.png"):
        assert (tmp_path / name).is_file(), name
        assert any(name in line for line in lines), name
    assert "### Missed points" in lines and "### Undecided points" in lines
    assert any(line.startswith("| gld | dfrtp_1:Q:CLK:rising_edge | cell_rise/g0_0 | early |") for line in lines)
    print(f"report section of {len(lines)} lines with its three figures")


@pytest.mark.parametrize("reverse", [False, True], ids=["in_order", "reversed"])
@pytest.mark.parametrize("first, second", [(0.004, -0.007), (0.007, -0.004), (-0.003, 0.006)])
def test_report_worst_missed_error_in_both_orders(study, tmp_path, monkeypatch, reverse, first, second):
    # leave out the Q-Q and interval sections, which do not take part in the pick
    monkeypatch.setattr(accuracy_report, "_qq_lines", lambda *arguments: [])
    monkeypatch.setattr(accuracy_report, "_interval_lines", lambda *arguments: [])
    results = make_results(study, ALL)
    shown = report_study(study, tmp_path)
    verdict = method_accuracy.check(study, [results])

    # leave two missed gld points with made-up errors, every other gld point met
    chosen = [item for item in verdict["items"] if item["method_name"] == "gld"]
    for item in chosen:
        item["verdict"] = "met"
    marked = {(chosen[1]["point"], chosen[1]["kind"]): first, (chosen[6]["point"], chosen[6]["kind"]): second}
    for item in chosen:
        if (item["point"], item["kind"]) in marked:
            item.update(verdict="missed", error=marked[(item["point"], item["kind"])])
    if reverse:
        verdict["items"].reverse()
    (tmp_path / "checks").mkdir()
    (tmp_path / "checks" / "method_accuracy.tt.json").write_text(json.dumps(verdict))
    lines = accuracy_report.lines(shown, [results], tmp_path)

    (point, kind), error = max(marked.items(), key=lambda entry: abs(entry[1]))
    start = lines.index(next(line for line in lines if line.startswith("| Method | Arc | Samples |")))
    table = lines[start:lines.index("", start)]
    [row] = [line for line in table if line.startswith(f"| gld | {KEY} | ")]
    assert row.endswith(f"| 2 | 0 | {error * 1000:+.2f} ps ({point} {kind}) |"), row
    print(row)

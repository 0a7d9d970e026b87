"""Bounds read from study.toml"""

import dataclasses
import math
import re
import shutil
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from anvil_spread import characterise, config, netlist
from anvil_spread.arcs import Point, shift, threshold
from anvil_spread.checks import method_accuracy, playback
from anvil_spread.errors import RunError, StudyError

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
KEYS = ("method_accuracy.share", "method_accuracy.floor", "method_accuracy.resamples", "method_accuracy.level",
        "playback.readback")
KEY = "dfrtp_1:Q:CLK:rising_edge"
TABLES = ("cell_rise", "cell_fall")
SAMPLES = 60


def study_text(**values):
    """study.toml with each TABLE__KEY set to its text, or left out where the text is None."""
    text = (ROOT / "study.toml").read_text()
    for name, value in values.items():
        table, key = name.split("__")
        start = text.index(f"\n[{table}]\n")
        pattern = re.compile(rf"^{key} = .*\n", re.MULTILINE)
        found = pattern.search(text, start)
        assert found and text.find("\n[", start + 1) > found.start(), name
        line = "" if value is None else f"{key} = {value}\n"
        text = text[:found.start()] + line + text[found.end():]
    return text


def project(tmp_path, text):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    (tmp_path / "study.toml").write_text(text)
    return tmp_path


def load(tmp_path, **values):
    return config.load(project(tmp_path, study_text(**values)), "ci", cells=["dfrtp_1"])


def value_of(study, name):
    table, key = name.split(".")
    return study.method_accuracy[key] if table == "method_accuracy" else study.playback[key]


# every key read

def test_each_bound_is_read_from_study_toml():
    with open(ROOT / "study.toml", "rb") as handle:
        record = tomllib.load(handle)
    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    for name in KEYS:
        table, key = name.split(".")
        assert value_of(study, name) == record[table][key], name
        print(f"{name} = {value_of(study, name)!r}")
    assert type(study.method_accuracy["resamples"]) is int


@pytest.mark.parametrize("name, text, expected", [
    ("method_accuracy.share", "0.25", 0.25),
    ("method_accuracy.floor", "0.004", 0.004),
    ("method_accuracy.resamples", "500", 500),
    ("method_accuracy.level", "0.9", 0.9),
    ("playback.readback", "3e-9", 3e-9),
])
def test_a_changed_value_is_the_one_loaded(tmp_path, name, text, expected):
    study = load(tmp_path, **{name.replace(".", "__"): text})
    assert value_of(study, name) == expected
    print(f"{name} = {text} in the copy: loaded {value_of(study, name)!r}")


# missing and garbled

@pytest.mark.parametrize("name", KEYS)
def test_a_missing_key_fails_naming_it(tmp_path, name):
    with pytest.raises(StudyError, match=re.escape(f"{name} is missing")):
        load(tmp_path, **{name.replace(".", "__"): None})
    print(f"{name} left out: refused")


def test_a_missing_table_fails_naming_it(tmp_path):
    text = (ROOT / "study.toml").read_text()
    start = text.index("[method_accuracy]\n")
    end = text.index("\n[", start)
    root = project(tmp_path, text[:start] + text[end + 1:])
    with pytest.raises(StudyError, match=re.escape("lacks the table [method_accuracy]")):
        config.load(root, "ci", cells=["dfrtp_1"])
    print("[method_accuracy] left out: refused")


def test_an_unknown_key_fails_naming_it(tmp_path):
    text = study_text().replace("[method_accuracy]\n", "[method_accuracy]\nshares = 0.2\n")
    with pytest.raises(StudyError, match=re.escape("[method_accuracy] has unknown key shares")):
        config.load(project(tmp_path, text), "ci", cells=["dfrtp_1"])
    print("method_accuracy.shares: refused")


@pytest.mark.parametrize("name", KEYS)
@pytest.mark.parametrize("text", ["true", '"0.1"', "nan", "inf", "-inf", "[0.1]"],
                         ids=["bool", "string", "nan", "inf", "minus_inf", "list"])
def test_a_garbled_value_fails_naming_its_key(tmp_path, name, text):
    with pytest.raises(StudyError, match=re.escape(name) + " = .* is not a finite number"):
        load(tmp_path, **{name.replace(".", "__"): text})
    print(f"{name} = {text}: refused")


@pytest.mark.parametrize("text", ["2000.0", "2000.5", "1e3"])
def test_a_resample_count_that_is_not_whole_fails(tmp_path, text):
    with pytest.raises(StudyError, match="method_accuracy.resamples = .* is not a whole count"):
        load(tmp_path, method_accuracy__resamples=text)
    print(f"resamples = {text}: refused")


@pytest.mark.parametrize("name, text", [
    ("method_accuracy.share", "-0.1"), ("method_accuracy.floor", "-0.001"), ("method_accuracy.level", "-0.95"),
    ("method_accuracy.resamples", "-2000"), ("playback.readback", "-1e-9"),
])
def test_a_negative_value_fails(tmp_path, name, text):
    with pytest.raises(StudyError, match=re.escape(name)):
        load(tmp_path, **{name.replace(".", "__"): text})
    print(f"{name} = {text}: refused")


# each limit, just past and just inside

TAIL = "method_accuracy.resamples = .* leaves no resample in a tail"


@pytest.mark.parametrize("values, refusal", [
    ({"method_accuracy__share": "-0.001"}, "method_accuracy.share = -0.001 must be a share"),
    ({"method_accuracy__share": "0.0"}, None),
    ({"method_accuracy__share": "1.0"}, "method_accuracy.share = 1.0 must be a share"),
    ({"method_accuracy__share": "0.999"}, None),
    ({"method_accuracy__floor": "-1e-6"}, "method_accuracy.floor = -1e-06 must be at least 0"),
    ({"method_accuracy__floor": "0.0"}, None),
    ({"method_accuracy__level": "0.0"}, "method_accuracy.level = 0.0 must lie between 0 and 1"),
    ({"method_accuracy__level": "0.001"}, None),
    ({"method_accuracy__level": "1.0"}, "method_accuracy.level = 1.0 must lie between 0 and 1"),
    # level 0.999 of 2000 resamples leaves exactly one in each tail, 0.9995 half of one
    ({"method_accuracy__level": "0.999"}, None),
    ({"method_accuracy__level": "0.9995"}, TAIL),
    ({"method_accuracy__resamples": "39"}, TAIL),
    ({"method_accuracy__resamples": "40"}, None),
    ({"method_accuracy__resamples": "19", "method_accuracy__level": "0.9"}, TAIL),
    ({"method_accuracy__resamples": "20", "method_accuracy__level": "0.9"}, None),
    ({"method_accuracy__resamples": "2", "method_accuracy__level": "0.001"}, TAIL),
    ({"method_accuracy__resamples": "3", "method_accuracy__level": "0.001"}, None),
    ({"playback__readback": "0.0"}, "playback.readback = 0.0 must be above 0"),
    ({"playback__readback": "1e-15"}, None),
], ids=lambda entry: ",".join(f"{key.split('__')[1]}={value}" for key, value in entry.items())
    if isinstance(entry, dict) else "passes" if entry is None else "fails")
def test_each_limit(tmp_path, values, refusal):
    shown = ", ".join(f"{key.replace('__', '.')} = {value}" for key, value in values.items())
    if refusal is None:
        study = load(tmp_path, **values)
        for key, value in values.items():
            assert value_of(study, key.replace("__", ".")) == float(value)
        print(f"{shown}: loaded")
        return
    with pytest.raises(StudyError, match=refusal):
        load(tmp_path, **values)
    print(f"{shown}: refused")


# a changed value reaches the computation

def make_results(study):
    """Kit samples at four points, each generated method's samples stretched about the kit's median."""
    generator = np.random.Generator(np.random.PCG64(29))
    points = [Point(f"g{i}_{i}", 0.1 * (i + 1), 0.01 * (i + 1)) for i in range(4)]
    kit = {}
    for table in TABLES:
        nominal = np.array([0.3, 0.35, 0.4, 0.5])
        draws = nominal + np.array([0.02, 0.025, 0.03, 0.04]) * generator.standard_normal((SAMPLES, 4))
        kit[table] = np.vstack([nominal, draws])
    scales = {"gauss_vt": 1.02, "corr_gauss": 1.05, "gld": 1.5, "sensitivity": 0.9}
    samples = {"kit_mc": {KEY: kit}}
    for method, scale in scales.items():
        samples[method] = {KEY: {table: np.vstack([values[0], np.median(values[1:], axis=0)
                                                   + scale * (values[1:] - np.median(values[1:], axis=0))])
                                 for table, values in kit.items()}}
    return SimpleNamespace(plan=SimpleNamespace(cell=study.cells["dfrtp_1"], corner=study.corners["tt"]),
                           samples=samples, points={KEY: points},
                           method_points={method: {KEY: points} for method in scales})


def first_item(verdict, method="gld"):
    return next(item for item in verdict["items"] if item["method_name"] == method and item["kind"] == "plain")


def test_the_share_reaches_the_bound_of_a_point(tmp_path):
    base = config.load(ROOT, "ci", cells=["dfrtp_1"])
    wider = load(tmp_path, method_accuracy__share="0.3")
    before = first_item(method_accuracy.check(base, [make_results(base)]))
    after = first_item(method_accuracy.check(wider, [make_results(wider)]))
    print(f"{before['name']}: kit sigma {before['kit'] * 1000:.2f} ps, bound {before['bound'] * 1000:.3f} ps at "
          f"share 0.1, {after['bound'] * 1000:.3f} ps at share 0.3")
    assert before["kit"] == after["kit"] and 0.1 * before["kit"] > 0.001
    assert before["bound"] == pytest.approx(0.1 * before["kit"])
    assert after["bound"] == pytest.approx(0.3 * after["kit"])


def test_the_floor_reaches_the_bound_of_a_point(tmp_path):
    study = load(tmp_path, method_accuracy__floor="0.05")
    item = first_item(method_accuracy.check(study, [make_results(study)]))
    print(f"{item['name']}: bound {item['bound'] * 1000:.1f} ps with a floor of 50 ps")
    assert item["bound"] == 0.05 and 0.1 * item["kit"] < 0.05


def multipliers(study):
    verdict = method_accuracy.check(study, [make_results(study)])
    return [family["multiplier"] for family in verdict["families"]], verdict["summary"]


def test_the_level_reaches_the_band(tmp_path):
    wide, summary = multipliers(config.load(ROOT, "ci", cells=["dfrtp_1"]))
    narrow, narrow_summary = multipliers(load(tmp_path, method_accuracy__level="0.8"))
    print(f"band multipliers at level 0.95 {wide}, at 0.8 {narrow}")
    assert all(high > low > 0.0 for high, low in zip(wide, narrow))
    assert "95% simultaneous bootstrap band a method and arc (2000 resamples), bound 10% of the kit's sigma or " \
           "1 ps" in summary
    assert "80% simultaneous bootstrap band a method and arc (2000 resamples)" in narrow_summary


def test_the_resample_count_reaches_the_band(tmp_path):
    full, _ = multipliers(config.load(ROOT, "ci", cells=["dfrtp_1"]))
    fewer, summary = multipliers(load(tmp_path, method_accuracy__resamples="400"))
    print(f"band multipliers from 2000 resamples {full}, from 400 {fewer}")
    assert all(first != second for first, second in zip(full, fewer))
    assert "95% simultaneous bootstrap band a method and arc (400 resamples)" in summary


# the read-back tolerance

def drawn_shifts():
    parsed = netlist.read(FIXTURE)
    count = len(threshold.instances(parsed))
    names = [instance.name for instance in threshold.instances(parsed)]
    return names, np.column_stack([np.linspace(-0.05, 0.05, count), np.zeros(count)])


@pytest.mark.parametrize("text, offset, passes", [
    ("1e-9", 0.9e-9, True), ("1e-9", 1.1e-9, False), ("5e-9", 4.9e-9, True), ("5e-9", 5.1e-9, False),
])
def test_the_readback_tolerance_reaches_the_shift_check(tmp_path, text, offset, passes):
    tolerance = load(tmp_path, playback__readback=text).playback["readback"]
    names, drawn = drawn_shifts()
    for row, column in ((0, 0), (len(names) - 1, 1)):
        held = drawn.copy()
        held[row, column] += offset
        if passes:
            shift.check(names, held, drawn, "dfrtp_1/tt/gauss_vt/001", tolerance)
        else:
            with pytest.raises(RunError, match=f"{names[row]} holds a"):
                shift.check(names, held, drawn, "dfrtp_1/tt/gauss_vt/001", tolerance)
    print(f"readback = {text}: a shift {offset:g} off {'passes' if passes else 'is refused'}")


@pytest.mark.parametrize("tolerance", [math.nan, math.inf, 0.0, -1e-9, None, True, "1e-9"])
def test_the_shift_check_refuses_a_garbled_tolerance(tolerance):
    names, drawn = drawn_shifts()
    with pytest.raises(StudyError, match="read-back tolerance"):
        shift.check(names, drawn.copy(), drawn, "dfrtp_1/tt/gauss_vt/001", tolerance)
    print(f"tolerance {tolerance!r}: refused")


@pytest.mark.parametrize("tolerance, message", [(0.0, "above zero"), (-1e-9, "above zero"),
                                                (math.nan, "not finite"), (True, "not a number")])
def test_a_held_value_refuses_a_garbled_tolerance(tolerance, message):
    with pytest.raises(StudyError, match=message):
        playback.compare_held(np.zeros(10), 0.0, tolerance, "corr_gauss/nfet_01v8/0.42x0.15/mulu0")
    print(f"held-value tolerance {tolerance!r}: refused")


# constraint slews and the points between grid points, from the profile

def profile_key(name, text):
    return {f"profile.ci__{name}": text}


@pytest.mark.parametrize("slews_1, slews_2, between, expected", [
    ("[]", "[]", '"diagonals"', ((), (), "diagonals")),
    ("[0.2, 0.35]", "[0.1]", '"cells"', ((0.2, 0.35), (0.1,), "cells")),
], ids=["none", "slews_cells"])
def test_constraint_grid_is_loaded(tmp_path, slews_1, slews_2, between, expected):
    study = load(tmp_path, **profile_key("constraint_slews_1", slews_1), **profile_key("constraint_slews_2", slews_2),
                 **profile_key("constraint_between", between))
    profile = study.profile
    assert (profile.constraint_slews_1, profile.constraint_slews_2, profile.constraint_between) == expected
    assert config.load(ROOT, "full", cells=["dfrtp_1"]).profile.constraint_between == "cells"
    print(f"constraint_slews_1 = {slews_1}, constraint_slews_2 = {slews_2}, constraint_between = {between}: loaded")


@pytest.mark.parametrize("name", ["constraint_slews_1", "constraint_slews_2"])
@pytest.mark.parametrize("slews, shown", [
    ("[-0.1]", "[-0.1]"), ("[0.0]", "[0.0]"), ("[0.2, -0.1]", "[0.2, -0.1]"), ("[nan]", "[nan]"),
    ("[inf]", "[inf]"), ("[0.3, 0.2]", "[0.3, 0.2]"), ("[0.2, 0.2]", "[0.2, 0.2]"),
], ids=["negative", "zero", "negative_second", "nan", "inf", "unsorted", "repeated"])
def test_garbled_constraint_slews_fail(tmp_path, name, slews, shown):
    with pytest.raises(StudyError, match=re.escape(f"study.toml: profile ci {name} must be positive slews in ns, "
                                                   f"increasing and none repeated, not {shown}") + "$"):
        load(tmp_path, **profile_key(name, slews))
    print(f"{name} = {slews}: refused")


@pytest.mark.parametrize("name", ["constraint_slews_1", "constraint_slews_2"])
@pytest.mark.parametrize("slews, shown", [
    ("0.2", "0.2"), ('"0.2"', "'0.2'"), ('["0.2"]', "['0.2']"), ("[true]", "[True]"),
], ids=["number", "string", "string_in_list", "boolean_in_list"])
def test_constraint_slews_of_another_type_fail(tmp_path, name, slews, shown):
    with pytest.raises(StudyError, match=re.escape(f"study.toml: profile ci {name} must be a list of slews in ns, "
                                                   f"not {shown}") + "$"):
        load(tmp_path, **profile_key(name, slews))
    print(f"{name} = {slews}: refused")


@pytest.mark.parametrize("between", ['"rows"', '"Cells"', '""'])
def test_unknown_constraint_between_fails(tmp_path, between):
    with pytest.raises(StudyError, match=re.escape(f"study.toml: profile ci constraint_between must be one of "
                                                   f"diagonals, cells, not {between.replace(chr(34), chr(39))}")
                       + "$"):
        load(tmp_path, **profile_key("constraint_between", between))
    print(f"constraint_between = {between}: refused")


@pytest.mark.parametrize("name", ["constraint_slews_1", "constraint_slews_2", "constraint_between"])
def test_a_profile_without_a_constraint_grid_key_fails(tmp_path, name):
    with pytest.raises(StudyError, match=re.escape(f"study.toml: profile ci lacks '{name}'") + "$"):
        load(tmp_path, **profile_key(name, None))
    print(f"profile ci without {name}: refused")


AXIS = (0.01, 0.5, 1.5)


@pytest.mark.parametrize("slews, expected", [
    ((), AXIS),
    ((0.2,), (0.01, 0.2, 0.5, 1.5)),
    ((0.2, 1.0), (0.01, 0.2, 0.5, 1.0, 1.5)),
    ((0.7,), (0.01, 0.5, 0.7, 1.5)),
    ((0.5,), AXIS),
    ((0.2, 0.5 * (1 + 1e-12)), (0.01, 0.2, 0.5, 1.5)),
], ids=["none", "first_interval", "both_intervals", "last_interval", "grid_point", "grid_point_within_1e-9"])
def test_with_slews_adds_each_slew_in_order(slews, expected):
    assert characterise.with_slews(AXIS, slews) == expected
    print(f"{AXIS} with {slews}: {expected}")


@pytest.mark.parametrize("slew", [0.01, 1.5, 0.005, 2.0, 0.0], ids=["first", "last", "below", "above", "zero"])
def test_with_slews_refuses_a_slew_not_inside_the_grid(slew):
    with pytest.raises(StudyError, match=re.escape(f"constraint slew {slew} ns is not inside the grid "
                                                   f"[0.01, 0.5, 1.5]") + "$"):
        characterise.with_slews(AXIS, (0.2, slew))
    print(f"slew {slew} ns on {AXIS}: refused")


def test_plan_cell_adds_the_slews_to_searched_tables_only(tmp_path):
    from anvil_spread.kit import Kit

    study = config.load(ROOT, "ci", cells=["dfrtp_1"])
    study = dataclasses.replace(study, root=tmp_path, profile=dataclasses.replace(
        study.profile, constraint_slews_1=(0.2, 1.0), constraint_slews_2=(0.3,)))
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(FIXTURE, tmp_path / "build" / "extracted")
    cell = study.cells["dfrtp_1"]
    plan = characterise.plan_cell(study, Kit(study.kit), study.corners["tt"], cell)
    for arc in cell.arcs:
        grid = plan.grids[arc.key]
        index_1, index_2 = plan.axes[arc.key]
        if arc.kind in characterise.SEARCHES:
            assert index_1 == characterise.with_slews(grid.index_1, (0.2, 1.0)) and len(index_1) == 5
            assert index_2 == (characterise.with_slews(grid.index_2, (0.3,)) if grid.index_2 else grid.index_2)
            searched = sorted((point.x, point.y) for _, points, _ in plan.nominal[arc.key][:1] for point in points)
            assert searched == sorted((x, y) for x in index_1 for y in index_2 or (0.0,))
        else:
            assert not {0.2, 0.3, 1.0} & set(index_1 + index_2)
        print(f"{arc.key}: {len(index_1)} by {len(index_2)}")

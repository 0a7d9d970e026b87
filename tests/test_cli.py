"""Command line errors"""

import shutil
from types import SimpleNamespace
from pathlib import Path

import pytest

from anvil_spread import cli, config
from anvil_spread.errors import StudyError

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
OTHER_FIXTURES = [ROOT / "tests" / "fixtures" / f"sky130_fd_sc_hd__{short}.spice" for short in ("sdfxtp_2", "edfxtp_1", "dlxtn_1", "dlclkp_4", "sdlclkp_2")]


def project(tmp_path, kit="sky130A"):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    text = (ROOT / "study.toml").read_text().replace('kit = "sky130A"', f'kit = "{kit}"')
    (tmp_path / "study.toml").write_text(text)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    for fixture in [FIXTURE] + OTHER_FIXTURES:
        shutil.copy(fixture, tmp_path / "build" / "extracted")
    return tmp_path


def test_garbled_extraction_is_named(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    extraction = root / "build" / "extracted" / FIXTURE.name
    extraction.write_text(extraction.read_text().replace(" ad=0.0441", " ad=0.04x1", 1))
    monkeypatch.chdir(root)
    print("characterise on a garbled extraction")
    assert cli.main(["characterise", "--jobs", "1"]) == 1
    error = capsys.readouterr().err
    assert str(extraction) in error and "unreadable parameter" in error


def test_missing_extraction_is_named(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    (root / "build" / "extracted" / FIXTURE.name).unlink()
    monkeypatch.chdir(root)
    print("liberty without an extraction")
    assert cli.main(["liberty"]) == 1
    assert "extraction missing" in capsys.readouterr().err


def test_unknown_kit_is_named(tmp_path, monkeypatch, capsys):
    root = project(tmp_path, kit="nokit")
    monkeypatch.chdir(root)
    print("characterise with kit nokit")
    assert cli.main(["characterise", "--jobs", "1"]) == 1
    assert "kit nokit not found" in capsys.readouterr().err


def test_liberty_before_characterise_fails(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    print("liberty with an empty cache")
    assert cli.main(["liberty"]) == 1
    assert "not characterised yet" in capsys.readouterr().err


def test_unknown_profile_fails(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    assert cli.main(["report", "--profile", "nightly"]) == 1
    assert "no profile 'nightly'" in capsys.readouterr().err


# a run split by cell

def test_ci_results_stay_in_build_and_other_profiles_apart():
    ci = config.load(ROOT, "ci")
    full = config.load(ROOT, "full", cells=["dlxtn_1"])
    assert ci.area("lib") == ROOT / "build" / "lib"
    assert full.area("lib") == ROOT / "build" / "lib" / "full"
    assert full.area("report") != ci.area("report")
    print("a full run writes its libraries, checks and counts apart from CI's")


def test_narrow_keeps_named_cells_and_sigma_arcs():
    study = config.load(ROOT, "full", cells=["dlclkp_4", "dlxtn_1"], sigma_arcs=["dlxtn_1:Q:D:combinational"])
    assert list(study.cells) == ["dlxtn_1", "dlclkp_4"] == study.profile.cells
    assert study.profile.sigma_arcs == ("dlxtn_1:Q:D:combinational",)
    arcs = {arc.key: arc for arc in study.cells["dlxtn_1"].arcs}
    assert study.profile.carries_sigma(arcs["dlxtn_1:Q:D:combinational"])
    assert not study.profile.carries_sigma(arcs["dlxtn_1:Q:GATE_N:falling_edge"])
    print("narrowed to two cells and one sigma arc")


@pytest.mark.parametrize("cells, sigma_arcs, message", [
    (["nocell"], [], "has no cell nocell"),
    (["dlxtn_1"], ["dfrtp_1:Q:CLK:rising_edge"], "no cell of the run has sigma arc"),
], ids=["unknown_cell", "arc_of_a_cell_left_out"])
def test_narrow_refuses_what_the_run_lacks(cells, sigma_arcs, message):
    with pytest.raises(StudyError, match=message):
        config.load(ROOT, "full", cells=cells, sigma_arcs=sigma_arcs)
    print(f"{cells} {sigma_arcs}: refused")


def test_narrow_refuses_sigma_the_profile_does_not_carry():
    with pytest.raises(StudyError, match="carries no sigma on dfrtp_1:Q:RESET_B:clear"):
        config.load(ROOT, "ci", sigma_arcs=["dfrtp_1:Q:RESET_B:clear"])
    print("CI carries no sigma on the clear arc, so it cannot be kept")


# the statistical path's library

def fake_results(short, arcs):
    plan = SimpleNamespace(cell=SimpleNamespace(short=short), corner=SimpleNamespace(name="tt"))
    return SimpleNamespace(plan=plan, samples={"kit_mc": {arc: {} for arc in arcs}})


@pytest.mark.parametrize("results", [
    [],
    [fake_results("dlclkp_4", ["dlclkp_4:GCLK:CLK:combinational"])],
    [fake_results("dlxtn_1", ["dlxtn_1:Q:GATE_N:falling_edge"])],
], ids=["no_cell", "no_latch", "latch_without_d_to_q_sigma"])
def test_statistical_path_needs_latch_sigma(results):
    study = config.load(ROOT, "full", cells=["dlxtn_1", "dlclkp_4"])
    arguments = SimpleNamespace(narrowing="--profile full", jobs=1)
    with pytest.raises(StudyError, match="needs dlxtn_1:Q:D:combinational with kit_mc sigma"):
        cli.statistical_path_verdict(study, results, study.corners["tt"], arguments, None)
    print("the statistical path refuses a run without the latch's D to Q sigma")


def test_libraries_of_generated_methods_only_at_every_point():
    ci = config.load(ROOT, "ci")
    assert cli.library_methods(ci) == ["kit_mc"]
    full = config.load(ROOT, "full", cells=["dfrtp_1"])
    assert cli.library_methods(full) == ["kit_mc", "gauss_vt", "corr_gauss", "gld", "sensitivity"]
    print("the CI profile writes kit_mc alone; the full profile adds each generated method")


def test_methods_narrow_a_split_run_and_keep_kit_mc():
    full = config.load(ROOT, "full", cells=["dfrtp_1"], methods=["sensitivity", "gld"])
    assert full.profile.methods == ["kit_mc", "gld", "sensitivity"]
    assert full.generated == ["gld", "sensitivity"]
    assert full.drawn == ["gld"]
    assert cli.library_methods(full) == ["kit_mc", "gld", "sensitivity"]
    with pytest.raises(StudyError, match="has no method nokit_method"):
        config.load(ROOT, "full", methods=["nokit_method"])
    print("--methods keeps kit_mc and the named methods in profile order, and refuses an unknown one")


def test_unknown_method_and_short_device_study_refused(tmp_path):
    root = project(tmp_path)
    text = (root / "study.toml").read_text()
    (root / "study.toml").write_text(text.replace('methods = ["kit_mc", "gauss_vt", "corr_gauss", "gld", "sensitivity"]',
                                                  'methods = ["kit_mc", "nokit_method"]', 1))
    with pytest.raises(StudyError, match="unknown methods nokit_method"):
        config.load(root, "ci")
    (root / "study.toml").write_text(text.replace("device_samples = 200", "device_samples = 2", 1))
    with pytest.raises(StudyError, match="at least 3 device samples"):
        config.load(root, "ci")
    print("an unknown method and a device study of 2 samples are refused")


# check names

CI_CHECKS = ["held_out_sigma", "constraint_values", "constraint_between", "constraint_history", "timed_path", "mapping",
             "pending_gates", "model_playback", "method_accuracy"]
FULL_CHECKS = ["held_out_sigma", "constraint_values", "constraint_between", "constraint_history", "timed_path",
               "mapping", "pending_gates", "model_playback", "held_out_sigma_gauss_vt", "held_out_sigma_corr_gauss", "held_out_sigma_gld",
               "held_out_sigma_sensitivity", "method_accuracy", "statistical_path"]


def test_check_names_follow_the_profile():
    assert cli.check_names(config.load(ROOT, "ci")) == CI_CHECKS
    assert cli.check_names(config.load(ROOT, "full", cells=["dfrtp_1"])) == FULL_CHECKS
    narrowed = config.load(ROOT, "full", cells=["dfrtp_1"], methods=["gld"])
    assert cli.check_names(narrowed) == FULL_CHECKS[:8] + ["held_out_sigma_gld", "method_accuracy",
                                                           "statistical_path"]
    kit_alone = config.load(ROOT, "full", cells=["dfrtp_1"], methods=["kit_mc"])
    assert cli.check_names(kit_alone) == FULL_CHECKS[:8] + ["statistical_path"]
    print("CI checks no generated library and has no statistical path; the full profile checks each method's own "
          "library, and --methods narrows them")


def refuse_checks(monkeypatch):
    """Fail the test if any check starts, or any cell result is gathered."""
    def ran(*arguments, **options):
        pytest.fail("a check ran")

    for name in ("gathered", "path_verdict", "mapping_verdict", "playback_verdict", "statistical_path_verdict"):
        monkeypatch.setattr(cli, name, ran)


@pytest.mark.parametrize("argv, message", [
    (["--only", "heldout"], "--only 'heldout' is no check; "),
    (["--only", "held_out_sigma,heldout"], "--only 'heldout' is no check; "),
    (["--only", "held_out_sigma,"], "--only '' is no check; "),
    (["--only", "statistical_path"], "--only 'statistical_path' is not a check of this run; "),
    (["--only", "held_out_sigma_gld,heldout"],
     "--only 'held_out_sigma_gld' is not a check of this run; 'heldout' is no check; "),
], ids=["unknown", "unknown_beside_known", "empty_name", "full_profile_alone", "generated_library_of_full"])
def test_unknown_check_fails_before_any_check(argv, message, tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    refuse_checks(monkeypatch)
    print(f"check --profile ci {' '.join(argv)}")
    assert cli.main(["check", "--profile", "ci"] + argv) == 1
    error = capsys.readouterr().err
    print(error)
    assert message in error
    assert error.rstrip().endswith(f"the checks of this run (--profile ci) are {', '.join(CI_CHECKS)}")
    assert not (root / "build" / "checks").exists()


def test_check_left_out_by_narrowing_fails(tmp_path, monkeypatch, capsys):
    root = project(tmp_path)
    monkeypatch.chdir(root)
    refuse_checks(monkeypatch)
    narrowing = ["--profile", "full", "--cells", "dfrtp_1", "--methods", "gld"]
    assert cli.main(["check"] + narrowing + ["--only", "held_out_sigma_gauss_vt"]) == 1
    error = capsys.readouterr().err
    print(error)
    assert "--only 'held_out_sigma_gauss_vt' is not a check of this run; " in error
    known = FULL_CHECKS[:8] + ["held_out_sigma_gld", "method_accuracy", "statistical_path"]
    assert f"the checks of this run ({' '.join(narrowing)}) are {', '.join(known)}" in error
    assert not (root / "build" / "checks").exists()


def project_with_library(tmp_path, monkeypatch):
    """A project copy as the working folder, every check refused, and an empty library at tt."""
    root = project(tmp_path)
    monkeypatch.chdir(root)
    refuse_checks(monkeypatch)
    study = config.load(root, "ci")
    library = cli.library_path(study, study.corners["tt"])
    library.parent.mkdir(parents=True)
    library.write_text("")
    return root, library


def test_known_check_runs_alone(tmp_path, monkeypatch, capsys):
    root, _ = project_with_library(tmp_path, monkeypatch)

    # The project copy holds no signoff/pending, so pending_gates runs and fails for want of it.
    assert cli.main(["check", "--profile", "ci", "--only", "pending_gates"]) == 1
    captured = capsys.readouterr()
    print(captured.out, captured.err)
    assert "checks failed: pending_gates" in captured.err
    assert [path.name for path in (root / "build" / "checks").iterdir()] == ["pending_gates.tt.json"]


def test_constraint_between_runs_alone_on_the_plans_of_its_corner(tmp_path, monkeypatch, capsys):
    from anvil_spread.checks import constraints

    root, library = project_with_library(tmp_path, monkeypatch)
    plans = [SimpleNamespace(corner=SimpleNamespace(name="tt")), SimpleNamespace(corner=SimpleNamespace(name="ss"))]
    monkeypatch.setattr(cli, "gathered", lambda study: (plans, []))
    called = []

    def check_between(study, chosen, path, jobs=None, tally=None):
        called.append((chosen, path))
        return {"name": "constraint_between", "status": "pass", "items": [], "summary": "stubbed"}

    monkeypatch.setattr(constraints, "check_between", check_between)
    monkeypatch.setattr(constraints, "check", lambda *arguments, **options: pytest.fail("constraint_values ran"))
    assert cli.main(["check", "--profile", "ci", "--only", "constraint_between"]) == 0
    print(capsys.readouterr().out)
    # the tt plans alone, with the tt library
    assert called == [([plans[0]], library)]
    assert [path.name for path in (root / "build" / "checks").iterdir()] == ["constraint_between.tt.json"]

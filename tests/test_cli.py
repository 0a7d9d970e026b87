"""Command line errors"""

import shutil
from pathlib import Path

from anvil_spread import cli

ROOT = Path(__file__).resolve().parents[1]
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"


def project(tmp_path, kit="sky130A"):
    shutil.copytree(ROOT / "cells", tmp_path / "cells")
    text = (ROOT / "study.toml").read_text().replace('kit = "sky130A"', f'kit = "{kit}"')
    (tmp_path / "study.toml").write_text(text)
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    shutil.copy(FIXTURE, tmp_path / "build" / "extracted")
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

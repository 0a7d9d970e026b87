"""Deck runner and cache tests"""

import json
import os

import pytest

from anvil_spread import runner
from anvil_spread.errors import RunError
from anvil_spread.runner import Cache, Deck, Tally

JOBS = 2


def rc_deck(label, capacitance="100f", extra=""):
    """A resistor and capacitor driven by one pulse, with the delay echoed."""
    text = f"""rc {label}
v1 a 0 pulse(0 1 0.1n 10p 10p 1n 2n)
r1 a b 1k
c1 b 0 {capacitance}
{extra}.control
tran 1p 1n
meas tran delay trig v(a) val=0.5 rise=1 targ v(b) val=0.5 rise=1
echo "delay = $&delay"
echo "transients = 1"
.endc
.end
"""
    return Deck(label, text, ["delay", "transients"])


# output parsing

def test_parse_reads_values_and_ignores_other_lines():
    output = "\n".join([
        "Circuit: rc",
        "x = y",
        "delay               =  6.9e-11 targ=  1.7e-10 trig=  1.0e-10",
        "delay = 6.93567E-11",
        "slew = -2.5e-12",
        "note = reference-failed",
    ])
    values = runner.parse(output, ["delay", "slew"], "tests/parse")
    assert values == {"delay": 6.93567e-11, "slew": -2.5e-12}
    print("two values read, unrelated lines ignored")


def test_parse_missing_measurement_raises():
    with pytest.raises(RunError, match="tests/parse: measurement missing: slew"):
        runner.parse("delay = 1e-11\n", ["delay", "slew"], "tests/parse")
    print("missing measurement raises")


@pytest.mark.parametrize("text", ["reference-failed", "nan", "NaN", "inf", "1.0e-11 s"])
def test_parse_non_number_raises(text):
    with pytest.raises(RunError, match=r"tests/parse: measurement delay is not a number"):
        runner.parse(f"delay = {text}\n", ["delay"], "tests/parse")
    print(f"{text!r} raises")


def test_parse_empty_value_raises():
    # ngspice echoes an empty text when a meas fails
    with pytest.raises(RunError, match="tests/parse: measurement .*delay"):
        runner.parse("delay = \n", ["delay"], "tests/parse")
    with pytest.raises(RunError, match="tests/parse: measurement .*delay"):
        runner.parse("delay =\n", ["delay"], "tests/parse")
    print("empty value raises")


def test_parse_twice_printed_raises():
    with pytest.raises(RunError, match="tests/parse: measurement delay printed twice"):
        runner.parse("delay = 1e-11\ndelay = 1e-11\n", ["delay"], "tests/parse")
    print("value printed twice raises")


# cache key

def test_cache_key_follows_deck_text():
    deck = rc_deck("tests/key")
    changed = Deck(deck.label, deck.text.replace("100f", "101f"), deck.names)
    assert sum(a != b for a, b in zip(deck.text, changed.text)) == 1
    assert deck.key != changed.key
    assert Deck("tests/other", deck.text, deck.names).key == deck.key
    print("one character of deck text changes the key")


# runs

def test_run_keeps_good_result_and_failed_deck(tmp_path):
    build = tmp_path / "build"
    cache = Cache(build / "cache")

    # fill the cache with one earlier run
    earlier = rc_deck("tests/earlier", "50f")
    first = runner.run([earlier], build, jobs=JOBS)
    earlier_path = cache.path(earlier.key)
    earlier_entry = earlier_path.read_text()
    assert first["tests/earlier"]["delay"] > 0.0
    print(f"earlier delay {first['tests/earlier']['delay']:.4e} s cached")

    # run a good deck beside one ngspice rejects
    good = rc_deck("tests/good", "200f")
    bad = rc_deck("tests/bad", extra="x1 a b nosuchsubcircuit\n")
    with pytest.raises(RunError, match=r"1 of 2 runs failed:\n  tests/bad: ") as raised:
        runner.run([good, bad], build, jobs=JOBS)
    assert "tests/good" not in str(raised.value)
    print(f"failure raised: {str(raised.value).splitlines()[1].strip()}")

    # the good result is cached and the bad one is not
    entry = cache.get(good)
    assert entry is not None and entry["measurements"]["delay"] > first["tests/earlier"]["delay"]
    assert cache.get(bad) is None

    # the failed deck and its log are kept
    kept = build / "failed" / "tests__bad"
    assert (kept / "deck.sp").read_text() == bad.text
    assert (kept / ".spiceinit").read_text() == runner.SPICEINIT
    assert "nosuchsubcircuit" in (kept / "run.log").read_text() + (kept / "run.err").read_text()
    assert "tests/bad" in (kept / "error.txt").read_text()
    print(f"failed deck kept in {kept.relative_to(tmp_path)}")

    # nothing in the cache is lost
    assert earlier_path.read_text() == earlier_entry
    assert json.loads(earlier_entry)["measurements"] == first["tests/earlier"]
    assert len(list((build / "cache").rglob("*.json"))) == 2
    assert not list((build / "cache").rglob("*.tmp"))

    # rerun both good decks from the cache alone
    again = runner.run([earlier, good], build, jobs=JOBS)
    assert again == {"tests/earlier": first["tests/earlier"], "tests/good": entry["measurements"]}
    print("earlier entry kept, good result read back from the cache")


def test_run_with_failed_measurement_raises(tmp_path):
    deck = rc_deck("tests/unreached")
    deck = Deck(deck.label, deck.text.replace("targ v(b) val=0.5", "targ v(b) val=2"), deck.names)
    with pytest.raises(RunError, match=r"tests/unreached: measurement .*delay"):
        runner.run([deck], tmp_path, jobs=1)
    assert Cache(tmp_path / "cache").get(deck) is None
    assert (tmp_path / "failed" / "tests__unreached" / "run.log").is_file()
    print("meas that never triggers raises and is not cached")


def test_run_refuses_shared_labels(tmp_path):
    with pytest.raises(RunError, match="two decks share a label"):
        runner.run([rc_deck("tests/same"), rc_deck("tests/same", "10f")], tmp_path, jobs=1)
    print("shared label raises")


def test_run_refuses_deck_without_transients(tmp_path):
    deck = rc_deck("tests/uncounted")
    deck = Deck(deck.label, deck.text, ["delay"])
    with pytest.raises(RunError, match="tests/uncounted: .*transients"):
        runner.run([rc_deck("tests/counted"), deck], tmp_path, jobs=1)
    assert not (tmp_path / "cache").exists()
    print("deck without transients refused before any run")


def test_run_refuses_fractional_transients(tmp_path):
    deck = rc_deck("tests/fraction")
    deck = Deck(deck.label, deck.text.replace("transients = 1", "transients = 1.5"), deck.names)
    with pytest.raises(RunError, match="tests/fraction: transients = 1.5 is not a whole number"):
        runner.run([deck], tmp_path, jobs=1)
    assert Cache(tmp_path / "cache").get(deck) is None
    print("fractional transient count raises and is not cached")


# cache repair

def two_decks(tmp_path, capsys):
    """Run two rc decks into a fresh build; return the build, the decks and their first results."""
    build = tmp_path / "build"
    decks = [rc_deck("tests/cut", "50f"), rc_deck("tests/whole", "150f")]
    first = runner.run(decks, build, jobs=JOBS)
    capsys.readouterr()
    return build, decks, first


def rerun_garbled(build, decks, first, text, capsys):
    """Write text over the first deck's entry and run both decks again; return the run's output."""
    cache = Cache(build / "cache")
    garbled, whole = (cache.path(deck.key) for deck in decks)
    whole_bytes = whole.read_bytes()
    whole_mtime = whole.stat().st_mtime_ns
    garbled.write_text(text)

    again = runner.run(decks, build, jobs=JOBS)
    output = capsys.readouterr().out

    # the garbled deck ran again and its entry is whole
    assert again == first
    assert json.loads(garbled.read_text())["measurements"] == first["tests/cut"]
    assert f"cache: entry {garbled} of tests/cut is unreadable" in output
    assert "2 decks, 1 in the cache, 1 to run" in output

    # the other deck came from the cache untouched
    assert whole.read_bytes() == whole_bytes
    assert whole.stat().st_mtime_ns == whole_mtime
    assert len(list((build / "cache").rglob("*.json"))) == 2
    assert not list((build / "cache").rglob("*.tmp"))
    return output


def test_run_repairs_entry_cut_short(tmp_path, capsys):
    build, decks, first = two_decks(tmp_path, capsys)
    text = Cache(build / "cache").path(decks[0].key).read_text()
    output = rerun_garbled(build, decks, first, text[:len(text) // 2], capsys)
    print(f"entry cut short runs again: {output.splitlines()[0]}")


def test_run_repairs_entry_holding_list(tmp_path, capsys):
    build, decks, first = two_decks(tmp_path, capsys)
    output = rerun_garbled(build, decks, first, json.dumps([first["tests/cut"]]), capsys)
    assert "not an object" in output
    print("entry holding a list runs again")


def test_run_repairs_entry_without_measurements(tmp_path, capsys):
    build, decks, first = two_decks(tmp_path, capsys)
    output = rerun_garbled(build, decks, first, json.dumps({"label": "tests/cut", "cpu_seconds": 0.1}), capsys)
    assert "no measurements mapping" in output
    print("entry without measurements runs again")


def test_cache_get_reports_garbled_entry_as_absent(tmp_path, capsys):
    deck = rc_deck("tests/garbled")
    cache = Cache(tmp_path / "cache")
    cache.put(deck, {"delay": 1e-10, "transients": 1.0}, 0.1)
    assert cache.get(deck)["measurements"]["delay"] == 1e-10
    for text in ['{"measurements": {"delay": 1e-10, "tran', "", "null", '{"measurements": [1, 2]}',
                 '{"measurements": {"delay": "fast", "transients": 1}, "cpu_seconds": 0.1}']:
        cache.path(deck.key).write_text(text)
        assert cache.get(deck) is None
        line = capsys.readouterr().out.strip()
        assert line.startswith(f"cache: entry {cache.path(deck.key)} of tests/garbled is unreadable (")
        assert line.endswith("; the deck runs again") and "\n" not in line
    print("five garbled entries read as absent, each with one line")


# transient counts

def test_tally_sums_transients_per_part(tmp_path):
    build = tmp_path / "build"
    single = rc_deck("tests/single", "60f")
    double = rc_deck("tests/double", "80f")
    double = Deck(double.label, double.text.replace('echo "transients = 1"', 'tran 1p 0.5n\necho "transients = 2"'),
                  double.names)
    other = rc_deck("tests/other", "90f")

    # run every deck once
    tally = Tally()
    runner.run([single, double], build, jobs=JOBS, tally=tally, part="first part")
    runner.run([other], build, jobs=JOBS, tally=tally, part="second part")
    assert tally.transients == {"first part": 3, "second part": 1}
    assert set(tally.parts) == {"first part", "second part"}
    print(f"first run: {tally.transients}")

    # take them all from the cache, mixed with one new deck
    again = Tally()
    runner.run([single, double], build, jobs=JOBS, tally=again, part="first part")
    runner.run([other, rc_deck("tests/new", "70f")], build, jobs=JOBS, tally=again, part="second part")
    assert again.transients == {"first part": 3, "second part": 2}
    assert again.parts["first part"] == 0.0
    print(f"second run, cached decks counted: {again.transients}")


def test_notes_on_stderr_stay_out_of_the_measurements(tmp_path, monkeypatch):
    # A stand-in for ngspice prints half a measurement line, a note on stderr, then the rest, as ngspice does when
    # it starts gmin stepping while its buffered stdout holds an unfinished line.
    fake = tmp_path / "bin" / "ngspice"
    fake.parent.mkdir()
    fake.write_text("#!/bin/sh\n"
                    "printf 'delay = 6.9' \n"
                    "echo 'Note: Starting dynamic gmin stepping' >&2\n"
                    "printf '3E-11\\ntransients = 1\\n'\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{fake.parent}:{os.environ['PATH']}")
    found = runner.run([rc_deck("tests/noted")], tmp_path / "build", jobs=1)
    assert found["tests/noted"]["delay"] == pytest.approx(6.93e-11, rel=1e-12)
    print("a note on stderr leaves the measurement line whole")

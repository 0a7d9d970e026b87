"""Deck runner and cache tests"""

import json

import pytest

from anvil_spread import runner
from anvil_spread.errors import RunError
from anvil_spread.runner import Cache, Deck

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
.endc
.end
"""
    return Deck(label, text, ["delay"])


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
    assert "nosuchsubcircuit" in (kept / "run.log").read_text()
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

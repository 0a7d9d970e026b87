"""Leakage states"""

import dataclasses
from pathlib import Path

import pytest

from anvil_spread import arcs, config
from anvil_spread.arcs.leakage import levels, state_name
from anvil_spread.errors import RunError, StudyError

ROOT = Path(__file__).resolve().parents[1]
PINS = {"CLK", "D", "RESET_B", "Q"}


@pytest.fixture(scope="module")
def study():
    return config.load(ROOT, "ci")


@pytest.fixture(scope="module")
def context(study):
    from anvil_spread import characterise
    return characterise.plan(study)[0].context


def test_levels_read_when():
    assert levels("RESET_B&!CLK&D&!Q", PINS) == {"RESET_B": 1, "CLK": 0, "D": 1, "Q": 0}
    print("RESET_B&!CLK&D&!Q read")


@pytest.mark.parametrize("when", ["RESET_B&!CLK&D&!X", "RESET_B|CLK", "RESET_B&&D", "", "!!Q"])
def test_levels_refuse_garbled(when):
    with pytest.raises(StudyError, match="cannot read"):
        levels(when, PINS)
    print(f"{when!r} refused")


def test_every_state_of_the_cell_renders(study, context):
    cell = study.cells["dfrtp_1"]
    block = arcs.kind("leakage").block(cell, context)
    assert len(block.names) == len(cell.leakage_states) == 12
    assert block.text.count("tran ") == 12
    print(f"{len(block.names)} leakage states rendered")


def test_state_that_stores_one_under_clear_is_refused(study, context):
    cell = dataclasses.replace(study.cells["dfrtp_1"], leakage_states=["!RESET_B&CLK&D&Q"])
    with pytest.raises(StudyError, match="clears the cell"):
        arcs.kind("leakage").block(cell, context)
    print("a stored 1 under an active clear is refused")


def test_state_that_leaves_a_pin_open_is_refused(study, context):
    cell = dataclasses.replace(study.cells["dfrtp_1"], leakage_states=["RESET_B&CLK&Q"])
    with pytest.raises(StudyError, match="leaves D open"):
        arcs.kind("leakage").block(cell, context)
    print("a state without D is refused")


def test_clock_moves_before_data(study, context):
    # A clock that goes high after the new data would store the new data, not the wanted Q.
    cell = dataclasses.replace(study.cells["dfrtp_1"], leakage_states=["RESET_B&CLK&D&!Q"])
    state = arcs.leakage.schedule(cell, "RESET_B&CLK&D&!Q", context)
    waves = dict(state["pins"])

    def last_edge(pwl):
        numbers = [float(word) for word in pwl.split()]
        return [numbers[k] for k in range(0, len(numbers) - 2, 2)][-1]

    assert last_edge(waves["CLK"]) < last_edge(waves["D"])
    print("clock rises before data changes")


@pytest.mark.parametrize("value", [float("nan"), "x"])
def test_collect_refuses_bad_values(study, value):
    cell = dataclasses.replace(study.cells["dfrtp_1"], leakage_states=["RESET_B&CLK&D&Q"])
    with pytest.raises(RunError):
        arcs.kind("leakage").collect(cell, {f"{state_name('RESET_B&CLK&D&Q')}.leakage_power": value})
    with pytest.raises(RunError, match="missing"):
        arcs.kind("leakage").collect(cell, {})
    print(f"{value!r} refused")


def test_collect_gives_nanowatts(study):
    cell = dataclasses.replace(study.cells["dfrtp_1"], leakage_states=["RESET_B&CLK&D&Q"])
    found = arcs.kind("leakage").collect(cell, {f"{state_name('RESET_B&CLK&D&Q')}.leakage_power": 2.0e-11})
    assert found == {"RESET_B&CLK&D&Q": pytest.approx(0.02)}
    print("20 pW is 0.02 nW")

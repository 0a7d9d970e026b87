"""Constraint references at the slowest points, in ngspice"""

import dataclasses
import os
import re
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from anvil_spread import arcs, characterise, config, frame, runner
from anvil_spread.arcs import Point
from anvil_spread.characterise import SEARCHES
from anvil_spread.kit import Kit

ROOT = Path(__file__).resolve().parent.parent
MOVE_PERCENT = 1.0


def slowest_point(grid):
    """The last index of both axes, a 1-D table's at index_2 0."""
    return Point("slow", grid.index_1[-1], grid.index_2[-1] if grid.index_2 else 0.0)


def ramps(arc, context, point):
    """The full ramps the reference margin spans beyond its fixed part."""
    if arc.kind == "pulse":
        return 2 * context.ramp(point.x)
    return context.ramp(point.x) + context.ramp(point.y)


@pytest.fixture(scope="module")
def references(tmp_path_factory):
    """Each search's reference at the plan's margin and at twice it, by arc and search name."""
    study = config.load(ROOT, "ci")
    kit = Kit(study.kit)
    margin = float(study.search["margin"])
    folder = tmp_path_factory.mktemp("references")
    jobs = []
    for cell_plan in characterise.plan(study, kit):
        context = cell_plan.context
        for arc in cell_plan.cell.arcs:
            if arc.kind not in SEARCHES:
                continue
            point = slowest_point(cell_plan.grids[arc.key])
            for scale in (1, 2):
                # Stop each search after its first trial: only the reference is wanted.
                fixed = scale * (ramps(arc, context, point) + margin) - ramps(arc, context, point)
                search = {**study.search, "margin": fixed, "trial_limit": 1}
                block = arcs.kind(arc.kind).block(arc, [point], dataclasses.replace(context, search=search))
                tag = f"{arc.cell}-{characterise.arc_tag(arc)}-x{scale}"
                deck = frame.make_deck(kit, cell_plan.corner, cell_plan.cell, cell_plan.netlist.text(),
                                              f"references/{tag}", 1, 0, [block])
                jobs.append((arc, point, scale, folder / tag, deck))

    def reference(job):
        arc, point, scale, run_folder, deck = job
        run_folder.mkdir()
        output, _ = runner.ngspice(run_folder, deck)
        return job, re.findall(r"^(\S+)\.reference = (\S+)$", output, re.MULTILINE)

    # one ngspice thread a deck, the decks side by side
    found = {}
    with ThreadPoolExecutor(max_workers=os.cpu_count() or 1) as pool:
        for (arc, point, scale, _, _), values in pool.map(reference, jobs):
            for name, value in values:
                found.setdefault(arc, {}).setdefault(name, {})[scale] = value
            print(f"{arc.key} at slews {point.x:g}/{point.y:g} ns, margin x{scale}: "
                  f"{len(values)} references", flush=True)
    return study, found


def test_every_search_has_both_references(references):
    study, found = references
    assert len(found) == sum(arc.kind in SEARCHES for cell in study.cells.values() for arc in cell.arcs) == 29
    for arc, by_name in found.items():
        expected = len(arc.tables) * len(arcs.search.states(arc))
        assert len(by_name) == expected
        assert all(set(values) == {1, 2} for values in by_name.values())
    print(f"{sum(len(by_name) for by_name in found.values())} searches, two margins each")


def test_reference_passes_own_criterion(references):
    study, found = references
    for arc, by_name in found.items():
        for name, values in by_name.items():
            for scale, text in values.items():
                assert text != "reference-failed", f"{arc.key} {name} at margin x{scale}"
                value = float(text)
                criterion = arc.table(name.rsplit(".", 1)[-1]).criterion
                if criterion == "pushout":
                    assert value > 0, f"{arc.key} {name}: reference delay {value}"
                else:
                    assert 0 <= value <= float(study.criteria["still"]), f"{arc.key} {name}: excursion {value}"
                print(f"{arc.key} {name} x{scale}: {criterion} reference {value:.4g}")


def test_doubled_margin_moves_reference_delay_less_than_one_percent(references):
    _, found = references
    for arc, by_name in found.items():
        for name, values in by_name.items():
            if arc.table(name.rsplit(".", 1)[-1]).criterion != "pushout":
                continue
            single, double = float(values[1]), float(values[2])
            moved = abs(double / single - 1) * 100
            print(f"{arc.key} {name}: {single * 1e12:.2f} ps, doubled margin {double * 1e12:.2f} ps, "
                  f"{moved:.3f}%")
            assert moved < MOVE_PERCENT


def test_deck_counts_its_transients(tmp_path):
    # The capacitance block runs one tran an input; a search runs its reference and its trials.
    study = config.load(ROOT, "ci")
    kit = Kit(study.kit)
    cell_plan = characterise.plan(study, kit)[0]
    cell, context = cell_plan.cell, cell_plan.context
    arc = cell_plan.arc("dfrtp_1:D:CLK:setup_rising")
    point = Point("fast", cell_plan.grids[arc.key].index_1[0], cell_plan.grids[arc.key].index_2[0])
    blocks = [arcs.kind("capacitance").block(cell, context), arcs.kind("constraint").block(arc, [point], context)]
    deck = frame.make_deck(kit, cell_plan.corner, cell, cell_plan.netlist.text(), "count", 1, 0, blocks)
    measured = runner.run([deck], tmp_path / "build", jobs=1, part="count")[deck.label]
    searches = arcs.kind("constraint").details(arc, [point], measured)
    expected = len(cell.inputs) + sum(1 + entry["trials"] for entry in searches.values())
    print(f"{len(cell.inputs)} capacitance transients and {len(searches)} searches: "
          f"{measured['transients']:.0f} counted, {expected:.0f} expected")
    assert measured["transients"] == expected

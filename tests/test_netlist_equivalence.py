"""Written and pasted netlist equivalence in ngspice"""

from pathlib import Path

import pytest

from anvil_spread import arcs, characterise, config, frame, netlist, runner
from anvil_spread.arcs import Point, threshold
from anvil_spread.kit import MISMATCH_PARAMETER, Kit, mismatch

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = Path(__file__).parent / "fixtures" / "sky130_fd_sc_hd__dfrtp_1.spice"
JOBS = 2
SEED = 7
POINT = Point("p0", 0.0531329, 0.00935082)
TOLERANCE_NS = 0.0001


def swap_first_transistors(text):
    lines = text.splitlines()
    first, second = [number for number, line in enumerate(lines) if line.startswith("X")][:2]
    lines[first], lines[second] = lines[second], lines[first]
    return "\n".join(lines) + "\n"


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    study = config.load(ROOT, "ci")
    kit = Kit(study.kit)
    cell_plan = characterise.plan(study, kit)[0]
    cell, corner = cell_plan.cell, cell_plan.corner
    edge_arc = next(arc for arc in cell.arcs if arc.kind == "edge")

    pasted = FIXTURE.read_text()
    parsed = netlist.parse(pasted, str(FIXTURE))
    swapped = swap_first_transistors(pasted)
    texts = {"written": parsed.text(), "pasted": pasted, "swapped": swapped}
    print(f"plan for {cell.name} at {corner.name}; netlists written, pasted and swapped")

    # CLK to Q at one point with each netlist, nominal models
    decks = {}
    block = arcs.kind("edge").block(edge_arc, [POINT], cell_plan.context)
    for name in ("written", "pasted"):
        label = f"equivalence/edge/{name}"
        decks[("edge", name)] = frame.make_deck(kit, corner, cell, texts[name], label, 1, 0, [block])

    # threshold draw of every varied transistor at one seed with mismatch on
    mismatches = {device: mismatch(kit, corner, device) for device in MISMATCH_PARAMETER}
    for name in ("written", "pasted", "swapped"):
        chosen = netlist.parse(texts[name], name)
        block = threshold.block(chosen, threshold.cards(chosen, mismatches))
        label = f"equivalence/threshold/{name}"
        deck = frame.make_deck(kit, corner, cell, texts[name], label, SEED, 1, [block])
        assert f".option seed={SEED}" in deck.text.splitlines()
        assert ".param MC_MM_SWITCH=1" in deck.text.splitlines()
        decks[("delvto", name)] = deck

    build = tmp_path_factory.mktemp("equivalence")
    results = runner.run(list(decks.values()), build, jobs=JOBS, part="equivalence")
    return {key: results[deck.label] for key, deck in decks.items()}, parsed


def test_written_netlist_has_same_clock_to_q(measured):
    results, _ = measured
    written = arcs.edge.collect(None, [POINT], results[("edge", "written")])
    pasted = arcs.edge.collect(None, [POINT], results[("edge", "pasted")])
    for table in arcs.edge.TABLES:
        difference = written[table][POINT.name] - pasted[table][POINT.name]
        print(f"{table}: written {written[table][POINT.name] * 1000:.3f} ps, "
              f"pasted {pasted[table][POINT.name] * 1000:.3f} ps")
        assert abs(difference) <= TOLERANCE_NS, table
    assert written["cell_rise"][POINT.name] > 0.0


def test_written_netlist_has_same_threshold_draws(measured):
    results, parsed = measured
    written = threshold.collect(parsed, results[("delvto", "written")])
    pasted = threshold.collect(parsed, results[("delvto", "pasted")])
    devices = {instance.device for instance in threshold.instances(parsed)}
    assert devices == {"nfet_01v8", "pfet_01v8_hvt", "special_nfet_01v8"}
    assert len(written) == 28
    assert written == pasted

    # the draw must vary, or the equality says nothing
    assert len(set(written.values())) == len(written)
    print(f"delvto and vth0 equal on all {len(written)} instances, "
          f"{min(written.values()) * 1000:+.2f} to {max(written.values()) * 1000:+.2f} mV")


def test_swapped_lines_change_delvto(measured):
    results, parsed = measured
    pasted = threshold.collect(parsed, results[("delvto", "pasted")])
    swapped = threshold.collect(parsed, results[("delvto", "swapped")])
    changed = [name for name in pasted if pasted[name] != swapped[name]]
    assert changed
    print(f"first two lines swapped: the threshold draw differs on {len(changed)} of {len(pasted)} instances")

"""Set-up pulse of the clock to output decks, run in ngspice"""

import dataclasses
from pathlib import Path

import pytest

from anvil_spread import characterise, config
from anvil_spread.arcs import NS, Point, edge
from anvil_spread.errors import RunError
from anvil_spread.frame import make_deck
from anvil_spread.kit import Kit
from anvil_spread.runner import ngspice, parse

ROOT = Path(__file__).resolve().parent.parent
FIXTURE = ROOT / "tests" / "fixtures" / "sky130_fd_sc_hd__edfxtp_1.spice"


@pytest.fixture(scope="module")
def setting(tmp_path_factory):
    """edfxtp_1 CLK to Q at the fastest slew and lightest load, on the committed extraction."""
    study = config.load(ROOT, "ci")
    kit = Kit(study.kit)
    root = tmp_path_factory.mktemp("edge_root")
    (root / "build" / "extracted").mkdir(parents=True)
    (root / "build" / "extracted" / FIXTURE.name).write_text(FIXTURE.read_text())
    cell = study.cells["edfxtp_1"]
    plan = characterise.plan_cell(dataclasses.replace(study, root=root), kit, study.corners["tt"], cell)
    arc = next(arc for arc in cell.arcs if arc.kind == "edge")
    grid = plan.grids[arc.key]
    return kit, study.corners["tt"], cell, plan, arc, Point("p", grid.index_1[0], grid.index_2[0])


def run_sample(setting, folder, sample):
    kit, corner, cell, plan, arc, point = setting
    block = edge.block(arc, [point], plan.context)
    deck = make_deck(kit, corner, cell, plan.netlist.text(), f"edge/{sample}", max(sample, 1), 1 if sample else 0,
                     [block])
    folder.mkdir(parents=True, exist_ok=True)
    output, _ = ngspice(folder, deck)
    return parse(output, deck.names, deck.label)


@pytest.mark.parametrize("sample", [0, 1, 2])
def test_set_up_pulse_clears_the_flop_in_kit_samples(setting, tmp_path, sample):
    """Kit samples 1 and 2 of edfxtp_1 kept the operating point's 1 after a 0.3 ns set-up pulse."""
    found = run_sample(setting, tmp_path / f"s{sample}", sample)
    print(f"sample {sample}: cell_rise {found['p.cell_rise'] / NS * 1000:.1f} ps, "
          f"cell_fall {found['p.cell_fall'] / NS * 1000:.1f} ps")
    assert 0.25 < found["p.cell_rise"] / NS < 0.35


def test_short_set_up_pulse_leaves_the_flop_set(setting, tmp_path, monkeypatch):
    """The same sample with the set-up pulse ending at 0.4 ns, D moving at 0.5 ns: no rising edge is measured."""
    monkeypatch.setattr(edge, "SET_UP_END", 0.4)
    monkeypatch.setattr(edge, "SETTLED", 0.5)
    with pytest.raises(RunError, match="p.cell_rise"):
        run_sample(setting, tmp_path / "short", 1)
    print("a 0.3 ns set-up pulse leaves sample 1 at its operating point's 1")

"""Deck frame"""

import re

from . import netlist as netlists
from .arcs import SUPPLIES
from .decks import render
from .errors import StudyError
from .runner import Deck

TRAN = re.compile(r"^([ \t]*)tran\s.*$", re.MULTILINE)


def counted(text):
    """Follow every tran line with a count, which the deck echoes as `transients` at its end."""
    return TRAN.sub(lambda match: f'{match.group(0)}\n{match.group(1)}let transient_count = $transients + 1\n'
                                  f'{match.group(1)}set transients = "$&transient_count"', text)


def section_lines(kit, corner, mc):
    """The corner's model section with the kit's mismatch switch set."""
    lines = []
    found = 0
    for line in kit.section(corner):
        if line.lower().startswith(".param"):
            line, count = re.subn(r"\bMC_MM_SWITCH\s*=\s*[^\s]+", f"MC_MM_SWITCH={mc}", line,
                                  flags=re.IGNORECASE)
            found += count
        lines.append(line)
    if found != 1:
        raise StudyError(f"section {corner.section} sets MC_MM_SWITCH {found} times, not once")
    return lines


def frame(kit, corner, cell, netlist_text, label, seed, mc, blocks, title=None, options=""):
    """One whole deck around the cell: models, supplies, sources, loads and control blocks."""
    ports = netlists.parse(netlist_text, label).ports
    for pin in cell.inputs + cell.outputs + list(SUPPLIES):
        if pin not in ports:
            raise StudyError(f"{label}: extraction of {cell.name} lacks port {pin}")
    return render(
        "deck.sp.j2", title=title or f"{cell.name} {label}", cell=cell.name, label=label,
        corner=corner, model_hash=kit.model_hash(corner), section=section_lines(kit, corner, mc),
        seed=seed, netlist=netlist_text.rstrip("\n"), dut_nodes=" ".join(port.lower() for port in ports),
        inputs=[pin.lower() for pin in cell.inputs], outputs=[pin.lower() for pin in cell.outputs],
        blocks=[counted(block.text) for block in blocks], options=options)


def make_deck(kit, corner, cell, netlist_text, label, seed, mc, blocks, options=""):
    """A deck and the names it prints, its count of transients among them."""
    text = frame(kit, corner, cell, netlist_text, label, seed, mc, blocks, options=options)
    return Deck(label, text, [name for block in blocks for name in block.names] + ["transients"])

"""Threshold draws of one sample"""

from ..decks import render
from ..errors import StudyError
from ..kit import MISMATCH_PARAMETER
from . import Block, number


def instances(netlist):
    """The transistors whose threshold the kit varies."""
    return [instance for instance in netlist.instances if instance.device in MISMATCH_PARAMETER]


def cards(netlist, mismatches, scope="xdut"):
    """The model card of each transistor whose threshold is a card parameter (vth0), by instance name."""
    found = {}
    for instance in instances(netlist):
        mismatch = mismatches.get(instance.device)
        if mismatch is None:
            raise StudyError(f"no kit mismatch read for {instance.device} ({instance.name})")
        if mismatch.bins:
            card = mismatch.card(instance.parameter("w"), instance.parameter("l"))
            found[instance.name] = f"{scope}.{instance.name.lower()}:{card.name}"
    return found


def block(netlist, chosen_cards):
    """Print delvto of every nfet_01v8 and pfet_01v8_hvt, and vth0 of every special_nfet_01v8."""
    entries = []
    for instance in instances(netlist):
        card = ""
        if MISMATCH_PARAMETER[instance.device] != "delvto":
            card = chosen_cards.get(instance.name, "")
            if not card:
                raise StudyError(f"{instance.name} ({instance.device}) needs its model card to print vth0")
        entries.append({"name": instance.name, "inner": instance.inner, "card": card})
    text = render("threshold.sp.j2", entries=entries)
    return Block(text, [f"threshold.{entry['name']}" for entry in entries])


def collect(netlist, measurements):
    """The printed delvto or vth0 in volts by instance name."""
    return {instance.name: number(measurements, f"threshold.{instance.name}") for instance in instances(netlist)}

"""Threshold shifts of one sample"""

from ..decks import render
from . import Block, number

DEVICES = ("nfet_01v8", "pfet_01v8_hvt")  # the kit varies these by delvto alone


def instances(netlist):
    return [instance for instance in netlist.instances if instance.device in DEVICES]


def block(netlist):
    chosen = instances(netlist)
    text = render("delvto.sp.j2", instances=chosen)
    return Block(text, [f"delvto.{instance.name}" for instance in chosen])


def collect(netlist, measurements):
    """delvto in volts by instance name."""
    return {instance.name: number(measurements, f"delvto.{instance.name}") for instance in instances(netlist)}

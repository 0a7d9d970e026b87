"""Leakage power by state"""

import re

from ..decks import render
from ..errors import StudyError
from ..stimulus import Waveform
from . import NS, SET_UP_END, SET_UP_START, SETTLED, SUPPLIES, Block, number

SET = SETTLED    # ns; the state's inputs are applied here
HOLD = 20000.0   # ns; the subthreshold currents of a stored state settle within microseconds


def levels(when, pins):
    """Pin levels of a `when` condition such as RESET_B&!CLK&D&Q."""
    found = {}
    for term in when.split("&"):
        term = term.strip()
        match = re.fullmatch(r"(!?)([A-Za-z_][A-Za-z0-9_]*)", term)
        if not match or match.group(2) not in pins:
            raise StudyError(f"leakage state {when!r}: cannot read {term!r}")
        found[match.group(2)] = 0 if match.group(1) else 1
    return found


def state_name(when):
    return when.replace("&", "_").replace("!", "n")


def schedule(cell, when, context):
    """Store the output level with a pulse of the storing pin, then apply the state's input levels.

    The pulse rises and falls, so it stores the data level on a flop's rising clock, in a latch
    transparent while its enable pin is low, and in a clock gate's latch open while its clock is low."""
    vdd = context.vdd
    fast = context.ramp(context.fast_slew)
    clock, data = cell.storage
    signals = cell.inputs + cell.outputs
    wanted = levels(when, set(signals))
    missing = [pin for pin in signals if pin not in wanted]
    if missing:
        raise StudyError(f"leakage state {when!r} leaves {', '.join(missing)} open")
    stored = wanted[cell.outputs[0]]
    reset = cell.reset.get("pin")
    if reset and wanted[reset] == cell.reset["active"] and stored:
        raise StudyError(f"leakage state {when!r} holds a 1 while {reset} clears the cell")
    side = cell.storage_side
    waves = {}
    for pin in cell.inputs:
        if pin == clock:
            wave = Waveform(0, vdd).ramp(SET_UP_START * NS, fast * NS, 1).ramp(SET_UP_END * NS, fast * NS, 0)
        elif pin == data:
            wave = Waveform(stored, vdd)
        elif pin == reset:
            wave = Waveform(1 - cell.reset["active"], vdd)
        elif pin in side:
            # a scan or data enable holds the level that lets the data pin store
            wave = Waveform(side[pin], vdd)
        else:
            raise StudyError(f"leakage of {cell.name}: no rule to hold input {pin}")

        # Move the clock first, so that a clock going high captures the stored level, not the new data.
        waves[pin] = wave.ramp((SET if pin == clock else SET + 0.2) * NS, fast * NS, wanted[pin])
    return dict(name=state_name(when), pins=[(pin, wave.pwl()) for pin, wave in waves.items()])


def block(cell, context):
    states = [schedule(cell, when, context) for when in cell.leakage_states]
    sources = [(f"v{supply.lower()}", supply.lower()) for supply in SUPPLIES]
    sources += [(f"v{pin.lower()}", pin.lower()) for pin in cell.inputs]
    text = render("leakage.sp.j2", states=states, sources=sources, step=f"{0.01 * NS:.6e}",
                  stop=f"{HOLD * NS:.6e}", max_step=f"{HOLD / 20 * NS:.6e}")
    return Block(text, [f"{state['name']}.leakage_power" for state in states])


def collect(cell, measurements):
    """Leakage power in nW by `when` condition."""
    return {when: number(measurements, f"{state_name(when)}.leakage_power") * 1e9 for when in cell.leakage_states}

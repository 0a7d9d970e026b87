"""Input pin capacitance"""

from ..decks import render
from ..stimulus import Waveform, steady
from . import NS, PF, Block, number, transient

TABLES = ("rise_capacitance", "fall_capacitance")
RISE = 0.5   # ns
FALL = 3.0   # ns
STOP = 5.5   # ns


def block(cell, context):
    """Ramp each input up and down alone, the others held in the cell's capacitance state."""
    vdd = context.vdd
    fast = context.ramp(context.fast_slew)
    state = cell.capacitance_state
    pins = []
    for pin in cell.inputs:
        wave = Waveform(0, vdd).ramp(RISE * NS, fast * NS, 1).ramp(FALL * NS, fast * NS, 0)
        pins.append(dict(
            name=pin, wave=wave.pwl(),
            others=[(other, steady(state[other], vdd)) for other in cell.inputs if other != pin],
            stop=f"{STOP * NS:.6e}",
            rise_from=f"{(RISE - 0.1) * NS:.6e}", rise_to=f"{(FALL - 0.1) * NS:.6e}",
            fall_to=f"{(STOP - 0.1) * NS:.6e}"))
    timing = transient(STOP)
    text = render("capacitance.sp.j2", pins=pins, vdd=vdd, step=timing["step"], max_step=timing["max_step"])
    return Block(text, [f"{pin}.{table}" for pin in cell.inputs for table in TABLES])


def collect(cell, measurements):
    """Rise and fall capacitance of every input, in pF."""
    return {pin: {table: number(measurements, f"{pin}.{table}") / PF for table in TABLES}
            for pin in cell.inputs}

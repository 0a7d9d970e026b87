"""Asynchronous clear to output"""

from ..decks import render
from ..errors import StudyError
from ..stimulus import Waveform
from . import NS, PF, SET_UP_END, SET_UP_START, SETTLED, Block, number, settle, transient
from .search import state_name

TABLES = ("cell_fall", "fall_transition")


def schedule(arc, point, context):
    """Store a 1, set the side state, then assert the clear with the point's slew."""
    vdd = context.vdd
    ramp = context.ramp(point.x)
    fast = context.ramp(context.fast_slew)
    start = SETTLED + 0.1 + settle(point.y)
    states = []
    for state in arc.side_states:
        levels = dict(state)
        if set(levels) != {arc.clock, arc.data}:
            raise StudyError(f"{arc.key}: side state {state} must set {arc.clock} and {arc.data}")

        # store a 1 with a set-up clock pulse
        clock = Waveform(0, vdd).ramp(SET_UP_START * NS, fast * NS, 1)
        data = Waveform(1, vdd)

        # move to the side state
        if levels[arc.clock] == 0:
            clock.ramp(SET_UP_END * NS, fast * NS, 0)
        data.ramp(SETTLED * NS, fast * NS, levels[arc.data])

        # assert the clear
        reset = Waveform(1, vdd).ramp(start * NS, ramp * NS, 0)
        states.append(dict(name=state_name(state), reset=reset.pwl(),
                           pins=[(arc.clock, clock.pwl()), (arc.data, data.pwl())]))
    stop = start + ramp + settle(point.y)
    return dict(name=point.name, states=states, load=f"{point.y * PF:.6e}",
                start=f"{start * NS:.6e}", **transient(stop))


def block(arc, points, context):
    text = render("clear.sp.j2", arc=arc, th=context.th, states=arc.side_states,
                  points=[schedule(arc, point, context) for point in points])
    names = [f"{point.name}.{state_name(state)}.{table}"
             for point in points for state in arc.side_states for table in TABLES]
    return Block(text, names)


def slowest(arc, point, table, measurements):
    """The side state with the largest value of a table at a point, and that value in ns."""
    candidates = [(number(measurements, f"{point.name}.{state_name(state)}.{table}"), state_name(state))
                  for state in arc.side_states]
    value, state = max(candidates)
    return state, value / NS


def collect(arc, points, measurements):
    """Values in ns by table and point name, each from its slowest side state."""
    return {table: {point.name: slowest(arc, point, table, measurements)[1] for point in points}
            for table in TABLES}

"""Clock to output delay and transition"""

from ..decks import render
from ..errors import StudyError
from ..stimulus import Waveform, steady
from . import NS, PF, SET_UP_END, SET_UP_START, SETTLED, Block, number, settle, transient

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")
ACTIVE = {"rising_edge": 1, "falling_edge": 0}   # the level the clock's active edge moves to


def schedule(arc, point, context):
    """Capture a 1, then a 0, on two measured clock edges after a set-up clock pulse.

    A rising_edge flop captures on the clock's rise; a latch with a falling_edge arc opens on the
    fall of its enable and passes the level held on D."""
    if arc.timing_type not in ACTIVE:
        raise StudyError(f"{arc.key}: an edge arc is rising_edge or falling_edge, not {arc.timing_type}")
    active = ACTIVE[arc.timing_type]
    vdd = context.vdd
    ramp = context.ramp(point.x)
    fast = context.ramp(context.fast_slew)
    wait = settle(point.y)

    # clear the output with a set-up pulse
    clock = Waveform(1 - active, vdd).ramp(SET_UP_START * NS, fast * NS, active).ramp(SET_UP_END * NS, fast * NS,
                                                                                        1 - active)
    data = Waveform(0, vdd).ramp(SETTLED * NS, fast * NS, 1)

    # capture a 1 once the cleared output has settled
    first = SETTLED + wait
    clock.ramp(first * NS, ramp * NS, active)

    # Capture a 0. A latch passes D while its enable closes, so its D moves once the ramp is over.
    release = first + ramp + wait
    clock.ramp(release * NS, ramp * NS, 1 - active)
    data.ramp((release if active else release + ramp + 0.05) * NS, fast * NS, 0)
    second = release + ramp + 0.5
    clock.ramp(second * NS, ramp * NS, active)

    stop = second + ramp + wait
    return dict(name=point.name, clock=clock.pwl(), data=data.pwl(), clock_edge="rise" if active else "fall",
                clock_threshold=context.th.input_rise if active else context.th.input_fall,
                side=[(pin, steady(level, vdd)) for pin, level in arc.side],
                load=f"{point.y * PF:.6e}", first=f"{first * NS:.6e}", second=f"{second * NS:.6e}",
                **transient(stop))


def block(arc, points, context):
    text = render("edge.sp.j2", arc=arc, th=context.th,
                  points=[schedule(arc, point, context) for point in points])
    return Block(text, [f"{point.name}.{table}" for point in points for table in TABLES])


def collect(arc, points, measurements):
    """Values in ns by table and point name."""
    return {table: {point.name: number(measurements, f"{point.name}.{table}") / NS for point in points}
            for table in TABLES}

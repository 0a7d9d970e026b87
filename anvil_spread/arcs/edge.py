"""Clock to output delay and transition"""

from ..decks import render
from ..stimulus import Waveform, steady
from . import NS, PF, Block, number, settle, transient

TABLES = ("cell_rise", "rise_transition", "cell_fall", "fall_transition")


def schedule(arc, point, context):
    """Capture a 1, then a 0, on two measured clock edges after a set-up clock pulse."""
    vdd = context.vdd
    ramp = context.ramp(point.x)
    fast = context.ramp(context.fast_slew)
    wait = settle(point.y)

    # clear the output with a set-up pulse
    clock = Waveform(0, vdd).ramp(0.1 * NS, fast * NS, 1).ramp(0.4 * NS, fast * NS, 0)
    data = Waveform(0, vdd).ramp(0.5 * NS, fast * NS, 1)

    # capture a 1 once the cleared output has settled
    first = 0.5 + wait
    clock.ramp(first * NS, ramp * NS, 1)

    # capture a 0
    release = first + ramp + wait
    clock.ramp(release * NS, ramp * NS, 0)
    data.ramp(release * NS, fast * NS, 0)
    second = release + ramp + 0.5
    clock.ramp(second * NS, ramp * NS, 1)

    stop = second + ramp + wait
    return dict(name=point.name, clock=clock.pwl(), data=data.pwl(),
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

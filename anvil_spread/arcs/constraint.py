"""Setup and hold by bisection"""

import math

from ..decks import render
from ..errors import StudyError
from ..stimulus import Waveform, steady
from . import NS, PF, Block, number, settle, transient

TABLES = ("rise_constraint", "fall_constraint")
READY = 1.0  # ns; the set-up pulse and the data pre-edge are over by then


def steps(bisection):
    return math.ceil(math.log2((bisection["high"] - bisection["low"]) / bisection["resolution"]))


def search(arc, point, table, context):
    """One bisection: clock slew point.x, data slew point.y."""
    vdd = context.vdd
    bisection = context.bisection
    setup = arc.timing_type.startswith("setup")
    if not (setup or arc.timing_type.startswith("hold")):
        raise StudyError(f"{arc.key}: constraint kind serves setup and hold, not {arc.timing_type}")
    if not arc.timing_type.endswith("_rising"):
        raise StudyError(f"{arc.key}: only rising clock edges are built")
    old, new = (0, 1) if table == "rise_constraint" else (1, 0)
    captured = new if setup else old
    fast = context.ramp(context.fast_slew)
    clock_ramp = context.ramp(point.x)
    data_ramp = context.ramp(point.y)
    offsets = (bisection["low"], bisection["high"], bisection["margin"])

    # place the clock so that the earliest data edge comes after the set-up pulse
    lead = max(offsets) if setup else -min(offsets)
    clock_mid = max(READY + data_ramp / 2 + lead, READY + clock_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2
    base = clock_mid - data_ramp / 2

    # store the opposite of the captured value, then set the old data level
    clock = Waveform(0, vdd).ramp(0.1 * NS, fast * NS, 1).ramp(0.4 * NS, fast * NS, 0)
    clock.ramp(clock_start * NS, clock_ramp * NS, 1)
    data = Waveform(1 - captured, vdd).ramp(0.6 * NS, fast * NS, old)

    latest = base - min(offsets) if setup else base + max(offsets)
    stop = max(clock_start + clock_ramp + settle(context.constraint_load), latest + data_ramp + 0.2)
    return dict(
        name=f"{point.name}.{table}", clock=clock.pwl(),
        side=[(pin, steady(level, vdd)) for pin, level in arc.side],
        base=f"{base * NS:.6e}", sign="-" if setup else "+", ramp=f"{data_ramp * NS:.6e}",
        data_head=data.head(), old=f"{old * vdd:g}", new=f"{new * vdd:g}",
        captured=">" if captured else "<", start=f"{(clock_start - 0.05) * NS:.6e}",
        clock_edge="rise", output_edge="rise" if captured else "fall", **transient(stop))


def block(arc, points, context):
    bisection = context.bisection
    searches = [search(arc, point, table, context) for point in points for table in TABLES]
    text = render("constraint.sp.j2", arc=arc, th=context.th, searches=searches,
                  steps=steps(bisection), load=f"{context.constraint_load * PF:.6e}",
                  margin=f"{bisection['margin'] * NS:.6e}", low=f"{bisection['low'] * NS:.6e}",
                  high=f"{bisection['high'] * NS:.6e}", pushout=bisection["pushout"])
    return Block(text, [entry["name"] for entry in searches])


def collect(arc, points, measurements):
    """Constraint values in ns by table and point name."""
    return {table: {point.name: number(measurements, f"{point.name}.{table}") / NS for point in points}
            for table in TABLES}

"""Constraint search in a deck"""

import math
from dataclasses import dataclass

from ..decks import render
from ..errors import StudyError
from . import NS, STEPS, Block, number

SUFFIXES = ("", ".slope", ".trials", ".reference")
FAR_BELOW = -1.0  # s; no floor for an offset search


@dataclass(frozen=True)
class Start:
    """Where a sample's search starts: the nominal value in ns and the merit's slope per second."""

    value: float
    slope: float


def names(name):
    return [name + suffix for suffix in SUFFIXES]


def seconds(value_ns):
    return f"{value_ns * NS:.9e}"


def bracket(context, pulse, start=None):
    """The bracket, start, slope and first stride of a search, in seconds, and its widest reach in ns.

    A nominal search spans the study's whole range from its middle. A sample's search starts at the
    nominal value within the sample bracket and steps on the nominal slope of the merit."""
    search = context.search
    resolution = float(search["resolution"])
    floor = float(search["pulse_low"]) if pulse else None
    if start is None:
        low, high = (float(search["pulse_low"]), float(search["pulse_high"])) if pulse else \
            (float(search["low"]), float(search["high"]))
        first, slope, stride = (low + high) / 2, 0.0, (high - low) / 4
    else:
        if not math.isfinite(start.value) or not math.isfinite(start.slope):
            raise StudyError(f"search start {start} is not a number")
        width = float(search["sample_bracket"])
        low, high = start.value - width, start.value + width
        if floor is not None:
            low = max(low, floor)
        first, slope = start.value, start.slope

        # Stride from two merit lengths, but no shorter than a 64th of the bracket, so that a
        # step-like pass curve is still crossed in a few trials.
        stride = max(2.0 / abs(slope) / NS, width / 64) if slope < 0 else width / 4
    width = high - low
    reach = (max(low - width, floor) if floor is not None else low - width, high + width)
    fields = dict(low=seconds(low), high=seconds(high), start=seconds(first), slope=f"{slope:.9e}",
                  stride=seconds(stride), tol=resolution * NS,
                  floor=seconds(floor) if floor is not None else f"{FAR_BELOW:g}",
                  limit=int(search["trial_limit"]))
    return fields, reach


def judge(table, context, out, trig, trig_edge, load_pf, until=None):
    """The fields of the pass criterion of one table: pushout of a delay or a still output.

    With until (ns), a pushout output is a pulse that must reach its new level and stay within the
    still share of the supply from it up to that time, as a gated clock's pulse must until the clock falls."""
    th = context.th
    vdd = context.vdd
    criteria = context.criteria
    fields = dict(criterion=table.criterion, q=table.q, out=out.lower(), vdd=f"{vdd:g}",
                  load=f"{load_pf * 1e-12:.6e}", until=None)
    if table.criterion == "pushout":
        fields.update(bound=float(criteria["pushout"]), trig=trig.lower(), trig_edge=trig_edge,
                      trig_val=th.input_rise if trig_edge == "rise" else th.input_fall,
                      targ_val=th.output_rise if table.q else th.output_fall,
                      out_edge="rise" if table.q else "fall")
        if until is not None:
            if not table.q:
                raise StudyError("a pulse that must hold until a time is built for a high pulse only")
            fields.update(until=seconds(until), full=f"{(1 - float(criteria['still'])) * vdd:g}")
    else:
        fields.update(bound=float(criteria["still"]), rail=f"{table.q * vdd:g}", far=f"{(1 - table.q) * vdd:g}")
    return fields


def chosen(arc, tables=None):
    """The arc's tables, or those of them named."""
    return [table for table in arc.tables if tables is None or table.name in tables]


def state_name(state):
    return "_".join(f"{pin}{level}" for pin, level in state)


def states(arc):
    """The side states searched at each point: the arc's own, or one with none."""
    return arc.side_states or ((),)


def search_name(point, table, state=()):
    return ".".join([point.name] + ([state_name(state)] if state else []) + [table.name])


def details(arc, points, measurements, tables=None):
    """Each search's value in ns, and its slope, trials and reference, by search name."""
    found = {}
    for point in points:
        for table in chosen(arc, tables):
            for state in states(arc):
                name = search_name(point, table, state)
                found[name] = {"value": number(measurements, name) / NS,
                               "slope": number(measurements, f"{name}.slope"),
                               "trials": number(measurements, f"{name}.trials"),
                               "reference": number(measurements, f"{name}.reference")}
    return found


def collect(arc, points, measurements, tables=None):
    """Values in ns by table and point name, each the largest over the side states."""
    found = details(arc, points, measurements, tables)
    return {table.name: {point.name: max(found[search_name(point, table, state)]["value"] for state in states(arc))
                         for point in points}
            for table in chosen(arc, tables)}


def block(template, schedule, arc, points, context, starts=None, tables=None):
    """Searches of the arc's tables at each point and side state; starts maps a search name to its Start."""
    searches = []
    for point in points:
        for table in chosen(arc, tables):
            for state in states(arc):
                name = search_name(point, table, state)
                entry = schedule(arc, point, table, context, (starts or {}).get(name), state)
                entry["name"] = name
                searches.append(entry)
    text = render(template, arc=arc, searches=searches, steps=STEPS)
    return Block(text, [name for entry in searches for name in names(entry["name"])])

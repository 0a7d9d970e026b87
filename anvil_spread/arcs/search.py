"""Constraint search in a deck"""

import math
from dataclasses import dataclass

import numpy as np

from ..config import HISTORY
from ..decks import render
from ..errors import StudyError
from . import NS, STEPS, Block, number

SUFFIXES = ("", ".slope", ".trials", ".reference", ".start")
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

    A nominal search spans the study's whole range and starts at its middle, or where the deck predicts. A
    sample's search starts where the deck predicts, held within the sample bracket of the nominal value, in a
    bracket of that start plus and minus the sample bracket, and steps on the nominal slope of the merit."""
    search = context.search
    resolution = float(search["resolution"])
    floor = float(search["pulse_low"]) if pulse else None
    if start is None:
        low, high = (float(search["pulse_low"]), float(search["pulse_high"])) if pulse else \
            (float(search["low"]), float(search["high"]))
        fields = dict(nominal="0", clamp_low=seconds(low), clamp_high=seconds(high), width="0",
                      low=seconds(low), high=seconds(high), middle=seconds((low + high) / 2), slope=None,
                      stride=seconds((high - low) / 4), least_stride=seconds((high - low) / 64))
        reach = (max(low - (high - low), floor) if floor is not None else low - (high - low),
                 high + (high - low))
    else:
        if not math.isfinite(start.value) or not math.isfinite(start.slope):
            raise StudyError(f"search start {start} is not a number")
        width = float(search["sample_bracket"])

        # The start is held within one sample bracket of the nominal value, so the widened bracket
        # reaches four sample brackets from it at most.
        fields = dict(nominal=seconds(start.value), clamp_low=seconds(start.value - width),
                      clamp_high=seconds(start.value + width), width=seconds(width), low=None, high=None,
                      middle=None, slope=f"{start.slope:.9e}", stride=None,
                      least_stride=seconds(float(search["sample_stride"])))
        reach = (start.value - 4 * width, start.value + 4 * width)
        if floor is not None:
            reach = (max(reach[0], floor), reach[1])
    fields.update(tol=resolution * NS, floor=seconds(floor) if floor is not None else f"{FAR_BELOW:g}",
                  limit=int(search["trial_limit"]))
    return fields, reach


def prediction_weights(known, target):
    """Weights of the deviations at the known points (x, y) that predict the deviation at the target: the one
    deviation, the line through two, then the least-squares plane in linear slews, a line where the known
    points share a slew."""
    if not known:
        return ()
    points = np.array(known, dtype=float)
    if points.ndim != 2 or points.shape[1] != 2 or not np.all(np.isfinite(points)):
        raise StudyError(f"known points {known} are not finite (x, y) pairs")
    target = np.array(target, dtype=float)
    if target.shape != (2,) or not np.all(np.isfinite(target)):
        raise StudyError(f"target {target} is not a finite (x, y) pair")
    centre = points.mean(axis=0)

    # Solve the slopes on the centred points; the pseudo-inverse drops an axis the points do not span.
    spread = points - centre
    scale = max(float(np.abs(spread).max()), 1e-30)
    slopes = np.linalg.pinv(spread / scale, rcond=1e-9) / scale
    weights = 1.0 / len(points) + (target - centre) @ slopes
    return tuple(float(weight) for weight in weights)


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
    return "_".join(str(level) if pin == HISTORY else f"{pin}{level}" for pin, level in state)


def states(arc, histories=None):
    """The states searched at each point: the arc's side states (or one with none), each from every history the
    arc names, in the order given."""
    sides = arc.side_states or ((),)
    histories = arc.histories if histories is None else histories
    if not histories:
        return sides
    return tuple(side + ((HISTORY, history),) for side in sides for history in histories)


def first_history(arc, table):
    """The history searched first, the one likeliest to need the largest value: the stored level other than the
    output's starting level for a still table, the starting level for a pushout table."""
    level = table.q_start if table.criterion == "pushout" else 1 - table.q_start
    return f"stored_{level}"


def search_states(arc, table):
    """The states of one table in the order its chains run: each side state's first history, then the others in
    the arc's order."""
    first = first_history(arc, table) if arc.histories else None
    return states(arc, sorted(arc.histories, key=lambda history: history != first))


def search_name(point, table, state=()):
    return ".".join([point.name] + ([state_name(state)] if state else []) + [table.name])


def details(arc, points, measurements, tables=None):
    """Each search's value and start in ns, and its slope, trials and reference, by search name."""
    found = {}
    for point in points:
        for table in chosen(arc, tables):
            for state in states(arc):
                name = search_name(point, table, state)
                found[name] = {"value": number(measurements, name) / NS,
                               "slope": number(measurements, f"{name}.slope"),
                               "trials": number(measurements, f"{name}.trials"),
                               "reference": number(measurements, f"{name}.reference"),
                               "start": number(measurements, f"{name}.start") / NS}
    return found


def collect(arc, points, measurements, tables=None):
    """Values in ns by table and point name, each the largest over the states."""
    found = details(arc, points, measurements, tables)
    return {table.name: {point.name: max(found[search_name(point, table, state)]["value"] for state in states(arc))
                         for point in points}
            for table in chosen(arc, tables)}


def references(schedule_reference, keyed, arc, points, table, context):
    """The reference offset of each group of points that share one reference run: the largest of its points'
    own offsets, so that the margin covers the slowest edges of every point it serves."""
    offsets = {}
    for point in points:
        key = keyed(arc, point, table)
        offsets[key] = max(offsets.get(key, -math.inf), schedule_reference(arc, point, table, context))
    return offsets


def chain(arc, points, table, state, context, schedule, reference_of, reference_key, starts, position,
          earlier=()):
    """The searches of one table in the order given, each a grid neighbour of the one before.

    A sample search starts from its deviation from the nominal value predicted by the sample's points searched
    before; a nominal search, which has no start, from the value found at the point before. With earlier, the
    chains of the same table searched from other histories, a search starts from the largest value they found
    at its point, and a pass there ends it, because only the largest value is written."""
    offsets = references(reference_of, reference_key, arc, points, table, context)
    label = f"c{position}"
    groups = {}
    known = []
    searches = []
    for index, point in enumerate(points):
        name = search_name(point, table, state)
        start = (starts or {}).get(name)
        if starts is not None and start is None:
            raise StudyError(f"{arc.key}: sample search {name} has no nominal start")
        key = reference_key(arc, point, table)
        entry = schedule(arc, point, table, context, start, state, reference=offsets[key])
        if start is None:
            terms = [known[-1][2]] if known else [entry["middle"]]
        else:
            weights = prediction_weights([(x, y) for x, y, _ in known], (point.x, point.y))
            terms = [f"{weight:.9e} * {variable}" for weight, (_, _, variable) in zip(weights, known)
                     if weight != 0.0]
        above = [f"{searched[index]['nominal']} + {searched[index]['chain']}_d{index}" for searched in earlier]
        entry.update(name=name, chain=label, index=index, prediction=" + ".join(terms) or "0", above=above,
                     run_reference=key not in groups,
                     reference_var=groups.setdefault(key, f"{label}_r{len(groups)}"))
        searches.append(entry)
        known.append((point.x, point.y, f"{label}_d{index}"))
    return searches


def block(template, schedule, reference_of, reference_key, arc, points, context, starts=None, tables=None):
    """Searches of the arc's tables, each table and side state a chain over the points in the order given;
    starts maps a search name to its Start for a sample deck, and is None for a nominal deck."""
    searches = []
    for table in chosen(arc, tables):
        histories = {}
        for state in search_states(arc, table):
            side = tuple(pair for pair in state if pair[0] != HISTORY)
            found = chain(arc, points, table, state, context, schedule, reference_of, reference_key, starts,
                          len({entry["chain"] for entry in searches}), histories.get(side, ()))
            histories[side] = histories.get(side, ()) + (found,)
            searches += found
    text = render(template, arc=arc, searches=searches, steps=STEPS)
    return Block(text, [name for entry in searches for name in names(entry["name"])])


def reference_count(module, arc, points, tables=None):
    """Reference runs of the chains of a block: one for each slew its points share a reference at."""
    return sum(len({module.reference_key(arc, point, table) for point in points})
               for table in chosen(arc, tables) for _ in states(arc))

"""Minimum pulse width"""

from ..errors import StudyError
from ..stimulus import Waveform, steady
from . import NS, SET_UP_END, SET_UP_START, SETTLED, search, settle

OPEN = SETTLED + 1.4  # ns; the pulse opens once the set-up pulse and the data move have settled


def reference_offset(arc, point, table, context):
    """The width of a point's reference pulse: two full ramps and the margin."""
    return 2 * context.ramp(point.x) + float(context.search["margin"])


def reference_key(arc, point, table):
    return point.x


def schedule(arc, point, table, context, start=None, state=(), reference=None):
    """One search of the width of a high (rise_constraint) or low (fall_constraint) pulse of slew point.x.

    A side state sets the clock and data levels once the set-up pulse has stored the output's level, or the
    output's level itself where the width must serve either stored level."""
    vdd = context.vdd
    if arc.timing_type != "min_pulse_width":
        raise StudyError(f"{arc.key}: a pulse arc is min_pulse_width, not {arc.timing_type}")
    if not arc.clock:
        raise StudyError(f"{arc.key}: a pulse arc needs the clock that stores the output's starting level")
    table, levels = arc.at_state(table, state)
    if levels and (arc.pin in levels or set(levels) - {arc.clock, arc.data}):
        raise StudyError(f"{arc.key}: side state {state_text(state)} may set only {arc.clock} and {arc.data}")
    rest, level = (0, 1) if table.name == "rise_constraint" else (1, 0)
    fast = context.ramp(context.fast_slew)
    ramp = context.ramp(point.x)
    fields, _ = search.bracket(context, pulse=True, start=start)

    # store the output's starting level, then bring the clock, the data and the pulsed pin to rest
    q_start = table.q_start
    clock = Waveform(0, vdd).ramp(SET_UP_START * NS, fast * NS, 1)
    others = [(pin, steady(value, vdd)) for pin, value in arc.side]
    if arc.pin == arc.clock:
        head = clock.ramp(SET_UP_END * NS, fast * NS, rest).head()
    else:
        others.append((arc.clock, clock.ramp(SET_UP_END * NS, fast * NS, levels.get(arc.clock, 0)).pwl()))
        head = Waveform(rest, vdd).head()
    if arc.data and arc.data != arc.pin:
        data = Waveform(q_start, vdd).ramp(SETTLED * NS, fast * NS, levels.get(arc.data, 1 - q_start))
        others.append((arc.data, data.pwl()))

    # time the output from the opening edge, or from the closing edge of the pulse
    opening = "rise" if level else "fall"
    closing = "fall" if level else "rise"
    trig_edge = opening if table.timed_from == "opening" else closing
    fields.update(search.judge(table, context, arc.output, arc.pin, trig_edge, context.constraint_load))
    fields.update(
        others=others, head=head, open=search.seconds(OPEN),
        rest=f"{rest * vdd:g}", level=f"{level * vdd:g}", ramp=search.seconds(ramp),
        reference=search.seconds(max(reference or 0.0, reference_offset(arc, point, table, context))),
        td=search.seconds(OPEN - 0.05), tail=search.seconds(settle(context.constraint_load)))
    return fields


def state_text(state):
    return " ".join(f"{pin}={level}" for pin, level in state)


def block(arc, points, context, starts=None, tables=None):
    return search.block("pulse.sp.j2", schedule, reference_offset, reference_key, arc, points, context, starts,
                        tables)


collect = search.collect
details = search.details

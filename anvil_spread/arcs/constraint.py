"""Setup, hold, recovery and removal"""

from ..config import HISTORY
from ..errors import StudyError
from ..stimulus import Waveform, steady
from . import NS, SET_UP_END, SET_UP_START, SETTLED, search, settle

READY = SETTLED + 0.4  # ns; the set-up pulse and the data pin's first move are over by then
EARLY = ("setup", "recovery")   # checks whose constrained edge comes before the clock
LATE = ("hold", "removal")


def reference_offset(arc, point, table, context):
    """The offset of a point's reference run: both full ramps and the margin."""
    return context.ramp(point.x) + context.ramp(point.y) + float(context.search["margin"])


def reference_key(arc, point, table):
    """The slew that a reference run depends on: the data pin's where the pushout is timed from the data edge
    of a transparent latch, else the clock's, because the other edge has settled long before."""
    return point.y if table.criterion == "pushout" and table.timed_from == "data" else point.x


def schedule(arc, point, table, context, start=None, state=(), reference=None):
    """One search: clock slew point.x, constrained pin slew point.y; reference overrides the point's own
    reference offset with that of the group it shares its reference run with. A state's history sets what the
    cell stored before the measurement."""
    table, levels = arc.at_state(table, state)
    history = dict(state).get(HISTORY)
    if levels:
        raise StudyError(f"{arc.key}: a constraint arc holds its side pins by `side`, not by side states")
    vdd = context.vdd
    if arc.check not in EARLY + LATE:
        raise StudyError(f"{arc.key}: a constraint arc is setup, hold, recovery or removal, not {arc.timing_type}")
    if not arc.timing_type.endswith("_rising"):
        raise StudyError(f"{arc.key}: only rising clock edges are built")
    early = arc.check in EARLY
    old, new = (0, 1) if table.name == "rise_constraint" else (1, 0)
    fast = context.ramp(context.fast_slew)
    clock_ramp = context.ramp(point.x)
    data_ramp = context.ramp(point.y)
    fields, (lowest, highest) = search.bracket(context, pulse=False, start=start)

    # Place the reference a margin of both full ramps plus a fixed time from the clock edge.
    own = reference_offset(arc, point, table, context)
    reference = own if reference is None else max(reference, own)

    # place the clock after the set-up pulse
    lead = max(reference, highest) if early else max(-lowest, 0.0)
    clock_mid = READY + max(data_ramp / 2 + lead, clock_ramp / 2)
    clock_start = clock_mid - clock_ramp / 2

    # set the output's starting level and the pins' old levels
    q_start = table.q_start
    others = [(pin, steady(level, vdd)) for pin, level in arc.side]
    clock = Waveform(0, vdd)
    if arc.selects:
        # A select pin: the set-up pulse stores the output's level from every selectable data pin, then the
        # one the check protects moves to the other level, so that the value stored decides the output.
        if table.differs not in arc.selects:
            raise StudyError(f"{arc.key} {table.name}: every data pin {arc.pin} selects ({', '.join(arc.selects)}) "
                             f"equals the output's level, so the check protects nothing; name the one that "
                             f"differs")
        clock.ramp(SET_UP_START * NS, fast * NS, 1).ramp(SET_UP_END * NS, fast * NS, 0)
        stored = old if arc.store is None else arc.store
        constrained = Waveform(stored, vdd).ramp(SETTLED * NS, fast * NS, old)
        for pin in arc.selects:
            level = 1 - q_start if pin == table.differs else q_start
            others.append((pin, Waveform(q_start, vdd).ramp(SETTLED * NS, fast * NS, level).pwl()))
    elif arc.data == arc.pin:
        if history == "dc":
            # no set-up pulse: the cell starts in the DC steady state of the pins' old levels
            constrained = Waveform(old, vdd)
        else:
            # The set-up pulse stores a level, the pin then moves to its old level: a latch or clock gate,
            # open by then, takes it, and a node that floats while it is open keeps the charge of the level
            # stored. Without a history the pulse stores the output's starting level.
            stored = q_start if history is None else stored_level(history)
            clock.ramp(SET_UP_START * NS, fast * NS, 1).ramp(SET_UP_END * NS, fast * NS, 0)
            constrained = Waveform(stored, vdd).ramp(SETTLED * NS, fast * NS, old)
    elif history in (None, "dc"):
        # Start an asynchronous pin asserted, so that the cell begins in the DC steady state of its levels.
        constrained = Waveform(old, vdd)
        if arc.data:
            others.append((arc.data, steady(1 - q_start, vdd)))
    else:
        # The set-up pulse stores a level with the asynchronous pin released, which is then asserted while the
        # data pin moves to its level.
        if not arc.data:
            raise StudyError(f"{arc.key}: history {history} needs the data pin that stores a level")
        clock.ramp(SET_UP_START * NS, fast * NS, 1).ramp(SET_UP_END * NS, fast * NS, 0)
        constrained = Waveform(new, vdd).ramp(SETTLED * NS, fast * NS, old)
        others.append((arc.data, Waveform(stored_level(history), vdd).ramp(SETTLED * NS, fast * NS,
                                                                           1 - q_start).pwl()))
    clock.ramp(clock_start * NS, clock_ramp * NS, 1)

    tail = settle(context.constraint_load)
    stop = clock_start + clock_ramp + tail

    # A gated clock must hold its pulse until the clock falls, so the clock falls once it has settled.
    until = None
    if arc.gated:
        fall = stop
        clock.ramp(fall * NS, clock_ramp * NS, 0)
        until = fall
        stop = fall + clock_ramp + tail

    # time the pushout from the clock, or from the data edge that a transparent latch passes
    if table.timed_from == "data":
        trigger, trigger_edge, td = arc.pin, "rise" if new else "fall", f"edge - {search.seconds(0.05)}"
    else:
        trigger, trigger_edge, td = arc.related_pin, "rise", search.seconds(clock_start - 0.05)
    fields.update(search.judge(table, context, arc.output, trigger, trigger_edge, context.constraint_load,
                               until=until))
    fields.update(
        clock=clock.pwl(), others=others,
        base=search.seconds(clock_mid - data_ramp / 2), sign="-" if early else "+",
        ramp=search.seconds(data_ramp), head=constrained.head(), old=f"{old * vdd:g}", new=f"{new * vdd:g}",
        reference=search.seconds(reference), td=td, stop=search.seconds(stop), tail=search.seconds(tail))
    return fields


def stored_level(history):
    """The level a set-up pulse stores in a history."""
    levels = {"stored_0": 0, "stored_1": 1}
    if history not in levels:
        raise StudyError(f"history {history!r} stores no level; it is one of {', '.join(levels)}")
    return levels[history]


def block(arc, points, context, starts=None, tables=None):
    return search.block("constraint.sp.j2", schedule, reference_offset, reference_key, arc, points, context, starts,
                        tables)


collect = search.collect
details = search.details

"""Input to output delay and transition through a transparent path"""

from ..decks import render
from ..errors import StudyError
from ..stimulus import Waveform, steady
from . import NS, PF, Block, settle, transient
from .edge import TABLES, collect  # noqa: F401, the tables and their reading are the edge kind's

FIRST = 0.5  # ns; the side pins' levels have settled by then


def schedule(arc, point, context):
    """Raise the related pin with the point's slew, then lower it, the side pins held steady."""
    if arc.timing_type != "combinational" or arc.timing_sense != "positive_unate":
        raise StudyError(f"{arc.key}: only positive_unate combinational arcs are built, "
                         f"not {arc.timing_sense} {arc.timing_type}")
    vdd = context.vdd
    ramp = context.ramp(point.x)
    wait = settle(point.y)

    # rise, then fall once the output has settled
    second = FIRST + ramp + wait
    related = Waveform(0, vdd).ramp(FIRST * NS, ramp * NS, 1).ramp(second * NS, ramp * NS, 0)
    stop = second + ramp + wait
    return dict(name=point.name, related=related.pwl(),
                side=[(pin, steady(level, vdd)) for pin, level in arc.side],
                load=f"{point.y * PF:.6e}", first=f"{FIRST * NS:.6e}", second=f"{second * NS:.6e}",
                **transient(stop))


def block(arc, points, context):
    text = render("combinational.sp.j2", arc=arc, th=context.th,
                  points=[schedule(arc, point, context) for point in points])
    return Block(text, [f"{point.name}.{table}" for point in points for table in TABLES])


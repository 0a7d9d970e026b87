"""Transient budget of a CI run"""

import argparse
import json
import math
import sys
import tomllib
from pathlib import Path

# commands the Makefile times, by time file
TIMED = (("extract", "signoff extract"), ("tests", "pytest"), ("signoff", "signoff run"))
# phases of a CI run in order, each timed by the Makefile (a time file) or by anvil-spread (a step)
PHASES = (("set-up", "time", "setup"), ("extract", "time", "extract"), ("devices", "step", "devices"),
          ("models", "step", "models"), ("characterise", "step", "characterise"), ("liberty", "step", "liberty"),
          ("check", "step", "check"), ("report", "step", "report"), ("tests", "time", "tests"),
          ("signoff", "time", "signoff"))
NOT_COUNTED = "not counted"
NOT_RUN = "not run"
UNREADABLE = "unreadable"
# a study part whose core-seconds fall in another part's, such as the timed path's in the check's
NOT_RECORDED = "not recorded"


class BudgetError(Exception):
    pass


def whole(value):
    return isinstance(value, int) and not isinstance(value, bool) and value >= 0


def read_limit(study):
    """The transient limit of table [budget] in study.toml."""
    try:
        with open(study, "rb") as handle:
            limit = tomllib.load(handle)["budget"]["transients"]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise BudgetError(f"no transient budget in {study} ({type(error).__name__}: {error})") from None
    if not whole(limit):
        raise BudgetError(f"{study}: budget transients = {limit!r} is not a whole number")
    return limit


def read_json(path, missing):
    """The JSON of a file the study wrote; a missing or unreadable file raises, saying what is then missing."""
    try:
        return json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing, so {missing}") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path} is unreadable ({error})") from None


def read_transients(report):
    """Transients of each part the study counted; a missing or garbled file raises."""
    path = Path(report) / "transients.json"
    counts = read_json(path, "the transients were not counted")
    if not isinstance(counts, dict) or not counts:
        raise BudgetError(f"{path} holds no parts")
    for part, count in counts.items():
        if not whole(count):
            raise BudgetError(f"{path}: part {part} has {count!r} transients, not a whole number")
    return counts


def read_seconds(report):
    """Core-seconds of each part the study recorded; nothing when the file is missing, and a garbled file
    raises."""
    path = Path(report) / "core_seconds.json"
    if not path.is_file():
        return {}
    try:
        seconds = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path} is unreadable ({error})") from None
    if not isinstance(seconds, dict):
        raise BudgetError(f"{path} holds no parts")
    for part, value in seconds.items():
        if not seconds_value(value):
            raise BudgetError(f"{path}: part {part} has {value!r} core-seconds, not a number of at least 0")
    return seconds


def seconds_value(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)
            and value >= 0)


def read_times(path):
    """(core-seconds, wall seconds) from the last line of a time file, `user system wall`, or None when the file
    is missing; a garbled file raises."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text(errors="replace").split("\n")
    last = [line for line in lines if line.strip()][-1:] or [""]
    try:
        user, system, wall = (float(value) for value in last[0].split())
    except ValueError:
        raise BudgetError(f"{path}: last line {last[0]!r} is not user, system and wall seconds") from None
    if not all(seconds_value(value) for value in (user, system, wall)):
        raise BudgetError(f"{path}: last line {last[0]!r} holds a negative or non-finite time")
    return user + system, wall


def read_steps(report):
    """{step: (core-seconds, wall seconds)} of the study steps anvil-spread ran; a missing or garbled file
    raises."""
    path = Path(report) / "step_seconds.json"
    steps = read_json(path, "the wall seconds of the study steps were not recorded")
    if not isinstance(steps, dict) or not steps:
        raise BudgetError(f"{path} holds no steps")
    found = {}
    for step, entry in steps.items():
        if (not isinstance(entry, dict) or set(entry) != {"wall", "core"}
                or not all(seconds_value(entry[key]) for key in ("wall", "core"))):
            raise BudgetError(f"{path}: step {step} has {entry!r}, not wall and core seconds of at least 0")
        found[step] = (float(entry["core"]), float(entry["wall"]))
    return found


def _noted(read, problems, empty):
    """read(), or empty with the reason noted in problems when it raises; without problems, it raises."""
    try:
        return read()
    except BudgetError as error:
        if problems is None:
            raise
        problems.append(str(error))
        return empty


def rows(report, counts, problems=None):
    """(part, transients or NOT_COUNTED, core-seconds or a reason) for the study's parts and the timed commands;
    an unreadable file is noted in problems, or raises without it."""
    seconds = _noted(lambda: read_seconds(report), problems, {})
    table = [(part, counts.get(part, NOT_COUNTED), seconds.get(part, NOT_RECORDED))
             for part in sorted(set(counts) | set(seconds))]
    for name, label in TIMED:
        times = _noted(lambda: read_times(Path(report) / f"{name}.time"), problems, UNREADABLE)
        table.append((label, NOT_COUNTED, times[0] if isinstance(times, tuple) else times))
    return table


def phase_rows(report, steps, problems=None):
    """(phase, core-seconds, wall seconds) of every phase; both are NOT_RUN for a phase that did not run and
    UNREADABLE for a garbled time file, which is noted in problems, or raises without it."""
    table = []
    for phase, source, name in PHASES:
        if source == "time":
            times = _noted(lambda: read_times(Path(report) / f"{name}.time"), problems, UNREADABLE)
        else:
            times = steps.get(name)
        if not isinstance(times, tuple):
            times = (times or NOT_RUN,) * 2
        table.append((phase, *times))
    return table


def _busy(core, wall):
    return f"{core / wall:6.1f}" if wall > 0 else f"{'':>6}"


def render_phases(table):
    """Lines of the phase table, wall seconds beside core-seconds and the cores kept busy, with its totals."""
    width = max([len(phase) for phase, _, _ in table] + [len("total")])
    lines = [f"{'phase':<{width}}  {'wall-s':>10}  {'core-s':>10}  {'cores':>6}"]
    for phase, core, wall in table:
        if isinstance(wall, str):
            lines.append(f"{phase:<{width}}  {wall:>10}  {core:>10}  {'':>6}")
        else:
            lines.append(f"{phase:<{width}}  {wall:10.0f}  {core:10.0f}  {_busy(core, wall)}")
    timed = [(core, wall) for _, core, wall in table if not isinstance(wall, str)]
    core = sum(core for core, _ in timed)
    wall = sum(wall for _, wall in timed)
    lines.append(f"{'total':<{width}}  {wall:10.0f}  {core:10.0f}  {_busy(core, wall)}")
    return lines


def total_transients(table):
    return sum(count for _, count, _ in table if count != NOT_COUNTED)


def render(table):
    """Lines of the table and its totals."""
    width = max([len(part) for part, _, _ in table] + [len("total")])
    lines = [f"{'part':<{width}}  {'transients':>11}  {'core-s':>10}"]
    for part, count, seconds in table:
        shown_count = f"{count:>11,}" if count != NOT_COUNTED else f"{NOT_COUNTED:>11}"
        shown_seconds = f"{seconds:10.0f}" if isinstance(seconds, (int, float)) else f"{seconds or NOT_RUN:>10}"
        lines.append(f"{part:<{width}}  {shown_count}  {shown_seconds}")
    spent = sum(seconds for _, _, seconds in table if isinstance(seconds, (int, float)))
    lines.append(f"{'total':<{width}}  {total_transients(table):>11,}  {spent:10.0f}")
    return lines


def verdict(total, limit):
    """None when the total is within the limit, otherwise why it fails."""
    if total > limit:
        return f"the CI profile ran {total:,} transients, more than the budget of {limit:,}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(
        description="Transients, core-seconds and wall seconds of a CI run, checked against the budget")
    parser.add_argument("report", help="report folder of the build (build/report)")
    parser.add_argument("--study", default="study.toml", help="study file holding [budget] (default: ./study.toml)")
    arguments = parser.parse_args(argv)

    # read the counts; the tables are printed even when a file is missing or garbled
    problems = []
    counts = _noted(lambda: read_transients(arguments.report), problems, {})
    table = rows(arguments.report, counts, problems)
    print("\n".join(render(table)))

    # wall seconds of each phase beside its core-seconds
    steps = _noted(lambda: read_steps(arguments.report), problems, {})
    print()
    print("\n".join(render_phases(phase_rows(arguments.report, steps, problems))))

    # judge the counted total
    if not problems:
        limit = _noted(lambda: read_limit(arguments.study), problems, None)
    if not problems:
        problems += [problem for problem in [verdict(total_transients(table), limit)] if problem]
    if problems:
        for problem in dict.fromkeys(problems):
            print(f"ci: {problem}")
        return 1
    print(f"ci: {total_transients(table):,} transients within the budget of {limit:,}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

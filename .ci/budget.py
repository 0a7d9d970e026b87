"""Transient budget of a CI run"""

import argparse
import json
import sys
import tomllib
from pathlib import Path

# commands the Makefile times, by time file
TIMED = (("extract", "signoff extract"), ("tests", "pytest"), ("signoff", "signoff run"))
NOT_COUNTED = "not counted"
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


def read_transients(report):
    """Transients of each part the study counted; a missing or garbled file raises."""
    path = Path(report) / "transients.json"
    try:
        counts = json.loads(path.read_text())
    except FileNotFoundError:
        raise BudgetError(f"{path} is missing, so the transients were not counted") from None
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        raise BudgetError(f"{path} is unreadable ({error})") from None
    if not isinstance(counts, dict) or not counts:
        raise BudgetError(f"{path} holds no parts")
    for part, count in counts.items():
        if not whole(count):
            raise BudgetError(f"{path}: part {part} has {count!r} transients, not a whole number")
    return counts


def read_seconds(report):
    """Core-seconds of each part the study recorded; nothing when the file is missing or garbled."""
    path = Path(report) / "core_seconds.json"
    if not path.is_file():
        return {}
    try:
        seconds = json.loads(path.read_text())
    except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
        print(f"ci: {path} is unreadable ({error}); its core-seconds are left out")
        return {}
    if not isinstance(seconds, dict):
        print(f"ci: {path} holds no parts; its core-seconds are left out")
        return {}
    return seconds


def read_time(path):
    """User plus system seconds from the last line of a time file, or None when it is missing or holds no times."""
    path = Path(path)
    if not path.is_file():
        return None
    lines = path.read_text(errors="replace").split("\n")
    last = [line for line in lines if line.strip()][-1:] or [""]
    try:
        user, system = (float(value) for value in last[0].split())
    except ValueError:
        return None
    return user + system


def rows(report, counts):
    """(part, transients or NOT_COUNTED, core-seconds or None) for the study's parts and the timed commands."""
    seconds = read_seconds(report)
    table = [(part, counts.get(part, NOT_COUNTED), seconds.get(part, NOT_RECORDED))
             for part in sorted(set(counts) | set(seconds))]
    for name, label in TIMED:
        table.append((label, NOT_COUNTED, read_time(Path(report) / f"{name}.time")))
    return table


def total_transients(table):
    return sum(count for _, count, _ in table if count != NOT_COUNTED)


def render(table):
    """Lines of the table and its totals."""
    width = max([len(part) for part, _, _ in table] + [len("total")])
    lines = [f"{'part':<{width}}  {'transients':>11}  {'core-s':>8}"]
    for part, count, seconds in table:
        shown_count = f"{count:>11,}" if count != NOT_COUNTED else f"{NOT_COUNTED:>11}"
        shown_seconds = f"{seconds:8.0f}" if isinstance(seconds, (int, float)) else f"{seconds or 'not run':>8}"
        lines.append(f"{part:<{width}}  {shown_count}  {shown_seconds}")
    spent = sum(seconds for _, _, seconds in table if isinstance(seconds, (int, float)))
    lines.append(f"{'total':<{width}}  {total_transients(table):>11,}  {spent:8.0f}")
    return lines


def verdict(total, limit):
    """None when the total is within the limit, otherwise why it fails."""
    if total > limit:
        return f"the CI profile ran {total:,} transients, more than the budget of {limit:,}"
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transients and core-seconds of a CI run, checked against the budget")
    parser.add_argument("report", help="report folder of the build (build/report)")
    parser.add_argument("--study", default="study.toml", help="study file holding [budget] (default: ./study.toml)")
    arguments = parser.parse_args(argv)

    # read the counts; the table is printed even when they are missing
    problem = None
    try:
        counts = read_transients(arguments.report)
    except BudgetError as error:
        counts = {}
        problem = str(error)
    table = rows(arguments.report, counts)
    print("\n".join(render(table)))
    if problem is None:
        try:
            limit = read_limit(arguments.study)
        except BudgetError as error:
            problem = str(error)

    # judge the counted total
    if problem is None:
        problem = verdict(total_transients(table), limit)
    if problem is not None:
        print(f"ci: {problem}")
        return 1
    print(f"ci: {total_transients(table):,} transients within the budget of {limit:,}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

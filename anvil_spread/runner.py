"""Deck runs, cache and run folders"""

import hashlib
import json
import math
import os
import queue
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass, field
from pathlib import Path

from .errors import RunError, StudyError

# ngspice start-up settings, the same as the sign-off decks use
SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
set numdgt=10
set ngbehavior=hsa
"""

_RESULT = re.compile(r"^(\S+) = (.*)$")


@dataclass
class Deck:
    label: str
    text: str
    names: list

    @property
    def key(self):
        return hashlib.sha256((SPICEINIT + self.text).encode()).hexdigest()


@dataclass
class Outcome:
    measurements: dict
    cpu_seconds: float
    cached: bool


@dataclass
class Tally:
    """Core-seconds of the runs made now, and transients of every deck cached or run, by part."""

    parts: dict = field(default_factory=dict)
    transients: dict = field(default_factory=dict)

    def add(self, part, seconds):
        self.parts[part] = self.parts.get(part, 0.0) + seconds

    def count(self, part, transients):
        self.transients[part] = self.transients.get(part, 0) + transients


def parse(output, names, label):
    """Pick every expected `name = value` line; each must appear once, as a finite number."""
    found = {}
    wanted = set(names)
    for line in output.splitlines():
        match = _RESULT.match(line.strip())
        if not match or match.group(1) not in wanted:
            continue
        name, text = match.groups()
        if name in found:
            raise RunError(f"{label}: measurement {name} printed twice")
        found[name] = text.strip()
    missing = [name for name in names if name not in found]
    if missing:
        shown = ", ".join(missing[:5]) + (f" and {len(missing) - 5} more" if len(missing) > 5 else "")
        raise RunError(f"{label}: measurement missing: {shown}")
    values = {}
    for name in names:
        try:
            value = float(found[name])
        except ValueError:
            raise RunError(f"{label}: measurement {name} is not a number: {found[name]!r}") from None
        if not math.isfinite(value):
            raise RunError(f"{label}: measurement {name} is not a number: {found[name]!r}")
        values[name] = value
    return values


def transients(measurements, label):
    """The deck's count of tran analyses, a whole number of 0 or more."""
    value = measurements["transients"]
    if not (float(value).is_integer() and value >= 0):
        raise RunError(f"{label}: transients = {value!r} is not a whole number of 0 or more")
    return int(value)


def _number(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def entry_problem(entry):
    """Why a decoded cache entry can't be used, or None when it can."""
    if not isinstance(entry, dict):
        return f"a JSON {type(entry).__name__}, not an object"
    measurements = entry.get("measurements")
    if not isinstance(measurements, dict):
        return "no measurements mapping"
    for name, value in measurements.items():
        if not _number(value):
            return f"measurement {name} is not a number"
    if not _number(entry.get("cpu_seconds")):
        return "no cpu_seconds"
    return None


class Cache:
    def __init__(self, folder, stream=None):
        self.folder = Path(folder)
        self.stream = stream

    def path(self, key):
        return self.folder / key[:2] / f"{key}.json"

    def get(self, deck):
        path = self.path(deck.key)
        if not path.is_file():
            return None

        # An entry cut short by a killed run, or garbled otherwise, is left in place and counts as
        # absent: put() replaces it once the deck has run again.
        try:
            entry = json.loads(path.read_text())
            problem = entry_problem(entry)
        except (OSError, UnicodeDecodeError, json.JSONDecodeError) as error:
            problem = str(error)
        if problem is not None:
            shown = path.relative_to(Path.cwd()) if path.is_relative_to(Path.cwd()) else path
            print(f"cache: entry {shown} of {deck.label} is unreadable ({problem}); the deck runs again",
                  file=self.stream or sys.stdout, flush=True)
            return None

        if set(entry["measurements"]) != set(deck.names):
            return None
        return entry

    def put(self, deck, measurements, cpu_seconds):
        path = self.path(deck.key)
        path.parent.mkdir(parents=True, exist_ok=True)
        entry = {"label": deck.label, "measurements": measurements, "cpu_seconds": cpu_seconds}
        temporary = path.with_suffix(".tmp")
        temporary.write_text(json.dumps(entry, indent=0, sort_keys=True))
        os.replace(temporary, path)


def ngspice(folder, deck):
    """Run one deck in a run folder; return its output and the CPU seconds it took."""
    folder = Path(folder)
    (folder / ".spiceinit").write_text(SPICEINIT)
    (folder / "deck.sp").write_text(deck.text)
    executable = shutil.which("ngspice")
    if executable is None:
        raise RunError("ngspice not found on PATH")
    # Keep ngspice's notes apart: stderr is unbuffered, so its lines would land inside the measurements
    # that stdout prints.
    with open(folder / "run.log", "w") as log, open(folder / "run.err", "w") as notes:
        process = subprocess.Popen([executable, "-b", "deck.sp"], cwd=folder, stdout=log,
                                   stderr=notes, stdin=subprocess.DEVNULL,
                                   env={**os.environ, "OMP_NUM_THREADS": "1"})
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    output = (folder / "run.log").read_text(errors="replace")
    if process.returncode != 0:
        raise RunError(f"{deck.label}: ngspice exited with {process.returncode}")
    return output, usage.ru_utime + usage.ru_stime


def keep_failure(build, deck, folder, error):
    """Copy a failed deck and its log where the user can rerun it."""
    target = Path(build) / "failed" / deck.label.replace("/", "__")
    target.mkdir(parents=True, exist_ok=True)
    (target / "deck.sp").write_text(deck.text)
    (target / ".spiceinit").write_text(SPICEINIT)
    for name in ("run.log", "run.err"):
        log = Path(folder) / name
        if log.is_file():
            shutil.copy(log, target / name)
    (target / "error.txt").write_text(str(error) + "\n")
    return target


def run(decks, build, jobs=None, tally=None, part="runs", stream=None):
    """Run every deck not in the cache; return measurements by label. Failures raise after all finish."""
    stream = stream or sys.stdout
    build = Path(build)
    cache = Cache(build / "cache", stream)
    labels = [deck.label for deck in decks]
    if len(set(labels)) != len(labels):
        raise RunError("two decks share a label")
    for deck in decks:
        if "transients" not in deck.names:
            raise RunError(f"{deck.label}: the deck does not count its transients (no transients in its names)")

    # take what the cache holds
    results = {}
    todo = []
    for deck in decks:
        entry = cache.get(deck)
        if entry is None:
            todo.append(deck)
        else:
            transients(entry["measurements"], deck.label)
            results[deck.label] = Outcome(entry["measurements"], entry["cpu_seconds"], True)
    jobs = max(1, jobs or os.cpu_count() or 1)
    print(f"{part}: {len(decks)} decks, {len(decks) - len(todo)} in the cache, {len(todo)} to run "
          f"on {min(jobs, max(1, len(todo)))} workers", file=stream, flush=True)
    if not todo:
        if tally is not None:
            tally.add(part, 0.0)
            tally.count(part, sum(transients(outcome.measurements, label) for label, outcome in results.items()))
        return {label: outcome.measurements for label, outcome in results.items()}

    # one run folder a worker, named by process so that two runs in one build never share one
    folders = queue.Queue()
    workers = []
    for index in range(min(jobs, len(todo))):
        folder = build / "runs" / f"worker-{os.getpid()}-{index}"
        folder.mkdir(parents=True, exist_ok=True)
        folders.put(folder)
        workers.append(folder)

    def work(deck):
        folder = folders.get()
        try:
            try:
                output, seconds = ngspice(folder, deck)
                measurements = parse(output, deck.names, deck.label)
                transients(measurements, deck.label)
            except RunError as error:
                return deck, None, error, keep_failure(build, deck, folder, error), 0.0
            cache.put(deck, measurements, seconds)
            return deck, measurements, None, None, seconds
        finally:
            folders.put(folder)

    failures = []
    done = 0
    spent = 0.0
    with ThreadPoolExecutor(max_workers=folders.qsize()) as pool:
        futures = [pool.submit(work, deck) for deck in todo]
        for future in as_completed(futures):
            deck, measurements, error, kept, seconds = future.result()
            done += 1
            if error is not None:
                failures.append((deck, error, kept))
                print(f"[{done}/{len(todo)}] FAILED {deck.label}: {error} (deck in {kept})",
                      file=stream, flush=True)
                continue
            spent += seconds
            results[deck.label] = Outcome(measurements, seconds, False)
            print(f"[{done}/{len(todo)}] {deck.label} {seconds:.1f} core-s", file=stream, flush=True)
    for folder in workers:
        shutil.rmtree(folder, ignore_errors=True)
    if tally is not None:
        tally.add(part, spent)
        tally.count(part, sum(transients(outcome.measurements, label) for label, outcome in results.items()))
    if failures:
        lines = [f"{deck.label}: {error} (deck in {kept})" for deck, error, kept in failures]
        raise RunError(f"{len(failures)} of {len(todo)} runs failed:\n  " + "\n  ".join(lines))
    return {label: outcome.measurements for label, outcome in results.items()}


def cached(study, decks, step="characterise"):
    """Measurements of every deck from the cache; a deck not yet run is an error."""
    cache = Cache(study.build / "cache")
    found = {}
    missing = []
    for deck in decks:
        entry = cache.get(deck)
        if entry is None:
            missing.append(deck.label)
        else:
            found[deck.label] = entry["measurements"]
    if missing:
        raise StudyError(f"{len(missing)} decks are not characterised yet (first: {missing[0]}); "
                         f"run `anvil-spread {step}`")
    return found

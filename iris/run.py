"""ngspice runner and cache"""

import contextlib
import hashlib
import json
import math
import os
import re
import resource
import secrets
import shutil
import signal
import subprocess
import sys
import threading
import time
from dataclasses import dataclass, field
from pathlib import Path

from iris import IrisError, named, write_text

OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16 rshunt=1e12"
WORKERS = 2
END = "@end"

# Model-card parameters that BSIM-CMG's OSDI build does not know; ngspice warns and ignores them
KNOWN_MODEL_WARNINGS = {"version", "coremod", "capmod", "nseg"}

# A transient that may end early reports these two lines and nothing else
STOPPED = (re.compile(r"doAnalyses: TRAN:\s+Timestep too small"),
           re.compile(r"^tran simulation\(s\) aborted$"))

# In batch mode ngspice prints every node of the operating point that starts a transient, under
# this title, whether or not the deck saves the node
SOLUTION = "Initial Transient Solution"
SUPPLY = "vdd"
RAIL_MARGIN = 0.1

FAILURE = re.compile(r"warning|error|too small|abort|fail|not found|singular|cannot|can't", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(IrisError):
    """A deck that ngspice did not finish, or whose output is incomplete."""


RUNS_STOPPED = "every ngspice still running was killed and nothing of its deck was cached"


class Stopped(IrisError):
    """The run was stopped by a signal; whatever was still running was killed."""

    def __init__(self, number: int, outcome: str = RUNS_STOPPED):
        self.number = number
        super().__init__(f"stopped by {signal.Signals(number).name}; {outcome}")


@dataclass
class Point:
    index: int
    label: str
    stop: float
    measures: list
    analysis: str = "tran"
    may_stop: bool = False

    # measure name -> (least, largest, what the measure shows), held on every read
    bounds: dict = field(default_factory=dict)


@dataclass
class Deck:
    name: str
    text: str
    inputs: list
    points: list
    osdi: Path | None = None
    meta: dict = field(default_factory=dict)

    def key(self) -> str:
        """SHA-256 of the deck and the bytes of its inputs, wherever the clone lies."""
        text = self.text
        contents = []
        for number, path in enumerate(self.inputs):
            path = Path(path)
            if not path.is_file():
                raise RunError(f"deck {self.name}: input {path} not found")

            # name each input by its place in the list, so that moving the clone keeps the key
            for spelling in sorted({str(path), str(path.resolve())}, key=len, reverse=True):
                text = text.replace(spelling, f"@input{number}@")
            with named(path):
                contents.append(path.read_bytes())
        digest = hashlib.sha256(text.encode())
        for content in contents:
            digest.update(b"\0" + hashlib.sha256(content).digest())
        return digest.hexdigest()


def spiceinit(osdi: Path | None) -> str:
    lines = []
    if osdi is not None:
        lines.append(f"osdi {osdi}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


# Log reading

def _segments(log: str) -> tuple[list, dict, bool]:
    preamble, segments, current, ended = [], {}, None, False
    for line in log.splitlines():
        if line.strip() == END:
            ended, current = True, None
            continue
        match = re.match(r"^@begin (\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            segments[current] = []
            continue
        (segments[current] if current is not None else preamble).append(line)
    return preamble, segments, ended


# ngspice tries these methods in turn when Newton's method fails from its first guess
STEPPING_LINES = {
    "starting": [f"note: starting {step}" for step in ("dynamic gmin stepping",
                                                       "true gmin stepping", "source stepping")]
    + ["note: transient op started"],
    "failed": [f"warning: {step} failed" for step in ("dynamic gmin stepping", "true gmin stepping",
                                                      "spice3 gmin stepping", "source stepping")],
    "completed": [f"note: {step} completed" for step in ("dynamic gmin stepping",
                                                         "true gmin stepping", "source stepping")]
    + ["note: transient op finished successfully"],
}


def _bad_lines(lines: list) -> list:
    bad, in_model_block, number = [], False, 0
    while number < len(lines):
        text = lines[number].strip()
        number += 1

        # an operating point that a later stepping method reached is accepted
        if text.startswith("Warning: singular matrix") or _stepping(text) == "starting":
            end = _recovered(lines, number - 1)
            if end is not None:
                number = end
                continue
        if text.startswith("Warning: Model issue on line"):
            in_model_block = True
            continue
        if in_model_block:
            unknown = re.match(r"^unrecognized parameter \((\w+)\) - ignored$", text)
            if unknown and unknown.group(1).lower() in KNOWN_MODEL_WARNINGS:
                continue
            if unknown:
                bad.append(text)
                continue
            if text.startswith(".model"):
                continue
            in_model_block = False
        if text.startswith("@"):
            continue
        if FAILURE.search(text):
            bad.append(text)
    return bad


def _stepping(text: str) -> str | None:
    """Whether a line starts, fails or completes one of ngspice's operating point methods."""
    lowered = text.lower()
    for kind, lines in STEPPING_LINES.items():
        if lowered in lines:
            return kind
    return None


def _recovered(lines: list, start: int) -> int | None:
    """The line after the stepping method that completed, or None when none did."""
    for number in range(start, len(lines)):
        text = lines[number].strip()
        if not text or text.startswith("Warning: singular matrix"):
            continue
        kind = _stepping(text)
        if kind == "completed":
            return number + 1
        if kind is None:
            return None
    return None


def initial_solutions(lines: list, tag: str) -> list:
    """The node voltages of each initial transient solution in a point's lines."""
    tables, number = [], 0
    while number < len(lines):
        if lines[number].strip() != SOLUTION:
            number += 1
            continue

        # skip the underline and find the column titles
        number += 1
        while number < len(lines) and not lines[number].strip(" -"):
            number += 1
        if number >= len(lines) or lines[number].split() != ["Node", "Voltage"]:
            found = lines[number].strip() if number < len(lines) else "the end of the log"
            raise RunError(f"{tag}: garbled initial transient solution (no column titles, "
                           f"found '{found[:80]}')")
        number += 1
        if number < len(lines) and not lines[number].strip(" -"):
            number += 1

        # read node and value to the first blank line
        table = {}
        while number < len(lines) and lines[number].strip():
            fields = lines[number].split()
            try:
                if len(fields) != 2:
                    raise ValueError
                value = float(fields[1])
            except ValueError:
                raise RunError(f"{tag}: garbled initial transient solution line "
                               f"'{lines[number].strip()[:80]}'") from None
            if not fields[0].endswith("#branch"):
                table[fields[0]] = value
            number += 1
        if not table:
            raise RunError(f"{tag}: initial transient solution without a node")
        tables.append(table)
    return tables


def check_rails(tables: list, tag: str) -> None:
    """Every node of an initial solution within 10 % of VDD of the rails, ground and vdd.

    An operating point reached by gmin stepping, source stepping or the transient operating
    point can put nodes at absurd voltages (DLLx1_ASAP7_75t_R behind 64 segments of M3 at ss
    had h1 at -2.4e12 V), and the transient behind it may still finish. A deck without a node
    vdd has no rails to hold.
    """
    for table in tables:
        vdd = table.get(SUPPLY)
        if vdd is None:
            continue
        margin = RAIL_MARGIN * abs(vdd)
        low, high = min(0.0, vdd) - margin, max(0.0, vdd) + margin
        outside = [(node, value) for node, value in table.items()
                   if not (math.isfinite(value) and low <= value <= high)]
        if outside:
            node, value = outside[0]
            more = f" (and {len(outside) - 1} more nodes)" if len(outside) > 1 else ""
            raise RunError(f"{tag}: node {node} sits at {value:.6g} V in the initial transient "
                           f"solution{more}, more than {100 * RAIL_MARGIN:g} % of VDD beyond the "
                           f"rails of 0 and {vdd:g} V, so the operating point is refused")


def parse_log(deck: Deck, log: str, where: str) -> dict:
    """Accept a deck only when every point reached its stop time and every measure parsed."""
    preamble, segments, ended = _segments(log)

    # a log cut short (a full disk, a killed ngspice) is named before any point is blamed
    if not ended:
        lines = log.splitlines()
        last = lines[-1].strip() if lines else "nothing"
        inside = f", inside point {max(segments)}" if segments else ""
        raise RunError(f"{where}: the log ends early, after {len(lines)} lines{inside} "
                       f"(last line '{last[:80]}'), so ngspice did not reach the end of the deck")
    bad = _bad_lines(preamble)
    if bad:
        raise RunError(f"{where}: ngspice reported '{bad[0]}' before the first point")
    results = {}
    for point in deck.points:
        tag = f"{where}: point {point.index} ({point.label})"
        if point.index not in segments:
            raise RunError(f"{tag}: never started")
        lines = segments[point.index]
        check_rails(initial_solutions(lines, tag), tag)
        stopped = False
        if point.may_stop:
            kept = [line for line in lines if not any(pattern.search(line.strip())
                                                      for pattern in STOPPED)]
            stopped = len(kept) != len(lines)
            lines = kept
        bad = _bad_lines(lines)
        if bad:
            raise RunError(f"{tag}: ngspice reported '{bad[0]}'")
        plot, last, values = None, None, {}
        for line in lines:
            fields = line.split()
            if fields[:1] == ["@point"]:
                if len(fields) != 3 or fields[1] != str(point.index):
                    raise RunError(f"{tag}: garbled marker '{line}'")
                plot = fields[2]
            elif fields[:1] == ["@tlast"]:
                last = _number(fields, tag, line)
            elif fields[:1] == ["@meas"]:
                if len(fields) != 3:
                    raise RunError(f"{tag}: garbled measure '{line}'")
                values[fields[1].lower()] = _number(fields, tag, line)
        if plot is None or not plot.startswith(point.analysis):
            kind = {"tran": "transient", "op": "operating point"}.get(point.analysis,
                                                                       point.analysis)
            raise RunError(f"{tag}: no {kind} plot of its own")

        # the last value of the sweep: time of a transient, frequency of an ac point
        unit = "Hz" if point.analysis == "ac" else "s"
        if last is None and stopped:
            raise RunError(f"{tag}: stopped early and gave no last time")
        if point.analysis != "op" and not stopped and (last is None
                                                       or last < point.stop * (1 - 1e-6)):
            raise RunError(f"{tag}: stopped at {last} {unit}, short of {point.stop} {unit}")
        missing = [name for name in point.measures if name.lower() not in values]
        if missing:
            raise RunError(f"{tag}: measure {missing[0]} did not parse")
        results[point.index] = {name: values[name.lower()] for name in point.measures}
    check_points(deck, results, where)
    return results


def _number(fields: list, tag: str, line: str) -> float:
    text = fields[-1]
    if not NUMBER.match(text):
        raise RunError(f"{tag}: unparsed value in '{line.strip()}'")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"{tag}: non-finite value in '{line.strip()}'")
    return value


def check_points(deck: Deck, points: dict, where: str) -> None:
    """Every point of the deck, every measure, and nothing but finite numbers."""
    expected = {point.index for point in deck.points}
    extra = sorted(set(points) - expected)
    if extra:
        raise RunError(f"{where}: point {extra[0]} is not a point of the deck")
    for point in deck.points:
        tag = f"{where}: point {point.index} ({point.label})"
        values = points.get(point.index)
        if not isinstance(values, dict):
            raise RunError(f"{tag}: no values")
        unknown = sorted(set(values) - set(point.measures))
        if unknown:
            raise RunError(f"{tag}: measure {unknown[0]} is not a measure of the point")
        for name in point.measures:
            value = values.get(name)
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise RunError(f"{tag}: measure {name} is {value!r}, not a number")
            if not math.isfinite(value):
                raise RunError(f"{tag}: measure {name} is {value}, not a finite number")
            if name in point.bounds:
                least, largest, what = point.bounds[name]
                if not least <= value <= largest:
                    raise RunError(f"{tag}: {what} ({name} is {value:.6g}, outside "
                                   f"{least:.6g} to {largest:.6g})")


# Cache

def _entry_digest(key: str, name: str, points: dict) -> str:
    body = json.dumps({"key": key, "name": name, "points": points}, sort_keys=True,
                      allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_entry(path: Path, deck: Deck, key: str, points: dict) -> None:
    stored = {str(index): values for index, values in points.items()}
    entry = {"name": deck.name, "key": key, "points": stored,
             "digest": _entry_digest(key, deck.name, stored)}
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, json.dumps(entry, indent=1, allow_nan=False))


def read_entry(path: Path, deck: Deck, key: str) -> dict:
    """A cache entry's points, checked against its digest and the deck on every read."""
    where = f"cache entry {path} of deck {deck.name}"
    try:
        entry = json.loads(Path(path).read_text())
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise RunError(f"{where} is unreadable ({error})") from error
    if not isinstance(entry, dict):
        raise RunError(f"{where} is garbled (a {type(entry).__name__}, not a table)")
    if sorted(entry) != ["digest", "key", "name", "points"]:
        raise RunError(f"{where} is garbled (fields {', '.join(sorted(entry))})")
    if entry["key"] != key:
        raise RunError(f"{where} belongs to deck {entry['name']} with key {str(entry['key'])[:12]}")
    if not isinstance(entry["name"], str):
        raise RunError(f"{where} is garbled (deck name {entry['name']!r})")

    # The key holds the deck's text and inputs, so an entry serves every deck of that text
    # (two macros that render one deck, for example), and the digest holds the writer's name.
    stored = entry["points"]
    try:
        digest = _entry_digest(key, entry["name"], stored)
    except (TypeError, ValueError) as error:
        raise RunError(f"{where} holds a value that is not a finite number ({error})") from error
    if digest != entry["digest"]:
        raise RunError(f"{where} does not match its digest, so its content was changed")
    if not isinstance(stored, dict) or not all(re.fullmatch(r"\d+", index) for index in stored):
        raise RunError(f"{where} is garbled (point indices)")
    points = {int(index): values for index, values in stored.items()}
    check_points(deck, points, where)
    return points


def _set_aside(path: Path) -> str:
    folder = path.parent / "rejected"
    folder.mkdir(parents=True, exist_ok=True)
    aside = folder / f"{path.stem}.{os.getpid()}.{secrets.token_hex(4)}.json"
    try:
        path.replace(aside)
    except FileNotFoundError:
        return "moved aside by another run"
    return f"moved to {aside}"


# Running

def _ngspice_command(deck_name: str, log_name: str) -> list:
    # ngspice dies with the process that started it, so a killed worker leaves no orphan
    for tool in ("ngspice", "setpriv"):
        if shutil.which(tool) is None:
            raise RunError(f"{tool} is not on PATH")
    return ["setpriv", "--pdeathsig", "KILL", "--", "ngspice", "-b", "-o", log_name, deck_name]


def run_deck(deck: Deck, build: Path) -> dict:
    """Run one deck in this worker's own folder, or return its checked cached result."""
    started = time.monotonic()
    build = Path(build)
    key = deck.key()
    cache = build / "cache" / f"{key}.json"
    notes = []
    if cache.exists():
        try:
            points = read_entry(cache, deck, key)
            return {"name": deck.name, "key": key, "cached": True, "points": points,
                    "notes": notes, "seconds": time.monotonic() - started}
        except RunError as error:
            notes.append(f"{error}; {_set_aside(cache)}, running the deck again")
            _log_usage(build, deck.name, "set aside", 0.0, 0.0, 0)

    # run in the worker's folder
    stem = re.sub(r"[^A-Za-z0-9_.-]+", "_", deck.name)
    command = _ngspice_command(f"{stem}.sp", f"{stem}.log")
    folder = build / "run" / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    deck_path = folder / f"{stem}.sp"
    log_path = folder / f"{stem}.log"
    write_text(folder / ".spiceinit", spiceinit(deck.osdi))
    write_text(deck_path, deck.text)
    log_path.unlink(missing_ok=True)
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    completed = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

    # the children's peak is the worker's largest so far, so it is this deck's own peak only
    # where it rose during the deck
    peak = after.ru_maxrss if after.ru_maxrss > before.ru_maxrss else 0
    with named(log_path):
        log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if completed.returncode != 0:
        said = (completed.stderr or log).strip().splitlines()[-1:]
        raise RunError(f"{deck_path}: ngspice exited {completed.returncode}: {said}")
    points = parse_log(deck, log, str(deck_path))

    # store only what passed
    write_entry(cache, deck, key, points)
    seconds = time.monotonic() - started
    _log_usage(build, deck.name, "ran", seconds, cpu, peak)
    return {"name": deck.name, "key": key, "cached": False, "points": points, "notes": notes,
            "seconds": seconds, "cpu_s": cpu, "peak_kb": peak}


def _log_usage(build: Path, name: str, how: str, seconds: float, cpu: float, peak: int) -> None:
    """One line a deck in build/usage.jsonl, for the full build's CPU and memory figures."""
    line = json.dumps({"deck": name, "how": how, "wall_s": round(seconds, 3),
                       "cpu_s": round(cpu, 3), "peak_kb": peak}) + "\n"

    # a single short append is atomic, so the workers can share the file
    path = Path(build) / "usage.jsonl"
    with named(path), open(path, "a") as stream:
        stream.write(line)


def read_usage(build: Path) -> list:
    """The usage lines of every deck that ran, each checked."""
    path = Path(build) / "usage.jsonl"
    rows = []
    with named(path):
        text = path.read_text()
    for number, line in enumerate(text.splitlines(), 1):
        try:
            row = json.loads(line)
            valid = (sorted(row) == ["cpu_s", "deck", "how", "peak_kb", "wall_s"]
                     and row["how"] in ("ran", "set aside")
                     and all(isinstance(row[key], (int, float)) and not isinstance(row[key], bool)
                             and row[key] >= 0 for key in ("cpu_s", "peak_kb", "wall_s")))
        except (ValueError, TypeError, AttributeError):
            valid = False
        if not valid:
            raise IrisError(f"{path} line {number} is garbled: {line[:80]!r}")
        rows.append(row)
    return rows


@contextlib.contextmanager
def stop_on_sigterm(outcome: str = RUNS_STOPPED):
    """Raise Stopped on SIGTERM, so that the code inside can clean up as on any error."""
    if threading.current_thread() is not threading.main_thread():
        yield
        return

    def stop(number, frame):
        raise Stopped(number, outcome)

    previous = signal.signal(signal.SIGTERM, stop)
    try:
        yield
    finally:
        signal.signal(signal.SIGTERM, previous)


def _report(result: dict, done: int, total: int, progress) -> None:
    for note in result.get("notes", []):
        print(f"iris: {note}", file=sys.stderr, flush=True)
    if progress and "failed" in result:
        progress(f"deck {done}/{total} {result['name']}: FAILED, {result['failed']}")
    elif progress:
        how = ("from the cache" if result["cached"]
               else f"ran, {result['cpu_s']:.1f} s of CPU")
        progress(f"deck {done}/{total} {result['name']}: {how}, {result['seconds']:.1f} s")


def run_decks(decks: list, build: Path, workers: int = WORKERS, progress=None,
              keep_going: bool = False) -> list:
    """Run decks in a pool; SIGTERM kills the workers and their ngspice and caches nothing.

    With keep_going, a deck that fails gives a result that names its failure in place of
    points, and the other decks go on.
    """
    from joblib import Parallel, delayed
    results = [None] * len(decks)
    with stop_on_sigterm():
        if workers <= 1 or len(decks) <= 1:
            for number, deck in enumerate(decks):
                results[number] = _numbered(number, deck, build, keep_going)[1]
                _report(results[number], number + 1, len(decks), progress)
            return results
        pool = Parallel(n_jobs=workers, backend="loky", return_as="generator_unordered")
        finished = pool(delayed(_numbered)(number, deck, build, keep_going)
                        for number, deck in enumerate(decks))

        # closing the generator on a signal or failure makes joblib kill the workers' trees
        try:
            for done, (number, result) in enumerate(finished, 1):
                results[number] = result
                _report(result, done, len(decks), progress)
        finally:
            finished.close()
    return results


def _numbered(number: int, deck: Deck, build: Path, keep_going: bool = False) -> tuple[int, dict]:
    if not keep_going:
        return number, run_deck(deck, build)
    try:
        return number, run_deck(deck, build)
    except RunError as error:
        return number, {"name": deck.name, "cached": False, "failed": str(error), "notes": []}

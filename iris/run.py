"""ngspice runner and cache"""

import hashlib
import json
import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

from iris import IrisError

OPTIONS = "klu method=gear reltol=1e-3 chgtol=1e-16"
WORKERS = 2

# Model-card parameters that BSIM-CMG's OSDI build does not know; ngspice warns and ignores them
KNOWN_MODEL_WARNINGS = {"version", "coremod", "capmod", "nseg"}

FAILURE = re.compile(r"warning|error|too small|abort|fail|not found|singular|cannot|can't", re.I)
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class RunError(IrisError):
    """A deck that ngspice did not finish, or whose output is incomplete."""


@dataclass
class Point:
    index: int
    label: str
    stop: float
    measures: list


@dataclass
class Deck:
    name: str
    text: str
    inputs: list
    points: list
    osdi: Path | None = None
    meta: dict = field(default_factory=dict)

    def key(self) -> str:
        digest = hashlib.sha256(self.text.encode())
        for path in self.inputs:
            path = Path(path)
            if not path.is_file():
                raise RunError(f"deck {self.name}: input {path} not found")
            digest.update(b"\0" + str(path).encode() + b"\0")
            digest.update(path.read_bytes())
        return digest.hexdigest()


def spiceinit(osdi: Path | None) -> str:
    lines = []
    if osdi is not None:
        lines.append(f"osdi {osdi}")
    lines.append("set num_threads=1")
    return "\n".join(lines) + "\n"


def _segments(log: str) -> tuple[list, dict]:
    preamble, segments, current = [], {}, None
    for line in log.splitlines():
        match = re.match(r"^@begin (\d+)\s*$", line)
        if match:
            current = int(match.group(1))
            segments[current] = []
            continue
        (segments[current] if current is not None else preamble).append(line)
    return preamble, segments


def _bad_lines(lines: list) -> list:
    bad, in_model_block = [], False
    for number, line in enumerate(lines):
        text = line.strip()

        # a singular first Newton pass is accepted only when gmin stepping then converged
        if text.startswith("Warning: singular matrix") and _gmin_recovers(lines[number + 1:]):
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


def _gmin_recovers(lines: list) -> bool:
    following = [line.strip() for line in lines if line.strip()]
    if not following or following[0] != "Note: Starting dynamic gmin stepping":
        return False
    for text in following[1:]:
        if text == "Note: Dynamic gmin stepping completed":
            return True
        if not text.startswith("Note:"):
            return False
    return False


def parse_log(deck: Deck, log: str, where: str) -> dict:
    """Accept a deck only when every point reached its stop time and every measure parsed."""
    preamble, segments = _segments(log)
    bad = _bad_lines(preamble)
    if bad:
        raise RunError(f"{where}: ngspice reported '{bad[0]}' before the first point")
    results = {}
    for point in deck.points:
        tag = f"{where}: point {point.index} ({point.label})"
        if point.index not in segments:
            raise RunError(f"{tag}: never started")
        lines = segments[point.index]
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
        if plot is None or not plot.startswith("tran"):
            raise RunError(f"{tag}: no transient plot of its own")
        if last is None or last < point.stop * (1 - 1e-6):
            raise RunError(f"{tag}: stopped at {last} s, short of {point.stop} s")
        missing = [name for name in point.measures if name.lower() not in values]
        if missing:
            raise RunError(f"{tag}: measure {missing[0]} did not parse")
        results[point.index] = {name: values[name.lower()] for name in point.measures}
    return results


def _number(fields: list, tag: str, line: str) -> float:
    text = fields[-1]
    if not NUMBER.match(text):
        raise RunError(f"{tag}: unparsed value in '{line.strip()}'")
    value = float(text)
    if not math.isfinite(value):
        raise RunError(f"{tag}: non-finite value in '{line.strip()}'")
    return value


def run_deck(deck: Deck, build: Path) -> dict:
    """Run one deck in this worker's own folder, or return its cached result."""
    build = Path(build)
    key = deck.key()
    cache = build / "cache" / f"{key}.json"
    if cache.is_file():
        stored = json.loads(cache.read_text())
        return {"name": deck.name, "key": key, "cached": True,
                "points": {int(k): v for k, v in stored["points"].items()}}

    # run in the worker's folder
    folder = build / "run" / f"worker{os.getpid()}"
    folder.mkdir(parents=True, exist_ok=True)
    stem = re.sub(r"[^A-Za-z0-9_.-]+", "_", deck.name)
    deck_path = folder / f"{stem}.sp"
    log_path = folder / f"{stem}.log"
    (folder / ".spiceinit").write_text(spiceinit(deck.osdi))
    deck_path.write_text(deck.text)
    if shutil.which("ngspice") is None:
        raise RunError("ngspice is not on PATH")
    completed = subprocess.run(["ngspice", "-b", "-o", log_path.name, deck_path.name],
                               cwd=folder, capture_output=True, text=True)
    log = log_path.read_text(errors="replace") if log_path.is_file() else ""
    if completed.returncode != 0:
        raise RunError(f"{deck_path}: ngspice exited {completed.returncode}: "
                       f"{(completed.stderr or log).strip().splitlines()[-1:]}")
    points = parse_log(deck, log, str(deck_path))

    # store only what passed
    cache.parent.mkdir(parents=True, exist_ok=True)
    partial = cache.with_suffix(f".part{os.getpid()}")
    partial.write_text(json.dumps({"name": deck.name, "points": points}, indent=1))
    partial.replace(cache)
    return {"name": deck.name, "key": key, "cached": False, "points": points}


def run_decks(decks: list, build: Path, workers: int = WORKERS) -> list:
    from joblib import Parallel, delayed
    if workers <= 1 or len(decks) <= 1:
        return [run_deck(deck, build) for deck in decks]
    return Parallel(n_jobs=workers, backend="loky")(delayed(run_deck)(deck, build) for deck in decks)

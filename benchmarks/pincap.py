"""Pin capacitance run benchmark"""

import shlex
import shutil
import subprocess
import sys
import time
from pathlib import Path

from iris import IrisError, kit, pincap
from iris.run import RunError, parse_log, run_deck, spiceinit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark"
SAMPLE = ["DFFHQNx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]
CORNER = "tt"
WORKERS = 2
RATIO_CELL, RATIO_PIN = "DFFHQNx2_ASAP7_75t_R", "D"
RATIO_GOAL = 3.0
WARM_GOAL_PCT = 5.0


def say(text: str = "") -> None:
    print(text, flush=True)


def met(flag: bool) -> str:
    return "met" if flag else "NOT met"


def sample_decks(build: Path) -> list:
    """The decks that characterise builds for the sample, in the same order and folder."""
    specs = pincap.load_cells()
    decks = []
    for cell in SAMPLE:
        netlist = kit.write_netlist(cell, build / "netlists")
        corner = pincap.Corner.from_kit(CORNER, kit.flavour_of(cell))
        for pin in specs[cell].inputs:
            decks.append(pincap.build_deck(specs[cell], netlist, pin, corner))
    return decks


def run_sample(build: Path) -> tuple[dict, float]:
    started = time.monotonic()
    summary = pincap.characterise(SAMPLE, CORNER, build, WORKERS)
    return summary, time.monotonic() - started


def run_one_worker(decks: list, build: Path) -> float:
    started = time.monotonic()
    for deck in decks:
        began = time.monotonic()
        result = run_deck(deck, build)
        if result["cached"]:
            raise RunError(f"{deck.name}: came from the cache of a fresh folder")
        pincap.records_of(deck, result)
        points = f"{len(deck.points)} point{'s' if len(deck.points) > 1 else ''}"
        say(f"  {deck.name} ({points}): {time.monotonic() - began:.1f} s")
    return time.monotonic() - started


def peak_memory(deck, folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(deck.osdi))
    (folder / "deck.sp").write_text(deck.text)
    completed = subprocess.run(
        ["/usr/bin/time", "-f", "%M", "-o", "memory.txt",
         "ngspice", "-b", "-o", "deck.log", "deck.sp"],
        cwd=folder, capture_output=True, text=True)
    if completed.returncode != 0:
        raise RunError(f"{folder / 'deck.sp'}: ngspice under /usr/bin/time exited "
                       f"{completed.returncode}")

    # a deck that did not finish would understate the peak
    parse_log(deck, (folder / "deck.log").read_text(errors="replace"), str(folder / "deck.sp"))
    lines = (folder / "memory.txt").read_text().split()
    if not lines or not lines[-1].isdigit():
        raise RunError(f"{folder / 'memory.txt'}: no peak resident size")
    return int(lines[-1])


def main() -> int:
    command = shlex.join([sys.executable, *sys.argv])
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    if dirty:
        commit += " (with uncommitted changes)"
    say(f"pincap benchmark: {' '.join(SAMPLE)} at {CORNER}, {WORKERS} workers")
    say(f"  {command}")
    say(f"  commit {commit}")
    say(f"  build {BUILD}")
    shutil.rmtree(BUILD, ignore_errors=True)
    sample = BUILD / "sample"

    # sample decks
    decks = sample_decks(sample)
    points = sum(len(deck.points) for deck in decks)
    instances = sum(len(deck.meta["instances"]) for deck in decks)
    slews = len(pincap.SLEWS_PS)
    largest = max(decks, key=lambda deck: len(deck.meta["instances"]))

    # cold run
    say()
    say(f"cold run: {len(decks)} decks, {points} points ({slews} slews a deck), "
        f"{points} transients over {instances} instances")
    cold, cold_seconds = run_sample(sample)
    if cold["decks"] != len(decks) or cold["points"] != points:
        raise IrisError(f"characterise ran {cold['decks']} decks and {cold['points']} points, "
                        f"expected {len(decks)} and {points}")
    if cold["cached"]:
        raise IrisError(f"cold run took {cold['cached']} decks from the cache")
    cached = len(list((sample / "cache").glob("*.json")))
    if cached != len(decks):
        raise IrisError(f"cold run left {cached} cache entries for {len(decks)} decks")
    say(f"  {cold_seconds:.1f} s wall")

    # one deck a pin against one deck a point
    spec = pincap.cell_spec(RATIO_CELL)
    corner = pincap.Corner.from_kit(CORNER, kit.flavour_of(RATIO_CELL))
    say()
    say(f"{RATIO_CELL} {RATIO_PIN} on one worker, cold cache")
    per_pin_build = BUILD / "per_pin"
    netlist = kit.write_netlist(RATIO_CELL, per_pin_build / "netlists")
    per_pin_decks = [pincap.build_deck(spec, netlist, RATIO_PIN, corner, name="per_pin")]
    say(f"one deck with {slews} slews")
    per_pin_seconds = run_one_worker(per_pin_decks, per_pin_build)
    per_point_build = BUILD / "per_point"
    netlist = kit.write_netlist(RATIO_CELL, per_point_build / "netlists")
    per_point_decks = [pincap.build_deck(spec, netlist, RATIO_PIN, corner, slews_ps=(slew,),
                                         name=f"per_point_{slew}ps")
                       for slew in pincap.SLEWS_PS]
    say(f"{slews} decks of one slew")
    per_point_seconds = run_one_worker(per_point_decks, per_point_build)
    ratio = per_point_seconds / per_pin_seconds
    ratio_met = ratio >= RATIO_GOAL
    say(f"  per pin {per_pin_seconds:.1f} s, per point {per_point_seconds:.1f} s, "
        f"ratio {ratio:.2f}x: goal of at least {RATIO_GOAL:g}x {met(ratio_met)}")

    # warm rerun
    say()
    say("warm rerun of the sample")
    warm, warm_seconds = run_sample(sample)
    share = 100 * warm_seconds / cold_seconds
    warm_met = share < WARM_GOAL_PCT
    say(f"  {warm['cached']} of {len(decks)} decks from the cache")
    say(f"  {warm_seconds:.2f} s wall, {share:.2f} % of the cold run: "
        f"goal under {WARM_GOAL_PCT:g} % {met(warm_met)}")

    # ngspice peak memory
    say()
    say(f"peak memory of {largest.name} ({len(largest.meta['instances'])} instances, "
        f"{len(largest.points)} points) in ngspice")
    kilobytes = peak_memory(largest, BUILD / "memory")
    say(f"  {kilobytes} kB")

    # summary
    rows = [
        ("Measure", "Figure", "Goal", "Met"),
        ("cold run", f"{len(decks)} decks, {points} points, {points} transients, "
                     f"{cold_seconds:.1f} s", "", ""),
        (f"one deck a pin, {RATIO_PIN}", f"{per_pin_seconds:.1f} s", "", ""),
        (f"one deck a point, {RATIO_PIN}", f"{per_point_seconds:.1f} s", "", ""),
        ("per point over per pin", f"{ratio:.2f}x", f">= {RATIO_GOAL:g}x",
         "yes" if ratio_met else "no"),
        ("warm rerun", f"{warm['cached']} of {len(decks)} decks cached, {warm_seconds:.2f} s, "
                       f"{share:.2f} % of cold", f"< {WARM_GOAL_PCT:g} %",
         "yes" if warm_met else "no"),
        ("ngspice peak memory", f"{kilobytes} kB, {largest.meta['cell']} {largest.meta['pin']}",
         "", ""),
    ]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    say()
    say("summary")
    say(f"  command  {command}")
    say(f"  commit   {commit}")
    say(f"  sample   {' '.join(SAMPLE)} at {CORNER}, {WORKERS} workers")
    for number, row in enumerate(rows):
        say("  | " + " | ".join(cell.ljust(width) for cell, width in zip(row, widths)) + " |")
        if number == 0:
            say("  |" + "|".join("-" * (width + 2) for width in widths) + "|")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IrisError as error:
        print(f"pincap benchmark: FAIL {error}", file=sys.stderr, flush=True)
        sys.exit(1)

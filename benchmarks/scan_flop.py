"""Scan flop deck benchmark"""

import importlib.util
import shlex
import shutil
import statistics
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from iris import IrisError, kit, pincap
from iris.run import STEPPING_LINES

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark_scan"
CELL, CORNER = "SDFLx1_ASAP7_75t_SL", "ss"
WORKERS = 4


def pincap_benchmark():
    spec = importlib.util.spec_from_file_location("pincap_benchmark", ROOT / "benchmarks" / "pincap.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def main() -> int:
    bench = pincap_benchmark()
    command = shlex.join([sys.executable, *sys.argv])
    bench.say(f"scan flop benchmark: every deck of {CELL} at {CORNER} in the run sample, "
              f"{WORKERS} at a time, each under /usr/bin/time")
    bench.say(f"  {command}")
    bench.say(f"  commit {bench.commit_of()}")
    shutil.rmtree(BUILD, ignore_errors=True)

    # render the product decks of the run sample
    spec = pincap.cell_spec(CELL)
    netlist = kit.write_netlist(CELL, BUILD / "netlists")
    corner = pincap.Corner.from_kit(CORNER, kit.flavour_of(CELL))
    plan = pincap.load_sample("run").plan(CELL, CORNER, spec)
    decks = [deck for pin in spec.inputs for deck in pincap.pin_decks(spec, netlist, pin, corner, plan[pin])]
    bench.say(f"  {len(decks)} decks, {sum(len(deck.points) for deck in decks)} points")

    # run each deck fresh, and keep its peak memory and how its operating points were reached
    def measure(numbered):
        number, deck = numbered
        folder = BUILD / "runs" / f"{number:04d}"
        kilobytes = bench.peak_memory(deck, folder)
        log = (folder / "deck.log").read_text(errors="replace").lower()
        methods = {line: log.count(line) for line in STEPPING_LINES["completed"] if line in log}
        bench.say(f"  deck {number + 1}/{len(decks)} {deck.name}: {kilobytes} kB, "
                  f"{sum(methods.values())} of {len(deck.points)} operating points by stepping")
        return deck, kilobytes, methods

    with ThreadPoolExecutor(WORKERS) as pool:
        runs = list(pool.map(measure, enumerate(decks)))

    # print the summary
    memory = [kilobytes for _, kilobytes, _ in runs]
    largest = max(runs, key=lambda run: run[1])
    points = sum(len(deck.points) for deck in decks)
    bench.say()
    bench.say("summary")
    bench.say(f"  decks that reached every point: {len(runs)} of {len(decks)}")
    bench.say(f"  peak memory: median {statistics.median(memory):.0f} kB, largest {largest[1]} kB "
              f"({largest[0].name})")
    for line in STEPPING_LINES["completed"]:
        reached = sum(methods.get(line, 0) for _, _, methods in runs)
        users = sum(1 for _, _, methods in runs if line in methods)
        bench.say(f"  operating points after '{line}': {reached} of {points}, in {users} decks")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IrisError as error:
        print(f"scan flop benchmark: FAIL {error}", file=sys.stderr, flush=True)
        sys.exit(1)

"""Pin capacitance deck benchmark"""

import os
import re
import resource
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
CELL, PIN, CORNER = "DFFHQNx2_ASAP7_75t_R", "CLK", "tt"
PLAN = {"slews": list(pincap.SLEWS_PS), "held": True}
LOAD_GOAL_PCT = 5.0
CPU_GOAL = 1.6
WARM_GOAL_PCT = 5.0

# ngspice's rusage counters add up over the session, so a point's figures are the difference
# between the blocks around it
RUSAGE = {"elapsed": "Total elapsed time (seconds)", "timepoints": "Transient timepoints",
          "iterations": "Transient iterations", "analysis": "Total analysis time (seconds)",
          "transient": "Transient analysis time"}


def say(text: str = "") -> None:
    print(text, flush=True)


def count(number: int, noun: str) -> str:
    return f"{number} {noun}{'' if number == 1 else 's'}"


def yes_no(flag: bool) -> str:
    return "yes" if flag else "no"


def commit_of() -> str:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    if not commit:
        raise IrisError(f"{ROOT}: git names no commit")
    dirty = subprocess.run(["git", "status", "--porcelain"], cwd=ROOT, capture_output=True,
                           text=True).stdout.strip()
    return commit + (" (with uncommitted changes)" if dirty else "")


def forms(build: Path) -> dict:
    spec = pincap.cell_spec(CELL)
    netlist = kit.write_netlist(CELL, build / "netlists")
    corner = pincap.Corner.from_kit(CORNER, kit.flavour_of(CELL))

    # render the old form
    old = [pincap.build_deck(spec, netlist, PIN, corner, profile=True)]
    old_product = pincap.build_deck(spec, netlist, PIN, corner)

    # render the product decks again with rusage lines
    product = pincap.pin_decks(spec, netlist, PIN, corner, PLAN)
    new = []
    for deck in product:
        first = deck.meta["instances"][0]
        edge = first["edge"]
        profiled = pincap.build_deck(spec, netlist, PIN, corner, edges=(edge,),
                                     slews_ps=deck.meta["slews"], copies=(first["copy"],),
                                     only={edge: first["label"]}, name=deck.name, profile=True)
        if profiled.text.replace("rusage all\n", "") != deck.text:
            raise IrisError(f"{deck.name}: the profiled deck differs from the product deck "
                            f"beyond its rusage lines")
        new.append(profiled)

    # render parallel states per edge
    per_edge = []
    for edge in pincap.EDGES:
        per_edge.append(pincap.build_deck(spec, netlist, PIN, corner, edges=(edge,),
                                          copies=("full",), profile=True))
        per_edge.append(pincap.build_deck(spec, netlist, PIN, corner, edges=(edge,),
                                          copies=("held",), slews_ps=(pincap.LIBERTY_SLEW_PS,),
                                          profile=True))
    states = sum(len(pincap.states(spec, PIN, edge)) for edge in pincap.EDGES)
    return {"old": old, "new": new, "per_edge": per_edge, "product": product,
            "old_product": old_product, "states": states}


def rusage_blocks(deck, log: str, where: str) -> list:
    """One block a rusage call: before the first point, then after each point."""
    blocks = []
    for line in log.splitlines():
        text = line.strip()
        for key, label in RUSAGE.items():
            if not text.startswith(label + " ="):
                continue
            value = text.split("=", 1)[1].strip()
            if not re.fullmatch(r"\d+(\.\d*)?([eE][-+]?\d+)?", value):
                raise RunError(f"{where}: unparsed rusage line '{text}'")
            if key == "elapsed":
                blocks.append({})
            elif not blocks:
                raise RunError(f"{where}: rusage line '{text}' before any elapsed time")
            if key in blocks[-1]:
                raise RunError(f"{where}: rusage line '{text}' twice in one block")
            blocks[-1][key] = float(value)
    if len(blocks) != len(deck.points) + 1:
        raise RunError(f"{where}: {len(blocks)} rusage blocks for {len(deck.points)} points")
    for number, block in enumerate(blocks):
        missing = [RUSAGE[key] for key in RUSAGE if key not in block]
        if missing:
            raise RunError(f"{where}: rusage block {number} lacks '{missing[0]}'")
    return blocks


def profile_of(deck, blocks: list, where: str) -> dict:
    points = []
    for index, (before, after) in enumerate(zip(blocks, blocks[1:])):
        step = {key: after[key] - before[key] for key in RUSAGE}
        if min(step.values()) < 0:
            raise RunError(f"{where}: a rusage counter fell during point {index + 1}")
        points.append({"slew": deck.meta["slews"][index], "timepoints": int(step["timepoints"]),
                       "iterations": int(step["iterations"]),
                       "op": step["analysis"] - step["transient"],
                       "transient": step["transient"], "elapsed": step["elapsed"]})
    return {"load": blocks[0]["elapsed"], "total": blocks[-1]["elapsed"], "points": points}


def run_form(label: str, decks: list, build: Path) -> list:
    say(f"{label}: {count(len(decks), 'deck')}, "
        f"{count(sum(len(deck.points) for deck in decks), 'point')}, one after another")
    runs = []
    for deck in decks:
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        began = time.monotonic()
        result = run_deck(deck, build)
        wall = time.monotonic() - began
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        if result["cached"]:
            raise RunError(f"{deck.name}: came from the cache of a fresh folder")
        pincap.records_of(deck, result)
        cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)

        # run_deck leaves the log in this process's worker folder, named after the deck
        stem = re.sub(r"[^A-Za-z0-9_.-]+", "_", deck.name)
        log_path = build / "run" / f"worker{os.getpid()}" / f"{stem}.log"
        if not log_path.is_file():
            raise RunError(f"{deck.name}: no log at {log_path}")
        blocks = rusage_blocks(deck, log_path.read_text(errors="replace"), str(log_path))
        profile = profile_of(deck, blocks, str(log_path))
        runs.append({"deck": deck, "cpu": cpu, "wall": wall, "profile": profile})
        say(f"  {deck.name}: {count(len(deck.points), 'point')}, {cpu:.2f} s CPU, "
            f"{wall:.2f} s wall, load {profile['load']:.3f} s of {profile['total']:.3f} s")
    return runs


def print_profile(label: str, runs: list) -> None:
    say(f"profile of the {label}")
    say(f"  {'deck':<60} {'slew ps':>7} {'time points':>11} {'iterations':>10} {'op s':>7} "
        f"{'transient s':>11} {'point s':>8}")
    for run in runs:
        name = run["deck"].name
        say(f"  {name:<60} {'load':>7} {'':>11} {'':>10} {'':>7} {'':>11} "
            f"{run['profile']['load']:>8.3f}")
        for point in run["profile"]["points"]:
            say(f"  {name:<60} {point['slew']:>7} {point['timepoints']:>11} "
                f"{point['iterations']:>10} {point['op']:>7.3f} {point['transient']:>11.3f} "
                f"{point['elapsed']:>8.3f}")


def print_slew_sums(runs: list) -> None:
    say("new form summed over states, by copy and slew")
    say(f"  {'copy':<5} {'slew ps':>7} {'decks':>5} {'time points':>11} {'iterations':>10} "
        f"{'op s':>7} {'transient s':>11} {'point s':>8}")
    sums = {}
    for run in runs:
        copy = run["deck"].meta["instances"][0]["copy"]
        for point in run["profile"]["points"]:
            entry = sums.setdefault((copy, point["slew"]), [0, 0, 0, 0.0, 0.0, 0.0])
            entry[0] += 1
            entry[1] += point["timepoints"]
            entry[2] += point["iterations"]
            entry[3] += point["op"]
            entry[4] += point["transient"]
            entry[5] += point["elapsed"]
    for (copy, slew), entry in sorted(sums.items()):
        decks, timepoints, iterations, op, transient, elapsed = entry
        say(f"  {copy:<5} {slew:>7} {decks:>5} {timepoints:>11} {iterations:>10} {op:>7.3f} "
            f"{transient:>11.3f} {elapsed:>8.3f}")
    load = sum(run["profile"]["load"] for run in runs)
    say(f"  load before the first point, all decks: {load:.3f} s")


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
    commit = commit_of()
    say(f"pincap benchmark: {CELL} {PIN} at {CORNER}, every deck on one worker")
    say(f"  {command}")
    say(f"  commit {commit}")
    say(f"  build {BUILD}")
    shutil.rmtree(BUILD, ignore_errors=True)
    decks = forms(BUILD / "decks")
    states = decks["states"]

    # run every form cold
    runs = {}
    for key, label in (("old", "old form"), ("new", "new form"),
                       ("per_edge", "parallel states per edge")):
        say()
        runs[key] = run_form(label, decks[key], BUILD / key)

    # print the profiles
    say()
    say("operating point = total analysis time less transient analysis time of the point, "
        "so it also holds the analysis setup and the printed initial solution")
    say("load = total elapsed time at the rusage call before the first point")
    say("point = elapsed time between the rusage calls around the point")
    say()
    print_profile("old form", runs["old"])
    say()
    print_profile("new form", runs["new"])
    say()
    print_slew_sums(runs["new"])
    say()
    print_profile("parallel states per edge", runs["per_edge"])

    # compute the load share
    load = sum(run["profile"]["load"] for run in runs["new"])
    total = sum(run["profile"]["total"] for run in runs["new"])
    load_pct = 100 * load / total
    worst = max(runs["new"], key=lambda run: run["profile"]["load"] / run["profile"]["total"])
    worst_pct = 100 * worst["profile"]["load"] / worst["profile"]["total"]
    load_met = load_pct < LOAD_GOAL_PCT
    worst_met = worst_pct < LOAD_GOAL_PCT
    say()
    say(f"load share of the new form: {load:.3f} s of {total:.3f} s, {load_pct:.2f} %, "
        f"largest {worst_pct:.2f} % ({worst['deck'].name})")

    # compute CPU per state and edge
    cpu = {key: sum(run["cpu"] for run in runs[key]) for key in runs}
    per_state = {key: cpu[key] / states for key in cpu}
    ratio = per_state["old"] / per_state["new"]
    edge_ratio = per_state["per_edge"] / per_state["new"]
    cpu_met = ratio >= CPU_GOAL
    say(f"CPU per state and edge over {states} states: old {per_state['old']:.2f} s, "
        f"new {per_state['new']:.2f} s, parallel per edge {per_state['per_edge']:.2f} s")
    say(f"  old over new {ratio:.2f}x, parallel per edge over new {edge_ratio:.2f}x")

    # rerun the new form warm
    say()
    say("warm rerun of the new form")
    cold_seconds = sum(run["wall"] for run in runs["new"])
    began = time.monotonic()
    for deck in decks["new"]:
        if not run_deck(deck, BUILD / "new")["cached"]:
            raise RunError(f"{deck.name}: ran again instead of coming from the cache")
    warm_seconds = time.monotonic() - began
    warm_pct = 100 * warm_seconds / cold_seconds
    warm_met = warm_pct < WARM_GOAL_PCT
    say(f"  {len(decks['new'])} of {len(decks['new'])} decks from the cache, "
        f"{warm_seconds:.2f} s against {cold_seconds:.1f} s cold, {warm_pct:.2f} %")

    # measure ngspice peak memory
    say()
    largest = max(decks["product"], key=lambda deck: (len(deck.meta["instances"]),
                                                      len(deck.points)))
    say(f"peak memory of {largest.name} and of the old-form deck")
    new_kilobytes = peak_memory(largest, BUILD / "memory" / "new")
    old_kilobytes = peak_memory(decks["old_product"], BUILD / "memory" / "old")
    say(f"  new form {new_kilobytes} kB, old form {old_kilobytes} kB")

    # print the summary
    instances = {key: sum(len(deck.meta["instances"]) for deck in decks[key]) for key in runs}
    points = {key: sum(len(deck.points) for deck in decks[key]) for key in runs}
    rows = [("Measure", "Figure", "Goal", "Met")]
    for key, label in (("old", "old form"), ("new", "new form"),
                       ("per_edge", "parallel states per edge")):
        rows.append((f"{label}, CPU", f"{count(len(decks[key]), 'deck')}, "
                                      f"{count(instances[key], 'instance')}, "
                                      f"{count(points[key], 'point')}, {cpu[key]:.1f} s", "", ""))
    rows += [
        ("load share, new form", f"{load_pct:.2f} %", f"< {LOAD_GOAL_PCT:g} %", yes_no(load_met)),
        ("load share, largest new-form deck", f"{worst_pct:.2f} %", f"< {LOAD_GOAL_PCT:g} %",
         yes_no(worst_met)),
        ("CPU per state and edge, old form", f"{per_state['old']:.2f} s", "", ""),
        ("CPU per state and edge, new form", f"{per_state['new']:.2f} s", "", ""),
        ("CPU per state and edge, parallel per edge", f"{per_state['per_edge']:.2f} s", "", ""),
        ("old form over new form", f"{ratio:.2f}x", f">= {CPU_GOAL:g}x", yes_no(cpu_met)),
        ("warm rerun, new form", f"{warm_seconds:.2f} s, {warm_pct:.2f} % of cold",
         f"< {WARM_GOAL_PCT:g} %", yes_no(warm_met)),
        ("ngspice peak memory, largest new-form deck", f"{new_kilobytes} kB", "", ""),
        ("ngspice peak memory, old-form deck", f"{old_kilobytes} kB", "", ""),
    ]
    widths = [max(len(row[column]) for row in rows) for column in range(4)]
    say()
    say("summary")
    say(f"  command  {command}")
    say(f"  commit   {commit}")
    say(f"  pin      {CELL} {PIN} at {CORNER}, {states} states over both edges")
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

"""CPU and memory of a build"""

import argparse
import sys
from pathlib import Path

from iris import ROOT, IrisError
from iris.run import read_usage


def summary(rows: list, depth: int = 1) -> dict:
    """CPU seconds and decks by kind (the first depth parts of the deck's name), and the deck of
    the largest peak memory."""
    kinds = {}
    for row in rows:
        if row["how"] != "ran":
            continue
        kind = "/".join(row["deck"].split("/")[:depth])
        entry = kinds.setdefault(kind, {"decks": 0, "cpu_s": 0.0, "wall_s": 0.0})
        entry["decks"] += 1
        entry["cpu_s"] += row["cpu_s"]
        entry["wall_s"] += row["wall_s"]
    ran = [row for row in rows if row["how"] == "ran"]
    if not ran:
        raise IrisError("the usage log holds no deck that ran")
    largest = max(ran, key=lambda row: (row["peak_kb"], row["deck"]))
    return {"kinds": kinds, "largest": largest,
            "set_aside": sum(1 for row in rows if row["how"] == "set aside")}


def last_runs(rows: list) -> list:
    """The last run of each deck, so that a deck run again after its entry went stale counts
    once."""
    last = {}
    for row in rows:
        if row["how"] == "ran":
            last.pop(row["deck"], None)
            last[row["deck"]] = row
    return list(last.values()) + [row for row in rows if row["how"] != "ran"]


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default=str(ROOT / "build"))
    parser.add_argument("--depth", type=int, default=1,
                        help="parts of the deck name that make a kind (arc/tt/CELL is 3)")
    parser.add_argument("--every", action="store_true",
                        help="count every run of a deck, not only its last")
    args = parser.parse_args(argv)
    try:
        rows = read_usage(Path(args.build))
        found = summary(rows if args.every else last_runs(rows), args.depth)
    except (IrisError, OSError) as error:
        print(f"usage: {error}", file=sys.stderr)
        return 2
    total = 0.0
    print("| Decks | Ran | CPU (s) | Worker time (s) |\n|---|---|---|---|")
    for kind, entry in sorted(found["kinds"].items()):
        total += entry["cpu_s"]
        print(f"| {kind} | {entry['decks']} | {entry['cpu_s']:.1f} | {entry['wall_s']:.1f} |")
    print(f"| all | {sum(entry['decks'] for entry in found['kinds'].values())} "
          f"| {total:.1f} | {sum(e['wall_s'] for e in found['kinds'].values()):.1f} |")
    largest = found["largest"]
    print(f"largest peak memory: {largest['peak_kb']} kB in deck {largest['deck']} "
          f"({largest['cpu_s']:.1f} s of CPU)")
    print(f"cache entries set aside: {found['set_aside']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

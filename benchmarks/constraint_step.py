"""Constraint point against the transient step"""

import argparse
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from iris import IrisError, constraints
from iris.run import read_usage, run_decks

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark_constraint_step"
RUNS = ((20.0, (None, 0.43, 1.0, 2.0)), (5.0, (None, 0.25, 1.0, 2.0)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="constraint_step", description="Run every state of "
                                     "one constraint table at two points with the product's "
                                     "step and with fixed steps, and print the table's value.")
    parser.add_argument("--constraint", default="DFFHQNx2_ASAP7_75t_R/CLK/D/setup_rising")
    parser.add_argument("--table", default="rise_constraint",
                        choices=sorted(constraints.TABLE_EDGES))
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"constraint step benchmark: {args.constraint} {args.table} at {args.corner}",
          flush=True)
    print(f"  {shlex.join([sys.executable, *sys.argv])}")
    print(f"  commit {commit or 'unknown'}")
    shutil.rmtree(BUILD, ignore_errors=True)

    # every state of the table at each slew and step, from a bracket about 0 ps
    constraint = constraints.find_constraint(args.constraint)
    spec, netlist, corner, thresholds = constraints._context(constraint, args.corner, BUILD, {})
    edge = constraints.TABLE_EDGES[args.table]
    states = {state.label: state for when in constraint.groups
              if edge in constraint.edges_of(when)
              for state in constraints.side_states(spec, constraint, edge, when)}
    related = constraints.grid(constraint, args.corner)[1]
    decks, owners = [], []
    for slew, steps in RUNS:
        for step in steps:
            for label, state in states.items():
                deck = constraints.build_deck(spec, netlist, constraint, corner, thresholds,
                                              edge, state, slew, slew if related else None, 0.0,
                                              step_ps=step)
                deck.name += f"/step {step}"
                decks.append(deck)
                owners.append((slew, step, label))
    results = run_decks(decks, BUILD, args.workers)
    cpu = {line["deck"]: line["cpu_s"] for line in read_usage(BUILD) if line["how"] == "ran"}
    print("| Slews (ps) | Step (ps) | " + " | ".join(f"{label} (ps)" for label in states)
          + " | Table (ps) | CPU (s) |")
    print("|---|---|" + "---|" * len(states) + "---|---|")
    rows, first_of = {}, {}
    for deck, (slew, step, label), result in zip(decks, owners, results):
        row = rows.setdefault((slew, step), {"values": {}, "cpu": 0.0})
        row["values"][label] = constraints.value_of(deck, result)

        # a fixed step equal to the product's makes the same deck, which ran once
        row["cpu"] += cpu[first_of.setdefault(deck.text, deck.name)]
    for (slew, step), row in rows.items():
        shown = "product" if step is None else f"{step:g}"
        text = lambda value: "none" if value is None else f"{value:.2f}"
        top = constraints.largest(row["values"])
        values = " | ".join(text(value) for value in row["values"].values())
        print(f"| {slew:g} by {slew:g} | {shown} | {values} "
              f"| {text(None if top is None else row['values'][top])} "
              f"| {row['cpu']:.1f} |", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IrisError as error:
        print(f"constraint step benchmark: FAIL {error}", file=sys.stderr, flush=True)
        sys.exit(1)

"""Charge against tail length for one state"""

import argparse
import shlex
import shutil
import subprocess
import sys
from pathlib import Path

from iris import IrisError, kit, pincap
from iris.run import run_decks

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark_tail"
TAILS_PS = (200, 400, 800, 1600, 3200)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="tail", description="Run one state's full copy with "
                                     "longer tails than the product's and print its charges.")
    parser.add_argument("--cell", default="SDFLx1_ASAP7_75t_SL")
    parser.add_argument("--pin", default="D")
    parser.add_argument("--edge", default="rise", choices=pincap.EDGES)
    parser.add_argument("--state", default="CLK=0 SE=1 SI=0 stored=1")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--slew", type=int, default=80)
    args = parser.parse_args(argv)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"tail benchmark: {args.cell} {args.pin} {args.edge} {args.state} at {args.corner}, "
          f"{args.slew} ps", flush=True)
    print(f"  {shlex.join([sys.executable, *sys.argv])}")
    print(f"  commit {commit or 'unknown'}")
    shutil.rmtree(BUILD, ignore_errors=True)

    # the product's tail first, then longer ones
    spec = pincap.cell_spec(args.cell)
    netlist = kit.write_netlist(args.cell, BUILD / "netlists")
    corner = pincap.Corner.from_kit(args.corner, kit.flavour_of(args.cell))
    print("| Tail (ps) | Total (fF) | Ramp window (fF) | Static current (fF) | To come (%) | Settled |")
    print("|---|---|---|---|---|---|")
    for tail in TAILS_PS:
        deck = pincap.build_deck(spec, netlist, args.pin, corner, edges=(args.edge,),
                                 slews_ps=(args.slew,), copies=("full",),
                                 only={args.edge: args.state}, name=f"tail/{tail}", tail_ps=tail)
        record = pincap.records_of(deck, run_decks([deck], BUILD, 1)[0])[0]
        share = record["settle_share"]
        print(f"| {tail} | {record['total_ff']:.4f} | {record['window_ff']:.4f} "
              f"| {record['leakage_ff']:+.5f} | {100 * share:.2f} "
              f"| {'yes' if pincap.settled(share) else 'no'} |", flush=True)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IrisError as error:
        print(f"tail benchmark: FAIL {error}", file=sys.stderr, flush=True)
        sys.exit(1)

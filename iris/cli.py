"""iris command line"""

import argparse
import subprocess
import sys
import time
from pathlib import Path

from iris import IrisError, kit, liberty, pincap

SAMPLE = ["DFFHQNx2_ASAP7_75t_R", "DLLx1_ASAP7_75t_R"]


def _pincap(args) -> int:
    started = time.monotonic()
    summary = pincap.characterise(args.cells, args.corner, Path(args.build), args.workers)
    for cell, records in summary["cells"].items():
        print(f"{cell} {args.corner}: {len(records)} records")
    print(f"pincap: {summary['decks']} decks, {summary['points']} points, "
          f"{summary['cached']} from cache, {time.monotonic() - started:.1f} s")
    return 0


def _liberty(args) -> int:
    command = f"iris liberty --corner {args.corner}"
    path = liberty.write_library(args.cells, args.corner, Path(args.build), Path(args.out), command)
    print(f"liberty: wrote {path}")
    return 0


def _report(args) -> int:
    from iris.checks import kitref
    median, rows, problems = kitref.run(args.lib, args.corner)
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True,
                            text=True).stdout.strip() or "uncommitted"
    lines = [f"| Cell | Pin | Edge | iris (fF) | kit (fF) | Error (%) |", "|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['cell']} | {row['pin']} | {row['edge']} | {row['ours_ff']:.4f} "
                     f"| {row['kit_ff']:.4f} | {row['error_pct']:+.2f} |")
    records = []
    for cell in sorted({row["cell"] for row in rows}):
        for record in pincap.read_records(Path(args.build), args.corner, cell):
            if record["slew_ps"] == pincap.LIBERTY_SLEW_PS:
                records.append(f"| {cell} | {record['pin']} | {record['edge']} | {record['state']} "
                               f"| {record['total_ff']:.4f} | {record['static_ff']:.4f} "
                               f"| {record['miller_ff']:+.4f} | {record['window_ff']:.4f} |")
    text = TEMPLATE.format(corner=args.corner, commit=commit, median=median,
                           count=len(rows), table="\n".join(lines), lib=args.lib,
                           states="\n".join(records), slew=pincap.LIBERTY_SLEW_PS)
    Path(args.out).write_text(text)
    print(f"report: kit median error {median:.2f} % over {len(rows)} pin edges, wrote {args.out}")
    return 0


TEMPLATE = """# iris-ladder report

## Pin capacitance against the kit

The median error of the per-cell library against the kit's shipped NLDM pin capacitances at
{corner} is {median:.2f} % over {count} pin edges. The limit is 25 % for plain netlists.
These figures were made by `make report` (which runs `iris report --corner {corner} --lib {lib}`)
at commit {commit}.

{table}

## Every state at {slew} ps

Total, static and Miller capacitance of each measured state, and the ramp-window capacitance
that the ladder models will use as the end load, all in fF. The Liberty value of a pin and edge
is the largest total.

| Cell | Pin | Edge | State | Total | Static | Miller | Ramp window |
|---|---|---|---|---|---|---|---|
{states}
"""


def _check(args) -> int:
    problems = []
    if args.what == "kit":
        from iris.checks import kitref
        median, rows, problems = kitref.run(args.lib, args.corner)
        for row in rows:
            print(f"  {row['cell']}/{row['pin']} {row['edge']}: {row['ours_ff']:.4f} fF, "
                  f"kit {row['kit_ff']:.4f} fF, {row['error_pct']:+.2f} %")
        print(f"kit check: median error {median:.2f} % over {len(rows)} pin edges")
    elif args.what == "pins":
        from iris.checks import pins
        problems, fresh = pins.run(args.lib, args.corner, Path(args.build), not args.no_fresh)
        for edge, value in fresh.items():
            print(f"  second run {pins.FRESH_PIN[0]}/{pins.FRESH_PIN[1]} {edge}: {value:.6f} fF")
    elif args.what == "adapter":
        for cell in args.cells:
            kit.compare_devices(cell, Path(args.build) / "netlists" / f"{cell}.sp")
            print(f"  {cell}: every device matches the kit in model, L and nfin")
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"{args.what} check: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="iris")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub, lib=False):
        sub.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_CARDS))
        sub.add_argument("--cells", nargs="+", default=SAMPLE)
        sub.add_argument("--build", default="build")
        if lib:
            sub.add_argument("--lib", required=True)

    sub = commands.add_parser("pincap", help="measure pin capacitance")
    common(sub)
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_pincap)

    sub = commands.add_parser("liberty", help="write the per-cell library")
    common(sub)
    sub.add_argument("--out", required=True)
    sub.set_defaults(run=_liberty)

    sub = commands.add_parser("report", help="write the pin capacitance report")
    common(sub, lib=True)
    sub.add_argument("--out", default="doc/report.md")
    sub.set_defaults(run=_report)

    sub = commands.add_parser("check", help="run one of the project's checks")
    sub.add_argument("what", choices=["kit", "pins", "adapter"])
    common(sub)
    sub.add_argument("--lib")
    sub.add_argument("--no-fresh", action="store_true")
    sub.set_defaults(run=_check)

    args = parser.parse_args(argv)
    if getattr(args, "what", None) in ("kit", "pins") and not args.lib:
        parser.error("--lib is required")
    try:
        return args.run(args)
    except IrisError as error:
        print(f"iris: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())

"""iris command line"""

import argparse
import math
import re
import signal
import sys
import tempfile
import time
from pathlib import Path

from iris import CORNERS, ROOT, IrisError, kit, liberty, pincap, write_text
from iris.report import ac_point, tree_commit, value_range, write as write_report
from iris.run import Stopped

DEFAULT_SAMPLE = "run"
LIBRARY_SAMPLES = {"seq": DEFAULT_SAMPLE, "drivers": "drivers"}

# argparse takes "-2e-14" or "-inf" for an unknown option, so every form that float() reads
# is made a value and a negative number reaches the check that names it
NEGATIVE_NUMBER = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^-(inf|infinity|nan)$",
                             re.IGNORECASE)


def _float(text: str) -> float:
    """A number of the command line, refused where double precision rounds it to zero or to
    infinity, because the check that follows would only see the rounded value."""
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"invalid float value: {text!r}") from None
    mantissa = text.lower().partition("e")[0]
    if value == 0 and any(digit in mantissa for digit in "123456789"):
        raise argparse.ArgumentTypeError(f"{text} underflows to zero in double precision")
    if math.isinf(value) and "inf" not in text.lower():
        raise argparse.ArgumentTypeError(f"{text} overflows to infinity in double precision")
    return value


class Parser(argparse.ArgumentParser):
    """The command line, with negative numbers as values and each error on one line."""

    def __init__(self, *args, **kwargs):
        super().__init__(*args, **kwargs)
        self._negative_number_matcher = NEGATIVE_NUMBER

    def error(self, message):
        command = self.prog.removeprefix("iris").strip()
        raise IrisError(f"{command}: {message}" if command else message)


def _say(text: str) -> None:
    print(f"pincap: {text}", flush=True)


def _pin_names(names: list) -> list:
    pins = []
    for name in names:
        cell, slash, pin = name.partition("/")
        if not slash or not cell or not pin:
            raise IrisError(f"--pins {name} is not CELL/PIN")
        if (cell, pin) in pins:
            raise IrisError(f"--pins names {name} twice")
        pins.append((cell, pin))
    return pins


def _pincap(args) -> int:
    started = time.monotonic()
    sample = pincap.load_sample(args.sample)
    corners = args.corner or sample.corners
    plans = {}
    if args.pins or args.slews:
        if not args.pins or not args.slews:
            raise IrisError("--pins and --slews go together: the pins, and the slews that they add")
        if args.cells:
            raise IrisError("give --pins or --cells, not both")
        wanted = {}
        for cell, pin in _pin_names(args.pins):
            wanted.setdefault(cell, []).append(pin)
        for corner in corners:
            for cell, pins in wanted.items():
                spec = pincap.cell_spec(cell)

                # keep the plan of the records there, so only the named pins' decks run again
                if pincap.record_path(Path(args.build), corner, cell).is_file():
                    plan, origin = pincap.read_plan(Path(args.build), corner, cell), "its records"
                else:
                    plan, origin = sample.plan(cell, corner, spec), f"sample {sample.name}"
                for pin in pins:
                    plan = pincap.with_slews(spec, plan, pin, args.slews, f"--pins {cell}/{pin}")
                plans[corner, cell] = plan
                slews = ", ".join(f"{slew:g}" for slew in args.slews)
                _say(f"{cell} at {corner}: the plan of {origin}, with {', '.join(pins)} at "
                     f"{slews} ps")
        cells = list(wanted)
    else:
        cells = args.cells or sample.cells
        _say(f"sample {sample.name}: {' '.join(cells)} at {' '.join(corners)}")
    summary = pincap.characterise(cells, corners, Path(args.build), args.workers,
                                  progress=_say, sample=sample, plans=plans)
    for (corner, cell), records in summary["records"].items():
        print(f"{cell} {corner}: {len(records)} records")
    print(f"pincap: {summary['longer_tails']} points settled at a longer tail, "
          f"{len(summary['unsettled'])} unsettled at the last")
    for key in summary["unsettled"]:
        corner, cell, pin, edge, state, copy, slew = key
        print(f"pincap: unsettled at the last tail: {cell}/{pin} {edge} {state} at {corner}, "
              f"{slew} ps, {copy} copy")
    print(f"pincap: {summary['decks']} decks, {summary['points']} points, "
          f"{summary['cached']} from cache, {time.monotonic() - started:.1f} s")
    return 0


def _study(args) -> int:
    from iris import study
    started = time.monotonic()
    say = lambda text: print(f"study: {text}", flush=True)
    if sum(map(bool, (args.slice, args.grid, args.pins and not args.grid))) != 1:
        raise IrisError("give one of --slice, --grid, or the points to run with --pins CELL/PIN "
                        "and the other axes")
    pins = _pin_names(args.pins or [])
    if args.slice:
        points = [point for corner in args.corner or ["tt"] for point in study.slice_points(corner)]
    elif args.grid:
        cells = args.cells or pincap.load_sample(DEFAULT_SAMPLE).cells
        points = [point for point in study.design_grid(args.corner or list(CORNERS), cells)
                  if (not pins or (point.cell, point.pin) in pins)
                  and (args.edges is None or point.edge in args.edges)
                  and (args.n is None or point.n in args.n)
                  and (args.slews is None or point.slew_ps in args.slews)]
        if not points:
            raise IrisError("the design grid holds no point on the axes given")
        seconds = study.cpu_estimate(points)
        say(f"design grid: {len(study.group_points(points))} decks, {len(points)} points, "
            f"estimated {seconds / 3600:.2f} CPU hours ({seconds / 3600 / args.workers:.2f} h on "
            f"{args.workers} workers)")
    else:
        points = [study.StudyPoint(cell, pin, corner, edge, n, tau, slew)
                  for cell, pin in pins for corner in args.corner or ["tt"]
                  for edge in args.edges or pincap.EDGES for n in args.n or [24]
                  for tau in args.tau or [1e-13] for slew in args.slews or [33.0]]
    rows = study.run(points, Path(args.build), args.workers, progress=say, keep_going=args.grid)
    failed = [row for row in rows if "failed" in row]
    for row in rows if not args.grid else failed:
        where = (f"{row['cell']}/{row['pin']} {row['edge']} {row['state']} at {row['corner']}, "
                 f"n = {row['n']}, {row['ladder'] + ' route, ' if row.get('ladder') else ''}"
                 f"tau = {row['tau']:g} s, {row['slew_ps']:g} ps")
        if "failed" in row:
            print(f"{where}: FAILED, {row['failed']}")
            continue
        print(f"{where}: direct {row['direct_ff']:.4f} fF; regime {row['regime']}, chain "
              f"{row['chain_regime']}, kappa {row['kappa']:.4g} ({row['route']})")
        for method, entry in row["methods"].items():
            claim = "claimed" if entry["claimed"] else "not claimed"
            chain = "claimed" if entry["chain_claimed"] else "not claimed"
            if entry["c_eff_ff"] is None:
                print(f"  {method:16s} no value, {entry['reason']}")
                continue
            print(f"  {method:16s} {entry['c_eff_ff']:.4f} fF {entry['error_pct']:+8.3f} % "
                  f"({claim}; chain column {chain})")
        print("  regime at alpha " + ", ".join(f"{alpha}: {pair[0]} (chain {pair[1]})"
                                                 for alpha, pair in row["sweep"].items()))
    out = args.out or ("grid" if args.grid else "slice" if args.slice else "points")
    path = study.write(rows, Path(args.build), out, tree_commit(Path(args.build)))
    unvalued = sum(1 for row in rows if "failed" not in row
                   for entry in row["methods"].values() if entry["c_eff_ff"] is None)
    print(f"study: {len(rows)} points, {len(failed)} failed, {unvalued} method values without "
          f"an end load, wrote {path}, {time.monotonic() - started:.1f} s")
    return 1 if failed and not args.grid else 0


def _chains(args) -> int:
    from iris import chains
    return chains.command(Path(args.path), args.net)


def _figures(args) -> int:
    from iris import figures, study
    rows = study.read(Path(args.build), args.name)
    commit = study.read_commit(Path(args.build), args.name)
    source = (f"iris study --out {args.name} at commit {commit}, drawn at commit "
              f"{tree_commit(Path(args.out))}")
    for path in figures.draw_all(rows, args.corner, Path(args.out), source, args.name):
        print(f"figures: wrote {path}")
    return 0


def _liberty(args) -> int:
    command = f"iris liberty --corner {args.corner}"
    if args.kind == "drivers":
        command += " --kind drivers"
    if args.arc_grid != "full":
        command += f" --arc-grid {args.arc_grid}"
    if args.records:
        command += f" --records {args.records}"
    cells = args.cells or pincap.load_sample(LIBRARY_SAMPLES[args.kind]).cells
    path = liberty.write_library(cells, args.corner, Path(args.build), Path(args.out), command,
                                 args.kind, args.arc_grid, args.records,
                                 progress=lambda text: print(f"liberty: {text}", flush=True))
    print(f"liberty: wrote {path}")
    return 0


def _arcs(args) -> int:
    from iris import arcs
    started = time.monotonic()
    say = lambda text: print(f"arcs: {text}", flush=True)
    every = arcs.load_arcs()
    chosen = [arcs.find_arc(name, every) for name in args.arcs] if args.arcs else every
    corners = args.corner or list(CORNERS)
    say(f"{', '.join(arc.name for arc in chosen)} at {' '.join(corners)}, {args.grid} grid")
    summary = arcs.characterise(chosen, corners, Path(args.build), args.workers, progress=say,
                                arc_grid=args.grid)
    for (corner, cell), path in summary["written"].items():
        print(f"{cell} {corner}: wrote {path}")
    say(f"{summary['decks']} decks, {summary['points']} points, {summary['cached']} from cache, "
        f"{time.monotonic() - started:.1f} s")
    return 0


def _constraints(args) -> int:
    from iris import constraints
    started = time.monotonic()
    say = lambda text: print(f"constraints: {text}", flush=True)
    every = constraints.load_constraints()
    chosen = ([constraints.find_constraint(name, every) for name in args.constraints]
              if args.constraints else every)
    if args.cells:
        chosen = [constraint for constraint in chosen if constraint.cell in args.cells]
    corners = args.corner or list(CORNERS)
    if args.record:
        for corner in corners:
            command = f"iris constraints --record --corner {corner}"
            print(f"constraints: wrote "
                  f"{constraints.record_states(Path(args.build), Path(args.lib), corner, chosen, command)}")
        return 0
    say(f"{', '.join(constraint.name for constraint in chosen)} at {' '.join(corners)}, "
        f"{args.grid} grid")
    if args.grid == "ci":
        summary = constraints.characterise_ci(chosen, corners, Path(args.build), Path(args.lib),
                                              args.workers, progress=say)
    else:
        summary = constraints.characterise(chosen, corners, Path(args.build), args.workers,
                                           progress=say)
    for (corner, cell), path in summary["written"].items():
        print(f"{cell} {corner}: wrote {path}")
    for label, reason in summary["failed"].items():
        print(f"FAILED {label}: {reason}")
    say(f"{summary['points']} points, {len(summary['failed'])} tables and states without a "
        f"value, {time.monotonic() - started:.1f} s")
    return 0


def _report(args) -> int:
    median, count = write_report(args.lib, args.drivers, Path(args.build), Path(args.out))
    print(f"report: kit median error {median:.2f} % over {count} pin edges, wrote {args.out}")
    return 0


def _boundary(args) -> int:
    from iris import boundary, pending
    started = time.monotonic()
    say = lambda text: print(f"boundary: {text}", flush=True)
    corners = args.corner or list(CORNERS)
    build, out = Path(args.build), Path(args.out)
    command = (f"iris boundary --corner {' '.join(corners)} --arc-grid {args.arc_grid} "
               f"--out {args.out}")

    # refuse a bad pending row, macro, results file or output folder before any run
    pending.read(Path(args.pending))
    if len(set(args.macros)) != len(args.macros):
        raise IrisError(f"boundary: --macros names a macro twice ({' '.join(args.macros)})")
    macros = boundary.load_macros(args.macros)
    kept = boundary.kept_results(build, corners, args.macros, args.arc_grid)
    boundary.check_outputs(macros, corners, out, build, args.arc_grid)

    found = boundary.characterise(args.macros, corners, build, args.workers, Path(args.pending),
                                  Path(args.libs), progress=say, reduced=args.arc_grid == "ci")
    commit = tree_commit(build)
    plain, written = boundary.publish(found["results"], kept, build, out, Path(args.libs),
                                      command, commit, args.arc_grid)
    for path in written:
        say(f"wrote {path}")
    for corner, names in kept.items():
        if names:
            say(f"kept the results of {', '.join(names)} at {corner}")
    for line in boundary.summary_lines(plain):
        print(f"  {line}")
    for corner, macros in plain.items():
        for name, entry in macros.items():
            for method, option in entry["options"].items():
                if not option["written"]:
                    print(f"pending row: {boundary.pending_line(name, method, corner, option, commit)}")
    say(f"{time.monotonic() - started:.1f} s")
    return 0


def _states(args) -> int:
    say = lambda text: print(f"states: {text}", flush=True)
    folder = Path(args.lib)
    corners = args.corner or list(CORNERS)
    if args.action == "record":
        cells = pincap.load_sample(DEFAULT_SAMPLE).cells
        for corner in corners:
            rows = []
            for cell in cells:
                rows += pincap.state_rows(cell, pincap.read_records(Path(args.build), corner, cell))
            path = pincap.write_state_file(pincap.state_path(folder, corner), rows,
                                           f"iris states record --corner {corner}")
            say(f"wrote {path}, {len(rows)} states at {pincap.LIBERTY_SLEW_PS} ps")
        return 0

    # the lists of every corner from the committed files, into the sample table
    lists, sources = {}, []
    for corner in corners:
        path = pincap.state_path(folder, corner)
        rows = pincap.read_state_file(path)
        lists[corner] = pincap.committed_states(rows)
        sources.append(path.relative_to(ROOT) if path.is_relative_to(ROOT) else path)
        chosen = sum(len(labels) for labels in lists[corner].values())
        say(f"{corner}: {chosen} of {len(rows)} states at {pincap.LIBERTY_SLEW_PS} ps hold or "
            f"could hold a committed value")
    table = Path(args.samples)
    text = table.read_text()
    again = pincap.with_committed_block(text, pincap.committed_block(lists, sources))
    if args.check:
        if again != text:
            raise IrisError(f"{table} holds other committed states than {', '.join(map(str, sources))}; "
                            f"run iris states list")
        say(f"{table} holds the lists of {', '.join(map(str, sources))}")
        return 0

    # the table must still load with its new lists before it replaces the old one
    with tempfile.TemporaryDirectory() as folder:
        trial = Path(folder) / table.name
        trial.write_text(again)
        pincap.load_sample(args.sample, trial)
    write_text(table, again)
    say(f"wrote the lists into {table}")
    return 0


def _check(args) -> int:
    if args.corner is not None and args.what not in ("pins", "boundary", "path"):
        hint = (": it reads each library's corner from its name, so give --lib only the libraries "
                "of that corner" if args.what == "kit" else "")
        raise IrisError(f"check {args.what} takes no --corner{hint}")

    # every row of the pending list is read before any other work of the checks that read it
    if args.what in ("study", "boundary", "path"):
        from iris import pending
        pending.read(Path(args.pending))
    problems = []
    if args.what == "kit":
        from iris.checks import kitref
        median, medians, rows, problems = kitref.run(args.lib)
        for row in rows:
            print(f"  {row['corner']} {row['cell']}/{row['pin']} {row['edge']}: "
                  f"{row['ours_ff']:.4f} fF, kit {row['kit_ff']:.4f} fF, {row['error_pct']:+.2f} %; "
                  f"range {value_range(row['ours_range'])} fF, "
                  f"kit {value_range(row['kit_range'])} fF")
        for corner, value in medians.items():
            count = sum(1 for row in rows if row["corner"] == corner)
            print(f"kit check: {corner} median error {value:.2f} % over {count} pin edges")
        print(f"kit check: median error {median:.2f} % over {len(rows)} pin edges, every corner")
    elif args.what == "pins":
        from iris.checks import pins
        if len(args.lib) != 1:
            raise IrisError("the pin check reads one library a run")
        if args.corner and len(args.corner) > 1:
            raise IrisError("the pin check reads one corner a run")
        problems, fresh = pins.run(args.lib[0], args.corner[0] if args.corner else "tt",
                                   Path(args.build), not args.no_fresh,
                                   progress=lambda text: print(f"  {text}", flush=True))
        for edge, value in fresh.items():
            print(f"  second run {pins.FRESH_PIN[0]}/{pins.FRESH_PIN[1]} {edge}: {value:.6f} fF")
    elif args.what == "ladder":
        from iris.checks import ladder as ladder_check
        summary = ladder_check.run(Path(args.build), args.workers,
                                   progress=lambda text: print(f"ladder: {text}", flush=True))
        for row in summary["ac"]:
            magnitude, phase = row["magnitude"], row["phase"]
            print(f"  ac n = {row['n']} {row['part']}: {row['points']} values ({row['below']} below "
                  f"the double range on both sides), worst magnitude "
                  f"{100 * magnitude['magnitude']:.5f} % ({ac_point(magnitude)}), worst phase "
                  f"{phase['phase']:.5f} degrees ({ac_point(phase)})")
        for row in summary["transient"]:
            print(f"  transient {row['regime']} n = {row['n']} tau = {row['tau']:.3g} s: C_eff "
                  f"{row['c_eff_ff']:.5f} fF, ngspice {row['ngspice_ff']:.5f} fF "
                  f"({100 * row['charge_error']:.4f} %); end crossing {row['crossing_ps']:.4f} ps, "
                  f"ngspice {row['ngspice_crossing_ps']:.4f} ps")
        problems = summary["problems"]
        ladder_check.write(summary, Path(args.build))
    elif args.what == "study":
        from iris import study
        from iris.checks import study as gate
        rows = study.read(Path(args.build), args.name)
        report, problems = gate.gate(rows, Path(args.pending))
        for line in gate.summary_lines(report):
            print(f"  {line}")
    elif args.what == "boundary":
        from iris.checks import boundary as boundary_check
        corners = args.corner or list(CORNERS)
        lines, problems = boundary_check.run(
            corners, Path(args.lib_dir), Path(args.build), Path(args.pending), Path(args.drivers),
            progress=lambda text: print(f"boundary: {text}", flush=True), grid=args.arc_grid)
        if args.committed:
            problems += boundary_check.committed_problems(Path(args.lib_dir), Path(args.committed),
                                                          corners)
        for line in lines:
            print(f"  {line}")
    elif args.what == "dcalc":
        from iris.checks import dcalc
        rows, problems = dcalc.run(args.lib, Path(args.drivers),
                                   progress=lambda text: print(f"dcalc: {text}", flush=True))
        for row in rows:
            print(f"  {Path(row['library']).name} {row['pin']} {row['edge']}: OpenSTA "
                  f"{row['sta_ff']} fF, written {row['written_ff']:.6f} fF, driver delay "
                  f"{row['delay_ps']:.6f} ps at {row['driver_slew_ps']:g} ps")

        # the long macro's CLK just past and just under each corner's max_transition
        limits, failed = dcalc.transition_limits(Path(args.lib_dir))
        for row in limits:
            reported = ", ".join(f"{pin} at {slew:g} ps" for pin, _, slew in row["violators"])
            print(f"  {Path(row['library']).name} {row['pin']} at {row['slew_ps']:.4g} ps "
                  f"({row['case']} its max_transition of {row['limit_ps']:g} ps): OpenSTA "
                  f"reports {reported or 'no violation'}")
        problems += failed
    elif args.what == "path":
        from iris.checks import path as path_check
        corners = args.corner or list(CORNERS)
        command = (f"iris check path --corner {' '.join(corners)} --lib-dir {args.lib_dir} "
                   f"--drivers {args.drivers}")
        lines, problems = path_check.run(
            corners, Path(args.lib_dir), Path(args.drivers), Path(args.build), Path(args.pending),
            command, tree_commit(Path(args.build)), args.workers,
            progress=lambda text: print(f"path: {text}", flush=True))
        for line in lines:
            print(f"  {line}")
    elif args.what == "arcs":
        from iris.checks import arcs as arcs_check
        lines, problems = arcs_check.run(args.lib, Path(args.build), args.workers,
                                         progress=lambda text: print(f"arcs: {text}", flush=True))
        for line in lines:
            print(f"  {line}")
    elif args.what == "constraints":
        from iris import pending
        from iris.checks import constraints as constraints_check
        listed = {row.key for row in pending.read(Path(args.pending))}
        lines, problems = constraints_check.run(
            args.lib, Path(args.build), Path(args.lib_dir), listed, args.workers,
            progress=lambda text: print(f"constraints: {text}", flush=True))
        for line in lines:
            print(f"  {line}")
    elif args.what == "adapter":
        for cell in args.cells or pincap.load_sample(DEFAULT_SAMPLE).cells:
            kit.compare_devices(cell, Path(args.build) / "netlists" / f"{cell}.sp")
            print(f"  {cell}: every device matches the kit in model, L and nfin")
    for problem in problems:
        print(f"FAIL {problem}")
    print(f"{args.what} check: {'FAIL' if problems else 'PASS'}")
    return 1 if problems else 0


def main(argv=None) -> int:
    parser = Parser(prog="iris")
    commands = parser.add_subparsers(dest="command", required=True)

    def common(sub, lib=False, corner=True):
        if corner:
            sub.add_argument("--corner", default="tt", choices=sorted(kit.CORNER_CARDS))
        sub.add_argument("--cells", nargs="+")
        sub.add_argument("--build", default=str(ROOT / "build"))
        if lib:
            sub.add_argument("--lib", nargs="+", required=True)

    sub = commands.add_parser("pincap", help="measure pin capacitance")
    common(sub, corner=False)
    sub.add_argument("--sample", default=DEFAULT_SAMPLE)
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS),
                     help="narrow the sample's corners")
    sub.add_argument("--pins", nargs="+", help="CELL/PIN of each pin to measure at more slews")
    sub.add_argument("--slews", nargs="+", type=_float, help="the slews in ps that those pins add")
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_pincap)

    sub = commands.add_parser("study", help="run load models against direct runs")
    sub.add_argument("--slice", action="store_true",
                     help="the held-out slice at tt and the reduced slice elsewhere")
    sub.add_argument("--grid", action="store_true",
                     help="the design grid, narrowed by any axis given")
    sub.add_argument("--pins", nargs="+", help="CELL/PIN of each sink")
    sub.add_argument("--cells", nargs="+", help="the cells of the design grid")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--edges", nargs="+", choices=pincap.EDGES)
    sub.add_argument("--n", nargs="+", type=int)
    sub.add_argument("--tau", nargs="+", type=_float)
    sub.add_argument("--slews", nargs="+", type=_float)
    sub.add_argument("--out")
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_study)

    sub = commands.add_parser("chains", help="find the uniform RC chains of a netlist or SPEF")
    sub.add_argument("path", help="a flat SPICE netlist or a SPEF file (.spef or .spef.gz)")
    sub.add_argument("--net", nargs="+", help="the nets to judge, by name")
    sub.set_defaults(run=_chains, cells=None, build=str(ROOT / "build"))

    sub = commands.add_parser("figures", help="draw the error histograms of a study set")
    sub.add_argument("--name", default="grid", help="the study results to draw")
    sub.add_argument("--corner", nargs="+", default=list(CORNERS), choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--out", default=str(ROOT / "build" / "report"))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.set_defaults(run=_figures, cells=None)

    sub = commands.add_parser("liberty", help="write the per-cell or the driver library")
    common(sub)
    sub.add_argument("--kind", default="seq", choices=sorted(LIBRARY_SAMPLES))
    sub.add_argument("--arc-grid", default="full", choices=["full", "ci"],
                     help="the arc tables on the kit's grid, or on the CI grid")
    sub.add_argument("--records", choices=["full", "ci"],
                     help="the arc records to read (default: those of --arc-grid); the CI grid "
                     "from the full records is the committed counterpart of CI's library")
    sub.add_argument("--out", required=True)
    sub.set_defaults(run=_liberty)

    sub = commands.add_parser("arcs", help="measure the delay and slew tables of the arc table")
    sub.add_argument("--arcs", nargs="+", help="CELL/RELATED/PIN/TIMING_TYPE of each arc")
    sub.add_argument("--grid", default="full", choices=["full", "ci"],
                     help="the kit's grid, or the CI grid: reduced arcs on three slews by three "
                     "loads at tt and on their middle point at ff and ss")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_arcs, cells=None)

    sub = commands.add_parser("constraints", help="measure the setup, hold and pulse width "
                              "tables of the constraint table")
    sub.add_argument("--constraints", nargs="+", help="CELL/RELATED/PIN/TIMING_TYPE of each")
    sub.add_argument("--cells", nargs="+")
    sub.add_argument("--grid", default="full", choices=["full", "ci"],
                     help="the kit's grid with each point bracketed about its neighbour's value, "
                     "or the CI point (20 ps by 20 ps) of each table and state bracketed about "
                     "its committed value")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--lib", default=str(ROOT / "lib"),
                     help="the folder of the committed state values that the CI point reads")
    sub.add_argument("--record", action="store_true",
                     help="write each corner's state values at the CI point into --lib from the "
                     "full records, and measure nothing")
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_constraints)

    sub = commands.add_parser("boundary", help="write the macro-boundary libraries")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--macros", nargs="+", default=["short", "long", "resistive"])
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--libs", default=str(ROOT / "lib"),
                     help="the folder of the driver and per-cell libraries that the options read")
    sub.add_argument("--out", default=str(ROOT / "lib"))
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--workers", type=int, default=2)
    sub.add_argument("--arc-grid", choices=["full", "ci"], default="full",
                     help="the macro arcs on the driver's slews and the kit's loads, or on three "
                     "of each for CI")
    sub.set_defaults(run=_boundary)

    sub = commands.add_parser("report", help="write the pin capacitance report")
    common(sub, lib=True, corner=False)
    sub.add_argument("--drivers", nargs="+",
                     help="the driver libraries (default: iris_drivers_CORNER.lib beside each --lib)")
    sub.add_argument("--out", default=str(ROOT / "doc" / "report.md"))
    sub.set_defaults(run=_report)

    sub = commands.add_parser("states", help="write the committed states at the Liberty slew, "
                              "or their lists in the sample table")
    sub.add_argument("action", choices=["record", "list"],
                     help="record: lib/states_CORNER.csv from the records in --build; list: the "
                     "lists of the ci sample from those files")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--lib", default=str(ROOT / "lib"), help="the folder of the state files")
    sub.add_argument("--samples", default=str(pincap.SAMPLES))
    sub.add_argument("--sample", default="ci", help="the sample whose lists are written")
    sub.add_argument("--check", action="store_true",
                     help="compare the lists with the sample table and write nothing")
    sub.set_defaults(run=_states, cells=None)

    sub = commands.add_parser("check", help="run one of the project's checks")
    sub.add_argument("what", choices=["kit", "pins", "adapter", "ladder", "study", "boundary",
                                      "dcalc", "path", "arcs", "constraints"])
    common(sub, corner=False)
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS),
                     help="the corners of the pin, boundary and path checks (the pin check "
                     "takes one)")
    sub.add_argument("--lib", nargs="+")
    sub.add_argument("--no-fresh", action="store_true")
    sub.add_argument("--drivers", default=str(ROOT / "lib"),
                     help="the folder of the driver libraries that the dcalc, boundary and path "
                     "checks read")
    sub.add_argument("--name", default="slice", help="the study results that the gate reads")
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--workers", type=int, default=2)
    sub.add_argument("--lib-dir", default=str(ROOT / "lib"),
                     help="the folder of the boundary libraries that the boundary and path checks "
                     "read")
    sub.add_argument("--arc-grid", choices=["full", "ci"], default="full",
                     help="the results of iris boundary with that arc grid, which the boundary "
                     "check reads")
    sub.add_argument("--committed", help="the folder of committed boundary libraries that must "
                     "agree with those of --lib-dir")
    sub.set_defaults(run=_check)

    try:
        args = parser.parse_args(argv)
        if getattr(args, "what", None) in ("kit", "pins", "dcalc", "arcs", "constraints") \
                and not args.lib:
            raise IrisError(f"check {args.what}: --lib is required")
        if Path(args.build).exists() and not Path(args.build).is_dir():
            raise IrisError(f"--build {args.build} is a file, not a folder")
        pincap.unique_cells(getattr(args, "cells", None) or [])
        if getattr(args, "workers", 1) < 1:
            raise IrisError(f"--workers {args.workers}: a run needs at least one worker")
        return args.run(args)
    except Stopped as error:
        print(f"iris: {error}", file=sys.stderr)
        return 128 + error.number
    except KeyboardInterrupt:
        print(f"iris: {Stopped(signal.SIGINT)}", file=sys.stderr)
        return 128 + signal.SIGINT
    except IrisError as error:
        print(f"iris: {error}", file=sys.stderr)
        return 2
    except OSError as error:
        print(f"iris: {_system_error(error)}", file=sys.stderr)
        return 2


def _system_error(error: OSError) -> str:
    reason = error.strerror or str(error)
    paths = [str(path) for path in (error.filename, error.filename2) if path is not None]
    return f"{reason}: {' -> '.join(paths)}" if paths else reason


if __name__ == "__main__":
    sys.exit(main())

"""iris command line"""

import argparse
import re
import signal
import statistics
import subprocess
import sys
import time
from pathlib import Path

from iris import ROOT, IrisError, kit, liberty, pincap, write_text
from iris.run import Stopped

DEFAULT_SAMPLE = "run"
LIBRARY_SAMPLES = {"seq": DEFAULT_SAMPLE, "drivers": "drivers"}
CORNERS = ("tt", "ff", "ss")

# argparse takes "-2e-14" or "-inf" for an unknown option, so every form that float() reads
# is made a value and a negative number reaches the check that names it
NEGATIVE_NUMBER = re.compile(r"^-(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$|^-(inf|infinity|nan)$",
                             re.IGNORECASE)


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
    path = study.write(rows, Path(args.build), out, _commit(Path(args.build)))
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
              f"{_commit(Path(args.out))}")
    for path in figures.draw_all(rows, args.corner, Path(args.out), source, args.name):
        print(f"figures: wrote {path}")
    return 0


def _liberty(args) -> int:
    command = f"iris liberty --corner {args.corner}"
    if args.kind == "drivers":
        command += " --kind drivers"
    cells = args.cells or pincap.load_sample(LIBRARY_SAMPLES[args.kind]).cells
    path = liberty.write_library(cells, args.corner, Path(args.build), Path(args.out), command,
                                 args.kind)
    print(f"liberty: wrote {path}")
    return 0


def _arcs(args) -> int:
    from iris import arcs
    started = time.monotonic()
    say = lambda text: print(f"arcs: {text}", flush=True)
    every = arcs.load_arcs()
    chosen = [arcs.find_arc(name, every) for name in args.arcs] if args.arcs else every
    corners = args.corner or list(CORNERS)
    say(f"{', '.join(arc.name for arc in chosen)} at {' '.join(corners)}")
    summary = arcs.characterise(chosen, corners, Path(args.build), args.workers, progress=say)
    for (corner, cell), path in summary["written"].items():
        print(f"{cell} {corner}: wrote {path}")
    say(f"{summary['decks']} decks, {summary['points']} points, {summary['cached']} from cache, "
        f"{time.monotonic() - started:.1f} s")
    return 0


def _report(args) -> int:
    from iris.checks import kitref
    median, medians, rows, problems = kitref.run(args.lib)
    commit = _commit(Path(args.out))
    lines = ["| Corner | Cell | Pin | Edge | iris (fF) | kit (fF) | Error (%) | iris range (fF) "
             "| kit range (fF) |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['pin']} | {row['edge']} "
                     f"| {row['ours_ff']:.4f} | {row['kit_ff']:.4f} | {row['error_pct']:+.2f} "
                     f"| {_range(row['ours_range'])} | {_range(row['kit_range'])} |")
    corners = [f"| {corner} | {value:.2f} | {sum(1 for row in rows if row['corner'] == corner)} |"
               for corner, value in medians.items()]
    records, every = [], {}
    for corner in medians:
        for cell in sorted({row["cell"] for row in rows if row["corner"] == corner}):
            every[corner, cell] = pincap.read_records(Path(args.build), corner, cell)
            for record in every[corner, cell]:
                if record["slew_ps"] != pincap.LIBERTY_SLEW_PS:
                    continue
                static = (f"{record['static_ff']:.4f} | {record['miller_ff']:+.4f}"
                          if "static_ff" in record else "not measured | not measured")
                records.append(f"| {corner} | {cell} | {record['pin']} | {record['edge']} "
                               f"| {record['state']} | {record['total_ff']:.4f} | {static} "
                               f"| {record['window_ff']:.4f} | {record['tail_ps']:g} "
                               f"| {100 * record['settle_share']:.1e} | {record['leakage_ff']:+.5f} |")
    text = TEMPLATE.format(commit=commit, median=median, count=len(rows),
                           corners="\n".join(corners), table="\n".join(lines),
                           libs=" ".join(args.lib), states="\n".join(records),
                           slew=pincap.LIBERTY_SLEW_PS, settle=100 * pincap.SETTLE_SHARE,
                           settling=_settling_section(every))
    text += _ladder_section(Path(args.build), commit)
    text += _study_section(Path(args.build), commit)
    text += _grid_section(Path(args.build), Path(args.out).parent / "figures")
    text += _chains_section(commit)
    text += _arcs_section(args.lib, args.drivers, commit)
    write_text(Path(args.out), text)
    print(f"report: kit median error {median:.2f} % over {len(rows)} pin edges, wrote {args.out}")
    return 0


def _settling_section(every: dict) -> str:
    """Points that needed a longer tail, and what the static current changes in each
    Liberty value."""
    tails = [pincap.TAIL_PS * 2 ** doubling for doubling in range(pincap.TAIL_DOUBLINGS + 1)]
    rows, changes = [], {}
    for corner in dict.fromkeys(corner for corner, _ in every):
        counts = {tail: 0 for tail in tails}
        unsettled = []
        for (at, cell), records in every.items():
            if at != corner:
                continue
            for record in records:
                for prefix in ("", "static_"):
                    if f"{prefix}tail_ps" not in record:
                        continue
                    if pincap.settled(record[f"{prefix}settle_share"]):
                        counts[record[f"{prefix}tail_ps"]] += 1
                    else:
                        unsettled.append(f"{cell}/{record['pin']} {record['edge']} "
                                         f"{record['state']} at {record['slew_ps']} ps")
            for pin in pincap.largest_states(records).values():
                for record in pin.values():
                    changes.setdefault(corner, []).append(
                        100 * abs(record["leakage_ff"]) / (record["total_ff"] + record["leakage_ff"]))
        rows.append(f"| {corner} | " + " | ".join(str(counts[tail]) for tail in tails)
                    + f" | {len(unsettled)} | {', '.join(unsettled) or 'none'} |")
    every_change = [value for values in changes.values() for value in values]
    lines = [f"| {corner} | {len(values)} | {statistics.median(values):.4f} | {max(values):.4f} |"
             for corner, values in changes.items()]
    lines.append(f"| all | {len(every_change)} | {statistics.median(every_change):.4f} "
                 f"| {max(every_change):.4f} |")
    header = " | ".join(f"{tail:g} ps" for tail in tails)
    return (f"| Corner | {header} | Unsettled at {tails[-1]:g} ps | Unsettled points |\n|---|"
            + "---|" * len(tails) + "---|---|\n" + "\n".join(rows) + "\n\n"
            + "| Corner | Liberty values | Median change (%) | Largest change (%) |\n"
            "|---|---|---|---|\n" + "\n".join(lines))


def _study_section(build: Path, commit: str) -> str:
    from iris import study
    from iris.checks import study as gate
    rows = study.read(build, "slice")
    report = gate.judge(rows)
    bound_pct, bound_ff = gate.bounds()
    models = []
    for key, model in report["models"].items():
        worst = model["worst"]
        models.append(f"| {key} | {model['claimed']} | {model['missed']} "
                      f"| {worst['error_pct']:+.2f} | {worst['error_ff']:+.4f} "
                      f"| {worst['cell']} {worst['pin']} {worst['edge']}, n = {worst['n']}, "
                      f"tau = {worst['tau']:g} s, {worst['slew_ps']:g} ps |")

    # the same bound where the rule judges the chain's Elmore time constant
    chain, nodes = {}, {}
    for row in rows:
        for method, entry in row["methods"].items():
            key = (method, row["route"], row["corner"])
            error = abs(entry["c_eff_ff"] - row["direct_ff"])
            miss = error > max(bound_pct / 100 * row["direct_ff"], bound_ff)
            for column, claimed in (("paper", entry["claimed"]), ("chain", entry["chain_claimed"])):
                counts = chain.setdefault(key, {"paper": [0, 0], "chain": [0, 0]})
                if claimed:
                    counts[column][0] += 1
                    counts[column][1] += miss
            for number, node in entry["nodes"].items():
                figures = nodes.setdefault(method, {"error_ps": 0.0, "error_pct": 0.0,
                                                    "swing": 0.0, "model": 0, "direct": 0})
                if node["delay_ps"] is None:
                    figures["model"] += 1
                    continue
                if row["nodes"][number]["delay_ps"] is None:
                    figures["direct"] += 1
                    continue
                figures["error_ps"] = max(figures["error_ps"], abs(node["error_ps"]))
                if node["error_pct"] is not None:
                    figures["error_pct"] = max(figures["error_pct"], abs(node["error_pct"]))
                figures["swing"] = max(figures["swing"], abs(node["swing_error"]))
    chains = [f"| {method}/{route}/{corner} | {counts['paper'][0]} | {counts['paper'][1]} "
              f"| {counts['chain'][0]} | {counts['chain'][1]} |"
              for (method, route, corner), counts in sorted(chain.items())]
    node_rows = [f"| {method} | {figures['error_ps']:.3f} | {figures['error_pct']:.2f} "
                 f"| {figures['swing']:.4f} | {figures['model']} | {figures['direct']} |"
                 for method, figures in nodes.items()]
    sweep = gate.sweep_table(rows)
    methods = list(next(iter(sweep.values())))
    sweep_header = ("| alpha | " + " | ".join(methods) + " |\n|---|" + "---|" * len(methods))
    sweep_rows = {column: [f"| {alpha:g} | " + " | ".join(
        f"{table[method][column][0]} / {table[method][column][1]}" for method in methods) + " |"
        for alpha, table in sweep.items()] for column in ("paper", "chain")}
    corners = ", ".join(report["corners"])
    stopped = [row for row in rows if not row["end_crossed"]]
    stopped_pins = ", ".join(sorted({f"{row['cell']}/{row['pin']} {row['edge']}" for row in stopped}))
    return STUDY_TEMPLATE.format(commit=commit, points=len(rows), corners=corners,
                                 stopped=len(stopped), stopped_pins=stopped_pins or "none",
                                 bound_pct=bound_pct, bound_ff=bound_ff,
                                 models="\n".join(models), chains="\n".join(chains),
                                 nodes="\n".join(node_rows), sweep_header=sweep_header,
                                 sweep_paper="\n".join(sweep_rows["paper"]),
                                 sweep_chain="\n".join(sweep_rows["chain"]))


def _grid_section(build: Path, folder: Path) -> str:
    from iris import figures, study
    from iris.checks import study as gate
    if not study.result_path(build, "grid").exists():
        return GRID_MISSING
    rows = study.read(build, "grid")
    commit = study.read_commit(build, "grid")
    bound_pct, bound_ff = gate.bounds()
    failed = [row for row in rows if "failed" in row]

    # one line a failed deck, with what ngspice said
    decks = {}
    for row in failed:
        key = (row["corner"], row["cell"], row["pin"], row["edge"], row["n"], row["tau"])
        said = row["failed"].rsplit("ngspice reported ", 1)[-1]
        ladder = f"{row['ladder']} um" if row.get("ladder") else f"tau = {row['tau']:g} s"
        decks.setdefault(key, f"| {row['corner']} | {row['cell']} {row['pin']} {row['edge']} "
                              f"| {row['n']} | {ladder.replace('/', ' ')} | {said} |")
    lines, corners = [], [corner for corner in CORNERS if any(row["corner"] == corner
                                                               for row in rows)]
    for corner in corners:
        chosen = [row for row in rows if row["corner"] == corner and "failed" not in row]
        for method in regime_methods():
            errors, claimed, missed, unvalued = [], [], 0, 0
            for row in chosen:
                entry = row["methods"][method]
                if entry["c_eff_ff"] is None:
                    unvalued += 1
                    continue
                errors.append(entry["error_pct"])
                if entry["claimed"]:
                    claimed.append(entry["error_pct"])
                    missed += (abs(entry["c_eff_ff"] - row["direct_ff"])
                               > max(bound_pct / 100 * row["direct_ff"], bound_ff))
            median = statistics.median(abs(value) for value in errors) if errors else float("nan")
            worst = f"{max(claimed, key=abs):+.2f}" if claimed else "none claimed"
            lines.append(f"| {corner} | {method} | {len(errors)} | {unvalued} | {len(claimed)} "
                         f"| {missed} | {median:.2f} | {worst} |")
    pictures = []
    for corner in corners:
        for kind, title in (("ceff", "C_eff error per method and n"),
                            ("crossing", "crossing error at the interior nodes per method")):
            path = folder / f"grid_{kind}_{corner}.png"
            if not path.is_file():
                raise IrisError(f"figure {path} is missing; run iris figures --name grid")
            pictures.append(f"![{title} at {corner}](figures/{path.name})\n\n"
                            f"`{path.name}`: {figures.source_of(path)}.")
    return GRID_TEMPLATE.format(commit=commit, points=len(rows), failed=len(failed),
                                corners=", ".join(corners), bound_pct=bound_pct,
                                bound_ff=bound_ff, table="\n".join(lines),
                                figures="\n\n".join(pictures),
                                decks=len(decks), failures="\n".join(decks.values()) or NO_FAILURE)


def _arcs_section(seq_libs: list, driver_libs: list | None, commit: str) -> str:
    """Each table of every arc in the arc table against the kit's, from the written libraries."""
    from iris import arcs
    if driver_libs is None:
        driver_libs = [str(Path(path).with_name(Path(path).name.replace("iris_seq_", "iris_drivers_")))
                       for path in seq_libs]
    libraries = {}
    for kind, paths in (("seq", seq_libs), ("drivers", driver_libs)):
        for path in paths:
            libraries[kind, library_corner_of(Path(path).name, kind)] = path
    rows = []
    for arc in arcs.load_arcs():
        for corner in CORNERS:
            if (arc.library, corner) not in libraries:
                raise IrisError(f"no {arc.library} library at {corner} for {arc.name}; give it "
                                f"with --lib or --drivers")
            path = libraries[arc.library, corner]
            ours = kit.library_arc(Path(path), arc.cell, arc.related, arc.pin, arc.timing_type)
            theirs = kit.kit_arc(arc.cell, arc.related, arc.pin, arc.timing_type, corner)
            for name, found in arcs.kit_errors(ours, theirs).items():
                rows.append(f"| {corner} | {arc.cell} {arc.related} to {arc.pin} | {name} "
                            f"| {found['points']} | {found['median_pct']:.2f} "
                            f"| {found['worst_pct']:+.2f} | {found['at'][0]:g} ps, "
                            f"{found['at'][1]:g} fF |")
    return ARCS_TEMPLATE.format(commit=commit, rows="\n".join(rows),
                                libs=" ".join(seq_libs), drivers=" ".join(driver_libs))


def library_corner_of(name: str, kind: str) -> str:
    stem = name.removesuffix(".lib")
    prefix = f"iris_{kind}_"
    if not stem.startswith(prefix) or stem[len(prefix):] not in CORNERS:
        raise IrisError(f"library {name} is not named {prefix}CORNER.lib")
    return stem[len(prefix):]


def _chains_section(commit: str) -> str:
    from iris import chains
    path = ROOT / "tests" / "fixtures" / "gcd_6_final.spef"
    found = chains.summary(path)
    rows = [f"| accepted | {found['accepted']} |"]
    rows += [f"| refused: {kind} | {count} |" for kind, count in found["refused"].items()]
    return CHAINS_TEMPLATE.format(commit=commit, nets=found["nets"], rows="\n".join(rows),
                                  path=path.relative_to(ROOT))


def regime_methods() -> tuple:
    from iris.regime import METHODS
    return METHODS


def _ladder_section(build: Path, commit: str) -> str:
    from iris.checks import ladder as ladder_check
    summary = ladder_check.read(build)
    worst_rows = []
    for row in summary["ac"]:
        magnitude, phase = row["magnitude"], row["phase"]
        part = "Y_n at the head" if row["part"] == "head" else "probe nodes"
        worst_rows.append(
            f"| {row['n']} | {part} | {row['points']} | {row['below']} "
            f"| {100 * magnitude['magnitude']:.5f} "
            f"| {_where(magnitude)} | {phase['phase']:.5f} | {_where(phase)} |")
    transient_rows = []
    for row in summary["transient"]:
        transient_rows.append(
            f"| {row['regime']} | {row['end']} | {row['n']} | {row['tau']:.3g} "
            f"| {row['slew_ps']:g} "
            f"| {row['c_eff_ff']:.5f} | {row['ngspice_ff']:.5f} | {100 * row['charge_error']:.4f} "
            f"| {row['crossing_ps']:.4f} | {row['ngspice_crossing_ps']:.4f} "
            f"| {row['crossing_error_ps']:.4f} | {row['crossing_allowed_ps']:.4f} |")
    return LADDER_TEMPLATE.format(commit=commit, points=summary["points"],
                                  worst="\n".join(worst_rows),
                                  transient="\n".join(transient_rows))


def _where(row: dict) -> str:
    node = "head" if row["node"] == "head" else f"node {row['node']}"
    return f"{node}, tau {row['tau']:.3g} s, {row['frequency']:.4g} Hz"


def _range(pair) -> str:
    return f"{pair[0]:.4f} to {pair[1]:.4f}"


def _commit(report: Path, root: Path = ROOT) -> str:
    """The commit of the tree, and whether anything but the report itself was changed."""
    def git(*words):
        return subprocess.run(["git", *words], cwd=root, capture_output=True, text=True)

    head = git("rev-parse", "--short", "HEAD")
    if head.returncode != 0:
        return "none (the tree is not a git checkout)"
    report, root = report.resolve(), Path(root).resolve()
    exclude = [f":(exclude){report.relative_to(root)}"] if report.is_relative_to(root) else []
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".", *exclude)
    if changed.returncode != 0:
        return f"{head.stdout.strip()} (git status failed, so the tree may hold uncommitted changes)"
    if changed.stdout.strip():
        files = len(changed.stdout.strip().splitlines())
        return f"{head.stdout.strip()}, with uncommitted changes in {files} file{'s' if files > 1 else ''}"
    return head.stdout.strip()


TEMPLATE = """# iris-ladder report

This file is generated by `make report` from the committed libraries and the measured records.

## Pin capacitance against the kit

The median error of the per-cell libraries against the kit's shipped NLDM pin capacitances is
{median:.2f} % over {count} pin edges, every cell, pin, edge and corner taken together. The limit
is 25 % for plain netlists, and it gates `rise_capacitance` and `fall_capacitance` only.
These figures were made by `make report` (which runs `iris report --lib {libs}`) at commit
{commit}.

| Corner | Median error (%) | Pin edges |
|---|---|---|
{corners}

The ranges run from the least to the largest state at {slew} ps. They are reported beside the
kit's ranges and are not gated.

{table}

## Settling and static current

Each point's charge is the source charge less the static current of the initial state until
the ramp's middle and of the final state after it. A point is settled when the charge still to
come, estimated from the decay of the excess current over the last half of the tail, is under
{settle:g} % of its charge. An unsettled point runs again with its tail doubled. The first
table counts the points of every pin, edge, state, slew and copy of the records by the tail at
which they settled, and names those still unsettled at the last tail, which stand on the
pending list. The second gives, for every Liberty value, the share of the charge that the
static current carried and that was taken out of it.

{settling}

## Every state at {slew} ps

Total, static and Miller capacitance of each measured state, and the ramp-window capacitance
that the ladder models will use as the end load, all in fF. The tail is the one at which the
full copy settled, the next column its charge still to come as a share of its charge, and the
last the static current's charge that was taken out, in fF. The Liberty value of a pin and
edge is the largest total.

| Corner | Cell | Pin | Edge | State | Total | Static | Miller | Ramp window | Tail (ps) | To come (%) | Static current (fF) |
|---|---|---|---|---|---|---|---|---|---|---|---|
{states}
"""


STUDY_TEMPLATE = """
## Load models against direct runs

Each held-out point is a direct ngspice run of the ladder with the cell's transistor netlist as
its end, in the state that sets the pin's Liberty value on that edge, against every load model
with its end load read from the same state's records at the same corner (the admittance model
with the state's charge curve as a nonlinear end). The held-out slice at
tt holds one pin a cell (DFFHQNx2_ASAP7_75t_R CLK, DLLx1_ASAP7_75t_R D, DHLx2_ASAP7_75t_L D,
ICGx3_ASAP7_75t_L ENA, SDFLx1_ASAP7_75t_SL SE and DFFASRHQNx1_ASAP7_75t_R SETN), n = 6, 24 and
100, segment time constants from 1e-17 to 3e-9 s, slews of 15, 33 and 60 ps and both edges. The
reduced slices at ff and ss hold the same pins at n = 6 and 100, tau = 1e-15 and 3e-9 s and
slews of 15 and 60 ps. The gate judged {points} points at {corners}. No value of them chose a
constant of any model, threshold or alpha. These figures were made by `make report` (which
runs `iris study --slice` first) at commit {commit}.

Where the paper's rule at alpha = 10 claims a method, its C_eff must lie within {bound_pct:g} % or
{bound_ff:g} fF of the direct run, whichever is larger. A model is one method on one route class
(short below kappa = 0.03, long above) at one corner. A model that misses stands on the pending
list by name, and the gate fails on a miss of a model that is not listed.

| Model | Claimed points | Missed | Worst error (%) | Worst error (fF) | At |
|---|---|---|---|---|---|
{models}

The chain column applies the same rule to the chain's Elmore time constant n(n + 1)tau/2, and is
reported, not gated.

| Model | Claimed by the paper's rule | Missed | Claimed by the chain column | Missed |
|---|---|---|---|---|
{chains}

Inside the chain, each probe node's 50 % crossing is compared in ps, and as a share of the
direct delay where that delay spans more than ten steps of the second transient. The swing error
is the model's node voltage at the end of the ramp less the direct run's, over VDD. A model node
that never crosses (two_node beyond node 1, held at the start level) is counted apart, and so is
a node that the direct run did not cross before its crossing run ended: that run stops at the end
node's crossing, or earlier where ngspice gives up on the cell switching behind a slow line
({stopped} of {points} points: {stopped_pins}). These are reported, not gated.

| Method | Worst crossing error (ps) | Worst crossing error (%) | Worst swing error | Model nodes that never cross | Nodes the direct run did not cross |
|---|---|---|---|---|---|
{nodes}

### The rule across alpha

Each cell gives the points that the rule claims for the method at that alpha over the slices
above, and how many of them miss the bound. The regime method takes the method that its regime
names at each alpha. Only alpha = 10 under the paper's rule is gated.

Under the paper's rule on the segment time constant:

{sweep_header}
{sweep_paper}

Under the chain column, the same rule on n(n + 1)tau/2:

{sweep_header}
{sweep_chain}
"""


ARCS_TEMPLATE = """
## Delay and slew tables against the kit

Every table of the arc table (BUFx2_ASAP7_75t_R A to Y in the driver library, and
DFFHQNx2_ASAP7_75t_R CLK to QN in the per-cell library) was read back from the written
libraries and compared with the kit's table of the same arc at the same corner, at every grid
point of the kit's table. The error is the project's value over the kit's, less one. Where the
project's grid holds more points than the kit's, its value is read at the kit's point by
bilinear interpolation, and no point lies outside the project's grid. The kit's tables come
from its own driver waveform and extracted views, so these figures are a reference and are
gated only by the median bound of 25 % that `signoff` holds for plain netlists. They were made
by `make report` (which runs `iris report --lib {libs}` and reads {drivers}) at commit
{commit}.

| Corner | Arc | Table | Points | Median error (%) | Worst error (%) | At |
|---|---|---|---|---|---|---|
{rows}
"""


CHAINS_TEMPLATE = """
## Chains in a routed design

The chain detector read every net of the final extracted parasitics of the flow's ASAP7 design
gcd ({nets} nets of `{path}`). Extracted nets have unequal segments, branches and coupling,
so most are refused, each by the node and element that broke the chain. These counts were made by
`make report` (which runs the detector through `iris report`) at commit {commit}.

| Result | Nets |
|---|---|
{rows}
"""


NO_FAILURE = "| none | | | | |"


GRID_MISSING = """
## Design grid

The design grid has not been run in this build. `make full` runs it and draws its histograms
into `doc/figures/`.
"""


GRID_TEMPLATE = """
## Design grid

The design grid holds every input of the six cells on ladders of n = 4, 8, 16, 32, 64 and 128
segments (segment time constants of 1e-17 to 3e-9 s, and M2 and M3 routes of 20, 50, 100 and
200 um), at slews of 10, 20, 40 and 80 ps, both edges and {corners}, {points} points in all. It
chose no constant and is not gated. Its results were written by `iris study --grid` (which
`make full` runs at every corner) at commit {commit}, which takes every direct run that an
earlier build made of the same deck from the cache. The PNG files under `doc/figures/` are generated from these
results by `iris figures --name grid`, and each names below the run and the commit that drew it.

The error is the model's C_eff less the direct run's, over the direct run. A claimed point
misses where that error exceeds {bound_pct:g} % or {bound_ff:g} fF, whichever is larger. The
median is taken over every point with a value, claimed or not, and the worst over the
claimed points. A method without a value at a point is one whose end slew lies past the pin's slowest
record where its C_eff is sensitive to the end load. Only the seven sink pins of the slices and
macros carry records up to 640 ps, so on long routes the other pins' exact end slews pass their
slowest record of 80 ps.

| Corner | Method | Points with a value | Without a value | Claimed | Missed | Median error magnitude (%) | Worst claimed error (%) |
|---|---|---|---|---|---|---|---|
{table}

{failed} points of {decks} decks failed in ngspice and have no value.

| Corner | Sink | n | Ladder | ngspice |
|---|---|---|---|---|
{failures}

{figures}
"""


LADDER_TEMPLATE = """
## Ladder formulas against ngspice

The stable form of the ladder admittance Y_n and of the transfer to each probe node was compared
with an ngspice `.ac` sweep of the same ladder at 20 log-spaced frequencies from 1 MHz to 1 THz,
for n = 4, 6, 24, 100 and 128 and segment time constants of 1e-17, 1e-15, 1e-13, 1e-11, 1e-10
and 3e-9 s, with an end load of 0.56 fF ({points} compared values). The limits are 0.1 % in
magnitude and 0.1 degree in phase. Where the exact magnitude lies below the normal double range
(deep inside long ladders at high frequency), ngspice must lie there too. These figures were
made by `make report` (which runs `iris check ladder` first) at commit {commit}.

| n | Compared | Values | Below the double range | Worst magnitude error (%) | At | Worst phase error (degrees) | At |
|---|---|---|---|---|---|---|---|
{worst}

At one point of each regime, an ngspice transient of the ladder alone under a rising ideal ramp
was compared with the modal solution (linear end of 0.56 fF). The same points were run again
with a nonlinear end, 0.9 fF below half the swing and 1.6 fF above it, against the integration
with that charge curve that the admittance model uses (curve end, ngspice at reltol 1e-6). The
head charge until the ramp ends (C_eff) must agree within 0.1 %, and the 50 % crossing of the
end node within 0.1 % or one transient step, whichever is larger.

| Regime | End | n | tau (s) | Slew (ps) | C_eff (fF) | ngspice (fF) | Error (%) | End crossing (ps) | ngspice (ps) | Error (ps) | Allowed (ps) |
|---|---|---|---|---|---|---|---|---|---|---|---|
{transient}
"""


def _boundary(args) -> int:
    from iris import boundary
    started = time.monotonic()
    say = lambda text: print(f"boundary: {text}", flush=True)
    corners = args.corner or list(CORNERS)
    command = f"iris boundary --corner {' '.join(corners)} --out {args.out}"
    found = boundary.characterise(args.macros, corners, Path(args.build), args.workers,
                                  Path(args.pending), Path(args.libs), progress=say)
    plain = boundary.to_rows(found["results"])
    for path in boundary.write_results(plain, Path(args.build), _commit(Path(args.build))):
        say(f"wrote {path}")
    for path in boundary.write_libraries(found["results"], Path(args.out), Path(args.libs),
                                         command):
        say(f"wrote {path}")
    for line in boundary.summary_lines(plain):
        print(f"  {line}")
    say(f"{time.monotonic() - started:.1f} s")
    return 0


def _check(args) -> int:
    if args.corner is not None and args.what != "pins":
        hint = (": it reads each library's corner from its name, so give --lib only the libraries "
                "of that corner" if args.what == "kit" else "")
        raise IrisError(f"check {args.what} takes no --corner{hint}")
    problems = []
    if args.what == "kit":
        from iris.checks import kitref
        median, medians, rows, problems = kitref.run(args.lib)
        for row in rows:
            print(f"  {row['corner']} {row['cell']}/{row['pin']} {row['edge']}: "
                  f"{row['ours_ff']:.4f} fF, kit {row['kit_ff']:.4f} fF, {row['error_pct']:+.2f} %; "
                  f"range {_range(row['ours_range'])} fF, kit {_range(row['kit_range'])} fF")
        for corner, value in medians.items():
            count = sum(1 for row in rows if row["corner"] == corner)
            print(f"kit check: {corner} median error {value:.2f} % over {count} pin edges")
        print(f"kit check: median error {median:.2f} % over {len(rows)} pin edges, every corner")
    elif args.what == "pins":
        from iris.checks import pins
        if len(args.lib) != 1:
            raise IrisError("the pin check reads one library a run")
        problems, fresh = pins.run(args.lib[0], args.corner or "tt", Path(args.build),
                                   not args.no_fresh)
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
                  f"{100 * magnitude['magnitude']:.5f} % ({_where(magnitude)}), worst phase "
                  f"{phase['phase']:.5f} degrees ({_where(phase)})")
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
    elif args.what == "dcalc":
        from iris.checks import dcalc
        rows, problems = dcalc.run(args.lib, Path(args.drivers),
                                   progress=lambda text: print(f"dcalc: {text}", flush=True))
        for row in rows:
            print(f"  {Path(row['library']).name} {row['pin']} {row['edge']}: OpenSTA "
                  f"{row['sta_ff']} fF, written {row['written_ff']:.6f} fF, driver delay "
                  f"{row['delay_ps']:.6f} ps at {row['driver_slew_ps']:g} ps")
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
    sub.add_argument("--slews", nargs="+", type=float, help="the slews in ps that those pins add")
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
    sub.add_argument("--tau", nargs="+", type=float)
    sub.add_argument("--slews", nargs="+", type=float)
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
    sub.add_argument("--out", required=True)
    sub.set_defaults(run=_liberty)

    sub = commands.add_parser("arcs", help="measure the delay and slew tables of the arc table")
    sub.add_argument("--arcs", nargs="+", help="CELL/RELATED/PIN of each arc")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_arcs, cells=None)

    sub = commands.add_parser("boundary", help="write the macro-boundary libraries")
    sub.add_argument("--corner", nargs="+", choices=sorted(kit.CORNER_CARDS))
    sub.add_argument("--macros", nargs="+", default=["short", "long", "resistive"])
    sub.add_argument("--build", default=str(ROOT / "build"))
    sub.add_argument("--libs", default=str(ROOT / "lib"),
                     help="the folder of the driver and per-cell libraries that the options read")
    sub.add_argument("--out", default=str(ROOT / "lib"))
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_boundary)

    sub = commands.add_parser("report", help="write the pin capacitance report")
    common(sub, lib=True, corner=False)
    sub.add_argument("--drivers", nargs="+",
                     help="the driver libraries (default: iris_drivers_CORNER.lib beside each --lib)")
    sub.add_argument("--out", default=str(ROOT / "doc" / "report.md"))
    sub.set_defaults(run=_report)

    sub = commands.add_parser("check", help="run one of the project's checks")
    sub.add_argument("what", choices=["kit", "pins", "adapter", "ladder", "study", "dcalc"])
    common(sub)
    sub.set_defaults(corner=None)
    sub.add_argument("--lib", nargs="+")
    sub.add_argument("--no-fresh", action="store_true")
    sub.add_argument("--drivers", default=str(ROOT / "lib"),
                     help="the folder of the driver libraries that the dcalc check reads")
    sub.add_argument("--name", default="slice", help="the study results that the gate reads")
    sub.add_argument("--pending", default=str(ROOT / "signoff" / "pending"))
    sub.add_argument("--workers", type=int, default=2)
    sub.set_defaults(run=_check)

    try:
        args = parser.parse_args(argv)
        if getattr(args, "what", None) in ("kit", "pins", "dcalc") and not args.lib:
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

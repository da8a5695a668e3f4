"""iris report sections"""

import re
import statistics
import subprocess
from pathlib import Path

from iris import CORNERS, ROOT, IrisError, kit, pincap, write_text


def write(seq_libs: list, driver_libs: list | None, build: Path, out: Path) -> tuple:
    """Write the report to out, and return the kit median error and its count of pin edges."""
    from iris.checks import kitref
    median, medians, rows, _ = kitref.run(seq_libs)
    commit = tree_commit(out)

    # sections in the order of the report
    sections = [
        kit_section(median, medians, rows, seq_libs, build, commit),
        ladder_section(build, commit),
        study_section(build, commit),
        grid_section(build, out.parent / "figures"),
        chains_section(commit),
        arcs_section(seq_libs, driver_libs, commit),
        constraints_section(seq_libs, commit),
        boundary_section(build),
        path_section(build),
    ]
    write_text(out, "".join(sections))
    return median, len(rows)


def kit_section(median: float, medians: dict, rows: list, seq_libs: list, build: Path,
                commit: str) -> str:
    """Pin capacitance against the kit, with the settling tables and every state's record."""
    lines = ["| Corner | Cell | Pin | Edge | iris (fF) | kit (fF) | Error (%) | iris range (fF) "
             "| kit range (fF) |", "|---|---|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row['corner']} | {row['cell']} | {row['pin']} | {row['edge']} "
                     f"| {row['ours_ff']:.4f} | {row['kit_ff']:.4f} | {row['error_pct']:+.2f} "
                     f"| {value_range(row['ours_range'])} | {value_range(row['kit_range'])} |")
    corners = [f"| {corner} | {value:.2f} | {sum(1 for row in rows if row['corner'] == corner)} |"
               for corner, value in medians.items()]
    records, every = [], {}
    for corner in medians:
        for cell in sorted({row["cell"] for row in rows if row["corner"] == corner}):
            every[corner, cell] = pincap.read_records(build, corner, cell)
            for record in every[corner, cell]:
                if record["slew_ps"] != pincap.LIBERTY_SLEW_PS:
                    continue
                static = (f"{record['static_ff']:.4f} | {record['miller_ff']:+.4f}"
                          if "static_ff" in record else "not measured | not measured")
                records.append(f"| {corner} | {cell} | {record['pin']} | {record['edge']} "
                               f"| {record['state']} | {record['total_ff']:.4f} | {static} "
                               f"| {record['window_ff']:.4f} | {record['tail_ps']:g} "
                               f"| {100 * record['settle_share']:.1e} | {record['leakage_ff']:+.5f} |")
    return KIT_TEMPLATE.format(commit=commit, median=median, count=len(rows),
                               corners="\n".join(corners), table="\n".join(lines),
                               libs=" ".join(seq_libs), states="\n".join(records),
                               slew=pincap.LIBERTY_SLEW_PS, settle=100 * pincap.SETTLE_SHARE,
                               settling=settling_section(every))


def settling_section(every: dict) -> str:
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


def study_section(build: Path, commit: str) -> str:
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


def grid_section(build: Path, folder: Path) -> str:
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
        said = deck_failure(row["failed"])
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


def deck_failure(reason: str) -> str:
    """What ngspice said of a failed deck under each setting that ran it, without the deck's
    path."""
    from iris import study
    names = "|".join(re.escape(setting.name) for setting in study.SETTINGS)
    parts = re.split(rf"(?:^|; )({names}) setting: ", reason)
    pairs = list(zip(parts[1::2], parts[2::2])) if parts[0] == "" else [("", reason)]
    said = []
    for setting, text in pairs:
        if "ngspice reported " in text:
            text = text.rsplit("ngspice reported ", 1)[-1]
        else:
            text = re.sub(r"^\S+\.sp: ", "", text)
        said.append(f"{setting}: {text}" if setting else text)
    return "; ".join(said).replace("|", "\\|")


def arcs_section(seq_libs: list, driver_libs: list | None, commit: str) -> str:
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
            for when in arc.groups:
                ours = kit.library_arc(Path(path), arc.cell, arc.related, arc.pin,
                                       arc.timing_type, when, arc.table_names)
                theirs = kit.kit_arc(arc.cell, arc.related, arc.pin, arc.timing_type, corner,
                                     when=when, names=arc.table_names)
                label = f"{arc.cell} {arc.related} to {arc.pin} {arc.timing_type}"
                if when:
                    label += f" when {when}"
                for name, found in arcs.kit_errors(ours, theirs).items():
                    rows.append(f"| {corner} | {label} | {name} "
                                f"| {found['points']} | {found['median_pct']:.2f} "
                                f"| {found['worst_pct']:+.2f} | {found['at'][0]:g} ps, "
                                f"{found['at'][1]:g} fF |")
    return ARCS_TEMPLATE.format(commit=commit, rows="\n".join(rows),
                                libs=" ".join(seq_libs), drivers=" ".join(driver_libs))


def constraint_differences(ours: dict, theirs: dict) -> dict:
    """Every table against the kit's at each of the kit's points, which the written table
    shares: {table: {"median_ps", "worst_ps", "median_pct", "worst_pct", "at", "points"}}. The
    percent is of the kit's value, and a kit value of zero has none."""
    found = {}
    for name, (index_1, index_2, values) in ours.items():
        kit_1, kit_2, reference = theirs[name]
        if kit_1 != index_1 or kit_2 != index_2:
            raise IrisError(f"{name}: the written table's grid is not the kit's")
        pairs = []
        for row, (mine, kits) in enumerate(zip(values, reference)):
            for column, (value, kit_value) in enumerate(zip(mine, kits)):
                at = (index_1[row], index_2[column]) if index_2 else (index_1[column], None)
                pairs.append((value - kit_value, kit_value, at))
        worst = max(pairs, key=lambda pair: (abs(pair[0]), -pair[2][0], -(pair[2][1] or 0)))
        percents = [100 * difference / kit_value for difference, kit_value, _ in pairs
                    if kit_value != 0]
        found[name] = {"median_ps": statistics.median(abs(pair[0]) for pair in pairs),
                       "worst_ps": worst[0],
                       "median_pct": statistics.median(abs(value) for value in percents)
                       if percents else float("nan"),
                       "worst_pct": max(percents, key=abs) if percents else float("nan"),
                       "at": worst[2], "points": len(pairs)}
    return found


def constraints_section(seq_libs: list, commit: str) -> str:
    """Each constraint table of the written libraries against the kit's, reported and not
    gated."""
    from iris import constraints
    from iris.checks import constraints as check
    libraries = {library_corner_of(Path(path).name, "seq"): path for path in seq_libs}
    rows, left_out = [], []
    for constraint in constraints.load_constraints():
        for corner in CORNERS:
            if corner not in libraries:
                raise IrisError(f"no per-cell library at {corner}; give it with --lib")
            written = check.written_tables(Path(libraries[corner]), constraint)
            for when in constraint.groups:
                label = f"{constraint.cell} {constraint.pin} {constraint.timing_type}"
                if when:
                    label += f" when {when}"
                ours = written.get(when, {})
                theirs = constraints.kit_group(constraint, corner, when)
                for name in constraint.tables_of(when):
                    if name not in ours:
                        left_out.append(f"{corner} {label} {name}")
                        continue
                    found = constraint_differences({name: ours[name]}, {name: theirs[name]})[name]
                    at = f"{found['at'][0]:g} ps" + (
                        f", {found['at'][1]:g} ps" if found["at"][1] is not None else "")
                    rows.append(f"| {corner} | {label} | {name} | {found['points']} "
                                f"| {found['median_ps']:.2f} | {found['worst_ps']:+.2f} "
                                f"| {found['median_pct']:.1f} | {found['worst_pct']:+.1f} "
                                f"| {at} |")
    missing = ("Every table of the constraint table is written." if not left_out else
               "Left out of the libraries, and listed on signoff/pending: "
               + "; ".join(left_out) + ".")
    return CONSTRAINTS_TEMPLATE.format(commit=commit, rows="\n".join(rows), missing=missing,
                                       libs=" ".join(seq_libs),
                                       push=f"{100 * constraints.PUSH_OUT:g}",
                                       disturb=f"{100 * constraints.DISTURB:g}")


def library_corner_of(name: str, kind: str) -> str:
    stem = name.removesuffix(".lib")
    prefix = f"iris_{kind}_"
    if not stem.startswith(prefix) or stem[len(prefix):] not in CORNERS:
        raise IrisError(f"library {name} is not named {prefix}CORNER.lib")
    return stem[len(prefix):]


def chains_section(commit: str) -> str:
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


def ladder_section(build: Path, commit: str) -> str:
    from iris.checks import ladder as ladder_check
    summary = ladder_check.read(build)
    worst_rows = []
    for row in summary["ac"]:
        magnitude, phase = row["magnitude"], row["phase"]
        part = "Y_n at the head" if row["part"] == "head" else "probe nodes"
        worst_rows.append(
            f"| {row['n']} | {part} | {row['points']} | {row['below']} "
            f"| {100 * magnitude['magnitude']:.5f} "
            f"| {ac_point(magnitude)} | {phase['phase']:.5f} | {ac_point(phase)} |")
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


def ac_point(row: dict) -> str:
    node = "head" if row["node"] == "head" else f"node {row['node']}"
    return f"{node}, tau {row['tau']:.3g} s, {row['frequency']:.4g} Hz"


def value_range(pair) -> str:
    return f"{pair[0]:.4f} to {pair[1]:.4f}"


def tree_commit(report: Path, root: Path = ROOT) -> str:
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


KIT_TEMPLATE = """# iris-ladder report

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
a slew of 15 ps. The gate judged {points} points at {corners}. No value of them chose a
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

Every table of the arc table (BUFx2_ASAP7_75t_R A to Y in the driver library, and every delay
arc of the six cells in the per-cell library) was read back from the written libraries and
compared with the kit's table of the same arc, timing type and when condition at the same
corner, at every grid point of the kit's table. Each point of a written table is the slowest
side state that its when condition allows, while the kit writes one group for each state
besides, so its unconditioned group is the one compared. The error is the project's value over the kit's, less one. Where the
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


CONSTRAINTS_TEMPLATE = """
## Constraint tables against the kit

Every table of the constraint table was read back from the written per-cell libraries and
compared with the kit's table of the same pin, timing type and when condition at the same
corner, at each of its points (the written grid is the kit's). A setup or hold point is the
offset at which the cell still works with at most {push} % push-out of its delay against a
run with the other edge 1 ns away, or with its output moving by less than {disturb} % of VDD
where it should hold; a latch's setup is timed from D's edge and its hold judged by that
disturbance (finding R22); a pulse width is the narrowest pulse that still writes with at most
{push} % push-out. Each point takes the largest constraint of its side states, found by
bisection to 0.2 ps. The kit's definition of a constraint is not published, so these
differences are reported and not gated. The difference is the project's value less the kit's,
in ps and in percent of the kit's value (a kit value of zero has no percent). They were made by
`make report` (which runs `iris report --lib {libs}`) at commit {commit}.

{missing}

| Corner | Constraint | Table | Points | Median difference (ps) | Worst difference (ps) | Median difference (%) | Worst difference (%) | At (constrained, related) |
|---|---|---|---|---|---|---|---|---|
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


def boundary_section(build: Path) -> str:
    """Each macro, pin, corner and method: its design slew, C_eff, direct run and error."""
    from iris import boundary
    rows, heads, commits = [], [], set()
    for corner in CORNERS:
        data = boundary.read_results(build, corner)
        commits.add(data["commit"])
        for name, entry in data["macros"].items():
            for method, option in entry["options"].items():
                state = "written" if option["written"] else "left out: " + option["reasons"][0]
                for pin_name, pin in option["pins"].items():
                    rule = pin.get("rule")
                    if pin.get("slew_ps") is not None:
                        slew = f"{pin['slew_ps']:.2f}"
                        values = pin["c_eff_ff"]
                    elif pin.get("at_admittance_slew_ps") is not None:
                        slew = f"none ({pin['at_admittance_slew_ps']:.2f})"
                        values = pin["c_eff_at_admittance_ff"]
                    else:
                        rows.append(f"| {name} | {pin_name} | {corner} | {method} | | | none "
                                    f"| | | | {state} |")
                        continue
                    cells = []
                    for edge in pincap.EDGES:
                        value, direct = values[edge], pin["direct_ff"][edge]
                        shown = "none" if isinstance(value, str) else f"{value:.4f}"
                        error = pin["error_pct"].get(edge)
                        cells.append(f"{shown} | {direct:.4f} | "
                                     + ("none" if error is None else f"{error:+.2f}"))
                    excess = pin.get("low_ff", {})
                    faster = min(excess, key=lambda edge: excess[edge]["slew_ps"]) if excess else None
                    extra = (f"; faster edge ({faster}) {excess[faster]['excess_ff']:+.4f} fF over "
                             f"its run at {excess[faster]['slew_ps']:.2f} ps" if faster else "")
                    rows.append(f"| {name} | {pin_name} | {corner} | {method} | {rule['regime']} "
                                f"| {rule['kappa']:.3g} | {slew} | {cells[0]} | {cells[1]} "
                                f"| {state}{extra} |")
                    if name == "resistive" and method == "two_node" and pin.get("slew_ps"):
                        head = pin["c_f"] * 1e15
                        heads.append(f"| {corner} | {pin_name} | {head:.4f} | "
                                     f"{values['rise']:.4f} | {pin['direct_ff']['rise']:.4f} | "
                                     f"{100 * (head / pin['direct_ff']['rise'] - 1):+.2f} | "
                                     f"{pin['error_pct']['rise']:+.2f} |")
    return BOUNDARY_TEMPLATE.format(commit=", ".join(sorted(commits)), rows="\n".join(rows),
                                    heads="\n".join(heads))


BOUNDARY_TEMPLATE = """
## Macro boundary

Each boundary pin of the three macros (`tests/cases/macros/`) was given its design slew for each
claimed method: the slew of BUFx2_ASAP7_75t_R, as OpenSTA reads `lib/iris_drivers_CORNER.lib`
with a 20 ps input transition, into the method's own C_eff at that slew, found by passes from
the slew into the whole route until two agree within 0.5 %. The slower edge's slew is the pin's
design slew, and both edges are written at it. The direct run is ngspice of the pin's route, as
the chain detector counted it, and its sink cell in the state that sets the sink pin's Liberty
value. The regime and kappa are the paper's rule at alpha = 10 and the chain's Elmore delay over
the ramp, at the design slew. A method with no design slew is shown at the admittance option's
design slew, in parentheses. An option is written where the study does not list its model and
every pin passes within 3 % or 0.05 fF of its direct run, and no written value lies more than
that below a direct run at the slew that OpenSTA computes into it on either edge. The faster
edge's excess over its own run is given in the last column. The figures were made by
`iris boundary` at commit {commit}.

| Macro | Pin | Corner | Method | Regime | kappa | Design slew (ps) | Rise C_eff (fF) | Rise direct (fF) | Rise error (%) | Fall C_eff (fF) | Fall direct (fF) | Fall error (%) | Option |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
{rows}

On `resistive` the line is 8 segments of 200 kohm and 2 fF, and behind the first resistor the
rest of the line and the sink barely charge inside the window. The head capacitor alone and
two_node both lie within the bound of the direct run, so the boundary check cannot tell them
apart on this macro.

| Corner | Pin | Head capacitor (fF) | two_node (fF) | Direct (fF) | Head capacitor error (%) | two_node error (%) |
|---|---|---|---|---|---|---|
{heads}
"""


def path_section(build: Path) -> str:
    """The timed path and the driver stage at every corner and written option."""
    from iris.checks import path as path_check
    found = {corner: path_check.results_path(build, corner).exists() for corner in CORNERS}
    if not any(found.values()):
        return PATH_MISSING
    paths, stages, listed, seconds, runs = [], [], [], [], set()
    for corner in CORNERS:
        data = path_check.read_results(build, corner)
        runs.add(f"`{data['command']}` at commit {data['commit']}")
        bound = data["limits"]["path_pct"]
        for method, option in data["options"].items():
            for row in option["path"]:
                if row["sta_ps"] is None:
                    paths.append(f"| {corner} | {method} | {row['edge']} | none "
                                 f"| {row['spice_ps']:.2f} | | | fails |")
                    continue
                paths.append(f"| {corner} | {method} | {row['edge']} | {row['sta_ps']:.2f} "
                             f"| {row['spice_ps']:.2f} | {row['error_pct']:+.2f} "
                             f"| {row['margin_pct']:.2f} | {'passes' if row['passes'] else 'fails'} |")
            for row in option["stage"]:
                delay, slew = row["delay_ps"], row["slew_ps"]
                stages.append(f"| {corner} | {method} | QN {row['deck']} | {row['edge']} "
                              f"| {delay['sta']:.2f} | {delay['spice']:.2f} "
                              f"| {delay['error_pct']:+.1f} | {slew['sta']:.2f} "
                              f"| {slew['spice']:.2f} | {slew['error_pct']:+.1f} "
                              f"| {option['max_transition_ps']:g} "
                              f"| {'misses' if row['misses'] else 'passes'} |")
        listed.append(f"| {corner} | {'misses' if data['stage']['misses'] else 'passes'} "
                      f"| {'yes' if data['stage']['listed'] else 'no'} |")
        second = data["second"]
        if second is not None:
            seconds.append(f"At {corner}, BUFx2_ASAP7_75t_R alone into {second['load_ff']:.6f} fF "
                           f"(the {second['method']} option's CLK capacitance) gave "
                           f"{second['spice_ps']:.3f} ps in ngspice on the {second['edge']} edge, "
                           f"against {second['sta_ps']:.3f} ps in OpenSTA "
                           f"({second['error_pct']:+.3f} %).")
    return PATH_TEMPLATE.format(bound=f"{bound:g}", runs="; ".join(sorted(runs)),
                                paths="\n".join(paths), stages="\n".join(stages),
                                listed="\n".join(listed), second=" ".join(seconds))


PATH_MISSING = """
## Timed path

The timed path check has not been run in this build. `iris check path`, which
`make check-boundary` runs, writes its figures into `build/path/`.
"""


PATH_TEMPLATE = """
## Timed path

The path runs from an input port at a 20 ps transition through one BUFx2_ASAP7_75t_R into CLK of
the `long` macro, over its 128-segment route to DFFHQNx2_ASAP7_75t_R, and out of QN into
1.44 fF. OpenSTA times it through each written option of `long`, whose CLK carries one
capacitance and whose arc starts at the macro pin. The reference is one ngspice transient of the
same buffer and the macro's own netlist (the whole route and both sinks), whose input rises and
then falls as an ideal ramp. The error is OpenSTA's arrival at QN over the transient's delay from
the input's 50 % point to QN's, less one, and it must stay within {bound} % on both edges of QN
at every corner. The margin is that bound less the error's magnitude. These figures were made by
{runs}.

| Corner | Option | QN edge | OpenSTA (ps) | ngspice (ps) | Error (%) | Margin (%) | Verdict |
|---|---|---|---|---|---|---|---|
{paths}

The driver stage is the delay from the input's 50 % point to the macro pin's and the 10 % to
90 % slew there, read from each transient (named by its QN edge) on each edge of the input. Its
bound is 5 % or 2 ps, whichever is larger, and a corner that misses it stands on the pending
list as `paths:driver_stage/CORNER`. The ngspice slew at the head is given beside the pin's
`max_transition`. One capacitance at the driver cannot carry the resistive route's shielding,
so OpenSTA's driver is slower than the transient's and its slew at the pin far faster.

| Corner | Option | Transient | Input edge | OpenSTA delay (ps) | ngspice delay (ps) | Error (%) | OpenSTA slew (ps) | ngspice head slew (ps) | Error (%) | max_transition (ps) | Verdict |
|---|---|---|---|---|---|---|---|---|---|---|---|
{stages}

| Corner | Driver stage | On the pending list |
|---|---|---|
{listed}

{second}
"""

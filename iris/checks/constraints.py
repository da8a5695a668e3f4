"""Constraint tables against their CI points, a second simulation and direct runs"""

import math
from dataclasses import dataclass
from pathlib import Path

from iris import IrisError, constraints, kit, pincap
from iris.acceptance import acceptance
from iris.checks.common import library_corner, read_library
from iris.constraints import DISTURB, EDGE_TABLES, PUSH_OUT, REFERENCE_PS
from iris.run import Deck, Point, run_decks

# the written value of a table and the largest committed state agree to the digits that the
# state file keeps
WRITTEN_PS = 1e-3

# A second simulation runs one point of each kind at tt, at 20 ps by 20 ps, in the state that
# gives the written value, with separate decks at the value plus and minus this much
SECOND_CORNER = "tt"
SECOND_STEP_PS = 0.25
SECOND_OFFSET_PS = 1.0
SECOND_MEASURES = ("vfrom", "vfin", "vmax", "vmin", "vlate", "tout", "vback", "unwritten")
SECOND_MARGIN_PS = 150.0
SECOND_SETTLE_PS = 300.0

# kind of each point: (constraint, table) at tt, named by what it shows
SECOND_POINTS = {
    "setup": ("DFFHQNx2_ASAP7_75t_R/CLK/D/setup_rising", "rise_constraint"),
    "hold": ("DFFHQNx2_ASAP7_75t_R/CLK/D/hold_rising", "fall_constraint"),
    "pulse width": ("DFFHQNx2_ASAP7_75t_R/CLK/CLK/min_pulse_width", "rise_constraint"),
    "latch setup": ("DLLx1_ASAP7_75t_R/CLK/D/setup_rising", "rise_constraint"),
    "latch hold": ("DLLx1_ASAP7_75t_R/CLK/D/hold_rising", "fall_constraint"),

    # signoff finds no input sequence that shows the gate's high pulse, so this point stands in
    "gate pulse width": ("ICGx3_ASAP7_75t_L/CLK/CLK/min_pulse_width", "rise_constraint"),
}


# Written tables

def written_tables(path: Path, constraint: constraints.Constraint) -> dict:
    """{when: {table: (index_1, index_2, values)}} of a constraint in a written library; a
    group that the library leaves out is absent."""
    library = kit._parse_liberty.__wrapped__(Path(path))
    groups = [group for group in library.get_groups("cell")
              if str(group.args[0]) == constraint.cell]
    if not groups:
        raise IrisError(f"{path}: no cell {constraint.cell}")
    found = {}
    for when in constraint.groups:
        try:
            found[when] = constraints.kit_group(constraint, "", when, cell_group=groups[0],
                                                where=f"{path}: {constraint.name}")
        except IrisError as error:
            if " 0 " not in str(error):
                raise
    return found


def at_ci_point(tables: dict, name: str) -> float:
    index_1, index_2, values = tables[name]
    slew = constraints.CI_SLEW_PS
    if slew not in index_1 or (index_2 is not None and slew not in index_2):
        raise IrisError(f"{name}: {slew:g} ps is not on the written grid")
    if index_2 is None:
        return values[0][index_1.index(slew)]
    return values[index_1.index(slew)][index_2.index(slew)]


def compare_corner(path: Path, corner: str, lib: Path, build: Path, listed: set,
                   chosen: list | None = None) -> tuple[list, list]:
    """The CI records and the written tables of one corner against the committed states, for
    every constraint of the table or those chosen."""
    lines, problems = [], []
    committed = constraints.read_states(lib, corner)
    spec_of = {}
    for constraint in chosen if chosen is not None else constraints.load_constraints():
        spec = spec_of.setdefault(constraint.cell, pincap.cell_spec(constraint.cell))
        fresh = constraints.read_ci(build, corner, constraint)
        written = written_tables(path, constraint)
        worst = 0.0
        for when in constraint.groups:
            for edge in constraint.edges_of(when):
                table = EDGE_TABLES[edge]
                labels = [state.label for state in
                          constraints.side_states(spec, constraint, edge, when)]
                values = {}
                for label in labels:
                    key = (constraint.name, table, label)
                    if key not in committed:
                        problems.append(f"{corner} {constraint.name} {table} {label}: no "
                                        f"committed value in {constraints.state_file(lib, corner)}")
                        continue
                    values[label] = committed[key]
                    now = fresh.get(table, {}).get(label, "absent")
                    where = f"{corner} {constraint.name} {table} {label}"
                    if now == "absent":
                        problems.append(f"{where}: the CI records hold no value")
                    elif isinstance(now, dict):
                        problems.append(f"{where}: {now.get('failed', 'no value')}")
                    elif (now is None) != (committed[key] is None):
                        text = lambda value: "no bound" if value is None else f"{value:.2f} ps"
                        problems.append(f"{where}: CI measures {text(now)}, committed "
                                        f"{text(committed[key])}")
                    elif now is not None:
                        difference = now - committed[key]
                        worst = max(worst, abs(difference))
                        if abs(difference) > constraints.CI_TOLERANCE_PS:
                            problems.append(f"{where}: CI measures {now:.3f} ps against the "
                                            f"committed {committed[key]:.3f} ps, "
                                            f"{difference:+.3f} ps, beyond "
                                            f"{constraints.CI_TOLERANCE_PS:g} ps")
                group = written.get(when, {})
                label = (f"{constraint.name} {table}" + (f" when {when}" if when else ""))
                if table not in group:
                    if f"arcs:{constraint.name}" not in listed:
                        problems.append(f"{corner} {label}: the library leaves it out and "
                                        f"signoff/pending does not list arcs:{constraint.name}")
                    continue
                top = constraints.largest(values) if len(values) == len(labels) else None
                if top is None:
                    problems.append(f"{corner} {label}: no committed state bounds the CI point")
                    continue
                value = at_ci_point(group, table)
                if abs(value - values[top]) > WRITTEN_PS:
                    problems.append(f"{corner} {label}: the library writes {value:.4f} ps at "
                                    f"the CI point, and the largest committed state ({top}) is "
                                    f"{values[top]:.4f} ps")
        lines.append(f"{corner} {constraint.name}: every CI point within "
                     f"{worst:.3f} ps of its committed value")
    return lines, problems


# Second simulation

def timed_deck(constraint: constraints.Constraint, table: str, state, offset_ps: float,
               what: str, build: Path, corner_name: str = SECOND_CORNER,
               slews: tuple = (constraints.CI_SLEW_PS, constraints.CI_SLEW_PS),
               write: tuple | None = None, ready_ps: float | None = None) -> Deck:
    """One transient with the sources placed here: the write, then the two measured edges at
    offset_ps. The write is that of write_waves unless write gives (input, level, time in ps)
    of each step, with the measured part beginning at ready_ps."""
    spec = pincap.cell_spec(constraint.cell)
    netlist_path = kit.write_netlist(constraint.cell, Path(build) / "netlists")
    netlist = kit.read_cell(netlist_path, spec.name)
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(constraint.cell))
    thresholds = constraints.read_thresholds(kit.cell_header(constraint.cell, corner_name))
    vdd = corner.vdd
    edge = constraints.TABLE_EDGES[table]
    start, events = constraints._events(constraint, edge)
    constrained_slew, related_slew = slews
    if constraint.kind == "mpw":
        related_slew = constrained_slew
    related_edge = "rise" if start[constraint.related] == 0 else "fall"
    back = "fall" if related_edge == "rise" else "rise"

    # the write
    if write is None:
        waves, ready = constraints.write_waves(spec, constraint, edge, state, thresholds)
    else:
        waves = {pin: [(0.0, level)]
                 for pin, level in constraints.start_levels(constraint, edge, state).items()}
        ready = ready_ps
        for pin, level, time in write:
            if pin not in waves or waves[pin][-1][1] == level or time <= waves[pin][-1][0]:
                raise IrisError(f"{constraint.name}: write step {pin}={level} at {time:g} ps "
                                f"does not move {pin} after its last step")
            full = thresholds.full_rail(constraints.WRITE_SLEW_PS,
                                        "rise" if level else "fall")
            waves[pin] += [(time, 1 - level), (time + full, level)]
        if any(waves[pin][-1][1] != level for pin, level in
               constraints.start_levels(constraint, edge, state).items()):
            raise IrisError(f"{constraint.name}: the write does not end at the start levels")
        if ready is None or ready < max(wave[-1][0] for wave in waves.values()):
            raise IrisError(f"{constraint.name}: the measured part begins before the write ends")

    def ramp(edge_name: str, cross_ps: float, slew: float) -> tuple:
        """Start and end of an ideal ramp whose threshold crossing is at cross_ps."""
        full = thresholds.full_rail(slew, edge_name)
        share = thresholds.input[edge_name]
        before = full * (share if edge_name == "rise" else 1 - share)
        return cross_ps - before, cross_ps - before + full

    levels = lambda pin: (start[pin] * vdd, (1 - start[pin]) * vdd)
    scaled = lambda pin: [(time, level * vdd) for time, level in waves[pin]]
    if constraint.kind == "mpw":
        first = ready + 2 * related_slew + SECOND_MARGIN_PS
        a0, a1 = ramp(related_edge, first, related_slew)
        b0, b1 = ramp(back, first + offset_ps, related_slew)
        low, high = levels(constraint.related)
        if b0 < a1:
            # the ramps meet before either reaches its rail: the pulse is cut where they
            # cross, at the level they reach there
            middle = (a0 + b1) / 2
            if middle <= a0:
                raise IrisError(f"{constraint.name}: a second simulation at {offset_ps:g} ps "
                                f"has no pulse")
            peak = low + (high - low) * (middle - a0) / (a1 - a0)
            rel = scaled(constraint.related) + [(a0, low), (middle, peak), (b1, low)]
        else:
            rel = scaled(constraint.related) + [(a0, low), (a1, high), (b0, high), (b1, low)]
        con = None
        times = {1: first, 2: first + offset_ps}
        starts = {1: a0, 2: b0}
        last = b1
    else:
        if constraint.kind == "setup":
            con_cross = ready + constrained_slew + related_slew + SECOND_MARGIN_PS
            rel_cross = con_cross + offset_ps
        else:
            rel_cross = ready + constrained_slew + related_slew + SECOND_MARGIN_PS
            con_cross = rel_cross + offset_ps
        r0, r1 = ramp(related_edge, rel_cross, related_slew)
        c0, c1 = ramp(edge, con_cross, constrained_slew)
        low, high = levels(constraint.related)
        rel = scaled(constraint.related) + [(r0, low), (r1, high)]
        low, high = levels(constraint.pin)
        con = scaled(constraint.pin) + [(c0, low), (c1, high)]
        order = {"rel": (rel_cross, r0), "con": (con_cross, c0)}
        times = {number: order[source][0] for number, (source, _) in enumerate(events, 1)}
        starts = {number: order[source][1] for number, (source, _) in enumerate(events, 1)}
        last = max(r1, c1)
    for points in (rel, con or []):
        if any(later <= earlier for (earlier, _), (later, _) in zip(points, points[1:])):
            raise IrisError(f"{constraint.name}: a second simulation at {offset_ps:g} ps puts "
                            f"an edge inside the write")
    # a whole ps, so that the end time that ngspice echoes to six digits reaches it
    stop = math.ceil(last + SECOND_SETTLE_PS)
    moves = state.moves
    rising = bool(moves) and moves[0][1] == 1
    target = moves[0][1] if moves else state.levels[0]
    ports, sides = constraints.deck_ports(spec, netlist, constraint, state, waves, vdd)
    pwl = lambda points: " ".join(f"{time * 1e-12:.9g} {level:.6g}" for time, level in points)
    cause = moves[0][0] if moves else 1
    text = pincap.TEMPLATES.get_template("constraint_second.sp").render(
        name=constraint.name, table=table, label=state.label, corner=corner_name,
        what=f"{what} at {offset_ps:g} ps", model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=pincap.solver_options(spec),
        temp=f"{corner.temp:.6g}", vdd=f"{vdd:.6g}", rel_pwl=pwl(rel),
        con_pwl=pwl(con) if con else None, sides=sides, ports=" ".join(ports),
        written=[(node, f"{level * vdd:.6g}") for node, level in
                 constraints.written_nets(spec, netlist, constraint, edge, state)],
        ready=f"{ready * 1e-12:.9g}", start_level=f"{state.levels[0] * vdd:.6g}",
        dev=f"{DISTURB * vdd:.6g}",
        cell=spec.name, load=f"{constraint.load_ff:.6g}f",
        step=f"{SECOND_STEP_PS * 1e-12:.6g}", stop=f"{stop * 1e-12:.9g}",
        tfrom=f"{starts[cause] * 1e-12:.9g}", rising=rising, moves=bool(moves),
        half=f"{thresholds.output['rise' if rising else 'fall'] * vdd:.6g}",
        near=f"{(target - DISTURB if rising else target + DISTURB) * vdd:.6g}",
        measures=SECOND_MEASURES)
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path)
              if path is not None]
    return Deck(
        name=f"constraint_second/{corner_name}/{constraint.name}/{table}/{what}", text=text,
        inputs=inputs, points=[Point(1, what, stop * 1e-12, list(SECOND_MEASURES))],
        osdi=corner.osdi,
        meta={"what": what, "offset_ps": offset_ps, "cause_ps": times[cause], "vdd": vdd,
              "levels": state.levels, "moves": moves})


def second_decks(constraint: constraints.Constraint, table: str, state, value_ps: float,
                 build: Path, corner_name: str = SECOND_CORNER) -> list:
    """The reference deck and the decks at the value plus 1 ps (above) and minus 1 ps (below)."""
    # the run names stay clear of the words that the runner reads as an ngspice failure
    return [timed_deck(constraint, table, state, offset, what, build, corner_name)
            for what, offset in (("reference", REFERENCE_PS),
                                 ("above", value_ps + SECOND_OFFSET_PS),
                                 ("below", value_ps - SECOND_OFFSET_PS))]


def judge(meta: dict, values: dict, reference_delay: float | None) -> tuple[bool, float | None]:
    """Whether one second-simulation run passes, by the kind's criterion, and its delay in ps;
    a run whose write did not leave the state fails by name."""
    vdd, levels, moves = meta["vdd"], meta["levels"], meta["moves"]
    band = DISTURB * vdd
    if values["unwritten"] != 0:
        raise IrisError(f"the {meta['what']} run began its measured edges with "
                        f"{values['unwritten']:g} storage nets or the output off the level "
                        f"that the write should have left")
    if abs(values["vfin"] - levels[-1] * vdd) > band:
        return False, None
    if not moves:
        rail = levels[0] * vdd
        return (abs(values["vmax"] - rail) <= band and abs(values["vmin"] - rail) <= band), None
    target = moves[0][1] * vdd
    if values["tout"] < 0 or abs(values["vlate"] - target) > band:
        return False, None
    delay = values["tout"] * 1e12 - meta["cause_ps"]
    if reference_delay is not None and delay > (1 + PUSH_OUT) * reference_delay:
        return False, delay
    if len(moves) == 1 and abs(values["vback"] - target) > band:
        return False, delay
    return True, delay


def second_problems(lib: Path, build: Path, workers: int = 1,
                    progress=None) -> tuple[list, list]:
    lines, problems, decks, owners = [], [], [], []
    committed = constraints.read_states(lib, SECOND_CORNER)
    every = constraints.load_constraints()
    for kind, (name, table) in SECOND_POINTS.items():
        constraint = constraints.find_constraint(name, every)
        spec = pincap.cell_spec(constraint.cell)
        states = {}
        edge = constraints.TABLE_EDGES[table]
        for when in constraint.groups:
            if edge not in constraint.edges_of(when):
                continue
            for state in constraints.side_states(spec, constraint, edge, when):
                states[state.label] = state
        values = {label: committed.get((name, table, label)) for label in states}
        top = constraints.largest(values)
        if top is None:
            problems.append(f"second simulation of the {kind}: no committed state of {name} "
                            f"{table} at {SECOND_CORNER}")
            continue
        made = second_decks(constraint, table, states[top], values[top], build)
        decks += made
        owners += [(kind, name, table, top, values[top])] * len(made)
    results = run_decks(decks, build, workers, progress)
    by_kind = {}
    for deck, owner, result in zip(decks, owners, results):
        by_kind.setdefault(owner, {})[deck.meta["what"]] = (deck, result["points"][1])
    for (kind, name, table, label, value), runs in by_kind.items():
        deck, values = runs["reference"]
        where = f"second simulation of the {kind} ({name} {table}, {label}, {value:.2f} ps)"
        try:
            passed, reference = judge(deck.meta, values, None)
            if not passed:
                raise IrisError(f"the reference run, the other edge {REFERENCE_PS:g} ps away, "
                                f"does not pass")
            verdicts = {what: judge(runs[what][0].meta, runs[what][1], reference)
                        for what in ("above", "below")}
        except IrisError as error:
            problems.append(f"{where}: {error}")
            continue
        said = ", ".join(f"{what} {'passes' if verdict[0] else 'fails'}"
                         + (f" (delay {verdict[1]:.2f} ps)" if verdict[1] is not None else "")
                         for what, verdict in verdicts.items())
        if not verdicts["above"][0] or verdicts["below"][0]:
            problems.append(f"{where}: at plus and minus {SECOND_OFFSET_PS:g} ps, {said}")
        else:
            lines.append(f"{where}: {said}, reference delay "
                         + (f"{reference:.2f} ps" if reference is not None else "none"))
    return lines, problems


# Direct runs

@dataclass(frozen=True)
class DirectPoint:
    """One point of a written table, run by bisection with separate decks whose write is
    given here as (input, level, time in ps) of each step."""
    constraint: str
    table: str
    state: str
    corner: str
    slews: tuple
    write: tuple
    ready_ps: float


DIRECT_POINTS = (
    # D stays high while one clock pulse stores it, and the measured clock edge comes near
    # 1.5 ns
    DirectPoint("DFFHQNx2_ASAP7_75t_R/CLK/D/setup_rising", "fall_constraint", "stored=1", "ss",
                (20.0, 20.0), (("CLK", 1, 100.0), ("CLK", 0, 250.0)), 1300.0),
)
DIRECT_HALF_WIDTH_PS = 8.0
DIRECT_GROWTHS = 4


def direct_bound(direct_ps: float) -> float:
    """The largest difference allowed between a written value and its direct run."""
    return max(acceptance("arcs", "error_pct") / 100 * abs(direct_ps),
               acceptance("arcs", "error_ps"))


def at_point(tables: dict, name: str, slews: tuple) -> float:
    index_1, index_2, values = tables[name]
    constrained, related = slews
    if constrained not in index_1 or (index_2 is not None and related not in index_2):
        raise IrisError(f"{name}: {constrained:g} ps by {related:g} ps is not on the written "
                        f"grid")
    if index_2 is None:
        return values[0][index_1.index(constrained)]
    return values[index_1.index(constrained)][index_2.index(related)]


def direct_value(point: DirectPoint, constraint: constraints.Constraint, state,
                 written_ps: float, build: Path, workers: int = 1,
                 progress=None) -> tuple[float, float, int]:
    """The direct run's constraint at the point in ps, its reference delay and its run count:
    a bracket about the written value, grown until its ends hold, then halved to the
    resolution."""
    def runs(offsets: dict) -> dict:
        decks = [timed_deck(constraint, point.table, state, offset, what, build, point.corner,
                            point.slews, point.write, point.ready_ps)
                 for what, offset in offsets.items()]
        found = run_decks(decks, build, workers, progress)
        return {deck.meta["what"]: (deck.meta, result["points"][1])
                for deck, result in zip(decks, found)}

    name = lambda offset: f"direct at {offset:+.4f}"
    half = DIRECT_HALF_WIDTH_PS
    high, low = written_ps + half, written_ps - half
    first = runs({"reference": REFERENCE_PS, name(high): high, name(low): low})
    passed, reference = judge(*first["reference"], None)
    if not passed:
        raise IrisError(f"the reference run, the other edge {REFERENCE_PS:g} ps away, does not "
                        f"pass")
    count = 3
    high_passes = judge(*first[name(high)], reference)[0]
    low_passes = judge(*first[name(low)], reference)[0]
    for _ in range(DIRECT_GROWTHS):
        if high_passes and not low_passes:
            break
        half *= 2
        if not high_passes:
            low, high = high, written_ps + half
            high_passes = judge(*runs({name(high): high})[name(high)], reference)[0]
        else:
            high, low = low, written_ps - half
            low_passes = judge(*runs({name(low): low})[name(low)], reference)[0]
        count += 1
    if not high_passes or low_passes:
        raise IrisError(f"the bracket from {low:.2f} to {high:.2f} ps does not hold after "
                        f"{DIRECT_GROWTHS} growths")
    while high - low > constraints.RESOLUTION_PS * (1 + 1e-9):
        middle = (low + high) / 2
        if judge(*runs({name(middle): middle})[name(middle)], reference)[0]:
            high = middle
        else:
            low = middle
        count += 1
    return high, reference, count


def direct_problems(paths: list, build: Path, workers: int = 1,
                    progress=None) -> tuple[list, list]:
    """Each direct point against the written table of its corner's library."""
    lines, problems = [], []
    libraries = {}
    for path in paths:
        _, header = read_library(path, header=True)
        libraries[library_corner(path, header)] = Path(path)
    every = constraints.load_constraints()
    for point in DIRECT_POINTS:
        where = (f"direct run of {point.constraint} {point.table}, {point.state}, at "
                 f"{point.corner}, {point.slews[0]:g} ps by {point.slews[1]:g} ps")
        if point.corner not in libraries:
            problems.append(f"{where}: no library at {point.corner} was given")
            continue
        constraint = constraints.find_constraint(point.constraint, every)
        spec = pincap.cell_spec(constraint.cell)
        edge = constraints.TABLE_EDGES[point.table]
        states = {state.label: state for when in constraint.groups
                  if edge in constraint.edges_of(when)
                  for state in constraints.side_states(spec, constraint, edge, when)}
        if point.state not in states:
            problems.append(f"{where}: the constraint has no state {point.state}")
            continue
        written = written_tables(libraries[point.corner], constraint)
        tables = [group[point.table] for group in written.values() if point.table in group]
        if not tables:
            problems.append(f"{where}: the library leaves the table out")
            continue
        values = {at_point({point.table: table}, point.table, point.slews) for table in tables}
        if len(values) != 1:
            problems.append(f"{where}: the library's groups write {sorted(values)} ps")
            continue
        value = values.pop()
        try:
            direct, reference, count = direct_value(point, constraint, states[point.state],
                                                    value, build, workers, progress)
        except IrisError as error:
            problems.append(f"{where}: {error}")
            continue
        bound = direct_bound(direct)
        said = (f"{where}: written {value:.2f} ps, direct {direct:.2f} ps in {count} runs "
                f"(reference delay {reference:.2f} ps), {value - direct:+.2f} ps against "
                f"{bound:.2f} ps")
        if not math.isfinite(value) or abs(value - direct) > bound:
            problems.append(said)
        else:
            lines.append(said)
    return lines, problems


def run(paths: list, build: Path, lib: Path, pending_keys: set, workers: int = 1,
        progress=None) -> tuple[list, list]:
    lines, problems = [], []
    for path in paths:
        _, header = read_library(path, header=True)
        corner = library_corner(path, header)
        found, failed = compare_corner(Path(path), corner, lib, build, pending_keys)
        lines += found
        problems += failed
    found, failed = second_problems(lib, build, workers, progress)
    lines, problems = lines + found, problems + failed
    found, failed = direct_problems(paths, build, workers, progress)
    return lines + found, problems + failed

"""Constraint tables against their CI points and a second simulation"""

from pathlib import Path

from iris import IrisError, constraints, kit, pincap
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
SECOND_MEASURES = ("vfrom", "vfin", "vmax", "vmin", "vlate", "tout", "vback")
SECOND_START_PS = 10.0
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

def second_decks(constraint: constraints.Constraint, table: str, state, value_ps: float,
                 build: Path, corner_name: str = SECOND_CORNER) -> list:
    """The reference deck and the decks at the value plus 1 ps (above) and minus 1 ps (below),
    each one transient with the sources placed here."""
    spec = pincap.cell_spec(constraint.cell)
    netlist_path = kit.write_netlist(constraint.cell, Path(build) / "netlists")
    netlist = kit.read_cell(netlist_path, spec.name)
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(constraint.cell))
    thresholds = constraints.read_thresholds(kit.cell_header(constraint.cell, corner_name))
    vdd = corner.vdd
    edge = constraints.TABLE_EDGES[table]
    start, events = constraints._events(constraint, edge)
    slew = constraints.CI_SLEW_PS
    related_edge = "rise" if start[constraint.related] == 0 else "fall"
    back = "fall" if related_edge == "rise" else "rise"

    def ramp(first_level: int, edge_name: str, cross_ps: float) -> tuple:
        """Start and end of an ideal ramp whose threshold crossing is at cross_ps."""
        full = thresholds.full_rail(slew, edge_name)
        share = thresholds.input[edge_name]
        before = full * (share if edge_name == "rise" else 1 - share)
        return cross_ps - before, cross_ps - before + full

    decks = []
    # the run names stay clear of the words that the runner reads as an ngspice failure
    for what, offset in (("reference", REFERENCE_PS), ("above", value_ps + SECOND_OFFSET_PS),
                         ("below", value_ps - SECOND_OFFSET_PS)):
        levels = lambda pin: (start[pin] * vdd, (1 - start[pin]) * vdd)
        if constraint.kind == "mpw":
            first = SECOND_START_PS + 2 * slew + SECOND_MARGIN_PS
            a0, a1 = ramp(start[constraint.related], related_edge, first)
            b0, b1 = ramp(1 - start[constraint.related], back, first + offset)
            low, high = levels(constraint.related)
            if b0 < a1:
                # the ramps meet before either reaches its rail: the pulse is cut where they
                # cross, at the level they reach there
                middle = (a0 + b1) / 2
                if middle <= a0:
                    raise IrisError(f"{constraint.name}: a second simulation at {offset:g} ps "
                                    f"has no pulse")
                peak = low + (high - low) * (middle - a0) / (a1 - a0)
                rel = [(0, low), (a0, low), (middle, peak), (b1, low)]
            else:
                rel = [(0, low), (a0, low), (a1, high), (b0, high), (b1, low)]
            con = None
            times = {1: first, 2: first + offset}
            starts = {1: a0, 2: b0}
            last = b1
        else:
            if constraint.kind == "setup":
                con_cross = SECOND_START_PS + 2 * slew + SECOND_MARGIN_PS
                rel_cross = con_cross + offset
            else:
                rel_cross = SECOND_START_PS + 2 * slew + SECOND_MARGIN_PS
                con_cross = rel_cross + offset
            r0, r1 = ramp(start[constraint.related], related_edge, rel_cross)
            c0, c1 = ramp(start[constraint.pin], edge, con_cross)
            low, high = levels(constraint.related)
            rel = [(0, low), (r0, low), (r1, high)]
            low, high = levels(constraint.pin)
            con = [(0, low), (c0, low), (c1, high)]
            order = {"rel": (rel_cross, r0), "con": (con_cross, c0)}
            times = {number: order[source][0] for number, (source, _) in enumerate(events, 1)}
            starts = {number: order[source][1] for number, (source, _) in enumerate(events, 1)}
            last = max(r1, c1)
        if min(point for point, _ in (rel + (con or []))[1:]) < 0:
            raise IrisError(f"{constraint.name}: a second simulation at {offset:g} ps starts "
                            f"before 0")
        stop = last + SECOND_SETTLE_PS
        moves = state.moves
        rising = bool(moves) and moves[0][1] == 1
        target = moves[0][1] if moves else state.levels[0]
        ports = []
        sides = dict(state.sides)
        for port in netlist.ports:
            if port.upper() == "VSS":
                ports.append("0")
            elif port.upper() == "VDD":
                ports.append("vdd")
            elif port == constraint.related:
                ports.append("rel")
            elif port == constraint.pin:
                ports.append("con")
            elif port == constraint.output:
                ports.append("out")
            elif port in sides:
                ports.append("vdd" if sides[port] else "0")
            elif port in spec.outputs:
                ports.append(f"open_{port}")
            else:
                raise IrisError(f"{spec.name}: port {port} is neither an input nor an output")
        initial = []
        if state.stored is not None:
            first_levels = dict(sides, **start)
            for latch in spec.latches:
                if latch.free(first_levels):
                    for net, level in ((latch.high, state.stored), (latch.low, 1 - state.stored)):
                        initial.append((pincap._probe_node(netlist, net), f"{level * vdd:.6g}"))
        pwl = lambda points: " ".join(f"{time * 1e-12:.9g} {level:.6g}" for time, level in points)
        cause = moves[0][0] if moves else 1
        text = pincap.TEMPLATES.get_template("constraint_second.sp").render(
            name=constraint.name, table=table, label=state.label, corner=corner_name,
            what=f"{what} at {offset:g} ps", model_card=corner.model_card,
            netlist=Path(netlist_path).resolve(), options=pincap.solver_options(spec),
            temp=f"{corner.temp:.6g}", vdd=f"{vdd:.6g}", rel_pwl=pwl(rel),
            con_pwl=pwl(con) if con else None, ports=" ".join(ports), cell=spec.name,
            load=f"{constraint.load_ff:.6g}f", ic=initial,
            step=f"{SECOND_STEP_PS * 1e-12:.6g}", stop=f"{stop * 1e-12:.9g}",
            tfrom=f"{starts[cause] * 1e-12:.9g}", rising=rising, moves=bool(moves),
            half=f"{thresholds.output['rise' if rising else 'fall'] * vdd:.6g}",
            near=f"{(target - DISTURB if rising else target + DISTURB) * vdd:.6g}",
            measures=SECOND_MEASURES)
        inputs = [path for path in (corner.osdi, corner.model_card, netlist_path)
                  if path is not None]
        decks.append(Deck(
            name=f"constraint_second/{corner_name}/{constraint.name}/{table}/{what}", text=text,
            inputs=inputs, points=[Point(1, what, stop * 1e-12, list(SECOND_MEASURES))],
            osdi=corner.osdi,
            meta={"what": what, "offset_ps": offset, "cause_ps": times[cause], "vdd": vdd,
                  "levels": state.levels, "moves": moves}))
    return decks


def judge(meta: dict, values: dict, reference_delay: float | None) -> tuple[bool, float | None]:
    """Whether one second-simulation run passes, by the kind's criterion, and its delay in ps."""
    vdd, levels, moves = meta["vdd"], meta["levels"], meta["moves"]
    band = DISTURB * vdd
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
        passed, reference = judge(deck.meta, values, None)
        where = f"second simulation of the {kind} ({name} {table}, {label}, {value:.2f} ps)"
        if not passed:
            problems.append(f"{where}: the reference run, the other edge "
                            f"{REFERENCE_PS:g} ps away, does not pass")
            continue
        verdicts = {what: judge(runs[what][0].meta, runs[what][1], reference)
                    for what in ("above", "below")}
        said = ", ".join(f"{what} {'passes' if verdict[0] else 'fails'}"
                         + (f" (delay {verdict[1]:.2f} ps)" if verdict[1] is not None else "")
                         for what, verdict in verdicts.items())
        if not verdicts["above"][0] or verdicts["below"][0]:
            problems.append(f"{where}: at plus and minus {SECOND_OFFSET_PS:g} ps, {said}")
        else:
            lines.append(f"{where}: {said}, reference delay "
                         + (f"{reference:.2f} ps" if reference is not None else "none"))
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
    return lines + found, problems + failed

"""Setup, hold and pulse width tables"""

import hashlib
import itertools
import json
import math
import statistics
import tomllib
from dataclasses import dataclass
from pathlib import Path

from iris import IrisError, kit, pincap, write_text
from iris.arcs import (EDGES, Thresholds, following, output_level, read_thresholds,
                       state_names, steady)
from iris.run import Deck, Point, run_decks

PACKAGE = Path(__file__).parent
CONSTRAINT_TABLE = PACKAGE / "constraints.toml"
KINDS = {"setup_rising": ("setup", "rise"), "setup_falling": ("setup", "fall"),
         "hold_rising": ("hold", "rise"), "hold_falling": ("hold", "fall"),
         "min_pulse_width": ("mpw", None)}
TABLE_EDGES = {"rise_constraint": "rise", "fall_constraint": "fall"}

# every constraint timing type of Liberty, built here or not
CONSTRAINT_TYPES = {f"{kind}_{edge}" for kind in ("setup", "hold", "recovery", "removal",
                                                   "non_seq_setup", "non_seq_hold")
                    for edge in ("rising", "falling")} | {"min_pulse_width", "minimum_period"}
EDGE_TABLES = {edge: name for name, edge in TABLE_EDGES.items()}

PUSH_OUT = 0.10
DISTURB = 0.10
REFERENCE_PS = 1000.0
RESOLUTION_PS = 0.2
GROW_LIMIT = 6
HALF_WIDTH_PS = 5.0
CI_HALF_WIDTH_PS = 1.0
CI_SLEW_PS = 20.0
CI_TOLERANCE_PS = 0.5

# A deck starts from its operating point, and its inputs store the complement of the state's
# value and then the value, each held by the clock, before the measured edges. Nodes between
# series devices that float in the final state keep the charge that the write left on them,
# which moves a setup by up to 3 ps against a state set with .ic, so no deck uses .ic.
WRITE_START_PS = 20.0
WRITE_SPACING_PS = 150.0
WRITE_SLEW_PS = 20.0
WRITE_GAP_PS = 200.0
WRITE_LIMIT = 8

# room before the first edge for negative offsets
MARGIN_PS = 150.0

# window after the last edge within which the output settles, by load
SETTLE_PS = 300.0
SETTLE_PS_PER_FF = 15.0

# The step is a 25th of the faster ramp, from 1 to 2 ps. The setup of DFFHQNx2_ASAP7_75t_R at
# tt came out the same with steps of 0.43 and 1 ps at 20 ps by 20 ps, and of 0.25 and 1 ps at
# 5 ps by 5 ps, and a step of 2 ps moved each by 0.16 ps
STEPS_PER_RAMP = 25
LEAST_STEP_PS = 1.0
LARGEST_STEP_PS = 2.0

# most transients in one point: reference, both ends with every growth, and the halvings
RUN_LIMIT = 60

MEASURES = ("refpass", "dref", "value", "low", "good", "bound", "hifail", "lopass", "grows",
            "runs", "cut", "unwritten")
MEASURING_CODE = ("run.py", "constraints.py", "arcs.py", "kit.py", "templates/constraint.sp",
                  "constraints.toml", "cells.toml")


# Constraint table

@dataclass(frozen=True)
class Constraint:
    cell: str
    related: str
    pin: str
    timing_type: str
    output: str
    storage: tuple = ()
    when: tuple = ()
    edges: tuple = EDGES
    load_ff: float = 1.44
    settle_ps_per_ff: float = 0.0
    plain: bool = False
    group_edges: tuple = ()

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.related}/{self.pin}/{self.timing_type}"

    @property
    def kind(self) -> str:
        return KINDS[self.timing_type][0]

    @property
    def related_edge(self) -> str | None:
        return KINDS[self.timing_type][1]

    @property
    def table_names(self) -> tuple:
        return tuple(EDGE_TABLES[edge] for edge in self.edges)

    def edges_of(self, when: str | None) -> tuple:
        """The edges of one timing group: those of group_edges where it names the group."""
        return tuple(dict(self.group_edges).get(when, self.edges))

    def tables_of(self, when: str | None) -> tuple:
        return tuple(EDGE_TABLES[edge] for edge in self.edges_of(when))

    @property
    def groups(self) -> tuple:
        """The when condition of each timing group; None is the group without one, which
        plain adds beside the conditions."""
        return self.when + ((None,) if self.plain or not self.when else ())


KEYS = {"cell": str, "related": str, "pin": str, "timing_type": str, "output": str,
        "storage": dict, "when": list, "edges": list, "load_ff": (int, float),
        "settle_ps_per_ff": (int, float), "plain": bool, "group_edges": dict}
REQUIRED = ("cell", "related", "pin", "timing_type", "output")


def load_constraints(path: Path | None = None) -> list:
    """Every constraint of the table, each checked against the cell table."""
    path = Path(path or CONSTRAINT_TABLE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"constraint table {path} is unreadable: {error}") from error
    if sorted(data) != ["constraint"] or not isinstance(data["constraint"], list):
        raise IrisError(f"{path}: the constraint table holds [[constraint]] entries and nothing "
                        f"else")
    cells = pincap.load_cells()
    found = []
    for number, entry in enumerate(data["constraint"], 1):
        where = f"{path}: constraint {number}"
        if not isinstance(entry, dict):
            raise IrisError(f"{where} is not a table")
        for key, value in entry.items():
            if key not in KEYS:
                raise IrisError(f"{where} has unknown key '{key}'")
            if isinstance(value, bool) != (KEYS[key] is bool) \
                    or not isinstance(value, KEYS[key]):
                raise IrisError(f"{where}: key '{key}' is {value!r}, of the wrong kind")
        for key in REQUIRED:
            if key not in entry:
                raise IrisError(f"{where} lacks key '{key}'")
        for key in ("load_ff", "settle_ps_per_ff"):
            if key in entry and not entry[key] > 0:
                raise IrisError(f"{where}: {key} is {entry[key]!r}, not above 0")
        for when, edges in entry.get("group_edges", {}).items():
            if when not in entry.get("when", []) or not isinstance(edges, list):
                raise IrisError(f"{where}: group_edges names '{when}', which is no when "
                                f"condition of the constraint, or gives no list of edges")
        constraint = Constraint(**{key: tuple(value) if isinstance(value, list)
                                   else tuple(sorted((name, tuple(edges) if key == "group_edges"
                                                      else edges)
                                                     for name, edges in value.items()))
                                   if isinstance(value, dict)
                                   else value for key, value in entry.items()})
        check_constraint(constraint, cells, where)
        if constraint.name in [other.name for other in found]:
            raise IrisError(f"{where}: constraint {constraint.name} stands twice")
        found.append(constraint)
    return found


def check_constraint(constraint: Constraint, cells: dict, where: str) -> None:
    if constraint.cell not in cells:
        raise IrisError(f"{where}: cell {constraint.cell} is not in the cell table")
    spec = cells[constraint.cell]
    if constraint.timing_type not in KINDS:
        raise IrisError(f"{where}: timing_type '{constraint.timing_type}' is not one of "
                        f"{', '.join(KINDS)}")
    for pin in (constraint.related, constraint.pin):
        if pin not in spec.inputs:
            raise IrisError(f"{where}: {pin} is no input of {constraint.cell}")
    if (constraint.kind == "mpw") != (constraint.pin == constraint.related):
        raise IrisError(f"{where}: a min_pulse_width constrains its related pin, and only it "
                        f"does")
    if constraint.output not in spec.outputs:
        raise IrisError(f"{where}: {constraint.output} is no output of {constraint.cell}")
    for when in constraint.groups:
        edges = constraint.edges_of(when)
        if not edges or any(edge not in EDGES for edge in edges) or len(set(edges)) != len(edges):
            raise IrisError(f"{where}: edges {list(edges)} are not rise and fall")
    storage = dict(constraint.storage)
    names = state_names(spec)
    if names and (sorted(storage) != ["carries"] or storage["carries"] not in names):
        raise IrisError(f"{where}: storage takes carries, one of the state variables "
                        f"({', '.join(names)})")
    for condition in constraint.when:
        if not isinstance(condition, str) or not condition.strip():
            raise IrisError(f"{where}: when holds {condition!r}, not a condition")
        try:
            pincap.evaluate(condition, {pin: 0 for pin in spec.inputs})
        except IrisError as error:
            raise IrisError(f"{where}: when '{condition}' is not a condition on the inputs of "
                            f"{constraint.cell}") from error


def find_constraint(name: str, constraints: list | None = None) -> Constraint:
    constraints = load_constraints() if constraints is None else constraints
    found = [constraint for constraint in constraints if constraint.name == name]
    if len(found) != 1:
        raise IrisError(f"constraint {name} is not in the constraint table (known: "
                        f"{', '.join(constraint.name for constraint in constraints)})")
    return found[0]


# Kit tables and grids

def kit_group(constraint: Constraint, corner: str, when: str | None = None,
              cell_group=None, where: str | None = None) -> dict:
    """The constraint tables of one timing group of a Liberty cell group:
    {table: (index_1, index_2 or None, values as rows)}."""
    if cell_group is None:
        the_kit = kit.get_kit()
        cell_group = kit._kit_cell_group(constraint.cell, corner, the_kit)
        where = f"{the_kit.cell_liberty(constraint.cell, corner).name}: {constraint.name}"
    pins = [group for group in cell_group.get_groups("pin")
            if str(group.args[0]) == constraint.pin]
    if not pins:
        raise IrisError(f"{where}: the cell has no pin {constraint.pin}")
    found = [timing for timing in pins[0].get_groups("timing")
             if str(timing["related_pin"]).strip('"') == constraint.related
             and str(timing["timing_type"]) == constraint.timing_type
             and kit.condition(timing["when"]) == kit.condition(when)]
    label = constraint.timing_type + (f" when {when}" if when else " without a when condition")
    if len(found) != 1:
        raise IrisError(f"{where}: {len(found)} {label} groups, not one")
    tables = {}
    for name in TABLE_EDGES:
        groups = found[0].get_groups(name)
        if not groups:
            continue
        try:
            index_1 = [float(value) for value in groups[0].get_array("index_1")[0]]
            index_2 = None
            if groups[0]["index_2"] is not None:
                index_2 = [float(value) for value in groups[0].get_array("index_2")[0]]
            values = [[float(value) for value in row] for row in groups[0].get_array("values")]
        except (TypeError, ValueError, IndexError, AttributeError) as error:
            raise IrisError(f"{where}: the {name} table is garbled: {error}") from error
        if index_2 is None:
            if len(values) != 1 or len(values[0]) != len(index_1):
                raise IrisError(f"{where}: the {name} table does not fit its index")
        elif len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise IrisError(f"{where}: the {name} table does not fit its indexes")
        tables[name] = (index_1, index_2, values)
    return tables


def grid(constraint: Constraint, corner: str) -> tuple[list, list | None]:
    """Constrained slews and related slews of the kit's tables (related None for a pulse
    width), the same for every when group and table."""
    grids = set()
    for when in constraint.groups:
        tables = kit_group(constraint, corner, when)
        if sorted(tables) != sorted(constraint.tables_of(when)):
            raise IrisError(f"{constraint.name} at {corner}: the kit has "
                            f"{', '.join(sorted(tables)) or 'no table'}"
                            + (f" when {when}" if when else "")
                            + f", the constraint table {', '.join(constraint.tables_of(when))}")
        grids |= {(tuple(index_1), tuple(index_2) if index_2 else None)
                  for index_1, index_2, _ in tables.values()}
    if len(grids) != 1:
        raise IrisError(f"{constraint.name} at {corner}: the kit's tables have {len(grids)} grids")
    constrained, related = next(iter(grids))
    return list(constrained), list(related) if related else None


def points_of(constraint: Constraint, corner: str, arc_grid: str = "full") -> list:
    """(constrained slew, related slew) of every point measured; CI measures 20 ps on both."""
    constrained, related = grid(constraint, corner)
    if arc_grid == "ci":
        if CI_SLEW_PS not in constrained or (related and CI_SLEW_PS not in related):
            raise IrisError(f"{constraint.name} at {corner}: {CI_SLEW_PS:g} ps is not on the "
                            f"kit's grid")
        return [(CI_SLEW_PS, CI_SLEW_PS if related else None)]
    if related is None:
        return [(slew, None) for slew in constrained]
    return list(itertools.product(constrained, related))


# Side states

@dataclass(frozen=True)
class ConstraintState:
    sides: tuple
    stored: int | None
    levels: tuple           # output level at the start and after each of the two events
    events: tuple           # (source, level) of each event in order: "rel" or "con"

    @property
    def label(self) -> str:
        words = [f"{pin}={level}" for pin, level in self.sides]
        if self.stored is not None:
            words.append(f"stored={self.stored}")
        return " ".join(words) or "only"

    @property
    def moves(self) -> list:
        """(event number, level) of each change of the output."""
        return [(number, level) for number, (before, level)
                in enumerate(zip(self.levels, self.levels[1:]), 1) if level != before]


def _events(constraint: Constraint, edge: str, swapped: bool = False) -> tuple:
    """The sources' levels at the start and the two events that move them, in the passing
    order; swapped gives the order in which the constraint fails."""
    if constraint.kind == "mpw":
        first = 0 if edge == "rise" else 1
        return {constraint.related: first}, (("rel", 1 - first), ("rel", first))
    related_start = 0 if constraint.related_edge == "rise" else 1
    old = 0 if edge == "rise" else 1
    start = {constraint.related: related_start, constraint.pin: old}
    con, rel = ("con", 1 - old), ("rel", 1 - related_start)
    order = (con, rel) if constraint.kind == "setup" else (rel, con)
    return start, order[::-1] if swapped else order


def _trajectory(spec, constraint: Constraint, sides: dict, start: dict, events: tuple,
                value: int) -> tuple:
    levels = dict(sides, **start)
    stored = steady(spec, levels, value)
    outputs = [output_level(spec, constraint.output, levels, stored)]
    for source, level in events:
        pin = constraint.related if source == "rel" else constraint.pin
        after = dict(levels, **{pin: level})
        stored = following(spec, levels, after, stored)
        levels = after
        outputs.append(output_level(spec, constraint.output, levels, stored))
    return tuple(outputs)


def side_states(spec: pincap.CellSpec, constraint: Constraint, edge: str,
                when: str | None = None) -> list:
    """Every state of the other inputs and the stored value that the constrained edge decides:
    the output differs between the passing and the failing order of the two events (a pulse
    width takes every state, since a state that survives every width gives no bound)."""
    if edge not in constraint.edges_of(when):
        raise IrisError(f"{constraint.name}: no {edge} table"
                        + (f" when {when}" if when else ""))
    others = [pin for pin in spec.inputs if pin not in (constraint.related, constraint.pin)]
    start, events = _events(constraint, edge)
    storage = dict(constraint.storage)
    names = state_names(spec)
    found = []
    for combination in itertools.product((0, 1), repeat=len(others)):
        sides = dict(zip(others, combination))
        if when is not None and not pincap.evaluate(when, dict(sides, **start)):
            continue
        levels = dict(sides, **start)
        holds = bool(names) and steady(spec, levels, 0) != steady(spec, levels, 1)
        for value in ((0, 1) if holds else (None,)):
            passing = _trajectory(spec, constraint, sides, start, events, value or 0)
            if constraint.kind != "mpw":
                _, swapped = _events(constraint, edge, swapped=True)
                if _trajectory(spec, constraint, sides, start, swapped, value or 0)[-1] \
                        == passing[-1]:
                    continue
            stored = None
            if value is not None:
                stored = value if storage["carries"] == names[0] else 1 - value
            found.append(ConstraintState(tuple(sides.items()), stored, passing, events))
    if not found:
        raise IrisError(f"{constraint.name}: no state of the other inputs lets the {edge} edge "
                        f"of {constraint.pin} decide {constraint.output}"
                        + (f" when {when}" if when else ""))
    return found


def state_levels(label: str) -> dict:
    levels = {}
    for word in label.split():
        pin, _, level = word.partition("=")
        if pin != "stored" and level in ("0", "1"):
            levels[pin] = int(level)
    return levels


def start_levels(constraint: Constraint, edge: str, state: ConstraintState) -> dict:
    """Every input's level when the measured edges begin."""
    start, _ = _events(constraint, edge)
    return dict(state.sides, **start)


def write_sequence(spec: pincap.CellSpec, constraint: Constraint, edge: str,
                   state: ConstraintState) -> list:
    """The shortest list of (input, level) steps from the start levels that holds the
    complement of the state's value, then holds the value, and ends at the start levels with
    the value stored, whatever the operating point stored."""
    names = state_names(spec)
    if not names:
        raise IrisError(f"{constraint.name}: {spec.name} stores nothing to write")
    levels = start_levels(constraint, edge, state)

    # the clock and the constrained pin move first where a side input could do the same
    order = list(dict.fromkeys([constraint.related, constraint.pin]
                               + [pin for pin in spec.inputs if pin in levels]))
    if sorted(order) != sorted(levels):
        raise IrisError(f"{constraint.name} {state.label}: the state does not set every input")
    holds = lambda each: steady(spec, each, 0) != steady(spec, each, 1)
    if state.stored is None:
        if holds(levels):
            raise IrisError(f"{constraint.name} {state.label}: the cell holds a value here, and "
                            f"the state names none")
        value = steady(spec, levels, 0)
    else:
        value = state.stored if dict(constraint.storage)["carries"] == names[0] \
            else 1 - state.stored
    first = tuple(levels[pin] for pin in order)

    # breadth first over the inputs, each step moving one of them
    start = (first, frozenset({steady(spec, levels, 0), steady(spec, levels, 1)}), 0)
    paths = {start: []}
    frontier = [start]
    for _ in range(WRITE_LIMIT):
        following_frontier = []
        for vector, stored, phase in frontier:
            before = dict(zip(order, vector))
            for position, pin in enumerate(order):
                after = dict(before, **{pin: 1 - before[pin]})
                now = frozenset(following(spec, before, after, each) for each in stored)
                reached = phase
                if phase == 0 and now == {1 - value} and holds(after):
                    reached = 1
                elif phase == 1 and now == {value} and holds(after):
                    reached = 2
                moved = vector[:position] + (after[pin],) + vector[position + 1:]
                node = (moved, now, reached)
                if node in paths:
                    continue
                paths[node] = paths[(vector, stored, phase)] + [(pin, after[pin])]
                if reached == 2 and moved == first and now == {value}:
                    return paths[node]
                following_frontier.append(node)
        frontier = following_frontier
    raise IrisError(f"{constraint.name} {state.label}: no {WRITE_LIMIT} input steps store the "
                    f"complement and then the value of the state")


def write_waves(spec: pincap.CellSpec, constraint: Constraint, edge: str,
                state: ConstraintState, thresholds: Thresholds) -> tuple[dict, float]:
    """{input: [(time in ps, level), ...]} of the write, from the start levels through each
    step's ramp, and the time in ps at which the measured part begins."""
    levels = start_levels(constraint, edge, state)
    waves = {pin: [(0.0, level)] for pin, level in levels.items()}
    steps = write_sequence(spec, constraint, edge, state)
    for number, (pin, level) in enumerate(steps):
        begin = WRITE_START_PS + number * WRITE_SPACING_PS
        full = thresholds.full_rail(WRITE_SLEW_PS, "rise" if level else "fall")
        waves[pin] += [(begin, 1 - level), (begin + full, level)]
    ready = WRITE_START_PS + (len(steps) - 1) * WRITE_SPACING_PS + WRITE_GAP_PS
    return waves, ready


def written_nets(spec: pincap.CellSpec, netlist, constraint: Constraint, edge: str,
                 state: ConstraintState) -> list:
    """(node, level 0 or 1) of both storage nets of every latch that holds the stored value
    when the measured edges begin."""
    if state.stored is None:
        return []
    holding = [each for each in spec.latches
               if each.free(start_levels(constraint, edge, state))]
    if not holding:
        raise IrisError(f"{constraint.name} {state.label}: no latch holds the stored value")
    return [(pincap._probe_node(netlist, net), level) for each in holding
            for net, level in ((each.high, state.stored), (each.low, 1 - state.stored))]


def largest(values: dict) -> str | None:
    """The state of the largest bounded constraint at one point; equal values go to the first
    label, and None when no state is bounded."""
    bounded = {label: value for label, value in values.items() if value is not None}
    if not bounded:
        return None
    return max(sorted(bounded), key=lambda label: bounded[label])


# Decks

def _number(value: float) -> str:
    return f"{value:.6g}"


def _is_latch(spec: pincap.CellSpec) -> bool:
    return spec.group == "latch"


def deck_name(corner: str, constraint: Constraint, edge: str, state: ConstraintState,
              constrained: float, related: float | None, arc_grid: str) -> str:
    slews = f"{constrained:g}" + ("" if related is None else f"x{related:g}")
    return (f"constraint/{arc_grid}/{corner}/{constraint.name}/{edge}/"
            f"{state.label.replace(' ', ',')}/{slews}")


def pwl_text(points: list, vdd: float) -> str:
    return " ".join(f"{_number(time * 1e-12)} {_number(value * vdd)}" for time, value in points)


def deck_ports(spec: pincap.CellSpec, netlist, constraint: Constraint, state: ConstraintState,
               waves: dict, vdd: float) -> tuple[list, list]:
    """The cell's ports in netlist order, and (source, node, pwl) of each side input that the
    write moves; a side that stays put is tied to its rail."""
    sides = dict(state.sides)
    ports, sources = [], []
    for port in netlist.ports:
        upper = port.upper()
        if upper == "VSS":
            ports.append("0")
        elif upper == "VDD":
            ports.append("vdd")
        elif port == constraint.related:
            ports.append("rel")
        elif port == constraint.pin:
            ports.append("con")
        elif port == constraint.output:
            ports.append("out")
        elif port in sides and len(waves.get(port, ())) > 1:
            ports.append(f"side_{port}")
            sources.append((f"vside_{port}", f"side_{port}", pwl_text(waves[port], vdd)))
        elif port in sides:
            ports.append("vdd" if sides[port] else "0")
        elif port in spec.outputs:
            ports.append(f"open_{port}")
        else:
            raise IrisError(f"{spec.name}: port {port} is neither an input nor an output")
    return ports, sources


def build_deck(spec: pincap.CellSpec, netlist_path: Path, constraint: Constraint,
               corner: pincap.Corner, thresholds: Thresholds, edge: str,
               state: ConstraintState, constrained: float, related: float | None,
               centre_ps: float, half_width_ps: float = HALF_WIDTH_PS,
               grow_limit: int = GROW_LIMIT, arc_grid: str = "full",
               require_devices: bool = True, step_ps: float | None = None) -> Deck:
    """One table point of one side state: the reference run and the bisection; step_ps
    replaces the step that the ramps set."""
    netlist = kit.read_cell(netlist_path, spec.name, require_devices=require_devices)
    if not constrained > 0 or (related is not None and not related > 0):
        raise IrisError(f"{constraint.name}: a point needs positive slews")
    if not half_width_ps > 0 or not 0 <= grow_limit <= GROW_LIMIT:
        raise IrisError(f"{constraint.name}: a bracket needs a positive width and at most "
                        f"{GROW_LIMIT} growths")
    vdd = corner.vdd
    kind = constraint.kind
    start, events = _events(constraint, edge)
    related_slew = constrained if kind == "mpw" else related
    related_edge = "rise" if start[constraint.related] == 0 else "fall"
    full_related = thresholds.full_rail(related_slew, related_edge)
    frac = lambda share, rising: share if rising else 1 - share
    frac_related = frac(thresholds.input[related_edge], related_edge == "rise")
    back = "fall" if related_edge == "rise" else "rise"
    frac_second = frac(thresholds.input[back], back == "rise")
    full_constrained = frac_constrained = 0.0
    if kind != "mpw":
        full_constrained = thresholds.full_rail(constrained, edge)
        frac_constrained = frac(thresholds.input[edge], edge == "rise")

    # which event moves the output first, and where its edge starts
    moves = state.moves
    latch = _is_latch(spec)
    if latch and kind == "setup" and not moves:
        raise IrisError(f"{constraint.name} {state.label}: a latch's setup is judged from D's "
                        f"edge, and Q does not follow D here")
    cause = moves[0][0] if moves else 0
    if moves:
        source = events[cause - 1][0]
        if kind == "mpw":
            cause_frac, cause_full = (frac_related if cause == 1 else frac_second), full_related
        elif source == "rel":
            cause_frac, cause_full = frac_related, full_related
        else:
            cause_frac, cause_full = frac_constrained, full_constrained
    rising = bool(moves) and moves[0][1] == 1
    returns = len(moves) > 1

    # ports, with a source on each side input that the write moves
    waves, ready = write_waves(spec, constraint, edge, state, thresholds)
    ports, side_sources = deck_ports(spec, netlist, constraint, state, waves, vdd)
    written = [(node, _number(value * vdd))
               for node, value in written_nets(spec, netlist, constraint, edge, state)]
    prefix = lambda pin: pwl_text(waves[pin], vdd)

    level = lambda value: _number(value * vdd)
    ramps = [full_related] + ([full_constrained] if kind != "mpw" else [])
    step = min(max(min(ramps) / STEPS_PER_RAMP, LEAST_STEP_PS), LARGEST_STEP_PS)
    if step_ps is not None:
        if not step_ps > 0:
            raise IrisError(f"{constraint.name}: a step of {step_ps} ps is not above 0")
        step = step_ps
    settle = SETTLE_PS + (constraint.settle_ps_per_ff or SETTLE_PS_PER_FF) * constraint.load_ff
    ps = lambda value: _number(value * 1e-12)
    first_rail = moves[0][1] if moves else state.levels[0]
    text = pincap.TEMPLATES.get_template("constraint.sp").render(
        name=constraint.name, table=EDGE_TABLES[edge], label=state.label, corner=corner.name,
        constrained_slew=f"{constrained:g}",
        related_slew=f"{related_slew:g}", model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=pincap.solver_options(spec),
        temp=_number(corner.temp), vdd=_number(vdd),
        rel_levels=[level(start[constraint.related]), level(1 - start[constraint.related])],
        con_levels=([level(start[constraint.pin]), level(1 - start[constraint.pin])]
                    if kind != "mpw" else []),
        constrained_source=kind != "mpw", ports=" ".join(ports), cell=spec.name,
        load=f"{constraint.load_ff:.6g}f", sides=side_sources, written=written,
        rel_write=prefix(constraint.related),
        con_write=prefix(constraint.pin) if kind != "mpw" else "", kind=kind,
        offset_meaning={"setup": "the related edge's threshold time less the constrained "
                                 "edge's",
                        "hold": "the constrained edge's threshold time less the related edge's",
                        "mpw": "the pulse width between its threshold crossings"}[kind],
        full_related=ps(full_related), full_constrained=ps(full_constrained),
        frac_related=_number(frac_related), frac_constrained=_number(frac_constrained),
        frac_second=_number(frac_second), dev=_number(DISTURB * vdd), start=ps(ready),
        margin=ps(MARGIN_PS), settle=ps(settle), step=ps(step),
        final=level(state.levels[-1]), start_level=level(state.levels[0]), moves=bool(moves),
        cause=cause, cause_frac=_number(cause_frac) if moves else "0",
        cause_full=ps(cause_full) if moves else "0", rising=rising,
        half=level(thresholds.output["rise" if rising else "fall"]),
        first_rail=level(first_rail),
        near=level(first_rail - DISTURB if rising else first_rail + DISTURB),
        push_out=_number(1 + PUSH_OUT), returns=returns, reference=ps(REFERENCE_PS),
        reference_ps=f"{REFERENCE_PS:g}", centre=ps(centre_ps), half_width=ps(half_width_ps),
        floor=ps(0.0) if kind == "mpw" else None, grow_limit=grow_limit,
        resolution=ps(RESOLUTION_PS * (1 + 1e-9)), run_limit=RUN_LIMIT)
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path) if path is not None]
    point = Point(1, f"{EDGE_TABLES[edge]} {state.label}", 0.0, list(MEASURES),
                  bounds={"cut": (0, 0, "a transient stopped short of its end"),
                          "unwritten": (0, 0, "a transient began its measured edges with a "
                                              "storage net or the output off the level that "
                                              "the write should have left"),
                          "refpass": (1, 1, f"the reference run, with the other edge "
                                            f"{REFERENCE_PS:g} ps away, did not pass")})
    return Deck(name=deck_name(corner.name, constraint, edge, state, constrained, related,
                               arc_grid),
                text=text, inputs=inputs, points=[point], osdi=corner.osdi,
                meta={"constraint": constraint.name, "cell": spec.name, "corner": corner.name,
                      "edge": edge, "state": state.label, "constrained_ps": constrained,
                      "related_ps": related, "centre_ps": centre_ps,
                      "half_width_ps": half_width_ps, "grow_limit": grow_limit})


def value_of(deck: Deck, result: dict) -> float | None:
    """The point's constraint in ps, or None for a pulse-width state that survives every
    width; a bracket that does not hold fails by name."""
    values = result["points"][1]
    meta = deck.meta
    where = (f"{meta['constraint']} {EDGE_TABLES[meta['edge']]} at {meta['corner']}, "
             f"{meta['state']}, {meta['constrained_ps']:g} ps"
             + ("" if meta["related_ps"] is None else f" by {meta['related_ps']:g} ps"))
    if values["hifail"] == 1:
        raise IrisError(f"{where}: the bracket does not hold: its passing end fails at "
                        f"{values['value'] * 1e12:.4g} ps after {values['grows']:g} growths")
    if values["lopass"] == 1:
        raise IrisError(f"{where}: the bracket does not hold: its failing end passes at "
                        f"{values['low'] * 1e12:.4g} ps after {values['grows']:g} growths")
    if values["good"] != 1:
        raise IrisError(f"{where}: the search ended after {values['runs']:g} runs without a "
                        f"value")
    if values["bound"] == 0:
        if not deck.meta["constraint"].endswith("min_pulse_width"):
            raise IrisError(f"{where}: unbounded, which only a pulse width may be")
        return None
    high, low = values["value"] * 1e12, values["low"] * 1e12

    # halving until the bracket is no wider than the resolution is ceil(log2(width / 0.2 ps))
    # halvings, which leave it above half the resolution
    if not RESOLUTION_PS / 2 * (1 - 1e-6) < high - low <= RESOLUTION_PS * (1 + 1e-6):
        raise IrisError(f"{where}: the bisection ended {high - low:.4g} ps wide, not between "
                        f"{RESOLUTION_PS / 2:g} and {RESOLUTION_PS:g} ps")
    return high


def halvings(width_ps: float) -> int:
    """The halvings that take a bracket of this width to the resolution (finding R27)."""
    if not width_ps > 0:
        raise IrisError(f"a bracket of {width_ps} ps has no width")
    return max(0, math.ceil(math.log2(width_ps / RESOLUTION_PS)))


# Characterisation

def _snake(constrained: list, related: list | None) -> list:
    """The points of a table in an order where each follows a neighbour."""
    if related is None:
        return [(slew, None) for slew in constrained]
    order = []
    for row, slew in enumerate(constrained):
        columns = related if row % 2 == 0 else related[::-1]
        order += [(slew, other) for other in columns]
    return order


@dataclass(eq=False)
class Chain:
    """The points of one table, when group and side state, each bracketed about the value of
    the point before it."""
    constraint: Constraint
    corner: str
    when: str | None
    edge: str
    state: ConstraintState
    points: list
    values: dict


def _context(constraint: Constraint, corner_name: str, build: Path, netlists: dict):
    spec = pincap.cell_spec(constraint.cell)
    if constraint.cell not in netlists:
        netlists[constraint.cell] = kit.write_netlist(constraint.cell, Path(build) / "netlists")
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(constraint.cell))
    thresholds = read_thresholds(kit.cell_header(constraint.cell, corner_name))
    return spec, netlists[constraint.cell], corner, thresholds


def characterise(constraints: list, corners: list, build: Path, workers: int = 2,
                 progress=None) -> dict:
    """Every point of every table, side state and corner on the kit's grid, in waves: a
    point's bracket starts from the value of the point before it in its table."""
    build = Path(build)
    netlists, chains, contexts = {}, [], {}
    for corner in corners:
        for constraint in constraints:
            contexts[constraint.name, corner] = _context(constraint, corner, build, netlists)
            spec = contexts[constraint.name, corner][0]
            points = _snake(*grid(constraint, corner))
            seen = {}
            for when in constraint.groups:
                for edge in constraint.edges_of(when):
                    for state in side_states(spec, constraint, edge, when):
                        # a state that two when groups share is measured once
                        key = (edge, state.label)
                        if key not in seen:
                            seen[key] = Chain(constraint, corner, when, edge, state, points, {})
                            chains.append(seen[key])
    total = sum(len(chain.points) for chain in chains)
    if progress:
        progress(f"{len(chains)} tables and states, {total} points, {workers} workers")
    done, failed = 0, {}
    for wave in range(max(len(chain.points) for chain in chains)):
        decks, owners = [], []
        for chain in chains:
            if wave >= len(chain.points) or chain in failed:
                continue
            constrained, related = chain.points[wave]
            previous = chain.values.get(chain.points[wave - 1]) if wave else None
            centre = previous if previous is not None else 0.0
            spec, netlist, corner, thresholds = contexts[chain.constraint.name, chain.corner]
            decks.append(build_deck(spec, netlist, chain.constraint, corner, thresholds,
                                    chain.edge, chain.state, constrained, related, centre))
            owners.append(chain)
        # a deck that ngspice fails ends its table and state, and the others go on
        results = run_decks(decks, build, workers, None, keep_going=True)
        for deck, chain, result in zip(decks, owners, results):
            point = (deck.meta["constrained_ps"], deck.meta["related_ps"])
            try:
                if "failed" in result:
                    raise IrisError(result["failed"])
                chain.values[point] = value_of(deck, result)
            except IrisError as error:
                failed[chain] = str(error)
        done += len(decks)
        if progress:
            progress(f"wave {wave + 1}: {done} of {total} points, {len(failed)} tables failed")
    written = {}
    by_cell = {}
    for chain in chains:
        by_cell.setdefault((chain.corner, chain.constraint.cell), []).append(chain)
    for (corner, cell), owned in by_cell.items():
        entries = {}
        for constraint in constraints:
            if constraint.cell != cell:
                continue
            mine = [chain for chain in owned if chain.constraint is constraint]
            entries[constraint.name] = entry_of(constraint, corner, mine, failed)
        written[corner, cell] = write_records(build, corner, cell, entries, "full")
    return {"points": total, "failed": {chain_label(chain): reason
                                        for chain, reason in failed.items()},
            "written": written}


def chain_label(chain: Chain) -> str:
    return (f"{chain.constraint.name} {EDGE_TABLES[chain.edge]} at {chain.corner}, "
            f"{chain.state.label}")


def entry_of(constraint: Constraint, corner: str, chains: list, failed: dict) -> dict:
    """Records of a constraint: every state's values, and for each when group and table the
    largest over its states, or the reason that the table has none."""
    constrained, related = grid(constraint, corner)
    spec = pincap.cell_spec(constraint.cell)
    every = {}
    for chain in chains:
        table = every.setdefault(EDGE_TABLES[chain.edge], {})
        if chain in failed:
            table[chain.state.label] = {"failed": failed[chain]}
        else:
            table[chain.state.label] = {"values": _shape(chain.values, constrained, related)}
    groups = []
    for when in constraint.groups:
        group = {"when": when, "tables": {}, "states": {}, "missing": {}}
        for edge in constraint.edges_of(when):
            name = EDGE_TABLES[edge]
            labels = [state.label for state in side_states(spec, constraint, edge, when)]
            broken = [label for label in labels if "failed" in every[name][label]]
            if broken:
                group["missing"][name] = every[name][broken[0]]["failed"]
                continue
            values, chosen = [], []
            for row in range(len(constrained)):
                values.append([]), chosen.append([])
                for column in range(len(related) if related else len(constrained)):
                    at = (lambda label: every[name][label]["values"][row][column]) \
                        if related else (lambda label: every[name][label]["values"][0][column])
                    pick = largest({label: at(label) for label in labels})
                    if pick is None:
                        raise IrisError(f"{constraint.name} {name} at {corner}: no state bounds "
                                        f"the point {row + 1}, {column + 1}")
                    values[-1].append(at(pick)), chosen[-1].append(pick)
                if not related:
                    break
            group["tables"][name], group["states"][name] = values, chosen
        groups.append(group)
    return {"timing_type": constraint.timing_type, "index_1": constrained,
            "index_2": related, "groups": groups, "every": every}


def _shape(values: dict, constrained: list, related: list | None) -> list:
    if related is None:
        return [[values[(slew, None)] for slew in constrained]]
    return [[values[(slew, other)] for other in related] for slew in constrained]


def code_digest() -> str:
    digest = hashlib.sha256()
    for name in MEASURING_CODE:
        digest.update(name.encode() + b"\0" + (PACKAGE / name).read_bytes() + b"\0")
    return digest.hexdigest()


def record_path(build: Path, corner: str, cell: str, arc_grid: str = "full") -> Path:
    return Path(build) / "constraints" / arc_grid / corner / f"{cell}.json"


def _records_digest(data: dict) -> str:
    body = json.dumps({key: data[key] for key in ("cell", "corner", "code", "grid",
                                                  "constraints")},
                      sort_keys=True, allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_records(build: Path, corner: str, cell: str, entries: dict, arc_grid: str) -> Path:
    data = {"cell": cell, "corner": corner, "code": code_digest(), "grid": arc_grid,
            "constraints": entries}
    data["digest"] = _records_digest(data)
    data["kit"] = {name: pincap.file_digest(path)
                   for name, path in pincap.kit_files(build, corner, cell).items()}
    path = record_path(build, corner, cell, arc_grid)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(data, indent=1, allow_nan=False))


def read_entry(build: Path, corner: str, constraint: Constraint, arc_grid: str = "full") -> dict:
    """A constraint's records, checked against the code, the seal, the kit and its grid on
    every read."""
    path = record_path(build, corner, constraint.cell, arc_grid)
    again = "; run iris constraints again" + ("" if arc_grid == "full" else " with --grid ci")
    if not path.is_file():
        raise IrisError(f"no constraint records for {constraint.cell} at {corner}: {path} is "
                        f"missing{again}")
    try:
        data = json.loads(path.read_text())
        owner, code = (data["cell"], data["corner"]), data["code"]
        entry = data["constraints"].get(constraint.name)
        sealed = data["digest"] == _records_digest(data)
        kit_seal, measured_grid = data["kit"], data["grid"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError,
            AttributeError) as error:
        raise IrisError(f"constraint records {path} are garbled: {error!r}") from error
    if owner != (constraint.cell, corner):
        raise IrisError(f"constraint records {path} are of {owner[0]} at {owner[1]}")
    if code != code_digest():
        raise IrisError(f"constraint records {path} were measured by other code{again}")
    if not sealed:
        raise IrisError(f"constraint records {path} do not match their digest, so they were "
                        f"changed after iris constraints wrote them{again}")
    if measured_grid != arc_grid:
        raise IrisError(f"constraint records {path} hold the {measured_grid} grid, not the "
                        f"{arc_grid} grid{again}")
    for name, source in pincap.kit_files(build, corner, constraint.cell).items():
        if not source.is_file() or kit_seal.get(name) != pincap.file_digest(source):
            raise IrisError(f"constraint records {path} were measured with another "
                            f"{source}{again}")
    if entry is None:
        raise IrisError(f"constraint records {path} hold no constraint {constraint.name}{again}")
    constrained, related = grid(constraint, corner)
    if arc_grid == "full" and (entry.get("index_1") != constrained
                               or entry.get("index_2") != related):
        raise IrisError(f"constraint records {path}: {constraint.name} was measured on another "
                        f"grid{again}")
    groups = entry.get("groups")
    if not isinstance(groups, list) or [group.get("when") for group in groups] \
            != list(constraint.groups):
        raise IrisError(f"constraint records {path}: {constraint.name} does not hold one group "
                        f"for each when condition of the constraint table{again}")
    rows = len(constrained) if related else 1
    columns = len(related) if related else len(constrained)
    for group in groups:
        for name, values in group.get("tables", {}).items():
            if name not in constraint.table_names or not isinstance(values, list) \
                    or len(values) != rows \
                    or any(not isinstance(row, list) or len(row) != columns for row in values) \
                    or not all(pincap._finite(value) for row in values for value in row):
                raise IrisError(f"constraint records {path}: {constraint.name} {name} is not a "
                                f"full table of finite values")
    return entry


# The CI point: each table and state at 20 ps by 20 ps, bracketed about its committed value

STATE_FILE = "constraints_{corner}.csv"
STATE_HEADER = "constraint,table,state,value_ps"
UNBOUNDED = "none"


def state_file(lib: Path, corner: str) -> Path:
    return Path(lib) / STATE_FILE.format(corner=corner)


def _ci_position(constraint: Constraint, corner: str) -> tuple:
    constrained, related = grid(constraint, corner)
    if CI_SLEW_PS not in constrained or (related and CI_SLEW_PS not in related):
        raise IrisError(f"{constraint.name} at {corner}: {CI_SLEW_PS:g} ps is not on the kit's "
                        f"grid")
    return (constrained.index(CI_SLEW_PS), related.index(CI_SLEW_PS) if related else None)


def committed_states(entry: dict, constraint: Constraint, corner: str) -> dict:
    """{(table, state): value in ps or None} at the CI point, from a constraint's records."""
    row, column = _ci_position(constraint, corner)
    found = {}
    for table, states in entry["every"].items():
        for label, record in states.items():
            if "failed" in record:
                continue
            values = record["values"]
            found[table, label] = values[row][column] if column is not None else values[0][row]
    return found


def record_states(build: Path, lib: Path, corner: str, constraints: list, command: str) -> Path:
    """lib/constraints_CORNER.csv: every state's value at the CI point, from the full records."""
    lines = [f"# Generated by `{command}` from the full constraint records at {corner}; the CI "
             f"point of each table and state. Do not edit.", STATE_HEADER]
    for constraint in constraints:
        entry = read_entry(build, corner, constraint)
        for (table, label), value in sorted(committed_states(entry, constraint, corner).items()):
            text = UNBOUNDED if value is None else f"{value:.4f}"
            lines.append(f"{constraint.name},{table},{label},{text}")
    path = state_file(lib, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, "\n".join(lines) + "\n")


def read_states(lib: Path, corner: str) -> dict:
    """{(constraint, table, state): value or None} of a committed state file, every line
    checked."""
    path = state_file(lib, corner)
    if not path.is_file():
        raise IrisError(f"committed constraint states {path} are missing; make lib writes them")
    found = {}
    lines = path.read_text().splitlines()
    body = [(number, line) for number, line in enumerate(lines, 1)
            if line.strip() and not line.startswith("#")]
    if not body or body[0][1] != STATE_HEADER:
        raise IrisError(f"{path}: the first line after the comments is not '{STATE_HEADER}'")
    for number, line in body[1:]:
        fields = line.split(",")
        if len(fields) != 4:
            raise IrisError(f"{path}:{number}: '{line}' does not hold four fields")
        name, table, label, text = fields
        if table not in TABLE_EDGES:
            raise IrisError(f"{path}:{number}: table '{table}' is not a constraint table")
        if text == UNBOUNDED:
            value = None
        else:
            try:
                value = float(text)
            except ValueError:
                raise IrisError(f"{path}:{number}: value '{text}' is not a number") from None
            if not math.isfinite(value):
                raise IrisError(f"{path}:{number}: value '{text}' is not finite")
        key = (name, table, label)
        if key in found:
            raise IrisError(f"{path}:{number}: {name} {table} {label} stands twice")
        found[key] = value
    return found


def characterise_ci(constraints: list, corners: list, build: Path, lib: Path, workers: int = 2,
                    progress=None) -> dict:
    """Each table's CI point in every state, from a bracket of the committed value plus and
    minus 1 ps that does not grow, so that a bracket that does not hold fails the point."""
    build = Path(build)
    netlists, decks = {}, []
    for corner in corners:
        committed = read_states(lib, corner)
        for constraint in constraints:
            spec, netlist, the_corner, thresholds = _context(constraint, corner, build,
                                                             netlists)
            constrained = related = CI_SLEW_PS
            if grid(constraint, corner)[1] is None:
                related = None
            seen = set()
            for when in constraint.groups:
                for edge in constraint.edges_of(when):
                    for state in side_states(spec, constraint, edge, when):
                        key = (constraint.name, EDGE_TABLES[edge], state.label)
                        if key in seen:
                            continue
                        seen.add(key)
                        if key not in committed:
                            raise IrisError(f"{state_file(lib, corner)} holds no value of "
                                            f"{' '.join(key)}; make lib writes it")
                        centre = committed[key]
                        decks.append(build_deck(
                            spec, netlist, constraint, the_corner, thresholds, edge, state,
                            constrained, related, 0.0 if centre is None else centre,
                            half_width_ps=CI_HALF_WIDTH_PS, grow_limit=0, arc_grid="ci"))
    if progress:
        progress(f"{len(decks)} points, {workers} workers")
    results = run_decks(decks, build, workers, progress, keep_going=True)
    measured, failed = {}, {}
    for deck, result in zip(decks, results):
        meta = deck.meta
        key = (meta["corner"], meta["cell"])
        label = f"{meta['constraint']} {EDGE_TABLES[meta['edge']]} at {meta['corner']}, " \
                f"{meta['state']}"
        try:
            if "failed" in result:
                raise IrisError(result["failed"])
            value = value_of(deck, result)
        except IrisError as error:
            failed[label] = str(error)
            value = {"failed": str(error)}
        measured.setdefault(key, {}).setdefault(meta["constraint"], {}).setdefault(
            EDGE_TABLES[meta["edge"]], {})[meta["state"]] = value
    written = {}
    for (corner, cell), entries in measured.items():
        written[corner, cell] = write_records(build, corner, cell,
                                              {name: {"ci": tables}
                                               for name, tables in entries.items()}, "ci")
    return {"points": len(decks), "failed": failed, "written": written}


def read_ci(build: Path, corner: str, constraint: Constraint) -> dict:
    """{table: {state: value, None or {"failed": reason}}} of a constraint's CI records."""
    path = record_path(build, corner, constraint.cell, "ci")
    again = "; run iris constraints --grid ci again"
    if not path.is_file():
        raise IrisError(f"no CI constraint records for {constraint.cell} at {corner}: {path} "
                        f"is missing{again}")
    try:
        data = json.loads(path.read_text())
        owner, code, grid_name = (data["cell"], data["corner"]), data["code"], data["grid"]
        sealed = data["digest"] == _records_digest(data)
        entry = data["constraints"].get(constraint.name)
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError,
            AttributeError) as error:
        raise IrisError(f"CI constraint records {path} are garbled: {error!r}") from error
    if owner != (constraint.cell, corner) or grid_name != "ci":
        raise IrisError(f"CI constraint records {path} are of {owner[0]} at {owner[1]} on the "
                        f"{grid_name} grid")
    if code != code_digest():
        raise IrisError(f"CI constraint records {path} were measured by other code{again}")
    if not sealed:
        raise IrisError(f"CI constraint records {path} do not match their digest{again}")
    if not isinstance(entry, dict) or not isinstance(entry.get("ci"), dict):
        raise IrisError(f"CI constraint records {path} hold no constraint {constraint.name}"
                        f"{again}")
    return entry["ci"]

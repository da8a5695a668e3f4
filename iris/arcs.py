"""Delay and slew tables"""

import bisect
import hashlib
import itertools
import json
import math
import statistics
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from iris import IrisError, kit, pincap, write_text
from iris.run import Deck, Point, run_decks

PACKAGE = Path(__file__).parent
ARC_TABLE = PACKAGE / "arcs.toml"
EDGES = ("rise", "fall")
TIMING_TYPES = ("combinational", "combinational_rise", "combinational_fall", "rising_edge",
                "falling_edge", "preset", "clear")
CLOCKED = {"rising_edge": "rise", "falling_edge": "fall"}
ONE_EDGE = {"combinational_rise": "rise", "combinational_fall": "fall", "preset": "rise",
            "clear": "fall"}
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}
CI_GRIDS = ("full", "reduced")

THRESHOLD_KEYS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                  "output_threshold_pct_rise", "output_threshold_pct_fall",
                  "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                  "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                  "slew_derate_from_library")

START_PS = 10.0

# A moving side input (D of a flop) takes this slew and ends its edge LEAD_PS before the
# related edge starts
SIDE_SLEW_PS = 20.0
LEAD_PS = 200.0

# Doubling the lead must move a delay or slew by less than this share. The flop keeps drifting
# by about 0.1 % a doubling from leakage, and with D held from the operating point QN falls
# 0.7 % sooner at ss, so a settled lead is one that this share no longer sees.
LEAD_SETTLED = 0.002

# Window after the related ramp ends, by load, within which the output must reach its rail
SETTLE_PS = 300.0
SETTLE_PS_PER_FF = 15.0

# The step is a 25th of the faster of the input ramp and the output's edge, whose full-rail
# time is taken as at least 5 ps and 4 ps a fF, since a light load switches fast after any ramp
STEPS_PER_RAMP = 25
OUTPUT_PS = 5.0
OUTPUT_PS_PER_FF = 4.0
LEAST_STEP_PS = 0.1
LARGEST_STEP_PS = 1.0
START_BAND = 0.1
FINAL_BAND = 0.02

MEASURES = ("vstart", "vend", "tin", "tout", "tlow", "thigh")
MEASURING_CODE = ("run.py", "arcs.py", "kit.py", "templates/arc.sp", "arcs.toml", "cells.toml")


# Thresholds

@dataclass(frozen=True)
class Thresholds:
    input: dict
    output: dict
    lower: dict
    upper: dict
    derate: float

    def full_rail(self, slew_ps: float, edge: str) -> float:
        """Full-rail time of an ideal ramp whose slew, between the slew thresholds and
        derated as the library says, is slew_ps."""
        return slew_ps * self.derate / (self.upper[edge] - self.lower[edge])


def read_thresholds(header: dict) -> Thresholds:
    """Delay and slew thresholds of a kit header, each one required."""
    where = header.get("path", "the header")
    values = dict(header["attributes"])
    found = {}
    for key in THRESHOLD_KEYS:
        if key not in values:
            raise IrisError(f"{where}: header lacks {key}")
        try:
            found[key] = float(values[key])
        except (TypeError, ValueError) as error:
            raise IrisError(f"{where}: {key} is {values[key]!r}, not a number") from error
        if not math.isfinite(found[key]):
            raise IrisError(f"{where}: {key} is {values[key]!r}, not a finite number")
    shares = {name: {edge: found[f"{name}_threshold_pct_{edge}"] / 100 for edge in EDGES}
              for name in ("input", "output", "slew_lower", "slew_upper")}
    thresholds = Thresholds(shares["input"], shares["output"], shares["slew_lower"],
                            shares["slew_upper"], found["slew_derate_from_library"])
    for edge in EDGES:
        if not 0 <= thresholds.lower[edge] < thresholds.upper[edge] <= 1:
            raise IrisError(f"{where}: slew thresholds of the {edge} edge are not a span")
        for name in ("input", "output"):
            if not 0 < getattr(thresholds, name)[edge] < 1:
                raise IrisError(f"{where}: {name}_threshold_pct_{edge} lies outside the rails")
    if not thresholds.derate > 0:
        raise IrisError(f"{where}: slew_derate_from_library is {thresholds.derate}, not above 0")
    return thresholds


# Arc table

@dataclass(frozen=True)
class Arc:
    cell: str
    library: str
    related: str
    pin: str
    timing_type: str
    timing_sense: str
    loads_below: tuple = ()
    more_slews: tuple = ()
    more_loads: tuple = ()
    moving: tuple = ()
    storage: tuple = ()
    when: tuple = ()
    ci: str = "reduced"
    settle_ps_per_ff: float = 0.0

    @property
    def settle_per_ff(self) -> float:
        return self.settle_ps_per_ff or SETTLE_PS_PER_FF

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.related}/{self.pin}/{self.timing_type}"

    @property
    def edges(self) -> tuple:
        """Output edges that the arc's tables describe."""
        if self.timing_type in ONE_EDGE:
            return (ONE_EDGE[self.timing_type],)
        return EDGES

    @property
    def table_names(self) -> tuple:
        return tuple(name for edge in self.edges for name in TABLES[edge])

    @property
    def groups(self) -> tuple:
        """The when condition of each timing group; None is the group without one."""
        return self.when or (None,)


ARC_KEYS = {"cell": str, "library": str, "related": str, "pin": str, "timing_type": str,
            "timing_sense": str, "loads_below": list, "more_slews": list, "more_loads": list,
            "moving": list, "storage": dict, "when": list, "ci": str,
            "settle_ps_per_ff": (int, float)}
ARC_REQUIRED = ("cell", "library", "related", "pin", "timing_type", "timing_sense")
LIBRARIES = ("seq", "drivers")


def load_arcs(path: Path | None = None) -> list:
    """Every arc of the table, each checked against the cell table."""
    path = Path(path or ARC_TABLE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"arc table {path} is unreadable: {error}") from error
    if sorted(data) != ["arc"] or not isinstance(data["arc"], list):
        raise IrisError(f"{path}: the arc table holds [[arc]] entries and nothing else")
    cells = pincap.load_cells()
    arcs = []
    for number, entry in enumerate(data["arc"], 1):
        where = f"{path}: arc {number}"
        if not isinstance(entry, dict):
            raise IrisError(f"{where} is not a table")
        for key, value in entry.items():
            if key not in ARC_KEYS:
                raise IrisError(f"{where} has unknown key '{key}'")
            if not isinstance(value, ARC_KEYS[key]):
                kind = "number" if key == "settle_ps_per_ff" else ARC_KEYS[key].__name__
                raise IrisError(f"{where}: key '{key}' is {value!r}, not a {kind}")
        for key in ARC_REQUIRED:
            if key not in entry:
                raise IrisError(f"{where} lacks key '{key}'")
        for key in ("loads_below", "more_slews", "more_loads"):
            if not all(_positive(value) for value in entry.get(key, [])):
                raise IrisError(f"{where}: key '{key}' holds {entry[key]!r}, not positive numbers")
        if "settle_ps_per_ff" in entry and not _positive(entry["settle_ps_per_ff"]):
            raise IrisError(f"{where}: settle_ps_per_ff is {entry['settle_ps_per_ff']!r}, not a "
                            f"positive number")
        arc = Arc(**{key: tuple(value) if isinstance(value, list)
                     else tuple(sorted(value.items())) if isinstance(value, dict) else value
                     for key, value in entry.items()})
        check_arc(arc, cells, where)
        if arc.name in [other.name for other in arcs]:
            raise IrisError(f"{where}: arc {arc.name} stands twice")
        arcs.append(arc)
    return arcs


def _positive(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and value > 0


def check_arc(arc: Arc, cells: dict, where: str) -> None:
    if arc.cell not in cells:
        raise IrisError(f"{where}: cell {arc.cell} is not in the cell table")
    spec = cells[arc.cell]
    if arc.library not in LIBRARIES:
        raise IrisError(f"{where}: library '{arc.library}' is not one of {', '.join(LIBRARIES)}")
    if arc.timing_type not in TIMING_TYPES:
        raise IrisError(f"{where}: timing_type '{arc.timing_type}' is not one of "
                        f"{', '.join(TIMING_TYPES)}")
    if arc.ci not in CI_GRIDS:
        raise IrisError(f"{where}: ci '{arc.ci}' is not one of {', '.join(CI_GRIDS)}")
    if arc.related not in spec.inputs or arc.pin not in spec.outputs:
        raise IrisError(f"{where}: {arc.cell} has no arc from {arc.related} to {arc.pin}")
    unknown = [pin for pin in arc.moving if pin not in spec.inputs or pin == arc.related]
    if unknown:
        raise IrisError(f"{where}: moving side input {unknown[0]} is no other input of {arc.cell}")
    for condition in arc.when:
        if not isinstance(condition, str) or not condition.strip():
            raise IrisError(f"{where}: when holds {condition!r}, not a condition")
        sides = {pin: 0 for pin in spec.inputs if pin != arc.related}
        try:
            pincap.evaluate(condition, sides)
        except IrisError as error:
            raise IrisError(f"{where}: when '{condition}' is not a condition on the other "
                            f"inputs of {arc.cell}") from error
    if len(set(arc.when)) != len(arc.when):
        raise IrisError(f"{where}: a when condition stands twice")
    storage = dict(arc.storage)
    if storage:
        names = state_names(spec)
        latches = [latch.name for latch in spec.latches]
        if sorted(storage) not in (["carries"], ["carries", "latch"]) \
                or storage["carries"] not in names \
                or storage.get("latch", latches[0] if latches else None) not in latches:
            raise IrisError(f"{where}: storage takes carries, one of the state variables "
                            f"({', '.join(names)}), and latch, one of the latches "
                            f"({', '.join(latches) or 'none'})")
    if arc.timing_type in CLOCKED:
        if spec.group not in ("ff", "latch"):
            raise IrisError(f"{where}: a {arc.timing_type} arc needs an ff or latch cell")
        edge = CLOCKED[arc.timing_type]
        if _active_edge(spec, arc.related) != edge:
            key = "clocked_on" if spec.group == "ff" else "enable"
            raise IrisError(f"{where}: {arc.cell} is {key} "
                            f"{spec.group_attributes.get(key)}, so {arc.related} has no "
                            f"{arc.timing_type} arc")


def _active_edge(spec: pincap.CellSpec, related: str) -> str | None:
    """The edge of related that clocks a flop or opens a latch."""
    key = {"ff": "clocked_on", "latch": "enable"}.get(spec.group)
    if key is None or key not in spec.group_attributes:
        return None
    expression = spec.group_attributes[key]
    found = []
    for start in (0, 1):
        levels = {pin: 0 for pin in spec.inputs}
        levels[related] = start
        before = pincap.evaluate(expression, levels)
        levels[related] = 1 - start
        if not before and pincap.evaluate(expression, levels):
            found.append("rise" if start == 0 else "fall")
    return found[0] if len(found) == 1 else None


def find_arc(name: str, arcs: list | None = None) -> Arc:
    """An arc by its full name, or by CELL/RELATED/PIN where one arc alone has them."""
    arcs = load_arcs() if arcs is None else arcs
    found = [arc for arc in arcs if arc.name == name]
    if not found:
        found = [arc for arc in arcs if arc.name.rsplit("/", 1)[0] == name]
    if len(found) == 1:
        return found[0]
    if found:
        raise IrisError(f"arc {name} names {len(found)} arcs ({', '.join(arc.name for arc in found)}); "
                        f"give its timing type")
    raise IrisError(f"arc {name} is not in the arc table (known: "
                    f"{', '.join(arc.name for arc in arcs)})")


# Grids

def grid(arc: Arc, corner: str) -> tuple[list, list]:
    """Slews and loads: the kit's index grid of the arc, with the arc's own points added."""
    grids = set()
    for when in arc.groups:
        tables = kit.kit_arc(arc.cell, arc.related, arc.pin, arc.timing_type, corner, when=when,
                             names=arc.table_names)
        grids |= {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in tables.values()}
    if len(grids) != 1:
        raise IrisError(f"{arc.name} at {corner}: the kit's tables have {len(grids)} grids")
    slews, loads = next(iter(grids))
    slews = sorted(set(slews) | set(arc.more_slews))
    loads = sorted(set(loads) | set(arc.loads_below) | set(arc.more_loads))
    return slews, loads


# CI measures a reduced arc on the first, middle and last slew and load at this corner, and on
# the middle point alone at the others
CI_CORNER = "tt"


def ci_grid(arc: Arc, corner: str) -> tuple[list, list]:
    slews, loads = grid(arc, corner)
    if arc.ci == "full":
        return slews, loads
    middle = lambda values: values[len(values) // 2]
    if corner == CI_CORNER:
        pick = lambda values: sorted({values[0], middle(values), values[-1]})
        return pick(slews), pick(loads)
    return [middle(slews)], [middle(loads)]


ARC_GRIDS = {"full": grid, "ci": ci_grid}


# Side states

@dataclass(frozen=True)
class SideState:
    related_edge: str
    after: tuple
    before: tuple
    stored: int | None = None

    @property
    def label(self) -> str:
        words = [f"{pin}={level}" for pin, level in self.after]
        if self.stored is not None:
            words.append(f"stored={self.stored}")
        return " ".join(words) or "only"


def state_names(spec: pincap.CellSpec) -> tuple:
    """The stored variable and its complement, as the output functions name them."""
    if spec.group in ("ff", "latch"):
        return tuple(spec.group_state)
    if spec.group == "statetable":
        return tuple(spec.internal[:1])
    return ()


def _forced(spec: pincap.CellSpec, levels: dict) -> int | None:
    """The stored value that the asynchronous pins of a flop force, or None."""
    attributes = spec.group_attributes
    clear = "clear" in attributes and pincap.evaluate(attributes["clear"], levels)
    preset = "preset" in attributes and pincap.evaluate(attributes["preset"], levels)
    if clear and preset:
        both = attributes.get("clear_preset_var1")
        if both not in ("L", "H"):
            raise IrisError(f"{spec.name}: clear and preset together give "
                            f"clear_preset_var1 {both!r}, not L or H")
        return 1 if both == "H" else 0
    if clear or preset:
        return 1 if preset else 0
    return None


def _table_next(spec: pincap.CellSpec, levels: dict, current: int) -> int:
    """The next state of a one-variable statetable, from its first matching row."""
    names = spec.group_state[0].split()
    for row in spec.table:
        inputs, _, following = (part.strip() for part in row.split(":"))
        if all(word == "-" or int(word == "H") == levels[name]
               for name, word in zip(names, inputs.split())):
            if following == "N":
                return current
            return int(following == "H")
    raise IrisError(f"{spec.name}: no statetable row matches {levels}")


def steady(spec: pincap.CellSpec, levels: dict, current: int) -> int:
    """The stored value with the inputs held at levels, from current."""
    if spec.group == "ff":
        forced = _forced(spec, levels)
        return current if forced is None else forced
    if spec.group == "latch":
        attributes = spec.group_attributes
        if pincap.evaluate(attributes["enable"], levels):
            return int(pincap.evaluate(attributes["data_in"], levels))
        return current
    if spec.group == "statetable":
        return _table_next(spec, levels, current)
    return current


def following(spec: pincap.CellSpec, before: dict, after: dict, current: int) -> int:
    """The stored value after the inputs move from before to after."""
    if spec.group == "ff":
        forced = _forced(spec, after)
        if forced is not None:
            return forced
        clocked = spec.group_attributes["clocked_on"]
        if not pincap.evaluate(clocked, before) and pincap.evaluate(clocked, after):
            return int(pincap.evaluate(spec.group_attributes["next_state"], after))
        return current
    return steady(spec, after, current)


def output_level(spec: pincap.CellSpec, pin: str, levels: dict, stored: int) -> int:
    function = spec.outputs[pin]
    if isinstance(function, dict):
        function = next(iter(function.values()))
    names = state_names(spec)
    values = dict(levels)
    if names:
        values[names[0]] = stored
    if len(names) > 1:
        values[names[1]] = 1 - stored
    return int(pincap.evaluate(function, values))


def side_states(spec: pincap.CellSpec, arc: Arc, edge: str, when: str | None = None) -> list:
    """Every state of the other inputs, and of the stored value, in which the related edge
    moves the output to this edge; with when, only the states that it allows."""
    sides = [pin for pin in spec.inputs if pin != arc.related]
    if not isinstance(spec.outputs[arc.pin], (str, dict)):
        raise IrisError(f"{arc.name}: output {arc.pin} has no function")
    if edge not in arc.edges:
        raise IrisError(f"{arc.name}: a {arc.timing_type} arc has no {edge} output")
    wanted = 1 if edge == "rise" else 0
    related_edges = (CLOCKED[arc.timing_type],) if arc.timing_type in CLOCKED else EDGES
    storage = dict(arc.storage)
    found = []
    for combination in itertools.product((0, 1), repeat=len(sides)):
        after = dict(zip(sides, combination))
        if when is not None and not pincap.evaluate(when, after):
            continue
        before = {pin: 1 - level if pin in arc.moving else level for pin, level in after.items()}
        for related_edge in related_edges:
            start = 0 if related_edge == "rise" else 1
            settled = dict(after, **{arc.related: start})
            moved = dict(after, **{arc.related: 1 - start})
            holds = bool(state_names(spec)) \
                and steady(spec, settled, 0) != steady(spec, settled, 1)
            for value in ((0, 1) if holds else (None,)):
                old = steady(spec, settled, value or 0)
                new = following(spec, settled, moved, old)
                if output_level(spec, arc.pin, settled, old) == wanted \
                        or output_level(spec, arc.pin, moved, new) != wanted:
                    continue
                stored = None
                if value is not None:
                    if not storage:
                        raise IrisError(f"{arc.name}: state {after} holds a stored value, and "
                                        f"the arc has no storage = {{ carries }}")
                    names = state_names(spec)
                    stored = value if storage["carries"] == names[0] else 1 - value
                found.append(SideState(related_edge, tuple(after.items()),
                                       tuple(before.items()), stored))
    if not found:
        raise IrisError(f"{arc.name}: no state of the other inputs gives a {edge} output"
                        + (f" when {when}" if when else ""))
    return found


def state_levels(label: str) -> dict:
    """Pin levels of a side state's label, without its stored value."""
    levels = {}
    for word in label.split():
        pin, _, level = word.partition("=")
        if pin != "stored" and level in ("0", "1"):
            levels[pin] = int(level)
    return levels


def slowest(values: dict) -> str:
    """The state of the largest delay at one point; equal delays go to the first label."""
    if not values:
        raise IrisError("no side state to choose from")
    return max(sorted(values), key=lambda label: values[label]["delay_ps"])


# Decks

def _number(value: float) -> str:
    return f"{value:.6g}"


def step_ps(ramp_ps: float, load_ff: float) -> float:
    fastest = min(ramp_ps, OUTPUT_PS + OUTPUT_PS_PER_FF * load_ff)
    return min(max(fastest / STEPS_PER_RAMP, LEAST_STEP_PS), LARGEST_STEP_PS)


def deck_name(corner: str, arc: Arc, edge: str, state: SideState, slew_ps: float) -> str:
    return f"arc/{corner}/{arc.name}/{edge}/{state.label.replace(' ', ',')}/{slew_ps:g}"


def build_deck(spec: pincap.CellSpec, netlist_path: Path, arc: Arc, corner: pincap.Corner,
               thresholds: Thresholds, edge: str, state: SideState, slew_ps: float, loads: list,
               lead_ps: float = LEAD_PS, require_devices: bool = True,
               name: str | None = None, route=None) -> Deck:
    """One related edge at one slew into every load, each load a point. With a route (n, r and
    c of a uniform ladder), the ramp drives the route's head and the related pin sits at its
    end, so the delay runs from the head."""
    netlist = kit.read_cell(netlist_path, spec.name, require_devices=require_devices)
    if not loads or not all(_positive(load) for load in loads) or not _positive(slew_ps):
        raise IrisError(f"{arc.name}: a deck needs a positive slew and loads, not {slew_ps} "
                        f"and {list(loads)}")
    vdd = corner.vdd
    related_edge = state.related_edge
    after, before = dict(state.after), dict(state.before)

    # moving side inputs first, then the related edge
    sides, start = [], START_PS
    for pin in arc.moving:
        if before[pin] == after[pin]:
            continue
        side_edge = "rise" if after[pin] else "fall"
        side_end = START_PS + thresholds.full_rail(SIDE_SLEW_PS, side_edge)
        sides.append({"pin": pin, "before": _number(before[pin] * vdd),
                      "after": _number(after[pin] * vdd), "t0": _number(START_PS * 1e-12),
                      "t1": _number(side_end * 1e-12)})
        start = max(start, side_end + lead_ps)
    ramp = thresholds.full_rail(slew_ps, related_edge)
    moved = {side["pin"] for side in sides}

    # ports
    ports = []
    for port in netlist.ports:
        upper = port.upper()
        if upper == "VSS":
            ports.append("0")
        elif upper == "VDD":
            ports.append("vdd")
        elif port == arc.related:
            ports.append("rel" if route is None else f"rel_{route.n}")
        elif port == arc.pin:
            ports.append("out")
        elif port in moved:
            ports.append(f"side_{port}")
        elif port in after:
            ports.append("vdd" if after[port] else "0")
        elif port in spec.outputs:
            ports.append(f"open_{port}")
        else:
            raise IrisError(f"{spec.name}: port {port} is neither an input nor an output")

    # stored value on every latch that holds one at the start
    initial = []
    if state.stored is not None:
        first = dict(before, **{arc.related: 0 if related_edge == "rise" else 1})
        holding = [latch for latch in spec.latches if latch.free(first)]
        if not holding:
            raise IrisError(f"{arc.name} {state.label}: no latch holds the stored value")
        for latch in holding:
            for net, level in ((latch.high, state.stored), (latch.low, 1 - state.stored)):
                initial.append((pincap._probe_node(netlist, net), _number(level * vdd)))

    # points
    rising = edge == "rise"
    t0, t1 = start * 1e-12, (start + ramp) * 1e-12
    begin, final = (0.0, vdd) if rising else (vdd, 0.0)
    points = []
    for index, load in enumerate(loads, 1):
        stop = (start + ramp + SETTLE_PS + arc.settle_per_ff * load) * 1e-12
        points.append({"index": index, "load": f"{load:.6g}f", "load_ff": load,
                       "step": _number(step_ps(ramp, load) * 1e-12), "stop": _number(stop)})
    level = lambda share: _number(share * vdd)
    route_lines = []
    if route is not None:
        node = lambda k: "rel" if k == 0 else f"rel_{k}"
        route_lines = [f"* route of {route.n} segments to {arc.related}"]
        route_lines += [f"rr{k} {node(k)} {node(k + 1)} {route.r:.12g}" for k in range(route.n)]
        route_lines += [f"cr{k} {node(k)} 0 {route.c:.12g}" for k in range(route.n + 1)]
    text = pincap.TEMPLATES.get_template("arc.sp").render(route_lines=route_lines,
        cell=spec.name, related=arc.related, pin=arc.pin, edge=edge, label=state.label,
        corner=corner.name, slew=f"{slew_ps:g}", model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=pincap.solver_options(spec),
        temp=_number(corner.temp),
        vdd=_number(vdd), start=_number(0 if related_edge == "rise" else vdd),
        end=_number(vdd if related_edge == "rise" else 0), t0=_number(t0), t1=_number(t1),
        sides=sides, ports=" ".join(ports), ic=initial, points=points,
        input_level=level(thresholds.input[related_edge]), input_sense=related_edge,
        output_level=level(thresholds.output[edge]), output_sense=edge,
        lower=level(thresholds.lower[edge]), upper=level(thresholds.upper[edge]),
        beyond=">" if rising else "<",
        far=level(thresholds.upper[edge] if rising else thresholds.lower[edge]))
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path) if path is not None]
    band = lambda rail, share: (rail - share * vdd, rail + share * vdd)
    deck_points = []
    for point in points:
        label = f"load {point['load_ff']:g} fF"
        bounds = {"vstart": (*band(begin, START_BAND), f"{arc.pin} did not start at its "
                             f"{'low' if rising else 'high'} rail before the {related_edge} "
                             f"edge of {arc.related}"),
                  "vend": (*band(final, FINAL_BAND), f"{arc.pin} did not reach its "
                           f"{'high' if rising else 'low'} rail within the window of "
                           f"{float(point['stop']) * 1e12:g} ps")}
        deck_points.append(Point(point["index"], label, float(point["stop"]), list(MEASURES),
                                 bounds=bounds))
    return Deck(
        name=name or deck_name(corner.name, arc, edge, state, slew_ps), text=text,
        inputs=inputs, points=deck_points, osdi=corner.osdi,
        meta={"arc": arc.name, "cell": spec.name, "corner": corner.name, "edge": edge,
              "state": state.label, "slew_ps": slew_ps, "loads": list(loads),
              "derate": thresholds.derate})


def values_of(deck: Deck, result: dict) -> list:
    """Delay and slew in ps at every load of a deck."""
    meta = deck.meta
    rows = []
    for index, load in enumerate(meta["loads"], 1):
        values = result["points"][index]
        delay = (values["tout"] - values["tin"]) * 1e12
        slew = abs(values["thigh"] - values["tlow"]) / meta["derate"] * 1e12
        rows.append({"state": meta["state"], "load_ff": load, "delay_ps": delay, "slew_ps": slew})
    return rows


# Characterisation

def arc_decks(arc: Arc, corner_name: str, build: Path, slews=None, loads=None,
              netlists: dict | None = None, arc_grid: str = "full") -> list:
    spec = pincap.cell_spec(arc.cell)
    netlists = {} if netlists is None else netlists
    if arc.cell not in netlists:
        netlists[arc.cell] = kit.write_netlist(arc.cell, Path(build) / "netlists")
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(arc.cell))
    thresholds = read_thresholds(kit.cell_header(arc.cell, corner_name))
    grid_slews, grid_loads = ARC_GRIDS[arc_grid](arc, corner_name)
    decks = []
    for edge in arc.edges:
        for state in side_states(spec, arc, edge):
            for slew in slews or grid_slews:
                decks.append(build_deck(spec, netlists[arc.cell], arc, corner, thresholds, edge,
                                        state, slew, loads or grid_loads))
    return decks


def characterise(arcs: list, corners: list, build: Path, workers: int = 2,
                 progress=None, arc_grid: str = "full") -> dict:
    """Every arc at every corner, written as one records file a cell and corner."""
    build = Path(build)
    decks, netlists = [], {}
    for corner in corners:
        for arc in arcs:
            decks += arc_decks(arc, corner, build, netlists=netlists, arc_grid=arc_grid)
    # a timing group that shares states with another arc of its pin shares their decks too
    unique = list({deck.text: deck for deck in reversed(decks)}.values())[::-1]
    if progress:
        progress(f"{len(unique)} decks, {sum(len(deck.points) for deck in unique)} points, "
                 f"{workers} workers")
    by_text = dict(zip((deck.text for deck in unique), run_decks(unique, build, workers, progress)))
    results = [by_text[deck.text] for deck in decks]
    measured = {}
    for deck, result in zip(decks, results):
        key = (deck.meta["corner"], deck.meta["cell"])
        entry = measured.setdefault(key, {}).setdefault(deck.meta["arc"], {})
        for row in values_of(deck, result):
            entry.setdefault((deck.meta["edge"], deck.meta["slew_ps"], row["load_ff"]), []).append(row)
    written = {}
    for (corner, cell), by_arc in measured.items():
        arcs_of = {}
        for name, rows in by_arc.items():
            arc = find_arc(name, arcs)
            arcs_of[name] = arc_entry(arc, corner, rows, *ARC_GRIDS[arc_grid](arc, corner))
        written[corner, cell] = write_records(build, corner, cell, arcs_of, arc_grid)
    return {"decks": len(unique), "points": sum(len(deck.points) for deck in unique),
            "cached": sum(1 for result in by_text.values() if result["cached"]),
            "written": written}


def arc_entry(arc: Arc, corner: str, rows: dict, slews: list, loads: list) -> dict:
    """Records of an arc: one set of tables for each timing group."""
    groups = [tables_of(arc, corner, rows, slews, loads, when) for when in arc.groups]
    every, seen = [], set()
    for group in groups:
        for row in group.pop("every"):
            key = (row["edge"], row["slew_in_ps"], row["load_ff"], row["state"])
            if key not in seen:
                seen.add(key)
                every.append(row)
    return {"timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
            "slews_ps": slews, "loads_ff": loads, "groups": groups, "every": every}


def tables_of(arc: Arc, corner: str, rows: dict, slews=None, loads=None,
              when: str | None = None) -> dict:
    """The tables of an arc, each point from its slowest side state, on the arc's grid or on
    the slews and loads given; with when, from the states that it allows."""
    if slews is None or loads is None:
        slews, loads = grid(arc, corner)
    entry = {"timing_type": arc.timing_type, "timing_sense": arc.timing_sense, "when": when,
             "slews_ps": slews, "loads_ff": loads, "tables": {}, "states": {}, "every": []}
    allowed = lambda row: when is None or pincap.evaluate(when, state_levels(row["state"]))
    for edge in arc.edges:
        delay_name, slew_name = TABLES[edge]
        delays, transitions, chosen = [], [], []
        for slew in slews:
            delays.append([]), transitions.append([]), chosen.append([])
            for load in loads:
                found = [row for row in rows.get((edge, slew, load), []) if allowed(row)]
                if not found:
                    raise IrisError(f"{arc.name} at {corner}: no {edge} value at {slew:g} ps "
                                    f"and {load:g} fF" + (f" when {when}" if when else ""))
                by_state = {row["state"]: row for row in found}
                label = slowest(by_state)
                delays[-1].append(by_state[label]["delay_ps"])
                transitions[-1].append(by_state[label]["slew_ps"])
                chosen[-1].append(label)
                entry["every"] += [dict(row, edge=edge, slew_in_ps=slew) for row in found]
        entry["tables"][delay_name], entry["tables"][slew_name] = delays, transitions
        entry["states"][edge] = chosen
    return entry


def code_digest() -> str:
    digest = hashlib.sha256()
    for name in MEASURING_CODE:
        digest.update(name.encode() + b"\0" + (PACKAGE / name).read_bytes() + b"\0")
    return digest.hexdigest()


def record_path(build: Path, corner: str, cell: str, arc_grid: str = "full") -> Path:
    folder = Path(build) / "arcs" / ("" if arc_grid == "full" else arc_grid)
    return folder / corner / f"{cell}.json"


def _records_digest(data: dict) -> str:
    body = json.dumps({key: data[key] for key in ("cell", "corner", "code", "grid", "arcs")},
                      sort_keys=True, allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_records(build: Path, corner: str, cell: str, arcs_of: dict,
                  arc_grid: str = "full") -> Path:
    data = {"cell": cell, "corner": corner, "code": code_digest(), "grid": arc_grid,
            "arcs": arcs_of}
    data["digest"] = _records_digest(data)
    data["kit"] = {name: pincap.file_digest(path)
                   for name, path in pincap.kit_files(build, corner, cell).items()}
    path = record_path(build, corner, cell, arc_grid)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(data, indent=1, allow_nan=False))


def read_tables(build: Path, corner: str, arc: Arc, arc_grid: str = "full") -> dict:
    """An arc's tables from its records, checked against the code, the seal and its grid."""
    path = record_path(build, corner, arc.cell, arc_grid)
    again = "; run iris arcs again" + ("" if arc_grid == "full" else f" with --grid {arc_grid}")
    if not path.is_file():
        raise IrisError(f"no arc records for {arc.cell} at {corner}: {path} is missing{again}")
    try:
        data = json.loads(path.read_text())
        owner, code, entry = (data["cell"], data["corner"]), data["code"], data["arcs"].get(arc.name)
        sealed = data["digest"] == _records_digest(data)
        kit_seal, measured_grid = data["kit"], data["grid"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise IrisError(f"arc records {path} are garbled: {error!r}") from error
    if owner != (arc.cell, corner):
        raise IrisError(f"arc records {path} are of {owner[0]} at {owner[1]}")
    if code != code_digest():
        raise IrisError(f"arc records {path} were measured by other code{again}")
    if not sealed:
        raise IrisError(f"arc records {path} do not match their digest, so they were changed "
                        f"after iris arcs wrote them{again}")
    if measured_grid != arc_grid:
        raise IrisError(f"arc records {path} hold the {measured_grid} grid, not the {arc_grid} "
                        f"grid{again}")
    for name, source in pincap.kit_files(build, corner, arc.cell).items():
        if not source.is_file() or kit_seal.get(name) != pincap.file_digest(source):
            raise IrisError(f"arc records {path} were measured with another {source}{again}")
    if entry is None:
        raise IrisError(f"arc records {path} hold no arc {arc.name}{again}")
    slews, loads = ARC_GRIDS[arc_grid](arc, corner)
    if entry.get("slews_ps") != slews or entry.get("loads_ff") != loads:
        raise IrisError(f"arc records {path}: {arc.name} was measured on another grid{again}")
    groups = entry.get("groups")
    if not isinstance(groups, list) or [group.get("when") for group in groups] != list(arc.groups):
        raise IrisError(f"arc records {path}: {arc.name} does not hold one group for each when "
                        f"condition of the arc table{again}")
    for group in groups:
        for name in arc.table_names:
            values = group.get("tables", {}).get(name)
            if (not isinstance(values, list) or len(values) != len(slews)
                    or any(not isinstance(row, list) or len(row) != len(loads) for row in values)
                    or not all(pincap._finite(value) and value > 0
                               for row in values for value in row)):
                raise IrisError(f"arc records {path}: {arc.name} {name} is not a full table of "
                                f"positive values")
        extra = set(group.get("tables", {})) - set(arc.table_names)
        if extra:
            raise IrisError(f"arc records {path}: {arc.name} holds {sorted(extra)[0]}, which a "
                            f"{arc.timing_type} arc has not")
    return entry


def subset(entry: dict, slews: list, loads: list) -> dict:
    """An arc's records on some of its own slews and loads, each value as measured."""
    missing = [value for value in slews if value not in entry["slews_ps"]] \
        + [value for value in loads if value not in entry["loads_ff"]]
    if missing:
        raise IrisError(f"{missing[0]:g} is not a point of the measured grid, so no subset of "
                        f"it holds that point")
    rows = [entry["slews_ps"].index(value) for value in slews]
    columns = [entry["loads_ff"].index(value) for value in loads]
    pick = lambda table: [[table[row][column] for column in columns] for row in rows]
    groups = [dict(group, tables={name: pick(table) for name, table in group["tables"].items()},
                   states={edge: pick(table) for edge, table in group["states"].items()})
              for group in entry["groups"]]
    return dict(entry, slews_ps=list(slews), loads_ff=list(loads), groups=groups, every=[])


# Interpolation

def interpolate(index_1: list, index_2: list, values: list, x: float, y: float) -> float:
    """Bilinear value of a table inside its grid; a point outside it is refused."""
    for name, index, at in (("index_1", index_1, x), ("index_2", index_2, y)):
        if len(index) < 2 or any(b <= a for a, b in zip(index, index[1:])):
            raise IrisError(f"{name} {index} is not an increasing index of two or more points")
        if not index[0] <= at <= index[-1]:
            raise IrisError(f"{at:g} lies outside {name} ({index[0]:g} to {index[-1]:g}), and "
                            f"a table is never extrapolated")
    if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
        raise IrisError("the table does not fit its indexes")
    i = min(bisect.bisect_right(index_1, x), len(index_1) - 1)
    j = min(bisect.bisect_right(index_2, y), len(index_2) - 1)
    x0, x1, y0, y1 = index_1[i - 1], index_1[i], index_2[j - 1], index_2[j]
    u, v = (x - x0) / (x1 - x0), (y - y0) / (y1 - y0)
    return ((1 - u) * (1 - v) * values[i - 1][j - 1] + u * (1 - v) * values[i][j - 1]
            + (1 - u) * v * values[i - 1][j] + u * v * values[i][j])


# Kit comparison

def kit_errors(ours: dict, theirs: dict) -> dict:
    """Every table against the kit's at each of the kit's grid points, read from ours by
    interpolation: {table: {"median_pct", "worst_pct", "at", "points"}}."""
    found = {}
    for name in ours:
        index_1, index_2, values = ours[name]
        kit_1, kit_2, reference = theirs[name]
        errors = []
        for (i, slew), (j, load) in itertools.product(enumerate(kit_1), enumerate(kit_2)):
            if not reference[i][j] > 0:
                raise IrisError(f"the kit's {name} is {reference[i][j]} at {slew:g} ps and "
                                f"{load:g} fF")
            value = interpolate(index_1, index_2, values, slew, load)
            errors.append((100 * (value - reference[i][j]) / reference[i][j], slew, load))
        worst = max(errors, key=lambda error: (abs(error[0]), -error[1], -error[2]))
        found[name] = {"median_pct": statistics.median(abs(error[0]) for error in errors),
                       "worst_pct": worst[0], "at": (worst[1], worst[2]), "points": len(errors)}
    return found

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
TIMING_TYPES = ("combinational", "rising_edge", "falling_edge")
TABLES = {"rise": ("cell_rise", "rise_transition"), "fall": ("cell_fall", "fall_transition")}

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

    @property
    def name(self) -> str:
        return f"{self.cell}/{self.related}/{self.pin}"


ARC_KEYS = {"cell": str, "library": str, "related": str, "pin": str, "timing_type": str,
            "timing_sense": str, "loads_below": list, "more_slews": list, "more_loads": list,
            "moving": list, "storage": dict}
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
                raise IrisError(f"{where}: key '{key}' is {value!r}, not a {ARC_KEYS[key].__name__}")
        for key in ARC_REQUIRED:
            if key not in entry:
                raise IrisError(f"{where} lacks key '{key}'")
        for key in ("loads_below", "more_slews", "more_loads"):
            if not all(_positive(value) for value in entry.get(key, [])):
                raise IrisError(f"{where}: key '{key}' holds {entry[key]!r}, not positive numbers")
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
    if arc.related not in spec.inputs or arc.pin not in spec.outputs:
        raise IrisError(f"{where}: {arc.cell} has no arc from {arc.related} to {arc.pin}")
    unknown = [pin for pin in arc.moving if pin not in spec.inputs or pin == arc.related]
    if unknown:
        raise IrisError(f"{where}: moving side input {unknown[0]} is no other input of {arc.cell}")
    if arc.timing_type != "combinational":
        storage = dict(arc.storage)
        latches = [latch.name for latch in spec.latches]
        if spec.group != "ff" or sorted(storage) != ["carries", "latch"] \
                or storage["latch"] not in latches or storage["carries"] not in spec.group_state:
            raise IrisError(f"{where}: a clocked arc needs an ff cell and storage = {{ latch, "
                            f"carries }} naming one of its latches ({', '.join(latches)}) and "
                            f"state variables ({', '.join(spec.group_state)})")
        if spec.group_attributes.get("clocked_on") != arc.related:
            raise IrisError(f"{where}: {arc.cell} is clocked on "
                            f"{spec.group_attributes.get('clocked_on')}, not {arc.related}")


def find_arc(name: str, arcs: list | None = None) -> Arc:
    arcs = load_arcs() if arcs is None else arcs
    for arc in arcs:
        if arc.name == name:
            return arc
    raise IrisError(f"arc {name} is not in the arc table (known: "
                    f"{', '.join(arc.name for arc in arcs)})")


# Grids

def grid(arc: Arc, corner: str) -> tuple[list, list]:
    """Slews and loads: the kit's index grid of the arc, with the arc's own points added."""
    tables = kit.kit_arc(arc.cell, arc.related, arc.pin, arc.timing_type, corner)
    grids = {(tuple(index_1), tuple(index_2)) for index_1, index_2, _ in tables.values()}
    if len(grids) != 1:
        raise IrisError(f"{arc.name} at {corner}: the kit's four tables have {len(grids)} grids")
    slews, loads = next(iter(grids))
    slews = sorted(set(slews) | set(arc.more_slews))
    loads = sorted(set(loads) | set(arc.loads_below) | set(arc.more_loads))
    return slews, loads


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


def side_states(spec: pincap.CellSpec, arc: Arc, edge: str) -> list:
    """Every state of the other inputs, and of the stored value, in which the related edge
    moves the output to this edge."""
    sides = [pin for pin in spec.inputs if pin != arc.related]
    function = spec.outputs[arc.pin]
    if not isinstance(function, str):
        raise IrisError(f"{arc.name}: output {arc.pin} has no plain function")
    wanted = 1 if edge == "rise" else 0
    found = []
    for combination in itertools.product((0, 1), repeat=len(sides)):
        after = dict(zip(sides, combination))
        before = {pin: 1 - level if pin in arc.moving else level for pin, level in after.items()}
        if arc.timing_type == "combinational":
            for related_edge in EDGES:
                start = 0 if related_edge == "rise" else 1
                old = pincap.evaluate(function, dict(after, **{arc.related: start}))
                new = pincap.evaluate(function, dict(after, **{arc.related: 1 - start}))
                if old != new and int(new) == wanted:
                    found.append(SideState(related_edge, tuple(after.items()), tuple(after.items())))
            continue
        related_edge = "rise" if arc.timing_type == "rising_edge" else "fall"
        attributes = spec.group_attributes
        if any(key in attributes and pincap.evaluate(attributes[key], after)
               for key in ("clear", "preset")):
            continue
        carries = dict(arc.storage)["carries"]
        first, second = spec.group_state
        for stored in (0, 1):
            held = {carries: stored, (second if carries == first else first): 1 - stored}
            following = int(pincap.evaluate(attributes["next_state"], after))
            old = pincap.evaluate(function, held)
            new = pincap.evaluate(function, {first: following, second: 1 - following})
            if old != new and int(new) == wanted:
                found.append(SideState(related_edge, tuple(after.items()), tuple(before.items()),
                                       stored))
    if not found:
        raise IrisError(f"{arc.name}: no state of the other inputs gives a {edge} output")
    return found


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

    # stored value on the storage latch
    initial = []
    if state.stored is not None:
        latch = next(latch for latch in spec.latches if latch.name == dict(arc.storage)["latch"])
        for net, level in ((latch.high, state.stored), (latch.low, 1 - state.stored)):
            initial.append((pincap._probe_node(netlist, net), _number(level * vdd)))

    # points
    rising = edge == "rise"
    t0, t1 = start * 1e-12, (start + ramp) * 1e-12
    begin, final = (0.0, vdd) if rising else (vdd, 0.0)
    points = []
    for index, load in enumerate(loads, 1):
        stop = (start + ramp + SETTLE_PS + SETTLE_PS_PER_FF * load) * 1e-12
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
              netlists: dict | None = None) -> list:
    spec = pincap.cell_spec(arc.cell)
    netlists = {} if netlists is None else netlists
    if arc.cell not in netlists:
        netlists[arc.cell] = kit.write_netlist(arc.cell, Path(build) / "netlists")
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(arc.cell))
    thresholds = read_thresholds(kit.cell_header(arc.cell, corner_name))
    kit_slews, kit_loads = grid(arc, corner_name)
    decks = []
    for edge in EDGES:
        for state in side_states(spec, arc, edge):
            for slew in slews or kit_slews:
                decks.append(build_deck(spec, netlists[arc.cell], arc, corner, thresholds, edge,
                                        state, slew, loads or kit_loads))
    return decks


def characterise(arcs: list, corners: list, build: Path, workers: int = 2,
                 progress=None) -> dict:
    """Every arc at every corner, written as one records file a cell and corner."""
    build = Path(build)
    decks, netlists = [], {}
    for corner in corners:
        for arc in arcs:
            decks += arc_decks(arc, corner, build, netlists=netlists)
    if progress:
        progress(f"{len(decks)} decks, {sum(len(deck.points) for deck in decks)} points, "
                 f"{workers} workers")
    results = run_decks(decks, build, workers, progress)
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
            arcs_of[name] = tables_of(arc, corner, rows)
        written[corner, cell] = write_records(build, corner, cell, arcs_of)
    return {"decks": len(decks), "points": sum(len(deck.points) for deck in decks),
            "cached": sum(1 for result in results if result["cached"]), "written": written}


def tables_of(arc: Arc, corner: str, rows: dict, slews=None, loads=None) -> dict:
    """The four tables of an arc, each point from its slowest side state, on the arc's grid
    or on the slews and loads given."""
    if slews is None or loads is None:
        slews, loads = grid(arc, corner)
    entry = {"timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
             "slews_ps": slews, "loads_ff": loads, "tables": {}, "states": {}, "every": []}
    for edge, (delay_name, slew_name) in TABLES.items():
        delays, transitions, chosen = [], [], []
        for slew in slews:
            delays.append([]), transitions.append([]), chosen.append([])
            for load in loads:
                found = rows.get((edge, slew, load))
                if not found:
                    raise IrisError(f"{arc.name} at {corner}: no {edge} value at {slew:g} ps "
                                    f"and {load:g} fF")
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


def record_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "arcs" / corner / f"{cell}.json"


def _records_digest(data: dict) -> str:
    body = json.dumps({key: data[key] for key in ("cell", "corner", "code", "arcs")},
                      sort_keys=True, allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_records(build: Path, corner: str, cell: str, arcs_of: dict) -> Path:
    data = {"cell": cell, "corner": corner, "code": code_digest(), "arcs": arcs_of}
    data["digest"] = _records_digest(data)
    data["kit"] = {name: pincap.file_digest(path)
                   for name, path in pincap.kit_files(build, corner, cell).items()}
    path = record_path(build, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(data, indent=1, allow_nan=False))


def read_tables(build: Path, corner: str, arc: Arc) -> dict:
    """An arc's tables from its records, checked against the code, the seal and its grid."""
    path = record_path(build, corner, arc.cell)
    again = "; run iris arcs again"
    if not path.is_file():
        raise IrisError(f"no arc records for {arc.cell} at {corner}: {path} is missing{again}")
    try:
        data = json.loads(path.read_text())
        owner, code, entry = (data["cell"], data["corner"]), data["code"], data["arcs"].get(arc.name)
        sealed = data["digest"] == _records_digest(data)
        kit_seal = data["kit"]
    except (OSError, UnicodeDecodeError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise IrisError(f"arc records {path} are garbled: {error!r}") from error
    if owner != (arc.cell, corner):
        raise IrisError(f"arc records {path} are of {owner[0]} at {owner[1]}")
    if code != code_digest():
        raise IrisError(f"arc records {path} were measured by other code{again}")
    if not sealed:
        raise IrisError(f"arc records {path} do not match their digest, so they were changed "
                        f"after iris arcs wrote them{again}")
    for name, source in pincap.kit_files(build, corner, arc.cell).items():
        if not source.is_file() or kit_seal.get(name) != pincap.file_digest(source):
            raise IrisError(f"arc records {path} were measured with another {source}{again}")
    if entry is None:
        raise IrisError(f"arc records {path} hold no arc {arc.name}{again}")
    slews, loads = grid(arc, corner)
    if entry["slews_ps"] != slews or entry["loads_ff"] != loads:
        raise IrisError(f"arc records {path}: {arc.name} was measured on another grid{again}")
    for name in (name for pair in TABLES.values() for name in pair):
        values = entry["tables"].get(name)
        if (not isinstance(values, list) or len(values) != len(slews)
                or any(len(row) != len(loads) for row in values)
                or not all(pincap._finite(value) and value > 0 for row in values for value in row)):
            raise IrisError(f"arc records {path}: {arc.name} {name} is not a full table of "
                            f"positive values")
    return entry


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
    for name in kit.ARC_TABLES:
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

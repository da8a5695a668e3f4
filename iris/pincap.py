"""Pin capacitance by charge integration"""

import hashlib
import itertools
import json
import math
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from iris import IrisError, kit, write_text
from iris.run import OPTIONS, Deck, Point, run_decks

SLEWS_PS = (5, 10, 20, 40, 80)

# A plan may add these for the end loads of long ladders, whose end slews run far slower
SLOW_SLEWS_PS = (160, 320, 640)
LIBERTY_SLEW_PS = 20

# Plan key of the slews at which only the state that sets a pin's Liberty value is measured.
# That state is known once the Liberty slew has run, so these decks run in a second round.
LIBERTY_STATE_SLEWS = "liberty_state_slews"

# Plan keys of the states that a pin measures, and of the states whose unsettled points run again
# with longer tails, each a list of state labels an edge
MEASURED_STATES = "states"
SETTLED_STATES = "settle"

# A state within this share under the Liberty state could set the written value on another run
NEAR_TIE = 0.05

START_PS = 10.0
TAIL_PS = 200.0
TAIL_DOUBLINGS = 4
HORIZON_PS = TAIL_PS * 2 ** TAIL_DOUBLINGS
UNSETTLED_MARGIN = 0.03
SETTLE_SHARE = 0.01
STEPS_PER_RAMP = 50

# A 16 ps step on a 640 ps clock edge stopped DFFHQNx2_ASAP7_75t_R CLK (fall, D=1, stored=0) at
# tt with "timestep too small", so no step is longer than this
LARGEST_STEP_PS = 4.0
HOLD = "1u"
STORAGE_BAND = (0.1, 0.9)

# Storage and held nets are forced through these only for the final state's operating point
OPEN_FORCE = "1e15"
CLOSED_FORCE = "1e3"
EDGES = ("rise", "fall")
COPIES = ("full", "held")
PACKAGE = Path(__file__).parent
CELL_TABLE = PACKAGE / "cells.toml"
SAMPLES = PACKAGE / "samples.toml"

# Files whose change can change a measured value; records carry their digest
MEASURING_CODE = ("run.py", "pincap.py", "kit.py", "templates/pincap.sp", "cells.toml")
POINT_MEASURES = ("qt", "qw", "i0", "imid", "iend")

# Charge curve of the full copy: the charge taken when the ramp passes each twentieth of the
# swing, the last one being the ramp-window charge
CURVE_STEPS = 20
RECORD_VALUES = ("total_ff", "window_ff", "tail_ps", "settle_share", "start_current_a",
                 "final_current_a", "leakage_ff")
CURVE_VALUE = "curve_ff"
HELD_VALUES = ("static_ff", "miller_ff", "static_tail_ps", "static_settle_share",
               "static_start_current_a", "static_final_current_a", "static_leakage_ff")

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass
class Latch:
    name: str
    open: str
    high: str
    low: str
    forced: str | None = None

    def free(self, levels: dict) -> bool:
        """Opaque and not set by an asynchronous pin, so it keeps whatever it stored."""
        if evaluate(self.open, levels):
            return False
        return self.forced is None or not evaluate(self.forced, levels)


@dataclass
class CellSpec:
    name: str
    inputs: list
    outputs: dict
    clocks: list = field(default_factory=list)
    latches: list = field(default_factory=list)
    group: str | None = None
    group_state: list = field(default_factory=list)
    group_attributes: dict = field(default_factory=dict)
    table: list = field(default_factory=list)
    internal: list = field(default_factory=list)
    attributes: dict = field(default_factory=dict)
    pin_attributes: dict = field(default_factory=dict)
    library: str = "seq"
    shunt: bool = True


@dataclass
class State:
    levels: dict
    stored: int | None

    @property
    def label(self) -> str:
        words = [f"{pin}={level}" for pin, level in self.levels.items()]
        if self.stored is not None:
            words.append(f"stored={self.stored}")
        return " ".join(words) or "only"


# Value types of the cell and sample tables, by the words that name them in an error

def _list_of(test):
    return lambda value: isinstance(value, list) and all(test(item) for item in value)


def _table_of(test):
    return lambda value: isinstance(value, dict) and all(test(item) for item in value.values())


def _text(value) -> bool:
    return isinstance(value, str)


def _word(value) -> bool:
    return isinstance(value, (str, bool))


VALUE_KINDS = {
    "a string": _text,
    "true or false": lambda value: isinstance(value, bool),
    "a table": lambda value: isinstance(value, dict),
    "a list of strings": _list_of(_text),
    "a list of whole picoseconds": _list_of(lambda item: type(item) is int),
    "a list of tables": _list_of(lambda item: isinstance(item, dict)),
    "a table of strings": _table_of(_text),
    "a table of strings and booleans": _table_of(_word),
    "a table of pin tables of strings and booleans": _table_of(_table_of(_word)),
    "a table of output functions": _table_of(lambda item: _text(item) or _table_of(_text)(item)),
    "a table of corner tables of state lists": _table_of(_table_of(_list_of(_text))),
}


def _check_entry(path: Path, where: str, entry, keys: dict, required=()) -> dict:
    """Refuse an entry that is no table, has an unknown key, lacks a required one or holds a
    value of the wrong type, naming the file, the entry and the key."""
    if not isinstance(entry, dict):
        raise IrisError(f"{path}: {where} is {entry!r}, not a table")
    for key in entry:
        if key not in keys:
            raise IrisError(f"{path}: {where} has unknown key '{key}' (known: {', '.join(keys)})")
    for key in required:
        if key not in entry:
            raise IrisError(f"{path}: {where} lacks key '{key}'")
    for key, value in entry.items():
        if not VALUE_KINDS[keys[key]](value):
            raise IrisError(f"{path}: {where}: key '{key}' is {value!r}, not {keys[key]}")
    return entry


def load_cells(path: Path | None = None) -> dict:
    path = Path(path or CELL_TABLE)
    cell_keys = {"inputs": "a list of strings", "outputs": "a table of output functions",
                 "clocks": "a list of strings", "latches": "a list of tables",
                 "group": "a string", "group_state": "a list of strings",
                 "group_attributes": "a table of strings", "table": "a list of strings",
                 "internal": "a list of strings", "attributes": "a table of strings and booleans",
                 "pin_attributes": "a table of pin tables of strings and booleans",
                 "library": "a string", "shunt": "true or false"}
    latch_keys = {"name": "a string", "open": "a string", "high": "a string", "low": "a string",
                  "forced": "a string"}
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"cell table {path} is unreadable: {error}") from error
    _check_entry(path, "the cell table", data, {"cell": "a table"})
    cells = {}
    for name, entry in data.get("cell", {}).items():
        where = f"cell {name}"
        _check_entry(path, where, entry, cell_keys, required=("inputs", "outputs"))
        latches = []
        for number, latch in enumerate(entry.get("latches", []), 1):
            _check_entry(path, f"{where}, latch {number}", latch, latch_keys,
                         required=("name", "open", "high", "low"))
            latches.append(Latch(**latch))
        cells[name] = CellSpec(name, **dict(entry, latches=latches))
        for pin in cells[name].pin_attributes:
            if pin not in [*cells[name].inputs, *cells[name].outputs]:
                raise IrisError(f"{path}: cell {name} gives attributes to {pin}, which is no pin of it")
    return cells


def cell_spec(name: str) -> CellSpec:
    cells = load_cells()
    if name not in cells:
        raise IrisError(f"cell {name} is not in the project's cell table")
    return cells[name]


def evaluate(expression: str, levels: dict) -> bool:
    """Evaluate a Liberty-style condition (!, &, |, *, +, parentheses) on pin levels."""
    text = expression.replace("!", " not ").replace("&", " and ").replace("*", " and ")
    text = text.replace("|", " or ").replace("+", " or ")
    names = {pin: bool(level) for pin, level in levels.items()}
    try:
        return bool(eval(text, {"__builtins__": {}}, names))
    except Exception as error:
        raise IrisError(f"condition '{expression}' cannot be evaluated on {levels}") from error


def states(spec: CellSpec, pin: str, edge: str) -> list:
    """Every static state of the other inputs and of the stored value before the ramp."""
    if pin not in spec.inputs:
        raise IrisError(f"{spec.name} has no input {pin}")
    others = [name for name in spec.inputs if name != pin]
    start = 0 if edge == "rise" else 1
    found = []
    for combination in itertools.product((0, 1), repeat=len(others)):
        levels = dict(zip(others, combination))
        every = dict(levels, **{pin: start})
        free = [latch for latch in spec.latches if latch.free(every)]
        for stored in ((0, 1) if free else (None,)):
            found.append(State(levels, stored))
    return found


def adjacent_nets(netlist: kit.CellNetlist, pin: str) -> list:
    """Drain and source nets of the devices that the pin gates, and nets coupled to it."""
    net_of = lambda node: netlist.node_net.get(node, node)
    nets = set()
    for device in netlist.devices:
        if net_of(device.gate) == pin:
            nets.update((net_of(device.drain), net_of(device.source)))
    for first, second in netlist.couplings():
        if net_of(first) == pin:
            nets.add(net_of(second))
        elif net_of(second) == pin:
            nets.add(net_of(first))
    nets -= {pin, "VDD", "VSS", "0"}
    return sorted(nets)


def held_subckt(netlist: kit.CellNetlist, pin: str) -> tuple[str, str, list]:
    name = f"{netlist.cell}__held_{pin}"
    nets = adjacent_nets(netlist, pin)
    lines = list(netlist.lines)
    header = lines[0].split()
    header[1] = name
    body = [" ".join(header)] + lines[1:-1]
    count = 0
    for net in nets:
        nodes = netlist.net_nodes(net) or [net]
        for node in nodes:
            count += 1
            body.append(f"chold{count} {node} 0 {HOLD}")
    body.append(lines[-1])
    return name, "\n".join(body), nets


def _probe_node(netlist: kit.CellNetlist, net: str) -> str:
    nodes = netlist.net_nodes(net)
    if not nodes:
        raise IrisError(f"{netlist.cell}: storage net {net} has no node in the netlist")
    gates = {device.gate for device in netlist.devices}
    for node in nodes:
        if node in gates:
            return node
    return nodes[0]


def _number(value: float) -> str:
    return f"{value:.6g}"


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    slew_low: float
    slew_high: float
    model_card: Path
    osdi: Path | None

    @classmethod
    def from_kit(cls, name: str, flavour: str = "R") -> "Corner":
        the_kit = kit.get_kit()
        header = kit.read_header(name, flavour, the_kit)
        return cls(name, header["vdd"], header["temp"], header["slew_low"], header["slew_high"],
                   the_kit.model_card(name), the_kit.osdi)


def solver_options(spec: CellSpec) -> str:
    """The solver options, without the shunt to ground for a cell that the table says fails
    with it."""
    if spec.shunt:
        return OPTIONS
    return " ".join(word for word in OPTIONS.split() if not word.startswith("rshunt="))


def build_deck(spec: CellSpec, netlist_path: Path, pin: str, corner: Corner,
               edges=EDGES, slews_ps=SLEWS_PS, copies=COPIES, require_devices: bool = True,
               only: dict | None = None, steps_per_ramp: int = STEPS_PER_RAMP,
               name: str | None = None, profile: bool = False, tail_ps: float = TAIL_PS) -> Deck:
    """Every state of the given edges and copies as parallel instances, every slew a point."""
    netlist = kit.read_cell(netlist_path, spec.name, require_devices=require_devices)
    for port in netlist.ports:
        if port.upper() not in kit.SUPPLIES and port not in spec.inputs and port not in spec.outputs:
            raise IrisError(f"{spec.name}: port {port} is neither an input nor an output")
    unknown = [word for word in (*edges, *copies) if word not in EDGES + COPIES]
    if unknown or not edges or not copies or not slews_ps:
        raise IrisError(f"{spec.name}/{pin}: a deck needs edges, copies and slews, "
                        f"not {list(edges)}, {list(copies)} and {list(slews_ps)}")
    held_name, held_text, held_nets = held_subckt(netlist, pin)
    span = corner.slew_high - corner.slew_low

    # instances
    instances = []
    for edge in edges:
        for number, state in enumerate(states(spec, pin, edge)):
            if only is not None and only.get(edge) != state.label:
                continue
            for copy, subckt in (("full", spec.name), ("held", held_name)):
                if copy not in copies:
                    continue
                label = f"{copy[0]}{edge[0]}{number}"
                ports, initial, probes = wiring(spec, netlist, pin, edge, state, label, corner,
                                                f"p_{label}")
                forced = sorted({probe["node"] for probe in probes})
                if copy == "held":
                    forced += [node for node in ((netlist.net_nodes(net) or [net])[0]
                                                 for net in held_nets) if node not in forced]
                instances.append({
                    "name": label, "copy": copy, "edge": edge, "state": state, "label": state.label,
                    "subckt": subckt, "ports": ports, "ic": initial, "probes": probes,
                    "forced": [{"name": f"{label}_{number}", "node": node}
                               for number, node in enumerate(forced)],
                    "start": _number(0 if edge == "rise" else corner.vdd),
                    "end": _number(corner.vdd if edge == "rise" else 0),
                })
    if not instances:
        raise IrisError(f"{spec.name}/{pin}: no state to measure for {only}")

    # points
    points = []
    for index, slew in enumerate(slews_ps, 1):
        ramp = slew / span
        t0, t1 = START_PS * 1e-12, (START_PS + ramp) * 1e-12
        stop = (START_PS + ramp + tail_ps) * 1e-12
        middle = (START_PS + ramp + tail_ps / 2) * 1e-12
        curve = [{"number": number, "time": _number(t0 + number / CURVE_STEPS * (t1 - t0))}
                 for number in range(1, CURVE_STEPS)]
        measures = []
        for inst in instances:
            measures += [f"{kind}_{inst['name']}" for kind in POINT_MEASURES]
            measures += [probe["name"] for probe in inst["probes"]]
            if inst["copy"] == "full":
                measures += [f"qc{step['number']}_{inst['name']}" for step in curve]
        points.append({"index": index, "slew": slew, "t0": _number(t0), "t1": _number(t1),
                       "stop": _number(stop), "middle": _number(middle),
                       "step": _number(min(ramp / steps_per_ramp, LARGEST_STEP_PS) * 1e-12),
                       "measures": measures, "curve": curve})
    final = {"index": len(points) + 1, "measures": [f"idc_{inst['name']}" for inst in instances]}
    text = TEMPLATES.get_template("pincap.sp").render(
        cell=spec.name, pin=pin, corner=corner.name, model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=solver_options(spec),
        temp=_number(corner.temp), vdd=_number(corner.vdd), hold=f"{HOLD}F", held_subckt=held_text,
        instances=instances, points=points, final=final, profile=profile,
        open_force=OPEN_FORCE, closed_force=CLOSED_FORCE)
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path) if path is not None]
    if name is None:
        name = deck_name(corner.name, spec.name, pin, edges, copies)
    return Deck(
        name=name, text=text, inputs=inputs,
        points=[Point(p["index"], f"slew {p['slew']} ps", float(p["stop"]), p["measures"])
                for p in points] + [Point(final["index"], "final state", 0.0, final["measures"],
                                          analysis="op")],
        osdi=corner.osdi,
        meta={"cell": spec.name, "pin": pin, "corner": corner.name, "vdd": corner.vdd,
              "instances": instances, "slews": list(slews_ps), "points": points,
              "held_nets": held_nets, "tail_ps": tail_ps, "span": span})


def wiring(spec: CellSpec, netlist: kit.CellNetlist, pin: str, edge: str, state: State,
           label: str, corner: Corner, pin_node: str) -> tuple[str, list, list]:
    """Port nodes of one instance in a state, the .ic of its stored value and its storage
    probes."""
    ports = []
    for port in netlist.ports:
        upper = port.upper()
        if upper == "VSS":
            ports.append("0")
        elif upper == "VDD":
            ports.append("vdd")
        elif port == pin:
            ports.append(pin_node)
        elif port in state.levels:
            ports.append("vdd" if state.levels[port] else "0")
        else:
            ports.append(f"o_{label}_{port}")
    every = dict(state.levels, **{pin: 0 if edge == "rise" else 1})
    initial, probes = [], []
    for latch in spec.latches:
        holds = state.stored is not None and latch.free(every)
        for side, net in (("h", latch.high), ("l", latch.low)):
            expected = None
            if holds:
                expected = state.stored if side == "h" else 1 - state.stored
            probes.append({"name": f"s_{label}_{latch.name}_{side}",
                           "node": _probe_node(netlist, net), "latch": latch.name,
                           "side": side, "expected": expected})

        # set one node a storage net: .ic on every piece of it stalls the operating point
        if holds:
            for net, level in ((latch.high, state.stored), (latch.low, 1 - state.stored)):
                initial.append((_probe_node(netlist, net), _number(level * corner.vdd)))
    return " ".join(ports), initial, probes


def deck_name(corner: str, cell: str, pin: str, edges=EDGES, copies=COPIES,
              state: str | None = None) -> str:
    parts = ["pincap", corner, cell, pin]
    if tuple(edges) != EDGES:
        parts.append("+".join(edges))
    if state is not None:
        parts.append(state.replace(" ", ","))
    if tuple(copies) != COPIES:
        parts.append("+".join(copies))
    return "/".join(parts)


def pin_decks(spec: CellSpec, netlist_path: Path, pin: str, corner: Corner, plan: dict) -> list:
    """A deck of the full copy over the plan's slews for each edge and state, and one of the
    held copy at the Liberty slew where the plan holds it."""
    decks = []
    omitted = {tuple(point) for point in plan.get("omit", [])}
    for edge in EDGES:
        for state in states(spec, pin, edge):
            if not measures(plan, edge, state.label):
                continue
            slews = [slew for slew in plan["slews"] if (edge, state.label, slew) not in omitted]
            runs = [(("full",), slews)]
            if plan["held"]:
                runs.append((("held",), (LIBERTY_SLEW_PS,)))
            for copies, slews in runs:
                decks.append(build_deck(
                    spec, netlist_path, pin, corner, edges=(edge,), slews_ps=slews,
                    copies=copies, only={edge: state.label},
                    name=deck_name(corner.name, spec.name, pin, (edge,), copies, state.label)))
    return decks


def records_of(deck: Deck, result: dict) -> list:
    """Turn measured charges into capacitances less the static current, hold every storage
    net to its band, and judge whether each point's charge has settled."""
    meta = deck.meta
    vdd = meta["vdd"]
    low, high = STORAGE_BAND[0] * vdd, STORAGE_BAND[1] * vdd
    final = result["points"][len(meta["slews"]) + 1]
    tail = meta["tail_ps"] * 1e-12
    by_key = {}
    for index, slew in enumerate(meta["slews"], 1):
        values = result["points"][index]
        for inst in meta["instances"]:
            sign = -1.0 if inst["edge"] == "rise" else 1.0
            state = inst["state"]
            where = (f"{meta['cell']} {meta['pin']} {inst['edge']} {inst['label']} at "
                     f"{meta['corner']}, slew {slew} ps, {inst['copy']} copy")
            for probe in inst["probes"]:
                level = values[probe["name"]]
                if low < level < high:
                    raise IrisError(f"{where}: storage net of {probe['latch']} sits at "
                                    f"{level:.3f} V, inside {STORAGE_BAND[0]:.0%} to "
                                    f"{STORAGE_BAND[1]:.0%} of VDD")
                expected = probe.get("expected")
                if expected is not None and (level >= high) != bool(expected):
                    raise IrisError(f"{where}: {probe['latch']} lost its stored value "
                                    f"(storage net at {level:.3f} V)")

            # static currents: the initial one until the ramp's middle, the final one after it
            name = inst["name"]
            ramp = slew / meta["span"] * 1e-12
            start, final_current = values[f"i0_{name}"], final[f"idc_{name}"]
            leakage = start * ramp / 2 + final_current * (ramp / 2 + tail)
            total = values[f"qt_{name}"] - leakage
            window = values[f"qw_{name}"] - (start + final_current) * ramp / 2
            share = settle_share(values[f"imid_{name}"] - final_current,
                                 values[f"iend_{name}"] - final_current, tail / 2, total, where)
            key = (inst["edge"], inst["label"], slew)
            entry = by_key.setdefault(key, {
                "cell": meta["cell"], "pin": meta["pin"], "corner": meta["corner"],
                "edge": inst["edge"], "state": inst["label"], "levels": state.levels,
                "stored": state.stored, "slew_ps": slew})
            part = {"total_ff" if inst["copy"] == "full" else "static_ff":
                    sign * total / vdd * 1e15}
            if inst["copy"] == "full":
                part["window_ff"] = sign * window / vdd * 1e15
                part[CURVE_VALUE] = [sign * charge / vdd * 1e15 for charge in
                                     curve_charges(values, name, meta["points"][index - 1],
                                                   start, final_current)] + [part["window_ff"]]
            prefix = "" if inst["copy"] == "full" else "static_"
            part.update({f"{prefix}tail_ps": meta["tail_ps"], f"{prefix}settle_share": share,
                         f"{prefix}start_current_a": start, f"{prefix}final_current_a": final_current,
                         f"{prefix}leakage_ff": sign * leakage / vdd * 1e15})
            entry.update(part)
    return list(by_key.values())


def curve_charges(values: dict, name: str, point: dict, start: float, final: float) -> list:
    """Charge of each curve step less the static current: the initial one until the ramp's
    middle and the final one after it, as for the point's own charge."""
    t0, t1 = float(point["t0"]), float(point["t1"])
    middle = (t1 - t0) / 2
    charges = []
    for step in point["curve"]:
        elapsed = float(step["time"]) - t0
        leakage = start * min(elapsed, middle) + final * max(elapsed - middle, 0.0)
        charges.append(values[f"qc{step['number']}_{name}"] - leakage)
    return charges


def settle_share(middle: float, end: float, half_tail: float, charge: float, where: str) -> float:
    """The charge still to come over the point's charge, from the excess of the source current
    over the final static current at the middle and the end of the tail.

    A decaying excess brings end * tau_d more, with tau_d from its decay over the last half
    of the tail. An excess that does not decay is charged over the whole horizon of the
    longest tail: a few pA of mismatch between the operating point and the transient's final
    state never decay, and carry nothing, so they must not fail the point forever.
    """
    if not charge:
        raise IrisError(f"{where}: the source delivered no charge beyond its static current")
    if middle and (middle > 0) == (end > 0) and 0 < abs(end) < abs(middle):
        decay = half_tail / math.log(middle / end)
    else:
        decay = HORIZON_PS * 1e-12
    return abs(end * decay / charge)


def settled(share: float) -> bool:
    return share < SETTLE_SHARE


def merged(records: list) -> list:
    """Full and held copies of one state and slew joined, with the Miller part."""
    by_key = {}
    for record in records:
        key = (record["pin"], record["edge"], record["state"], record["slew_ps"])
        entry = by_key.setdefault(key, {})
        for name, value in record.items():
            if name in entry and entry[name] != value:
                raise IrisError(f"{record['cell']} {' '.join(map(str, key))} ps: {name} was "
                                f"measured twice")
            entry[name] = value
    for entry in by_key.values():
        if "static_ff" in entry and "total_ff" in entry:
            entry["miller_ff"] = entry["total_ff"] - entry["static_ff"]
    return list(by_key.values())


def largest_states(records: list, slew_ps: float = LIBERTY_SLEW_PS, smallest: bool = False) -> dict:
    """The record of the largest (or least) state at the Liberty slew, per pin and edge."""
    values = {}
    for record in records:
        if record["slew_ps"] != slew_ps or not settled(record["settle_share"]):
            continue
        pin = values.setdefault(record["pin"], {})
        best = pin.get(record["edge"])
        if best is None or (record["total_ff"] < best["total_ff"] if smallest
                            else record["total_ff"] > best["total_ff"]):
            pin[record["edge"]] = record
    for name, pin in values.items():
        missing = [edge for edge in EDGES if edge not in pin]
        if missing:
            raise IrisError(f"pin {name} has no {missing[0]} record at {slew_ps} ps")
    return values


def liberty_values(records: list, slew_ps: float = LIBERTY_SLEW_PS) -> dict:
    """Each pin's largest state per edge, and the range from its least state."""
    largest = largest_states(records, slew_ps)
    least = largest_states(records, slew_ps, smallest=True)
    for record in records:
        if record["slew_ps"] != slew_ps or settled(record["settle_share"]):
            continue
        best = largest.get(record["pin"], {}).get(record["edge"])
        if best is None or record["total_ff"] > (1 - UNSETTLED_MARGIN) * best["total_ff"]:
            raise IrisError(
                f"{record['cell']}/{record['pin']} {record['edge']} at {record['corner']}: state "
                f"{record['state']} is unsettled at {slew_ps} ps (charges at each tail "
                f"{record['tail_charges_ff']} fF), and its last charge is not more than "
                f"{UNSETTLED_MARGIN:.0%} below the largest settled state, so the pin and edge "
                f"cannot be written")
    values = {}
    for name, pin in largest.items():
        values[name] = {edge: pin[edge]["total_ff"] for edge in EDGES}
        for edge in EDGES:
            values[name][f"{edge}_range"] = (least[name][edge]["total_ff"], pin[edge]["total_ff"])
    return values


def record_path(build: Path, corner: str, cell: str) -> Path:
    return Path(build) / "pincap" / corner / f"{cell}.json"


def code_digest() -> str:
    digest = hashlib.sha256()
    for name in MEASURING_CODE:
        digest.update(name.encode() + b"\0" + (PACKAGE / name).read_bytes() + b"\0")
    return digest.hexdigest()


# Records seal

SEALED_FIELDS = ("cell", "corner", "code", "plan", "records")
KIT_FILES = {"netlist": "cell netlist", "model_card": "model card", "osdi": "OSDI binary"}


def kit_files(build: Path, corner: str, cell: str) -> dict:
    """The files whose bytes made a cell's values at a corner, keyed as in the seal."""
    the_kit = kit.get_kit()
    return {"netlist": Path(build) / "netlists" / f"{cell}.sp",
            "model_card": the_kit.model_card(corner), "osdi": the_kit.osdi}


def file_digest(path: Path) -> str:
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def records_digest(data: dict) -> str:
    body = json.dumps({name: data[name] for name in SEALED_FIELDS}, sort_keys=True,
                      allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_records(build: Path, corner: str, cell: str, code: str, plan: dict,
                  records: list) -> Path:
    """Write a cell's records with the digest of their content and of each kit file."""
    data = {"cell": cell, "corner": corner, "code": code, "plan": plan, "records": records}
    data["digest"] = records_digest(data)
    data["kit"] = {name: file_digest(path) for name, path in kit_files(build, corner, cell).items()}
    path = record_path(build, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(data, indent=1, allow_nan=False))


def check_seal(data: dict, build: Path, path: Path) -> None:
    """The records' digest and the digest of each kit file, against what is there now."""
    again = "; run iris pincap again"
    digest, sealed = data.get("digest"), data.get("kit")
    if not isinstance(digest, str) or not isinstance(sealed, dict):
        raise IrisError(f"records {path} are not sealed (no digest of their values and kit "
                        f"files){again}")
    try:
        changed = digest != records_digest(data)
    except ValueError:
        changed = True
    if changed:
        raise IrisError(f"records {path} do not match their digest, so their values were changed "
                        f"after iris pincap wrote them{again}")

    # the cache keys on these same bytes, so iris pincap runs the changed file's decks again
    for name, source in kit_files(build, data["corner"], data["cell"]).items():
        label = KIT_FILES[name]
        if not source.is_file():
            raise IrisError(f"records {path} were measured with the {label} {source}, which is "
                            f"missing{again}")
        now = file_digest(source)
        if sealed.get(name) != now:
            raise IrisError(f"records {path} were measured with another version of the {label} "
                            f"{source} (sha256 {str(sealed.get(name))[:12]} then, {now[:12]} "
                            f"now){again}")


def check_storage(spec: CellSpec, corner: str) -> None:
    """A cell that stores a value in the kit's Liberty must name its storage nets here."""
    groups = kit.kit_storage_groups(spec.name, corner)
    if groups and not spec.latches:
        raise IrisError(f"{spec.name}: the kit's Liberty has a {groups[0]} group, but the cell "
                        f"table names no storage nets, so its stored value would go unset")


def unique_cells(cells: list) -> list:
    seen = set()
    for cell in cells:
        if cell in seen:
            raise IrisError(f"cell {cell} is named twice")
        seen.add(cell)
    return list(cells)


# Samples and plans

@dataclass
class Sample:
    name: str
    cells: list
    corners: list
    slews: list
    held: bool
    more: list
    less: list = field(default_factory=list)
    liberty_state_slews: list = field(default_factory=list)
    committed: dict = field(default_factory=dict)
    committed_only: list = field(default_factory=list)

    def plan(self, cell: str, corner: str, spec: CellSpec) -> dict:
        """Slews and held copies of every input of a cell at one corner."""
        plan = {pin: {"slews": list(self.slews), "held": self.held} for pin in spec.inputs}
        for extra in self.more:
            for pin in self._pins(extra, cell, corner, plan):
                if "slews" in extra:
                    plan[pin]["slews"] = sorted(set(plan[pin]["slews"]) | set(extra["slews"]))
                if extra.get("held"):
                    plan[pin]["held"] = True
        for number, omitted in enumerate(self.less, 1):
            for pin in self._pins(omitted, cell, corner, plan):
                chosen = set(omit_points(spec, pin, omitted, plan[pin]["slews"],
                                         f"sample {self.name}, less entry {number}"))
                chosen |= {tuple(point) for point in plan[pin].get("omit", [])}
                plan[pin]["omit"] = [list(point) for point in sorted(chosen)]
        for entry in plan.values():
            extra = sorted(set(self.liberty_state_slews) - set(entry["slews"]))
            if extra:
                entry[LIBERTY_STATE_SLEWS] = extra

        # the committed states: settled at every corner that lists them, and alone where
        # the sample measures no other
        listed = self.committed.get(corner)
        if listed is not None:
            for pin, entry in plan.items():
                chosen = {edge: list(listed[f"{cell}/{pin}/{edge}"]) for edge in EDGES}
                entry[SETTLED_STATES] = chosen
                if corner in self.committed_only:
                    entry[MEASURED_STATES] = {edge: list(labels) for edge, labels in chosen.items()}
        return check_plan(spec, plan, f"sample {self.name}")

    def _pins(self, entry: dict, cell: str, corner: str, plan: dict) -> list:
        if corner not in entry.get("corners", self.corners):
            return []
        pins = []
        for name in entry.get("pins", []):
            owner, _, pin = name.partition("/")
            if owner != cell:
                continue
            if pin not in plan:
                raise IrisError(f"sample {self.name}: {cell} has no input {pin}")
            pins.append(pin)
        return pins


def load_sample(name: str, path: Path | None = None) -> Sample:
    """One sample of the table, once every sample in it has passed its checks."""
    path = Path(path or SAMPLES)

    # keys of a sample and of its more and less entries
    sample_keys = {"cells": "a list of strings", "corners": "a list of strings",
                   "slews": "a list of whole picoseconds", "held": "true or false",
                   "more": "a list of tables", "less": "a list of tables",
                   LIBERTY_STATE_SLEWS: "a list of whole picoseconds",
                   "committed": "a table of corner tables of state lists",
                   "committed_only": "a list of strings"}
    sample_required = ("cells", "corners", "slews", "held")
    more_keys = {"corners": "a list of strings", "pins": "a list of strings",
                 "slews": "a list of whole picoseconds", "held": "true or false"}
    more_required = ("pins",)
    less_keys = {"corners": "a list of strings", "pins": "a list of strings",
                 "slews": "a list of whole picoseconds", "states": "a list of strings",
                 "when": "a string"}
    less_required = ("pins", "slews")


    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"sample table {path} is unreadable: {error}") from error

    def known_corners(where: str, corners: list) -> None:
        for corner in corners:
            if corner not in kit.CORNER_CARDS:
                raise IrisError(f"{path}: {where}: key 'corners' names unknown corner '{corner}' "
                                f"(known: {', '.join(kit.CORNER_CARDS)})")

    samples = {}
    for label, entry in data.items():
        where = f"sample {label}"
        _check_entry(path, where, entry, sample_keys, sample_required)
        known_corners(where, entry["corners"])
        for kind, keys, required in (("more", more_keys, more_required),
                                     ("less", less_keys, less_required)):
            for number, extra in enumerate(entry.get(kind, []), 1):
                part = f"{where}, {kind} entry {number}"
                _check_entry(path, part, extra, keys, required)
                known_corners(part, extra.get("corners", []))
                for pin in extra["pins"]:
                    owner, slash, input_name = pin.partition("/")
                    if not slash or not input_name:
                        raise IrisError(f"{path}: {part}: key 'pins' names '{pin}', which is not "
                                        f"CELL/PIN")
                    if owner not in entry["cells"]:
                        raise IrisError(f"{path}: {part}: key 'pins' names {pin}, whose cell it "
                                        f"does not hold")
        committed = entry.get("committed", {})
        known_corners(f"{where}, key 'committed'", list(committed))
        for corner, lists in committed.items():
            check_committed(path, f"{where}, committed states at {corner}", entry["cells"], lists)
        for corner in entry.get("committed_only", []):
            if corner not in committed:
                raise IrisError(f"{path}: {where}: key 'committed_only' names {corner}, which "
                                f"has no committed states")
        samples[label] = Sample(label, entry["cells"], entry["corners"], entry["slews"],
                                entry["held"], entry.get("more", []), entry.get("less", []),
                                entry.get(LIBERTY_STATE_SLEWS, []), committed,
                                entry.get("committed_only", []))
    if name not in samples:
        raise IrisError(f"sample '{name}' is not in {path} (known: {', '.join(sorted(samples))})")
    return samples[name]


def check_committed(path: Path, where: str, cells: list, lists: dict) -> None:
    """Every pin and edge of the cells named once, CELL/PIN/EDGE, with its own states."""
    specs = load_cells()
    wanted = {f"{cell}/{pin}/{edge}": cell for cell in cells if cell in specs
              for pin in specs[cell].inputs for edge in EDGES}
    for name, labels in lists.items():
        if name not in wanted:
            raise IrisError(f"{path}: {where}: '{name}' is no CELL/PIN/EDGE of the sample's cells")
        cell, pin, edge = name.split("/")
        known = {state.label for state in states(specs[cell], pin, edge)}
        unknown = [label for label in labels if label not in known]
        if unknown or not labels or len(set(labels)) != len(labels):
            raise IrisError(f"{path}: {where}: {name} names {labels}, not its own states once "
                            f"each{f' ({unknown[0]!r} is none)' if unknown else ''}")
    missing = sorted(set(wanted) - set(lists))
    if missing:
        raise IrisError(f"{path}: {where}: {missing[0]} has no states"
                        f"{f' ({len(missing)} pin edges in all)' if len(missing) > 1 else ''}")


def omit_points(spec: CellSpec, pin: str, entry: dict, slews: list, where: str) -> list:
    """Edge, state and slew of every point that a less entry leaves out of one pin.

    An entry names states by label or by a condition on the other inputs, never a whole pin,
    so the state that sets a pin's Liberty value keeps its records at every other slew.
    """
    if ("states" in entry) == ("when" in entry):
        raise IrisError(f"{where}: a less entry names its states by 'states' or by 'when', "
                        f"exactly one of the two")
    if LIBERTY_SLEW_PS in entry["slews"]:
        raise IrisError(f"{where}: the Liberty slew of {LIBERTY_SLEW_PS} ps is never left out")
    points, named = [], set()
    for edge in EDGES:
        for state in states(spec, pin, edge):
            if "states" in entry:
                chosen = state.label in entry["states"]
            else:
                chosen = evaluate(entry["when"], state.levels)
            if chosen:
                named.add(state.label)
                points += [(edge, state.label, slew) for slew in entry["slews"] if slew in slews]
    unknown = sorted(set(entry.get("states", [])) - named)
    if unknown:
        raise IrisError(f"{where}: {spec.name}/{pin} has no state '{unknown[0]}'")
    if not points:
        raise IrisError(f"{where}: it leaves out no point of {spec.name}/{pin}")
    return points


def check_plan(spec: CellSpec, plan, where: str) -> dict:
    """Every input, at least the Liberty slew, known slews only, held as true or false."""
    if not isinstance(plan, dict) or sorted(plan) != sorted(spec.inputs):
        pins = sorted(plan) if isinstance(plan, dict) else plan
        raise IrisError(f"{where}: the plan of {spec.name} covers {pins}, not its inputs "
                        f"{sorted(spec.inputs)}")
    for pin, entry in plan.items():
        slews = entry.get("slews") if isinstance(entry, dict) else None
        held = entry.get("held") if isinstance(entry, dict) else None
        if (not isinstance(slews, list) or not isinstance(held, bool)
                or not all(isinstance(slew, int) and not isinstance(slew, bool) for slew in slews)):
            raise IrisError(f"{where}: the plan of {spec.name}/{pin} is garbled: {entry!r}")
        known = SLEWS_PS + SLOW_SLEWS_PS
        if LIBERTY_SLEW_PS not in slews or not set(slews) <= set(known) or len(set(slews)) != len(slews):
            raise IrisError(f"{where}: the plan of {spec.name}/{pin} has slews {slews}, which must "
                            f"hold {LIBERTY_SLEW_PS} ps and only {list(known)}")
        unknown = sorted(set(entry) - {"slews", "held", "omit", LIBERTY_STATE_SLEWS,
                                       MEASURED_STATES, SETTLED_STATES})
        if unknown:
            raise IrisError(f"{where}: the plan of {spec.name}/{pin} has unknown key {unknown[0]}")
        extra = entry.get(LIBERTY_STATE_SLEWS)
        if extra is not None and (
                not isinstance(extra, list) or not extra or extra != sorted(set(extra))
                or not all(type(slew) is int and slew in SLEWS_PS and slew not in slews
                           for slew in extra)):
            raise IrisError(f"{where}: the plan of {spec.name}/{pin} measures its Liberty state "
                            f"at {extra!r}, which must be slews of {list(SLEWS_PS)} in order "
                            f"that the pin does not already measure in every state")
        labels = {(edge, state.label) for edge in EDGES for state in states(spec, pin, edge)}
        for key in (MEASURED_STATES, SETTLED_STATES):
            chosen = entry.get(key)
            if chosen is None:
                continue
            if not isinstance(chosen, dict) or sorted(chosen) != sorted(EDGES) or not all(
                    isinstance(items, list) and items and len(set(items)) == len(items)
                    and all((edge, item) in labels for item in items)
                    for edge, items in chosen.items()):
                raise IrisError(f"{where}: the plan of {spec.name}/{pin} has {key} {chosen!r}, "
                                f"which must name some of its own states on each edge, once each")
            if key == SETTLED_STATES and not all(measures(entry, edge, item)
                                                 for edge, items in chosen.items()
                                                 for item in items):
                raise IrisError(f"{where}: the plan of {spec.name}/{pin} settles states that it "
                                f"does not measure")
        for point in entry.get("omit", []):
            if (not isinstance(point, list) or len(point) != 3 or tuple(point[:2]) not in labels
                    or point[2] not in slews or point[2] == LIBERTY_SLEW_PS):
                raise IrisError(f"{where}: the plan of {spec.name}/{pin} leaves out {point!r}, "
                                f"which is no point of its states and slews other than "
                                f"{LIBERTY_SLEW_PS} ps")
    return plan


def full_plan(spec: CellSpec) -> dict:
    return {pin: {"slews": list(SLEWS_PS), "held": True} for pin in spec.inputs}


def with_slews(spec: CellSpec, plan: dict, pin: str, slews: list, where: str) -> dict:
    """A copy of a plan in which one pin also runs the given slews."""
    known = SLEWS_PS + SLOW_SLEWS_PS
    if pin not in spec.inputs:
        raise IrisError(f"{where}: {spec.name} has no input {pin}")
    for slew in slews:
        if not _finite(slew) or not slew > 0:
            raise IrisError(f"{where}: slew {slew!r} ps is not a finite number above zero")
        if slew not in known:
            raise IrisError(f"{where}: slew {slew:g} ps is not one that a plan runs "
                            f"({', '.join(map(str, known))} ps)")
    plan = json.loads(json.dumps(plan))
    plan[pin]["slews"] = sorted(set(plan[pin]["slews"]) | {int(slew) for slew in slews})
    return check_plan(spec, plan, where)


def dropped_slews(old: dict, new: dict) -> dict:
    """The slews of each pin that the old plan ran and the new one does not."""
    return {pin: sorted(set(entry["slews"]) - set(new.get(pin, {}).get("slews", [])))
            for pin, entry in old.items()
            if set(entry["slews"]) - set(new.get(pin, {}).get("slews", []))}


def characterise(cells: list, corners: list, build: Path, workers: int = 2, progress=None,
                 sample: Sample | None = None, plans: dict | None = None) -> dict:
    """Measure every input of the given cells at each corner and write their records.

    A plan given for a corner and cell stands in place of the sample's.
    """
    build = Path(build)
    specs = load_cells()
    decks, chosen, netlists, corners_of = [], {}, {}, {}
    for corner_name in corners:
        for cell in unique_cells(cells):
            if cell not in specs:
                raise IrisError(f"cell {cell} is not in the project's cell table")
            spec = specs[cell]
            check_storage(spec, corner_name)
            if cell not in netlists:
                netlists[cell] = kit.write_netlist(cell, build / "netlists")
            netlist = netlists[cell]
            corner = Corner.from_kit(corner_name, kit.flavour_of(cell))
            corners_of[corner_name, cell] = corner
            plan = (plans or {}).get((corner_name, cell))
            if plan is None:
                plan = sample.plan(cell, corner_name, spec) if sample else full_plan(spec)
            chosen[corner_name, cell] = check_plan(spec, plan,
                                                   f"the plan of {cell} at {corner_name}")

            # name the slews that the records there ran and these will not
            if progress:
                for pin, slews in dropped_slews(earlier_plan(build, corner_name, cell),
                                                plan).items():
                    progress(f"{cell} at {corner_name}: the new plan leaves out {pin} at "
                             f"{', '.join(map(str, slews))} ps, which the records there held")
            for pin in spec.inputs:
                decks += pin_decks(spec, netlist, pin, corner, plan[pin])
    if progress:
        progress(f"{len(decks)} decks, {sum(len(deck.points) for deck in decks)} points, "
                 f"{workers} workers")
    results = run_decks(decks, build, workers, progress)
    parts = {}
    for deck, result in zip(decks, results):
        for record in records_of(deck, result):
            parts[_part_key(deck, record)] = record
    retried = settle(parts, specs, netlists, corners_of, build, workers, progress, plans=chosen)

    # second round: the Liberty state of each pin and edge at its plan's other slews
    second = liberty_state_decks(parts, specs, netlists, corners_of, chosen)
    if second:
        if progress:
            progress(f"{len(second)} decks of the Liberty states at their other slews, "
                     f"{sum(len(deck.points) for deck in second)} points")
        more = {}
        for deck, result in zip(second, run_decks(second, build, workers, progress)):
            results.append(result)
            for record in records_of(deck, result):
                more[_part_key(deck, record)] = record
        again = settle(more, specs, netlists, corners_of, build, workers, progress)
        parts.update(more)
        decks += second
        for name in ("decks", "points", "cached", "longer", "left"):
            retried[name] += again[name]
        retried["unsettled"] += again["unsettled"]
    measured = {key: [] for key in chosen}
    for key, record in parts.items():
        measured[key[0], key[1]].append(record)
    code = code_digest()
    written = {}
    for (corner_name, cell), records in measured.items():
        records = merged(records)
        plan = chosen[corner_name, cell]
        path = record_path(build, corner_name, cell)
        check_records(specs[cell], corner_name, records, plan, str(path))
        path.parent.mkdir(parents=True, exist_ok=True)
        write_records(build, corner_name, cell, code, plan, records)
        written[corner_name, cell] = records
    return {"decks": len(decks) + retried["decks"],
            "points": sum(len(deck.points) for deck in decks) + retried["points"],
            "cached": sum(1 for result in results if result["cached"]) + retried["cached"],
            "records": written, "longer_tails": retried["longer"],
            "unsettled": retried["unsettled"], "left": retried["left"]}


def liberty_state_decks(parts: dict, specs: dict, netlists: dict, corners: dict,
                        plans: dict) -> list:
    """A deck of the full copy for each pin and edge whose plan measures its Liberty state at
    more slews, in the state that is largest at the Liberty slew."""
    decks = []
    for (corner_name, cell), plan in plans.items():
        for pin, entry in plan.items():
            slews = entry.get(LIBERTY_STATE_SLEWS)
            if not slews:
                continue
            records = [record for key, record in parts.items()
                       if key[:3] == (corner_name, cell, pin) and key[5] == "full"]
            try:
                largest = largest_states(records)[pin]
            except (IrisError, KeyError) as error:
                raise IrisError(f"{cell}/{pin} at {corner_name}: no Liberty state to measure at "
                                f"{slews} ps ({error})") from error
            for edge in EDGES:
                state = largest[edge]["state"]
                name = deck_name(corner_name, cell, pin, (edge,), ("full",), state) + "/liberty"
                decks.append(build_deck(specs[cell], netlists[cell], pin,
                                        corners[corner_name, cell], edges=(edge,),
                                        slews_ps=slews, copies=("full",), only={edge: state},
                                        name=name))
    return decks


def _part_key(deck: Deck, record: dict) -> tuple:
    meta = deck.meta
    copy = "full" if "total_ff" in record else "held"
    return (meta["corner"], meta["cell"], meta["pin"], record["edge"], record["state"], copy,
            record["slew_ps"])


def _unsettled(record: dict) -> bool:
    prefix = "" if "total_ff" in record else "static_"
    return not settled(record[f"{prefix}settle_share"])


def settle(parts: dict, specs: dict, netlists: dict, corners: dict, build: Path, workers: int,
           progress=None, require_devices: bool = True, plans: dict | None = None) -> dict:
    """Run every unsettled point again with its tail doubled, at most TAIL_DOUBLINGS times, and
    keep the charge of the first tail where it settles. A point unsettled at the last tail
    keeps its charge at each tail.

    Where a plan of plans names the states to settle, an unsettled point of another state
    keeps its first tail and its charge there.
    """
    history, left = {}, 0
    for key, record in parts.items():
        if not _unsettled(record):
            continue
        plan = (plans or {}).get(key[:2], {}).get(key[2], {})
        if settles(plan, key[3], key[4]):
            history[key] = {record.get("tail_ps", record.get("static_tail_ps")): record}
            continue
        prefix, value = ("", "total_ff") if key[5] == "full" else ("static_", "static_ff")
        record[f"{prefix}tail_charges_ff"] = [[record[f"{prefix}tail_ps"], record[value]]]
        left += 1
    if left and progress:
        progress(f"{left} points unsettled at {TAIL_PS:g} ps in states that no committed value "
                 f"reads, kept at that tail")
    counts = {"decks": 0, "points": 0, "cached": 0, "longer": 0, "unsettled": [], "left": left}
    for doubling in range(1, TAIL_DOUBLINGS + 1):
        waiting = sorted(key for key in history if _unsettled(parts[key]))
        if not waiting:
            break
        tail = TAIL_PS * 2 ** doubling
        groups = {}
        for key in waiting:
            groups.setdefault(key[:6], []).append(key[6])
        decks = []
        for (corner_name, cell, pin, edge, state, copy), slews in sorted(groups.items()):
            name = deck_name(corner_name, cell, pin, (edge,), (copy,), state) + f"/tail{tail:g}"
            decks.append(build_deck(specs[cell], netlists[cell], pin, corners[corner_name, cell],
                                    edges=(edge,),
                                    slews_ps=sorted(slews), copies=(copy,), only={edge: state},
                                    name=name, tail_ps=tail, require_devices=require_devices))
        if progress:
            progress(f"{len(waiting)} points unsettled, running them again with a {tail:g} ps "
                     f"tail in {len(decks)} decks")
        results = run_decks(decks, build, workers, progress)
        counts["decks"] += len(decks)
        counts["points"] += sum(len(deck.points) for deck in decks)
        counts["cached"] += sum(1 for result in results if result["cached"])
        for deck, result in zip(decks, results):
            for record in records_of(deck, result):
                key = _part_key(deck, record)
                history[key][tail] = record
                parts[key] = record
    for key, tails in history.items():
        record = parts[key]
        if not _unsettled(record):
            counts["longer"] += 1
            continue
        prefix = "" if key[5] == "full" else "static_"
        value = f"{prefix}total_ff" if key[5] == "full" else "static_ff"
        record[f"{prefix}tail_charges_ff"] = [[tail, tails[tail][value]] for tail in sorted(tails)]
        counts["unsettled"].append(key)
    return counts


def expected_records(spec: CellSpec, plan: dict) -> dict:
    """Pin, edge, state and slew of every record that a plan measures, and whether it holds
    the static and Miller parts."""
    return {(pin, edge, state.label, slew): plan[pin]["held"] and slew == LIBERTY_SLEW_PS
            for pin in spec.inputs for edge in EDGES
            for state in states(spec, pin, edge) for slew in plan[pin]["slews"]
            if [edge, state.label, slew] not in plan[pin].get("omit", [])
            and measures(plan[pin], edge, state.label)}


def measures(entry: dict, edge: str, state: str) -> bool:
    """Whether a pin's plan measures a state, which every plan does unless it names its states."""
    chosen = entry.get(MEASURED_STATES)
    return chosen is None or state in chosen[edge]


def settles(entry: dict, edge: str, state: str) -> bool:
    """Whether a pin's plan runs an unsettled point of a state again with longer tails."""
    chosen = entry.get(SETTLED_STATES)
    return chosen is None or state in chosen[edge]


def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_records(spec: CellSpec, corner: str, records: list, plan: dict, where: str) -> None:
    """Every record that the plan measures, once, with finite values, and the Liberty state of
    each pin and edge at the slews that its plan adds for that state alone."""
    check_plan(spec, plan, where)
    expected = expected_records(spec, plan)
    extra_slews = {pin: entry.get(LIBERTY_STATE_SLEWS, []) for pin, entry in plan.items()}
    found = set()
    for record in records:
        if not isinstance(record, dict):
            raise IrisError(f"{where}: a record is {type(record).__name__}, not a table")
        try:
            key = (record["pin"], record["edge"], record["state"], record["slew_ps"])
            cell, at = record["cell"], record["corner"]
        except KeyError as error:
            raise IrisError(f"{where}: a record lacks {error}") from error
        if not all(isinstance(part, str) for part in key[:3]) or isinstance(key[3], (bool, list, dict)):
            raise IrisError(f"{where}: a record's pin, edge, state or slew is garbled: {key!r}")
        name = f"{key[0]} {key[1]} {key[2]} at {key[3]} ps"
        if (cell, at) != (spec.name, corner):
            raise IrisError(f"{where}: record {name} is of {cell} at {at}")
        if key in found:
            raise IrisError(f"{where}: record {name} stands twice")
        found.add(key)
        if key not in expected and key[3] not in extra_slews.get(key[0], []):
            continue
        held = expected.get(key, False)
        wanted = RECORD_VALUES + (HELD_VALUES if held else ())
        for label in RECORD_VALUES + HELD_VALUES:
            if label in wanted and label not in record:
                raise IrisError(f"{where}: record {name} lacks '{label}'")
            if label in wanted and not _finite(record[label]):
                raise IrisError(f"{where}: record {name} has {label} {record[label]!r}")
            if label not in wanted and label in record:
                raise IrisError(f"{where}: record {name} has {label}, which its plan does not measure")
        check_curve(record, f"{where}: record {name}")
        kept = not settles(plan.get(key[0], {}), key[1], key[2])
        for prefix in ("", "static_") if held else ("",):
            check_settled(record, prefix, f"{where}: record {name}", kept)
    _refuse_first(where, set(expected) - found, "missing")
    unplanned = found - set(expected)
    _refuse_first(where, {key for key in unplanned if key[3] not in extra_slews.get(key[0], [])},
                   "not measured by the plan")

    # the Liberty state alone at the slews that the plan adds for it
    planned = [record for record in records
               if (record["pin"], record["edge"], record["state"], record["slew_ps"]) in expected]
    liberty_state = liberty_state_records(planned, extra_slews, where)
    for pin, edge, state, slew in sorted(unplanned - liberty_state, key=str):
        chosen = next((key[2] for key in liberty_state if key[:2] == (pin, edge)), "of no edge")
        raise IrisError(f"{where}: record {pin} {edge} {state} at {slew} ps is of another state "
                        f"than the Liberty state ({chosen}), the only state that the plan "
                        f"measures at {slew} ps")
    _refuse_first(where, liberty_state - found, "missing from the Liberty state's slews")


def _refuse_first(where: str, keys: set, label: str) -> None:
    if keys:
        pin, edge, state, slew = sorted(keys, key=str)[0]
        raise IrisError(f"{where}: record {pin} {edge} {state} at {slew} ps is {label}"
                        f"{f' ({len(keys)} in all)' if len(keys) > 1 else ''}")


def liberty_state_records(records: list, extra_slews: dict, where: str) -> set:
    """Pin, edge, state and slew of each record that a plan adds for the Liberty state alone,
    that state being the largest at the Liberty slew."""
    keys = set()
    for pin, slews in sorted(extra_slews.items()):
        if not slews:
            continue
        try:
            largest = largest_states([record for record in records if record["pin"] == pin])[pin]
        except (IrisError, KeyError) as error:
            raise IrisError(f"{where}: pin {pin} has no Liberty state at {LIBERTY_SLEW_PS} ps "
                            f"({error})") from error
        keys |= {(pin, edge, largest[edge]["state"], slew) for edge in EDGES for slew in slews}
    return keys


def check_curve(record: dict, where: str) -> None:
    """A charge curve of every step, finite, ending on the ramp-window charge."""
    curve = record.get(CURVE_VALUE)
    if not isinstance(curve, list) or len(curve) != CURVE_STEPS \
            or not all(_finite(value) for value in curve):
        raise IrisError(f"{where} has no charge curve of {CURVE_STEPS} finite values: {curve!r}")
    if curve[-1] != record["window_ff"]:
        raise IrisError(f"{where}: its charge curve ends at {curve[-1]!r} fF, not on its "
                        f"ramp-window charge of {record['window_ff']!r} fF")


def check_settled(record: dict, prefix: str, where: str, kept: bool = False) -> None:
    """A settled point with its tail, or an unsettled one at the last tail with its charge at
    each tail. A kept point, of a state that its plan does not settle, may also stand
    unsettled at the first tail with its charge there."""
    tails = [TAIL_PS * 2 ** doubling for doubling in range(TAIL_DOUBLINGS + 1)]
    share, tail = record[f"{prefix}settle_share"], record[f"{prefix}tail_ps"]
    history = record.get(f"{prefix}tail_charges_ff")
    if tail not in tails or share < 0:
        raise IrisError(f"{where} has {prefix}tail_ps {tail!r} and {prefix}settle_share "
                        f"{share!r}")
    if settled(share):
        if history is not None:
            raise IrisError(f"{where} settled but carries {prefix}tail_charges_ff")
        return
    value = record.get("total_ff" if not prefix else "static_ff")
    if kept and tail == tails[0] and history == [[tail, value]]:
        return
    if tail != tails[-1] or not isinstance(history, list) or [
            item[0] if isinstance(item, list) and len(item) == 2 else None
            for item in history] != tails or not all(_finite(item[1]) for item in history):
        raise IrisError(f"{where} is unsettled ({prefix}settle_share {share:.3g}) without a "
                        f"charge at every tail to {tails[-1]:g} ps")


def read_records(build: Path, corner: str, cell: str) -> list:
    """A cell's records, checked against the cell table, their plan, the measuring code and
    their seal."""
    return read_sealed(build, corner, cell)["records"]


def read_plan(build: Path, corner: str, cell: str) -> dict:
    """The plan of a cell's records, once the records pass every check of read_records."""
    return read_sealed(build, corner, cell)["plan"]


def earlier_plan(build: Path, corner: str, cell: str) -> dict:
    """The plan of the records there, or none where no reader would take them."""
    try:
        return read_plan(build, corner, cell)
    except IrisError:
        return {}


def read_sealed(build: Path, corner: str, cell: str) -> dict:
    path = record_path(build, corner, cell)
    if not path.is_file():
        raise IrisError(f"no measured records for {cell} at {corner}: {path} is missing")
    try:
        data = json.loads(path.read_text())
        records, code, plan = data["records"], data["code"], data["plan"]
        owner = (data["cell"], data["corner"])
    except KeyError as error:
        raise IrisError(f"records {path} are garbled: they lack the field {error}") from error
    except (OSError, UnicodeDecodeError, ValueError, TypeError) as error:
        raise IrisError(f"records {path} are garbled: {error}") from error
    if owner != (cell, corner):
        raise IrisError(f"records {path} are of {owner[0]} at {owner[1]}, not {cell} at {corner}")
    if code != code_digest():
        raise IrisError(f"records {path} were measured by other code (digest {str(code)[:12]}, "
                        f"the current code's {code_digest()[:12]}); run iris pincap again")
    if not isinstance(records, list) or not records:
        raise IrisError(f"records {path} are empty")
    check_records(cell_spec(cell), corner, records, plan, str(path))
    check_seal(data, build, path)
    return data


# Committed states

STATE_COLUMNS = ("cell", "pin", "edge", "state", "total_ff", "settled")
GENERATED = "# Generated by iris states list"
GENERATED_END = "# End of the lists of iris states list"


def state_path(folder: Path, corner: str) -> Path:
    return Path(folder) / f"states_{corner}.csv"


def state_rows(cell: str, records: list) -> list:
    """Every state of every pin and edge of a cell at the Liberty slew, in the order of states."""
    spec = cell_spec(cell)
    found = {(record["pin"], record["edge"], record["state"]): record for record in records
             if record["slew_ps"] == LIBERTY_SLEW_PS}
    rows = []
    for pin in spec.inputs:
        for edge in EDGES:
            for state in states(spec, pin, edge):
                record = found.get((pin, edge, state.label))
                if record is None:
                    raise IrisError(f"{cell}/{pin} {edge} {state.label} has no record at "
                                    f"{LIBERTY_SLEW_PS} ps, so the committed states need "
                                    f"records of every state")
                rows.append({"cell": cell, "pin": pin, "edge": edge, "state": state.label,
                             "total_ff": f"{record['total_ff']:.6f}",
                             "settled": "yes" if settled(record["settle_share"]) else "no"})
    return rows


def write_state_file(path: Path, rows: list, command: str) -> Path:
    lines = [f"# Written by {command} from the records of iris pincap --sample run; iris states "
             f"list reads it", ",".join(STATE_COLUMNS)]
    for row in rows:
        if any("," in row[column] for column in STATE_COLUMNS):
            raise IrisError(f"{row['cell']}/{row['pin']} {row['state']}: a comma in a field")
        lines.append(",".join(row[column] for column in STATE_COLUMNS))
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    return write_text(Path(path), "\n".join(lines) + "\n")


def read_state_file(path: Path) -> list:
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise IrisError(f"committed states {path} are unreadable: {error.strerror or error}; "
                        f"make lib writes them") from error
    if len(lines) < 3 or not lines[0].startswith("# Written by iris states record") \
            or lines[1] != ",".join(STATE_COLUMNS):
        raise IrisError(f"committed states {path} lack the line of iris states record or the "
                        f"columns {','.join(STATE_COLUMNS)}")
    rows = []
    for number, line in enumerate(lines[2:], 3):
        fields = line.split(",")
        try:
            row = dict(zip(STATE_COLUMNS, fields, strict=True))
            row["total_ff"] = float(row["total_ff"])
        except ValueError as error:
            raise IrisError(f"{path}, line {number}: {line!r} is garbled ({error})") from error
        if row["edge"] not in EDGES or row["settled"] not in ("yes", "no") \
                or not math.isfinite(row["total_ff"]):
            raise IrisError(f"{path}, line {number}: {line!r} is garbled")
        rows.append(row)
    return rows


def committed_states(rows: list) -> dict:
    """The states of each CELL/PIN/EDGE that hold or could hold a committed value: the Liberty
    state, the least state and every state within NEAR_TIE under the Liberty state."""
    groups = {}
    for row in rows:
        groups.setdefault(f"{row['cell']}/{row['pin']}/{row['edge']}", []).append(row)
    chosen = {}
    for name, group in groups.items():
        steady = [row for row in group if row["settled"] == "yes"]
        if not steady:
            raise IrisError(f"{name}: no state settled at {LIBERTY_SLEW_PS} ps")
        largest = max(row["total_ff"] for row in steady)
        least = min(row["total_ff"] for row in steady)
        chosen[name] = [row["state"] for row in group
                        if row["total_ff"] >= (1 - NEAR_TIE) * largest
                        or (row["settled"] == "yes" and row["total_ff"] in (largest, least))]
    return chosen


def committed_block(lists: dict, sources: list) -> str:
    """The committed states of each corner as tables of the ci sample."""
    names = [str(source) for source in sources]
    listed = names[0] if len(names) == 1 else f"{', '.join(names[:-1])} and {names[-1]}"
    text = (f"{GENERATED} from {listed}, which make lib writes. Run the command again in place "
            f"of editing these tables. Each pin and edge names its Liberty state, its least "
            f"state and every state within {NEAR_TIE * 100:g} % under the Liberty state at "
            f"{LIBERTY_SLEW_PS} ps. Only these states run longer tails, and at the corners of "
            f"committed_only no other state is measured.")
    lines = textwrap.wrap(text, 98, initial_indent="", subsequent_indent="# ",
                          break_on_hyphens=False)
    for corner, chosen in lists.items():
        lines.append(f"[ci.committed.{corner}]")
        for name, labels in sorted(chosen.items()):
            words = [f'"{label}"' for label in labels]
            line = f'"{name}" = [{", ".join(words)}]'
            if len(line) <= 100:
                lines.append(line)
                continue
            lines.append(f'"{name}" = [')
            row = "    "
            for word in words:
                if len(row) + len(word) + 2 > 100:
                    lines.append(row.rstrip())
                    row = "    "
                row += word + ", "
            lines += [row.rstrip().rstrip(","), "]"]
        lines.append("")
    lines.append(GENERATED_END)
    return "\n".join(lines) + "\n"


def with_committed_block(text: str, block: str) -> str:
    """The sample table with its generated block replaced, or added at its end."""
    start = text.find(GENERATED)
    if start < 0:
        return text.rstrip("\n") + "\n\n" + block
    end = text.find(GENERATED_END, start)
    if end < 0:
        raise IrisError(f"the sample table has '{GENERATED}' without '{GENERATED_END}'")
    return text[:start] + block + text[end + len(GENERATED_END) + 1:]

"""Pin capacitance by charge integration"""

import dataclasses
import hashlib
import itertools
import json
import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

import jinja2

from iris import IrisError, kit, write_text
from iris.run import OPTIONS, Deck, Point, run_decks

SLEWS_PS = (5, 10, 20, 40, 80)
LIBERTY_SLEW_PS = 20
START_PS = 10.0
TAIL_PS = 200.0
STEPS_PER_RAMP = 50
HOLD = "1u"
STORAGE_BAND = (0.1, 0.9)
END_SHARE = 0.01
EDGES = ("rise", "fall")
COPIES = ("full", "held")
PACKAGE = Path(__file__).parent
CELL_TABLE = PACKAGE / "cells.toml"
SAMPLES = PACKAGE / "samples.toml"

# Files whose change can change a measured value; records carry their digest
MEASURING_CODE = ("run.py", "pincap.py", "kit.py", "templates/pincap.sp", "cells.toml")
RECORD_VALUES = ("total_ff", "window_ff", "end_share")
HELD_VALUES = ("static_ff", "miller_ff")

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


def load_cells(path: Path | None = None) -> dict:
    path = Path(path or CELL_TABLE)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"cell table {path} is unreadable: {error}") from error
    cells = {}
    known = {item.name for item in dataclasses.fields(CellSpec)} - {"name"}
    for name, entry in data.get("cell", {}).items():
        if not isinstance(entry, dict):
            raise IrisError(f"{path}: cell {name} is {entry!r}, not a table")
        unknown = sorted(set(entry) - known)
        if unknown:
            raise IrisError(f"{path}: cell {name} has unknown keys {', '.join(unknown)}")
        try:
            fields = dict(entry, latches=[Latch(**latch) for latch in entry.get("latches", [])])
            cells[name] = CellSpec(name, **fields)
        except TypeError as error:
            raise IrisError(f"{path}: cell {name} is incomplete or garbled: {error}") from error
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


def build_deck(spec: CellSpec, netlist_path: Path, pin: str, corner: Corner,
               edges=EDGES, slews_ps=SLEWS_PS, copies=COPIES, require_devices: bool = True,
               only: dict | None = None, steps_per_ramp: int = STEPS_PER_RAMP,
               name: str | None = None, profile: bool = False) -> Deck:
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
                ports = []
                for port in netlist.ports:
                    upper = port.upper()
                    if upper == "VSS":
                        ports.append("0")
                    elif upper == "VDD":
                        ports.append("vdd")
                    elif port == pin:
                        ports.append(f"p_{label}")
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
                instances.append({
                    "name": label, "copy": copy, "edge": edge, "state": state, "label": state.label,
                    "subckt": subckt, "ports": " ".join(ports), "ic": initial, "probes": probes,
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
        stop = (START_PS + ramp + TAIL_PS) * 1e-12
        measures = []
        for inst in instances:
            measures += [f"{kind}_{inst['name']}" for kind in ("qt", "qw", "ipk", "iend")]
            measures += [probe["name"] for probe in inst["probes"]]
        points.append({"index": index, "slew": slew, "t0": _number(t0), "t1": _number(t1),
                       "stop": _number(stop), "step": _number(ramp * 1e-12 / steps_per_ramp),
                       "measures": measures})
    text = TEMPLATES.get_template("pincap.sp").render(
        cell=spec.name, pin=pin, corner=corner.name, model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=OPTIONS, temp=_number(corner.temp),
        vdd=_number(corner.vdd), hold=f"{HOLD}F", held_subckt=held_text,
        instances=instances, points=points, profile=profile)
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path) if path is not None]
    if name is None:
        name = deck_name(corner.name, spec.name, pin, edges, copies)
    return Deck(
        name=name, text=text, inputs=inputs,
        points=[Point(p["index"], f"slew {p['slew']} ps", float(p["stop"]), p["measures"])
                for p in points],
        osdi=corner.osdi,
        meta={"cell": spec.name, "pin": pin, "corner": corner.name, "vdd": corner.vdd,
              "instances": instances, "slews": list(slews_ps), "held_nets": held_nets})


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
    for edge in EDGES:
        for state in states(spec, pin, edge):
            runs = [(("full",), plan["slews"])]
            if plan["held"]:
                runs.append((("held",), (LIBERTY_SLEW_PS,)))
            for copies, slews in runs:
                decks.append(build_deck(
                    spec, netlist_path, pin, corner, edges=(edge,), slews_ps=slews,
                    copies=copies, only={edge: state.label},
                    name=deck_name(corner.name, spec.name, pin, (edge,), copies, state.label)))
    return decks


def records_of(deck: Deck, result: dict) -> list:
    """Turn measured charges into capacitances, and hold every storage net to its band and
    every source current to its end share."""
    meta = deck.meta
    vdd = meta["vdd"]
    low, high = STORAGE_BAND[0] * vdd, STORAGE_BAND[1] * vdd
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
            share = end_share(values[f"ipk_{inst['name']}"], values[f"iend_{inst['name']}"], where)
            key = (inst["edge"], inst["label"], slew)
            entry = by_key.setdefault(key, {
                "cell": meta["cell"], "pin": meta["pin"], "corner": meta["corner"],
                "edge": inst["edge"], "state": inst["label"], "levels": state.levels,
                "stored": state.stored, "slew_ps": slew})
            total = sign * values[f"qt_{inst['name']}"] / vdd * 1e15
            if inst["copy"] == "full":
                entry["total_ff"] = total
                entry["window_ff"] = sign * values[f"qw_{inst['name']}"] / vdd * 1e15
                entry["end_share"] = share
            else:
                entry["static_ff"] = total
    return list(by_key.values())


def end_share(peak: float, end: float, where: str) -> float:
    """The source current at the end of the window over its peak, under END_SHARE."""
    if not peak > 0:
        raise IrisError(f"{where}: the source drew no current (peak {peak:g} A)")
    share = abs(end) / peak
    if share >= END_SHARE:
        raise IrisError(f"{where}: the source current at the end of the window is "
                        f"{share:.2%} of its peak ({abs(end):.3g} A of {peak:.3g} A), not under "
                        f"{END_SHARE:.0%}, so the charge is cut short")
    return share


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
        if record["slew_ps"] != slew_ps:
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

    def plan(self, cell: str, corner: str, spec: CellSpec) -> dict:
        """Slews and held copies of every input of a cell at one corner."""
        plan = {pin: {"slews": list(self.slews), "held": self.held} for pin in spec.inputs}
        for extra in self.more:
            for pin in self._pins(extra, cell, corner, plan):
                if "slews" in extra:
                    plan[pin]["slews"] = sorted(set(plan[pin]["slews"]) | set(extra["slews"]))
                if extra.get("held"):
                    plan[pin]["held"] = True
        for omitted in self.less:
            for pin in self._pins(omitted, cell, corner, plan):
                plan[pin]["slews"] = [slew for slew in plan[pin]["slews"]
                                      if slew not in omitted["slews"]]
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
    path = Path(path or SAMPLES)
    try:
        data = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"sample table {path} is unreadable: {error}") from error
    if name not in data:
        raise IrisError(f"sample '{name}' is not in {path} (known: {', '.join(sorted(data))})")
    entry = data[name]
    try:
        sample = Sample(name, list(entry["cells"]), list(entry["corners"]), list(entry["slews"]),
                        bool(entry["held"]), list(entry.get("more", [])), list(entry.get("less", [])))
    except (KeyError, TypeError) as error:
        raise IrisError(f"{path}: sample {name} is incomplete: {error}") from error
    entries = sample.more + sample.less
    for corner in sample.corners + [c for extra in entries for c in extra.get("corners", [])]:
        kit.corner_card(corner)
    for extra in entries:
        for pin in extra.get("pins", []):
            if pin.partition("/")[0] not in sample.cells:
                raise IrisError(f"{path}: sample {name} names {pin}, whose cell it does not hold")
    for omitted in sample.less:
        if not isinstance(omitted.get("slews"), list) or set(omitted) - {"corners", "pins", "slews"}:
            raise IrisError(f"{path}: sample {name} leaves out {omitted!r}, which is not a list "
                            f"of corners, pins and slews")
    return sample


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
        if LIBERTY_SLEW_PS not in slews or not set(slews) <= set(SLEWS_PS) or len(set(slews)) != len(slews):
            raise IrisError(f"{where}: the plan of {spec.name}/{pin} has slews {slews}, which must "
                            f"hold {LIBERTY_SLEW_PS} ps and only {list(SLEWS_PS)}")
    return plan


def full_plan(spec: CellSpec) -> dict:
    return {pin: {"slews": list(SLEWS_PS), "held": True} for pin in spec.inputs}


def characterise(cells: list, corners: list, build: Path, workers: int = 2, progress=None,
                 sample: Sample | None = None) -> dict:
    """Measure every input of the given cells at each corner and write their records."""
    build = Path(build)
    specs = load_cells()
    decks, plans, netlists = [], {}, {}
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
            plan = sample.plan(cell, corner_name, spec) if sample else full_plan(spec)
            plans[corner_name, cell] = plan
            for pin in spec.inputs:
                decks += pin_decks(spec, netlist, pin, corner, plan[pin])
    if progress:
        progress(f"{len(decks)} decks, {sum(len(deck.points) for deck in decks)} points, "
                 f"{workers} workers")
    results = run_decks(decks, build, workers, progress)
    measured = {key: [] for key in plans}
    for deck, result in zip(decks, results):
        measured[deck.meta["corner"], deck.meta["cell"]] += records_of(deck, result)
    code = code_digest()
    written = {}
    for (corner_name, cell), records in measured.items():
        records = merged(records)
        path = record_path(build, corner_name, cell)
        check_records(specs[cell], corner_name, records, plans[corner_name, cell], str(path))
        path.parent.mkdir(parents=True, exist_ok=True)
        write_text(path, json.dumps({"cell": cell, "corner": corner_name, "code": code,
                                     "plan": plans[corner_name, cell], "records": records},
                                    indent=1, allow_nan=False))
        written[corner_name, cell] = records
    return {"decks": len(decks), "points": sum(len(deck.points) for deck in decks),
            "cached": sum(1 for result in results if result["cached"]), "records": written}


def expected_records(spec: CellSpec, plan: dict) -> dict:
    """Pin, edge, state and slew of every record that a plan measures, and whether it holds
    the static and Miller parts."""
    return {(pin, edge, state.label, slew): plan[pin]["held"] and slew == LIBERTY_SLEW_PS
            for pin in spec.inputs for edge in EDGES
            for state in states(spec, pin, edge) for slew in plan[pin]["slews"]}


def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def check_records(spec: CellSpec, corner: str, records: list, plan: dict, where: str) -> None:
    """Every record that the plan measures, once, with finite values."""
    check_plan(spec, plan, where)
    expected = expected_records(spec, plan)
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
        if key not in expected:
            continue
        wanted = RECORD_VALUES + (HELD_VALUES if expected[key] else ())
        for label in RECORD_VALUES + HELD_VALUES:
            if label in wanted and label not in record:
                raise IrisError(f"{where}: record {name} lacks '{label}'")
            if label in wanted and not _finite(record[label]):
                raise IrisError(f"{where}: record {name} has {label} {record[label]!r}")
            if label not in wanted and label in record:
                raise IrisError(f"{where}: record {name} has {label}, which its plan does not measure")
        if not 0 <= record["end_share"] < END_SHARE:
            raise IrisError(f"{where}: record {name} has end_share {record['end_share']!r}, "
                            f"not under {END_SHARE:.0%}")
    for label, keys in (("missing", set(expected) - found),
                        ("not measured by the plan", found - set(expected))):
        if keys:
            pin, edge, state, slew = sorted(keys, key=str)[0]
            raise IrisError(f"{where}: record {pin} {edge} {state} at {slew} ps is {label}"
                            f"{f' ({len(keys)} in all)' if len(keys) > 1 else ''}")


def read_records(build: Path, corner: str, cell: str) -> list:
    """A cell's records, checked against the cell table, their plan and the measuring code."""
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
    return records

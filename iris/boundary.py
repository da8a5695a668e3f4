"""Macro-boundary Liberty"""

import functools
import json
import math
import os
import re
import secrets
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from iris import (ROOT, IrisError, chains, grids, kit, loads, named, pincap, regime, study,
                  write_text)
from iris import pending as pending_list
from iris.acceptance import acceptance
from iris.libraries import read_library
from iris.run import run_decks

MACROS = pending_list.MACROS
MACRO_NAMES = ("short", "long", "resistive")
SLEW_SCRIPT = ROOT / "sta" / "slew.tcl"
GENERATOR = "iris boundary"
ARC_GRIDS = ("full", "ci")

# Design slew passes: from the slew into the whole route, down to two passes within 0.5 %
PASSES = 10
AGREEMENT = 0.005

# Slews are written rounded up to 0.1 ps, and direct runs of one pin share a slew within 1e-4 ps
SLEW_STEP_PS = 0.1
SLEW_DIGITS = 4

MACRO_KEYS = {"cell", "claim", "driver", "sink", "route", "arc"}
SINK_KEYS = {"name", "cell", "pins"}
ROUTE_KEYS = {"pin", "to", "layer", "length_um", "segments", "r_ohm", "c_ff", "netlist"}
ROUTE_KINDS = {"layer": {"layer", "length_um"}, "r_ohm": {"r_ohm", "c_ff"}, "netlist": {"netlist"}}

# Names that ngspice, Verilog and Liberty all read as one word
NAME = re.compile(r"^[A-Za-z_][A-Za-z0-9_]*$")

# The study holds the models up to the slowest segment of its design grid, and R times C of
# a segment may pass it by rounding
SLOWEST_TAU = max(grids.DESIGN_TAUS)
TAU_ROUNDING = 1e-9


@dataclass(frozen=True)
class Sink:
    name: str
    cell: str
    pins: dict


@dataclass(frozen=True)
class RoutePin:
    pin: str
    sink: str
    sink_pin: str
    segments: int
    layer: str = ""
    length_um: float = 0.0
    r_ohm: float = 0.0
    c_f: float = 0.0
    netlist: Path | None = None


@dataclass(frozen=True)
class Macro:
    name: str
    cell: str
    regime: str
    route_class: str
    driver: str
    driver_slew_ps: float
    sinks: tuple
    routes: tuple
    path: Path
    arcs: tuple = ()

    def sink(self, name: str) -> Sink:
        return next(sink for sink in self.sinks if sink.name == name)

    def ports(self) -> tuple[list, list]:
        """The macro's inputs (routed pins first) and outputs, in the order of the file."""
        inputs = [route.pin for route in self.routes]
        outputs = []
        for sink in self.sinks:
            spec = pincap.cell_spec(sink.cell)
            for cell_pin, port in sink.pins.items():
                group = inputs if cell_pin in spec.inputs else outputs
                if port not in group:
                    group.append(port)
        return inputs, outputs


def _need(table: dict, key: str, kind, where: str):
    if key not in table:
        raise IrisError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise IrisError(f"{where}: {key} is {value!r}, not a {kind.__name__}")
    if kind is float and not (math.isfinite(value) and value > 0):
        raise IrisError(f"{where}: {key} is {value!r}, it must be a finite number above zero")
    return value


def _unknown(table: dict, known: set, where: str) -> None:
    extra = sorted(set(table) - known)
    if extra:
        raise IrisError(f"{where}: unknown key {', '.join(extra)}")


def _name(table: dict, key: str, where: str) -> str:
    value = _need(table, key, str, where)
    if not NAME.match(value):
        raise IrisError(f"{where}: {key} {value!r} is not a name (a letter or underscore, then "
                        f"letters, digits and underscores)")
    return value


def _route(entry: dict, pin: str, target: str, sink_pin: str, segments: int, folder: Path,
           at: str) -> RoutePin:
    """One route of its own kind, with no key of another kind beside it."""
    kinds = [kind for kind in ROUTE_KINDS if kind in entry]
    if len(kinds) != 1:
        raise IrisError(f"{at}: give one of layer and length_um, r_ohm and c_ff, or netlist")
    stray = sorted(set(entry) - {"pin", "to", "segments"} - ROUTE_KINDS[kinds[0]])
    if stray:
        raise IrisError(f"{at}: {', '.join(stray)} cannot stand beside {kinds[0]}; give one of "
                        f"layer and length_um, r_ohm and c_ff, or netlist")
    if "layer" in entry:
        layer = _need(entry, "layer", str, at)
        if layer not in grids.ROUTE_LAYERS:
            raise IrisError(f"{at}: layer {layer} is not one of {', '.join(grids.ROUTE_LAYERS)}")
        route = RoutePin(pin, target, sink_pin, segments, layer=layer,
                         length_um=_need(entry, "length_um", float, at))
        given = f"length_um {route.length_um:g} on {layer} in {segments} segments"
    elif "r_ohm" in entry:
        route = RoutePin(pin, target, sink_pin, segments, r_ohm=_need(entry, "r_ohm", float, at),
                         c_f=_need(entry, "c_ff", float, at) * 1e-15)
        given = f"r_ohm {route.r_ohm:g} and c_ff {route.c_f * 1e15:g}"
    else:
        return RoutePin(pin, target, sink_pin, segments,
                        netlist=Path(folder) / _need(entry, "netlist", str, at))

    # a segment past the design grid would reach the runs without a model that holds there
    values = route_values(route)
    tau = values.r * values.c
    if not (math.isfinite(tau) and tau <= SLOWEST_TAU * (1 + TAU_ROUNDING)):
        raise IrisError(f"{at}: {given}: a segment tau of {tau:.3g} s lies past "
                        f"{SLOWEST_TAU:g} s, the slowest segment of the study's design grid")
    return route


def _port_problems(macro: Macro, where: str) -> None:
    """Ports that ngspice or the library would merge, or read as a supply."""
    inputs, outputs = macro.ports()
    for port in inputs + outputs:
        if port.upper() in kit.SUPPLIES:
            raise IrisError(f"{where}: port {port} is named as a supply, which the macro's "
                            f"subckt holds as its own")

    # ngspice reads node names in any case as one
    spelled = {}
    for port in inputs + outputs:
        spelled.setdefault(port.lower(), []).append(port)
    for route in macro.routes:
        for index in range(1, route.segments + 1):
            node = f"{route.pin}_{index}"
            if node.lower() in spelled:
                raise IrisError(f"{where}: port {spelled[node.lower()][0]} is also node {index} of "
                                f"route {route.pin}")
    for names in spelled.values():
        if len(names) > 1:
            raise IrisError(f"{where}: ports {' and '.join(names)} differ only in case, and "
                            f"ngspice reads them as one node")


def load_macro(name: str, folder: Path = MACROS) -> Macro:
    """A macro's description, refused by name where a key, a sink or a route is wrong."""
    if not isinstance(name, str) or not pending_list.MACRO_NAME.match(name):
        raise IrisError(f"macro {name!r}: a macro name is lower-case letters and digits, "
                        f"beginning with a letter, because it stands between underscores in "
                        f"iris_boundary_MACRO_METHOD_CORNER")
    path = Path(folder) / f"{name}.toml"
    try:
        data = tomllib.loads(path.read_text())
    except FileNotFoundError as error:
        raise IrisError(f"macro {name}: {path} not found") from error
    except (OSError, UnicodeDecodeError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"macro {name}: {path} is unreadable: {error}") from error
    where = f"macro {name}"
    _unknown(data, MACRO_KEYS, where)
    cell = _name(data, "cell", where)
    claim = _need(data, "claim", dict, where)
    _unknown(claim, {"regime", "route"}, f"{where} claim")
    if claim.get("regime") not in regime.REGIMES or claim.get("route") not in ("short", "long"):
        raise IrisError(f"{where}: claim {claim} needs a regime of {', '.join(regime.REGIMES)} "
                        f"and a route of short or long")
    driver = _need(data, "driver", dict, where)
    _unknown(driver, {"cell", "input_slew_ps"}, f"{where} driver")
    driver_cell = _need(driver, "cell", str, f"{where} driver")
    if pincap.cell_spec(driver_cell).library != "drivers":
        raise IrisError(f"{where}: driver {driver_cell} is not a cell of the driver library")
    driver_slew = _need(driver, "input_slew_ps", float, f"{where} driver")

    sinks = []
    for number, entry in enumerate(_need(data, "sink", list, where), 1):
        at = f"{where} sink {number}"
        if not isinstance(entry, dict):
            raise IrisError(f"{at}: not a table")
        _unknown(entry, SINK_KEYS, at)
        sink = Sink(_name(entry, "name", at), _need(entry, "cell", str, at),
                    dict(_need(entry, "pins", dict, at)))
        spec = pincap.cell_spec(sink.cell)
        for cell_pin, port in sink.pins.items():
            if cell_pin not in spec.inputs and cell_pin not in spec.outputs:
                raise IrisError(f"{at}: {sink.cell} has no pin {cell_pin}")
            if not isinstance(port, str) or not NAME.match(port):
                raise IrisError(f"{at}: port {port!r} of {cell_pin} is not a name")
        if any(sink.name.lower() == other.name.lower() for other in sinks):
            raise IrisError(f"{at}: sink {sink.name} is named twice")
        sinks.append(sink)

    # each output port is driven by one sink output
    drivers = {}
    for sink in sinks:
        spec = pincap.cell_spec(sink.cell)
        for cell_pin, port in sink.pins.items():
            if cell_pin not in spec.outputs:
                continue
            if port in drivers:
                raise IrisError(f"{where}: port {port} is driven by both {drivers[port]} and "
                                f"{sink.name} {cell_pin}")
            drivers[port] = f"{sink.name} {cell_pin}"

    routes = []
    for number, entry in enumerate(_need(data, "route", list, where), 1):
        at = f"{where} route {number}"
        if not isinstance(entry, dict):
            raise IrisError(f"{at}: not a table")
        _unknown(entry, ROUTE_KEYS, at)
        pin = _name(entry, "pin", at)
        target, slash, sink_pin = _need(entry, "to", str, at).partition("/")
        found = [sink for sink in sinks if sink.name == target]
        if not slash or not found or sink_pin not in pincap.cell_spec(found[0].cell).inputs:
            raise IrisError(f"{at}: to {entry['to']!r} is not SINK/INPUT of a sink of the macro")
        if sink_pin in found[0].pins:
            raise IrisError(f"{at}: {entry['to']} is also wired to port {found[0].pins[sink_pin]}")
        earlier = next((route for route in routes if route.pin == pin), None)
        if earlier is not None:
            raise IrisError(f"{at}: pin {pin} has a route already; two routes share a pin")
        earlier = next((route for route in routes
                        if (route.sink, route.sink_pin) == (target, sink_pin)), None)
        if earlier is not None:
            raise IrisError(f"{at}: sink pin {entry['to']} is routed from pin {earlier.pin} "
                            f"already; a sink pin takes one route")
        segments = entry.get("segments")
        least, greatest = regime.segments()
        if isinstance(segments, bool) or not isinstance(segments, int) \
                or not least <= segments <= greatest:
            raise IrisError(f"{at}: segments is {segments!r}, it must be a whole number from "
                            f"{least} to {greatest}")
        routes.append(_route(entry, pin, target, sink_pin, segments, folder, at))
    if not routes:
        raise IrisError(f"{where}: no route")

    # every input and output of every sink is wired once
    macro = Macro(name, cell, claim["regime"], claim["route"], driver_cell, driver_slew,
                  tuple(sinks), tuple(routes), path)
    for sink in sinks:
        spec = pincap.cell_spec(sink.cell)
        routed = [route.sink_pin for route in routes if route.sink == sink.name]
        for cell_pin in (*spec.inputs, *spec.outputs):
            if cell_pin not in sink.pins and cell_pin not in routed:
                raise IrisError(f"{where}: pin {cell_pin} of sink {sink.name} is not wired")
    inputs, outputs = macro.ports()
    both = [port for port in inputs if port in outputs]
    if both:
        raise IrisError(f"{where}: port {both[0]} is both an input and an output")
    for route in routes:
        if any(route.pin == port for sink in sinks for port in sink.pins.values()):
            raise IrisError(f"{where}: routed pin {route.pin} is also wired straight to a sink")
    _port_problems(macro, where)

    # arcs from a routed pin through its sink's own arc to an output
    found_arcs = []
    for number, entry in enumerate(data.get("arc", []), 1):
        at = f"{where} arc {number}"
        if not isinstance(entry, dict):
            raise IrisError(f"{at}: not a table")
        _unknown(entry, {"from", "to"}, at)
        start, end = _need(entry, "from", str, at), _need(entry, "to", str, at)
        route = next((route for route in routes if route.pin == start), None)
        if route is None or end not in outputs:
            raise IrisError(f"{at}: from {start} to {end} is not from a routed pin to an output")
        sink = macro.sink(route.sink)
        if sink.pins.get(next((pin for pin, port in sink.pins.items() if port == end), ""),
                         None) != end:
            raise IrisError(f"{at}: {end} is not an output of {sink.name}, the sink of {start}")
        found_arcs.append((start, end))
    return Macro(**{**macro.__dict__, "arcs": tuple(found_arcs)})


def load_macros(names=MACRO_NAMES, folder: Path = MACROS) -> list:
    return [load_macro(name, folder) for name in names]


# Routes and the macro netlist

def route_values(route: RoutePin) -> grids.Route:
    """The segment R and C that a written route holds."""
    if route.layer:
        return grids.route(route.layer, route.length_um, route.segments)
    return grids.Route(f"{route.r_ohm:g} ohm and {route.c_f * 1e15:g} fF", route.segments,
                       route.r_ohm, route.c_f)


def node(pin: str, index: int, n: int) -> str:
    """Node k of a route: the macro's port at the head, and PIN_k after it."""
    return pin if index == 0 else f"{pin}_{index}"


def route_text(macro: Macro, route: RoutePin) -> str:
    values = route_values(route)
    n = route.segments
    lines = [f"* route {route.pin} of macro {macro.name}: {values.label}, {n} segments, "
             f"written by {GENERATOR}"]
    lines += [f"r{route.pin}_{k} {node(route.pin, k, n)} {node(route.pin, k + 1, n)} "
              f"{values.r:.12g}" for k in range(n)]
    lines += [f"c{route.pin}_{k} {node(route.pin, k, n)} 0 {values.c:.12g}" for k in range(n + 1)]
    return "\n".join(lines) + "\n"


def route_path(macro: Macro, route: RoutePin, build: Path) -> Path:
    if route.netlist is not None:
        return route.netlist
    return Path(build) / "macros" / "routes" / f"{macro.name}_{route.pin}.sp"


def read_route(macro: Macro, route: RoutePin, build: Path) -> chains.Chain:
    """The detector's reading of one route, refused by name where it is not a clean chain."""
    path = route_path(macro, route, build)
    try:
        found = chains.check(path)
    except IrisError as error:
        raise IrisError(f"macro {macro.name} route {route.pin}: {error}") from error
    named = [result for result in found if result.name.lower() == route.pin.lower()]
    if len(named) != 1:
        raise IrisError(f"macro {macro.name} route {route.pin}: {path} holds "
                        f"{len(named)} nets named {route.pin}, not one")
    chain = named[0]
    if isinstance(chain, chains.Refusal):
        raise IrisError(f"macro {macro.name}: route {chain}")
    if chain.head.lower() != route.pin.lower():
        raise IrisError(f"macro {macro.name} route {route.pin}: the chain starts at {chain.head}, "
                        f"not at the port")
    for end, value in (("head", chain.c_head), ("end", chain.c_end)):
        if value is not None and not math.isclose(value, chain.c, rel_tol=1e-9):
            raise IrisError(f"macro {macro.name} route {route.pin}: the {end} capacitor "
                            f"{value:g} F differs from the segment's {chain.c:g} F")
    return chain


def end_node(macro: Macro, route: RoutePin, chain: chains.Chain) -> str:
    return chain.end


def macro_text(macro: Macro, routes: dict, netlists: dict, build: Path) -> str:
    """The macro's subckt, its routes and sink cells pasted in, so that ngspice and signoff
    read one file. The route lines are those of the route files that the detector read."""
    inputs, outputs = macro.ports()
    lines = [f"* macro {macro.name}: routes and sink cells, written by {GENERATOR}", "",
             f".subckt {macro.cell} {' '.join(inputs + outputs)} VDD VSS"]
    for route in macro.routes:
        lines += route_path(macro, route, build).read_text().rstrip("\n").split("\n")
    for sink in macro.sinks:
        ports = kit.read_cell(netlists[sink.cell], sink.cell).ports
        wired = []
        for port in ports:
            if port.upper() in kit.SUPPLIES:
                wired.append(port.upper())
            elif port in sink.pins:
                wired.append(sink.pins[port])
            else:
                route = next(route for route in macro.routes
                             if route.sink == sink.name and route.sink_pin == port)
                wired.append(routes[route.pin].end)
        lines.append(f"x{sink.name} {' '.join(wired)} {sink.cell}")
    lines += [".ends", ""]
    for cell in sorted(set(netlists)):
        lines += [Path(netlists[cell]).read_text().rstrip("\n"), ""]
    return "\n".join(lines)


def write_macro(macro: Macro, build: Path) -> tuple[Path, dict]:
    """Routes, their readings and build/macros/MACRO.sp; a refused route stops the build."""
    build = Path(build)
    for route in macro.routes:
        if route.netlist is None:
            path = route_path(macro, route, build)
            path.parent.mkdir(parents=True, exist_ok=True)
            write_text(path, route_text(macro, route))
    found = {route.pin: read_route(macro, route, build) for route in macro.routes}
    for route in macro.routes:
        chain = found[route.pin]
        if chain.n != route.segments:
            raise IrisError(f"macro {macro.name} route {route.pin}: the detector counts "
                            f"{chain.n} segments, the macro gives {route.segments}")
        if not chain.r * chain.c <= SLOWEST_TAU * (1 + TAU_ROUNDING):
            raise IrisError(f"macro {macro.name} route {route.pin}: the detector reads a segment "
                            f"tau of {chain.r * chain.c:.3g} s, past {SLOWEST_TAU:g} s, the "
                            f"slowest segment of the study's design grid")
    netlists = {sink.cell: kit.write_netlist(sink.cell, build / "netlists")
                for sink in macro.sinks}
    path = build / "macros" / f"{macro.name}.sp"
    path.parent.mkdir(parents=True, exist_ok=True)
    write_text(path, macro_text(macro, found, netlists, build))
    return path, found


# Driver slews from OpenSTA

def _sta_text(names: list, loads_ff: list, input_slew_ps: float) -> tuple[str, str]:
    ports = [f"i{k}" for k in range(len(loads_ff))] + [f"o{k}" for k in range(len(loads_ff))]
    verilog = [f"module slews ({', '.join(ports)});"]
    verilog += [f"  input i{k};" for k in range(len(loads_ff))]
    verilog += [f"  output o{k};" for k in range(len(loads_ff))]
    verilog += [f"  {names[0]} u{k} (.{names[1]}(i{k}), .{names[2]}(o{k}));"
                for k in range(len(loads_ff))]
    verilog.append("endmodule")
    sdc = [f"set_input_transition {input_slew_ps:.6g} [get_ports i{k}]" for k in range(len(loads_ff))]
    sdc += [f"set_load {value:.9g} [get_ports o{k}]" for k, value in enumerate(loads_ff)]
    return "\n".join(verilog) + "\n", "\n".join(sdc) + "\n"


def run_sta(liberty: list, verilog: str, top: str, sdc: str, pins: list,
            violations: bool = False) -> tuple[dict, str]:
    """Each pin's slew on both edges from sta/slew.tcl, and the violation report if asked."""
    from iris import sta
    text = sta.run_script(SLEW_SCRIPT, liberty,
                          {"IRIS_VERILOG": ("design.v", verilog), "IRIS_SDC": ("design.sdc", sdc)},
                          {"IRIS_TOP": top, "IRIS_PINS": " ".join(pins),
                           "IRIS_VIOLATIONS": "1" if violations else "0"})
    slews = {}
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["slew"] and len(words) == 4 and words[1] != "done":
            try:
                values = (float(words[2]), float(words[3]))
            except ValueError as error:
                raise IrisError(f"sta/slew.tcl: unreadable line {line!r}") from error
            if not all(math.isfinite(value) and value > 0 for value in values):
                raise IrisError(f"sta/slew.tcl: slew at {words[1]} is {values}, not above zero")
            slews[words[1]] = values
    missing = [pin for pin in pins if pin not in slews]
    if missing:
        raise IrisError(f"sta/slew.tcl gave no slew at {', '.join(missing)}")
    report = ""
    if violations:
        if "violations begin" not in text or "violations end" not in text:
            raise IrisError("sta/slew.tcl printed no violation report")
        report = text.split("violations begin", 1)[1].split("violations end", 1)[0]
    return slews, report


@dataclass
class Driver:
    """The driver's slew into lumped loads, as OpenSTA reads its library."""
    cell: str
    liberty: Path
    input_slew_ps: float
    index_ps: tuple
    calls: int = 0

    def slews(self, loads_ff: list) -> list:
        """(rise, fall) in ps into each load in fF."""
        if not loads_ff:
            return []
        for value in loads_ff:
            if not (math.isfinite(value) and value > 0):
                raise IrisError(f"driver {self.cell}: load {value!r} fF is not above zero")
        spec = pincap.cell_spec(self.cell)
        names = (self.cell, spec.inputs[0], next(iter(spec.outputs)))
        verilog, sdc = _sta_text(names, loads_ff, self.input_slew_ps)
        pins = [f"u{k}/{names[2]}" for k in range(len(loads_ff))]
        found, _ = run_sta([self.liberty], verilog, "slews", sdc, pins)
        self.calls += 1
        return [found[pin] for pin in pins]


def driver_index(liberty: Path, cell: str) -> tuple:
    """The input transition index of the driver's tables, in ps."""
    from liberty.parser import parse_liberty
    try:
        library = parse_liberty(Path(liberty).read_text())
    except FileNotFoundError as error:
        raise IrisError(f"driver library {liberty} not found") from error
    except Exception as error:
        raise IrisError(f"driver library {liberty} is unreadable: {error}") from error
    for group in library.get_groups("cell"):
        if str(group.args[0]) != cell:
            continue
        for pin in group.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                for table in timing.get_groups("rise_transition"):
                    index = table["index_1"]
                    values = [float(word) for word in str(index[0]).strip('"').split(",")]
                    if len(values) < 2 or any(not b > a for a, b in zip(values, values[1:])):
                        raise IrisError(f"{liberty}: {cell} has an unordered slew index {values}")
                    return tuple(values)
    raise IrisError(f"driver library {liberty} has no rise_transition table of {cell}")


# Each method's C(S) at a pin

def refuse_not_positive(estimate) -> loads.Estimate | str:
    """A model's estimate, or the reason that it has none. A C_eff of zero or below is refused,
    because two_term and two_term_moment fall through zero at fast ramps on long routes, and
    such a value must never reach the driver's slew or a library."""
    try:
        found = estimate()
    except (loads.LoadError, IrisError) as error:
        return str(error)
    if not found.c_eff > 0:
        return (f"{found.method}: C_eff is {found.c_eff * 1e15:.6g} fF, not above zero")
    return found


@dataclass
class PinModel:
    """One routed pin at one corner: its counted route, its sink's end load on each edge."""
    macro: Macro
    route: RoutePin
    chain: chains.Chain
    corner: pincap.Corner
    states: dict
    end_loads: dict
    cache: dict = field(default_factory=dict)

    @property
    def span(self) -> float:
        return self.corner.slew_high - self.corner.slew_low

    def t_w(self, slew_ps: float) -> float:
        return slew_ps / self.span * 1e-12

    def estimate(self, method: str, edge: str, slew_ps: float) -> loads.Estimate:
        key = (method, edge, round(slew_ps, 9))
        if key not in self.cache:
            self.cache[key] = refuse_not_positive(lambda: loads.estimate(
                method, self.chain.n, self.chain.r, self.chain.c, self.t_w(slew_ps),
                self.end_loads[edge], self.corner.slew_low, self.corner.slew_high))
        return self.cache[key]

    def c_eff(self, method: str, edge: str, slew_ps: float) -> float | str:
        """C_eff in fF, or the reason that there is none."""
        found = self.estimate(method, edge, slew_ps)
        return found if isinstance(found, str) else found.c_eff * 1e15

    def total_ff(self, edge: str) -> float:
        """(n + 1)C + C_L with the largest record of the end load, the most that C_eff can be."""
        return ((self.chain.n + 1) * self.chain.c + max(self.end_loads[edge].values)) * 1e15


def pin_model(macro: Macro, route: RoutePin, chain: chains.Chain, corner_name: str,
              build: Path) -> PinModel:
    sink = macro.sink(route.sink)
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(sink.cell))
    records = pincap.read_records(build, corner_name, sink.cell)
    states, end_loads = {}, {}
    for edge in pincap.EDGES:
        states[edge] = study.sink_state(records, route.sink_pin, edge)
        load = study.end_load(records, route.sink_pin, edge, states[edge])
        end_loads[edge] = loads.EndLoad(load.name, load.slews_ps, load.values, load.curves,
                                        f"{sink.cell}/{route.sink_pin}", corner_name)
    return PinModel(macro, route, chain, corner, states, end_loads)


# The design slew of one method on one pin and edge

@dataclass
class FixedPoint:
    model: PinModel
    method: str
    edge: str
    start_ps: float = 0.0
    passes: list = field(default_factory=list)
    bracket: list = field(default_factory=list)
    slew_ps: float | None = None
    reason: str = ""

    def where(self) -> str:
        return (f"{self.model.macro.name}/{self.model.route.pin} {self.method} {self.edge} at "
                f"{self.model.corner.name}")


def bracket_holds(points: list) -> bool:
    """True where g(S) = slew(C(S)) - S falls from zero or above to zero or below between two
    neighbours of the index, so that a fixed point lies between them."""
    for (_, low), (_, high) in zip(points, points[1:]):
        if low is not None and high is not None and low >= 0 >= high:
            return True
    return False


def design_slews(fixed: list, driver: Driver, progress=None) -> None:
    """Every fixed point of a corner, each OpenSTA call serving every pin and method at once."""

    # bracket over the driver's slew index, and the start from the whole route
    asks = []
    for item in fixed:
        for slew in driver.index_ps:
            value = item.model.c_eff(item.method, item.edge, slew)
            asks.append((item, slew, value))
    starts = [item.model.total_ff(item.edge) for item in fixed]
    answers = driver.slews([value for _, _, value in asks if not isinstance(value, str)] + starts)
    edge_index = {"rise": 0, "fall": 1}
    given = iter(answers)
    for item, slew, value in asks:
        if isinstance(value, str):
            item.bracket.append((slew, None))
            continue
        if value <= 0:
            raise IrisError(f"{item.where()}: C_eff {value} fF at {slew} ps reached the driver")
        item.bracket.append((slew, next(given)[edge_index[item.edge]] - slew))
    for item in fixed:
        item.start_ps = next(given)[edge_index[item.edge]]
        if not bracket_holds(item.bracket):
            valued = [(slew, gap) for slew, gap in item.bracket if gap is not None]
            empty = [f"{slew:g}" for slew, gap in item.bracket if gap is None]
            shown = (f"the driver's slew into C_eff less the slew runs from {valued[0][1]:+.3g} ps "
                     f"at {valued[0][0]:g} ps to {valued[-1][1]:+.3g} ps at {valued[-1][0]:g} ps"
                     if valued else "no slew of the index gives a C_eff")
            if empty and valued:
                shown += f", and there is no C_eff at {', '.join(empty)} ps"
            item.reason = f"no fixed point over the driver's slew index ({shown})"
        else:
            item.passes.append(item.start_ps)

    # passes, falling from the start
    for number in range(PASSES):
        active = [item for item in fixed if not item.reason and item.slew_ps is None]
        if not active:
            break
        values = []
        for item in active:
            value = item.model.c_eff(item.method, item.edge, item.passes[-1])
            if isinstance(value, str):
                item.reason = f"no C_eff at {item.passes[-1]:.4g} ps: {value}"
            values.append(value)
        asked = [(item, value) for item, value in zip(active, values) if not isinstance(value, str)]
        for (item, value), slews in zip(asked, driver.slews([value for _, value in asked])):
            found = slews[edge_index[item.edge]]
            previous = item.passes[-1]
            item.passes.append(found)
            if abs(found - previous) <= AGREEMENT * found:
                item.slew_ps = found
        if progress:
            progress(f"pass {number + 1}: {len(asked)} fixed points still falling")
    for item in fixed:
        if not item.reason and item.slew_ps is None:
            item.reason = (f"the passes did not settle within {AGREEMENT:.1%} in {PASSES} passes "
                           f"({', '.join(f'{slew:.4g}' for slew in item.passes)} ps)")


def round_up(slew_ps: float) -> float:
    """A slew rounded up to the written step, as max_transition."""
    steps = math.ceil(round(slew_ps / SLEW_STEP_PS, 6))
    return round(steps * SLEW_STEP_PS, 6)


def slew_key(slew_ps: float) -> float:
    return round(slew_ps, SLEW_DIGITS)


# Direct runs of each pin's route and sink

def direct_runs(asked: dict, models: dict, build: Path, workers: int, progress=None) -> dict:
    """Head charge of the route and its sink at each slew asked, (pin key, edge) to
    {slew: C_eff in fF}."""
    makers, keys = [], []
    for (key, edge), slews in sorted(asked.items()):
        if not slews:
            continue
        model = models[key]
        slews = sorted(slews)
        sink = model.macro.sink(model.route.sink)
        route = grids.Route(f"{model.macro.name} {model.route.pin}", model.chain.n,
                            model.chain.r, model.chain.c)
        group = study.Group(sink.cell, model.route.sink_pin, model.corner.name, edge,
                            model.chain.n, model.chain.r * model.chain.c, slews,
                            state=model.states[edge], ladder=route)
        netlist = kit.write_netlist(sink.cell, Path(build) / "netlists")
        stops = [model.t_w(slew) for slew in slews]
        makers.append(functools.partial(study.direct_deck, group, netlist, model.corner, stops,
                                        crossings=False))
        keys.append((key, edge, slews))
    if progress:
        progress(f"{len(makers)} direct-run decks, {sum(len(k[2]) for k in keys)} points")
    if not makers:
        return {}
    found = {}
    for (deck, result), (key, edge, slews) in zip(study.run_settings(makers, build, workers,
                                                                     progress), keys):
        if "failed" in result:
            raise IrisError(f"boundary direct run {key} {edge}: {result['failed']}")
        found[(key, edge)] = dict(zip(slews, head_charges(deck, result)))
    return found


def head_charges(deck, result) -> list:
    """C_eff in fF of each point of a head-only direct deck, less the static current."""
    meta = deck.meta
    group, vdd = meta["group"], meta["vdd"]
    sign = -1.0 if group.edge == "rise" else 1.0
    low, high = pincap.STORAGE_BAND[0] * vdd, pincap.STORAGE_BAND[1] * vdd
    values = []
    for point in meta["points"]:
        head = result["points"][point["head"]]
        t_w = float(point["t1"]) - float(point["t0"])
        stuck = [(probe["latch"], head[probe["name"]]) for probe in meta["probes"]
                 if low < head[probe["name"]] < high]
        if stuck:
            raise IrisError(f"{deck.name} at {point['slew']} ps: storage net of {stuck[0][0]} "
                            f"sits at {stuck[0][1]:.3f} V")
        values.append(sign * (head["qhead"] - head["i0"] * t_w) / vdd * 1e15)
    return values


# Leakage

def leakage_deck(macro: Macro, netlist: Path, corner: pincap.Corner, sinks: list,
                 setting: study.Setting = study.SETTINGS[0]) -> "Deck":
    """One operating point for each vector of the macro's inputs."""
    from itertools import product
    from iris.run import Deck, Point
    inputs, outputs = macro.ports()
    vectors = []
    for index, levels in enumerate(product((0, 1), repeat=len(inputs)), 1):
        vectors.append({"index": index,
                        "label": " ".join(f"{port}={level}" for port, level in zip(inputs, levels)),
                        "levels": [(port, f"{level * corner.vdd:.6g}")
                                   for port, level in zip(inputs, levels)]})

    # both nets of every latch of every sink, to find an operating point that sits mid-rail
    probes = []
    for sink, path in zip(macro.sinks, sinks):
        cell_netlist = kit.read_cell(path, sink.cell)
        for latch in pincap.cell_spec(sink.cell).latches:
            for side, net in (("h", latch.high), ("l", latch.low)):
                probes.append({"name": f"s_{sink.name}_{latch.name}_{side}",
                               "node": f"xmacro.x{sink.name}.{pincap._probe_node(cell_netlist, net)}",
                               "latch": f"{sink.name} {latch.name}"})
    text = study.TEMPLATES.get_template("leakage.sp").render(
        cell=macro.cell, corner=corner.name, model_card=corner.model_card,
        netlist=Path(netlist).resolve(), options=setting.options, temp=f"{corner.temp:.6g}",
        vdd=f"{corner.vdd:.6g}", inputs=inputs, ports=inputs + outputs, vectors=vectors,
        probes=probes)
    points = [Point(vector["index"], vector["label"], 0.0,
                    ["idd", *[probe["name"] for probe in probes]], analysis="op")
              for vector in vectors]
    files = [path for path in (corner.osdi, corner.model_card, netlist, *sinks) if path]
    name = f"leakage/{corner.name}/{macro.name}" + (
        "" if setting == study.SETTINGS[0] else f"/{setting.name}")
    return Deck(name=name, text=text, inputs=files,
                points=points, osdi=corner.osdi,
                meta={"vdd": corner.vdd, "vectors": vectors, "probes": probes})


def leakage_of(deck, result) -> dict:
    """The mean leakage power in pW over the input vectors whose operating point holds every
    latch at its rails. An operating point can settle a latch at its metastable point, where
    both inverters conduct, so such a vector is left out and counted."""
    powers, mid_rail = [], []
    vdd = deck.meta["vdd"]
    low, high = pincap.STORAGE_BAND[0] * vdd, pincap.STORAGE_BAND[1] * vdd
    for vector in deck.meta["vectors"]:
        measured = result["points"][vector["index"]]
        stuck = [probe["latch"] for probe in deck.meta["probes"]
                 if low < measured[probe["name"]] < high]
        if stuck:
            mid_rail.append(f"{vector['label']} ({stuck[0]})")
            continue
        current = measured["idd"]
        power = -current * deck.meta["vdd"] * 1e12
        if not (math.isfinite(power) and power > 0):
            raise IrisError(f"{deck.name}: inputs {vector['label']} draw {power:g} pW from VDD, "
                            f"not above zero")
        powers.append(power)
    if not powers:
        raise IrisError(f"{deck.name}: every operating point holds a latch mid-rail")
    return {"mean_pw": sum(powers) / len(powers), "least_pw": min(powers),
            "largest_pw": max(powers), "vectors": len(powers), "mid_rail": mid_rail}


def leakages(macros: list, corner: str, build: Path, workers: int) -> dict:
    makers = []
    for macro in macros:
        corner_data = pincap.Corner.from_kit(corner, kit.flavour_of(macro.sinks[0].cell))
        netlist = Path(build) / "macros" / f"{macro.name}.sp"
        sinks = [Path(build) / "netlists" / f"{sink.cell}.sp" for sink in macro.sinks]
        makers.append(functools.partial(leakage_deck, macro, netlist, corner_data, sinks))

    # a singular matrix at an operating point gets the study's second setting
    found = {}
    for (deck, result), macro in zip(study.run_settings(makers, build, workers), macros):
        if "failed" in result:
            raise IrisError(f"leakage of macro {macro.name} at {corner}: {result['failed']}")
        found[macro.name] = leakage_of(deck, result)
    return found


# Macro arcs

def sink_arc(macro: Macro, start: str, end: str):
    """The sink cell's own arc behind a macro arc, and the route in front of it."""
    from iris import arcs
    route = next(route for route in macro.routes if route.pin == start)
    sink = macro.sink(route.sink)
    cell_pin = next(pin for pin, port in sink.pins.items() if port == end)
    return arcs.find_arc(f"{sink.cell}/{route.sink_pin}/{cell_pin}"), route


def arc_grid(arc, corner: str, limit_ps: float, index_ps: tuple, reduced: bool) -> tuple:
    """The driver's slews up to the first at or past the pin's largest max_transition, and the
    kit's loads of the sink's arc; the CI grid keeps the first, middle and last of each."""
    from iris import arcs
    _, loads = arcs.grid(arc, corner)
    past = [slew for slew in index_ps if slew >= limit_ps]
    if not past:
        raise IrisError(f"{arc.name} at {corner}: max_transition {limit_ps} ps lies past the "
                        f"driver's slowest slew {index_ps[-1]} ps")
    slews = [slew for slew in index_ps if slew < limit_ps] + past[:1]
    if reduced:
        pick = lambda values: [values[0], values[len(values) // 2], values[-1]]
        slews, loads = pick(slews), pick(loads)
    return slews, loads


def macro_arc_decks(macro: Macro, start: str, end: str, chain: chains.Chain, corner: str,
                    build: Path, slews: list, loads: list) -> tuple:
    from iris import arcs
    arc, route = sink_arc(macro, start, end)
    spec = pincap.cell_spec(arc.cell)
    netlist = kit.write_netlist(arc.cell, Path(build) / "netlists")
    corner_data = pincap.Corner.from_kit(corner, kit.flavour_of(arc.cell))
    thresholds = arcs.read_thresholds(kit.cell_header(arc.cell, corner))
    ladder = grids.Route(f"{macro.name} {start}", chain.n, chain.r, chain.c)
    decks = []
    for edge in arcs.EDGES:
        for state in arcs.side_states(spec, arc, edge):
            for slew in slews:
                name = (f"arc/{corner}/{macro.cell}/{start}/{end}/{edge}/"
                        f"{state.label.replace(' ', ',')}/{slew:g}")
                decks.append(arcs.build_deck(spec, netlist, arc, corner_data, thresholds, edge,
                                             state, slew, loads, name=name, route=ladder))
    return arc, decks


def macro_arcs(macro: Macro, corner: str, chains_of: dict, limits: dict, index_ps: tuple,
               build: Path, workers: int, reduced: bool, progress=None) -> dict:
    """The tables of every arc of a macro, each point from its slowest side state."""
    from iris import arcs
    found = {}
    for start, end in macro.arcs:
        if start not in limits:
            continue
        arc, _ = sink_arc(macro, start, end)
        slews, loads = arc_grid(arc, corner, limits[start], index_ps, reduced)
        arc, decks = macro_arc_decks(macro, start, end, chains_of[start], corner, build, slews,
                                     loads)
        if progress:
            progress(f"{macro.name} {start} to {end} at {corner}: {len(decks)} decks, "
                     f"{sum(len(deck.points) for deck in decks)} points")
        rows = {}
        for deck, result in zip(decks, run_decks(decks, build, workers, progress)):
            for row in arcs.values_of(deck, result):
                rows.setdefault((deck.meta["edge"], deck.meta["slew_ps"], row["load_ff"]),
                                []).append(row)
        entry = arcs.tables_of(arc, corner, rows, slews, loads)
        found[f"{start}/{end}"] = dict(entry, related=start, pin=end, reduced=reduced)
    return found


# Options

def bound_ff(direct_ff: float) -> float:
    """3 % or 0.05 fF of a direct run, whichever is larger."""
    percent = acceptance("effective_capacitance", "error_pct")
    floor_ff = acceptance("effective_capacitance", "error_ff")
    return max(percent / 100 * abs(direct_ff), floor_ff)


def claimed_methods(macro: Macro) -> tuple:
    return regime.CLAIMS[macro.regime]


def study_listed(pending: Path) -> set:
    """Models that the study lists, as (method, route class, corner)."""
    return {row.parts for row in pending_list.family_rows(pending, "study")
            if not row.tool and row.parts[0] in regime.METHODS}


def characterise(names: list, corners: list, build: Path, workers: int = 2,
                 pending: Path = ROOT / "signoff" / "pending", drivers: Path | None = None,
                 progress=None, reduced: bool = False) -> dict:
    """Every option of every macro at every corner, with its design slews and direct runs."""
    build = Path(build)
    say = progress or (lambda text: None)
    macros = load_macros(names)
    listed = study_listed(pending)
    results = {}
    for corner in corners:
        driver_lib = Path(drivers or ROOT / "lib") / f"iris_drivers_{corner}.lib"
        models, fixed, results[corner] = {}, [], {}
        for macro in macros:
            _, found = write_macro(macro, build)
            for route in macro.routes:
                models[(macro.name, route.pin)] = pin_model(macro, route, found[route.pin],
                                                            corner, build)
        for macro in macros:
            driver = Driver(macro.driver, driver_lib, macro.driver_slew_ps,
                            driver_index(driver_lib, macro.driver))
            items = [FixedPoint(models[(macro.name, route.pin)], method, edge)
                     for method in claimed_methods(macro) for route in macro.routes
                     for edge in pincap.EDGES]
            say(f"{macro.name} at {corner}: design slews of {len(items)} pins, methods and edges")
            design_slews(items, driver, say)
            fixed += items
            results[corner][macro.name] = {"macro": macro, "driver": driver, "fixed": items}

        # each option's pin slew, its written values and OpenSTA's slew into them
        asked = {}
        for macro in macros:
            entry = results[corner][macro.name]
            entry["options"] = options_of(macro, entry["fixed"], models, corner, listed)
            driver = entry["driver"]
            for option in entry["options"].values():
                for pin in option["pins"].values():
                    if pin.get("slew_ps") is None:
                        continue
                    rise, fall = pin["c_eff_ff"]["rise"], pin["c_eff_ff"]["fall"]
                    slews = driver.slews([rise, fall])
                    pin["sta_slew_ps"] = {"rise": slews[0][0], "fall": slews[1][1]}
            for option in entry["options"].values():
                for route in macro.routes:
                    pin = option["pins"][route.pin]
                    for edge in pincap.EDGES:
                        wanted = asked.setdefault(((macro.name, route.pin), edge), set())
                        for slew in _direct_slews(pin, edge):
                            wanted.add(slew_key(slew))
        say(f"direct runs at {corner}")
        direct = direct_runs(asked, models, build, workers, say)
        say(f"leakage at {corner}")
        for name, leakage in leakages(macros, corner, build, workers).items():
            results[corner][name]["leakage"] = leakage

        for macro in macros:
            entry = results[corner][macro.name]
            for option in entry["options"].values():
                judge_option(option, direct, macro)

        # arcs up to the largest max_transition that any written option gives the pin
        for macro in macros:
            entry = results[corner][macro.name]
            limits = {}
            for option in entry["options"].values():
                if not option["written"]:
                    continue
                for pin_name, pin in option["pins"].items():
                    limits[pin_name] = max(limits.get(pin_name, 0.0), pin["max_transition_ps"])
            chains_of = {route.pin: models[(macro.name, route.pin)].chain
                         for route in macro.routes}
            entry["arcs"] = macro_arcs(macro, corner, chains_of, limits, entry["driver"].index_ps,
                                       build, workers, reduced, say)
    return {"results": results, "models": None}


def _direct_slews(pin: dict, edge: str) -> list:
    slews = []
    if pin.get("slew_ps") is not None:
        slews.append(pin["slew_ps"])
    if pin.get("sta_slew_ps"):
        slews.append(pin["sta_slew_ps"][edge])
    if pin.get("at_admittance_slew_ps") is not None:
        slews.append(pin["at_admittance_slew_ps"])
    return slews


def options_of(macro: Macro, fixed: list, models: dict, corner: str, listed: set) -> dict:
    """Each claimed method's option: its pins' design slews and values, or its reason."""
    options = {}
    admittance = {}
    for method in claimed_methods(macro):
        option = {"method": method, "pins": {}, "reasons": []}
        # the regime option stands on the listing of the method that the rule picks for the
        # macro, because the study's regime misses on long routes all lie where it picks two_term
        judged = regime.REGIME_METHOD[macro.regime] if method == "regime" else method
        if (judged, macro.route_class, corner) in listed:
            option["reasons"].append(f"the study lists study:{judged}/{macro.route_class}/{corner}")
        for route in macro.routes:
            model = models[(macro.name, route.pin)]
            items = [item for item in fixed if item.model is model and item.method == method]
            pin = {"edges": {item.edge: {"start_ps": item.start_ps, "passes": item.passes,
                                         "bracket": item.bracket, "slew_ps": item.slew_ps,
                                         "reason": item.reason} for item in items},
                   "n": model.chain.n, "r_ohm": model.chain.r, "c_f": model.chain.c,
                   "states": model.states}
            reasons = [f"{route.pin} {item.edge}: {item.reason}" for item in items if item.reason]
            if reasons:
                option["reasons"] += reasons
                pin["slew_ps"] = None
            else:
                pin["slew_ps"] = max(item.slew_ps for item in items)
                pin["max_transition_ps"] = round_up(pin["slew_ps"])
                values = {edge: model.c_eff(method, edge, pin["slew_ps"]) for edge in pincap.EDGES}
                bad = [f"{route.pin} {edge}: {value}" for edge, value in values.items()
                       if isinstance(value, str)]
                if bad:
                    option["reasons"] += bad
                    pin["slew_ps"] = None
                else:
                    pin["c_eff_ff"] = values
            option["pins"][route.pin] = pin
        if method == "admittance":
            admittance = option
        options[method] = option

    # a method without a design slew is measured at the admittance option's
    for option in options.values():
        for name, pin in option["pins"].items():
            if pin["slew_ps"] is None and admittance and admittance["pins"][name]["slew_ps"]:
                model = models[(macro.name, name)]
                slew = admittance["pins"][name]["slew_ps"]
                pin["at_admittance_slew_ps"] = slew
                pin["c_eff_at_admittance_ff"] = {edge: model.c_eff(option["method"], edge, slew)
                                                 for edge in pincap.EDGES}

    # the rule at the slew that each pin is judged at
    for option in options.values():
        for name, pin in option["pins"].items():
            slew = pin["slew_ps"] if pin["slew_ps"] is not None else pin.get("at_admittance_slew_ps")
            if slew is None:
                continue
            model = models[(macro.name, name)]
            judged = regime.judge(model.chain.n, model.chain.r * model.chain.c, model.t_w(slew))
            pin["rule"] = {"slew_ps": slew, "regime": judged.regime, "kappa": judged.kappa,
                           "route": judged.route, "t_w_ps": model.t_w(slew) * 1e12}
    return options


def judge_option(option: dict, direct: dict, macro: Macro) -> None:
    """Errors of an option against its direct runs; an option that misses on a pin is left out."""
    for name, pin in option["pins"].items():
        key = (macro.name, name)
        pin["direct_ff"], pin["error_pct"], pin["low_ff"] = {}, {}, {}
        for edge in pincap.EDGES:
            runs = direct.get((key, edge), {})
            if pin.get("slew_ps") is not None:
                measured = runs[slew_key(pin["slew_ps"])]
                value = pin["c_eff_ff"][edge]
                pin["direct_ff"][edge] = measured
                pin["error_pct"][edge] = 100 * (value - measured) / measured
                if abs(value - measured) > bound_ff(measured):
                    option["reasons"].append(
                        f"{name} {edge}: {value:.4f} fF against {measured:.4f} fF direct at "
                        f"{pin['slew_ps']:.2f} ps ({pin['error_pct'][edge]:+.2f} %)")
                at_sta = runs[slew_key(pin["sta_slew_ps"][edge])]
                pin["low_ff"][edge] = {"slew_ps": pin["sta_slew_ps"][edge], "direct_ff": at_sta,
                                       "excess_ff": value - at_sta}
                if at_sta - value > bound_ff(at_sta):
                    option["reasons"].append(
                        f"{name} {edge}: {value:.4f} fF lies {at_sta - value:.4f} fF below the "
                        f"direct run at OpenSTA's {pin['sta_slew_ps'][edge]:.2f} ps")
            elif pin.get("at_admittance_slew_ps") is not None:
                measured = runs[slew_key(pin["at_admittance_slew_ps"])]
                value = pin["c_eff_at_admittance_ff"][edge]
                pin["direct_ff"][edge] = measured
                pin["error_pct"][edge] = (None if isinstance(value, str)
                                          else 100 * (value - measured) / measured)
    option["written"] = not option["reasons"]


# Liberty

def _rename(text: str, names: dict) -> str:
    import re
    return re.sub(r"\b[A-Za-z_]\w*\b", lambda match: names.get(match.group(0), match.group(0)),
                  text)


def sink_names(macro: Macro, sink: Sink) -> dict:
    """Each cell pin and state variable of a sink, as the macro names it."""
    spec = pincap.cell_spec(sink.cell)
    names = dict(sink.pins)
    for route in macro.routes:
        if route.sink == sink.name:
            names[route.sink_pin] = route.pin
    states = list(spec.group_state) if spec.group != "statetable" else [spec.group_state[1]]
    for state in [*states, *spec.internal]:
        for word in state.split():
            names.setdefault(word, f"{word}_{sink.name}")
    return names


def logic_entry(macro: Macro) -> dict:
    """Outputs, internal pins and storage groups of every sink, in the macro's names."""
    outputs, internal, groups = [], [], []
    for sink in macro.sinks:
        spec = pincap.cell_spec(sink.cell)
        names = sink_names(macro, sink)
        for cell_pin, function in spec.outputs.items():
            kind, text = (("function", function) if isinstance(function, str)
                          else next(iter(function.items())))
            outputs.append({"name": names[cell_pin], "kind": kind,
                            "function": _rename(text, names)})
        internal += [names[name] for name in spec.internal]
        if spec.group == "statetable":
            rows = ", \\\n               ".join(spec.table)
            state = ", ".join(f'"{_rename(words, names)}"' for words in spec.group_state)
            groups.append({"kind": "statetable", "state": state,
                           "attributes": [("table", f'"{rows}"')]})
        elif spec.group:
            from iris.liberty import BARE
            groups.append({"kind": spec.group,
                           "state": ",".join(names[word] for word in spec.group_state),
                           "attributes": [(key, value if key in BARE else
                                           f'"{_rename(value, names)}"')
                                          for key, value in spec.group_attributes.items()]})
    return {"outputs": outputs, "internal": internal, "groups": groups}


def _value(value: float) -> str:
    if not (math.isfinite(value) and value > 0):
        raise IrisError(f"capacitance {value} fF is not above zero")
    return f"{value:.6f}"


def direct_pins(macro: Macro, seq_lib: Path) -> list:
    """Pins wired straight to sinks, with the sum of their sinks' per-cell values."""
    cells = read_library(seq_lib)
    inputs, _ = macro.ports()
    routed = {route.pin for route in macro.routes}
    pins = []
    for port in inputs:
        if port in routed:
            continue
        rise = fall = 0.0
        clock = False
        for sink in macro.sinks:
            spec = pincap.cell_spec(sink.cell)
            for cell_pin, name in sink.pins.items():
                if name != port:
                    continue
                if sink.cell not in cells or cell_pin not in cells[sink.cell]:
                    raise IrisError(f"{seq_lib} lacks {sink.cell}/{cell_pin} for port {port} of "
                                    f"macro {macro.name}")
                rise += cells[sink.cell][cell_pin]["rise"]
                fall += cells[sink.cell][cell_pin]["fall"]
                clock = clock or cell_pin in spec.clocks
        pins.append({"name": port, "clock": clock, "rise": _value(rise), "fall": _value(fall),
                     "capacitance": _value(max(rise, fall)), "max_transition": None})
    return pins


def library_text(macro: Macro, option: dict, corner: str, seq_lib: Path, command: str,
                 leakage: dict, macro_arcs_of: dict | None = None) -> str:
    from iris import liberty
    header = kit.cell_header(macro.sinks[0].cell, corner)
    attributes, default_conditions = [], None
    for name, value in header["attributes"]:
        if name == liberty.HEADER_LAST:
            default_conditions = liberty._plain(value)
            continue
        attributes.append((name, liberty._format_value(value)))
    conditions = [(name, [(key, liberty._plain(value)) for key, value in entries])
                  for name, entries in header["operating_conditions"]]
    inputs = []
    for route in macro.routes:
        pin = option["pins"][route.pin]
        rise, fall = pin["c_eff_ff"]["rise"], pin["c_eff_ff"]["fall"]
        clock = route.sink_pin in pincap.cell_spec(macro.sink(route.sink).cell).clocks
        inputs.append({"name": route.pin, "clock": clock, "rise": _value(rise),
                       "fall": _value(fall), "capacitance": _value(max(rise, fall)),
                       "max_transition": f"{pin['max_transition_ps']:.1f}"})
    inputs += direct_pins(macro, seq_lib)
    area = sum(kit.cell_area(sink.cell) for sink in macro.sinks)
    cell = {"name": macro.cell, "area": f"{area:g}", "inputs": inputs,
            "leakage": f"{leakage['mean_pw']:.6g}", **logic_entry(macro)}
    for key, entry in (macro_arcs_of or {}).items():
        timing = liberty.timing_entry(_ArcName(entry, key), entry)
        pin = next(pin for pin in cell["outputs"] if pin["name"] == entry["pin"])
        pin.setdefault("timings", []).append(timing)
    for pin in cell["outputs"]:
        pin.setdefault("timings", [])
    templates = liberty.templates_of([{"outputs": cell["outputs"], "inputs": []}])
    banner = (f"Generated by `{command}`: macro {macro.name}, method {option['method']}, "
              f"from the project's own ngspice records and OpenSTA, with the header of the "
              f"kit's {Path(header['path']).name}. Do not edit.")
    return pincap.TEMPLATES.get_template("boundary.lib").render(
        banner=banner, library=f"iris_boundary_{macro.name}_{option['method']}_{corner}",
        attributes=attributes, conditions=conditions, default_conditions=default_conditions,
        cell=cell, templates=templates)


@dataclass(frozen=True)
class _ArcName:
    """A macro arc as the Liberty writer names it."""
    entry: dict
    key: str

    @property
    def name(self) -> str:
        return self.key

    @property
    def related(self) -> str:
        return self.entry["related"]

    @property
    def timing_type(self) -> str:
        return self.entry["timing_type"]

    @property
    def timing_sense(self) -> str:
        return self.entry["timing_sense"]


def library_path(folder: Path, macro: str, method: str, corner: str) -> Path:
    return Path(folder) / f"iris_boundary_{macro}_{method}_{corner}.lib"


# Results

def results_path(build: Path, corner: str, grid: str = "full") -> Path:
    """The results of one corner; those of the CI arc grid stand apart, so that the libraries
    of make run and of make sample each keep their own."""
    if grid not in ARC_GRIDS:
        raise IrisError(f"arc grid {grid!r} is not one of {', '.join(ARC_GRIDS)}")
    folder = Path(build) / "boundary"
    return (folder if grid == "full" else folder / grid) / f"{corner}.json"


def to_rows(results: dict) -> dict:
    """The results of each corner as plain data."""
    plain = {}
    for corner, macros in results.items():
        plain[corner] = {}
        for name, entry in macros.items():
            macro = entry["macro"]
            plain[corner][name] = {
                "cell": macro.cell, "claim": {"regime": macro.regime, "route": macro.route_class},
                "driver": {"cell": macro.driver, "input_slew_ps": macro.driver_slew_ps,
                           "liberty": str(entry["driver"].liberty),
                           "sta_calls": entry["driver"].calls},
                "leakage": entry["leakage"], "arcs": entry["arcs"],
                "options": entry["options"]}
    return plain


def results_text(corner: str, macros: dict, commit: str) -> str:
    return json.dumps({"commit": commit, "corner": corner, "macros": macros}, indent=1,
                      allow_nan=False)


def write_results(plain: dict, build: Path, commit: str, grid: str = "full") -> list:
    paths = []
    for corner, macros in plain.items():
        path = results_path(build, corner, grid)
        path.parent.mkdir(parents=True, exist_ok=True)
        paths.append(write_text(path, results_text(corner, macros, commit)))
    return paths


def read_results(build: Path, corner: str, grid: str = "full") -> dict:
    path = results_path(build, corner, grid)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise IrisError(f"{path} is missing; run iris boundary first") from error
    except (OSError, ValueError) as error:
        raise IrisError(f"{path} is unreadable: {error}") from error
    if not isinstance(data, dict) or data.get("corner") != corner \
            or not isinstance(data.get("macros"), dict) or not data["macros"] \
            or not isinstance(data.get("commit"), str):
        raise IrisError(f"{path} is garbled: it needs its corner {corner}, a commit and macros")
    return data


def kept_results(build: Path, corners: list, names: list, grid: str = "full") -> dict:
    """The results of every macro that a run of the named macros leaves alone, each with the
    commit that made it. A results file that cannot be read is refused before the run unless
    the run replaces every macro of the project."""
    kept = {}
    for corner in corners:
        kept[corner] = {}
        if not results_path(build, corner, grid).exists():
            continue
        try:
            data = read_results(build, corner, grid)
        except IrisError as error:
            if set(names) >= set(MACRO_NAMES):
                continue
            raise IrisError(f"{error}; run every macro, or remove the file, to start the "
                            f"results afresh") from error
        for name, entry in data["macros"].items():
            if name not in names:
                kept[corner][name] = dict(entry, commit=entry.get("commit", data["commit"]))
    return kept


def _order(name: str) -> tuple:
    return (MACRO_NAMES.index(name) if name in MACRO_NAMES else len(MACRO_NAMES), name)


def _free_folder(folder: Path, what: str) -> None:
    """Refuse a folder that a file stands in the way of, or that cannot take a new file."""
    folder = Path(folder)
    existing = folder
    while not existing.exists() and existing != existing.parent:
        existing = existing.parent
    if not existing.is_dir():
        raise IrisError(f"{what} {folder}: {existing} is a file in the way, not a folder")

    # a new file proves the folder writable where the mode bits do not, as for root
    probe = existing / f"iris_probe.{os.getpid()}.{secrets.token_hex(4)}.part"
    try:
        os.close(os.open(probe, os.O_WRONLY | os.O_CREAT | os.O_EXCL, 0o644))
        os.unlink(probe)
    except OSError as error:
        raise IrisError(f"{what} {folder} cannot be written: "
                        f"{error.strerror or error}") from error


def check_outputs(macros: list, corners: list, out: Path, build: Path,
                  grid: str = "full") -> None:
    """Refuse, before any run, a library or results folder that cannot take every file of
    the run, and a folder standing where one of those files goes."""
    _free_folder(out, "library folder")
    _free_folder(results_path(build, corners[0], grid).parent, "results folder")
    paths = [results_path(build, corner, grid) for corner in corners]
    paths += [library_path(out, macro.name, method, corner) for macro in macros
              for method in claimed_methods(macro) for corner in corners]
    for path in paths:
        if path.exists() and not path.is_file():
            raise IrisError(f"{path} is in the way: it is not a file, and the run would write "
                            f"one there")


def library_texts(results: dict, folder: Path, seq_folder: Path, command: str) -> dict:
    """Each written option's library text by path, and None for an option left out, whose
    stale library is removed."""
    texts = {}
    for corner, macros in results.items():
        for name, entry in macros.items():
            for method, option in entry["options"].items():
                path = library_path(folder, name, method, corner)
                if not option["written"]:
                    texts[path] = None
                    continue
                texts[path] = library_text(entry["macro"], option, corner,
                                           Path(seq_folder) / f"iris_seq_{corner}.lib", command,
                                           entry["leakage"], entry.get("arcs"))
    return texts


def replace_files(texts: dict) -> list:
    """Write every text beside its file, and move them into place only once all are written;
    a path given None is removed then. A failed write leaves every file as it was."""
    staged, made = [], []
    try:
        for path, text in texts.items():
            if text is None:
                continue
            path = Path(path)
            missing = [folder for folder in (path.parent, *path.parent.parents)
                       if not folder.exists()]
            path.parent.mkdir(parents=True, exist_ok=True)
            made += reversed(missing)
            temporary = path.with_name(f"{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part")
            staged.append((temporary, path))
            with named(path, temporary):
                temporary.write_text(text)
        for temporary, path in staged:
            with named(path, temporary):
                temporary.replace(path)
        made = []
        for path, text in texts.items():
            if text is None:
                Path(path).unlink(missing_ok=True)
    finally:
        for temporary, _ in staged:
            temporary.unlink(missing_ok=True)

        # folders made for a write that failed
        for folder in reversed(made):
            try:
                folder.rmdir()
            except OSError:
                pass
    return [Path(path) for path, text in texts.items() if text is not None]


def publish(results: dict, kept: dict, build: Path, out: Path, seq_folder: Path, command: str,
            commit: str, grid: str = "full") -> tuple[dict, list]:
    """This run's results beside the kept results of every other macro, and the libraries of
    this run's macros, all moved into place together. Returns this run's results as plain
    data and the files written."""
    plain = to_rows(results)
    texts = {}
    for corner, macros in plain.items():
        merged = dict(kept.get(corner, {}))
        merged.update({name: dict(entry, commit=commit) for name, entry in macros.items()})
        merged = {name: merged[name] for name in sorted(merged, key=_order)}
        texts[results_path(build, corner, grid)] = results_text(corner, merged, commit)
    texts.update(library_texts(results, out, seq_folder, command))
    return plain, replace_files(texts)


def summary_lines(plain: dict) -> list:
    lines = []
    for corner, macros in plain.items():
        for name, entry in macros.items():
            for method, option in entry["options"].items():
                state = "written" if option["written"] else "left out"
                pins = []
                for pin_name, pin in option["pins"].items():
                    if pin.get("slew_ps") is not None:
                        errors = ", ".join(f"{edge} {pin['c_eff_ff'][edge]:.4f} fF "
                                           f"({pin['error_pct'][edge]:+.2f} %)"
                                           for edge in pincap.EDGES)
                        pins.append(f"{pin_name} at {pin['slew_ps']:.2f} ps: {errors}")
                    else:
                        pins.append(f"{pin_name}: no design slew")
                lines.append(f"{name}/{method}/{corner} {state}; " + "; ".join(pins)
                             + ("" if option["written"] else f" ({option['reasons'][0]})"))
    return lines


def pending_line(name: str, method: str, corner: str, option: dict, commit: str) -> str:
    """The pending row of an option left out, with each pin's measured error."""
    parts = []
    for pin_name, pin in option["pins"].items():
        errors = pin.get("error_pct", {})
        worst = max((edge for edge in pincap.EDGES if errors.get(edge) is not None),
                    key=lambda edge: abs(errors[edge]), default=None)
        if pin.get("slew_ps") is not None and worst:
            parts.append(f"{pin_name} {errors[worst]:+.2f} % ({worst}) at its design slew of "
                         f"{pin['slew_ps']:.2f} ps")
        elif worst:
            parts.append(f"{pin_name} has no design slew, {errors[worst]:+.2f} % ({worst}) at the "
                         f"admittance option's {pin['at_admittance_slew_ps']:.2f} ps")
        else:
            parts.append(f"{pin_name} has no design slew and no measured error")
    reason = option["reasons"][0]
    return (f"boundary:{name}/{method}/{corner}   left out: {'; '.join(parts)}; {reason} "
            f"(iris boundary at commit {commit})")

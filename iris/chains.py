"""RC chain detector"""

import gzip
import math
import os
import re
from collections import Counter
from dataclasses import dataclass, field
from pathlib import Path

from iris import IrisError

TOLERANCE = 1e-9

# ngspice takes gnd as another name of node 0
GROUND = {"0", "gnd"}

SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6, "u": 1e-6,
         "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
VALUE = re.compile(r"^([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?[a-z]*$", re.I)
NUMBER = re.compile(r"^[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?$")

# Terminal names of the element letters that are read, in node order. N lines are the OSDI
# BSIM-CMG devices that the kit adapter writes, with the four nodes of an M line.
TERMINALS = {
    "m": ("drain", "gate", "source", "bulk"),
    "n": ("drain", "gate", "source", "bulk"),
    "j": ("drain", "gate", "source"),
    "q": ("collector", "base", "emitter"),
}
KINDS = {
    "v": ("voltage source", 2), "i": ("current source", 2), "l": ("inductor", 2),
    "d": ("diode", 2), "b": ("behavioral source", 2), "e": ("controlled source", 4),
    "g": ("controlled source", 4), "f": ("controlled source", 2), "h": ("controlled source", 2),
    "s": ("switch", 4), "w": ("switch", 2), "t": ("transmission line", 4),
}
SOURCES = {"voltage source", "current source"}

SPEF_C_UNITS = {"PF": 1e-12, "FF": 1e-15}
SPEF_R_UNITS = {"OHM": 1.0, "KOHM": 1e3}
SPEF_T_UNITS = {"NS": 1e-9, "PS": 1e-12}
SPEF_L_UNITS = {"HENRY": 1.0, "MH": 1e-3, "UH": 1e-6}

# header lines that change how every later net is read
SPEF_SETTINGS = ("*DIVIDER", "*DELIMITER", "*C_UNIT", "*R_UNIT", "*T_UNIT", "*L_UNIT")


@dataclass(eq=False)
class Element:
    name: str
    kind: str
    nodes: tuple
    value: float | None = None
    roles: tuple = ()
    direction: str = ""

    def is_grounded(self) -> bool:
        return any(node in GROUND for node in self.nodes)

    def other(self, node: str) -> str:
        first, second = self.nodes
        return second if node == first else first


@dataclass
class Net:
    name: str
    nodes: list
    spelled: dict
    incident: dict
    elements: list = field(default_factory=list)
    delimiter: str = ":"
    line: int | None = None

    def held(self, node: str) -> list:
        return self.incident.get(node, [])

    def resistors_at(self, node: str) -> list:
        return [element for element in self.held(node) if _joins(element)]

    def capacitance(self) -> float:
        return sum(element.value for element in self.elements if element.kind == "capacitor")

    def resistor_count(self) -> int:
        return sum(1 for element in self.elements if element.kind == "resistor")


@dataclass(frozen=True)
class Chain:
    name: str
    n: int
    r: float
    c: float
    head: str
    end: str
    sink: str | None
    c_head: float | None = None
    c_end: float | None = None

    def __str__(self) -> str:
        return (f"{self.name} accepted: n {self.n}, R {ohms(self.r)}, "
                f"C {femtofarads(self.c)}, head {self.head}, end {self.end}, "
                f"sink {self.sink or 'none (open end)'}")


@dataclass(frozen=True)
class Refusal:
    name: str
    kind: str
    node: str
    reason: str

    def __str__(self) -> str:
        return f"{self.name} refused: {self.reason}"


class Refused(Exception):
    def __init__(self, kind: str, node: str, reason: str):
        super().__init__(reason)
        self.kind, self.node, self.reason = kind, node, reason


def ohms(value: float) -> str:
    return f"{value:.6g} ohm"


def femtofarads(value: float) -> str:
    return f"{value * 1e15:.6g} fF"


def _joins(element: Element) -> bool:
    return element.kind == "resistor" and not element.is_grounded()


def _same(first: float, second: float) -> bool:
    return abs(first - second) <= TOLERANCE * max(abs(first), abs(second))


def _read_text(path: Path) -> str:
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as stream:
                return stream.read()
        return path.read_text()
    except FileNotFoundError as error:
        raise IrisError(f"netlist {path} not found") from error
    except (OSError, EOFError, UnicodeDecodeError) as error:
        reason = getattr(error, "strerror", None) or str(error)
        raise IrisError(f"netlist {path} cannot be read ({reason})") from error


# SPICE reading

def spice_value(text: str) -> float:
    match = VALUE.match(text)
    if not match:
        raise ValueError(f"'{text}' is not a number")
    suffix = (match.group(2) or "").lower()
    value = float(match.group(1)) * SCALE.get(suffix, 1.0)
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not a finite number")
    return value


def _strip_comment(line: str) -> str:
    line = re.sub(r"(^|\s)\$.*$", "", line)
    return line.split(";", 1)[0].rstrip()


def _logical_lines(path: Path, text: str, first: bool) -> list:
    """Joined lines with the file and number of their first line, comments removed."""
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        if first and number == 1:
            continue
        stripped = raw.strip()
        if not stripped or stripped.startswith("*"):
            continue
        line = _strip_comment(stripped)
        if line.startswith("+"):
            if not lines:
                raise IrisError(f"{path}:{number}: continuation line with nothing to continue")
            lines[-1][2] += " " + line[1:].strip()
            continue
        if line:
            lines.append([path, number, line])
    return lines


def _gather(path: Path, text: str, first: bool, seen: tuple) -> list:
    gathered = []
    for where, number, line in _logical_lines(path, text, first):
        fields = line.split()
        if fields[0].lower() not in (".include", ".inc"):
            gathered.append((where, number, line))
            continue
        if len(fields) != 2:
            raise IrisError(f"{where}:{number}: .include takes one file name")
        target = Path(fields[1].strip("'\""))
        if not target.is_absolute():
            target = where.parent / target
        if target.resolve() in seen:
            raise IrisError(f"{where}:{number}: {target} includes itself")
        try:
            included = _read_text(target)
        except IrisError as error:
            raise IrisError(f"{where}:{number}: cannot follow .include {fields[1]}, "
                            f"{error}") from error
        gathered += _gather(target, included, False, seen + (target.resolve(),))
    return gathered


def _split_params(fields: list) -> tuple[list, dict]:
    positional, params = [], {}
    for field_text in fields:
        if "=" in field_text:
            key, _, value = field_text.partition("=")
            params[key.lower()] = value
        elif field_text.lower() == "params:":
            continue
        else:
            positional.append(field_text)
    return positional, params


def _subckt_ports(lines: list) -> dict:
    ports = {}
    for _where, _number, line in lines:
        fields = line.split()
        if fields[0].lower() == ".subckt" and len(fields) >= 2:
            positional, _params = _split_params(fields[2:])
            ports[fields[1].lower()] = positional
    return ports


def _spice_element(fields: list, ports: dict) -> Element:
    name = fields[0]
    letter = name[0].lower()
    if letter in "rc":
        positional, params = _split_params(fields[1:])
        if len(positional) < 2:
            raise ValueError("it needs two nodes and a value")
        key = "r" if letter == "r" else "c"
        if len(positional) >= 3:
            value = spice_value(positional[2])
        elif key in params or ("resistance" if key == "r" else "capacitance") in params:
            value = spice_value(params.get(key) or params.get("resistance" if key == "r"
                                                                else "capacitance"))
        else:
            raise ValueError("it has no value")
        multiplier = spice_value(params["m"]) if "m" in params else 1.0
        if multiplier <= 0:
            raise ValueError(f"the multiplier m={params['m']} of {name} is not above zero")
        value = value / multiplier if letter == "r" else value * multiplier
        if not math.isfinite(value):
            raise ValueError(f"the value of {name} is not finite once m={params['m']} is taken")
        kind = "resistor" if letter == "r" else "capacitor"
        return Element(name, kind, (positional[0].lower(), positional[1].lower()), value,
                       (positional[0], positional[1]))
    if letter in TERMINALS:
        roles = TERMINALS[letter]
        if len(fields) < len(roles) + 2:
            raise ValueError(f"it needs {len(roles)} nodes and a model")
        nodes = fields[1:1 + len(roles)]
        return Element(name, "transistor", tuple(node.lower() for node in nodes), None, roles)
    if letter == "x":
        positional, _params = _split_params(fields[1:])
        if len(positional) < 2:
            raise ValueError("it needs its nodes and a subcircuit name")
        subckt, nodes = positional[-1], positional[:-1]
        names = ports.get(subckt.lower())
        roles = tuple(names) if names and len(names) == len(nodes) else \
            tuple(str(index) for index in range(1, len(nodes) + 1))
        return Element(name, "instance", tuple(node.lower() for node in nodes), None, roles)
    if letter in KINDS:
        kind, count = KINDS[letter]
        if len(fields) < count + 1:
            raise ValueError(f"it needs {count} nodes")
        nodes = fields[1:1 + count]
        return Element(name, kind, tuple(node.lower() for node in nodes), None, tuple(nodes))
    raise ValueError(f"element letter '{name[0]}' is not read")


def read_spice(path: Path) -> list:
    """One net for each run of nodes joined by resistors, in the order of the file."""
    path = Path(path)
    lines = _gather(path, _read_text(path), True, (path.resolve(),))
    ports = _subckt_ports(lines)
    elements, spelled, control, subckt = [], {}, False, None
    for where, number, line in lines:
        fields = line.split()
        keyword = fields[0].lower()

        # skip subcircuit bodies, control blocks, dot cards and mutual inductances
        if keyword == ".control":
            control = True
        elif keyword == ".endc":
            control = False
        elif control:
            continue
        elif keyword == ".subckt":
            if subckt is not None:
                raise IrisError(f"{where}:{number}: .subckt inside subckt {subckt[0]}")
            subckt = (fields[1] if len(fields) > 1 else "?", where, number)
        elif keyword == ".ends":
            if subckt is None:
                raise IrisError(f"{where}:{number}: .ends with no .subckt")
            subckt = None
        elif keyword == ".end" and subckt is None:
            break
        if control or subckt is not None or keyword.startswith(".") or keyword[0] == "k":
            continue

        try:
            element = _spice_element(fields, ports)
        except ValueError as error:
            raise IrisError(f"{where}:{number}: cannot read '{line[:60]}': {error}") from error
        for node, written in zip(element.nodes, fields[1:]):
            spelled.setdefault(node, written)
        elements.append(element)
    if subckt is not None:
        raise IrisError(f"{subckt[1]}:{subckt[2]}: subckt {subckt[0]} has no .ends")
    return _spice_nets(elements, spelled)


def _spice_nets(elements: list, spelled: dict) -> list:
    incident, order = {}, {}
    for element in elements:
        for node in dict.fromkeys(element.nodes):
            incident.setdefault(node, []).append(element)
            order.setdefault(node, len(order))

    # runs of nodes joined by resistors, each once
    parent = {}

    def root(node):
        while parent.setdefault(node, node) != node:
            parent[node] = parent[parent[node]]
            node = parent[node]
        return node

    for element in elements:
        if _joins(element):
            first, second = (root(node) for node in element.nodes)
            if first != second:
                parent[max(first, second, key=order.get)] = min(first, second, key=order.get)
    groups = {}
    for node in sorted(parent, key=order.get):
        groups.setdefault(root(node), []).append(node)

    # each element joins the net of every node it holds, in the order of the file
    members = {key: [] for key in groups}
    for element in elements:
        for key in dict.fromkeys(root(node) for node in element.nodes if node in parent):
            members[key].append(element)
    nets = [Net("", nodes, spelled, {node: incident[node] for node in nodes}, members[key])
            for key, nodes in groups.items()]

    # a name that two nets share, in any case, gives way to the net's head node
    names = [_prefix_name(net) for net in nets]
    heads = [spelled[_head(net)] for net in nets]
    while True:
        counts = Counter(name.lower() for name in names)
        shared = [index for index, name in enumerate(names)
                  if (not name or counts[name.lower()] > 1) and name != heads[index]]
        if not shared:
            break
        for index in shared:
            names[index] = heads[index]
    for net, name in zip(nets, names):
        net.name = name
    return nets


def _prefix_name(net: Net) -> str:
    keys = net.nodes
    prefix = os.path.commonprefix(keys)

    # a prefix that ends inside the node numbers loses its digits
    if prefix and prefix[-1].isdigit() and all(len(key) > len(prefix) and key[len(prefix)].isdigit()
                                               for key in keys):
        prefix = prefix.rstrip("0123456789")
    prefix = prefix.rstrip("_.:/#[-")
    if not prefix:
        return ""
    return net.spelled[keys[0]][:len(prefix)]


# SPEF reading

@dataclass
class _SpefHeader:
    divider: str = "/"
    delimiter: str = ":"
    c_unit: float | None = None
    r_unit: float | None = None
    t_unit: float | None = None
    names: dict = field(default_factory=dict)


def _spef_tokens(text: str) -> list:
    lines = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.split("//", 1)[0].strip()
        if line:
            lines.append((number, line.split()))
    return lines


def _unit(fields: list, table: dict, where: str) -> float:
    if len(fields) != 3 or not NUMBER.match(fields[1]) or fields[2].upper() not in table:
        raise IrisError(f"{where}: cannot read the unit '{' '.join(fields)}' "
                        f"(units known: {', '.join(table)})")
    value = float(fields[1]) * table[fields[2].upper()]
    if not math.isfinite(value) or value <= 0:
        raise IrisError(f"{where}: the unit '{' '.join(fields)}' is not a finite number above zero")
    return value


def _spef_value(text: str, unit: float) -> float:
    parts = text.split(":")
    if len(parts) not in (1, 3) or not all(NUMBER.match(part) for part in parts):
        raise ValueError(f"'{text}' is not a value")

    # a min:typ:max triplet is read at its typical value
    value = float(parts[len(parts) // 2]) * unit
    if not math.isfinite(value):
        raise ValueError(f"'{text}' is not a finite value")
    return value


def read_spef(path: Path) -> list:
    """One net for each *D_NET, with its pins, capacitors and resistors."""
    path = Path(path)
    lines = _spef_tokens(_read_text(path))
    header = _SpefHeader()
    nets, index, section, given, named = [], 0, None, {}, {}
    while index < len(lines):
        number, fields = lines[index]
        keyword = fields[0].upper()
        where = f"{path}:{number}"
        if keyword == "*D_NET":
            net, index = _spef_net(path, lines, index, header)
            if net.name in named:
                raise IrisError(f"{where}: net {net.name} is given a second time, first at line "
                                f"{named[net.name].line}")
            named[net.name] = net
            nets.append(net)
            continue

        # a setting given twice or after a net would read the nets around it in two ways
        if keyword in SPEF_SETTINGS and keyword in given:
            raise IrisError(f"{where}: a second {keyword}, after the one at line {given[keyword]}")
        if keyword in SPEF_SETTINGS and nets:
            raise IrisError(f"{where}: {keyword} comes after the first net, at line "
                            f"{nets[0].line}")
        if keyword in SPEF_SETTINGS:
            given[keyword] = number

        if keyword == "*R_NET":
            raise IrisError(f"{where}: net {fields[1] if len(fields) > 1 else '?'} is a reduced "
                            f"*R_NET, which is not read")
        if keyword == "*DIVIDER" and len(fields) == 2:
            header.divider = fields[1]
        elif keyword == "*DELIMITER" and len(fields) == 2:
            header.delimiter = fields[1]
        elif keyword == "*C_UNIT":
            header.c_unit = _unit(fields, SPEF_C_UNITS, where)
        elif keyword == "*R_UNIT":
            header.r_unit = _unit(fields, SPEF_R_UNITS, where)
        elif keyword == "*T_UNIT":
            header.t_unit = _unit(fields, SPEF_T_UNITS, where)
        elif keyword == "*L_UNIT":
            _unit(fields, SPEF_L_UNITS, where)
        elif keyword in ("*DIVIDER", "*DELIMITER"):
            raise IrisError(f"{where}: cannot read '{' '.join(fields)}'")
        elif keyword == "*NAME_MAP":
            section = "names"
        elif keyword in ("*PORTS", "*PHYSICAL_PORTS", "*POWER_NETS", "*GROUND_NETS",
                         "*DEFINE", "*PDEFINE", "*VARIATION_PARAMETERS"):
            section = "skip"
        elif re.match(r"^\*[A-Z_]+$", keyword):
            section = None
        elif section == "names" and re.match(r"^\*\d+$", fields[0]) and len(fields) == 2:
            if fields[0][1:] in header.names:
                raise IrisError(f"{where}: {fields[0]} is mapped a second time, first to "
                                f"{header.names[fields[0][1:]]} at line {given[fields[0]]}")
            header.names[fields[0][1:]] = fields[1]
            given[fields[0]] = number
        elif section != "skip":
            raise IrisError(f"{where}: cannot read '{' '.join(fields)[:60]}'")
        index += 1
    return nets


def _spef_name(text: str, header: _SpefHeader) -> str:
    match = re.match(r"^\*(\d+)(.*)$", text)
    if not match:
        return text
    if match.group(1) not in header.names:
        raise ValueError(f"*{match.group(1)} is not in the *NAME_MAP")
    return header.names[match.group(1)] + match.group(2)


def _spef_net(path: Path, lines: list, index: int, header: _SpefHeader) -> tuple:
    number, fields = lines[index]
    first = number
    if header.c_unit is None or header.r_unit is None:
        raise IrisError(f"{path}:{number}: the first *D_NET comes before *C_UNIT and *R_UNIT")
    try:
        name = _spef_name(fields[1], header)
    except (IndexError, ValueError) as error:
        raise IrisError(f"{path}:{number}: cannot read the net of '{' '.join(fields)}'") from error

    elements, spelled, section, pins = [], {}, None, set()

    def node(text):
        resolved = _spef_name(text, header)
        spelled.setdefault(resolved, resolved)
        return resolved

    index += 1
    while index < len(lines):
        number, fields = lines[index]
        keyword = fields[0].upper()
        try:
            if keyword == "*END":
                break
            if keyword in ("*D_NET", "*R_NET"):
                raise IrisError(f"{path}:{number}: net {name} has no *END before the next net")
            if keyword in ("*CONN", "*CAP", "*RES", "*INDUC"):
                section = keyword
            elif section == "*CONN" and keyword in ("*P", "*I"):
                pin = node(fields[1])
                direction = fields[2].upper()
                if direction not in ("I", "O", "B"):
                    raise ValueError(f"direction '{fields[2]}' is not I, O or B")
                pins.add(pin)
                kind = "port" if keyword == "*P" else "pin"
                elements.append(Element(pin, kind, (pin,), None, (), direction))
            elif section == "*CONN" and keyword == "*N":
                pass
            elif section == "*CAP" and len(fields) in (3, 4):
                nodes = tuple(node(text) for text in fields[1:-1])
                elements.append(Element(f"C{fields[0]}", "capacitor",
                                        nodes + ("0",) * (2 - len(nodes)),
                                        _spef_value(fields[-1], header.c_unit)))
            elif section == "*RES" and len(fields) == 4:
                nodes = tuple(node(text) for text in fields[1:3])
                elements.append(Element(f"R{fields[0]}", "resistor", nodes,
                                        _spef_value(fields[3], header.r_unit)))
            elif section == "*INDUC":
                pass
            else:
                raise ValueError("it is not an entry of the section")
        except (IndexError, ValueError) as error:
            raise IrisError(f"{path}:{number}: net {name}: cannot read '{' '.join(fields)[:60]}'"
                            f" ({error or 'too few fields'})") from error
        index += 1
    else:
        raise IrisError(f"{path}: net {name} has no *END, the file ends inside it")

    # a node belongs to the net when a pin, a resistor or a grounded capacitor holds it
    prefix = f"{name}{header.delimiter}"
    own = set(pins)
    for element in elements:
        if element.kind == "resistor" or (element.kind == "capacitor" and element.is_grounded()):
            own.update(element.nodes)

    def mine(held):
        return held not in GROUND and (held in own or held.startswith(prefix))

    incident, nodes = {}, []
    for element in elements:
        held = [node for node in dict.fromkeys(element.nodes) if mine(node)]
        if not held and element.kind == "capacitor":
            held = [element.nodes[0]]
        for node in held:
            if node not in incident:
                incident[node] = []
                nodes.append(node)
            incident[node].append(element)
    return Net(name, nodes, spelled, incident, elements, header.delimiter, first), index + 1


# Detection

def _sinks(net: Net, node: str) -> list:
    found = []
    for element in net.held(node):
        if element.kind == "transistor" and element.roles[element.nodes.index(node)] == "gate":
            found.append(element)
        elif element.kind == "instance":
            found.append(element)
        elif element.kind == "pin" and element.direction in ("I", "B"):
            found.append(element)
        elif element.kind == "port" and element.direction in ("O", "B"):
            found.append(element)
    return found


def _drives(element: Element, node: str) -> bool:
    if element.kind == "pin":
        return element.direction in ("O", "B")
    if element.kind == "port":
        return element.direction in ("I", "B")
    if element.kind in SOURCES:
        return True
    return element.kind == "transistor" and element.roles[element.nodes.index(node)] in (
        "drain", "source")


def _endpoints(net: Net) -> list:
    return [node for node in net.nodes if len(net.resistors_at(node)) == 1]


def _head(net: Net) -> str:
    """The driver pin of a SPEF net, else the end of the run that holds a driver and no sink."""
    spef_drivers = [node for node in net.nodes
                    if any(element.kind in ("pin", "port") and _drives(element, node)
                           for element in net.held(node))]
    if spef_drivers:
        return spef_drivers[0]
    endpoints = _endpoints(net)
    if not endpoints:
        return net.nodes[0]

    def rank(node):
        sink = bool(_sinks(net, node))
        driver = any(_drives(element, node) for element in net.held(node))
        return (sink, not driver)

    return min(endpoints, key=rank)


def describe(element: Element, node: str, net: Net) -> str:
    kind = element.kind
    if kind == "transistor":
        return f"the {element.roles[element.nodes.index(node)]} of {element.name}"
    if kind == "instance":
        return f"pin {element.roles[element.nodes.index(node)]} of {element.name}"
    if kind == "pin":
        instance, _, pin = element.name.rpartition(net.delimiter)
        return f"pin {pin} of {instance}"
    if kind == "port":
        return f"the port {element.name}"
    if kind == "resistor":
        return f"a resistor {element.name} to ground"
    if kind == "capacitor":
        return f"the coupling capacitor {element.name}"
    return f"the {kind} {element.name}"


def detect(net: Net) -> Chain | Refusal:
    try:
        return _walk(net)
    except Refused as refusal:
        return Refusal(net.name, refusal.kind, net.spelled.get(refusal.node, refusal.node),
                       refusal.reason)


def _walk(net: Net) -> Chain:
    spelled = net.spelled
    if not net.nodes:
        raise Refused("no resistor", net.name, "the net holds no node")
    head = _head(net)
    if not net.resistors_at(head):
        raise Refused("no resistor", head, f"node {spelled[head]} holds no resistor")
    if not _endpoints(net):
        raise Refused("loop", head, f"node {spelled[head]} lies on a loop of resistors, so the "
                                    f"run has no end")

    path, joined, previous, node = [head], [], None, head
    reached = {head}
    while True:
        outgoing = [element for element in net.resistors_at(node) if element is not previous]
        if len(outgoing) > 1:
            which = "second" if previous is None else "third"
            raise Refused("T-junction", node, f"node {spelled[node]} also holds a {which} "
                                              f"resistor {outgoing[1].name}")
        if node != head and outgoing:
            _interior(net, node, path)
        if not outgoing:
            break
        resistor = outgoing[0]

        # a zero-ohm resistor is refused rather than merged, so n counts real segments only
        if resistor.value <= 0:
            word = "a short" if resistor.value == 0 else "a negative resistor"
            raise Refused("zero resistor" if resistor.value == 0 else "negative resistor", node,
                          f"node {spelled[node]} holds {resistor.name} of "
                          f"{ohms(resistor.value)}, {word} that no ladder can take")
        if joined and not _same(resistor.value, joined[0].value):
            raise Refused("unequal resistors", node,
                          f"node {spelled[node]} holds {resistor.name} of "
                          f"{ohms(resistor.value)}, unequal to {joined[0].name} of "
                          f"{ohms(joined[0].value)}")
        following = resistor.other(node)
        if following in reached:
            raise Refused("loop", following, f"node {spelled[following]} closes a loop of "
                                             f"resistors through {resistor.name}")
        joined.append(resistor)
        path.append(following)
        reached.add(following)
        previous, node = resistor, following

    end = node
    unreached = [other for other in net.nodes if other not in reached]
    if unreached:
        raise Refused("split net", unreached[0], f"node {spelled[unreached[0]]} is not joined "
                                                 f"to the head {spelled[head]} by resistors")
    c_head = _end_capacitor(net, head, head=True)
    c_end = _end_capacitor(net, end, head=False)

    # a single segment has no interior node, so its C is the end capacitor
    interior = [_ground_capacitors(net, node)[0].value for node in path[1:-1]]
    c = interior[0] if interior else c_end
    if c is None:
        raise Refused("no capacitor", end, f"node {spelled[end]} holds no capacitor to ground, "
                                           f"so the single segment has no C")
    sink = " and ".join(describe(element, end, net) for element in _sinks(net, end)) or None
    return Chain(net.name, len(joined), joined[0].value, c, spelled[head], spelled[end], sink,
                 c_head, c_end)


def _ground_capacitors(net: Net, node: str) -> list:
    return [element for element in net.held(node)
            if element.kind == "capacitor" and element.is_grounded()]


def _interior(net: Net, node: str, path: list) -> None:
    spelled = net.spelled[node]
    for element in net.held(node):
        if _joins(element) or (element.kind == "capacitor" and element.is_grounded()):
            continue
        kind = "coupling capacitor" if element.kind == "capacitor" else "side branch"
        raise Refused(kind, node, f"node {spelled} also holds {describe(element, node, net)}")
    capacitors = _ground_capacitors(net, node)
    if not capacitors:
        raise Refused("no capacitor", node, f"node {spelled} holds no capacitor to ground")
    if len(capacitors) > 1:
        raise Refused("second capacitor", node, f"node {spelled} also holds a second capacitor "
                                                f"{capacitors[1].name} to ground")
    _positive(net, node, capacitors[0])
    first = _ground_capacitors(net, path[1])[0]
    if not _same(capacitors[0].value, first.value):
        raise Refused("unequal capacitors", node,
                      f"node {spelled} holds {capacitors[0].name} of "
                      f"{femtofarads(capacitors[0].value)}, unequal to {first.name} of "
                      f"{femtofarads(first.value)}")


def _end_capacitor(net: Net, node: str, head: bool) -> float | None:
    """The head's or end's capacitor to ground, after refusing what the end may not hold."""
    spelled = net.spelled[node]
    sinks = _sinks(net, node)
    for element in net.held(node):
        if _joins(element) or (element.kind == "capacitor" and element.is_grounded()):
            continue
        if element.kind == "capacitor":
            raise Refused("coupling capacitor", node,
                          f"node {spelled} also holds {describe(element, node, net)}")
        if head or element in sinks:
            continue
        raise Refused("side branch", node, f"node {spelled} also holds "
                                           f"{describe(element, node, net)}")
    capacitors = _ground_capacitors(net, node)
    if len(capacitors) > 1:
        raise Refused("second capacitor", node, f"node {spelled} also holds a second capacitor "
                                                f"{capacitors[1].name} to ground")
    if not capacitors:
        return None
    _positive(net, node, capacitors[0])
    return capacitors[0].value


def _positive(net: Net, node: str, capacitor: Element) -> None:
    if capacitor.value > 0:
        return
    raise Refused("zero capacitor" if capacitor.value == 0 else "negative capacitor", node,
                  f"node {net.spelled[node]} holds {capacitor.name} of "
                  f"{femtofarads(capacitor.value)}, a capacitor of zero or below that no ladder "
                  f"can take")


# Files and commands

def is_spef(path: Path) -> bool:
    path = Path(path)
    name = path.name.lower()
    if name.endswith(".spef") or name.endswith(".spef.gz"):
        return True
    try:
        opener = gzip.open if name.endswith(".gz") else open
        with opener(path, "rt", errors="replace") as stream:
            for line in stream:
                text = line.strip()
                if text and not text.startswith("//"):
                    return text.upper().startswith("*SPEF")
    except (OSError, EOFError):
        return False
    return False


def read(path: Path) -> list:
    path = Path(path)
    return read_spef(path) if is_spef(path) else read_spice(path)


def check(path: Path, nets: list[str] | None = None) -> list:
    path = Path(path)
    found = read(path)
    if not found:
        raise IrisError(f"{path} holds no net")
    if not nets:
        return [detect(net) for net in found]

    # an exact name first, then SPEF names without their escapes or SPICE names in any case
    spef = is_spef(path)
    exact, loose = {net.name: net for net in found}, {}
    for net in found:
        loose.setdefault(net.name.replace("\\", "") if spef else net.name.lower(), []).append(net)
    chosen, missing = [], []
    for name in nets:
        matches = [exact[name]] if name in exact else loose.get(name if spef else name.lower(), [])
        if len(matches) > 1:
            raise IrisError(f"{path}: --net {name} matches " + " and ".join(
                f"{net.name} at line {net.line}" for net in matches))
        if matches:
            chosen.append(matches[0])
        else:
            missing.append(name)
    if missing:
        raise IrisError(f"{path}: no net {', '.join(missing)} among its {len(found)} nets")
    return [detect(net) for net in chosen]


def command(path: Path, nets: list[str] | None) -> int:
    for result in check(Path(path), nets):
        print(result, flush=True)
    return 0


def summary(path: Path) -> dict:
    results = check(Path(path))
    refused = Counter(result.kind for result in results if isinstance(result, Refusal))
    accepted = sum(1 for result in results if isinstance(result, Chain))
    return {"nets": len(results), "accepted": accepted, "refused": dict(sorted(refused.items()))}

"""ASAP7 kit adapter"""

import functools
import gzip
import os
import re
from dataclasses import dataclass
from pathlib import Path

from iris import IrisError, staged

CORNER_CARDS = {"tt": "TT", "ff": "FF", "ss": "SS"}
FLAVOURS = {"R": "RVT", "L": "LVT", "SL": "SLVT"}
SUPPLIES = {"VDD", "VSS"}
DEVICE_LETTER = "N"
INVBUF_PREFIXES = ("INV", "BUF", "HB", "CKINV")


@dataclass(frozen=True)
class Kit:
    name: str
    pdk: Path
    platform: Path

    @property
    def osdi(self) -> Path:
        return self.pdk / "models" / "osdi" / "bsimcmg.osdi"

    def model_card(self, corner: str) -> Path:
        return self.pdk / "models" / "ngspice" / f"7nm_{corner_card(corner)}.pm"

    def netlist(self, flavour: str) -> Path:
        return self.pdk / "netlist" / f"asap7sc7p5t_28_{flavour}.sp"

    def liberty(self, flavour: str, corner: str) -> Path:
        name = f"asap7sc7p5t_SEQ_{FLAVOURS[flavour]}_{corner_card(corner)}_nldm_220123.lib"
        return self.platform / "lib" / "NLDM" / name

    def invbuf_liberty(self, flavour: str, corner: str) -> Path:
        name = f"asap7sc7p5t_INVBUF_{FLAVOURS[flavour]}_{corner_card(corner)}_nldm_220122.lib.gz"
        return self.platform / "lib" / "NLDM" / name

    def cell_liberty(self, cell: str, corner: str) -> Path:
        """The kit library that ships a cell: INVBUF for inverters and buffers, else SEQ."""
        flavour = flavour_of(cell)
        if cell.startswith(INVBUF_PREFIXES):
            return self.invbuf_liberty(flavour, corner)
        return self.liberty(flavour, corner)

    def lef(self, flavour: str) -> Path:
        return self.platform / "lef" / f"asap7sc7p5t_28_{flavour}_1x_220121a.lef"


def corner_card(corner: str) -> str:
    if corner not in CORNER_CARDS:
        raise IrisError(f"unknown corner '{corner}' (known: {', '.join(CORNER_CARDS)})")
    return CORNER_CARDS[corner]


def get_kit(name: str = "asap7") -> Kit:
    if name != "asap7":
        raise IrisError(f"unknown kit '{name}': this project runs on asap7 only")
    for variable in ("PDK_ROOT", "FLOW_HOME"):
        if not os.environ.get(variable):
            raise IrisError(f"{variable} is not set, so kit '{name}' cannot be found")
    kit = Kit(name, Path(os.environ["PDK_ROOT"]) / "asap7",
              Path(os.environ["FLOW_HOME"]) / "platforms" / "asap7")
    for path in (kit.pdk, kit.platform):
        if not path.is_dir():
            raise IrisError(f"kit '{name}' not found at {path}")
    return kit


def flavour_of(cell: str) -> str:
    match = re.search(r"_ASAP7_75t_(R|L|SL)$", cell)
    if not match:
        raise IrisError(f"cell '{cell}' has no ASAP7 flavour suffix (_R, _L or _SL)")
    return match.group(1)


# Netlist reading

@dataclass
class Device:
    name: str
    drain: str
    gate: str
    source: str
    bulk: str
    model: str
    params: dict


@dataclass
class CellNetlist:
    cell: str
    ports: list
    lines: list          # body of the cell subckt, continuation lines joined
    parasitics: dict     # PM subckt name -> its lines
    devices: list
    node_net: dict       # top-level node -> logical net name

    def net_nodes(self, net: str) -> list:
        return sorted(node for node, owner in self.node_net.items() if owner == net)

    def couplings(self) -> list:
        pairs = []
        for line in self.lines:
            fields = line.split()
            if fields and fields[0].lower().startswith("c") and len(fields) >= 4:
                pairs.append((fields[1], fields[2]))
        return pairs


def _join_continuations(text: str, path: Path) -> list:
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        if line.startswith("+"):
            if not joined:
                raise IrisError(f"{path}:{number}: continuation line with nothing to continue")
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def _subckts(lines: list, path: Path) -> dict:
    found, current = {}, None
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            if current is not None or len(fields) < 2:
                raise IrisError(f"{path}: garbled .subckt line '{line[:60]}'")
            current = fields[1]
            found[current] = [line]
        elif current is not None:
            found[current].append(line)
            if keyword == ".ends":
                current = None
    if current is not None:
        raise IrisError(f"{path}: subckt {current} has no .ends")
    return found


def _parse_device(line: str, path: Path) -> Device:
    fields = line.split()
    if len(fields) < 6:
        raise IrisError(f"{path}: garbled device line '{line[:60]}'")
    params = {}
    for field in fields[6:]:
        if field.startswith("$"):
            break
        if "=" not in field:
            raise IrisError(f"{path}: garbled device parameter '{field}' in '{line[:60]}'")
        key, value = field.split("=", 1)
        params[key.lower()] = value
    return Device(fields[0], *fields[1:6], params)


@functools.lru_cache(maxsize=8)
def _read_kit_netlist(path: Path) -> dict:
    if not path.is_file():
        raise IrisError(f"kit netlist {path} not found")
    return _subckts(_join_continuations(path.read_text(), path), path)


def parse_cell(subckts: dict, cell: str, path: Path, require_devices: bool = True) -> CellNetlist:
    if cell not in subckts:
        raise IrisError(f"cell {cell} not found in {path}")
    body = subckts[cell]
    ports = body[0].split()[2:]
    node_net = {port: port.upper() if port.upper() in SUPPLIES else port for port in ports}
    devices, parasitics = [], {}
    for line in body[1:]:
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        head = fields[0].lower()
        if head.startswith("x_pm") or (head.startswith("x") and "%" in fields[-1]):
            subckt = fields[-1]
            if subckt not in subckts:
                raise IrisError(f"{path}: {cell} uses parasitic subckt {subckt}, which is missing")
            parasitics[subckt] = subckts[subckt]
            net = subckt.split("%", 1)[1]
            for node in fields[2:-1]:
                node_net[node] = net
        elif head[0] in "mn":
            devices.append(_parse_device(line, path))
    if require_devices and not devices:
        raise IrisError(f"{path}: cell {cell} has no transistors")
    for node in ("vss", "VSS"):
        node_net[node] = "VSS"
    return CellNetlist(cell, ports, body, parasitics, devices, node_net)


def read_cell(path: Path, cell: str, require_devices: bool = True) -> CellNetlist:
    """Read one cell, with its parasitic subckts, from a kit or built netlist."""
    path = Path(path)
    if not path.is_file():
        raise IrisError(f"netlist {path} not found")
    subckts = _subckts(_join_continuations(path.read_text(), path), path)
    return parse_cell(subckts, cell, path, require_devices)


def kit_cell(cell: str, kit: Kit | None = None) -> CellNetlist:
    kit = kit or get_kit()
    path = kit.netlist(flavour_of(cell))
    return parse_cell(_read_kit_netlist(path), cell, path)


# Netlist writing

def _device_line(device_line: str) -> str:
    fields = device_line.split()
    kept = [DEVICE_LETTER + fields[0]]
    for field in fields[1:]:
        if field.startswith("$"):
            break
        if field.upper().startswith("W="):
            continue
        kept.append(field)
    return " ".join(kept)


def _strip_position(line: str) -> str:
    return re.sub(r"\s+\$.*$", "", line)


def write_netlist(cell: str, out_dir: Path, kit: Kit | None = None) -> Path:
    """Copy a cell for ngspice's OSDI BSIM-CMG and check the copy device by device."""
    kit = kit or get_kit()
    source = kit_cell(cell, kit)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    text = [f"* {cell} from {kit.netlist(flavour_of(cell)).name}, devices renamed for OSDI, W dropped", ""]
    for lines in source.parasitics.values():
        text += [_strip_position(line) for line in lines] + [""]
    for line in source.lines:
        fields = line.split()
        if fields and fields[0][0] in "Mm" and not fields[0].lower().startswith("m_"):
            text.append(_device_line(line))
        else:
            text.append(_strip_position(line))
    target = out_dir / f"{cell}.sp"
    with staged(target) as partial:
        partial.write_text("\n".join(text) + "\n")
        compare_devices(cell, partial, kit)
    return target


def compare_devices(cell: str, built: Path, kit: Kit | None = None) -> None:
    """Stop on any device whose model, L or nfin differs from the kit's netlist."""
    kit = kit or get_kit()
    reference = {device.name: device for device in kit_cell(cell, kit).devices}
    copy = read_cell(built, cell)
    names = set()
    for device in copy.devices:
        original = device.name[len(DEVICE_LETTER):] if device.name.startswith(DEVICE_LETTER) else None
        if original not in reference:
            raise IrisError(f"{cell}: device {device.name} in {built} has no counterpart in the kit")
        names.add(original)
        kit_device = reference[original]
        if device.model != kit_device.model:
            raise IrisError(f"{cell}: device {device.name} model {device.model}, kit has {kit_device.model}")
        for key in ("l", "nfin"):
            ours, theirs = device.params.get(key), kit_device.params.get(key)
            if ours is None or theirs is None or float(ours) != float(theirs):
                raise IrisError(f"{cell}: device {device.name} {key.upper()}={ours}, kit has {theirs}")
        if (device.drain, device.gate, device.source, device.bulk) != (
                kit_device.drain, kit_device.gate, kit_device.source, kit_device.bulk):
            raise IrisError(f"{cell}: device {device.name} is wired differently from the kit")
    missing = sorted(set(reference) - names)
    if missing:
        raise IrisError(f"{cell}: devices {', '.join(missing)} of the kit are missing from {built}")


# Liberty header, area and reference capacitances

HEADER_SKIP = {"comment", "date", "revision"}


@functools.lru_cache(maxsize=16)
def _parse_liberty(path: Path):
    from liberty.parser import parse_liberty
    if not path.is_file():
        raise IrisError(f"kit Liberty {path} not found")
    try:
        if path.suffix == ".gz":
            with gzip.open(path, "rt") as stream:
                return parse_liberty(stream.read())
        return parse_liberty(path.read_text())
    except Exception as error:
        raise IrisError(f"kit Liberty {path} is unreadable: {error}") from error


def cell_header(cell: str, corner: str, kit: Kit | None = None) -> dict:
    """The header of the kit library that ships a cell."""
    kit = kit or get_kit()
    return parse_header(kit.cell_liberty(cell, corner))


def read_header(corner: str, flavour: str = "R", kit: Kit | None = None) -> dict:
    """Voltage, temperature, units and thresholds of the kit's SEQ library."""
    kit = kit or get_kit()
    return parse_header(kit.liberty(flavour, corner))


def parse_header(path: Path) -> dict:
    path = Path(path)
    library = _parse_liberty(path)
    attributes = []
    for attribute in library.attributes:
        if attribute.name in HEADER_SKIP:
            continue
        attributes.append((attribute.name, attribute.value))
    conditions = []
    for group in library.get_groups("operating_conditions"):
        conditions.append((str(group.args[0]), [(a.name, a.value) for a in group.attributes]))
    header = {"path": str(path), "attributes": attributes, "operating_conditions": conditions}
    values = {name: value for name, value in attributes}
    try:
        header["vdd"] = float(values["nom_voltage"])
        header["temp"] = float(values["nom_temperature"])
        header["time_unit"] = str(values["time_unit"]).strip('"')
        unit = values["capacitive_load_unit"]
        header["cap_unit"] = f"{unit[0]}{unit[1]}"
        header["slew_low"] = float(values["slew_lower_threshold_pct_rise"]) / 100
        header["slew_high"] = float(values["slew_upper_threshold_pct_rise"]) / 100
        for key in ("slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall"):
            pair = key.replace("_fall", "_rise")
            if float(values[key]) != float(values[pair]):
                raise IrisError(f"{path}: rise and fall slew thresholds differ")
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise IrisError(f"{path}: header lacks a readable {error}") from error
    if header["time_unit"] != "1ps" or header["cap_unit"].lower() != "1ff":
        raise IrisError(f"{path}: units {header['time_unit']} and {header['cap_unit']}, expected 1ps and 1ff")
    if not 0 <= header["slew_low"] < header["slew_high"] <= 1:
        raise IrisError(f"{path}: slew thresholds {header['slew_low']} and {header['slew_high']} are not a span")
    return header


STORAGE_GROUPS = ("ff", "latch", "ff_bank", "latch_bank", "statetable")


def _kit_cell_group(cell: str, corner: str, kit: Kit | None = None):
    kit = kit or get_kit()
    path = kit.cell_liberty(cell, corner)
    library = _parse_liberty(path)
    groups = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
    if not groups:
        raise IrisError(f"cell {cell} not found in {path}")
    return groups[0]


def kit_storage_groups(cell: str, corner: str, kit: Kit | None = None) -> list:
    """Names of the groups that hold a stored value in the kit's Liberty of a cell."""
    return [group.group_name for group in _kit_cell_group(cell, corner, kit).groups
            if group.group_name in STORAGE_GROUPS]


def kit_pin_capacitance(cell: str, corner: str, kit: Kit | None = None) -> dict:
    """The kit's NLDM rise and fall capacitance of every input of a cell."""
    result = {}
    for pin in _kit_cell_group(cell, corner, kit).get_groups("pin"):
        if pin["direction"] != "input":
            continue
        entry = {}
        for edge in ("rise", "fall"):
            entry[edge] = float(pin[f"{edge}_capacitance"])
            entry[f"{edge}_range"] = tuple(float(value) for value in pin[f"{edge}_capacitance_range"])
        result[str(pin.args[0])] = entry
    return result


ARC_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def kit_arc(cell: str, related: str, pin: str, timing_type: str, corner: str,
            kit: Kit | None = None, when: str | None = None, names=ARC_TABLES) -> dict:
    """The kit's delay and slew tables of one arc: {table: (index_1, index_2, values)}."""
    kit = kit or get_kit()
    where = f"{kit.cell_liberty(cell, corner).name}: {cell} {related} to {pin}"
    return arc_tables(_kit_cell_group(cell, corner, kit), related, pin, timing_type, where,
                      when, names)


def library_arc(path: Path, cell: str, related: str, pin: str, timing_type: str,
                when: str | None = None, names=ARC_TABLES) -> dict:
    """The delay and slew tables of one arc in any Liberty file."""
    path = Path(path)

    # read afresh, since a written library can change under the same name
    library = _parse_liberty.__wrapped__(path)
    groups = [group for group in library.get_groups("cell") if str(group.args[0]) == cell]
    if not groups:
        raise IrisError(f"cell {cell} not found in {path}")
    return arc_tables(groups[0], related, pin, timing_type, f"{path}: {cell} {related} to {pin}",
                      when, names)


def condition(text) -> str | None:
    """A when condition without quotes and blanks, so that two spellings compare equal."""
    if text is None:
        return None
    return "".join(str(text).strip('"').split())


def arc_tables(cell_group, related: str, pin: str, timing_type: str, where: str,
               when: str | None = None, names=ARC_TABLES) -> dict:
    outputs = [group for group in cell_group.get_groups("pin") if str(group.args[0]) == pin]
    if not outputs:
        raise IrisError(f"{where}: the cell has no pin {pin}")
    found = [timing for timing in outputs[0].get_groups("timing")
             if str(timing["related_pin"]).strip('"') == related
             and str(timing["timing_type"] or "combinational") == timing_type
             and condition(timing["when"]) == condition(when)]
    label = f"{timing_type} arcs" + (f" when {when}" if when else " without a when condition")
    if len(found) != 1:
        raise IrisError(f"{where}: {len(found)} {label}, not one")
    tables = {}
    for name in names:
        groups = found[0].get_groups(name)
        if len(groups) != 1:
            raise IrisError(f"{where}: no single {name} table")
        try:
            index_1 = [float(value) for value in groups[0].get_array("index_1")[0]]
            index_2 = [float(value) for value in groups[0].get_array("index_2")[0]]
            values = [[float(value) for value in row] for row in groups[0].get_array("values")]
        except (TypeError, ValueError, IndexError, AttributeError) as error:
            raise IrisError(f"{where}: the {name} table is garbled: {error}") from error
        if len(values) != len(index_1) or any(len(row) != len(index_2) for row in values):
            raise IrisError(f"{where}: the {name} table does not fit its indexes")
        tables[name] = (index_1, index_2, values)
    return tables


def cell_area(cell: str, kit: Kit | None = None) -> float:
    kit = kit or get_kit()
    path = kit.lef(flavour_of(cell))
    if not path.is_file():
        raise IrisError(f"kit LEF {path} not found")
    inside = False
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields[:2] == ["MACRO", cell]:
            inside = True
        elif inside and fields[:1] == ["SIZE"]:
            try:
                return round(float(fields[1]) * float(fields[3]), 6)
            except (IndexError, ValueError) as error:
                raise IrisError(f"{path}: garbled SIZE of {cell}") from error
        elif inside and fields[:1] == ["END"] and fields[1:2] == [cell]:
            break
    raise IrisError(f"cell {cell} has no SIZE in {path}")

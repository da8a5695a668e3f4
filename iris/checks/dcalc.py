"""Boundary pin loads in OpenSTA"""

import math
import re
from pathlib import Path

import numpy

from iris import ROOT, IrisError, boundary, kit, pending, pincap, regime, sta

DCALC_SCRIPT = ROOT / "sta" / "dcalc.tcl"
LIBRARY_NAME = re.compile(rf"^iris_boundary_({pending.MACRO_PATTERN})_(\w+)_([a-z]+)$")
DRIVER_PINS = ("A", "Y")
EDGES = {"^": "rise", "v": "fall"}
ARC = re.compile(r"^(\w+) ([\^v]) -> (\w+) ([\^v])$")
TOP = "boundary"
INSTANCE = "macro"

# Limit test on the long macro's CLK of its admittance library, 20 % over and 1 % under
LIMIT_MACRO, LIMIT_METHOD, LIMIT_PIN = "long", "admittance", "CLK"
LIMIT_FACTORS = {"over": 1.2, "under": 0.99}

FARAD_PER_FF = numpy.float32(1e-15)


def read_boundary(path: Path) -> dict:
    """The name, cell and pins of a macro-boundary library, with the limit of each routed pin."""
    from iris import libraries
    path = Path(path)
    library = libraries.parse(path)
    cells = library.get_groups("cell")
    if len(cells) != 1:
        raise IrisError(f"library {path} holds {len(cells)} cells, not one macro")
    cell = cells[0]
    inputs, outputs = {}, []
    for pin in cell.get_groups("pin"):
        name = str(pin.args[0])
        if pin["direction"] == "output":
            outputs.append(name)
            continue
        if pin["direction"] != "input":
            continue
        try:
            entry = {edge: float(pin[f"{edge}_capacitance"]) for edge in pincap.EDGES}
            limit = pin["max_transition"]
            entry["max_transition"] = None if limit is None else float(limit)
        except (TypeError, ValueError) as error:
            raise IrisError(f"library {path}: pin {name} lacks a rise or fall capacitance or "
                            f"holds an unreadable max_transition: {error}") from error
        inputs[name] = entry
    return {"path": path, "name": str(library.args[0]), "cell": str(cell.args[0]),
            "inputs": inputs, "outputs": outputs,
            "boundary": [name for name, entry in inputs.items()
                         if entry["max_transition"] is not None]}


def name_parts(library: dict) -> tuple[str, str, str]:
    """Macro, method and corner of a library, from its own name."""
    match = LIBRARY_NAME.match(library["name"])
    if not match or match.group(2) not in regime.METHODS or match.group(3) not in kit.CORNER_CARDS:
        raise IrisError(f"library {library['path']} is named {library['name']}, not "
                        f"iris_boundary_MACRO_METHOD_CORNER with a macro name of lower-case "
                        f"letters and digits and a method of {', '.join(regime.METHODS)}")
    return match.group(1), match.group(2), match.group(3)


def as_printed(value_ff: float) -> str:
    """A written capacitance as OpenSTA prints it with -digits 6."""
    # OpenSTA holds capacitance in single precision in farads, so the sixth digit of a written
    # value can move by one; the written value is carried through the same two roundings.
    farads = numpy.float32(value_ff) * FARAD_PER_FF
    return f"{float(farads / FARAD_PER_FF):.6f}"


def netlist(library: dict, driven: list, driver: str | None = None) -> str:
    """The macro with a driver on each driven pin, or with every pin on a port of its own."""
    inputs, outputs = list(library["inputs"]), library["outputs"]
    clashes = [name for pin in driven for name in (f"in_{pin}", f"n_{pin}")
               if name in inputs + outputs]
    if clashes:
        raise IrisError(f"library {library['path']}: pin {clashes[0]} clashes with a name of the "
                        f"netlist's drivers")
    ports = [f"in_{pin}" for pin in driven] + [pin for pin in inputs if pin not in driven]
    lines = [f"module {TOP} ({', '.join(ports + outputs)});"]
    lines += [f"  input {port};" for port in ports]
    lines += [f"  output {port};" for port in outputs]
    lines += [f"  wire n_{pin};" for pin in driven]
    lines += [f"  {driver} u{pin} (.{DRIVER_PINS[0]}(in_{pin}), .{DRIVER_PINS[1]}(n_{pin}));"
              for pin in driven]
    wiring = [f".{pin}(n_{pin})" if pin in driven else f".{pin}({pin})" for pin in inputs + outputs]
    lines += [f"  {library['cell']} {INSTANCE} ({', '.join(wiring)});", "endmodule"]
    return "\n".join(lines) + "\n"


# OpenSTA's report_dcalc

def sta_report(liberty: list, verilog: str, slew_ps: float, pins: list) -> str:
    """What sta/dcalc.tcl prints for the drivers of the given pins."""
    return sta.run_script(DCALC_SCRIPT, liberty, {"IRIS_VERILOG": ("design.v", verilog)},
                          {"IRIS_TOP": TOP, "IRIS_SLEW": f"{slew_ps:.6g}",
                           "IRIS_PINS": " ".join(pins)})


def parse_report(text: str, pins: list, driver: str, slew_ps: float) -> tuple[dict, list]:
    """The load and delay of each pin and output edge, and a line for each that is missing."""
    found, problems = {}, []
    patterns = {"slews": r"^-+ input_net_transition = (\S+)$",
                "loads": r"^\|\s*total_output_net_capacitance = (\S+)$",
                "delays": r"^Delay = (\S+)$"}
    for pin in pins:
        begin, end = f"dcalc begin {pin}\n", f"dcalc end {pin}\n"
        if begin not in text or end not in text.split(begin, 1)[1]:
            problems.append(f"pin {pin}: OpenSTA printed no report")
            continue
        block = text.split(begin, 1)[1].split(end, 1)[0]
        cells = re.findall(r"^Cell: (\S+)$", block, re.MULTILINE)
        if cells != [driver]:
            problems.append(f"pin {pin}: the report names cells {cells}, not {driver}")
            continue

        # Gather the lines of each arc
        arcs, edge = {}, None
        for line in block.splitlines():
            line = line.strip()
            match = ARC.match(line)
            if match:
                edge = None
                if (match.group(1), match.group(3)) != DRIVER_PINS \
                        or match.group(2) != match.group(4):
                    problems.append(f"pin {pin}: unexpected arc {line!r}")
                    continue
                edge = EDGES[match.group(4)]
                arcs[edge] = {key: [] for key in patterns}
                continue
            if edge is None:
                continue
            for key, pattern in patterns.items():
                value = re.match(pattern, line)
                if value:
                    arcs[edge][key].append(value.group(1))

        # Read one load, one delay and the input slew of each arc
        for edge in pincap.EDGES:
            arc = arcs.get(edge)
            if arc is None or not arc["loads"] or len(arc["delays"]) != 1 or not arc["slews"]:
                problems.append(f"pin {pin} {edge}: the report holds no load and delay of the "
                                f"{'rising' if edge == 'rise' else 'falling'} arc")
                continue
            if len(set(arc["loads"])) != 1:
                problems.append(f"pin {pin} {edge}: the report gives loads {arc['loads']}")
                continue
            try:
                load, delay = float(arc["loads"][0]), float(arc["delays"][0])
                slews = [float(value) for value in arc["slews"]]
            except ValueError:
                problems.append(f"pin {pin} {edge}: unreadable load {arc['loads'][0]!r}, delay "
                                f"{arc['delays'][0]!r} or input slew {arc['slews']}")
                continue
            if not (math.isfinite(load) and math.isfinite(delay)):
                problems.append(f"pin {pin} {edge}: load {load} or delay {delay} is not finite")
                continue
            if not all(math.isclose(value, slew_ps, rel_tol=1e-6) for value in slews):
                problems.append(f"pin {pin} {edge}: the report is at input slews {slews} ps, "
                                f"not {slew_ps:g} ps")
                continue
            found[(pin, edge)] = {"load": arc["loads"][0], "delay_ps": delay}
    return found, problems


# The dcalc check

def check_library(path: Path, drivers: Path, macros: Path = boundary.MACROS) -> tuple[list, list]:
    """Rows of one library's boundary pins and edges, and its problems."""
    library = read_boundary(path)
    macro_name, _, corner = name_parts(library)
    pins = library["boundary"]
    if not pins:
        raise IrisError(f"library {path} has no boundary pin (no input with max_transition)")
    macro = boundary.load_macro(macro_name, macros)
    if macro.cell != library["cell"]:
        raise IrisError(f"library {path} holds cell {library['cell']}, macro {macro_name} is "
                        f"{macro.cell}")
    routed = [route.pin for route in macro.routes]
    if sorted(routed) != sorted(pins):
        raise IrisError(f"library {path}: boundary pins {', '.join(pins)} are not macro "
                        f"{macro_name}'s routed pins {', '.join(routed)}")
    spec = pincap.cell_spec(macro.driver)
    if (spec.inputs[0], next(iter(spec.outputs))) != DRIVER_PINS:
        raise IrisError(f"driver {macro.driver} has pins {spec.inputs} and {list(spec.outputs)}, "
                        f"not {DRIVER_PINS[0]} and {DRIVER_PINS[1]}")
    driver_library = Path(drivers) / f"iris_drivers_{corner}.lib"
    if not driver_library.is_file():
        raise IrisError(f"library {path}: driver library {driver_library} not found")

    # Run OpenSTA on every boundary pin at once
    text = sta_report([driver_library, path], netlist(library, pins, macro.driver),
                      macro.driver_slew_ps, pins)
    found, problems = parse_report(text, pins, macro.driver, macro.driver_slew_ps)
    problems = [f"library {path} {problem}" for problem in problems]

    # Compare each edge's load with the written value
    rows = []
    for pin in pins:
        for edge in pincap.EDGES:
            if (pin, edge) not in found:
                continue
            written = library["inputs"][pin][edge]
            entry = found[(pin, edge)]
            rows.append({"library": str(path), "corner": corner, "pin": pin, "edge": edge,
                         "written_ff": written, "sta_ff": entry["load"],
                         "delay_ps": entry["delay_ps"], "driver_slew_ps": macro.driver_slew_ps})
            if entry["load"] != as_printed(written):
                problems.append(f"library {path} pin {pin} {edge}: OpenSTA loads the driver "
                                f"with {entry['load']} fF, the library writes "
                                f"{edge}_capacitance {written:.6f} fF")
    return rows, problems


def run(paths: list, drivers: Path, macros: Path = boundary.MACROS,
        progress=lambda text: None) -> tuple[list, list]:
    """Rows and problems of every library; a library that cannot be checked is a problem."""
    if not paths:
        return [], ["no library given"]
    rows, problems = [], []
    for path in paths:
        progress(f"{path}")
        try:
            found, failed = check_library(Path(path), Path(drivers), Path(macros))
        except IrisError as error:
            problems.append(str(error))
            continue
        rows += found
        problems += failed
    return rows, problems


# The max_transition test

def violation_report(library: dict, pin: str, slew_ps: float) -> tuple[tuple, str]:
    """The slew at the macro's pin and OpenSTA's max_slew violators, with the pin driven
    straight from its port at the given transition."""
    sdc = f"set_input_transition {slew_ps:.6g} [get_ports {pin}]\n"
    at = f"{INSTANCE}/{pin}"
    slews, report = boundary.run_sta([library["path"]], netlist(library, []), TOP, sdc, [at],
                                     violations=True)
    return slews[at], report


def violators(report: str) -> list:
    """(pin, limit, slew) of every violating line of a report_check_types report."""
    found = []
    for line in report.splitlines():
        words = line.split()
        if not words or "VIOLATED" not in line:
            continue
        if len(words) != 5 or words[4] != "(VIOLATED)":
            raise IrisError(f"unreadable violation line {line!r}")
        try:
            found.append((words[0], float(words[1]), float(words[2])))
        except ValueError as error:
            raise IrisError(f"unreadable violation line {line!r}") from error
    return found


def limit_case(library: dict, pin: str, case: str) -> tuple[dict, list]:
    """One run of the max_transition test and its problems."""
    path, limit = library["path"], library["inputs"][pin]["max_transition"]
    slew = limit * LIMIT_FACTORS[case]
    at = f"{INSTANCE}/{pin}"
    reached, report = violation_report(library, pin, slew)
    found = violators(report)
    row = {"library": str(path), "pin": pin, "case": case, "limit_ps": limit, "slew_ps": slew,
           "reached_ps": reached, "violators": found}
    problems = []
    if not all(math.isclose(value, slew, rel_tol=1e-6) for value in reached):
        problems.append(f"library {path} pin {pin}: OpenSTA reaches {reached} ps, not the "
                        f"{slew:.4f} ps set")
    if case == "under":
        if report.strip():
            problems.append(f"library {path} pin {pin}: {slew:.4f} ps against max_transition "
                            f"{limit:g} ps, but OpenSTA reports {' '.join(report.split())}")
        return row, problems
    others = [entry for entry in found if entry[0] != at]
    mine = [entry for entry in found if entry[0] == at]
    if not mine:
        problems.append(f"library {path} pin {pin}: {slew:.4f} ps against max_transition "
                        f"{limit:g} ps, but OpenSTA reports no violation there")
    elif not (math.isclose(mine[0][1], limit, abs_tol=5e-5) and mine[0][2] > mine[0][1]):
        problems.append(f"library {path} pin {pin}: OpenSTA reports limit {mine[0][1]} ps and "
                        f"slew {mine[0][2]} ps, not max_transition {limit:g} ps")
    if others:
        problems.append(f"library {path}: OpenSTA also reports {others}")
    return row, problems


def transition_limits(folder: Path, corners=("tt", "ff", "ss")) -> tuple[list, list]:
    """The long macro's CLK of each corner's admittance library 20 % over its max_transition,
    which OpenSTA must report, and 1 % under it, which it must not."""
    rows, problems = [], []
    for corner in corners:
        path = boundary.library_path(folder, LIMIT_MACRO, LIMIT_METHOD, corner)
        try:
            library = read_boundary(path)
            if library["inputs"].get(LIMIT_PIN, {}).get("max_transition") is None:
                raise IrisError(f"library {path} has no max_transition on {LIMIT_PIN}")
            for case in LIMIT_FACTORS:
                row, failed = limit_case(library, LIMIT_PIN, case)
                rows.append({"corner": corner, **row})
                problems += failed
        except IrisError as error:
            problems.append(str(error))
    return rows, problems

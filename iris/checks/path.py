"""Timed path check"""

import hashlib
import json
import math
from dataclasses import dataclass
from pathlib import Path

from iris import ROOT, IrisError, arcs, boundary, kit, pincap, write_text
from iris import pending as pending_list
from iris.sta import run_script
from iris.checks import common, dcalc
from iris.run import Deck, Point, run_decks

PATH_SCRIPT = ROOT / "sta" / "path.tcl"
MACRO, PIN = "long", "CLK"
LOAD_FF = 1.44

# The second flop is held neither set nor reset, with its clock low
HELD = {"SETN": 1, "RESETN": 1, "CLK2": 0}

# OpenSTA's clock period, far longer than the path
PERIOD_PS = 10000.0

# The input stays high this long after its rising ramp, and the transient runs this long after
# the falling one
HIGH_PS = 1000.0
TAIL_PS = 1000.0

# The second simulation: the driver alone into the admittance option's CLK rise capacitance
SECOND_METHOD, SECOND_CORNER, SECOND_EDGE = "admittance", "tt", "rise"
SECOND_SHARE = 0.01

HEAD_MEASURES = ("vhead", "vtop", "vbottom", "tin", "thead", "tlow", "thigh", "tinfall",
                 "theadfall", "tlowfall", "thighfall")
OUTPUT_MEASURES = ("vstart", "vend", "tout")
QUANTITIES = ("delay_ps", "slew_ps")
RESULT_KEYS = sorted(["commit", "command", "corner", "digest", "limits", "options", "reference",
                      "second", "stage"])


def limits() -> dict:
    """The path bound and the driver stage's bounds, from the specification."""
    return {"path_pct": common.acceptance("timed_path", "error_pct"),
            "stage_pct": common.acceptance("arcs", "error_pct"),
            "stage_ps": common.acceptance("arcs", "error_ps")}


# The path and its macro

@dataclass(frozen=True)
class TimedPath:
    macro: boundary.Macro
    route: boundary.RoutePin
    sink: boundary.Sink
    arc: arcs.Arc
    output: str
    data: dict

    @property
    def driver(self) -> str:
        return self.macro.driver


def load_path(macros: Path = boundary.MACROS) -> TimedPath:
    """The long macro's CLK, its flop and that flop's arc, with every other input held."""
    macro = boundary.load_macro(MACRO, macros)
    route = next((route for route in macro.routes if route.pin == PIN), None)
    if route is None:
        raise IrisError(f"macro {MACRO} has no route on {PIN}")
    sink = macro.sink(route.sink)
    arc = next((arc for arc in arcs.load_arcs()
                if arc.cell == sink.cell and arc.related == route.sink_pin), None)
    if arc is None:
        raise IrisError(f"the arc table has no arc of {sink.cell} from {route.sink_pin}")
    if arc.pin not in sink.pins:
        raise IrisError(f"macro {MACRO}: {sink.cell} {arc.pin} is not a pin of the macro")
    spec = pincap.cell_spec(sink.cell)
    data = {pin: sink.pins[pin] for pin in spec.inputs if pin != arc.related}
    inputs, _ = macro.ports()
    covered = sorted([PIN, *HELD, *data.values()])
    if sorted(inputs) != covered:
        raise IrisError(f"macro {MACRO} has inputs {sorted(inputs)}, the path sets {covered}")
    return TimedPath(macro, route, sink, arc, sink.pins[arc.pin], data)


def driver_pins(driver: str) -> tuple[str, str]:
    spec = pincap.cell_spec(driver)
    if len(spec.inputs) != 1 or len(spec.outputs) != 1:
        raise IrisError(f"driver {driver} has inputs {spec.inputs} and outputs "
                        f"{list(spec.outputs)}, not one of each")
    return spec.inputs[0], next(iter(spec.outputs))


def written_options(lib_dir: Path, path: TimedPath, corner: str) -> dict:
    """The macro's libraries in a folder at one corner, by method."""
    found = {}
    for method in boundary.claimed_methods(path.macro):
        library = boundary.library_path(lib_dir, path.macro.name, method, corner)
        if library.exists():
            found[method] = library
    return found


# OpenSTA

def sta_report(liberty: list, verilog: str, env: dict) -> str:
    """What sta/path.tcl prints; a warning, an error or an unfinished run fails."""
    return run_script(PATH_SCRIPT, liberty, {"IRIS_VERILOG": ("design.v", verilog)},
                          dict(env, IRIS_TOP=dcalc.TOP))


def _figure(word: str, what: str) -> float:
    try:
        value = float(word)
    except ValueError as error:
        raise IrisError(f"sta/path.tcl: unreadable {what} {word!r}") from error
    if not (math.isfinite(value) and value > 0):
        raise IrisError(f"sta/path.tcl: {what} is {value}, not a finite number above zero")
    return value


def parse_sta(text: str, output: str) -> dict:
    """The driver's delay and slew on each edge, and the arrival at the output for each edge
    of the input and of the output (None where OpenSTA times no path)."""
    driver, arrival = {}, {}
    for line in text.splitlines():
        words = line.split()
        if words[:2] == ["path", "driver"]:
            if len(words) != 5 or words[2] not in pincap.EDGES:
                raise IrisError(f"sta/path.tcl: unreadable line {line!r}")
            if words[2] in driver:
                raise IrisError(f"sta/path.tcl: the driver's {words[2]} edge stands twice")
            driver[words[2]] = {"delay_ps": _figure(words[3], f"driver {words[2]} delay"),
                                "slew_ps": _figure(words[4], f"driver {words[2]} slew")}
        elif words[:2] == ["path", "arrival"]:
            if len(words) < 5 or words[2] not in pincap.EDGES or words[3] not in pincap.EDGES:
                raise IrisError(f"sta/path.tcl: unreadable line {line!r}")
            key = (words[2], words[3])
            if key in arrival:
                raise IrisError(f"sta/path.tcl: more than one arrival of {output} {key[1]} "
                                f"from a {key[0]} input")
            if words[4:] == ["none"]:
                arrival[key] = None
                continue
            if len(words) != 6 or words[4] != output:
                raise IrisError(f"sta/path.tcl: the path ends at {words[4]}, not {output}: "
                                f"{line!r}")
            arrival[key] = _figure(words[5], f"arrival of {output} {key[1]} from a {key[0]} "
                                             f"input")
    missing = [edge for edge in pincap.EDGES if edge not in driver]
    missing += [f"{source} to {edge}" for source in pincap.EDGES for edge in pincap.EDGES
                if (source, edge) not in arrival]
    if missing:
        raise IrisError(f"sta/path.tcl printed no {missing[0]} line")
    return {"driver": driver,
            "arrival": {source: {edge: arrival[source, edge] for edge in pincap.EDGES}
                        for source in pincap.EDGES}}


def time_option(library_path: Path, driver_library: Path, path: TimedPath) -> dict:
    """OpenSTA's driver stage and arrivals at the output through one boundary library."""
    library = dcalc.read_boundary(library_path)
    macro_name, method, corner = dcalc.name_parts(library)
    if (macro_name, library["cell"]) != (path.macro.name, path.macro.cell):
        raise IrisError(f"library {library_path} holds {library['cell']} of macro {macro_name}, "
                        f"not {path.macro.cell}")
    limit = library["inputs"].get(PIN, {}).get("max_transition")
    if limit is None:
        raise IrisError(f"library {library_path} has no max_transition on {PIN}")
    if path.output not in library["outputs"]:
        raise IrisError(f"library {library_path} has no output {path.output}")
    if not Path(driver_library).is_file():
        raise IrisError(f"driver library {driver_library} not found")
    driver_in, driver_out = driver_pins(path.driver)
    verilog = dcalc.netlist(library, [PIN], path.driver)
    env = {"IRIS_INPUT": f"in_{PIN}", "IRIS_DRIVER_IN": f"u{PIN}/{driver_in}",
           "IRIS_DRIVER_OUT": f"u{PIN}/{driver_out}", "IRIS_PIN": f"{dcalc.INSTANCE}/{PIN}",
           "IRIS_OUTPUT": path.output, "IRIS_SLEW": f"{path.macro.driver_slew_ps:.6g}",
           "IRIS_LOAD": f"{LOAD_FF:.6g}", "IRIS_PERIOD": f"{PERIOD_PS:.6g}"}
    try:
        found = parse_sta(sta_report([driver_library, library_path], verilog, env), path.output)
    except IrisError as error:
        raise IrisError(f"library {library_path}: {error}") from error
    return {"method": method, "corner": corner, "library": str(library_path),
            "max_transition_ps": limit,
            "capacitance_ff": {edge: library["inputs"][PIN][edge] for edge in pincap.EDGES},
            **found}


# The reference transient

def bench_deck(name: str, corner: pincap.Corner, driver: str, driver_netlist: Path,
               driver_ports: list, thresholds: arcs.Thresholds, slew_ps: float, options: str,
               macro: dict | None = None, head_load_ff: float | None = None) -> Deck:
    """The driver under an ideal rising and then falling ramp, into the macro or into one
    capacitor at its output (the head)."""
    if (macro is None) == (head_load_ff is None):
        raise IrisError(f"deck {name}: give a macro or a head capacitor, not both or neither")
    vdd = corner.vdd
    level = lambda share: f"{share * vdd:.6g}"
    rise, fall = thresholds.full_rail(slew_ps, "rise"), thresholds.full_rail(slew_ps, "fall")
    t0 = pincap.START_PS
    seconds = lambda ps: f"{ps * 1e-12:.6g}"

    # moving data inputs first, then the input's rising ramp
    sides = []
    for port, before, after in (macro or {}).get("moving", []):
        side = "rise" if after > before else "fall"
        end = pincap.START_PS + thresholds.full_rail(arcs.SIDE_SLEW_PS, side)
        sides.append({"port": port, "before": f"{before * vdd:.6g}", "after": f"{after * vdd:.6g}",
                      "t0": seconds(pincap.START_PS), "t1": seconds(end)})
        t0 = max(t0, end + arcs.LEAD_PS)
    t1 = t0 + rise
    t2 = t1 + HIGH_PS
    t3 = t2 + fall
    stop = t3 + TAIL_PS
    load = LOAD_FF if macro else head_load_ff
    step = arcs.step_ps(min(rise, fall), load)

    # the output edge that the macro's flop makes on the rising input
    shown = None
    if macro:
        edge = macro["edge"]
        output = macro["thresholds"]
        far = output.upper[edge] if edge == "rise" else output.lower[edge]
        shown = dict(macro, sides=sides, load=f"{LOAD_FF:.6g}f", level=level(output.output[edge]),
                     sense=edge, beyond=">" if edge == "rise" else "<", far=level(far))
    text = pincap.TEMPLATES.get_template("path.sp").render(
        driver=driver, load_name=macro["cell"] if macro else f"{head_load_ff:.6g} fF",
        label=f"{macro['output']} {macro['edge']}" if macro else "driver alone",
        corner=corner.name, slew=f"{slew_ps:g}", model_card=corner.model_card,
        driver_netlist=Path(driver_netlist).resolve(), macro=shown, options=options,
        temp=f"{corner.temp:.6g}", vdd=f"{vdd:.6g}", t0=seconds(t0), t1=seconds(t1),
        t2=seconds(t2), t3=seconds(t3), stop=seconds(stop), step=seconds(step),
        driver_ports=" ".join(driver_ports), head_load=f"{head_load_ff:.6g}f" if head_load_ff
        else "", head_measures=HEAD_MEASURES,
        input_rise=level(thresholds.input["rise"]), input_fall=level(thresholds.input["fall"]),
        head_rise=level(thresholds.output["rise"]), head_fall=level(thresholds.output["fall"]),
        lower_rise=level(thresholds.lower["rise"]), upper_rise=level(thresholds.upper["rise"]),
        lower_fall=level(thresholds.lower["fall"]), upper_fall=level(thresholds.upper["fall"]))

    # rails the head and the output must hold
    band = lambda rail, share: (rail - share * vdd, rail + share * vdd)
    bounds = {"vhead": (*band(0.0, arcs.START_BAND), "the head did not start low"),
              "vtop": (*band(vdd, arcs.FINAL_BAND), f"the head did not reach its high rail "
                       f"within {HIGH_PS:g} ps of the rising input"),
              "vbottom": (*band(0.0, arcs.FINAL_BAND), f"the head did not reach its low rail "
                          f"within {TAIL_PS:g} ps of the falling input")}
    measures = list(HEAD_MEASURES)
    if macro:
        start, final = (0.0, vdd) if macro["edge"] == "rise" else (vdd, 0.0)
        bounds["vstart"] = (*band(start, arcs.START_BAND), f"{macro['output']} did not start "
                            f"at its {'low' if macro['edge'] == 'rise' else 'high'} rail")
        bounds["vend"] = (*band(final, arcs.FINAL_BAND), f"{macro['output']} did not reach its "
                          f"{'high' if macro['edge'] == 'rise' else 'low'} rail within "
                          f"{HIGH_PS:g} ps of the rising input")
        measures += OUTPUT_MEASURES
    inputs = [path for path in (corner.osdi, corner.model_card, driver_netlist,
                                macro["netlist"] if macro else None) if path is not None]
    point = Point(1, name, stop * 1e-12, measures, bounds=bounds)
    return Deck(name=name, text=text, inputs=inputs, points=[point], osdi=corner.osdi,
                meta={"derate": thresholds.derate, "macro": macro is not None})


def figures_of(deck: Deck, result: dict) -> dict:
    """The head's delay and slew on each edge, and the path delay where the deck holds the
    macro, in ps."""
    values = result["points"][1]
    derate = deck.meta["derate"]
    head = {"rise": {"delay_ps": (values["thead"] - values["tin"]) * 1e12,
                     "slew_ps": abs(values["thigh"] - values["tlow"]) / derate * 1e12},
            "fall": {"delay_ps": (values["theadfall"] - values["tinfall"]) * 1e12,
                     "slew_ps": abs(values["thighfall"] - values["tlowfall"]) / derate * 1e12}}
    found = {"head": head}
    if deck.meta["macro"]:
        found["path_ps"] = (values["tout"] - values["tin"]) * 1e12
    every = [found.get("path_ps")] + [value for edge in head.values() for value in edge.values()]
    if not all(value is None or value > 0 for value in every):
        raise IrisError(f"deck {deck.name}: a delay or slew is not above zero ({found})")
    return found


def wiring(netlist_ports: list, driver: str, outer: dict) -> list:
    """The nodes of a cell's ports: its supplies, and the given node of each other port."""
    nodes = []
    for port in netlist_ports:
        if port.upper() == "VSS":
            nodes.append("0")
        elif port.upper() == "VDD":
            nodes.append("vdd")
        elif port in outer:
            nodes.append(outer[port])
        else:
            raise IrisError(f"{driver}: port {port} is neither a supply nor a driven pin")
    return nodes


def corner_setup(build: Path, corner_name: str, path: TimedPath) -> dict:
    """The parts that every deck of a corner shares."""
    build = Path(build)
    driver_netlist = kit.write_netlist(path.driver, build / "netlists")
    driver_in, driver_out = driver_pins(path.driver)
    ports = wiring(kit.read_cell(driver_netlist, path.driver).ports, path.driver,
                   {driver_in: "in", driver_out: "head"})

    # Take the driver's solver options, without the shunt to ground that BUFx2 fails with at
    # ff. The flops' operating points hold without it once D moves inside the transient.
    return {"corner": pincap.Corner.from_kit(corner_name, kit.flavour_of(path.driver)),
            "netlist": driver_netlist, "ports": ports,
            "thresholds": arcs.read_thresholds(kit.cell_header(path.driver, corner_name)),
            "options": pincap.solver_options(pincap.cell_spec(path.driver))}


def path_decks(build: Path, corner_name: str, path: TimedPath) -> list:
    """One transient for each edge of the output, with the flop's stored value and D set so
    that the rising input moves it."""
    build = Path(build)
    netlist = build / "macros" / f"{path.macro.name}.sp"
    if not netlist.is_file():
        raise IrisError(f"{netlist} is missing; run iris boundary first")
    setup = corner_setup(build, corner_name, path)
    spec = pincap.cell_spec(path.sink.cell)
    flop = kit.read_cell(kit.write_netlist(path.sink.cell, build / "netlists"), path.sink.cell)
    inputs, outputs = path.macro.ports()
    vdd = setup["corner"].vdd
    decks = []
    for edge in pincap.EDGES:
        states = arcs.side_states(spec, path.arc, edge)
        if len(states) != 1 or states[0].stored is None:
            raise IrisError(f"{path.arc.name}: {len(states)} states give a {edge} output, the "
                            f"path needs one with a stored value")
        state = states[0]

        # Move D to its level inside the transient, as the arc decks do. With D there from the
        # start, the operating point at ff failed on one edge with the shunt and on the other
        # without it.
        before = dict(state.before)
        moving = [(path.data[pin], before[pin], level) for pin, level in state.after
                  if level != before[pin]]
        held = {**HELD, **{path.data[pin]: level for pin, level in state.after
                           if level == before[pin]}}

        # set the stored value on the storage latch of the flop inside the macro
        latch = next(latch for latch in spec.latches
                     if latch.name == dict(path.arc.storage)["latch"])
        initial = [(f"xmacro.x{path.sink.name}.{pincap._probe_node(flop, net)}",
                    f"{value * vdd:.6g}")
                   for net, value in ((latch.high, state.stored), (latch.low, 1 - state.stored))]
        macro = {"netlist": netlist.resolve(), "cell": path.macro.cell,
                 "nodes": " ".join("head" if port == PIN else f"n_{port}"
                                   for port in inputs + outputs),
                 "held": [(port, f"{held[port] * vdd:.6g}") for port in inputs if port in held],
                 "moving": moving,
                 "output": path.output, "edge": edge, "ic": initial,
                 "thresholds": arcs.read_thresholds(kit.cell_header(path.sink.cell,
                                                                    corner_name))}
        name = (f"path/{corner_name}/{path.macro.name}/{PIN}/{path.output}_{edge}/"
                f"{state.label.replace(' ', ',')}")
        decks.append(bench_deck(name, setup["corner"], path.driver, setup["netlist"],
                                setup["ports"], setup["thresholds"], path.macro.driver_slew_ps,
                                setup["options"], macro=macro))
    return decks


def driver_deck(build: Path, corner_name: str, path: TimedPath, load_ff: float) -> Deck:
    setup = corner_setup(build, corner_name, path)
    name = f"path_driver/{corner_name}/{path.driver}/{load_ff:.6f}fF"
    return bench_deck(name, setup["corner"], path.driver, setup["netlist"], setup["ports"],
                      setup["thresholds"], path.macro.driver_slew_ps, setup["options"],
                      head_load_ff=load_ff)


def reference(build: Path, corner: str, path: TimedPath, workers: int,
              progress=None) -> dict:
    """The transient's path delay for each output edge, and the head's figures in each."""
    decks = path_decks(build, corner, path)
    found = {}
    for deck, edge, result in zip(decks, pincap.EDGES, run_decks(decks, build, workers,
                                                                 progress)):
        found[edge] = figures_of(deck, result)
    return found


# Comparisons

def path_row(method: str, edge: str, ours: float | None, theirs: float,
             bound_pct: float) -> dict:
    """OpenSTA's arrival at the output against the transient's delay on one output edge."""
    error = None if ours is None else 100 * (ours / theirs - 1)
    return {"method": method, "edge": edge, "sta_ps": ours, "spice_ps": theirs,
            "error_pct": error, "margin_pct": None if error is None else bound_pct - abs(error),
            "passes": error is not None and abs(error) <= bound_pct}


def path_rows(method: str, sta: dict, spice: dict, bound_pct: float) -> list:
    return [path_row(method, edge, sta["arrival"]["rise"][edge], spice[edge]["path_ps"],
                     bound_pct) for edge in pincap.EDGES]


def stage_row(method: str, deck: str, edge: str, ours: dict, theirs: dict,
              bounds: dict) -> dict:
    """OpenSTA's driver delay and slew at the macro pin against the head in one transient,
    each within the larger of a share and a time."""
    row = {"method": method, "deck": deck, "edge": edge, "misses": False}
    for quantity in QUANTITIES:
        sta, spice = ours[quantity], theirs[quantity]
        allowed = max(bounds["stage_pct"] / 100 * spice, bounds["stage_ps"])
        row[quantity] = {"sta": sta, "spice": spice, "error_ps": sta - spice,
                         "error_pct": 100 * (sta / spice - 1), "allowed_ps": allowed}
        row["misses"] = row["misses"] or abs(sta - spice) > allowed
    return row


def stage_rows(method: str, sta: dict, spice: dict, bounds: dict) -> list:
    return [stage_row(method, deck, edge, sta["driver"][edge], spice[deck]["head"][edge], bounds)
            for deck in pincap.EDGES for edge in pincap.EDGES]


def worst(rows: list, quantity: str) -> dict:
    """The row whose quantity lies furthest from the transient, as a share; equal errors go to
    the first row."""
    if not rows:
        raise IrisError("no driver stage row to choose from")
    return max(rows, key=lambda row: abs(row[quantity]["error_pct"]))


def stage_line(corner: str, rows: list, commit: str) -> str:
    """The pending row of a corner whose driver stage misses, with its measured errors."""
    parts = []
    for quantity, label in (("delay_ps", "delay"), ("slew_ps", "slew")):
        row = worst(rows, quantity)
        found = row[quantity]
        parts.append(f"{label} {found['error_pct']:+.1f} % ({found['sta']:.1f} ps in OpenSTA "
                     f"against {found['spice']:.1f} ps in ngspice, {row['edge']} input, "
                     f"{row['method']})")
    return (f"paths:driver_stage/{corner}   misses the arcs bound at the macro pin: "
            f"{'; '.join(parts)} (iris check path at commit {commit})")


def pending_rows(path: Path) -> dict:
    """The driver stage rows of the pending list, corner to reason."""
    return {row.parts[1]: row.reason for row in pending_list.family_rows(path, "paths")
            if row.parts[0] == "driver_stage"}


def stage_problems(corner: str, rows: list, listed: dict) -> list:
    """A missing stage must stand on the pending list, and a listed one must miss."""
    missed = [row for row in rows if row["misses"]]
    if missed and corner not in listed:
        return [f"paths:driver_stage/{corner} misses ({len(missed)} of {len(rows)} comparisons) "
                f"and is not on the pending list"]
    if not missed and corner in listed:
        return [f"paths:driver_stage/{corner} is listed, but the driver stage passes (the row is "
                f"stale)"]
    return []


def second_row(path: TimedPath, timed: dict, spice_ps: float) -> tuple[dict, list]:
    """OpenSTA's driver delay against the driver alone into its written capacitance."""
    load = timed["capacitance_ff"][SECOND_EDGE]
    ours = timed["driver"][SECOND_EDGE]["delay_ps"]
    found = {"method": SECOND_METHOD, "edge": SECOND_EDGE, "load_ff": load, "sta_ps": ours,
             "spice_ps": spice_ps, "error_pct": 100 * (ours / spice_ps - 1)}
    if not abs(ours / spice_ps - 1) <= SECOND_SHARE:
        return found, [f"{path.driver} into {load:.6f} fF at {SECOND_CORNER}, {SECOND_EDGE}: "
                       f"OpenSTA's delay {ours:.3f} ps and ngspice's {spice_ps:.3f} ps are more "
                       f"than {100 * SECOND_SHARE:g} % apart"]
    return found, []


def second_problems(build: Path, path: TimedPath, timed: dict, workers: int,
                    progress=None) -> tuple[dict, list]:
    deck = driver_deck(build, SECOND_CORNER, path, timed["capacitance_ff"][SECOND_EDGE])
    spice = figures_of(deck, run_decks([deck], build, workers, progress)[0])
    return second_row(path, timed, spice["head"][SECOND_EDGE]["delay_ps"])


# Results

def results_path(build: Path, corner: str) -> Path:
    return Path(build) / "path" / f"{corner}.json"


def _digest(data: dict) -> str:
    body = json.dumps({key: data[key] for key in RESULT_KEYS if key != "digest"},
                      sort_keys=True, allow_nan=False)
    return hashlib.sha256(body.encode()).hexdigest()


def write_results(build: Path, corner: str, data: dict) -> Path:
    data = dict(data, corner=corner)
    data["digest"] = _digest(data)
    path = results_path(build, corner)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(data, indent=1, allow_nan=False))


def read_results(build: Path, corner: str) -> dict:
    """A corner's results, checked against their digest, their bounds and their own figures."""
    path = results_path(build, corner)
    again = "; run iris check path again"
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise IrisError(f"{path} is missing{again}") from error
    except (OSError, UnicodeDecodeError, ValueError) as error:
        raise IrisError(f"{path} is unreadable: {error}") from error
    try:
        if sorted(data) != RESULT_KEYS:
            raise ValueError(f"fields {sorted(data)}")
        if data["corner"] != corner:
            raise ValueError(f"corner {data['corner']}")
        if data["digest"] != _digest(data):
            raise ValueError("its content does not match its digest")
        if not data["options"]:
            raise ValueError("no option")
        bounds = data["limits"]
        if bounds != limits():
            raise ValueError(f"bounds {bounds}, the specification's are {limits()}")
        stage, spice = [], data["reference"]
        for method, option in data["options"].items():
            if [row["edge"] for row in option["path"]] != list(pincap.EDGES):
                raise ValueError(f"{method} has path rows of {option['path']}")
            for row in option["path"]:
                if row != path_row(method, row["edge"], row["sta_ps"], row["spice_ps"],
                                   bounds["path_pct"]):
                    raise ValueError(f"{method} {row['edge']} does not follow from its figures")
            if len(option["stage"]) != len(pincap.EDGES) ** 2:
                raise ValueError(f"{method} has {len(option['stage'])} driver stage rows")
            for row in option["stage"]:
                again = stage_row(method, row["deck"], row["edge"],
                                  {quantity: row[quantity]["sta"] for quantity in QUANTITIES},
                                  {quantity: row[quantity]["spice"] for quantity in QUANTITIES},
                                  bounds)
                if row != again:
                    raise ValueError(f"{method} driver stage {row['deck']} {row['edge']} does "
                                     f"not follow from its figures")
            if option["path"] != path_rows(method, option, spice, bounds["path_pct"]) \
                    or option["stage"] != stage_rows(method, option, spice, bounds):
                raise ValueError(f"{method}: the rows are not those of its figures and the "
                                 f"reference")
            stage += option["stage"]
        if data["stage"]["misses"] != any(row["misses"] for row in stage):
            raise ValueError("the driver stage's verdict does not follow from its rows")
        second = data["second"]
        if (second is None) != (corner != SECOND_CORNER or SECOND_METHOD not in data["options"]):
            raise ValueError(f"second simulation {second!r} at {corner}")
        if second is not None and not math.isclose(
                second["error_pct"], 100 * (second["sta_ps"] / second["spice_ps"] - 1),
                rel_tol=1e-12, abs_tol=1e-12):
            raise ValueError("the second simulation's error does not follow from its figures")
    except (KeyError, TypeError, ValueError, AttributeError, ZeroDivisionError) as error:
        raise IrisError(f"{path} is garbled: {error}{again}") from error
    return data


# The check

def run(corners: list, lib_dir: Path, drivers: Path, build: Path, pending: Path, command: str,
        commit: str, workers: int = 2, macros: Path = boundary.MACROS,
        progress=None) -> tuple[list, list]:
    """Lines of the report and the problems, over every written option at each corner."""
    say = progress or (lambda text: None)
    listed = pending_rows(pending)
    bounds = limits()
    path = load_path(macros)
    lines, problems = [], []
    for corner in corners:
        results_path(build, corner).unlink(missing_ok=True)
        options = written_options(lib_dir, path, corner)
        if not options:
            problems.append(f"{corner}: no written option of {path.macro.name} in {lib_dir}, so "
                            f"the path is not timed there")
            continue

        # OpenSTA on every written option
        driver_library = Path(drivers) / f"iris_drivers_{corner}.lib"
        timed = {}
        for method, library in options.items():
            try:
                timed[method] = time_option(library, driver_library, path)
            except IrisError as error:
                problems.append(str(error))
        if len(timed) != len(options):
            continue

        # the transient, and the comparisons
        say(f"{corner}: the transient of each {path.output} edge")
        try:
            spice = reference(build, corner, path, workers, say)
        except IrisError as error:
            problems.append(f"{corner}: {error}")
            continue
        found, stage = {}, []
        for method, entry in timed.items():
            other = [edge for edge, value in entry["arrival"]["fall"].items() if value is not None]
            if other:
                problems.append(f"{entry['library']}: OpenSTA times {path.output} {other[0]} "
                                f"from a falling input, but the flop moves it on a rising "
                                f"{PIN} only")
            rows = path_rows(method, entry, spice, bounds["path_pct"])
            for row in rows:
                if row["sta_ps"] is None:
                    problems.append(f"{entry['library']}: OpenSTA times no {path.output} "
                                    f"{row['edge']} from a rising input")
                elif not row["passes"]:
                    problems.append(f"{path.macro.name}/{method}/{corner} {path.output} "
                                    f"{row['edge']}: OpenSTA's arrival {row['sta_ps']:.2f} ps "
                                    f"lies {row['error_pct']:+.2f} % from the transient's "
                                    f"{row['spice_ps']:.2f} ps, past {bounds['path_pct']:g} %")
            option_stage = stage_rows(method, entry, spice, bounds)
            stage += option_stage
            found[method] = {**entry, "path": rows, "stage": option_stage}
            lines += report_lines(corner, found[method], path)
        problems += stage_problems(corner, stage, listed)
        if any(row["misses"] for row in stage):
            lines.append(f"pending row: {stage_line(corner, stage, commit)}")

        # the second simulation of the driver's delay
        second = None
        if corner == SECOND_CORNER:
            if SECOND_METHOD not in found:
                problems.append(f"{corner}: no {SECOND_METHOD} option for the second simulation "
                                f"of the driver")
            else:
                try:
                    second, failed = second_problems(build, path, found[SECOND_METHOD], workers,
                                                     say)
                    problems += failed
                    lines.append(f"{corner} second run: {path.driver} into "
                                 f"{second['load_ff']:.6f} fF, {SECOND_EDGE}: ngspice "
                                 f"{second['spice_ps']:.3f} ps, OpenSTA {second['sta_ps']:.3f} ps "
                                 f"({second['error_pct']:+.3f} %)")
                except IrisError as error:
                    problems.append(f"{corner}: second simulation: {error}")
                    continue
        written = write_results(build, corner, {
            "commit": commit, "command": command, "limits": bounds, "reference": spice,
            "options": found, "second": second,
            "stage": {"misses": any(row["misses"] for row in stage), "listed": corner in listed}})
        say(f"wrote {written}")
    return lines, problems


def report_lines(corner: str, option: dict, path: TimedPath) -> list:
    """The check's printed lines of one option: the arrivals, and the driver stage beside the
    pin's max_transition."""
    where = f"{corner} {option['method']}"
    falling = [f"{path.output} {edge} at {value:.2f} ps"
               for edge, value in option["arrival"]["fall"].items() if value is not None]
    lines = [f"{where} falling input: OpenSTA times "
             f"{', '.join(falling) or 'no arrival at ' + path.output}"]
    for row in option["path"]:
        shown = "none" if row["sta_ps"] is None else f"{row['sta_ps']:.2f} ps"
        error = ("" if row["error_pct"] is None
                 else f" ({row['error_pct']:+.2f} %, margin {row['margin_pct']:.2f} %)")
        lines.append(f"{where} {path.output} {row['edge']}: OpenSTA {shown}, ngspice "
                     f"{row['spice_ps']:.2f} ps{error}")
    for row in option["stage"]:
        delay, slew = row["delay_ps"], row["slew_ps"]
        verdict = "misses" if row["misses"] else "passes"
        lines.append(f"{where} driver stage {row['edge']} ({path.output} {row['deck']} "
                     f"transient): delay OpenSTA {delay['sta']:.2f} ps, ngspice "
                     f"{delay['spice']:.2f} ps ({delay['error_pct']:+.1f} %); slew OpenSTA "
                     f"{slew['sta']:.2f} ps, ngspice head {slew['spice']:.2f} ps "
                     f"({slew['error_pct']:+.1f} %), max_transition "
                     f"{option['max_transition_ps']:g} ps; {verdict}")
    return lines

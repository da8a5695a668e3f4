"""Delay arcs: one latch arc against a second simulation, and the CI-grid libraries against the
main ones"""

from pathlib import Path

from iris import IrisError, arcs, kit, pincap
from iris.acceptance import acceptance
from iris.checks.common import library_corner, read_library
from iris.run import Deck, Point, run_decks

# A second simulation of the latch's D to Q arc with the latch open, at one point of its table
SECOND_ARC = "DLLx1_ASAP7_75t_R/D/Q/combinational"
SECOND_CORNER = "tt"
SECOND_SLEW_PS = 20.0
SECOND_LOAD_FF = 2.88
SECOND_HELD = {"CLK": 0}
SECOND_SHARE = 0.01

# The deck's own timing: the data edge starts here, the output has this long after the edge
# ends to reach its rail, where it is read that much before the transient stops, and the step
# is at most this
SECOND_START_PS = 10.0
SECOND_WINDOW_PS = 300.0
SECOND_TAIL_PS = 10.0
SECOND_STEP_PS = 0.1

# The output must start within this share of VDD of one rail and end within it of the other
SECOND_RAIL_BAND = 0.02
SECOND_MEASURES = ("tdata", "tq", "tlower", "tupper", "qstart", "qend")

# The CI library holds a subset of the values of the main library's records. Both print six
# significant digits, so one value reads back as the same number from each, and a change of one
# in the last digit is already more than this share
CI_SHARE = 1e-6
CI_FOLDER = "ci"


# Second simulation

def second_arc() -> arcs.Arc:
    arc = arcs.find_arc(SECOND_ARC)
    if arc.timing_sense != "positive_unate":
        raise IrisError(f"{arc.name} is {arc.timing_sense}; the second simulation moves the data "
                        f"input to the edge of the output, so it needs a positive_unate arc")
    return arc


def second_point(arc: arcs.Arc, corner: str) -> None:
    """The slew and load of the second simulation must be a point of the kit's grid."""
    for name, (index_1, index_2, _) in kit.kit_arc(arc.cell, arc.related, arc.pin,
                                                   arc.timing_type, corner,
                                                   names=arc.table_names).items():
        if SECOND_SLEW_PS not in index_1 or SECOND_LOAD_FF not in index_2:
            raise IrisError(f"{arc.name} at {corner}: {SECOND_SLEW_PS:g} ps and "
                            f"{SECOND_LOAD_FF:g} fF is not a point of the kit's {name} grid")


def second_deck(build: Path, edge: str, corner_name: str = SECOND_CORNER,
                slew_ps: float = SECOND_SLEW_PS, load_ff: float = SECOND_LOAD_FF) -> Deck:
    """The latch from the project's netlist with CLK held low, an ideal ramp on D to the
    edge of Q, and a load on Q: delay from D to Q and slew of Q, each from its own measure."""
    arc = second_arc()
    spec = pincap.cell_spec(arc.cell)
    enable = spec.group_attributes.get("enable") if spec.group == "latch" else None
    levels = dict(SECOND_HELD, **{arc.related: 0})
    held = " ".join(f"{pin}={level}" for pin, level in SECOND_HELD.items())
    if enable is None or not pincap.evaluate(enable, levels) \
            or not pincap.evaluate(enable, dict(levels, **{arc.related: 1})):
        raise IrisError(f"{arc.cell}: {held} does not open the latch (enable {enable!r})")
    netlist_path = kit.write_netlist(arc.cell, Path(build) / "netlists")
    netlist = kit.read_cell(netlist_path, arc.cell)
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(arc.cell))
    thresholds = arcs.read_thresholds(kit.cell_header(arc.cell, corner_name))
    vdd = corner.vdd
    ports = []
    for port in netlist.ports:
        if port.upper() == "VSS":
            ports.append("0")
        elif port.upper() == "VDD":
            ports.append("vdd")
        elif port == arc.related:
            ports.append("data")
        elif port == arc.pin:
            ports.append("q")
        elif port in SECOND_HELD:
            ports.append("vdd" if SECOND_HELD[port] else "0")
        elif port in spec.outputs:
            ports.append(f"open_{port}")
        else:
            raise IrisError(f"{arc.cell}: port {port} is neither held, driven nor an output")
    rising = edge == "rise"
    t0 = SECOND_START_PS * 1e-12
    t1 = (SECOND_START_PS + thresholds.full_rail(slew_ps, edge)) * 1e-12
    settled = t1 + SECOND_WINDOW_PS * 1e-12
    stop = settled + SECOND_TAIL_PS * 1e-12
    number = lambda value: f"{value:.6g}"
    level = lambda share: number(share * vdd)
    text = pincap.TEMPLATES.get_template("latch_second.sp").render(
        cell=arc.cell, related=arc.related, pin=arc.pin, edge=edge, corner=corner.name,
        held_label=held,
        slew=f"{slew_ps:g}", load=f"{load_ff:.6g}", model_card=corner.model_card,
        netlist=Path(netlist_path).resolve(), options=pincap.solver_options(spec),
        temp=number(corner.temp), vdd=number(vdd), start=number(0 if rising else vdd),
        end=number(vdd if rising else 0), t0=number(t0), t1=number(t1),
        settled=number(settled), stop=number(stop),
        step=number(SECOND_STEP_PS * 1e-12), ports=" ".join(ports),
        input_level=level(thresholds.input[edge]), input_sense=edge,
        output_level=level(thresholds.output[edge]), output_sense=edge,
        lower=level(thresholds.lower[edge]), upper=level(thresholds.upper[edge]),
        measures=SECOND_MEASURES)
    begin, final = (0.0, vdd) if rising else (vdd, 0.0)
    band = SECOND_RAIL_BAND * vdd
    bounds = {"qstart": (begin - band, begin + band, f"{arc.pin} did not start at its "
                         f"{'low' if rising else 'high'} rail"),
              "qend": (final - band, final + band, f"{arc.pin} did not reach its "
                       f"{'high' if rising else 'low'} rail within {SECOND_WINDOW_PS:g} ps")}
    point = Point(1, f"{slew_ps:g} ps, {load_ff:g} fF", float(number(stop)),
                  list(SECOND_MEASURES), bounds=bounds)
    inputs = [path for path in (corner.osdi, corner.model_card, netlist_path) if path is not None]
    return Deck(name=f"latch_second/{corner.name}/{arc.name}/{edge}/{slew_ps:g}/{load_ff:g}",
                text=text, inputs=inputs, points=[point], osdi=corner.osdi,
                meta={"edge": edge, "derate": thresholds.derate})


def second_tables(deck: Deck, result: dict) -> dict:
    """The delay and the slew of one deck, in ps, by the names of the library's tables."""
    values = result["points"][1]
    delay_name, slew_name = arcs.TABLES[deck.meta["edge"]]
    return {delay_name: (values["tq"] - values["tdata"]) * 1e12,
            slew_name: abs(values["tupper"] - values["tlower"]) / deck.meta["derate"] * 1e12}


def second_values(build: Path, workers: int = 1, progress=None) -> tuple[dict, list]:
    """The four values of the second simulation, and a line for each deck that failed."""
    decks = [second_deck(build, edge) for edge in arcs.EDGES]
    found, problems = {}, []
    for deck, result in zip(decks, run_decks(decks, build, workers, progress, keep_going=True)):
        if "failed" in result:
            problems.append(f"second simulation {deck.name}: {result['failed']}")
            continue
        found.update(second_tables(deck, result))
    return found, problems


def library_values(path: Path, arc: arcs.Arc) -> dict:
    """The written library's four tables of the arc's group without a when condition, at the
    second simulation's point."""
    tables = kit.library_arc(path, arc.cell, arc.related, arc.pin, arc.timing_type, when=None,
                             names=kit.ARC_TABLES)
    found = {}
    for name in kit.ARC_TABLES:
        index_1, index_2, values = tables[name]
        if SECOND_SLEW_PS not in index_1 or SECOND_LOAD_FF not in index_2:
            raise IrisError(f"{path}: {arc.cell} {arc.related} to {arc.pin} {name} has no point "
                            f"at {SECOND_SLEW_PS:g} ps and {SECOND_LOAD_FF:g} fF")
        found[name] = values[index_1.index(SECOND_SLEW_PS)][index_2.index(SECOND_LOAD_FF)]
    return found


def compare_second(written: dict, second: dict, corner: str = SECOND_CORNER,
                   share: float = SECOND_SHARE) -> tuple[list, list]:
    """Each library value against the second simulation's within share; lines and problems."""
    arc = second_arc()
    where = (f"{arc.cell} {arc.related} to {arc.pin} at {corner}, {SECOND_SLEW_PS:g} ps and "
             f"{SECOND_LOAD_FF:g} fF")
    lines, problems, worst = [], [], None
    for name in kit.ARC_TABLES:
        if name not in second:
            problems.append(f"{where}: the second simulation gave no {name}")
            continue
        difference = written[name] / second[name] - 1
        lines.append(f"{where} {name}: library {written[name]:.6g} ps, second simulation "
                     f"{second[name]:.6g} ps, {100 * difference:+.3f} %")
        if not abs(difference) <= share:
            problems.append(f"{where} {name}: library {written[name]:.6g} ps is "
                            f"{100 * difference:+.3f} % from the second simulation's "
                            f"{second[name]:.6g} ps, past {100 * share:g} %")
        if worst is None or abs(difference) > abs(worst[1]):
            worst = (name, difference)
    if worst is not None:
        lines.append(f"{where}: worst difference {worst[0]} {100 * worst[1]:+.3f} % "
                     f"(bound {100 * share:g} %)")
    return lines, problems


def second_problems(path: Path, build: Path, workers: int = 1, progress=None) -> tuple[list, list]:
    arc = second_arc()
    second_point(arc, SECOND_CORNER)
    written = library_values(path, arc)
    second, problems = second_values(build, workers, progress)
    if problems:
        return [], problems
    lines, problems = compare_second(written, second)
    return [f"second simulation against {path}:"] + [f"  {line}" for line in lines], problems


# CI library against the main library

def ci_path(path: Path) -> Path:
    return Path(path).parent / CI_FOLDER / Path(path).name


def timing_groups(path: Path) -> dict:
    """Every table of every delay timing group of a library: (cell, pin, related pin, timing
    type, when) to {table: (index_1, index_2, values)}. Constraint groups are left out, since
    the libraries on the CI arc grid hold none."""
    from iris import constraints, libraries
    path = Path(path)
    library = libraries.parse(path)
    found = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            for timing in pin.get_groups("timing"):
                if str(timing["timing_type"]) in constraints.CONSTRAINT_TYPES:
                    continue
                related = timing["related_pin"]
                if related is None:
                    raise IrisError(f"library {path}: a timing group of {cell.args[0]}/"
                                    f"{pin.args[0]} has no related_pin")
                key = (str(cell.args[0]), str(pin.args[0]), str(related).strip('"'),
                       str(timing["timing_type"] or "combinational"),
                       kit.condition(timing["when"]))
                if key in found:
                    raise IrisError(f"library {path}: {group_name(key)} stands twice")
                tables = {}
                for table in timing.groups:
                    name = str(table.group_name)
                    try:
                        index_1 = [float(value) for value in table.get_array("index_1")[0]]
                        index_2 = [float(value) for value in table.get_array("index_2")[0]]
                        values = [[float(value) for value in row]
                                  for row in table.get_array("values")]
                    except (TypeError, ValueError, IndexError, AttributeError) as error:
                        raise IrisError(f"library {path}: {group_name(key)} {name} is garbled: "
                                        f"{error}") from error
                    if not values or len(values) != len(index_1) \
                            or any(len(row) != len(index_2) for row in values):
                        raise IrisError(f"library {path}: {group_name(key)} {name} does not fit "
                                        f"its indexes")
                    if name in tables:
                        raise IrisError(f"library {path}: {group_name(key)} holds {name} twice")
                    tables[name] = (index_1, index_2, values)
                if not tables:
                    raise IrisError(f"library {path}: {group_name(key)} holds no table")
                found[key] = tables
    return found


def group_name(key: tuple) -> str:
    cell, pin, related, timing_type, when = key
    return f"{cell} {related} to {pin} {timing_type}" + (f" when {when}" if when else "")


def ci_problems(main: Path, ci: Path) -> tuple[list, list]:
    """Every timing group, table value and input capacitance of the CI library against the
    main library's, and every timing group of the main library in the CI library."""
    main_pins, main_header = read_library(main, header=True)
    ci_pins, ci_header = read_library(ci, header=True)
    main_groups, ci_groups = timing_groups(main), timing_groups(ci)
    problems = []
    if ci_header["name"] != main_header["name"]:
        problems.append(f"{ci} is library {ci_header['name']}, {main} is {main_header['name']}")

    # input pins
    for cell in sorted(set(main_pins) | set(ci_pins)):
        if cell not in main_pins or cell not in ci_pins:
            problems.append(f"cell {cell} is in {ci if cell in ci_pins else main} alone")
            continue
        for pin in sorted(set(main_pins[cell]) | set(ci_pins[cell])):
            if pin not in main_pins[cell] or pin not in ci_pins[cell]:
                problems.append(f"input {cell}/{pin} is in "
                                f"{ci if pin in ci_pins[cell] else main} alone")
                continue
            for name, key in (("capacitance", "capacitance"), ("rise_capacitance", "rise"),
                              ("fall_capacitance", "fall")):
                ours, theirs = ci_pins[cell][pin][key], main_pins[cell][pin][key]
                if ours != theirs:
                    problems.append(f"input {cell}/{pin} {name}: {ci} {ours:.6f} fF, {main} "
                                    f"{theirs:.6f} fF")

    # timing groups, both ways, and each CI value at the same point of the main table
    compared, worst = 0, 0.0
    for key in sorted(set(main_groups) - set(ci_groups), key=str):
        problems.append(f"{group_name(key)}: in {main}, not in {ci}")
    for key, tables in sorted(ci_groups.items(), key=str):
        if key not in main_groups:
            problems.append(f"{group_name(key)}: in {ci}, not in {main}")
            continue
        for name in sorted(set(main_groups[key]) - set(tables)):
            problems.append(f"{group_name(key)} {name}: in {main}, not in {ci}")
        for name, (slews, loads, values) in tables.items():
            if name not in main_groups[key]:
                problems.append(f"{group_name(key)} {name}: in {ci}, not in {main}")
                continue
            main_slews, main_loads, main_values = main_groups[key][name]
            for i, slew in enumerate(slews):
                for j, load in enumerate(loads):
                    at = f"{group_name(key)} {name} at {slew:g} ps and {load:g} fF"
                    if slew not in main_slews or load not in main_loads:
                        problems.append(f"{at}: not a point of the table in {main}")
                        continue
                    ours = values[i][j]
                    theirs = main_values[main_slews.index(slew)][main_loads.index(load)]
                    difference = abs(ours - theirs) / abs(theirs) if theirs else abs(ours)
                    compared += 1
                    worst = max(worst, difference)
                    if not difference <= CI_SHARE:
                        problems.append(f"{at}: {ci} {ours:.6g}, {main} {theirs:.6g}")
    pins = sum(len(pins) for pins in ci_pins.values())
    lines = [f"{ci} against {main}: {len(ci_groups)} timing groups, {compared} values "
             f"(worst relative difference {worst:.3g}), {pins} inputs"]
    return lines, problems


# Stand-in for signoff

# signoff finds no input sequence of its own that shows these arcs, so it simulates none of
# their tables; the check runs each at one grid point and one point between grid points, every
# side state, at every corner given
STAND_IN = ("DFFASRHQNx1_ASAP7_75t_R/SETN/QN/preset",)
STAND_IN_POINTS = ((20.0, 5.76), (30.0, 4.32))


def stand_in_decks(arc: arcs.Arc, corner: str, build: Path) -> list:
    spec = pincap.cell_spec(arc.cell)
    netlist = kit.write_netlist(arc.cell, Path(build) / "netlists")
    corner_data = pincap.Corner.from_kit(corner, kit.flavour_of(arc.cell))
    thresholds = arcs.read_thresholds(kit.cell_header(arc.cell, corner))
    decks = []
    for slew, load in STAND_IN_POINTS:
        for edge in arc.edges:
            for state in arcs.side_states(spec, arc, edge):
                name = (f"stand_in/{corner}/{arc.name}/{edge}/"
                        f"{state.label.replace(' ', ',')}/{slew:g}/{load:g}")
                decks.append(arcs.build_deck(spec, netlist, arc, corner_data, thresholds, edge,
                                             state, slew, [load], name=name))
    return decks


def stand_in_compare(arc: arcs.Arc, corner: str, written: dict, rows: dict,
                     bound_pct: float, bound_ps: float) -> tuple[list, list]:
    """Each table read at each point against the slowest side state's run there, within the
    larger of bound_pct and bound_ps; rows are {(edge, slew, load): [row of each state]}."""
    lines, problems = [], []
    for (edge, slew, load), found in sorted(rows.items()):
        by_state = {row["state"]: row for row in found}
        state = arcs.slowest(by_state)
        delay_name, slew_name = arcs.TABLES[edge]
        for name, measured in ((delay_name, by_state[state]["delay_ps"]),
                               (slew_name, by_state[state]["slew_ps"])):
            if name not in written:
                raise IrisError(f"{arc.name} at {corner}: the library has no {name}")
            table = arcs.interpolate(*written[name], slew, load)
            allowed = max(bound_pct / 100 * abs(measured), bound_ps)
            at = f"{arc.name} at {corner}, {slew:g} ps and {load:g} fF, {name}"
            lines.append(f"{at}: table {table:.4g} ps, ngspice {measured:.4g} ps ({state}), "
                         f"{table - measured:+.3f} ps")
            if not abs(table - measured) <= allowed:
                problems.append(f"{at}: table {table:.4g} ps against {measured:.4g} ps in "
                                f"ngspice ({state}), past {allowed:.3g} ps")
    return lines, problems


def stand_in_problems(by_corner: dict, build: Path, workers: int = 1,
                      progress=None) -> tuple[list, list]:
    bound_pct, bound_ps = acceptance("arcs", "error_pct"), acceptance("arcs", "error_ps")
    lines, problems = [], []
    for name in STAND_IN:
        arc = arcs.find_arc(name)
        for corner, path in sorted(by_corner.items()):
            written = {}
            for when in arc.groups:
                written.update(kit.library_arc(path, arc.cell, arc.related, arc.pin,
                                               arc.timing_type, when, arc.table_names))
            decks = stand_in_decks(arc, corner, build)
            rows, failed = {}, []
            for deck, result in zip(decks, run_decks(decks, build, workers, progress,
                                                     keep_going=True)):
                if "failed" in result:
                    failed.append(f"stand-in {deck.name}: {result['failed']}")
                    continue
                for row in arcs.values_of(deck, result):
                    rows.setdefault((deck.meta["edge"], deck.meta["slew_ps"], row["load_ff"]),
                                    []).append(row)
            if failed:
                problems += failed
                continue
            found_lines, found = stand_in_compare(arc, corner, written, rows, bound_pct,
                                                  bound_ps)
            lines += [f"stand-in for signoff: {line}" for line in found_lines]
            problems += found
    return lines, problems


# The check

def run(paths: list, build: Path, workers: int = 1, progress=None) -> tuple[list, list]:
    """The CI library beside each library against it, and the second simulation against the
    library at the second simulation's corner."""
    say = progress or (lambda text: None)
    lines, problems, by_corner = [], [], {}
    for path in paths:
        _, header = read_library(path, header=True)
        corner = library_corner(path, header)
        if corner in by_corner:
            raise IrisError(f"libraries {by_corner[corner]} and {path} are both at {corner}")
        by_corner[corner] = Path(path)
    if SECOND_CORNER not in by_corner:
        raise IrisError(f"the second simulation reads the library at {SECOND_CORNER}, and no "
                        f"--lib is at {SECOND_CORNER} (given: {', '.join(map(str, paths))})")
    for corner, path in by_corner.items():
        say(f"{corner}: {ci_path(path)} against {path}")
        found_lines, found = ci_problems(path, ci_path(path))
        lines += found_lines
        problems += found
    say(f"{SECOND_CORNER}: second simulation of {SECOND_ARC} at {SECOND_SLEW_PS:g} ps and "
        f"{SECOND_LOAD_FF:g} fF, both edges")
    found_lines, found = second_problems(by_corner[SECOND_CORNER], build, workers, say)
    lines, problems = lines + found_lines, problems + found
    say(f"{', '.join(STAND_IN)}: the tables that signoff does not simulate, at "
        f"{' '.join(sorted(by_corner))}")
    found_lines, found = stand_in_problems(by_corner, build, workers, say)
    return lines + found_lines, problems + found

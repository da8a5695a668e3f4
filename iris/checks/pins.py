"""Written capacitances against measured records and a second run"""

import re
from pathlib import Path

from iris import IrisError, arcs, kit, liberty, pincap
from iris.checks.common import missing_cells, read_library
from iris.run import Deck, Point, run_decks

RECORD_TOLERANCE = 0.005
FRESH_PIN = ("DFFHQNx2_ASAP7_75t_R", "D")
FRESH_STEPS_PER_RAMP = 200

# The second run's receiver values: C1 and C2 of the rising edge at the Liberty slew. C1 of
# DFFHQNx2_ASAP7_75t_R D differs by under 0.5 % between its edges at tt, so C2 catches a swap.
FRESH_RECEIVER = ("rise", pincap.LIBERTY_SLEW_PS)

# The per-cell and the driver library, each named by its kind and corner
LIBRARY_NAME = re.compile(r"^iris_(seq|drivers)_(\w+)$")


def library_kind(path: str, header: dict) -> tuple[str, str]:
    """The kind and corner that a library names, held to that corner's kit voltage and
    temperature."""
    match = LIBRARY_NAME.match(header["name"])
    if not match:
        raise IrisError(f"library {path} is named {header['name']}, not iris_seq_CORNER or "
                        f"iris_drivers_CORNER")
    kind, corner = match.groups()
    if corner not in kit.CORNER_CARDS:
        raise IrisError(f"library {path} names corner {corner}, which the kit does not have "
                        f"(known: {', '.join(kit.CORNER_CARDS)})")
    reference = kit.read_header(corner)
    if (header["voltage"], header["temperature"]) != (reference["vdd"], reference["temp"]):
        raise IrisError(f"library {path} names corner {corner} but holds {header['voltage']} V "
                        f"and {header['temperature']} C, not {reference['vdd']} V and "
                        f"{reference['temp']} C")
    return kind, corner


def _relative(ours: float, reference: float) -> float:
    return abs(ours - reference) / abs(reference)


def against_records(library: dict, records: dict, tolerance: float = RECORD_TOLERANCE,
                    name: str = "the library") -> list:
    """Every written rise and fall capacitance within tolerance of its record, and every
    measured pin in the library."""
    problems = []
    for cell, pins in sorted(library.items()):
        if cell not in records:
            problems.append(f"{cell}: no measured record")
            continue
        measured = pincap.liberty_values(records[cell])
        for pin, values in sorted(pins.items()):
            if pin not in measured:
                problems.append(f"{cell}/{pin}: no measured record")
                continue
            for edge in pincap.EDGES:
                error = _relative(values[edge], measured[pin][edge])
                if error > tolerance:
                    problems.append(f"{cell}/{pin} {edge}_capacitance {values[edge]:.6f} fF is "
                                    f"{100 * error:.2f} % from its record {measured[pin][edge]:.6f} fF")
            for edge in pincap.EDGES:
                key = f"{edge}_range"
                if key not in values:
                    problems.append(f"{cell}/{pin}: no {key} in the library")
                    continue
                for end, written, record in zip(("least", "largest"), values[key], measured[pin][key]):
                    error = _relative(written, record)
                    if error > tolerance:
                        problems.append(f"{cell}/{pin} {key} {end} end {written:.6f} fF is "
                                        f"{100 * error:.2f} % from its record {record:.6f} fF")
            largest = max(values["rise"], values["fall"])
            if _relative(values["capacitance"], largest) > tolerance:
                problems.append(f"{cell}/{pin} capacitance {values['capacitance']:.6f} fF is not "
                                f"the larger of rise and fall ({largest:.6f} fF)")
        missing = sorted(set(measured) - set(pins))
        for pin in missing:
            problems.append(f"{name} lacks {cell}/{pin}, which its records hold")
    return problems


def read_receivers(path: str) -> tuple[dict, dict, list]:
    """The receiver tables of every input of a written library, its split thresholds, and a
    line for each one that is missing or garbled."""
    from liberty.parser import parse_liberty
    try:
        library = parse_liberty(Path(path).read_text())
    except Exception as error:
        raise IrisError(f"library {path} is unreadable: {error}") from error
    problems, thresholds = [], {}
    for edge in pincap.EDGES:
        name = f"receiver_capacitance_{edge}_threshold_pct"
        try:
            thresholds[edge] = _numbers(library[name])
        except ValueError as error:
            problems.append(f"library {path}: {name} is garbled or missing ({error})")
    tables = {}
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "input":
                continue
            where = f"{cell.args[0]}/{pin.args[0]}"
            groups = pin.get_groups("receiver_capacitance")
            if not groups:
                tables.setdefault(str(cell.args[0]), {})[str(pin.args[0])] = None
                continue
            if len(groups) != 1:
                problems.append(f"{where}: {len(groups)} receiver_capacitance groups, not one")
                continue
            found = {}
            for table in groups[0].groups:
                try:
                    index, values = _numbers(table["index_1"]), _numbers(table["values"])
                    if len(index) != len(values) or not index:
                        raise ValueError(f"{len(values)} values over {len(index)} slews")
                except ValueError as error:
                    problems.append(f"{where} {table.group_name} is garbled ({error})")
                    found[str(table.group_name)] = None
                    continue
                found[str(table.group_name)] = dict(zip(index, values))
            tables.setdefault(str(cell.args[0]), {})[str(pin.args[0])] = found
    return tables, thresholds, problems


def _numbers(value) -> list:
    """The numbers of a Liberty attribute held as one quoted list."""
    if not isinstance(value, list) or len(value) != 1 or not hasattr(value[0], "value"):
        raise ValueError(f"{value!r} is not one quoted list")
    return [float(word) for word in value[0].value.split(",")]


def split_thresholds(header: dict) -> dict:
    """The receiver split that a library at this kit header must state, in percent."""
    threshold = arcs.read_thresholds(header).input
    return {"rise": [0.0, 100 * threshold["rise"], 100.0],
            "fall": [100.0, 100 * threshold["fall"], 0.0]}


def against_receivers(tables: dict, records: dict, thresholds: dict,
                      tolerance: float = RECORD_TOLERANCE, progress=None) -> list:
    """Every written receiver value within tolerance of the value of its records, at the
    delay thresholds of each cell's kit header, and every measured pin with all four tables.

    A pin whose Liberty state is unsettled at one of the slews must have no receiver group,
    and progress is given a line for each such pin.
    """
    problems = []
    for cell, pins in sorted(tables.items()):
        if cell not in records:
            continue
        try:
            measured = liberty.receiver_tables(records[cell], thresholds[cell])
        except (IrisError, KeyError) as error:
            problems.append(f"{cell}: no receiver capacitance from its records ({error})")
            continue
        for pin, found in sorted(pins.items()):
            if pin not in measured:
                problems.append(f"{cell}/{pin}: receiver capacitance without a measured record")
                continue
            expected = measured[pin]

            # a receiver group from an unsettled record, or none where every record settled
            if "unsettled" in expected:
                if found is not None:
                    problems.append(f"{cell}/{pin}: receiver capacitance written although its "
                                    f"Liberty state is unsettled on "
                                    f"{liberty.unsettled_points(expected['unsettled'])}")
                elif progress:
                    progress(liberty.left_out_line(expected["unsettled"]))
                continue
            if found is None:
                problems.append(f"{cell}/{pin}: no receiver capacitance in the library")
                continue
            for name in sorted(set(found) - set(liberty.RECEIVER_TABLES)):
                problems.append(f"{cell}/{pin}: {name} is no receiver table of the writer")
            for name in liberty.RECEIVER_TABLES:
                if name not in found:
                    problems.append(f"{cell}/{pin}: no {name} in the library")
                    continue
                if found[name] is None:
                    continue
                reference = dict(zip(expected["slews_ps"], expected[name]))
                state = expected[f"{name.rsplit('_', 1)[1]}_state"]
                for slew, written in sorted(found[name].items()):
                    if slew not in reference:
                        problems.append(f"{cell}/{pin} {name} at {slew:g} ps has no record")
                        continue
                    error = _relative(written, reference[slew])
                    if error > tolerance:
                        problems.append(f"{cell}/{pin} {name} at {slew:g} ps {written:.6f} fF is "
                                        f"{100 * error:.2f} % from its record "
                                        f"{reference[slew]:.6f} fF (state {state})")
                for slew in sorted(set(reference) - set(found[name])):
                    problems.append(f"{cell}/{pin} {name} lacks the slew {slew:g} ps")
        for pin in sorted(set(measured) - set(pins)):
            problems.append(f"{cell}/{pin}: no receiver capacitance in the library")
    return problems


def fresh_values(build: Path, corner: str, cell: str, pin: str, states: dict) -> dict:
    """Measure one pin again, in a deck of its own with a finer step, in its largest states,
    and its two receiver pieces at one slew in a deck of another kind."""
    spec = pincap.cell_spec(cell)
    netlist = kit.write_netlist(cell, Path(build) / "netlists")
    values = {}
    decks = []
    for edge in pincap.EDGES:
        decks.append(pincap.build_deck(
            spec, netlist, pin, pincap.Corner.from_kit(corner, kit.flavour_of(cell)),
            edges=(edge,), slews_ps=(pincap.LIBERTY_SLEW_PS,), copies=("full",),
            only={edge: states[edge]}, steps_per_ramp=FRESH_STEPS_PER_RAMP,
            name=f"fresh/{corner}/{cell}/{pin}/{edge}"))
    edge, slew = FRESH_RECEIVER
    receiver = receiver_deck(netlist, corner, cell, pin, edge, states[edge], slew)
    results = run_decks(decks + [receiver], build)
    for deck, result in zip(decks, results):
        for record in pincap.records_of(deck, result):
            values[record["edge"]] = record["total_ff"]
    for part, value in zip((1, 2), receiver_values(receiver, results[-1])):
        values[receiver_label(part, edge, slew)] = value
    return values


def receiver_label(part: int, edge: str, slew: float) -> str:
    return f"receiver_capacitance{part}_{edge} at {slew:g} ps"


def receiver_deck(netlist: Path, corner_name: str, cell: str, pin: str, edge: str, label: str,
                  slew: float) -> Deck:
    """One ramp on the pin alone in one state, whose charge is read where the pin crosses the
    kit's delay threshold."""
    spec = pincap.cell_spec(cell)
    corner = pincap.Corner.from_kit(corner_name, kit.flavour_of(cell))
    threshold = arcs.read_thresholds(kit.cell_header(cell, corner_name)).input[edge]
    chosen = [state for state in pincap.states(spec, pin, edge) if state.label == label]
    if not chosen:
        raise IrisError(f"{cell}/{pin} {edge} has no state '{label}'")
    cell_netlist = kit.read_cell(netlist, cell)
    ports, initial, probes = pincap.wiring(spec, cell_netlist, pin, edge, chosen[0], "r", corner, "p")

    # ramp and the bound on its crossing
    ramp = slew / (corner.slew_high - corner.slew_low) * 1e-12
    t0 = pincap.START_PS * 1e-12
    t1 = t0 + ramp
    step = min(ramp / FRESH_STEPS_PER_RAMP, pincap.LARGEST_STEP_PS * 1e-12)
    start, end = (0.0, corner.vdd) if edge == "rise" else (corner.vdd, 0.0)
    text = pincap.TEMPLATES.get_template("receiver.sp").render(
        cell=cell, pin=pin, corner=corner_name, edge=edge, state=label,
        model_card=corner.model_card, netlist=Path(netlist).resolve(),
        options=pincap.solver_options(spec), temp=f"{corner.temp:g}", vdd=f"{corner.vdd:g}",
        start=f"{start:g}", end=f"{end:g}", t0=f"{t0:.6g}", t1=f"{t1:.6g}", stop=f"{t1:.6g}",
        step=f"{step:.6g}", ports=ports, ic=initial, probes=probes,
        level=f"{threshold * corner.vdd:.6g}", sense=edge)
    measures = ["tcross", "qcross", "qend", "i0"] + [probe["name"] for probe in probes]
    point = Point(1, f"slew {slew:g} ps", t1, measures,
                  bounds={"tcross": (t0, t1, "the pin's crossing of the delay threshold")})
    return Deck(name=f"fresh/{corner_name}/{cell}/{pin}/{edge}/receiver", text=text,
                inputs=[path for path in (corner.osdi, corner.model_card, netlist) if path],
                points=[point], osdi=corner.osdi,
                meta={"vdd": corner.vdd, "t0": t0, "t1": t1,
                      "share": liberty.swing_share(threshold, edge),
                      "edge": edge, "probes": probes, "where": f"{cell}/{pin} {edge} {label}"})


def receiver_values(deck: Deck, result: dict) -> tuple[float, float]:
    """C1 and C2 in fF: the charge until the crossing and from there to the ramp's end, less
    the initial static current, each over its span."""
    meta, values = deck.meta, result["points"][1]
    vdd = meta["vdd"]
    for probe in meta["probes"]:
        level = values[probe["name"]]
        if pincap.STORAGE_BAND[0] * vdd < level < pincap.STORAGE_BAND[1] * vdd or (
                probe["expected"] is not None
                and (level >= pincap.STORAGE_BAND[1] * vdd) != bool(probe["expected"])):
            raise IrisError(f"{deck.name}: {meta['where']}: storage net of {probe['latch']} "
                            f"sits at {level:.3f} V at the ramp's start")

    # The initial static current stands in for the final one after the crossing: a few pA over
    # a few ps, far below the tolerance.
    sign = -1.0 if meta["edge"] == "rise" else 1.0
    first = values["qcross"] - values["i0"] * (values["tcross"] - meta["t0"])
    second = values["qend"] - values["qcross"] - values["i0"] * (meta["t1"] - values["tcross"])
    return (sign * first / (meta["share"] * vdd) * 1e15,
            sign * second / ((1 - meta["share"]) * vdd) * 1e15)


def against_fresh(library: dict, fresh: dict, cell: str, pin: str,
                  tolerance: float = RECORD_TOLERANCE) -> list:
    if cell not in library or pin not in library[cell]:
        return [f"{cell}/{pin}: missing from the library"]
    problems = []
    for edge in pincap.EDGES:
        if edge not in fresh:
            problems.append(f"{cell}/{pin} {edge}: the second run gave no value")
            continue
        written = library[cell][pin][edge]
        error = _relative(written, fresh[edge])
        if error > tolerance:
            problems.append(f"{cell}/{pin} {edge}_capacitance {written:.6f} fF is {100 * error:.2f} % "
                            f"from the second run's {fresh[edge]:.6f} fF")
    return problems


def against_fresh_receiver(tables: dict, fresh: dict, cell: str, pin: str,
                           tolerance: float = RECORD_TOLERANCE) -> list:
    edge, slew = FRESH_RECEIVER
    problems = []
    for part in (1, 2):
        label = receiver_label(part, edge, slew)
        name = f"receiver_capacitance{part}_{edge}"
        written = (tables.get(cell, {}).get(pin, {}).get(name) or {}).get(float(slew))
        if written is None:
            problems.append(f"{cell}/{pin}: no {name} at {slew:g} ps in the library")
        elif label not in fresh:
            problems.append(f"{cell}/{pin} {label}: the second run gave no value")
        elif _relative(written, fresh[label]) > tolerance:
            problems.append(f"{cell}/{pin} {label} {written:.6f} fF is "
                            f"{100 * _relative(written, fresh[label]):.2f} % from the second "
                            f"run's {fresh[label]:.6f} fF")
    return problems


def run(library_path: str, corner: str, build: Path, fresh: bool = True,
        cells: list | None = None, progress=None) -> tuple[list, dict]:
    """The library against its records and a second run, holding every cell of its kind in
    the cell table (or of cells). Progress is given a line for each receiver group that is
    left out."""
    library, header = read_library(library_path, header=True)
    kind, named = library_kind(library_path, header)
    if named != corner:
        raise IrisError(f"library {library_path} is of corner {named}, not {corner}")
    if fresh and kind != "seq":
        raise IrisError(f"library {library_path} is the {kind} library, which lacks "
                        f"{FRESH_PIN[0]}/{FRESH_PIN[1]} of the second run; give --no-fresh")
    if cells is None:
        cells = [name for name, spec in pincap.load_cells().items() if spec.library == kind]
    records, unread = {}, []
    for cell in library:
        try:
            records[cell] = pincap.read_records(build, corner, cell)
        except IrisError as error:
            unread.append(str(error))
    problems = (missing_cells(library_path, library, cells) + unread
                + against_records(library, records, name=f"library {library_path}"))

    # receiver capacitance, and the split that the library states
    tables, written, garbled = read_receivers(library_path)
    headers = {cell: kit.cell_header(cell, corner) for cell in records}
    thresholds = {cell: arcs.read_thresholds(header).input for cell, header in headers.items()}
    problems += garbled + against_receivers(tables, records, thresholds, progress=progress)
    for edge in pincap.EDGES:
        wanted = {cell: split_thresholds(header)[edge] for cell, header in headers.items()}
        differ = sorted(cell for cell, split in wanted.items() if written.get(edge, split) != split)
        if differ:
            problems.append(f"library {library_path}: receiver_capacitance_{edge}_threshold_pct "
                            f"is {written[edge]}, not {wanted[differ[0]]} from the kit's header "
                            f"of {', '.join(differ)}")
    values = {}
    if fresh:
        cell, pin = FRESH_PIN
        if cell not in records:
            problems.append(f"{cell}: no measured record for the second run to follow")
        else:
            largest = pincap.largest_states(records[cell])[pin]
            values = fresh_values(build, corner, cell, pin,
                                  {edge: largest[edge]["state"] for edge in pincap.EDGES})
            problems += against_fresh(library, values, cell, pin)
            problems += against_fresh_receiver(tables, values, cell, pin)
    return problems, values

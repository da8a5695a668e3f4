"""Written capacitances against measured records and a second run"""

from pathlib import Path

from iris import IrisError, kit, pincap
from iris.checks.common import library_corner, missing_cells, read_library
from iris.run import run_decks

RECORD_TOLERANCE = 0.005
FRESH_PIN = ("DFFHQNx2_ASAP7_75t_R", "D")
FRESH_STEPS_PER_RAMP = 200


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


def fresh_values(build: Path, corner: str, cell: str, pin: str, states: dict) -> dict:
    """Measure one pin again, in a deck of its own with a finer step, in its largest states."""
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
    for deck, result in zip(decks, run_decks(decks, build)):
        for record in pincap.records_of(deck, result):
            values[record["edge"]] = record["total_ff"]
    return values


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


def run(library_path: str, corner: str, build: Path, fresh: bool = True,
        cells: list | None = None) -> tuple[list, dict]:
    """The library against its records and a second run, holding every cell of the cell table
    (or of cells)."""
    library, header = read_library(library_path, header=True)
    named = library_corner(library_path, header)
    if named != corner:
        raise IrisError(f"library {library_path} is of corner {named}, not {corner}")
    records, unread = {}, []
    for cell in library:
        try:
            records[cell] = pincap.read_records(build, corner, cell)
        except IrisError as error:
            unread.append(str(error))
    problems = (missing_cells(library_path, library, cells) + unread
                + against_records(library, records, name=f"library {library_path}"))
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
    return problems, values

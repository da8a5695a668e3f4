"""Pin capacitance against the kit's NLDM tables"""

import statistics

from iris import IrisError, kit
from iris.checks.common import acceptance, library_corner, missing_cells, read_library


def errors(ours: dict, theirs: dict, corner: str) -> list:
    """Relative error of every cell, pin and edge that both sides have."""
    rows = []
    for cell, pins in sorted(ours.items()):
        if cell not in theirs:
            raise IrisError(f"the kit has no {cell}")
        for pin, values in sorted(pins.items()):
            if pin not in theirs[cell]:
                raise IrisError(f"the kit has no pin {cell}/{pin}")
            for edge in ("rise", "fall"):
                reference = theirs[cell][pin][edge]
                if not reference > 0:
                    raise IrisError(f"the kit's {edge} capacitance of {cell}/{pin} is {reference}")
                rows.append({"corner": corner, "cell": cell, "pin": pin, "edge": edge,
                             "ours_ff": values[edge], "kit_ff": reference,
                             "error_pct": 100 * (values[edge] - reference) / reference,
                             "ours_range": values.get(f"{edge}_range"),
                             "kit_range": theirs[cell][pin].get(f"{edge}_range")})
    return rows


def judge(rows: list, limit_pct: float) -> tuple[float, list]:
    if not rows:
        raise IrisError("no pin to compare with the kit")
    median = statistics.median(abs(row["error_pct"]) for row in rows)
    problems = []
    if median > limit_pct:
        problems.append(f"median error {median:.2f} % exceeds {limit_pct:g} %")
    return median, problems


def corner_medians(rows: list) -> dict:
    """The median error of each corner, in the order that the corners first appear."""
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    return {corner: statistics.median(abs(row["error_pct"]) for row in rows
                                      if row["corner"] == corner) for corner in corners}


def run(library_paths: list, cells: list | None = None) -> tuple[float, dict, list, list]:
    """Every cell, pin, edge and corner of the libraries against the kit, judged together, and
    every cell of the cell table (or of cells) in each library."""
    rows, seen, missing = [], {}, []
    for path in library_paths:
        ours, header = read_library(path, header=True)
        corner = library_corner(path, header)
        if corner in seen:
            raise IrisError(f"libraries {seen[corner]} and {path} are both at {corner}")
        seen[corner] = path
        missing += missing_cells(path, ours, cells)
        theirs = {cell: kit.kit_pin_capacitance(cell, corner) for cell in ours}
        rows += errors(ours, theirs, corner)
    median, problems = judge(rows, acceptance("pin_capacitance", "kit_median_error_pct"))
    return median, corner_medians(rows), rows, missing + problems

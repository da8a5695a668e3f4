"""Pin capacitance against the kit's NLDM tables"""

import statistics

from iris import IrisError, kit
from iris.checks.common import acceptance, read_library


def errors(ours: dict, theirs: dict) -> list:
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
                rows.append({"cell": cell, "pin": pin, "edge": edge, "ours_ff": values[edge],
                             "kit_ff": reference,
                             "error_pct": 100 * (values[edge] - reference) / reference})
    return rows


def judge(rows: list, limit_pct: float) -> tuple[float, list]:
    if not rows:
        raise IrisError("no pin to compare with the kit")
    median = statistics.median(abs(row["error_pct"]) for row in rows)
    problems = []
    if median > limit_pct:
        problems.append(f"median error {median:.2f} % exceeds {limit_pct:g} %")
    return median, problems


def run(library_path: str, corner: str) -> tuple[float, list, list]:
    ours = read_library(library_path)
    theirs = {cell: kit.kit_pin_capacitance(cell, corner) for cell in ours}
    rows = errors(ours, theirs)
    median, problems = judge(rows, acceptance("pin_capacitance", "kit_median_error_pct"))
    return median, rows, problems

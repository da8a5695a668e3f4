"""Shared readers for the checks"""

import re

from iris import IrisError, kit, pincap

# readers that the stages use too
from iris.acceptance import ACCEPTANCE, acceptance
from iris.libraries import read_library

LIBRARY_NAME = re.compile(r"^iris_seq_(\w+)$")


def missing_cells(path: str, library: dict, cells: list | None = None) -> list:
    """A line for each cell of the cell table, or of cells, that the library lacks."""
    wanted = seq_cells() if cells is None else cells
    return [f"library {path} lacks cell {cell} (inputs {', '.join(pincap.cell_spec(cell).inputs)})"
            for cell in wanted if cell not in library]


def seq_cells() -> list:
    """The cells of the cell table that the per-cell library holds."""
    return [name for name, spec in pincap.load_cells().items() if spec.library == "seq"]


def library_corner(path: str, header: dict) -> str:
    """The corner that a library names, held to that corner's kit voltage and temperature."""
    match = LIBRARY_NAME.match(header["name"])
    if not match:
        raise IrisError(f"library {path} is named {header['name']}, not iris_seq_CORNER")
    corner = match.group(1)
    reference = kit.read_header(corner)
    if (header["voltage"], header["temperature"]) != (reference["vdd"], reference["temp"]):
        raise IrisError(f"library {path} names corner {corner} but holds {header['voltage']} V "
                        f"and {header['temperature']} C, not {reference['vdd']} V and "
                        f"{reference['temp']} C")
    return corner

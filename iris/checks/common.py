"""Shared readers for the checks"""

import math
import re
import tomllib
from pathlib import Path

from iris import ROOT, IrisError, kit, pincap

ACCEPTANCE = ROOT / "spec" / "acceptance.toml"
LIBRARY_NAME = re.compile(r"^iris_seq_(\w+)$")


def acceptance(section: str, key: str, path: Path = ACCEPTANCE) -> float:
    """A bound of the specification, a finite number above zero."""
    try:
        data = tomllib.loads(Path(path).read_text())
        value = data[section][key]
    except (OSError, tomllib.TOMLDecodeError, KeyError, TypeError) as error:
        raise IrisError(f"{path}: no readable [{section}] {key}: {error}") from error
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) \
            or not value > 0:
        raise IrisError(f"{path}: [{section}] {key} is {value!r}, it must be a finite number "
                        f"above zero")
    return float(value)


def read_library(path: Path, header: bool = False):
    """Rise and fall capacitance and ranges of every input of every cell in a written
    library, and with header=True its name, nominal voltage and temperature too."""
    from liberty.parser import parse_liberty
    path = Path(path)
    if not path.is_file():
        raise IrisError(f"library {path} not found")
    try:
        library = parse_liberty(path.read_text())
    except Exception as error:
        raise IrisError(f"library {path} is unreadable: {error}") from error
    unit = library["capacitive_load_unit"]
    if unit is None or [str(item).lower() for item in unit] != ["1", "ff"]:
        raise IrisError(f"library {path}: capacitive_load_unit is {unit}, expected (1,ff)")
    cells = {}
    for cell in library.get_groups("cell"):
        pins = {}
        for pin in cell.get_groups("pin"):
            if pin["direction"] != "input":
                continue
            try:
                entry = {"capacitance": float(pin["capacitance"])}
                for edge in ("rise", "fall"):
                    entry[edge] = float(pin[f"{edge}_capacitance"])
                    ends = pin[f"{edge}_capacitance_range"]
                    if ends is None or len(ends) != 2:
                        raise ValueError(f"{edge}_capacitance_range is {ends}")
                    entry[f"{edge}_range"] = tuple(float(value) for value in ends)
                pins[str(pin.args[0])] = entry
            except (TypeError, ValueError) as error:
                raise IrisError(f"library {path}: {cell.args[0]}/{pin.args[0]} lacks a "
                                f"capacitance: {error}") from error
        cells[str(cell.args[0])] = pins
    if not cells:
        raise IrisError(f"library {path} holds no cell")
    if not header:
        return cells
    try:
        nominal = (float(library["nom_voltage"]), float(library["nom_temperature"]))
    except (TypeError, ValueError) as error:
        raise IrisError(f"library {path} lacks a nominal voltage or temperature") from error
    return cells, {"name": str(library.args[0]), "voltage": nominal[0], "temperature": nominal[1]}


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


def pending_rows(path: Path, prefix: str) -> list:
    """(line number, key, reason) of each row of the pending list whose key starts with the
    prefix; a missing list fails, and so does such a key with no reason after it."""
    try:
        text = Path(path).read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise IrisError(f"pending list {path} is unreadable: {error}") from error
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split(maxsplit=1)
        if not words or not words[0].startswith(prefix):
            continue
        if len(words) < 2:
            raise IrisError(f"pending list {path} line {number}: {words[0]} has no reason")
        rows.append((number, words[0], words[1]))
    return rows

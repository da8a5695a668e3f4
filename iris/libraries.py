"""Liberty readers"""

from pathlib import Path

from iris import IrisError


def parse(path: Path):
    """A written library, parsed, whose capacitive load unit is 1 fF."""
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
    return library


def read_library(path: Path, header: bool = False):
    """Rise and fall capacitance and ranges of every input of every cell in a written
    library, and with header=True its name, nominal voltage and temperature too."""
    path = Path(path)
    library = parse(path)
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

"""Pending list"""

import re
from dataclasses import dataclass
from pathlib import Path

from iris import CORNERS, ROOT, IrisError
from iris.regime import METHODS

PENDING = ROOT / "signoff" / "pending"
MACROS = ROOT / "tests" / "cases" / "macros"
CONFIGURATIONS = ROOT / "signoff"

# A row is its key, three spaces and its reason
SEPARATOR = "   "
ROW = re.compile(rf"^(\S+){SEPARATOR}(\S.*)$")

# A macro's name stands between underscores in iris_boundary_MACRO_METHOD_CORNER, so it holds
# none itself
MACRO_PATTERN = "[a-z][a-z0-9]*"
MACRO_NAME = re.compile(rf"^{MACRO_PATTERN}$")

ROUTES = ("short", "long")
TOOLS = ("signoff", "ngspice", "opensta", "yosys")
WORD = re.compile(r"^\w+$")
PART = re.compile(r"^[^/\s:]+$")

FORMS = {
    "cells": "cells:CELL",
    "arcs": "arcs:CELL/RELATED/PIN/TIMING_TYPE",
    "pincap": "pincap:CELL/ITEM, with at most four parts",
    "study": "study:METHOD/ROUTE/CORNER, or study:ITEM with at most two parts that does not "
             "begin with a method",
    "paths": "paths:driver_stage/CORNER",
    "bench": "bench:ITEM",
    "boundary": "boundary:MACRO/METHOD/CORNER",
}


@dataclass(frozen=True)
class Row:
    number: int
    key: str
    family: str
    parts: tuple
    reason: str
    tool: bool = False


def macro_names(folder: Path = MACROS) -> list:
    """The macros that a boundary row can name: the descriptions in the folder."""
    return sorted(path.stem for path in Path(folder).glob("*.toml")
                  if MACRO_NAME.match(path.stem))


def configurations(folder: Path = CONFIGURATIONS) -> list:
    """The names of signoff's configurations, which signoff's own rows begin with."""
    return sorted(path.stem for path in Path(folder).glob("*.toml") if WORD.match(path.stem))


def _choice(value: str, allowed, what: str) -> None:
    if value not in allowed:
        raise ValueError(f"{what} {value} is not one of {', '.join(allowed)}")


def _project_parts(family: str, item: str, reason: str, macros: list) -> tuple:
    """The parts of a project row's item, or ValueError with what is wrong."""
    parts = tuple(item.split("/"))
    if not all(PART.match(part) for part in parts) or not WORD.match(parts[0]):
        raise ValueError(f"it is not {FORMS[family]}")

    # a row that a tool cannot serve names the tool and gives its reason as tool: ...
    # an arc names itself whole after the tool
    if parts[0] in TOOLS or reason.startswith("tool:"):
        whole = len(parts) == 2 or (family == "arcs" and len(parts) == 5
                                    and all(WORD.match(part) for part in parts))
        if not whole or parts[0] not in TOOLS or not reason.startswith("tool:"):
            item = "CELL/RELATED/PIN/TIMING_TYPE" if family == "arcs" else "ITEM"
            raise ValueError(f"a row of what a tool cannot serve is {family}:TOOL/{item}, with "
                             f"TOOL one of {', '.join(TOOLS)}, and its reason begins with tool:")
        return parts

    if family in ("cells", "bench"):
        if len(parts) != 1:
            raise ValueError(f"it is not {FORMS[family]}")
    elif family == "arcs":
        if len(parts) != 4 or not all(WORD.match(part) for part in parts):
            raise ValueError(f"it is not {FORMS[family]}")
    elif family == "pincap":
        if not 2 <= len(parts) <= 4:
            raise ValueError(f"it is not {FORMS[family]}")
    elif family == "study":
        if parts[0] in METHODS:
            if len(parts) != 3:
                raise ValueError(f"it is not {FORMS[family]}")
            _choice(parts[1], ROUTES, "route class")
            _choice(parts[2], CORNERS, "corner")
        elif len(parts) > 2:
            raise ValueError(f"method {parts[0]} is not one of {', '.join(METHODS)}")
    elif family == "paths":
        if len(parts) != 2:
            raise ValueError(f"it is not {FORMS[family]}")
        _choice(parts[0], ("driver_stage",), "path item")
        _choice(parts[1], CORNERS, "corner")
    elif family == "boundary":
        if len(parts) != 3:
            raise ValueError(f"it is not {FORMS[family]}")
        _choice(parts[0], macros, "macro")
        _choice(parts[1], METHODS, "method")
        _choice(parts[2], CORNERS, "corner")
    return parts


def _signoff_parts(key: str, names: list) -> tuple:
    """NAME:CHECK[:ITEM] of one of signoff's own rows."""
    name, check, item = (key.split(":", 2) + [""])[:3]
    if name.removeprefix("early/") not in (*names, "signoff"):
        raise ValueError(f"it begins neither with a family of the project "
                         f"({', '.join(FORMS)}) nor with signoff or a configuration of signoff "
                         f"({', '.join(names)})")
    if not check or not PART.match(check):
        raise ValueError("it is not NAME:CHECK or NAME:CHECK:ITEM, as signoff reads it")
    return (name, check, item)


def read(path: Path = PENDING, macros: Path = MACROS) -> list:
    """Every row of the pending list, each key held to its family's form and names. A
    missing or unreadable list fails, and so does a row that is not a key, three spaces and a
    reason, a key of no known form and a key that stands twice."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise IrisError(f"pending list {path} not found") from error
    except (OSError, UnicodeDecodeError) as error:
        raise IrisError(f"pending list {path} is unreadable: {error}") from error

    names, signoff = macro_names(macros), configurations()
    rows, seen = [], {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        where = f"pending list {path} line {number}"
        match = ROW.match(line.rstrip())
        key = line.split()[0]
        if not match:
            raise IrisError(f"{where}: {key} is not followed by three spaces and a reason")
        key, reason = match.groups()
        family, colon, item = key.partition(":")
        try:
            if not colon or not item:
                raise ValueError("it is not FAMILY:ITEM, as in boundary:MACRO/METHOD/CORNER")
            if family in FORMS:
                parts = _project_parts(family, item, reason, names)
            else:
                parts, family = _signoff_parts(key, signoff), "signoff"
        except ValueError as error:
            raise IrisError(f"{where}: {key} is refused: {error}") from error
        if key in seen:
            raise IrisError(f"{where}: {key} stands twice (line {seen[key]} too)")
        seen[key] = number
        rows.append(Row(number, key, family, parts, reason,
                        tool=family != "signoff" and parts[0] in TOOLS))
    return rows


def family_rows(path: Path, family: str, macros: Path = MACROS) -> list:
    """The rows of one family, after every row of the list has been read."""
    return [row for row in read(path, macros) if row.family == family]

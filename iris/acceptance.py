"""Acceptance figures"""

import math
import tomllib
from pathlib import Path

from iris import ROOT, IrisError

ACCEPTANCE = ROOT / "spec" / "acceptance.toml"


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

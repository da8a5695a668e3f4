"""iris-ladder: pin capacitance and RC long-chain load models for ASAP7 sequential cells."""

import contextlib
import os
import secrets
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class IrisError(Exception):
    """A stage stopped on bad input or a failed run."""


@contextlib.contextmanager
def staged(path: Path):
    """Yield a temporary name of this process's own beside path, renamed into place on success.

    Runs started together in one clone write the same netlists, records and libraries, so a
    fixed temporary name lets one run rename or overwrite another's half-written file.
    """
    path = Path(path)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part")
    try:
        yield temporary
        temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def write_text(path: Path, text: str) -> Path:
    with staged(path) as temporary:
        temporary.write_text(text)
    return Path(path)

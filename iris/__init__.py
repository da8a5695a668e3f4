"""iris-ladder: pin capacitance and RC long-chain load models for ASAP7 sequential cells."""

import contextlib
import os
import secrets
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("tt", "ff", "ss")


class IrisError(Exception):
    """A stage stopped on bad input or a failed run."""


@contextlib.contextmanager
def named(path: Path, *stand_ins: Path):
    """Put path into an OSError that names no file, or only one of its stand-ins.

    A write that fails once the file is open, as on a full disk, raises an OSError without a
    file name, so the command line would print the reason alone.
    """
    try:
        yield
    except OSError as error:
        if error.errno is None or error.filename not in (None, *map(str, stand_ins)):
            raise
        raise OSError(error.errno, error.strerror, str(path)) from error


@contextlib.contextmanager
def staged(path: Path):
    """Yield a temporary name of this process's own beside path, renamed into place on success.

    Runs started together in one clone write the same netlists, records and libraries, so a
    fixed temporary name lets one run rename or overwrite another's half-written file.
    """
    path = Path(path)
    temporary = path.with_name(f"{path.name}.{os.getpid()}.{secrets.token_hex(4)}.part")
    try:
        with named(path, temporary):
            yield temporary
            temporary.replace(path)
    finally:
        temporary.unlink(missing_ok=True)


def write_text(path: Path, text: str) -> Path:
    with staged(path) as temporary:
        temporary.write_text(text)
    return Path(path)

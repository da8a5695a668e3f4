"""OpenSTA runner"""

import os
import subprocess
import tempfile
from pathlib import Path

from iris import IrisError


def run_script(script: Path, liberty: list, files: dict, env: dict) -> str:
    """What a Tcl script of sta/ prints. Each file, given as variable to (name, text), is
    written into a scratch folder and its path passed in that variable; the script must end with
    the line "STEM: done". A warning, an error or an unfinished run fails."""
    script = Path(script)
    with tempfile.TemporaryDirectory(prefix=f"iris_{script.stem}_") as folder:
        folder = Path(folder)
        paths = {}
        for variable, (name, text) in files.items():
            paths[variable] = str(folder / name)
            (folder / name).write_text(text)
        run_env = dict(os.environ, **env, **paths,
                       IRIS_LIBERTY=" ".join(str(Path(path).resolve()) for path in liberty))
        try:
            done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                  capture_output=True, text=True, env=run_env, cwd=folder)
        except OSError as error:
            raise IrisError(f"OpenSTA (sta) cannot run: {error}") from error
    text = done.stdout + done.stderr
    said = [line for line in text.splitlines() if line.startswith(("Warning", "Error"))]
    if said:
        raise IrisError(f"sta/{script.name}: OpenSTA says {said[0]}")
    if done.returncode != 0 or f"{script.stem}: done" not in text:
        raise IrisError(f"sta/{script.name} failed (exit {done.returncode}): "
                        f"{text.strip()[-400:]}")
    return text

"""Error histograms of the study"""

import contextlib
import math
import os
import secrets
import shutil
from pathlib import Path

from iris import IrisError, staged
from iris.regime import METHODS
from iris.run import stop_on_sigterm

# Bin edges in percent, with a bin below the first and one above the last
EDGES_PCT = (-30, -10, -3, -1, -0.3, 0.3, 1, 3, 10, 30, 100)
CROSSING_EXTRA = ("under ten steps", "model never crosses", "direct did not cross")

# The bins inside the gate's 3 % bound, shaded
BAND = (EDGES_PCT.index(-3) + 1, EDGES_PCT.index(3))


def bin_labels() -> list:
    labels = [f"< {EDGES_PCT[0]:g}"]
    labels += [f"{low:g} to {high:g}" for low, high in zip(EDGES_PCT, EDGES_PCT[1:])]
    return labels + [f"> {EDGES_PCT[-1]:g}"]


def bin_of(value: float) -> int:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise IrisError(f"error {value!r} is not a finite number, so it has no bin")
    for number, edge in enumerate(EDGES_PCT):
        if value < edge:
            return number
    return len(EDGES_PCT)


def _corner_rows(rows: list, corner: str, figure: str) -> list:
    chosen = [row for row in rows if row.get("corner") == corner]
    if not chosen:
        raise IrisError(f"figure {figure} has no points at {corner}")
    return chosen


def ceff_counts(rows: list, corner: str, figure: str = "C_eff error") -> dict:
    """Counts of each method's C_eff error per n, claimed points apart from the others."""
    chosen = _corner_rows(rows, corner, figure)
    segments = sorted({row["n"] for row in chosen})
    size = len(EDGES_PCT) + 1
    counts = {method: {n: {"claimed": [0] * size, "other": [0] * size, "no_value": 0}
                       for n in segments} for method in METHODS}
    failed = 0
    for row in chosen:
        if "failed" in row:
            failed += 1
            continue
        for method in METHODS:
            entry = row["methods"][method]
            cell = counts[method][row["n"]]
            if entry["c_eff_ff"] is None:
                cell["no_value"] += 1
                continue
            cell["claimed" if entry["claimed"] else "other"][bin_of(entry["error_pct"])] += 1
    return {"segments": segments, "methods": counts, "failed": failed, "points": len(chosen)}


def crossing_counts(rows: list, corner: str, figure: str = "crossing error") -> dict:
    """Counts of each method's 50 % crossing error at the interior probe nodes."""
    chosen = _corner_rows(rows, corner, figure)
    size = len(EDGES_PCT) + 1 + len(CROSSING_EXTRA)
    counts = {method: [0] * size for method in METHODS}
    failed = 0
    for row in chosen:
        if "failed" in row:
            failed += 1
            continue
        for method in METHODS:
            entry = row["methods"][method]
            for node, found in entry["nodes"].items():
                if node == str(row["n"]):
                    continue
                if found["delay_ps"] is None:
                    place = size - 2
                elif row["nodes"][node]["delay_ps"] is None:
                    place = size - 1
                elif found["error_pct"] is None:
                    place = size - 3
                else:
                    place = bin_of(found["error_pct"])
                counts[method][place] += 1
    return {"methods": counts, "failed": failed, "points": len(chosen)}


def _pyplot():
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    return pyplot


def draw_ceff(rows: list, corner: str, path: Path, source: str) -> Path:
    path = Path(path)
    found = ceff_counts(rows, corner, path.name)
    pyplot = _pyplot()
    segments, labels = found["segments"], bin_labels()
    figure, axes = pyplot.subplots(len(METHODS), len(segments), sharex=True, squeeze=False,
                                   figsize=(1.9 * len(segments) + 1, 1.35 * len(METHODS) + 1.4))
    places = range(len(labels))
    for row, method in enumerate(METHODS):
        for column, n in enumerate(segments):
            counts = found["methods"][method][n]
            axis = axes[row][column]
            axis.bar(places, counts["claimed"], color="tab:blue", label="claimed at alpha = 10")
            axis.bar(places, counts["other"], bottom=counts["claimed"], color="tab:gray",
                     label="not claimed")
            axis.axvspan(BAND[0] - 0.5, BAND[1] + 0.5, color="tab:green", alpha=0.08)
            axis.tick_params(labelsize=6)
            if counts["no_value"]:
                axis.text(0.98, 0.9, f"{counts['no_value']} without a value", ha="right",
                          va="top", fontsize=5, transform=axis.transAxes)
            if row == 0:
                axis.set_title(f"n = {n}", fontsize=8)
            if column == 0:
                axis.set_ylabel(method, fontsize=7)
            if row == len(METHODS) - 1:
                axis.set_xticks(list(places), labels, rotation=90, fontsize=5)
    axes[0][0].legend(fontsize=5, loc="upper left")
    figure.suptitle(f"C_eff error against the direct run (%), {corner}, {found['points']} points"
                    f" ({found['failed']} failed), {source}", fontsize=8)
    figure.tight_layout()
    return _save(pyplot, figure, path, source)


def draw_crossing(rows: list, corner: str, path: Path, source: str) -> Path:
    path = Path(path)
    found = crossing_counts(rows, corner, path.name)
    pyplot = _pyplot()
    labels = bin_labels() + list(CROSSING_EXTRA)
    figure, axes = pyplot.subplots(2, 3, sharex=True, squeeze=False, figsize=(10, 5.5))
    places = range(len(labels))
    for number, method in enumerate(METHODS):
        axis = axes[number // 3][number % 3]
        axis.bar(places, found["methods"][method], color="tab:blue")
        axis.set_title(method, fontsize=8)
        axis.tick_params(labelsize=6)
        if number >= 3:
            axis.set_xticks(list(places), labels, rotation=90, fontsize=6)
    figure.suptitle(f"50 % crossing error at the interior probe nodes (%), {corner}, "
                    f"{found['points']} points ({found['failed']} failed), {source}", fontsize=8)
    figure.tight_layout()
    return _save(pyplot, figure, path, source)


def _save(pyplot, figure, path: Path, source: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    try:
        with staged(path) as temporary:
            figure.savefig(temporary, format="png", dpi=72, metadata={"Description": source})
    finally:
        pyplot.close(figure)
    return path


def source_of(path: Path) -> str:
    """The run and commit that a figure was drawn from, as its own metadata says."""
    from PIL import Image, UnidentifiedImageError
    try:
        with Image.open(path) as image:
            text = image.text.get("Description")
    except (OSError, UnidentifiedImageError) as error:
        raise IrisError(f"figure {path} is unreadable: {error}") from error
    if not text:
        raise IrisError(f"figure {path} names no run that drew it")
    return text


def draw_all(rows: list, corners: list, folder: Path, source: str, prefix: str) -> list:
    """Both histograms of every corner asked for, each named by its set and corner.

    Every figure is drawn into a staging folder and moved into place once all of them are drawn,
    so a command that stops on an error leaves the folder as it was.
    """
    folder = Path(folder)
    created = [parent for parent in (folder, *folder.parents) if not parent.exists()]
    staging = folder / f".{prefix}.{os.getpid()}.{secrets.token_hex(4)}.part"
    placed = []

    # SIGTERM (a timeout, a stopped job) would otherwise end the process before the clean-up
    with stop_on_sigterm("the figures of this run and their staging folder were removed"):
        try:
            staging.mkdir(parents=True)
            drawn = []
            for corner in dict.fromkeys(corners):
                drawn.append(draw_ceff(rows, corner, staging / f"{prefix}_ceff_{corner}.png",
                                       source))
                drawn.append(draw_crossing(rows, corner,
                                           staging / f"{prefix}_crossing_{corner}.png", source))

            # move every figure into place
            for path in drawn:
                placed.append(path.replace(folder / path.name))
            staging.rmdir()
        except BaseException:
            for path in placed:
                path.unlink(missing_ok=True)
            shutil.rmtree(staging, ignore_errors=True)
            for parent in created:
                with contextlib.suppress(OSError):
                    parent.rmdir()
            raise
    return placed

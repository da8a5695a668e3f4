"""Load models against direct runs"""

import math
from pathlib import Path

from iris import IrisError, pending, regime
from iris.acceptance import acceptance
from iris.regime import METHODS, route_class

ROUTES = ("short", "long")
EDGES = ("rise", "fall")
CORNER_ORDER = ("tt", "ff", "ss")
NAMES = ("cell", "pin", "corner", "edge", "state")

# Pending rows of a model
PREFIX = "study:"
SEPARATOR = pending.SEPARATOR


def bounds() -> tuple[float, float]:
    """The relative bound in percent and its floor in fF."""
    return (acceptance("effective_capacitance", "error_pct"),
            acceptance("effective_capacitance", "error_ff"))


# Rows

def _finite(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) and math.isfinite(value)


def _name(index: int, row) -> str:
    if not isinstance(row, dict):
        return f"point {index}"
    cell, pin, edge, state, corner, n, tau, slew = (
        row.get(field, "?") for field in ("cell", "pin", "edge", "state", "corner", "n", "tau",
                                          "slew_ps"))
    return (f"point {index} ({cell} {pin} {edge} {state} at {corner}, n = {n}, tau = {tau} s, "
            f"{slew} ps)")


def _point(index: int, row) -> dict:
    """One held-out point, every field checked."""
    name = _name(index, row)
    if not isinstance(row, dict):
        raise IrisError(f"{name} is a {type(row).__name__}, not a row of fields")

    def field(table: dict, key: str, label: str):
        if key not in table:
            raise IrisError(f"{name} lacks {label}")
        return table[key]

    def refuse(label: str, value, need: str):
        raise IrisError(f"{name}: {label} is {value!r}, {need}")

    # Names and numbers
    for key in NAMES:
        value = field(row, key, key)
        if not isinstance(value, str) or not value.strip():
            refuse(key, value, "not a name")
    if row["edge"] not in EDGES:
        refuse("edge", row["edge"], "neither rise nor fall")
    n = field(row, "n", "n")
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        refuse("n", n, "not a whole number of one or more")
    for key in ("tau", "slew_ps", "direct_ff"):
        value = field(row, key, key)
        if not _finite(value) or not value > 0:
            refuse(key, value, "not a finite number above zero")
    kappa = field(row, "kappa", "kappa")
    if not _finite(kappa) or kappa < 0:
        refuse("kappa", kappa, "not a finite number of zero or more")

    # Route class
    route = field(row, "route", "route")
    if route not in ROUTES:
        refuse("route", route, "neither short nor long")
    if route != route_class(kappa):
        raise IrisError(f"{name}: route is {route} but kappa {kappa:g} makes it "
                        f"{route_class(kappa)}")

    # Methods
    methods = field(row, "methods", "methods")
    if not isinstance(methods, dict):
        refuse("methods", methods, "not a table of methods")
    unknown = sorted(str(method) for method in methods if method not in METHODS)
    if unknown:
        raise IrisError(f"{name}: unknown method {unknown[0]!r}, not one of {', '.join(METHODS)}")
    values = {}
    for method in METHODS:
        entry = field(methods, method, f"method {method}")
        if not isinstance(entry, dict):
            refuse(f"method {method}", entry, "not a table of c_eff_ff and claimed")
        value = field(entry, "c_eff_ff", f"{method} c_eff_ff")
        if not _finite(value):
            refuse(f"{method} c_eff_ff", value, "not a finite number")
        claimed = field(entry, "claimed", f"{method} claimed")
        if not isinstance(claimed, bool):
            refuse(f"{method} claimed", claimed, "neither true nor false")
        values[method] = (float(value), claimed)

    point = {key: row[key] for key in NAMES}
    point.update(n=n, tau=float(row["tau"]), slew_ps=float(row["slew_ps"]),
                 direct_ff=float(row["direct_ff"]), route=route, methods=values)
    return point


# Judgement

def _corner_rank(corner: str) -> tuple:
    if corner in CORNER_ORDER:
        return (CORNER_ORDER.index(corner), corner)
    return (len(CORNER_ORDER), corner)


def _model_rank(model: dict) -> tuple:
    return (METHODS.index(model["method"]), ROUTES.index(model["route"]),
            _corner_rank(model["corner"]))


def _severity(error: dict) -> tuple:
    # Every field takes part, so equal magnitudes of either sign pick the same point in any
    # order of the rows
    return (abs(error["error_pct"]), error["error_pct"], abs(error["error_ff"]),
            error["error_ff"], error["cell"], error["pin"], error["edge"], error["state"],
            error["n"], error["tau"], error["slew_ps"])


def judge(rows) -> dict:
    """Every claimed point of every model against its direct run.

    A model's worst point is the missed point of largest relative error, or where none
    missed, the claimed point of largest relative error.
    """
    error_pct, error_ff = bounds()
    points = [_point(index, row) for index, row in enumerate(rows, 1)]

    # Claimed points by model
    errors, outside = {}, dict.fromkeys(METHODS, 0)
    for point in points:
        direct = point["direct_ff"]
        for method in METHODS:
            value, claimed = point["methods"][method]
            if not claimed:
                outside[method] += 1
                continue
            difference = value - direct
            error = {key: point[key] for key in ("cell", "pin", "edge", "state", "n", "tau",
                                                 "slew_ps")}
            error.update(model_ff=value, direct_ff=direct, error_ff=difference,
                         error_pct=100 * difference / direct,
                         missed=abs(difference) > max(error_pct / 100 * direct, error_ff))
            key = (method, point["route"], point["corner"])
            errors.setdefault(key, []).append(error)

    # Figures of each model
    models = []
    for (method, route, corner), found in errors.items():
        missed = [error for error in found if error["missed"]]
        worst = dict(max(missed or found, key=_severity))
        del worst["missed"]
        models.append({"key": f"{method}/{route}/{corner}", "method": method, "route": route,
                       "corner": corner, "claimed": len(found), "missed": len(missed),
                       "passed": not missed, "worst": worst})
    models.sort(key=_model_rank)

    corners = sorted({point["corner"] for point in points}, key=_corner_rank)
    return {"models": {model["key"]: model for model in models}, "corners": corners,
            "outside": outside, "points": len(points), "error_pct": error_pct,
            "error_ff": error_ff}


def _where(worst: dict) -> str:
    return (f"{worst['error_pct']:+.2f} % ({worst['error_ff']:.3f} fF) at {worst['cell']} "
            f"{worst['pin']} {worst['edge']} {worst['state']}, n = {worst['n']}, "
            f"tau = {worst['tau']:g} s, {worst['slew_ps']:g} ps")


def _claimed(count: int) -> str:
    return f"{count} claimed point{'' if count == 1 else 's'}"


def _reason(model: dict) -> str:
    return (f"misses at {model['missed']} of {_claimed(model['claimed'])}, "
            f"worst {_where(model['worst'])}")


def pending_row(model: dict) -> str:
    """The pending row of a model that misses."""
    if model["passed"]:
        raise IrisError(f"{model['key']} passes at {_claimed(model['claimed'])} and needs "
                        f"no pending row")
    return f"{PREFIX}{model['key']}{SEPARATOR}{_reason(model)}"


# Alpha sweep

def sweep_table(rows) -> dict:
    """Claimed points and misses of each method at each alpha of the sweep, under the paper's
    rule on the segment and under the same rule on the chain.

    The regimes are found again from n, tau and the ramp of each row, and the regime method
    takes the value of the method that its regime names at that alpha.
    """
    error_pct, error_ff = bounds()
    table = {alpha: {method: {"paper": [0, 0], "chain": [0, 0]} for method in METHODS}
             for alpha in regime.figures()["sweep"]}
    for index, row in enumerate(rows, 1):
        point = _point(index, row)
        t_w = row.get("t_w_ps")
        if not _finite(t_w) or not t_w > 0:
            raise IrisError(f"{_name(index, row)}: t_w_ps is {t_w!r}, not a finite number "
                            f"above zero")
        values = {method: value for method, (value, _) in point["methods"].items()}
        direct = point["direct_ff"]
        for alpha, methods in table.items():
            judgement = regime.judge(point["n"], point["tau"], t_w * 1e-12, alpha)
            for column, regime_name in (("paper", judgement.regime),
                                        ("chain", judgement.chain_regime)):
                for method in regime.CLAIMS[regime_name]:
                    value = values[regime.REGIME_METHOD[regime_name] if method == "regime"
                                   else method]
                    counts = methods[method][column]
                    counts[0] += 1
                    counts[1] += abs(value - direct) > max(error_pct / 100 * direct, error_ff)
    return table


# Pending list

def listed(path) -> dict:
    """The study rows of the pending list that name a model, key to reason."""
    return {row.key: row.reason for row in pending.family_rows(Path(path), "study")
            if not row.tool and row.parts[0] in METHODS}


# Gate

def gate(rows, pending_path) -> tuple[dict, list]:
    """The judgement with its notes, and the problems that fail the gate."""
    on_list = listed(pending_path)
    report = judge(rows)
    models = report["models"]
    problems, notes = [], []

    if not report["points"]:
        problems.append("no held-out points to judge")

    # Every method claimed at every judged corner
    for corner in report["corners"]:
        for method in METHODS:
            if not any(model["method"] == method and model["corner"] == corner
                       for model in models.values()):
                problems.append(f"{method} has no claimed point at {corner} on either route "
                                f"class")

    # Misses against the list
    for key, model in models.items():
        row_key = PREFIX + key
        if model["passed"]:
            if row_key in on_list:
                problems.append(f"{row_key} stands on {pending_path} but the model passes at "
                                f"{_claimed(model['claimed'])}; remove the row")
        elif row_key not in on_list:
            problems.append(f"{key} misses at {model['missed']} of {_claimed(model['claimed'])} "
                            f"and is not on {pending_path}; add: {pending_row(model)}")
        elif on_list[row_key] != _reason(model):
            notes.append(f"{row_key} on {pending_path} differs from the current figures; "
                         f"refresh it to: {pending_row(model)}")

    # Rows of models never judged
    for row_key in on_list:
        if row_key[len(PREFIX):] not in models:
            problems.append(f"{row_key} stands on {pending_path} but no point claims that "
                            f"model; remove the row")

    report["notes"] = notes
    return report, problems


def summary_lines(report: dict) -> list:
    lines = []
    for key, model in report["models"].items():
        if model["passed"]:
            verdict = f"passes at {_claimed(model['claimed'])}"
        else:
            verdict = f"misses at {model['missed']} of {_claimed(model['claimed'])}"
        lines.append(f"{key}: {verdict}, worst {_where(model['worst'])}")
    corners = ", ".join(report["corners"]) or "none"
    lines.append(f"judged corners: {corners}, bound {report['error_pct']:g} % or "
                 f"{report['error_ff']:g} fF")
    return lines

"""Ladder formulas against ngspice"""

import json
import math
from dataclasses import dataclass
from pathlib import Path

import jinja2
import numpy as np

from iris import IrisError, write_text
from iris.grids import segment_capacitance
from iris.ladder import ChargeCurve, CurveSolution, Ladder, effective_capacitance, probe_nodes
from iris.regime import classify
from iris.run import OPTIONS, Deck, Point, run_decks

# ngspice echoes six digits, so every swept value and stop time is written to six
FREQUENCIES = tuple(float(f"{value:.6g}") for value in np.logspace(6, 12, 20))
SEGMENTS = (4, 6, 24, 100, 128)
TAUS = (1e-17, 1e-15, 1e-13, 1e-11, 1e-10, 3e-9)
MAGNITUDE_LIMIT = 1e-3
PHASE_LIMIT_DEGREES = 0.1
CHARGE_LIMIT = 1e-3
CROSSING_LIMIT = 1e-3

# End load of about DFFHQNx2_ASAP7_75t_R D
END_LOAD = 0.56e-15

# Nonlinear end load: 0.9 fF below half the swing and 1.6 fF above it, a charge curve that
# twenty points of the swing hold exactly
CURVE_LOW = 0.9e-15
CURVE_HIGH = 1.6e-15
CURVE_STEPS = 20

# The nonlinear end runs at reltol 1e-6, because at the project's 1e-3 ngspice stops its
# Newton iterations early on the switched capacitance and the small-regime head charge came
# out 1.07 % low against 0.005 % at 1e-6
CURVE_OPTIONS = "klu method=gear reltol=1e-6 chgtol=1e-18"

# Smallest normal double: below it neither side keeps a relative figure, so both must be
# below it together
NORMAL = np.finfo(float).tiny

VDD = 0.7
RAMP_STEPS = 200
CROSS_STEPS = 2000

# One point of each regime at alpha = 10, rising ramp
TRANSIENT_POINTS = (
    {"regime": "small", "n": 24, "tau": 1e-15, "slew_ps": 20.0},
    {"regime": "same", "n": 24, "tau": 1e-13, "slew_ps": 20.0},
    {"regime": "large", "n": 6, "tau": 3e-9, "slew_ps": 20.0},
)
SLEW_SPAN = 0.8

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent.parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def case_ladder(n: int, tau: float, load: float = END_LOAD) -> Ladder:
    c = segment_capacitance(tau)
    return Ladder(n, tau / c, c, load)


def _value(number: float) -> str:
    return f"{number:.12g}"


def _six(number: float) -> float:
    return float(f"{number:.6g}")


# AC

def ac_deck(ladder: Ladder, frequencies=FREQUENCIES) -> Deck:
    nodes = probe_nodes(ladder.n)
    points = [{"index": index, "frequency": _value(frequency)}
              for index, frequency in enumerate(frequencies, 1)]
    text = TEMPLATES.get_template("ladder_ac.sp").render(
        n=ladder.n, tau=f"{ladder.tau:g}", r=_value(ladder.r), c=_value(ladder.c),
        load=_value(ladder.load) if ladder.load else "", nodes=nodes, points=points)
    measures = ["yr", "yi"] + [f"v{part}{node}" for node in nodes for part in "ri"]
    return Deck(name=f"ladder/ac/n{ladder.n}/tau{ladder.tau:g}", text=text, inputs=[],
                points=[Point(point["index"], f"{float(point['frequency']):.4g} Hz",
                              float(point["frequency"]), measures, analysis="ac")
                        for point in points],
                meta={"ladder": ladder, "frequencies": list(frequencies), "nodes": nodes})


def compare(ours: complex, theirs: complex) -> tuple[float, float]:
    """Relative magnitude error and phase error in degrees of theirs against ours.

    Where the exact magnitude is below the normal double range, ngspice must be there too,
    and a value that is not is an error of one whole magnitude.
    """
    if not (np.isfinite(ours) and np.isfinite(theirs)):
        return math.inf, math.inf
    if abs(ours) < NORMAL:
        return (0.0, 0.0) if abs(theirs) < NORMAL else (1.0, 180.0)
    if theirs == 0:
        return 1.0, 180.0
    magnitude = abs(abs(theirs) / abs(ours) - 1)
    phase = abs(math.degrees(np.angle(theirs / ours)))
    return magnitude, phase


def worst(rows: list, key: str) -> dict:
    """The row with the greatest value of key, a value that is not finite first; the first
    of equals."""
    if not rows:
        raise IrisError(f"no rows to pick the worst {key} from")
    return max(rows, key=lambda row: row[key] if math.isfinite(row[key]) else math.inf)


def ac_rows(deck: Deck, points: dict) -> list:
    ladder, nodes = deck.meta["ladder"], deck.meta["nodes"]
    rows = []
    for index, frequency in enumerate(deck.meta["frequencies"], 1):
        values = points[index]
        measured = {"head": complex(values["yr"], values["yi"])}
        exact = {"head": complex(ladder.admittance(frequency))}
        for node in nodes:
            measured[node] = complex(values[f"vr{node}"], values[f"vi{node}"])
            exact[node] = complex(ladder.transfer(node, frequency))
        for where in measured:
            magnitude, phase = compare(exact[where], measured[where])
            rows.append({"n": ladder.n, "tau": ladder.tau, "frequency": frequency,
                         "node": where, "magnitude": magnitude, "phase": phase,
                         "exact": abs(exact[where])})
    return rows


# Transient

def crossing_stop(ladder: Ladder, t_w: float) -> float:
    """The end node's 50 % crossing plus the ramp, doubled."""
    return 2 * (ladder.modes.crossing(ladder.n, 0.5, t_w) + t_w)


def end_charge(volts: float, vdd: float = VDD) -> float:
    """Charge of the nonlinear end load at a voltage."""
    knee = vdd / 2
    if volts < knee:
        return CURVE_LOW * volts
    return CURVE_LOW * knee + CURVE_HIGH * (volts - knee)


def end_curve(vdd: float = VDD) -> ChargeCurve:
    """The nonlinear end load over VDD at each twentieth of the swing."""
    return ChargeCurve(tuple(end_charge(vdd * step / CURVE_STEPS, vdd) / vdd
                             for step in range(CURVE_STEPS + 1)))


def transient_deck(ladder: Ladder, slew_ps: float, vdd: float = VDD, curve: bool = False) -> Deck:
    """A transient of the ladder; with curve, its end load is the two-capacitance one in place
    of the ladder's own linear load."""
    t_w = _six(slew_ps * 1e-12 / SLEW_SPAN)
    linear = ladder.with_load(end_curve(vdd).full) if curve else ladder
    stop = _six(crossing_stop(linear, t_w))
    node = f"v(n{ladder.n})"
    knee = vdd / 2
    charge = (f"{node} < {_value(knee)} ? {_value(CURVE_LOW)}*{node} : "
              f"{_value(CURVE_LOW * knee)} + {_value(CURVE_HIGH)}*({node} - {_value(knee)})")
    text = TEMPLATES.get_template("ladder_tran.sp").render(
        n=ladder.n, tau=f"{ladder.tau:g}", r=_value(ladder.r), c=_value(ladder.c),
        load=_value(ladder.load) if ladder.load and not curve else "",
        options=CURVE_OPTIONS if curve else OPTIONS,
        vdd=_value(vdd), t_w=_value(t_w), charge_step=_value(t_w / RAMP_STEPS),
        stop=_value(stop), cross_step=_value(stop / CROSS_STEPS), half=_value(vdd / 2),
        charge=charge if curve else "", knee=_value(knee))
    name = f"ladder/tran/n{ladder.n}/tau{ladder.tau:g}/slew{slew_ps:g}" + ("/curve" if curve else "")
    return Deck(name=name, text=text,
                inputs=[], points=[Point(1, "head charge", t_w, ["qhead"]),
                                   Point(2, "end crossing", stop, ["tcross"])],
                meta={"ladder": ladder.with_load(0.0) if curve else ladder, "t_w": t_w,
                      "slew_ps": slew_ps, "vdd": vdd, "stop": stop,
                      "cross_step": stop / CROSS_STEPS, "curve": curve})


def transient_row(deck: Deck, points: dict, regime: str) -> dict:
    meta = deck.meta
    ladder, t_w, vdd = meta["ladder"], meta["t_w"], meta["vdd"]
    found = classify(ladder.tau, t_w)
    if found != regime:
        raise IrisError(f"{deck.name}: the point is {found} at alpha = 10, not {regime}")
    charge = -points[1]["qhead"] / vdd
    if meta["curve"]:
        solution = CurveSolution(ladder, end_curve(vdd), t_w)
        exact_charge, exact_crossing = solution.charge(), solution.crossing(ladder.n, 0.5)
    else:
        exact_charge = effective_capacitance(ladder, t_w)
        exact_crossing = ladder.modes.crossing(ladder.n, 0.5, t_w)
    crossing = points[2]["tcross"]
    allowed = max(CROSSING_LIMIT * exact_crossing, meta["cross_step"])
    return {"regime": regime, "end": "curve" if meta["curve"] else "linear",
            "n": ladder.n, "tau": ladder.tau, "slew_ps": meta["slew_ps"],
            "c_eff_ff": exact_charge * 1e15, "ngspice_ff": charge * 1e15,
            "charge_error": abs(charge / exact_charge - 1),
            "crossing_ps": exact_crossing * 1e12, "ngspice_crossing_ps": crossing * 1e12,
            "crossing_error_ps": abs(crossing - exact_crossing) * 1e12,
            "crossing_allowed_ps": allowed * 1e12}


# Check

def problems_of(ac: list, transient: list) -> list:
    problems = []
    for row in ac:
        where = (f"n = {row['n']}, tau = {row['tau']:g} s, {row['frequency']:.4g} Hz, "
                 f"{'Y_n' if row['node'] == 'head' else 'node ' + str(row['node'])}")
        if not row["magnitude"] <= MAGNITUDE_LIMIT:
            problems.append(f"ac {where}: magnitude off by {row['magnitude']:.3%}")
        if not row["phase"] <= PHASE_LIMIT_DEGREES:
            problems.append(f"ac {where}: phase off by {row['phase']:.4f} degrees")
    for row in transient:
        where = (f"transient {row['regime']} n = {row['n']}, tau = {row['tau']:g} s, "
                 f"{row['end']} end")
        if not row["charge_error"] <= CHARGE_LIMIT:
            problems.append(f"{where}: head charge off by {row['charge_error']:.3%}")
        if not row["crossing_error_ps"] <= row["crossing_allowed_ps"]:
            problems.append(f"{where}: end crossing off by {row['crossing_error_ps']:.4f} ps, "
                            f"allowed {row['crossing_allowed_ps']:.4f} ps")
    return problems


def run(build: Path, workers: int = 2, progress=None) -> dict:
    """Every AC case and transient point through ngspice, compared with the formulas."""
    ac_decks = [ac_deck(case_ladder(n, tau)) for n in SEGMENTS for tau in TAUS]
    cases = [(point, curve) for curve in (False, True) for point in TRANSIENT_POINTS]
    transient_decks = [transient_deck(case_ladder(point["n"], point["tau"]), point["slew_ps"],
                                      curve=curve) for point, curve in cases]
    results = run_decks(ac_decks + transient_decks, build, workers, progress)
    ac = []
    for deck, result in zip(ac_decks, results):
        ac += ac_rows(deck, result["points"])
    transient = [transient_row(deck, result["points"], point["regime"])
                 for deck, result, (point, _) in zip(transient_decks, results[len(ac_decks):],
                                                     cases)]
    summary = {"ac": summarise(ac), "transient": transient, "points": len(ac),
               "problems": problems_of(ac, transient)}
    return summary


def summarise(ac: list) -> list:
    """The worst magnitude and phase error of each n, at the head and inside the chain."""
    rows = []
    for n in sorted({row["n"] for row in ac}):
        for part in ("head", "nodes"):
            chosen = [row for row in ac if row["n"] == n and (row["node"] == "head") == (part == "head")]
            magnitude, phase = worst(chosen, "magnitude"), worst(chosen, "phase")
            below = sum(1 for row in chosen if row["exact"] < NORMAL)
            rows.append({"n": n, "part": part, "points": len(chosen), "below": below,
                         "magnitude": magnitude, "phase": phase})
    return rows


def result_path(build: Path) -> Path:
    return Path(build) / "ladder" / "check.json"


def write(summary: dict, build: Path) -> Path:
    path = result_path(build)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps(summary, indent=1, allow_nan=False))


def read(build: Path) -> dict:
    path = result_path(build)
    try:
        summary = json.loads(path.read_text())
    except FileNotFoundError as error:
        raise IrisError(f"{path} is missing; run iris check ladder first") from error
    except (OSError, ValueError) as error:
        raise IrisError(f"{path} is unreadable: {error}") from error
    if not isinstance(summary, dict) or sorted(summary) != ["ac", "points", "problems",
                                                             "transient"]:
        raise IrisError(f"{path} is garbled")
    if summary["problems"]:
        raise IrisError(f"{path} records a failed check: {summary['problems'][0]}")
    if len(summary["ac"]) != 2 * len(SEGMENTS) or len(summary["transient"]) != 2 * len(
            TRANSIENT_POINTS):
        raise IrisError(f"{path} does not hold every n and every transient point")
    return summary

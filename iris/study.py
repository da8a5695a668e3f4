"""Load models against direct runs of ladder and cell"""

import functools
import json
import math
from dataclasses import asdict, dataclass, replace
from pathlib import Path

import jinja2

from iris import IrisError, grids, kit, loads, pincap, regime, write_text
from iris.ladder import Ladder, probe_nodes
from iris.run import OPTIONS, Deck, Point, RunError, run_decks

# One pin a cell, the held-out ladders and ramps
SLICE_PINS = (("DFFHQNx2_ASAP7_75t_R", "CLK"), ("DLLx1_ASAP7_75t_R", "D"),
              ("DHLx2_ASAP7_75t_L", "D"), ("ICGx3_ASAP7_75t_L", "ENA"),
              ("SDFLx1_ASAP7_75t_SL", "SE"), ("DFFASRHQNx1_ASAP7_75t_R", "SETN"))
HELD_OUT_SEGMENTS = (6, 24, 100)
HELD_OUT_SLEWS_PS = (15, 33, 60)

# The reduced slice of the other corners. One slew claims every method at ff and ss as two
# did, and 15 ps holds the worst misses of lumped and two_term on long routes at both.
REDUCED_SEGMENTS = (6, 100)
REDUCED_TAUS = (1e-15, 3e-9)
REDUCED_SLEWS_PS = (15,)

# CPU of a direct-run point per node of ladder and cell, for the estimate printed before a run;
# the tt slice took 275 s on two workers in the CI run of commit af8412b
CELL_NODES = 40
SECONDS_PER_NODE = 0.010

HEAD_STEPS = regime.STEPS_PER_WINDOW
CROSS_STEPS = 2000

# Crossing errors count as a share only where the direct delay spans this many steps
SHARE_STEPS = 10


@dataclass(frozen=True)
class Setting:
    """The ngspice options of a direct-run deck."""
    name: str
    options: str


# A deck that fails runs once more with each later setting, in turn. The first setting's deck
# text must stay as it is, because the cache key is the deck text. The second makes KLU keep a
# diagonal pivot only where it is at least a hundredth of its column's largest entry, in place of
# a thousandth, and gives each step of the operating point 1000 Newton iterations in place of
# 100, because KLU found the matrix of a few large ladders singular and gmin stepping failed in
# others.
SETTINGS = (Setting("base", OPTIONS), Setting("pivot", OPTIONS + " pivrel=0.01 itl1=1000"))

TEMPLATES = jinja2.Environment(
    loader=jinja2.FileSystemLoader(Path(__file__).parent / "templates"),
    undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


@dataclass(frozen=True)
class StudyPoint:
    cell: str
    pin: str
    corner: str
    edge: str
    n: int
    tau: float
    slew_ps: float
    route: str = ""

    def label(self) -> str:
        where = f"{self.route} route, " if self.route else ""
        return (f"{self.cell}/{self.pin} {self.edge} at {self.corner}, n = {self.n}, "
                f"{where}tau = {self.tau:g} s, {self.slew_ps:g} ps")


def route_of(route: str, n: int, tau: float) -> grids.Route:
    """A metal route (LAYER/LENGTH in um), or the ladder of a segment time constant."""
    if not route:
        return grids.tau_route(tau, n)
    layer, slash, length = route.partition("/")
    try:
        length_um = float(length)
    except ValueError:
        length_um = 0.0
    if not slash or layer not in grids.ROUTE_LAYERS or not length_um > 0:
        raise IrisError(f"route {route!r} is not LAYER/LENGTH with a layer of "
                        f"{', '.join(grids.ROUTE_LAYERS)} and a length in um above zero")
    return grids.route(layer, length_um, n)


def check_point(point: StudyPoint) -> StudyPoint:
    """A point that the study can run, or a refusal naming the value."""
    least, greatest = regime.segments()
    if isinstance(point.n, bool) or not isinstance(point.n, int) \
            or not least <= point.n <= greatest:
        raise IrisError(f"n is {point.n!r}, it must be a whole number from {least} to {greatest}")
    for name, value in (("tau", point.tau), ("slew", point.slew_ps)):
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                or not math.isfinite(value):
            raise IrisError(f"{name} is {value!r}, it must be a finite number above zero")
    if point.edge not in pincap.EDGES:
        raise IrisError(f"edge {point.edge!r} is not rise or fall")
    kit.corner_card(point.corner)
    spec = pincap.cell_spec(point.cell)
    if point.pin not in spec.inputs:
        raise IrisError(f"{point.cell} has no input {point.pin}")
    if point.route:
        route = route_of(point.route, point.n, point.tau)
        if abs(route.r * route.c / point.tau - 1) > 1e-9:
            raise IrisError(f"{point.label()}: tau is not the route's own {route.r * route.c:g} s")
    return point


def held_out(corner: str = "tt") -> list:
    return [StudyPoint(cell, pin, corner, edge, n, tau, float(slew))
            for cell, pin in SLICE_PINS for edge in pincap.EDGES
            for n in HELD_OUT_SEGMENTS for tau in grids.DESIGN_TAUS
            for slew in HELD_OUT_SLEWS_PS]


def reduced(corner: str) -> list:
    return [StudyPoint(cell, pin, corner, edge, n, tau, float(slew))
            for cell, pin in SLICE_PINS for edge in pincap.EDGES
            for n in REDUCED_SEGMENTS for tau in REDUCED_TAUS for slew in REDUCED_SLEWS_PS]


def slice_points(corner: str) -> list:
    """The held-out slice at tt, and the reduced slice at every other corner."""
    return held_out(corner) if corner == "tt" else reduced(corner)


def design_grid(corners: list, cells: list) -> list:
    """Every pin of the cells on every ladder of the design grid, at every slew and edge."""
    points = []
    for corner in corners:
        for cell in cells:
            for pin in pincap.cell_spec(cell).inputs:
                for edge in pincap.EDGES:
                    for n in grids.DESIGN_SEGMENTS:
                        ladders = [("", tau) for tau in grids.DESIGN_TAUS]
                        for layer in grids.ROUTE_LAYERS:
                            for length in grids.ROUTE_LENGTHS_UM:
                                route = grids.route(layer, length, n)
                                ladders.append((f"{layer}/{length:g}", route.r * route.c))
                        points += [StudyPoint(cell, pin, corner, edge, n, tau, float(slew), label)
                                   for label, tau in ladders for slew in grids.DESIGN_SLEWS_PS]
    return points


def cpu_estimate(points: list) -> float:
    """CPU seconds of the direct runs, from the nodes of ladder and cell in each point."""
    return sum(SECONDS_PER_NODE * (point.n + CELL_NODES) for point in points)


def sink_state(records: list, pin: str, edge: str) -> str:
    """The state that sets the pin's Liberty value on that edge."""
    largest = pincap.largest_states(records)
    if pin not in largest:
        raise IrisError(f"the records hold no pin {pin}")
    return largest[pin][edge]["state"]


def end_load(records: list, pin: str, edge: str, state: str) -> loads.EndLoad:
    chosen = [record for record in records
              if (record["pin"], record["edge"], record["state"]) == (pin, edge, state)]
    for record in chosen:
        if not pincap.settled(record["settle_share"]):
            raise IrisError(f"{record['cell']}/{pin} {edge} {state} at {record['slew_ps']} ps "
                            f"is unsettled, so it cannot serve as an end load")
    return loads.EndLoad.from_records(chosen, pin, edge, state)


def _number(value: float) -> str:
    return f"{value:.6g}"


@dataclass
class Group:
    """One deck: a cell, pin, edge, state, corner, n and tau, with its slews as points."""
    cell: str
    pin: str
    corner: str
    edge: str
    n: int
    tau: float
    slews: list
    state: str = ""
    route: str = ""
    ladder: grids.Route | None = None


def group_points(points: list) -> list:
    groups = {}
    for point in points:
        key = (point.cell, point.pin, point.corner, point.edge, point.n, point.tau)
        group = groups.setdefault(key + (point.route,), Group(*key, [], route=point.route))
        if point.slew_ps in group.slews:
            raise IrisError(f"point {point.label()} is named twice")
        group.slews.append(point.slew_ps)
    return list(groups.values())


def direct_deck(group: Group, netlist: Path, corner: pincap.Corner,
                cross_stops: list, capacitor: float | None = None,
                setting: Setting = SETTINGS[0], crossings: bool = True) -> Deck:
    spec = pincap.cell_spec(group.cell)
    cell_netlist = kit.read_cell(netlist, group.cell)
    state = next(item for item in pincap.states(spec, group.pin, group.edge)
                 if item.label == group.state)
    route = group.ladder or route_of(group.route, group.n, group.tau)
    nodes = probe_nodes(group.n)
    ports, initial, probes = pincap.wiring(spec, cell_netlist, group.pin, group.edge, state,
                                           "x1", corner, f"h{group.n}")
    if capacitor is not None:
        initial, probes = [], []
    span = corner.slew_high - corner.slew_low
    rise = group.edge == "rise"
    points, deck_points = [], []
    for number, (slew, stop) in enumerate(zip(group.slews, cross_stops)):
        t_w = slew / span * 1e-12
        t0 = pincap.START_PS * 1e-12
        stop = t0 + stop
        head, cross = 2 * number + 1, 2 * number + 2
        points.append({"slew": _number(slew), "head": head, "cross": cross, "t0": _number(t0),
                       "t1": _number(t0 + t_w), "head_step": _number(t_w / HEAD_STEPS),
                       "stop": _number(stop), "cross_step": _number(stop / CROSS_STEPS)})
        head_measures = ["qhead", "i0", *[probe["name"] for probe in probes],
                         *[f"vw{node}" for node in nodes]]
        deck_points.append(Point(head, f"{slew:g} ps head charge", float(points[-1]["t1"]),
                                 head_measures))
        if crossings:
            deck_points.append(Point(cross, f"{slew:g} ps crossings", t0,
                                     ["reached", *[f"tx{node}" for node in nodes]], may_stop=True))
    text = TEMPLATES.get_template("direct.sp").render(
        cell=group.cell, pin=group.pin, corner=corner.name, n=group.n, tau=f"{group.tau:g}",
        model_card=corner.model_card, netlist=Path(netlist).resolve(), options=setting.options,
        temp=_number(corner.temp), vdd=_number(corner.vdd),
        start=_number(0 if rise else corner.vdd), end=_number(corner.vdd if rise else 0),
        r=f"{route.r:.12g}", c=f"{route.c:.12g}", ports=ports, ic=initial, probes=probes,
        nodes=nodes, points=points, head_steps=HEAD_STEPS, cross_steps=CROSS_STEPS,
        extreme="vecmax" if rise else "vecmin", beyond=">" if rise else "<",
        half=_number(corner.vdd / 2), sense="rise" if rise else "fall",
        capacitor=f"{capacitor:.12g}" if capacitor is not None else "", crossings=crossings)
    ladder = f"{group.route.replace('/', '_')}um" if group.route else f"tau{group.tau:g}"
    if group.ladder is not None:
        ladder = group.ladder.label.replace(" ", "_").replace("/", "_")
    name = (f"direct/{group.corner}/{group.cell}/{group.pin}/{group.edge}/n{group.n}/{ladder}"
            + ("" if capacitor is None else f"/capacitor{capacitor:.6g}")
            + ("" if setting == SETTINGS[0] else f"/{setting.name}")
            + ("" if crossings else "/head"))
    inputs = [path for path in (corner.osdi, corner.model_card, netlist) if path is not None]
    return Deck(name=name, text=text, inputs=inputs, points=deck_points, osdi=corner.osdi,
                meta={"group": group, "nodes": nodes, "points": points, "probes": probes,
                      "vdd": corner.vdd, "span": span, "low": corner.slew_low,
                      "high": corner.slew_high, "route": route, "setting": setting.name})


def cross_stop(load: float, route: grids.Route, t_w: float) -> float:
    """Twice the end node's 50 % crossing plus the ramp, from the exact ladder."""
    ladder = Ladder(route.n, route.r, route.c, load)
    return 2 * (ladder.modes.crossing(route.n, 0.5, t_w) + t_w)


def more_records(error: loads.PastRecords) -> str:
    """The records that an end slew past the slowest one needs, and the command that
    measures them."""
    load, needed = error.end_load, []
    known = sorted(pincap.SLEWS_PS + pincap.SLOW_SLEWS_PS)
    for slew in known:
        if slew > load.slews_ps[-1]:
            needed.append(slew)
            if slew >= error.slew_ps:
                break
    where = f"{load.name} at {load.corner}"
    if not needed or needed[-1] < error.slew_ps:
        return (f"no slew that iris pincap runs for {where} reaches it (the slowest is "
                f"{known[-1]} ps)")
    words = [str(slew) for slew in needed]
    listed = words[0] if len(words) == 1 else f"{', '.join(words[:-1])} and {words[-1]}"
    return (f"{where} needs records at {listed} ps, which iris pincap --pins {load.sink} "
            f"--corner {load.corner} --slews {' '.join(words)} measures")


def _estimates(route: grids.Route, t_w: float, load, low: float, high: float,
               keep_going: bool) -> dict:
    found = {}
    for method in regime.METHODS:

        # take the regime method's pick from the method itself, so an admittance point
        # integrates its end's charge curve once
        model = regime.judge(route.n, route.r * route.c, t_w).method if method == "regime" \
            else method
        if method == "regime" and isinstance(found.get(model), loads.Estimate):
            found[method] = replace(found[model], method=method)
            continue
        try:
            found[method] = loads.estimate(method, route.n, route.r, route.c, t_w, load, low, high)
        except loads.LoadError as error:
            if isinstance(error, loads.PastRecords) and error.end_load.sink \
                    and error.end_load.corner:
                error = loads.LoadError(f"{error}; {more_records(error)}")
            if not keep_going:
                raise error
            found[method] = str(error)
    return found


def run(points: list, build: Path, workers: int = 2, progress=None,
        keep_going: bool = False) -> list:
    """Direct runs of every point and every method's estimate beside them.

    With keep_going, a point that cannot run gives a row that names its failure, and a method
    whose end load cannot be read gives its reason in place of a value. Without it, a deck that
    fails with every setting stops the run once every deck has had its turn.
    """
    build = Path(build)
    points = [check_point(point) for point in points]
    groups = group_points(points)
    records, netlists, corners, prepared, makers, failed = {}, {}, {}, [], [], []
    for group in groups:
        key = (group.corner, group.cell)
        if key not in records:
            records[key] = pincap.read_records(build, group.corner, group.cell)
            corners[key] = pincap.Corner.from_kit(group.corner, kit.flavour_of(group.cell))
        if group.cell not in netlists:
            netlists[group.cell] = kit.write_netlist(group.cell, build / "netlists")
        corner = corners[key]
        group.state = sink_state(records[key], group.pin, group.edge)
        route = route_of(group.route, group.n, group.tau)
        span = corner.slew_high - corner.slew_low
        try:
            load = end_load(records[key], group.pin, group.edge, group.state)
        except IrisError as error:
            if not keep_going:
                raise
            failed += failed_rows(group, str(error))
            continue
        estimates, stops = [], []
        for slew in group.slews:
            t_w = slew / span * 1e-12

            # the crossing window only needs the end load near its end slew
            estimates.append(_estimates(route, t_w, load, corner.slew_low, corner.slew_high,
                                        keep_going))
            exact = estimates[-1]["admittance"]
            value = exact.load if isinstance(exact, loads.Estimate) else load.values[-1]
            stops.append(cross_stop(value, route, t_w))
        makers.append(functools.partial(direct_deck, group, netlists[group.cell], corner, stops))
        prepared.append((group, estimates))
    if progress:
        progress(f"{len(makers)} direct-run decks, {len(points)} points, {workers} workers")
    rows = []
    for (deck, result), (group, estimates) in zip(run_settings(makers, build, workers, progress),
                                                  prepared):
        if "failed" in result:
            if not keep_going:
                raise RunError(result["failed"])
            failed += failed_rows(group, result["failed"])
            continue
        rows += rows_of(deck, result, estimates, keep_going, failed)
    return rows + failed


def run_settings(makers: list, build: Path, workers: int = 2, progress=None) -> list:
    """Each deck with the first setting, and a deck that failed once more with each later one.

    Each maker gives the deck of a setting. A deck that fails every setting gives a result whose
    failure names each setting and its reason.
    """
    decks = [maker(setting=SETTINGS[0]) for maker in makers]
    results = run_decks(decks, build, workers, progress, keep_going=True)
    reasons = [[f"{SETTINGS[0].name} setting: {result['failed']}"] if "failed" in result else []
               for result in results]
    for setting in SETTINGS[1:]:
        again = [number for number, result in enumerate(results) if "failed" in result]
        if not again:
            break
        if progress:
            progress(f"{len(again)} of {len(decks)} decks failed, running them once more with "
                     f"the {setting.name} setting ({setting.options})")
        retries = [makers[number](setting=setting) for number in again]
        for number, deck, result in zip(again, retries,
                                        run_decks(retries, build, workers, progress, True)):
            if "failed" in result:
                reasons[number].append(f"{setting.name} setting: {result['failed']}")
                result = dict(result, failed="; ".join(reasons[number]))
            decks[number], results[number] = deck, result
    return list(zip(decks, results))


def failed_rows(group: Group, reason: str, setting: str | None = None) -> list:
    return [{"cell": group.cell, "pin": group.pin, "corner": group.corner, "edge": group.edge,
             "state": group.state, "n": group.n, "tau": group.tau, "ladder": group.route,
             "slew_ps": slew, "setting": setting, "failed": reason} for slew in group.slews]


def rows_of(deck: Deck, result: dict, estimates: list, keep_going: bool = False,
            failed: list | None = None) -> list:
    meta = deck.meta
    group, vdd, nodes = meta["group"], meta["vdd"], meta["nodes"]
    sign = -1.0 if group.edge == "rise" else 1.0
    low, high = pincap.STORAGE_BAND[0] * vdd, pincap.STORAGE_BAND[1] * vdd
    rows = []
    for point, estimate in zip(meta["points"], estimates):
        head, cross = result["points"][point["head"]], result["points"][point["cross"]]
        slew = float(point["slew"])
        t0, t1 = float(point["t0"]), float(point["t1"])
        t_w = t1 - t0
        where = (f"{group.cell}/{group.pin} {group.edge} {group.state} at {group.corner}, "
                 f"n = {group.n}, tau = {group.tau:g} s, {slew:g} ps")
        stuck = [(probe["latch"], head[probe["name"]]) for probe in meta["probes"]
                 if low < head[probe["name"]] < high]
        if stuck:
            reason = f"{where}: storage net of {stuck[0][0]} sits at {stuck[0][1]:.3f} V"
            if not keep_going:
                raise IrisError(reason)
            failed += [dict(failed_rows(group, reason, meta["setting"])[0], slew_ps=slew)]
            continue

        # the crossing run stops at the end node's crossing, or earlier where the cell
        # switching behind a slow line makes ngspice give up; nodes not crossed by then are marked
        row_reached = cross["reached"]

        # direct C_eff less the static current over the window
        direct = sign * (head["qhead"] - head["i0"] * t_w) / vdd
        step = float(point["cross_step"])
        judgement = regime.judge(group.n, group.tau, t_w)
        row = {"cell": group.cell, "pin": group.pin, "corner": group.corner, "edge": group.edge,
               "state": group.state, "n": group.n, "tau": group.tau, "ladder": group.route,
               "slew_ps": slew, "setting": meta["setting"],
               "t_w_ps": t_w * 1e12, "direct_ff": direct * 1e15, "kappa": judgement.kappa,
               "route": judgement.route, "regime": judgement.regime,
               "chain_regime": judgement.chain_regime,
               "sweep": {f"{alpha:g}": list(pair) for alpha, pair in
                         regime.sweep(group.n, group.tau, t_w).items()},
               "methods": {}, "nodes": {}, "reached_ps": (row_reached - t0) * 1e12,
               "end_crossed": cross[f"tx{group.n}"] >= 0}
        for node in nodes:
            crossed = cross[f"tx{node}"]
            delay = crossed - t0 if crossed >= 0 else None
            swing = (head[f"vw{node}"] if group.edge == "rise" else vdd - head[f"vw{node}"]) / vdd
            row["nodes"][str(node)] = {"delay_ps": None if delay is None else delay * 1e12,
                                       "swing": swing,
                                       "share_allowed": delay is not None
                                       and delay > SHARE_STEPS * step}
        for method, found in estimate.items():
            if isinstance(found, str):
                row["methods"][method] = {"c_eff_ff": None, "reason": found,
                                          "claimed": judgement.claimed(method),
                                          "chain_claimed": method in judgement.chain_claims,
                                          "error_pct": None, "nodes": {}}
                continue
            entry = {"c_eff_ff": found.c_eff * 1e15, "model": found.model,
                     "claimed": judgement.claimed(method),
                     "chain_claimed": method in judgement.chain_claims,
                     "error_pct": 100 * (found.c_eff - direct) / direct, "nodes": {}}
            for node in nodes:
                crossing = found.nodes.crossing(node, 0.5, t_w)
                swing = found.nodes.voltage(node, t_w, t_w)
                direct_node = row["nodes"][str(node)]
                error = None
                if crossing is not None and direct_node["delay_ps"] is not None:
                    error = crossing * 1e12 - direct_node["delay_ps"]
                entry["nodes"][str(node)] = {
                    "delay_ps": None if crossing is None else crossing * 1e12,
                    "error_ps": error,
                    "error_pct": (100 * error / direct_node["delay_ps"]
                                  if error is not None and direct_node["share_allowed"] else None),
                    "swing_error": swing - direct_node["swing"]}
            row["methods"][method] = entry
        rows.append(row)
    return rows


def result_path(build: Path, name: str) -> Path:
    return Path(build) / "study" / f"{name}.json"


def write(rows: list, build: Path, name: str, commit: str = "") -> Path:
    path = result_path(build, name)
    path.parent.mkdir(parents=True, exist_ok=True)
    return write_text(path, json.dumps({"commit": commit, "rows": rows}, indent=1,
                                       allow_nan=False))


def read_commit(build: Path, name: str) -> str:
    """The commit of the tree that wrote a set of results."""
    path = result_path(build, name)
    try:
        commit = json.loads(path.read_text())["commit"]
    except FileNotFoundError as error:
        raise IrisError(f"{path} is missing; run iris study first") from error
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise IrisError(f"{path} is unreadable or names no commit: {error}") from error
    if not isinstance(commit, str) or not commit.strip():
        raise IrisError(f"{path} names no commit")
    return commit


def read(build: Path, name: str) -> list:
    path = result_path(build, name)
    try:
        data = json.loads(path.read_text())
        rows = data["rows"]
    except FileNotFoundError as error:
        raise IrisError(f"{path} is missing; run iris study first") from error
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise IrisError(f"{path} is unreadable or garbled: {error}") from error
    if not isinstance(rows, list) or not rows:
        raise IrisError(f"{path} holds no rows")
    return rows

"""Reduced load models of the ladder"""

import bisect
import math
from dataclasses import dataclass

from iris import IrisError
import numpy as np

from iris.ladder import (END_SLACK, RAMP_STEPS, ChargeCurve, CurveSolution, Ladder, LadderError,
                         effective_capacitance, probe_nodes)
from iris import regime as rule

METHODS = rule.METHODS

# Passes of the end slew and their agreement
END_SLEW_PASSES = 10
END_SLEW_AGREEMENT = 0.005

# Past the slowest record the end load is held there only while doubling or halving it moves
# C_eff by less than this share; nothing is extrapolated
END_LOAD_SENSITIVITY = 0.001
RECORD_SLACK = 1e-9

# Points of a record's charge curve, at each twentieth of the swing
CURVE_STEPS = 20


class LoadError(IrisError):
    """A model asked for outside its range, or an end load that cannot be read."""


class PastRecords(LoadError):
    """An end slew past the slowest record, where C_eff depends on the end load."""

    def __init__(self, message: str, end_load: "EndLoad", slew_ps: float):
        super().__init__(message)
        self.end_load = end_load
        self.slew_ps = slew_ps


# End load

@dataclass(frozen=True)
class EndLoad:
    """Ramp-window capacitance of one pin, edge and state against slew, in ps and F, with the
    charge curve of each slew over VDD (F at each twentieth of the swing). Without curves the
    load is a linear capacitor at every slew."""
    name: str
    slews_ps: tuple
    values: tuple
    curves: tuple | None = None
    sink: str = ""
    corner: str = ""

    def __post_init__(self):
        if len(self.slews_ps) != len(self.values) or not self.slews_ps:
            raise LoadError(f"end load {self.name}: {len(self.slews_ps)} slews and "
                            f"{len(self.values)} values")
        for slew, value in zip(self.slews_ps, self.values):
            if isinstance(slew, bool) or not isinstance(slew, (int, float)) or not slew > 0 \
                    or not math.isfinite(slew):
                raise LoadError(f"end load {self.name}: slew {slew!r} ps is not above zero")
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
                    or not math.isfinite(value):
                raise LoadError(f"end load {self.name}: {value!r} F at {slew} ps is not a "
                                f"capacitance above zero")
        if list(self.slews_ps) != sorted(set(self.slews_ps)):
            raise LoadError(f"end load {self.name}: slews {list(self.slews_ps)} are not rising "
                            f"and distinct")
        if self.curves is not None:
            self._check_curves()

    def _check_curves(self) -> None:
        if len(self.curves) != len(self.slews_ps):
            raise LoadError(f"end load {self.name}: {len(self.curves)} charge curves for "
                            f"{len(self.slews_ps)} slews")
        for slew, value, curve in zip(self.slews_ps, self.values, self.curves):
            where = f"end load {self.name} at {slew:g} ps"
            if not isinstance(curve, (tuple, list)) or len(curve) != CURVE_STEPS:
                count = len(curve) if isinstance(curve, (tuple, list)) else curve
                raise LoadError(f"{where}: its charge curve has {count!r} points, not "
                                f"{CURVE_STEPS}")
            try:
                ChargeCurve((0.0, *curve))
            except LadderError as error:
                raise LoadError(f"{where}: {error}") from error
            if curve[-1] != value:
                raise LoadError(f"{where}: its charge curve ends at {curve[-1]!r} F, not on "
                                f"its value {value!r} F")

    @classmethod
    def from_records(cls, records: list, pin: str, edge: str, state: str) -> "EndLoad":
        """The ramp-window capacitance of one state of a pin and edge from its pin records."""
        chosen, curves = {}, {}
        for record in records:
            if (record.get("pin"), record.get("edge"), record.get("state")) != (pin, edge, state):
                continue
            slew, value = record.get("slew_ps"), record.get("window_ff")
            curve = record.get("curve_ff")
            if isinstance(slew, bool) or not isinstance(slew, (int, float)):
                raise LoadError(f"pin {pin} {edge} {state}: a record's slew_ps is {slew!r}")
            if slew in chosen:
                raise LoadError(f"pin {pin} {edge} {state}: two records at {slew} ps")
            if isinstance(value, bool) or not isinstance(value, (int, float)):
                raise LoadError(f"pin {pin} {edge} {state} at {slew} ps: window_ff is {value!r}")
            if not isinstance(curve, list) or not all(
                    isinstance(point, (int, float)) and not isinstance(point, bool)
                    for point in curve):
                raise LoadError(f"pin {pin} {edge} {state} at {slew} ps: curve_ff is {curve!r}")
            chosen[slew] = value * 1e-15
            curves[slew] = tuple(point * 1e-15 for point in curve)
        if not chosen:
            raise LoadError(f"pin {pin} {edge}: no records of state {state}")
        slews = sorted(chosen)
        cell = records[0].get("cell", "")
        sink = f"{cell}/{pin}".strip("/")
        return cls(f"{sink} {edge} {state}", tuple(slews), tuple(chosen[slew] for slew in slews),
                   tuple(curves[slew] for slew in slews), sink, records[0].get("corner", ""))

    def at(self, slew_ps: float) -> float:
        """Linear in log slew between records; a slew outside them is refused."""
        return self._between(slew_ps, self.values)

    def curve_at(self, slew_ps: float) -> ChargeCurve:
        """The charge curve at a slew, each point linear in log slew between records."""
        if self.curves is None:
            value = self.at(slew_ps)
            return ChargeCurve(tuple(value * step / CURVE_STEPS
                                     for step in range(CURVE_STEPS + 1)))
        points = self._between(slew_ps, [np.asarray(curve) for curve in self.curves])
        return ChargeCurve((0.0, *(float(point) for point in points)))

    def _between(self, slew_ps: float, values):
        low, high = self.slews_ps[0], self.slews_ps[-1]
        if not low <= slew_ps <= high:
            raise LoadError(f"end load {self.name}: slew {slew_ps:.6g} ps lies outside its "
                            f"records ({low:g} to {high:g} ps), and it is not extrapolated")
        if len(self.slews_ps) == 1:
            return values[0]
        right = min(max(bisect.bisect_left(self.slews_ps, slew_ps), 1), len(self.slews_ps) - 1)
        left = right - 1
        share = (math.log(slew_ps / self.slews_ps[left])
                 / math.log(self.slews_ps[right] / self.slews_ps[left]))
        return values[left] + share * (values[right] - values[left])


@dataclass(frozen=True)
class FixedLoad:
    """A linear capacitor as end load, the same at every slew."""
    value: float
    name: str = "fixed load"

    def __post_init__(self):
        if isinstance(self.value, bool) or not isinstance(self.value, (int, float)) \
                or not self.value >= 0 or not math.isfinite(self.value):
            raise LoadError(f"{self.name}: {self.value!r} F is not a capacitance of zero or more")

    def at(self, slew_ps: float) -> float:
        return float(self.value)


# Node responses

class ExactNodes:
    """Every node from the ladder's modal solution."""

    def __init__(self, ladder: Ladder):
        self.ladder = ladder

    def crossing(self, node: int, level: float, t_w: float) -> float | None:
        return self.ladder.modes.crossing(node, level, t_w)

    def voltage(self, node: int, time: float, t_w: float) -> float:
        return self.ladder.modes.voltage(node, time, t_w)


class CurveNodes:
    """The probe nodes from the integration of the ladder with its end's charge curve: their
    50 % crossings, and their voltages over the steps around the ramp's end. Only these are
    kept, because a grid holds every point's estimates until its direct runs are read."""

    LEVEL = 0.5

    def __init__(self, solution: CurveSolution):
        self.n = solution.ladder.n
        self.crossings = {node: solution.crossing(node, self.LEVEL) for node in solution.kept}
        around = slice(max(RAMP_STEPS - 1, 0), RAMP_STEPS + 2)
        self.times = np.array(solution.times[around])
        self.voltages = {node: np.array(solution.voltages[around, index])
                         for index, node in enumerate(solution.kept)}

    def _kept(self, node: int) -> int:
        _node_of(node, self.n)
        if node not in self.crossings:
            raise LoadError(f"node {node} is not a probe node of the curve solution")
        return node

    def crossing(self, node: int, level: float, t_w: float) -> float | None:
        if level != self.LEVEL:
            raise LoadError(f"the curve solution keeps the {self.LEVEL:g} crossing, not {level!r}")
        return self.crossings[self._kept(node)]

    def voltage(self, node: int, time: float, t_w: float) -> float:
        values = self.voltages[self._kept(node)]
        if not self.times[0] <= time <= self.times[-1] * (1 + END_SLACK):
            raise LoadError(f"the curve solution keeps node voltages from {self.times[0]:g} to "
                            f"{self.times[-1]:g} s, not at {time:g} s")
        return float(np.interp(time, self.times, values))


class HeadNodes:
    """Every node at the head voltage, as the lumped remap puts it."""

    def __init__(self, n: int):
        self.n = n

    def crossing(self, node: int, level: float, t_w: float) -> float | None:
        _node_of(node, self.n)
        return level * t_w

    def voltage(self, node: int, time: float, t_w: float) -> float:
        _node_of(node, self.n)
        return min(time, t_w) / t_w


class FirstTwoNodes:
    """Nodes 0 and 1 of the C, R, C model; the rest held at the start level."""

    def __init__(self, model: Ladder, n: int):
        self.model = model
        self.n = n

    def crossing(self, node: int, level: float, t_w: float) -> float | None:
        _node_of(node, self.n)
        if node > self.model.n:
            return None
        return self.model.modes.crossing(node, level, t_w)

    def voltage(self, node: int, time: float, t_w: float) -> float:
        _node_of(node, self.n)
        if node > self.model.n:
            return 0.0
        return self.model.modes.voltage(node, time, t_w)


def _node_of(node: int, n: int) -> int:
    if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= n:
        raise LoadError(f"node {node!r} is not a node of a ladder of {n} segments")
    return node


# Models

def lumped(ladder: Ladder, t_w: float) -> float:
    return ladder.total


def two_term(ladder: Ladder, t_w: float) -> float:
    """I = (n + 1)C dV/dt - n(n + 1)/2 RC^2 d2V/dt2, the end load in the first term.

    The window closes just before the ramp's end corner, so of the second derivative only
    the start corner's step of dV/dt, 1/t_w, is counted.
    """
    n = ladder.n
    return ladder.total - n * (n + 1) / 2 * ladder.r * ladder.c ** 2 / t_w


def two_term_moment(ladder: Ladder, t_w: float) -> float:
    """As two_term with the exact second moment of the ladder and its end load."""
    second = -ladder.moments(2)[1]
    return ladder.total - second / t_w


def two_node_model(ladder: Ladder) -> Ladder:
    """C, R, C of the first two nodes; the end load stays only where node 1 is the end."""
    if ladder.n < 1:
        raise LoadError(f"two_node needs at least one segment, not {ladder.n}")
    return Ladder(1, ladder.r, ladder.c, ladder.load if ladder.n == 1 else 0.0)


def two_node(ladder: Ladder, t_w: float) -> float:
    return effective_capacitance(two_node_model(ladder), t_w)


def admittance(ladder: Ladder, t_w: float) -> float:
    return effective_capacitance(ladder, t_w)


FORMULAS = {"admittance": admittance, "lumped": lumped, "two_term": two_term,
            "two_term_moment": two_term_moment, "two_node": two_node}


@dataclass(frozen=True)
class Estimate:
    method: str
    model: str
    c_eff: float
    load: float
    load_slew_ps: float | None
    nodes: object


def _check_ramp(t_w: float, low: float, high: float) -> None:
    if isinstance(t_w, bool) or not isinstance(t_w, (int, float)) or not t_w > 0 \
            or not math.isfinite(t_w):
        raise LoadError(f"t_w is {t_w!r}, it must be a finite time above zero")
    if not 0 <= low < high <= 1:
        raise LoadError(f"slew thresholds {low!r} and {high!r} are not a span")


def estimate(method: str, n: int, r: float, c: float, t_w: float, end_load,
             low: float = 0.1, high: float = 0.9, alpha: float | None = None) -> Estimate:
    """C_eff of one method under an ideal ramp of full-rail time t_w, with its end load read
    at the slew that the method puts at the end of the ladder."""
    if method not in METHODS:
        raise LoadError(f"method {method!r} is not one of {', '.join(METHODS)}")
    _check_ramp(t_w, low, high)
    try:
        bare = Ladder(n, r, c)
    except LadderError as error:
        raise LoadError(f"{method}: {error}") from error
    model = method
    if method == "regime":
        model = rule.judge(n, bare.tau, t_w, alpha).method
    head_slew_ps = t_w * (high - low) * 1e12

    # the end node follows the head in the remapped models
    if model in ("lumped", "two_term", "two_term_moment"):
        load = read_end_load(end_load, head_slew_ps, bare, t_w)
        ladder = bare.with_load(load)
        return Estimate(method, model, FORMULAS[model](ladder, t_w), load, head_slew_ps,
                        HeadNodes(n))
    if model == "two_node" and n > 1:
        reduced = two_node_model(bare)
        return Estimate(method, model, effective_capacitance(reduced, t_w), 0.0, None,
                        FirstTwoNodes(reduced, n))
    ladder, slew_ps = end_slew_load(bare, t_w, end_load, low, high)
    if model == "admittance" and isinstance(end_load, EndLoad) and end_load.curves is not None:
        try:
            solution = CurveSolution(bare, read_end_curve(end_load, slew_ps), t_w,
                                     keep=probe_nodes(n))
        except LadderError as error:
            raise LoadError(f"{method}: {error}") from error
        return Estimate(method, model, solution.charge(), ladder.load, slew_ps,
                        CurveNodes(solution))
    nodes = ExactNodes(ladder) if model == "admittance" else FirstTwoNodes(ladder, n)
    return Estimate(method, model, effective_capacitance(ladder, t_w), ladder.load, slew_ps,
                    nodes)


def read_end_curve(end_load: EndLoad, slew_ps: float) -> ChargeCurve:
    """The charge curve at an end slew that read_end_load has accepted: past the slowest
    record that record's curve, where the ladder barely depends on the end load."""
    fastest, slowest = end_load.slews_ps[0], end_load.slews_ps[-1]
    return end_load.curve_at(min(max(slew_ps, fastest), slowest))


def end_slew_load(bare: Ladder, t_w: float, end_load, low: float = 0.1,
                  high: float = 0.9) -> tuple[Ladder, float]:
    """The exact ladder with C_L read at its own end slew, by passes from the head slew.

    A pass outside the records holds the nearest record, and only the settled end slew goes
    through read_end_load, so a pass that overshoots the records cannot fail a point whose end
    slew lies inside them.
    """
    slew_ps = t_w * (high - low) * 1e12
    for _ in range(END_SLEW_PASSES):
        ladder = bare.with_load(_pass_load(end_load, slew_ps))
        found = ladder.modes.end_slew(t_w, low, high) * 1e12
        if abs(found - slew_ps) <= END_SLEW_AGREEMENT * found:
            return bare.with_load(read_end_load(end_load, found, bare, t_w)), found
        slew_ps = found
    raise LoadError(f"end load {end_load.name}: the end slew of n = {bare.n}, tau = "
                    f"{bare.tau:g} s did not settle within {END_SLEW_AGREEMENT:.1%} in "
                    f"{END_SLEW_PASSES} passes (last {slew_ps:.4g} ps)")


def end_load_sensitivity(bare: Ladder, value: float, t_w: float) -> float:
    """The larger share by which the exact ladder's C_eff moves when its end load of value is
    doubled or halved."""
    base = effective_capacitance(bare.with_load(value), t_w)
    return max(abs(effective_capacitance(bare.with_load(scale * value), t_w) / base - 1)
               for scale in (2.0, 0.5))


def read_end_load(end_load, slew_ps: float, bare: Ladder, t_w: float) -> float:
    """C_L at slew_ps. Past the slowest record of an EndLoad that record is taken where the
    ladder's C_eff barely depends on it; below the fastest record the read always fails."""
    if not isinstance(end_load, EndLoad):
        return end_load.at(slew_ps)
    fastest, slowest = end_load.slews_ps[0], end_load.slews_ps[-1]

    # a head slew of 80 ps comes out a rounding step past 80, so the ends take a little slack
    for end in (fastest, slowest):
        if math.isfinite(slew_ps) and abs(slew_ps / end - 1) <= RECORD_SLACK:
            slew_ps = end
    if not math.isfinite(slew_ps) or fastest <= slew_ps <= slowest:
        return end_load.at(slew_ps)

    # sensitivity at the nearest record
    past = slew_ps > slowest
    value = end_load.values[-1] if past else end_load.values[0]
    change = end_load_sensitivity(bare, value, t_w)
    if not past:
        raise LoadError(f"end load {end_load.name}: end slew {slew_ps:.4g} ps lies below its "
                        f"fastest record of {fastest:g} ps, where doubling or halving the load "
                        f"moves C_eff by {100 * change:.4g} %, and it is not extrapolated")
    if change >= END_LOAD_SENSITIVITY:
        raise PastRecords(f"end load {end_load.name}: end slew {slew_ps:.4g} ps lies past its "
                          f"slowest record of {slowest:g} ps, where doubling or halving the load "
                          f"moves C_eff by {100 * change:.4g} %, not under "
                          f"{100 * END_LOAD_SENSITIVITY:g} %", end_load, slew_ps)
    return value


def _pass_load(end_load, slew_ps: float) -> float:
    if isinstance(end_load, EndLoad) and math.isfinite(slew_ps):
        slew_ps = min(max(slew_ps, end_load.slews_ps[0]), end_load.slews_ps[-1])
    return end_load.at(slew_ps)

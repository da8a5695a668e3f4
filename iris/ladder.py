"""Uniform RC ladder"""

import bisect
import math
from dataclasses import dataclass
from functools import cached_property

import numpy as np
from scipy.linalg import eigh_tridiagonal, solve_banded
from scipy.optimize import brentq

from iris import IrisError

SEGMENTS = (1, 128)

# Below this argument the closed forms of phi lose digits, so their series is used
SERIES_BELOW = 1e-3

# Bracket doublings when a node's crossing is searched past the ramp
DOUBLINGS = 200


class LadderError(IrisError):
    """A ladder or ramp that the formulas cannot take."""


def _positive(name: str, value, allow_zero: bool = False) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise LadderError(f"{name} is {value!r}, not a number")
    if not math.isfinite(value) or value < 0 or (value == 0 and not allow_zero):
        limit = "zero or more" if allow_zero else "above zero"
        raise LadderError(f"{name} is {value!r}, it must be finite and {limit}")
    return float(value)


def check_segments(n) -> int:
    if isinstance(n, bool) or not isinstance(n, int) or not SEGMENTS[0] <= n <= SEGMENTS[1]:
        raise LadderError(f"n is {n!r}, it must be a whole number from {SEGMENTS[0]} to "
                          f"{SEGMENTS[1]}")
    return n


def probe_nodes(n: int) -> list:
    """Nodes (kn + 2)//4 for k = 1, 2, 3 and the end node, each once."""
    check_segments(n)
    nodes = [(k * n + 2) // 4 for k in (1, 2, 3)] + [n]
    return sorted(set(nodes))


def phi1(z):
    """(1 - exp(-z))/z, with phi1(0) = 1."""
    z = np.asarray(z, dtype=float)
    small = np.abs(z) < SERIES_BELOW
    safe = np.where(small, 1.0, z)
    series = 1 - z / 2 + z * z / 6 - z ** 3 / 24
    return np.where(small, series, -np.expm1(-safe) / safe)


@dataclass(frozen=True)
class Ladder:
    """n resistors r between nodes 0 to n, a capacitor c on every node and load on node n."""
    n: int
    r: float
    c: float
    load: float = 0.0

    def __post_init__(self):
        check_segments(self.n)
        object.__setattr__(self, "r", _positive("R", self.r))
        object.__setattr__(self, "c", _positive("C", self.c))
        object.__setattr__(self, "load", _positive("C_L", self.load, allow_zero=True))

    @property
    def tau(self) -> float:
        return self.r * self.c

    @property
    def total(self) -> float:
        return (self.n + 1) * self.c + self.load

    @property
    def ratio(self) -> float:
        return self.load / self.c

    def with_load(self, load: float) -> "Ladder":
        return Ladder(self.n, self.r, self.c, load)

    # Frequency domain

    def _roots(self, frequency):
        """p = a - 1 and log b for the roots a, b = 1/a of the node recurrence, |b| < 1.

        p is found from p^2 = x(1 + p) with x = s tau, as x/2 + sqrt(x + x^2/4), whose two
        terms never cancel on the imaginary axis, so 1 - b = x/p keeps its digits at low
        frequency where b is within 1e-11 of one.
        """
        frequency = np.asarray(frequency, dtype=float)
        if np.any(~np.isfinite(frequency)) or np.any(frequency <= 0):
            raise LadderError(f"frequency {frequency!r} must be finite and above zero")
        x = 2j * np.pi * frequency * self.tau
        p = x / 2 + np.sqrt(x + x * x / 4)
        return x, p, -np.log1p(p)

    def _end_factor(self, p):
        """log rho, where V_k is proportional to b^k + rho b^(2n - k)."""
        ratio = self.ratio
        return np.log1p(-p * ratio) - np.log1p(p * (1 + ratio))

    def transfer(self, node: int, frequency):
        """V_node/V_0 in the stable form (b^k + rho b^(2n-k))/(1 + rho r^n), r = b^2."""
        if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= self.n:
            raise LadderError(f"node {node!r} is not a node of a ladder of {self.n} segments")
        x, p, log_b = self._roots(frequency)
        log_rho = self._end_factor(p)
        near = np.exp(node * log_b)
        far = np.exp(log_rho + (2 * self.n - node) * log_b)
        return (near + far) / (1 + np.exp(log_rho + 2 * self.n * log_b))

    def admittance(self, frequency):
        """Y_n = s c (1 + (1 - rho b^(2n-1))/(p (1 + rho r^n))), with the end load."""
        x, p, log_b = self._roots(frequency)
        log_rho = self._end_factor(p)
        lost = -np.expm1(log_rho + (2 * self.n - 1) * log_b)
        whole = 1 + np.exp(log_rho + 2 * self.n * log_b)
        s = 2j * np.pi * np.asarray(frequency, dtype=float)
        return s * self.c * (1 + lost / (p * whole))

    def capacitances(self) -> np.ndarray:
        """Capacitance of nodes 0 to n."""
        values = np.full(self.n + 1, self.c)
        values[-1] += self.load
        return values

    def moments(self, count: int = 3) -> list:
        """Coefficients y1, y2, y3 of Y(s) = y1 s + y2 s^2 + y3 s^3 + ...

        Node moments follow the RC-tree recursion h(q+1)_k = -sum_j R min(j, k) C_j h(q)_j,
        whose sum over j is a suffix sum folded by a prefix sum, and y(q+1) = sum_k C_k h(q)_k.
        """
        if isinstance(count, bool) or not isinstance(count, int) or count < 1:
            raise LadderError(f"moment count {count!r} must be a whole number of one or more")
        caps = self.capacitances()
        node = np.ones(self.n + 1)
        coefficients = []
        for _ in range(count):
            coefficients.append(float(np.dot(caps, node)))
            weights = caps * node
            beyond = np.cumsum(weights[::-1])[::-1]
            shared = np.concatenate(([0.0], np.cumsum(beyond[1:])))
            node = -self.r * shared
        return coefficients

    # Time domain

    @cached_property
    def modes(self) -> "Modes":
        return Modes(self)


class Modes:
    """Modal expansion of the ladder driven at node 0 by an ideal source.

    With V_k = u(t) - e_k(t), the lag e obeys M de/dt = -G e + M 1 du/dt, because G 1 is the
    head's own drive. In units of tau, M~^(-1/2) G~ M~^(-1/2) is symmetric tridiagonal.
    """

    def __init__(self, ladder: Ladder):
        self.ladder = ladder
        n, ratio = ladder.n, ladder.ratio
        mass = np.ones(n)
        mass[-1] += ratio
        diagonal = np.full(n, 2.0)
        diagonal[-1] = 1.0
        diagonal = diagonal / mass
        off = -1.0 / np.sqrt(mass[:-1] * mass[1:])
        rates, vectors = eigh_tridiagonal(diagonal, off)
        if np.any(rates <= 0):
            raise LadderError(f"ladder {ladder}: a mode has rate {rates.min():g}, not above zero")
        self.rates = rates / ladder.tau
        self.weights = vectors.T @ np.sqrt(mass)
        self.shapes = vectors / np.sqrt(mass)[:, None]

    def _amplitudes(self, time: float, t_w: float) -> np.ndarray:
        """Modal lags z_i(t)/(VDD/t_w), in seconds, for a unit ramp of full-rail time t_w."""
        time = _positive("time", time, allow_zero=True)
        during = min(time, t_w)
        amplitudes = self.weights * during * phi1(self.rates * during)
        if time > t_w:
            amplitudes = amplitudes * np.exp(-self.rates * (time - t_w))
        return amplitudes

    def charge(self, time: float, t_w: float) -> float:
        """Charge delivered by a unit ramp up to time, in coulombs per volt."""
        t_w = _positive("t_w", t_w)
        ladder = self.ladder
        drive = min(time, t_w) / t_w
        return ladder.total * drive - ladder.c * float(np.dot(self.weights,
                                                              self._amplitudes(time, t_w))) / t_w

    def current(self, time: float, t_w: float) -> float:
        """Head current of a unit ramp, in amperes per volt."""
        t_w = _positive("t_w", t_w)
        slope = 1.0 / t_w if time < t_w else 0.0
        amplitudes = self._amplitudes(time, t_w)
        return self.ladder.c * (slope + float(np.dot(self.weights * self.rates, amplitudes)) / t_w)

    def voltage(self, node: int, time: float, t_w: float) -> float:
        """Voltage of node under a unit ramp."""
        t_w = _positive("t_w", t_w)
        if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= self.ladder.n:
            raise LadderError(f"node {node!r} is not a node of a ladder of {self.ladder.n} segments")
        drive = min(time, t_w) / t_w
        if node == 0:
            return drive
        lag = float(np.dot(self.shapes[node - 1], self._amplitudes(time, t_w))) / t_w
        return drive - lag

    def crossing(self, node: int, level: float, t_w: float) -> float:
        """First time at which node reaches level (a share of the swing) under a unit ramp."""
        if not 0 < level < 1:
            raise LadderError(f"level {level!r} must lie between 0 and 1")
        t_w = _positive("t_w", t_w)
        if node == 0:
            return level * t_w
        upper = t_w
        for _ in range(DOUBLINGS):
            if self.voltage(node, upper, t_w) >= level:
                break
            upper *= 2
        else:
            raise LadderError(f"node {node} of {self.ladder} does not reach {level:g} of the "
                              f"swing within {upper:g} s")
        return brentq(lambda time: self.voltage(node, time, t_w) - level, 0.0, upper,
                      xtol=1e-9 * upper, rtol=1e-12, maxiter=200)

    def end_slew(self, t_w: float, low: float = 0.1, high: float = 0.9) -> float:
        """Time from low to high at the end node."""
        n = self.ladder.n
        return self.crossing(n, high, t_w) - self.crossing(n, low, t_w)


def effective_capacitance(ladder: Ladder, t_w: float) -> float:
    """Q(t_w)/VDD: the charge of the ideal ramp until it reaches its final value."""
    return ladder.modes.charge(t_w, t_w)


def window_capacitance(ladder: Ladder, t_w: float, tail: float) -> float:
    """Charge over VDD from the ramp's start until tail after its end."""
    tail = _positive("tail", tail, allow_zero=True)
    return ladder.modes.charge(t_w + tail, t_w)


# Nonlinear end

# Steps of the fixed-step integration: over the ramp, then over each stretch of the tail until
# the end node crosses 50 %, a stretch being twice the modal crossing and doubled while the end
# node has not crossed
RAMP_STEPS = 400
TAIL_STEPS = 2000
TAIL_STRETCHES = 8
END_SLACK = 1e-5


@dataclass(frozen=True)
class ChargeCurve:
    """Charge of an end load over its swing: q[k] coulombs per volt at k/steps of the swing."""
    charges: tuple

    def __post_init__(self):
        charges = self.charges
        if len(charges) < 2 or not all(
                not isinstance(value, bool) and isinstance(value, (int, float))
                and math.isfinite(value) for value in charges):
            raise LadderError(f"charge curve {charges!r} is not two or more finite values")
        if charges[0] != 0:
            raise LadderError(f"charge curve starts at {charges[0]!r}, not at zero")
        steps = np.diff(charges)
        if np.any(steps <= 0):
            where = int(np.argmax(steps <= 0)) + 1
            raise LadderError(f"charge curve is not rising at step {where} of {len(steps)} "
                              f"({charges[where - 1]:.6g} to {charges[where]:.6g})")

    @property
    def knots(self) -> np.ndarray:
        return np.linspace(0.0, 1.0, len(self.charges))

    @property
    def full(self) -> float:
        return float(self.charges[-1])

    def charge(self, swing):
        """Piecewise linear inside the curve, and on its end slopes outside it."""
        knots, charges = self.knots, np.asarray(self.charges)
        swing = np.asarray(swing, dtype=float)
        inside = np.interp(swing, knots, charges)
        below = charges[1] / knots[1] * swing
        above = charges[-1] + (charges[-1] - charges[-2]) / (knots[-1] - knots[-2]) * (swing - 1)
        return np.where(swing < 0, below, np.where(swing > 1, above, inside))


class CurveSolution:
    """The ladder driven by a unit ramp with a nonlinear end, by fixed-step BDF2.

    Each step is one linear solve, because only the end node is nonlinear: with every other
    node eliminated through a precomputed inverse, the end node's equation is a rising
    piecewise-linear function of its voltage and is solved on the curve's own pieces.
    """

    def __init__(self, ladder: Ladder, curve: ChargeCurve, t_w: float, keep=None):
        """keep names the nodes whose voltages are kept (every node by default), because a
        grid of points holds thousands of solutions at once."""
        if ladder.load:
            raise LadderError(f"ladder {ladder} already has a linear end load beside its curve")
        self.ladder, self.curve = ladder, curve
        self.t_w = _positive("t_w", t_w)
        n = ladder.n
        self.kept = list(range(n + 1)) if keep is None else sorted(set(keep) | {n})
        for node in self.kept:
            if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= n:
                raise LadderError(f"node {node!r} is not a node of a ladder of {n} segments")
        self._columns = [node - 1 for node in self.kept if node > 0]
        self.times = [0.0]
        self.states = [np.zeros(n)]
        self._kept_states = [self.states[-1][self._columns]]
        self._run(self.t_w / RAMP_STEPS, RAMP_STEPS)
        self.window_charge = self._stored(self.states[-1], 1.0)

        # the tail until the end node crosses 50 %
        linear = ladder.with_load(curve.full)
        stretch = 2 * linear.modes.crossing(n, 0.5, self.t_w)
        for _ in range(TAIL_STRETCHES):
            if self.states[-1][-1] >= 0.5:
                break
            self._run(stretch / TAIL_STEPS, TAIL_STEPS)
            stretch *= 2
        else:
            raise LadderError(f"ladder {ladder}: the end node does not cross 50 % within "
                              f"{TAIL_STRETCHES} stretches of the tail")
        self.times = np.asarray(self.times)
        columns = np.vstack(self._kept_states)
        if 0 in self.kept:
            columns = np.column_stack([self._drive(self.times), columns])
        self.voltages = columns
        self.states = None

    def _drive(self, time):
        return np.minimum(np.asarray(time) / self.t_w, 1.0)

    def _stored(self, state, head: float) -> float:
        return self.ladder.c * (head + float(np.sum(state))) + float(self.curve.charge(state[-1]))

    def _run(self, step: float, count: int) -> None:
        """count steps of BDF2 from the last state, the first of them backward Euler."""
        ladder, curve = self.ladder, self.curve
        n, c, g = ladder.n, ladder.c, 1.0 / ladder.r
        nominal = curve.full
        knots = [float(value) for value in curve.knots]
        charges = [float(value) for value in curve.charges]
        systems = {}
        for scale in (1.0 / step, 1.5 / step):

            # the inverse of the tridiagonal system from a banded solve, because a threaded
            # BLAS inverse of this size can take a hundred times longer on a busy machine
            banded = np.zeros((3, n))
            banded[0, 1:] = banded[2, :-1] = -g
            banded[1, :] = 2 * g + scale * c
            banded[1, -1] = g + scale * (c + nominal)
            inverse = solve_banded((1, 1), banded, np.eye(n))
            weight = float(inverse[-1, -1]) * scale

            # the end equation v + weight (q(v) - nominal v) = free, at the curve's knots
            base = [knot + weight * (charge - nominal * knot)
                    for knot, charge in zip(knots, charges)]
            systems[scale] = (inverse, inverse[:, -1].copy(), weight, base)
        previous = None
        start = self.times[-1]
        for number in range(1, count + 1):
            time = start + number * step
            state = self.states[-1]
            stored = c * state
            stored[-1] += self._charge_at(float(state[-1]), knots, charges)
            if previous is None:
                scale = 1.0 / step
                history = stored * scale
            else:
                scale = 1.5 / step
                history = (2 * stored - 0.5 * previous) / step
            inverse, end_column, weight, base = systems[scale]
            history[0] += g * min(time / self.t_w, 1.0)
            whole = inverse @ history
            end = self._end_voltage(float(whole[-1]), weight, nominal, knots, charges, base)
            fresh = whole - (self._charge_at(end, knots, charges) - nominal * end) * scale \
                * end_column
            fresh[-1] = end
            previous = stored
            self.times.append(time)
            self.states = [fresh]
            self._kept_states.append(fresh[self._columns])

    @staticmethod
    def _charge_at(volts: float, knots: list, charges: list) -> float:
        """The curve at one voltage, on its end slopes outside it."""
        right = min(max(bisect.bisect_right(knots, volts), 1), len(knots) - 1)
        left = right - 1
        slope = (charges[right] - charges[left]) / (knots[right] - knots[left])
        return charges[left] + slope * (volts - knots[left])

    @classmethod
    def _end_voltage(cls, free: float, weight: float, nominal: float, knots: list,
                     charges: list, base: list) -> float:
        """The end voltage v with v + weight (q(v) - nominal v) = free, which rises with v, so
        its piece is found among the knots and solved as a line."""
        right = min(max(bisect.bisect_right(base, free), 1), len(base) - 1)
        left = right - 1
        low, high = knots[left], knots[right]
        at_low, at_high = base[left], base[right]
        if free < base[0] or free > base[-1]:
            slope = (charges[right] - charges[left]) / (high - low)
            return (free - base[left]) / (1 + weight * (slope - nominal)) + low
        return low + (high - low) * (free - at_low) / (at_high - at_low)

    def _column(self, node: int) -> int:
        if node not in self.kept:
            raise LadderError(f"node {node} of {self.ladder} was not kept by the solution")
        return self.kept.index(node)

    def charge(self) -> float:
        """Charge delivered by the unit ramp until it ends, in coulombs per volt."""
        return self.window_charge

    def voltage(self, node: int, time: float) -> float:
        if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= self.ladder.n:
            raise LadderError(f"node {node!r} is not a node of a ladder of {self.ladder.n} segments")
        times = np.asarray(self.times)

        # a window end read from a deck's six-digit times can fall a rounding step past the end
        if not 0 <= time <= times[-1] * (1 + END_SLACK):
            raise LadderError(f"time {time:g} s lies outside the solution (0 to {times[-1]:g} s)")
        return float(np.interp(time, times, self.voltages[:, self._column(node)]))

    def crossing(self, node: int, level: float) -> float:
        if not 0 < level < 1:
            raise LadderError(f"level {level!r} must lie between 0 and 1")
        if isinstance(node, bool) or not isinstance(node, int) or not 0 <= node <= self.ladder.n:
            raise LadderError(f"node {node!r} is not a node of a ladder of {self.ladder.n} segments")
        if node == 0:
            return level * self.t_w
        column = self.voltages[:, self._column(node)]
        after = int(np.argmax(column >= level))
        if column[after] < level:
            raise LadderError(f"node {node} of {self.ladder} does not reach {level:g} of the "
                              f"swing within the solution")
        before = after - 1
        times = self.times
        share = (level - column[before]) / (column[after] - column[before])
        return times[before] + share * (times[after] - times[before])

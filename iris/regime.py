"""Regime rule of the RC long-chain paper"""

import math
import tomllib
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from iris import ROOT, IrisError

ACCEPTANCE = ROOT / "spec" / "acceptance.toml"

# The rule's step s is the direct run's transient step, fixed by count, and d is the window
STEPS_PER_WINDOW = 200
SHORT_KAPPA = 0.03

REGIMES = ("small", "same", "large")
METHODS = ("admittance", "lumped", "two_term", "two_term_moment", "two_node", "regime")
CLAIMS = {
    "small": ("admittance", "lumped", "two_term", "two_term_moment", "regime"),
    "same": ("admittance", "regime"),
    "large": ("admittance", "two_node", "regime"),
}
REGIME_METHOD = {"small": "two_term", "same": "admittance", "large": "two_node"}


def _section(path: Path) -> dict:
    try:
        section = tomllib.loads(Path(path).read_text())["effective_capacitance"]
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise IrisError(f"acceptance figures {path} are unreadable: {error}") from error
    except (KeyError, TypeError) as error:
        raise IrisError(f"acceptance figures {path} lack effective_capacitance {error}") from error
    if not isinstance(section, dict):
        raise IrisError(f"acceptance figures {path}: effective_capacitance is {section!r}, "
                        f"not a table")
    return section


def _number(value) -> bool:
    return not isinstance(value, bool) and isinstance(value, (int, float)) \
        and math.isfinite(value) and value > 0


@cache
def figures(path: Path = ACCEPTANCE) -> dict:
    """alpha and its sweep from the acceptance figures."""
    section = _section(path)
    try:
        alpha, sweep = section["alpha"], section["alpha_sweep"]
    except KeyError as error:
        raise IrisError(f"acceptance figures {path} lack effective_capacitance {error}") from error
    if not isinstance(sweep, list) or not sweep:
        raise IrisError(f"acceptance figures {path}: alpha_sweep is {sweep!r}, not a list")
    if not _number(alpha):
        raise IrisError(f"acceptance figures {path}: [effective_capacitance] alpha is {alpha!r}, "
                        f"it must be a finite number above zero")
    for value in sweep:
        if not _number(value):
            raise IrisError(f"acceptance figures {path}: [effective_capacitance] alpha_sweep "
                            f"holds {value!r}, every alpha must be a finite number above zero")
    if alpha not in sweep:
        raise IrisError(f"acceptance figures {path}: alpha {alpha} is not in its sweep {sweep}")
    return {"alpha": float(alpha), "sweep": tuple(float(value) for value in sweep)}


@cache
def segments(path: Path = ACCEPTANCE) -> tuple[int, int]:
    """The least and greatest n of a study ladder from the acceptance figures."""
    section = _section(path)
    bounds = []
    for key in ("segments_min", "segments_max"):
        value = section.get(key)
        if isinstance(value, bool) or not isinstance(value, int) or value < 1:
            raise IrisError(f"acceptance figures {path}: [effective_capacitance] {key} is "
                            f"{value!r}, it must be a whole number above zero")
        bounds.append(value)
    if bounds[0] > bounds[1]:
        raise IrisError(f"acceptance figures {path}: [effective_capacitance] segments_min "
                        f"{bounds[0]} lies above segments_max {bounds[1]}")
    return bounds[0], bounds[1]


def _positive(name: str, value) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not value > 0 \
            or value == float("inf"):
        raise IrisError(f"{name} is {value!r}, it must be a finite number above zero")
    return float(value)


def classify(tau: float, t_w: float, alpha: float | None = None) -> str:
    """small when tau < s/alpha, large when tau > alpha d, same order between."""
    tau = _positive("tau", tau)
    t_w = _positive("t_w", t_w)
    alpha = _positive("alpha", figures()["alpha"] if alpha is None else alpha)
    step, elapsed = t_w / STEPS_PER_WINDOW, t_w
    if tau < step / alpha:
        return "small"
    if tau > alpha * elapsed:
        return "large"
    return "same"


def chain_tau(n: int, tau: float) -> float:
    """The chain's own Elmore time constant n(n + 1)tau/2."""
    return n * (n + 1) * tau / 2


def kappa(n: int, tau: float, t_w: float) -> float:
    """The chain's Elmore delay over the ramp's full-rail time."""
    return chain_tau(n, _positive("tau", tau)) / _positive("t_w", t_w)


def route_class(value: float) -> str:
    return "short" if value < SHORT_KAPPA else "long"


@dataclass(frozen=True)
class Judgement:
    regime: str
    claims: tuple
    method: str
    chain_regime: str
    chain_claims: tuple
    kappa: float
    route: str

    def claimed(self, method: str) -> bool:
        if method not in METHODS:
            raise IrisError(f"method {method!r} is not one of {', '.join(METHODS)}")
        return method in self.claims


def judge(n: int, tau: float, t_w: float, alpha: float | None = None) -> Judgement:
    """The rule on one segment, the same rule on the chain, and the route class."""
    if isinstance(n, bool) or not isinstance(n, int) or n < 1:
        raise IrisError(f"n is {n!r}, it must be a whole number of one or more")
    regime = classify(tau, t_w, alpha)
    chain = classify(chain_tau(n, tau), t_w, alpha)
    value = kappa(n, tau, t_w)
    return Judgement(regime, CLAIMS[regime], REGIME_METHOD[regime], chain, CLAIMS[chain],
                     value, route_class(value))


def sweep(n: int, tau: float, t_w: float) -> dict:
    """The segment and chain regimes at every alpha of the sweep."""
    judged = {alpha: judge(n, tau, t_w, alpha) for alpha in figures()["sweep"]}
    return {alpha: (judgement.regime, judgement.chain_regime) for alpha, judgement in judged.items()}

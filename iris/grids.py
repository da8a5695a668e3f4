"""Ladder grids of the study"""

import os
import re
from dataclasses import dataclass
from pathlib import Path

from iris import IrisError

DESIGN_SEGMENTS = (4, 8, 16, 32, 64, 128)
DESIGN_TAUS = (1e-17, 1e-15, 1e-13, 1e-11, 1e-10, 3e-9)
DESIGN_SLEWS_PS = (10, 20, 40, 80)
ROUTE_LAYERS = ("M2", "M3")
ROUTE_LENGTHS_UM = (20, 50, 100, 200)
EDGES = ("rise", "fall")

# A point given by tau alone: one micron of M2, or 2 fF from 1e-10 s up, where C_eff is close
# to the head capacitor and 0.1845 fF would put the 0.05 fF floor at 27 % of it
WIRE_C = 0.1845e-15
SLOW_C = 2e-15
SLOW_TAU = 1e-10


def segment_capacitance(tau: float) -> float:
    return SLOW_C if tau >= SLOW_TAU else WIRE_C


def layer_rc(layer: str, platform: Path | None = None) -> tuple[float, float]:
    """Resistance (ohm/um) and capacitance (F/um) of a layer from the flow's setRC.tcl."""
    if platform is None:
        home = os.environ.get("FLOW_HOME")
        if not home:
            raise IrisError("FLOW_HOME is not set, so the route layers cannot be read")
        platform = Path(home) / "platforms" / "asap7"
    path = Path(platform) / "setRC.tcl"
    try:
        text = path.read_text()
    except OSError as error:
        raise IrisError(f"{path} is unreadable: {error.strerror or error}") from error
    pattern = (rf"^\s*set_layer_rc\s+-layer\s+{re.escape(layer)}\s+-resistance\s+(\S+)"
               rf"\s+-capacitance\s+(\S+)\s*$")
    found = re.findall(pattern, text, re.M)
    if len(found) != 1:
        raise IrisError(f"{path}: {len(found)} set_layer_rc lines for layer {layer}, not one")
    try:
        kohm, femtofarad = (float(value) for value in found[0])
    except ValueError as error:
        raise IrisError(f"{path}: layer {layer} has an unreadable value ({error})") from error
    if not (kohm > 0 and femtofarad > 0):
        raise IrisError(f"{path}: layer {layer} has R {kohm} and C {femtofarad}, not above zero")

    # the platform gives kohm and fF per micron, the units of its libraries
    return kohm * 1e3, femtofarad * 1e-15


@dataclass(frozen=True)
class Route:
    label: str
    n: int
    r: float
    c: float


def route(layer: str, length_um: float, n: int) -> Route:
    """n segments of length/n, each with its share of the wire's R and C."""
    ohm, farad = layer_rc(layer)
    return Route(f"{layer} {length_um:g} um", n, ohm * length_um / n, farad * length_um / n)


def tau_route(tau: float, n: int) -> Route:
    c = segment_capacitance(tau)
    return Route(f"tau {tau:g} s", n, tau / c, c)


def design_routes() -> list:
    """Every ladder of the design grid: each n at each tau and each metal route."""
    routes = []
    for n in DESIGN_SEGMENTS:
        routes += [tau_route(tau, n) for tau in DESIGN_TAUS]
        routes += [route(layer, length, n) for layer in ROUTE_LAYERS for length in ROUTE_LENGTHS_UM]
    return routes

"""Boundary check"""

import math
from pathlib import Path

from iris import IrisError, boundary, loads, pincap, regime
from iris import pending as pending_list
from iris.acceptance import acceptance
from iris.checks import dcalc
from iris.ladder import Ladder

HAND_TOLERANCE = 1e-6
WRITTEN_FF = 1e-6
STA_SLEW_PS = 0.01


def pending_rows(path: Path) -> dict:
    """The boundary rows of the pending list, (macro, method, corner) to reason. A row of what
    a tool cannot serve stands beside the options, as its reason says."""
    return {row.parts: row.reason for row in pending_list.family_rows(path, "boundary")
            if not row.tool}


def hand_values(n: int, r: float, c: float, load: float, t_w: float) -> dict:
    """lumped and two_term by hand: (n + 1)C + C_L, and the same less n(n + 1)RC^2/(2 t_w)."""
    total = (n + 1) * c + load
    return {"lumped": total, "two_term": total - n * (n + 1) * r * c * c / (2 * t_w)}


def hand_problems(macro: boundary.Macro, pin: str, chain, model: boundary.PinModel,
                  slews: list) -> list:
    """Each method's closed form against the model's own value, at every slew given."""
    problems = []
    for slew in sorted({boundary.slew_key(slew) for slew in slews}):
        t_w = model.t_w(slew)
        for edge in pincap.EDGES:
            load = model.end_loads[edge].at(slew)
            expected = hand_values(chain.n, chain.r, chain.c, load, t_w)
            ladder = Ladder(chain.n, chain.r, chain.c, load)
            for method, value in expected.items():

                # the formula itself, and the estimate where it is above zero and so given
                given = [("formula", loads.FORMULAS[method](ladder, t_w))]
                found = model.estimate(method, edge, slew)
                if not isinstance(found, str):
                    given.append(("estimate", found.c_eff))
                for kind, result in given:
                    if abs(result - value) > HAND_TOLERANCE * abs(value):
                        problems.append(
                            f"{macro.name}/{pin} {method} {edge} at {slew:.2f} ps: the model's "
                            f"{kind} gives {result * 1e15:.6f} fF, the hand calculation from "
                            f"n = {chain.n}, R = {chain.r:.6g} ohm, C = {chain.c * 1e15:.6g} fF "
                            f"and C_L = {load * 1e15:.6f} fF gives {value * 1e15:.6f} fF")
    return problems


def _number(value, where: str) -> float:
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise IrisError(f"{where} is {value!r}, not a number")
    return float(value)


def option_problems(name: str, method: str, corner: str, option: dict) -> list:
    """A written option's values against its direct runs, from the stored results."""
    problems = []
    for pin_name, pin in option["pins"].items():
        where = f"{name}/{method}/{corner} {pin_name}"
        slew = _number(pin.get("slew_ps"), f"{where} design slew")
        for edge in pincap.EDGES:
            value = _number(pin["c_eff_ff"][edge], f"{where} {edge} value")
            direct = _number(pin["direct_ff"][edge], f"{where} {edge} direct run")
            if abs(value - direct) > boundary.bound_ff(direct):
                problems.append(f"{where} {edge}: {value:.4f} fF against {direct:.4f} fF "
                                f"direct at its design slew {slew:.2f} ps")
            low = pin["low_ff"][edge]
            at_sta = _number(low["direct_ff"], f"{where} {edge} direct run at OpenSTA's slew")
            if at_sta - value > boundary.bound_ff(at_sta):
                problems.append(f"{where} {edge}: {value:.4f} fF lies {at_sta - value:.4f} fF "
                                f"below the direct run at OpenSTA's {low['slew_ps']:.2f} ps")
    return problems


def claim_problems(macro: boundary.Macro, corner: str, pin: str, chain, model, slews) -> list:
    problems = []
    for slew in sorted(set(slews)):
        judged = regime.judge(chain.n, chain.r * chain.c, model.t_w(slew))
        if (judged.regime, judged.route) != (macro.regime, macro.route_class):
            problems.append(f"{macro.name}/{pin} at {corner}, {slew:.2f} ps: the rule finds "
                            f"{judged.regime} and a {judged.route} route (kappa "
                            f"{judged.kappa:.4g}), the macro claims {macro.regime} and "
                            f"{macro.route_class}")
    return problems


def library_problems(path: Path, macro: boundary.Macro, option: dict,
                     seq_lib: Path | None = None, macro_arcs: dict | None = None) -> list:
    """The written library against the option's stored values, and each pin wired straight to
    the sinks against the sum of their per-cell values."""
    from liberty.parser import parse_liberty
    if not path.is_file():
        return [f"{path} is missing, but the option is written"]
    try:
        library = parse_liberty(path.read_text())
        cells = {str(cell.args[0]): cell for cell in library.get_groups("cell")}
    except Exception as error:
        return [f"{path} is unreadable: {error}"]
    if list(cells) != [macro.cell]:
        return [f"{path} holds cells {list(cells)}, not {macro.cell} alone"]
    pins = {str(pin.args[0]): pin for pin in cells[macro.cell].get_groups("pin")}
    problems = []
    for route in macro.routes:
        stored = option["pins"][route.pin]
        if route.pin not in pins:
            problems.append(f"{path}: no pin {route.pin}")
            continue
        pin = pins[route.pin]
        try:
            written = {edge: float(pin[f"{edge}_capacitance"]) for edge in pincap.EDGES}
            limit = float(pin["max_transition"])
        except (TypeError, ValueError) as error:
            problems.append(f"{path}: {route.pin} lacks a value: {error}")
            continue
        for edge in pincap.EDGES:
            if abs(written[edge] - stored["c_eff_ff"][edge]) > WRITTEN_FF:
                problems.append(f"{path}: {route.pin} {edge}_capacitance {written[edge]} differs "
                                f"from the stage's {stored['c_eff_ff'][edge]:.6f} fF")
        if abs(limit - boundary.round_up(stored["slew_ps"])) > 1e-9:
            problems.append(f"{path}: {route.pin} max_transition {limit} is not the design slew "
                            f"{stored['slew_ps']:.4f} ps rounded up")
    tables = timing_tables(path)
    expected_keys = set()
    for key, entry in (macro_arcs or {}).items():
        for name, rows in entry["tables"].items():
            where = (macro.cell, entry["pin"], entry["related"], name)
            expected_keys.add(where)
            if where not in tables:
                problems.append(f"{path}: no {name} of {entry['related']} to {entry['pin']}")
                continue
            slews, loads, values = tables[where]
            if slews != entry["slews_ps"] or loads != entry["loads_ff"] or any(
                    abs(ours - theirs) > 1e-3 * max(1.0, abs(theirs))
                    for row, stored in zip(values, rows) for ours, theirs in zip(row, stored)):
                problems.append(f"{path}: {name} of {entry['related']} to {entry['pin']} is not "
                                f"the stage's table")
    extra = sorted(set(tables) - expected_keys)
    if extra:
        problems.append(f"{path}: timing tables that the stage did not measure: {extra[0]}")
    if seq_lib is None:
        return problems
    for expected in boundary.direct_pins(macro, seq_lib):
        pin = pins.get(expected["name"])
        if pin is None:
            problems.append(f"{path}: no pin {expected['name']}")
            continue
        for key, edge in (("rise", "rise_capacitance"), ("fall", "fall_capacitance")):
            try:
                written = float(pin[edge])
            except (TypeError, ValueError):
                problems.append(f"{path}: {expected['name']} lacks {edge}")
                continue
            if abs(written - float(expected[key])) > WRITTEN_FF:
                problems.append(f"{path}: {expected['name']} {edge} {written} is not the sum "
                                f"{expected[key]} fF of its sinks in {seq_lib}")
    return problems


def yosys_problems(path: Path) -> list:
    """Yosys reads the library with no warning."""
    import subprocess
    try:
        done = subprocess.run(["yosys", "-p", f'read_liberty -lib "{Path(path).resolve()}"'],
                              capture_output=True, text=True)
    except OSError as error:
        return [f"{path}: Yosys cannot run: {error}"]
    text = done.stdout + done.stderr
    said = [line for line in text.splitlines() if "warning" in line.lower()
            or line.startswith("ERROR")]
    if done.returncode != 0 or said:
        return [f"{path}: Yosys read_liberty exits {done.returncode}"
                + (f" and says {said[0].strip()}" if said else "")]
    return []


def sta_problems(path: Path, macro: boundary.Macro, option: dict, driver_lib: Path) -> list:
    """OpenSTA's slew at each boundary pin, driven by the macro's driver, against the pin's
    max_transition and against the slew whose direct run the stage made."""
    routed = [route.pin for route in macro.routes]
    verilog = dcalc.netlist(dcalc.read_boundary(path), routed, macro.driver)
    sdc = "\n".join(f"set_input_transition {macro.driver_slew_ps:.6g} [get_ports in_{pin}]"
                    for pin in routed) + "\n"
    pins = [f"{dcalc.INSTANCE}/{pin}" for pin in routed]
    found, _ = boundary.run_sta([driver_lib, path], verilog, dcalc.TOP, sdc, pins)
    slews = {pin: found[f"{dcalc.INSTANCE}/{pin}"] for pin in routed}
    problems = []
    for pin in routed:
        stored = option["pins"][pin]
        limit = boundary.round_up(stored["slew_ps"])
        for index, edge in enumerate(pincap.EDGES):
            slew = slews[pin][index]
            if slew > limit:
                problems.append(f"{path}: OpenSTA's {edge} slew {slew:.3f} ps at {pin} passes "
                                f"its max_transition {limit:.1f} ps")
            if abs(slew - stored["sta_slew_ps"][edge]) > STA_SLEW_PS:
                problems.append(f"{path}: OpenSTA's {edge} slew {slew:.3f} ps at {pin} is not "
                                f"the {stored['sta_slew_ps'][edge]:.3f} ps of the stage's "
                                f"direct run")
    return problems


def run(corners: list, lib_dir: Path, build: Path, pending: Path, drivers: Path,
        progress=None, grid: str = "full") -> tuple[list, list]:
    """Lines of the report and the problems, over every macro and option at each corner."""
    say = progress or (lambda text: None)
    lines, problems = [], []
    listed = pending_rows(pending)
    seen = set()
    for corner in corners:
        data = boundary.read_results(build, corner, grid)
        for macro in boundary.load_macros():
            if macro.name not in data["macros"]:
                problems.append(f"{corner}: the results hold no macro {macro.name}; run iris "
                                f"boundary --macros {macro.name} --corner {corner}")
                continue
            entry = data["macros"][macro.name]
            options = entry.get("options")
            claimed = boundary.claimed_methods(macro)
            if not isinstance(options, dict) or sorted(options) != sorted(claimed):
                problems.append(f"{macro.name} at {corner}: the results hold options "
                                f"{sorted(options or [])}, not the claimed {sorted(claimed)}")
                continue
            driver_lib = Path(drivers) / f"iris_drivers_{corner}.lib"
            for route in macro.routes:
                chain = boundary.read_route(macro, route, build)
                model = boundary.pin_model(macro, route, chain, corner, build)
                slews = []
                for method, option in options.items():
                    pin = option["pins"].get(route.pin)
                    if pin is None:
                        problems.append(f"{macro.name}/{method}/{corner}: no pin {route.pin}")
                        continue
                    counted = (pin.get("n"), pin.get("r_ohm"), pin.get("c_f"))
                    if counted[0] != chain.n or not all(
                            isinstance(value, float) and math.isclose(value, ours, rel_tol=1e-12)
                            for value, ours in zip(counted[1:], (chain.r, chain.c))):
                        problems.append(f"{macro.name}/{method}/{corner} {route.pin}: the "
                                        f"results count {counted}, the detector "
                                        f"{(chain.n, chain.r, chain.c)}")
                    for key in ("slew_ps", "at_admittance_slew_ps"):
                        if pin.get(key) is not None:
                            slews.append(_number(pin[key], f"{macro.name} {route.pin} {key}"))
                if not slews:
                    problems.append(f"{macro.name}/{route.pin} at {corner}: no option has a "
                                    f"design slew, so nothing is judged")
                problems += hand_problems(macro, route.pin, chain, model, slews)
                problems += claim_problems(macro, corner, route.pin, chain, model, slews)
                say(f"{macro.name}/{route.pin} at {corner}: hand calculations and claim at "
                    f"{len(set(slews))} slews")
            for method, option in options.items():
                key = (macro.name, method, corner)
                seen.add(key)
                path = boundary.library_path(lib_dir, macro.name, method, corner)
                if option.get("written") is True:
                    found = option_problems(macro.name, method, corner, option)
                    found += library_problems(path, macro, option,
                                              Path(drivers) / f"iris_seq_{corner}.lib",
                                              entry.get("arcs"))
                    if not found:
                        found += sta_problems(path, macro, option, driver_lib)
                        found += yosys_problems(path)
                    problems += found
                    if key in listed:
                        problems.append(f"boundary:{macro.name}/{method}/{corner} is listed, but "
                                        f"the option is written (the row is stale)")
                    excess = []
                    for name, pin in option["pins"].items():
                        low = pin.get("low_ff", {})
                        if low:
                            edge = min(low, key=lambda edge: low[edge]["slew_ps"])
                            excess.append(f"{name} {edge} {low[edge]['excess_ff']:+.4f} fF at "
                                          f"{low[edge]['slew_ps']:.2f} ps")
                    lines.append(f"{macro.name}/{method}/{corner}: written, "
                                 f"{'FAIL' if found else 'pass'}; faster edge's excess: "
                                 f"{', '.join(excess)}")
                elif option.get("written") is False:
                    if path.exists():
                        problems.append(f"{path} exists, but the option is left out")
                    if key not in listed:
                        problems.append(f"boundary:{macro.name}/{method}/{corner} is left out "
                                        f"({option['reasons'][0]}) and not on the pending list")
                    lines.append(f"{macro.name}/{method}/{corner}: left out, listed")
                else:
                    problems.append(f"{macro.name}/{method}/{corner}: the results do not say "
                                    f"whether the option is written")
    if SECOND_CORNER in corners:
        data = boundary.read_results(build, SECOND_CORNER, grid)
        admittance = data["macros"].get(SECOND_MACRO, {}).get("options", {}).get("admittance")
        if isinstance(admittance, dict) and SECOND_PIN in admittance.get("pins", {}):
            found_lines, found = second_run_problems(build, data)
            lines += found_lines
            problems += found
        else:
            problems.append(f"{SECOND_CORNER}: the results hold no admittance option of "
                            f"{SECOND_MACRO}/{SECOND_PIN}, so its second run is not made")
    for key in listed:
        if key[2] in corners and key not in seen:
            problems.append(f"boundary:{'/'.join(key)} is listed, but no such option was judged")
    return lines, problems


# Committed libraries against the ones just built

COMMITTED_SHARE = 0.005


def boundary_pins(path: Path) -> dict:
    """Rise and fall capacitance and max_transition of each routed pin of a boundary library."""
    library = dcalc.read_boundary(path)
    if not library["boundary"]:
        raise IrisError(f"{path} has no boundary pin")
    return {f"{library['cell']}/{pin}": (library["inputs"][pin]["rise"],
                                         library["inputs"][pin]["fall"],
                                         library["inputs"][pin]["max_transition"])
            for pin in library["boundary"]}


def timing_tables(path: Path) -> dict:
    """Every table of every timing group of a library: (cell, pin, related, table) to its
    indexes and values."""
    from liberty.parser import parse_liberty
    numbers = lambda text: [float(word) for word in str(text).strip('"').split(",")]
    found = {}
    try:
        library = parse_liberty(Path(path).read_text())
        for cell in library.get_groups("cell"):
            for pin in cell.get_groups("pin"):
                for timing in pin.get_groups("timing"):
                    related = str(timing["related_pin"]).strip('"')
                    for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
                        for table in timing.get_groups(name):
                            found[(str(cell.args[0]), str(pin.args[0]), related, name)] = (
                                numbers(table["index_1"][0]), numbers(table["index_2"][0]),
                                [numbers(row) for row in table["values"]])
    except Exception as error:
        raise IrisError(f"{path} is unreadable: {error}") from error
    return found


def arc_problems(name: str, built: dict, committed: dict) -> list:
    """Each point of a built table against the committed table at the same slew and load,
    within 5 % or 2 ps; every built point must be a grid point of the committed table."""
    share = acceptance("arcs", "error_pct") / 100
    floor_ps = acceptance("arcs", "error_ps")
    problems = []
    if sorted(built) != sorted(committed):
        return [f"{name}: built timing tables {sorted(built)}, committed {sorted(committed)}"]
    for key, (slews, loads, values) in built.items():
        theirs_slews, theirs_loads, theirs = committed[key]
        for i, slew in enumerate(slews):
            for j, load in enumerate(loads):
                if slew not in theirs_slews or load not in theirs_loads:
                    problems.append(f"{name} {'/'.join(key)}: {slew:g} ps and {load:g} fF is not a "
                                    f"point of the committed table")
                    continue
                ours = values[i][j]
                kept = theirs[theirs_slews.index(slew)][theirs_loads.index(load)]
                if abs(kept - ours) > max(share * abs(ours), floor_ps):
                    problems.append(f"{name} {'/'.join(key)} at {slew:g} ps and {load:g} fF: "
                                    f"committed {kept:g} ps, built {ours:g} ps")
    return problems


def committed_problems(built: Path, committed: Path, corners: list) -> list:
    """Each committed boundary library against the one just built: the same files and pins,
    each capacitance within 0.5 %, as the pin check holds committed values to fresh records,
    and each max_transition within one step."""
    problems = []
    for corner in corners:
        names = {path.name for folder in (built, committed)
                 for path in Path(folder).glob(f"iris_boundary_*_{corner}.lib")}
        if not names:
            problems.append(f"no boundary library at {corner} in {built} or {committed}")
        for name in sorted(names):
            new, old = Path(built) / name, Path(committed) / name
            if not new.exists() or not old.exists():
                problems.append(f"{name} is {'built' if new.exists() else 'committed'} but not "
                                f"{'committed' if new.exists() else 'built'}")
                continue
            fresh, written = boundary_pins(new), boundary_pins(old)
            if sorted(fresh) != sorted(written):
                problems.append(f"{name}: committed pins {sorted(written)}, built {sorted(fresh)}")
                continue
            problems += arc_problems(name, timing_tables(new), timing_tables(old))
            for pin, values in fresh.items():
                for label, ours, theirs in zip(("rise", "fall"), values[:2], written[pin][:2]):
                    if abs(theirs / ours - 1) > COMMITTED_SHARE:
                        problems.append(f"{name} {pin}: committed {label} {theirs} fF, built "
                                        f"{ours} fF, more than 0.5 % apart")
                if abs(values[2] - written[pin][2]) > boundary.SLEW_STEP_PS + 1e-9:
                    problems.append(f"{name} {pin}: committed max_transition {written[pin][2]} "
                                    f"ps, built {values[2]} ps")
    return problems


# A second simulation of one direct run

SECOND_MACRO, SECOND_PIN, SECOND_CORNER = "resistive", "D", "tt"
SECOND_SHARE = 0.005


def second_run_deck(build: Path, option: dict, edge: str):
    """The resistive macro's own netlist, as signoff reads it, driven on D by an ideal ramp at
    the admittance option's design slew, with every other input held low. Behind the first
    200 kohm the latch barely moves inside the window, so its state does not matter here."""
    from iris import kit, study
    from iris.run import OPTIONS, Deck, Point
    macro = boundary.load_macro(SECOND_MACRO)
    corner = pincap.Corner.from_kit(SECOND_CORNER, kit.flavour_of(macro.sinks[0].cell))
    netlist = Path(build) / "macros" / f"{macro.name}.sp"
    if not netlist.is_file():
        raise IrisError(f"{netlist} is missing; run iris boundary first")
    inputs, outputs = macro.ports()
    slew = option["pins"][SECOND_PIN]["slew_ps"]
    t_w = slew / (corner.slew_high - corner.slew_low) * 1e-12
    t0 = pincap.START_PS * 1e-12
    rise = edge == "rise"
    text = study.TEMPLATES.get_template("boundary_second.sp").render(
        cell=macro.cell, pin=SECOND_PIN, corner=corner.name, model_card=corner.model_card,
        netlist=netlist.resolve(), options=OPTIONS, temp=f"{corner.temp:.6g}",
        vdd=f"{corner.vdd:.6g}", start=f"{0 if rise else corner.vdd:.6g}",
        end=f"{corner.vdd if rise else 0:.6g}", t0=f"{t0:.6g}", t1=f"{t0 + t_w:.6g}",
        step=f"{t_w / study.HEAD_STEPS:.6g}",
        held=[(port, 0) for port in inputs if port != SECOND_PIN], ports=inputs + outputs)
    point = Point(1, f"{slew:.2f} ps {edge}", t0 + t_w, ["qhead", "i0"])
    files = [path for path in (corner.osdi, corner.model_card, netlist) if path]
    return Deck(name=f"boundary_second/{corner.name}/{macro.name}/{edge}", text=text,
                inputs=files, points=[point], osdi=corner.osdi,
                meta={"t_w": t_w, "vdd": corner.vdd, "sign": -1.0 if rise else 1.0})


def second_run_problems(build: Path, data: dict) -> tuple[list, list]:
    """The stage's direct run of resistive D against the second deck, both edges, within
    0.5 %."""
    from iris.run import run_decks
    option = data["macros"][SECOND_MACRO]["options"]["admittance"]
    pin = option["pins"][SECOND_PIN]
    if pin.get("slew_ps") is None:
        return [], [f"{SECOND_MACRO}/{SECOND_PIN} at {SECOND_CORNER}: the admittance option has "
                    f"no design slew for the second run"]
    decks = [second_run_deck(build, option, edge) for edge in pincap.EDGES]
    lines, problems = [], []
    for deck, edge, result in zip(decks, pincap.EDGES, run_decks(decks, build, 1,
                                                                 keep_going=True)):
        if "failed" in result:
            problems.append(f"second run of {SECOND_MACRO}/{SECOND_PIN} {edge}: {result['failed']}")
            continue
        head = result["points"][1]
        meta = deck.meta
        value = meta["sign"] * (head["qhead"] - head["i0"] * meta["t_w"]) / meta["vdd"] * 1e15
        direct = pin["direct_ff"][edge]
        lines.append(f"second run {SECOND_MACRO}/{SECOND_PIN} {edge} at {SECOND_CORNER}, "
                     f"{pin['slew_ps']:.2f} ps: {value:.6f} fF, the stage's direct run "
                     f"{direct:.6f} fF")
        if not abs(value / direct - 1) <= SECOND_SHARE:
            problems.append(f"{SECOND_MACRO}/{SECOND_PIN} {edge} at {SECOND_CORNER}: the stage's "
                            f"direct run {direct:.6f} fF and the second run {value:.6f} fF are "
                            f"more than 0.5 % apart")
    return lines, problems

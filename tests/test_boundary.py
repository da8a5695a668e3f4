"""Macro boundary"""

import math
from pathlib import Path

import pytest

from iris import IrisError, boundary, grids, loads
from iris.checks import boundary as check

CASES = Path(__file__).parent / "cases" / "macros"
SHORT = CASES / "short.toml"


def write_macro_file(folder: Path, text: str, name: str = "trial") -> str:
    (folder / f"{name}.toml").write_text(text)
    return name


def short_text(**changes) -> str:
    text = SHORT.read_text()
    for old, new in changes.items():
        assert old in text
        text = text.replace(old, new)
    return text


# Macro files

def test_the_three_macros_load_with_their_ports():
    macros = {macro.name: macro for macro in boundary.load_macros()}
    assert macros["short"].ports() == (["D", "ENA", "CLK", "SE"], ["QN", "GCLK"])
    assert macros["long"].ports() == (["CLK", "SETN", "D", "CLK2", "RESETN"], ["QN", "QN2"])
    assert macros["resistive"].ports() == (["D", "CLK"], ["Q"])
    assert (macros["resistive"].regime, macros["resistive"].route_class) == ("large", "long")


@pytest.mark.parametrize("segments,good", [(3, False), (4, True), (128, True), (129, False)])
def test_segments_just_past_each_end_are_refused(tmp_path, segments, good):
    name = write_macro_file(tmp_path, short_text(**{"segments = 24": f"segments = {segments}"}))
    if good:
        assert boundary.load_macro(name, tmp_path).routes[0].segments == segments
    else:
        with pytest.raises(IrisError, match="segments is"):
            boundary.load_macro(name, tmp_path)


@pytest.mark.parametrize("change,says", [
    ({'cell = "iris_short"': 'cell = "iris_short"\ncolour = "red"'}, "unknown key colour"),
    ({'pins = { CLK = "CLK", QN = "QN" }': 'pins = { CLK = "CLK" }'}, "pin QN of sink flop"),
    ({'pins = { CLK = "CLK", QN = "QN" }': 'pins = { CLK = "CLK", QN = "QN", D = "DX" }'},
     "also wired"),
    ({'to = "flop/D"': 'to = "flop/QN"'}, "not SINK/INPUT"),
    ({'layer = "M2"\nlength_um = 6': 'layer = "M9"\nlength_um = 6'}, "layer M9"),
    ({"length_um = 6": "length_um = -6"}, "above zero"),
    ({'regime = "small"': 'regime = "tiny"'}, "needs a regime"),
])
def test_a_wrong_macro_file_is_refused_by_name(tmp_path, change, says):
    name = write_macro_file(tmp_path, short_text(**change))
    with pytest.raises(IrisError, match=says):
        boundary.load_macro(name, tmp_path)


def test_a_missing_or_garbled_macro_file_fails(tmp_path):
    with pytest.raises(IrisError, match="not found"):
        boundary.load_macro("nothing", tmp_path)
    name = write_macro_file(tmp_path, "cell = [")
    with pytest.raises(IrisError, match="unreadable"):
        boundary.load_macro(name, tmp_path)


# Routes

def test_route_netlist_holds_the_layer_share_of_r_and_c(tmp_path):
    macro = boundary.load_macro("short")
    route = macro.routes[0]
    text = boundary.route_text(macro, route)
    resistors = [line for line in text.splitlines() if line.startswith("r")]
    capacitors = [line for line in text.splitlines() if line.startswith("c")]
    assert len(resistors) == 24 and len(capacitors) == 25
    ohm_per_um, farad_per_um = grids.layer_rc("M2")

    # 6 um in 24 segments: a quarter micron each
    assert math.isclose(float(resistors[0].split()[3]), ohm_per_um * 0.25, rel_tol=1e-9)
    assert math.isclose(float(capacitors[-1].split()[3]), farad_per_um * 0.25, rel_tol=1e-9)
    path = tmp_path / "macros" / "routes" / "short_D.sp"
    path.parent.mkdir(parents=True)
    path.write_text(text)
    chain = boundary.read_route(macro, route, tmp_path)
    assert (chain.n, chain.head, chain.end) == (24, "D", "D_24")
    assert math.isclose(chain.r, ohm_per_um * 0.25, rel_tol=1e-9)


def test_a_tapped_route_stops_the_build_by_name(tmp_path):
    macro = boundary.load_macro("tapped")
    with pytest.raises(IrisError, match="macro tapped: route D refused: node D_4 also holds "
                                        "the gate of mtap"):
        boundary.write_macro(macro, tmp_path)


# Design slews

class FakeLoad:
    def __init__(self, value):
        self.values = [value]

    def at(self, slew_ps):
        return self.values[0]


class FakeModel:
    """C(S) in fF from a function, on a pin of the short macro."""

    def __init__(self, function, total=20.0):
        self.function, self.total = function, total
        self.macro = boundary.load_macro("short")
        self.route = self.macro.routes[0]
        self.corner = type("Corner", (), {"name": "tt"})()

    def c_eff(self, method, edge, slew_ps):
        value = self.function(slew_ps)
        return value if value > 0 else "C_eff is not above zero"

    def total_ff(self, edge):
        return self.total


class FakeDriver:
    """Slew in ps = base + gain * C, on both edges."""
    index_ps = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)

    def __init__(self, base=5.0, gain=4.0):
        self.base, self.gain, self.calls = base, gain, 0

    def slews(self, loads_ff):
        self.calls += 1
        return [(self.base + self.gain * value,) * 2 for value in loads_ff]


def test_bracket_needs_a_fall_through_zero_in_either_order():
    assert boundary.bracket_holds([(5, None), (10, 1.0), (20, -1.0)])
    assert boundary.bracket_holds([(10, 0.0), (20, -1.0)])
    assert not boundary.bracket_holds([(10, -1.0), (20, 1.0)])
    assert not boundary.bracket_holds([(10, 1.0), (20, None), (40, -1.0)])
    assert not boundary.bracket_holds([(10, -1.0), (20, -2.0)])


def test_passes_fall_to_the_fixed_point():
    # S = 5 + 4 (1 + 0.05 S) has its fixed point at 11.25 ps
    item = boundary.FixedPoint(FakeModel(lambda slew: 1 + 0.05 * slew), "lumped", "rise")
    boundary.design_slews([item], FakeDriver())
    assert not item.reason
    assert item.passes[0] == 5 + 4 * 20.0
    assert all(later < earlier for earlier, later in zip(item.passes, item.passes[1:]))
    assert abs(item.slew_ps / 11.25 - 1) < 0.005


def test_no_fixed_point_where_c_eff_falls_below_zero():
    # R15: C(S) = 19.07 - 0.8 * 573 / S in fF, the driver's slew below S over the index
    item = boundary.FixedPoint(FakeModel(lambda slew: 19.07 - 458.4 / slew),
                               "two_term_moment", "rise")
    boundary.design_slews([item], FakeDriver(base=0.0, gain=1.0))
    assert item.slew_ps is None
    assert "no fixed point over the driver's slew index" in item.reason
    assert "no C_eff at 5, 10, 20 ps" in item.reason


def passes_needed(q: float) -> int:
    """Passes of S' = 10 + q (S - 10) from 100 ps until two agree within 0.5 %."""
    slew = 100.0
    for number in range(1, 100):
        found = 10 + q * (slew - 10)
        if abs(found - slew) <= boundary.AGREEMENT * found:
            return number
        slew = found
    return 100


@pytest.mark.parametrize("passes", [boundary.PASSES, boundary.PASSES + 1])
def test_passes_stop_at_their_count(passes):
    q = next(q / 1000 for q in range(1, 1000) if passes_needed(q / 1000) == passes)

    # driver slew = base + gain C and C = S / gain give S' = base + S; write it as 10 + q (S - 10)
    driver = FakeDriver(base=10 * (1 - q), gain=q)
    item = boundary.FixedPoint(FakeModel(lambda slew: slew, total=100.0 / q - 10 * (1 - q) / q),
                               "lumped", "rise")
    boundary.design_slews([item], driver)
    if passes <= boundary.PASSES:
        assert item.slew_ps is not None and not item.reason
    else:
        assert item.slew_ps is None and "did not settle" in item.reason


def test_round_up_to_the_written_step():
    assert boundary.round_up(11.8) == 11.8
    assert boundary.round_up(11.800000000001) == 11.8
    assert boundary.round_up(11.8001) == 11.9
    assert boundary.round_up(58.25) == 58.3


def test_driver_refuses_a_load_of_zero_or_below():
    driver = boundary.Driver("BUFx2_ASAP7_75t_R", Path("nowhere.lib"), 20.0, (5.0, 10.0))
    with pytest.raises(IrisError, match="not above zero"):
        driver.slews([1.0, 0.0])


@pytest.mark.parametrize("method", ["two_term", "two_term_moment"])
def test_every_model_refuses_c_eff_of_zero_or_below(method):
    # at n = 8, 200 kohm and 2 fF and a 16.9 ps ramp both read about -1.7 pF
    estimate = lambda: loads.estimate(method, 8, 200e3, 2e-15, 16.9e-12,
                                      loads.FixedLoad(1e-15, "end"))
    assert estimate().c_eff < 0
    assert boundary.refuse_not_positive(estimate).endswith("not above zero")
    assert boundary.refuse_not_positive(
        lambda: loads.estimate("lumped", 8, 200e3, 2e-15, 16.9e-12,
                               loads.FixedLoad(1e-15, "end"))).c_eff > 0


# Judging an option

def option(value: float, direct: float, sta_direct: float) -> dict:
    pin = {"slew_ps": 50.0, "c_eff_ff": {"rise": value, "fall": value},
           "sta_slew_ps": {"rise": 50.0, "fall": 40.0}}
    return {"method": "admittance", "reasons": [], "pins": {"CLK": pin}}, {
        (("long", "CLK"), "rise"): {50.0: direct},
        (("long", "CLK"), "fall"): {50.0: direct, 40.0: sta_direct}}


@pytest.mark.parametrize("value,written", [(10.0 * 1.0299, True), (10.0 * 1.0301, False),
                                           (10.0 * 0.9701, True), (10.0 * 0.9699, False)])
def test_an_option_is_held_to_three_percent_either_way(value, written):
    macro = boundary.load_macro("long")
    entry, direct = option(value, 10.0, 5.0)
    entry["pins"] = {"CLK": entry["pins"]["CLK"]}
    macro = macro.__class__(**{**macro.__dict__, "routes": macro.routes[:1]})
    boundary.judge_option(entry, direct, macro)
    assert entry["written"] is written


@pytest.mark.parametrize("sta_direct,written", [(10.0, True), (10.0 + 0.3 - 1e-6, True),
                                                (10.0 + 0.31, False)])
def test_a_value_below_the_run_at_openstas_slew_is_refused(sta_direct, written):
    macro = boundary.load_macro("long")
    macro = macro.__class__(**{**macro.__dict__, "routes": macro.routes[:1]})
    entry, direct = option(10.0, 10.0, sta_direct)
    boundary.judge_option(entry, direct, macro)
    assert entry["written"] is written


def test_the_faster_edge_excess_is_kept():
    macro = boundary.load_macro("long")
    macro = macro.__class__(**{**macro.__dict__, "routes": macro.routes[:1]})
    entry, direct = option(10.0, 10.0, 8.0)
    boundary.judge_option(entry, direct, macro)
    assert entry["pins"]["CLK"]["low_ff"]["fall"]["excess_ff"] == pytest.approx(2.0)


# Hand calculations

def test_hand_values_at_one_point():
    # n = 2, R = 1 kohm, C = 1 fF, C_L = 0.5 fF and a 10 ps ramp
    values = check.hand_values(2, 1e3, 1e-15, 0.5e-15, 10e-12)
    assert values["lumped"] == pytest.approx(3.5e-15, rel=1e-12)
    assert values["two_term"] == pytest.approx(3.2e-15, rel=1e-12)


class HandModel:
    def __init__(self):
        self.end_loads = {"rise": FakeLoad(0.5e-15), "fall": FakeLoad(0.4e-15)}

    def t_w(self, slew_ps):
        return slew_ps / 0.8 * 1e-12

    def estimate(self, method, edge, slew_ps):
        return loads.estimate(method, 24, 11.5, 4.6e-17, self.t_w(slew_ps),
                              loads.FixedLoad(self.end_loads[edge].values[0], "end"))


def test_hand_calculation_passes_the_models_and_catches_nc(monkeypatch):
    macro = boundary.load_macro("short")
    chain = type("Chain", (), {"n": 24, "r": 11.5, "c": 4.6e-17})()
    assert check.hand_problems(macro, "D", chain, HandModel(), [12.0]) == []
    monkeypatch.setitem(loads.FORMULAS, "lumped",
                        lambda ladder, t_w: ladder.total - ladder.c)
    found = check.hand_problems(macro, "D", chain, HandModel(), [12.0])
    assert found and all(line.startswith("short/D lumped") for line in found)


def test_hand_calculation_catches_a_flipped_two_term_sign(monkeypatch):
    macro = boundary.load_macro("short")
    chain = type("Chain", (), {"n": 24, "r": 11.5, "c": 4.6e-17})()
    flipped = lambda ladder, t_w: ladder.total + ladder.n * (ladder.n + 1) / 2 * ladder.r \
        * ladder.c ** 2 / t_w
    monkeypatch.setitem(loads.FORMULAS, "two_term", flipped)
    found = check.hand_problems(macro, "ENA", chain, HandModel(), [10.5])
    assert found and all(line.startswith("short/ENA two_term") for line in found)


# Pending rows and libraries

def test_pending_rows_read_and_a_garbled_row_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("boundary:long/lumped/tt   left out\nstudy:lumped/long/tt   other\n")
    assert check.pending_rows(path) == {("long", "lumped", "tt"): "left out"}
    path.write_text("boundary:long/lumped/tt   left out\nboundary:signoff/capacitance   tool: x\n")
    assert check.pending_rows(path) == {("long", "lumped", "tt"): "left out"}
    path.write_text("boundary:long/lumped   left out\n")
    with pytest.raises(IrisError, match="not boundary:MACRO/METHOD/CORNER"):
        check.pending_rows(path)
    with pytest.raises(IrisError, match="not found"):
        check.pending_rows(tmp_path / "missing")


def test_pending_line_names_each_pin_and_its_error():
    entry = {"reasons": ["the study lists study:lumped/long/tt"], "pins": {
        "CLK": {"slew_ps": 88.5, "error_pct": {"rise": 35.1, "fall": 35.0}},
        "SETN": {"slew_ps": None, "at_admittance_slew_ps": 60.7,
                 "error_pct": {"rise": -7.0, "fall": -7.3}}}}
    line = boundary.pending_line("long", "lumped", "tt", entry, "abc1234")
    assert line.startswith("boundary:long/lumped/tt   left out: CLK +35.10 % (rise) at its "
                           "design slew of 88.50 ps; SETN has no design slew, -7.30 % (fall)")
    assert line.endswith("(iris boundary at commit abc1234)")


def library(folder: Path, name: str, rise: float, limit: float = 11.9) -> Path:
    path = folder / name
    path.write_text(
        "library (trial) {\n  capacitive_load_unit (1, ff);\n  cell (iris_short) {\n"
        "    pin (D) {\n      direction : input;\n      capacitance : 1.6;\n"
        f"      rise_capacitance : {rise};\n      fall_capacitance : 1.6;\n"
        f"      max_transition : {limit};\n    }}\n  }}\n}}\n")
    return path


@pytest.mark.parametrize("committed,fails", [(1.6 * 1.0049, False), (1.6 * 1.0051, True),
                                             (1.6 / 1.0049, False), (1.6 / 1.0051, True)])
def test_committed_library_within_half_a_percent(tmp_path, committed, fails):
    built, kept = tmp_path / "built", tmp_path / "kept"
    built.mkdir(), kept.mkdir()
    library(built, "iris_boundary_short_lumped_tt.lib", 1.6)
    library(kept, "iris_boundary_short_lumped_tt.lib", committed)
    assert bool(check.committed_problems(built, kept, ["tt"])) is fails


def test_committed_library_missing_or_garbled_fails(tmp_path):
    built, kept = tmp_path / "built", tmp_path / "kept"
    built.mkdir(), kept.mkdir()
    library(built, "iris_boundary_short_lumped_tt.lib", 1.6)
    assert "built but not committed" in check.committed_problems(built, kept, ["tt"])[0]
    (kept / "iris_boundary_short_lumped_tt.lib").write_text("library (x) {")
    with pytest.raises(IrisError, match="unreadable"):
        check.committed_problems(built, kept, ["tt"])
    assert check.committed_problems(tmp_path / "none", tmp_path / "none", ["tt"])


def test_yosys_reads_a_boundary_library_and_refuses_a_garbled_one(tmp_path):
    good = Path(__file__).parent / "cases" / "boundary" / "iris_boundary_long_admittance_tt.lib"
    assert check.yosys_problems(good) == []
    bad = tmp_path / "bad.lib"
    bad.write_text("library (bad) {\n  cell (x) {\n")
    assert check.yosys_problems(bad)
    assert check.yosys_problems(tmp_path / "missing.lib")


class RampModel:
    """A ramp over 80 % of the swing, as the kit's slew thresholds give."""

    def t_w(self, slew_ps):
        return slew_ps / 0.8 * 1e-12


@pytest.mark.parametrize("slew,holds", [(31.9, True), (32.1, False)])
def test_resistive_claim_fails_just_past_the_large_regime(slew, holds):
    # tau = 400 ps is large while 10 t_w stays under it, so up to a 32 ps slew
    macro = boundary.load_macro("resistive")
    chain = type("Chain", (), {"n": 8, "r": 200e3, "c": 2e-15})()
    found = check.claim_problems(macro, "ss", "D", chain, RampModel(), [slew])
    assert (found == []) is holds
    if not holds:
        assert "the rule finds same" in found[0] and "claims large" in found[0]


@pytest.mark.parametrize("direct,fails", [(2.0 * 1.0049, False), (2.0 * 1.0051, True),
                                          (2.0 / 1.0049, False), (2.0 / 1.0051, True)])
def test_second_run_within_half_a_percent(monkeypatch, direct, fails):
    # a head charge of 2 fF over 0.7 V at each edge, with no static current
    from types import SimpleNamespace
    import iris.run
    decks = {edge: SimpleNamespace(meta={"t_w": 1e-11, "vdd": 0.7, "sign": sign})
             for edge, sign in (("rise", -1.0), ("fall", 1.0))}
    monkeypatch.setattr(check, "second_run_deck", lambda build, option, edge: decks[edge])
    monkeypatch.setattr(iris.run, "run_decks", lambda found, *args, **kwargs: [
        {"points": {1: {"qhead": deck.meta["sign"] * 1.4e-15, "i0": 0.0}}} for deck in found])
    data = {"macros": {"resistive": {"options": {"admittance": {"pins": {"D": {
        "slew_ps": 13.5, "direct_ff": {"rise": direct, "fall": 2.0}}}}}}}}
    lines, problems = check.second_run_problems(Path("unused"), data)
    assert len(lines) == 2
    assert bool(problems) is fails
    if fails:
        assert problems[0].startswith("resistive/D rise at tt")


def bilinear(table, slew_ps: float, load_ff: float) -> float:
    """A table of the driver read by hand between its four neighbours."""
    first = [float(value) for value in str(table["index_1"][0]).strip('"').split(",")]
    second = [float(value) for value in str(table["index_2"][0]).strip('"').split(",")]
    rows = [[float(value) for value in str(row).strip('"').split(",")] for row in table["values"]]
    i = max(k for k in range(len(first) - 1) if first[k] <= slew_ps)
    j = max(k for k in range(len(second) - 1) if second[k] <= load_ff)
    u = (slew_ps - first[i]) / (first[i + 1] - first[i])
    v = (load_ff - second[j]) / (second[j + 1] - second[j])
    return ((1 - u) * (1 - v) * rows[i][j] + u * (1 - v) * rows[i + 1][j]
            + (1 - u) * v * rows[i][j + 1] + u * v * rows[i + 1][j + 1])


def test_driver_slew_by_hand():
    # BUFx2 at 20 ps into 12.25 fF, the long CLK option's load at tt
    from liberty.parser import parse_liberty
    path = Path(__file__).parents[1] / "lib" / "iris_drivers_tt.lib"
    cell = next(cell for cell in parse_liberty(path.read_text()).get_groups("cell")
                if str(cell.args[0]) == "BUFx2_ASAP7_75t_R")
    timing = cell.get_groups("pin")[-1].get_groups("timing")[0]
    expected = [bilinear(timing.get_groups(f"{edge}_transition")[0], 20.0, 12.25)
                for edge in ("rise", "fall")]
    driver = boundary.Driver("BUFx2_ASAP7_75t_R", path, 20.0,
                             boundary.driver_index(path, "BUFx2_ASAP7_75t_R"))
    found = driver.slews([12.25])[0]
    print(f"driver slew at 12.25 fF: OpenSTA {found}, by hand {expected}")
    assert found[0] == pytest.approx(expected[0], abs=1e-3)
    assert found[1] == pytest.approx(expected[1], abs=1e-3)
    assert abs(found[0] - found[1]) > 5


# Macro arcs

def test_long_macro_has_its_clock_arc_and_a_wrong_arc_is_refused(tmp_path):
    assert boundary.load_macro("long").arcs == (("CLK", "QN"),)
    text = (CASES / "long.toml").read_text()
    for wrong, says in (('to = "QN"', 'to = "QN2"'), ('from = "CLK"', 'from = "D"')):
        name = write_macro_file(tmp_path, text.replace(wrong, says), "wrongarc")
        with pytest.raises(IrisError, match="arc 1"):
            boundary.load_macro(name, tmp_path)


@pytest.mark.parametrize("limit,slews", [(40.0, [5, 10, 20, 40]), (40.1, [5, 10, 20, 40, 80]),
                                         (5.0, [5])])
def test_arc_grid_runs_to_the_first_slew_at_or_past_the_limit(limit, slews):
    from iris import arcs
    arc = arcs.find_arc("DFFHQNx2_ASAP7_75t_R/CLK/QN/rising_edge")
    index = (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0)
    found, loads = boundary.arc_grid(arc, "tt", limit, index, False)
    assert found == slews and loads == [1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
    reduced, few = boundary.arc_grid(arc, "tt", 40.1, index, True)
    assert reduced == [5, 20, 80] and few == [1.44, 11.52, 92.16]
    with pytest.raises(IrisError, match="past the driver's slowest slew"):
        boundary.arc_grid(arc, "tt", 320.5, index, False)


def table(value: float, slews=(5.0, 20.0, 80.0), loads=(1.44, 11.52, 92.16)) -> dict:
    return {("iris_long", "QN", "CLK", "cell_rise"):
            (list(slews), list(loads), [[value] * len(loads) for _ in slews])}


@pytest.mark.parametrize("built,kept,fails", [
    (100.0, 104.99, False), (100.0, 105.01, True), (100.0, 95.01, False), (100.0, 94.99, True),
    (30.0, 31.99, False), (30.0, 32.01, True), (30.0, 28.01, False), (30.0, 27.99, True)])
def test_built_arc_within_five_percent_or_two_ps_of_the_committed(built, kept, fails):
    problems = check.arc_problems("trial", table(built), table(kept, (5.0, 10.0, 20.0, 80.0)))
    assert bool(problems) is fails


def test_built_arc_point_off_the_committed_grid_fails():
    problems = check.arc_problems("trial", table(100.0, (5.0, 30.0, 80.0)), table(100.0))
    assert problems and "not a point of the committed table" in problems[0]
    assert check.arc_problems("trial", table(100.0), {})


def test_a_boundary_row_named_twice_fails(tmp_path):
    path = tmp_path / "pending"
    path.write_text("boundary:long/lumped/tt   left out\nboundary:long/lumped/tt   again\n")
    with pytest.raises(IrisError, match="stands twice"):
        check.pending_rows(path)
    path.write_text("boundary:long/lumped/tt\n")
    with pytest.raises(IrisError, match="not followed by three spaces and a reason"):
        check.pending_rows(path)


def test_results_of_each_arc_grid_stand_apart(tmp_path):
    full, ci = (boundary.results_path(tmp_path, "tt", grid) for grid in ("full", "ci"))
    assert full != ci and full.name == ci.name == "tt.json"
    with pytest.raises(IrisError, match="arc grid 'nokit'"):
        boundary.results_path(tmp_path, "tt", "nokit")
    boundary.write_results({"tt": {"short": {}}}, tmp_path, "abc1234", "ci")
    assert boundary.read_results(tmp_path, "tt", "ci")["commit"] == "abc1234"
    with pytest.raises(IrisError, match="missing"):
        boundary.read_results(tmp_path, "tt")


# Macro files that are refused at load

BAD = CASES / "bad"


@pytest.mark.parametrize("name,says", [
    ("far", "route 1: length_um 1e+09 on M2 in 24 segments: a segment tau of"),
    ("layered", "route 1: c_ff cannot stand beside layer"),
    ("twosinkpin", "route 2: sink pin latch/D is routed from pin D already"),
    ("twooutputs", "port Q is driven by both latch Q and second Q"),
    ("spacedpin", "route 1: pin 'D D' is not a name"),
    ("spacedsink", "sink 1: name 'my latch' is not a name"),
    ("spacedcell", "cell 'iris probe' is not a name"),
    ("cased", "ports clk and CLK differ only in case"),
    ("supply", "port VDD is named as a supply"),
    ("ground", "port vss is named as a supply"),
    ("sharedpin", "route 2: pin D has a route already"),
    ("my_macro", "macro 'my_macro': a macro name is lower-case letters and digits")])
def test_a_bad_macro_file_is_refused_at_load_by_name(name, says):
    with pytest.raises(IrisError) as caught:
        boundary.load_macro(name, BAD)
    print(f"{BAD / name}.toml: {caught.value}")
    assert says in str(caught.value)


def test_a_layer_route_is_refused_with_r_ohm_as_with_c_ff(tmp_path):
    for extra in ("r_ohm = 10", "c_ff = 2", "netlist = \"tapped_route.sp\""):
        name = write_macro_file(tmp_path,
                                short_text(**{"length_um = 6": f"length_um = 6\n{extra}"}))
        with pytest.raises(IrisError, match="route 1: .*layer") as caught:
            boundary.load_macro(name, tmp_path)
        print(f"layer with {extra}: {caught.value}")


def test_a_segment_at_the_slowest_tau_of_the_grid_is_taken(tmp_path):
    # 8 segments of 1.5 Mohm and 2 fF give 3e-9 s, the design grid's slowest
    text = (CASES / "resistive.toml").read_text()
    for r_ohm, good in (("1.5e6", True), ("1.5001e6", False)):
        name = write_macro_file(tmp_path, text.replace("r_ohm = 200e3", f"r_ohm = {r_ohm}"))
        if good:
            assert boundary.load_macro(name, tmp_path).routes[0].r_ohm == float(r_ohm)
        else:
            with pytest.raises(IrisError, match="past 3e-09 s"):
                boundary.load_macro(name, tmp_path)
        print(f"r_ohm {r_ohm} and c_ff 2: {'taken' if good else 'refused'}")


def test_direct_runs_skip_a_pin_with_no_slew_to_run(tmp_path):
    # a pin whose every option lost its design slew asks for no run
    assert boundary.direct_runs({(("short", "D"), "rise"): set()}, {}, tmp_path / "build", 1) == {}
    assert not (tmp_path / "build").exists()
    print("no deck for a pin and edge with no slew")


# Partial runs and their results

def fake_results(names, written=False, corner="tt"):
    """What characterise gives, with every claimed option of each macro written or left out."""
    from types import SimpleNamespace
    results = {corner: {}}
    for name in names:
        macro = boundary.load_macro(name)
        options = {method: {"method": method, "pins": {}, "written": written,
                            "reasons": [] if written else ["left out by the test"]}
                   for method in boundary.claimed_methods(macro)}
        results[corner][name] = {"macro": macro, "fixed": [], "leakage": {"mean_pw": 1.0},
                                 "driver": SimpleNamespace(liberty=Path("nowhere.lib"), calls=0),
                                 "arcs": {}, "options": options}
    return {"results": results, "models": None}


def boundary_words(build, out, *macros) -> list:
    return ["boundary", "--macros", *macros, "--corner", "tt", "--build", str(build),
            "--out", str(out), "--workers", "1"]


def test_a_run_of_one_macro_keeps_the_results_of_the_others(tmp_path, monkeypatch):
    from iris import cli
    build = tmp_path / "build"
    boundary.write_results({"tt": {name: {"options": {}, "made": "before"}
                                   for name in ("short", "long", "resistive")}}, build, "old1234")
    monkeypatch.setattr(boundary, "characterise",
                        lambda names, corners, *args, **kwargs: fake_results(names))
    assert cli.main(boundary_words(build, tmp_path / "out", "resistive")) == 0
    data = boundary.read_results(build, "tt")
    for name, entry in data["macros"].items():
        print(f"{name}: made {entry.get('made', 'now')}, commit {entry.get('commit')}")
    assert list(data["macros"]) == ["short", "long", "resistive"]
    assert data["macros"]["short"]["made"] == data["macros"]["long"]["made"] == "before"
    assert data["macros"]["short"]["commit"] == "old1234"
    assert "made" not in data["macros"]["resistive"]
    assert sorted(data["macros"]["resistive"]["options"]) == ["admittance", "regime", "two_node"]


def test_the_check_names_each_macro_that_the_results_lack(tmp_path):
    build = tmp_path / "build"
    boundary.write_results({"tt": {"tapped": {"options": {}}}}, build, "abc1234")
    pending = tmp_path / "pending"
    pending.write_text("bench:load_share   a row of another family\n")
    lines, problems = check.run(["tt"], tmp_path / "lib", build, pending,
                                Path(__file__).parents[1] / "lib")
    for problem in problems:
        print(f"FAIL {problem}")
    for name in ("short", "long", "resistive"):
        assert any(f"the results hold no macro {name};" in problem for problem in problems)
    assert any("its second run is not made" in problem for problem in problems)


@pytest.mark.parametrize("blocker", ["out is a file", "a file above out",
                                     "a folder where a library goes", "out takes no new file"])
def test_an_output_that_cannot_be_written_is_refused_before_any_run(tmp_path, monkeypatch,
                                                                    capsys, blocker):
    import errno
    import os
    from iris import cli
    build, out = tmp_path / "build", tmp_path / "out"
    boundary.write_results({"tt": {"resistive": {"options": {}}}}, build, "old1234")
    results = boundary.results_path(build, "tt")
    before = results.read_bytes()
    out.mkdir()
    kept = out / "iris_boundary_resistive_two_node_tt.lib"
    kept.write_text("library kept from before\n")
    if blocker == "out is a file":
        kept.unlink()
        out.rmdir()
        out.write_text("a file\n")
    elif blocker == "a file above out":
        (tmp_path / "file").write_text("a file\n")
        out = tmp_path / "file" / "out"
    elif blocker == "a folder where a library goes":
        (out / "iris_boundary_resistive_admittance_tt.lib").mkdir()
    else:
        # root writes past the mode bits, so the folder's refusal is made here
        opened = os.open

        def refuse(path, *args, **kwargs):
            if Path(path).parent == out:
                raise PermissionError(errno.EACCES, "Permission denied", str(path))
            return opened(path, *args, **kwargs)
        monkeypatch.setattr(os, "open", refuse)
    calls = []
    monkeypatch.setattr(boundary, "characterise",
                        lambda names, *args, **kwargs: calls.append(names) or fake_results(names))
    status = cli.main(boundary_words(build, out, "resistive"))
    said = capsys.readouterr().err.strip()
    print(f"{blocker}: status {status}, {said}")
    assert status == 2 and not calls
    assert results.read_bytes() == before
    assert not kept.exists() or kept.read_text() == "library kept from before\n"


def test_a_write_that_fails_leaves_the_libraries_and_results_as_they_were(tmp_path, monkeypatch,
                                                                          capsys):
    import errno
    from iris import cli
    build, out = tmp_path / "build", tmp_path / "out"
    boundary.write_results({"tt": {"resistive": {"options": {}}}}, build, "old1234")
    results = boundary.results_path(build, "tt")
    before = results.read_bytes()
    out.mkdir()
    libraries = [boundary.library_path(out, "resistive", method, "tt")
                 for method in ("admittance", "two_node", "regime")]
    for path in libraries:
        path.write_text("library kept from before\n")
    monkeypatch.setattr(boundary, "characterise",
                        lambda names, *args, **kwargs: fake_results(names, written=True))
    monkeypatch.setattr(boundary, "library_text",
                        lambda macro, option, *args, **kwargs: f"library of {option['method']}\n")

    # the disk fills on the second file
    written, plain = [], Path.write_text

    def fill(self, *args, **kwargs):
        written.append(self)
        if len(written) == 2:
            raise OSError(errno.ENOSPC, "No space left on device")
        return plain(self, *args, **kwargs)
    monkeypatch.setattr(Path, "write_text", fill)
    status = cli.main(boundary_words(build, out, "resistive"))
    monkeypatch.undo()
    print(f"status {status}, {capsys.readouterr().err.strip()}")
    assert status == 2
    assert results.read_bytes() == before
    for path in libraries:
        assert path.read_text() == "library kept from before\n"
    left = sorted(path.name for folder in (out, results.parent) for path in folder.iterdir())
    print(f"left in the folders: {left}")
    assert left == sorted([path.name for path in libraries] + [results.name])


def test_the_dcalc_check_reads_a_library_name_by_the_same_macro_rule():
    from iris.checks import dcalc
    for name, parts in (("iris_boundary_short_two_term_moment_tt",
                         ("short", "two_term_moment", "tt")),
                        ("iris_boundary_my_macro_admittance_tt", None)):
        library = {"path": Path(f"{name}.lib"), "name": name}
        if parts:
            assert dcalc.name_parts(library) == parts
            print(f"{name}: {parts}")
            continue
        with pytest.raises(IrisError, match="lower-case letters and digits") as caught:
            dcalc.name_parts(library)
        print(caught.value)

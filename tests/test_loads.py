import itertools
import math
import re

import pytest

from iris import IrisError
from iris.ladder import Ladder, effective_capacitance, probe_nodes
from iris.loads import (END_LOAD_SENSITIVITY, EndLoad, ExactNodes, FirstTwoNodes, FixedLoad,
                        HeadNodes, LoadError, admittance, end_load_sensitivity, end_slew_load,
                        estimate, lumped, read_end_load, two_node, two_term, two_term_moment)
from iris.regime import METHODS

CELL = "DFFHQNx2_ASAP7_75t_R"
FEMTO = 1e-15

# Ramp of 20 ps full rail: the 10-90 head slew is 16 ps, and at alpha = 10 the small regime
# ends at t_w/2000 = 1e-14 s and the large one starts at 10 t_w = 2e-10 s
T_W = 20e-12
HEAD_SLEW_PS = 16.0
C = 1e-15
SMALL_TAU, SAME_TAU, LARGE_TAU = 1e-15, 1e-13, 3e-9

# A pin whose window capacitance grows with slew, every value different
RECORDED = EndLoad(f"{CELL}/D rise CLK=0", (1.0, 10.0, 100.0, 1000.0, 10000.0),
                   (0.50 * FEMTO, 1.00 * FEMTO, 2.50 * FEMTO, 4.00 * FEMTO, 4.50 * FEMTO))

# RECORDED at 16 ps: 1.0 + 1.5 log10(1.6) = 1.0 + 1.5 * 0.20411998265592479 fF
RECORDED_AT_HEAD = 1.3061799739838872 * FEMTO


def close(value, expected, rel=1e-6):
    return math.isclose(value, expected, rel_tol=rel)


def shown(result):
    slew = "no slew" if result.load_slew_ps is None else f"{result.load_slew_ps:.6g} ps"
    return (f"{result.method} as {result.model}: C_eff {result.c_eff:.9g} F, "
            f"C_L {result.load:.6g} F at {slew}, nodes {type(result.nodes).__name__}")


# Hand calculations

def test_lumped_matches_hand_calculation():
    # n = 4, C = 1 fF, C_L = 0.5 fF: 5 * 1 + 0.5 = 5.5 fF
    value = lumped(Ladder(4, 100.0, 1e-15, 0.5e-15), T_W)
    print(f"lumped {value:.9g} F")
    assert close(value, 5.5e-15)


def test_two_term_matches_hand_calculation():
    # n = 24, R = 100, C = 1 fF, C_L = 0.5 fF, t_w = 20 ps:
    # (n + 1)C + C_L = 25.5 fF; n(n + 1) R C^2/(2 t_w) = 600 * 100 * 1e-30/40e-12 = 1.5 fF,
    # a 6 % share of the 24 fF result
    value = two_term(Ladder(24, 100.0, 1e-15, 0.5e-15), 20e-12)
    print(f"two_term {value:.9g} F")
    assert close(value, 24e-15)


def test_two_term_moment_matches_hand_calculation():
    # n = 3, R = 100, C = 1 fF, C_L = 2 fF, t_w = 10 ps: total 6 fF;
    # second moment 100 * (14 + 24 + 12)e-30 = 5e-27, over t_w 0.5 fF
    value = two_term_moment(Ladder(3, 100.0, 1e-15, 2e-15), 10e-12)
    print(f"two_term_moment {value:.9g} F")
    assert close(value, 5.5e-15)


def test_two_node_matches_hand_calculation():
    # n = 6, R = 1 kOhm, C = 1 fF, tau = 1 ps, t_w = 2 ps, end load dropped:
    # 1 - e^-2 = 0.8646647167633873, half of it 0.43233235838169365,
    # so C + C * 0.5676676416183064
    value = two_node(Ladder(6, 1000.0, 1e-15, 0.5e-15), 2e-12)
    print(f"two_node {value:.9g} F")
    assert close(value, 1.5676676416183064e-15)


def test_admittance_of_one_segment_matches_hand_calculation():
    # n = 1, R = 500, C = C_L = 1 fF, tau_1 = R(C + C_L) = 1 ps = t_w:
    # C + (C + C_L)(1 - (1 - e^-1)) = 1 fF + 2 fF * 0.36787944117144233
    value = admittance(Ladder(1, 500.0, 1e-15, 1e-15), 1e-12)
    print(f"admittance {value:.9g} F")
    assert close(value, 1.7357588823428847e-15)


# Estimates

def test_estimate_lumped_reads_the_end_load_at_the_head_slew():
    result = estimate("lumped", 6, SMALL_TAU / C, C, T_W, RECORDED)
    print(shown(result))
    assert (result.method, result.model) == ("lumped", "lumped")
    assert close(result.load_slew_ps, HEAD_SLEW_PS, rel=1e-12)
    assert close(result.load, RECORDED_AT_HEAD, rel=1e-12)
    assert close(result.c_eff, 7e-15 + RECORDED_AT_HEAD)
    assert isinstance(result.nodes, HeadNodes)


def test_estimate_two_term():
    # n = 6, R = 100: 6 * 7 * 100 * 1e-30/(2 * 20e-12) = 0.105 fF off the lumped value
    result = estimate("two_term", 6, SAME_TAU / C, C, T_W, RECORDED)
    print(shown(result))
    assert result.model == "two_term"
    assert close(result.load, RECORDED_AT_HEAD, rel=1e-12)
    assert close(result.c_eff, 7e-15 + RECORDED_AT_HEAD - 0.105e-15)
    assert isinstance(result.nodes, HeadNodes)


def test_estimate_two_term_moment():
    n, r, load = 6, SAME_TAU / C, RECORDED_AT_HEAD
    second = r * (C * C * n * (n + 1) * (2 * n + 1) / 6 + C * load * n * (n + 1) + load * load * n)
    result = estimate("two_term_moment", n, r, C, T_W, RECORDED)
    print(shown(result))
    assert result.model == "two_term_moment"
    assert close(result.c_eff, (n + 1) * C + load - second / T_W)
    assert isinstance(result.nodes, HeadNodes)


def test_estimate_two_node_drops_the_end_load():
    ratio = LARGE_TAU / T_W
    hand = C + C * (1 - ratio * -math.expm1(-1 / ratio))
    for end_load in (RECORDED, FixedLoad(0.5e-15)):
        result = estimate("two_node", 6, LARGE_TAU / C, C, T_W, end_load)
        print(shown(result))
        assert result.model == "two_node"
        assert (result.load, result.load_slew_ps) == (0.0, None)
        assert close(result.c_eff, hand)
        assert isinstance(result.nodes, FirstTwoNodes)


def test_estimate_two_node_of_one_segment_is_the_whole_ladder():
    alone = estimate("two_node", 1, SAME_TAU / C, C, T_W, RECORDED)
    whole = estimate("admittance", 1, SAME_TAU / C, C, T_W, RECORDED)
    print(shown(alone))
    assert (alone.c_eff, alone.load, alone.load_slew_ps) == (whole.c_eff, whole.load,
                                                              whole.load_slew_ps)
    assert alone.load > 0
    assert isinstance(alone.nodes, FirstTwoNodes)


def test_estimate_admittance_reads_the_end_load_at_the_end_slew():
    n, r = 24, SAME_TAU / C
    result = estimate("admittance", n, r, C, T_W, RECORDED)
    ladder = Ladder(n, r, C, result.load)
    own = ladder.modes.end_slew(T_W) * 1e12
    print(f"{shown(result)}, own end slew {own:.6g} ps")
    assert result.model == "admittance"
    assert result.load_slew_ps > 2 * HEAD_SLEW_PS
    assert result.load == RECORDED.at(result.load_slew_ps)
    assert abs(own - result.load_slew_ps) <= 0.005 * own
    assert result.c_eff == effective_capacitance(ladder, T_W)
    assert isinstance(result.nodes, ExactNodes)


def test_estimate_regime_picks_the_model_of_each_regime():
    points = ((SMALL_TAU, "two_term"), (SAME_TAU, "admittance"), (LARGE_TAU, "two_node"))
    assert SMALL_TAU < T_W / 2000 < SAME_TAU < 10 * T_W < LARGE_TAU
    for tau, model in points:
        direct = estimate(model, 24, tau / C, C, T_W, RECORDED)
        for alpha in (10, None):
            picked = estimate("regime", 24, tau / C, C, T_W, RECORDED, alpha=alpha)
            print(f"tau = {tau:g} s, alpha {alpha}: {picked.model}, {picked.c_eff:.6g} F")
            assert (picked.method, picked.model) == ("regime", model)
            assert (picked.c_eff, picked.load, picked.load_slew_ps) == (
                direct.c_eff, direct.load, direct.load_slew_ps)
            assert type(picked.nodes) is type(direct.nodes)


def test_every_method_gives_an_estimate():
    for method in METHODS:
        result = estimate(method, 6, SAME_TAU / C, C, T_W, RECORDED, alpha=10)
        print(f"{method}: {result.model}, {result.c_eff:.6g} F")
        assert 0 < result.c_eff <= 7e-15 + RECORDED.values[-1]


# Node responses

def test_head_nodes_cross_with_the_ramp():
    nodes = HeadNodes(6)
    for level in (0.1, 0.5, 0.9):
        times = [nodes.crossing(node, level, T_W) for node in range(7)]
        print(f"level {level}: {times}")
        assert times == [level * T_W] * 7
    for node in (-1, 7, True):
        with pytest.raises(LoadError, match=re.escape(f"node {node!r} is not a node")):
            nodes.crossing(node, 0.5, T_W)


def test_first_two_nodes_leave_the_rest_at_the_start():
    reduced = Ladder(1, LARGE_TAU / C, C)
    nodes = FirstTwoNodes(reduced, 6)
    assert nodes.crossing(0, 0.5, T_W) == 0.5 * T_W
    assert nodes.crossing(1, 0.5, T_W) == reduced.modes.crossing(1, 0.5, T_W)

    # tau is 150 t_w, so node 1 crosses after the ramp on 1 - A e^(-t/tau), with
    # A = (tau/t_w)(e^(t_w/tau) - 1): half swing at tau ln(2A)
    stretch = LARGE_TAU / T_W * math.expm1(T_W / LARGE_TAU)
    hand = LARGE_TAU * math.log(2 * stretch)
    print(f"node 1 at half swing {nodes.crossing(1, 0.5, T_W):.9g} s, by hand {hand:.9g} s")
    assert close(nodes.crossing(1, 0.5, T_W), hand, rel=1e-7)
    for node in range(2, 7):
        assert nodes.crossing(node, 0.5, T_W) is None
    with pytest.raises(LoadError, match="node 7 is not a node"):
        nodes.crossing(7, 0.5, T_W)


def test_exact_nodes_are_the_modal_crossings():
    ladder = Ladder(24, SAME_TAU / C, C, 1e-15)
    nodes = ExactNodes(ladder)
    for node in [0] + probe_nodes(24):
        time = nodes.crossing(node, 0.5, T_W)
        print(f"node {node}: {time * 1e12:.4f} ps")
        assert time == ladder.modes.crossing(node, 0.5, T_W)


# End load

SLEWS = (10.0, 20.0, 40.0, 80.0)
RISING = (0.50 * FEMTO, 0.53 * FEMTO, 0.58 * FEMTO, 0.60 * FEMTO)
FALLING = (0.60 * FEMTO, 0.58 * FEMTO, 0.53 * FEMTO, 0.50 * FEMTO)


def test_end_load_is_linear_in_log_slew():
    # ln(15/10)/ln(20/10) = ln(60/40)/ln(80/40) = 0.5849625007211562
    share = 0.5849625007211562
    cases = {
        RISING: {10.0: 0.50, 15.0: 0.50 + 0.03 * share, 20.0: 0.53, 60.0: 0.58 + 0.02 * share,
                 80.0: 0.60},
        FALLING: {10.0: 0.60, 15.0: 0.60 - 0.02 * share, 20.0: 0.58, 60.0: 0.53 - 0.03 * share,
                  80.0: 0.50},
    }
    assert close(0.50 + 0.03 * share, 0.5175488750216347, rel=1e-15)
    assert close(0.58 + 0.02 * share, 0.5916992500144231, rel=1e-15)
    for values, expected in cases.items():
        load = EndLoad("X/D rise s", SLEWS, values)
        for slew, value in expected.items():
            print(f"{values[0] / FEMTO:.2f} fF first, {slew} ps: {load.at(slew) / FEMTO:.12f} fF")
            assert close(load.at(slew), value * FEMTO, rel=1e-12)

        # the geometric midpoint of an interval is its arithmetic mean
        middle = math.sqrt(20.0 * 40.0)
        assert close(load.at(middle), (values[1] + values[2]) / 2, rel=1e-12)


def test_end_load_refuses_a_slew_outside_its_records():
    load = EndLoad(f"{CELL}/D rise CLK=0", SLEWS, RISING)
    for slew in (10.0 * (1 - 1e-9), 80.0 * (1 + 1e-9), 1.0, 1000.0, float("nan")):
        with pytest.raises(LoadError, match=re.escape(f"end load {CELL}/D rise CLK=0: slew")):
            load.at(slew)
        print(f"refused {slew!r} ps")

    single = EndLoad("X/D rise s", (20.0,), (0.5e-15,))
    assert single.at(20.0) == 0.5e-15
    with pytest.raises(LoadError, match="X/D rise s"):
        single.at(20.0 * (1 + 1e-9))


def pin_records():
    """Two pins, two edges and two states at four slews, each group 0.1 fF above the last."""
    rising = {10: 0.50, 20: 0.53, 40: 0.58, 80: 0.60}
    groups = itertools.product(("D", "CLK"), ("rise", "fall"), ("CLK=0", "CLK=1"))
    records = []
    for index, (pin, edge, state) in enumerate(groups):
        for slew, value in rising.items():
            window = value + 0.1 * index
            records.append({"cell": CELL, "pin": pin, "corner": "tt", "edge": edge,
                            "state": state, "slew_ps": slew, "total_ff": window + 0.01,
                            "window_ff": window,
                            "curve_ff": [window * step / 20 for step in range(1, 20)] + [window]})
    return records


def test_end_load_from_records_picks_one_pin_edge_and_state():
    records = pin_records()
    picks = {("D", "rise", "CLK=0"): 0.0, ("D", "fall", "CLK=1"): 0.3,
             ("CLK", "fall", "CLK=0"): 0.6}
    for order in (records, records[::-1]):
        for (pin, edge, state), offset in picks.items():
            load = EndLoad.from_records(order, pin, edge, state)
            print(f"{load.name}: {[round(value / FEMTO, 6) for value in load.values]} fF")
            assert load.name == f"{CELL}/{pin} {edge} {state}"
            assert load.slews_ps == (10, 20, 40, 80)
            for value, expected in zip(load.values, RISING):
                assert close(value, expected + offset * FEMTO, rel=1e-14)


def test_end_load_from_records_refuses_a_missing_state_and_a_duplicated_slew():
    records = pin_records()
    with pytest.raises(LoadError, match=re.escape("pin D rise: no records of state CLK=2")):
        EndLoad.from_records(records, "D", "rise", "CLK=2")
    twice = records + [dict(records[1], window_ff=0.7)]
    with pytest.raises(LoadError, match=re.escape("pin D rise CLK=0: two records at 20 ps")):
        EndLoad.from_records(twice, "D", "rise", "CLK=0")
    print("refused a missing state and a duplicated slew")


def test_end_load_refuses_garbled_values():
    name = "X/D rise s"
    for value in ("0.5e-15", 0.0, -0.5e-15, float("nan"), float("inf"), True):
        with pytest.raises(LoadError, match=re.escape(f"end load {name}: {value!r} F at 20.0 ps")):
            EndLoad(name, (10.0, 20.0), (0.5e-15, value))
        print(f"refused value {value!r}")
    for slew in ("20", 0.0, -20.0, float("nan"), float("inf")):
        with pytest.raises(LoadError, match=re.escape(f"end load {name}: slew {slew!r} ps")):
            EndLoad(name, (10.0, slew), (0.5e-15, 0.6e-15))
        print(f"refused slew {slew!r}")
    for slews in ((20.0, 10.0), (10.0, 10.0)):
        with pytest.raises(LoadError, match=re.escape(f"slews {list(slews)} are not rising")):
            EndLoad(name, slews, (0.5e-15, 0.6e-15))
    for slews, values in (((10.0, 20.0), (0.5e-15,)), ((), ())):
        with pytest.raises(LoadError, match=f"{len(slews)} slews and {len(values)} values"):
            EndLoad(name, slews, values)


def test_end_load_from_records_refuses_garbled_values():
    # window_ff is read in fF and named in F once it reaches the end load
    cases = (("window_ff", "0.5", "window_ff is '0.5'"), ("window_ff", None, "window_ff is None"),
             ("window_ff", 0.0, "0.0 F at 10 ps"), ("window_ff", -0.5, "-5e-16 F at 10 ps"),
             ("window_ff", float("nan"), "nan F at 10 ps"), ("slew_ps", 0, "slew 0 ps"),
             ("slew_ps", -10, "slew -10 ps"), ("slew_ps", float("nan"), "slew nan ps"))
    for field, value, message in cases:
        records = pin_records()
        records[0] = dict(records[0], **{field: value})
        with pytest.raises(LoadError, match=re.escape(message)) as caught:
            EndLoad.from_records(records, "D", "rise", "CLK=0")
        print(f"refused {field} {value!r}: {caught.value}")
        assert "D rise CLK=0" in str(caught.value)


def test_end_load_from_records_refuses_a_slew_that_is_not_a_number():
    # records come from JSON files, where a slew can arrive as a string or null
    for value in ("20", None):
        records = pin_records()
        records[0] = dict(records[0], slew_ps=value)
        with pytest.raises(LoadError, match=re.escape(f"{value!r}")):
            EndLoad.from_records(records, "D", "rise", "CLK=0")
        print(f"refused slew_ps {value!r}")


def test_fixed_load():
    print(f"{FixedLoad(0.5e-15).name}: 0.5 fF at every slew")
    assert FixedLoad(0.5e-15).at(1.0) == FixedLoad(0.5e-15).at(1e4) == 0.5e-15
    assert FixedLoad(0).at(16.0) == 0.0
    for value in (-1e-16, float("nan"), "0.5e-15"):
        with pytest.raises(LoadError, match=re.escape(f"{value!r} F")):
            FixedLoad(value)


# End-slew passes

def test_end_slew_passes_settle_on_the_ladders_own_slew():
    bare = Ladder(4, 1000.0, 1e-15)
    ladder, slew = end_slew_load(bare, T_W, RECORDED)
    own = ladder.modes.end_slew(T_W) * 1e12
    first = bare.with_load(RECORDED.at(HEAD_SLEW_PS)).modes.end_slew(T_W) * 1e12
    print(f"head slew {HEAD_SLEW_PS} ps, first pass {first:.4f} ps, settled {slew:.4f} ps, "
          f"own {own:.4f} ps, load {ladder.load:.4g} F")
    assert ladder.load == RECORDED.at(slew)
    assert abs(own - slew) <= 0.005 * own
    assert slew > first * 1.05
    assert (ladder.n, ladder.r, ladder.c) == (bare.n, bare.r, bare.c)


class SwingingLoad:
    """Heavy below 60 ps and empty above, so each pass throws the end slew to the other side."""
    name = "swinging test load"

    def at(self, slew_ps):
        return 20e-15 if slew_ps < 60.0 else 0.0


def test_end_slew_passes_that_swing_are_refused():
    bare = Ladder(4, 1000.0, 1e-15)
    light = bare.modes.end_slew(T_W) * 1e12
    heavy = bare.with_load(20e-15).modes.end_slew(T_W) * 1e12
    print(f"end slew {light:.4f} ps empty, {heavy:.4f} ps loaded")
    assert light < 60.0 < heavy
    with pytest.raises(LoadError, match="end load swinging test load: the end slew of n = 4"):
        end_slew_load(bare, T_W, SwingingLoad())
    with pytest.raises(LoadError, match="swinging test load"):
        estimate("admittance", 4, 1000.0, 1e-15, T_W, SwingingLoad())


# Past the records

# n = 24, C = 1 fF, t_w = 20 ps and 1 fF at the slowest record: doubling or halving that load
# moves C_eff by 0.1 % at R = 90.04 ohm, where the end slew is 55.4 ps
NEAR_LIMIT = EndLoad(f"{CELL}/D rise CLK=0", (10.0, 20.0, 40.0),
                     (0.80 * FEMTO, 0.90 * FEMTO, 1.00 * FEMTO))

# A pin recorded at every slew of a plan, 5 to 640 ps
SLOW_PIN = EndLoad(f"{CELL}/CLK rise D=0", (5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0, 640.0),
                   tuple(value * FEMTO for value in (0.50, 0.52, 0.53, 0.55, 0.58, 0.60, 0.62,
                                                     0.63)))


def test_end_load_past_the_records_is_taken_just_inside_the_limit():
    bare = Ladder(24, 90.1, C)
    change = end_load_sensitivity(bare, NEAR_LIMIT.values[-1], T_W)
    ladder, slew = end_slew_load(bare, T_W, NEAR_LIMIT)
    print(f"R = 90.1 ohm: end slew {slew:.6g} ps, doubling or halving 1 fF moves C_eff by "
          f"{100 * change:.5f} %")
    assert 0.997 * END_LOAD_SENSITIVITY < change < END_LOAD_SENSITIVITY
    assert slew > NEAR_LIMIT.slews_ps[-1]
    assert ladder.load == read_end_load(NEAR_LIMIT, slew, bare, T_W) == NEAR_LIMIT.values[-1]
    for method in ("admittance", "regime"):
        result = estimate(method, 24, 90.1, C, T_W, NEAR_LIMIT)
        assert result.model == "admittance"
        assert (result.load, result.load_slew_ps) == (ladder.load, slew)
        assert result.c_eff == effective_capacitance(ladder, T_W)

    # the plain reader stays strict
    with pytest.raises(LoadError, match="lies outside its records"):
        NEAR_LIMIT.at(slew)


def test_end_load_past_the_records_is_refused_just_past_the_limit():
    bare = Ladder(24, 90.0, C)
    change = end_load_sensitivity(bare, NEAR_LIMIT.values[-1], T_W)
    slew = bare.with_load(NEAR_LIMIT.values[-1]).modes.end_slew(T_W) * 1e12
    print(f"R = 90 ohm: end slew {slew:.6g} ps, doubling or halving 1 fF moves C_eff by "
          f"{100 * change:.5f} %")
    assert END_LOAD_SENSITIVITY < change < 1.002 * END_LOAD_SENSITIVITY
    message = (f"end load {CELL}/D rise CLK=0: end slew {slew:.4g} ps lies past its slowest "
               f"record of 40 ps, where doubling or halving the load moves C_eff by "
               f"{100 * change:.4g} %, not under 0.1 %")
    with pytest.raises(LoadError, match=re.escape(message)):
        end_slew_load(bare, T_W, NEAR_LIMIT)
    for method in ("admittance", "regime"):
        with pytest.raises(LoadError, match=re.escape(message)):
            estimate(method, 24, 90.0, C, T_W, NEAR_LIMIT)
    print(message)


def test_end_load_below_the_records_is_refused_naming_the_pin():
    # the slow ladder barely feels its end load, and the read still fails
    slow = Ladder(100, 3e-9 / 2e-15, 2e-15)
    change = end_load_sensitivity(slow, SLOW_PIN.values[0], 75e-12)
    print(f"slow ladder: doubling or halving 0.5 fF moves C_eff by {100 * change:.3g} %")
    assert change < 1e-9
    with pytest.raises(LoadError, match=re.escape(
            f"end load {CELL}/CLK rise D=0: end slew 4 ps lies below its fastest record of 5 ps")):
        read_end_load(SLOW_PIN, 4.0, slow, 75e-12)

    # a 10 ps ramp: lumped reads at the 8 ps head slew, admittance at an end slew inside
    narrow = EndLoad(f"{CELL}/D rise CLK=0", SLEWS, RISING)
    with pytest.raises(LoadError, match=re.escape(
            f"end load {CELL}/D rise CLK=0: end slew 8 ps lies below its fastest record of 10 ps")):
        estimate("lumped", 24, 100.0, C, 10e-12, narrow)
    result = estimate("admittance", 24, 100.0, C, 10e-12, narrow)
    print(f"lumped refused at 8 ps, {shown(result)}")
    assert SLEWS[0] < result.load_slew_ps < SLEWS[-1]
    assert result.load == narrow.at(result.load_slew_ps)


def test_end_load_far_behind_a_long_slow_ladder_is_taken_at_the_slowest_record():
    n, c, t_w = 100, 2e-15, 75e-12
    bare = Ladder(n, 3e-9 / c, c)
    ladder, slew = end_slew_load(bare, t_w, SLOW_PIN)
    change = end_load_sensitivity(bare, SLOW_PIN.values[-1], t_w)
    print(f"end slew {slew:.4g} ps, doubling or halving 0.63 fF moves C_eff by "
          f"{100 * change:.3g} %")
    assert slew > 1e6
    assert change < 1e-9
    assert ladder.load == SLOW_PIN.values[-1]
    result = estimate("admittance", n, 3e-9 / c, c, t_w, SLOW_PIN)
    print(shown(result))
    assert (result.load, result.load_slew_ps) == (ladder.load, slew)
    assert result.c_eff == effective_capacitance(ladder, t_w)

    # a 1 ns head ramp puts the head slew of lumped past the records too
    head = estimate("lumped", n, 3e-9 / c, c, 1e-9, SLOW_PIN)
    print(shown(head))
    assert close(head.load_slew_ps, 800.0, rel=1e-12)
    assert head.load == SLOW_PIN.values[-1]
    assert close(head.c_eff, (n + 1) * c + SLOW_PIN.values[-1], rel=1e-12)


# Refusals

def test_estimate_refuses_an_unknown_method():
    with pytest.raises(LoadError, match="method 'elmore' is not one of"):
        estimate("elmore", 6, 100.0, C, T_W, RECORDED)
    print("refused method elmore")
    assert issubclass(LoadError, IrisError)


def test_estimate_refuses_a_ramp_that_is_not_a_time():
    for t_w in (0.0, -20e-12, float("nan"), float("inf"), True, "20e-12"):
        with pytest.raises(LoadError, match=re.escape(f"t_w is {t_w!r}")):
            estimate("lumped", 6, 100.0, C, t_w, RECORDED)
        print(f"refused t_w {t_w!r}")


def test_estimate_refuses_no_segments():
    for method in METHODS:
        with pytest.raises(LoadError, match=re.escape(f"{method}: n is 0")):
            estimate(method, 0, 100.0, C, T_W, RECORDED)
        print(f"{method} refused n = 0")
    with pytest.raises(LoadError, match="R is -100.0"):
        estimate("two_node", 6, -100.0, C, T_W, RECORDED)


def test_estimate_refuses_thresholds_that_are_not_a_span():
    for low, high in ((0.9, 0.1), (0.5, 0.5), (-0.1, 0.9), (0.1, 1.1)):
        with pytest.raises(LoadError, match=re.escape(f"slew thresholds {low!r} and {high!r}")):
            estimate("admittance", 6, 100.0, C, T_W, RECORDED, low=low, high=high)
        print(f"refused {low} to {high}")


def test_estimate_refuses_an_end_load_read_outside_its_records():
    # doubling or halving 0.6 fF on a 7 fF ladder that follows its head moves C_eff by 7.7 %
    narrow = EndLoad(f"{CELL}/D rise CLK=0", SLEWS, RISING)
    for method in ("lumped", "admittance"):
        with pytest.raises(LoadError, match=re.escape(
                f"end load {CELL}/D rise CLK=0: end slew 160 ps lies past its slowest record of "
                f"80 ps, where doubling or halving the load moves C_eff by 7.747 %")):
            estimate(method, 6, 100.0, C, 200e-12, narrow)
        print(f"{method} refused a 160 ps head slew")


def test_end_load_a_rounding_step_past_either_end_reads_that_record():
    # a 100 ps ramp read at 10 to 90 % gives a head slew a rounding step past 80 ps
    records = EndLoad(f"{CELL}/CLK rise D=1", (5.0, 20.0, 80.0), (0.5e-15, 0.6e-15, 0.7e-15))
    sensitive = Ladder(24, 10.0, C)
    head = 100e-12 * (0.9 - 0.1) * 1e12
    print(f"head slew of a 100 ps ramp: {head!r} ps")
    for slew, value in ((80.0 * (1 + 1e-10), 0.7e-15), (80.0 * (1 - 1e-10), 0.7e-15),
                        (5.0 * (1 - 1e-10), 0.5e-15), (head, 0.7e-15)):
        assert read_end_load(records, slew, sensitive, 100e-12) == value

    # a share past the slack is past the records again, in both directions
    assert end_load_sensitivity(sensitive, 0.7e-15, 100e-12) > END_LOAD_SENSITIVITY
    with pytest.raises(LoadError, match="lies past its slowest record of 80 ps"):
        read_end_load(records, 80.0 * (1 + 1e-8), sensitive, 100e-12)
    with pytest.raises(LoadError, match="lies below its fastest record of 5 ps"):
        read_end_load(records, 5.0 * (1 - 1e-8), sensitive, 100e-12)

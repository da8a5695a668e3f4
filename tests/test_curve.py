import math
import re

import numpy as np
import pytest

from iris.checks import ladder as check
from iris.ladder import ChargeCurve, CurveSolution, Ladder, LadderError, effective_capacitance, \
    probe_nodes
from iris.loads import CurveNodes, EndLoad, ExactNodes, LoadError, estimate
from iris.run import run_decks

FEMTO = 1e-15
C = 0.1845e-15
LOAD = 1.4e-15

# One point of each regime at alpha = 10, with a ramp of 18.75 ps full rail (15 ps slew)
REGIMES = (("small", 100, 1e-15, 18.75e-12), ("same", 6, 1e-13, 18.75e-12),
           ("large", 24, 3e-9, 75e-12))


def linear_curve(value: float) -> ChargeCurve:
    return ChargeCurve(tuple(value * step / 20 for step in range(21)))


def segment(tau: float) -> float:
    return 2e-15 if tau >= 1e-10 else C


# Integration against the modal solution

@pytest.mark.parametrize("regime, n, tau, t_w", REGIMES)
def test_linear_curve_matches_the_modal_solution(regime, n, tau, t_w):
    c = segment(tau)
    bare = Ladder(n, tau / c, c)
    solution = CurveSolution(bare, linear_curve(LOAD), t_w)
    modes = bare.with_load(LOAD).modes
    exact = effective_capacitance(bare.with_load(LOAD), t_w)
    error = solution.charge() / exact - 1
    print(f"{regime}: n = {n}, tau = {tau:g} s, C_eff {solution.charge() / FEMTO:.6f} fF "
          f"against {exact / FEMTO:.6f} fF ({100 * error:+.5f} %)")
    assert abs(error) <= 1e-4
    for node in probe_nodes(n):
        ours, theirs = solution.crossing(node, 0.5), modes.crossing(node, 0.5, t_w)
        print(f"  node {node}: 50 % at {ours * 1e12:.5f} ps against {theirs * 1e12:.5f} ps")
        assert abs(ours / theirs - 1) <= 1e-4
        assert abs(solution.voltage(node, t_w) - modes.voltage(node, t_w, t_w)) <= 1e-4


def test_steeper_curve_above_the_knee_charges_more_behind_a_fast_ladder():
    # a fast ladder ends at full swing, so its charge is the curve's own full value plus the
    # ladder's, whatever the curve's shape; a slow one sees the lower piece only
    low, high = 0.9 * FEMTO, 1.6 * FEMTO
    knee = [low * step / 20 for step in range(11)]
    curve = ChargeCurve(tuple(knee + [knee[-1] + high * step / 20 for step in range(1, 11)]))
    fast = CurveSolution(Ladder(4, 1e-18 / C, C), curve, 20e-12)
    total = 5 * C + curve.full
    print(f"fast: {fast.charge() / FEMTO:.6f} fF against {total / FEMTO:.6f} fF")
    assert math.isclose(fast.charge(), total, rel_tol=1e-4)
    slow = CurveSolution(Ladder(4, 3e-9 / 2e-15, 2e-15), curve, 20e-12)
    linear = CurveSolution(Ladder(4, 3e-9 / 2e-15, 2e-15), linear_curve(curve.full), 20e-12)
    print(f"slow: {slow.charge() / FEMTO:.6f} fF, linear end {linear.charge() / FEMTO:.6f} fF")
    assert slow.charge() < linear.charge()


def test_curve_against_ngspice_with_a_switched_capacitor(build):
    decks, regimes = [], []
    for point in check.TRANSIENT_POINTS:
        decks.append(check.transient_deck(check.case_ladder(point["n"], point["tau"]),
                                          point["slew_ps"], curve=True))
        regimes.append(point["regime"])
    for deck, result, regime in zip(decks, run_decks(decks, build, 2), regimes):
        row = check.transient_row(deck, result["points"], regime)
        print(f"{regime}: C_eff {row['c_eff_ff']:.5f} fF, ngspice {row['ngspice_ff']:.5f} fF, "
              f"crossing off by {row['crossing_error_ps']:.4f} ps of {row['crossing_ps']:.3f}")
        assert row["charge_error"] <= 1e-3
        assert row["crossing_error_ps"] <= max(1e-3 * row["crossing_ps"],
                                               row["crossing_allowed_ps"])


# Curves

def test_curve_reads_off_its_knots_and_past_its_ends():
    charges = (0.0, 0.1, 0.3, 0.6, 1.0)
    curve = ChargeCurve(charges)

    # last piece from 0.75 to 1: 0.6 + 1.6 (x - 0.75)
    for swing, expected in ((0.8, 0.68), (0.1, 0.04), (1.5, 1.0 + 1.6 * 0.5), (-0.5, -0.2)):
        value = float(curve.charge(swing))
        print(f"q({swing}) = {value:.6f}")
        assert math.isclose(value, expected, rel_tol=1e-12)


def test_garbled_curves_are_refused():
    cases = (((0.0, 0.2, 0.2, 0.5), "not rising at step 2"),
             ((0.0, 0.3, 0.2, 0.5), "not rising at step 2"),
             ((0.1, 0.2, 0.5), "starts at 0.1"),
             ((0.0, float("nan"), 0.5), "not two or more finite values"),
             ((0.0,), "not two or more finite values"))
    for charges, words in cases:
        with pytest.raises(LadderError, match=re.escape(words)):
            ChargeCurve(charges)
        print(f"refused {charges}: {words}")


def test_solution_refuses_a_ladder_with_a_linear_load_and_nodes_outside_it():
    with pytest.raises(LadderError, match="already has a linear end load"):
        CurveSolution(Ladder(4, 100.0, C, LOAD), linear_curve(LOAD), 20e-12)
    solution = CurveSolution(Ladder(4, 100.0, C), linear_curve(LOAD), 20e-12)
    for node in (-1, 5, True):
        with pytest.raises(LadderError, match="is not a node"):
            solution.crossing(node, 0.5)
    with pytest.raises(LadderError, match="must lie between 0 and 1"):
        solution.crossing(2, 1.0)


# End loads with curves

def recorded_curves(values: tuple, bends: tuple) -> tuple:
    """Curves that bend differently at each slew and end on their values."""
    curves = []
    for value, bend in zip(values, bends):
        shape = [(step / 20) ** bend for step in range(1, 21)]
        curves.append(tuple(value * point for point in shape[:-1]) + (value,))
    return tuple(curves)


VALUES = (0.5 * FEMTO, 1.0 * FEMTO, 2.5 * FEMTO)
CURVED = EndLoad("X/D rise s", (10.0, 20.0, 80.0), VALUES, recorded_curves(VALUES, (1.0, 1.5, 2.0)))


def test_curve_at_a_slew_in_the_last_interval():
    # 40 ps lies halfway between 20 and 80 ps in log slew
    curve = CURVED.curve_at(40.0)
    for step in (5, 13, 20):
        low = 1.0 * FEMTO * (step / 20) ** 1.5
        high = 2.5 * FEMTO * (step / 20) ** 2.0
        expected = (low + high) / 2
        print(f"step {step}: {curve.charges[step] / FEMTO:.6f} fF against {expected / FEMTO:.6f}")
        assert math.isclose(curve.charges[step], expected, rel_tol=1e-12)
    assert math.isclose(curve.full, CURVED.at(40.0), rel_tol=1e-12)

    # off the knots of the swing as well: 0.63 between steps 12 and 13
    left, right = curve.charges[12], curve.charges[13]
    assert math.isclose(float(curve.charge(0.63)), left + 0.6 * (right - left), rel_tol=1e-9)


def test_end_load_refuses_garbled_curves():
    good = recorded_curves(VALUES, (1.0, 1.5, 2.0))
    falling = (good[0][:5] + (good[0][3],) + good[0][6:],) + good[1:]
    short = (good[0][:-2] + (good[0][-1],),) + good[1:]
    other_grid = good[:2]
    off_end = (good[0][:-1] + (0.6 * FEMTO,),) + good[1:]
    for curves, words in ((falling, "not rising at step 6"), (short, "has 19 points, not 20"),
                          (other_grid, "2 charge curves for 3 slews"),
                          (off_end, "ends at 6e-16 F, not on its value 5e-16 F")):
        with pytest.raises(LoadError, match=re.escape(words)):
            EndLoad("X/D rise s", (10.0, 20.0, 80.0), VALUES, curves)
        print(f"refused: {words}")


def test_admittance_takes_the_curve_and_the_other_methods_its_full_value():
    n, tau, t_w = 6, 1e-13, 18.75e-12
    found = estimate("admittance", n, tau / C, C, t_w, CURVED)
    linear = EndLoad("X/D rise s", (10.0, 20.0, 80.0), VALUES)
    plain = estimate("admittance", n, tau / C, C, t_w, linear)
    print(f"curve {found.c_eff / FEMTO:.6f} fF at an end slew of {found.load_slew_ps:.3f} ps, "
          f"linear {plain.c_eff / FEMTO:.6f} fF")
    assert isinstance(found.nodes, CurveNodes) and isinstance(plain.nodes, ExactNodes)
    assert found.load_slew_ps == plain.load_slew_ps and found.load == plain.load

    # every curve bends below its line, so the end node takes less charge part-way
    assert found.c_eff < plain.c_eff
    for method in ("lumped", "two_term", "two_term_moment"):
        assert estimate(method, n, tau / C, C, t_w, CURVED).c_eff == \
            estimate(method, n, tau / C, C, t_w, linear).c_eff

    # a curve that is the line itself gives the modal value
    lines = tuple(tuple(value * step / 20 for step in range(1, 20)) + (value,) for value in VALUES)
    same = estimate("admittance", n, tau / C, C, t_w,
                    EndLoad("X/D rise s", (10.0, 20.0, 80.0), VALUES, lines))
    assert math.isclose(same.c_eff, plain.c_eff, rel_tol=1e-4)


def test_voltage_a_rounding_step_past_the_end_and_no_further():
    # the end node crosses inside the ramp, so the solution ends with the ramp itself
    t_w = 41.25e-12
    solution = CurveSolution(Ladder(4, 1e-17 / C, C), linear_curve(LOAD), t_w)
    assert solution.times[-1] == pytest.approx(t_w, rel=1e-12)
    assert solution.voltage(4, t_w * (1 + 1e-6)) == pytest.approx(1.0, abs=1e-3)
    with pytest.raises(LadderError, match="lies outside the solution"):
        solution.voltage(4, t_w * 1.001)
    print(f"end node at the window's end {solution.voltage(4, t_w):.6f}")


def test_curve_nodes_keep_the_probe_nodes_and_nothing_else():
    n, tau, t_w = 6, 1e-13, 18.75e-12
    found = estimate("admittance", n, tau / C, C, t_w, CURVED)
    full = CurveSolution(Ladder(n, tau / C, C), CURVED.curve_at(found.load_slew_ps), t_w)
    for node in probe_nodes(n):
        assert found.nodes.crossing(node, 0.5, t_w) == pytest.approx(full.crossing(node, 0.5),
                                                                      rel=1e-12)
        assert found.nodes.voltage(node, t_w, t_w) == pytest.approx(full.voltage(node, t_w),
                                                                     rel=1e-12)
    print(f"kept nodes {sorted(found.nodes.crossings)}")
    with pytest.raises(LoadError, match="not a probe node"):
        found.nodes.crossing(4, 0.5, t_w)
    with pytest.raises(LoadError, match="keeps the 0.5 crossing"):
        found.nodes.crossing(n, 0.9, t_w)
    with pytest.raises(LoadError, match="keeps node voltages"):
        found.nodes.voltage(n, t_w / 2, t_w)
    with pytest.raises(LadderError, match="was not kept"):
        CurveSolution(Ladder(n, tau / C, C), linear_curve(LOAD), t_w, keep=[2]).voltage(4, t_w)

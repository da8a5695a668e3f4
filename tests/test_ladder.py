import math
import re

import numpy as np
import pytest
from scipy.integrate import quad
from scipy.optimize import brentq

from iris import IrisError
from iris.ladder import (Ladder, LadderError, effective_capacitance, phi1, probe_nodes,
                         window_capacitance)

FREQUENCIES = np.logspace(6, 12, 20)
SEGMENTS = (1, 4, 6, 24, 100, 128)
TAUS = (1e-17, 1e-15, 1e-13, 1e-11, 1e-10, 3e-9)
WIRE_C = 0.1845e-15
END_LOAD = 0.56e-15
LIMIT = 1e-9

# Far nodes of a long slow ladder fall below any double at 1 THz; there both sides must be
# below the floor together instead of agreeing to a relative figure
FLOOR = 1e-290


def ladders():
    for n in SEGMENTS:
        for tau in TAUS:
            for load in (0.0, END_LOAD):
                yield Ladder(n, tau / WIRE_C, WIRE_C, load)


def continued_fraction(ladder, frequencies):
    s = 2j * np.pi * frequencies
    y = s * (ladder.c + ladder.load)
    for _ in range(ladder.n):
        y = s * ladder.c + 1 / (ladder.r + 1 / y)
    return y


def dense_transfer(ladder, frequencies):
    """V_k/V_0 of nodes 0 to n, one row per frequency, from the node equations."""
    n, g = ladder.n, 1 / ladder.r
    s = 2j * np.pi * frequencies
    caps = np.full(n, ladder.c)
    caps[-1] += ladder.load
    conductance = np.full(n, 2 * g)
    conductance[-1] = g
    index = np.arange(n)
    matrix = np.zeros((len(frequencies), n, n), dtype=complex)
    matrix[:, index, index] = s[:, None] * caps + conductance
    matrix[:, index[1:], index[:-1]] = -g
    matrix[:, index[:-1], index[1:]] = -g
    drive = np.zeros((len(frequencies), n, 1), dtype=complex)
    drive[:, 0, 0] = g
    nodes = np.linalg.solve(matrix, drive)[..., 0]
    return np.concatenate((np.ones((len(frequencies), 1)), nodes), axis=1)


def relative(ours, theirs):
    return np.abs(ours - theirs) / np.abs(theirs)


def elmore(ladder):
    first, second = ladder.moments(2)
    return -second / first


def test_admittance_matches_continued_fraction():
    worst = 0.0
    for ladder in ladders():
        error = relative(ladder.admittance(FREQUENCIES), continued_fraction(ladder, FREQUENCIES))
        worst = max(worst, float(error.max()))
        print(f"n = {ladder.n:3d}, tau = {ladder.tau:g} s, C_L = {ladder.load:g} F: "
              f"{error.max():.2e}")
        assert np.all(error < LIMIT)
    print(f"worst {worst:.2e}")


def test_transfer_matches_dense_solve():
    worst = 0.0
    for ladder in ladders():
        exact = dense_transfer(ladder, FREQUENCIES)
        ours = np.array([ladder.transfer(node, FREQUENCIES) for node in range(ladder.n + 1)]).T
        kept = np.abs(exact) > FLOOR
        error = relative(ours[kept], exact[kept])
        worst = max(worst, float(error.max()))
        print(f"n = {ladder.n:3d}, tau = {ladder.tau:g} s, C_L = {ladder.load:g} F: "
              f"{error.max():.2e}, {np.count_nonzero(~kept)} values below the floor")
        assert np.all(error < LIMIT)
        assert np.all(np.abs(ours[~kept]) < 1e3 * FLOOR)

        # the head current is the sum of the node capacitor currents
        caps = ladder.capacitances()
        summed = 2j * np.pi * FREQUENCIES * (exact @ caps)
        assert np.all(relative(ladder.admittance(FREQUENCIES), summed) < LIMIT)
    print(f"worst {worst:.2e}")


def test_admittance_at_low_frequency_follows_the_moments():
    # Im Y/w = y1 - y3 w^2 and Re Y = -y2 w^2; the real part is a few parts in 1e9 of |Y|,
    # so it keeps fewer digits
    for ladder in (Ladder(24, 1000.0, 1e-15), Ladder(24, 1000.0, 1e-15, 2e-15)):
        first, second, third = ladder.moments(3)
        for frequency in (1e3, 1e4):
            omega = 2 * np.pi * frequency
            value = complex(ladder.admittance(frequency))
            print(f"C_L = {ladder.load:g} F, {frequency:g} Hz: {value.imag / omega:.15g} F "
                  f"against {first - third * omega ** 2:.15g} F")
            assert math.isclose(value.imag / omega, first - third * omega ** 2, rel_tol=1e-12)
            assert math.isclose(value.real, -second * omega ** 2, rel_tol=1e-6)


def test_first_moment_is_total_capacitance():
    for n in SEGMENTS:
        for load in (0.0, END_LOAD):
            ladder = Ladder(n, 250.0, WIRE_C, load)
            first = ladder.moments(1)[0]
            print(f"n = {n}, C_L = {load:g} F: y1 = {first:g} F")
            assert math.isclose(first, (n + 1) * WIRE_C + load, rel_tol=1e-14)


def test_second_moment_matches_hand_formula():
    # n = 3, R = 100, C = 1 fF, C_L = 2 fF:
    # C^2 n(n+1)(2n+1)/6 = 14e-30, C C_L n(n+1) = 24e-30, C_L^2 n = 12e-30,
    # so y2 = -100 * 50e-30 = -5e-27
    ladder = Ladder(3, 100.0, 1e-15, 2e-15)
    second = ladder.moments(2)[1]
    print(f"hand point: y2 = {second:.15g}")
    assert math.isclose(second, -5e-27, rel_tol=1e-12)

    for n in SEGMENTS:
        for load in (0.0, END_LOAD):
            r, c = 300.0, WIRE_C
            hand = -r * (c * c * n * (n + 1) * (2 * n + 1) / 6 + c * load * n * (n + 1)
                         + load * load * n)
            second = Ladder(n, r, c, load).moments(2)[1]
            print(f"n = {n}, C_L = {load:g} F: y2 = {second:.6g}, hand {hand:.6g}")
            assert math.isclose(second, hand, rel_tol=1e-12)


def test_third_moment_matches_dense_matrices():
    for n in SEGMENTS:
        for load in (0.0, END_LOAD):
            ladder = Ladder(n, 300.0, WIRE_C, load)
            g = 1 / ladder.r

            # grounded head: the conductance matrix of nodes 1 to n, node 0 held at zero
            conductance = np.diag(np.full(n, 2 * g)) - g * np.eye(n, k=1) - g * np.eye(n, k=-1)
            conductance[-1, -1] = g
            inverse = np.zeros((n + 1, n + 1))
            inverse[1:, 1:] = np.linalg.inv(conductance)
            mass = np.diag(ladder.capacitances())
            ones = np.ones(n + 1)
            dense = [(-1) ** q * ones @ mass @ np.linalg.matrix_power(inverse @ mass, q) @ ones
                     for q in range(3)]

            ours = ladder.moments(3)
            print(f"n = {n}, C_L = {load:g} F: y3 = {ours[2]:.6g}, dense {dense[2]:.6g}")
            assert len(ours) == 3
            assert ours[2] > 0
            for mine, theirs in zip(ours, dense):
                assert math.isclose(mine, theirs, rel_tol=1e-11)


def test_charge_of_a_long_ramp_tends_to_second_moment():
    for n in (1, 6, 24, 128):
        ladder = Ladder(n, 1000.0, 0.2e-15, END_LOAD)
        second = ladder.moments(2)[1]
        errors = []
        for multiple in (5, 20, 100):
            t_w = multiple * elmore(ladder)
            limit = ladder.total + second / t_w
            errors.append(abs(ladder.modes.charge(t_w, t_w) - limit) / abs(second / t_w))
        print(f"n = {n}: error over the second term at 5, 20 and 100 Elmore times "
              f"{', '.join(f'{error:.2e}' for error in errors)}")
        assert errors[0] > errors[1]
        assert errors[2] < 1e-9
        assert effective_capacitance(ladder, t_w) == ladder.modes.charge(t_w, t_w)


def test_charge_long_after_the_ramp_is_total():
    for n in (1, 6, 24, 128):
        for load in (0.0, END_LOAD):
            ladder = Ladder(n, 1000.0, 0.2e-15, load)
            t_w = 20e-12
            slowest = 1 / ladder.modes.rates.min()
            late = ladder.modes.charge(t_w + 60 * slowest, t_w)
            print(f"n = {n}, C_L = {load:g} F: {late:.15g} F against {ladder.total:.15g} F")
            assert math.isclose(late, ladder.total, rel_tol=1e-12)
            assert window_capacitance(ladder, t_w, 60 * slowest) == late
            assert window_capacitance(ladder, t_w, 0.0) == effective_capacitance(ladder, t_w)


def integrated(modes, start, stop, t_w):
    # the head current changes on the scale of tau right after each corner of the ramp,
    # so quad is given breakpoints packed towards the start
    span = stop - start
    points = [start + span * 10.0 ** -k for k in range(1, 8)]
    value, _ = quad(lambda time: modes.current(time, t_w), start, stop, points=points,
                    epsrel=1e-12, epsabs=0.0, limit=500)
    return value


def test_current_integrates_to_charge():
    for n in (1, 6, 24):
        ladder = Ladder(n, 1000.0, 0.2e-15, END_LOAD)
        modes = ladder.modes
        tail = 20 / modes.rates.min()
        for multiple in (0.1, 1.0, 10.0):
            t_w = multiple * elmore(ladder)
            during = integrated(modes, 0.0, t_w, t_w)
            after = integrated(modes, t_w, t_w + tail, t_w)
            print(f"n = {n}, t_w = {t_w:.4g} s: {during:.12g} and {during + after:.12g} F "
                  f"against {modes.charge(t_w, t_w):.12g} and "
                  f"{modes.charge(t_w + tail, t_w):.12g} F")
            assert math.isclose(during, modes.charge(t_w, t_w), rel_tol=1e-9)
            assert math.isclose(during + after, modes.charge(t_w + tail, t_w), rel_tol=1e-9)


def test_node_voltages_rise_in_time_and_lag_along_the_chain():
    for load in (0.0, END_LOAD):
        ladder = Ladder(24, 1000.0, 0.2e-15, load)
        t_w = elmore(ladder)
        stop = t_w + 30 / ladder.modes.rates.min()
        times = np.concatenate((np.linspace(0.0, t_w, 60), np.geomspace(t_w, stop, 80)[1:]))
        voltages = np.array([[ladder.modes.voltage(node, time, t_w) for time in times]
                             for node in range(ladder.n + 1)])
        print(f"C_L = {load:g} F: end node at the ramp's end {voltages[-1, 59]:.4f}, "
              f"at the last time {voltages[-1, -1]:.12f}")
        assert np.all(np.diff(voltages, axis=1) >= -1e-12)
        assert np.all(np.diff(voltages, axis=0) <= 1e-12)
        assert np.all(voltages >= -1e-12) and np.all(voltages <= 1 + 1e-12)
        assert voltages[0, 59] == 1.0
        assert abs(voltages[-1, -1] - 1.0) < 1e-12


def test_crossings():
    ladder = Ladder(24, 1000.0, 0.2e-15, END_LOAD)
    t_w = 20e-12
    for level in (0.1, 0.5, 0.9):
        assert ladder.modes.crossing(0, level, t_w) == level * t_w
        times = [ladder.modes.crossing(node, level, t_w) for node in probe_nodes(24)]
        print(f"level {level}: crossings {', '.join(f'{time * 1e12:.4f}' for time in times)} ps")
        assert times == sorted(times)
        for node, time in zip(probe_nodes(24), times):
            assert abs(ladder.modes.voltage(node, time, t_w) - level) < 1e-8


def single_rc(time, tau, t_w):
    """Far node of one segment under a unit ramp, worked by hand."""
    if time <= t_w:
        return (time - tau * (1 - math.exp(-time / tau))) / t_w
    return 1 - (tau / t_w) * math.expm1(t_w / tau) * math.exp(-time / tau)


def test_end_slew_of_one_segment_matches_single_rc():
    ladder = Ladder(1, 500.0, 1e-15, 1e-15)
    tau = 500.0 * 2e-15

    # t_w = tau/10: the end is at 1 - 10(1 - e^-0.1) = 0.048 when the ramp ends, so both
    # crossings lie on 1 - A e^(-t/tau) and the slew is tau ln(0.9/0.1) = tau ln 9
    t_w = tau / 10
    slew = ladder.modes.end_slew(t_w)
    print(f"t_w = tau/10: {slew:.12g} s against tau ln 9 = {tau * math.log(9):.12g} s")
    assert single_rc(t_w, tau, t_w) < 0.1
    assert math.isclose(slew, tau * math.log(9), rel_tol=1e-7)

    for multiple in (0.5, 1.0, 10.0):
        t_w = multiple * tau
        low, high = (brentq(lambda time: single_rc(time, tau, t_w) - level, 0.0, t_w + 40 * tau,
                            xtol=1e-24, rtol=1e-14) for level in (0.1, 0.9))
        slew = ladder.modes.end_slew(t_w)
        print(f"t_w = {multiple} tau: {slew:.12g} s against {high - low:.12g} s")
        assert math.isclose(slew, high - low, rel_tol=1e-7)
        for time in (0.7 * t_w, 1.3 * t_w):
            assert math.isclose(ladder.modes.voltage(1, time, t_w), single_rc(time, tau, t_w),
                                rel_tol=1e-12)


def test_phi1_is_continuous_across_its_series_switch():
    below, above = (float(phi1(1e-3 * (1 + side * 1e-12))) for side in (-1, 1))
    closed = -math.expm1(-1e-3) / 1e-3
    print(f"below {below:.17g}, above {above:.17g}, closed form {closed:.17g}")
    assert abs(below - above) < 1e-13
    assert math.isclose(below, closed, rel_tol=1e-13)
    assert math.isclose(above, closed, rel_tol=1e-13)
    assert float(phi1(0.0)) == 1.0
    assert np.allclose(phi1([0.5, 2.0]), [-math.expm1(-0.5) / 0.5, -math.expm1(-2.0) / 2.0],
                       rtol=1e-15)


def refused(error, text, call, *args, **keywords):
    with pytest.raises(error, match=re.escape(text)):
        call(*args, **keywords)
    print(f"refused: {text}")


def test_refuses_segment_counts():
    for n in (0, 129, 4.0, True, -1, None):
        refused(LadderError, f"n is {n!r}", Ladder, n, 100.0, 1e-15)
    for n in (0, 129):
        refused(LadderError, f"n is {n!r}", probe_nodes, n)
    assert issubclass(LadderError, IrisError)


def test_refuses_resistance():
    for r in (None, -100.0, 0.0, 0, float("nan"), float("inf"), "100"):
        refused(LadderError, f"R is {r!r}", Ladder, 4, r, 1e-15)


def test_refuses_capacitances():
    for c in (-1e-15, 0.0, float("nan")):
        refused(LadderError, f"C is {c!r}", Ladder, 4, 100.0, c)
    for load in (-1e-16, float("nan"), float("inf")):
        refused(LadderError, f"C_L is {load!r}", Ladder, 4, 100.0, 1e-15, load)
    assert Ladder(4, 100.0, 1e-15, 0.0).load == 0.0


def test_refuses_nodes_out_of_range():
    ladder = Ladder(4, 100.0, 1e-15)
    for node in (-1, 5, True, 2.0):
        refused(LadderError, f"node {node!r} is not a node", ladder.transfer, node, 1e9)
        refused(LadderError, f"node {node!r} is not a node", ladder.modes.voltage, node,
                1e-12, 1e-12)
    for level in (0.0, 1.0, -0.1):
        refused(LadderError, f"level {level!r}", ladder.modes.crossing, 4, level, 1e-12)


def test_refuses_frequencies():
    ladder = Ladder(4, 100.0, 1e-15)
    refused(LadderError, "frequency array(0.)", ladder.admittance, 0.0)
    refused(LadderError, "frequency array(-1000000.)", ladder.admittance, -1e6)
    refused(LadderError, "frequency array(-1000000.)", ladder.transfer, 2, -1e6)
    refused(LadderError, "frequency array(nan)", ladder.transfer, 2, float("nan"))
    with pytest.raises(LadderError, match=r"frequency array\(\[1000000\., +0\.\]\)"):
        ladder.admittance([1e6, 0.0])


def test_refuses_moment_counts_and_ramps():
    ladder = Ladder(4, 100.0, 1e-15)
    for count in (0, -1, 2.0, True):
        refused(LadderError, f"moment count {count!r}", ladder.moments, count)
    for t_w in (0.0, -1e-12, float("nan")):
        refused(LadderError, f"t_w is {t_w!r}", ladder.modes.charge, 1e-12, t_w)
    refused(LadderError, "time is -1e-12", ladder.modes.charge, -1e-12, 1e-12)
    refused(LadderError, "tail is -1e-12", window_capacitance, ladder, 1e-12, -1e-12)


def test_probe_nodes():
    expected = {4: [1, 2, 3, 4], 6: [2, 3, 5, 6], 24: [6, 12, 18, 24],
                100: [25, 50, 75, 100], 128: [32, 64, 96, 128], 1: [0, 1]}
    for n, nodes in expected.items():
        print(f"n = {n}: {probe_nodes(n)}")
        assert probe_nodes(n) == nodes

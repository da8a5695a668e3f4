import math
import re

import pytest

from iris import IrisError, regime
from iris.regime import (CLAIMS, METHODS, REGIME_METHOD, chain_tau, classify, judge, kappa,
                         route_class, sweep)

SWEEP = (1.0, 2.0, 5.0, 10.0, 20.0, 50.0, 100.0)
T_W = 20e-12
NUDGE = 1e-9


def test_figures_come_from_the_acceptance_file():
    figures = regime.figures()
    print(figures)
    assert figures == {"alpha": 10.0, "sweep": SWEEP}


def test_regime_boundaries():
    for alpha in (10.0, 50.0):
        for t_w in (T_W, 18.75e-12):
            lower = t_w / 200 / alpha
            upper = alpha * t_w
            print(f"alpha {alpha:g}, t_w {t_w:g} s: small below {lower:g} s, "
                  f"large above {upper:g} s")
            assert classify(lower * (1 - NUDGE), t_w, alpha) == "small"
            assert classify(lower, t_w, alpha) == "same"
            assert classify(lower * (1 + NUDGE), t_w, alpha) == "same"
            assert classify(upper * (1 - NUDGE), t_w, alpha) == "same"
            assert classify(upper, t_w, alpha) == "same"
            assert classify(upper * (1 + NUDGE), t_w, alpha) == "large"


def test_regime_boundaries_at_the_figures_alpha():
    # alpha 10: small below t_w/2000 = 1e-14 s, large above 10 t_w = 2e-10 s
    assert classify(0.99e-14, T_W) == "small"
    assert classify(1.01e-14, T_W) == "same"
    assert classify(1.99e-10, T_W) == "same"
    assert classify(2.01e-10, T_W) == "large"
    for tau in (1e-15, 1e-13, 3e-9):
        print(f"tau = {tau:g} s: {classify(tau, T_W)}")
        assert classify(tau, T_W) == classify(tau, T_W, 10.0)


def test_claims_of_each_regime():
    expected = {
        "small": {"lumped", "two_term", "two_term_moment", "admittance", "regime"},
        "same": {"admittance", "regime"},
        "large": {"two_node", "admittance", "regime"},
    }
    points = {"small": 1e-15, "same": 1e-13, "large": 3e-9}
    for name, tau in points.items():
        judgement = judge(1, tau, T_W, 10.0)
        print(f"{name}: claims {judgement.claims}, method {judgement.method}")
        assert judgement.regime == name
        assert set(judgement.claims) == set(CLAIMS[name]) == expected[name]
        for method in METHODS:
            assert judgement.claimed(method) == (method in expected[name])
        assert judgement.claimed(judgement.method)


def test_regime_method_of_each_regime():
    assert REGIME_METHOD == {"small": "two_term", "same": "admittance", "large": "two_node"}
    for name, method in REGIME_METHOD.items():
        print(f"{name}: {method}")
        assert method in CLAIMS[name]
    assert judge(4, 1e-15, T_W).method == "two_term"
    assert judge(4, 1e-13, T_W).method == "admittance"
    assert judge(4, 3e-9, T_W).method == "two_node"


def test_kappa_and_route_class():
    # n = 24: chain tau 300 tau, so kappa 0.03 at tau = 0.03 * 20 ps/300 = 2e-15 s
    assert math.isclose(kappa(24, 2e-15, T_W), 0.03, rel_tol=1e-12)
    assert route_class(0.03 * (1 - NUDGE)) == "short"
    assert route_class(0.03) == "long"
    assert route_class(0.03 * (1 + NUDGE)) == "long"
    below = judge(24, 2e-15 * (1 - 1e-6), T_W)
    above = judge(24, 2e-15 * (1 + 1e-6), T_W)
    print(f"kappa {below.kappa:.9f} {below.route}, {above.kappa:.9f} {above.route}")
    assert (below.route, above.route) == ("short", "long")
    assert math.isclose(below.kappa, 0.03, rel_tol=2e-6)


def test_chain_tau():
    print(f"n = 100, tau = 1 fs: chain {chain_tau(100, 1e-15):g} s")
    assert chain_tau(1, 1e-12) == 1e-12
    assert math.isclose(chain_tau(4, 1e-15), 10e-15, rel_tol=1e-15)
    assert math.isclose(chain_tau(100, 1e-15), 5.05e-12, rel_tol=1e-15)
    assert math.isclose(chain_tau(128, 2e-15), 16512e-15, rel_tol=1e-15)


def test_chain_regime_of_a_long_chain():
    # one segment at 1 fs is below t_w/2000 = 9.375 fs, the chain at 5.05 ps is not
    judgement = judge(100, 1e-15, 18.75e-12)
    print(judgement)
    assert judgement.regime == "small"
    assert judgement.chain_regime == "same"
    assert judgement.chain_claims == CLAIMS["same"]
    assert judgement.method == "two_term"
    assert math.isclose(judgement.kappa, 5.05e-12 / 18.75e-12, rel_tol=1e-12)
    assert judgement.route == "long"


def test_sweep_over_the_alphas():
    # 3e-14 s against t_w/(200 alpha): small at alpha 1 and 2, same order from 5 on;
    # the four-segment chain at 3e-13 s is same order throughout
    result = sweep(4, 3e-14, T_W)
    print(result)
    assert tuple(result) == SWEEP
    assert [result[alpha] for alpha in SWEEP] == [("small", "same")] * 2 + [("same", "same")] * 5

    # 5e-10 s against alpha t_w: large up to alpha 20; its two-segment chain at 1.5e-9 s
    # is large up to alpha 50
    result = sweep(2, 5e-10, T_W)
    print(result)
    assert tuple(result) == SWEEP
    assert [result[alpha][0] for alpha in SWEEP] == ["large"] * 5 + ["same"] * 2
    assert [result[alpha][1] for alpha in SWEEP] == ["large"] * 6 + ["same"]


def refused(text, call, *args):
    with pytest.raises(IrisError, match=re.escape(text)):
        call(*args)
    print(f"refused: {text}")


def test_refuses_times_that_are_not_positive_and_finite():
    for value in (0, 0.0, -1e-15, float("nan"), float("inf"), float("-inf"), True, "1e-15"):
        refused(f"tau is {value!r}", classify, value, T_W)
        refused(f"t_w is {value!r}", classify, 1e-15, value)
        refused(f"tau is {value!r}", kappa, 4, value, T_W)
        refused(f"t_w is {value!r}", judge, 4, 1e-15, value)


def test_refuses_alpha_zero():
    for alpha in (0, 0.0, -10.0):
        refused(f"alpha is {alpha!r}", classify, 1e-15, T_W, alpha)
        refused(f"alpha is {alpha!r}", judge, 4, 1e-15, T_W, alpha)


def test_refuses_no_segments():
    for n in (0, -1, 4.0, True):
        refused(f"n is {n!r}", judge, n, 1e-15, T_W)


def test_refuses_an_unknown_method():
    judgement = judge(4, 1e-15, T_W)
    refused("method 'elmore' is not one of", judgement.claimed, "elmore")


SECTION = "[effective_capacitance]\nerror_pct = 3\n"


def test_figures_refuse_a_garbled_or_missing_file(tmp_path):
    garbled = {
        "syntax": "[effective_capacitance\nalpha = 10\n",
        "no section": "[pin_capacitance]\nkit_median_error_pct = 25\n",
        "no alpha": SECTION + "alpha_sweep = [1, 10]\n",
        "no sweep": SECTION + "alpha = 10\n",
        "alpha zero": SECTION + "alpha = 0\nalpha_sweep = [0, 10]\n",
        "alpha a string": SECTION + "alpha = \"ten\"\nalpha_sweep = [1, 10]\n",
        "alpha a flag": SECTION + "alpha = true\nalpha_sweep = [1, 10]\n",
        "alpha not in sweep": SECTION + "alpha = 3\nalpha_sweep = [1, 10]\n",
        "negative sweep": SECTION + "alpha = 10\nalpha_sweep = [-1, 10]\n",
        "section a number": "effective_capacitance = 10\n",
    }
    for label, text in garbled.items():
        path = tmp_path / f"{label.replace(' ', '_')}.toml"
        path.write_text(text)
        with pytest.raises(IrisError, match=re.escape(str(path))):
            regime.figures.__wrapped__(path)
        print(f"refused {label}")

    missing = tmp_path / "absent.toml"
    with pytest.raises(IrisError, match=re.escape(f"{missing} are unreadable")):
        regime.figures.__wrapped__(missing)

    # a well-formed file passes, so the refusals above are the file's own
    good = tmp_path / "good.toml"
    good.write_text(SECTION + "alpha = 5\nalpha_sweep = [1, 5, 50]\n")
    assert regime.figures.__wrapped__(good) == {"alpha": 5.0, "sweep": (1.0, 5.0, 50.0)}


def test_figures_refuse_a_sweep_that_is_not_a_list(tmp_path):
    path = tmp_path / "acceptance.toml"
    path.write_text(SECTION + "alpha = 10\nalpha_sweep = 10\n")
    print(f"sweep of one number in {path}")
    with pytest.raises(IrisError, match=re.escape(str(path))):
        regime.figures.__wrapped__(path)

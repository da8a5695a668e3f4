import json
import math

import numpy as np
import pytest

from iris import IrisError
from iris.checks import ladder as check
from iris.ladder import Ladder
from iris.run import run_deck

TOP = 1e12


def direct_admittance(ladder: Ladder, frequency: float) -> complex:
    """Y_n from V_k = A a^k + B b^k, the textbook form with powers of both roots."""
    s = 2j * np.pi * frequency
    x = s * ladder.tau
    q = np.sqrt(x + x * x / 4)
    a, b = 1 + x / 2 + q, 1 + x / 2 - q
    g = s * ladder.r * (ladder.c + ladder.load)
    n = ladder.n
    with np.errstate(all="ignore"):
        left = a ** (n - 1) - (1 + g) * a ** n
        right = b ** (n - 1) - (1 + g) * b ** n
        big = -right / (left - right)
        small = 1 - big
        first = big * a + small * b
    return s * ladder.c + (1 - first) / ladder.r


def test_direct_form_loses_the_bounds_where_the_stable_form_holds(build):
    for tau in (1e-10, 3e-9):
        ladder = check.case_ladder(128, tau)
        deck = check.ac_deck(ladder, frequencies=(TOP,))
        points = run_deck(deck, build)["points"]
        measured = complex(points[1]["yr"], points[1]["yi"])
        stable = check.compare(complex(ladder.admittance(TOP)), measured)
        direct = check.compare(direct_admittance(ladder, TOP), measured)
        print(f"n = 128, tau = {tau:g} s, 1 THz: stable {stable}, direct {direct}")
        assert stable[0] <= check.MAGNITUDE_LIMIT and stable[1] <= check.PHASE_LIMIT_DEGREES
        assert not (direct[0] <= check.MAGNITUDE_LIMIT and direct[1] <= check.PHASE_LIMIT_DEGREES)

    # at a short ladder and low frequency both forms agree, so the test form itself is sound
    ladder = check.case_ladder(4, 1e-13)
    ours, textbook = complex(ladder.admittance(1e9)), direct_admittance(ladder, 1e9)
    print(f"n = 4, 1 GHz: stable {ours}, direct {textbook}")
    assert abs(textbook / ours - 1) < 1e-9


def test_ac_deck_of_a_short_ladder_matches(build):
    ladder = check.case_ladder(6, 1e-11)
    deck = check.ac_deck(ladder, frequencies=(1e6, 1e9, 1e12))
    rows = check.ac_rows(deck, run_deck(deck, build)["points"])
    for row in rows:
        print(row)
    assert len(rows) == 3 * (1 + len(check.probe_nodes(6)))
    assert check.problems_of(rows, []) == []


def test_compare_below_the_double_range():
    assert check.compare(1e-320, 0.0) == (0.0, 0.0)
    assert check.compare(1e-320, 1e-200)[0] == 1.0
    assert check.compare(1e-3, 0.0)[0] == 1.0
    magnitude, phase = check.compare(1.0, 1.001 * np.exp(1j * math.radians(0.05)))
    print(magnitude, phase)
    assert magnitude == pytest.approx(1e-3, rel=1e-6)
    assert phase == pytest.approx(0.05, rel=1e-6)


def test_worst_in_both_orders():
    low = {"name": "low", "magnitude": 1e-5}
    high = {"name": "high", "magnitude": 3e-5}
    assert check.worst([low, high], "magnitude")["name"] == "high"
    assert check.worst([high, low], "magnitude")["name"] == "high"
    broken = {"name": "broken", "magnitude": float("nan")}
    assert check.worst([low, broken, high], "magnitude")["name"] == "broken"
    with pytest.raises(IrisError, match="no rows"):
        check.worst([], "magnitude")


def ac_row(magnitude=0.0, phase=0.0):
    return {"n": 24, "tau": 1e-13, "frequency": 1e9, "node": 6, "magnitude": magnitude,
            "phase": phase, "exact": 0.5}


def transient_row(charge=0.0, crossing=0.0, allowed=0.05):
    return {"regime": "same", "end": "curve", "n": 24, "tau": 1e-13, "charge_error": charge,
            "crossing_error_ps": crossing, "crossing_allowed_ps": allowed}


def test_limits_just_inside_and_past():
    cases = [
        ([ac_row(magnitude=0.999e-3)], [], 0), ([ac_row(magnitude=1.001e-3)], [], 1),
        ([ac_row(phase=0.0999)], [], 0), ([ac_row(phase=0.1001)], [], 1),
        ([ac_row(magnitude=float("nan"))], [], 1),
        ([], [transient_row(charge=0.999e-3)], 0), ([], [transient_row(charge=1.001e-3)], 1),
        ([], [transient_row(crossing=0.0499)], 0), ([], [transient_row(crossing=0.0501)], 1),
    ]
    for ac, transient, failures in cases:
        problems = check.problems_of(ac, transient)
        print(ac or transient, problems)
        assert len(problems) == failures
    assert "node 6" in check.problems_of([ac_row(magnitude=0.01)], [])[0]


def test_transient_point_of_the_wrong_regime_is_refused(build):
    ladder = check.case_ladder(24, 1e-15)
    deck = check.transient_deck(ladder, 20.0)
    points = run_deck(deck, build)["points"]
    row = check.transient_row(deck, points, "small")
    print(row)
    assert check.problems_of([], [row]) == []
    with pytest.raises(IrisError, match="is small at alpha = 10, not large"):
        check.transient_row(deck, points, "large")


def test_results_file_is_checked_on_reading(build):
    with pytest.raises(IrisError, match="missing; run iris check ladder"):
        check.read(build)
    path = check.result_path(build)
    path.parent.mkdir(parents=True)
    path.write_text("{ garbled")
    with pytest.raises(IrisError, match="unreadable"):
        check.read(build)
    path.write_text(json.dumps({"ac": [], "points": 0, "problems": [], "transient": []}))
    with pytest.raises(IrisError, match="every n"):
        check.read(build)
    path.write_text(json.dumps({"ac": [], "points": 0, "problems": ["ac n = 4: off"],
                                "transient": []}))
    with pytest.raises(IrisError, match="failed check: ac n = 4"):
        check.read(build)

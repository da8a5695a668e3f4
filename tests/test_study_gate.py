import copy

import pytest

from iris import IrisError, loads
from iris.checks import study
from iris.checks.common import acceptance
from iris.ladder import Ladder
from iris.regime import METHODS, judge as judge_point

# A small segment on a short route: every method but two_node claimed
SMALL = {"cell": "DLLx1_ASAP7_75t_R", "pin": "D", "corner": "tt", "edge": "rise", "state": "CLK=0",
         "n": 4, "tau": 1e-15, "slew_ps": 20.0, "direct_ff": 2.60, "kappa": 4e-4,
         "route": "short",
         "methods": {"admittance": {"c_eff_ff": 2.60, "claimed": True},
                     "lumped": {"c_eff_ff": 2.61, "claimed": True},
                     "two_term": {"c_eff_ff": 2.60, "claimed": True},
                     "two_term_moment": {"c_eff_ff": 2.60, "claimed": True},
                     "two_node": {"c_eff_ff": 1.10, "claimed": False},
                     "regime": {"c_eff_ff": 2.60, "claimed": True}}}

# A large segment on a long route: admittance, two_node and regime claimed
LARGE = {"cell": "DFFHQNx2_ASAP7_75t_R", "pin": "CLK", "corner": "tt", "edge": "fall",
         "state": "D=1 stored=0", "n": 6, "tau": 3e-9, "slew_ps": 60.0, "direct_ff": 2.02,
         "kappa": 840.0, "route": "long",
         "methods": {"admittance": {"c_eff_ff": 2.02, "claimed": True},
                     "lumped": {"c_eff_ff": 14.6, "claimed": False},
                     "two_term": {"c_eff_ff": -1665.4, "claimed": False},
                     "two_term_moment": {"c_eff_ff": -8316.6, "claimed": False},
                     "two_node": {"c_eff_ff": 2.03, "claimed": True},
                     "regime": {"c_eff_ff": 2.03, "claimed": True}}}

PENDING = ("cells:BUFx2_ASAP7_75t_R   not built yet: the driver library\n"
           "study:histograms   not built yet: error histograms per method, per n and per corner\n"
           "study:gate   not built yet: the accuracy gate\n")


def point(base, corner=None, direct=None, **values):
    """A copy of a row at another corner, direct value or model values."""
    row = copy.deepcopy(base)
    if corner is not None:
        row["corner"] = corner
    if direct is not None:
        row["direct_ff"] = direct
    for method, value in values.items():
        row["methods"][method]["c_eff_ff"] = value
    return row


def pending(tmp_path, *lines):
    path = tmp_path / "pending"
    path.write_text(PENDING + "".join(f"{line}\n" for line in lines))
    return path


def lumped_passes(direct, value):
    row = point(SMALL, direct=direct, admittance=direct, two_term=direct, two_term_moment=direct,
                regime=direct, lumped=value)
    model = study.judge([row, LARGE])["models"]["lumped/short/tt"]
    print(f"direct {direct} fF, lumped {value} fF: error {model['worst']['error_pct']:+.3f} %, "
          f"{'passes' if model['passed'] else 'misses'}")
    return model["passed"]


# Bound

def test_figures_come_from_the_acceptance_file():
    error_pct = acceptance("effective_capacitance", "error_pct")
    error_ff = acceptance("effective_capacitance", "error_ff")
    print(f"bound {error_pct:g} % or {error_ff:g} fF")
    assert study.bounds() == (error_pct, error_ff) == (3.0, 0.05)


def test_relative_bound_on_both_sides():
    # 3 % of 10 fF is 0.3 fF, above the 0.05 fF floor
    assert lumped_passes(10.0, 10.299)
    assert not lumped_passes(10.0, 10.301)
    assert lumped_passes(10.0, 9.701)
    assert not lumped_passes(10.0, 9.699)


def test_floor_bound_on_both_sides():
    # 3 % of 0.5 fF is 0.015 fF, so the 0.05 fF floor governs
    assert lumped_passes(0.5, 0.5499)
    assert not lumped_passes(0.5, 0.5501)
    assert lumped_passes(0.5, 0.4501)
    assert not lumped_passes(0.5, 0.4499)


def test_two_node_at_a_tenth_of_its_resistor_misses():
    t_w = 60e-12 / 0.8
    ladder = Ladder(6, 3e-9 / 2e-15, 2e-15, 0.6e-15)
    tenth = Ladder(6, 3e-10 / 2e-15, 2e-15, 0.6e-15)
    judgement = judge_point(6, 3e-9, t_w)
    direct = loads.admittance(ladder, t_w) * 1e15
    formulas = dict(loads.FORMULAS, regime=loads.FORMULAS[judgement.method])
    methods = {method: {"c_eff_ff": formulas[method](ladder, t_w) * 1e15,
                        "claimed": judgement.claimed(method)}
               for method in METHODS}
    row = {"cell": "DFFHQNx2_ASAP7_75t_R", "pin": "D", "corner": "tt", "edge": "rise",
           "state": "CLK=0 stored=0", "n": 6, "tau": 3e-9, "slew_ps": 60.0, "direct_ff": direct,
           "kappa": judgement.kappa, "route": judgement.route, "methods": methods}
    honest = methods["two_node"]["c_eff_ff"]
    faulty = loads.two_node(tenth, t_w) * 1e15
    print(f"admittance {direct:.4f} fF, two_node {honest:.4f} fF, two_node at R/10 {faulty:.4f} fF")

    model = study.judge([row])["models"]["two_node/long/tt"]
    assert judgement.claimed("two_node") and model["passed"]
    row["methods"]["two_node"]["c_eff_ff"] = faulty
    model = study.judge([row])["models"]["two_node/long/tt"]
    print(study.pending_row(model))
    assert model["missed"] == 1 and model["worst"]["error_pct"] > 3


# Models and the pending list

def test_miss_and_pass_in_either_order(tmp_path):
    # lumped misses at both points, two_term passes; the -8.10 % point is the worst
    first = point(SMALL, lumped=2.808, two_term=2.62)
    second = point(SMALL, lumped=2.3894, two_term=2.59)
    second.update(cell="DHLx2_ASAP7_75t_L", n=8, kappa=1.44e-3)
    row = ("study:lumped/short/tt   misses at 2 of 2 claimed points, worst -8.10 % (-0.211 fF) "
           "at DHLx2_ASAP7_75t_L D rise CLK=0, n = 8, tau = 1e-15 s, 20 ps")
    path = pending(tmp_path, row)
    for rows in ([first, second, LARGE], [LARGE, second, first]):
        report, problems = study.gate(rows, path)
        print("\n".join(study.summary_lines(report)))
        models = report["models"]
        lumped, two_term = models["lumped/short/tt"], models["two_term/short/tt"]
        assert (lumped["missed"], lumped["claimed"], lumped["passed"]) == (2, 2, False)
        assert lumped["worst"]["cell"] == "DHLx2_ASAP7_75t_L"
        assert lumped["worst"]["error_pct"] == pytest.approx(-8.10)
        assert two_term["passed"]
        assert two_term["worst"]["error_pct"] == pytest.approx(0.769, abs=1e-3)
        assert study.pending_row(lumped) == row
        assert problems == [] and report["notes"] == []

    report, problems = study.gate([second, first, LARGE], pending(tmp_path))
    print(problems)
    assert len(problems) == 1 and "lumped/short/tt" in problems[0] and row in problems[0]


def test_pending_row_wording():
    model = {"key": "lumped/long/tt", "missed": 12, "claimed": 40, "passed": False,
             "worst": {"error_pct": 24.31, "error_ff": 0.512, "cell": "DLLx1_ASAP7_75t_R",
                       "pin": "D", "edge": "rise", "state": "CLK=0", "n": 100, "tau": 1e-15,
                       "slew_ps": 15.0}}
    row = study.pending_row(model)
    print(row)
    assert row == ("study:lumped/long/tt   misses at 12 of 40 claimed points, worst +24.31 % "
                   "(0.512 fF) at DLLx1_ASAP7_75t_R D rise CLK=0, n = 100, tau = 1e-15 s, 15 ps")
    with pytest.raises(IrisError, match="needs no pending row"):
        study.pending_row(dict(model, passed=True, missed=0))


def test_listed_reason_that_differs_is_a_note(tmp_path):
    path = pending(tmp_path, "study:lumped/short/tt   misses at 1 of 3 claimed points")
    report, problems = study.gate([point(SMALL, lumped=2.808), LARGE], path)
    print(report["notes"])
    assert problems == []
    assert len(report["notes"]) == 1 and "study:lumped/short/tt" in report["notes"][0]


def test_listed_reads_only_model_rows(tmp_path):
    path = pending(tmp_path, "study:two_node/long/ss   misses at 1 of 1 claimed point")
    rows = study.listed(path)
    print(rows)
    assert rows == {"study:two_node/long/ss": "misses at 1 of 1 claimed point"}
    for line in ("study:two_node/long/ss misses at 1 of 1 claimed point", "study:two_node/long/ss"):
        with pytest.raises(IrisError, match="line 4: .* three spaces and a reason") as caught:
            study.listed(pending(tmp_path, line))
        print(caught.value)


def test_stale_row_of_a_model_that_passes(tmp_path):
    path = pending(tmp_path, "study:two_term/short/tt   misses at 1 of 1 claimed point")
    _, problems = study.gate([SMALL, LARGE], path)
    print(problems)
    assert len(problems) == 1 and "study:two_term/short/tt" in problems[0]
    assert "passes" in problems[0]


def test_listed_row_of_a_model_never_judged(tmp_path):
    # two_node is never claimed on a short route, and ff is not judged at all
    path = pending(tmp_path, "study:two_node/short/tt   misses at 1 of 1 claimed point",
                   "study:lumped/short/ff   misses at 1 of 1 claimed point")
    _, problems = study.gate([SMALL, LARGE], path)
    print(problems)
    assert len(problems) == 2
    assert "study:two_node/short/tt" in problems[0] and "study:lumped/short/ff" in problems[1]


def test_no_rows(tmp_path):
    report, problems = study.gate([], pending(tmp_path))
    print(problems, study.summary_lines(report))
    assert problems == ["no held-out points to judge"]


def test_corner_where_a_method_has_no_claimed_point(tmp_path):
    rows = [SMALL, LARGE, point(SMALL, corner="ff")]
    report, problems = study.gate(rows, pending(tmp_path))
    print(report["corners"], problems)
    assert report["corners"] == ["tt", "ff"]
    assert problems == ["two_node has no claimed point at ff on either route class"]


def test_points_outside_the_claim_are_counted():
    report = study.judge([SMALL, LARGE, point(LARGE, lumped=20.0)])
    print(report["outside"])
    assert report["outside"] == {"admittance": 0, "lumped": 2, "two_term": 2,
                                 "two_term_moment": 2, "two_node": 1, "regime": 0}
    assert "lumped/long/tt" not in report["models"]


# Refused input

def test_missing_field():
    row = copy.deepcopy(SMALL)
    del row["direct_ff"]
    with pytest.raises(IrisError, match=r"DLLx1_ASAP7_75t_R D rise CLK=0 at tt.* lacks direct_ff"):
        study.judge([row])
    row = copy.deepcopy(SMALL)
    del row["methods"]["two_node"]
    with pytest.raises(IrisError, match="point 2 .* lacks method two_node"):
        study.judge([LARGE, row])


def test_garbled_fields():
    cases = [("tau", "1e-15", "tau is '1e-15'"), ("route", "medium", "neither short nor long"),
             ("route", "long", "kappa 0.0004 makes it short"), ("n", 4.0, "n is 4.0")]
    for field, value, message in cases:
        row = dict(SMALL, **{field: value})
        with pytest.raises(IrisError, match=message) as caught:
            study.judge([row])
        print(caught.value)
    row = point(SMALL, lumped="2.61")
    with pytest.raises(IrisError, match="lumped c_eff_ff is '2.61'"):
        study.judge([row])


def test_unknown_method():
    row = copy.deepcopy(SMALL)
    row["methods"]["three_node"] = {"c_eff_ff": 2.6, "claimed": True}
    with pytest.raises(IrisError, match="unknown method 'three_node'") as caught:
        study.judge([row])
    print(caught.value)


def test_pending_file_missing_or_unreadable(tmp_path):
    for path, message in ((tmp_path / "absent", "not found"), (tmp_path, "unreadable")):
        with pytest.raises(IrisError, match=message) as caught:
            study.gate([SMALL, LARGE], path)
        print(caught.value)
        assert str(path) in str(caught.value)

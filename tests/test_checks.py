from pathlib import Path

import pytest

from iris import IrisError
from iris.checks import kitref, pins
from iris.checks.common import acceptance, read_library
from conftest import CASES


def rows_with(errors_pct):
    return [{"error_pct": value} for value in errors_pct]


def test_kit_median_just_past_the_limit():
    limit = acceptance("pin_capacitance", "kit_median_error_pct")
    print(f"limit {limit} %")
    assert limit == 25
    median, problems = kitref.judge(rows_with([1, limit - 0.01, 40]), limit)
    assert median == pytest.approx(24.99) and problems == []
    median, problems = kitref.judge(rows_with([1, -(limit + 0.01), 40]), limit)
    assert median == pytest.approx(25.01) and problems


def test_kit_median_in_both_orders():
    for order in ([5.0, -30.0, 10.0], [10.0, -30.0, 5.0]):
        median, _ = kitref.judge(rows_with(order), 25)
        print(order, median)
        assert median == 10.0


def test_kit_errors_sign_and_edges():
    rows = kitref.errors({"CELL": {"D": {"rise": 0.6, "fall": 0.4}}},
                         {"CELL": {"D": {"rise": 0.5, "fall": 0.5}}}, "ss")
    assert {row["corner"] for row in rows} == {"ss"}
    by_edge = {row["edge"]: row["error_pct"] for row in rows}
    assert by_edge == {"rise": pytest.approx(20.0), "fall": pytest.approx(-20.0)}
    with pytest.raises(IrisError, match="no pin CELL/CLK"):
        kitref.errors({"CELL": {"CLK": {"rise": 1, "fall": 1}}}, {"CELL": {"D": {}}}, "tt")
    with pytest.raises(IrisError, match="no pin to compare"):
        kitref.judge([], 25)


LEAST = 0.8


def records(pin, rise, fall):
    """Two states a pin and edge, the second at LEAST of the first."""
    return [{"pin": pin, "edge": edge, "state": state, "slew_ps": 20, "total_ff": value * share,
             "settle_share": 0.001}
            for edge, value in (("rise", rise), ("fall", fall))
            for state, share in (("s0", 1.0), ("s1", LEAST))]


def library(rise, fall, capacitance=None):
    return {"CELL": {"D": {"rise": rise, "fall": fall,
                           "capacitance": capacitance if capacitance is not None else max(rise, fall),
                           "rise_range": (LEAST * rise, rise), "fall_range": (LEAST * fall, fall)}}}


def test_record_tolerance_just_past_half_a_percent():
    measured = {"CELL": records("D", 0.5, 0.4)}
    assert pins.against_records(library(0.5 * 1.0049, 0.4 * 0.9951), measured) == []
    problems = pins.against_records(library(0.5 * 1.0051, 0.4), measured)
    print(problems)
    assert problems and "CELL/D rise_capacitance" in problems[0]
    problems = pins.against_records(library(0.5, 0.4 * 0.9949), measured)
    assert problems and "CELL/D fall_capacitance" in problems[0]


def test_range_ends_just_past_half_a_percent():
    measured = {"CELL": records("D", 0.5, 0.4)}
    written = library(0.5, 0.4)
    written["CELL"]["D"]["rise_range"] = (LEAST * 0.5 * 1.0049, 0.5)
    assert pins.against_records(written, measured) == []
    written["CELL"]["D"]["rise_range"] = (LEAST * 0.5 * 1.0051, 0.5)
    problems = pins.against_records(written, measured)
    print(problems)
    assert len(problems) == 1 and "CELL/D rise_range least end" in problems[0]
    written = library(0.5, 0.4)
    del written["CELL"]["D"]["fall_range"]
    assert pins.against_records(written, measured) == ["CELL/D: no fall_range in the library"]


def test_swapped_edges_are_caught():
    measured = {"CELL": records("D", 0.5616, 0.5557)}
    problems = pins.against_records(library(0.5557, 0.5616), measured)
    print(problems)
    assert len(problems) == 6


def test_capacitance_is_the_larger_edge_in_both_orders():
    for rise, fall in ((0.5, 0.4), (0.4, 0.5)):
        measured = {"CELL": records("D", rise, fall)}
        assert pins.against_records(library(rise, fall), measured) == []
        problems = pins.against_records(library(rise, fall, min(rise, fall)), measured)
        assert problems and "not the larger" in problems[0]


def test_missing_records_fail():
    problems = pins.against_records(library(0.5, 0.4), {})
    assert problems == ["CELL: no measured record"]
    problems = pins.against_records(library(0.5, 0.4), {"CELL": records("CLK", 0.5, 0.4)})
    assert "CELL/D: no measured record" in problems
    assert "the library lacks CELL/CLK, which its records hold" in problems


def test_fresh_run_tolerance_and_missing_edge():
    written = library(0.5, 0.4)
    assert pins.against_fresh(written, {"rise": 0.5 / 1.0049, "fall": 0.4}, "CELL", "D") == []
    problems = pins.against_fresh(written, {"rise": 0.5 / 1.0051, "fall": 0.4}, "CELL", "D")
    assert problems and "second run" in problems[0]
    assert pins.against_fresh(written, {"rise": 0.5}, "CELL", "D") == \
        ["CELL/D fall: the second run gave no value"]
    assert pins.against_fresh(written, {}, "CELL", "CLK") == ["CELL/CLK: missing from the library"]


def test_garbled_missing_and_wrong_unit_libraries_fail(tmp_path):
    with pytest.raises(IrisError, match="not found"):
        read_library(tmp_path / "absent.lib")
    with pytest.raises(IrisError, match="unreadable"):
        read_library(CASES / "garbled_header.lib")
    wrong = tmp_path / "pf.lib"
    wrong.write_text(Path("lib/iris_seq_tt.lib").read_text().replace("(1, ff)", "(1, pf)"))
    with pytest.raises(IrisError, match="capacitive_load_unit"):
        read_library(wrong)


def test_acceptance_file_missing_or_garbled(tmp_path):
    with pytest.raises(IrisError):
        acceptance("pin_capacitance", "kit_median_error_pct", tmp_path / "absent.toml")
    broken = tmp_path / "broken.toml"
    broken.write_text("[pin_capacitance\n")
    with pytest.raises(IrisError):
        acceptance("pin_capacitance", "kit_median_error_pct", broken)

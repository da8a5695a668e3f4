import dataclasses
import json
import re
from pathlib import Path

import pytest

from iris import IrisError, arcs, kit, liberty, pincap
from iris.checks import kitref, pins
from iris.checks.common import acceptance, read_library
from iris.run import run_deck
from conftest import CASES, write_records

FLOP = "DFFHQNx2_ASAP7_75t_R"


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


# Receiver capacitance

def curve_records(pin="D"):
    """Two states of a pin on both edges at every slew, with curves that steepen over the
    swing; s1 is the larger at 20 ps."""
    records = []
    for state, share in (("s0", 0.9), ("s1", 1.0)):
        for edge, total in (("rise", 0.5), ("fall", 0.4)):
            for slew in pincap.SLEWS_PS:
                curve = [share * total * (step / 20) ** (1.4 + slew / 500) for step in range(1, 21)]
                records.append({"cell": "CELL", "corner": "tt", "pin": pin, "edge": edge,
                                "state": state, "slew_ps": slew, "total_ff": share * total,
                                "settle_share": 0.001, "curve_ff": curve})
    return records


HALF = {"CELL": {"rise": 0.5, "fall": 0.5}}


def written_tables(records=None):
    """The library's tables as the pin check reads them, from the records' own values."""
    measured = liberty.receiver_tables(records or curve_records(), HALF["CELL"])["D"]
    return {"CELL": {"D": {name: dict(zip(map(float, measured["slews_ps"]), measured[name]))
                           for name in liberty.RECEIVER_TABLES}}}


def test_receiver_values_just_inside_and_past_half_a_percent():
    measured = {"CELL": curve_records()}
    assert pins.against_receivers(written_tables(), measured, HALF) == []
    for name in ("receiver_capacitance1_rise", "receiver_capacitance2_fall"):
        for factor, fails in ((1.0049, False), (0.9951, False), (1.0051, True), (0.9949, True)):
            tables = written_tables()
            tables["CELL"]["D"][name][40.0] *= factor
            problems = pins.against_receivers(tables, measured, HALF)
            print(f"{name} at 40 ps times {factor}: {problems}")
            if fails:
                assert len(problems) == 1
                assert problems[0].startswith(f"CELL/D {name} at 40 ps ")
                assert problems[0].endswith("(state s1)")
            else:
                assert problems == []


def test_receiver_values_follow_the_liberty_state_in_both_orders():
    for order in (1, -1):
        records = curve_records()[::order]
        assert pins.against_receivers(written_tables(records), {"CELL": records}, HALF) == []

        # the smaller state's tables are 10 % off at every slew
        smaller = [dict(record, total_ff=record["total_ff"] * (1.2 if record["state"] == "s0" else 1))
                   for record in records if record["slew_ps"] == 20]
        smaller += [record for record in records if record["slew_ps"] != 20]
        problems = pins.against_receivers(written_tables(records), {"CELL": smaller}, HALF)
        print(f"order {order}: {len(problems)} problems, first {problems[0]}")
        assert len(problems) == 20 and all("(state s0)" in problem for problem in problems)


def test_receiver_value_missing_or_without_a_record_fails():
    measured = {"CELL": curve_records() + curve_records("CLK")}
    tables = written_tables()
    del tables["CELL"]["D"]["receiver_capacitance2_rise"]
    del tables["CELL"]["D"]["receiver_capacitance1_fall"][10.0]
    tables["CELL"]["D"]["receiver_capacitance1_rise"][160.0] = 0.5
    tables["CELL"]["SE"] = {}
    tables["CELL"]["D"]["receiver_capacitance3_rise"] = {20.0: 0.5}
    problems = pins.against_receivers(tables, measured, HALF)
    print("\n".join(problems))
    assert problems == ["CELL/D: receiver_capacitance3_rise is no receiver table of the writer",
                        "CELL/D receiver_capacitance1_rise at 160 ps has no record",
                        "CELL/D: no receiver_capacitance2_rise in the library",
                        "CELL/D receiver_capacitance1_fall lacks the slew 10 ps",
                        "CELL/SE: receiver capacitance without a measured record",
                        "CELL/CLK: no receiver capacitance in the library"]

    # a Liberty state without its slews
    records = [record for record in curve_records()
               if not (record["state"] == "s1" and record["slew_ps"] == 80)]
    problems = pins.against_receivers(written_tables(), {"CELL": records}, HALF)
    assert len(problems) == 1 and problems[0].startswith("CELL: no receiver capacitance from its "
                                                         "records (CELL/D rise at tt: the Liberty "
                                                         "state s1 has no record at 80 ps")


def checked_library(build, tmp_path):
    """A sealed records file of the flop and its library, which pass the pin check."""
    write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    lib = liberty.write_library([FLOP], "tt", build, tmp_path / "iris_seq_tt.lib", "x")
    assert pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])[0] == []
    return lib


def test_garbled_or_missing_receiver_tables_fail_by_pin(build, tmp_path):
    lib = checked_library(build, tmp_path)
    text = lib.read_text()
    start = text.index("pin (D)")
    cases = (('values ("0.550000, 0.550000, 0.550000', 'values ("0.550000, 0.55x, 0.550000',
              f"{FLOP}/D receiver_capacitance1_rise is garbled (could not convert"),
             ('values ("0.550000, 0.550000, 0.550000, 0.550000, 0.550000")',
              'values ("0.550000, 0.550000, 0.550000, 0.550000")',
              f"{FLOP}/D receiver_capacitance1_rise is garbled (4 values over 5 slews)"),
             ('values ("0.550000, 0.550000, 0.550000, 0.550000, 0.550000")',
              "values (0.55, 0.55, 0.55, 0.55, 0.55)",
              f"{FLOP}/D receiver_capacitance1_rise is garbled"),
             ("      receiver_capacitance () {", "      receiver_capacitance_off () {",
              f"{FLOP}/D: no receiver capacitance in the library"),
             ("      receiver_capacitance () {", "      receiver_capacitance () {\n      }\n"
              "      receiver_capacitance () {", f"{FLOP}/D: 2 receiver_capacitance groups, not one"))
    for old, new, words in cases:
        lib.write_text(text[:start] + text[start:].replace(old, new, 1))
        problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])
        print(problems)
        assert any(problem.startswith(words) for problem in problems)

    # a split that is not the kit's, or none
    for old, new, words in (('("0, 50, 100")', '("0, 40, 100")',
                             "receiver_capacitance_rise_threshold_pct is [0.0, 40.0, 100.0], not "
                             f"[0.0, 50.0, 100.0] from the kit's header of {FLOP}"),
                            ('  receiver_capacitance_fall_threshold_pct ("100, 50, 0");\n', "",
                             "receiver_capacitance_fall_threshold_pct is garbled or missing")):
        lib.write_text(text.replace(old, new))
        problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])
        print(problems)
        assert len(problems) == 1 and words in problems[0]


def test_records_without_curves_fail_by_pin(build, tmp_path):
    lib = checked_library(build, tmp_path)
    path = pincap.record_path(build, "tt", FLOP)
    data = json.loads(path.read_text())
    for record in data["records"]:
        record.pop("curve_ff")
    pincap.write_records(build, "tt", FLOP, data["code"], data["plan"], data["records"])
    problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])
    print(problems)
    assert re.search(r"record (CLK|D) (rise|fall) .* at \d+ ps has no charge curve of 20 finite "
                     r"values: None", problems[0])
    assert problems[1:] == [f"{FLOP}: no measured record"]


def test_second_run_receiver_values_just_inside_and_past_half_a_percent():
    tables = {"CELL": {"D": {"receiver_capacitance1_rise": {20.0: 0.4},
                             "receiver_capacitance2_rise": {20.0: 0.6}}}}
    first, second = (pins.receiver_label(part, "rise", 20) for part in (1, 2))
    for factor, fails in ((1.0049, False), (1 / 1.0049, False), (1.0051, True), (1 / 1.0051, True)):
        for label, value in ((first, 0.4), (second, 0.6)):
            fresh = {first: 0.4, second: 0.6, label: value * factor}
            problems = pins.against_fresh_receiver(tables, fresh, "CELL", "D")
            print(f"{label} times {factor:.5f}: {problems}")
            assert (problems != []) == fails
            assert not fails or problems[0].startswith(f"CELL/D {label} ")
    assert pins.against_fresh_receiver(tables, {first: 0.4}, "CELL", "D") == \
        [f"CELL/D {second}: the second run gave no value"]
    del tables["CELL"]["D"]["receiver_capacitance1_rise"][20.0]
    assert pins.against_fresh_receiver(tables, {first: 0.4, second: 0.6}, "CELL", "D") == \
        ["CELL/D: no receiver_capacitance1_rise at 20 ps in the library"]


def fake_receiver(edge, share, probe=None):
    probes = [] if probe is None else [{"name": "s_r_slave_h", "latch": "slave", "expected": 0}]
    meta = {"vdd": 0.7, "t0": 10e-12, "t1": 35e-12, "share": share, "edge": edge,
            "probes": probes, "where": "CELL/D"}
    values = {"tcross": 10e-12 + 25e-12 * share, "qcross": -1.2e-16, "qend": -3.4e-16,
              "i0": 1e-9}
    if probe is not None:
        values["s_r_slave_h"] = probe
    return pincap.Deck("fake/receiver", "", [], [], meta=meta), {"points": {1: values}}


def test_second_run_receiver_values_by_hand():
    # 1 nA of static current over the 7.5 ps before a 30 % crossing and the 17.5 ps after it
    deck, result = fake_receiver("rise", 0.3)
    first, second = pins.receiver_values(deck, result)
    hand = (-(-1.2e-16 - 1e-9 * 7.5e-12) / (0.3 * 0.7) * 1e15,
            -(-2.2e-16 - 1e-9 * 17.5e-12) / (0.7 * 0.7) * 1e15)
    print(f"C1 {first:.6f} fF, C2 {second:.6f} fF; by hand {hand[0]:.6f} and {hand[1]:.6f}")
    assert (first, second) == (pytest.approx(hand[0], rel=1e-12), pytest.approx(hand[1], rel=1e-12))

    # a falling edge delivers charge of the other sign
    deck, result = fake_receiver("fall", 0.3)
    assert pins.receiver_values(deck, result)[0] == pytest.approx(-hand[0], rel=1e-12)

    # a storage net inside the band, or holding the other value
    for level, fails in ((0.069, False), (0.071, True), (0.35, True), (0.7, True)):
        deck, result = fake_receiver("rise", 0.5, probe=level)
        print(f"storage net at {level} V")
        if fails:
            with pytest.raises(IrisError, match="storage net of slave sits at"):
                pins.receiver_values(deck, result)
        else:
            pins.receiver_values(deck, result)


@pytest.mark.parametrize("threshold", [0.5, 0.33])
def test_second_run_agrees_with_the_pin_deck_curve(build, monkeypatch, threshold):
    cell, pin = FLOP, "D"
    spec = pincap.cell_spec(cell)
    netlist = kit.write_netlist(cell, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    read = arcs.read_thresholds
    monkeypatch.setattr(arcs, "read_thresholds", lambda header: dataclasses.replace(
        read(header), input={"rise": threshold, "fall": threshold}))
    for edge, state in (("rise", "CLK=0 stored=0"), ("fall", "CLK=1 stored=1")):
        deck = pincap.build_deck(spec, netlist, pin, corner, edges=(edge,), slews_ps=(20,),
                                 copies=("full",), only={edge: state})
        record = pincap.records_of(deck, run_deck(deck, build))[0]
        share = liberty.swing_share(threshold, edge)
        expected = liberty.receiver_pair(record["curve_ff"], share)
        receiver = pins.receiver_deck(netlist, "tt", cell, pin, edge, state, 20)
        found = pins.receiver_values(receiver, run_deck(receiver, build))
        print(f"{pin} {edge} {state}, threshold {threshold}: C1 {found[0]:.6f} fF and C2 "
              f"{found[1]:.6f} fF, from the pin deck's curve {expected[0]:.6f} and {expected[1]:.6f}")
        for ours, theirs in zip(found, expected):
            assert ours == pytest.approx(theirs, rel=pins.RECORD_TOLERANCE)


def test_pin_check_holds_the_driver_library_to_its_records(build, tmp_path, capsys):
    from iris import cli
    driver = "BUFx2_ASAP7_75t_R"
    write_records(build, driver, {"A": (0.53, 0.531)})
    lib = liberty.write_library([driver], "tt", build, tmp_path / "iris_drivers_tt.lib", "x",
                                kind="drivers")
    assert pins.run(str(lib), "tt", build, fresh=False) == ([], {})
    status = cli.main(["check", "pins", "--corner", "tt", "--lib", str(lib), "--no-fresh",
                       "--build", str(build)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0 and out.strip().endswith("pins check: PASS")

    # a receiver value and a capacitance each 0.6 % from their records
    text = lib.read_text()
    row = 'values ("0.530000, 0.530000, 0.530000, 0.530000, 0.530000");'
    assert text.count(row) == 2
    for old, new, words in ((row, row.replace("0.530000\")", "0.533180\")"),
                             f"{driver}/A receiver_capacitance1_rise at 80 ps 0.533180 fF is "
                             f"0.60 % from its record 0.530000 fF (state only)"),
                            ("rise_capacitance : 0.530000;", "rise_capacitance : 0.533180;",
                             f"{driver}/A rise_capacitance 0.533180 fF is 0.60 % from its record "
                             f"0.530000 fF")):
        lib.write_text(text.replace(old, new, 1))
        problems, _ = pins.run(str(lib), "tt", build, fresh=False)
        print(problems)
        assert words in problems

    # without records, without the cell, or with the second run, the check cannot pass
    lib.write_text(text)
    pincap.record_path(build, "tt", driver).unlink()
    problems, _ = pins.run(str(lib), "tt", build, fresh=False)
    print(problems)
    assert problems and problems[0].startswith(f"no measured records for {driver} at tt")
    lib.write_text(text.replace(f"cell ({driver})", "cell (OTHERx1_ASAP7_75t_R)"))
    problems, _ = pins.run(str(lib), "tt", build, fresh=False)
    print(problems)
    assert f"library {lib} lacks cell {driver} (inputs A)" in problems
    with pytest.raises(IrisError, match="is the drivers library, which lacks "
                                        "DFFHQNx2_ASAP7_75t_R/D of the second run; give --no-fresh"):
        pins.run(str(lib), "tt", build)
    lib.write_text(text.replace("library (iris_drivers_tt)", "library (iris_buffers_tt)"))
    with pytest.raises(IrisError, match="not iris_seq_CORNER or iris_drivers_CORNER"):
        pins.run(str(lib), "tt", build, fresh=False)

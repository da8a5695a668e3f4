import dataclasses
import json
import math
import re
from pathlib import Path

import pytest
from scipy.optimize import brentq

from iris import IrisError, arcs, kit, liberty, pincap
from iris.run import RunError, run_deck, run_decks
from conftest import CASES, arc_records, write_arc_records, write_records

BUFFER = "BUFx2_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DLLx1_ASAP7_75t_R"
HIGH_LATCH = "DHLx2_ASAP7_75t_L"
GATE = "ICGx3_ASAP7_75t_L"
SCAN = "SDFLx1_ASAP7_75t_SL"
RESET_FLOP = "DFFASRHQNx1_ASAP7_75t_R"
PASSIVE = arcs.Arc("RCARC", "drivers", "A", "Y", "combinational", "positive_unate")


def tt_thresholds():
    return arcs.read_thresholds(kit.cell_header(BUFFER, "tt"))


# Thresholds

def test_thresholds_of_the_kit_header():
    for corner in ("tt", "ff", "ss"):
        thresholds = arcs.read_thresholds(kit.cell_header(BUFFER, corner))
        print(f"{corner}: {thresholds}")
        assert thresholds.input == thresholds.output == {"rise": 0.5, "fall": 0.5}
        assert thresholds.lower == {"rise": 0.1, "fall": 0.1}
        assert thresholds.upper == {"rise": 0.9, "fall": 0.9}
        assert thresholds.full_rail(20, "rise") == pytest.approx(25.0)


def test_header_without_a_threshold_fails_naming_it():
    header = kit.parse_header(CASES / "header_without_output_threshold.lib")
    print("header lacks output_threshold_pct_fall")
    with pytest.raises(IrisError, match="header lacks output_threshold_pct_fall"):
        arcs.read_thresholds(header)


def test_garbled_or_impossible_threshold_fails_naming_it():
    header = kit.cell_header(BUFFER, "tt")
    for key, value, message in (("slew_derate_from_library", "one", "slew_derate_from_library is"),
                                ("input_threshold_pct_rise", 100.0, "input_threshold_pct_rise lies"),
                                ("slew_upper_threshold_pct_fall", 5.0, "fall edge are not a span"),
                                ("slew_derate_from_library", 0.0, "not above 0")):
        changed = dict(header, attributes=[(name, value if name == key else old)
                                           for name, old in header["attributes"]])
        print(f"{key} = {value!r}")
        with pytest.raises(IrisError, match=message):
            arcs.read_thresholds(changed)


def test_derated_slew_stretches_the_ramp():
    thresholds = dataclasses.replace(tt_thresholds(), derate=0.5)
    assert thresholds.full_rail(20, "fall") == pytest.approx(12.5)


# Arc table

def test_arc_table_and_its_grids():
    table = arcs.load_arcs()
    names = [arc.name for arc in table]
    print(names)
    assert names == [f"{BUFFER}/A/Y/combinational", f"{FLOP}/CLK/QN/rising_edge",
                     f"{LATCH}/CLK/Q/falling_edge", f"{LATCH}/D/Q/combinational",
                     f"{HIGH_LATCH}/CLK/Q/rising_edge", f"{HIGH_LATCH}/D/Q/combinational",
                     f"{GATE}/CLK/GCLK/combinational", f"{GATE}/CLK/GCLK/combinational_fall",
                     f"{SCAN}/CLK/QN/falling_edge", f"{RESET_FLOP}/CLK/QN/rising_edge",
                     f"{RESET_FLOP}/RESETN/QN/preset", f"{RESET_FLOP}/SETN/QN/clear",
                     f"{RESET_FLOP}/SETN/QN/preset"]
    for corner in ("tt", "ff", "ss"):
        slews, loads = arcs.grid(table[0], corner)
        print(f"{corner} driver grid: {slews} by {loads}")
        assert slews == [5, 10, 20, 40, 80, 160, 320]
        assert loads == [0.36, 0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08, 92.16]
        assert arcs.grid(table[1], corner) == (slews, loads[2:])


ARC_CASES = [
    ('shape = "x"\n', "unknown key 'shape'"),
    ('', "lacks key 'timing_sense'"),
    ('timing_sense = "positive_unate"\nloads_below = [-1]\n', "not positive numbers"),
    ('timing_sense = "positive_unate"\nmoving = ["Q"]\n', "moving side input Q"),
]


@pytest.mark.parametrize("extra,message", ARC_CASES)
def test_arc_table_refuses_a_garbled_entry(tmp_path, extra, message):
    table = tmp_path / "arcs.toml"
    table.write_text(f'[[arc]]\ncell = "{BUFFER}"\nlibrary = "drivers"\nrelated = "A"\n'
                     f'pin = "Y"\ntiming_type = "combinational"\n{extra}')
    print(table.read_text())
    with pytest.raises(IrisError, match=message):
        arcs.load_arcs(table)


def test_arc_of_a_cell_outside_the_table_or_of_a_wrong_clock_is_refused(tmp_path):
    table = tmp_path / "arcs.toml"
    for cell, related, message in (("NOKITx1_ASAP7_75t_R", "A", "not in the cell table"),
                                   (FLOP, "D", "is clocked_on CLK, so D has no rising_edge arc")):
        table.write_text(f'[[arc]]\ncell = "{cell}"\nlibrary = "seq"\nrelated = "{related}"\n'
                         f'pin = "QN"\ntiming_type = "rising_edge"\ntiming_sense = "non_unate"\n'
                         f'storage = {{ latch = "slave", carries = "IQNN" }}\n')
        with pytest.raises(IrisError, match=message):
            arcs.load_arcs(table)


def test_arc_found_by_its_full_name_or_by_a_three_part_name_of_one_arc():
    table = arcs.load_arcs()
    arc = arcs.find_arc(f"{GATE}/CLK/GCLK/combinational_fall", table)
    print(f"full name: {arc.name}")
    assert (arc.cell, arc.related, arc.pin, arc.timing_type) == (GATE, "CLK", "GCLK",
                                                                  "combinational_fall")
    assert arcs.find_arc(f"{LATCH}/CLK/Q", table).name == f"{LATCH}/CLK/Q/falling_edge"

    # the clock gate's CLK to GCLK is two arcs, so three parts name neither
    both = f"{GATE}/CLK/GCLK/combinational, {GATE}/CLK/GCLK/combinational_fall"
    with pytest.raises(IrisError, match=re.escape(f"arc {GATE}/CLK/GCLK names 2 arcs ({both}); "
                                                  f"give its timing type")):
        arcs.find_arc(f"{GATE}/CLK/GCLK", table)
    with pytest.raises(IrisError, match=f"arc {LATCH}/CLK/Q/rising_edge is not in the arc table"):
        arcs.find_arc(f"{LATCH}/CLK/Q/rising_edge", table)


# Side states

def test_flop_side_states_follow_next_state():
    arc = arcs.find_arc(f"{FLOP}/CLK/QN/rising_edge")
    spec = pincap.cell_spec(FLOP)
    for edge, label in (("rise", "D=0 stored=1"), ("fall", "D=1 stored=0")):
        found = arcs.side_states(spec, arc, edge)
        print(f"QN {edge}: {[state.label for state in found]}")
        assert [state.label for state in found] == [label]
        assert dict(found[0].before)["D"] == 1 - dict(found[0].after)["D"]


def test_buffer_has_one_state_an_edge():
    arc = arcs.find_arc(f"{BUFFER}/A/Y/combinational")
    for edge in arcs.EDGES:
        found = arcs.side_states(pincap.cell_spec(BUFFER), arc, edge)
        assert [(state.label, state.related_edge) for state in found] == [("only", edge)]


# Every arc's side states, written out from its cell's function in iris/cells.toml: for each
# output edge and when condition, the related edge and the label of each state
SIDE_STATES = {
    f"{BUFFER}/A/Y/combinational": {
        ("rise", None): [("rise", "only")],
        ("fall", None): [("fall", "only")]},

    # the rising clock loads !D into IQN, which QN is, over the stored IQNN
    f"{FLOP}/CLK/QN/rising_edge": {
        ("rise", None): [("rise", "D=0 stored=1")],
        ("fall", None): [("rise", "D=1 stored=0")]},

    # the falling clock opens the latch, and Q takes D over the stored IQ
    f"{LATCH}/CLK/Q/falling_edge": {
        ("rise", None): [("fall", "D=1 stored=0")],
        ("fall", None): [("fall", "D=0 stored=1")]},

    # D passes to Q while the latch is open, with CLK low, and nothing is stored
    f"{LATCH}/D/Q/combinational": {
        ("rise", None): [("rise", "CLK=0")],
        ("fall", None): [("fall", "CLK=0")]},

    # the same on the rising clock, and with CLK high
    f"{HIGH_LATCH}/CLK/Q/rising_edge": {
        ("rise", None): [("rise", "D=1 stored=0")],
        ("fall", None): [("rise", "D=0 stored=1")]},
    f"{HIGH_LATCH}/D/Q/combinational": {
        ("rise", None): [("rise", "CLK=1")],
        ("fall", None): [("fall", "CLK=1")]},

    # GCLK is CLK & IQ. It rises with CLK when the open latch passed ENA or SE, so nothing is
    # stored, and falls with CLK when the closed latch holds a 1, whatever ENA and SE.
    f"{GATE}/CLK/GCLK/combinational": {
        ("rise", None): [("rise", "ENA=0 SE=1"), ("rise", "ENA=1 SE=0"), ("rise", "ENA=1 SE=1")],
        ("fall", None): [("fall", "ENA=0 SE=0 stored=1"), ("fall", "ENA=0 SE=1 stored=1"),
                         ("fall", "ENA=1 SE=0 stored=1"), ("fall", "ENA=1 SE=1 stored=1")]},
    f"{GATE}/CLK/GCLK/combinational_fall": {
        ("fall", "(ENA) + (!ENA * SE)"): [("fall", "ENA=0 SE=1 stored=1"),
                                          ("fall", "ENA=1 SE=0 stored=1"),
                                          ("fall", "ENA=1 SE=1 stored=1")],
        ("fall", "(!ENA * !SE)"): [("fall", "ENA=0 SE=0 stored=1")]},

    # the falling clock loads (SE * !SI) + (!SE * !D) into IQN over the stored IQNN
    f"{SCAN}/CLK/QN/falling_edge": {
        ("rise", None): [("fall", "D=0 SE=0 SI=0 stored=1"), ("fall", "D=0 SE=0 SI=1 stored=1"),
                         ("fall", "D=0 SE=1 SI=0 stored=1"), ("fall", "D=1 SE=1 SI=0 stored=1")],
        ("fall", None): [("fall", "D=0 SE=1 SI=1 stored=0"), ("fall", "D=1 SE=0 SI=0 stored=0"),
                         ("fall", "D=1 SE=0 SI=1 stored=0"), ("fall", "D=1 SE=1 SI=1 stored=0")]},

    # the clock moves QN only while neither RESETN nor SETN is low
    f"{RESET_FLOP}/CLK/QN/rising_edge": {
        ("rise", None): [("rise", "D=0 RESETN=1 SETN=1 stored=1")],
        ("fall", None): [("rise", "D=1 RESETN=1 SETN=1 stored=0")]},

    # RESETN falling with SETN high presets IQN from a stored 0, whatever CLK and D
    f"{RESET_FLOP}/RESETN/QN/preset": {
        ("rise", None): [("fall", "CLK=0 D=0 SETN=1 stored=1"),
                         ("fall", "CLK=0 D=1 SETN=1 stored=1"),
                         ("fall", "CLK=1 D=0 SETN=1 stored=1"),
                         ("fall", "CLK=1 D=1 SETN=1 stored=1")]},

    # SETN falling clears IQN: from a stored 1 with RESETN high, and from the preset 1 with
    # RESETN low, since clear_preset_var1 is L, where nothing is stored
    f"{RESET_FLOP}/SETN/QN/clear": {
        ("fall", None): [("fall", "CLK=0 D=0 RESETN=0"), ("fall", "CLK=0 D=0 RESETN=1 stored=0"),
                         ("fall", "CLK=0 D=1 RESETN=0"), ("fall", "CLK=0 D=1 RESETN=1 stored=0"),
                         ("fall", "CLK=1 D=0 RESETN=0"), ("fall", "CLK=1 D=0 RESETN=1 stored=0"),
                         ("fall", "CLK=1 D=1 RESETN=0"), ("fall", "CLK=1 D=1 RESETN=1 stored=0")]},

    # SETN rising with RESETN low leaves the preset alone, so nothing is stored
    f"{RESET_FLOP}/SETN/QN/preset": {
        ("rise", None): [("rise", "CLK=0 D=0 RESETN=0"), ("rise", "CLK=0 D=1 RESETN=0"),
                         ("rise", "CLK=1 D=0 RESETN=0"), ("rise", "CLK=1 D=1 RESETN=0")]},
}


def test_side_states_of_every_arc_follow_its_cell_function():
    table = arcs.load_arcs()
    assert sorted(arc.name for arc in table) == sorted(SIDE_STATES)
    for arc in table:
        spec = pincap.cell_spec(arc.cell)
        expected = SIDE_STATES[arc.name]
        assert set(expected) == {(edge, when) for edge in arc.edges for when in arc.groups}
        for edge in arc.edges:
            for when in arc.groups:
                found = arcs.side_states(spec, arc, edge, when)
                print(f"{arc.name} {edge}" + (f" when {when}" if when else "") + ": "
                      + ", ".join(f"{state.label} ({state.related_edge})" for state in found))
                found_states = [(state.related_edge, state.label) for state in found]
                assert found_states == expected[edge, when]

                # the moving side inputs, and they alone, start at the other level
                for state in found:
                    after = dict(state.after)
                    assert {pin for pin, level in state.before if level != after[pin]} \
                        == set(arc.moving)


def test_side_states_under_a_when_condition_and_a_when_that_allows_none():
    spec = pincap.cell_spec(GATE)
    arc = arcs.find_arc(f"{GATE}/CLK/GCLK/combinational")
    for edge, when, labels in (("rise", "ENA", ["ENA=1 SE=0", "ENA=1 SE=1"]),
                               ("fall", "!SE", ["ENA=0 SE=0 stored=1", "ENA=1 SE=0 stored=1"])):
        found = [state.label for state in arcs.side_states(spec, arc, edge, when)]
        print(f"{edge} when {when}: {found}")
        assert found == labels

    # GCLK rises only when ENA or SE is high, so a rise arc when neither is has no state
    rising = dataclasses.replace(arc, timing_type="combinational_rise", when=("!ENA * !SE",))
    with pytest.raises(IrisError, match=re.escape(
            f"{GATE}/CLK/GCLK/combinational_rise: no state of the other inputs gives a rise "
            f"output when !ENA * !SE")):
        arcs.side_states(spec, rising, "rise", rising.when[0])
    with pytest.raises(IrisError, match="a combinational_rise arc has no fall output"):
        arcs.side_states(spec, rising, "fall")


def test_steady_and_following_of_the_set_reset_flop_by_hand():
    spec = pincap.cell_spec(RESET_FLOP)
    levels = lambda clk, d, resetn, setn: {"CLK": clk, "D": d, "RESETN": resetn, "SETN": setn}

    # IQN held with both high, cleared by SETN low, preset by RESETN low, and L with both low
    for current in (0, 1):
        print(f"from IQN {current}")
        assert arcs.steady(spec, levels(0, 1, 1, 1), current) == current
        assert arcs.steady(spec, levels(1, 0, 1, 0), current) == 0
        assert arcs.steady(spec, levels(0, 0, 0, 1), current) == 1
        assert arcs.steady(spec, levels(1, 1, 0, 0), current) == 0

    # the rising clock loads !D, a falling or a held clock keeps IQN, and a preset wins over
    # the rising clock
    assert arcs.following(spec, levels(0, 0, 1, 1), levels(1, 0, 1, 1), 0) == 1
    assert arcs.following(spec, levels(0, 1, 1, 1), levels(1, 1, 1, 1), 1) == 0
    assert arcs.following(spec, levels(1, 0, 1, 1), levels(0, 0, 1, 1), 0) == 0
    assert arcs.following(spec, levels(1, 0, 1, 1), levels(1, 0, 1, 1), 0) == 0
    assert arcs.following(spec, levels(0, 1, 1, 1), levels(1, 1, 0, 1), 0) == 1

    # clear and preset together give clear_preset_var1, which must be L or H
    high = dataclasses.replace(spec, group_attributes=dict(spec.group_attributes,
                                                           clear_preset_var1="H"))
    assert arcs.steady(high, levels(0, 0, 0, 0), 0) == 1
    garbled = dataclasses.replace(spec, group_attributes=dict(spec.group_attributes,
                                                              clear_preset_var1="X"))
    print("clear_preset_var1 = X")
    for move in (lambda: arcs.steady(garbled, levels(0, 0, 0, 0), 1),
                 lambda: arcs.following(garbled, levels(0, 0, 1, 1), levels(1, 0, 0, 0), 1)):
        with pytest.raises(IrisError, match=f"{RESET_FLOP}: clear and preset together give "
                                            f"clear_preset_var1 'X', not L or H"):
            move()


def test_slower_side_state_is_chosen_in_both_orders():
    fast, slow = {"delay_ps": 10.0, "slew_ps": 30.0}, {"delay_ps": 12.0, "slew_ps": 20.0}
    for order in (("a", fast, "b", slow), ("a", slow, "b", fast)):
        values = {order[0]: order[1], order[2]: order[3]}
        chosen = arcs.slowest(values)
        print(f"{values} -> {chosen}")
        assert values[chosen] is slow
    assert arcs.slowest({"b": fast, "a": dict(fast)}) == "a"
    with pytest.raises(IrisError):
        arcs.slowest({})


def test_tables_take_delay_and_slew_of_the_slower_state(monkeypatch):
    arc = arcs.find_arc(f"{BUFFER}/A/Y/combinational")
    monkeypatch.setattr(arcs, "grid", lambda arc, corner: ([5.0, 10.0], [1.0]))
    for first, second in ((10.0, 12.0), (12.0, 10.0)):
        rows = {}
        for edge in arcs.EDGES:
            for slew in (5.0, 10.0):
                rows[edge, slew, 1.0] = [
                    {"state": "s1", "load_ff": 1.0, "delay_ps": first, "slew_ps": first + 100},
                    {"state": "s2", "load_ff": 1.0, "delay_ps": second, "slew_ps": second + 100}]
        entry = arcs.tables_of(arc, "tt", rows)
        print(f"delays {first} and {second}: {entry['tables']['cell_rise']}, "
              f"{entry['states']['rise']}")
        assert entry["tables"]["cell_rise"] == [[12.0], [12.0]]
        assert entry["tables"]["fall_transition"] == [[112.0], [112.0]]
        assert entry["states"]["fall"] == [["s2" if second > first else "s1"]] * 2


def test_missing_point_fails_naming_it(monkeypatch):
    arc = arcs.find_arc(f"{BUFFER}/A/Y/combinational")
    monkeypatch.setattr(arcs, "grid", lambda arc, corner: ([5.0], [1.0, 2.0]))
    rows = {(edge, 5.0, 1.0): [{"state": "only", "load_ff": 1.0, "delay_ps": 1.0, "slew_ps": 1.0}]
            for edge in arcs.EDGES}
    with pytest.raises(IrisError, match="no rise value at 5 ps and 2 fF"):
        arcs.tables_of(arc, "tt", rows)


def gate_rows(first, second, neither=50.0):
    """Rows at one point of the clock gate's falling GCLK: ENA=0 SE=1 at first, ENA=1 SE=0 at
    second, and ENA=0 SE=0, which only the second when condition allows, at neither."""
    return {("fall", 5.0, 1.0): [
        {"state": label, "load_ff": 1.0, "delay_ps": delay, "slew_ps": delay + 100}
        for label, delay in (("ENA=0 SE=1 stored=1", first), ("ENA=1 SE=0 stored=1", second),
                             ("ENA=0 SE=0 stored=1", neither))]}


def test_tables_take_the_slowest_state_that_the_when_condition_allows():
    arc = arcs.find_arc(f"{GATE}/CLK/GCLK/combinational_fall")
    either, neither = arc.when
    for first, second in ((10.0, 12.0), (12.0, 10.0)):
        entry = arcs.tables_of(arc, "tt", gate_rows(first, second), [5.0], [1.0], either)
        print(f"delays {first} and {second}, and 50 ps not allowed: {entry['tables']}, "
              f"{entry['states']}")
        assert entry["when"] == either
        assert entry["tables"] == {"cell_fall": [[12.0]], "fall_transition": [[112.0]]}
        assert entry["states"] == {"fall": [["ENA=1 SE=0 stored=1" if second > first
                                             else "ENA=0 SE=1 stored=1"]]}
        assert [row["state"] for row in entry["every"]] == ["ENA=0 SE=1 stored=1",
                                                            "ENA=1 SE=0 stored=1"]
        alone = arcs.tables_of(arc, "tt", gate_rows(first, second), [5.0], [1.0], neither)
        assert alone["tables"]["cell_fall"] == [[50.0]]

    # a point where no state that the condition allows was measured
    rows = {key: found[:2] for key, found in gate_rows(10.0, 12.0).items()}
    with pytest.raises(IrisError, match=re.escape(f"{arc.name} at tt: no fall value at 5 ps and "
                                                  f"1 fF when (!ENA * !SE)")):
        arcs.tables_of(arc, "tt", rows, [5.0], [1.0], neither)


def test_records_of_an_arc_keep_the_rows_of_every_when_group():
    arc = arcs.find_arc(f"{GATE}/CLK/GCLK/combinational_fall")
    entry = arcs.arc_entry(arc, "tt", gate_rows(10.0, 12.0), [5.0], [1.0])
    print(f"groups {[group['tables'] for group in entry['groups']]}, every "
          f"{[row['state'] for row in entry['every']]}")
    assert [group["when"] for group in entry["groups"]] == list(arc.when)
    assert [group["tables"]["cell_fall"] for group in entry["groups"]] == [[[12.0]], [[50.0]]]

    # the second group's table comes from ENA=0 SE=0, so its row stands among every row
    assert sorted(row["state"] for row in entry["every"]) == [
        "ENA=0 SE=0 stored=1", "ENA=0 SE=1 stored=1", "ENA=1 SE=0 stored=1"]


# CI grid

LATCH_SLEWS = [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
LATCH_LOADS = [0.72, 1.44, 2.88, 5.76, 11.52, 23.04, 46.08]


def test_ci_grid_of_a_reduced_and_of_a_full_arc():
    reduced = arcs.find_arc(f"{LATCH}/CLK/Q/falling_edge")
    full = arcs.find_arc(f"{BUFFER}/A/Y/combinational")
    assert (reduced.ci, full.ci) == ("reduced", "full")
    assert arcs.grid(reduced, "tt") == (LATCH_SLEWS, LATCH_LOADS)

    # first, middle and last of seven at tt, and the middle point alone at ff and ss
    for corner, slews, loads in (("tt", [5.0, 40.0, 320.0], [0.72, 5.76, 46.08]),
                                 ("ff", [40.0], [5.76]), ("ss", [40.0], [5.76])):
        print(f"{reduced.name} at {corner}: {arcs.ci_grid(reduced, corner)}")
        assert arcs.ci_grid(reduced, corner) == (slews, loads)
    for corner in ("tt", "ff"):
        assert arcs.ci_grid(full, corner) == arcs.grid(full, corner)
    assert arcs.ARC_GRIDS == {"full": arcs.grid, "ci": arcs.ci_grid}


def test_subset_takes_each_value_as_measured():
    first = {"when": "A",
             "tables": {"cell_fall": [[11, 12, 13], [21, 22, 23], [31, 32, 33]],
                        "fall_transition": [[41, 42, 43], [51, 52, 53], [61, 62, 63]]},
             "states": {"fall": [["a", "b", "c"], ["d", "e", "f"], ["g", "h", "i"]]}}
    second = {"when": "!A",
              "tables": {"cell_fall": [[71, 72, 73], [81, 82, 83], [91, 92, 93]],
                         "fall_transition": [[1, 2, 3], [4, 5, 6], [7, 8, 9]]},
              "states": {"fall": [["j", "k", "l"], ["m", "n", "o"], ["p", "q", "r"]]}}
    entry = {"timing_type": "combinational_fall", "slews_ps": [5.0, 10.0, 20.0],
             "loads_ff": [1.0, 2.0, 4.0], "groups": [first, second], "every": [{"state": "a"}]}
    found = arcs.subset(entry, [5.0, 20.0], [1.0, 4.0])
    print(found)

    # the four corners of each table: 5 ps and 1 fF, 5 ps and 4 fF, 20 ps and 1 fF, 20 ps and 4 fF
    assert found["slews_ps"] == [5.0, 20.0] and found["loads_ff"] == [1.0, 4.0]
    assert found["timing_type"] == "combinational_fall" and found["every"] == []
    assert found["groups"] == [
        {"when": "A", "tables": {"cell_fall": [[11, 13], [31, 33]],
                                 "fall_transition": [[41, 43], [61, 63]]},
         "states": {"fall": [["a", "c"], ["g", "i"]]}},
        {"when": "!A", "tables": {"cell_fall": [[71, 73], [91, 93]],
                                  "fall_transition": [[1, 3], [7, 9]]},
         "states": {"fall": [["j", "l"], ["p", "r"]]}}]

    # the measured entry itself is left as it was
    assert first["tables"]["cell_fall"][1] == [21, 22, 23] and len(entry["every"]) == 1

    for slews, loads, missing in (([5.0, 15.0], [1.0], "15"), ([5.0], [1.0, 3.0], "3")):
        with pytest.raises(IrisError, match=f"^{missing} is not a point of the measured grid"):
            arcs.subset(entry, slews, loads)


# Interpolation

INDEX_1 = [5.0, 10.0, 40.0]
INDEX_2 = [1.0, 3.0, 9.0, 10.0]


def bilinear(x, y):
    return 7.0 + 0.8 * x + 2.5 * y + 0.03 * x * y


def test_interpolation_off_the_grid_in_both_axes_and_in_the_last_interval():
    values = [[bilinear(x, y) for y in INDEX_2] for x in INDEX_1]
    corners = [values[0][0], values[0][-1], values[-1][0], values[-1][-1]]
    assert len(set(corners)) == 4
    for x, y in ((7.0, 2.0), (25.0, 6.0), (39.0, 9.5), (40.0, 10.0), (5.0, 1.0), (10.0, 9.0)):
        value = arcs.interpolate(INDEX_1, INDEX_2, values, x, y)
        print(f"({x}, {y}): {value:.6f}, exact {bilinear(x, y):.6f}")
        assert value == pytest.approx(bilinear(x, y), rel=1e-12)


def test_interpolation_by_hand_on_a_cell_whose_corners_all_differ():
    values = [[1.0, 2.0], [4.0, 8.0]]

    # at a quarter along x and three quarters along y: 1 + 0.25 (4 - 1) then the y blend
    low = 1.0 + 0.25 * (4.0 - 1.0)
    high = 2.0 + 0.25 * (8.0 - 2.0)
    hand = low + 0.75 * (high - low)
    value = arcs.interpolate([0.0, 4.0], [10.0, 14.0], values, 1.0, 13.0)
    print(f"interpolated {value}, by hand {hand}")
    assert value == pytest.approx(hand, rel=1e-12)


def test_interpolation_refuses_a_point_outside_or_a_bad_index():
    values = [[bilinear(x, y) for y in INDEX_2] for x in INDEX_1]
    for x, y, message in ((4.9, 2.0, "outside index_1"), (7.0, 10.01, "outside index_2")):
        with pytest.raises(IrisError, match=message):
            arcs.interpolate(INDEX_1, INDEX_2, values, x, y)
    with pytest.raises(IrisError, match="not an increasing index"):
        arcs.interpolate([5.0, 5.0, 40.0], INDEX_2, values, 7.0, 2.0)
    with pytest.raises(IrisError, match="does not fit"):
        arcs.interpolate(INDEX_1, INDEX_2, values[:2], 7.0, 2.0)


def test_kit_errors_read_ours_between_points():
    index, loads = [5.0, 20.0], [1.0, 4.0]
    theirs = {name: ([10.0], [2.0], [[50.0]]) for name in kit.ARC_TABLES}
    ours = {name: (index, loads, [[40.0, 52.0], [46.0, 70.0]]) for name in kit.ARC_TABLES}
    found = arcs.kit_errors(ours, theirs)
    hand = (40.0 + (46.0 - 40.0) / 3) * 2 / 3 + (52.0 + (70.0 - 52.0) / 3) / 3
    print(f"ours at (10 ps, 2 fF) {hand:.4f}: {found['cell_rise']}")
    assert found["cell_rise"]["worst_pct"] == pytest.approx(100 * (hand / 50.0 - 1))


# Decks through ngspice

def passive_deck(case, cell, loads, slew=20.0, edge="rise"):
    spec = pincap.CellSpec(cell, ["A"], {"Y": "A"}, library="drivers")
    arc = dataclasses.replace(PASSIVE, cell=cell)
    state = arcs.side_states(spec, arc, edge)[0]
    return arcs.build_deck(spec, CASES / case, arc, pincap.Corner.from_kit("tt"), tt_thresholds(),
                           edge, state, slew, loads, require_devices=False,
                           name=f"test/{cell}/{edge}")


def ramp_into_rc(tau, ramp, share):
    """Time at which an ideal ramp of full-rail time ramp through an RC of tau reaches share."""
    def level(t):
        if t <= ramp:
            return (t - tau * (1 - math.exp(-t / tau))) / ramp
        return 1 - tau / ramp * (math.exp(ramp / tau) - 1) * math.exp(-t / tau)
    return brentq(lambda t: level(t) - share, 1e-9, ramp + 50 * tau, xtol=1e-12)


def test_ramp_into_an_rc_matches_the_closed_form_delay_and_slew(build):
    loads, ramp = [1.0, 4.0], 25.0
    for edge in arcs.EDGES:
        deck = passive_deck("rc_arc.sp", "RCARC", loads, edge=edge)
        rows = arcs.values_of(deck, run_deck(deck, build))
        for load, row in zip(loads, rows):
            tau = 10.0 * load
            delay = ramp_into_rc(tau, ramp, 0.5) - ramp / 2
            slew = ramp_into_rc(tau, ramp, 0.9) - ramp_into_rc(tau, ramp, 0.1)
            print(f"{edge} {load} fF: delay {row['delay_ps']:.4f} ps (hand {delay:.4f}), "
                  f"slew {row['slew_ps']:.4f} ps (hand {slew:.4f})")
            assert row["delay_ps"] == pytest.approx(delay, rel=0.005)
            assert row["slew_ps"] == pytest.approx(slew, rel=0.005)


def test_load_point_that_never_leaves_its_rail_fails_naming_it(build):
    deck = passive_deck("stuck_low.sp", "STUCK", [0.5, 2.0])
    print("Y held low by 1 ohm")
    with pytest.raises(RunError, match=r"point 1 \(load 0.5 fF\): Y did not reach its high rail"):
        run_deck(deck, build)
    assert not list((build / "cache").glob("*.json"))


def test_point_bounds_hold_just_inside_and_fail_just_past():
    deck = passive_deck("rc_arc.sp", "RCARC", [1.0])
    point = deck.points[0]
    least, largest, _ = point.bounds["vend"]
    values = {"vstart": 0.0, "tin": 1e-11, "tout": 2e-11, "tlow": 1e-11, "thigh": 3e-11}
    from iris.run import check_points
    for vend, passes in ((least, True), (least * (1 - 1e-6), False), (largest, True),
                         (largest * (1 + 1e-6), False)):
        points = {1: dict(values, vend=vend)}
        print(f"vend {vend:.8f}: {'passes' if passes else 'fails'}")
        if passes:
            check_points(deck, points, "test")
        else:
            with pytest.raises(RunError, match="did not reach its high rail"):
                check_points(deck, points, "test")


def test_flop_result_no_longer_moves_with_the_lead_of_d(build):
    arc = arcs.find_arc(f"{FLOP}/CLK/QN/rising_edge")
    spec = pincap.cell_spec(FLOP)
    netlist = kit.write_netlist(FLOP, build / "netlists")
    corner = pincap.Corner.from_kit("ss")
    thresholds = arcs.read_thresholds(kit.cell_header(FLOP, "ss"))
    leads = (5.0, arcs.LEAD_PS, 2 * arcs.LEAD_PS)
    decks = [arcs.build_deck(spec, netlist, arc, corner, thresholds, edge,
                             arcs.side_states(spec, arc, edge)[0], 20.0, [1.44],
                             lead_ps=lead, name=f"lead/{edge}/{lead:g}")
             for edge in arcs.EDGES for lead in leads]
    found = {}
    for deck, result in zip(decks, run_decks(decks, build, 2)):
        row = arcs.values_of(deck, result)[0]
        found[deck.name] = row
        print(f"{deck.name} ps: delay {row['delay_ps']:.4f} ps, slew {row['slew_ps']:.4f} ps")
    for edge in arcs.EDGES:
        chosen, doubled = found[f"lead/{edge}/{arcs.LEAD_PS:g}"], found[f"lead/{edge}/{2 * arcs.LEAD_PS:g}"]
        short = found[f"lead/{edge}/5"]
        for kind in ("delay_ps", "slew_ps"):
            assert abs(doubled[kind] / chosen[kind] - 1) < arcs.LEAD_SETTLED

        # a lead near the setup time still moves the delay, so the comparison can see it
        assert abs(short["delay_ps"] / chosen["delay_ps"] - 1) > arcs.LEAD_SETTLED


# Libraries

def test_driver_library_holds_the_tables_and_capacitances(build, tmp_path):
    write_records(build, BUFFER, {"A": (0.53, 0.52)}, "tt")
    write_arc_records(build, BUFFER, "tt", delay=lambda slew, load: 10 + slew + load / 3)
    out = liberty.write_library([BUFFER], "tt", build, tmp_path / "iris_drivers_tt.lib",
                                "iris liberty --corner tt --kind drivers", kind="drivers")
    text = out.read_text()
    print(text[:200])
    assert text.startswith("/* Generated by `iris liberty --corner tt --kind drivers`")
    assert "library (iris_drivers_tt)" in text and "asap7sc7p5t_INVBUF_RVT_TT" in text
    assert 'function : "A";' in text and "timing_sense : positive_unate;" in text
    tables = kit.library_arc(out, BUFFER, "A", "Y", "combinational")
    index_1, index_2, values = tables["cell_fall"]
    assert index_2[:2] == [0.36, 0.72] and values[1][0] == pytest.approx(10 + 10 + 0.12)
    with pytest.raises(IrisError, match="belongs to the drivers library"):
        liberty.write_library([BUFFER], "tt", build, tmp_path / "x.lib", "x")


def test_flop_arc_is_written_into_the_per_cell_library(build, tmp_path):
    write_records(build, FLOP, {"CLK": (0.47, 0.47), "D": (0.56, 0.55)}, "tt")
    out = liberty.write_library([FLOP], "tt", build, tmp_path / "iris_seq_tt.lib", "x")
    tables = kit.library_arc(out, FLOP, "CLK", "QN", "rising_edge")
    print({name: table[2][0][:2] for name, table in tables.items()})
    assert tables["rise_transition"][0] == [5, 10, 20, 40, 80, 160, 320]
    assert "ff (IQN,IQNN)" in out.read_text()


def test_arc_records_of_other_code_or_edited_are_refused(build, monkeypatch):
    write_arc_records(build, BUFFER, "tt")
    arc = arcs.find_arc(f"{BUFFER}/A/Y/combinational")
    arcs.read_tables(build, "tt", arc)
    path = arcs.record_path(build, "tt", BUFFER)
    path.write_text(path.read_text().replace('"timing_sense": "positive_unate"',
                                             '"timing_sense": "negative_unate"'))
    with pytest.raises(IrisError, match="do not match their digest"):
        arcs.read_tables(build, "tt", arc)
    monkeypatch.setattr(arcs, "code_digest", lambda: "other")
    with pytest.raises(IrisError, match="measured by other code"):
        arcs.read_tables(build, "tt", arc)
    with pytest.raises(IrisError, match="no arc records"):
        arcs.read_tables(build, "ff", arc)


def test_arc_records_that_do_not_fit_the_arc_are_refused(build):
    arc = arcs.find_arc(f"{GATE}/CLK/GCLK/combinational_fall")
    write_arc_records(build, GATE, "tt")
    entry = arcs.read_tables(build, "tt", arc)
    assert [group["when"] for group in entry["groups"]] == list(arc.when)
    assert all(sorted(group["tables"]) == ["cell_fall", "fall_transition"]
               for group in entry["groups"])

    # sealed records that do not fit the arc's when list or its edges
    groups = "does not hold one group for each when condition of the arc table"
    for what, change, message in (
            ("one group", lambda groups: groups.pop(), groups),
            ("the groups swapped", lambda groups: groups.reverse(), groups),
            ("a cell_rise table", lambda groups: groups[0]["tables"].update(
                cell_rise=groups[0]["tables"]["cell_fall"]),
             "holds cell_rise, which a combinational_fall arc has not"),
            ("no fall_transition", lambda groups: groups[1]["tables"].pop("fall_transition"),
             "fall_transition is not a full table")):
        found = arc_records(GATE, "tt")
        change(found[arc.name]["groups"])
        arcs.write_records(build, "tt", GATE, found)
        print(f"records with {what}")
        with pytest.raises(IrisError, match=message):
            arcs.read_tables(build, "tt", arc)

    # records of the CI grid where those of the full grid belong
    write_arc_records(build, GATE, "tt", arc_grid="ci")
    assert arcs.read_tables(build, "tt", arc, "ci")["slews_ps"] == [5.0, 40.0, 320.0]
    ci, full = arcs.record_path(build, "tt", GATE, "ci"), arcs.record_path(build, "tt", GATE)
    full.write_text(ci.read_text())
    with pytest.raises(IrisError, match="hold the ci grid, not the full grid"):
        arcs.read_tables(build, "tt", arc)

    # a value edited after the seal, and no records at all
    data = json.loads(ci.read_text())
    data["arcs"][arc.name]["groups"][1]["tables"]["cell_fall"][0][0] += 1
    ci.write_text(json.dumps(data))
    with pytest.raises(IrisError, match="do not match their digest"):
        arcs.read_tables(build, "tt", arc, "ci")
    with pytest.raises(IrisError, match=r"no arc records for ICGx3_ASAP7_75t_L at ff: .* is "
                                        r"missing; run iris arcs again with --grid ci"):
        arcs.read_tables(build, "ff", arc, "ci")


def test_report_section_gives_every_table_against_the_kit(build, tmp_path):
    from iris import report
    cells = list(dict.fromkeys(arc.cell for arc in arcs.load_arcs() if arc.library == "seq"))
    libs = []
    for corner in ("tt", "ff", "ss"):
        for cell in cells + [BUFFER]:
            write_records(build, cell, {pin: (0.5, 0.5) for pin in pincap.cell_spec(cell).inputs},
                          corner)
        libs.append(str(liberty.write_library(cells, corner, build,
                                              tmp_path / f"iris_seq_{corner}.lib", "x")))
        liberty.write_library([BUFFER], corner, build, tmp_path / f"iris_drivers_{corner}.lib",
                              "x", kind="drivers")
    text = report.arcs_section(libs, None, "test")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")
            or line.startswith("| ss")]
    print("\n".join(rows))

    # a corner: nine arcs of four tables, the clock gate's two combinational_fall groups of two
    # tables, and the set-reset flop's three arcs of one edge, of two tables each
    assert len(rows) == 3 * (9 * 4 + 2 * 2 + 3 * 2)
    assert len([row for row in rows if "combinational_fall when (!ENA * !SE)" in row]) == 3 * 2
    with pytest.raises(IrisError, match="no drivers library at ff"):
        report.arcs_section(libs, [str(tmp_path / "iris_drivers_tt.lib")], "test")

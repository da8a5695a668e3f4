import dataclasses
import math
from pathlib import Path

import pytest
from scipy.optimize import brentq

from iris import IrisError, arcs, kit, liberty, pincap
from iris.run import RunError, run_deck, run_decks
from conftest import CASES, write_arc_records, write_records

BUFFER = "BUFx2_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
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
    assert names == [f"{BUFFER}/A/Y", f"{FLOP}/CLK/QN"]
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
                                   (FLOP, "D", "clocked on CLK, not D")):
        table.write_text(f'[[arc]]\ncell = "{cell}"\nlibrary = "seq"\nrelated = "{related}"\n'
                         f'pin = "QN"\ntiming_type = "rising_edge"\ntiming_sense = "non_unate"\n'
                         f'storage = {{ latch = "slave", carries = "IQNN" }}\n')
        with pytest.raises(IrisError, match=message):
            arcs.load_arcs(table)


# Side states

def test_flop_side_states_follow_next_state():
    arc = arcs.find_arc(f"{FLOP}/CLK/QN")
    spec = pincap.cell_spec(FLOP)
    for edge, label in (("rise", "D=0 stored=1"), ("fall", "D=1 stored=0")):
        found = arcs.side_states(spec, arc, edge)
        print(f"QN {edge}: {[state.label for state in found]}")
        assert [state.label for state in found] == [label]
        assert dict(found[0].before)["D"] == 1 - dict(found[0].after)["D"]


def test_buffer_has_one_state_an_edge():
    arc = arcs.find_arc(f"{BUFFER}/A/Y")
    for edge in arcs.EDGES:
        found = arcs.side_states(pincap.cell_spec(BUFFER), arc, edge)
        assert [(state.label, state.related_edge) for state in found] == [("only", edge)]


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
    arc = arcs.find_arc(f"{BUFFER}/A/Y")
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
    arc = arcs.find_arc(f"{BUFFER}/A/Y")
    monkeypatch.setattr(arcs, "grid", lambda arc, corner: ([5.0], [1.0, 2.0]))
    rows = {(edge, 5.0, 1.0): [{"state": "only", "load_ff": 1.0, "delay_ps": 1.0, "slew_ps": 1.0}]
            for edge in arcs.EDGES}
    with pytest.raises(IrisError, match="no rise value at 5 ps and 2 fF"):
        arcs.tables_of(arc, "tt", rows)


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
    arc = arcs.find_arc(f"{FLOP}/CLK/QN")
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
    arc = arcs.find_arc(f"{BUFFER}/A/Y")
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


def test_report_section_gives_every_table_against_the_kit():
    from iris import report
    libs = [str(Path("lib") / f"iris_seq_{corner}.lib") for corner in ("tt", "ff", "ss")]
    text = report.arcs_section(libs, None, "test")
    rows = [line for line in text.splitlines() if line.startswith("| tt") or line.startswith("| ff")
            or line.startswith("| ss")]
    print("\n".join(rows))
    assert len(rows) == 3 * 2 * 4
    with pytest.raises(IrisError, match="no drivers library at ff"):
        report.arcs_section(libs, [str(Path("lib") / "iris_drivers_tt.lib")], "test")

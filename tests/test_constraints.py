import json
import math

import pytest

from iris import IrisError, constraints, kit, liberty, pincap
from iris.checks import constraints as check
from iris.run import Deck
from conftest import CASES, constraint_entries, write_constraint_records, write_records

FLOP = "DFFHQNx2_ASAP7_75t_R"
LATCH = "DLLx1_ASAP7_75t_R"
HIGH_LATCH = "DHLx2_ASAP7_75t_L"
GATE = "ICGx3_ASAP7_75t_L"
SETUP = f"{FLOP}/CLK/D/setup_rising"
HOLD = f"{FLOP}/CLK/D/hold_rising"
PULSE = f"{FLOP}/CLK/CLK/min_pulse_width"


def made(cell, related, pin, timing_type, output, **keys):
    return constraints.Constraint(cell, related, pin, timing_type, output, **keys)


def flop(name):
    return constraints.find_constraint(name)


# The constraint table

def test_constraint_table_loads_and_names_each_constraint():
    names = [constraint.name for constraint in constraints.load_constraints()]
    assert SETUP in names and HOLD in names and PULSE in names
    assert len(names) == len(set(names))


@pytest.mark.parametrize("text, said", [
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "setup_rising"'
     '\noutput = "QN"\nstorage = { carries = "IQNN" }\nspeed = 1', "unknown key 'speed'"),
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "setup_sideways"'
     '\noutput = "QN"\nstorage = { carries = "IQNN" }', "setup_sideways"),
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "min_pulse_width"'
     '\noutput = "QN"\nstorage = { carries = "IQNN" }', "constrains its related pin"),
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "setup_rising"'
     '\noutput = "D"\nstorage = { carries = "IQNN" }', "no output"),
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "setup_rising"'
     '\noutput = "QN"\nstorage = { carries = "nokit" }', "carries"),
    ('cell = "DFFHQNx2_ASAP7_75t_R"\nrelated = "CLK"\npin = "D"\ntiming_type = "setup_rising"'
     '\noutput = "QN"\nstorage = { carries = "IQNN" }\nload_ff = 0', "not above 0"),
    ('related = "CLK"\npin = "D"\ntiming_type = "setup_rising"\noutput = "QN"', "lacks key 'cell'"),
])
def test_constraint_table_refuses_a_bad_entry(tmp_path, text, said):
    path = tmp_path / "constraints.toml"
    path.write_text("[[constraint]]\n" + text + "\n")
    with pytest.raises(IrisError, match=said):
        constraints.load_constraints(path)


def test_garbled_or_missing_constraint_table_fails(tmp_path):
    with pytest.raises(IrisError, match="unreadable"):
        constraints.load_constraints(tmp_path / "none.toml")
    path = tmp_path / "constraints.toml"
    path.write_text("[[constraint]\ncell = ")
    with pytest.raises(IrisError, match="unreadable"):
        constraints.load_constraints(path)


# Kit grids

def test_kit_grid_of_a_setup_and_of_a_pulse_width():
    constrained, related = constraints.grid(flop(SETUP), "tt")
    assert constrained == related == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    constrained, related = constraints.grid(flop(PULSE), "ss")
    assert related is None and len(constrained) == 7
    assert constraints.points_of(flop(PULSE), "tt", "ci") == [(20.0, None)]
    assert constraints.points_of(flop(SETUP), "ff", "ci") == [(20.0, 20.0)]
    assert len(constraints.points_of(flop(SETUP), "tt")) == 49


def test_kit_grid_of_a_table_that_the_kit_lacks_fails():
    # DLLx1 writes only the low pulse (the one that opens it)
    wrong = made(LATCH, "CLK", "CLK", "min_pulse_width", "Q", when=("D", "!D"),
                 storage=(("carries", "IQ"),))
    with pytest.raises(IrisError, match="the kit has fall_constraint"):
        constraints.grid(wrong, "tt")


def test_snake_order_steps_to_a_neighbour():
    order = constraints._snake([1, 2, 3], [10, 20])
    assert order == [(1, 10), (1, 20), (2, 20), (2, 10), (3, 10), (3, 20)]


# Side states

def test_flop_setup_states_and_their_output():
    spec = pincap.cell_spec(FLOP)
    states = {state.label: state for state in constraints.side_states(spec, flop(SETUP), "rise")}
    assert sorted(states) == ["stored=0", "stored=1"]

    # D rises before CLK rises, so QN (!D) falls at the clock in one state and stays low in the
    # other
    moving = [state for state in states.values() if state.moves]
    assert len(moving) == 1 and moving[0].moves == [(2, 0)]
    assert moving[0].events == (("con", 1), ("rel", 1))


def test_latch_setup_is_judged_from_the_data_edge():
    spec = pincap.cell_spec(LATCH)
    setup = made(LATCH, "CLK", "D", "setup_rising", "Q", storage=(("carries", "IQ"),))
    states = constraints.side_states(spec, setup, "rise")
    assert len(states) == 1 and states[0].stored is None

    # Q follows D while the latch is open: the move is the first event, D's edge
    assert states[0].moves == [(1, 1)] and states[0].events[0] == ("con", 1)
    hold = made(LATCH, "CLK", "D", "hold_rising", "Q", storage=(("carries", "IQ"),))
    held = constraints.side_states(spec, hold, "rise")
    assert len(held) == 1 and held[0].moves == []


def test_gate_enable_states_leave_out_the_scan_enable_that_hides_it():
    spec = pincap.cell_spec(GATE)
    setup = made(GATE, "CLK", "ENA", "setup_rising", "GCLK", when=("!SE",))
    labels = [state.label for state in constraints.side_states(spec, setup, "rise", None)]
    assert labels and all("SE=0" in label for label in labels)
    pulse = made(GATE, "CLK", "CLK", "min_pulse_width", "GCLK", when=("(ENA) + (!ENA * SE)",))
    high = constraints.side_states(spec, pulse, "rise", "(ENA) + (!ENA * SE)")
    assert all(len(state.moves) == 2 for state in high)


def test_largest_state_is_taken_in_both_orders():
    assert constraints.largest({"a": 1.0, "b": 2.0}) == "b"
    assert constraints.largest({"b": 2.0, "a": 1.0}) == "b"
    assert constraints.largest({"a": -3.0, "b": -1.0}) == "b"
    assert constraints.largest({"b": -1.0, "a": -3.0}) == "b"
    assert constraints.largest({"a": None, "b": -4.0}) == "b"
    assert constraints.largest({"a": None}) is None
    assert constraints.largest({"b": 2.0, "a": 2.0}) == "a"


# Decks

# The write

def named_state(constraint, edge, label):
    spec = pincap.cell_spec(constraint.cell)
    return next(state for when in constraint.groups if edge in constraint.edges_of(when)
                for state in constraints.side_states(spec, constraint, edge, when)
                if state.label == label)


def steps_of(constraint, edge, label):
    spec = pincap.cell_spec(constraint.cell)
    sequence = constraints.write_sequence(spec, constraint, edge,
                                          named_state(constraint, edge, label))
    return [f"{pin}{'+' if level else '-'}" for pin, level in sequence]


def test_write_stores_the_complement_then_the_value():
    # stored=1 is IQNN = D: D low stores 0, then D high stores 1, and D ends high for its fall
    assert steps_of(flop(SETUP), "fall", "stored=1") == ["D-", "CLK+", "CLK-", "D+", "CLK+",
                                                          "CLK-"]
    assert steps_of(flop(SETUP), "rise", "stored=0") == ["D+", "CLK+", "CLK-", "D-", "CLK+",
                                                          "CLK-"]

    # an open latch holds the complement and then its data's level before it opens again
    latch = constraints.find_constraint(f"{LATCH}/CLK/D/setup_rising")
    assert steps_of(latch, "rise", "only") == ["D+", "CLK+", "CLK-", "D-", "CLK+", "CLK-"]


def test_write_moves_a_side_input_only_where_the_clock_and_pin_cannot_store_the_value():
    gate = constraints.find_constraint(f"{GATE}/CLK/CLK/min_pulse_width")
    assert steps_of(gate, "fall", "ENA=0 SE=0 stored=1") == ["CLK-", "CLK+", "CLK-", "ENA+",
                                                              "CLK+", "ENA-"]
    enable = constraints.find_constraint(f"{GATE}/CLK/SE/setup_rising")
    assert steps_of(enable, "rise", "ENA=0") == ["SE+", "CLK+", "CLK-", "SE-", "CLK+", "CLK-"]


def test_write_ends_with_the_value_whatever_the_operating_point_stored():
    from iris.arcs import following, output_level, steady
    for constraint in constraints.load_constraints():
        spec = pincap.cell_spec(constraint.cell)
        for when in constraint.groups:
            for edge in constraint.edges_of(when):
                for state in constraints.side_states(spec, constraint, edge, when):
                    start = constraints.start_levels(constraint, edge, state)
                    ends = set()
                    for stored in (0, 1):
                        levels, now = dict(start), steady(spec, start, stored)
                        for pin, level in constraints.write_sequence(spec, constraint, edge,
                                                                     state):
                            after = dict(levels, **{pin: level})
                            now = following(spec, levels, after, now)
                            levels = after
                        assert levels == start
                        ends.add(now)
                    assert len(ends) == 1, (constraint.name, state.label)
                    assert output_level(spec, constraint.output, start, ends.pop()) \
                        == state.levels[0]


def test_write_that_needs_more_steps_than_the_limit_fails(monkeypatch):
    monkeypatch.setattr(constraints, "WRITE_LIMIT", 5)
    with pytest.raises(IrisError, match="no 5 input steps store the complement"):
        steps_of(flop(SETUP), "fall", "stored=1")


def test_write_refuses_a_state_that_names_no_value_where_the_cell_holds_one():
    spec = pincap.cell_spec(FLOP)
    state = constraints.ConstraintState((), None, (0, 0, 1), ())
    with pytest.raises(IrisError, match="holds a value here"):
        constraints.write_sequence(spec, flop(SETUP), "rise", state)


def test_write_waves_by_hand():
    spec = pincap.cell_spec(FLOP)
    state = named_state(flop(SETUP), "fall", "stored=1")
    thresholds = constraints.read_thresholds(kit.cell_header(FLOP, "tt"))
    waves, ready = constraints.write_waves(spec, flop(SETUP), "fall", state, thresholds)

    # steps at 20, 170, ... ps with 25 ps ramps (20 ps between 10 % and 90 %, no derate), and
    # the measured part 200 ps after the sixth step's start
    assert thresholds.full_rail(20.0, "rise") == pytest.approx(25.0)
    assert waves["D"] == [(0.0, 1), (20.0, 1), (45.0, 0), (470.0, 0), (495.0, 1)]
    assert waves["CLK"] == [(0.0, 0), (170.0, 0), (195.0, 1), (320.0, 1), (345.0, 0),
                            (620.0, 0), (645.0, 1), (770.0, 1), (795.0, 0)]
    assert ready == pytest.approx(20 + 5 * 150 + 200)


def deck(name=SETUP, edge="rise", state_number=0, related=20.0, **options):
    constraint = flop(name) if isinstance(name, str) else name
    spec = pincap.cell_spec(constraint.cell)
    netlist = kit.write_netlist(constraint.cell, options.pop("build"))
    corner = pincap.Corner.from_kit("tt", kit.flavour_of(constraint.cell))
    thresholds = constraints.read_thresholds(kit.cell_header(constraint.cell, "tt"))
    state = constraints.side_states(spec, constraint, edge)[state_number]
    return constraints.build_deck(spec, netlist, constraint, corner, thresholds, edge, state,
                                  20.0, related, options.pop("centre", 3.0), **options)


def test_deck_renders_its_bracket_and_names_the_point(tmp_path):
    made_deck = deck(build=tmp_path, centre=3.0)
    assert "let centre = 3e-12" in made_deck.text and "let w = 5e-12" in made_deck.text
    assert "alter @vcon[pwl]" in made_deck.text
    assert made_deck.name == f"constraint/full/tt/{SETUP}/rise/stored=1/20x20"
    ci = deck(build=tmp_path, half_width_ps=1.0, grow_limit=0, arc_grid="ci")
    assert "let w = 1e-12" in ci.text and "if grows >= 0" in ci.text


def test_deck_writes_the_state_through_the_pins_and_checks_it(tmp_path):
    # stored=1 with D falling: the steps of test_write_waves_by_hand
    text = deck(edge="fall", state_number=0, build=tmp_path).text
    assert ".ic" not in text
    assert "alter @vrel[pwl] = [ 0 0 1.7e-10 0 1.95e-10 0.7 3.2e-10 0.7 3.45e-10 0 6.2e-10 0 " \
           "6.45e-10 0.7 7.7e-10 0.7 7.95e-10 0 $&ra" in text
    assert "alter @vcon[pwl] = [ 0 0.7 2e-11 0.7 4.5e-11 0 4.7e-10 0 4.95e-10 0.7 $&ca" in text
    assert "meas tran vready find v(out) at=9.7e-10" in text
    assert ".save v(rel) v(con) v(out) v(x1.N_M10_g) v(x1.N_M22_g)" in text

    # the output's stay near its rail is watched from one step past the crossing of the band
    assert "let twatch = tnear + 1e-12" in text and "from=$&twatch" in text

    # QN holds its level with D rising onto stored=1, judged from the end of the write
    assert "meas tran vhi max v(out) from=9.7e-10" in deck(edge="rise", state_number=0,
                                                              build=tmp_path).text
    bounds = deck(build=tmp_path).points[0].bounds
    assert bounds["unwritten"][:2] == (0, 0)

    # a side input that the write moves gets a source of its own
    pulse = constraints.find_constraint(f"{GATE}/CLK/CLK/min_pulse_width")
    spec = pincap.cell_spec(GATE)
    state = named_state(pulse, "fall", "ENA=0 SE=0 stored=1")
    made = constraints.build_deck(spec, kit.write_netlist(GATE, tmp_path), pulse,
                                  pincap.Corner.from_kit("tt", kit.flavour_of(GATE)),
                                  constraints.read_thresholds(kit.cell_header(GATE, "tt")),
                                  "fall", state, 20.0, None, 20.0)
    assert "vside_ENA side_ENA 0 pwl(0 0 4.7e-10 0 4.95e-10 0.7 7.7e-10 0.7 7.95e-10 0)" \
        in made.text


def test_run_whose_write_left_a_net_off_its_level_fails_by_name(tmp_path):
    from iris.run import RunError, check_points
    made = deck(build=tmp_path)
    values = {name: value for name, value in result()["points"][1].items()}
    check_points(made, {1: dict(values, unwritten=0)}, "deck")
    with pytest.raises(RunError, match="off the level that the write should have left"):
        check_points(made, {1: dict(values, unwritten=1)}, "deck")


def test_deck_takes_a_step_in_place_of_the_ramps_own(tmp_path):
    assert "tran 1e-12 $&stop 0 1e-12" in deck(build=tmp_path).text
    assert "tran 4.3e-13 $&stop 0 4.3e-13" in deck(build=tmp_path, step_ps=0.43).text
    with pytest.raises(IrisError, match="not above 0"):
        deck(build=tmp_path, step_ps=0.0)


def test_latch_deck_times_the_move_from_the_data_edge(tmp_path):
    setup = made(LATCH, "CLK", "D", "setup_rising", "Q", storage=(("carries", "IQ"),))
    text = deck(setup, related=20.0, build=tmp_path).text
    assert "let tev1 = tcon" in text and "let tcause = tev1" in text


def test_deck_refuses_a_bracket_without_width_or_too_many_growths(tmp_path):
    with pytest.raises(IrisError, match="positive width"):
        deck(build=tmp_path, half_width_ps=0.0)
    with pytest.raises(IrisError, match="growths"):
        deck(build=tmp_path, grow_limit=7)


def result(**values):
    base = {"refpass": 1, "dref": 6e-11, "value": 9.84375e-12, "low": 9.6875e-12, "good": 1,
            "bound": 1, "hifail": 0, "lopass": 0, "grows": 0, "runs": 8, "cut": 0,
            "unwritten": 0}
    base.update(values)
    return {"points": {1: base}}


def test_value_of_a_point(tmp_path):
    made_deck = deck(build=tmp_path)
    assert constraints.value_of(made_deck, result()) == pytest.approx(9.84375)


def test_a_bracket_that_does_not_hold_fails_the_point_by_name(tmp_path):
    made_deck = deck(build=tmp_path)
    with pytest.raises(IrisError, match=r"setup_rising rise_constraint at tt, stored=1, 20 ps "
                                        r"by 20 ps: the bracket does not hold: its passing end "
                                        r"fails at 320 ps after 6 growths"):
        constraints.value_of(made_deck, result(hifail=1, good=0, value=3.2e-10, grows=6))
    with pytest.raises(IrisError, match="its failing end passes at -315 ps"):
        constraints.value_of(made_deck, result(lopass=1, good=0, low=-3.15e-10, grows=6))
    with pytest.raises(IrisError, match="without a value"):
        constraints.value_of(made_deck, result(good=0))


def test_only_a_pulse_width_state_may_be_unbounded(tmp_path):
    with pytest.raises(IrisError, match="only a pulse width"):
        constraints.value_of(deck(build=tmp_path), result(bound=0))
    pulse = deck(PULSE, state_number=0, related=None, build=tmp_path)
    assert constraints.value_of(pulse, result(bound=0)) is None


def test_bisection_must_end_at_the_resolution(tmp_path):
    made_deck = deck(build=tmp_path)

    # just past 0.2 ps, and at or under half of it (one halving too many)
    with pytest.raises(IrisError, match="wide"):
        constraints.value_of(made_deck, result(value=10.2001e-12, low=10.0e-12))
    with pytest.raises(IrisError, match="wide"):
        constraints.value_of(made_deck, result(value=10.09e-12, low=10.0e-12))
    assert constraints.value_of(made_deck, result(value=10.2e-12, low=10.0e-12)) \
        == pytest.approx(10.2)


def test_halving_count_at_the_widest_bracket_ends_under_the_resolution():
    # finding R27: 400 ps plus both slews at 320 by 320 ps is 1040 ps; twelve halvings leave
    # 0.254 ps
    assert 1040 / 2 ** 12 > 0.2
    count = constraints.halvings(1040.0)
    assert count == 13 and 1040 / 2 ** count < 0.2
    widest = 2 * constraints.HALF_WIDTH_PS * 2 ** constraints.GROW_LIMIT
    assert widest / 2 ** constraints.halvings(widest) <= 0.2
    assert constraints.halvings(2.0) == 4
    with pytest.raises(IrisError, match="no width"):
        constraints.halvings(0.0)


# Records

def test_entry_takes_the_largest_state_at_each_point():
    entry = constraint_entries(FLOP)[SETUP]
    group = entry["groups"][0]
    every = entry["every"]["rise_constraint"]
    labels = sorted(every)
    for row in range(7):
        for column in range(7):
            values = {label: every[label]["values"][row][column] for label in labels}
            assert group["tables"]["rise_constraint"][row][column] == max(values.values())
    top = max(labels, key=lambda label: every[label]["values"][0][0])
    assert {label for row in group["states"]["rise_constraint"] for label in row} == {top}


def test_a_failed_state_leaves_its_table_out():
    constraint = flop(SETUP)
    spec = pincap.cell_spec(FLOP)
    points = constraints._snake(*constraints.grid(constraint, "tt"))
    chains = []
    for edge in ("rise", "fall"):
        for state in constraints.side_states(spec, constraint, edge):
            chains.append(constraints.Chain(constraint, "tt", None, edge, state, points,
                                            {point: 1.0 for point in points}))
    failed = {chains[0]: "the bracket does not hold"}
    entry = constraints.entry_of(constraint, "tt", chains, failed)
    assert entry["groups"][0]["missing"] == {"rise_constraint": "the bracket does not hold"}
    assert list(entry["groups"][0]["tables"]) == ["fall_constraint"]


def test_records_are_checked_on_every_read(build):
    write_constraint_records(build, FLOP)
    entry = constraints.read_entry(build, "tt", flop(SETUP))
    assert entry["index_2"] == [5.0, 10.0, 20.0, 40.0, 80.0, 160.0, 320.0]
    path = constraints.record_path(build, "tt", FLOP)
    data = json.loads(path.read_text())
    data["constraints"][SETUP]["groups"][0]["tables"]["rise_constraint"][0][0] += 1
    path.write_text(json.dumps(data))
    with pytest.raises(IrisError, match="do not match their digest"):
        constraints.read_entry(build, "tt", flop(SETUP))
    path.write_text("{")
    with pytest.raises(IrisError, match="garbled"):
        constraints.read_entry(build, "tt", flop(SETUP))
    path.unlink()
    with pytest.raises(IrisError, match="missing"):
        constraints.read_entry(build, "tt", flop(SETUP))


# Committed states

def test_state_file_round_trip_and_refusals(build, tmp_path):
    write_constraint_records(build, FLOP, unbounded=("D=1 stored=1",))
    lib = tmp_path / "lib"
    path = constraints.record_states(build, lib, "tt",
                                     [c for c in constraints.load_constraints() if c.cell == FLOP],
                                     "iris constraints record")
    states = constraints.read_states(lib, "tt")
    assert states[SETUP, "rise_constraint", "stored=1"] == pytest.approx(5 + 2 - 1)
    assert states[SETUP, "rise_constraint", "stored=0"] == pytest.approx(5 + 2 - 1 - 1)
    assert states[PULSE, "rise_constraint", "D=1 stored=1"] is None
    text = path.read_text()
    for bad, said in ((text.replace("value_ps", "value"), "first line"),
                      (text + "x,rise_constraint,only\n", "four fields"),
                      (text + "x,side_constraint,only,1\n", "not a constraint table"),
                      (text + "x,rise_constraint,only,fast\n", "not a number"),
                      (text + "x,rise_constraint,only,nan\n", "not finite"),
                      (text + text.splitlines()[2] + "\n", "stands twice")):
        path.write_text(bad)
        with pytest.raises(IrisError, match=said):
            constraints.read_states(lib, "tt")
    path.unlink()
    with pytest.raises(IrisError, match="missing"):
        constraints.read_states(lib, "tt")


# Liberty

def test_library_writes_the_constraints_on_the_input_pins(build, tmp_path):
    values = {pin: (0.5, 0.6) for pin in pincap.cell_spec(FLOP).inputs}
    write_records(build, FLOP, values)
    out = liberty.write_library([FLOP], "tt", build, tmp_path / "iris_seq_tt.lib", "test")
    text = out.read_text()
    assert "lu_table_template (constraint_template_7x7)" in text
    assert "variable_1 : constrained_pin_transition;" in text
    assert "lu_table_template (mpw_constraint_template_7)" in text
    found = constraints.kit_group(flop(SETUP), "tt", None,
                                  cell_group=kit._parse_liberty.__wrapped__(out)
                                  .get_groups("cell")[0], where=str(out))
    index_1, index_2, rows = found["rise_constraint"]
    assert rows[2][2] == pytest.approx(5 + 20 / 10 - 20 / 20)
    pulse = check.written_tables(out, flop(PULSE))
    assert set(pulse) == {"D", "!D"} and pulse["D"]["rise_constraint"][1] is None
    ci = liberty.write_library([FLOP], "tt", build, tmp_path / "ci" / "iris_seq_tt.lib", "test",
                               arc_grid="ci", records="full")
    assert "constraint" not in ci.read_text()

    # the CI library's delay groups still match, and the constraint groups are not asked of it
    from iris.checks import arcs as arcs_check
    lines, problems = arcs_check.ci_problems(out, ci)
    assert problems == [], problems


# The CI comparison

def flop_constraints():
    return [constraint for constraint in constraints.load_constraints() if constraint.cell == FLOP]


def committed_corner(build, tmp_path, unbounded=()):
    values = {pin: (0.5, 0.6) for pin in pincap.cell_spec(FLOP).inputs}
    write_records(build, FLOP, values)
    write_constraint_records(build, FLOP, unbounded=unbounded)
    lib = tmp_path / "lib"
    constraints.record_states(build, lib, "tt", flop_constraints(), "test")
    out = liberty.write_library([FLOP], "tt", build, lib / "iris_seq_tt.lib", "test")
    return lib, out


def write_ci(build, lib, change=lambda key, value: value):
    states = constraints.read_states(lib, "tt")
    entries = {}
    for (name, table, label), value in states.items():
        entries.setdefault(name, {"ci": {}})["ci"].setdefault(table, {})[label] = \
            change((name, table, label), value)
    constraints.write_records(build, "tt", FLOP, entries, "ci")


def test_ci_points_within_half_a_ps_pass(build, tmp_path):
    lib, out = committed_corner(build, tmp_path, unbounded=("D=1 stored=1",))
    write_ci(build, lib, lambda key, value: None if value is None else value + 0.49)
    lines, problems = check.compare_corner(out, "tt", lib, build, set(), flop_constraints())
    assert problems == [], problems
    assert any("within 0.490 ps" in line for line in lines)


@pytest.mark.parametrize("change, said", [
    (lambda key, value: None if value is None else value + 0.51, r"\+0\.510 ps, beyond 0\.5"),
    (lambda key, value: None if value is None else value - 0.51, r"-0\.510 ps, beyond 0\.5"),
    (lambda key, value: 3.0 if value is None else value, "CI measures 3.00 ps, committed no bound"),
    (lambda key, value: {"failed": "the bracket does not hold"} if key[2] == "stored=0"
     else value, "the bracket does not hold"),
])
def test_ci_point_past_its_committed_value_fails(build, tmp_path, change, said):
    lib, out = committed_corner(build, tmp_path, unbounded=("D=1 stored=1",))
    write_ci(build, lib, change)
    _, problems = check.compare_corner(out, "tt", lib, build, set(), flop_constraints())
    assert any(__import__("re").search(said, problem) for problem in problems), problems


def test_stale_state_file_fails_against_the_library(build, tmp_path):
    lib, out = committed_corner(build, tmp_path)
    write_ci(build, lib)
    path = constraints.state_file(lib, "tt")
    lines = path.read_text().splitlines()
    key = f"{SETUP},rise_constraint,stored=1,"
    lines = [line if not line.startswith(key) else
             key + f"{float(line.rsplit(',', 1)[1]) + 0.01:.4f}" for line in lines]
    path.write_text("\n".join(lines) + "\n")
    write_ci(build, lib)
    _, problems = check.compare_corner(out, "tt", lib, build, set(), flop_constraints())
    assert any("the library writes" in problem for problem in problems), problems


# Second simulation

def test_judge_of_a_second_run():
    meta = {"vdd": 0.7, "levels": (1, 1, 0), "moves": [(2, 0)], "cause_ps": 200.0,
            "what": "above"}
    good = {"vfrom": 0.7, "vfin": 0.0, "vmax": 0.7, "vmin": 0.0, "vlate": 0.0,
            "tout": 260e-12, "vback": 0.01, "unwritten": 0}
    assert check.judge(meta, good, None) == (True, pytest.approx(60.0))
    assert check.judge(meta, good, 60.0 / 1.1 + 0.01)[0] is True
    assert check.judge(meta, good, 60.0 / 1.1 - 0.01)[0] is False
    assert check.judge(meta, dict(good, vfin=0.08), None)[0] is False
    assert check.judge(meta, dict(good, vfin=0.06), None)[0] is True
    assert check.judge(meta, dict(good, tout=-1), None)[0] is False
    assert check.judge(meta, dict(good, vback=0.08), None)[0] is False
    with pytest.raises(IrisError, match="above run began its measured edges with 1 storage"):
        check.judge(meta, dict(good, unwritten=1), None)
    stays = {"vdd": 0.7, "levels": (0, 0, 0), "moves": [], "cause_ps": 0.0, "what": "below"}
    quiet = dict(good, vfin=0.0, vmax=0.069, vmin=-0.01)
    assert check.judge(stays, quiet, None)[0] is True
    assert check.judge(stays, dict(quiet, vmax=0.071), None)[0] is False


def crossing(pwl_text, level, after_ps=0.0):
    """Time in ps at which a rendered pwl first crosses a level after a time."""
    numbers = [float(word) for word in pwl_text.split()]
    points = [(time, value) for time, value in zip(numbers[::2], numbers[1::2])
              if time * 1e12 >= after_ps]
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) <= level <= max(v0, v1) and v0 != v1:
            return (t0 + (t1 - t0) * (level - v0) / (v1 - v0)) * 1e12
    raise AssertionError(f"no crossing of {level} in {pwl_text}")


def source(text, name):
    return next(line for line in text.splitlines() if line.startswith(name)).split("pwl(")[1] \
        .rstrip(")")


@pytest.mark.parametrize("name, table, sign", [(SETUP, "rise_constraint", 1),
                                                (HOLD, "fall_constraint", -1)])
def test_second_decks_place_the_edges_at_the_offset(tmp_path, name, table, sign):
    constraint = flop(name)
    spec = pincap.cell_spec(FLOP)
    state = constraints.side_states(spec, constraint, constraints.TABLE_EDGES[table])[0]
    decks = check.second_decks(constraint, table, state, 7.5, tmp_path)
    assert [deck.meta["what"] for deck in decks] == ["reference", "above", "below"]
    ready = constraints.write_waves(spec, constraint, constraints.TABLE_EDGES[table], state,
                                    constraints.read_thresholds(kit.cell_header(FLOP, "tt")))[1]
    for deck, offset in zip(decks, (1000.0, 8.5, 6.5)):
        related = crossing(source(deck.text, "vrel"), 0.35, ready)
        constrained = crossing(source(deck.text, "vcon"), 0.35, ready)

        # setup: the related edge after the constrained one; hold: before it
        assert sign * (related - constrained) == pytest.approx(offset, abs=1e-6)
        # D rises for rise_constraint and falls for fall_constraint
        levels = [float(word) for word in source(deck.text, "vcon").split()[1::2]]
        assert (levels[-1] > levels[0]) == (table == "rise_constraint")


def test_second_deck_of_a_pulse_is_as_wide_as_its_offset(tmp_path):
    constraint = flop(PULSE)
    spec = pincap.cell_spec(FLOP)
    state = constraints.side_states(spec, constraint, "fall", "D")[0]
    reference, above, below = check.second_decks(constraint, "fall_constraint", state, 25.0,
                                                     tmp_path)
    ready = constraints.write_waves(spec, constraint, "fall", state,
                                    constraints.read_thresholds(kit.cell_header(FLOP, "tt")))[1]
    text = source(above.text, "vrel")
    numbers = [float(word) for word in text.split()]
    points = [(time, value) for time, value in zip(numbers[::2], numbers[1::2])
              if time * 1e12 >= ready]
    crossings = []
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if min(v0, v1) < 0.35 < max(v0, v1):
            crossings.append((t0 + (t1 - t0) * (0.35 - v0) / (v1 - v0)) * 1e12)
    assert points[0][1] == pytest.approx(0.7) and crossings[1] - crossings[0] == pytest.approx(26.0)

    # at 24 ps the ramps of 25 ps meet at 0.014 V, short of the low rail, so the pulse is cut there
    cut = source(below.text, "vrel")
    levels = [float(value) for time, value in zip(cut.split()[::2], cut.split()[1::2])
              if float(time) * 1e12 >= ready]
    assert len(levels) == 3 and min(levels) == pytest.approx(0.7 - 0.7 * 24.5 / 25, abs=1e-4)
    with pytest.raises(IrisError, match="has no pulse"):
        check.second_decks(constraint, "fall_constraint", state, -30.0, tmp_path)


def test_constraint_differences_by_hand():
    from iris.report import constraint_differences
    index = [5.0, 10.0]
    ours = {"rise_constraint": (index, index, [[1.0, 2.0], [3.0, -1.0]])}
    theirs = {"rise_constraint": (index, index, [[2.0, 2.0], [1.0, 0.0]])}
    found = constraint_differences(ours, theirs)["rise_constraint"]

    # differences -1, 0, +2, -1 ps; percents -50, 0, +200 and none for the kit's zero
    assert found["points"] == 4
    assert found["median_ps"] == pytest.approx(1.0)
    assert found["worst_ps"] == pytest.approx(2.0) and found["at"] == (10.0, 5.0)
    assert found["median_pct"] == pytest.approx(50.0)
    assert found["worst_pct"] == pytest.approx(200.0)
    swapped = constraint_differences({"rise_constraint": (index, index, [[3.0, -1.0], [1.0, 2.0]])},
                                     theirs)["rise_constraint"]
    assert swapped["worst_ps"] != found["worst_ps"] or swapped["at"] != found["at"]
    with pytest.raises(IrisError, match="not the kit's"):
        constraint_differences({"rise_constraint": ([5.0, 20.0], index, [[1, 2], [3, 4]])},
                               theirs)


# Direct runs

DIRECT = check.DIRECT_POINTS[0]


def test_direct_deck_places_its_own_write_and_edges(tmp_path):
    constraint = flop(DIRECT.constraint)
    state = named_state(constraint, "fall", DIRECT.state)
    made = check.timed_deck(constraint, DIRECT.table, state, 3.0, "direct", tmp_path,
                            DIRECT.corner, DIRECT.slews, DIRECT.write, DIRECT.ready_ps)
    assert ".ic" not in made.text
    half = 0.63 / 2

    # CLK pulses at 100 and 250 ps, D falls 190 ps after the measured part begins at 1300 ps
    # (20 ps ramps and 150 ps margin), and CLK rises 3 ps after it
    clock = source(made.text, "vrel")
    assert crossing(clock, half) == pytest.approx(112.5, abs=1e-6)
    assert crossing(clock, half, 200.0) == pytest.approx(262.5, abs=1e-6)
    assert crossing(clock, half, 1000.0) == pytest.approx(1493.0, abs=1e-6)
    assert crossing(source(made.text, "vcon"), half) == pytest.approx(1490.0, abs=1e-6)
    assert made.meta["cause_ps"] == pytest.approx(1493.0)


@pytest.mark.parametrize("write, ready, said", [
    ((("CLK", 0, 100.0),), 1300.0, "does not move CLK"),
    ((("CLK", 1, 100.0), ("CLK", 0, 90.0)), 1300.0, "does not move CLK"),
    ((("CLK", 1, 100.0),), 1300.0, "does not end at the start levels"),
    ((("CLK", 1, 100.0), ("CLK", 0, 250.0)), 200.0, "begins before the write ends"),
    ((("CLK", 1, 100.0), ("CLK", 0, 250.0)), None, "begins before the write ends"),
    ((("SE", 1, 100.0),), 1300.0, "does not move SE"),
])
def test_direct_deck_refuses_a_write_that_does_not_hold(tmp_path, write, ready, said):
    constraint = flop(DIRECT.constraint)
    state = named_state(constraint, "fall", DIRECT.state)
    with pytest.raises(IrisError, match=said):
        check.timed_deck(constraint, DIRECT.table, state, 3.0, "direct", tmp_path, "ss",
                         DIRECT.slews, write, ready)


@pytest.mark.parametrize("direct, bound", [(40.0, 2.0), (39.0, 2.0), (41.0, 2.05),
                                           (-60.0, 3.0), (0.0, 2.0)])
def test_direct_bound_is_five_percent_or_two_ps(direct, bound):
    assert check.direct_bound(direct) == pytest.approx(bound)


class FakeRuns:
    """Decks and runs in place of ngspice: a run passes at or above the threshold."""

    def __init__(self, monkeypatch, threshold, reference_passes=True):
        self.offsets = []
        monkeypatch.setattr(check, "timed_deck", self.deck)
        monkeypatch.setattr(check, "run_decks", self.run)
        monkeypatch.setattr(check, "judge", self.judge)
        self.threshold, self.reference_passes = threshold, reference_passes

    def deck(self, constraint, table, state, offset, what, *rest):
        return Deck(name=what, text=what, inputs=[], points=[],
                    meta={"what": what, "offset_ps": offset})

    def run(self, decks, build, workers, progress):
        self.offsets += [deck.meta["offset_ps"] for deck in decks]
        return [{"points": {1: {"offset": deck.meta["offset_ps"],
                                "reference": deck.meta["what"] == "reference"}}}
                for deck in decks]

    def judge(self, meta, values, reference):
        if values["reference"]:
            return self.reference_passes, 88.5
        return values["offset"] >= self.threshold, 90.0


def direct_of(threshold, written, monkeypatch, **options):
    fake = FakeRuns(monkeypatch, threshold, **options)
    found = check.direct_value(DIRECT, flop(DIRECT.constraint), None, written, "build")
    return found, fake



def test_direct_value_bisects_to_the_resolution(monkeypatch):
    (value, reference, count), fake = direct_of(3.76, 0.78, monkeypatch)
    assert 3.76 <= value <= 3.76 + 0.2 and reference == 88.5
    assert fake.offsets[:3] == [1000.0, 8.78, -7.22] and count == len(fake.offsets)


@pytest.mark.parametrize("threshold", [40.0, -40.0])
def test_direct_value_grows_a_bracket_that_does_not_hold(monkeypatch, threshold):
    (value, _, _), fake = direct_of(threshold, 0.78, monkeypatch)
    assert threshold <= value <= threshold + 0.2
    assert max(fake.offsets[1:], key=abs) == pytest.approx(0.78 + (64 if threshold > 0 else -64))


@pytest.mark.parametrize("threshold", [0.78 + 128.5, 0.78 - 128.5])
def test_direct_value_fails_after_four_growths(monkeypatch, threshold):
    with pytest.raises(IrisError, match="does not hold after 4 growths"):
        direct_of(threshold, 0.78, monkeypatch)


def test_direct_value_fails_when_its_reference_fails(monkeypatch):
    with pytest.raises(IrisError, match="reference run"):
        direct_of(3.76, 0.78, monkeypatch, reference_passes=False)


def direct_library(build, tmp_path):
    values = {pin: (0.5, 0.6) for pin in pincap.cell_spec(FLOP).inputs}
    write_records(build, FLOP, values, corner="ss")
    return liberty.write_library([FLOP], "ss", build, tmp_path / "iris_seq_ss.lib", "test")


def written_at_direct_point(path):
    tables = check.written_tables(path, flop(DIRECT.constraint))[None]
    return check.at_point(tables, DIRECT.table, DIRECT.slews)


@pytest.mark.parametrize("shift, passes", [(1.99, True), (-1.99, True), (2.01, False),
                                           (-2.01, False)])
def test_direct_point_holds_the_written_table_within_two_ps(build, tmp_path, monkeypatch,
                                                            shift, passes):
    path = direct_library(build, tmp_path)
    written = written_at_direct_point(path)
    monkeypatch.setattr(check, "direct_value",
                        lambda point, *rest: (written - shift, 88.5, 10))
    lines, problems = check.direct_problems([path], build)
    assert (problems == []) == passes, problems
    said = (lines + problems)[0]
    assert f"written {written:.2f} ps, direct {written - shift:.2f} ps" in said
    assert f"{shift:+.2f} ps against 2.00 ps" in said


def test_direct_point_without_its_library_or_table_fails(build, tmp_path, monkeypatch):
    monkeypatch.setattr(check, "direct_value", lambda *rest: (0.0, 88.5, 10))
    path = direct_library(build, tmp_path)
    _, problems = check.direct_problems([], build)
    assert problems and "no library at ss" in problems[0]

    # the table renamed, and the library cut short
    text = path.read_text()
    renamed = tmp_path / "renamed" / "iris_seq_ss.lib"
    renamed.parent.mkdir()
    renamed.write_text(text.replace("fall_constraint (", "fall_transition ("))
    _, problems = check.direct_problems([renamed], build)
    assert problems and "leaves the table out" in problems[0], problems
    cut = tmp_path / "cut" / "iris_seq_ss.lib"
    cut.parent.mkdir()
    cut.write_text(text[:len(text) // 2])
    with pytest.raises(IrisError):
        check.direct_problems([cut], build)


def test_at_point_off_the_written_grid_fails():
    index = [5.0, 10.0, 20.0]
    tables = {"fall_constraint": (index, index, [[1, 2, 3], [4, 5, 6], [7, 8, 9]])}
    assert check.at_point(tables, "fall_constraint", (20.0, 10.0)) == 8
    assert check.at_point(tables, "fall_constraint", (10.0, 20.0)) == 6
    with pytest.raises(IrisError, match="not on the written grid"):
        check.at_point(tables, "fall_constraint", (15.0, 20.0))

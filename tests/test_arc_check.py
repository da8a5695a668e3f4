import pytest

from iris import IrisError, arcs, cli, kit, liberty, pincap
from iris.checks import arcs as arcs_check
from iris.run import run_decks

CELL = "DLLx1_ASAP7_75t_R"
D_TO_Q = "DLLx1_ASAP7_75t_R/D/Q/combinational"
CLK_TO_Q = "DLLx1_ASAP7_75t_R/CLK/Q/falling_edge"

# the library's values at the second simulation's point, near those of the tt run
AT_POINT = {"cell_rise": 36.35, "cell_fall": 39.21, "rise_transition": 31.23,
            "fall_transition": 26.45}

# a point of the CI grid at tt, where the CI library holds the main library's value
CI_POINT = (40.0, 5.76)



@pytest.fixture(autouse=True)
def latch_alone(request, monkeypatch):
    """The small libraries here hold the latch alone, so the stand-in for the set-reset flop's
    tables, which has tests of its own below, is left out of the check's runs."""
    if "stand_in" not in request.node.name:
        monkeypatch.setattr(arcs_check, "STAND_IN", ())

def table(name, slews, loads):
    base = AT_POINT[name]
    return [[base + (slew - 20) / 4 + 3 * (load - 2.88) for load in loads] for slew in slews]


def write_library(path, ci=False, edit=None, capacitance=None, corner="tt"):
    """The latch alone, written by the project's writer from arc entries on the kit's grid (or
    their CI subset), each entry then passed through edit, which may drop it with None."""
    spec = pincap.cell_spec(CELL)
    values = {pin: {"rise": 0.5, "fall": 0.45, "rise_range": (0.4, 0.5),
                    "fall_range": (0.4, 0.45)} for pin in spec.inputs}
    for pin, (rise, fall) in (capacitance or {}).items():
        values[pin] = {"rise": rise, "fall": fall, "rise_range": (0.4, rise),
                       "fall_range": (0.4, fall)}
    slews = list(liberty.RECEIVER_SLEWS_PS)
    receivers = {pin: dict({name: [0.4] * len(slews) for name in liberty.RECEIVER_TABLES},
                           slews_ps=slews) for pin in spec.inputs}
    timings = {}
    for arc in arcs.load_arcs():
        if arc.cell != CELL:
            continue
        slews, loads = arcs.grid(arc, "tt")
        groups = [{"when": when,
                   "tables": {name: table(name, slews, loads) for name in arc.table_names},
                   "states": {edge: [["CLK=0"] * len(loads) for _ in slews]
                              for edge in arc.edges}} for when in arc.groups]
        entry = {"timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                 "slews_ps": slews, "loads_ff": loads, "groups": groups, "every": []}
        if ci:
            entry = arcs.subset(entry, *arcs.ci_grid(arc, "tt"))
        entry = edit(arc, entry) if edit else entry
        if entry is None:
            continue
        for group in entry["groups"]:
            timings.setdefault(arc.pin, []).append(liberty.timing_entry(arc, entry, group))
    cell = liberty.cell_entry(spec, values, kit.cell_area(CELL), timings, receivers)
    text = liberty.render(f"iris_seq_{corner}", kit.cell_header(CELL, corner), [cell], "tests")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def pair(tmp_path, main_edit=None, ci_edit=None, ci_capacitance=None):
    main = write_library(tmp_path / "lib" / "iris_seq_tt.lib", edit=main_edit)
    write_library(tmp_path / "lib" / "ci" / "iris_seq_tt.lib", ci=True, edit=ci_edit,
                  capacitance=ci_capacitance)
    return main


def scaled(name, table_name, point, factor):
    """An edit that scales one value of one arc's table."""
    def edit(arc, entry):
        if arc.name == name:
            values = entry["groups"][0]["tables"][table_name]
            values[entry["slews_ps"].index(point[0])][entry["loads_ff"].index(point[1])] *= factor
        return entry
    return edit


def second_from(monkeypatch, values):
    """The second simulation replaced by these values."""
    monkeypatch.setattr(arcs_check, "second_values",
                        lambda build, workers=1, progress=None: (dict(values), []))


# Second simulation against the library

def test_one_percent_just_inside_and_just_past(tmp_path, monkeypatch):
    main = pair(tmp_path)
    for name in kit.ARC_TABLES:
        for share, passes in ((0.0099, True), (-0.0099, True), (0.0101, False),
                              (-0.0101, False)):
            second_from(monkeypatch, dict(AT_POINT, **{name: AT_POINT[name] / (1 + share)}))
            lines, problems = arcs_check.run([main], tmp_path / "build")
            print(f"library {name} {100 * share:+.2f} % off the second simulation: {problems}")
            assert (problems == []) == passes
            if not passes:
                assert len(problems) == 1 and f"{CELL} D to Q at tt" in problems[0]
                assert f" {name}: library {AT_POINT[name]:g} ps is {100 * share:+.3f} %" \
                    in problems[0]
            assert any(f"worst difference {name} {100 * share:+.3f} %" in line for line in lines)


def test_rise_and_fall_swapped_fail(tmp_path, monkeypatch):
    def swapped(arc, entry):
        if arc.name == D_TO_Q:
            tables = entry["groups"][0]["tables"]
            tables["cell_rise"], tables["cell_fall"] = tables["cell_fall"], tables["cell_rise"]
            tables["rise_transition"], tables["fall_transition"] = \
                tables["fall_transition"], tables["rise_transition"]
        return entry
    main = pair(tmp_path, swapped, swapped)
    second_from(monkeypatch, AT_POINT)
    lines, problems = arcs_check.run([main], tmp_path / "build")
    print("\n".join(problems))
    assert len(problems) == 4
    for problem, name in zip(problems, kit.ARC_TABLES):
        assert f" {name}: library" in problem


def test_missing_library_fails(tmp_path, monkeypatch):
    second_from(monkeypatch, AT_POINT)
    missing = tmp_path / "lib" / "iris_seq_tt.lib"
    with pytest.raises(IrisError, match=f"library {missing} not found"):
        arcs_check.run([missing], tmp_path / "build")
    main = write_library(missing)
    print(f"{main} without its CI library beside it")
    with pytest.raises(IrisError, match=f"library {tmp_path}/lib/ci/iris_seq_tt.lib not found"):
        arcs_check.run([main], tmp_path / "build")


def test_library_without_the_latch_group_fails(tmp_path, monkeypatch):
    dropped = lambda arc, entry: None if arc.name == D_TO_Q else entry
    main = pair(tmp_path, dropped, dropped)
    second_from(monkeypatch, AT_POINT)
    print(f"{D_TO_Q} left out of both libraries")
    with pytest.raises(IrisError, match="0 combinational arcs without a when condition, not one"):
        arcs_check.run([main], tmp_path / "build")


def test_library_without_a_table_of_the_latch_group_fails(tmp_path, monkeypatch):
    def dropped(arc, entry):
        if arc.name == D_TO_Q:
            del entry["groups"][0]["tables"]["rise_transition"]
        return entry
    main = pair(tmp_path, dropped, dropped)
    second_from(monkeypatch, AT_POINT)
    print(f"rise_transition of {D_TO_Q} left out of both libraries")
    with pytest.raises(IrisError, match="no single rise_transition table"):
        arcs_check.run([main], tmp_path / "build")


def test_library_without_the_point_fails(tmp_path, monkeypatch):
    def other_grid(arc, entry):
        if arc.name == D_TO_Q:
            entry = arcs.subset(entry, [5.0, 40.0, 320.0], entry["loads_ff"])
        return entry
    main = pair(tmp_path, other_grid, other_grid)
    second_from(monkeypatch, AT_POINT)
    print(f"{D_TO_Q} on slews without 20 ps")
    with pytest.raises(IrisError, match="cell_rise has no point at 20 ps and 2.88 fF"):
        arcs_check.run([main], tmp_path / "build")


def test_no_library_at_tt_fails(tmp_path, monkeypatch):
    main = pair(tmp_path)
    ff = write_library(tmp_path / "ff" / "iris_seq_ff.lib", corner="ff")
    write_library(tmp_path / "ff" / "ci" / "iris_seq_ff.lib", ci=True, corner="ff")
    print(f"{ff} alone, and the tt library twice")
    with pytest.raises(IrisError, match="no --lib is at tt"):
        arcs_check.run([ff], tmp_path / "build")
    with pytest.raises(IrisError, match="are both at tt"):
        arcs_check.run([main, main], tmp_path / "build")
    renamed = tmp_path / "ff" / "renamed.lib"
    renamed.write_text(main.read_text().replace("library (iris_seq_tt)", "library (iris_seq_ff)"))
    with pytest.raises(IrisError, match="names corner ff but holds 0.7 V"):
        arcs_check.run([renamed], tmp_path / "build")


FAKE_NGSPICE = """#!/bin/sh
# ngspice -b -o LOG DECK: the prepared log in place of a run
cp "{log}" "$3"
"""


def fake_ngspice(tmp_path, monkeypatch, measures):
    """ngspice replaced by a script that writes a log with these measure lines."""
    stop = arcs_check.second_deck(tmp_path / "build", "rise").points[0].stop
    log = tmp_path / "fake.log"
    log.write_text("\n".join(["@begin 1", "@point 1 tran1", f"@tlast {stop:.6g}"]
                             + [f"@meas {name} {value}" for name, value in measures] + ["@end"])
                   + "\n")
    folder = tmp_path / "bin"
    folder.mkdir()
    (folder / "ngspice").write_text(FAKE_NGSPICE.format(log=log))
    (folder / "ngspice").chmod(0o755)
    monkeypatch.setenv("PATH", f"{folder}:{__import__('os').environ['PATH']}")


GOOD_MEASURES = [("tdata", "2.25E-11"), ("tq", "5.88297E-11"), ("tlower", "4.61065E-11"),
                 ("tupper", "7.73227E-11"), ("qstart", "1.07E-07"), ("qend", "0.7")]


def test_garbled_measure_line_fails(tmp_path, monkeypatch):
    main = pair(tmp_path)
    garbled = [(name, "5.88297E-1l" if name == "tq" else value) for name, value in GOOD_MEASURES]
    fake_ngspice(tmp_path, monkeypatch, garbled)
    lines, problems = arcs_check.run([main], tmp_path / "build")
    print("\n".join(problems))
    assert len(problems) == 2
    assert all("unparsed value in '@meas tq 5.88297E-1l'" in problem for problem in problems)


def test_missing_measure_line_fails(tmp_path, monkeypatch):
    main = pair(tmp_path)
    fake_ngspice(tmp_path, monkeypatch, GOOD_MEASURES[:-1])
    lines, problems = arcs_check.run([main], tmp_path / "build")
    print("\n".join(problems))
    assert len(problems) == 2 and all("measure qend did not parse" in problem
                                      for problem in problems)


def test_command_line_exit_status(tmp_path, monkeypatch, capsys):
    main = pair(tmp_path)
    second_from(monkeypatch, AT_POINT)
    arguments = ["check", "arcs", "--build", str(tmp_path / "build")]
    assert cli.main(arguments + ["--lib", str(main)]) == 0
    out = capsys.readouterr().out
    print(out)
    assert "worst difference" in out and out.rstrip().endswith("arcs check: PASS")
    second_from(monkeypatch, dict(AT_POINT, cell_fall=AT_POINT["cell_fall"] * 1.02))
    assert cli.main(arguments + ["--lib", str(main)]) == 1
    out = capsys.readouterr().out
    assert "FAIL DLLx1_ASAP7_75t_R D to Q at tt, 20 ps and 2.88 fF cell_fall" in out
    assert cli.main(arguments + ["--lib", str(tmp_path / "none.lib")]) == 2
    err = capsys.readouterr().err
    print(err)
    assert err.startswith("iris: library ") and "none.lib not found" in err
    assert cli.main(arguments) == 2
    assert "check arcs: --lib is required" in capsys.readouterr().err


# CI library against the main library

def test_ci_library_of_the_same_records_agrees(tmp_path):
    main = pair(tmp_path)
    lines, problems = arcs_check.ci_problems(main, arcs_check.ci_path(main))
    print(lines)
    assert problems == []
    assert "2 timing groups, 72 values (worst relative difference 0), 2 inputs" in lines[0]


@pytest.mark.parametrize("side", ["main", "ci"])
def test_value_changed_in_either_library_fails(tmp_path, side):
    edit = scaled(D_TO_Q, "cell_fall", CI_POINT, 1.0001)
    main = pair(tmp_path, **{f"{side}_edit": edit})
    lines, problems = arcs_check.ci_problems(main, arcs_check.ci_path(main))
    print(f"cell_fall at {CI_POINT} changed in the {side} library: {problems}")
    assert len(problems) == 1
    assert problems[0].startswith(f"{CELL} D to Q combinational cell_fall at 40 ps and 5.76 fF: ")
    # 39.21 + 20 / 4 + 3 * 2.88 at the point, and a ten-thousandth more
    ours, theirs = ("52.8553", "52.85") if side == "ci" else ("52.85", "52.8553")
    assert problems[0].endswith(f"ci/iris_seq_tt.lib {ours}, {main} {theirs}")


@pytest.mark.parametrize("side", ["main", "ci"])
def test_group_missing_from_either_library_fails(tmp_path, side):
    dropped = lambda arc, entry: None if arc.name == CLK_TO_Q else entry
    main = pair(tmp_path, **{f"{side}_edit": dropped})
    ci = arcs_check.ci_path(main)
    lines, problems = arcs_check.ci_problems(main, ci)
    print(f"{CLK_TO_Q} left out of the {side} library: {problems}")
    has, lacks = (ci, main) if side == "main" else (main, ci)
    assert problems == [f"{CELL} CLK to Q falling_edge: in {has}, not in {lacks}"]


@pytest.mark.parametrize("side", ["main", "ci"])
def test_table_missing_from_either_library_fails(tmp_path, side):
    def dropped(arc, entry):
        if arc.name == D_TO_Q:
            del entry["groups"][0]["tables"]["fall_transition"]
        return entry
    main = pair(tmp_path, **{f"{side}_edit": dropped})
    ci = arcs_check.ci_path(main)
    lines, problems = arcs_check.ci_problems(main, ci)
    print(f"fall_transition of {D_TO_Q} left out of the {side} library: {problems}")
    has, lacks = (ci, main) if side == "main" else (main, ci)
    assert problems == [f"{CELL} D to Q combinational fall_transition: in {has}, not in {lacks}"]


def test_point_off_the_main_grid_fails(tmp_path):
    def moved(arc, entry):
        if arc.name == D_TO_Q:
            entry = dict(entry, slews_ps=[5.0, 40.0, 321.0])
        return entry
    main = pair(tmp_path, ci_edit=moved)
    lines, problems = arcs_check.ci_problems(main, arcs_check.ci_path(main))
    print(problems)
    assert len(problems) == 12 and all(" at 321 ps and " in problem and "not a point of the "
                                       "table in" in problem for problem in problems)


def test_pin_capacitance_that_differs_fails(tmp_path):
    main = pair(tmp_path, ci_capacitance={"D": (0.5001, 0.45)})
    lines, problems = arcs_check.ci_problems(main, arcs_check.ci_path(main))
    print(problems)
    assert problems == [
        f"input {CELL}/D capacitance: {arcs_check.ci_path(main)} 0.500100 fF, {main} 0.500000 fF",
        f"input {CELL}/D rise_capacitance: {arcs_check.ci_path(main)} 0.500100 fF, {main} "
        f"0.500000 fF"]
    main = pair(tmp_path, ci_capacitance={"CLK": (0.5, 0.4499)})
    lines, problems = arcs_check.ci_problems(main, arcs_check.ci_path(main))
    print(problems)
    assert len(problems) == 1 and problems[0].startswith(f"input {CELL}/CLK fall_capacitance: ")


# The second simulation against the project's own arc deck

def test_second_simulation_measures_what_the_arc_deck_measures(tmp_path):
    build = tmp_path / "build"
    second, problems = arcs_check.second_values(build, 1)
    assert problems == [] and sorted(second) == sorted(kit.ARC_TABLES)
    arc = arcs.find_arc(D_TO_Q)
    spec = pincap.cell_spec(CELL)
    netlist = kit.write_netlist(CELL, build / "netlists")
    corner = pincap.Corner.from_kit("tt", kit.flavour_of(CELL))
    thresholds = arcs.read_thresholds(kit.cell_header(CELL, "tt"))
    decks = [arcs.build_deck(spec, netlist, arc, corner, thresholds, edge, state,
                             arcs_check.SECOND_SLEW_PS, [arcs_check.SECOND_LOAD_FF])
             for edge in arcs.EDGES for state in arcs.side_states(spec, arc, edge)]
    assert len(decks) == 2
    for deck, result in zip(decks, run_decks(decks, build, 1)):
        row = arcs.values_of(deck, result)[0]
        for name, value in zip(arcs.TABLES[deck.meta["edge"]], (row["delay_ps"], row["slew_ps"])):
            share = value / second[name] - 1
            print(f"{name} at tt, 20 ps and 2.88 fF: arc deck {value:.4f} ps, second simulation "
                  f"{second[name]:.4f} ps, {100 * share:+.3f} %")
            assert abs(share) <= arcs_check.SECOND_SHARE


# Stand-in for the tables that signoff does not simulate

def stand_in_rows(delay, other):
    """Two states at one point; the slower one has the 60 ps slew of the tables below."""
    slew = lambda mine, theirs: 60.0 if mine >= theirs else 50.0
    return {("rise", 30.0, 4.32): [{"state": "CLK=0 D=0 RESETN=0", "delay_ps": delay,
                                    "slew_ps": slew(delay, other)},
                                   {"state": "CLK=1 D=1 RESETN=0", "delay_ps": other,
                                    "slew_ps": slew(other, delay)}]}


def stand_in_table(at_point):
    # a table whose corners all differ, read at 30 ps and 4.32 fF, halfway along both axes
    values = [[at_point - 1.0, at_point - 0.5], [at_point + 0.25, at_point + 1.25]]
    return ([20.0, 40.0], [2.88, 5.76], values)


def test_stand_in_holds_the_slowest_state_to_the_table_in_both_orders():
    arc = arcs.find_arc(arcs_check.STAND_IN[0])
    written = {"cell_rise": stand_in_table(100.0), "rise_transition": stand_in_table(60.0)}
    for delay, other in ((90.0, 100.0), (100.0, 90.0)):
        lines, problems = arcs_check.stand_in_compare(arc, "tt", written,
                                                      stand_in_rows(delay, other), 5.0, 2.0)
        print(lines, problems)
        assert not problems
        assert all("+0.000 ps" in line for line in lines)


def test_stand_in_bound_just_inside_and_just_past():
    arc = arcs.find_arc(arcs_check.STAND_IN[0])
    written = {"cell_rise": stand_in_table(100.0), "rise_transition": stand_in_table(60.0)}

    # 5 % of 100 ps is 5 ps, past the 2 ps floor; the slew table stays at 60 ps
    for measured, fails in ((95.3, False), (104.7, False), (94.9, True), (105.3, True)):
        _, problems = arcs_check.stand_in_compare(arc, "tt", written,
                                                  stand_in_rows(measured, 0.0), 5.0, 2.0)
        print(f"{measured} ps: {problems}")
        assert bool(problems) == fails
        assert not fails or "cell_rise" in problems[0]

    # at 20 ps the floor of 2 ps governs
    written["cell_rise"] = stand_in_table(20.0)
    for measured, fails in ((21.9, False), (22.1, True)):
        _, problems = arcs_check.stand_in_compare(arc, "tt", written,
                                                  stand_in_rows(measured, 0.0), 5.0, 2.0)
        print(f"{measured} ps against 20 ps: {problems}")
        assert bool(problems) == fails


def test_stand_in_without_a_table_fails():
    arc = arcs.find_arc(arcs_check.STAND_IN[0])
    with pytest.raises(IrisError, match="no rise_transition"):
        arcs_check.stand_in_compare(arc, "tt", {"cell_rise": stand_in_table(100.0)},
                                    stand_in_rows(100.0, 90.0), 5.0, 2.0)

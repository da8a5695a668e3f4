import hashlib
import json
import math
import re
from pathlib import Path

import pytest

from iris import IrisError, cli, grids, kit, loads, pincap, regime, study
from iris.ladder import Ladder
from iris.run import RunError, parse_log, read_usage, run_deck
from conftest import CASES, write_records

LATCH = "DLLx1_ASAP7_75t_R"
END_LOAD = 0.56e-15

# one point of each regime at alpha = 10
REGIME_POINTS = (("small", 24, 1e-15, 15.0), ("same", 24, 1e-13, 33.0), ("large", 6, 3e-9, 33.0))


def capacitor_deck(build, n, tau, slew, edge="rise"):
    """The direct-run deck with a linear capacitor in place of the cell."""
    corner = pincap.Corner.from_kit("tt", "R")
    group = study.Group(LATCH, "D", "tt", edge, n, tau, [slew], state="CLK=0")
    route = grids.tau_route(tau, n)
    t_w = slew / (corner.slew_high - corner.slew_low) * 1e-12
    ladder = Ladder(n, route.r, route.c, END_LOAD)
    stop = 2 * (ladder.modes.crossing(n, 0.5, t_w) + t_w)
    netlist = kit.write_netlist(LATCH, build / "netlists")
    deck = study.direct_deck(group, netlist, corner, [stop], capacitor=END_LOAD)
    return deck, ladder, t_w


def test_capacitor_in_place_of_the_cell_matches_the_admittance_model(build):
    for regime, n, tau, slew in REGIME_POINTS:
        for edge in pincap.EDGES:
            deck, ladder, t_w = capacitor_deck(build, n, tau, slew, edge)
            points = run_deck(deck, build)["points"]
            sign = -1.0 if edge == "rise" else 1.0
            direct = sign * (points[1]["qhead"] - points[1]["i0"] * t_w) / deck.meta["vdd"]
            model = loads.estimate("admittance", n, ladder.r, ladder.c, t_w,
                                   loads.FixedLoad(END_LOAD)).c_eff
            crossing = points[2][f"tx{n}"] - pincap.START_PS * 1e-12
            exact = ladder.modes.crossing(n, 0.5, t_w)
            step = float(deck.meta["points"][0]["cross_step"])
            print(f"{regime} {edge}: C_eff {direct * 1e15:.5f} fF against {model * 1e15:.5f} fF, "
                  f"end crossing {crossing * 1e12:.4f} ps against {exact * 1e12:.4f} ps")
            assert abs(direct / model - 1) < 1e-3
            assert abs(crossing - exact) <= max(1e-3 * exact, step)


def test_direct_log_cut_short_names_the_point(build):
    deck, _, _ = capacitor_deck(build, 6, 1e-13, 33.0)
    run_deck(deck, build)
    log = next((build / "run").glob("worker*/direct_tt_*capacitor*.log")).read_text()
    cut = log[:log.index("@begin 2") + 200]
    print(cut.splitlines()[-1])
    with pytest.raises(RunError, match="the log ends early.*inside point 2"):
        parse_log(deck, cut, "cut")


def test_sink_state_and_end_load_need_their_records():
    records = [{"cell": LATCH, "pin": "D", "edge": edge, "state": state, "slew_ps": slew,
                "total_ff": total, "window_ff": total - 0.01, "settle_share": share}
               for edge in pincap.EDGES for state, total, share in (("CLK=0", 0.56, 0.001),
                                                                    ("CLK=1 stored=0", 0.45, 0.001))
               for slew in (5, 20, 80)]
    assert study.sink_state(records, "D", "rise") == "CLK=0"
    assert study.sink_state(list(reversed(records)), "D", "fall") == "CLK=0"
    with pytest.raises(IrisError, match="no pin CLK"):
        study.sink_state(records, "CLK", "rise")
    with pytest.raises(loads.LoadError, match="no records of state CLK=1 stored=1"):
        study.end_load(records, "D", "rise", "CLK=1 stored=1")
    records[0]["settle_share"] = 0.5
    with pytest.raises(IrisError, match="at 5 ps is unsettled"):
        study.end_load(records, "D", "rise", "CLK=0")


@pytest.mark.parametrize("field, value, words", [
    ("n", 0, "n is 0"), ("n", 3, "n is 3, it must be a whole number from 4 to 128"),
    ("n", 129, "n is 129, it must be a whole number from 4 to 128"), ("tau", 0.0, "tau is 0.0"),
    ("tau", -1e-13, "tau is -1e-13"), ("slew_ps", 0.0, "slew is 0.0"),
    ("edge", "up", "edge 'up'"), ("corner", "nokit", "nokit"), ("pin", "Q", "has no input Q"),
    ("cell", "NOCELL_ASAP7_75t_R", "NOCELL")])
def test_point_refused_naming_the_value(field, value, words):
    point = dict(cell=LATCH, pin="D", corner="tt", edge="rise", n=24, tau=1e-13, slew_ps=33.0)
    point[field] = value
    print(point)
    with pytest.raises(IrisError, match=words):
        study.check_point(study.StudyPoint(**point))


def test_point_at_each_end_of_the_segment_range_is_taken():
    for n in (4, 128):
        point = study.StudyPoint(LATCH, "D", "tt", "rise", n, 1e-13, 33.0)
        assert study.check_point(point) is point


def test_segment_range_comes_from_the_acceptance_file(tmp_path, monkeypatch):
    path = tmp_path / "acceptance.toml"
    path.write_text(regime.ACCEPTANCE.read_text().replace("segments_min = 4", "segments_min = 6")
                    .replace("segments_max = 128", "segments_max = 64"))
    read = regime.segments.__wrapped__
    monkeypatch.setattr(regime, "segments", lambda: read(path))
    print(f"segments 6 to 64 in {path}")
    for n in (5, 65):
        with pytest.raises(IrisError, match=f"n is {n}, it must be a whole number from 6 to 64"):
            study.check_point(study.StudyPoint(LATCH, "D", "tt", "rise", n, 1e-13, 33.0))
    for n in (6, 64):
        study.check_point(study.StudyPoint(LATCH, "D", "tt", "rise", n, 1e-13, 33.0))


def test_held_out_slice_counts():
    points = study.held_out("tt")
    decks = study.group_points(points)
    print(f"{len(points)} points in {len(decks)} decks")
    assert len(points) == 648 and len(decks) == 216


def test_study_answers_for_a_point_in_no_set(build, capsys):
    # records of the latch at every slew, measured here
    pincap.characterise([LATCH], ["tt"], build, workers=2)
    status = cli.main(["study", "--pins", f"{LATCH}/D", "--n", "10", "--tau", "2e-14",
                       "--slews", "25", "--edges", "fall", "--build", str(build)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert "n = 10, tau = 2e-14 s, 25 ps: direct" in out and "admittance" in out
    rows = json.loads(study.result_path(build, "points").read_text())["rows"]
    assert len(rows) == 1 and set(rows[0]["methods"]) == set(loads.METHODS)


# End slews past the records

class Ran(Exception):
    """Raised in place of the direct runs, once every estimate has its end load."""


def test_end_slew_past_the_records_names_the_command_that_measures_them(build, capsys,
                                                                        monkeypatch):
    values = {"CLK": (0.40, 0.41), "D": (0.52, 0.51)}
    write_records(build, LATCH, values)
    point = ["study", "--pins", f"{LATCH}/D", "--n", "6", "--tau", "5e-12", "--slews", "70",
             "--edges", "fall", "--build", str(build)]
    status = cli.main(point)
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and err.count("\n") == 1
    found = re.search(r"end slew ([\d.]+) ps lies past its slowest record of 80 ps.*; "
                      rf"{LATCH}/D fall (CLK=\S+) at tt needs records at 160, 320 and 640 ps, "
                      r"which iris pincap (.*) measures$", err.strip())
    assert found and found.group(2) == study.sink_state(
        pincap.read_records(build, "tt", LATCH), "D", "fall")
    end_slew = float(found.group(1))

    # the named command, with records of its plan written in place of ngspice
    def characterise(cells, corners, build, workers, progress=None, sample=None, plans=None):
        for (corner, cell), plan in plans.items():
            write_records(build, cell, values, corner, plan)
        return {"records": {}, "decks": 0, "points": 0, "cached": 0, "longer_tails": 0,
                "unsettled": []}

    monkeypatch.setattr(pincap, "characterise", characterise)
    command = found.group(3).split()
    assert cli.main(["pincap", *command, "--build", str(build)]) == 0
    records = pincap.read_records(build, "tt", LATCH)
    slowest = max(record["slew_ps"] for record in records if record["pin"] == "D")
    print(f"iris pincap {' '.join(command)}: D up to {slowest} ps, end slew {end_slew} ps")
    assert slowest >= end_slew

    # the point now has every end load it needs
    def run_decks(decks, *args, **kwargs):
        raise Ran

    monkeypatch.setattr(study, "run_decks", run_decks)
    with pytest.raises(Ran):
        cli.main(point)


@pytest.mark.parametrize("slowest, end_slew, words", [
    (80, 368.3, "needs records at 160, 320 and 640 ps, which iris pincap --pins "
                f"{LATCH}/D --corner ss --slews 160 320 640 measures"),
    (80, 160.0, "needs records at 160 ps, which iris pincap --pins "
                f"{LATCH}/D --corner ss --slews 160 measures"),
    (80, 160.1, "needs records at 160 and 320 ps"),
    (320, 640.0, "needs records at 640 ps"),
    (640, 640.1, "no slew that iris pincap runs for "
                 f"{LATCH}/D rise CLK=0 at ss reaches it (the slowest is 640 ps)")])
def test_records_named_for_an_end_slew_past_them(slowest, end_slew, words):
    slews = tuple(slew for slew in pincap.SLEWS_PS + pincap.SLOW_SLEWS_PS if slew <= slowest)
    load = loads.EndLoad(f"{LATCH}/D rise CLK=0", slews, (0.5e-15,) * len(slews),
                         sink=f"{LATCH}/D", corner="ss")
    text = study.more_records(loads.PastRecords("past", load, end_slew))
    print(text)
    assert words in text
def latch_route_deck(build, setting=None):
    """The direct-run deck of the latch's D rising at ss behind 4 segments of 50 um of M3."""
    corner = pincap.Corner.from_kit("ss", "R")
    route = study.route_of("M3/50", 4, 0.0)
    group = study.Group(LATCH, "D", "ss", "rise", 4, route.r * route.c, [10.0, 20.0],
                        state="CLK=1 stored=0", route="M3/50")
    netlist = kit.write_netlist(LATCH, build / "netlists")
    chosen = {} if setting is None else {"setting": setting}
    deck = study.direct_deck(group, netlist, corner, [2e-10, 3e-10], **chosen)
    return deck, deck.text.replace(str(Path(netlist).resolve()), "@netlist@").replace(
        str(corner.model_card), "@model_card@")


def test_first_setting_renders_the_deck_of_commit_ae38bae(build):
    # the stored deck was rendered by commit ae38bae, whose decks fill the cache
    stored = (CASES / "direct_dll_d_rise_ss.sp").read_bytes()
    assert hashlib.sha256(stored).hexdigest() == (
        "4c5e8c7d670e9abeb1c99fc8c3469fa5539e9c6e60b8194e5432ad54a26dedab")
    deck, text = latch_route_deck(build)
    print(f"{deck.name}: {len(text)} characters, key {deck.key()[:12]}")
    assert text.encode() == stored
    assert deck.name == "direct/ss/DLLx1_ASAP7_75t_R/D/rise/n4/M3_50um"


def test_second_setting_differs_in_its_options_line_alone(build):
    first, text = latch_route_deck(build, study.SETTINGS[0])
    second, retry_text = latch_route_deck(build, study.SETTINGS[1])
    changed = [(old, new) for old, new in zip(text.splitlines(), retry_text.splitlines())
               if old != new]
    print(f"{second.name}: {changed}")
    assert len(text.splitlines()) == len(retry_text.splitlines())
    assert changed == [(f".option {study.SETTINGS[0].options}",
                        f".option {study.SETTINGS[1].options}")]
    assert first.name + "/pivot" == second.name and second.key() != first.key()
    assert first.meta["setting"] == "base" and second.meta["setting"] == "pivot"


def test_deck_that_fails_its_first_setting_is_served_by_the_second(build):
    write_records(build, LATCH, {"CLK": (0.45, 0.45), "D": (0.52, 0.5)}, corner="ss")
    points = []
    for n in (32, 64, 128):
        route = study.route_of("M3/50", n, 0.0)
        points.append(study.StudyPoint(LATCH, "D", "ss", "rise", n, route.r * route.c, 10.0,
                                       "M3/50"))

    # with the first setting gmin stepping takes the deck of 64 segments to an operating point
    # with h1 near -2.4e12 V, which fails the point before its transient stops
    said = []
    rows = study.run(points, build, workers=1, progress=said.append)
    print("\n".join(said))
    assert any("/n64/M3_50um: FAILED" in line and "point 1 (10 ps head charge): node h1 sits at "
               "-2.39927e+12 V in the initial transient solution" in line
               and "beyond the rails of 0 and 0.63 V" in line for line in said)
    assert any("1 of 3 decks failed, running them once more with the pivot setting" in line
               for line in said)
    assert any("/n64/M3_50um/pivot: ran" in line for line in said)
    assert [(row["n"], row["setting"]) for row in rows] == [(32, "base"), (64, "pivot"),
                                                           (128, "base")]
    assert all(row["end_crossed"] for row in rows)
    assert [row["how"] for row in read_usage(build)] == ["ran"] * 3

    # the ladder's error falls as 1/n, so 64 segments lie where 32 and 128 put them
    direct = {row["n"]: row["direct_ff"] for row in rows}
    slope = (direct[32] - direct[128]) / (1 / 32 - 1 / 128)
    expected = direct[128] + slope * (1 / 64 - 1 / 128)
    print(f"n = 64 with the second setting: {direct[64]:.5f} fF, {expected:.5f} fF from "
          f"n = 32 and 128")
    assert math.isclose(direct[64], expected, rel_tol=1e-3)
    assert not math.isclose(direct[64], direct[32], rel_tol=1e-3)


@pytest.mark.parametrize("keep_going", [True, False])
def test_deck_that_fails_both_settings_names_both_reasons(build, monkeypatch, keep_going):
    write_records(build, LATCH, {"CLK": (0.45, 0.45), "D": (0.52, 0.5)})

    # the latch beside a loop of two voltage sources, singular with either setting
    copy = kit.write_netlist

    def looped(cell, folder):
        path = Path(folder) / f"{cell}_looped.sp"
        path.write_text(copy(cell, folder).read_text() + (CASES / "source_loop.sp").read_text())
        return path

    monkeypatch.setattr(study.kit, "write_netlist", looped)
    points = [study.StudyPoint(LATCH, "D", "tt", "rise", 4, 1e-13, slew) for slew in (10.0, 20.0)]
    if not keep_going:
        with pytest.raises(RunError, match="^base setting: .*; pivot setting: .*_pivot.sp"):
            study.run(points, build, workers=1)
        return
    said = []
    rows = study.run(points, build, workers=1, progress=said.append, keep_going=True)
    print("\n".join(said))
    print(rows[0]["failed"])
    assert [row["slew_ps"] for row in rows] == [10.0, 20.0]
    for row in rows:
        first, second = row["failed"].split("; pivot setting: ")
        assert first.startswith("base setting: ") and "n4_tau1e-13.sp: point 1" in first
        assert "n4_tau1e-13_pivot.sp: point 1" in second
        assert row["setting"] is None
    assert sum("FAILED" in line for line in said) == 2

import json
import math
import shutil

import pytest

from iris import IrisError, arcs, boundary, cli, pincap, report
from iris.checks import path as path_check
from conftest import CASES, ROOT

TRIAL = CASES / "path" / "iris_boundary_long_admittance_tt.lib"
UNTIMED = CASES / "boundary" / "iris_boundary_long_admittance_tt.lib"
DRIVERS = ROOT / "lib"
BOUNDS = {"path_pct": 10.0, "stage_pct": 5.0, "stage_ps": 2.0}
STAGE_ROW = "paths:driver_stage/tt   misses (test row)"


@pytest.fixture(scope="module")
def timed():
    """OpenSTA through the trial library at tt."""
    found = path_check.time_option(TRIAL, DRIVERS / "iris_drivers_tt.lib",
                                   path_check.load_path())
    print(f"trial library: driver {found['driver']}, arrivals {found['arrival']}")
    return found


def fake_reference(timed, path_factor=1.0, stage_factor=1.0):
    """Transient figures that OpenSTA's own figures reach at the given ratios."""
    head = {edge: {quantity: timed["driver"][edge][quantity] / stage_factor
                   for quantity in path_check.QUANTITIES} for edge in pincap.EDGES}
    return {edge: {"path_ps": timed["arrival"]["rise"][edge] / path_factor, "head": head}
            for edge in pincap.EDGES}


def run_check(tmp_path, monkeypatch, spice, pending_rows=(), libraries=(TRIAL,),
              corners=("tt",), drivers=DRIVERS):
    """The check on copies of the given libraries, with the transients replaced by figures."""
    lib_dir = tmp_path / "lib"
    lib_dir.mkdir(exist_ok=True)
    for library in libraries:
        shutil.copy(library, lib_dir / "iris_boundary_long_admittance_tt.lib")
    pending = tmp_path / "pending"
    pending.write_text("bench:load_share   a row of another family\n"
                       + "".join(f"{row}\n" for row in pending_rows))
    monkeypatch.setattr(path_check, "reference",
                        lambda build, corner, path, workers, progress=None: spice)
    monkeypatch.setattr(path_check, "second_problems",
                        lambda build, path, timed, workers, progress=None: path_check.second_row(
                            path, timed, timed["driver"]["rise"]["delay_ps"]))
    lines, problems = path_check.run(list(corners), lib_dir, drivers, tmp_path / "build", pending,
                                     "iris check path (test)", "test", 1,
                                     progress=lambda text: print(f"path: {text}"))
    for line in lines:
        print(f"  {line}")
    for problem in problems:
        print(f"  problem: {problem}")
    return lines, problems


# OpenSTA through the trial library

def test_arrival_holds_the_driver_and_the_trial_table_by_hand(timed):
    index_1, index_2 = [20, 40, 80, 160], [0.72, 1.44, 2.88, 5.76]
    tables = {"rise": [[110, 114, 121, 135], [120, 124, 131, 145], [140, 144, 151, 165],
                       [180, 184, 191, 205]],
              "fall": [[115, 119, 126, 140], [125, 129, 136, 150], [145, 149, 156, 170],
                       [185, 189, 196, 210]]}
    slew = timed["driver"]["rise"]["slew_ps"]
    for edge, table in tables.items():
        hand = timed["driver"]["rise"]["delay_ps"] + arcs.interpolate(index_1, index_2, table,
                                                                      slew, path_check.LOAD_FF)
        print(f"QN {edge}: OpenSTA {timed['arrival']['rise'][edge]:.4f} ps, by hand "
              f"{hand:.4f} ps")
        assert math.isclose(timed["arrival"]["rise"][edge], hand, abs_tol=1e-3)
    assert timed["arrival"]["fall"] == {"rise": None, "fall": None}
    assert timed["capacitance_ff"] == {"rise": 12.249811, "fall": 12.24981}
    assert timed["max_transition_ps"] == 58.3


# The gate

@pytest.mark.parametrize("factor, passes", [(1.0999, True), (1.1001, False), (0.9001, True),
                                            (0.8999, False)])
def test_arrival_is_held_to_ten_percent_either_way(tmp_path, monkeypatch, timed, factor, passes):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed, factor))
    if passes:
        assert problems == []
    else:
        assert len(problems) == 2 and all("past 10 %" in problem for problem in problems)


def test_no_pending_row_excuses_the_gate(tmp_path, monkeypatch, timed):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed, 1.2, 1.3), [STAGE_ROW])
    assert len(problems) == 2 and all("past 10 %" in problem for problem in problems)


def test_a_corner_without_a_written_option_fails(tmp_path, monkeypatch, timed):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed), corners=("tt", "ff"))
    assert len(problems) == 1 and problems[0].startswith("ff: no written option of long")


def test_an_empty_or_missing_library_folder_fails(tmp_path, monkeypatch, timed):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed), libraries=())
    assert len(problems) == 1 and "no written option" in problems[0]


# The driver stage

@pytest.mark.parametrize("quantity", path_check.QUANTITIES)
@pytest.mark.parametrize("spice, sta, misses", [
    (100.0, 104.99, False), (100.0, 105.01, True), (100.0, 95.01, False), (100.0, 94.99, True),
    (20.0, 21.99, False), (20.0, 22.01, True), (20.0, 18.01, False), (20.0, 17.99, True)])
def test_driver_stage_holds_five_percent_or_two_ps(quantity, spice, sta, misses):
    ours = {name: spice for name in path_check.QUANTITIES}
    ours[quantity] = sta
    row = path_check.stage_row("admittance", "rise", "rise", ours,
                               {name: spice for name in path_check.QUANTITIES}, BOUNDS)
    print(f"{quantity} {sta} ps against {spice} ps: allowed {row[quantity]['allowed_ps']:.2f} ps, "
          f"misses {row['misses']}")
    assert row["misses"] is misses
    assert row[quantity]["allowed_ps"] == (5.0 if spice == 100.0 else 2.0)


@pytest.mark.parametrize("factor, listed, says", [
    (1.3, False, "is not on the pending list"), (1.3, True, None), (1.0, True, "stale"),
    (1.0, False, None)])
def test_driver_stage_stands_on_the_pending_list_while_it_misses(tmp_path, monkeypatch, timed,
                                                                 factor, listed, says):
    rows = [STAGE_ROW] if listed else []
    lines, problems = run_check(tmp_path, monkeypatch, fake_reference(timed, 1.0, factor), rows)
    if says is None:
        assert problems == []
    else:
        assert len(problems) == 1 and says in problems[0]
    assert any(line.startswith("pending row: paths:driver_stage/tt") for line in lines) == \
        (factor != 1.0)


def test_pending_rows_of_the_driver_stage_are_read_and_a_garbled_one_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"bench:load_share   a row of another family\n{STAGE_ROW}\n"
                       f"paths:driver_stage/ss   misses\n")
    assert sorted(path_check.pending_rows(pending)) == ["ss", "tt"]
    for text in ("paths:driver_stage/nokit   misses", "paths:driver_stage/tt",
                 f"{STAGE_ROW}\n{STAGE_ROW}", "paths:driver_stage   misses"):
        pending.write_text(text + "\n")
        with pytest.raises(IrisError) as error:
            path_check.pending_rows(pending)
        print(error.value)
    with pytest.raises(IrisError, match="not found"):
        path_check.pending_rows(tmp_path / "missing")


@pytest.mark.parametrize("order", [0, 1])
def test_pending_line_names_the_worst_error_in_either_order(order):
    spice = {name: 40.0 for name in path_check.QUANTITIES}
    small = path_check.stage_row("admittance", "rise", "rise", {"delay_ps": 44.0, "slew_ps": 20.0},
                                 spice, BOUNDS)
    large = path_check.stage_row("two_term_moment", "fall", "fall",
                                 {"delay_ps": 50.0, "slew_ps": 24.0}, spice, BOUNDS)
    rows = [small, large] if order == 0 else [large, small]
    assert path_check.worst(rows, "delay_ps") is large
    assert path_check.worst(rows, "slew_ps") is small
    line = path_check.stage_line("tt", rows, "abc1234")
    print(line)
    assert line.startswith("paths:driver_stage/tt   ")
    assert "delay +25.0 % (50.0 ps in OpenSTA against 40.0 ps in ngspice, fall input, " \
           "two_term_moment)" in line
    assert "slew -50.0 % (20.0 ps in OpenSTA against 40.0 ps in ngspice, rise input, " \
           "admittance)" in line


# The second simulation

@pytest.mark.parametrize("spice, fails", [(45.0, False), (45.0 / 1.0099, False),
                                          (45.0 / 1.0101, True), (45.0 / 0.9901, False),
                                          (45.0 / 0.9899, True)])
def test_second_simulation_within_one_percent(spice, fails):
    found, problems = path_check.second_row(
        path_check.load_path(),
        {"capacitance_ff": {"rise": 12.25, "fall": 12.25},
         "driver": {"rise": {"delay_ps": 45.0, "slew_ps": 58.0}}}, spice)
    print(found, problems)
    assert bool(problems) is fails


# Missing or garbled inputs

def cut(tmp_path):
    text = TRIAL.read_text()
    copy = tmp_path / "garbled.lib"
    copy.write_text(text[:text.index("    pin (SETN) {") + 30])
    return copy


def test_a_garbled_library_fails(tmp_path, monkeypatch, timed):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed),
                            libraries=(cut(tmp_path),))
    assert len(problems) == 1 and "is unreadable" in problems[0]


def test_a_missing_driver_library_fails(tmp_path, monkeypatch, timed):
    (tmp_path / "nodrivers").mkdir()
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed),
                            drivers=tmp_path / "nodrivers")
    assert len(problems) == 1 and "iris_drivers_tt.lib not found" in problems[0]


def test_a_library_without_the_arc_fails(tmp_path, monkeypatch, timed):
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed), libraries=(UNTIMED,))
    assert len(problems) == 2
    assert all("OpenSTA times no QN" in problem and "from a rising input" in problem
               for problem in problems)


def test_an_arc_that_times_a_falling_input_fails(tmp_path, monkeypatch, timed):
    copy = tmp_path / "falling.lib"
    copy.write_text(TRIAL.read_text().replace("timing_type : rising_edge;",
                                              "timing_type : falling_edge;"))
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed), libraries=(copy,))
    assert len(problems) == 3
    assert "OpenSTA times QN rise from a falling input" in problems[0]
    assert all("from a rising input" in problem for problem in problems[1:])


def test_an_openSTA_warning_fails(tmp_path, monkeypatch, timed):
    text = TRIAL.read_text()
    table = text.index("cell_rise (trial_4x4)")
    copy = tmp_path / "warned.lib"
    copy.write_text(text[:table] + text[table:].replace('index_1 ("20, 40, 80, 160");',
                                                        'index_1 ("20, 40, 80");', 1))
    _, problems = run_check(tmp_path, monkeypatch, fake_reference(timed), libraries=(copy,))
    assert len(problems) == 1 and "OpenSTA says Warning" in problems[0]


GOOD_REPORT = """path driver rise 45.2 58.2
path driver fall 43.8 46.7
path arrival rise rise QN 178.3
path arrival rise fall QN 183.3
path arrival fall rise none
path arrival fall fall none
path: done
"""


@pytest.mark.parametrize("change, says", [
    (("path driver fall 43.8 46.7\n", ""), "printed no fall line"),
    (("path arrival fall fall none\n", ""), "printed no fall to fall line"),
    (("58.2", "nan"), "not a finite number above zero"),
    (("43.8", "-43.8"), "not a finite number above zero"),
    (("58.2", "fast"), "unreadable driver rise slew"),
    (("rise rise QN", "rise rise QN2"), "the path ends at QN2"),
    (("path arrival rise fall QN 183.3\n", "path arrival rise fall QN 183.3\n" * 2),
     "more than one arrival"),
    (("path driver rise 45.2 58.2", "path driver rise 45.2"), "unreadable line"),
])
def test_a_garbled_openSTA_report_fails(change, says):
    assert path_check.parse_sta(GOOD_REPORT, "QN")["arrival"]["rise"]["fall"] == 183.3
    with pytest.raises(IrisError) as error:
        path_check.parse_sta(GOOD_REPORT.replace(*change), "QN")
    print(error.value)
    assert says in str(error.value)


# Results

def results_of(tmp_path, monkeypatch, timed):
    run_check(tmp_path, monkeypatch, fake_reference(timed, 1.05, 1.3), [STAGE_ROW])
    return tmp_path / "build"


def rewrite(build, change, seal=True):
    path = path_check.results_path(build, "tt")
    data = json.loads(path.read_text())
    change(data)
    if seal:
        data["digest"] = path_check._digest(data)
    path.write_text(json.dumps(data))


def test_results_read_back(tmp_path, monkeypatch, timed):
    data = path_check.read_results(results_of(tmp_path, monkeypatch, timed), "tt")
    row = data["options"]["admittance"]["path"][0]
    print(row)
    assert math.isclose(row["error_pct"], 5.0) and math.isclose(row["margin_pct"], 5.0)
    assert data["stage"] == {"misses": True, "listed": True}
    assert data["second"]["error_pct"] == 0.0


@pytest.mark.parametrize("change, seal, says", [
    (lambda data: data["options"]["admittance"]["path"][0].update(sta_ps=1.0), False,
     "does not match its digest"),
    (lambda data: data["options"]["admittance"]["path"][0].update(passes=False), True,
     "does not follow from its figures"),
    (lambda data: data["options"]["admittance"]["stage"][0].update(misses=False), True,
     "does not follow from its figures"),
    (lambda data: data["stage"].update(misses=False), True, "verdict does not follow"),
    (lambda data: data["reference"]["rise"].update(path_ps=100.0), True,
     "not those of its figures and the reference"),
    (lambda data: data["options"]["admittance"]["driver"]["fall"].update(slew_ps=1.0), True,
     "not those of its figures and the reference"),
    (lambda data: data["limits"].update(path_pct=20.0), True, "the specification's are"),
    (lambda data: data.update(second=None), True, "second simulation None at tt"),
    (lambda data: data.pop("options"), False, "fields"),
])
def test_edited_results_fail(tmp_path, monkeypatch, timed, change, seal, says):
    build = results_of(tmp_path, monkeypatch, timed)
    rewrite(build, change, seal)
    with pytest.raises(IrisError) as error:
        path_check.read_results(build, "tt")
    print(error.value)
    assert says in str(error.value)


def test_missing_or_unreadable_results_fail(tmp_path):
    with pytest.raises(IrisError, match="is missing"):
        path_check.read_results(tmp_path, "tt")
    path = path_check.results_path(tmp_path, "tt")
    path.parent.mkdir(parents=True)
    path.write_text('{"corner": "tt",')
    with pytest.raises(IrisError, match="is unreadable"):
        path_check.read_results(tmp_path, "tt")


def test_a_failed_run_leaves_no_results(tmp_path, monkeypatch, timed):
    build = results_of(tmp_path, monkeypatch, timed)
    assert path_check.results_path(build, "tt").exists()
    run_check(tmp_path, monkeypatch, fake_reference(timed), libraries=(UNTIMED,))
    assert path_check.results_path(build, "tt").exists()

    # a library that OpenSTA cannot read stops the corner before its results are written
    run_check(tmp_path, monkeypatch, fake_reference(timed),
              libraries=(cut(tmp_path),))
    assert not path_check.results_path(build, "tt").exists()


# The report

def test_report_section_reads_every_corner(tmp_path, monkeypatch, timed):
    build = results_of(tmp_path, monkeypatch, timed)
    with pytest.raises(IrisError, match="ff.json is missing"):
        report.path_section(build)
    data = json.loads(path_check.results_path(build, "tt").read_text())
    for corner in ("ff", "ss"):
        path_check.write_results(build, corner, {key: value for key, value in data.items()
                                                 if key not in ("corner", "digest")}
                                 | {"second": None})
    text = report.path_section(build)
    print(text)
    assert "| tt | admittance | rise |" in text and "| ss | admittance | fall |" in text
    assert "+5.00 | 5.00 | passes |" in text
    assert "`iris check path (test)` at commit test" in text
    assert "| tt | misses | yes |" in text
    assert report.path_section(tmp_path / "empty") == report.PATH_MISSING


# The reference deck on RC cases

def rc_thresholds():
    half = {"rise": 0.5, "fall": 0.5}
    return arcs.Thresholds(half, half, {"rise": 0.1, "fall": 0.1}, {"rise": 0.9, "fall": 0.9}, 1.0)


def test_head_delay_and_slew_of_one_rc_by_hand(tmp_path):
    corner = pincap.Corner.from_kit("tt")
    deck = path_check.bench_deck("path_test/rc", corner, "RCARC", CASES / "rc_arc.sp",
                                 ["0", "vdd", "in", "head"], rc_thresholds(), 0.08,
                                 pincap.solver_options(pincap.cell_spec("BUFx2_ASAP7_75t_R")),
                                 head_load_ff=1.0)
    from iris.run import run_decks
    found = path_check.figures_of(deck, run_decks([deck], tmp_path, 1)[0])
    rc_ps = 10e3 * 1e-15 * 1e12
    for edge in pincap.EDGES:
        head = found["head"][edge]
        print(f"{edge}: delay {head['delay_ps']:.4f} ps against RC ln 2 = "
              f"{rc_ps * math.log(2):.4f} ps, slew {head['slew_ps']:.4f} ps against RC ln 9 = "
              f"{rc_ps * math.log(9):.4f} ps")
        assert math.isclose(head["delay_ps"], rc_ps * math.log(2), rel_tol=0.01)
        assert math.isclose(head["slew_ps"], rc_ps * math.log(9), rel_tol=0.01)
    assert "path_ps" not in found


def two_pole_half(first, second):
    """The 50 % time of a step through two isolated RC stages."""
    low, high = 0.0, 20 * (first + second)
    for _ in range(200):
        middle = (low + high) / 2
        value = 1 - (first * math.exp(-middle / first)
                     - second * math.exp(-middle / second)) / (first - second)
        low, high = (middle, high) if value < 0.5 else (low, middle)
    return (low + high) / 2


@pytest.mark.parametrize("edge, moving", [("rise", ("D", 1, 0)), ("fall", ("D", 0, 1))])
def test_path_delay_of_two_rc_stages_by_hand(tmp_path, edge, moving):
    corner = pincap.Corner.from_kit("tt")
    macro = {"netlist": CASES / "path" / "rc_macro.sp", "cell": "iris_long",
             "nodes": "head n_SETN n_D n_CLK2 n_RESETN n_QN n_QN2",
             "held": [("SETN", "0.7"), ("CLK2", "0"), ("RESETN", "0.7")],
             "moving": [moving], "output": "QN", "edge": edge, "ic": [],
             "thresholds": rc_thresholds()}
    deck = path_check.bench_deck(f"path_test/rc_macro/{edge}", corner, "RCARC",
                                 CASES / "rc_arc.sp", ["0", "vdd", "in", "head"], rc_thresholds(),
                                 0.08, pincap.solver_options(pincap.cell_spec("BUFx2_ASAP7_75t_R")),
                                 macro=macro)
    from iris.run import run_decks
    found = path_check.figures_of(deck, run_decks([deck], tmp_path, 1)[0])
    hand = two_pole_half(10.0, 10e3 * path_check.LOAD_FF * 1e-15 * 1e12)
    print(f"QN {edge}: {found['path_ps']:.4f} ps against {hand:.4f} ps by hand; head "
          f"{found['head']['rise']['delay_ps']:.4f} ps")
    assert math.isclose(found["path_ps"], hand, rel_tol=0.01)
    assert math.isclose(found["head"]["rise"]["delay_ps"], 10.0 * math.log(2), rel_tol=0.01)


# The decks of the long macro

def test_path_decks_set_the_flop_and_hold_the_other_inputs(tmp_path):
    path = path_check.load_path()
    boundary.write_macro(path.macro, tmp_path)
    decks = path_check.path_decks(tmp_path, "tt", path)
    for deck, edge, stored, before, after in zip(decks, pincap.EDGES, (1, 0), ("0.7", "0"),
                                                 ("0", "0.7")):
        lines = deck.text.splitlines()
        print(f"{deck.name}:\n" + "\n".join(line for line in lines if line[:3] in (
            "vin", "vD ", "vSE", "vCL", "vRE", ".ic", "xma", "xdr", "clo")))
        assert deck.name.startswith(f"path/tt/long/CLK/QN_{edge}/")
        assert f".ic v(xmacro.xflop.N_M10_g)={0.7 * stored:g}" in lines
        assert f".ic v(xmacro.xflop.N_M22_g)={0.7 * (1 - stored):g}" in lines
        assert f"vD n_D 0 pwl(0 {before} 1e-11 {before} 3.5e-11 {after})" in lines
        assert {"vSETN n_SETN 0 dc 0.7", "vRESETN n_RESETN 0 dc 0.7", "vCLK2 n_CLK2 0 dc 0",
                "xdriver 0 vdd in head BUFx2_ASAP7_75t_R", "cload n_QN 0 1.44f",
                "xmacro head n_SETN n_D n_CLK2 n_RESETN n_QN n_QN2 vdd 0 iris_long"} <= set(lines)
        assert "vin in 0 pwl(0 0 2.35e-10 0 2.6e-10 0.7 1.26e-09 0.7 1.285e-09 0)" in lines


def test_path_decks_need_the_macro_netlist(tmp_path):
    with pytest.raises(IrisError, match="long.sp is missing; run iris boundary first"):
        path_check.path_decks(tmp_path, "tt", path_check.load_path())


# The command line

def test_check_path_takes_its_corners(tmp_path, monkeypatch, capsys):
    taken = []

    def run(corners, lib_dir, drivers, build, pending, command, commit, workers, **kwargs):
        taken.append((corners, command))
        return ["a line"], []

    monkeypatch.setattr(path_check, "run", run)
    status = cli.main(["check", "path", "--corner", "tt", "ss", "--lib-dir", "build/lib",
                       "--drivers", "build/lib", "--build", str(tmp_path / "build")])
    print(capsys.readouterr().out)
    assert status == 0
    assert taken == [(["tt", "ss"], "iris check path --corner tt ss --lib-dir build/lib "
                                    "--drivers build/lib")]


def test_pin_check_refuses_two_corners(tmp_path, capsys):
    status = cli.main(["check", "pins", "--corner", "tt", "ff", "--lib", "lib/iris_seq_tt.lib",
                       "--build", str(tmp_path / "build")])
    error = capsys.readouterr().err
    print(error)
    assert status == 2 and "the pin check reads one corner a run" in error

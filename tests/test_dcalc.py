from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from iris import IrisError, boundary, cli
from iris.checks import dcalc
from conftest import CASES, ROOT

BOUNDARY = CASES / "boundary"
SAMPLE = BOUNDARY / "iris_boundary_long_admittance_tt.lib"
DRIVERS = ROOT / "lib"
DRIVER = "BUFx2_ASAP7_75t_R"


def check(paths, drivers=DRIVERS):
    rows, problems = dcalc.run(paths, drivers, progress=lambda text: print(f"dcalc: {text}"))
    for row in rows:
        print(f"  {Path(row['library']).name} {row['pin']} {row['edge']}: OpenSTA {row['sta_ff']} "
              f"fF, written {row['written_ff']:.6f} fF, delay {row['delay_ps']} ps")
    for problem in problems:
        print(f"  problem: {problem}")
    return rows, problems


def read_by(original):
    """sta_report with OpenSTA given the original library in place of the checked one."""
    real = dcalc.sta_report

    def run(liberty, verilog, slew_ps, pins):
        return real([liberty[0], original], verilog, slew_ps, pins)
    return run


# Loads against the written values

def test_sample_library_passes():
    rows, problems = check([SAMPLE])
    assert problems == []
    assert {(row["pin"], row["edge"]) for row in rows} == {
        ("CLK", "rise"), ("CLK", "fall"), ("SETN", "rise"), ("SETN", "fall")}
    loads = {(row["pin"], row["edge"]): row["sta_ff"] for row in rows}
    assert loads[("SETN", "rise")] == "12.803625" and loads[("SETN", "fall")] == "12.804785"


def test_every_corner_of_the_sample_passes():
    paths = [BOUNDARY / f"iris_boundary_long_admittance_{corner}.lib"
             for corner in ("tt", "ff", "ss")]
    rows, problems = check(paths)
    assert problems == [] and len(rows) == 12


def test_single_precision_of_opensta():
    # the ss copy holds values whose sixth digit OpenSTA prints one off
    assert dcalc.as_printed(15.143793) == "15.143794"
    assert dcalc.as_printed(15.710827) == "15.710826"
    assert dcalc.as_printed(12.803625) == "12.803625"


def test_swapped_edges_fail_by_name(monkeypatch):
    altered = BOUNDARY / "long_swapped_tt.lib"
    monkeypatch.setattr(dcalc, "sta_report", read_by(SAMPLE))
    _, problems = check([altered])
    assert len(problems) == 2
    for problem, edge in zip(problems, ("rise", "fall")):
        assert problem.startswith(f"library {altered} pin SETN {edge}:")
    assert "OpenSTA loads the driver with 12.803625 fF" in problems[0]
    assert "rise_capacitance 12.804785 fF" in problems[0]


def test_doubled_value_fails_by_name(monkeypatch):
    altered = BOUNDARY / "long_doubled_tt.lib"
    monkeypatch.setattr(dcalc, "sta_report", read_by(SAMPLE))
    _, problems = check([altered])
    assert len(problems) == 1
    assert problems[0].startswith(f"library {altered} pin CLK fall:")
    assert "12.249810 fF" in problems[0] and "fall_capacitance 24.499620 fF" in problems[0]


def test_missing_library_fails(tmp_path):
    rows, problems = check([tmp_path / "iris_boundary_long_admittance_tt.lib", SAMPLE])
    assert len(problems) == 1 and "not found" in problems[0] and len(rows) == 4


def test_garbled_library_fails():
    _, problems = check([BOUNDARY / "garbled_boundary_tt.lib"])
    assert len(problems) == 1 and "is unreadable" in problems[0]


def test_library_without_boundary_pin_fails():
    _, problems = check([BOUNDARY / "long_no_boundary_tt.lib"])
    assert len(problems) == 1 and "has no boundary pin" in problems[0]


def test_no_library_fails():
    _, problems = check([])
    assert problems == ["no library given"]


def test_missing_driver_library_fails(tmp_path):
    _, problems = check([SAMPLE], tmp_path)
    assert len(problems) == 1 and "iris_drivers_tt.lib not found" in problems[0]


def test_misnamed_library_fails(tmp_path):
    path = tmp_path / "renamed.lib"
    path.write_text(SAMPLE.read_text().replace("library (iris_boundary_long_admittance_tt)",
                                               "library (iris_boundary_long_admittance_nokit)"))
    _, problems = check([path])
    assert len(problems) == 1 and "not iris_boundary_MACRO_METHOD_CORNER" in problems[0]


def test_boundary_pins_must_be_the_routed_pins(tmp_path):
    path = tmp_path / "extra.lib"
    text = SAMPLE.read_text().replace("      fall_capacitance : 1.112354;\n",
                                      "      fall_capacitance : 1.112354;\n"
                                      "      max_transition : 50.0;\n")
    assert text != SAMPLE.read_text()
    path.write_text(text)
    _, problems = check([path])
    assert len(problems) == 1 and "are not macro long's routed pins" in problems[0]


# Reading the report

@pytest.fixture(scope="module")
def report():
    library = dcalc.read_boundary(SAMPLE)
    return dcalc.sta_report([DRIVERS / "iris_drivers_tt.lib", SAMPLE],
                            dcalc.netlist(library, ["CLK", "SETN"], DRIVER), 20, ["CLK", "SETN"])


def test_report_parses(report):
    found, problems = dcalc.parse_report(report, ["CLK", "SETN"], DRIVER, 20)
    assert problems == [] and len(found) == 4


def test_pin_missing_from_report(report):
    found, problems = dcalc.parse_report(report, ["CLK", "SETN", "RESETN"], DRIVER, 20)
    print(problems)
    assert problems == ["pin RESETN: OpenSTA printed no report"] and len(found) == 4


def test_unparsed_report_fails(report):
    cases = {
        "no falling arc": (report.replace("A v -> Y v", "A v => Y v"),
                           "SETN fall: the report holds no"),
        "other slew": (report.replace("input_net_transition = 20.000000",
                                      "input_net_transition = 0.000000"),
                       "CLK rise: the report is at input slews"),
        "no rising load": (report.replace("total_output_net_capacitance = 12.803625",
                                          "total_output_net_capacitance=12.803625"),
                           "SETN rise: the report holds no"),
        "two loads": (report.replace("total_output_net_capacitance = 12.803625\n|        11.52",
                                     "total_output_net_capacitance = 12.803626\n|        11.52", 1),
                      "SETN rise: the report gives loads"),
        "unreadable load": (report.replace("= 12.804785", "= 12.80x785"), "SETN fall: unreadable"),
        "wrong cell": (report.replace(f"Cell: {DRIVER}", "Cell: BUFx4_ASAP7_75t_R"),
                       "CLK: the report names cells"),
    }
    for name, (text, wanted) in cases.items():
        assert text != report, name
        _, problems = dcalc.parse_report(text, ["CLK", "SETN"], DRIVER, 20)
        print(name, problems)
        assert any(wanted in problem for problem in problems), name


def test_failing_opensta_run_fails(tmp_path):
    (tmp_path / "iris_drivers_tt.lib").write_text("library (broken) {\n")
    _, problems = check([SAMPLE], tmp_path)
    assert len(problems) == 1 and "sta/dcalc.tcl" in problems[0]


# Driver delay by hand

def bilinear(index_1, index_2, values, x, y):
    """A table lookup between the four points around (x, y)."""
    i = max(k for k in range(len(index_1) - 1) if index_1[k] <= x)
    j = max(k for k in range(len(index_2) - 1) if index_2[k] <= y)
    u = (x - index_1[i]) / (index_1[i + 1] - index_1[i])
    v = (y - index_2[j]) / (index_2[j + 1] - index_2[j])
    return ((1 - u) * (1 - v) * values[i][j] + u * (1 - v) * values[i + 1][j]
            + (1 - u) * v * values[i][j + 1] + u * v * values[i + 1][j + 1])


def driver_table(name):
    library = parse_liberty((DRIVERS / "iris_drivers_tt.lib").read_text())
    cell = next(group for group in library.get_groups("cell") if str(group.args[0]) == DRIVER)
    pin = next(group for group in cell.get_groups("pin") if str(group.args[0]) == "Y")
    table = pin.get_groups("timing")[0].get_groups(name)[0]

    def numbers(text):
        return [float(word) for word in str(text).strip('"').split(",")]
    return (numbers(table["index_1"][0]), numbers(table["index_2"][0]),
            [numbers(row) for row in table["values"]])


def test_driver_delay_by_hand():
    rows, problems = check([SAMPLE])
    assert problems == []
    delays = {(row["pin"], row["edge"]): row["delay_ps"] for row in rows}
    rise, fall = driver_table("cell_rise"), driver_table("cell_fall")
    load_rise, load_fall = 12.803625, 12.804785
    assert [row["written_ff"] for row in rows if row["pin"] == "SETN"] == [load_rise, load_fall]
    by_hand = {"rise": bilinear(*rise, 20, load_rise), "fall": bilinear(*fall, 20, load_fall)}
    print(f"SETN by hand {by_hand}, OpenSTA {delays[('SETN', 'rise')]}, {delays[('SETN', 'fall')]}")
    for edge in ("rise", "fall"):
        assert delays[("SETN", edge)] == pytest.approx(by_hand[edge], abs=1e-4)

    # check that a doubled load or the other edge's table lies far outside that bound
    assert abs(bilinear(*rise, 20, 2 * load_rise) - by_hand["rise"]) > 10
    assert abs(bilinear(*fall, 20, load_rise) - by_hand["rise"]) > 1
    assert abs(bilinear(*rise, 20, load_fall) - by_hand["rise"]) > 1e-3


# max_transition at the long macro's CLK

def test_transition_limits_of_every_corner():
    rows, problems = dcalc.transition_limits(BOUNDARY)
    for row in rows:
        print(f"  {row['corner']} {row['case']}: {row['slew_ps']:.4f} ps against "
              f"{row['limit_ps']} ps, violators {row['violators']}")
    assert problems == []
    assert [(row["corner"], row["case"]) for row in rows] == [
        (corner, case) for corner in ("tt", "ff", "ss") for case in ("over", "under")]
    for row in rows:
        assert row["violators"] == ([("macro/CLK", row["limit_ps"], pytest.approx(row["slew_ps"]))]
                                    if row["case"] == "over" else [])
    limits = {row["corner"]: row["limit_ps"] for row in rows}
    assert limits == {"tt": 58.3, "ff": 31.0, "ss": 116.3}


def test_transition_limits_fail_past_each_side(monkeypatch):
    monkeypatch.setattr(dcalc, "LIMIT_FACTORS", {"over": 0.99, "under": 1.01})
    rows, problems = dcalc.transition_limits(BOUNDARY, ["tt"])
    print(problems)
    assert len(problems) == 2
    assert "reports no violation there" in problems[0]
    assert "but OpenSTA reports" in problems[1] and "VIOLATED" in problems[1]


def test_transition_limits_missing_library(tmp_path):
    _, problems = dcalc.transition_limits(tmp_path, ["tt", "ss"])
    assert len(problems) == 2 and all("not found" in problem for problem in problems)


def test_transition_limits_without_limit(tmp_path):
    path = boundary.library_path(tmp_path, "long", "admittance", "tt")
    path.write_text(SAMPLE.read_text().replace("      max_transition : 58.3;\n", ""))
    _, problems = dcalc.transition_limits(tmp_path, ["tt"])
    assert problems == [f"library {path} has no max_transition on CLK"]


def test_violators_refuse_an_unreadable_line():
    with pytest.raises(IrisError, match="unreadable violation line"):
        dcalc.violators("macro/CLK  58.3000  bad  -11.66 (VIOLATED)\n")


# Command

def test_command(capsys):
    assert cli.main(["check", "dcalc", "--lib", str(SAMPLE), "--drivers", str(DRIVERS)]) == 0
    assert "dcalc check: PASS" in capsys.readouterr().out
    assert cli.main(["check", "dcalc", "--lib", str(BOUNDARY / "garbled_boundary_tt.lib"),
                     "--drivers", str(DRIVERS)]) == 1
    out = capsys.readouterr().out
    print(out)
    assert "FAIL library" in out and "dcalc check: FAIL" in out
    assert cli.main(["check", "dcalc"]) == 2

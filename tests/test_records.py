import json
import shutil

import pytest

from iris import IrisError, cli, liberty, pincap
from iris.checks import pins
from conftest import write_records

LATCH = "DLLx1_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
VALUES = {"CLK": (0.40, 0.41), "D": (0.52, 0.51)}


def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def test_every_expected_record_of_the_latch():
    spec = pincap.cell_spec(LATCH)
    keys = pincap.expected_records(spec, pincap.full_plan(spec))
    print(f"{len(keys)} records expected")
    assert len(keys) == 2 * 2 * 3 * len(pincap.SLEWS_PS)
    assert keys[("D", "rise", "CLK=0", 20)] is True and keys[("D", "rise", "CLK=0", 40)] is False
    plan = {"CLK": {"slews": [20], "held": False}, "D": {"slews": [5, 20], "held": True}}
    keys = pincap.expected_records(spec, plan)
    assert len(keys) == 2 * 3 + 2 * 3 * 2
    assert keys[("CLK", "fall", "D=1 stored=0", 20)] is False and ("CLK", "fall", "D=1 stored=0", 5) not in keys


def test_records_of_a_ci_plan(build, tmp_path):
    plan = {"CLK": {"slews": [20], "held": False}, "D": {"slews": [5, 10, 20, 40, 80], "held": False}}
    path = write_records(build, LATCH, VALUES, plan=plan)
    records = pincap.read_records(build, "tt", LATCH)
    assert not any("static_ff" in record for record in records)
    liberty.write_library([LATCH], "tt", build, tmp_path / "lib.lib", "x")

    # a held value where the plan measured none
    edited(path, lambda data: data["records"][0].update(static_ff=0.4, miller_ff=0.0))
    with pytest.raises(IrisError, match="which its plan does not measure"):
        pincap.read_records(build, "tt", LATCH)


def test_garbled_plans_are_refused(build):
    spec = pincap.cell_spec(LATCH)
    for plan, words in (
            ({"CLK": {"slews": [20], "held": False}}, "covers"),
            ({"CLK": {"slews": [40], "held": False}, "D": {"slews": [20], "held": False}}, "must hold 20 ps"),
            ({"CLK": {"slews": [20, 30], "held": False}, "D": {"slews": [20], "held": False}}, "must hold 20 ps"),
            ({"CLK": {"slews": [20], "held": "no"}, "D": {"slews": [20], "held": False}}, "garbled"),
            ({"CLK": [20], "D": {"slews": [20], "held": False}}, "garbled"),
            ([20], "covers")):
        print(plan)
        with pytest.raises(IrisError, match=words):
            pincap.check_plan(spec, plan, "test")
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data.pop("plan"))
    with pytest.raises(IrisError, match="lack the field 'plan'"):
        pincap.read_records(build, "tt", LATCH)


def test_samples(tmp_path):
    ci = pincap.load_sample("ci")
    spec = pincap.cell_spec(FLOP)
    assert ci.plan(FLOP, "tt", spec) == {pin: {"slews": list(pincap.SLEWS_PS), "held": True}
                                         for pin in ("CLK", "D")}
    assert ci.plan(FLOP, "ss", spec) == {pin: {"slews": [20], "held": False} for pin in ("CLK", "D")}
    latch = ci.plan(LATCH, "tt", pincap.cell_spec(LATCH))
    assert latch["CLK"] == {"slews": [20], "held": False} and latch["D"]["slews"] == list(pincap.SLEWS_PS)
    run = pincap.load_sample("run")
    assert run.corners == ["tt", "ff", "ss"] and len(run.cells) == 6
    scan = pincap.cell_spec("SDFLx1_ASAP7_75t_SL")
    assert run.plan(scan.name, "ss", scan)["D"]["slews"] == [5, 10, 20, 40]
    assert run.plan(scan.name, "tt", scan)["D"]["slews"] == list(pincap.SLEWS_PS)
    assert run.plan(scan.name, "ss", scan)["SE"]["slews"] == list(pincap.SLEWS_PS)
    with pytest.raises(IrisError, match="sample 'nosample' is not in"):
        pincap.load_sample("nosample")
    table = tmp_path / "samples.toml"
    table.write_text('[x]\ncells = ["A"]\ncorners = ["nokit"]\nslews = [20]\nheld = false\n')
    with pytest.raises(IrisError, match="unknown corner 'nokit'"):
        pincap.load_sample("x", table)
    table.write_text('[x]\ncells = ["A"]\ncorners = ["tt"]\nslews = [20]\nheld = false\n'
                     '[[x.more]]\npins = ["B/D"]\nslews = [5]\n')
    with pytest.raises(IrisError, match="names B/D, whose cell it does not hold"):
        pincap.load_sample("x", table)
    table.write_text('[x]\ncells = ["A"]\nslews = [20]\nheld = false\n')
    with pytest.raises(IrisError, match="incomplete"):
        pincap.load_sample("x", table)

    # a left-out slew, and the Liberty slew, which can never be left out
    base = (f'[x]\ncells = ["{FLOP}"]\ncorners = ["tt", "ss"]\nslews = [5, 20]\nheld = false\n'
            f'[[x.less]]\ncorners = ["ss"]\npins = ["{FLOP}/D"]\n')
    table.write_text(base + "slews = [5]\n")
    plan = pincap.load_sample("x", table).plan(FLOP, "ss", spec)
    assert plan == {"CLK": {"slews": [5, 20], "held": False}, "D": {"slews": [20], "held": False}}
    assert pincap.load_sample("x", table).plan(FLOP, "tt", spec)["D"]["slews"] == [5, 20]
    table.write_text(base + "slews = [20]\n")
    with pytest.raises(IrisError, match="must hold 20 ps"):
        pincap.load_sample("x", table).plan(FLOP, "ss", spec)
    for garbled in ("slews = 5\n", "slews = [5]\nheld = true\n"):
        table.write_text(base + garbled)
        with pytest.raises(IrisError, match="not a list of corners, pins and slews"):
            pincap.load_sample("x", table)


def test_missing_state_is_named(build, tmp_path):
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data.update(records=[
        record for record in data["records"]
        if not (record["pin"] == "D" and record["edge"] == "rise" and record["state"] == "CLK=0")]))
    print("the state CLK=0 of D rising taken out of the records")
    with pytest.raises(IrisError, match=r"record D rise CLK=0 at \d+ ps is missing \(5 in all\)"):
        liberty.write_library([LATCH], "tt", build, tmp_path / "lib.lib", "x")
    assert not (tmp_path / "lib.lib").exists()


def test_duplicate_and_foreign_records_are_named(build):
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data["records"].append(dict(data["records"][0])))
    with pytest.raises(IrisError, match="stands twice"):
        pincap.read_records(build, "tt", LATCH)
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data["records"].append(dict(data["records"][0], slew_ps=30)))
    with pytest.raises(IrisError, match="not measured by the plan"):
        pincap.read_records(build, "tt", LATCH)
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data["records"][0].update(cell=FLOP))
    with pytest.raises(IrisError, match=f"is of {FLOP} at tt"):
        pincap.read_records(build, "tt", LATCH)


def test_non_finite_and_missing_values_are_named(build):
    for value in (float("nan"), float("inf"), "0.5", None):
        path = write_records(build, LATCH, VALUES)
        edited(path, lambda data: data["records"][3].update(total_ff=value))
        print(f"total_ff {value!r}")
        with pytest.raises(IrisError, match="has total_ff"):
            pincap.read_records(build, "tt", LATCH)
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data["records"][3].pop("window_ff"))
    with pytest.raises(IrisError, match="lacks 'window_ff'"):
        pincap.read_records(build, "tt", LATCH)
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: data["records"][3].update(state=["CLK=0"]))
    with pytest.raises(IrisError, match="pin, edge, state or slew is garbled"):
        pincap.read_records(build, "tt", LATCH)
    path.write_text(path.read_text()[:200])
    with pytest.raises(IrisError, match=f"records {path} are garbled"):
        pincap.read_records(build, "tt", LATCH)


def test_pin_check_fails_on_records_of_other_code(build, tmp_path):
    write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    lib = tmp_path / "lib.lib"
    liberty.write_library([FLOP], "tt", build, lib, "x")
    assert pins.run(str(lib), "tt", build, fresh=False)[0] == []
    path = pincap.record_path(build, "tt", FLOP)
    edited(path, lambda data: data.update(code="0" * 64))
    problems, _ = pins.run(str(lib), "tt", build, fresh=False)
    print(problems)
    assert f"records {path} were measured by other code" in problems[0]


def test_changed_measuring_code_makes_old_records_stale(build, tmp_path, monkeypatch):
    package = tmp_path / "iris"
    shutil.copytree(pincap.PACKAGE, package)
    monkeypatch.setattr(pincap, "PACKAGE", package)
    path = write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    pincap.read_records(build, "tt", FLOP)
    template = package / "templates" / "pincap.sp"
    template.write_text(template.read_text().replace("integ i(", "integ -i(", 1))
    print("the copy's deck template changed after the records were written")
    with pytest.raises(IrisError, match=f"records {path} were measured by other code"):
        pincap.read_records(build, "tt", FLOP)


def test_cell_named_twice_is_refused(build, tmp_path, capsys):
    write_records(build, LATCH, VALUES)
    status = cli.main(["liberty", "--cells", LATCH, LATCH, "--build", str(build),
                       "--out", str(tmp_path / "lib.lib")])
    err = capsys.readouterr().err
    print(err)
    assert status == 2 and err == f"iris: cell {LATCH} is named twice\n"
    with pytest.raises(IrisError, match="named twice"):
        pincap.characterise([LATCH, LATCH], ["tt"], build)


def test_stored_cell_without_storage_nets_is_refused(build, tmp_path, monkeypatch):
    table = tmp_path / "cells.toml"
    text = pincap.CELL_TABLE.read_text()
    start = text.index(f"[cell.{LATCH}]")
    text = text[:start] + text[start:].replace(
        'latches = [\n    { name = "latch", open = "!CLK", high = "7", low = "8" },\n]', "")
    table.write_text(text)
    monkeypatch.setattr(pincap, "CELL_TABLE", table)
    assert pincap.cell_spec(LATCH).latches == []
    print("the latch's storage nets taken out of a copy of the cell table")
    with pytest.raises(IrisError, match=f"{LATCH}: the kit's Liberty has a latch group, but the "
                                        "cell table names no storage nets"):
        pincap.characterise([LATCH], ["tt"], build)
    assert not (build / "cache").exists()

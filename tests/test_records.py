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
    keys = pincap.expected_records(pincap.cell_spec(LATCH))
    print(f"{len(keys)} records expected")
    assert len(keys) == 2 * 2 * 3 * len(pincap.SLEWS_PS)
    assert ("D", "rise", "CLK=0", 20) in keys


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
    with pytest.raises(IrisError, match="not measured by the cell's decks"):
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
        pincap.characterise([LATCH, LATCH], "tt", build)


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
        pincap.characterise([LATCH], "tt", build)
    assert not (build / "cache").exists()

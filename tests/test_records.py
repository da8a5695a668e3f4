import json
import re
import shutil

import pytest

from iris import IrisError, cli, kit, liberty, pincap
from iris.checks import pins
from conftest import write_records

LATCH = "DLLx1_ASAP7_75t_R"
FLOP = "DFFHQNx2_ASAP7_75t_R"
VALUES = {"CLK": (0.40, 0.41), "D": (0.52, 0.51)}
EVERY_SLEW = list(pincap.SLEWS_PS + pincap.SLOW_SLEWS_PS)

# Sink pins whose end loads the study reads at slow end slews
END_LOAD_PINS = ("DFFHQNx2_ASAP7_75t_R/CLK", "DFFHQNx2_ASAP7_75t_R/D", "DLLx1_ASAP7_75t_R/D",
                 "DHLx2_ASAP7_75t_L/D", "ICGx3_ASAP7_75t_L/ENA", "SDFLx1_ASAP7_75t_SL/SE",
                 "DFFASRHQNx1_ASAP7_75t_R/SETN")


def edited(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def resealed(build, cell, change, corner="tt"):
    """Change a cell's records and seal them again, as a run of other code could have."""
    path = pincap.record_path(build, corner, cell)
    data = json.loads(path.read_text())
    change(data["records"])
    return pincap.write_records(build, corner, cell, data["code"], data["plan"], data["records"])


def raised(records, pin, states, share=1.1):
    """The given state of each edge made the largest at the Liberty slew."""
    for record in records:
        if (record["pin"] == pin and record["slew_ps"] == pincap.LIBERTY_SLEW_PS
                and record["state"] == states[record["edge"]]):
            record["total_ff"] *= share
            record["curve_ff"] = [value * share for value in record["curve_ff"]]
            record["window_ff"] = record["curve_ff"][-1]


def with_liberty_state(build, cell, values, plan, states, corner="tt"):
    """Sealed records of a plan whose pins add slews for their Liberty state, that state being
    the one named for each edge."""
    write_records(build, cell, values, corner, plan)

    def add(records):
        for pin, entry in plan.items():
            if pin in states:
                raised(records, pin, states[pin])
            for edge in pincap.EDGES:
                for slew in entry.get(pincap.LIBERTY_STATE_SLEWS, []):
                    source = next(record for record in records if record["pin"] == pin
                                  and record["edge"] == edge and record["slew_ps"] == 20
                                  and record["state"] == states[pin][edge])
                    records.append(dict(source, slew_ps=slew))
    return resealed(build, cell, add, corner)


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


EXTRA = [5, 10, 40, 80]
CI_PLAN = {"CLK": {"slews": [20], "held": False, pincap.LIBERTY_STATE_SLEWS: EXTRA},
           "D": {"slews": [5, 10, 20, 40, 80], "held": False}}
CLOCK_STATES = {"CLK": {"rise": "D=1", "fall": "D=1 stored=0"}}


def test_records_of_a_ci_plan(build, tmp_path):
    path = with_liberty_state(build, LATCH, VALUES, CI_PLAN, CLOCK_STATES)
    records = pincap.read_records(build, "tt", LATCH)
    assert not any("static_ff" in record for record in records)
    liberty.write_library([LATCH], "tt", build, tmp_path / "lib.lib", "x")

    # a held value where the plan measured none
    edited(path, lambda data: data["records"][0].update(static_ff=0.4, miller_ff=0.0))
    with pytest.raises(IrisError, match="which its plan does not measure"):
        pincap.read_records(build, "tt", LATCH)


def test_liberty_state_alone_at_its_added_slews(build, tmp_path):
    for states in (CLOCK_STATES, {"CLK": {"rise": "D=0", "fall": "D=0 stored=1"}}):
        path = with_liberty_state(build, LATCH, VALUES, CI_PLAN, states)
        records = pincap.read_records(build, "tt", LATCH)
        rise, fall = states["CLK"]["rise"], states["CLK"]["fall"]
        extra = sorted((record["edge"], record["state"], record["slew_ps"]) for record in records
                       if record["pin"] == "CLK" and record["slew_ps"] != 20)
        print(f"Liberty states {rise} and {fall}: {len(extra)} records at the added slews")
        assert extra == sorted([("rise", rise, slew) for slew in EXTRA]
                               + [("fall", fall, slew) for slew in EXTRA])
        liberty.write_library([LATCH], "tt", build, tmp_path / "lib.lib", "x")
        where = re.escape(str(path))

        # the Liberty state lacks a slew
        resealed(build, LATCH, lambda records: records.remove(next(
            record for record in records if record["pin"] == "CLK" and record["edge"] == "rise"
            and record["slew_ps"] == 40)))
        with pytest.raises(IrisError, match=f"{where}: record CLK rise {rise} at 40 ps is missing "
                                            f"from the Liberty state's slews"):
            pincap.read_records(build, "tt", LATCH)

        # another state carries that slew, in place of the Liberty state or beside it
        other = "D=0" if rise == "D=1" else "D=1"
        refusal = (f"{where}: record CLK rise {other} at 40 ps is of another state than the "
                   f"Liberty state \\({rise}\\), the only state that the plan measures at 40 ps")
        for keep in (False, True):
            with_liberty_state(build, LATCH, VALUES, CI_PLAN, states)

            def moved(records):
                record = next(record for record in records if record["pin"] == "CLK"
                              and record["edge"] == "rise" and record["slew_ps"] == 40)
                if keep:
                    records.append(dict(record, state=other))
                else:
                    record["state"] = other
            resealed(build, LATCH, moved)
            print(f"CLK rise at 40 ps for {other}, the Liberty state's record kept: {keep}")
            with pytest.raises(IrisError, match=refusal):
                pincap.read_records(build, "tt", LATCH)

        # the largest state at 20 ps changes after the added slews were measured
        with_liberty_state(build, LATCH, VALUES, CI_PLAN, states)
        resealed(build, LATCH, lambda records: raised(
            records, "CLK", {"rise": other, "fall": "none"}, share=1.2))
        with pytest.raises(IrisError, match=f"record CLK rise {rise} at \\d+ ps is of another "
                                            f"state than the Liberty state \\({other}\\)"):
            pincap.read_records(build, "tt", LATCH)


def test_added_slews_hold_every_value_and_no_slew_past_the_plan(build):
    for change, words in (
            (lambda record: record.update(total_ff=float("nan")), "has total_ff nan"),
            (lambda record: record.pop("curve_ff"), "has no charge curve"),
            (lambda record: record.update(static_ff=0.4), "which its plan does not measure"),
            (lambda record: record.update(slew_ps=160), "record CLK rise D=1 at 160 ps is not "
                                                         "measured by the plan")):
        path = with_liberty_state(build, LATCH, VALUES, CI_PLAN, CLOCK_STATES)
        edited(path, lambda data: change(next(
            record for record in data["records"] if record["pin"] == "CLK"
            and record["edge"] == "rise" and record["slew_ps"] == 80)))
        print(words)
        with pytest.raises(IrisError, match=words):
            pincap.read_records(build, "tt", LATCH)


def test_garbled_liberty_state_slews_are_refused():
    spec = pincap.cell_spec(LATCH)
    for extra in ([20], [160], [5, 5], [], "5", [40, 5], [5, 30], [True], [5.0]):
        plan = {"CLK": {"slews": [20], "held": False, pincap.LIBERTY_STATE_SLEWS: extra},
                "D": {"slews": [5, 20], "held": False}}
        print(extra)
        with pytest.raises(IrisError, match="measures its Liberty state at"):
            pincap.check_plan(spec, plan, "test")
    plan = {"CLK": {"slews": [20], "held": False},
            "D": {"slews": [5, 20], "held": False, pincap.LIBERTY_STATE_SLEWS: [5, 10]}}
    with pytest.raises(IrisError, match=re.escape("measures its Liberty state at [5, 10]")):
        pincap.check_plan(spec, plan, "test")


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


def test_plan_takes_the_slow_slews_and_no_other():
    spec = pincap.cell_spec(LATCH)
    plan = {"CLK": {"slews": [20], "held": False}, "D": {"slews": [5, 20, 160], "held": False}}
    assert pincap.check_plan(spec, plan, "test") is plan
    keys = pincap.expected_records(spec, plan)
    print(f"{len(keys)} records expected with 160 ps on D")
    assert ("D", "rise", "CLK=0", 160) in keys and len(keys) == 2 * 3 + 2 * 3 * 3
    plan["D"]["slews"] = [20, 100]
    with pytest.raises(IrisError, match=re.escape(
            "has slews [20, 100], which must hold 20 ps and only [5, 10, 20, 40, 80, 160, 320, 640]")):
        pincap.check_plan(spec, plan, "test")


def without_states(plan):
    """A plan without the lists of committed states, which test_states.py holds."""
    return {pin: {key: value for key, value in entry.items()
                  if key not in (pincap.MEASURED_STATES, pincap.SETTLED_STATES)}
            for pin, entry in plan.items()}


def test_samples(tmp_path):
    ci = pincap.load_sample("ci")
    spec = pincap.cell_spec(FLOP)
    assert without_states(ci.plan(FLOP, "tt", spec)) == {
        pin: {"slews": EVERY_SLEW, "held": True} for pin in ("CLK", "D")}
    assert without_states(ci.plan(FLOP, "ss", spec)) == {
        "CLK": {"slews": EVERY_SLEW, "held": False},
        "D": {"slews": [20], "held": False, pincap.LIBERTY_STATE_SLEWS: [5, 10, 40, 80]}}
    latch = without_states(ci.plan(LATCH, "tt", pincap.cell_spec(LATCH)))
    assert latch["CLK"] == {"slews": [20], "held": False, pincap.LIBERTY_STATE_SLEWS: [5, 10, 40, 80]}
    assert latch["D"] == {"slews": EVERY_SLEW, "held": False}
    run = pincap.load_sample("run")
    assert run.corners == ["tt", "ff", "ss"] and len(run.cells) == 6
    scan = pincap.cell_spec("SDFLx1_ASAP7_75t_SL")
    for corner in run.corners:
        assert run.plan(scan.name, corner, scan)["D"] == {"slews": list(pincap.SLEWS_PS), "held": True}

    # slow slews on the end-load pins: at every corner in run; at tt and on the slice pins at
    # ff and ss in ci; nowhere else
    slice_pins = [pin for pin in END_LOAD_PINS if pin != f"{FLOP}/D"]
    expected = {"run": [(corner, pin) for corner in run.corners for pin in END_LOAD_PINS],
                "ci": [("tt", pin) for pin in END_LOAD_PINS]
                + [(corner, pin) for corner in ("ff", "ss") for pin in slice_pins]}
    for sample in (ci, run):
        slow = []
        for cell in sample.cells:
            owner = pincap.cell_spec(cell)
            for corner in sample.corners:
                for pin, entry in sample.plan(cell, corner, owner).items():
                    if set(entry["slews"]) & set(pincap.SLOW_SLEWS_PS):
                        assert entry["slews"] == EVERY_SLEW
                        slow.append((corner, f"{cell}/{pin}"))
        print(f"sample {sample.name}: slow slews on {slow}")
        assert sorted(slow) == sorted(expected[sample.name])

    # every pin of ci has the Liberty slews in its Liberty state, in one deck an edge where
    # it lacks them; run and drivers measure every state at every one of them
    second = 0
    for sample in (ci, run, pincap.load_sample("drivers")):
        for cell in sample.cells:
            owner = pincap.cell_spec(cell)
            for corner in sample.corners:
                for pin, entry in sample.plan(cell, corner, owner).items():
                    extra = entry.get(pincap.LIBERTY_STATE_SLEWS, [])
                    assert sorted(set(entry["slews"]) & set(pincap.SLEWS_PS) | set(extra)) \
                        == list(pincap.SLEWS_PS)
                    assert not extra or sample is ci
                    second += 2 if extra else 0
    print(f"ci: {second} decks of the Liberty states in the second round")
    assert second == 64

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
    with pytest.raises(IrisError, match="sample x lacks key 'corners'"):
        pincap.load_sample("x", table)
    table.write_text(f'[x]\ncells = ["{FLOP}"]\ncorners = ["tt"]\nslews = [20]\nheld = false\n'
                     f'liberty_state_slews = 5\n')
    with pytest.raises(IrisError, match="key 'liberty_state_slews' is 5, not a list of whole"):
        pincap.load_sample("x", table)
    table.write_text(table.read_text().replace("= 5", "= [5, 160]"))
    with pytest.raises(IrisError, match=re.escape("measures its Liberty state at [5, 160]")):
        pincap.load_sample("x", table).plan(FLOP, "tt", spec)

    # a left-out slew, and the Liberty slew, which can never be left out
    base = (f'[x]\ncells = ["{FLOP}"]\ncorners = ["tt", "ss"]\nslews = [5, 20]\nheld = false\n'
            f'[[x.less]]\ncorners = ["ss"]\npins = ["{FLOP}/D"]\n')
    table.write_text(base + "slews = [5]\n")
    with pytest.raises(IrisError, match="names its states by 'states' or by 'when'"):
        pincap.load_sample("x", table).plan(FLOP, "ss", spec)
    table.write_text(base + 'slews = [5]\nwhen = "CLK"\n')
    plan = pincap.load_sample("x", table).plan(FLOP, "ss", spec)
    assert plan["CLK"] == {"slews": [5, 20], "held": False}
    assert plan["D"]["slews"] == [5, 20] and all("CLK=1" in point[1] for point in plan["D"]["omit"])
    assert pincap.load_sample("x", table).plan(FLOP, "tt", spec)["D"] == {"slews": [5, 20], "held": False}
    table.write_text(base + 'slews = [20]\nwhen = "CLK"\n')
    with pytest.raises(IrisError, match="Liberty slew of 20 ps is never left out"):
        pincap.load_sample("x", table).plan(FLOP, "ss", spec)
    for garbled, words in (("slews = 5\n", "key 'slews' is 5, not a list of whole picoseconds"),
                           ("slews = [5]\nheld = true\n", "has unknown key 'held'")):
        table.write_text(base + garbled)
        with pytest.raises(IrisError, match=f"sample x, less entry 1:? {words}"):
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
    assert pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])[0] == []
    path = pincap.record_path(build, "tt", FLOP)
    edited(path, lambda data: data.update(code="0" * 64))
    problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])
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


def test_edited_value_is_refused(build, tmp_path):
    path = write_records(build, LATCH, VALUES)
    lib = liberty.write_library([LATCH], "tt", build, tmp_path / "lib.lib", "x")
    assert pins.run(str(lib), "tt", build, fresh=False, cells=[LATCH])[0] == []
    text = path.read_text()
    assert '"total_ff": 0.52,' in text
    path.write_text(text.replace('"total_ff": 0.52,', '"total_ff": 0.65,', 1))
    print(f"one total_ff of {LATCH} D raised from 0.52 to 0.65 fF, the file otherwise intact")
    refusal = f"records {re.escape(str(path))} do not match their digest, so their values were changed"
    with pytest.raises(IrisError, match=refusal):
        pincap.read_records(build, "tt", LATCH)

    # neither the writer nor the pin check takes the edited value
    with pytest.raises(IrisError, match=refusal):
        liberty.write_library([LATCH], "tt", build, tmp_path / "again.lib", "x")
    assert not (tmp_path / "again.lib").exists()
    problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[LATCH])
    print(problems)
    assert re.match(refusal, problems[0])


@pytest.mark.parametrize("name", ["model_card", "osdi"])
def test_changed_kit_file_is_refused(build, tmp_path, monkeypatch, name):
    real = kit.get_kit()
    source = real.model_card("tt") if name == "model_card" else real.osdi
    copy = tmp_path / "kit" / source.name
    copy.parent.mkdir()
    shutil.copyfile(source, copy)
    if name == "model_card":
        monkeypatch.setattr(kit.Kit, "model_card", lambda self, corner: copy)
    else:
        monkeypatch.setattr(kit.Kit, "osdi", property(lambda self: copy))
    write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    lib = liberty.write_library([FLOP], "tt", build, tmp_path / "lib.lib", "x")
    assert pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])[0] == []

    # one byte of the copy changed after the records were written
    content = bytearray(copy.read_bytes())
    content[len(content) // 2] ^= 1
    copy.write_bytes(bytes(content))
    label = pincap.KIT_FILES[name]
    print(f"one byte of the {label} {copy} changed after the records were written")
    refusal = (f"records {re.escape(str(pincap.record_path(build, 'tt', FLOP)))} were measured with "
               f"another version of the {label} {re.escape(str(copy))} .*; run iris pincap again")
    with pytest.raises(IrisError, match=refusal):
        pincap.read_records(build, "tt", FLOP)
    problems, _ = pins.run(str(lib), "tt", build, fresh=False, cells=[FLOP])
    print(problems)
    assert re.match(refusal, problems[0])


def test_changed_or_missing_netlist_is_refused(build):
    path = write_records(build, LATCH, VALUES)
    netlist = build / "netlists" / f"{LATCH}.sp"
    pincap.read_records(build, "tt", LATCH)
    text = netlist.read_text()
    assert "L=2e-08" in text
    netlist.write_text(text.replace("L=2e-08", "L=4e-08", 1))
    print(f"the first device of {netlist} at double length")
    with pytest.raises(IrisError, match=f"records {re.escape(str(path))} were measured with another "
                                        f"version of the cell netlist {re.escape(str(netlist))}"):
        pincap.read_records(build, "tt", LATCH)
    netlist.unlink()
    print(f"{netlist} removed")
    with pytest.raises(IrisError, match=f"the cell netlist {re.escape(str(netlist))}, which is missing"):
        pincap.read_records(build, "tt", LATCH)


def test_unsealed_records_are_refused(build):
    path = write_records(build, LATCH, VALUES)
    edited(path, lambda data: (data.pop("digest"), data.pop("kit")))
    print("the seal taken out, as in a records file written before records were sealed")
    with pytest.raises(IrisError, match=f"records {re.escape(str(path))} are not sealed .*; "
                                        f"run iris pincap again"):
        pincap.read_records(build, "tt", LATCH)


SCAN = "SDFLx1_ASAP7_75t_SL"
LESS_SAMPLE = """[x]
cells = ["SDFLx1_ASAP7_75t_SL"]
corners = ["tt", "ss"]
slews = [5, 10, 20, 40, 80]
held = true

[[x.less]]
corners = ["ss"]
pins = ["SDFLx1_ASAP7_75t_SL/D"]
slews = [80]
{names}
"""


def test_less_entry_leaves_out_states_not_pins(build, tmp_path):
    spec = pincap.cell_spec(SCAN)
    table = tmp_path / "samples.toml"
    by_label = 'states = ["CLK=0 SE=1 SI=0 stored=1", "CLK=1 SE=1 SI=1 stored=0"]'
    for names in (by_label, 'when = "SE"'):
        table.write_text(LESS_SAMPLE.format(names=names))
        sample = pincap.load_sample("x", table)
        plan = sample.plan(SCAN, "ss", spec)
        omitted = plan["D"]["omit"]
        print(f"{names}: {len(omitted)} points left out, first {omitted[0]}")
        assert all(point[2] == 80 for point in omitted)
        assert all("SE=1" in point[1] for point in omitted)
        assert "omit" not in sample.plan(SCAN, "tt", spec)["D"]
        assert "omit" not in plan["SI"]

        # the largest state of D keeps its 80 ps record, every other state of D its other slews
        expected = pincap.expected_records(spec, plan)
        kept = {(edge, state) for pin, edge, state, slew in expected if pin == "D" and slew == 80}
        assert kept and not {(edge, state) for edge, state, _ in omitted} & kept
        decks = pincap.pin_decks(spec, kit.write_netlist(SCAN, build / "netlists"), "D",
                                 pincap.Corner.from_kit("ss", "SL"), plan["D"])
        points = sum(len(deck.meta["slews"]) for deck in decks if deck.meta["instances"][0]["copy"] == "full")
        assert points == sum(1 for key in expected if key[0] == "D")
    assert len(pincap.load_sample("x", table).plan(SCAN, "ss", spec)["D"]["omit"]) == 16


def test_less_entry_that_names_a_whole_pin_or_the_liberty_slew_is_refused(tmp_path):
    spec = pincap.cell_spec(SCAN)
    table = tmp_path / "samples.toml"
    cases = (("", "by 'states' or by 'when'"),
             ('states = ["CLK=0"]\nwhen = "SE"', "by 'states' or by 'when'"),
             ('states = ["CLK=9 SE=1"]', "has no state 'CLK=9 SE=1'"),
             ('when = "SE & !SE"', "leaves out no point"))
    for names, message in cases:
        table.write_text(LESS_SAMPLE.format(names=names))
        print(f"{names!r}: {message}")
        with pytest.raises(IrisError, match=message):
            pincap.load_sample("x", table).plan(SCAN, "ss", spec)
    table.write_text(LESS_SAMPLE.format(names='when = "SE"').replace("slews = [80]", "slews = [20, 80]"))
    with pytest.raises(IrisError, match="Liberty slew of 20 ps is never left out"):
        pincap.load_sample("x", table).plan(SCAN, "ss", spec)


def test_plan_with_a_garbled_omission_is_refused():
    spec = pincap.cell_spec(SCAN)
    for point in (["rise", "CLK=0 SE=1 SI=0 stored=1", 20], ["rise", "nostate", 80], "x",
                  ["up", "CLK=0 SE=1 SI=0 stored=1", 80]):
        plan = pincap.full_plan(spec)
        plan["D"]["omit"] = [point]
        print(point)
        with pytest.raises(IrisError, match="leaves out"):
            pincap.check_plan(spec, plan, "test")


def test_a_missing_or_garbled_charge_curve_is_named(build):
    cases = ((lambda record: record.pop("curve_ff"), "has no charge curve of 20 finite values"),
             (lambda record: record.update(curve_ff=record["curve_ff"][:19]),
              "has no charge curve of 20 finite values"),
             (lambda record: record["curve_ff"].__setitem__(4, float("nan")),
              "has no charge curve of 20 finite values"),
             (lambda record: record["curve_ff"].__setitem__(19, record["window_ff"] * 1.01),
              "not on its ramp-window charge"))
    for change, words in cases:
        path = write_records(build, LATCH, VALUES)
        edited(path, lambda data: change(data["records"][3]))
        with pytest.raises(IrisError, match=words) as caught:
            pincap.read_records(build, "tt", LATCH)
        print(caught.value)
        assert "record " in str(caught.value)

# More slews on a named pin

class Measured(Exception):
    """Raised in place of ngspice, once the decks of a run are known."""


@pytest.fixture
def planned(monkeypatch):
    """The plans that iris pincap hands to characterise, which measures nothing."""
    calls = []

    def characterise(cells, corners, build, workers, progress=None, sample=None, plans=None):
        calls.append({"cells": cells, "corners": corners, "plans": plans})
        return {"records": {}, "decks": 0, "points": 0, "cached": 0, "longer_tails": 0,
                "unsettled": []}

    monkeypatch.setattr(pincap, "characterise", characterise)
    return calls


def test_pins_add_slews_to_the_plan_of_the_records_there(build, capsys, planned):
    ci = {"CLK": {"slews": [20], "held": False}, "D": {"slews": [5, 10, 20, 40, 80], "held": False}}
    write_records(build, LATCH, VALUES, plan=ci)
    status = cli.main(["pincap", "--pins", f"{LATCH}/D", "--slews", "160", "320", "640",
                       "--corner", "tt", "--build", str(build)])
    out = capsys.readouterr().out
    print(out)
    assert status == 0
    assert f"{LATCH} at tt: the plan of its records, with D at 160, 320, 640 ps" in out
    assert planned == [{"cells": [LATCH], "corners": ["tt"], "plans": {("tt", LATCH): {
        "CLK": {"slews": [20], "held": False},
        "D": {"slews": [5, 10, 20, 40, 80, 160, 320, 640], "held": False}}}}]


def test_pins_add_slews_to_the_sample_plan_where_no_records_are(build, capsys, planned):
    other = "DHLx2_ASAP7_75t_L"
    status = cli.main(["pincap", "--pins", f"{other}/CLK", f"{LATCH}/CLK", "--slews", "160",
                       "--corner", "ff", "ss", "--build", str(build)])
    print(capsys.readouterr().out)
    run = pincap.load_sample("run")
    assert status == 0 and planned[0]["cells"] == [other, LATCH]
    for corner in ("ff", "ss"):
        for cell in (other, LATCH):
            plan = planned[0]["plans"][corner, cell]
            sample = run.plan(cell, corner, pincap.cell_spec(cell))
            print(f"{cell} at {corner}: CLK {plan['CLK']}, sample {sample['CLK']}")
            assert plan["CLK"] == {"slews": [5, 10, 20, 40, 80, 160], "held": True}
            assert sample["CLK"] == {"slews": [5, 10, 20, 40, 80], "held": True}
            assert plan["D"] == sample["D"]


def test_slews_of_a_named_pin_reach_its_decks_and_no_other(build, monkeypatch):
    spec = pincap.cell_spec(LATCH)
    sample = pincap.load_sample("ci")
    plain = sample.plan(LATCH, "tt", spec)
    plan = pincap.with_slews(spec, plain, "CLK", [160.0, 640.0], "test")
    assert plain["CLK"]["slews"] == [20] and plan["CLK"]["slews"] == [20, 160, 640]
    runs = []

    def run_decks(decks, *args, **kwargs):
        runs.append({deck.name: deck for deck in decks})
        raise Measured

    monkeypatch.setattr(pincap, "run_decks", run_decks)
    for plans in (None, {("tt", LATCH): plan}):
        with pytest.raises(Measured):
            pincap.characterise([LATCH], ["tt"], build, sample=sample, plans=plans)
    plain, more = runs
    assert sorted(plain) == sorted(more)
    for name, deck in more.items():
        print(f"{name}: {deck.meta['slews']} ps")
        if "/CLK/" in name:
            assert deck.meta["slews"] == [20, 160, 640] and deck.text != plain[name].text
        else:
            assert deck.text == plain[name].text


def test_new_plan_names_the_slews_that_it_leaves_out(build, monkeypatch):
    more = {"CLK": {"slews": [20], "held": False},
            "D": {"slews": [5, 10, 20, 40, 80, 160, 320, 640], "held": False}}
    write_records(build, LATCH, VALUES, plan=more)
    said = []

    def run_decks(*args, **kwargs):
        raise Measured

    monkeypatch.setattr(pincap, "run_decks", run_decks)
    sample = pincap.load_sample("ci")
    with pytest.raises(Measured):
        pincap.characterise([LATCH], ["ff"], build, progress=said.append, sample=sample)
    with pytest.raises(Measured):
        pincap.characterise([LATCH], ["tt"], build, progress=said.append, sample=sample,
                            plans={("tt", LATCH): pincap.with_slews(
                                pincap.cell_spec(LATCH), more, "CLK", [40], "test")})
    assert not any("leaves out" in line for line in said)
    plan = dict(more, D={"slews": [5, 20, 80], "held": False})
    with pytest.raises(Measured):
        pincap.characterise([LATCH], ["tt"], build, progress=said.append, sample=sample,
                            plans={("tt", LATCH): plan})
    print("\n".join(said))
    assert f"{LATCH} at tt: the new plan leaves out D at 10, 40, 160, 320, 640 ps, which the " \
           "records there held" in said


def test_dropped_slews_in_either_direction():
    small = {"CLK": {"slews": [20]}, "D": {"slews": [5, 20]}}
    large = {"CLK": {"slews": [20, 160]}, "D": {"slews": [5, 20]}}
    assert pincap.dropped_slews(large, small) == {"CLK": [160]}
    assert pincap.dropped_slews(small, large) == {}
    assert pincap.dropped_slews({}, large) == {}


def parts_of(records, corner="tt"):
    return {(corner, record["cell"], record["pin"], record["edge"], record["state"], "full",
             record["slew_ps"]): record for record in records}


def test_second_round_decks_of_the_larger_state_in_both_orders(build):
    spec = pincap.cell_spec(LATCH)
    netlist = kit.write_netlist(LATCH, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    plan = {"CLK": {"slews": [20], "held": False}, "D": CI_PLAN["D"]}
    path = write_records(build, LATCH, VALUES, plan=plan)
    records = json.loads(path.read_text())["records"]
    for states in (CLOCK_STATES["CLK"], {"rise": "D=0", "fall": "D=0 stored=1"}):
        changed = [dict(record, curve_ff=list(record["curve_ff"])) for record in records]
        raised(changed, "CLK", states)
        decks = pincap.liberty_state_decks(parts_of(changed), {LATCH: spec}, {LATCH: netlist},
                                           {("tt", LATCH): corner}, {("tt", LATCH): CI_PLAN})
        names = [deck.name for deck in decks]
        print(names)
        assert names == [f"pincap/tt/{LATCH}/CLK/{edge}/{states[edge].replace(' ', ',')}/full/liberty"
                         for edge in pincap.EDGES]
        for deck, edge in zip(decks, pincap.EDGES):
            instance, = deck.meta["instances"]
            assert deck.meta["slews"] == EXTRA and instance["label"] == states[edge]
            assert instance["copy"] == "full" and instance["edge"] == edge

    # a pin with no settled state at 20 ps has no Liberty state to measure
    unsettled = [dict(record, settle_share=0.5) if record["pin"] == "CLK" and record["edge"] == "fall"
                 else record for record in records]
    with pytest.raises(IrisError, match=f"{LATCH}/CLK at tt: no Liberty state to measure at "
                                        r"\[5, 10, 40, 80\] ps \(pin CLK has no fall record"):
        pincap.liberty_state_decks(parts_of(unsettled), {LATCH: spec}, {LATCH: netlist},
                                   {("tt", LATCH): corner}, {("tt", LATCH): CI_PLAN})

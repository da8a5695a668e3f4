import math
import re
from dataclasses import replace
from pathlib import Path

import pytest

from iris import IrisError, cli, grids, pincap, regime, study
from iris.checks import pins
from iris.libraries import read_library
from iris.ladder import Ladder
from conftest import CASES, ROOT

LIB = ROOT / "lib"
CORNERS = ("tt", "ff", "ss")
SHORT_CORNERS = ("ff", "ss")
VALUE_KEYS = ("rise", "fall", "rise_range", "fall_range")


def committed_rows(corner):
    return pincap.read_state_file(pincap.state_path(LIB, corner))


def written_values(corner):
    return read_library(LIB / f"iris_seq_{corner}.lib")


def state_records(rows):
    """Records at the Liberty slew from the rows of a state file, by cell."""
    records = {}
    for row in rows:
        records.setdefault(row["cell"], []).append({
            "cell": row["cell"], "pin": row["pin"], "edge": row["edge"], "state": row["state"],
            "slew_ps": pincap.LIBERTY_SLEW_PS, "total_ff": row["total_ff"],
            "settle_share": 0.001 if row["settled"] == "yes" else 0.5,
            "tail_charges_ff": [[pincap.HORIZON_PS, row["total_ff"]]]})
    return records


def unlisted_values(library, rows, lists):
    """A line for each written value whose state, or a state of the same written value, the
    lists leave out."""
    problems = []
    by_value = {}
    for row in rows:
        by_value.setdefault((row["cell"], row["pin"], row["edge"], f"{row['total_ff']:.6f}"),
                            []).append(row["state"])
    for cell, entries in sorted(library.items()):
        for pin, values in sorted(entries.items()):
            for edge in pincap.EDGES:
                listed = lists.get(f"{cell}/{pin}/{edge}", [])
                least, largest = values[f"{edge}_range"]
                for label, value in (("value", values[edge]), ("range least end", least),
                                     ("range largest end", largest)):
                    states = by_value.get((cell, pin, edge, f"{value:.6f}"))
                    if not states:
                        problems.append(f"{cell}/{pin} {edge} {label} {value:.6f} fF has no "
                                        f"state in the committed file")
                        continue
                    for state in states:
                        if state not in listed:
                            problems.append(f"{cell}/{pin} {edge} {label} {value:.6f} fF is of "
                                            f"state {state}, which the list leaves out")
    return problems


def test_lists_are_those_of_the_committed_files():
    sample = pincap.load_sample("ci")
    lists = {corner: pincap.committed_states(committed_rows(corner)) for corner in CORNERS}
    sources = [pincap.state_path(LIB, corner).relative_to(ROOT) for corner in CORNERS]
    text = pincap.SAMPLES.read_text()
    again = pincap.with_committed_block(text, pincap.committed_block(lists, sources))
    for corner in CORNERS:
        count = sum(len(labels) for labels in lists[corner].values())
        print(f"{corner}: {count} of {len(committed_rows(corner))} states listed")
        assert sample.committed[corner] == lists[corner]
    assert again == text, "iris/samples.toml is stale; run iris states list"
    assert cli.main(["states", "list", "--check"]) == 0

    # a list edited by hand is stale
    edited = text.replace('"D=0 stored=0", ', "", 1)
    assert pincap.with_committed_block(edited, pincap.committed_block(lists, sources)) == text
    assert edited != text


def test_stale_list_is_refused(tmp_path, capsys):
    table = tmp_path / "samples.toml"
    table.write_text(pincap.SAMPLES.read_text().replace('"D=0 stored=0", ', "", 1))
    status = cli.main(["states", "list", "--check", "--samples", str(table)])
    said = capsys.readouterr()
    print(said.err)
    assert status == 2 and "run iris states list" in said.err
    assert cli.main(["states", "list", "--samples", str(table)]) == 0
    assert table.read_text() == pincap.SAMPLES.read_text()


def test_every_committed_value_has_its_state_listed():
    sample = pincap.load_sample("ci")
    for corner in CORNERS:
        library, rows = written_values(corner), committed_rows(corner)
        problems = unlisted_values(library, rows, sample.committed[corner])
        for problem in problems:
            print(f"{corner}: {problem}")
        assert problems == []
        print(f"{corner}: every value of {sum(map(len, library.values()))} pins has its state "
              f"listed")

    # a list without the Liberty state of one pin edge fails by name
    rows = committed_rows("ff")
    lists = {name: list(labels) for name, labels in sample.committed["ff"].items()}
    name = "DLLx1_ASAP7_75t_R/D/rise"
    records = [row for row in rows if f"{row['cell']}/{row['pin']}/{row['edge']}" == name]
    top = max(records, key=lambda row: row["total_ff"])
    lists[name].remove(top["state"])
    problems = unlisted_values(written_values("ff"), rows, lists)
    print("\n".join(problems))
    assert problems and all(problem.startswith("DLLx1_ASAP7_75t_R/D rise") for problem in problems)
    assert f"is of state {top['state']}, which the list leaves out" in problems[0]


def test_committed_states_hold_ties_and_unsettled_near_ties():
    row = lambda state, value, settled="yes": {"cell": "C", "pin": "A", "edge": "rise",
                                               "state": state, "total_ff": value,
                                               "settled": settled}
    rows = [row("s0", 1.0), row("s1", 0.951), row("s2", 0.949), row("s3", 0.5), row("s4", 0.5),
            row("s5", 0.96, "no"), row("s6", 0.2, "no"), row("s7", 0.7)]
    chosen = pincap.committed_states(rows)
    print(chosen)
    assert chosen == {"C/A/rise": ["s0", "s1", "s3", "s4", "s5"]}
    with pytest.raises(IrisError, match="C/A/rise: no state settled at 20 ps"):
        pincap.committed_states([row("s0", 1.0, "no")])


@pytest.mark.parametrize("corner", SHORT_CORNERS)
def test_ci_states_give_the_committed_values(corner):
    sample = pincap.load_sample("ci")
    library, rows = written_values(corner), committed_rows(corner)
    every = state_records(rows)
    measured = {}
    for cell in sample.cells:
        spec = pincap.cell_spec(cell)
        plan = sample.plan(cell, corner, spec)
        keys = {key[:3] for key in pincap.expected_records(spec, plan)
                if key[3] == pincap.LIBERTY_SLEW_PS}
        measured[cell] = [record for record in every[cell]
                          if (record["pin"], record["edge"], record["state"]) in keys]
        print(f"{corner} {cell}: {len(measured[cell])} of {len(every[cell])} states at 20 ps")
        assert len(measured[cell]) < len(every[cell]) or cell == "DLLx1_ASAP7_75t_R"

        # the same Liberty values and ranges as from every state, and as committed
        ours = pincap.liberty_values(measured[cell])
        assert ours == pincap.liberty_values(every[cell])
        for pin, values in library[cell].items():
            for key in VALUE_KEYS:
                written = values[key] if "range" in key else (values[key],)
                found = ours[pin][key] if "range" in key else (ours[pin][key],)
                assert [f"{value:.6f}" for value in found] == [f"{value:.6f}" for value in written]

    # the pin check compares every committed value with the measured states
    assert pins.against_records(library, measured) == []
    compared = 0
    for cell, entries in library.items():
        for pin in entries:
            for key in VALUE_KEYS:
                for end in ((0, 1) if "range" in key else (None,)):
                    changed = {name: {label: dict(values) for label, values in pins_of.items()}
                               for name, pins_of in library.items()}
                    value = changed[cell][pin][key]
                    if end is None:
                        changed[cell][pin][key] = value * 1.01
                    else:
                        changed[cell][pin][key] = tuple(item * (1.01 if number == end else 1)
                                                        for number, item in enumerate(value))
                    problems = pins.against_records(changed, measured)
                    label = key if end is None else f"{key} {('least', 'largest')[end]} end"
                    assert any(problem.startswith(f"{cell}/{pin} {key}") for problem in problems), \
                        f"{cell}/{pin} {label} went unchecked"
                    compared += 1
    print(f"{corner}: the pin check caught a change of each of {compared} committed values")


def test_ci_plans_measure_and_settle_the_listed_states():
    sample = pincap.load_sample("ci")
    assert sample.committed_only == list(SHORT_CORNERS)
    for corner in CORNERS:
        for cell in sample.cells:
            spec = pincap.cell_spec(cell)
            plan = sample.plan(cell, corner, spec)
            for pin, entry in plan.items():
                for edge in pincap.EDGES:
                    listed = sample.committed[corner][f"{cell}/{pin}/{edge}"]
                    assert entry[pincap.SETTLED_STATES][edge] == listed
                    measured = [state.label for state in pincap.states(spec, pin, edge)
                                if pincap.measures(entry, edge, state.label)]
                    if corner == "tt":
                        assert pincap.MEASURED_STATES not in entry
                        assert len(measured) == len(pincap.states(spec, pin, edge))
                    else:
                        assert sorted(measured) == sorted(listed)

    # run and drivers measure and settle every state
    for name in ("run", "drivers"):
        other = pincap.load_sample(name)
        for cell in other.cells:
            for entry in other.plan(cell, "ff", pincap.cell_spec(cell)).values():
                assert pincap.MEASURED_STATES not in entry and pincap.SETTLED_STATES not in entry


def test_plan_refuses_unknown_or_unmeasured_states():
    spec = pincap.cell_spec("DLLx1_ASAP7_75t_R")
    plan = {"CLK": {"slews": [20], "held": False},
            "D": {"slews": [20], "held": False,
                  "states": {"rise": ["CLK=0"], "fall": ["CLK=0"]},
                  "settle": {"rise": ["CLK=0"], "fall": ["CLK=0"]}}}
    assert pincap.check_plan(spec, plan, "test") is plan
    keys = pincap.expected_records(spec, plan)
    print(sorted(keys))
    assert sorted(key for key in keys if key[0] == "D") == [("D", "fall", "CLK=0", 20),
                                                            ("D", "rise", "CLK=0", 20)]
    plan["D"]["settle"]["rise"] = ["CLK=1 stored=0"]
    with pytest.raises(IrisError, match="DLLx1_ASAP7_75t_R/D settles states that it does not"):
        pincap.check_plan(spec, plan, "test")
    plan["D"]["states"]["rise"] = ["CLK=2"]
    with pytest.raises(IrisError, match=re.escape("has states {'rise': ['CLK=2']")):
        pincap.check_plan(spec, plan, "test")


def test_sample_refuses_a_partial_or_wrong_list(tmp_path):
    table = tmp_path / "samples.toml"
    head = ('[x]\ncells = ["DLLx1_ASAP7_75t_R"]\ncorners = ["ff"]\nslews = [20]\nheld = false\n'
            'committed_only = ["ff"]\n')
    table.write_text(head + '[x.committed.ff]\n"DLLx1_ASAP7_75t_R/D/rise" = ["CLK=0"]\n')
    with pytest.raises(IrisError, match="DLLx1_ASAP7_75t_R/CLK/fall has no states .3 pin edges"):
        pincap.load_sample("x", table)
    table.write_text(head + '[x.committed.ff]\n"DLLx1_ASAP7_75t_R/Q/rise" = ["CLK=0"]\n')
    with pytest.raises(IrisError, match="'DLLx1_ASAP7_75t_R/Q/rise' is no CELL/PIN/EDGE"):
        pincap.load_sample("x", table)
    table.write_text(head.replace('["ff"]\n', '["ff"]\n', 1).replace("committed_only = [\"ff\"]",
                                                                     "committed_only = [\"ss\"]"))
    with pytest.raises(IrisError, match="'committed_only' names ss, which has no committed"):
        pincap.load_sample("x", table)
    table.write_text(head + '[x.committed.nokit]\n')
    with pytest.raises(IrisError, match="unknown corner 'nokit'"):
        pincap.load_sample("x", table)


def test_state_file_is_refused_without_its_generator(tmp_path):
    path = tmp_path / "states_ff.csv"
    path.write_text("cell,pin,edge,state,total_ff,settled\nA,B,rise,only,0.1,yes\n")
    with pytest.raises(IrisError, match="lack the line of iris states record"):
        pincap.read_state_file(path)
    text = pincap.state_path(LIB, "ff").read_text()
    assert text.startswith("# Written by iris states record --corner ff ")
    path.write_text(text + "A,B,up,only,0.1,yes\n")
    with pytest.raises(IrisError, match="line 287: 'A,B,up,only,0.1,yes' is garbled"):
        pincap.read_state_file(path)
    with pytest.raises(IrisError, match="make lib writes them"):
        pincap.read_state_file(tmp_path / "states_ss.csv")


def test_unsettled_point_of_an_unlisted_state_keeps_its_first_tail():
    record = {"total_ff": 0.5, "settle_share": 0.2, "tail_ps": 200.0,
              "tail_charges_ff": [[200.0, 0.5]]}
    pincap.check_settled(record, "", "kept", kept=True)
    with pytest.raises(IrisError, match="listed is unsettled .* without a charge at every tail"):
        pincap.check_settled(record, "", "listed")
    with pytest.raises(IrisError, match="kept is unsettled"):
        pincap.check_settled(dict(record, tail_ps=400.0), "", "kept", kept=True)


def test_listed_state_runs_the_longer_tail_and_another_keeps_its_first(build):
    # 10 kohm and 4.7 fF leave 1.10 % to come 200 ps after the ramp, and settle at 400 ps
    cell = "RC47P"
    spec = pincap.CellSpec(cell, ["A"], {})
    corner = pincap.Corner.from_kit("tt")
    deck = pincap.build_deck(spec, CASES / "rc47p.sp", "A", corner, slews_ps=(20,),
                             require_devices=False, copies=("full",))
    parts = {pincap._part_key(deck, record): record
             for record in pincap.records_of(deck, pincap.run_decks([deck], build)[0])}
    plans = {("tt", cell): {"A": {"slews": [20], "held": False,
                                  "settle": {"rise": ["only"], "fall": []}}}}
    counts = pincap.settle(parts, {cell: spec}, {cell: CASES / "rc47p.sp"}, {("tt", cell): corner},
                           build, workers=1, progress=print, require_devices=False, plans=plans)
    found = {key[3]: record for key, record in parts.items()}
    for edge, record in found.items():
        print(f"{edge}: {record['tail_ps']:g} ps, share {record['settle_share']:.4f}")
    assert found["rise"]["tail_ps"] == 400 and pincap.settled(found["rise"]["settle_share"])
    assert found["fall"]["tail_ps"] == 200 and not pincap.settled(found["fall"]["settle_share"])
    assert found["fall"]["tail_charges_ff"] == [[200, found["fall"]["total_ff"]]]
    assert counts["longer"] == 1 and counts["left"] == 1 and counts["decks"] == 1


def test_one_slew_claims_every_method_at_ff_and_ss():
    listed = [line.split()[0].removeprefix("study:").split("/")
              for line in (ROOT / "signoff" / "pending").read_text().splitlines()
              if line.startswith("study:") and line.split()[0].count("/") == 2]
    assert study.REDUCED_SLEWS_PS == (15,)
    for corner in SHORT_CORNERS:
        point = pincap.Corner.from_kit(corner)
        span = point.slew_high - point.slew_low
        claimed = {}
        for item in study.reduced(corner):
            judgement = regime.judge(item.n, item.tau, item.slew_ps / span * 1e-12)
            for method in regime.METHODS:
                if judgement.claimed(method):
                    claimed.setdefault(method, set()).add(judgement.route)
        print(f"{corner}: {len(study.reduced(corner))} points, claimed {claimed}")
        assert len(study.reduced(corner)) == 48
        assert sorted(claimed) == sorted(regime.METHODS)

        # each listed model of the corner is still judged, so the gate can hold it to its row
        for method, route, at in listed:
            if at == corner:
                assert route in claimed.get(method, set()), f"{method}/{route}/{corner}"


def test_slow_slews_only_on_pins_that_a_point_reads_past_80_ps():
    sample = pincap.load_sample("ci")
    for corner in SHORT_CORNERS:
        point = pincap.Corner.from_kit(corner)
        span = point.slew_high - point.slew_low
        reading = set()
        for item in study.reduced(corner):
            route = grids.tau_route(item.tau, item.n)
            t_w = item.slew_ps / span * 1e-12

            # any end load of a fF or so: the end slew is the ladder's
            ladder = Ladder(route.n, route.r, route.c, 1e-15)
            end = ladder.modes.end_slew(t_w, point.slew_low, point.slew_high) * 1e12
            if end > max(pincap.SLEWS_PS):
                reading.add(f"{item.cell}/{item.pin}")
        slow = set()
        for cell in sample.cells:
            plan = sample.plan(cell, corner, pincap.cell_spec(cell))
            slow |= {f"{cell}/{pin}" for pin, entry in plan.items()
                     if set(entry["slews"]) & set(pincap.SLOW_SLEWS_PS)}
        print(f"{corner}: slow slews on {sorted(slow)}, read past 80 ps on {sorted(reading)}")
        assert slow == reading

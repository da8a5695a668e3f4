import itertools
import math
from pathlib import Path

import pytest

from iris import IrisError, kit, pincap
from iris.run import run_deck
from conftest import CASES, write_arc_records, write_constraint_records

FLOP = "DFFHQNx2_ASAP7_75t_R"


def test_flop_clock_has_both_stored_values():
    spec = pincap.cell_spec(FLOP)
    for edge in pincap.EDGES:
        labels = [state.label for state in pincap.states(spec, "CLK", edge)]
        print(f"CLK {edge}: {labels}")
        assert "D=1 stored=0" in labels and "D=1 stored=1" in labels


def test_transparent_latch_has_no_free_stored_value():
    spec = pincap.cell_spec("DLLx1_ASAP7_75t_R")
    labels = [state.label for state in pincap.states(spec, "D", "rise")]
    print(labels)
    assert labels == ["CLK=0", "CLK=1 stored=0", "CLK=1 stored=1"]


def test_conditions():
    assert pincap.evaluate("!CLK", {"CLK": 0})
    assert not pincap.evaluate("CLK & !SE", {"CLK": 1, "SE": 1})
    assert pincap.evaluate("CLK | SE", {"CLK": 0, "SE": 1})
    with pytest.raises(IrisError):
        pincap.evaluate("CLK &", {"CLK": 1})


def test_adjacent_nets_of_flop_data():
    netlist = kit.kit_cell(FLOP)
    nets = pincap.adjacent_nets(netlist, "D")
    print(f"nets held for D: {nets}")
    assert {"12", "16"} <= set(nets)
    assert "D" not in nets and "VDD" not in nets


def record(pin, edge, state, total, slew=20):
    return {"pin": pin, "edge": edge, "state": state, "slew_ps": slew, "total_ff": total,
            "static_ff": total, "miller_ff": 0.0, "settle_share": 0.001}


def test_largest_state_and_range_in_both_orders():
    small, middle, large = 0.45, 0.50, 0.56
    for order in ((small, middle, large), (large, middle, small)):
        records = [record("D", "rise", f"s{i}", value) for i, value in enumerate(order)]
        records += [record("D", "fall", "s0", 0.5), record("D", "rise", "s9", 0.9, slew=40),
                    record("D", "rise", "s8", 0.1, slew=40)]
        values = pincap.liberty_values(records)
        print(order, values)
        assert values["D"] == {"rise": large, "fall": 0.5, "rise_range": (small, large),
                               "fall_range": (0.5, 0.5)}


def test_async_flop_states():
    spec = pincap.cell_spec("DFFASRHQNx1_ASAP7_75t_R")
    rising = [state.label for state in pincap.states(spec, "RESETN", "rise")]
    falling = [state.label for state in pincap.states(spec, "RESETN", "fall")]
    print(f"RESETN rise: {rising}")
    print(f"RESETN fall: {falling}")

    # low RESETN sets both latches before the rise, so nothing is stored of its own
    assert len(rising) == 8 and not any("stored" in label for label in rising)
    assert len(falling) == 12
    assert "CLK=0 D=1 SETN=1 stored=0" in falling and "CLK=0 D=1 SETN=0" in falling
    clock = [state.label for state in pincap.states(spec, "CLK", "rise")]
    assert "D=1 RESETN=1 SETN=1 stored=0" in clock and "D=1 RESETN=0 SETN=1" in clock
    assert len(clock) == 10


def state_labels(spec, pin, edge):
    labels = [state.label for state in pincap.states(spec, pin, edge)]
    print(f"{spec.name}/{pin} {edge}: {len(labels)} states")
    assert len(set(labels)) == len(labels)
    return labels


def test_clock_gate_states():
    spec = pincap.cell_spec("ICGx3_ASAP7_75t_L")

    # the enable latch is open while CLK is low, so a stored value exists only with CLK high
    assert state_labels(spec, "CLK", "rise") == ["ENA=0 SE=0", "ENA=0 SE=1", "ENA=1 SE=0",
                                                 "ENA=1 SE=1"]
    falling = state_labels(spec, "CLK", "fall")
    assert falling == [f"ENA={ena} SE={se} stored={stored}"
                       for ena in (0, 1) for se in (0, 1) for stored in (0, 1)]
    for pin, other in (("ENA", "SE"), ("SE", "ENA")):
        for edge in pincap.EDGES:
            assert state_labels(spec, pin, edge) == [
                f"CLK=0 {other}=0", f"CLK=0 {other}=1", f"CLK=1 {other}=0 stored=0",
                f"CLK=1 {other}=0 stored=1", f"CLK=1 {other}=1 stored=0",
                f"CLK=1 {other}=1 stored=1"]


def test_scan_flop_states():
    spec = pincap.cell_spec("SDFLx1_ASAP7_75t_SL")
    for pin in spec.inputs:
        others = [name for name in spec.inputs if name != pin]
        for edge in pincap.EDGES:
            labels = state_labels(spec, pin, edge)

            # one of the two latches is always opaque, so every level of the others stores 0 and 1
            expected = [" ".join(f"{name}={level}" for name, level in zip(others, levels))
                        + f" stored={stored}"
                        for levels in itertools.product((0, 1), repeat=3) for stored in (0, 1)]
            assert labels == expected


def test_stored_value_is_set_only_on_the_opaque_latch(build):
    spec = pincap.cell_spec("SDFLx1_ASAP7_75t_SL")
    netlist = kit.write_netlist(spec.name, build / "netlists")
    corner = pincap.Corner.from_kit("tt", "SL")
    for state, free in (("CLK=0 SE=0 SI=1 stored=1", "master"), ("CLK=1 SE=0 SI=1 stored=1", "slave")):
        deck = pincap.build_deck(spec, netlist, "D", corner, edges=("rise",), slews_ps=(20,),
                                 copies=("full",), only={"rise": state})
        probes = deck.meta["instances"][0]["probes"]
        print(state, [(probe["latch"], probe["side"], probe["expected"]) for probe in probes])
        for probe in probes:
            wanted = None if probe["latch"] != free else (1 if probe["side"] == "h" else 0)
            assert probe["expected"] == wanted
        assert len(deck.meta["instances"][0]["ic"]) == 2


def test_cell_table_refuses_unknown_keys_and_strange_pins(tmp_path):
    table = tmp_path / "cells.toml"
    good = '[cell.X]\ninputs = ["A"]\noutputs = { Y = "A" }\n'
    table.write_text(good)
    assert pincap.load_cells(table)["X"].outputs == {"Y": "A"}
    for text, message in (
            (good + 'pin_atributes = { A = { clock = true } }\n', "unknown key 'pin_atributes'"),
            (good + 'pin_attributes = { B = { clock = true } }\n', "B, which is no pin"),
            ('[cell.X]\noutputs = { Y = "A" }\n', "cell X lacks key 'inputs'"),
            (good + 'latches = [{ name = "l", open = "A", high = "1", lo = "2" }]\n',
             "cell X, latch 1 has unknown key 'lo'"),
            ('cell.X = 5\n', "is 5, not a table")):
        table.write_text(text)
        with pytest.raises(IrisError, match=message):
            pincap.load_cells(table)


def test_one_deck_a_state_and_held_copies_at_the_liberty_slew_only(build):
    spec = pincap.cell_spec(FLOP)
    netlist = kit.write_netlist(FLOP, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    decks = pincap.pin_decks(spec, netlist, "D", corner, {"slews": [5, 20, 80], "held": True})
    names = [deck.name for deck in decks]
    print("\n".join(names))
    assert len(decks) == 2 * 4 * 2 and len(set(names)) == len(names)
    for deck in decks:
        assert len(deck.meta["instances"]) == 1
        copy = deck.meta["instances"][0]["copy"]
        assert deck.meta["slews"] == ([5, 20, 80] if copy == "full" else [20])
    assert "pincap/tt/DFFHQNx2_ASAP7_75t_R/D/rise/CLK=1,stored=0/held" in names
    decks = pincap.pin_decks(spec, netlist, "D", corner, {"slews": [20], "held": False})
    assert len(decks) == 8 and all(deck.meta["instances"][0]["copy"] == "full" for deck in decks)


def test_missing_edge_fails():
    with pytest.raises(IrisError, match="no fall record"):
        pincap.liberty_values([record("D", "rise", "s0", 0.5)])


def fake_deck(probe_level, expected=None):
    state = pincap.State({"CLK": 0}, 0)
    instances = [{"name": f"{copy[0]}r0", "copy": copy, "edge": "rise", "state": state,
                  "label": state.label,
                  "probes": [{"name": f"s_{copy[0]}r0_slave_h", "latch": "slave", "side": "h",
                              "expected": expected}]}
                 for copy in ("full", "held")]
    # a 25 ps ramp from 10 ps, its charge curve rising evenly to the window charge
    curve = [{"number": step, "time": f"{(10 + 25 * step / 20) * 1e-12:.6g}"}
             for step in range(1, 20)]
    points = [{"t0": "1e-11", "t1": "3.5e-11", "curve": curve}]
    meta = {"cell": FLOP, "pin": "D", "corner": "tt", "vdd": 0.7, "slews": [20],
            "instances": instances, "tail_ps": 200.0, "span": 0.8, "points": points}
    values = {"qt_fr0": -3.9e-16, "qw_fr0": -3.6e-16, "qt_hr0": -3.1e-16, "qw_hr0": -3.1e-16,
              "s_fr0_slave_h": probe_level, "s_hr0_slave_h": probe_level,
              "i0_fr0": 0.0, "imid_fr0": -2e-9, "iend_fr0": -1e-12,
              "i0_hr0": 0.0, "imid_hr0": -1e-9, "iend_hr0": -1e-12}
    values.update({f"qc{step}_fr0": -3.6e-16 * step / 20 for step in range(1, 20)})
    final = {"idc_fr0": 0.0, "idc_hr0": 0.0}
    return pincap.Deck("fake", "", [], [], meta=meta), {"points": {1: values, 2: final}}


def test_storage_band_edges():
    vdd = 0.7
    for level in (0.1 * vdd - 1e-4, 0.9 * vdd + 1e-4, 0.0, vdd):
        deck, result = fake_deck(level)
        records = pincap.records_of(deck, result)
        assert records[0]["total_ff"] == pytest.approx(0.39 / 0.7, rel=1e-9)
    for level in (0.1 * vdd + 1e-4, 0.9 * vdd - 1e-4, 0.35):
        deck, result = fake_deck(level)
        print(f"storage net at {level:.4f} V")
        with pytest.raises(IrisError, match="storage net of slave"):
            pincap.records_of(deck, result)


def test_static_currents_are_taken_out_of_the_charge():
    # 20 ps at a span of 0.8 is a 25 ps ramp; 1 nA before its middle and 3 nA after it
    deck, result = fake_deck(0.0)
    result["points"][1].update(i0_fr0=1e-9, imid_fr0=3e-9 - 2e-9, iend_fr0=3e-9 - 1e-12)
    result["points"][2]["idc_fr0"] = 3e-9
    record = pincap.records_of(deck, result)[0]
    total = -(-3.9e-16 - 1e-9 * 12.5e-12 - 3e-9 * (12.5e-12 + 200e-12)) / 0.7 * 1e15
    window = -(-3.6e-16 - (1e-9 + 3e-9) * 12.5e-12) / 0.7 * 1e15
    print(f"total {record['total_ff']:.6f} fF against {total:.6f}, window {record['window_ff']:.6f} "
          f"against {window:.6f}")
    assert record["total_ff"] == pytest.approx(total, rel=1e-12)
    assert record["window_ff"] == pytest.approx(window, rel=1e-12)
    assert record["start_current_a"] == 1e-9 and record["final_current_a"] == 3e-9

    # the charge curve takes the same currents out: 5 ps into the ramp only the initial one,
    # 20 ps into it 12.5 ps of each
    for step, leakage in ((4, 1e-9 * 5e-12), (16, 1e-9 * 12.5e-12 + 3e-9 * 7.5e-12)):
        expected = -(-3.6e-16 * step / 20 - leakage) / 0.7 * 1e15
        print(f"curve step {step}: {record['curve_ff'][step - 1]:.6f} fF against {expected:.6f}")
        assert record["curve_ff"][step - 1] == pytest.approx(expected, rel=1e-9)
    assert record["curve_ff"][-1] == record["window_ff"]


def test_settle_share_just_inside_and_past_one_percent():
    where = "CELL A rise only at tt, slew 20 ps, full copy"
    charge = 1e-16

    # an excess that falls by e over the last 100 ps brings end * 100 ps more
    for share, expected in ((0.0099, True), (0.0101, False)):
        for sign in (1, -1):
            end = sign * share * charge / 100e-12
            found = pincap.settle_share(math.e * end, end, 100e-12, sign * charge, where)
            print(f"share {share}, sign {sign}: {found:.6f}")
            assert found == pytest.approx(share, rel=1e-9)
            assert pincap.settled(found) is expected

    # an excess that grows, holds or turns over is charged over the whole horizon
    horizon = pincap.HORIZON_PS * 1e-12
    for middle, end in ((1e-12, 2e-12), (2e-12, 2e-12), (-1e-12, 2e-12), (0.0, 2e-12)):
        found = pincap.settle_share(middle, end, 100e-12, charge, where)
        print(f"middle {middle:g} A, end {end:g} A: {found:.6f}")
        assert found == pytest.approx(2e-12 * horizon / charge, rel=1e-12)
    assert pincap.settle_share(1e-9, 0.0, 100e-12, charge, where) == 0.0
    with pytest.raises(IrisError, match=f"{where}: the source delivered no charge"):
        pincap.settle_share(1e-9, 1e-10, 100e-12, 0.0, where)


def passive(cell, case, build):
    spec = pincap.CellSpec(cell, ["A"], {})
    deck = pincap.build_deck(spec, CASES / case, "A", pincap.Corner.from_kit("tt"),
                             slews_ps=(20,), require_devices=False)
    return deck, pincap.merged(pincap.records_of(deck, run_deck(deck, build)))


def settled_passive(cell, case, build):
    """The passive cell through the tail doublings of characterise."""
    spec = pincap.CellSpec(cell, ["A"], {})
    corner = pincap.Corner.from_kit("tt")
    deck = pincap.build_deck(spec, CASES / case, "A", corner, slews_ps=(20,),
                             require_devices=False, copies=("full",))
    parts = {pincap._part_key(deck, record): record
             for record in pincap.records_of(deck, run_deck(deck, build))}
    counts = pincap.settle(parts, {cell: spec}, {cell: CASES / case}, {("tt", cell): corner},
                           build, workers=1, progress=print, require_devices=False)
    return parts, counts


def test_slow_loads_settle_by_doubling_the_tail(build):
    # 10 kohm and 4.5 fF leave 0.90 % to come 200 ps after the ramp, 4.7 fF leave 1.10 %
    parts, counts = settled_passive("RC45P", "rc45p.sp", build)
    for record in parts.values():
        print(f"RC45P {record['edge']}: share {record['settle_share']:.5f} at {record['tail_ps']} ps")
        assert record["tail_ps"] == 200 and 0.0085 < record["settle_share"] < 0.0095
    assert counts["longer"] == 0

    parts, counts = settled_passive("RC47P", "rc47p.sp", build)
    for record in parts.values():
        print(f"RC47P {record['edge']}: share {record['settle_share']:.2e} at {record['tail_ps']} ps, "
              f"{record['total_ff']:.5f} fF")
        assert record["tail_ps"] == 400 and record["settle_share"] < 0.001
        assert record["total_ff"] == pytest.approx(4.7, rel=0.005)
    assert counts["longer"] == 2 and counts["unsettled"] == []


def test_load_that_never_settles_is_named_with_its_charge_at_each_tail(build):
    parts, counts = settled_passive("RC5N", "rc5n.sp", build)
    assert sorted(key[3] for key in counts["unsettled"]) == ["fall", "rise"]
    for key, record in parts.items():
        charges = record["tail_charges_ff"]
        print(f"{key}: share {record['settle_share']:.3f}, charges {charges}")
        assert [tail for tail, _ in charges] == [200, 400, 800, 1600, 3200]
        assert all(first < second for (_, first), (_, second) in zip(charges, charges[1:]))
        pincap.check_settled(record, "", "RC5N")

    # its pin is not written unless it stays more than 3 % under a settled state
    record = dict(next(iter(parts.values())), pin="A", state="only", slew_ps=20)
    with pytest.raises(IrisError, match="RC5N/A .* state only is unsettled at 20 ps"):
        pincap.liberty_values([record])


def test_static_current_of_a_leak_is_not_charge(build):
    # 1 fF beside 1 Mohm: the leak carries 0.7 uA at the end, 0.14 fF worth over the tail
    deck, records = passive("LEAK1MEG", "leak1meg.sp", build)
    for entry in records:
        print(f"{entry['edge']}: total {entry['total_ff']:.5f} fF, window {entry['window_ff']:.5f} fF, "
              f"static {entry['start_current_a']:.3g} A then {entry['final_current_a']:.3g} A")
        assert entry["total_ff"] == pytest.approx(1.0, rel=0.005)
        assert pincap.settled(entry["settle_share"])


def record_at(state, total, share=0.001, tail=200, charges=None):
    entry = {"cell": FLOP, "corner": "tt", "pin": "D", "edge": "rise", "state": state,
             "slew_ps": 20, "total_ff": total, "settle_share": share, "tail_ps": tail}
    if charges is not None:
        entry["tail_charges_ff"] = charges
    return entry


def test_unsettled_state_just_above_and_below_three_percent_under_the_largest():
    fall = [dict(record_at("s0", 0.5), edge="fall")]
    charges = [[200, 0.3], [400, 0.35], [800, 0.4], [1600, 0.45], [3200, 0.50]]
    for unsettled_value, written in ((0.6 * 0.969, True), (0.6 * 0.971, False)):
        for order in (1, -1):
            records = [record_at("s1", 0.6), record_at("s2", 0.4),
                       record_at("s3", unsettled_value, share=0.2, tail=3200, charges=charges)]
            records = records[::order] + fall
            print(f"unsettled {unsettled_value:.4f} fF beside 0.6 fF, order {order}")
            if written:
                values = pincap.liberty_values(records)
                assert values["D"]["rise"] == 0.6 and values["D"]["rise_range"] == (0.4, 0.6)
            else:
                with pytest.raises(IrisError, match="state s3 is unsettled"):
                    pincap.liberty_values(records)


def test_one_femtofarad_reads_one_femtofarad(build):
    deck, records = passive("CAP1F", "cap1f.sp", build)
    for entry in records:
        print(f"{entry['edge']}: total {entry['total_ff']:.5f} fF, window {entry['window_ff']:.5f} fF")
        assert entry["total_ff"] == pytest.approx(1.0, rel=0.005)
        assert entry["window_ff"] == pytest.approx(1.0, rel=0.005)
    assert {entry["edge"] for entry in records} == {"rise", "fall"}


def test_flop_clock_rows_for_each_stored_value(build):
    spec = pincap.cell_spec(FLOP)
    netlist = kit.write_netlist(FLOP, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    deck = pincap.build_deck(spec, netlist, "CLK", corner, slews_ps=(20,), copies=("full",))
    records = pincap.records_of(deck, run_deck(deck, build))
    rise = {entry["state"]: entry["total_ff"] for entry in records if entry["edge"] == "rise"}
    print(rise)
    assert set(rise) == {"D=0 stored=0", "D=0 stored=1", "D=1 stored=0", "D=1 stored=1"}

    # a rising clock that changes the stored value switches QN and draws more charge
    assert rise["D=1 stored=0"] > rise["D=1 stored=1"]


def test_held_copy_pins_the_coupled_net(build):
    deck, records = passive("COUPLED", "coupled.sp", build)
    assert deck.meta["held_nets"] == ["X"]
    for entry in records:
        print(f"{entry['edge']}: total {entry['total_ff']:.5f} fF, static {entry['static_ff']:.5f} fF")

        # free, the two capacitors are in series; held, only the coupling capacitor is seen
        assert entry["total_ff"] == pytest.approx(0.5, rel=0.005)
        assert entry["static_ff"] == pytest.approx(1.0, rel=0.005)
        assert entry["miller_ff"] == pytest.approx(-0.5, rel=0.01)


def test_latch_that_lost_its_value_fails():
    for level, expected in ((0.0, 0), (0.7, 1)):
        deck, result = fake_deck(level, expected)
        pincap.records_of(deck, result)
    for level, expected in ((0.7, 0), (0.0, 1)):
        deck, result = fake_deck(level, expected)
        print(f"stored {expected}, storage net at {level} V")
        with pytest.raises(IrisError, match="lost its stored value"):
            pincap.records_of(deck, result)


def test_ramp_window_of_an_rc_load_matches_the_closed_form(build):
    deck, records = passive("RC10K", "rc10k.sp", build)

    # a ramp of T = 25 ps into 10 kohm and 1 fF leaves the capacitor at k (T - tau (1 - exp(-T/tau)))
    ramp, tau = 25.0, 10.0
    window = (ramp - tau * (1 - math.exp(-ramp / tau))) / ramp
    for entry in records:
        print(f"{entry['edge']}: window {entry['window_ff']:.5f} fF, hand {window:.5f} fF, "
              f"total {entry['total_ff']:.5f} fF")
        assert entry["window_ff"] == pytest.approx(window, rel=0.005)
        assert entry["total_ff"] == pytest.approx(1.0, rel=0.005)


def test_same_pin_renders_the_same_deck(build):
    netlist = kit.write_netlist(FLOP, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    first = pincap.build_deck(pincap.cell_spec(FLOP), netlist, "D", corner)
    second = pincap.build_deck(pincap.cell_spec(FLOP), netlist, "D", corner)
    print(f"deck key {first.key()[:12]}")
    assert first.text == second.text and first.key() == second.key()
    assert "* fr0: full copy, rise, CLK=0 stored=0" in first.text


def test_shunt_to_ground_moves_a_flop_pin_by_under_a_tenth_of_a_percent(build, monkeypatch):
    spec = pincap.cell_spec(FLOP)
    netlist = kit.write_netlist(FLOP, build / "netlists")
    corner = pincap.Corner.from_kit("tt")
    shunted = pincap.OPTIONS
    assert shunted.endswith(" rshunt=1e12")
    values = {}
    for label, options in (("with", shunted), ("without", shunted.replace(" rshunt=1e12", ""))):
        monkeypatch.setattr(pincap, "OPTIONS", options)
        for edge in pincap.EDGES:
            deck = pincap.build_deck(spec, netlist, "D", corner, edges=(edge,), copies=("full",),
                                     slews_ps=(20,), only={edge: "CLK=0 stored=1"},
                                     name=f"shunt/{edge}/{label}")
            values[edge, label] = pincap.records_of(deck, run_deck(deck, build))[0]["total_ff"]
    for edge in pincap.EDGES:
        change = values[edge, "with"] / values[edge, "without"] - 1
        print(f"D {edge}, CLK=0 stored=1: {values[edge, 'with']:.6f} fF with the shunt, "
              f"{values[edge, 'without']:.6f} fF without, {100 * change:+.4f} %")
        assert abs(change) < 1e-3


def test_settled_scan_input_agrees_with_one_run_to_the_last_tail(build):
    # the unselected scan input at ss, whose floating stack keeps drawing current for nanoseconds
    cell, pin, state = "SDFLx1_ASAP7_75t_SL", "SI", "CLK=0 D=0 SE=0 stored=1"
    spec = pincap.cell_spec(cell)
    netlist = kit.write_netlist(cell, build / "netlists")
    corner = pincap.Corner.from_kit("ss", "SL")
    deck = pincap.build_deck(spec, netlist, pin, corner, edges=("rise",), slews_ps=(20,),
                             copies=("full",), only={"rise": state})
    parts = {pincap._part_key(deck, record): record
             for record in pincap.records_of(deck, run_deck(deck, build))}
    pincap.settle(parts, {cell: spec}, {cell: netlist}, {("ss", cell): corner}, build, workers=1,
                  progress=print)
    settled = next(iter(parts.values()))

    # one run of the same deck to the last tail
    longest = pincap.TAIL_PS * 2 ** pincap.TAIL_DOUBLINGS
    deck = pincap.build_deck(spec, netlist, pin, corner, edges=("rise",), slews_ps=(20,),
                             copies=("full",), only={"rise": state}, tail_ps=longest,
                             name="second run")
    single = pincap.records_of(deck, run_deck(deck, build))[0]
    print(f"settled at {settled['tail_ps']} ps: {settled['total_ff']:.5f} fF; one run to "
          f"{longest:g} ps: {single['total_ff']:.5f} fF")
    assert settled["tail_ps"] > pincap.TAIL_PS and pincap.settled(settled["settle_share"])
    assert settled["total_ff"] == pytest.approx(single["total_ff"], rel=0.005)

    # a run twice as long adds less than the settle bound
    deck = pincap.build_deck(spec, netlist, pin, corner, edges=("rise",), slews_ps=(20,),
                             copies=("full",), only={"rise": state}, tail_ps=2 * longest,
                             name="twice the last tail")
    longer = pincap.records_of(deck, run_deck(deck, build))[0]
    print(f"one run to {2 * longest:g} ps: {longer['total_ff']:.5f} fF")
    assert abs(longer["total_ff"] / settled["total_ff"] - 1) < pincap.SETTLE_SHARE


SECOND_ROUND = """[x]
cells = ["DLLx1_ASAP7_75t_R"]
corners = ["tt"]
slews = [20]
held = false
liberty_state_slews = [5, 10, 40, 80]

[[x.more]]
pins = ["DLLx1_ASAP7_75t_R/D"]
slews = [5, 10, 20, 40, 80]
"""


def test_second_round_measures_the_liberty_state_at_its_other_slews(build, tmp_path):
    from iris import liberty
    from iris.checks import pins
    cell = "DLLx1_ASAP7_75t_R"
    table = tmp_path / "samples.toml"
    table.write_text(SECOND_ROUND)
    sample = pincap.load_sample("x", table)
    lines = []
    summary = pincap.characterise([cell], ["tt"], build, workers=2, progress=lines.append,
                                  sample=sample)
    print("\n".join(line for line in lines if "deck " not in line))
    assert "2 decks of the Liberty states at their other slews, 10 points" in lines
    records = pincap.read_records(build, "tt", cell)
    assert records == summary["records"]["tt", cell]

    # the clock's largest state at 20 ps, and it alone, at 5, 10, 40 and 80 ps
    largest = pincap.largest_states(records)["CLK"]
    for edge in pincap.EDGES:
        slews = sorted(record["slew_ps"] for record in records if record["pin"] == "CLK"
                       and record["edge"] == edge and record["state"] == largest[edge]["state"])
        others = {record["slew_ps"] for record in records if record["pin"] == "CLK"
                  and record["edge"] == edge and record["state"] != largest[edge]["state"]}
        print(f"CLK {edge}: {largest[edge]['state']} at {slews} ps, the others at {others} ps")
        assert slews == list(pincap.SLEWS_PS) and others == {20}

    # a library from them and the cell's arc and constraint tables, which the pin check holds
    # to those same records
    write_arc_records(build, cell, "tt")
    write_constraint_records(build, cell, "tt")
    out = liberty.write_library([cell], "tt", build, tmp_path / "iris_seq_tt.lib", "x")
    problems, _ = pins.run(str(out), "tt", build, fresh=False, cells=[cell])
    assert problems == []
    tables, _, _ = pins.read_receivers(out)
    print(f"CLK: {tables[cell]['CLK']}")
    assert sorted(tables[cell]["CLK"]["receiver_capacitance1_fall"]) == [5, 10, 20, 40, 80]

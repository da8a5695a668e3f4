import json
import re
import shutil
from pathlib import Path

import pytest

from iris.run import Deck, Point, RunError, _entry_digest, parse_log, run_deck, run_decks
from conftest import CASES

POINTS = [Point(index, f"point {index}", 100e-12, ["q"]) for index in (1, 2, 3)]


def deck_of(name, inputs=()):
    return Deck(name=name, text=(CASES / name).read_text(), inputs=list(inputs), points=POINTS)


def test_clean_deck_runs_and_is_cached(build):
    deck = deck_of("three_points.sp")
    first = run_deck(deck, build)
    print({index: values["q"] for index, values in first["points"].items()})
    assert not first["cached"]
    assert first["points"][1]["q"] == pytest.approx(-7e-16, rel=1e-3)
    second = run_deck(deck, build)
    assert second["cached"] and second["points"] == first["points"]


def test_non_increasing_pwl_raises_on_point_two_and_caches_nothing(build):
    print("running three points whose second PWL goes back in time")
    with pytest.raises(RunError, match=r"point 2 \(point 2\)"):
        run_deck(deck_of("l1_three_points.sp"), build)
    cached = list((build / "cache").glob("*")) if (build / "cache").exists() else []
    print(f"cache entries after the failure: {cached}")
    assert cached == []


def test_changed_model_file_misses_the_cache(build, tmp_path):
    model = tmp_path / "model.pm"
    model.write_text("* first\n")
    deck = deck_of("three_points.sp", [model])
    key = deck.key()
    model.write_text("* second\n")
    print("model file changed, comparing cache keys")
    assert deck.key() != key


def test_missing_input_fails(tmp_path):
    deck = deck_of("three_points.sp", [tmp_path / "absent.pm"])
    with pytest.raises(RunError, match="absent.pm not found"):
        deck.key()


def log_of(*segments, preamble="", ended=True):
    text = preamble
    for index, body in enumerate(segments, 1):
        text += f"@begin {index}\n{body}"
    return text + ("@end\n" if ended else "")


GOOD = "@point {i} tran1\n@tlast 1E-10\n@meas q -7E-16\n"


def test_short_run_missing_measure_and_garbled_value_fail():
    deck = Deck("synthetic", "", [], POINTS[:1])
    with pytest.raises(RunError, match="stopped at"):
        parse_log(deck, log_of("@point 1 tran1\n@tlast 5E-11\n@meas q 1\n"), "synthetic")
    with pytest.raises(RunError, match="measure q did not parse"):
        parse_log(deck, log_of("@point 1 tran1\n@tlast 1E-10\n"), "synthetic")
    with pytest.raises(RunError, match="unparsed value"):
        parse_log(deck, log_of("@point 1 tran1\n@tlast 1E-10\n@meas q nan(x)\n"), "synthetic")
    with pytest.raises(RunError, match="never started"):
        parse_log(deck, log_of(), "synthetic")
    with pytest.raises(RunError, match="no transient plot"):
        parse_log(deck, log_of("@tlast 1E-10\n@meas q 1\n"), "synthetic")


def test_ac_point_needs_an_ac_plot_that_reached_its_frequency():
    deck = Deck("synthetic", "", [], [Point(1, "1 GHz", 1e9, ["yr"], analysis="ac")])
    good = parse_log(deck, log_of("@point 1 ac1\n@tlast 1E+09\n@meas yr 2E-06\n"), "synthetic")
    print(good)
    assert good == {1: {"yr": 2e-06}}
    with pytest.raises(RunError, match="no ac plot"):
        parse_log(deck, log_of("@point 1 tran1\n@tlast 1E+09\n@meas yr 2E-06\n"), "synthetic")
    with pytest.raises(RunError, match="stopped at 999000000.0 Hz"):
        parse_log(deck, log_of("@point 1 ac1\n@tlast 9.99E+08\n@meas yr 2E-06\n"), "synthetic")


def test_transient_that_stops_early_passes_only_where_the_point_allows_it():
    stopped = ("doAnalyses: TRAN:  Timestep too small; time = 5.2e-08, timestep = 6e-23: trouble "
               "with node \"h1\"\n\ntran simulation(s) aborted\n")
    body = "@point 1 tran1\n" + stopped + "@tlast 5.2E-08\n@meas q -7E-16\n"
    allowed = Deck("synthetic", "", [], [Point(1, "crossings", 1e-7, ["q"], may_stop=True)])
    print(parse_log(allowed, log_of(body), "synthetic"))
    assert parse_log(allowed, log_of(body), "synthetic") == {1: {"q": -7e-16}}
    strict = Deck("synthetic", "", [], [Point(1, "crossings", 1e-7, ["q"])])
    with pytest.raises(RunError, match="Timestep too small"):
        parse_log(strict, log_of(body), "synthetic")
    with pytest.raises(RunError, match="stopped early and gave no last time"):
        parse_log(allowed, log_of("@point 1 tran1\n" + stopped + "@meas q -7E-16\n"), "synthetic")

    # any other complaint in an allowed point still fails it
    with pytest.raises(RunError, match="singular"):
        parse_log(allowed, log_of(body + "Error: singular matrix\n"), "synthetic")


def test_singular_matrix_passes_only_when_gmin_stepping_recovers():
    deck = Deck("synthetic", "", [], POINTS[:1])
    recovered = ("Warning: singular matrix:  check node x1.n_13_1\n\n"
                 "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n")
    values = parse_log(deck, log_of(recovered + GOOD.format(i=1)), "synthetic")
    assert values[1]["q"] == -7e-16
    failed = ("Warning: singular matrix:  check node x1.n_13_1\n\n"
              "Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n")
    with pytest.raises(RunError, match="singular matrix"):
        parse_log(deck, log_of(failed + GOOD.format(i=1)), "synthetic")
    with pytest.raises(RunError, match="Note: gmin stepping failed"):
        parse_log(deck, log_of("Note: gmin stepping failed\n" + GOOD.format(i=1)), "synthetic")


def test_operating_point_reached_by_a_later_method_passes():
    deck = Deck("synthetic", "", [], POINTS[:1])
    source = ("Note: Starting dynamic gmin stepping\nWarning: Dynamic gmin stepping failed\n"
              "Note: Starting true gmin stepping\nWarning: True gmin stepping failed\n"
              "Note: Starting source stepping\nNote: Source stepping completed\n")
    assert parse_log(deck, log_of(source + GOOD.format(i=1)), "synthetic")[1]["q"] == -7e-16
    transient = source.replace("Note: Source stepping completed", "Warning: source stepping failed")
    transient += ("Note: Transient op started\nWarning: singular matrix:  check node x1.n_d_3\n"
                  "Note: Transient op finished successfully\n")
    assert parse_log(deck, log_of(transient + GOOD.format(i=1)), "synthetic")[1]["q"] == -7e-16
    failed = transient.replace("Note: Transient op finished successfully",
                               "Error: Transient op failed, timestep too small")
    with pytest.raises(RunError, match="Dynamic gmin stepping failed"):
        parse_log(deck, log_of(failed + GOOD.format(i=1)), "synthetic")

    # a stepping line in the middle of other output recovers nothing
    stray = "Note: Starting source stepping\nsomething else failed\nNote: Source stepping completed\n"
    with pytest.raises(RunError, match="something else failed"):
        parse_log(deck, log_of(stray + GOOD.format(i=1)), "synthetic")


def test_node_beyond_the_rails_fails_its_point_by_name(build):
    deck = Deck("beyond_rails", (CASES / "beyond_rails.sp").read_text(), [], POINTS[:1])
    print("running a deck whose node sub sits at -0.1 V beside a vdd of 0.7 V")
    with pytest.raises(RunError) as refused:
        run_deck(deck, build)
    print(refused.value)
    assert re.search(r"beyond_rails\.sp: point 1 \(point 1\): node sub sits at -0\.1 V in the "
                     r"initial transient solution, more than 10 % of VDD beyond the rails of 0 "
                     r"and 0\.7 V", str(refused.value))
    assert not (build / "cache").exists() or list((build / "cache").glob("*.json")) == []

    # within 10 % of VDD the same deck runs
    inside = Deck("inside_rails", deck.text.replace("vsub sub 0 -0.1", "vsub sub 0 -0.06"), [],
                  POINTS[:1])
    print(run_deck(inside, build)["points"])


SOLUTION = ("Initial Transient Solution\n--------------------------\n\n"
            "Node                                   Voltage\n----                                   -------\n"
            "vdd                                       0.63\nh0                                           0\n"
            "h1                                {h1}\nvin#branch                         -5.3e+09\n\n\n"
            "No. of Data Rows : 1\n")


def test_operating_point_from_gmin_stepping_is_held_to_the_rails():
    deck = Deck("synthetic", "", [], POINTS[:1])
    stepping = "Note: Starting dynamic gmin stepping\nNote: Dynamic gmin stepping completed\n"
    absurd = stepping + SOLUTION.format(h1="-2.39927e+12") + GOOD.format(i=1)
    print("gmin stepping completed with h1 at -2.4e12 V")
    with pytest.raises(RunError, match=r"synthetic: point 1 \(point 1\): node h1 sits at "
                                       r"-2\.39927e\+12 V"):
        parse_log(deck, log_of(absurd), "synthetic")
    for h1, passes in (("0.692", True), ("0.694", False), ("-0.062", True), ("-0.064", False),
                      ("nan", False)):
        log = log_of(stepping + SOLUTION.format(h1=h1) + GOOD.format(i=1))
        print(f"h1 at {h1} V beside a vdd of 0.63 V")
        if passes:
            assert parse_log(deck, log, "synthetic")[1]["q"] == -7e-16
        else:
            with pytest.raises(RunError, match=f"node h1 sits at {h1} V"):
                parse_log(deck, log, "synthetic")

    # a table that cannot be read fails the point
    for garbled in (SOLUTION.format(h1="-2.4e12 V"), SOLUTION.replace("Node  ", "Nodes "),
                    SOLUTION.format(h1="x")):
        with pytest.raises(RunError, match="garbled initial transient solution"):
            parse_log(deck, log_of(garbled + GOOD.format(i=1)), "synthetic")


def test_only_known_model_card_warnings_pass():
    deck = Deck("synthetic", "", [], POINTS[:1])
    known = ("Warning: Model issue on line 99 :\n  .model nmos_rvt bsimcmg_va type=1 ...\n"
             "unrecognized parameter (version) - ignored\n\n")
    parse_log(deck, log_of(GOOD.format(i=1), preamble=known), "synthetic")
    unknown = known.replace("(version)", "(toxe)")
    with pytest.raises(RunError, match="before the first point"):
        parse_log(deck, log_of(GOOD.format(i=1), preamble=unknown), "synthetic")


def test_missing_ngspice_fails(build, monkeypatch):
    monkeypatch.setattr(shutil, "which", lambda name: None)
    with pytest.raises(RunError, match="ngspice is not on PATH"):
        run_deck(deck_of("three_points.sp"), build)


def test_log_cut_short_is_named_before_a_point():
    deck = Deck("synthetic", "", [], POINTS[:2])
    cut = log_of(GOOD.format(i=1), "@point 2 tran2\nError: tran simulation interrupted\n", ended=False)
    print("reading a log that stops inside point 2, as a full disk leaves it")
    with pytest.raises(RunError, match=r"log ends early, after \d+ lines, inside point 2"):
        parse_log(deck, cut, "synthetic")


# Cache entries

def cached_entry(build):
    deck = deck_of("three_points.sp")
    first = run_deck(deck, build)
    path = build / "cache" / f"{first['key']}.json"
    assert path.is_file() and not first["cached"]
    return deck, first, path


def rejected(build):
    folder = build / "cache" / "rejected"
    return sorted(folder.iterdir()) if folder.is_dir() else []


def test_changed_number_in_a_cache_entry_is_set_aside_and_run_again(build):
    deck, first, path = cached_entry(build)
    text = path.read_text()
    assert '"q": -7e-16' in text
    path.write_text(text.replace('"q": -7e-16', '"q": -9e-16', 1))
    print("one charge of the entry changed, as a stray edit or a bad disk would")
    second = run_deck(deck, build)
    print(second["notes"])
    assert not second["cached"] and second["points"] == first["points"]
    assert len(second["notes"]) == 1
    assert str(path) in second["notes"][0] and deck.name in second["notes"][0]
    assert "does not match its digest" in second["notes"][0]
    assert len(rejected(build)) == 1
    assert run_deck(deck, build)["cached"]


def test_non_finite_values_in_a_cache_entry_are_never_served(build):
    deck, first, path = cached_entry(build)
    for bad in ("NaN", "Infinity", "-Infinity"):
        path.write_text(path.read_text().replace("-7e-16", bad, 1))
        print(f"entry holding {bad}")
        again = run_deck(deck, build)
        assert not again["cached"] and again["points"] == first["points"]
        assert "not a finite number" in again["notes"][0]
    assert len(rejected(build)) == 3


def test_entry_with_a_matching_digest_still_passes_the_log_checks(build):
    deck, first, path = cached_entry(build)
    original = json.loads(path.read_text())
    cases = {
        "measure q is 'abc', not a number": {"1": {"q": "abc"}, "2": original["points"]["2"],
                                             "3": original["points"]["3"]},
        "point 3 (point 3): no values": {"1": original["points"]["1"], "2": original["points"]["2"]},
        "measure q is None": {"1": {}, "2": original["points"]["2"], "3": original["points"]["3"]},
    }
    for says, points in cases.items():
        entry = dict(original, points=points, digest=_entry_digest(original["key"], deck.name, points))
        path.write_text(json.dumps(entry))
        print(f"entry with its digest made afresh: {says}")
        again = run_deck(deck, build)
        assert not again["cached"] and says in again["notes"][0]


def test_truncated_or_garbled_entry_gives_one_line_naming_the_file(build, capsys):
    deck, first, path = cached_entry(build)
    text = path.read_text()
    for label, damaged in (("truncated", text[: len(text) // 2]), ("not JSON", "][")):
        path.write_text(damaged)
        results = run_decks([deck], build, workers=1)
        lines = capsys.readouterr().err.strip().splitlines()
        print(label, lines)
        assert results[0]["points"] == first["points"]
        assert len(lines) == 1 and lines[0].startswith(f"iris: cache entry {path} of deck")
        assert "unreadable" in lines[0] and "running the deck again" in lines[0]


def test_progress_names_each_deck_as_it_finishes(build):
    said = []
    other = (CASES / "three_points.sp").read_text().replace("10p 0 50p", "10p 0 40p")
    decks = [deck_of("three_points.sp"), Deck("other", other, [], POINTS)]
    run_decks(decks, build, workers=2, progress=said.append)
    print(said)
    assert len(said) == 2
    assert {line.split(":")[0].split()[1] for line in said} == {"1/2", "2/2"}
    assert {line.split(":")[0].split()[2] for line in said} == {"three_points.sp", "other"}
    assert all(re.search(r": ran, \d+\.\d s of CPU, \d+\.\d s$", line) for line in said)


# Cache key

def test_key_does_not_depend_on_where_the_clone_lies(tmp_path):
    from iris import pincap
    keys = []
    for place in ("first", "second/deeper"):
        folder = tmp_path / place
        folder.mkdir(parents=True)
        netlist = folder / "cap1f.sp"
        shutil.copy(CASES / "cap1f.sp", netlist)
        deck = pincap.build_deck(pincap.CellSpec("CAP1F", ["A"], {}), netlist, "A",
                                 pincap.Corner.from_kit("tt"), slews_ps=(20,), require_devices=False)
        assert str(netlist.resolve()) in deck.text
        keys.append(deck.key())
    print(f"keys {keys[0][:12]} and {keys[1][:12]}")
    assert keys[0] == keys[1]
    netlist.write_text(netlist.read_text() + "* changed\n")
    assert deck.key() != keys[0]


def test_two_decks_of_one_text_share_one_entry(build):
    deck, first, path = cached_entry(build)
    twin = Deck("macro_b/three_points.sp", deck.text, [], POINTS)
    print(f"deck {twin.name} with the text of {deck.name}, key {twin.key()[:12]}")
    again = run_deck(twin, build)
    print(again["notes"])
    assert again["cached"] and again["points"] == first["points"] and again["notes"] == []
    assert rejected(build) == [] and path.is_file()
    assert json.loads(path.read_text())["name"] == deck.name
    assert run_deck(deck, build)["cached"]

    # an entry of other text under the twin's key is still refused
    original = json.loads(path.read_text())
    other = dict(original, key="0" * 64)
    other["digest"] = _entry_digest(other["key"], other["name"], other["points"])
    path.write_text(json.dumps(other))
    print("entry whose key is of other text")
    refused = run_deck(twin, build)
    print(refused["notes"])
    assert not refused["cached"] and "belongs to deck three_points.sp" in refused["notes"][0]
    assert len(rejected(build)) == 1

    # and so is one whose values were changed
    entry = json.loads(path.read_text())
    assert entry["name"] == twin.name
    entry["points"]["1"]["q"] *= 2
    path.write_text(json.dumps(entry))
    changed = run_deck(deck, build)
    print(changed["notes"])
    assert not changed["cached"] and "does not match its digest" in changed["notes"][0]
    assert len(rejected(build)) == 2


def test_entry_that_is_not_a_table_or_lacks_fields(build):
    deck, first, path = cached_entry(build)
    for damaged, says in (("[1, 2]", "a list, not a table"), ('{"name": "x"}', "fields name")):
        path.write_text(damaged)
        again = run_deck(deck, build)
        print(again["notes"])
        assert not again["cached"] and says in again["notes"][0]

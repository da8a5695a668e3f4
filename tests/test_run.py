import shutil
from pathlib import Path

import pytest

from iris.run import Deck, Point, RunError, parse_log, run_deck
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


def log_of(*segments, preamble=""):
    text = preamble
    for index, body in enumerate(segments, 1):
        text += f"@begin {index}\n{body}"
    return text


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
        parse_log(deck, "", "synthetic")
    with pytest.raises(RunError, match="no transient plot"):
        parse_log(deck, log_of("@tlast 1E-10\n@meas q 1\n"), "synthetic")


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

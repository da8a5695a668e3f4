import functools
import re

import pytest

from iris import IrisError, regime
from iris.checks import common
from iris.checks import study as gate
from test_study_gate import SMALL, LARGE, point

SPEC = common.ACCEPTANCE


def copy_with(tmp_path, section: str, key: str, value: str):
    """A copy of the acceptance figures with one key of one section given as TOML text, or
    left out where value is None."""
    lines = SPEC.read_text().splitlines()
    start = lines.index(f"[{section}]")
    found = next(number for number in range(start + 1, len(lines))
                 if lines[number].split("=")[0].strip() == key)
    if value is None:
        del lines[found]
    else:
        lines[found] = f"{key} = {value}"
    path = tmp_path / f"acceptance_{key}.toml"
    path.write_text("\n".join(lines) + "\n")
    print(f"{path}: [{section}] {key} = {value}")
    return path


# Bounds of the checks

BAD_BOUNDS = ["nan", "inf", "-inf", "-3", "0", "0.0", "true", '"3"']


@pytest.mark.parametrize("section, key", [("effective_capacitance", "error_pct"),
                                          ("effective_capacitance", "error_ff"),
                                          ("pin_capacitance", "kit_median_error_pct")])
@pytest.mark.parametrize("value", BAD_BOUNDS)
def test_bound_that_is_not_finite_and_above_zero_is_refused(tmp_path, section, key, value):
    path = copy_with(tmp_path, section, key, value)
    with pytest.raises(IrisError, match=re.escape(f"{path}: [{section}] {key} is ")):
        common.acceptance(section, key, path)


def test_bound_just_above_zero_is_taken(tmp_path):
    path = copy_with(tmp_path, "effective_capacitance", "error_pct", "1e-9")
    assert common.acceptance("effective_capacitance", "error_pct", path) == 1e-9
    assert common.acceptance("effective_capacitance", "error_pct") == 3.0


@pytest.mark.parametrize("value, error_pct", [("nan", 26.0), ("-3", -0.01)])
def test_gate_stops_on_a_bound_that_is_not_above_zero(tmp_path, monkeypatch, value, error_pct):
    path = copy_with(tmp_path, "effective_capacitance", "error_pct", value)
    monkeypatch.setattr(gate, "acceptance", functools.partial(common.acceptance, path=path))

    # a lumped value that a nan bound let pass and a negative one failed
    direct = 10.0
    row = point(SMALL, direct=direct, admittance=direct, two_term=direct, two_term_moment=direct,
                regime=direct, lumped=direct * (1 + error_pct / 100))
    with pytest.raises(IrisError, match=re.escape(f"[effective_capacitance] error_pct is {value}")):
        gate.judge([row, LARGE])


# alpha and its sweep

@pytest.mark.parametrize("key, value, words", [
    ("alpha", "inf", "alpha is inf"), ("alpha", "nan", "alpha is nan"),
    ("alpha", "-10", "alpha is -10"),
    ("alpha_sweep", "[1, 2, 5, 10, inf]", "alpha_sweep holds inf"),
    ("alpha_sweep", "[1, 2, 5, 10, nan]", "alpha_sweep holds nan"),
    ("alpha_sweep", "[-1, 10]", "alpha_sweep holds -1")])
def test_alpha_that_is_not_finite_and_above_zero_is_refused(tmp_path, key, value, words):
    path = copy_with(tmp_path, "effective_capacitance", key, value)
    with pytest.raises(IrisError, match=re.escape(f"{path}: [effective_capacitance] {words}")):
        regime.figures.__wrapped__(path)


def test_infinite_alpha_in_its_sweep_is_refused(tmp_path):
    path = copy_with(tmp_path, "effective_capacitance", "alpha", "inf")
    text = path.read_text().replace("alpha_sweep = [1, 2, 5, 10, 20, 50, 100]",
                                    "alpha_sweep = [1, 2, 5, 10, 20, 50, 100, inf]")
    path.write_text(text)
    with pytest.raises(IrisError, match=re.escape(f"{path}: [effective_capacitance] alpha is inf")):
        regime.figures.__wrapped__(path)


# Ladder length of the study

def test_segments_come_from_the_acceptance_file():
    assert regime.segments() == (4, 128)


@pytest.mark.parametrize("key, value, words", [
    ("segments_min", "0", "segments_min is 0"), ("segments_min", "-4", "segments_min is -4"),
    ("segments_min", "4.5", "segments_min is 4.5"), ("segments_min", "nan", "segments_min is nan"),
    ("segments_max", "inf", "segments_max is inf"),
    ("segments_max", "true", "segments_max is True"),
    ("segments_max", '"128"', "segments_max is '128'"),
    ("segments_max", None, "segments_max is None"),
    ("segments_max", "3", "segments_min 4 lies above segments_max 3")])
def test_garbled_segments_are_refused(tmp_path, key, value, words):
    path = copy_with(tmp_path, "effective_capacitance", key, value)
    with pytest.raises(IrisError, match=re.escape(f"{path}: [effective_capacitance] {words}")):
        regime.segments.__wrapped__(path)


def test_segments_of_one_length_are_taken(tmp_path):
    path = copy_with(tmp_path, "effective_capacitance", "segments_max", "4")
    assert regime.segments.__wrapped__(path) == (4, 4)

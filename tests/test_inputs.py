import pytest

from iris import cli, pincap
from iris.checks import ladder as ladder_check
from iris.checks import pins

LATCH = "DLLx1_ASAP7_75t_R"

SAMPLE = f"""[x]
cells = ["{LATCH}"]
corners = ["tt"]
slews = [20]
held = false

[[x.more]]
pins = ["{LATCH}/D"]
slews = [5, 20]

[[x.less]]
corners = ["tt"]
pins = ["{LATCH}/D"]
slews = [5]
"""

# one line a key, so that a case swaps a single line
CELL = {
    "inputs": 'inputs = ["CLK", "D"]',
    "clocks": 'clocks = ["CLK"]',
    "outputs": 'outputs = { Q = "IQ", QN = { function = "!IQ" } }',
    "group": 'group = "latch"',
    "group_state": 'group_state = ["IQ", "IQN"]',
    "group_attributes": 'group_attributes = { data_in = "D", enable = "!CLK" }',
    "table": 'table = ["L : - : L"]',
    "internal": 'internal = ["IQ"]',
    "attributes": 'attributes = { dont_use = false, cell_footprint = "dll" }',
    "pin_attributes": 'pin_attributes = { CLK = { clock = true } }',
}
LATCH_FIELDS = {"name": '"latch"', "open": '"!CLK"', "high": '"7"', "low": '"8"', "forced": '"!D"'}


def cell_table(**changed) -> str:
    """The test cell, with whole lines or latch fields given as TOML text in place of the good ones."""
    lines = ["[cell.X]"] + [changed.pop(key, line) for key, line in CELL.items()]
    fields = dict(LATCH_FIELDS, **{key[len("latch_"):]: value for key, value in changed.items()
                                   if key.startswith("latch_")})
    changed = {key: value for key, value in changed.items() if not key.startswith("latch_")}
    latch = ", ".join(f"{key} = {value}" for key, value in fields.items())
    lines.append(changed.pop("latches", f"latches = [{{ {latch} }}]"))
    lines += changed.values()
    return "\n".join(lines) + "\n"


def refused(capsys, status: int) -> str:
    err = capsys.readouterr().err
    print(f"exit {status}, stderr {err!r}")
    lines = err.splitlines()
    assert status == 2 and len(lines) == 1 and lines[0].startswith("iris: ")
    return lines[0]


@pytest.fixture
def no_run(monkeypatch):
    """Fail the test if a command gets as far as measuring anything."""
    def ran(*args, **kwargs):
        raise AssertionError("the command ran although its input should have been refused")

    monkeypatch.setattr(pincap, "characterise", ran)
    monkeypatch.setattr(ladder_check, "run", ran)


# Sample table

SAMPLE_CASES = [
    ("held as a string", ("held = false", 'held = "no"'), "sample x", "held"),
    ("more as a string", (f'held = false\n\n[[x.more]]\npins = ["{LATCH}/D"]\nslews = [5, 20]\n',
                          'held = false\nmore = "x"\n'), "sample x", "more"),
    ("cells as a string", (f'cells = ["{LATCH}"]', f'cells = "{LATCH}"'), "sample x", "cells"),
    ("misspelt held", ("held = false", "held = false\nheld_copies = true"), "sample x",
     "held_copies"),
    ("more slews as a number", ("slews = [5, 20]", "slews = 40"), "sample x, more entry 1",
     "slews"),
    ("misspelt more slews", ("slews = [5, 20]", "slew = [5, 20]"), "sample x, more entry 1",
     "slew"),
    ("misspelt less slews", ("slews = [5]\n", "slew = [5]\n"), "sample x, less entry 1", "slew"),
    ("held in a less entry", ("slews = [5]\n", "slews = [5]\nheld = true\n"),
     "sample x, less entry 1", "held"),
    ("less states as a string", ("slews = [5]\n", 'slews = [5]\nstates = "CLK=0"\n'),
     "sample x, less entry 1", "states"),
    ("less when as a list", ("slews = [5]\n", 'slews = [5]\nwhen = ["CLK"]\n'),
     "sample x, less entry 1", "when"),
    ("slews of a boolean", ("slews = [20]", "slews = [true]"), "sample x", "slews"),
    ("pin without its cell", (f'pins = ["{LATCH}/D"]\nslews = [5, 20]', 'pins = ["D"]\nslews = [5, 20]'),
     "sample x, more entry 1", "pins"),
]


@pytest.mark.parametrize("label, change, entry, key", SAMPLE_CASES,
                         ids=[case[0] for case in SAMPLE_CASES])
def test_garbled_sample_is_refused(tmp_path, monkeypatch, capsys, no_run, label, change, entry, key):
    old, new = change
    assert SAMPLE.count(old) == 1
    table = tmp_path / "samples.toml"
    table.write_text(SAMPLE.replace(old, new))
    monkeypatch.setattr(pincap, "SAMPLES", table)
    print(f"{label}: {new.strip()!r} in place of {old.strip()!r}")
    line = refused(capsys, cli.main(["pincap", "--sample", "x", "--build", str(tmp_path / "build")]))
    assert line.startswith(f"iris: {table}: {entry}") and f"key '{key}'" in line


def test_good_sample_with_states_and_when(tmp_path):
    table = tmp_path / "samples.toml"
    extra = '\nstates = ["CLK=0 stored=1"]\nwhen = "!CLK"\n'
    table.write_text(SAMPLE + extra)
    sample = pincap.load_sample("x", table)
    print(f"less entry read as {sample.less}")
    assert sample.held is False and sample.less[0]["states"] == ["CLK=0 stored=1"]
    assert sample.less[0]["when"] == "!CLK"


def test_project_tables_pass():
    for name in ("run", "ci"):
        sample = pincap.load_sample(name)
        print(f"sample {name}: {len(sample.cells)} cells at {sample.corners}")
    cells = pincap.load_cells()
    print(f"cell table: {', '.join(cells)}")
    assert [name for name, spec in cells.items() if spec.library == "seq"] == list(cells)[:6]
    assert [name for name, spec in cells.items() if spec.library == "drivers"] == [
        "BUFx2_ASAP7_75t_R"]


def test_fault_in_another_sample_is_refused(tmp_path):
    table = tmp_path / "samples.toml"
    table.write_text(SAMPLE + '\n[y]\ncells = []\ncorners = ["tt"]\nslews = [20]\nheld = 1\n')
    print("sample y holds a fault, sample x is asked for")
    with pytest.raises(pincap.IrisError, match=f"{table}: sample y: key 'held' is 1, not true or false"):
        pincap.load_sample("x", table)


# Cell table

CELL_CASES = [
    ("inputs", 'inputs = "CLK D"', "cell X"),
    ("outputs", 'outputs = "IQ"', "cell X"),
    ("outputs", 'outputs = { Q = 1 }', "cell X"),
    ("clocks", 'clocks = "CLK"', "cell X"),
    ("latches", 'latches = { name = "latch" }', "cell X"),
    ("latches", 'latches = ["latch"]', "cell X"),
    ("group", 'group = ["latch"]', "cell X"),
    ("group_state", 'group_state = "IQ IQN"', "cell X"),
    ("group_attributes", 'group_attributes = ["D"]', "cell X"),
    ("group_attributes", 'group_attributes = { data_in = 1 }', "cell X"),
    ("table", 'table = "L : - : L"', "cell X"),
    ("internal", 'internal = "IQ"', "cell X"),
    ("attributes", 'attributes = { dont_use = 1 }', "cell X"),
    ("pin_attributes", 'pin_attributes = { CLK = true }', "cell X"),
    ("latch_name", "1", "cell X, latch 1"),
    ("latch_open", "true", "cell X, latch 1"),
    ("latch_high", "7", "cell X, latch 1"),
    ("latch_low", "[8]", "cell X, latch 1"),
    ("latch_forced", "false", "cell X, latch 1"),
]


@pytest.mark.parametrize("key, value, entry", CELL_CASES,
                         ids=[f"{key}={value}" for key, value, _ in CELL_CASES])
def test_garbled_cell_is_refused(tmp_path, monkeypatch, capsys, key, value, entry):
    table = tmp_path / "cells.toml"
    table.write_text(cell_table())
    assert pincap.load_cells(table)["X"].latches[0].forced == "!D"
    table.write_text(cell_table(**{key: value}))
    monkeypatch.setattr(pincap, "CELL_TABLE", table)
    print(f"{entry}: {key} given as {value}")
    line = refused(capsys, cli.main(["liberty", "--cells", "X", "--build", str(tmp_path / "build"),
                                     "--out", str(tmp_path / "x.lib")]))
    name = key.removeprefix("latch_")
    assert line.startswith(f"iris: {table}: {entry}: key '{name}' is ")
    assert not (tmp_path / "x.lib").exists()


@pytest.mark.parametrize("key, text, entry", [
    ("input", 'input = ["CLK"]', "cell X has unknown key"),
    ("lo", None, "cell X, latch 1 has unknown key"),
    ("cells", None, "the cell table has unknown key"),
])
def test_unknown_cell_key_is_refused(tmp_path, monkeypatch, capsys, key, text, entry):
    table = tmp_path / "cells.toml"
    if key == "lo":
        body = cell_table(latch_lo='"8"')
    elif key == "cells":
        body = cell_table().replace("[cell.X]", "[cells.X]")
    else:
        body = cell_table(extra=text)
    table.write_text(body)
    monkeypatch.setattr(pincap, "CELL_TABLE", table)
    print(f"{entry} '{key}'")
    line = refused(capsys, cli.main(["liberty", "--cells", "X", "--build", str(tmp_path / "build"),
                                     "--out", str(tmp_path / "x.lib")]))
    assert line.startswith(f"iris: {table}: {entry} '{key}'")


# Command line

@pytest.mark.parametrize("workers", ["0", "-3"])
@pytest.mark.parametrize("command", [["pincap", "--sample", "ci"], ["check", "ladder"]],
                         ids=["pincap", "check"])
def test_workers_below_one_are_refused(tmp_path, capsys, no_run, command, workers):
    print(f"iris {' '.join(command)} --workers {workers}")
    line = refused(capsys, cli.main([*command, "--workers", workers,
                                     "--build", str(tmp_path / "build")]))
    assert line == f"iris: --workers {workers}: a run needs at least one worker"


def test_one_worker_is_taken(tmp_path, monkeypatch, capsys):
    taken = []

    def characterise(cells, corners, build, workers, **kwargs):
        taken.append(workers)
        return {"records": {}, "decks": 0, "points": 0, "cached": 0, "longer_tails": 0,
                "unsettled": []}

    monkeypatch.setattr(pincap, "characterise", characterise)
    status = cli.main(["pincap", "--sample", "ci", "--workers", "1", "--build", str(tmp_path)])
    print(f"exit {status}, workers {taken}")
    assert status == 0 and taken == [1]


@pytest.mark.parametrize("what, extra", [("kit", ["--lib", "lib/iris_seq_ff.lib"]),
                                         ("adapter", []), ("ladder", [])])
def test_check_without_a_corner_refuses_one(tmp_path, capsys, no_run, what, extra):
    line = refused(capsys, cli.main(["check", what, "--corner", "ff", *extra,
                                     "--build", str(tmp_path / "build")]))
    assert line.startswith(f"iris: check {what} takes no --corner")
    if what == "kit":
        assert "reads each library's corner from its name" in line


def test_pin_check_takes_its_corner(tmp_path, monkeypatch, capsys):
    corners = []

    def run(lib, corner, build, fresh, **kwargs):
        corners.append(corner)
        return [], {}

    monkeypatch.setattr(pins, "run", run)
    for given in (["--corner", "ff"], []):
        status = cli.main(["check", "pins", *given, "--lib", "lib/iris_seq_ff.lib", "--no-fresh",
                           "--build", str(tmp_path / "build")])
        print(f"check pins {' '.join(given)}: exit {status}, corner {corners[-1]}")
        assert status == 0
    assert corners == ["ff", "tt"]


# More slews on a named pin

PIN = f"{LATCH}/D"
NOT_ABOVE_ZERO = "is not a finite number above zero"
SLEW_CASES = [
    (["--pins", PIN, "--slews", "-20"], f"--pins {PIN}: slew -20.0 ps {NOT_ABOVE_ZERO}"),
    (["--pins", PIN, "--slews", "0"], f"--pins {PIN}: slew 0.0 ps {NOT_ABOVE_ZERO}"),
    (["--pins", PIN, "--slews", "nan"], f"--pins {PIN}: slew nan ps {NOT_ABOVE_ZERO}"),
    (["--pins", PIN, "--slews", "inf"], f"--pins {PIN}: slew inf ps {NOT_ABOVE_ZERO}"),
    (["--pins", PIN, "--slews", "160", "100"], f"--pins {PIN}: slew 100 ps is not one that a plan runs"),
    (["--pins", PIN, "--slews", "1280"], f"--pins {PIN}: slew 1280 ps is not one that a plan runs"),
    (["--pins", f"{LATCH}/Q", "--slews", "160"], f"--pins {LATCH}/Q: {LATCH} has no input Q"),
    (["--pins", "NOCELL_ASAP7_75t_R/D", "--slews", "160"], "cell NOCELL_ASAP7_75t_R is not in"),
    (["--pins", LATCH, "--slews", "160"], f"--pins {LATCH} is not CELL/PIN"),
    (["--pins", PIN, PIN, "--slews", "160"], f"--pins names {PIN} twice"),
    (["--pins", PIN], "--pins and --slews go together"),
    (["--slews", "160"], "--pins and --slews go together"),
    (["--pins", PIN, "--slews", "160", "--cells", LATCH], "give --pins or --cells, not both"),
]


@pytest.mark.parametrize("words, message", SLEW_CASES,
                         ids=[" ".join(words) for words, _ in SLEW_CASES])
def test_more_slews_refused_on_bad_input(tmp_path, capsys, no_run, words, message):
    line = refused(capsys, cli.main(["pincap", *words, "--corner", "tt",
                                     "--build", str(tmp_path / "build")]))
    assert line.startswith(f"iris: {message}")


def test_more_slews_refused_on_records_that_no_reader_takes(build, capsys, no_run):
    from conftest import write_records
    path = write_records(build, LATCH, {"CLK": (0.40, 0.41), "D": (0.52, 0.51)})
    path.write_text(path.read_text().replace('"total_ff": 0.52,', '"total_ff": 0.65,', 1))
    print("one value of the records edited")
    line = refused(capsys, cli.main(["pincap", "--pins", f"{LATCH}/D", "--slews", "160",
                                     "--corner", "tt", "--build", str(build)]))
    assert line.startswith(f"iris: records {path} do not match their digest")


ROUNDED_CASES = [
    (["pincap", "--pins", PIN, "--slews", "1e-999"],
     "pincap: argument --slews: 1e-999 underflows to zero in double precision"),
    (["pincap", "--pins", PIN, "--slews", "20", "1e999"],
     "pincap: argument --slews: 1e999 overflows to infinity in double precision"),
    (["study", "--pins", PIN, "--tau", "1e-999"],
     "study: argument --tau: 1e-999 underflows to zero in double precision"),
    (["study", "--pins", PIN, "--tau", "-1e-999"],
     "study: argument --tau: -1e-999 underflows to zero in double precision"),
    (["study", "--pins", PIN, "--slews", "2.5e-400"],
     "study: argument --slews: 2.5e-400 underflows to zero in double precision"),
]


@pytest.mark.parametrize("words, message", ROUNDED_CASES,
                         ids=[" ".join(words) for words, _ in ROUNDED_CASES])
def test_number_that_double_precision_rounds_away_is_named(tmp_path, capsys, monkeypatch, no_run,
                                                           words, message):
    from iris import study
    monkeypatch.setattr(study, "run", lambda *args, **kwargs: pytest.fail("the study ran"))
    line = refused(capsys, cli.main([*words, "--build", str(tmp_path / "build")]))
    assert line == f"iris: {message}"

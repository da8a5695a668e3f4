"""Pending list"""

import ast
import subprocess
import sys

import pytest

from iris import IrisError, boundary, cli, pending
from iris.checks import path as path_check
from conftest import CASES, ROOT

PENDING = CASES / "pending"

# The file, the line and the key of the one bad row of each case
TYPOS = [("macro_typo", 3, "boundary:shrot/lumped/tt", "macro shrot"),
         ("corner_typo", 3, "boundary:short/lumped/xx", "corner xx"),
         ("path_typo", 3, "paths:driver-stage/tt", "paths:driver_stage/CORNER"),
         ("one_space", 3, "boundary:long/lumped/tt", "three spaces")]


# The reader

def test_every_key_form_of_the_project_and_signoff_is_read():
    rows = pending.read(PENDING / "every_family")
    for row in rows:
        print(f"line {row.number}: {row.family} {row.parts}{' (tool)' if row.tool else ''}")
    assert [row.family for row in rows] == ["cells", "arcs", "pincap", "pincap", "study", "study",
                                            "paths", "bench", "boundary", "boundary", "signoff"]
    assert rows[8].parts == ("long", "two_term_moment", "tt") and not rows[8].tool
    assert rows[9].tool and rows[9].parts == ("signoff", "capacitance")
    assert rows[10].parts == ("iris_cells", "liberty", "ff/present")


def test_a_tool_row_of_an_arc_names_the_arc_whole(tmp_path):
    path = tmp_path / "pending"
    path.write_text("arcs:signoff/DFFASRHQNx1_ASAP7_75t_R/SETN/QN/preset   tool: not simulated\n")
    rows = pending.read(path)
    print(rows[0].parts)
    assert rows[0].tool and rows[0].parts == ("signoff", "DFFASRHQNx1_ASAP7_75t_R", "SETN", "QN",
                                              "preset")


def test_the_committed_list_is_read_whole():
    rows = pending.read()
    print(f"{ROOT / 'signoff' / 'pending'}: {len(rows)} rows")
    assert rows and len(rows) == len([line for line in
                                      (ROOT / "signoff" / "pending").read_text().splitlines()
                                      if line.strip()])


@pytest.mark.parametrize("case,line,key,says", TYPOS)
def test_a_typo_is_refused_with_the_file_line_and_key(case, line, key, says):
    path = PENDING / case
    with pytest.raises(IrisError) as caught:
        pending.read(path)
    print(caught.value)
    assert str(caught.value).startswith(f"pending list {path} line {line}: {key} ")
    assert says in str(caught.value)


@pytest.mark.parametrize("row,says", [
    ("boundry:short/lumped/tt   left out", "neither with a family of the project"),
    ("boundary:short/lumpd/tt   left out", "method lumpd"),
    ("boundary:short/lumped   left out", "boundary:MACRO/METHOD/CORNER"),
    ("boundary:nokit/capacitance   tool: nokit cannot", "TOOL one of"),
    ("boundary:signoff/capacitance   signoff cannot", "begins with tool:"),
    ("study:lumped/lng/tt   misses", "route class lng"),
    ("study:lumpd/long/tt   misses", "method lumpd"),
    ("study:lumped/long   misses", "study:METHOD/ROUTE/CORNER"),
    ("paths:driver_stage/xx   misses", "corner xx"),
    ("arcs:DLLx1_ASAP7_75t_R/CLK/D   not written", "arcs:CELL/RELATED/PIN/TIMING_TYPE"),
    ("arcs:signoff/DLLx1_ASAP7_75t_R/CLK/Q   tool: not simulated", "arcs:TOOL/CELL/RELATED"),
    ("arcs:nokit/DLLx1_ASAP7_75t_R/CLK/Q/falling_edge   tool: no", "TOOL one of"),
    ("cells:   absent", "FAMILY:ITEM"),
    ("cells:DLLx1_ASAP7_75t_R    absent", "three spaces"),
    ("cells:DLLx1_ASAP7_75t_R\tabsent", "three spaces"),
    (" cells:DLLx1_ASAP7_75t_R   absent", "three spaces"),
    ("nokit:liberty:ff   not built", "configuration of signoff"),
    ("bench:load_share   again", "stands twice (line 1 too)")])
def test_a_row_of_no_known_form_is_refused(tmp_path, row, says):
    path = tmp_path / "pending"
    path.write_text(f"bench:load_share   a good row first\n{row}\n")
    with pytest.raises(IrisError, match="line 2: ") as caught:
        pending.read(path)
    print(caught.value)
    assert says in str(caught.value)


def test_a_missing_or_unreadable_list_fails(tmp_path):
    for path, says in ((tmp_path / "absent", "not found"), (tmp_path, "unreadable")):
        with pytest.raises(IrisError, match=says) as caught:
            pending.read(path)
        print(caught.value)
    path = tmp_path / "garbled"
    path.write_bytes(b"cells:DLLx1   \xff\xfe\n")
    with pytest.raises(IrisError, match="unreadable") as caught:
        pending.read(path)
    print(caught.value)


# Every command that reads the list refuses a typo before any other work

def command_words(name: str, path, tmp_path) -> list:
    build, out = tmp_path / "build", tmp_path / "out"
    return {"boundary": ["boundary", "--macros", "short", "--corner", "tt", "--build", str(build),
                         "--out", str(out), "--pending", str(path)],
            "check boundary": ["check", "boundary", "--corner", "tt", "--build", str(build),
                               "--lib-dir", str(out), "--pending", str(path)],
            "check path": ["check", "path", "--corner", "tt", "--build", str(build),
                           "--lib-dir", str(out), "--pending", str(path)],
            "check study": ["check", "study", "--name", "nothing", "--build", str(build),
                            "--pending", str(path)]}[name]


@pytest.mark.parametrize("name", ["boundary", "check boundary", "check path", "check study"])
@pytest.mark.parametrize("case,line,key,says", TYPOS)
def test_every_command_that_reads_the_list_refuses_a_typo_first(tmp_path, monkeypatch, capsys,
                                                                 name, case, line, key, says):
    def refuse(*args, **kwargs):
        raise AssertionError("a run started")

    monkeypatch.setattr(boundary, "characterise", refuse)
    monkeypatch.setattr(path_check, "load_path", refuse)
    path = PENDING / case
    status = cli.main(command_words(name, path, tmp_path))
    said = capsys.readouterr()
    print(f"iris {name} with {case}: status {status}, {said.err.strip() or said.out.strip()}")
    assert status == 2
    assert f"pending list {path} line {line}: {key} " in said.err
    assert not (tmp_path / "build").exists() and not (tmp_path / "out").exists()


# Layout

def test_the_boundary_stage_imports_nothing_from_the_checks():
    tree = ast.parse((ROOT / "iris" / "boundary.py").read_text())
    names = [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import)
             for alias in node.names]
    names += [node.module or "" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)]
    print(f"iris/boundary.py imports {sorted(set(names))}")
    assert not [name for name in names if name.startswith("iris.checks")]

    # nor does anything that it imports
    done = subprocess.run([sys.executable, "-c", "import sys, iris.boundary; print(sorted(name "
                           "for name in sys.modules if name.startswith('iris.checks')))"],
                          cwd=ROOT, capture_output=True, text=True)
    print(f"modules of iris.checks loaded with iris.boundary: {done.stdout.strip()}")
    assert done.returncode == 0 and done.stdout.strip() == "[]"


def test_the_checks_share_the_readers_of_the_package_below():
    from iris import libraries
    from iris.checks import common, study
    assert common.read_library is libraries.read_library
    assert study.SEPARATOR == pending.SEPARATOR == "   "
    print("read_library and the pending list's separator come from the package below")

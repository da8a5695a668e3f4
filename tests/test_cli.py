import pathlib
import subprocess

import pytest

from iris import cli, study
from iris.report import tree_commit
from conftest import write_records

FLOP = "DFFHQNx2_ASAP7_75t_R"


def one_line(capsys) -> str:
    err = capsys.readouterr().err
    print(f"stderr: {err!r}")
    lines = err.splitlines()
    assert len(lines) == 1 and lines[0].startswith("iris: ")
    return lines[0]


def test_build_that_names_a_file(tmp_path, capsys):
    build = tmp_path / "build"
    build.write_text("not a folder\n")
    status = cli.main(["liberty", "--cells", FLOP, "--build", str(build), "--out", str(tmp_path / "x.lib")])
    assert status == 2 and one_line(capsys) == f"iris: --build {build} is a file, not a folder"


def test_output_under_a_file(build, tmp_path, capsys):
    write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    blocker = tmp_path / "lib"
    blocker.write_text("a file where a folder should be\n")
    status = cli.main(["liberty", "--cells", FLOP, "--build", str(build), "--out", str(blocker / "x.lib")])
    line = one_line(capsys)
    assert status == 2 and str(blocker) in line


def test_read_only_output_names_the_path(build, tmp_path, capsys, monkeypatch):
    write_records(build, FLOP, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    original = pathlib.Path.write_text

    # the tests run as root, who may write anywhere, so the refusal is planted
    def refuse(self, *args, **kwargs):
        if self.parent == tmp_path / "lib":
            raise PermissionError(13, "Permission denied", str(self))
        return original(self, *args, **kwargs)

    monkeypatch.setattr(pathlib.Path, "write_text", refuse)
    (tmp_path / "lib").mkdir()
    status = cli.main(["liberty", "--cells", FLOP, "--build", str(build),
                       "--out", str(tmp_path / "lib" / "x.lib")])
    line = one_line(capsys)
    assert status == 2 and line.startswith(f"iris: Permission denied: {tmp_path / 'lib'}/x.lib")


def git(folder, *words):
    subprocess.run(["git", "-c", "user.name=iris", "-c", "user.email=iris@localhost", *words],
                   cwd=folder, check=True, capture_output=True)


def test_report_commit_line_says_when_the_tree_was_changed(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "a.txt").write_text("a\n")
    (tmp_path / "report.md").write_text("old report\n")
    git(tmp_path, "add", "a.txt", "report.md")
    git(tmp_path, "commit", "-q", "-m", "first")
    report = tmp_path / "report.md"
    clean = tree_commit(report, tmp_path)
    print(f"clean: {clean}")
    assert len(clean) >= 7 and "uncommitted" not in clean

    # the report itself is being rewritten, so its own change does not count
    report.write_text("new report\n")
    assert tree_commit(report, tmp_path) == clean
    (tmp_path / "a.txt").write_text("b\n")
    changed = tree_commit(report, tmp_path)
    print(f"changed: {changed}")
    assert changed == f"{clean}, with uncommitted changes in 1 file"


def test_report_outside_a_checkout(tmp_path):
    said = tree_commit(tmp_path / "report.md", tmp_path)
    assert said == "none (the tree is not a git checkout)"


def test_interrupt_gives_one_line(tmp_path, capsys, monkeypatch):
    def interrupted(*args, **kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli.liberty, "write_library", interrupted)
    status = cli.main(["liberty", "--cells", FLOP, "--out", str(tmp_path / "x.lib")])
    assert status == 130 and one_line(capsys).startswith("iris: stopped by SIGINT")


# Parser errors and negative numbers

@pytest.mark.parametrize("words, message", [
    (["study", "--corner", "nokit"], "iris: study: argument --corner: invalid choice: 'nokit'"),
    (["study", "--n", "x"], "iris: study: argument --n: invalid int value: 'x'"),
    (["study", "--tau", "fast"], "iris: study: argument --tau: invalid float value: 'fast'"),
    (["study", "--tau"], "iris: study: argument --tau: expected at least one argument"),
    (["liberty", "--corner", "tt"], "iris: liberty: the following arguments are required: --out"),
    (["pincap", "--what"], "iris: unrecognized arguments: --what"),
    (["nocommand"], "iris: argument command: invalid choice: 'nocommand'"),
    ([], "iris: the following arguments are required: command")])
def test_parser_error_is_one_line(capsys, words, message):
    status = cli.main(words)
    captured = capsys.readouterr()
    print(f"iris {' '.join(words)}: exit {status}, stdout {captured.out!r}, "
          f"stderr {captured.err!r}")
    assert status == 2 and captured.out == "" and captured.err.count("\n") == 1
    assert captured.err.startswith(message)


@pytest.mark.parametrize("option, value, message", [
    ("--tau", "-2e-14", "tau is -2e-14, it must be a finite number above zero"),
    ("--tau", "-1E+3", "tau is -1000.0, it must be a finite number above zero"),
    ("--tau", "-.5", "tau is -0.5, it must be a finite number above zero"),
    ("--tau", "-inf", "tau is -inf, it must be a finite number above zero"),
    ("--slews", "-20", "slew is -20.0, it must be a finite number above zero"),
    ("--n", "-3", "n is -3, it must be a whole number from 4 to 128")])
def test_negative_number_reaches_the_point_check(tmp_path, capsys, monkeypatch, option, value,
                                                 message):
    def ran(*args, **kwargs):
        raise AssertionError("the study ran although its point should have been refused")

    monkeypatch.setattr(study, "run_decks", ran)
    status = cli.main(["study", "--pins", f"{FLOP}/D", option, value, "--build", str(tmp_path)])
    assert status == 2 and one_line(capsys) == f"iris: {message}"


def test_help_still_prints_help(capsys):
    with pytest.raises(SystemExit) as stopped:
        cli.main(["study", "--help"])
    out = capsys.readouterr().out
    print(out.splitlines()[0])
    assert stopped.value.code == 0 and out.startswith("usage: iris study")

import pathlib
import subprocess

from iris import cli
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
    clean = cli._commit(report, tmp_path)
    print(f"clean: {clean}")
    assert len(clean) >= 7 and "uncommitted" not in clean

    # the report itself is being rewritten, so its own change does not count
    report.write_text("new report\n")
    assert cli._commit(report, tmp_path) == clean
    (tmp_path / "a.txt").write_text("b\n")
    changed = cli._commit(report, tmp_path)
    print(f"changed: {changed}")
    assert changed == f"{clean}, with uncommitted changes in 1 file"


def test_report_outside_a_checkout(tmp_path):
    assert cli._commit(tmp_path / "report.md", tmp_path) == "none (the tree is not a git checkout)"


def test_interrupt_gives_one_line(tmp_path, capsys, monkeypatch):
    def interrupted(*args, **kwargs):
        raise KeyboardInterrupt

    monkeypatch.setattr(cli.liberty, "write_library", interrupted)
    status = cli.main(["liberty", "--cells", FLOP, "--out", str(tmp_path / "x.lib")])
    assert status == 130 and one_line(capsys).startswith("iris: stopped by SIGINT")

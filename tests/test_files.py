import errno
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from iris import cli, kit, liberty, run, write_text
from conftest import ROOT, write_records

CELL = "DFFHQNx2_ASAP7_75t_R"
ROUNDS = 40

SCRIPT = """
import json, sys
from pathlib import Path
from iris import kit, write_text

folder = Path(sys.argv[1])
for round in range(int(sys.argv[2])):
    kit.write_netlist("DFFHQNx2_ASAP7_75t_R", folder / "netlists")
    write_text(folder / "records.json", json.dumps({"round": round, "writer": sys.argv[3]}))
print("done")
"""


def interleaved(monkeypatch, other):
    """Make the other writer run between this writer's write and its rename."""
    original = Path.replace
    entered = []

    def replace(self, target):
        if not entered:
            entered.append(self)
            print(f"the other writer runs before {self.name} is renamed")
            other()
        return original(self, target)

    monkeypatch.setattr(Path, "replace", replace)


def test_second_netlist_writer_between_write_and_rename(tmp_path, monkeypatch):
    interleaved(monkeypatch, lambda: kit.write_netlist(CELL, tmp_path))
    path = kit.write_netlist(CELL, tmp_path)
    kit.compare_devices(CELL, path)
    assert not list(tmp_path.glob("*.part"))


def test_second_library_writer_between_write_and_rename(build, tmp_path, monkeypatch):
    write_records(build, CELL, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    out = tmp_path / "lib.lib"
    write = lambda: liberty.write_library([CELL], "tt", build, out, "iris liberty --corner tt")
    interleaved(monkeypatch, write)
    write()
    assert "cell (DFFHQNx2_ASAP7_75t_R)" in out.read_text()
    assert not list(tmp_path.glob("*.part"))


def test_two_processes_write_the_same_netlist_and_records(tmp_path):
    print(f"two processes, {ROUNDS} rounds each")
    runs = [subprocess.Popen([sys.executable, "-c", SCRIPT, str(tmp_path), str(ROUNDS), name],
                             cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
            for name in ("first", "second")]
    for run in runs:
        out, err = run.communicate()
        print(f"exit {run.returncode}: {out.strip()} {err.strip()[-300:]}")
        assert run.returncode == 0
    kit.compare_devices(CELL, tmp_path / "netlists" / f"{CELL}.sp")
    assert json.loads((tmp_path / "records.json").read_text())["round"] == ROUNDS - 1
    assert not list(tmp_path.rglob("*.part"))


def test_write_text_leaves_no_part_file_on_failure(tmp_path):
    target = tmp_path / "missing_folder" / "file.txt"
    try:
        write_text(target, "x")
    except FileNotFoundError as error:
        print(f"failed as it should: {error}")
    else:
        raise AssertionError("a write into a missing folder succeeded")
    assert not list(tmp_path.rglob("*.part"))


# Full disk

NO_SPACE = os.strerror(errno.ENOSPC)


@pytest.fixture(params=["tmpfs", "simulated"])
def full_disk(request, tmp_path, monkeypatch):
    """A folder on a full 64 kB tmpfs, or one whose every write fails as on a full disk.

    Where mounting is refused, the tmpfs case falls back to the simulated disk and says so.
    """
    disk = tmp_path / "disk"
    disk.mkdir()
    if request.param == "tmpfs":
        try:
            mounted = subprocess.run(["mount", "-t", "tmpfs", "-o", "size=64k", "tmpfs", str(disk)],
                                     capture_output=True, text=True)
        except OSError as error:
            mounted = subprocess.CompletedProcess(["mount"], 1, "", str(error))
        if mounted.returncode == 0:
            print(f"64 kB tmpfs mounted on {disk}")
            try:
                (disk / "filler").write_bytes(bytes(256 * 1024))
            except OSError as error:
                print(f"filled: {error}")
            try:
                yield disk
            finally:
                subprocess.run(["umount", str(disk)], check=True)
            return
        print(f"mounting a tmpfs was refused ({mounted.stderr.strip() or mounted.returncode}), "
              f"so a full disk is simulated instead")
    original = Path.write_text

    def full(self, *args, **kwargs):
        if self.is_relative_to(disk):
            raise OSError(errno.ENOSPC, NO_SPACE)
        return original(self, *args, **kwargs)

    monkeypatch.setattr(Path, "write_text", full)
    print(f"every text write under {disk} fails with ENOSPC and no file name, as on a full disk")
    yield disk


def refused_for_space(capsys, status: int, path: Path) -> None:
    err = capsys.readouterr().err
    print(f"exit {status}, stderr {err!r}")
    assert status == 2 and err == f"iris: {NO_SPACE}: {path}\n"
    assert not list(path.parent.glob("*.part"))


def test_full_disk_names_the_netlist(full_disk, capsys):
    status = cli.main(["pincap", "--sample", "ci", "--corner", "tt", "--cells", CELL,
                       "--build", str(full_disk)])
    refused_for_space(capsys, status, full_disk / "netlists" / f"{CELL}.sp")


def test_full_disk_names_the_library(full_disk, build, capsys):
    write_records(build, CELL, {"CLK": (0.47, 0.46), "D": (0.55, 0.56)})
    out = full_disk / "iris_seq_tt.lib"
    status = cli.main(["liberty", "--cells", CELL, "--build", str(build), "--out", str(out)])
    refused_for_space(capsys, status, out)


def test_full_disk_names_the_deck_and_the_cache_entry(full_disk):
    deck = run.Deck(name="pincap/tt/full_disk", text="* full disk\n.end\n", inputs=[],
                    points=[run.Point(1, "only", 1e-9, ["q"])])
    with pytest.raises(OSError) as raised:
        run.run_deck(deck, full_disk)
    said = cli._system_error(raised.value)
    print(f"run_deck: {said}")
    spiceinit = full_disk / "run" / f"worker{os.getpid()}" / ".spiceinit"
    assert said == f"{NO_SPACE}: {spiceinit}"

    entry = full_disk / "cache" / "key.json"
    with pytest.raises(OSError) as raised:
        run.write_entry(entry, deck, "key", {1: {"q": 1.0}})
    said = cli._system_error(raised.value)
    print(f"write_entry: {said}")
    assert said == f"{NO_SPACE}: {entry}"

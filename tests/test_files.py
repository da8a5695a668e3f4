import json
import subprocess
import sys
from pathlib import Path

from iris import kit, liberty, write_text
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

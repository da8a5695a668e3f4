import os
import signal
import subprocess
import sys
import time
from pathlib import Path

from conftest import CASES, ROOT

POLLS = 600
POLL_SECONDS = 0.1

SCRIPT = """
import sys
from pathlib import Path
from iris.run import Deck, Point, Stopped, run_decks

text = Path(sys.argv[1]).read_text()
decks = [Deck(f"slow{number}", text.replace("slow passive", f"slow passive {number}"), [],
              [Point(1, "point 1", 10e-9, ["q"])]) for number in (1, 2)]
try:
    run_decks(decks, Path(sys.argv[2]), workers=2)
except Stopped as error:
    print(f"iris: {error}", file=sys.stderr)
    sys.exit(128 + error.number)
print("finished")
"""


def processes() -> dict:
    """Parent, name and state of every process on the machine."""
    found = {}
    for entry in Path("/proc").iterdir():
        if not entry.name.isdigit():
            continue
        try:
            stat = (entry / "stat").read_text()
        except OSError:
            continue
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        state, parent = stat[stat.rindex(")") + 2:].split()[:2]
        found[int(entry.name)] = (int(parent), name, state)
    return found


def descendants(root: int) -> dict:
    table = processes()
    found, frontier = {}, [root]
    while frontier:
        parent = frontier.pop()
        for pid, (owner, name, state) in table.items():
            if owner == parent and pid not in found:
                found[pid] = name
                frontier.append(pid)
    return found


def alive(pids) -> list:
    table = processes()
    return [pid for pid in pids if pid in table and table[pid][2] != "Z"]


def wait_until(condition) -> bool:
    for _ in range(POLLS):
        if condition():
            return True
        time.sleep(POLL_SECONDS)
    return condition()


def test_sigterm_kills_workers_and_ngspice_and_caches_nothing(build):
    build.mkdir(parents=True)
    run = subprocess.Popen([sys.executable, "-c", SCRIPT, str(CASES / "slow_ladder.sp"), str(build)],
                           cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)
    seen = {}

    def both_running() -> bool:
        seen.update(descendants(run.pid))
        return len(alive([pid for pid, name in seen.items() if name == "ngspice"])) == 2

    try:
        print("waiting for two ngspice runs under the pool")
        assert wait_until(both_running), "the two slow decks never both started"
        print(f"processes under the run: {seen}")

        os.kill(run.pid, signal.SIGTERM)
        assert wait_until(lambda: run.poll() is not None), "the run did not stop"
        err = run.communicate()[1]
        print(f"exit {run.returncode}, stderr {err.strip()!r}")
        assert run.returncode == 128 + signal.SIGTERM
        assert len(err.strip().splitlines()) == 1 and "stopped by SIGTERM" in err

        wait_until(lambda: not alive(seen))
        left = alive(seen)
        print(f"still running: {[(pid, seen[pid]) for pid in left]}")
        assert left == []
        cache = build / "cache"
        assert not cache.exists() or not any(cache.glob("*.json"))
    finally:
        for pid in alive(list(seen) + [run.pid]):
            os.kill(pid, signal.SIGKILL)

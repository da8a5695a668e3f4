"""Chain detector on long ladders"""

import argparse
import resource
import subprocess
import sys
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SEGMENTS = (1_000, 10_000, 100_000)


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def write_ladder(path: Path, segments: int) -> None:
    lines = [f"* ladder of {segments} segments, 100 ohm and 1 fF, into a gate",
             "V1 route_clk_0 0 dc 0.7", "C0 route_clk_0 0 1f"]
    for index in range(1, segments + 1):
        lines.append(f"R{index} route_clk_{index - 1} route_clk_{index} 100")
        lines.append(f"C{index} route_clk_{index} 0 1f")
    lines += [f"MN1 out route_clk_{segments} vss vss nmos_rvt", ".end", ""]
    path.write_text("\n".join(lines))


def main() -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--segments", type=int, nargs="+", default=list(SEGMENTS))
    args = parser.parse_args()
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    print(f"chains benchmark: {' '.join(sys.argv)} at commit {commit}", flush=True)

    rows = []
    with tempfile.TemporaryDirectory(prefix="iris_chains_") as folder:

        # run from the temporary folder, because python -m puts the working folder first on the
        # path and would import a package found there instead of the installed one
        package = subprocess.run([sys.executable, "-c", "import iris; print(iris.__file__)"],
                                 cwd=folder, capture_output=True, text=True, check=True)
        print(f"iris package: {Path(package.stdout.strip()).parent}", flush=True)

        for segments in args.segments:
            path = Path(folder) / f"ladder_{segments}.sp"
            write_ladder(path, segments)
            print(f"wrote {path.name}: {segments} segments, {path.stat().st_size} bytes",
                  flush=True)

            # the command as a user runs it, in a child so its CPU is its own
            command = [sys.executable, "-m", "iris.cli", "chains", str(path)]
            before, started = children_cpu(), time.perf_counter()
            run = subprocess.run(command, cwd=folder, capture_output=True, text=True)
            wall, cpu = time.perf_counter() - started, children_cpu() - before
            expected = (f"route_clk accepted: n {segments}, R 100 ohm, C 1 fF, head route_clk_0, "
                        f"end route_clk_{segments}, sink the gate of MN1")
            if run.returncode != 0 or run.stdout.splitlines() != [expected]:
                print(f"chains benchmark: iris chains {path.name} exited {run.returncode} and "
                      f"printed {(run.stdout + run.stderr).strip()[:400]!r}")
                return 1
            print(f"iris chains {path.name}: {wall:.2f} s wall, {cpu:.2f} s CPU", flush=True)
            rows.append((segments, wall, cpu))

    print("\n| Segments | Wall (s) | CPU (s) | CPU a segment (us) |\n|---|---|---|---|")
    for segments, wall, cpu in rows:
        print(f"| {segments:,} | {wall:.2f} | {cpu:.2f} | {cpu / segments * 1e6:.1f} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())

"""Load models over the design grid against one ngspice ladder run"""

import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

from iris import grids, loads
from iris.ladder import CurveSolution, Ladder
from iris.checks import ladder as ladder_check
from iris.run import run_deck

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark_ladder"
END_LOAD = loads.FixedLoad(0.56e-15, "fixed 0.56 fF")
SPICE_TAU = 1e-11
SPICE_SLEW_PS = 20.0


def children_cpu() -> float:
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def main() -> int:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"ladder benchmark: {' '.join(sys.argv)} at commit {commit}", flush=True)

    # every method at every point of the design grid
    routes = grids.design_routes()
    points = [(route, slew, edge) for route in routes for slew in grids.DESIGN_SLEWS_PS
              for edge in grids.EDGES]
    print(f"design grid: {len(routes)} ladders, {len(points)} points, "
          f"{len(loads.METHODS)} methods", flush=True)
    seconds = {}
    for method in loads.METHODS:
        started = time.process_time()
        for route, slew, edge in points:
            t_w = slew * 1e-12 / 0.8
            loads.estimate(method, route.n, route.r, route.c, t_w, END_LOAD)
        seconds[method] = time.process_time() - started
        print(f"  {method}: {seconds[method]:.3f} s CPU over {len(points)} points", flush=True)
    models = sum(seconds.values())

    # the admittance method with a nonlinear end: one curve integration a point
    curve = ladder_check.end_curve()
    started = time.process_time()
    for route, slew, edge in points:
        t_w = slew * 1e-12 / 0.8
        CurveSolution(Ladder(route.n, route.r, route.c), curve, t_w).charge()
    integration = time.process_time() - started
    print(f"  admittance with a charge curve at its end: {integration:.3f} s CPU over "
          f"{len(points)} points, {integration / len(points) * 1e3:.2f} ms a point, "
          f"{integration / seconds['admittance']:.1f} times the modal admittance", flush=True)

    # one ngspice run of the ladder alone at the largest n, from a fresh folder
    shutil.rmtree(BUILD, ignore_errors=True)
    ladder = ladder_check.case_ladder(max(grids.DESIGN_SEGMENTS), SPICE_TAU)
    deck = ladder_check.transient_deck(ladder, SPICE_SLEW_PS)
    before = children_cpu()
    result = run_deck(deck, BUILD)
    spice = children_cpu() - before
    if result["cached"]:
        print("ladder benchmark: the ngspice deck came from the cache of a fresh folder")
        return 1
    print(f"ngspice: n = {ladder.n}, tau = {SPICE_TAU:g} s, {SPICE_SLEW_PS:g} ps, head charge "
          f"and end crossing: {spice:.3f} s CPU", flush=True)
    print(f"six methods over the design grid: {models:.3f} s CPU, {models / spice:.2f} times one "
          f"ngspice ladder run")
    print(f"curve integration over the design grid: {integration:.3f} s CPU, "
          f"{integration / spice:.2f} times one ngspice ladder run")
    return 0


if __name__ == "__main__":
    sys.exit(main())

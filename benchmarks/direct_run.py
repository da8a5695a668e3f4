"""One direct run in one fixed-step transient and in two"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

from iris import IrisError, grids, kit, pincap, study
from iris.run import Deck, Point, parse_log, spiceinit

ROOT = Path(__file__).resolve().parent.parent
BUILD = ROOT / "build" / "benchmark_direct"
CELL, PIN, CORNER, EDGE = "DFFHQNx2_ASAP7_75t_R", "CLK", "tt", "rise"
N, TAU, SLEW_PS = 100, 1e-11, 15.0
TIME = "/usr/bin/time"


def run(deck: Deck, folder: Path) -> dict:
    """ngspice on one deck under /usr/bin/time, with its points parsed as the runner does."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(deck.osdi))

    # count each transient's time points, which a stopped run does not report by itself
    counted = deck.text.replace('echo "@tlast $&tlast"\n',
                                'echo "@tlast $&tlast"\nlet rows = length(time)\necho "@rows $&rows"\n')
    (folder / "deck.sp").write_text(counted)
    completed = subprocess.run([TIME, "-f", "@usage %M %U %S", "ngspice", "-b", "-o", "deck.log",
                                "deck.sp"], cwd=folder, capture_output=True, text=True)
    usage = re.search(r"@usage (\d+) ([\d.]+) ([\d.]+)", completed.stderr)
    if completed.returncode != 0 or usage is None:
        raise IrisError(f"{folder}: ngspice exited {completed.returncode}: {completed.stderr[-300:]}")
    log = (folder / "deck.log").read_text(errors="replace")
    points = parse_log(deck, log, str(folder / "deck.sp"))
    steps = [int(value) for value in re.findall(r"^@rows (\d+)", log, re.M)]
    return {"points": points, "memory_kb": int(usage.group(1)),
            "cpu_s": float(usage.group(2)) + float(usage.group(3)), "time_points": steps}


def one_transient(deck: Deck) -> Deck:
    """The same deck as one transient at the head's fixed step until the end node crosses,
    where the deck's stop condition ends it."""
    text = deck.text
    start, end = text.index('echo "@begin 1"'), text.index('echo "@begin 2"')
    point = deck.meta["points"][0]
    text = text[:start] + text[end:]
    text = text.replace(f"tran {point['cross_step']} {point['stop']} 0 {point['cross_step']}",
                        f"tran {point['head_step']} {point['stop']} 0 {point['head_step']}")
    marker = 'echo "@point 2 $curplot"\nlet tlast = time[length(time)-1]\necho "@tlast $&tlast"\n'
    text = text.replace(marker, marker + f"meas tran qhead integ i(vin) from={point['t0']} "
                        f"to={point['t1']}\necho \"@meas qhead $&qhead\"\n")
    cross = deck.points[1]
    return Deck(deck.name + "/one", text, deck.inputs,
                [Point(2, cross.label, cross.stop, [*cross.measures, "qhead"])], osdi=deck.osdi)


def halved(deck: Deck) -> Deck:
    """The two-transient deck with the second transient at half its step."""
    point = deck.meta["points"][0]
    half = f"{float(point['cross_step']) / 2:.6g}"
    text = deck.text.replace(f"tran {point['cross_step']} {point['stop']} 0 {point['cross_step']}",
                             f"tran {half} {point['stop']} 0 {half}")
    return Deck(deck.name + "/half", text, deck.inputs, deck.points, osdi=deck.osdi, meta=deck.meta)


def main() -> int:
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip()
    print(f"direct-run benchmark: {' '.join(sys.argv)} at commit {commit}", flush=True)
    print(f"point: {CELL} {PIN} {EDGE} at {CORNER}, n = {N}, tau = {TAU:g} s, {SLEW_PS:g} ps",
          flush=True)
    shutil.rmtree(BUILD, ignore_errors=True)

    # the study's own deck for the point
    records = pincap.read_records(ROOT / "build", CORNER, CELL)
    corner = pincap.Corner.from_kit(CORNER, kit.flavour_of(CELL))
    group = study.Group(CELL, PIN, CORNER, EDGE, N, TAU, [SLEW_PS])
    group.state = study.sink_state(records, PIN, EDGE)
    load = study.end_load(records, PIN, EDGE, group.state)
    route = grids.tau_route(TAU, N)
    t_w = SLEW_PS / (corner.slew_high - corner.slew_low) * 1e-12
    estimates = study._estimates(route, t_w, load, corner.slew_low, corner.slew_high,
                                 keep_going=False)
    stop = study.cross_stop(estimates["admittance"].load, route, t_w)
    netlist = kit.write_netlist(CELL, BUILD / "netlists")
    deck = study.direct_deck(group, netlist, corner, [stop])
    vdd = corner.vdd

    # three forms, one after another
    forms = [("two transients", deck), ("one fixed-step transient", one_transient(deck)),
             ("two transients, second at half its step", halved(deck))]
    end = f"tx{N}"
    figures = []
    for label, form in forms:
        print(f"running: {label}", flush=True)
        result = run(form, BUILD / re.sub(r"\W+", "_", label))
        values = {key: value for point in result["points"].values() for key, value in point.items()}
        figures.append((label, result, -values["qhead"] / vdd * 1e15,
                        (values[end] - pincap.START_PS * 1e-12) * 1e12))
    print("| Form | Time points | CPU (s) | Peak memory (kB) | C_eff (fF) | End crossing (ps) |")
    print("|---|---|---|---|---|---|")
    for label, result, charge, crossing in figures:
        print(f"| {label} | {sum(result['time_points'])} | {result['cpu_s']:.1f} "
              f"| {result['memory_kb']} | {charge:.5f} | {crossing:.3f} |")
    moved = abs(figures[2][3] / figures[0][3] - 1)
    print(f"end crossing moved by {100 * moved:.4f} % at half the step (must be under 0.1 %)")
    return 0 if moved < 1e-3 else 1


if __name__ == "__main__":
    try:
        sys.exit(main())
    except IrisError as error:
        print(f"direct-run benchmark: FAIL {error}", file=sys.stderr, flush=True)
        sys.exit(1)

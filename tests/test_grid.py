import json
import shutil
import subprocess

import pytest

from conftest import ROOT, write_records
from iris import IrisError, cli, figures, regime, study
from iris.checks import study as gate
from iris.run import read_usage

LATCH = "DLLx1_ASAP7_75t_R"
CELLS = ["DFFHQNx2_ASAP7_75t_R", LATCH, "DHLx2_ASAP7_75t_L", "ICGx3_ASAP7_75t_L",
         "SDFLx1_ASAP7_75t_SL", "DFFASRHQNx1_ASAP7_75t_R"]


def row_of(n, tau, t_w_ps, values, direct=1.0, corner="tt"):
    """A study row that the gate reads, each method at its given C_eff."""
    judgement = regime.judge(n, tau, t_w_ps * 1e-12)
    methods = {method: {"c_eff_ff": values.get(method, direct), "claimed": judgement.claimed(method),
                        "chain_claimed": method in judgement.chain_claims,
                        "error_pct": 100 * (values.get(method, direct) - direct) / direct,
                        "nodes": {}}
               for method in regime.METHODS}
    return {"cell": LATCH, "pin": "D", "corner": corner, "edge": "rise", "state": "CLK=0",
            "n": n, "tau": tau, "slew_ps": 0.8 * t_w_ps, "t_w_ps": t_w_ps, "direct_ff": direct,
            "kappa": judgement.kappa, "route": judgement.route, "methods": methods, "nodes": {}}


def claims_at(table, alpha, column="paper"):
    return {method for method, counts in table[alpha].items() if counts[column][0]}


def test_design_grid_and_reduced_slice_counts():
    grid = study.design_grid(["tt", "ff", "ss"], CELLS)
    decks = study.group_points(grid)
    print(f"design grid: {len(grid)} points in {len(decks)} decks, "
          f"{study.cpu_estimate(grid) / 3600:.2f} CPU hours estimated")
    assert len(grid) == 34272 and len(decks) == 8568
    for corner in ("ff", "ss"):
        points = study.slice_points(corner)
        assert len(points) == 48 and {point.corner for point in points} == {corner}
        assert len(study.group_points(points)) == 48
    assert len(study.slice_points("tt")) == 648


@pytest.mark.parametrize("route", ["M9/20", "M2/x", "M2", "M2/-5"])
def test_route_refused_naming_it(route):
    with pytest.raises(IrisError, match=f"route '{route}' is not LAYER/LENGTH"):
        study.route_of(route, 4, 1e-13)


def test_sweep_on_each_side_of_both_boundaries_at_two_alphas():
    # t_w = 20 ps: step 0.1 ps, so small below 1e-13/alpha s and large above alpha * 20 ps
    t_w_ps, n = 20.0, 4
    for alpha, small_edge, large_edge in ((1.0, 1e-13, 2e-11), (100.0, 1e-15, 2e-9)):
        for tau, expected in ((small_edge * (1 - 1e-6), "small"), (small_edge * (1 + 1e-6), "same"),
                              (large_edge * (1 - 1e-6), "same"), (large_edge * (1 + 1e-6), "large")):
            table = gate.sweep_table([row_of(n, tau, t_w_ps, {})])
            found = claims_at(table, alpha)
            print(f"alpha {alpha:g}, tau {tau:.7g} s: claims {sorted(found)}")
            assert found == set(regime.CLAIMS[expected])


def test_sweep_counts_misses_and_the_regime_method_follows_alpha():
    # lumped 5 % high; at alpha = 1 the point is small, at alpha = 100 same order
    row = row_of(24, 2e-15, 20.0, {"lumped": 2.1, "two_term": 2.08}, direct=2.0)
    table = gate.sweep_table([row])
    assert table[1.0]["lumped"]["paper"] == [1, 1]
    assert table[1.0]["regime"]["paper"] == [1, 1]
    assert table[100.0]["lumped"]["paper"] == [0, 0]
    assert table[100.0]["regime"]["paper"] == [1, 0]

    # the chain's own constant 24 * 25 / 2 * 2e-15 s = 6e-13 s is same order at alpha = 1
    assert table[1.0]["lumped"]["chain"] == [0, 0]
    assert table[1.0]["regime"]["chain"] == [1, 0]


def test_sweep_refuses_a_row_without_its_ramp():
    row = row_of(24, 2e-15, 20.0, {})
    del row["t_w_ps"]
    with pytest.raises(IrisError, match="t_w_ps is None"):
        gate.sweep_table([row])


def grid_rows(lumped_points, two_term_points):
    """Rows where lumped has a value in lumped_points of them and two_term in the others."""
    rows = []
    for number in range(lumped_points + two_term_points):
        row = row_of(6, 1e-15, 20.0, {"lumped": 1.05, "two_term": 0.995})
        row["methods"]["lumped" if number >= lumped_points else "two_term"]["c_eff_ff"] = None
        rows.append(row)
    return rows


@pytest.mark.parametrize("lumped, two_term", [(3, 1), (1, 3)])
def test_histogram_of_two_methods_with_unequal_counts(lumped, two_term):
    for rows in (grid_rows(lumped, two_term), list(reversed(grid_rows(lumped, two_term)))):
        counts = figures.ceff_counts(rows, "tt")["methods"]
        high, low = figures.bin_of(5.0), figures.bin_of(-0.5)
        print(f"lumped {counts['lumped'][6]}, two_term {counts['two_term'][6]}")
        assert counts["lumped"][6]["claimed"][high] == lumped
        assert counts["lumped"][6]["no_value"] == two_term
        assert counts["two_term"][6]["claimed"][low] == two_term
        assert counts["two_term"][6]["no_value"] == lumped
        assert sum(counts["two_node"][6]["claimed"]) == 0
        assert sum(counts["two_node"][6]["other"]) == lumped + two_term


def test_bins_on_their_edges():
    assert figures.bin_of(-31) == 0 and figures.bin_of(-30) == 1
    assert figures.bin_of(0.0) == 5 and figures.bin_of(101) == len(figures.EDGES_PCT)
    assert [figures.bin_labels()[place] for place in figures.BAND] == ["-3 to -1", "1 to 3"]
    with pytest.raises(IrisError, match="nan"):
        figures.bin_of(float("nan"))


def test_figure_without_points_fails_naming_it(tmp_path):
    rows = grid_rows(2, 1)
    paths = figures.draw_all(rows, ["tt"], tmp_path, "test rows", "grid")
    for path in paths:
        print(f"drew {path}, {path.stat().st_size} bytes")
        assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
        assert figures.source_of(path) == "test rows"
    (tmp_path / "blank.png").write_bytes(b"\x89PNG\r\n\x1a\n")
    with pytest.raises(IrisError, match="blank.png is unreadable"):
        figures.source_of(tmp_path / "blank.png")
    with pytest.raises(IrisError, match="figure grid_ceff_ss.png has no points at ss"):
        figures.draw_ceff(rows, "ss", tmp_path / "grid_ceff_ss.png", "test rows")
    with pytest.raises(IrisError, match="figure grid_crossing_ff.png has no points at ff"):
        figures.draw_crossing(rows, "ff", tmp_path / "grid_crossing_ff.png", "test rows")


def pending_copy(tmp_path, rows):
    path = tmp_path / "pending"
    path.write_text("".join(f"{row}\n" for row in rows))
    return path


def test_release_refused_with_a_pending_row(tmp_path):
    pending = pending_copy(tmp_path, ["study:lumped/long/tt   misses at 36 of 36 claimed points"])
    done = subprocess.run(["make", "--no-print-directory", "release", f"PENDING={pending}"],
                          cwd=ROOT, capture_output=True, text=True, timeout=300)
    print(done.stdout + done.stderr)
    assert done.returncode != 0
    assert "release refused" in done.stdout and "study:lumped/long/tt" in done.stdout
    assert "=== stage pincap" not in done.stdout


def test_release_check_passes_an_empty_list_and_refuses_a_missing_one(tmp_path):
    empty = pending_copy(tmp_path, [])
    done = subprocess.run([ROOT / "tools" / "release", "check", empty], capture_output=True,
                          text=True)
    assert done.returncode == 0 and "is empty" in done.stdout
    done = subprocess.run([ROOT / "tools" / "release", "check", tmp_path / "none"],
                          capture_output=True, text=True)
    print(done.stdout)
    assert done.returncode == 1 and "cannot be read" in done.stdout


def test_garbled_cache_entry_in_a_resumed_grid_is_run_again(build, capsys):
    write_records(build, LATCH, {"CLK": (0.5, 0.5), "D": (0.56, 0.55)})
    command = ["study", "--grid", "--cells", LATCH, "--pins", f"{LATCH}/D", "--corner", "tt",
               "--n", "4", "--edges", "rise", "--slews", "20", "80", "--build", str(build),
               "--workers", "2"]
    assert cli.main(command) == 0
    first = json.loads(study.result_path(build, "grid").read_text())["rows"]
    out = capsys.readouterr().out
    print(out)
    assert "design grid: 14 decks, 28 points" in out and "CPU hours" in out
    assert "28 points, 0 failed" in out
    assert len(first) == 28 and not any("failed" in row for row in first)

    # garble one entry, as a stop in the middle of a write would leave it
    entry = sorted((build / "cache").glob("*.json"))[0]
    entry.write_text(entry.read_text()[:40])
    assert cli.main(command) == 0
    captured = capsys.readouterr()
    print(captured.err)
    assert "is unreadable" in captured.err and "running the deck again" in captured.err
    assert "13 of 14" not in captured.out
    assert json.loads(study.result_path(build, "grid").read_text())["rows"] == first
    usage = read_usage(build)
    assert [row["how"] for row in usage].count("ran") == 15
    assert [row["how"] for row in usage].count("set aside") == 1
    assert all(row["cpu_s"] > 0 for row in usage if row["how"] == "ran")


def test_usage_line_garbled_fails(tmp_path):
    (tmp_path / "usage.jsonl").write_text('{"deck": "a", "how": "ran", "wall_s": 1, '
                                          '"cpu_s": 1, "peak_kb": 1}\n{"deck": "b", "how"\n')
    with pytest.raises(IrisError, match="line 2 is garbled"):
        read_usage(tmp_path)
    with pytest.raises(OSError):
        read_usage(tmp_path / "none")


def test_study_command_needs_one_set(build):
    assert cli.main(["study", "--build", str(build)]) == 2
    assert cli.main(["study", "--slice", "--pins", f"{LATCH}/D", "--build", str(build)]) == 2


def test_grid_figures_command_names_the_commit(build, tmp_path, capsys):
    rows = grid_rows(2, 2)
    study.write(rows, build, "grid", "abc1234")
    assert cli.main(["figures", "--name", "grid", "--corner", "tt", "--out", str(tmp_path),
                     "--build", str(build)]) == 0
    assert sorted(path.name for path in tmp_path.glob("*.png")) == ["grid_ceff_tt.png",
                                                                    "grid_crossing_tt.png"]
    assert cli.main(["figures", "--name", "grid", "--corner", "ff", "--out", str(tmp_path),
                     "--build", str(build)]) == 2
    assert "has no points at ff" in capsys.readouterr().err
    shutil.rmtree(tmp_path)


def test_failed_figures_command_leaves_the_folder_as_it_was(build, tmp_path, capsys):
    rows = grid_rows(2, 2)
    for row in rows:
        row["corner"] = "ff"
    study.write(rows, build, "points", "abc1234")

    # a folder that did not exist, and one that holds an older ff figure
    missing = tmp_path / "missing" / "figures"
    older = tmp_path / "older"
    older.mkdir()
    (older / "points_ceff_ff.png").write_bytes(b"older figure")
    for folder in (missing, older):
        before = sorted(path.name for path in folder.parent.rglob("*"))
        status = cli.main(["figures", "--name", "points", "--corner", "ff", "tt", "--out",
                           str(folder), "--build", str(build)])
        captured = capsys.readouterr()
        print(f"{folder}: exit {status}, {captured.err.strip()}")
        assert status == 2 and "has no points at tt" in captured.err
        assert "wrote" not in captured.out
        assert sorted(path.name for path in folder.parent.rglob("*")) == before
    assert not missing.parent.exists()
    assert (older / "points_ceff_ff.png").read_bytes() == b"older figure"

    # the same command at ff alone replaces the older figure and leaves nothing else
    assert cli.main(["figures", "--name", "points", "--corner", "ff", "ff", "--out", str(older),
                     "--build", str(build)]) == 0
    print(capsys.readouterr().out)
    assert sorted(path.name for path in older.iterdir()) == ["points_ceff_ff.png",
                                                             "points_crossing_ff.png"]
    assert figures.source_of(older / "points_ceff_ff.png").startswith("iris study --out points")


def test_failed_deck_table_keeps_the_reason_of_each_setting(build, tmp_path):
    from iris import report
    failed = {"cell": LATCH, "pin": "D", "corner": "tt", "edge": "rise", "state": "CLK=0", "n": 64,
              "tau": 3.4e-15, "ladder": "M3/50", "slew_ps": 10.0, "setting": None,
              "failed": "base setting: /b/run/worker1/direct_tt_n64.sp: point 1 (10 ps head "
                        "charge): node h1 sits at -2.39927e+12 V in the initial transient "
                        "solution, more than 10 % of VDD beyond the rails of 0 and 0.7 V, so the "
                        "operating point is refused; pivot setting: /b/run/worker1/direct_tt_n64"
                        "_pivot.sp: point 2 (10 ps crossings): ngspice reported 'doAnalyses: "
                        "TRAN:  Timestep too small; time = 6.25e-16, timestep = 7.8e-26'"}
    unloaded = dict(failed, n=4, ladder="", tau=1e-13,
                    failed=f"{LATCH}/D rise CLK=0 at 40 ps is unsettled, so it cannot serve as "
                           f"an end load")
    rows = grid_rows(2, 2) + [failed, unloaded]
    study.write(rows, build, "grid", "abc1234")
    folder = tmp_path / "figures"
    figures.draw_all(rows, ["tt"], folder, "test rows", "grid")
    section = report.grid_section(build, folder)
    lines = [line for line in section.splitlines() if line.startswith("| tt | DLLx1")]
    print("\n".join(lines))
    assert lines == [
        f"| tt | {LATCH} D rise | 64 | M3 50 um | base: point 1 (10 ps head charge): node h1 "
        f"sits at -2.39927e+12 V in the initial transient solution, more than 10 % of VDD beyond "
        f"the rails of 0 and 0.7 V, so the operating point is refused; pivot: 'doAnalyses: "
        f"TRAN:  Timestep too small; time = 6.25e-16, timestep = 7.8e-26' |",
        f"| tt | {LATCH} D rise | 4 | tau = 1e-13 s | {LATCH}/D rise CLK=0 at 40 ps is "
        f"unsettled, so it cannot serve as an end load |"]
    assert "2 points of 2 decks failed in ngspice" in section


STOPPED_FIGURES = """
import os
import signal
import sys
from iris import cli, figures

drawn = figures.draw_crossing


def stop_after(*args, **kwargs):
    path = drawn(*args, **kwargs)
    print(f"drew {path.name}, sending SIGTERM", flush=True)
    os.kill(os.getpid(), signal.SIGTERM)
    return path


figures.draw_crossing = stop_after
sys.exit(cli.main(sys.argv[1:]))
"""


def test_stopped_figures_command_leaves_no_staging_folder(build, tmp_path):
    import sys
    rows = grid_rows(2, 2)
    for corner in ("ff", "ss"):
        rows += [dict(row, corner=corner) for row in grid_rows(2, 2)]
    study.write(rows, build, "grid", "abc1234")
    folder = tmp_path / "figures"
    folder.mkdir()
    (folder / "grid_ceff_tt.png").write_bytes(b"older figure")
    done = subprocess.run([sys.executable, "-c", STOPPED_FIGURES, "figures", "--name", "grid",
                           "--corner", "tt", "ff", "ss", "--out", str(folder), "--build",
                           str(build)], cwd=ROOT, capture_output=True, text=True, timeout=300)
    left = sorted(path.name for path in folder.iterdir())
    print(f"exit {done.returncode}: {done.stdout.strip()} {done.stderr.strip()}; left {left}")
    assert done.returncode == 128 + 15
    assert done.stderr.strip() == ("iris: stopped by SIGTERM; the figures of this run and their "
                                   "staging folder were removed")
    assert left == ["grid_ceff_tt.png"]
    assert (folder / "grid_ceff_tt.png").read_bytes() == b"older figure"

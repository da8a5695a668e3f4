"""Flop mapping check tests."""

from pathlib import Path

from iris.checks.synth import EXPECTED_CELL, check_mapping, main, register_edges

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "synth"
REGS = str(ROOT / "synth" / "regs.v")


def run_check(liberty: Path, **options) -> tuple[list[str], dict]:
    print(f"synth test: mapping regs.v onto {liberty.name}")
    problems, summary = check_mapping(str(liberty), **{"verilog": REGS, **options})
    print(f"synth test: summary {summary}, {len(problems)} problem(s)")
    for problem in problems:
        print(f"synth test:   {problem}")
    return problems, summary


def test_good_library_maps_every_register():
    problems, summary = run_check(CASES / "good.lib")
    assert problems == []
    assert summary == {EXPECTED_CELL: 5}


def test_scan_flop_is_passed_over_for_the_falling_edge():
    problems, summary = run_check(CASES / "scan.lib")
    assert problems == []
    assert summary == {EXPECTED_CELL: 5}


def test_falling_edge_register_without_inverter_fails(tmp_path):
    design = tmp_path / "fall.v"
    design.write_text("module regs (input wire clk, input wire d, output reg q);\n"
                      "    always @(negedge clk)\n        q <= d;\nendmodule\n")
    problems, _ = run_check(CASES / "negedge.lib", verilog=str(design))
    assert problems == ["falling-edge register q (DFFHQNx2_ASAP7_75t_R) is not clocked through "
                        "one inverter from clk"]
    problems, _ = run_check(CASES / "good.lib", verilog=str(design))
    assert problems == []


def test_latch_library_names_leftover_registers():
    problems, summary = run_check(CASES / "latch.lib")
    assert any("yosys exited" in problem for problem in problems)
    assert any("q[0]" in problem and "$_DFF_P_" in problem for problem in problems)
    assert any("q_fall" in problem and "$_DFF_N_" in problem for problem in problems)
    assert summary == {"$_DFF_P_": 4, "$_DFF_N_": 1}


def test_negative_edge_flop_fails():
    problems, _ = run_check(CASES / "negedge.lib")
    assert any("q[0]" in problem and "not clocked straight from clk" in problem for problem in problems)
    assert any("q_fall" in problem and "through one inverter" in problem for problem in problems)


def test_missing_liberty_fails():
    problems, summary = run_check(CASES / "absent.lib")
    assert any("absent.lib does not exist" in problem for problem in problems)
    assert summary == {}


def test_garbled_liberty_fails():
    problems, _ = run_check(CASES / "garbled.lib")
    assert any("liberty file" in problem for problem in problems)


def test_wrong_expected_cell_fails():
    problems, summary = run_check(CASES / "good.lib", expected="DFFHQNx1_ASAP7_75t_R")
    assert any("holds no cell DFFHQNx1_ASAP7_75t_R" in problem for problem in problems)
    assert any("became DFFHQNx2_ASAP7_75t_R" in problem for problem in problems)
    assert summary == {EXPECTED_CELL: 5}


def test_missing_verilog_fails(tmp_path):
    problems, _ = run_check(CASES / "good.lib", verilog=str(tmp_path / "absent.v"))
    assert any("absent.v does not exist" in problem for problem in problems)


def test_design_without_register_fails(tmp_path):
    design = tmp_path / "wires.v"
    design.write_text("module regs (input wire a, output wire y);\n    assign y = ~a;\nendmodule\n")
    problems, summary = run_check(CASES / "good.lib", verilog=str(design))
    assert any("holds no register" in problem for problem in problems)
    assert summary == {}


def test_missing_yosys_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    problems, _ = run_check(CASES / "good.lib")
    assert problems == ["yosys is not on PATH"]


def test_main_exit_codes(capsys):
    print("synth test: running main on the good and latch libraries")
    assert main(["--liberty", str(CASES / "good.lib"), "--verilog", REGS]) == 0
    assert "PASS" in capsys.readouterr().out
    assert main(["--liberty", str(CASES / "latch.lib"), "--verilog", REGS]) == 1
    assert "FAIL" in capsys.readouterr().out


def test_register_edges_read_the_clock_sense_of_each_flop_kind():
    def flop(kind, bit):
        return {"type": kind, "port_directions": {"Q": "output"}, "connections": {"Q": [bit]}}

    module = {"netnames": {"a": {"bits": [2]}, "b": {"bits": [3]}, "c": {"bits": [4]},
                           "l": {"bits": [5]}},
              "cells": {"1": flop("$_DFFE_NP_", 2), "2": flop("$_SDFF_PP0_", 3),
                        "3": flop("$_DFFSR_NPP_", 4), "4": flop("$_DLATCH_P_", 5)}}
    edges = register_edges(module)
    print(edges)
    assert edges == {"a": "falling", "b": "rising", "c": "falling"}

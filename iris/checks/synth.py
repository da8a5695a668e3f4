"""Flop mapping check with Yosys."""

import argparse
import json
import os
import shutil
import subprocess
import tempfile
from collections import Counter
from pathlib import Path

from iris import ROOT

EXPECTED_CELL = "DFFHQNx2_ASAP7_75t_R"

WORD_STORAGE = {
    "$dff", "$dffe", "$adff", "$adffe", "$sdff", "$sdffe", "$sdffce",
    "$dffsr", "$dffsre", "$aldff", "$aldffe", "$dlatch", "$adlatch",
    "$dlatchsr", "$sr", "$ff",
}
GATE_STORAGE = (
    "$_DFF_", "$_DFFE_", "$_SDFF_", "$_SDFFE_", "$_SDFFCE_", "$_DFFSR_",
    "$_DFFSRE_", "$_ALDFF_", "$_ALDFFE_", "$_DLATCH_", "$_DLATCHSR_",
    "$_SR_", "$_FF_",
)


def is_storage(cell_type: str) -> bool:
    return cell_type in WORD_STORAGE or cell_type.startswith(GATE_STORAGE)


def yosys_script(liberty: Path, verilog: Path, top: str, premap: Path, mapped: Path) -> str:
    steps = [
        f'read_liberty -lib "{liberty}"',
        f'read_verilog "{verilog}"',
        f"hierarchy -check -top {top}",
        "proc",
        "flatten",
        # Split word-level registers into single-bit flops, since dfflibmap refuses a wide $dff
        "techmap",
        "opt_clean",
        f'write_json "{premap}"',
        f'dfflibmap -liberty "{liberty}"',
        f'write_json "{mapped}"',
    ]
    return "; ".join(steps)


def yosys_error(result: subprocess.CompletedProcess) -> str:
    lines = (result.stderr + result.stdout).splitlines()

    # Take the first error and its indented detail
    for index, line in enumerate(lines):
        if line.startswith("ERROR:"):
            detail = [line.strip()]
            for follow in lines[index + 1:]:
                if not follow[:1].isspace() or not follow.strip():
                    break
                detail.append(follow.strip())
            return " ".join(detail)

    # Fall back to the last line
    filled = [line.strip() for line in lines if line.strip()]
    return filled[-1] if filled else "no message"


def read_netlist(path: Path) -> tuple[dict | None, str | None]:
    if not path.is_file():
        return None, None
    try:
        return json.loads(path.read_text()), None
    except (OSError, json.JSONDecodeError) as error:
        return None, f"could not read Yosys netlist {path.name}: {error}"


def bit_names(module: dict) -> dict[int, list[tuple[int, str]]]:
    names: dict[int, list[tuple[int, str]]] = {}
    for name, net in module.get("netnames", {}).items():
        bits = net["bits"]
        offset = net.get("offset", 0)
        for index, bit in enumerate(bits):
            if isinstance(bit, str):
                continue
            position = len(bits) - 1 - index if net.get("upto") else index
            label = name if len(bits) == 1 else f"{name}[{offset + position}]"
            names.setdefault(bit, []).append((net.get("hide_name", 0), label))

    # Put visible names first
    for labels in names.values():
        labels.sort()
    return names


def inverter_outputs(module: dict) -> dict[int, int]:
    outputs = {}
    for cell in module.get("cells", {}).values():
        if cell["type"] == "$_NOT_":
            outputs[cell["connections"]["A"][0]] = cell["connections"]["Y"][0]
    return outputs


def bit_label(bit: int, names: dict, inverters: dict) -> str:
    # Follow the output inverters that dfflibmap adds after a QN-only flop
    seen = set()
    start = bit
    while bit not in seen:
        seen.add(bit)
        labels = names.get(bit, [])
        if labels and labels[0][0] == 0:
            return labels[0][1]
        if bit not in inverters:
            break
        bit = inverters[bit]

    # Fall back to any name
    labels = names.get(start, [])
    return labels[0][1] if labels else f"net {start}"


def register_label(name: str, cell: dict, names: dict, inverters: dict) -> str:
    labels = []
    directions = cell.get("port_directions", {})
    for port, bits in cell["connections"].items():
        if directions.get(port) != "output":
            continue
        labels.extend(bit_label(bit, names, inverters) for bit in bits if not isinstance(bit, str))
    return ", ".join(dict.fromkeys(labels)) or name


def clock_labels(module: dict) -> set[str]:
    names = bit_names(module)
    labels = set()
    for cell in module.get("cells", {}).values():
        if not is_storage(cell["type"]):
            continue
        port = "E" if cell["type"].startswith("$_DLATCH") else "C"
        for bit in cell["connections"].get(port, []):
            labels.update(label for _, label in names.get(bit, []))
    return labels


def input_labels(cell: dict, names: dict) -> set[str]:
    labels = set()
    directions = cell.get("port_directions", {})
    for port, bits in cell["connections"].items():
        if directions.get(port) != "input":
            continue
        for bit in bits:
            if not isinstance(bit, str):
                labels.update(label for _, label in names.get(bit, []))
    return labels


def leftover_registers(module: dict) -> tuple[list[str], Counter]:
    names = bit_names(module)
    inverters = inverter_outputs(module)
    problems = []
    summary = Counter()
    for name, cell in sorted(module.get("cells", {}).items()):
        if is_storage(cell["type"]):
            summary[cell["type"]] += 1
            label = register_label(name, cell, names, inverters)
            problems.append(f"register {label} stays unmapped as {cell['type']}")
    return problems, summary


def register_edges(module: dict) -> dict[str, str]:
    """Clock edge of each register before mapping, by its output name."""
    names = bit_names(module)
    edges = {}
    for name, cell in module.get("cells", {}).items():
        # gate-level flops name the clock sense first after the kind ($_DFFE_PN_ is rising)
        parts = cell["type"].split("_")
        if is_storage(cell["type"]) and "DFF" in parts[1] and len(parts) > 2 and parts[2][:1] in ("P", "N"):
            edge = "falling" if parts[2][0] == "N" else "rising"
            edges[register_label(name, cell, names, {})] = edge
    return edges


def clock_inverted(cell: dict, module: dict, clocks: set[str]) -> bool:
    """True where the cell's clock input is the output of one inverter fed by a design clock."""
    names = bit_names(module)
    driven = {gate["connections"]["Y"][0]: gate["connections"]["A"][0]
              for gate in module.get("cells", {}).values() if gate["type"] == "$_NOT_"}
    directions = cell.get("port_directions", {})
    for port, bits in cell["connections"].items():
        if directions.get(port) != "input":
            continue
        for bit in bits:
            if bit in driven and {label for _, label in names.get(driven[bit], [])} & clocks:
                return True
    return False


def judge_mapped(mapped: dict, premap: dict, top: str, liberty: str, expected: str) -> tuple[list[str], Counter]:
    problems = []
    modules = mapped.get("modules", {})
    module = modules.get(top)
    if module is None:
        return [f"Yosys netlist holds no module {top}"], Counter()

    # Collect the library cells
    library_cells = {name for name, body in modules.items() if "blackbox" in body.get("attributes", {})}
    if expected not in library_cells:
        problems.append(f"library {liberty} holds no cell {expected}")

    # Take the clock nets and edges from before mapping
    before = premap.get("modules", {}).get(top, {})
    clocks = clock_labels(before) if before else set()
    edges = register_edges(before) if before else {}
    clock_text = ", ".join(sorted(label for label in clocks if not label.startswith("$"))) or "the design clock"

    # Sort leftover flops from mapped registers
    leftovers, summary = leftover_registers(module)
    problems.extend(leftovers)
    names = bit_names(module)
    inverters = inverter_outputs(module)
    for name, cell in sorted(module.get("cells", {}).items()):
        if cell["type"] not in library_cells:
            continue
        summary[cell["type"]] += 1
        label = register_label(name, cell, names, inverters)
        if cell["type"] != expected:
            problems.append(f"register {label} became {cell['type']}, expected {expected}")
            continue

        # A rising-edge register takes the clock straight, and a falling-edge one through an
        # inverter, because the library's only falling-edge flop is a scan flop
        if edges.get(label) == "falling":
            if not clock_inverted(cell, module, clocks):
                problems.append(f"falling-edge register {label} ({cell['type']}) is not clocked "
                                f"through one inverter from {clock_text}")
        elif edges.get(label) != "rising":
            problems.append(f"register {label} ({cell['type']}) has no register of that name "
                            f"before mapping, so its clock edge is unknown")
        elif not input_labels(cell, names) & clocks:
            problems.append(
                f"register {label} ({cell['type']}) is not clocked straight from {clock_text}, "
                "so its clock passes through an inverter or other logic"
            )

    if not summary:
        problems.append(f"design {top} holds no register, so there is nothing to judge")
    return problems, summary


def check_mapping(
    liberty: str,
    verilog: str = str(ROOT / "synth" / "regs.v"),
    top: str = "regs",
    expected: str = EXPECTED_CELL,
) -> tuple[list[str], dict]:
    problems = []

    # Check the tool and inputs
    yosys = shutil.which("yosys")
    if yosys is None:
        problems.append("yosys is not on PATH")
    if not Path(liberty).is_file():
        problems.append(f"Liberty file {liberty} does not exist")
    if not Path(verilog).is_file():
        problems.append(f"Verilog file {verilog} does not exist")
    if problems:
        return problems, {}

    with tempfile.TemporaryDirectory(prefix="iris_synth_") as folder:
        premap_path = Path(folder) / "premap.json"
        mapped_path = Path(folder) / "mapped.json"
        script = yosys_script(Path(liberty).resolve(), Path(verilog).resolve(), top, premap_path, mapped_path)

        # Run Yosys with TMPDIR at /tmp because its abc can hang under a long TMPDIR
        environment = dict(os.environ, TMPDIR="/tmp")
        try:
            result = subprocess.run([yosys, "-q", "-p", script], capture_output=True, text=True, env=environment)
        except OSError as error:
            return [f"could not start yosys: {error}"], {}

        premap, premap_error = read_netlist(premap_path)
        mapped, mapped_error = read_netlist(mapped_path)

    # Report a failed run
    if result.returncode != 0:
        problems.append(f"yosys exited with code {result.returncode}: {yosys_error(result)}")

        # Name the registers dfflibmap left behind, since the unmapped netlist was written just before it
        summary = Counter()
        if premap is not None and top in premap.get("modules", {}):
            leftovers, summary = leftover_registers(premap["modules"][top])
            problems.extend(leftovers)
        return problems, dict(summary)

    # Report unreadable netlists
    for error in (premap_error, mapped_error):
        if error:
            problems.append(error)
    if premap is None or mapped is None:
        if not problems:
            problems.append("yosys wrote no netlist")
        return problems, {}

    found, summary = judge_mapped(mapped, premap, top, liberty, expected)
    problems.extend(found)
    return problems, dict(summary)


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="iris-synth", description="Map the register design onto the library flops with Yosys.")
    parser.add_argument("--liberty", required=True, help="Liberty file holding the flop")
    parser.add_argument("--verilog", default=str(ROOT / "synth" / "regs.v"), help="register design")
    parser.add_argument("--top", default="regs", help="top module")
    parser.add_argument("--expected", default=EXPECTED_CELL, help="cell every register must become")
    args = parser.parse_args(argv)

    print(f"synth: mapping {args.verilog} (top {args.top}) onto {args.liberty}")
    problems, summary = check_mapping(args.liberty, args.verilog, args.top, args.expected)

    # Show the register count by cell
    for cell, count in sorted(summary.items()):
        print(f"synth: {count} register(s) as {cell}")
    for problem in problems:
        print(f"synth: {problem}")

    if problems:
        print(f"synth: FAIL with {len(problems)} problem(s)")
        return 1
    print(f"synth: PASS, all {sum(summary.values())} registers became {args.expected}, each "
          f"falling-edge one behind a clock inverter")
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

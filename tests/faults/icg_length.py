"""Deliberate test bug: doubles the channel length of every device that ENA gates in the
build copy of the ICGx3_ASAP7_75t_L netlist and characterises the cell again from it.

The rebuilt library at tt must then differ from the committed one on ICGx3_ASAP7_75t_L ENA, and
the adapter check must name the first edited device. Run from the root of a copy of the project
whose build folder already holds the CI sample.
"""

import argparse
import re
import sys
from pathlib import Path

from iris import arcs, kit, liberty, pincap

CELL = "ICGx3_ASAP7_75t_L"
PIN = "ENA"
CORNER = "tt"


def double_length(path: Path, cell: str = CELL, pin: str = PIN) -> list:
    """Double L on the device lines whose gate is on the pin's net; return their names."""
    netlist = kit.read_cell(path, cell)
    gated = {device.name for device in netlist.devices
             if netlist.node_net.get(device.gate, device.gate) == pin}
    if not gated:
        raise SystemExit(f"icg_length: no device of {cell} in {path} is gated by {pin}")
    lines, edited = [], []
    for line in path.read_text().splitlines():
        fields = line.split()
        if fields and fields[0] in gated:
            match = re.search(r"\bL=(\S+)", line)
            if not match:
                raise SystemExit(f"icg_length: device {fields[0]} in {path} has no L")
            line = line.replace(match.group(0), f"L={2 * float(match.group(1)):g}")
            edited.append(fields[0])
        lines.append(line)
    path.write_text("\n".join(lines) + "\n")
    return edited


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="icg_length")
    parser.add_argument("--build", default="build")
    parser.add_argument("--edit-only", action="store_true", help="edit the netlist and stop")
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    build = Path(args.build)
    netlist = build / "netlists" / f"{CELL}.sp"

    # edit the build copy
    edited = double_length(netlist)
    print(f"icg_length: doubled L of {', '.join(edited)} in {netlist}", flush=True)
    if args.edit_only:
        return 0

    # characterise again from the edited copy, which a fresh kit copy would overwrite
    copy_from_kit = kit.write_netlist
    kit.write_netlist = lambda cell, out_dir, the_kit=None: (
        netlist if cell == CELL else copy_from_kit(cell, out_dir, the_kit))
    sample = pincap.load_sample("ci")
    pincap.characterise([CELL], [CORNER], build, args.workers,
                        progress=lambda text: print(f"icg_length: {text}", flush=True), sample=sample)

    # the cell's arcs on the CI grid, whose records are sealed with the netlist
    own = [arc for arc in arcs.load_arcs() if arc.cell == CELL]
    arcs.characterise(own, [CORNER], build, args.workers, arc_grid="ci",
                      progress=lambda text: print(f"icg_length: {text}", flush=True))

    # rewrite the corner's library
    out = build / "lib" / f"iris_seq_{CORNER}.lib"
    liberty.write_library(sample.cells, CORNER, build, out,
                          f"iris liberty --corner {CORNER} --arc-grid ci", arc_grid="ci")
    print(f"icg_length: rewrote {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

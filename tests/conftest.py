import os
from pathlib import Path

# one BLAS thread, as every ngspice runs on one: numpy's threads crawl beside busy workers
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")

import pytest

from iris import arcs, kit, pincap

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


@pytest.fixture(autouse=True)
def project_root(monkeypatch):
    monkeypatch.chdir(ROOT)


@pytest.fixture
def build(tmp_path):
    return tmp_path / "build"


def pytest_report_header():
    return f"iris tests from {ROOT}, PDK_ROOT={os.environ.get('PDK_ROOT', '(unset)')}"


def settled_parts(prefix):
    return {f"{prefix}tail_ps": pincap.TAIL_PS, f"{prefix}settle_share": 0.001,
            f"{prefix}start_current_a": 1e-12, f"{prefix}final_current_a": -1e-11,
            f"{prefix}leakage_ff": 0.0001}


def write_records(build, cell, values, corner="tt", plan=None):
    """A complete sealed records file of one cell, every state and slew of a pin at its given
    value, beside the cell's netlist that the seal names."""
    spec = pincap.cell_spec(cell)
    plan = plan or pincap.full_plan(spec)
    records = []
    for (pin, edge, state, slew), held in sorted(pincap.expected_records(spec, plan).items()):
        total = values[pin][0 if edge == "rise" else 1]
        record = {"cell": cell, "pin": pin, "corner": corner, "edge": edge, "state": state,
                  "slew_ps": slew, "total_ff": total, "window_ff": total,
                  "curve_ff": [total * step / 20 for step in range(1, 20)] + [total]}
        record.update(settled_parts(""))
        if held:
            record.update(static_ff=total, miller_ff=0.0, **settled_parts("static_"))
        records.append(record)
    kit.write_netlist(cell, build / "netlists")
    write_arc_records(build, cell, corner)
    return pincap.write_records(build, corner, cell, pincap.code_digest(), plan, records)


def arc_records(cell, corner="tt", delay=lambda slew, load: 20 + slew / 4 + 3 * load,
                arc_grid="full"):
    """Arc entries of every arc of a cell in the arc table, on the given grid, with delays and
    slews from the given function: one group for each when condition of the arc, each with the
    tables of the arc's edges."""
    found = {}
    for arc in arcs.load_arcs():
        if arc.cell != cell:
            continue
        slews, loads = arcs.ARC_GRIDS[arc_grid](arc, corner)
        table = [[delay(slew, load) for load in loads] for slew in slews]
        groups = [{"when": when, "tables": {name: table for name in arc.table_names},
                   "states": {edge: [["only"] * len(loads) for _ in slews] for edge in arc.edges}}
                  for when in arc.groups]
        found[arc.name] = {"timing_type": arc.timing_type, "timing_sense": arc.timing_sense,
                           "slews_ps": slews, "loads_ff": loads, "groups": groups, "every": []}
    return found


def write_arc_records(build, cell, corner="tt", delay=lambda slew, load: 20 + slew / 4 + 3 * load,
                      arc_grid="full"):
    """Sealed arc records of every arc of a cell, beside the cell's netlist that the seal
    names."""
    found = arc_records(cell, corner, delay, arc_grid)
    if found:
        kit.write_netlist(cell, build / "netlists")
        arcs.write_records(build, corner, cell, found, arc_grid)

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
    write_constraint_records(build, cell, corner)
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


def constraint_entries(cell, corner="tt", value=lambda constrained, related: 5 + constrained / 10
                       - (related or 0) / 20, unbounded=()):
    """Constraint entries of every constraint of a cell in the constraint table, on the kit's
    grid: each state's table from the given function less 1 ps for each state after the first,
    and no bound for the states named in unbounded."""
    from iris import constraints
    spec = pincap.cell_spec(cell)
    found = {}
    for constraint in constraints.load_constraints():
        if constraint.cell != cell:
            continue
        constrained, related = constraints.grid(constraint, corner)
        chains = {}
        for when in constraint.groups:
            for edge in constraint.edges_of(when):
                for state in constraints.side_states(spec, constraint, edge, when):
                    chains.setdefault((edge, state.label), state)
        values = {}
        for number, (edge, label) in enumerate(chains):
            shift = number
            if label in unbounded:
                values[edge, label] = None
            elif related is None:
                values[edge, label] = {(slew, None): value(slew, None) - shift
                                       for slew in constrained}
            else:
                values[edge, label] = {(slew, other): value(slew, other) - shift
                                       for slew in constrained for other in related}
        chain_list = []
        for (edge, label), state in chains.items():
            chain = constraints.Chain(constraint, corner, None, edge, state,
                                      constraints._snake(constrained, related), {})
            if values[edge, label] is None:
                chain.values = {point: None for point in chain.points}
            else:
                chain.values = values[edge, label]
            chain_list.append(chain)
        found[constraint.name] = constraints.entry_of(constraint, corner, chain_list, {})
    return found


def write_constraint_records(build, cell, corner="tt", **options):
    """Sealed constraint records of every constraint of a cell, beside the cell's netlist."""
    from iris import constraints
    found = constraint_entries(cell, corner, **options)
    if found:
        kit.write_netlist(cell, build / "netlists")
        constraints.write_records(build, corner, cell, found, "full")
    return found

import json
import os
from pathlib import Path

import pytest

from iris import pincap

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


def write_records(build, cell, values, corner="tt", plan=None):
    """A complete records file of one cell, every state and slew of a pin at its given value."""
    spec = pincap.cell_spec(cell)
    plan = plan or pincap.full_plan(spec)
    records = []
    for (pin, edge, state, slew), held in sorted(pincap.expected_records(spec, plan).items()):
        total = values[pin][0 if edge == "rise" else 1]
        record = {"cell": cell, "pin": pin, "corner": corner, "edge": edge, "state": state,
                  "slew_ps": slew, "total_ff": total, "window_ff": total, "end_share": 0.001}
        if held:
            record.update(static_ff=total, miller_ff=0.0)
        records.append(record)
    path = pincap.record_path(build, corner, cell)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(json.dumps({"cell": cell, "corner": corner, "code": pincap.code_digest(),
                                "plan": plan, "records": records}))
    return path

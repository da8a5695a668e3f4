import os
from pathlib import Path

import pytest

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

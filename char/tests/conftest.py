import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "char"))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture(scope="session")
def extracted():
    """extracted(CELL): CELL's netlist from signoff extract; the test fails when it is missing."""
    def netlist(cell):
        path = ROOT / "build" / "extracted" / f"{cell}.spice"
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make extracted")
        return path
    return netlist


@pytest.fixture(scope="session")
def cases():
    return ROOT / "tests" / "cases" / "char"

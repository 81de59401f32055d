# ----------------------------------------------------------------------
# conftest.py   Test paths
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import pytest  # noqa: E402

from scurel import phases, sizing  # noqa: E402

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="session")
def devices():
    return sizing.Devices(TABLES)


@pytest.fixture(scope="session")
def design_record(devices):
    return sizing.design(devices)


@pytest.fixture(scope="session")
def record(design_record):
    return design_record


@pytest.fixture(scope="session")
def phase_record(design_record, devices):
    return design_record | {"phases": phases.size(design_record, devices)}

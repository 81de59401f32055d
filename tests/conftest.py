# ----------------------------------------------------------------------
# conftest.py   Test paths
# ----------------------------------------------------------------------

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests"))

import pytest  # noqa: E402

from scurel import sizing  # noqa: E402

TABLES = ROOT / "build" / "gmid"


@pytest.fixture(scope="session")
def devices():
    return sizing.Devices(TABLES)


@pytest.fixture(scope="session")
def record(devices):
    return sizing.design(devices)

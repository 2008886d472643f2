# =============================================================================
# conftest.py  script path and ngspice marker for the tests
# =============================================================================

import os
import shutil
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases")
sys.path.insert(0, os.path.join(ROOT, "scripts"))


def pytest_configure(config):
    config.addinivalue_line("markers", "ngspice: runs ngspice, fails when it is not installed")


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    if path is None:
        pytest.fail("ngspice is not on the PATH")
    return path

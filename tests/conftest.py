"""Shared test set-up."""

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))


@pytest.fixture
def needs_ngspice():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on the PATH, so the simulation tests cannot run")

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def ngspice_run(tmp_path):
    """Copy a case deck to a scratch folder and run ngspice on it there."""
    from nemtrim import spice

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(name):
        shutil.copy(CASES / name, tmp_path / name)
        spice.run(tmp_path / name, tmp_path)
        return tmp_path

    return run

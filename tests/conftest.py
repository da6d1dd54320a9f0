import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
CASES = ROOT / "tests" / "cases"
KIT_STARTUP = "set num_threads=1\nset ngbehavior=hsa\n"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def spice_folder(tmp_path):
    """A scratch folder whose .spiceinit gives ngspice the kit's settings, as signoff's does."""
    (tmp_path / ".spiceinit").write_text(KIT_STARTUP)
    return tmp_path


@pytest.fixture
def ngspice_run(spice_folder):
    """Copy a case deck to a scratch folder and run ngspice on it there."""
    from nemtrim import spice

    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")

    def run(name):
        shutil.copy(CASES / name, spice_folder / name)
        spice.run(spice_folder / name, spice_folder)
        return spice_folder

    return run

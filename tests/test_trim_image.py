import os
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def test_missing_image_stops_the_bench(tmp_path):
    print("a trim bench without the controller image stops before any simulation")
    copy = tmp_path / "project"
    for folder in ("nemtrim", "circuit", "benches"):
        shutil.copytree(ROOT / folder, copy / folder)
    run = tmp_path / "run"
    run.mkdir()
    environment = dict(os.environ, SIGNOFF_DIR=str(run), SIGNOFF_HEADER=str(run / "header.spice"),
                       SIGNOFF_NETLIST=str(run / "cells.spice"), SIGNOFF_VDD="1.8")
    result = subprocess.run([sys.executable, "-m", "nemtrim.trim"], cwd=copy, env=environment,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode == 1
    assert "sar_cosim.vvp is missing" in result.stderr
    assert not (run / "trim_tran.sp").exists()
    assert not (run / "trim_tran.log").exists()

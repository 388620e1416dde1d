"""Bench minutes from a run folder"""

import os
import subprocess
import sys
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
TOOL = [sys.executable, str(ROOT / "tools" / "bench_minutes.py")]


# the runs are read in name order, so the longer one comes first in one case and second in the other
@pytest.mark.parametrize("runs", [(("ff_cold", 120), ("tt", 30)), (("ff_cold", 30), ("tt", 120))],
                         ids=["longer_first", "longer_second"])
def test_minutes_of_two_runs(tmp_path, runs):
    for run, late in runs:
        folder = tmp_path / "spec" / "ac" / run
        folder.mkdir(parents=True)
        log = folder / "run.log"
        log.write_text("x\n")
        t = time.time() + late
        os.utime(log, (t, t))
    out = subprocess.run(TOOL + [str(tmp_path)], capture_output=True, text=True)
    assert out.returncode == 0, out.stderr
    row = [ln for ln in out.stdout.splitlines() if ln.startswith("| ac |")][0]
    cells = [c.strip() for c in row.strip("|").split("|")]
    assert cells[1] == "2"
    assert abs(float(cells[2]) - 2.0) < 0.1          # the longer run, not the shorter
    assert abs(float(cells[3]) - 2.5) < 0.1


def test_missing_folder_fails(tmp_path):
    out = subprocess.run(TOOL + [str(tmp_path / "nothing")], capture_output=True, text=True)
    assert out.returncode != 0


def test_empty_run_fails(tmp_path):
    (tmp_path / "spec" / "ac" / "tt").mkdir(parents=True)
    out = subprocess.run(TOOL + [str(tmp_path)], capture_output=True, text=True)
    assert out.returncode != 0

"""Substrate ties of the drawn slice"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
GDS = ROOT / "build/layout/vm_slice.gds"
SCRIPT = ROOT / "layout/vm_slice.py"
PLANTED = ROOT / "tests/cases/layout_no_switch_ties.patch"
REACH_UM = 20.0
PYTHON = os.environ.get("PYTHON_EXE", "python3")


def far_parts(gds):
    """Parts of N+ Activ outside NWell farther than REACH_UM from every substrate tie, measured
    in the kit's Python."""
    run = subprocess.run([PYTHON, __file__, str(gds)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, f"{PYTHON} {__file__} failed:\n{run.stderr}"
    lines = run.stdout.splitlines()
    assert lines and re.fullmatch(r"far \d+", lines[-1]), f"unparsed output:\n{run.stdout}"
    boxes = [line for line in lines[:-1] if line.startswith("part ")]
    assert len(boxes) == len(lines) - 1, f"unparsed output:\n{run.stdout}"
    assert len(boxes) == int(lines[-1].split()[1])
    return boxes


def test_every_nplus_part_near_a_tie():
    assert GDS.exists(), f"{GDS.relative_to(ROOT)} is missing: make layout draws it"
    assert GDS.stat().st_mtime >= SCRIPT.stat().st_mtime, f"{GDS.relative_to(ROOT)} is older than its script"
    far = far_parts(GDS)
    assert not far, f"{len(far)} parts of N+ Activ lie over {REACH_UM} um from a tie:\n" + "\n".join(far)


def test_planted_missing_ties_found(tmp_path):
    # draw a copy without the switch-row ties
    copy = tmp_path / "layout/vm_slice.py"
    copy.parent.mkdir()
    shutil.copy(SCRIPT, copy)
    subprocess.run(["git", "apply", str(PLANTED)], cwd=tmp_path, check=True, capture_output=True)
    subprocess.run([PYTHON, str(copy)], cwd=tmp_path, check=True, capture_output=True, timeout=300)
    far = far_parts(tmp_path / "build/layout/vm_slice.gds")
    assert far, "the slice without its switch-row ties shows no part of N+ Activ out of reach"


def main(gds):
    import klayout.db as db

    layout = db.Layout()
    layout.read(gds)
    top = layout.top_cell()

    def merged(layer):
        return db.Region(top.begin_shapes_rec(layout.layer(layer, 0))).merged()

    # split Activ outside NWell into N+ and ties
    activ, psd, nwell = merged(1), merged(14), merged(31)
    nplus = activ - psd - nwell
    ties = (activ & psd) - nwell

    # keep what no tie reaches
    far = nplus - ties.sized(round(REACH_UM / layout.dbu))
    for part in far.each():
        print(f"part {part.bbox().to_dtype(layout.dbu)}")
    print(f"far {far.count()}")


if __name__ == "__main__":
    main(sys.argv[1])

"""Device ratings from raw files"""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))
import ratings  # noqa: E402

DECK = """* ratings test deck
.include cells.spice
vcc vcc 0 3.3
x0 vcc a 0 wrap
.control
op
.endc
.end
"""

CELLS = """* cells
.subckt wrap vcc a vss
xtop vcc a vss vm_top
.ends wrap
.subckt vm_top vcc a vss
xm1 d a vss vss sg13_lv_nmos w=1u l=0.13u
+ ng=1
xq1 vcc b e vss npn13G2 Nx=1
r1 d vcc 1k
.ends vm_top
"""


def raw(points: list[dict[str, float]]) -> str:
    """An ascii raw file of the node voltages in `points`."""
    names = list(points[0])
    lines = ["Title: test", "Plotname: Transient Analysis", "Flags: real",
             f"No. Variables: {len(names)}", f"No. Points: {len(points)}", "Variables:"]
    lines += [f"\t{k}\t{name}\tvoltage" for k, name in enumerate(names)]
    lines.append("Values:")
    for k, point in enumerate(points):
        lines.append(f" {k}\t{point[names[0]]:.9e}")
        lines += [f"\t{point[name]:.9e}" for name in names[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def folder(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    return tmp_path


def table(folder, points):
    (folder / "r.raw").write_text(raw(points))
    return ratings.read_raw(folder / "r.raw")


def test_devices_are_found_under_vm_top(folder):
    found = ratings.devices(*ratings.read_netlist([folder / "run.sp", folder / "cells.spice"]))
    assert [d[0] for d in found["mos"]] == ["x0.xtop.xm1"]
    assert found["mos"][0][2] == ["x0.xtop.d", "a", "0", "0"]
    assert found["npn"] == [("x0.xtop.xq1", ["vcc", "x0.xtop.b", "x0.xtop.e"])]


def test_worst_pair_and_junction_over_time(folder):
    found = ratings.devices(*ratings.read_netlist([folder / "run.sp", folder / "cells.spice"]))
    points = [{"time": 0.0, "vcc": 3.3, "a": 0.5, "x0.xtop.d": 1.0, "x0.xtop.b": 0.2, "x0.xtop.e": 0.9},
              {"time": 1.0, "vcc": 3.3, "a": 1.2, "x0.xtop.d": 0.1, "x0.xtop.b": 1.0, "x0.xtop.e": 0.1}]
    lv, eb = ratings.worst(table(folder, points), found)
    assert lv == (pytest.approx(1.2), "x0.xtop.xm1 g-s")
    assert eb == (pytest.approx(0.7), "x0.xtop.xq1")


def test_worst_pair_in_either_order(folder):
    found = ratings.devices(*ratings.read_netlist([folder / "run.sp", folder / "cells.spice"]))
    points = [{"time": 0.0, "vcc": 3.3, "a": 0.5, "x0.xtop.d": 1.4, "x0.xtop.b": 0.0, "x0.xtop.e": 0.0},
              {"time": 1.0, "vcc": 3.3, "a": 0.5, "x0.xtop.d": -0.2, "x0.xtop.b": 0.0, "x0.xtop.e": 0.0}]
    lv, _ = ratings.worst(table(folder, points), found)
    assert lv == (pytest.approx(1.4), "x0.xtop.xm1 d-s")


def test_missing_raw_file_fails(folder):
    with pytest.raises(ratings.RatingsError, match="missing"):
        ratings.read_raw(folder / "none.raw")


def test_missing_node_fails(folder):
    found = ratings.devices(*ratings.read_netlist([folder / "run.sp", folder / "cells.spice"]))
    points = [{"time": 0.0, "vcc": 3.3, "a": 0.0, "x0.xtop.b": 0.0, "x0.xtop.e": 0.0}]
    with pytest.raises(ratings.RatingsError, match="x0.xtop.d"):
        ratings.worst(table(folder, points), found)


def test_truncated_raw_file_fails(folder):
    points = [{"time": 0.0, "vcc": 3.3}, {"time": 1.0, "vcc": 3.3}]
    text = raw(points).rsplit("\n", 3)[0] + "\n"
    (folder / "t.raw").write_text(text)
    with pytest.raises(ratings.RatingsError):
        ratings.read_raw(folder / "t.raw")

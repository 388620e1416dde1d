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
    lv, eb, vce = ratings.worst(table(folder, points), found)
    assert lv == (pytest.approx(1.2), "x0.xtop.xm1 g-s")
    assert eb == (pytest.approx(0.7), "x0.xtop.xq1")
    assert vce is None


def test_worst_pair_in_either_order(folder):
    found = ratings.devices(*ratings.read_netlist([folder / "run.sp", folder / "cells.spice"]))
    points = [{"time": 0.0, "vcc": 3.3, "a": 0.5, "x0.xtop.d": 1.4, "x0.xtop.b": 0.0, "x0.xtop.e": 0.0},
              {"time": 1.0, "vcc": 3.3, "a": 0.5, "x0.xtop.d": -0.2, "x0.xtop.b": 0.0, "x0.xtop.e": 0.0}]
    lv, _, _ = ratings.worst(table(folder, points), found)
    assert lv == (pytest.approx(1.4), "x0.xtop.xm1 d-s")


# ---- Vce of conducting npn13G2 ------------------------------------------------------------------
# xq1 stands VCC less its emitter; xq2 carries the bias at a low Vce
TWO_NPN = CELLS.replace("r1 d vcc 1k", "xq2 c2 b2 e2 vss npn13G2 Nx=1\nr1 d vcc 1k")
IC1 = "i(@q.x0.xtop.xq1.qnpn13g2[ic])"
IC2 = "i(@q.x0.xtop.xq2.qnpn13g2[ic])"


@pytest.fixture
def two_npn(tmp_path):
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(TWO_NPN)
    found = ratings.devices(*ratings.read_netlist([tmp_path / "run.sp", tmp_path / "cells.spice"]))
    return tmp_path, found


def point(time, e1, ic1, c2, ic2):
    return {"time": time, "vcc": 3.3, "a": 0.0, "x0.xtop.d": 0.0, "x0.xtop.b": 0.0, "x0.xtop.e": e1,
            "x0.xtop.c2": c2, "x0.xtop.b2": 0.8, "x0.xtop.e2": 0.0, IC1: ic1, IC2: ic2}


def test_vce_known_answer(two_npn):
    folder, found = two_npn
    points = [point(0.0, 2.0, 1e-3, 1.1, 2e-3), point(1.0, 1.9, 1e-3, 1.5, 2e-3),
              point(2.0, 0.2, 1e-9, 1.0, 2e-3)]
    _, _, vce = ratings.worst(table(folder, points), found)
    assert vce == (pytest.approx(1.5), "x0.xtop.xq2")


def test_vce_above_limit_under_1ua_passes(two_npn):
    folder, found = two_npn
    points = [point(0.0, 1.0, 0.9e-6, 1.2, 1e-3), point(1.0, 0.5, -0.9e-6, 1.2, 1e-3)]
    _, _, vce = ratings.worst(table(folder, points), found)
    assert vce == (pytest.approx(1.2), "x0.xtop.xq2")
    assert vce[0] <= 1.6


def test_vce_above_limit_over_1ua_fails(two_npn):
    folder, found = two_npn
    points = [point(0.0, 1.0, 1.1e-6, 1.2, 1e-3), point(1.0, 0.5, 0.5e-6, 1.2, 1e-3)]
    _, _, vce = ratings.worst(table(folder, points), found)
    assert vce == (pytest.approx(2.3), "x0.xtop.xq1")
    assert vce[0] > 1.6


def test_one_current_missing_fails(two_npn):
    folder, found = two_npn
    points = [point(0.0, 1.0, 1e-3, 1.2, 1e-3)]
    del points[0][IC2]
    with pytest.raises(ratings.RatingsError, match="xq2"):
        ratings.worst(table(folder, points), found)


def test_nothing_conducting_fails(two_npn):
    folder, found = two_npn
    points = [point(0.0, 1.0, 1e-9, 1.2, 1e-9)]
    with pytest.raises(ratings.RatingsError, match="nothing to judge"):
        ratings.worst(table(folder, points), found)


def test_save_list_holds_terminals_and_currents(two_npn):
    _, found = two_npn
    names = ratings.save_list(found)
    assert "0" not in names
    assert {"vcc", "a", "x0.xtop.d", "x0.xtop.c2", "x0.xtop.e2"} <= set(names)
    assert names[-2:] == ["@q.x0.xtop.xq1.qnpn13g2[ic]", "@q.x0.xtop.xq2.qnpn13g2[ic]"]


# ---- the command line ---------------------------------------------------------------------------
def test_raw_files_named_give_their_prefixes():
    assert ratings.runs_from([]) == ratings.RUNS
    assert ratings.runs_from(["ratings_wake.raw"]) == [("ratings_wake.raw", "wake")]
    with pytest.raises(ratings.RatingsError, match="ratings_PREFIX"):
        ratings.runs_from(["wake.raw"])


def test_main_prints_the_figures_of_a_named_file(two_npn, monkeypatch, capsys):
    folder, _ = two_npn
    points = [point(0.0, 2.0, 1e-3, 1.1, 2e-3), point(1.0, 1.9, 1e-3, 1.5, 2e-3)]
    (folder / "ratings_wake.raw").write_text(raw(points))
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ratings.main(["ratings.py", "x0", "ratings_wake.raw"]) == 0
    out = capsys.readouterr().out
    assert "wake_eb_reverse_max_v = 2\n" in out
    assert "wake_vce_on_max_v = 1.5" in out


def test_main_fails_on_a_missing_file(two_npn, monkeypatch, capsys):
    folder, _ = two_npn
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    assert ratings.main(["ratings.py", "x0", "ratings_wake.raw"]) == 1
    assert "missing" in capsys.readouterr().err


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


def test_garbled_value_fails(folder):
    text = raw([{"time": 0.0, "vcc": 3.3}]).replace("3.300000000e+00", "3.3x")
    (folder / "g.raw").write_text(text)
    with pytest.raises(ratings.RatingsError, match="garbled"):
        ratings.read_raw(folder / "g.raw")


def test_value_not_finite_fails(folder):
    (folder / "n.raw").write_text(raw([{"time": 0.0, "vcc": float("nan")}]))
    with pytest.raises(ratings.RatingsError, match="not finite"):
        ratings.read_raw(folder / "n.raw")

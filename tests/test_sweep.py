"""Tests of the state sweep."""

from __future__ import annotations

import cmath
import json
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from sweep import figures as fg  # noqa: E402
from sweep.__main__ import read_figures, summary  # noqa: E402
from trim.bench import kit_header, read_corner  # noqa: E402

FREQS = [24e9 + 0.5e9 * i for i in range(9)]
@pytest.fixture
def ngspice_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH: these tests run it"


# a missing ngspice fails these tests rather than skipping them
needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")


# ---- synthetic responses with known errors -----------------------------------------------------
def synthetic(offset=lambda p, f: 0.0, gain=lambda p: 0.0, ampm=lambda p, a: 0.0, base=0.0):
    """Ideal states turned by offset (deg) and scaled by gain (dB), over a common delay."""
    out = {}
    for p, a in fg.states():
        out[(p, a)] = [0.5 * 10 ** ((gain(p) - 0.5 * a) / 20)
                       * cmath.exp(1j * math.radians(base - 30 * (f / 1e9 - 24) + p * fg.STEP_DEG
                                                     + offset(p, f) + ampm(p, a)))
                       for f in FREQS]
    return out


def offset_after_reference(deg):
    return lambda p, f: deg if p else 0.0


def test_gain_and_phase_of_one_value():
    assert fg.gain_db(0.5) == pytest.approx(0.0)
    assert fg.gain_db(1.0) == pytest.approx(6.0206, abs=1e-4)
    assert fg.gain_db(-0.25j) == pytest.approx(-6.0206, abs=1e-4)
    assert fg.phase_deg(1j) == pytest.approx(90.0)
    assert fg.phase_deg(-1j) == pytest.approx(-90.0)


def test_ideal_states_have_no_error():
    f = fg.sweep_figures(FREQS, synthetic(base=179.0))
    assert max(f.rms_phase) == pytest.approx(0.0, abs=1e-9)
    assert max(f.rms_amplitude) == pytest.approx(0.0, abs=1e-9)
    assert f.step_min[0] == pytest.approx(fg.STEP_DEG) and f.step_max[0] == pytest.approx(fg.STEP_DEG)
    assert f.am_pm[0][0] == pytest.approx(0.0, abs=1e-9)


def test_known_offset_against_the_reference():
    f = fg.sweep_figures(FREQS, synthetic(offset_after_reference(3.0)))
    assert f.rms_phase == pytest.approx([3.0 * math.sqrt(127 / 128)] * 9)
    assert f.step_max == pytest.approx((fg.STEP_DEG + 3.0, 0))
    assert f.step_min == pytest.approx((fg.STEP_DEG - 3.0, 127))


def test_twice_the_offset_gives_twice_the_error():
    one = fg.sweep_figures(FREQS, synthetic(offset_after_reference(1.5)))
    two = fg.sweep_figures(FREQS, synthetic(offset_after_reference(3.0)))
    assert two.worst_rms_phase[0] == pytest.approx(2 * one.worst_rms_phase[0])
    assert two.step_max[0] - fg.STEP_DEG == pytest.approx(2 * (one.step_max[0] - fg.STEP_DEG))


def test_known_amplitude_error_and_its_double():
    one = fg.sweep_figures(FREQS, synthetic(gain=lambda p: 0.2 * (p % 2)))
    two = fg.sweep_figures(FREQS, synthetic(gain=lambda p: 0.4 * (p % 2)))
    assert one.rms_amplitude == pytest.approx([0.1] * 9)
    assert two.rms_amplitude == pytest.approx([0.2] * 9)
    assert one.worst_rms_phase[0] == pytest.approx(0.0, abs=1e-9)


def test_swapped_sign_of_the_offset():
    f = fg.sweep_figures(FREQS, synthetic(offset_after_reference(-3.0)))
    assert fg.phase_errors([p * fg.STEP_DEG - 3.0 * bool(p) for p in range(128)])[5] \
        == pytest.approx(-3.0)
    assert f.step_min == pytest.approx((fg.STEP_DEG - 3.0, 0))
    assert f.step_max == pytest.approx((fg.STEP_DEG + 3.0, 127))


def test_phase_turning_the_wrong_way():
    f = fg.sweep_figures(FREQS, synthetic(offset=lambda p, f: -2 * p * fg.STEP_DEG))
    assert f.step_max[0] == pytest.approx(-fg.STEP_DEG)
    assert f.worst_rms_phase[0] > 100


@pytest.mark.parametrize("at", [0, 8])
def test_worst_frequency_in_either_order(at):
    offset = lambda p, f: (4.0 if f == FREQS[at] else 1.0) * bool(p)  # noqa: E731
    f = fg.sweep_figures(FREQS, synthetic(offset))
    assert f.worst_rms_phase == pytest.approx((4.0 * math.sqrt(127 / 128), FREQS[at]))


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_largest_magnitude_keeps_its_sign(sign):
    f = fg.sweep_figures(FREQS, synthetic(ampm=lambda p, a: sign * (5.0 if a == 3 else 0.2 * a)
                                          if p == 0 else -0.1 * a))
    assert f.am_pm[0] == pytest.approx((sign * 5.0, 3))
    assert f.am_pm[48] == pytest.approx((-1.5, 15))


def test_step_wraps_across_180():
    phases = [wrapped for wrapped in (fg.STEP_DEG * p + 179.0 for p in range(128))]
    phases = [x - 360 if x > 180 else x for x in phases]
    assert fg.steps(phases) == pytest.approx([fg.STEP_DEG] * 128)


@pytest.mark.parametrize("pick,rows,want", [
    ("max", [("1", 2.0), ("2", 3.0)], (3.0, "2")),
    ("max", [("2", 3.0), ("1", 2.0)], (3.0, "2")),
    ("min", [("1", 1.2), ("2", 0.9)], (0.9, "2")),
    ("min", [("2", 0.9), ("1", 1.2)], (0.9, "2")),
    ("maxabs", [("1", 3.0), ("2", -4.0)], (-4.0, "2")),
    ("maxabs", [("2", -4.0), ("1", 3.0)], (-4.0, "2")),
])
def test_worst_of_in_both_orders(pick, rows, want):
    assert fg.worst_of(rows, pick) == want


# ---- inputs that must fail --------------------------------------------------------------------
def test_missing_state_fails():
    r = synthetic()
    del r[(5, 0)]
    with pytest.raises(fg.FigureError, match="p=5, a=0 is missing"):
        fg.sweep_figures(FREQS, r)


def test_missing_amplitude_state_fails():
    r = synthetic()
    del r[(48, 7)]
    with pytest.raises(fg.FigureError, match="p=48, a=7"):
        fg.sweep_figures(FREQS, r)


@pytest.mark.parametrize("bad", [complex(math.nan, 0), 0j, complex(math.inf, 1)])
def test_garbled_value_fails(bad):
    r = synthetic()
    r[(17, 0)][3] = bad
    with pytest.raises(fg.FigureError, match="p=17"):
        fg.sweep_figures(FREQS, r)


def test_short_state_fails():
    r = synthetic()
    r[(9, 0)] = r[(9, 0)][:8]
    with pytest.raises(fg.FigureError, match="8 points"):
        fg.sweep_figures(FREQS, r)


def test_band_without_26_ghz_fails():
    with pytest.raises(fg.FigureError, match="26 GHz"):
        fg.sweep_figures([f + 0.1e9 for f in FREQS], synthetic())
    with pytest.raises(fg.FigureError):
        fg.sweep_figures([], {})


def test_wrong_count_and_empty_rows_fail():
    with pytest.raises(fg.FigureError):
        fg.steps([0.0] * 127)
    with pytest.raises(fg.FigureError):
        fg.am_pm([0.0] * 15)
    with pytest.raises(fg.FigureError):
        fg.rms([])
    with pytest.raises(fg.FigureError):
        fg.worst_of([], "max")


# ---- figures files and the summary ----------------------------------------------------------
def record(gt=15, phase=2.0, step=1.5, ampm=-3.0, failed=False):
    fig = {"worst_rms_phase": [phase, 24e9], "worst_rms_amplitude": [0.3, 28e9],
           "step_min": [step, 64], "step_max": [4.0, 0], "am_pm": {"0": [ampm, 15], "48": [1.0, 15]}}
    return {"gt": gt, "qt": 8, "imbalance_db": 0.02, "quad_err_deg": 0.3, "trim_failed": failed,
            "trim_converged": True, "before": dict(fig, worst_rms_phase=[phase + 1, 24e9]),
            "after": fig}


def test_read_figures(tmp_path):
    with pytest.raises(fg.FigureError, match="missing"):
        read_figures(tmp_path)
    (tmp_path / "figures.json").write_text("{ not json")
    with pytest.raises(fg.FigureError, match="cannot be read"):
        read_figures(tmp_path)
    rec = record()
    del rec["after"]["step_min"]
    (tmp_path / "figures.json").write_text(json.dumps(rec))
    with pytest.raises(fg.FigureError, match="step_min"):
        read_figures(tmp_path)
    (tmp_path / "figures.json").write_text(json.dumps(record(phase=math.nan)))
    with pytest.raises(fg.FigureError, match="not a number"):
        read_figures(tmp_path)
    (tmp_path / "figures.json").write_text(json.dumps(record()))
    assert read_figures(tmp_path)["gt"] == 15


@pytest.mark.parametrize("order", [1, -1])
def test_summary_worst_row(order):
    rows = [("sample_1", record(phase=2.0, step=1.5, ampm=-3.0), 60.0),
            ("sample_2", record(phase=2.5, step=1.2, ampm=2.0, failed=True), 60.0)][::order]
    table, csv = summary(rows, "title")
    worst = table.splitlines()[-1]
    assert "2.50 (sample_2)" in worst and "1.20 (sample_2)" in worst
    assert "-3.00 (sample_1)" in worst
    assert "| failed |" in table and len(csv.splitlines()) == 3


def test_nominal_header_has_no_mismatch():
    corner = read_corner(ROOT / "signoff" / "noon_vector.limits.toml", "ss_cold")
    lines = kit_header(corner, 0, None, options="reltol=1e-4", mismatch=False).splitlines()
    assert any(ln.endswith("cornerMOSlv.lib mos_ss") for ln in lines)
    assert any(ln.endswith("cornerHBT.lib hbt_wcs") for ln in lines)
    assert not any("mismatch" in ln for ln in lines)
    assert ".temp -40" in lines and ".param vdd=2.7" in lines


# ---- whole runs on the stand-in ---------------------------------------------------------------
def make_root(tmp: Path, vm_top="trim_standin_vm_top.spice") -> Path:
    root = tmp / "proj"
    for d in ("tools", "circuits", "benches", "signoff"):
        (root / d).mkdir(parents=True)
    shutil.copy(CASES / "sweep_standin_encoder.py", root / "tools" / "encoder_codes.py")
    shutil.copy(CASES / vm_top, root / "circuits" / "vm_top.spice")
    shutil.copy(ROOT / "circuits" / "lumped.spice", root / "circuits")
    shutil.copy(CASES / "trim_standin_fixture.sp", root / "benches" / "fixture.sp")
    shutil.copy(ROOT / "signoff" / "noon_vector.limits.toml", root / "signoff")
    (root / "header.spice").write_text(
        "* stand-in header\n.option seed=3\n.temp -40\n.param vdd=2.7\n.param vdd12=1.08\n"
        ".param iref=77.68e-6\n.param standin_imb_db=0.8\n.param standin_quad_deg=4.0\n")
    return root


def run_cli(root: Path, *args):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    env.pop("SPICE_USERINIT_DIR", None)
    return subprocess.run([sys.executable, "-m", "sweep", "--corner", "ss_cold", "--root", str(root),
                           "--out", str(root / "out"), *args], cwd=root, env=env,
                          capture_output=True, text=True, timeout=300)


@needs_ngspice
def test_standin_sweep(tmp_path):
    root = make_root(tmp_path)
    p = run_cli(root, "--samples", "0", "--header", str(root / "header.spice"))
    assert p.returncode == 0, p.stderr
    run = root / "out" / "ss_cold" / "nominal"
    rec = json.loads((run / "figures.json").read_text())
    assert rec["gt"] < 16 and rec["qt"] > 8 and not rec["trim_failed"]
    assert rec["after"]["worst_rms_phase"][0] < rec["before"]["worst_rms_phase"][0]
    assert rec["quad_err_mid_deg"] == pytest.approx(4.0, abs=0.01)

    # predict 26 GHz before trim from the codes, the measured imbalance and the quadrature error
    sys.path.insert(0, str(CASES))
    from sweep_standin_encoder import codes
    q = 1j * 10 ** (-rec["imbalance_mid_db"] / 20) * cmath.exp(1j * math.radians(4.0))
    errors = []
    for p_, c in enumerate(codes([(p_, 0) for p_ in range(128)])):
        v = (1 - 2 * c["si"]) * c["ci"] + (1 - 2 * c["sq"]) * c["cq"] * q
        errors.append(fg.wrap_deg(math.degrees(cmath.phase(v)) - p_ * fg.STEP_DEG))
    assert rec["before"]["rms_phase"][4] == pytest.approx(fg.rms(errors), abs=0.01)
    assert rec["after"]["step_min"][0] > 1.0 and rec["after"]["step_max"][0] < 4.6
    assert len((run / "states.csv").read_text().splitlines()) == 1 + 2 * 158 * 9
    assert "RMS phase" in p.stdout and "| nominal |" in p.stdout
    assert (root / "out" / "ss_cold" / "summary.csv").is_file()


@needs_ngspice
def test_failed_simulation_names_the_run(tmp_path):
    root = make_root(tmp_path, vm_top="trim_standin_broken.spice")
    p = run_cli(root, "--samples", "0", "--header", str(root / "header.spice"))
    assert p.returncode == 1
    assert "ngspice failed" in p.stderr and "FAILED: nominal" in p.stderr
    assert not (root / "out" / "ss_cold" / "nominal" / "figures.json").exists()


@needs_ngspice
def test_netlist_given_in_place_of_the_circuits(tmp_path):
    root = make_root(tmp_path)
    given = tmp_path / "cells.spice"
    shutil.copy(CASES / "trim_standin_broken.spice", given)
    p = run_cli(root, "--samples", "0", "--header", str(root / "header.spice"),
                "--netlist", str(given))
    assert p.returncode == 1 and "ngspice failed" in p.stderr
    assert f"netlists {given}" in p.stderr
    p = run_cli(root, "--samples", "0", "--header", str(root / "header.spice"),
                "--netlist", str(tmp_path / "none.spice"))
    assert p.returncode == 1 and "none.spice is missing" in p.stderr


def test_run_folder_without_its_job(tmp_path):
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "sweep.sample", str(tmp_path)], env=env,
                       capture_output=True, text=True, timeout=60)
    assert p.returncode == 1 and "job.json is missing" in p.stderr


@pytest.mark.parametrize("args", [["--samples", "-1"], ["--samples", "x"],
                                  ["--samples", "2", "--header", "h.spice"],
                                  ["--samples", "1", "--jobs", "0"]])
def test_bad_arguments(tmp_path, args):
    p = run_cli(make_root(tmp_path), *args)
    assert p.returncode == 2


def test_unknown_corner(tmp_path):
    root = make_root(tmp_path)
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    p = subprocess.run([sys.executable, "-m", "sweep", "--corner", "ss_warm", "--samples", "0",
                        "--root", str(root)], cwd=root, env=env, capture_output=True, text=True,
                       timeout=60)
    assert p.returncode == 1 and "unknown corner 'ss_warm'" in p.stderr

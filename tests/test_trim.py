"""Tests of the trim procedure (trim/): its search, and its whole run on a behavioural stand-in.

The stand-in (tests/cases/trim_standin_vm_top.spice) has vm_top's ports and I/Q gains and phases
that follow the GT and QT pins; the tests run it in a project tree of their own, with a stand-in
encoder tool and fixture, so that they need neither the kit nor Icarus and take seconds.
"""

from __future__ import annotations

import math
import os
import random
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))

from trim import search  # noqa: E402
from trim.bench import (SetupError, bits, check_codes, kit_header, netlist_files,  # noqa: E402
                        nextstage_ports, read_corner, spice_options)
from trim.ngspice import Session, SimError  # noqa: E402

@pytest.fixture
def ngspice_on_path():
    assert shutil.which("ngspice"), "ngspice is not on PATH: these tests run it"


# a missing ngspice fails these tests rather than skipping them
needs_ngspice = pytest.mark.usefixtures("ngspice_on_path")


# ---- the search alone, on figures from formulas -------------------------------------------------
def model(imb0, quad0, kg=0.12, cg=0.001, kq=1.1, pull_g=0.2, pull_q=0.01):
    """Imbalance (dB) and quadrature error (deg) of a sample with raw imb0, quad0, shaped like
    the stand-in: compressive GT, GT pulling the phase, QT pulling the gain."""
    def measure(gt, qt):
        g, q = gt - 16, qt - 8
        imb = imb0 + kg * g - cg * g * abs(g) - pull_q * q
        quad = quad0 - kq * q - 0.01 * q * abs(q) - pull_g * g
        return imb, quad
    return measure


def best_possible(measure, qt):
    return min(abs(measure(g, qt)[0]) for g in range(32))


def test_wrap():
    assert search.wrap_deg(190) == pytest.approx(-170)
    assert search.wrap_deg(-190) == pytest.approx(170)
    assert search.wrap_deg(180) == pytest.approx(180)
    assert search.wrap_deg(-180) == pytest.approx(180)
    assert search.wrap_deg(-3.5) == pytest.approx(-3.5)


def test_converges_on_one_sample():
    m = model(0.8, 4.0)
    r = search.trim(m)
    assert not r.failed and r.converged and r.rounds <= 3
    assert abs(r.imbalance_db) == pytest.approx(best_possible(m, r.qt))
    assert abs(r.imbalance_db) < 0.06 and abs(r.quad_err_deg) < 0.6
    assert r.imbalance_mid_db == pytest.approx(0.8) and r.quad_err_mid_deg == pytest.approx(4.0)
    assert r.evaluations <= 16


@pytest.mark.parametrize("seed", range(40))
def test_converges_over_the_raw_spread(seed):
    """The budgeted spread: raw imbalance within +/-1.0 dB against GT's +/-1.6 dB, quadrature
    within +/-4 deg plus GT's pull of up to +/-3 deg against QT's +/-8.8 deg; slopes 20% off nominal.
    The codes end where no neighbour is better, within the row's limit, in three rounds at most."""
    rnd = random.Random(seed)
    m = model(rnd.uniform(-1.0, 1.0), rnd.uniform(-4, 4), kg=0.12 * rnd.uniform(0.9, 1.2),
              kq=1.1 * rnd.uniform(0.8, 1.2), pull_g=rnd.uniform(-0.19, 0.19))
    r = search.trim(m)
    assert not r.failed, r.reason
    assert r.rounds <= 3
    assert abs(r.imbalance_db) < 0.25
    for dg in (-1, 1):
        assert abs(m(r.gt + dg, r.qt)[0]) >= abs(r.imbalance_db) - 1e-12
    if r.converged:
        for dq in (-1, 1):
            assert abs(m(r.gt, r.qt + dq)[1]) >= abs(r.quad_err_deg) - 1e-12
    assert abs(r.quad_err_deg) < 1.1
    assert r.evaluations <= 20


def test_imbalance_beyond_gt_range_fails():
    r = search.trim(model(3.0, 0.0))
    assert r.failed and r.gt == 0 and "GT" in r.reason
    assert r.imbalance_db > 1.0          # still printed: what the end code leaves


def test_quadrature_beyond_qt_range_fails():
    r = search.trim(model(0.0, -12.0))
    assert r.failed and r.qt == 0 and "QT" in r.reason


def test_no_sensitivity_fails():
    r = search.trim(lambda gt, qt: (0.5, 1.0 - 1.1 * (qt - 8)))
    assert r.failed and "no measurable effect" in r.reason


def test_non_finite_figure_is_an_error():
    with pytest.raises(search.TrimError):
        search.trim(lambda gt, qt: (math.nan, 0.0))


def test_bits_and_codes():
    assert bits(16, ["gt4", "gt3", "gt2", "gt1", "gt0"]) == dict(gt4=1, gt3=0, gt2=0, gt1=0, gt0=0)
    assert bits(5, ["q3", "q2", "q1", "q0"]) == dict(q3=0, q2=1, q1=0, q0=1)
    with pytest.raises(ValueError):
        bits(32, ["a", "b", "c", "d", "e"])
    with pytest.raises(SetupError):
        check_codes([dict(si=0, sq=0, ci=64, cq=0), dict(si=0, sq=0, ci=0, cq=63)])
    with pytest.raises(SetupError):
        check_codes([dict(si=0, sq=0, ci=63)])


# ---- the standalone header --------------------------------------------------------------------
def test_kit_header_of_a_sample():
    c = read_corner(ROOT / "signoff" / "noon_vector.limits.toml", "ss_cold")
    h = kit_header(c, 7).splitlines()
    assert any(ln.endswith("cornerMOSlv.lib mos_ss_mismatch") for ln in h)
    assert any(ln.endswith("cornerHBT.lib hbt_wcs_mismatch") for ln in h)
    assert any(ln.endswith("cornerDIO.lib dio_ss") for ln in h)
    assert ".option seed=7" in h and ".temp -40" in h
    assert ".param vdd=2.7" in h and ".param vdd12=1.08" in h and ".param iref=7.768e-05" in h
    with pytest.raises(SetupError, match="unknown corner"):
        read_corner(ROOT / "signoff" / "noon_vector.limits.toml", "tt_hot")


def test_fixture_ports(tmp_path):
    two = tmp_path / "two.sp"
    two.write_text(".subckt nextstage a b\n.ends nextstage\n")
    three = tmp_path / "three.sp"
    three.write_text("* x\n.SUBCKT nextstage a b vcc\n.ends\n")
    assert nextstage_ports(two) == ["a", "b"]
    with pytest.raises(SetupError, match="expected"):
        nextstage_ports(three)
    assert nextstage_ports(CASES / "trim_standin_fixture.sp") == ["a", "b"]
    with pytest.raises(SetupError):
        nextstage_ports(CASES / "trim_standin_vm_top.spice")


def test_netlist_must_hold_every_block_of_vm_top(tmp_path):
    """The sign-off tool's netlist holds only the bench's cells: a block missing is named."""
    (tmp_path / "circuits").mkdir()
    (tmp_path / "circuits" / "vm_top.spice").write_text(
        ".subckt vm_top a b\nxq a b x1 vm_qap\nxs a x1\n+ b vm_slice\n"
        "xl a b ind_q12 l=40p\n.ends vm_top\n")
    shutil.copy(ROOT / "circuits" / "lumped.spice", tmp_path / "circuits")
    cells = tmp_path / "cells.spice"
    cells.write_text(".subckt vm_qap a b c\n.ends\n")
    with pytest.raises(SetupError, match="lacks vm_slice"):
        netlist_files(tmp_path, [cells])
    cells.write_text(".subckt vm_qap a b c\n.ends\n.subckt vm_slice a b c\n.ends\n")
    files = netlist_files(tmp_path, [cells])
    assert [p.name for p in files] == ["cells.spice", "vm_top.spice", "lumped.spice"]


def test_spice_options_reach_the_standalone_header(tmp_path):
    cfg = tmp_path / "noon_vector.toml"
    cfg.write_text('[spice]\noptions = "reltol=1e-4"\n')
    assert spice_options(cfg) == "reltol=1e-4"
    assert spice_options(tmp_path / "none.toml") == ""


# ---- whole runs on the stand-in -------------------------------------------------------------------
def make_root(tmp: Path, vm_top="trim_standin_vm_top.spice", encoder=True) -> Path:
    root = tmp / "proj"
    for d in ("tools", "circuits", "benches", "signoff", "run"):
        (root / d).mkdir(parents=True, exist_ok=True)
    if encoder:
        shutil.copy(CASES / "trim_standin_encoder.py", root / "tools" / "encoder_codes.py")
    if vm_top:
        shutil.copy(CASES / vm_top, root / "circuits" / "vm_top.spice")
    shutil.copy(ROOT / "circuits" / "lumped.spice", root / "circuits" / "lumped.spice")
    shutil.copy(CASES / "trim_standin_fixture.sp", root / "benches" / "fixture.sp")
    shutil.copy(ROOT / "signoff" / "noon_vector.limits.toml", root / "signoff")
    (root / "cells.spice").write_text("* the leaf cells: none in the stand-in\n")
    return root


def header(root: Path, seed=3, imb=0.8, quad=4.0) -> Path:
    p = root / f"header_{seed}_{imb}_{quad}.spice"
    p.write_text(f"* stand-in header, sample {seed}\n.option seed={seed}\n.temp -40\n"
                 f".param vdd=2.7\n.param vdd12=1.08\n.param iref=77.68e-6\n"
                 f".param standin_imb_db={imb}\n.param standin_quad_deg={quad}\n")
    return p


def run_cli(root: Path, args=(), hdr: Path | None = None, rundir="run"):
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["PYTHONPATH"] = str(ROOT)
    env.pop("SPICE_USERINIT_DIR", None)
    if hdr is not None:
        env.update(SIGNOFF_HEADER=str(hdr), SIGNOFF_NETLIST=str(root / "cells.spice"),
                   SIGNOFF_DIR=str(root / rundir), SIGNOFF_VDD12="1.08", SIGNOFF_CORNER="ss_cold",
                   SIGNOFF_SEED="3")
    p = subprocess.run([sys.executable, "-m", "trim", *args], cwd=root, env=env,
                       capture_output=True, text=True, timeout=120)
    figs = {}
    for ln in p.stdout.splitlines():
        name, _, val = ln.partition(" = ")
        if val:
            figs[name.strip()] = float(val)
    return p, figs


@needs_ngspice
def test_standin_trim(tmp_path):
    root = make_root(tmp_path)
    p, f = run_cli(root, hdr=header(root))
    assert p.returncode == 0, p.stderr
    assert f["trim_failed"] == 0 and f["trim_converged"] == 1 and f["rounds"] <= 3
    assert abs(f["iq_imbalance_db"]) < 0.1 and abs(f["quad_err_deg"]) < 0.6
    # raw: 0.8 dB plus the seeded draw (sigma 0.05 dB); 4 deg
    assert abs(f["iq_imbalance_mid_db"] - 0.8) < 0.25
    assert f["quad_err_mid_deg"] == pytest.approx(4.0, abs=0.01)
    assert f["gt_code"] < 16 and f["qt_code"] > 8     # I too strong: GT down; Q leads: QT up
    # the codes found on the pins are the encoder's
    assert (f["p0_si"], f["p0_sq"], f["p0_ci"], f["p0_cq"]) == (0, 0, 63, 0)
    assert (f["p32_si"], f["p32_sq"], f["p32_ci"], f["p32_cq"]) == (0, 0, 0, 63)
    assert f["repeat_delta_db"] == 0 and f["repeat_delta_deg"] == 0
    for name in ("gt_slope_db", "qt_slope_deg", "gain_p0_db", "gain_p32_db", "trim_ac_runs"):
        assert name in f
    assert (root / "run" / "trim.sp").is_file() and (root / "run" / "trim.log").is_file()


@needs_ngspice
def test_sample_holds_and_samples_differ(tmp_path):
    """Same sample, same codes: the same figures (the session keeps its draw across alters).
    Another seed: another draw."""
    root = make_root(tmp_path)
    _, a = run_cli(root, hdr=header(root, seed=3), rundir="run_a")
    _, b = run_cli(root, hdr=header(root, seed=3), rundir="run_b")
    _, c = run_cli(root, hdr=header(root, seed=4), rundir="run_c")
    assert a["iq_imbalance_mid_db"] == b["iq_imbalance_mid_db"]
    assert a["iq_imbalance_db"] == b["iq_imbalance_db"] and a["gt_code"] == b["gt_code"]
    assert a["iq_imbalance_mid_db"] != c["iq_imbalance_mid_db"]


@needs_ngspice
def test_beyond_gt_range_is_a_failed_sample(tmp_path):
    root = make_root(tmp_path)
    p, f = run_cli(root, hdr=header(root, imb=3.0, quad=0.0))
    assert p.returncode == 0, p.stderr
    assert f["trim_failed"] == 1 and f["gt_code"] == 0
    assert f["iq_imbalance_db"] > 1.0                   # measured figures still printed
    assert "FAILED" in p.stderr and "GT at 0" in p.stderr


@pytest.mark.parametrize("bad", ["0", "-3", "x", "1.5", ""])
def test_bad_sample_number(tmp_path, bad):
    root = make_root(tmp_path)
    p, f = run_cli(root, ["--corner", "ss_cold", f"--sample={bad}"])
    assert p.returncode != 0 and "positive integer" in p.stderr and not f


def test_unknown_corner(tmp_path):
    root = make_root(tmp_path)
    p, f = run_cli(root, ["--corner", "ss_warm", "--sample", "2"])
    assert p.returncode == 1 and "unknown corner 'ss_warm'" in p.stderr and not f


def test_neither_mode(tmp_path):
    p, f = run_cli(make_root(tmp_path))
    assert p.returncode == 1 and "SIGNOFF_HEADER" in p.stderr and not f


@needs_ngspice
def test_failing_simulation(tmp_path):
    root = make_root(tmp_path, vm_top="trim_standin_broken.spice")
    p, f = run_cli(root, hdr=header(root))
    assert p.returncode == 1 and "ngspice failed" in p.stderr
    assert "gt_code" not in f and "iq_imbalance_db" not in f


@needs_ngspice
def test_deck_error_that_asks_a_question(tmp_path):
    """A netlist error makes ngspice ask 'Run Spice anyway? y/n'; the run must not hang."""
    root = make_root(tmp_path)
    hdr = root / "header_noparams.spice"
    hdr.write_text(".param vdd=2.7\n.param vdd12=1.08\n.param iref=77.68e-6\n")
    p, f = run_cli(root, hdr=hdr)
    assert p.returncode == 1 and "standin_imb_db" in p.stderr and not f


def test_missing_encoder_tool(tmp_path):
    root = make_root(tmp_path, encoder=False)
    p, f = run_cli(root, hdr=header(root))
    assert p.returncode == 1 and "encoder_codes.py is missing" in p.stderr and not f


def test_missing_vm_top(tmp_path):
    root = make_root(tmp_path, vm_top=None)
    p, f = run_cli(root, hdr=header(root))
    assert p.returncode == 1 and "vm_top.spice is missing" in p.stderr and not f


@needs_ngspice
def test_codes_come_from_the_encoder(tmp_path, capsys):
    """The codes given by the encoder function are the ones applied and printed."""
    from trim.__main__ import main
    root = make_root(tmp_path)
    env = {"SIGNOFF_HEADER": str(header(root)), "SIGNOFF_NETLIST": str(root / "cells.spice"),
           "SIGNOFF_DIR": str(root / "run"), "SIGNOFF_VDD12": "1.08", "PATH": os.environ["PATH"]}
    codes = [dict(si=0, sq=0, ci=50, cq=0), dict(si=0, sq=1, ci=0, cq=50)]
    rc = main(["--root", str(root)], env=env, codes=codes)
    out = capsys.readouterr()
    assert rc == 0, out.err
    f = {k.strip(): float(v) for k, _, v in (ln.partition(" = ") for ln in out.out.splitlines()) if v}
    assert (f["p0_ci"], f["p32_sq"], f["p32_cq"]) == (50, 1, 50)
    # SQ = 1 turns the Q path over: p = 32 now lags p = 0 by 90 deg, and the trim says so
    assert abs(abs(f["quad_err_mid_deg"]) - 176.0) < 0.5
    log = (root / "run" / "trim.log").read_text()
    assert "alter vcq5 dc=1.08" in log and "alter vsq dc=1.08" in log


def test_ngspice_that_dies(tmp_path):
    fake = tmp_path / "fake_ngspice"
    fake.write_text("#!/bin/sh\nread line\necho 'half a line'\nexit 3\n")
    fake.chmod(0o755)
    s = Session(tmp_path, exe=str(fake))
    with pytest.raises(SimError, match="exit code 3"):
        s.run(["source x.sp"], what="source")
    s.close()


# ---- the bench's way round an operating point that no stepping path reaches --------------------
class StuckSession:
    """Stands in for ngspice: the AC run of any state with SI high fails its operating point
    unless direct Newton is on, or with transient set reaches it only through the transient."""

    OUT = "real(v(rfout_p)-v(rfout_n)) = 0.25", "imag(v(rfout_p)-v(rfout_n)) = -0.5"

    def __init__(self, transient=False):
        self.sent, self.newton, self.si, self.transient = [], False, 0.0, transient

    def run(self, commands, what=""):
        self.sent += commands
        for command in commands:
            if command.startswith("option noopiter"):
                self.newton = command.endswith("=0")
            elif command.startswith("alter vsi"):
                self.si = float(command.split("=")[1])
            elif command.startswith("ac") and self.si > 0 and not self.newton:
                if self.transient:
                    return ["Note: Transient op started", "Note: Transient op finished successfully",
                            *self.OUT]
                raise SimError(f"ngspice failed ({what}): Error: The operating point could not be "
                               "simulated successfully.")
        return list(self.OUT)


def stuck_bench(transient=False):
    from trim.bench import Bench
    return Bench(StuckSession(transient), Path("unread.sp"), [], 1.2)


def test_newton_from_the_last_converged_state():
    bench = stuck_bench()
    assert bench.state(16, 8, dict(si=0, sq=0, ci=8, cq=63)) == complex(0.25, -0.5)
    assert bench.state(16, 8, dict(si=1, sq=0, ci=8, cq=63)) == complex(0.25, -0.5)
    sent = bench.s.sent
    retry = sent.index("option noopiter=0")
    assert "op" in sent[:retry] and "alter vsi dc=0" in sent[sent.index("alter vsi dc=1.2"):retry]
    assert sent[-1] == "option noopiter" and not bench.s.newton


def test_operating_point_missed_at_the_first_state_fails():
    with pytest.raises(SimError, match="operating point"):
        stuck_bench().state(16, 8, dict(si=1, sq=0, ci=8, cq=63))


def test_point_from_the_transient_is_not_taken():
    bench = stuck_bench(transient=True)
    bench.state(16, 8, dict(si=0, sq=0, ci=8, cq=63))
    assert bench.state(16, 8, dict(si=1, sq=0, ci=8, cq=63)) == complex(0.25, -0.5)
    assert "option noopiter=0" in bench.s.sent
    with pytest.raises(SimError, match="transient"):
        stuck_bench(transient=True).state(16, 8, dict(si=1, sq=0, ci=8, cq=63))

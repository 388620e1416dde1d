"""python3 -m trim: the production trim of one mismatch sample.

Under the sign-off tool (a command bench): no arguments; it reads SIGNOFF_HEADER, SIGNOFF_NETLIST,
SIGNOFF_DIR, SIGNOFF_VDD12 (and SIGNOFF_CORNER, SIGNOFF_SEED for its words).
Standalone (`make trim SAMPLE=7`): python3 -m trim --corner ss_cold --sample 7 [--dir D]
builds the corner's mismatch header from the kit and the corner's values in
signoff/noon_vector.limits.toml, and takes its netlist from circuits/*.spice, with the extracted
core from build/extracted/ where `make extracted` wrote it (--schematic: the schematics only).
Both run from the project's root. Figures go to stdout as "name = number"; words to stderr.
Exit 0 when the trim ran (a failed sample prints trim_failed = 1), 1 when it could not
(a failed simulation, a missing file, an unread result), 2 for bad arguments.
"""

from __future__ import annotations

import argparse
import math
import os
import re
import sys
import time
from pathlib import Path

from .bench import (Bench, SetupError, encoder_codes, kit_header, netlist_files, read_corner,
                    spice_options, spiceinit, standalone_cells, write_deck, check_codes)
from .ngspice import Session, SimError
from .search import GT_MID, QT_MID, TrimError, trim, wrap_deg

LIMITS = Path("signoff") / "noon_vector.limits.toml"
CONFIG = Path("signoff") / "noon_vector.toml"     # its [spice] options only
# A re-run at the same codes must give the same figures: the sample held. The bound allows only the
# operating point's own convergence tolerance (a redrawn sample moves the imbalance by tenths of dB).
HOLD_DB, HOLD_DEG = 0.01, 0.1


def _sample(text: str) -> int:
    if not re.fullmatch(r"\s*[0-9]+\s*", text or "") or int(text) < 1:
        raise argparse.ArgumentTypeError(f"sample must be a positive integer, not '{text}'")
    return int(text)


def _args(argv):
    ap = argparse.ArgumentParser(prog="python3 -m trim",
                                 description="Production trim of one noon-vector mismatch sample.")
    ap.add_argument("--corner", help="corner name from signoff/noon_vector.limits.toml")
    ap.add_argument("--sample", type=_sample, help="mismatch sample (seed), a positive integer")
    ap.add_argument("--dir", help="run folder (standalone; default build/trim/CORNER_sample_N)")
    ap.add_argument("--root", default=".", help="project root (default: the current folder)")
    ap.add_argument("--schematic", action="store_true",
                    help="standalone: simulate every block's schematic, not the extracted core")
    a = ap.parse_args(argv)
    if (a.corner is None) != (a.sample is None):
        ap.error("standalone mode needs both --corner and --sample")
    return a


def _env_float(env, name):
    v = env.get(name, "")
    try:
        x = float(v)
    except ValueError:
        raise SetupError(f"{name} is '{v}', not a number") from None
    if not math.isfinite(x):
        raise SetupError(f"{name} is '{v}'")
    return x


def prepare(a, env):
    """-> (run folder, header, netlist files, fixture, vdd12, title, environment for ngspice)."""
    root = Path(a.root).resolve()
    fixture = root / "benches" / "fixture.sp"
    if a.corner is not None:
        corner = read_corner(root / LIMITS, a.corner)
        run = Path(a.dir) if a.dir else root / "build" / "trim" / f"{a.corner}_sample_{a.sample}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(kit_header(corner, a.sample, env.get("PDK_ROOT"),
                                     options=spice_options(root / CONFIG)))
        (run / "spice").mkdir(exist_ok=True)
        (run / "spice" / ".spiceinit").write_text(spiceinit(env.get("PDK_ROOT")))
        nenv = dict(env, SPICE_USERINIT_DIR=str((run / "spice").resolve()))
        cells = standalone_cells(root, a.schematic, err=sys.stderr)
        return (run, header, netlist_files(root, cells), fixture, corner.vdd12,
                f"{a.corner} sample {a.sample}", nenv)
    if not env.get("SIGNOFF_HEADER"):
        raise SetupError("give --corner and --sample, or run as the sign-off tool's command bench "
                         "(SIGNOFF_HEADER is not set)")
    for name in ("SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(name):
            raise SetupError(f"{name} is not set")
    run = Path(env["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    vdd12 = _env_float(env, "SIGNOFF_VDD12")
    seed = env.get("SIGNOFF_SEED") or "nominal"
    return (run, Path(env["SIGNOFF_HEADER"]), netlist_files(root, [Path(env["SIGNOFF_NETLIST"])]),
            fixture, vdd12, f"{env.get('SIGNOFF_CORNER', '?')} sample {seed}", dict(env))


def run_trim(a, env, codes=None, out=None, err=None) -> int:
    out, err = out or sys.stdout, err or sys.stderr
    t0 = time.monotonic()
    run, header, netlist, fixture, vdd12, title, nenv = prepare(a, env)
    root = Path(a.root).resolve()
    codes = check_codes(codes) if codes is not None else encoder_codes(root)
    deck = run / "trim.sp"
    write_deck(deck, header, netlist, fixture, vdd12, title)
    print(f"trim: {title}, deck {deck}", file=err)
    with Session(run, env=nenv) as s:
        bench = Bench(s, deck, codes, vdd12)
        res = trim(bench.measure)
        # The sample held: mid-scale again, after the whole search, gives the same figures.
        imb_again, quad_again = bench.measure(GT_MID, QT_MID)
    d_imb = imb_again - res.imbalance_mid_db
    d_quad = wrap_deg(quad_again - res.quad_err_mid_deg)
    if abs(d_imb) > HOLD_DB or abs(d_quad) > HOLD_DEG:
        raise SimError(f"the sample did not hold: mid-scale gave {res.imbalance_mid_db:.4f} dB, "
                       f"{res.quad_err_mid_deg:.3f} deg, then {imb_again:.4f} dB, {quad_again:.3f} deg")
    g0, g32 = bench.gains[(res.gt, res.qt)]
    with open(run / "trim_points.csv", "w") as f:      # the search's path, in the order measured
        f.write("gt,qt,iq_imbalance_db,quad_err_deg,gain_p0_db,gain_p32_db\n")
        for gt, qt, imb, quad in res.history:
            ga, gb = bench.gains[(gt, qt)]
            f.write(f"{gt},{qt},{imb:.5f},{wrap_deg(quad):.4f},{ga:.5f},{gb:.5f}\n")
    fig = {
        "iq_imbalance_db": res.imbalance_db,
        "quad_err_deg": res.quad_err_deg,
        "gt_code": res.gt,
        "qt_code": res.qt,
        "rounds": res.rounds,
        "trim_failed": int(res.failed),
        "trim_converged": int(res.converged),
        "iq_imbalance_mid_db": res.imbalance_mid_db,
        "quad_err_mid_deg": res.quad_err_mid_deg,
        "gain_p0_db": g0,
        "gain_p32_db": g32,
        "gt_slope_db": res.gt_slope_db,
        "qt_slope_deg": res.qt_slope_deg,
        "repeat_delta_db": d_imb,
        "repeat_delta_deg": d_quad,
        "trim_points": res.evaluations,
        "trim_ac_runs": bench.runs,
    }
    for p, c in zip((0, 32), codes):
        for k in ("si", "sq", "ci", "cq"):
            fig[f"p{p}_{k}"] = c[k]
    fig["trim_seconds"] = time.monotonic() - t0
    for k, v in fig.items():
        if isinstance(v, float) and not math.isfinite(v):
            continue        # a slope never measured (a failed sample): no figure rather than nan
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}", file=out)
    out.flush()
    if res.failed:
        print(f"trim: FAILED sample ({title}): {res.reason}", file=err)
    elif not res.converged:
        print(f"trim: codes still moving after {res.rounds} rounds ({title})", file=err)
    return 0


def main(argv=None, env=None, codes=None) -> int:
    a = _args(argv)
    env = dict(os.environ) if env is None else env
    try:
        return run_trim(a, env, codes=codes)
    except (SetupError, SimError, TrimError) as e:
        print(f"trim: error: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

"""python3 -m model: the model of one corner or mismatch sample, and its figures.

Under the sign-off tool (a command bench) it takes no arguments and reads SIGNOFF_HEADER,
SIGNOFF_NETLIST, SIGNOFF_DIR and SIGNOFF_VDD12. Standalone:
    python3 -m model --corner tt [--sample N] [--dir D] [--schematic]
with the corner's nominal models (or sample N's), the extracted core where `make extracted` wrote it.
Figures go to stdout as "name = number", progress to stderr. Exit 1 when anything could not run.
"""

from __future__ import annotations

import argparse
import math
import os
import sys
import time
from pathlib import Path

import numpy as np

from sweep.figures import FigureError, gain_db, phase_deg, states, sweep_figures
from trim.__main__ import CONFIG, LIMITS, _env_float
from trim.bench import (SetupError, encoder_codes, kit_header, netlist_files, read_corner,
                        spice_options, spiceinit, standalone_cells, write_deck)
from trim.ngspice import SimError
from trim.search import GT_MID, QT_MID, TrimError, wrap_deg

from . import blocks, deck, params, transistors
from .fit import FitError

BAND = (24e9, 28e9, 9)
COMPARE_F = (24e9, 26e9, 28e9)


def _args(argv):
    ap = argparse.ArgumentParser(prog="python3 -m model", description=__doc__.splitlines()[0])
    ap.add_argument("--corner")
    ap.add_argument("--sample", type=int, default=0, help="mismatch sample, 0 for nominal models")
    ap.add_argument("--dir")
    ap.add_argument("--root", default=".")
    ap.add_argument("--schematic", action="store_true")
    a = ap.parse_args(argv)
    if a.sample < 0:
        ap.error("sample must be 0 or more")
    return a


def prepare(a, env, err):
    """-> (run folder, header, netlist files, vdd12, title, environment for ngspice)."""
    root = Path(a.root).resolve()
    if a.corner:
        corner = read_corner(root / LIMITS, a.corner)
        what = f"sample_{a.sample}" if a.sample else "nominal"
        run = Path(a.dir) if a.dir else root / "build" / "model" / f"{a.corner}_{what}"
        run.mkdir(parents=True, exist_ok=True)
        header = run / "header.spice"
        header.write_text(kit_header(corner, max(a.sample, 1), env.get("PDK_ROOT"),
                                     options=spice_options(root / CONFIG), mismatch=a.sample > 0))
        (run / "spice").mkdir(exist_ok=True)
        (run / "spice" / ".spiceinit").write_text(spiceinit(env.get("PDK_ROOT")))
        nenv = dict(env, SPICE_USERINIT_DIR=str((run / "spice").resolve()))
        cells = standalone_cells(root, a.schematic, err=err)
        return run, header, netlist_files(root, cells), corner.vdd12, f"{a.corner} {what}", nenv
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not env.get(name):
            raise SetupError(f"{name} is not set: give --corner, or run as the sign-off tool's bench")
    run = Path(env["SIGNOFF_DIR"])
    run.mkdir(parents=True, exist_ok=True)
    title = f"{env.get('SIGNOFF_CORNER', '?')} sample {env.get('SIGNOFF_SEED') or 'nominal'}"
    return (run, Path(env["SIGNOFF_HEADER"]), netlist_files(root, [Path(env["SIGNOFF_NETLIST"])]),
            _env_float(env, "SIGNOFF_VDD12"), title, dict(env))


def worst_signed(values) -> float:
    return max(values, key=abs)


def at(freqs, f) -> int:
    k = int(np.argmin(np.abs(np.asarray(freqs) - f)))
    if abs(freqs[k] - f) > 1.0:
        raise FigureError(f"the sweep lacks {f / 1e9:g} GHz")
    return k


def main_run(a, env, out, err) -> int:
    t0 = time.monotonic()
    root = Path(a.root).resolve()
    run, header, netlist, vdd12, title, nenv = prepare(a, env, err)
    # a mismatch sample judges the states; the block model is compared at the corners
    sample = a.sample > 0 if a.corner else bool(env.get("SIGNOFF_SEED"))
    fixture = root / "benches" / "fixture.sp"
    print(f"model: {title} in {run}", file=err, flush=True)

    # codes of every state from the encoder
    sts = states()
    codes = dict(zip(sts, encoder_codes(root, sts)))
    osdi = deck.compile_model(run)

    # block runs, and the macro's sessions, all at once
    blocks.front_deck(run / "blocks_front.sp", title, header, netlist, fixture)
    blocks.back_deck(run / "blocks_back.sp", title, header, netlist, fixture)
    write_deck(run / "macro.sp", header, netlist, fixture, vdd12, title)

    def block_runs():
        return blocks.simulate(run / "blocks_front.sp", run / "blocks_back.sp", run / "blocks",
                               vdd12, nenv, err, knots=[63] if sample else blocks.KNOTS)

    tr, blk = transistors.run(run, run / "macro.sp", codes, vdd12, nenv, err, compare=not sample,
                              blocks_task=block_runs)
    sh = params.shapes(blk)
    for k, (db, deg) in sh.residuals.items():
        print(f"model: fit of {k} within {db:.3f} dB, {deg:.2f} deg", file=err, flush=True)

    # cards: block knots alone, and the macro's own code curves
    iso = tr.isolation_db
    cards = "" if sample else deck.card("vm_blocks",
                                        params.card_params(sh, *params.block_knots(blk, sh), iso))
    full = deck.card("vm_macro", params.card_params(sh, *params.curve_knots(tr.curve_i, tr.curve_q, sh),
                                                    iso))
    (run / "vm_model.mod").write_text(f"* vm_model card: {title}, written by python3 -m model\n"
                                      f"* trim: gt={tr.trim.gt} qt={tr.trim.qt}\n" + full)

    # the model over the states: after trim, at mid-scale, and the block model at the compared states
    gt, qt = tr.trim.gt, tr.trim.qt
    inst = [("vm_macro", codes[st], qt, gt) for st in sts]
    inst += [("vm_macro", codes[st], QT_MID, GT_MID) for st in sts]
    if not sample:
        inst += [("vm_blocks", codes[(p, 0)], QT_MID, GT_MID) for p in transistors.COMPARE]
    deck.write(run / "states.sp", osdi, cards + full, inst, BAND, vdd12)
    freqs, resp = deck.run(run / "states.sp", len(inst), env=nenv)
    n = len(sts)
    after = dict(zip(sts, resp[:n]))
    before = dict(zip(sts, resp[n:2 * n]))
    blockm = dict(zip(transistors.COMPARE, resp[2 * n:]))
    fa = sweep_figures(freqs, after)
    fb = sweep_figures(freqs, before)

    # block model against transistors
    tf = tr.freqs
    cmp_db, cmp_deg, gain_err = [], [], []
    for p in transistors.COMPARE[1:] if not sample else ():
        for f in COMPARE_F:
            km, kt = at(freqs, f), at(tf, f)
            cmp_db.append(gain_db(blockm[p][km]) - gain_db(tr.compare[p][kt]))
            pm = phase_deg(blockm[p][km]) - phase_deg(blockm[0][km])
            pt = phase_deg(tr.compare[p][kt]) - phase_deg(tr.compare[0][kt])
            cmp_deg.append(wrap_deg(pm - pt))
    if not sample:
        gain_err = [gain_db(blockm[0][at(freqs, f)]) - gain_db(tr.compare[0][at(tf, f)])
                    for f in COMPARE_F]
    k26 = at(freqs, 26e9)
    model_imb = gain_db(after[(0, 0)][k26]) - gain_db(after[(32, 0)][k26])

    # states for the datasheet's plots
    with open(run / "model_states.csv", "w") as fh:
        fh.write("trim,p,a,freq_hz,re,im\n")
        for label, table in (("after", after), ("mid", before)):
            for (p, am), vals in table.items():
                for f, v in zip(freqs, vals):
                    fh.write(f"{label},{p},{am},{f:.6g},{v.real:.8g},{v.imag:.8g}\n")

    wp, fp = fa.worst_rms_phase
    wa, fam = fa.worst_rms_amplitude
    fig = {
        "rms_phase_deg": wp,
        "rms_amp_db": wa,
        "step_min_deg": fa.step_min[0],
        "step_max_deg": fa.step_max[0],
        "rms_phase_untrimmed_deg": fb.worst_rms_phase[0],
        "rms_amp_untrimmed_db": fb.worst_rms_amplitude[0],
    }
    if not sample:
        fig |= {"gain_err_db": worst_signed(gain_err), "compare_gain_db": worst_signed(cmp_db),
                "compare_phase_deg": worst_signed(cmp_deg)}
    fig |= {
        "rms_phase_freq_ghz": fp / 1e9,
        "rms_amp_freq_ghz": fam / 1e9,
        "step_min_from_p": fa.step_min[1],
        "step_max_from_p": fa.step_max[1],
        "am_pm_p0_deg": fa.am_pm[0][0],
        "am_pm_p48_deg": fa.am_pm[48][0],
        "gt_code": gt,
        "qt_code": qt,
        "trim_imbalance_db": tr.trim.imbalance_db,
        "model_imbalance_db": model_imb,
        "sign_blind_part": tr.offset,
        "fit_network_i_deg": sh.residuals["net_i"][1],
        "fit_network_q_deg": sh.residuals["net_q"][1],
        "block_runs": blk.runs,
        "macro_runs": tr.runs,
        "model_seconds": time.monotonic() - t0,
    }
    for k, v in fig.items():
        print(f"{k} = {v}" if isinstance(v, int) else f"{k} = {v:.6g}", file=out)
    out.flush()
    return 0


def main(argv=None, env=None) -> int:
    a = _args(argv)
    env = dict(os.environ) if env is None else env
    try:
        return main_run(a, env, sys.stdout, sys.stderr)
    except (SetupError, SimError, TrimError, FitError, FigureError, OSError) as e:
        print(f"model: error: {type(e).__name__}: {e}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())

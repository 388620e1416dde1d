"""python3 -m model.states [--card CARD] [--out DIR]: every control word through the model.

All 128 x 16 states at 26 GHz with the trim codes the card's own run chose, codes from the
encoder in Icarus. Writes DIR/states.csv (one row a state) and prints the figures per amplitude.
"""

from __future__ import annotations

import argparse
import math
import re
import sys
from pathlib import Path

from sweep.figures import gain_db, phase_deg, rms
from trim.bench import SetupError, encoder_codes
from trim.ngspice import SimError
from trim.search import wrap_deg

from . import deck

STEP_DEG = 2.8125
AMP_STEP_DB = 0.5


def trim_codes(card: Path) -> tuple[int, int]:
    m = re.search(r"^\*\s*trim:\s*gt=(\d+)\s+qt=(\d+)", Path(card).read_text(), re.M)
    if not m:
        raise SimError(f"{card} names no trim codes ('* trim: gt=N qt=N')")
    return int(m.group(1)), int(m.group(2))


def errors(resp: dict) -> dict:
    """(p, a) -> (gain dB, phase deg, phase error deg, amplitude error dB). Phase against the
    reference state; amplitude against the mean of a = 0 less a x 0.5 dB."""
    ref = phase_deg(resp[(0, 0)])
    mean0 = sum(gain_db(resp[(p, 0)]) for p in range(128)) / 128
    out = {}
    for (p, a), v in resp.items():
        g, ph = gain_db(v), phase_deg(v)
        out[(p, a)] = (g, ph, wrap_deg(ph - ref - p * STEP_DEG), g - (mean0 - a * AMP_STEP_DB))
    return out


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 -m model.states", description=__doc__.splitlines()[0])
    ap.add_argument("--card", default="model/vm_model_tt.mod")
    ap.add_argument("--out", default="build/states")
    ap.add_argument("--root", default=".")
    a = ap.parse_args(argv)
    out = Path(a.out)
    out.mkdir(parents=True, exist_ok=True)
    try:
        name, _ = deck.read_card(a.card)
        gt, qt = trim_codes(a.card)
        sts = [(p, am) for am in range(16) for p in range(128)]
        print(f"states: {len(sts)} codes from the encoder", file=sys.stderr, flush=True)
        codes = dict(zip(sts, encoder_codes(Path(a.root).resolve(), sts)))
        osdi = deck.compile_model(out)
        inst = [(name, codes[st], qt, gt) for st in sts]
        deck.write(out / "states.sp", osdi, Path(a.card).read_text(), inst, (26e9, 26e9, 1))
        print(f"states: the model at GT {gt}, QT {qt}", file=sys.stderr, flush=True)
        _, resp = deck.run(out / "states.sp", len(inst))
    except (SetupError, SimError, OSError) as e:
        print(f"model.states: error: {e}", file=sys.stderr)
        return 1
    table = errors({st: r[0] for st, r in zip(sts, resp)})
    with open(out / "states.csv", "w") as fh:
        fh.write("p,a,si,sq,ci,cq,gain_db,phase_deg,phase_err_deg,amp_err_db\n")
        for st in sts:
            c = codes[st]
            g, ph, pe, ae = table[st]
            fh.write(f"{st[0]},{st[1]},{c['si']},{c['sq']},{c['ci']},{c['cq']},"
                     f"{g:.4f},{ph:.3f},{pe:.3f},{ae:.4f}\n")
    print(f"card {a.card}, GT {gt}, QT {qt}, 26 GHz; phase against p = 0, a = 0")
    print("  a   RMS phase err   worst   RMS amp err   worst")
    for am in range(16):
        pe = [table[(p, am)][2] for p in range(128)]
        ae = [table[(p, am)][3] for p in range(128)]
        print(f" {am:2d}   {rms(pe):7.2f} deg  {max(pe, key=abs):+7.2f}   {rms(ae):7.3f} dB  "
              f"{max(ae, key=abs):+7.3f}")
    allp = [v[2] for v in table.values()]
    alla = [v[3] for v in table.values()]
    print(f"all {len(sts)}: RMS phase error {rms(allp):.2f} deg, RMS amplitude error {rms(alla):.3f} dB")
    print(f"states: wrote {out / 'states.csv'}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

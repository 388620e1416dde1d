"""The whole macro on transistors: trim, code curves, states to compare"""

from __future__ import annotations

import concurrent.futures
from dataclasses import dataclass, field
from pathlib import Path

from sweep.sample import SweepBench, frequencies
from trim.ngspice import Session as NgSession
from trim.ngspice import SimError
from trim.search import GT_MID, QT_MID, trim

from .blocks import KNOTS

COMPARE = (0, 16, 48)        # phase states (a = 0) compared with the model over the band
HOLD = 1e-3                  # the reference state in two sessions of one sample: 0.01 dB, 0.06 deg
# The card's power-down isolation: the least of the pd_isolation row's mismatch samples at tt,
# 111.4 dB (run outside CI on the work of the commit after 04062e7), rounded down. The model bench
# does not measure it: an operating point in power-down found no solution at ff_cold in 15 minutes.
ISOLATION_DB = 110.0


@dataclass
class Session:
    trim: object = None                               # trim.search.Result
    curve_i: dict = field(default_factory=dict)       # code -> output at 26 GHz for Vs = 1 V, I sign up
    curve_q: dict = field(default_factory=dict)
    offset: float = 0.0                               # largest sign-blind part, against full scale
    compare: dict = field(default_factory=dict)       # p -> output over 24..28 GHz at mid-scale
    freqs: list = field(default_factory=frequencies)
    isolation_db: float = ISOLATION_DB                 # RFIN to RFOUT at 26 GHz with EN low
    runs: int = 0


def _bench(session, deck, codes, vdd12):
    return SweepBench(session, deck, [codes[(0, 0)], codes[(32, 0)]], vdd12)


def trim_part(folder, deck, codes, vdd12, env, err, compare):
    """The trim procedure, then the compared states at mid-scale."""
    folder.mkdir(parents=True, exist_ok=True)
    with NgSession(folder, env=env, log_name="macro.log") as s:
        bench = _bench(s, deck, codes, vdd12)
        ref = bench.state(GT_MID, QT_MID, codes[(0, 0)])
        result = trim(bench.measure)
        print(f"model: trim GT {result.gt}, QT {result.qt}, imbalance {result.imbalance_db:+.3f} dB, "
              f"quadrature {result.quad_err_deg:+.2f} deg", file=err, flush=True)
        states = {p: bench.response(GT_MID, QT_MID, codes[(p, 0)], f"state p={p} over the band")
                  for p in (COMPARE if compare else ())}
        return result, states, ref, bench.runs


def curve_part(folder, deck, codes, vdd12, env, err, which: str):
    """One slice's code curve at mid-scale trim by sign difference, the other slice held at full
    scale with its sign up: two runs a code."""
    folder.mkdir(parents=True, exist_ok=True)
    with NgSession(folder, env=env, log_name="macro.log") as s:
        bench = _bench(s, deck, codes, vdd12)
        ref = bench.state(GT_MID, QT_MID, codes[(0, 0)])
        curve, other = {}, {}
        for code in KNOTS:
            if which == "i":
                up = bench.state(GT_MID, QT_MID, dict(si=0, sq=0, ci=code, cq=63))
                down = bench.state(GT_MID, QT_MID, dict(si=1, sq=0, ci=code, cq=63))
            else:
                up = bench.state(GT_MID, QT_MID, dict(si=0, sq=0, ci=63, cq=code))
                down = bench.state(GT_MID, QT_MID, dict(si=0, sq=1, ci=63, cq=code))
            curve[code] = (up - down) / 2
            other[code] = (up + down) / 2
        print(f"model: {which.upper()} code curve at {len(KNOTS)} codes by sign difference", file=err,
              flush=True)
        return curve, other, ref, bench.runs


def run(folder: Path, deck, codes: dict, vdd12: float, env, err, compare: bool = True,
        blocks_task=None):
    """The macro's three sessions of one sample, at once, each in its own folder, beside the block
    runs (blocks_task: a callable). Each session sources the same deck and so draws the same
    sample; the reference state, run in all three, must agree."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        jobs = {
            "trim": pool.submit(trim_part, folder / "macro_trim", deck, codes, vdd12, env, err, compare),
            "i": pool.submit(curve_part, folder / "macro_curve_i", deck, codes, vdd12, env, err, "i"),
            "q": pool.submit(curve_part, folder / "macro_curve_q", deck, codes, vdd12, env, err, "q"),
        }
        if blocks_task is not None:
            jobs["blocks"] = pool.submit(blocks_task)
        done = {k: f.result() for k, f in jobs.items()}

    out = Session()
    out.trim, out.compare, ref, runs_t = done["trim"]
    out.curve_i, other_q, ref_i, runs_i = done["i"]
    out.curve_q, other_i, ref_q, runs_q = done["q"]
    out.runs = runs_t + runs_i + runs_q
    for name, r in (("I curve", ref_i), ("Q curve", ref_q)):
        if abs(r / ref - 1) > HOLD:
            raise SimError(f"the sample did not hold: the reference state gave {ref:.6g} in the trim's "
                           f"session and {r:.6g} in the {name}'s")

    # what no sign reaches: the other slice's full-scale part, less its own curve
    worst = max(max(abs(other_q[c] - out.curve_q[63]), abs(other_i[c] - out.curve_i[63]))
                for c in KNOTS)
    out.offset = worst / abs(out.curve_i[63])
    return out, done.get("blocks")

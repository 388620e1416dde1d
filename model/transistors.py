"""The whole macro on transistors in one session: trim, code curves, states to compare"""

from __future__ import annotations

from dataclasses import dataclass, field

from sweep.sample import SweepBench, frequencies
from trim.search import GT_MID, QT_MID, trim

from .blocks import KNOTS

COMPARE = (0, 16, 48)        # phase states (a = 0) compared with the model over the band


@dataclass
class Session:
    trim: object = None                               # trim.search.Result
    curve_i: dict = field(default_factory=dict)       # code -> output at 26 GHz per Vs/2, I sign up
    curve_q: dict = field(default_factory=dict)
    offset: float = 0.0                               # largest sign-independent part of a curve run
    compare: dict = field(default_factory=dict)       # p -> output over 24..28 GHz at mid-scale
    freqs: list = field(default_factory=frequencies)
    runs: int = 0


def curves(bench, err) -> tuple[dict, dict, float]:
    """Each slice's code curve at mid-scale trim by sign difference, the other slice held at full
    scale with its sign up: four runs a code."""
    ci, cq, blind = {}, {}, []
    for code in KNOTS:
        up = bench.state(GT_MID, QT_MID, dict(si=0, sq=0, ci=code, cq=63))
        down = bench.state(GT_MID, QT_MID, dict(si=1, sq=0, ci=code, cq=63))
        ci[code] = (up - down) / 2
        other_q = (up + down) / 2
        up = bench.state(GT_MID, QT_MID, dict(si=0, sq=0, ci=63, cq=code))
        down = bench.state(GT_MID, QT_MID, dict(si=0, sq=1, ci=63, cq=code))
        cq[code] = (up - down) / 2
        blind.append((other_q, (up + down) / 2))
    print(f"model: code curves at {len(KNOTS)} codes by sign difference", file=err, flush=True)
    # what no sign reaches: the other slice's full-scale part, less its own curve
    worst = max(max(abs(oq - cq[63]), abs(oi - ci[63])) for oq, oi in blind)
    return ci, cq, worst / abs(ci[63])


def run(session, deck, codes: dict, vdd12: float, err, compare: bool = True) -> Session:
    """codes: encoder codes of (p, 0) for p in COMPARE."""
    bench = SweepBench(session, deck, [codes[(0, 0)], codes[(32, 0)]], vdd12)
    # every operating point here needs gmin stepping: go to it at once
    session.run(["option noopiter"], what="set noopiter")
    out = Session()
    out.trim = trim(bench.measure)
    print(f"model: trim GT {out.trim.gt}, QT {out.trim.qt}, imbalance {out.trim.imbalance_db:+.3f} dB, "
          f"quadrature {out.trim.quad_err_deg:+.2f} deg", file=err, flush=True)
    out.curve_i, out.curve_q, out.offset = curves(bench, err)
    for p in COMPARE if compare else ():
        out.compare[p] = bench.response(GT_MID, QT_MID, codes[(p, 0)], f"state p={p} over the band")
    out.runs = bench.runs
    return out

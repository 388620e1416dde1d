"""The model's parameters from block simulations and from the macro's code curves"""

from __future__ import annotations

from dataclasses import dataclass

import numpy as np

from . import fit
from .blocks import KNOTS


@dataclass
class Shapes:
    """The fitted transfer functions, shared by every card of a corner or sample."""
    net_i: tuple
    net_q: tuple
    slice_factor: list
    load: list
    m_i: tuple
    m_q: tuple
    residuals: dict


def _at_f0(freqs, values):
    k = int(np.argmin(np.abs(np.asarray(freqs) - fit.F0)))
    if abs(freqs[k] - fit.F0) > 1.0:
        raise fit.FitError(f"the block sweep lacks {fit.F0 / 1e9:g} GHz")
    return complex(values[k])


def shapes(blocks) -> Shapes:
    f = blocks.freqs
    s = fit.s_norm(f)
    res = {}

    # network at every QT code
    net = []
    for idx, name in ((0, "net_i"), (1, "net_q")):
        resp = {qt: blocks.network[qt][idx] for qt in blocks.network}
        num, den = fit.fit_network(f, resp)
        net.append((num, den))
        res[name] = max(fit.residual_db_deg(fit.network(num, den, s, qt), resp[qt]) for qt in resp)

    # slices' frequency factor from full scale, and GT's effect at f0
    g63_i, g63_q = blocks.knots[63]
    pf = fit.fit_first_order(f, g63_i)
    res["slice"] = fit.residual_db_deg(fit.first_order(pf, s), g63_i)
    m = []
    for idx, ref in ((0, g63_i), (1, g63_q)):
        lo = _at_f0(f, blocks.gt_ends[0][idx]) / _at_f0(f, ref)
        hi = _at_f0(f, blocks.gt_ends[31][idx]) / _at_f0(f, ref)
        m.append(fit.gt_quadratic(lo, hi))

    # load and followers
    zc = fit.fit_biquad(f, blocks.load)
    res["load"] = fit.residual_db_deg(fit.biquad(zc, s), blocks.load)
    return Shapes(net_i=net[0], net_q=net[1], slice_factor=pf, load=zc, m_i=m[0], m_q=m[1],
                  residuals=res)


def chain_at_f0(sh: Shapes, qt: int = 8) -> tuple[complex, complex]:
    """Z P H of each path at f0: the factor between a slice's gain and the macro's output."""
    j = np.array([1j])
    zp = fit.biquad(sh.load, j)[0] * fit.first_order(sh.slice_factor, j)[0]
    hi = fit.network(*sh.net_i, j, qt)[0]
    hq = fit.network(*sh.net_q, j, qt)[0]
    return complex(zp * hi), complex(zp * hq)


def block_knots(blocks, sh: Shapes) -> tuple[dict, dict]:
    """Each slice's gain at the knots from the block run, less the fitted slice factor at f0."""
    p0 = complex(fit.first_order(sh.slice_factor, np.array([1j]))[0])
    gi = {c: _at_f0(blocks.freqs, blocks.knots[c][0]) / p0 for c in KNOTS}
    gq = {c: _at_f0(blocks.freqs, blocks.knots[c][1]) / p0 for c in KNOTS}
    return gi, gq


def curve_knots(curve_i: dict, curve_q: dict, sh: Shapes) -> tuple[dict, dict]:
    """Each slice's gain at the knots such that the model gives the macro's own curves at f0.
    The curves are outputs for Vs = 1 V, the chain is per Vs/2."""
    ci, cq = chain_at_f0(sh)
    return ({c: 2 * curve_i[c] / ci for c in KNOTS}, {c: 2 * curve_q[c] / cq for c in KNOTS})


def card_params(sh: Shapes, gi: dict, gq: dict, iso_db: float) -> dict:
    p = {"f0": fit.F0}
    for prefix, (num, den) in (("hi", sh.net_i), ("hq", sh.net_q)):
        for n, row in enumerate(num):
            for mth, v in enumerate(row):
                p[f"{prefix}b{n}" + (f"d{mth}" if mth else "")] = v
        for n in (1, 2, 3):
            p[f"{prefix}a{n}"] = den[n]
    for prefix, g in (("gi", gi), ("gq", gq)):
        for c in KNOTS:
            p[f"{prefix}r{c}"] = g[c].real
            p[f"{prefix}i{c}"] = g[c].imag
    for prefix, (m1, m2) in (("mi", sh.m_i), ("mq", sh.m_q)):
        p[f"{prefix}1r"], p[f"{prefix}1i"] = m1.real, m1.imag
        p[f"{prefix}2r"], p[f"{prefix}2i"] = m2.real, m2.imag
    p["pb0"], p["pb1"], p["pa1"] = sh.slice_factor
    for k, v in zip(("zb0", "zb1", "zb2", "za1", "za2"), sh.load):
        p[k] = v
    p["iso_db"] = iso_db
    return p

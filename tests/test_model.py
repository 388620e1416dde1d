"""Model bench arithmetic: fits, card, deck"""

import math
import re
from pathlib import Path

import numpy as np
import pytest

from model import blocks, deck, fit, params
from model.__main__ import at, worst_signed
from sweep.figures import FigureError

ROOT = Path(__file__).resolve().parents[1]
FREQS = [23e9 + 0.5e9 * k for k in range(13)]


def test_biquad_known_answer_and_factor_of_two():
    s = fit.s_norm(FREQS)
    coef = [0.3, 0.5, 0.1, 0.8, 0.6]
    got = fit.fit_biquad(FREQS, fit.biquad(coef, s))
    assert np.allclose(got, coef, atol=1e-6)
    doubled = fit.fit_biquad(FREQS, 2 * fit.biquad(coef, s))
    assert np.allclose(doubled[:3], [0.6, 1.0, 0.2], atol=1e-6)
    assert np.allclose(doubled[3:], coef[3:], atol=1e-6)


def test_network_known_answer_over_qt():
    s = fit.s_norm(FREQS)
    den = [1.0, 1.1, 1.0, 0.3]
    num = [[0.2, 0.01, 0.0, 0.0], [0.05, -0.004, 0.0002, 0.0], [0.0, 0.0, 0.0, 0.0],
           [0.02, 0.0, 0.0, 0.0001]]
    resp = {qt: fit.network(num, den, s, qt) for qt in blocks.QT_CODES}
    gnum, gden = fit.fit_network(FREQS, resp)
    assert np.allclose(gden, den, atol=1e-6)
    assert np.allclose(gnum, num, atol=1e-6)


def test_unstable_and_garbled_fail():
    s = fit.s_norm(FREQS)
    with pytest.raises(fit.FitError):
        fit.fit_biquad(FREQS, fit.biquad([0.3, 0.5, 0.1, -0.8, 0.6], s))
    bad = list(fit.biquad([0.3, 0.5, 0.1, 0.8, 0.6], s))
    bad[4] = complex("nan")
    with pytest.raises(fit.FitError):
        fit.fit_biquad(FREQS, bad)
    with pytest.raises(fit.FitError):
        fit.fit_biquad(FREQS[:4], bad[:4])
    with pytest.raises(fit.FitError):
        fit.fit_first_order(FREQS, fit.first_order([1.0, 0.2, -0.5], s))


def test_first_order_and_gt_known_answers():
    s = fit.s_norm(FREQS)
    assert np.allclose(fit.fit_first_order(FREQS, fit.first_order([0.7, -0.2, 0.5], s)),
                       [0.7, -0.2, 0.5], atol=1e-9)
    m1, m2 = 0.01 - 0.002j, 0.0003 + 0.0001j
    lo, hi = 1 + m1 * -16 + m2 * 256, 1 + m1 * 15 + m2 * 225
    g1, g2 = fit.gt_quadratic(lo, hi)
    assert abs(g1 - m1) < 1e-12 and abs(g2 - m2) < 1e-12
    # the ends swapped give the mirror, not the same answer
    s1, _ = fit.gt_quadratic(hi, lo)
    assert abs(s1 - m1) > 1e-3


def test_worst_signed_and_frequency_pick():
    assert worst_signed([-2.0, 1.0]) == -2.0
    assert worst_signed([1.0, -2.0]) == -2.0
    assert worst_signed([2.0, -1.0]) == 2.0
    assert worst_signed([-1.0, 2.0]) == 2.0
    assert at([24e9, 26e9, 28e9], 26e9) == 1
    with pytest.raises(FigureError):
        at([24e9, 25e9], 26e9)


def test_card_round_trip(tmp_path):
    p = {"f0": 26e9, "gir63": 0.123456789, "hqa3": 1e-7}
    path = tmp_path / "c.mod"
    path.write_text("* test\n" + deck.card("vm_x", p))
    name, got = deck.read_card(path)
    assert name == "vm_x" and got == pytest.approx(p, rel=1e-9)
    (tmp_path / "g.mod").write_text("* nothing here\n")
    with pytest.raises(Exception):
        deck.read_card(tmp_path / "g.mod")


def _subckt(text, name):
    m = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    body = re.sub(r"\n\+", " ", m.group(1))
    return sorted(" ".join(ln.split()) for ln in body.splitlines()[1:]
                  if ln.strip() and not ln.lstrip().startswith("*"))


def test_harness_adds_up_to_vm_top():
    top = _subckt((ROOT / "circuits" / "vm_top.spice").read_text(), "vm_top")
    harness = (ROOT / "model" / "harness.spice").read_text()
    front = _subckt(harness, "vm_front")
    back = _subckt(harness, "vm_back")
    joined = [re.sub(r"\bOUT[IQ]_([PN])\b", lambda m: "out_" + m.group(1).lower(), ln) for ln in front]
    joined += [re.sub(r"\bOUT_([PN])\b", lambda m: "out_" + m.group(1).lower(), ln) for ln in back]
    assert sorted(joined) == top


def _shapes_unity():
    # network, slice factor and load all close to 1 across the band
    return params.Shapes(net_i=([[1, 0, 0, 0], [0] * 4, [0] * 4, [0] * 4], [1, 1e-3, 1e-6, 1e-9]),
                         net_q=([[1, 0, 0, 0], [0] * 4, [0] * 4, [0] * 4], [1, 1e-3, 1e-6, 1e-9]),
                         slice_factor=[1.0, 0.0, 1e-6], load=[1.0, 0, 0, 1e-3, 1e-6],
                         m_i=(0j, 0j), m_q=(0j, 0j), residuals={})


def test_model_gives_the_macro_curves_back(tmp_path):
    """Curves in, card out, the Verilog-A model at 26 GHz gives the curves again: signs, the factor
    of two between Vs and Vs/2, and which slice is which."""
    sh = _shapes_unity()
    ci = {c: complex(0.4 * c / 63, 0.1) for c in blocks.KNOTS}
    cq = {c: complex(-0.05, 0.3 * c / 63) for c in blocks.KNOTS}
    gi, gq = params.curve_knots(ci, cq, sh)
    osdi = deck.compile_model(tmp_path)
    cards = deck.card("vm_t", params.card_params(sh, gi, gq, 200.0))
    states = [dict(si=0, sq=0, ci=63, cq=0), dict(si=1, sq=0, ci=63, cq=0),
              dict(si=0, sq=1, ci=0, cq=63), dict(si=0, sq=0, ci=20, cq=0)]
    inst = [("vm_t", c, 8, 16) for c in states]
    deck.write(tmp_path / "t.sp", osdi, cards, inst, (26e9, 26e9, 1))
    freqs, resp = deck.run(tmp_path / "t.sp", len(inst))
    v = [r[0] for r in resp]
    assert abs(v[0] - (ci[63] + cq[0])) < 1e-6
    assert abs(v[1] - (-ci[63] + cq[0])) < 1e-6
    assert abs(v[2] - (ci[0] - cq[63])) < 1e-6
    # code 20 lies between knots 16 and 24
    expect = ci[16] + (ci[24] - ci[16]) * 4 / 8 + cq[0]
    assert abs(v[3] - expect) < 1e-6


def test_power_down_gives_the_card_isolation(tmp_path):
    """EN low: whatever the codes, the output is the card's isolation, flat over the band and in
    phase with the source; EN high again gives the macro's curves."""
    sh = _shapes_unity()
    ci = {c: complex(0.4 * c / 63, 0.1) for c in blocks.KNOTS}
    cq = {c: complex(-0.05, 0.3 * c / 63) for c in blocks.KNOTS}
    osdi = deck.compile_model(tmp_path)
    cards = deck.card("vm_t", params.card_params(sh, *params.curve_knots(ci, cq, sh), 60.0))
    states = [dict(si=0, sq=0, ci=63, cq=0, en=0), dict(si=1, sq=1, ci=20, cq=40, en=0),
              dict(si=0, sq=0, ci=63, cq=0)]
    inst = [("vm_t", c, 8, 16) for c in states]
    deck.write(tmp_path / "pd.sp", osdi, cards, inst, (24e9, 28e9, 3))
    freqs, resp = deck.run(tmp_path / "pd.sp", len(inst))
    for r in resp[:2]:
        for v in r:
            assert abs(v - 0.5e-3) < 1e-9
    assert abs(resp[2][1] - (ci[63] + cq[0])) < 1e-6

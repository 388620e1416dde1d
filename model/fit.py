"""Fits of block responses to the model's transfer functions"""

from __future__ import annotations

import numpy as np

F0 = 26e9


class FitError(ValueError):
    """Too few points, a garbled response, or a fit with a pole in the right half plane."""


def s_norm(freqs) -> np.ndarray:
    return 1j * np.asarray(freqs, dtype=float) / F0


def _check(values, what):
    v = np.asarray(values, dtype=complex)
    if v.size == 0 or not np.all(np.isfinite(v)):
        raise FitError(f"{what}: no finite values")
    return v


def _solve(rows, rhs):
    a = np.asarray(rows, dtype=complex)
    r = np.asarray(rhs, dtype=complex)
    x, *_ = np.linalg.lstsq(np.vstack([a.real, a.imag]), np.concatenate([r.real, r.imag]), rcond=None)
    return x


def rational(b, a, s):
    return np.polyval(list(b)[::-1], s) / np.polyval(list(a)[::-1], s)


def check_stable(a, what):
    """Every root of 1 + a1 s + a2 s^2 + ... in the left half plane."""
    roots = np.roots(list(a)[::-1])
    if np.any(roots.real >= 0):
        raise FitError(f"{what}: denominator {list(a)} has a pole at {roots[roots.real >= 0][0]:.4g}")


def sk_fit(freqs, response, num: int, den: int, rounds: int = 8):
    """N(s)/D(s) of orders num and den with D(0) = 1, by Sanathanan-Koerner iteration: each round
    solves N - H D = 0 weighted by 1/|D| of the round before. Returns (b, a) with a[0] = 1."""
    s = s_norm(freqs)
    h = _check(response, "response")
    if h.size != s.size or s.size < num + den + 1:
        raise FitError(f"{h.size} points for {s.size} frequencies and {num + den + 1} unknowns")
    weight = np.ones(s.size)
    for _ in range(rounds):
        cols = [s ** n for n in range(num + 1)] + [-h * s ** n for n in range(1, den + 1)]
        x = _solve(np.column_stack(cols) * weight[:, None], h * weight)
        a = np.concatenate([[1.0], x[num + 1:]])
        weight = 1 / np.abs(np.polyval(a[::-1], s))
    check_stable(a, "fit")
    return [float(v) for v in x[:num + 1]], [float(v) for v in a]


def fit_biquad(freqs, response):
    """[b0, b1, b2, a1, a2] of (b0 + b1 s + b2 s^2)/(1 + a1 s + a2 s^2)."""
    b, a = sk_fit(freqs, response, 2, 2)
    return b + a[1:]


def biquad(coef, s):
    return rational(coef[:3], [1.0] + list(coef[3:]), s)


def fit_network(freqs, responses: dict, ref: int = 8, degree: int = 3):
    """H(s, qt) = N(s, d)/D(s) with d = qt - ref: D cubic, from the response at qt = ref, and each of
    N's four coefficients a polynomial of the given degree in d, by least squares over every code.
    Returns (num, den): num[n][m] multiplies s^n d^m; den = [1, a1, a2, a3]."""
    if ref not in responses or len(responses) < degree + 1:
        raise FitError(f"the network needs qt = {ref} and at least {degree + 1} codes")
    _, den = sk_fit(freqs, responses[ref], 3, 3)
    s = s_norm(freqs)
    dval = np.polyval(den[::-1], s)
    rows, rhs = [], []
    for qt, resp in sorted(responses.items()):
        h = _check(resp, f"network at qt={qt}")
        if h.size != s.size:
            raise FitError(f"qt={qt} has {h.size} points, not {s.size}")
        d = qt - ref
        for k in range(s.size):
            rows.append([s[k] ** n / dval[k] * d ** m for n in range(4) for m in range(degree + 1)])
            rhs.append(h[k])
    x = _solve(rows, rhs).reshape(4, degree + 1)
    return [[float(v) for v in row] for row in x], den


def network(num, den, s, qt: int, ref: int = 8):
    d = qt - ref
    b = [sum(c * d ** m for m, c in enumerate(row)) for row in num]
    return rational(b, den, s)


def fit_first_order(freqs, response):
    """[b0, b1, a1] of (b0 + b1 s)/(1 + a1 s), in least squares (linear in all three)."""
    s = s_norm(freqs)
    h = _check(response, "slice response")
    if h.size != s.size or h.size < 3:
        raise FitError(f"{h.size} points for {s.size} frequencies")
    b0, b1, a1 = _solve(np.column_stack([np.ones_like(s), s, -h * s]), h)
    if not a1 > 0:
        raise FitError(f"slice factor: pole a1 = {a1:.4g} is not in the left half plane")
    return [float(b0), float(b1), float(a1)]


def first_order(coef, s):
    b0, b1, a1 = coef
    return (b0 + b1 * s) / (1 + a1 * s)


def gt_quadratic(m_low: complex, m_high: complex, e_low: int = -16, e_high: int = 15):
    """m1, m2 of M(e) = 1 + m1 e + m2 e^2 through M(e_low) and M(e_high)."""
    det = e_low * e_high ** 2 - e_high * e_low ** 2
    if det == 0:
        raise FitError("GT ends coincide")
    y1, y2 = complex(m_low) - 1, complex(m_high) - 1
    m1 = (y1 * e_high ** 2 - y2 * e_low ** 2) / det
    m2 = (e_low * y2 - e_high * y1) / det
    return complex(m1), complex(m2)


def residual_db_deg(fitted, measured):
    """Largest gain (dB) and phase (deg) difference of fitted against measured."""
    ratio = _check(fitted, "fit") / _check(measured, "measurement")
    return (float(np.max(np.abs(20 * np.log10(np.abs(ratio))))),
            float(np.max(np.abs(np.degrees(np.angle(ratio))))))

"""The trim search: GT on the I/Q gain imbalance, QT on the quadrature error, as a tester does it.

It knows nothing of ngspice. `measure(gt, qt)` returns (imbalance_db, quad_err_deg) of one sample
with the trim pins at those codes; here the bench's measurement of states p = 0 and p = 32 at
26 GHz. Each figure is nearly linear in its own code, and the other
code pulls it a little (GT pulls the I path's phase by up to about 3 deg; QT moves the Q path's
gain slightly), hence the rounds.

One axis is searched as follows (few runs, the sensitivity measured once):
  1. sensitivity: the figure at the present code and at a step either side (first round only);
  2. solve: the code that the straight line puts at zero, clamped to the range;
  3. verify it; while the line still asks for a move of two codes or more, solve again through the
     secant of the two nearest measured points (at most `MAX_SOLVES` times);
  4. step by one code while |figure| improves.
A round is GT then QT; rounds repeat until a round moves neither code, three rounds at most. If
the codes still move after three rounds, a last GT search ends it, so that the imbalance, the
specification's row, is the best at the QT code that stays.
A code that ends at either end of its range fails the sample.
"""

from __future__ import annotations

import math
from dataclasses import dataclass, field

GT_RANGE = (0, 31)      # 5-bit I:Q full-scale trim, mid-scale 16
QT_RANGE = (0, 15)      # 4-bit quadrature trim, mid-scale 8
GT_MID = 16
QT_MID = 8
SENS_STEP = 4           # codes either side of the start for the sensitivity (about 0.4 dB, 4.4 deg)
MAX_ROUNDS = 3
MAX_SOLVES = 3          # secant re-solves per axis and round, beyond the first solve
MAX_STEPS = 6           # one-code steps per axis and round


class TrimError(RuntimeError):
    """The procedure could not measure or solve: no code is given."""


def wrap_deg(x: float) -> float:
    """Wrap an angle to (-180, 180] degrees."""
    y = math.fmod(x + 180.0, 360.0)
    if y <= 0.0:
        y += 360.0
    return y - 180.0


@dataclass
class Result:
    gt: int
    qt: int
    imbalance_db: float          # after trim
    quad_err_deg: float          # after trim
    imbalance_mid_db: float      # before trim: both codes at mid-scale
    quad_err_mid_deg: float
    rounds: int
    converged: bool              # the last round moved neither code
    failed: bool                 # a code ended at the end of its range, or no sensitivity
    reason: str = ""
    evaluations: int = 0         # distinct (gt, qt) points simulated
    gt_slope_db: float = math.nan    # dB of imbalance per GT code
    qt_slope_deg: float = math.nan   # deg of quadrature error per QT code
    history: list = field(default_factory=list)   # (gt, qt, imbalance, quad) in order measured


class Search:
    """Runs the rounds on one sample. `measure` is called once per distinct (gt, qt)."""

    def __init__(self, measure, gt0: int = GT_MID, qt0: int = QT_MID):
        self._measure = measure
        self.cache: dict[tuple[int, int], tuple[float, float]] = {}
        self.history: list[tuple[int, int, float, float]] = []
        self.gt, self.qt = gt0, qt0
        self.slope = {"gt": None, "qt": None}

    def point(self, gt: int, qt: int) -> tuple[float, float]:
        key = (gt, qt)
        if key not in self.cache:
            imb, quad = self._measure(gt, qt)
            if not (math.isfinite(imb) and math.isfinite(quad)):
                raise TrimError(f"non-finite figure at GT={gt}, QT={qt}: {imb}, {quad}")
            self.cache[key] = (float(imb), float(quad))
            self.history.append((gt, qt, float(imb), float(quad)))
        return self.cache[key]

    # ---- one axis -----------------------------------------------------------------------------
    def _fig(self, axis: str, code: int) -> float:
        if axis == "gt":
            return self.point(code, self.qt)[0]
        return wrap_deg(self.point(self.gt, code)[1])

    def tune(self, axis: str) -> int:
        lo, hi = GT_RANGE if axis == "gt" else QT_RANGE
        c0 = self.gt if axis == "gt" else self.qt
        seen: dict[int, float] = {c0: self._fig(axis, c0)}

        if self.slope[axis] is None:
            a, b = max(lo, c0 - SENS_STEP), min(hi, c0 + SENS_STEP)
            seen[a] = self._fig(axis, a)
            seen[b] = self._fig(axis, b)
            k = (seen[b] - seen[a]) / (b - a)
            if not math.isfinite(k) or abs(k) < 1e-9:
                raise _NoSensitivity(axis, k)
            self.slope[axis] = k

        def best() -> int:
            return min(seen, key=lambda c: abs(seen[c]))

        k = self.slope[axis]
        for n in range(1 + MAX_SOLVES):
            cb = best()
            target = min(hi, max(lo, round(cb - seen[cb] / k)))
            if target in seen:
                break
            seen[target] = self._fig(axis, target)
            if abs(target - cb) < 2:
                break
            # secant through the two measured points nearest the new one, for the next solve
            near = sorted((c for c in seen if c != target), key=lambda c: abs(c - target))[0]
            ks = (seen[target] - seen[near]) / (target - near)
            if math.isfinite(ks) and ks * k > 0 and abs(ks) > 1e-9:
                k = ks

        c = best()
        for _ in range(MAX_STEPS):
            d = -1 if seen[c] * self.slope[axis] > 0 else 1
            n = c + d
            if n < lo or n > hi:
                break
            if n not in seen:
                seen[n] = self._fig(axis, n)
            if abs(seen[n]) < abs(seen[c]):
                c = n
            else:
                break
        return c

    # ---- rounds -------------------------------------------------------------------------------
    def run(self) -> Result:
        imb_mid, quad_mid = self.point(self.gt, self.qt)
        quad_mid = wrap_deg(quad_mid)
        rounds, converged, failed, reason = 0, False, False, ""
        try:
            for rounds in range(1, MAX_ROUNDS + 1):
                before = (self.gt, self.qt)
                self.gt = self.tune("gt")
                self.qt = self.tune("qt")
                if (self.gt, self.qt) == before:
                    converged = True
                    break
            if not converged:
                # The codes may cycle by one step each (GT's phase pull against QT's gain pull).
                # GT has the last word: the imbalance is the specification's row.
                self.gt = self.tune("gt")
        except _NoSensitivity as e:
            failed, reason = True, str(e)
        ends = []
        if self.gt in (GT_RANGE[0], GT_RANGE[1]):
            ends.append(f"GT at {self.gt}, the end of its range")
        if self.qt in (QT_RANGE[0], QT_RANGE[1]):
            ends.append(f"QT at {self.qt}, the end of its range")
        if ends:
            failed = True
            reason = "; ".join(([reason] if reason else []) + ends)
        imb, quad = self.point(self.gt, self.qt)
        return Result(
            gt=self.gt, qt=self.qt, imbalance_db=imb, quad_err_deg=wrap_deg(quad),
            imbalance_mid_db=imb_mid, quad_err_mid_deg=quad_mid, rounds=rounds,
            converged=converged, failed=failed, reason=reason, evaluations=len(self.cache),
            gt_slope_db=self.slope["gt"] if self.slope["gt"] is not None else math.nan,
            qt_slope_deg=self.slope["qt"] if self.slope["qt"] is not None else math.nan,
            history=list(self.history))


class _NoSensitivity(Exception):
    def __init__(self, axis: str, k: float):
        what = "GT on the imbalance" if axis == "gt" else "QT on the quadrature error"
        super().__init__(f"{what} has no measurable effect (slope {k:.3g} a code)")


def trim(measure, gt0: int = GT_MID, qt0: int = QT_MID) -> Result:
    """The trim of one sample from mid-scale (or the given start codes)."""
    return Search(measure, gt0, qt0).run()

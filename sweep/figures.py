"""Figures of a state sweep."""

from __future__ import annotations

import cmath
import math
from dataclasses import dataclass

from trim.bench import VS
from trim.search import wrap_deg

PHASE_STATES = 128
AMPLITUDE_STATES = 16
STEP_DEG = 360.0 / PHASE_STATES
AM_PM_PHASES = (0, 48)
F_STEP = 26e9


class FigureError(ValueError):
    """A state or a frequency is missing, or a value cannot be a response."""


def states() -> list[tuple[int, int]]:
    """Every phase state at full amplitude, then the amplitude states of p = 0 and 48."""
    out = [(p, 0) for p in range(PHASE_STATES)]
    out += [(p, a) for p in AM_PM_PHASES for a in range(1, AMPLITUDE_STATES)]
    return out


def gain_db(v: complex) -> float:
    return 20.0 * math.log10(abs(v) / (VS / 2))


def phase_deg(v: complex) -> float:
    return math.degrees(cmath.phase(v))


def rms(values) -> float:
    values = list(values)
    if not values or not all(math.isfinite(x) for x in values):
        raise FigureError(f"no RMS of {values!r}")
    return math.sqrt(sum(x * x for x in values) / len(values))


def extreme(values, pick: str) -> tuple[float, int]:
    """(value, index) of the least ("min"), largest ("max") or largest magnitude ("maxabs").
    The first index wins a tie."""
    values = list(values)
    if not values or not all(math.isfinite(x) for x in values):
        raise FigureError(f"no {pick} of {values!r}")
    key = {"min": lambda i: values[i], "max": lambda i: -values[i],
           "maxabs": lambda i: -abs(values[i])}[pick]
    i = min(range(len(values)), key=key)
    return values[i], i


def phase_errors(phases: list[float]) -> list[float]:
    """Each phase state against the reference state, less its ideal p x 2.8125 deg, wrapped."""
    _count(phases, PHASE_STATES, "phase states")
    return [wrap_deg(phases[p] - phases[0] - p * STEP_DEG) for p in range(PHASE_STATES)]


def amplitude_errors(gains: list[float]) -> list[float]:
    _count(gains, PHASE_STATES, "phase states")
    mean = sum(gains) / len(gains)
    return [g - mean for g in gains]


def steps(phases: list[float]) -> list[float]:
    """step[p] = phase(p + 1) - phase(p), wrapped; step[127] closes the circle to p = 0."""
    _count(phases, PHASE_STATES, "phase states")
    return [wrap_deg(phases[(p + 1) % PHASE_STATES] - phases[p]) for p in range(PHASE_STATES)]


def am_pm(phases: list[float]) -> list[float]:
    """Each amplitude state's phase against a = 0, wrapped."""
    _count(phases, AMPLITUDE_STATES, "amplitude states")
    return [wrap_deg(x - phases[0]) for x in phases]


def _count(values, n, what):
    if len(values) != n:
        raise FigureError(f"{len(values)} values where {n} {what} were expected")
    if not all(math.isfinite(x) for x in values):
        raise FigureError(f"a value that is not a number among the {what}: {values!r}")


@dataclass
class Figures:
    freqs: list[float]
    rms_phase: list[float]           # deg, one a frequency
    rms_amplitude: list[float]       # dB, one a frequency
    step_min: tuple[float, int]      # deg at 26 GHz, with the p it starts from
    step_max: tuple[float, int]
    am_pm: dict[int, tuple[float, int]]   # p -> (deg, a) of the largest magnitude at 26 GHz

    @property
    def worst_rms_phase(self) -> tuple[float, float]:
        value, i = extreme(self.rms_phase, "max")
        return value, self.freqs[i]

    @property
    def worst_rms_amplitude(self) -> tuple[float, float]:
        value, i = extreme(self.rms_amplitude, "max")
        return value, self.freqs[i]


def sweep_figures(freqs: list[float], response: dict) -> Figures:
    """Figures of one sweep. response[(p, a)] holds the differential output at each frequency."""
    freqs = [float(f) for f in freqs]
    if not freqs:
        raise FigureError("no frequencies")
    near = [i for i, f in enumerate(freqs) if abs(f - F_STEP) < 1.0]
    if not near:
        raise FigureError(f"the sweep lacks {F_STEP / 1e9:g} GHz: {freqs}")
    k26 = near[0]

    # check every state's points
    gain, phase = {}, {}
    for state in states():
        v = response.get(state)
        if v is None:
            raise FigureError(f"state p={state[0]}, a={state[1]} is missing")
        if len(v) != len(freqs):
            raise FigureError(f"state p={state[0]}, a={state[1]} has {len(v)} points, "
                              f"not {len(freqs)}")
        for f, x in zip(freqs, v):
            x = complex(x)
            if not (math.isfinite(x.real) and math.isfinite(x.imag)) or x == 0:
                raise FigureError(f"state p={state[0]}, a={state[1]} at {f / 1e9:g} GHz: {x}")
        gain[state] = [gain_db(complex(x)) for x in v]
        phase[state] = [phase_deg(complex(x)) for x in v]

    # take RMS over the phase states
    rms_ph, rms_amp = [], []
    for k in range(len(freqs)):
        rms_ph.append(rms(phase_errors([phase[(p, 0)][k] for p in range(PHASE_STATES)])))
        rms_amp.append(rms(amplitude_errors([gain[(p, 0)][k] for p in range(PHASE_STATES)])))

    # find the steps and AM-PM at 26 GHz
    st = steps([phase[(p, 0)][k26] for p in range(PHASE_STATES)])
    ampm = {p: extreme(am_pm([phase[(p, a)][k26] for a in range(AMPLITUDE_STATES)]), "maxabs")
            for p in AM_PM_PHASES}
    return Figures(freqs=freqs, rms_phase=rms_ph, rms_amplitude=rms_amp,
                   step_min=extreme(st, "min"), step_max=extreme(st, "max"), am_pm=ampm)


def worst_of(rows, pick: str) -> tuple[float, str]:
    """(value, label) of the worst of (label, value) rows: "max", "min" or "maxabs"."""
    rows = list(rows)
    if not rows:
        raise FigureError("no rows to pick a worst from")
    value, i = extreme([v for _, v in rows], pick)
    return value, rows[i][0]

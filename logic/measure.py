"""Window demodulation and comparison."""

import math
from dataclasses import dataclass

import numpy

PHASE_LIMIT = 0.2       # deg
GAIN_LIMIT = 0.05       # dB
PIN_LIMIT = 0.25        # copy A's pins away from both rails, 1 for each pin at mid-supply


class MeasureError(RuntimeError):
    """The data is missing, garbled or does not cover a window."""


@dataclass
class Tone:
    amplitude: float    # V
    phase: float        # deg

    def gain_db(self, reference):
        return 20 * math.log10(self.amplitude / reference)


def read_data(path, columns):
    """Columns of an ngspice wrdata file (one time scale, vector names on the first line)."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.readlines()
    except OSError as error:
        raise MeasureError(f"cannot read {path}: {error}") from None
    if header[1:] != columns:
        raise MeasureError(f"{path}: columns {header} are not time and {columns}")
    try:
        table = numpy.array([[float(x) for x in row.split()] for row in rows])
    except ValueError:
        raise MeasureError(f"{path}: a line is not all numbers") from None
    if table.ndim != 2 or table.shape[1] != len(columns) + 1:
        raise MeasureError(f"{path}: rows of {len(columns) + 1} numbers expected")
    if not numpy.all(numpy.isfinite(table)):
        raise MeasureError(f"{path}: a value is not finite")
    if numpy.any(numpy.diff(table[:, 0]) <= 0):
        raise MeasureError(f"{path}: time does not increase")
    return {name: table[:, i] for i, name in enumerate(["time"] + columns)}


def window_indices(time, start, stop, step):
    """Indices of the samples in [start, stop) on a uniform grid, or MeasureError."""
    count = int(round((stop - start) / step))
    first = int(numpy.searchsorted(time, start - step / 2))
    indices = numpy.arange(first, first + count)
    if count < 8 or indices[-1] >= len(time):
        raise MeasureError(f"no data for {start * 1e9:.4g} to {stop * 1e9:.4g} ns")
    if abs(time[first] - start) > step / 100 or numpy.max(numpy.abs(numpy.diff(time[indices]) - step)) > step / 100:
        raise MeasureError(f"data around {start * 1e9:.4g} ns is not on the {step:g} s grid")
    return indices


def demodulate(time, value, frequency):
    """Amplitude and phase of the tone in cos(w t + phase), over whole periods."""
    w = 2 * math.pi * frequency
    cosine = 2 * numpy.mean(value * numpy.cos(w * time))
    sine = 2 * numpy.mean(value * numpy.sin(w * time))
    return Tone(math.hypot(cosine, sine), math.degrees(math.atan2(-sine, cosine)))


def wrap(angle):
    return angle - 360 * math.floor((angle + 180) / 360)


def difference(first, second, reference):
    """(phase in deg, gain in dB) of first against second."""
    if not (first.amplitude > 0 and second.amplitude > 0):
        raise MeasureError("a window has no tone to compare")
    return wrap(first.phase - second.phase), first.gain_db(reference) - second.gain_db(reference)


@dataclass
class Check:
    label: str
    copies: tuple               # (phase, gain) of copy A against copy B
    hold: tuple = None          # copy A against its previous window, when LOAD was low
    pins: float = 0.0           # copy A's pins away from both rails

    def reasons(self):
        found = []
        if outside(self.copies):
            found.append(f"copy A against B {self.copies[0]:+.3f} deg {self.copies[1]:+.4f} dB")
        if self.hold is not None and outside(self.hold):
            found.append(f"moved with LOAD low {self.hold[0]:+.3f} deg {self.hold[1]:+.4f} dB")
        if self.pins > PIN_LIMIT:
            found.append(f"{self.pins:.2f} pins of copy A between the rails")
        return found


def outside(delta):
    phase, gain = delta
    return not (abs(phase) <= PHASE_LIMIT and abs(gain) <= GAIN_LIMIT)


def count_failures(checks):
    return sum(1 for check in checks if check.reasons())

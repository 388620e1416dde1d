#!/usr/bin/env python3
"""Datasheet plots"""

from __future__ import annotations

import argparse
import csv
import io
import math
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sweep.figures import (PHASE_STATES, STEP_DEG, FigureError, amplitude_errors,  # noqa: E402
                           gain_db, phase_deg, phase_errors, rms)

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold")
COLUMNS = ["trim", "p", "a", "freq_hz", "re", "im"]
PRINCIPAL = range(0, PHASE_STATES, 16)
BAND = (24e9, 28e9)
F_CONSTELLATION = 26e9
DPI = 100
SIZE_LIMIT = 60_000

USAGE = """python3 doc/plots.py FOLDER [--standalone] [--corners tt,ss_cold,ss_hot,ff_cold] [--out doc/img]
       python3 doc/plots.py --states build/states/states.csv [--out doc/img]

Needs matplotlib (python3 -m pip install matplotlib). FOLDER holds CORNER/model_states.csv, as
signoff's run folder build/signoff/noon_vector/spec/model/ does, or with --standalone
CORNER_nominal/model_states.csv, as build/model/ does after python3 -m model --corner CORNER."""


class PlotError(RuntimeError):
    """An input file is missing or cannot be read as the model bench's states."""


def read_states(path: Path) -> dict:
    """-> {(trim, p, a): {freq_hz: complex}} from one corner's model_states.csv."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    table: dict = {}
    with open(path, newline="") as fh:
        reader = csv.reader(fh)
        header = next(reader, None)
        if header != COLUMNS:
            raise PlotError(f"{path}: header {header}, expected {','.join(COLUMNS)}")
        for line, row in enumerate(reader, start=2):
            if not row:
                continue
            if len(row) != len(COLUMNS):
                raise PlotError(f"{path}:{line}: {len(row)} fields, expected {len(COLUMNS)}")
            try:
                trim, p, a = row[0], int(row[1]), int(row[2])
                freq, re, im = float(row[3]), float(row[4]), float(row[5])
            except ValueError as e:
                raise PlotError(f"{path}:{line}: {e}") from None
            if not all(math.isfinite(x) for x in (freq, re, im)):
                raise PlotError(f"{path}:{line}: a value that is not a number")
            points = table.setdefault((trim, p, a), {})
            if freq in points:
                raise PlotError(f"{path}:{line}: trim {trim}, p = {p}, a = {a} at "
                                f"{freq / 1e9:g} GHz appears twice")
            points[freq] = complex(re, im)
    if not table:
        raise PlotError(f"{path}: no states")
    return table


def phase_states(table: dict, path: Path) -> tuple[list[float], list[list[complex]]]:
    """-> (frequencies in the band, one list of the 128 states a frequency), after trim."""
    reference = table.get(("after", 0, 0))
    if reference is None:
        raise PlotError(f"{path}: no state p = 0, a = 0 after trim")
    freqs = sorted(f for f in reference if BAND[0] - 1.0 <= f <= BAND[1] + 1.0)
    if len(freqs) < 2 or freqs[0] > BAND[0] + 1.0 or freqs[-1] < BAND[1] - 1.0:
        raise PlotError(f"{path}: frequencies {[f / 1e9 for f in freqs]} GHz do not span "
                        f"{BAND[0] / 1e9:g} to {BAND[1] / 1e9:g} GHz")
    columns = [[] for _ in freqs]
    for p in range(PHASE_STATES):
        points = table.get(("after", p, 0))
        if points is None:
            raise PlotError(f"{path}: no state p = {p}, a = 0 after trim")
        for k, f in enumerate(freqs):
            v = points.get(f)
            if v is None:
                raise PlotError(f"{path}: p = {p}, a = 0 after trim lacks {f / 1e9:g} GHz")
            if v == 0:
                raise PlotError(f"{path}: p = {p}, a = 0 after trim is zero at {f / 1e9:g} GHz")
            columns[k].append(v)
    return freqs, columns


def index_of(freqs: list[float], f: float, path: Path) -> int:
    for k, x in enumerate(freqs):
        if abs(x - f) < 1.0:
            return k
    raise PlotError(f"{path}: no point at {f / 1e9:g} GHz")


def save(fig, out: Path, name: str) -> None:
    from PIL import Image

    # reduce to a palette
    # Line plots use few colours, and an RGBA PNG of one is two to three times larger.
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI)
    buffer.seek(0)
    image = Image.open(buffer).convert("RGB").quantize(colors=64)
    path = out / name
    image.save(path, optimize=True)
    width = image.width
    size = path.stat().st_size
    print(f"plots: wrote {path} ({width} px wide, {size / 1000:.0f} kB)", flush=True)
    if size > SIZE_LIMIT:
        print(f"plots: warning: {path} is over {SIZE_LIMIT / 1000:.0f} kB", flush=True)


def plot_gain(plt, freqs, columns, corner, out):
    fig, ax = plt.subplots(figsize=(7.5, 4.2))
    ghz = [f / 1e9 for f in freqs]

    # dash the lower half-plane
    # States 180 deg apart differ only in their signs, and their curves nearly coincide.
    for n, p in enumerate(PRINCIPAL):
        lower = p >= PHASE_STATES // 2
        ax.plot(ghz, [gain_db(column[p]) for column in columns], color=f"C{n % 4}",
                linestyle="--" if lower else "-", marker="x" if lower else ".",
                label=f"p = {p} ({p * STEP_DEG:g} deg)")
    ax.set_xlabel("frequency (GHz)")
    ax.set_ylabel("gain (dB)")
    ax.set_title(f"Gain of the principal states, {corner}, model after trim")
    ax.grid(alpha=0.3)
    ax.legend(fontsize=8, ncol=2)
    fig.tight_layout()
    save(fig, out, "gain_principal.png")
    plt.close(fig)


def plot_constellation(plt, freqs, columns, corner, out, path):
    k = index_of(freqs, F_CONSTELLATION, path)
    gains = [v / 0.5 for v in columns[k]]

    # draw the ideal circle at the mean gain of the 128 states
    mean_db = sum(gain_db(v) for v in columns[k]) / PHASE_STATES
    radius = 10 ** (mean_db / 20)
    turn = [2 * math.pi * i / 256 for i in range(257)]

    fig, ax = plt.subplots(figsize=(6.4, 6.4))
    ax.plot([radius * math.cos(t) for t in turn], [radius * math.sin(t) for t in turn],
            color="0.6", linestyle="--", linewidth=1, label=f"ideal, mean gain {mean_db:.2f} dB")
    ax.plot([g.real for g in gains], [g.imag for g in gains], linestyle="none", marker="o",
            markersize=3, label="128 phase states, a = 0")
    ax.plot([gains[0].real], [gains[0].imag], linestyle="none", marker="s", markersize=6,
            color="C3", label="reference state, p = 0")
    limit = 1.15 * max(radius, max(abs(g) for g in gains))
    ax.set_xlim(-limit, limit)
    ax.set_ylim(-limit, limit)
    ax.set_aspect("equal")
    ax.axhline(0, color="0.8", linewidth=0.8)
    ax.axvline(0, color="0.8", linewidth=0.8)
    ax.set_xlabel("Re G")
    ax.set_ylabel("Im G")
    ax.set_title(f"Constellation at {F_CONSTELLATION / 1e9:g} GHz, {corner}, model after trim")
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    save(fig, out, "constellation.png")
    plt.close(fig)


def plot_rms(plt, results, out):
    fig, (left, right) = plt.subplots(1, 2, figsize=(8.0, 3.8))
    for corner, (freqs, phase, amplitude) in results.items():
        ghz = [f / 1e9 for f in freqs]
        left.plot(ghz, phase, marker=".", label=corner)
        right.plot(ghz, amplitude, marker=".", label=corner)
    left.set_ylabel("RMS phase error (deg)")
    right.set_ylabel("RMS amplitude error (dB)")
    for ax in (left, right):
        ax.set_xlabel("frequency (GHz)")
        ax.set_ylim(bottom=0)
        ax.grid(alpha=0.3)
    left.legend(fontsize=8)
    fig.suptitle("RMS error over the 128 phase states, model after trim", fontsize=11)
    fig.tight_layout()
    save(fig, out, "rms_error.png")
    plt.close(fig)


def plot_all_states(plt, path: Path, out: Path):
    """Every control word at 26 GHz from make states' table, one colour an amplitude code."""
    if not path.is_file():
        raise PlotError(f"{path}: no such file")
    points = {}
    with open(path, newline="") as fh:
        for line, row in enumerate(csv.DictReader(fh), start=2):
            try:
                p, a = int(row["p"]), int(row["a"])
                g, ph = float(row["gain_db"]), float(row["phase_deg"])
            except (KeyError, TypeError, ValueError) as e:
                raise PlotError(f"{path}:{line}: {e}") from None
            points[(p, a)] = (g, ph)
    if len(points) != PHASE_STATES * 16:
        raise PlotError(f"{path}: {len(points)} states, expected {PHASE_STATES * 16}")
    ref = points[(0, 0)][1]
    fig, ax = plt.subplots(figsize=(6.4, 6.4))
    cmap = plt.get_cmap("viridis")
    for a in range(16):
        xs, ys = [], []
        for p in range(PHASE_STATES):
            g, ph = points[(p, a)]
            r = 10 ** (g / 20)
            xs.append(r * math.cos(math.radians(ph - ref)))
            ys.append(r * math.sin(math.radians(ph - ref)))
        ax.plot(xs, ys, linestyle="none", marker="o", markersize=1.8, color=cmap(a / 15),
                label=f"a = {a}" if a in (0, 5, 10, 15) else None)
    ax.set_aspect("equal")
    ax.set_xlabel("Re G (reference state on the real axis)")
    ax.set_ylabel("Im G")
    ax.set_title("All 2048 states at 26 GHz, tt, model after trim (make states)")
    ax.legend(fontsize=8, loc="lower right")
    fig.tight_layout()
    save(fig, out, "states_tt.png")
    plt.close(fig)


def main(argv=None) -> int:
    ap = argparse.ArgumentParser(prog="python3 doc/plots.py", usage=USAGE,
                                 description="Datasheet plots from the model bench's states.")
    ap.add_argument("folder", type=Path, nargs="?")
    ap.add_argument("--states", type=Path, help="make states' states.csv: plot every state")
    ap.add_argument("--standalone", action="store_true",
                    help="read FOLDER/CORNER_nominal/model_states.csv")
    ap.add_argument("--corners", default=",".join(CORNERS),
                    help="corners with commas between them (default: all four)")
    ap.add_argument("--out", type=Path, default=ROOT / "doc" / "img")
    a = ap.parse_args(argv)
    if (a.folder is None) == (a.states is None):
        ap.error("give FOLDER, or --states CSV")
    corners = [c.strip() for c in a.corners.split(",") if c.strip()]
    unknown = [c for c in corners if c not in CORNERS]
    if not corners or unknown:
        ap.error(f"corners must be among {', '.join(CORNERS)}, not {a.corners!r}")
    if "tt" not in corners:
        ap.error("the gain and constellation plots need tt among the corners")

    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError:
        print("plots: error: matplotlib is missing (python3 -m pip install matplotlib)",
              file=sys.stderr)
        return 1

    if a.states is not None:
        try:
            a.out.mkdir(parents=True, exist_ok=True)
            plot_all_states(plt, a.states, a.out)
        except (PlotError, OSError) as e:
            print(f"plots: error: {e}", file=sys.stderr)
            return 1
        return 0

    try:
        # read every corner before drawing anything
        results, states = {}, {}
        for corner in corners:
            name = f"{corner}_nominal" if a.standalone else corner
            path = a.folder / name / "model_states.csv"
            print(f"plots: reading {path}", flush=True)
            freqs, columns = phase_states(read_states(path), path)
            phase = [rms(phase_errors([phase_deg(v) for v in column])) for column in columns]
            amplitude = [rms(amplitude_errors([gain_db(v) for v in column])) for column in columns]
            results[corner] = (freqs, phase, amplitude)
            states[corner] = (freqs, columns, path)
            worst_phase = max(range(len(freqs)), key=lambda k: phase[k])
            worst_amplitude = max(range(len(freqs)), key=lambda k: amplitude[k])
            print(f"plots: {corner} after trim: RMS phase {phase[worst_phase]:.2f} deg at "
                  f"{freqs[worst_phase] / 1e9:g} GHz, RMS amplitude "
                  f"{amplitude[worst_amplitude]:.3f} dB at {freqs[worst_amplitude] / 1e9:g} GHz",
                  flush=True)

        # draw the plots
        a.out.mkdir(parents=True, exist_ok=True)
        freqs, columns, path = states["tt"]
        plot_gain(plt, freqs, columns, "tt", a.out)
        plot_constellation(plt, freqs, columns, "tt", a.out, path)
        plot_rms(plt, results, a.out)
    except (PlotError, FigureError, OSError) as e:
        print(f"plots: error: {e}", file=sys.stderr)
        return 1
    print(f"plots: done, {len(corners)} corner(s)", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

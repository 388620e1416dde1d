"""Transistor-level state sweep over samples."""

from __future__ import annotations

import argparse
import hashlib
import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from trim.__main__ import CONFIG, LIMITS
from trim.bench import (SetupError, encoder_codes, kit_header, netlist_files, standalone_cells,
                        read_corner, spice_options, spiceinit, write_deck)

from .figures import FigureError, states, worst_of

CODE_ROOT = Path(__file__).resolve().parents[1]


def _count(text: str) -> int:
    if not re.fullmatch(r"\s*[0-9]+\s*", text or ""):
        raise argparse.ArgumentTypeError(f"'{text}' is not a whole number")
    return int(text)


def _args(argv):
    ap = argparse.ArgumentParser(prog="python3 -m sweep",
                                 description="Every phase state and the amplitude states of p = 0 "
                                             "and 48, 24 to 28 GHz, before and after trim.")
    ap.add_argument("--corner", required=True, help="corner name from the limits file")
    ap.add_argument("--samples", type=_count, required=True,
                    help="0 for the corner's nominal models, N for mismatch samples 1 to N")
    ap.add_argument("--jobs", type=_count, default=4, help="samples run at once (default 4)")
    ap.add_argument("--out", default=None, help="output folder (default build/sweep)")
    ap.add_argument("--root", default=".", help="project root (default: the current folder)")
    ap.add_argument("--header", default=None,
                    help="model header to include in place of the kit's (with --samples 0 only)")
    ap.add_argument("--netlist", nargs="+", default=None,
                    help="cell netlists to simulate in place of circuits/*.spice, e.g. the "
                         "cells.spice of a sign-off run folder, which holds the extracted slice")
    ap.add_argument("--schematic", action="store_true",
                    help="simulate every block's schematic, not the extracted core")
    a = ap.parse_args(argv)
    if a.jobs < 1:
        ap.error("--jobs must be 1 or more")
    if a.header and a.samples != 0:
        ap.error("--header serves one run: give --samples 0")
    return a


def source_state(root: Path) -> str:
    """The commit, and the files under version control that differ from it."""
    try:
        head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                              capture_output=True, text=True, check=True).stdout.strip()
        changed = subprocess.run(["git", "-C", str(root), "status", "--porcelain",
                                  "--untracked-files=no"],
                                 capture_output=True, text=True, check=True).stdout.split("\n")
    except (OSError, subprocess.CalledProcessError):
        return "no git commit"
    changed = [ln[3:] for ln in changed if ln.strip()]
    if changed:
        return f"working tree after commit {head}, changed: {', '.join(changed)}"
    return f"commit {head}"


def prepare(a, env, err) -> tuple[Path, list[tuple[str, Path]], str]:
    """Writes each run's folder (header, deck, job); returns the corner folder, the runs and a
    digest of the netlists and codes simulated."""
    root = Path(a.root).resolve()
    corner = read_corner(root / LIMITS, a.corner)
    base = (Path(a.out).resolve() if a.out else root / "build" / "sweep") / a.corner
    base.mkdir(parents=True, exist_ok=True)

    # get every state's codes from the encoder
    all_states = states()
    codes = encoder_codes(root, all_states)
    print(f"sweep: {len(all_states)} states' codes from the encoder", file=err, flush=True)

    # read the netlists once, so that every sample simulates the same circuit
    if a.netlist:
        cells = [Path(p).resolve() for p in a.netlist]
    else:
        cells = standalone_cells(root, a.schematic, err=err)
    files = netlist_files(root, cells)
    fixture = root / "benches" / "fixture.sp"
    if not fixture.is_file():
        raise SetupError(f"{fixture} is missing")
    print(f"sweep: netlists {', '.join(str(p) for p in files)}", file=err, flush=True)
    texts = [(f"{n:02d}_{p.name}", p.read_bytes()) for n, p in enumerate(files)]
    texts.append(("fixture.sp", fixture.read_bytes()))
    digest = hashlib.sha256()
    for _, text in texts:
        digest.update(text)
    digest.update(json.dumps(codes).encode())

    options = spice_options(root / CONFIG)
    init = spiceinit(env.get("PDK_ROOT"))
    labels = ["nominal"] if a.samples == 0 else [f"sample_{n}" for n in range(1, a.samples + 1)]
    runs = []
    for label in labels:
        folder = base / label
        folder.mkdir(exist_ok=True)
        for stale in ("figures.json", "report.txt", "states.csv"):
            (folder / stale).unlink(missing_ok=True)
        (folder / "spice").mkdir(exist_ok=True)
        (folder / "spice" / ".spiceinit").write_text(init)
        copies = folder / "netlist"
        shutil.rmtree(copies, ignore_errors=True)
        copies.mkdir()
        for name, text in texts:
            (copies / name).write_bytes(text)

        # write the run's header
        if a.header:
            if not Path(a.header).is_file():
                raise SetupError(f"{a.header} is missing")
            text = Path(a.header).read_text()
        elif label == "nominal":
            text = kit_header(corner, 0, env.get("PDK_ROOT"), options=options, mismatch=False)
        else:
            text = kit_header(corner, int(label.split("_")[1]), env.get("PDK_ROOT"),
                              options=options)
        (folder / "header.spice").write_text(text)

        title = f"{a.corner} {label.replace('_', ' ')}"
        write_deck(folder / "sweep.sp", folder / "header.spice",
                   [copies / name for name, _ in texts[:-1]], copies / "fixture.sp", corner.vdd12,
                   f"state sweep, {title}")
        job = {"title": title, "label": label, "corner": a.corner, "vdd12": corner.vdd12,
               "codes": [[p, s, c] for (p, s), c in zip(all_states, codes)]}
        (folder / "job.json").write_text(json.dumps(job) + "\n")
        runs.append((label, folder))
    return base, runs, digest.hexdigest()[:12]


def run_one(folder: Path, root: Path, env: dict) -> tuple[int, str, float]:
    t0 = time.monotonic()
    child_env = dict(env, PYTHONPATH=os.pathsep.join(
        [str(CODE_ROOT)] + [p for p in [env.get("PYTHONPATH", "")] if p]))
    proc = subprocess.run([sys.executable, "-m", "sweep.sample", str(folder)], cwd=root,
                          env=child_env, stdout=subprocess.PIPE, text=True)
    return proc.returncode, proc.stdout, time.monotonic() - t0


def read_figures(folder: Path) -> dict:
    """A run's figures.json, checked for what the summary reads."""
    path = Path(folder) / "figures.json"
    if not path.is_file():
        raise FigureError(f"{path} is missing")
    try:
        rec = json.loads(path.read_text())
        values = [rec["gt"], rec["qt"], rec["imbalance_db"]]
        for when in ("before", "after"):
            f = rec[when]
            values += [f["worst_rms_phase"][0], f["worst_rms_amplitude"][0], f["step_min"][0],
                       f["step_max"][0], f["am_pm"]["0"][0], f["am_pm"]["48"][0]]
    except (ValueError, KeyError, TypeError, IndexError) as e:
        raise FigureError(f"{path} cannot be read: {type(e).__name__}: {e}") from None
    if not all(isinstance(v, (int, float)) and math.isfinite(v) for v in values):
        raise FigureError(f"{path} holds a value that is not a number")
    return rec


COLUMNS = [
    # (heading, when, getter, worst pick, format)
    ("RMS phase before (deg)", "before", lambda f: f["worst_rms_phase"][0], "max", "{:.2f}"),
    ("RMS phase after (deg)", "after", lambda f: f["worst_rms_phase"][0], "max", "{:.2f}"),
    ("RMS amplitude after (dB)", "after", lambda f: f["worst_rms_amplitude"][0], "max", "{:.3f}"),
    ("least step after (deg)", "after", lambda f: f["step_min"][0], "min", "{:.2f}"),
    ("largest step after (deg)", "after", lambda f: f["step_max"][0], "max", "{:.2f}"),
    ("AM-PM p=0 after (deg)", "after", lambda f: f["am_pm"]["0"][0], "maxabs", "{:+.2f}"),
    ("AM-PM p=48 after (deg)", "after", lambda f: f["am_pm"]["48"][0], "maxabs", "{:+.2f}"),
]
STEP_P = {"least step after (deg)": "step_min", "largest step after (deg)": "step_max"}


def summary(records: list[tuple[str, dict, float]], title: str) -> tuple[str, str]:
    """(Markdown table, CSV) over the runs, with the worst of each column."""
    head = ["run", "GT", "QT", "trim"] + [c[0] for c in COLUMNS] + ["minutes"]
    rows, csv = [], [",".join(["run", "gt", "qt", "trim_failed", "imbalance_db", "quad_err_deg"]
                              + [re.sub(r"\W+", "_", c[0]).strip("_").lower() for c in COLUMNS]
                              + ["step_min_p", "step_max_p", "minutes"])]
    for label, rec, seconds in records:
        cells = [label, str(rec["gt"]), str(rec["qt"]),
                 "failed" if rec["trim_failed"] else "ok" if rec["trim_converged"] else "moving"]
        for name, when, get, _, fmt in COLUMNS:
            text = fmt.format(get(rec[when]))
            if name in STEP_P:
                text += f" (p {rec[when][STEP_P[name]][1]})"
            cells.append(text)
        cells.append(f"{seconds / 60:.1f}")
        rows.append(cells)
        csv.append(",".join([label, str(rec["gt"]), str(rec["qt"]), str(int(rec["trim_failed"])),
                             f"{rec['imbalance_db']:.5f}", f"{rec['quad_err_deg']:.4f}"]
                            + [f"{get(rec[when]):.5f}" for _, when, get, _, _ in COLUMNS]
                            + [str(rec["after"]["step_min"][1]), str(rec["after"]["step_max"][1]),
                               f"{seconds / 60:.2f}"]))
    if len(records) > 1:
        worst = ["worst", "", "", ""]
        for name, when, get, pick, fmt in COLUMNS:
            value, label = worst_of([(lb, get(rec[when])) for lb, rec, _ in records], pick)
            worst.append(f"{fmt.format(value)} ({label})")
        worst.append(f"{sum(s for _, _, s in records) / 60:.1f} in all")
        rows.append(worst)
    lines = [title, "", "| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    lines += ["| " + " | ".join(r) + " |" for r in rows]
    return "\n".join(lines) + "\n", "\n".join(csv) + "\n"


def main(argv=None, env=None) -> int:
    a = _args(argv)
    env = dict(os.environ) if env is None else env
    err = sys.stderr
    t0 = time.monotonic()
    root = Path(a.root).resolve()
    source = source_state(root)
    try:
        base, runs, digest = prepare(a, env, err)
        source += f", netlists and codes {digest}"
    except (SetupError, FigureError, OSError) as e:
        print(f"sweep: error: {e}", file=err)
        return 1
    print(f"sweep: {a.corner}, {len(runs)} run(s), {min(a.jobs, len(runs))} at once, {source}",
          file=err, flush=True)

    # run the samples, each in its own process
    results, failed = {}, []
    with ThreadPoolExecutor(max_workers=a.jobs) as pool:
        futures = {label: pool.submit(run_one, folder, root, env) for label, folder in runs}
        for label, folder in runs:
            rc, text, seconds = futures[label].result()
            sys.stdout.write(text)
            sys.stdout.flush()
            if rc != 0:
                failed.append(f"{label} (exit code {rc}, log {folder / 'sweep.log'})")
                continue
            try:
                results[label] = (read_figures(folder), seconds)
            except FigureError as e:
                failed.append(f"{label} ({e})")

    # summarise the runs
    records = [(label, *results[label]) for label, _ in runs if label in results]
    if records:
        title = (f"State sweep at {a.corner}, {len(records)} run(s), {source}, "
                 f"{time.strftime('%Y-%m-%d %H:%M', time.gmtime())} UTC, "
                 f"{(time.monotonic() - t0) / 60:.1f} min")
        table, csv = summary(records, title)
        (base / "summary.md").write_text(table)
        (base / "summary.csv").write_text(csv)
        print("\n" + table, end="")
        bad = [label for label, rec, _ in records if rec["trim_failed"]]
        if bad:
            print(f"sweep: trim failed on {', '.join(bad)}", file=err)
    if failed:
        print(f"sweep: FAILED: {'; '.join(failed)}", file=err)
        return 1
    print(f"sweep: done in {(time.monotonic() - t0) / 60:.1f} min, results in {base}", file=err)
    return 0


if __name__ == "__main__":
    sys.exit(main())

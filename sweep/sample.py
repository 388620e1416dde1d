"""State sweep of one sample."""

from __future__ import annotations

import json
import math
import os
import sys
import time
from pathlib import Path

from trim.__main__ import HOLD_DB, HOLD_DEG
from trim.bench import PINS_CI, PINS_CQ, PINS_GT, PINS_QT, Bench, SetupError, bits, check_codes
from trim.ngspice import Session, SimError
from trim.search import GT_MID, QT_MID, TrimError, trim, wrap_deg

from .figures import F_STEP, FigureError, Figures, gain_db, phase_deg, states, sweep_figures

F_START, F_STOP, POINTS = 24e9, 28e9, 9
PROGRESS_EVERY = 40


class SweepBench(Bench):
    """The trim's bench, with an AC sweep over the band for any state."""

    def response(self, gt: int, qt: int, code: dict, what: str) -> list[complex]:
        # set the pins and run the band
        levels = {"si": code["si"], "sq": code["sq"]}
        levels |= bits(code["ci"], PINS_CI) | bits(code["cq"], PINS_CQ)
        levels |= bits(qt, PINS_QT) | bits(gt, PINS_GT)
        cmds = [f"ac lin {POINTS} {F_START:g} {F_STOP:g}", "let sw = v(rfout_p)-v(rfout_n)"]
        names = []
        for i in range(POINTS):
            cmds += [f"let sw_re{i} = real(sw[{i}])", f"let sw_im{i} = imag(sw[{i}])",
                     f"let sw_f{i} = real(frequency[{i}])"]
            names += [f"sw_re{i}", f"sw_im{i}", f"sw_f{i}"]
        cmds.append("print " + " ".join(names))
        out = self.run_ac(levels, cmds, what)
        self.runs += 1

        # read every point back, and its frequency
        got = Session.values(out)
        values = []
        for i, f in enumerate(frequencies()):
            re_, im_, fr = (got.get(f"sw_{k}{i}") for k in ("re", "im", "f"))
            if re_ is None or im_ is None or fr is None:
                raise SimError(f"no output read at point {i} after {what}: " + " | ".join(out[-4:]))
            if not (math.isfinite(re_) and math.isfinite(im_)):
                raise SimError(f"output {re_}, {im_} at {f / 1e9:g} GHz after {what}")
            if abs(fr - f) > 1e-6 * f:
                raise SimError(f"point {i} ran at {fr} Hz, not {f:g} Hz ({what})")
            values.append(complex(re_, im_))
        return values


def frequencies() -> list[float]:
    return [F_START + i * (F_STOP - F_START) / (POINTS - 1) for i in range(POINTS)]


def sweep(bench: SweepBench, gt: int, qt: int, codes: dict, title: str, err) -> dict:
    response = {}
    for n, state in enumerate(states(), 1):
        what = f"ac over the band at GT={gt}, QT={qt}, state p={state[0]}, a={state[1]}"
        response[state] = bench.response(gt, qt, codes[state], what)
        if n % PROGRESS_EVERY == 0 or n == len(codes):
            print(f"sweep: {title}: GT {gt}, QT {qt}: {n}/{len(codes)} states", file=err, flush=True)
    return response


def axis_figures(response: dict) -> tuple[float, float]:
    """(imbalance dB, quadrature error deg) of p = 0 and p = 32 at 26 GHz, as the trim measures."""
    k = frequencies().index(F_STEP)
    v0, v32 = response[(0, 0)][k], response[(32, 0)][k]
    return gain_db(v0) - gain_db(v32), wrap_deg(phase_deg(v32) - phase_deg(v0) - 90.0)


def check_hold(response: dict, imbalance: float, quadrature: float, when: str):
    """The sweep must see what the trim measured at the same codes: the sample held."""
    imb, quad = axis_figures(response)
    if abs(imb - imbalance) > HOLD_DB or abs(wrap_deg(quad - quadrature)) > HOLD_DEG:
        raise SimError(f"the sample did not hold {when}: the trim measured {imbalance:.4f} dB, "
                       f"{quadrature:.3f} deg, the sweep {imb:.4f} dB, {quad:.3f} deg")


def figure_record(fig: Figures) -> dict:
    return {"rms_phase": fig.rms_phase, "rms_amplitude": fig.rms_amplitude,
            "worst_rms_phase": list(fig.worst_rms_phase),
            "worst_rms_amplitude": list(fig.worst_rms_amplitude),
            "step_min": list(fig.step_min), "step_max": list(fig.step_max),
            "am_pm": {str(p): list(v) for p, v in fig.am_pm.items()}}


def write_csv(path: Path, runs):
    with open(path, "w") as f:
        f.write("trim,gt,qt,p,a,freq_ghz,gain_db,phase_deg,re,im\n")
        for name, gt, qt, response in runs:
            for (p, a), values in response.items():
                for freq, v in zip(frequencies(), values):
                    f.write(f"{name},{gt},{qt},{p},{a},{freq / 1e9:g},{gain_db(v):.5f},"
                            f"{phase_deg(v):.4f},{v.real:.9g},{v.imag:.9g}\n")


def rounds(result) -> str:
    return f"{result.rounds} round" + ("s" if result.rounds != 1 else "")


def report(job: dict, result, before: Figures, after: Figures) -> str:
    ending = ("FAILED: " + result.reason if result.failed
              else "converged" if result.converged else "codes still moving")
    lines = [f"{job['title']}: trim GT {result.gt}, QT {result.qt} (from GT {GT_MID}, QT {QT_MID}), "
             f"{rounds(result)}, {ending}",
             f"  I/Q imbalance {result.imbalance_mid_db:+.3f} dB, quadrature "
             f"{result.quad_err_mid_deg:+.2f} deg before trim; {result.imbalance_db:+.3f} dB, "
             f"{result.quad_err_deg:+.2f} deg after",
             "  GHz    RMS phase deg       RMS amplitude dB",
             "         before   after      before   after"]
    for k, f in enumerate(before.freqs):
        lines.append(f"  {f / 1e9:4.1f}  {before.rms_phase[k]:7.3f} {after.rms_phase[k]:7.3f}"
                     f"     {before.rms_amplitude[k]:7.3f} {after.rms_amplitude[k]:7.3f}")
    for name, fig in (("before", before), ("after", after)):
        ph, fph = fig.worst_rms_phase
        am, fam = fig.worst_rms_amplitude
        (smin, pmin), (smax, pmax) = fig.step_min, fig.step_max
        lines += [
            f"  {name} trim: RMS phase {ph:.3f} deg at {fph / 1e9:g} GHz, RMS amplitude "
            f"{am:.3f} dB at {fam / 1e9:g} GHz",
            f"    steps at 26 GHz: least {smin:.3f} deg (p {pmin} to {(pmin + 1) % 128}), "
            f"largest {smax:.3f} deg (p {pmax} to {(pmax + 1) % 128})",
            "    AM-PM at 26 GHz: " + ", ".join(f"p = {p}: {v:+.2f} deg (a = {a})"
                                                for p, (v, a) in fig.am_pm.items())]
    return "\n".join(lines) + "\n"


def run(folder: Path, out=None, err=None) -> dict:
    out, err = out or sys.stdout, err or sys.stderr
    t0 = time.monotonic()
    folder = Path(folder).resolve()
    job_file = folder / "job.json"
    if not job_file.is_file():
        raise SetupError(f"{job_file} is missing")
    job = json.loads(job_file.read_text())
    title = job["title"]
    codes = {}
    for p, a, code in job["codes"]:
        codes[(p, a)] = check_codes([code], [(p, a)])[0]
    missing = [s for s in states() if s not in codes]
    if missing:
        raise SetupError(f"job.json has no codes for states {missing[:4]}")
    env = dict(os.environ, SPICE_USERINIT_DIR=str(folder / "spice"))

    with Session(folder, env=env, log_name="sweep.log") as session:
        bench = SweepBench(session, folder / "sweep.sp", [codes[(0, 0)], codes[(32, 0)]],
                           float(job["vdd12"]))

        # sweep at mid-scale, trim, sweep at the trim's codes
        before = sweep(bench, GT_MID, QT_MID, codes, title, err)
        result = trim(bench.measure)
        print(f"sweep: {title}: trim GT {result.gt}, QT {result.qt}, {rounds(result)}"
              + (f", FAILED: {result.reason}" if result.failed else ""), file=err, flush=True)
        check_hold(before, result.imbalance_mid_db, result.quad_err_mid_deg, "before trim")
        if (result.gt, result.qt) == (GT_MID, QT_MID):
            after = before
        else:
            after = sweep(bench, result.gt, result.qt, codes, title, err)
        check_hold(after, result.imbalance_db, result.quad_err_deg, "after trim")
        ac_runs = bench.runs

    fig_before = sweep_figures(frequencies(), before)
    fig_after = sweep_figures(frequencies(), after)
    write_csv(folder / "states.csv", [("before", GT_MID, QT_MID, before),
                                      ("after", result.gt, result.qt, after)])
    text = report(job, result, fig_before, fig_after)
    (folder / "report.txt").write_text(text)
    record = {"title": title, "label": job["label"], "gt": result.gt, "qt": result.qt,
              "rounds": result.rounds, "trim_failed": result.failed,
              "trim_converged": result.converged, "reason": result.reason,
              "imbalance_db": result.imbalance_db, "quad_err_deg": result.quad_err_deg,
              "imbalance_mid_db": result.imbalance_mid_db,
              "quad_err_mid_deg": result.quad_err_mid_deg,
              "before": figure_record(fig_before), "after": figure_record(fig_after),
              "ac_runs": ac_runs, "seconds": time.monotonic() - t0}
    (folder / "figures.json").write_text(json.dumps(record, indent=1) + "\n")
    out.write(text)
    out.flush()
    return record


def main(argv=None) -> int:
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: python3 -m sweep.sample RUN_FOLDER (prepared by python3 -m sweep)",
              file=sys.stderr)
        return 2
    try:
        run(Path(argv[0]))
    except (SetupError, SimError, TrimError, FigureError, KeyError, ValueError) as e:
        print(f"sweep: error in {argv[0]}: {type(e).__name__}: {e}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

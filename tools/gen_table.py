"""Generate the encoder's first-quadrant table by inverting the slice's complex gain G(code).

    python3 tools/gen_table.py CSV OUT.svh

CSV is the I slice's code sweep at 26 GHz with the Q slice at code 0, through the model's card at
tt (python3 -m model.table, make table): lines starting with '#' are comments, then a header
`code,re,im` and 64 rows, code 0..63. one_slice()
takes the Q slice's code-0 vector out of it, which leaves G(code), one slice's gain (keep-alive and
feedthrough included, so G(0) is small, not zero).

With the I sign positive the output vector is V(nq, ci, cq) = G(ci) + j*(-1)^nq*G(cq). The reference
state (p = 0, a = 0) is V(0, 63, 0): magnitude A0, angle phi0. For p in 0..31 and a in 0..15 the
target is

    T(p, a) = A0 * 10^(-a/40) * exp(j*(phi0 + p * 2.8125 deg))

and the table holds the (nq, ci, cq) in {0, 1} x 0..63 x 0..63 that minimises

    cost = (phase error / SIGMA_PHASE_DEG)^2 + (amplitude error / SIGMA_AMP_DB)^2

with the errors read from V/T; for a > 0, among the pairs whose amplitude error is within AMP_TOL_DB
(half an amplitude step, so that the 16 amplitudes stay distinct and in order; job_attenuation needs
a = 15 at 7.5 +/- 1 dB). At a = 0 there is no such bound: the I code cannot go above 63, and where
a small code's phase leads full scale, j*G(cq) stands more than 90 deg from G(63) and first shortens
the sum, so the bound would cost several degrees near p = 4 (6.4 deg on the synthetic sweep); the
phase rows are judged at a = 0. The phase rows are tight (3 deg RMS, of which the DAC quantisation
has about 0.6 deg in the budget) and the amplitude rows loose (1 dB RMS), so a degree of phase costs
as much as half a dB of amplitude: the search spends the DAC's resolution on phase. Where no pair is
within the bound, the plain cost decides and the summary counts the state.

A degenerated pair's phase lag grows with its gm, so the slice can lead at low current: on the
schematic at tt, I at code 27 was about 3 deg ahead of code 63. States near p = 0 at a > 0 then need a small negative Q to turn
back, which the Q sign bit nq gives; without it they kept the lead as AM-PM (6.4 deg at p = 0,
a = 15 with the schematic slice at tt). The extracted slice lags at every code at tt, so a table
made from it there may leave nq at 0 everywhere. The code sweep, not a ratio such as
round(63*10^(-a/40)*cos), sets the codes: the degenerated pair's gain is not proportional to its
current.
"""
import cmath
import csv
import math
import os
import sys

N_PHASE = 32            # first-quadrant phase codes, ph[4:0]
N_AMP = 16              # amplitude codes
N_CODE = 64             # 6-bit DACs
STEP_DEG = 2.8125       # one phase code
SIGMA_PHASE_DEG = 1.0   # weight of phase error ...
SIGMA_AMP_DB = 0.5      # ... against amplitude error: 1 deg costs as much as 0.5 dB
AMP_TOL_DB = 0.25       # amplitude error allowed: half a 0.5 dB step


def read_sweep(path):
    """G(code), code 0..63, from the code sweep CSV; raise ValueError on anything malformed."""
    with open(path, newline="") as fh:
        rows = [line for line in fh if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.DictReader(rows)
    if reader.fieldnames is None or [f.strip() for f in reader.fieldnames] != ["code", "re", "im"]:
        raise ValueError(f"{path}: header must be 'code,re,im', found {reader.fieldnames}")
    g = {}
    for n, row in enumerate(reader, start=2):
        try:
            code = int(row["code"])
            val = complex(float(row["re"]), float(row["im"]))
        except (TypeError, ValueError) as exc:
            raise ValueError(f"{path}: data row {n}: {exc}") from None
        if not 0 <= code < N_CODE or code in g:
            raise ValueError(f"{path}: data row {n}: code {code} out of range or repeated")
        g[code] = val
    if len(g) != N_CODE:
        raise ValueError(f"{path}: {len(g)} codes, need all of 0..{N_CODE - 1}")
    return [g[c] for c in range(N_CODE)]


def sweep_comment(path):
    """The first comment line of the CSV (what the sweep is), or ''."""
    with open(path) as fh:
        for line in fh:
            if line.lstrip().startswith("#"):
                return line.lstrip()[1:].strip()
            if line.strip():
                return ""
    return ""


def one_slice(sweep):
    """One slice's gain s(c) from the macro's sweep V(c, 0) = s(c) + j*s(0).

    The Q slice sits at code 0 during the sweep, and its keep-alive and input feedthrough still
    reach the output, so every point holds j*s(0) too. With the Q path taken as j times the I path
    (what the trim makes of a sample), s(0) = V(0, 0) / (1 + j). Left in, it was counted twice
    in every state: the axis states came out 0.5 dB strong and the steps into them negative.
    """
    s0 = sweep[0] / (1 + 1j)
    return [v - 1j * s0 for v in sweep]


def vector(g, entry):
    """Output vector of a table entry (nq, ci, cq) with the I sign positive."""
    nq, ci, cq = entry
    return g[ci] + 1j * (1 - 2 * nq) * g[cq]


def errors(v, t):
    """(phase error in deg, amplitude error in dB) of vector v against target t."""
    r = v / t
    return math.degrees(cmath.phase(r)), 20 * math.log10(abs(r))


def invert(g):
    """table[p][a] = (nq, ci, cq) and the reference (A0, phi0) for gains g[0..63]."""
    ref = g[N_CODE - 1] + 1j * g[0]
    a0, phi0 = abs(ref), cmath.phase(ref)
    # all candidate vectors once; the weighted cost is evaluated only near the target
    cand = [(g[ci] + 1j * (1 - 2 * nq) * g[cq], nq, ci, cq)
            for nq in (0, 1) for ci in range(N_CODE) for cq in range(N_CODE)]
    k_amp = math.log(10) / 20          # dB -> natural log of magnitude
    w_ph = 1 / math.radians(SIGMA_PHASE_DEG)
    w_am = 1 / (SIGMA_AMP_DB * k_amp)
    tol = AMP_TOL_DB * k_amp
    table = []
    for p in range(N_PHASE):
        row = []
        for a in range(N_AMP):
            t = a0 * 10 ** (-a / 40) * cmath.exp(1j * (phi0 + math.radians(p * STEP_DEG)))
            best = None                        # (outside the bound, cost, nq, ci, cq)
            for v, nq, ci, cq in cand:
                lr = cmath.log(v / t)          # real: ln|V/T|, imag: phase error in rad
                key = (a > 0 and abs(lr.real) > tol, (w_ph * lr.imag) ** 2 + (w_am * lr.real) ** 2,
                       nq, ci, cq)
                if best is None or key < best:
                    best = key
            row.append(best[2:])
        table.append(row)
    return table, a0, phi0


def summary(g, table, a0, phi0):
    """Figures of the table against its own targets (what the sweep predicts, not a measurement)."""
    ph_err, am_err = [], []
    for p in range(N_PHASE):
        for a in range(N_AMP):
            t = a0 * 10 ** (-a / 40) * cmath.exp(1j * (phi0 + math.radians(p * STEP_DEG)))
            e_ph, e_am = errors(vector(g, table[p][a]), t)
            ph_err.append((abs(e_ph), p, a))
            am_err.append((abs(e_am), p, a))
    ph0 = [e for e, p, a in ph_err if a == 0]
    rms = lambda xs: math.sqrt(sum(x * x for x in xs) / len(xs))
    v0 = vector(g, table[0][0])
    v15 = vector(g, table[0][15])
    ratio15 = round(63 * 10 ** (-15 / 40))
    # adjacent steps at a = 0, 31 -> 32 included (p = 32 is the p = 0 pair turned by 90 deg)
    ang = [cmath.phase(vector(g, table[p][0])) for p in range(N_PHASE)]
    ang.append(ang[0] + math.pi / 2)
    steps = [math.degrees((ang[k + 1] - ang[k] + math.pi) % (2 * math.pi) - math.pi) for k in range(N_PHASE)]
    return {
        "A0": a0,
        "phi0_deg": math.degrees(phi0),
        "rms_phase_a0_deg": rms(ph0),
        "max_phase_deg": max(ph_err)[0],
        "max_phase_at": max(ph_err)[1:],
        "rms_amp_db": rms([e for e, _, _ in am_err]),
        "max_amp_db": max(am_err)[0],
        "states_outside_amp_bound": sum(1 for e, _, a in am_err if a > 0 and e > AMP_TOL_DB + 1e-9),
        "max_amp_a0_db": max(e for e, _, a in am_err if a == 0),
        "max_phase_a0_deg": max(ph0),
        "step_min_a0_deg": min(steps),
        "step_max_a0_deg": max(steps),
        "atten_a15_db": 20 * math.log10(abs(v0) / abs(v15)),
        "ratio_table_atten_a15_db": 20 * math.log10(abs(g[63] + 1j * g[0]) / abs(g[ratio15] + 1j * g[0])),
    }


def render(table, src, comment, s):
    lines = [
        f"// GENERATED by tools/gen_table.py from {src}: do not edit, regenerate.",
        f"//   python3 tools/gen_table.py {src} rtl/vm_encoder_table.svh",
        f"// Sweep: {comment or '(no comment line)'}",
        "// First-quadrant codes, I sign positive: V = G(ci) + j*(-1)^nq*G(cq) inverted to the target",
        "// A0*10^(-a/40)*exp(j*(phi0 + p*2.8125 deg)), A0 and phi0 those of G(63) + j*G(0);",
        f"// cost (phase err / {SIGMA_PHASE_DEG} deg)^2 + (amplitude err / {SIGMA_AMP_DB} dB)^2,"
        f" amplitude error within {AMP_TOL_DB} dB for a > 0 ({s['states_outside_amp_bound']} states outside).",
        f"// Predicted by the sweep: RMS phase error at a = 0 {s['rms_phase_a0_deg']:.3f} deg,"
        f" worst at a = 0 {s['max_phase_a0_deg']:.3f} deg, worst at any a {s['max_phase_deg']:.3f} deg; RMS amplitude error {s['rms_amp_db']:.3f} dB,"
        f" worst {s['max_amp_db']:.3f} dB (at a = 0 {s['max_amp_a0_db']:.3f} dB);",
        f"// adjacent steps at a = 0 {s['step_min_a0_deg']:.2f} to {s['step_max_a0_deg']:.2f} deg;"
        f" attenuation of a = 15 at p = 0 {s['atten_a15_db']:.2f} dB"
        f" (a ratio table would give {s['ratio_table_atten_a15_db']:.2f} dB).",
        "// vm_table(p, a) = {nq, ci, cq}; index {a, p}.",
        "function automatic logic [12:0] vm_table(input logic [4:0] p, input logic [3:0] a);",
        "  case ({a, p})",
    ]
    for a in range(N_AMP):
        for p in range(N_PHASE):
            nq, ci, cq = table[p][a]
            lines.append(f"    9'd{a * N_PHASE + p:<3d}: vm_table = {{1'd{nq}, 6'd{ci:<2d}, 6'd{cq:<2d}}};"
                         f"  // p={p:<2d} a={a}")
    lines += [
        "    default: vm_table = 'x;",
        "  endcase",
        "endfunction",
        "",
    ]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python3 tools/gen_table.py CSV OUT.svh", file=sys.stderr)
        return 2
    src, out = argv[1], argv[2]
    try:
        g = one_slice(read_sweep(src))
    except (OSError, ValueError) as exc:
        print(f"gen_table: {exc}", file=sys.stderr)
        return 1
    table, a0, phi0 = invert(g)
    s = summary(g, table, a0, phi0)
    rel = os.path.relpath(os.path.abspath(src), os.getcwd())
    with open(out, "w") as fh:
        fh.write(render(table, rel, sweep_comment(src), s))
    for k, v in s.items():
        print(f"{k} = {v:.4f}" if isinstance(v, float) else f"{k} = {v}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""Static codes of control states, from an Icarus run of the encoder itself (never a copied table).

    from tools.encoder_codes import codes
    codes([(0, 0), (16, 0)])  ->  [dict(si=0, sq=0, ci=63, cq=0), ...]

    python3 -m tools.encoder_codes --states 0,0 16,0 32,0 --out build/codes/NAME.inc
    python3 -m tools.encoder_codes --vvp build/logic/vm_encoder.vvp   (the encoder alone, for d_cosim)

The CLI writes one line a state for a deck to .include:
    .param st16_0_si=0 st16_0_sq=0 st16_0_ci=45 st16_0_cq=35
rtl/vm_encoder.sv and rtl/tb_codes.sv are compiled with iverilog into a fresh folder under
build/encoder_codes/; the bench resets the encoder, then loads each state through CLK and LOAD.
Anything that goes wrong (no iverilog, a compile error, an output line not understood, an unknown
bit) raises EncoderError; the CLI then exits non-zero.
"""
import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RTL = os.path.join(ROOT, "rtl")
SOURCES = [os.path.join(RTL, "vm_encoder.sv"), os.path.join(RTL, "tb_codes.sv")]
TABLE = os.path.join(RTL, "vm_encoder_table.svh")
BUILD = os.path.join(ROOT, "build", "encoder_codes")

_OUT = re.compile(r"^OUT (\w) (\d+) (\d+) si=([01xzXZ]) sq=([01xzXZ]) ci=([01xzXZ]{6}) cq=([01xzXZ]{6})$")


class EncoderError(RuntimeError):
    """The encoder could not be compiled or run, or printed what was not expected."""


def _bits(s):
    """int of a binary string, or None when it holds x or z."""
    return None if re.search(r"[xzXZ]", s) else int(s, 2)


def run(commands):
    """Run tb_codes on a list of command lines ("R", "L p a", "W p a", "P"); one record a command.

    A record is dict(cmd, p, a, si, sq, ci, cq, raw): the codes as ints, None for a value with an
    unknown bit, and raw the four fields as printed in binary."""
    iverilog, vvp = shutil.which("iverilog"), shutil.which("vvp")
    if not iverilog or not vvp:
        raise EncoderError("iverilog/vvp not found on PATH: the encoder's codes come from an Icarus run")
    os.makedirs(BUILD, exist_ok=True)
    work = tempfile.mkdtemp(prefix="run_", dir=BUILD)
    try:
        image = os.path.join(work, "tb_codes.vvp")
        comp = subprocess.run([iverilog, "-g2012", "-Wall", "-I", RTL, "-s", "tb_codes", "-o", image] + SOURCES,
                              capture_output=True, text=True)
        if comp.returncode != 0:
            raise EncoderError(f"iverilog failed ({comp.returncode}):\n{comp.stderr}{comp.stdout}")
        cmdfile = os.path.join(work, "cmds.txt")
        with open(cmdfile, "w") as fh:
            fh.write("\n".join(list(commands) + ["END"]) + "\n")
        sim = subprocess.run([vvp, "-n", image, f"+cmds={cmdfile}"], capture_output=True, text=True, cwd=work)
        lines = [ln.strip() for ln in sim.stdout.splitlines() if ln.strip()]
        if sim.returncode != 0 or not lines or lines[-1] != "DONE":
            raise EncoderError(f"vvp failed ({sim.returncode}):\n{sim.stdout}{sim.stderr}")
        records = []
        for ln in lines[:-1]:
            m = _OUT.match(ln)
            if not m:
                raise EncoderError(f"unparsed line from the encoder bench: {ln!r}")
            cmd, p, a, si, sq, ci, cq = m.groups()
            records.append(dict(cmd=cmd, p=int(p), a=int(a), si=_bits(si), sq=_bits(sq), ci=_bits(ci),
                                cq=_bits(cq), raw=dict(si=si, sq=sq, ci=ci, cq=cq)))
        if len(records) != len(commands):
            raise EncoderError(f"{len(commands)} commands but {len(records)} output lines")
        return records
    finally:
        shutil.rmtree(work, ignore_errors=True)


def _check_state(p, a):
    if not (isinstance(p, int) and isinstance(a, int) and 0 <= p < 128 and 0 <= a < 16):
        raise ValueError(f"state ({p}, {a}): p must be 0..127 and a 0..15")


def codes(states):
    """dict(si=, sq=, ci=, cq=) for each (p, a) in states: reset, then each state loaded in turn."""
    states = list(states)
    for p, a in states:
        _check_state(p, a)
    records = run(["R"] + [f"L {p} {a}" for p, a in states])[1:]
    out = []
    for (p, a), r in zip(states, records):
        vals = {k: r[k] for k in ("si", "sq", "ci", "cq")}
        if None in vals.values():
            raise EncoderError(f"state ({p}, {a}): unknown output bits {r['raw']}")
        out.append(vals)
    return out


def compile_vvp(out):
    """Compile vm_encoder alone (the only root module, as d_cosim wants it) into out."""
    iverilog = shutil.which("iverilog")
    if not iverilog:
        raise EncoderError("iverilog not found on PATH: cannot compile the encoder for d_cosim")
    os.makedirs(os.path.dirname(os.path.abspath(out)), exist_ok=True)
    comp = subprocess.run([iverilog, "-g2012", "-Wall", "-I", RTL, "-s", "vm_encoder", "-o", out, SOURCES[0]],
                          capture_output=True, text=True)
    if comp.returncode != 0 or not os.path.isfile(out):
        raise EncoderError(f"iverilog failed ({comp.returncode}):\n{comp.stderr}{comp.stdout}")
    return out


def table_source():
    """The first line of the generated table (what it was generated from)."""
    with open(TABLE) as fh:
        return fh.readline().strip().lstrip("/").strip()


def param_lines(states, vals):
    return [f".param st{p}_{a}_si={v['si']} st{p}_{a}_sq={v['sq']} st{p}_{a}_ci={v['ci']} st{p}_{a}_cq={v['cq']}"
            for (p, a), v in zip(states, vals)]


def _state(text):
    try:
        p, a = (int(x) for x in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"state {text!r}: write P,A") from None
    try:
        _check_state(p, a)
    except ValueError as exc:
        raise argparse.ArgumentTypeError(str(exc)) from None
    return p, a


def main(argv=None):
    ap = argparse.ArgumentParser(prog="python3 -m tools.encoder_codes", description=__doc__.split("\n\n")[0])
    ap.add_argument("--states", nargs="+", type=_state, metavar="P,A")
    ap.add_argument("--out", help="the .inc to write, e.g. build/codes/ac.inc")
    ap.add_argument("--vvp", help="also compile the encoder alone for d_cosim into this file")
    args = ap.parse_args(argv)
    if bool(args.states) != bool(args.out) or not (args.states or args.vvp):
        ap.error("give --states with --out, and/or --vvp")
    if args.vvp:
        try:
            compile_vvp(args.vvp)
        except EncoderError as exc:
            print(f"encoder_codes: {exc}", file=sys.stderr)
            return 1
    if not args.states:
        return 0
    try:
        vals = codes(args.states)
        src = table_source()
    except (EncoderError, OSError) as exc:
        print(f"encoder_codes: {exc}", file=sys.stderr)
        return 1
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as fh:
        fh.write("* GENERATED by python3 -m tools.encoder_codes: an Icarus run of rtl/vm_encoder.sv, do not edit.\n")
        fh.write(f"* Its table: {src}\n")
        fh.write("\n".join(param_lines(args.states, vals)) + "\n")
    return 0


if __name__ == "__main__":
    sys.exit(main())

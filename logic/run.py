"""Tool runs of the logic bench."""

import os
import re
import shutil
import subprocess

# Lines of an ngspice log that void the run. A card parameter the model does not know is one of
# them, because ngspice only warns and drops it.
FATAL = re.compile(r"^\s*error\b|\berror:|simulation\(s\) aborted|simulation interrupted|"
                   r"unrecognized parameter|model issue|"
                   r"timestep too small|fatal|segmentation|core dumped|undefined parameter|"
                   r"cannot compute substitute|numparam expansion errors|unknown model|"
                   r"could not find|cannot open|no such file|unable to",
                   re.IGNORECASE)
OUTPUT = re.compile(r"^OUT (\w+) si=([01xz]) sq=([01xz]) ci=([01xz]{6}) cq=([01xz]{6})$", re.IGNORECASE)


class RunError(RuntimeError):
    """A tool is missing, or failed, or printed what was not expected."""


def tool(name):
    path = shutil.which(name)
    if not path:
        raise RunError(f"{name} is not on PATH")
    return path


def fresh(path):
    if os.path.lexists(path):
        os.remove(path)


def call(command, log, cwd=None, timeout=600):
    """Run a command, keep its output in log, and return (stdout, stderr); RunError on a non-zero exit."""
    try:
        done = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise RunError(f"{os.path.basename(command[0])} took more than {timeout} s") from None
    text = done.stdout + done.stderr
    with open(log, "w") as handle:
        handle.write(" ".join(command) + "\n" + text)
    if done.returncode != 0:
        tail = " | ".join(text.strip().splitlines()[-6:])
        raise RunError(f"{os.path.basename(command[0])} exited with {done.returncode} (see {log}): {tail}")
    return done.stdout, done.stderr


def compile_encoder(rtl, out):
    fresh(out)
    call([tool("iverilog"), "-g2012", "-Wall", "-I", rtl, "-s", "vm_encoder", "-o", out,
          os.path.join(rtl, "vm_encoder.sv")], out + ".log")
    if not os.path.isfile(out):
        raise RunError(f"iverilog wrote no {out}")
    return out


def compile_model(source, out):
    fresh(out)
    call([tool("openvaf"), source, "-o", out], out + ".log")
    if not os.path.isfile(out):
        raise RunError(f"openvaf wrote no {out}")
    return out


def ngspice(deck, folder, data, windows):
    """Run the deck in batch mode; RunError on any error line or a missing result."""
    fresh(data)
    log = os.path.join(folder, "logic.log")
    text = "\n".join(call([tool("ngspice"), "-b", os.path.basename(deck)], log, cwd=folder, timeout=900))
    bad = [line.strip() for line in text.splitlines() if FATAL.search(line)]
    if bad:
        raise RunError(f"ngspice reported (see {log}): " + " | ".join(bad[:6]))
    if f"logic_windows_written = {windows}" not in text:
        raise RunError(f"ngspice did not reach the end of its control section (see {log})")
    if not os.path.isfile(data):
        raise RunError(f"ngspice wrote no {data}")


def reset_test(rtl, folder):
    """Unknown output bits after reset, from tb_reset in Icarus."""
    image = os.path.join(folder, "tb_reset.vvp")
    fresh(image)
    call([tool("iverilog"), "-g2012", "-Wall", "-I", rtl, "-s", "tb_reset", "-o", image,
          os.path.join(rtl, "vm_encoder.sv"), os.path.join(rtl, "tb_reset.sv")], image + ".log")
    text, _ = call([tool("vvp"), "-n", image], os.path.join(folder, "tb_reset.log"), cwd=folder)
    return count_unknowns(text)


def count_unknowns(text):
    """Unknown bits in the lines after reset; RunError if the bench could not show one before it."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if not lines or lines[-1] != "DONE":
        raise RunError("tb_reset did not finish")
    counts = {}
    for line in lines[:-1]:
        match = OUTPUT.match(line)
        if not match:
            raise RunError(f"unparsed line from tb_reset: {line!r}")
        phase, *bits = match.groups()
        unknown = sum(ch in "xzXZ" for ch in "".join(bits))
        counts.setdefault(phase, []).append(unknown)
    if not counts.get("before") or not counts["before"][0]:
        raise RunError("tb_reset shows no unknown output before reset, so it cannot see one after it")
    if not counts.get("reset") or not counts.get("cycle"):
        raise RunError("tb_reset printed no outputs during or after reset")
    return sum(sum(values) for phase, values in counts.items() if phase != "before")

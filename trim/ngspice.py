"""One ngspice session, driven through its pipe mode (`ngspice -p`), for the trim of one sample.

Why a subprocess and not libngspice through ctypes: the session must hold one mismatch sample for
the whole search, and must fail loudly when a simulation fails. In a child process a crash of
ngspice or of a compact model (the kit's OSDI devices, the HBT at cold) ends only the child: the
procedure sees the end of the pipe, reports it and exits non-zero, and a hung solve is caught by a
time-out. Through ctypes the same crash takes the Python process down with it, ngspice's
controlled_exit must be trapped by callbacks, and the library holds global state between circuits.
The pipe costs nothing that matters here: each measurement is one `ac` at one frequency.

The circuit is sourced once; each measurement only alters DC pin sources and reruns `ac`, so the
parameters drawn for the mismatch sample (agauss at parse time) stay as they were drawn.
Every batch of commands ends with an echoed sentinel, and stderr is merged into stdout, so all that
ngspice said about a batch (its "Error:" lines included) is read before the sentinel.
"""

from __future__ import annotations

import os
import queue
import re
import shutil
import subprocess
import threading
from pathlib import Path

# Lines that void a measurement. Warnings (gmin stepping and the like) are not failures by
# themselves; a missing or stale result is caught by `destroy all` before each analysis.
FATAL = re.compile(r"^\s*error\b|simulation\(s\) aborted|simulation interrupted|"
                   r"operating point failed|fatal|segmentation|core dumped|"
                   r"undefined parameter|cannot compute substitute|numparam expansion errors",
                   re.IGNORECASE)
# A partial line that is one of ngspice's questions ("Run Spice anyway? y/n ?"): it waits for y/n.
QUESTION = re.compile(r"(y/n\s*\?|\(yes\)\s*\?|\[y/n\]\s*\??)\s*$", re.IGNORECASE)
VALUE = re.compile(r"^\s*([A-Za-z_][\w()#.,\-+]*)\s*=\s*([-+0-9.eEinfINFaA]+)\s*$")


class SimError(RuntimeError):
    """ngspice failed, or gave no result where one was expected."""


class Session:
    def __init__(self, workdir: Path, exe: str = "ngspice", env: dict | None = None,
                 timeout_s: float = 900.0, log_name: str = "trim.log"):
        self.workdir = Path(workdir)
        self.workdir.mkdir(parents=True, exist_ok=True)
        self.timeout_s = timeout_s
        self._n = 0
        self.log = open(self.workdir / log_name, "w", encoding="utf-8", errors="replace")
        # Unbuffered output (stdbuf, as the sign-off tool runs ngspice): otherwise ngspice flushes
        # only at its prompt, and an error that ends in a question would never reach us.
        cmd = [exe, "-p"]
        if shutil.which("stdbuf"):
            cmd = ["stdbuf", "-o0", "-e0"] + cmd
        try:
            self.proc = subprocess.Popen(
                cmd, stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                stderr=subprocess.STDOUT, cwd=self.workdir, env=env or dict(os.environ),
                text=True, bufsize=1, errors="replace")
        except OSError as e:
            self.log.close()
            raise SimError(f"cannot start {exe}: {e}") from e
        self._lines: queue.Queue = queue.Queue()
        self._part = ""
        self._reader = threading.Thread(target=self._read, daemon=True)
        self._reader.start()

    def _read(self):
        # Raw chunks, not lines: a question that ngspice asks ("Run Spice anyway? y/n ?") ends
        # in no newline, and would otherwise hang the session while it eats our next command.
        fd = self.proc.stdout.fileno()
        while True:
            try:
                chunk = os.read(fd, 65536)
            except OSError:
                chunk = b""
            if not chunk:
                break
            self._lines.put(chunk.decode("utf-8", errors="replace"))
        self._lines.put(None)   # end of pipe

    def run(self, commands: list[str] | str, what: str = "") -> list[str]:
        """Sends commands, waits for them to finish, returns ngspice's output lines.
        Raises SimError on an error line, the end of the process or a time-out."""
        if isinstance(commands, str):
            commands = [commands]
        self._n += 1
        mark = f"@@trim_done_{self._n}@@"
        text = "\n".join(commands + [f"echo {mark}"]) + "\n"
        self.log.write(f"### {what}\n")
        self.log.flush()
        try:
            self.proc.stdin.write(text)
            self.proc.stdin.flush()
        except (BrokenPipeError, OSError) as e:
            raise SimError(f"ngspice has ended ({what}): {e}") from e
        out: list[str] = []
        failing = False
        while True:
            try:
                # once an error line is seen, wait only briefly for the rest of its message: after
                # an error ngspice may sit on a question, reading our later commands as answers
                chunk = self._lines.get(timeout=2.0 if failing else self.timeout_s)
            except queue.Empty:
                self._log_rest()
                self.close(kill=True)
                if failing:
                    raise SimError(f"ngspice failed ({what}): " + " | ".join(self._fatal(out)[:6]))
                raise SimError(f"ngspice gave no answer in {self.timeout_s:.0f} s ({what})")
            if chunk is None:
                rc = self.proc.wait()
                self._log_rest()
                raise SimError(f"ngspice ended with exit code {rc} during {what}; "
                               f"last lines: {' | '.join((out + [self._part])[-5:])}")
            self._part += chunk
            *lines, self._part = self._part.split("\n")
            done = False
            for line in lines:
                line = line.rstrip("\r")
                self.log.write(line + "\n")
                if line.strip() == mark:
                    done = True
                    break
                out.append(line)
                failing = failing or bool(FATAL.search(line))
            if done:
                self._part = ""
                break
            if QUESTION.search(self._part):
                self._log_rest()
                bad = self._fatal(out)
                self.close(kill=True)
                raise SimError(f"ngspice stopped to ask '{self._part.strip()}' ({what}): "
                               + " | ".join(bad[:4] or out[-4:]))
        self.log.flush()
        bad = self._fatal(out)
        if bad:
            raise SimError(f"ngspice failed ({what}): " + " | ".join(bad[:6]))
        return out

    @staticmethod
    def _fatal(out: list[str]) -> list[str]:
        """The error lines, each with the line before it (ngspice often names the cause there)."""
        keep: list[str] = []
        text = [ln.strip() for ln in out if ln.strip() and not ln.startswith("ngspice ")]
        for i, ln in enumerate(text):
            if FATAL.search(ln):
                if i > 0 and text[i - 1] not in keep and not FATAL.search(text[i - 1]):
                    keep.append(text[i - 1])
                if ln not in keep:
                    keep.append(ln)
        return keep

    def _log_rest(self):
        if self._part and not self.log.closed:
            self.log.write(self._part + "\n")
            self.log.flush()

    @staticmethod
    def values(lines: list[str]) -> dict[str, float]:
        """The "name = number" lines of `print`."""
        got = {}
        for ln in lines:
            m = VALUE.match(ln)
            if m:
                try:
                    got[m.group(1)] = float(m.group(2))
                except ValueError:
                    pass
        return got

    def close(self, kill: bool = False):
        if self.proc.poll() is None:
            if not kill:
                try:
                    self.proc.stdin.write("quit\n")
                    self.proc.stdin.flush()
                    self.proc.wait(timeout=20)
                except (OSError, subprocess.TimeoutExpired):
                    pass
            if self.proc.poll() is None:
                self.proc.kill()
                self.proc.wait()
        if not self.log.closed:
            self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        self.close()

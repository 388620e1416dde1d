"""Decks of the Verilog-A model: many instances, one AC run"""

from __future__ import annotations

import math
import re
import subprocess
from pathlib import Path

from trim.bench import PINS_CI, PINS_CQ, PINS_GT, PINS_QT, bits
from trim.ngspice import FATAL, SimError

VA = Path(__file__).with_name("vm_model.va")
CHUNK = 100          # vectors a wrdata file


def compile_model(out_dir: Path) -> Path:
    """vm_model.osdi from its source, every run."""
    osdi = Path(out_dir) / "vm_model.osdi"
    r = subprocess.run(["openvaf", str(VA), "-o", str(osdi)], capture_output=True, text=True)
    if r.returncode != 0 or not osdi.is_file():
        raise SimError(f"openvaf failed ({r.returncode}): {r.stderr.strip()[-400:]}")
    return osdi


def card(name: str, params: dict) -> str:
    items = [f"{k}={v:.10g}" for k, v in params.items()]
    lines = [f".model {name} vm_model"]
    lines += ["+ " + " ".join(items[i:i + 5]) for i in range(0, len(items), 5)]
    return "\n".join(lines) + "\n"


def read_card(path: Path) -> tuple[str, dict]:
    """(model name, parameters) of a card written by card()."""
    text = Path(path).read_text()
    m = re.search(r"^\.model\s+(\S+)\s+vm_model\b(.*?)(?=^[^+]|\Z)", text, re.M | re.S)
    if not m:
        raise SimError(f"{path} holds no .model card of vm_model")
    params = {}
    for k, v in re.findall(r"(\w+)\s*=\s*(\S+)", m.group(2)):
        params[k] = float(v)
    if not params:
        raise SimError(f"{path}: the card has no parameters")
    return m.group(1), params


def pins(code: dict, qt: int, gt: int) -> str:
    """Pin nodes of one instance: vdd12 for a 1, 0 for a 0. EN is high unless code["en"] is 0."""
    levels = [code["si"], code["sq"]] + list(bits(code["ci"], PINS_CI).values())
    levels += list(bits(code["cq"], PINS_CQ).values()) + list(bits(qt, PINS_QT).values())
    levels += list(bits(gt, PINS_GT).values()) + [code.get("en", 1)]
    return " ".join("vdd12" if b else "0" for b in levels)


def write(path: Path, osdi: Path, cards: str, instances: list, freqs: tuple, vdd12: float = 1.2):
    """instances: (model name, codes, qt, gt); freqs: (start, stop, points)."""
    start, stop, points = freqs
    lines = ["* vm_model over states", cards, f"vdd12 vdd12 0 {vdd12:g}", "vin inp 0 dc 0 ac 1"]
    for k, (name, code, qt, gt) in enumerate(instances):
        lines.append(f"N{k} inp 0 o{k}p o{k}n {pins(code, qt, gt)} vdd12 0 {name}")
    lines += [".control", f"pre_osdi {Path(osdi).resolve()}",
              f"ac lin {points} {start:g} {stop:g}" if points > 1 else f"ac lin 1 {start:g} {start:g}"]
    for c in range(0, len(instances), CHUNK // 2):
        vecs = " ".join(f"v(o{k}p) v(o{k}n)" for k in range(c, min(c + CHUNK // 2, len(instances))))
        lines.append(f"wrdata {Path(path).parent.resolve()}/out_{c}.txt {vecs}")
    lines += ["echo model_deck_done", ".endc", ".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def run(path: Path, count: int, env=None, timeout_s: float = 600) -> tuple[list, list]:
    """(freqs, [response over freqs of each instance, for Vs = 1 V])."""
    log = Path(path).with_suffix(".log")
    r = subprocess.run(["ngspice", "-b", str(Path(path).resolve())], capture_output=True, text=True,
                       timeout=timeout_s, env=env, cwd=Path(path).parent)
    log.write_text(r.stdout + r.stderr)
    bad = [ln for ln in (r.stdout + r.stderr).splitlines() if FATAL.search(ln)]
    if r.returncode != 0 or bad or "model_deck_done" not in r.stdout:
        raise SimError(f"model deck failed ({r.returncode}): {' | '.join(bad[:3]) or log}")
    freqs, resp = None, []
    for c in range(0, count, CHUNK // 2):
        rows = [ln.split() for ln in (Path(path).parent / f"out_{c}.txt").read_text().splitlines()
                if ln.strip()]
        n = min(CHUNK // 2, count - c)
        if not rows or any(len(row) != 6 * n for row in rows):
            raise SimError(f"out_{c}.txt: expected {6 * n} columns a row")
        f = [float(row[0]) for row in rows]
        freqs = freqs or f
        if f != freqs:
            raise SimError(f"out_{c}.txt: frequencies differ from the first file")
        for j in range(n):
            vals = []
            for row in rows:
                p = complex(float(row[6 * j + 1]), float(row[6 * j + 2]))
                q = complex(float(row[6 * j + 4]), float(row[6 * j + 5]))
                v = p - q                  # output for Vs = 1 V, as the trim's bench reads it
                if not (math.isfinite(v.real) and math.isfinite(v.imag)):
                    raise SimError(f"instance {c + j}: {v}")
                vals.append(v)
            resp.append(vals)
    if len(resp) != count:
        raise SimError(f"{len(resp)} responses for {count} instances")
    return freqs, resp

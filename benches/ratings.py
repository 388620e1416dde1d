"""Device ratings over the whole macro"""

import math
import os
import re
import struct
import sys
from pathlib import Path

LV_MAX = 1.32        # V, any terminal pair of an sg13_lv device
IC_ON = 1e-6         # A, collector current above which an npn13G2's Vce is judged
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
NPN = "npn13g2"
INNER = "qnpn13g2"   # the VBIC device inside the kit's npn13G2 subcircuit
TOP = "vm_top"

# raw files the supplies deck writes, and the prefix of the figures each gives
RUNS = [("ratings_pd.raw", "pd"), ("ratings_vdd12_off.raw", "vdd12_off"),
        ("ratings_vcc_off.raw", "vcc_off"), ("ratings_vcc_fall.raw", "vcc_fall"),
        ("ratings_ramp_27.raw", "ramp_27"), ("ratings_ramp_33.raw", "ramp_33")]


class RatingsError(RuntimeError):
    """A file missing or unreadable: nothing is judged."""


# ---- netlist ----------------------------------------------------------------------------------
def logical_lines(text: str) -> list[str]:
    """Continuation lines joined, comments and blank lines dropped, lower case."""
    out: list[str] = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not out:
                raise RatingsError(f"a continuation line with nothing before it: {raw!r}")
            out[-1] += " " + line.lstrip()[1:]
        else:
            out.append(line.strip())
    return [line.lower() for line in out]


def read_netlist(files: list[Path]):
    """Subcircuits (name -> ports, body) and the top-level lines, from the deck and its cells."""
    subckts: dict[str, tuple[list[str], list[str]]] = {}
    top: list[str] = []
    for path in files:
        if not path.is_file():
            raise RatingsError(f"{path} is missing")
        current = None
        for line in logical_lines(path.read_text(errors="replace")):
            words = line.split()
            if words[0] == ".subckt":
                ports = [w for w in words[2:] if "=" not in w]
                current = words[1]
                subckts[current] = (ports, [])
            elif words[0] == ".ends":
                current = None
            elif words[0] == ".control":
                current = "\0control"
            elif words[0] == ".endc":
                current = None
            elif current == "\0control":
                continue
            elif current is not None:
                subckts[current][1].append(line)
            else:
                top.append(line)
    return subckts, top


def instance(line: str):
    """Name, nodes and the cell placed by an x line."""
    words = [w for w in line.split() if "=" not in w]
    if len(words) < 3:
        raise RatingsError(f"an instance without nodes and a cell: {line!r}")
    return words[0], words[1:-1], words[-1]


def devices(subckts, top):
    """Every sg13_lv device and npn13G2 placed inside vm_top, with hierarchical node names."""
    found = {"mos": [], "npn": []}

    def walk(lines, prefix, nodemap, inside):
        for line in lines:
            if not line.startswith("x"):
                continue
            name, nodes, cell = instance(line)
            full = [nodemap.get(n, n if n in ("0", "gnd") else prefix + n) for n in nodes]
            path = prefix + name
            if cell in MOS:
                if len(full) != 4:
                    raise RatingsError(f"{path}: {len(full)} terminals on {cell}")
                if inside:
                    found["mos"].append((path, cell, full))
            elif cell == NPN:
                if len(full) < 3:
                    raise RatingsError(f"{path}: {len(full)} terminals on npn13G2")
                if inside:
                    found["npn"].append((path, full[:3]))
            elif cell in subckts:
                ports, body = subckts[cell]
                if len(ports) != len(full):
                    raise RatingsError(f"{path}: {len(full)} nodes for the {len(ports)} ports of {cell}")
                walk(body, path + ".", dict(zip(ports, full)), inside or cell == TOP)

    walk(top, "", {}, False)
    if not found["mos"] or not found["npn"]:
        raise RatingsError(f"no {TOP} devices found in the netlist")
    return found


def collector(path: str) -> str:
    """The saved vector of an npn13G2's collector current."""
    return f"@q.{path}.{INNER}[ic]"


def save_list(found) -> list[str]:
    """Every terminal node of the devices in `found`, then each npn13G2's collector current."""
    nodes = {n for _, _, terms in found["mos"] for n in terms}
    nodes |= {n for _, terms in found["npn"] for n in terms}
    return sorted(nodes - {"0", "gnd"}) + [collector(path) for path, _ in found["npn"]]


# ---- raw files ----------------------------------------------------------------------------------
def read_raw(path: Path) -> dict[str, list[float]]:
    """Vectors of an ngspice raw file, binary or ascii, real data."""
    if not path.is_file():
        raise RatingsError(f"{path} is missing: the deck did not write it")
    try:
        table = parse_raw(path)
    except (ValueError, IndexError, struct.error) as err:
        raise RatingsError(f"{path}: garbled ({err})") from err
    for name, values in table.items():
        if not all(math.isfinite(v) for v in values):
            raise RatingsError(f"{path}: {name} holds a value that is not finite")
    return table


def parse_raw(path: Path) -> dict[str, list[float]]:
    """The header and data of a raw file, read as written."""
    data = path.read_bytes()
    names: list[str] = []
    points = nvars = None
    pos = 0
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RatingsError(f"{path}: no data section")
        line = data[pos:end].decode("latin-1")
        pos = end + 1
        key = line.split(":")[0].strip().lower()
        if key == "flags" and "complex" in line.lower():
            raise RatingsError(f"{path}: complex data")
        if key == "no. variables":
            nvars = int(line.split(":")[1])
        elif key == "no. points":
            points = int(line.split(":")[1])
        elif key == "variables":
            for _ in range(nvars or 0):
                end = data.find(b"\n", pos)
                words = data[pos:end].decode("latin-1").split()
                pos = end + 1
                names.append(words[1].lower())
        elif key in ("binary", "values"):
            binary = key == "binary"
            break
    if not names or not points or len(names) != nvars:
        raise RatingsError(f"{path}: unreadable header, or no points")
    if binary:
        count = nvars * points
        if len(data) - pos < 8 * count:
            raise RatingsError(f"{path}: {points} points announced, fewer written")
        flat = struct.unpack_from(f"<{count}d", data, pos)
    else:
        flat = [float(w) for w in data[pos:].decode("latin-1").split()
                if not re.fullmatch(r"\d+", w)]
        if len(flat) != nvars * points:
            raise RatingsError(f"{path}: {len(flat)} values for {nvars} x {points}")
    # node voltages under their node's name, device currents under @device[ic]
    table = {}
    for k, name in enumerate(names):
        key = re.sub(r"^v\((.*)\)$", r"\1", name)
        key = re.sub(r"^i\((@.*)\)$", r"\1", key)
        table[key] = list(flat[k::nvars])
    return table


# ---- the figures --------------------------------------------------------------------------------
def worst(table, found):
    """Largest lv terminal pair, most reversed emitter-base and highest Vce at over 1 uA of
    collector current, over every device and point. The last is None where the raw file holds no
    collector currents."""
    points = len(next(iter(table.values())))

    def wave(node):
        if node in ("0", "gnd"):
            return [0.0] * points
        if node not in table:
            raise RatingsError(f"node {node} is not in the raw file")
        return table[node]

    lv = (-math.inf, "")
    for path, cell, (d, g, s, b) in found["mos"]:
        terms = {"d": wave(d), "g": wave(g), "s": wave(s), "b": wave(b)}
        for first, second in (("d", "g"), ("d", "s"), ("g", "s"), ("d", "b"), ("g", "b"), ("s", "b")):
            x, y = terms[first], terms[second]
            value = max(abs(p - q) for p, q in zip(x, y))
            if value > lv[0]:
                lv = (value, f"{path} {first}-{second}")
    eb = (-math.inf, "")
    for path, (c, b, e) in found["npn"]:
        value = max(q - p for p, q in zip(wave(b), wave(e)))
        if value > eb[0]:
            eb = (value, path)

    # Vce where the device conducts
    held = [collector(path) in table for path, _ in found["npn"]]
    if not any(held):
        return lv, eb, None
    if not all(held):
        missing = next(path for (path, _), there in zip(found["npn"], held) if not there)
        raise RatingsError(f"{collector(missing)} is not in the raw file")
    vce = (-math.inf, "")
    for path, (c, b, e) in found["npn"]:
        for ic, vc, ve in zip(table[collector(path)], wave(c), wave(e)):
            if abs(ic) > IC_ON and vc - ve > vce[0]:
                vce = (vc - ve, path)
    if vce[0] == -math.inf:
        raise RatingsError(f"no npn13G2 carries more than {IC_ON * 1e6:g} uA: nothing to judge")
    return lv, eb, vce


def runs_from(names: list[str]) -> list[tuple[str, str]]:
    """Raw files named on the command line, each ratings_PREFIX.raw, or the supplies deck's."""
    if not names:
        return RUNS
    runs = []
    for name in names:
        match = re.fullmatch(r"ratings_(\w+)\.raw", name)
        if not match:
            raise RatingsError(f"{name}: a raw file must be named ratings_PREFIX.raw")
        runs.append((name, match.group(1)))
    return runs


USAGE = """usage: python3 benches/ratings.py INSTANCE [ratings_PREFIX.raw ...]
       python3 benches/ratings.py --save INSTANCE
Run in the run folder, or with SIGNOFF_DIR set. The first judges the raw files named, or the
supplies deck's; the second prints the vectors that a deck must save for them."""


def main(argv) -> int:
    args = argv[1:]
    saving = args[:1] == ["--save"]
    if saving:
        args = args[1:]
    if not args or (saving and len(args) != 1):
        print(USAGE, file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    # progress goes to stderr while the list itself is the output
    log = sys.stderr if saving else sys.stdout
    prefix = args[0].lower() + "."
    try:
        runs = runs_from(args[1:])
        print("ratings: reading the netlist", file=log, flush=True)
        found = devices(*read_netlist([folder / "run.sp", folder / "cells.spice"]))
        found = {kind: [d for d in items if d[0].startswith(prefix)] for kind, items in found.items()}
        if not found["mos"] or not found["npn"]:
            raise RatingsError(f"no devices under {args[0]}")
        print(f"ratings: {len(found['mos'])} lv devices and {len(found['npn'])} npn13G2 in {args[0]}",
              file=log, flush=True)
        if saving:
            print(" ".join(save_list(found)))
            return 0
        for fname, prefix in runs:
            lv, eb, vce = worst(read_raw(folder / fname), found)
            print(f"{prefix}_lv_max_v = {lv[0]:.6g}")
            print(f"{prefix}_eb_reverse_max_v = {eb[0]:.6g}")
            print(f"ratings: {prefix}: largest lv pair at {lv[1]}, most reversed emitter-base at {eb[1]}")
            if vce is None:
                print(f"ratings: {prefix}: no collector currents saved, Vce not judged")
                continue
            print(f"{prefix}_vce_on_max_v = {vce[0]:.6g}")
            print(f"ratings: {prefix}: highest Vce above {IC_ON * 1e6:g} uA at {vce[1]}")
    except RatingsError as err:
        print(f"ratings: {err}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

"""The trim bench: the deck, the corner's header, the state codes, and one measurement.

The deck holds vm_top between the bench fixtures (the 100 ohm differential port and the next
stage's pair on RFOUT), with every logic and trim pin on its own
DC source at 0 or vdd12. A measurement sets the trim pins, then for each of states p = 0 and
p = 32 sets SI, SQ, CI, CQ, runs `ac` at 26 GHz and reads V(rfout_p) - V(rfout_n).
It does not place benches/dut.sp's vm_dut, whose pins move only through alterparam and a reset: here
each pin is a top-level source that `alter` moves between AC runs of the one session.
Gain = 20 log10(|Vout| / (Vs/2)) with Vs = 1 V open-circuit across the port.
Imbalance = gain(p=0) - gain(p=32); quadrature error = phase(p=32) - phase(p=0) - 90 deg, wrapped.
"""

from __future__ import annotations

import cmath
import importlib.util
import math
import os
import re
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .ngspice import Session, SimError
from .search import GT_RANGE, QT_RANGE, wrap_deg

F_TRIM = 26e9           # Hz, the specification's trim frequency
VS = 1.0                # V, open-circuit drive across the 100 ohm port: sp, sn at +/- Vs/2
STATES = [(0, 0), (32, 0)]   # (phase state p, amplitude state a): 0 and 90 degrees, full amplitude

PINS_CI = [f"ci{b}" for b in range(5, -1, -1)]
PINS_CQ = [f"cq{b}" for b in range(5, -1, -1)]
PINS_QT = [f"qt{b}" for b in range(3, -1, -1)]
PINS_GT = [f"gt{b}" for b in range(4, -1, -1)]
LOGIC_PINS = ["si", "sq"] + PINS_CI + PINS_CQ + PINS_QT + PINS_GT
# ngspice's words when gmin stepping, source stepping and the transient all miss the point
OP_FAILED = re.compile(r"operating point (failed|could not be simulated)", re.IGNORECASE)
# A point that only ngspice's transient reaches is the end of a short transient, which need not be
# a DC solution, so it counts as failed.
TRANSIENT_OP = re.compile(r"transient op started", re.IGNORECASE)
VM_TOP_PORTS = (["rfin_p", "rfin_n", "rfout_p", "rfout_n"] + LOGIC_PINS + ["en", "iref", "vcc", "vdd12", "0"])


class SetupError(RuntimeError):
    """A missing file, a bad corner or sample, bad codes: nothing was simulated."""


# ---- codes of the states, from the encoder --------------------------------------------------------
def encoder_codes(root: Path, states=STATES) -> list[dict]:
    """The codes of `states` from an Icarus run of the encoder, through tools/encoder_codes.py.
    Never a copied table: if the tool is missing, the trim stops."""
    path = Path(root) / "tools" / "encoder_codes.py"
    if not path.is_file():
        raise SetupError(f"{path} is missing: the state codes come only from the encoder's run")
    spec = importlib.util.spec_from_file_location("encoder_codes", path)
    mod = importlib.util.module_from_spec(spec)
    try:
        spec.loader.exec_module(mod)
        got = mod.codes(list(states))
    except Exception as e:   # the tool's own failure (Icarus missing, a compile error)
        raise SetupError(f"tools/encoder_codes.py failed: {type(e).__name__}: {e}") from e
    return check_codes(got, states)


def check_codes(got, states=STATES) -> list[dict]:
    if not isinstance(got, (list, tuple)) or len(got) != len(states):
        raise SetupError(f"encoder gave {got!r} for states {states}")
    out = []
    for (p, a), c in zip(states, got):
        try:
            d = {k: int(c[k]) for k in ("si", "sq", "ci", "cq")}
        except (KeyError, TypeError, ValueError) as e:
            raise SetupError(f"encoder codes of state p={p}, a={a} unreadable: {c!r}") from e
        if d["si"] not in (0, 1) or d["sq"] not in (0, 1) or not (0 <= d["ci"] <= 63) \
                or not (0 <= d["cq"] <= 63):
            raise SetupError(f"encoder codes of state p={p}, a={a} out of range: {d}")
        out.append(d)
    return out


# ---- the corner's header, for the standalone mode ----------------------------------------------
@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    vdd12: float
    iref: float
    res: str = "typ"
    cap: str = "typ"
    hbt: str = "typ"


def read_corner(limits: Path, name: str) -> Corner:
    if not Path(limits).is_file():
        raise SetupError(f"{limits} is missing")
    with open(limits, "rb") as f:
        cfg = tomllib.load(f)
    corners = {c["name"]: c for c in cfg.get("corner", [])}
    if name not in corners:
        raise SetupError(f"unknown corner '{name}': {limits} has {', '.join(corners)}")
    c = corners[name]
    try:
        p = c.get("params", {})
        return Corner(name=name, process=c["process"], vdd=float(c["vdd"]), temp=float(c["temp"]),
                      vdd12=float(p["vdd12"]), iref=float(p["iref"]), res=c.get("res", "typ"),
                      cap=c.get("cap", "typ"), hbt=c.get("hbt", "typ"))
    except KeyError as e:
        raise SetupError(f"corner '{name}' in {limits} lacks {e}") from e


def _lib_sections(path: Path) -> set[str]:
    text = path.read_text(errors="replace")
    return {m.lower() for m in re.findall(r"^\s*\.lib\s+(\S+)\s*$", text, re.I | re.M)}


def spice_options(config: Path) -> str:
    """[spice] options of the project's sign-off configuration (e.g. "reltol=1e-4"), which the
    sign-off tool puts on the seed's .option line: a standalone run simulates as sign-off does."""
    if not Path(config).is_file():
        return ""
    with open(config, "rb") as f:
        opts = tomllib.load(f).get("spice", {}).get("options", "")
    return " ".join(opts) if isinstance(opts, list) else str(opts)


def kit_header(corner: Corner, seed: int, pdk_root: str | None = None, options: str = "",
               mismatch: bool = True) -> str:
    """The model lines of a mismatch sample, as the sign-off tool writes them: each corner library's
    *_mismatch section (the diodes have none), the seed, the temperature and the corner's params.
    With mismatch=False, the corner's plain sections (its nominal models)."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    tail = "_mismatch" if mismatch else ""
    libs = [("cornerMOSlv.lib", f"mos_{corner.process}{tail}"),
            ("cornerMOShv.lib", f"mos_{corner.process}{tail}"),
            ("cornerRES.lib", f"res_{corner.res}{tail}"),
            ("cornerCAP.lib", f"cap_{corner.cap}{tail}"),
            ("cornerHBT.lib", f"hbt_{corner.hbt}{tail}"),
            ("cornerDIO.lib", f"dio_{corner.process}")]
    what = f"sample {seed}" if mismatch else "nominal"
    lines = [f"* {corner.name} {what} (standalone)"]
    for fname, section in libs:
        path = models / fname
        if not path.is_file():
            raise SetupError(f"{path} is missing")
        if section.lower() not in _lib_sections(path):
            raise SetupError(f"{path} has no section {section} for corner {corner.name}")
        lines.append(f".lib {path} {section}")
    pad = models / "sg13g2_bondpad.lib"
    if not pad.is_file():
        raise SetupError(f"{pad} is missing")
    lines += [f".include {pad}", f".option seed={seed} {options}".rstrip(), f".temp {corner.temp:g}",
              f".param vdd={corner.vdd:g}", f".param vdd12={corner.vdd12:g}",
              f".param iref={corner.iref:g}"]
    return "\n".join(lines) + "\n"


def spiceinit(pdk_root: str | None = None) -> str:
    """The .spiceinit of a standalone run: one thread, the kit's OSDI models."""
    pdk_root = pdk_root or os.environ.get("PDK_ROOT")
    osdi = sorted((Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))
    if not osdi:
        raise SetupError(f"no OSDI models under {pdk_root}/ihp-sg13g2/libs.tech/ngspice/osdi")
    return "\n".join(["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
                     + [f"osdi {p}" for p in osdi]) + "\n"


# ---- the netlists of a standalone run -----------------------------------------------------------
EXTRACTED = Path("build") / "extracted"


def standalone_cells(root: Path, schematic: bool = False, err=None) -> list[Path]:
    """circuits/*.spice, with each cell that `signoff extract` has written to build/extracted/ in
    place of its schematic (the drawn slice), as the sign-off run simulates it; every schematic
    with schematic=True."""
    cells = sorted((Path(root) / "circuits").glob("*.spice"))
    if not cells:
        raise SetupError(f"no netlists in {Path(root) / 'circuits'}")
    if schematic:
        return cells
    out = []
    for p in cells:
        drawn = Path(root) / EXTRACTED / p.name
        if drawn.is_file():
            if drawn.stat().st_mtime < p.stat().st_mtime:
                raise SetupError(f"{drawn} is older than {p}: run 'make extracted', or give "
                                 "--schematic")
            if err is not None:
                print(f"standalone: {p.stem} from {drawn} (the extracted core)", file=err, flush=True)
            p = drawn
        out.append(p)
    if out == cells and err is not None:
        print(f"standalone: schematics only (nothing in {EXTRACTED}; 'make extracted' draws and "
              "extracts the core)", file=err, flush=True)
    return out


# ---- the deck ---------------------------------------------------------------------------------
def _defines(paths: list[Path], name: str) -> bool:
    pat = re.compile(rf"^\s*\.subckt\s+{re.escape(name)}\b", re.I | re.M)
    return any(pat.search(p.read_text(errors="replace")) for p in paths)


def netlist_files(root: Path, netlist: list[Path]) -> list[Path]:
    """The netlist, plus circuits/vm_top.spice and circuits/lumped.spice where it lacks them."""
    files = [Path(p) for p in netlist]
    for p in files:
        if not p.is_file():
            raise SetupError(f"{p} is missing")
    for cell, fname in (("vm_top", "vm_top.spice"), ("ind_q12", "lumped.spice")):
        if not _defines(files, cell):
            extra = Path(root) / "circuits" / fname
            if not extra.is_file():
                raise SetupError(f"{extra} is missing, and the netlist does not define {cell}")
            files.append(extra)
    # every block that vm_top places must be there (the kit's devices are the kit's business)
    top = next(p for p in files if _defines([p], "vm_top"))
    body = re.search(r"^\s*\.subckt\s+vm_top\b(.*?)^\s*\.ends", top.read_text(errors="replace"),
                     re.I | re.M | re.S)
    used = set()
    text = re.sub(r"\n\s*\+", " ", body.group(1) if body else "")     # join continuation lines
    for ln in text.splitlines():
        toks = [t for t in ln.split() if "=" not in t]
        if toks and toks[0][0] in "xX" and len(toks) > 1:
            used.add(toks[-1])
    missing = sorted(c for c in used if c.lower().startswith(("vm_", "ind_")) and not _defines(files, c))
    if missing:
        raise SetupError(f"the netlist lacks {', '.join(missing)}, which vm_top places "
                         f"(files: {', '.join(str(p) for p in files)})")
    return files


def nextstage_ports(fixture: Path) -> list[str]:
    """The ports of the fixture's nextstage, which must be (a, b): its loads have their own supply."""
    m = re.search(r"^\s*\.subckt\s+nextstage\s+([^\n]*)$", Path(fixture).read_text(errors="replace"),
                  re.I | re.M)
    if not m:
        raise SetupError(f"{fixture} defines no nextstage")
    ports = [t for t in m.group(1).split() if "=" not in t]
    if len(ports) != 2:
        raise SetupError(f"nextstage in {fixture} has ports {ports}: expected (a b)")
    return ports


def write_deck(path: Path, header: Path, netlist: list[Path], fixture: Path, vdd12: float,
               title: str) -> None:
    if not Path(header).is_file():
        raise SetupError(f"{header} is missing")
    if not Path(fixture).is_file():
        raise SetupError(f"{fixture} is missing")
    nextstage_ports(fixture)
    lines = [f"* trim procedure: {title}",
             f".include {Path(header).resolve()}"]
    lines += [f".include {Path(p).resolve()}" for p in netlist]
    lines += [f".include {Path(fixture).resolve()}",
              "vcc vcc 0 {vdd}",
              "vvdd12 vdd12 0 {vdd12}",
              "ven en 0 dc {vdd12}",
              "iiref 0 iref {iref}",
              f"vsp sp 0 dc 0 ac {VS / 2:g}",
              f"vsn sn 0 dc 0 ac {VS / 2:g} 180",
              "xsrc sp sn rfin_p rfin_n rfsrc",
              "xdut " + " ".join(VM_TOP_PORTS) + " vm_top",
              "xload rfout_p rfout_n nextstage",
              "* logic and trim pins: static sources at 0 or vdd12, altered between runs"]
    lines += [f"v{p} {p} 0 dc 0" for p in LOGIC_PINS]
    lines += [".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def bits(value: int, pins: list[str]) -> dict[str, int]:
    """MSB first: pins[0] gets the top bit."""
    n = len(pins)
    if not 0 <= value < (1 << n):
        raise ValueError(f"code {value} does not fit {n} bits")
    return {p: (value >> (n - 1 - i)) & 1 for i, p in enumerate(pins)}


# ---- the measurement ----------------------------------------------------------------------------
class Bench:
    """One sample in one ngspice session: `measure(gt, qt)` -> (imbalance dB, quad error deg)."""

    def __init__(self, session: Session, deck: Path, codes: list[dict], vdd12: float):
        self.s = session
        self.codes = codes
        self.vdd12 = vdd12
        self.pins: dict[str, int | None] = {p: None for p in LOGIC_PINS}
        self.converged: dict[str, int] | None = None
        self.runs = 0
        self.gains: dict[tuple[int, int], tuple[float, float]] = {}
        self.s.run(["set num_threads=1", "set numdgt=10", f"source {Path(deck).resolve()}"],
                   what="source the deck")
        # every operating point of the macro needs gmin stepping: go to it at once
        self.s.run(["option noopiter"], what="set noopiter")

    def _set(self, levels: dict[str, int]) -> list[str]:
        cmds = []
        for pin, b in levels.items():
            if self.pins[pin] != b:
                cmds.append(f"alter v{pin} dc={b * self.vdd12:.6g}")
                self.pins[pin] = b
        return cmds

    def run_ac(self, levels: dict[str, int], analysis: list[str], what: str) -> list[str]:
        """Sets the pins and runs the AC commands. Where no stepping path reaches the operating
        point, the run is repeated from the last converged state's point with ngspice's direct
        Newton iterations on."""
        try:
            out = self._ac(levels, analysis, what)
        except SimError as e:
            if self.converged is None or not OP_FAILED.search(str(e)):
                raise
            out = self._from_converged(levels, analysis, what)
        self.converged = dict(levels)
        return out

    def _ac(self, levels, analysis, what):
        out = self.s.run(self._set(levels) + ["destroy all"] + analysis, what=what)
        if any(TRANSIENT_OP.search(line) for line in out):
            raise SimError(f"the operating point failed ({what}): only ngspice's transient reached it")
        return out

    def _from_converged(self, levels, analysis, what):
        # solve the last converged state again, then start this one from its point
        self._ac(self.converged, ["op"], f"the last converged state, before {what}")
        self.s.run(["option noopiter=0"], what="direct Newton on")
        try:
            return self._ac(levels, analysis, f"{what}, from the last converged state")
        finally:
            self.s.run(["option noopiter"], what="set noopiter")

    def state(self, gt: int, qt: int, code: dict) -> complex:
        lv = {"si": code["si"], "sq": code["sq"]}
        lv |= bits(code["ci"], PINS_CI) | bits(code["cq"], PINS_CQ)
        lv |= bits(qt, PINS_QT) | bits(gt, PINS_GT)
        what = f"ac at GT={gt}, QT={qt}, state {code}"
        out = self.run_ac(lv, [f"ac lin 1 {F_TRIM:g} {F_TRIM:g}",
                               "print real(v(rfout_p)-v(rfout_n)) imag(v(rfout_p)-v(rfout_n))"], what)
        self.runs += 1
        val = Session.values(out)
        re_, im_ = val.get("real(v(rfout_p)-v(rfout_n))"), val.get("imag(v(rfout_p)-v(rfout_n))")
        if re_ is None or im_ is None or not (math.isfinite(re_) and math.isfinite(im_)):
            raise SimError(f"no output read after {what}: " + " | ".join(out[-4:]))
        return complex(re_, im_)

    def measure(self, gt: int, qt: int) -> tuple[float, float]:
        if not (GT_RANGE[0] <= gt <= GT_RANGE[1] and QT_RANGE[0] <= qt <= QT_RANGE[1]):
            raise ValueError(f"trim codes out of range: GT={gt}, QT={qt}")
        v0 = self.state(gt, qt, self.codes[0])
        v32 = self.state(gt, qt, self.codes[1])
        if v0 == 0 or v32 == 0:
            raise SimError(f"zero output at GT={gt}, QT={qt}: state p=0 {v0}, p=32 {v32}")
        g0 = 20 * math.log10(abs(v0) / (VS / 2))
        g32 = 20 * math.log10(abs(v32) / (VS / 2))
        quad = wrap_deg(math.degrees(cmath.phase(v32) - cmath.phase(v0)) - 90.0)
        self.gains[(gt, qt)] = (g0, g32)
        return g0 - g32, quad

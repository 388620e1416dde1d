"""Block simulations behind the model's nominal parameters"""

from __future__ import annotations

import math
from dataclasses import dataclass, field
from pathlib import Path

from trim.bench import PINS_CI, PINS_CQ, PINS_GT, PINS_QT, SetupError, bits
from trim.ngspice import Session, SimError

F_START, F_STOP, POINTS = 23e9, 29e9, 13      # fit band, 0.5 GHz apart
KNOTS = [0, 1, 2, 3, 4, 6, 8, 12, 15, 16, 24, 31, 32, 40, 48, 63]
NET_CODE = 32                                 # both slices' code while the network is swept
QT_CODES = [0, 2, 4, 6, 8, 10, 12, 15]
HARNESS = Path(__file__).with_name("harness.spice")
PINS = ["si", "sq"] + PINS_CI + PINS_CQ + PINS_QT + PINS_GT


def frequencies() -> list[float]:
    return [F_START + i * (F_STOP - F_START) / (POINTS - 1) for i in range(POINTS)]


def _head(title, header, netlist, fixture):
    for p in [header, fixture, HARNESS, *netlist]:
        if not Path(p).is_file():
            raise SetupError(f"{p} is missing")
    lines = [f"* model blocks: {title}", f".include {Path(header).resolve()}"]
    lines += [f".include {Path(p).resolve()}" for p in netlist]
    lines += [f".include {HARNESS.resolve()}", f".include {Path(fixture).resolve()}",
              "vcc vcc 0 {vdd}", "vvdd12 vdd12 0 {vdd12}", "ven en 0 dc {vdd12}", "iiref 0 iref {iref}"]
    return lines


def front_deck(path, title, header, netlist, fixture):
    """Network and slices, each slice's outputs held at VCC through its own ammeters."""
    lines = _head(title, header, netlist, fixture)
    lines += ["vsp sp 0 dc 0 ac 0.5", "vsn sn 0 dc 0 ac 0.5 180",
              "xsrc sp sn rfin_p rfin_n rfsrc",
              "xfront rfin_p rfin_n outi_p outi_n outq_p outq_n " + " ".join(PINS)
              + " en iref vb_low vcc vdd12 0 vm_front",
              "vmip vcc outi_p 0", "vmin vcc outi_n 0", "vmqp vcc outq_p 0", "vmqn vcc outq_n 0"]
    lines += [f"v{p} {p} 0 dc 0" for p in PINS] + [".end"]
    Path(path).write_text("\n".join(lines) + "\n")


def back_deck(path, title, header, netlist, fixture):
    """Load and followers on the fixture, driven by a differential current at the slices' outputs."""
    lines = _head(title, header, netlist, fixture)
    lines += ["vsp sp 0 dc 0", "vsn sn 0 dc 0", "xsrc sp sn rfin_p rfin_n rfsrc",
              "xfront rfin_p rfin_n out_p out_n out_p out_n " + " ".join(PINS)
              + " en iref vb_low vcc vdd12 0 vm_front",
              "xback out_p out_n rfout_p rfout_n vb_low vcc 0 vm_back",
              "xload rfout_p rfout_n nextstage",
              "iinj out_p out_n dc 0 ac 1"]
    lines += [f"v{p} {p} 0 dc 0" for p in PINS] + [".end"]
    Path(path).write_text("\n".join(lines) + "\n")


class BlockBench:
    """One harness deck in one ngspice session; `run` sets the pins and sweeps the fit band."""

    def __init__(self, session: Session, deck: Path, vdd12: float):
        self.s = session
        self.vdd12 = vdd12
        self.pins = {p: None for p in PINS}
        self.runs = 0
        self.s.run(["set num_threads=1", "set numdgt=10", f"source {Path(deck).resolve()}"],
                   what="source the block deck")
        # every operating point here needs gmin stepping: go to it at once
        self.s.run(["option noopiter"], what="set noopiter")

    def run(self, probes: dict[str, str], si=0, sq=0, ci=0, cq=0, qt=8, gt=16) -> dict:
        levels = {"si": si, "sq": sq} | bits(ci, PINS_CI) | bits(cq, PINS_CQ)
        levels |= bits(qt, PINS_QT) | bits(gt, PINS_GT)
        cmds = []
        for pin, b in levels.items():
            if self.pins[pin] != b:
                cmds.append(f"alter v{pin} dc={b * self.vdd12:.6g}")
                self.pins[pin] = b
        cmds += ["destroy all", f"ac lin {POINTS} {F_START:g} {F_STOP:g}"]
        names = []
        for name, expr in probes.items():
            cmds.append(f"let {name} = {expr}")
            for i in range(POINTS):
                cmds += [f"let {name}_re{i} = real({name}[{i}])", f"let {name}_im{i} = imag({name}[{i}])"]
                names += [f"{name}_re{i}", f"{name}_im{i}"]
        for i in range(POINTS):
            cmds.append(f"let fr{i} = real(frequency[{i}])")
            names.append(f"fr{i}")
        what = f"block ac at si={si} sq={sq} ci={ci} cq={cq} qt={qt} gt={gt}"
        out = []
        for k in range(0, len(names), 40):
            cmds.append("print " + " ".join(names[k:k + 40]))
        out = self.s.run(cmds, what=what)
        self.runs += 1
        got = Session.values(out)
        result = {}
        for i, f in enumerate(frequencies()):
            fr = got.get(f"fr{i}")
            if fr is None or abs(fr - f) > 1e-6 * f:
                raise SimError(f"point {i} read {fr} Hz, not {f:g} Hz ({what})")
        for name in probes:
            vals = []
            for i in range(POINTS):
                re_, im_ = got.get(f"{name}_re{i}"), got.get(f"{name}_im{i}")
                if re_ is None or im_ is None or not (math.isfinite(re_) and math.isfinite(im_)):
                    raise SimError(f"{name} unread at point {i} after {what}: " + " | ".join(out[-3:]))
                vals.append(complex(re_, im_))
            result[name] = vals
        return result


FRONT_PROBES = {
    "hi": "(v(xfront.i_p)-v(xfront.i_n))/0.5",
    "hq": "(v(xfront.q_p)-v(xfront.q_n))/0.5",
    "gi": "((i(vmip)-i(vmin))/2)/(v(xfront.i_p)-v(xfront.i_n))",
    "gq": "((i(vmqp)-i(vmqn))/2)/(v(xfront.q_p)-v(xfront.q_n))",
}
BACK_PROBES = {"z": "v(rfout_p)-v(rfout_n)"}


@dataclass
class Blocks:
    freqs: list[float]
    network: dict = field(default_factory=dict)     # qt -> (hi list, hq list), both slices at NET_CODE
    knots: dict = field(default_factory=dict)       # code -> (gi list, gq list), qt 8, gt 16
    gt_ends: dict = field(default_factory=dict)     # gt -> (gi list, gq list), code 63
    load: list = field(default_factory=list)        # z over the band
    runs: int = 0


def simulate(front: Path, back: Path, workdir: Path, vdd12: float, env: dict, err,
             knots=KNOTS) -> Blocks:
    blocks = Blocks(freqs=frequencies())
    Path(workdir).mkdir(parents=True, exist_ok=True)
    with Session(workdir, env=env, log_name="blocks_front.log") as s:
        bench = BlockBench(s, front, vdd12)
        for qt in QT_CODES:
            r = bench.run(FRONT_PROBES, ci=NET_CODE, cq=NET_CODE, qt=qt)
            blocks.network[qt] = (r["hi"], r["hq"])
        print(f"model: network at {len(QT_CODES)} QT codes", file=err, flush=True)
        for code in knots:
            r = bench.run(FRONT_PROBES, ci=code, cq=code)
            blocks.knots[code] = (r["gi"], r["gq"])
        print(f"model: slices at {len(knots)} codes", file=err, flush=True)
        for gt in (0, 31):
            r = bench.run(FRONT_PROBES, ci=63, cq=63, gt=gt)
            blocks.gt_ends[gt] = (r["gi"], r["gq"])
        blocks.runs += bench.runs
    with Session(workdir, env=env, log_name="blocks_back.log") as s:
        bench = BlockBench(s, back, vdd12)
        blocks.load = bench.run(BACK_PROBES, ci=NET_CODE, cq=NET_CODE)["z"]
        blocks.runs += bench.runs
    print(f"model: load and followers", file=err, flush=True)
    return blocks

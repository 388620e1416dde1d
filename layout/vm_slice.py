# vm_slice layout
import os
import sys

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2")
sys.path[:0] = [f"{KIT}/libs.tech/klayout/python", f"{KIT}/libs.tech/klayout/python/pycell4klayout-api/source/python"]

import klayout.db as db  # noqa: E402
import klayout.lay as lay  # noqa: E402
import sg13g2_pycell_lib  # noqa: E402,F401

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build/layout/vm_slice.gds")
PNG = os.path.join(ROOT, "doc/img/vm_slice_layout.png")

LAYERS = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "NWell": (31, 0), "Metal1": (8, 0), "Via1": (19, 0),
          "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
          "Metal5": (67, 0)}
METAL = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
VIA = ["Via1", "Via2", "Via3", "Via4"]

layout = db.Layout()
layout.dbu = 0.001
top = layout.create_cell("vm_slice")

# copy the kit's fixed npn13G2 cell
fixed = db.Layout()
fixed.read(f"{KIT}/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")
npn = layout.create_cell("npn13G2")
npn.copy_tree(fixed.cell("npn13G2"))


def grid(value):
    return round(value / 0.005) * 0.005


def rect(name, x0, y0, x1, y1):
    box = db.DBox(grid(min(x0, x1)), grid(min(y0, y1)), grid(max(x0, x1)), grid(max(y0, y1)))
    top.shapes(layout.layer(*LAYERS[name])).insert(box)


def hwire(metal, y, x0, x1, width):
    rect(metal, x0, y - width / 2, x1, y + width / 2)


def vwire(metal, x, y0, y1, width):
    rect(metal, x - width / 2, y0, x + width / 2, y1)


def via(level, x, y, low=True, high=True):
    """One cut from METAL[level - 1] to METAL[level], with landing pads unless the wires cover it."""
    rect(VIA[level - 1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    if low:
        half = 0.16 if level == 1 else 0.2
        rect(METAL[level - 1], x - half, y - half, x + half, y + half)
    if high:
        rect(METAL[level], x - 0.2, y - 0.2, x + 0.2, y + 0.2)


def stack(x, y, low, high):
    for level in range(low, high):
        via(level, x, y)


def vias(level, x, y, nx, ny):
    for i in range(nx):
        for j in range(ny):
            via(level, x + 0.45 * (i - (nx - 1) / 2), y + 0.45 * (j - (ny - 1) / 2), False, False)


def riser(x, y0, low, y1):
    """From a terminal on METAL[low - 1] up to Metal3, along Metal3, and up to Metal4 at y1."""
    stack(x, y0, low, 3)
    vwire("Metal3", x, min(y0, y1) - 0.2, max(y0, y1) + 0.2, 0.4)
    via(3, x, y1)


def label(metal, text, x, y):
    top.shapes(layout.layer(LAYERS[metal][0], 25)).insert(db.DText(text, grid(x), grid(y)))


def boxes(cell, name):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[name]))).merged()
    return sorted((polygon.bbox().to_dtype(layout.dbu) for polygon in region.each()), key=lambda box: box.left)


class Mos:
    """One IHP PCell MOS with its terminals brought out: even stripes to a bar below, odd stripes to a
    Metal2 strap across, gates to a poly and Metal1 bar above. flip mirrors it so the gate faces down."""

    def __init__(self, kind, x, y, w, l, ng=1, flip=False, reach=0.3, strap=True):
        cell = layout.create_cell(kind, "SG13_dev", {"w": w * 1e-6, "l": l * 1e-6, "ng": ng})
        self.finger = w / ng
        self.trans = db.DCplxTrans(1, 0, flip, x, y + self.finger if flip else y)
        top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        stripes, poly = boxes(cell, "Metal1"), boxes(cell, "GatPoly")
        self.width = boxes(cell, "Activ")[0].right
        top_y = self.finger

        # even stripes down to the bar
        even = stripes[0::2]
        for box in even:
            self.draw("Metal1", box.left, -reach, box.right, 0)
        self.bar = self.draw("Metal1", 0, -reach - 0.32, self.width, -reach)

        # gates up to the bar
        centres = [box.center().x for box in poly]
        for box in poly:
            self.draw("GatPoly", box.left, top_y, box.right, top_y + 0.55)
        self.draw("GatPoly", min(poly[0].left, centres[0] - 0.15), top_y + 0.25, max(poly[-1].right, centres[-1] + 0.15), top_y + 0.55)
        for centre in centres:
            self.draw("Cont", centre - 0.08, top_y + 0.32, centre + 0.08, top_y + 0.48)
        left, right = centres[0] - 0.13, centres[-1] + 0.13
        if right - left < 0.5:
            left, right = (left + right) / 2 - 0.25, (left + right) / 2 + 0.25
        self.gate = self.draw("Metal1", left, top_y + 0.27, right, top_y + 0.53)
        self.gate_x = self.point(centres[0], 0).x

        # odd stripes through Via1
        self.odd = [self.point(box.center().x, 0).x for box in stripes[1::2]]
        self.tap = self.point(0, top_y / 2).y
        if strap:
            for x in self.odd:
                via(1, x, self.tap, True, False)
            hwire("Metal2", self.tap, self.odd[0] - 0.2, self.odd[-1] + 0.2, 0.38)
        self.right = self.point(self.width, 0).x

    def point(self, x, y):
        return self.trans * db.DPoint(x, y)

    def draw(self, name, x0, y0, x1, y1):
        box = self.trans * db.DBox(x0, y0, x1, y1)
        rect(name, box.left, box.bottom, box.right, box.top)
        return box


def kit_cell(name, x, y, params=None):
    cell = layout.create_cell(name, "SG13_dev", params or {})
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))


# ---- DAC unit sources: 9 x 7 units in common centroid inside a ring of dummies
print("vm_slice: DAC array")
PITCH_X, PITCH_Y = 2.0, 6.0
COLS, ROWS = 11, 9
CENTRE = (4, 3)


def ruler(n):
    zeros = 0
    while n % 2 == 0:
        n, zeros = n // 2, zeros + 1
    return zeros


# assign each bit point-symmetric pairs, interleaved by distance from the centre
half = [(i, j) for j in range(7) for i in range(9) if (j, i) < (CENTRE[1], CENTRE[0])]
half.sort(key=lambda p: (((p[0] - CENTRE[0]) * PITCH_X) ** 2 + ((p[1] - CENTRE[1]) * PITCH_Y) ** 2, p[1], p[0]))
bit_of = {CENTRE: 0}
for rank, (i, j) in enumerate(half):
    bit_of[(i, j)] = bit_of[(8 - i, 6 - j)] = 5 - ruler(rank + 1)

BUS_X = [24.0 + 0.8 * k for k in range(6)]
VBN_X = 28.8


def track_y(row, bit):
    return row * PITCH_Y + 0.5 + 0.6 * bit


# draw the units, and the dummies with every terminal on VSS
for col in range(COLS):
    for row in range(ROWS):
        x, y = col * PITCH_X, row * PITCH_Y
        position = (col - 1, row - 1)
        bit = bit_of.get(position)
        unit = Mos("nmos", x, y, 4.0, 0.5, strap=False)
        if bit is None:
            rect("Metal1", unit.odd[0] - 0.08, y - 0.3, unit.odd[0] + 0.08, y)
            vwire("Metal1", unit.gate_x, y + 4.5, y + PITCH_Y - 0.5, 0.3)
        else:
            via(1, unit.odd[0], track_y(row, bit), True, False)
            via(1, unit.gate_x, y + 4.4, True, False)

# tie every row's source rail to the substrate at both ends
for row in range(ROWS + 1):
    y = row * PITCH_Y - 0.5
    hwire("Metal1", y, -2.8, 22.8, 0.4)
    kit_cell("ptap1", -1.6, y - 0.39)
    kit_cell("ptap1", 22.0, y - 0.39)

# run each bit's tracks and the gate line to the buses
for row in range(1, ROWS - 1):
    for bit in range(6):
        hwire("Metal2", track_y(row, bit), -0.3, BUS_X[bit] + 0.2, 0.3)
        via(2, BUS_X[bit], track_y(row, bit), False, False)
    hwire("Metal2", row * PITCH_Y + 4.4, 0.3, VBN_X + 0.2, 0.38)
    via(2, VBN_X, row * PITCH_Y + 4.4, False, False)

# ---- switches, cascodes, keep-alive and switch drivers, one bit a row
print("vm_slice: switches, cascodes and drivers")
X_A, X_B, XA_BUS, XB_BUS, VSS_X, VDD12_X = 33.0, 53.0, 51.0, 71.0, 74.0, 93.5
INVERTER_X = {"i": 76.0, "j": 81.5, "k": 87.0}
NMOS_W = {"i": [1, 1, 1, 2, 4, 8], "j": [1, 1, 1, 1, 1, 2], "k": [1, 1, 1, 2, 4, 8]}
ROW_H = 9.0


def inverter(x, y, wn):
    """nmos below, pmos above it in the row's NWell; returns its input and output points at y + 4.5."""
    fingers_n = max(1, int(wn / 2))
    fingers_p = max(1, int(wn))
    n = Mos("nmos", x, y + 1.0, wn, 0.13, fingers_n)
    p = Mos("pmos", x, y + 6.0, 2 * wn, 0.13, fingers_p, flip=True, reach=2.3 - 2 * wn / fingers_p)
    vwire("Metal1", n.gate_x, n.gate.top - 0.1, p.gate.bottom + 0.1, 0.26)
    out = max(n.right, p.right) + 0.45
    hwire("Metal2", n.tap, n.odd[-1], out + 0.15, 0.38)
    hwire("Metal2", p.tap, p.odd[-1], out + 0.15, 0.38)
    vwire("Metal2", out, n.tap, p.tap, 0.3)
    stack(n.gate_x, y + 4.5, 1, 3)
    via(2, out, y + 4.5)
    return n.gate_x, out


for bit in range(6):
    y = bit * ROW_H
    a = Mos("nmos", X_A, y + 1.0, 2.5 * 2 ** bit, 0.13, 2 ** bit)
    b = Mos("nmos", X_B, y + 1.0, 2.5 * 2 ** bit, 0.13, 2 ** bit)

    # sources to their bit's bus
    hwire("Metal1", y + 0.54, 32.3, b.right, 0.32)
    stack(32.5, y + 0.54, 1, 4)
    hwire("Metal4", y + 0.54, BUS_X[bit], 32.5, 0.4)
    via(3, BUS_X[bit], y + 0.54)

    # drains to the xa and xb buses
    hwire("Metal2", a.tap, a.odd[-1], XA_BUS + 0.2, 0.38)
    via(2, XA_BUS, a.tap, False, False)
    hwire("Metal2", b.tap, b.odd[-1], XB_BUS + 0.2, 0.38)
    via(2, XB_BUS, b.tap, False, False)

    # switch drivers: D to gb, D to gx to ga
    inputs, outputs = {}, {}
    for name, x in INVERTER_X.items():
        inputs[name], outputs[name] = inverter(x, y, NMOS_W[name][bit])
    hwire("Metal1", y + 0.54, VSS_X - 0.3, INVERTER_X["k"] + 4.6, 0.32)
    kit_cell("ptap1", VSS_X - 0.39, y + 0.15)
    # tie the substrate between the a and b switches to the VSS spine
    # One contact is enough: LU.b asks for a tie within 20 um of every part of N+ active, so the
    # tie's place counts, not its area.
    kit_cell("ptap1", 51.6, y + 6.11)
    hwire("Metal1", y + 6.5, 51.6, VSS_X, 0.4)
    hwire("Metal1", y + 8.46, INVERTER_X["i"] - 0.5, VDD12_X + 0.2, 0.32)
    via(1, VDD12_X, y + 8.46, True, False)
    kit_cell("ntap1", 92.0, y + 6.5, {"w": 1e-6, "l": 1e-6})
    vwire("Metal1", 92.5, y + 7.4, y + 8.5, 0.4)
    rect("NWell", INVERTER_X["i"] - 0.7, y + 5.65, 93.3, y + 8.35)

    # gate nets on Metal4
    riser(inputs["i"], y + 4.5, 3, y + 2.9)
    riser(inputs["j"], y + 4.5, 3, y + 2.9)
    hwire("Metal4", y + 2.9, inputs["i"], inputs["j"], 0.4)
    label("Metal4", f"D{bit}", inputs["i"], y + 2.9)
    riser(outputs["j"], y + 4.5, 3, y + 1.9)
    riser(inputs["k"], y + 4.5, 3, y + 1.9)
    hwire("Metal4", y + 1.9, outputs["j"], inputs["k"], 0.4)
    riser(outputs["i"], y + 4.5, 3, y + 3.9)
    stack(b.gate_x, y + 3.9, 1, 4)
    hwire("Metal4", y + 3.9, b.gate_x, outputs["i"], 0.4)
    riser(outputs["k"], y + 4.5, 3, y + 4.9)
    riser(a.gate_x, y + 3.9, 1, y + 4.9)
    hwire("Metal4", y + 4.9, a.gate_x, outputs["k"], 0.4)
    label("Metal2", f"s{bit}", 32.5, y + 0.54)

# pull each bit's source node down beside its stack, sources on a VSS spine, gates on one PD line
PULL_X, SPINE_X = 30.2, 29.6
for bit in range(6):
    y = bit * ROW_H - 1.5
    pull = Mos("nmos", PULL_X, y, 0.5, 0.5, strap=False)
    hwire("Metal1", y - 0.46, SPINE_X, PULL_X + 0.2, 0.32)
    rect("Metal1", pull.odd[0] - 0.08, y, 32.65, y + 0.3)
    vwire("Metal1", 32.5, y, bit * ROW_H + 0.54, 0.3)
    via(1, pull.gate_x, pull.gate.center().y, True, False)
vwire("Metal1", SPINE_X, -2.2, 5 * ROW_H - 1.8, 0.4)
vwire("Metal2", pull.gate_x, -2.2, 5 * ROW_H - 0.4, 0.3)
label("Metal2", "PD", pull.gate_x, -1.9)

# cascodes: sources on xa and xb, gates joined on VBC
y = 6 * ROW_H
ca = Mos("nmos", X_A, y + 1.0, 160, 0.13, 32)
cb = Mos("nmos", X_B, y + 1.0, 160, 0.13, 32)
hwire("Metal1", y + 0.54, X_A, XA_BUS + 0.2, 0.32)
stack(XA_BUS, y + 0.54, 1, 3)
hwire("Metal1", y + 0.54, X_B, XB_BUS + 0.2, 0.32)
stack(XB_BUS, y + 0.54, 1, 3)
hwire("Metal1", ca.gate.center().y, ca.gate.left, cb.gate.right, 0.26)
label("Metal1", "VBC", ca.gate.center().x, ca.gate.center().y)
label("Metal2", "TAIL", ca.odd[0], ca.tap)
label("Metal2", "TAILD", cb.odd[0], cb.tap)

# keep-alive sources into xa and xb, gates on VBN
for x, bus, level in ((76.0, XA_BUS, 2.0), (79.0, XB_BUS, 3.0)):
    keep = Mos("nmos", x, y + 1.0, 1.0, 0.5)
    riser(keep.right + 0.45, keep.tap, 2, y + level)
    hwire("Metal2", keep.tap, keep.odd[0], keep.right + 0.6, 0.38)
    hwire("Metal4", y + level, bus, keep.right + 0.45, 0.4)
    via(3, bus, y + level)
    riser(keep.gate_x, keep.gate.center().y, 1, y + 4.5)
hwire("Metal1", y + 0.54, VSS_X - 0.3, 80.2, 0.32)
kit_cell("ptap1", VSS_X - 0.39, y + 0.15)
hwire("Metal4", y + 4.5, VBN_X, 79.0 + 0.59, 0.4)
via(3, VBN_X, y + 4.5)

# buses
for bit in range(6):
    ends = (track_y(1, bit), track_y(7, bit), bit * ROW_H + 0.54)
    vwire("Metal3", BUS_X[bit], min(ends) - 0.2, max(ends) + 0.2, 0.4)
vwire("Metal3", VBN_X, PITCH_Y + 4.2, y + 4.7, 0.4)
vwire("Metal3", XA_BUS, 2.25 - 0.2, y + 2.2, 0.4)
vwire("Metal3", XB_BUS, 2.25 - 0.2, y + 3.2, 0.4)
vwire("Metal1", VSS_X, -2.2, y + 0.7, 0.6)
vwire("Metal2", VDD12_X, 8.26, 5 * ROW_H + 8.66, 0.4)
label("Metal3", "VBN", VBN_X, PITCH_Y + 4.4)
label("Metal3", "xa", XA_BUS, 4.0)
label("Metal3", "xb", XB_BUS, 4.0)
label("Metal2", "VDD12", VDD12_X, 9.0)

# ground: the array's rails and the driver rail on one Metal1 loop
hwire("Metal1", -2.0, -2.8, VSS_X + 0.3, 0.4)
vwire("Metal1", -2.5, -2.2, ROWS * PITCH_Y - 0.3, 0.6)
label("Metal1", "VSS", 10.0, -2.0)

# ---- HBTs: pair and replica pair, quad, replica cascodes, ABBA in every row
print("vm_slice: HBTs")
Y_A, Y_B, Y_C = 70.0, 86.0, 98.0
HBT_X = [8.0 + 6.7 * i for i in range(16)]
ABBA = [0, 1, 1, 0, 0, 1, 1, 0]
pair = [[("cp", "IN_P", "E_P"), ("cn", "IN_N", "E_N")][k] for k in ABBA]
replica = [[("dcp", "IN_P", "ED_P"), ("dcn", "IN_N", "ED_N")][k] for k in ABBA]
quad_cp = [[("OUT_P", "SGN_P", "cp"), ("OUT_N", "SGN_N", "cp")][k] for k in ABBA[:4]]
quad_cn = [[("OUT_N", "SGN_P", "cn"), ("OUT_P", "SGN_N", "cn")][k] for k in ABBA[:4]]
cascode = [[("VCC", "VQON", "dcp"), ("VCC", "VQON", "dcn")][k] for k in ABBA]
ROW_DEVICES = [(Y_A, pair + replica), (Y_B, quad_cp + quad_cn + quad_cn + quad_cp), (Y_C, cascode + cascode)]
TRACK = {"cp": Y_A + 4.6, "cn": Y_A + 5.7, "dcp": Y_A + 6.8, "dcn": Y_A + 7.9, "IN_P": Y_A - 5.0, "IN_N": Y_A - 6.2,
         "SGN_P": Y_B - 4.6, "SGN_N": Y_B - 5.7, "OUT_P": Y_B + 1.7, "OUT_N": Y_B + 5.5, "VQON": Y_C - 4.6, "VCC": Y_C + 4.8}
WIDTH = {"VCC": 1.0}
OUTPUT = ("OUT_P", "OUT_N")
EMITTER = {"E_P": Y_A - 1.8, "E_N": Y_A + 1.8, "ED_P": Y_A - 1.8, "ED_N": Y_A + 1.8, "dcp": Y_C - 1.8, "dcn": Y_C + 1.8}

for y, devices in ROW_DEVICES:
    for x, (collector, base, emitter) in zip(HBT_X, devices):
        top.insert(db.DCellInstArray(npn.cell_index(), db.DTrans(x, y)))

        # collector up and base down on Metal1
        stub = 0.35 if collector in OUTPUT else 0.5
        rect("Metal1", x - stub, y + 1.01, x + stub, TRACK[collector] + WIDTH.get(collector, 0.6) / 2)
        if collector in OUTPUT:
            for level in range(1, 5):
                vias(level, x, TRACK[collector], 2, 1)
                if level > 1:
                    rect(METAL[level - 1], x - 0.45, TRACK[collector] - 0.2, x + 0.45, TRACK[collector] + 0.2)
        else:
            vias(1, x, TRACK[collector], 2, 1)
        rect("Metal1", x - 0.5, TRACK[base] - 0.3, x + 0.5, y - 1.02)
        vias(1, x, TRACK[base], 2, 1)

        # emitter on Metal3, straight down to the pair's collector track or to its Metal4 line
        vias(2, x, y, 2, 2)
        rect("Metal3", x - 0.6, y - 0.6, x + 0.6, y + 0.6)
        direct = emitter in ("cp", "cn")
        end = TRACK[emitter] if direct else EMITTER[emitter]
        vwire("Metal3", x, min(y, end) - 0.45, max(y, end) + 0.45, 0.8)
        vias(2 if direct else 3, x, end, 2, 1)

# lines along the rows
# The outputs run on Metal5, one over the quad and one above it, because the shared load is a tuned
# tank: as two Metal2 tracks side by side they took 4.7 dB of gain at 26 GHz.
END = {"dcp": 4.5, "dcn": 5.7}
for net, y in TRACK.items():
    left = {"cp": -4.2, "cn": -6.7}.get(net, HBT_X[0] - END.get(net, 3.5) - 0.5)
    right = HBT_X[-1] + END.get(net, 3.5) + 0.5
    metal = "Metal5" if net in OUTPUT else "Metal2"
    hwire(metal, y, left, right, WIDTH.get(net, 0.6))
    label(metal, net, HBT_X[0] - 3.5, y)

# Metal4 emitter lines: pair and replica apart on row A, the replica cascodes' whole row
for net, y in EMITTER.items():
    if net in END:
        left, right = HBT_X[0] - END[net] - 0.5, HBT_X[-1] + END[net] + 0.5
    elif net.startswith("ED"):
        left, right = HBT_X[8] - 1.0, HBT_X[-1] + 1.0
    else:
        left, right = HBT_X[0] - 1.0, HBT_X[7] + 1.0
    hwire("Metal4", y, left, right, 0.6)
    if net.startswith("E"):
        label("Metal4", net, left + 0.5, y)

# tie the replica cascodes' emitters to the replica collectors at both ends
for net, offset in END.items():
    for x in (HBT_X[0] - offset, HBT_X[-1] + offset):
        vwire("Metal3", x, TRACK[net] - 0.5, EMITTER[net] + 0.5, 0.8)
        vias(2, x, TRACK[net], 2, 1)
        vias(3, x, EMITTER[net], 2, 1)

# quad bleed resistors from cp and cn, feet open downwards as BL_P and BL_N
for x, net, pin in ((-4.5, "cp", "BL_P"), (-7.0, "cn", "BL_N")):
    kit_cell("rppd", x, Y_A + 4.6 - 3.48, {"w": 1e-6, "l": 3.2e-6})
    vwire("Metal1", x + 0.5, Y_A + 4.45, TRACK[net] + 0.16, 0.3)
    via(1, x + 0.5, TRACK[net], True, False)
    foot = Y_A + 4.6 - 3.76
    rect("Metal1", x + 0.02, foot - 1.2, x + 0.98, foot + 0.15)
    label("Metal1", pin, x + 0.5, foot - 0.7)

# hang the dummy cascode emitter shunts below the right end of row A
SHUNT_TOP = 62.5
SHUNT_X = {"dcp": 112.8, "dcn": 114.2}
for net, x in SHUNT_X.items():
    kit_cell("rppd", x - 0.25, SHUNT_TOP - 36.28, {"w": 0.5e-6, "l": 36e-6})
    stack(x, SHUNT_TOP, 1, 3)
    # Run each shunt into its replica tie from below: the tie's via pairs leave no room for a third via.
    vwire("Metal3", x, SHUNT_TOP - 0.2, TRACK[net] - 0.3, 0.4)

# take each shunt's foot left and up to its pair collector, dcn's strap below dcp's
foot = SHUNT_TOP - 36.56
FEED = {"dcp": ("cp", 111.6, foot), "dcn": ("cn", 109.8, foot - 0.9)}
for net, (collector, x, y) in FEED.items():
    vwire("Metal1", SHUNT_X[net], y - 0.13, foot, 0.26)
    hwire("Metal1", y, x - 0.16, SHUNT_X[net] + 0.23, 0.26)
    stack(x, y, 1, 3)
    vwire("Metal3", x, y - 0.2, TRACK[collector] + 0.2, 0.4)
    via(2, x, TRACK[collector], False, False)

# ---- write the GDS and the picture
os.makedirs(os.path.dirname(GDS), exist_ok=True)
layout.write(GDS)
print(f"vm_slice: wrote {os.path.relpath(GDS, ROOT)}, {top.dbbox().width():.1f} x {top.dbbox().height():.1f} um")

view = lay.LayoutView()
view.load_layout(GDS)
view.load_layer_props(f"{KIT}/libs.tech/klayout/tech/sg13g2.lyp")
view.set_config("background-color", "#ffffff")
view.set_config("text-visible", "false")
view.max_hier()
view.zoom_fit()
os.makedirs(os.path.dirname(PNG), exist_ok=True)
view.save_image(PNG, 1000, 820)
print(f"vm_slice: wrote {os.path.relpath(PNG, ROOT)}")

import os
import sys

import klayout.db as db

KIT = os.environ["PDK_ROOT"] + "/ihp-sg13g2/libs.tech/klayout"
os.environ["KLAYOUT_PATH"] = KIT
sys.path.append(KIT + "/python")
sys.path.append(KIT + "/python/pycell4klayout-api/source/python")
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

OUT = "build/layout/rx_la_stage.gds"

ly = db.Layout()
ly.dbu = 0.001
top = ly.create_cell("rx_la_stage")

LAYER = {"Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0),
         "Metal4": (50, 0), "Metal5": (67, 0), "TopMetal1": (126, 0), "NWell": (31, 0), "pSD": (14, 0)}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
MIN_PAD = {"Metal1": 0.32, "Metal2": 0.42, "Metal3": 0.42, "Metal4": 0.42, "Metal5": 0.42}


# SHAPES
def rect(layer, x0, y0, x1, y1):
    top.shapes(ly.layer(*LAYER[layer])).insert(db.DBox(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1)))


def hwire(layer, x0, x1, y, width):
    rect(layer, x0, y - width / 2, x1, y + width / 2)


def vwire(layer, x, y0, y1, width):
    rect(layer, x - width / 2, y0, x + width / 2, y1)


def place(name, x, y, rotate=False, **params):
    cell = ly.create_cell(name, "SG13_dev", params)
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(1 if rotate else 0, False, x, y)))
    return cell


def via(x, y, low, high, columns=1, rows=1, pad=True):
    """Stacked vias from low to high, with square pads on the layers in between so each meets its minimum area."""
    params = {"b_layer": low, "t_layer": high, "vn_columns": columns, "vn_rows": rows}
    if high == "TopMetal1":
        params |= {"vt1_columns": columns, "vt1_rows": rows}
    place("via_stack", x, y, **params)
    if pad:
        names = ["GatPoly"] + METALS
        for layer in names[names.index(low) + 1:names.index(high)]:
            half = MIN_PAD[layer] / 2
            rect(layer, x - half, y - half, x + half, y + half)


def label(name, layer, x0, y0, x1, y1):
    number = LAYER[layer][0]
    rect(layer, x0, y0, x1, y1)
    top.shapes(ly.layer(number, 2)).insert(db.DBox(x0, y0, x1, y1))
    top.shapes(ly.layer(number, 25)).insert(db.DText(name, db.DTrans((x0 + x1) / 2, (y0 + y1) / 2)))


# DEVICES
class Mos:
    def __init__(self, kind, x, y, w, l, ng):
        pitch = l + 0.38
        place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.x, self.y, self.h = x, y, round(w / ng, 4)
        self.x1 = x + 0.30 + ng * pitch
        self.strips = [x + 0.15 + i * pitch for i in range(ng + 1)]
        self.gates = [(x + 0.34 + i * pitch, x + 0.34 + i * pitch + l) for i in range(ng)]

    def ends(self):  # sources, drains
        return self.strips[0::2], self.strips[1::2]


def width(l, ng):
    return 0.30 + ng * (l + 0.38)


def gate_bar(devices, side):
    """Poly bar across the gate ends of neighbouring devices with one net, contacted along its length."""
    x0, x1 = devices[0].gates[0][0], devices[-1].gates[-1][1]
    if x1 - x0 < 0.34:
        middle = (x0 + x1) / 2
        x0, x1 = middle - 0.17, middle + 0.17
    if side == "top":
        y0 = max(d.y + d.h for d in devices) + 0.18
    else:
        y0 = min(d.y for d in devices) - 0.48
    rect("GatPoly", x0, y0, x1, y0 + 0.30)
    for d in devices:  # gate strips of shorter devices reach the bar
        for g0, g1 in d.gates:
            if side == "top":
                rect("GatPoly", g0, d.y + d.h, g1, y0 + 0.1)
            else:
                rect("GatPoly", g0, y0 + 0.2, g1, d.y)
    count = min(int((x1 - x0 + 0.04) / 0.34), 60)
    middle, yc = (x0 + x1) / 2, y0 + 0.15
    via(middle, yc, "GatPoly", "Metal1", columns=count)
    hwire("Metal1", x0 - 0.05, x1 + 0.05, yc, 0.2)
    return yc


def taps(x, y, w, l):
    place("ntap1", x, y, w=f"{w:g}u", l=f"{l:g}u")


def strap(net, x0, x1, y, height, points):
    """Metal2 strap over a row, with one via on each Metal1 strip that belongs to it."""
    hwire("Metal2", x0, x1, y, height)
    for x in points:
        via(x, y, "Metal1", "Metal2", rows=max(1, int((height - 0.09) / 0.41)), pad=False)


def cover_psd(devices, margin=0.3):
    """One pSD shape over neighbouring PMOS, so that no notch under 0.31 um is left between them."""
    x0 = min(d.x for d in devices) - 0.18
    x1 = max(d.x1 for d in devices) + 0.18
    rect("pSD", x0, min(d.y for d in devices) - margin, x1, max(d.y + d.h for d in devices) + margin)


def drop(x, y0, y1, low0="Metal2", low1="Metal2", layer="Metal3"):
    """Vertical Metal3 between two points, with a via down to the given layer at each end."""
    vwire(layer, x, min(y0, y1) - 0.1, max(y0, y1) + 0.1, 0.2)
    for y, low in ((y0, low0), (y1, low1)):
        if low != layer:
            via(x, y, *sorted((low, layer), key=METALS.index))


def extend(x, y0, y1):
    vwire("Metal1", x, y0, y1, 0.16)


# FLOOR PLAN
# From the bottom: NMOS and the RS chain, the rs and tbst wells, the tpk1, tail and tpk2 wells with the loads
# at their ends, then one vdd well with the tails of the cross-coupled pairs and the bias diodes, the tail rows
# and the start-up pull-up. The tbst, tpk1 and tpk2 tails sit next to their pairs to keep those nodes short.
Y1 = 2.0                            # NMOS, active bottom
Y2B = 9.6                           # tbst and rs rows
Y2A = Y2B + 7.3                     # input pair
Y3 = Y2A + 9.7                      # XMT2, XMT3, XMT4 and the PMOS diodes
YB = Y3 + 7.6                       # lower tail row
YA = YB + 7.66                      # upper tail row, sharing the vbp bar
Y4 = YA + 8.0                       # start-up pull-up
X0 = 2.1                            # first tail finger
TAIL_FINGERS = 56
XC = X0 + width(0.18, TAIL_FINGERS) / 2
TRACK = {"su": 6.4, "vbx": 7.0, "nb1": 7.0, "vbp": 7.6, "g": 8.2, "n": 8.8}   # Metal4 over the NMOS

# VDD WELL
x_tail_right = X0 + width(0.18, TAIL_FINGERS)
well_vdd = (X0 - 2.1, Y3 - 0.95, x_tail_right + 2.1, Y4 + 2.9)
rect("NWell", *well_vdd)
column_height = Y4 + 1.0 - Y3 + 0.2
taps(well_vdd[0] + 0.3, Y3 - 0.2, 1.2, column_height)
taps(well_vdd[2] - 1.5, Y3 - 0.2, 1.2, column_height)
taps(well_vdd[0] + 0.3, Y4 + 1.3, well_vdd[2] - well_vdd[0] - 0.6, 1.2)   # nBuLay overlaps the columns'
hwire("Metal2", well_vdd[0] + 0.3, well_vdd[2] - 0.3, Y4 + 1.9, 1.2)
via(XC, Y4 + 1.9, "Metal1", "Metal2", columns=60, rows=2, pad=False)
for x in (well_vdd[0] + 0.9, well_vdd[2] - 0.9):
    via(x, Y4 + 0.6, "Metal1", "Metal2", rows=2, pad=False)
    vwire("Metal2", x, Y4 + 0.3, Y4 + 1.9, 0.6)
label("vdd", "Metal2", XC - 1.0, Y4 + 1.4, XC + 1.0, Y4 + 2.4)

# Tail source, 784u as two rows of 56 fingers sharing one gate bar
mta = Mos("pmos", X0, YA, 392, 0.18, TAIL_FINGERS)
mtb = Mos("pmos", X0, YB, 392, 0.18, TAIL_FINGERS)
cover_psd([mta, mtb])
rect("GatPoly", mtb.gates[0][0], YB + 7.18, mtb.gates[-1][1], YA - 0.18)
for g0, g1 in mtb.gates:
    rect("GatPoly", g0, YB + 7.0, g1, YA)
y_vbp = YB + 7.33
via(XC, y_vbp, "GatPoly", "Metal1", columns=int((mtb.gates[-1][1] - mtb.gates[0][0]) / 0.34))
hwire("Metal1", mtb.gates[0][0], mtb.gates[-1][1], y_vbp, 0.16)
for row in (mta, mtb):
    sources, drains = row.ends()
    for y in (row.y + 0.8, row.y + 6.2):
        strap("vdd", well_vdd[0] + 0.5, well_vdd[2] - 0.5, y, 1.0, sources + [well_vdd[0] + 0.9, well_vdd[2] - 0.9])
    strap("tail", X0, x_tail_right, row.y + 3.5, 1.6, drains)

# Tails of the gain-boost and peaking pairs, with the bias diodes at the ends
x = X0 - 0.25
row3 = {}
for name, w, l, ng in [("XMC6", 28, 0.25, 4), ("XMB4", 28, 0.18, 4), ("XMT3", 42, 0.25, 6), ("XMT2", 112, 0.25, 16),
                       ("XMT4", 42, 0.25, 6), ("XMC1", 8, 0.5, 2), ("XMB1", 2, 1.0, 1)]:
    row3[name] = Mos("pmos", x, Y3, w, l, ng)
    x = row3[name].x1 + 0.5
cover_psd(list(row3.values()))
strap("vdd", well_vdd[0] + 0.5, well_vdd[2] - 0.5, Y3 + 6.2, 1.0,
      [s for name in ("XMC6", "XMB4", "XMT3", "XMT2", "XMT4", "XMC1") for s in row3[name].ends()[0]]
      + [well_vdd[0] + 0.9, well_vdd[2] - 0.9])
for name in ("XMC6", "XMB4", "XMT3", "XMT2", "XMT4", "XMC1"):
    d = row3[name]
    strap(name, d.x, d.x1, Y3 + 3.0, 0.8, d.ends()[1])
y_bar3 = Y3 - 0.33
for group in (["XMC6"], ["XMB4"], ["XMT3", "XMT2", "XMT4"], ["XMC1"], ["XMB1"]):
    gate_bar([row3[name] for name in group], "bottom")
for name in ("XMC6", "XMB4", "XMC1"):  # diodes
    for x in row3[name].ends()[1]:
        extend(x, y_bar3, Y3 + 0.5)
xmb1 = row3["XMB1"]
for x in row3["XMC1"].ends()[0] + [xmb1.strips[0]]:  # short devices reach up to the vdd strap
    extend(x, Y3 + 1.0, Y3 + 6.6)
    via(x, Y3 + 6.2, "Metal1", "Metal2", rows=2, pad=False)

# vbx from the XMC6 diode to the three tails, over the vbp bar of XMB4
via(row3["XMC6"].x + 1.2, y_bar3, "Metal1", "Metal2")
via(row3["XMT3"].x + 1.0, y_bar3, "Metal1", "Metal2")
hwire("Metal2", row3["XMC6"].x + 1.2, row3["XMT3"].x + 1.0, y_bar3, 0.3)

# pb enters on the XMB1 gate
x_pb = well_vdd[2] - 2.6
via(xmb1.x + 1.0, y_bar3, "Metal1", "Metal2")
hwire("Metal2", xmb1.x + 1.0, x_pb, y_bar3, 0.3)
via(x_pb, y_bar3, "Metal2", "Metal3")
label("pb", "Metal3", x_pb - 0.3, y_bar3 - 0.3, x_pb + 0.3, y_bar3 + 0.3)

# Start-up pull-up with its gate on vss
xms1 = Mos("pmos", X0 + 1.0, Y4, 0.3, 8.0, 1)
cover_psd([xms1])
y_su_bar = gate_bar([xms1], "bottom")
extend(xms1.strips[0], Y4, Y4 + 1.5)
rect("Metal1", xms1.strips[1] - 0.15, Y4 - 0.05, xms1.strips[1] + 0.15, Y4 + 0.45)
via(xms1.strips[1], Y4 + 0.2, "Metal1", "Metal2")
X_SU = 10.9
hwire("Metal2", X_SU, xms1.strips[1], Y4 + 0.2, 0.3)
drop(X_SU, Y4 + 0.2, TRACK["su"], "Metal2", "Metal4")
via(xms1.x + 1.0, y_su_bar, "Metal1", "Metal2")
hwire("Metal2", -1.2, xms1.x + 1.0, y_su_bar, 0.3)

def abba(y, w, fingers, tap_height):
    """Two PMOS of w um and l=0.13 um, each split into halves placed A B tap B A about XC, from the left.

    Each outer half stands 0.6 um from its inner neighbour, and the 1 um well tap 0.3 um from both inner halves.
    """
    x = XC - 2 * width(0.13, fingers) - 0.9 - 0.5
    halves = []
    for name in ("Aa", "Ba", "tap", "Bb", "Ab"):
        if name == "tap":
            taps(x, y + 0.4, 1.0, tap_height)
            x += 1.3
            continue
        halves.append(Mos("pmos", x, y, w, 0.13, fingers))
        x = halves[-1].x1 + (0.3 if name == "Ba" else 0.6)
    return halves


# INPUT PAIR AND PEAKING WELLS
# XM1 and XM2 are split into halves placed ABBA around the well tap. XM1 takes its gate from below and XM2
# from above, and the output straps lie on both sides of the tail strap, so both halves see the same wiring.
pair = abba(Y2A, 24, 4, 5.2)
xm1a, xm2a, xm2b, xm1b = pair
cover_psd([xm1a, xm2a])
cover_psd([xm2b, xm1b])
well_tail = (xm1a.x - 0.4, Y2A - 0.6, xm1b.x1 + 0.4, Y2A + 6.6)
rect("NWell", *well_tail)
Y_OUTP, Y_TAIL, Y_OUTN = Y2A + 1.3, Y2A + 3.0, Y2A + 4.7
strap("tail", xm1a.x, xm1b.x1, Y_TAIL, 0.8, [s for d in pair for s in d.ends()[0]] + [XC])
for d, y in ((xm1a, Y_OUTN), (xm1b, Y_OUTN), (xm2a, Y_OUTP), (xm2b, Y_OUTP)):
    for x in d.ends()[1]:
        via(x, y, "Metal1", "Metal2", pad=False)
y_inp = gate_bar([xm1a], "bottom")
gate_bar([xm1b], "bottom")
hwire("Metal1", xm1a.gates[0][0], xm1b.gates[-1][1], y_inp, 0.2)
y_inn = gate_bar([xm2a], "top")
gate_bar([xm2b], "top")
hwire("Metal1", xm2a.gates[0][0], xm2b.gates[-1][1], y_inn, 0.2)
via(XC - 1.0, y_inp, "Metal1", "Metal3")
label("inp", "Metal3", XC - 1.3, y_inp - 0.3, XC - 0.7, y_inp + 0.3)
via(XC + 1.0, y_inn, "Metal1", "Metal3")
label("inn", "Metal3", XC + 0.7, y_inn - 0.3, XC + 1.3, y_inn + 0.3)

# XM5 on the left and XM6 on the right, turned half a turn about the pair's centre
xm5 = Mos("pmos", XC - 10.0, Y2A + 0.5, 6, 0.13, 2)
xm6 = Mos("pmos", XC + 10.0 - width(0.13, 2), Y2A + 2.5, 6, 0.13, 2)
cover_psd([xm5])
cover_psd([xm6])
taps(xm5.x - 1.3, xm5.y, 1.0, 3.0)
taps(xm6.x1 + 0.3, xm6.y, 1.0, 3.0)
rect("NWell", xm5.x - 1.6, xm5.y - 0.4, xm5.x1 + 0.4, xm5.y + 3.4)
rect("NWell", xm6.x - 0.4, xm6.y - 0.4, xm6.x1 + 1.6, xm6.y + 3.4)
x_tpk1, x_tpk2 = xm5.x + 0.66, xm6.x1 - 0.66
strap("tpk1", xm5.x - 1.3, xm5.x1, Y_TAIL, 0.6, xm5.ends()[0] + [xm5.x - 0.8])
strap("tpk2", xm6.x, xm6.x1 + 1.3, Y_TAIL, 0.6, xm6.ends()[0] + [xm6.x1 + 0.8])
via(xm5.strips[1], Y_OUTP, "Metal1", "Metal2", pad=False)
via(xm6.strips[1], Y_OUTN, "Metal1", "Metal2", pad=False)
y5 = gate_bar([xm5], "top")
via(xm5.strips[1], y5, "Metal1", "Metal2")
vwire("Metal2", xm5.strips[1], y5, Y_OUTN, 0.3)
y6 = gate_bar([xm6], "bottom")
via(xm6.strips[1], y6, "Metal1", "Metal2")
vwire("Metal2", xm6.strips[1], Y_OUTP, y6, 0.3)

# Loads at the ends of the output straps
xr1 = (XC - 13.6, Y_OUTP - 2.68)
xr2 = (XC + 12.6, Y_OUTN - 2.68)
for x, y in (xr1, xr2):
    place("rppd", x, y, w="1u", l="2.4u")
    via(x + 0.5, y + 2.68, "Metal1", "Metal2", columns=2, pad=False)
hwire("Metal2", xr1[0] + 0.2, xm6.strips[1] + 0.15, Y_OUTP, 0.3)
hwire("Metal2", xm5.strips[1] - 0.15, xr2[0] + 0.8, Y_OUTN, 0.3)

# GAIN-BOOST WELL
# XM3 and XM4 halves ABBA again, XM3 gated from above and XM4 from below.
xm3a, xm4a, xm4b, xm3b = abba(Y2B, 4, 1, 3.2)
cover_psd([xm3a, xm4a])
cover_psd([xm4b, xm3b])
rect("NWell", xm3a.x - 0.4, Y2B - 0.6, xm3b.x1 + 0.4, Y2B + 4.6)
B_OUTP, B_TBST, B_OUTN = Y2B + 0.8, Y2B + 2.0, Y2B + 3.2
# outer strip of each half on tbst, inner strip on its drain
strap("tbst", xm3a.x, xm3b.x1, B_TBST, 0.5, [xm3a.strips[0], xm4a.strips[1], XC, xm4b.strips[0], xm3b.strips[1]])
hwire("Metal2", XC - 3.2, XC + 3.2, B_OUTP, 0.3)
hwire("Metal2", XC - 3.2, XC + 3.2, B_OUTN, 0.3)
for x, y in ((xm3a.strips[1], B_OUTP), (xm3b.strips[0], B_OUTP), (xm4a.strips[0], B_OUTN), (xm4b.strips[1], B_OUTN)):
    via(x, y, "Metal1", "Metal2", pad=False)
y3 = gate_bar([xm3a], "top")
gate_bar([xm3b], "top")
hwire("Metal1", xm3a.gates[0][0], xm3b.gates[-1][1], y3, 0.2)
via(XC - 1.2, y3, "Metal1", "Metal2")
vwire("Metal2", XC - 1.2, B_OUTN, y3, 0.3)
y4 = gate_bar([xm4a], "bottom")
gate_bar([xm4b], "bottom")
hwire("Metal1", xm4a.gates[0][0], xm4b.gates[-1][1], y4, 0.2)
via(XC + 1.2, y4, "Metal1", "Metal2")
vwire("Metal2", XC + 1.2, y4, B_OUTP, 0.3)

# Outputs and the gain-boost tail
X_OUTP, X_OUTN = XC - 3.0, XC + 3.0
drop(X_OUTP, B_OUTP, Y_OUTP)
drop(X_OUTN, B_OUTN, Y_OUTN)
y_pins = (Y2B + 4.6 + Y2A - 0.6) / 2
label("outp", "Metal3", X_OUTP - 0.3, y_pins - 0.3, X_OUTP + 0.3, y_pins + 0.3)
label("outn", "Metal3", X_OUTN - 0.3, y_pins - 0.3, X_OUTN + 0.3, y_pins + 0.3)
drop(XC, B_TBST, Y3 + 3.0)
for x in (XC - 4.5, XC + 4.5):
    drop(x, Y_TAIL, YA + 3.5)
    via(x, YB + 3.5, "Metal2", "Metal3")

# Peaking tails and the capacitor, top plate tpk1 and bottom plate tpk2
drop(x_tpk1, Y_TAIL, Y3 + 3.0)
drop(x_tpk2, Y_TAIL, Y3 + 3.0)
y_plate = Y3 + 3.0
y_cap = y_plate - 4.0
place("cmim", XC - 4.0, y_cap, w="8u", l="8u")
hwire("TopMetal1", x_tpk1 - 1.1, XC - 3.0, y_plate, 2.1)
via(x_tpk1, y_plate, "Metal5", "TopMetal1", columns=2, rows=2)
via(x_tpk1, y_plate, "Metal3", "Metal5", columns=2, rows=2)
hwire("Metal5", XC + 4.0, x_tpk2 + 0.4, y_plate, 1.0)
via(x_tpk2, y_plate, "Metal3", "Metal5", columns=2, rows=2)

# RS WELL
xmc2 = Mos("pmos", XC - 5.22 - 0.4 - width(0.5, 8), Y2B, 32, 0.5, 8)
cover_psd([xmc2])
taps(xmc2.x - 1.3, Y2B + 0.4, 1.0, 3.2)
rect("NWell", xmc2.x - 1.54, Y2B - 0.6, xmc2.x1 + 0.4, Y2B + 4.6)
strap("rs", xmc2.x - 1.3, xmc2.x1, Y2B + 1.0, 0.6, xmc2.ends()[0] + [xmc2.x - 0.8])
strap("n", xmc2.x, xmc2.x1, Y2B + 3.0, 0.6, xmc2.ends()[1])
y_g = gate_bar([xmc2], "bottom")

# NMOS AND THE RS CHAIN
# The chain folds so that its vdd and rs ends both sit at the top.
chain = [2.0 + 1.9 * i for i in range(6)]
for i, x in enumerate(chain):
    place("rppd", x, Y1, w="1u", l="2.4u")
for i in range(5):
    y = Y1 - 0.28 if i % 2 == 0 else Y1 + 2.68
    hwire("Metal1", chain[i] + 0.5, chain[i + 1] + 0.5, y, 0.3)
X_VDD, X_RS = chain[0] + 0.5, chain[5] + 0.5
drop(X_VDD, Y1 + 2.68, Y3 + 6.2, "Metal1", "Metal2")
drop(X_RS, Y1 + 2.68, Y2B + 1.0, "Metal1", "Metal2")

x = 13.5
nmos = {}
for name, w, l, ng, gap in [("XMC3", 4, 1.0, 1, 0.6), ("XMC4", 4, 1.0, 1, 0.6), ("XMC5", 3.4, 1.0, 1, 0.6),
                            ("XMS2", 2, 0.13, 1, 1.0), ("XMS3", 0.5, 0.13, 1, 1.0), ("XMB2", 8, 1.0, 2, 0.6),
                            ("XMB3", 8, 1.0, 2, 0.6)]:
    nmos[name] = Mos("nmos", x, Y1, w, l, ng)
    x = nmos[name].x1 + gap
strap("vss", 13.0, nmos["XMB3"].x1 + 1.5, Y1 + 0.35, 0.4,
      [s for name in nmos if name != "XMS3" for s in nmos[name].ends()[0]])
y_nbar = gate_bar([nmos[name] for name in ("XMC3", "XMC4", "XMC5", "XMS2")], "bottom")
gate_bar([nmos["XMS3"]], "bottom")
gate_bar([nmos["XMB2"], nmos["XMB3"]], "bottom")
for name in ("XMC4", "XMB2"):  # diodes
    extend(nmos[name].ends()[1][0], y_nbar, Y1 + 0.5)

# drains up to their Metal4 tracks
for name, net in (("XMC3", "g"), ("XMC4", "n"), ("XMC5", "vbx"), ("XMS2", "su"), ("XMB2", "nb1"), ("XMB3", "vbp")):
    d = nmos[name]
    x = d.ends()[1][0]
    extend(x, d.y + d.h - 0.1, TRACK[net] + 0.15)
    via(x, TRACK[net], "Metal1", "Metal4")
xms3 = nmos["XMS3"]
extend(xms3.strips[0], Y1 + 0.4, TRACK["n"] + 0.1)
hwire("Metal1", xms3.strips[0] - 0.6, xms3.strips[0] + 0.08, TRACK["n"], 0.2)
via(xms3.strips[0] - 0.5, TRACK["n"], "Metal1", "Metal4")
extend(xms3.strips[1], Y1 + 0.4, TRACK["g"] + 0.15)
via(xms3.strips[1], TRACK["g"], "Metal1", "Metal4")
x_su_gate = (xms3.gates[0][0] + xms3.gates[0][1]) / 2
drop(x_su_gate, Y1 - 0.33, TRACK["su"], "Metal1", "Metal4")

# BIAS LINES
# Metal3 up the sides from the NMOS tracks to the diodes in the vdd well
X_VBX, X_VBP, X_G, X_NB1, X_N = 3.2, 6.4, 29.8, 31.6, 9.0
drop(X_VBX, TRACK["vbx"], Y3 + 3.0, "Metal4", "Metal2")
drop(X_VBP, TRACK["vbp"], y_vbp, "Metal4", "Metal1")
via(X_VBP, Y3 + 3.0, "Metal2", "Metal3")
drop(X_G, TRACK["g"], Y3 + 3.0, "Metal4", "Metal2")
drop(X_NB1, TRACK["nb1"], Y3 + 1.0, "Metal4", "Metal2")
via(xmb1.strips[1], Y3 + 1.0, "Metal1", "Metal2")
hwire("Metal2", X_NB1, xmb1.strips[1], Y3 + 1.0, 0.3)
drop(7.6, y_g, TRACK["g"], "Metal1", "Metal4")
drop(X_N, Y2B + 3.0, TRACK["n"], "Metal2", "Metal4")
hwire("Metal4", X_SU - 0.2, x_su_gate + 0.2, TRACK["su"], 0.3)
hwire("Metal4", X_VBX - 0.2, nmos["XMC5"].ends()[1][0] + 0.2, TRACK["vbx"], 0.3)
hwire("Metal4", nmos["XMB2"].ends()[1][0] - 0.2, X_NB1 + 0.2, TRACK["nb1"], 0.3)
hwire("Metal4", X_VBP - 0.2, nmos["XMB3"].ends()[1][0] + 0.2, TRACK["vbp"], 0.3)
hwire("Metal4", 7.4, X_G + 0.2, TRACK["g"], 0.3)
hwire("Metal4", X_N - 0.2, xms3.strips[0] - 0.3, TRACK["n"], 0.3)

# GUARD RING
# Four ptap1 bars on vss with a Metal1 ring over them, the corners bridged in Metal1 only.
inner = top.dbbox()
x0, y0, x1, y1 = -1.6, -0.5, inner.right + 1.8, inner.top + 1.6
place("ptap1", x0, y0, w=f"{x1 - x0:.2f}u", l="1u")
place("ptap1", x0, y1 - 1.0, w=f"{x1 - x0:.2f}u", l="1u")
place("ptap1", x0, y0 + 1.3, w="1u", l=f"{y1 - y0 - 2.6:.2f}u")
place("ptap1", x1 - 1.0, y0 + 1.3, w="1u", l=f"{y1 - y0 - 2.6:.2f}u")
for a, b, c, d in ((x0, y0, x1, y0 + 1.0), (x0, y1 - 1.0, x1, y1), (x0, y0, x0 + 1.0, y1), (x1 - 1.0, y0, x1, y1)):
    rect("Metal1", a + 0.08, b + 0.08, c - 0.08, d - 0.08)
    rect("pSD", a - 0.03, b - 0.03, c + 0.03, d + 0.03)
hwire("Metal2", x0 + 0.3, x1 - 0.3, y0 + 0.5, 0.6)
via((x0 + x1) / 2, y0 + 0.5, "Metal1", "Metal2", columns=40, pad=False)
label("vss", "Metal2", (x0 + x1) / 2 - 1.0, y0 + 0.25, (x0 + x1) / 2 + 1.0, y0 + 0.75)

# vss taps inside the ring
via(x0 + 0.5, y_su_bar, "Metal1", "Metal2")
for x, y in (xr1, xr2):
    edge = x0 + 0.5 if x < XC else x1 - 0.5
    hwire("Metal1", edge, x + 0.5, y - 0.28, 0.3)
rect("Metal1", x1 - 0.9, Y1 + 0.15, x1 - 0.1, Y1 + 0.55)
via(x1 - 0.5, Y1 + 0.35, "Metal1", "Metal2", pad=False)
hwire("Metal2", nmos["XMB3"].x1, x1 - 0.3, Y1 + 0.35, 0.4)

os.makedirs(os.path.dirname(OUT), exist_ok=True)
options = db.SaveLayoutOptions()
options.gds2_write_timestamps = False   # the same script gives the same file
ly.write(OUT, options)

import os

import pya

# DEVICE SIZES
# Widths and lengths in um, ng is the finger count of a MOS.
SIZES = {
    "MPU": dict(kind="pmos", w=1.0, l=0.13, ng=1),
    "MD": dict(kind="pmos", w=40.0, l=0.3, ng=4),
    "MSW": dict(kind="pmos", w=20.0, l=0.13, ng=2),
    "MR": dict(kind="pmos", w=110.0, l=0.3, ng=11),
    "MOFF": dict(kind="nmos", w=1.0, l=0.13, ng=1),
    "MF": dict(kind="pmos", w=40.0, l=0.13, ng=4),
    "MPB": dict(kind="pmos", w=60.0, l=0.3, ng=6),
    "MSENSE": dict(kind="pmos", w=4.0, l=0.3, ng=1),
    "MSINK": dict(kind="nmos", w=0.5, l=0.5, ng=1),
    "MSTOP": dict(kind="nmos", w=20.0, l=0.5, ng=2),
    "MKICK": dict(kind="nmos", w=2.5, l=0.13, ng=1),
    "MS": dict(kind="nmos", w=4.0, l=0.13, ng=1),     # MSA, MSB, MSR and their dummies, one finger each
    "RG": dict(kind="rppd", w=0.5, l=9.0),
    "RB": dict(kind="rppd", w=0.5, l=4.0),            # R1 and R2 of each element
    "RKICK": dict(kind="rppd", w=0.5, l=40.0),
    "RS": dict(kind="rsil", w=2.0, l=7.0),            # R3 of each element
    "CE": dict(kind="cmim", w=14.0, l=14.0),          # C1 and C2 of each element
    "CS": dict(kind="cmim", w=8.0, l=8.0),            # C3 of each element
    "CC": dict(kind="cmim", w=26.0, l=26.0),
    "CKICK": dict(kind="cmim", w=10.0, l=10.0),
    "MV": dict(kind="pmos", w=100.0, l=0.3, ng=10),
    "RR": dict(kind="rppd", w=2.0, l=3.6),
    "MSV": dict(kind="pmos", w=40.0, l=0.13, ng=4),
    "RT": dict(kind="rppd", w=4.0, l=8.0),
    "CD": dict(kind="cmim", w=12.0, l=12.0),
}

# Tail row from left to right, QR on the axis and a dummy at each end.
TAIL_ROW = "D" + "ABBAABBA" + "R" + "BAABBAAB" + "D"
TAIL_PITCH = 7.2

OUT = os.environ.get("TIAMESH_GDS", "build/layout/tiamesh_core.gds")
NPN_GDS = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_pr/gds/sg13g2_pr.gds")

# LAYERS
ACTIV, GATPOLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METALS = [8, 10, 30, 50, 67, 126]                  # Metal1 to Metal5, TopMetal1
CUTS = [19, 29, 49, 66, 125]                       # Via1 to Via4, TopVia1
M1, M2, M3, M4, M5, TM1 = range(6)

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("tiamesh_core")


def rect(level, x1, y1, x2, y2):
    layer = level if isinstance(level, tuple) else (METALS[level], 0)
    box = pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*layer)).insert(box)


def pair(level, u1, y1, u2, y2):
    rect(level, -u1, y1, -u2, y2)
    rect(level, u1, y1, u2, y2)


def cuts(index, x, y, nx=1, ny=1):
    size, pitch = (0.42, 0.84) if index == 4 else (0.19, 0.48)
    for i in range(nx):
        for j in range(ny):
            cx = x + (i - (nx - 1) / 2) * pitch
            cy = y + (j - (ny - 1) / 2) * pitch
            rect((CUTS[index], 0), cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    return (nx - 1) * pitch + size, (ny - 1) * pitch + size


def stack(x, y, low, high, nx=1, ny=1):
    for level in range(low, high):
        width, height = cuts(level, x, y, nx, ny)
        for metal in (level, level + 1):
            margin, least = (0.42, 0.82) if metal == TM1 else (0.1, 0.2)
            half_w = max(width / 2 + margin, least)
            half_h = max(height / 2 + margin, least)
            rect(metal, x - half_w, y - half_h, x + half_w, y + half_h)


def pin(name, level, x1, y1, x2, y2):
    rect(level, x1, y1, x2, y2)
    rect((METALS[level], 2), x1, y1, x2, y2)
    text = pya.DText(name, pya.DTrans(pya.DVector((x1 + x2) / 2, (y1 + y2) / 2)))
    top.shapes(layout.layer(METALS[level], 2)).insert(text)


def net_label(name, level, x, y):
    text = pya.DText(name, pya.DTrans(pya.DVector(x, y)))
    top.shapes(layout.layer(METALS[level], 25)).insert(text)


def pcell(key, x, y):
    size = SIZES[key]
    if size["kind"] in ("nmos", "pmos"):
        params = {"w": size["w"] * 1e-6, "l": size["l"] * 1e-6, "ng": size["ng"]}
    else:
        params = {"w": size["w"] * 1e-6, "l": size["l"] * 1e-6}
    cell = layout.create_cell(size["kind"], "SG13_dev", params)
    # KLayout ends a script that calls sys.exit with status 0, so raise instead.
    if cell is None:
        raise RuntimeError("the SG13_dev library is not loaded; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))


def mos_width(key):
    return SIZES[key]["ng"] * (SIZES[key]["l"] + 0.38) + 0.3


def mos_height(key):
    return SIZES[key]["w"] / SIZES[key]["ng"]


# NPN13G2 FROM THE KIT LIBRARY
# The deck refuses generated npn13G2 devices, so the kit's fixed cell is copied in.
kit = pya.Layout()
kit.read(NPN_GDS)
npn = layout.create_cell("npn13G2")
npn.copy_tree(kit.cell("npn13G2"))


def hbt(x, y, mirror=False):
    trans = pya.DTrans(pya.DTrans.M90 if mirror else pya.DTrans.R0, pya.DVector(x, y))
    top.insert(pya.DCellInstArray(npn.cell_index(), trans))


# MOS WIRING
class Mos:
    """A MOS PCell at (x0, y0) with its gate contacted on top and strips S, D, S and so on."""

    def __init__(self, key, x0, y0):
        size = SIZES[key]
        self.x0, self.y0 = x0, y0
        self.ng, self.length = size["ng"], size["l"]
        self.pitch = self.length + 0.38
        self.height = mos_height(key)
        self.width = mos_width(key)
        pcell(key, x0, y0)

        pad_left = x0 + 0.24
        pad_right = x0 + 0.34 + (self.ng - 1) * self.pitch + self.length + 0.1
        rect(GATPOLY, pad_left, y0 + self.height + 0.18, pad_right, y0 + self.height + 0.6)
        for j in range(self.ng):
            cx = x0 + 0.34 + j * self.pitch + self.length / 2
            rect(CONT, cx - 0.08, y0 + self.height + 0.3, cx + 0.08, y0 + self.height + 0.46)
        self.gate_y = y0 + self.height + 0.38
        rect(M1, x0 - 0.1, self.gate_y - 0.13, x0 + self.width + 0.1, self.gate_y + 0.13)

    def strip(self, i):
        return self.x0 + 0.15 + i * self.pitch

    def sources(self):
        return [self.strip(i) for i in range(0, self.ng + 1, 2)]

    def drains(self):
        return [self.strip(i) for i in range(1, self.ng + 1, 2)]

    def bar(self, strips, y, x_from=None, x_to=None):
        """Via1 on each strip at y and a Metal2 bar over them."""
        for x in strips:
            cuts(0, x, y)
            rect(M1, x - 0.105, y - 0.225, x + 0.105, y + 0.225)
        left = min(strips + [x_from if x_from is not None else strips[0]]) - 0.2
        right = max(strips + [x_to if x_to is not None else strips[-1]]) + 0.2
        rect(M2, left, y - 0.2, right, y + 0.2)

    def tap_bar(self, strips):
        """Source strips down to the tap bar under the device."""
        for x in strips:
            rect(M1, x - 0.08, self.y0 - 0.7, x + 0.08, self.y0)

    def gate_via(self, x):
        cuts(0, x, self.gate_y)
        rect(M2, x - 0.2, self.gate_y - 0.2, x + 0.2, self.gate_y + 0.2)


def tap_row(x1, x2, y0, well):
    """Substrate (p+) or well (n+) tap under a MOS row, with its Metal1 bar from y0-1.3 to y0-0.6."""
    rect(ACTIV, x1, y0 - 1.4, x2, y0 - 0.9)
    if not well:
        rect(PSD, x1 - 0.03, y0 - 1.43, x2 + 0.03, y0 - 0.87)
    count = int((x2 - x1 - 0.3) / 0.5) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.25
    for i in range(count):
        cx = start + i * 0.5
        rect(CONT, cx - 0.08, y0 - 1.23, cx + 0.08, y0 - 1.07)
    rect(M1, x1, y0 - 1.3, x2, y0 - 0.6)


def vertical(level, x, y1, y2, width=0.4):
    rect(level, x - width / 2, y1, x + width / 2, y2)


def horizontal(level, y, x1, x2, height=0.4):
    rect(level, x1, y - height / 2, x2, y + height / 2)


# TAIL ROW
# Tail HBTs interleaved about QR, emitter switches under them, tail buses above. Each element's
# bus runs low on its own side and high on the other, crossing at the axis, so that the two
# buses are mirror images and load ea and eb alike.
TAIL_Y, SWITCH_Y = 0.0, -9.0
BUS_LOW, BUS_HIGH = 5.3, 6.7
CROSS_X = 1.2
count = len(TAIL_ROW)
columns = [(i - (count - 1) / 2) * TAIL_PITCH for i in range(count)]
actives = [x for x, kind in zip(columns, TAIL_ROW) if kind in "AB"]
row_end = max(columns) + 3.0

for x, kind in zip(columns, TAIL_ROW):
    hbt(x, TAIL_Y, mirror=x > 0)
    switch = Mos("MS", x - 0.66, SWITCH_Y)
    switch.tap_bar(switch.sources())

    # emitter to the switch drain
    switch.bar(switch.drains(), SWITCH_Y + 1.0)
    vertical(M2, x, SWITCH_Y + 0.8, TAIL_Y - 0.5, 0.6)

    if kind in "AB":
        for dx in (-0.24, 0.24):
            cuts(0, x + dx, TAIL_Y + 1.13)
        own_side = (kind == "A") == (x < 0)
        bus_y = BUS_LOW if own_side else BUS_HIGH
        rect(M2, x - 0.4, TAIL_Y + 1.01, x + 0.4, bus_y + 0.3)
        cuts(1, x, bus_y)
    elif kind == "R":
        for dx in (-0.24, 0.24):
            cuts(0, x + dx, TAIL_Y + 1.13)
        rect(M2, x - 0.4, TAIL_Y + 1.01, x + 0.4, TAIL_Y + 3.5)
        stack(x, TAIL_Y + 3.2, M2, M4)
    else:
        # Dummy: collector, base, emitter, gate and drain all on VSS, so LVS drops it.
        side = 1 if x > 0 else -1
        strap = x + side * 1.6
        vertical(M1, strap, SWITCH_Y - 0.7, TAIL_Y + 1.25)
        rect(M1, x, TAIL_Y + 1.01, strap, TAIL_Y + 1.25)
        rect(M1, x, TAIL_Y - 1.26, strap, TAIL_Y - 1.02)
        rect(M1, x, switch.gate_y - 0.13, strap, switch.gate_y + 0.13)
        rect(M1, x - 0.08, SWITCH_Y - 0.7, x + 0.08, SWITCH_Y)

tap_row(-row_end - 0.5, row_end + 0.5, SWITCH_Y, well=False)
rect(M1, actives[0] - 0.975, TAIL_Y - 1.26, actives[-1] + 0.975, TAIL_Y - 1.02)
for bus_y in (BUS_LOW, BUS_HIGH):
    horizontal(M3, bus_y, actives[0] - 0.5, -CROSS_X, 0.6)
    horizontal(M3, bus_y, CROSS_X, actives[-1] + 0.5, 0.6)
# ea crosses on Metal4 from low left to high right, eb on Metal3 from low right to high left.
stack(-CROSS_X, BUS_LOW, M3, M4)
vertical(M4, -CROSS_X, BUS_LOW, 6.0, 0.6)
horizontal(M4, 6.0, -CROSS_X, CROSS_X, 0.6)
vertical(M4, CROSS_X, 6.0, BUS_HIGH, 0.6)
stack(CROSS_X, BUS_HIGH, M3, M4)
horizontal(M3, BUS_LOW, 0.3, CROSS_X, 0.6)
vertical(M3, 0.3, BUS_LOW, BUS_HIGH, 0.6)
horizontal(M3, BUS_HIGH, -CROSS_X, 0.3, 0.6)
net_label("ea", M3, actives[0], BUS_LOW)
net_label("eb", M3, actives[0], BUS_HIGH)

# one emitter of each tail, labelled for the testbenches' tail VCE probes
first_a = next(x for x, kind in zip(columns, TAIL_ROW) if kind == "A")
first_b = next(x for x, kind in zip(columns, TAIL_ROW) if kind == "B")
net_label("xm.emitter_a0", M2, first_a, (SWITCH_Y + TAIL_Y) / 2)
net_label("xm.emitter_b0", M2, first_b, (SWITCH_Y + TAIL_Y) / 2)

# Bias lines under the switch row, from the top: their tracks follow the switch row down.
LINE = {name: SWITCH_Y - offset for name, offset in (("bias_en", 2.6), ("core_gate", 3.6), ("base", 4.6),
        ("pgate", 5.6), ("bias_en_n", 6.6), ("ref", 7.4), ("sense", 3.6), ("kick", 4.6))}

# core_gate bars on each half, bridged over MSR on Metal3
gate_y = switch.gate_y
rect(M1, actives[0] - 0.5, gate_y - 0.13, -5.3, gate_y + 0.13)
rect(M1, 5.3, gate_y - 0.13, actives[-1] + 0.5, gate_y + 0.13)
stack(-5.5, gate_y, M1, M3)
stack(5.5, gate_y, M1, M3)
horizontal(M3, gate_y, -5.7, 5.7)

# MSR gate to bias_en
rect(M1, -0.5, gate_y - 0.13, 2.0, gate_y + 0.13)
cuts(0, 1.7, gate_y)
vertical(M2, 1.7, LINE["bias_en"] - 0.2, gate_y + 0.2)
cuts(1, 1.7, LINE["bias_en"])

# base line down to the helper
stack(3.5, TAIL_Y - 1.14, M1, M4)
vertical(M4, 3.5, LINE["base"] - 0.2, TAIL_Y - 0.94)

# core_gate down to RG
stack(-3.5, gate_y, M3, M4)
vertical(M4, -3.5, LINE["core_gate"] - 0.2, gate_y + 0.2)
stack(-3.5, LINE["core_gate"], M3, M4)

# BIAS FLOORPLAN
# The tallest MOS sets the row, so the bias lines above it stay clear when a width changes.
# sense and kick reuse the core_gate and base tracks right of MF.
BIAS_KEYS = ("MSW", "MPU", "MD", "MR", "MPB", "MSENSE", "MF", "MOFF", "MSINK", "MSTOP", "MKICK")
BIAS_Y = LINE["ref"] - 1.2 - max(mos_height(key) for key in BIAS_KEYS)
CCW, CCL = SIZES["CC"]["w"], SIZES["CC"]["l"]
cc_top = BIAS_Y - 3.6
BOTTOM = cc_top - CCL - 1.4

# ref down the axis from QR to the bias and the pin
vertical(M4, 0.0, BOTTOM, TAIL_Y + 3.4, 0.6)

# substrate ties to the VSS spines
for x in (-17.5, 17.5):
    stack(x, SWITCH_Y - 0.95, M1, M5)
    rect(M5, x - 0.3, BIAS_Y - 4.0, x + 0.3, 9.0)

# OSCILLATOR ELEMENTS
# Element A is drawn at u = -x and element B mirrored about the axis. Each element's halves
# sit either side of JOIN_U, where the emitter bar meets the tail riser and the snubber. C3 and
# R3 sit under the feedback caps, because C3 between C1 and C2 shielded the base nodes from
# each other and lost 0.6 fF of the differential base load that the base line is sized for.
Y_EL = 34.0
Y_CAP = 15.0
TOP = Y_EL + 8.5
JOIN_U = 46.0
CE = SIZES["CE"]["w"]
CS = SIZES["CS"]["w"]
CAPS = {"C2": JOIN_U - 16.0, "C1": JOIN_U + 2.0}    # left MIM edge, u
C3_U = JOIN_U - CS / 2
C3_Y = Y_CAP - 1.8 - CS
Q_U = {"Q4": JOIN_U - 12.6, "Q3": JOIN_U - 5.4, "Q2": JOIN_U + 5.4, "Q1": JOIN_U + 12.6}
R_U = {"R2": JOIN_U - 1.0, "R1": JOIN_U + 1.0}
for u in CAPS.values():
    pcell("CE", -(u + CE), Y_CAP)
    pcell("CE", u, Y_CAP)
pcell("CS", -(C3_U + CS), C3_Y)
pcell("CS", C3_U, C3_Y)
for u in Q_U.values():
    hbt(-u, Y_EL, mirror=True)
    hbt(u, Y_EL)
rb_length = SIZES["RB"]["l"]
for u in R_U.values():
    pcell("RB", -u - 0.25, Y_EL - rb_length / 2)
    pcell("RB", u - 0.25, Y_EL - rb_length / 2)
# R3 beside C3
rs_length = SIZES["RS"]["l"]
R3_U = JOIN_U + CS / 2 + 2.0                        # centre of R3
rs_bottom = C3_Y + 1.0
rs_top = rs_bottom + rs_length + 0.4
pcell("RS", -R3_U - 1.0, rs_bottom + 0.2)
pcell("RS", R3_U - 1.0, rs_bottom + 0.2)

# emitters on a Metal3 bar, joined to the tail bus between the halves
for u in Q_U.values():
    for sign in (-1, 1):
        cuts(1, sign * u, Y_EL - 0.005, 2, 2)
pair(M3, Q_U["Q4"] - 0.8, Y_EL - 0.7, Q_U["Q1"] + 0.8, Y_EL + 0.7)
for sign in (-1, 1):
    stack(sign * JOIN_U, Y_EL, M3, M4)
    stack(sign * JOIN_U, BUS_LOW, M3, M4)
pair(M4, JOIN_U - 0.3, BUS_LOW - 0.2, JOIN_U + 0.3, Y_EL + 0.2)

# bases to the cap bottom plates
COLLECTOR_U = {"p": (Q_U["Q2"] + Q_U["Q1"]) / 2, "n": (Q_U["Q4"] + Q_U["Q3"]) / 2}
for left, right, centre in (("Q2", "Q1", COLLECTOR_U["p"]), ("Q4", "Q3", COLLECTOR_U["n"])):
    pair(M1, Q_U[left] - 0.975, Y_EL - 1.26, Q_U[right] + 0.975, Y_EL - 1.02)
    pair(M1, centre - 0.2, Y_CAP + CE + 1.3, centre + 0.2, Y_EL - 1.02)
    for sign in (-1, 1):
        stack(sign * centre, Y_CAP + CE + 1.55, M1, M5)
    pair(M5, centre - 0.4, Y_CAP + CE, centre + 0.4, Y_CAP + CE + 1.85)

    # collectors up to the network edge
    pair(M1, Q_U[left] - 0.925, Y_EL + 1.01, Q_U[right] + 0.925, Y_EL + 1.25)
    for sign in (-1, 1):
        for du in (-0.24, 0.24):
            cuts(0, sign * (centre + du), Y_EL + 1.13)
    pair(M2, centre - 0.5, Y_EL + 1.01, centre + 0.5, TOP)

# base feed resistors
rb_bottom = Y_EL - rb_length / 2 - 0.28
rb_top = Y_EL + rb_length / 2 + 0.28
pair(M1, Q_U["Q3"] + 0.5, rb_bottom - 0.15, R_U["R2"] + 0.23, rb_bottom + 0.15)
pair(M1, Q_U["Q3"] + 0.5, rb_bottom - 0.15, Q_U["Q3"] + 0.9, Y_EL - 1.02)
pair(M1, R_U["R1"] - 0.23, rb_bottom - 0.15, Q_U["Q2"] - 0.5, rb_bottom + 0.15)
pair(M1, Q_U["Q2"] - 0.9, rb_bottom - 0.15, Q_U["Q2"] - 0.5, Y_EL - 1.02)
VB_Y = Y_EL + 5.25
for u in R_U.values():
    for sign in (-1, 1):
        stack(sign * u, rb_top, M1, M3)
    pair(M3, u - 0.25, rb_top, u + 0.25, VB_Y)
rect(M3, -R_U["R1"] - 0.25, VB_Y - 0.25, R_U["R1"] + 0.25, VB_Y + 0.25)

# snubber from the join to the top plate of C3, whose bottom plate goes down to the switch taps
# R3's foot is jogged up on Metal1 beside it, because a via stack there would land on the tail buses.
snub_u, snub_y = R3_U + 1.4, BUS_HIGH + 1.3
for sign in (-1, 1):
    stack(sign * R3_U, rs_top, M1, M4)
    stack(sign * snub_u, snub_y, M1, TM1)
    stack(sign * (JOIN_U - 2.0), SWITCH_Y - 0.95, M1, M5)
pair(M1, R3_U, rs_bottom - 0.2, snub_u + 0.2, rs_bottom + 0.2)
pair(M1, snub_u - 0.2, rs_bottom - 0.2, snub_u + 0.2, snub_y)
pair(M4, JOIN_U, rs_top - 0.2, R3_U + 0.2, rs_top + 0.2)
pair(TM1, C3_U + CS - 1.5, snub_y - 0.82, snub_u + 0.82, snub_y + 0.82)
pair(M5, JOIN_U - 2.3, SWITCH_Y - 0.95, JOIN_U - 1.7, C3_Y)

# feedback plates up to the network edge
pair(TM1, CAPS["C1"] + CE - 2.07, Y_CAP + CE - 1.0, CAPS["C1"] + CE - 0.07, TOP)
pair(TM1, CAPS["C2"] + CE - 2.07, Y_CAP + CE - 1.0, CAPS["C2"] + CE - 0.07, TOP)

# BASE-BIAS GENERATOR
# On the axis under the vb bar: QREP and RR on A's side, CD, then MV on B's side. The axis
# below it, down to the tail buses, is kept free (design notes, section Room on the axis).
CDW, CDL = SIZES["CD"]["w"], SIZES["CD"]["l"]
cd_x, cd_y = -11.0, VB_Y - 1.75 - CDL
mv = Mos("MV", 5.0, VB_Y - 11.6)
pcell("CD", cd_x, cd_y)
QREP_X, QREP_Y = -16.0, VB_Y - 7.75
hbt(QREP_X, QREP_Y)
rr_x, rr_y = -22.4, QREP_Y - 0.89
pcell("RR", rr_x, rr_y)

# MSV and RT right of MV: the supply term from VCC into vb
msv = Mos("MSV", mv.x0 + mv.width + 2.4, mv.y0)
rt_x, rt_y = msv.x0 + msv.width + 2.0, mv.y0
pcell("RT", rt_x, rt_y)

# MV and MSV: VCC at the sources and well, pgate on MV's gate, vb at MV's drains
rect(NWELL, mv.x0 - 0.31, mv.y0 - 1.71, msv.x0 + msv.width + 0.31, mv.y0 + mv.height + 0.31)
tap_row(mv.x0, msv.x0 + msv.width, mv.y0, well=True)
mv.tap_bar(mv.sources())
msv.tap_bar(msv.sources())
mv_drain_y = mv.y0 + mv.height / 2
mv.bar(mv.drains(), mv_drain_y)
for x in (mv.x0 + mv.width * 0.25, mv.x0 + mv.width * 0.75):
    stack(x, mv_drain_y, M2, M3)
    vertical(M3, x, mv_drain_y, VB_Y, 0.6)

# pgate and VCC up from the bias rows
PGATE_X, VCC_X = 4.6, 9.0
rect(M1, PGATE_X - 0.2, mv.gate_y - 0.13, mv.x0, mv.gate_y + 0.13)
stack(PGATE_X, mv.gate_y, M1, M4)
vertical(M4, PGATE_X, LINE["pgate"], mv.gate_y)
stack(PGATE_X, LINE["pgate"], M3, M4)
stack(VCC_X, mv.y0 - 0.95, M1, M5)
stack(VCC_X, BIAS_Y - 0.95, M4, M5)
vertical(M5, VCC_X, BIAS_Y - 0.95, mv.y0 - 0.95, 0.6)

# MSV: bias_en_n up a Metal4 lane to the gate, drains to RT's foot; RT's head up to the vb bar
BIAS_EN_N_X = mv.x0 + mv.width + 1.2
rect(M1, BIAS_EN_N_X - 0.2, msv.gate_y - 0.13, msv.x0, msv.gate_y + 0.13)
stack(BIAS_EN_N_X, msv.gate_y, M1, M4)
rt_mid = rt_x + SIZES["RT"]["w"] / 2
msv.bar(msv.drains(), mv.y0 + 1.0, x_to=rt_mid)
vertical(M2, rt_mid, rt_y - 0.45, mv.y0 + 1.2)
stack(rt_mid, rt_y - 0.25, M1, M2)
rt_top = rt_y + SIZES["RT"]["l"] + 0.25
stack(rt_mid, rt_top, M1, M3)
vertical(M3, rt_mid, rt_top, VB_Y, 0.6)

# CD: top plate up to the vb bar, bottom plate on VSS with QREP's emitter
rect(TM1, cd_x + CDW / 2 - 1.1, cd_y + CDL - 1.0, cd_x + CDW / 2 + 1.1, VB_Y)
stack(cd_x + CDW / 2, VB_Y, M3, TM1)
stack(QREP_X, QREP_Y, M2, M5)
rect(M5, -17.8, QREP_Y - 0.3, cd_x, QREP_Y + 0.3)
rect(M5, -17.8, 9.0, -17.2, QREP_Y + 0.3)

# QREP as a diode, RR from vb down to it
strap = QREP_X - 1.6
vertical(M1, strap, QREP_Y - 1.26, QREP_Y + 1.25)
rect(M1, strap, QREP_Y + 1.01, QREP_X, QREP_Y + 1.25)
rect(M1, rr_x + 0.02, QREP_Y - 1.26, QREP_X, QREP_Y - 1.02)
rr_top = rr_y + SIZES["RR"]["l"] + 0.25
stack(rr_x + 1.0, rr_top, M1, M3)
vertical(M3, rr_x + 1.0, rr_top, VB_Y, 0.6)

# BIAS MIRROR
mr = Mos("MR", -mos_width("MR") / 2, BIAS_Y)
md = Mos("MD", mr.x0 - 2.0 - mos_width("MD"), BIAS_Y)
mpu = Mos("MPU", md.x0 - 2.0 - mos_width("MPU"), BIAS_Y)
msw = Mos("MSW", mpu.x0 - 2.0 - mos_width("MSW"), BIAS_Y)
mpb = Mos("MPB", mr.x0 + mr.width + 2.0, BIAS_Y)
msense = Mos("MSENSE", mpb.x0 + mpb.width + 2.0, BIAS_Y)
mf = Mos("MF", msense.x0 + msense.width + 4.2, BIAS_Y)
moff = Mos("MOFF", mf.x0 + mf.width + 2.7, BIAS_Y)

# start-up pull-down beside MOFF
msink = Mos("MSINK", moff.x0 + moff.width + 3.0, BIAS_Y)
mstop = Mos("MSTOP", msink.x0 + msink.width + 2.0, BIAS_Y)
mkick = Mos("MKICK", mstop.x0 + mstop.width + 2.0, BIAS_Y)

# wells and taps
vcc_right = msense.x0 + msense.width
rect(NWELL, msw.x0 - 0.31, BIAS_Y - 1.71, vcc_right + 0.31, BIAS_Y + mr.height + 0.31)
rect(NWELL, mf.x0 - 0.31, BIAS_Y - 1.71, mf.x0 + mf.width + 0.31, BIAS_Y + mf.height + 0.31)
tap_row(mpu.x0 - 0.3, vcc_right, BIAS_Y, well=True)
tap_row(mf.x0, mf.x0 + mf.width, BIAS_Y, well=True)
tap_row(moff.x0 - 0.3, mkick.x0 + mkick.width + 0.3, BIAS_Y, well=False)
for device in (mpu, md, mr, mpb, msense, mf, moff, msink, mstop, mkick):
    device.tap_bar(device.sources())
rect(M1, mf.x0 - 0.9, BIAS_Y - 1.3, mf.x0, BIAS_Y - 0.6)

# bias lines
ckick_x = msink.x0
kick_plate_x = ckick_x + 3.0
horizontal(M3, LINE["bias_en"], mpu.x0 - 0.2, kick_plate_x)
rg_x = msw.x0 - 4.0
horizontal(M3, LINE["core_gate"], rg_x - 0.2, -3.3)
horizontal(M3, LINE["base"], 3.3, mf.x0 - 0.5)
horizontal(M3, LINE["pgate"], msw.x0 + msw.width - 0.1, mkick.x0 + 1.7)
horizontal(M3, LINE["bias_en_n"], msw.x0 + 0.3, moff.x0 + 0.6)
horizontal(M3, LINE["ref"], -0.3, moff.x0 + 1.6)
sense_x = msense.x0 + msense.width + 0.6
rk_x = mkick.x0 + mkick.width + 4.0
horizontal(M3, LINE["sense"], sense_x - 0.3, mstop.x0 + 0.8)
horizontal(M3, LINE["kick"], mstop.x0 + mstop.width + 0.3, rk_x + 0.3)


def up(x, y_from, line, width=0.4):
    """Metal2 from a device up to a bias line, with Via2 on the line."""
    vertical(M2, x, y_from - 0.2, LINE[line] + 0.2, width)
    cuts(1, x, LINE[line])


def lane(x, line):
    """Via3 from a bias line onto a Metal4 lane."""
    stack(x, LINE[line], M3, M4)


# MSW: bias_en_n on the gate, IREF at the drain, pgate at the sources
msw.gate_via(msw.x0 + 0.66)
up(msw.x0 + 0.66, msw.gate_y, "bias_en_n")
iref_x = msw.x0 - 1.5
msw.bar(msw.drains(), BIAS_Y + 5.0, x_from=iref_x)
stack(iref_x, BIAS_Y + 5.0, M2, M4)
msw.bar(msw.sources(), BIAS_Y + 1.0, x_to=msw.x0 + msw.width + 0.5)
up(msw.x0 + msw.width + 0.5, BIAS_Y + 1.0, "pgate")

# MPU: bias_en on the gate, pgate at the drain
mpu.gate_via(mpu.x0 + 0.4)
up(mpu.x0 + 0.4, mpu.gate_y, "bias_en")
mpu.bar(mpu.drains(), BIAS_Y + 0.5, x_to=mpu.x0 + 1.4)
up(mpu.x0 + 1.4, BIAS_Y + 0.5, "pgate")

# MD: diode on pgate
md.gate_via(md.x0 + 0.5)
up(md.x0 + 0.5, md.gate_y, "pgate")
md.bar(md.drains(), BIAS_Y + 5.0, x_to=md.x0 + md.width + 0.6)
up(md.x0 + md.width + 0.6, BIAS_Y + 5.0, "pgate")

# MR: pgate on the gate, ref at the drain
mr.gate_via(mr.x0 + 0.5)
up(mr.x0 + 0.5, mr.gate_y, "pgate")
mr.bar(mr.drains(), BIAS_Y + 5.0)
stack(0.0, BIAS_Y + 5.0, M2, M4)
lane(0.0, "ref")

# MPB: pgate on the gate, base at the drain
mpb.gate_via(mpb.x0 + 0.5)
up(mpb.x0 + 0.5, mpb.gate_y, "pgate")
mpb.bar(mpb.drains(), BIAS_Y + 5.0, x_to=mpb.x0 + mpb.width + 0.6)
up(mpb.x0 + mpb.width + 0.6, BIAS_Y + 5.0, "base")
lane(3.5, "base")

# MSENSE: pgate on the gate, sense at the drain
msense.gate_via(msense.x0 + 0.49)
up(msense.x0 + 0.49, msense.gate_y, "pgate")
msense.bar(msense.drains(), BIAS_Y + 2.0, x_to=sense_x)
up(sense_x, BIAS_Y + 2.0, "sense")

# MF: ref on the gate, base at the source and well, VSS at the drain
mf_gate_x = mf.x0 + mf.width / 2
stack(mf_gate_x, mf.gate_y, M1, M4)
vertical(M4, mf_gate_x, LINE["ref"] - 0.2, mf.gate_y + 0.2)
lane(mf_gate_x, "ref")
mf.bar(mf.drains(), BIAS_Y + 5.0, x_to=mf.x0 + mf.width + 1.2)
stack(mf.x0 + mf.width + 1.2, BIAS_Y + 5.0, M2, M5)
stack(mf.x0 - 0.7, BIAS_Y - 0.95, M1, M2)
up(mf.x0 - 0.7, BIAS_Y - 0.95, "base")

# bias_en_n up to MSV
lane(BIAS_EN_N_X, "bias_en_n")
vertical(M4, BIAS_EN_N_X, LINE["bias_en_n"], msv.gate_y)

# MOFF: bias_en_n on the gate, ref at the drain
moff.gate_via(moff.x0 + 0.4)
up(moff.x0 + 0.4, moff.gate_y, "bias_en_n")
moff.bar(moff.drains(), BIAS_Y + 0.5, x_to=moff.x0 + 1.4)
up(moff.x0 + 1.4, BIAS_Y + 0.5, "ref")
stack(moff.x0 + moff.width + 1.3, BIAS_Y - 0.95, M1, M5)
rect(M5, 17.2, BIAS_Y - 1.3, moff.x0 + moff.width + 1.7, BIAS_Y + 5.4)

# MSINK: diode on sense
sink_x = msink.drains()[0]
msink.bar(msink.drains(), BIAS_Y + 0.25)
msink.gate_via(sink_x)
up(sink_x, BIAS_Y + 0.25, "sense")

# MSTOP: sense on the gate, kick at the drain
mstop.gate_via(mstop.x0 + 0.5)
up(mstop.x0 + 0.5, mstop.gate_y, "sense")
mstop.bar(mstop.drains(), BIAS_Y + 5.0, x_to=mstop.x0 + mstop.width + 0.6)
up(mstop.x0 + mstop.width + 0.6, BIAS_Y + 5.0, "kick")

# MKICK: kick on the gate, pgate at the drain
mkick.gate_via(mkick.x0 + 0.4)
up(mkick.x0 + 0.4, mkick.gate_y, "kick")
mkick.bar(mkick.drains(), BIAS_Y + 0.5, x_to=mkick.x0 + 1.4)
up(mkick.x0 + 1.4, BIAS_Y + 0.5, "pgate")

# RKICK straight down from kick to VSS
rk_top = BIAS_Y + 12.0
rk_bottom = rk_top - SIZES["RKICK"]["l"] - 0.56
pcell("RKICK", rk_x - 0.25, rk_bottom + 0.28)
cuts(0, rk_x, rk_top)
up(rk_x, rk_top, "kick")
stack(rk_x, rk_bottom, M1, M5)
rect(M5, CCW / 2, rk_bottom - 0.4, rk_x + 0.4, rk_bottom + 0.4)

# CKICK under the start-up row, top plate to bias_en, bottom plate to kick
ckick_top = BIAS_Y - 3.6
pcell("CKICK", ckick_x, ckick_top - SIZES["CKICK"]["l"])
rect(TM1, kick_plate_x - 1.1, ckick_top - 1.0, kick_plate_x + 1.1, LINE["bias_en"])
stack(kick_plate_x, LINE["bias_en"], M3, TM1)
kick_x = mkick.x0 + mkick.width + 1.5
lane(kick_x, "kick")
vertical(M4, kick_x, BIAS_Y - 3.0, LINE["kick"])
stack(kick_x, BIAS_Y - 2.8, M4, M5)
rect(M5, kick_x - 0.4, ckick_top, kick_x + 0.4, BIAS_Y - 2.6)

# RG from core_en up to core_gate
rg_length = SIZES["RG"]["l"]
pcell("RG", rg_x - 0.25, BIAS_Y + 1.0)
cuts(0, rg_x, BIAS_Y + 1.0 + rg_length + 0.28)
up(rg_x, BIAS_Y + 1.0 + rg_length + 0.28, "core_gate")
stack(rg_x, BIAS_Y + 0.72, M1, M4)

# CC under the mirror, top plate to ref, bottom plate on VSS
pcell("CC", -CCW / 2, cc_top - CCL)
rect(TM1, -1.1, cc_top - 1.0, 1.1, BIAS_Y - 0.6)
stack(0.0, BIAS_Y - 1.6, M4, TM1)
for sign in (-1, 1):
    rect(M5, sign * (CCW / 2), BIAS_Y - 5.0, sign * 17.8, BIAS_Y - 3.5)
rect(M5, 4.0, BOTTOM, 7.0, cc_top - CCL)

# PINS
# Network side on the top edge, bias side on the bottom edge.
pin("vb", M3, -0.3, TOP - 1.0, 0.3, TOP)
rect(M3, -0.3, VB_Y, 0.3, TOP)
for sign, element in ((-1, "a"), (1, "b")):
    for side, u in COLLECTOR_U.items():
        pin("c%s_%s" % (element, side), M2, sign * (u - 0.5), TOP - 1.0, sign * (u + 0.5), TOP)
    pin("f%s_p" % element, TM1, sign * (CAPS["C1"] + CE - 2.07), TOP - 2.0, sign * (CAPS["C1"] + CE - 0.07), TOP)
    pin("f%s_n" % element, TM1, sign * (CAPS["C2"] + CE - 2.07), TOP - 2.0, sign * (CAPS["C2"] + CE - 0.07), TOP)

BOTTOM_LANES = {
    "core_en": (rg_x, BIAS_Y + 0.72),
    "IREF": (iref_x, BIAS_Y + 5.0),
    "bias_en_n": (mpu.x0 - 1.6, LINE["bias_en_n"]),
    "bias_en": (md.x0 - 1.1, LINE["bias_en"]),
    "pgate": (md.x0 + 1.4, LINE["pgate"]),
}
for name, (x, y) in BOTTOM_LANES.items():
    if name in ("bias_en_n", "bias_en", "pgate"):
        lane(x, name)
    vertical(M4, x, BOTTOM, y + 0.2)
    pin(name, M4, x - 0.2, BOTTOM, x + 0.2, BOTTOM + 1.0)
stack(9.0, BIAS_Y - 0.95, M1, M4)
vertical(M4, 9.0, BOTTOM, BIAS_Y - 0.75)
pin("VCC", M4, 8.8, BOTTOM, 9.2, BOTTOM + 1.0)
pin("VSS", M5, 4.0, BOTTOM, 7.0, BOTTOM + 1.0)

os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
layout.write(OUT)
box = top.dbbox()
print("wrote %s: %.2f x %.2f um" % (OUT, box.width(), box.height()))

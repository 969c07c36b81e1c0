import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# DEVICE SIZES
# Sizes in um as in the schematic. A long rppd is drawn as straight segments in series, and a
# large MOS as parallel parts, which LVS merges back. A switched bank cap is given by its area and
# drawn as unit squares, the last one sized to make up the area.
SIZES = {
    "Mn": dict(w=100, l=0.13, ng=26),
    "Mp": dict(w=90, l=0.13, ng=18),
    "Mrep_cg": dict(w=7.69, l=0.13, ng=2),
    "Rbn": dict(w=4.8, l=6.7),
    "Rbp": dict(w=4.8, l=6.7),
    "Rrep": dict(w=4.8, l=6.7, count=13),
    "Rfn": dict(w=0.5, l=39, segments=1),
    "Rfp": dict(w=0.5, l=129, segments=5),
    "Rdn": dict(w=0.5, l=288, segments=12),
    "Cbn": dict(w=40, l=40),
    "Cbp": dict(w=40, l=40),
    "Cxp": dict(w=70, l=70, count=1),
    "Msw": dict(w=120, l=0.13, ng=24, parts=1),
    "Rsw": dict(w=0.5, l=78, segments=4),
    "Rbank": dict(w=0.5, l=97, segments=4),
    "Cn_fix": dict(w=8, l=8),
    "Cp_fix": dict(w=10, l=10),
    "Cn_sw": dict(area=40 * 40 + 20 * 20),
    "Cp_sw": dict(area=2 * 40 * 40),
    "bank": dict(unit=20, columns=3),
    "MN": dict(w=37.5, l=0.13, ng=15),
    "MP": dict(w=24, l=0.13, ng=6),
    "cs_units": 4,
    "Mrep_cs": dict(w=2.5, l=0.13, ng=1),
    "Rgn": dict(w=0.5, l=194, segments=8),
    "Rgp": dict(w=0.5, l=97, segments=4),
    "Rgd": dict(w=0.5, l=291, segments=12),
}

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0), "nwell": (31, 0),
    "m1": (8, 0), "via1": (19, 0), "m2": (10, 0), "via2": (29, 0), "m3": (30, 0), "via3": (49, 0),
    "m4": (50, 0), "via4": (66, 0), "m5": (67, 0), "topvia1": (125, 0), "tm1": (126, 0),
    "topvia2": (133, 0), "tm2": (134, 0),
}
METALS = ["m1", "m2", "m3", "m4", "m5", "tm1", "tm2"]
CUTS = {  # cut layer, size, space, enclosure by the lower metal, by the upper metal
    "m1": ("via1", 0.19, 0.29, 0.05, 0.05),
    "m2": ("via2", 0.19, 0.29, 0.05, 0.05),
    "m3": ("via3", 0.19, 0.29, 0.05, 0.05),
    "m4": ("via4", 0.19, 0.29, 0.05, 0.05),
    "m5": ("topvia1", 0.42, 0.42, 0.10, 0.42),
    "tm1": ("topvia2", 0.9, 1.06, 0.5, 0.5),
}

technology = db.Technology()
technology.load(os.path.join(KIT, "tech", "sg13g2.lyt"))
db.Technology.register_technology(technology)
layout = db.Layout()
layout.technology_name = technology.name
layout.dbu = 0.001
top = layout.create_cell("lnta_core")


def grid(value):
    return int(round(value * 200)) * 5


def rect(layer, x1, y1, x2, y2):
    box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)
    return box


def label(layer, text, x, y):
    number = LAYERS[layer][0]
    top.shapes(layout.layer(number, 25)).insert(db.Text(text, db.Trans(grid(x), grid(y))))


def cuts(lower, x1, y1, x2, y2, side=None):
    """Fill a rectangle with cuts from lower to the metal above, and draw both metals.

    side narrows the enclosure across x, where the metal runs on in y (a Metal1 stripe).
    """
    cut, size, space, enclosure, upper_enclosure = CUTS[lower]
    upper = METALS[METALS.index(lower) + 1]
    x1, x2, y1, y2 = min(x1, x2), max(x1, x2), min(y1, y2), max(y1, y2)
    counts = []
    for extent, enclosure in ((x2 - x1, side if side is not None else enclosure), (y2 - y1, enclosure)):
        if extent - 2 * upper_enclosure >= size:
            enclosure = max(enclosure, upper_enclosure)
        room = extent - 2 * enclosure
        if room < size - 1e-6:
            raise ValueError(f"{cut} does not fit in {x1:.3f},{y1:.3f} {x2:.3f},{y2:.3f}")
        counts.append(max(1, int((room + space + 1e-6) // (size + space))))
    width = [n * size + (n - 1) * space for n in counts]
    left, bottom = (x1 + x2 - width[0]) / 2, (y1 + y2 - width[1]) / 2
    left, bottom = grid(left) / 1000, grid(bottom) / 1000
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cut, x, y, x + size, y + size)
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)
    if upper == "tm1":
        rect("tm1", left - upper_enclosure, bottom - upper_enclosure,
             left + width[0] + upper_enclosure, bottom + width[1] + upper_enclosure)


def stack(lower, upper, x1, y1, x2, y2):
    for layer in METALS[METALS.index(lower):METALS.index(upper)]:
        cuts(layer, x1, y1, x2, y2)


def place(name, params, x, y, rotation=0):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, grid(x), grid(y))))
    return cell


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.bbox() for box in region.merged().each()), key=lambda box: (box.left, box.bottom))


def um(value):
    return value / 1000


# DEVICES

class Mos:
    """One PCell transistor with its diffusions strapped on Metal2 and its gates on a Metal1 strap.

    Even diffusion stripes go to the lower strap and odd ones to the upper strap, unless swapped.
    """

    def __init__(self, kind, w, l, ng, x, y, gate="top", tie=None, extend=(0, 0), extend_upper=None, swap=False):
        cell = place(kind, dict(w=f"{w}u", l=f"{l}u", ng=ng), x, y)
        active = shapes_of(cell, "activ")[0]
        self.finger = um(active.height())
        self.x1, self.x2 = x + um(active.left), x + um(active.right)
        self.y1, self.y2 = y, y + self.finger
        stripes = [x + um(box.center().x) for box in shapes_of(cell, "m1")]
        gates = [(x + um(box.left), x + um(box.right)) for box in shapes_of(cell, "gatpoly")]
        half = um(grid(self.finger / 2))
        lower = (y + 0.05, y + half - 0.15)
        upper = (y + half + 0.15, y + self.finger - 0.05)
        for index, stripe in enumerate(stripes):
            side = upper if (index % 2 == 1) != swap else lower
            if tie is not None:
                side = lower if tie == "lower" else upper
            cuts("m1", stripe - 0.105, side[0], stripe + 0.105, side[1], side=0.01)
        extend_upper = extend if extend_upper is None else extend_upper
        if tie != "upper":
            self.lower = rect("m2", self.x1 - extend[0], lower[0], self.x2 + extend[1], lower[1])
        if tie != "lower":
            self.upper = rect("m2", self.x1 - extend_upper[0], upper[0], self.x2 + extend_upper[1], upper[1])
        self.lower_y, self.upper_y = lower, upper

        # GATE STRAP
        g1, g2 = gates[0][0], gates[-1][1]
        if gate == "top":
            poly, contact, metal = (self.y2 + 0.10, self.y2 + 0.55), (self.y2 + 0.25, self.y2 + 0.41), (self.y2 + 0.20, self.y2 + 0.50)
        else:
            poly, contact, metal = (self.y1 - 0.55, self.y1 - 0.10), (self.y1 - 0.41, self.y1 - 0.25), (self.y1 - 0.50, self.y1 - 0.20)
        rect("gatpoly", g1 - 0.1, poly[0], g2 + 0.1, poly[1])
        count = max(1, int((g2 - g1 + 0.2 - 0.14 + 0.2) // 0.36))
        start = (g1 + g2) / 2 - (count * 0.36 - 0.2) / 2
        for i in range(count):
            rect("cont", start + i * 0.36, contact[0], start + i * 0.36 + 0.16, contact[1])
        metal_left = stripes[0] - 0.08 if tie is not None else start - 0.05
        metal_right = max(start + count * 0.36 - 0.2 + 0.05, metal_left + 0.45)
        self.gate = rect("m1", metal_left, metal[0], metal_right, metal[1])
        self.gate_y = metal
        if tie is not None:
            # A dummy's gate is tied to its first stripe, so it is a shorted device.
            edge = self.y2 if gate == "top" else self.y1
            rect("m1", stripes[0] - 0.08, edge, stripes[0] + 0.08, metal[0] if gate == "top" else metal[1])
        self.gate_vias = []
        if tie is None:
            for i in range(0, count, 3):
                xc = start + i * 0.36 + 0.08
                self.gate_vias.append((xc - 0.145, metal[0], xc + 0.145, metal[1]))

    def connect_gate(self):
        for box in self.gate_vias:
            cuts("m1", *box)


class Resistor:
    """An rppd drawn as straight segments in series, with start and end its free heads on Metal1."""

    def __init__(self, w, l, segments, x, y, horizontal=False, pitch=0.3, first_joint="far"):
        lengths = [round(l / segments, 2)] * (segments - 1)
        lengths.append(round(l - sum(lengths), 3))
        self.heads = []
        step = w + pitch
        for index, length in enumerate(lengths):
            if horizontal:
                place("rppd", dict(w=f"{w}u", l=f"{length}u", b=0), x + length, y + index * step, rotation=1)
                near = (x - 0.43, y + index * step + 0.02, x - 0.13, y + index * step + w - 0.02)
                far = (x + length + 0.13, y + index * step + 0.02, x + length + 0.43, y + index * step + w - 0.02)
            else:
                place("rppd", dict(w=f"{w}u", l=f"{length}u", b=0), x + index * step, y)
                near = (x + index * step + 0.02, y - 0.43, x + index * step + w - 0.02, y - 0.13)
                far = (x + index * step + 0.02, y + length + 0.13, x + index * step + w - 0.02, y + length + 0.43)
            self.heads.append((near, far))
        flip = first_joint != "far"
        for index in range(segments - 1):
            end = 1 if (index % 2 == 0) != flip else 0
            a, b = self.heads[index][end], self.heads[index + 1][end]
            rect("m1", min(a[0], b[0]), min(a[1], b[1]), max(a[2], b[2]), max(a[3], b[3]))
        self.start = self.heads[0][1 if flip else 0]
        self.end = self.heads[-1][(1 if segments % 2 == 1 else 0) != flip]


def mim(w, l, x, y):
    place("cmim", dict(w=f"{w}u", l=f"{l}u"), x, y)
    return (x, y, x + w, y + l)


def top_plate(box, region=None):
    """Reach a MIM top plate from TopMetal2. TopMetal1 may not cross the MIM edge, so the plate is
    only ever contacted from above."""
    x1, y1, x2, y2 = box[0] + 0.55, box[1] + 0.55, box[2] - 0.55, box[3] - 0.55
    if region:
        x1, y1, x2, y2 = max(x1, region[0]), max(y1, region[1]), min(x2, region[2]), min(y2, region[3])
    cuts("tm1", x1, y1, x2, y2)


def tap(kind, x, y, w, l):
    place(kind, dict(w=f"{w}u", l=f"{l}u"), x, y)


def span(fingers):
    return fingers * 0.51 + 0.3


S = SIZES
TRUNK = (120.0, 124.8)  # rf_in on TopMetal1 and TopMetal2

# CG DEVICES
# Mn sits on the trunk side of the cg_rf strap and Mp above it, each with its Rb beside the trunk.
# Both gate straps face away from the rf_in strap, which keeps vbn, held by Cbn, off the input.
y_mn = 11.0
x_cg = TRUNK[0] - 12 - span(S["Mn"]["ng"])
mn = Mos("nmos", S["Mn"]["w"], S["Mn"]["l"], S["Mn"]["ng"], x_cg, y_mn, gate="top",
         extend=(0, TRUNK[1] - x_cg - span(S["Mn"]["ng"])), extend_upper=(0, 0))
mn.connect_gate()
stack("m2", "tm1", TRUNK[0] + 0.5, mn.lower_y[0] - 0.5, TRUNK[1] - 0.5, mn.lower_y[1] + 0.5)

y_mp = mn.y2 + 3.9
mp = Mos("pmos", S["Mp"]["w"], S["Mp"]["l"], S["Mp"]["ng"], x_cg, y_mp, gate="top", swap=True,
         extend=(0, 0), extend_upper=(0, TRUNK[0] - 4 - x_cg - span(S["Mp"]["ng"])))
mp.connect_gate()

axis = (mn.y2 + mp.y1) / 2
for x in [x_cg + 1 + 3 * i for i in range(int((mp.x2 - x_cg - 1.6) // 3) + 1)]:
    rect("m3", x, mn.upper_y[0], x + 0.6, mp.lower_y[1])
    cuts("m2", x, mn.upper_y[0], x + 0.6, mn.upper_y[1])
    cuts("m2", x, mp.lower_y[0], x + 0.6, mp.lower_y[1])
    cuts("m3", x, axis - 0.6, x + 0.6, axis + 0.6)
rect("m4", 28.0, axis - 0.6, mp.x2, axis + 0.6)
label("m4", "cg_rf", 60, axis)

# Rbn and Rbp, mirrored
x_rb = TRUNK[0] - 6.5
rbn = Resistor(S["Rbn"]["w"], S["Rbn"]["l"], 1, x_rb, 2.5)
rect("m1", rbn.start[0], 0.5, rbn.start[2], rbn.start[3])
rect("m1", x_rb + 1.5, rbn.end[1], x_rb + 2.5, mn.lower_y[1])
cuts("m1", x_rb + 1.5, mn.lower_y[0], x_rb + 2.5, mn.lower_y[1])
rbp = Resistor(S["Rbp"]["w"], S["Rbp"]["l"], 1, x_rb, 2 * axis - 2.5 - S["Rbp"]["l"])
rect("m1", x_rb + 1.5, mp.upper_y[0], x_rb + 2.5, rbp.start[3])
cuts("m1", x_rb + 1.5, mp.upper_y[0], x_rb + 2.5, mp.upper_y[1])

# CG SUPPLY RAIL
y_vdd = 2 * axis - 1
rect("m1", -3, y_vdd, 130, y_vdd + 1)
rect("m2", -3, y_vdd + 0.05, 130, y_vdd + 0.95)
for x in range(-2, 126, 4):
    cuts("m1", x, y_vdd + 0.2, x + 2, y_vdd + 0.8)
rect("m1", rbp.end[0], rbp.end[1], rbp.end[2], y_vdd + 0.5)
label("m2", "vdd", 1, y_vdd + 0.5)

y_ntap = mp.gate_y[1] + 0.9
tap("ntap1", mp.x1, y_ntap, mp.x2 - mp.x1, 1)
rect("nwell", mp.x1 - 0.6, y_mp - 0.6, mp.x2 + 0.6, y_ntap + 1.4)
rect("m2", mp.x1 + 0.3, y_ntap + 0.1, mp.x2 - 0.3, y_ntap + 0.9)
for x in [mp.x1 + 1 + 4 * i for i in range(int((mp.x2 - mp.x1 - 2) // 4) + 1)]:
    cuts("m1", x, y_ntap + 0.2, x + 0.6, y_ntap + 0.8)
    rect("m3", x, y_ntap + 0.2, x + 0.6, y_vdd + 0.9)
    cuts("m2", x, y_ntap + 0.2, x + 0.6, y_ntap + 0.8)
    cuts("m2", x, y_vdd + 0.1, x + 0.6, y_vdd + 0.9)

# XP CAPS
x_xp = mp.x2 + 1.2
stack("m2", "m5", x_xp, mp.upper_y[0], x_xp + 3.0, mp.upper_y[1])
cxp = []
y = y_vdd + 7.0
for index in range(S["Cxp"]["count"]):
    cxp.append(mim(S["Cxp"]["w"], S["Cxp"]["l"], TRUNK[0] - 1.5 - S["Cxp"]["w"], y))
    y += S["Cxp"]["l"] + 1.0
rect("m5", x_xp, mp.upper_y[0], x_xp + 3.0, cxp[0][1])
rect("m5", cxp[0][0] - 0.6, cxp[0][1] - 0.6, cxp[-1][2] + 0.6, cxp[-1][3] + 0.6)
label("m5", "xp", x_xp + 1.5, y_vdd - 2)

# TopMetal2 over a plate is combed, because a solid sheet would need slits.
x_cxp_tm2 = cxp[0][0] + 4.0
for box in cxp:
    for y in [box[1] + 2 + 8 * i for i in range(int((box[3] - box[1] - 4) // 8) + 1)]:
        top_plate(box, (x_cxp_tm2, y, box[2], y + 4))
        rect("tm2", x_cxp_tm2, y, TRUNK[0] + 1, y + 4)

# VBN BIAS
# The replica string is drawn as Rrep segments side by side; its top end feeds the replica source.
rrep = Resistor(S["Rrep"]["w"], S["Rrep"]["l"] * S["Rrep"]["count"], S["Rrep"]["count"], 0, 2.5, first_joint="near")
rect("m1", rrep.end[0], 0.5, rrep.end[2], rrep.end[3])
mrep = Mos("nmos", S["Mrep_cg"]["w"], S["Mrep_cg"]["l"], S["Mrep_cg"]["ng"], 1.5, y_mn, gate="top",
           extend=(1.5, 0), extend_upper=(0, 0))
rect("m1", 0.2, rrep.start[1], 0.9, mrep.lower_y[1])
cuts("m1", 0.2, mrep.lower_y[0], 0.9, mrep.lower_y[1])
rect("m2", mrep.x1, mrep.upper_y[0], mrep.x2, mrep.gate_y[1])
mrep.connect_gate()
label("m2", "ib_cg", mrep.x1 + 0.5, mrep.gate_y[0] + 0.15)

rfn = Resistor(S["Rfn"]["w"], S["Rfn"]["l"], S["Rfn"]["segments"], 6.0, 15.0, horizontal=True)
rect("m1", mrep.gate.left / 1000, mrep.gate_y[0], rfn.start[2], rfn.start[3])
x_vbn = rfn.end[0]
rect("m1", x_vbn, mn.gate_y[0], rfn.end[2] + 0.2, rfn.end[3])
cuts("m1", x_vbn, mn.gate_y[0], rfn.end[2] + 0.2, mn.gate_y[1])

y_cbp = y_vdd + 6.0
cbp = mim(S["Cbp"]["w"], S["Cbp"]["l"], 2.0, y_cbp)
cbn = mim(S["Cbn"]["w"], S["Cbn"]["l"], 2.0, cbp[3] + 2.0)
x_vbn_tm2 = cbn[2] + 0.5
rect("m2", cbn[2] + 0.5, mn.gate_y[0], mn.x2, mn.gate_y[1])
label("m2", "vbn", 60, (mn.gate_y[0] + mn.gate_y[1]) / 2)
y_vbn_stack = mn.y1 - 0.5
rect("m2", x_vbn_tm2, y_vbn_stack, x_vbn_tm2 + 2.2, mn.gate_y[1])
stack("m2", "tm2", x_vbn_tm2, y_vbn_stack, x_vbn_tm2 + 2.2, y_vbn_stack + 2.2)
rect("tm2", x_vbn_tm2, y_vbn_stack, x_vbn_tm2 + 2.2, (cbn[1] + cbn[3]) / 2 + 2.2)
middle = (cbn[0] + cbn[2]) / 2
rect("tm2", middle - 2.2, (cbn[1] + cbn[3]) / 2 - 2.2, x_vbn_tm2 + 2.2, (cbn[1] + cbn[3]) / 2 + 2.2)
top_plate(cbn, (middle - 2.2, cbn[1] + 2, middle + 2.2, cbn[3] - 2))
stack("m2", "m5", -2.5, 0.05, -0.5, 0.95)
rect("m5", -2.5, 0.05, -0.5, cbn[3])
rect("m5", -2.5, cbn[1] + 2, cbn[0], cbn[3] - 2)

# VBP BIAS
rdn = Resistor(S["Rdn"]["w"], S["Rdn"]["l"], S["Rdn"]["segments"], 1.5, 16.8, horizontal=True)
rect("m1", -2.5, rdn.start[1], rdn.start[2], rdn.start[3])
rect("m1", -2.5, 0.5, -1.5, rdn.start[3])
rect("m1", 0.4, rdn.end[1], rdn.end[2], rdn.end[3])
rect("m1", 0.4, mp.gate_y[0], 0.85, rdn.end[3])
cuts("m1", 0.4, mp.gate_y[0], 0.85, mp.gate_y[1])
rect("m2", 0.4, mp.gate_y[0], mp.x2, mp.gate_y[1])
label("m2", "vbp", 60, (mp.gate_y[0] + mp.gate_y[1]) / 2)

rfp = Resistor(S["Rfp"]["w"], S["Rfp"]["l"], S["Rfp"]["segments"], 30.0, 20.0, horizontal=True)
stack("m1", "m4", 28.0, rfp.start[1] - 0.5, 29.6, rfp.start[3])
rect("m1", 28.0, rfp.start[1], rfp.start[2], rfp.start[3])
rect("m3", 28.0, axis - 0.6, 28.8, rfp.start[3])
cuts("m3", 28.0, axis - 0.6, 28.8, axis + 0.6)
cuts("m1", *rfp.end)
rect("m2", rfp.end[0], mp.gate_y[0], rfp.end[2], rfp.end[3])

middle = (cbp[0] + cbp[2]) / 2
rect("m3", middle - 0.4, mp.gate_y[0], middle + 0.4, y_vdd + 2.6)
cuts("m2", middle - 0.4, mp.gate_y[0], middle + 0.4, mp.gate_y[1] + 0.2)
stack("m3", "tm2", middle - 1.1, y_vdd + 2.0, middle + 1.1, y_vdd + 4.2)
rect("tm2", middle - 2.2, y_vdd + 2.0, middle + 2.2, cbp[3] - 2)
top_plate(cbp, (middle - 2.2, cbp[1] + 2, middle + 2.2, cbp[3] - 2))
for x in (6.0, 30.0):
    stack("m2", "m5", x, y_vdd + 0.05, x + 4, y_vdd + 0.95)
    rect("m5", x, y_vdd + 0.05, x + 4, cbp[1])

# CS ROWS
# Every row holds the four units with a shorted dummy at both ends. Rows are listed bottom up with
# the nets of their lower strap, upper strap and gate bus, so a cascode row slots in between, and
# facing straps of neighbouring rows are joined on Metal3.
X_CS = 134.0
X_TIE = X_CS - 2.5  # supply ties of the CS rows
CS_PITCH = max(span(S[name]["ng"]) for name in ("MN", "MP")) + 1.45
CS_ROWS = [
    dict(name="MN", kind="nmos", gate="bottom", nets=("vss", "cs_rf", "gn")),
    dict(name="MP", kind="pmos", gate="top", nets=("cs_rf", "vdd", "gp")),
]
row_of = {}
y = 3.5
for number, row in enumerate(CS_ROWS):
    size = S[row["name"]]
    if number:
        below = CS_ROWS[number - 1]
        assert below["nets"][1] == row["nets"][0], "facing straps of neighbouring rows must share a net"
        y = below["units"][0].y2 + 3.0 + 0.9 * (below["gate"] == "top") + 0.9 * (row["gate"] == "bottom")
    tie = "lower" if number < len(CS_ROWS) - 1 else "upper"
    offset = (span(S["MN"]["ng"]) - span(size["ng"])) / 2
    units = []
    for index in range(S["cs_units"]):
        units.append(Mos(row["kind"], size["w"], size["l"], size["ng"], X_CS + 2.0 + offset + index * CS_PITCH, y,
                         gate=row["gate"], extend=((CS_PITCH - span(size["ng"])) / 2 + 0.05,) * 2))
    x_dummy = units[0].x1 - 0.7 - span(2)
    reach = x_dummy - X_TIE if number in (0, len(CS_ROWS) - 1) else 0.8
    dummy_w = 2 * size["w"] / size["ng"]
    left = Mos(row["kind"], dummy_w, size["l"], 2, x_dummy, y, gate=row["gate"],
               tie=tie, extend=(reach, 0.8))
    right = Mos(row["kind"], dummy_w, size["l"], 2, units[-1].x2 + 0.7, y, gate=row["gate"],
                tie=tie, extend=(0.8, 0.8))
    row.update(units=units, left=left, right=right, y=y)
    row_of[row["name"]] = row

    # GATE BUS
    bus = units[0].gate_y
    rect("m2", left.x1, bus[0], right.x2 + 0.8, bus[1])
    for index, unit in enumerate(units):
        unit.connect_gate()
    label("m2", row["nets"][2], left.x1 + 0.5, (bus[0] + bus[1]) / 2)

    # JOIN TO THE ROW BELOW
    if number:
        below = CS_ROWS[number - 1]
        y_gap = (below["units"][0].y2 + units[0].y1) / 2
        for unit in below["units"]:
            for x in [unit.x1 + 1.0 + 3.0 * i for i in range(int((unit.x2 - unit.x1 - 1.6) // 3.0) + 1)]:
                rect("m3", x, below["units"][0].upper_y[0], x + 0.6, units[0].lower_y[1])
                cuts("m2", x, below["units"][0].upper_y[0], x + 0.6, below["units"][0].upper_y[1])
                cuts("m2", x, units[0].lower_y[0], x + 0.6, units[0].lower_y[1])
                if row["nets"][0] == "cs_rf":
                    cuts("m3", x, y_gap - 0.6, x + 0.6, y_gap + 0.6)
        if row["nets"][0] == "cs_rf":
            y_csrf = y_gap

bottom_row, top_row = CS_ROWS[0], CS_ROWS[-1]
mn_row, mp_row = row_of["MN"], row_of["MP"]
cs_left = min(row["left"].x1 for row in CS_ROWS)
cs_right = max(row["right"].x2 for row in CS_ROWS)
label("m4", "cs_rf", cs_left + 1, y_csrf)

# CS SUPPLIES
y_cs_ntap = top_row["units"][0].gate_y[1] + 0.9
tap("ntap1", X_TIE, y_cs_ntap, cs_right - X_TIE, 1)
y_well = min(row["y"] for row in CS_ROWS if row["kind"] == "pmos")
rect("nwell", X_TIE - 0.6, y_well - 0.6, cs_right + 0.6, y_cs_ntap + 1.4)
rect("m2", 128.0, y_cs_ntap + 0.1, cs_right - 0.3, y_cs_ntap + 0.9)
for x in [X_TIE + 1 + 4 * i for i in range(int((cs_right - X_TIE - 2) // 4) + 1)]:
    cuts("m1", x, y_cs_ntap + 0.2, x + 0.6, y_cs_ntap + 0.8)
rect("m3", X_TIE, 0.1, X_TIE + 0.6, bottom_row["left"].lower_y[1])
cuts("m2", X_TIE, 0.1, X_TIE + 0.6, 0.9)
cuts("m2", X_TIE, bottom_row["left"].lower_y[0], X_TIE + 0.6, bottom_row["left"].lower_y[1])
rect("m3", X_TIE, top_row["left"].upper_y[0], X_TIE + 0.6, y_cs_ntap + 0.9)
cuts("m2", X_TIE, top_row["left"].upper_y[0], X_TIE + 0.6, top_row["left"].upper_y[1])
cuts("m2", X_TIE, y_cs_ntap + 0.1, X_TIE + 0.6, y_cs_ntap + 0.9)
rect("m3", 128.0, y_cs_ntap + 0.1, 128.8, y_vdd + 0.95)
cuts("m2", 128.0, y_cs_ntap + 0.1, 128.8, y_cs_ntap + 0.9)
cuts("m2", 128.0, y_vdd + 0.05, 128.8, y_vdd + 0.95)

BANK_UNIT, BANK_COLUMNS, GAP, CHANNEL = S["bank"]["unit"], S["bank"]["columns"], 4.0, 6.0
X_BANK = 136.0


def bank_squares(area):
    count = max(1, round(area / BANK_UNIT ** 2))
    return [BANK_UNIT] * (count - 1) + [round(math.sqrt(area - (count - 1) * BANK_UNIT ** 2), 2)]


squares = {"p": bank_squares(S["Cp_sw"]["area"]), "n": bank_squares(S["Cn_sw"]["area"])}
pitch = max(BANK_UNIT, *squares["p"], *squares["n"]) + GAP
bank_right = X_BANK + BANK_COLUMNS * pitch - GAP

# RANGE SWITCH
# Drain strap on rf_in runs left into the trunk, source strap rises to the bank bar on TopMetal1.
y_sw = y_cs_ntap + 4.6
sw_parts = []
size = S["Msw"]
part_w, part_ng = size["w"] / size["parts"], size["ng"] // size["parts"]
for index in range(size["parts"]):
    x = X_CS + index * (span(part_ng) + 1.0)
    sw_parts.append(Mos("nmos", part_w, size["l"], part_ng, x, y_sw, gate="bottom",
                        extend=(x - TRUNK[0] if index == 0 else 0.6, 0.6), extend_upper=(0.6, 0.6)))
for part in sw_parts:
    part.connect_gate()
sw_left, sw_right = sw_parts[0].x1, sw_parts[-1].x2
rect("m2", sw_left, sw_parts[0].gate_y[0], bank_right + 6.0, sw_parts[0].gate_y[1])
label("m2", "vsw", sw_left + 1, sum(sw_parts[0].gate_y) / 2)
stack("m2", "tm1", TRUNK[0] + 0.3, sw_parts[0].lower_y[0] - 0.6, TRUNK[1] - 0.3, sw_parts[0].lower_y[1] + 0.1)

y_bar = (y_sw + 6.0, y_sw + 8.0)
rect("tm1", X_CS - 4.0, y_bar[0], bank_right + 2.0, y_bar[1])
label("tm1", "bank", X_CS, sum(y_bar) / 2)
for x in [sw_left + 0.5 + 6.0 * i for i in range(int((sw_right - sw_left - 2.5) // 6.0) + 1)]:
    stack("m2", "tm1", x, sw_parts[0].upper_y[0], x + 2.0, sw_parts[0].upper_y[1] + 0.6)
    rect("tm1", x, sw_parts[0].upper_y[0], x + 2.0, y_bar[1])

# COUPLING BANK
# Unit MIMs in BANK_COLUMNS columns. The PMOS-gate part fills the lower rows and the NMOS-gate
# part the upper rows, each with its fixed cap in the middle column beside the rf_in channel
# between them. Bottom plates stay on the gate side.
Y_BANK = y_bar[1] + 3.0
middle = BANK_COLUMNS // 2
p_rows = math.ceil((len(squares["p"]) + 1) / BANK_COLUMNS)
n_rows = math.ceil((len(squares["n"]) + 1) / BANK_COLUMNS)
fixed = {(p_rows - 1, middle): "Cp_fix", (p_rows, middle): "Cn_fix"}


def slot(row, column):
    return X_BANK + column * pitch, Y_BANK + row * pitch + (CHANNEL - GAP) * (row >= p_rows)


def centred(w, l, row, column):
    x, y = slot(row, column)
    side = pitch - GAP
    return mim(w, l, x + (side - w) / 2, y + (side - l) / 2)


caps = {}
for key, name in fixed.items():
    caps[key] = ("fixed", centred(S[name]["w"], S[name]["l"], *key), "p" if key[0] < p_rows else "n")
order = {"p": [(row, column) for row in range(p_rows) for column in range(BANK_COLUMNS)],
         "n": [(row, column) for row in range(p_rows, p_rows + n_rows) for column in range(BANK_COLUMNS)]}
for side in ("p", "n"):
    free = [key for key in order[side] if key not in fixed]
    for key, size in zip(free, squares[side]):
        caps[key] = ("switched", centred(size, size, *key), side)

# bottom plates, joined to the right and upward within each part
# The joins are narrow straps, because Metal5 between the plates adds to their substrate capacitance.
for (row, column), (kind, box, side) in caps.items():
    rect("m5", box[0] - 0.6, box[1] - 0.6, box[2] + 0.6, box[3] + 0.6)
    for other in ((row, column + 1), (row + 1, column)):
        if other in caps and caps[other][2] == side:
            near = caps[other][1]
            if other[0] == row:
                y = (max(box[1], near[1]) + min(box[3], near[3])) / 2
                rect("m5", box[2], y - 1.5, near[0], y + 1.5)
            else:
                x = (max(box[0], near[0]) + min(box[2], near[2])) / 2
                rect("m5", x - 1.5, box[3], x + 1.5, near[1])
y_p_top = max(box[3] for kind, box, side in caps.values() if side == "p")
y_n_bottom = min(box[1] for kind, box, side in caps.values() if side == "n")
y_n_top = max(box[3] for kind, box, side in caps.values() if side == "n")
label("m5", "gp", caps[0, 0][1][0], caps[0, 0][1][1])

# bank straps on TopMetal2 run up each column and across every row but the two beside the channel
columns = [slot(0, column)[0] + (pitch - GAP) / 2 for column in range(BANK_COLUMNS)]
for column, x in enumerate(columns):
    rows = sorted(row for (row, other), (kind, box, side) in caps.items() if other == column and kind == "switched")
    for row in rows:
        top_plate(caps[row, column][1], (x - 2.0, 0, x + 2.0, 1e9))
    runs, run = [], [rows[0]]
    for row in rows[1:]:
        if row == run[-1] + 1:
            run.append(row)
        else:
            runs.append(run)
            run = [row]
    runs.append(run)
    for run in runs:
        y1 = caps[run[0], column][1][1] + 1 if run[0] else y_bar[0]
        rect("tm2", x - 2.0, y1, x + 2.0, caps[run[-1], column][1][3] - 1)
    cuts("tm1", x - 2.0, y_bar[0], x + 2.0, y_bar[1])
for row in range(p_rows + n_rows):
    used = [column for column in range(BANK_COLUMNS) if caps.get((row, column), ("",))[0] == "switched"]
    if row not in (p_rows - 1, p_rows) and len(used) > 1:
        y_row = (caps[row, used[0]][1][1] + caps[row, used[0]][1][3]) / 2
        rect("tm2", columns[used[0]] - 2.0, y_row - 2.0, columns[used[-1]] + 2.0, y_row + 2.0)

# fixed caps reach the rf_in channel through one TopMetal2 island
x_mid = columns[middle]
box_p, box_n = caps[p_rows - 1, middle][1], caps[p_rows, middle][1]
for box in (box_p, box_n):
    top_plate(box, (x_mid - 2.0, 0, x_mid + 2.0, 1e9))
rect("tm2", x_mid - 2.0, box_p[1] + 1.0, x_mid + 2.0, box_n[3] - 1.0)
y_channel = (y_p_top + y_n_bottom) / 2
rect("tm1", TRUNK[0], y_channel - 1.2, x_mid + 2.0, y_channel + 1.2)
cuts("tm1", x_mid - 2.0, y_channel - 1.2, x_mid + 2.0, y_channel + 1.2)

# Rbank sits between the trunk and the bank
rbank = Resistor(S["Rbank"]["w"], S["Rbank"]["l"], S["Rbank"]["segments"], 128.6, max(y_bar[1] + 2.5, y_vdd + 3.0))
rect("m1", TRUNK[0] + 0.3, rbank.start[1], rbank.start[2], rbank.start[3])
stack("m1", "tm1", TRUNK[0] + 0.3, rbank.start[1] - 0.7, TRUNK[1] - 0.3, rbank.start[3] + 0.7)
rect("m1", rbank.end[0], y_bar[0], rbank.end[2] + 1.2, rbank.end[3])
stack("m1", "tm1", rbank.end[0], y_bar[0], rbank.end[2] + 1.2, y_bar[1])

# GATE BIAS FEEDS
# gp climbs to the lower bank plate at the row end, gn runs right and climbs past the bank.
gp_bus = mp_row["units"][0].gate_y
x_gp = cs_right + 1.4
stack("m2", "m5", x_gp, gp_bus[0] - 0.2, x_gp + 2.0, gp_bus[1] + 0.3)
rect("m2", mp_row["right"].x2, gp_bus[0], x_gp, gp_bus[1])
rect("m5", x_gp, gp_bus[0] - 0.2, x_gp + 2.0, Y_BANK + 2.0)
rect("m5", x_gp - 3.0, Y_BANK - 1.0, x_gp + 2.0, Y_BANK + 2.0)
assert any(min(box[2] + 0.6, x_gp + 2.0) - max(box[0] - 0.6, x_gp - 3.0) > 1.0
           for (row, column), (kind, box, side) in caps.items() if row == 0), "the gp riser misses the bank plate"

# CS GATE BIAS
gn_bus = mn_row["units"][0].gate_y
rgn = Resistor(S["Rgn"]["w"], S["Rgn"]["l"], S["Rgn"]["segments"], x_gp + 3.5, 1.8, horizontal=True, first_joint="near")
x_rgp = bank_right + 3.0
x_rgd = x_rgp + S["Rgp"]["segments"] * (S["Rgp"]["w"] + 0.3) + 0.6
x_gn = max(rgn.start[0] + 0.1, x_rgd + S["Rgd"]["segments"] * (S["Rgd"]["w"] + 0.3) + 1.0)
rect("m2", mn_row["right"].x2, gn_bus[0], x_gn + 2.0, gn_bus[1])
stack("m2", "m5", x_gn, gn_bus[0] - 0.3, x_gn + 2.0, gn_bus[1] + 0.3)
rect("m5", x_gn, gn_bus[0] - 0.3, x_gn + 2.0, y_n_bottom + 9.0)
rect("m5", bank_right, y_n_bottom + 5.0, x_gn + 2.0, y_n_bottom + 9.0)
label("m5", "gn", x_gn + 1.0, y_n_bottom + 7.0)
rect("m2", rgn.start[0], rgn.start[1], rgn.start[2], gn_bus[1])
cuts("m1", *rgn.start)

x_rep = rgn.start[2] + 5.8
mrep_cs = Mos("nmos", S["Mrep_cs"]["w"], S["Mrep_cs"]["l"], S["Mrep_cs"]["ng"], x_rep, 8.5, gate="top",
              extend=(1.5, 0), extend_upper=(x_rep - rgn.end[0], 0))
rect("m2", mrep_cs.x1, mrep_cs.upper_y[0], mrep_cs.x2, mrep_cs.gate_y[1])
mrep_cs.connect_gate()
cuts("m1", *rgn.end)
rect("m2", rgn.end[0], rgn.end[1], rgn.end[2], mrep_cs.upper_y[1])
label("m2", "ib_cs", mrep_cs.x1 + 0.5, mrep_cs.gate_y[0] + 0.15)
rect("m3", x_rep - 1.5, 0.1, x_rep - 0.9, mrep_cs.lower_y[1])
cuts("m2", x_rep - 1.5, 0.1, x_rep - 0.9, 0.9)
cuts("m2", x_rep - 1.5, mrep_cs.lower_y[0], x_rep - 0.9, mrep_cs.lower_y[1])

rgp = Resistor(S["Rgp"]["w"], S["Rgp"]["l"], S["Rgp"]["segments"], x_rgp, Y_BANK + 1.0)
stack("m1", "m3", rgp.start[0], rgp.start[1] - 0.9, rgp.start[2], rgp.start[3])
rect("m3", rgp.start[0], y_csrf - 0.6, rgp.start[2], rgp.start[3])
cuts("m3", rgp.start[0], y_csrf - 0.6, rgp.start[2], y_csrf + 0.6)
stack("m1", "m5", rgp.end[0], rgp.end[1] - 0.9, rgp.end[2], rgp.end[3])
rect("m5", bank_right, rgp.end[1] - 0.3, rgp.end[2], rgp.end[3])

# Rgd continues the column from gp down to vss
rgd = Resistor(S["Rgd"]["w"], S["Rgd"]["l"], S["Rgd"]["segments"], x_rgd, Y_BANK + 1.0)
rect("m1", rgp.end[0], rgp.end[1], rgd.start[2], rgd.start[3])
stack("m1", "m3", rgd.end[0], rgd.end[1] - 0.9, rgd.end[2], rgd.end[3])
rect("m3", rgd.end[0], 0.1, rgd.end[2], rgd.end[3])
cuts("m2", rgd.end[0], 0.1, rgd.end[2], 0.9)

# RANGE SWITCH GATE
rsw = Resistor(S["Rsw"]["w"], S["Rsw"]["l"], S["Rsw"]["segments"], bank_right + 4.0, y_sw + 0.4, horizontal=True)
vsw = sw_parts[0].gate_y
rect("m1", rsw.start[0] - 0.17, vsw[0], rsw.start[2], rsw.start[3])
cuts("m1", rsw.start[0] - 0.17, vsw[0], rsw.start[2], vsw[1])
rect("m1", bank_right + 1.5, rsw.end[1], rsw.end[2], rsw.end[3])
cuts("m1", bank_right + 1.5, rsw.end[1], bank_right + 2.6, rsw.end[3])
label("m2", "range_h", bank_right + 2.0, (rsw.end[1] + rsw.end[3]) / 2)

rect("m4", cs_left, y_csrf - 0.6, max(rgp.start[2], rgn.end[2]) + 0.5, y_csrf + 0.6)

# RF INPUT TRUNK
trunk_top = cxp[-1][3] - 1.0
rect("tm1", TRUNK[0], 0, TRUNK[1], y_channel + 1.2)
rect("tm2", TRUNK[0], cxp[0][1], TRUNK[1], trunk_top)
for y in range(int(cxp[0][1]) + 1, int(y_channel) - 3, 8):
    cuts("tm1", TRUNK[0], y, TRUNK[1], y + 3)
label("tm1", "rf_in", (TRUNK[0] + TRUNK[1]) / 2, 1)

# SUBSTRATE RAIL
right = top.dbbox().right + 1.0
rect("m1", -3, 0, right, 1)
rect("m2", -3, 0.05, right, 0.95)
tap("ptap1", -3, 0, right + 3, 1)
for x in range(-2, int(right) - 2, 4):
    cuts("m1", x, 0.2, x + 2, 0.8)
label("m2", "vss", 1, 0.5)

layout.write(sys.argv[1])

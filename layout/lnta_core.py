import math
import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# DEVICE SIZES
# Sizes in um as in the four netlists. LVS merges the parallel parts and series segments back.
SIZES = {
    # lnta_cg
    "Mn": dict(w=61.6, l=0.13, ng=20),
    "Mp": dict(w=55, l=0.13, ng=11),
    "Mrep_cg": dict(w=6.16, l=0.13, ng=2),
    "Rbn": dict(w=4.8, l=6.7),
    "Rbp": dict(w=4.8, l=6.7),
    "Rrep": dict(w=4.8, l=6.7, count=10),
    "Rfn": dict(w=0.5, l=39),
    "Rfp": dict(w=0.5, l=32),
    "Cbn": dict(w=40, l=40),
    "Cbp": dict(w=40, l=40),
    "Cxp": dict(w=70, l=70),
    # coupling_bank
    "Cn_fix": dict(w=8, l=8),
    "Cp_fix": dict(w=10, l=10),
    "Msw": dict(w=170, l=0.13, ng=34),
    "Rsw": dict(w=0.5, l=78),
    "Rbank": dict(w=0.5, l=97),
    "Cn_sw": [dict(w=40, l=40), dict(w=20, l=20)],
    "Cp_sw": [dict(w=40, l=40), dict(w=40, l=40)],
    # lnta_cs and lnta_cs_unit
    "MN": dict(w=37.5, l=0.13, ng=15),
    "MP": dict(w=28, l=0.13, ng=7),
    "Mrep_cs": dict(w=2.5, l=0.13, ng=1),
    "Rgn": dict(w=0.5, l=194),
    "Rgp": dict(w=0.5, l=136),
    "Rgd": dict(w=0.5, l=252),
}
SEGMENTS = {"Rfp": 3, "Rsw": 4, "Rbank": 4, "Rgn": 8, "Rgp": 4, "Rgd": 12}  # long rppd drawn folded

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
    A dummy (tie) has every stripe and its gate on one strap; a diode has its gate on stripe 1.
    """

    def __init__(self, kind, w, l, ng, x, y, gate="top", tie=None, diode=False, extend=(0, 0),
                 extend_upper=None, swap=False, strap_rows=1):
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
        # Two contact rows under a 0.8 um Metal1 strap take the CS gates to their bus at a
        # fraction of an ohm a unit.
        g1, g2 = gates[0][0], gates[-1][1]
        depth = 0.36 * (strap_rows - 1)
        poly, metal = (0.10, 0.55 + depth), (0.20, 0.50 + depth + 0.14 * (strap_rows - 1))
        rows = [(0.25 + 0.36 * row, 0.41 + 0.36 * row) for row in range(strap_rows)]
        edge = self.y2 if gate == "top" else self.y1

        def away(pair):
            return (edge + pair[0], edge + pair[1]) if gate == "top" else (edge - pair[1], edge - pair[0])

        poly, metal, rows = away(poly), away(metal), [away(row) for row in rows]
        rect("gatpoly", g1 - 0.1, poly[0], g2 + 0.1, poly[1])
        count = max(1, int((g2 - g1 + 0.2 - 0.14 + 0.2) // 0.36))
        start = (g1 + g2) / 2 - (count * 0.36 - 0.2) / 2
        for contact in rows:
            for i in range(count):
                rect("cont", start + i * 0.36, contact[0], start + i * 0.36 + 0.16, contact[1])
        metal_left = stripes[0] - 0.08 if tie is not None else start - 0.05
        metal_right = max(start + count * 0.36 - 0.2 + 0.05, metal_left + 0.45)
        self.gate = rect("m1", metal_left, metal[0], metal_right, metal[1])
        self.gate_y = metal
        self.gate_x = (metal_left, metal_right)
        tied = 0 if tie is not None else 1 if diode else None
        if tied is not None:
            rect("m1", stripes[tied] - 0.08, min(edge, metal[0]), stripes[tied] + 0.08, max(edge, metal[1]))
        self.gate_vias = []
        if tied is None and strap_rows == 1:
            for i in range(0, count, 3):
                xc = start + i * 0.36 + 0.08
                self.gate_vias.append((xc - 0.145, metal[0], xc + 0.145, metal[1]))
        elif tied is None:
            self.gate_vias.append((metal_left, metal[0], metal_right, metal[1]))

    def connect_gate(self):
        for box in self.gate_vias:
            cuts("m1", *box)


class Resistor:
    """An rppd drawn as straight segments in series, with start and end its free heads on Metal1."""

    def __init__(self, w, l, segments, x, y, horizontal=False, pitch=0.3, first_joint="far"):
        # Equal segments, because unequal ends break the salicide block rules (Sal.d). LVS
        # compares no resistor body, and the total is within 10 nm a segment.
        lengths = [round(l / segments, 2)] * segments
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


def to_rail(x1, y, x2):
    """Metal3 from a Metal2 strap at height y down to the substrate rail."""
    rect("m3", x1, 0.1, x2, y + 0.3)
    cuts("m2", x1, 0.1, x2, 0.9)
    cuts("m2", x1, y - 0.3, x2, y + 0.3)


S = SIZES
TRUNK = (120.0, 124.8)  # rf_in on TopMetal1 and TopMetal2
# CG DEVICES
# Mn sits on the trunk side of the cg_rf strap and Mp above it. Both gate straps face away from
# the rf_in strap, which keeps vbn, held by Cbn, off the input. Mrep_cg continues the Mn row at
# the same finger width, between shorted dummies.
y_mn = 11.0
x_cg = TRUNK[0] - 12 - span(S["Mn"]["ng"])
mn = Mos("nmos", S["Mn"]["w"], S["Mn"]["l"], S["Mn"]["ng"], x_cg, y_mn, gate="top",
         extend=(0, TRUNK[1] - x_cg - span(S["Mn"]["ng"])), extend_upper=(0, 0))
mn.connect_gate()
stack("m2", "tm1", TRUNK[0] + 0.5, mn.lower_y[0] - 0.5, TRUNK[1] - 0.5, mn.lower_y[1] + 0.5)
stack("m2", "m4", mn.x1, mn.lower_y[0], TRUNK[0] + 0.5, mn.lower_y[1])  # source strap tripled for rf_in

cg_finger = S["Mn"]["w"] / S["Mn"]["ng"]
x_dummy_inner = x_cg - 0.7 - span(2)
x_mrep = x_dummy_inner - 0.7 - span(S["Mrep_cg"]["ng"])
x_dummy_outer = x_mrep - 0.7 - span(2)
mrep = Mos("nmos", S["Mrep_cg"]["w"], S["Mrep_cg"]["l"], S["Mrep_cg"]["ng"], x_mrep, y_mn, gate="top", diode=True)
label("m2", "ib_cg", mrep.x1 + 0.3, sum(mrep.upper_y) / 2)
for x in (x_dummy_inner, x_dummy_outer):
    dummy = Mos("nmos", 2 * cg_finger, S["Mn"]["l"], 2, x, y_mn, gate="top", tie="lower")
    to_rail(dummy.x1 + 0.3, sum(dummy.lower_y) / 2, dummy.x2 - 0.3)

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

# SOURCE RESISTOR ARRAY
# Rbn and the Rrep units form one row of equal segments under the Mn row, with a
# shorted dummy at each end. Rbn sits beside the chain's Mrep end.
pitch_r = S["Rbn"]["w"] + 0.3
chain = S["Rrep"]["count"]
x_array = mrep.x1 - chain * pitch_r + 0.3
y_array = 2.5
rrep = Resistor(S["Rrep"]["w"], S["Rrep"]["l"] * S["Rrep"]["count"], S["Rrep"]["count"], x_array + pitch_r, y_array)
rect("m1", rrep.start[0], 0.5, rrep.start[2], rrep.start[3])
cuts("m1", *rrep.end)
rect("m2", mrep.x1 + 0.1, rrep.end[1], mrep.x2 - 0.1, mrep.lower_y[1])
rbn = Resistor(S["Rbn"]["w"], S["Rbn"]["l"], 1, x_array + (chain + 1) * pitch_r, y_array)
rect("m1", rbn.start[0], 0.5, rbn.start[2], rbn.start[3])
cuts("m1", rbn.end[2] - 2.0, rbn.end[1], rbn.end[2], rbn.end[3])
rect("m2", rbn.end[2] - 2.0, rbn.end[1], rbn.end[2], mn.lower_y[1])
assert rbn.end[2] - 2.0 > x_cg + 0.3, "Rbn must reach the Mn source strap"
for index in (0, chain + 2):
    dummy = Resistor(S["Rbn"]["w"], S["Rbn"]["l"], 1, x_array + index * pitch_r, y_array)
    outer = dummy.start[0] if index == 0 else dummy.start[2] - 0.3
    rect("m1", outer, 0.5, outer + 0.3, dummy.end[3])
    rect("m1", dummy.start[0], dummy.start[1], dummy.start[2], dummy.start[3])
    rect("m1", dummy.end[0], dummy.end[1], dummy.end[2], dummy.end[3])

# Rbp
x_rb = TRUNK[0] - 6.5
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

y_ntap = mp.gate_y[1] + 0.9
tap("ntap1", mp.x1, y_ntap, mp.x2 - mp.x1, 1)
rect("nwell", mp.x1 - 0.6, y_mp - 0.6, mp.x2 + 0.6, y_ntap + 1.4)
rect("m2", mp.x1 + 0.3, y_ntap + 0.1, mp.x2 - 0.3, y_ntap + 0.9)
for x in [mp.x1 + 1 + 4 * i for i in range(int((mp.x2 - mp.x1 - 2) // 4) + 1)]:
    cuts("m1", x, y_ntap + 0.2, x + 0.6, y_ntap + 0.8)
    rect("m3", x, y_ntap + 0.2, x + 0.6, y_vdd + 0.9)
    cuts("m2", x, y_ntap + 0.2, x + 0.6, y_ntap + 0.8)
    cuts("m2", x, y_vdd + 0.1, x + 0.6, y_vdd + 0.9)

# XP CAP
x_xp = mp.x2 + 1.2
stack("m2", "m5", x_xp, mp.upper_y[0], x_xp + 3.0, mp.upper_y[1])
cxp = mim(S["Cxp"]["w"], S["Cxp"]["l"], TRUNK[0] - 1.5 - S["Cxp"]["w"], y_vdd + 7.0)
rect("m5", x_xp, mp.upper_y[0], x_xp + 3.0, cxp[1])
rect("m5", cxp[0] - 0.6, cxp[1] - 0.6, cxp[2] + 0.6, cxp[3] + 0.6)
label("m5", "xp", x_xp + 1.5, y_vdd - 2)

# TopMetal2 over a plate is combed, because a solid sheet would need slits.
x_cxp_tm2 = cxp[0] + 4.0
for y in [cxp[1] + 2 + 8 * i for i in range(int((cxp[3] - cxp[1] - 4) // 8) + 1)]:
    top_plate(cxp, (x_cxp_tm2, y, cxp[2], y + 4))
    rect("tm2", x_cxp_tm2, y, TRUNK[0] + 1, y + 4)

# VBN BIAS
# Rfn runs from the replica's drain strap to the vbn column of Cbn.
y_cbp = y_vdd + 6.0
cbp = mim(S["Cbp"]["w"], S["Cbp"]["l"], 2.0, y_cbp)
cbn = mim(S["Cbn"]["w"], S["Cbn"]["l"], 2.0, cbp[3] + 2.0)
x_vbn_tm2 = cbn[2] + 0.5
rect("m2", x_vbn_tm2, mn.gate_y[0], mn.x2, mn.gate_y[1])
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

y_rfn = y_vbn_stack + 2.8
rfn = Resistor(S["Rfn"]["w"], S["Rfn"]["l"], 1, x_vbn_tm2 + 3.5, y_rfn, horizontal=True)
cuts("m1", *rfn.start)
rect("m2", x_vbn_tm2 + 2.0, rfn.start[1], rfn.start[2], rfn.start[3])
cuts("m1", *rfn.end)
rect("m2", rfn.end[0], rfn.end[1], rfn.end[2], mrep.upper_y[1])
rect("m2", rfn.end[0], mrep.upper_y[0], mrep.x1, mrep.upper_y[1])
assert rfn.end[2] + 0.3 < x_dummy_outer, "Rfn runs into the replica's dummy"

# VBP BIAS
# The offset current comes in from the bias on the vbp pin, so Rfp alone is drawn here.
rect("m2", 0.4, mp.gate_y[0], mp.x2, mp.gate_y[1])
label("m2", "vbp", 60, (mp.gate_y[0] + mp.gate_y[1]) / 2)

rfp = Resistor(S["Rfp"]["w"], S["Rfp"]["l"], SEGMENTS["Rfp"], 30.0, 20.0, horizontal=True)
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

# BANK SLOTS
# Rows bottom up. N and P columns alternate, and the fixed pair sits in unit slots in the middle
# of the top row, where rf_in reaches it from above.
BANK = [
    ["Cp_sw", "Cn_sw", "Cp_sw", "Cn_sw", "Cp_sw"],
    ["Cp_sw", "Cn_sw", "Cp_sw", "Cn_sw", "Cp_sw"],
    ["Cp_sw", "Cn_fix", "Cp_fix", "Cn_sw", "Cp_sw"],
]
GATE_NET = {"Cn_sw": "gn", "Cn_fix": "gn", "Cp_sw": "gp", "Cp_fix": "gp"}

# Every switched slot holds one square unit. Its side shares the switched area among the slots,
# and LVS, which merges parallel caps, allows each part 1% off its schematic area.
slots = {name: sum(row.count(name) for row in BANK) for name in ("Cn_sw", "Cp_sw")}
area = {name: sum(part["w"] * part["l"] for part in S[name]) for name in slots}
BANK_UNIT = round(math.sqrt(sum(area.values()) / sum(slots.values())), 2)
for name in slots:
    assert abs(slots[name] * BANK_UNIT ** 2 / area[name] - 1) < 0.008, f"{name} needs other slot counts"
column_net = [GATE_NET[name] for name in BANK[0]]
assert all(GATE_NET[name] == net for row in BANK for name, net in zip(row, column_net)), "one gate net a column"

X_BANK, GAP = 136.0, 4.0
DROP = 4.0  # width of the Metal5 drops from the bank columns
BANK_PITCH = BANK_UNIT + GAP
x_column = [X_BANK + column * BANK_PITCH + BANK_UNIT / 2 for column in range(len(BANK[0]))]
bank_right = X_BANK + len(BANK[0]) * BANK_PITCH - GAP
x_centre = x_column[len(BANK[0]) // 2]
CS_PITCH = span(S["MN"]["ng"]) + 1.45

# Each column drops its bottom plates on Metal5 onto its CS row's gate bus. gn drops land
# between the outer NMOS unit centres, with a jog under the bank where the column lies outside.
drops = {"gn": [], "gp": []}
for column, net in enumerate(column_net):
    x = x_column[column]
    if net == "gn":
        x += 5.0 if x < x_centre else -5.0
        x = min(max(x, x_centre - 1.5 * CS_PITCH), x_centre + 1.5 * CS_PITCH)
    drops[net].append((column, x))

# CS ROWS
# Four units a row under the middle bank column, at one pitch. NMOS row: dummy, units, dummy,
# Mrep_cs, dummy. PMOS row: dummy, units, dummy. Dummies keep the units' own gap.
centres = [x_centre + (index - 1.5) * CS_PITCH for index in range(4)]


def unit_row(name, kind, y, gate):
    size = S[name]
    width = span(size["ng"])
    reach = (CS_PITCH - width) / 2 + 0.05
    units = []
    for centre in centres:
        unit = Mos(kind, size["w"], size["l"], size["ng"], centre - width / 2, y, gate=gate,
                   extend=(reach, reach), strap_rows=2)
        unit.connect_gate()
        units.append(unit)
    return units, CS_PITCH - width


y_n = 5.0
mn_units, gap_n = unit_row("MN", "nmos", y_n, "bottom")
y_p = mn_units[0].y2 + 3.0
mp_units, gap_p = unit_row("MP", "pmos", y_p, "top")
shift = mn_units[0].x1 - (centres[0] - span(S["MN"]["ng"]) / 2)  # PCell origin to active edge

x_left_n = mn_units[0].x1 - gap_n - span(2)
x_left_p = mp_units[0].x1 - gap_p - span(2)
X_TIE = min(x_left_n, x_left_p) - 2.5  # supply ties of the CS rows
n_finger = S["MN"]["w"] / S["MN"]["ng"]
p_finger = S["MP"]["w"] / S["MP"]["ng"]


def n_device(w, ng, x1, **options):
    return Mos("nmos", w, S["MN"]["l"], ng, x1 - shift, y_n, gate="bottom", strap_rows=2, **options)


half_n, half_p = gap_n / 2 + 0.05, gap_p / 2 + 0.05
n_left = n_device(2 * n_finger, 2, x_left_n, tie="lower", extend=(x_left_n - X_TIE, half_n))
n_right = n_device(2 * n_finger, 2, mn_units[-1].x2 + gap_n, tie="lower", extend=(half_n, half_n))
mrep_cs = n_device(S["Mrep_cs"]["w"], S["Mrep_cs"]["ng"], n_right.x2 + gap_n, diode=True, extend=(half_n, half_n))
n_end = n_device(2 * n_finger, 2, mrep_cs.x2 + gap_n, tie="lower", extend=(half_n, 0.8))
label("m2", "ib_cs", mrep_cs.x1 + 0.3, sum(mrep_cs.upper_y) / 2)
p_left = Mos("pmos", 2 * p_finger, S["MP"]["l"], 2, x_left_p - shift, y_p, gate="top", strap_rows=2,
             tie="upper", extend=(x_left_p - X_TIE, half_p))
p_right = Mos("pmos", 2 * p_finger, S["MP"]["l"], 2, mp_units[-1].x2 + gap_p - shift, y_p, gate="top",
              strap_rows=2, tie="upper", extend=(half_p, 0.8))
cs_left, cs_right = X_TIE, n_end.x2 + 0.8

# cs_rf joins the facing straps on Metal3 and leaves on Metal4
y_csrf = (mn_units[0].y2 + mp_units[0].y1) / 2
for unit in mn_units:
    for x in [unit.x1 + 1.0 + 3.0 * i for i in range(int((unit.x2 - unit.x1 - 1.6) // 3.0) + 1)]:
        rect("m3", x, mn_units[0].upper_y[0], x + 0.6, mp_units[0].lower_y[1])
        cuts("m2", x, mn_units[0].upper_y[0], x + 0.6, mn_units[0].upper_y[1])
        cuts("m2", x, mp_units[0].lower_y[0], x + 0.6, mp_units[0].lower_y[1])
        cuts("m3", x, y_csrf - 0.6, x + 0.6, y_csrf + 0.6)
label("m4", "cs_rf", mn_units[0].x1 + 1, y_csrf)

# CS SUPPLIES
# The source straps of both rows are tripled on Metal3 and Metal4, and the vss and vdd pins sit
# on them at the row centre, because the CS source current is signal. The rails feed the CG side.
to_rail(X_TIE, sum(n_left.lower_y) / 2, X_TIE + 0.6)
stack("m2", "m4", X_TIE + 0.8, n_left.lower_y[0], n_end.x2 + 0.8, n_left.lower_y[1])
rect("m3", X_TIE, n_left.lower_y[0], X_TIE + 0.8, n_left.lower_y[1])
stack("m2", "m4", X_TIE + 0.8, p_left.upper_y[0], p_right.x2 + 0.8, p_left.upper_y[1])
rect("m3", X_TIE, p_left.upper_y[0], X_TIE + 0.8, p_left.upper_y[1])
label("m4", "vss", x_centre, sum(n_left.lower_y) / 2)
label("m4", "vdd", x_centre, sum(p_left.upper_y) / 2)
y_cs_ntap = mp_units[0].y2 + 3.5
tap("ntap1", X_TIE, y_cs_ntap, cs_right - X_TIE, 1)
rect("nwell", X_TIE - 0.6, y_p - 0.6, cs_right + 0.6, y_cs_ntap + 1.4)
rect("m2", 128.0, y_cs_ntap + 0.1, cs_right - 0.3, y_cs_ntap + 0.9)
for x in [X_TIE + 1 + 4 * i for i in range(int((cs_right - X_TIE - 2) // 4) + 1)]:
    cuts("m1", x, y_cs_ntap + 0.2, x + 0.6, y_cs_ntap + 0.8)
rect("m3", X_TIE, p_left.upper_y[0], X_TIE + 0.6, y_cs_ntap + 0.9)
cuts("m2", X_TIE, p_left.upper_y[0], X_TIE + 0.6, p_left.upper_y[1])
cuts("m2", X_TIE, y_cs_ntap + 0.1, X_TIE + 0.6, y_cs_ntap + 0.9)
rect("m4", 128.0, y_cs_ntap + 0.1, 128.8, y_vdd + 0.95)
stack("m2", "m4", 128.0, y_cs_ntap + 0.1, 128.8, y_cs_ntap + 0.9)
stack("m2", "m4", 128.0, y_vdd + 0.05, 128.8, y_vdd + 0.95)

# RANGE SWITCH
# Drain strap on rf_in runs left into the trunk, source strap rises to the bank bar on TopMetal1.
y_sw = y_cs_ntap + 4.6
x_sw = 130.0
switch = Mos("nmos", S["Msw"]["w"], S["Msw"]["l"], S["Msw"]["ng"], x_sw, y_sw, gate="bottom",
             extend=(x_sw - TRUNK[0], 0.6), extend_upper=(0.6, 0.6))
switch.connect_gate()
rect("m2", switch.x1, switch.gate_y[0], bank_right + 6.0, switch.gate_y[1])
label("m2", "vsw", switch.x1 + 1, sum(switch.gate_y) / 2)
stack("m2", "tm1", TRUNK[0] + 0.3, switch.lower_y[0] - 0.6, TRUNK[1] - 0.3, switch.lower_y[1] + 0.1)

# The switch sits over 20 um above the rail and is 17.6 um long, so a substrate tie stands at each
# end of it: every part of its N+ active is then within 20 um of a tie (LU.b).
x_tie_sw = round(switch.x2 + 0.8, 2)
for x in (126.0, x_tie_sw):
    tap("ptap1", x, y_cs_ntap, 1.0, switch.y2 - y_cs_ntap)
    rect("m1", x, 0.5, x + 1.0, switch.y2)

y_bar = (y_sw + 6.0, y_sw + 8.0)  # TopMetal1 alone: a wider or doubled bar adds 5 to 11 fF
rect("tm1", switch.x1 - 0.3, y_bar[0], bank_right + 2.0, y_bar[1])
label("tm1", "bank", switch.x1 + 1, sum(y_bar) / 2)
# Risers keep clear of the Metal5 drops that cross the switch.
risers = [switch.x1 + 0.5 + 3.0 * i for i in range(int((switch.x2 - switch.x1 - 2.5) // 3.0) + 1)]
risers = [x for x in risers if all(abs(x + 1.0 - drop) > DROP / 2 + 1.5 for column, drop in drops["gn"] + drops["gp"])]
for x in risers:
    stack("m2", "tm1", x, switch.upper_y[0], x + 2.0, switch.upper_y[1] + 0.6)
rect("tm1", risers[0], switch.upper_y[0], risers[-1] + 2.0, y_bar[1])
stack("m2", "m3", TRUNK[1] - 0.15, switch.lower_y[0], switch.x2, switch.lower_y[1])  # drain strap doubled
rect("m3", TRUNK[0] + 0.3, switch.lower_y[0], switch.x2, switch.lower_y[1])

# COUPLING BANK
# Bottom plates stay on the gate side and join down each column on Metal5. Top plates of the
# switched units join on TopMetal2 straps that rise from the bank bar.
Y_BANK = y_bar[1] + 3.0
caps = {}
for row, names in enumerate(BANK):
    for column, name in enumerate(names):
        w, l = (BANK_UNIT, BANK_UNIT) if name.endswith("_sw") else (S[name]["w"], S[name]["l"])
        x = X_BANK + column * BANK_PITCH + (BANK_UNIT - w) / 2
        y = Y_BANK + row * BANK_PITCH + (BANK_UNIT - l) / 2
        box = mim(w, l, x, y)
        caps[row, column] = (name, box)
        rect("m5", box[0] - 0.6, box[1] - 0.6, box[2] + 0.6, box[3] + 0.6)
        if row:
            below = caps[row - 1, column][1]
            rect("m5", x_column[column] - 1.5, below[3], x_column[column] + 1.5, box[1])
        if name.endswith("_sw"):
            top_plate(box, (x_column[column] - 3.0, 0, x_column[column] + 3.0, 1e9))
bank_top = Y_BANK + len(BANK) * BANK_PITCH - GAP

for column, x in enumerate(x_column):
    switched = [row for row in range(len(BANK)) if BANK[row][column].endswith("_sw")]
    assert switched == list(range(len(switched))), "switched units fill each column from the bar up"
    rect("tm2", x - 3.0, y_bar[0], x + 3.0, caps[switched[-1], column][1][3] - 1.0)
    cuts("tm1", x - 3.0, y_bar[0], x + 3.0, y_bar[1])
for row, names in enumerate(BANK):
    if all(name.endswith("_sw") for name in names):
        y_row = Y_BANK + row * BANK_PITCH + BANK_UNIT / 2
        rect("tm2", x_column[0] - 2.0, y_row - 2.0, x_column[-1] + 2.0, y_row + 2.0)

# fixed caps take rf_in from a TopMetal2 strap over the bank
y_rf = (bank_top + 2.0, bank_top + 6.0)
fixed = [(column, box) for (row, column), (name, box) in caps.items() if name.endswith("_fix")]
for column, box in fixed:
    top_plate(box, (x_column[column] - 2.0, 0, x_column[column] + 2.0, 1e9))
    rect("tm2", x_column[column] - 2.0, box[1] + 1.0, x_column[column] + 2.0, y_rf[1])
rect("tm2", TRUNK[0], y_rf[0], max(x_column[column] for column, box in fixed) + 2.0, y_rf[1])

# Rbank sits between the trunk and the bank
rbank = Resistor(S["Rbank"]["w"], S["Rbank"]["l"], SEGMENTS["Rbank"], 128.6, max(y_bar[1] + 2.5, y_vdd + 3.0))
rect("m1", TRUNK[0] + 0.3, rbank.start[1], rbank.start[2], rbank.start[3])
stack("m1", "tm1", TRUNK[0] + 0.3, rbank.start[1] - 0.7, TRUNK[1] - 0.3, rbank.start[3] + 0.7)
rect("m1", rbank.end[0], y_bar[0], rbank.end[2] + 1.2, rbank.end[3])
stack("m1", "tm1", rbank.end[0], y_bar[0], rbank.end[2] + 1.2, y_bar[1])

# CS GATE BUSES
# Each bus is Metal2 along its row's gate straps, doubled on Metal3 and Metal4 on its outer part
# only, to keep it 1 um from the source straps that run beside it on the same metals. Metal4 is
# carried on to the drops. Every column drops its bottom plates on Metal5 straight onto its
# row's bus: gp onto the PMOS bus above its row, gn past both rows onto the NMOS bus below,
# inside the middle of the row.
bus_n = (y_n - 3.0, y_n - 0.2)
bus_p = (mp_units[0].gate_y[0], mp_units[0].y2 + 3.0)
upper_n = (bus_n[0], y_n - 1.1)
upper_p = (mp_units[0].y2 + 1.1, bus_p[1])
n_span = (mn_units[0].gate_x[0], mn_units[-1].gate_x[1])
p_span = (mp_units[0].gate_x[0], mp_units[-1].gate_x[1])
rect("m2", n_span[0], bus_n[0], n_span[1], bus_n[1])
stack("m2", "m4", n_span[0], upper_n[0], n_span[1], upper_n[1])
rect("m2", p_span[0], bus_p[0], p_span[1], bus_p[1])
stack("m2", "m4", p_span[0], upper_p[0], p_span[1], upper_p[1])
gp_x = [x for column, x in drops["gp"]]
rect("m4", min(gp_x) - DROP / 2, upper_p[0], max(gp_x) + DROP / 2, upper_p[1])
for net, bus in (("gn", upper_n), ("gp", upper_p)):
    for column, x in drops[net]:
        jog = (Y_BANK - 1.6 - DROP, Y_BANK - 1.6)  # 1 um under the plates of the next column
        rect("m5", x - DROP / 2, bus[0], x + DROP / 2, jog[1])
        rect("m5", min(x, x_column[column]) - DROP / 2, jog[0], max(x, x_column[column]) + DROP / 2, jog[1])
        rect("m5", x_column[column] - DROP / 2, jog[0], x_column[column] + DROP / 2, Y_BANK)
        cuts("m4", x - DROP / 2, bus[0], x + DROP / 2, bus[1])
    label("m5", net, drops[net][0][1], Y_BANK - 2.0)

# CS GATE BIAS
# Rgn runs from the replica's drain strap to the gn bus, Rgp and Rgd stand beside the bank.
rgn = Resistor(S["Rgn"]["w"], S["Rgn"]["l"], SEGMENTS["Rgn"], cs_right + 2.5, 1.8, horizontal=True)
cuts("m1", *rgn.start)
rect("m2", n_span[1], bus_n[0], rgn.start[2], bus_n[0] + 1.0)
cuts("m1", *rgn.end)
rect("m2", mrep_cs.x1, mrep_cs.upper_y[0], rgn.end[2], mrep_cs.upper_y[1])
rect("m2", rgn.end[0], mrep_cs.upper_y[0], rgn.end[2], rgn.end[3])

x_rgp = bank_right + 3.0
rgp = Resistor(S["Rgp"]["w"], S["Rgp"]["l"], SEGMENTS["Rgp"], x_rgp, Y_BANK + 1.0)
stack("m1", "m3", rgp.start[0], rgp.start[1] - 0.9, rgp.start[2], rgp.start[3])
rect("m3", rgp.start[0], y_csrf - 0.6, rgp.start[2], rgp.start[3])
cuts("m3", rgp.start[0], y_csrf - 0.6, rgp.start[2], y_csrf + 0.6)
rect("m4", mn_units[0].x1, y_csrf - 0.6, rgp.start[2] + 0.5, y_csrf + 0.6)
stack("m1", "m5", rgp.end[0], rgp.end[1] - 0.9, rgp.end[2], rgp.end[3])
rect("m5", bank_right, rgp.end[1] - 0.3, rgp.end[2], rgp.end[3])
assert column_net[-1] == "gp", "Rgp meets the bank in a gp column"

rgd = Resistor(S["Rgd"]["w"], S["Rgd"]["l"], SEGMENTS["Rgd"], x_rgp + SEGMENTS["Rgp"] * (S["Rgp"]["w"] + 0.3) + 0.6,
               Y_BANK + 1.0)
rect("m1", rgp.end[0], rgp.end[1], rgd.start[2], rgd.start[3])
stack("m1", "m3", rgd.end[0], rgd.end[1] - 0.9, rgd.end[2], rgd.end[3])
rect("m3", rgd.end[0], 0.1, rgd.end[2], rgd.end[3])
cuts("m2", rgd.end[0], 0.1, rgd.end[2], 0.9)

# RANGE SWITCH GATE
rsw = Resistor(S["Rsw"]["w"], S["Rsw"]["l"], SEGMENTS["Rsw"], bank_right + 4.0, y_sw + 0.4, horizontal=True)
vsw = switch.gate_y
rect("m1", rsw.start[0] - 0.17, vsw[0], rsw.start[2], rsw.start[3])
cuts("m1", rsw.start[0] - 0.17, vsw[0], rsw.start[2], vsw[1])
rect("m1", bank_right + 1.5, rsw.end[1], rsw.end[2], rsw.end[3])
cuts("m1", bank_right + 1.5, rsw.end[1], bank_right + 2.6, rsw.end[3])
label("m2", "range_h", bank_right + 2.0, (rsw.end[1] + rsw.end[3]) / 2)

# RF INPUT TRUNK
trunk_top = cxp[3] - 1.0
rect("tm1", TRUNK[0], 0, TRUNK[1], trunk_top)
rect("tm2", TRUNK[0], cxp[1], TRUNK[1], max(trunk_top, y_rf[1]))
for y in range(int(cxp[1]) + 1, int(trunk_top) - 3, 8):
    cuts("tm1", TRUNK[0], y, TRUNK[1], y + 3)
label("tm1", "rf_in", (TRUNK[0] + TRUNK[1]) / 2, 1)

# SUBSTRATE RAIL
right = top.dbbox().right + 1.0
rect("m1", -3, 0, right, 1)
rect("m2", -3, 0.05, right, 0.95)
tap("ptap1", -3, 0, right + 3, 1)
for x in range(-2, int(right) - 2, 4):
    cuts("m1", x, 0.2, x + 2, 0.8)

layout.write(sys.argv[1])

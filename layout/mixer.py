import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

# CELL SIZES
# Sizes in um as in the two schematics, w and ng for each switch. risers counts the sw stacks
# from the row up to TopMetal2.
CELLS = {
    "mixer_cg": dict(cap=45, w=40, ng=4, risers=1),
    "mixer_cs": dict(cap=73, w=320, ng=32, risers=8),  # one MIM, 5329 um2 against 5625 um2 (MIM.g)
}
LENGTH = 0.2

LAYERS = {
    "activ": (1, 0), "gatpoly": (5, 0), "cont": (6, 0),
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
layout = top = None


# DRAWING HELPERS

def grid(value):
    return int(round(value * 200)) * 5


def um(value):
    return value / 1000


def rect(layer, x1, y1, x2, y2):
    box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
    top.shapes(layout.layer(*LAYERS[layer])).insert(box)


def label(layer, text, x, y):
    top.shapes(layout.layer(LAYERS[layer][0], 25)).insert(db.Text(text, db.Trans(grid(x), grid(y))))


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
    left, bottom = grid((x1 + x2 - width[0]) / 2) / 1000, grid((y1 + y2 - width[1]) / 2) / 1000
    for i in range(counts[0]):
        for j in range(counts[1]):
            x, y = left + i * (size + space), bottom + j * (size + space)
            rect(cut, x, y, x + size, y + size)
    rect(lower, x1, y1, x2, y2)
    rect(upper, x1, y1, x2, y2)


def stack(lower, upper, x1, y1, x2, y2):
    for layer in METALS[METALS.index(lower):METALS.index(upper)]:
        cuts(layer, x1, y1, x2, y2)


def place(name, params, x, y):
    cell = layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
    top.insert(db.CellInstArray(cell.cell_index(), db.Trans(grid(x), grid(y))))
    return cell


def shapes_of(cell, layer):
    region = db.Region(cell.begin_shapes_rec(layout.layer(*LAYERS[layer])))
    return sorted((box.bbox() for box in region.merged().each()), key=lambda box: (box.left, box.bottom))


def gate_net(finger):
    return "lo_p" if finger % 4 in (0, 3) else "lo_n"


def stripe_net(stripe):
    return "sw" if stripe % 2 else ("bb_p", "bb_n")[stripe // 2 % 2]


def draw(name, size):
    global layout, top
    layout = db.Layout()
    layout.technology_name = technology.name
    layout.dbu = 0.001
    top = layout.create_cell(name)

    # SWITCH ROW
    # Both switches share one PCell. Fingers run lo_p, lo_n, lo_n, lo_p along the row, so the two
    # gates share a centroid, the outer stripes go to bb_p and every sw stripe lies between a
    # lo_p and a lo_n finger.
    fingers = 2 * size["ng"]
    row = place("nmos", dict(w=f"{2 * size['w']}u", l=f"{LENGTH}u", ng=fingers), 0, 0)
    active = shapes_of(row, "activ")[0]
    x1, x2, height = um(active.left), um(active.right), um(active.height())
    axis = height / 2
    stripes = [um(box.center().x) for box in shapes_of(row, "m1")]
    gates = [(um(box.left), um(box.right)) for box in shapes_of(row, "gatpoly")]
    assert len(gates) == fingers and len(stripes) == fingers + 1

    # DIFFUSION STRAPS
    # sw takes a 2 um Metal2 strap on the row axis, 0.5 um clear of the bb straps on each side.
    # Against a 1 um strap it adds about 1 fF to the CG node and 6 fF to the CS node, and it halves
    # the via resistance that sits in series with every switch (make rc-check).
    bands = {"bb_n": (0.05, axis - 1.5), "sw": (axis - 1.0, axis + 1.0), "bb_p": (axis + 1.5, height - 0.05)}
    x_end = x1 - 3.0  # left end of the bb and LO lines, past the tie ring
    for index, x in enumerate(stripes):
        cuts("m1", x - 0.105, bands[stripe_net(index)][0], x + 0.105, bands[stripe_net(index)][1], side=0.01)
    rect("m2", x1, bands["sw"][0], x2, bands["sw"][1])
    for net in ("bb_p", "bb_n"):
        rect("m2", x_end, bands[net][0], x2, bands[net][1])
        label("m2", net, x_end + 0.5, sum(bands[net]) / 2)

    # LO LINES
    # lo_p leaves the top of the row and lo_n the bottom, as mirror images about the row axis:
    # a poly bar over the full row, one contact row, a Metal1 strap and a Metal2 line with the same
    # vias. Both bars span every finger, so neither line is longer than the other.
    g1, g2 = gates[0][0], gates[-1][1]
    count = int((g2 - g1 + 0.26) // 0.36)
    start = (g1 + g2) / 2 - (count * 0.36 - 0.2) / 2
    for net, edge, sign in (("lo_p", height, 1), ("lo_n", 0.0, -1)):
        def away(distance):
            return edge + sign * distance

        # the bar stays 0.22 um clear of the other switch's poly ends
        rect("gatpoly", g1 - 0.1, away(0.40), g2 + 0.1, away(0.85))
        for finger, (left, right) in enumerate(gates):
            if gate_net(finger) == net:
                rect("gatpoly", left, away(0.0), right, away(0.40))
        for i in range(count):
            rect("cont", start + i * 0.36, away(0.55), start + i * 0.36 + 0.16, away(0.71))
        rect("m1", start - 0.05, away(0.50), start + count * 0.36 - 0.15, away(0.80))
        for i in range(0, count, 3):
            centre = start + i * 0.36 + 0.08
            cuts("m1", centre - 0.145, away(0.50), centre + 0.145, away(0.80))
        rect("m2", x_end, away(0.50), start + count * 0.36 - 0.15, away(1.50))
        label("m2", net, x_end + 0.5, away(1.0))

    # SUBSTRATE TIES
    ring = (x1 - 2.0, -3.5, x2 + 2.0, height + 3.5)
    place("ptap1", dict(w=f"{ring[2] - ring[0]:.3f}u", l="1u"), ring[0], ring[1])
    place("ptap1", dict(w=f"{ring[2] - ring[0]:.3f}u", l="1u"), ring[0], ring[3] - 1.0)
    for x in (ring[0], ring[2] - 1.0):
        place("ptap1", dict(w="1u", l=f"{ring[3] - ring[1] - 2.0:.3f}u"), x, ring[1] + 1.0)
    # one Metal1 ring over the four ties, which alone leave notches at the corners
    for box in ((ring[0], ring[1], ring[2], ring[1] + 1.0), (ring[0], ring[3] - 1.0, ring[2], ring[3]),
                (ring[0], ring[1], ring[0] + 1.0, ring[3]), (ring[2] - 1.0, ring[1], ring[2], ring[3])):
        rect("m1", box[0] + 0.08, box[1] + 0.08, box[2] - 0.08, box[3] - 0.08)
    label("m1", "vss", (x1 + x2) / 2, ring[1] + 0.5)

    # COUPLING CAP
    # The Metal5 bottom plate is rf and the top plate is sw, because the bottom plate carries
    # the larger parasitic to the substrate. The cap is centred on the row axis, so the sw line
    # runs between the two LO lines and couples to both alike.
    side = size["cap"]
    x_cap = ring[2] + 2.0
    place("cmim", dict(w=f"{side}u", l=f"{side}u"), x_cap, axis - side / 2)
    rect("m5", x_cap + side, axis - 1.0, x_cap + side + 2.6, axis + 1.0)
    label("m5", "rf", x_cap + side + 1.6, axis)

    # SW LINE
    # Each riser is a 4 um via stack from Metal2 to Metal5 on the sw strap, under one TopMetal1
    # bar. The CS row takes eight, because its 8 ohm switches see every ohm of the feed.
    # TopMetal1 may not cross the MIM edge, so TopMetal2 carries sw onto the top plate.
    pitch = (x2 - x1) / size["risers"]
    risers = [x1 + (index + 0.5) * pitch for index in range(size["risers"])]
    for x in risers:
        stack("m2", "m5", x - 2.0, axis - 1.0, x + 2.0, axis + 1.0)
        cuts("m5", x - 2.0, axis - 2.0, x + 2.0, axis + 2.0)
    cuts("tm1", risers[0] - 2.0, axis - 2.0, risers[-1] + 2.0, axis + 2.0)
    rect("tm2", risers[0] - 2.0, axis - 2.0, x_cap + 1.0, axis + 2.0)
    cuts("tm1", x_cap + 0.55, axis - 2.5, x_cap + 5.55, axis + 2.5)
    label("tm2", "sw", risers[0], axis)

    layout.write(os.path.join(folder, f"{name}.gds"))


folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(folder, exist_ok=True)
for name, size in CELLS.items():
    draw(name, size)

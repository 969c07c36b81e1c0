import os
import sys

from draw import Drawing, um

# CELL SIZES
# Sizes in um as in the two schematics, w and ng for each switch. risers counts the sw stacks
# from the row up to TopMetal2.
CELLS = {
    "mixer_cg": dict(cap=45, w=40, ng=4, risers=1),
    "mixer_cs": dict(cap=73, w=320, ng=32, risers=8),  # one MIM, 5329 um2 against 5625 um2 (MIM.g)
}
LENGTH = 0.2


def gate_net(finger):
    return "lo_p" if finger % 4 in (0, 3) else "lo_n"


def stripe_net(stripe):
    return "sw" if stripe % 2 else ("bb_p", "bb_n")[stripe // 2 % 2]


def draw(name, size):
    drawing = Drawing(name)
    rect, label, cuts, stack = drawing.rect, drawing.label, drawing.cuts, drawing.stack
    place, shapes_of = drawing.place, drawing.shapes_of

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

    drawing.write(folder)


folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(folder, exist_ok=True)
for name, size in CELLS.items():
    draw(name, size)

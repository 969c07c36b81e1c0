import sys

from draw import Drawing

# UNIT
# Each 2 kohm resistor is two 1 kohm units in series (w 2 um, l 7.47 um), 2000.5 ohm against the
# 1999.2 ohm of the single 15.2 um bar it replaces.
WIDTH, LENGTH, PITCH = 2.0, 7.47, 2.3
TRACK, GAP = 0.5, 0.5

# Units in one row, dummy at each end. The four resistors fold about the row centre
# (A B C D D C B A), so all four share one centroid and a gradient leaves the p-n and
# CG-CS balance alone.
ORDER = ["dummy", "cg_p", "cs_n", "cg_n", "cs_p", "cs_p", "cg_n", "cs_n", "cg_p", "dummy"]
OUTPUT = {"cg_p": "out_p", "cs_n": "out_p", "cg_n": "out_n", "cs_p": "out_n"}


def main(folder):
    drawing = Drawing("sum_network")
    heads = [drawing.resistor(WIDTH, LENGTH, index * PITCH, 0.0) for index in range(len(ORDER))]

    # MID NODES
    # Each pair of units meets above the row, outer pairs on higher Metal1 tracks, so no track
    # crosses another.
    for depth in range(4):
        first, second = 4 - depth, 5 + depth
        a, b = heads[first][1], heads[second][1]
        if depth == 0:
            drawing.rect("m1", a[0], a[1], b[2], a[3])
            continue
        y = a[3] + GAP + (depth - 1) * (TRACK + GAP)
        drawing.rect("m1", a[0], a[1], a[0] + TRACK, y + TRACK)
        drawing.rect("m1", b[2] - TRACK, b[1], b[2], y + TRACK)
        drawing.rect("m1", a[0], y, b[2], y + TRACK)

    # PORTS
    for index in range(1, 5):
        head = heads[index][0]
        drawing.label("m1", ORDER[index], (head[0] + head[2]) / 2, (head[1] + head[3]) / 2)
    for first in (5, 7):
        a, b = heads[first][0], heads[first + 1][0]
        drawing.rect("m1", a[0], a[1], b[2], a[3])
        drawing.label("m1", OUTPUT[ORDER[first]], (a[2] + b[0]) / 2, (a[1] + a[3]) / 2)

    # SUBSTRATE TIE
    # The dummies are shorted head to head and tied to vss.
    x1, x2 = -1.0, (len(ORDER) - 1) * PITCH + WIDTH + 1.0
    y_tie = -2.0
    drawing.place("ptap1", dict(w=f"{x2 - x1:.3f}u", l="1u"), x1, y_tie - 1.0)
    drawing.rect("m1", x1 + 0.08, y_tie - 0.92, x2 - 0.08, y_tie - 0.08)
    drawing.label("m1", "vss", (x1 + x2) / 2, y_tie - 0.5)
    for index in (0, len(ORDER) - 1):
        lower, upper = heads[index]
        drawing.rect("m1", lower[0], y_tie - 0.5, lower[2], upper[3])

    drawing.write(folder)


main(sys.argv[1] if len(sys.argv) > 1 else "build/gds")

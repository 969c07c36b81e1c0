"""Layers, cuts and PCell placement shared by the drawing scripts."""

import os
import sys

import klayout.db as db

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout")
sys.path += [os.path.join(KIT, "python"), os.path.join(KIT, "python", "pycell4klayout-api", "source", "python")]
import sg13g2_pycell_lib  # noqa: E402,F401  registers the SG13_dev PCells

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


def grid(value):
    return int(round(value * 200)) * 5


def um(value):
    return value / 1000


class Drawing:
    """One top cell drawn in um, with the kit's PCells placed into it."""

    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.technology_name = technology.name
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)

    def rect(self, layer, x1, y1, x2, y2):
        box = db.Box(grid(min(x1, x2)), grid(min(y1, y2)), grid(max(x1, x2)), grid(max(y1, y2)))
        self.top.shapes(self.layout.layer(*LAYERS[layer])).insert(box)
        return box

    def label(self, layer, text, x, y):
        self.top.shapes(self.layout.layer(LAYERS[layer][0], 25)).insert(db.Text(text, db.Trans(grid(x), grid(y))))

    def cuts(self, lower, x1, y1, x2, y2, side=None):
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
                self.rect(cut, x, y, x + size, y + size)
        self.rect(lower, x1, y1, x2, y2)
        self.rect(upper, x1, y1, x2, y2)
        if upper == "tm1":
            self.rect("tm1", left - upper_enclosure, bottom - upper_enclosure,
                      left + width[0] + upper_enclosure, bottom + width[1] + upper_enclosure)

    def stack(self, lower, upper, x1, y1, x2, y2):
        for layer in METALS[METALS.index(lower):METALS.index(upper)]:
            self.cuts(layer, x1, y1, x2, y2)

    def place(self, name, params, x, y, rotation=0):
        cell = self.layout.create_cell(name, "SG13_dev", {key: str(value) for key, value in params.items()})
        self.top.insert(db.CellInstArray(cell.cell_index(), db.Trans(rotation, False, grid(x), grid(y))))
        return cell

    def shapes_of(self, cell, layer):
        region = db.Region(cell.begin_shapes_rec(self.layout.layer(*LAYERS[layer])))
        return sorted((box.bbox() for box in region.merged().each()), key=lambda box: (box.left, box.bottom))

    def resistor(self, w, l, x, y):
        """An upright rppd unit. Returns its lower and upper Metal1 heads."""
        self.place("rppd", dict(w=f"{w}u", l=f"{l}u", b=0), x, y)
        return (x + 0.02, y - 0.43, x + w - 0.02, y - 0.13), (x + 0.02, y + l + 0.13, x + w - 0.02, y + l + 0.43)

    def write(self, folder):
        os.makedirs(folder, exist_ok=True)
        self.layout.write(os.path.join(folder, f"{self.name}.gds"))

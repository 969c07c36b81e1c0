import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from draw import Drawing, um  # noqa: E402

# CELL SIZES
# The sizes of the two OTA netlists, in fingers and um.
CELLS = {
    "tia_cg_ota": dict(ntail=64, npair=128, nout=24, cside=60, lzero=2),
    "tia_cs_ota": dict(ntail=88, npair=176, nout=24, cside=70, lzero=3),
}
PORTS = ["inp", "inn", "outp", "outn", "sense_p", "sense_n", "vcm", "ib", "vdd", "vss"]
PITCH = 1.0  # riser grid on Metal3
ROW_GAP = 6.0
BLOCK_GAP = 4.0
DEVICE_GAP = 0.8


class Ota:
    """Rows of devices under a channel of Metal4 tracks, one track a net, with the MIM caps above.

    Every device terminal ends on a Metal2 pin, and each pin rises on Metal3 at its own place on
    the riser grid to its net's track.
    """

    def __init__(self, name):
        self.canvas = Drawing(name)
        self.pins = []  # net, y1, y2, x1, x2 of Metal2 that a riser may land on
        self.drops = []  # net, x1, x2, top of a Metal5 drop from a cap

    # DEVICES

    def mos(self, kind, w, l, ng, x, y, common, sides, gates, pads=False):
        """One PCell with its diffusion stripes on Metal2 bands and its gates on poly bars.

        Two-finger units alternate a, b, b, a along the row, so that the two sides share a centroid.
        Even stripes go to common and odd ones to the side of their unit. Side a takes the upper
        band and the top gate bar, side b the lower band and the bottom bar.
        """
        canvas = self.canvas
        room = 3.0 if pads else 0.0
        cell = canvas.place(kind, dict(w=f"{w:g}u", l=f"{l:g}u", ng=ng), x + room, y)
        active = canvas.shapes_of(cell, "activ")[0]
        x1, x2, height = x + room + um(active.left), x + room + um(active.right), um(active.height())
        stripes = [x + room + um(box.center().x) for box in canvas.shapes_of(cell, "m1")]
        fingers = [(x + room + um(box.left), x + room + um(box.right)) for box in canvas.shapes_of(cell, "gatpoly")]
        assert len(stripes) == ng + 1 and len(fingers) == ng, (kind, w, ng)

        def side(unit):
            return "a" if len(sides) == 1 or unit % 4 in (0, 3) else "b"

        stripe_nets = [common if index % 2 == 0 else sides[side((index - 1) // 2) == "b"]
                       for index in range(ng + 1)]
        finger_bars = [side(finger // 2) for finger in range(ng)]
        pins = len(set(stripe_nets)) + len(gates)
        right = max(x2 + room, x + 2 * pins * PITCH + 1.5)

        # DIFFUSION BANDS
        # A finger too narrow for two bands takes its stripes out sideways to pads.
        if pads:
            canvas.rect("m1", x + 0.2, y, stripes[0] + 0.08, y + height)
            canvas.rect("m1", stripes[1] - 0.08, y, right - 0.2, y + height)
            canvas.cuts("m1", x + 0.2, y, x1 - 0.3, y + height)
            canvas.cuts("m1", x2 + 0.3, y, right - 0.2, y + height)
            self.pins.append((stripe_nets[0], y, y + height, x, x1 - 0.3))
            self.pins.append((stripe_nets[1], y, y + height, x2 + 0.3, right))
        else:
            nets = [sides[1], common, sides[0]] if len(sides) == 2 else [common, sides[0]]
            # Bands stay 0.8 um wide at most, because their overlap with the other nets' stripes
            # and with each other loads the pair's drains.
            share = (height - 0.1) / len(nets)
            band = min(share - 0.3, 0.8)
            assert band >= 0.29, (kind, w, ng)
            bands = {net: (y + 0.05 + (i + 0.5) * share - band / 2, y + 0.05 + (i + 0.5) * share + band / 2)
                     for i, net in enumerate(nets)}
            for stripe, net in zip(stripes, stripe_nets):
                canvas.cuts("m1", stripe - 0.105, bands[net][0], stripe + 0.105, bands[net][1], side=0.01)
            for net, (low, high) in bands.items():
                canvas.rect("m2", x, low, right, high)
                self.pins.append((net, low, high, x, right))

        # GATE BARS
        # Each bar takes its own fingers through short poly stubs and stays 0.22 um clear of the
        # ends of the others.
        g1, g2 = fingers[0][0], fingers[-1][1]
        count = int((g2 - g1 + 0.26) // 0.36)
        start = (g1 + g2) / 2 - (count * 0.36 - 0.2) / 2
        for bar, (edge, sign) in zip("ab", ((y + height, 1), (y, -1))):
            if bar == "b" and len(gates) == 1:
                break

            def away(distance):
                return edge + sign * distance

            canvas.rect("gatpoly", g1 - 0.1, away(0.40), g2 + 0.1, away(0.85))
            for (left, right_edge), owner in zip(fingers, finger_bars):
                if owner == bar or len(gates) == 1:
                    canvas.rect("gatpoly", left, away(0.0), right_edge, away(0.40))
            for i in range(count):
                canvas.rect("cont", start + i * 0.36, away(0.55), start + i * 0.36 + 0.16, away(0.71))
            canvas.rect("m1", start - 0.05, away(0.50), max(start + count * 0.36 - 0.15, start + 0.4), away(0.80))
            for i in range(0, count, 3):
                centre = start + i * 0.36 + 0.08
                canvas.cuts("m1", centre - 0.145, away(0.50), centre + 0.145, away(0.80))
            canvas.rect("m2", x, away(0.50), right, away(1.50))
            self.pins.append((gates[bar == "b"], min(away(0.5), away(1.5)), max(away(0.5), away(1.5)), x, right))
        return right, height

    def block(self, kind, bulk, devices, x, y):
        """Devices side by side behind one tie, in one well for PMOS."""
        canvas = self.canvas
        tie = x + 5.5
        start = cursor = tie + 2.2
        heights = []
        for device in devices:
            cursor, height = self.mos(kind, *device[:3], cursor, y, *device[3:])
            heights.append(height)
            cursor += DEVICE_GAP
        tall = max(max(heights), 2.0)
        end = cursor - DEVICE_GAP

        # TIES
        # A tie beside the first device and a strip over the gate bars, joined on Metal1, keep every
        # diffusion within 20 um of a tie (LU.a, LU.b).
        tap = "ntap1" if kind == "pmos" else "ptap1"
        canvas.place(tap, dict(w="1u", l=f"{tall:g}u"), tie, y)
        canvas.place(tap, dict(w=f"{end - tie:g}u", l="1u"), tie, y + tall + 2.0)
        canvas.rect("m1", tie + 0.08, y + tall - 0.5, tie + 0.92, y + tall + 2.5)
        middle = y + tall / 2
        canvas.cuts("m1", tie + 0.08, middle - 0.4, tie + 0.92, middle + 0.4)
        canvas.rect("m2", x, middle - 0.4, tie + 0.92, middle + 0.4)
        self.pins.append((bulk, middle - 0.4, middle + 0.4, x, tie + 0.5))
        if kind == "pmos":
            canvas.rect("nwell", tie - 0.4, y - 0.4, end + 0.4, y + tall + 3.4)
        assert start > tie
        return end, tall + 3.0

    def resistors(self, parts, x, y):
        """Horizontal rppd bars stacked one above the other, heads out on Metal2 to each side."""
        canvas = self.canvas
        room = len(parts) * PITCH + 1.5
        body = x + room + 0.5
        length = max(part[1] for part in parts)
        far = body + length + 0.5 + room
        step = y
        for w, l, left_net, right_net in parts:
            canvas.place("rppd", dict(w=f"{w:g}u", l=f"{l:g}u", b=0), body + l, step, rotation=1)
            heads = ((body - 0.43, body - 0.13, left_net, x), (body + l + 0.13, body + l + 0.43, right_net, far))
            for head_left, head_right, net, end in heads:
                canvas.cuts("m1", head_left, step + 0.02, head_right, step + w - 0.02)
                canvas.rect("m2", min(end, head_left), step + 0.02, max(end, head_right), step + w - 0.02)
                low, high = min(end, head_left), max(end, head_right)
                self.pins.append((net, step + 0.02, step + w - 0.02, low, high))
            step += w + 1.0  # SalBlock of neighbours 0.42 um apart
        return far, step - y

    def cap(self, w, top_net, bottom_net, x, y, mirror):
        """A MIM with its bottom plate dropped on Metal5 and its top plate taken up to TopMetal2 and
        down beside the cap, because TopMetal1 may not cross the MIM edge."""
        canvas = self.canvas
        canvas.place("cmim", dict(w=f"{w:g}u", l=f"{w:g}u"), x, y)
        bottom = (x + w - 3.0, x + w - 1.0) if mirror else (x + 1.0, x + 3.0)
        plate = (x + 0.55, x + 5.5) if mirror else (x + w - 5.5, x + w - 0.55)
        self.drops.append((bottom_net, *bottom, y))
        canvas.cuts("tm1", plate[0], y + 0.55, plate[1], y + min(w, 20) - 0.55)
        canvas.rect("tm2", plate[0], y - 7.0, plate[1], y + min(w, 20) - 0.55)
        canvas.cuts("m5", plate[0], y - 7.0, plate[1], y - 3.0)
        canvas.cuts("tm1", plate[0], y - 7.0, plate[1], y - 3.0)
        self.drops.append((top_net, plate[0] + 1.5, plate[1] - 1.5, y - 3.0))

    # ROUTING

    def route(self, bottom):
        """Give every pin a riser on a free grid place, narrow pins first, then wide pins a few more."""
        canvas = self.canvas
        taken = set()
        risers = []

        def free(pin):
            low, high = int((pin[3] + 0.3) // PITCH) + 1, int((pin[4] - 0.3) // PITCH)
            return [place for place in range(low, high + 1) if place not in taken]

        order = sorted(self.pins, key=lambda pin: pin[4] - pin[3])
        for pin in order:
            places = free(pin)
            assert places, f"no riser place for {pin}"
            place = places[len(places) // 2]
            taken.add(place)
            risers.append((pin, place))
        for pin in order:
            extra = min(3, int((pin[4] - pin[3]) // 12))
            places = free(pin)
            for place in places[::max(1, len(places) // (extra + 1))][1:extra + 1]:
                taken.add(place)
                risers.append((pin, place))

        nets = sorted({pin[0] for pin in self.pins} | {drop[0] for drop in self.drops},
                      key=lambda net: (net not in PORTS, PORTS.index(net) if net in PORTS else 0, net))
        track = {net: bottom + index * PITCH for index, net in enumerate(nets)}
        spans = {net: [] for net in nets}
        for (net, low, high, left, right), place in risers:
            x = place * PITCH
            y = track[net]
            middle = (low + high) / 2
            reach = min(high - low, 1.0) / 2
            canvas.cuts("m2", x - 0.2, middle - reach, x + 0.2, middle + reach)
            canvas.rect("m3", x - 0.2, middle - reach, x + 0.2, y + 0.25)
            canvas.cuts("m3", x - 0.2, y - 0.25, x + 0.2, y + 0.25)
            spans[net] += [x - 0.2, x + 0.2]
        for net, left, right, top in self.drops:
            y = track[net]
            canvas.rect("m5", left, y - 0.25, right, top)
            canvas.cuts("m4", left, y - 0.25, right, y + 0.25)
            spans[net] += [left, right]
        for net in nets:
            y = track[net]
            canvas.rect("m4", min(spans[net]) - 0.3, y - 0.25, max(spans[net]) + 0.3, y + 0.25)
            if net in PORTS:
                canvas.label("m4", net, min(spans[net]), y)
        return bottom + len(nets) * PITCH


def draw(name, size):
    ota = Ota(name)
    ntail, npair, nout = size["ntail"], size["npair"], size["nout"]

    # NMOS AND RESISTOR ROW
    # The mirror loads and the output devices are each one row of a, b, b, a units, so both sides
    # share a centroid. The CMFB diodes sit the same way, one unit a side.
    y = 2.0
    x, height = ota.block("nmos", "vss", [
        (ntail * 2.5, 0.3, ntail, "vss", ("x1p", "x1n"), ("ncm",)),
        (nout * 4, 0.2, nout, "vss", ("outp", "outn"), ("x1p", "x1n")),
        (10, 0.3, 4, "vss", ("ncm", "nref"), ("ncm", "nref")),
        (0.5, 4, 1, "vss", ("stuck_b",), ("cm",), True),
    ], 0, y)
    tallest = height
    # zero resistors stacked, one a side, at one size
    x, height = ota.resistors([(2, size["lzero"], "x1p", "zp"), (2, size["lzero"], "x1n", "zn")], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    # CMFB degeneration, a matched pair
    x, height = ota.resistors([(1, 7.6, "csense", "ctail"), (1, 7.6, "cref", "ctail")], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    # sense resistors in two halves each, interleaved p, n, n, p
    x, height = ota.resistors([
        (0.5, 19, "sense_p", "sense_p_half"), (0.5, 19, "sense_n", "sense_n_half"),
        (0.5, 19, "cm", "sense_n_half"), (0.5, 19, "cm", "sense_p_half"),
    ], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    width = x

    # PMOS ROW
    # The output sources sit a, b, b, a next to the ib diode, the tail and the CMFB tail, all at
    # 10 um fingers and one length, so that the mirror ratios hold. The CMFB pair has a well each,
    # tied to its source, and the two stand side by side.
    y += tallest + 2 * ROW_GAP
    x, height = ota.block("pmos", "vdd", [
        (nout * 20, 0.5, 2 * nout, "vdd", ("outp", "outn"), ("ib",)),
        (20, 0.5, 2, "vdd", ("ib",), ("ib",)),
        (ntail * 10, 0.5, ntail, "vdd", ("tail",), ("ib",)),
        (40, 0.5, 4, "vdd", ("ctail",), ("ib",)),
    ], 0, y)
    tallest = height
    x, height = ota.block("pmos", "csense", [(40, 0.2, 4, "csense", ("ncm",), ("cm",))], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    x, height = ota.block("pmos", "cref", [(40, 0.2, 4, "cref", ("nref",), ("vcm",))], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    # release pull-downs a, b, b, a and the detector PMOS
    x, height = ota.block("pmos", "vdd", [
        (80, 0.13, 16, "vss", ("inp", "inn"), ("stuck_b",)),
        (2, 0.13, 1, "vdd", ("stuck_b",), ("cm",)),
    ], x + BLOCK_GAP, y)
    tallest = max(tallest, height)
    width = max(width, x)

    # INPUT PAIR
    # One row of a, b, b, a units in a well tied to the tail, with a shorted dummy of two
    # fingers at each end.
    y += tallest + 2 * ROW_GAP
    dummy = (20, 0.2, 2, "tail", ("tail",), ("tail",))
    x, height = ota.block("pmos", "tail", [
        dummy, (npair * 20, 0.2, 2 * npair, "tail", ("x1p", "x1n"), ("inp", "inn")), dummy,
    ], 0, y)
    width = max(width, x)

    # MILLER AND SENSE CAPS
    # The Miller caps stand at the two ends, mirror images about the middle, with the sense caps
    # between them.
    bottom = y + height + ROW_GAP
    side, sense = size["cside"], 11.5
    y_cap = bottom + len({pin[0] for pin in ota.pins}) * PITCH + 9.0
    total = 2 * side + 2 * sense + 3 * 6.0
    x = max(width - total, 0) / 2
    ota.cap(side, "zp", "outp", x, y_cap, False)
    ota.cap(sense, "sense_p", "cm", x + side + 6.0, y_cap, False)
    ota.cap(sense, "sense_n", "cm", x + side + sense + 12.0, y_cap, True)
    ota.cap(side, "zn", "outn", x + side + 2 * sense + 18.0, y_cap, True)
    ota.route(bottom)
    return ota


folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
os.makedirs(folder, exist_ok=True)
for name, size in CELLS.items():
    draw(name, size).canvas.write(folder)

import sys

from draw import Drawing, grid, um

BUS_PITCH, BUS_W, CAP_GAP = 2.5, 1.2, 6.0
X_TIE, Y_TIE = -1.0, -5.5


def mos(drawing, kind, w, l, ng, x, y, reach=1.5):
    """A PCell transistor with even stripes strapped low and odd stripes high on Metal2, and its
    gates joined by a poly bar below with a Metal1 strap. The low strap runs on to the left and
    the high one to the right, where their risers stand."""
    cell = drawing.place(kind, dict(w=f"{w}u", l=f"{l}u", ng=ng), x, y)
    active = drawing.shapes_of(cell, "activ")[0]
    finger = um(active.height())
    x1, x2 = x + um(active.left), x + um(active.right)
    stripes = [x + um(box.center().x) for box in drawing.shapes_of(cell, "m1")]
    gates = [(x + um(box.left), x + um(box.right)) for box in drawing.shapes_of(cell, "gatpoly")]
    half = um(grid(finger / 2))
    bands = [(y + 0.05, y + half - 0.15), (y + half + 0.15, y + finger - 0.05)]
    for index, stripe in enumerate(stripes):
        low, high = bands[index % 2]
        drawing.cuts("m1", stripe - 0.105, low, stripe + 0.105, high, side=0.01)
    drawing.rect("m2", x1 - reach, bands[0][0], x2, bands[0][1])
    drawing.rect("m2", x1, bands[1][0], x2 + reach, bands[1][1])
    g1, g2 = gates[0][0], gates[-1][1]
    drawing.rect("gatpoly", g1 - 0.1, y - 0.55, g2 + 0.1, y - 0.10)
    count = max(1, int((g2 - g1 + 0.26) // 0.36))
    start = (g1 + g2) / 2 - (count * 0.36 - 0.2) / 2
    for i in range(count):
        drawing.rect("cont", start + i * 0.36, y - 0.41, start + i * 0.36 + 0.16, y - 0.25)
    metal_right = max(start + count * 0.36 - 0.15, start + 0.4)
    gate = (start - 0.05, y - 0.50, metal_right, y - 0.20)
    drawing.rect("m1", *gate)
    return dict(x1=x1, x2=x2, bands=bands, gate=gate, reach=reach)


class Network:
    """Resistor rows, switches and inverters under a band of Metal4 buses, MIM caps above it."""

    def __init__(self, name, buses, bus_y):
        self.drawing = Drawing(name)
        self.buses = buses
        self.bus_base = bus_y
        self.cap_y = bus_y + len(buses) * BUS_PITCH + 3.0
        self.x_end = 0.0

    def bus_y(self, net):
        return self.bus_base + self.buses.index(net) * BUS_PITCH

    def riser(self, net, x, band, lower="m2"):
        """Metal3 from a Metal2 or Metal3 band up to the net's Metal4 bus."""
        if lower == "m2":
            self.drawing.cuts("m2", x - 0.3, band[0], x + 0.3, band[1])
        top = self.bus_y(net) + BUS_W
        self.drawing.rect("m3", x - 0.3, min(band[0], self.bus_y(net)), x + 0.3, top)
        self.drawing.cuts("m3", x - 0.3, self.bus_y(net), x + 0.3, top)

    def row(self, x, w, l, chains):
        """One row of rppd units, p and n alternating between two dummies, so that a gradient
        moves both sides alike. chains maps each side to its units, as chain() lists them.

        A chain turns at the top after its even units and at the bottom after odd ones. Joints of
        the p side run on Metal2 nearer the row than those of the n side.
        """
        drawing = self.drawing
        pitch = max(w + 0.3, 2.0)
        units = len(chains["p"])
        columns = 2 * units + 2
        heads = [drawing.resistor(w, l, x + index * pitch, 0.0) for index in range(columns)]
        for side, offset in (("p", 1), ("n", 2)):
            column = [offset + 2 * unit for unit in range(units)]
            level = 0.9 if side == "p" else 1.9
            for unit, (_, position, node_in, node_out) in enumerate(chains[side]):
                # a chain's unit conducts up when its position is even
                up = position % 2 == 0
                ends = (heads[column[unit]][0], heads[column[unit]][1])
                start, end = (ends[0], ends[1]) if up else (ends[1], ends[0])
                # The two ends of a unit rise on either side of its axis, so that both ends of a
                # one-unit chain can rise in its column.
                for node, head, shift in ((node_in, start, -0.45), (node_out, end, 0.45)):
                    if node:
                        middle = (head[0] + head[2]) / 2 + shift
                        drawing.cuts("m1", head[0], head[1], head[2], head[3])
                        drawing.cuts("m2", middle - 0.3, head[1] - 0.05, middle + 0.3, head[3] + 0.05)
                        self.riser(node, middle, (head[1] - 0.05, head[3] + 0.05), lower="m3")
                if node_out is None:
                    a, b = end, heads[column[unit + 1]][up]
                    y = a[3] + level if up else a[1] - level - 0.5
                    for head in (a, b):
                        middle = (head[0] + head[2]) / 2
                        drawing.rect("m1", middle - 0.25, min(head[1], y), middle + 0.25, max(head[3], y + 0.5))
                        drawing.cuts("m1", middle - 0.25, y, middle + 0.25, y + 0.5)
                    drawing.rect("m2", (a[0] + a[2]) / 2 - 0.25, y, (b[0] + b[2]) / 2 + 0.25, y + 0.5)

        # The dummies are shorted head to head and tied to vss.
        for index in (0, columns - 1):
            lower, upper = heads[index]
            drawing.rect("m1", lower[0], Y_TIE + 0.5, lower[2], upper[3])
        self.x_end = x + columns * pitch
        return self.x_end

    def switch(self, x, y, w, ng, drain, gate_net, source):
        device = mos(self.drawing, "nmos", w, 0.2, ng, x, y)
        self.riser(drain, device["x1"] - 1.1, device["bands"][0])
        self.riser(source, device["x2"] + 1.1, device["bands"][1])

        # The gate leaves on Metal1 below its strap, clear of the drain strap's Metal2.
        gate = device["gate"]
        self.drawing.rect("m1", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[3])
        self.drawing.cuts("m1", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[1] - 0.4)
        self.drawing.cuts("m2", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[1] - 0.4)
        self.riser(gate_net, gate[0] + 0.4, (gate[1] - 1.2, gate[1] - 0.4), lower="m3")
        return device["x2"] + device["reach"] + 3.0

    def inverter(self, x, y, input_port, output):
        drawing = self.drawing
        low_side = mos(drawing, "nmos", 1, 0.13, 1, x, y)
        high_side = mos(drawing, "pmos", 2, 0.13, 1, x + 5.0, y)
        for device in (low_side, high_side):
            self.riser(output, device["x2"] + 1.1, device["bands"][1])
        self.riser("vss", low_side["x1"] - 1.1, low_side["bands"][0])
        drawing.rect("m1", low_side["gate"][0], low_side["gate"][1], high_side["gate"][2], low_side["gate"][3])
        drawing.label("m1", input_port, (low_side["gate"][2] + high_side["gate"][0]) / 2, low_side["gate"][1] + 0.15)

        # SUPPLY TIE
        low = high_side["bands"][0]
        y_ntap = y + 2.6
        x_tie = high_side["x1"] - 1.4
        drawing.place("ntap1", dict(w=f"{high_side['x2'] - x_tie + 0.8:.3f}u", l="1u"), x_tie - 0.3, y_ntap)
        drawing.rect("nwell", x_tie - 0.8, y - 0.7, high_side["x2"] + 1.0, y_ntap + 1.4)
        drawing.cuts("m1", x_tie, y_ntap + 0.2, x_tie + 0.6, y_ntap + 0.8)
        drawing.cuts("m2", x_tie, y_ntap + 0.2, x_tie + 0.6, y_ntap + 0.8)
        self.riser("vdd", x_tie + 0.3, low)
        return high_side["x2"] + 3.5

    def finish(self, caps, ports, folder):
        drawing = self.drawing

        # SUBSTRATE TIE
        x_tie_end = self.x_end + 2.0
        drawing.place("ptap1", dict(w=f"{x_tie_end - X_TIE:.3f}u", l="1u"), X_TIE, Y_TIE)
        drawing.rect("m1", X_TIE + 0.08, Y_TIE + 0.08, x_tie_end - 0.08, Y_TIE + 0.92)
        self.riser("vss", x_tie_end - 0.5, (Y_TIE + 0.2, Y_TIE + 0.8))
        drawing.cuts("m1", x_tie_end - 1.0, Y_TIE + 0.2, x_tie_end, Y_TIE + 0.8)

        # BUSES
        x_caps = sum(side for side, _, _ in caps) + CAP_GAP * len(caps)
        for net in self.buses:
            drawing.rect("m4", X_TIE, self.bus_y(net), max(x_caps, x_tie_end), self.bus_y(net) + BUS_W)
            if net in ports:
                drawing.label("m4", net, 0.0, self.bus_y(net) + BUS_W / 2)

        # MIM CAPS
        # Bottom plates drop on Metal5 to their buses. A top plate is reached from TopMetal2 only,
        # because TopMetal1 may not cross a MIM edge.
        x = 0.0
        for side, top_net, bottom_net in caps:
            drawing.place("cmim", dict(w=f"{side}u", l=f"{side}u"), x, self.cap_y)
            # TopMetal2 wider than 30 um needs slits, so the plate is contacted in one corner only.
            drawing.cuts("tm1", x + side - 20.0, self.cap_y + 0.55, x + side - 0.55, self.cap_y + 20.0)
            y = self.bus_y(bottom_net)
            drawing.rect("m5", x + 1.0, y, x + 5.0, self.cap_y + 1.0)
            drawing.cuts("m4", x + 1.0, y, x + 5.0, y + BUS_W)
            y = self.bus_y(top_net)
            pad = (x + side - 6.0, y - 0.6, x + side - 2.0, y + BUS_W + 0.6)
            drawing.cuts("m4", pad[0], y, pad[2], y + BUS_W)
            drawing.cuts("m5", *pad)
            drawing.cuts("tm1", *pad)
            drawing.rect("tm2", pad[0], pad[1], pad[2], self.cap_y + 2.0)
            x += side + CAP_GAP

        drawing.write(folder)


def chain(units, nodes, taps=()):
    """(name, position, node in, node out) for each unit of a series chain, with nodes at its
    ends and after each unit count in taps."""
    ends = {0: nodes[0], units: nodes[-1], **{tap: node for tap, node in zip(taps, nodes[1:-1])}}
    return [(nodes[0], position, ends.get(position), ends.get(position + 1)) for position in range(units)]


# CG NETWORK
# R1 and R1l are built from one rppd unit (w 2 um, l 2.2 um, 319 ohm), 15 and 4 in series, so
# that their ratio, which sets the gain step, holds over process. The chain runs inp, R1, outp,
# R1l, lp.
CG_CAPS = [  # square MIMs left to right: side in um, top plate's net, bottom plate's net
    (57.7, "inp", "vss"), (57.7, "inp", "vss"), (28.83, "inp", "outp"), (49.98, "lp", "outp"),
    (40.8, "inp", "inn"), (49.98, "ln", "outn"), (28.83, "inn", "outn"), (57.7, "inn", "vss"),
    (57.7, "inn", "vss")]


def draw_cg(folder):
    network = Network("tia_cg_network", ["inp", "inn", "outp", "outn", "lp", "ln", "vss", "vdd", "range_l"], 8.0)
    chains = {side: chain(19, [f"in{side}", f"out{side}", f"l{side}"], taps=[15]) for side in "pn"}
    x = network.row(0.0, 2.0, 2.2, chains) + 3.0

    # RANGE L SWITCHES
    # Each switch sits between inp and lp, on the virtual-ground side of R1l, where its
    # overdrive does not follow the output swing. Its 13 ohm at tt is in the schematic.
    for side in "pn":
        x = network.switch(x, -20.0, 200, 20, f"in{side}", "range_l", f"l{side}")

    # RANGE DECODE
    x = network.inverter(x, -16.0, "range_h", "range_l")
    network.x_end = max(network.x_end, x)
    network.finish(CG_CAPS, ["inp", "inn", "outp", "outn", "vss", "vdd"], folder)


# CS NETWORK
# Each binary shunt of the trim is a chain of 1, 2 or 4 rppd units of one size for its range
# (w 0.5 um, l 37.4 um in range H, 81.3 um in range L), so that the LSB steps keep their ratio.
# The trim switches sit between the virtual ground (inp, or lp behind the range L switch) and
# their shunt, where their Ron, 0.5% of the MSB shunt at ss_cold, changes least with the signal.
CS_CAPS = [
    (57.7, "inp", "vss"), (57.7, "inp", "vss"), (41.14, "inp", "outp"), (40.8, "inp", "inn"),
    (41.14, "inn", "outn"), (57.7, "inn", "vss"), (57.7, "inn", "vss")]


def draw_cs(folder):
    buses = [net + side for net in ("in", "out", "l") for side in "pn"]
    buses += [f"{bank}{bit}_{side}" for bank in "hl" for bit in range(3) for side in "pn"]
    buses += ["range_l", "trim0_b", "trim1_b", "trim2_b", "vss", "vdd"]
    network = Network("tia_cs_network", buses, 92.0)

    # R2h and R2l are single w 2 um bars, each in its own row.
    x = network.row(0.0, 2.0, 19.93, {side: chain(1, [f"in{side}", f"out{side}"]) for side in "pn"}) + 3.0
    x = network.row(x, 2.0, 43.81, {side: chain(1, [f"l{side}", f"out{side}"]) for side in "pn"}) + 3.0
    for bank, length in (("h", 37.4), ("l", 81.3)):
        chains = {side: [] for side in "pn"}
        for side in "pn":
            for bit, units in ((0, 4), (1, 2), (2, 1)):
                chains[side] += chain(units, [f"{bank}{bit}_{side}", f"out{side}"])
        x = network.row(x, 0.5, length, chains) + 3.0

    # SWITCHES
    for side in "pn":
        x = network.switch(x, -20.0, 200, 20, f"in{side}", "range_l", f"l{side}")
        for bit in range(3):
            x = network.switch(x, -20.0, 40, 4, f"in{side}", f"trim{bit}_b", f"h{bit}_{side}")
            x = network.switch(x, -20.0, 40, 4, f"l{side}", f"trim{bit}_b", f"l{bit}_{side}")

    # CONTROL DECODE
    x = network.inverter(x, -16.0, "range_h", "range_l")
    for bit in range(3):
        x = network.inverter(x, -16.0, f"trim{bit}", f"trim{bit}_b")
    network.x_end = max(network.x_end, x)
    network.finish(CS_CAPS, ["inp", "inn", "outp", "outn", "vss", "vdd"], folder)


folder = sys.argv[1] if len(sys.argv) > 1 else "build/gds"
draw_cg(folder)
draw_cs(folder)

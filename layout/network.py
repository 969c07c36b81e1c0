import sys

from draw import Drawing, grid, um

# RESISTOR UNITS
# R1 and R1l are built from one rppd unit (w 2 um, l 2.2 um, 319 ohm), 15 and 4 in series, so
# that their ratio, which sets the gain step, holds over process.
UNIT_W, UNIT_L, PITCH = 2.0, 2.2, 2.3
R1_UNITS, R1L_UNITS = 15, 4

# CAPS
# Square MIMs left to right along the cap row: side in um, top plate's net, bottom plate's net.
# Each 10 pF cap is two, because one MIM may not exceed 5625 um2 (MIM.g).
CAPS = [(57.7, "inp", "vss"), (57.7, "inp", "vss"), (28.83, "inp", "outp"), (49.98, "lp", "outp"),
        (40.8, "inp", "inn"), (49.98, "ln", "outn"), (28.83, "inn", "outn"), (57.7, "inn", "vss"),
        (57.7, "inn", "vss")]
CAP_GAP = 6.0
BUSES = ["inp", "inn", "outp", "outn", "lp", "ln", "vss", "range_l"]
BUS_Y, BUS_PITCH, BUS_W = 8.0, 2.5, 1.2
CAP_Y = BUS_Y + len(BUSES) * BUS_PITCH + 3.0


def bus_y(net):
    return BUS_Y + BUSES.index(net) * BUS_PITCH


def mos(drawing, kind, w, l, ng, x, y, reach=0.0):
    """A PCell transistor with even stripes strapped low and odd stripes high on Metal2, and its
    gates joined by a poly bar below with a Metal1 strap. reach runs the low strap on to the left
    and the high one to the right."""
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
    return dict(x1=x1, x2=x2, bands=bands, gate=gate, stripes=stripes)


def riser(drawing, net, x, band, lower="m2"):
    """Metal3 from a Metal2 or Metal3 band up to the net's Metal4 bus."""
    if lower == "m2":
        drawing.cuts("m2", x - 0.3, band[0], x + 0.3, band[1])
    top = bus_y(net) + BUS_W
    drawing.rect("m3", x - 0.3, min(band[0], bus_y(net)), x + 0.3, top)
    drawing.cuts("m3", x - 0.3, bus_y(net), x + 0.3, top)


def draw_cg(folder):
    drawing = Drawing("tia_cg_network")

    # RESISTOR ROW
    # The p and n units alternate along one row between two dummies, so that a gradient moves
    # both sides alike. Each chain runs inp, 15 R1 units, outp, 4 R1l units, lp, turning at the
    # top after even units and at the bottom after odd ones.
    units = R1_UNITS + R1L_UNITS
    columns = 2 * units + 2
    heads = [drawing.resistor(UNIT_W, UNIT_L, index * PITCH, 0.0) for index in range(columns)]
    ports = {}
    for side, offset in (("p", 1), ("n", 2)):
        column = [offset + 2 * unit for unit in range(units)]
        level = 0.9 if side == "p" else 1.9
        for unit in range(units - 1):
            upper = unit % 2 == 0
            a, b = heads[column[unit]][upper], heads[column[unit + 1]][upper]
            y = a[3] + level if upper else a[1] - level - 0.5
            for head in (a, b):
                middle = (head[0] + head[2]) / 2
                drawing.rect("m1", middle - 0.25, min(head[1], y), middle + 0.25, max(head[3], y + 0.5))
                drawing.cuts("m1", middle - 0.25, y, middle + 0.25, y + 0.5)
            drawing.rect("m2", (a[0] + a[2]) / 2 - 0.25, y, (b[0] + b[2]) / 2 + 0.25, y + 0.5)
        last = units - 1
        ports["in" + side] = heads[column[0]][0]
        ports["out" + side] = heads[column[R1_UNITS - 1]][(R1_UNITS - 1) % 2 == 0]
        ports["l" + side] = heads[column[last]][last % 2 == 0]

    # Port heads rise on Metal3 over the row to their buses.
    for net, head in ports.items():
        middle = (head[0] + head[2]) / 2
        drawing.cuts("m1", head[0], head[1], head[2], head[3])
        drawing.cuts("m2", middle - 0.3, head[1] - 0.05, middle + 0.3, head[3] + 0.05)
        riser(drawing, net, middle, (head[1] - 0.05, head[3] + 0.05), lower="m3")
    width = columns * PITCH

    # SUBSTRATE TIE
    # The dummies are shorted head to head and tied to vss.
    y_tie = -5.5
    x_end = width + 40.0
    drawing.place("ptap1", dict(w=f"{x_end + 1.0:.3f}u", l="1u"), -1.0, y_tie)
    drawing.rect("m1", -0.92, y_tie + 0.08, x_end - 0.08, y_tie + 0.92)
    for index in (0, columns - 1):
        lower, upper = heads[index]
        drawing.rect("m1", lower[0], y_tie + 0.5, lower[2], upper[3])
    riser(drawing, "vss", width + 1.0, (y_tie + 0.2, y_tie + 0.8))
    drawing.cuts("m1", width + 0.5, y_tie + 0.2, width + 1.5, y_tie + 0.8)

    # RANGE L SWITCHES
    # Each switch sits between inp and lp, on the virtual-ground side of R1l, where its
    # overdrive does not follow the output swing. Its 13 ohm at tt is in the schematic.
    x_switch = width + 4.0
    for side in ("p", "n"):
        switch = mos(drawing, "nmos", 200, 0.2, 20, x_switch, -20.0)
        low, high = switch["bands"]
        riser(drawing, "in" + side, switch["x1"] + 2.0, low)
        riser(drawing, "l" + side, switch["x2"] - 2.0, high)

        # The gate leaves on Metal1 below the strap, clear of the source strap's Metal2.
        gate = switch["gate"]
        drawing.rect("m1", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[3])
        drawing.cuts("m1", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[1] - 0.4)
        drawing.cuts("m2", gate[0], gate[1] - 1.2, gate[0] + 0.8, gate[1] - 0.4)
        riser(drawing, "range_l", gate[0] + 0.4, (gate[1] - 1.2, gate[1] - 0.4), lower="m3")
        x_switch = switch["x2"] + 4.0

    # RANGE DECODE
    x_inverter = x_switch + 2.0
    y_inverter = -16.0
    inverter_n = mos(drawing, "nmos", 1, 0.13, 1, x_inverter, y_inverter, reach=1.5)
    inverter_p = mos(drawing, "pmos", 2, 0.13, 1, x_inverter + 5.0, y_inverter, reach=1.5)
    for device, source in ((inverter_n, "vss"), (inverter_p, None)):
        high = device["bands"][1]
        riser(drawing, "range_l", device["x2"] + 1.1, high)
        if source:
            riser(drawing, source, device["x1"] - 1.1, device["bands"][0])
    drawing.rect("m1", inverter_n["gate"][0], inverter_n["gate"][1], inverter_p["gate"][2], inverter_n["gate"][3])
    drawing.label("m1", "range_h", (inverter_n["gate"][2] + inverter_p["gate"][0]) / 2, inverter_n["gate"][1] + 0.15)
    low = inverter_p["bands"][0]
    drawing.label("m2", "vdd", inverter_p["x1"] + 0.2, (low[0] + low[1]) / 2)
    y_ntap = y_inverter + 2.0 + 0.6
    x_tie = inverter_p["x1"] - 1.4
    drawing.place("ntap1", dict(w=f"{inverter_p['x2'] - x_tie + 0.8:.3f}u", l="1u"), x_tie - 0.3, y_ntap)
    drawing.rect("nwell", x_tie - 0.8, y_inverter - 0.7, inverter_p["x2"] + 1.0, y_ntap + 1.4)
    drawing.cuts("m1", x_tie, y_ntap + 0.2, x_tie + 0.6, y_ntap + 0.8)
    drawing.cuts("m2", x_tie, y_ntap + 0.2, x_tie + 0.6, y_ntap + 0.8)
    drawing.rect("m3", x_tie, low[0], x_tie + 0.6, y_ntap + 0.8)
    drawing.cuts("m2", x_tie, low[0], x_tie + 0.6, low[1])

    # BUSES
    # Metal4, one a net, under the whole cap row.
    x_caps = sum(side for side, _, _ in CAPS) + CAP_GAP * len(CAPS)
    for net in BUSES:
        drawing.rect("m4", -1.0, bus_y(net), max(x_caps, x_end), bus_y(net) + BUS_W)
        if net not in ("lp", "ln", "range_l"):
            drawing.label("m4", net, 0.0, bus_y(net) + BUS_W / 2)

    # MIM CAPS
    # Bottom plates drop on Metal5 to their buses. A top plate is reached from TopMetal2 only,
    # because TopMetal1 may not cross a MIM edge.
    x = 0.0
    for side, top_net, bottom_net in CAPS:
        drawing.place("cmim", dict(w=f"{side}u", l=f"{side}u"), x, CAP_Y)
        # TopMetal2 wider than 30 um needs slits, so the plate is contacted in one corner only.
        drawing.cuts("tm1", x + side - 20.0, CAP_Y + 0.55, x + side - 0.55, CAP_Y + 20.0)
        y = bus_y(bottom_net)
        drawing.rect("m5", x + 1.0, y, x + 5.0, CAP_Y + 1.0)
        drawing.cuts("m4", x + 1.0, y, x + 5.0, y + BUS_W)
        y = bus_y(top_net)
        pad = (x + side - 6.0, y - 0.6, x + side - 2.0, y + BUS_W + 0.6)
        drawing.cuts("m4", pad[0], y, pad[2], y + BUS_W)
        drawing.cuts("m5", *pad)
        drawing.cuts("tm1", *pad)
        drawing.rect("tm2", pad[0], pad[1], pad[2], CAP_Y + 2.0)
        x += side + CAP_GAP

    drawing.write(folder)


draw_cg(sys.argv[1] if len(sys.argv) > 1 else "build/gds")

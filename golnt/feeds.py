import sys

import numpy as np

from golnt.ngdata import DataError

MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
SHORT_OHM = 1e-6  # Magic writes zero-ohm joins, which would make the conductance matrix singular


def net_of(node):
    return node.split("__")[0]


def parse(path):
    """Resistors and devices of a flat netlist written by Magic's resistance extraction."""
    try:
        with open(path) as stream:
            text = stream.read()
    except OSError as error:
        raise DataError(f"cannot read {path}: {error}") from error
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    cells = [line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(cells) != 1:
        raise DataError(f"{path} holds {len(cells)} subcircuits, one expected")

    resistors, devices = [], []
    for line in lines:
        words = line.split()
        kind = words[0][0].upper()
        if kind == "R":
            if len(words) < 4:
                raise DataError(f"resistor without a value in {path}: {line}")
            try:
                value = float(words[3])
            except ValueError as error:
                raise DataError(f"resistor value not a number in {path}: {line}") from error
            if not np.isfinite(value) or value < 0:
                raise DataError(f"resistor value out of range in {path}: {line}")
            resistors.append((words[1], words[2], max(value, SHORT_OHM)))
        elif kind == "X":
            nodes = [word for word in words[1:] if "=" not in word]
            devices.append((words[0], nodes[-1], nodes[:-1]))
    if not resistors:
        raise DataError(f"{path} has no wiring resistors, so it is no RC extraction")
    return cells[0], resistors, devices


def resistances(resistors, sources, sinks):
    """Resistance from the shorted sources to each sink alone, and to all sinks shorted.

    A sink that no wire joins to the sources reads infinite.
    """
    sources, sinks = set(sources), list(sinks)
    if not sources or not sinks:
        raise DataError("a feed needs at least one source and one sink node")
    neighbours = {}
    for a, b, value in resistors:
        neighbours.setdefault(a, []).append(b)
        neighbours.setdefault(b, []).append(a)

    # component of the sources
    reached, frontier = set(sources), list(sources)
    while frontier:
        node = frontier.pop()
        for other in neighbours.get(node, ()):
            if other not in reached:
                reached.add(other)
                frontier.append(other)
    inner = sorted(reached - sources)
    index = {node: position for position, node in enumerate(inner)}
    size = len(inner) + 1  # the last row is all sinks merged
    single = np.zeros((len(inner), len(inner)))
    merged = np.zeros((size, size))
    sink_set = set(sinks)

    def stamp(matrix, a, b, conductance):
        if a is not None:
            matrix[a, a] += conductance
        if b is not None:
            matrix[b, b] += conductance
        if a is not None and b is not None:
            matrix[a, b] -= conductance
            matrix[b, a] -= conductance

    for a, b, value in resistors:
        if a not in reached:
            continue
        conductance = 1.0 / value
        stamp(single, index.get(a), index.get(b), conductance)
        a_merged = len(inner) if a in sink_set else index.get(a)
        b_merged = len(inner) if b in sink_set else index.get(b)
        if a_merged != b_merged or a_merged is None:
            stamp(merged, a_merged, b_merged, conductance)

    # one solve for every sink reached: the diagonal of the inverse at the sink rows
    each = np.array([0.0 if sink in sources else np.inf for sink in sinks])
    rows = [position for position, sink in enumerate(sinks) if sink not in sources and sink in index]
    if rows:
        columns = [index[sinks[position]] for position in rows]
        units = np.zeros((len(inner), len(columns)))
        units[columns, range(len(columns))] = 1.0
        each[rows] = np.linalg.solve(single, units)[columns, range(len(columns))]

    if np.any(each == 0):
        together = 0.0
    elif not np.any(np.isfinite(each)):
        together = np.inf
    else:
        keep = [position for position, node in enumerate(inner) if node not in sink_set] + [len(inner)]
        matrix = merged[np.ix_(keep, keep)]
        unit = np.zeros(len(keep))
        unit[-1] = 1.0
        together = float(np.linalg.solve(matrix, unit)[-1])
    return each, together


# FEEDS OF THE CORE

def mos_gates(devices, net, kinds=MOS):
    return [nodes[1] for name, kind, nodes in devices if kind in kinds and net_of(nodes[1]) == net]


def cg_gates(devices, gate_net, source_net):
    """Gate nodes of the transistors whose gate is on gate_net and one end on source_net."""
    return [nodes[1] for name, kind, nodes in devices if kind in MOS and net_of(nodes[1]) == gate_net
            and source_net in (net_of(nodes[0]), net_of(nodes[2]))]


def mos_ends(devices, gate_net, net):
    """Drain or source nodes on net of the transistors whose gate is on gate_net."""
    return [node for name, kind, nodes in devices if kind in MOS and net_of(nodes[1]) == gate_net
            for node in (nodes[0], nodes[2]) if net_of(node) == net]


def plates(devices, net, other=None):
    """MIM plate nodes on net, optionally only of caps whose other plate is on other."""
    found = []
    for name, kind, nodes in devices:
        if kind != "cap_cmim":
            continue
        for mine, theirs in ((nodes[0], nodes[1]), (nodes[1], nodes[0])):
            if net_of(mine) == net and (other is None or net_of(theirs) == other):
                found.append(mine)
    return found


def feeds(devices):
    """Source and sink nodes of every feed that carries uncancelled signal."""
    switch_net = next((net_of(nodes[1]) for name, kind, nodes in devices if kind in MOS
                       and {net_of(nodes[0]), net_of(nodes[2])} == {"rf_in", "bank"}), None)
    return [
        ("gn plates to NMOS CS gates", plates(devices, "gn"), mos_gates(devices, "gn", {"sg13_lv_nmos"})),
        ("gp plates to PMOS CS gates", plates(devices, "gp"), mos_gates(devices, "gp", {"sg13_lv_pmos"})),
        ("Cbn plate to Mn gates", plates(devices, "vbn"), cg_gates(devices, "vbn", "rf_in")),
        ("Cbp plate to Mp gates", plates(devices, "vbp"), cg_gates(devices, "vbp", "xp")),
        ("rf_in pin to Mn sources", ["rf_in"], mos_ends(devices, "vbn", "rf_in")),
        ("rf_in pin to Cxp", ["rf_in"], plates(devices, "rf_in", "xp")),
        ("Cxp plate to Mp sources", plates(devices, "xp", "rf_in"), mos_ends(devices, "vbp", "xp")),
        ("rf_in pin to fixed bank caps", ["rf_in"], plates(devices, "rf_in", "gn") + plates(devices, "rf_in", "gp")),
        ("rf_in pin to range switch", ["rf_in"], mos_ends(devices, switch_net, "rf_in")),
        ("range switch to switched caps", mos_ends(devices, switch_net, "bank"), plates(devices, "bank")),
        ("vss pin to NMOS CS sources", ["vss"], mos_ends(devices, "gn", "vss")),
        ("vdd pin to PMOS CS sources", ["vdd"], mos_ends(devices, "gp", "vdd")),
    ]


# FEEDS OF A MIXER

def mixer_feeds(devices):
    """Source and sink nodes of the signal and LO wiring of one mixer."""
    switch_ends = mos_ends(devices, "lo_p", "sw") + mos_ends(devices, "lo_n", "sw")
    return [
        ("rf pin to coupling cap", ["rf"], plates(devices, "rf", "sw")),
        ("coupling cap to switch sources", plates(devices, "sw", "rf"), switch_ends),
        ("lo_p switch drains to bb_p pin", mos_ends(devices, "lo_p", "bb_p"), ["bb_p"]),
        ("lo_n switch drains to bb_n pin", mos_ends(devices, "lo_n", "bb_n"), ["bb_n"]),
        ("lo_p pin to switch gates", ["lo_p"], mos_gates(devices, "lo_p")),
        ("lo_n pin to switch gates", ["lo_n"], mos_gates(devices, "lo_n")),
    ]


TABLES = {"lnta_core": feeds, "mixer_cg": mixer_feeds, "mixer_cs": mixer_feeds}


def report(path):
    cell, resistors, devices = parse(path)
    if cell not in TABLES:
        raise DataError(f"{path}: no feeds are listed for the cell {cell}")
    rows = []
    for name, sources, sinks in TABLES[cell](devices):
        if not sources or not sinks:
            raise DataError(f"{path}: no nodes for the feed '{name}'")
        each, together = resistances(resistors, sources, sinks)
        rows.append((name, len(sinks), together, float(np.max(each)), float(np.mean(each))))
    return rows


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m golnt.feeds EXTRACTED_RC_NETLIST", file=sys.stderr)
        return 2
    try:
        rows = report(argv[1])
    except DataError as error:
        print(f"feeds: {error}", file=sys.stderr)
        return 1
    print(f"{'feed of ' + argv[1].split('/')[-1]:34} {'ends':>5} {'all, ohm':>9} {'worst':>8} {'mean':>8}")
    for name, count, together, worst, mean in rows:
        print(f"{name:34} {count:5d} {together:9.2f} {worst:8.2f} {mean:8.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

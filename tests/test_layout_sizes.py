import ast
import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
# netlist of each drawn device, and its instance name there where it differs
NETLISTS = {
    "lnta_cg": ["Mn", "Mp", "Rbn", "Rbp", "Rfn", "Rfp", "Cbn", "Cbp", ("Cxp", "Cxp1"),
                ("Mrep_cg", "Mrep")],
    "coupling_bank": ["Cn_fix", "Cp_fix", "Msw", "Rsw", "Rbank"],
    "lnta_cs": ["Rgn", "Rgp", "Rgd", ("Mrep_cs", "Mrep")],
    "lnta_cs_unit": ["MN", "MP"],
}


def layout_sizes(text):
    tree = ast.parse(text)
    for node in tree.body:
        if isinstance(node, ast.Assign) and getattr(node.targets[0], "id", "") == "SIZES":
            expression = compile(ast.Expression(node.value), "SIZES", "eval")
            return eval(expression, {"__builtins__": {}, "dict": dict})
    raise AssertionError("no SIZES dict in the layout script")


def devices(text):
    """Instance name to its parameters, in um, from one subcircuit file."""
    found = {}
    for line in text.splitlines():
        line = line.split(";")[0]
        if not line.startswith("X"):
            continue
        words = line.split()
        values = {}
        for word in words:
            match = re.fullmatch(r"(w|l|ng)=([0-9.]+)(u?)", word)
            if match:
                values[match.group(1)] = float(match.group(2)) if match.group(3) else int(match.group(2))
        found[words[0][1:]] = values
    return found


def spice(name):
    return devices((ROOT / "spice" / f"{name}.spice").read_text())


SIZES = layout_sizes((ROOT / "layout" / "lnta_core.py").read_text())


@pytest.mark.parametrize("cell, entry", [(cell, entry) for cell, entries in NETLISTS.items() for entry in entries])
def test_single_devices_mirror_the_netlists(cell, entry):
    key, instance = entry if isinstance(entry, tuple) else (entry, entry)
    drawn = {name: value for name, value in SIZES[key].items() if name in ("w", "l", "ng")}
    assert drawn == pytest.approx(spice(cell)[instance])


def test_replica_string_and_switched_caps_mirror_the_netlists():
    cg, bank = spice("lnta_cg"), spice("coupling_bank")
    string = [name for name in cg if re.fullmatch(r"Rrep\d+", name)]
    assert len(string) == SIZES["Rrep"]["count"]
    assert all(cg[name] == pytest.approx({"w": SIZES["Rrep"]["w"], "l": SIZES["Rrep"]["l"]}) for name in string)
    for key in ("Cn_sw", "Cp_sw"):
        parts = [bank[name] for name in sorted(bank) if name.startswith(key)]
        assert len(parts) == len(SIZES[key])
        for part, drawn in zip(parts, SIZES[key]):
            assert part == pytest.approx(drawn)


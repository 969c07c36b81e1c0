"""Parallel fingers of a Magic-extracted netlist merged into one device each, with m."""

import re
import sys
from pathlib import Path

from golnt.ngdata import DataError

MOS = re.compile(r"^sg13_(lv|hv)_(nmos|pmos)$")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([fpnum]?)$")
JUNCTION = ("ad", "as", "pd", "ps")
SWAPPED = {"ad": "as", "as": "ad", "pd": "ps", "ps": "pd"}


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise DataError(f"unreadable value {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def device(line):
    """(name, drain, gate, source, bulk, model, parameters) of a MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0][0] in "xX" or not MOS.match(fields[5]):
        return None
    parameters = {}
    for field in fields[6:]:
        key, _, text = field.partition("=")
        if not text:
            raise DataError(f"{fields[0]}: parameter {field!r} has no value")
        parameters[key.lower()] = text
    if value(parameters.get("m", "1")) != 1 or value(parameters.get("ng", "1")) != 1:
        raise DataError(f"{fields[0]}: a single finger with m=1 expected")
    for key in ("w", "l", *JUNCTION):
        if key not in parameters:
            raise DataError(f"{fields[0]}: no {key}")
    return (fields[0], *fields[1:6], parameters)


def merge(text):
    """The netlist with each set of fingers that share nets, model, w and l written as one device.

    The fingers become one instance with m, because the model's ng leaves out a gate capacitance
    of about 1 fF a finger that separate fingers carry. The junction areas and perimeters are the
    fingers' mean, since an edge finger has more than an inner one. Drain and source are
    interchangeable, so a finger drawn the other way round is turned first. A finger whose four
    terminals are one net is a shorted dummy and is left out, as LVS does.
    """
    lines, groups, order = [], {}, []
    for line in text.splitlines():
        if line.startswith("+"):
            raise DataError("continuation lines are not expected in a Magic netlist")
        parsed = device(line)
        if parsed is None:
            lines.append(line)
            continue
        name, drain, gate, source, bulk, model, parameters = parsed
        if drain == gate == source == bulk:
            continue
        key = (frozenset((drain, source)), gate, bulk, model, value(parameters["w"]), value(parameters["l"]))
        if key not in groups:
            groups[key] = {"name": name, "nets": (drain, gate, source, bulk), "model": model,
                           "fingers": 0, "sums": dict.fromkeys(JUNCTION, 0.0), "rest": {}}
            order.append(key)
            lines.append(key)
        group = groups[key]
        turned = drain != group["nets"][0]
        for key_name in JUNCTION:
            source_key = SWAPPED.get(key_name, key_name) if turned else key_name
            group["sums"][key_name] += value(parameters[source_key])
        group["fingers"] += 1
        group["rest"] = {k: v for k, v in parameters.items() if k not in JUNCTION and k not in ("ng", "m")}

    written = []
    for line in lines:
        if isinstance(line, str):
            written.append(line)
            continue
        group = groups[line]
        fields = [group["name"], *group["nets"], group["model"]]
        fields += [f"{key}={text}" for key, text in group["rest"].items()]
        fields += [f"{key}={group['sums'][key] / group['fingers']:.6g}" for key in JUNCTION]
        fields.append(f"m={group['fingers']}")
        written.append(" ".join(fields))
    return "\n".join(written) + "\n"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: python3 -m golnt.merge EXTRACTED MERGED")
    source, target = Path(sys.argv[1]), Path(sys.argv[2])
    try:
        merged = merge(source.read_text())
    except (DataError, OSError) as error:
        sys.exit(f"merge: {source}: {error}")
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(merged)


if __name__ == "__main__":
    main()

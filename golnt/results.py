"""Markdown table of the sign-off figures at each corner, from signoff's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

from golnt.ngdata import DataError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")


def limits(*configurations):
    """Row name to (min, max, unit, stretch) from the [[spec]] tables of the given files."""
    rows = {}
    for path in configurations:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
    return rows


def worst(values, low, high):
    """The value with the least margin to its limits."""
    if not values:
        raise DataError("no values to pick from")

    def margin(value):
        return min(value - low if low is not None else float("inf"),
                   high - value if high is not None else float("inf"))

    return min(values, key=margin)


def bound(low, high, unit):
    if low is not None and high is not None:
        return f"{low:g} to {high:g} {unit}"
    if low is not None:
        return f"at least {low:g} {unit}"
    return f"at most {high:g} {unit}"


def collect(table_path, rows):
    """{row: {corner: [(value, source)]}} for rows with a limit; mismatch samples count at their corner."""
    found = {}
    with open(table_path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "netlist"} <= set(reader.fieldnames):
            raise DataError(f"{table_path}: not a signoff values table")
        for record in reader:
            if record["row"] not in rows:
                continue
            corner = record["where"].split()[0]
            if corner not in CORNERS:
                raise DataError(f"{table_path}: unknown corner in '{record['where']}'")
            try:
                value = float(record["value"])
            except ValueError:
                raise DataError(f"{table_path}: unparsed value '{record['value']}' of {record['row']}") from None
            found.setdefault(record["row"], {}).setdefault(corner, []).append((value, record["netlist"]))
    return found


def markdown(found, rows):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, (low, high, unit, stretch) in rows.items():
        if stretch or name not in found:
            continue
        cells, sources = [], set()
        for corner in CORNERS:
            entries = found[name].get(corner)
            if not entries:
                cells.append("")
                continue
            cells.append(f"{worst([value for value, _ in entries], low, high):.4g}")
            sources.update(source for _, source in entries)
        lines.append(f"| {name} | {bound(low, high, unit)} | " + " | ".join(cells) + f" | {', '.join(sorted(sources))} |")
    return "\n".join(lines)


def main():
    table, *configurations = sys.argv[1:]
    rows = limits(*configurations)
    print(markdown(collect(table, rows), rows))


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError, KeyError) as error:
        sys.exit(f"results: {error}")

"""Markdown table of the sign-off figures at each corner, from signoff's values.csv."""

import csv
import sys
import tomllib
from pathlib import Path

from golnt.ngdata import DataError

CORNERS = ("tt", "ss_hot", "ss_cold", "ff_cold")
# signoff heads each drawn cell of a run's netlist with one of these, the second where the
# configuration names a netlist that the project made from Magic's (make extracted).
EXTRACTED_MARKS = ("extracted by Magic", "extracted by the project")


def limits(*configurations):
    """Row name to (min, max, unit, stretch) from the [[spec]] tables of the given files."""
    rows = {}
    for path in configurations:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                rows[spec["name"]] = (spec.get("min"), spec.get("max"), spec.get("unit", ""), spec.get("stretch", False))
    return rows


def benches(*configurations):
    """Row name to the bench that prints its figure."""
    found = {}
    for path in configurations:
        with open(path, "rb") as stream:
            for spec in tomllib.load(stream).get("spec", []):
                found[spec["name"]] = spec["figure"].split(".")[0]
    return found


DRAWN_LABELS = {(): "schematic", ("lnta_core",): "extracted core",
                ("lnta_core", "mixer_cg", "mixer_cs"): "extracted core and mixers"}


def drawn_cells(text):
    """Names of the cells that a run's netlist holds as Magic extractions, sorted."""
    marks = [line[1:].split(",")[0].strip() for line in text.splitlines()
             if line.startswith("*") and line.rstrip().endswith(EXTRACTED_MARKS)]
    return tuple(sorted(set(marks)))


def core_source(spec_folder, bench):
    """What every run of a bench simulated: 'schematic', 'extracted core' or 'extracted core and mixers'.

    signoff's own table calls every figure of a models configuration schematic,
    so the source is read from the cell netlists of the runs.
    """
    runs = sorted(Path(spec_folder, bench).glob("*/"))
    if not runs:
        raise DataError(f"{spec_folder}: no runs of {bench}")
    found = set()
    for run in runs:
        cells = run / "cells.spice"
        found.add(drawn_cells(cells.read_text(errors="replace") if cells.is_file() else ""))
    if len(found) != 1:
        raise DataError(f"{spec_folder}: runs of {bench} disagree on the drawn cells, {sorted(found)}")
    (drawn,) = found
    if drawn not in DRAWN_LABELS:
        raise DataError(f"{spec_folder}: {bench} simulated the extracted cells {', '.join(drawn)}, which have no label")
    return DRAWN_LABELS[drawn]


# Rows whose figure is an NF estimate, so labelled in every table.
ESTIMATES = ("nf", "nf_mismatch")

# Benches whose figure comes from the equivalent-baseband model, fitted in the same run.
MODEL_LABELS = {"model": "model, fitted on the {core}", "agreement": "model against the {core}"}


def source_label(bench, core):
    """The Source column: what the bench simulated, and whether the figure is the model's."""
    return MODEL_LABELS.get(bench, "{core}").format(core=core)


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


def markdown(found, rows, sources=None):
    lines = ["| Row | Limit | " + " | ".join(CORNERS) + " | Source |",
             "|---|---|" + "---|" * len(CORNERS) + "---|"]
    for name, (low, high, unit, stretch) in rows.items():
        if stretch or name not in found:
            continue
        cells, netlists = [], set()
        for corner in CORNERS:
            entries = found[name].get(corner)
            if not entries:
                cells.append("")
                continue
            cells.append(f"{worst([value for value, _ in entries], low, high):.4g}")
            netlists.update(source for _, source in entries)
        label = sources[name] if sources else ", ".join(sorted(netlists))
        shown = f"{name} (estimate)" if name in ESTIMATES else name
        lines.append(f"| {shown} | {bound(low, high, unit)} | " + " | ".join(cells) + f" | {label} |")
    return "\n".join(lines)


def main():
    table, *configurations = sys.argv[1:]
    rows = limits(*configurations)
    found = collect(table, rows)
    bench_of = benches(*configurations)
    sources = {name: source_label(bench_of[name], core_source(Path(table).parent, bench_of[name]))
               for name in found}
    print(markdown(found, rows, sources))


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError, KeyError) as error:
        sys.exit(f"results: {error}")

"""Conversion and S11 figures over the eight trim codes, and the code worst for each bench's rows."""

import math
import re
import sys
import tomllib
from pathlib import Path

from golnt.ngdata import DataError
from golnt.trim import CODES

BENCHES = ("conv", "s11")
RANGES = (1, 0)
FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
# signoff names a run folder CORNER_code_3.0 or CORNER_code_3.0_range_h_1
SETTING = re.compile(r"_(code|range_h)_(\d+)(?:\.0+)?")
COLUMNS = (("code", "Code"), ("gain_h_db", "Gain H"), ("gain_l_db", "Gain L"), ("gain_step_db", "Step"),
           ("power_h_mw", "Power H"), ("s11_h_db", "S11 H"), ("s11_l_db", "S11 L"))


# RUN FOLDERS

def read_figures(path):
    """{name: value} of the 'name = number' lines that a post printed; anything else but comments fails."""
    path = Path(path)
    if not path.is_file():
        raise DataError(f"{path}: no post output")
    figures = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        match = FIGURE.match(line)
        if not match:
            raise DataError(f"{path}: unparsed line '{line}'")
        try:
            value = float(match.group(2))
        except ValueError:
            raise DataError(f"{path}: unparsed number in '{line}'") from None
        if not math.isfinite(value) or match.group(1) in figures:
            raise DataError(f"{path}: '{line}' is not finite or repeats a figure")
        figures[match.group(1)] = value
    if not figures:
        raise DataError(f"{path}: no figures")
    return figures


def collect(folder, bench, corner):
    """{(code, range_h or None): figures} of every run of `bench` at `corner` under a signoff sim folder."""
    runs = {}
    base = Path(folder) / "spec" / bench
    for run in sorted(base.glob(f"{corner}_*")):
        rest = run.name[len(corner):]
        if not re.fullmatch(f"(?:{SETTING.pattern})+", rest):
            continue
        settings = {name: int(value) for name, value in SETTING.findall(rest)}
        if "code" not in settings:
            continue
        key = (settings["code"], settings.get("range_h"))
        runs[key] = read_figures(run / "post.log")
    codes = sorted({code for code, _ in runs})
    if codes != list(CODES):
        raise DataError(f"{base}: runs for codes {codes} at {corner}, every code from 0 to 7 expected")
    return runs


def sweep_table(conv_runs, s11_runs):
    """{code: {column: value}} from the conv runs (no range) and the s11 runs (both ranges)."""
    table = {}
    for code in CODES:
        row = {"code": code}
        figures = conv_runs.get((code, None))
        if figures is None:
            raise DataError(f"no conv run for code {code}")
        for name in ("gain_h_db", "gain_l_db", "gain_step_db", "power_h_mw"):
            if name not in figures:
                raise DataError(f"conv code {code} printed no {name}")
            row[name] = figures[name]
        for level, column in zip(RANGES, ("s11_h_db", "s11_l_db")):
            figures = s11_runs.get((code, level))
            if figures is None or "s11_worst_db" not in figures:
                raise DataError(f"no s11_worst_db for code {code} at range_h={level}")
            row[column] = figures["s11_worst_db"]
        table[code] = row
    return table


# LIMITS

def bench_rows(limits, corner):
    """{bench: [(row, column, min, max)]}: the binding rows of conv and s11 that hold at `corner`."""
    columns = {"conv.gain_h_db": ("gain_h_db",), "conv.gain_step_db": ("gain_step_db",),
               "conv.gain_l_db": ("gain_l_db",), "conv.power_h_mw": ("power_h_mw",),
               "s11.s11_worst_db": ("s11_h_db", "s11_l_db")}
    rows = {bench: [] for bench in BENCHES}
    for spec in limits.get("spec", []):
        bench = spec["figure"].split(".")[0]
        if bench not in rows or spec.get("stretch") or corner not in spec.get("corners", [corner]):
            continue
        if spec["figure"] not in columns:
            raise DataError(f"row {spec['name']} judges {spec['figure']}, which the sweep does not table")
        for column in columns[spec["figure"]]:
            rows[bench].append((spec["name"], column, spec.get("min"), spec.get("max")))
    for bench, found in rows.items():
        if not found:
            raise DataError(f"no row of {bench} holds at {corner}")
    return rows


def margin(value, low, high):
    """Distance to the nearer limit, negative when outside."""
    distances = [value - low] if low is not None else []
    distances += [high - value] if high is not None else []
    if not distances:
        raise DataError("a row with neither min nor max")
    return min(distances)


def worst_codes(table, rows):
    """Per bench: (code, row, margin) of its least margin over every code and row, and per row its worst code.

    The lower code wins a tie, so that a rerun on the same figures picks the same code.
    """
    chosen, by_row = {}, {}
    for bench, specs in rows.items():
        candidates = []
        for name, column, low, high in specs:
            code = min(CODES, key=lambda code: (margin(table[code][column], low, high), code))
            entry = (margin(table[code][column], low, high), code, f"{name} ({column})")
            by_row[entry[2]] = (code, entry[0])
            candidates.append(entry)
        least, code, name = min(candidates)
        chosen[bench] = (code, name, least)
    return chosen, by_row


# REPORT

def report(table, chosen, by_row, source):
    lines = ["# Trim code sweep", "",
             f"conv and s11 at each trim code, from {source}. Gains and S11 in dB, power in mW.", "",
             "| " + " | ".join(title for _, title in COLUMNS) + " |",
             "|" + "---|" * len(COLUMNS)]
    for code in CODES:
        row = table[code]
        cells = [str(code)] + [f"{row[key]:.2f}" for key, _ in COLUMNS[1:]]
        lines.append("| " + " | ".join(cells) + " |")
    lines += ["", "| Row | Worst code | Margin (dB) |", "|---|---|---|"]
    lines += [f"| {name} | {code} | {least:.2f} |" for name, (code, least) in by_row.items()]
    lines.append("")
    for bench, (code, name, least) in chosen.items():
        lines.append(f"{bench}: code {code}, nearest a limit on {name} by {least:.2f}.")
    return "\n".join(lines) + "\n"


def main(argv):
    if len(argv) != 5:
        raise DataError("usage: python3 -m golnt.code_sweep CONV_FOLDER S11_FOLDER LIMITS CORNER SOURCE")
    conv_folder, s11_folder, limits_path, corner, source = argv
    limits = tomllib.loads(Path(limits_path).read_text())
    table = sweep_table(collect(conv_folder, "conv", corner), collect(s11_folder, "s11", corner))
    chosen, by_row = worst_codes(table, bench_rows(limits, corner))
    sys.stdout.write(report(table, chosen, by_row, source))


if __name__ == "__main__":
    try:
        main(sys.argv[1:])
    except (DataError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"code_sweep: {error}")

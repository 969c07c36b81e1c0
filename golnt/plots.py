"""Datasheet curves from signoff sim runs: S11, trimmed NF estimate and conversion gain."""

import csv
import re
import sys
from pathlib import Path

import numpy as np

from golnt import conv, iip3
from golnt.ngdata import DataError, read_table
from golnt.results import CORNERS
from golnt.s11 import AC_VECTORS, IF_HZ, LO_POINTS, TRAN_VECTORS, reflection, running_reflection


def pyplot():
    # Imported here so that the table readers run where matplotlib is not installed (CI).
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot

    return matplotlib.pyplot


def attempted(runs, name):
    """Whether a run folder exists. One that exists must hold every table, so a failed run stops the plots."""
    if Path(runs, name).is_dir():
        return True
    print(f"plots: no run {Path(runs, name)}, left out", file=sys.stderr)
    return False


def s11_plot(runs, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if not attempted(runs, f"s11_{corner}"):
            continue
        for range_h, style in ((1, "-"), (0, "--")):
            folder = Path(runs, f"s11_{corner}", "spec", "s11", f"{corner}_range_h_{range_h}")
            data = read_table(folder / "s11_ac.dat", required=AC_VECTORS)
            label = f"{corner}, range {'H' if range_h else 'L'}"
            line, = axes.plot(data["frequency"].real / 1e9,
                              20 * np.log10(np.abs(reflection(data["rf_in"], data["i(vport)"]))), style, label=label)

            # LO running, one marker at each tone
            points = []
            for point in LO_POINTS:
                lo = float(point)
                tran = read_table(folder / f"s11_tran_{point}.dat", required=TRAN_VECTORS)
                value = running_reflection(tran["time"], tran["rf_in"], tran["i(vport)"], lo)
                points.append(((lo + IF_HZ) / 1e9, 20 * np.log10(abs(value))))
            axes.plot(*zip(*points), "o", color=line.get_color(), markersize=3)
    axes.axhline(-10, color="black", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB), markers with the LO running")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def nf_plot(runs, output):
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if not attempted(runs, f"trim_{corner}"):
            continue
        folder = Path(runs, f"trim_{corner}", "spec", "trim", corner)
        codes = [line.split("=")[1] for line in (folder / "command.log").read_text().splitlines()
                 if line.startswith("trim_code =")]
        if len(codes) != 1:
            raise DataError(f"{folder / 'command.log'}: {len(codes)} trim codes")
        chosen = int(float(codes[0]))
        with open(folder / "trim.csv") as stream:
            rows = {int(row["code"]): row for row in csv.DictReader(stream)}
        if chosen not in rows:
            raise DataError(f"{folder / 'trim.csv'}: no row for code {chosen}")
        columns = [name for name in rows[chosen] if name.startswith("nf_")]
        lo = [float(name[3:].split("ghz")[0]) for name in columns]
        axes.plot(lo, [float(rows[chosen][name]) for name in columns], "o-", label=f"{corner}, code {chosen}")
    axes.axhline(5.0, color="black", linewidth=0.8)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("NF estimate (dB)")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)


def conversion_gains(runs):
    """{corner: [(LO in GHz, range-H gain, range-L gain)]} from the conv runs under runs.

    The corner and both tones are read from the run folder that signoff names
    after them (tt_f_lo_0.5g_f_rf_0.51g).
    """
    found = {}
    for run in sorted(path for path in Path(runs).glob("conv_*") if path.is_dir()):
        folders = [path for path in Path(run, "spec", "conv").glob("*") if path.is_dir()]
        if len(folders) != 1:
            raise DataError(f"{run}: {len(folders)} conv runs where one was expected")
        match = re.fullmatch(r"(\w+?)_f_lo_([^_]+)_f_rf_([^_]+)", folders[0].name)
        if not match or match.group(1) not in CORNERS:
            raise DataError(f"{folders[0]}: not a conv run at a corner with f_lo and f_rf set")
        corner = match.group(1)
        lo, rf = conv.spice_number(match.group(2)), conv.spice_number(match.group(3))
        gains = []
        for name in ("conv_h.dat", "conv_l.dat"):
            data = read_table(folders[0] / name, required=conv.TRANSIENT_VECTORS)
            gains.append(conv.conversion_gain_db(data, lo, rf))
        found.setdefault(corner, []).append((lo / 1e9, *gains))
    return {corner: sorted(points) for corner, points in found.items()}


def gain_plot(runs, output):
    gains = conversion_gains(runs)
    if not gains:
        print(f"plots: no conv runs in {runs}, conversion gain left out", file=sys.stderr)
        return
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        if corner not in gains:
            continue
        lo, range_h, range_l = zip(*gains[corner])
        line, = axes.plot(lo, range_h, "o-", label=f"{corner}, range H")
        axes.plot(lo, range_l, "s--", color=line.get_color(), label=f"{corner}, range L")
    axes.axhline(24, color="black", linewidth=0.8)
    axes.set_xlabel("LO frequency (GHz)")
    axes.set_ylabel("conversion gain (dB), 10 MHz IF")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def intercept(points):
    """(levels, fundamentals, IM3s, fundamental line, IM3 line, IIP3) from (input level, fundamental, IM3) in dBm.

    The IIP3 is iip3.iip3_dbm's, from the lowest pair of levels that follows
    slopes 1 and 3, so points where the output compresses may stand in the
    curve. The lines, as polynomial coefficients, have slopes 1 and 3: the
    fundamental's through its two lowest points, and the IM3's through the
    fundamental line at the IIP3.
    """
    rows = sorted((float(level), float(fundamental), float(im3)) for level, fundamental, im3 in points)
    if len(rows) < 2:
        raise DataError("an IM3 curve needs at least two input levels")
    level, fundamental, im3 = (np.array(column) for column in zip(*rows))
    iip3_level = iip3.iip3_dbm(level, fundamental, im3)
    gain = float(np.mean(fundamental[:2] - level[:2]))
    fundamental_line = np.array([1.0, gain])
    im3_line = np.array([3.0, gain - 2.0 * iip3_level])
    return level, fundamental, im3, fundamental_line, im3_line, iip3_level


def im3_plot(points, output, label="range L, 1 GHz LO"):
    """Fundamental and IM3 output against input level, both lines extended to their crossing."""
    level, fundamental, im3, fundamental_line, im3_line, iip3_level = intercept(points)
    plt = pyplot()
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    axes.plot(level, fundamental, "o", label="fundamental")
    axes.plot(level, im3, "s", label="IM3")
    extended = np.linspace(level[0], max(iip3_level, level[-1]), 50)
    axes.plot(extended, np.polyval(fundamental_line, extended), "-", linewidth=0.8)
    axes.plot(extended, np.polyval(im3_line, extended), "--", linewidth=0.8)
    axes.axvline(iip3_level, color="black", linewidth=0.8)
    axes.set_xlabel("available input power per tone (dBm)")
    axes.set_ylabel("differential output (dB re 1 V peak)")
    axes.set_title(f"{label}, IIP3 {iip3_level:.1f} dBm", fontsize=8)
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(output)
    return iip3_level


def read_im3(path):
    """(level, fundamental, IM3) rows of a CSV with those three columns."""
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"level", "fundamental", "im3"} <= set(reader.fieldnames):
            raise DataError(f"{path}: needs the columns level, fundamental and im3")
        try:
            return [(float(row["level"]), float(row["fundamental"]), float(row["im3"])) for row in reader]
        except (TypeError, ValueError):
            raise DataError(f"{path}: unparsed row") from None


def main():
    if sys.argv[1] == "--im3":
        table, output = sys.argv[2], Path(sys.argv[3])
        print(f"IIP3 {im3_plot(read_im3(table), output):.2f} dBm from {table}")
        return
    runs, folder = sys.argv[1], Path(sys.argv[2])
    s11_plot(runs, folder / "s11.png")
    nf_plot(runs, folder / "nf.png")
    gain_plot(runs, folder / "conversion_gain.png")


if __name__ == "__main__":
    try:
        main()
    except (DataError, OSError) as error:
        sys.exit(f"plots: {error}")

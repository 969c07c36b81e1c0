"""Datasheet curves from signoff sim runs: S11 over frequency and the trimmed NF estimate over LO."""

import csv
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

from golnt.ngdata import read_table  # noqa: E402
from golnt.results import CORNERS  # noqa: E402
from golnt.s11 import AC_VECTORS, IF_HZ, LO_POINTS, TRAN_VECTORS, reflection, running_reflection  # noqa: E402


def s11_plot(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        for range_h, style in ((1, "-"), (0, "--")):
            folder = Path(runs, f"s11_{corner}", "spec", "s11", f"{corner}_range_h_{range_h}")
            if not (folder / "s11_ac.dat").is_file():
                print(f"plots: no {folder / 's11_ac.dat'}, left out", file=sys.stderr)
                continue
            data = read_table(folder / "s11_ac.dat", required=AC_VECTORS)
            label = f"{corner}, range {'H' if range_h else 'L'}"
            line, = axes.plot(data["frequency"].real / 1e9,
                              20 * np.log10(np.abs(reflection(data["rf_in"], data["i(vport)"]))), style, label=label)

            # LO running, one marker at each tone
            points = []
            for point in LO_POINTS:
                lo = float(point)
                table = folder / f"s11_tran_{point}.dat"
                if table.is_file():
                    tran = read_table(table, required=TRAN_VECTORS)
                    value = running_reflection(tran["time"], tran["rf_in"], tran["i(vport)"], lo)
                    points.append(((lo + IF_HZ) / 1e9, 20 * np.log10(abs(value))))
            if points:
                axes.plot(*zip(*points), "o", color=line.get_color(), markersize=3)
    axes.axhline(-10, color="black", linewidth=0.8)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("S11 (dB), markers with the LO running")
    axes.grid(True, linewidth=0.3)
    axes.legend(fontsize=6, ncol=2)
    figure.tight_layout()
    figure.savefig(output)


def nf_plot(runs, output):
    figure, axes = plt.subplots(figsize=(5, 3.2), dpi=100)
    for corner in CORNERS:
        table = Path(runs, f"trim_{corner}", "spec", "trim", corner, "trim.csv")
        log = Path(runs, f"trim_{corner}", "spec", "trim", corner, "command.log")
        if not table.is_file() or not log.is_file():
            print(f"plots: no {table} or {log}, left out", file=sys.stderr)
            continue
        chosen = next(int(float(line.split("=")[1])) for line in log.read_text().splitlines()
                      if line.startswith("trim_code ="))
        with open(table) as stream:
            rows = {int(row["code"]): row for row in csv.DictReader(stream)}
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


def main():
    runs, folder = sys.argv[1], Path(sys.argv[2])
    s11_plot(runs, folder / "s11.png")
    nf_plot(runs, folder / "nf.png")


if __name__ == "__main__":
    main()

"""Worst input reflection over the band, from the port voltage of the s11 bench.

The bench drives the port from a 1 V AC source through the 50 ohm reference,
so S11 = 2 v(port) - 1.
"""

import os
import sys

import numpy as np

from golnt.ngdata import DataError, print_figure, read_table

BAND_HZ = (0.5e9, 2.0e9)


def reflection(port_voltage):
    return 2.0 * np.asarray(port_voltage) - 1.0


def worst_db(frequency, port_voltage, band=BAND_HZ):
    frequency = np.asarray(frequency)
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise DataError(f"fewer than two points inside {band[0]:.3g} to {band[1]:.3g} Hz")
    if frequency[inside].min() > band[0] * 1.001 or frequency[inside].max() < band[1] * 0.999:
        raise DataError("the sweep does not reach both band edges")
    return float(np.max(20.0 * np.log10(np.abs(reflection(port_voltage[inside])))))


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "s11.dat"), required=("frequency", "v(port)"))
    print_figure("s11_worst_db", worst_db(table["frequency"].real, table["v(port)"]))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError) as error:
        sys.exit(f"s11: {error}")

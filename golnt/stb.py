"""Phase margins of the TIA loops from the tia_stb bench tables."""

import os
import sys
from pathlib import Path

import numpy as np

from golnt.ngdata import DataError, print_figure, read_table

PATHS = ("cg", "cs")
CODES = (0, 7)
MODES = ("dm", "cm")


def loop_gain(vx, vy, iy):
    """Return ratio from a voltage and a current injection at one break point.

    vx and vy are the driver-side and load-side voltages under a unit series
    voltage injection, iy the current into the load under a unit shunt current
    injected on the driver side.
    """
    tv = -vx / vy
    ti = -(iy - 1.0) / iy
    return (tv * ti - 1.0) / (tv + ti + 2.0)


def phase_margin(frequency, gain):
    """Least phase margin in degrees over every unity-gain crossing."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if frequency.size < 2 or np.any(np.diff(frequency) <= 0):
        raise DataError("loop gain needs at least two points at rising frequency")
    magnitude = np.abs(gain)
    if magnitude[0] <= 1.0:
        raise DataError(f"loop gain {magnitude[0]:.3g} at {frequency[0]:.3g} Hz is below one")

    phase = np.degrees(np.unwrap(np.angle(gain)))
    if abs(phase[0]) > 90.0:
        raise DataError(f"loop gain phase {phase[0]:.0f} deg at {frequency[0]:.3g} Hz, the loop is not negative feedback")
    crossings = np.nonzero((magnitude[:-1] > 1.0) & (magnitude[1:] <= 1.0))[0]
    if crossings.size == 0:
        raise DataError("loop gain never falls to one, widen the sweep")

    margins = []
    for index in crossings:
        low, high = np.log10(magnitude[index]), np.log10(magnitude[index + 1])
        share = low / (low - high)
        margins.append(180.0 + phase[index] + share * (phase[index + 1] - phase[index]))
    return min(margins)


def case_margin(folder, path, code, mode):
    stem = Path(folder) / f"stb_{path}_{code}_{mode}"
    voltages = read_table(f"{stem}_v.dat", required=("frequency", "vx", "vy"))
    currents = read_table(f"{stem}_i.dat", required=("frequency", "iy"))
    if not np.allclose(voltages["frequency"], currents["frequency"]):
        raise DataError(f"{stem}: the two injections have different frequency points")
    gain = loop_gain(voltages["vx"], voltages["vy"], currents["iy"])
    return phase_margin(voltages["frequency"], gain)


def check_operating_point(folder, code, tolerance=0.1):
    """Every TIA output of one code within 100 mV of vcm, so that no loop is judged in a stuck state."""
    name = f"stb_op_{code}.dat"
    vectors = ("v(cg_op)", "v(cg_on)", "v(cs_op)", "v(cs_on)")
    table = read_table(Path(folder) / name, required=vectors + ("v(vcm)",))
    reference = float(table["v(vcm)"][0])
    for vector in vectors:
        level = float(table[vector][0])
        if abs(level - reference) > tolerance:
            raise DataError(f"{name}: {vector} at {level:.3f} V against vcm {reference:.3f} V")


def least_margins(folder):
    """Least differential and common-mode margin over both TIAs and both codes."""
    for code in CODES:
        check_operating_point(folder, code)
    least = {}
    for mode in MODES:
        least[mode] = min(case_margin(folder, path, code, mode) for path in PATHS for code in CODES)
    return least


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise DataError("SIGNOFF_DIR is not set")
    least = least_margins(folder)
    print_figure("pm_dm_deg", least["dm"])
    print_figure("pm_cm_deg", least["cm"])


if __name__ == "__main__":
    try:
        main()
    except DataError as error:
        sys.exit(f"stb: {error}")

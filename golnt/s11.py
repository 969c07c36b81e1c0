"""Worst input reflection over the band, with the LO static (.ac) and running (.tran).

Both analyses give the rf_in pin voltage and the current into the pin, and
S11 = (V - Z0 I) / (V + Z0 I). With the LO running, V and I are the phasors of
the tone 10 MHz above the LO by a single-bin DFT over one IF period.
"""

import os
import sys

import numpy as np

from golnt.ngdata import DataError, print_figure, read_table, uniform_window

Z0 = 50.0
BAND_HZ = (0.5e9, 2.0e9)
IF_HZ = 10e6
# LO frequencies as the bench writes them into its table names
LO_POINTS = ("0.5e9", "1e9", "2e9")
AC_VECTORS = ("frequency", "rf_in", "i(vport)")
TRAN_VECTORS = ("time", "rf_in", "i(vport)")


def reflection(voltage, current, z0=Z0):
    """S11 from the pin voltage and the current flowing into the pin."""
    voltage, current = np.asarray(voltage), np.asarray(current)
    incident = voltage + z0 * current
    if np.any(np.abs(incident) == 0):
        raise DataError("no incident wave at the port")
    return (voltage - z0 * current) / incident


def phasor(time, signal, frequency):
    """Complex amplitude of one tone, as in signal = Re(A exp(j w t))."""
    time = np.asarray(time, dtype=float)[:-1]
    signal = np.asarray(signal, dtype=float)[:-1]
    return 2.0 * np.sum(signal * np.exp(-2j * np.pi * frequency * time)) / time.size


def running_reflection(time, voltage, current, lo):
    """S11 at the tone lo + IF, from a window of whole LO, tone, image and IF periods."""
    tone = lo + IF_HZ
    uniform_window(time, (lo, tone, lo - IF_HZ, IF_HZ))
    v, i = phasor(time, voltage, tone), phasor(time, current, tone)
    if abs(v) == 0 or abs(i) == 0:
        raise DataError(f"no tone at {tone:.4g} Hz at the port")
    return complex(reflection(v, i))


def worst_db(reflections):
    values = np.abs(np.asarray(reflections, dtype=complex).ravel())
    if values.size == 0:
        raise DataError("no S11 points")
    if np.any(values == 0) or not np.all(np.isfinite(values)):
        raise DataError("S11 point of zero or not finite")
    return float(np.max(20.0 * np.log10(values)))


def static_reflections(frequency, voltage, current, band=BAND_HZ):
    """S11 of every .ac point inside the band, after checking that the sweep spans it."""
    frequency = np.asarray(frequency).real
    inside = (frequency >= band[0] * (1 - 1e-9)) & (frequency <= band[1] * (1 + 1e-9))
    if inside.sum() < 2:
        raise DataError(f"fewer than two points inside {band[0]:.3g} to {band[1]:.3g} Hz")
    if frequency[inside].min() > band[0] * 1.001 or frequency[inside].max() < band[1] * 0.999:
        raise DataError("the sweep does not reach both band edges")
    return reflection(np.asarray(voltage)[inside], np.asarray(current)[inside])


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "s11_ac.dat"), required=AC_VECTORS)
    static = static_reflections(table["frequency"], table["rf_in"], table["i(vport)"])

    running = []
    for point in LO_POINTS:
        lo = float(point)
        table = read_table(os.path.join(folder, f"s11_tran_{point}.dat"), required=TRAN_VECTORS)
        value = running_reflection(table["time"], table["rf_in"], table["i(vport)"], lo)
        impedance = Z0 * (1 + value) / (1 - value)
        print(f"# LO {lo / 1e9:g} GHz: S11 {20 * np.log10(abs(value)):.2f} dB, "
              f"Zin {impedance.real:.1f} {impedance.imag:+.1f}j ohm")
        running.append(value)

    static_db, running_db = worst_db(static), worst_db(running)
    print_figure("s11_static_worst_db", static_db)
    print_figure("s11_running_worst_db", running_db)
    print_figure("s11_worst_db", max(static_db, running_db))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError) as error:
        sys.exit(f"s11: {error}")

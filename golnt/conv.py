"""Conversion gain, gain step and supply power from the conv bench tables."""

import os
import sys

import numpy as np

from golnt.ngdata import DataError, db20, print_figure, read_table, uniform_window

F_LO = 1.0e9
F_RF = 1.010e9
F_IF = F_RF - F_LO
TRANSIENT_VECTORS = ("time", "rf_in", "bb_p", "bb_n", "vdd", "i(vdd)")


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone by a single-bin DFT over whole periods."""
    uniform_window(time, (frequency,))
    time = np.asarray(time, dtype=float)[:-1]
    signal = np.asarray(signal, dtype=float)[:-1]
    phasor = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2.0 * abs(np.sum(signal * phasor)) / time.size


def conversion_gain_db(table):
    uniform_window(table["time"], (F_LO, F_RF, F_IF))
    rf = tone_amplitude(table["time"], table["rf_in"], F_RF)
    baseband = tone_amplitude(table["time"], table["bb_p"] - table["bb_n"], F_IF)
    if rf <= 0 or baseband <= 0:
        raise DataError("no RF tone at rf_in or no IF tone at the output")
    return db20(baseband / rf)


def supply_power_mw(table):
    """Mean power into the vdd pin. ngspice reports a source's current flowing into its + node."""
    power = -np.mean((table["vdd"] * table["i(vdd)"])[:-1])
    if power <= 0:
        raise DataError(f"supply delivers no power ({power:.3g} W), wrong current sign?")
    return 1e3 * power


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    range_h = read_table(os.path.join(folder, "conv_h.dat"), required=TRANSIENT_VECTORS)
    range_l = read_table(os.path.join(folder, "conv_l.dat"), required=TRANSIENT_VECTORS)

    gain_h = conversion_gain_db(range_h)
    gain_l = conversion_gain_db(range_l)
    print_figure("gain_h_db", gain_h)
    print_figure("gain_l_db", gain_l)
    print_figure("gain_step_db", gain_h - gain_l)
    print_figure("power_h_mw", supply_power_mw(range_h))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"conv: {error}")

"""Conversion gain, gain step and supply power from the conv bench tables."""

import os
import re
import sys

import numpy as np

from golnt.ngdata import DataError, db20, print_figure, read_table, uniform_window

F_LO = 1.0e9
F_RF = 1.010e9
F_IF = F_RF - F_LO
TRANSIENT_VECTORS = ("time", "rf_in", "bb_p", "bb_n", "vdd", "i(vdd)")
SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone by a single-bin DFT over whole periods."""
    uniform_window(time, (frequency,))
    time = np.asarray(time, dtype=float)[:-1]
    signal = np.asarray(signal, dtype=float)[:-1]
    phasor = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2.0 * abs(np.sum(signal * phasor)) / time.size


def conversion_gain_db(table, lo=F_LO, rf=F_RF):
    uniform_window(table["time"], (lo, rf, rf - lo))
    rf_amplitude = tone_amplitude(table["time"], table["rf_in"], rf)
    baseband = tone_amplitude(table["time"], table["bb_p"] - table["bb_n"], rf - lo)
    if rf_amplitude <= 0 or baseband <= 0:
        raise DataError("no RF tone at rf_in or no IF tone at the output")
    return db20(baseband / rf_amplitude)


def supply_power_mw(table):
    """Mean power into the vdd pin. ngspice reports a source's current flowing into its + node."""
    power = -np.mean((table["vdd"] * table["i(vdd)"])[:-1])
    if power <= 0:
        raise DataError(f"supply delivers no power ({power:.3g} W), wrong current sign?")
    return 1e3 * power


def spice_number(text):
    """A SPICE number with its scale suffix (0.5g, 10meg, 1.01e9)."""
    match = re.fullmatch(r"([-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:e[-+]?[0-9]+)?)(t|g|meg|k|m|u|n|p|f)?[a-z]*",
                         text.strip().lower())
    if not match:
        raise DataError(f"'{text}' is not a SPICE number")
    return float(match.group(1)) * SCALE[match.group(2) or ""]


def tones(environment):
    """(LO, RF) in Hz: the deck's own unless the run sets f_lo and f_rf, which must then come together."""
    given = [environment.get(name) for name in ("SIGNOFF_F_LO", "SIGNOFF_F_RF")]
    if given == [None, None]:
        return F_LO, F_RF
    if None in given:
        raise DataError("the run sets only one of f_lo and f_rf")
    lo, rf = (spice_number(value) for value in given)
    if not 0 < lo < rf:
        raise DataError(f"RF {rf:.4g} Hz must lie above LO {lo:.4g} Hz")
    return lo, rf


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    lo, rf = tones(os.environ)
    range_h = read_table(os.path.join(folder, "conv_h.dat"), required=TRANSIENT_VECTORS)
    range_l = read_table(os.path.join(folder, "conv_l.dat"), required=TRANSIENT_VECTORS)

    gain_h = conversion_gain_db(range_h, lo, rf)
    gain_l = conversion_gain_db(range_l, lo, rf)
    print_figure("gain_h_db", gain_h)
    print_figure("gain_l_db", gain_l)
    print_figure("gain_step_db", gain_h - gain_l)
    print_figure("power_h_mw", supply_power_mw(range_h))


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"conv: {error}")

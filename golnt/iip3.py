"""Third-order intercept from two-tone tables."""

import math
import os
import sys
from collections import namedtuple

import numpy as np

from golnt.ngdata import DataError, db20, print_figure, read_table, uniform_window

SOURCE_OHMS = 50.0
SLOPE_TOLERANCE = 0.25   # dB/dB, on each neighbouring pair
TONE_MISMATCH_DB = 3.0   # largest difference between the two fundamentals

TwoTone = namedtuple("TwoTone", "f1 f2 im3_low im3_high")


# LEVELS

def available_power_dbm(emf_peak):
    """Available power per tone of a source of EMF `emf_peak` (V) behind 50 ohm."""
    if not math.isfinite(emf_peak) or emf_peak <= 0:
        raise DataError(f"source EMF of {emf_peak} V")
    return 10.0 * math.log10(emf_peak ** 2 / (8.0 * SOURCE_OHMS) / 1e-3)


def _levels(name, values, count=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise DataError(f"{name}: not a sequence of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise DataError(f"{name}: empty or not one-dimensional")
    if count is not None and array.size != count:
        raise DataError(f"{name}: {array.size} values for {count} input levels")
    if not np.all(np.isfinite(array)):
        raise DataError(f"{name}: non-finite value")
    return array


# INTERCEPT

def iip3_dbm(levels_dbm, fundamental_dbm, im3_dbm, tolerance=SLOPE_TOLERANCE):
    """IIP3 extrapolated from the lowest pair of neighbouring levels that follows slopes 1 and 3.

    Output powers may be on any common reference, since only their difference counts.
    """
    levels = _levels("input levels", levels_dbm)
    fundamental = _levels("fundamental", fundamental_dbm, levels.size)
    im3 = _levels("IM3 product", im3_dbm, levels.size)
    if levels.size < 2:
        raise DataError("two input levels at least are needed to check the slopes")

    order = np.argsort(levels)
    levels, fundamental, im3 = levels[order], fundamental[order], im3[order]
    steps = np.diff(levels)
    if np.any(steps <= 0):
        raise DataError("repeated input level")

    fundamental_slopes = np.diff(fundamental) / steps
    im3_slopes = np.diff(im3) / steps
    for index, (slope_1, slope_3) in enumerate(zip(fundamental_slopes, im3_slopes)):
        if abs(slope_1 - 1.0) <= tolerance and abs(slope_3 - 3.0) <= tolerance:
            pair = slice(index, index + 2)
            return float(np.mean(levels[pair] + (fundamental[pair] - im3[pair]) / 2.0))

    found = ", ".join(f"{a:.2f}/{b:.2f}" for a, b in zip(fundamental_slopes, im3_slopes))
    raise DataError(f"no pair of levels follows slopes 1 and 3 within {tolerance} (found {found})")


def single_point_iip3_dbm(level_dbm, fundamental_dbm, im3_dbm):
    """IIP3 from one level, which assumes the products already follow the cubic slope."""
    level, fundamental, im3 = (_levels(name, [value])[0] for name, value in
                               (("input level", level_dbm), ("fundamental", fundamental_dbm),
                                ("IM3 product", im3_dbm)))
    if im3 >= fundamental:
        raise DataError(f"IM3 product ({im3:.2f} dB) not below the fundamental ({fundamental:.2f} dB)")
    return float(level + (fundamental - im3) / 2.0)


# TONES

def tone_amplitude(time, signal, frequency):
    """Peak amplitude of one tone by a single-bin DFT over whole periods."""
    time = np.asarray(time, dtype=float)[:-1]
    signal = np.asarray(signal, dtype=float)[:-1]
    phasor = np.exp(-2j * np.pi * frequency * (time - time[0]))
    return 2.0 * abs(np.sum(signal * phasor)) / time.size


def two_tone_amplitudes(time, signal, f1, f2):
    """Amplitudes at f1, f2, 2 f1 - f2 and 2 f2 - f1, the tones given with f1 < f2."""
    if not (0 < f1 < f2 < 2 * f1):
        raise DataError(f"tones of {f1:.4g} and {f2:.4g} Hz: f1 < f2 < 2 f1 expected")
    frequencies = TwoTone(f1, f2, 2 * f1 - f2, 2 * f2 - f1)
    uniform_window(time, frequencies)
    if np.asarray(signal).shape != np.asarray(time).shape:
        raise DataError("signal and time differ in length")
    if not np.all(np.isfinite(signal)):
        raise DataError("non-finite value in the signal")

    amplitudes = TwoTone(*(tone_amplitude(time, signal, frequency) for frequency in frequencies))

    # A wrong tone pair shows as one fundamental far below the other.
    if min(amplitudes.f1, amplitudes.f2) <= 0:
        raise DataError("no tone at f1 or f2")
    mismatch = abs(db20(amplitudes.f1 / amplitudes.f2))
    if mismatch > TONE_MISMATCH_DB:
        raise DataError(f"fundamentals differ by {mismatch:.1f} dB, wrong tone pair?")
    return amplitudes


def worse_im3(im3_low, im3_high):
    """The larger of the two IM3 products, level by level."""
    low = _levels("IM3 at 2 f1 - f2", np.atleast_1d(im3_low))
    high = _levels("IM3 at 2 f2 - f1", np.atleast_1d(im3_high), low.size)
    worse = np.maximum(low, high)
    return worse if np.ndim(im3_low) else float(worse[0])


def output_powers_db(amplitudes):
    """Fundamental and IM3 in dB: the weaker tone against the worse product."""
    fundamental = min(amplitudes.f1, amplitudes.f2)
    im3 = worse_im3(amplitudes.im3_low, amplitudes.im3_high)
    if im3 <= 0:
        raise DataError("IM3 products are exactly zero")
    return db20(fundamental), db20(im3)


# TWO-TONE BENCH

F_LO = 1.0e9
F_IF_1 = 10e6
F_IF_2 = 11e6
BENCH_VECTORS = ("time", "rf_src", "bb_p", "bb_n")


def two_tone_point(table):
    """Input level, output powers and single-point IIP3 of one two-tone table."""
    time = table["time"]
    source = two_tone_amplitudes(time, table["rf_src"], F_LO + F_IF_1, F_LO + F_IF_2)
    output = two_tone_amplitudes(time, table["bb_p"] - table["bb_n"], F_IF_1, F_IF_2)
    level = available_power_dbm(min(source.f1, source.f2))
    fundamental, im3 = output_powers_db(output)
    return level, fundamental, im3, single_point_iip3_dbm(level, fundamental, im3)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    table = read_table(os.path.join(folder, "two_tone_l.dat"), required=BENCH_VECTORS)
    level, fundamental, im3, iip3 = two_tone_point(table)
    print(f"# weaker tone {fundamental:.2f} dB, worse IM3 {im3:.2f} dB, differential output re 1 V peak")
    print_figure("level_l_dbm", level)
    print_figure("im3_l_dbc", im3 - fundamental)
    print_figure("iip3_l_dbm", iip3)


if __name__ == "__main__":
    try:
        main()
    except (DataError, ValueError, KeyError) as error:
        sys.exit(f"iip3: {error}")

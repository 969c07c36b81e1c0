"""Charge-sampling noise of a mixer node commutated by ideal switches, against the estimate's count."""

import math
from pathlib import Path

import numpy as np

from golnt import noise, trim
from golnt.ngdata import DataError, read_table

IF_BAND = 0.1               # analysed IF band, up to 0.1 f_LO
SAMPLES_PER_PERIOD = 400    # noise samples a period, white to about 100 f_LO
OUTPUT_STEPS = 16           # charge samples a period
CHARGE_FARADS = 1e-15       # integrating capacitor, coulomb a volt


# NOISE SOURCES

def switch_noise(count, seed, resistance, step, temperature=noise.T0):
    """Samples of a switch's thermal noise voltage, density 4kTR once linearly interpolated."""
    sigma = math.sqrt(2.0 * noise.BOLTZMANN * temperature * resistance / step)
    return sigma * np.random.default_rng(seed).standard_normal(count)


def write_sources(folder, lo, resistance, capacitance, periods, copies, seed):
    """Netlist part of the switched-node deck: its values, the transient and the noise table.

    The noise table holds a time column and one noise voltage a switch, p and n
    of each copy in turn, for an XSPICE filesource. A PWL source of this length
    would cost ngspice a search through its points at every time step. The
    filesource sets no breakpoints, so the time step is held to half a noise
    sample (a whole one read 2.4% high).
    """
    folder = Path(folder)
    step = 1.0 / (SAMPLES_PER_PERIOD * lo)

    # ngspice leaves out the interpolated point at zero, so one more period is run
    count = (periods + 1) * SAMPLES_PER_PERIOD + 1
    columns = [np.arange(count) * step]
    for switch in range(2 * copies):
        columns.append(switch_noise(count, seed + switch, resistance, step))
    np.savetxt(folder / "switch_noise.txt", np.column_stack(columns), fmt="%.7e")

    zeros = " ".join(["0"] * 2 * copies)
    ones = " ".join(["1"] * 2 * copies)
    lines = [f".param f_lo={lo:.6e} r_on={resistance:.6e} c_node={capacitance:.6e} "
             f"c_charge={CHARGE_FARADS:.6e}",
             f".tran {1.0 / (OUTPUT_STEPS * lo):.6e} {(periods + 1) / lo:.6e} 0 {step / 2.0:.6e} uic",
             f".model switch_noise filesource (file=\"switch_noise.txt\" amploffset=[{zeros}] "
             f"amplscale=[{ones}] timeoffset=0 timescale=1 timerelative=false amplstep=false)"]
    (folder / "switch_noise.inc").write_text("\n".join(lines) + "\n")


# TRANSIENT

def read_charges(path, copies):
    """Time and each copy's charge in coulomb, from the wrdata table of the deck."""
    names = [f"v(charge_{copy})" for copy in range(1, copies + 1)]
    table = read_table(path, required=("time",) + tuple(names))
    return table["time"].real, [table[name].real * CHARGE_FARADS for name in names]


def differential_density(time, charges, lo, band=IF_BAND):
    """Mean one-sided density of i_p - i_n over (0, band f_LO], over every copy, and the bin count.

    Each charge is the integral of one copy's i_p - i_n on an even time grid,
    and its differences over whole LO periods from the first sample are used.
    """
    time = np.asarray(time, dtype=float)
    steps = np.diff(time)
    if time.size < 3 or steps.mean() <= 0 or np.max(np.abs(steps - steps.mean())) > 1e-3 * steps.mean():
        raise DataError("charge samples are not evenly spaced")
    step = steps.mean()
    periods = int(math.floor((time[-1] - time[0]) * lo + 1e-6))
    count = int(round(periods / (lo * step)))
    if periods < 1:
        raise DataError("the charge table holds less than one LO period")

    frequency = np.fft.rfftfreq(count, step)
    inside = (frequency > 0) & (frequency <= band * lo * (1 + 1e-9))
    densities = []
    for charge in charges:
        charge = np.asarray(charge, dtype=float)
        if charge.shape != time.shape or not np.all(np.isfinite(charge)):
            raise DataError("a charge column does not match the time column")
        current = np.diff(charge[:count + 1]) / step
        spectrum = np.fft.rfft(current - current.mean())
        densities.append(2.0 * step * np.abs(spectrum[inside]) ** 2 / count)
    bins = int(inside.sum()) * len(densities)
    if bins < 10:
        raise DataError(f"only {bins} bins in the IF band")
    return float(np.mean(densities)), bins


# ESTIMATE

def held_densities(resistance, capacitance, lo, temperature=noise.T0):
    """{n: A^2/Hz} into the baseband node with the LO held, one switch on.

    The on switch's noise 4kTR drives its own resistance in series with the
    node capacitance, whose current reaches the baseband node.
    """
    densities = {}
    for n in noise.HARMONICS:
        reactance = 1.0 / (2.0 * math.pi * n * lo * capacitance)
        densities[n] = 4.0 * noise.BOLTZMANN * temperature * resistance / (resistance ** 2 + reactance ** 2)
    return densities


def estimate_density(resistance, capacitance, lo, temperature=noise.T0):
    """The estimate's count of the node's noise at the IF, A^2/Hz of i_p - i_n.

    The RF part folds the held densities, and the baseband shunts are noiseless.
    """
    return noise.fold(held_densities(resistance, capacitance, lo, temperature))


def shunt_density(capacitance, lo, temperature=noise.T0):
    """i_p - i_n density of two noisy 1/(2 f_LO C) shunts, the old second count."""
    switched = trim.mixer_shunts(1e-12, capacitance, lo)[1]
    return 2.0 * 4.0 * noise.BOLTZMANN * temperature / switched


def charge_sampling_density(capacitance, lo, temperature=noise.T0):
    """4kT 4 f_LO C, the settled switched capacitor's density of i_p - i_n."""
    return 16.0 * noise.BOLTZMANN * temperature * lo * capacitance

"""Noise factor estimate of the receiver from .noise and .ac results."""

import math

import numpy as np

BOLTZMANN = 1.380649e-23
T0 = 290.0
SOURCE_OHMS = 50.0
LAST_HARMONIC = 15
HARMONICS = tuple(range(1, LAST_HARMONIC + 1, 2))


def harmonic_weight(n):
    """Power gain from an RF density at n f_LO to the IF, both sidebands.

    A single-balanced mixer multiplies by a +-1 square wave whose nth odd
    harmonic has amplitude 4/(n pi). Noise at n f_LO + f_IF and n f_LO - f_IF
    both land at f_IF, so the density counts twice, each side with
    (2/(n pi))^2 per unit of differential transimpedance.
    """
    if n < 1 or n % 2 == 0:
        raise ValueError(f"harmonic {n}: a single-balanced mixer folds odd harmonics only")
    return 2.0 * (2.0 / (n * math.pi)) ** 2


def tail_sum(last=LAST_HARMONIC):
    """Sum of 1/n^2 over odd n above `last`, for the analytic tail."""
    return math.pi ** 2 / 8.0 - sum(1.0 / n ** 2 for n in range(1, last + 1, 2))


def fold(densities):
    """IF density from output densities at the odd harmonics 1 to 15.

    The density past the 15th harmonic is taken as flat at its 15th-harmonic
    value, which a white LNTA output approaches there.
    """
    missing = [n for n in HARMONICS if n not in densities]
    if missing:
        raise ValueError(f"densities missing at harmonics {missing}")
    total = sum(harmonic_weight(n) * densities[n] for n in HARMONICS)
    total += harmonic_weight(1) * tail_sum() * densities[LAST_HARMONIC]
    return total


def weighted_density(s_cg, s_cs, cross_re, w_cg, w_cs):
    """Density of w_cg i_cg + w_cs i_cs from the path densities.

    cross_re is the real part of the cross density, (S_sum - S_cg - S_cs)/2
    from a .noise of i_cg + i_cs. The term with the imaginary parts of both
    the weight product and the cross density is left out, which holds while
    the two TIAs have nearly the same phase at the IF.
    """
    product = w_cg * np.conj(w_cs)
    return abs(w_cg) ** 2 * s_cg + abs(w_cs) ** 2 * s_cs + 2.0 * product.real * cross_re


def source_density(h_cg, h_cs, w_cg, w_cs, rs=SOURCE_OHMS):
    """Output density of a 50 ohm source at 290 K, from the complex transfers per volt."""
    return 4.0 * BOLTZMANN * T0 * rs * abs(w_cg * h_cg + w_cs * h_cs) ** 2


def noise_factor(lnta, transfer, w_cg, w_cs, baseband):
    """Noise factor F of the receiver, DSB, IEEE source temperature.

    lnta:     {n: (s_cg, s_cs, cross_re)} circuit current densities at n f_LO, A^2/Hz
    transfer: {n: (h_cg, h_cs)} complex path currents per volt of the source
    w_cg, w_cs: complex baseband transimpedances at the IF, volts per amp of i_p - i_n
    baseband: switch, TIA and summing-network density at the output, V^2/Hz
    """
    total = {}
    for n in HARMONICS:
        s_cg, s_cs, cross_re = lnta[n]
        h_cg, h_cs = transfer[n]
        circuit = weighted_density(s_cg, s_cs, cross_re, w_cg, w_cs)
        total[n] = circuit + source_density(h_cg, h_cs, w_cg, w_cs)

    h_cg, h_cs = transfer[1]
    reference = harmonic_weight(1) * source_density(h_cg, h_cs, w_cg, w_cs)
    if reference <= 0.0:
        raise ValueError("no signal reaches the output at the fundamental")
    return (fold(total) + baseband) / reference


def noise_figure_db(factor):
    if not factor >= 1.0:
        raise ValueError(f"noise factor {factor} below 1")
    return 10.0 * math.log10(factor)


def cancellation_offset_pct(h_cg, h_cs, w_cg, w_cs):
    """CG channel-noise transfer to the CS-path term over that to the CG-path term, less one.

    h_cg and h_cs are the two sensed path currents per amp of a test current in
    the CG channel-noise position. Zero means exact cancellation, and a
    positive offset means the CS path is too strong.
    """
    if abs(h_cg) == 0.0:
        raise ValueError("the CG channel-noise position does not reach the CG path")
    ratio = abs(w_cs * h_cs) / abs(w_cg * h_cg)
    return 100.0 * (ratio - 1.0)

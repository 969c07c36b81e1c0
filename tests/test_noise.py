import math

import numpy as np
import pytest

from golnt import noise
from golnt.ngdata import read_table
from golnt.ngspice import run, write_spiceinit

PI2_8 = math.pi ** 2 / 8


def flat(value):
    return {n: value for n in noise.HARMONICS}


def test_flat_density_folds_to_pi2_over_8():
    folded = noise.fold(flat(1.0))
    assert folded / noise.harmonic_weight(1) == pytest.approx(PI2_8, rel=1e-12)
    assert PI2_8 == pytest.approx(1.2337, abs=1e-4)


def test_fold_without_tail_reads_low():
    weights = sum(noise.harmonic_weight(n) for n in noise.HARMONICS) / noise.harmonic_weight(1)
    assert weights == pytest.approx(1.2025, abs=1e-4)
    assert noise.tail_sum() == pytest.approx(PI2_8 - weights, rel=1e-12)


def test_missing_harmonic_fails():
    densities = flat(1.0)
    del densities[9]
    with pytest.raises(ValueError):
        noise.fold(densities)


def test_even_harmonic_is_refused():
    with pytest.raises(ValueError):
        noise.harmonic_weight(2)


def test_harmonic_weight_counts_both_sidebands():
    assert noise.harmonic_weight(1) == pytest.approx(2 * (2 / math.pi) ** 2)
    assert noise.harmonic_weight(3) == pytest.approx(noise.harmonic_weight(1) / 9)


def fundamental_only(circuit_over_source, baseband_over_reference):
    """A CG-only receiver whose LNTA noise is circuit_over_source times the source's at n = 1."""
    h = 1e-3 + 0j
    w_cg, w_cs = 1000.0 + 0j, 0.0 + 0j
    source = noise.source_density(h, 0.0, w_cg, w_cs) / abs(w_cg) ** 2
    lnta = {n: (0.0, 0.0, 0.0) for n in noise.HARMONICS}
    transfer = {n: (0.0, 0.0) for n in noise.HARMONICS}
    lnta[1] = (circuit_over_source * source, 0.0, 0.0)
    transfer[1] = (h, 0.0)
    reference = noise.harmonic_weight(1) * source * abs(w_cg) ** 2
    return noise.noise_factor(lnta, transfer, w_cg, w_cs, baseband_over_reference * reference)


def test_baseband_share_against_both_sidebands():
    # LNTA noise equal to the source's and a baseband density equal to the DSB
    # source share give F = 3; single-sideband RF weights would give 4.
    assert fundamental_only(1.0, 1.0) == pytest.approx(3.0, rel=1e-12)


def test_cross_term_cancels():
    # equal and opposite path currents with equal weights leave no noise
    s = 1e-22
    w = 2000.0 + 0j
    assert noise.weighted_density(s, s, -s, w, w) == pytest.approx(0.0, abs=1e-30)
    assert noise.weighted_density(s, s, +s, w, w) == pytest.approx(4 * s * abs(w) ** 2)


def test_cancellation_offset_sign():
    # the CS path carries 4 times the CG-path current at a quarter of the weight
    w_cg, w_cs = 1000.0 + 50j, -250.0 - 12.5j
    h_cg = -0.5 + 0.01j
    assert noise.cancellation_offset_pct(h_cg, 4 * h_cg, w_cg, w_cs) == pytest.approx(0.0, abs=1e-9)
    assert noise.cancellation_offset_pct(h_cg, 4.4 * h_cg, w_cg, w_cs) == pytest.approx(10.0)
    assert noise.cancellation_offset_pct(h_cg, -3.6 * h_cg, w_cg, w_cs) == pytest.approx(-10.0)


def test_cancellation_offset_without_cg_transfer_fails():
    with pytest.raises(ValueError):
        noise.cancellation_offset_pct(0j, 1.0, 1.0, 1.0)


def test_noise_figure_below_one_fails():
    with pytest.raises(ValueError):
        noise.noise_figure_db(0.9)


RESISTOR_DECK = """resistor of known noise
.temp {celsius}
Vs src 0 dc 0 ac 1
Rs src x 50 noisy=0
Rt x 0 50
.control
set wr_singlescale
set wr_vecnames
noise v(x) vs lin 8 1e9 15e9
setplot noise1
wrdata resistor.dat onoise_spectrum
ac lin 8 1e9 15e9
wrdata transfer.dat v(x)
.endc
.end
"""


@pytest.mark.parametrize("celsius", [85.0, -20.0])
def test_resistor_at_circuit_temperature(tmp_path, celsius):
    # A 50 ohm termination at T behind a noiseless 50 ohm source: F = 1 + T/T0
    # at the fundamental, pi^2/8 times that when every harmonic sees the same.
    write_spiceinit(tmp_path)
    deck = tmp_path / "resistor.sp"
    deck.write_text(RESISTOR_DECK.format(celsius=celsius))
    run(deck, tmp_path)
    density = read_table(tmp_path / "resistor.dat", required=("onoise_spectrum",))["onoise_spectrum"] ** 2
    transfer = read_table(tmp_path / "transfer.dat", required=("v(x)",))["v(x)"]

    lnta = {n: (density[i], 0.0, 0.0) for i, n in enumerate(noise.HARMONICS)}
    paths = {n: (transfer[i], 0.0) for i, n in enumerate(noise.HARMONICS)}
    factor = noise.noise_factor(lnta, paths, 1.0 + 0j, 0.0 + 0j, 0.0)
    kelvin = celsius + 273.15
    assert factor == pytest.approx(PI2_8 * (1.0 + kelvin / noise.T0), rel=2e-3)

import math
from pathlib import Path

import numpy as np
import pytest

from golnt import charge_noise, noise
from golnt.ngdata import DataError
from golnt.ngspice import run, write_spiceinit

CASES = Path(__file__).resolve().parent / "cases"

# Like the CG mixer at 2 GHz: RC of 10 ps, a third of 1/(15 f_LO)
LO = 2e9
RESISTANCE = 50.0
CAPACITANCE = 0.2e-12
COPIES = 8
PERIODS = 500
SEED = 11


def white_charges(density, step, count, copies, seed):
    """Integrals of white currents of a known one-sided density on an even grid."""
    rng = np.random.default_rng(seed)
    sigma = math.sqrt(density / (2.0 * step))
    time = np.arange(count + 1) * step
    charges = [np.concatenate([[0.0], np.cumsum(sigma * rng.standard_normal(count)) * step])
               for _ in range(copies)]
    return time, charges


def test_white_current_reads_its_density():
    step = 1.0 / (16 * LO)
    time, charges = white_charges(4e-22, step, 16 * 2000, 4, 3)
    density, bins = charge_noise.differential_density(time, charges, LO)
    assert bins == 4 * 200
    assert density == pytest.approx(4e-22, rel=0.1)


def test_partial_period_is_left_out():
    step = 1.0 / (16 * LO)
    time, charges = white_charges(4e-22, step, 16 * 400 + 7, 2, 5)
    density, bins = charge_noise.differential_density(time, charges, LO)
    assert bins == 2 * 40
    assert density == pytest.approx(4e-22, rel=0.25)


def test_garbled_charges_fail():
    step = 1.0 / (16 * LO)
    time, charges = white_charges(4e-22, step, 16 * 400, 2, 5)
    uneven = time.copy()
    uneven[100] += 0.3 * step
    with pytest.raises(DataError):
        charge_noise.differential_density(uneven, charges, LO)
    with pytest.raises(DataError):
        charge_noise.differential_density(time, [charges[0][:-5]], LO)
    broken = charges[1].copy()
    broken[10] = np.nan
    with pytest.raises(DataError):
        charge_noise.differential_density(time, [broken], LO)
    with pytest.raises(DataError):
        charge_noise.differential_density(time[:20], [charges[0][:20]], LO)


def test_missing_table_fails(tmp_path):
    with pytest.raises(DataError):
        charge_noise.read_charges(tmp_path / "charges.dat", COPIES)
    (tmp_path / "charges.dat").write_text(" time v(charge_1)\n 0 0\n 1e-12 1e-3\n")
    with pytest.raises(DataError):
        charge_noise.read_charges(tmp_path / "charges.dat", 2)


def test_held_densities_known_answers():
    held = charge_noise.held_densities(RESISTANCE, CAPACITANCE, LO)
    thermal = 4.0 * noise.BOLTZMANN * noise.T0
    # 1 f_LO: 398 ohm of reactance against 50 ohm
    assert held[1] == pytest.approx(thermal * 50.0 / (50.0 ** 2 + 397.887 ** 2), rel=1e-5)
    slow = charge_noise.held_densities(RESISTANCE, 1e-16, LO)
    assert slow[1] == pytest.approx(thermal * RESISTANCE * (2 * math.pi * LO * 1e-16) ** 2, rel=1e-3)
    fast = charge_noise.held_densities(RESISTANCE, 1e-9, LO)
    assert fast[15] == pytest.approx(thermal / RESISTANCE, rel=1e-6)


def test_fold_counts_most_of_the_charge_noise():
    # As in the review at ss_hot and 2 GHz: the fold is about 0.96 of 4kT 4 f_LO C
    ratio = charge_noise.estimate_density(RESISTANCE, CAPACITANCE, LO) \
        / charge_noise.charge_sampling_density(CAPACITANCE, LO)
    assert ratio == pytest.approx(0.953, abs=0.005)
    shunts = charge_noise.shunt_density(CAPACITANCE, LO)
    assert shunts == pytest.approx(charge_noise.charge_sampling_density(CAPACITANCE, LO), rel=1e-9)


@pytest.fixture(scope="module")
def measured(tmp_path_factory):
    folder = tmp_path_factory.mktemp("switch_noise")
    charge_noise.write_sources(folder, LO, RESISTANCE, CAPACITANCE, PERIODS, COPIES, SEED)
    write_spiceinit(folder)
    run(CASES / "switch_noise.sp", folder)
    time, charges = charge_noise.read_charges(folder / "charges.dat", COPIES)
    return charge_noise.differential_density(time, charges, LO)


def test_switch_noise_is_counted_once(measured):
    density, bins = measured
    assert bins == COPIES * PERIODS // 10
    estimate = charge_noise.estimate_density(RESISTANCE, CAPACITANCE, LO)
    assert density / estimate == pytest.approx(1.0, abs=0.15)
    twice = estimate + charge_noise.shunt_density(CAPACITANCE, LO)
    assert abs(density / twice - 1.0) > 0.15

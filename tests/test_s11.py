import numpy as np
import pytest

from golnt.ngdata import DataError, read_table
from golnt.s11 import reflection, worst_db

CASES = "tests/cases"


def port_voltage(z_load, rs=50.0):
    return z_load / (z_load + rs)


def rc_load(frequency, resistance, capacitance):
    return 1.0 / (1.0 / resistance + 2j * np.pi * frequency * capacitance)


def test_matched_load_reflects_nothing():
    assert abs(reflection(port_voltage(50.0))) < 1e-12


def test_known_rc_load():
    # 50 ohm with 0.9 pF: |S11| = wCR/|2 + jwCR|, -11.30 dB at 2 GHz, worse than at 0.5 GHz
    frequency = np.linspace(0.5e9, 2.0e9, 31)
    voltage = port_voltage(rc_load(frequency, 50.0, 0.9e-12))
    x = 2 * np.pi * 2e9 * 0.9e-12 * 50.0
    expected = 20 * np.log10(x / abs(2 + 1j * x))
    assert worst_db(frequency, voltage) == pytest.approx(expected, abs=1e-6)
    assert expected == pytest.approx(-11.30, abs=0.01)


def test_sign_of_reflection():
    # a 25 ohm load reflects -1/3, a 100 ohm load +1/3
    assert reflection(port_voltage(25.0)) == pytest.approx(-1 / 3)
    assert reflection(port_voltage(100.0)) == pytest.approx(1 / 3)


def test_worst_is_picked_in_either_order():
    frequency = np.linspace(0.5e9, 2.0e9, 4)
    good, bad = port_voltage(55.0), port_voltage(20.0)
    rising = np.array([good, good, good, bad])
    falling = rising[::-1]
    expected = 20 * np.log10(abs(reflection(bad)))
    assert worst_db(frequency, rising) == pytest.approx(expected)
    assert worst_db(frequency, falling) == pytest.approx(expected)


def test_points_outside_the_band_are_ignored():
    frequency = np.array([0.1e9, 0.5e9, 2.0e9, 5e9])
    voltage = np.array([port_voltage(5.0), port_voltage(50.001), port_voltage(49.999), port_voltage(5.0)])
    assert worst_db(frequency, voltage) < -80


def test_sweep_short_of_the_band_fails():
    with pytest.raises(DataError):
        worst_db(np.linspace(0.5e9, 1.5e9, 11), np.full(11, 0.5))


def test_table_from_file():
    table = read_table(f"{CASES}/s11_rc.dat", required=("frequency", "v(port)"))
    assert worst_db(table["frequency"].real, table["v(port)"]) == pytest.approx(-11.30, abs=0.01)


def test_garbled_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/s11_garbled.dat", required=("frequency", "v(port)"))


def test_missing_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/no_such_table.dat")

import math

import numpy as np
import pytest

from golnt import iip3
from golnt.ngdata import DataError, read_table

CASES = "tests/cases"
F1 = 10e6
F2 = 11e6
A1 = 10.0
A3 = -2.0


def textbook_iip3_dbm(a1, a3):
    amplitude = math.sqrt(4.0 / 3.0 * abs(a1 / a3))
    return 10.0 * math.log10(amplitude ** 2 / (2 * iip3.SOURCE_OHMS) / 1e-3)


def window_time(step=1e-9, duration=1e-6):
    return step * np.arange(round(duration / step) + 1)


def polynomial_output(time, amplitude, a1=A1, a3=A3, f1=F1, f2=F2):
    # x is the voltage at a matched 50 ohm input, half the source EMF
    x = amplitude * (np.cos(2 * np.pi * f1 * time) + np.cos(2 * np.pi * f2 * time + 0.4))
    return a1 * x + a3 * x ** 3


def sweep(amplitudes, a1=A1, a3=A3):
    time = window_time()
    levels, fundamentals, products = [], [], []
    for amplitude in amplitudes:
        tones = iip3.two_tone_amplitudes(time, polynomial_output(time, amplitude, a1, a3), F1, F2)
        fundamental, im3 = iip3.output_powers_db(tones)
        levels.append(iip3.available_power_dbm(2 * amplitude))
        fundamentals.append(fundamental)
        products.append(im3)
    return levels, fundamentals, products


# LEVELS

def test_available_power():
    # 0.632 V EMF is 1 mW available from 50 ohm, and 4 V(emf)^2/R would read 3 dB high
    assert iip3.available_power_dbm(math.sqrt(8 * 50 * 1e-3)) == pytest.approx(0.0, abs=1e-9)
    assert iip3.available_power_dbm(2e-3) == pytest.approx(-50.0, abs=1e-9)


def test_nonpositive_emf_fails():
    with pytest.raises(DataError):
        iip3.available_power_dbm(0.0)


# INTERCEPT FROM A POLYNOMIAL

def test_polynomial_iip3():
    # 18.24 dBm, a factor of 2 in the level would be 3 or 6 dB off
    expected = textbook_iip3_dbm(A1, A3)
    assert expected == pytest.approx(18.239, abs=1e-3)
    result = iip3.iip3_dbm(*sweep([0.01, 0.02, 0.04]))
    assert result == pytest.approx(expected, abs=0.05)


def test_expansive_polynomial_iip3():
    expected = textbook_iip3_dbm(4.0, 0.5)
    assert iip3.iip3_dbm(*sweep([0.005, 0.01], a1=4.0, a3=0.5)) == pytest.approx(expected, abs=0.05)


def test_single_point_matches_textbook():
    levels, fundamentals, products = sweep([0.01])
    result = iip3.single_point_iip3_dbm(levels[0], fundamentals[0], products[0])
    assert result == pytest.approx(textbook_iip3_dbm(A1, A3), abs=0.05)


def test_products_on_the_floor_are_skipped():
    # the lowest IM3 sits on a floor, so only the upper pair follows the slopes
    levels, fundamentals, products = sweep([0.01, 0.02, 0.04])
    products[0] = products[1] - 1.0
    assert iip3.iip3_dbm(levels, fundamentals, products) == pytest.approx(textbook_iip3_dbm(A1, A3), abs=0.05)


def test_level_order_does_not_matter():
    levels, fundamentals, products = sweep([0.04, 0.01, 0.02])
    assert iip3.iip3_dbm(levels, fundamentals, products) == pytest.approx(textbook_iip3_dbm(A1, A3), abs=0.05)


# SLOPES

def test_slope_2_products_fail():
    levels = np.array([-40.0, -30.0, -20.0])
    with pytest.raises(DataError, match="slopes"):
        iip3.iip3_dbm(levels, levels + 20.0, 2 * levels - 10.0)


def test_compressed_fundamental_fails():
    levels = np.array([-40.0, -30.0])
    with pytest.raises(DataError, match="slopes"):
        iip3.iip3_dbm(levels, 0.5 * levels + 20.0, 3 * levels + 40.0)


def test_slope_within_tolerance_passes():
    levels = np.array([-40.0, -30.0])
    result = iip3.iip3_dbm(levels, levels + 20.0, 3.2 * levels + 60.0)
    assert result == pytest.approx(np.mean(levels + (levels + 20.0 - 3.2 * levels - 60.0) / 2))


# TONES

def test_two_tone_amplitudes():
    time = window_time()
    signal = (0.3 * np.cos(2 * np.pi * F1 * time) + 0.25 * np.sin(2 * np.pi * F2 * time)
              + 2e-3 * np.cos(2 * np.pi * 9e6 * time + 1.0) + 5e-3 * np.cos(2 * np.pi * 12e6 * time) + 0.6)
    tones = iip3.two_tone_amplitudes(time, signal, F1, F2)
    assert tones.f1 == pytest.approx(0.3, rel=1e-6)
    assert tones.f2 == pytest.approx(0.25, rel=1e-6)
    assert tones.im3_low == pytest.approx(2e-3, rel=1e-6)
    assert tones.im3_high == pytest.approx(5e-3, rel=1e-6)


def test_wrong_tone_pair_fails():
    time = window_time()
    signal = polynomial_output(time, 0.01)
    with pytest.raises(DataError, match="tone pair"):
        iip3.two_tone_amplitudes(time, signal, F1, 12e6)


def test_swapped_tones_fail():
    time = window_time()
    with pytest.raises(DataError):
        iip3.two_tone_amplitudes(time, polynomial_output(time, 0.01), F2, F1)


def test_broken_periods_fail():
    time = window_time(duration=0.95e-6)
    with pytest.raises(DataError):
        iip3.two_tone_amplitudes(time, polynomial_output(time, 0.01), F1, F2)


# WORSE PRODUCT

@pytest.mark.parametrize("low, high", [(1e-3, 4e-3), (4e-3, 1e-3)])
@pytest.mark.parametrize("first, second", [(0.1, 0.08), (0.08, 0.1)])
def test_weaker_tone_and_worse_product_in_both_orders(low, high, first, second):
    time = window_time()
    signal = (first * np.cos(2 * np.pi * F1 * time) + second * np.cos(2 * np.pi * F2 * time)
              + low * np.cos(2 * np.pi * 9e6 * time) + high * np.cos(2 * np.pi * 12e6 * time))
    fundamental, im3 = iip3.output_powers_db(iip3.two_tone_amplitudes(time, signal, F1, F2))
    assert im3 == pytest.approx(20 * math.log10(4e-3), abs=1e-6)
    assert fundamental == pytest.approx(20 * math.log10(0.08), abs=1e-6)


def test_worse_product_by_level():
    assert list(iip3.worse_im3([-80.0, -50.0], [-70.0, -60.0])) == [-70.0, -50.0]
    assert list(iip3.worse_im3([-70.0, -60.0], [-80.0, -50.0])) == [-70.0, -50.0]


# BAD INPUT

@pytest.mark.parametrize("levels, fundamentals, products", [
    ([-40.0], [-20.0], [-100.0]),
    ([-40.0, -30.0], [-20.0, -10.0], [-100.0]),
    ([-40.0, -30.0], [-20.0, float("nan")], [-100.0, -70.0]),
    ([-40.0, -30.0], [-20.0, -10.0], [-100.0, float("inf")]),
    ([-40.0, -40.0], [-20.0, -20.0], [-100.0, -100.0]),
    ([-40.0, "x"], [-20.0, -10.0], [-100.0, -70.0]),
    ([], [], []),
    (None, [-20.0], [-100.0]),
])
def test_bad_sequences_fail(levels, fundamentals, products):
    with pytest.raises(DataError):
        iip3.iip3_dbm(levels, fundamentals, products)


def test_product_above_fundamental_fails():
    with pytest.raises(DataError):
        iip3.single_point_iip3_dbm(-30.0, -60.0, -50.0)


def test_garbled_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/two_tone_garbled.dat", required=iip3.BENCH_VECTORS)


def test_missing_table_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError, match="two_tone_l.dat"):
        iip3.main()


# WHOLE POST

def bench_table(emf, a1=A1, a3=A3):
    time = window_time(step=100e-12)
    rf_1 = iip3.F_LO + iip3.F_IF_1
    rf_2 = iip3.F_LO + iip3.F_IF_2
    output = polynomial_output(time, emf / 2, a1, a3, iip3.F_IF_1, iip3.F_IF_2)
    return {
        "time": time,
        "rf_src": emf * (np.sin(2 * np.pi * rf_1 * time) + np.sin(2 * np.pi * rf_2 * time)),
        "bb_p": 0.45 + 0.5 * output,
        "bb_n": 0.45 - 0.5 * output,
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.12e")


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "two_tone_l.dat", bench_table(0.02))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    iip3.main()
    lines = capsys.readouterr().out.splitlines()
    figures = dict(line.split(" = ") for line in lines if not line.startswith("#"))
    assert any(line.startswith("# weaker tone") for line in lines)
    assert set(figures) == {"level_l_dbm", "im3_l_dbc", "iip3_l_dbm"}
    assert float(figures["level_l_dbm"]) == pytest.approx(iip3.available_power_dbm(0.02), abs=1e-3)
    assert float(figures["iip3_l_dbm"]) == pytest.approx(textbook_iip3_dbm(A1, A3), abs=0.05)

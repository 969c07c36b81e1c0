import math

import numpy as np
import pytest

from golnt import agreement, model
from golnt.ngdata import DataError


def write_table(path, columns):
    names = list(columns)
    rows = np.column_stack([columns[name] for name in names])
    lines = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# POLYNOMIAL TERMS

def test_polynomial_terms_known_cubic():
    x = np.linspace(-0.1, 0.1, 41)
    a1, a2, a3 = model.polynomial_terms(x, 0.02 * x - 0.5 * x ** 2 + 3.0 * x ** 3, 0.06)
    assert a1 == pytest.approx(0.02, rel=1e-6)
    assert a2 == pytest.approx(-0.5, rel=1e-6)
    assert a3 == pytest.approx(3.0, rel=1e-6)


def test_polynomial_terms_needs_a_spanning_sweep():
    x = np.linspace(0, 0.1, 41)
    with pytest.raises(DataError):
        model.polynomial_terms(x, x, 0.06)
    with pytest.raises(DataError):
        model.polynomial_terms(np.linspace(-0.1, 0.1, 5), np.zeros(5), 0.06)
    with pytest.raises(DataError):
        model.polynomial_terms(np.linspace(-0.1, 0.1, 41), np.zeros(40), 0.06)


# LNTA CURVES

def test_lnta_curves_signs(tmp_path):
    sweep = np.linspace(-0.1, 0.1, 41)
    write_table(tmp_path / "lnta_dc.dat", {
        "v-sweep": sweep, "v(sweep)": sweep,
        "i(vin_rf)": sweep / 200.0 + 0.01 * sweep, "i(vin_xp)": 0.008 * sweep,
        "i(vout_cg)": -(0.018 * sweep + 0.1 * sweep ** 3),        # into the core
        "i(vout_cs)": 0.07 * sweep - 0.02 * sweep ** 2})
    cg, cs, drawn = model.lnta_curves(tmp_path)
    assert cg[0] == pytest.approx(0.018, rel=1e-6)
    assert cg[2] == pytest.approx(0.1, rel=1e-6)
    assert cs[0] == pytest.approx(-0.07, rel=1e-6)
    assert cs[1] == pytest.approx(0.02, rel=1e-6)
    assert drawn == pytest.approx(1 / 200.0 + 0.018, rel=1e-6)


def test_lnta_curves_missing_vector(tmp_path):
    sweep = np.linspace(-0.1, 0.1, 41)
    write_table(tmp_path / "lnta_dc.dat", {"v(sweep)": sweep, "i(vin_rf)": sweep})
    with pytest.raises(DataError):
        model.lnta_curves(tmp_path)


def test_lnta_curves_garbled(tmp_path):
    (tmp_path / "lnta_dc.dat").write_text((model.ROOT / "tests" / "cases" / "conv_garbled.dat").read_text())
    with pytest.raises(DataError):
        model.lnta_curves(tmp_path)


# DIVIDERS, POLES AND WEIGHTS

def test_divider_known_share():
    ro, rmix = model.divider(150.0 + 0j, 50.0 + 0j)
    assert ro == pytest.approx(150.0)
    assert rmix == pytest.approx(50.0)
    ro, rmix = model.divider(100.0 - 100.0j, 20.0 + 0j)
    share = abs((100 - 100j) / (120 - 100j))
    assert ro / (ro + rmix) == pytest.approx(share)


def test_divider_refuses_gain():
    with pytest.raises(DataError):
        model.divider(-100.0j, 50.0j)


def test_pole_from_magnitudes():
    pole = 40e6
    low = 1000.0
    at_if = low / complex(1, 10e6 / pole)
    assert model.pole_hz(low, at_if) == pytest.approx(pole, rel=1e-9)
    assert model.pole_hz(low, 1.1 * low) == 1e12


def test_summing_resistors_known():
    # 2 kohm a side from each path into 10 kohm differential
    conductance, half_load = 1 / 2000.0, 2 / 10e3
    weight = conductance / (2 * conductance + half_load)
    rsum_cg, rsum_cs = model.summing_resistors(weight, -weight)
    assert rsum_cg == pytest.approx(2000.0)
    assert rsum_cs == pytest.approx(2000.0)
    rsum_cg, rsum_cs = model.summing_resistors(0.5, -0.25)
    assert rsum_cg == pytest.approx(0.5 * rsum_cs)


def test_summing_resistors_refuses_uncrossed_path():
    with pytest.raises(DataError):
        model.summing_resistors(0.4, 0.4)
    with pytest.raises(DataError):
        model.summing_resistors(0.6, -0.5)


# OUTPUT STAGE

def tia_sweep(tmp_path, limit_high, limit_low, transimpedance=-800.0, path="cs"):
    current = np.linspace(-600e-6, 600e-6, 61)
    side = current * transimpedance                     # linear side voltage
    positive = 0.4 + np.clip(side, -limit_low, limit_high)
    negative = 0.4 + np.clip(-side, -limit_low, limit_high)
    write_table(tmp_path / f"tia_{path}_dc.dat",
                {"i-sweep": current, f"v({path}_op)": positive, f"v({path}_on)": negative})
    return transimpedance


def test_output_stage_limit_is_the_smaller_excursion(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.28, 0.35)
    swing, k2, k3 = model.output_stage(tmp_path, "cs", transimpedance)
    assert swing == pytest.approx(0.28)
    assert k2 == pytest.approx(0.0, abs=1e-6)
    assert k3 == pytest.approx(1.0 / (3 * 0.28 ** 2), rel=1e-3)
    transimpedance = tia_sweep(tmp_path, 0.35, 0.28)
    assert model.output_stage(tmp_path, "cs", transimpedance)[0] == pytest.approx(0.28)


def test_output_stage_refuses_a_swing_inside_the_window(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.1, 0.1)
    with pytest.raises(DataError):
        model.output_stage(tmp_path, "cs", transimpedance)


def test_output_stage_refuses_a_wrong_transimpedance(tmp_path):
    tia_sweep(tmp_path, 0.28, 0.35, transimpedance=-800.0)
    with pytest.raises(DataError):
        model.output_stage(tmp_path, "cs", 800.0)


# LEVELS AND AGREEMENT

def test_emf_for_dbm():
    assert model.emf_for_dbm(0.0) == pytest.approx(math.sqrt(8 * 50 * 1e-3))
    assert model.emf_for_dbm(-20.0) == pytest.approx(0.1 * math.sqrt(8 * 50 * 1e-3))


def test_gain_errors_both_orders():
    assert agreement.gain_errors({"h": 25.0, "l": 12.0}, {"h": 25.5, "l": 11.2}) == \
        pytest.approx({"h": 0.5, "l": 0.8})
    assert agreement.gain_errors({"h": 25.5, "l": 11.2}, {"h": 25.0, "l": 12.0}) == \
        pytest.approx({"h": 0.5, "l": 0.8})
    with pytest.raises(DataError):
        agreement.gain_errors({"h": 25.0}, {"h": 25.0, "l": 12.0})


def test_inline_leaves_out_listed_cells(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include blocks/top_level.spice\n.end\n")
    (tmp_path / "blocks").mkdir()
    (tmp_path / "blocks" / "top_level.spice").write_text(".include mixer.spice\n.include tia.spice\n")
    (tmp_path / "blocks" / "mixer.spice").write_text(".subckt mixer a b\n.ends\n")
    (tmp_path / "blocks" / "tia.spice").write_text(".subckt tia a b\n.ends\n")
    text = agreement.inline(tmp_path / "top.sp", {"mixer"})
    assert ".subckt tia" in text
    assert ".subckt mixer" not in text
    assert text.splitlines()[0] == "title"


def test_inline_missing_include(tmp_path):
    (tmp_path / "top.sp").write_text("title\n.include nowhere.spice\n")
    with pytest.raises(DataError):
        agreement.inline(tmp_path / "top.sp", set())

import math
import shutil
import subprocess

import numpy as np
import pytest

from golnt import agreement, iip3, model
from golnt.ngdata import DataError, read_table
from golnt.ngspice import run


def write_table(path, columns):
    """A wrdata table; a complex column is written twice, real part first, as ngspice does."""
    names, data = [], []
    for name, values in columns.items():
        values = np.atleast_1d(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = np.column_stack(data)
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


def test_lnta_curves_refuses_a_missed_hold(tmp_path):
    sweep = np.linspace(-0.1, 0.1, 41)
    write_table(tmp_path / "lnta_dc.dat", {
        "v(sweep)": sweep, "i(vin_rf)": 0.02 * sweep, "i(vin_xp)": 0 * sweep,
        "i(vout_cg)": -0.018 * sweep + 20e-6, "i(vout_cs)": 0.07 * sweep})
    with pytest.raises(DataError):
        model.lnta_curves(tmp_path)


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


def test_switched_capacitance():
    assert model.switched_capacitance(1e-12) == pytest.approx(500.0)
    assert model.switched_capacitance(1e-12, lo=2e9) == pytest.approx(250.0)
    with pytest.raises(DataError):
        model.switched_capacitance(-1e-12)


def lo_tables(folder, name="h"):
    """LO tables of a 100 ohm LNTA output, a 50 ohm mixer input, 8 ohm switches and 1 pF switch nodes."""
    output, held, pin = 100.0, 50.0, 0.5 + 0j
    sensed = output / (output + held)
    lo = np.array([1e9 + 0j])
    write_table(folder / f"rf_{name}.dat", {"frequency": lo, "v(rf_in)": np.array([pin]),
                                          "i(vsense_cg)": np.array([0.03 * sensed + 0j]),
                                          "i(vsense_cs)": np.array([-0.06 * sensed + 0j])})
    for path in model.PATHS:
        write_table(folder / f"test_{path}_{name}.dat", {
            "frequency": lo, f"v({path}_rf)": np.array([output * held / (output + held) + 0j]),
            f"i(vsense_{path})": np.array([sensed + 0j]), f"v({path}_sw)": np.array([10.0 + 0j]),
            f"v({path}_ip)": np.array([6.0 + 0j]), f"i(vswitch_{path})": np.array([0.5 + 0j])})
        write_table(folder / f"node_{path}_{name}.dat",
                    {"frequency": lo, f"v({path}_sw)": np.array([1 / (2j * np.pi * 1e9 * 1e-12)])})


def test_lo_transfers_known_network(tmp_path):
    lo_tables(tmp_path)
    result = model.lo_transfers(tmp_path, "h")
    assert result["cg"]["transfer"] == pytest.approx(0.06)
    assert result["cs"]["transfer"] == pytest.approx(-0.12)
    assert result["cg"]["output"] == pytest.approx(100.0)
    assert result["cg"]["held"] == pytest.approx(50.0)
    assert result["cs"]["switch"] == pytest.approx(8.0)
    assert result["cs"]["capacitance"] == pytest.approx(1e-12)
    assert result["cs"]["conductance"] == pytest.approx(0.0, abs=1e-12)


def test_lo_transfers_wrong_frequency(tmp_path):
    lo_tables(tmp_path)
    write_table(tmp_path / "node_cs_h.dat", {"frequency": np.array([2e9 + 0j]), "v(cs_sw)": np.array([-80j])})
    with pytest.raises(DataError):
        model.lo_transfers(tmp_path, "h")


def test_lo_transfers_missing_table(tmp_path):
    lo_tables(tmp_path)
    (tmp_path / "test_cg_h.dat").unlink()
    with pytest.raises(DataError):
        model.lo_transfers(tmp_path, "h")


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

def tia_sweep(tmp_path, limit_high, limit_low, transimpedance=-800.0, path="cs", points=61, cubic=0.0, even=0.0):
    current = np.linspace(-600e-6, 600e-6, points)
    side = current * transimpedance                     # linear side voltage
    bent = side + cubic * side ** 3
    positive = 0.4 + even * side ** 2 + np.clip(bent, -limit_low, limit_high)
    negative = 0.4 + even * side ** 2 + np.clip(-bent, -limit_low, limit_high)
    write_table(tmp_path / f"tia_{path}_dc.dat",
                {"i-sweep": current, f"v({path}_op)": positive, f"v({path}_on)": negative})
    return transimpedance


def test_output_stage_limit_is_the_smaller_excursion(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.28, 0.35)
    swing, k2, k3 = model.output_stage(tmp_path, "cs", transimpedance)
    assert swing == pytest.approx(0.28)
    assert k2 == pytest.approx(0.0, abs=1e-6)
    assert k3 == pytest.approx(0.0, abs=1e-6)
    transimpedance = tia_sweep(tmp_path, 0.35, 0.28)
    assert model.output_stage(tmp_path, "cs", transimpedance)[0] == pytest.approx(0.28)


def test_output_stage_terms_at_dc(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.3, 0.3, points=241, cubic=-0.8, even=0.05)
    swing, k2, k3 = model.output_stage(tmp_path, "cs", transimpedance)
    assert k2 == pytest.approx(0.05, rel=1e-3)
    assert k3 == pytest.approx(-0.8, rel=1e-3)


def test_output_stage_that_limits_early_is_fitted_below_its_limit(tmp_path):
    # 0.1 V each way is inside the widest window, so the fit narrows to 0.05 V
    transimpedance = tia_sweep(tmp_path, 0.1, 0.12, points=241, cubic=2.0)
    swing, k2, k3 = model.output_stage(tmp_path, "cs", transimpedance)
    assert swing == pytest.approx(0.1)
    assert k3 == pytest.approx(2.0, rel=1e-3)


def test_output_stage_refuses_a_swing_too_small_to_fit(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.01, 0.01, points=241)
    with pytest.raises(DataError):
        model.output_stage(tmp_path, "cs", transimpedance)


def test_output_stage_refuses_outputs_that_do_not_move(tmp_path):
    transimpedance = tia_sweep(tmp_path, 0.0, 0.0, points=241)
    with pytest.raises(DataError):
        model.output_stage(tmp_path, "cs", transimpedance)


def test_output_stage_refuses_a_wrong_transimpedance(tmp_path):
    tia_sweep(tmp_path, 0.28, 0.35, transimpedance=-800.0)
    with pytest.raises(DataError):
        model.output_stage(tmp_path, "cs", 800.0)


# TWO-TONE AT THE IF

F1, F2 = model.TWO_TONE_HZ
PHASES = (0.3, -1.1)


def raw_time(step=2e-9, offset=0.7e-9):
    """Transient time points like ngspice's: off the grid, with a step cut now and then."""
    start = model.TONE_SETTLE - 4 * step + offset
    stop = model.TONE_SETTLE + model.TONE_WINDOW + 4 * step
    time = np.arange(start, stop, step)
    cuts = time[::97][1:] + 0.31 * step
    return np.sort(np.concatenate([time, cuts]))


def write_tones(folder, path, index, amplitude, cubic, fifth=0.0, even=0.0, extra=(0.0, 0.0)):
    """Two-tone table of an output stage y = x + cubic x^3 + fifth x^5 with even x^2 on both sides.

    `extra` adds side voltages at 2 f1 - f2 and 2 f2 - f1, each in phase with the
    product that a positive cubic term makes there.
    """
    p1, p2 = PHASES
    time = raw_time()
    x = amplitude * (np.cos(2 * np.pi * F1 * time + p1) + np.cos(2 * np.pi * F2 * time + p2))
    y = x + cubic * x ** 3 + fifth * x ** 5
    y += extra[0] * np.cos(2 * np.pi * (2 * F1 - F2) * time + 2 * p1 - p2)
    y += extra[1] * np.cos(2 * np.pi * (2 * F2 - F1) * time + 2 * p2 - p1)
    common = 0.6 + even * x ** 2
    write_table(folder / f"tone_{path}_{index}.dat",
                {"time": time, f"v({path}_op)": common + y, f"v({path}_on)": common - y})


def stage_tables(folder, swing, cubic, fifth=0.0, even=0.0, path="cg", extra_low=0.0, extra_high=0.0):
    """Tables at the fit levels; the extra terms are cubic terms of their own, one product each."""
    for index, peak in enumerate(model.TONE_PEAKS):
        amplitude = peak * swing / 2
        product = 0.75 * amplitude ** 3
        write_tones(folder, path, index, amplitude, cubic, fifth, even,
                    extra=(extra_low * product, extra_high * product))


def test_tone_currents_set_the_peak():
    currents = model.tone_currents(0.4, -1000.0 + 300.0j)
    side = np.array(currents) * abs(-1000.0 + 300.0j)
    assert 2 * side == pytest.approx([0.25 * 0.4, 0.5 * 0.4], rel=1e-12)
    assert model.tone_currents(0.4, 500.0, (0.375,)) == pytest.approx([0.375 * 0.4 / 1000.0])
    with pytest.raises(DataError):
        model.tone_currents(0.0, 500.0)
    with pytest.raises(DataError):
        model.tone_currents(0.4, 0j)


def test_source_resistance_of_the_running_mixer():
    # 1 mS of LNTA output counts 2 kohm a side, 1 pF switched at 1 GHz 500 ohm, with a 10 ohm switch
    part = {"switch": 10.0, "conductance": 1e-3, "capacitance": 1e-12}
    assert model.source_resistance(part) == pytest.approx(2 * (10.0 + 400.0))
    assert model.source_resistance(part, lo=2e9) == pytest.approx(2 * (10.0 + 2000.0 * 250.0 / 2250.0))
    with pytest.raises(DataError):
        model.source_resistance(dict(part, conductance=-1e-3))
    with pytest.raises(DataError):
        model.source_resistance(dict(part, capacitance=0.0))


def test_tone_control_runs_each_drive_with_the_mixers_off():
    text = model.tone_control("cells.spice", {"cg": 3000.0, "cs": 226.5},
                              [("cg", 1e-5), ("cs", 2e-5), ("cs", 4e-5)])
    lines = text.splitlines()
    assert "alter vlo_p dc = 0" in lines and "alter vrange dc = 0" in lines
    assert "alter rsource_cs = 226.5" in lines and "alter rsource_cg = 3000" in lines
    assert [line.split()[1] for line in lines if line.startswith("wrdata tone_")] == \
        ["tone_cg_0.dat", "tone_cs_0.dat", "tone_cs_1.dat"]
    assert "alter @itone_cs_2[sin] = [ 0 4e-05 1.1e+07 ]" in lines
    assert lines.index("alter rsource_cs = 226.5") < next(index for index, line in enumerate(lines)
                                                           if line.startswith("tran "))


def test_resample_is_exact_for_a_cubic_on_uneven_points():
    time = np.sort(np.random.default_rng(7).uniform(0, 1, 60))
    grid = np.linspace(0.2, 0.8, 25)
    signal = 2 - 3 * time + 0.5 * time ** 2 - 4 * time ** 3
    assert model.resample(time, signal, grid) == pytest.approx(2 - 3 * grid + 0.5 * grid ** 2 - 4 * grid ** 3, abs=1e-9)


def test_resample_a_tone_at_the_fit_step():
    # linear interpolation would leave about 2e-3 here
    time = raw_time()
    grid = model.TONE_SETTLE + model.TONE_WINDOW * np.arange(model.TONE_POINTS) / model.TONE_POINTS
    result = model.resample(time, np.sin(2 * np.pi * F2 * time), grid)
    assert np.max(np.abs(result - np.sin(2 * np.pi * F2 * grid))) < 1e-5


def test_resample_drops_a_repeated_point_and_refuses_the_rest():
    time = np.array([0.0, 1.0, 2.0, 2.0, 3.0, 4.0, 5.0])
    assert model.resample(time, time ** 2, np.array([2.5])) == pytest.approx([6.25])
    with pytest.raises(DataError):
        model.resample(np.array([0.0, 1.0, 3.0, 2.0, 4.0, 5.0]), np.zeros(6), np.array([2.5]))
    with pytest.raises(DataError):
        model.resample(np.arange(6.0), np.zeros(6), np.array([0.5]))       # two points below needed
    with pytest.raises(DataError):
        model.resample(np.arange(6.0), np.zeros(5), np.array([2.5]))


def test_phasors_known_tones():
    grid = np.arange(1000) * 1e-9
    signal = 0.2 * np.cos(2 * np.pi * F1 * grid + 0.5) + 3e-4 * np.sin(2 * np.pi * (2 * F1 - F2) * grid)
    tone, product, absent = model.phasors(grid, signal, (F1, 2 * F1 - F2, F2))
    assert tone == pytest.approx(0.2 * np.exp(0.5j), abs=1e-12)
    assert product == pytest.approx(-3e-4j, abs=1e-12)
    assert abs(absent) < 1e-12
    with pytest.raises(DataError):
        model.phasors(grid, signal, (10.5e6,))


def test_level_terms_known_phasors():
    # unequal tones, so that a swapped tone in either product changes its term
    x1, x2 = 0.08 * np.exp(0.3j), 0.02 * np.exp(-1.1j)
    k3_low, k3_high, k2 = -0.5 + 0.2j, 0.3 - 0.4j, 0.07 - 0.01j
    side = iip3.TwoTone(x1, x2, 0.75 * k3_low * x1 ** 2 * np.conj(x2), 0.75 * k3_high * x2 ** 2 * np.conj(x1))
    amplitude, low, high, even = model.level_terms(side, k2 * x2 * np.conj(x1))
    assert amplitude == pytest.approx(0.04)
    assert low == pytest.approx(k3_low, rel=1e-12)
    assert high == pytest.approx(k3_high, rel=1e-12)
    assert even == pytest.approx(k2, rel=1e-12)


def test_small_signal_term():
    assert model.small_signal((0.05, 0.1), (0.3 + 2 * 0.05 ** 2, 0.3 + 2 * 0.1 ** 2)) == pytest.approx(0.3)
    assert model.small_signal((0.05, 0.1), (0.3 - 8 * 0.05 ** 2, 0.3 - 8 * 0.1 ** 2)) == pytest.approx(0.3)
    with pytest.raises(DataError):
        model.small_signal((0.1, 0.1), (0.3, 0.3))
    with pytest.raises(DataError):
        model.small_signal((0.1, 0.05), (0.3, 0.3))
    with pytest.raises(DataError):
        model.small_signal((0.05, float("nan")), (0.3, 0.3))


def test_signed_term():
    assert model.signed(0.03 - 0.08j) == pytest.approx(math.hypot(0.03, 0.08))
    assert model.signed(-0.03 - 0.08j) == pytest.approx(-math.hypot(0.03, 0.08))
    with pytest.raises(DataError):
        model.signed(0j)
    with pytest.raises(DataError):
        model.signed(complex(float("inf"), 0))


@pytest.mark.parametrize("cubic", [0.08, -0.08])
def test_stage_terms_known_polynomial(tmp_path, cubic):
    # the fifth-order term lifts the products at the upper level by 40%
    stage_tables(tmp_path, 0.4, cubic, fifth=3.0 * cubic / 0.1 ** 2 * 0.1, even=-0.03)
    k2, k3, phase = model.stage_terms(tmp_path, "cg")
    assert k3 == pytest.approx(cubic, rel=0.01)
    assert k2 == pytest.approx(-0.03, rel=0.01)
    assert abs(phase) == pytest.approx(0 if cubic > 0 else 180, abs=1)


@pytest.mark.parametrize("low, high, expected", [(0.25, 0.0, 0.75), (0.0, 0.25, 0.75),
                                                 (-0.7, 0.0, 0.5), (0.0, -0.7, 0.5),
                                                 (-1.5, 0.0, -1.0), (0.0, -1.5, -1.0)])
def test_stage_terms_keep_the_worse_product(tmp_path, low, high, expected):
    # a cubic of 0.5, with more or less at one product, or turned over there
    stage_tables(tmp_path, 0.4, 0.5, extra_low=low, extra_high=high)
    k2, k3, phase = model.stage_terms(tmp_path, "cg")
    assert k3 == pytest.approx(expected, rel=0.01)


def test_stage_im3_dbc_known(tmp_path):
    write_tones(tmp_path, "cs", 2, 0.08, -0.1)
    dbc, amplitude = model.stage_im3_dbc(tmp_path, "cs", 2)
    assert amplitude == pytest.approx(0.08, rel=2e-3)
    assert dbc == pytest.approx(20 * math.log10(0.75 * 0.1 * 0.08 ** 2), abs=0.05)
    for extra in [(0.0, 2 * 0.75 * 0.1 * 0.08 ** 3), (2 * 0.75 * 0.1 * 0.08 ** 3, 0.0)]:
        # against the stage's own -0.1, a cubic of 0.2 at one product leaves 0.1 at it too
        write_tones(tmp_path, "cs", 2, 0.08, -0.1, extra=(extra[0] * 1.5, extra[1] * 1.5))
        assert model.stage_im3_dbc(tmp_path, "cs", 2)[0] == pytest.approx(
            20 * math.log10(0.75 * 0.2 * 0.08 ** 2), abs=0.05)


def test_stage_terms_missing_or_garbled_table(tmp_path):
    stage_tables(tmp_path, 0.4, 0.08)
    (tmp_path / "tone_cg_1.dat").unlink()
    with pytest.raises(DataError):
        model.stage_terms(tmp_path, "cg")
    (tmp_path / "tone_cg_1.dat").write_text((model.ROOT / "tests" / "cases" / "conv_garbled.dat").read_text())
    with pytest.raises(DataError):
        model.stage_terms(tmp_path, "cg")


def test_stage_terms_refuse_a_short_run(tmp_path):
    stage_tables(tmp_path, 0.4, 0.08)
    table = (tmp_path / "tone_cg_0.dat").read_text().splitlines()
    (tmp_path / "tone_cg_0.dat").write_text("\n".join(table[:300]) + "\n")
    with pytest.raises(DataError):
        model.stage_terms(tmp_path, "cg")


def test_stage_terms_refuse_a_lost_tone(tmp_path):
    stage_tables(tmp_path, 0.4, 0.08)
    time = raw_time()
    tone = 0.05 * np.cos(2 * np.pi * F1 * time)
    write_table(tmp_path / "tone_cg_1.dat", {"time": time, "v(cg_op)": 0.6 + tone, "v(cg_on)": 0.6 - tone})
    with pytest.raises(DataError):
        model.stage_terms(tmp_path, "cg")


# LEVELS AND AGREEMENT

def test_emf_for_dbm():
    assert model.emf_for_dbm(0.0) == pytest.approx(math.sqrt(8 * 50 * 1e-3))
    assert model.emf_for_dbm(-20.0) == pytest.approx(0.1 * math.sqrt(8 * 50 * 1e-3))


def test_settled_drops_the_early_sample():
    step, settle = model.TWO_TONE_STEP, model.TWO_TONE_SETTLE
    time = settle + step * np.arange(-1, 5)
    table = model.settled({"time": time, "bb_p": np.arange(6.0)})
    assert table["time"][0] == pytest.approx(settle)
    assert list(table["bb_p"]) == [1.0, 2.0, 3.0, 4.0, 5.0]


@pytest.mark.parametrize("first", [0, -2])
def test_settled_refuses_a_wrong_start(first):
    step, settle = model.TWO_TONE_STEP, model.TWO_TONE_SETTLE
    time = settle + step * np.arange(first, first + 6)
    with pytest.raises(DataError):
        model.settled({"time": time, "bb_p": np.zeros(6)})


def test_settled_refuses_a_run_that_stops_early():
    time = model.TWO_TONE_SETTLE * np.linspace(0.1, 0.9, 5)
    with pytest.raises(DataError):
        model.settled({"time": time, "bb_p": np.zeros(5)})


def test_gain_errors_both_orders():
    assert agreement.gain_errors_db({"h": 25.0, "l": 12.0}, {"h": 25.5, "l": 11.2}) == \
        pytest.approx({"h": 0.5, "l": 0.8})
    assert agreement.gain_errors_db({"h": 25.5, "l": 11.2}, {"h": 25.0, "l": 12.0}) == \
        pytest.approx({"h": 0.5, "l": 0.8})
    with pytest.raises(DataError):
        agreement.gain_errors_db({"h": 25.0}, {"h": 25.0, "l": 12.0})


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


# COMPILED MODEL

def test_model_gain_known_answer(tmp_path):
    # CG path alone: 2/pi of 10 mS, halved by ro = rmix, into 1 kohm, then
    # 2 kohm a side against the other path's 2 kohm and the 10 kohm, 1 pF load
    parameters = {"rb": 1e6, "gm_cg": 0.01, "gm3_cg": 0.0, "k_cg": 1.0, "alpha": 0.0, "gm_cs": 0.0,
                  "gm3_cs": 0.0, "ro_cg": 100.0, "rmix_cg": 100.0, "ro_cs": 100.0, "rmix_cs": 100.0,
                  "rsc_cg": 1e3, "rtia_cg": 0.0, "rsc_cs": 1e3, "rtia_cs": 0.0, "rt_cg": 1e3,
                  "fp_cg": 1e12, "rt_cs": 1e3, "fp_cs": 1e12, "vsw_cg": 100.0, "k2_cg": 0.0,
                  "k3_cg": 0.0, "vsw_cs": 100.0, "k2_cs": 0.0, "k3_cs": 0.0, "rsum_cg": 2e3,
                  "rsum_cs": 2e3}
    tia = 2 / math.pi * 0.01 * 0.5 * 1e3
    half = 1 / 2e3
    weight = abs(half / (2 * half + 2 / 10e3 + 2j * math.pi * 10e6 * 2e-12))
    expected = 20 * math.log10(tia * weight)
    assert model.conversion_gain_db(tmp_path, parameters, "h") == pytest.approx(expected, abs=0.01)

    parameters["rsum_cg"] = 1e3
    weight = abs((1 / 1e3) / (1 / 1e3 + half + 2 / 10e3 + 2j * math.pi * 10e6 * 2e-12))
    assert model.conversion_gain_db(tmp_path, parameters, "h") == pytest.approx(
        20 * math.log10(tia * weight), abs=0.01)

    # An inverting CS path adds to the CG path through the crossed summing resistors
    parameters.update({"rsum_cg": 2e3, "gm_cs": -0.01, "alpha": 1.0})
    assert model.conversion_gain_db(tmp_path, parameters, "h") == pytest.approx(
        expected + 20 * math.log10(2), abs=0.01)


def cg_only(gm, gm3):
    """Parameters of a model whose only signal path and only nonlinearity is the CG current."""
    return {"rb": 50.0, "gm_cg": gm, "gm3_cg": gm3, "k_cg": 1.0, "alpha": 0.0, "gm_cs": 0.0,
            "gm3_cs": 0.0, "ro_cg": 100.0, "rmix_cg": 100.0, "ro_cs": 100.0, "rmix_cs": 100.0,
            "rsc_cg": 1e3, "rtia_cg": 0.0, "rsc_cs": 1e3, "rtia_cs": 0.0, "rt_cg": 1e3,
            "fp_cg": 1e12, "rt_cs": 1e3, "fp_cs": 1e12, "vsw_cg": 100.0, "k2_cg": 0.0,
            "k3_cg": 0.0, "vsw_cs": 100.0, "k2_cs": 0.0, "k3_cs": 0.0, "rsum_cg": 2e3,
            "rsum_cs": 2e3}


@pytest.mark.parametrize("sign", [1, -1])
def test_model_two_tone_known_cubic(tmp_path, sign):
    # rb = 50 ohm holds rf at half the EMF, so the intercept is where
    # 3/4 gm3 A^2 = gm at A = 0.1 V on rf: 1e-4 W available, -10 dBm.
    # The CG current is too small to bend the node itself.
    from golnt import iip3
    gm = 1e-4
    gm3 = -sign * 4.0 / 3.0 * gm / 0.1 ** 2
    levels, fundamentals, products = model.two_tone(tmp_path, cg_only(gm, gm3))
    assert levels == pytest.approx(model.TWO_TONE_LEVELS_DBM, abs=0.01)
    assert iip3.iip3_dbm(levels, fundamentals, products) == pytest.approx(-10.0, abs=0.1)

    levels, fundamentals, products = model.two_tone(tmp_path, cg_only(gm, 2 * gm3))
    assert iip3.iip3_dbm(levels, fundamentals, products) == pytest.approx(-13.01, abs=0.1)


def compiled_stage(tmp_path, vsw, k2, k3):
    """Side and common-mode output of the CG output stage in a DC sweep of the model compiled from
    model/golnt_bb.va, against x, with the path scaled so that x equals the rf voltage."""
    openvaf = shutil.which("openvaf")
    assert openvaf, "openvaf is not on PATH"
    osdi = tmp_path / "golnt_bb.osdi"
    subprocess.run([openvaf, str(model.ROOT / "model" / "golnt_bb.va"), "-o", str(osdi)], check=True,
                   capture_output=True)
    (tmp_path / ".spiceinit").write_text(f"set num_threads=1\nosdi {osdi}\n")
    values = (f"rb=1e9 gm_cg=1 k_cg=1 gm_cs=0 alpha=0 ro_cg=1 rmix_cg=0 rsc_cg=1 rtia_cg=0 rt_cg={math.pi!r} "
              f"fp_cg=1e12 rsum_cg=1 rsum_cs=1e15 vsw_cg={vsw} k2_cg={k2} k3_cg={k3}")
    deck = tmp_path / "stage.sp"
    deck.write_text("* output stage\nVin rf 0 dc 0\nNmodel rf bb_p bb_n stage\n"
                    f".model stage golnt_bb {values}\n"
                    ".options reltol=1e-9 vntol=1e-12\n"
                    ".control\nset wr_singlescale\nset wr_vecnames\nset numdgt=12\ndc vin -0.6 0.6 0.005\n"
                    "wrdata stage.dat v(rf) bb_p bb_n\nquit\n.endc\n.end\n")
    run(deck, tmp_path)
    table = read_table(tmp_path / "stage.dat", required=("v(rf)", "bb_p", "bb_n"))
    return table["v(rf)"], (table["bb_p"] - table["bb_n"]) / 2, (table["bb_p"] + table["bb_n"]) / 2


@pytest.mark.parametrize("vsw, k2, k3, held", [(0.3, 0.05, -0.8, 0.6), (0.3, -0.02, -3.0, 1 / 3), (0.2, 0.0, 2.0, 0.6)])
def test_compiled_output_stage_is_the_polynomial_and_a_clip(tmp_path, vsw, k2, k3, held):
    # held is where a compressive cubic turns over, or the end of the sweep
    x, side, common = compiled_stage(tmp_path, vsw, k2, k3)
    inside = np.clip(x, -held, held)
    assert side == pytest.approx(np.clip(inside + k3 * inside ** 3, -vsw, vsw), abs=1e-9)
    assert common == pytest.approx(k2 * inside ** 2, abs=1e-9)
    assert np.max(np.abs(side)) == pytest.approx(min(vsw, held + k3 * held ** 3), abs=1e-9)


def test_model_stage_products_known_cubic(tmp_path):
    # The CS stage alone, with k3 = -0.2 per square volt: 3/4 0.2 A^2 against the tone, which
    # the cubic compresses by 9/4 0.2 A^2. The CG path and its cubic terms are left on to
    # show that the stage is run alone.
    parameters = dict(cg_only(0.01, 0.5), alpha=0.4, gm_cs=-0.07, gm3_cs=0.01, fp_cs=30e6, rtia_cs=40.0,
                      rsc_cs=400.0, rmix_cs=20.0, ro_cs=80.0, rt_cs=-1500.0, vsw_cs=0.4,
                      k3_cs=-0.2, k2_cs=0.03, k3_cg=-5.0)
    for amplitude in (0.1, 0.05):
        expected = 20 * math.log10(0.75 * 0.2 * amplitude ** 2 / (1 - 2.25 * 0.2 * amplitude ** 2))
        assert model.stage_model_im3_dbc(tmp_path, parameters, "cs", amplitude) == pytest.approx(expected, abs=0.03)


def test_im3_table_reads_back_in_order(tmp_path):
    from golnt import plots
    path = tmp_path / model.IM3_TABLE
    model.write_im3_table(path, [-40.0, -30.0], [-28.0, -18.5], [-100.0, -71.25])
    assert plots.read_im3(path) == [(-40.0, -28.0, -100.0), (-30.0, -18.5, -71.25)]


def test_agreement_conv_deck_runs_at_the_fit_code():
    text = agreement.conv_deck("/run/header.spice", "/run/cells.spice", {"mixer_cg", "mixer_cs", "lnta_core"})
    lines = text.splitlines()
    codes = [index for index, line in enumerate(lines) if line.startswith(".param code=")]
    assert len(codes) == 2 and codes[1] == codes[0] + 1
    assert lines[codes[1]] == f".param code={model.FIT_CODE}"
    assert lines[1:3] == [".include /run/header.spice", ".include /run/cells.spice"]


def test_agreement_conv_deck_needs_one_code_line(tmp_path, monkeypatch):
    for text in ("conv copy\n.param f_lo=1g\n.end\n", "conv copy\n.param code=1\n.param code=2\n.end\n"):
        deck = tmp_path / "conv.sp"
        deck.write_text(text)
        monkeypatch.setattr(agreement, "CONV_DECK", deck)
        with pytest.raises(DataError, match="trim code"):
            agreement.conv_deck("/run/header.spice", "/run/cells.spice", set())

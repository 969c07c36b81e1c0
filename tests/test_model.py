import math

import numpy as np
import pytest

from golnt import agreement, model
from golnt.ngdata import DataError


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

def tia_sweep(tmp_path, limit_high, limit_low, transimpedance=-800.0, path="cs", points=61):
    current = np.linspace(-600e-6, 600e-6, points)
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


def test_output_stage_that_limits_early_is_fitted_below_its_limit(tmp_path):
    # 0.1 V each way is inside the widest window, so the fit narrows to 0.05 V
    transimpedance = tia_sweep(tmp_path, 0.1, 0.12, points=241)
    swing, k2, k3 = model.output_stage(tmp_path, "cs", transimpedance)
    assert swing == pytest.approx(0.1)
    assert k3 == pytest.approx(1.0 / (3 * 0.1 ** 2), rel=1e-3)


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

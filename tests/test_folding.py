import numpy as np
import pytest

from golnt import folding, noise
from golnt.ngdata import DataError

LO = 2e9


def uniform_time(periods, per_period=128, lo=LO, start=30 / LO):
    return start + np.arange(periods * per_period + 1) / (per_period * lo)


# NOISE SOURCES

def test_band_limited_noise_is_unit_and_white_to_its_band():
    samples = folding.band_limited_noise(64 * 400, seed=5)
    assert samples.std() == pytest.approx(1.0, rel=1e-9)
    spectrum = np.abs(np.fft.rfft(samples)) ** 2
    frequency = np.fft.rfftfreq(samples.size)
    assert spectrum[frequency > 0.25].max() < 1e-20 * spectrum.max()
    low = spectrum[(frequency > 0.01) & (frequency < 0.12)].mean()
    high = spectrum[(frequency > 0.13) & (frequency < 0.24)].mean()
    assert high / low == pytest.approx(1.0, abs=0.1)


def test_same_seed_same_noise():
    assert np.array_equal(folding.band_limited_noise(1000, 3), folding.band_limited_noise(1000, 3))
    assert not np.array_equal(folding.band_limited_noise(1000, 3), folding.band_limited_noise(1000, 4))


def test_source_density_shape():
    # a unit sequence white to 16 f_LO at 64 f_LO, interpolated: sinc^4 of f/(64 f_LO)
    assert folding.unit_density(LO) == pytest.approx(1 / 32e9)
    assert folding.source_density(LO, LO) == pytest.approx(np.sinc(1 / 64) ** 4 / 32e9)
    assert folding.source_density(15 * LO, LO) == pytest.approx(np.sinc(15 / 64) ** 4 / 32e9)
    assert folding.source_density(17 * LO, LO) == 0.0


def test_sources_file(tmp_path):
    folding.write_sources(2.0, tmp_path / "noise.sp", periods=10)
    text = (tmp_path / "noise.sp").read_text()
    assert text.startswith(".param lo_ghz=2 settle_periods=20 fold_periods=10\n")
    assert "Vunit_density unit_density 0 3.1250000000e-11" in text
    block = text.split("Vnoise_cg noise_cg 0 pwl(")[1].split("Vnoise_cs")[0]
    pairs = [word for line in block.splitlines() if line.startswith("+ ") for word in line[2:].split() if word != ")"]
    times = np.array(pairs[0::2], dtype=float)
    assert len(times) == 30 * 64 + 1
    assert times[-1] == pytest.approx(30 / LO)


# SHUNTS

def shunt_table(resistance, sign=1.0, common=0.0, periods=60):
    time = uniform_time(periods)
    ripple = 1e-4 * np.sin(2 * np.pi * 3 * LO * time)
    table = {"time": time}
    for path in folding.PATHS:
        table[f"i(v{path}_p)"] = -sign * folding.HOLD_OFFSET / resistance[(path, "p")] + common + ripple
        table[f"i(v{path}_n)"] = sign * folding.HOLD_OFFSET / resistance[(path, "n")] + common + ripple
    return table


def test_held_resistances_each_side():
    expected = {("cg", "p"): 1200.0, ("cg", "n"): 1100.0, ("cs", "p"): 160.0, ("cs", "n"): 170.0}
    plus = shunt_table(expected, 1.0, common=-3e-7)
    minus = shunt_table(expected, -1.0, common=-3e-7)
    measured = folding.held_resistances(plus, minus, LO)
    for key, value in expected.items():
        assert measured[key] == pytest.approx(value, rel=1e-6)


def test_one_path_offset_leaves_the_other_out():
    expected = {("cg", "p"): 800.0, ("cg", "n"): 900.0, ("cs", "p"): 160.0, ("cs", "n"): 170.0}
    plus = shunt_table(expected, 1.0)
    minus = shunt_table(expected, -1.0)
    for table in (plus, minus):
        table["i(vcs_p)"] = 0.0 * table["time"] + 2e-7
        table["i(vcs_n)"] = 0.0 * table["time"] + 2e-7
    measured = folding.held_resistances(plus, minus, LO, paths=("cg",))
    assert set(measured) == {("cg", "p"), ("cg", "n")}
    assert measured[("cg", "n")] == pytest.approx(900.0, rel=1e-6)
    with pytest.raises(DataError):
        folding.held_resistances(plus, minus, LO)


def test_runs_in_the_wrong_order_fail():
    resistance = {(p, s): 400.0 for p in folding.PATHS for s in folding.SIDES}
    with pytest.raises(DataError):
        folding.held_resistances(shunt_table(resistance, -1.0), shunt_table(resistance, 1.0), LO)


def node_table(conductance, capacitance, path="cg", lo=LO):
    frequency = np.array([n * lo for n in noise.HARMONICS])
    voltage = 1.0 / (conductance + 2j * np.pi * frequency * capacitance)
    return {"frequency": frequency, f"v({path}_sw)": voltage}


def test_node_shunt_from_known_rc():
    # 300 ohm and 0.5 pF at 2 GHz: 600 ohm in parallel with 500 ohm
    admittance = folding.node_admittance(node_table(1 / 300.0, 0.5e-12), "cg", LO)
    assert folding.node_shunt(admittance, LO) == pytest.approx(600 * 500 / 1100, rel=1e-9)


def test_harmonic_shunt_equals_the_estimate_for_a_plain_rc():
    # a frequency-independent G and C give 2/G in parallel with 1/(2 f C) either way
    admittance = folding.node_admittance(node_table(1 / 300.0, 0.5e-12), "cg", LO)
    assert folding.harmonic_shunt(admittance, LO) == pytest.approx(folding.node_shunt(admittance, LO), rel=1e-9)


def test_node_table_without_the_harmonics_fails():
    table = node_table(1 / 300.0, 0.5e-12)
    table["frequency"] = table["frequency"] * 1.01
    with pytest.raises(DataError):
        folding.node_admittance(table, "cg", LO)
    with pytest.raises(DataError):
        folding.node_admittance(node_table(1 / 300.0, -0.5e-12), "cg", LO)


# FOLDING

def test_differential_density_of_known_noise():
    # white samples of variance s^2 at step dt have one-sided density 2 s^2 dt; a side each
    time = uniform_time(4000)
    step = time[1] - time[0]
    rng = np.random.default_rng(11)
    i_p = 1e-6 * rng.standard_normal(time.size)
    i_n = 1e-6 * rng.standard_normal(time.size)
    density, bins = folding.differential_density(time, i_p, i_n, LO)
    assert density == pytest.approx(2 * 2 * 1e-12 * step, rel=0.05)
    assert bins.min() >= 0.02 * LO and bins.max() <= 0.25 * LO


def test_lo_harmonics_stay_out_of_the_band():
    time = uniform_time(400)
    rng = np.random.default_rng(12)
    noise_only = 1e-6 * rng.standard_normal(time.size)
    with_lines = noise_only + 1e-3 * np.cos(2 * np.pi * LO * time) + 1e-3 * np.cos(4 * np.pi * LO * time)
    plain, _ = folding.differential_density(time, noise_only, 0 * time, LO)
    lines, _ = folding.differential_density(time, with_lines, 0 * time, LO)
    assert lines == pytest.approx(plain, rel=1e-3)


def test_weights_for_a_flat_transfer():
    # white to 16 f_LO: the sidebands of n = 1 to 15 carry sum 8/(n pi)^2, the estimate adds the tail
    frequency = np.linspace(0.5 * LO, 16 * LO, 125)
    power = np.ones_like(frequency)
    intermediate = np.array([0.05 * LO])
    predicted = folding.predicted_density(frequency, power, LO, 2.0, intermediate)
    expected = 0.0
    for n in range(1, 16, 2):
        for rf in (n * LO - 0.05 * LO, n * LO + 0.05 * LO):
            expected += (2 / (n * np.pi)) ** 2 * 4.0 * folding.source_density(rf, LO)
    assert predicted == pytest.approx(expected, rel=1e-9)
    harmonics = folding.estimate_density(frequency, power, LO, 2.0, tail=False)
    with_tail = folding.estimate_density(frequency, power, LO, 2.0)
    flat = 4.0 * folding.unit_density(LO)
    assert harmonics / flat == pytest.approx(sum(8 / (n * np.pi) ** 2 * np.sinc(n / 64) ** 4 for n in noise.HARMONICS))
    assert with_tail > harmonics


def test_transfer_that_misses_the_lower_sideband_fails():
    frequency = np.linspace(LO, 16 * LO, 121)
    with pytest.raises(DataError):
        folding.predicted_density(frequency, np.ones_like(frequency), LO, 1.0, np.array([0.1 * LO]))


# RUN LOG AND BENCH

def test_log_values_need_both_paths():
    assert folding.log_values("noise_gain cg 1e-3\nnoise_gain cs 2e-3\n", "noise_gain") == {"cg": 1e-3, "cs": 2e-3}
    with pytest.raises(DataError):
        folding.log_values("noise_gain cg 1e-3\n", "noise_gain")
    with pytest.raises(DataError):
        folding.log_lo("no frequency here\n")


def test_commutated_tone_lands_at_the_if_with_2_over_pi():
    # a unit tone at f_LO + f_IF through a transfer of 0.5, times a +-1 square: 0.5 (2/pi) at f_IF
    step = 1 / (128 * LO)
    time = np.arange(128 * 400) * step
    intermediate = LO / 20
    tone = np.cos(2 * np.pi * (LO + intermediate) * time)
    frequency = np.linspace(0.5 * LO, 16 * LO, 125)
    prediction = folding.commutated_prediction(time, tone, frequency, 0.5 + 0j * frequency, LO)
    amplitude = 2 * abs(np.sum(prediction * np.exp(-2j * np.pi * intermediate * time))) / time.size
    assert amplitude == pytest.approx(0.5 * 2 / np.pi, rel=1e-3)


def test_injected_current_follows_the_seeded_samples():
    time = np.arange(0, 30 * 64 + 1) / (64 * LO)
    current = folding.injected_current(time, LO, 1, 2e-5, 20, 10)
    assert np.allclose(current, 2e-5 * folding.band_limited_noise(30 * 64 + 1, 1))
    with pytest.raises(DataError):
        folding.log_periods("folding_lo_hz 2e9\n")
    assert folding.log_periods("folding_periods 20 400\n") == (20, 400)

import numpy as np
import pytest

from golnt import conv
from golnt.ngdata import DataError, read_table

CASES = "tests/cases"
STEP = 50e-12
WINDOW = 200e-9


def window_time(duration=WINDOW, step=STEP, start=200e-9):
    return start + step * np.arange(round(duration / step) + 1)


def bench_table(gain, rf_amplitude=1e-3, supply_current=-11e-3, duration=WINDOW, lo=conv.F_LO, rf=conv.F_RF):
    # mixer-like output: the IF tone at `gain` times the RF tone, plus LO leakage and offsets
    time = window_time(duration)
    rf_tone = rf_amplitude * np.sin(2 * np.pi * rf * time) + 4e-3 * np.cos(2 * np.pi * lo * time) + 0.2
    baseband = gain * rf_amplitude * np.cos(2 * np.pi * (rf - lo) * time + 0.3)
    ripple = 2e-3 * np.sin(2 * np.pi * 2 * lo * time)
    return {
        "time": time,
        "rf_in": rf_tone,
        "bb_p": 0.45 + 0.5 * baseband + ripple,
        "bb_n": 0.45 - 0.5 * baseband + ripple,
        "vdd": np.full(time.size, 1.2),
        "i(vdd)": supply_current * (1 + 0.1 * np.sin(2 * np.pi * lo * time)),
    }


def write_table(path, table):
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    np.savetxt(path, rows, header=" ".join(names), comments=" ", fmt="%.12e")


# TONES

def test_two_tone_amplitudes():
    time = window_time()
    signal = 3e-3 * np.sin(2 * np.pi * conv.F_RF * time + 1.0) + 1e-3 * np.cos(2 * np.pi * conv.F_LO * time) + 0.7
    assert conv.tone_amplitude(time, signal, conv.F_RF) == pytest.approx(3e-3, rel=1e-6)
    assert conv.tone_amplitude(time, signal, conv.F_LO) == pytest.approx(1e-3, rel=1e-6)


def test_known_gain():
    # 20 V/V is 26.02 dB, and a factor of 2 either way is 6 dB off
    assert conv.conversion_gain_db(bench_table(20.0)) == pytest.approx(26.0206, abs=1e-3)


def test_window_of_broken_periods_fails():
    with pytest.raises(DataError):
        conv.conversion_gain_db(bench_table(20.0, duration=150e-9))


def test_uneven_samples_fail():
    table = bench_table(20.0)
    table["time"] = table["time"].copy()
    table["time"][10] += 0.3 * STEP
    with pytest.raises(DataError):
        conv.conversion_gain_db(table)


# POWER

def test_supply_power():
    assert conv.supply_power_mw(bench_table(20.0, supply_current=-11e-3)) == pytest.approx(13.2, rel=1e-6)


def test_supply_power_of_wrong_sign_fails():
    with pytest.raises(DataError):
        conv.supply_power_mw(bench_table(20.0, supply_current=11e-3))


# WHOLE POST

def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    conv.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_post_prints_every_figure(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conv_h.dat", bench_table(20.0))
    write_table(tmp_path / "conv_l.dat", bench_table(4.0))
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["gain_h_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["gain_l_db"] == pytest.approx(12.04, abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(13.98, abs=0.01)
    assert figures["power_h_mw"] == pytest.approx(13.2, abs=0.01)
    assert set(figures) == {"gain_h_db", "gain_l_db", "gain_step_db", "power_h_mw"}


def test_step_sign_follows_the_ranges(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conv_h.dat", bench_table(4.0))
    write_table(tmp_path / "conv_l.dat", bench_table(20.0))
    assert run_post(tmp_path, monkeypatch, capsys)["gain_step_db"] == pytest.approx(-13.98, abs=0.01)


# BAD INPUT

def test_garbled_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/conv_garbled.dat", required=conv.TRANSIENT_VECTORS)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conv_h.dat", bench_table(20.0))
    with pytest.raises(DataError, match="conv_l.dat"):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_vector_fails(tmp_path):
    table = bench_table(20.0)
    del table["i(vdd)"]
    write_table(tmp_path / "conv_h.dat", table)
    with pytest.raises(DataError, match="i\\(vdd\\)"):
        read_table(tmp_path / "conv_h.dat", required=conv.TRANSIENT_VECTORS)


# OTHER TONES

def test_gain_at_another_lo():
    table = bench_table(20.0, lo=2.0e9, rf=2.01e9)
    assert conv.conversion_gain_db(table, 2.0e9, 2.01e9) == pytest.approx(26.0206, abs=1e-3)


def test_tones_follow_the_run(monkeypatch):
    assert conv.tones({}) == (conv.F_LO, conv.F_RF)
    assert conv.tones({"SIGNOFF_F_LO": "0.5g", "SIGNOFF_F_RF": "510meg"}) == pytest.approx((0.5e9, 0.51e9))
    assert conv.tones({"SIGNOFF_F_LO": "1.5e9", "SIGNOFF_F_RF": "1.51e9"}) == pytest.approx((1.5e9, 1.51e9))
    assert conv.tones({"SIGNOFF_F_LO": "2G", "SIGNOFF_F_RF": "2010MEG"}) == pytest.approx((2e9, 2.01e9))


@pytest.mark.parametrize("environment", [
    {"SIGNOFF_F_LO": "2g"},
    {"SIGNOFF_F_RF": "2.01g"},
    {"SIGNOFF_F_LO": "2.01g", "SIGNOFF_F_RF": "2g"},
    {"SIGNOFF_F_LO": "two", "SIGNOFF_F_RF": "2.01g"},
    {"SIGNOFF_F_LO": "2.0.1g", "SIGNOFF_F_RF": "2.01g"},
])
def test_bad_tones_fail(environment):
    with pytest.raises(DataError):
        conv.tones(environment)


def test_post_reads_the_tones(tmp_path, monkeypatch, capsys):
    write_table(tmp_path / "conv_h.dat", bench_table(20.0, lo=0.5e9, rf=0.51e9))
    write_table(tmp_path / "conv_l.dat", bench_table(4.0, lo=0.5e9, rf=0.51e9))
    monkeypatch.setenv("SIGNOFF_F_LO", "0.5g")
    monkeypatch.setenv("SIGNOFF_F_RF", "0.51g")
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["gain_h_db"] == pytest.approx(26.02, abs=0.01)
    assert figures["gain_step_db"] == pytest.approx(13.98, abs=0.01)

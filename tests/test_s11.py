import numpy as np
import pytest

from golnt import s11
from golnt.ngdata import DataError, read_table

CASES = "tests/cases"
WINDOW = 100e-9


def rc_load(frequency, resistance, capacitance):
    return 1.0 / (1.0 / resistance + 2j * np.pi * frequency * capacitance)


def rc_reflection(frequency, resistance=50.0, capacitance=0.9e-12):
    z = rc_load(frequency, resistance, capacitance)
    return (z - 50.0) / (z + 50.0)


def port_waveform(lo, z_load, duration=WINDOW, step=None, start=20e-9):
    """Pin voltage and current for a tone 10 MHz above the LO into z_load, with LO kickback.

    The LO harmonics, the image and an IF component load the port through other
    impedances, as a running mixer does, so that only the tone's bin gives z_load.
    """
    step = step or 0.025 / lo
    time = start + step * np.arange(round(duration / step) + 1)
    tone = lo + s11.IF_HZ
    source = 4e-3 * np.exp(0.7j)
    current = source / (z_load + 50.0)
    voltage = current * z_load
    v = np.real(voltage * np.exp(2j * np.pi * tone * time)) + 0.2
    i = np.real(current * np.exp(2j * np.pi * tone * time)) + 1e-5
    for frequency, amplitude, impedance in ((lo, 20e-3, 30 - 40j), (3 * lo, 5e-3, 10 - 5j),
                                            (lo - s11.IF_HZ, 1e-3, 200 + 0j), (s11.IF_HZ, 2e-3, 5 + 1j)):
        v += amplitude * np.cos(2 * np.pi * frequency * time + 0.4)
        i += np.real(amplitude / impedance * np.exp(1j * (2 * np.pi * frequency * time + 0.4)))
    return time, v, i


def write_table(path, columns):
    names, rows = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            rows += [values.real, values.imag]
        else:
            names.append(name)
            rows.append(values)
    np.savetxt(path, np.column_stack(rows), header=" ".join(names), comments=" ", fmt="%.12e")


def bench_folder(folder, z_of_frequency, points=s11.LO_POINTS):
    frequency = np.linspace(0.5e9, 2.0e9, 31)
    z = z_of_frequency(frequency)
    current = 1.0 / (z + 50.0)
    write_table(folder / "s11_ac.dat", {"frequency": frequency, "rf_in": current * z, "i(vport)": current})
    for point in points:
        lo = float(point)
        time, v, i = port_waveform(lo, z_of_frequency(lo + s11.IF_HZ))
        write_table(folder / f"s11_tran_{point}.dat", {"time": time, "rf_in": v, "i(vport)": i})


# REFLECTION

def test_matched_and_resistive_loads():
    assert abs(s11.reflection(1.0, 1 / 50.0)) < 1e-12
    # current into the pin: 25 ohm reflects -1/3, 100 ohm +1/3
    assert s11.reflection(1.0, 1 / 25.0) == pytest.approx(-1 / 3)
    assert s11.reflection(1.0, 1 / 100.0) == pytest.approx(1 / 3)


def test_known_rc_load():
    # 50 ohm with 0.9 pF: |S11| = wCR/|2 + jwCR|, -11.30 dB at 2 GHz
    x = 2 * np.pi * 2e9 * 0.9e-12 * 50.0
    assert 20 * np.log10(abs(rc_reflection(2e9))) == pytest.approx(20 * np.log10(x / abs(2 + 1j * x)))
    assert 20 * np.log10(abs(rc_reflection(2e9))) == pytest.approx(-11.30, abs=0.01)


# PHASOR WITH THE LO RUNNING

@pytest.mark.parametrize("lo", [0.5e9, 2.0e9])
def test_tone_phasor_gives_the_load(lo):
    tone = lo + s11.IF_HZ
    time, v, i = port_waveform(lo, rc_load(tone, 50.0, 0.9e-12))
    assert s11.running_reflection(time, v, i, lo) == pytest.approx(rc_reflection(tone), abs=1e-6)


def test_phasor_amplitude_and_phase():
    time = 30e-9 + 5e-12 * np.arange(20001)
    signal = 3e-3 * np.cos(2 * np.pi * 1.01e9 * time + 0.5) + 0.1 * np.cos(2 * np.pi * 1e9 * time)
    assert s11.phasor(time, signal, 1.01e9) == pytest.approx(3e-3 * np.exp(0.5j), rel=1e-6)


def test_current_scaled_or_reversed_is_caught():
    lo = 2.0e9
    tone = lo + s11.IF_HZ
    time, v, i = port_waveform(lo, rc_load(tone, 50.0, 0.9e-12))
    expected = 20 * np.log10(abs(rc_reflection(tone)))
    for wrong in (2 * i, -i, 0.5 * i):
        assert abs(20 * np.log10(abs(s11.running_reflection(time, v, wrong, lo))) - expected) > 1.0


def test_window_of_broken_periods_fails():
    lo = 1.0e9
    time, v, i = port_waveform(lo, 50.0, duration=95e-9)
    with pytest.raises(DataError):
        s11.running_reflection(time, v, i, lo)


def test_uneven_samples_fail():
    lo = 1.0e9
    time, v, i = port_waveform(lo, 50.0)
    time = time.copy()
    time[100] += 0.3 * (time[1] - time[0])
    with pytest.raises(DataError):
        s11.running_reflection(time, v, i, lo)


# WORST CASE

def test_worst_is_picked_in_either_order():
    good, bad = s11.reflection(1.0, 1 / 55.0), s11.reflection(1.0, 1 / 20.0)
    expected = 20 * np.log10(abs(bad))
    assert s11.worst_db([good, good, bad]) == pytest.approx(expected)
    assert s11.worst_db([bad, good, good]) == pytest.approx(expected)


def test_no_points_fails():
    with pytest.raises(DataError):
        s11.worst_db([])


def test_static_sweep_short_of_the_band_fails():
    frequency = np.linspace(0.5e9, 1.5e9, 11)
    with pytest.raises(DataError):
        s11.static_reflections(frequency, np.full(11, 0.5), np.full(11, 0.01))


def test_static_points_outside_the_band_are_ignored():
    frequency = np.array([0.1e9, 0.5e9, 2.0e9, 5e9])
    z = np.array([5.0, 50.001, 49.999, 5.0])
    values = s11.static_reflections(frequency, z / (z + 50), 1 / (z + 50))
    assert s11.worst_db(values) < -80


# BENCH TABLES

def test_static_table_from_file():
    table = read_table(f"{CASES}/s11_rc.dat", required=s11.AC_VECTORS)
    values = s11.static_reflections(table["frequency"], table["rf_in"], table["i(vport)"])
    assert s11.worst_db(values) == pytest.approx(-11.30, abs=0.01)


def test_bench_folder(tmp_path, monkeypatch, capsys):
    # the 2 GHz point with the LO running sees 1.1 pF where the .ac sees 0.9 pF, so it sets the worst
    bench_folder(tmp_path, lambda f: rc_load(f, 50.0, 0.9e-12))
    time, v, i = port_waveform(2e9, rc_load(2.01e9, 50.0, 1.1e-12))
    write_table(tmp_path / "s11_tran_2e9.dat", {"time": time, "rf_in": v, "i(vport)": i})
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    s11.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    running = 20 * np.log10(abs(rc_reflection(2.01e9, 50.0, 1.1e-12)))
    assert float(figures["s11_running_worst_db"]) == pytest.approx(running, abs=1e-3)
    assert float(figures["s11_static_worst_db"]) == pytest.approx(-11.30, abs=0.01)
    assert float(figures["s11_worst_db"]) == pytest.approx(running, abs=1e-3)


def test_missing_lo_point_fails(tmp_path, monkeypatch):
    bench_folder(tmp_path, lambda f: rc_load(f, 50.0, 0.9e-12), points=s11.LO_POINTS[:-1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(DataError):
        s11.main()


def test_garbled_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/s11_garbled.dat", required=s11.AC_VECTORS)


def test_missing_table_fails():
    with pytest.raises(DataError):
        read_table(f"{CASES}/no_such_table.dat")

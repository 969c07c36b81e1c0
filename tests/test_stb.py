import math

import numpy as np
import pytest

from golnt import stb
from golnt.ngdata import DataError

FREQUENCY = np.logspace(3, 10, 141)


def two_pole_loop(crossover, margin):
    """Loop gain with one pole at 1 Hz and one placed for the wanted margin."""
    second = crossover / math.tan(math.radians(90.0 - margin))
    s = 1j * FREQUENCY
    shape = 1.0 / ((1.0 + s / 1.0) * (1.0 + s / second))
    return shape / abs(1.0 / ((1.0 + 1j * crossover) * (1.0 + 1j * crossover / second)))


def injections(loop, driver=50.0, load_r=1e3, load_c=1e-12):
    """Bench vectors of a driver and load whose return ratio is `loop`."""
    load = load_r / (1.0 + 2j * math.pi * FREQUENCY * load_r * load_c)
    ratio = driver / load
    amplifier = loop * (1.0 + ratio)
    vy = 1.0 / (1.0 + amplifier + ratio)
    vx = -(amplifier + ratio) * vy
    iy = 1.0 / (1.0 + (amplifier + 1.0) / ratio)
    return vx, vy, iy


def write_table(path, columns):
    names, data = [], []
    for name, values in columns.items():
        values = np.asarray(values)
        if np.iscomplexobj(values):
            names += [name, name]
            data += [values.real, values.imag]
        else:
            names.append(name)
            data.append(values)
    rows = "\n".join(" ".join(f"{value:.12e}" for value in row) for row in np.array(data).T)
    path.write_text(" ".join(names) + "\n" + rows + "\n")


def write_case(folder, path, code, mode, margin):
    vx, vy, iy = injections(two_pole_loop(50e6, margin))
    write_table(folder / f"stb_{path}_{code}_{mode}_v.dat", {"frequency": FREQUENCY, "vx": vx, "vy": vy})
    write_table(folder / f"stb_{path}_{code}_{mode}_i.dat", {"frequency": FREQUENCY, "iy": iy})


def write_operating_point(folder, code, outputs=(0.45, 0.45, 0.45, 0.45), vcm=0.45):
    names = ("v(cg_op)", "v(cg_on)", "v(cs_op)", "v(cs_on)", "v(vcm)", "v(cg_rf)", "v(cs_rf)")
    values = (*outputs, vcm, 0.62, 0.58)
    (folder / f"stb_op_{code}.dat").write_text(" ".join(names) + "\n" + " ".join(f"{v:.6e}" for v in values) + "\n")


def write_all(folder, margins):
    for code in stb.CODES:
        write_operating_point(folder, code)
    for path in stb.PATHS:
        for code in stb.CODES:
            for mode in stb.MODES:
                write_case(folder, path, code, mode, margins.get((path, code, mode), 80.0))


@pytest.mark.parametrize("margin", [45.0, 60.0, 75.0])
def test_two_pole_margin(margin):
    loop = two_pole_loop(50e6, margin)
    assert stb.phase_margin(FREQUENCY, loop) == pytest.approx(margin, abs=0.3)


def test_double_injection_removes_loading():
    loop = two_pole_loop(50e6, 60.0)
    vx, vy, iy = injections(loop, driver=400.0)
    assert np.allclose(stb.loop_gain(vx, vy, iy), loop)
    assert stb.phase_margin(FREQUENCY, -vx / vy) != pytest.approx(60.0, abs=1.0)


def test_least_margin_both_orders(tmp_path):
    for first, second in ((50.0, 65.0), (65.0, 50.0)):
        write_all(tmp_path, {("cg", 0, "dm"): first, ("cs", 7, "dm"): second, ("cs", 0, "cm"): 58.0})
        least = stb.least_margins(tmp_path)
        assert least["dm"] == pytest.approx(50.0, abs=0.3)
        assert least["cm"] == pytest.approx(58.0, abs=0.3)


def test_missing_table(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "stb_cs_7_cm_i.dat").unlink()
    with pytest.raises(DataError, match="no such simulation table"):
        stb.least_margins(tmp_path)


def test_garbled_table(tmp_path):
    write_all(tmp_path, {})
    target = tmp_path / "stb_cg_0_dm_v.dat"
    lines = target.read_text().splitlines()
    lines[20] = lines[20][: len(lines[20]) // 2]
    target.write_text("\n".join(lines) + "\n")
    with pytest.raises(DataError):
        stb.least_margins(tmp_path)


def test_loop_without_crossing():
    with pytest.raises(DataError, match="never falls to one"):
        stb.phase_margin(FREQUENCY, 10.0 / (1.0 + 1j * FREQUENCY / 1e15))


def test_swapped_sign():
    loop = two_pole_loop(50e6, 60.0)
    with pytest.raises(DataError, match="not negative feedback"):
        stb.phase_margin(FREQUENCY, -loop)
    vx, vy, iy = injections(loop)
    with pytest.raises(DataError, match="not negative feedback"):
        stb.phase_margin(FREQUENCY, stb.loop_gain(-vx, vy, iy))


def test_stuck_tia_fails_either_code(tmp_path):
    write_all(tmp_path, {})
    stb.least_margins(tmp_path)
    for code in stb.CODES:
        write_operating_point(tmp_path, code, outputs=(0.45, 0.45, 1.10, 0.45))
        with pytest.raises(DataError, match="v\\(cs_op\\)"):
            stb.least_margins(tmp_path)
        write_operating_point(tmp_path, code)


def test_operating_point_within_tolerance_passes_and_beyond_fails(tmp_path):
    write_operating_point(tmp_path, 0, outputs=(0.53, 0.37, 0.45, 0.45))
    stb.check_operating_point(tmp_path, 0)
    write_operating_point(tmp_path, 0, outputs=(0.45, 0.34, 0.45, 0.45))
    with pytest.raises(DataError, match="v\\(cg_on\\)"):
        stb.check_operating_point(tmp_path, 0)


def test_missing_operating_point(tmp_path):
    write_all(tmp_path, {})
    (tmp_path / "stb_op_7.dat").unlink()
    with pytest.raises(DataError, match="no such simulation table"):
        stb.least_margins(tmp_path)

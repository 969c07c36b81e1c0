import pytest

from golnt import conv, plots
from golnt.ngdata import DataError
from test_conv import bench_table, write_table


def write_conv_run(runs, corner, lo_ghz, gain_h, gain_l, run_name=None):
    lo = float(lo_ghz) * 1e9
    name = run_name or f"{corner}_f_lo_{lo_ghz}g_f_rf_{(lo + conv.F_IF) / 1e6:g}meg"
    folder = runs / f"conv_{corner}_{lo_ghz}ghz" / "spec" / "conv" / name
    folder.mkdir(parents=True)
    write_table(folder / "conv_h.dat", bench_table(gain_h, lo=lo, rf=lo + conv.F_IF))
    write_table(folder / "conv_l.dat", bench_table(gain_l, lo=lo, rf=lo + conv.F_IF))


# CONVERSION GAIN

def test_gains_by_corner_and_lo(tmp_path):
    write_conv_run(tmp_path, "ss_hot", "2", 10.0, 2.0)
    write_conv_run(tmp_path, "ss_hot", "0.5", 20.0, 4.0)
    write_conv_run(tmp_path, "tt", "1", 40.0, 8.0)
    gains = plots.conversion_gains(tmp_path)
    assert set(gains) == {"ss_hot", "tt"}
    assert [lo for lo, _, _ in gains["ss_hot"]] == [0.5, 2.0]
    assert gains["ss_hot"][0][1:] == pytest.approx((26.02, 12.04), abs=0.01)
    assert gains["ss_hot"][1][1:] == pytest.approx((20.0, 6.02), abs=0.01)
    assert gains["tt"][0][1:] == pytest.approx((32.04, 18.06), abs=0.01)


def test_failed_conv_run_fails(tmp_path):
    write_conv_run(tmp_path, "tt", "1", 20.0, 4.0)
    (tmp_path / "conv_tt_2ghz" / "spec").mkdir(parents=True)
    with pytest.raises(DataError, match="conv_tt_2ghz"):
        plots.conversion_gains(tmp_path)


def test_conv_run_without_range_l_fails(tmp_path):
    write_conv_run(tmp_path, "tt", "1", 20.0, 4.0)
    next(tmp_path.glob("conv_tt_1ghz/spec/conv/*/conv_l.dat")).unlink()
    with pytest.raises(DataError, match="conv_l.dat"):
        plots.conversion_gains(tmp_path)


@pytest.mark.parametrize("run_name", ["typical_f_lo_1g_f_rf_1.01g", "tt", "tt_f_lo_1g", "tt_f_lo_1g_f_rf_1.0x1g"])
def test_misnamed_conv_run_fails(tmp_path, run_name):
    write_conv_run(tmp_path, "tt", "1", 20.0, 4.0, run_name)
    with pytest.raises(DataError):
        plots.conversion_gains(tmp_path)


def test_tones_come_from_the_run(tmp_path):
    # a table made at 1 GHz in a folder that says 0.5 GHz has no tones where the name puts them
    write_conv_run(tmp_path, "tt", "1", 20.0, 4.0, "tt_f_lo_0.5g_f_rf_0.51g")
    gains = plots.conversion_gains(tmp_path)["tt"][0]
    assert gains[0] == 0.5
    assert abs(gains[1] - 26.02) > 6


# IM3

def two_tone_levels(iip3_dbm, gain_db, levels):
    # output fundamental rises 1 dB/dB, IM3 3 dB/dB, and they meet at the IIP3
    return [(level, level + gain_db, 3 * level - 2 * iip3_dbm + gain_db) for level in levels]


@pytest.mark.parametrize("levels", [[-40, -35, -30, -25], [-25, -30, -40, -35]])
def test_iip3_from_a_known_cubic(levels):
    assert plots.intercept(two_tone_levels(-4.0, 12.0, levels))[-1] == pytest.approx(-4.0, abs=1e-6)


def test_compressed_top_levels_are_left_out_of_the_intercept():
    points = two_tone_levels(-4.0, 12.0, [-40, -35, -30])
    points.append((-25, -15.0, -47.0))      # the fundamental compresses by 2 dB and the IM3 rises 4.6 dB/dB
    level, fundamental, im3, fundamental_line, im3_line, iip3_level = plots.intercept(points[::-1])
    assert iip3_level == pytest.approx(-4.0, abs=1e-6)
    assert fundamental_line == pytest.approx([1.0, 12.0])
    assert im3_line == pytest.approx([3.0, 20.0])
    assert list(level) == [-40, -35, -30, -25]


def test_im3_with_the_columns_swapped_fails():
    swapped = [(level, im3, fundamental) for level, fundamental, im3 in two_tone_levels(-4.0, 12.0, [-40, -30])]
    with pytest.raises(DataError):
        plots.intercept(swapped)


def test_one_level_fails():
    with pytest.raises(DataError):
        plots.intercept(two_tone_levels(-4.0, 12.0, [-30]))


def test_im3_table(tmp_path):
    path = tmp_path / "im3.csv"
    path.write_text("level,fundamental,im3\n-40,-28,-100\n-30,-18,-70\n")
    assert plots.read_im3(path) == [(-40.0, -28.0, -100.0), (-30.0, -18.0, -70.0)]
    path.write_text("level,fundamental\n-40,-28\n")
    with pytest.raises(DataError):
        plots.read_im3(path)
    path.write_text("level,fundamental,im3\n-40,-28,n/a\n")
    with pytest.raises(DataError):
        plots.read_im3(path)

import tomllib
from pathlib import Path

import pytest

from golnt import code_sweep
from golnt.ngdata import DataError

ROOT = Path(__file__).resolve().parent.parent
LIMITS = tomllib.loads((ROOT / "signoff" / "golnt.limits.toml").read_text())
CODES = range(8)


def write_post(folder, lines):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "post.log").write_text("\n".join(lines) + "\n")


def write_sweep(base, gain_h, step, s11_h, s11_l, corner="ss_hot", range_first=False):
    """conv and s11 run folders as signoff sim leaves them, one figure set a code."""
    for code in CODES:
        write_post(base / "conv" / "spec" / "conv" / f"{corner}_code_{code}.0",
                   ["# comment line of the post", f"gain_h_db = {gain_h(code):.4f}",
                    f"gain_l_db = {gain_h(code) - step(code):.4f}", f"gain_step_db = {step(code):.4f}",
                    "power_h_mw = 12.1"])
        for level, value in ((1, s11_h(code)), (0, s11_l(code))):
            name = (f"{corner}_range_h_{level}_code_{code}.0" if range_first
                    else f"{corner}_code_{code}.0_range_h_{level}")
            write_post(base / "s11" / "spec" / "s11" / name,
                       [f"s11_static_worst_db = {value - 0.5:.4f}", f"s11_running_worst_db = {value:.4f}",
                        f"s11_worst_db = {value:.4f}"])


def sweep(base):
    table = code_sweep.sweep_table(code_sweep.collect(base / "conv", "conv", "ss_hot"),
                                   code_sweep.collect(base / "s11", "s11", "ss_hot"))
    return table, *code_sweep.worst_codes(table, code_sweep.bench_rows(LIMITS, "ss_hot"))


def test_margin_to_the_nearer_limit():
    assert code_sweep.margin(24.5, 24, None) == pytest.approx(0.5)
    assert code_sweep.margin(14.6, 11, 15) == pytest.approx(0.4)
    assert code_sweep.margin(11.2, 11, 15) == pytest.approx(0.2)
    assert code_sweep.margin(-10.3, None, -10) == pytest.approx(0.3)
    assert code_sweep.margin(-9.8, None, -10) == pytest.approx(-0.2)
    with pytest.raises(DataError):
        code_sweep.margin(1.0, None, None)


def test_rows_at_the_sweep_corner():
    rows = code_sweep.bench_rows(LIMITS, "ss_hot")
    assert rows["conv"] == [("conversion_gain", "gain_h_db", 24, None), ("gain_step", "gain_step_db", 11, 15)]
    assert rows["s11"] == [("s11", "s11_h_db", None, -10), ("s11", "s11_l_db", None, -10)]
    # power and the typical gain row hold at tt alone
    assert len(code_sweep.bench_rows(LIMITS, "tt")["conv"]) == 4


def test_known_sweep(tmp_path):
    # gain lowest at code 0 (1.0 dB above 24), step nearest 15 at code 7 (0.4 dB), S11 H worst at code 0
    write_sweep(tmp_path, gain_h=lambda code: 25.0 + 0.1 * code, step=lambda code: 13.9 + 0.1 * code,
                s11_h=lambda code: -10.5 - 0.1 * code, s11_l=lambda code: -14.0)
    table, chosen, by_row = sweep(tmp_path)
    assert table[3]["gain_h_db"] == pytest.approx(25.3)
    assert table[3]["gain_l_db"] == pytest.approx(25.3 - 14.2)
    assert table[5]["s11_h_db"] == pytest.approx(-11.0)
    assert table[5]["s11_l_db"] == pytest.approx(-14.0)
    assert by_row["conversion_gain (gain_h_db)"] == (0, pytest.approx(1.0))
    assert by_row["gain_step (gain_step_db)"] == (7, pytest.approx(0.4))
    assert chosen["conv"] == (7, "gain_step (gain_step_db)", pytest.approx(0.4))
    assert chosen["s11"] == (0, "s11 (s11_h_db)", pytest.approx(0.5))


def test_worst_in_both_orders(tmp_path):
    # the same figures with the codes reversed, and the step now nearest its lower edge
    write_sweep(tmp_path / "a", gain_h=lambda code: 24.3 + 0.1 * code, step=lambda code: 12.1 - 0.1 * code,
                s11_h=lambda code: -12.0, s11_l=lambda code: -10.2 - 0.1 * code)
    write_sweep(tmp_path / "b", gain_h=lambda code: 25.0 - 0.1 * code, step=lambda code: 11.4 + 0.1 * code,
                s11_h=lambda code: -12.0, s11_l=lambda code: -10.9 + 0.1 * code, range_first=True)
    _, chosen, by_row = sweep(tmp_path / "a")
    assert chosen["conv"] == (0, "conversion_gain (gain_h_db)", pytest.approx(0.3))
    assert by_row["gain_step (gain_step_db)"] == (7, pytest.approx(0.4))
    assert chosen["s11"] == (0, "s11 (s11_l_db)", pytest.approx(0.2))
    _, chosen, by_row = sweep(tmp_path / "b")
    assert chosen["conv"] == (7, "conversion_gain (gain_h_db)", pytest.approx(0.3))
    assert by_row["gain_step (gain_step_db)"] == (0, pytest.approx(0.4))
    assert chosen["s11"] == (7, "s11 (s11_l_db)", pytest.approx(0.2))


def test_report_lists_every_code(tmp_path, capsys):
    write_sweep(tmp_path, gain_h=lambda code: 25.0 + 0.1 * code, step=lambda code: 13.0,
                s11_h=lambda code: -10.5, s11_l=lambda code: -14.0)
    code_sweep.main([str(tmp_path / "conv"), str(tmp_path / "s11"), str(ROOT / "signoff" / "golnt.limits.toml"),
                     "ss_hot", "a test sweep"])
    text = capsys.readouterr().out
    assert text.splitlines()[2] == "conv and s11 at each trim code, from a test sweep. Gains and S11 in dB, power in mW."
    assert "| 7 | 25.70 | 12.70 | 13.00 | 12.10 | -10.50 | -14.00 |" in text
    assert "conv: code 0, nearest a limit on conversion_gain (gain_h_db) by 1.00." in text


def test_other_corners_are_not_read(tmp_path):
    write_sweep(tmp_path, gain_h=lambda code: 25.0, step=lambda code: 13.0,
                s11_h=lambda code: -10.5, s11_l=lambda code: -14.0)
    write_post(tmp_path / "conv" / "spec" / "conv" / "ss_hot_wcs_code_3.0", ["gain_h_db = 1.0"])
    table, _, _ = sweep(tmp_path)
    assert table[3]["gain_h_db"] == pytest.approx(25.0)


def test_missing_code_or_range_fails(tmp_path):
    write_sweep(tmp_path, gain_h=lambda code: 25.0, step=lambda code: 13.0,
                s11_h=lambda code: -10.5, s11_l=lambda code: -14.0)
    (tmp_path / "s11" / "spec" / "s11" / "ss_hot_code_4.0_range_h_0" / "post.log").rename(
        tmp_path / "s11" / "spec" / "s11" / "ss_hot_code_4.0_range_h_0" / "kept.log")
    with pytest.raises(DataError, match="no post output"):
        sweep(tmp_path)
    for name in ("post.log", "kept.log"):
        (tmp_path / "s11" / "spec" / "s11" / "ss_hot_code_4.0_range_h_0" / name).unlink(missing_ok=True)
    (tmp_path / "s11" / "spec" / "s11" / "ss_hot_code_4.0_range_h_0").rmdir()
    with pytest.raises(DataError, match="code 4 at range_h=0"):
        sweep(tmp_path)
    for path in (tmp_path / "conv" / "spec" / "conv" / "ss_hot_code_6.0").iterdir():
        path.unlink()
    (tmp_path / "conv" / "spec" / "conv" / "ss_hot_code_6.0").rmdir()
    with pytest.raises(DataError, match="every code"):
        sweep(tmp_path)


@pytest.mark.parametrize("line", ["gain_h_db = 2x.5", "gain_h_db 24.5", "gain_h_db = nan", "gain_h_db = 24.5 dB"])
def test_garbled_post_output_fails(tmp_path, line):
    write_sweep(tmp_path, gain_h=lambda code: 25.0, step=lambda code: 13.0,
                s11_h=lambda code: -10.5, s11_l=lambda code: -14.0)
    post = tmp_path / "conv" / "spec" / "conv" / "ss_hot_code_2.0" / "post.log"
    post.write_text(post.read_text().replace("gain_h_db = 25.0000", line))
    with pytest.raises(DataError):
        sweep(tmp_path)


def test_figure_missing_from_a_run_fails(tmp_path):
    write_sweep(tmp_path, gain_h=lambda code: 25.0, step=lambda code: 13.0,
                s11_h=lambda code: -10.5, s11_l=lambda code: -14.0)
    post = tmp_path / "conv" / "spec" / "conv" / "ss_hot_code_2.0" / "post.log"
    post.write_text(post.read_text().replace("gain_step_db", "gain_steps_db"))
    with pytest.raises(DataError, match="no gain_step_db"):
        sweep(tmp_path)

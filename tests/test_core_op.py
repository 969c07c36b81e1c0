import numpy as np
import pytest

from golnt import core_op
from golnt.ngdata import DataError


def write_operating(path, values):
    names = ["cg_n_vds", "cg_n_vdsat", "cg_p_vds", "cg_p_vdsat", "range_switch_gds", "offset_vds", "offset_vdsat",
             "offset_v"]
    np.savetxt(path, [values], header=" ".join(names), comments=" ", fmt="%.9e")


def run_post(folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_DIR", str(folder))
    core_op.main()
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        name, value = line.split(" = ")
        figures[name] = float(value)
    return figures


def test_least_margin_in_either_order():
    nmos_short = {"cg_n_vds": [0.25], "cg_n_vdsat": [0.17], "cg_p_vds": [0.40], "cg_p_vdsat": [0.20]}
    pmos_short = {"cg_n_vds": [0.40], "cg_n_vdsat": [0.20], "cg_p_vds": [0.25], "cg_p_vdsat": [0.17]}
    assert core_op.vds_margin_mv(nmos_short) == pytest.approx(80.0)
    assert core_op.vds_margin_mv(pmos_short) == pytest.approx(80.0)


def test_pmos_signs_are_taken_as_magnitudes():
    table = {"cg_n_vds": [0.40], "cg_n_vdsat": [0.20], "cg_p_vds": [-0.30], "cg_p_vdsat": [-0.18]}
    assert core_op.vds_margin_mv(table) == pytest.approx(120.0)


def test_post_prints_both_figures(tmp_path, monkeypatch, capsys):
    # 0.25 S is 4 ohm, and the PMOS has the smaller margin
    write_operating(tmp_path / "core_op.dat", [0.32, 0.18, 0.41, 0.30, 0.25, 0.144, 0.107, 0.17])
    figures = run_post(tmp_path, monkeypatch, capsys)
    assert figures["cg_vds_margin_mv"] == pytest.approx(110.0, abs=0.1)
    assert figures["range_switch_ron_ohm"] == pytest.approx(4.0, rel=1e-4)
    assert figures["offset_vds_margin_mv"] == pytest.approx(37.0, abs=0.1)
    assert figures["cg_gate_offset_mv"] == pytest.approx(170.0, abs=0.1)


def test_offset_leg_in_the_linear_region_reads_negative():
    linear = {"offset_vds": [0.1145], "offset_vdsat": [0.1458]}
    assert core_op.offset_margin_mv(linear) == pytest.approx(-31.3, abs=0.05)


def test_switch_that_is_off_fails(tmp_path, monkeypatch, capsys):
    write_operating(tmp_path / "core_op.dat", [0.32, 0.18, 0.41, 0.30, 0.0, 0.144, 0.107, 0.17])
    with pytest.raises(DataError):
        run_post(tmp_path, monkeypatch, capsys)


def test_missing_table_fails(tmp_path, monkeypatch, capsys):
    with pytest.raises(DataError, match="core_op.dat"):
        run_post(tmp_path, monkeypatch, capsys)


def test_garbled_table_fails(tmp_path, monkeypatch, capsys):
    header = " cg_n_vds cg_n_vdsat cg_p_vds cg_p_vdsat range_switch_gds offset_vds offset_vdsat offset_v\n"
    (tmp_path / "core_op.dat").write_text(header + " 0.3 0.2 x 0.1 0.2 0.14 0.1 0.17\n")


def test_table_without_the_offset_leg_fails(tmp_path, monkeypatch, capsys):
    np.savetxt(tmp_path / "core_op.dat", [[0.32, 0.18, 0.41, 0.30, 0.25]],
               header="cg_n_vds cg_n_vdsat cg_p_vds cg_p_vdsat range_switch_gds", comments=" ", fmt="%.9e")
    with pytest.raises(DataError):
        run_post(tmp_path, monkeypatch, capsys)
    with pytest.raises(DataError):
        run_post(tmp_path, monkeypatch, capsys)

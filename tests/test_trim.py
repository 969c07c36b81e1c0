from pathlib import Path

import numpy as np
import pytest

from golnt import trim
from golnt.ngdata import DataError
from golnt.ngspice import run, write_spiceinit

CASES = Path(__file__).resolve().parent / "cases"


def write_node_table(folder, path, conductance, capacitance, frequencies=trim.LO_HZ):
    frequency = np.array(frequencies)
    voltage = 1.0 / (conductance + 2j * np.pi * frequency * capacitance)
    with open(folder / f"node_{path}.dat", "w") as stream:
        stream.write(f" frequency v({path}_sw) v({path}_sw)\n")
        for f, v in zip(frequency, voltage):
            stream.write(f" {f:.10e} {v.real:.10e} {v.imag:.10e}\n")


def test_node_shunts_from_known_rc(tmp_path):
    # 300 ohm and 0.5 pF: 2 R is 600 ohm, 1/(2 f C) is 500 ohm at 2 GHz and 2 kohm at 0.5 GHz
    write_node_table(tmp_path, "cg", 1 / 300.0, 0.5e-12)
    write_node_table(tmp_path, "cs", 1 / 150.0, 1.0e-12)
    shunts = trim.node_shunts(tmp_path)
    assert shunts["cg"][0] == pytest.approx((600.0, 2000.0), rel=1e-6)
    assert shunts["cg"][3] == pytest.approx((600.0, 500.0), rel=1e-6)
    assert shunts["cs"][3] == pytest.approx((300.0, 250.0), rel=1e-6)


def held_node_resistance(folder):
    """Per LO frequency: resistance that each held node of the switched-node deck sees, from the transient."""
    deck = CASES / "switched_node.sp"
    write_spiceinit(folder)
    log = run(deck, folder)
    resistance = {}
    for words in (line.split() for line in log.splitlines()):
        if len(words) == 4 and words[0] == "held_current":
            frequency = float(words[1].replace("g", "e9"))
            i_p, i_n = float(words[2]), float(words[3])
            resistance[frequency] = (0.1 / -i_p, 0.1 / i_n)
    return resistance


def test_shunts_against_an_ideal_switch_transient(tmp_path):
    # 1 kohm and 0.5 pF toggled between +-0.1 V by 20 ohm switches: about 414 ohm a side at 2 GHz
    measured = held_node_resistance(tmp_path)
    assert set(measured) == {2e9, 0.5e9}
    for lo, sides in measured.items():
        out, switched = trim.mixer_shunts(1e-3, 0.5e-12, lo)
        expected = out * switched / (out + switched)
        for value in sides:
            assert value == pytest.approx(expected, rel=0.1)
    assert measured[2e9][0] == pytest.approx(414, rel=0.02)


def test_shunt_log_must_match_the_tables():
    shunts = {"cg": [(600.0, 500.0)], "cs": [(300.0, 250.0)]}
    good = "shunt cg 0 6.000000e+02 5.000000e+02\nshunt cs 0 3.0e+02 2.5e+02\n"
    trim.check_shunts_used(good, shunts)
    with pytest.raises(DataError):
        trim.check_shunts_used(good.replace("5.000000e+02", "2.500000e+02"), shunts)
    with pytest.raises(DataError):
        trim.check_shunts_used("shunt cg 0 6.0e+02 5.0e+02\n", shunts)


def test_inductive_node_fails(tmp_path):
    write_node_table(tmp_path, "cg", 1 / 300.0, -0.5e-12)
    write_node_table(tmp_path, "cs", 1 / 150.0, 1.0e-12)
    with pytest.raises(DataError):
        trim.node_shunts(tmp_path)


def test_node_table_without_the_lo_points_fails(tmp_path):
    write_node_table(tmp_path, "cg", 1 / 300.0, 0.5e-12, frequencies=(0.4e9, 0.9e9, 1.4e9, 1.9e9))
    write_node_table(tmp_path, "cs", 1 / 150.0, 1.0e-12)
    with pytest.raises(DataError):
        trim.node_shunts(tmp_path)


def test_missing_node_table_fails(tmp_path):
    with pytest.raises(DataError):
        trim.node_shunts(tmp_path)


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_worst_case_wins_in_either_order(order):
    worst = dict(zip(range(8), [5.2, 4.9, 4.7, 4.8, 4.6, 4.75, 5.0, 5.3][::order]))
    expected = 4 if order == 1 else 3
    assert trim.choose(worst) == expected


def test_tie_goes_to_the_lower_code():
    assert trim.choose({5: 4.5, 2: 4.5, 7: 4.9}) == 2


def test_harmonic_frequencies_are_checked():
    trim.check_harmonics([n * 1e9 for n in range(1, 16, 2)], 1e9, "ok")
    with pytest.raises(DataError):
        trim.check_harmonics([n * 1e9 for n in range(1, 16, 2)], 0.5e9, "wrong LO")
    with pytest.raises(DataError):
        trim.check_harmonics([n * 1e9 for n in range(1, 14, 2)], 1e9, "short")


# CORE NETLIST

SCHEMATIC_CORE = """* lnta_core
.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs range_h vdd vss
Xcg rf_in cg_rf ib_cg vdd vss lnta_cg
Xbank rf_in gn gp range_h vdd vss coupling_bank
Xcs gn gp cs_rf ib_cs vdd vss lnta_cs
.ends lnta_core
"""

EXTRACTED_CORE = """* lnta_core
.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs range_h vdd vss
Xxcg_Mn cg_rf xcg_vbn rf_in vss sg13_lv_nmos w=100u l=0.13u ng=50
Xxbank_Cn_fix rf_in gn cap_cmim w=8u l=8u
C1 rf_in vss 41.2f
.ends lnta_core
"""


def test_core_source_tells_schematic_from_extracted():
    assert trim.core_source(SCHEMATIC_CORE) == "schematic"
    assert trim.core_source(EXTRACTED_CORE) == "extracted"


def test_core_missing_or_defined_twice_fails():
    with pytest.raises(DataError):
        trim.core_source(".subckt mixer rf sw lo_p lo_n bb_p bb_n vss\n.ends mixer\n")
    with pytest.raises(DataError):
        trim.core_source(EXTRACTED_CORE + SCHEMATIC_CORE)


def test_harness_never_includes_the_core():
    text = trim.HARNESS.read_text().lower()
    includes = [line.split()[1] for line in text.splitlines() if line.startswith(".include")]
    assert includes == ["spice/tia_cg.spice", "spice/tia_cs.spice"]
    assert ".subckt" not in text


def test_deck_header_leaves_the_mixers_to_the_cell_netlist():
    header = trim.netlist("/run/header.spice", "/run/cells.spice")
    lines = header.strip().splitlines()
    assert lines[1:] == [".include /run/header.spice", ".include /run/cells.spice", f".include {trim.HARNESS}"]


def test_cancel_transfers_from_table(tmp_path):
    (tmp_path / "cancel.dat").write_text(
        " frequency i(vsense_cg) i(vsense_cg) i(vsense_cs) i(vsense_cs)\n"
        " 1.0e+09 -5.0e-01 -1.0e-02 -1.5e+00 5.0e-02\n")
    h_cg, h_cs = trim.cancel_transfers(tmp_path)
    assert h_cg == pytest.approx(-0.5 - 0.01j)
    assert h_cs == pytest.approx(-1.5 + 0.05j)


def test_cancel_table_at_the_wrong_frequency_fails(tmp_path):
    (tmp_path / "cancel.dat").write_text(
        " frequency i(vsense_cg) i(vsense_cg) i(vsense_cs) i(vsense_cs)\n"
        " 0.5e+09 -5.0e-01 -1.0e-02 -1.5e+00 5.0e-02\n")
    with pytest.raises(DataError):
        trim.cancel_transfers(tmp_path)


# OPERATING POINT

def write_operating(folder, name, outputs, vcm=0.45):
    header = " ".join(trim.OPERATING_VECTORS)
    (folder / name).write_text(f" {header}\n " + " ".join(f"{v:.6e}" for v in (*outputs, vcm)) + "\n")


def test_operating_point_near_vcm_passes_and_a_stuck_output_fails(tmp_path):
    write_operating(tmp_path, "operating.dat", (0.46, 0.44, 0.45, 0.47))
    trim.check_operating_point(tmp_path)
    write_operating(tmp_path, "operating_7_3.dat", (0.46, 0.44, 1.19, 0.47))
    with pytest.raises(DataError, match="bcs_op"):
        trim.check_operating_point(tmp_path, "operating_7_3.dat")
    with pytest.raises(DataError):
        trim.check_operating_point(tmp_path, "operating_0_0.dat")

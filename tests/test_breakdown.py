from pathlib import Path

import pytest

from golnt import breakdown, noise
from golnt.ngdata import DataError

CASES = Path(__file__).resolve().parent / "cases"
MOS = "onoise_n.xcore.xcg.xmn.nsg13_lv_nmos"
RESISTOR = "onoise_r.xsum.r1"


def test_raw_file_and_device_totals():
    names, rows = breakdown.read_raw(f"{CASES}/noise_detail.txt")
    assert len(rows) == 2 and names[0] == "frequency"
    assert rows[1][0] == 3e9
    totals = breakdown.device_totals(names, rows[0])
    assert totals == {MOS: pytest.approx(9e-18), RESISTOR: pytest.approx(16e-18)}


def test_totals_must_add_up_to_the_output():
    names, rows = breakdown.read_raw(f"{CASES}/noise_detail.txt")
    row = list(rows[0])
    row[names.index("onoise_spectrum")] *= 2 ** 0.5
    with pytest.raises(DataError):
        breakdown.device_totals(names, row)


def test_plot_without_detail_fails():
    with pytest.raises(DataError):
        breakdown.device_totals(["frequency", "onoise_spectrum"], [1e9, 1e-9])


def test_missing_and_garbled_raw_files_fail(tmp_path):
    with pytest.raises(DataError):
        breakdown.read_raw(tmp_path / "none.raw")
    text = open(f"{CASES}/noise_detail.txt").read()
    (tmp_path / "short.txt").write_text(text.rsplit("\n", 3)[0] + "\n")
    with pytest.raises(DataError):
        breakdown.read_raw(tmp_path / "short.txt")
    (tmp_path / "word.raw").write_text(text.replace("8.0e-09", "8.0e-0x", 1))
    with pytest.raises(DataError):
        breakdown.read_raw(tmp_path / "word.raw")


def test_groups_keep_the_ota_core_out_of_the_lnta():
    assert breakdown.group_of("onoise_n.xcore.xcs.xunit3.xmp.nsg13_lv_pmos") == "CS unit PMOS"
    assert breakdown.group_of("onoise_n.xtia_cs.xota.xp_in_n.nsg13_lv_pmos") == "tia_cs OTA"
    assert breakdown.group_of("onoise_n.xcore.xbank.xmsw.nsg13_lv_nmos") == "range switch"
    assert breakdown.group_of("onoise_n.xnothere.xm1.nsg13_lv_nmos") == breakdown.OTHER


def cg_only(rf_density, baseband_density):
    """A CG-path receiver with h = 1 mA/V at every harmonic and w = 1 kohm."""
    h, w = 1e-3 + 0j, 1000.0 + 0j
    transfer = {n: (h, 0.0) for n in noise.HARMONICS}
    rf = {n: ({MOS: 0.0}, {}, {MOS: 0.0}) for n in noise.HARMONICS}
    rf[1] = ({MOS: rf_density}, {}, {MOS: rf_density})
    source = noise.source_density(h, 0.0, w, 0.0)
    return breakdown.shares(rf, transfer, w, 0.0, {RESISTOR: baseband_density}), source


def test_shares_add_up_to_the_estimate():
    source_current = noise.source_density(1e-3, 0.0, 1.0, 0.0)
    (shares, factor), source = cg_only(source_current, 0.0)
    # source at every harmonic folds to pi^2/8 of the fundamental, the device at n = 1 alone to 1
    assert shares[breakdown.SOURCE] == pytest.approx(noise.fold({n: 1.0 for n in noise.HARMONICS})
                                                     / noise.harmonic_weight(1))
    assert shares[MOS] == pytest.approx(1.0)
    assert factor == pytest.approx(shares[breakdown.SOURCE] + 1.0)


def test_baseband_share_against_the_dsb_reference():
    reference = noise.harmonic_weight(1) * noise.source_density(1e-3, 0.0, 1000.0, 0.0)
    (shares, _), _ = cg_only(0.0, 0.5 * reference)
    assert shares[RESISTOR] == pytest.approx(0.5)
    assert shares[MOS] == 0.0


def test_device_in_both_harnesses_fails():
    h, w = 1e-3 + 0j, 1000.0 + 0j
    transfer = {n: (h, 0.0) for n in noise.HARMONICS}
    rf = {n: ({MOS: 1e-20}, {}, {MOS: 1e-20}) for n in noise.HARMONICS}
    with pytest.raises(DataError):
        breakdown.shares(rf, transfer, w, 0.0, {MOS: 1e-12})


def test_groups_sum_devices():
    groups = breakdown.by_group({breakdown.SOURCE: 1.0, MOS: 0.25, "onoise_n.xcore.xcg.xmp.nsg13_lv_pmos": 0.5})
    assert groups == {breakdown.SOURCE: 1.0, "CG devices": 0.75}

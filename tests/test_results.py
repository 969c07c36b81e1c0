import pytest

from golnt.ngdata import DataError
from golnt.results import collect, core_source, markdown, worst

CASES = "tests/cases"


@pytest.mark.parametrize("values", [[24.5, 22.9, 25.1], [25.1, 22.9, 24.5]])
def test_least_against_a_minimum_in_either_order(values):
    assert worst(values, 24, None) == 22.9


@pytest.mark.parametrize("values", [[-10.7, -9.6, -14.2], [-14.2, -9.6, -10.7]])
def test_greatest_against_a_maximum_in_either_order(values):
    assert worst(values, None, -10) == -9.6


@pytest.mark.parametrize("values", [[14.8, 11.5], [11.5, 14.8]])
def test_nearest_edge_of_a_window(values):
    assert worst(values, 11, 15) == 14.8


def test_table_from_values(tmp_path):
    rows = {"conversion_gain": (24, None, "dB", False), "s11": (None, -10, "dB", False)}
    found = collect(f"{CASES}/values.csv", rows)
    text = markdown(found, rows)
    assert "| conversion_gain | at least 24 dB | 24.56 | 22.92 | 25.13 | 24.94 | schematic |" in text
    assert "| s11 | at most -10 dB | -10.74 | -10.58 |  |  | schematic |" in text


def test_garbled_values_fail():
    rows = {"conversion_gain": (24, None, "dB", False)}
    with pytest.raises(DataError):
        collect(f"{CASES}/values_garbled.csv", rows)


def test_missing_values_fail():
    with pytest.raises(OSError):
        collect(f"{CASES}/no_such_values.csv", {})


def run_folder(root, bench, corner, text):
    folder = root / bench / corner
    folder.mkdir(parents=True)
    if text is not None:
        (folder / "cells.spice").write_text(text)


def test_source_of_each_bench(tmp_path):
    for corner in ("tt", "ss_hot"):
        run_folder(tmp_path, "s11", corner, "* lnta_core, extracted by Magic\n.subckt lnta_core a b\n.ends\n")
        run_folder(tmp_path, "tia_stb", corner, None)
    run_folder(tmp_path, "startup", "tt", ".subckt bias a b\n.ends\n")
    drawn = "".join(f"* {cell}, extracted by the project\n* {cell}, extracted by Magic\n.subckt {cell} a b\n.ends\n"
                    for cell in ("mixer_cs", "lnta_core", "mixer_cg"))
    run_folder(tmp_path, "conv", "tt", drawn + ".subckt ota a b\n.ends\n")
    run_folder(tmp_path, "mixer_only", "tt", "* mixer_cg, extracted by Magic\n")
    assert core_source(tmp_path, "s11") == "extracted core"
    assert core_source(tmp_path, "conv") == "extracted core and mixers"
    with pytest.raises(DataError):
        core_source(tmp_path, "mixer_only")
    assert core_source(tmp_path, "tia_stb") == "schematic"
    assert core_source(tmp_path, "startup") == "schematic"


def test_mixed_or_missing_runs_fail(tmp_path):
    run_folder(tmp_path, "conv", "tt", "* lnta_core, extracted by Magic\n")
    run_folder(tmp_path, "conv", "ss_hot", ".subckt lnta_core a b\n.ends\n")
    with pytest.raises(DataError):
        core_source(tmp_path, "conv")
    run_folder(tmp_path, "s11", "tt", "* lnta_core, extracted by Magic\n* mixer_cg, extracted by Magic\n* mixer_cs, extracted by Magic\n")
    run_folder(tmp_path, "s11", "ss_hot", "* lnta_core, extracted by Magic\n")
    with pytest.raises(DataError):
        core_source(tmp_path, "s11")
    with pytest.raises(DataError):
        core_source(tmp_path, "trim")


def test_model_rows_name_the_model_and_the_core():
    from golnt.results import source_label
    assert source_label("model", "extracted core") == "model, fitted on the extracted core"
    assert source_label("agreement", "schematic") == "model against the schematic"
    assert source_label("conv", "extracted core") == "extracted core"


def test_nf_rows_are_labelled_estimates():
    found = {"nf": {"tt": [(5.344, "schematic")]}, "power": {"tt": [(15.47, "schematic")]}}
    rows = {"nf": (None, 5, "dB", False), "power": (None, 16, "mW", False)}
    text = markdown(found, rows)
    assert "| nf (estimate) | at most 5 dB | 5.344 |" in text
    assert "| power | at most 16 mW | 15.47 |" in text

import pytest

from golnt.ngdata import DataError
from golnt.results import collect, markdown, worst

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

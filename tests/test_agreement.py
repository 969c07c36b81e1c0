import pytest

from golnt.agreement import gain_errors_db, im3_errors_db
from golnt.ngdata import DataError

MODEL = {"h": 26.5, "l": 13.0}
TRANSISTOR = {"h": 27.7, "l": 15.1}


def test_known_errors():
    assert gain_errors_db(MODEL, TRANSISTOR) == pytest.approx({"h": 1.2, "l": 2.1})


def test_errors_in_both_orders():
    # a sign slip would read -1.2 dB one way round
    assert gain_errors_db(TRANSISTOR, MODEL) == pytest.approx({"h": 1.2, "l": 2.1})
    assert gain_errors_db({"h": 28.0, "l": 16.0}, TRANSISTOR) == pytest.approx({"h": 0.3, "l": 0.9})


@pytest.mark.parametrize("side", ["model", "transistor"])
def test_swapped_range_fails(side):
    swapped = {"h": 13.0, "l": 26.5}
    with pytest.raises(DataError, match="range H"):
        if side == "model":
            gain_errors_db(swapped, TRANSISTOR)
        else:
            gain_errors_db(MODEL, swapped)


@pytest.mark.parametrize("gains", [
    {"h": 26.5},
    {"l": 13.0},
    {"h": float("nan"), "l": 13.0},
    {"h": 26.5, "l": float("inf")},
    {"h": "26.5", "l": 13.0},
    {},
])
def test_missing_or_garbled_gain_fails(gains):
    with pytest.raises(DataError):
        gain_errors_db(gains, TRANSISTOR)
    with pytest.raises(DataError):
        gain_errors_db(MODEL, gains)


# TIA PRODUCTS

def test_im3_errors_known_in_both_orders():
    model_dbc, transistor_dbc = {"cg": -69.4, "cs": -66.4}, {"cg": -68.3, "cs": -60.0}
    assert im3_errors_db(model_dbc, transistor_dbc) == pytest.approx({"cg": 1.1, "cs": 6.4})
    assert im3_errors_db(transistor_dbc, model_dbc) == pytest.approx({"cg": 1.1, "cs": 6.4})


@pytest.mark.parametrize("products", [
    {"cg": -69.4},
    {"cg": -69.4, "cs": -66.4, "sum": -80.0},
    {"cg": -69.4, "cs": float("nan")},
    {"cg": -69.4, "cs": "-66.4"},
    {"cg": -69.4, "cs": 3.0},
    {},
])
def test_missing_or_garbled_products_fail(products):
    with pytest.raises(DataError):
        im3_errors_db(products, {"cg": -68.3, "cs": -60.0})
    with pytest.raises(DataError):
        im3_errors_db({"cg": -68.3, "cs": -60.0}, products)

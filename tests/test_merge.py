import pytest

from golnt.merge import merge, value
from golnt.ngdata import DataError

NETLIST = """* cell, extracted by Magic
.subckt cell a b g vss
X0 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=2.5u l=0.13u pre_layout=0
X1 b g a vss sg13_lv_nmos ad=1.0p pd=5u as=0.2p ps=1u w=2.5u l=0.13u pre_layout=0
X2 a g b vss sg13_lv_nmos ad=0.4p pd=2u as=0.6p ps=3u w=5u l=0.13u pre_layout=0
X3 vss vss vss vss sg13_lv_nmos ad=0.4p pd=2u as=0.4p ps=2u w=2.5u l=0.13u pre_layout=0
X4 a b vss rppd l=6.7u w=4.8u b=0
C0 a vss 1.5f
.ends
"""


def devices(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if line.startswith("X")}


def parameters(fields):
    return dict(field.split("=") for field in fields[6:])


def test_fingers_become_one_instance_with_m():
    merged = devices(merge(NETLIST))
    assert set(merged) == {"X0", "X2", "X4"}
    first = parameters(merged["X0"])
    assert merged["X0"][1:6] == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert first["m"] == "2" and first["w"] == "2.5u" and first["l"] == "0.13u"

    # X1 is drawn turned round, so its as counts on the drain side
    assert value(first["ad"]) == pytest.approx(0.3e-12)
    assert value(first["as"]) == pytest.approx(0.8e-12)
    assert value(first["pd"]) == pytest.approx(1.5e-6)
    assert value(first["ps"]) == pytest.approx(4e-6)


def test_other_width_and_other_lines_stay():
    text = merge(NETLIST)
    assert parameters(devices(text)["X2"])["m"] == "1"
    assert "X4 a b vss rppd l=6.7u w=4.8u b=0" in text
    assert "C0 a vss 1.5f" in text
    assert text.splitlines()[-1] == ".ends"


def test_shorted_dummy_is_dropped():
    assert "X3" not in devices(merge(NETLIST))


@pytest.mark.parametrize("old, new", [
    ("as=0.6p ps=3u w=2.5u", "ps=3u w=2.5u"),           # no source area
    ("ad=1.0p", "ad=1.0q"),                              # unknown prefix
    ("w=5u l=0.13u", "w=5u l"),                          # no value
    ("ad=0.4p pd=2u as=0.6p ps=3u w=5u", "ad=0.4p pd=2u as=0.6p ps=3u w=5u m=2"),  # already multiplied
])
def test_garbled_device_fails(old, new):
    with pytest.raises(DataError):
        merge(NETLIST.replace(old, new, 1))


def test_continuation_line_fails():
    with pytest.raises(DataError):
        merge(NETLIST.replace(" w=5u", "\n+ w=5u", 1))

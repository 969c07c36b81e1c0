import numpy as np
import pytest

from golnt.ngdata import DataError
from golnt.ngspice import operating_guess, steady_nodes, write_spiceinit


def table(**levels):
    return {name.replace("__", "#"): np.array([value]) for name, value in levels.items()}


def test_steady_nodes_drop_moving_nodes_and_internals():
    low = table(vdd=1.2, out=0.500, trim=0.0, m1__branch=1e-3)
    high = table(vdd=1.2, out=0.505, trim=1.2, m1__branch=2e-3)
    assert steady_nodes([low, high]) == {"vdd": 1.2, "out": 0.500}
    assert steady_nodes([high, low]) == {"vdd": 1.2, "out": 0.505}


def test_steady_nodes_spread_limit():
    first, second = table(a=0.0, b=0.0), table(a=0.009, b=0.02)
    assert steady_nodes([first, second]) == {"a": 0.0}
    assert steady_nodes([second, first]) == {"a": 0.009}


def test_steady_nodes_refuse_bad_tables():
    with pytest.raises(DataError):
        steady_nodes([])
    with pytest.raises(DataError):
        steady_nodes([table(a=0.1, b=0.2), table(a=0.1)])
    with pytest.raises(DataError):
        steady_nodes([{"a": np.array([0.1, 0.2])}])
    with pytest.raises(DataError):
        steady_nodes([{"a": np.array([0.1 + 0.2j])}])
    with pytest.raises(DataError):
        steady_nodes([table(a=0.0), table(a=1.0)])


NETLIST = """* divider and a switched control
Vsupply supply 0 1
R1 supply middle 3k
R2 middle 0 1k
Vcontrol control 0 0
R3 control 0 1k
"""


def test_operating_guess_leaves_out_the_switched_node(tmp_path):
    write_spiceinit(tmp_path)
    lines = operating_guess(NETLIST, tmp_path, ["alter vcontrol dc = 0", "alter vcontrol dc = 1"]).splitlines()
    nodesets = dict(line.split()[1].split("=") for line in lines if line.startswith(".nodeset"))
    assert set(nodesets) == {"v(supply)", "v(middle)"}
    assert float(nodesets["v(middle)"]) == pytest.approx(0.25, rel=1e-6)


def test_operating_guess_fails_on_a_broken_netlist(tmp_path):
    write_spiceinit(tmp_path)
    with pytest.raises(DataError):
        operating_guess(NETLIST + "X1 middle 0 nocell\n", tmp_path)

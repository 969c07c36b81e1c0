import numpy as np
import pytest

from golnt import feeds
from golnt.ngdata import DataError

# A small extracted core: two gn plates, a gn bus to two NMOS fingers, one gp plate and finger,
# and rf_in to one CG source and the range switch.
CORE = """\
* lnta_core, extracted by Magic
.subckt lnta_core rf_in cg_rf cs_rf ib_cg ib_cs range_h vdd vss
X0 bank__l1 gn__p1 cap_cmim l=20u w=20u
X1 bank__l2 gn__p2 cap_cmim l=20u w=20u
X2 cs_rf__a gn__g1 vss__a vss__a sg13_lv_nmos w=2.5u l=0.13u
X3 cs_rf__a gn__g2 vss__a vss__a sg13_lv_nmos w=2.5u l=0.13u
X4 rf_in__a gp__p1 cap_cmim l=10u w=10u
X5 cs_rf__b gp__g1 vdd__a vdd__a sg13_lv_pmos w=4u
+ l=0.13u
X6 cg_rf__a vbn__g1 rf_in__s1 vss__a sg13_lv_nmos w=3.8u l=0.13u
X7 vbn__p1 vss__b cap_cmim l=40u w=40u
X8 rf_in__s2 xbank_vsw bank__l1 vss__a sg13_lv_nmos w=5u l=0.13u
X9 rf_in__a xp__p1 cap_cmim l=70u w=70u
X10 vbp__p1 vdd__b cap_cmim l=40u w=40u
X11 cg_rf__a vbp__g1 xp__s1 vdd__a sg13_lv_pmos w=5u l=0.13u
X12 vbp__o vbn__g2 offset__a vss__a sg13_lv_nmos w=0.62u l=0.13u
Rw0 gn__p1 gn__p2 2
Rw1 gn__p1 gn__m 1
Rw2 gn__m gn__g1 4
Rw3 gn__m gn__g2 4
Rw4 gp__p1 gp__g1 3.5
Rw5 rf_in rf_in__s1 6
Rw6 rf_in rf_in__s2 2
Rw7 rf_in rf_in__a 0
Rw8 vbn__p1 vbn__g1 10
Rw9 vbp__p1 vbp__g1 12
Rw10 xp__p1 xp__s1 1.5
Rw11 bank__l1 bank__l2 0.8
Rw12 vss vss__a 0.4
Rw15 vbn__p1 vbn__g2 50
Rw13 vdd vdd__a 0.3
Rw14 vdd__a vdd__b 5
.ends lnta_core
"""


def write(tmp_path, text, name="core.spice"):
    path = tmp_path / name
    path.write_text(text)
    return str(path)


def test_series_and_parallel():
    resistors = [("a", "b", 10.0), ("b", "c", 20.0), ("b", "d", 20.0)]
    each, together = feeds.resistances(resistors, ["a"], ["c", "d"])
    assert each == pytest.approx([30.0, 30.0])
    assert together == pytest.approx(20.0)


def test_bridge_and_shorted_sources():
    # balanced bridge: the middle resistor carries nothing
    resistors = [("s", "x", 10.0), ("s", "y", 10.0), ("x", "y", 7.0), ("x", "t", 10.0), ("y", "t", 10.0)]
    each, together = feeds.resistances(resistors, ["s"], ["t"])
    assert each[0] == pytest.approx(10.0)
    assert together == pytest.approx(10.0)
    each, together = feeds.resistances([("s1", "t", 10.0), ("s2", "t", 10.0)], ["s1", "s2"], ["t"])
    assert together == pytest.approx(5.0)


def test_unjoined_sink_reads_open():
    each, together = feeds.resistances([("a", "b", 5.0), ("c", "d", 5.0)], ["a"], ["b", "d"])
    assert each[0] == pytest.approx(5.0)
    assert np.isinf(each[1])
    assert together == pytest.approx(5.0)


def test_core_feeds(tmp_path):
    rows = {name: (count, together, worst, mean) for name, count, together, worst, mean
            in feeds.report(write(tmp_path, CORE))}
    # plates 2 ohm apart: 2 || 0 then 1 ohm, then 4 ohm to each finger
    assert rows["gn plates to NMOS CS gates"] == pytest.approx((2, 3.0, 5.0, 5.0))
    assert rows["gp plates to PMOS CS gates"] == pytest.approx((1, 3.5, 3.5, 3.5))
    assert rows["Cbn plate to Mn gates"] == pytest.approx((1, 10.0, 10.0, 10.0))
    assert rows["Cbp plate to Mp gates"][1] == pytest.approx(12.0)
    assert rows["rf_in pin to Mn sources"][1] == pytest.approx(6.0)
    assert rows["rf_in pin to range switch"][1] == pytest.approx(2.0)
    assert rows["rf_in pin to Cxp"][1] == pytest.approx(0.0, abs=1e-5)
    assert rows["Cxp plate to Mp sources"][1] == pytest.approx(1.5)
    assert rows["rf_in pin to fixed bank caps"][1] == pytest.approx(0.0, abs=1e-5)
    assert rows["range switch to switched caps"][2] == pytest.approx(0.8)
    assert rows["vss pin to NMOS CS sources"] == pytest.approx((2, 0.4, 0.4, 0.4))
    assert rows["vdd pin to PMOS CS sources"][1] == pytest.approx(0.3)


def test_main_prints_table(tmp_path, capsys):
    assert feeds.main(["feeds", write(tmp_path, CORE)]) == 0
    line = next(line for line in capsys.readouterr().out.splitlines() if line.startswith("gn plates"))
    assert line.split()[-3:] == ["3.00", "5.00", "5.00"]


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(DataError):
        feeds.parse(str(tmp_path / "none.spice"))
    assert feeds.main(["feeds", str(tmp_path / "none.spice")]) == 1


def test_garbled_netlist_fails(tmp_path):
    with pytest.raises(DataError):
        feeds.parse(write(tmp_path, CORE.replace("Rw4 gp__p1 gp__g1 3.5", "Rw4 gp__p1 gp__g1 three")))
    with pytest.raises(DataError):
        feeds.parse(write(tmp_path, "\n".join(line for line in CORE.splitlines() if not line.startswith("Rw"))))
    with pytest.raises(DataError):
        feeds.parse(write(tmp_path, CORE.replace(".subckt", "*subckt")))


def test_feed_without_nodes_fails(tmp_path):
    text = CORE.replace("gp__g1 vdd__a", "vss__c vdd__a")
    with pytest.raises(DataError):
        feeds.report(write(tmp_path, text))


# A small extracted mixer: the cap, two interleaved pairs of switches, and their LO and baseband wiring.
MIXER = """\
* mixer_cg, extracted by Magic
.subckt mixer_cg rf sw lo_p lo_n bb_p bb_n vss
X0 sw__t rf__b cap_cmim l=45u w=45u
X1 bb_p__d1 lo_p__g1 sw__s1 vss sg13_lv_nmos w=10u l=0.2u
X2 bb_n__d1 lo_n__g1 sw__s1 vss sg13_lv_nmos w=10u l=0.2u
X3 sw__s2 lo_n__g2 bb_n__d2 vss sg13_lv_nmos w=10u l=0.2u
X4 sw__s2 lo_p__g2 bb_p__d2 vss sg13_lv_nmos w=10u l=0.2u
Rw0 rf rf__b 0.5
Rw1 sw__t sw__m 1
Rw2 sw__m sw__s1 2
Rw3 sw__m sw__s2 2
Rw4 bb_p bb_p__d1 3
Rw5 bb_p bb_p__d2 3
Rw6 bb_n bb_n__d1 4
Rw7 bb_n bb_n__d2 2
Rw8 lo_p lo_p__g1 10
Rw9 lo_p lo_p__g2 30
Rw10 lo_n lo_n__g1 20
Rw11 lo_n lo_n__g2 20
Rw12 sw sw__t 0
.ends mixer_cg
"""


def test_mixer_feeds(tmp_path):
    rows = {name: (count, together, worst) for name, count, together, worst, mean
            in feeds.report(write(tmp_path, MIXER, "mixer_cg.spice"))}
    assert rows["rf pin to coupling cap"] == pytest.approx((1, 0.5, 0.5))
    assert rows["coupling cap to switch sources"] == pytest.approx((4, 2.0, 3.0))
    assert rows["lo_p switch drains to bb_p pin"] == pytest.approx((1, 1.5, 1.5))
    assert rows["lo_n switch drains to bb_n pin"] == pytest.approx((1, 4.0 / 3.0, 4.0 / 3.0))
    assert rows["lo_p pin to switch gates"] == pytest.approx((2, 7.5, 30.0))
    assert rows["lo_n pin to switch gates"] == pytest.approx((2, 10.0, 20.0))


def test_unknown_cell_fails(tmp_path):
    with pytest.raises(DataError):
        feeds.report(write(tmp_path, MIXER.replace("mixer_cg", "mixer_if")))


def test_two_subcircuits_fail(tmp_path):
    with pytest.raises(DataError):
        feeds.report(write(tmp_path, MIXER + MIXER.replace("mixer_cg", "mixer_cs")))

import re
import tomllib
from pathlib import Path

import pytest

from golnt import trim
from golnt.ngdata import DataError

ROOT = Path(__file__).resolve().parent.parent
MIXER_DECKS = ("tia_stb.sp", "folding.sp", "trim_harness.sp", "model_fit.sp")
MIXER_CELLS = {"cg": "mixer_cg", "cs": "mixer_cs"}


def deck(name):
    return (ROOT / "benches" / name).read_text()


def test_top_level_uses_one_fixed_cell_a_path():
    assert trim.mixer_cells(trim.TOP_LEVEL.read_text(), "golnt.spice") == MIXER_CELLS


@pytest.mark.parametrize("name", MIXER_DECKS)
def test_bench_mixers_are_the_top_level_cells(name):
    trim.check_mixer_cells(deck(name), name)


def test_every_bench_with_a_mixer_is_checked():
    users = set()
    for path in (ROOT / "benches").glob("*.sp"):
        for line in path.read_text().splitlines():
            words = line.split(";")[0].split()
            if words and words[0][0] in "xX" and words[-1].lower().startswith("mixer"):
                users.add(path.name)
    assert users == set(MIXER_DECKS)


@pytest.mark.parametrize("old, new", [
    (" mixer_cs\n", " mixer side=73u fingers=12\n"),         # sizes copied onto the line
    (" mixer_cg\n", " mixer_cg fingers=3\n"),                 # one size overridden
    (" mixer_cg\n", " mixer_cs\n"),                           # paths swapped
    (" mixer_cs\n", " mixer\n"),                              # the old parametric cell
])
def test_stability_bench_with_other_mixers_fails(old, new):
    text = deck("tia_stb.sp")
    assert old in text
    with pytest.raises(DataError):
        trim.check_mixer_cells(text.replace(old, new, 1), "tia_stb.sp")


def test_switch_copy_of_the_wrong_path_fails():
    text = deck("trim_harness.sp")
    wrong = text.replace("Xbmix_cs_n bcs_nx bcs_nx 0 high bcs_ip bcs_in 0 mixer_cs",
                         "Xbmix_cs_n bcs_nx bcs_nx 0 high bcs_ip bcs_in 0 mixer_cg")
    assert wrong != text
    with pytest.raises(DataError, match="Xbmix_cs_n"):
        trim.check_mixer_cells(wrong, "trim_harness.sp")


def test_own_mixer_definition_or_missing_instance_fails():
    text = deck("tia_stb.sp")
    with pytest.raises(DataError, match="of its own"):
        trim.check_mixer_cells(text + ".subckt mixer_cs rf sw lo_p lo_n bb_p bb_n vss\n.ends\n", "tia_stb.sp")
    without = "\n".join(line for line in text.splitlines() if not line.startswith("Xmix_cg"))
    with pytest.raises(DataError, match="no Xmix_cg"):
        trim.check_mixer_cells(without, "tia_stb.sp")


def test_mixer_cells_are_listed_leaf_cells():
    config = tomllib.loads((ROOT / "signoff" / "golnt.toml").read_text())
    cells = config["library"]["cells"]
    assert set(MIXER_CELLS.values()) <= set(cells)
    assert "mixer" not in cells
    for bench in config["bench"]:
        if "command" in bench:
            assert bench["cell"] == cells, bench["name"]
    includes = re.findall(r"^\.include\s+(\S+)", trim.TOP_LEVEL.read_text(), re.MULTILINE)
    for cell in MIXER_CELLS.values():
        assert f"{cell}.spice" in includes
        text = (ROOT / "spice" / f"{cell}.spice").read_text()
        assert re.findall(r"^\.subckt\s+(\S+)", text, re.MULTILINE) == [cell]
        assert "{" not in text


def test_stability_bench_loads_the_mixers_with_the_core():
    lines = [line.split(";")[0].split() for line in deck("tia_stb.sp").splitlines()]
    elements = [words for words in lines if words and words[0][0] in "rRcC"]
    assert not [words for words in elements if {"cg_rf", "cs_rf"} & set(words[1:3])]
    core = [words for words in lines if words and words[-1] == "lnta_core"]
    assert len(core) == 1 and core[0][1:4] == ["rf_in", "cg_rf", "cs_rf"]

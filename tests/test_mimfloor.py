# ----------------------------------------------------------------------
# test_mimfloor.py  smallest legal cmim side under TM1.a
# ----------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from suggestsar.layout import mimfloor, tech
from suggestsar.layout.mimfloor import MimFloorError, MimRules

CASES = Path(__file__).resolve().parent / "cases" / "mimfloor"

# ----------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------


def test_kit_rules():
    found = mimfloor.rules()
    assert found.tm1_min_width_um == 1.64
    assert found.mim_min_um == 1.14
    assert found.grid_um == 0.005
    assert found.topmetal1 == (126, 0)


def test_rules_from_given_files():
    found = mimfloor.rules(CASES / "rules.json", CASES / "layers.lyp")
    assert found == MimRules(grid_um=0.005, tm1_min_width_um=1.64, mim_min_um=1.14, topmetal1=(126, 0))

# ----------------------------------------------------------------------
# Legal floor
# ----------------------------------------------------------------------


def test_floor_of_kit_pcell():
    assert mimfloor.side_legal(2.39) is False
    assert mimfloor.side_legal(2.40) is True
    assert mimfloor.smallest_legal_side() == 2.40


def test_smallest_side_is_mim_a():
    assert mimfloor.side_legal(1.14) is False


def test_scan_limit():
    assert mimfloor.smallest_legal_side(largest_um=2.40) == 2.40
    with pytest.raises(MimFloorError, match="TM1.a"):
        mimfloor.smallest_legal_side(largest_um=2.395)


# Every side below 2.40 um draws TopMetal1 exactly 1.26 um wide.
def test_floor_follows_width_rule():
    kit = mimfloor.rules()
    assert mimfloor.smallest_legal_side(replace(kit, tm1_min_width_um=1.26)) == 1.14
    assert mimfloor.smallest_legal_side(replace(kit, tm1_min_width_um=1.265)) == 2.40


def test_floor_follows_mim_rule():
    kit = mimfloor.rules()
    assert mimfloor.smallest_legal_side(replace(kit, mim_min_um=2.45)) == 2.45
    assert mimfloor.smallest_legal_side(replace(kit, mim_min_um=2.35)) == 2.40

# ----------------------------------------------------------------------
# Width measurement
# ----------------------------------------------------------------------


def strip(width_nm):
    return kdb.Region(kdb.Box(0, 0, width_nm, 10000))


def test_width_at_limit():
    assert mimfloor.narrow_topmetal(strip(1640), 1640) == 0
    assert mimfloor.narrow_topmetal(strip(1635), 1640) == 1


def test_width_of_abutting_boxes():
    region = kdb.Region()
    region.insert(kdb.Box(0, 0, 820, 10000))
    region.insert(kdb.Box(820, 0, 1640, 10000))
    assert mimfloor.narrow_topmetal(region, 1640) == 0


def test_empty_region():
    with pytest.raises(MimFloorError, match="TopMetal1"):
        mimfloor.narrow_topmetal(kdb.Region(), 1640)


@pytest.mark.parametrize("side, width", [(2.39, 1260), (2.40, 2520)])
def test_drawn_width(side, width):
    box = mimfloor.topmetal(side).bbox()
    assert (box.width(), box.height()) == (width, width)

# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
        mimfloor.rules()
    with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
        mimfloor.side_legal(2.40)
    with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
        mimfloor.smallest_legal_side()


def test_pdk_root_without_kit(monkeypatch, tmp_path):
    (tmp_path / "nokit").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
        mimfloor.rules()
    with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
        mimfloor.side_legal(2.40, mimfloor.rules(CASES / "rules.json", CASES / "layers.lyp"))


@pytest.mark.parametrize("name, message", [
    ("garbled_rules.json", "garbled_rules.json"),
    ("no_tm1a_rules.json", "TM1_a"),
    ("missing.json", "missing.json"),
])
def test_bad_rules_file(name, message):
    with pytest.raises(MimFloorError, match=message):
        mimfloor.rules(CASES / name, CASES / "layers.lyp")


@pytest.mark.parametrize("value", ["true", '"1.64"', "NaN", "-1.64", "0"],
                         ids=["true", "string", "nan", "negative", "zero"])
def test_rule_not_a_positive_number(tmp_path, value):
    path = tmp_path / "rules.json"
    path.write_text(f'{{"drc_rules": {{"grid": 0.005, "TM1_a": {value}, "Mim_a": 1.14}}}}')
    with pytest.raises(MimFloorError, match="TM1_a is not a positive number"):
        mimfloor.rules(path, CASES / "layers.lyp")


def properties(*entries):
    body = "".join(f"<properties>{entry}</properties>" for entry in entries)
    return f"<?xml version='1.0' encoding='UTF-8'?><layer-properties>{body}</layer-properties>"


def test_layer_number_from_given_file(tmp_path):
    path = tmp_path / "small.lyp"
    path.write_text(properties("<name>Metal1.drawing</name><source>8/0</source>",
                               "<name>PWell.block</name><source> 46/21 </source>"))
    assert mimfloor.layer_number(path, "Metal1.drawing") == (8, 0)
    assert mimfloor.layer_number(path, "PWell.block") == (46, 21)


BAD_LAYER_FILES = [
    # name                 text                                                    message
    ("empty",              "",                                                     "small.lyp"),
    ("not_xml",            "Metal1.drawing 8/0",                                   "small.lyp"),
    ("truncated",          properties("<name>Metal1.drawing</name>"
                                      "<source>8/0</source>")[:-12],               "small.lyp"),
    ("other_root",         "<layers><properties><name>Metal1.drawing</name>"
                           "<source>8/0</source></properties></layers>",           "not layer-properties"),
    ("no_entries",         properties(),                                           "no layer named"),
    ("no_source",          properties("<name>Metal1.drawing</name>"),              "layer/datatype"),
    ("no_name",            properties("<source>8/0</source>"),                     "no layer named"),
    ("dash_source",        properties("<name>Metal1.drawing</name>"
                                      "<source>8-0</source>"),                     "layer/datatype"),
    ("word_source",        properties("<name>Metal1.drawing</name>"
                                      "<source>eight/0</source>"),                 "layer/datatype"),
    ("conflicting_twice",  properties("<name>Metal1.drawing</name><source>8/0</source>",
                                      "<name>Metal1.drawing</name><source>4/0</source>"),
                                                                                   "2 different layers"),
]


@pytest.mark.parametrize("text, message", [case[1:] for case in BAD_LAYER_FILES],
                         ids=[case[0] for case in BAD_LAYER_FILES])
def test_layer_number_garbled_file(tmp_path, text, message):
    path = tmp_path / "small.lyp"
    path.write_text(text)
    with pytest.raises(MimFloorError, match=message):
        mimfloor.layer_number(path, "Metal1.drawing")


def test_layer_number_missing_file(tmp_path):
    with pytest.raises(MimFloorError, match="absent.lyp"):
        mimfloor.layer_number(tmp_path / "absent.lyp", "Metal1.drawing")


@pytest.mark.parametrize("name, message", [
    ("garbled.lyp", "garbled.lyp"),
    ("no_topmetal1.lyp", "TopMetal1.drawing"),
    ("bad_source.lyp", "layer/datatype"),
])
def test_bad_layer_file(name, message):
    with pytest.raises(MimFloorError, match=message):
        mimfloor.rules(CASES / "rules.json", CASES / name)


def test_side_below_mim_a():
    with pytest.raises(MimFloorError, match="Mim_a"):
        mimfloor.side_legal(1.135)


@pytest.mark.parametrize("side", [2.3975, 2.397])
def test_side_off_grid(side):
    with pytest.raises(MimFloorError, match="side"):
        mimfloor.side_legal(side)


# The empty library stays registered for the rest of the session, and a second registration
# under the same name replaces it.
def test_library_without_cmim(monkeypatch):
    kdb.Library().register("suggestsar_without_cmim")
    empty = kdb.Library.library_by_name("suggestsar_without_cmim")
    assert empty is not None and empty.layout().cells() == 0
    monkeypatch.setattr(tech, "LIBRARY", "suggestsar_without_cmim")
    found = mimfloor.rules(CASES / "rules.json", CASES / "layers.lyp")
    with pytest.raises(MimFloorError, match="suggestsar_without_cmim: no cmim PCell"):
        mimfloor.topmetal(2.40, found)

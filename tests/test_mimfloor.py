# ----------------------------------------------------------------------
# test_mimfloor.py  smallest cmim side under MIM.a and MIM.f
# ----------------------------------------------------------------------
import math
from dataclasses import replace
from pathlib import Path

import klayout.db as kdb
import pytest

from suggestsar.layout import mimfloor, tech
from suggestsar.layout.mimfloor import Floor, MimFloorError, MimRules

CASES = Path(__file__).resolve().parent / "cases" / "mimfloor"

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------


def test_kit_rules():
    found = mimfloor.rules()
    assert found == MimRules(grid_um=0.005, tm1_min_width_um=1.64, mim_min_um=1.14,
                             mim_min_area_um2=1.3, topmetal1=(126, 0))


def test_rules_from_given_files():
    found = mimfloor.rules(CASES / "rules.json", CASES / "layers.lyp")
    assert found == MimRules(grid_um=0.005, tm1_min_width_um=1.64, mim_min_um=1.14,
                             mim_min_area_um2=1.3, topmetal1=(126, 0))


@pytest.mark.parametrize("name, message", [
    ("garbled_rules.json",  "garbled_rules.json"),
    ("no_tm1a_rules.json",  "no drc_rules key TM1_a"),
    ("no_mimf_rules.json",  "no drc_rules key Mim_f"),
    ("missing.json",        "missing.json"),
])
def test_bad_rules_file(name, message):
    with pytest.raises(MimFloorError, match=message):
        mimfloor.rules(CASES / name, CASES / "layers.lyp")


@pytest.mark.parametrize("key", ["TM1_a", "Mim_f"])
@pytest.mark.parametrize("value", ["true", '"1.64"', "NaN", "-1.64", "0"],
                         ids=["true", "string", "nan", "negative", "zero"])
def test_rule_not_a_positive_number(tmp_path, key, value):
    table = {"grid": "0.005", "TM1_a": "1.64", "Mim_a": "1.14", "Mim_f": "1.3"}
    table[key] = value
    path = tmp_path / "rules.json"
    path.write_text('{"drc_rules": {' + ", ".join(f'"{name}": {text}' for name, text in table.items()) + "}}")
    with pytest.raises(MimFloorError, match=f"{key} is not a positive number"):
        mimfloor.rules(path, CASES / "layers.lyp")

# ----------------------------------------------------------------------
# Floor
# ----------------------------------------------------------------------


# sqrt(1.3) = 1.1402 um, up to the 0.005 um grid is 1.145 um, above Mim_a 1.14 um
def test_floor_of_kit():
    assert math.sqrt(1.3) == pytest.approx(1.1402, abs=1e-4)
    assert mimfloor.floor() == Floor(1.145, "MIM.f")
    assert mimfloor.smallest_legal_side() == 1.145


@pytest.mark.parametrize("mim_min_um, mim_min_area_um2, side, set_by", [
    (1.20,  1.3,      1.200, "MIM.a"),
    (1.14,  2.0,      1.415, "MIM.f"),             # sqrt(2) = 1.4142
    (1.145, 1.3,      1.145, "MIM.a and MIM.f"),
    (1.142, 1.3,      1.145, "MIM.a and MIM.f"),   # Mim_a off the grid, rounded up
    (1.14,  1.311025, 1.145, "MIM.f"),             # exactly 1.145 um squared
    (1.14,  1.311026, 1.150, "MIM.f"),             # one square nanometre more
])
def test_floor_of_made_up_rules(mim_min_um, mim_min_area_um2, side, set_by):
    found = replace(mimfloor.rules(), mim_min_um=mim_min_um, mim_min_area_um2=mim_min_area_um2)
    assert mimfloor.floor(found) == Floor(side, set_by)


def test_floor_area_off_square_nanometres():
    found = replace(mimfloor.rules(), mim_min_area_um2=1.3000005)
    with pytest.raises(MimFloorError, match="not a whole number of square nanometres"):
        mimfloor.floor(found)

# ----------------------------------------------------------------------
# Side check
# ----------------------------------------------------------------------


def test_side_at_floor():
    mimfloor.check_side(1.145)


def test_side_at_area_limit():
    kit = mimfloor.rules()
    mimfloor.check_side(1.145, replace(kit, mim_min_area_um2=1.311025))
    with pytest.raises(MimFloorError, match=r"\(MIM.f\)"):
        mimfloor.check_side(1.145, replace(kit, mim_min_area_um2=1.311026))


@pytest.mark.parametrize("side, message", [
    (1.140,  r"side 1.14 um: 1.2996 um2 is below Mim_f 1.3 um2 \(MIM.f\)"),
    (1.1425, "side 1.1425 um is not a whole number of nanometres"),
    (1.144,  "side 1.144 um is off the 0.005 um grid"),
    (1.135,  "side 1.135 um is below Mim_a 1.14 um"),
])
def test_side_refused(side, message):
    with pytest.raises(MimFloorError, match=message):
        mimfloor.check_side(side)

# ----------------------------------------------------------------------
# Bare PCell pad
# ----------------------------------------------------------------------


# 2.40 um is the smallest side found by trying whose bare pad meets TM1.a
@pytest.mark.parametrize("side, legal", [(1.145, False), (2.395, False), (2.40, True)])
def test_pad_legal_on_kit(side, legal):
    assert mimfloor.pad_legal(side) is legal


# Every side below 2.40 um draws its TopMetal1 pad 1.26 um wide.
@pytest.mark.parametrize("side, width", [(1.145, 1260), (2.39, 1260), (2.40, 2520)])
def test_drawn_width(side, width):
    box = mimfloor.topmetal(side).bbox()
    assert (box.width(), box.height()) == (width, width)


@pytest.mark.parametrize("tm1_min_width_um, legal", [(1.26, True), (1.265, False)])
def test_pad_legal_follows_width_rule(tm1_min_width_um, legal):
    found = replace(mimfloor.rules(), tm1_min_width_um=tm1_min_width_um)
    assert mimfloor.pad_legal(1.145, found) is legal


def test_pad_legal_refuses_side_under_floor():
    with pytest.raises(MimFloorError, match="Mim_a"):
        mimfloor.pad_legal(1.135)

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
    with pytest.raises(MimFloorError, match="TopMetal1: no shapes drawn"):
        mimfloor.narrow_topmetal(kdb.Region(), 1640)


def test_width_not_positive():
    with pytest.raises(MimFloorError, match="minimum width 0 nm is not positive"):
        mimfloor.narrow_topmetal(strip(1640), 0)

# ----------------------------------------------------------------------
# Kit location
# ----------------------------------------------------------------------


def given_rules():
    return mimfloor.rules(CASES / "rules.json", CASES / "layers.lyp")


def refused_everywhere(found):
    for call in (mimfloor.rules, mimfloor.floor, lambda: mimfloor.floor(found),
                 lambda: mimfloor.check_side(1.145, found), lambda: mimfloor.pad_legal(2.40, found)):
        with pytest.raises(MimFloorError, match="^PDK_ROOT: "):
            call()


def test_pdk_root_unset(monkeypatch):
    found = given_rules()
    monkeypatch.delenv("PDK_ROOT", raising=False)
    refused_everywhere(found)


def test_pdk_root_empty_folder(monkeypatch, tmp_path):
    found = given_rules()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MimFloorError, match="holds no ihp-sg13g2 kit"):
        mimfloor.kit_root()
    refused_everywhere(found)


def test_pdk_root_without_pcells(monkeypatch, tmp_path):
    (tmp_path / "ihp-sg13g2" / mimfloor.TECH_DIR).mkdir(parents=True)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(MimFloorError, match=r"holds no ihp-sg13g2 kit \(.*python missing\)"):
        mimfloor.kit_root()


def test_wrong_kit_name(monkeypatch):
    found = given_rules()
    monkeypatch.setattr(mimfloor, "KIT", "nokit")
    with pytest.raises(MimFloorError, match="holds no nokit kit"):
        mimfloor.kit_root()
    refused_everywhere(found)

# ----------------------------------------------------------------------
# Layer file
# ----------------------------------------------------------------------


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

# ----------------------------------------------------------------------
# PCell library
# ----------------------------------------------------------------------


# The empty library stays registered for the rest of the session, and a second registration
# under the same name replaces it.
def test_library_without_cmim(monkeypatch):
    kdb.Library().register("suggestsar_without_cmim")
    empty = kdb.Library.library_by_name("suggestsar_without_cmim")
    assert empty is not None and empty.layout().cells() == 0
    monkeypatch.setattr(tech, "LIBRARY", "suggestsar_without_cmim")
    with pytest.raises(MimFloorError, match="suggestsar_without_cmim: no cmim PCell"):
        mimfloor.topmetal(1.145, given_rules())

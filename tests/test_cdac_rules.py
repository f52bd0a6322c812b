# ----------------------------------------------------------------------
# test_cdac_rules.py  kit rules, unit pitch and TM1.a of the arrays
# ----------------------------------------------------------------------
import json

import klayout.db as kdb
import pytest

from suggestsar.layout import cdac, mimfloor, tech
from suggestsar.layout.cdac import CdacLayoutError

KIT_RULES = {"grid": 0.005, "TM1_a": 1.64, "TM1_b": 1.64, "Mn_e": 0.24, "Mim_b": 0.6, "Mim_e": 0.6,
             "TV1_c": 0.1, "TV1_d": 0.42, "TV2_c": 0.5, "TV2_d": 0.5, "TM2_a": 2.0}

# ----------------------------------------------------------------------
# Kit rules
# ----------------------------------------------------------------------


def test_kit_rules():
    assert cdac.kit_rules() == KIT_RULES


def fake_kit(tmp_path, monkeypatch, text):
    kit = tmp_path / "ihp-sg13g2"
    (kit / mimfloor.PYCELL_DIR).mkdir(parents=True)
    deck = kit / mimfloor.RULES_JSON
    deck.parent.mkdir(parents=True)
    deck.write_text(text)
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))


def test_kit_rules_from_fake_kit(tmp_path, monkeypatch):
    fake_kit(tmp_path, monkeypatch, json.dumps({"drc_rules": dict(KIT_RULES, TM1_b=2.0)}))
    assert cdac.kit_rules()["TM1_b"] == 2.0


def test_kit_rules_missing_key(tmp_path, monkeypatch):
    rules = dict(KIT_RULES)
    del rules["Mim_e"]
    fake_kit(tmp_path, monkeypatch, json.dumps({"drc_rules": rules}))
    with pytest.raises(mimfloor.MimFloorError, match="no drc_rules key Mim_e"):
        cdac.kit_rules()


@pytest.mark.parametrize("text", ['{"drc_rules": {"grid": 0.005', '{"rules": {}}', "[]"],
                         ids=["truncated", "no_table", "list"])
def test_kit_rules_garbled(tmp_path, monkeypatch, text):
    fake_kit(tmp_path, monkeypatch, text)
    with pytest.raises(CdacLayoutError, match="sg13g2_tech_default.json"):
        cdac.kit_rules()


def test_kit_rules_without_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(mimfloor.MimFloorError, match="^PDK_ROOT: not set"):
        cdac.kit_rules()

# ----------------------------------------------------------------------
# TM1.a
# ----------------------------------------------------------------------


def test_bare_pad_refused():
    with pytest.raises(CdacLayoutError, match=r"unit: TopMetal1 2 times narrower than TM1.a 1.64 um, "
                                              r"first near \(-0.060, -0.060\) um"):
        cdac.check_topmetal(mimfloor.topmetal(1.145), cdac.kit_rules(), "unit")


def strip(width_nm):
    return kdb.Region(kdb.Box(0, 0, width_nm, 20000))


def test_strip_at_tm1_a():
    cdac.check_topmetal(strip(1640), KIT_RULES, "strip")


def test_strip_one_step_narrow():
    with pytest.raises(CdacLayoutError, match="strip: TopMetal1 1 times narrower than TM1.a 1.64 um"):
        cdac.check_topmetal(strip(1635), KIT_RULES, "strip")


def test_empty_region_refused():
    with pytest.raises(CdacLayoutError, match="sheet: no TopMetal1 drawn"):
        cdac.check_topmetal(kdb.Region(), KIT_RULES, "sheet")

# ----------------------------------------------------------------------
# Unit and pitch
# ----------------------------------------------------------------------


def test_unit_at_floor():
    unit = cdac.unit_of(1.145, cdac.kit_rules())
    assert unit.side == 1145
    assert unit.pitch == 2905
    assert unit.set_by == "TM1.b at the ring"
    assert unit.pitches == {"Metal5 plates (Mn.e)": 2585, "MIM.b": 1745,
                            "TM1.b at the ring": 2905, "MIM.e at the ring": 1805}


# Bounds worked out from the PCell's own boxes: its MIM is 1145 nm square at the origin and
# its TopMetal1 pad runs from -60 to 1200 nm, so mirrored the pad spans -60 to 1205 nm.
def test_unit_bounds_by_hand():
    shapes = tech.pcell_shapes("cmim", {"model": "cap_cmim", "w": "1.145u", "l": "1.145u"})
    mim, pad, plate = shapes["MIM"][0], shapes["TopMetal1"][0], shapes["Metal5"][0]
    side = mim[2] - mim[0]
    envelope = max(pad[2], side - pad[0]) - min(pad[0], side - pad[2])
    assert (side, pad, envelope) == (1145, (-60, -60, 1200, 1200), 1265)

    unit = cdac.unit_of(1.145, KIT_RULES)
    assert unit.pitches["MIM.b"] == side + 600
    assert unit.pitches["TM1.b at the ring"] == envelope + 1640
    assert unit.pitches["Metal5 plates (Mn.e)"] == plate[2] - plate[0] + 240


# Metal5 plate -600 to 1745 nm, centre 572 nm on the grid is 570 nm, reach 1170 - 100 nm of
# half a Metal3 track; six tracks span 2.5 pitches (1050 nm) from the centre, seven 3 (1260 nm)
def test_unit_tracks():
    unit = cdac.unit_of(1.145, KIT_RULES)
    assert (unit.track, unit.rows) == (570, 6)


@pytest.mark.parametrize("side, message", [
    (1.140, r"unit side 1.14 um: .*\(MIM.f\)"),
    (1.144, "off the 0.005 um grid"),
])
def test_unit_refused(side, message):
    with pytest.raises(CdacLayoutError, match=message):
        cdac.unit_of(side, KIT_RULES)

# ----------------------------------------------------------------------
# Tracks under a plate
# ----------------------------------------------------------------------


# Metal3 pitch 420 nm: two tracks reach 210 nm from the centre, three reach 420 nm.
@pytest.mark.parametrize("reach, rows", [(-1, 0), (0, 1), (209, 1), (210, 2), (419, 2), (420, 3)])
def test_rows_fit(reach, rows):
    assert cdac.M3_PITCH == 420
    assert cdac._rows_fit(reach) == rows

# ----------------------------------------------------------------------
# test_topplate.py  top-plate coefficients and the arrays' share
# ----------------------------------------------------------------------
from dataclasses import replace
from pathlib import Path

import pytest

from suggestsar.layout import topplate
from suggestsar.layout.topplate import Coefficients, TopPlateError

CASES = Path(__file__).resolve().parent / "cases" / "topplate"
EXCERPT = CASES / "extract.tech"

# ----------------------------------------------------------------------
# Coefficients
# ----------------------------------------------------------------------

KIT = Coefficients(tm1_sidewall=162.172, tm1_offset_um=0.343, tm1_area=5.649, tm1_over_m5=42.708,
                   tm2_area=3.233, tm2_over_tm1=12.965, tm2_over_m5=6.425, halo_um=8.0)


def test_kit_coefficients():
    assert topplate.coefficients() == KIT


# The excerpt holds other numbers in a variant before the nominal one and in another after it.
def test_nominal_variant_is_read():
    assert topplate.coefficients(EXCERPT) == Coefficients(
        tm1_sidewall=100.0, tm1_offset_um=0.5, tm1_area=5.0, tm1_over_m5=40.0,
        tm2_area=3.0, tm2_over_tm1=12.0, tm2_over_m5=6.0, halo_um=6.0)


def without(tmp_path, line):
    text = EXCERPT.read_text()
    assert text.count(line + "\n") == 1
    path = tmp_path / "extract.tech"
    path.write_text(text.replace(line + "\n", ""))
    return path


# Each line is dropped from the nominal variant only, so the other variants still hold the key.
@pytest.mark.parametrize("line, key", [
    (" defaultsidewall    allm6 metal6 100.0 0.5",         "defaultsidewall allm6"),
    (" defaultareacap     allm6 metal6 5.0",               "defaultareacap allm6"),
    (" defaultoverlap     allm6 metal6 allm5 metal5 40.0", "defaultoverlap allm6 allm5"),
    (" defaultareacap     allm7 metal7 3.0",               "defaultareacap allm7"),
    (" defaultoverlap     allm7 metal7 allm6 metal6 12.0", "defaultoverlap allm7 allm6"),
    (" defaultoverlap     allm7 metal7 allm5 metal5 6.0",  "defaultoverlap allm7 allm5"),
])
def test_missing_key(tmp_path, line, key):
    with pytest.raises(TopPlateError, match=f"no {key} in the nominal variant"):
        topplate.coefficients(without(tmp_path, line))


def test_missing_sidehalo(tmp_path):
    with pytest.raises(TopPlateError, match="no sidehalo"):
        topplate.coefficients(without(tmp_path, " sidehalo 6"))


@pytest.mark.parametrize("old, new", [
    (" defaultareacap     allm6 metal6 5.0",        " defaultareacap     allm6 metal6 5.O"),
    (" defaultsidewall    allm6 metal6 100.0 0.5",  " defaultsidewall    allm6 metal6 100.0"),
    (" sidehalo 6",                                 " sidehalo six"),
], ids=["letter", "no_offset", "halo"])
def test_garbled_number(tmp_path, old, new):
    path = tmp_path / "extract.tech"
    path.write_text(EXCERPT.read_text().replace(old + "\n", new + "\n"))
    with pytest.raises(TopPlateError, match=f"unparsed line '{new.strip()}'"):
        topplate.coefficients(path)


def test_missing_file(tmp_path):
    with pytest.raises(TopPlateError, match="absent.tech"):
        topplate.coefficients(tmp_path / "absent.tech")

# ----------------------------------------------------------------------
# Share of one side
# ----------------------------------------------------------------------

# 10 um square top plate, VSS TopMetal1 strip 2 um to its right, TopMetal2 exit
# from the plate across the gap and the strip to 4 um beyond it
SHEET = ("TopMetal1", (0, 0, 10000, 10000), "TOP")
STRIP = ("TopMetal1", (12000, 0, 14000, 10000), "VSS")
EXIT  = ("TopMetal2", (8000, 4000, 18000, 6000), "TOP")


def sidewall_ff(length_um, gap_um, found=KIT):
    return length_um * found.tm1_sidewall / (gap_um + found.tm1_offset_um) * 1e-3


def test_share_over_bare_field():
    share = topplate.share([SHEET, STRIP, EXIT], "TOP", KIT)
    # exit: 4 um2 over the strip, 2 x 2 um in the gap and 4 x 2 um beyond the strip bare
    assert share.sidewall_ff == pytest.approx(sidewall_ff(10, 2), rel=1e-6)
    assert share.substrate_ff == pytest.approx(100 * 5.649e-3, rel=1e-6)
    assert share.over_vss_ff == 0
    assert share.exit_ff == pytest.approx((4 * 12.965 + 12 * 3.233) * 1e-3, rel=1e-6)
    assert share.edge_um == pytest.approx(10, rel=1e-6)
    assert share.gap_um == pytest.approx(2, rel=1e-6)
    total = sidewall_ff(10, 2) + (100 * 5.649 + 4 * 12.965 + 12 * 3.233) * 1e-3
    assert share.total_ff == pytest.approx(total, rel=1e-6)


def test_share_over_lower_metal():
    lower = [
        ("Metal5", (0, 0, 5000, 10000), "VSS"),           # 50 um2, 4 um2 of it under the MIM
        ("MIM", (1000, 1000, 3000, 3000), "B0"),
        ("Metal3", (5000, 0, 7000, 10000), "B1"),         # 20 um2
        ("Metal5", (7000, 0, 9000, 10000), "B2"),         # 20 um2, not VSS
        ("Metal5", (14000, 3000, 18000, 7000), "VSS"),    # under the exit beyond the strip
    ]
    share = topplate.share([SHEET, STRIP, EXIT] + lower, "TOP", KIT)
    assert share.substrate_ff == pytest.approx((100 - 50 - 20 - 20) * 5.649e-3, rel=1e-6)
    assert share.over_vss_ff == pytest.approx((50 - 4) * 42.708e-3, rel=1e-6)
    assert share.exit_ff == pytest.approx((4 * 12.965 + 8 * 6.425 + 4 * 3.233) * 1e-3, rel=1e-6)
    assert share.sidewall_ff == pytest.approx(sidewall_ff(10, 2), rel=1e-6)


# The sheet is drawn as two abutting halves, and the strip facing it is shorter or longer.
@pytest.mark.parametrize("strip, length", [
    ((12000, 2000, 14000, 6000), 4),
    ((12000, -5000, 14000, 15000), 10),
])
def test_share_facing_length(strip, length):
    halves = [("TopMetal1", (0, 0, 10000, 5000), "TOP"), ("TopMetal1", (0, 5000, 10000, 10000), "TOP")]
    share = topplate.share(halves + [("TopMetal1", strip, "VSS")], "TOP", KIT)
    assert share.edge_um == pytest.approx(length, rel=1e-6)
    assert share.sidewall_ff == pytest.approx(sidewall_ff(length, 2), rel=1e-6)


def test_halo_just_inside():
    strip = ("TopMetal1", (17995, 0, 19995, 10000), "VSS")
    share = topplate.share([SHEET, strip], "TOP", KIT)
    assert share.gap_um == pytest.approx(7.995, rel=1e-6)
    assert share.sidewall_ff == pytest.approx(sidewall_ff(10, 7.995), rel=1e-6)


def test_halo_just_outside():
    strip = ("TopMetal1", (18005, 0, 20005, 10000), "VSS")
    with pytest.raises(TopPlateError, match="TOP: no VSS TopMetal1 within 8 um"):
        topplate.share([SHEET, strip], "TOP", KIT)


def test_halo_follows_coefficient():
    strip = ("TopMetal1", (16000, 0, 18000, 10000), "VSS")
    assert topplate.share([SHEET, strip], "TOP", replace(KIT, halo_um=6.005)).gap_um == pytest.approx(6, rel=1e-6)
    with pytest.raises(TopPlateError, match="within 6 um"):
        topplate.share([SHEET, strip], "TOP", replace(KIT, halo_um=6.0))


def test_no_top_plate():
    with pytest.raises(TopPlateError, match="TOP: no TopMetal1 on the top plate"):
        topplate.share([STRIP, ("TopMetal1", (0, 0, 10000, 10000), "BOT")], "TOP", KIT)


@pytest.mark.parametrize("left_um, right_um", [(3, 2), (2, 3)])
@pytest.mark.parametrize("reverse", [False, True], ids=["listed", "reversed"])
def test_nearest_of_two_strips(left_um, right_um, reverse):
    left = ("TopMetal1", (-left_um * 1000 - 2000, 0, -left_um * 1000, 10000), "VSS")
    right = ("TopMetal1", (10000 + right_um * 1000, 0, 12000 + right_um * 1000, 10000), "VSS")
    shapes = [SHEET, left, right]
    share = topplate.share(shapes[::-1] if reverse else shapes, "TOP", KIT)
    assert share.gap_um == pytest.approx(2, rel=1e-6)
    assert share.edge_um == pytest.approx(20, rel=1e-6)
    assert share.sidewall_ff == pytest.approx(sidewall_ff(10, 2) + sidewall_ff(10, 3), rel=1e-6)

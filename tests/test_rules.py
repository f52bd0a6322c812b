# ----------------------------------------------------------------------
# test_rules.py  LU.b and wide-line spacing checks
# ----------------------------------------------------------------------
import subprocess
import sys

import klayout.db as db
import pytest

from suggestsar.layout import rules
from suggestsar.layout.rules import (ACTIV, CONT, IND, METAL1, METAL2, METAL3,
                                     METAL4, METAL5, NWELL, PSD, TOPMETAL2)

# ----------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------


def write_gds(path, shapes, top="TOP", extra_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for layer, box in shapes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    for name in extra_cells:
        layout.create_cell(name)
    layout.write(str(path))
    return path


def check(tmp_path, shapes):
    return rules.check_file(write_gds(tmp_path / "case.gds", shapes))


# wide line from the origin, narrow neighbour to its right
def line_pair(layer, width, space, run, neighbour=0.2):
    left = width + space
    return [(layer, (0.0, 0.0, width, run + 2.0)),
            (layer, (left, 1.0, left + neighbour, 1.0 + run))]


# contacted substrate tie, 1 um square at the origin
def tie(left=0.0, bottom=0.0, contact=True):
    shapes = [(ACTIV, (left, bottom, left + 1.0, bottom + 1.0)),
              (PSD, (left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1))]
    if contact:
        shapes.append((CONT, (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)))
    return shapes


# N+ strip level with the tie, its far end at reach from the tie edge
def axis_strip(reach):
    return [(ACTIV, (1.5, 0.25, 1.0 + reach, 0.75))]


# Long N+ strip above the tie. Both far corners sit diagonally from the
# tie corners at 0.995 and 1.005 times a 12-16-20 triangle.
def diagonal_strip(scale):
    across, up = 12.0 * scale, 16.0 * scale
    return [(ACTIV, (-across, 1.0 + up - 0.5, 1.0 + across, 1.0 + up))]


def names(found):
    return sorted(violation.rule for violation in found)


# ----------------------------------------------------------------------
# Wide-line spacing limits
# ----------------------------------------------------------------------

SPACING_CASES = [
    # name                  layer      width  space   run   expected
    ("m1_at_limit",         METAL1,     0.31,  0.22,   2.0, []),
    ("m1_past_limit",       METAL1,     0.31,  0.21,   2.0, ["M1.e"]),
    ("m1_not_wide",         METAL1,     0.30,  0.21,   2.0, []),
    ("m1_run_at_limit",     METAL1,     0.31,  0.21,   1.0, []),
    ("m1_run_past_limit",   METAL1,     0.31,  0.21,   1.1, ["M1.e"]),
    ("m1_10um_past_limit",  METAL1,    10.1,   0.59,  10.1, ["M1.f"]),
    ("m3_10um_at_limit",    METAL3,    10.1,   0.60,  10.1, []),
    ("m3_10um_past_limit",  METAL3,    10.1,   0.59,  10.1, ["M3.f"]),
    ("m3_10um_not_wide",    METAL3,    10.0,   0.59,  10.1, []),
    ("m3_10um_run_short",   METAL3,    10.1,   0.59,  10.0, []),
    ("tm2_at_limit",        TOPMETAL2,  5.1,   5.0,   50.1, []),
    ("tm2_past_limit",      TOPMETAL2,  5.1,   4.9,   50.1, ["TM2.bR"]),
    ("tm2_not_wide",        TOPMETAL2,  5.0,   4.9,   50.1, []),
    ("tm2_run_at_limit",    TOPMETAL2,  5.1,   4.9,   50.0, []),
]

for index, layer in enumerate((METAL2, METAL3, METAL4, METAL5), start=2):
    SPACING_CASES += [
        (f"m{index}_at_limit",       layer, 0.40, 0.24, 2.0, []),
        (f"m{index}_past_limit",     layer, 0.40, 0.23, 2.0, [f"M{index}.e"]),
        (f"m{index}_not_wide",       layer, 0.39, 0.23, 2.0, []),
        (f"m{index}_run_at_limit",   layer, 0.40, 0.23, 1.0, []),
        (f"m{index}_run_past_limit", layer, 0.40, 0.23, 1.1, [f"M{index}.e"]),
    ]


@pytest.mark.parametrize("layer, width, space, run, expected",
                         [case[1:] for case in SPACING_CASES],
                         ids=[case[0] for case in SPACING_CASES])
def test_spacing_limits(tmp_path, layer, width, space, run, expected):
    # TopMetal2 neighbour at the kit minimum width, still narrow
    neighbour = 2.0 if layer == TOPMETAL2 else 0.2
    found = check(tmp_path, line_pair(layer, width, space, run, neighbour))
    assert names(found) == expected


def test_spacing_matches_drawn_gap(tmp_path):
    found = check(tmp_path, line_pair(METAL1, 0.31, 0.21, 2.0))
    assert len(found) == 1
    assert found[0].value == pytest.approx(0.21, abs=1e-9)
    assert found[0].box == pytest.approx((0.31, 1.0, 0.52, 3.0), abs=1e-9)


def test_two_wide_lines_report_once(tmp_path):
    found = check(tmp_path, line_pair(METAL2, 0.40, 0.23, 2.0, neighbour=0.40))
    assert names(found) == ["M2.e"]


def test_partly_wide_neighbour_reports_once(tmp_path):
    shapes = line_pair(METAL2, 0.40, 0.23, 3.0)
    shapes.append((METAL2, (0.63, 2.0, 1.03, 4.0)))
    found = check(tmp_path, shapes)
    assert names(found) == ["M2.e"]
    assert found[0].box == pytest.approx((0.40, 1.0, 0.63, 4.0))


def test_wide_pad_with_stubs_is_clean(tmp_path):
    shapes = [(METAL1, (0.0, 0.0, 2.0, 2.0)),
              (METAL1, (2.0, 0.9, 5.0, 1.1)),
              (METAL1, (-3.0, 1.0, 0.0, 1.2))]
    assert check(tmp_path, shapes) == []


def test_inductor_excluded_on_topmetal2(tmp_path):
    shapes = line_pair(TOPMETAL2, 5.1, 4.9, 50.1, neighbour=2.0)
    shapes.append((IND, (-1.0, -1.0, 5.1, 53.1)))
    assert check(tmp_path, shapes) == []


# ----------------------------------------------------------------------
# LU.b tie reach
# ----------------------------------------------------------------------

def test_latchup_axis_inside(tmp_path):
    assert check(tmp_path, tie() + axis_strip(19.9)) == []


def test_latchup_axis_past(tmp_path):
    found = check(tmp_path, tie() + axis_strip(20.1))
    assert names(found) == ["LU.b"]
    left, bottom, right, top = found[0].box
    assert (right, bottom, top) == pytest.approx((21.1, 0.25, 0.75))
    assert left == pytest.approx(21.0, abs=0.002)
    assert found[0].value == pytest.approx(20.1, abs=1e-6)


def test_latchup_far_corner_inside(tmp_path):
    assert check(tmp_path, tie() + diagonal_strip(0.995)) == []


def test_latchup_far_corner_past(tmp_path):
    # Each corner is only 12.06 um and 16.08 um away along the axes, so a
    # square reach would pass it.
    found = check(tmp_path, tie() + diagonal_strip(1.005))
    assert names(found) == ["LU.b", "LU.b"]
    assert [violation.box[0] for violation in found] == pytest.approx([-12.06, 12.9], abs=0.05)
    assert [violation.box[3] for violation in found] == pytest.approx([17.08, 17.08])
    for violation in found:
        assert violation.value == pytest.approx(20.1, abs=1e-6)


def test_latchup_ignores_nwell(tmp_path):
    shapes = tie() + diagonal_strip(1.005) + axis_strip(30.0)
    shapes.append((NWELL, (1.2, 0.0, 40.0, 20.0)))
    shapes.append((NWELL, (-20.0, 10.0, 1.2, 20.0)))
    assert check(tmp_path, shapes) == []


def test_latchup_needs_contacted_tie(tmp_path):
    found = check(tmp_path, tie(contact=False) + axis_strip(10.0))
    assert names(found) == ["LU.b"]
    assert found[0].value is None


def test_latchup_pplus_is_not_nplus(tmp_path):
    shapes = tie() + [(ACTIV, (40.0, 0.0, 41.0, 1.0)),
                      (PSD, (39.9, -0.1, 41.1, 1.1))]
    assert check(tmp_path, shapes) == []


def test_latchup_inside_tie_ring(tmp_path):
    # pSD covers the ring only, so the squares inside it stay N+
    shapes = [(CONT, (0.42, 0.42, 0.58, 0.58))]
    for box in ((0.0, 0.0, 50.0, 1.0), (0.0, 49.0, 50.0, 50.0),
                (0.0, 0.0, 1.0, 50.0), (49.0, 0.0, 50.0, 50.0)):
        left, bottom, right, top = box
        shapes.append((ACTIV, box))
        shapes.append((PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)))
    shapes.append((ACTIV, (5.0, 5.0, 6.0, 6.0)))
    shapes.append((ACTIV, (24.5, 24.5, 25.5, 25.5)))

    found = check(tmp_path, shapes)
    assert names(found) == ["LU.b"]
    assert found[0].box == pytest.approx((24.5, 24.5, 25.5, 25.5))
    assert found[0].value == pytest.approx(23.5, abs=1e-6)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def test_cli_clean(tmp_path, capsys):
    path = write_gds(tmp_path / "clean.gds", tie() + axis_strip(19.9))
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.strip() == f"{path}: clean"


def test_cli_violation(tmp_path, capsys):
    path = write_gds(tmp_path / "bad.gds", line_pair(METAL1, 0.31, 0.21, 2.0))
    assert rules.main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [f"{path}: M1.e (0.310 1.000 0.520 3.000) space 0.210 um",
                     f"{path}: 1 violation (M1.e 1)"]


def test_cli_module_entry(tmp_path):
    path = write_gds(tmp_path / "bad.gds", tie() + axis_strip(20.1))
    result = subprocess.run([sys.executable, "-m", "suggestsar.layout.rules", str(path)],
                            capture_output=True, text=True, timeout=60)
    assert result.returncode == 1
    assert "LU.b" in result.stdout


def test_cli_missing_file(tmp_path, capsys):
    assert rules.main([str(tmp_path / "absent.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


def test_cli_garbled_file(tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(bytes(range(256)) * 8)
    assert rules.main([str(path)]) == 2


def test_cli_truncated_file(tmp_path):
    path = write_gds(tmp_path / "whole.gds", tie() + axis_strip(10.0))
    data = path.read_bytes()
    path.write_bytes(data[: len(data) // 2])
    assert rules.main([str(path)]) == 2


def test_cli_no_top_cell(tmp_path):
    path = tmp_path / "empty.gds"
    db.Layout().write(str(path))
    assert rules.main([str(path)]) == 2


def test_cli_cell_choice(tmp_path):
    path = write_gds(tmp_path / "two.gds", line_pair(METAL1, 0.31, 0.21, 2.0),
                     extra_cells=["SPARE"])
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "--cell", "TOP"]) == 1
    assert rules.main([str(path), "--cell", "SPARE"]) == 0
    assert rules.main([str(path), "--cell", "ABSENT"]) == 2


def test_cli_bad_file_among_good(tmp_path):
    path = write_gds(tmp_path / "clean.gds", tie() + axis_strip(19.9))
    assert rules.main([str(path), str(tmp_path / "absent.gds")]) == 2

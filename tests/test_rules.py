# ----------------------------------------------------------------------
# test_rules.py  LU.b and wide-line spacing checks
# ----------------------------------------------------------------------
import functools
import math
import subprocess
import sys

import klayout.db as db
import pytest

from suggestsar.layout import mimfloor, rules

# ----------------------------------------------------------------------
# Kit layer map
# ----------------------------------------------------------------------

class KitMapError(Exception):
    """The kit stream map cannot be read."""


# Failures are not cached, so every test that draws fails on a bad kit.
@functools.cache
def kit_layer(name):
    return mimfloor.layer_number(mimfloor.kit_root() / mimfloor.LAYER_FILE, name)


# Only the NET rows are kept, which are the drawn metals.
def read_stream_map(path):
    try:
        text = path.read_text()
    except OSError as error:
        raise KitMapError(f"{path}: {error}") from error

    layers = {}
    for number, line in enumerate(text.splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != 4 or not (fields[2].isdigit() and fields[3].isdigit()):
            raise KitMapError(f"{path}:{number}: cannot parse {line.strip()!r}")
        if "NET" in fields[1].split(","):
            spec = (int(fields[2]), int(fields[3]))
            if layers.setdefault(fields[0], spec) != spec:
                raise KitMapError(f"{path}: {fields[0]} given as both {layers[fields[0]]} and {spec}")
    if not layers:
        raise KitMapError(f"{path}: no NET layers")
    return layers


@functools.cache
def kit_stream_layers():
    return read_stream_map(mimfloor.kit_root() / mimfloor.TECH_DIR / "sg13g2.map")


# ----------------------------------------------------------------------
# Layout builders
# ----------------------------------------------------------------------


def write_gds(path, shapes, top="TOP", extra_cells=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(top)
    for name, box in shapes:
        cell.shapes(layout.layer(*kit_layer(name))).insert(db.DBox(*box))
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
    shapes = [("Activ.drawing", (left, bottom, left + 1.0, bottom + 1.0)),
              ("pSD.drawing",   (left - 0.1, bottom - 0.1, left + 1.1, bottom + 1.1))]
    if contact:
        shapes.append(("Cont.drawing", (left + 0.42, bottom + 0.42, left + 0.58, bottom + 0.58)))
    return shapes


# N+ strip level with the tie, its far end at reach from the tie edge
def axis_strip(reach):
    return [("Activ.drawing", (1.5, 0.25, 1.0 + reach, 0.75))]


# Long N+ strip above the tie. Both far corners sit diagonally from the
# tie corners at 0.995 and 1.005 times a 12-16-20 triangle.
def diagonal_strip(scale):
    across, up = 12.0 * scale, 16.0 * scale
    return [("Activ.drawing", (-across, 1.0 + up - 0.5, 1.0 + across, 1.0 + up))]


def names(found):
    return sorted(violation.rule for violation in found)


# ----------------------------------------------------------------------
# Layer numbers against the kit
# ----------------------------------------------------------------------

RULE_LAYERS = [
    # constant       kit layer
    ("ACTIV",        "Activ.drawing"),
    ("CONT",         "Cont.drawing"),
    ("NSD_BLOCK",    "nSD.block"),
    ("METAL1",       "Metal1.drawing"),
    ("METAL2",       "Metal2.drawing"),
    ("PSD",          "pSD.drawing"),
    ("IND",          "IND.drawing"),
    ("METAL3",       "Metal3.drawing"),
    ("NWELL",        "NWell.drawing"),
    ("PWELL_BLOCK",  "PWell.block"),
    ("METAL4",       "Metal4.drawing"),
    ("METAL5",       "Metal5.drawing"),
    ("TOPMETAL2",    "TopMetal2.drawing"),
]

METALS = [
    # constant       stream map      kit layer
    ("METAL1",       "Metal1",       "Metal1.drawing"),
    ("METAL2",       "Metal2",       "Metal2.drawing"),
    ("METAL3",       "Metal3",       "Metal3.drawing"),
    ("METAL4",       "Metal4",       "Metal4.drawing"),
    ("METAL5",       "Metal5",       "Metal5.drawing"),
    ("TOPMETAL2",    "TopMetal2",    "TopMetal2.drawing"),
]


@pytest.mark.parametrize("constant, kit_name", RULE_LAYERS,
                         ids=[case[0] for case in RULE_LAYERS])
def test_layer_matches_kit(constant, kit_name):
    assert getattr(rules, constant) == kit_layer(kit_name)


@pytest.mark.parametrize("constant, stream_name, kit_name", METALS,
                         ids=[case[0] for case in METALS])
def test_metal_matches_stream_map(constant, stream_name, kit_name):
    stream = kit_stream_layers()
    assert stream_name in stream
    assert stream[stream_name] == kit_layer(kit_name)
    assert getattr(rules, constant) == stream[stream_name]


def test_wide_rules_use_kit_layers():
    expected = {"M1.e": "Metal1.drawing", "M1.f": "Metal1.drawing",
                "M2.e": "Metal2.drawing", "M2.f": "Metal2.drawing",
                "M3.e": "Metal3.drawing", "M3.f": "Metal3.drawing",
                "M4.e": "Metal4.drawing", "M4.f": "Metal4.drawing",
                "M5.e": "Metal5.drawing", "M5.f": "Metal5.drawing",
                "TM2.bR": "TopMetal2.drawing"}
    assert {rule.name: rule.layer for rule in rules.WIDE_RULES} == \
        {name: kit_layer(layer) for name, layer in expected.items()}
    excludes = {rule.name: rule.exclude for rule in rules.WIDE_RULES if rule.exclude}
    assert excludes == {"TM2.bR": kit_layer("IND.drawing")}


# ----------------------------------------------------------------------
# Kit map readers
# ----------------------------------------------------------------------

def test_reader_small_stream_map(tmp_path):
    path = tmp_path / "small.map"
    path.write_text("# Name  Type  Layer  Datatype\n\n"
                    "Metal1  NET,SPNET,PIN   8  0\n"
                    "Metal1  PIN,LEFPIN      8  2\n"
                    "NAME    Metal1/PIN      8  25\n")
    assert read_stream_map(path) == {"Metal1": (8, 0)}


BAD_STREAM_MAPS = [
    # name                 text
    ("empty",              ""),
    ("comments_only",      "# Metal1 NET 8 0\n"),
    ("no_net_rows",        "Metal1  PIN  8  2\n"),
    ("three_fields",       "Metal1  NET  8\n"),
    ("word_layer",         "Metal1  NET  eight  0\n"),
    ("conflicting_twice",  "Metal1  NET  8  0\nMetal1  NET,VIA  4  0\n"),
]


@pytest.mark.parametrize("text", [case[1] for case in BAD_STREAM_MAPS],
                         ids=[case[0] for case in BAD_STREAM_MAPS])
def test_reader_garbled_stream_map(tmp_path, text):
    path = tmp_path / "garbled.map"
    path.write_text(text)
    with pytest.raises(KitMapError):
        read_stream_map(path)


def test_reader_missing_stream_map(tmp_path):
    with pytest.raises(KitMapError):
        read_stream_map(tmp_path / "absent.map")


# ----------------------------------------------------------------------
# Wide-line spacing limits
# ----------------------------------------------------------------------

SPACING_CASES = [
    # name                  layer                width  space   run   expected
    ("m1_at_limit",         "Metal1.drawing",     0.31,  0.22,   2.0, []),
    ("m1_past_limit",       "Metal1.drawing",     0.31,  0.21,   2.0, ["M1.e"]),
    ("m1_not_wide",         "Metal1.drawing",     0.30,  0.21,   2.0, []),
    ("m1_run_at_limit",     "Metal1.drawing",     0.31,  0.21,   1.0, []),
    ("m1_run_past_limit",   "Metal1.drawing",     0.31,  0.21,   1.1, ["M1.e"]),
    ("m1_10um_at_limit",    "Metal1.drawing",    10.1,   0.60,  10.1, []),
    ("m1_10um_past_limit",  "Metal1.drawing",    10.1,   0.59,  10.1, ["M1.f"]),
    ("m1_10um_not_wide",    "Metal1.drawing",    10.0,   0.59,  10.1, []),
    ("m1_10um_run_short",   "Metal1.drawing",    10.1,   0.59,  10.0, []),
    ("m3_10um_at_limit",    "Metal3.drawing",    10.1,   0.60,  10.1, []),
    ("m3_10um_past_limit",  "Metal3.drawing",    10.1,   0.59,  10.1, ["M3.f"]),
    ("m3_10um_not_wide",    "Metal3.drawing",    10.0,   0.59,  10.1, []),
    ("m3_10um_run_short",   "Metal3.drawing",    10.1,   0.59,  10.0, []),
    ("tm2_at_limit",        "TopMetal2.drawing",  5.1,   5.0,   50.1, []),
    ("tm2_past_limit",      "TopMetal2.drawing",  5.1,   4.9,   50.1, ["TM2.bR"]),
    ("tm2_not_wide",        "TopMetal2.drawing",  5.0,   4.9,   50.1, []),
    ("tm2_run_at_limit",    "TopMetal2.drawing",  5.1,   4.9,   50.0, []),
]

for index in (2, 3, 4, 5):
    layer = f"Metal{index}.drawing"
    SPACING_CASES += [
        (f"m{index}_at_limit",       layer, 0.40, 0.24, 2.0, []),
        (f"m{index}_past_limit",     layer, 0.40, 0.23, 2.0, [f"M{index}.e"]),
        (f"m{index}_not_wide",       layer, 0.39, 0.23, 2.0, []),
        (f"m{index}_run_at_limit",   layer, 0.40, 0.23, 1.0, []),
        (f"m{index}_run_past_limit", layer, 0.40, 0.23, 1.1, [f"M{index}.e"]),
    ]

# 10 um rules on the metals that the table above leaves out
for index in (2, 4, 5):
    layer = f"Metal{index}.drawing"
    SPACING_CASES += [
        (f"m{index}_10um_at_limit",   layer, 10.1, 0.60, 10.1, []),
        (f"m{index}_10um_past_limit", layer, 10.1, 0.59, 10.1, [f"M{index}.f"]),
        (f"m{index}_10um_not_wide",   layer, 10.0, 0.59, 10.1, []),
        (f"m{index}_10um_run_short",  layer, 10.1, 0.59, 10.0, []),
    ]


@pytest.mark.parametrize("layer, width, space, run, expected",
                         [case[1:] for case in SPACING_CASES],
                         ids=[case[0] for case in SPACING_CASES])
def test_spacing_limits(tmp_path, layer, width, space, run, expected):
    # TopMetal2 neighbour at the kit minimum width, still narrow
    neighbour = 2.0 if layer == "TopMetal2.drawing" else 0.2
    found = check(tmp_path, line_pair(layer, width, space, run, neighbour))
    assert names(found) == expected


def test_spacing_matches_drawn_gap(tmp_path):
    found = check(tmp_path, line_pair("Metal1.drawing", 0.31, 0.21, 2.0))
    assert len(found) == 1
    assert found[0].value == pytest.approx(0.21, abs=1e-9)
    assert found[0].box == pytest.approx((0.31, 1.0, 0.52, 3.0), abs=1e-9)


# Stepped neighbour, narrower gap first on the lower step and then the upper
@pytest.mark.parametrize("lower, upper", [(0.21, 0.20), (0.20, 0.21)])
def test_spacing_reports_least_gap(tmp_path, lower, upper):
    shapes = [("Metal1.drawing", (0.0, 0.0, 0.31, 6.0)),
              ("Metal1.drawing", (0.31 + lower, 1.0, 0.51 + lower, 2.5)),
              ("Metal1.drawing", (0.31 + upper, 2.5, 0.51 + upper, 4.0))]
    found = check(tmp_path, shapes)
    assert names(found) == ["M1.e"]
    assert found[0].value == pytest.approx(0.20, abs=1e-9)
    assert found[0].box == pytest.approx((0.31, 1.0, 0.52, 4.0), abs=1e-9)


def test_two_wide_lines_report_once(tmp_path):
    found = check(tmp_path, line_pair("Metal2.drawing", 0.40, 0.23, 2.0, neighbour=0.40))
    assert names(found) == ["M2.e"]


def test_partly_wide_neighbour_reports_once(tmp_path):
    shapes = line_pair("Metal2.drawing", 0.40, 0.23, 3.0)
    shapes.append(("Metal2.drawing", (0.63, 2.0, 1.03, 4.0)))
    found = check(tmp_path, shapes)
    assert names(found) == ["M2.e"]
    assert found[0].box == pytest.approx((0.40, 1.0, 0.63, 4.0))


def test_wide_pad_with_stubs_is_clean(tmp_path):
    shapes = [("Metal1.drawing", (0.0, 0.0, 2.0, 2.0)),
              ("Metal1.drawing", (2.0, 0.9, 5.0, 1.1)),
              ("Metal1.drawing", (-3.0, 1.0, 0.0, 1.2))]
    assert check(tmp_path, shapes) == []


def test_inductor_excluded_on_topmetal2(tmp_path):
    shapes = line_pair("TopMetal2.drawing", 5.1, 4.9, 50.1, neighbour=2.0)
    shapes.append(("IND.drawing", (-1.0, -1.0, 5.1, 53.1)))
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
    shapes.append(("NWell.drawing", (1.2, 0.0, 40.0, 20.0)))
    shapes.append(("NWell.drawing", (-20.0, 10.0, 1.2, 20.0)))
    assert check(tmp_path, shapes) == []


# N+ strip out to 30 um, blocked from the given edge to past its end. Active
# under PWell.block is outside the p-well and under nSD.block it is not N+.
@pytest.mark.parametrize("block", ["PWell.block", "nSD.block"])
@pytest.mark.parametrize("edge, expected", [(20.9, []), (21.0, []), (21.2, ["LU.b"])])
def test_latchup_ignores_blocked_area(tmp_path, block, edge, expected):
    shapes = tie() + axis_strip(30.0) + [(block, (edge, -1.0, 40.0, 2.0))]
    found = check(tmp_path, shapes)
    assert names(found) == expected
    if found:
        assert found[0].box == pytest.approx((21.0, 0.25, 21.2, 0.75), abs=0.002)
        assert found[0].value == pytest.approx(20.2, abs=1e-6)


def test_latchup_tie_under_pwell_block(tmp_path):
    shapes = tie() + [("Activ.drawing", (1.5, 0.25, 5.0, 0.75)),
                      ("PWell.block", (-1.0, -1.0, 1.2, 2.0))]
    found = check(tmp_path, shapes)
    assert names(found) == ["LU.b"]
    assert found[0].value is None


# Far corners on a 12-16-20 diagonal from the tie corners, then 1 nm further
# along each axis on the 1 nm grid.
@pytest.mark.parametrize("across, up, expected", [(12.0, 16.0, 0), (12.001, 16.001, 2)])
def test_latchup_diagonal_limit(tmp_path, across, up, expected):
    shapes = tie() + [("Activ.drawing", (-across, 0.5 + up, 1.0 + across, 1.0 + up))]
    found = check(tmp_path, shapes)
    assert names(found) == ["LU.b"] * expected
    for violation in found:
        assert violation.value == pytest.approx(math.hypot(across, up), abs=1e-6)


def test_latchup_needs_contacted_tie(tmp_path):
    found = check(tmp_path, tie(contact=False) + axis_strip(10.0))
    assert names(found) == ["LU.b"]
    assert found[0].value is None


def test_latchup_pplus_is_not_nplus(tmp_path):
    shapes = tie() + [("Activ.drawing", (40.0, 0.0, 41.0, 1.0)),
                      ("pSD.drawing",   (39.9, -0.1, 41.1, 1.1))]
    assert check(tmp_path, shapes) == []


def test_latchup_inside_tie_ring(tmp_path):
    # pSD covers the ring only, so the squares inside it stay N+
    shapes = [("Cont.drawing", (0.42, 0.42, 0.58, 0.58))]
    for box in ((0.0, 0.0, 50.0, 1.0), (0.0, 49.0, 50.0, 50.0),
                (0.0, 0.0, 1.0, 50.0), (49.0, 0.0, 50.0, 50.0)):
        left, bottom, right, top = box
        shapes.append(("Activ.drawing", box))
        shapes.append(("pSD.drawing", (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)))
    shapes.append(("Activ.drawing", (5.0, 5.0, 6.0, 6.0)))
    shapes.append(("Activ.drawing", (24.5, 24.5, 25.5, 25.5)))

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
    path = write_gds(tmp_path / "bad.gds", line_pair("Metal1.drawing", 0.31, 0.21, 2.0))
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
    path = write_gds(tmp_path / "two.gds", line_pair("Metal1.drawing", 0.31, 0.21, 2.0),
                     extra_cells=["SPARE"])
    assert rules.main([str(path)]) == 2
    assert rules.main([str(path), "--cell", "TOP"]) == 1
    assert rules.main([str(path), "--cell", "SPARE"]) == 0
    assert rules.main([str(path), "--cell", "ABSENT"]) == 2


def test_cli_bad_file_among_good(tmp_path):
    path = write_gds(tmp_path / "clean.gds", tie() + axis_strip(19.9))
    assert rules.main([str(path), str(tmp_path / "absent.gds")]) == 2

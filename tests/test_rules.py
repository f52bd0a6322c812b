# ----------------------------------------------------------------------
# test_rules.py  LU.b, wide-line spacing, dummy ring and centroid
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
    ("VIA1",         "Via1.drawing"),
    ("IND",          "IND.drawing"),
    ("VIA2",         "Via2.drawing"),
    ("METAL3",       "Metal3.drawing"),
    ("NWELL",        "NWell.drawing"),
    ("MIM",          "MIM.drawing"),
    ("PWELL_BLOCK",  "PWell.block"),
    ("VIA3",         "Via3.drawing"),
    ("METAL4",       "Metal4.drawing"),
    ("VIA4",         "Via4.drawing"),
    ("METAL5",       "Metal5.drawing"),
    ("TOPVIA1",      "TopVia1.drawing"),
    ("TOPMETAL1",    "TopMetal1.drawing"),
    ("VMIM",         "Vmim.drawing"),
    ("TOPVIA2",      "TopVia2.drawing"),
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


LABEL_LAYERS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2"]


def test_label_layers_match_kit():
    expected = [kit_layer(f"{name}.text") for name in LABEL_LAYERS]
    assert [(layer, rules.LABEL) for layer, _ in rules.LABELLED] == expected
    assert list(rules.LABELLED) == [kit_layer(f"{name}.drawing") for name in LABEL_LAYERS]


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


# ----------------------------------------------------------------------
# MIM array builders
# ----------------------------------------------------------------------

PITCH     = 4.0                         # um, Metal5 plates 0.4 um apart
UNIT_SIDE = 2.4

# bottom-plate nets by grid letter, D for a dummy and . for an empty site
WEIGHTS = {"a": "P1_64_VDD", "A": "P1_64_VSS",
           "b": "P2_32_VDD", "B": "P2_32_VSS",
           "c": "N1_64",     "x": "VSS"}

SWAPPED = {"a": "P2_32_VDD", "A": "P2_32_VSS",
           "b": "P1_64_VDD", "B": "P1_64_VSS"}

# 4 x 2 active units, both groups point-symmetric about the centre
SMALL = ["aAbB",
         "bBaA"]


# Units are (left, bottom, top net, bottom net, width, height) in um, rows
# are listed from the top.
def grid(rows, top="CTOPP", origin=(0.0, 0.0), nets=WEIGHTS):
    units = []
    for row, line in enumerate(rows):
        bottom = origin[1] + (len(rows) - 1 - row) * PITCH
        for column, letter in enumerate(line):
            left = origin[0] + column * PITCH
            if letter == "D":
                units.append((left, bottom, "VSS", "VSS", UNIT_SIDE, UNIT_SIDE))
            elif letter != ".":
                units.append((left, bottom, top, nets[letter], UNIT_SIDE, UNIT_SIDE))
    return units


def ringed(rows):
    width = len(rows[0]) + 2
    return ["D" * width] + [f"D{line}D" for line in rows] + ["D" * width]


def put(rows, column, row, letter):
    rows = list(rows)
    rows[row] = rows[row][:column] + letter + rows[row][column + 1:]
    return rows


# Centre of the unit at a grid site, as the rule messages give it
def site_text(rows, column, row):
    x = column * PITCH + UNIT_SIDE / 2
    y = (len(rows) - 1 - row) * PITCH + UNIT_SIDE / 2
    return f"unit at ({x:.3f}, {y:.3f}) um"


# cmim at the kit's drawn sizes, in nm from the MIM corner
def unit_cell(layout, width, height):
    cell = layout.create_cell(f"CMIM_{width}_{height}")
    shapes = [("MIM.drawing",       (0, 0, width, height)),
              ("Metal5.drawing",    (-600, -600, width + 600, height + 600)),
              ("TopMetal1.drawing", (-60, -60, width + 60, height + 60))]
    for x in (300, width - 720):
        for y in (300, height - 720):
            shapes.append(("Vmim.drawing", (x, y, x + 420, y + 420)))
    for name, box in shapes:
        cell.shapes(layout.layer(*kit_layer(name))).insert(db.Box(*box))
    return cell


# Each unit's plates carry their own labels unless labels is false.
def write_units(path, units, shapes=(), texts=(), labels=True):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("TOP")
    top_label = layout.layer(*kit_layer("TopMetal1.text"))
    bottom_label = layout.layer(*kit_layer("Metal5.text"))

    cells = {}
    for left, bottom, top_net, bottom_net, width, height in units:
        size = (round(width * 1000), round(height * 1000))
        if size not in cells:
            cells[size] = unit_cell(layout, *size)
        x, y = round(left * 1000), round(bottom * 1000)
        top.insert(db.CellInstArray(cells[size].cell_index(), db.Trans(x, y)))
        if labels:
            top.shapes(top_label).insert(db.Text(top_net, db.Trans(x + size[0] // 2, y + size[1] // 2)))
            top.shapes(bottom_label).insert(db.Text(bottom_net, db.Trans(x - 300, y - 300)))

    for name, box in shapes:
        top.shapes(layout.layer(*kit_layer(name))).insert(db.DBox(*box))
    for name, string, x, y in texts:
        top.shapes(layout.layer(*kit_layer(name))).insert(db.DText(string, db.DTrans(x, y)))
    layout.write(str(path))
    return path


def check_units(tmp_path, units, only=("ring", "centroid"), shapes=()):
    notes = []
    path = write_units(tmp_path / "array.gds", units, shapes)
    return rules.check_file(path, only=only, notes=notes), notes


# Point-symmetric pairs of sites in a columns x rows array, handed out in
# site order, so that every letter's centroid is the array centre.
def centred_rows(columns, rows, pairs):
    sites = [(column, row) for row in range(rows) for column in range(columns)]
    sites = [site for site in sites if site < (columns - 1 - site[0], rows - 1 - site[1])]
    letters = [letter for letter, count in pairs for _ in range(count)]
    assert len(letters) == len(sites)
    cells = [["."] * columns for _ in range(rows)]
    for (column, row), letter in zip(sites, letters):
        cells[row][column] = letter
        cells[rows - 1 - row][columns - 1 - column] = letter
    return ["".join(line) for line in cells]


# ----------------------------------------------------------------------
# MIM units and nets
# ----------------------------------------------------------------------

def test_units_read_through_hierarchy(tmp_path):
    path = write_units(tmp_path / "small.gds", grid(ringed(SMALL)))
    layout, cell = rules.load(path)
    capacitors = rules.find_capacitors(layout, cell)
    assert len(capacitors.units) == 24
    assert capacitors.faults == ()
    assert sum(unit.dummy for unit in capacitors.units) == 16
    assert {unit.size for unit in capacitors.units} == {(2400, 2400)}
    assert {(unit.top, unit.bottom) for unit in capacitors.units if not unit.dummy} == \
        {("CTOPP", net) for net in ("P1_64_VDD", "P1_64_VSS", "P2_32_VDD", "P2_32_VSS")}

    arrays = rules.find_arrays(capacitors)
    assert [(array.net, len(array.units)) for array in arrays] == [("CTOPP", 8)]
    assert (arrays[0].pitch_x, arrays[0].pitch_y) == (8000, 8000)   # doubled dbu


# Top plates meet on a TopMetal2 strap through TopVia2, bottom plates come
# down the via stack to a Metal1 label, and a third unit ties its top plate
# to its own bottom plate through TopVia1 into a dummy.
def test_nets_traced_through_stacks(tmp_path):
    units = [(0.0, 0.0, "", "", 2.4, 2.4), (4.0, 0.0, "", "", 2.4, 2.4),
             (8.0, 0.0, "", "", 2.4, 2.4)]
    shapes = [("TopVia2.drawing",   (1.0, 1.0, 1.9, 1.9)),
              ("TopVia2.drawing",   (5.0, 1.0, 5.9, 1.9)),
              ("TopMetal2.drawing", (0.5, 0.5, 6.5, 2.4))]
    for left in (0.0, 4.0):
        shapes += [("Via4.drawing",   (left - 0.5, -0.5, left - 0.3, -0.3)),
                   ("Metal4.drawing", (left - 0.55, -1.5, left - 0.25, -0.25))]
    shapes += [("Metal4.drawing", (-0.55, -1.5, 3.75, -1.2)),
               ("Via3.drawing",   (0.0, -1.45, 0.2, -1.25)),
               ("Metal3.drawing", (-0.1, -1.5, 0.3, -1.2)),
               ("Via2.drawing",   (0.0, -1.45, 0.2, -1.25)),
               ("Metal2.drawing", (-0.1, -1.5, 0.3, -1.2)),
               ("Via1.drawing",   (0.0, -1.45, 0.2, -1.25)),
               ("Metal1.drawing", (-0.1, -1.5, 0.3, -1.2))]
    shapes += [("TopMetal1.drawing", (10.4, 1.0, 11.0, 1.6)),
               ("TopVia1.drawing",   (10.6, 1.1, 10.9, 1.5))]
    texts = [("TopMetal2.text", "CTOPP", 3.0, 1.5),
             ("Metal1.text", "P1_64_VDD", 0.1, -1.35),
             ("Metal5.text", "VSS", 7.7, -0.3)]
    path = write_units(tmp_path / "stack.gds", units, shapes, texts, labels=False)

    layout, cell = rules.load(path)
    capacitors = rules.find_capacitors(layout, cell)
    assert [(unit.top, unit.bottom) for unit in capacitors.units] == \
        [("CTOPP", "P1_64_VDD"), ("CTOPP", "P1_64_VDD"), ("VSS", "VSS")]
    assert [unit.dummy for unit in capacitors.units] == [False, False, True]


# VSS labels inside the unit cell are not top-cell labels and name nothing
def test_unlabelled_unit_is_active(tmp_path):
    path = write_units(tmp_path / "bare.gds", grid(["a"]), labels=False)
    layout = db.Layout()
    layout.read(str(path))
    unit = layout.cell("CMIM_2400_2400")
    for name in ("TopMetal1.text", "Metal5.text"):
        unit.shapes(layout.layer(*kit_layer(name))).insert(db.Text("VSS", db.Trans(1200, 1200)))
    layout.write(str(path))

    layout, cell = rules.load(path)
    capacitors = rules.find_capacitors(layout, cell)
    assert len(capacitors.units) == 1
    assert not capacitors.units[0].dummy
    assert len(rules.find_arrays(capacitors)) == 1


# ----------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------

def test_common_centroid_passes(tmp_path):
    notes = []
    path = write_units(tmp_path / "small.gds", grid(ringed(SMALL)))
    assert rules.check_file(path, notes=notes) == []
    assert notes == ["ring: 1 array (CTOPP), 8 active and 16 dummy units",
                     "centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) 0.000 pitch, limit 0.1"]


# Sites are (column, row from the top) of the 6 x 4 ringed array.
MISSING_DUMMIES = [
    # name      removed   units that miss it
    ("left",    (0, 1),   [((1, 1), "left"), ((1, 2), "top-left")]),
    ("right",   (5, 2),   [((4, 2), "right"), ((4, 1), "bottom-right")]),
    ("top",     (2, 0),   [((2, 1), "top"), ((1, 1), "top-right"), ((3, 1), "top-left")]),
    ("bottom",  (3, 3),   [((3, 2), "bottom"), ((2, 2), "bottom-right"), ((4, 2), "bottom-left")]),
    ("corner",  (5, 0),   [((4, 1), "top-right")]),
]


@pytest.mark.parametrize("removed, expected", [case[1:] for case in MISSING_DUMMIES],
                         ids=[case[0] for case in MISSING_DUMMIES])
def test_ring_missing_dummy(tmp_path, removed, expected):
    rows = put(ringed(SMALL), *removed, ".")
    found, _ = check_units(tmp_path, grid(rows))
    assert names(found) == ["ring"] * len(expected)
    messages = {violation.message for violation in found}
    assert messages == {f"{site_text(rows, *site)} has no {direction} neighbour"
                        for site, direction in expected}


def test_ring_dummy_of_other_size(tmp_path):
    rows = put(ringed(SMALL), 0, 1, ".")
    units = grid(rows) + [(0.2, 2 * PITCH, "VSS", "VSS", 2.0, 2.4)]
    found, _ = check_units(tmp_path, units)
    assert names(found) == ["ring", "ring"]
    other = "2.000 x 2.400 um"
    assert {violation.message for violation in found} == {
        f"{site_text(rows, 1, 1)} has a {other} left neighbour, not 2.400 x 2.400 um",
        f"{site_text(rows, 1, 2)} has a {other} top-left neighbour, not 2.400 x 2.400 um"}


def test_ring_lone_unit_fails(tmp_path):
    rows = ["a"]
    found, _ = check_units(tmp_path, grid(rows), only=("ring",))
    expected = {f"{site_text(rows, 0, 0)} has no {direction} neighbour (no {'x' if across else 'y'} pitch)"
                for direction, across, _ in rules.NEIGHBOURS}
    assert names(found) == ["ring"] * 8
    assert {violation.message for violation in found} == expected


# Steps of 1, 2, 2, 2 and 3 sites give a pitch of two sites, 8 um or 16000
# doubled dbu, found 3 times. A tie of one and two sites goes to one site.
@pytest.mark.parametrize("line, pitch", [("aa.a.a.a..a", 16000), ("aa.a", 8000), ("a.aa", 8000)])
def test_pitch_is_the_commonest_step(tmp_path, line, pitch):
    for rows, axis in (([line], 0), (list(line), 1)):
        path = write_units(tmp_path / "line.gds", grid(rows))
        array, = rules.find_arrays(rules.find_capacitors(*rules.load(path)))
        pitches = (array.pitch_x, array.pitch_y)
        assert pitches[axis] == pitch
        assert pitches[1 - axis] is None


# Two arrays side by side in one ring, each the other's neighbour
def test_ring_shared_between_arrays(tmp_path):
    negative = {"a": "N1_64_VDD", "A": "N1_64_VSS", "b": "N2_32_VDD", "B": "N2_32_VSS"}
    units = grid(["DDDDDDDDDD",
                  "DaAbB....D",
                  "DbBaA....D",
                  "DDDDDDDDDD"])
    units += grid(["..........",
                   ".....aAbB.",
                   ".....bBaA.",
                   ".........."], top="CTOPN", nets=negative)
    found, notes = check_units(tmp_path, units)
    assert found == []
    assert notes[0] == "ring: 2 arrays (CTOPN, CTOPP), 16 active and 24 dummy units"
    assert "centroid: CTOPN worst N1 (N1_64_VDD, N1_64_VSS) 0.000 pitch, limit 0.1" in notes


# ----------------------------------------------------------------------
# Weight centroids
# ----------------------------------------------------------------------

# Ten and nine units of P1 in a 5 x 5 array, centred before one of them
# swaps sites with its P2 neighbour to the right.
TEN = ["aAabb",
       "AbAbb",
       "bbbbb",
       "bbbaA",
       "bbAaA"]

NINE = ["aAbbb",
        "AbAbb",
        "bbabb",
        "bbbaA",
        "bbbAa"]


@pytest.mark.parametrize("rows, expected", [(TEN, []), (NINE, [1 / 9])], ids=["ten", "nine"])
def test_centroid_limit(tmp_path, rows, expected):
    found, notes = check_units(tmp_path, grid(ringed(rows)))
    assert names(found) == ["centroid"] * len(expected)
    assert [violation.value for violation in found] == pytest.approx(expected, abs=1e-6)
    if expected:
        assert found[0].message == \
            "P1 (P1_64_VDD, P1_64_VSS) centroid 0.111 pitch from the CTOPP centre, limit 0.1"
    distance = 0.1 if rows is TEN else 1 / 9
    assert f"centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) {distance:.3f} pitch, limit 0.1" in notes


def test_centroid_centred_before_swap(tmp_path):
    for rows in (TEN, NINE):
        centred = put(put(rows, 1, 1, "A"), 2, 1, "b")
        found, notes = check_units(tmp_path, grid(ringed(centred)))
        assert found == []
        assert notes[-1] == "centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) 0.000 pitch, limit 0.1"


# P1 at 0.1 pitch and P2 at 1/15 pitch, then the same with the names swapped
@pytest.mark.parametrize("nets, worst", [(WEIGHTS, "P1 (P1_64_VDD, P1_64_VSS) 0.100"),
                                         (SWAPPED, "P2 (P2_32_VDD, P2_32_VSS) 0.100")],
                         ids=["worst_first", "worst_last"])
def test_centroid_reports_worst(tmp_path, nets, worst):
    found, notes = check_units(tmp_path, grid(ringed(TEN), nets=nets))
    assert found == []
    assert f"centroid: CTOPP worst {worst} pitch, limit 0.1" in notes


def test_centroid_exemptions_noted(tmp_path):
    rows = ["aAcbB",
            "BbxAa"]
    found, notes = check_units(tmp_path, grid(ringed(rows)))
    assert found == []
    assert notes[1:] == ["centroid: CTOPP 1 active unit on VSS in no weight group, not judged",
                         "centroid: CTOPP N1 (N1_64) has 1 unit, not judged",
                         "centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) 0.000 pitch, limit 0.1"]


def test_centroid_groups_by_step(tmp_path):
    # P1_64 and P1_2 share step 1, so the pair below is judged as one group
    nets = {"a": "P1_64", "b": "P1_2_VSS"}
    rows = ["ab",
            "ba"]
    found, notes = check_units(tmp_path, grid(ringed(rows), nets=nets))
    assert found == []
    assert notes[-1] == "centroid: CTOPP worst P1 (P1_2_VSS, P1_64) 0.000 pitch, limit 0.1"


def test_centroid_arrays_judged_apart(tmp_path):
    units = grid(ringed(SMALL)) + grid(ringed(["aAbB", "abBA"]), top="CTOPN",
                                        origin=(8 * PITCH, 0.0))
    found, notes = check_units(tmp_path, units, only=("centroid",))
    assert names(found) == ["centroid", "centroid"]
    assert all("from the CTOPN centre" in violation.message for violation in found)
    assert "centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) 0.000 pitch, limit 0.1" in notes


def test_full_size_arrays_pass(tmp_path):
    pairs = [("1", 32), ("2", 16), ("3", 8), ("4", 4), ("5", 2), ("6", 1), ("7", 1)]
    rows = ringed(centred_rows(16, 8, pairs))
    weights = {"1": 64, "2": 32, "3": 16, "4": 8, "5": 4, "6": 2, "7": 1}
    units = []
    for index, (top, side) in enumerate((("CTOPP", "P"), ("CTOPN", "N"))):
        nets = {letter: f"{side}{letter}_{weight}" for letter, weight in weights.items()}
        units += grid(rows, top=top, origin=(index * 19 * PITCH, 0.0), nets=nets)
    found, notes = check_units(tmp_path, units)
    assert found == []
    assert notes[0] == "ring: 2 arrays (CTOPN, CTOPP), 256 active and 104 dummy units"


# ----------------------------------------------------------------------
# Rules that cannot run
# ----------------------------------------------------------------------

def test_centroid_without_pitch_fails(tmp_path):
    found, _ = check_units(tmp_path, grid(["a", "A"]), only=("centroid",))
    assert names(found) == ["centroid"]
    assert found[0].message == "cannot judge CTOPP, no x pitch"


def test_centroid_lone_unit_noted(tmp_path):
    found, notes = check_units(tmp_path, grid(["a"]), only=("centroid",))
    assert found == []
    assert notes == ["centroid: CTOPP P1 (P1_64_VDD) has 1 unit, not judged",
                     "centroid: CTOPP has no group of two or more units"]


def test_no_mim_passes(tmp_path):
    notes = []
    path = write_gds(tmp_path / "plain.gds", tie() + axis_strip(10.0))
    assert rules.check_file(path, only=("ring", "centroid"), notes=notes) == []
    assert notes == []


def test_mim_not_rectangle_fails(tmp_path):
    shapes = [("MIM.drawing",    (0.0, 0.0, 2.4, 2.4)),
              ("MIM.drawing",    (0.0, 0.0, 4.8, 1.2)),
              ("Metal5.drawing", (-0.6, -0.6, 5.4, 3.0))]
    found = check(tmp_path, shapes)
    assert names(found) == ["centroid", "ring"]
    for violation in found:
        assert violation.box == pytest.approx((0.0, 0.0, 4.8, 2.4))
        assert violation.message == "cannot judge, MIM shape is not a rectangle"


def test_mim_without_bottom_plate_fails(tmp_path):
    found = check(tmp_path, [("MIM.drawing", (0.0, 0.0, 2.4, 2.4))])
    assert names(found) == ["centroid", "ring"]
    assert all("no Metal5 bottom plate" in violation.message for violation in found)


# LU.b reach of 20 um is 4000 steps of 5 nm and 6666.7 steps of 3 nm
@pytest.mark.parametrize("dbu, message", [(0.005, None), (0.003, "20.0 um is off the 0.003 um grid")])
def test_limits_off_the_grid_refused(tmp_path, capsys, dbu, message):
    layout = db.Layout()
    layout.dbu = dbu
    cell = layout.create_cell("TOP")
    cell.shapes(layout.layer(*kit_layer("Metal1.drawing"))).insert(db.DBox(0.0, 0.0, 1.0, 1.0))
    path = tmp_path / "coarse.gds"
    layout.write(str(path))
    if message is None:
        assert rules.check_file(path) == []
        return
    with pytest.raises(rules.LayoutInputError, match=message):
        rules.check_file(path)
    assert rules.main([str(path)]) == 2
    assert capsys.readouterr().err == f"{path}: error: {message}\n"


def test_unknown_rule_refused(tmp_path):
    path = write_gds(tmp_path / "plain.gds", tie())
    with pytest.raises(ValueError):
        rules.check_file(path, only=("rings",))


# ----------------------------------------------------------------------
# MIM command line
# ----------------------------------------------------------------------

@pytest.mark.parametrize("only", [[], ["--only", "ring"], ["--only", "centroid"]],
                         ids=["all", "ring", "centroid"])
def test_cli_bad_input_with_rules(tmp_path, only):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    assert rules.main([str(tmp_path / "absent.gds")] + only) == 2
    assert rules.main([str(garbled)] + only) == 2


def test_cli_only_ring(tmp_path, capsys):
    rows = put(ringed(SMALL), 0, 0, ".")
    path = write_units(tmp_path / "mixed.gds", grid(rows),
                       line_pair("Metal1.drawing", 0.31, 0.21, 2.0))
    assert rules.main([str(path), "--only", "ring"]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[0] == f"{path}: note: ring: 1 array (CTOPP), 8 active and 15 dummy units"
    assert lines[1].startswith(f"{path}: ring (") and "has no top-left neighbour" in lines[1]
    assert lines[2:] == [f"{path}: 1 violation (ring 1)"]

    assert rules.main([str(path), "--only", "wide"]) == 1
    assert capsys.readouterr().out.splitlines()[-1] == f"{path}: 1 violation (M1.e 1)"

    assert rules.main([str(path), "--only", "centroid", "--only", "latchup"]) == 0
    assert capsys.readouterr().out.splitlines()[-1] == f"{path}: clean"


def test_cli_array_notes(tmp_path, capsys):
    path = write_units(tmp_path / "small.gds", grid(ringed(SMALL)))
    assert rules.main([str(path)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        f"{path}: note: ring: 1 array (CTOPP), 8 active and 16 dummy units",
        f"{path}: note: centroid: CTOPP worst P1 (P1_64_VDD, P1_64_VSS) 0.000 pitch, limit 0.1",
        f"{path}: clean"]


def test_cli_unknown_rule(tmp_path, capsys):
    path = write_gds(tmp_path / "plain.gds", tie())
    with pytest.raises(SystemExit) as exit_info:
        rules.main([str(path), "--only", "rings"])
    assert exit_info.value.code == 2
    assert "invalid choice" in capsys.readouterr().err

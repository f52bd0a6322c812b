# ----------------------------------------------------------------------
# test_cdac.py  capacitor array sizing, netlist and layout
# ----------------------------------------------------------------------
import json
import math
import re
import shutil
import subprocess
import sys
from pathlib import Path

import jinja2
import klayout.db as kdb
import pytest

from suggestsar import budget, spec
from suggestsar.layout import cdac as drawing
from suggestsar.layout import rules
from suggestsar.netlist import render
from suggestsar.sim import ngspice
from suggestsar.sizing import cdac

ROOT = Path(__file__).resolve().parents[1]
SPEC = ROOT / "specs" / "hub_8b.toml"
CASES = ROOT / "tests" / "cases" / "cmim"
FAULT = ROOT / "tests" / "faults" / "ring_removed.patch"
WEIGHTS = (64, 30, 16, 8, 4, 2, 2, 1)
MIM = (36, 0)


@pytest.fixture(scope="module")
def entry():
    loaded = spec.load(SPEC)
    found = budget.budget(loaded, SPEC)
    return cdac.entry(found, found["top_plate"]["c_p_units"])


@pytest.fixture(scope="module")
def drawn(entry, tmp_path_factory):
    folder = tmp_path_factory.mktemp("hub8")
    (folder / "sizes.json").write_text(json.dumps({"sar8_cdac": entry}))
    return drawing.draw_cdac(folder)


def units_of(gds):
    layout = kdb.Layout()
    layout.read(str(gds))
    region = kdb.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*MIM))).merged()
    return [polygon.bbox() for polygon in region.each()]

# ----------------------------------------------------------------------
# Groups and ports
# ----------------------------------------------------------------------


def test_groups_of_hub8():
    groups = cdac.groups(WEIGHTS)
    for side in cdac.SIDES:
        mine = [g for g in groups if g["side"] == side]
        assert sum(g["units"] for g in mine) == 128
        assert len(mine) == 2 * 7 + 2
        for step, weight in enumerate(WEIGHTS[:-1], start=1):
            halves = [g for g in mine if g["step"] == step]
            assert sorted(g["level"] for g in halves) == ["VDD", "VSS"]
            assert [g["units"] for g in halves] == [weight // 2] * 2
        assert [g["port"] for g in mine if g["step"] == 8] == [f"{side}8_1"]
        assert [g["port"] for g in mine if g.get("extra")] == ["VSS"]


@pytest.mark.parametrize("name, side, step, weight, level", [
    ("P1_64_VDD", "P", 1, 64, "VDD"), ("N2_30_VSS", "N", 2, 30, "VSS"), ("P8_1", "P", 8, 1, ""),
    ("N7_2_VDD", "N", 7, 2, "VDD")])
def test_port_names_read_back(name, side, step, weight, level):
    assert cdac.parse_port(name) == {"side": side, "step": step, "weight": weight, "level": level}
    assert cdac.port(side, step, weight, level or None) == name


@pytest.mark.parametrize("name", ["Q1_64_VDD", "P0_64_VDD", "P1_64_VCC", "P1_64_", "p1_64_VDD", "P1", ""])
def test_bad_port_names(name):
    with pytest.raises(cdac.CdacError):
        cdac.parse_port(name)


def test_ports_in_order(entry):
    names = cdac.ports(entry)
    assert names[:3] == ["CTOPP", "CTOPN", "VSS"]
    assert len(names) == 3 + 2 * 15
    assert names[3] == "P1_64_VDD" and names[18] == "N1_64_VDD" and names[-1] == "N8_1"


def test_unequal_sides_refused():
    groups = cdac.groups(WEIGHTS)
    groups[0] = dict(groups[0], units=31)
    with pytest.raises(cdac.CdacError, match="127 and 128"):
        cdac.check_groups(groups)
    groups = cdac.groups(WEIGHTS)
    index = next(k for k, g in enumerate(groups) if g["port"] == "N1_64_VDD")
    groups[index] = dict(groups[index], units=33)
    with pytest.raises(cdac.CdacError, match="128 and 129"):
        cdac.check_groups(groups)


@pytest.mark.parametrize("units", [0, 1.5, -2])
def test_bad_unit_count_refused(units):
    groups = cdac.groups(WEIGHTS)
    groups[2] = dict(groups[2], units=units)
    with pytest.raises(cdac.CdacError, match="P2_30_VDD"):
        cdac.check_groups(groups)


def test_repeated_port_refused():
    groups = cdac.groups(WEIGHTS)
    groups[1] = dict(groups[1], port=groups[0]["port"])
    with pytest.raises(cdac.CdacError, match="twice"):
        cdac.check_groups(groups)


@pytest.mark.parametrize("count, columns, rows", [(128, 16, 8), (32, 8, 4), (2, 2, 1), (7, 7, 1)])
def test_grid(count, columns, rows):
    assert cdac.grid(count) == {"columns": columns, "rows": rows, "ring": 2 * (columns + 2) + 2 * rows}


def test_grid_of_one_refused():
    with pytest.raises(cdac.CdacError):
        cdac.grid(1)

# ----------------------------------------------------------------------
# Unit
# ----------------------------------------------------------------------


def test_entry_names_what_sets_the_unit(entry):
    assert entry["unit"]["side_um"] == 1.145
    assert entry["unit"]["dominates"] == "kit's MIM floor (MIM.f)"
    assert entry["unit"]["sides_um"]["matching"] < 1.145 and entry["unit"]["sides_um"]["kT/C"] < 1.145
    # 1.5 fF/um2 on 1.311025 um2 and 40 aF/um on 4.58 um
    assert entry["corners"]["tt"]["unit_ff"] == pytest.approx(2.149738, rel=1e-6, abs=0)
    assert entry["corners"]["tt"]["array_pf"] == pytest.approx(128 * 2.149738e-3, rel=1e-6, abs=0)
    c_p = float(re.search(r"predicted: ([0-9.]+) units", entry["parasitic_source"]).group(1))
    assert entry["corners"]["tt"]["top_plate_parasitic_ff"] == pytest.approx(c_p * 2.149738, rel=1e-3, abs=0)
    assert entry["grid"] == {"columns": 32, "rows": 4, "ring": 76}
    assert entry["pitch_um"] == 2.905 and entry["pitch_set_by"] == "TM1.b at the ring"


def test_unit_below_the_floor_refused():
    with pytest.raises(drawing.CdacLayoutError, match=r"MIM\.f"):
        drawing.unit_of(1.140, drawing.kit_rules())


def test_unit_at_the_floor_and_its_pitch():
    unit = drawing.unit_of(1.145, drawing.kit_rules())
    assert unit.side == 1145
    assert unit.plate == (-600, -600, 1745, 1745)
    assert unit.pad == (-60, -60, 1205, 1205)
    # TopMetal1 pad 1.265 um plus TM1.b 1.64 um, up to six Metal3 tracks
    assert unit.pitch == 2905 and unit.set_by == "TM1.b at the ring"
    assert unit.rows == 6


def deck(corner, temp):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), undefined=jinja2.StrictUndefined)
    return environment.get_template("unit.sp.j2").render(cap=corner, temp=temp, w=1.145, l=1.145, freq=1e6)


# Kit coefficients: 1.5 fF/um2 (wcs 1.1, bcs 0.9 of it), 40 aF/um of perimeter, TC1 3.6e-6, TC2 2e-9.
@pytest.mark.parametrize("name, corner, temp, factor", [("tt", "typ", 27, 1.0), ("ss", "wcs", 125, 1.1),
                                                        ("ff", "bcs", -40, 0.9)])
def test_unit_by_hand_against_ngspice(entry, tmp_path, name, corner, temp, factor):
    rise = temp - 27
    hand = (factor * 1.5e-15 * 1.145 * 1.145 + 40e-18 * 4 * 1.145) * (1 + 3.6e-6 * rise + 2e-9 * rise ** 2)
    output = ngspice.run(deck(corner, temp), tmp_path, "unit")
    measured = ngspice.measures(output, ["capacitance"])["capacitance"]
    assert measured == pytest.approx(hand, rel=1e-4, abs=0)
    assert entry["corners"][name]["unit_ff"] * 1e-15 == pytest.approx(measured, rel=1e-4, abs=0)

# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------


def test_netlist_units(entry):
    text = render.cdac(entry, "specs/hub_8b.toml")
    assert "m=" not in text
    lines = [line.split() for line in text.splitlines() if line.startswith("X")]
    assert len(lines) == 2 * (128 + 76)
    assert all(fields[3:] == ["cap_cmim", "w=1.145u", "l=1.145u"] for fields in lines)
    assert len({fields[0] for fields in lines}) == len(lines)
    for group in entry["groups"]:
        top = cdac.TOPS[group["side"]]
        found = [f for f in lines if f[1] == top and f[2] == group["port"]]
        assert len(found) == group["units"], group["port"]
    assert sum(1 for f in lines if f[1] == f[2] == "VSS") == 2 * 76


def test_netlist_ports(entry):
    text = render.cdac(entry, "specs/hub_8b.toml")
    header = re.search(r"^\.subckt sar8_cdac (.*?)\n(?!\+)", text, re.S | re.M).group(1)
    assert header.replace("\n+", " ").split() == cdac.ports(entry)
    assert text.rstrip().endswith(".ends sar8_cdac")

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------


def test_every_weight_about_the_centre(entry):
    groups = [g for g in entry["groups"] if g["side"] == "P"]
    nets = drawing.place(groups, 32, 4)
    assert len(nets) == 128
    centre = (16.5, 2.5)
    for step in range(1, 8):
        sites = [site for site, net in nets.items() if cdac.PORT.match(net) and
                 cdac.parse_port(net)["step"] == step]
        assert len(sites) == WEIGHTS[step - 1]
        assert sum(i for i, _ in sites) / len(sites) == centre[0]
        assert sum(j for _, j in sites) / len(sites) == centre[1]
    single = [site for site, net in nets.items() if net in ("P8_1", "VSS")]
    assert len(single) == 2 and single[0][0] + single[1][0] == 33 and single[0][1] + single[1][1] == 5


def test_sides_placed_alike(entry):
    placed = {side: drawing.place([g for g in entry["groups"] if g["side"] == side], 32, 4)
              for side in cdac.SIDES}
    assert placed["P"].keys() == placed["N"].keys()
    for site, net in placed["P"].items():
        assert placed["N"][site] == (net if net == "VSS" else "N" + net[1:])


def test_msb_spread_over_the_radii(entry):
    groups = [g for g in entry["groups"] if g["side"] == "P"]
    nets = drawing.place(groups, 32, 4)

    def mean_square(sites):
        return sum((i - 16.5) ** 2 + (j - 2.5) ** 2 for i, j in sites) / len(sites)

    every = mean_square(nets)
    for prefix in ("P1_", "P2_", "P3_", "P4_", "P5_"):
        sites = [site for site, net in nets.items() if net.startswith(prefix)]
        assert mean_square(sites) == pytest.approx(every, rel=0.04, abs=0)


def test_outer_rows_shared_out_in_proportion(entry):
    # the top plate's TopMetal1 stops short of the ring, so the outer rows carry less wiring
    groups = [g for g in entry["groups"] if g["side"] == "P"]
    nets = drawing.place(groups, 32, 4)
    for prefix, units in (("P1_", 64), ("P2_", 30), ("P3_", 16), ("P4_", 8), ("P5_", 4)):
        sites = [site for site, net in nets.items() if net.startswith(prefix)]
        outer = sum(1 for _, j in sites if j in (1, 4))
        assert len(sites) == units and abs(outer - units / 2) <= 2, prefix


@pytest.mark.parametrize("pair, expected", [(((2, 2), (31, 3)), 0), (((2, 1), (31, 4)), 1),
                                            (((1, 2), (32, 3)), 2), (((1, 1), (32, 4)), 3)])
def test_edge_classes(pair, expected):
    assert drawing._edge(pair, 32, 4) == expected


def test_shares_by_largest_remainder_in_either_order():
    classes = {0: 30, 1: 30, 2: 2, 3: 2}
    # 7.03, 7.03, 0.47 and 0.47 pairs: the one left over goes to the first of the larger remainders
    assert drawing._shares(15, classes) == {0: 7, 1: 7, 2: 1, 3: 0}
    assert drawing._shares(15, dict(reversed(list(classes.items())))) == {0: 7, 1: 7, 2: 1, 3: 0}
    # a single pair between equal classes goes inside
    assert drawing._shares(1, {1: 30, 0: 30}) == {0: 1, 1: 0}
    assert drawing._shares(1, {1: 31, 0: 30}) == {0: 0, 1: 1}


def test_halves_that_cannot_pair_refused(entry):
    groups = [dict(g) for g in entry["groups"] if g["side"] == "P"]
    groups[0]["units"] = 31
    with pytest.raises(drawing.CdacLayoutError, match="step 1"):
        drawing.place(groups, 32, 4)


def test_units_off_the_grid_refused(entry):
    groups = [dict(g) for g in entry["groups"] if g["side"] == "P"]
    groups[0]["units"] = groups[1]["units"] = 16
    with pytest.raises(drawing.CdacLayoutError, match="96 units"):
        drawing.place(groups, 32, 4)

# ----------------------------------------------------------------------
# Layout
# ----------------------------------------------------------------------


def test_layout_units_and_mirror(drawn):
    boxes = units_of(drawn)
    assert len(boxes) == 2 * (128 + 76)
    assert {(box.width(), box.height()) for box in boxes} == {(1145, 1145)}
    layout = kdb.Layout()
    layout.read(str(drawn))
    # doubled coordinates, because the pitch and the side are odd in nm
    frame = layout.top_cell().bbox()
    doubled = {(box.left + box.right, box.bottom + box.top) for box in boxes}
    assert {(2 * (frame.left + frame.right) - x, y) for x, y in doubled} == doubled


def test_layout_passes_own_rules(drawn):
    assert rules.check_file(drawn) == []


def test_layout_pins_and_lef(drawn, entry):
    lef = drawn.with_suffix(".lef").read_text()
    for name in cdac.ports(entry):
        assert f"PIN {name}\n" in lef
    assert drawn.with_suffix(".png").is_file()


def test_ring_fault_caught_by_the_ring_rule(tmp_path, entry):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "src", copy / "src")
    subprocess.run(["patch", "-p1", "-s", "-i", str(FAULT)], cwd=copy, check=True)
    design = copy / "build" / "hub8"
    design.mkdir(parents=True)
    (design / "sizes.json").write_text(json.dumps({"sar8_cdac": entry}))
    env = {"PYTHONPATH": str(copy / "src"), "PDK_ROOT": str(ngspice.kit_root().parent), "PATH": "/usr/bin:/bin"}
    subprocess.run([sys.executable, "-m", "suggestsar.layout.cdac", str(design)], cwd=copy, env=env,
                   check=True, capture_output=True)
    ring = subprocess.run([sys.executable, "-m", "suggestsar.layout.rules", "--only", "ring",
                           str(design / "sar8_cdac.gds")], cwd=copy, env=env, capture_output=True, text=True)
    assert ring.returncode == 1
    assert "has no left neighbour" in ring.stdout
    assert len(units_of(design / "sar8_cdac.gds")) == 2 * 128


def test_missing_entry_refused(tmp_path):
    (tmp_path / "sizes.json").write_text(json.dumps({"sar8_comp": {}}))
    assert drawing.main([str(tmp_path)]) == 2


def test_garbled_sizes_refused(tmp_path):
    (tmp_path / "sizes.json").write_text("{not json")
    assert drawing.main([str(tmp_path)]) == 2
    assert drawing.main([str(tmp_path / "absent")]) == 2


def test_size_prints_the_pitch_and_c_p(entry):
    from suggestsar.cli import cdac_table
    lines = cdac_table(entry)
    assert "sar8_cdac unit 1.145 um square, set by the kit's MIM floor (MIM.f)" in lines[1]
    assert "  pitch 2.905 um set by TM1.b at the ring" in lines
    assert any(line.startswith("  top-plate parasitic predicted: ") for line in lines)
    assert len([line for line in lines if line.split()[:1] in (["tt"], ["ss"], ["ff"])]) == 3


@pytest.mark.parametrize("text, found", [
    (".subckt sar8_cdac CTOPP CTOPN\n+ VSS P8_1\n.ends\n", ["CTOPP", "CTOPN", "VSS", "P8_1"]),
    ("* arrays\n.SUBCKT sar8_cdac VSS CTOPP\n.ends\n", ["VSS", "CTOPP"]),
])
def test_subckt_ports_in_their_own_order(text, found):
    assert cdac.subckt_ports(text) == found


def test_netlist_without_the_arrays_refused():
    with pytest.raises(cdac.CdacError, match="no subcircuit sar8_cdac"):
        cdac.subckt_ports(".subckt sar8_comp VDD VSS\n.ends\n")

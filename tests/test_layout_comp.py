# ----------------------------------------------------------------------
# test_layout_comp.py  comparator layout generator
# ----------------------------------------------------------------------
import json
import re
import shutil
from collections import Counter
from pathlib import Path

import klayout.db as kdb
import pytest

from suggestsar.layout import comp, mimfloor, tech
from suggestsar.netlist import render

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

METALS = {8: "Metal1", 10: "Metal2", 30: "Metal3", 50: "Metal4", 67: "Metal5"}
ACTIV, POLY, PSD, NWELL = (1, 0), (5, 0), (14, 0), (31, 0)


def devices_of(sizes_file: Path) -> dict:
    return json.loads(sizes_file.read_text())["sar8_comp"]["devices"]


def schematic(devices: dict) -> list[dict]:
    """Transistors of the rendered template: name, nets, model and sizes."""
    found = []
    for line in render.comparator(devices, "test").splitlines():
        if not line.startswith("X"):
            continue
        name, drain, gate, source, bulk, model, *params = line.split()
        values = dict(param.split("=") for param in params)
        found.append({"name": name[1:], "drain": drain, "gate": gate, "source": source, "bulk": bulk,
                      "kind": model.split("_")[-1], "w": float(values["w"].rstrip("u")),
                      "l": float(values["l"].rstrip("u")), "ng": int(values["ng"])})
    return found


def drawn(design_dir: Path, sizes_file: Path) -> kdb.Layout:
    design_dir.mkdir(parents=True, exist_ok=True)
    shutil.copy(sizes_file, design_dir / "sizes.json")
    gds = comp.draw_comp(design_dir)
    assert (design_dir / "sar8_comp.png").stat().st_size > 0
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout


def region(layout: kdb.Layout, number: tuple, recursive: bool = True) -> kdb.Region:
    index = layout.find_layer(*number)
    if index is None:
        return kdb.Region()
    top = layout.top_cell()
    return kdb.Region(top.begin_shapes_rec(index)) if recursive else kdb.Region(top.shapes(index))


def transistors(layout: kdb.Layout) -> list[dict]:
    """Kind, width, length, gate count and Activ box of every transistor PCell placed."""
    found = []
    top = layout.top_cell()
    for instance in top.each_inst():
        cell = layout.cell(instance.cell_index)
        kind = re.sub(r"\$\d+$", "", cell.name)
        if kind not in ("nmos", "pmos"):
            continue
        gates = list(kdb.Region(cell.begin_shapes_rec(layout.find_layer(*POLY))).merged().each())
        activ = kdb.Region(cell.begin_shapes_rec(layout.find_layer(*ACTIV))).merged().bbox()
        found.append({"kind": kind, "ng": len(gates), "l": gates[0].bbox().width() / 1000,
                      "w": len(gates) * activ.height() / 1000,
                      "box": activ.transformed(instance.trans)})
    return found


def ring_hole(ring: kdb.Region) -> kdb.Region:
    """Inside of the largest closed ring in a region."""
    polygons = [polygon for polygon in ring.merged().each() if polygon.holes() > 0]
    assert polygons, "no closed ring"
    largest = max(polygons, key=lambda polygon: polygon.bbox().area())
    return kdb.Region(kdb.Polygon(list(largest.each_point_hole(0))))


def size_key(kind: str, w: float, l: float, ng: int) -> tuple:
    return kind, round(w, 2), round(l, 3), ng


SIZE_SETS = [ROOT / "designs" / "hub8" / "sizes.json", CASES / "layout_wide.json", CASES / "layout_long.json"]


@pytest.fixture(scope="module", params=SIZE_SETS, ids=lambda path: path.parent.name if path.name == "sizes.json" else path.stem)
def case(request, tmp_path_factory):
    folder = tmp_path_factory.mktemp("comp")
    return devices_of(request.param), drawn(folder, request.param)

# ----------------------------------------------------------------------
# Technology
# ----------------------------------------------------------------------


def test_routing_grids_at_kit_pitches():
    grids = tech.routing_grids()
    assert list(grids) == ["Metal1_Metal2", "Metal2_Metal3", "Metal3_Metal4", "Metal4_Metal5"]
    assert grids["Metal1_Metal2"][1, 1].tolist() == [420, 480]
    assert grids["Metal2_Metal3"][1, 1].tolist() == [420, 480]
    assert grids["Metal4_Metal5"][2, 1].tolist() == [840, 480]


def test_template_reads_pcell():
    params = tech.mos_params("nmos", 8, 0.13, 4)
    assert params["w"] == "8.000u" and params["ng"] == 4
    pins = tech.NMOS.pins(params)
    assert sum(name.startswith("M1_") for name in pins) == 5
    assert sum(name.startswith("G_") for name in pins) == 4

# ----------------------------------------------------------------------
# Floorplan against the template
# ----------------------------------------------------------------------


def test_floorplan_matches_template():
    devices = devices_of(SIZE_SETS[0])
    placed = {device.name: device for plan in comp.FLOORPLAN for _, left, right in plan.columns
              for device in (left, right) if device is not None}
    netlist = {entry["name"]: entry for entry in schematic(devices)}
    assert set(placed) == set(netlist)
    for name, device in placed.items():
        entry = netlist[name]
        assert device.gate == entry["gate"], name
        assert {device.source, device.drain} == {entry["source"], entry["drain"]}, name
        assert devices[device.role]["kind"] == entry["kind"], name

# ----------------------------------------------------------------------
# Drawn layouts
# ----------------------------------------------------------------------


def test_ports_labelled_on_metal(case):
    _, layout = case
    top = layout.top_cell()
    labels = {}
    for number in METALS:
        index = layout.find_layer(number, 25)
        if index is None:
            continue
        for shape in top.shapes(index).each():
            if shape.is_text():
                labels[shape.text_string] = (number, shape.text_pos)
    assert set(comp.PORTS) <= set(labels)
    for port in comp.PORTS:
        number, position = labels[port]
        spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        for datatype in (0, 2):
            assert not spot.inside(region(layout, (number, datatype), recursive=False)).is_empty(), (port, datatype)


INNER_NETS = ("rp", "rn", "dp", "dn", "an", "ap", "sr", "rb", "tail")


def test_inner_nets_labelled_on_metal3(case):
    _, layout = case
    top = layout.top_cell()
    names = Counter()
    for number in METALS:
        index = layout.find_layer(number, 25)
        if index is not None:
            names.update(shape.text_string for shape in top.shapes(index).each() if shape.is_text())
    assert [name for name, count in names.items() if count > 1] == []
    metal3 = region(layout, (30, 0))
    inner = {shape.text_string: shape.text_pos for shape in top.shapes(layout.find_layer(30, 25)).each()
             if shape.text_string in INNER_NETS}
    assert set(inner) == set(INNER_NETS)
    for net, position in inner.items():
        spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
        assert not spot.interacting(metal3).is_empty(), net

def test_supplies_labelled_on_rings(case):
    _, layout = case
    top = layout.top_cell()
    rings = {"VSS": region(layout, ACTIV) & region(layout, PSD) - region(layout, NWELL),
             "VDD": region(layout, ACTIV) & region(layout, NWELL) - region(layout, PSD)}
    found = set()
    for shape in top.shapes(layout.find_layer(8, 25)).each():
        if shape.text_string in rings:
            position = shape.text_pos
            spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            assert not spot.inside(rings[shape.text_string]).is_empty(), shape.text_string
            found.add(shape.text_string)
    assert found == set(rings)


def test_guard_rings_enclose_devices(case):
    _, layout = case
    substrate = ring_hole(region(layout, ACTIV) & region(layout, PSD) - region(layout, NWELL))
    well = ring_hole(region(layout, ACTIV) & region(layout, NWELL) - region(layout, PSD))
    found = transistors(layout)
    assert found
    for device in found:
        box = kdb.Region(device["box"])
        assert (box - substrate).is_empty(), device
        if device["kind"] == "pmos":
            assert (box - well).is_empty(), device
        else:
            assert (box & well).is_empty(), device


def halved() -> set[str]:
    return {device.name for plan in comp.FLOORPLAN for _, left, right in plan.columns
            for device in (left, right) if device is not None and device.half}


def test_devices_match_sizes(case):
    devices, layout = case
    expected = Counter()
    for entry in schematic(devices):
        if entry["name"] in halved():
            ng = entry["ng"] // 2 if entry["ng"] % 2 == 0 else entry["ng"]
            expected[size_key(entry["kind"], entry["w"] / 2, entry["l"], ng)] += 2
        else:
            expected[size_key(entry["kind"], entry["w"], entry["l"], entry["ng"])] += 1
    found = transistors(layout)
    assert len(found) == sum(expected.values())
    drawn_sizes = Counter(size_key(device["kind"], device["w"], device["l"], device["ng"]) for device in found)
    for key, count in expected.items():
        near = [other for other in drawn_sizes if other[0] == key[0] and other[2:] == key[2:]
                and abs(other[1] - key[1]) <= 0.01 * key[1]]
        assert sum(drawn_sizes[other] for other in near) == count, key


def test_total_width_per_length(case):
    devices, layout = case
    wanted, drawn_width = Counter(), Counter()
    for entry in schematic(devices):
        wanted[entry["kind"], round(entry["l"], 3)] += entry["w"]
    for device in transistors(layout):
        drawn_width[device["kind"], round(device["l"], 3)] += device["w"]
    assert set(wanted) == set(drawn_width)
    for key, width in wanted.items():
        assert drawn_width[key] == pytest.approx(width, rel=0.01), key


def test_input_pair_common_centroid(case):
    devices, layout = case
    size = devices["input"]
    ng = int(size["ng"])
    halves = [device["box"] for device in transistors(layout)
              if device["kind"] == "nmos" and device["ng"] == (ng // 2 if ng % 2 == 0 else ng)
              and round(device["l"], 3) == round(size["l_um"], 3)
              and device["w"] == pytest.approx(size["w_um"] / 2, rel=0.01)]
    row = Counter(box.bottom for box in halves).most_common(1)[0][0]
    placed = sorted((box for box in halves if box.bottom == row), key=lambda box: box.left)
    assert len(placed) == 4
    outer, inner = (placed[0], placed[3]), (placed[1], placed[2])
    assert outer[0].center().x + outer[1].center().x == 0
    assert inner[0].center().x + inner[1].center().x == 0


@pytest.mark.parametrize("sizes_file", SIZE_SETS, ids=lambda path: path.parent.name if path.name == "sizes.json" else path.stem)
def test_pair_drains_wired_alike(sizes_file):
    dsn, _ = comp.build(devices_of(sizes_file))
    wires = {"dp": [], "dn": []}
    for rect in dsn.rects.values():
        if rect.netname in wires:
            (x0, y0), (x1, y1) = rect.xy.tolist()
            wires[rect.netname].append((rect.layer[0], abs(x1 - x0), abs(y1 - y0)))
    assert wires["dp"]
    assert sorted(wires["dp"]) == sorted(wires["dn"])


def test_signal_pins_reach_edge(case):
    _, layout = case
    top = layout.top_cell()
    edge = top.bbox()
    reached = set()
    for number in (10, 30):
        pins = region(layout, (number, 2), recursive=False)
        for shape in top.shapes(layout.find_layer(number, 25)).each():
            position = shape.text_pos
            spot = kdb.Region(kdb.Box(position.x - 1, position.y - 1, position.x + 1, position.y + 1))
            for pin in pins.interacting(spot).each():
                box = pin.bbox()
                if box.left == edge.left or box.right == edge.right or box.bottom == edge.bottom or box.top == edge.top:
                    reached.add(shape.text_string)
    assert reached == set(comp.PORTS) - {"VDD", "VSS"}


def test_devices_mirrored(case):
    _, layout = case
    boxes = [device["box"] for device in transistors(layout)]
    corners = {(box.left, box.bottom, box.right, box.top) for box in boxes}
    lonely = [box for box in boxes if (-box.right, box.bottom, -box.left, box.top) not in corners]
    # the tail sits on the axis and the ready inverter on one side only
    assert len(lonely) <= 3, lonely

# ----------------------------------------------------------------------
# Sizes that cannot be drawn
# ----------------------------------------------------------------------


def test_rejects_missing_role(tmp_path):
    sizes = json.loads(SIZE_SETS[0].read_text())
    del sizes["sar8_comp"]["devices"]["buffer_p"]
    (tmp_path / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match="buffer_p"):
        comp.draw_comp(tmp_path)


def test_rejects_split_fingers(tmp_path):
    sizes = json.loads(SIZE_SETS[0].read_text())
    sizes["sar8_comp"]["devices"]["input"].update(w_um=0.3, ng=8)
    (tmp_path / "sizes.json").write_text(json.dumps(sizes))
    with pytest.raises(ValueError, match="0.15"):
        comp.draw_comp(tmp_path)


# ----------------------------------------------------------------------
# layer numbers against the kit's layer file
# ----------------------------------------------------------------------
KIT_NAMES = ([(name, "drawing") for name in tech.LAYERS]
             + [(name, purpose) for name in tech.METALS for purpose in ("pin", "text")])


@pytest.mark.parametrize("name, purpose", KIT_NAMES,
                         ids=[f"{name}.{purpose}" for name, purpose in KIT_NAMES])
def test_tech_layer_matches_kit(name, purpose):
    kit = mimfloor.layer_number(mimfloor.kit_root() / mimfloor.LAYER_FILE, f"{name}.{purpose}")
    assert (tech.LAYERS[name], tech.PURPOSES[purpose]) == kit

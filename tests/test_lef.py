# ----------------------------------------------------------------------
# test_lef.py  LEF abstract of the comparator
# ----------------------------------------------------------------------
import re
import shutil
from pathlib import Path

import klayout.db as kdb
import pytest

from suggestsar.layout import comp, lef, tech

ROOT = Path(__file__).resolve().parents[1]
SIZES = ROOT / "designs" / "hub8" / "sizes.json"


@pytest.fixture(scope="module")
def drawn(tmp_path_factory):
    folder = tmp_path_factory.mktemp("lef")
    shutil.copy(SIZES, folder / "sizes.json")
    gds = comp.draw_comp(folder)
    layout = kdb.Layout()
    layout.read(str(gds))
    return layout, (folder / "sar8_comp.lef").read_text()


def macro_body(text: str) -> str:
    match = re.search(r"(?s)MACRO sar8_comp\n(.*)END sar8_comp", text)
    assert match
    return match.group(1)


def test_class_and_size_match_gds(drawn):
    layout, text = drawn
    body = macro_body(text)
    box = layout.top_cell().dbbox()
    assert re.search(r"CLASS BLOCK ;", body)
    width, height = map(float, re.search(r"SIZE (\S+) BY (\S+) ;", body).groups())
    assert (width, height) == (pytest.approx(box.width()), pytest.approx(box.height()))
    left, bottom = map(float, re.search(r"ORIGIN (\S+) (\S+) ;", body).groups())
    assert (-left, -bottom) == (pytest.approx(box.left), pytest.approx(box.bottom))


def test_every_port_has_direction_and_shape(drawn):
    _, text = drawn
    pins = dict(re.findall(r"(?s)  PIN (\S+)\n(.*?)  END \1", macro_body(text)))
    assert set(pins) == set(comp.PORTS)
    for name, (direction, use) in comp.PIN_USE.items():
        assert f"DIRECTION {direction} ;" in pins[name], name
        assert f"USE {use} ;" in pins[name], name
        assert re.search(r"LAYER Metal\d ;\s+RECT", pins[name]), name
    assert "LAYER Metal1 ;" in pins["VDD"] and "LAYER Metal1 ;" in pins["VSS"]


def test_one_obstruction_per_used_metal(drawn):
    layout, text = drawn
    obstruction = re.search(r"(?s)\n  OBS\n(.*?)\n  END\n", macro_body(text)).group(1)
    layers = re.findall(r"LAYER (\S+) ;", obstruction)
    top = layout.top_cell()
    used = [metal for metal in lef.USED_METALS
            if (index := layout.find_layer(tech.LAYERS[metal], 0)) is not None
            and not kdb.Region(top.begin_shapes_rec(index)).is_empty()]
    assert layers == used


def test_pins_and_obstructions_cover_metal(drawn):
    layout, text = drawn
    top = layout.top_cell()
    covered = {}
    layer = None
    for line in macro_body(text).splitlines():
        if match := re.match(r"\s*LAYER (\S+) ;", line):
            layer = match.group(1)
        elif match := re.match(r"\s*RECT (\S+) (\S+) (\S+) (\S+) ;", line):
            box = kdb.DBox(*map(float, match.groups())).to_itype(tech.DBU)
            covered.setdefault(layer, kdb.Region()).insert(box)
    for metal, region in covered.items():
        drawn_metal = kdb.Region(top.begin_shapes_rec(layout.find_layer(tech.LAYERS[metal], 0)))
        assert (drawn_metal - region).is_empty(), metal
        assert (region - drawn_metal).is_empty(), metal

# ----------------------------------------------------------------------
# lef.py  LEF abstract of a drawn block
# ----------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb

from suggestsar.layout import tech

USED_METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1", "TopMetal2")


def _um(value: int) -> str:
    return f"{value * tech.DBU:.3f}"


def _rect(box: kdb.Box) -> str:
    return f"RECT {_um(box.left)} {_um(box.bottom)} {_um(box.right)} {_um(box.top)} ;"


def _boxes(region: kdb.Region) -> list[kdb.Box]:
    """Rectangles that tile a Manhattan region."""
    tiles = region.merged().decompose_trapezoids_to_region(kdb.Polygon.TD_htrapezoids)
    return sorted((polygon.bbox() for polygon in tiles.each()), key=lambda box: (box.bottom, box.left))


def ports(layout: kdb.Layout) -> dict[str, dict[str, kdb.Region]]:
    """Pin shapes of every label in the top cell, per metal.

    A supply pin takes the whole Metal1 shape it sits on, so that its ring is
    the port.
    """
    top = layout.top_cell()
    found = {}
    for metal in USED_METALS:
        label = layout.find_layer(tech.LAYERS[metal], tech.PURPOSES["text"])
        pin = layout.find_layer(tech.LAYERS[metal], tech.PURPOSES["pin"])
        if label is None or pin is None:
            continue
        pins = kdb.Region(top.shapes(pin))
        for shape in top.shapes(label).each():
            if not shape.is_text():
                continue
            spot = kdb.Region(kdb.Box(shape.text_pos.x - 1, shape.text_pos.y - 1,
                                      shape.text_pos.x + 1, shape.text_pos.y + 1))
            found.setdefault(shape.text_string, {}).setdefault(metal, kdb.Region())
            found[shape.text_string][metal] += pins.interacting(spot)
    return found


def abstract(layout: kdb.Layout, pins: dict[str, tuple[str, str]], supply_layer: str = "Metal1") -> str:
    """LEF text of the top cell; pins maps a port to its DIRECTION and USE."""
    top = layout.top_cell()
    bbox = top.bbox()
    shapes = ports(layout)
    missing = [name for name in pins if name not in shapes]
    if missing:
        raise ValueError(f"{top.name} has no pin shape for {', '.join(missing)}")

    metal = {}
    for name in USED_METALS:
        index = layout.find_layer(tech.LAYERS[name], tech.PURPOSES["drawing"])
        if index is not None:
            region = kdb.Region(top.begin_shapes_rec(index)).merged()
            if not region.is_empty():
                metal[name] = region

    # supply ports grow to the ring they label
    for name, (_, use) in pins.items():
        if use in ("POWER", "GROUND") and supply_layer in metal:
            shapes[name][supply_layer] = metal[supply_layer].interacting(shapes[name][supply_layer])

    lines = ["VERSION 5.8 ;", 'BUSBITCHARS "[]" ;', 'DIVIDERCHAR "/" ;', "",
             f"MACRO {top.name}",
             "  CLASS BLOCK ;",
             f"  ORIGIN {_um(-bbox.left)} {_um(-bbox.bottom)} ;",
             f"  FOREIGN {top.name} 0 0 ;",
             f"  SIZE {_um(bbox.width())} BY {_um(bbox.height())} ;",
             "  SYMMETRY X Y ;"]

    # pins
    for name, (direction, use) in pins.items():
        lines += [f"  PIN {name}", f"    DIRECTION {direction} ;", f"    USE {use} ;", "    PORT"]
        for layer, region in shapes[name].items():
            if region.is_empty():
                continue
            lines.append(f"      LAYER {layer} ;")
            lines += [f"        {_rect(box)}" for box in _boxes(region)]
        lines += ["    END", f"  END {name}"]

    # obstructions, every metal not in a port
    lines.append("  OBS")
    for layer, region in metal.items():
        rest = region.dup()
        for found in shapes.values():
            rest -= found.get(layer, kdb.Region())
        if rest.is_empty():
            continue
        lines.append(f"    LAYER {layer} ;")
        lines += [f"      {_rect(box)}" for box in _boxes(rest)]
    lines += ["  END", f"END {top.name}", "", "END LIBRARY", ""]
    return "\n".join(lines)


def write_lef(gds: Path, lef: Path, pins: dict[str, tuple[str, str]], supply_layer: str = "Metal1") -> Path:
    """Abstract of the GDS top cell, written next to it."""
    layout = kdb.Layout()
    layout.read(str(gds))
    text = abstract(layout, pins, supply_layer)
    lef = Path(lef)
    partial = lef.with_name(f".{lef.name}.part")
    partial.write_text(text)
    os.replace(partial, lef)
    return lef

# ----------------------------------------------------------------------
# writer.py  laygo2 designs to GDS through klayout.db
# ----------------------------------------------------------------------
from __future__ import annotations

import os
from pathlib import Path

import klayout.db as kdb
import laygo2.object.physical as physical
import numpy as np

from suggestsar.layout import tech

TRANSFORMS = {
    "R0":   kdb.Trans.R0,
    "R90":  kdb.Trans.R90,
    "R180": kdb.Trans.R180,
    "R270": kdb.Trans.R270,
    "MX":   kdb.Trans.M0,
    "MY":   kdb.Trans.M90,
    "MXY":  kdb.Trans.M45,
}

TEXT_SIZE = 100


def layer(layout: kdb.Layout, name: str, purpose: str = "drawing") -> int:
    return layout.layer(tech.LAYERS[name], tech.PURPOSES[purpose])


def _trans(xy, transform: str) -> kdb.Trans:
    return kdb.Trans(int(xy[0]), int(xy[1])) * kdb.Trans(TRANSFORMS[transform])


def _box(xy) -> kdb.Box:
    (x0, y0), (x1, y1) = np.asarray(xy, dtype=int).tolist()
    return kdb.Box(min(x0, x1), min(y0, y1), max(x0, x1), max(y0, y1))


class Writer:
    """Draws laygo2 objects into one klayout cell, flattening virtual instances."""

    def __init__(self, name: str):
        tech.load_library()
        self.layout = kdb.Layout()
        self.layout.dbu = tech.DBU
        self.layout.technology_name = "sg13g2"
        self.cell = self.layout.create_cell(name)
        self._variants = {}

    def shapes(self, name: str, purpose: str = "drawing") -> kdb.Shapes:
        return self.cell.shapes(layer(self.layout, name, purpose))

    def add(self, item, trans: kdb.Trans = kdb.Trans()) -> None:
        if isinstance(item, physical.VirtualInstance):
            inner = trans * _trans(item.xy, item.transform)
            for element in item.native_elements.values():
                self.add(element, inner)
        elif isinstance(item, physical.Instance):
            self._instance(item, trans)
        elif isinstance(item, physical.Pin):
            self._pin(item, trans)
        elif isinstance(item, physical.Rect):
            box = _box(item.xy).enlarged(int(item.hextension), int(item.vextension))
            self.shapes(item.layer[0], item.layer[1]).insert(box.transformed(trans))
        elif isinstance(item, physical.Text):
            position = trans * kdb.Trans(int(item.xy[0]), int(item.xy[1]))
            self.shapes(item.layer[0], "text").insert(kdb.Text(item.text, position))
        else:
            raise TypeError(f"cannot write {type(item).__name__}")

    def add_design(self, design) -> None:
        for _, item in design.items():
            self.add(item)

    def _instance(self, item: physical.Instance, trans: kdb.Trans) -> None:
        if item.libname != tech.LIBRARY:
            raise ValueError(f"instance {item.name} of {item.libname}/{item.cellname} is no kit PCell")
        params = item.params["pcell"]
        key = (item.cellname, tuple(sorted(params.items())))
        if key not in self._variants:
            self._variants[key] = self.layout.create_cell(item.cellname, tech.LIBRARY, dict(params)).cell_index()
        placed = trans * _trans(item.xy, item.transform)
        self.cell.insert(kdb.CellInstArray(self._variants[key], placed))

    def _pin(self, item: physical.Pin, trans: kdb.Trans) -> None:
        metal = item.layer[0]
        box = _box(item.xy).transformed(trans)
        self.shapes(metal).insert(box)
        self.shapes(metal, "pin").insert(box)
        text = kdb.Text(item.netname, kdb.Trans(box.center().x, box.center().y))
        text.size = TEXT_SIZE
        self.shapes(metal, "text").insert(text)

    # ------------------------------------------------------------------
    # Shapes laygo2 has no object for
    # ------------------------------------------------------------------

    def guard_ring(self, inner: kdb.Box, kind: str) -> kdb.Box:
        """Contacted tap ring outside inner; returns its outer edge.

        kind is "ptap" (p+ substrate ring) or "ntap" (n+ well ring, drawn
        inside an NWell that covers the whole ring and what it encloses).
        """
        width = tech.RULES["tap"]
        outer = inner.enlarged(width, width)
        ring = kdb.Region(outer) - kdb.Region(inner)
        self.shapes("Activ").insert(ring)
        self.shapes("Metal1").insert(ring)
        if kind == "ptap":
            margin = tech.RULES["psd_pactiv_sub"]
            self.shapes("pSD").insert(kdb.Region(outer.enlarged(margin, margin)) - kdb.Region(inner.enlarged(-margin, -margin)))
        elif kind == "ntap":
            margin = tech.RULES["nwell_ntap"]
            self.shapes("NWell").insert(outer.enlarged(margin, margin))
        else:
            raise ValueError(f"unknown ring kind {kind}")

        # contacts, the corners belonging to the horizontal sides
        cont, edge = tech.RULES["cont"], (width - tech.RULES["cont"]) // 2
        pitch = cont + tech.RULES["cont_space"] + 20
        contacts = self.shapes("Cont")
        for y in (outer.bottom + edge, outer.top - edge - cont):
            for x in _spread(outer.left + edge, outer.right - edge - cont, pitch):
                contacts.insert(kdb.Box(x, y, x + cont, y + cont))
        skip = edge + pitch
        for x in (outer.left + edge, outer.right - edge - cont):
            for y in _spread(outer.bottom + skip, outer.top - skip - cont, pitch):
                contacts.insert(kdb.Box(x, y, x + cont, y + cont))
        return outer

    # ------------------------------------------------------------------
    # Output
    # ------------------------------------------------------------------

    def write(self, path: Path) -> Path:
        """Write GDS through a temporary file, so a reader never sees half a layout."""
        path = Path(path)
        path.parent.mkdir(parents=True, exist_ok=True)
        partial = path.with_name(f".{path.name}.part")
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        self.layout.write(str(partial), options)
        os.replace(partial, path)
        return path


def _spread(first: int, last: int, pitch: int) -> list[int]:
    """Evenly spaced positions from first to last, no closer than pitch."""
    if last < first:
        return []
    count = (last - first) // pitch + 1
    if count == 1:
        return [(first + last) // 2 // 5 * 5]
    step = (last - first) / (count - 1)
    return [int(round((first + index * step) / 5)) * 5 for index in range(count)]


def render(gds: Path, png: Path, width: int = 1200, height: int = 1200) -> Path:
    """Picture of a GDS with the kit's layer colours."""
    import klayout.lay as klay

    view = klay.LayoutView()
    view.load_layout(str(gds), True)
    props = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "tech", "sg13g2.lyp")
    if os.path.exists(props):
        view.load_layer_props(props)
    view.max_hier()
    view.zoom_fit()
    view.save_image(str(png), width, height)
    return Path(png)

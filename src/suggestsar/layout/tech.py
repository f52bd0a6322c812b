# ----------------------------------------------------------------------
# tech.py  SG13G2 layers, grids and device templates for laygo2
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import os
import sys

import klayout.db as kdb
import numpy as np
from laygo2.object.grid import CircularMapping, CircularMappingArray, OneDimGrid, PlacementGrid, RoutingGrid
from laygo2.object.physical import Instance, Pin, Rect, VirtualInstance
from laygo2.object.template import UserDefinedTemplate

# Coordinates in laygo2 objects are integers in nm.
DBU = 0.001

# ----------------------------------------------------------------------
# Layers
# ----------------------------------------------------------------------

LAYERS = {
    "Activ":      1,
    "GatPoly":    5,
    "Cont":       6,
    "Metal1":     8,
    "Metal2":    10,
    "pSD":       14,
    "Via1":      19,
    "Via2":      29,
    "Metal3":    30,
    "NWell":     31,
    "Via3":      49,
    "Metal4":    50,
    "Via4":      66,
    "Metal5":    67,
    "MIM":       36,
    "TopVia1":  125,
    "TopMetal1": 126,
    "Vmim":     129,
    "TopVia2":  133,
    "TopMetal2": 134,
    "prBoundary": 189,
}
PURPOSES = {"drawing": 0, "pin": 2, "text": 25}

METALS     = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]
DIRECTION  = {"Metal1": "v", "Metal2": "h", "Metal3": "v", "Metal4": "h", "Metal5": "v"}
PITCH      = {"Metal1": 420, "Metal2": 480, "Metal3": 420, "Metal4": 480, "Metal5": 420}
WIDTH      = {"Metal1": 160, "Metal2": 200, "Metal3": 200, "Metal4": 200, "Metal5": 200}
SPACE      = {"Metal1": 180, "Metal2": 210, "Metal3": 210, "Metal4": 210, "Metal5": 210}
CUTS       = {"Via1": ("Metal1", "Metal2"), "Via2": ("Metal2", "Metal3"),
              "Via3": ("Metal3", "Metal4"), "Via4": ("Metal4", "Metal5")}

# ----------------------------------------------------------------------
# Rules (nm)
# ----------------------------------------------------------------------

RULES = {
    "cont":            160,
    "cont_space":      180,
    "activ_cont":       70,     # Cnt.c
    "poly_cont":        70,     # Cnt.d
    "polycont_activ":  140,     # Cnt.e
    "poly_space":      180,     # Gat.b
    "poly_activ":       70,     # Gat.d
    "activ_space":     210,     # Act.b
    "via":             190,
    "via_space":       220,
    "m1_via_side":      10,     # V1.c
    "m1_via_end":       50,     # V1.c1
    "mn_via_side":       5,     # M2.c, Vn.c
    "mn_via_end":       50,     # M2.c1
    "m1_area":       90000,     # M1.d, nm2
    "mn_area":      144000,     # M2.d
    "nwell_pactiv":    310,     # NW.c
    "nwell_nactiv":    310,     # NW.d
    "nwell_ntap":      240,     # NW.e
    "nwell_ptap":      240,     # NW.f
    "psd_pactiv":      180,     # pSD.c
    "psd_pactiv_sub":   30,     # pSD.c1
    "psd_ntap":         30,     # pSD.d1
    "psd_ngate":       300,     # pSD.j
    "psd_pgate":       300,     # pSD.i
    "tap":             300,     # tap Activ and Metal1 width
}

# ----------------------------------------------------------------------
# Kit PCells
# ----------------------------------------------------------------------

LIBRARY = "SG13_dev"


def load_library() -> None:
    """Register the kit's PCell library with the klayout module."""
    if kdb.Library.library_by_name(LIBRARY) is not None:
        return
    root = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
    for path in (os.path.join(root, "pycell4klayout-api", "source", "python"), root):
        if path not in sys.path:
            sys.path.insert(0, path)

    # The library's import warns once per module about an optional package
    # through klayout's logger, which writes to the stdout descriptor itself.
    sys.stdout.flush()
    saved = os.dup(1)
    try:
        with open(os.devnull, "w") as sink:
            os.dup2(sink.fileno(), 1)
            import sg13g2_pycell_lib  # noqa: F401
    finally:
        os.dup2(saved, 1)
        os.close(saved)


@functools.lru_cache(maxsize=None)
def _pcell_shapes(cellname: str, params: tuple) -> dict:
    load_library()
    layout = kdb.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    cell = layout.create_cell(cellname, LIBRARY, dict(params))
    shapes = {}
    for name, number in LAYERS.items():
        index = layout.find_layer(number, 0)
        if index is None:
            continue
        boxes = []
        found = cell.begin_shapes_rec(index)
        while not found.at_end():
            shape = found.shape()
            if not shape.is_text():
                box = shape.bbox().transformed(found.trans())
                boxes.append((box.left, box.bottom, box.right, box.top))
            found.next()
        if boxes:
            shapes[name] = sorted(set(boxes))
    box = cell.bbox()
    shapes["bbox"] = (box.left, box.bottom, box.right, box.top)
    return shapes


def pcell_shapes(cellname: str, params: dict) -> dict:
    """Boxes per layer of a PCell drawn with the given parameters."""
    return _pcell_shapes(cellname, tuple(sorted(params.items())))


class PCellTemplate(UserDefinedTemplate):
    """A kit PCell, with its bounding box and Metal1 pins read from a drawing of it."""

    def __init__(self, cellname: str):
        self.cellname = cellname
        UserDefinedTemplate.__init__(self, self._bbox_of, self._pins_of, self._instance, name=cellname)

    def _bbox_of(self, params):
        left, bottom, right, top = pcell_shapes(self.cellname, params)["bbox"]
        return np.array([[left, bottom], [right, top]])

    def _pins_of(self, params):
        shapes = pcell_shapes(self.cellname, params)
        pins = {}
        for index, (left, bottom, right, top) in enumerate(_strips(shapes.get("Metal1", []))):
            pins[f"M1_{index}"] = Pin(xy=[[left, bottom], [right, top]], layer=["Metal1", "pin"], netname=f"M1_{index}")
        for index, (left, bottom, right, top) in enumerate(shapes.get("GatPoly", [])):
            pins[f"G_{index}"] = Pin(xy=[[left, bottom], [right, top]], layer=["GatPoly", "pin"], netname=f"G_{index}")
        return pins

    def _instance(self, name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        left, bottom, right, top = pcell_shapes(self.cellname, params)["bbox"]
        return Instance(xy=np.array([0, 0]), libname=LIBRARY, cellname=self.cellname, shape=shape, pitch=pitch,
                        transform=transform, unit_size=np.array([right - left, top - bottom]),
                        pins=self._pins_of(params), name=name, params={"pcell": dict(params)})


def _strips(boxes):
    """Merge the duplicated Metal1 boxes of a PCell into one box per strip."""
    merged = []
    for box in sorted(boxes):
        if merged and box[0] < merged[-1][2] and box[2] > merged[-1][0]:
            last = merged[-1]
            merged[-1] = (min(last[0], box[0]), min(last[1], box[1]), max(last[2], box[2]), max(last[3], box[3]))
        else:
            merged.append(box)
    return merged


NMOS      = PCellTemplate("nmos")
PMOS      = PCellTemplate("pmos")
PTAP      = PCellTemplate("ptap1")
NTAP      = PCellTemplate("ntap1")
VIA_STACK = PCellTemplate("via_stack")

# ----------------------------------------------------------------------
# Vias
# ----------------------------------------------------------------------


def via_shapes(cut: str, lower: str | None = None, upper: str | None = None) -> list[Rect]:
    """A single cut with its two landing pads, centred on the origin.

    Each pad runs along its metal's preferred direction unless lower or upper
    names the other one ("h" or "v").
    """
    bottom, top = CUTS[cut]
    half = RULES["via"] // 2
    rects = [Rect(xy=[[-half, -half], [half, half]], layer=[cut, "drawing"])]
    for metal, direction in ((bottom, lower), (top, upper)):
        side = RULES["m1_via_side"] if metal == "Metal1" else RULES["mn_via_side"]
        end = RULES["m1_via_end"] if metal == "Metal1" else RULES["mn_via_end"]
        along, across = half + end, half + side
        if (direction or DIRECTION[metal]) == "h":
            rects.append(Rect(xy=[[-along, -across], [along, across]], layer=[metal, "drawing"]))
        else:
            rects.append(Rect(xy=[[-across, -along], [across, along]], layer=[metal, "drawing"]))
    return rects


def via_template(cut: str, lower: str | None = None, upper: str | None = None) -> UserDefinedTemplate:
    shapes = via_shapes(cut, lower, upper)
    extent = max(abs(value) for rect in shapes for value in rect.xy.flatten())

    def generate(name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        elements = {f"{rect.layer[0]}_{index}": rect for index, rect in enumerate(via_shapes(cut, lower, upper))}
        return VirtualInstance(xy=np.array([0, 0]), libname="suggestsar", cellname=cut.lower(),
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=np.array([0, 0]), pins={}, name=name, params=params)

    return UserDefinedTemplate(lambda params: np.array([[-extent, -extent], [extent, extent]]),
                               lambda params: {}, generate, name=cut.lower())


VIAS = {cut: via_template(cut) for cut in CUTS}

# ----------------------------------------------------------------------
# Grids
# ----------------------------------------------------------------------

RESOLUTION = 5


def placement_grid() -> PlacementGrid:
    return PlacementGrid(name="placement",
                         vgrid=OneDimGrid(name="placement_x", scope=[0, RESOLUTION], elements=[0]),
                         hgrid=OneDimGrid(name="placement_y", scope=[0, RESOLUTION], elements=[0]))


def routing_grid(lower: str, upper: str, vertical=None, horizontal=None) -> RoutingGrid:
    """Grid for a pair of adjacent metals at the kit's pitches.

    vertical and horizontal may replace the uniform tracks with a period and
    a list of track positions, e.g. (scope, [offsets]).
    """
    vlayer, hlayer = (lower, upper) if DIRECTION[lower] == "v" else (upper, lower)
    vscope, vtracks = vertical or (PITCH[vlayer], [0])
    hscope, htracks = horizontal or (PITCH[hlayer], [0])
    vgrid = OneDimGrid(name=f"{vlayer}_tracks", scope=[0, vscope], elements=list(vtracks))
    hgrid = OneDimGrid(name=f"{hlayer}_tracks", scope=[0, hscope], elements=list(htracks))
    count_v, count_h = len(vtracks), len(htracks)
    cut = next(cut for cut, pair in CUTS.items() if set(pair) == {lower, upper})
    via = VIAS[cut]
    end = RULES["via"] // 2 + RULES["mn_via_end"]
    return RoutingGrid(
        name=f"route_{lower}_{upper}".lower(), vgrid=vgrid, hgrid=hgrid,
        vwidth=CircularMapping([WIDTH[vlayer]] * count_v), hwidth=CircularMapping([WIDTH[hlayer]] * count_h),
        vextension=CircularMapping([end] * count_v), hextension=CircularMapping([end] * count_h),
        vlayer=CircularMapping([[vlayer, "drawing"]] * count_v, dtype=object),
        hlayer=CircularMapping([[hlayer, "drawing"]] * count_h, dtype=object),
        pin_vlayer=CircularMapping([[vlayer, "pin"]] * count_v, dtype=object),
        pin_hlayer=CircularMapping([[hlayer, "pin"]] * count_h, dtype=object),
        viamap=CircularMappingArray(elements=np.array([[via] * count_h] * count_v, dtype=object), dtype=object),
        primary_grid="horizontal")


def routing_grids() -> dict[str, RoutingGrid]:
    """Uniform grids for every pair of adjacent metals."""
    return {f"{lower}_{upper}": routing_grid(lower, upper) for lower, upper in zip(METALS, METALS[1:])}

# ----------------------------------------------------------------------
# Transistor with gate contact and strap rails
# ----------------------------------------------------------------------

# Local frame: the PCell's Activ starts at (0, 0) and the gate contact lies
# below it. The three Metal2 rails sit at fixed heights except the drain
# rail, which a row may raise to line up with its neighbours, and the gate
# rail, which may drop below the poly bar on a Metal1 strap per gate.
GATE_RAIL   = -290
SOURCE_RAIL =  145
DRAIN_RAIL  =  555          # lowest drain rail, one Metal2 pitch above the source rail
POLY_BAR    = (-440, -140)
GATE_CONT   = (-370, -210)
GATE_M1     = (-400, -180)
SOURCE_PAD  =  440          # source landing pads reach this high to meet M1.d


def finger_width(w_um: float, ng: int) -> int:
    """Finger width in nm that the PCell draws without broken contacts."""
    total = round(w_um * 1000)
    step = 10 if total / ng < 300 else 5
    finger = round(total / ng / step) * step
    if finger < 150:
        raise ValueError(f"finger of {w_um} um over {ng} gates is narrower than 0.15 um")
    if abs(finger * ng - total) > 0.005 * total:
        raise ValueError(f"{w_um} um over {ng} gates does not split into drawable fingers")
    return finger


def mos_params(kind: str, w_um: float, l_um: float, ng: int) -> dict:
    finger = finger_width(w_um, ng)
    length = round(l_um * 1000 / 5) * 5
    return {"model": f"sg13_lv_{kind}", "w": f"{finger * ng / 1000:.3f}u", "l": f"{length / 1000:.3f}u", "ng": int(ng)}


def mos_geometry(kind: str, w_um: float, l_um: float, ng: int) -> dict:
    """Activ size, strip and finger positions of a transistor PCell."""
    params = mos_params(kind, w_um, l_um, ng)
    shapes = pcell_shapes(kind, params)
    activ = max(shapes["Activ"], key=lambda box: (box[2] - box[0]) * (box[3] - box[1]))
    strips = _strips(shapes["Metal1"])
    gates = sorted(shapes["GatPoly"])
    if len(strips) != ng + 1 or len(gates) != ng:
        raise ValueError(f"{kind} PCell drew {len(gates)} gates and {len(strips)} strips for ng={ng}")
    return {"params": params, "width": activ[2] - activ[0], "height": activ[3] - activ[1],
            "strips": [(box[0] + box[2]) // 2 for box in strips],
            "gates": [(box[0], box[2]) for box in gates], "pcell": shapes}


def drain_rail(kind: str, w_um: float, l_um: float, ng: int) -> int:
    """Lowest drain rail height that keeps the pad on or above the Activ top."""
    return max(mos_geometry(kind, w_um, l_um, ng)["height"] - 145, DRAIN_RAIL)


class MosTemplate(UserDefinedTemplate):
    """Kit transistor with a contacted poly bar and Metal2 rails G, S and D.

    Source rail S joins the even strips, counted from the left, and drain
    rail D the odd ones. Params: w_um, l_um, ng and, optionally, drain (the
    drain rail height in nm) and gate (a gate rail height at or below
    GATE_RAIL).
    """

    def __init__(self, kind: str):
        self.kind = kind
        UserDefinedTemplate.__init__(self, self._bbox_of, self._pins_of, self._instance, name=f"{kind}_cell")

    def _geometry(self, params):
        geometry = mos_geometry(self.kind, params["w_um"], params["l_um"], params["ng"])
        own = max(geometry["height"] - 145, DRAIN_RAIL)
        geometry["drain"] = max(own, params.get("drain") or own)
        geometry["gate"] = min(GATE_RAIL, params.get("gate") or GATE_RAIL)
        return geometry

    def _bbox_of(self, params):
        geometry = self._geometry(params)
        top = max(geometry["height"] + 180, geometry["drain"] + 145, SOURCE_PAD)
        bottom = min(POLY_BAR[0], geometry["gate"] - 145)
        return np.array([[0, bottom], [geometry["width"], top]])

    def _pins_of(self, params):
        geometry = self._geometry(params)
        width = geometry["width"]
        return {name: Pin(xy=[[0, rail - 100], [width, rail + 100]], layer=["Metal2", "pin"], netname=name)
                for name, rail in (("G", geometry["gate"]), ("S", SOURCE_RAIL), ("D", geometry["drain"]))}

    def _instance(self, name=None, shape=None, pitch=np.array([0, 0]), transform="R0", params=None):
        geometry = self._geometry(params)
        width, drain, gate = geometry["width"], geometry["drain"], geometry["gate"]
        strips, gates = geometry["strips"], geometry["gates"]
        elements = {"pcell": PCellTemplate(self.kind).generate(name="pcell", params=geometry["params"])}

        def add(key, xy, layer):
            elements[key] = Rect(xy=xy, layer=[layer, "drawing"])

        def add_via(key, x, y, lower=None):
            for index, rect in enumerate(via_shapes("Via1", lower=lower)):
                add(f"{key}_{index}", (rect.xy + [x, y]).tolist(), rect.layer[0])

        # gate contact
        centres = [(left + right) // 2 for left, right in gates]
        half_cont = RULES["cont"] // 2
        reach = half_cont + RULES["poly_cont"]
        add("poly_bar", [[min(gates[0][0], centres[0] - reach), POLY_BAR[0]],
                         [max(gates[-1][1], centres[-1] + reach), POLY_BAR[1]]], "GatPoly")
        for index, centre in enumerate(centres):
            add(f"gate_cont_{index}", [[centre - half_cont, GATE_CONT[0]], [centre + half_cont, GATE_CONT[1]]], "Cont")
        middle = width // 2
        reach = RULES["via"] // 2 + RULES["m1_via_end"]
        add("gate_m1", [[min(centres[0] - reach, middle - 225), GATE_M1[0]],
                        [max(centres[-1] + reach, middle + 225), GATE_M1[1]]], "Metal1")
        for index, centre in enumerate(centres):
            if gate == GATE_RAIL:
                add_via(f"gate_via_{index}", centre, gate, lower="h")
                continue
            pad = RULES["via"] // 2 + RULES["m1_via_side"]
            add(f"gate_strap_{index}", [[centre - pad, gate], [centre + pad, GATE_M1[1]]], "Metal1")
            add_via(f"gate_via_{index}", centre, gate, lower="v")

        # source and drain landings
        pad = RULES["via"] // 2 + RULES["m1_via_side"]
        for index, centre in enumerate(strips):
            if index % 2 == 0:
                add(f"source_pad_{index}", [[centre - pad, 0], [centre + pad, SOURCE_PAD]], "Metal1")
                add_via(f"source_via_{index}", centre, SOURCE_RAIL)
            else:
                add(f"drain_strip_{index}", [[centre - 80, 0], [centre + 80, drain + 145]], "Metal1")
                add_via(f"drain_via_{index}", centre, drain)

        # rails
        for key, rail in (("gate_rail", gate), ("source_rail", SOURCE_RAIL), ("drain_rail", drain)):
            add(key, [[0, rail - 100], [width, rail + 100]], "Metal2")

        return VirtualInstance(xy=np.array([0, 0]), libname="suggestsar", cellname=f"{self.kind}_cell",
                               native_elements=elements, shape=shape, pitch=pitch, transform=transform,
                               unit_size=np.array([width, 0]), pins=self._pins_of(params), name=name,
                               params=dict(params))


NMOS_CELL = MosTemplate("nmos")
PMOS_CELL = MosTemplate("pmos")

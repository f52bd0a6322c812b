# ----------------------------------------------------------------------
# cdac.py  common-centroid cap_cmim arrays with dummy rings
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from suggestsar.layout import mimfloor, tech
from suggestsar.layout.lef import write_lef
from suggestsar.layout.writer import Writer, render
from suggestsar.sizing import cdac as arrays

CELL = "sar8_cdac"

M3_PITCH   = tech.PITCH["Metal3"]
M4_PITCH   = tech.PITCH["Metal4"]
PIN_LENGTH = 1000
BUS_MARGIN = 400            # ring's Metal5 edge to the first bus centre
VIA_OFFSET = 500            # Via4 beside the Via3 it feeds, both under the plate
TOPVIA1    = 420
TOPVIA2    = 900
RING_GAP   = 500            # drawn shapes to the substrate ring
TIE_PAD    = 400            # Metal1 to Metal4 pads of a ring tie, Mn.d
TIE_STEP   = 20000          # ring ties along the top, at most this far apart


class CdacLayoutError(ValueError):
    pass

# ----------------------------------------------------------------------
# Kit rules and the unit
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Unit:
    side:     int                           # MIM side, nm
    plate:    tuple[int, int, int, int]     # Metal5 bottom plate, PCell frame
    pad:      tuple[int, int, int, int]     # TopMetal1 over the top plate
    pitch:    int
    params:   dict = field(default_factory=dict)


def kit_rules() -> dict[str, float]:
    kit = mimfloor.kit_root()
    path = kit / mimfloor.RULES_JSON
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CdacLayoutError(f"{path}: {error}") from None
    return {key: mimfloor._rule(table, key, path) for key in
            ("TM1_b", "Mn_e", "Mim_b", "TV1_c", "TV1_d", "TV2_c", "TV2_d", "TM2_a")}


def unit_of(side_um: float, rules: dict[str, float]) -> Unit:
    """The kit's cmim PCell at side_um and the array pitch its drawn layers need."""
    if not mimfloor.side_legal(side_um):
        raise CdacLayoutError(f"unit side {side_um} um: the cmim PCell fails TM1.a")
    params = {"model": "cap_cmim", "w": f"{side_um:.3f}u", "l": f"{side_um:.3f}u"}
    shapes = tech.pcell_shapes("cmim", params)
    mim = shapes["MIM"][0]
    side = mim[2] - mim[0]
    if mim[:2] != (0, 0) or mim[3] - mim[1] != side:
        raise CdacLayoutError(f"cmim PCell draws its MIM at {mim}, not a square at the origin")
    plate, pad = shapes["Metal5"][0], shapes["TopMetal1"][0]

    # Top plates of a dummy and an active unit are different nets on
    # TopMetal1, so TM1.b between their pads sets the pitch here.
    need = max(pad[2] - pad[0] + round(rules["TM1_b"] * 1000),
               plate[2] - plate[0] + round(rules["Mn_e"] * 1000),
               side + round(rules["Mim_b"] * 1000))
    pitch = math.ceil(need / M3_PITCH) * M3_PITCH
    return Unit(side, plate, pad, pitch, params)

# ----------------------------------------------------------------------
# Placement
# ----------------------------------------------------------------------


def pairs(columns: int, rows: int) -> list[tuple[tuple[int, int], tuple[int, int]]]:
    """Active sites (1-based) in point-symmetric pairs, inner pairs first."""
    if columns % 2 and rows % 2:
        raise CdacLayoutError(f"{columns} x {rows} active sites leave a centre site without a partner")
    centre = ((columns + 1) / 2, (rows + 1) / 2)
    found = []
    for i in range(1, columns + 1):
        for j in range(1, rows + 1):
            mirror = (columns + 1 - i, rows + 1 - j)
            if (i, j) < mirror:
                found.append(((i, j), mirror))
    return sorted(found, key=lambda pair: ((pair[0][0] - centre[0]) ** 2 + (pair[0][1] - centre[1]) ** 2,
                                          math.atan2(pair[0][1] - centre[1], pair[0][0] - centre[0])))


def place(groups: list[dict], columns: int, rows: int) -> dict[tuple[int, int], str]:
    """Net of the bottom plate at every active site of one side.

    Every weight takes whole point-symmetric pairs spread over the radii, so
    its centroid is the array's centre and its mean squared radius is near the
    array's. Halves alternate between the two sites of a pair. The last
    weight and the extra unit share one pair.
    """
    halves: dict[int, list[dict]] = {}
    singles = []
    for g in groups:
        if g["level"] in arrays.LEVELS and not g.get("extra"):
            halves.setdefault(g["step"], []).append(g)
        else:
            singles.append(g)
    if any(g["units"] != 1 for g in singles):
        raise CdacLayoutError("the last weight and the extra unit must be one unit each")
    if len(singles) != 2:
        raise CdacLayoutError(f"{len(singles)} single units; the layout pairs exactly two")
    for step, found in halves.items():
        if len(found) != 2 or found[0]["units"] != found[1]["units"]:
            raise CdacLayoutError(f"step {step}: halves of {[g['units'] for g in found]} units cannot be paired")

    sites = pairs(columns, rows)
    wanted = 1 + sum(found[0]["units"] for found in halves.values())
    if wanted != len(sites):
        raise CdacLayoutError(f"{2 * wanted} units on a grid of {columns} x {rows} sites")

    order = [(1, None)] + sorted(((found[0]["units"], step) for step, found in halves.items()),
                                 key=lambda item: (item[0], -item[1]))
    remaining = list(sites)
    nets: dict[tuple[int, int], str] = {}
    for count, step in order:
        size = len(remaining)
        if step == order[-1][1]:
            picks = set(range(size))
        else:
            picks = {min(size - 1, int((k + 0.5) * size / count)) for k in range(count)}
        if len(picks) != count:
            raise CdacLayoutError(f"step {step}: {len(picks)} pairs picked for {count}")
        chosen = [pair for k, pair in enumerate(remaining) if k in picks]
        remaining = [pair for k, pair in enumerate(remaining) if k not in picks]
        first, second = (singles[0], singles[1]) if step is None else halves[step]
        for index, (site, mirror) in enumerate(chosen):
            a, b = (site, mirror) if index % 2 == 0 else (mirror, site)
            nets[a], nets[b] = first["port"], second["port"]
    return nets

# ----------------------------------------------------------------------
# Drawing one side
# ----------------------------------------------------------------------


@dataclass
class Side:
    """Shapes of one array in its own frame, before any mirror."""
    units:  list = field(default_factory=list)      # (x, y) of every MIM lower-left
    rects:  list = field(default_factory=list)      # (layer, box, net)
    pins:   list = field(default_factory=list)      # (layer, box, net)


def _via(cut: str, x: int, y: int, net: str, lower=None, upper=None) -> list:
    return [(rect.layer[0], (int(rect.xy[0][0]) + x, int(rect.xy[0][1]) + y,
                             int(rect.xy[1][0]) + x, int(rect.xy[1][1]) + y), net)
            for rect in tech.via_shapes(cut, lower, upper)]


def _square(layer: str, x: int, y: int, size: int, net: str) -> tuple:
    half = size // 2
    return (layer, (x - half, y - half, x + half, y + half), net)


def draw_side(side: str, nets: dict[tuple[int, int], str], columns: int, rows: int,
              unit: Unit, rules: dict[str, float]) -> Side:
    """One array: units, dummy ring, top-plate mesh, bottom-plate tracks and buses, pins."""
    p, s = unit.pitch, unit.side
    out = Side()
    top = arrays.TOPS[side]
    plate_gap = p - (unit.plate[2] - unit.plate[0])
    pad_gap = p - (unit.pad[2] - unit.pad[0])

    def site(i, j):
        return i * p, j * p

    # units on every site, ring included
    for i in range(columns + 2):
        for j in range(rows + 2):
            out.units.append(site(i, j))

    # dummy ring, both plates on VSS
    def frame(box, i0, j0, i1, j1, grow):
        return (i0 * p + box[0] - grow, j0 * p + box[1] - grow, i1 * p + box[2] + grow, j1 * p + box[3] + grow)

    outer_plate = frame(unit.plate, 0, 0, columns + 1, rows + 1, 0)
    inner_plate = frame(unit.plate, 1, 1, columns, rows, plate_gap)
    outer_pad = frame(unit.pad, 0, 0, columns + 1, rows + 1, 0)
    inner_pad = frame(unit.pad, 1, 1, columns, rows, pad_gap)
    for layer, outer, inner in (("Metal5", outer_plate, inner_plate), ("TopMetal1", outer_pad, inner_pad)):
        band = kdb.Region(kdb.Box(*outer)) - kdb.Region(kdb.Box(*inner))
        for polygon in band.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            out.rects.append((layer, (box.left, box.bottom, box.right, box.top), "VSS"))

    # ring top plates down to the ring's Metal5 between the dummies
    middle = s // 2
    gaps = [(i * p + s + (p - s) // 2, j * p + middle) for i in range(columns + 1) for j in (0, rows + 1)]
    gaps += [(i * p + middle, j * p + s + (p - s) // 2) for i in (0, columns + 1) for j in range(rows + 1)]
    for x, y in gaps:
        out.rects.append(_square("TopVia1", x, y, TOPVIA1, "VSS"))

    # top plates: a TopMetal1 strip a row and two spines
    left, right = p + unit.pad[0], columns * p + unit.pad[2]
    for j in range(1, rows + 1):
        out.rects.append(("TopMetal1", (left, j * p + unit.pad[1], right, j * p + unit.pad[3]), top))
    spines = (columns // 2, columns // 2 + 1)
    for i in spines:
        out.rects.append(("TopMetal1", (i * p + unit.pad[0], p + unit.pad[1], i * p + unit.pad[2],
                                        rows * p + unit.pad[3]), top))

    # top plate out on TopMetal2 over the ring
    edge_top = outer_plate[3]
    exit_y = rows * p + middle
    reach = TOPVIA2 // 2 + round(rules["TV2_d"] * 1000)
    centres = [i * p + middle for i in spines]
    strip = (centres[0] - reach, exit_y - reach, centres[-1] + reach, edge_top)
    for x in centres:
        out.rects.append(_square("TopVia2", x, exit_y, TOPVIA2, top))
    out.rects.append(("TopMetal2", strip, top))
    out.pins.append(("TopMetal2", strip, top))

    # bottom plates: one Metal3 track a row under every column
    ports = sorted({net for net in nets.values() if net != "VSS"},
                   key=lambda name: (arrays.parse_port(name)["step"], arrays.parse_port(name)["level"]))
    edge_bottom = outer_plate[1]
    bus_y = {net: edge_bottom - BUS_MARGIN - k * M4_PITCH for k, net in enumerate(ports)}
    bus_reach = {net: outer_plate[0] for net in ports}
    width = tech.WIDTH["Metal3"] // 2
    for (i, j), net in sorted(nets.items()):
        track = i * p + middle + round((j - 1 - (rows - 1) / 2) * M3_PITCH)
        if abs(track - (i * p + middle)) + width > (unit.plate[2] - unit.plate[0]) // 2:
            raise CdacLayoutError(f"{rows} rows need more Metal3 tracks than fit under a plate")
        y = j * p + middle
        towards = -1 if track > i * p + middle else 1
        stub = sorted((track, track + towards * VIA_OFFSET))
        end = tech.RULES["via"] // 2 + tech.RULES["mn_via_end"]
        height = tech.WIDTH["Metal4"] // 2
        out.rects.append(("Metal4", (stub[0] - end, y - height, stub[1] + end, y + height), net))
        out.rects += _via("Via3", track, y, net)
        out.rects += _via("Via4", track + towards * VIA_OFFSET, y, net)
        if net == "VSS":
            # the extra unit lands on the dummy below its column
            low = middle
            out.rects.append(("Metal4", (stub[0] - end, low - height, stub[1] + end, low + height), net))
            out.rects += _via("Via3", track, low, net)
            out.rects += _via("Via4", track + towards * VIA_OFFSET, low, net)
        else:
            low = bus_y[net]
            out.rects += _via("Via3", track, low, net)
            bus_reach[net] = max(bus_reach[net], track + end)
        out.rects.append(("Metal3", (track - width, low, track + width, y), net))

    # buses out to the pins at the outer edge
    height = tech.WIDTH["Metal4"] // 2
    for net in ports:
        y = bus_y[net]
        out.rects.append(("Metal4", (outer_plate[0], y - height, bus_reach[net], y + height), net))
        out.pins.append(("Metal4", (outer_plate[0], y - height, bus_reach[net], y + height), net))

    # ground pin on the ring
    out.pins.append(("Metal5", (outer_plate[0], edge_top - PIN_LENGTH, outer_plate[0] + PIN_LENGTH, edge_top), "VSS"))
    return out

# ----------------------------------------------------------------------
# Both sides
# ----------------------------------------------------------------------


def read_sizes(design_dir: Path) -> dict:
    sizes = json.loads((Path(design_dir) / "sizes.json").read_text())
    if CELL not in sizes:
        raise CdacLayoutError(f"sizes.json has no {CELL} entry")
    entry = sizes[CELL]
    arrays.check_groups(entry["groups"])
    return entry


def build(entry: dict) -> tuple[Design, Unit, dict, dict]:
    rules = kit_rules()
    unit = unit_of(entry["unit"]["side_um"], rules)
    columns, rows = entry["grid"]["columns"], entry["grid"]["rows"]
    ring = entry["grid"]["ring"]
    if ring != 2 * (columns + 2) + 2 * rows:
        raise CdacLayoutError(f"a ring round {columns} x {rows} sites holds {2 * (columns + 2) + 2 * rows} "
                              f"units, not {ring}")

    p, s = unit.pitch, unit.side
    axis = (2 * columns + 3) * p + s            # x of the P frame mapped onto N
    dsn = Design(name=CELL, libname="suggestsar")
    grid = tech.placement_grid()
    cmim = tech.PCellTemplate("cmim")
    placement = {}
    units, rects, pins = [], [], []
    for side in arrays.SIDES:
        groups = [g for g in entry["groups"] if g["side"] == side]
        nets = place(groups, columns, rows)
        placement[side] = nets
        drawn = draw_side(side, nets, columns, rows, unit, rules)
        mirrored = side == "N"

        def box_of(box):
            x0, y0, x1, y1 = box
            return (axis - x1, y0, axis - x0, y1) if mirrored else box

        for index, (x, y) in enumerate(drawn.units):
            x = axis - x - s if mirrored else x
            units.append((x, y))
            instance = cmim.generate(name=f"unit_{side}_{index}", params=unit.params)
            dsn.place(instance, grid, mn=[x // tech.RESOLUTION, y // tech.RESOLUTION])
        rects += [(layer, box_of(box), net) for layer, box, net in drawn.rects]
        pins += [(layer, box_of(box), net) for layer, box, net in drawn.pins if not (net == "VSS" and mirrored)]

    # the two rings joined on Metal5 and TopMetal1
    top_row = (rows + 1) * p
    for layer, box in (("Metal5", unit.plate), ("TopMetal1", unit.pad)):
        x0 = (columns + 1) * p + box[2]
        x1 = axis - x0
        rects.append((layer, (x0, box[1], x1, top_row + box[3]), "VSS"))

    # substrate ring round everything, pins carried out over it
    drawn = kdb.Box()
    for _, box, _ in rects + pins:
        drawn += kdb.Box(*box)
    for x, y in units:
        drawn += kdb.Box(x + unit.plate[0], y + unit.plate[1], x + unit.plate[2], y + unit.plate[3])
    inner = drawn.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(tech.RULES["tap"], tech.RULES["tap"])
    margin = tech.RULES["psd_pactiv_sub"]
    boundary = outer.enlarged(margin, margin)
    for layer, box, net in pins:
        x0, y0, x1, y1 = box
        if x0 == drawn.left:
            wire, box = (boundary.left, y0, x0, y1), (boundary.left, y0, boundary.left + PIN_LENGTH, y1)
        elif x1 == drawn.right:
            wire, box = (x1, y0, boundary.right, y1), (boundary.right - PIN_LENGTH, y0, boundary.right, y1)
        elif y1 == drawn.top:
            wire, box = (x0, y1, x1, boundary.top), (x0, boundary.top - PIN_LENGTH, x1, boundary.top)
        else:
            raise CdacLayoutError(f"pin {net} at {box} lies on no edge of the drawing {drawn}")
        rects.append((layer, wire, net))
        dsn.append(Pin(xy=[[box[0], box[1]], [box[2], box[3]]], layer=[layer, "pin"], netname=net, name=net))

    # ring ties up to the ground band along the top
    y = outer.top - TIE_PAD // 2
    count = max(2, math.ceil(drawn.width() / TIE_STEP) + 1)
    band = (drawn.left + p, drawn.right - p)
    for k in range(count):
        x = round((band[0] + k * (band[1] - band[0]) / (count - 1)) / tech.RESOLUTION) * tech.RESOLUTION
        for metal in ("Metal1", "Metal2", "Metal3", "Metal4"):
            rects.append(_square(metal, x, y, TIE_PAD, "VSS"))
        for cut in ("Via1", "Via2", "Via3", "Via4"):
            rects.append(_square(cut, x, y, tech.RULES["via"], "VSS"))
        rects.append(("Metal5", (x - TIE_PAD // 2, drawn.top - PIN_LENGTH, x + TIE_PAD // 2, outer.top), "VSS"))

    for layer, box, net in rects:
        x0, y0, x1, y1 = box
        dsn.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))
    return dsn, unit, placement, {"substrate": inner, "boundary": boundary}


def draw_cdac(design_dir: Path) -> Path:
    """Draw sar8_cdac from design_dir/sizes.json; writes the GDS, its LEF abstract and a picture."""
    design_dir = Path(design_dir)
    entry = read_sizes(design_dir)
    dsn, unit, _, rings = build(entry)
    out = Writer(CELL)
    out.add_design(dsn)
    out.guard_ring(rings["substrate"], "ptap")
    if out.cell.bbox() != rings["boundary"]:
        raise RuntimeError(f"{CELL} spans {out.cell.bbox()}, not the boundary {rings['boundary']} its pins reach")
    gds = out.write(design_dir / f"{CELL}.gds")
    pins = {"CTOPP": ("INOUT", "ANALOG"), "CTOPN": ("INOUT", "ANALOG"), "VSS": ("INOUT", "GROUND")}
    for name in arrays.ports(entry)[3:]:
        pins[name] = ("INPUT", "ANALOG")
    write_lef(gds, design_dir / f"{CELL}.lef", pins, supply_layer="Metal5")
    render(gds, design_dir / f"{CELL}.png", 1600, 800)
    return gds


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m suggestsar.layout.cdac",
                                     description="Draw the capacitor arrays from DIR/sizes.json.")
    parser.add_argument("design_dir", type=Path, help="folder holding sizes.json")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    try:
        gds = draw_cdac(args.design_dir)
    except (CdacLayoutError, arrays.CdacError, mimfloor.MimFloorError, KeyError, OSError, ValueError) as error:
        print(f"{CELL}: {error}", file=sys.stderr)
        return 2
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    print(f"{gds}: {box.width():.2f} x {box.height():.2f} um, {time.perf_counter() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

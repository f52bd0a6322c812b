# ----------------------------------------------------------------------
# cdac.py  common-centroid cap_cmim arrays with dummy rings
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import functools
import json
import math
import sys
import time
from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect

from suggestsar.layout import mimfloor, tech, topplate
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
    pad:      tuple[int, int, int, int]     # TopMetal1 pad of the PCell, either orientation
    drawn:    tuple[int, int, int, int]     # TopMetal1 pad as the PCell draws it
    pitch:    int
    set_by:   str                           # the rule that sets the pitch
    pitches:  dict = field(default_factory=dict)   # every bound on the pitch, nm
    track:    int = 0                       # x of the plate's track centre, PCell frame
    rows:     int = 0                       # Metal3 tracks that fit under a plate
    params:   dict = field(default_factory=dict)


RULE_KEYS = ("grid", "TM1_a", "TM1_b", "Mn_e", "Mim_b", "Mim_e", "TV1_c", "TV1_d", "TV2_c", "TV2_d", "TM2_a")


def kit_rules() -> dict[str, float]:
    kit = mimfloor.kit_root()
    path = kit / mimfloor.RULES_JSON
    try:
        table = json.loads(path.read_text())["drc_rules"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise CdacLayoutError(f"{path}: {error}") from None
    return {key: mimfloor._rule(table, key, path) for key in RULE_KEYS}


def _nm(rules: dict[str, float], key: str) -> int:
    return round(rules[key] * 1000)


def _up(value: int, step: int) -> int:
    return -(-value // step) * step


def unit_of(side_um: float, rules: dict[str, float]) -> Unit:
    """The kit's cmim PCell at side_um and the array pitch that the rules then bind.

    All active top plates of one side lie under one TopMetal1 sheet, so inside the array
    the Metal5 plates (Mn.e) and the MIM spacing (MIM.b) bind. At the ring the sheet
    stops TM1.b short of the dummies' VSS TopMetal1, which covers the dummies' pads and
    grows outward only, and both stay MIM.e from the other's MIM. The ring keeps the
    array's pitch, so the largest of these bounds is the pitch.
    """
    try:
        mimfloor.check_side(side_um)
    except mimfloor.MimFloorError as error:
        raise CdacLayoutError(f"unit side {side_um} um: {error}") from None
    params = {"model": "cap_cmim", "w": f"{side_um:.3f}u", "l": f"{side_um:.3f}u"}
    shapes = tech.pcell_shapes("cmim", params)
    mim = shapes["MIM"][0]
    side = mim[2] - mim[0]
    if mim[:2] != (0, 0) or mim[3] - mim[1] != side:
        raise CdacLayoutError(f"cmim PCell draws its MIM at {mim}, not a square at the origin")
    plate, drawn = shapes["Metal5"][0], shapes["TopMetal1"][0]
    # side N mirrors the wiring but not the PCells, so the wiring takes the pad's
    # envelope under both orientations
    pad = (min(drawn[0], side - drawn[2]), min(drawn[1], side - drawn[3]),
           max(drawn[2], side - drawn[0]), max(drawn[3], side - drawn[1]))
    grid = _nm(rules, "grid")

    bounds = {
        "Metal5 plates (Mn.e)": plate[2] - plate[0] + _nm(rules, "Mn_e"),
        "MIM.b": side + _nm(rules, "Mim_b"),
        "TM1.b at the ring": pad[2] - pad[0] + _nm(rules, "TM1_b"),
        "MIM.e at the ring": max(side - pad[0], pad[2]) + _nm(rules, "Mim_e"),
    }
    need = max(bounds.values())
    set_by = max(bounds, key=bounds.get)
    pitch = _up(need, grid)

    # Metal3 tracks sit on the grid, centred on the plate as near as the grid allows,
    # and all of them under the plate
    centre = (plate[0] + plate[2]) // 2
    track = centre - centre % grid
    half = tech.WIDTH["Metal3"] // 2
    reach = min(track - plate[0], plate[2] - track) - half
    return Unit(side, plate, pad, drawn, pitch, set_by, bounds, track, _rows_fit(reach), params)


def _rows_fit(reach: int) -> int:
    """Most tracks at the Metal3 pitch, centred on the plate, each within reach of the centre."""
    if reach < 0:
        return 0
    # rows tracks span (rows - 1) pitches, centred: (rows - 1) / 2 * pitch <= reach
    return 2 * reach // M3_PITCH + 1


def check_topmetal(region: kdb.Region, rules: dict[str, float], what: str) -> None:
    """Refuse TopMetal1 narrower than TM1.a anywhere, merged as the deck merges it."""
    if region.is_empty():
        raise CdacLayoutError(f"{what}: no TopMetal1 drawn")
    narrow = region.merged().width_check(_nm(rules, "TM1_a"))
    if narrow.count():
        box = narrow.bbox()
        raise CdacLayoutError(f"{what}: TopMetal1 {narrow.count()} times narrower than TM1.a "
                              f"{rules['TM1_a']} um, first near ({box.left / 1000:.3f}, {box.bottom / 1000:.3f}) um")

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


# where in each stride a weight takes its pair, middle first
PHASES = tuple(sorted(((k + 0.5) / 16 for k in range(16)), key=lambda phase: abs(phase - 0.5)))


def _stride(size: int, count: int, phase: float) -> set[int]:
    return {min(size - 1, int((k + phase) * size / count)) for k in range(count)}


def _edge(pair, columns: int, rows: int) -> int:
    """0 inside, 1 in the first or last row, 2 in the first or last column, 3 in a corner."""
    (i, j), _ = pair
    return (j in (1, rows)) + 2 * (i in (1, columns))


def _shares(count: int, classes: dict[int, int]) -> dict[int, int]:
    """count split over the classes as they hold pairs, largest remainder first, then inside first."""
    total = sum(classes.values())
    exact = {c: count * n / total for c, n in classes.items()}
    taken = {c: int(value) for c, value in exact.items()}
    for c in sorted(exact, key=lambda c: (taken[c] - exact[c], c))[:count - sum(taken.values())]:
        taken[c] += 1
    return taken


def _radius(pair, centre) -> float:
    """Squared radius of a pair's sites."""
    (i, j), _ = pair
    return (i - centre[0]) ** 2 + (j - centre[1]) ** 2


def _spread(chosen, centre) -> float:
    """Mean squared radius of the pairs."""
    return sum(_radius(pair, centre) for pair in chosen) / len(chosen)


def place(groups: list[dict], columns: int, rows: int) -> dict[tuple[int, int], str]:
    """Net of the bottom plate at every active site of one side.

    Every weight takes whole point-symmetric pairs spread over the radii, so
    its centroid is the array's centre and its mean squared radius is near the
    array's. The pairs in the outer rows and columns are shared out in
    proportion, because the top plate's TopMetal1 stops short of the ring
    there and gives those units less wiring to the top plate. Halves alternate
    between the two sites of a pair. The last weight and the extra unit share
    one pair.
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
    centre = ((columns + 1) / 2, (rows + 1) / 2)
    every = _spread(remaining, centre)
    nets: dict[tuple[int, int], str] = {}
    for count, step in order:
        size = len(remaining)
        if step == order[-1][1]:
            picks = set(range(size))
        else:
            classes: dict[int, list[int]] = {}
            for k, pair in enumerate(remaining):
                classes.setdefault(_edge(pair, columns, rows), []).append(k)
            counts = _shares(count, {c: len(found) for c, found in classes.items()})

            # each class takes its own phase, the set of phases nearest the array's spread
            taking = [c for c, n in counts.items() if n]
            strides = {c: [sorted(classes[c][k] for k in _stride(len(classes[c]), counts[c], phase))
                           for phase in PHASES] for c in taking}
            sums = [np.array([sum(_radius(remaining[k], centre) for k in found) for found in strides[c]])
                    for c in taking]
            total = sums[0]
            for more in sums[1:]:
                total = np.add.outer(total, more)
            best = np.unravel_index(np.argmin(np.abs(total / count - every)), total.shape)
            picks = {k for c, index in zip(taking, best) for k in strides[c][index]}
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
    nets:   list = field(default_factory=list)      # (bottom plate, top plate) of every unit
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
    """One array: units, dummy ring, top-plate sheet, bottom-plate tracks and buses, pins."""
    p, s = unit.pitch, unit.side
    out = Side()
    top = arrays.TOPS[side]
    plate_gap = p - (unit.plate[2] - unit.plate[0])
    px0, py0, px1, py1 = unit.pad
    middle = unit.track
    if rows > unit.rows:
        raise CdacLayoutError(f"{rows} rows need more Metal3 tracks than fit under a plate ({unit.rows})")

    def site(i, j):
        return i * p, j * p

    # units on every site, ring included
    for i in range(columns + 2):
        for j in range(rows + 2):
            out.units.append(site(i, j))
            active = 1 <= i <= columns and 1 <= j <= rows
            out.nets.append((nets[(i, j)], top) if active else ("VSS", "VSS"))

    # dummy ring, both plates on VSS
    def frame(box, i0, j0, i1, j1, grow):
        return (i0 * p + box[0] - grow, j0 * p + box[1] - grow, i1 * p + box[2] + grow, j1 * p + box[3] + grow)

    # The ring's TopMetal1 covers the dummies' pads and grows outward only, to TM1.a.
    band = max(_nm(rules, "TM1_a"), px1 - px0, py1 - py0)
    outer_plate = frame(unit.plate, 0, 0, columns + 1, rows + 1, 0)
    inner_plate = frame(unit.plate, 1, 1, columns, rows, plate_gap)
    inner_pad = (px1, py1, (columns + 1) * p + px0, (rows + 1) * p + py0)
    outer_pad = (px1 - band, py1 - band, inner_pad[2] + band, inner_pad[3] + band)
    for layer, outer, inner in (("Metal5", outer_plate, inner_plate), ("TopMetal1", outer_pad, inner_pad)):
        ring = kdb.Region(kdb.Box(*outer)) - kdb.Region(kdb.Box(*inner))
        for polygon in ring.decompose_trapezoids_to_region().each():
            box = polygon.bbox()
            out.rects.append((layer, (box.left, box.bottom, box.right, box.top), "VSS"))

    # ring top plates down to the ring's Metal5 between the dummies, across the band's middle
    def snap(value):
        return value - value % _nm(rules, "grid")

    along = s + (p - s) // 2
    low, high = snap(py1 - band // 2), snap(inner_pad[3] + band // 2)
    left, right = snap(px1 - band // 2), snap(inner_pad[2] + band // 2)
    gaps = [(snap(i * p + along), y) for i in range(columns + 1) for y in (low, high)]
    gaps += [(x, snap(j * p + along)) for x in (left, right) for j in range(rows + 1)]
    for x, y in gaps:
        out.rects.append(_square("TopVia1", x, y, TOPVIA1, "VSS"))

    # top plates: one TopMetal1 sheet over every active pad, TM1.b inside the ring's band
    sheet = (p + px0, p + py0, columns * p + px1, rows * p + py1)
    out.rects.append(("TopMetal1", sheet, top))

    # top plate out on TopMetal2 over the ring, from two TopVia2 cuts inside the sheet
    edge_top = outer_plate[3]
    exit_y = snap(sheet[3] - _nm(rules, "TV2_c") - TOPVIA2 // 2)
    reach = TOPVIA2 // 2 + round(rules["TV2_d"] * 1000)
    centres = [i * p + middle for i in (columns // 2, columns // 2 + 1)]
    strip = (centres[0] - reach, exit_y - reach, centres[-1] + reach, edge_top)
    if strip[2] - strip[0] < _nm(rules, "TM2_a"):
        raise CdacLayoutError(f"TopMetal2 exit {(strip[2] - strip[0]) / 1000:.3f} um wide, under TM2.a")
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
        if track - width < i * p + unit.plate[0] or track + width > i * p + unit.plate[2]:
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
    units, rects, pins, devices = [], [], [], []
    for side in arrays.SIDES:
        groups = [g for g in entry["groups"] if g["side"] == side]
        nets = place(groups, columns, rows)
        placement[side] = nets
        drawn = draw_side(side, nets, columns, rows, unit, rules)
        mirrored = side == "N"

        def box_of(box):
            x0, y0, x1, y1 = box
            return (axis - x1, y0, axis - x0, y1) if mirrored else box

        for index, ((x, y), (bottom, top)) in enumerate(zip(drawn.units, drawn.nets)):
            x = axis - x - s if mirrored else x
            units.append((x, y))
            for layer, box, net in (("Metal5", unit.plate, bottom), ("MIM", (0, 0, s, s), top),
                                    ("TopMetal1", unit.drawn, top)):
                devices.append((layer, (x + box[0], y + box[1], x + box[2], y + box[3]), net))
            instance = cmim.generate(name=f"unit_{side}_{index}", params=unit.params)
            dsn.place(instance, grid, mn=[x // tech.RESOLUTION, y // tech.RESOLUTION])
        rects += [(layer, box_of(box), net) for layer, box, net in drawn.rects]
        pins += [(layer, box_of(box), net) for layer, box, net in drawn.pins if not (net == "VSS" and mirrored)]

    # the two rings joined on Metal5 and TopMetal1
    top_row = (rows + 1) * p
    band = max(_nm(rules, "TM1_a"), unit.pad[2] - unit.pad[0], unit.pad[3] - unit.pad[1])
    reach = {"Metal5": (unit.plate[1], top_row + unit.plate[3]),
             "TopMetal1": (unit.pad[3] - band, top_row + unit.pad[1] + band)}
    for layer, box in (("Metal5", unit.plate), ("TopMetal1", unit.pad)):
        x0 = (columns + 1) * p + box[2]
        x1 = axis - x0
        rects.append((layer, (x0, reach[layer][0], x1, reach[layer][1]), "VSS"))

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

    # every TopMetal1 shape over a pad at least TM1.a wide, the PCells' pads merged in
    topmetal = kdb.Region()
    for x, y in units:
        topmetal.insert(kdb.Box(x + unit.drawn[0], y + unit.drawn[1], x + unit.drawn[2], y + unit.drawn[3]))
    for layer, box, _ in rects:
        if layer == "TopMetal1":
            topmetal.insert(kdb.Box(*box))
    check_topmetal(topmetal, rules, CELL)

    for layer, box, net in rects:
        x0, y0, x1, y1 = box
        dsn.append(Rect(xy=[[x0, y0], [x1, y1]], layer=[layer, "drawing"], netname=net))
    return dsn, unit, placement, {"substrate": inner, "boundary": boundary, "shapes": rects + devices}


def floorplan(side_um: float, weights) -> dict:
    """Groups, grid and pitch of the arrays of these weights at this unit side."""
    rules = kit_rules()
    unit = unit_of(side_um, rules)
    groups = arrays.groups(list(weights))
    count = sum(g["units"] for g in groups if g["side"] == "P")
    grid = arrays.grid(count, unit.rows)
    return {"unit": {"side_um": side_um}, "grid": grid, "groups": groups,
            "pitch_um": unit.pitch / 1000, "pitch_set_by": unit.set_by,
            "pitch_bounds_um": {name: value / 1000 for name, value in unit.pitches.items()},
            "rows_under_plate": unit.rows}


@functools.lru_cache(maxsize=None)
def drawn_share(side_um: float, weights: tuple[int, ...]):
    """Top-plate capacitance of side P of the arrays drawn at this side, and their floorplan."""
    plan = floorplan(side_um, weights)
    _, _, _, rings = build(plan)
    found = topplate.share(rings["shapes"], arrays.TOPS["P"], topplate.coefficients())
    box = rings["boundary"]
    plan = {key: value for key, value in plan.items() if key not in ("unit", "groups")}
    plan["cell_um"] = [box.width() / 1000, box.height() / 1000]
    return found, plan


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

# ----------------------------------------------------------------------
# rules.py  own layout rule checks
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import bisect
import math
import sys
from collections import Counter, defaultdict
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

from suggestsar.sizing.cdac import PORT

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
VIA1        = (19, 0)
IND         = (27, 0)
VIA2        = (29, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
MIM         = (36, 0)
PWELL_BLOCK = (46, 21)
VIA3        = (49, 0)
METAL4      = (50, 0)
VIA4        = (66, 0)
METAL5      = (67, 0)
TOPVIA1     = (125, 0)
TOPMETAL1   = (126, 0)
VMIM        = (129, 0)
TOPVIA2     = (133, 0)
TOPMETAL2   = (134, 0)

LABEL       = 25                        # label datatype on every metal

# Connection stacks, lowest first. MIM reaches TopMetal1 only through Vmim,
# because a direct MIM to Metal5 connection would short every capacitor.
TOP_PLATE_STACK = (MIM, VMIM, TOPMETAL1, TOPVIA2, TOPMETAL2)
BOTTOM_STACK    = (METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4, VIA4,
                   METAL5, TOPVIA1, TOPMETAL1)
LABELLED        = (METAL1, METAL2, METAL3, METAL4, METAL5, TOPMETAL1, TOPMETAL2)

# ----------------------------------------------------------------------
# Limits (um)
# ----------------------------------------------------------------------

LATCHUP_RULE  = "LU.b"
LATCHUP_REACH = 20.0

RING_RULE       = "ring"
CENTROID_RULE   = "centroid"
CENTROID_LIMIT  = 0.1                   # pitches
CENTROID_SLACK  = 1e-9                  # pitches, so that exactly the limit passes

RULE_NAMES      = (RING_RULE, CENTROID_RULE, "latchup", "wide")

SUPPLY_NET      = "VSS"
WEIGHT_NET      = PORT                  # side, step, weight, reset level

NEIGHBOURS = (
    # direction        x   y
    ("left",          -1,  0),
    ("right",          1,  0),
    ("top",            0,  1),
    ("bottom",         0, -1),
    ("top-left",      -1,  1),
    ("top-right",      1,  1),
    ("bottom-left",   -1, -1),
    ("bottom-right",   1, -1),
)

# A 360-gon inscribed in the reach circle keeps the tie reach within
# about 1 nm of exact Euclidean distance, so corners are not favoured.
CIRCLE_POINTS = 360


@dataclass(frozen=True)
class WideRule:
    name:    str
    layer:   tuple[int, int]
    width:   float                      # line wider than this
    run:     float                      # parallel run longer than this
    space:   float
    exclude: tuple[int, int] | None = None


WIDE_RULES = (
    WideRule("M1.e",   METAL1,     0.30,  1.0, 0.22),
    WideRule("M1.f",   METAL1,    10.0,  10.0, 0.60),
    WideRule("M2.e",   METAL2,     0.39,  1.0, 0.24),
    WideRule("M2.f",   METAL2,    10.0,  10.0, 0.60),
    WideRule("M3.e",   METAL3,     0.39,  1.0, 0.24),
    WideRule("M3.f",   METAL3,    10.0,  10.0, 0.60),
    WideRule("M4.e",   METAL4,     0.39,  1.0, 0.24),
    WideRule("M4.f",   METAL4,    10.0,  10.0, 0.60),
    WideRule("M5.e",   METAL5,     0.39,  1.0, 0.24),
    WideRule("M5.f",   METAL5,    10.0,  10.0, 0.60),
    WideRule("TM2.bR", TOPMETAL2,  5.0,  50.0, 5.00, exclude=IND),
)


# ----------------------------------------------------------------------
# Results
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Violation:
    rule:    str
    box:     tuple[float, float, float, float]   # left, bottom, right, top
    value:   float | None = None                 # space, distance to tie, or pitches
    message: str = ""

    def describe(self) -> str:
        left, bottom, right, top = self.box
        text = f"{self.rule} ({left:.3f} {bottom:.3f} {right:.3f} {top:.3f})"
        if self.message:
            return f"{text} {self.message}"
        if self.rule == LATCHUP_RULE:
            if self.value is None:
                return text + " no substrate tie"
            return text + f" tie {self.value:.3f} um"
        return text + f" space {self.value:.3f} um"


class LayoutInputError(Exception):
    """The layout cannot be checked."""


# ----------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------

def _to_dbu(value: float, dbu: float) -> int:
    count = value / dbu
    if abs(count - round(count)) > 1e-6:
        raise LayoutInputError(f"{value} um is off the {dbu} um grid")
    return round(count)


def _region(layout: db.Layout, cell: db.Cell, spec: tuple[int, int]) -> db.Region:
    index = layout.find_layer(*spec)
    if index is None:
        return db.Region()
    return db.Region(cell.begin_shapes_rec(index))


def _box(box: db.Box, dbu: float) -> tuple[float, float, float, float]:
    return (round(box.left * dbu, 6), round(box.bottom * dbu, 6),
            round(box.right * dbu, 6), round(box.top * dbu, 6))


def _circle(radius: int) -> db.Polygon:
    points = []
    for step in range(CIRCLE_POINTS):
        angle = 2.0 * math.pi * step / CIRCLE_POINTS
        points.append(db.Point(round(radius * math.cos(angle)),
                               round(radius * math.sin(angle))))
    return db.Polygon(points)


def _points(polygon: db.Polygon) -> np.ndarray:
    points = [(point.x, point.y) for point in polygon.each_point_hull()]
    for hole in range(polygon.holes()):
        points += [(point.x, point.y) for point in polygon.each_point_hole(hole)]
    return np.array(points, dtype=float)


def _farthest(points: np.ndarray, segments: np.ndarray) -> float:
    start = segments[None, :, 0:2]
    delta = segments[None, :, 2:4] - start
    offset = points[:, None, :] - start
    length = np.maximum((delta * delta).sum(axis=2), 1e-12)
    along = np.clip((offset * delta).sum(axis=2) / length, 0.0, 1.0)
    gap = offset - along[:, :, None] * delta
    nearest = np.sqrt((gap * gap).sum(axis=2)).min(axis=1)
    return float(nearest.max())


# ----------------------------------------------------------------------
# LU.b substrate tie reach
# ----------------------------------------------------------------------

def check_latchup(layout: db.Layout, cell: db.Cell) -> list[Violation]:
    dbu = layout.dbu
    reach = _to_dbu(LATCHUP_REACH, dbu)

    # wells and diffusion
    activ = _region(layout, cell, ACTIV)
    psd = _region(layout, cell, PSD)
    no_pwell = _region(layout, cell, NWELL) + _region(layout, cell, PWELL_BLOCK)
    nplus = activ - psd - _region(layout, cell, NSD_BLOCK) - no_pwell
    ties = ((activ & psd) - no_pwell).overlapping(_region(layout, cell, CONT))

    # The kit deck flags only N+ shapes that miss the grown ties entirely.
    # Here every point of the N+ area must be in reach. Diamond sizing lies
    # inside the true reach, so only the rest needs the slower circle sum.
    unsure = nplus - ties.sized(reach, 0)
    if unsure.is_empty():
        return []
    nearby = ties.interacting(unsure.sized(reach + 1))
    uncovered = unsure - nearby.minkowski_sum(_circle(reach))

    # worst vertex per area
    segments = np.array([[edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y]
                         for edge in ties.edges().each()], dtype=float)
    found = []
    for polygon in uncovered.each():
        value = None
        if len(segments):
            value = round(_farthest(_points(polygon), segments) * dbu, 6)
        found.append(Violation(LATCHUP_RULE, _box(polygon.bbox(), dbu), value))
    return found


# ----------------------------------------------------------------------
# Wide-line spacing
# ----------------------------------------------------------------------

def check_wide_spacing(layout: db.Layout, cell: db.Cell,
                       rules: tuple[WideRule, ...] = WIDE_RULES) -> list[Violation]:
    dbu = layout.dbu
    metals: dict[tuple[int, int], db.Region] = {}
    found = []

    for rule in rules:
        if rule.layer not in metals:
            metals[rule.layer] = _region(layout, cell, rule.layer)
        metal = metals[rule.layer]

        # Opening by half the width keeps only the parts wider than the
        # limit. An odd width in database units cannot be halved exactly.
        width = _to_dbu(rule.width, dbu)
        if width % 2:
            raise LayoutInputError(f"{rule.name} width {rule.width} um is odd on the grid")
        half = width // 2
        wide = metal.sized(-half).sized(half) & metal
        if rule.exclude is not None:
            wide -= _region(layout, cell, rule.exclude)

        # A neighbour that is wide over its whole length escapes the
        # two-layer check, so wide parts are also checked among themselves.
        # min_projection is inclusive, hence one unit above the run limit.
        space = _to_dbu(rule.space, dbu)
        run = _to_dbu(rule.run, dbu) + 1
        pairs = metal.separation_check(wide, space, metrics=db.Metrics.Projection,
                                       min_projection=run)
        pairs += wide.space_check(space, metrics=db.Metrics.Projection,
                                  min_projection=run)

        # one violation per merged gap
        for gap in pairs.polygons().merged().each():
            value = min(pair.distance() for pair in pairs.each()
                        if gap.inside(pair.bbox().center()))
            found.append(Violation(rule.name, _box(gap.bbox(), dbu), round(value * dbu, 6)))

    return found


# ----------------------------------------------------------------------
# MIM units and their nets
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Unit:
    box:    db.Box                      # dbu
    top:    str                         # net of the MIM shape
    bottom: str                         # net of the Metal5 under it

    @property
    def dummy(self) -> bool:
        return self.top == SUPPLY_NET and self.bottom == SUPPLY_NET

    # Centres are kept doubled so that odd sizes stay on integers.
    @property
    def site(self) -> tuple[int, int]:
        return (self.box.left + self.box.right, self.box.bottom + self.box.top)

    @property
    def size(self) -> tuple[int, int]:
        return (self.box.width(), self.box.height())


@dataclass(frozen=True)
class Capacitors:
    dbu:    float
    units:  tuple[Unit, ...]
    faults: tuple[tuple[db.Box, str], ...]      # MIM shapes that are not units


@dataclass(frozen=True)
class Array:
    net:     str
    units:   tuple[Unit, ...]           # active units on this top plate
    pitch_x: int | None                 # doubled dbu
    pitch_y: int | None


def _connect_stack(l2n: db.LayoutToNetlist, regions: dict, stack: tuple) -> None:
    for lower, upper in zip(stack, stack[1:]):
        l2n.connect(regions[lower], regions[upper])


def find_capacitors(layout: db.Layout, cell: db.Cell) -> Capacitors:
    """MIM units of a cell with the nets of both plates."""
    dbu = layout.dbu
    mim = _region(layout, cell, MIM)
    if mim.is_empty():
        return Capacitors(dbu, (), ())

    # flat extraction
    l2n = db.LayoutToNetlist(cell.name, dbu)
    regions = {}
    for spec in dict.fromkeys(TOP_PLATE_STACK + BOTTOM_STACK):
        regions[spec] = _region(layout, cell, spec)
        l2n.register(regions[spec], f"{spec[0]}/{spec[1]}")
        l2n.connect(regions[spec])
    _connect_stack(l2n, regions, TOP_PLATE_STACK)
    _connect_stack(l2n, regions, BOTTOM_STACK)

    # Labels inside subcells name no nets, so only the top cell's texts are read.
    for spec in LABELLED:
        index = layout.find_layer(spec[0], LABEL)
        texts = db.Texts() if index is None else db.Texts(cell.shapes(index))
        l2n.register(texts, f"{spec[0]}/{LABEL}")
        l2n.connect(regions[spec], texts)
    l2n.extract_netlist()

    # one unit per merged MIM shape
    units = []
    faults = []
    for polygon in mim.merged().each():
        box = polygon.bbox()
        if not polygon.is_box():
            faults.append((box, "MIM shape is not a rectangle"))
            continue
        top = l2n.probe_net(regions[MIM], box.center())
        bottom = l2n.probe_net(regions[METAL5], box.center())
        if top is None:
            faults.append((box, "MIM shape has no net"))
            continue
        if bottom is None:
            faults.append((box, "MIM shape has no Metal5 bottom plate under its centre"))
            continue
        units.append(Unit(box, top.expanded_name(), bottom.expanded_name()))

    units.sort(key=lambda unit: (unit.site[1], unit.site[0]))
    faults.sort(key=lambda fault: (fault[0].bottom, fault[0].left))
    return Capacitors(dbu, tuple(units), tuple(faults))


def _lines(units: tuple[Unit, ...], axis: int) -> dict[int, list[int]]:
    lines = defaultdict(set)
    for unit in units:
        lines[unit.site[1 - axis]].add(unit.site[axis])
    return {key: sorted(values) for key, values in lines.items()}


# The pitch is the commonest step to the next unit centre along a row (or
# up a column), the smaller step winning a tie. Dummies count as neighbours.
def _pitch(members: list[Unit], lines: dict[int, list[int]], axis: int) -> int | None:
    steps = Counter()
    for unit in members:
        line = lines[unit.site[1 - axis]]
        here = unit.site[axis]
        index = bisect.bisect_right(line, here)
        if index < len(line):
            steps[line[index] - here] += 1
    if not steps:
        return None
    return max(steps.items(), key=lambda item: (item[1], -item[0]))[0]


def find_arrays(capacitors: Capacitors) -> list[Array]:
    """Active units grouped by top-plate net, each with its own pitch."""
    members = defaultdict(list)
    for unit in capacitors.units:
        if not unit.dummy:
            members[unit.top].append(unit)

    rows = _lines(capacitors.units, 0)
    columns = _lines(capacitors.units, 1)
    return [Array(net, tuple(units), _pitch(units, rows, 0), _pitch(units, columns, 1))
            for net, units in sorted(members.items())]


def _where(unit: Unit, dbu: float) -> str:
    x, y = unit.site
    return f"unit at ({x * dbu / 2:.3f}, {y * dbu / 2:.3f}) um"


def _size(size: tuple[int, int], dbu: float) -> str:
    return f"{size[0] * dbu:.3f} x {size[1] * dbu:.3f} um"


def _faults(rule: str, capacitors: Capacitors) -> list[Violation]:
    return [Violation(rule, _box(box, capacitors.dbu), message=f"cannot judge, {text}")
            for box, text in capacitors.faults]


def _summary(capacitors: Capacitors, arrays: list[Array]) -> str:
    active = sum(len(array.units) for array in arrays)
    dummies = len(capacitors.units) - active
    names = ", ".join(array.net for array in arrays) or "none"
    noun = "array" if len(arrays) == 1 else "arrays"
    return f"{len(arrays)} {noun} ({names}), {active} active and {dummies} dummy units"


# ----------------------------------------------------------------------
# Dummy ring
# ----------------------------------------------------------------------

def check_ring(capacitors: Capacitors, notes: list[str] | None = None) -> list[Violation]:
    dbu = capacitors.dbu
    found = _faults(RING_RULE, capacitors)
    if not capacitors.units:
        return found
    arrays = find_arrays(capacitors)
    if notes is not None:
        notes.append(f"{RING_RULE}: {_summary(capacitors, arrays)}")

    sizes = defaultdict(list)
    for unit in capacitors.units:
        sizes[unit.site].append(unit.size)

    # A unit with no pitch on an axis has no neighbour along it.
    for array in arrays:
        for unit in array.units:
            x, y = unit.site
            for direction, across, up in NEIGHBOURS:
                if (across and array.pitch_x is None) or (up and array.pitch_y is None):
                    axis = "x" if across and array.pitch_x is None else "y"
                    text = f"has no {direction} neighbour (no {axis} pitch)"
                else:
                    site = (x + across * (array.pitch_x or 0), y + up * (array.pitch_y or 0))
                    there = sizes.get(site, [])
                    if unit.size in there:
                        continue
                    if there:
                        text = (f"has a {_size(there[0], dbu)} {direction} neighbour,"
                                f" not {_size(unit.size, dbu)}")
                    else:
                        text = f"has no {direction} neighbour"
                found.append(Violation(RING_RULE, _box(unit.box, dbu),
                                       message=f"{_where(unit, dbu)} {text}"))
    return found


# ----------------------------------------------------------------------
# Weight centroids
# ----------------------------------------------------------------------

def _group_name(key: tuple[str, int], nets: set[str]) -> str:
    return f"{key[0]}{key[1]} ({', '.join(sorted(nets))})"


def check_centroid(capacitors: Capacitors, notes: list[str] | None = None) -> list[Violation]:
    dbu = capacitors.dbu
    found = _faults(CENTROID_RULE, capacitors)
    said = [] if notes is None else notes

    for array in find_arrays(capacitors):
        xs = [unit.site[0] for unit in array.units]
        ys = [unit.site[1] for unit in array.units]
        centre_x = (min(xs) + max(xs)) / 2
        centre_y = (min(ys) + max(ys)) / 2

        # weight groups, both reset halves of a step together
        groups = defaultdict(list)
        loose = Counter()
        for unit in array.units:
            match = WEIGHT_NET.match(unit.bottom)
            if match:
                groups[(match.group(1), int(match.group(2)))].append(unit)
            else:
                loose[unit.bottom] += 1
        for net, count in sorted(loose.items()):
            noun = "unit" if count == 1 else "units"
            said.append(f"{CENTROID_RULE}: {array.net} {count} active {noun} on {net}"
                        f" in no weight group, not judged")

        judged = []
        for key in sorted(groups):
            members = groups[key]
            name = _group_name(key, {unit.bottom for unit in members})
            if len(members) < 2:
                said.append(f"{CENTROID_RULE}: {array.net} {name} has 1 unit, not judged")
            else:
                judged.append((name, members))

        if judged and (array.pitch_x is None or array.pitch_y is None):
            box = db.Box()
            for unit in array.units:
                box += unit.box
            axis = "x" if array.pitch_x is None else "y"
            found.append(Violation(CENTROID_RULE, _box(box, dbu),
                                   message=f"cannot judge {array.net}, no {axis} pitch"))
            continue

        worst = None
        for name, members in judged:
            offset_x = sum(unit.site[0] for unit in members) / len(members) - centre_x
            offset_y = sum(unit.site[1] for unit in members) / len(members) - centre_y
            distance = math.hypot(offset_x / array.pitch_x, offset_y / array.pitch_y)
            if worst is None or distance > worst[0]:
                worst = (distance, name)
            if distance > CENTROID_LIMIT + CENTROID_SLACK:
                box = db.Box()
                for unit in members:
                    box += unit.box
                found.append(Violation(
                    CENTROID_RULE, _box(box, dbu), round(distance, 6),
                    f"{name} centroid {distance:.3f} pitch from the {array.net} centre,"
                    f" limit {CENTROID_LIMIT}"))

        if worst is None:
            said.append(f"{CENTROID_RULE}: {array.net} has no group of two or more units")
        else:
            said.append(f"{CENTROID_RULE}: {array.net} worst {worst[1]}"
                        f" {worst[0]:.3f} pitch, limit {CENTROID_LIMIT}")
    return found


# ----------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------

def load(path: str | Path, cell_name: str | None = None) -> tuple[db.Layout, db.Cell]:
    path = Path(path)
    if not path.is_file():
        raise LayoutInputError("no such file")

    layout = db.Layout()
    try:
        layout.read(str(path))
    except Exception as error:
        raise LayoutInputError(f"cannot read ({error})") from error

    if cell_name is not None:
        cell = layout.cell(cell_name)
        if cell is None:
            raise LayoutInputError(f"no cell named {cell_name}")
        return layout, cell

    tops = layout.top_cells()
    if not tops:
        raise LayoutInputError("no top cell")
    if len(tops) > 1:
        names = ", ".join(sorted(top.name for top in tops))
        raise LayoutInputError(f"several top cells ({names}), choose one with --cell")
    return layout, tops[0]


def check_cell(layout: db.Layout, cell: db.Cell, only: tuple[str, ...] | None = None,
               notes: list[str] | None = None) -> list[Violation]:
    chosen = set(RULE_NAMES if only is None else only)
    unknown = chosen - set(RULE_NAMES)
    if unknown:
        raise ValueError(f"unknown rule {', '.join(sorted(unknown))}")

    found = []
    if "latchup" in chosen:
        found += check_latchup(layout, cell)
    if "wide" in chosen:
        found += check_wide_spacing(layout, cell)
    if chosen & {RING_RULE, CENTROID_RULE}:
        capacitors = find_capacitors(layout, cell)
        if RING_RULE in chosen:
            found += check_ring(capacitors, notes)
        if CENTROID_RULE in chosen:
            found += check_centroid(capacitors, notes)
    return sorted(found, key=lambda violation: (violation.rule, violation.box))


def check_file(path: str | Path, cell_name: str | None = None,
               only: tuple[str, ...] | None = None,
               notes: list[str] | None = None) -> list[Violation]:
    layout, cell = load(path, cell_name)
    return check_cell(layout, cell, only, notes)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m suggestsar.layout.rules",
        description="Check LU.b tie reach, wide-line metal spacing, the MIM dummy ring"
                    " and weight centroids.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="cell to check instead of the top cell")
    parser.add_argument("--only", action="append", choices=RULE_NAMES, metavar="RULE",
                        help=f"run only this rule ({', '.join(RULE_NAMES)}), repeatable")
    options = parser.parse_args(argv)
    only = None if options.only is None else tuple(options.only)

    bad_input = False
    violated = False
    for name in options.files:
        notes = []
        try:
            found = check_file(name, options.cell, only, notes)
        except LayoutInputError as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            bad_input = True
            continue

        for note in notes:
            print(f"{name}: note: {note}")
        for violation in found:
            print(f"{name}: {violation.describe()}")
        if found:
            counts = Counter(violation.rule for violation in found)
            detail = ", ".join(f"{rule} {count}" for rule, count in sorted(counts.items()))
            noun = "violation" if len(found) == 1 else "violations"
            print(f"{name}: {len(found)} {noun} ({detail})")
            violated = True
        else:
            print(f"{name}: clean")

    if bad_input:
        return 2
    return 1 if violated else 0


if __name__ == "__main__":
    sys.exit(main())

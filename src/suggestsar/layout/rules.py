# ----------------------------------------------------------------------
# rules.py  own layout rule checks
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import math
import sys
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# ----------------------------------------------------------------------
# Layers (GDS layer, datatype)
# ----------------------------------------------------------------------

ACTIV       = (1, 0)
CONT        = (6, 0)
NSD_BLOCK   = (7, 21)
METAL1      = (8, 0)
METAL2      = (10, 0)
PSD         = (14, 0)
IND         = (27, 0)
METAL3      = (30, 0)
NWELL       = (31, 0)
PWELL_BLOCK = (46, 21)
METAL4      = (50, 0)
METAL5      = (67, 0)
TOPMETAL2   = (134, 0)

# ----------------------------------------------------------------------
# Limits (um)
# ----------------------------------------------------------------------

LATCHUP_RULE  = "LU.b"
LATCHUP_REACH = 20.0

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
    rule:  str
    box:   tuple[float, float, float, float]   # left, bottom, right, top
    value: float | None = None                 # space, or distance to tie

    def describe(self) -> str:
        left, bottom, right, top = self.box
        text = f"{self.rule} ({left:.3f} {bottom:.3f} {right:.3f} {top:.3f})"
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


def check_cell(layout: db.Layout, cell: db.Cell) -> list[Violation]:
    found = check_latchup(layout, cell) + check_wide_spacing(layout, cell)
    return sorted(found, key=lambda violation: (violation.rule, violation.box))


def check_file(path: str | Path, cell_name: str | None = None) -> list[Violation]:
    layout, cell = load(path, cell_name)
    return check_cell(layout, cell)


# ----------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------

def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m suggestsar.layout.rules",
        description="Check LU.b tie reach and wide-line metal spacing.")
    parser.add_argument("files", nargs="+", metavar="FILE.gds")
    parser.add_argument("--cell", help="cell to check instead of the top cell")
    options = parser.parse_args(argv)

    bad_input = False
    violated = False
    for name in options.files:
        try:
            found = check_file(name, options.cell)
        except LayoutInputError as error:
            print(f"{name}: error: {error}", file=sys.stderr)
            bad_input = True
            continue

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

# ----------------------------------------------------------------------
# topplate.py  top-plate parasitic of the drawn arrays, from the kit's coefficients
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from suggestsar.layout import mimfloor

# Magic's extraction rules of the kit, nominal variant: the one the ngspice() style reads
EXTRACT_TECH = Path("libs.tech", "magic", "ihp-sg13g2-extract.tech")
NOMINAL = "variants ()"

# Magic's names for the metals of the kit
TOPMETAL1, TOPMETAL2, METAL5 = "allm6", "allm7", "allm5"
LOWER = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")

AF = 1e-18


class TopPlateError(Exception):
    pass


@dataclass(frozen=True)
class Coefficients:
    """Nominal capacitances of the kit's extraction rules, aF/um2 and aF/um."""
    tm1_sidewall:     float      # TopMetal1 to TopMetal1 across a gap: this over (gap + offset)
    tm1_offset_um:    float
    tm1_area:         float      # TopMetal1 to substrate
    tm1_over_m5:      float      # TopMetal1 over Metal5
    tm2_area:         float      # TopMetal2 to substrate
    tm2_over_tm1:     float
    tm2_over_m5:      float
    halo_um:          float      # reach of the sidewall search


def _numbers(line: str, count: int, path: Path) -> list[float]:
    words = line.split()
    try:
        return [float(word) for word in words[len(words) - count:]]
    except ValueError:
        raise TopPlateError(f"{path}: unparsed line {line.strip()!r}") from None


def coefficients(path: str | Path | None = None) -> Coefficients:
    """The coefficients above, read from the nominal variant of the kit's extraction rules."""
    if path is None:
        path = mimfloor.kit_root() / EXTRACT_TECH
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise TopPlateError(f"{path}: {error}") from None

    wanted = {
        ("defaultsidewall", TOPMETAL1): 2,
        ("defaultareacap", TOPMETAL1): 1,
        ("defaultoverlap", TOPMETAL1, METAL5): 1,
        ("defaultareacap", TOPMETAL2): 1,
        ("defaultoverlap", TOPMETAL2, TOPMETAL1): 1,
        ("defaultoverlap", TOPMETAL2, METAL5): 1,
    }
    found: dict[tuple, list[float]] = {}
    halo = None
    inside = False
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("#"):
            continue
        if words[0] == "sidehalo" and halo is None:
            halo = _numbers(line, 1, path)[0]
        if words[0] == "variants":
            inside = line.strip() == NOMINAL
            continue
        if not inside:
            continue
        # defaultoverlap TYPES PLANE TYPES PLANE CAP; the others TYPES PLANE CAP [OFFSET]
        if words[0] == "defaultoverlap" and len(words) == 6:
            key = (words[0], words[1], words[3])
        elif words[0] in ("defaultsidewall", "defaultareacap") and len(words) in (4, 5):
            key = (words[0], words[1])
        else:
            continue
        if key in wanted and key not in found:
            found[key] = _numbers(line, wanted[key], path)

    missing = [" ".join(key) for key in wanted if key not in found]
    if missing:
        raise TopPlateError(f"{path}: no {', '.join(missing)} in the nominal variant")
    if halo is None:
        raise TopPlateError(f"{path}: no sidehalo")
    sidewall = found[("defaultsidewall", TOPMETAL1)]
    return Coefficients(
        tm1_sidewall=sidewall[0], tm1_offset_um=sidewall[1],
        tm1_area=found[("defaultareacap", TOPMETAL1)][0],
        tm1_over_m5=found[("defaultoverlap", TOPMETAL1, METAL5)][0],
        tm2_area=found[("defaultareacap", TOPMETAL2)][0],
        tm2_over_tm1=found[("defaultoverlap", TOPMETAL2, TOPMETAL1)][0],
        tm2_over_m5=found[("defaultoverlap", TOPMETAL2, METAL5)][0],
        halo_um=halo)

# ----------------------------------------------------------------------
# The arrays' share
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Share:
    """Top-plate capacitance of one side to VSS and to the substrate, fF, by its parts."""
    sidewall_ff:   float         # top-plate TopMetal1 to the ring's VSS TopMetal1
    substrate_ff:  float         # top-plate TopMetal1 over no lower metal
    over_vss_ff:   float         # top-plate TopMetal1 over VSS Metal5 outside the MIM
    exit_ff:       float         # the TopMetal2 exit over VSS TopMetal1, VSS Metal5 and bare field
    edge_um:       float         # length of top-plate edge facing VSS TopMetal1
    gap_um:        float         # nearest such gap

    @property
    def total_ff(self) -> float:
        return self.sidewall_ff + self.substrate_ff + self.over_vss_ff + self.exit_ff


def _region(shapes, layer: str, net: str | None = None) -> kdb.Region:
    region = kdb.Region()
    for name, box, owner in shapes:
        if name == layer and (net is None or owner == net):
            region.insert(kdb.Box(*box))
    return region.merged()


def _um2(region: kdb.Region) -> float:
    return region.area() * 1e-6


def share(shapes, top: str, found: Coefficients) -> Share:
    """One side's top-plate capacitance to VSS and substrate from its drawn shapes.

    shapes holds (layer, box in nm, net) for every drawn shape of the cell, the PCells'
    Metal5 plates, MIMs and TopMetal1 pads included. The sidewall is taken only between
    facing edges of the top plate's and VSS TopMetal1 within the halo, as length times
    the coefficient over (gap + offset). Fringe from an edge down onto lower metal is
    left out.
    """
    sheet = _region(shapes, "TopMetal1", top)
    if sheet.is_empty():
        raise TopPlateError(f"{top}: no TopMetal1 on the top plate")
    vss_tm1 = _region(shapes, "TopMetal1", "VSS")
    vss_m5 = _region(shapes, "Metal5", "VSS")
    mim = _region(shapes, "MIM")
    lower = kdb.Region()
    for layer in LOWER:
        lower += _region(shapes, layer)
    lower.merge()

    halo = round(found.halo_um * 1000)
    pairs = sheet.separation_check(vss_tm1, halo, False, kdb.Metrics.Projection)
    sidewall = edge = 0.0
    gap = None
    for pair in pairs.each():
        length = min(pair.first.length(), pair.second.length()) * 1e-3
        distance = pair.distance() * 1e-3
        sidewall += length * found.tm1_sidewall / (distance + found.tm1_offset_um)
        edge += length
        gap = distance if gap is None else min(gap, distance)
    if gap is None:
        raise TopPlateError(f"{top}: no VSS TopMetal1 within {found.halo_um:g} um of the top plate")

    substrate = _um2(sheet - lower) * found.tm1_area
    over_vss = _um2((sheet & vss_m5) - mim) * found.tm1_over_m5

    exit_metal = _region(shapes, "TopMetal2", top)
    on_tm1 = exit_metal & vss_tm1
    on_m5 = (exit_metal - _region(shapes, "TopMetal1")) & vss_m5
    bare = exit_metal - _region(shapes, "TopMetal1") - lower
    exit_cap = (_um2(on_tm1) * found.tm2_over_tm1 + _um2(on_m5) * found.tm2_over_m5
                + _um2(bare) * found.tm2_area)

    return Share(sidewall * AF * 1e15, substrate * AF * 1e15, over_vss * AF * 1e15,
                 exit_cap * AF * 1e15, edge, gap)

# ----------------------------------------------------------------------
# mimfloor.py  smallest cmim side the kit's MIM rules allow
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import json
import math
import os
import xml.etree.ElementTree as ElementTree
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb

from suggestsar.layout import tech
from suggestsar.sim.ngspice import KIT

# ----------------------------------------------------------------------
# Kit files
# ----------------------------------------------------------------------

TECH_DIR    = Path("libs.tech", "klayout", "tech")
RULES_JSON  = TECH_DIR / "drc" / "rule_decks" / "sg13g2_tech_default.json"
LAYER_FILE  = TECH_DIR / "sg13g2.lyp"
PYCELL_DIR  = Path("libs.tech", "klayout", "python")

TOPMETAL1   = "TopMetal1.drawing"
CELL        = "cmim"
DBU         = 0.001


class MimFloorError(Exception):
    pass


@dataclass(frozen=True)
class MimRules:
    grid_um:          float
    tm1_min_width_um: float
    mim_min_um:       float
    mim_min_area_um2: float
    topmetal1:        tuple[int, int]


@dataclass(frozen=True)
class Floor:
    side_um: float
    set_by:  str            # the rule that binds: MIM.a, MIM.f or both


def kit_root() -> Path:
    """The kit folder under PDK_ROOT, checked before any kit file is read."""
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise MimFloorError("PDK_ROOT: not set")
    kit = Path(root) / KIT
    for needed in (kit / TECH_DIR, kit / PYCELL_DIR):
        if not needed.is_dir():
            raise MimFloorError(f"PDK_ROOT: {root} holds no {KIT} kit ({needed} missing)")
    return kit

# ----------------------------------------------------------------------
# Rules
# ----------------------------------------------------------------------


def _rule(table: dict, key: str, path: Path) -> float:
    if key not in table:
        raise MimFloorError(f"{path}: no drc_rules key {key}")
    value = table[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
        raise MimFloorError(f"{path}: drc_rules key {key} is not a positive number ({value!r})")
    return float(value)


def layer_number(path: Path, name: str) -> tuple[int, int]:
    """GDS layer and datatype of a named layer in a KLayout layer file."""
    try:
        root = ElementTree.parse(path).getroot()
    except (OSError, ElementTree.ParseError) as error:
        raise MimFloorError(f"{path}: {error}") from None
    if root.tag != "layer-properties":
        raise MimFloorError(f"{path}: root element {root.tag}, not layer-properties")

    found = set()
    for entry in root.iter("properties"):
        if (entry.findtext("name") or "").strip() != name:
            continue
        source = (entry.findtext("source") or "").split("@")[0].strip()
        try:
            layer, datatype = (int(part) for part in source.split("/"))
        except ValueError:
            raise MimFloorError(f"{path}: {name} has source {source!r}, not layer/datatype") from None
        found.add((layer, datatype))

    if not found:
        raise MimFloorError(f"{path}: no layer named {name}")
    if len(found) > 1:
        raise MimFloorError(f"{path}: {name} names {len(found)} different layers")
    return found.pop()


def rules(rules_json: str | Path | None = None, layer_file: str | Path | None = None) -> MimRules:
    """TM1.a, MIM.a, MIM.f, the grid and the TopMetal1 layer, from the kit's rule deck and layer file."""
    if rules_json is None or layer_file is None:
        kit = kit_root()
        rules_json = kit / RULES_JSON if rules_json is None else rules_json
        layer_file = kit / LAYER_FILE if layer_file is None else layer_file
    rules_json, layer_file = Path(rules_json), Path(layer_file)

    try:
        deck = json.loads(rules_json.read_text())
    except (OSError, ValueError) as error:
        raise MimFloorError(f"{rules_json}: {error}") from None
    table = deck.get("drc_rules") if isinstance(deck, dict) else None
    if not isinstance(table, dict):
        raise MimFloorError(f"{rules_json}: no drc_rules table")

    return MimRules(grid_um=_rule(table, "grid", rules_json),
                    tm1_min_width_um=_rule(table, "TM1_a", rules_json),
                    mim_min_um=_rule(table, "Mim_a", rules_json),
                    mim_min_area_um2=_rule(table, "Mim_f", rules_json),
                    topmetal1=layer_number(layer_file, TOPMETAL1))

# ----------------------------------------------------------------------
# Measurement
# ----------------------------------------------------------------------


def _nm(value_um: float, what: str) -> int:
    """Length in whole nanometres, refusing anything between them."""
    exact = value_um * 1000
    whole = round(exact)
    if abs(exact - whole) > 1e-6:
        raise MimFloorError(f"{what} {value_um} um is not a whole number of nanometres")
    return whole


def _grid_nm(found: MimRules) -> int:
    grid = _nm(found.grid_um, "grid")
    if grid <= 0:
        raise MimFloorError(f"grid {found.grid_um} um is not positive")
    return grid


def narrow_topmetal(region: kdb.Region, min_width_nm: int) -> int:
    """Number of TopMetal1 width violations below min_width_nm."""
    if region.is_empty():
        raise MimFloorError("TopMetal1: no shapes drawn")
    if min_width_nm <= 0:
        raise MimFloorError(f"TopMetal1: minimum width {min_width_nm} nm is not positive")
    return region.merged().width_check(int(min_width_nm)).count()


def _draw(side_nm: int, topmetal1: tuple[int, int]) -> kdb.Region:
    try:
        tech.load_library()
    except (ImportError, OSError, KeyError) as error:
        raise MimFloorError(f"{tech.LIBRARY}: PCell library not loaded ({error})") from None

    layout = kdb.Layout()
    layout.dbu = DBU
    layout.technology_name = "sg13g2"
    side = f"{side_nm / 1000:.3f}u"
    cell = layout.create_cell(CELL, tech.LIBRARY, {"w": side, "l": side})
    if cell is None:
        raise MimFloorError(f"{tech.LIBRARY}: no {CELL} PCell")

    index = layout.find_layer(*topmetal1)
    region = kdb.Region() if index is None else kdb.Region(cell.begin_shapes_rec(index))
    region.merge()
    return region


def topmetal(side_um: float, found: MimRules | None = None) -> kdb.Region:
    """Merged TopMetal1 of a square cmim PCell of the given side."""
    side_nm, found = _checked_side(side_um, found)
    return _draw(side_nm, found.topmetal1)


@functools.lru_cache(maxsize=None)
def _violations(side_nm: int, topmetal1: tuple[int, int], min_width_nm: int) -> int:
    return narrow_topmetal(_draw(side_nm, topmetal1), min_width_nm)


def _checked_side(side_um: float, found: MimRules | None) -> tuple[int, MimRules]:
    kit_root()
    if found is None:
        found = rules()
    side_nm = _nm(side_um, "side")
    if side_nm % _grid_nm(found):
        raise MimFloorError(f"side {side_um} um is off the {found.grid_um} um grid")
    if side_nm < _nm(found.mim_min_um, "Mim_a"):
        raise MimFloorError(f"side {side_um} um is below Mim_a {found.mim_min_um} um")
    return side_nm, found


def _area_nm2(found: MimRules) -> int:
    exact = found.mim_min_area_um2 * 1e6
    whole = round(exact)
    if abs(exact - whole) > 1e-3:
        raise MimFloorError(f"Mim_f {found.mim_min_area_um2} um2 is not a whole number of square nanometres")
    return whole


def check_side(side_um: float, found: MimRules | None = None) -> None:
    """Refuse a square side off the grid, under MIM.a or whose area is under MIM.f."""
    side_nm, found = _checked_side(side_um, found)
    if side_nm * side_nm < _area_nm2(found):
        raise MimFloorError(f"side {side_um} um: {side_nm * side_nm / 1e6:.4f} um2 is below Mim_f "
                            f"{found.mim_min_area_um2} um2 (MIM.f)")


def floor(found: MimRules | None = None) -> Floor:
    """Smallest square side on the grid that meets MIM.a and MIM.f, and the rule that sets it."""
    kit_root()
    if found is None:
        found = rules()
    grid = _grid_nm(found)
    by_width = -(-_nm(found.mim_min_um, "Mim_a") // grid) * grid
    area = _area_nm2(found)
    by_area = math.isqrt(area)
    if by_area * by_area < area:
        by_area += 1
    by_area = -(-by_area // grid) * grid
    side_nm = max(by_width, by_area)
    if by_area > by_width:
        set_by = "MIM.f"
    elif by_width > by_area:
        set_by = "MIM.a"
    else:
        set_by = "MIM.a and MIM.f"
    return Floor(round(side_nm / 1000, 3), set_by)


def smallest_legal_side(found: MimRules | None = None) -> float:
    """The floor's side in um."""
    return floor(found).side_um


def pad_legal(side_um: float, found: MimRules | None = None) -> bool:
    """True when the bare cmim PCell of this side meets TM1.a with no TopMetal1 drawn over its pad."""
    side_nm, found = _checked_side(side_um, found)
    return _violations(side_nm, found.topmetal1, _nm(found.tm1_min_width_um, "TM1_a")) == 0

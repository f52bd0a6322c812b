# ----------------------------------------------------------------------
# mimfloor.py  smallest cmim side legal under TM1.a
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
    topmetal1:        tuple[int, int]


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
    """TM1.a, Mim.a, the grid and the TopMetal1 layer, from the kit's rule deck and layer file."""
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


def side_legal(side_um: float, found: MimRules | None = None) -> bool:
    """True when the square cmim PCell of this side meets TM1.a."""
    side_nm, found = _checked_side(side_um, found)
    return _violations(side_nm, found.topmetal1, _nm(found.tm1_min_width_um, "TM1_a")) == 0


def smallest_legal_side(found: MimRules | None = None, largest_um: float = 20.0) -> float:
    """First square side from Mim_a upward, on the grid, whose PCell meets TM1.a."""
    kit_root()
    if found is None:
        found = rules()
    grid = _grid_nm(found)
    width = _nm(found.tm1_min_width_um, "TM1_a")
    first = -(-_nm(found.mim_min_um, "Mim_a") // grid) * grid
    last = math.floor(largest_um * 1000 + 1e-6)

    for side_nm in range(first, last + 1, grid):
        if _violations(side_nm, found.topmetal1, width) == 0:
            return round(side_nm / 1000, 3)
    raise MimFloorError(f"{CELL}: no side from {first / 1000:.3f} to {largest_um} um meets TM1.a "
                        f"({found.tm1_min_width_um} um)")

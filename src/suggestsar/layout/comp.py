# ----------------------------------------------------------------------
# comp.py  StrongARM comparator layout
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import klayout.db as kdb
import numpy as np
from laygo2.object.database import Design
from laygo2.object.physical import Pin, Rect, Text

from suggestsar.layout import tech
from suggestsar.layout.lef import write_lef
from suggestsar.layout.writer import Writer, render

CELL  = "sar8_comp"
PORTS = ("VDD", "VSS", "CLK", "INP", "INN", "OUTP", "OUTN", "RDY")

# direction and use of each port in the LEF abstract
PIN_USE = {
    "VDD":  ("INOUT",  "POWER"),
    "VSS":  ("INOUT",  "GROUND"),
    "CLK":  ("INPUT",  "CLOCK"),
    "INP":  ("INPUT",  "SIGNAL"),
    "INN":  ("INPUT",  "SIGNAL"),
    "OUTP": ("OUTPUT", "SIGNAL"),
    "OUTN": ("OUTPUT", "SIGNAL"),
    "RDY":  ("OUTPUT", "SIGNAL"),
}

# ----------------------------------------------------------------------
# Floorplan
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Device:
    name:    str
    role:    str
    gate:    str
    source:  str                # net on the source rail (even strips)
    drain:   str                # net on the drain rail (odd strips)
    half:    bool = False       # one of two mirrored halves of the device
    lowered: bool = False       # gate and drain on the outer rails G2 and D2, source also on S2


@dataclass(frozen=True)
class RowPlan:
    name:    str
    kind:    str
    flipped: bool               # gate contact above the Activ
    columns: tuple              # (column, left device, right device or None)
    packed:  bool = False       # own columns, side by side from the axis


# Rows from bottom to top. Column 0 is centred on the axis of symmetry and
# the other columns are mirrored pairs counted outwards, except the last
# logic column, which holds the ready inverter on the right only. The core
# rows (latch_n, latch_p) and the logic rows (logic_p, logic_n) keep their
# own columns, but share column 1. The P-channel rows sit inside the n-well
# ring, between the two channels of crossing tracks.
#
# The input pair is drawn in common centroid, as halves placed ABBA with inn
# inside. Its outer halves are joined by the inner rails G and D, which pass
# over the inner halves, so inn takes the outer rails G2 and D2. A second
# tail rail S2 runs above D2 and D2 spans the row like D, so dn sees the
# same neighbours, length and crossings as dp. S2 sits SHIELD further from
# D2 than S sits from D, which matched the tail coupling of dp and dn on the
# extracted netlist.
INNER = Device("inn", "input", "INN", "tail", "dn", half=True, lowered=True)
OUTER = Device("inp", "input", "INP", "tail", "dp", half=True)
FLOORPLAN = (
    RowPlan("tail", "nmos", False, (
        (0, Device("tail", "tail", "CLK", "VSS", "tail"), None),
    )),
    RowPlan("input", "nmos", False, ((1, INNER, INNER), (2, OUTER, OUTER)), packed=True),
    RowPlan("latch_n", "nmos", False, (
        (1, Device("lnp", "latch_n", "rp", "dp", "rn"), Device("lnn", "latch_n", "rn", "dn", "rp")),
    )),
    RowPlan("latch_p", "pmos", True, (
        (1, Device("lpp", "latch_p", "rp", "VDD", "rn"), Device("lpn", "latch_p", "rn", "VDD", "rp")),
        (2, Device("rsrn", "reset_out", "CLK", "VDD", "rn"), Device("rsrp", "reset_out", "CLK", "VDD", "rp")),
        (3, Device("rsdp", "reset_int", "CLK", "VDD", "dp"), Device("rsdn", "reset_int", "CLK", "VDD", "dn")),
    )),
    RowPlan("logic_p", "pmos", False, (
        (1, Device("bfnp", "buffer_p", "rn", "VDD", "an"), Device("bfpp", "buffer_p", "rp", "VDD", "ap")),
        (2, Device("rdpa", "logic_p", "an", "VDD", "sr"), Device("rdpb", "logic_p", "ap", "rb", "sr")),
        (3, Device("snpa", "logic_p", "an", "VDD", "sn"), Device("sppa", "logic_p", "ap", "VDD", "sp")),
        (4, Device("snpb", "logic_p", "OUTP", "OUTN", "sn"), Device("sppb", "logic_p", "OUTN", "OUTP", "sp")),
        (5, None, Device("rdop", "logic_p", "rb", "VDD", "RDY")),
    )),
    RowPlan("logic_n", "nmos", True, (
        (1, Device("bfnn", "buffer_n", "rn", "VSS", "an"), Device("bfpn", "buffer_n", "rp", "VSS", "ap")),
        (2, Device("rdna", "logic_n", "an", "VSS", "rb"), Device("rdnb", "logic_n", "ap", "VSS", "rb")),
        (3, Device("snna", "logic_n", "an", "VSS", "OUTN"), Device("spna", "logic_n", "ap", "VSS", "OUTP")),
        (4, Device("snnb", "logic_n", "OUTP", "VSS", "OUTN"), Device("spnb", "logic_n", "OUTN", "VSS", "OUTP")),
        (5, None, Device("rdon", "logic_n", "rb", "VSS", "RDY")),
    )),
)
SYSTEMS = {"core": ("latch_n", "latch_p"), "logic": ("logic_p", "logic_n")}
SLOT_COUNT = {"core": {1: 2, 2: 1, 3: 1}, "logic": {1: 2, 2: 2, 3: 1, 4: 2, 5: 2}}

# Metal3 lines: net, column system, column, slot (counted outwards) and the
# rails they land on. "ch1:net" and "ch2:net" name the crossing track of that
# net in the channel below and above the P-channel rows. A rail marked "~"
# is only reached, without a via, to give a line the length of its twin.
LINES = {
    -1: (
        ("rp",   "core",  1, 0, ("latch_n.G", "ch1:rp", "latch_p.G")),
        ("rn",   "core",  1, 1, ("latch_n.D", "ch1:rn", "latch_p.D", "logic_p.G", "logic_n.G")),
        ("CLK",  "core",  2, 0, ("tail.G", "latch_p.G")),
        ("dp",   "core",  3, 0, ("input.D", "latch_n.S", "latch_p.D")),
        ("an",   "logic", 1, 0, ("logic_p.D", "ch2:an", "logic_n.D")),
        ("sr",   "logic", 2, 0, ("logic_p.D", "ch2:sr")),
        ("rb",   "logic", 2, 1, ("~logic_p.S", "ch2:rb", "logic_n.D")),
        ("an",   "logic", 3, 0, ("logic_p.G", "ch2:an", "logic_n.G")),
        ("OUTP", "logic", 4, 0, ("logic_p.G", "ch2:OUTP", "logic_n.G")),
        ("OUTN", "logic", 4, 1, ("logic_p.S", "ch2:OUTN", "logic_n.D")),
    ),
    1: (
        ("rn",   "core",  1, 0, ("latch_n.G", "ch1:rn", "latch_p.G")),
        ("rp",   "core",  1, 1, ("latch_n.D", "ch1:rp", "latch_p.D", "logic_p.G", "logic_n.G")),
        ("CLK",  "core",  2, 0, ("tail.G", "latch_p.G")),
        ("dn",   "core",  3, 0, ("~input.D", "input.D2", "latch_n.S", "latch_p.D")),
        ("ap",   "logic", 1, 0, ("logic_p.D", "ch2:ap", "logic_n.D")),
        ("sr",   "logic", 2, 0, ("logic_p.D", "ch2:sr")),
        ("rb",   "logic", 2, 1, ("logic_p.S", "ch2:rb", "logic_n.D")),
        ("ap",   "logic", 3, 0, ("logic_p.G", "ch2:ap", "logic_n.G")),
        ("OUTN", "logic", 4, 0, ("logic_p.G", "ch2:OUTN", "logic_n.G")),
        ("OUTP", "logic", 4, 1, ("logic_p.S", "ch2:OUTP", "logic_n.D")),
        ("rb",   "logic", 5, 0, ("logic_p.G", "ch2:rb", "logic_n.G")),
        ("RDY",  "logic", 5, 1, ("logic_p.D", "logic_n.D")),
    ),
}

# Rails that run out to the rings on both sides. The P-channel logic row
# instead reaches the n-well ring through its source strips.
RING_RAILS = {"tail.S": "VSS", "logic_n.S": "VSS", "latch_p.S": "VDD"}
STRAPPED_ROW = "logic_p"

# ----------------------------------------------------------------------
# Spacing (nm)
# ----------------------------------------------------------------------

GRID        = tech.RESOLUTION
TRACK       = tech.PITCH["Metal3"]
CENTRE_GAP  = 280
COLUMN_GAP  = 280
LANDING     = tech.RULES["via"] // 2 + tech.RULES["mn_via_end"]
RAIL_SPACE  = tech.SPACE["Metal2"]
RING        = tech.RULES["tap"]
WELL_MARGIN = 250           # P+ Activ to the n-well ring, above pSD.c plus pSD.d1
SUB_MARGIN  = 330           # N+ Activ to the substrate ring, pSD.j plus the ring's pSD
LOWERED     = tech.PITCH["Metal2"]
SHIELD      = 20            # S2 to D2 beyond the S to D spacing
PIN_LENGTH  = 720           # pin stub at the cell edge, Mn.d with a 0.2 um width

# Lower layer, upper layer, least distance between the top of the first and
# the bottom of the second when stacking rows. Landing covers the Metal3
# landings on a row's rails, so lines ending on neighbouring rows keep
# their spacing.
STACKING = (
    ("GatPoly", "GatPoly", 180), ("GatPoly", "Activ", 70), ("Activ", "GatPoly", 70), ("Activ", "Activ", 210),
    ("Metal1", "Metal1", 180), ("Metal2", "Metal2", 210),
    ("NActiv", "NWell", 310), ("NWell", "NActiv", 310),
    ("pSD", "NActiv", 180), ("NActiv", "pSD", 180), ("pSD", "NGate", 300), ("NGate", "pSD", 300),
    ("NTap", "pSD", 30), ("pSD", "NTap", 30),
    ("Landing", "Landing", 210),
)

SUB_RING  = {"Activ": (0, RING), "Metal1": (0, RING), "pSD": (-30, RING + 30)}
WELL_RING_BOTTOM = {"Activ": (0, RING), "Metal1": (0, RING), "NTap": (0, RING), "NWell": (-240, RING)}
WELL_RING_TOP    = {"Activ": (0, RING), "Metal1": (0, RING), "NTap": (0, RING), "NWell": (-240, RING + 240)}
TRACK_ONLY       = {"Metal2": (-100, 100)}


def snap(value: float) -> int:
    return int(math.ceil(value / GRID)) * GRID


def track_at_least(value: int) -> int:
    return int(math.ceil(value / TRACK)) * TRACK

# ----------------------------------------------------------------------
# Geometry
# ----------------------------------------------------------------------


@dataclass
class Row:
    plan:    RowPlan
    height:  int
    drain:   int
    y:       int = 0

    @property
    def transforms(self) -> tuple[str, str]:
        return ("R180", "MX") if self.plan.flipped else ("MY", "R0")

    @property
    def lowered(self) -> bool:
        return any(device and device.lowered for _, left, right in self.plan.columns for device in (left, right))

    def local(self) -> dict:
        gate, drain, top = self.offset("G"), self.offset("D"), self.offset("D")
        if self.lowered:
            gate, drain, top = self.offset("G2"), self.offset("D2"), self.offset("S2")
        extent = {"GatPoly": (tech.POLY_BAR[0], self.height + 180), "Activ": (0, self.height),
                  "Metal1": (min(tech.GATE_M1[0], gate - 145), max(drain + 145, tech.SOURCE_PAD)),
                  "Metal2": (gate - 100, top + 100),
                  "Landing": (gate - LANDING, top + LANDING)}
        if self.plan.kind == "nmos":
            extent["NActiv"] = extent["NGate"] = (0, self.height)
        else:
            extent["pSD"] = (tech.POLY_BAR[0] - 20, self.height + tech.RULES["psd_pgate"])
        if self.plan.flipped:
            extent = {name: (-high, -low) for name, (low, high) in extent.items()}
        return extent

    def offset(self, name: str) -> int:
        return {"G": tech.GATE_RAIL, "S": tech.SOURCE_RAIL, "D": self.drain,
                "G2": tech.GATE_RAIL - LOWERED, "D2": self.drain + LOWERED,
                "S2": 2 * self.drain + LOWERED - tech.SOURCE_RAIL + SHIELD}[name]

    def rail(self, name: str) -> int:
        offset = self.offset(name)
        return self.y - offset if self.plan.flipped else self.y + offset

    def edges(self) -> dict:
        return {name: (self.y + low, self.y + high) for name, (low, high) in self.local().items()}


def stack(frontier: dict, extent: dict) -> int:
    """Lowest origin for a block with the given layer extents above the frontier."""
    origin = 0
    for lower, upper, space in STACKING:
        if lower in frontier and upper in extent:
            origin = max(origin, frontier[lower] + space - extent[upper][0])
    origin = snap(origin)
    for name, (low, high) in extent.items():
        frontier[name] = max(frontier.get(name, -math.inf), origin + high)
    return origin


def roles() -> dict[str, str]:
    """Device kind of every role the floorplan draws."""
    found = {}
    for plan in FLOORPLAN:
        for _, left, right in plan.columns:
            for device in filter(None, (left, right)):
                found[device.role] = plan.kind
    return found


def drawn_size(device: Device, values: dict) -> dict:
    """Size of one placed instance. A half keeps the finger width if it can.

    An odd gate count cannot be shared out, so each half then takes every
    gate at half the finger width. LVS compares total width only.
    """
    ng = int(values["ng"])
    if not device.half:
        return {"w_um": values["w_um"], "l_um": values["l_um"], "ng": ng}
    return {"w_um": values["w_um"] / 2, "l_um": values["l_um"], "ng": ng // 2 if ng % 2 == 0 else ng}


def read_sizes(design_dir: Path) -> dict:
    sizes = json.loads((Path(design_dir) / "sizes.json").read_text())
    return checked(sizes[CELL]["devices"])


def checked(devices: dict) -> dict:
    """The devices, refused where the floorplan cannot draw them."""
    for role, kind in roles().items():
        if role not in devices:
            raise ValueError(f"{CELL} has no size for {role}")
        device = devices[role]
        if device["kind"] != kind:
            raise ValueError(f"{role} is drawn as {kind}, not {device['kind']}")
        if device["l_um"] < 0.13 or int(device["ng"]) < 1 or int(device["ng"]) != device["ng"]:
            raise ValueError(f"{role}: l={device['l_um']} um, ng={device['ng']} cannot be drawn")
    for plan in FLOORPLAN:
        for _, left, right in plan.columns:
            for device in filter(None, (left, right)):
                size = drawn_size(device, devices[device.role])
                tech.finger_width(size["w_um"], size["ng"])
    return devices

# ----------------------------------------------------------------------
# Segments on Metal2 rails
# ----------------------------------------------------------------------


class Rails:
    """Metal2 pieces per rail, extended and joined as the lines demand."""

    def __init__(self):
        self.pieces = {}            # rail -> list of [left, right, net, from_device]

    def add(self, rail: str, left: int, right: int, net: str) -> None:
        self.pieces.setdefault(rail, []).append([left, right, net, True])

    def reach(self, rail: str, x: int, net: str) -> None:
        """Make a piece of net on rail cover a landing centred at x."""
        pieces = self.pieces.setdefault(rail, [])
        left, right = x - LANDING, x + LANDING
        own = [piece for piece in pieces if piece[2] == net]
        if any(piece[0] <= left and right <= piece[1] for piece in own):
            return
        if not own:
            pieces.append([left, right, net, False])
            return
        nearest = min(own, key=lambda piece: max(piece[0] - x, x - piece[1], 0))
        nearest[0], nearest[1] = min(nearest[0], left), max(nearest[1], right)

    def finish(self) -> None:
        for rail, pieces in self.pieces.items():
            pieces.sort()
            joined = [pieces[0]]
            for piece in pieces[1:]:
                last = joined[-1]
                if piece[2] == last[2]:
                    last[1] = max(last[1], piece[1])
                    last[3] = last[3] and piece[3]
                elif piece[0] - last[1] < RAIL_SPACE:
                    raise RuntimeError(f"rail {rail}: {last[2]} and {piece[2]} meet near x={piece[0] / 1000:.3f} um")
                else:
                    joined.append(piece)
            self.pieces[rail] = joined

# ----------------------------------------------------------------------
# Generator
# ----------------------------------------------------------------------


def place_slots(start: int, count: int) -> list[int]:
    first = track_at_least(start + LANDING)
    return [first + index * TRACK for index in range(count)]


def assign_tracks(landings: dict) -> tuple[dict, int]:
    """Left-edge packing of the nets crossing a channel onto Metal2 tracks."""
    spans = sorted((min(xs) - LANDING, max(xs) + LANDING, net) for net, xs in landings.items())
    ends, track = [], {}
    for left, right, net in spans:
        for index, end in enumerate(ends):
            if left - end >= RAIL_SPACE:
                ends[index], track[net] = right, index
                break
        else:
            ends.append(right)
            track[net] = len(ends) - 1
    return track, len(ends)


def check_lines(lines: list) -> None:
    """Metal3 lines in the same place must keep the Metal3 spacing."""
    least = tech.WIDTH["Metal3"] + tech.SPACE["Metal3"]
    for index, (net, x, low, high) in enumerate(lines):
        for other, x2, low2, high2 in lines[index + 1:]:
            if abs(x - x2) < least and low < high2 + tech.SPACE["Metal3"] and low2 < high + tech.SPACE["Metal3"]:
                raise RuntimeError(f"Metal3 lines of {net} and {other} clash at x={x / 1000:.3f} um")


def build(devices: dict) -> tuple[Design, dict]:
    """laygo2 design of the comparator and the ring boxes it needs."""
    tech.load_library()
    templates = {"nmos": tech.NMOS_CELL, "pmos": tech.PMOS_CELL}
    kinds = roles()

    def size(device: Device) -> dict:
        return drawn_size(device, devices[device.role])

    def geometry(device: Device) -> dict:
        return tech.mos_geometry(kinds[device.role], **size(device))

    plans = {plan.name: plan for plan in FLOORPLAN}

    # columns and their Metal3 slots, as distances from the axis
    widths = {system: {} for system in SYSTEMS}
    for system, names in SYSTEMS.items():
        for name in names:
            for column, left, right in plans[name].columns:
                for device in filter(None, (left, right)):
                    widths[system][column] = max(widths[system].get(column, 0), geometry(device)["width"])
    start, end, slots = {}, {}, {}
    first = CENTRE_GAP // 2
    shared = max(widths["core"][1], widths["logic"][1])
    for system in SYSTEMS:
        start[system, 1] = first
        slots[system, 1] = place_slots(first, SLOT_COUNT[system][1])
        end[system, 1] = max(first + shared, slots[system, 1][-1] + LANDING)
        for column in sorted(widths[system])[1:]:
            start[system, column] = end[system, column - 1] + COLUMN_GAP
            slots[system, column] = place_slots(start[system, column], SLOT_COUNT[system][column])
            end[system, column] = max(start[system, column] + widths[system][column],
                                      slots[system, column][-1] + LANDING)

    for plan in FLOORPLAN:
        if plan.packed:
            first = CENTRE_GAP // 2
            for column, left, right in plan.columns:
                start[plan.name, column] = first
                first += max(geometry(device)["width"] for device in filter(None, (left, right))) + COLUMN_GAP

    def column_start(plan: RowPlan, column: int) -> int:
        if plan.packed:
            return start[plan.name, column]
        system = next((system for system, names in SYSTEMS.items() if plan.name in names), "core")
        return start[system, column]

    # Metal3 lines and the tracks of the two channels
    lines = []
    for side, table in LINES.items():
        for net, system, column, slot, landed in table:
            lines.append((net, side * slots[system, column][slot], landed))
    tail_device = plans["tail"].columns[0][1]
    tail_reach = geometry(tail_device)["width"] // 2 - LANDING
    for x in range(0, tail_reach + 1, TRACK):
        if x > slots["core", 2][0] - 2 * TRACK:
            break
        for signed in sorted({x, -x}):
            lines.append(("tail", signed, ("tail.D", "input.S", "input.S2")))
    tracks = {}
    for channel in ("ch1", "ch2"):
        landings = {}
        for net, x, landed in lines:
            for rail in landed:
                if rail == f"{channel}:{net}":
                    landings.setdefault(net, []).append(x)
        tracks[channel] = assign_tracks(landings)

    def rail_name(rail: str) -> str:
        if rail.startswith("~"):
            return "~" + rail_name(rail[1:])
        if ":" in rail:
            channel, net = rail.split(":")
            return f"{channel}.{tracks[channel][0][net]}"
        return rail

    lines = [(net, x, tuple(rail_name(rail) for rail in landed)) for net, x, landed in lines]

    # rows, rings and channel tracks from bottom to top
    rows = {}
    for plan in FLOORPLAN:
        members = [device for _, left, right in plan.columns for device in filter(None, (left, right))]
        height = max(geometry(device)["height"] for device in members)
        drain = max(tech.drain_rail(plan.kind, **size(device)) for device in members)
        rows[plan.name] = Row(plan, height, drain)
    frontier, rails_y, rings = {}, {}, {}
    rings["sub_bottom"] = stack(frontier, SUB_RING)
    for name in ("tail", "input", "latch_n"):
        rows[name].y = stack(frontier, rows[name].local())
    rings["well_bottom"] = stack(frontier, WELL_RING_BOTTOM)
    for index in range(tracks["ch1"][1]):
        rails_y[f"ch1.{index}"] = stack(frontier, TRACK_ONLY)
    for name in ("latch_p", "logic_p"):
        rows[name].y = stack(frontier, rows[name].local())
    rings["well_top"] = stack(frontier, WELL_RING_TOP)
    for index in range(tracks["ch2"][1]):
        rails_y[f"ch2.{index}"] = stack(frontier, TRACK_ONLY)
    rows["logic_n"].y = stack(frontier, rows["logic_n"].local())
    rings["sub_top"] = stack(frontier, SUB_RING)
    for name, row in rows.items():
        for rail in ("G", "S", "D", "G2", "D2", "S2") if row.lowered else ("G", "S", "D"):
            rails_y[f"{name}.{rail}"] = row.rail(rail)

    # placement
    dsn = Design(name=CELL, libname="suggestsar")
    placement = tech.placement_grid()
    rails = Rails()
    reach = {(kind, side): 0 for kind in ("nmos", "pmos") for side in (-1, 1)}
    straps, spans = [], {}
    for plan in FLOORPLAN:
        row = rows[plan.name]
        for column, left, right in plan.columns:
            for side, device in ((-1, left), (1, right)):
                if device is None:
                    continue
                shape = geometry(device)
                device_width = shape["width"]
                if column == 0:
                    x, transform = -(device_width // 2 // GRID * GRID), "MX" if plan.flipped else "R0"
                else:
                    x, transform = side * column_start(plan, column), row.transforms[side > 0]
                mirrored = transform in ("MY", "R180")
                params = size(device) | {"drain": row.drain}
                if device.lowered:
                    params |= {"drain": row.offset("D2"), "gate": row.offset("G2")}
                name = f"{device.name}_{'left' if side < 0 else 'right'}" if device.half else device.name
                instance = templates[plan.kind].generate(name=name, transform=transform, params=params)
                dsn.place(instance, placement, mn=[x // GRID, row.y // GRID])
                low, high = sorted((x, x - device_width if mirrored else x + device_width))
                for edge in (low, high):
                    key = (plan.kind, -1 if edge < 0 else 1)
                    reach[key] = max(reach[key], abs(edge))
                gate_rail, drain_rail = ("G2", "D2") if device.lowered else ("G", "D")
                for rail, net in ((gate_rail, device.gate), ("S", device.source), (drain_rail, device.drain)):
                    rails.add(f"{plan.name}.{rail}", low, high, net)
                if row.lowered:
                    spans.setdefault(plan.name, []).append((low, high, device))
                if plan.name == STRAPPED_ROW and device.source == "VDD":
                    straps += [x - strip if mirrored else x + strip for strip in shape["strips"][::2]]

    # D2 and S2 across the whole of a lowered row
    for name, pieces in spans.items():
        low, high = min(piece[0] for piece in pieces), max(piece[1] for piece in pieces)
        for device in {piece[2] for piece in pieces if piece[2].lowered}:
            rails.add(f"{name}.D2", low, high, device.drain)
            rails.add(f"{name}.S2", low, high, device.source)

    # ring outlines
    well = {side: reach["pmos", side] + WELL_MARGIN for side in (-1, 1)}
    well_inner = kdb.Box(-well[-1], rings["well_bottom"] + RING, well[1], rings["well_top"])
    well_edge = {side: well[side] + RING + tech.RULES["nwell_ntap"] for side in (-1, 1)}
    sub = {side: max(well_edge[side] + tech.RULES["nwell_ptap"], reach["nmos", side] + SUB_MARGIN) for side in (-1, 1)}
    sub_inner = kdb.Box(-sub[-1], rings["sub_bottom"] + RING, sub[1], rings["sub_top"])
    margin = tech.RULES["psd_pactiv_sub"]
    boundary = sub_inner.enlarged(RING + margin, RING + margin)

    # port exits, Metal2 through the sides and Metal3 through the top and bottom
    side_exits = (("INP", "input.G", -1), ("INN", "input.G2", 1))
    end_exits = (("CLK", 0, "tail.G", -1),
                 ("OUTP", -slots["logic", 4][0], "logic_n.G", 1),
                 ("OUTN", slots["logic", 4][0], "logic_n.G", 1),
                 ("RDY", slots["logic", 5][1], "logic_n.D", 1))

    # pSD over the P-channel rows
    psd_low = rows["latch_p"].edges()["pSD"][0]
    psd_high = rows["logic_p"].edges()["pSD"][1]
    psd = tech.RULES["psd_pactiv"]
    dsn.append(Rect(xy=[[-reach["pmos", -1] - psd, psd_low], [reach["pmos", 1] + psd, psd_high]],
                    layer=["pSD", "drawing"], name="psd"))

    # rail pieces for every landing, supply rails out to the rings
    for net, x, landed in lines:
        for rail in landed:
            if not rail.startswith("~"):
                rails.reach(rail, x, net)
    ring_vias = []
    for rail, net in RING_RAILS.items():
        for side in (-1, 1):
            x = side * ((sub[side] if net == "VSS" else well[side]) + RING // 2)
            rails.reach(rail, x, net)
            ring_vias.append((x, rails_y[rail]))
    for net, rail, side in side_exits:
        rails.reach(rail, boundary.right - LANDING if side > 0 else boundary.left + LANDING, net)
    for net, x, rail, _ in end_exits:
        rails.reach(rail, x, net)
    rails.finish()
    segments = []
    for net, x, landed in lines:
        heights = [rails_y[rail.lstrip("~")] for rail in landed]
        segments.append((net, x, min(heights) - LANDING, max(heights) + LANDING))
    stubs = []
    for net, x, rail, side in end_exits:
        low, high = sorted((rails_y[rail] - side * LANDING, boundary.top if side > 0 else boundary.bottom))
        stubs.append((net, x, low, high))
    check_lines(segments + [stub for stub in stubs if not any(stub[:2] == line[:2] for line in segments)])

    # routing grid: Metal3 on the kit pitch, Metal2 on the rails in use
    names = sorted(rails_y, key=rails_y.get)
    heights = [rails_y[name] for name in names]
    grid = tech.routing_grid("Metal2", "Metal3", vertical=(TRACK, [0]), horizontal=(heights[-1] + TRACK, heights))
    index = {name: position for position, name in enumerate(names)}

    def mn(x: int, rail: str) -> list[int]:
        return [x // TRACK, index[rail]]

    # rails
    for rail, pieces in rails.pieces.items():
        y = rails_y[rail]
        for left, right, net, from_device in pieces:
            on_grid = (left + LANDING) % TRACK == 0 and (right - LANDING) % TRACK == 0
            if not from_device and on_grid:
                route = dsn.route(grid=grid, mn=[mn(left + LANDING, rail), mn(right - LANDING, rail)])
                route.netname = net
            else:
                dsn.append(Rect(xy=[[left, y - 100], [right, y + 100]], layer=["Metal2", "drawing"], netname=net))

    # lines and their vias
    for net, x, landed in lines:
        ends = sorted((rail.lstrip("~") for rail in landed), key=rails_y.get)
        if len(ends) > 1:
            route = dsn.route(grid=grid, mn=[mn(x, ends[0]), mn(x, ends[-1])])
            route.netname = net
        for rail in landed:
            if not rail.startswith("~"):
                dsn.via(grid=grid, mn=mn(x, rail))

    # inner net names, halfway up the first Metal3 line of each
    labelled = set()
    for net, x, low, high in segments:
        if net in PORTS or net in labelled:
            continue
        labelled.add(net)
        dsn.append(Text(xy=[x, (low + high) // 2 // GRID * GRID], layer=["Metal3", "text"], text=net))

    # source strips of the P-channel logic row up to the n-well ring
    low = rows[STRAPPED_ROW].y
    for x in straps:
        dsn.append(Rect(xy=[[x - 80, low], [x + 80, rings["well_top"] + RING // 2]], layer=["Metal1", "drawing"],
                        netname="VDD"))

    # supply rails onto the rings
    for x, y in ring_vias:
        via = tech.VIA_STACK.generate(params={"b_layer": "Metal1", "t_layer": "Metal2", "vn_columns": 1, "vn_rows": 1})
        via.xy = np.array([x, y])
        dsn.append(via)

    # port stubs and pins at the cell edge
    landed_at = {(x, rail) for _, x, landed in lines for rail in landed}
    for (net, x, rail, side), (_, _, low, high) in zip(end_exits, stubs):
        if (x, rail) not in landed_at:
            dsn.via(grid=grid, mn=mn(x, rail))
        dsn.append(Rect(xy=[[x - 100, low], [x + 100, high]], layer=["Metal3", "drawing"], netname=net))
        edge = high if side > 0 else low
        dsn.append(Pin(xy=[[x - 100, edge - side * PIN_LENGTH], [x + 100, edge]], layer=["Metal3", "pin"],
                       netname=net, name=net))
    for net, rail, side in side_exits:
        y = rails_y[rail]
        edge = boundary.right if side > 0 else boundary.left
        dsn.append(Pin(xy=[[edge - side * PIN_LENGTH, y - 100], [edge, y + 100]], layer=["Metal2", "pin"],
                       netname=net, name=net))
    for net, box in (("VDD", well_inner), ("VSS", sub_inner)):
        middle = (box.bottom + box.top) // 2 // GRID * GRID
        dsn.append(Pin(xy=[[box.left - RING, middle - 500], [box.left, middle + 500]], layer=["Metal1", "pin"],
                       netname=net, name=net))

    return dsn, {"well": well_inner, "substrate": sub_inner, "boundary": boundary}


def write_gds(devices: dict, path: Path) -> Path:
    """The GDS of sar8_comp with the given devices."""
    dsn, rings = build(checked(devices))
    out = Writer(CELL)
    out.add_design(dsn)
    out.guard_ring(rings["well"], "ntap")
    out.guard_ring(rings["substrate"], "ptap")
    if out.cell.bbox() != rings["boundary"]:
        raise RuntimeError(f"{CELL} spans {out.cell.bbox()}, not the boundary {rings['boundary']} its pins reach")
    return out.write(Path(path))


def draw_comp(design_dir: Path) -> Path:
    """Draw sar8_comp from design_dir/sizes.json; writes the GDS, its LEF abstract and a picture."""
    design_dir = Path(design_dir)
    gds = write_gds(read_sizes(design_dir), design_dir / f"{CELL}.gds")
    write_lef(gds, design_dir / f"{CELL}.lef", PIN_USE)
    render(gds, design_dir / f"{CELL}.png")
    return gds


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m suggestsar.layout.comp",
                                     description="Draw the comparator layout from DIR/sizes.json.")
    parser.add_argument("design_dir", type=Path, help="folder holding sizes.json")
    args = parser.parse_args(argv)
    began = time.perf_counter()
    gds = draw_comp(args.design_dir)
    layout = kdb.Layout()
    layout.read(str(gds))
    box = layout.top_cell().dbbox()
    print(f"{gds}: {box.width():.2f} x {box.height():.2f} um, {time.perf_counter() - began:.1f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# extracted.py  capacitance of the extracted capacitor arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import math
import re
import sys
from collections import defaultdict
from dataclasses import dataclass
from pathlib import Path

from .. import spec as specfile
from ..sim import capmodel, ngspice
from ..sizing import cdac
from . import inputs

CELL = "sar8_cdac"
DEVICE = "cap_cmim"
GROUND = "VSS"
CORNERS = specfile.REQUIRED_CORNERS
FF = 1e-15

# the kit's unit and the one in sizes.json must agree this closely
UNIT_TOLERANCE = 1e-6

NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
SCALES = capmodel.SUFFIXES
UNITS = {"capacitance": "f", "resistance": "ohm", "length": "m"}


class ExtractedError(Exception):
    """Bad or missing input, as one line naming the file."""


class CountError(Exception):
    """Device counts that differ from the design, one line each."""

    def __init__(self, problems: list[str]):
        super().__init__("\n".join(problems))
        self.problems = problems


def _fail(where, text) -> ExtractedError:
    return ExtractedError(inputs.one_line(where, text))


def _text(path: Path) -> str:
    return inputs.read_text(path, ExtractedError)


# ----------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Device:
    name: str
    top: str
    bottom: str
    w_um: float
    l_um: float


@dataclass(frozen=True)
class Element:
    name: str
    first: str
    second: str
    value: float


@dataclass(frozen=True)
class Netlist:
    path: Path
    name: str
    ports: tuple[str, ...]
    devices: tuple[Device, ...]
    capacitors: tuple[Element, ...]
    resistors: tuple[Element, ...]


def net(node: str) -> str:
    """Net of an extracted node, the part of its name before '__'."""
    return node.split("__", 1)[0] or node


def value(text: str, kind: str, where: str) -> float:
    """A positive SPICE number, with scale letter and the kind's own unit allowed."""
    found = re.fullmatch(rf"({NUMBER})(meg|mil|[tgkmunpfa])?({UNITS[kind]})?", text, re.IGNORECASE)
    if found is None:
        raise _fail(where, f"{kind} {text!r} is not a number")
    number = float(found[1]) * SCALES.get((found[2] or "").lower(), 1.0)
    if not (math.isfinite(number) and number > 0):
        raise _fail(where, f"{kind} {text!r} must be positive and finite")
    return number


def _logical_lines(path: Path) -> list[tuple[int, str]]:
    lines: list[tuple[int, str]] = []
    for number, raw in enumerate(_text(path).splitlines(), start=1):
        line = re.split(r"\s[$;]", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise _fail(f"{path}:{number}", "continuation line with no line before it")
            first, text = lines[-1]
            lines[-1] = (first, f"{text} {line[1:].strip()}")
        else:
            lines.append((number, line))
    return lines


def _device(where: str, line: str) -> Device:
    words = re.sub(r"\s*=\s*", "=", line).split()
    positional = [word for word in words if "=" not in word]
    if words[:len(positional)] != positional:
        raise _fail(where, f"{words[0]}: a parameter stands before the nodes")
    if len(positional) < 3:
        raise _fail(where, f"{words[0]}: no nodes and subcircuit")
    name, nodes, subckt = positional[0], positional[1:-1], positional[-1]
    if subckt.lower() != DEVICE:
        raise _fail(where, f"{name}: subcircuit {subckt} is not {DEVICE}")
    if len(nodes) != 2:
        raise _fail(where, f"{name}: {len(nodes)} nodes, {DEVICE} has two")

    params: dict[str, str] = {}
    for word in words[len(positional):]:
        key, _, text = word.partition("=")
        key = key.lower()
        if key not in ("w", "l"):
            raise _fail(where, f"{name}: parameter {key} is not read here")
        if key in params:
            raise _fail(where, f"{name}: {key} given twice")
        params[key] = text
    for key in ("w", "l"):
        if key not in params:
            raise _fail(where, f"{name}: {key} missing")
    return Device(name, nodes[0], nodes[1], value(params["w"], "length", f"{where}: {name} w") * 1e6,
                  value(params["l"], "length", f"{where}: {name} l") * 1e6)


def _element(where: str, words: list[str], kind: str) -> Element:
    if len(words) != 4:
        raise _fail(where, f"{words[0]}: {len(words)} fields, expected name, two nodes and a value")
    return Element(words[0], words[1], words[2], value(words[3], kind, f"{where}: {words[0]}"))


def parse(path) -> Netlist:
    """One extracted subcircuit of cap_cmim devices, C and R."""
    path = Path(path)
    name = None
    ports: tuple[str, ...] = ()
    ended = False
    devices, capacitors, resistors = [], [], []
    names = set()

    for number, line in _logical_lines(path):
        where = f"{path}:{number}"
        words = line.split()
        keyword = words[0].lower()

        if keyword == ".subckt":
            if name is not None:
                raise _fail(where, f"second .subckt after {name}")
            if len(words) < 3:
                raise _fail(where, ".subckt without a name and ports")
            name, ports = words[1], tuple(words[2:])
            repeated = sorted({port for port in ports if ports.count(port) > 1})
            if repeated:
                raise _fail(where, f"port {', '.join(repeated)} repeated")
            continue
        if keyword == ".ends":
            if name is None or ended:
                raise _fail(where, ".ends without .subckt")
            if len(words) > 2 or (len(words) == 2 and words[1] != name):
                raise _fail(where, f"{line} does not close {name}")
            ended = True
            continue
        if keyword == ".end" and ended and len(words) == 1:
            continue
        if name is None:
            raise _fail(where, f"{line} stands before any .subckt")
        if ended:
            raise _fail(where, f"{line} stands after .ends")

        if words[0].lower() in names:
            raise _fail(where, f"{words[0]} given twice")
        names.add(words[0].lower())
        if keyword[0] == "x":
            devices.append(_device(where, line))
        elif keyword[0] == "c":
            capacitors.append(_element(where, words, "capacitance"))
        elif keyword[0] == "r":
            resistors.append(_element(where, words, "resistance"))
        else:
            raise _fail(where, f"cannot classify {line}")

    if name is None:
        raise _fail(path, "no .subckt")
    if not ended:
        raise _fail(path, f".subckt {name} has no .ends")
    if not devices:
        raise _fail(path, f".subckt {name} holds no {DEVICE}")
    return Netlist(path, name, ports, tuple(devices), tuple(capacitors), tuple(resistors))


# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Design:
    path: Path
    spec: str
    side_um: float
    groups: tuple[dict, ...]
    ring: int
    corners: dict[str, dict[str, float]]
    ports: tuple[str, ...]


def _positive(number) -> bool:
    return (isinstance(number, (int, float)) and not isinstance(number, bool)
            and math.isfinite(number) and number > 0)


def load_design(path) -> Design:
    """The sar8_cdac entry of sizes.json."""
    path = Path(path)
    try:
        sizes = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise _fail(path, f"not JSON ({error})") from None
    if not isinstance(sizes, dict) or not isinstance(sizes.get(CELL), dict):
        raise _fail(path, f"{CELL} missing")
    entry = sizes[CELL]

    unit, grid = entry.get("unit"), entry.get("grid")
    side = unit.get("side_um") if isinstance(unit, dict) else None
    if not _positive(side):
        raise _fail(path, f"{CELL}.unit.side_um = {side!r} is not a positive number")
    ring = grid.get("ring") if isinstance(grid, dict) else None
    if not isinstance(ring, int) or isinstance(ring, bool) or ring < 0:
        raise _fail(path, f"{CELL}.grid.ring = {ring!r} is not a count")

    groups = entry.get("groups")
    if not isinstance(groups, list) or not groups:
        raise _fail(path, f"{CELL}.groups missing")
    for index, group in enumerate(groups):
        where = f"{CELL}.groups[{index}]"
        if not isinstance(group, dict):
            raise _fail(path, f"{where}: not an object")
        if not isinstance(group.get("port"), str) or group.get("side") not in cdac.SIDES:
            raise _fail(path, f"{where}: port or side missing")
        units = group.get("units")
        if not isinstance(units, int) or isinstance(units, bool):
            raise _fail(path, f"{where}: units = {units!r} is not a count")
    try:
        cdac.check_groups(groups)
    except cdac.CdacError as error:
        raise _fail(path, f"{CELL}.groups: {error}") from None

    corners = entry.get("corners")
    if not isinstance(corners, dict):
        raise _fail(path, f"{CELL}.corners missing")
    for corner in CORNERS:
        figures = corners.get(corner)
        for key in ("unit_ff", "top_plate_parasitic_ff", "top_plate_pf"):
            number = figures.get(key) if isinstance(figures, dict) else None
            if not _positive(number):
                raise _fail(path, f"{CELL}.corners.{corner}.{key} = {number!r} is not a positive number")

    spec = sizes.get("spec")
    if not isinstance(spec, str) or not spec:
        raise _fail(path, "spec missing")
    return Design(path, spec, float(side), tuple(groups), ring,
                  {corner: corners[corner] for corner in CORNERS}, tuple(cdac.ports(entry)))


def conditions(spec_path) -> dict[str, tuple[str, float]]:
    """Cap corner and temperature of every corner of the specification."""
    try:
        found = specfile.load(spec_path)
    except specfile.SpecError as error:
        raise ExtractedError(str(error)) from None
    return {corner: (found.corner_named(corner).cap, found.corner_named(corner).temp)
            for corner in CORNERS}


# ----------------------------------------------------------------------
# Device counts
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sorting:
    units: dict[tuple[str, str], list[Device]]   # (side, bottom net), VSS for the extra unit
    dummies: list[Device]
    strays: list[Device]


def sort_devices(netlist: Netlist) -> Sorting:
    sides = {top: side for side, top in cdac.TOPS.items()}
    ports = set(netlist.ports)
    units: dict[tuple[str, str], list[Device]] = defaultdict(list)
    dummies, strays = [], []
    for device in netlist.devices:
        top, bottom = net(device.top), net(device.bottom)
        if top == bottom == GROUND:
            dummies.append(device)
        elif top in sides and (bottom == GROUND or (bottom in ports and cdac.PORT.match(bottom))):
            units[(sides[top], bottom)].append(device)
        else:
            strays.append(device)
    return Sorting(dict(units), dummies, strays)


def _units(count: int) -> str:
    return f"{count} unit" if count == 1 else f"{count} units"


def check(netlist: Netlist, design: Design) -> Sorting:
    """Ports, units a port, extra units and dummies against the design."""
    problems = []
    for port in design.ports:
        if port not in netlist.ports:
            problems.append(f"port {port}: in sizes.json, not on .subckt {netlist.name}")
    for port in netlist.ports:
        if port not in design.ports:
            problems.append(f"port {port}: on .subckt {netlist.name}, not in sizes.json")

    expected: dict[tuple[str, str], int] = defaultdict(int)
    for group in design.groups:
        expected[(group["side"], GROUND if group.get("extra") else group["port"])] += group["units"]
    found = sort_devices(netlist)
    keys = list(expected) + [key for key in found.units if key not in expected]
    for side, port in keys:
        extracted = len(found.units.get((side, port), []))
        if extracted != expected.get((side, port), 0):
            label = " (extra unit)" if port == GROUND else ""
            problems.append(f"{cdac.TOPS[side]} to {port}{label}: {_units(extracted)} extracted, "
                            f"sizes.json has {expected.get((side, port), 0)}")

    dummies = len(cdac.SIDES) * design.ring
    if len(found.dummies) != dummies:
        problems.append(f"dummies with both plates on {GROUND}: {_units(len(found.dummies))} extracted, "
                        f"sizes.json has {dummies} (ring of {design.ring} a side)")
    for device in found.strays:
        problems.append(f"{device.name}: top plate on {net(device.top)}, bottom plate on "
                        f"{net(device.bottom)}, in no group")
    if problems:
        raise CountError(problems)
    return found


# ----------------------------------------------------------------------
# Capacitance
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Port:
    port: str
    units: int
    device_f: float
    wiring_f: float
    unit_f: float

    @property
    def total_f(self) -> float:
        return self.device_f + self.wiring_f

    @property
    def total_units(self) -> float:
        return self.total_f / self.unit_f

    @property
    def excess_pct(self) -> float:
        return 100 * self.wiring_f / self.device_f


@dataclass(frozen=True)
class Side:
    side: str
    top: str
    ports: tuple[Port, ...]
    extra_units: int
    extra_f: float
    ground_f: float          # wiring from the top net to VSS
    unlabelled_f: float      # wiring from the top net to nodes on no port net
    coupling_f: float        # to the other top net
    other_side_f: float      # to the other side's bottom plates
    unit_f: float

    @property
    def parasitic_f(self) -> float:
        return self.ground_f + self.unlabelled_f

    @property
    def top_plate_f(self) -> float:
        return (sum(port.total_f for port in self.ports) + self.extra_f + self.parasitic_f
                + self.coupling_f + self.other_side_f)

    @property
    def worst(self) -> Port:
        return max(self.ports, key=lambda port: port.excess_pct)


@dataclass(frozen=True)
class Corner:
    name: str
    cap: str
    temp: float
    unit_f: float
    dummies: int
    sides: tuple[Side, ...]
    predicted_parasitic_f: float
    predicted_top_plate_f: float


def wiring(netlist: Netlist) -> dict[str, dict[str, float]]:
    """Wiring capacitance from each top net to every other net."""
    found = {top: defaultdict(float) for top in cdac.TOPS.values()}
    for element in netlist.capacitors:
        first, second = net(element.first), net(element.second)
        for top, other in ((first, second), (second, first)):
            if top in found and other != top:
                found[top][other] += element.value
    return found


def measure(netlist: Netlist, design: Design, model: capmodel.CapModel, corner: str,
            cap: str, temp: float) -> Corner:
    found = check(netlist, design)
    unit = model.unit_f(design.side_um, design.side_um, cap, temp)
    listed = design.corners[corner]["unit_ff"] * FF
    if abs(unit / listed - 1) > UNIT_TOLERANCE:
        raise _fail(design.path, f"{CELL}.corners.{corner}.unit_ff is {listed / FF:.6g} fF, the kit "
                                 f"gives {unit / FF:.6g} fF at cap {cap}, {temp:g} C")

    def devices_f(devices):
        return sum(model.unit_f(device.w_um, device.l_um, cap, temp) for device in devices)

    ports = set(netlist.ports)
    coupled = wiring(netlist)
    sides = []
    for side, top in cdac.TOPS.items():
        rows = []
        for group in design.groups:
            if group["side"] != side or group.get("extra"):
                continue
            devices = found.units[(side, group["port"])]
            rows.append(Port(group["port"], len(devices), devices_f(devices),
                             coupled[top].get(group["port"], 0.0), unit))

        ground = unlabelled = coupling = other_side = 0.0
        for other, farads in coupled[top].items():
            if other == GROUND:
                ground += farads
            elif other in cdac.TOPS.values():
                coupling += farads
            elif other not in ports:
                unlabelled += farads
            elif cdac.parse_port(other)["side"] != side:
                other_side += farads

        extra = found.units.get((side, GROUND), [])
        sides.append(Side(side, top, tuple(rows), len(extra), devices_f(extra), ground, unlabelled,
                          coupling, other_side, unit))

    figures = design.corners[corner]
    return Corner(corner, cap, temp, unit, len(found.dummies), tuple(sides),
                  figures["top_plate_parasitic_ff"] * FF, figures["top_plate_pf"] * 1e-12)


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def table(result: Corner, out=None) -> None:
    out = out or sys.stdout
    print(f"corner {result.name}  cap {result.cap}  {result.temp:g} C  "
          f"unit {result.unit_f / FF:.3f} fF  dummies {result.dummies}", file=out)
    print(file=out)

    width = max(len("port"), *(len(port.port) for side in result.sides for port in side.ports))
    print(f"{'side':<4}  {'port':<{width}}  {'units':>5}  {'device fF':>10}  {'wiring fF':>9}  "
          f"{'total fF':>10}  {'total units':>11}  {'excess %':>8}", file=out)
    for side in result.sides:
        for port in side.ports:
            print(f"{side.side:<4}  {port.port:<{width}}  {port.units:>5}  {port.device_f / FF:>10.3f}  "
                  f"{port.wiring_f / FF:>9.3f}  {port.total_f / FF:>10.3f}  {port.total_units:>11.3f}  "
                  f"{port.excess_pct:>8.3f}", file=out)
    print(file=out)

    print(f"{'side':<4}  {'top':<5}  {'extra fF':>8}  {'parasitic fF':>12}  {'units':>6}  "
          f"{'to VSS fF':>9}  {'unlabelled fF':>13}  {'coupling fF':>11}  {'other side fF':>13}  "
          f"{'top plate pF':>12}  {'worst %':>7}  worst at", file=out)
    for side in result.sides:
        worst = side.worst
        print(f"{side.side:<4}  {side.top:<5}  {side.extra_f / FF:>8.3f}  {side.parasitic_f / FF:>12.3f}  "
              f"{side.parasitic_f / side.unit_f:>6.3f}  {side.ground_f / FF:>9.3f}  "
              f"{side.unlabelled_f / FF:>13.3f}  {side.coupling_f / FF:>11.3f}  "
              f"{side.other_side_f / FF:>13.3f}  {side.top_plate_f * 1e12:>12.4f}  "
              f"{worst.excess_pct:>7.3f}  {worst.port}", file=out)
    print(f"sizes.json predicts a top-plate parasitic of {result.predicted_parasitic_f / FF:.3f} fF "
          f"({result.predicted_parasitic_f / result.unit_f:.3f} units, arrays, comparator input and "
          f"switch together) and a top plate of "
          f"{result.predicted_top_plate_f * 1e12:.4f} pF", file=out)


def summary(netlist: Netlist, results: list[Corner]) -> dict:
    def side_figures(side: Side) -> dict:
        return {
            "top": side.top,
            "ports": [{"port": port.port, "units": port.units, "device_ff": port.device_f / FF,
                       "wiring_ff": port.wiring_f / FF, "total_ff": port.total_f / FF,
                       "total_units": port.total_units, "excess_pct": port.excess_pct}
                      for port in side.ports],
            "extra_units": side.extra_units,
            "extra_ff": side.extra_f / FF,
            "parasitic_ff": side.parasitic_f / FF,
            "parasitic_units": side.parasitic_f / side.unit_f,
            "parasitic_vss_ff": side.ground_f / FF,
            "parasitic_unlabelled_ff": side.unlabelled_f / FF,
            "coupling_ff": side.coupling_f / FF,
            "other_side_ff": side.other_side_f / FF,
            "top_plate_pf": side.top_plate_f * 1e12,
            "worst_excess_pct": side.worst.excess_pct,
            "worst_port": side.worst.port,
        }

    return {
        "netlist": str(netlist.path),
        "subckt": netlist.name,
        "corners": {result.name: {"cap": result.cap, "temp_c": result.temp,
                                  "unit_ff": result.unit_f / FF, "dummies": result.dummies,
                                  "predicted_parasitic_ff": result.predicted_parasitic_f / FF,
                                  "predicted_top_plate_pf": result.predicted_top_plate_f * 1e12,
                                  "sides": {side.side: side_figures(side) for side in result.sides}}
                    for result in results},
    }


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m suggestsar.characterise.extracted",
        description="Capacitance of every bottom-plate group and the top-plate parasitic "
                    "of the extracted capacitor arrays.")
    parser.add_argument("netlist", help="netlist of sar8_cdac extracted with R and C")
    parser.add_argument("--sizes", required=True, help="sizes.json holding the sar8_cdac entry")
    parser.add_argument("--corner", choices=[*CORNERS, "all"], default="all")
    parser.add_argument("--spec", help="specification for the corners, by default the one sizes.json names")
    parser.add_argument("--json", help="write the figures to this file as well")
    arguments = parser.parse_args(argv)
    corners = list(CORNERS) if arguments.corner == "all" else [arguments.corner]

    try:
        netlist = parse(arguments.netlist)
        design = load_design(arguments.sizes)
        check(netlist, design)
        found = conditions(arguments.spec or design.spec)
        model = capmodel.load()
        results = [measure(netlist, design, model, corner, *found[corner]) for corner in corners]
    except CountError as error:
        for problem in error.problems:
            print(f"extracted: {problem}", file=sys.stderr)
        return 1
    except (ExtractedError, ngspice.SimError) as error:
        print(f"extracted: {error}", file=sys.stderr)
        return 2

    for index, result in enumerate(results):
        if index:
            print()
        table(result)
    if arguments.json:
        try:
            Path(arguments.json).write_text(json.dumps(summary(netlist, results), indent=1) + "\n")
        except OSError as error:
            print(f"extracted: {arguments.json}: cannot be written ({error})", file=sys.stderr)
            return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# netlist.py  SPICE subcircuit from a Yosys cell netlist
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import re
from dataclasses import dataclass
from pathlib import Path

from ..sim import ngspice

STDCELL_SPICE = Path("libs.ref") / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
SUPPLIES = ("VDD", "VSS")


class NetlistError(Exception):
    pass


@dataclass(frozen=True)
class Library:
    """Port order and transistor count of each kit stdcell."""
    ports: dict[str, tuple[str, ...]]
    transistors: dict[str, int]


def read_library(path: Path | None = None) -> Library:
    if path is None:
        path = ngspice.kit_root() / STDCELL_SPICE
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise NetlistError(f"{path}: {error.strerror}") from None

    ports, transistors, current = {}, {}, None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None or len(words) < 2:
                raise NetlistError(f"{path}: unbalanced .subckt near {line.strip()!r}")
            current = words[1]
            ports[current] = tuple(words[2:])
            transistors[current] = 0
        elif keyword == ".ends":
            if current is None:
                raise NetlistError(f"{path}: .ends without .subckt")
            current = None
        elif current is not None and keyword.startswith("x") and \
                any(word in ("sg13_lv_nmos", "sg13_lv_pmos") for word in words):
            transistors[current] += 1
    if current is not None:
        raise NetlistError(f"{path}: .subckt {current} is not closed")
    if not ports:
        raise NetlistError(f"{path}: no .subckt found")
    return Library(ports, transistors)


def _bit_name(name: str, index: int, width: int, port: bool) -> str:
    base = re.sub(r"[^A-Za-z0-9_]", "_", name.lstrip("\\"))
    if width == 1:
        return base
    return f"{base}{index}" if port else f"{base}_{index}"


@dataclass(frozen=True)
class Subcircuit:
    name: str
    ports: tuple[str, ...]
    text: str
    cells: dict[str, int]
    transistors: int


def subcircuit(json_path: Path, top: str, library: Library) -> Subcircuit:
    """The top module as a .subckt, with bus bits as NAME7 (ports) or name_7."""
    try:
        design = json.loads(Path(json_path).read_text())
        module = design["modules"][top]
        port_table = module["ports"]
        cell_table = module["cells"]
        net_table = module["netnames"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise NetlistError(f"{json_path}: no module {top} with ports, cells and netnames "
                           f"({error})") from None

    names: dict[int, str] = {}
    for name, port in port_table.items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        for position, bit in enumerate(port["bits"]):
            if isinstance(bit, int):
                names[bit] = _bit_name(name, offset + position, width, True)
    # plain scalar names win over bus bits and generated names
    ranked = sorted(net_table.items(),
                    key=lambda item: (item[1].get("hide_name", 0), len(item[1]["bits"]) > 1))
    for name, net in ranked:
        width = len(net["bits"])
        offset = net.get("offset", 0)
        for position, bit in enumerate(net["bits"]):
            if isinstance(bit, int) and bit not in names:
                names[bit] = _bit_name(name, offset + position, width, False)

    def net_of(bit, where: str) -> str:
        if bit == "0":
            return "VSS"
        if bit == "1":
            return "VDD"
        if not isinstance(bit, int) or bit not in names:
            raise NetlistError(f"{json_path}: {where} connects to an unnamed or undriven bit {bit!r}")
        return names[bit]

    ports = []
    for name, port in port_table.items():
        width = len(port["bits"])
        offset = port.get("offset", 0)
        bits = list(enumerate(port["bits"]))
        for position, bit in reversed(bits) if width > 1 else bits:
            ports.append(net_of(bit, f"port {name}"))
    ports.extend(SUPPLIES)

    lines, cells, transistors = [], {}, 0
    for instance, cell in sorted(cell_table.items()):
        kind = cell["type"]
        if kind not in library.ports:
            raise NetlistError(f"{json_path}: cell {instance} is {kind}, not a kit stdcell")
        connections = cell["connections"]
        pins = []
        for pin in library.ports[kind]:
            if pin in SUPPLIES:
                pins.append(pin)
                continue
            bits = connections.get(pin)
            if bits is None or len(bits) != 1:
                raise NetlistError(f"{json_path}: cell {instance} ({kind}) has pin {pin} unconnected")
            pins.append(net_of(bits[0], f"cell {instance} pin {pin}"))
        extra = set(connections) - set(library.ports[kind])
        if extra:
            raise NetlistError(f"{json_path}: cell {instance} ({kind}) has unknown pins {sorted(extra)}")
        label = re.sub(r"[^A-Za-z0-9_]", "_", instance.lstrip("\\").replace("$", "_"))
        lines.append(f"X{label} {' '.join(pins)} {kind}")
        cells[kind] = cells.get(kind, 0) + 1
        transistors += library.transistors[kind]

    header = f".subckt {top} {' '.join(ports)}"
    text = "\n".join([header, *lines, f".ends {top}", ""])
    return Subcircuit(top, tuple(ports), text, cells, transistors)

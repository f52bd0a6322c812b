# ----------------------------------------------------------------------
# extract.py  Magic capacitance extraction of a drawn cell
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import re
import shutil
import subprocess
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from suggestsar.layout import mimfloor

MAGICRC = Path("libs.tech", "magic", "ihp-sg13g2.magicrc")
TIMEOUT = 300               # s, only to stop a hung magic

SCALES  = {"": 1.0, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18}
NUMBER  = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)([afpnum]?)", re.IGNORECASE)
COMMENT = re.compile(r"\s\$")
GROUND  = "0"

SCRIPT = """\
gds read {{{gds}}}
load {{{cell}}}
select top cell
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice subcircuit top on
ext2spice cthresh 0
ext2spice -o {{{out}}}
quit -noprompt
"""


class ExtractError(Exception):
    pass


@dataclass(frozen=True)
class Extraction:
    netlist:        str                             # the cell's .subckt, ports in the order asked for, after its subcells
    capacitance_ff: dict[str, float]                # every C of the cell touching a net, coupling included
    coupling_ff:    dict[tuple[str, str], float]    # net pairs, ground node left out
    devices:        tuple[str, ...]                 # element lines of the cell other than capacitors

# ----------------------------------------------------------------------
# Netlist text
# ----------------------------------------------------------------------


def farads(text: str, where: str) -> float:
    match = NUMBER.fullmatch(text)
    if match is None:
        raise ExtractError(f"{where}: capacitance {text!r} is not a number")
    return float(match.group(1)) * SCALES[match.group(2).lower()]


def statements(text: str) -> list[tuple[int, str]]:
    """Lines with continuations joined and comments dropped, each with its first line number."""
    joined = []
    for number, line in enumerate(text.splitlines(), 1):
        line = COMMENT.split(line, 1)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] = (joined[-1][0], joined[-1][1] + " " + line[1:].strip())
        else:
            joined.append((number, line.strip()))
    return joined


def parse(text: str, cell: str, ports: Sequence[str], where: str) -> Extraction:
    """Netlist, capacitances and couplings of cell in ext2spice output, with the subcells before it."""
    body = statements(text)
    start = next((index for index, (_, line) in enumerate(body)
                  if line.split()[0].lower() == ".subckt" and line.split()[1:2] == [cell]), None)
    if start is None:
        raise ExtractError(f"{where}: no .subckt {cell} line")
    end = next((index for index in range(start + 1, len(body)) if body[index][1].split()[0].lower() == ".ends"), None)
    if end is None:
        raise ExtractError(f"{where}: .subckt {cell} has no .ends")

    # ports
    found = body[start][1].split()[2:]
    missing = [port for port in ports if port not in found]
    extra = [port for port in found if port not in ports]
    if missing or extra or len(found) != len(set(found)) or len(ports) != len(set(ports)):
        raise ExtractError(f"{where}:{body[start][0]}: ports {' '.join(found)} are not {' '.join(ports)}"
                           f" (missing {' '.join(missing) or 'none'}, extra {' '.join(extra) or 'none'})")

    # elements, summed exactly so that Magic's order of them does not reach the last digit
    capacitance = {port: [] for port in ports}
    coupling = {}
    devices = 0
    for number, line in body[start + 1:end]:
        fields = line.split()
        if fields[0][0] not in "Cc":
            devices += fields[0][0].isalpha()
            continue
        if len(fields) < 4:
            raise ExtractError(f"{where}:{number}: capacitor {fields[0]} has no value")
        first, second = fields[1], fields[2]
        value = farads(fields[3], f"{where}:{number}") * 1e15
        for net in {first, second} - {GROUND}:
            capacitance.setdefault(net, []).append(value)
        if GROUND not in (first, second) and first != second:
            coupling.setdefault(tuple(sorted((first, second))), []).append(value)
    if not devices:
        raise ExtractError(f"{where}: .subckt {cell} holds no devices")

    inner = [line for _, line in body[start + 1:end]]
    lines = ([line for _, line in body[:start]] + [f".subckt {cell} {' '.join(ports)}"] + inner + [body[end][1]])
    return Extraction(netlist="\n".join(lines) + "\n",
                      capacitance_ff={net: math.fsum(values) for net, values in sorted(capacitance.items())},
                      coupling_ff={pair: math.fsum(values) for pair, values in sorted(coupling.items())},
                      devices=tuple(line for line in inner if line[0].isalpha() and line[0] not in "Cc"))

# ----------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------


def magicrc() -> Path:
    try:
        kit = mimfloor.kit_root()
    except mimfloor.MimFloorError as error:
        raise ExtractError(str(error)) from None
    rcfile = kit / MAGICRC
    if not rcfile.is_file():
        raise ExtractError(f"PDK_ROOT: no Magic set-up {rcfile}")
    return rcfile


def extract(gds: Path, cell: str, ports: Sequence[str], workdir: Path) -> Extraction:
    """Capacitance-only flat extraction of cell in gds, run in workdir."""
    magic = shutil.which("magic")
    if magic is None:
        raise ExtractError("magic: not found on PATH")
    rcfile = magicrc()
    gds = Path(gds).resolve()
    if not gds.is_file():
        raise ExtractError(f"{gds}: no such layout")
    workdir = Path(workdir)
    workdir.mkdir(parents=True, exist_ok=True)

    # stale output would pass for a fresh one
    out = workdir / f"{cell}.ext.spice"
    out.unlink(missing_ok=True)
    script = workdir / "extract.tcl"
    script.write_text(SCRIPT.format(gds=gds, cell=cell, out=out.name))

    log = workdir / "extract.log"
    try:
        with log.open("w") as stream:
            result = subprocess.run([magic, "-dnull", "-noconsole", "-rcfile", str(rcfile), script.name],
                                    cwd=workdir, stdin=subprocess.DEVNULL, stdout=stream,
                                    stderr=subprocess.STDOUT, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractError(f"magic: no result for {cell} after {TIMEOUT} s, see {log}") from None
    if result.returncode != 0:
        raise ExtractError(f"magic: exit {result.returncode} extracting {cell}, see {log}")
    if not out.is_file():
        raise ExtractError(f"magic: wrote no {out}, see {log}")
    return parse(out.read_text(), cell, ports, str(out))

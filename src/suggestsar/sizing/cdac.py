# ----------------------------------------------------------------------
# cdac.py  unit, groups and grid of the capacitor arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import re

from ..core import loop
from ..spec import REQUIRED_CORNERS as CORNERS

SIDES  = ("P", "N")
LEVELS = ("VDD", "VSS")
TOPS   = {"P": "CTOPP", "N": "CTOPN"}

# bottom-plate port: side, step, weight and, for a half, its reset level
PORT = re.compile(r"^(?P<side>[PN])(?P<step>[1-9][0-9]*)_(?P<weight>[1-9][0-9]*)(?:_(?P<level>VDD|VSS))?$")

# grid aspect, columns to rows; every column carries one Metal3 track a row
ASPECT = 2.0


class CdacError(ValueError):
    pass


def port(side: str, step: int, weight: int, level: str | None = None) -> str:
    name = f"{side}{step}_{weight}" + (f"_{level}" if level else "")
    if not PORT.match(name):
        raise CdacError(f"port {name}: not a bottom-plate port name")
    return name


def parse_port(name: str) -> dict:
    """Side, step, weight and reset level read back from a port name."""
    found = PORT.match(name)
    if not found:
        raise CdacError(f"port {name}: not a bottom-plate port name")
    return {"side": found["side"], "step": int(found["step"]), "weight": int(found["weight"]),
            "level": found["level"] or ""}


def groups(weights) -> list[dict]:
    """Bottom-plate groups of both sides: two halves of every even weight, the last weight, the extra unit."""
    weights = loop.check_weights(weights)
    found = []
    for side in SIDES:
        for step, weight in enumerate(weights[:-1], start=1):
            for level in LEVELS:
                found.append({"port": port(side, step, weight, level), "side": side, "step": step,
                              "weight": weight, "level": level, "units": weight // 2})
        step = len(weights)
        found.append({"port": port(side, step, 1), "side": side, "step": step, "weight": 1,
                      "level": "", "units": 1})
        found.append({"port": "VSS", "side": side, "step": 0, "weight": 0, "level": "VSS",
                      "units": 1, "extra": True})
    return found


def grid(count: int, max_rows: int | None = None) -> dict:
    """Columns and rows of one array of count units, nearest the aspect, and its ring.

    max_rows bounds the rows where every row needs its own bottom-plate track under a plate.
    """
    if count < 2:
        raise CdacError(f"array of {count} units: at least two are needed")
    top = count if max_rows is None else min(count, max_rows)
    pairs = [(count // rows, rows) for rows in range(1, top + 1) if count % rows == 0]
    columns, rows = min(pairs, key=lambda pair: (abs(math.log(pair[0] / pair[1] / ASPECT)), -pair[0]))
    return {"columns": columns, "rows": rows, "ring": 2 * (columns + 2) + 2 * rows}


def check_groups(entries: list[dict]) -> None:
    """Every side the same unit count, every half a whole unit count, ports unique."""
    seen = set()
    counts = {side: 0 for side in SIDES}
    for entry in entries:
        if entry["units"] < 1 or int(entry["units"]) != entry["units"]:
            raise CdacError(f"group {entry['port']} of side {entry['side']}: {entry['units']} units")
        counts[entry["side"]] += entry["units"]
        if entry.get("extra"):
            continue
        if entry["port"] in seen:
            raise CdacError(f"port {entry['port']} appears twice")
        seen.add(entry["port"])
        parse_port(entry["port"])
    if counts["P"] != counts["N"]:
        raise CdacError(f"sides hold {counts['P']} and {counts['N']} units")


def entry(found: dict, c_p_units: float) -> dict:
    """sizes.json entry of sar8_cdac from the budget."""
    unit = found["unit"]
    entries = groups(found["weights"])
    check_groups(entries)
    count = sum(e["units"] for e in entries if e["side"] == "P")
    corners = found["corners"]
    return {
        "unit": {
            "side_um": unit["side_um"],
            "dominates": unit["dominates"],
            "sides_um": unit["sides_um"],
            "sigma_rel": unit["sigma_rel"],
        },
        "units_per_side": count,
        "grid": found["array"]["grid"] if "array" in found else grid(count),
        "pitch_um": found.get("array", {}).get("pitch_um"),
        "pitch_set_by": found.get("array", {}).get("pitch_set_by"),
        "groups": entries,
        "corners": {c: {"unit_ff": corners[c]["unit_ff"],
                        "array_pf": corners[c]["array_pf"],
                        "top_plate_parasitic_ff": corners[c]["parasitic_ff"],
                        "top_plate_pf": corners[c]["top_plate_pf"]} for c in CORNERS},
        "arrays_parasitic_ff": found["top_plate"]["arrays_ff"] if "top_plate" in found else None,
        "parasitic_source": (f"predicted: {c_p_units:.3f} units, the largest over the corners of the "
                             f"drawn top plate, the comparator's input and the switch's stand-in"),
    }


def subckt_ports(text: str) -> list[str]:
    """Ports of the sar8_cdac subcircuit of a netlist, in its own order."""
    found = re.search(r"^\.subckt\s+sar8_cdac\s+(.*)$", re.sub(r"\n\+", " ", text), re.MULTILINE | re.IGNORECASE)
    if found is None:
        raise CdacError("no subcircuit sar8_cdac")
    return found.group(1).split()


def ports(cdac: dict) -> list[str]:
    """Cell ports in order: top plates, VSS, then every bottom-plate port of P and of N."""
    names = ["CTOPP", "CTOPN", "VSS"]
    for side in SIDES:
        names += [e["port"] for e in cdac["groups"] if e["side"] == side and not e.get("extra")]
    return names

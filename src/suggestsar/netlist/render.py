# ----------------------------------------------------------------------
# render.py  SPICE netlists from Jinja2 templates
# ----------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import jinja2

TEMPLATES = Path(__file__).parent / "templates"


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def comparator(devices: dict, source: str) -> str:
    roles = {role: SimpleNamespace(**values) for role, values in devices.items()}
    return environment().get_template("sar8_comp.spice.j2").render(d=roles, source=source)


def cdac(entry: dict, source: str) -> str:
    from ..sizing import cdac as arrays
    groups = [SimpleNamespace(extra=False, **g) if "extra" not in g else SimpleNamespace(**g)
              for g in entry["groups"]]
    return environment().get_template("sar8_cdac.spice.j2").render(
        source=source, side=f"{entry['unit']['side_um']:.3f}", ports=arrays.ports(entry),
        sides=arrays.SIDES, tops=arrays.TOPS, groups=groups, ring=entry["grid"]["ring"])

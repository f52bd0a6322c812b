# ----------------------------------------------------------------------
# render.py  SPICE netlists from Jinja2 templates
# ----------------------------------------------------------------------
from __future__ import annotations

from pathlib import Path
from types import SimpleNamespace

import jinja2

TEMPLATES = Path(__file__).parent / "templates"

# ----------------------------------------------------------------------
# sar8_bootsw roles and starting sizes
# ----------------------------------------------------------------------
# Device kind of every role of the switch's template. The boot capacitor is
# the role "boot": a count of cap_cmim units and the unit's side.
BOOTSW_ROLES = {
    "clock_n": "nmos",
    "clock_p": "pmos",
    "main":    "nmos",
    "charge":  "pmos",
    "bottom":  "nmos",
    "top":     "pmos",
    "input":   "nmos",
    "start":   "nmos",
    "lift":    "pmos",
    "guard":   "nmos",
    "off":     "nmos",
}

# A starting set that meets the hub8 budget at tt, ss and ff.
BOOTSW_DEFAULTS = {
    "clock_n": {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "clock_p": {"w_um": 1.00, "l_um": 0.13, "ng": 1},
    "main":    {"w_um": 0.20, "l_um": 0.13, "ng": 1},
    "charge":  {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "bottom":  {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "top":     {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "input":   {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "start":   {"w_um": 0.30, "l_um": 0.13, "ng": 1},
    "lift":    {"w_um": 0.30, "l_um": 0.13, "ng": 1},
    "guard":   {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "off":     {"w_um": 0.50, "l_um": 0.13, "ng": 1},
    "boot":    {"units": 10, "side_um": 1.145},
}


def environment() -> jinja2.Environment:
    return jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                              undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


def comparator(devices: dict, source: str) -> str:
    roles = {role: SimpleNamespace(**values) for role, values in devices.items()}
    return environment().get_template("sar8_comp.spice.j2").render(d=roles, source=source)


def bootsw(params: dict, source: str) -> str:
    """sar8_bootsw from the size of every role and the boot capacitor's unit count and side."""
    missing = [role for role in (*BOOTSW_ROLES, "boot") if role not in params]
    unknown = [role for role in params if role not in BOOTSW_ROLES and role != "boot"]
    if missing or unknown:
        raise ValueError(f"sar8_bootsw: roles missing {missing}, not known {unknown}")
    devices = {}
    for role in BOOTSW_ROLES:
        try:
            width, length, ng = params[role]["w_um"], params[role]["l_um"], params[role].get("ng", 1)
            usable = width > 0 and length > 0 and ng >= 1 and int(ng) == ng
        except (KeyError, TypeError, AttributeError):
            usable = False
        if not usable:
            raise ValueError(f"sar8_bootsw {role}: {params[role]!r} is no w_um, l_um and ng")
        devices[role] = SimpleNamespace(w_um=width, l_um=length, ng=int(ng))
    try:
        units, side = params["boot"]["units"], params["boot"]["side_um"]
        usable = units >= 1 and int(units) == units and side > 0
    except (KeyError, TypeError, AttributeError):
        usable = False
    if not usable:
        raise ValueError(f"sar8_bootsw boot: {params['boot']!r} is no units and side_um")
    return environment().get_template("sar8_bootsw.spice.j2").render(
        d=devices, kinds=BOOTSW_ROLES, boot=SimpleNamespace(units=int(units)),
        side=f"{side:.3f}", source=source)


def cdac(entry: dict, source: str) -> str:
    from ..sizing import cdac as arrays
    arrays.check_groups(entry["groups"])
    groups = [SimpleNamespace(**{"extra": False, **g}) for g in entry["groups"]]
    return environment().get_template("sar8_cdac.spice.j2").render(
        source=source, side=f"{entry['unit']['side_um']:.3f}", ports=arrays.ports(entry),
        sides=arrays.SIDES, tops=arrays.TOPS, groups=groups, ring=entry["grid"]["ring"])


def main(argv: list[str] | None = None) -> int:
    """Write DIR/sar8_cdac.spice from the weight table in DIR/sizes.json."""
    import argparse
    import json
    import sys
    parser = argparse.ArgumentParser(prog="python -m suggestsar.netlist.render",
                                     description="Render the arrays' netlist from DIR/sizes.json.")
    parser.add_argument("design_dir", type=Path, help="folder holding sizes.json")
    args = parser.parse_args(argv)
    path = args.design_dir / "sizes.json"
    try:
        sizes = json.loads(path.read_text())
        text = cdac(sizes["sar8_cdac"], sizes["spec"])
    except (OSError, ValueError, KeyError, TypeError, jinja2.TemplateError) as error:
        print(f"{path}: {error!r}", file=sys.stderr)
        return 2
    (args.design_dir / "sar8_cdac.spice").write_text(text)
    return 0


if __name__ == "__main__":
    raise SystemExit(main())

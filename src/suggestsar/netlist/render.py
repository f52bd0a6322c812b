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

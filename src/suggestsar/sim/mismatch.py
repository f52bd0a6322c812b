# ----------------------------------------------------------------------
# mismatch.py  mismatch coefficients read from the kit
# ----------------------------------------------------------------------
from __future__ import annotations

import re

from .ngspice import SimError, kit_root

MOS_FILE = "sg13g2_moslv_mismatch.lib"


def mos_coefficients(kind: str) -> dict[str, float]:
    """Pelgrom coefficients of sg13_lv_<kind>: threshold in V um, current factor in um."""
    path = kit_root() / "libs.tech" / "ngspice" / "models" / MOS_FILE
    if not path.is_file():
        raise SimError(f"{path}: missing")
    text = path.read_text()
    found = {}
    for key, name in (("threshold_v_um", "delvto_mm"), ("factor_um", "factuo_mm")):
        match = re.search(rf"^\.param\s+sg13g2_lv_{kind}_{name}\s*=\s*([0-9.eE+-]+)", text, re.MULTILINE)
        if match is None:
            raise SimError(f"{path}: sg13g2_lv_{kind}_{name} not found")
        found[key] = float(match.group(1))
    return found

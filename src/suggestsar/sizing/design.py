# ----------------------------------------------------------------------
# design.py  sizes.json and netlists of one design
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import shutil
import tempfile
from pathlib import Path

from ..netlist import render
from . import comparator


def size(spec, spec_path: Path, out: Path) -> dict:
    """Size every built cell into a temporary folder, then move it to out."""
    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=f".{out.name}.", dir=out.parent))
    try:
        comp = comparator.size(spec, staging / "sim")
        shutil.rmtree(staging / "sim")
        sizes = {
            "design": out.name,
            "spec": spec_path.as_posix(),
            "conversion": {
                "levels": 2 ** (spec.converter.resolution_bits - 1),
                "c_p_units": spec.allot.top_plate_units,
                "c_p_source": "allotment, until the array is drawn",
                "common_modes_rel": [spec.allot.common_mode_low, spec.allot.common_mode_high],
            },
            "sar8_comp": comp,
        }
        (staging / "sizes.json").write_text(json.dumps(sizes, indent=2) + "\n")
        (staging / "sar8_comp.spice").write_text(
            render.comparator(comp["devices"], spec_path.as_posix()))
        if out.exists():
            shutil.rmtree(out)
        staging.rename(out)
    except BaseException:
        shutil.rmtree(staging, ignore_errors=True)
        raise
    return sizes

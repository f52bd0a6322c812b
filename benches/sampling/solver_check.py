#!/usr/bin/env python3
# ----------------------------------------------------------------------
# solver_check.py  sampling bench's settings against a 4x finer step
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from suggestsar.characterise import sampling                     # noqa: E402
from suggestsar.netlist import render                            # noqa: E402

FINER = 4

# largest difference from the reference that still agrees, in each figure's unit
AGREE = {
    "ron_max_kohm":       0.01,
    "step_error_lsb":     0.005,
    "sampling_sndr_db":   0.5,
    "droop_lsb":          0.005,
    "injection_diff_lsb": 0.005,
    "injection_cm_v":     1e-4,
    "stress_v":           0.005,
    "gate_bulk_v":        0.005,
    "junction_v":         0.005,
    "boost_vgs_v":        0.005,
}


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="One corner at the bench's maximum step and at a "
                                                 f"{FINER} times finer one.")
    parser.add_argument("design", type=Path, help="design folder holding sizes.json and sar8_cdac.spice")
    parser.add_argument("corner", help="corner of the specification")
    parser.add_argument("workdir", type=Path)
    parser.add_argument("--switch", type=Path, help="sar8_bootsw netlist; the starting sizes if left out")
    args = parser.parse_args(argv)
    sizes = json.loads((args.design / "sizes.json").read_text())
    corner = sampling.spec_of(sizes).corner_named(args.corner)
    switch = args.switch
    if switch is None:
        args.workdir.mkdir(parents=True, exist_ok=True)
        switch = args.workdir / "sar8_bootsw.spice"
        switch.write_text(render.bootsw(render.BOOTSW_DEFAULTS, "render.BOOTSW_DEFAULTS"))

    found, cpu = {}, {}
    for label, step in (("bench", sampling.MAX_STEP_NS), ("reference", sampling.MAX_STEP_NS / FINER)):
        before = resource.getrusage(resource.RUSAGE_CHILDREN)
        found[label] = sampling.measure(switch, args.design / "sar8_cdac.spice", sizes, corner,
                                        args.workdir / label, max_step_ns=step)
        after = resource.getrusage(resource.RUSAGE_CHILDREN)
        cpu[label] = after.ru_utime + after.ru_stime - before.ru_utime - before.ru_stime

    print(f"{corner.name}: maximum step {sampling.MAX_STEP_NS:g} ns against {sampling.MAX_STEP_NS / FINER:g} ns, "
          f"options {sampling.OPTIONS}")
    print(f"{'figure':22}{'bench':>14}{'reference':>14}{'size apart':>14}")
    # sizes are compared, because a figure that keeps the larger of two nearly equal values
    # of opposite sign may change its sign between the runs
    apart = []
    for name, allowed in AGREE.items():
        bench, reference = getattr(found["bench"], name), getattr(found["reference"], name)
        print(f"{name:22}{bench:14.6g}{reference:14.6g}{abs(bench) - abs(reference):14.3g}")
        if not abs(abs(bench) - abs(reference)) <= allowed:
            apart.append(name)
    print(f"{'cpu_s':22}{cpu['bench']:14.2f}{cpu['reference']:14.2f}")
    if apart:
        print(f"{corner.name}: {', '.join(apart)} differ from the reference", file=sys.stderr)
    return 1 if apart else 0


if __name__ == "__main__":
    sys.exit(main())

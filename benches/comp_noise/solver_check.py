#!/usr/bin/env python3
# ----------------------------------------------------------------------
# solver_check.py  noise bench's transient settings against a fine step
# ----------------------------------------------------------------------
from __future__ import annotations

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import run                                                       # noqa: E402

REFERENCE = "reltol=1e-4 trtol=1"
STEP_SHARE = 0.1              # reference max step, of the noise interval
NEAR = (0.002, 0.2)           # inputs from the centre, LSB, on a log scale
COUNT = 40


def main(argv: list[str]) -> int:
    if len(argv) != 6:
        print("usage: solver_check.py DESIGN CORNER HEADER NETLIST WORKDIR", file=sys.stderr)
        return 2
    design, name, header, netlist, workdir = argv[1], argv[2], *map(Path, argv[3:])
    vdd = {"tt": 1.2}.get(name, 1.08)
    corner = run.Corner(name, vdd, header, netlist, workdir)
    units, relative = run.conversion(Path(design), name)
    lsb, vcm = vdd / units, relative * vdd
    instant = run.decision_instant(corner, vcm, lsb, workdir / "instant")
    interval = min(max(instant.t_int / run.STEPS_PER_TINT, run.INTERVAL_MIN), run.INTERVAL_MAX)

    # noiseless decisions close to the threshold, where a loose step decides the wrong way
    centre = sum(instant.thresholds.values()) / 2
    half = np.geomspace(NEAR[1], NEAR[0], COUNT // 2)
    inputs = run.ordered(centre + lsb * np.concatenate([-half, half[::-1]]), run.ORDER_SEED)
    found = {}
    for label, options, step in (("bench", "", None), ("reference", REFERENCE, STEP_SHARE * interval)):
        found[label] = run.train(corner, vcm, inputs, 1, 0.0, interval, instant, workdir / label,
                                 label, run.NOISE_SEED, options, step)
    bench, reference = found["bench"], found["reference"]
    wrong = [f"{value / lsb:+.4f}" for value, a, b in zip(inputs, bench[1], reference[1]) if a != b]
    print(f"{name}: {COUNT} noiseless decisions within {NEAR[0]} to {NEAR[1]} LSB of the threshold, "
          f"{len(wrong)} differ from the reference ({REFERENCE}, max step {STEP_SHARE} NT)"
          + (f" at {', '.join(wrong)} LSB" if wrong else "")
          + f"; undecided {int((~bench[3]).sum())} and {int((~reference[3]).sum())}")
    return 1 if wrong else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

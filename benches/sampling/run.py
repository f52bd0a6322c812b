#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  sampling bench of sar8_bootsw on the arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from suggestsar.characterise import environment, inputs, sampling  # noqa: E402


class BenchError(Exception):
    pass


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Sampling figures of sar8_bootsw on the arrays, one corner.")
    parser.add_argument("design", type=Path, help="design folder holding sizes.json and sar8_cdac.spice")
    args = parser.parse_args(argv)
    name = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        sizes = inputs.read_json(args.design / "sizes.json", BenchError)
        told = environment.told(BenchError)
        corner = environment.corner(sampling.spec_of(sizes), told, BenchError)
        found = sampling.measure(Path(told["netlist"]), args.design / "sar8_cdac.spice", sizes, corner,
                                 Path(told["dir"]), header=Path(told["header"]))
        bounds = sampling.limits(sizes, corner.name)
    except (BenchError, sampling.SamplingError) as error:
        print(f"sampling {name}: {error}", file=sys.stderr)
        return 1

    for line in found.lines() + sampling.goal_lines(found, sizes, corner.name):
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    # the goals judge the figures; a miss is named here as well, and the run itself succeeded
    missed = {key: value for key, value in sampling.constraints(found, bounds).items() if value > 0}
    for key, value in missed.items():
        print(f"sampling {corner.name}: {key} misses its bound by {value:.4g}", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())

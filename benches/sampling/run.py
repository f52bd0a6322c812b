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

from suggestsar import spec as specification                    # noqa: E402
from suggestsar.characterise import inputs, sampling             # noqa: E402


class BenchError(Exception):
    pass


def corner_from_environment(sizes: dict) -> tuple[specification.Corner, dict]:
    """The specification's corner named by signoff, which must be the one signoff simulates."""
    try:
        told = {key: os.environ[f"SIGNOFF_{key.upper()}"]
                for key in ("corner", "process", "vdd", "temp", "res", "cap", "header", "netlist", "dir")}
    except KeyError as error:
        raise BenchError(f"signoff environment: {error} not set") from None
    try:
        corner = sampling.spec_of(sizes).corner_named(told["corner"])
    except StopIteration:
        raise BenchError(f"corner {told['corner']}: not in the specification") from None
    simulated = (told["process"], float(told["vdd"]), float(told["temp"]), told["res"], told["cap"])
    if simulated != (corner.process, corner.vdd, corner.temp, corner.res, corner.cap):
        raise BenchError(f"corner {corner.name}: signoff's {simulated} is not the specification's")
    return corner, told


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Sampling figures of sar8_bootsw on the arrays, one corner.")
    parser.add_argument("design", type=Path, help="design folder holding sizes.json and sar8_cdac.spice")
    args = parser.parse_args(argv)
    name = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        sizes = inputs.read_json(args.design / "sizes.json", BenchError)
        corner, told = corner_from_environment(sizes)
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

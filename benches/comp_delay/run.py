#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  decision delay bench of sar8_comp
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from suggestsar import budget as planner                        # noqa: E402
from suggestsar.characterise import environment, inputs, sampling  # noqa: E402
from suggestsar.sim import ngspice                               # noqa: E402
from suggestsar.sizing import comparator as sizing               # noqa: E402

class BenchError(Exception):
    pass


def figures(sizes: dict, found: dict) -> list[str]:
    """Delay of the netlist at both common-mode ends, with the sizing's deck and conditions."""
    try:
        spec = planner.with_allotments(sampling.spec_of(sizes), sizes)
        conversion = sizes["conversion"]
        common_modes, c_p = tuple(conversion["common_modes_rel"]), float(conversion["c_p_units"])
    except (KeyError, TypeError, ValueError, sampling.SamplingError) as error:
        raise BenchError(f"sizes.json: {error!r}") from None
    corner = environment.corner(spec, found, BenchError)

    models = f".include {Path(found['header']).resolve()}"
    netlist = f".include {Path(found['netlist']).resolve()}"
    measured = {}
    for case in sizing.conditions(spec, corner, common_modes, c_p):
        measured[case.label] = sizing.measure(netlist, corner, case.common_mode, case.input_v,
                                              case.load_f, Path(found["dir"]) / case.label, models,
                                              energy=False)

    lines = [f"delay_{label}_cm_ns = {value.delay_s * 1e9:.5g}" for label, value in measured.items()]
    lines.append(f"delay_ns = {max(value.delay_s for value in measured.values()) * 1e9:.5g}")
    return lines


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="Decision delay of sar8_comp at one corner.")
    parser.add_argument("design", type=Path, help="design folder holding sizes.json")
    args = parser.parse_args(argv)
    name = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        sizes = inputs.read_json(args.design / "sizes.json", BenchError)
        lines = figures(sizes, environment.told(BenchError))
    except (BenchError, ngspice.SimError) as error:
        print(f"comp_delay {name}: {error}", file=sys.stderr)
        return 1

    for line in lines:
        print(line)
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_s = {usage.ru_utime + usage.ru_stime:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

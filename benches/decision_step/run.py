#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  sizing decision deck against a fine-step reference
# ----------------------------------------------------------------------
"""Delay and energy of the sizing's decision deck at its own settings and at a fine step.

Run outside CI: python3 benches/decision_step/run.py designs/hub8 --workers 8
With --netlist, an extracted sar8_comp (such as signoff's) takes the place of the schematic.
"""
from __future__ import annotations

import argparse
import json
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from suggestsar import budget as planner
from suggestsar import spec as specification
from suggestsar.netlist import render
from suggestsar.sim import ngspice
from suggestsar.sizing import comparator as sizing

SETTINGS = {
    "default":   ("tran 2p",   ""),
    "reference": ("tran 0.5p", " trtol=1"),
}


def one(design: Path, spec_path: Path, corner_name: str, label: str, setting: str,
        workdir: Path, extracted: Path | None = None) -> tuple:
    sizes = json.loads((design / "sizes.json").read_text())
    spec = planner.with_allotments(specification.load(spec_path), sizes)
    if extracted is None:
        netlist = render.comparator(sizes["sar8_comp"]["devices"], "decision_step")
    else:
        netlist = f".include {extracted.resolve()}"
    corner = spec.corner_named(corner_name)
    common_modes = sizes["conversion"]["common_modes_rel"]
    case = next(case for case in sizing.conditions(spec, corner, common_modes,
                                                    sizes["conversion"]["c_p_units"])
                if case.label == label)

    # same deck as the sizing's, with the step and trtol replaced
    deck = sizing.decision_deck(netlist, corner, case.common_mode, case.input_v, case.load_f)
    tran, options = SETTINGS[setting]
    if deck.count("tran 2p ") != 1 or deck.count(".options num_threads=1\n") != 1:
        raise ngspice.SimError("decision deck changed, update the substitution")
    deck = deck.replace("tran 2p ", tran + " ").replace(".options num_threads=1\n",
                                                        f".options num_threads=1{options}\n")
    output = ngspice.run(deck, workdir / f"{setting}_{corner_name}_{label}", "decision")
    found = ngspice.measures(output, ["delay", "charge_flip", "charge_hold"])
    return (corner_name, label, setting, found["delay"] * 1e9,
            -found["charge_flip"] * corner.vdd * 1e15, -found["charge_hold"] * corner.vdd * 1e15)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("design", type=Path)
    parser.add_argument("--spec", type=Path, default=Path("specs/hub_8b.toml"))
    parser.add_argument("--workdir", type=Path, default=Path("build/decision_step"))
    parser.add_argument("--workers", type=int, default=1)
    parser.add_argument("--netlist", type=Path, help="extracted sar8_comp with the schematic's port order")
    options = parser.parse_args(argv)

    spec = specification.load(options.spec)
    jobs = [(c.name, label, setting) for c in spec.sizing_corners()
            for label in ("low", "high") for setting in SETTINGS]
    with ProcessPoolExecutor(max_workers=options.workers) as pool:
        results = list(pool.map(one, *zip(*[(options.design, options.spec, *job, options.workdir,
                                             options.netlist) for job in jobs])))

    found = {(c, label, setting): values for c, label, setting, *values in results}
    print(f"{'corner':8}{'cm':>5}{'delay ns':>10}{'ref':>9}{'flip fJ':>10}{'ref':>9}"
          f"{'hold fJ':>10}{'ref':>9}")
    worst = [0.0, 0.0, 0.0]
    for corner in spec.sizing_corners():
        for label in ("low", "high"):
            default = found[(corner.name, label, "default")]
            reference = found[(corner.name, label, "reference")]
            worst = [max(w, abs(d - r)) for w, d, r in zip(worst, default, reference)]
            print(f"{corner.name:8}{label:>5}{default[0]:10.4f}{reference[0]:9.4f}"
                  f"{default[1]:10.3f}{reference[1]:9.3f}{default[2]:10.3f}{reference[2]:9.3f}")
    print(f"greatest difference: delay {worst[0] * 1e3:.2f} ps, flip {worst[1]:.3f} fJ, "
          f"hold {worst[2]:.3f} fJ")
    return 0


if __name__ == "__main__":
    sys.exit(main())

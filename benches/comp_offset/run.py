#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  comparator offset at two common modes
# ----------------------------------------------------------------------
"""Offset of sar8_comp at the low and high common mode on kit mismatch samples.

Run outside CI: python3 benches/comp_offset/run.py build/hub8 --samples 20 --corner ss
"""
from __future__ import annotations

import argparse
import json
import sys
from pathlib import Path

import numpy as np

from suggestsar import spec as specification
from suggestsar.core.comparator import lsb as step_of
from suggestsar.sim import ngspice

PERIOD_NS = 4.0
DECISIONS = 320
RANGES_MV = (80.0, 320.0)    # the wider ramp is tried when the offset lies outside the first


def deck(netlist: Path, corner, common_mode: float, seed: int, range_mv: float = RANGES_MV[0]) -> str:
    vdd = corner.vdd
    ramp_ns = DECISIONS * PERIOD_NS
    half = range_mv * 1e-3
    return f"""* sar8_comp offset sample {seed}
.include {netlist}
.lib cornerMOSlv.lib mos_{corner.process}_mismatch
.temp {corner.temp}
.options num_threads=1
.option seed={seed}
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLK 0 pulse(0 {vdd} {PERIOD_NS / 2}n 20p 20p {PERIOD_NS / 2 - 0.02}n {PERIOD_NS}n)
VCM cm 0 {common_mode}
BP INP 0 V = v(cm) + 0.5 * (-{half} + 2 * {half} * time / {ramp_ns}n)
BN INN 0 V = v(cm) - 0.5 * (-{half} + 2 * {half} * time / {ramp_ns}n)
X1 VDD VSS CLK INP INN OUTP OUTN RDY sar8_comp
C1 OUTP 0 5f
C2 OUTN 0 5f
C3 RDY 0 5f
.control
tran 10p {ramp_ns}n
wrdata decisions.txt v(OUTP) v(INP)-v(INN)
.endc
.end
"""


class OutOfRange(ngspice.SimError):
    pass


def transition(path: Path, vdd: float, sample_times) -> float:
    raw = np.loadtxt(path)
    time, outp, diff = raw[:, 0], raw[:, 1], raw[:, 3]
    ones = np.interp(sample_times, time, outp) > vdd / 2
    inputs = np.interp(sample_times, time, diff)
    if ones.all() or not ones.any():
        raise OutOfRange(f"{path}: no transition inside the ramp")
    first = int(np.argmax(ones))
    if not ones[first:].all():
        raise ngspice.SimError(f"{path}: decisions change more than once")
    return 0.5 * (inputs[first - 1] + inputs[first]) if first else inputs[0]


def main() -> int:
    parser = argparse.ArgumentParser()
    parser.add_argument("design", type=Path)
    parser.add_argument("--samples", type=int, default=20)
    parser.add_argument("--first", type=int, default=1, help="first seed")
    parser.add_argument("--corner", default="ss")
    parser.add_argument("--work", type=Path, default=Path("build/comp_offset"))
    args = parser.parse_args()

    sizes = json.loads((args.design / "sizes.json").read_text())
    spec = specification.load(sizes["spec"])
    corner = spec.corner_named(args.corner)
    low, high = sizes["conversion"]["common_modes_rel"]
    levels = sizes["conversion"]["levels"]
    lsb = step_of(corner.vdd, levels, sizes["conversion"]["c_p_units"])
    netlist = (args.design / "sar8_comp.spice").resolve()
    times = (PERIOD_NS / 2 + 1.5 + PERIOD_NS * np.arange(DECISIONS - 1)) * 1e-9

    rows = []
    for seed in range(args.first, args.first + args.samples):
        found = {}
        for label, fraction in (("low", low), ("high", high)):
            work = args.work / f"{corner.name}_{seed}_{label}"
            for range_mv in RANGES_MV:
                text = deck(netlist, corner, fraction * corner.vdd, seed, range_mv)
                work.mkdir(parents=True, exist_ok=True)
                ngspice.run(text, work, "offset")
                try:
                    found[label] = transition(work / "decisions.txt", corner.vdd, times)
                    break
                except OutOfRange:
                    if range_mv == RANGES_MV[-1]:
                        raise
        rows.append((seed, found["low"], found["high"]))
        print(f"seed {seed:3d}  offset low {found['low'] * 1e3:7.2f} mV  high "
              f"{found['high'] * 1e3:7.2f} mV  shift {(found['high'] - found['low']) / lsb:6.3f} LSB",
              flush=True)

    shifts = np.array([(h - l) / lsb for _, l, h in rows])
    offsets = np.array([l / lsb for _, l, _ in rows])
    print(f"corner {corner.name}  samples {len(rows)}  LSB {lsb * 1e3:.3f} mV")
    print(f"offset_sigma_lsb = {offsets.std(ddof=1):.4f}")
    print(f"shift_sigma_lsb = {shifts.std(ddof=1):.4f}")
    print(f"shift_max_lsb = {np.abs(shifts).max():.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

# ----------------------------------------------------------------------
# comparator.py  first-cut StrongARM sizing
# ----------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
from dataclasses import asdict
from pathlib import Path

from ..core import comparator as eq
from ..sim import devices as tables

LENGTH_UM = 0.13
FINGER_MAX_UM = 2.0
MIN_WIDTH_UM = 0.5

# candidate widths, um
INPUT_WIDTHS = (1, 1.5, 2, 3, 4, 6, 8, 12, 16, 24, 32)
INPUT_LENGTHS = (0.13, 0.2, 0.3, 0.5)
TAIL_WIDTHS = (0.5, 1, 1.5, 2, 3, 4, 6, 8)
LATCH_WIDTHS = (0.5, 1, 1.5, 2, 3, 4, 6, 8)


def device(kind: str, width: float, length: float = LENGTH_UM) -> eq.Device:
    fingers = max(1, math.ceil(width / FINGER_MAX_UM - 1e-9))
    return eq.Device(kind, round(width, 2), length, fingers)


def operating(corner, workdir: Path) -> eq.Operating:
    found = {}
    for kind, length in [("nmos", LENGTH_UM), ("pmos", LENGTH_UM)] + [("nmos", l) for l in INPUT_LENGTHS]:
        key = (kind, length)
        if key in found:
            continue
        table = tables.characterise(kind, length, corner, workdir / f"{corner.name}_{kind}_{length}")
        found[key] = table

    def lookup(kind, length=LENGTH_UM):
        return found[(kind, length)].at

    return {length: eq.Operating(corner.vdd, corner.temp, lookup("nmos"), lookup("pmos"),
                                 lookup("nmos", length)) for length in INPUT_LENGTHS}


def candidate(input_w, input_l, tail_w, latch_n_w, latch_p_w) -> dict[str, eq.Device]:
    return {
        "tail": device("nmos", tail_w),
        "input": device("nmos", input_w, input_l),
        "latch_n": device("nmos", latch_n_w),
        "latch_p": device("pmos", latch_p_w),
        "reset_out": device("pmos", MIN_WIDTH_UM),
        "reset_int": device("pmos", MIN_WIDTH_UM),
        "buffer_n": device("nmos", MIN_WIDTH_UM),
        "buffer_p": device("pmos", MIN_WIDTH_UM),
        "logic_n": device("nmos", MIN_WIDTH_UM),
        "logic_p": device("pmos", MIN_WIDTH_UM),
    }


def evaluate(devices, spec, ops) -> dict:
    allot = spec.allot
    levels = 2 ** (spec.converter.resolution_bits - 1)
    result = {}
    for corner in spec.corner:
        op = ops[corner.name][devices["input"].l_um]
        step = eq.lsb(corner.vdd, levels, allot.top_plate_units)
        for label, fraction in (("low", allot.common_mode_low), ("high", allot.common_mode_high)):
            found = eq.decision(devices, op, fraction * corner.vdd, allot.decision_input_lsb * step,
                                allot.output_load_ff * 1e-15)
            result[(corner.name, label)] = (found, step)
    return result


def meets(found, allot) -> bool:
    for decision, step in found.values():
        if decision.sigma_v / step > allot.comparator_noise_lsb:
            return False
        if decision.delay_s * 1e9 > allot.comparator_decision_ns:
            return False
    return True


def area(devices) -> float:
    counts = {"tail": 1, "input": 2, "latch_n": 2, "latch_p": 2, "reset_out": 2,
              "reset_int": 2, "buffer_n": 2, "buffer_p": 2, "logic_n": 7, "logic_p": 7}
    return sum(counts[r] * d.w_um * d.l_um for r, d in devices.items())


def size(spec, workdir: Path) -> dict:
    """Smallest gate area that meets the noise and delay allotments at every corner."""
    ops = {c.name: operating(c, workdir) for c in spec.corner}
    grid = itertools.product(INPUT_WIDTHS, INPUT_LENGTHS, TAIL_WIDTHS, LATCH_WIDTHS, LATCH_WIDTHS)
    ranked = sorted((area(candidate(*sizes)), sizes) for sizes in grid)
    best = None
    for cost, sizes in ranked:
        devices = candidate(*sizes)
        found = evaluate(devices, spec, ops)
        if meets(found, spec.allot):
            best = (cost, devices, found)
            break
    if best is None:
        raise ValueError("allot: no comparator in the candidate range meets the noise and delay allotments")
    cost, devices, found = best
    return {
        "devices": {role: asdict(d) for role, d in devices.items()},
        "gate_area_um2": round(cost, 4),
        "predictions": summarise(found),
    }


def summarise(found) -> dict:
    """Figures per corner, with the worse common mode kept for noise and delay."""
    predictions = {}
    for (corner, label), value in found.items():
        entry = predictions.setdefault(corner, {})
        d, step = value
        entry[f"sigma_lsb_{label}_cm"] = round(d.sigma_v / step, 4)
        entry[f"sigma_mv_{label}_cm"] = round(d.sigma_v * 1e3, 4)
        entry[f"delay_ns_{label}_cm"] = round(d.delay_s * 1e9, 4)
        entry[f"integration_ns_{label}_cm"] = round(d.integration_s * 1e9, 4)
        entry[f"energy_fj_{label}_cm"] = round(d.energy_j * 1e15, 3)
        entry["lsb_mv"] = round(step * 1e3, 4)
    for entry in predictions.values():
        entry["sigma_lsb"] = max(entry["sigma_lsb_low_cm"], entry["sigma_lsb_high_cm"])
        entry["delay_ns"] = max(entry["delay_ns_low_cm"], entry["delay_ns_high_cm"])
    return predictions

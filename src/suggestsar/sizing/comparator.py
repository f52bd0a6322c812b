# ----------------------------------------------------------------------
# comparator.py  first-cut StrongARM sizing
# ----------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
from dataclasses import asdict
from pathlib import Path

from ..core import comparator as eq
from ..netlist import render
from ..sim import devices as tables
from ..sim import ngspice

REFINEMENTS = 5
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


def evaluate(devices, spec, ops, tails: dict | None = None) -> dict:
    """Equations at every sizing corner; tails caches the pair's source voltage."""
    tails = {} if tails is None else tails
    allot = spec.allot
    levels = 2 ** (spec.converter.resolution_bits - 1)
    result = {}
    for corner in spec.sizing_corners():
        op = ops[corner.name][devices["input"].l_um]
        step = eq.lsb(corner.vdd, levels, allot.top_plate_units)
        for label, fraction in (("low", allot.common_mode_low), ("high", allot.common_mode_high)):
            key = (corner.name, devices["tail"], devices["input"], fraction)
            if key not in tails:
                tails[key] = eq.tail_voltage(devices, op, fraction * corner.vdd)
            found = eq.decision(devices, op, fraction * corner.vdd, allot.decision_input_lsb * step,
                                allot.output_load_ff * 1e-15, tails[key])
            result[(corner.name, label)] = (found, step)
    return result


def meets(found, allot, delay_factor: float = 1.0) -> bool:
    for decision, step in found.values():
        if decision.sigma_v / step > allot.comparator_noise_lsb:
            return False
        if delay_factor * decision.delay_s * 1e9 > allot.comparator_decision_ns:
            return False
    return True


def area(devices) -> float:
    counts = {"tail": 1, "input": 2, "latch_n": 2, "latch_p": 2, "reset_out": 2,
              "reset_int": 2, "buffer_n": 2, "buffer_p": 2, "logic_n": 7, "logic_p": 7}
    return sum(counts[r] * d.w_um * d.l_um for r, d in devices.items())


def search(spec, ops, delay_factor: float):
    """Smallest gate area whose equations meet the allotments, delay scaled by the factor."""
    grid = itertools.product(INPUT_WIDTHS, INPUT_LENGTHS, TAIL_WIDTHS, LATCH_WIDTHS, LATCH_WIDTHS)
    tails = {}
    for cost, sizes in sorted((area(candidate(*sizes)), sizes) for sizes in grid):
        devices = candidate(*sizes)
        found = evaluate(devices, spec, ops, tails)
        if meets(found, spec.allot, delay_factor):
            return cost, devices, found
    raise ValueError("allot: no comparator in the candidate range meets the noise and delay allotments")


def delay_deck(netlist: str, corner, common_mode: float, input_v: float, load_f: float) -> str:
    half = corner.vdd / 2
    return f"""* sar8_comp decision delay
{netlist}
{ngspice.corner_libs(corner.process, corner.res, corner.cap)}
.temp {corner.temp}
.options num_threads=1
VDD VDD 0 {corner.vdd}
VCLK CLK 0 pulse(0 {corner.vdd} 1n 20p 20p 20n 40n)
VP INP 0 {common_mode + input_v / 2}
VN INN 0 {common_mode - input_v / 2}
X1 VDD 0 CLK INP INN OUTP OUTN RDY sar8_comp
C1 OUTP 0 {load_f}
C2 OUTN 0 {load_f}
C3 RDY 0 {load_f}
.control
tran 2p 21n
meas tran delay trig v(CLK) val={half} rise=1 targ v(RDY) val={half} rise=1
meas tran outp find v(OUTP) at=20n
.endc
.end
"""


def simulate_delays(devices, spec, workdir: Path) -> dict:
    """Decision delay of the schematic at each sizing corner and both common-mode ends."""
    allot = spec.allot
    levels = 2 ** (spec.converter.resolution_bits - 1)
    netlist = render.comparator({r: asdict(d) for r, d in devices.items()}, "sizing")
    delays = {}
    for corner in spec.sizing_corners():
        step = eq.lsb(corner.vdd, levels, allot.top_plate_units)
        for label, fraction in (("low", allot.common_mode_low), ("high", allot.common_mode_high)):
            deck = delay_deck(netlist, corner, fraction * corner.vdd, allot.decision_input_lsb * step,
                              allot.output_load_ff * 1e-15)
            output = ngspice.run(deck, workdir / f"delay_{corner.name}_{label}", "delay")
            found = ngspice.measures(output, ["delay", "outp"])
            if found["outp"] < corner.vdd / 2:
                raise ngspice.SimError(f"delay at {corner.name}: OUTP low for a positive input")
            delays[(corner.name, label)] = found["delay"]
    return delays


def size(spec, workdir: Path) -> dict:
    """Equation search, refined until the simulated delays meet the allotment.

    The equations' delay is scaled by the worst ratio of simulated to predicted delay seen so
    far, and the search is repeated, at most REFINEMENTS times.
    """
    ops = {c.name: operating(c, workdir) for c in spec.sizing_corners()}
    factor = 1.0
    limit = spec.allot.comparator_decision_ns * 1e-9
    for attempt in range(REFINEMENTS):
        cost, devices, found = search(spec, ops, factor)
        delays = simulate_delays(devices, spec, workdir / f"refine_{attempt}")
        if max(delays.values()) <= limit:
            break
        factor = max([factor] + [delays[key] / found[key][0].delay_s for key in delays])
    else:
        raise ValueError(f"allot: simulated delay above comparator_decision_ns after {REFINEMENTS} refinements")
    predictions = summarise(found)
    for (corner, label), value in delays.items():
        predictions[corner][f"delay_ns_sim_{label}_cm"] = round(value * 1e9, 4)
    for entry in predictions.values():
        entry["delay_ns_sim"] = max(entry["delay_ns_sim_low_cm"], entry["delay_ns_sim_high_cm"])
    return {
        "devices": {role: asdict(d) for role, d in devices.items()},
        "gate_area_um2": round(cost, 4),
        "delay_model_factor": round(factor, 4),
        "predictions": predictions,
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

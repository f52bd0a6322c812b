# ----------------------------------------------------------------------
# comparator.py  StrongARM noise and delay equations
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from typing import Callable, Mapping

BOLTZMANN = 1.380649e-23
WIRE_FARAD = 1.0e-15


@dataclass(frozen=True)
class Device:
    kind: str
    w_um: float
    l_um: float
    ng: int


@dataclass(frozen=True)
class Operating:
    """Per-micron device figures at one corner: f(name, vgs, vds) for nmos and pmos."""
    vdd: float
    temp: float
    nmos: Callable[[str, float, float], float]
    pmos: Callable[[str, float, float], float]
    pair: Callable[[str, float, float], float]


@dataclass(frozen=True)
class Wiring:
    """Wiring capacitance of one side's nodes, farad; a differential pair counts its mutual coupling twice."""
    drain:  float = WIRE_FARAD
    latch:  float = 2 * WIRE_FARAD
    buffer: float = WIRE_FARAD
    ready:  float = WIRE_FARAD
    output: float = 0.0


@dataclass(frozen=True)
class Decision:
    tail_v: float
    half_current_a: float
    gm_input_s: float
    node_drain_f: float
    node_latch_f: float
    integration_s: float
    sigma_v: float
    delay_s: float
    energy_j: float


def _bisect(function, low, high, steps=40):
    f_low = function(low)
    for _ in range(steps):
        middle = 0.5 * (low + high)
        f_middle = function(middle)
        if (f_middle > 0) == (f_low > 0):
            low, f_low = middle, f_middle
        else:
            high = middle
    return 0.5 * (low + high)


def tail_voltage(devices: Mapping[str, Device], op: Operating, common_mode: float) -> float:
    """Source node of the input pair with the clock high and the drains still at VDD."""
    tail, pair = devices["tail"], devices["input"]

    def excess(v_tail):
        sink = tail.w_um * op.nmos("ids", op.vdd, v_tail)
        source = 2 * pair.w_um * op.pair("ids", max(common_mode - v_tail, 0.0), op.vdd - v_tail)
        return sink - source

    return _bisect(excess, 0.0, common_mode)


def node_capacitances(devices: Mapping[str, Device], op: Operating,
                      wiring: Wiring = Wiring()) -> tuple[float, float]:
    """Drain node of the input pair and latch node, each one side."""
    d = devices
    half = op.vdd / 2
    cj_n = op.nmos("cjd", half, half)
    cj_p = op.pmos("cjd", half, half)
    cg_n = op.nmos("cgg", half, half)
    cg_p = op.pmos("cgg", half, half)
    drain = (d["input"].w_um * op.pair("cjd", half, half) + d["latch_n"].w_um * cj_n
             + d["reset_int"].w_um * cj_p + wiring.drain)
    latch = ((d["latch_n"].w_um) * (cj_n + cg_n) + d["latch_p"].w_um * (cj_p + cg_p)
             + d["reset_out"].w_um * cj_p
             + d["buffer_n"].w_um * cg_n + d["buffer_p"].w_um * cg_p + wiring.latch)
    return drain, latch


def decision(devices: Mapping[str, Device], op: Operating, common_mode: float,
             input_v: float, load_f: float, v_tail: float | None = None,
             wiring: Wiring = Wiring()) -> Decision:
    """Integration, noise and regeneration of one decision at one common mode.

    Phase one discharges the pair's drains by an NMOS threshold, phase two the latch nodes by a
    PMOS threshold. Noise is integrated over both, so its variance is sid / (gm^2 T).
    """
    pair = devices["input"]
    if v_tail is None:
        v_tail = tail_voltage(devices, op, common_mode)
    vgs, vds = max(common_mode - v_tail, 0.0), op.vdd - v_tail
    current = pair.w_um * op.pair("ids", vgs, vds)
    gm = pair.w_um * op.pair("gm", vgs, vds)
    sid = pair.w_um * op.pair("sid", vgs, vds)
    c_drain, c_latch = node_capacitances(devices, op, wiring)
    vth_n = op.nmos("vth", op.vdd / 2, op.vdd / 2)
    vth_p = op.pmos("vth", op.vdd / 2, op.vdd / 2)
    integration = (c_drain * vth_n + (c_drain + c_latch) * vth_p) / current
    sigma = (sid / (gm * gm * integration)) ** 0.5

    # regeneration from the integrated difference
    half = op.vdd / 2
    gm_latch = (devices["latch_n"].w_um * op.nmos("gm", half, half)
                + devices["latch_p"].w_um * op.pmos("gm", half, half))
    tau = c_latch / gm_latch
    start = gm * input_v * integration / (c_drain + c_latch)
    regeneration = tau * max(0.0, math.log(half / start)) if start > 0 else math.inf

    # buffer, ready NOR and ready inverter
    logic_n, logic_p = devices["logic_n"], devices["logic_p"]
    logic_gate = logic_n.w_um * op.nmos("cgg", half, half) + logic_p.w_um * op.pmos("cgg", half, half)
    buffer_load = 2 * logic_gate + wiring.buffer
    nor_load = logic_gate + wiring.ready
    ready_load = load_f + wiring.output
    gate = (buffer_load * half / (devices["buffer_p"].w_um * op.pmos("ids", op.vdd, half))
            + nor_load * half / (logic_n.w_um * op.nmos("ids", op.vdd, half))
            + ready_load * half / (logic_p.w_um * op.pmos("ids", op.vdd, half)))

    energy = (2 * (c_drain + c_latch) + buffer_load + nor_load + ready_load) * op.vdd ** 2

    # the winning latch node must also fall to half VDD in common mode
    discharge = (c_drain * vth_n + (c_drain + c_latch) * half) / current
    delay = max(integration + regeneration, discharge) + gate
    return Decision(v_tail, current, gm, c_drain, c_latch, integration, sigma, delay, energy)


def lsb(vdd: float, levels: int, top_plate_units: float) -> float:
    """One unit's step on the top plates, VDD / (levels + c_p)."""
    return vdd / (levels + top_plate_units)

# ----------------------------------------------------------------------
# comparator.py  StrongARM sizing on its drawn wiring
# ----------------------------------------------------------------------
from __future__ import annotations

import itertools
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass
from pathlib import Path

from ..characterise.agreement import AgreementError, ratio_ok
from ..core import comparator as eq
from ..layout import comp as drawing
from ..layout import extract
from ..sim import devices as tables
from ..sim import ngspice

CELL = "sar8_comp"
REFINEMENTS = 8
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


@dataclass(frozen=True)
class Condition:
    label:       str                # common-mode end, low or high
    step:        float              # one unit's step on the top plates
    common_mode: float
    input_v:     float
    load_f:      float


def conditions(spec, corner, common_modes, c_p: float) -> list[Condition]:
    """Both common-mode ends of one corner, as the equations and the transient see them.

    common_modes holds the lowest and highest top-plate common mode of any comparison, in VDD,
    and c_p the top plate's parasitic in units, which sets the LSB.
    """
    allot = spec.allot
    low, high = common_modes
    if not 0 < low <= high < 1:
        raise ValueError(f"common modes: {low:g} to {high:g} VDD, must rise within (0, 1)")
    step = eq.lsb(corner.vdd, 2 ** (spec.converter.resolution_bits - 1), c_p)
    return [Condition(label, step, fraction * corner.vdd, allot.decision_input_lsb * step,
                      allot.output_load_ff * 1e-15)
            for label, fraction in (("low", low), ("high", high))]


def evaluate(devices, spec, ops, common_modes, c_p: float, tails: dict | None = None,
             wiring: eq.Wiring = eq.Wiring()) -> dict:
    """Equations at every sizing corner; tails caches the pair's source voltage."""
    tails = {} if tails is None else tails
    result = {}
    for corner in spec.sizing_corners():
        op = ops[corner.name][devices["input"].l_um]
        for case in conditions(spec, corner, common_modes, c_p):
            key = (corner.name, devices["tail"], devices["input"], case.common_mode)
            if key not in tails:
                tails[key] = eq.tail_voltage(devices, op, case.common_mode)
            found = eq.decision(devices, op, case.common_mode, case.input_v, case.load_f, tails[key], wiring)
            result[(corner.name, case.label)] = (found, case.step)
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


def search(spec, ops, delay_factor: float, common_modes, c_p: float, wiring: eq.Wiring = eq.Wiring()):
    """Smallest gate area whose equations meet the allotments, delay scaled by the factor."""
    grid = itertools.product(INPUT_WIDTHS, INPUT_LENGTHS, TAIL_WIDTHS, LATCH_WIDTHS, LATCH_WIDTHS)
    tails = {}
    for cost, sizes in sorted((area(candidate(*sizes)), sizes) for sizes in grid):
        devices = candidate(*sizes)
        found = evaluate(devices, spec, ops, common_modes, c_p, tails, wiring)
        if meets(found, spec.allot, delay_factor):
            return cost, devices, found
    raise ValueError("allot: no comparator in the candidate range meets the noise and delay allotments")


# Clock of 10 ns: the first decision gives the delay, the second flips the SR latch and the third
# holds it. Each energy window starts 1 ns before a clock edge and spans one period with its reset.
PERIOD_NS = 10.0
CLOCK_EDGE_NS = 1.0
READ_FIRST_NS = 5.0
DECIDE_WINDOW_NS = READ_FIRST_NS - CLOCK_EDGE_NS
HIGH_PHASE_NS = PERIOD_NS / 2
FLIP_WINDOW_NS = (10.0, 20.0)
HOLD_WINDOW_NS = (20.0, 30.0)


class Undecided(ngspice.SimError):
    """RDY did not rise while the clock was high."""


@dataclass(frozen=True)
class Simulated:
    delay_s: float
    flip_j:  float | None = None    # supply energy of a decision that flips the outputs
    hold_j:  float | None = None    # and of one that repeats the last


def decision_deck(netlist: str, corner, common_mode: float, input_v: float, load_f: float,
                  models: str | None = None, energy: bool = True) -> str:
    """The deck of one corner; models, where given, replaces the corner's libraries and temperature.

    Without energy the run ends once the first decision has been read.
    """
    half = corner.vdd / 2
    high, low = common_mode + input_v / 2, common_mode - input_v / 2
    flip_from, flip_to = FLIP_WINDOW_NS
    hold_from, hold_to = HOLD_WINDOW_NS
    if models is None:
        models = f"{ngspice.corner_libs(corner.process, corner.res, corner.cap)}\n.temp {corner.temp}"
    stop = hold_to if energy else READ_FIRST_NS + 1
    later = f"""meas tran outp_flip avg v(OUTP) from=15n to=16n
meas tran outp_hold avg v(OUTP) from=25n to=26n
meas tran charge_flip integ i(VDD) from={flip_from:g}n to={flip_to:g}n
meas tran charge_hold integ i(VDD) from={hold_from:g}n to={hold_to:g}n
""" if energy else ""
    return f"""* sar8_comp decision delay and energy
{netlist}
{models}
.options num_threads=1
VDD VDD 0 {corner.vdd}
VCLK CLK 0 pulse(0 {corner.vdd} {CLOCK_EDGE_NS:g}n 20p 20p {PERIOD_NS / 2:g}n {PERIOD_NS:g}n)
VP INP 0 pwl(0 {high} 8n {high} 8.1n {low})
VN INN 0 pwl(0 {low} 8n {low} 8.1n {high})
X1 VDD 0 CLK INP INN OUTP OUTN RDY sar8_comp
C1 OUTP 0 {load_f}
C2 OUTN 0 {load_f}
C3 RDY 0 {load_f}
.control
tran 2p {stop:g}n
meas tran rdy_peak max v(RDY) from={CLOCK_EDGE_NS:g}n to={CLOCK_EDGE_NS + HIGH_PHASE_NS:g}n
if rdy_peak > {half}
  meas tran delay trig v(CLK) val={half} rise=1 targ v(RDY) val={half} rise=1
end
meas tran outp_first avg v(OUTP) from={READ_FIRST_NS:g}n to={READ_FIRST_NS + 1:g}n
{later}.endc
.end
"""


def measure(netlist: str, corner, common_mode: float, input_v: float, load_f: float,
            workdir: Path, models: str | None = None, energy: bool = True) -> Simulated:
    """Delay of the first decision and, with energy, the supply energy of a flipping and a repeated one."""
    deck = decision_deck(netlist, corner, common_mode, input_v, load_f, models, energy)
    output = ngspice.run(deck, workdir, "decision")
    names = ["rdy_peak", "outp_first"] + (["outp_flip", "outp_hold", "charge_flip", "charge_hold"] if energy else [])
    found = ngspice.measures(output, names)
    half = corner.vdd / 2
    if found["rdy_peak"] <= half:
        raise Undecided(f"decision at {corner.name}: RDY still below half VDD when the clock fell")
    found |= ngspice.measures(output, ["delay"])

    # i(VDD) is negative while the supply delivers charge
    result = Simulated(found["delay"], *((-found["charge_flip"] * corner.vdd, -found["charge_hold"] * corner.vdd)
                                         if energy else ()))

    # OUTP is read DECIDE_WINDOW_NS after the clock edge. A slower candidate is returned with its delay and
    # is refined away; its levels say nothing about a wrong decision.
    if found["delay"] >= DECIDE_WINDOW_NS * 1e-9:
        return result
    expected = {"outp_first": True, "outp_flip": False, "outp_hold": False}
    for name, high in expected.items():
        if name in found and (found[name] > half) != high:
            level = "low" if high else "high"
            raise ngspice.SimError(f"decision at {corner.name}: OUTP {level} at {name.removeprefix('outp_')}")
    return result


# ----------------------------------------------------------------------
# Drawn candidates
# ----------------------------------------------------------------------

def plain(devices: dict[str, eq.Device]) -> dict[str, dict]:
    return {role: asdict(d) for role, d in devices.items()}


def wiring_of(drawn: extract.Extraction) -> eq.Wiring:
    """Wiring of one side's nodes; a differential pair counts its mutual coupling twice."""
    def net(name):
        try:
            return drawn.capacitance_ff[name] * 1e-15
        except KeyError:
            raise ValueError(f"{CELL} as drawn: no net {name} in the extracted netlist") from None

    def pair(one, other):
        mutual = drawn.coupling_ff.get(tuple(sorted((one, other))), 0.0) * 1e-15
        return (net(one) + net(other)) / 2 + mutual

    return eq.Wiring(drain=pair("dp", "dn"), latch=pair("rp", "rn"), buffer=(net("an") + net("ap")) / 2,
                     ready=net("rb"), output=net("RDY"))


def wiring_entry(wiring: eq.Wiring) -> dict:
    return {name: round(value * 1e15, 4) for name, value in asdict(wiring).items()}


def draw(devices: dict[str, eq.Device], workdir: Path) -> extract.Extraction:
    """The candidate drawn by the layout generator and extracted with its wiring capacitance."""
    workdir.mkdir(parents=True, exist_ok=True)
    gds = drawing.write_gds(plain(devices), workdir / f"{CELL}.gds")
    return extract.extract(gds, CELL, drawing.PORTS, workdir)


def transients(netlist: str, spec, workdir: Path, common_modes, c_p: float, energy: bool,
               workers: int = 1) -> dict:
    """Decision deck of a netlist at each sizing corner and both common-mode ends."""
    jobs = [(corner, case) for corner in spec.sizing_corners()
            for case in conditions(spec, corner, common_modes, c_p)]

    def one(job):
        corner, case = job
        try:
            return measure(netlist, corner, case.common_mode, case.input_v, case.load_f,
                           workdir / f"decision_{corner.name}_{case.label}", energy=energy)
        except Undecided:
            if energy:
                raise
            # a lower bound, which is enough to refuse the candidate
            return Simulated(HIGH_PHASE_NS * 1e-9)

    with ThreadPoolExecutor(max(1, workers)) as pool:
        found = list(pool.map(one, jobs))
    return {(corner.name, case.label): value for (corner, case), value in zip(jobs, found)}


@dataclass(frozen=True)
class Start:
    """Delay factor and wiring that a refinement begins with."""
    factor: float = 1.0
    wiring: eq.Wiring = eq.Wiring()


@dataclass(frozen=True)
class Chosen:
    cost:     float
    devices:  dict
    found:    dict                  # equations with the drawn wiring
    netlist:  str                   # extracted subcircuit
    factor:   float
    wiring:   eq.Wiring
    attempts: int
    start:    Start = Start()

    @property
    def next_start(self) -> Start:
        # rounded, so that the last digits of the extraction's sums do not reach sizes.json
        wiring = {name: round(value * 1e15, 6) * 1e-15 for name, value in asdict(self.wiring).items()}
        return Start(round(self.factor, 6), eq.Wiring(**wiring))


def start_entry(start: Start) -> dict:
    # as the pass used it, so that the last pass can be repeated exactly
    return {"delay_model_factor": start.factor, "wiring_f": asdict(start.wiring)}


def start_of(entry: dict) -> Start:
    """The start recorded in a sizes.json entry."""
    try:
        begun = entry["start"]
        wiring = eq.Wiring(**{name: float(value) for name, value in begun["wiring_f"].items()})
        return Start(float(begun["delay_model_factor"]), wiring)
    except (KeyError, TypeError, ValueError) as error:
        raise ValueError(f"{CELL} entry: no readable start ({error!r})") from None


def operating_points(spec, workdir: Path) -> dict:
    return {c.name: operating(c, workdir) for c in spec.sizing_corners()}


def choose(spec, workdir: Path, common_modes, c_p: float, ops: dict, start: Start = Start(),
           workers: int = 1) -> Chosen:
    """Equation search refined on the drawn candidate until its extracted transient meets the allotment.

    Each candidate is drawn and extracted. Its wiring goes into the equations of the next
    search, and the equations' delay is scaled by the worst ratio of transient to equations
    seen on a drawn candidate. start carries both from an earlier pass.
    """
    factor, wiring = start.factor, start.wiring
    limit = spec.allot.comparator_decision_ns * 1e-9
    if limit >= DECIDE_WINDOW_NS * 1e-9:
        raise ValueError(f"allot.comparator_decision_ns: {limit * 1e9:g} ns, the decision deck "
                         f"reads OUTP {DECIDE_WINDOW_NS:g} ns after the clock")
    for attempt in range(REFINEMENTS):
        cost, devices, _ = search(spec, ops, factor, common_modes, c_p, wiring)
        folder = workdir / f"refine_{attempt}"
        drawn = draw(devices, folder)
        searched, wiring = factor, wiring_of(drawn)
        found = evaluate(devices, spec, ops, common_modes, c_p, wiring=wiring)
        simulated = transients(drawn.netlist, spec, folder, common_modes, c_p, False, workers)
        delays = {key: value.delay_s for key, value in simulated.items()}
        if max(delays.values()) <= limit:
            return Chosen(cost, devices, found, drawn.netlist, searched, wiring, attempt + 1, start)
        factor = max([factor] + [delays[key] / found[key][0].delay_s for key in delays])
    raise ValueError(f"allot: drawn delay above comparator_decision_ns after {REFINEMENTS} refinements")


def characterise(chosen: Chosen, spec, workdir: Path, common_modes, c_p: float, workers: int = 1) -> dict:
    """The sizes.json entry: equations and the drawn cell's transient, with its energy."""
    simulated = transients(chosen.netlist, spec, workdir, common_modes, c_p, True, workers)
    predictions = summarise(chosen.found)
    record(predictions, simulated)
    return {
        "devices": plain(chosen.devices),
        "gate_area_um2": round(chosen.cost, 4),
        "wiring_ff": wiring_entry(chosen.wiring),
        "delay_model_factor": round(chosen.factor, 4),
        "refinements": chosen.attempts,
        "start": start_entry(chosen.start),
        "predictions": predictions,
    }


def size(spec, workdir: Path, common_modes, c_p: float, workers: int = 1, start: Start = Start()) -> dict:
    """The comparator of one c_p, chosen on its drawn wiring and characterised."""
    ops = operating_points(spec, workdir / "tables")
    chosen = choose(spec, workdir / "choose", common_modes, c_p, ops, start, workers)
    return characterise(chosen, spec, workdir / "drawn", common_modes, c_p, workers)


def summarise(found) -> dict:
    """Figures per corner, with the worse common mode kept for noise, delay and energy."""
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
        entry["noise_common_mode"] = "high" if entry["sigma_lsb_high_cm"] > entry["sigma_lsb_low_cm"] else "low"
        entry["delay_ns"] = max(entry["delay_ns_low_cm"], entry["delay_ns_high_cm"])
        entry["energy_fj"] = max(entry["energy_fj_low_cm"], entry["energy_fj_high_cm"])
    return predictions


def record(predictions: dict, simulated: dict) -> None:
    """Transient figures beside the equations', with the worst common mode and decision kept."""
    for (corner, label), value in simulated.items():
        entry = predictions[corner]
        entry[f"delay_ns_sim_{label}_cm"] = round(value.delay_s * 1e9, 4)
        entry[f"energy_fj_sim_flip_{label}_cm"] = round(value.flip_j * 1e15, 3)
        entry[f"energy_fj_sim_hold_{label}_cm"] = round(value.hold_j * 1e15, 3)
    for entry in predictions.values():
        entry["delay_ns_sim"] = max(entry["delay_ns_sim_low_cm"], entry["delay_ns_sim_high_cm"])
        entry["energy_fj_sim"] = max(entry[f"energy_fj_sim_{kind}_{label}_cm"]
                                     for kind in ("flip", "hold") for label in ("low", "high"))


# ----------------------------------------------------------------------
# Goals
# ----------------------------------------------------------------------

DELAY_BENCH = "comp_delay"


def goals(sizes: dict) -> str:
    """The decision delay row of goals.toml, bounded by the comparator's allotment."""
    allotments = sizes["allotments"]
    limit = allotments["comparator_decision_ns"]["value"]
    step = allotments["decision_input_lsb"]["value"]
    return "\n".join([
        "",
        "# sar8_comp's decision bench: the sizing's decision deck on the extracted cell, held at",
        "# the comparator's allotment of the conversion period.",
        "",
        "[[spec]]",
        'name   = "comp_delay"',
        f'figure = "{DELAY_BENCH}.delay_ns"',
        f"max    = {limit!r}",
        'unit   = "ns"',
        'cell   = "sar8_comp"',
        f'about  = "CLK to RDY for a {step:g} LSB input at the worse end of the common-mode range"',
    ]) + "\n"


# ----------------------------------------------------------------------
# Equations against the drawn cell's transient
# ----------------------------------------------------------------------

AGREEMENT_FACTOR = 1.5

# figure, predicted key, simulated key, unit
SIMULATED = (
    ("delay",  "delay_ns",  "delay_ns_sim",  "ns"),
    ("energy", "energy_fj", "energy_fj_sim", "fJ"),
)


@dataclass(frozen=True)
class Miss:
    figure:    str
    corner:    str
    predicted: float
    simulated: float
    unit:      str


def misses(predictions: dict, factor: float = AGREEMENT_FACTOR) -> list[Miss]:
    """Corners where an equation figure lies outside the factor of its transient on the drawn cell."""
    found = []
    for figure, predicted_key, simulated_key, unit in SIMULATED:
        for corner, entry in predictions.items():
            try:
                predicted, simulated = entry[predicted_key], entry[simulated_key]
            except KeyError as error:
                raise ValueError(f"sar8_comp predictions at {corner}: {error.args[0]} missing") from None
            try:
                agrees = ratio_ok(predicted, simulated, factor)
            except AgreementError as error:
                raise ValueError(f"sar8_comp {figure} at {corner}: {error}") from None
            if not agrees:
                found.append(Miss(figure, corner, predicted, simulated, unit))
    return found

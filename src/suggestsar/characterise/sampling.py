# ----------------------------------------------------------------------
# sampling.py  sampling bench of sar8_bootsw on the arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import math
import re
from dataclasses import dataclass, fields
from pathlib import Path

import jinja2
import numpy as np

from .. import spec as specification
from ..sim import ngspice
from ..sizing import cdac

TEMPLATES = Path(__file__).parent / "templates"
ROOT      = Path(__file__).resolve().parents[3]
CELL      = "sar8_bootsw"
SWITCHES  = {"P": "xswp", "N": "xswn"}
INPUTS    = {"P": "inp", "N": "inn"}
RAW       = "sampling.raw"

# ----------------------------------------------------------------------
# Stimulus and timing
# ----------------------------------------------------------------------

START_NS        = 1.0        # hold before the first track
EDGE_NS         = 0.1        # CLKS rise and fall
RELAX_TAUS      = 8.0        # hold before a read, in the drivers' time constants
MOVE_NS         = 8.0        # input moves between the read and the next track
STEP_GRID       = 0.2        # of the maximum step, in the tracks of the full-scale steps
CURRENT_EDGE_NS = 0.1        # test current and input level steps
RON_LEVELS      = 9          # input levels from the lowest to the highest
RON_LEVEL_TAUS  = 8.0        # settling of a level step, in the budget's time constants
RON_STEP_TAUS   = 5.0        # settling of the test current step
TEST_LSB        = 0.5        # top-plate move of the test current at the budget's switch resistance
RECORD          = 64         # sampled values of the sine, an even count
SIGNAL_BIN      = 31         # odd

# ----------------------------------------------------------------------
# Solver
# ----------------------------------------------------------------------

# Trapezoidal integration rings on the kit's MIM units, whose 55 mohm series
# resistors make the arrays stiff, so Gear is used. reltol sets the error of
# a held top plate, 1e-4 of 0.6 V being under 0.01 LSB.
MAX_STEP_NS     = 5.0
OPTIONS         = {"method": "gear", "reltol": 1e-4}

# ----------------------------------------------------------------------
# Limits that the budget does not split
# ----------------------------------------------------------------------

DROOP_LSB       = 0.1        # over the conversion
INJECTION_LSB   = 0.1        # differential part of the hold edge

# ----------------------------------------------------------------------
# Kit ratings
# ----------------------------------------------------------------------

CARD    = Path("libs.tech") / "ngspice" / "models" / "sg13g2_moslv_parm.lib"
MODELS  = {"nmos": "sg13g2_lv_nmos_psp", "pmos": "sg13g2_lv_pmos_psp"}
RATINGS = ("VGS_MAX", "VGD_MAX", "VGB_MAX", "VDS_MAX", "VDB_MAX", "VSB_MAX")
DEVICE  = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sg13_lv_(nmos|pmos)\b", re.IGNORECASE)

# The channel is counted inverted down to a hundredth of its charge at the
# threshold, n kT/q ln(100) or some 0.15 V below it, where the source or drain
# still holds the surface. A boosted gate crosses VGB_MAX inside that band at
# both edges while the input is high, so a test at the threshold itself would
# fail every bootstrapped switch.
WEAK_INVERSION_V = 0.15


class SamplingError(Exception):
    pass


@dataclass(frozen=True)
class Figures:
    ron_max_kohm:        float    # largest on-resistance of the P switch over the input range
    step_error_lsb:      float    # larger of the two full-scale steps, hold edge taken out
    sampling_sndr_db:    float
    droop_lsb:           float    # largest change over the real hold
    injection_diff_lsb:  float    # larger of the two hold edges
    injection_cm_v:      float    # larger of the two hold edges
    injection_cm_low_v:  float
    injection_cm_high_v: float
    stress_v:            float    # largest |Vgs|, |Vgd| or |Vds|
    gate_bulk_v:         float    # largest |Vgb| outside inversion
    junction_v:          float    # largest |Vdb| or |Vsb|, reported and not held
    boost_vgs_v:         float    # main switch, mid input, in track
    worst_device:        str = ""

    def lines(self) -> list[str]:
        return [f"{f.name} = {getattr(self, f.name):.6g}" for f in fields(self) if f.type != "str"]


@dataclass(frozen=True)
class Ratings:
    vgs: float
    vgd: float
    vgb: float
    vds: float
    vdb: float
    vsb: float


@dataclass(frozen=True)
class Limits:
    corner:             str
    vdd:                float
    lsb_v:              float
    ron_max_kohm:       float
    step_error_lsb:     float
    sampling_sndr_db:   float
    droop_lsb:          float
    injection_diff_lsb: float
    common_mode_v:      tuple[float, float]
    stress_v:           float
    gate_bulk_v:        float


@dataclass(frozen=True)
class Device:
    name:   str
    kind:   str
    drain:  str
    gate:   str
    source: str
    bulk:   str


@dataclass(frozen=True)
class Read:
    name:    str
    node:    str
    time_ns: float


@dataclass(frozen=True)
class Stress:
    terminal_v:  float
    gate_bulk_v: float
    junction_v:  float
    worst:       str


@dataclass
class Schedule:
    """Sources, initial top plates and reads of one corner's deck; times in ns."""
    vdd:          float
    lsb_v:        float
    frequency_hz: float
    test_a:       float
    clock:        list
    level:        list
    amplitude:    list
    phase:        list
    current:      list
    start_v:      dict
    reads:        list
    ron_reads:    list
    steps:        list
    droop_ns:     tuple
    stop_ns:      float

# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------


def _entry(sizes: dict, *keys):
    value = sizes
    for depth, key in enumerate(keys):
        try:
            value = value[key]
        except (KeyError, IndexError, TypeError):
            raise SamplingError(f"sizes.json: no {'.'.join(map(str, keys[:depth + 1]))}") from None
    return value


def _number(sizes: dict, *keys) -> float:
    value = _entry(sizes, *keys)
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SamplingError(f"sizes.json: {'.'.join(map(str, keys))} is {value!r}, not a number")
    return float(value)


@functools.lru_cache(maxsize=8)
def _spec(path: str) -> specification.Spec:
    found = Path(path)
    if not found.is_absolute() and not found.exists():
        found = ROOT / found
    try:
        return specification.load(found)
    except specification.SpecError as error:
        raise SamplingError(str(error)) from None


def spec_of(sizes: dict) -> specification.Spec:
    """The specification named by sizes.json, relative to the working folder or the repository."""
    return _spec(str(_entry(sizes, "spec")))


def ratings(card: Path | None = None) -> dict[str, Ratings]:
    """Safe operating area of both sg13_lv models, read from the kit's model card."""
    path = card or ngspice.kit_root() / CARD
    try:
        text = path.read_text()
    except OSError as error:
        raise SamplingError(f"{path}: {error.strerror or error}") from None
    found = {}
    for kind, model in MODELS.items():
        block = re.search(rf"^\.model\s+{model}\s+\S+(.*?)(?=^\.model|\Z)", text,
                          re.MULTILINE | re.DOTALL | re.IGNORECASE)
        if block is None:
            raise SamplingError(f"{path}: no model {model}")
        values = {}
        for name in RATINGS:
            match = re.search(rf"\b{name}\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)", block.group(1))
            if match is None:
                raise SamplingError(f"{path}: model {model} has no {name}")
            values[name[:3].lower()] = float(match.group(1))
        found[kind] = Ratings(**values)
    return found


def limits(sizes: dict, corner_name: str, card: Path | None = None) -> Limits:
    """Bounds of one corner from the budget, the comparator's window and the kit's ratings."""
    spec = spec_of(sizes)
    try:
        corner = spec.corner_named(corner_name)
    except StopIteration:
        raise SamplingError(f"{_entry(sizes, 'spec')}: no corner {corner_name}") from None
    error = _number(sizes, "sampling", "error_lsb")
    levels = _number(sizes, "conversion", "levels")
    c_p = _number(sizes, "conversion", "c_p_units")
    window = _entry(sizes, "conversion", "common_modes_rel")
    if not (isinstance(window, list) and len(window) == 2
            and all(isinstance(v, (int, float)) and not isinstance(v, bool) for v in window)
            and window[0] <= window[1]):
        raise SamplingError(f"sizes.json: conversion.common_modes_rel is {window!r}, not [low, high]")
    if error <= 0 or levels <= 0:
        raise SamplingError("sizes.json: sampling.error_lsb and conversion.levels must be positive")
    kit = ratings(card)

    # full scale is levels LSB peak, differential
    return Limits(
        corner=corner_name,
        vdd=corner.vdd,
        lsb_v=corner.vdd / (levels + c_p),
        ron_max_kohm=_number(sizes, "sampling", "corners", corner_name, "switch_kohm"),
        step_error_lsb=error,
        sampling_sndr_db=20 * math.log10(levels / math.sqrt(2) / error),
        droop_lsb=DROOP_LSB,
        injection_diff_lsb=INJECTION_LSB,
        common_mode_v=(window[0] * corner.vdd, window[1] * corner.vdd),
        stress_v=min(min(r.vgs, r.vgd, r.vds) for r in kit.values()),
        gate_bulk_v=min(r.vgb for r in kit.values()),
    )


def constraints(figures: Figures, limits: Limits) -> dict[str, float]:
    """Each bound as a value in its figure's unit, at most zero where it is met.

    The held common mode is VDD/2, the input's, moved by the injection of each hold edge.
    Both edges' common modes must lie inside the comparator's window.
    """
    # junction_v is reported beside these and not held: the guard device's drain is the
    # boosted gate itself, so no NMOS on the substrate keeps it under VDB_MAX.
    held_low = limits.vdd / 2 + figures.injection_cm_low_v
    held_high = limits.vdd / 2 + figures.injection_cm_high_v
    return {
        "ron_max_kohm":       figures.ron_max_kohm - limits.ron_max_kohm,
        "step_error_lsb":     abs(figures.step_error_lsb) - limits.step_error_lsb,
        "sampling_sndr_db":   limits.sampling_sndr_db - figures.sampling_sndr_db,
        "droop_lsb":          figures.droop_lsb - limits.droop_lsb,
        "injection_diff_lsb": abs(figures.injection_diff_lsb) - limits.injection_diff_lsb,
        "held_cm_low_v":      limits.common_mode_v[0] - held_low,
        "held_cm_high_v":     held_high - limits.common_mode_v[1],
        "stress_v":           figures.stress_v - limits.stress_v,
        "gate_bulk_v":        figures.gate_bulk_v - limits.gate_bulk_v,
    }

def goal_lines(figures: Figures, sizes: dict, corner_name: str) -> list[str]:
    """Figures whose bounds are the same at every corner, for the goals.

    The switch's time constant on the top plate is held in place of its resistance,
    whose bound moves with the corner's unit, and the held common modes relative to VDD.
    """
    vdd = spec_of(sizes).corner_named(corner_name).vdd
    units = _number(sizes, "conversion", "levels") + _number(sizes, "conversion", "c_p_units")
    unit_ff = _number(sizes, "sar8_cdac", "corners", corner_name, "unit_ff")
    tau_ns = figures.ron_max_kohm * 1e3 * units * unit_ff * 1e-15 * 1e9
    return [f"switch_tau_ns = {tau_ns:.6g}",
            f"held_cm_low_rel = {(vdd / 2 + figures.injection_cm_low_v) / vdd:.6g}",
            f"held_cm_high_rel = {(vdd / 2 + figures.injection_cm_high_v) / vdd:.6g}"]

# ----------------------------------------------------------------------
# Schedule
# ----------------------------------------------------------------------


def _move(series: list, time_ns: float, value: float, ramp_ns: float) -> None:
    series += [(time_ns, series[-1][1]), (time_ns + ramp_ns, value)]


def schedule(sizes: dict, corner, max_step_ns: float = MAX_STEP_NS, budget: str | None = None) -> Schedule:
    """Tracks, holds and reads of one corner, the sine time-warped onto its true phases.

    budget names the corner whose entries of the budget are taken, the simulated one's own
    unless given, so that a crossing can borrow those of its capacitor corner.
    """
    converter = spec_of(sizes).converter
    name, vdd = budget or corner.name, corner.vdd
    levels = _number(sizes, "conversion", "levels")
    lsb = vdd / (levels + _number(sizes, "conversion", "c_p_units"))
    full = levels * lsb
    track = _number(sizes, "sampling", "corners", name, "track_ns")
    tau = _number(sizes, "sampling", "corners", name, "tau_ns")
    relax = RELAX_TAUS * _number(sizes, "sampling", "corners", name, "drivers_tau_ns")
    kohm = _number(sizes, "sampling", "corners", name, "switch_kohm")
    period = 1e3 / converter.sample_rate_msps
    hold = period - converter.sample_high_ns - converter.sample_high_tol_ns
    if not (track > 0 and tau > 0 and relax > 0 and kohm > 0) or hold <= relax \
            or track + relax + MOVE_NS > period:
        raise SamplingError(f"sizes.json: sampling.corners.{name}: track {track} ns, tau {tau} ns, "
                            f"drivers' relaxation {relax} ns and {kohm} kohm do not fit a period "
                            f"of {period} ns")
    frequency = SIGNAL_BIN / RECORD * converter.sample_rate_msps * 1e6
    omega = 2 * math.pi * frequency
    test = TEST_LSB * lsb / (kohm * 1e3)

    clock, level, amplitude, phase, current = ([(0.0, v)] for v in (0.0, -full, 0.0, 0.0, 0.0))
    reads, ron_reads = [], []

    def window(rise: float, fall: float) -> float:
        clock.extend([(rise, 0.0), (rise + EDGE_NS, vdd), (fall, vdd), (fall + EDGE_NS, 0.0)])
        return fall + relax

    def held(label: str, time_ns: float) -> None:
        reads.extend([Read(f"{label}_p", "ctopp", time_ns), Read(f"{label}_n", "ctopn", time_ns)])

    # on-resistance, one long track over the input levels, left settled at +full scale
    rise = START_NS
    start = rise + EDGE_NS
    for index in range(RON_LEVELS):
        if index:
            _move(level, start, -full + 2 * full * index / (RON_LEVELS - 1), CURRENT_EDGE_NS)
        _move(current, start, -test, CURRENT_EDGE_NS)
        turn = start + RON_LEVEL_TAUS * tau
        _move(current, turn, test, CURRENT_EDGE_NS)
        end = turn + RON_STEP_TAUS * tau
        ron_reads.append((f"ron{index}_low", f"ron{index}_high"))
        reads.extend([Read(f"ron{index}_low", "ctopp", turn), Read(f"ron{index}_high", "ctopp", end)])
        if index == RON_LEVELS // 2:
            reads.extend([Read("boost_gate", "xswp.gate", turn), Read("boost_source", "inp", turn)])
        start = end
    _move(current, start, 0.0, CURRENT_EDGE_NS)
    fall = start + RON_LEVEL_TAUS * tau

    # Hold edges after settled tracks at both extremes give the injection, and full-scale
    # steps from the opposite extreme end at the same inputs, so that their error is read
    # without it. A held value is read once the drivers have relaxed.
    edges = (("settled0", None), ("step0", -full), ("settled1", None), ("step1", full))
    for label, target in edges:
        read = window(rise, fall)
        if target is None:
            held(f"{label}_end", fall)
        else:
            # Gear's damping at the maximum step shortens a step's tail tenfold, so the
            # level source's corners set a finer step in these tracks
            count = math.ceil(track / (STEP_GRID * max_step_ns))
            level.extend((rise + EDGE_NS + k * (track - EDGE_NS) / count, level[-1][1])
                         for k in range(1, count))
        held(f"{label}_held", read)
        if target is None:
            _move(level, read, -level[-1][1], MOVE_NS)
        rise = read + MOVE_NS
        fall = rise + track

    # Sine, one track a sample from the value held before it, the last sample's value first.
    # An odd bin turns the sine over every half record, so the P side's track for sample
    # k + 32 repeats the N side's for sample k from the same held value. Only the first
    # half of the record is simulated, and the second is the first with the sides exchanged.
    half = RECORD // 2
    for index in range(-1, half + 1):
        moved = read
        rise = moved + MOVE_NS
        fall = rise + track
        if index < half:
            true = (index % RECORD) * period
        else:
            # droop: the real hold is centred on a zero crossing, where the input moves fastest
            crossing = 0.5e9 / frequency
            true = math.ceil((half * period + hold / 2) / crossing) * crossing - hold / 2
        if index == -1:
            _move(level, moved, 0.0, MOVE_NS)
            _move(amplitude, moved, full, MOVE_NS)
        # the nearest equal phase, so that the input moves by half a cycle at most
        turn = (omega * (true - fall) * 1e-9 - phase[-1][1] + math.pi) % (2 * math.pi) - math.pi
        _move(phase, moved, phase[-1][1] + turn, MOVE_NS)
        read = window(rise, fall)
        if 0 <= index < half:
            held(f"sample{index}", read)
    held("droop_start", read)

    return Schedule(vdd=vdd, lsb_v=lsb, frequency_hz=frequency, test_a=test, clock=clock,
                    level=level, amplitude=amplitude, phase=phase, current=current,
                    start_v={"ctopp": vdd / 2 - full / 2, "ctopn": vdd / 2 + full / 2},
                    reads=reads, ron_reads=ron_reads,
                    steps=[("step0", -full, "settled1"), ("step1", full, "settled0")],
                    droop_ns=(read, fall + hold), stop_ns=fall + hold)

# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------


def devices_of(netlist: str) -> tuple[list[str], list[Device]]:
    """Ports and MOS devices of the switch's subcircuit."""
    text = re.sub(r"\n\+", " ", netlist)
    body = re.search(rf"^\.subckt\s+{CELL}\s+(.*?)$(.*?)^\.ends", text,
                     re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if body is None:
        raise SamplingError(f"switch netlist: no subcircuit {CELL}")
    ports = [p for p in body.group(1).split() if "=" not in p]
    if sorted(p.upper() for p in ports) != sorted(("VDD", "VSS", "CLKS", "VIN", "VOUT")):
        raise SamplingError(f"switch netlist: {CELL} has ports {' '.join(ports)}, "
                            f"not VDD VSS CLKS VIN VOUT")
    found = []
    for line in body.group(2).splitlines():
        match = DEVICE.match(line.strip())
        if match:
            name, drain, gate, source, bulk, kind = match.groups()
            found.append(Device(name.lower(), kind.lower(), drain, gate, source, bulk))
    if not found:
        raise SamplingError(f"switch netlist: {CELL} holds no sg13_lv device")
    return ports, found


def _nets(side: str) -> dict[str, str]:
    return {"VDD": "vdd", "VSS": "0", "CLKS": "clks", "VIN": INPUTS[side], "VOUT": f"ctop{side.lower()}"}


def placed(devices: list[Device], instance: str, nets: dict[str, str]) -> list[Device]:
    """One instance's devices, their terminals named as the deck's vectors."""
    def vector(node: str) -> str:
        return nets.get(node.upper(), f"{instance}.{node}".lower())
    return [Device(f"{instance}.{d.name}", d.kind, vector(d.drain), vector(d.gate),
                   vector(d.source), vector(d.bulk)) for d in devices]


def both_switches(netlist: str) -> tuple[dict[str, list[str]], list[Device]]:
    """Connections of both instances in the subcircuit's port order, and all their devices."""
    ports, devices = devices_of(netlist)
    connections = {SWITCHES[s]: [_nets(s)[p.upper()] for p in ports] for s in SWITCHES}
    return connections, [d for s in SWITCHES for d in placed(devices, SWITCHES[s], _nets(s))]


def threshold_vector(device: Device) -> str:
    return f"@n.{device.name}.nsg13_lv_{device.kind}[vth]"


def _array_ports(netlist: Path, wanted: list[str]) -> None:
    try:
        found = cdac.subckt_ports(netlist.read_text())
    except OSError as error:
        raise SamplingError(f"{netlist}: {error.strerror or error}") from None
    except cdac.CdacError as error:
        raise SamplingError(f"{netlist}: {error}") from None
    if found != wanted:
        raise SamplingError(f"{netlist}: the ports of sar8_cdac are not those of sizes.json in order")


def drivers(sizes: dict, corner_name: str) -> list[tuple[str, str, float]]:
    """Each bottom-plate port, its reset level and the resistor of the drivers' time constant."""
    tau = _number(sizes, "sampling", "corners", corner_name, "drivers_tau_ns") * 1e-9
    unit = _number(sizes, "sar8_cdac", "corners", corner_name, "unit_ff") * 1e-15
    found = []
    for group in _entry(sizes, "sar8_cdac", "groups"):
        if group.get("extra"):
            continue
        try:
            level = {"VDD": "vdd", "VSS": "0", "": "vdd"}[group["level"]]
            ohm = tau / (group["units"] * unit)
        except (KeyError, TypeError, ZeroDivisionError):
            raise SamplingError(f"sizes.json: sar8_cdac group {group!r} has no level or units") from None
        found.append((group["port"], level, ohm))
    return found


def _pwl(points: list) -> str:
    return " ".join(f"{t:.9g}n {v:.9g}" for t, v in points)


def deck(switch_netlist: Path, cdac_netlist: Path, sizes: dict, corner,
         plan: Schedule | None = None, header: Path | None = None,
         max_step_ns: float = MAX_STEP_NS, budget: str | None = None) -> str:
    """One corner's deck: both switches on the arrays, the drivers in reset as resistors.

    header, where given, replaces the corner's model libraries and temperature.
    """
    plan = plan or schedule(sizes, corner, max_step_ns, budget)
    ports = cdac.ports(_entry(sizes, "sar8_cdac"))
    _array_ports(cdac_netlist, ports)
    try:
        connections, devices = both_switches(switch_netlist.read_text())
    except OSError as error:
        raise SamplingError(f"{switch_netlist}: {error.strerror or error}") from None
    vectors = sorted({node for d in devices for node in (d.drain, d.gate, d.source, d.bulk) if node != "0"})
    vectors += [threshold_vector(d) for d in devices]
    libs = None if header else ngspice.corner_libs(corner.process, corner.res, corner.cap)
    # the arrays' schematic has no top-plate wiring: the predicted arrays' share and the
    # comparator's input stand in for it, the switch being the one simulated
    parasitic_ff = (_number(sizes, "conversion", "c_p", "arrays_ff")
                    + _number(sizes, "conversion", "c_p", "comparator_ff", budget or corner.name))
    templates = jinja2.Environment(loader=jinja2.FileSystemLoader(TEMPLATES),
                                   undefined=jinja2.StrictUndefined, keep_trailing_newline=True)
    return templates.get_template("sampling.sp.j2").render(
        corner=corner, header=header, libs=libs, switch=switch_netlist.resolve(),
        cdac=cdac_netlist.resolve(), ports=ports, drivers=drivers(sizes, budget or corner.name),
        switches=connections, plan=plan, pwl=_pwl, omega=2 * math.pi * plan.frequency_hz,
        options=OPTIONS, max_step=max_step_ns, vectors=vectors, raw=RAW, parasitic_ff=parasitic_ff)

# ----------------------------------------------------------------------
# Analysis
# ----------------------------------------------------------------------


def read_raw(path: Path) -> dict[str, np.ndarray]:
    """Vectors of an ngspice binary rawfile of one real plot, v() dropped from node names."""
    try:
        data = path.read_bytes()
    except OSError as error:
        raise SamplingError(f"{path}: {error.strerror or error}") from None
    mark = data.find(b"Binary:\n")
    if mark < 0:
        raise SamplingError(f"{path}: not a binary rawfile")
    header = data[:mark].decode(errors="replace")
    counts = [re.search(rf"^No\. {key}:\s*(\d+)", header, re.MULTILINE) for key in ("Variables", "Points")]
    if None in counts or "complex" in header:
        raise SamplingError(f"{path}: no real variables and points in the header")
    count, points = (int(c.group(1)) for c in counts)
    names = re.findall(r"^\s+\d+\s+(\S+)\s+\S+", header.split("\nVariables:", 1)[-1], re.MULTILINE)
    values = np.frombuffer(data, dtype="<f8", offset=mark + len(b"Binary:\n"))
    if len(names) != count or values.size < count * points:
        raise SamplingError(f"{path}: {len(names)} names and {values.size} values for {count} "
                            f"variables of {points} points")
    table = values[:count * points].reshape(points, count)
    plain = (re.sub(r"^v\((.*)\)$", r"\1", name.lower()) for name in names)
    return {name: table[:, k] for k, name in enumerate(plain)}


def stress(devices: list[Device], volts: dict[str, np.ndarray],
           thresholds: dict[str, np.ndarray]) -> Stress:
    """Largest terminal-pair voltages over a run, gate to bulk only outside inversion.

    Gate to bulk above its rating is allowed while the channel is inverted, because the channel
    then takes the oxide's stress. Inverted means Vgs or Vgd, in the conducting sense, above the
    device's own threshold at that instant less WEAK_INVERSION_V.
    """
    def node(name: str):
        if name == "0":
            return 0.0
        try:
            return volts[name]
        except KeyError:
            raise SamplingError(f"rawfile: no vector v({name})") from None

    terminal, gate_bulk, junction, worst = 0.0, 0.0, 0.0, ""
    for device in devices:
        drain, gate, source, bulk = (np.asarray(node(n), dtype=float)
                                     for n in (device.drain, device.gate, device.source, device.bulk))
        try:
            vth = np.abs(np.asarray(thresholds[device.name], dtype=float))
        except KeyError:
            raise SamplingError(f"rawfile: no threshold of {device.name}") from None
        sign = 1.0 if device.kind == "nmos" else -1.0
        vgs, vgd, vds = gate - source, gate - drain, drain - source
        pairs = max(float(np.max(np.abs(v))) for v in (vgs, vgd, vds))
        if pairs > terminal:
            terminal, worst = pairs, device.name
        margin = np.maximum(sign * vgs, sign * vgd) - (vth - WEAK_INVERSION_V)
        vgb = np.broadcast_to(gate - bulk, margin.shape)
        inverted = margin > 0
        outside = list(np.abs(vgb[~inverted]))

        # where inversion starts or ends between two points, Vgb at the crossing itself
        edge = np.nonzero(inverted[:-1] != inverted[1:])[0]
        share = margin[edge] / (margin[edge] - margin[edge + 1])
        outside += list(np.abs(vgb[edge] + share * (vgb[edge + 1] - vgb[edge])))
        gate_bulk = max(gate_bulk, float(max(outside, default=0.0)))
        junction = max(junction, float(np.max(np.abs(drain - bulk))), float(np.max(np.abs(source - bulk))))
    return Stress(terminal, gate_bulk, junction, worst)


def sndr_db(values, signal_bin: int) -> float:
    """SNDR of a coherent record: the signal bin against every other bin but DC."""
    values = np.asarray(values, dtype=float)
    count = values.size
    if count < 4 or not 0 < signal_bin < count / 2:
        raise SamplingError(f"SNDR: no signal bin {signal_bin} in {count} values")
    power = np.abs(np.fft.fft(values)) ** 2
    signal = power[signal_bin] + power[count - signal_bin]
    rest = power.sum() - power[0] - signal
    return math.inf if rest <= 0 else 10 * math.log10(signal / rest)


def on_resistance(low_v: float, high_v: float, low_a: float, high_a: float) -> float:
    """Switch resistance from the settled top plate at two test currents into it."""
    if high_a == low_a:
        raise SamplingError("on-resistance: the two test currents are equal")
    return (high_v - low_v) / (high_a - low_a)


def larger(first: float, second: float) -> float:
    """The value of larger size, its sign kept; the first on a tie."""
    return second if abs(second) > abs(first) else first


def figures(output: str, raw: Path, plan: Schedule, devices: list[Device]) -> Figures:
    """Figures from the deck's printed reads and its rawfile."""
    try:
        value = ngspice.measures(output, [r.name for r in plan.reads] + ["droop_high", "droop_low"])
    except ngspice.SimError as error:
        raise SamplingError(str(error)) from None
    lsb = plan.lsb_v

    def diff(label: str) -> float:
        return value[f"{label}_p"] - value[f"{label}_n"]

    def common(label: str) -> float:
        return (value[f"{label}_p"] + value[f"{label}_n"]) / 2

    ron = max(on_resistance(value[low], value[high], -plan.test_a, plan.test_a)
              for low, high in plan.ron_reads)
    edges = {label: (diff(f"{label}_held") - diff(f"{label}_end"),
                     common(f"{label}_held") - common(f"{label}_end"))
             for label in sorted({settled for _, _, settled in plan.steps})}
    errors = [(diff(f"{label}_held") - target - edges[settled][0]) / lsb
              for label, target, settled in plan.steps]
    jumps = [jump / lsb for jump, _ in edges.values()]
    shifts = [shift for _, shift in edges.values()]
    first = [diff(f"sample{k}") for k in range(RECORD // 2)]
    start = diff("droop_start")

    vectors = read_raw(raw)
    thresholds = {d.name: vectors[threshold_vector(d).lower()] for d in devices
                  if threshold_vector(d).lower() in vectors}
    found = stress(devices, vectors, thresholds)
    return Figures(
        ron_max_kohm=ron / 1e3,
        step_error_lsb=functools.reduce(larger, errors),
        sampling_sndr_db=sndr_db(first + [-v for v in first], SIGNAL_BIN),
        droop_lsb=max(value["droop_high"] - start, start - value["droop_low"]) / lsb,
        injection_diff_lsb=functools.reduce(larger, jumps),
        injection_cm_v=functools.reduce(larger, shifts),
        injection_cm_low_v=min(shifts),
        injection_cm_high_v=max(shifts),
        stress_v=found.terminal_v,
        gate_bulk_v=found.gate_bulk_v,
        junction_v=found.junction_v,
        boost_vgs_v=value["boost_gate"] - value["boost_source"],
        worst_device=found.worst,
    )


def measure(switch_netlist: Path, cdac_netlist: Path, sizes: dict, corner, workdir: Path,
            header: Path | None = None, max_step_ns: float = MAX_STEP_NS,
            budget: str | None = None) -> Figures:
    """One ngspice run of one corner and its figures; budget as for schedule."""
    plan = schedule(sizes, corner, max_step_ns, budget)
    text = deck(switch_netlist, cdac_netlist, sizes, corner, plan, header, max_step_ns, budget)
    _, devices = both_switches(switch_netlist.read_text())
    try:
        output = ngspice.run(text, workdir, "sampling")
    except ngspice.SimError as error:
        raise SamplingError(str(error)) from None
    return figures(output, workdir / RAW, plan, devices)

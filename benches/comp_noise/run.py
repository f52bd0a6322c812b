#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  comparator noise bench for sar8_comp
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import re
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from jinja2 import Environment, FileSystemLoader, StrictUndefined

from suggestsar.characterise import noisefit
from suggestsar.sim import ngspice

HERE = Path(__file__).resolve().parent
CELL = "sar8_comp"

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

CLOCK_DELAY     = 50e-12     # s, noiseless decks
CLOCK_RISE      = 20e-12     # s
BRACKET         = 0.1        # of VDD, either side of zero
ROUNDS          = 6          # bisection rounds
NUDGE_LSB       = 0.1        # above the threshold, for the decision instant
COARSE_STEP     = 20e-12     # s, bisection
FINE_STEP       = 2e-12      # s, decision instant
NOISELESS_STOP  = 10e-9      # s
SETTLED         = 0.9        # of VDD
DISCHARGED      = 0.05       # V below VDD, start of the peak search

NOISE_POINTS    = 20         # per decade
NOISE_START     = 1e6        # Hz
NOISE_END       = 1e11       # Hz
WHITE_FRACTION  = 0.1        # f_w = WHITE_FRACTION / T_int
TRANSRESISTANCE = 1e3        # ohm

STEPS_PER_TINT  = 4          # NT = T_int / STEPS_PER_TINT
INTERVAL_MIN    = 1e-12      # s
INTERVAL_MAX    = 40e-12     # s
DECISION_TIMES  = 6          # transient stop, in decision instants
PILOT_LEVELS    = 5          # halvings either side, per previous state
PILOT_SPAN      = 5.0        # predicted sigmas either side
MAIN_COUNT      = 36         # decisions per previous state
MAIN_SPAN       = 3.0        # pilot sigmas either side
REFINE_COUNT    = 18         # decisions per separated state
REFINE_SPAN     = 2.0        # gaps either side
UNDECIDED_MAX   = 0.05       # share of decisions

RATIO_TOP       = 0.1        # band top, in 1/NT
RATIO_WIDTH     = 8.0        # band top over band bottom
RATIO_BINS      = 2400       # band width times record length
RATIO_SEGMENT   = 16         # bins in the band per Welch segment


class BenchError(Exception):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    vdd: float
    header: Path
    netlist: Path
    workdir: Path


@dataclass(frozen=True)
class Instant:
    thresholds: dict[int, float]
    t_clock: float
    t_int: float
    t_decision: float
    tail: float
    dp: float
    dn: float


@dataclass(frozen=True)
class Static:
    density: float
    frequency: float
    spectrum: np.ndarray


templates = Environment(loader=FileSystemLoader(HERE), undefined=StrictUndefined,
                        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


# ----------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------

def corner_from_environment() -> Corner:
    try:
        return Corner(name=os.environ["SIGNOFF_CORNER"], vdd=float(os.environ["SIGNOFF_VDD"]),
                      header=Path(os.environ["SIGNOFF_HEADER"]),
                      netlist=Path(os.environ["SIGNOFF_NETLIST"]),
                      workdir=Path(os.environ["SIGNOFF_DIR"]))
    except (KeyError, ValueError) as error:
        raise BenchError(f"signoff environment: {error}") from None


def conversion(design: Path) -> tuple[float, list[float]]:
    """The LSB's denominator (levels + c_p units) and the common modes, relative to VDD."""
    path = design / "sizes.json"
    try:
        entry = json.loads(path.read_text())["conversion"]
        units = float(entry["levels"]) + float(entry["c_p_units"])
        common_modes = [float(value) for value in entry["common_modes_rel"]]
    except FileNotFoundError:
        raise BenchError(f"{path}: missing") from None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: conversion entry unreadable ({error!r})") from None
    if units <= 0 or not common_modes or not all(0 < value <= 1 for value in common_modes):
        raise BenchError(f"{path}: conversion entry out of range")

    # figures are tagged by the common mode in tenths of a percent of VDD
    if len({tag(value) for value in common_modes}) != len(common_modes):
        raise BenchError(f"{path}: common modes {common_modes} share a tag")
    return units, common_modes


def tag(relative: float) -> str:
    return f"cm{round(1000 * relative)}"


def input_devices(netlist: str) -> list[str]:
    """The input pair and tail of the cell, renamed onto the static bias nodes."""
    text = re.sub(r"\n\+", " ", netlist)
    match = re.search(rf"^\.subckt\s+{CELL}\b.*?^\.ends", text, re.MULTILINE | re.DOTALL
                      | re.IGNORECASE)
    if match is None:
        raise BenchError(f"netlist: no subcircuit {CELL}")

    def base(net):
        return re.sub(r"__.*$", "", net).lower()

    lines, found = [], {"inp": 0, "inn": 0, "clk": 0}
    for line in match.group(0).splitlines()[1:-1]:
        tokens = line.split()
        if len(tokens) < 6 or tokens[0][0].lower() not in "xm" or "nmos" not in tokens[5].lower():
            continue
        drain, gate, source = base(tokens[1]), base(tokens[2]), base(tokens[3])
        rest = " ".join(tokens[5:])
        ends = {drain, source}
        if gate in ("inp", "inn") and "tail" in ends:
            other = (ends - {"tail"}).pop() if len(ends) == 2 else ""
            if other != {"inp": "dp", "inn": "dn"}[gate]:
                raise BenchError(f"netlist: {tokens[0]} drains into {other!r}")
            node = "dpi" if gate == "inp" else "dni"
            lines.append(f"{tokens[0]}_copy {node} {gate.upper()} tail 0 {rest}")
            found[gate] += 1
        elif gate == "clk" and ends == {"tail", "vss"}:
            lines.append(f"{tokens[0]}_copy tail CLK 0 0 {rest}")
            found["clk"] += 1
    missing = [name for name, count in found.items() if count == 0]
    if missing:
        raise BenchError(f"netlist: no devices for {', '.join(missing)} on the tail")
    return lines


# ----------------------------------------------------------------------
# Simulations
# ----------------------------------------------------------------------

def simulate(template: str, workdir: Path, name: str, **values) -> str:
    deck = templates.get_template(template).render(**values)
    try:
        output = ngspice.run(deck, workdir, name)
    except ngspice.SimError as error:
        raise BenchError(str(error)) from None
    if re.search(r"aborted|Timestep too small|no such vector", output, re.IGNORECASE):
        raise BenchError(f"{workdir / name}.sp: a simulation was aborted, see {name}.out")
    return output


def decision_instant(corner: Corner, vcm: float, lsb: float, workdir: Path) -> Instant:
    half = corner.vdd / 2
    output = simulate("instant.sp.j2", workdir, "instant",
                      header=corner.header, netlist=corner.netlist, vcm=f"{vcm:.9g}",
                      delay=CLOCK_DELAY, rise=CLOCK_RISE, span=BRACKET * corner.vdd,
                      rounds=ROUNDS, nudge=NUDGE_LSB * lsb, step=COARSE_STEP, fine=FINE_STEP,
                      stop=NOISELESS_STOP, half=half, settled=SETTLED * corner.vdd,
                      waveform="instant.txt")
    for state, side, outp in noisefit.parse_records(output, "bracket", 3):
        if (outp > half) != bool(side):
            raise BenchError(f"threshold after {state:.0f} outside +-{BRACKET} VDD")
    thresholds = {int(state): (low + high) / 2
                  for state, low, high in noisefit.parse_records(output, "threshold", 3)}
    if sorted(thresholds) != [0, 1]:
        raise BenchError("instant: thresholds missing from the output")

    table = noisefit.read_table((workdir / "instant.txt").read_text(), 16)
    time = table[:, 0]
    clock, tail, dp, dn, _, _, _, settled = (table[:, 2 * index + 1] for index in range(8))
    start = np.argmax(clock >= half)
    if clock[start] < half:
        raise BenchError("instant: the clock never rose")

    # integration ends at the first peak of |dp - dn| once dp and dn discharge
    # The clock edge kicks dp and dn above VDD with a small spread of its own, so the
    # search starts only when their common mode has fallen below VDD - DISCHARGED.
    common = (dp + dn) / 2
    below = np.nonzero((np.arange(time.size) > start) & (common < corner.vdd - DISCHARGED))[0]
    if below.size == 0:
        raise BenchError("instant: dp and dn never discharge")
    spread = np.abs(dp - dn)[below[0]:]
    running = np.maximum.accumulate(spread)
    falling = np.nonzero(spread < 0.8 * running)[0]
    if falling.size == 0:
        raise BenchError("instant: |dp - dn| never peaks")
    peak = below[0] + int(np.argmax(spread[:falling[0]]))
    window = slice(start, peak + 1)
    length = time[peak] - time[start]

    def mean(wave):
        return float(np.trapezoid(wave[window], time[window]) / length)

    done = np.nonzero(settled >= SETTLED * corner.vdd)[0]
    if done.size == 0:
        raise BenchError("instant: no decision within the transient")
    return Instant(thresholds=thresholds, t_clock=float(time[start]), t_int=float(length),
                   t_decision=float(time[done[0]] - time[start]),
                   tail=mean(tail), dp=mean(dp), dn=mean(dn))


def static_noise(corner: Corner, vcm: float, instant: Instant, devices: list[str],
                 workdir: Path) -> Static:
    output = simulate("noise.sp.j2", workdir, "noise", header=corner.header, vcm=f"{vcm:.9g}",
                      vdp=f"{instant.dp:.6g}", vdn=f"{instant.dn:.6g}", devices=devices,
                      transresistance=TRANSRESISTANCE, points=NOISE_POINTS,
                      start=NOISE_START, end=NOISE_END, spectrum="spectrum.txt")
    if len(noisefit.parse_records(output, "bias", 3)) != 1:
        raise BenchError("noise: no operating point")
    table = noisefit.read_table((workdir / "spectrum.txt").read_text(), 4)
    spectrum = table[:, [0, 1, 3]]
    frequency = WHITE_FRACTION / instant.t_int
    density = noisefit.density_at(spectrum[:, 0], spectrum[:, 2], frequency) ** 2
    return Static(density=density, frequency=frequency, spectrum=spectrum)


def clock_grid(interval: float) -> tuple[float, float]:
    """Clock edges half an interval off the trnoise grid, so no breakpoints coincide."""
    return 3.5 * interval, max(1, round(CLOCK_RISE / interval)) * interval


def decide(corner: Corner, vcm: float, plan: dict[int, np.ndarray], amplitude: float,
           interval: float, stop: float, workdir: Path, name: str):
    delay, rise = clock_grid(interval)
    groups, inputs, states = [], [], []
    for state, values in plan.items():
        decisions = []
        for value in values:
            decisions.append(dict(index=len(inputs), input=f"{value:.9e}",
                                  inp=f"{vcm + value / 2:.9g}", inn=f"{vcm - value / 2:.9g}"))
            inputs.append(float(f"{value:.9e}"))
            states.append(state)
        groups.append(dict(state=state, decisions=decisions))
    output = simulate("decide.sp.j2", workdir, name, header=corner.header,
                      netlist=corner.netlist, vcm=f"{vcm:.9g}", delay=f"{delay:.6g}",
                      rise=f"{rise:.6g}", amplitude=f"{amplitude:.6g}",
                      interval=f"{interval:.6g}", stop=f"{stop:.6g}",
                      settled=SETTLED * corner.vdd, groups=groups)
    echoed, outp, settled = noisefit.parse_decisions(output, len(inputs))
    if not np.allclose(echoed, inputs, rtol=1e-6, atol=1e-12):
        raise BenchError(f"{name}: echoed inputs differ from the plan")
    decided = settled >= SETTLED * corner.vdd
    return np.array(inputs), (outp > corner.vdd / 2).astype(int), np.array(states), decided


def noise_ratio(corner: Corner, vcm: float, instant: Instant, static: Static,
                devices: list[str], amplitude: float, interval: float, workdir: Path) -> float:
    top = RATIO_TOP / interval
    band = (top / RATIO_WIDTH, top)
    width = band[1] - band[0]
    step = interval / 2
    segment = int(2 ** math.ceil(math.log2(RATIO_SEGMENT / (width * step))))
    length = max(RATIO_BINS / width, 4 * segment * step)
    simulate("ratio.sp.j2", workdir, "ratio", header=corner.header, vcm=f"{vcm:.9g}",
             vdp=f"{instant.dp:.6g}", vdn=f"{instant.dn:.6g}", devices=devices,
             transresistance=TRANSRESISTANCE, amplitude=f"{amplitude:.6g}",
             interval=f"{interval:.6g}", length=f"{length:.6g}", record="record.txt")
    table = noisefit.read_table((workdir / "record.txt").read_text(), 2)
    grid = np.arange(0, table[-1, 0], step)
    record = np.interp(grid, table[:, 0], table[:, 1])
    measured = noisefit.band_density(record, step, band, segment)
    expected = noisefit.spectrum_in_band(static.spectrum[:, 0], static.spectrum[:, 1] ** 2, band,
                                         trnoise_step=interval)
    return measured / expected


def pilot_centres(pilot, predicted: float) -> tuple[dict[int, float], float]:
    """Centre of each previous state's transition and the noise scale of the main sweep.

    The boxcar prediction can be several times the fitted noise when the input pair keeps
    integrating through a slow regeneration, so the scale comes from the pilot: its fit
    where the decisions overlap, else the gap where they separate.
    """
    inputs, outcomes, states, _ = pilot
    centres, sigmas, gaps = {}, [], []
    for state in np.unique(states).tolist():
        member = states == state
        try:
            gap = noisefit.separation(inputs[member], outcomes[member])
        except noisefit.FitError:
            raise BenchError(f"pilot after {state}: the transition lies outside "
                             f"+-{PILOT_SPAN:g} predicted sigma") from None
        if gap is None:
            fit = noisefit.probit_fit(inputs[member], outcomes[member])
            centres[state] = fit.offsets[0]
            sigmas.append(fit.sigma)
        else:
            centres[state] = (gap[0] + gap[1]) / 2
            gaps.append(gap[1] - gap[0])
    scale = float(np.mean(sigmas)) if sigmas else min(gaps)
    return centres, min(scale, PILOT_SPAN * predicted / MAIN_SPAN)


def separated(inputs, outcomes, states) -> dict[int, tuple[float, float]]:
    gaps = {}
    for state in np.unique(states).tolist():
        member = states == state
        try:
            gap = noisefit.separation(inputs[member], outcomes[member])
        except noisefit.FitError:
            raise BenchError(f"sweep after {state}: decisions of one kind only") from None
        if gap is not None:
            gaps[state] = gap
    return gaps


# ----------------------------------------------------------------------
# One common mode
# ----------------------------------------------------------------------

def common_mode(corner: Corner, relative: float, lsb: float, devices: list[str]) -> dict:
    label = tag(relative)
    workdir = corner.workdir / label
    vcm = relative * corner.vdd

    instant = decision_instant(corner, vcm, lsb, workdir)
    static = static_noise(corner, vcm, instant, devices, workdir)
    interval = min(max(instant.t_int / STEPS_PER_TINT, INTERVAL_MIN), INTERVAL_MAX)
    amplitude = noisefit.trnoise_amplitude(static.density, interval)
    predicted = noisefit.predicted_sigma(static.density, instant.t_int)
    delay, rise = clock_grid(interval)
    stop = delay + rise + DECISION_TIMES * max(instant.t_decision, 100e-12)

    # pilot on halving steps about each threshold, then the main sweep about its centre
    steps = PILOT_SPAN * predicted * 0.5 ** np.arange(PILOT_LEVELS)
    pilot = {state: threshold + np.concatenate([-steps, steps[::-1]])
             for state, threshold in instant.thresholds.items()}
    first = decide(corner, vcm, pilot, amplitude, interval, stop, workdir, "pilot")
    centres, scale = pilot_centres(first, predicted)
    main = {state: centre + MAIN_SPAN * scale * np.linspace(-1, 1, MAIN_COUNT)
            for state, centre in centres.items()}
    second = decide(corner, vcm, main, amplitude, interval, stop, workdir, "main")

    runs = [first, second]

    # a state whose decisions still separate gets a finer sweep across the gap
    pooled = [np.concatenate(part) for part in zip(first, second)]
    gaps = separated(*pooled[:3])
    if gaps:
        refine = {state: (low + high) / 2 + REFINE_SPAN * (high - low) *
                  np.linspace(-1, 1, REFINE_COUNT) for state, (low, high) in gaps.items()}
        runs.append(decide(corner, vcm, refine, amplitude, interval, stop, workdir, "refine"))

    inputs, outcomes, states, decided = (np.concatenate(part) for part in zip(*runs))
    if np.mean(~decided) > UNDECIDED_MAX:
        raise BenchError(f"{label}: {np.sum(~decided)} of {decided.size} decisions unsettled "
                         f"by {stop * 1e9:.2f} ns")
    fit = noisefit.probit_fit(inputs, outcomes, states)
    return dict(tag=label, vcm=vcm, instant=instant, static=static, interval=interval,
                amplitude=amplitude, predicted=predicted, fit=fit,
                undecided=int(np.sum(~decided)), workdir=workdir)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv: list[str]) -> int:
    if len(argv) != 2:
        print("usage: run.py DESIGN_FOLDER", file=sys.stderr)
        return 2
    try:
        corner = corner_from_environment()
        units, common_modes = conversion(Path(argv[1]))
        lsb = corner.vdd / units
        devices = input_devices(corner.netlist.read_text())

        results = [common_mode(corner, relative, lsb, devices) for relative in common_modes]
        sigmas = {result["tag"]: result["fit"].sigma / lsb for result in results}
        worst_tag, sigma_lsb = noisefit.worst(sigmas)
        worst = next(result for result in results if result["tag"] == worst_tag)
        ratio = noise_ratio(corner, worst["vcm"], worst["instant"], worst["static"], devices,
                            worst["amplitude"], worst["interval"], worst["workdir"])
    except (BenchError, noisefit.FitError, OSError) as error:
        print(f"comp_noise {os.environ.get('SIGNOFF_CORNER', '?')}: {error}", file=sys.stderr)
        return 1

    for result in results:
        tag, fit, instant = result["tag"], result["fit"], result["instant"]
        print(f"sigma_lsb_{tag} = {sigmas[tag]:.4f}")
        print(f"sigma_stderr_lsb_{tag} = {fit.sigma_stderr / lsb:.4f}")
        print(f"predicted_lsb_{tag} = {result['predicted'] / lsb:.4f}")
        print(f"offset_{tag}_mv = {1e3 * (fit.offsets[0] + fit.offsets[1]) / 2:.3f}")
        print(f"hysteresis_{tag}_mv = {1e3 * (fit.offsets[0] - fit.offsets[1]):.3f}")
        print(f"density_{tag}_nv = {1e9 * math.sqrt(result['static'].density):.3f}")
        print(f"t_int_{tag}_ps = {1e12 * instant.t_int:.2f}")
        print(f"t_decision_{tag}_ps = {1e12 * instant.t_decision:.1f}")
        print(f"interval_{tag}_ps = {1e12 * result['interval']:.3f}")
        print(f"undecided_{tag} = {result['undecided']}")
    print(f"sigma_lsb = {sigma_lsb:.4f}")
    print(f"trnoise_ratio = {ratio:.4f}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

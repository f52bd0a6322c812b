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
TRAIN_HIGH      = 2.0        # clock high, in decision instants
TRAIN_LOW       = 1.0        # clock low for reset and the input step, in decision instants
RESET_MIN       = 0.5e-9     # s, shortest clock low
PILOT_LEVELS    = 5          # halvings either side of each threshold
PILOT_SPAN      = 5.0        # predicted sigmas either side
PILOT_REPEATS   = 2          # passes over the pilot inputs
CHUNK_COUNT     = 80         # decisions a train after the pilot
RING_SPAN       = (0.8, 2.4) # fitted sigmas either side of the centre, inner and outer
COUNT_MAX       = 640        # decisions at most, pilot included
STDERR_TARGET   = 0.10       # standard error over sigma
ORDER_SEED      = 20261224   # input order of every train
NOISE_SEED      = 20261225   # noise samples of every train
NOISE_BEFORE    = 2          # noise samples before each clock edge
NOISE_AFTER     = 3.0        # noise window after each clock edge, in integration times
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


def conversion(design: Path, corner: str) -> tuple[float, float]:
    """The LSB's denominator (levels + c_p units) and the common mode of the corner, relative to VDD.

    The common mode is the end of the design's range at which the sizing's equations put
    the larger noise at this corner.
    """
    path = design / "sizes.json"
    try:
        sizes = json.loads(path.read_text())
        entry = sizes["conversion"]
        units = float(entry["levels"]) + float(entry["c_p_units"])
        low, high = (float(value) for value in entry["common_modes_rel"])
        worse = sizes[CELL]["predictions"][corner]["noise_common_mode"]
    except FileNotFoundError:
        raise BenchError(f"{path}: missing") from None
    except (KeyError, TypeError, ValueError) as error:
        raise BenchError(f"{path}: conversion or {CELL} entry unreadable ({error!r})") from None
    if units <= 0 or not 0 < low <= high <= 1 or worse not in ("low", "high"):
        raise BenchError(f"{path}: conversion entry out of range")
    return units, low if worse == "low" else high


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


def noise_windows(rng: np.random.Generator, amplitude: float, interval: float, edges: np.ndarray,
                  t_int: float) -> str:
    """PWL points of the input noise, trnoise's construction within a window at every clock edge.

    Inside a window the noise is Gaussian samples of rms amplitude on the interval grid,
    joined linearly as trnoise(amplitude interval 0 0) joins them, and outside it is zero.
    The comparator only integrates its input after the edge, and a transient without
    breakpoints between the windows takes a third of the steps.
    """
    points = []
    for edge in edges:
        first = math.floor(edge / interval) - NOISE_BEFORE
        last = math.ceil((edge + NOISE_AFTER * t_int) / interval)
        if points and first * interval <= float(points[-1].split()[0]):
            raise BenchError("noise windows overlap; the clock period is too short")
        values = rng.normal(0.0, amplitude, last - first - 1)
        points.append(f"{first * interval:.6g} 0")
        points += [f"{(first + 1 + k) * interval:.6g} {value:.6g}" for k, value in enumerate(values)]
        points.append(f"{last * interval:.6g} 0")
    return " ".join(points)


def train(corner: Corner, vcm: float, inputs: np.ndarray, state: int, amplitude: float,
          interval: float, instant: Instant, workdir: Path, name: str, seed: int,
          options: str = "", max_step: float | None = None):
    """One transient of clocked decisions, one a clock period, the input stepped while CLK is low.

    The SR latch carries each decision into the next period, so a decision's previous state
    is the outcome before it, and the first one follows the preset state.
    """
    delay, rise = clock_grid(interval)
    high = max(TRAIN_HIGH * instant.t_decision, 4 * rise)
    low = max(TRAIN_LOW * instant.t_decision, RESET_MIN)
    high, low = (round(value / interval) * interval for value in (high, low))
    period = high + low + 2 * rise
    decisions, inp, inn = [], [], []
    for index, value in enumerate(inputs):
        start = delay + index * period
        step = start - low / 2 - rise
        for points, level in ((inp, vcm + value / 2), (inn, vcm - value / 2)):
            if index:
                points.append(f"{step:.6g} {points[-1].split()[1]}")
                points.append(f"{step + rise:.6g} {level:.9g}")
            else:
                points.append(f"0 {level:.9g}")
        decisions.append(dict(index=index, input=f"{value:.9e}", sample=f"{start + rise + high - interval:.6g}"))
    stop = delay + len(inputs) * period
    edges = delay + period * np.arange(len(inputs))
    noise = noise_windows(np.random.default_rng(seed), amplitude, interval, edges, instant.t_int)
    output = simulate("train.sp.j2", workdir, name, header=corner.header, netlist=corner.netlist,
                      delay=f"{delay:.6g}", rise=f"{rise:.6g}", high=f"{high:.6g}",
                      period=f"{period:.6g}", noise=noise,
                      interval=f"{interval:.6g}", inp=" ".join(inp), inn=" ".join(inn),
                      outp=f"{state * corner.vdd:.6g}", outn=f"{(1 - state) * corner.vdd:.6g}",
                      stop=f"{stop:.6g}", decisions=decisions, options=options,
                      tmax="" if max_step is None else f" 0 {max_step:.6g}")
    echoed, outp, settled = noisefit.parse_decisions(output, len(inputs))
    if not np.allclose(echoed, [float(d["input"]) for d in decisions], rtol=1e-6, atol=1e-12):
        raise BenchError(f"{name}: echoed inputs differ from the plan")
    outcomes = (outp > corner.vdd / 2).astype(int)
    states = np.concatenate([[state], outcomes[:-1]]).astype(int)
    decided = settled >= SETTLED * corner.vdd
    return np.array([float(d["input"]) for d in decisions]), outcomes, states, decided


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


def pilot_scale(inputs, outcomes, predicted: float) -> tuple[float, float]:
    """Centre and noise scale of the pilot, pooled over the previous states.

    The boxcar prediction can be several times the fitted noise when the input pair keeps
    integrating through a slow regeneration, so the scale comes from the pilot: its fit
    where the decisions overlap, else the gap where they separate.
    """
    try:
        gap = noisefit.separation(inputs, outcomes)
    except noisefit.FitError:
        raise BenchError(f"pilot: the transition lies outside +-{PILOT_SPAN:g} predicted sigma") from None
    if gap is None:
        fit = noisefit.probit_fit(inputs, outcomes)
        centre, scale = fit.offsets[0], fit.sigma
    else:
        centre, scale = (gap[0] + gap[1]) / 2, gap[1] - gap[0]
    return centre, min(scale, PILOT_SPAN * predicted / RING_SPAN[1])


def ring(count: int) -> np.ndarray:
    """Inputs in sigmas, evenly over RING_SPAN on both sides of the centre.

    The middle carries little information on the width of a probit transition, so the
    inputs leave it out. The fit's standard error then needs about 0.73 of the decisions
    that an even sweep over +-2 sigma needs.
    """
    half = np.linspace(RING_SPAN[0], RING_SPAN[1], count // 2)
    return np.concatenate([-half[::-1], half])


def ordered(values: np.ndarray, seed: int) -> np.ndarray:
    """The inputs of a train in a fixed shuffled order, so that both previous states occur."""
    return np.random.default_rng(seed).permutation(values)


# ----------------------------------------------------------------------
# One common mode
# ----------------------------------------------------------------------

def common_mode(corner: Corner, relative: float, lsb: float, devices: list[str],
                noise_seed: int = NOISE_SEED) -> dict:
    label = tag(relative)
    workdir = corner.workdir / label
    vcm = relative * corner.vdd

    instant = decision_instant(corner, vcm, lsb, workdir)
    static = static_noise(corner, vcm, instant, devices, workdir)
    interval = min(max(instant.t_int / STEPS_PER_TINT, INTERVAL_MIN), INTERVAL_MAX)
    amplitude = noisefit.trnoise_amplitude(static.density, interval)
    predicted = noisefit.predicted_sigma(static.density, instant.t_int)

    # pilot on halving steps about both thresholds, then trains about its centre
    steps = PILOT_SPAN * predicted * 0.5 ** np.arange(PILOT_LEVELS)
    pilot = np.concatenate([threshold + np.concatenate([-steps, steps[::-1]])
                            for threshold in instant.thresholds.values()] * PILOT_REPEATS)
    runs = [train(corner, vcm, ordered(pilot, ORDER_SEED), 1, amplitude, interval, instant,
                  workdir, "pilot", noise_seed)]
    centre, span = pilot_scale(runs[0][0], runs[0][1], predicted)

    # each train spreads its inputs over the pooled fit so far, until the fit is tight enough
    while True:
        inputs = ordered(centre + span * ring(CHUNK_COUNT), ORDER_SEED + len(runs))
        runs.append(train(corner, vcm, inputs, int(runs[-1][1][-1]), amplitude, interval, instant,
                          workdir, f"train{len(runs)}", noise_seed + len(runs)))
        inputs, outcomes, states, decided = (np.concatenate(part) for part in zip(*runs))
        last = inputs.size + CHUNK_COUNT > COUNT_MAX
        try:
            fit = noisefit.probit_fit(inputs, outcomes, states)
        except noisefit.FitError:
            # a previous state whose decisions still separate needs more decisions
            if last:
                raise
            pooled = noisefit.probit_fit(inputs, outcomes)
            centre, span = pooled.offsets[0], pooled.sigma
            continue
        if fit.sigma_stderr <= STDERR_TARGET * fit.sigma or last:
            break
        centre, span = float(np.mean(list(fit.offsets.values()))), fit.sigma

    if np.mean(~decided) > UNDECIDED_MAX:
        raise BenchError(f"{label}: {np.sum(~decided)} of {decided.size} decisions unsettled "
                         f"by the end of the clock's high phase")
    return dict(tag=label, vcm=vcm, instant=instant, static=static, interval=interval,
                amplitude=amplitude, predicted=predicted, fit=fit,
                undecided=int(np.sum(~decided)), workdir=workdir)


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv: list[str]) -> int:
    noise_seed = NOISE_SEED
    if len(argv) == 4 and argv[2] == "--noise-seed" and argv[3].isdigit():
        noise_seed = int(argv[3])
    elif len(argv) != 2:
        print("usage: run.py DESIGN_FOLDER [--noise-seed N]", file=sys.stderr)
        return 2
    try:
        corner = corner_from_environment()
        units, relative = conversion(Path(argv[1]), corner.name)
        lsb = corner.vdd / units
        devices = input_devices(corner.netlist.read_text())

        result = common_mode(corner, relative, lsb, devices, noise_seed)
        sigma_lsb = result["fit"].sigma / lsb
        ratio = noise_ratio(corner, result["vcm"], result["instant"], result["static"], devices,
                            result["amplitude"], result["interval"], result["workdir"])
    except (BenchError, noisefit.FitError, OSError) as error:
        print(f"comp_noise {os.environ.get('SIGNOFF_CORNER', '?')}: {error}", file=sys.stderr)
        return 1

    tag, fit, instant = result["tag"], result["fit"], result["instant"]
    print(f"sigma_lsb = {sigma_lsb:.4f}")
    print(f"sigma_stderr_lsb = {fit.sigma_stderr / lsb:.4f}")
    print(f"sigma_stderr_pct = {100 * fit.sigma_stderr / fit.sigma:.1f}")
    print(f"decisions = {fit.count}")
    print(f"common_mode_rel = {relative:.6f}")
    print(f"predicted_lsb = {result['predicted'] / lsb:.4f}")
    print(f"offset_mv = {1e3 * (fit.offsets[0] + fit.offsets[1]) / 2:.3f}")
    print(f"hysteresis_mv = {1e3 * (fit.offsets[0] - fit.offsets[1]):.3f}")
    print(f"density_nv = {1e9 * math.sqrt(result['static'].density):.3f}")
    print(f"t_int_ps = {1e12 * instant.t_int:.2f}")
    print(f"t_decision_ps = {1e12 * instant.t_decision:.1f}")
    print(f"interval_ps = {1e12 * result['interval']:.3f}")
    print(f"undecided = {result['undecided']}")
    print(f"trnoise_ratio = {ratio:.4f}")
    print(f"noise_seed = {noise_seed}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))

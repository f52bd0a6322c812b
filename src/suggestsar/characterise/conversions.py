# ----------------------------------------------------------------------
# conversions.py  codes and residues of transistor-level conversions
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

# D8 is read after DONE has risen, once the registers have settled
READ_DELAY_S = 1e-9
# a register between these shares of VDD is undecided
LEVEL_LOW, LEVEL_HIGH = 0.3, 0.7
# the held noise is read just after the hold switch opens
NOISE_DELAY_S = 50e-12


NEEDED = ("clks", "done", "cmpclk", "ctopp", "ctopn", "nzh")


class ConversionError(Exception):
    pass


@dataclass(frozen=True)
class Conversion:
    decisions: tuple[int, ...]
    residues_v: tuple[float, ...]
    noise_v: tuple[float, ...]
    start_s: float
    done_s: float


# ----------------------------------------------------------------------
# waveform file
# ----------------------------------------------------------------------
def read_waves(path: Path, names: list[str]) -> dict[str, np.ndarray]:
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = handle.read()
        data = np.loadtxt(rows.splitlines(), ndmin=2) if rows.strip() else np.empty((0, 0))
    except OSError as error:
        raise ConversionError(f"{path}: {error.strerror}") from None
    except ValueError as error:
        raise ConversionError(f"{path}: unreadable number ({error})") from None
    if not header or data.size == 0:
        raise ConversionError(f"{path}: no data")
    if data.shape[1] != len(header):
        raise ConversionError(f"{path}: {data.shape[1]} columns under {len(header)} names")
    if not np.all(np.isfinite(data)):
        raise ConversionError(f"{path}: a value is not finite")
    columns = {_plain(name): data[:, index] for index, name in enumerate(header)}
    missing = [name for name in names if _plain(name) not in columns]
    if missing:
        raise ConversionError(f"{path}: no column {', '.join(missing)}")
    time = columns[_plain(header[0])]
    if np.any(np.diff(time) < 0):
        raise ConversionError(f"{path}: time runs backwards")
    return {"time": time, **{name: columns[_plain(name)] for name in names}}


def _plain(name: str) -> str:
    """v(CTOPP) and ctopp name one column."""
    name = name.lower()
    return name[2:-1] if name.startswith("v(") and name.endswith(")") else name


def crossings(time: np.ndarray, value: np.ndarray, level: float, rising: bool) -> np.ndarray:
    """Interpolated times at which value passes level in one sense."""
    above = value > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = value[index], value[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) / (v1 - v0) * (t1 - t0)


# ----------------------------------------------------------------------
# conversions of one run
# ----------------------------------------------------------------------
def split(waves: dict[str, np.ndarray], vdd: float, comparisons: int, conversions: int,
          registers: list[str]) -> list[Conversion]:
    """Each conversion from the fall of CLKS to the rise of DONE."""
    missing = [name for name in ["time", *NEEDED, *registers] if name not in waves]
    if missing:
        raise ConversionError(f"no waveform {', '.join(missing)}")
    time = waves["time"]
    half = vdd / 2
    starts = crossings(time, waves["clks"], half, rising=False)
    dones = crossings(time, waves["done"], half, rising=True)
    clocks = crossings(time, waves["cmpclk"], half, rising=True)
    if len(starts) != conversions:
        raise ConversionError(f"{len(starts)} sampling phases ended, {conversions} expected")
    if len(dones) != conversions:
        raise ConversionError(f"{len(dones)} DONE rises, {conversions} expected")
    difference = waves["ctopp"] - waves["ctopn"]

    found = []
    for k, (start, done) in enumerate(zip(starts, dones)):
        if not start < done:
            raise ConversionError(f"conversion {k}: DONE rose before CLKS fell")
        if k + 1 < conversions and not done < starts[k + 1]:
            raise ConversionError(f"conversion {k}: no DONE before the next sampling phase ended")
        edges = clocks[(clocks > start) & (clocks < done)]
        if len(edges) != comparisons:
            raise ConversionError(f"conversion {k}: {len(edges)} comparator clocks, "
                                  f"{comparisons} expected")
        read = done + READ_DELAY_S
        if read > time[-1]:
            raise ConversionError(f"conversion {k}: the run ends before the registers are read")
        levels = [float(np.interp(read, time, waves[name])) for name in registers]
        for name, level in zip(registers, levels):
            if LEVEL_LOW * vdd < level < LEVEL_HIGH * vdd:
                raise ConversionError(f"conversion {k}: {name} at {level:.3f} V is undecided")
        noise = np.interp(edges + NOISE_DELAY_S, time, waves["nzh"])
        found.append(Conversion(tuple(int(level > half) for level in levels),
                                tuple(float(v) for v in np.interp(edges, time, difference)),
                                tuple(float(v) for v in noise), float(start), float(done)))
    return found


# ----------------------------------------------------------------------
# codes
# ----------------------------------------------------------------------
def code(decisions: tuple[int, ...], weights: list[int]) -> int:
    """Split switching: each decision moves the difference by its whole weight."""
    if len(decisions) != len(weights) + 1:
        raise ConversionError(f"{len(decisions)} decisions for {len(weights)} weights")
    if any(d not in (0, 1) for d in decisions):
        raise ConversionError(f"decisions {decisions} are not all 0 or 1")
    return 2 * sum(w * d for w, d in zip(weights, decisions)) + decisions[-1]


def lsb_from_steps(conversions: list[Conversion], weights: list[int]) -> float:
    """LSB that best fits every DAC step seen between comparisons."""
    numerator = denominator = 0.0
    for conversion in conversions:
        for j, weight in enumerate(weights):
            sign = 2 * conversion.decisions[j] - 1
            step = conversion.residues_v[j + 1] - conversion.residues_v[j]
            numerator -= step * sign * weight
            denominator += weight * weight
    if denominator == 0 or not numerator > 0:
        raise ConversionError("no DAC step moves the residue towards zero")
    return numerator / denominator


def ideal_code(sampled_v: float, lsb_v: float, levels: int) -> int:
    """Ideal quantiser of the sampled difference, full scale levels LSB wide."""
    if not lsb_v > 0:
        raise ConversionError(f"LSB {lsb_v} V is not positive")
    return min(max(math.floor(sampled_v / lsb_v + levels / 2), 0), levels - 1)


def check_codes(conversions: list[Conversion], weights: list[int], lsb_v: float,
                levels: int = 256, tolerance: int = 1) -> list[str]:
    """Conversions whose code is more than tolerance from the ideal quantiser."""
    misses = []
    for k, conversion in enumerate(conversions):
        got = code(conversion.decisions, weights)
        want = ideal_code(conversion.residues_v[0], lsb_v, levels)
        if abs(got - want) > tolerance:
            misses.append(f"conversion {k}: code {got}, ideal {want} "
                          f"(sampled {conversion.residues_v[0] / lsb_v:+.3f} LSB)")
    return misses


# ----------------------------------------------------------------------
# agreement with a reference run
# ----------------------------------------------------------------------
@dataclass(frozen=True)
class Agreement:
    codes_equal: bool
    differing: tuple[int, ...]
    residue_lsb: float
    noise_lsb: float

    def holds(self, limit_lsb: float) -> bool:
        return self.codes_equal and self.residue_lsb <= limit_lsb


def compare(reference: list[Conversion], other: list[Conversion], weights: list[int],
            lsb_v: float) -> Agreement:
    """Codes, and the greatest residue and injected-noise differences, against the reference."""
    if len(reference) != len(other):
        raise ConversionError(f"{len(other)} conversions against {len(reference)} in the reference")
    differing, residue, noise = [], 0.0, 0.0
    for k, (ref, run) in enumerate(zip(reference, other)):
        if code(ref.decisions, weights) != code(run.decisions, weights):
            differing.append(k)
        if len(ref.residues_v) != len(run.residues_v) or len(ref.noise_v) != len(run.noise_v):
            raise ConversionError(f"conversion {k}: comparison counts differ")
        residue = max(residue, max(abs(a - b) for a, b in zip(ref.residues_v, run.residues_v)))
        noise = max(noise, max(abs(a - b) for a, b in zip(ref.noise_v, run.noise_v)))
    return Agreement(not differing, tuple(differing), residue / lsb_v, noise / lsb_v)


# ----------------------------------------------------------------------
# ngspice accounting
# ----------------------------------------------------------------------
RUSAGE = {
    "analysis_s": r"Total analysis time \(seconds\)",
    "transient_s": r"Transient analysis time",
    "load_s": r"Transient load time",
    "factor_s": r"Transient factor time",
    "solve_s": r"Transient solve time",
    "points": r"Transient timepoints",
    "accepted": r"Accepted timepoints",
    "rejected": r"Rejected timepoints",
    "iterations": r"Transient iterations",
}


def accounting(output: str) -> dict[str, float]:
    """The last value of each rusage line; every one must be there."""
    found = {}
    for key, label in RUSAGE.items():
        values = re.findall(rf"^\s*{label}\s*=\s*([-+0-9.eE]+)", output, re.MULTILINE)
        if not values:
            raise ConversionError(f"ngspice accounting: no line '{label.replace(chr(92), '')}'")
        found[key] = float(values[-1])
    return found

# ----------------------------------------------------------------------
# noisefit.py  comparator noise fits and ngspice log parsing
# ----------------------------------------------------------------------
from __future__ import annotations

import math
import re
from collections.abc import Hashable, Mapping, Sequence
from dataclasses import dataclass

import numpy as np
from scipy import optimize, signal, stats


class FitError(ValueError):
    """A figure that cannot be formed from the data given."""


# ----------------------------------------------------------------------
# Probit fit
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class ProbitFit:
    """Gaussian decision model P(1) = Phi((x - offset[group]) / sigma)."""
    sigma: float
    sigma_stderr: float
    offsets: dict[Hashable, float]
    count: int


def _inputs(inputs, decisions, groups):
    x = np.asarray(inputs, dtype=float)
    y = np.asarray(decisions)
    if x.ndim != 1 or x.size == 0:
        raise FitError("decisions: none given")
    if y.shape != x.shape:
        raise FitError(f"decisions: {y.size} outcomes for {x.size} inputs")
    if not np.all(np.isfinite(x)):
        raise FitError("inputs: not all finite")
    if not np.all((y == 0) | (y == 1)):
        raise FitError("decisions: outcomes must be 0 or 1")
    labels = [0] * x.size if groups is None else list(groups)
    if len(labels) != x.size:
        raise FitError(f"groups: {len(labels)} labels for {x.size} inputs")
    return x, y.astype(bool), labels


def _check_group(label, x, y):
    if y.all() or not y.any():
        state = "one" if y.all() else "zero"
        raise FitError(f"group {label}: every decision is {state}, no transition in the sweep")
    if x[y].min() > x[~y].max():
        raise FitError(f"group {label}: decisions separate perfectly between "
                       f"{x[~y].max():.4g} and {x[y].min():.4g}, so no transition width")


def probit_fit(inputs: Sequence[float], decisions: Sequence[int],
               groups: Sequence[Hashable] | None = None) -> ProbitFit:
    """Maximum-likelihood probit fit with one offset per group and a common sigma."""
    x, y, labels = _inputs(inputs, decisions, groups)
    names = list(dict.fromkeys(labels))
    index = np.array([names.index(label) for label in labels])
    for number, name in enumerate(names):
        _check_group(name, x[index == number], y[index == number])

    span = x.max() - x.min()
    scale = span if span > 0 else 1.0
    u = (x - x.min()) / scale
    sign = np.where(y, 1.0, -1.0)

    def cost(theta):
        mu, log_sigma = theta[:-1], theta[-1]
        sigma = math.exp(log_sigma)
        z = sign * (u - mu[index]) / sigma
        log_cdf = stats.norm.logcdf(z)
        mills = np.exp(stats.norm.logpdf(z) - log_cdf)
        grad_mu = np.bincount(index, weights=sign * mills / sigma, minlength=len(names))
        grad_sigma = np.sum(mills * z)
        return -log_cdf.sum(), np.append(grad_mu, grad_sigma)

    start = []
    for number in range(len(names)):
        member = index == number
        start.append(u[member].max() - np.mean(y[member]) * np.ptp(u[member]))
    start.append(math.log(0.1))
    result = optimize.minimize(cost, np.array(start), jac=True, method="BFGS",
                               options={"gtol": 1e-9, "maxiter": 2000})
    if not np.all(np.isfinite(result.x)):
        raise FitError(f"probit fit: no convergence ({result.message})")

    mu = result.x[:-1] * scale + x.min()
    sigma = math.exp(result.x[-1]) * scale
    if sigma > span:
        raise FitError(f"probit fit: sigma {sigma:.4g} exceeds the swept span {span:.4g}")
    for number, name in enumerate(names):
        member = x[index == number]
        if not member.min() <= mu[number] <= member.max():
            raise FitError(f"group {name}: offset {mu[number]:.4g} lies outside the sweep")

    # expected information in (offsets, sigma) at the fit
    z = (x - mu[index]) / sigma
    cdf = np.clip(stats.norm.cdf(z), 1e-300, 1 - 1e-16)
    weight = stats.norm.pdf(z) ** 2 / (cdf * (1 - cdf)) / sigma ** 2
    gradient = np.zeros((x.size, len(names) + 1))
    gradient[np.arange(x.size), index] = -1.0
    gradient[:, -1] = -z
    info = (gradient * weight[:, None]).T @ gradient
    try:
        covariance = np.linalg.inv(info)
        stderr = float(math.sqrt(covariance[-1, -1]))
    except np.linalg.LinAlgError:
        stderr = math.inf
    return ProbitFit(sigma=sigma, sigma_stderr=stderr,
                     offsets={name: float(mu[number]) for number, name in enumerate(names)},
                     count=int(x.size))


def separation(inputs: Sequence[float], decisions: Sequence[int]) -> tuple[float, float] | None:
    """The gap between the highest zero and the lowest one, or None where they overlap."""
    x, y, _ = _inputs(inputs, decisions, None)
    if y.all() or not y.any():
        raise FitError("separation: decisions of one kind only")
    low, high = x[~y].max(), x[y].min()
    return (float(low), float(high)) if low < high else None


def karber_centre(inputs: Sequence[float], decisions: Sequence[int]) -> float:
    """Spearman-Kaerber estimate of the 50% point of a uniform sweep; needs no fit."""
    x, y, _ = _inputs(inputs, decisions, None)
    low, high = x.min(), x.max()
    return float(high - (high - low) * np.mean(y))


# ----------------------------------------------------------------------
# Selection and sizing
# ----------------------------------------------------------------------

def worst(values: Mapping[str, float]) -> tuple[str, float]:
    """The largest of the figures, with its name."""
    if not values:
        raise FitError("worst: no values")
    for name, value in values.items():
        if not math.isfinite(value):
            raise FitError(f"worst: {name} is {value}")
    name = max(values, key=lambda key: values[key])
    return name, float(values[name])


def trnoise_amplitude(density: float, step: float) -> float:
    """NA of a trnoise source whose one-sided density 2 NA^2 NT equals density (V^2/Hz)."""
    if not (density > 0 and step > 0):
        raise FitError(f"trnoise: density {density} and step {step} must be positive")
    return math.sqrt(density / (2 * step))


def predicted_sigma(density: float, integration_time: float) -> float:
    """Input noise of white density integrated over a boxcar window."""
    if not (density > 0 and integration_time > 0):
        raise FitError("predicted sigma: density and integration time must be positive")
    return math.sqrt(density / (2 * integration_time))


# ----------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------

def band_density(values: Sequence[float], step: float, band: tuple[float, float],
                 segment: int) -> float:
    """Mean one-sided Welch density of a uniformly sampled record over a band."""
    record = np.asarray(values, dtype=float)
    low, high = band
    if record.size < 2 * segment or not np.all(np.isfinite(record)):
        raise FitError(f"spectrum: {record.size} samples for segments of {segment}")
    if not 0 < low < high < 0.5 / step:
        raise FitError(f"spectrum: band {low:.4g} to {high:.4g} Hz outside the record")
    frequency, density = signal.welch(record - record.mean(), fs=1 / step, window="hann",
                                      nperseg=segment, noverlap=segment // 2,
                                      detrend="constant", scaling="density")
    inside = (frequency >= low) & (frequency <= high)
    if inside.sum() < 3:
        raise FitError(f"spectrum: {inside.sum()} bins in the band, segments too short")
    return float(density[inside].mean())


def spectrum_in_band(frequency: Sequence[float], density: Sequence[float],
                     band: tuple[float, float], trnoise_step: float = 0.0) -> float:
    """Mean of a tabulated density over a band, interpolated on a log frequency grid.

    With trnoise_step, the density is shaped by sinc^4(f NT) as trnoise's linear
    interpolation shapes it, which gives the density a transient should show.
    """
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    low, high = band
    if f.size < 2 or f.shape != d.shape or np.any(np.diff(f) <= 0):
        raise FitError("spectrum: frequencies must rise")
    if low < f[0] or high > f[-1]:
        raise FitError(f"spectrum: band {low:.4g} to {high:.4g} Hz outside the sweep")
    grid = np.linspace(low, high, 200)
    shape = np.sinc(grid * trnoise_step) ** 4
    return float(np.mean(shape * np.exp(np.interp(np.log(grid), np.log(f), np.log(d)))))


def density_at(frequency: Sequence[float], density: Sequence[float], at: float) -> float:
    """A tabulated density at one frequency, interpolated in log-log."""
    f = np.asarray(frequency, dtype=float)
    d = np.asarray(density, dtype=float)
    if f.ndim != 1 or f.size < 2 or f.shape != d.shape:
        raise FitError(f"spectrum: {f.size} frequencies against {d.size} densities")
    if not np.all(np.isfinite(f)) or f[0] <= 0 or np.any(np.diff(f) <= 0):
        raise FitError("spectrum: frequencies not positive and strictly rising")
    if not np.all(np.isfinite(d)) or np.any(d <= 0):
        raise FitError("spectrum: a density is not a positive number")
    if not f[0] <= at <= f[-1]:
        raise FitError(f"spectrum: {at:.4g} Hz outside the sweep")
    return float(np.exp(np.interp(math.log(at), np.log(f), np.log(d))))


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

_NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_records(text: str, tag: str, fields: int) -> list[tuple[float, ...]]:
    """Lines 'tag v1 v2 ...' with exactly fields numbers each; any other line with the tag fails."""
    pattern = re.compile(rf"^{re.escape(tag)}((?:\s+{_NUMBER}){{{fields}}})\s*$")
    records = []
    for line in text.splitlines():
        if line.split(maxsplit=1)[:1] != [tag]:
            continue
        match = pattern.match(line.strip())
        if match is None:
            raise FitError(f"ngspice output: unreadable line {line.strip()!r}")
        values = tuple(float(value) for value in match.group(1).split())
        if not all(math.isfinite(value) for value in values):
            raise FitError(f"ngspice output: non-finite value in {line.strip()!r}")
        records.append(values)
    return records


def parse_decisions(text: str, expected: int) -> tuple[np.ndarray, np.ndarray, np.ndarray]:
    """Lines 'decision index input outp settled time', all of 0..expected-1, in order."""
    records = parse_records(text, "decision", 5)
    if len(records) != expected:
        raise FitError(f"ngspice output: {len(records)} decisions, {expected} expected")
    table = np.array(records)
    if not np.array_equal(table[:, 0], np.arange(expected)):
        raise FitError("ngspice output: decisions missing or out of order")
    return table[:, 1], table[:, 2], table[:, 3]


def read_table(text: str, columns: int) -> np.ndarray:
    """A wrdata table of exactly columns numbers per line."""
    rows = []
    for line in text.splitlines():
        if not line.strip():
            continue
        parts = line.split()
        try:
            row = [float(part) for part in parts]
        except ValueError:
            raise FitError(f"wrdata: unreadable line {line.strip()!r}") from None
        if len(row) != columns or not all(math.isfinite(value) for value in row):
            raise FitError(f"wrdata: line {line.strip()!r} is not {columns} finite numbers")
        rows.append(row)
    if not rows:
        raise FitError("wrdata: empty")
    return np.array(rows)

# ----------------------------------------------------------------------
# loop.py  behavioural SAR loop with split-half switching
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass

import numpy as np

SIDES = ("p", "n")


@dataclass(frozen=True)
class Array:
    """Group capacitances of both arrays in units, one die.

    high[side][k] and low[side][k] are the halves of switched weight k reset to VDD and to VSS,
    last[side] the one-unit weight and dummy[side] the unit that never switches.
    """
    weights: tuple[int, ...]
    high: dict[str, np.ndarray]
    low: dict[str, np.ndarray]
    last: dict[str, float]
    dummy: dict[str, float]
    parasitic: float

    def total(self, side: str) -> float:
        return (float(self.high[side].sum() + self.low[side].sum()) + self.last[side]
                + self.dummy[side] + self.parasitic)


class Weights(tuple):
    """Switched weights that check_weights has passed."""


def check_weights(weights) -> Weights:
    """Even weights first, then one unit; every weight a positive integer.

    Weights already checked pass straight through, so a value checked where it
    enters can be handed down without being checked again.
    """
    if isinstance(weights, Weights):
        return weights
    weights = tuple(int(w) for w in weights)
    if len(weights) < 2:
        raise ValueError("weights: at least two are needed")
    if weights[-1] != 1:
        raise ValueError("weights: the last weight must be one unit")
    for w in weights[:-1]:
        if w <= 0 or w % 2:
            raise ValueError(f"weights: {w} is not a positive even number")
    return Weights(weights)


def nominal(weights, parasitic: float = 0.0) -> Array:
    weights = check_weights(weights)
    halves = np.array([w / 2 for w in weights[:-1]], dtype=float)
    return Array(weights, {s: halves.copy() for s in SIDES}, {s: halves.copy() for s in SIDES},
                 {s: 1.0 for s in SIDES}, {s: 1.0 for s in SIDES}, float(parasitic))


def group_edges(weights) -> np.ndarray:
    """Unit index bounds of each group of a side: high halves, low halves, last, dummy."""
    halves = [w // 2 for w in weights[:-1]]
    return np.cumsum([0] + halves + halves + [1, 1])


def drawn(weights, unit_errors: dict[str, np.ndarray], parasitic: float = 0.0) -> Array:
    """One die from the relative error of every unit.

    Each side holds sum(weights) + 1 units, taken in order: high halves, low halves, last, dummy.
    """
    weights = check_weights(weights)
    edges = group_edges(weights)
    count = int(edges[-1])
    n = len(weights) - 1
    high, low, last, dummy = {}, {}, {}, {}
    for side in SIDES:
        errors = np.asarray(unit_errors[side], dtype=float)
        if errors.shape != (count,):
            raise ValueError(f"unit errors of side {side}: {errors.shape}, expected ({count},)")
        units = 1.0 + errors
        groups = [units[a:b].sum() for a, b in zip(edges[:-1], edges[1:])]
        high[side] = np.array(groups[:n])
        low[side] = np.array(groups[n:2 * n])
        last[side] = groups[2 * n]
        dummy[side] = groups[2 * n + 1]
    return Array(weights, high, low, last, dummy, float(parasitic))


def steps(array: Array) -> tuple[np.ndarray, np.ndarray]:
    """Rise and fall of the comparison level per weight, in nominal LSB.

    A decision of one (P above N) moves the VDD half of P and the VSS half of N; a decision of
    zero moves the VSS half of P and the VDD half of N. The one-unit weight moves on the higher
    side only.
    """
    scale = sum(array.weights) + 1 + array.parasitic
    total = {s: array.total(s) for s in SIDES}
    up = scale * (array.high["p"] / total["p"] + array.low["n"] / total["n"])
    down = scale * (array.low["p"] / total["p"] + array.high["n"] / total["n"])
    up = np.append(up, scale * array.last["p"] / total["p"])
    down = np.append(down, scale * array.last["n"] / total["n"])
    return up, down


def convert(vin, weights, up, down) -> tuple[np.ndarray, np.ndarray]:
    """Codes and raw decisions for inputs in LSB (differential, mid-scale at zero).

    up and down are the level steps per weight (shape (k,) or (..., k) to broadcast over dies).
    The code is the weighted sum of the decisions with the nominal weights.
    """
    weights = check_weights(weights)
    vin = np.asarray(vin, dtype=float)
    up = np.asarray(up, dtype=float)
    down = np.asarray(down, dtype=float)
    level = np.zeros(np.broadcast_shapes(vin.shape, up.shape[:-1]))
    estimate = np.zeros_like(level)
    decisions = []
    for k, w in enumerate(weights):
        high = vin > level
        decisions.append(high)
        level = level + np.where(high, up[..., k], -down[..., k])
        estimate = estimate + np.where(high, w, -w)
    high = vin > level
    decisions.append(high)
    estimate = estimate + np.where(high, 0.5, -0.5)
    codes = np.rint(estimate + (sum(weights) + 0.5)).astype(int)
    return codes, np.stack(decisions, axis=-1)


def ramp(levels: int, per_lsb: int, margin_lsb: float = 2.0) -> np.ndarray:
    """Inputs at the centres of per_lsb bins a LSB, full scale plus a margin each side."""
    half = levels + margin_lsb
    count = int(round(2 * half * per_lsb))
    return -half + (np.arange(count) + 0.5) / per_lsb


def linearity(codes: np.ndarray, per_lsb: int, codes_total: int) -> tuple[np.ndarray, np.ndarray]:
    """DNL of codes 1 to N-2 and end-point INL of codes 1 to N-1 from a ramp histogram.

    INL is taken at the lower transition of each code. A code that never appears gives a DNL
    of -1, never an error.
    """
    codes = np.asarray(codes)
    if codes.size == 0:
        raise ValueError("linearity: no codes")
    counts = np.bincount(codes.ravel(), minlength=codes_total)
    if counts.size != codes_total:
        raise ValueError(f"linearity: code {codes.max()} beyond {codes_total - 1}")
    if counts[0] == 0 or counts[-1] == 0:
        raise ValueError("linearity: the ramp does not reach both end codes")
    widths = counts[1:-1] / per_lsb
    average = widths.mean()
    dnl = widths / average - 1
    edges = np.concatenate([[0.0], np.cumsum(widths)])
    inl = edges / average - np.arange(edges.size)
    return dnl, inl


def common_modes(array: Array, decisions, input_cm: float = 0.5) -> np.ndarray:
    """Top-plate common mode at every comparison, in units of VDD, for one decision path.

    decisions holds one bit a switched weight (one: P above N). Charge is conserved on each top
    plate, so a bottom plate moving by VDD moves its top plate by its share of that side's total.
    """
    decisions = [int(d) for d in decisions]
    if len(decisions) != len(array.weights) or any(d not in (0, 1) for d in decisions):
        raise ValueError(f"decisions: {len(array.weights)} bits of 0 or 1 needed")
    total = {s: array.total(s) for s in SIDES}
    top = {s: float(input_cm) for s in SIDES}
    found = [input_cm]
    last = len(array.weights) - 1
    for k, decision in enumerate(decisions):
        higher, lower = ("p", "n") if decision else ("n", "p")
        if k < last:
            top[higher] -= array.high[higher][k] / total[higher]
            top[lower] += array.low[lower][k] / total[lower]
        else:
            top[higher] -= array.last[higher] / total[higher]
        found.append(0.5 * (top["p"] + top["n"]))
    return np.array(found)


def common_mode_sigma_lsb(weights, sigma_unit: float, parasitic: float, decisions) -> np.ndarray:
    """Spread of the common mode at every comparison of one path from unit mismatch, in LSB.

    To first order a unit's error moves its top plate through the group it belongs to, when that
    group has switched, and through the side's total, in proportion to the net units switched.
    """
    weights = check_weights(weights)
    decisions = [int(d) for d in decisions]
    if len(decisions) != len(weights) or any(d not in (0, 1) for d in decisions):
        raise ValueError(f"decisions: {len(weights)} bits of 0 or 1 needed")
    edges = group_edges(weights)
    count = int(edges[-1])
    total = count + float(parasitic)
    n = len(weights) - 1
    moved = {s: np.zeros(count) for s in SIDES}
    found = [0.0]
    for k, decision in enumerate(decisions):
        higher, lower = ("p", "n") if decision else ("n", "p")
        if k < n:
            moved[higher][edges[k]:edges[k + 1]] = -1.0
            moved[lower][edges[n + k]:edges[n + k + 1]] = 1.0
        else:
            moved[higher][edges[2 * n]:edges[2 * n + 1]] = -1.0
        variance = sum(((moved[s] - moved[s].sum() / total) ** 2).sum() for s in SIDES)
        found.append(0.5 * sigma_unit * np.sqrt(variance))
    return np.array(found)


def common_mode_sigma_worst(weights, sigma_unit: float, parasitic: float) -> np.ndarray:
    """Largest spread at every comparison over every decision path."""
    weights = check_weights(weights)
    worst = np.zeros(len(weights) + 1)
    for path in range(2 ** len(weights)):
        decisions = [(path >> k) & 1 for k in range(len(weights))]
        worst = np.maximum(worst, common_mode_sigma_lsb(weights, sigma_unit, parasitic, decisions))
    return worst

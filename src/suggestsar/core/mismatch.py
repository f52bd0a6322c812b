# ----------------------------------------------------------------------
# mismatch.py  capacitor mismatch of split-half arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

import numpy as np
from scipy import stats

from . import loop


def unit_sigma(coefficient_um: float, w_um: float, l_um: float) -> float:
    """Relative sigma of one unit, coefficient / sqrt(area)."""
    if coefficient_um <= 0 or w_um <= 0 or l_um <= 0:
        raise ValueError("unit_sigma: coefficient and sides must be positive")
    return coefficient_um / math.sqrt(w_um * l_um)


def weight_sigmas(weights, sigma_unit: float) -> list[float]:
    """Sigma of each differential step in LSB.

    A step of weight w moves w/2 units of each array (the last weight one unit of one array), so
    it is the sum of w unit errors.
    """
    return [math.sqrt(w) * sigma_unit for w in loop.check_weights(weights)]


@dataclass(frozen=True)
class Linearity:
    dnl_sigma: np.ndarray       # codes 1 to N-2
    inl_sigma: np.ndarray       # codes 1 to N-1
    deciding: np.ndarray        # comparison that sets each transition

    @property
    def dnl_worst(self) -> tuple[int, float]:
        index = int(np.argmax(self.dnl_sigma))
        return index + 1, float(self.dnl_sigma[index])

    @property
    def inl_worst(self) -> tuple[int, float]:
        index = int(np.argmax(self.inl_sigma))
        return index + 1, float(self.inl_sigma[index])


# ----------------------------------------------------------------------
# Transitions
# ----------------------------------------------------------------------

def _groups(weights) -> list[tuple[str, str, int, int]]:
    """(side, kind, weight index, units) for every group of both arrays."""
    found = []
    for side in loop.SIDES:
        for k, w in enumerate(weights[:-1]):
            found.append((side, "high", k, w // 2))
            found.append((side, "low", k, w // 2))
        found.append((side, "last", len(weights) - 1, 1))
        found.append((side, "dummy", -1, 1))
    return found


def _sign(side: str, kind: str, decision: bool) -> float:
    """How a group's charge enters the level after one decision, zero when it stays."""
    if kind == "last":
        if decision:
            return 1.0 if side == "p" else 0.0
        return -1.0 if side == "n" else 0.0
    if decision:
        return 1.0 if (side, kind) in (("p", "high"), ("n", "low")) else 0.0
    return -1.0 if (side, kind) in (("n", "high"), ("p", "low")) else 0.0


def transitions(weights, parasitic: float = 0.0) -> tuple[np.ndarray, np.ndarray]:
    """Sensitivity of each code transition to every group's error, and its deciding comparison.

    The transition from code c-1 to c lies at c - 2**(n-1) LSB. On the nominal array the inputs
    just below and above it share their decisions up to the first comparison whose level is the
    transition itself, which therefore sets it. Returns J (transitions x groups, LSB per unit of
    group error) and the comparison index of each transition.
    """
    weights = loop.check_weights(weights)
    groups = _groups(weights)
    total = sum(weights) + 1
    scale = total + parasitic
    count = 2 * total - 1
    rows = np.zeros((count, len(groups)))
    deciding = np.zeros(count, dtype=int)
    for c in range(1, count + 1):
        target = c - total
        level = 0.0
        path = []
        for j in range(len(weights) + 1):
            if level == target:
                break
            if j == len(weights):
                raise ValueError(f"transition {c}: no comparison lies at {target} LSB")
            decision = target > level
            path.append(decision)
            level += weights[j] if decision else -weights[j]
        deciding[c - 1] = len(path)

        # charge on each side over its total, linearised about the nominal array
        signs = np.zeros(len(groups))
        charge = {side: 0.0 for side in loop.SIDES}
        for g, (side, kind, index, units) in enumerate(groups):
            if kind != "dummy" and index < len(path):
                signs[g] = _sign(side, kind, path[index])
            charge[side] += signs[g] * units
        for g, (side, _, _, _) in enumerate(groups):
            rows[c - 1, g] = signs[g] - charge[side] / scale
    return rows, deciding


def linearity(weights, sigma_unit: float, parasitic: float = 0.0) -> Linearity:
    """Sigma of DNL and end-point INL per code for independent unit errors."""
    rows, deciding = transitions(weights, parasitic)
    groups = _groups(loop.check_weights(weights))
    sigma = np.array([math.sqrt(units) * sigma_unit for _, _, _, units in groups])
    span = rows[-1] - rows[0]
    count = rows.shape[0]
    dnl = (rows[1:] - rows[:-1]) - span / (count - 1)
    codes = np.arange(count)[:, None]
    inl = (rows - rows[0]) - codes * span / (count - 1)
    return Linearity(np.sqrt(((dnl * sigma) ** 2).sum(axis=1)),
                     np.sqrt(((inl * sigma) ** 2).sum(axis=1)), deciding)


def failure_fraction(found: Linearity, dnl_max: float, inl_max: float) -> float:
    """Union bound on the share of dies with any |DNL| or |INL| past its limit."""
    if dnl_max <= 0 or inl_max <= 0:
        raise ValueError("failure_fraction: limits must be positive")
    tail = 0.0
    for limit, sigma in ((dnl_max, found.dnl_sigma), (inl_max, found.inl_sigma)):
        sigma = np.asarray(sigma, dtype=float)
        if np.any(sigma < 0) or not np.all(np.isfinite(sigma)):
            raise ValueError("failure_fraction: sigma must be finite and not negative")
        spread = sigma[sigma > 0]
        tail += 2 * stats.norm.sf(limit / spread).sum()
    return float(tail)


def side_for_yield(weights, coefficient_um: float, dnl_max: float, inl_max: float,
                   fraction: float, parasitic: float = 0.0, largest_um: float = 100.0) -> float:
    """Smallest square unit side whose failure bound is at most fraction."""
    if not 0 < fraction < 1:
        raise ValueError("fraction: must lie between 0 and 1")
    reference = linearity(weights, 1.0, parasitic)

    def bound(side):
        sigma = coefficient_um / side
        scaled = Linearity(reference.dnl_sigma * sigma, reference.inl_sigma * sigma, reference.deciding)
        return failure_fraction(scaled, dnl_max, inl_max)

    if bound(largest_um) > fraction:
        raise ValueError(f"matching: no unit up to {largest_um} um meets a failure share of {fraction}")
    low, high = 1e-3, largest_um
    for _ in range(60):
        middle = math.sqrt(low * high)
        if bound(middle) > fraction:
            low = middle
        else:
            high = middle
    return high

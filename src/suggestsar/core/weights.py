# ----------------------------------------------------------------------
# weights.py  switched weights chosen for settling
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass
from functools import lru_cache

from . import trellis

# Every step is given the same settling time by the delay chain, so the large early steps are the
# ones left furthest from settled. The choice maximises the fraction of a step that may still be
# missing at the next comparison while every step stays within its redundancy plus the settling
# error allotted.


@dataclass(frozen=True)
class Choice:
    weights: tuple[int, ...]
    left: float
    candidates: int

    @property
    def time_constants(self) -> float:
        """Time constants the delay chain must allow a step."""
        return -math.log(self.left)

    def tau(self, time: float) -> float:
        """Largest DAC time constant for a settling time."""
        return time / self.time_constants

    @property
    def redundancy(self) -> list[int]:
        return trellis.redundancy(trellis.sar(self.weights))[1:]


def _halves(total: int, count: int, most: int):
    """Non-increasing tuples of count positive parts summing to total."""
    if count == 0:
        if total == 0:
            yield ()
        return
    for part in range(min(most, total - (count - 1)), 0, -1):
        if part * count < total:
            break
        for rest in _halves(total - part, count - 1, part):
            yield (part,) + rest


def candidates(switched: int, total: int):
    """Even weights but a last of one unit, non-increasing, covering every code."""
    if switched < 2:
        raise ValueError("weights: at least two switched weights are needed")
    if total % 2 == 0 or total < 2 * (switched - 1) + 1:
        raise ValueError(f"weights: {switched} weights, even but the last of one, cannot sum to {total}")
    for halves in _halves((total - 1) // 2, switched - 1, (total - 1) // 2):
        weights = tuple(2 * h for h in halves) + (1,)
        try:
            trellis.sar(weights)
        except trellis.TrellisError:
            continue
        yield weights


def best_of(sets, error_lsb: float) -> Choice:
    """The set that allows the slowest DAC; of equal ones the larger early weights win."""
    best = None
    count = 0
    for weights in sets:
        weights = tuple(weights)
        count += 1
        left = trellis.allowed_left(trellis.sar(weights), error_lsb)
        if (best is None or left > best[0] * (1 + 1e-12)
                or (left >= best[0] * (1 - 1e-12) and weights > best[1])):
            best = (left, weights)
    if best is None:
        raise ValueError("weights: no candidate set")
    return Choice(best[1], best[0], count)


@lru_cache(maxsize=8)
def choose(switched: int, total: int, error_lsb: float) -> Choice:
    found = list(candidates(switched, total))
    if not found:
        raise ValueError(f"weights: no set of {switched} covers {total} units")
    return best_of(found, error_lsb)


def check_even(weights) -> list[int]:
    """Steps (from one) whose weight cannot split into equal halves; the last is exempt."""
    return [k for k, w in enumerate(weights[:-1], start=1) if w % 2]

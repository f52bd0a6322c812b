# ----------------------------------------------------------------------
# trellis.py  redundant SAR search, tolerance and carries
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass, field

# A trellis is a list of steps in LSB. The first step takes the DAC from the bottom of the range to
# mid-scale, every later step goes up or down by its weight as the comparison before it decided,
# and one comparison follows every step. The range is 0 to twice the first step.


class TrellisError(ValueError):
    """A weight list or input that no trellis can take."""


def _entries(weights, first: int) -> list[int]:
    found = []
    for position, weight in enumerate(weights, start=first):
        if isinstance(weight, bool) or not isinstance(weight, (int, float)):
            raise TrellisError(f"weights: step {position} ({weight!r}) is not a number")
        if not math.isfinite(weight) or weight != int(weight):
            raise TrellisError(f"weights: step {position} ({weight}) is not a whole number of LSB")
        if weight <= 0:
            raise TrellisError(f"weights: step {position} ({int(weight)}) is not positive")
        found.append(int(weight))
    return found


def check(weights, first: int = 1) -> tuple[int, ...]:
    """Positive integer steps, each at most the later steps plus one; steps named from first."""
    found = _entries(weights, first)
    if len(found) < 2:
        raise TrellisError("weights: at least two steps are needed")
    for k, weight in enumerate(found):
        later = sum(found[k + 1:])
        if weight > later + 1:
            what = "the range" if k == 0 else "the codes below it"
            raise TrellisError(f"weights: step {k + first} ({weight}) exceeds the later steps plus "
                               f"one ({later + 1}), so they cannot cover {what}")
    return tuple(found)


def parse(text: str) -> tuple[int, ...]:
    """Weights from a comma-separated list."""
    values = []
    for position, item in enumerate(text.split(","), start=1):
        try:
            values.append(float(item.strip()))
        except ValueError:
            raise TrellisError(f"weights: step {position} ({item.strip()!r}) is not a number") from None
    return check(values)


def levels(weights) -> int:
    """Codes of the range, twice the first step."""
    return 2 * weights[0]


def sar(switched) -> tuple[int, ...]:
    """Trellis of a SAR whose first comparison is at mid-scale with no DAC step before it.

    The switched weights keep their own step numbers from one; mid-scale is step zero.
    """
    switched = _entries(switched, 1)
    return check([sum(switched) + 1] + switched, first=0)


# ----------------------------------------------------------------------
# Redundancy
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Margin:
    """What a wrong decision after one step costs and what the later steps give back."""
    step: int
    error: int
    correction: int

    @property
    def tolerance(self) -> int:
        return self.correction - self.error

    @property
    def redundancy(self) -> int:
        """Largest settling error of the step that still converts right.

        The final comparison resolves one LSB beyond the last step, so this is one above the
        tolerance.
        """
        return self.tolerance + 1


def margins(weights) -> list[Margin]:
    """One margin a step; after the last step only the final comparison is left."""
    weights = check(weights)
    found = []
    for k in range(len(weights)):
        if k + 1 < len(weights):
            found.append(Margin(k + 1, weights[k + 1], sum(weights[k + 2:])))
        else:
            found.append(Margin(k + 1, 1, 0))
    return found


def redundancy(weights) -> list[int]:
    return [m.redundancy for m in margins(weights)]


# ----------------------------------------------------------------------
# Walk
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Settling:
    """Single-pole settling of every step: time constants and times allowed, one a step.

    A time constant of zero settles the step completely. start is the DAC level before the first
    step.
    """
    taus: tuple[float, ...]
    times: tuple[float, ...]
    start: float = 0.0

    def left(self, step: int) -> float:
        """Fraction of a step's move still missing at the comparison after it."""
        tau, time = self.taus[step], self.times[step]
        if tau < 0 or time < 0:
            raise TrellisError(f"settling: step {step + 1} has a negative time constant or time")
        if tau == 0:
            return 0.0
        return math.exp(-time / tau)


def complete(weights) -> Settling:
    return Settling(tuple(0.0 for _ in weights), tuple(0.0 for _ in weights))


def first_unsettled(weights, size: float) -> Settling:
    """The first step of size LSB has not moved at all at the first comparison."""
    if not 0 < size <= weights[0]:
        raise TrellisError(f"--first-settle: {size:g} LSB, must lie in (0, {weights[0]}]")
    taus = (math.inf,) + tuple(0.0 for _ in weights[1:])
    return Settling(taus, tuple(1.0 for _ in weights), start=weights[0] - size)


def uniform(weights, tau: float, time: float) -> Settling:
    return Settling(tuple(tau for _ in weights), tuple(time for _ in weights))


@dataclass(frozen=True)
class Comparison:
    step: int
    target: float
    seen: float
    decision: int
    settled_decision: int


@dataclass
class Walk:
    weights: tuple[int, ...]
    vin: float
    comparisons: list[Comparison] = field(default_factory=list)
    code: int = 0
    ideal: int = 0

    @property
    def right(self) -> bool:
        return self.code == self.ideal

    def first_wrong(self) -> Comparison | None:
        return next((c for c in self.comparisons if c.decision != c.settled_decision), None)


def ideal(weights, vin: float) -> int:
    return min(max(math.floor(vin), 0), levels(weights) - 1)


def check_input(weights, vin: float) -> float:
    vin = float(vin)
    if not math.isfinite(vin) or not 0 <= vin <= levels(weights):
        raise TrellisError(f"--vin: {vin:g} LSB lies outside the range 0 to {levels(weights)}")
    return vin


def walk(weights, vin: float, settling: Settling | None = None) -> Walk:
    """Convert one input; a comparison decides one when the input is at or above the DAC."""
    weights = check(weights)
    vin = check_input(weights, vin)
    settling = settling or complete(weights)
    found = Walk(weights, vin)
    seen = settling.start
    target = 0.0
    direction = 1
    for k, weight in enumerate(weights):
        target += direction * weight
        seen = target - (target - seen) * settling.left(k)
        decision = int(vin >= seen)
        found.comparisons.append(Comparison(k + 1, target, seen, decision, int(vin >= target)))
        direction = 1 if decision else -1
    last = found.comparisons[-1]
    # over-range trellises reach past both ends; the output saturates
    found.code = int(min(max(last.target - 1 + last.decision, 0), levels(weights) - 1))
    found.ideal = ideal(weights, vin)
    return found


def code_of(weights, decisions) -> int:
    """Output code of a raw decision word, by walking the levels it selects."""
    weights = check(weights)
    decisions = [int(d) for d in decisions]
    if len(decisions) != len(weights) or any(d not in (0, 1) for d in decisions):
        raise TrellisError(f"decisions: {len(weights)} bits of 0 or 1 needed")
    target = 0
    for k, weight in enumerate(weights):
        target += weight if k == 0 or decisions[k - 1] else -weight
    code = target - 1 + decisions[-1]
    return int(min(max(code, 0), levels(weights) - 1))


# ----------------------------------------------------------------------
# Sweep
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Sweep:
    per_lsb: int
    wrong: list[tuple[float, float]]
    inputs: int

    def lowest_right_below(self, level: float) -> float:
        """Lowest input from which every input up to level converts right."""
        lowest = level
        for low, high in self.wrong:
            if low < level:
                lowest = min(level, high)
        return lowest


def sweep(weights, settling: Settling | None = None, per_lsb: int = 64) -> Sweep:
    """Inputs on a grid of 1/per_lsb over the range; wrong ones merged into intervals."""
    weights = check(weights)
    if per_lsb < 1:
        raise TrellisError("--per-lsb: must be at least 1")
    count = levels(weights) * per_lsb
    wrong = []
    for index in range(count):
        vin = index / per_lsb
        if walk(weights, vin, settling).right:
            continue
        if wrong and wrong[-1][1] == vin:
            wrong[-1] = (wrong[-1][0], (index + 1) / per_lsb)
        else:
            wrong.append((vin, (index + 1) / per_lsb))
    return Sweep(per_lsb, wrong, count)


# ----------------------------------------------------------------------
# Carries
# ----------------------------------------------------------------------

def decisions_at(weights, vin: float) -> list[int]:
    return [c.decision for c in walk(weights, vin).comparisons]


def carries(weights) -> dict[int, list[int]]:
    """Codes whose lower transition flips one comparison and reverses every later one.

    Keyed by the comparison that flips (1 is the first). The transition of code c lies at input c.
    """
    weights = check(weights)
    found: dict[int, list[int]] = {}
    nudge = 0.5
    for code in range(1, levels(weights)):
        below = decisions_at(weights, code - nudge)
        above = decisions_at(weights, code)
        first = next(k for k in range(len(weights)) if below[k] != above[k])
        if all(below[k] != above[k] for k in range(first, len(weights))):
            found.setdefault(first + 1, []).append(code)
    return found


# ----------------------------------------------------------------------
# Settling budget
# ----------------------------------------------------------------------

def settling_errors(weights, left: float) -> list[float]:
    """Worst DAC shortfall at the comparison after each step, every step leaving left of its move.

    The first step is the sampled input and is not counted. Earlier steps add their remaining
    tails, all taken in the same direction.
    """
    return _shortfalls(check(weights), left)


def _shortfalls(weights, left: float) -> list[float]:
    # e_k = sum of w_j left^(k-j+1) for j = 1..k, carried as e_k = left (e_(k-1) + w_k)
    errors = [0.0]
    for weight in weights[1:]:
        errors.append(left * (errors[-1] + weight))
    return errors


def allowed_left(weights, error_lsb: float) -> float:
    """Largest fraction left per step for which every step stays within its redundancy plus error_lsb."""
    weights = check(weights)
    if error_lsb <= 0:
        raise TrellisError("settling error: must be positive")
    limits = [r + error_lsb for r in redundancy(weights)]
    low, high = 0.0, 1.0
    for _ in range(60):
        middle = 0.5 * (low + high)
        errors = _shortfalls(weights, middle)
        if all(e <= limit for e, limit in zip(errors, limits)):
            low = middle
        else:
            high = middle
    return low


@dataclass(frozen=True)
class StepCheck:
    step: int
    weight: int
    error: float
    redundancy: int
    allowed: float

    @property
    def short(self) -> bool:
        return self.error > self.allowed * (1 + 1e-9)


def hold(weights, left: float, error_lsb: float) -> list[StepCheck]:
    """Every step after the first against its redundancy plus the settling error allotted."""
    weights = check(weights)
    errors = settling_errors(weights, left)
    found = []
    for k, r in enumerate(redundancy(weights)):
        if k == 0:
            continue
        found.append(StepCheck(k, weights[k], errors[k], r, r + error_lsb))
    return found

# ----------------------------------------------------------------------
# linearity.py  DNL and INL from measured array capacitances
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from ..core import loop
from ..sizing import cdac

SIDES  = {"P": "p", "N": "n"}
TOPS   = cdac.TOPS

PER_LSB = 256                   # ramp points a nominal LSB


class LinearityError(Exception):
    pass


@dataclass(frozen=True)
class Step:
    """One source read by the deck while the top plate of its side is driven."""
    port:   str
    top:    str

    @property
    def measure(self) -> str:
        return f"c_{self.port.lower()}"


@dataclass(frozen=True)
class Figures:
    dnl:        float           # largest |DNL|, LSB
    dnl_code:   int
    inl:        float           # largest |INL|, LSB
    inl_code:   int
    totals:     dict            # side: top-plate capacitance, F
    fixed:      dict            # side: extra unit and parasitic, F
    dnl_codes:  list            # DNL of codes 1 to 2^N-2
    inl_codes:  list            # INL at the lower edge of codes 1 to 2^N-1

# ----------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------


def design(sizes: dict) -> tuple[tuple[int, ...], list[str]]:
    """Switched weights and the bottom-plate ports of the arrays, checked against each other."""
    try:
        weights = loop.check_weights(sizes["weights"]["switched"])
        groups = sizes["sar8_cdac"]["groups"]
        ports = [g["port"] for g in groups if not g.get("extra")]
    except (KeyError, TypeError, ValueError) as error:
        raise LinearityError(f"sizes.json: no usable weights or sar8_cdac groups ({error})") from None
    wanted = [g["port"] for g in cdac.groups(weights) if not g.get("extra")]
    if sorted(ports) != sorted(wanted):
        missing = sorted(set(wanted) - set(ports))
        extra = sorted(set(ports) - set(wanted))
        raise LinearityError(f"sizes.json: ports of sar8_cdac do not follow the weights "
                             f"(missing {missing}, not expected {extra})")
    return weights, wanted


def schedule(ports: list[str]) -> list[Step]:
    """Every bottom-plate port of a side, then its top plate, then the other side."""
    steps = []
    for side in SIDES:
        for port in [p for p in ports if p.startswith(side)] + [TOPS[side]]:
            steps.append(Step(port, TOPS[side]))
    return steps

# ----------------------------------------------------------------------
# Measured capacitances
# ----------------------------------------------------------------------


def capacitances(output: str, steps: list[Step]) -> dict[str, float]:
    """Capacitance of every port to the top plate of its side, in F.

    With the top plate driven at 1 V a bottom-plate source takes in the current
    of its group, and the top-plate source gives out the whole, so the two read
    with opposite signs.
    """
    found = {}
    for step in steps:
        matches = re.findall(rf"^\s*{re.escape(step.measure)}\s*=\s*(\S+)\s*$", output, re.MULTILINE | re.IGNORECASE)
        if len(matches) != 1:
            raise LinearityError(f"measure {step.measure}: printed {len(matches)} times, not once")
        try:
            value = float(matches[0])
        except ValueError:
            raise LinearityError(f"measure {step.measure}: {matches[0]!r} is not a number") from None
        if not math.isfinite(value):
            raise LinearityError(f"measure {step.measure}: {value} is not finite")
        value = -value if step.port == step.top else value
        if value <= 0:
            raise LinearityError(f"measure {step.measure}: {value:g} F has the wrong sign or is zero")
        found[step.port] = value
    return found


def array(weights, caps: dict[str, float]) -> loop.Array:
    """Behavioural array of one die from the measured capacitances."""
    weights = loop.check_weights(weights)
    high, low, last, fixed = {}, {}, {}, {}
    for side, key in SIDES.items():
        try:
            high[key] = np.array([caps[cdac.port(side, k, w, "VDD")] for k, w in enumerate(weights[:-1], 1)])
            low[key] = np.array([caps[cdac.port(side, k, w, "VSS")] for k, w in enumerate(weights[:-1], 1)])
            last[key] = caps[cdac.port(side, len(weights), 1)]
            total = caps[TOPS[side]]
        except KeyError as error:
            raise LinearityError(f"no capacitance measured for {error.args[0]}") from None
        fixed[key] = total - high[key].sum() - low[key].sum() - last[key]
        if fixed[key] < 0:
            raise LinearityError(f"side {side}: the groups sum to more than the top plate's "
                                 f"{total:g} F")
    return loop.Array(weights, high, low, last, fixed, 0.0)

# ----------------------------------------------------------------------
# Conversion
# ----------------------------------------------------------------------


def worst(values: np.ndarray, first_code: int) -> tuple[float, int]:
    """Largest magnitude and its code; the lower code wins a tie."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise LinearityError("linearity: no finite values to judge")
    index = int(np.argmax(np.abs(values)))
    return float(abs(values[index])), first_code + index


def figures(weights, caps: dict[str, float], per_lsb: int = PER_LSB) -> Figures:
    """Worst DNL of codes 1 to 2^N-2 and worst end-point INL, from a ramp through the loop."""
    die = array(weights, caps)
    levels = sum(die.weights) + 1
    up, down = loop.steps(die)
    codes, _ = loop.convert(loop.ramp(levels, per_lsb), die.weights, up, down)
    try:
        dnl, inl = loop.linearity(codes, per_lsb, 2 * levels)
    except ValueError as error:
        raise LinearityError(str(error)) from None
    dnl_worst, dnl_code = worst(dnl, 1)
    inl_worst, inl_code = worst(inl, 1)
    return Figures(dnl_worst, dnl_code, inl_worst, inl_code,
                   {side: caps[TOPS[side]] for side in SIDES},
                   {side: float(die.dummy[key]) for side, key in SIDES.items()},
                   [round(float(v), 7) for v in dnl], [round(float(v), 7) for v in inl])

# ----------------------------------------------------------------------
# Spread over the samples
# ----------------------------------------------------------------------

RECORD = "linearity.json"
SAMPLE = re.compile(r"^(?P<corner>[a-z_]+)_sample_(?P<sample>[0-9]+)$")


def _record(path: Path) -> tuple[np.ndarray, np.ndarray]:
    try:
        record = json.loads(path.read_text())
        dnl = np.asarray(record["dnl_lsb"], dtype=float)
        inl = np.asarray(record["inl_lsb"], dtype=float)
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise LinearityError(f"{path}: unreadable record ({error})") from None
    if dnl.ndim != 1 or inl.ndim != 1 or dnl.size < 1 or inl.size != dnl.size + 1:
        raise LinearityError(f"{path}: {dnl.size} DNL and {inl.size} INL values do not belong together")
    if not (np.all(np.isfinite(dnl)) and np.all(np.isfinite(inl))):
        raise LinearityError(f"{path}: values that are not finite")
    return dnl, inl


def _runs(folder: Path) -> dict[str, list[Path]]:
    """Record paths of every sample folder, by corner."""
    runs: dict[str, list[Path]] = {}
    for path in sorted(folder.iterdir()) if folder.is_dir() else []:
        found = SAMPLE.match(path.name)
        if found and path.is_dir():
            runs.setdefault(found["corner"], []).append(path / RECORD)
    if not runs:
        raise LinearityError(f"{folder}: no sample folders of the linearity bench")
    return runs


def spreads(folder) -> dict[str, dict[str, float]]:
    """Largest standard deviation over the codes, across the samples of every corner.

    folder holds one CORNER_sample_N run folder a sample, each with the bench's record.
    A corner with fewer than two samples, or a sample folder without its record, is an error.
    """
    folder = Path(folder)
    measured = {"dnl_sigma": {}, "inl_sigma": {}}
    for corner, paths in _runs(folder).items():
        if len(paths) < 2:
            raise LinearityError(f"{folder}: {len(paths)} sample at {corner}, at least two are needed")
        records = [_record(path) for path in paths]
        if len({dnl.size for dnl, _ in records}) != 1:
            raise LinearityError(f"{folder}: samples at {corner} hold different code counts")
        dnl = np.stack([dnl for dnl, _ in records])
        inl = np.stack([inl for _, inl in records])
        measured["dnl_sigma"][corner] = float(dnl.std(axis=0, ddof=1).max())
        measured["inl_sigma"][corner] = float(inl.std(axis=0, ddof=1).max())
    return measured


def _capacitances(path: Path) -> dict[str, float]:
    try:
        caps = json.loads(path.read_text())["capacitances_f"]
        caps = {str(port): float(value) for port, value in caps.items()}
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise LinearityError(f"{path}: unreadable capacitances ({error})") from None
    if not caps or not all(math.isfinite(v) and v > 0 for v in caps.values()):
        raise LinearityError(f"{path}: capacitances missing or not positive")
    return caps


def capacitance_figures(folder, weights) -> dict[str, dict[str, float]]:
    """Mean unit (fF), array (pF) and top-plate parasitic (fF) of every corner over its samples.

    The unit is the mean of the one-unit groups. The array is side P's switched
    groups plus one such unit for the extra unit, whose capacitance the bench
    cannot part from the top plate's parasitic. The parasitic is side P's top
    plate less its switched groups and that unit.
    """
    groups = [g for g in cdac.groups(weights) if g["side"] == "P" and not g.get("extra")]
    singles = [g["port"] for g in groups if g["units"] == 1]
    switched = [g["port"] for g in groups]
    top = TOPS["P"]
    found = {"unit_cap": {}, "array_cap": {}, "top_plate_parasitic": {}}
    for corner, paths in _runs(Path(folder)).items():
        records = [_capacitances(path) for path in paths]
        try:
            units = [np.mean([caps[port] for port in singles]) for caps in records]
            arrays = [sum(caps[port] for port in switched) + unit for caps, unit in zip(records, units)]
            parasitic = [caps[top] - array for caps, array in zip(records, arrays)]
        except KeyError as error:
            raise LinearityError(f"{folder}: a sample at {corner} has no {error.args[0]}") from None
        if min(parasitic) <= 0:
            raise LinearityError(f"{folder}: a sample at {corner} has a top plate no larger than its groups")
        found["unit_cap"][corner] = float(np.mean(units)) * 1e15
        found["array_cap"][corner] = float(np.mean(arrays)) * 1e12
        found["top_plate_parasitic"][corner] = float(np.mean(parasitic)) * 1e15
    return found

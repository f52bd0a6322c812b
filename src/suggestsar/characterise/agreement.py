# ----------------------------------------------------------------------
# agreement.py  predictions against extracted sign-off figures
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import csv
import json
import math
import re
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from . import inputs, linearity

HEADER = ["row", "where", "value", "unit", "netlist"]
EXTRACTED = "layout"
SCHEMATIC = "schematic"
PENDING_PREFIX = "suggestsar:predict:"

AGREES = "agrees"
MISSES = "misses"
NOT_MEASURED = "not measured"

# Figures in values.csv carry four digits, so a prediction printed at
# exactly the factor (0.1029 against 0.0686) lands a few ulp either side
# of it. The bounds are widened by this relative amount to keep such a
# case inside; 1.5001 against 1.5 stays outside.
ROUNDING = 1e-9

PREDICTION_KEYS = {"name", "row", "unit", "source", "values"}
TOP_KEYS = {"design", "factor", "prediction"}


class AgreementError(Exception):
    """Bad or missing input, as one line naming the file."""


def _fail(where, text) -> AgreementError:
    return AgreementError(inputs.one_line(where, text))


def _text(path: Path) -> str:
    return inputs.read_text(path, AgreementError)


# ----------------------------------------------------------------------
# Predictions
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Prediction:
    name: str
    row: str
    unit: str
    source: str
    values: dict[str, float]


def _number(value) -> bool:
    return isinstance(value, (int, float)) and not isinstance(value, bool)


def _prediction(path, index, table) -> Prediction:
    where = f"prediction {index + 1}"
    if not isinstance(table, dict):
        raise _fail(path, f"{where}: not a table")
    if isinstance(table.get("name"), str) and table["name"]:
        where = f"prediction {table['name']}"
    unknown = sorted(set(table) - PREDICTION_KEYS)
    if unknown:
        raise _fail(path, f"{where}: unknown key {', '.join(unknown)}")
    missing = sorted(PREDICTION_KEYS - set(table))
    if missing:
        raise _fail(path, f"{where}: {', '.join(missing)} missing")

    for key in ("name", "row", "unit", "source"):
        if not isinstance(table[key], str):
            raise _fail(path, f"{where}: {key} is not a string")
    if not table["name"]:
        raise _fail(path, f"{where}: name is empty")

    values = table["values"]
    if not isinstance(values, dict) or not values:
        raise _fail(path, f"{where}: values must be a table of corners")
    for corner, value in values.items():
        if not _number(value) or not math.isfinite(value) or value <= 0:
            raise _fail(path, f"{where}: values.{corner} = {value!r} is not a positive finite number")

    return Prediction(name=table["name"], row=table["row"], unit=table["unit"],
                      source=table["source"],
                      values={corner: float(value) for corner, value in values.items()})


def load_predictions(path) -> tuple[float, list[Prediction]]:
    path = Path(path)
    try:
        data = tomllib.loads(_text(path))
    except tomllib.TOMLDecodeError as error:
        raise _fail(path, f"not TOML ({error})") from None

    unknown = sorted(set(data) - TOP_KEYS)
    if unknown:
        raise _fail(path, f"unknown key {', '.join(unknown)}")

    factor = data.get("factor")
    if factor is None:
        raise _fail(path, "factor missing")
    if not _number(factor) or not math.isfinite(factor) or factor <= 1:
        raise _fail(path, f"factor = {factor!r} must be a finite number above 1")

    tables = data.get("prediction")
    if not isinstance(tables, list) or not tables:
        raise _fail(path, "no [[prediction]] given")
    predictions = [_prediction(path, index, table) for index, table in enumerate(tables)]

    names = [prediction.name for prediction in predictions]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise _fail(path, f"prediction name repeated: {', '.join(repeated)}")
    return float(factor), predictions


# ----------------------------------------------------------------------
# Sign-off output
# ----------------------------------------------------------------------

def _check_report(path: Path):
    try:
        report = json.loads(_text(path))
    except json.JSONDecodeError as error:
        raise _fail(path, f"not JSON ({error})") from None

    if not isinstance(report, dict):
        raise _fail(path, "not a JSON object")
    checks = report.get("checks")
    if not isinstance(checks, dict):
        raise _fail(path, "checks missing")
    if "spec" not in checks:
        raise _fail(path, "checks.spec missing")
    not_run = report.get("not_run")
    if not isinstance(not_run, list):
        raise _fail(path, "not_run missing")
    if "spec" in not_run:
        raise _fail(path, "spec is listed in not_run")


def load_measured(signoff_dir, netlist_kind: str = EXTRACTED) -> dict[str, dict[str, float]]:
    """Each row's figure per corner on one kind of netlist, the extracted one unless named."""
    signoff_dir = Path(signoff_dir)
    _check_report(signoff_dir / "report.json")

    path = signoff_dir / "spec" / "values.csv"
    reader = csv.reader(_text(path).splitlines())
    header = next(reader, None)
    if header != HEADER:
        raise _fail(path, f"header is {','.join(header or [])!r}, expected {','.join(HEADER)!r}")

    measured: dict[str, dict[str, float]] = {}
    for fields in reader:
        where = f"{path}:{reader.line_num}"
        if len(fields) != len(HEADER):
            raise _fail(where, f"{len(fields)} fields, expected {len(HEADER)}")
        row, corner, value, _unit, netlist = fields
        if not row or not corner or not netlist:
            raise _fail(where, "row, where and netlist must not be empty")
        try:
            number = float(value)
        except ValueError:
            raise _fail(where, f"value {value!r} is not a number") from None

        if netlist != netlist_kind:
            continue
        corners = measured.setdefault(row, {})
        if corner in corners:
            raise _fail(where, f"{row} at {corner} given twice from {netlist_kind}")
        corners[corner] = number
    return measured


def load_spreads(signoff_dir, weights) -> dict[str, dict[str, float]]:
    """Spread of DNL and INL and the capacitances over the linearity bench's samples, when it ran."""
    folder = Path(signoff_dir) / "spec" / "linearity"
    if not folder.is_dir():
        return {}
    try:
        return {**linearity.spreads(folder), **linearity.capacitance_figures(folder, weights)}
    except (linearity.LinearityError, ValueError) as error:
        raise AgreementError(str(error)) from None


def load_weights(path) -> list[int]:
    try:
        return list(json.loads(_text(Path(path)))["weights"]["switched"])
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise _fail(path, f"no switched weights ({error!r})") from None


# Standard errors that benches print beside a row's figure, in each corner's command log
STDERRS = {"comp_noise": ("comp_noise", "sigma_stderr_lsb")}
TIE_SPREAD = 3.0


def load_stderrs(signoff_dir) -> dict[str, dict[str, float]]:
    """Standard error of each row's figure per corner, where its bench prints one."""
    found = {}
    for row, (bench, name) in STDERRS.items():
        folder = Path(signoff_dir) / "spec" / bench
        if not folder.is_dir():
            continue
        for log in sorted(folder.glob("*/command.log")):
            matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)\s*$", _text(log), re.MULTILINE)
            if len(matches) != 1:
                raise _fail(log, f"{name} printed {len(matches)} times, not once")
            try:
                value = float(matches[0])
            except ValueError:
                raise _fail(log, f"{name} {matches[0]!r} is not a number") from None
            if not math.isfinite(value) or value < 0:
                raise _fail(log, f"{name} {value} is not a finite number >= 0")
            found.setdefault(row, {})[log.parent.name] = value
    return found


# ----------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------

def _ratio(predicted: float, measured: float) -> float:
    for label, value in (("predicted", predicted), ("measured", measured)):
        if not _number(value) or not math.isfinite(value) or value <= 0:
            raise AgreementError(f"ratio: {label} value {value!r} is not a positive finite number")
    return predicted / measured


def ratio_ok(predicted: float, measured: float, factor: float) -> bool:
    if not _number(factor) or not math.isfinite(factor) or factor <= 1:
        raise AgreementError(f"ratio: factor {factor!r} must be a finite number above 1")
    ratio = _ratio(predicted, measured)
    return (1 - ROUNDING) / factor <= ratio <= factor * (1 + ROUNDING)


def extremes(values: dict[str, float], stderrs: dict[str, float] | None = None
             ) -> tuple[set[str], set[str]]:
    """Corners holding the greatest and the least value.

    With standard errors, a corner within TIE_SPREAD standard errors of their difference
    from the greatest (or least) ties with it, because such corners cannot be ranked.
    """
    if not values:
        raise AgreementError("extremes: no values")
    stderrs = stderrs or {}
    for corner in values:
        error = stderrs.get(corner, 0.0)
        if not _number(error) or not math.isfinite(error) or error < 0:
            raise AgreementError(f"extremes: standard error {error!r} at {corner} is not a finite number >= 0")
    top = max(values, key=values.get)
    bottom = min(values, key=values.get)

    def tied(corner, other):
        spread = TIE_SPREAD * math.hypot(stderrs.get(corner, 0.0), stderrs.get(other, 0.0))
        return abs(values[corner] - values[other]) <= spread

    return ({corner for corner in values if values[corner] == values[top] or tied(corner, top)},
            {corner for corner in values if values[corner] == values[bottom] or tied(corner, bottom)})


@dataclass(frozen=True)
class Outcome:
    prediction: Prediction
    measured: dict[str, float] | None      # extracted values at the predicted corners
    ratios: dict[str, float]
    outside: tuple[str, ...]               # corners past the factor
    extremes_agree: bool | None            # None when fewer than two corners are shared
    status: str
    greatest: tuple[set[str], set[str]] | None = None   # (predicted, measured)
    least: tuple[set[str], set[str]] | None = None

    @property
    def ranking_checked(self) -> bool:
        return self.extremes_agree is not None


def _compare_one(factor, prediction: Prediction, measured, stderrs=None) -> Outcome:
    row = measured.get(prediction.row) if prediction.row else None
    if row is None:
        return Outcome(prediction, None, {}, (), None, NOT_MEASURED)

    shared = [corner for corner in prediction.values if corner in row]
    ratios = {corner: _ratio(prediction.values[corner], row[corner]) for corner in shared}
    outside = tuple(corner for corner in shared
                    if not ratio_ok(prediction.values[corner], row[corner], factor))

    agree = greatest = least = None
    if len(shared) >= 2:
        predicted_high, predicted_low = extremes({c: prediction.values[c] for c in shared})
        errors = (stderrs or {}).get(prediction.row, {})
        measured_high, measured_low = extremes({c: row[c] for c in shared},
                                               {c: errors[c] for c in shared if c in errors})
        agree = bool(predicted_high & measured_high) and bool(predicted_low & measured_low)
        greatest = (predicted_high, measured_high)
        least = (predicted_low, measured_low)

    if len(shared) < len(prediction.values):
        status = NOT_MEASURED
    elif outside or agree is False:
        status = MISSES
    else:
        status = AGREES
    return Outcome(prediction, {corner: row[corner] for corner in shared}, ratios,
                   outside, agree, status, greatest, least)


def compare(factor, predictions, measured, stderrs=None) -> list[Outcome]:
    return [_compare_one(factor, prediction, measured, stderrs) for prediction in predictions]


# ----------------------------------------------------------------------
# Pending rows
# ----------------------------------------------------------------------

def load_pending(path) -> dict[str, str]:
    """Reasons of the suggestsar:predict rows, by prediction name."""
    path = Path(path)
    lines = _text(path).splitlines()

    reasons: dict[str, str] = {}
    for number, line in enumerate(lines, start=1):
        text = line.strip()
        if not text or text.startswith("#"):
            continue
        parts = text.split(None, 1)
        if len(parts) < 2:
            raise _fail(f"{path}:{number}", f"{parts[0]} has no reason")
        key, reason = parts
        if not key.startswith(PENDING_PREFIX):
            continue
        name = key[len(PENDING_PREFIX):]
        if not name:
            raise _fail(f"{path}:{number}", "prediction name missing")
        if name in reasons:
            raise _fail(f"{path}:{number}", f"{key} given twice")
        reasons[name] = reason.strip()
    return reasons


# ----------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------

def _corners(corners) -> str:
    return ", ".join(sorted(corners) if isinstance(corners, set) else corners)


def _verdict(outcome: Outcome, factor: float) -> str:
    prediction = outcome.prediction
    if outcome.status == NOT_MEASURED:
        if not prediction.row:
            return "no row measures it"
        if outcome.measured is None:
            return f"row {prediction.row} has no extracted value"
        lacking = [c for c in prediction.values if c not in outcome.measured]
        return f"row {prediction.row} has no extracted value at {_corners(lacking)}"

    if outcome.outside:
        spread = f"outside a factor of {factor:g} at {_corners(outcome.outside)}"
    else:
        spread = f"within a factor of {factor:g}"
    if outcome.extremes_agree is None:
        return f"{spread}, ranking not checked on fewer than two corners"

    (predicted_high, measured_high), (predicted_low, measured_low) = outcome.greatest, outcome.least
    if predicted_high == measured_high and predicted_low == measured_low:
        detail = f"greatest {_corners(measured_high)}, least {_corners(measured_low)} in both"
    else:
        detail = (f"greatest {_corners(predicted_high)} predicted, {_corners(measured_high)} extracted, "
                  f"least {_corners(predicted_low)} predicted, {_corners(measured_low)} extracted")
    word = "agree" if outcome.extremes_agree else "differ"
    return f"{spread}, extremes {word} ({detail})"


def report(factor, outcomes, pending, out=None) -> int:
    out = out or sys.stdout
    width = max(len("prediction"), *(len(o.prediction.name) for o in outcomes))
    print(f"{'prediction':<{width}}  {'corner':<6}  {'predicted':>10}  {'measured':>10}  {'ratio':>6}", file=out)
    for outcome in outcomes:
        for corner, value in outcome.prediction.values.items():
            measured = (outcome.measured or {}).get(corner)
            ratio = outcome.ratios.get(corner)
            mark = "  outside" if corner in outcome.outside else ""
            print(f"{outcome.prediction.name:<{width}}  {corner:<6}  {value:>10.4g}  "
                  f"{'-' if measured is None else format(measured, '.4g'):>10}  "
                  f"{'-' if ratio is None else format(ratio, '.3f'):>6}{mark}", file=out)

    print(file=out)
    failed = False
    for outcome in outcomes:
        name = outcome.prediction.name
        reason = pending.get(name)
        verdict = _verdict(outcome, factor)
        if outcome.status == AGREES:
            lines = [("AGREES", verdict)]
            if reason is not None:
                lines.append(("note", "agrees now, its pending row can go"))
        elif reason is not None:
            lines = [("OPEN", f"{outcome.status}, {verdict} (pending: {reason})")]
        else:
            failed = True
            lines = [(outcome.status.upper(), verdict)]
        for label, text in lines:
            print(f"{name:<{width}}  {label:<12}  {text}", file=out)

    names = {outcome.prediction.name for outcome in outcomes}
    for name in sorted(set(pending) - names):
        print(f"{name:<{width}}  {'note':<12}  pending row {PENDING_PREFIX}{name} names no prediction",
              file=out)
    return 1 if failed else 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python -m suggestsar.characterise.agreement",
        description="Compare predicted figures with the extracted figures of a sign-off run.")
    parser.add_argument("predictions", help="predictions.toml written by suggestsar")
    parser.add_argument("signoff_dir", help="sign-off output holding report.json and spec/values.csv")
    parser.add_argument("--pending", help="pending file listing suggestsar:predict:NAME rows")
    parser.add_argument("--sizes", help="sizes.json of the design, to read the linearity bench's samples")
    arguments = parser.parse_args(argv)

    try:
        factor, predictions = load_predictions(arguments.predictions)
        measured = load_measured(arguments.signoff_dir)
        # a cell with no layout yet is held on its schematic
        schematic = {row: values for row, values in load_measured(arguments.signoff_dir, SCHEMATIC).items()
                     if row not in measured}
        measured.update(schematic)
        if arguments.sizes:
            measured.update(load_spreads(arguments.signoff_dir, load_weights(arguments.sizes)))
        pending = load_pending(arguments.pending) if arguments.pending else {}
        outcomes = compare(factor, predictions, measured, load_stderrs(arguments.signoff_dir))
    except AgreementError as error:
        print(f"agreement: {error}", file=sys.stderr)
        return 2
    status = report(factor, outcomes, pending)
    held = sorted({o.prediction.row for o in outcomes if o.prediction.row in schematic})
    if held:
        print(f"\nheld on the schematic, no extracted figure yet: {', '.join(held)}")
    return status


if __name__ == "__main__":
    sys.exit(main())

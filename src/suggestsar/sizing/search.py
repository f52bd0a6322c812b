# ----------------------------------------------------------------------
# search.py  seeded optuna search over a block, in fixed batches
# ----------------------------------------------------------------------
from __future__ import annotations

import decimal
import math
import pickle
from collections.abc import Callable, Mapping, Sequence
from concurrent.futures import ProcessPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path
from typing import Any

import optuna
from optuna.distributions import FloatDistribution
from optuna.trial import TrialState

FEASIBLE   = "feasible"
INFEASIBLE = "infeasible"
FAILED     = "failed"

FOLDER = "trial_{:04d}"


class SearchError(ValueError):
    pass


# ----------------------------------------------------------------------
# Parameters and outcomes
# ----------------------------------------------------------------------

def _decimal(value: float) -> decimal.Decimal:
    return decimal.Decimal(str(value))


@dataclass(frozen=True)
class Parameter:
    """One searched value: a uniform range, a grid of `step`, or a log range."""
    name: str
    low:  float
    high: float
    step: float | None = None
    log:  bool = False

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise SearchError(f"parameter name {self.name!r}: must be a non-empty string")
        for key in ("low", "high") + (("step",) if self.step is not None else ()):
            value = getattr(self, key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise SearchError(f"parameter {self.name}: {key} = {value!r} is not a finite number")
        if self.low >= self.high:
            raise SearchError(f"parameter {self.name}: low {self.low} must be below high {self.high}")
        if self.log and self.step is not None:
            raise SearchError(f"parameter {self.name}: a log range takes no step")
        if self.log and self.low <= 0:
            raise SearchError(f"parameter {self.name}: a log range needs low > 0, got {self.low}")
        if self.step is not None:
            if self.step <= 0:
                raise SearchError(f"parameter {self.name}: step {self.step} must be positive")

            # Refuse a grid whose top is not on it, because optuna would quietly lower high.
            if (_decimal(self.high) - _decimal(self.low)) % _decimal(self.step) != 0:
                raise SearchError(f"parameter {self.name}: high - low = {self.high} - {self.low} "
                                  f"is not a whole number of steps of {self.step}")

    def distribution(self) -> FloatDistribution:
        return FloatDistribution(self.low, self.high, log=self.log, step=self.step)

    def place(self, value: Any) -> float:
        """A guessed value checked against the range and moved to the nearest grid point."""
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise SearchError(f"guess {self.name} = {value!r} is not a finite number")
        if not self.low <= value <= self.high:
            raise SearchError(f"guess {self.name} = {value!r} is outside [{self.low}, {self.high}]")
        if self.step is None:
            return float(value)
        steps = round((value - self.low) / self.step)
        return float(_decimal(self.low) + steps * _decimal(self.step))


@dataclass(frozen=True)
class Outcome:
    """What evaluate returns: an objective and constraints (met at <= 0), or a cause.

    figures are kept as given, so they must be JSON-ready for the study's record.
    """
    objective:   float | None = None
    constraints: dict[str, float] = field(default_factory=dict)
    cause:       str | None = None
    figures:     dict[str, Any] = field(default_factory=dict)


@dataclass(frozen=True)
class Trial:
    number:      int
    params:      dict[str, float]
    state:       str
    objective:   float | None
    constraints: dict[str, float]
    cause:       str | None
    figures:     dict[str, Any]
    folder:      Path

    def record(self) -> dict:
        return {
            "number":      self.number,
            "folder":      self.folder.name,
            "params":      dict(self.params),
            "state":       self.state,
            "objective":   self.objective,
            "constraints": dict(self.constraints),
            "cause":       self.cause,
            "figures":     dict(self.figures),
        }


@dataclass(frozen=True)
class Study:
    """Every trial in order. best is None when no trial was feasible."""
    trials:       list[Trial]
    seed:         int
    batch:        int
    optuna_study: optuna.Study | None = field(default=None, compare=False, repr=False)

    @property
    def feasible(self) -> list[Trial]:
        return [trial for trial in self.trials if trial.state == FEASIBLE]

    @property
    def best(self) -> Trial | None:
        return _best(self.trials)

    @property
    def found(self) -> bool:
        return self.best is not None

    def record(self) -> dict:
        best = self.best
        return {
            "seed":     self.seed,
            "batch":    self.batch,
            "trials":   len(self.trials),
            "feasible": len(self.feasible),
            "failed":   sum(trial.state == FAILED for trial in self.trials),
            "best":     None if best is None else best.number,
            "history":  [trial.record() for trial in self.trials],
        }


def _best(trials: Sequence[Trial]) -> Trial | None:
    feasible = [trial for trial in trials if trial.state == FEASIBLE]
    if not feasible:
        return None
    return min(feasible, key=lambda trial: (trial.objective, trial.number))


# ----------------------------------------------------------------------
# Evaluation
# ----------------------------------------------------------------------

def _evaluate(evaluate: Callable[[dict, Path], Outcome], params: dict, folder: Path) -> Outcome:
    try:
        outcome = evaluate(params, folder)

        # Pickle here on every worker count, so an outcome that cannot travel back from a
        # worker fails the same way in-process.
        pickle.dumps(outcome)
        return outcome
    except Exception as error:
        return Outcome(cause=f"{type(error).__name__}: {error}")


def _judge(outcome: Any) -> tuple[str, float | None, dict[str, float], str | None]:
    """State, objective, constraints and cause of one outcome."""
    if not isinstance(outcome, Outcome):
        return FAILED, None, {}, f"evaluate returned {type(outcome).__name__}, not an Outcome"
    try:
        constraints = {str(name): float(value) for name, value in dict(outcome.constraints).items()}
        objective = None if outcome.objective is None else float(outcome.objective)
    except (TypeError, ValueError) as error:
        garbled = f"outcome is not numeric: {error}"
        return FAILED, None, {}, garbled if outcome.cause is None else str(outcome.cause)
    if outcome.cause is not None:
        return FAILED, None, constraints, str(outcome.cause)
    if objective is None:
        return FAILED, None, constraints, "evaluate returned no objective and no cause"
    if not math.isfinite(objective):
        return FAILED, None, constraints, f"objective is {objective}"
    for name, value in constraints.items():
        if not math.isfinite(value):
            return FAILED, None, constraints, f"constraint {name} is {value}"
    state = FEASIBLE if all(value <= 0 for value in constraints.values()) else INFEASIBLE
    return state, objective, constraints, None


# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

def _count(name: str, value: Any) -> int:
    if isinstance(value, bool) or not isinstance(value, int) or value < 1:
        raise SearchError(f"{name} = {value!r}: must be a whole number of at least 1")
    return value


def _first(parameters: Sequence[Parameter], guess: Mapping[str, float]) -> dict[str, float]:
    if not isinstance(guess, Mapping):
        raise SearchError(f"guess must map parameter names to values, got {type(guess).__name__}")
    names = [parameter.name for parameter in parameters]
    unknown = sorted(set(guess) - set(names))
    if unknown:
        raise SearchError(f"guess names unknown parameter {', '.join(map(str, unknown))}")
    missing = [name for name in names if name not in guess]
    if missing:
        raise SearchError(f"guess misses parameter {', '.join(missing)}")
    return {parameter.name: parameter.place(guess[parameter.name]) for parameter in parameters}


def search(parameters: Sequence[Parameter],
           evaluate: Callable[[dict, Path], Outcome],
           guess: Mapping[str, float], *,
           trials: int, batch: int, seed: int, workers: int, workdir: Path,
           progress: Callable[[int, float | None], None] | None = None) -> Study:
    """Minimise evaluate's objective over `trials` trials, asked `batch` at a time.

    evaluate(params, folder) runs in one of `workers` processes, so it must be a top-level
    function. progress(trials told, best feasible objective or None) is called after every batch.
    """

    # inputs
    parameters = list(parameters)
    if not parameters:
        raise SearchError("no parameters to search")
    for parameter in parameters:
        if not isinstance(parameter, Parameter):
            raise SearchError(f"{parameter!r} is not a Parameter")
    names = [parameter.name for parameter in parameters]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise SearchError(f"parameter {', '.join(repeated)} given more than once")
    trials = _count("trials", trials)
    batch = _count("batch", batch)
    workers = _count("workers", workers)
    if isinstance(seed, bool) or not isinstance(seed, int) or not 0 <= seed < 2**32:
        raise SearchError(f"seed = {seed!r}: must be a whole number from 0 to 2**32 - 1")
    first = _first(parameters, guess)
    if not callable(evaluate):
        raise SearchError("evaluate is not callable")
    if workers > 1:
        try:
            pickle.dumps(evaluate)
        except Exception as error:
            raise SearchError(f"evaluate cannot be sent to worker processes, so it must be a "
                              f"top-level function ({error})") from None
    if progress is not None and not callable(progress):
        raise SearchError("progress is not callable")
    workdir = Path(workdir)
    if workdir.is_dir() and any(workdir.glob("trial_*")):
        raise SearchError(f"{workdir}: already holds trial folders of another search")

    # study
    optuna.logging.set_verbosity(optuna.logging.WARNING)

    # Constraints go to each trial with set_constraint, which TPE reads on its own, because
    # optuna 5 deprecates the sampler's constraints_func.
    sampler = optuna.samplers.TPESampler(seed=seed)
    study = optuna.create_study(sampler=sampler, direction="minimize")
    study.enqueue_trial(first)
    distributions = {parameter.name: parameter.distribution() for parameter in parameters}

    # batches
    told: list[Trial] = []
    pool = ProcessPoolExecutor(max_workers=workers) if workers > 1 else None
    try:
        while len(told) < trials:

            # Ask the whole batch before telling any of it: TPE then sees the same history
            # whatever the worker count.
            asked = [study.ask(distributions) for _ in range(min(batch, trials - len(told)))]
            jobs = []
            for trial in asked:
                folder = workdir / FOLDER.format(trial.number)
                folder.mkdir(parents=True)
                jobs.append(({name: trial.params[name] for name in names}, folder))

            if pool is None:
                outcomes = [_evaluate(evaluate, params, folder) for params, folder in jobs]
            else:
                futures = [pool.submit(_evaluate, evaluate, params, folder) for params, folder in jobs]
                outcomes = [future.result() for future in futures]

            # tell in trial order
            for trial, (params, folder), outcome in zip(asked, jobs, outcomes):
                state, objective, constraints, cause = _judge(outcome)
                figures = dict(outcome.figures) if isinstance(outcome, Outcome) else {}
                if state == FAILED:
                    trial.set_user_attr("cause", cause)
                    study.tell(trial, state=TrialState.FAIL)
                else:
                    for name, value in constraints.items():
                        trial.set_constraint(name, value)
                    study.tell(trial, objective)
                told.append(Trial(trial.number, params, state, objective, constraints, cause,
                                  figures, folder))

            if progress is not None:
                best = _best(told)
                progress(len(told), None if best is None else best.objective)
    finally:
        if pool is not None:
            pool.shutdown(cancel_futures=True)

    return Study(told, seed, batch, study)

# ----------------------------------------------------------------------
# test_search.py  batched optuna search on an analytic block
# ----------------------------------------------------------------------
import json
import math
import os
from pathlib import Path

import optuna
import pytest

from suggestsar.sizing.search import Outcome, Parameter, SearchError, Study, Trial, search

PARAMETERS = [Parameter("w", 1.0, 10.0, step=0.25), Parameter("l", 0.5, 4.0, log=True)]
GUESS = {"w": 2.0, "l": 1.0}


# ----------------------------------------------------------------------
# Analytic blocks
# ----------------------------------------------------------------------

def rectangle(params, folder):
    """Area w*l with w/l at least 2; wide devices raise, long ones fail to simulate."""
    w, l = params["w"], params["l"]
    (folder / "visit.json").write_text(json.dumps({"pid": os.getpid(), "folder": str(folder)}))
    if w > 8.0:
        raise RuntimeError("deck did not converge")
    if l > 3.0:
        return Outcome(cause="ngspice: timestep too small", figures={"l": l})
    return Outcome(objective=w * l, constraints={"ratio": 2.0 - w / l}, figures={"ratio": w / l})


def margin(params, folder):
    """Objective w, one constraint l - 1 taken from the guess as given."""
    return Outcome(objective=params["w"], constraints={"margin": params["l"] - 1.0})


def narrow(params, folder):
    """Never feasible: w/l must reach 100."""
    w, l = params["w"], params["l"]
    return Outcome(objective=w * l, constraints={"ratio": 100.0 - w / l})


def flat(params, folder):
    return Outcome(objective=1.0)


def garbled(params, folder):
    if params["w"] < 2.0:
        return Outcome(objective=float("nan"))
    if params["w"] < 3.0:
        return Outcome(objective=1.0, constraints={"ratio": float("nan")})
    if params["w"] < 4.0:
        return Outcome(objective=None)
    if params["w"] < 5.0:
        return {"objective": 1.0}
    if params["w"] < 6.0:
        return Outcome(objective=1.0, constraints=[0.5])
    if params["w"] < 7.0:
        return Outcome(objective="small")
    return Outcome(objective=1.0, figures={"handle": lambda: None})


def run(tmp_path, name="run", evaluate=rectangle, guess=GUESS, **options):
    settings = {"trials": 20, "batch": 6, "seed": 1, "workers": 1} | options
    return search(PARAMETERS, evaluate, guess, workdir=tmp_path / name, **settings)


# ----------------------------------------------------------------------
# Determinism and order
# ----------------------------------------------------------------------

def test_same_record_on_1_2_and_8_workers(tmp_path):
    records = [run(tmp_path, f"workers_{workers}", workers=workers).record() for workers in (1, 2, 8)]
    assert records[0] == records[1] == records[2]

    # every kind of trial is present, so the comparison covers all of them
    states = {trial["state"] for trial in records[0]["history"]}
    causes = {trial["cause"] for trial in records[0]["history"]}
    assert states == {"feasible", "infeasible", "failed"}
    assert {"RuntimeError: deck did not converge", "ngspice: timestep too small"} <= causes
    json.dumps(records[0])


def test_workers_run_in_own_processes_and_folders(tmp_path):
    study = run(tmp_path, workers=2, trials=8, batch=4)
    folders = [trial.folder for trial in study.trials]
    assert len(set(folders)) == 8
    for trial in study.trials:
        assert trial.folder == tmp_path / "run" / f"trial_{trial.number:04d}"
        visit = json.loads((trial.folder / "visit.json").read_text())
        assert visit["folder"] == str(trial.folder)
        assert visit["pid"] != os.getpid()


def test_workdir_with_trials_refused(tmp_path):
    run(tmp_path, trials=2)
    with pytest.raises(SearchError, match="already holds trial folders"):
        run(tmp_path, trials=2)


def test_batches_asked_before_told(tmp_path, monkeypatch):
    calls = []
    ask, tell = optuna.Study.ask, optuna.Study.tell

    def asking(self, *args, **kwargs):
        trial = ask(self, *args, **kwargs)
        calls.append(("ask", trial.number))
        return trial

    def telling(self, trial, *args, **kwargs):
        calls.append(("tell", trial.number))
        return tell(self, trial, *args, **kwargs)

    monkeypatch.setattr(optuna.Study, "ask", asking)
    monkeypatch.setattr(optuna.Study, "tell", telling)
    study = run(tmp_path, trials=20, batch=6, workers=2)

    expected = []
    for numbers in (range(0, 6), range(6, 12), range(12, 18), range(18, 20)):
        expected += [("ask", n) for n in numbers] + [("tell", n) for n in numbers]
    assert calls == expected
    assert [trial.number for trial in study.trials] == list(range(20))
    assert len(study.optuna_study.trials) == 20


def test_batch_larger_than_trials(tmp_path):
    counts = []
    study = run(tmp_path, trials=3, batch=8, progress=lambda done, best: counts.append(done))
    assert len(study.trials) == 3
    assert counts == [3]


def test_first_trial_is_guess(tmp_path):
    study = run(tmp_path, guess={"w": 3.0, "l": 0.75})
    assert study.trials[0].params == {"w": 3.0, "l": 0.75}
    assert study.trials[0].objective == pytest.approx(2.25, rel=1e-12)


@pytest.mark.parametrize("given, placed", [(2.6, 2.5), (2.65, 2.75), (1.0, 1.0), (10.0, 10.0)])
def test_guess_placed_on_grid(tmp_path, given, placed):
    study = run(tmp_path, guess={"w": given, "l": 1.0}, trials=1)
    assert study.trials[0].params["w"] == placed


def test_other_seed_other_trials(tmp_path):
    one = run(tmp_path, "one", seed=1)
    two = run(tmp_path, "two", seed=2)
    assert one.trials[0].params == two.trials[0].params
    assert [t.params for t in one.trials[1:]] != [t.params for t in two.trials[1:]]
    assert all(a.params != b.params for a, b in zip(one.trials[1:], two.trials[1:]))


# ----------------------------------------------------------------------
# Feasible, infeasible and failed trials
# ----------------------------------------------------------------------

def test_infeasible_kept_with_constraints(tmp_path):
    study = run(tmp_path)
    infeasible = [trial for trial in study.trials if trial.state == "infeasible"]
    assert infeasible
    for trial in infeasible:
        w, l = trial.params["w"], trial.params["l"]
        assert trial.constraints["ratio"] == pytest.approx(2.0 - w / l, rel=1e-12)
        assert trial.constraints["ratio"] > 0
        assert trial.objective == pytest.approx(w * l, rel=1e-12)
        told = study.optuna_study.trials[trial.number]
        assert told.state == optuna.trial.TrialState.COMPLETE
        assert told.constraints == {"ratio": trial.constraints["ratio"]}


@pytest.mark.parametrize("l, state", [(1.0, "feasible"), (math.nextafter(1.0, 2.0), "infeasible"),
                                      (math.nextafter(1.0, 0.0), "feasible")])
def test_constraint_met_at_zero(tmp_path, l, state):
    study = run(tmp_path, evaluate=margin, guess={"w": 2.0, "l": l}, trials=1)
    assert study.trials[0].state == state
    assert study.trials[0].constraints["margin"] == l - 1.0


def test_failed_outcome_kept_with_cause(tmp_path):
    study = run(tmp_path, guess={"w": 2.0, "l": 3.5}, trials=1)
    trial = study.trials[0]
    assert (trial.state, trial.objective) == ("failed", None)
    assert trial.cause == "ngspice: timestep too small"
    assert trial.figures == {"l": 3.5}
    told = study.optuna_study.trials[0]
    assert told.state == optuna.trial.TrialState.FAIL
    assert told.user_attrs["cause"] == "ngspice: timestep too small"


@pytest.mark.parametrize("workers", [1, 2])
def test_exception_is_failed_trial(tmp_path, workers):
    study = run(tmp_path, guess={"w": 9.0, "l": 1.0}, trials=2, batch=2, workers=workers)
    trial = study.trials[0]
    assert (trial.state, trial.objective) == ("failed", None)
    assert trial.cause == "RuntimeError: deck did not converge"
    assert study.optuna_study.trials[0].user_attrs["cause"] == trial.cause
    assert len(study.trials) == 2


@pytest.mark.parametrize("w, cause", [
    (1.5, "objective is nan"),
    (2.5, "constraint ratio is nan"),
    (3.5, "evaluate returned no objective and no cause"),
    (4.5, "evaluate returned dict, not an Outcome"),
    (5.5, "outcome is not numeric"),
    (6.5, "outcome is not numeric: could not convert string to float: 'small'"),
    (7.5, "pickle"),
])
def test_garbled_outcome_is_failed_trial(tmp_path, w, cause):
    study = run(tmp_path, evaluate=garbled, guess={"w": w, "l": 1.0}, trials=1)
    assert study.trials[0].state == "failed"
    assert cause in study.trials[0].cause


def test_no_feasible_trial_reported(tmp_path):
    counts = []
    study = run(tmp_path, evaluate=narrow, trials=8, batch=4,
                progress=lambda done, best: counts.append((done, best)))
    assert not study.found
    assert study.best is None
    assert study.record()["best"] is None
    assert study.record()["feasible"] == 0
    assert len(study.trials) == 8
    assert counts == [(4, None), (8, None)]


# ----------------------------------------------------------------------
# Best trial and progress
# ----------------------------------------------------------------------

def trial(number, objective, state="feasible"):
    return Trial(number, {"w": 1.0}, state, objective, {}, None, {}, Path(f"trial_{number:04d}"))


@pytest.mark.parametrize("trials, best", [
    ([trial(0, 2.0), trial(1, 1.0)], 1),
    ([trial(0, 1.0), trial(1, 2.0)], 0),
    ([trial(0, 1.0), trial(1, 1.0)], 0),
    ([trial(1, 1.0), trial(0, 1.0)], 0),
    ([trial(0, 0.5, "infeasible"), trial(1, 1.0)], 1),
    ([trial(0, None, "failed"), trial(1, 1.0)], 1),
    ([trial(0, 1.0), trial(1, math.nextafter(1.0, 0.0))], 1),
])
def test_best_is_least_feasible(trials, best):
    assert Study(trials, seed=1, batch=2).best.number == best


def test_tie_goes_to_lower_number(tmp_path):
    study = run(tmp_path, evaluate=flat, trials=6, batch=3)
    assert study.best.number == 0


def test_progress_once_per_batch(tmp_path):
    calls = []
    study = run(tmp_path, trials=20, batch=6, progress=lambda done, best: calls.append((done, best)))
    assert [done for done, _ in calls] == [6, 12, 18, 20]
    for done, best in calls:
        feasible = [t.objective for t in study.trials[:done] if t.state == "feasible"]
        assert best == (min(feasible) if feasible else None)
    assert calls[-1][1] == study.best.objective
    assert study.best.objective == min(t.objective for t in study.feasible)


def test_optuna_logging_silenced(tmp_path, capfd):
    optuna.logging.set_verbosity(optuna.logging.INFO)
    run(tmp_path, trials=4, batch=2)
    assert optuna.logging.get_verbosity() == optuna.logging.WARNING
    assert capfd.readouterr().err == ""


# ----------------------------------------------------------------------
# Garbled inputs
# ----------------------------------------------------------------------

@pytest.mark.parametrize("options, message", [
    ({"trials": 0}, r"trials = 0: must be a whole number of at least 1"),
    ({"batch": 0}, r"batch = 0: must be a whole number of at least 1"),
    ({"workers": 0}, r"workers = 0: must be a whole number of at least 1"),
    ({"trials": 2.0}, r"trials = 2.0: must be a whole number"),
    ({"workers": True}, r"workers = True: must be a whole number"),
    ({"seed": -1}, r"seed = -1: must be a whole number from 0"),
    ({"guess": {"w": 2.0}}, r"guess misses parameter l"),
    ({"guess": {"w": 2.0, "l": 1.0, "m": 1}}, r"guess names unknown parameter m"),
    ({"guess": {"w": math.nextafter(10.0, 11.0), "l": 1.0}},
     r"guess w = 10.000000000000002 is outside \[1.0, 10.0\]"),
    ({"guess": {"w": math.nextafter(1.0, 0.0), "l": 1.0}}, r"guess w = 0.9999999999999999 is outside"),
    ({"guess": {"w": 2.0, "l": math.nextafter(4.0, 5.0)}}, r"guess l = 4.000000000000001 is outside"),
    ({"guess": {"w": "2", "l": 1.0}}, r"guess w = '2' is not a finite number"),
    ({"guess": [2.0, 1.0]}, r"guess must map parameter names to values"),
    ({"evaluate": lambda params, folder: Outcome(1.0), "workers": 2}, r"must be a top-level function"),
    ({"progress": 3}, r"progress is not callable"),
])
def test_garbled_inputs_refused(tmp_path, options, message):
    with pytest.raises(SearchError, match=message):
        run(tmp_path, **options)
    assert not (tmp_path / "run").exists()


@pytest.mark.parametrize("arguments, message", [
    (("w", 1.0, 1.0), r"parameter w: low 1.0 must be below high 1.0"),
    (("w", 2.0, 1.0), r"parameter w: low 2.0 must be below high 1.0"),
    (("w", 1.0, 2.0, 0.3), r"high - low = 2.0 - 1.0 is not a whole number of steps of 0.3"),
    (("w", 1.0, 2.0, 0.0), r"step 0.0 must be positive"),
    (("w", 1.0, 2.0, 0.5, True), r"a log range takes no step"),
    (("w", 0.0, 2.0, None, True), r"a log range needs low > 0"),
    (("w", 1.0, math.inf), r"high = inf is not a finite number"),
    (("", 1.0, 2.0), r"must be a non-empty string"),
])
def test_garbled_parameter_refused(arguments, message):
    with pytest.raises(SearchError, match=message):
        Parameter(*arguments)


def test_parameter_limits_accepted():
    assert Parameter("w", 1.0, 2.0, 0.1).distribution().high == 2.0
    assert Parameter("w", math.nextafter(1.0, 0.0), 1.0).low < 1.0


def test_repeated_or_missing_parameters_refused(tmp_path):
    with pytest.raises(SearchError, match="parameter w given more than once"):
        search([PARAMETERS[0], PARAMETERS[0]], rectangle, {"w": 2.0}, trials=1, batch=1, seed=1,
               workers=1, workdir=tmp_path / "run")
    with pytest.raises(SearchError, match="no parameters to search"):
        search([], rectangle, {}, trials=1, batch=1, seed=1, workers=1, workdir=tmp_path / "run")

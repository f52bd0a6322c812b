# ----------------------------------------------------------------------
# test_bootsw.py  sar8_bootsw sizing on the sampling bench
# ----------------------------------------------------------------------
import copy
import json
import math
import os
import re
import shutil
import subprocess
import time
import tomllib
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from suggestsar.characterise import sampling
from suggestsar.netlist import render
from suggestsar.sizing import bootsw, parasitic, search

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "bootsw"
SIZES = json.loads((CASES / "sizes.json").read_text())
CDAC  = CASES / "sar8_cdac.spice"
SIDE  = SIZES["sar8_cdac"]["unit"]["side_um"]

PARAMS = {"main_w_um": 1.0, "input_w_um": 0.5, "charge_w_um": 0.4, "top_w_um": 0.6, "boot_units": 5}


@pytest.fixture
def sizes():
    return copy.deepcopy(SIZES)


def scaled(sizes, key, factor):
    """A copy of sizes with one entry of every budget corner scaled."""
    found = copy.deepcopy(sizes)
    for corner in found["sampling"]["corners"].values():
        corner[key] *= factor
    return found


class Table:
    """A device table of constant values, recording every look-up."""

    def __init__(self, values, step=0.02):
        self.values = values
        self.vds = np.array([0.0, step, 2 * step])
        self.calls = []

    def at(self, name, vgs, vds):
        self.calls.append((name, vgs, vds))
        return self.values[name]


def tables(monkeypatch, by_corner):
    """device_table replaced by one Table a corner."""
    made = {name: Table(values) for name, values in by_corner.items()}
    monkeypatch.setattr(parasitic, "device_table", lambda kind, length, corner: made[corner.name])
    return made

# ----------------------------------------------------------------------
# Devices and area
# ----------------------------------------------------------------------


def test_devices_place_the_searched_widths_and_keep_the_defaults():
    defaults = copy.deepcopy(render.BOOTSW_DEFAULTS)
    params = {"main_w_um": 1.23456, "input_w_um": 0.5004, "charge_w_um": 0.15, "top_w_um": 1.9996,
              "boot_units": 6.8}
    found = bootsw.devices(params, 1.5)

    assert set(found) == set(render.BOOTSW_ROLES) | {"boot"}
    assert [found[r]["w_um"] for r in ("main", "input", "charge", "top")] == [1.235, 0.5, 0.15, 2.0]
    for role in set(render.BOOTSW_ROLES) - {"main", "input", "charge", "top"}:
        assert found[role] == render.BOOTSW_DEFAULTS[role]
    for role in ("main", "input", "charge", "top"):
        assert {k: v for k, v in found[role].items() if k != "w_um"} == {"l_um": 0.13, "ng": 1}
    assert found["boot"] == {"units": 7, "side_um": 1.5}
    assert type(found["boot"]["units"]) is int
    assert render.BOOTSW_DEFAULTS == defaults


def test_devices_refuse_a_missing_width():
    params = {k: v for k, v in PARAMS.items() if k != "top_w_um"}
    with pytest.raises(KeyError, match="top_w_um"):
        bootsw.devices(params, SIDE)


def test_area_by_hand():
    found = {"main": {"w_um": 2.0, "l_um": 0.5, "ng": 3},
             "input": {"w_um": 1.0, "l_um": 0.13},
             "boot": {"units": 4, "side_um": 1.5}}
    assert bootsw.area_um2(found) == pytest.approx(2.0 * 0.5 * 3 + 1.0 * 0.13 + 4 * 1.5 ** 2, rel=1e-12)


def test_area_of_searched_devices_by_hand():
    # defaults of the seven roles that are not searched: 3.6 um of 0.13 um gates
    gates = (1.0 + 0.5 + 0.4 + 0.6 + 3.6) * 0.13
    assert bootsw.area_um2(bootsw.devices(PARAMS, SIDE)) == pytest.approx(gates + 5 * SIDE ** 2, rel=1e-12)

# ----------------------------------------------------------------------
# Parameters and guess
# ----------------------------------------------------------------------


def test_parameters_as_stated():
    found = [(p.name, p.low, p.high, p.step, p.log) for p in bootsw.parameters()]
    assert found == [("main_w_um",   0.15, 4.0, 0.01, False),
                     ("input_w_um",  0.15, 2.0, 0.01, False),
                     ("charge_w_um", 0.15, 2.0, 0.01, False),
                     ("top_w_um",    0.15, 2.0, 0.01, False),
                     ("boot_units",  2,    24,  1,    False)]


@pytest.mark.parametrize("factor", [1.0, 0.5, 0.125])
def test_guess_within_range_and_on_grid(sizes, factor):
    start = bootsw.guess(scaled(sizes, "switch_kohm", factor))
    assert list(start) == [p.name for p in bootsw.parameters()]
    for parameter in bootsw.parameters():
        assert parameter.low <= start[parameter.name] <= parameter.high
        assert start[parameter.name] == pytest.approx(parameter.place(start[parameter.name]), abs=1e-12)


@pytest.mark.parametrize("first, second", [(1.0, 0.5), (0.5, 1.0)])
def test_guess_widens_the_main_switch_for_a_lower_resistance(sizes, first, second):
    main = [bootsw.guess(scaled(sizes, "switch_kohm", factor))["main_w_um"] for factor in (first, second)]
    assert main[0] != main[1]
    assert (main[0] > main[1]) == (first < second)


def test_guess_adds_boot_units_for_wider_driven_devices(sizes):
    narrow = bootsw.guess(sizes)
    wide = bootsw.guess(scaled(sizes, "switch_kohm", 0.125))
    assert wide["main_w_um"] > narrow["main_w_um"]
    assert wide["boot_units"] > narrow["boot_units"]


def guessed_by_hand(sizes, by_corner, main):
    """Boot units for a main width of main at every search corner."""
    widths = {**{r: s["w_um"] for r, s in render.BOOTSW_DEFAULTS.items() if r != "boot"}, "main": main}
    driven = max((v["cgg"] * (widths["main"] + widths["input"] + widths["charge"])
                  + v["cjd"] * (2 * widths["top"] + widths["guard"] + widths["charge"])) * 1e15
                 for v in by_corner.values())
    unit_ff = min(sizes["sar8_cdac"]["corners"][c]["unit_ff"] for c in ("tt", "ss", "ff"))
    return min(max(math.ceil(0.9 / 0.1 * driven / unit_ff), 2), 24)


# ids of 1e-5 A at the first 20 mV step is a 0.25 mS/um conductance after the body derating
@pytest.mark.parametrize("widest", ["tt", "ff"])
def test_guess_by_hand(sizes, monkeypatch, widest):
    by_corner = {c: {"ids": 1e-5, "cgg": 1.0e-15, "cjd": 0.5e-15} for c in ("tt", "ss", "ff")}
    by_corner[widest]["ids"] = 1e-6
    tables(monkeypatch, by_corner)
    main = max(max(1 / (sizes["sampling"]["corners"][c]["switch_kohm"] * 1e3 * 0.5 * v["ids"] / 0.02)
                   for c, v in by_corner.items()), 0.15)
    start = bootsw.guess(sizes)
    assert start["main_w_um"] == pytest.approx(round(main, 2), abs=1e-12)
    assert start["main_w_um"] == pytest.approx({"tt": 2.07, "ff": 1.88}[widest], abs=1e-12)
    assert start["boot_units"] == guessed_by_hand(sizes, by_corner, main)
    assert {k: start[k] for k in ("input_w_um", "charge_w_um", "top_w_um")} == \
        {"input_w_um": 0.5, "charge_w_um": 0.5, "top_w_um": 0.5}


@pytest.mark.parametrize("ids, cgg, main, units", [
    (1.0,  0.0,    0.15, 2),
    (1e-9, 1e-12,  4.0,  24),
])
def test_guess_held_inside_its_ranges(sizes, monkeypatch, ids, cgg, main, units):
    tables(monkeypatch, {c: {"ids": ids, "cgg": cgg, "cjd": 0.0} for c in ("tt", "ss", "ff")})
    start = bootsw.guess(sizes)
    assert (start["main_w_um"], start["boot_units"]) == (main, units)


def test_guess_counts_the_final_main_width_at_every_corner(sizes, monkeypatch):
    by_corner = {"tt": {"ids": 1e-5, "cgg": 1.2e-15, "cjd": 0.5e-15},
                 "ss": {"ids": 1e-5, "cgg": 0.5e-15, "cjd": 0.5e-15},
                 "ff": {"ids": 1e-6, "cgg": 0.5e-15, "cjd": 0.5e-15}}
    tables(monkeypatch, by_corner)
    main = 1 / (sizes["sampling"]["corners"]["ff"]["switch_kohm"] * 1e3 * 0.5 * 1e-6 / 0.02)
    assert guessed_by_hand(sizes, by_corner, main) == 21
    assert bootsw.guess(sizes)["boot_units"] == 21

# ----------------------------------------------------------------------
# Budget corners
# ----------------------------------------------------------------------


@pytest.mark.parametrize("name, twin", [("tt", "tt"), ("ss", "ss"), ("ff", "ff"),
                                        ("ss_cold", "ff"), ("ff_hot", "ss")])
def test_budget_corner_of_a_corner_and_a_crossing(name, twin):
    assert bootsw.budget_corner(SIZES, name) == twin


@pytest.mark.parametrize("dropped, crossing, cap", [("ff", "ss_cold", "bcs"), ("ss", "ff_hot", "wcs")])
def test_crossing_without_its_capacitor_corner_refused(sizes, dropped, crossing, cap):
    del sizes["sampling"]["corners"][dropped]
    with pytest.raises(bootsw.BootswError, match=f"^{crossing}: no corner of the budget has cap {cap}$"):
        bootsw.budget_corner(sizes, crossing)
    with pytest.raises(bootsw.BootswError, match=crossing):
        bootsw.limits_at(sizes, crossing)


def test_unknown_corner_refused_by_name():
    with pytest.raises((bootsw.BootswError, sampling.SamplingError), match="nowhere"):
        bootsw.budget_corner(SIZES, "nowhere")


@pytest.mark.parametrize("name", ["tt", "ss", "ff"])
def test_limits_at_a_corner_are_its_own(name):
    assert bootsw.limits_at(SIZES, name) == sampling.limits(SIZES, name)


COLD = 'name    = "ss_cold"\nprocess = "ss"\nvdd     = 1.08\ntemp    = -40\nres     = "bcs"'


def changed_spec(sizes, tmp_path, cold):
    """sizes on a copy of the specification whose ss_cold crossing reads cold."""
    text = (ROOT / "specs" / "hub_8b.toml").read_text()
    assert COLD in text
    (tmp_path / "spec.toml").write_text(text.replace(COLD, cold))
    sizes["spec"] = str(tmp_path / "spec.toml")
    return sizes


def test_budget_corner_follows_the_capacitor_corner_not_the_resistor(sizes, tmp_path):
    changed_spec(sizes, tmp_path, COLD.replace('res     = "bcs"', 'res     = "wcs"'))
    assert bootsw.budget_corner(sizes, "ss_cold") == "ff"


def test_limits_at_a_crossing_scale_with_its_supply(sizes, tmp_path):
    changed_spec(sizes, tmp_path, COLD.replace("1.08", "1.0"))

    found = bootsw.limits_at(sizes, "ss_cold")
    twin = sampling.limits(sizes, "ff")
    units = sizes["conversion"]["levels"] + sizes["conversion"]["c_p_units"]
    assert (found.corner, found.vdd) == ("ss_cold", 1.0)
    assert found.lsb_v == pytest.approx(1.0 / units, rel=1e-12)
    assert found.common_mode_v == pytest.approx(tuple(sizes["conversion"]["common_modes_rel"]), rel=1e-12)
    assert found.ron_max_kohm == sizes["sampling"]["corners"]["ff"]["switch_kohm"]
    assert (found.step_error_lsb, found.sampling_sndr_db, found.stress_v, found.gate_bulk_v) == \
        (twin.step_error_lsb, twin.sampling_sndr_db, twin.stress_v, twin.gate_bulk_v)

# ----------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------

HELD   = {"ron_max_kohm": -1.0, "stress_v": -0.2}
CORNER = {"tt": HELD, "ss": HELD, "ff": HELD}


def measured(monkeypatch, by_corner):
    """measure_at replaced by a table of constraints a corner; the crossings always hold."""
    calls = []

    def measure_at(found, context, folder, names):
        calls.append(tuple(names))
        constraints = {f"{n}.{k}": v for n in names for k, v in by_corner.get(n, HELD).items()}
        return {n: {"corner": n} for n in names}, constraints

    monkeypatch.setattr(bootsw, "measure_at", measure_at)
    return calls


def context():
    return bootsw.Context(SIZES, str(CDAC), "tests")


@pytest.mark.parametrize("edge", [0.0, -1.0])
def test_trial_that_holds_is_measured_at_the_crossings(monkeypatch, tmp_path, edge):
    calls = measured(monkeypatch, {**CORNER, "ss": {"ron_max_kohm": edge, "stress_v": -0.5}})
    outcome = bootsw.evaluate(context(), PARAMS, tmp_path)

    assert calls == [("tt", "ss", "ff"), ("ss_cold", "ff_hot")]
    names = ("tt", "ss", "ff", "ss_cold", "ff_hot")
    assert set(outcome.constraints) == {f"{n}.{k}" for n in names for k in HELD}
    assert outcome.constraints["ss_cold.ron_max_kohm"] == HELD["ron_max_kohm"]
    assert list(outcome.figures) == list(names)
    assert outcome.cause is None
    assert outcome.objective == pytest.approx(bootsw.area_um2(bootsw.devices(PARAMS, SIDE)), rel=1e-12)
    assert outcome.objective == pytest.approx(0.793 + 5 * SIDE ** 2, rel=1e-12)


@pytest.mark.parametrize("at_ss, at_ff, worst", [
    (0.3, 0.2, 0.3),
    (0.2, 0.3, 0.3),
    (math.nextafter(0.0, 1.0), -1.0, math.nextafter(0.0, 1.0)),
])
def test_trial_that_misses_repeats_its_worst_at_the_crossings(monkeypatch, tmp_path, at_ss, at_ff, worst):
    calls = measured(monkeypatch, {"tt": HELD, "ss": {"ron_max_kohm": at_ss, "stress_v": -1.0},
                                   "ff": {"ron_max_kohm": -1.0, "stress_v": at_ff}})
    outcome = bootsw.evaluate(context(), PARAMS, tmp_path)

    assert calls == [("tt", "ss", "ff")]
    crossing = {k: v for k, v in outcome.constraints.items() if k.startswith(("ss_cold.", "ff_hot."))}
    assert crossing == {f"{n}.{k}": worst for n in ("ss_cold", "ff_hot") for k in HELD}
    assert (outcome.constraints["ss.ron_max_kohm"], outcome.constraints["ff.stress_v"]) == (at_ss, at_ff)
    assert list(outcome.figures) == ["tt", "ss", "ff"]
    assert outcome.objective == pytest.approx(bootsw.area_um2(bootsw.devices(PARAMS, SIDE)), rel=1e-12)


@pytest.mark.parametrize("error", [sampling.SamplingError("ss: ngspice failed, see sampling.out"),
                                   bootsw.BootswError("ss: ngspice failed, see sampling.out"),
                                   FileNotFoundError("ss: ngspice failed, see sampling.out")])
@pytest.mark.parametrize("failing", [("tt", "ss", "ff"), ("ss_cold", "ff_hot")])
def test_simulation_error_is_an_outcome_with_its_cause(monkeypatch, tmp_path, error, failing):
    def measure_at(found, context, folder, names):
        if tuple(names) == failing:
            raise error
        return {n: {} for n in names}, {f"{n}.ron_max_kohm": -1.0 for n in names}

    monkeypatch.setattr(bootsw, "measure_at", measure_at)
    outcome = bootsw.evaluate(context(), PARAMS, tmp_path)
    assert outcome.cause == "ss: ngspice failed, see sampling.out"
    assert (outcome.objective, outcome.constraints, outcome.figures) == (None, {}, {})

# ----------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------

VALUES = {"ids": 2e-6, "cgg": 1.5e-15, "cjd": 0.8e-15}
SWITCH = {"main_w_um": 1.0, "input_w_um": 0.6, "charge_w_um": 0.4, "top_w_um": 0.7, "boot_units": 8}


def test_predict_boost_and_resistance_by_hand(sizes, monkeypatch):
    made = tables(monkeypatch, {c: VALUES for c in ("tt", "ss", "ff")})
    found = bootsw.devices(SWITCH, SIDE)
    figures = bootsw.predict(sizes, found)

    driven_ff = (1.5e-15 * (1.0 + 0.6 + 0.4) + 0.8e-15 * (2 * 0.7 + 0.5 + 0.4)) * 1e15
    assert driven_ff == pytest.approx(4.84, rel=1e-12)
    for name in ("tt", "ss", "ff"):
        vdd = sampling.spec_of(sizes).corner_named(name).vdd
        boot_ff = 8 * sizes["sar8_cdac"]["corners"][name]["unit_ff"]
        boost = vdd * boot_ff / (boot_ff + driven_ff)
        assert figures["boost_vgs"][name] == pytest.approx(boost, rel=1e-12)
        assert figures["switch_ron"][name] == pytest.approx(1e-3 / (0.5 * 2e-6 / 0.02 * 1.0), rel=1e-12)
        assert ("ids", pytest.approx(boost, rel=1e-12), pytest.approx(0.02, rel=1e-12)) in made[name].calls
    assert figures["switch_ron"]["tt"] == pytest.approx(20.0, rel=1e-12)


@pytest.mark.parametrize("first, second", [(10.0, 20.0), (20.0, 10.0)])
def test_predict_sndr_rises_as_the_drivers_settle_faster(sizes, monkeypatch, first, second):
    tables(monkeypatch, {c: VALUES for c in ("tt", "ss", "ff")})
    found = bootsw.devices(SWITCH, SIDE)
    sndr = []
    for tau in (first, second):
        changed = copy.deepcopy(sizes)
        for corner in changed["sampling"]["corners"].values():
            corner["drivers_tau_ns"] = tau
        sndr.append(bootsw.predict(changed, found)["sampling_sndr"])

    for name in ("tt", "ss", "ff"):
        assert math.isfinite(sndr[0][name]) and math.isfinite(sndr[1][name])
        assert sndr[0][name] != sndr[1][name]
        assert (sndr[0][name] > sndr[1][name]) == (first < second)

# ----------------------------------------------------------------------
# Search
# ----------------------------------------------------------------------

SEARCH = SimpleNamespace(search=SimpleNamespace(trials=6, batch=3, seed=1),
                         crossing=["ss_cold", "ff_hot"])


def area(context, params):
    return bootsw.area_um2(bootsw.devices(params, context.sizes["sar8_cdac"]["unit"]["side_um"]))


def evaluate_wide_enough(context, params, folder):
    """Met with a main switch of 1 um and four boot units."""
    return search.Outcome(objective=area(context, params),
                          constraints={"tt.ron_max_kohm": 1.0 - params["main_w_um"],
                                       "tt.boost": 4.0 - params["boot_units"]},
                          figures={"tt": {"main_w_um": params["main_w_um"]}})


def evaluate_never_met(context, params, folder):
    """Never met: the larger miss is the main switch's on some trials and the boot's on others."""
    return search.Outcome(objective=area(context, params),
                          constraints={"tt.ron_max_kohm": 4.5 - params["main_w_um"],
                                       "tt.boost": params["boot_units"] / 10},
                          figures={"tt": {"main_w_um": params["main_w_um"]}})


def evaluate_never_met_or_failed(context, params, folder):
    """As evaluate_never_met, but the nearest trial of it fails to simulate."""
    if 2.5 < params["main_w_um"] < 3.0:
        return search.Outcome(cause="ngspice failed, see sampling.out")
    return evaluate_never_met(context, params, folder)


def evaluate_failed(context, params, folder):
    return search.Outcome(cause="ngspice failed, see sampling.out")


def sized(monkeypatch, tmp_path, evaluate):
    monkeypatch.setattr(bootsw, "evaluate", evaluate)
    return bootsw.size(SIZES, CDAC, SEARCH, tmp_path, "tests", workers=1)


def test_size_chooses_the_least_area_that_holds(monkeypatch, tmp_path):
    entry, record = sized(monkeypatch, tmp_path, evaluate_wide_enough)
    history = record["history"]
    feasible = [t for t in history if t["state"] == search.FEASIBLE]
    least = min(feasible, key=lambda t: t["objective"])

    # the least area of all is a trial that misses, so the choice is not the least area alone
    smallest = min(history, key=lambda t: t["objective"])
    assert smallest["state"] == search.INFEASIBLE
    assert len(feasible) == 3
    assert entry["search"]["chosen_trial"] == least["number"] == record["best"] == 1
    assert entry["met"] is True
    assert entry["area_um2"] == pytest.approx(round(least["objective"], 4), abs=1e-12)
    assert entry["devices"]["main"]["w_um"] == least["params"]["main_w_um"]
    assert entry["boot"] == {"units": int(least["params"]["boot_units"]), "side_um": SIDE}
    assert entry["search"] | {"guess": None} == {"trials": 6, "batch": 3, "seed": 1, "feasible": 3,
                                                 "failed": 0, "chosen_trial": 1, "guess": None}
    assert entry["search"]["guess"] == bootsw.guess(SIZES)
    assert history[0]["params"] == pytest.approx(bootsw.guess(SIZES), abs=1e-12)
    assert entry["figures"] == least["figures"]
    assert entry["runs"] == 6


def test_size_keeps_the_nearest_trial_when_none_holds(monkeypatch, tmp_path):
    entry, record = sized(monkeypatch, tmp_path, evaluate_never_met)
    history = record["history"]
    assert all(t["state"] == search.INFEASIBLE for t in history)
    nearest = min(history, key=lambda t: max(t["constraints"].values()))

    # neither constraint alone, nor the area, picks the nearest trial
    assert min(history, key=lambda t: t["objective"])["number"] != nearest["number"]
    assert min(history, key=lambda t: t["constraints"]["tt.ron_max_kohm"])["number"] != nearest["number"]
    assert min(history, key=lambda t: t["constraints"]["tt.boost"])["number"] != nearest["number"]
    assert entry["search"]["chosen_trial"] == nearest["number"] == 4
    assert entry["met"] is False
    assert record["best"] is None
    assert (entry["search"]["feasible"], entry["search"]["failed"]) == (0, 0)
    assert entry["constraints"] == {k: round(v, 6) for k, v in nearest["constraints"].items()}
    assert entry["devices"]["main"]["w_um"] == nearest["params"]["main_w_um"]


def test_size_passes_over_a_failed_trial_for_the_nearest(monkeypatch, tmp_path):
    entry, record = sized(monkeypatch, tmp_path, evaluate_never_met_or_failed)
    history = record["history"]
    assert [t["number"] for t in history if t["state"] == search.FAILED] == [4]
    told = [t for t in history if t["state"] != search.FAILED]
    nearest = min(told, key=lambda t: max(t["constraints"].values()))
    assert entry["search"]["chosen_trial"] == nearest["number"] == 5
    assert (entry["met"], entry["search"]["failed"]) == (False, 1)


def test_size_refuses_a_study_whose_every_trial_failed(monkeypatch, tmp_path):
    with pytest.raises(bootsw.BootswError, match="^sar8_bootsw: every one of 6 trials failed to simulate$"):
        sized(monkeypatch, tmp_path, evaluate_failed)

# ----------------------------------------------------------------------
# Goals
# ----------------------------------------------------------------------


def bounds(sizes):
    error = sizes["sampling"]["error_lsb"]
    low, high = sizes["conversion"]["common_modes_rel"]
    switch_tau = sizes["sampling"]["switch_share"] * sizes["sampling"]["corners"]["tt"]["tau_ns"]
    return {
        "sampling_switch_tau": (None, switch_tau),
        "sampling_step":       (None, error),
        "sampling_sndr":       (20 * math.log10(sizes["conversion"]["levels"] / math.sqrt(2) / error), None),
        "sampling_droop":      (None, 0.1),
        "sampling_injection":  (-0.1, 0.1),
        "sampling_cm_low":     (low, high),
        "sampling_cm_high":    (low, high),
        "sampling_stress":     (None, 1.6),
        "sampling_gate_bulk":  (None, 1.6),
        "sampling_junction":   (None, 1.6),
    }


def bench_figures(sizes):
    """Names that the sampling bench prints."""
    held = sampling.Figures(**{f: 0.0 for f in sampling.Figures.__dataclass_fields__ if f != "worst_device"})
    return {line.split(" = ")[0] for line in held.lines() + sampling.goal_lines(held, sizes, "tt")}


def test_goals_hold_the_budget_on_stretch_rows():
    text = bootsw.goals(SIZES, "specs/hub_8b.toml")
    assert text.splitlines()[0] == "# goals.toml  generated by suggestsar size from specs/hub_8b.toml"
    parsed = tomllib.loads(text)
    rows = {row["name"]: row for row in parsed["spec"]}
    assert len(rows) == len(parsed["spec"])

    for row in rows.values():
        assert row["stretch"] is True and row["cell"] == "sar8_bootsw"
        bench, figure = row["figure"].split(".")
        assert bench == "sampling" and figure in bench_figures(SIZES)

    found = {}
    for goal in parsed["goal"]:
        match = re.fullmatch(r"spec\.(\w+)\.schematic", goal["figure"])
        assert match and match.group(1) in rows
        assert set(goal) <= {"figure", "min", "max"}
        found[match.group(1)] = (goal.get("min"), goal.get("max"))
    expected = bounds(SIZES)
    assert set(found) == set(expected)
    for row, (least, greatest) in expected.items():
        assert found[row] == (pytest.approx(least, rel=1e-12) if least is not None else None,
                              pytest.approx(greatest, rel=1e-12) if greatest is not None else None)
    assert set(rows) - set(found) == {"sampling_ron", "sampling_boost"}
    # the row's own bound makes signoff take its corner of least margin as the goal's figure
    for name, (least, greatest) in found.items():
        assert (rows[name].get("min"), rows[name].get("max")) == (least, greatest)
    assert found["sampling_switch_tau"][1] == pytest.approx(5.76556, rel=1e-12)
    assert found["sampling_sndr"][0] == pytest.approx(58.76218523227884, rel=1e-12)


@pytest.mark.parametrize("corner", ["ss", "ff"])
@pytest.mark.parametrize("change, refused", [(2e-9, True), (-2e-9, True), (0.5e-9, False)])
def test_goals_refuse_a_switch_time_constant_that_differs(sizes, corner, change, refused):
    sizes["sampling"]["corners"][corner]["tau_ns"] *= 1 + change
    if refused:
        with pytest.raises(bootsw.BootswError, match=f"differs at {corner}; one goal cannot hold it"):
            bootsw.goals(sizes, "specs/hub_8b.toml")
    else:
        assert "[[goal]]" in bootsw.goals(sizes, "specs/hub_8b.toml")


def validated(tmp_path, goals_text):
    """signoff validate on the project's configuration with goals.toml taken from tmp_path.

    signoff reads the configuration's paths from the working folder, so it runs from the
    project's root while the configuration itself stays in tmp_path.
    """
    (tmp_path / "goals.toml").write_text(goals_text)
    text = (ROOT / "signoff" / "sar8.toml").read_text()
    include = 'include = ["signoff/sar8.limits.toml", "build/$design/goals.toml"]'
    assert include in text
    config = tmp_path / "sar8.toml"
    goals = tmp_path / "goals.toml"
    config.write_text(text.replace(include, f'include = ["signoff/sar8.limits.toml", "{goals}"]'))
    return subprocess.run(["signoff", "validate", str(config)], cwd=ROOT, capture_output=True, text=True)


@pytest.mark.skipif(shutil.which("signoff") is None, reason="signoff is not installed")
def test_goals_pass_signoff_validate(tmp_path):
    result = validated(tmp_path, bootsw.goals(SIZES, "specs/hub_8b.toml"))
    assert result.returncode == 0, result.stdout + result.stderr
    assert "The keys, types and limits are valid." in result.stdout

    text = bootsw.goals(SIZES, "specs/hub_8b.toml")
    garbled = validated(tmp_path, text.replace("stretch = true", "stretch = 1"))
    assert garbled.returncode == 2
    assert "stretch must be true or false" in garbled.stdout + garbled.stderr

# ----------------------------------------------------------------------
# Slow: the real bench
# ----------------------------------------------------------------------


def test_slow_size_on_the_bench_same_on_2_and_4_workers(tmp_path):
    spec = SimpleNamespace(search=SimpleNamespace(trials=4, batch=2, seed=1),
                           crossing=sampling.spec_of(SIZES).crossing)
    found = {}
    for workers in (2, 4):
        wall, start = time.perf_counter(), os.times()
        found[workers] = bootsw.size(SIZES, CDAC, spec, tmp_path / f"workers_{workers}", "tests", workers)
        end = os.times()
        cpu = sum(end[:4]) - sum(start[:4])
        print(f"workers {workers}: {time.perf_counter() - wall:.1f} s wall, {cpu:.1f} CPU-s")

    entry, record = found[2]
    print(f"chosen trial {entry['search']['chosen_trial']}, met {entry['met']}, "
          f"{record['feasible']} feasible, {entry['runs']} runs")
    for kept, other in zip(found[2], found[4]):
        assert json.dumps(kept, sort_keys=True) == json.dumps(other, sort_keys=True)
    assert record["trials"] == 4 and record["failed"] == 0
    assert entry["runs"] == sum(len(t["figures"]) for t in record["history"])
    assert all(math.isfinite(v) for v in entry["constraints"].values())

# ----------------------------------------------------------------------
# test_budget.py  the budget command and its allotments
# ----------------------------------------------------------------------
import json
import os
import subprocess
import sys
from pathlib import Path

import pytest

from suggestsar import budget, spec
from suggestsar.core import budget as eq
from suggestsar.sim import capmodel

ROOT = Path(__file__).resolve().parents[1]
HUB = ROOT / "specs" / "hub_8b.toml"
CASES = ROOT / "tests" / "cases" / "specs"


@pytest.fixture(scope="module")
def hub():
    return spec.load(HUB)


@pytest.fixture(scope="module")
def kit_model():
    return capmodel.load()


@pytest.fixture(scope="module")
def found(hub):
    return budget.budget(hub, HUB)


def with_allot(loaded, **changes):
    return loaded.model_copy(update={"allot": loaded.allot.model_copy(update=changes)})


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "suggestsar.cli", *arguments], capture_output=True,
                          text=True, cwd=ROOT, env=env)


# ----------------------------------------------------------------------
# hub8
# ----------------------------------------------------------------------

def test_hub_budget_meets_its_allotments(found):
    assert found["unit"]["dominates"] == "legal minimum"
    assert found["unit"]["side_um"] == pytest.approx(2.40)
    ss = found["corners"]["ss"]
    assert ss["comparator_lsb"] <= 0.2
    assert ss["noise_lsb"] <= 0.22
    assert ss["sndr_allot_db"] >= 45 + 2
    assert ss["sample_ns"] == 110 and ss["cycle_ns"] == pytest.approx(390 / 9)


def test_hub_budget_by_hand(found):
    tt = found["corners"]["tt"]
    # 128 + 4 units of 9.024 fF, sqrt(2 k 300.15 K / 1.19117 pF)
    assert tt["unit_ff"] == pytest.approx(9.024, abs=1e-3)
    assert tt["top_plate_pf"] == pytest.approx(132 * 9.024e-3, rel=1e-4, abs=0)
    assert tt["ktc_uv"] == pytest.approx(83.41, abs=0.05)
    assert tt["lsb_mv"] == pytest.approx(9.0909, abs=1e-4)
    # 0.2887 and 0.2 LSB in rms against 85.38 LSB rms of a -0.5 dBFS sine
    noise = (0.2887 ** 2 + 0.2 ** 2 + (83.41e-3 / 9.0909) ** 2) ** 0.5
    assert tt["sndr_db"] == pytest.approx(20 * __import__("math").log10(85.375 / noise), abs=0.01)


def test_corners_differ_where_the_caps_do(found):
    corners = found["corners"]
    assert corners["ss"]["unit_ff"] > corners["tt"]["unit_ff"] > corners["ff"]["unit_ff"]
    assert corners["ss"]["switch_kohm"] < corners["tt"]["switch_kohm"] < corners["ff"]["switch_kohm"]


# ----------------------------------------------------------------------
# unit side
# ----------------------------------------------------------------------

def test_the_largest_side_dominates_in_both_orders(hub, kit_model):
    small = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=0.5, grid_um=0.005)
    assert small["unit"]["dominates"] == "matching"
    assert small["unit"]["side_um"] == small["unit"]["sides_um"]["matching"] > 0.5
    large = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=5.0, grid_um=0.005)
    assert large["unit"]["dominates"] == "legal minimum" and large["unit"]["side_um"] == 5.0


def test_ktc_dominates_when_its_share_is_small(hub, kit_model):
    tight = with_allot(hub, noise_total_lsb=0.2001)
    found = budget.budget(tight, HUB, cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)
    assert found["unit"]["dominates"] == "kT/C"
    for corner in found["corners"].values():
        assert corner["noise_lsb"] <= 0.2001 + 1e-12


def test_matching_side_holds_the_failure_share(hub, kit_model):
    found = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=0.5, grid_um=0.005)
    assert found["unit"]["fail_share"] <= hub.allot.linearity_fail_share


# ----------------------------------------------------------------------
# limits
# ----------------------------------------------------------------------

def test_comparator_allotment_just_under_the_total(hub, kit_model):
    fine = with_allot(hub, comparator_noise_lsb=0.2199)
    budget.budget(fine, HUB, cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)
    with pytest.raises(budget.BudgetError, match="allot.comparator_noise_lsb"):
        budget.budget(with_allot(hub, comparator_noise_lsb=0.22), HUB, cap_model=kit_model,
                      legal_side_um=2.4, grid_um=0.005)


def test_sndr_margin_just_past_the_limit(hub, kit_model):
    signal = eq.sine_rms_lsb(256, 0.5)
    edge = ((signal / 10 ** (47.0 / 20)) ** 2 - 1 / 12) ** 0.5
    budget.budget(with_allot(hub, noise_total_lsb=edge * 0.999), HUB, cap_model=kit_model,
                  legal_side_um=2.4, grid_um=0.005)
    with pytest.raises(budget.BudgetError, match="allot.noise_total_lsb"):
        budget.budget(with_allot(hub, noise_total_lsb=edge * 1.001), HUB, cap_model=kit_model,
                      legal_side_um=2.4, grid_um=0.005)


def test_period_just_past_the_cycle(hub, kit_model):
    cycle = 390 / 9
    budget.budget(with_allot(hub, logic_delay_ns=cycle - 2.0 - 1e-3), HUB, cap_model=kit_model,
                  legal_side_um=2.4, grid_um=0.005)
    with pytest.raises(budget.BudgetError, match="converter.sample_rate_msps"):
        budget.budget(with_allot(hub, logic_delay_ns=cycle - 2.0 + 1e-3), HUB,
                      cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)


@pytest.mark.parametrize("weights, message", [
    ([64, 32, 16, 8, 4, 2, 1], "7 given"),
    ([56, 32, 16, 10, 6, 4, 2, 2], "last weight"),
    ([56, 32, 16, 10, 6, 4, 4, 1], "sum 129"),
    ([80, 16, 10, 8, 6, 4, 2, 1], "exceeds the later steps"),
])
def test_bad_weights_refused(hub, kit_model, weights, message):
    with pytest.raises(budget.BudgetError, match=message):
        budget.budget(hub, HUB, weights, cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)


def test_plain_binary_weights_are_well_formed(hub, kit_model):
    # the plain-binary fault's table must reach the trellis check, so the budget takes it
    found = budget.budget(hub, HUB, [64, 32, 16, 8, 2, 2, 2, 1], cap_model=kit_model,
                          legal_side_um=2.4, grid_um=0.005)
    assert found["weights_source"] == "given"


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def test_command_prints_a_table_per_corner_and_the_same_json(tmp_path, found):
    target = tmp_path / "out" / "budget.json"
    result = run_cli("budget", str(HUB), "--json", str(target))
    assert result.returncode == 0, result.stderr
    for corner in ("corner tt", "corner ss", "corner ff"):
        assert corner in result.stdout
    assert "legal minimum      2.400 um  dominates" in result.stdout
    written = json.loads(target.read_text())
    assert written["corners"] == json.loads(json.dumps(found["corners"]))
    assert written["unit"]["side_um"] == found["unit"]["side_um"]
    assert [p.name for p in target.parent.iterdir()] == ["budget.json"]


@pytest.mark.parametrize("case, key", [
    ("short_period.toml", "converter.sample_rate_msps"),
    ("noise_overdrawn.toml", "allot.comparator_noise_lsb"),
    ("sndr_unreachable.toml", "allot.noise_total_lsb"),
    ("garbled.toml", "not TOML"),
    ("missing_row.toml", "row: sndr missing"),
    ("unknown_key.toml", "search.colour"),
    ("nokit.toml", "converter.kit"),
    ("absent.toml", "no such file"),
])
def test_command_refuses_bad_spec_and_writes_nothing(tmp_path, case, key):
    target = tmp_path / "budget.json"
    result = run_cli("budget", str(CASES / case), "--json", str(target))
    assert result.returncode == 2
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and str(CASES / case) in lines[0] and key in lines[0]
    assert list(tmp_path.iterdir()) == []
    assert result.stdout == ""


def test_command_refuses_garbled_weights(tmp_path):
    result = run_cli("budget", str(HUB), "--weights", "56,32,x", "--json", str(tmp_path / "b.json"))
    assert result.returncode == 2 and "--weights" in result.stderr
    assert list(tmp_path.iterdir()) == []


def test_command_without_pdk_exits_2(tmp_path):
    environment = dict(os.environ, PDK_ROOT=str(tmp_path / "nokit"))
    result = run_cli("budget", str(HUB), "--json", str(tmp_path / "b.json"), env=environment)
    assert result.returncode == 2
    assert "PDK_ROOT" in result.stderr and len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "b.json").exists()


# ----------------------------------------------------------------------
# predictions file
# ----------------------------------------------------------------------

def test_predictions_file_reads_back(tmp_path, found):
    from suggestsar.characterise import agreement
    from suggestsar.sizing import design
    sizes = json.loads((ROOT / "designs" / "hub8" / "sizes.json").read_text())
    text = design.predictions("hub8", Path("specs/hub_8b.toml"), found, sizes["sar8_comp"])
    assert text.splitlines()[0].startswith("# predictions.toml  generated by suggestsar size")
    path = tmp_path / "predictions.toml"
    path.write_text(text)
    factor, predictions = agreement.load_predictions(path)
    assert factor == 1.5
    named = {p.name: p for p in predictions}
    assert set(named) == {"comp_noise", "unit_cap", "array_cap", "ktc_noise", "dnl_sigma", "inl_sigma"}
    assert named["dnl_sigma"].row == "dnl_sigma" and named["inl_sigma"].row == "inl_sigma"
    assert named["comp_noise"].row == "comp_noise"
    assert named["comp_noise"].values["ss"] == pytest.approx(
        sizes["sar8_comp"]["predictions"]["ss"]["sigma_lsb"], rel=1e-4, abs=0)
    assert named["unit_cap"].values["tt"] == pytest.approx(found["corners"]["tt"]["unit_ff"], rel=1e-4, abs=0)
    # the committed view is this text
    assert (ROOT / "designs" / "hub8" / "predictions.toml").read_text() == text


def test_chosen_weights_set_the_dac_time_constant(found):
    # 38.33 ns a step, 6.577 % of a step left at the binding step: 38.33 / ln(1 / 0.06577)
    assert found["weights"] == [64, 30, 16, 8, 4, 2, 2, 1]
    assert found["weights_source"] == budget.CHOSEN_SOURCE
    tt = found["corners"]["tt"]
    assert tt["dac_ns"] == pytest.approx(38.333, abs=1e-3)
    assert tt["dac_tau_ns"] == pytest.approx(38.333 / 2.7216, rel=1e-3, abs=0)
    # MSB half of 32 units of 9.024 fF
    assert tt["driver_kohm"] == pytest.approx(tt["dac_tau_ns"] * 1e-9 / (32 * 9.024e-15) / 1e3,
                                              rel=1e-3, abs=0)
    assert found["settling"]["redundancy_lsb"] == [4, 2, 2, 2, 2, 0, 0, 0]


def test_given_weights_get_their_own_time_constant(hub, kit_model):
    given = budget.budget(hub, HUB, [56, 32, 16, 10, 6, 4, 2, 1], cap_model=kit_model,
                          legal_side_um=2.4, grid_um=0.005)
    assert given["corners"]["tt"]["dac_tau_ns"] == pytest.approx(11.81, abs=0.01)


def test_weights_checked_once(hub, monkeypatch):
    from suggestsar.core import loop
    check = loop.check_weights
    full = []

    def counting(weights):
        if not isinstance(weights, loop.Weights):
            full.append(tuple(weights))
        return check(weights)

    monkeypatch.setattr(loop, "check_weights", counting)
    budget.budget(hub, HUB)
    assert full == [(64, 30, 16, 8, 4, 2, 2, 1)]

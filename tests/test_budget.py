# ----------------------------------------------------------------------
# test_budget.py  the budget command and its allotments
# ----------------------------------------------------------------------
import json
import math
import os
import re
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


def fixed_top_plate(arrays_ff=18.0, comparator_ff=None, switch_ff=0.2):
    """A stand-in for the drawn array's c_p: the same fF at every side, per corner where given."""
    from suggestsar.sizing import parasitic
    calls = []

    def predict(loaded, side_um, weights, switch_ohm):
        names = [c.name for c in loaded.corner]
        comparator = comparator_ff or {name: 1.0 for name in names}
        calls.append(side_um)
        return (parasitic.Parasitic(arrays_ff, dict(comparator), {n: switch_ff for n in names},
                                    {n: 0.5 for n in names}), {"grid": None, "stand_in": True})

    predict.calls = calls
    return predict


def run_cli(*arguments, env=None):
    return subprocess.run([sys.executable, "-m", "suggestsar.cli", *arguments], capture_output=True,
                          text=True, cwd=ROOT, env=env)


# ----------------------------------------------------------------------
# hub8
# ----------------------------------------------------------------------

SIGNAL = 128 * 10 ** (-0.5 / 20) / 2 ** 0.5
FULL_SCALE_SINE = 128 / 2 ** 0.5
BOLTZMANN = 1.380649e-23


def test_hub_budget_meets_its_allotments(found):
    assert found["unit"]["dominates"] == "kit's MIM floor (MIM.f)"
    assert found["unit"]["side_um"] == pytest.approx(1.145)
    for corner in found["corners"].values():
        assert corner["noise_lsb"] <= found["noise"]["total_lsb"] * (1 + 1e-12)
        assert corner["sndr_db"] >= 45 + 2 - 1e-9
    ss = found["corners"]["ss"]
    assert ss["sample_ns"] == 110 and ss["cycle_ns"] == pytest.approx(390 / 9)


def test_hub_derived_allotments_by_hand(found):
    # total noise at 47 dB against a -0.5 dBFS sine, less quantisation
    total = ((SIGNAL / 10 ** (47 / 20)) ** 2 - 1 / 12) ** 0.5
    assert total == pytest.approx(0.24969, abs=1e-5)
    assert found["allotments"]["noise_total_lsb"]["value"] == pytest.approx(total, rel=1e-9, abs=0)

    # kT/C of 128 + c_p units at ss, 125 C, in LSB of 1.08 V / (128 + c_p)
    ss = found["corners"]["ss"]
    units = 128 + found["top_plate"]["c_p_units"]
    top = units * ss["unit_ff"] * 1e-15
    ktc = (2 * BOLTZMANN * 398.15 / top) ** 0.5 / (1.08 / units)
    assert ss["ktc_lsb"] == pytest.approx(ktc, rel=1e-6, abs=0)
    assert found["noise"]["ktc_worst_corner"] == "ss"

    # remainder split equally in power
    remainder = (total ** 2 - 0.2 ** 2 - ktc ** 2) ** 0.5
    assert remainder == pytest.approx(0.1476, abs=1e-3)
    share = remainder / 2 ** 0.5
    assert share == pytest.approx(0.1044, abs=1e-3)
    for key in ("sampling_error_lsb", "dac_error_lsb"):
        assert found["allotments"][key]["value"] == pytest.approx(share, rel=1e-9, abs=0)
    assert found["sampling"]["full_scale_sine_db"] == pytest.approx(
        20 * math.log10(FULL_SCALE_SINE / share), abs=1e-9)
    assert found["sampling"]["full_scale_sine_db"] == pytest.approx(58.76, abs=0.05)

    # tracking from a full-scale step in 90 ns, half of the time constant to the switch
    tau = 90e-9 / math.log(256 / share)
    assert ss["sample_tau_ns"] == pytest.approx(tau * 1e9, rel=1e-9, abs=0)
    assert ss["switch_kohm"] == pytest.approx(0.5 * tau / top / 1e3, rel=1e-6, abs=0)
    assert ss["drivers_track_tau_ns"] == pytest.approx(0.5 * tau * 1e9, rel=1e-9, abs=0)
    assert ss["switch_tau_ns"] + ss["drivers_track_tau_ns"] == pytest.approx(ss["sample_tau_ns"])


def test_hub_origins(found):
    origins = {key: entry["origin"] for key, entry in found["allotments"].items()}
    assert list(origins) == ["sndr_margin_db", "noise_total_lsb", "comparator_noise_lsb",
                             "linearity_fail_share", "switch_tau_share", "sampling_error_lsb",
                             "dac_error_lsb", "comparator_decision_ns", "logic_delay_ns",
                             "decision_input_lsb", "output_load_ff"]
    derived = {k for k, v in origins.items() if v == "derived"}
    assert derived == {"noise_total_lsb", "sampling_error_lsb", "dac_error_lsb", "logic_delay_ns"}
    assert "set" not in origins.values()


def test_logic_delay_comes_from_the_liberty(found):
    from suggestsar.logic import path
    logic = path.logic_delay()
    entry = found["allotments"]["logic_delay_ns"]
    assert entry["value"] == logic.total_ns and logic.liberty in entry["basis"]
    tt = found["corners"]["tt"]
    assert tt["logic_ns"] == logic.total_ns
    assert tt["dac_ns"] == pytest.approx(390 / 9 - 2.0 - logic.total_ns, rel=1e-9, abs=0)


def test_hub_budget_by_hand(found):
    tt = found["corners"]["tt"]
    # a 1.145 um square of 1.5 fF/um2 and 0.04 fF/um of edge: 1.96654 + 0.1832 fF
    assert tt["unit_ff"] == pytest.approx(2.14974, abs=1e-4)
    # 128 + 9.721 units, sqrt(2 k 300.15 K / 0.29606 pF), 1.2 V / 137.721
    assert found["top_plate"]["c_p_units"] == pytest.approx(9.721, abs=1e-3)
    assert tt["top_plate_pf"] == pytest.approx(137.721 * 2.14974e-3, rel=1e-4, abs=0)
    assert tt["ktc_uv"] == pytest.approx(167.31, abs=0.05)
    assert tt["lsb_mv"] == pytest.approx(8.7133, abs=1e-4)
    # quantisation, comparator, kT/C and both shares in power against a -0.5 dBFS sine
    share = found["allotments"]["sampling_error_lsb"]["value"]
    noise = (0.2887 ** 2 + 0.2 ** 2 + (167.31e-3 / 8.7133) ** 2 + 2 * share ** 2) ** 0.5
    assert tt["sndr_db"] == pytest.approx(20 * math.log10(SIGNAL / noise), abs=0.01)


def test_corners_differ_where_the_caps_do(found):
    corners = found["corners"]
    assert corners["ss"]["unit_ff"] > corners["tt"]["unit_ff"] > corners["ff"]["unit_ff"]
    assert corners["ss"]["switch_kohm"] < corners["tt"]["switch_kohm"] < corners["ff"]["switch_kohm"]


def test_converter_table_alone_budgets_as_hub8(found, kit_model):
    bare = CASES / "converter_only.toml"
    loaded = spec.load(bare)
    assert loaded.allot.stated() == {} and loaded.converter.comparisons == 9
    alone = budget.budget(loaded, bare, cap_model=kit_model)
    assert alone["allotments"] == found["allotments"]
    assert alone["corners"] == found["corners"]


# ----------------------------------------------------------------------
# overrides
# ----------------------------------------------------------------------

def test_an_override_is_taken_and_marked_set(hub, kit_model):
    found = budget.budget(with_allot(hub, comparator_noise_lsb=0.15), HUB, cap_model=kit_model)
    entry = found["allotments"]["comparator_noise_lsb"]
    assert entry["value"] == 0.15 and entry["origin"] == "set"
    total = found["noise"]["total_lsb"]
    ktc = found["noise"]["ktc_worst_lsb"]
    share = ((total ** 2 - 0.15 ** 2 - ktc ** 2) / 2) ** 0.5
    assert found["allotments"]["dac_error_lsb"]["value"] == pytest.approx(share, rel=1e-9, abs=0)
    assert found["allotments"]["dac_error_lsb"]["origin"] == "derived"


@pytest.mark.parametrize("key, other", [("sampling_error_lsb", "dac_error_lsb"),
                                        ("dac_error_lsb", "sampling_error_lsb")])
def test_one_share_set_leaves_the_other_the_rest(hub, kit_model, found, key, other):
    remainder = found["noise"]["remainder_lsb"]
    changed = budget.budget(with_allot(hub, **{key: 0.12}), HUB, cap_model=kit_model)
    assert changed["allotments"][key]["origin"] == "set"
    assert changed["allotments"][other]["value"] == pytest.approx(
        (remainder ** 2 - 0.12 ** 2) ** 0.5, rel=1e-9, abs=0)


def test_both_shares_set_must_fit_beside_the_comparator(hub, kit_model, found):
    total = found["noise"]["total_lsb"]
    edge = ((total ** 2 - 0.2 ** 2) / 2) ** 0.5
    # just inside, kT/C has almost no room, so the unit grows past the legal minimum
    inside = budget.budget(with_allot(hub, sampling_error_lsb=edge * 0.999,
                                      dac_error_lsb=edge * 0.999), HUB, cap_model=kit_model)
    assert inside["unit"]["dominates"] == "kT/C"
    assert inside["noise"]["remainder_lsb"] >= edge * 0.999 * 2 ** 0.5
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.sampling_error_lsb: leaves"):
        budget.budget(with_allot(hub, sampling_error_lsb=edge * 1.001, dac_error_lsb=edge * 1.001),
                      HUB, cap_model=kit_model)


def test_a_set_share_below_the_floor_is_refused(hub, kit_model):
    budget.budget(with_allot(hub, dac_error_lsb=0.0501), HUB, cap_model=kit_model)
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.dac_error_lsb: 0.0499 LSB is below"):
        budget.budget(with_allot(hub, dac_error_lsb=0.0499), HUB, cap_model=kit_model)


def test_a_set_share_that_takes_the_whole_remainder_is_refused(hub, kit_model, found):
    total = found["noise"]["total_lsb"]
    edge = (total ** 2 - 0.2 ** 2 - budget.SHARE_FLOOR_LSB ** 2) ** 0.5
    budget.budget(with_allot(hub, sampling_error_lsb=edge * 0.999), HUB, cap_model=kit_model)
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.sampling_error_lsb: leaves"):
        budget.budget(with_allot(hub, sampling_error_lsb=edge * 1.001), HUB, cap_model=kit_model)


def test_design_margin_reads_set_or_default(hub):
    assert budget.design_margin(hub, "linearity_fail_share") == 0.001
    assert budget.design_margin(with_allot(hub, linearity_fail_share=0.002), "linearity_fail_share") == 0.002
    with pytest.raises(KeyError):
        budget.design_margin(hub, "top_plate_units")
    with pytest.raises(KeyError, match="derived"):
        budget.design_margin(hub, "noise_total_lsb")


def test_with_allotments_fills_every_key(hub, found):
    filled = budget.with_allotments(hub, found).allot
    assert None not in filled.model_dump().values()
    assert filled.dac_error_lsb == found["settling"]["error_lsb"]


# ----------------------------------------------------------------------
# unit side
# ----------------------------------------------------------------------

def test_the_largest_side_dominates_in_both_orders(hub, kit_model):
    small = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=0.5, grid_um=0.005,
                          top_plate=fixed_top_plate())
    assert small["unit"]["dominates"] == "matching"
    assert small["unit"]["side_um"] == small["unit"]["sides_um"]["matching"] > 0.5
    large = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=5.0, grid_um=0.005,
                          top_plate=fixed_top_plate())
    assert large["unit"]["dominates"] == "legal minimum" and large["unit"]["side_um"] == 5.0


def test_ktc_dominates_when_its_room_is_small(hub, kit_model):
    # 0.2122 LSB leaves about 0.005 LSB rms for kT/C once the shares hold their floor
    tight = with_allot(hub, noise_total_lsb=0.2122)
    found = budget.budget(tight, HUB, cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)
    assert found["unit"]["dominates"] == "kT/C"
    for corner in found["corners"].values():
        assert corner["noise_lsb"] <= 0.2122 * (1 + 1e-12)
        assert corner["sampling_lsb"] >= budget.SHARE_FLOOR_LSB


def test_matching_side_holds_the_failure_share(hub, kit_model):
    found = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=0.5, grid_um=0.005,
                          top_plate=fixed_top_plate())
    assert found["unit"]["fail_share"] <= budget.design_margin(hub, "linearity_fail_share")


# ----------------------------------------------------------------------
# refusals
# ----------------------------------------------------------------------

def test_comparator_allotment_just_past_the_floor(hub, kit_model, found):
    total = found["noise"]["total_lsb"]
    edge = (total ** 2 - 2 * budget.SHARE_FLOOR_LSB ** 2) ** 0.5
    # just inside, the room for kT/C is small, so the unit grows past the legal minimum
    inside = budget.budget(with_allot(hub, comparator_noise_lsb=edge * 0.9995), HUB,
                           cap_model=kit_model)
    assert inside["unit"]["dominates"] == "kT/C"
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.comparator_noise_lsb"):
        budget.budget(with_allot(hub, comparator_noise_lsb=edge * 1.0005), HUB, cap_model=kit_model)


def test_comparator_allotment_above_its_row_refused(hub, kit_model):
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.comparator_noise_lsb: 0.31 LSB cannot"):
        budget.budget(with_allot(hub, comparator_noise_lsb=0.31, noise_total_lsb=0.2),
                      HUB, cap_model=kit_model)


def test_set_total_just_past_the_sndr_row(hub, kit_model):
    edge = ((SIGNAL / 10 ** (47.0 / 20)) ** 2 - 1 / 12) ** 0.5
    budget.budget(with_allot(hub, noise_total_lsb=edge * 0.999), HUB, cap_model=kit_model)
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.noise_total_lsb: .* under the 45 dB"):
        budget.budget(with_allot(hub, noise_total_lsb=edge * 1.001), HUB, cap_model=kit_model)


def test_sndr_margin_must_cover_the_fft_spread(hub, kit_model):
    spread = 2 * eq.fft_sndr_sigma_db(64)
    assert spread == pytest.approx(1.5728, abs=1e-4)
    budget.budget(with_allot(hub, sndr_margin_db=spread * 1.001), HUB, cap_model=kit_model)
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.sndr_margin_db"):
        budget.budget(with_allot(hub, sndr_margin_db=spread * 0.999), HUB, cap_model=kit_model)


def test_default_margin_refused_for_a_short_fft(hub, kit_model):
    short = hub.model_copy(update={"converter": hub.converter.model_copy(update={"sndr_points": 16})})
    with pytest.raises(budget.BudgetError, match="converter.sndr_points: 2 dB does not cover"):
        budget.budget(short, HUB, cap_model=kit_model)


def test_period_just_past_the_cycle(hub, kit_model):
    cycle = 390 / 9
    budget.budget(with_allot(hub, logic_delay_ns=cycle - 2.0 - 1e-3), HUB, cap_model=kit_model,
                  legal_side_um=2.4, grid_um=0.005)
    with pytest.raises(budget.BudgetError, match=r"\[allot\]\.logic_delay_ns"):
        budget.budget(with_allot(hub, logic_delay_ns=cycle - 2.0 + 1e-3), HUB,
                      cap_model=kit_model, legal_side_um=2.4, grid_um=0.005)


def test_derived_period_short_names_the_rate(hub, kit_model):
    fast = hub.model_copy(update={"converter": hub.converter.model_copy(
        update={"sample_rate_msps": 8.0})})
    with pytest.raises(budget.BudgetError, match="converter.sample_rate_msps"):
        budget.budget(fast, HUB, cap_model=kit_model)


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
    assert re.search(r"kit's MIM floor \(MIM\.f\) +1\.145 um  dominates", result.stdout)
    written = json.loads(target.read_text())
    assert written["corners"] == json.loads(json.dumps(found["corners"]))
    assert written["unit"]["side_um"] == found["unit"]["side_um"]
    assert [p.name for p in target.parent.iterdir()] == ["budget.json"]


@pytest.mark.parametrize("case, key", [
    ("short_period.toml", "converter.sample_rate_msps"),
    ("noise_overdrawn.toml", "[allot].noise_total_lsb"),
    ("sndr_unreachable.toml", "[allot].noise_total_lsb"),
    ("comparator_quarter.toml", "[allot].comparator_noise_lsb: comparator_noise_lsb 0.25 LSB "
                                "leaves no remainder"),
    ("share_floor.toml", "row.sndr.min: leaves"),
    ("window.toml", "[allot].common_mode_low: not taken"),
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
    # size's last pass takes c_p with the sized comparator's input
    sized = budget.budget(spec.load(HUB), HUB, top_plate=budget.kit_top_plate(sizes["sar8_comp"]["devices"]["input"]))
    assert sized["top_plate"]["c_p_units"] == sizes["conversion"]["c_p_units"]
    from suggestsar.sizing import bootsw
    switch = bootsw.predict(sizes, {**sizes["sar8_bootsw"]["devices"], "boot": sizes["sar8_bootsw"]["boot"]})
    text = design.predictions("hub8", Path("specs/hub_8b.toml"), sized, sizes["sar8_comp"], switch)
    assert text.splitlines()[0].startswith("# predictions.toml  generated by suggestsar size")
    path = tmp_path / "predictions.toml"
    path.write_text(text)
    factor, predictions = agreement.load_predictions(path)
    assert factor == 1.5
    named = {p.name: p for p in predictions}
    assert set(named) == {"comp_noise", "comp_delay", "unit_cap", "array_cap", "top_plate_parasitic", "ktc_noise",
                          "dnl_sigma", "inl_sigma", "switch_ron", "sampling_sndr", "boost_vgs"}
    assert named["comp_delay"].row == "comp_delay"
    assert named["comp_delay"].values["ss"] == sizes["sar8_comp"]["predictions"]["ss"]["delay_ns_sim"]
    assert named["switch_ron"].row == "sampling_ron" and named["boost_vgs"].row == "sampling_boost"
    assert named["top_plate_parasitic"].values["ss"] == pytest.approx(sized["top_plate"]["arrays_ff"], rel=1e-4)
    assert named["dnl_sigma"].row == "dnl_sigma" and named["inl_sigma"].row == "inl_sigma"
    assert named["comp_noise"].row == "comp_noise"
    assert named["comp_noise"].values["ss"] == pytest.approx(
        sizes["sar8_comp"]["predictions"]["ss"]["sigma_lsb"], rel=1e-4, abs=0)
    assert named["unit_cap"].values["tt"] == pytest.approx(sized["corners"]["tt"]["unit_ff"], rel=1e-4, abs=0)
    # the committed view is this text
    assert (ROOT / "designs" / "hub8" / "predictions.toml").read_text() == text


def test_chosen_weights_set_the_dac_time_constant(found):
    from suggestsar.core import trellis
    assert found["weights"] == [64, 30, 16, 8, 4, 2, 2, 1]
    assert found["weights_source"] == budget.CHOSEN_SOURCE
    share = found["allotments"]["dac_error_lsb"]["value"]
    left = trellis.allowed_left(trellis.sar((64, 30, 16, 8, 4, 2, 2, 1)), share)
    assert found["settling"]["left"] == left and found["settling"]["error_lsb"] == share
    assert left == pytest.approx(0.04726, abs=1e-5)
    tt = found["corners"]["tt"]
    assert tt["dac_tau_ns"] == pytest.approx(tt["dac_ns"] / math.log(1 / left), rel=1e-9, abs=0)
    # MSB half of 32 units of 2.1497 fF
    assert tt["driver_kohm"] == pytest.approx(tt["dac_tau_ns"] * 1e-9 / (32 * 2.1497e-15) / 1e3,
                                              rel=1e-3, abs=0)
    assert found["settling"]["redundancy_lsb"] == [4, 2, 2, 2, 2, 0, 0, 0]


def test_given_weights_get_their_own_time_constant(hub, kit_model):
    given = budget.budget(hub, HUB, [56, 32, 16, 10, 6, 4, 2, 1], cap_model=kit_model,
                          legal_side_um=2.4, grid_um=0.005)
    from suggestsar.core import trellis
    share = given["allotments"]["dac_error_lsb"]["value"]
    left = trellis.allowed_left(trellis.sar((56, 32, 16, 10, 6, 4, 2, 1)), share)
    tt = given["corners"]["tt"]
    assert tt["dac_tau_ns"] == pytest.approx(tt["dac_ns"] / math.log(1 / left), rel=1e-9, abs=0)
    assert given["settling"]["left"] < budget.budget(hub, HUB, cap_model=kit_model)["settling"]["left"]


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


def test_command_marks_each_allotment(tmp_path):
    text = HUB.read_text().replace("# Search settings",
                                   "[allot]\ncomparator_noise_lsb = 0.15\n\n# Search settings")
    path = tmp_path / "override.toml"
    path.write_text(text)
    result = run_cli("budget", str(path))
    assert result.returncode == 0, result.stderr
    lines = {line.split()[0]: line.split() for line in result.stdout.splitlines()
             if line.startswith("  ") and line.split()}
    assert lines["comparator_noise_lsb"][1:4] == ["0.15", "LSB", "rms"]
    assert lines["comparator_noise_lsb"][4] == "set"
    assert lines["noise_total_lsb"][4] == "derived"
    assert lines["logic_delay_ns"][3] == "derived"
    assert lines["sndr_margin_db"][3] == "default"
    assert "sampled values of a full-scale sine must reach" in result.stdout


# ----------------------------------------------------------------------
# top-plate parasitic
# ----------------------------------------------------------------------

def test_c_p_is_the_largest_corner_in_units(hub, kit_model):
    stand_in = fixed_top_plate(arrays_ff=18.0, switch_ff=0.2)
    found = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=1.145, grid_um=0.005,
                          top_plate=stand_in)
    units = {name: 19.2 / corner["unit_ff"] for name, corner in found["corners"].items()}
    # the same fF on the smallest unit, at ff, is the most units
    assert max(units, key=units.get) == "ff"
    assert found["top_plate"]["c_p_units"] == pytest.approx(units["ff"], rel=1e-9, abs=0)
    assert found["top_plate"]["units_by_corner"] == pytest.approx(units, rel=1e-9, abs=0)
    tt = found["corners"]["tt"]
    assert tt["lsb_mv"] == pytest.approx(1200 / (128 + units["ff"]), rel=1e-9, abs=0)
    assert set(stand_in.calls) == {1.145}


@pytest.mark.parametrize("largest", ["tt", "ss"])
def test_c_p_follows_the_largest_corner_in_either_place(hub, kit_model, largest):
    comparator = {"tt": 1.0, "ss": 1.0, "ff": 1.0, largest: 12.0}
    found = budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=1.145, grid_um=0.005,
                          top_plate=fixed_top_plate(comparator_ff=comparator))
    by_corner = found["top_plate"]["units_by_corner"]
    assert max(by_corner, key=by_corner.get) == largest
    unit = found["corners"][largest]["unit_ff"]
    assert found["top_plate"]["c_p_units"] == pytest.approx((18.0 + 12.0 + 0.2) / unit, rel=1e-9, abs=0)


def test_c_p_that_never_settles_is_refused(hub, kit_model):
    from suggestsar.sizing import parasitic
    calls = []

    def swinging(loaded, side_um, weights, switch_ohm):
        calls.append(side_um)
        names = [c.name for c in loaded.corner]
        arrays = 5.0 if len(calls) % 2 else 50.0
        return parasitic.Parasitic(arrays, {n: 0.0 for n in names}, {n: 0.0 for n in names},
                                   {n: 0.5 for n in names}), {}

    with pytest.raises(budget.BudgetError, match="did not settle in 6 passes"):
        budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=1.145, grid_um=0.005,
                      top_plate=swinging)
    assert len(calls) == budget.WEIGHT_PASSES


def test_c_p_that_cannot_be_drawn_is_refused(hub, kit_model):
    def broken(loaded, side_um, weights, switch_ohm):
        raise budget.BudgetError("the drawn array at 1.145 um: no sidehalo")

    with pytest.raises(budget.BudgetError, match=r"hub_8b\.toml: c_p: the drawn array at 1\.145 um: no sidehalo"):
        budget.budget(hub, HUB, cap_model=kit_model, legal_side_um=1.145, grid_um=0.005, top_plate=broken)


def test_kit_c_p_refuses_a_side_it_cannot_draw(hub):
    predict = budget.kit_top_plate()
    with pytest.raises(budget.BudgetError, match=r"the drawn array at 1\.14 um: .*MIM\.f"):
        predict(hub, 1.14, (64, 30, 16, 8, 4, 2, 2, 1), {"tt": 2e4, "ss": 2e4, "ff": 2e4})


def test_kit_c_p_sums_its_parts(found):
    top = found["top_plate"]
    parts = top["arrays_parts_ff"]
    assert top["arrays_ff"] == pytest.approx(sum(parts.values()), rel=1e-12, abs=0)
    for name, corner in found["corners"].items():
        total = top["arrays_ff"] + top["comparator_ff"][name] + top["switch_ff"][name]
        assert corner["parasitic_predicted_ff"] == pytest.approx(total, rel=1e-12, abs=0)
        assert top["units_by_corner"][name] == pytest.approx(total / corner["unit_ff"], rel=1e-9, abs=0)

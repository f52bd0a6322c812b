# ----------------------------------------------------------------------
# test_trellis.py  redundant search, weights and their check
# ----------------------------------------------------------------------
import copy
import itertools
import json
import math
import subprocess
import sys
import tomllib
from pathlib import Path

import pytest

from suggestsar.core import trellis
from suggestsar.core import weights as chooser

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "trellis"
SWEEPS = ["worked.toml", "four_steps.toml", "binary.toml"]
DESIGN = ROOT / "designs" / "hub8" / "sizes.json"
BINARY_FAULT = [64, 32, 16, 8, 2, 2, 2, 1]


def case(name):
    return tomllib.loads((CASES / name).read_text())


def run_cli(*arguments):
    return subprocess.run([sys.executable, "-m", "suggestsar.cli", "trellis", *arguments],
                          capture_output=True, text=True, cwd=ROOT)


# ----------------------------------------------------------------------
# worked cases
# ----------------------------------------------------------------------

@pytest.mark.parametrize("name", SWEEPS)
def test_margin_and_code(name):
    expected = case(name)
    weights = trellis.check(expected["weights"])
    margin = trellis.margins(weights)[0]
    assert (margin.error, margin.correction, margin.tolerance) == (
        expected["error"], expected["correction"], expected["tolerance"])
    walk = trellis.walk(weights, expected["vin"],
                        trellis.first_unsettled(weights, expected["first_settle"]))
    assert walk.first_wrong().step == 1
    assert walk.code == expected["code"]


@pytest.mark.parametrize("name", SWEEPS)
def test_sweep_credits_one_lsb_beyond_the_tolerance(name):
    expected = case(name)
    weights = trellis.check(expected["weights"])
    found = trellis.sweep(weights, trellis.first_unsettled(weights, expected["first_settle"]), 16)
    assert [list(w) for w in found.wrong] == expected["wrong"]
    lowest = found.lowest_right_below(weights[0])
    assert lowest == expected["lowest_right"]
    margin = trellis.margins(weights)[0]
    assert weights[0] - lowest == margin.tolerance + 1 == margin.redundancy


def test_settled_trellis_converts_every_input():
    for name in SWEEPS:
        assert trellis.sweep(case(name)["weights"], None, 8).wrong == []


def test_small_first_step_error_is_absorbed():
    # 4 LSB unsettled against a redundancy of 6 LSB
    weights = trellis.check([16, 7, 5, 3, 2, 1, 1])
    assert trellis.sweep(weights, trellis.first_unsettled(weights, 4), 16).wrong == []


def test_single_pole_settling_by_hand():
    # first step from 0 to 16 with one time constant: seen at 16 (1 - 1/e) = 10.11 LSB
    weights = trellis.check([16, 7, 5, 3, 2, 1, 1])
    settling = trellis.Settling((1.0,) + (0.0,) * 6, (1.0,) * 7)
    walk = trellis.walk(weights, 12.5, settling)
    assert walk.comparisons[0].seen == pytest.approx(16 * (1 - math.exp(-1)))
    assert walk.comparisons[0].decision == 1 and walk.right
    # two time constants on every step leave e^-2 of each move at the next comparison
    settling = trellis.uniform(weights, 1.0, 2.0)
    walk = trellis.walk(weights, 12.5, settling)
    first, second = walk.comparisons[:2]
    assert first.seen == pytest.approx(16 * (1 - math.exp(-2)))
    assert second.seen == pytest.approx(second.target - (second.target - first.seen) * math.exp(-2))


def test_code_of_a_raw_word_walks_the_levels():
    weights = trellis.sar([56, 32, 16, 10, 6, 4, 2, 1])
    assert trellis.code_of(weights, [0] * 9) == 0
    assert trellis.code_of(weights, [1] * 9) == 255
    assert trellis.code_of(weights, [1, 0, 0, 0, 1, 0, 1, 0, 0]) == 128
    assert trellis.code_of(weights, [0, 1, 1, 1, 0, 1, 0, 1, 1]) == 127
    with pytest.raises(trellis.TrellisError):
        trellis.code_of(weights, [1] * 8)


# ----------------------------------------------------------------------
# carries
# ----------------------------------------------------------------------

def test_carry_codes_by_hand():
    expected = case("carries.toml")
    found = trellis.carries(trellis.sar(expected["switched"]))
    for comparison, codes in expected["carries"].items():
        assert found[int(comparison)] == codes


def test_carry_codes_of_the_review_weights():
    # design review R5: the 32-unit error of 56,32,16,10,6,4,2,1 shows at 72, 128 and 184
    found = trellis.carries(trellis.sar([56, 32, 16, 10, 6, 4, 2, 1]))
    assert found[1] == [128] and found[2] == [72, 184]


# ----------------------------------------------------------------------
# bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("weights, message", [
    ([16, 4, 2, 1], "cannot cover the range"),
    ([16, 5, 3, 2, 1, 1], r"step 1 \(16\)"),
    ([16, 12, 2, 1, 1], "step 2 .*codes below it"),
    ([16, -7, 5], "not positive"),
    ([16, 7.5, 5], "whole number"),
    ([16, "x", 5], "not a number"),
    ([16], "at least two"),
])
def test_bad_weights_refused(weights, message):
    with pytest.raises(trellis.TrellisError, match=message):
        trellis.check(weights)


@pytest.mark.parametrize("arguments, key", [
    (["--weights", "16,4,2,1", "--vin", "3"], "weights: step 1 (16)"),
    (["--weights", "16,-7,5,3,2,1,1", "--vin", "3"], "not positive"),
    (["--weights", "16,seven,5", "--vin", "3"], "step 2 ('seven') is not a number"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "32.5"], "--vin"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "-0.5"], "--vin"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "x"], "--vin"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "3", "--first-settle", "17"], "--first-settle"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "3", "--tau", "1"], "--tau"),
    (["--weights", "16,7,5,3,2,1,1", "--vin", "3", "--tau", "1,2", "--time", "1"], "--tau"),
    (["--weights", "16,7,5,3,2,1,1"], "--vin"),
    (["--vin", "3"], "--weights"),
])
def test_command_refuses_bad_input_in_one_line(arguments, key):
    result = run_cli(*arguments)
    assert result.returncode == 2, result.stdout
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1 and key in lines[0]
    assert result.stdout == ""


# ----------------------------------------------------------------------
# command
# ----------------------------------------------------------------------

def test_command_worked_case(tmp_path):
    picture = tmp_path / "trellis.png"
    result = run_cli("--weights", "16,7,5,3,2,1,1", "--vin", "12.5", "--first-settle", "16",
                     "--sweep", "--plot", str(picture))
    assert result.returncode == 0, result.stderr
    text = result.stdout
    assert "error          7 LSB  (23 LSB against 16 LSB)" in text
    assert "correction    12 LSB  (5 + 3 + 2 + 1 + 1)" in text
    assert "tolerance      5 LSB  (correction less error)" in text
    assert "code 12, ideal 12, right" in text
    assert "wrong from 0 up to 10 LSB" in text
    assert "largest first-step error converted right is 6 LSB against a tolerance of 5" in text
    assert picture.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"


def test_command_settling_model():
    # 16 (1 - e^-1) = 10.11 LSB seen, still below 12.5 LSB
    result = run_cli("--weights", "16,7,5,3,2,1,1", "--vin", "12.5",
                     "--tau", "1,0,0,0,0,0,0", "--time", "1")
    assert result.returncode == 0, result.stderr
    assert "        1    16        16.00     10.11         1           0   wrong" in result.stdout


# ----------------------------------------------------------------------
# settling budget
# ----------------------------------------------------------------------

def test_allowed_left_is_a_limit():
    weights = trellis.sar(chooser.choose(8, 127, 0.25).weights)
    left = trellis.allowed_left(weights, 0.25)
    assert not any(item.short for item in trellis.hold(weights, left, 0.25))
    assert any(item.short for item in trellis.hold(weights, left * (1 + 1e-6), 0.25))


def test_settling_errors_by_hand():
    # weights 14, 6, 4, 2, 1 after the mid-scale 28: step two sees 6 x + 14 x^2
    errors = trellis.settling_errors(trellis.sar([14, 6, 4, 2, 1]), 0.1)
    assert errors[0] == 0
    assert errors[1] == pytest.approx(1.4)
    assert errors[2] == pytest.approx(0.6 + 0.14)


@pytest.mark.parametrize("order", [1, -1])
def test_best_of_two_by_hand_in_both_orders(order):
    # 14,6,4,2,1: redundancy 2 on step one, binding at step two, 14 x^2 + 6 x = 0.25
    # 12,8,4,2,1: no redundancy, binding at step one, 12 x = 0.25
    sets = [(14, 6, 4, 2, 1), (12, 8, 4, 2, 1)][::order]
    choice = chooser.best_of(sets, 0.25)
    assert choice.weights == (14, 6, 4, 2, 1)
    assert choice.left == pytest.approx((math.sqrt(50) - 6) / 28, rel=1e-9)
    assert list(chooser.candidates(5, 27)) == [(14, 6, 4, 2, 1), (12, 8, 4, 2, 1)]


def test_sar8_weights():
    choice = chooser.choose(8, 127, 0.25)
    weights = choice.weights
    assert len(weights) == 8 and sum(weights) == 127 and weights[-1] == 1
    assert chooser.check_even(weights) == []
    assert list(weights) == sorted(weights, reverse=True)
    # redundancy on the early steps, none on the last three
    redundancy = choice.redundancy
    assert all(r > 0 for r in redundancy[:5]) and redundancy[5:] == [0, 0, 0]
    for other in [(56, 32, 16, 10, 6, 4, 2, 1), (64, 32, 16, 8, 2, 2, 2, 1)]:
        assert choice.left > trellis.allowed_left(trellis.sar(other), 0.25)


def test_odd_weights_named():
    assert chooser.check_even((64, 31, 15, 8, 4, 2, 2, 1)) == [2, 3]
    assert chooser.check_even((64, 30, 16, 8, 4, 2, 2, 1)) == []


# ----------------------------------------------------------------------
# design check
# ----------------------------------------------------------------------

@pytest.fixture
def design_sizes():
    return json.loads(DESIGN.read_text())


def check_copy(tmp_path, sizes):
    path = tmp_path / "sizes.json"
    path.write_text(json.dumps(sizes))
    return run_cli("--check", str(path))


def test_design_weights_hold(tmp_path, design_sizes):
    result = check_copy(tmp_path, design_sizes)
    assert result.returncode == 0, result.stdout + result.stderr
    assert "every step within its redundancy" in result.stdout


def test_plain_binary_table_fails_at_step_one(tmp_path, design_sizes):
    design_sizes["weights"]["switched"] = BINARY_FAULT
    result = check_copy(tmp_path, design_sizes)
    assert result.returncode == 1
    verdicts = [l for l in result.stdout.splitlines() if l.startswith("step ")]
    assert verdicts[0].startswith("step 1 (64): settling error")


def test_time_constant_just_past_the_budget_fails(tmp_path, design_sizes):
    corners = design_sizes["settling"]["corners"]
    corners["ss"]["tau_ns"] *= 1 + 1e-6
    result = check_copy(tmp_path, design_sizes)
    assert result.returncode == 1
    assert "at ss exceeds" in result.stdout and "at tt exceeds" not in result.stdout


def test_odd_weight_fails(tmp_path, design_sizes):
    switched = design_sizes["weights"]["switched"]
    switched[1] += 1
    switched[2] -= 1
    result = check_copy(tmp_path, design_sizes)
    assert result.returncode == 1
    assert f"step 2 ({switched[1]}): odd" in result.stdout
    assert f"step 3 ({switched[2]}): odd" in result.stdout


@pytest.mark.parametrize("damage", [
    lambda s: s["weights"].pop("switched"),
    lambda s: s.pop("settling"),
    lambda s: s["settling"]["corners"]["tt"].update(tau_ns="x"),
    lambda s: s["settling"]["corners"]["tt"].update(tau_ns=-1.0),
    lambda s: s["settling"].update(corners={}),
    lambda s: s["weights"].update(switched=[120, 4, 2, 1]),
])
def test_garbled_design_exits_2(tmp_path, design_sizes, damage):
    sizes = copy.deepcopy(design_sizes)
    damage(sizes)
    result = check_copy(tmp_path, sizes)
    assert result.returncode == 2
    assert len(result.stderr.strip().splitlines()) == 1


def test_missing_or_broken_file_exits_2(tmp_path):
    assert run_cli("--check", str(tmp_path / "absent.json")).returncode == 2
    broken = tmp_path / "broken.json"
    broken.write_text("{ not json")
    assert run_cli("--check", str(broken)).returncode == 2


# ----------------------------------------------------------------------
# what size writes
# ----------------------------------------------------------------------

def test_design_writes_the_chosen_weights_and_their_carries(design_sizes):
    entry = design_sizes["weights"]
    assert tuple(entry["switched"]) == chooser.choose(8, 127, 0.25).weights
    sar_trellis = trellis.sar(entry["switched"])
    assert entry["redundancy_lsb"] == trellis.redundancy(sar_trellis)[1:]
    carries = trellis.carries(sar_trellis)
    assert {int(k): v for k, v in entry["carry_codes"].items()} == {
        k: carries[k] for k in range(1, 6)}


def test_design_common_modes_within_half_an_lsb_and_the_mismatch(design_sizes):
    conversion = design_sizes["conversion"]
    entry = conversion["common_modes"]
    units = conversion["levels"] + conversion["c_p_units"]
    nominal = entry["per_comparison_rel"]
    assert nominal[:-1] == [0.5] * 8
    assert nominal[-1] == pytest.approx(0.5 - 0.5 / units, abs=1e-6)
    low, high = entry["range_rel"]
    assert conversion["common_modes_rel"] == [low, high]
    spread = 3 * max(entry["sigma_lsb"]) / units
    assert low == pytest.approx(0.5 - 0.5 / units - spread, abs=2e-6)
    assert high == pytest.approx(0.5 + 3 * entry["sigma_lsb"][-2] / units, abs=2e-6)
    # the halves' mismatch reaches 0.049 LSB sigma at the 1.145 um unit (0.03 at 2.40 um)
    assert max(entry["sigma_lsb"]) == pytest.approx(0.0492, abs=1e-4)
    assert 0.5 - low <= (0.5 + 3 * 0.05) / units


def test_a_step_both_odd_and_short_gives_both_reasons(tmp_path, design_sizes):
    design_sizes["weights"]["switched"] = [64, 31, 15, 8, 4, 2, 2, 1]
    for corner in design_sizes["settling"]["corners"].values():
        corner["tau_ns"] *= 2
    result = check_copy(tmp_path, design_sizes)
    assert result.returncode == 1
    assert "step 2 (31): settling error" in result.stdout
    assert "step 2 (31): odd" in result.stdout


# ----------------------------------------------------------------------
# settling and sweep limits
# ----------------------------------------------------------------------

@pytest.mark.parametrize("tau, time", [(-1.0, 1.0), (1.0, -1.0)])
def test_negative_settling_refused(tau, time):
    with pytest.raises(trellis.TrellisError, match="step 1 has a negative time constant or time"):
        trellis.Settling((tau,), (time,)).left(0)


def test_settled_dac_leaves_nothing():
    weights = trellis.check([16, 7, 5, 3, 2, 1, 1])
    assert trellis.Settling((0.0,), (1.0,)).left(0) == 0.0
    walk = trellis.walk(weights, 12.5, trellis.complete(weights))
    assert [c.seen for c in walk.comparisons] == [c.target for c in walk.comparisons]


def test_first_settle_limits():
    weights = trellis.check([16, 7, 5, 3, 2, 1, 1])
    for size in [0.0, math.nextafter(16.0, math.inf)]:
        with pytest.raises(trellis.TrellisError, match=r"--first-settle: .* must lie in \(0, 16\]"):
            trellis.first_unsettled(weights, size)
    smallest = math.nextafter(0.0, 1.0)
    assert trellis.first_unsettled(weights, smallest).start == 16.0 - smallest
    assert trellis.first_unsettled(weights, 16.0).start == 0.0


def test_over_range_trellis_saturates_at_both_ends():
    # all ones reach 128 + 129 = 257 LSB and all zeros 128 - 129 = -1 LSB, clipped to 255 and 0
    weights = trellis.check([128, 64, 32, 16, 8, 4, 2, 2, 1])
    assert trellis.code_of(weights, [1] * 9) == 255
    assert trellis.code_of(weights, [0] * 9) == 0
    assert trellis.walk(weights, 256).code == 255
    assert trellis.walk(weights, 0).code == 0


def test_sweep_resolution_of_zero_refused():
    with pytest.raises(trellis.TrellisError, match="--per-lsb: must be at least 1"):
        trellis.sweep([16, 8, 4, 2, 1], None, 0)
    # 32 codes at one input each
    assert trellis.sweep([16, 8, 4, 2, 1], None, 1).inputs == 32


def test_sweep_interval_starts_at_the_first_wrong_input():
    # start at 15 LSB: inputs 15 to 15.75 decide one where a settled DAC at 16 decides zero
    weights = trellis.check([16, 8, 4, 2, 1])
    found = trellis.sweep(weights, trellis.first_unsettled(weights, 1), 4)
    assert found.wrong == [(15.0, 16.0)] and found.inputs == 128


# ----------------------------------------------------------------------
# weight choice
# ----------------------------------------------------------------------

def covering_sets(switched, total):
    """Brute force: even weights but a last of one, each at most the later ones plus one."""
    found = []
    for halves in itertools.combinations_with_replacement(range((total - 1) // 2, 0, -1), switched - 1):
        weights = tuple(2 * h for h in halves) + (1,)
        if sum(weights) == total and all(w <= sum(weights[k + 1:]) + 1 for k, w in enumerate(weights)):
            found.append(weights)
    return found


@pytest.mark.parametrize("switched, total", [(5, 7), (5, 8), (5, 10), (5, 12)])
def test_total_outside_the_even_weights_refused(switched, total):
    message = f"{switched} weights, even but the last of one, cannot sum to {total}"
    with pytest.raises(ValueError, match=message):
        list(chooser.candidates(switched, total))


def test_smallest_total_has_one_set():
    # five weights: 2 + 2 + 2 + 2 + 1 = 9 is the least, 11 the next odd total
    assert list(chooser.candidates(5, 9)) == [(2, 2, 2, 2, 1)]
    assert list(chooser.candidates(5, 11)) == [(4, 2, 2, 2, 1)]


def test_candidate_count_against_brute_force():
    # 41 = 2 (a + b + c + d + e) + 1 in non-increasing halves, 11 sets cover every code
    assert list(chooser.candidates(6, 41)) == covering_sets(6, 41)
    assert len(covering_sets(6, 41)) == 11
    assert chooser.best_of(chooser.candidates(6, 41), 0.25).candidates == 11


def test_hub8_candidate_count():
    # 63 in seven non-increasing halves, 978 sets cover every code
    assert chooser.choose(8, 127, 0.25).candidates == 978


LARGER, SMALLER = (14, 6, 4, 2, 1), (12, 8, 4, 2, 1)


@pytest.mark.parametrize("left_larger, left_smaller, winner", [
    (0.5, 0.5 * (1 + 2e-12), SMALLER),
    (0.5, 0.5 * (1 + 1e-12), LARGER),
    (0.5, 0.5 * (1 + 7.5e-13), LARGER),
    (0.5, 0.5, LARGER),
    (0.5 * (1 - 7.5e-13), 0.5, LARGER),
    (0.5 * (1 - 2e-12), 0.5, SMALLER),
])
@pytest.mark.parametrize("order", [1, -1])
def test_best_of_tie_rule(monkeypatch, left_larger, left_smaller, winner, order):
    # within a relative 1e-12 the larger early weights win, past it the larger fraction left
    # The base of 0.5 is kept because at 0.01 the product at exactly 1e-12 rounds differently in
    # the two orders.
    left = {LARGER: left_larger, SMALLER: left_smaller}
    monkeypatch.setattr(chooser.trellis, "allowed_left", lambda weights, error: left[tuple(weights[1:])])
    choice = chooser.best_of([LARGER, SMALLER][::order], 0.25)
    assert choice.weights == winner and choice.candidates == 2


def test_time_constant_of_a_choice():
    # e^-2 left needs 2 time constants, so 10 ns allows a 5 ns DAC
    choice = chooser.Choice((4, 2, 1), math.exp(-2), 1)
    assert choice.time_constants == pytest.approx(2.0, rel=1e-9)
    assert choice.tau(10.0) == pytest.approx(5.0, rel=1e-9)

# ----------------------------------------------------------------------
# test_loop.py  behavioural SAR loop and ramp linearity
# ----------------------------------------------------------------------
import numpy as np
import pytest

from suggestsar.core import loop

DRAFT = (56, 32, 16, 10, 6, 4, 2, 1)


def test_nominal_loop_is_an_ideal_quantiser():
    vin = loop.ramp(128, 16)
    up, down = loop.steps(loop.nominal(DRAFT, 4.0))
    codes, decisions = loop.convert(vin, DRAFT, up, down)
    ideal = np.clip(np.floor(vin) + 128, 0, 255).astype(int)
    assert np.array_equal(codes, ideal)
    assert decisions.shape == vin.shape + (9,)
    dnl, inl = loop.linearity(codes, 16, 256)
    assert np.abs(dnl).max() == 0 and np.abs(inl).max() == 0


def test_steps_of_the_nominal_array_are_the_weights():
    up, down = loop.steps(loop.nominal(DRAFT, 4.0))
    assert np.allclose(up, DRAFT) and np.allclose(down, DRAFT)


def test_three_bit_case_with_one_weight_half_an_lsb_long():
    # weight 2 steps by 2.5 both ways: transitions at +-1.5, +-2.5, +-3.5 and 0, so codes 3 and 4
    # are 1.5 LSB wide and the others 1; the end-point LSB is 7/6
    vin = loop.ramp(4, 64)
    codes, _ = loop.convert(vin, (2, 1), np.array([2.5, 1.0]), np.array([2.5, 1.0]))
    dnl, inl = loop.linearity(codes, 64, 8)
    assert dnl == pytest.approx([-1 / 7, -1 / 7, 2 / 7, 2 / 7, -1 / 7, -1 / 7], abs=1e-9)
    # transition 3 to 4 at 0, where the line through -3.5 and 3.5 also passes
    assert inl[3] == pytest.approx(0.0, abs=1e-9)
    assert inl[2] == pytest.approx(2.0 / (7 / 6) - 2, abs=1e-9)


def test_unit_errors_enter_the_steps_of_their_side():
    errors = {side: np.zeros(128) for side in loop.SIDES}
    errors["p"][0] = 0.5          # first unit of the 56 weight's high half on P
    up, down = loop.steps(loop.drawn(DRAFT, errors, 4.0))
    scale = 132.0
    # a decision of one moves P's high half, whose charge rose; P's total rose too
    assert up[0] == pytest.approx(scale * (28.5 / 132.5) + 28, rel=1e-12)
    assert down[0] == pytest.approx(scale * (28 / 132.5) + 28, rel=1e-12)
    assert up[1] < 32 and down[1] < 32


def test_last_weight_moves_one_side_only():
    errors = {side: np.zeros(128) for side in loop.SIDES}
    errors["n"][126] = 0.2        # the last weight's unit on N
    up, down = loop.steps(loop.drawn(DRAFT, errors, 0.0))
    assert up[-1] == pytest.approx(1.0 * 128 / 128)
    assert down[-1] == pytest.approx(1.2 * 128 / 128.2)


@pytest.mark.parametrize("weights, message", [
    ((56, 32, 16, 10, 6, 4, 2), "last weight"),
    ((55, 33, 16, 10, 6, 4, 2, 1), "even"),
    ((1,), "at least two"),
    ((0, 1), "even"),
])
def test_bad_weights_refused(weights, message):
    with pytest.raises(ValueError, match=message):
        loop.check_weights(weights)


def test_unit_errors_of_the_wrong_length_refused():
    with pytest.raises(ValueError, match="side p"):
        loop.drawn(DRAFT, {"p": np.zeros(127), "n": np.zeros(128)})


def test_linearity_refuses_an_empty_or_short_ramp():
    with pytest.raises(ValueError, match="no codes"):
        loop.linearity(np.array([], dtype=int), 16, 256)
    with pytest.raises(ValueError, match="both end codes"):
        loop.linearity(np.arange(1, 256), 1, 256)
    with pytest.raises(ValueError, match="beyond"):
        loop.linearity(np.arange(0, 258), 1, 256)


def test_a_missing_code_reads_minus_one():
    codes = np.repeat(np.arange(8), 4)
    codes = codes[codes != 3]
    dnl, _ = loop.linearity(codes, 4, 8)
    assert dnl[2] == pytest.approx(-1.0)


def test_checked_weights_pass_straight_through():
    checked = loop.check_weights([56, 32, 16, 10, 6, 4, 2, 1])
    assert isinstance(checked, loop.Weights) and checked == DRAFT
    assert loop.check_weights(checked) is checked
    with pytest.raises(ValueError, match="even"):
        loop.check_weights((55, 33, 16, 10, 6, 4, 2, 1))


def test_ramp_points_against_the_closed_form():
    # half = 4 + 2 = 6 LSB, 24 points at -6 + (i + 1/2) / 2
    vin = loop.ramp(4, 2)
    assert vin.size == 24
    assert vin[0] == pytest.approx(-5.75, abs=1e-12)
    assert vin[11:13] == pytest.approx([-0.25, 0.25], abs=1e-12)
    assert vin[-1] == pytest.approx(5.75, abs=1e-12)


def test_common_mode_sigma_of_the_last_step_by_hand():
    # (4, 2, 1): units 0-1 and 2 high, 3-4 and 5 low, 6 last, 7 extra; sum m^2 - S^2 / 8 a side
    #   after 1 (P high)   P 2 - 4/8,  N 2 - 4/8     = 3
    #   after 0 (N high)   P 3 - 1/8,  N 3 - 1/8     = 46/8
    #   after 1 (P last)   P 4 - 4/8,  N 3 - 1/8     = 51/8
    found = loop.common_mode_sigma_lsb((4, 2, 1), 1.0, 0.0, [1, 0, 1])
    expected = [0.0, 0.5 * np.sqrt(3), 0.5 * np.sqrt(46 / 8), 0.5 * np.sqrt(51 / 8)]
    assert found == pytest.approx(expected, rel=1e-12)

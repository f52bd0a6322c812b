# ----------------------------------------------------------------------
# test_mismatch.py  capacitor mismatch equations against a Monte Carlo
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from suggestsar.core import loop, mismatch

DRAFT = (56, 32, 16, 10, 6, 4, 2, 1)


def test_unit_sigma_by_hand():
    assert mismatch.unit_sigma(0.01, 2.4, 2.4) == pytest.approx(0.01 / 2.4)
    assert mismatch.unit_sigma(0.01, 2.4, 6.0) == pytest.approx(0.01 / math.sqrt(14.4))
    for bad in [(0.0, 1, 1), (0.01, 0, 1), (0.01, 1, -1)]:
        with pytest.raises(ValueError):
            mismatch.unit_sigma(*bad)


def test_weight_sigmas_grow_with_the_root_of_the_units():
    found = mismatch.weight_sigmas(DRAFT, 0.01)
    assert found[0] == pytest.approx(math.sqrt(56) * 0.01)
    assert found[-1] == pytest.approx(0.01)


def test_carry_transitions_of_the_draft_weights():
    # the design review (case R5) names 71/72, 127/128 and 183/184 for this weight set
    found = mismatch.linearity(DRAFT, 0.01, 4.0)
    order = np.argsort(-found.dnl_sigma)
    worst = sorted(int(i) + 1 for i in order[:6])
    assert worst == [71, 72, 127, 128, 183, 184]
    # the mid-scale transition is the first comparison against zero, which no capacitor sets
    rows, deciding = mismatch.transitions(DRAFT, 4.0)
    assert deciding[127] == 0 and not rows[127].any()


def test_worst_dnl_sigma_close_to_all_units_switched():
    # at 127 every weight flips, so 127 unit errors add, less the share of the end-point gain
    found = mismatch.linearity(DRAFT, 0.01, 0.0)
    code, sigma = found.dnl_worst
    assert code in (127, 128)
    assert sigma == pytest.approx(math.sqrt(127) * 0.01, rel=0.05)


# Weights (2, 1) in closed form. Each side holds four one-unit groups, high h, low l, the one-unit
# weight u and the dummy d, so every group error (named after its group) has sigma s. With
# r = 1 / (4 + c_p) and E the error sum of a side, each transition moves to first order by
#   T1 = -l_p - h_n - u_n + r E_p + 2r E_n      T5 = h_p + l_n - u_n - r E_p
#   T2 = -l_p - h_n + r E_p + r E_n             T6 = h_p + l_n - r E_p - r E_n
#   T3 = -l_p - h_n + u_p + r E_n               T7 = h_p + l_n + u_p - 2r E_p - r E_n
# and T4 = 0, the first comparison against zero. The span T7 - T1 takes every switched group
# with 1 - 3r and every dummy with -3r. The code widths are
#   u_n - r E_n, u_p - r E_p, l_p + h_n - u_p - r E_n, h_p + l_n - u_n - r E_p,
#   u_n - r E_n, u_p - r E_p
# and DNL is each width less a sixth of the span. INL at code c is T_c - T1 less (c - 1)/6 of
# the span. Summing the squared coefficients gives, in units of s^2:
#   DNL variance   5/6 - r + 2r^2 at codes 1, 2, 5, 6 and 17/6 - r + 2r^2 at codes 3, 4
#   INL variance   0, 5/6 - r + 2r^2, 4/3, 3/2 - r + 2r^2, 4/3, 5/6 - r + 2r^2, 0
@pytest.mark.parametrize("parasitic", [0.0, 4.0])
def test_linear_sigmas_of_a_two_weight_array_by_hand(parasitic):
    sigma_unit = 0.01
    r = 1 / (4 + parasitic)
    edge = 5 / 6 - r + 2 * r * r
    middle = 17 / 6 - r + 2 * r * r
    centre = 3 / 2 - r + 2 * r * r
    found = mismatch.linearity((2, 1), sigma_unit, parasitic)

    dnl = sigma_unit * np.sqrt([edge, edge, middle, middle, edge, edge])
    assert found.dnl_sigma.shape == (6,)
    assert found.dnl_sigma == pytest.approx(dnl, rel=1e-9, abs=0)

    # the end points are zero up to rounding of the span
    inl = sigma_unit * np.sqrt([edge, 4 / 3, centre, 4 / 3, edge])
    assert found.inl_sigma.shape == (7,)
    assert found.inl_sigma[1:-1] == pytest.approx(inl, rel=1e-9, abs=0)
    assert found.inl_sigma[[0, -1]] == pytest.approx([0.0, 0.0], rel=0, abs=1e-15 * sigma_unit)


def test_worst_picks_the_greatest_in_both_orders():
    low_high = mismatch.Linearity(np.array([0.1, 0.3]), np.array([0.0, 0.2, 0.0]), np.zeros(3))
    high_low = mismatch.Linearity(np.array([0.3, 0.1]), np.array([0.0, 0.1, 0.0]), np.zeros(3))
    assert low_high.dnl_worst == (2, 0.3) and high_low.dnl_worst == (1, 0.3)
    assert low_high.inl_worst == (2, 0.2)


def monte_carlo(weights, sigma_unit, parasitic, dies, per_lsb, seed):
    rng = np.random.default_rng(seed)
    units = sum(weights) + 1
    up, down = [], []
    for _ in range(dies):
        errors = {side: rng.normal(0.0, sigma_unit, units) for side in loop.SIDES}
        rise, fall = loop.steps(loop.drawn(weights, errors, parasitic))
        up.append(rise)
        down.append(fall)
    up, down = np.array(up), np.array(down)
    vin = loop.ramp(units, per_lsb)
    dnl, inl = [], []
    for start in range(0, dies, 50):
        codes, _ = loop.convert(vin[None, :], weights, up[start:start + 50, None, :],
                                down[start:start + 50, None, :])
        for row in codes:
            d, i = loop.linearity(row, per_lsb, 2 * units)
            dnl.append(d)
            inl.append(i)
    return np.array(dnl), np.array(inl)


def test_linear_sigmas_against_a_behavioural_monte_carlo():
    # second method: 300 dies through the behavioural loop, seed fixed. The linear model takes
    # the first comparison at a transition's level and ignores the later ones that the
    # redundancy adds there, which makes it up to about a quarter pessimistic at the carries.
    sigma_unit = 0.02
    dnl, inl = monte_carlo(DRAFT, sigma_unit, 4.0, 300, 32, 20261224)
    found = mismatch.linearity(DRAFT, sigma_unit, 4.0)
    assert dnl.std(axis=0).max() == pytest.approx(found.dnl_worst[1], rel=0.2)
    assert inl.std(axis=0).max() == pytest.approx(found.inl_worst[1], rel=0.2)
    assert found.dnl_worst[1] >= 0.95 * dnl.std(axis=0).max()


def test_failure_fraction_limits():
    found = mismatch.Linearity(np.array([0.1]), np.array([0.0, 0.1, 0.0]), np.zeros(3))
    # one code at 5 sigma for DNL, one at 7.5 sigma for INL
    expected = 2 * (0.5 * math.erfc(5 / math.sqrt(2))) + 2 * (0.5 * math.erfc(7.5 / math.sqrt(2)))
    assert mismatch.failure_fraction(found, 0.5, 0.75) == pytest.approx(expected, rel=1e-9)
    with pytest.raises(ValueError):
        mismatch.failure_fraction(found, 0.0, 0.75)
    garbled = mismatch.Linearity(np.array([np.nan]), np.array([0.0, 0.1, 0.0]), np.zeros(3))
    with pytest.raises(ValueError):
        mismatch.failure_fraction(garbled, 0.5, 0.75)


def test_side_for_yield_meets_the_share_just_there():
    side = mismatch.side_for_yield(DRAFT, 0.01, 0.5, 0.75, 1e-3, 4.0)
    at = mismatch.linearity(DRAFT, 0.01 / side, 4.0)
    below = mismatch.linearity(DRAFT, 0.01 / (side * 0.99), 4.0)
    assert mismatch.failure_fraction(at, 0.5, 0.75) <= 1e-3
    assert mismatch.failure_fraction(below, 0.5, 0.75) > 1e-3


def test_side_for_yield_refuses_the_impossible():
    with pytest.raises(ValueError, match="no unit"):
        mismatch.side_for_yield(DRAFT, 0.01, 1e-4, 0.75, 1e-3, 4.0, largest_um=10.0)
    with pytest.raises(ValueError, match="fraction"):
        mismatch.side_for_yield(DRAFT, 0.01, 0.5, 0.75, 1.0, 4.0)


def test_weights_without_a_level_at_every_transition_refused():
    # 8 then 2 and 1 cannot reach the levels between 3 and 8
    with pytest.raises(ValueError, match="no comparison"):
        mismatch.transitions((8, 2, 1))

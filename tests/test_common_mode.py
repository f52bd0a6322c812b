# ----------------------------------------------------------------------
# test_common_mode.py  top-plate common mode of the split-half arrays
# ----------------------------------------------------------------------
from pathlib import Path

import jinja2
import numpy as np
import pytest

from suggestsar.core import loop
from suggestsar.sim import ngspice

CASES = Path(__file__).resolve().parent / "cases" / "common_mode"
SMALL = (4, 2, 1)
SMALL_PARASITIC = 1.0
VDD = 1.2
UNIT_FF = 10.0
INPUT_DIFFERENTIAL = 0.1
SIM_TOLERANCE = 1e-4
DRAFT = (64, 30, 16, 8, 4, 2, 2, 1)
DRAFT_PARASITIC = 4.0
SIGMA_UNIT = 0.01
DIES = 4000
SEED = 20240611


def unit_count(weights):
    return sum(weights) + 1


def side_errors(weights, **errors):
    """Unit errors of both sides, zero except those given as index: error per side."""
    found = {}
    for side in loop.SIDES:
        found[side] = np.zeros(unit_count(weights))
        for index, error in errors.get(side, {}).items():
            found[side][index] = error
    return found


# ----------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------

@pytest.mark.parametrize("decisions", [(1, 0, 1), (0, 1, 0)])
def test_nominal_small_array_by_hand(decisions):
    # 8 units a side plus c_p, so one unit moves its top plate by 1/9 VDD. Weights 4 and 2 move
    # equal halves on opposite sides in opposite directions and leave the common mode at 0.5.
    # The last unit drops one top plate by 1/9, the common mode by 1/18 to 4/9 = 0.4444444.
    array = loop.nominal(SMALL, SMALL_PARASITIC)
    found = loop.common_modes(array, decisions)
    assert found == pytest.approx([0.5, 0.5, 0.5, 0.4444444], abs=1e-7)


def test_unequal_halves_by_hand():
    # unit 0 of side p sits in the high half of weight 4 and is 10 % large, so p holds 9.1 units
    # and n holds 9. Along path 1, 0, 1:
    #   weight 4  p falls 2.1/9.1 = 3/13, n rises 2/9,  common mode -(3/13 - 2/9)/2  = -1/234
    #   weight 2  p rises 1/9.1 = 10/91,  n falls 1/9,  common mode -(1/9 - 10/91)/2 = -1/1638
    #   weight 1  p falls 10/91,                        common mode -5/91
    # giving 0.5, 0.5 - 1/234, 0.5 - 4/819 and 0.5 - 7/117
    array = loop.drawn(SMALL, side_errors(SMALL, p={0: 0.1}), SMALL_PARASITIC)
    found = loop.common_modes(array, (1, 0, 1))
    assert found == pytest.approx([0.5, 0.4957265, 0.4951160, 0.4401709], abs=1e-7)


# ----------------------------------------------------------------------
# ngspice
# ----------------------------------------------------------------------

def render(array, decisions):
    environment = jinja2.Environment(loader=jinja2.FileSystemLoader(CASES), trim_blocks=True,
                                     lstrip_blocks=True, undefined=jinja2.StrictUndefined)
    groups = {side: {"high": [float(c) for c in array.high[side]],
                     "low": [float(c) for c in array.low[side]],
                     "last": float(array.last[side]),
                     "dummy": float(array.dummy[side]),
                     "parasitic": array.parasitic}
              for side in loop.SIDES}
    return environment.get_template("array.sp.j2").render(
        vdd=VDD, unit=UNIT_FF, vin_p=VDD / 2 + INPUT_DIFFERENTIAL / 2,
        vin_n=VDD / 2 - INPUT_DIFFERENTIAL / 2, decisions=list(decisions), arrays=groups)


def simulate(array, decisions, workdir):
    deck = render(array, decisions)
    assert deck.startswith("* "), "the deck must open with its title line"
    output = ngspice.run(deck, workdir, "array", timeout_s=120)
    names = [f"cm{k}" for k in range(len(array.weights) + 1)]
    found = ngspice.measures(output, names)
    return np.array([found[name] for name in names])


def small_drawn():
    # Take a 5 % unit spread so the group mismatch shows well above the tolerance.
    rng = np.random.default_rng(SEED)
    errors = {side: rng.normal(0.0, 0.05, unit_count(SMALL)) for side in loop.SIDES}
    return loop.drawn(SMALL, errors, SMALL_PARASITIC)


@pytest.mark.parametrize("decisions", [(1, 0, 1), (0, 1, 0)])
@pytest.mark.parametrize("kind", ["nominal", "drawn"])
def test_ideal_switch_array_in_ngspice(kind, decisions, tmp_path):
    array = loop.nominal(SMALL, SMALL_PARASITIC) if kind == "nominal" else small_drawn()
    expected = loop.common_modes(array, decisions)
    simulated = simulate(array, decisions, tmp_path)
    assert simulated == pytest.approx(expected, abs=SIM_TOLERANCE)


def test_drawn_array_moves_the_common_mode():
    nominal = loop.common_modes(loop.nominal(SMALL, SMALL_PARASITIC), (1, 0, 1))
    drawn = loop.common_modes(small_drawn(), (1, 0, 1))
    assert np.abs(drawn - nominal).max() > 10 * SIM_TOLERANCE


# ----------------------------------------------------------------------
# Spread
# ----------------------------------------------------------------------

MID_SCALE = (1, 0, 0, 0, 0, 0, 0, 0)
FULL_SCALE = (1, 1, 1, 1, 1, 1, 1, 1)


@pytest.mark.parametrize("decisions", [
    MID_SCALE,
    FULL_SCALE,
])
def test_spread_against_monte_carlo(decisions):
    rng = np.random.default_rng(SEED)
    nominal = loop.common_modes(loop.nominal(DRAFT, DRAFT_PARASITIC), decisions)
    deviations = np.empty((DIES, len(DRAFT) + 1))
    for die in range(DIES):
        errors = {side: rng.normal(0.0, SIGMA_UNIT, unit_count(DRAFT)) for side in loop.SIDES}
        array = loop.drawn(DRAFT, errors, DRAFT_PARASITIC)
        deviations[die] = loop.common_modes(array, decisions) - nominal
    lsb_per_vdd = unit_count(DRAFT) + DRAFT_PARASITIC
    measured = lsb_per_vdd * deviations.std(axis=0, ddof=1)
    predicted = loop.common_mode_sigma_lsb(DRAFT, SIGMA_UNIT, DRAFT_PARASITIC, decisions)
    assert predicted.shape == measured.shape
    for k in (5, len(DRAFT)):
        assert measured[k] == pytest.approx(predicted[k], rel=0.10), f"comparison {k}"


# ----------------------------------------------------------------------
# Bad input
# ----------------------------------------------------------------------

@pytest.mark.parametrize("decisions", [
    (1, 0),
    (1, 0, 1, 1),
    (1, 2, 0),
])
def test_bad_decisions(decisions):
    with pytest.raises(ValueError):
        loop.common_modes(loop.nominal(SMALL, SMALL_PARASITIC), decisions)


def test_worst_spread_is_the_largest_path_at_every_comparison():
    weights, sigma_unit, parasitic = (8, 4, 2, 1), 0.01, 1.0
    worst = loop.common_mode_sigma_worst(weights, sigma_unit, parasitic)
    paths = [[(p >> k) & 1 for k in range(4)] for p in range(16)]
    spreads = np.array([loop.common_mode_sigma_lsb(weights, sigma_unit, parasitic, p) for p in paths])
    assert np.allclose(worst, spreads.max(axis=0))
    # paths that move one way on each side see the spread of the side's total as well
    full = loop.common_mode_sigma_lsb(weights, sigma_unit, parasitic, [1, 1, 1, 1])
    middle = loop.common_mode_sigma_lsb(weights, sigma_unit, parasitic, [1, 0, 0, 0])
    assert not np.allclose(full[1:], middle[1:])

# ----------------------------------------------------------------------
# test_noisefit.py  probit fit, selection, spectra and log parsing
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy import signal, stats

from suggestsar.characterise import noisefit
from suggestsar.characterise.noisefit import FitError


def decisions(sigma, offset, count, seed, span=3.0):
    rng = np.random.default_rng(seed)
    inputs = offset + span * sigma * np.linspace(-1, 1, count)
    ones = rng.random(count) < stats.norm.cdf((inputs - offset) / sigma)
    return inputs, ones.astype(int)


def trnoise(amplitude, interval, count, step, seed):
    """Gaussian values every interval, linearly interpolated, as ngspice's trnoise."""
    rng = np.random.default_rng(seed)
    values = rng.normal(0, amplitude, count + 1)
    grid = np.arange(0, count * interval, step)
    return np.interp(grid, np.arange(count + 1) * interval, values)


# ----------------------------------------------------------------------
# Probit fit
# ----------------------------------------------------------------------

def test_known_sigma_is_recovered():
    inputs, ones = decisions(0.8e-3, 0.2e-3, 6000, seed=11)
    fit = noisefit.probit_fit(inputs, ones)
    assert fit.sigma == pytest.approx(0.8e-3, rel=0.05)
    assert abs(fit.sigma - 0.8e-3) < 4 * fit.sigma_stderr
    assert fit.offsets[0] == pytest.approx(0.2e-3, abs=0.05e-3)
    assert fit.count == 6000


def test_groups_share_sigma_and_keep_offsets():
    low = decisions(0.5e-3, -30e-3, 3000, seed=5)
    high = decisions(0.5e-3, 1e-3, 3000, seed=6)
    fit = noisefit.probit_fit(np.concatenate([low[0], high[0]]),
                              np.concatenate([low[1], high[1]]),
                              [1] * 3000 + [0] * 3000)
    assert fit.sigma == pytest.approx(0.5e-3, rel=0.06)
    assert fit.offsets[1] == pytest.approx(-30e-3, abs=0.05e-3)
    assert fit.offsets[0] == pytest.approx(1e-3, abs=0.05e-3)


@pytest.mark.parametrize("true_sigma, passes", [(0.29, True), (0.31, False)])
def test_either_side_of_the_limit(true_sigma, passes):
    inputs, ones = decisions(true_sigma, 0.05, 80000, seed=1)
    fit = noisefit.probit_fit(inputs, ones)
    assert bool(fit.sigma <= 0.3) is passes
    assert fit.sigma_stderr < 0.005


def test_hand_worked_two_levels():
    # 3 of 20 ones at -1 mV and 17 of 20 at +1 mV: Phi(-1/s) = 0.15, so
    # s = 1 / 1.0364334 = 0.964847 mV and the offset is zero.
    inputs = [-1e-3] * 20 + [1e-3] * 20
    ones = [1] * 3 + [0] * 17 + [1] * 17 + [0] * 3
    fit = noisefit.probit_fit(inputs, ones)
    assert fit.sigma == pytest.approx(0.964847e-3, rel=1e-4)
    assert fit.offsets[0] == pytest.approx(0.0, abs=1e-9)


def test_hand_worked_standard_error():
    # Same two levels, z = +-z0 with Phi(-z0) = 0.15. Each decision adds
    # w g g^T to the information in (offset, sigma), with w = phi(z)^2 / (Phi (1 - Phi))
    # and g = -(1, z) / s. The z terms cancel between the levels, so the matrix is
    # diagonal and the sigma term is 40 w z0^2 / s^2, giving
    # stderr = s / (z0 sqrt(40 w)) = 0.225419 mV.
    inputs = [-1e-3] * 20 + [1e-3] * 20
    ones = [1] * 3 + [0] * 17 + [1] * 17 + [0] * 3
    fit = noisefit.probit_fit(inputs, ones)

    z0 = -stats.norm.ppf(0.15)
    s = 1e-3 / z0
    w = stats.norm.pdf(z0) ** 2 / (0.15 * 0.85)
    expected = s / (z0 * math.sqrt(40 * w))
    assert expected == pytest.approx(0.225419e-3, rel=1e-6, abs=0)
    assert fit.sigma_stderr == pytest.approx(expected, rel=1e-9, abs=0)


def test_karber_centre_of_a_step():
    inputs = np.linspace(-1, 1, 21)
    assert noisefit.karber_centre(inputs, (inputs > 0.25).astype(int)) == pytest.approx(0.25,
                                                                                          abs=0.1)


def test_separation_gap():
    assert noisefit.separation([0.1, 0.2, 0.3, 0.4], [0, 0, 1, 1]) == (0.2, 0.3)
    assert noisefit.separation([0.1, 0.2, 0.3, 0.4], [0, 1, 0, 1]) is None
    with pytest.raises(FitError, match="one kind"):
        noisefit.separation([0.1, 0.2], [1, 1])


def test_separation_of_a_tie_is_no_gap():
    assert noisefit.separation([0.1, 0.2, 0.2, 0.3], [0, 0, 1, 1]) is None
    assert noisefit.separation([0.1, 0.2, 0.2, 0.3], [0, 1, 0, 1]) is None
    assert noisefit.separation([0.1, 0.2, 0.2001, 0.3], [0, 0, 1, 1]) == (0.2, 0.2001)


@pytest.mark.parametrize("inputs, ones, message", [
    ([], [], "none given"),
    ([0.1, 0.2, 0.3], [1, 1, 1], "every decision is one"),
    ([0.1, 0.2, 0.3], [0, 0, 0], "every decision is zero"),
    ([0.1, 0.2, 0.3, 0.4], [0, 0, 1, 1], "separate perfectly"),
    ([0.1, 0.2, 0.3], [0, 1], "2 outcomes for 3 inputs"),
    ([0.1, 0.2, 0.3], [0, 2, 1], "must be 0 or 1"),
    ([0.1, math.nan, 0.3], [0, 1, 1], "not all finite"),
])
def test_unusable_decisions_fail(inputs, ones, message):
    with pytest.raises(FitError, match=message):
        noisefit.probit_fit(inputs, ones)


def test_decisions_that_ignore_the_input_fail():
    rng = np.random.default_rng(8)
    inputs = np.linspace(-1, 1, 400)
    with pytest.raises(FitError):
        noisefit.probit_fit(inputs, (rng.random(400) < 0.5).astype(int))


def test_one_separated_group_fails():
    inputs = [0.1, 0.2, 0.3, 0.4] * 2
    with pytest.raises(FitError, match="group b"):
        noisefit.probit_fit(inputs, [0, 1, 0, 1, 0, 0, 1, 1], ["a"] * 4 + ["b"] * 4)


# ----------------------------------------------------------------------
# Selection and sizing
# ----------------------------------------------------------------------

def test_worst_picks_the_larger_in_either_order():
    assert noisefit.worst({"cm50": 0.12, "cm98": 0.19}) == ("cm98", 0.19)
    assert noisefit.worst({"cm98": 0.19, "cm50": 0.12}) == ("cm98", 0.19)
    assert noisefit.worst({"cm50": 0.21, "cm98": 0.19}) == ("cm50", 0.21)
    assert noisefit.worst({"cm98": 0.19, "cm50": 0.21}) == ("cm50", 0.21)


@pytest.mark.parametrize("values", [{}, {"cm50": math.nan, "cm98": 0.1},
                                    {"cm50": 0.1, "cm98": math.inf}])
def test_worst_refuses_missing_values(values):
    with pytest.raises(FitError):
        noisefit.worst(values)


def test_trnoise_amplitude_and_prediction():
    assert noisefit.trnoise_amplitude(1e-16, 5e-12) == pytest.approx(math.sqrt(1e-5))
    assert noisefit.predicted_sigma(1e-16, 50e-12) == pytest.approx(1e-3)
    with pytest.raises(FitError):
        noisefit.trnoise_amplitude(0.0, 5e-12)


@pytest.mark.parametrize("density, integration_time", [
    (0.0, 50e-12), (1e-16, 0.0), (-1e-16, 50e-12), (1e-16, -50e-12), (math.nan, 50e-12),
])
def test_predicted_sigma_refuses_zero_and_negative(density, integration_time):
    with pytest.raises(FitError, match="must be positive"):
        noisefit.predicted_sigma(density, integration_time)


# ----------------------------------------------------------------------
# Spectra
# ----------------------------------------------------------------------

def test_trnoise_density_matches_its_sizing():
    density, interval = 2e-16, 4e-12
    amplitude = noisefit.trnoise_amplitude(density, interval)
    record = trnoise(amplitude, interval, 60000, interval / 2, seed=3)
    band = (0.1 / interval / 8, 0.1 / interval)
    measured = noisefit.band_density(record, interval / 2, band, 512)
    flat = noisefit.spectrum_in_band([1e6, 1e12], [density, density], band,
                                     trnoise_step=interval)
    assert measured / flat == pytest.approx(1.0, abs=0.06)

    # its rms over time is sqrt(2/3) NA, so sizing by rms would put the density 3/2 high
    fine = trnoise(amplitude, interval, 20000, interval / 16, seed=5)
    assert np.sqrt(np.mean(fine ** 2)) == pytest.approx(math.sqrt(2 / 3) * amplitude, rel=0.03)
    doubled = trnoise(amplitude * math.sqrt(2), interval, 60000, interval / 2, seed=4)
    assert noisefit.band_density(doubled, interval / 2, band, 512) / flat == pytest.approx(
        2.0, abs=0.12)


def test_spectrum_helpers_refuse_bad_input():
    with pytest.raises(FitError):
        noisefit.band_density(np.zeros(100), 1e-12, (1e9, 1e10), 512)
    with pytest.raises(FitError):
        noisefit.band_density(np.ones(5000), 1e-12, (1e9, 1e12), 512)
    with pytest.raises(FitError):
        noisefit.density_at([1e6, 1e9], [1e-17, 1e-17], 1e10)
    with pytest.raises(FitError):
        noisefit.spectrum_in_band([1e9, 1e6], [1e-17, 1e-17], (1e7, 1e8))
    assert noisefit.density_at([1e6, 1e8], [1e-16, 1e-18], 1e7) == pytest.approx(1e-17)


# Segments of 512 with half overlap start every 256 samples, and 256 is prime to the
# period 1023, so the 1023 segments of this record meet every phase of the sequence once.
# Averaged over phase, the two-level autocorrelation of the sequence (1023 at lag 0, -1
# elsewhere) gives a one-sided density of exactly 2 (1 + 1/1023) / fs in every bin from
# bin 2 up, where the periodic Hann window leaks nothing from DC.
SEQUENCE = np.tile(1.0 - 2.0 * signal.max_len_seq(10)[0], 257)[:2 ** 18]
STEP = 1e-9
BIN = 1 / (512 * STEP)
FLAT = 2 * (1 + 1 / 1023) * STEP


@pytest.mark.parametrize("band", [(1.9 * BIN, 254.1 * BIN), (1.9 * BIN, 4.1 * BIN),
                                  (98.9 * BIN, 101.1 * BIN), (198.9 * BIN, 201.1 * BIN)])
def test_band_density_of_a_flat_sequence(band):
    assert noisefit.band_density(SEQUENCE, STEP, band, 512) == pytest.approx(FLAT, rel=1e-9)
    assert noisefit.band_density(4 * SEQUENCE, STEP, band, 512) == pytest.approx(16 * FLAT,
                                                                                 rel=1e-9)


def test_band_density_needs_three_bins():
    assert noisefit.band_density(SEQUENCE, STEP, (1.9 * BIN, 4.1 * BIN), 512) > 0
    with pytest.raises(FitError, match="2 bins in the band"):
        noisefit.band_density(SEQUENCE, STEP, (1.9 * BIN, 3.9 * BIN), 512)


def test_band_density_edges():
    nyquist = 0.5 / STEP
    wide = noisefit.band_density(SEQUENCE, STEP, (1e-3, nyquist * (1 - 1e-9)), 512)
    assert wide == pytest.approx(FLAT, rel=0.01)
    for band in [(0.0, 10 * BIN), (-BIN, 10 * BIN), (2 * BIN, nyquist), (10 * BIN, 2 * BIN)]:
        with pytest.raises(FitError, match="outside the record"):
            noisefit.band_density(SEQUENCE, STEP, band, 512)


@pytest.mark.parametrize("frequency, density", [
    ([1e6],           [2e-16]),
    ([1e6, 1e9],      [2e-16, 2e-16, 2e-16]),
    ([1e6, 1e9, 1e8], [2e-16, 2e-16, 2e-16]),
])
def test_spectrum_in_band_refuses_a_bad_table(frequency, density):
    # the band lies inside the table's first and last frequency, so only the table check can refuse it
    band = (frequency[0], frequency[-1])
    with pytest.raises(FitError, match="frequencies must rise"):
        noisefit.spectrum_in_band(frequency, density, band)


def test_trnoise_shape_matches_its_integral():
    low, high, interval = 1e9, 1e10, 1e-11
    model = noisefit.spectrum_in_band([1e6, 1e12], [3e-16, 3e-16], (low, high),
                                      trnoise_step=interval)

    # sin^4 u / u^4 = (3 - 4 cos 2u + cos 4u) / (8 u^4), integrated term by term
    start, stop = math.pi * low * interval, math.pi * high * interval
    integral = 0.0
    for k in range(2, 20):
        term = (-1) ** k * (4 ** (2 * k) - 4 * 4 ** k) / (8 * math.factorial(2 * k))
        integral += term * (stop ** (2 * k - 3) - start ** (2 * k - 3)) / (2 * k - 3)
    average = integral / (stop - start)

    # the model averages 200 points over the band, which here lies 4e-5 below the integral
    assert model / 3e-16 == pytest.approx(average, rel=2e-4)
    assert average == pytest.approx(0.97608, abs=1e-5)


def test_spectrum_in_band_edges():
    frequency, density = [1e6, 1e7, 1e9], [2e-16, 2e-16, 2e-16]
    assert noisefit.spectrum_in_band(frequency, density, (1e6, 1e9)) == pytest.approx(2e-16)
    for band in [(1e6 * (1 - 1e-9), 1e9), (1e6, 1e9 * (1 + 1e-9))]:
        with pytest.raises(FitError, match="outside the sweep"):
            noisefit.spectrum_in_band(frequency, density, band)


def test_density_at_on_a_longer_table():
    frequency, density = [1e6, 1e7, 1e8], [1e-16, 1e-17, 1e-19]
    assert noisefit.density_at(frequency, density, 10 ** 7.5) == pytest.approx(1e-18, rel=1e-12)
    assert noisefit.density_at(frequency, density, 10 ** 6.5) == pytest.approx(10 ** -16.5,
                                                                               rel=1e-12)
    assert noisefit.density_at(frequency, density, 1e6) == pytest.approx(1e-16, rel=1e-12)
    assert noisefit.density_at(frequency, density, 1e8) == pytest.approx(1e-19, rel=1e-12)
    for at in [1e6 * (1 - 1e-9), 1e8 * (1 + 1e-9)]:
        with pytest.raises(FitError, match="outside the sweep"):
            noisefit.density_at(frequency, density, at)


@pytest.mark.parametrize("frequency", [[1e6, 1e7, 1e7, 1e8], [1e6, 1e6, 1e8], [1e6, 1e8, 1e7]])
def test_density_at_refuses_a_table_that_does_not_rise(frequency):
    with pytest.raises(FitError, match="strictly rising"):
        noisefit.density_at(frequency, [1e-16] * len(frequency), 5e6)


@pytest.mark.parametrize("frequency, density, text", [
    ([1e6, 1e7, 1e8], [1e-16, 1e-17],        "3 frequencies against 2 densities"),
    ([1e6, 1e7],      [1e-16, 1e-17, 1e-18], "2 frequencies against 3 densities"),
    ([1e6],           [1e-16],               "1 frequencies against 1 densities"),
    ([0.0, 1e7],      [1e-16, 1e-17],        "strictly rising"),
    ([1e6, np.nan],   [1e-16, 1e-17],        "strictly rising"),
    ([1e6, 1e7],      [0.0, 1e-17],          "not a positive number"),
    ([1e6, 1e7],      [1e-16, -1e-17],       "not a positive number"),
    ([1e6, 1e7],      [1e-16, np.inf],       "not a positive number"),
])
def test_density_at_refuses_a_garbled_table(frequency, density, text):
    with pytest.raises(FitError, match=text):
        noisefit.density_at(frequency, density, 2e6)


# ----------------------------------------------------------------------
# ngspice output
# ----------------------------------------------------------------------

LOG = """Circuit: * comp_noise: clocked decisions
Reset re-loads circuit * comp_noise
tran simulation interrupted
decision 0 -1.0000000e-03 3.06463E-06 1.07991 4.0123E-10
decision 1 5.0000000e-04 1.0799 1.08 3.9E-10
doAnalyses: pause requested
decision 2 1.2000000e-03 1.07996 1.07999 3.71E-10
"""


def test_decisions_are_read():
    inputs, outp, settled = noisefit.parse_decisions(LOG, 3)
    assert inputs.tolist() == [-1e-3, 5e-4, 1.2e-3]
    assert outp[0] == pytest.approx(3.06463e-6)
    assert settled[2] == pytest.approx(1.07999)


@pytest.mark.parametrize("text, expected, message", [
    (LOG, 4, "3 decisions, 4 expected"),
    ("", 1, "0 decisions"),
    (LOG.replace("3.06463E-06", "abc"), 3, "unreadable line"),
    (LOG.replace("1.0799 1.08", "1.0799"), 3, "unreadable line"),
    (LOG.replace("3.06463E-06", "nan"), 3, "unreadable line"),
    (LOG.replace("decision 1 ", "decision 7 "), 3, "out of order"),
])
def test_garbled_decisions_fail(text, expected, message):
    with pytest.raises(FitError, match=message):
        noisefit.parse_decisions(text, expected)


def test_tables_are_read_or_refused():
    table = noisefit.read_table(" 1e6 2e-8 1e6 3e-9\n 1e7 1.9e-8 1e7 2.9e-9\n", 4)
    assert table.shape == (2, 4)
    with pytest.raises(FitError, match="empty"):
        noisefit.read_table("\n", 4)
    with pytest.raises(FitError, match="unreadable"):
        noisefit.read_table("1e6 2e-8 x 3e-9\n", 4)
    with pytest.raises(FitError, match="not 4 finite"):
        noisefit.read_table("1e6 2e-8 1e6\n", 4)

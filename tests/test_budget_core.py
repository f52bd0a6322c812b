# ----------------------------------------------------------------------
# test_budget_core.py  noise, SNDR and period equations
# ----------------------------------------------------------------------
import math

import numpy as np
import pytest

from suggestsar.core import budget as eq


def test_ktc_of_one_picofarad_at_300_kelvin():
    assert eq.ktc_v(1e-12, 300 - eq.ZERO_CELSIUS) == pytest.approx(64.4e-6, rel=1e-3, abs=0)
    assert eq.ktc_differential_v(1e-12, 300 - eq.ZERO_CELSIUS) == pytest.approx(
        math.sqrt(2) * 64.4e-6, rel=1e-3, abs=0)


def test_ktc_refuses_nonsense():
    with pytest.raises(ValueError):
        eq.ktc_v(0.0, 27)
    with pytest.raises(ValueError):
        eq.ktc_v(1e-12, -274)


def test_eight_bit_quantiser():
    assert eq.ideal_sndr_db(8) == pytest.approx(49.9, abs=0.05)
    assert eq.ideal_sndr_db(8, 0.5) == pytest.approx(49.42, abs=0.01)
    assert eq.quantisation_lsb() == pytest.approx(0.2887, abs=1e-4)


def test_remainder_just_past_the_total():
    assert eq.remainder(0.22, 0.2) == pytest.approx(math.sqrt(0.22 ** 2 - 0.2 ** 2))
    with pytest.raises(ValueError):
        eq.remainder(0.22, 0.2201)
    with pytest.raises(ValueError):
        eq.remainder(0.22, 0.22)


def sndr_by_fft(noise_lsb, trials, seed, points=64, tone_bin=31, backoff_db=0.5):
    """Ideal 8-bit quantiser, coherent tone, white noise ahead of the quantiser."""
    rng = np.random.default_rng(seed)
    amplitude = 128 * 10 ** (-backoff_db / 20)
    n = np.arange(points)
    found = []
    for _ in range(trials):
        x = amplitude * np.sin(2 * np.pi * tone_bin * n / points + rng.uniform(0, 2 * np.pi))
        x = x + rng.uniform(-0.5, 0.5) + rng.normal(0, noise_lsb, points)
        codes = np.clip(np.floor(x) + 0.5, -127.5, 127.5)
        power = np.abs(np.fft.rfft(codes)) ** 2
        found.append(10 * np.log10(power[tone_bin] / (power[1:].sum() - power[tone_bin])))
    return np.mean(found), np.std(found)


@pytest.mark.parametrize("noise", [0.0, 0.22])
def test_sndr_prediction_against_a_64_point_fft(noise):
    # second simulation: the FFT reads about 0.2 dB above the white-noise formula, because the
    # coherent 64-point record leaves DC and the tone bin out of the noise
    signal = eq.sine_rms_lsb(256, 0.5)
    predicted = eq.sndr_db(signal, eq.rss(eq.quantisation_lsb(), noise))
    mean, spread = sndr_by_fft(noise, 2000, 20261224)
    assert mean == pytest.approx(predicted, abs=0.4)
    assert spread == pytest.approx(eq.fft_sndr_sigma_db(64), rel=0.25, abs=0)


def test_fft_spread_of_64_points():
    assert eq.fft_sndr_sigma_db(64) == pytest.approx(4.343 * math.sqrt(2 / 61), rel=1e-3, abs=0)
    with pytest.raises(ValueError):
        eq.fft_sndr_sigma_db(3)


def test_period_split_of_the_plan():
    found = eq.period_split(500.0, 110.0, 9, 2.0, 3.0)
    assert found.cycle_ns == pytest.approx(390 / 9)
    assert found.dac_ns == pytest.approx(390 / 9 - 5)
    assert found.sample_ns + found.cycles * (found.comparator_ns + found.logic_ns + found.dac_ns) \
        == pytest.approx(500.0)


def test_period_split_just_past_the_cycle():
    cycle = 390 / 9
    assert eq.period_split(500.0, 110.0, 9, cycle - 3.0 - 1e-6, 3.0).dac_ns > 0
    with pytest.raises(ValueError, match="do not fit"):
        eq.period_split(500.0, 110.0, 9, cycle - 3.0 + 1e-6, 3.0)
    with pytest.raises(ValueError):
        eq.period_split(0.0, 110.0, 9, 2.0, 3.0)


# A zero period also leaves a negative DAC time, which the later check refuses under its own
# message, so the message is matched.
def test_period_split_refuses_zero_period_and_cycles():
    with pytest.raises(ValueError, match="must be positive"):
        eq.period_split(0.0, 0.0, 9, 2.0, 3.0)
    with pytest.raises(ValueError, match="must be positive"):
        eq.period_split(500.0, 110.0, 0, 2.0, 3.0)


def test_period_split_refuses_zero_dac_time():
    # (100 - 10) / 9 = 10 ns a cycle, all of it comparator and logic
    with pytest.raises(ValueError, match="do not fit"):
        eq.period_split(100.0, 10.0, 9, 4.0, 6.0)


def test_settling_tau_by_hand():
    # 56 LSB to a quarter LSB is ln(224) time constants
    assert eq.settling_tau(38.0e-9, 56, 0.25) == pytest.approx(38.0e-9 / math.log(224))
    with pytest.raises(ValueError):
        eq.settling_tau(1e-9, 0.25, 0.25)
    with pytest.raises(ValueError):
        eq.settling_tau(1e-9, 1.0, 0.0)

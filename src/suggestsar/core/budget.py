# ----------------------------------------------------------------------
# budget.py  noise, SNDR and period equations
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from dataclasses import dataclass

from .comparator import BOLTZMANN

ZERO_CELSIUS = 273.15


# ----------------------------------------------------------------------
# Noise
# ----------------------------------------------------------------------

def quantisation_lsb() -> float:
    return 1.0 / math.sqrt(12.0)


def ktc_v(capacitance_f: float, temp_c: float) -> float:
    """Sampled noise of one capacitor, sqrt(kT/C)."""
    if capacitance_f <= 0:
        raise ValueError("ktc: capacitance must be positive")
    kelvin = temp_c + ZERO_CELSIUS
    if kelvin <= 0:
        raise ValueError("ktc: temperature below absolute zero")
    return math.sqrt(BOLTZMANN * kelvin / capacitance_f)


def ktc_differential_v(side_f: float, temp_c: float) -> float:
    """Both top plates sample their own kT/C, so the difference carries twice the power."""
    return math.sqrt(2.0) * ktc_v(side_f, temp_c)


def rss(*terms: float) -> float:
    return math.sqrt(sum(t * t for t in terms))


def remainder(total: float, *parts: float) -> float:
    """What is left of an rms allotment after the parts; ValueError when nothing is."""
    left = total * total - sum(p * p for p in parts)
    if left <= 0:
        raise ValueError(f"nothing of {total:g} is left after {', '.join(f'{p:g}' for p in parts)}")
    return math.sqrt(left)


# ----------------------------------------------------------------------
# SNDR
# ----------------------------------------------------------------------

def sine_rms_lsb(full_scale_lsb: float, backoff_db: float) -> float:
    """Rms of a sine backoff_db below a full scale given peak to peak."""
    return full_scale_lsb / 2 * 10 ** (-backoff_db / 20) / math.sqrt(2.0)


def sndr_db(signal_rms: float, noise_rms: float) -> float:
    if signal_rms <= 0 or noise_rms <= 0:
        raise ValueError("sndr: signal and noise must be positive")
    return 20 * math.log10(signal_rms / noise_rms)


def ideal_sndr_db(bits: int, backoff_db: float = 0.0) -> float:
    return sndr_db(sine_rms_lsb(2 ** bits, backoff_db), quantisation_lsb())


def fft_sndr_sigma_db(points: int) -> float:
    """Spread of an SNDR read from one coherent FFT of white noise.

    The noise power is summed over every bin but DC and the tone, points - 3 degrees of freedom.
    """
    freedom = points - 3
    if freedom <= 0:
        raise ValueError("fft: too few points")
    return 10 / math.log(10) * math.sqrt(2.0 / freedom)


# ----------------------------------------------------------------------
# Period
# ----------------------------------------------------------------------

@dataclass(frozen=True)
class Period:
    period_ns: float
    sample_ns: float
    cycles: int
    cycle_ns: float
    comparator_ns: float
    logic_ns: float
    dac_ns: float


def period_split(period: float, sample_ns: float, cycles: int,
                 comparator_ns: float, logic_ns: float) -> Period:
    """T = t_sample + N (t_comp + t_logic + t_DAC), solved for t_DAC; times in ns."""
    if period <= 0 or cycles <= 0:
        raise ValueError("period: period and cycles must be positive")
    cycle = (period - sample_ns) / cycles
    dac = cycle - comparator_ns - logic_ns
    if dac <= 0:
        raise ValueError(f"period: {cycles} cycles of {comparator_ns:g} + {logic_ns:g} ns do not fit "
                         f"in {period - sample_ns:g} ns after sampling")
    return Period(period, sample_ns, cycles, cycle, comparator_ns, logic_ns, dac)


def settling_tau(time_s: float, step: float, error: float) -> float:
    """Largest single-pole time constant that settles step to within error in time_s."""
    if step <= error or error <= 0 or time_s <= 0:
        raise ValueError("settling: need time > 0 and 0 < error < step")
    return time_s / math.log(step / error)

# ----------------------------------------------------------------------
# budget.py  noise, mismatch and period budget of a specification
# ----------------------------------------------------------------------
from __future__ import annotations

import math
from pathlib import Path

from .core import budget as eq
from .core.comparator import lsb as lsb_v
from .core import loop, mismatch, trellis
from .core import weights as chooser

CHOSEN_SOURCE = "chosen for the slowest DAC within each step's redundancy"

LARGEST_SIDE_UM = 100.0
REFERENCE_CAP = "typ"


class BudgetError(Exception):
    """One line naming the file and the key."""


def _bisect_side(need, low: float, high: float) -> float:
    """Smallest side in [low, high] for which need(side) holds; need is monotonic."""
    if need(low):
        return low
    if not need(high):
        raise ValueError(f"no side up to {high:g} um")
    for _ in range(60):
        middle = 0.5 * (low + high)
        if need(middle):
            high = middle
        else:
            low = middle
    return high


def _ceil_grid(value: float, grid: float) -> float:
    steps = math.ceil(value / grid - 1e-9)
    return round(steps * grid, 6)


def check_weights(spec, weights) -> tuple[int, ...]:
    """Weights of the switched steps, one fewer than the comparisons, summing to 2**(n-1) - 1."""
    weights = loop.check_weights(weights)
    bits = spec.converter.resolution_bits
    if len(weights) != spec.converter.comparisons - 1:
        raise ValueError(f"weights: {len(weights)} given, {spec.converter.comparisons - 1} needed")
    if sum(weights) != 2 ** (bits - 1) - 1:
        raise ValueError(f"weights: sum {sum(weights)}, must be {2 ** (bits - 1) - 1}")
    return weights


def choose_weights(spec) -> tuple[int, ...]:
    bits = spec.converter.resolution_bits
    choice = chooser.choose(spec.converter.comparisons - 1, 2 ** (bits - 1) - 1,
                            spec.allot.settle_error_lsb)
    return choice.weights


def budget(spec, spec_path, weights=None, cap_model=None, legal_side_um=None, grid_um=None) -> dict:
    """Allotments and predictions of one specification, per corner.

    cap_model, legal_side_um and grid_um come from the kit when not given.
    """
    spec_path = Path(spec_path)

    def error(key, message):
        return BudgetError(f"{spec_path}: {key}: {message}")

    conv, allot = spec.converter, spec.allot
    levels = 2 ** (conv.resolution_bits - 1)
    c_p = allot.top_plate_units
    try:
        if weights is None:
            weights, source = choose_weights(spec), CHOSEN_SOURCE
        else:
            source = "given"
        weights = check_weights(spec, weights)
        sar_trellis = trellis.sar(weights)
    except ValueError as problem:
        raise error("weights", str(problem)) from None
    left = trellis.allowed_left(sar_trellis, allot.settle_error_lsb)

    if cap_model is None:
        from .sim import capmodel
        cap_model = capmodel.load()
    if legal_side_um is None or grid_um is None:
        from .layout import mimfloor
        try:
            found = mimfloor.rules()
            legal_side_um = mimfloor.smallest_legal_side(found)
            grid_um = found.grid_um
        except mimfloor.MimFloorError as problem:
            raise BudgetError(f"cap_cmim floor: {problem}") from None

    # limits of the specification
    dnl_max = spec.row_named("dnl").max
    inl_max = spec.row_named("inl").max
    sndr_min = spec.row_named("sndr").min
    t_conv_max = spec.row_named("t_conv").max

    # noise allotment
    if allot.comparator_noise_lsb >= allot.noise_total_lsb:
        raise error("allot.comparator_noise_lsb",
                    f"{allot.comparator_noise_lsb} LSB leaves nothing of noise_total_lsb "
                    f"{allot.noise_total_lsb} for kT/C")
    ktc_allot = eq.remainder(allot.noise_total_lsb, allot.comparator_noise_lsb)
    signal = eq.sine_rms_lsb(conv.full_scale_lsb, conv.sndr_backoff_db)
    sndr_allot = eq.sndr_db(signal, eq.rss(eq.quantisation_lsb(), allot.noise_total_lsb))
    if sndr_allot < sndr_min + allot.sndr_margin_db:
        raise error("allot.noise_total_lsb",
                    f"{allot.noise_total_lsb} LSB gives {sndr_allot:.2f} dB, under the "
                    f"{sndr_min:g} dB row plus the {allot.sndr_margin_db:g} dB margin")

    # period
    try:
        period = eq.period_split(min(1e3 / conv.sample_rate_msps, t_conv_max),
                                 conv.sample_high_ns + conv.sample_high_tol_ns, conv.comparisons,
                                 allot.comparator_decision_ns, allot.logic_delay_ns)
    except ValueError as problem:
        raise error("converter.sample_rate_msps", str(problem)) from None
    track_ns = conv.sample_high_ns - conv.sample_high_tol_ns

    # unit side by matching
    sigma_1um = cap_model.sigma_rel(1.0, 1.0)
    try:
        matching = mismatch.side_for_yield(weights, sigma_1um, dnl_max, inl_max,
                                           allot.linearity_fail_share, c_p, LARGEST_SIDE_UM)
    except ValueError as problem:
        raise error("allot.linearity_fail_share", str(problem)) from None

    # unit side by kT/C at every corner
    def ktc_ok(side, corner):
        unit = cap_model.unit_f(side, side, corner.cap, corner.temp)
        noise = eq.ktc_differential_v((levels + c_p) * unit, corner.temp)
        return noise <= ktc_allot * lsb_v(corner.vdd, levels, c_p)

    try:
        ktc = max(_bisect_side(lambda s, c=c: ktc_ok(s, c), 1e-3, LARGEST_SIDE_UM)
                  for c in spec.corner)
    except ValueError as problem:
        raise error("allot.noise_total_lsb", f"kT/C: {problem}") from None

    sides = {"matching": _ceil_grid(matching, grid_um), "kT/C": _ceil_grid(ktc, grid_um),
             "legal minimum": legal_side_um}
    dominant = max(sides, key=sides.get)
    side = sides[dominant]
    sigma_unit = cap_model.sigma_rel(side, side)
    found = mismatch.linearity(weights, sigma_unit, c_p)
    dnl_code, dnl_sigma = found.dnl_worst
    inl_code, inl_sigma = found.inl_worst

    corners = {}
    for corner in spec.corner:
        lsb = lsb_v(corner.vdd, levels, c_p)
        unit = cap_model.unit_f(side, side, corner.cap, corner.temp)
        top = (levels + c_p) * unit
        ktc_v = eq.ktc_differential_v(top, corner.temp)
        ktc_lsb = ktc_v / lsb
        other = eq.rss(allot.comparator_noise_lsb, ktc_lsb)
        sndr = eq.sndr_db(signal, eq.rss(eq.quantisation_lsb(), other))
        dac_tau = period.dac_ns * 1e-9 / -math.log(left)
        half = max(weights) / 2 * unit
        sample_tau = eq.settling_tau(track_ns * 1e-9, conv.full_scale_lsb, allot.settle_error_lsb)
        corners[corner.name] = {
            "vdd_v": corner.vdd,
            "temp_c": corner.temp,
            "cap": corner.cap,
            "lsb_mv": lsb * 1e3,
            "unit_ff": unit * 1e15,
            "array_pf": levels * unit * 1e12,
            "parasitic_ff": c_p * unit * 1e15,
            "top_plate_pf": top * 1e12,
            "quantisation_lsb": eq.quantisation_lsb(),
            "ktc_uv": ktc_v * 1e6,
            "ktc_lsb": ktc_lsb,
            "comparator_lsb": allot.comparator_noise_lsb,
            "noise_lsb": other,
            "noise_allot_lsb": allot.noise_total_lsb,
            "sndr_db": sndr,
            "sndr_allot_db": sndr_allot,
            "sndr_sigma_db": eq.fft_sndr_sigma_db(conv.sndr_points),
            "dnl_sigma_lsb": dnl_sigma,
            "inl_sigma_lsb": inl_sigma,
            "period_ns": period.period_ns,
            "sample_ns": period.sample_ns,
            "cycle_ns": period.cycle_ns,
            "comparator_ns": period.comparator_ns,
            "logic_ns": period.logic_ns,
            "dac_ns": period.dac_ns,
            "dac_tau_ns": dac_tau * 1e9,
            "driver_kohm": dac_tau / half / 1e3,
            "track_ns": track_ns,
            "sample_tau_ns": sample_tau * 1e9,
            "switch_kohm": sample_tau / top / 1e3,
        }

    return {
        "spec": spec_path.as_posix(),
        "weights": list(weights),
        "weights_source": source,
        "settling": {
            "error_lsb": allot.settle_error_lsb,
            "left": left,
            "time_constants": -math.log(left),
            "redundancy_lsb": trellis.redundancy(sar_trellis)[1:],
        },
        "unit": {
            "side_um": side,
            "dominates": dominant,
            "sides_um": sides,
            "sigma_rel": sigma_unit,
            "mismatch_um": sigma_1um,
            "weight_sigma_lsb": mismatch.weight_sigmas(weights, sigma_unit),
            "dnl_sigma_lsb": dnl_sigma,
            "dnl_worst_code": dnl_code,
            "inl_sigma_lsb": inl_sigma,
            "inl_worst_code": inl_code,
            "fail_share": mismatch.failure_fraction(found, dnl_max, inl_max),
        },
        "limits": {"dnl_lsb": dnl_max, "inl_lsb": inl_max, "sndr_db": sndr_min,
                   "t_conv_ns": t_conv_max},
        "allot": {
            "comparator_lsb": allot.comparator_noise_lsb,
            "ktc_lsb": ktc_allot,
            "noise_total_lsb": allot.noise_total_lsb,
            "sndr_margin_db": allot.sndr_margin_db,
            "linearity_fail_share": allot.linearity_fail_share,
            "settle_error_lsb": allot.settle_error_lsb,
        },
        "corners": corners,
    }

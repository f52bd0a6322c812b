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

SHARE_FLOOR_LSB   = 0.05
FFT_SPREAD_SIGMAS = 2.0
WEIGHT_PASSES     = 6
C_P_SETTLED_UNITS = 0.01        # c_p passes end when it moves less than this
COMMON_MODE_REL   = 0.5         # comparisons at mid supply, for the comparator's input

# ----------------------------------------------------------------------
# Allotments in the order they are derived
# ----------------------------------------------------------------------

# key: (label, unit, default or None when derived, what sets it)
ALLOTMENTS = {
    "sndr_margin_db":         ("SNDR margin",              "dB",      2.0,
                               "margin over the sndr row at the back-off tone"),
    "noise_total_lsb":        ("non-quantisation noise",   "LSB rms", None,
                               "sndr row plus margin at the back-off tone"),
    "comparator_noise_lsb":   ("comparator noise",         "LSB rms", 0.2,
                               "cap of the comparator's share"),
    "sampling_error_lsb":     ("sampling error",           "LSB rms", None,
                               "half the remainder's power after comparator and kT/C"),
    "dac_error_lsb":          ("DAC settling error",       "LSB rms", None,
                               "half the remainder's power after comparator and kT/C"),
    "switch_tau_share":       ("switch's part of tau_s",   "",        0.5,
                               "sampling time constant split between switch and drivers"),
    "comparator_decision_ns": ("comparator decision",      "ns",      2.0,
                               "decision of a decision_input_lsb input at every corner"),
    "logic_delay_ns":         ("logic, each cycle",        "ns",      None,
                               "kit's stdcell Liberty at the slow corner"),
    "decision_input_lsb":     ("decision input",           "LSB",     0.5,
                               "smallest input the comparator resolves within its delay"),
    "output_load_ff":         ("comparator output load",   "fF",      5.0,
                               "register input and wiring on OUTP and OUTN"),
    "linearity_fail_share":   ("dies failing DNL or INL",  "",        0.001,
                               "a tenth of the 1 % that the yield row allows"),
}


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


def choose_weights(spec, error_lsb: float) -> tuple[int, ...]:
    bits = spec.converter.resolution_bits
    choice = chooser.choose(spec.converter.comparisons - 1, 2 ** (bits - 1) - 1, error_lsb)
    return choice.weights


def design_margin(spec, key: str) -> float:
    """A margin as set in [allot], or its default; derived allotments need the whole budget."""
    default = ALLOTMENTS[key][2]
    if default is None:
        raise KeyError(f"{key}: derived by the budget, not a margin")
    stated = getattr(spec.allot, key)
    return default if stated is None else stated


def with_allotments(spec, found: dict):
    """The specification with every allotment of a budget filled in, for the sizing steps."""
    values = {key: found["allotments"][key]["value"] for key in ALLOTMENTS}
    return spec.model_copy(update={"allot": spec.allot.model_copy(update=values)})


class _Allotments:
    """Values in derivation order, each derived, a default or set in the specification."""

    def __init__(self, stated: dict, error):
        self.stated = stated
        self.error = error
        self.entries: dict[str, dict] = {}

    def take(self, key: str, derived: float | None = None, basis: str | None = None) -> float:
        label, unit, default, reason = ALLOTMENTS[key]
        if key in self.stated:
            value, origin = self.stated[key], "set"
        elif default is not None:
            value, origin = default, "default"
        else:
            value, origin = derived, "derived"
        self.entries[key] = {"label": label, "value": value, "unit": unit, "origin": origin,
                             "basis": basis or reason}
        return value

    def is_set(self, key: str) -> bool:
        return key in self.stated

    def refuse(self, key: str, message: str, otherwise: str):
        """Blame a set key, or the specification's own key when the value is not set."""
        return self.error(f"[allot].{key}" if self.is_set(key) else otherwise, message)


def _noise_total(spec, allotted: _Allotments, signal: float) -> float:
    conv = spec.converter
    sndr_min = spec.row_named("sndr").min
    spread = eq.fft_sndr_sigma_db(conv.sndr_points)
    margin = allotted.take("sndr_margin_db")
    if margin < FFT_SPREAD_SIGMAS * spread:
        raise allotted.refuse("sndr_margin_db",
                              f"{margin:g} dB does not cover {FFT_SPREAD_SIGMAS:g} standard deviations "
                              f"({FFT_SPREAD_SIGMAS * spread:.2f} dB) of the SNDR of one "
                              f"{conv.sndr_points}-point FFT", "converter.sndr_points")
    target = sndr_min + margin
    total_noise = signal / 10 ** (target / 20)
    if total_noise <= eq.quantisation_lsb():
        raise allotted.refuse("sndr_margin_db",
                              f"the {sndr_min:g} dB row plus {margin:g} dB needs less noise than "
                              f"quantisation alone", "row.sndr.min")
    derived = math.sqrt(total_noise ** 2 - eq.quantisation_lsb() ** 2)
    total = allotted.take("noise_total_lsb", derived,
                          f"{sndr_min:g} dB row plus {margin:g} dB margin at the "
                          f"-{conv.sndr_backoff_db:g} dB tone")
    if total > derived * (1 + 1e-12):
        got = eq.sndr_db(signal, eq.rss(eq.quantisation_lsb(), total))
        raise allotted.error("[allot].noise_total_lsb",
                             f"{total:g} LSB gives {got:.2f} dB, under the {sndr_min:g} dB row plus "
                             f"the {margin:g} dB margin (at most {derived:.4f} LSB)")
    return total


def _comparator(spec, allotted: _Allotments, total: float) -> float:
    comparator = allotted.take("comparator_noise_lsb")
    row = spec.row_named("comp_noise").max
    if comparator > row:
        raise allotted.refuse("comparator_noise_lsb",
                              f"{comparator:g} LSB cannot meet the comp_noise row of {row:g} LSB",
                              "row.comp_noise.max")
    if comparator >= total:
        raise allotted.error(_blamed(allotted, "row.sndr.min"),
                             f"comparator_noise_lsb {comparator:g} LSB leaves no remainder of "
                             f"noise_total_lsb {total:.4f} for kT/C, sampling and DAC settling")
    return comparator


def _blamed(allotted: _Allotments, otherwise: str) -> str:
    """The first set key that feeds the remainder, or the specification's own key."""
    for key in ("comparator_noise_lsb", "noise_total_lsb", "sndr_margin_db",
                "sampling_error_lsb", "dac_error_lsb"):
        if allotted.is_set(key):
            return f"[allot].{key}"
    return otherwise


def _room(allotted: _Allotments, total: float, comparator: float) -> float:
    """Power left for kT/C once sampling and DAC hold their set values or the floor."""
    shares = [allotted.stated.get(k, SHARE_FLOOR_LSB) for k in ("sampling_error_lsb", "dac_error_lsb")]
    for key in ("sampling_error_lsb", "dac_error_lsb"):
        if allotted.is_set(key) and allotted.stated[key] < SHARE_FLOOR_LSB:
            raise allotted.error(f"[allot].{key}", f"{allotted.stated[key]:g} LSB is below the floor "
                                 f"of {SHARE_FLOOR_LSB:g} LSB rms a share")
    room = total ** 2 - comparator ** 2 - sum(s * s for s in shares)
    if room <= 0:
        left = math.sqrt(total ** 2 - comparator ** 2)
        message = (f"leaves {left:.4f} LSB rms after the comparator's {comparator:g}, too little for "
                   f"sampling and DAC settling at {SHARE_FLOOR_LSB:g} LSB rms each at least")
        raise allotted.error(_blamed(allotted, "row.sndr.min"), message)
    return math.sqrt(room)


def _shares(allotted: _Allotments, remainder: float, ktc_corner: str) -> tuple[float, float]:
    """Sampling and DAC settling errors, equal in power unless one is set.

    The unit side keeps kT/C inside the room that the set shares or the floor leave, so the
    shares derived here never fall below either.
    """
    keys = ("sampling_error_lsb", "dac_error_lsb")
    set_values = {k: allotted.stated[k] for k in keys if allotted.is_set(k)}
    if len(set_values) == 1:
        (key, value), = set_values.items()
        other = keys[1 - keys.index(key)]
        derived = {key: value, other: math.sqrt(remainder ** 2 - value ** 2)}
        basis = f"the power left of {remainder:.4f} LSB rms at {ktc_corner} beside {key}"
    else:
        derived = {k: set_values.get(k, remainder / math.sqrt(2.0)) for k in keys}
        basis = f"half the power of the {remainder:.4f} LSB rms left at {ktc_corner}"
    return (allotted.take("sampling_error_lsb", derived["sampling_error_lsb"], basis),
            allotted.take("dac_error_lsb", derived["dac_error_lsb"], basis))


def _logic(allotted: _Allotments, logic) -> float:
    if allotted.is_set("logic_delay_ns"):
        return allotted.take("logic_delay_ns")
    if logic is None:
        from .logic import path
        try:
            logic = path.logic_delay()
        except path.LibertyError as problem:
            raise BudgetError(f"logic delay: {problem}") from None
    return allotted.take("logic_delay_ns", logic.total_ns,
                         f"{len(logic.stages)} stages of {logic.liberty}")


def kit_top_plate(comparator: dict | None = None):
    """c_p of the array drawn at a side, with the comparator's input and the switch's stand-in.

    comparator is the input device of the sized comparator, or None until it is sized.
    """
    from .layout import cdac as drawn
    from .layout import mimfloor, topplate
    from .sim.ngspice import SimError
    from .sizing import parasitic

    def predict(spec, side_um, weights, switch_ohm):
        try:
            share, array = drawn.drawn_share(side_um, tuple(weights))
            return parasitic.predict(share, spec.corner, switch_ohm, comparator, COMMON_MODE_REL), array
        except (drawn.CdacLayoutError, mimfloor.MimFloorError, topplate.TopPlateError,
                parasitic.ParasiticError, SimError) as problem:
            raise BudgetError(f"the drawn array at {side_um} um: {problem}") from None

    return predict


def budget(spec, spec_path, weights=None, cap_model=None, legal_side_um=None, grid_um=None,
           logic=None, top_plate=None, floor_rule=None) -> dict:
    """Allotments, derived in one order, and predictions of one specification, per corner.

    cap_model, legal_side_um, grid_um, logic (the Liberty path delay) and top_plate (c_p of
    the drawn array, the comparator's input and the switch) come from the kit when not given.
    top_plate(spec, side_um, weights, switch_ohm) returns a sizing.parasitic.Parasitic and
    what it knows of the array's floorplan.
    """
    spec_path = Path(spec_path)

    def error(key, message):
        return BudgetError(f"{spec_path}: {key}: {message}")

    conv = spec.converter
    allotted = _Allotments(spec.allot.stated(), error)
    levels = 2 ** (conv.resolution_bits - 1)
    given = weights
    if given is not None:
        try:
            given = check_weights(spec, given)
            trellis.sar(given)
        except ValueError as problem:
            raise error("weights", str(problem)) from None

    if cap_model is None:
        from .sim import capmodel
        cap_model = capmodel.load()
    if legal_side_um is None or grid_um is None:
        from .layout import mimfloor
        try:
            found = mimfloor.rules()
            kit_floor = mimfloor.floor(found)
            legal_side_um, floor_rule = kit_floor.side_um, kit_floor.set_by
            grid_um = found.grid_um
        except mimfloor.MimFloorError as problem:
            raise BudgetError(f"cap_cmim floor: {problem}") from None
    if top_plate is None:
        top_plate = kit_top_plate()

    # limits of the specification
    dnl_max = spec.row_named("dnl").max
    inl_max = spec.row_named("inl").max
    sndr_min = spec.row_named("sndr").min
    t_conv_max = spec.row_named("t_conv").max

    # noise: total, comparator, room for kT/C
    signal = eq.sine_rms_lsb(conv.full_scale_lsb, conv.sndr_backoff_db)
    total = _noise_total(spec, allotted, signal)
    comparator = _comparator(spec, allotted, total)
    ktc_room = _room(allotted, total, comparator)

    # design margins the sizing steps read
    fail_share = allotted.take("linearity_fail_share")
    share = allotted.take("switch_tau_share")
    track_ns = conv.sample_high_ns - conv.sample_high_tol_ns

    # unit side by kT/C at every corner
    def ktc_side(c_p):
        def ktc_ok(side, corner):
            unit = cap_model.unit_f(side, side, corner.cap, corner.temp)
            noise = eq.ktc_differential_v((levels + c_p) * unit, corner.temp)
            return noise <= ktc_room * lsb_v(corner.vdd, levels, c_p)
        try:
            return max(_bisect_side(lambda s, c=c: ktc_ok(s, c), 1e-3, LARGEST_SIDE_UM)
                       for c in spec.corner)
        except ValueError as problem:
            raise error("row.sndr.min", f"kT/C: {problem}") from None

    # weights and unit side, until the DAC share chooses the same weights again
    sigma_1um = cap_model.sigma_rel(1.0, 1.0)
    floor_name = f"kit's MIM floor ({floor_rule})" if floor_rule else "legal minimum"

    def unit_plan(chosen, c_p):
        try:
            matching = mismatch.side_for_yield(chosen, sigma_1um, dnl_max, inl_max, fail_share,
                                               c_p, LARGEST_SIDE_UM)
        except ValueError as problem:
            raise allotted.refuse("linearity_fail_share", str(problem), "row.dnl.max") from None
        sides = {"matching": _ceil_grid(matching, grid_um), "kT/C": _ceil_grid(ktc_side(c_p), grid_um),
                 floor_name: legal_side_um}
        dominant = max(sides, key=sides.get)
        side = sides[dominant]
        ktc_lsb = {}
        for corner in spec.corner:
            unit = cap_model.unit_f(side, side, corner.cap, corner.temp)
            ktc_lsb[corner.name] = (eq.ktc_differential_v((levels + c_p) * unit, corner.temp)
                                    / lsb_v(corner.vdd, levels, c_p))
        return sides, dominant, side, ktc_lsb

    def checked(raw):
        try:
            return check_weights(spec, raw)
        except ValueError as problem:
            raise error("weights", str(problem)) from None

    def c_p_of(side, chosen, sampling, c_p):
        """c_p in units at its largest corner, with the switch sized for this pass's top plate."""
        tau = eq.settling_tau(track_ns * 1e-9, conv.full_scale_lsb, sampling)
        switch_ohm = {}
        for corner in spec.corner:
            unit = cap_model.unit_f(side, side, corner.cap, corner.temp)
            switch_ohm[corner.name] = share * tau / ((levels + c_p) * unit)
        try:
            parasitic, array = top_plate(spec, side, chosen, switch_ohm)
        except BudgetError as problem:
            raise error("c_p", str(problem)) from None
        units = {corner.name: parasitic.total_ff(corner.name) * 1e-15
                 / cap_model.unit_f(side, side, corner.cap, corner.temp) for corner in spec.corner}
        return max(units.values()), units, parasitic, array

    raw = None if given is not None else choose_weights(
        spec, allotted.stated.get("dac_error_lsb", ktc_room / math.sqrt(2.0)))
    chosen = given if given is not None else checked(raw)
    c_p = 0.0
    for _ in range(WEIGHT_PASSES):
        sides, dominant, side, ktc_lsb = unit_plan(chosen, c_p)

        # kT/C at its worst corner, then the remainder split
        worst = max(ktc_lsb, key=ktc_lsb.get)
        remainder = math.sqrt(total ** 2 - comparator ** 2 - ktc_lsb[worst] ** 2)
        sampling, dac_error = _shares(allotted, remainder, worst)
        new_c_p, c_p_units, parasitic, array = c_p_of(side, chosen, sampling, c_p)
        choice = raw if given is not None else choose_weights(spec, dac_error)
        if abs(new_c_p - c_p) < C_P_SETTLED_UNITS and choice == raw:
            break
        c_p = new_c_p
        if choice != raw:
            raw = choice
            chosen = checked(raw)
    else:
        raise error("weights", f"the weights and c_p did not settle in {WEIGHT_PASSES} passes")
    weights = chosen
    source = "given" if given is not None else CHOSEN_SOURCE
    sar_trellis = trellis.sar(weights)
    left = trellis.allowed_left(sar_trellis, dac_error)

    # period
    t_comp = allotted.take("comparator_decision_ns")
    t_logic = _logic(allotted, logic)
    allotted.take("decision_input_lsb")
    allotted.take("output_load_ff")
    try:
        period = eq.period_split(min(1e3 / conv.sample_rate_msps, t_conv_max),
                                 conv.sample_high_ns + conv.sample_high_tol_ns, conv.comparisons,
                                 t_comp, t_logic)
    except ValueError as problem:
        blamed = next((k for k in ("comparator_decision_ns", "logic_delay_ns") if allotted.is_set(k)),
                      None)
        raise error(f"[allot].{blamed}" if blamed else "converter.sample_rate_msps",
                    str(problem)) from None
    sample_tau = eq.settling_tau(track_ns * 1e-9, conv.full_scale_lsb, sampling)
    dac_tau = period.dac_ns * 1e-9 / -math.log(left)
    full_scale_sine = eq.sine_rms_lsb(conv.full_scale_lsb, 0.0)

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
        other = eq.rss(comparator, ktc_lsb[corner.name], sampling, dac_error)
        half = max(weights) / 2 * unit
        corners[corner.name] = {
            "vdd_v": corner.vdd,
            "temp_c": corner.temp,
            "cap": corner.cap,
            "lsb_mv": lsb * 1e3,
            "unit_ff": unit * 1e15,
            "array_pf": levels * unit * 1e12,
            "parasitic_ff": c_p * unit * 1e15,
            "parasitic_predicted_ff": parasitic.total_ff(corner.name),
            "top_plate_pf": top * 1e12,
            "quantisation_lsb": eq.quantisation_lsb(),
            "ktc_uv": ktc_v * 1e6,
            "ktc_lsb": ktc_lsb[corner.name],
            "comparator_lsb": comparator,
            "remainder_lsb": math.sqrt(total ** 2 - comparator ** 2 - ktc_lsb[corner.name] ** 2),
            "sampling_lsb": sampling,
            "dac_error_lsb": dac_error,
            "noise_lsb": other,
            "noise_allot_lsb": total,
            "sndr_db": eq.sndr_db(signal, eq.rss(eq.quantisation_lsb(), other)),
            "sndr_allot_db": sndr_min + allotted.entries["sndr_margin_db"]["value"],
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
            "switch_tau_ns": share * sample_tau * 1e9,
            "switch_kohm": share * sample_tau / top / 1e3,
            "drivers_track_tau_ns": (1 - share) * sample_tau * 1e9,
        }

    return {
        "spec": spec_path.as_posix(),
        "weights": list(weights),
        "weights_source": source,
        "allotments": allotted.entries,
        "settling": {
            "error_lsb": dac_error,
            "left": left,
            "time_constants": -math.log(left),
            "redundancy_lsb": trellis.redundancy(sar_trellis)[1:],
        },
        "sampling": {
            "error_lsb": sampling,
            "full_scale_sine_db": eq.sndr_db(full_scale_sine, sampling),
            "step_lsb": conv.full_scale_lsb,
            "switch_share": share,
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
        "top_plate": {
            "c_p_units": c_p,
            "units_by_corner": c_p_units,
            "arrays_ff": parasitic.arrays_ff,
            "arrays_parts_ff": parasitic.arrays_parts,
            "comparator_ff": parasitic.comparator_ff,
            "switch_ff": parasitic.switch_ff,
            "switch_um": parasitic.switch_um,
            "sources": parasitic.sources,
        },
        "array": array,
        "noise": {
            "signal_lsb": signal,
            "total_lsb": total,
            "comparator_lsb": comparator,
            "ktc_room_lsb": ktc_room,
            "ktc_worst_corner": worst,
            "ktc_worst_lsb": ktc_lsb[worst],
            "remainder_lsb": remainder,
            "fft_sigma_db": eq.fft_sndr_sigma_db(conv.sndr_points),
        },
        "corners": corners,
    }

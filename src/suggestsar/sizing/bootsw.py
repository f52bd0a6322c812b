# ----------------------------------------------------------------------
# bootsw.py  sar8_bootsw sized by the search on the sampling bench
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import math
from dataclasses import asdict, dataclass
from pathlib import Path

import numpy as np

from ..characterise import sampling
from ..netlist import render
from . import parasitic, search

CELL = "sar8_bootsw"

# Every trial is simulated at the corners, and one that holds there at the crossings as well.
# A trial that misses at a corner is not simulated at the crossings, which keeps the study
# inside its 200 runs; its crossing constraints repeat its worst miss.
SEARCH_CORNERS = ("tt", "ss", "ff")

# The switch's own figures bound the boost: the gate drive is about VDD, less the body
# effect at the top of the input range, taken here as half the table's conductance.
BODY_DERATE = 0.5
BOOST       = 0.9           # boosted gate drive over VDD, from the boot capacitor's share
SMALLEST_UM = 0.15

# what the boot capacitor drives in track: gates on GATE, junctions on GATE and TOP
ON_GATE     = ("main", "input", "charge")
JUNCTIONS   = ("top", "top", "guard", "charge")

# searched roles; the others keep their defaults
SEARCHED = {
    "main":   (0.15, 4.00),
    "input":  (0.15, 2.00),
    "charge": (0.15, 2.00),
    "top":    (0.15, 2.00),
}
WIDTH_STEP = 0.01
BOOT_UNITS = (2, 24)


class BootswError(Exception):
    pass


def parameters() -> list[search.Parameter]:
    found = [search.Parameter(f"{role}_w_um", low, high, step=WIDTH_STEP) for role, (low, high) in SEARCHED.items()]
    return found + [search.Parameter("boot_units", *BOOT_UNITS, step=1)]


def devices(params: dict, side_um: float) -> dict:
    """Every role of the switch from the searched values and the defaults."""
    found = {role: dict(size) for role, size in render.BOOTSW_DEFAULTS.items() if role != "boot"}
    for role in SEARCHED:
        found[role]["w_um"] = round(float(params[f"{role}_w_um"]), 3)
    found["boot"] = {"units": int(round(params["boot_units"])), "side_um": side_um}
    return found


def area_um2(found: dict) -> float:
    """Gate area of every device and the boot capacitor's MIM area."""
    gates = sum(size["w_um"] * size["l_um"] * size.get("ng", 1) for role, size in found.items() if role != "boot")
    return gates + found["boot"]["units"] * found["boot"]["side_um"] ** 2


def guess(sizes: dict) -> dict:
    """The equation core's start.

    The main switch meets the budget's resistance with a gate drive of VDD, its
    conductance halved for the body effect at the top of the input range. The boot
    capacitor holds BOOST of VDD across the gates and junctions it drives.
    """
    spec = sampling.spec_of(sizes)
    sizes_um = {role: size["w_um"] for role, size in render.BOOTSW_DEFAULTS.items() if role != "boot"}
    tables = {name: parasitic.device_table("nmos", render.BOOTSW_DEFAULTS["main"]["l_um"],
                                           spec.corner_named(name)) for name in SEARCH_CORNERS}
    widest = 0.0
    for name, table in tables.items():
        g_on = BODY_DERATE * parasitic.on_conductance(table, spec.corner_named(name).vdd)
        widest = max(widest, 1.0 / (sizes["sampling"]["corners"][name]["switch_kohm"] * 1e3 * g_on))
    main = min(max(widest, SMALLEST_UM), SEARCHED["main"][1])
    widths = {**sizes_um, "main": main}
    driven_ff = max(_driven_ff(table, spec.corner_named(name), widths) for name, table in tables.items())
    unit_ff = min(sizes["sar8_cdac"]["corners"][c]["unit_ff"] for c in SEARCH_CORNERS)
    units = min(max(math.ceil(BOOST / (1 - BOOST) * driven_ff / unit_ff), BOOT_UNITS[0]), BOOT_UNITS[1])
    start = {f"{role}_w_um": render.BOOTSW_DEFAULTS[role]["w_um"] for role in SEARCHED}
    start["main_w_um"] = round(main, 2)
    start["boot_units"] = units
    return start


def _driven_ff(table, corner, widths: dict) -> float:
    """Gates and junctions that share the boot capacitor's charge in track, fF."""
    gates = table.at("cgg", corner.vdd, 0.0) * sum(widths[role] for role in ON_GATE)
    junctions = table.at("cjd", 0.0, corner.vdd) * sum(widths[role] for role in JUNCTIONS)
    return (gates + junctions) * 1e15


def predict(sizes: dict, found: dict) -> dict[str, dict[str, float]]:
    """Equation figures of a switch at every corner of the budget.

    The boost is VDD shared between the boot capacitor and what it drives. The main switch
    conducts at that gate drive from the device table, down to BODY_DERATE of it at the top
    of the input range, and the sampled sine settles through that resistance and the drivers
    as one time constant that follows the input.
    """
    spec = sampling.spec_of(sizes)
    widths = {role: size["w_um"] for role, size in found.items() if role != "boot"}
    levels, c_p = sizes["conversion"]["levels"], sizes["conversion"]["c_p_units"]
    figures = {"switch_ron": {}, "sampling_sndr": {}, "boost_vgs": {}}
    for name, budget in sizes["sampling"]["corners"].items():
        corner = spec.corner_named(name)
        table = parasitic.device_table("nmos", found["main"]["l_um"], corner)
        unit_ff = sizes["sar8_cdac"]["corners"][name]["unit_ff"]
        boot_ff = found["boot"]["units"] * unit_ff
        boost = corner.vdd * boot_ff / (boot_ff + _driven_ff(table, corner, widths))
        g_on = parasitic.on_conductance(table, min(boost, corner.vdd)) * widths["main"]
        figures["switch_ron"][name] = float(1e-3 / (BODY_DERATE * g_on))
        figures["boost_vgs"][name] = float(boost)

        # 64 samples of a full-scale sine at bin 31, each tracked from the last
        top_f = (levels + c_p) * unit_ff * 1e-15
        phase = 2 * math.pi * sampling.SIGNAL_BIN / sampling.RECORD * np.arange(sampling.RECORD + 1)
        wanted = levels * np.sin(phase)
        held = [0.0]
        for target in wanted:
            rel = (target / levels + 1) / 2
            conductance = g_on * (1 - (1 - BODY_DERATE) * rel)
            tau_ns = top_f / conductance * 1e9 + budget["drivers_tau_ns"]
            held.append(target + (held[-1] - target) * math.exp(-budget["track_ns"] / tau_ns))
        figures["sampling_sndr"][name] = float(sampling.sndr_db(held[2:], sampling.SIGNAL_BIN))
    return figures

# ----------------------------------------------------------------------
# One trial
# ----------------------------------------------------------------------


@dataclass(frozen=True)
class Context:
    sizes:  dict
    cdac:   str             # the arrays' schematic netlist
    source: str


def budget_corner(sizes: dict, name: str) -> str:
    """The budget's corner for a corner: itself, or for a crossing the corner with its capacitor corner."""
    if name in sizes["sampling"]["corners"]:
        return name
    spec = sampling.spec_of(sizes)
    try:
        crossing = spec.corner_named(name)
    except StopIteration:
        raise BootswError(f"{name}: not a corner of {sizes['spec']}") from None
    twin = next((c.name for c in spec.corner if c.cap == crossing.cap and c.name in sizes["sampling"]["corners"]),
                None)
    if twin is None:
        raise BootswError(f"{name}: no corner of the budget has cap {crossing.cap}")
    return twin


def limits_at(sizes: dict, name: str) -> sampling.Limits:
    """Bounds at a corner; a crossing takes the budget of the corner with its capacitor corner."""
    twin = budget_corner(sizes, name)
    if twin == name:
        return sampling.limits(sizes, name)
    crossing = sampling.spec_of(sizes).corner_named(name)
    found = sampling.limits(sizes, twin)
    return sampling.Limits(**{**asdict(found), "corner": name, "vdd": crossing.vdd,
                              "lsb_v": crossing.vdd * found.lsb_v / found.vdd,
                              "common_mode_v": tuple(v * crossing.vdd / found.vdd for v in found.common_mode_v)})


def measure_at(found: dict, context: Context, folder: Path, names) -> tuple[dict, dict]:
    """Figures and constraints of one switch at the named corners."""
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.write_text(render.bootsw(found, context.source))
    spec = sampling.spec_of(context.sizes)
    figures, constraints = {}, {}
    for name in names:
        measured = sampling.measure(netlist, Path(context.cdac), context.sizes, spec.corner_named(name), folder / name,
                                    budget=budget_corner(context.sizes, name))
        figures[name] = asdict(measured)
        for key, value in sampling.constraints(measured, limits_at(context.sizes, name)).items():
            constraints[f"{name}.{key}"] = value
    return figures, constraints


def crossings(sizes: dict) -> list[str]:
    return [c.name for c in sampling.spec_of(sizes).crossing]


def evaluate(context: Context, params: dict, folder: Path) -> search.Outcome:
    found = devices(params, context.sizes["sar8_cdac"]["unit"]["side_um"])
    names = crossings(context.sizes)
    try:
        figures, constraints = measure_at(found, context, folder, SEARCH_CORNERS)
        worst = max(constraints.values())
        if worst <= 0:
            more, held = measure_at(found, context, folder, names)
            figures.update(more)
            constraints.update(held)
        else:
            keys = [key.split(".", 1)[1] for key in constraints if key.startswith(f"{SEARCH_CORNERS[0]}.")]
            constraints.update({f"{name}.{key}": worst for name in names for key in keys})
    except (sampling.SamplingError, BootswError, OSError) as error:
        return search.Outcome(cause=str(error))
    return search.Outcome(objective=area_um2(found), constraints=constraints, figures=figures)

# ----------------------------------------------------------------------
# The block
# ----------------------------------------------------------------------


def _worst(constraints: dict) -> float:
    return max(constraints.values())


def size(sizes: dict, cdac_netlist: Path, spec, workdir: Path, source: str, workers: int,
         progress=None) -> tuple[dict, dict]:
    """sizes.json's sar8_bootsw entry and the study's record."""
    context = Context(sizes, str(Path(cdac_netlist).resolve()), source)
    start = guess(sizes)
    study = search.search(parameters(), functools.partial(evaluate, context), start,
                          trials=spec.search.trials, batch=spec.search.batch, seed=spec.search.seed,
                          workers=workers, workdir=workdir / "trials", progress=progress)

    chosen = study.best
    if chosen is None:
        # nothing holds everywhere: the trial nearest its bounds stands, marked unmet
        told = [t for t in study.trials if t.state != search.FAILED]
        if not told:
            raise BootswError(f"{CELL}: every one of {len(study.trials)} trials failed to simulate")
        chosen = min(told, key=lambda t: (_worst(t.constraints), t.number))

    found = devices(chosen.params, sizes["sar8_cdac"]["unit"]["side_um"])
    entry = {
        "devices": {role: size for role, size in found.items() if role != "boot"},
        "boot": found["boot"],
        "area_um2": round(area_um2(found), 4),
        "met": chosen.state == search.FEASIBLE,
        "search": {"trials": spec.search.trials, "batch": spec.search.batch, "seed": spec.search.seed,
                   "feasible": len(study.feasible),
                   "failed": sum(t.state == search.FAILED for t in study.trials),
                   "chosen_trial": chosen.number, "guess": start},
        "runs": study_runs(study),
        "figures": chosen.figures,
        "constraints": {key: round(value, 6) for key, value in chosen.constraints.items()},
    }
    return entry, study.record()


def study_runs(study) -> int:
    """ngspice runs of the study: one a corner, the crossings only where the corners held."""
    return sum(len(t.figures) for t in study.trials)


# ----------------------------------------------------------------------
# Goals
# ----------------------------------------------------------------------

SIGNOFF_BENCH = "sampling"


def goal_bounds(sizes: dict) -> list[tuple[str, str, float | None, float | None, str]]:
    """Row, bench figure, least, greatest and basis of every row of the sampling bench.

    Rows without bounds are measured for the predictions and the datasheet only.
    """
    first = sizes["sampling"]["corners"][SEARCH_CORNERS[0]]
    switch_tau = sizes["sampling"]["switch_share"] * first["tau_ns"]
    for name, corner in sizes["sampling"]["corners"].items():
        if abs(sizes["sampling"]["switch_share"] * corner["tau_ns"] - switch_tau) > 1e-9 * switch_tau:
            raise BootswError(f"sizes.json: the switch's time constant differs at {name}; one goal cannot hold it")
    bounds = sampling.limits(sizes, SEARCH_CORNERS[0])
    kit = sampling.ratings()
    junction = min(min(r.vdb, r.vsb) for r in kit.values())
    low, high = sizes["conversion"]["common_modes_rel"]
    return [
        ("sampling_switch_tau", "switch_tau_ns",      None, switch_tau, "switch's share of the sampling time constant"),
        ("sampling_step",       "step_error_lsb",     None, bounds.step_error_lsb,
         "sampling share after a full-scale step in the shortest track"),
        ("sampling_sndr",       "sampling_sndr_db",   bounds.sampling_sndr_db, None,
         "sampled full-scale sine at the sampling share"),
        ("sampling_droop",      "droop_lsb",          None, bounds.droop_lsb, "held value over the conversion"),
        ("sampling_injection",  "injection_diff_lsb", -bounds.injection_diff_lsb, bounds.injection_diff_lsb,
         "differential part of the hold edge"),
        ("sampling_cm_low",     "held_cm_low_rel",    low, high, "comparator's common-mode window, VDD"),
        ("sampling_cm_high",    "held_cm_high_rel",   low, high, "comparator's common-mode window, VDD"),
        ("sampling_stress",     "stress_v",           None, bounds.stress_v, "kit's VGS_MAX, VGD_MAX and VDS_MAX"),
        ("sampling_gate_bulk",  "gate_bulk_v",        None, bounds.gate_bulk_v, "kit's VGB_MAX outside inversion"),
        ("sampling_junction",   "junction_v",         None, junction, "kit's VDB_MAX and VSB_MAX"),
        ("sampling_ron",        "ron_max_kohm",       None, None, "on-resistance over the input range"),
        ("sampling_boost",      "boost_vgs_v",        None, None, "boosted gate-source voltage, mid input"),
    ]


def goals(sizes: dict, source: str) -> str:
    """goals.toml: the sampling bench's figures as stretch rows, and their bounds as goals."""
    lines = [f"# goals.toml  generated by suggestsar size from {source}",
             "# sar8_bootsw's sampling bench: each figure is measured by a stretch row, which gates",
             "# nothing, and held by a goal at the bound that the budget and the kit's ratings give.",
             "# The row carries the bound as well, because signoff gives a row the figure of its",
             "# corner of least margin, which for a row without a bound is simply the first corner."]
    rows = goal_bounds(sizes)
    for row, figure, least, greatest, basis in rows:
        lines += ["", "[[spec]]", f'name    = "{row}"', f'figure  = "{SIGNOFF_BENCH}.{figure}"',
                  "stretch = true", f'cell    = "{CELL}"', f'about   = "{basis}"']
        if least is not None:
            lines.append(f"min     = {least!r}")
        if greatest is not None:
            lines.append(f"max     = {greatest!r}")
    for row, _, least, greatest, _ in rows:
        if least is None and greatest is None:
            continue
        lines += ["", "[[goal]]", f'figure = "spec.{row}.schematic"']
        if least is not None:
            lines.append(f"min    = {least!r}")
        if greatest is not None:
            lines.append(f"max    = {greatest!r}")
    return "\n".join(lines) + "\n"

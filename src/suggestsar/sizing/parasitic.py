# ----------------------------------------------------------------------
# parasitic.py  c_p of one top plate: the drawn arrays, the comparator's input, the switch
# ----------------------------------------------------------------------
from __future__ import annotations

import functools
import tempfile
from dataclasses import dataclass, field
from pathlib import Path

from ..sim import devices as tables

# The sampling switch is not sized yet: a single sg13_lv_nmos of the shortest length whose
# on-resistance at a gate drive of VDD and no drain voltage meets the budget's switch
# resistance, and no narrower than the project's smallest drawn device, stands in for it;
# its drain junction at VDD/2 is its off capacitance.
SWITCH_LENGTH_UM = 0.13
SWITCH_MIN_WIDTH_UM = 0.5

# Until the comparator is sized, its input is the smallest device of its search.
SMALLEST_INPUT = {"w_um": 1.0, "l_um": 0.13}


class ParasiticError(Exception):
    pass


@dataclass(frozen=True)
class Parasitic:
    """c_p of one side in fF per corner, by its parts, with the source of each."""
    arrays_ff:     float                    # drawn top plate to VSS and substrate, nominal extraction
    comparator_ff: dict[str, float]
    switch_ff:     dict[str, float]
    switch_um:     dict[str, float]         # width of the stand-in switch
    sources:       dict[str, str] = field(default_factory=dict)
    arrays_parts:  dict[str, float] = field(default_factory=dict)

    def total_ff(self, corner: str) -> float:
        return self.arrays_ff + self.comparator_ff[corner] + self.switch_ff[corner]


@functools.lru_cache(maxsize=None)
def _table(kind: str, length_um: float, corner) -> tables.DeviceTable:
    with tempfile.TemporaryDirectory(prefix="suggestsar_table_") as folder:
        return tables.characterise(kind, length_um, corner, Path(folder))


def device_table(kind: str, length_um: float, corner) -> tables.DeviceTable:
    """Per-micron device table of one kind and length at a corner, made once a process."""
    return _table(kind, length_um, corner)


def comparator_input_ff(device: dict, corner, common_mode_rel: float, table=None) -> float:
    """Gate capacitance of one input device at the comparison's common mode, source at VSS."""
    table = table or _table("nmos", float(device["l_um"]), corner)
    return table.at("cgg", common_mode_rel * corner.vdd, corner.vdd / 2) * float(device["w_um"]) * 1e15


def on_conductance(table, gate_v: float) -> float:
    """On-conductance per um at a gate drive and no drain voltage: the first drain step as a slope."""
    step = table.vds[1] - table.vds[0]
    return table.at("ids", gate_v, step) / step


def switch_stand_in(r_ohm: float, corner, table=None) -> tuple[float, float]:
    """Width (um) and off capacitance (fF) of the stand-in switch of on-resistance r_ohm."""
    if not r_ohm > 0:
        raise ParasiticError(f"switch resistance {r_ohm!r} ohm at {corner.name} is not positive")
    table = table or _table("nmos", SWITCH_LENGTH_UM, corner)
    g_on = on_conductance(table, corner.vdd)
    width = max(SWITCH_MIN_WIDTH_UM, 1.0 / (r_ohm * g_on))
    return width, table.at("cjd", 0.0, corner.vdd / 2) * width * 1e15


def predict(arrays, corners, switch_ohm: dict[str, float], comparator: dict | None,
            common_mode_rel: float) -> Parasitic:
    """c_p of one side at every corner.

    arrays is the drawn top plate's Share; comparator the input device of the sized
    comparator, or None for the smallest device of its search.
    """
    device = comparator or SMALLEST_INPUT
    comp, switch, width = {}, {}, {}
    for corner in corners:
        comp[corner.name] = comparator_input_ff(device, corner, common_mode_rel)
        width[corner.name], switch[corner.name] = switch_stand_in(switch_ohm[corner.name], corner)
    sources = {
        "arrays": "drawn top plate of one array against VSS, with the kit's nominal extraction coefficients",
        "comparator": ("gate capacitance of the sized comparator's input device" if comparator else
                       "gate capacitance of the smallest input device of the comparator's search, "
                       "until the comparator is sized"),
        "switch": ("drain junction of one sg13_lv_nmos that meets the budget's switch resistance, "
                   f"at least {SWITCH_MIN_WIDTH_UM:g} um wide, an estimate until sar8_bootsw is sized"),
    }
    parts = {"sidewall_ff": arrays.sidewall_ff, "substrate_ff": arrays.substrate_ff,
             "over_vss_ff": arrays.over_vss_ff, "exit_ff": arrays.exit_ff}
    return Parasitic(arrays.total_ff, comp, switch, width, sources, parts)

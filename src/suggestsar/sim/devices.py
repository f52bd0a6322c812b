# ----------------------------------------------------------------------
# devices.py  sg13_lv device tables from ngspice
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

import numpy as np

from . import ngspice

QUANTITIES = ("ids", "gm", "gds", "sid", "cgg", "cjd", "vth")
GATE_STEPS = 60
DRAIN_STEPS = 24
REFERENCE_WIDTH_UM = 1.0


@dataclass(frozen=True)
class DeviceTable:
    """Per-micron figures of one device kind at one corner, on a (vgs, vds) grid."""
    kind: str
    length_um: float
    vgs: np.ndarray
    vds: np.ndarray
    data: dict[str, np.ndarray]

    def at(self, name: str, vgs: float, vds: float) -> float:
        """Bilinear value on the uniform grid; outside it is an error."""
        gate_step = self.vgs[1] - self.vgs[0]
        drain_step = self.vds[1] - self.vds[0]
        x = vgs / gate_step
        y = vds / drain_step
        if not (-1e-9 <= x <= self.vgs.size - 1 + 1e-9 and -1e-9 <= y <= self.vds.size - 1 + 1e-9):
            raise ValueError(f"{self.kind} table: vgs {vgs:.3f} V, vds {vds:.3f} V off the grid")
        i = min(max(int(x), 0), self.vgs.size - 2)
        j = min(max(int(y), 0), self.vds.size - 2)
        fx, fy = x - i, y - j
        values = self.data[name]
        return float((1 - fx) * (1 - fy) * values[i, j] + fx * (1 - fy) * values[i + 1, j]
                     + (1 - fx) * fy * values[i, j + 1] + fx * fy * values[i + 1, j + 1])


def _deck(kind: str, length_um: float, corner, libs: str) -> str:
    sign = 1 if kind == "nmos" else -1
    gate_stop = sign * corner.vdd
    gate_step = gate_stop / GATE_STEPS
    drain_step = gate_stop / DRAIN_STEPS
    device = f"n.x1.nsg13_lv_{kind}"
    saved = " ".join(f"@{device}[{q}]" for q in QUANTITIES)
    return f"""* sg13_lv_{kind} table
{libs}
.temp {corner.temp}
.options num_threads=1
VG g 0 0
VD d 0 0
X1 d g 0 0 sg13_lv_{kind} w={REFERENCE_WIDTH_UM}u l={length_um}u ng=1
.control
save {saved}
dc VG 0 {gate_stop + gate_step / 2:.6g} {gate_step:.6g} VD 0 {gate_stop + drain_step / 2:.6g} {drain_step:.6g}
wrdata table.txt {saved}
.endc
.end
"""


def characterise(kind: str, length_um: float, corner, workdir: Path) -> DeviceTable:
    libs = ngspice.corner_libs(corner.process, corner.res, corner.cap)
    ngspice.run(_deck(kind, length_um, corner, libs), workdir, f"table_{kind}")
    raw = np.loadtxt(workdir / "table.txt")
    vgs = np.linspace(0.0, corner.vdd, GATE_STEPS + 1)
    vds = np.linspace(0.0, corner.vdd, DRAIN_STEPS + 1)
    if raw.shape[0] != vgs.size * vds.size or raw.shape[1] != 2 * len(QUANTITIES):
        raise ngspice.SimError(f"{workdir / 'table.txt'}: shape {raw.shape} is not the sweep's")
    data = {}
    for index, name in enumerate(QUANTITIES):
        column = raw[:, 2 * index + 1].reshape(vds.size, vgs.size).T
        data[name] = np.abs(column) / REFERENCE_WIDTH_UM if name != "vth" else np.abs(column)
    return DeviceTable(kind, length_um, vgs, vds, data)

# ----------------------------------------------------------------------
# path.py  logic delay of one SAR cycle from Liberty
# ----------------------------------------------------------------------
from __future__ import annotations

from dataclasses import dataclass
from pathlib import Path

from ..core.liberty import EDGES, Library, LibertyError, read
from ..sim import ngspice

SLOW_LIBERTY = Path("libs.ref", "sg13g2_stdcell", "lib", "sg13g2_stdcell_slow_1p08V_125C.lib")

INPUT_TRANSITION_NS = 0.2        # Liberty transition into the register and the clock gate
DRIVER_INPUT_FF     = 10.0       # bottom-plate driver input
COMPARATOR_CLOCK_FF = 20.0       # comparator clock input


@dataclass(frozen=True)
class Stage:
    cell:     str
    from_pin: str
    to_pin:   str
    load_ff:  float | None = None      # None loads the output with the next stage's input pin


@dataclass(frozen=True)
class Branch:
    name:          str
    transition_ns: float
    stages:        tuple[Stage, ...]


# ----------------------------------------------------------------------
# Loop path of one cycle
# ----------------------------------------------------------------------

# RDY clocks the decision register, and the end of the delay chain re-arms the comparator
BRANCHES = (
    Branch("decision", INPUT_TRANSITION_NS, (
        Stage("sg13g2_dfrbp_1", "CLK", "Q"),
        Stage("sg13g2_buf_2",   "A",   "X", DRIVER_INPUT_FF),
    )),
    Branch("clock gate", INPUT_TRANSITION_NS, (
        Stage("sg13g2_nand2_1", "A",   "Y"),
        Stage("sg13g2_buf_4",   "A",   "X", COMPARATOR_CLOCK_FF),
    )),
)


@dataclass(frozen=True)
class StageDelay:
    cell:              str
    from_pin:          str
    to_pin:            str
    edge_out:          str
    load_ff:           float
    transition_in_ns:  float
    delay_ns:          float
    transition_out_ns: float


@dataclass(frozen=True)
class PathDelay:
    liberty:  str
    stages:   tuple[StageDelay, ...]
    total_ns: float


def slow_liberty() -> Path:
    try:
        path = ngspice.kit_root() / SLOW_LIBERTY
    except ngspice.SimError as error:
        raise LibertyError(str(error)) from None
    if not path.is_file():
        raise LibertyError(f"{path}: missing from the kit")
    return path


def _load_ff(library: Library, stages: tuple[Stage, ...], index: int) -> float:
    stage = stages[index]
    if stage.load_ff is not None:
        return stage.load_ff
    if index + 1 == len(stages):
        raise LibertyError(f"{library.path}: {stage.cell} {stage.from_pin}->{stage.to_pin} "
                           f"ends its branch and has no load")
    following = stages[index + 1]
    return library.pin_capacitance_ff(following.cell, following.from_pin)


def sequences(library: Library, branch: Branch) -> list[tuple[StageDelay, ...]]:
    """Every edge sequence through the branch, each stage driven by the one before it."""
    loads = [_load_ff(library, branch.stages, index) for index in range(len(branch.stages))]
    found = []

    def walk(index: int, edge_in: str, transition_ns: float, done: tuple[StageDelay, ...]):
        if index == len(branch.stages):
            found.append(done)
            return
        stage = branch.stages[index]
        arc = library.arc(stage.cell, stage.from_pin, stage.to_pin)
        for edge_out in arc.outputs(edge_in):
            step = StageDelay(stage.cell, stage.from_pin, stage.to_pin, edge_out, loads[index],
                              transition_ns,
                              arc.delay_ns(edge_out, transition_ns, loads[index]),
                              arc.transition_ns(edge_out, transition_ns, loads[index]))
            walk(index + 1, edge_out, step.transition_out_ns, done + (step,))

    for edge in EDGES:
        walk(0, edge, branch.transition_ns, ())
    if not found:
        raise LibertyError(f"{library.path}: no edge passes through branch {branch.name}")
    return found


def logic_delay(liberty: Path | str | None = None,
                branches: tuple[Branch, ...] = BRANCHES) -> PathDelay:
    """Sum over the branches of the slowest edge sequence of each."""
    library = read(slow_liberty() if liberty is None else liberty)
    stages = []
    for branch in branches:
        stages += max(sequences(library, branch), key=lambda steps: sum(s.delay_ns for s in steps))
    return PathDelay(library.name, tuple(stages), sum(stage.delay_ns for stage in stages))

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  logic path delays of one cycle in ngspice
# ----------------------------------------------------------------------
"""Stage delays of the loop's logic path at ss in ngspice, beside the slow Liberty.

Run outside CI: python3 benches/logic_delay/run.py
"""
from __future__ import annotations

import argparse
import resource
import sys
from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from suggestsar.core import liberty
from suggestsar.logic import netlist, path
from suggestsar.sim import ngspice

HERE = Path(__file__).resolve().parent
ROOT = HERE.parents[1]
CASE = ROOT / "tests" / "cases" / "logic_delay" / "ss.toml"
STDCELL_SPICE = Path("libs.ref", "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")

# ----------------------------------------------------------------------
# Settings
# ----------------------------------------------------------------------

CORNER          = "ss"
VDD             = 1.08       # V
TEMP            = 125        # degC
STEP_PS         = 1.0        # largest timestep
STEP_CHANGE_MAX = 0.01       # relative change of any delay at half the step
RESET_END_NS    = 0.5        # RESET_B released, Q low
DATA_FALL_NS    = 6.0        # D falls between the register's two clock edges
STOP_NS         = 11.0

# side pins of the stages, by cell
SIDE_NETS = {
    "sg13g2_dfrbp_1": {"D": "data", "RESET_B": "reset_b"},
    "sg13g2_nand2_1": {"B": "VDD"},
}


@dataclass(frozen=True)
class Event:
    branch:    str
    time_ns:   float
    edge_in:   str
    edges_out: tuple[str, ...]


# the register captures D high after reset, then D low
EVENTS = (
    Event("decision",   2.0, "rise", ("rise", "rise")),
    Event("decision",   8.0, "rise", ("fall", "fall")),
    Event("clock gate", 2.0, "rise", ("fall", "fall")),
    Event("clock gate", 8.0, "fall", ("rise", "rise")),
)


class BenchError(Exception):
    pass


templates = Environment(loader=FileSystemLoader(HERE), undefined=StrictUndefined,
                        keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)


# ----------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------

def ramp_ns(library, edge: str) -> float:
    """0-100 % time of a linear ramp whose slew-threshold crossing matches the Liberty input."""
    limits = library.thresholds
    lower, upper = ((limits.slew_lower_rise, limits.slew_upper_rise) if edge == "rise"
                    else (limits.slew_lower_fall, limits.slew_upper_fall))
    return path.INPUT_TRANSITION_NS * limits.slew_derate / ((upper - lower) / 100)


def pwl(library, start_high: bool, edges: list[tuple[float, str]]) -> str:
    points, level = [(0.0, VDD if start_high else 0.0)], start_high
    for time_ns, edge in edges:
        if (edge == "rise") == level:
            raise BenchError(f"a {edge} at {time_ns} ns from the level it leads to")
        points += [(time_ns, VDD if level else 0.0),
                   (time_ns + ramp_ns(library, edge), 0.0 if level else VDD)]
        level = not level
    return "pwl(" + " ".join(f"{time:.6g}n {value:g}" for time, value in points) + ")"


def input_edges(events: list[Event]) -> list[tuple[float, str, bool]]:
    """The measured edges of a branch input, an unmeasured opposite edge between two alike."""
    found = []
    for event in events:
        if found and found[-1][1] == event.edge_in:
            found.append(((found[-1][0] + event.time_ns) / 2,
                          "fall" if event.edge_in == "rise" else "rise", False))
        found.append((event.time_ns, event.edge_in, True))
    return found


def label(number: int, event: Event) -> str:
    """Measure names of one event, such as b1_r8 for the second clock edge of the register."""
    return f"b{number}_{event.edge_in[0]}{event.time_ns:g}".replace(".", "p")


def deck(library, library_ports, step_ps: float) -> tuple[str, list[str]]:
    limits = library.thresholds
    input_level = {"rise": limits.input_rise * VDD / 100, "fall": limits.input_fall * VDD / 100}
    output_level = {"rise": limits.output_rise * VDD / 100, "fall": limits.output_fall * VDD / 100}
    slew_levels = {"rise": (limits.slew_lower_rise * VDD / 100, limits.slew_upper_rise * VDD / 100),
                   "fall": (limits.slew_upper_fall * VDD / 100, limits.slew_lower_fall * VDD / 100)}

    sources = [f"VRST  reset_b  0  pwl(0 0 {RESET_END_NS:g}n 0 "
               f"{RESET_END_NS + ramp_ns(library, 'rise'):.6g}n {VDD:g})",
               f"VDATA data     0  pwl(0 {VDD:g} {DATA_FALL_NS:g}n {VDD:g} "
               f"{DATA_FALL_NS + ramp_ns(library, 'fall'):.6g}n 0)"]
    instances, loads, measures, names = [], [], [], []
    for number, branch in enumerate(path.BRANCHES, start=1):
        events = [event for event in EVENTS if event.branch == branch.name]
        nodes = [f"in{number}"] + [f"out{number}_{index}" for index in range(1, len(branch.stages) + 1)]
        edges = input_edges(events)
        sources.append(f"VIN{number}  {nodes[0]}  0  "
                       + pwl(library, edges[0][1] == "fall", [(t, e) for t, e, _ in edges]))

        # stages
        for index, stage in enumerate(branch.stages, start=1):
            nets = {stage.from_pin: nodes[index - 1], stage.to_pin: nodes[index],
                    "VDD": "VDD", "VSS": "VSS", **SIDE_NETS.get(stage.cell, {})}
            ports = library_ports.ports.get(stage.cell)
            if ports is None:
                raise BenchError(f"{stage.cell}: not in the stdcell SPICE netlist")
            for port in ports:
                if port not in nets:
                    if library.pin_group(stage.cell, port).simple.get("direction") != "output":
                        raise BenchError(f"{stage.cell}: input {port} has no net")
                    nets[port] = f"open{number}_{index}_{port.lower()}"
            instances.append(f"X{number}_{index}  " + " ".join(nets[port] for port in ports)
                             + f"  {stage.cell}")
            if stage.load_ff is not None:
                loads.append(f"C{number}_{index}  {nodes[index]}  0  {stage.load_ff:g}f")

        # delays and transitions, edges counted a node at a time
        counts: dict[tuple[str, str], int] = {}

        def count(node, edge):
            counts[(node, edge)] = counts.get((node, edge), 0) + 1
            return f"{edge}={counts[(node, edge)]}"

        measured = iter(events)
        for time_ns, edge_in, is_measured in edges:
            input_count = count(nodes[0], edge_in)
            if not is_measured:
                continue
            event = next(measured)
            tag = label(number, event)
            previous, previous_edge, previous_count = nodes[0], edge_in, input_count
            for index, edge_out in enumerate(event.edges_out, start=1):
                output_count = count(nodes[index], edge_out)
                low, high = slew_levels[edge_out]
                measures += [
                    f"meas tran delay_{tag}_{index} trig v({previous}) "
                    f"val={input_level[previous_edge]:.6g} {previous_count} targ v({nodes[index]}) "
                    f"val={output_level[edge_out]:.6g} {output_count}",
                    f"meas tran slew_{tag}_{index} trig v({nodes[index]}) val={low:.6g} "
                    f"{output_count} targ v({nodes[index]}) val={high:.6g} {output_count}"]
                names += [f"delay_{tag}_{index}", f"slew_{tag}_{index}"]
                previous, previous_edge, previous_count = nodes[index], edge_out, output_count
            low, high = slew_levels[edge_in]
            measures.append(f"meas tran slew_{tag}_0 trig v({nodes[0]}) val={low:.6g} "
                            f"{input_count} targ v({nodes[0]}) val={high:.6g} {input_count}")
            names.append(f"slew_{tag}_0")

    text = templates.get_template("path.sp.j2").render(
        corner=CORNER, cells=ngspice.kit_root() / STDCELL_SPICE, temp=TEMP, vdd=f"{VDD:g}",
        sources=sources, instances=instances, loads=loads, measures=measures,
        step=f"{step_ps:g}p", stop=f"{STOP_NS:g}n")
    return text, names


# ----------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------

def simulate(library, library_ports, step_ps: float, workdir: Path) -> dict[str, float]:
    text, names = deck(library, library_ports, step_ps)
    name = f"path_{step_ps:g}ps".replace(".", "p")
    output = ngspice.run(text, workdir, name)
    return ngspice.measures(output, names)


def sequences(library, found: dict[str, float]) -> list[dict]:
    """The measured sequences, in the order of EVENTS, with the input ramp checked."""
    records = []
    for number, branch in enumerate(path.BRANCHES, start=1):
        for event in (event for event in EVENTS if event.branch == branch.name):
            tag = label(number, event)
            ramp = found[f"slew_{tag}_0"] * 1e9 / library.thresholds.slew_derate
            if abs(ramp - branch.transition_ns) > 1e-3 * branch.transition_ns:
                raise BenchError(f"{branch.name}: input transition {ramp:.4f} ns, "
                                 f"not {branch.transition_ns} ns")
            delays = [found[f"delay_{tag}_{index}"] * 1e9 for index in range(1, len(branch.stages) + 1)]
            if min(delays) <= 0:
                raise BenchError(f"{branch.name}: a stage delay of {min(delays):.4f} ns, "
                                 f"an output crossed before its input")
            slews = [found[f"slew_{tag}_{index}"] * 1e9 / library.thresholds.slew_derate
                     for index in range(1, len(branch.stages) + 1)]
            records.append(dict(branch=branch.name, edge_in=event.edge_in,
                                cells=[stage.cell for stage in branch.stages],
                                edges_out=list(event.edges_out), delay_ns=delays,
                                transition_ns=slews, sum_ns=sum(delays)))
    return records


def check_events(library) -> None:
    """The bench drives exactly the edge sequences that the Liberty path walks."""
    expected = {(branch.name, tuple(step.edge_out for step in steps))
                for branch in path.BRANCHES for steps in path.sequences(library, branch)}
    driven = {(event.branch, event.edges_out) for event in EVENTS}
    if expected != driven:
        raise BenchError(f"events {sorted(driven)} differ from the Liberty sequences {sorted(expected)}")


def write_case(library, records: list[dict], change: float) -> None:
    worst = {}
    for record in records:
        worst[record["branch"]] = max(worst.get(record["branch"], 0.0), record["sum_ns"])
    total = sum(worst.values())

    def array(values, form):
        return "[" + ", ".join(form.format(value) for value in values) + "]"

    lines = [f"# {CASE.name}  generated by benches/logic_delay/run.py",
             f'corner              = "{CORNER}"',
             f"supply_v            = {VDD}",
             f"temp_c              = {TEMP}",
             f'liberty             = "{library.name}"',
             f"input_transition_ns = {path.INPUT_TRANSITION_NS}",
             f"step_ps             = {STEP_PS}",
             f"halved_step_change  = {change:.6f}",
             f"total_ns            = {total:.6f}"]
    for record in records:
        lines += ["", "[[sequence]]",
                  f'branch        = "{record["branch"]}"',
                  f'edge_in       = "{record["edge_in"]}"',
                  f'cells         = {array(record["cells"], chr(34) + "{}" + chr(34))}',
                  f'edges_out     = {array(record["edges_out"], chr(34) + "{}" + chr(34))}',
                  f'delay_ns      = {array(record["delay_ns"], "{:.6f}")}',
                  f'transition_ns = {array(record["transition_ns"], "{:.6f}")}',
                  f'sum_ns        = {record["sum_ns"]:.6f}']
    for name, value in worst.items():
        lines += ["", "[[branch]]", f'name     = "{name}"', f"worst_ns = {value:.6f}"]
    CASE.parent.mkdir(parents=True, exist_ok=True)
    CASE.write_text("\n".join(lines) + "\n")


# ----------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------

def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--workdir", type=Path, default=ROOT / "build" / "logic_delay")
    options = parser.parse_args(argv)

    try:
        library = liberty.read(path.slow_liberty())
        nominal = (float(library.header.simple.get("nom_voltage", "nan")),
                   float(library.header.simple.get("nom_temperature", "nan")))
        if nominal != (VDD, TEMP):
            raise BenchError(f"{library.name}: characterised at {nominal}, the bench runs {VDD} V {TEMP} C")
        check_events(library)
        library_ports = netlist.read_library()

        fine = simulate(library, library_ports, STEP_PS, options.workdir)
        finer = simulate(library, library_ports, STEP_PS / 2, options.workdir)
        delays = [name for name in fine if name.startswith("delay_")]
        change = max(abs(finer[name] - fine[name]) / abs(fine[name]) for name in delays)
        if change > STEP_CHANGE_MAX:
            raise BenchError(f"half the step changes a delay by {100 * change:.2f} %")
        records = sequences(library, fine)
        write_case(library, records, change)
    except (BenchError, path.LibertyError, ngspice.SimError, netlist.NetlistError, OSError) as error:
        print(f"logic_delay: {error}", file=sys.stderr)
        return 1

    # beside the Liberty path
    print(f"{'branch':12}{'cell':16}{'edge':>6}{'liberty ns':>12}{'ngspice ns':>12}{'ratio':>8}"
          f"{'lib slew':>10}{'sim slew':>10}")
    for branch in path.BRANCHES:
        for steps in path.sequences(library, branch):
            record = next(r for r in records if r["branch"] == branch.name
                          and tuple(r["edges_out"]) == tuple(s.edge_out for s in steps))
            for step, delay, slew in zip(steps, record["delay_ns"], record["transition_ns"]):
                print(f"{branch.name:12}{step.cell:16}{step.edge_out:>6}{step.delay_ns:12.4f}"
                      f"{delay:12.4f}{delay / step.delay_ns:8.3f}{step.transition_out_ns:10.4f}"
                      f"{slew:10.4f}")
    found = path.logic_delay()
    print(f"total: liberty {found.total_ns:.4f} ns, ngspice "
          f"{sum(max(r['sum_ns'] for r in records if r['branch'] == b.name) for b in path.BRANCHES):.4f} ns")
    print(f"halved step: largest delay change {100 * change:.3f} %")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(item.ru_utime + item.ru_stime for item in usage):.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

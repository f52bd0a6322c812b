# ----------------------------------------------------------------------
# cli.py  suggestsar commands
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import math
import os
import sys
import tempfile
from fractions import Fraction
from pathlib import Path

import click

from . import spec as specification
from .sim.ngspice import SimError


def fail(message: str, code: int = 2):
    click.echo(f"suggestsar: {message}", err=True)
    sys.exit(code)


@click.group()
def main():
    """Sizing tool for fully differential SAR ADCs on IHP SG13G2."""


# ----------------------------------------------------------------------
# budget
# ----------------------------------------------------------------------

BUDGET_ROWS = [
    ("supply",                 "vdd_v",            "V",       "{:.3f}"),
    ("temperature",            "temp_c",           "C",       "{:.0f}"),
    ("LSB",                    "lsb_mv",           "mV",      "{:.3f}"),
    ("unit capacitor",         "unit_ff",          "fF",      "{:.3f}"),
    ("array, one side",        "array_pf",         "pF",      "{:.4f}"),
    ("top-plate parasitic",    "parasitic_ff",     "fF",      "{:.2f}"),
    ("top plate, one side",    "top_plate_pf",     "pF",      "{:.4f}"),
    ("quantisation noise",     "quantisation_lsb", "LSB rms", "{:.4f}"),
    ("kT/C noise",             "ktc_uv",           "uV rms",  "{:.1f}"),
    ("kT/C noise",             "ktc_lsb",          "LSB rms", "{:.4f}"),
    ("comparator allotment",   "comparator_lsb",   "LSB rms", "{:.4f}"),
    ("remainder",              "remainder_lsb",    "LSB rms", "{:.4f}"),
    ("  sampling allotment",   "sampling_lsb",     "LSB rms", "{:.4f}"),
    ("  DAC settling allotment", "dac_error_lsb",  "LSB rms", "{:.4f}"),
    ("non-quantisation noise", "noise_lsb",        "LSB rms", "{:.4f}"),
    ("  allotted",             "noise_allot_lsb",  "LSB rms", "{:.4f}"),
    ("SNDR predicted",         "sndr_db",          "dB",      "{:.2f}"),
    ("SNDR, row plus margin",  "sndr_allot_db",    "dB",      "{:.2f}"),
    ("SNDR spread, one FFT",   "sndr_sigma_db",    "dB",      "{:.2f}"),
    ("sigma of DNL, worst",    "dnl_sigma_lsb",    "LSB",     "{:.4f}"),
    ("sigma of INL, worst",    "inl_sigma_lsb",    "LSB",     "{:.4f}"),
    ("period",                 "period_ns",        "ns",      "{:.1f}"),
    ("sampling",               "sample_ns",        "ns",      "{:.1f}"),
    ("cycle",                  "cycle_ns",         "ns",      "{:.2f}"),
    ("  comparator",           "comparator_ns",    "ns",      "{:.2f}"),
    ("  logic",                "logic_ns",         "ns",      "{:.2f}"),
    ("  DAC settling",         "dac_ns",           "ns",      "{:.2f}"),
    ("DAC time constant, max", "dac_tau_ns",       "ns",      "{:.2f}"),
    ("MSB half driver, max",   "driver_kohm",      "kohm",    "{:.2f}"),
    ("tracking, shortest",     "track_ns",         "ns",      "{:.1f}"),
    ("sampling time constant", "sample_tau_ns",    "ns",      "{:.2f}"),
    ("  switch, max",          "switch_tau_ns",    "ns",      "{:.2f}"),
    ("  drivers in reset, max", "drivers_track_tau_ns", "ns", "{:.2f}"),
    ("sampling switch, max",   "switch_kohm",      "kohm",    "{:.2f}"),
]


def _write_atomic(path: Path, text: str):
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, staging = tempfile.mkstemp(prefix=f".{path.name}.", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        os.replace(staging, path)
    except BaseException:
        Path(staging).unlink(missing_ok=True)
        raise


def _print_allotments(found: dict):
    noise = found["noise"]
    click.echo("allotments, in the order they are derived ([allot] key, value, origin, basis)")
    for key, entry in found["allotments"].items():
        value = f"{entry['value']:.4g} {entry['unit']}".strip()
        click.echo(f"  {key:24}{value:>16}  {entry['origin']:8} {entry['basis']}")
        if key == "comparator_noise_lsb":
            value = f"{noise['ktc_worst_lsb']:.4g} LSB rms"
            click.echo(f"  {'(kT/C)':24}{value:>16}  {'derived':8} unit and array, "
                       f"largest at {noise['ktc_worst_corner']}")
    sampling = found["sampling"]
    click.echo(f"  sampled values of a full-scale sine must reach {sampling['full_scale_sine_db']:.2f} dB")


LINEARITY_SAMPLES = 120


def _print_top_plate(found: dict):
    top, array = found["top_plate"], found["array"]
    corners = list(top["comparator_ff"])

    def by_corner(values, form="{:.3f}"):
        return ", ".join(f"{c} {form.format(values[c])}" for c in corners)

    parts = top["arrays_parts_ff"]
    click.echo("")
    click.echo("top-plate parasitic c_p, one side (predicted)")
    click.echo(f"  {'arrays':12}{top['arrays_ff']:8.3f} fF  sidewall to the ring {parts['sidewall_ff']:.3f}, "
               f"substrate {parts['substrate_ff']:.3f}, VSS Metal5 {parts['over_vss_ff']:.3f}, "
               f"TopMetal2 exit {parts['exit_ff']:.3f}: {top['sources']['arrays']}")
    click.echo(f"  {'comparator':12}{by_corner(top['comparator_ff'])} fF: {top['sources']['comparator']}")
    click.echo(f"  {'switch':12}{by_corner(top['switch_ff'])} fF, {by_corner(top['switch_um'])} um wide: "
               f"{top['sources']['switch']}")
    click.echo(f"  {'c_p':12}{top['c_p_units']:8.3f} units, the largest of {by_corner(top['units_by_corner'])}; "
               f"it sets the LSB, the comparator's goal and kT/C")
    if array:
        grid = array["grid"]
        bounds = ", ".join(f"{name} {value:.3f}" for name, value in array["pitch_bounds_um"].items())
        click.echo(f"  {'floorplan':12}{grid['columns']} x {grid['rows']} sites a side, pitch "
                   f"{array['pitch_um']:.3f} um set by {array['pitch_set_by']} ({bounds} um), "
                   f"{array['cell_um'][0]:.2f} x {array['cell_um'][1]:.2f} um")


def _print_budget(found: dict):
    unit = found["unit"]
    click.echo(f"specification  {found['spec']}")
    click.echo(f"weights        {','.join(str(w) for w in found['weights'])} ({found['weights_source']})")
    settling = found["settling"]
    click.echo(f"redundancy     {','.join(str(r) for r in settling['redundancy_lsb'])} LSB a step, "
               f"each step may stay {settling['left'] * 100:.2f} % short of settled "
               f"({settling['time_constants']:.2f} time constants)")
    click.echo("")
    _print_allotments(found)
    click.echo("")
    click.echo("cap_cmim unit side, square")
    width = max(16, *(len(name) + 2 for name in unit["sides_um"]))
    for name, side in unit["sides_um"].items():
        mark = "  dominates" if name == unit["dominates"] else ""
        click.echo(f"  {name:{width}}{side:8.3f} um{mark}")
    click.echo(f"  {'unit sigma':{width}}{unit['sigma_rel'] * 100:8.3f} %  "
               f"(kit coefficient {unit['mismatch_um'] * 100:.2f} % um)")
    click.echo(f"  {'DNL sigma':{width}}{unit['dnl_sigma_lsb']:8.4f} LSB at code {unit['dnl_worst_code']}")
    click.echo(f"  {'INL sigma':{width}}{unit['inl_sigma_lsb']:8.4f} LSB at code {unit['inl_worst_code']}")
    click.echo(f"  {'failing dies':{width}}{unit['fail_share']:8.1e}    "
               f"(allotted {found['allotments']['linearity_fail_share']['value']:g})")
    click.echo(f"  {'all 120 pass':{width}}{(1 - unit['fail_share']) ** LINEARITY_SAMPLES:8.5f}    "
               f"chance that {LINEARITY_SAMPLES} samples all meet dnl and inl")
    _print_top_plate(found)
    for corner, values in found["corners"].items():
        click.echo("")
        click.echo(f"corner {corner}")
        for label, key, unit_name, form in BUDGET_ROWS:
            click.echo(f"  {label:26}{form.format(values[key]):>12} {unit_name}")


@main.command()
@click.argument("spec_file", type=click.Path(path_type=Path))
@click.option("--json", "json_file", type=click.Path(path_type=Path), default=None,
              help="write the same numbers to this file")
@click.option("--weights", default=None, help="switched weights, comma separated")
def budget(spec_file: Path, json_file: Path | None, weights: str | None):
    """Split the noise, mismatch and period budget of a specification."""
    from . import budget as planner
    try:
        loaded = specification.load(spec_file)
        chosen = None
        if weights is not None:
            try:
                chosen = [int(w) for w in weights.split(",")]
            except ValueError:
                raise planner.BudgetError(f"--weights: {weights!r} is not a list of integers") from None
        found = planner.budget(loaded, spec_file, chosen)
    except (specification.SpecError, planner.BudgetError, SimError) as error:
        fail(str(error))
    _print_budget(found)
    if json_file is not None:
        _write_atomic(json_file, json.dumps(found, indent=2) + "\n")
        click.echo(f"\n{json_file} written")


# ----------------------------------------------------------------------
# trellis
# ----------------------------------------------------------------------

def _numbers(label: str, text: str) -> list[float]:
    from .core.trellis import TrellisError
    values = []
    for item in text.split(","):
        try:
            values.append(float(item.strip()))
        except ValueError:
            raise TrellisError(f"--{label}: {item.strip()!r} is not a number") from None
    if any(v < 0 for v in values):
        raise TrellisError(f"--{label}: a value is negative")
    return values


def _settling(weights, first_settle, taus, time):
    from .core import trellis as model
    if first_settle is not None and (taus is not None or time is not None):
        raise model.TrellisError("--first-settle: give it alone or --tau with --time, not both")
    if first_settle is not None:
        return model.first_unsettled(weights, first_settle)
    if taus is None and time is None:
        return None
    if taus is None or time is None:
        raise model.TrellisError("--tau: needs --time, and --time needs --tau")
    taus = _numbers("tau", taus)
    times = _numbers("time", time)
    if len(taus) == 1:
        taus = taus * len(weights)
    if len(times) == 1:
        times = times * len(weights)
    if len(taus) != len(weights) or len(times) != len(weights):
        raise model.TrellisError(f"--tau, --time: one value or {len(weights)} values needed")
    return model.Settling(tuple(taus), tuple(times))


def _print_walk(walk, settling, first_settle):
    from .core import trellis as model
    weights = walk.weights
    click.echo(f"trellis {','.join(map(str, weights))}, range 0 to {model.levels(weights)} LSB, "
               f"input {walk.vin:g} LSB")
    if first_settle is not None:
        click.echo(f"first step of {first_settle:g} LSB not settled at the first comparison "
                   f"(DAC seen at {settling.start:g} LSB)")
    elif settling is None:
        click.echo("every step settled")
    else:
        click.echo("single-pole settling, time constant and time of every step as given")
    click.echo("")
    click.echo(f"{'comparison':>10}{'step':>6}{'DAC settled':>13}{'DAC seen':>10}"
               f"{'decision':>10}{'if settled':>12}")
    for c in walk.comparisons:
        mark = "   wrong" if c.decision != c.settled_decision else ""
        click.echo(f"{c.step:>10}{weights[c.step - 1]:>6}{c.target:>13.2f}{c.seen:>10.2f}"
                   f"{c.decision:>10}{c.settled_decision:>12}{mark}")

    wrong = walk.first_wrong()
    click.echo("")
    if wrong is None:
        click.echo("every decision is the one a settled DAC gives")
    elif wrong.step < len(weights):
        margin = model.margins(weights)[wrong.step - 1]
        moved = weights[wrong.step]
        sign = 1 if wrong.decision else -1
        later = " + ".join(str(w) for w in weights[wrong.step + 1:]) or "nothing"
        click.echo(f"comparison {wrong.step} decided on an unsettled DAC and moved it "
                   f"{moved} LSB the wrong way, to {wrong.target + sign * moved:g} LSB "
                   f"instead of {wrong.target - sign * moved:g} LSB")
        click.echo(f"  error       {margin.error:>4} LSB  ({wrong.target + sign * moved:g} LSB "
                   f"against {wrong.target:g} LSB)")
        click.echo(f"  correction  {margin.correction:>4} LSB  ({later})")
        click.echo(f"  tolerance   {margin.tolerance:>4} LSB  (correction less error)")
        click.echo(f"  the input lies {abs(wrong.target - walk.vin):g} LSB from {wrong.target:g} LSB")
    else:
        click.echo("the final comparison decided on an unsettled DAC")

    click.echo("")
    click.echo("redundancy of every step (tolerance plus the LSB of the final comparison)")
    click.echo(f"{'step':>6}{'weight':>8}{'error':>7}{'correction':>12}{'tolerance':>11}"
               f"{'redundancy':>12}")
    for m, weight in zip(model.margins(weights), weights):
        click.echo(f"{m.step:>6}{weight:>8}{m.error:>7}{m.correction:>12}{m.tolerance:>11}"
                   f"{m.redundancy:>12}")
    click.echo("")
    verdict = "right" if walk.right else "WRONG"
    click.echo(f"code {walk.code}, ideal {walk.ideal}, {verdict}")


def _print_sweep(weights, settling, first_settle, per_lsb):
    from .core import trellis as model
    found = model.sweep(weights, settling, per_lsb)
    wrong = sum(round((high - low) * per_lsb) for low, high in found.wrong)
    click.echo("")
    click.echo(f"sweep from 0 to {model.levels(weights)} LSB in steps of 1/{per_lsb} LSB: "
               f"{wrong} of {found.inputs} inputs converted wrongly")
    for low, high in found.wrong:
        click.echo(f"  wrong from {low:g} up to {high:g} LSB")
    if first_settle is not None:
        lowest = found.lowest_right_below(weights[0])
        tolerance = model.margins(weights)[0].tolerance
        click.echo(f"every input from {lowest:g} LSB up to {weights[0]} LSB converts right, so the "
                   f"largest first-step error converted right is {weights[0] - lowest:g} LSB "
                   f"against a tolerance of {tolerance} LSB")
    return found


def _check_design(path: Path) -> int:
    from .core import trellis as model
    from .core import weights as chooser
    try:
        sizes = json.loads(path.read_text())
    except FileNotFoundError:
        raise model.TrellisError(f"{path}: no such file") from None
    except json.JSONDecodeError as error:
        raise model.TrellisError(f"{path}: not JSON ({error.msg})") from None
    try:
        switched = sizes["weights"]["switched"]
        settling = sizes["settling"]
        error_lsb = float(settling["error_lsb"])
        corners = {name: (float(c["dac_ns"]), float(c["tau_ns"]))
                   for name, c in settling["corners"].items()}
    except (KeyError, TypeError, ValueError) as problem:
        raise model.TrellisError(f"{path}: weights or settling: {problem} missing or garbled") from None
    if not corners or any(t <= 0 or tau <= 0 for t, tau in corners.values()) or error_lsb <= 0:
        raise model.TrellisError(f"{path}: settling: times, time constants and error must be positive")
    if not isinstance(switched, list):
        raise model.TrellisError(f"{path}: weights.switched: not a list")
    sar_trellis = model.sar(model.check(switched))

    click.echo(f"{path}: weights {','.join(map(str, switched))}, settling error allotted "
               f"{error_lsb:g} LSB")
    odd = [f"step {step} ({switched[step - 1]}): odd, so its halves differ and it moves the "
           f"common mode" for step in chooser.check_even(switched)]
    short = {}
    for name, (time, tau) in corners.items():
        left = math.exp(-time / tau)
        click.echo("")
        click.echo(f"corner {name}: {time:.2f} ns for a step, time constant {tau:.2f} ns, "
                   f"{left * 100:.2f} % of a step left")
        click.echo(f"{'step':>6}{'weight':>8}{'error LSB':>11}{'redundancy':>12}{'allowed':>9}")
        for item in model.hold(sar_trellis, left, error_lsb):
            mark = "   short" if item.short else ""
            click.echo(f"{item.step:>6}{item.weight:>8}{item.error:>11.3f}{item.redundancy:>12}"
                       f"{item.allowed:>9.3f}{mark}")
            if item.short and item.step not in short:
                short[item.step] = (f"step {item.step} ({item.weight}): settling error "
                                    f"{item.error:.3f} LSB at {name} exceeds its redundancy "
                                    f"{item.redundancy} LSB plus {error_lsb:g} LSB")
    click.echo("")
    if not odd and not short:
        click.echo("every step within its redundancy, every weight but the last even")
        return 0
    for line in [short[step] for step in sorted(short)] + odd:
        click.echo(line)
    return 1


@main.command()
@click.option("--weights", "weights_text", default=None, help="steps in LSB, the first to mid-scale")
@click.option("--vin", default=None, help="input in LSB, 0 to twice the first step")
@click.option("--first-settle", "first_settle", default=None,
              help="size in LSB of a first step not settled at the first comparison")
@click.option("--tau", "taus", default=None, help="time constant of every step, one or one a step")
@click.option("--time", "time", default=None, help="settling time of every step, one or one a step")
@click.option("--sweep", "sweep_on", is_flag=True, help="convert the whole range in fine steps")
@click.option("--per-lsb", "per_lsb", default="64", help="sweep inputs per LSB")
@click.option("--plot", "plot", type=click.Path(path_type=Path), default=None,
              help="PNG of the trellis for --vin")
@click.option("--check", "check", type=click.Path(path_type=Path), default=None,
              help="hold a design's sizes.json to its settling budget")
def trellis(weights_text, vin, first_settle, taus, time, sweep_on, per_lsb, plot, check):
    """Walk a redundant SAR search, or check a design's weights."""
    from .core import trellis as model
    try:
        if check is not None:
            if any(v is not None for v in (weights_text, vin, first_settle, taus, time, plot)) \
                    or sweep_on:
                raise model.TrellisError("--check: takes no other option")
            status = _check_design(check)
            sys.exit(status)
        if weights_text is None:
            raise model.TrellisError("--weights: missing")
        weights = model.parse(weights_text)
        size = None
        if first_settle is not None:
            size = _numbers("first-settle", first_settle)
            if len(size) != 1:
                raise model.TrellisError("--first-settle: one value")
            size = size[0]
        settling = _settling(weights, size, taus, time)
        try:
            per_lsb = int(per_lsb)
        except ValueError:
            raise model.TrellisError(f"--per-lsb: {per_lsb!r} is not a whole number") from None
        if vin is None and not sweep_on:
            raise model.TrellisError("--vin: missing, give an input or --sweep")
        if plot is not None and vin is None:
            raise model.TrellisError("--plot: needs --vin")
        walk = None
        if vin is not None:
            value = _numbers("vin", vin)
            if len(value) != 1:
                raise model.TrellisError("--vin: one value")
            walk = model.walk(weights, value[0], settling)
        if per_lsb < 1:
            raise model.TrellisError(f"--per-lsb: {per_lsb}, must be at least 1")
    except model.TrellisError as error:
        fail(str(error))

    if walk is not None:
        _print_walk(walk, settling, size)
    if sweep_on:
        _print_sweep(weights, settling, size, per_lsb)
    if plot is not None:
        from .characterise import trellis_plot
        click.echo(f"{trellis_plot.draw(walk, plot)} written")


# ----------------------------------------------------------------------
# bridge
# ----------------------------------------------------------------------

def _bits(label: str, text: str | None) -> int:
    """Whole bits only; the network itself holds the range."""
    from .core.bridge import BridgeError
    if text is None:
        raise BridgeError(f"--{label}: missing, give the bits of the {label} array")
    try:
        return int(text.strip())
    except ValueError:
        raise BridgeError(f"--{label}: {text!r} is not a whole number of bits") from None


def _units(text: str) -> Fraction:
    from .core.bridge import BridgeError
    try:
        return Fraction(text.strip())
    except (ValueError, ZeroDivisionError):
        raise BridgeError(f"--parasitic: {text!r} is not a number of unit capacitors") from None


def _print_network(title: str, network, found: dict, loaded=None, node: str = ""):
    from .core import bridge as dac
    click.echo("")
    click.echo(title)
    click.echo(f"  C_B = {network.bridge} C, C_T = {network.termination} C, "
               f"{network.drawn_units()} units in all")
    header = f"  {'capacitor':12}{'V_Y/ΔV':>14}{'as':>14}{'decimal':>16}{'LSB':>12}"
    if loaded is not None:
        header += f"{'with C_P':>16}{'error LSB':>14}{'relative':>13}"
    click.echo(header)
    ideal = 2 ** network.bits
    least = dac.lsb(network, found)
    for capacitor in network.capacitors():
        step = found[capacitor.name]
        line = (f"  {capacitor.side + ' ' + str(capacitor.units) + 'C':12}{str(step):>14}"
                f"{dac.form(capacitor, step, least):>14}{float(step):16.12f}"
                f"{float(step * ideal):12.4f}")
        if loaded is not None:
            moved = loaded[capacitor.name]
            line += (f"{float(moved):16.12f}{float((moved - step) * ideal):14.6f}"
                     f"{float(moved / step - 1):13.3e}")
        click.echo(line)
    click.echo(f"  LSB step {dac.swing(least)}, gain {dac.gain(network, found)} against ΔV/{ideal}, "
               f"coarse unit / fine unit {dac.coarse_to_fine(network, found)}")
    if loaded is None:
        return
    ratios = {loaded[c.name] / found[c.name] for c in network.capacitors()}
    ratio = dac.coarse_to_fine(network, loaded)
    if len(ratios) == 1:
        click.echo(f"  C_P at {node}: every step scaled by {ratios.pop()}, "
                   f"a gain error only, coarse unit / fine unit {ratio}")
    else:
        click.echo(f"  C_P at {node}: coarse and fine steps scaled differently, coarse unit / "
                   f"fine unit {ratio} ({float(ratio):.6f}) where the unloaded network gives "
                   f"{dac.coarse_to_fine(network, found)}, so the binary ratio is broken")


@main.command()
@click.option("--coarse", default=None, help="bits of the coarse array on the output node Y")
@click.option("--fine", default=None, help="bits of the fine array on node X")
@click.option("--parasitic", default=None, help="grounded parasitic in unit capacitors")
@click.option("--at", "node", default=None, help="node of the parasitic, X or Y")
def bridge(coarse: str | None, fine: str | None, parasitic: str | None, node: str | None):
    """Derive the weights of a bridge-capacitor DAC."""
    from .core import bridge as dac
    try:
        network = dac.Network(_bits("coarse", coarse), _bits("fine", fine))
        value = None
        if parasitic is not None:
            value = _units(parasitic)
            if node is None:
                raise dac.BridgeError("--at: missing, give X or Y with --parasitic")
            if node.strip().upper() not in dac.NODES:
                raise dac.BridgeError(f"--at: {node!r}, must be X or Y")
            node = node.strip().upper()
        elif node is not None:
            raise dac.BridgeError("--at: given without --parasitic")
        bridged = dac.terminated_bridge(network.coarse, network.fine)
        terminated = dac.Network(network.coarse, network.fine, bridge=bridged,
                                 termination=Fraction(1))
        views = []
        for each in (network, terminated):
            found = dac.steps(each)
            loaded = dac.steps(dac.parasitic(each, node, value)) if value is not None else None
            views.append((each, found, loaded))
        forms = dac.general_steps(network)
        totals = dac.totals(network)
    except dac.BridgeError as error:
        fail(str(error))

    click.echo(f"bridge DAC, coarse {network.coarse} bits at Y, fine {network.fine} bits at X, "
               f"capacitance in units of C")
    click.echo("")
    click.echo("nodal equations, every bottom plate V_<capacitor> stepped from a common start")
    for label, equation in zip(dac.NODES, dac.equations(network)):
        click.echo(f"  {label}:  {equation.lhs} = {equation.rhs}")
    click.echo("step at Y of a capacitor of w units, solved")
    click.echo(f"  coarse:  V_Y/ΔV = {forms['coarse']} / D")
    click.echo(f"  fine:    V_Y/ΔV = {forms['fine']} / D")
    click.echo(f"  D = ({totals['X']})*({totals['Y']}) - C_B**2")

    titles = ["unit bridge, no termination",
              f"terminated bridge, C_T = 1 C at X and C_B solved for steps of ΔV/{2 ** network.bits}"]
    if value is not None:
        titles = [f"{t}, C_P = {value} C at {node}" for t in titles]
    for title, (each, found, loaded) in zip(titles, views):
        _print_network(title, each, found, loaded, node or "")


# ----------------------------------------------------------------------
# size and layout
# ----------------------------------------------------------------------

@main.command()
@click.argument("spec_file", type=click.Path(path_type=Path))
@click.option("--out", "out", type=click.Path(path_type=Path), required=True,
              help="design folder to write")
@click.option("--workers", type=click.IntRange(min=1), default=None,
              help="processes that simulate each batch of a search; the result does not depend on them "
                   "(default: the cores this process may use)")
def size(spec_file: Path, out: Path, workers: int | None):
    """Size the built cells of a design and write sizes.json and netlists."""
    from . import budget as planner
    from .sizing import bootsw, design
    workers = workers or len(os.sched_getaffinity(0))

    def progress(told: int, best: float | None):
        least = "none feasible yet" if best is None else f"least feasible area {best:.3f} um2"
        click.echo(f"{bootsw.CELL} search: {told} trials told, {least}")

    try:
        loaded = specification.load(spec_file)
        sizes = design.size(loaded, spec_file, out, workers, progress)
        table = (size_table(sizes["sar8_comp"]["predictions"]) + cdac_table(sizes["sar8_cdac"])
                 + bootsw_table(sizes["sar8_bootsw"]))
    except (specification.SpecError, planner.BudgetError) as error:
        fail(str(error))
    except SimError as error:
        fail(str(error))
    except bootsw.BootswError as error:
        fail(f"{spec_file}: {error}")
    except ValueError as error:
        fail(f"{spec_file}: {error}")
    click.echo(f"{out}/sizes.json written")
    for line in table:
        click.echo(line)


def size_table(predictions: dict) -> list[str]:
    """Comparator figures of sizes.json, equations beside transient, and the misses."""
    from .sizing import comparator
    lines = ["sar8_comp at the worse common mode, equations (eq) and transient of the drawn cell (sim)",
             f"{'corner':8}{'sigma LSB':>10}{'delay ns eq':>13}{'delay ns sim':>14}"
             f"{'energy fJ eq':>14}{'energy fJ sim':>15}"]
    for corner, entry in predictions.items():
        lines.append(f"{corner:8}{entry['sigma_lsb']:10.3f}{entry['delay_ns']:13.3f}"
                     f"{entry['delay_ns_sim']:14.3f}{entry['energy_fj']:14.1f}"
                     f"{entry['energy_fj_sim']:15.1f}")
    for miss in comparator.misses(predictions):
        lines.append(f"{miss.figure} at {miss.corner}: equations {miss.predicted:g} {miss.unit}, "
                     f"transient {miss.simulated:g} {miss.unit}, outside a factor of "
                     f"{comparator.AGREEMENT_FACTOR}")
    return lines


def bootsw_table(entry: dict) -> list[str]:
    """The chosen switch, its study and its figures at every corner."""
    found = entry["search"]
    devices = ", ".join(f"{role} {size['w_um']:g}/{size['l_um']:g}" for role, size in entry["devices"].items())
    lines = ["",
             f"sar8_bootsw from trial {found['chosen_trial']} of {found['trials']} (batches of {found['batch']}, "
             f"seed {found['seed']}; {found['feasible']} feasible, {found['failed']} failed), "
             f"{entry['area_um2']:.3f} um2" + ("" if entry["met"] else ", NOT MET at every corner"),
             f"  W/L um: {devices}; boot {entry['boot']['units']} units of {entry['boot']['side_um']:g} um",
             f"{'corner':8}{'Ron kohm':>10}{'step LSB':>10}{'SNDR dB':>9}{'inj LSB':>9}{'stress V':>10}"
             f"{'boost V':>9}  worst bound"]
    for corner, figures in entry["figures"].items():
        bounds = {k.split(".", 1)[1]: v for k, v in entry["constraints"].items() if k.startswith(f"{corner}.")}
        worst = max(bounds, key=bounds.get) if bounds else "-"
        lines.append(f"{corner:8}{figures['ron_max_kohm']:10.2f}{figures['step_error_lsb']:10.4f}"
                     f"{figures['sampling_sndr_db']:9.2f}{figures['injection_diff_lsb']:9.4f}"
                     f"{figures['stress_v']:10.3f}{figures['boost_vgs_v']:9.3f}  {worst} {bounds.get(worst, 0):+.4g}")
    return lines


def cdac_table(entry: dict) -> list[str]:
    """Unit side with what set it, and the predicted capacitances of the arrays."""
    unit, grid = entry["unit"], entry["grid"]
    others = ", ".join(f"{name} {side:.3f}" for name, side in unit["sides_um"].items()
                       if name != unit["dominates"])
    lines = ["",
             f"sar8_cdac unit {unit['side_um']:.3f} um square, set by the {unit['dominates']} "
             f"({others} um)",
             f"  {entry['units_per_side']} units a side on {grid['columns']} x {grid['rows']} sites, "
             f"{grid['ring']} dummies in the ring",
             *([f"  pitch {entry['pitch_um']:.3f} um set by {entry['pitch_set_by']}"]
               if entry.get("pitch_um") else []),
             f"  top-plate parasitic {entry['parasitic_source']}",
             f"{'corner':8}{'unit fF':>10}{'array pF':>10}{'top-plate parasitic fF':>24}"]
    for corner, figures in entry["corners"].items():
        lines.append(f"{corner:8}{figures['unit_ff']:10.3f}{figures['array_pf']:10.4f}"
                     f"{figures['top_plate_parasitic_ff']:24.2f}")
    return lines


@main.command()
@click.argument("design_dir", type=click.Path(path_type=Path))
def layout(design_dir: Path):
    """Draw every sized cell of a design: GDS, LEF and PNG."""
    if not (design_dir / "sizes.json").is_file():
        fail(f"{design_dir}/sizes.json: missing, run suggestsar size first")
    try:
        from .layout import cdac, comp, mimfloor
    except ImportError as error:
        fail(f"layout: {error}")
    for cell, draw in (("sar8_comp", comp.draw_comp), ("sar8_cdac", cdac.draw_cdac)):
        try:
            path = draw(design_dir)
        except (KeyError, ValueError, mimfloor.MimFloorError) as error:
            fail(f"{design_dir}/sizes.json, {cell}: {error}")
        except RuntimeError as error:
            fail(f"layout of {cell}: {error}", 1)
        click.echo(f"{path} written")


if __name__ == "__main__":
    main()

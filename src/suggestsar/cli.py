# ----------------------------------------------------------------------
# cli.py  suggestsar commands
# ----------------------------------------------------------------------
from __future__ import annotations

import json
import os
import sys
import tempfile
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
    ("non-quantisation noise", "noise_lsb",        "LSB rms", "{:.4f}"),
    ("  allotted",             "noise_allot_lsb",  "LSB rms", "{:.4f}"),
    ("SNDR predicted",         "sndr_db",          "dB",      "{:.2f}"),
    ("SNDR at the allotment",  "sndr_allot_db",    "dB",      "{:.2f}"),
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


def _print_budget(found: dict):
    unit = found["unit"]
    click.echo(f"specification  {found['spec']}")
    click.echo(f"weights        {','.join(str(w) for w in found['weights'])} ({found['weights_source']})")
    click.echo("")
    click.echo("cap_cmim unit side, square")
    for name, side in unit["sides_um"].items():
        mark = "  dominates" if name == unit["dominates"] else ""
        click.echo(f"  {name:16}{side:8.3f} um{mark}")
    click.echo(f"  {'unit sigma':16}{unit['sigma_rel'] * 100:8.3f} %  "
               f"(kit coefficient {unit['mismatch_um'] * 100:.2f} % um)")
    click.echo(f"  {'DNL sigma':16}{unit['dnl_sigma_lsb']:8.4f} LSB at code {unit['dnl_worst_code']}")
    click.echo(f"  {'INL sigma':16}{unit['inl_sigma_lsb']:8.4f} LSB at code {unit['inl_worst_code']}")
    click.echo(f"  {'failing dies':16}{unit['fail_share']:8.1e}    "
               f"(allotted {found['allot']['linearity_fail_share']:g})")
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
# size and layout
# ----------------------------------------------------------------------

@main.command()
@click.argument("spec_file", type=click.Path(path_type=Path))
@click.option("--out", "out", type=click.Path(path_type=Path), required=True,
              help="design folder to write")
def size(spec_file: Path, out: Path):
    """Size the built cells of a design and write sizes.json and netlists."""
    from . import budget as planner
    from .sizing import design
    try:
        loaded = specification.load(spec_file)
        sizes = design.size(loaded, spec_file, out)
    except (specification.SpecError, planner.BudgetError) as error:
        fail(str(error))
    except SimError as error:
        fail(str(error))
    except ValueError as error:
        fail(f"{spec_file}: {error}")
    comp = sizes["sar8_comp"]
    click.echo(f"{out}/sizes.json written")
    click.echo(f"{'corner':8}{'sigma LSB':>12}{'delay ns':>12}")
    for corner, entry in comp["predictions"].items():
        click.echo(f"{corner:8}{entry['sigma_lsb']:12.3f}{entry['delay_ns']:12.3f}")


@main.command()
@click.argument("design_dir", type=click.Path(path_type=Path))
def layout(design_dir: Path):
    """Draw every sized cell of a design: GDS, LEF and PNG."""
    if not (design_dir / "sizes.json").is_file():
        fail(f"{design_dir}/sizes.json: missing, run suggestsar size first")
    try:
        from .layout import comp
    except ImportError as error:
        fail(f"layout: {error}")
    try:
        path = comp.draw_comp(design_dir)
    except (KeyError, ValueError) as error:
        fail(f"{design_dir}/sizes.json: {error}")
    except RuntimeError as error:
        fail(f"layout of sar8_comp: {error}", 1)
    click.echo(f"{path} written")


if __name__ == "__main__":
    main()

# ----------------------------------------------------------------------
# cli.py  suggestsar commands
# ----------------------------------------------------------------------
from __future__ import annotations

import sys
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


@main.command()
@click.argument("spec_file", type=click.Path(path_type=Path))
@click.option("--out", "out", type=click.Path(path_type=Path), required=True,
              help="design folder to write")
def size(spec_file: Path, out: Path):
    """Size the built cells of a design and write sizes.json and netlists."""
    from .sizing import design
    try:
        loaded = specification.load(spec_file)
        sizes = design.size(loaded, spec_file, out)
    except specification.SpecError as error:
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

#!/usr/bin/env python3
# ----------------------------------------------------------------------
# run.py  linearity bench of the extracted capacitor arrays
# ----------------------------------------------------------------------
from __future__ import annotations

import argparse
import json
import os
import sys
from pathlib import Path

# one thread for the loop's numpy as for ngspice
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
os.environ.setdefault("OMP_NUM_THREADS", "1")

import jinja2                                                    # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "src"))

from suggestsar.characterise import linearity                   # noqa: E402
from suggestsar.sizing import cdac                               # noqa: E402
from suggestsar.sim import ngspice                               # noqa: E402

TEMPLATES = jinja2.Environment(loader=jinja2.FileSystemLoader(Path(__file__).parent),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)

# The arrays are linear, so one AC solve a side, with the top plate driven and
# every bottom plate held by its own source, gives each group's capacitance as
# that source's current over 2 pi f. A transient of the extracted RC network
# stepping each port in turn took about 20 s for the same figures.
FREQUENCY = 1e6


class BenchError(Exception):
    pass


def deck(header: Path, netlist: Path, ports: list[str], steps: list[linearity.Step]) -> str:
    sides = [(top, [step for step in steps if step.top == top]) for top in linearity.TOPS.values()]
    return TEMPLATES.get_template("weights.sp.j2").render(
        header=header, netlist=netlist, ports=ports, sides=sides, freq=f"{FREQUENCY:g}")


def cell_ports(ports: list[str]) -> list[str]:
    return ["CTOPP", "CTOPN", "VSS"] + ports


def netlist_ports(netlist: Path, wanted: list[str]) -> list[str]:
    """Ports of the netlist's sar8_cdac in its own order, which must hold exactly the wanted ones."""
    try:
        ports = cdac.subckt_ports(netlist.read_text())
    except OSError as error:
        raise BenchError(f"{netlist}: {error}") from None
    except cdac.CdacError as error:
        raise BenchError(f"{netlist}: {error}") from None
    if sorted(ports) != sorted(wanted):
        raise BenchError(f"{netlist}: sar8_cdac has ports {' '.join(ports)}, not those of sizes.json")
    return ports


def measure(sizes: dict, header: Path, netlist: Path, workdir: Path):
    """Capacitances of one die and its figures."""
    try:
        weights, ports = linearity.design(sizes)
        steps = linearity.schedule(ports)
        order = netlist_ports(netlist, cell_ports(ports))
        output = ngspice.run(deck(header, netlist, order, steps), workdir, "weights")
        caps = linearity.capacitances(output, steps)
        return caps, linearity.figures(weights, caps)
    except (linearity.LinearityError, ngspice.SimError) as error:
        raise BenchError(str(error)) from None


def main(argv: list[str] | None = None) -> int:
    parser = argparse.ArgumentParser(description="DNL and INL of the extracted sar8_cdac, one die.")
    parser.add_argument("design", type=Path, help="design folder holding sizes.json")
    args = parser.parse_args(argv)
    corner = os.environ.get("SIGNOFF_CORNER", "?")
    try:
        try:
            header = Path(os.environ["SIGNOFF_HEADER"])
            netlist = Path(os.environ["SIGNOFF_NETLIST"])
            workdir = Path(os.environ["SIGNOFF_DIR"])
        except KeyError as error:
            raise BenchError(f"signoff environment: {error} not set") from None
        path = args.design / "sizes.json"
        try:
            sizes = json.loads(path.read_text())
        except (OSError, ValueError) as error:
            raise BenchError(f"{path}: {error}") from None
        caps, found = measure(sizes, header, netlist, workdir)
    except BenchError as error:
        print(f"linearity {corner}: {error}", file=sys.stderr)
        return 1

    record = {"corner": corner, "seed": os.environ.get("SIGNOFF_SEED"), "capacitances_f": caps,
              "dnl_lsb": found.dnl_codes, "inl_lsb": found.inl_codes}
    (workdir / linearity.RECORD).write_text(json.dumps(record) + "\n")

    seed = os.environ.get("SIGNOFF_SEED", "none")
    print(f"linearity {corner} seed {seed}: worst DNL at code {found.dnl_code}, worst INL at code "
          f"{found.inl_code}; top plates {found.totals['P'] * 1e12:.4f} and {found.totals['N'] * 1e12:.4f} pF, "
          f"extra unit and parasitic {found.fixed['P'] * 1e15:.2f} and {found.fixed['N'] * 1e15:.2f} fF")
    print(f"dnl_lsb = {found.dnl:.5f}")
    print(f"inl_lsb = {found.inl:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
